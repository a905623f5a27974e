// regs: the logic's APB3 register block, clocked by clk1g.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    // APB3
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // control
    output logic        train_en,
    output logic        prbs_en,
    output logic [1:0]  pk,
    output logic        pc_ovr,
    output logic        code_ovr,
    output logic        lms_hold,
    output logic        cdr_hold,
    output logic        restart,        // pulse
    output logic        prbs_clr,       // pulse
    output logic [6:0]  votes,
    output logic [7:0]  settle,
    output logic [7:0]  discard,
    output logic [7:0]  block,
    output logic [7:0]  dlev_init,
    output logic [7:0]  dlev_floor,
    output logic [7:0]  kp,
    output logic [7:0]  ki,
    output logic signed [7:0] push,
    output logic [6:0]  pc_val,
    output logic [8:0]  o_dhe, o_dle, o_ee, o_dho, o_dlo, o_eo,
    // status
    input  logic [2:0]  st_state,
    input  logic        st_locked,
    input  logic        st_flag_lossy,
    input  logic        st_flag_trim,
    input  logic        st_lms_sat,
    input  logic        st_lms_settled,
    input  logic        st_prbs_lock,
    input  logic        st_trim_done,
    input  logic [15:0] st_prbs_errors,
    input  logic signed [9:0] st_dlev,
    input  logic signed [9:0] st_h1,
    input  logic [6:0]  st_pc,
    input  logic signed [17:0] st_freq,
    input  logic [8:0]  t_dhe, t_dle, t_ee, t_dho, t_dlo, t_eo
);
    localparam logic [5:0] A_CTRL = 6'h00, A_CMD = 6'h01, A_TRIM = 6'h02, A_LMS = 6'h03,
                           A_CDR = 6'h04, A_PC = 6'h05, A_OVR0 = 6'h06, A_OVR1 = 6'h07,
                           A_OVR2 = 6'h08, A_STATUS = 6'h09, A_PRBS = 6'h0a, A_ADAPT = 6'h0b,
                           A_LOOP = 6'h0c, A_TRIM0 = 6'h0d, A_TRIM1 = 6'h0e, A_TRIM2 = 6'h0f;

    logic [5:0]  word;
    logic        mapped, read_only, wr;
    logic [31:0] rd;

    assign word      = paddr[7:2];
    assign mapped    = (paddr[1:0] == 2'b00) && (word <= A_TRIM2);
    assign read_only = (word >= A_STATUS);
    assign pready    = 1'b1;
    assign pslverr   = rst_n && psel && penable && (!mapped || (pwrite && read_only));
    assign wr        = psel && penable && pwrite && mapped && !read_only;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            train_en   <= 1'b1;         // train from reset
            prbs_en    <= 1'b1;
            pk         <= 2'd0;
            pc_ovr     <= 1'b0;
            code_ovr   <= 1'b0;
            lms_hold   <= 1'b0;
            cdr_hold   <= 1'b0;
            restart    <= 1'b0;
            prbs_clr   <= 1'b0;
            votes      <= 7'd64;        // silicon; 1 in noiseless transistor benches
            settle     <= 8'd8;         // trim: the DAC's 4 cycles (9 tau at ss, 0.44 ns) and 4 cycles of path
            discard    <= 8'd40;        // lms: words after each alternation; 8 left dLev 10 mV and h1 8 mV off at tt
            block      <= 8'd128;       // words a block of one error threshold
            dlev_init  <= 8'd64;        // 83 mV at tt: the low end of the 80-150 mV main cursor
            dlev_floor <= 8'd16;        // 21 mV at tt: below it the eye is closed (too lossy)
            kp         <= 8'd64;        // a quarter code a vote
            ki         <= 8'd64;        // 1e-3 code a cycle a vote: 300 ppm (0.31 code a cycle) in 320 votes; at 16 the
                                        // phase slipped through the eye before the frequency built and +-300 ppm never locked
            push       <= 8'sd16;       // a sixteenth of a vote towards later sampling
            pc_val     <= 7'd0;
            o_dhe <= 9'd256; o_dle <= 9'd256; o_ee <= 9'd256;
            o_dho <= 9'd256; o_dlo <= 9'd256; o_eo <= 9'd256;
        end else begin
            restart  <= wr && word == A_CMD && pwdata[0];
            prbs_clr <= wr && word == A_CMD && pwdata[1];
            if (wr) begin
                case (word)
                    A_CTRL: begin
                        train_en <= pwdata[0];
                        prbs_en  <= pwdata[1];
                        pk       <= pwdata[3:2];
                        pc_ovr   <= pwdata[4];
                        code_ovr <= pwdata[5];
                        lms_hold <= pwdata[6];
                        cdr_hold <= pwdata[7];
                    end
                    A_TRIM: begin
                        votes  <= pwdata[6:0];
                        settle <= pwdata[15:8];
                    end
                    A_LMS: begin
                        block      <= pwdata[7:0];
                        dlev_init  <= pwdata[15:8];
                        dlev_floor <= pwdata[23:16];
                        discard    <= pwdata[31:24];
                    end
                    A_CDR: begin
                        kp   <= pwdata[7:0];
                        ki   <= pwdata[15:8];
                        push <= pwdata[23:16];
                    end
                    A_PC: pc_val <= pwdata[6:0];
                    A_OVR0: begin o_dhe <= pwdata[8:0]; o_dle <= pwdata[24:16]; end
                    A_OVR1: begin o_ee  <= pwdata[8:0]; o_dho <= pwdata[24:16]; end
                    A_OVR2: begin o_dlo <= pwdata[8:0]; o_eo  <= pwdata[24:16]; end
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        rd = '0;
        case (word)
            A_CTRL:   rd = {24'b0, cdr_hold, lms_hold, code_ovr, pc_ovr, pk, prbs_en, train_en};
            A_TRIM:   rd = {16'b0, settle, 1'b0, votes};
            A_LMS:    rd = {discard, dlev_floor, dlev_init, block};
            A_CDR:    rd = {8'b0, push, ki, kp};
            A_PC:     rd = {25'b0, pc_val};
            A_OVR0:   rd = {7'b0, o_dle, 7'b0, o_dhe};
            A_OVR1:   rd = {7'b0, o_dho, 7'b0, o_ee};
            A_OVR2:   rd = {7'b0, o_eo, 7'b0, o_dlo};
            A_STATUS: rd = {22'b0, st_trim_done, st_prbs_lock, st_lms_settled, st_lms_sat,
                            st_flag_trim, st_flag_lossy, st_locked, st_state};
            A_PRBS:   rd = {16'b0, st_prbs_errors};
            A_ADAPT:  rd = {6'b0, st_h1, 6'b0, st_dlev};
            A_LOOP:   rd = {st_freq, 7'b0, st_pc};
            A_TRIM0:  rd = {7'b0, t_dle, 7'b0, t_dhe};
            A_TRIM1:  rd = {7'b0, t_dho, 7'b0, t_ee};
            A_TRIM2:  rd = {7'b0, t_eo, 7'b0, t_dlo};
            default:  rd = '0;
        endcase
        prdata = (rst_n && psel && !pwrite && mapped) ? rd : 32'b0;
    end
endmodule
