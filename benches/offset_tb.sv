// offset_tb: the offset bench's digital side inside ngspice (d_cosim, Icarus): trim's own search on the chain, the clock gate, the far end and the residual's two bisections.
`timescale 1ps/1fs
module offset_tb #(
    parameter int SETTLE = 20,          // trim's settle count (clk1g cycles)
    parameter int WIN    = 2,           // clk1g cycles of running clock before each vote's cycle
    parameter int CONT   = 1,           // 1: the clock runs without a stop, as in the lane; 0: it stops while the DAC settles
    parameter int STEPS  = 8,           // bisection steps a side
    parameter int LO     = 128,         // bisection bracket, far-end codes (512 = 0 V)
    parameter int HI     = 896,
    parameter int ALO    = 32,          // approach levels: from below, from above
    parameter int AHI    = 992
) (
    input  logic [2:0]  din,            // {clk1g, ee's q, dhe's q}
    output logic [29:0] dout            // {c_dhe, c_ee, gate, cal, far}; ivlng stalls past 32 outputs
);
    localparam logic [7:0] WIN8 = WIN;
    logic        clk = 1'b0;           // clk1g as trim sees it: one rise a nanosecond
    realtime     last = -1.0e9;
    logic        rst_n = 1'b0, start = 1'b0, gate = 1'b0, cal = 1'b1;
    logic [9:0]  far = 10'd512;         // the far end's DC input code once cal = 0 (512 = 0 V)
    logic [15:0] d, e;
    logic [8:0]  c_dhe, c_ee;
    int          cyc = 0, phase = 0, wait_n = 0, side = 0, k = 0, sub = 0, lo = LO, hi = HI, mid = 0;

    // ivlng has been seen to pass on a change of another input as a glitch of this one (design
    // runs: trim stepped early): a rise counts only a nanosecond after the last
    always @(din[2])
        if (din[2] === 1'b1 && $realtime - last > 900.0) begin
            last = $realtime;
            clk = 1'b1;
        end else if (din[2] !== 1'b1) clk = 1'b0;
    assign d    = {15'b0, din[0]};
    assign e    = {15'b0, din[1]};
    assign dout = {c_dhe, c_ee, gate, cal, far};

    trim u (.clk(clk), .rst_n(rst_n), .start(start), .votes(7'd1), .settle(8'(SETTLE)), .d(d), .e(e),
            .busy(), .done(), .fval(), .c_dhe(c_dhe), .c_dle(), .c_ee(c_ee), .c_dho(), .c_dlo(), .c_eo(),
            .r_dhe(), .r_dle(), .r_ee(), .r_dho(), .r_dlo(), .r_eo());

    // Every change follows a clk1g edge; each reads the values from before it (trim's too).
    always @(posedge clk) begin
        cyc <= cyc + 1;
        if (u.state == 3'd2 && phase == 0) begin
            $display("offset_tb vote t=%0t dhe=%0d q=%0d ee=%0d qe=%0d", $time, c_dhe, din[0], c_ee, din[1]);
            $fflush();
        end
        case (phase)
            0: begin                    // reset, start, the pass that trims dhe and ee (fval = 1)
                rst_n <= (cyc >= 1);
                start <= (cyc == 2);
                if (CONT) gate <= (cyc >= 3);
                else gate <= (cyc >= 3) && (u.state == 3'd1) && (u.wait_cnt != 8'd0) && (u.wait_cnt <= WIN8);
                if (u.pass) begin
                    $display("offset_tb trimmed t=%0t dhe=%0d ee=%0d", $time, u.r_dhe, u.r_ee);
                    $fflush();
                    if (!CONT) gate <= 1'b0;
                    cal <= 1'b0;
                    phase <= 1;
                    wait_n <= 3;
                end
            end
            1: begin                    // cal released: the gates settle on the termination
                if (wait_n == 1) begin
                    phase <= 2; sub <= 0; k <= 0; side <= 0; lo <= LO; hi <= HI;
                    gate <= 1'b1; far <= 10'(AHI);
                end
                wait_n <= wait_n - 1;
            end
            2: begin                    // a trial: approach, trial level, read at its end (gated: a cycle later, the clock stopped)
                case (sub)
                    0: begin far <= 10'((lo + hi) / 2); mid <= (lo + hi) / 2; sub <= CONT ? 2 : 1; end
                    1: begin gate <= 1'b0; far <= 10'd512; sub <= 2; end   // gated: the clock stops
                    default: begin
                        $display("offset_tb trial t=%0t side=%s step=%0d code=%0d q=%0d", $time,
                                 side ? "below" : "above", k, mid, din[0]);
                        $fflush();
                        if (k + 1 < STEPS) begin
                            if (din[0]) hi <= mid; else lo <= mid;
                            k <= k + 1;
                            gate <= 1'b1; far <= side ? 10'(ALO) : 10'(AHI); sub <= 0;
                        end else begin
                            $display("offset_tb bisection side=%s lo=%0d hi=%0d", side ? "below" : "above",
                                     din[0] ? lo : mid, din[0] ? mid : hi);
                            $fflush();
                            if (side == 0) begin
                                side <= 1; k <= 0; lo <= LO; hi <= HI;
                                gate <= 1'b1; far <= 10'(ALO); sub <= 0;
                            end else begin
                                $display("offset_tb done t=%0t", $time);
                                $fflush();
                                phase <= 3;
                            end
                        end
                    end
                endcase
            end
            default: ;
        endcase
    end
endmodule
