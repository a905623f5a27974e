// seq: the logic's reset and its training sequence.
module seq #(
    parameter int T_TRIM  = 4000,       // 4 us of clk1g at 1 GHz
    parameter int T_ADAPT = 16000       // 16 us
) (
    input  logic        clk,
    input  logic        rstn,           // the slice's reset, active low, asynchronous
    output logic        rst_n,          // asynchronous assert, synchronous release
    input  logic        train_en,
    input  logic        restart,        // pulse
    input  logic        trim_done,
    input  logic        lms_settled,
    input  logic        lms_sat,
    input  logic        check_done,     // lms's eye check has its decisions
    input  logic        check_open,     // and found the eye open
    input  logic signed [9:0] dlev,
    input  logic [7:0]  dlev_floor,     // codes
    output logic [2:0]  state,
    output logic        trim_start,     // pulse
    output logic        adapt_start,    // pulse: lms and cdr_mm start
    output logic        cal,
    output logic        frc,
    output logic        adapt_en,       // lms and cdr_mm run
    output logic        check,          // lms checks the eye, cdr_mm coasts (within ADAPT)
    output logic        locked,
    output logic        flag_lossy,     // dLev did not settle in time, or settled below its floor
    output logic        flag_trim       // trim did not end in time
);
    localparam logic [2:0] IDLE = 3'd0, TRIM = 3'd1, ADAPT = 3'd2, LOCKED = 3'd3, STOP = 3'd4;

    logic [1:0]  sync;
    logic [14:0] timer;
    logic        go;

    assign rst_n = sync[1];

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) sync <= 2'b00;
        else       sync <= {sync[0], 1'b1};
    end

    assign go          = (state == IDLE && train_en) || restart;
    assign trim_start  = go;
    assign adapt_start = !go && state == TRIM && trim_done;
    assign cal         = state == TRIM;
    assign frc         = state == TRIM;
    assign adapt_en    = state == ADAPT || state == LOCKED;
    assign locked      = state == LOCKED;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            timer      <= '0;
            flag_lossy <= 1'b0;
            flag_trim  <= 1'b0;
            check      <= 1'b0;
        end else if (!train_en) begin
            state <= IDLE;
            timer <= '0;
            check <= 1'b0;
        end else if (go) begin
            state      <= TRIM;
            timer      <= '0;
            flag_lossy <= 1'b0;
            flag_trim  <= 1'b0;
            check      <= 1'b0;
        end else begin
            timer <= timer + 15'd1;
            case (state)
                TRIM:
                    if (trim_done) begin
                        state <= ADAPT;
                        timer <= '0;
                    end else if (timer == 15'(T_TRIM - 1)) begin
                        state     <= STOP;
                        flag_trim <= 1'b1;
                    end
                ADAPT:
                    if (check && check_done && check_open) begin
                        state <= LOCKED;
                        check <= 1'b0;
                    end else if (timer == 15'(T_ADAPT - 1)) begin
                        state      <= STOP;
                        flag_lossy <= 1'b1;
                        check      <= 1'b0;
                    end else if (check) begin
                        if (check_done) check <= 1'b0;          // closed: adapt again
                    end else if (lms_settled && !lms_sat) begin
                        if (dlev >= $signed({2'b0, dlev_floor})) check <= 1'b1;
                        else begin
                            state      <= STOP;
                            flag_lossy <= 1'b1;
                        end
                    end
                default: timer <= timer;
            endcase
        end
    end
endmodule
