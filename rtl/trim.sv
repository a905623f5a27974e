// trim: offset trim of the six slicers by successive approximation.
module trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // pulse: begin a trim
    input  logic [6:0]  votes,          // decisions a step a slicer (0 is taken as 1)
    input  logic [7:0]  settle,         // clk1g cycles after each code write
    input  logic [15:0] d,              // data word, even path on even bits
    input  logic [15:0] e,              // error word
    output logic        busy,
    output logic        done,           // a trim has completed since reset or the last start
    output logic        fval,           // the forced previous bit
    output logic [8:0]  c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo,   // pins: trial codes, then results
    output logic [8:0]  r_dhe, r_dle, r_ee, r_dho, r_dlo, r_eo    // results (registers)
);
    typedef enum logic [2:0] {IDLE, SETTLE, VOTE, DECIDE, DONE} state_t;
    localparam logic [3:0] ROUND_R  = 4'd15;   // step names after bit 0
    localparam logic [3:0] ROUND_R1 = 4'd14;

    state_t      state;
    logic        pass;                  // 0: fval = 1 (dh, e slicers), 1: fval = 0 (dl slicers)
    logic [3:0]  step;                  // 8..0: trial bit; ROUND_R, ROUND_R1: the round
    logic [7:0]  wait_cnt;
    logic [6:0]  left;                  // votes still to take in this step
    logic [8:0]  res [4];               // this pass: 0 even data, 1 odd data, 2 ee, 3 eo
    logic signed [7:0] ones [4];        // ones counted this step, less the count that keeps
                                        // the trial (a bit: n/2 + 1; the round, over both
                                        // steps: n + 1), so its sign decides
    logic signed [7:0] bar;             // that count, negated

    logic [7:0]  nvotes;
    logic [7:0]  take;                  // which of this word's eight decisions a slicer count
    logic [7:0]  ev_d, od_d, ev_e, od_e;   // the four slicers' eight decisions of this word
    logic [3:0]  add [4];
    logic [8:0]  res_next [4];
    logic [3:0]  step_next;
    logic [8:0]  code [4];              // trial codes of this step

    assign nvotes = (votes == 7'd0) ? 8'd1 : {1'b0, votes};
    assign bar    = (step == ROUND_R) ? -$signed(nvotes + 8'd1) : -$signed({1'b0, nvotes[7:1]} + 8'd1);
    assign busy   = (state == SETTLE) || (state == VOTE) || (state == DECIDE);
    assign done   = (state == DONE);
    assign fval   = ~pass;

    // Ones in an 8-bit word, as a tree of adders.
    function automatic logic [3:0] pop8(input logic [7:0] x);
        logic [7:0] a;                  // four 2-bit sums
        logic [5:0] b;                  // two 3-bit sums
        for (int i = 0; i < 4; i++) a[2 * i +: 2] = {1'b0, x[2 * i]} + {1'b0, x[2 * i + 1]};
        for (int i = 0; i < 2; i++) b[3 * i +: 3] = {1'b0, a[4 * i +: 2]} + {1'b0, a[4 * i + 2 +: 2]};
        return {1'b0, b[2:0]} + {1'b0, b[5:3]};
    endfunction

    // The first n of eight decisions (all eight from n = 8 up).
    function automatic logic [7:0] first(input logic [6:0] n);
        for (int i = 0; i < 8; i++) first[i] = (7'(i) < n);
    endfunction

    function automatic logic [8:0] trial(input logic [8:0] r, input logic [3:0] st);
        if (st == ROUND_R) trial = r;
        else if (st == ROUND_R1) trial = (r == 9'd511) ? r : r + 9'd1;
        else trial = r | (9'd1 << st);
    endfunction

    always_comb begin
        take = first(left);
        for (int i = 0; i < 8; i++) begin
            ev_d[i] = d[2 * i];
            od_d[i] = d[2 * i + 1];
            ev_e[i] = e[2 * i];
            od_e[i] = e[2 * i + 1];
        end
        add[0] = pop8(take & ev_d);
        add[1] = pop8(take & od_d);
        add[2] = pop8(take & ev_e);
        add[3] = pop8(take & od_e);
        step_next = (step == 4'd0) ? ROUND_R : (step == ROUND_R) ? ROUND_R1 : step - 4'd1;
        for (int s = 0; s < 4; s++) begin
            code[s]     = trial(res[s], step);
            res_next[s] = res[s];
            // a trial bit is kept where most votes are ones (2 ones > n); in the round, r + 1 is
            // nearer one half where |ones(r) - n/2| > |ones(r + 1) - n/2| with ones(r) >= n/2 >=
            // ones(r + 1), that is where ones(r) + ones(r + 1) > n
            if (step != ROUND_R && !ones[s][7]) res_next[s] = code[s];
        end
    end

    // Reset: the state, the pass (fval) and the results (on the pins and read over APB).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            pass  <= 1'b0;
            r_dhe <= 9'd256; r_dho <= 9'd256; r_ee <= 9'd256;
            r_eo  <= 9'd256; r_dle <= 9'd256; r_dlo <= 9'd256;
        end else if (start) begin
            state <= SETTLE;
            pass  <= 1'b0;
        end else begin
            case (state)
                SETTLE: if (wait_cnt == 0) state <= VOTE;
                VOTE:   if (left <= 7'd8) state <= DECIDE;
                DECIDE:
                    if (step != ROUND_R1) state <= SETTLE;
                    else if (!pass) begin
                        r_dho <= res_next[1];
                        r_dhe <= res_next[0];
                        r_ee  <= res_next[2];
                        r_eo  <= res_next[3];
                        pass  <= 1'b1;
                        state <= SETTLE;
                    end else begin
                        r_dle <= res_next[0];
                        r_dlo <= res_next[1];
                        pass  <= 1'b0;
                        state <= DONE;
                    end
                default: ;
            endcase
        end
    end

    // The search itself loads at start: no reset.
    always_ff @(posedge clk) begin
        if (start) begin
            step     <= 4'd8;
            wait_cnt <= settle;
            for (int s = 0; s < 4; s++) res[s] <= '0;
        end else begin
            case (state)
                SETTLE:
                    if (wait_cnt != 0) wait_cnt <= wait_cnt - 8'd1;
                    else begin
                        left <= nvotes[6:0];
                        if (step != ROUND_R1) for (int s = 0; s < 4; s++) ones[s] <= bar;
                    end
                VOTE: begin
                    for (int s = 0; s < 4; s++) ones[s] <= ones[s] + $signed({4'b0, add[s]});
                    if (left <= 7'd8) begin
                        left <= '0;
                    end else begin
                        left <= left - 7'd8;
                    end
                end
                DECIDE: begin
                    wait_cnt <= settle;
                    if (step != ROUND_R1) begin
                        step <= step_next;
                        for (int s = 0; s < 4; s++) res[s] <= res_next[s];
                    end else if (!pass) begin
                        step <= 4'd8;
                        for (int s = 0; s < 4; s++) res[s] <= '0;
                    end
                end
                default: ;
            endcase
        end
    end

    // Pins: the trial codes of the pass under way, results elsewhere.
    always_comb begin
        c_dhe = r_dhe; c_dho = r_dho; c_ee = r_ee; c_eo = r_eo; c_dle = r_dle; c_dlo = r_dlo;
        if (busy && !pass) begin
            c_dhe = code[0]; c_dho = code[1]; c_ee = code[2]; c_eo = code[3];
        end else if (busy) begin
            c_dle = code[0]; c_dlo = code[1];
        end
    end
endmodule
