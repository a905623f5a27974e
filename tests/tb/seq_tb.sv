// Self-checking bench of seq with reduced time-outs (trim 50, lock and adapt 200 cycles):
// the reset asserts with clk1g stopped and releases on the second clk1g rise; the order reset
// -> trim -> adapt -> locked; the trim time-out; the lock-and-adapt time-out; dLev settled
// below its floor; a saturated lms never locks; restart clears the flags.
`timescale 1ns/1ps
module seq_tb;
    localparam int TT = 50, TA = 200;
    logic clk = 0, rstn, train_en = 1, restart = 0, trim_done = 0, lms_settled = 0, lms_sat = 0;
    logic signed [9:0] dlev = 10'sd60;
    logic [7:0] dlev_floor = 8'd16;
    logic rst_n, trim_start, adapt_start, cal, frc, adapt_en, locked, flag_lossy, flag_trim;
    logic [2:0] state;
    int fails = 0, n;
    logic run_clk = 0;

    seq #(.T_TRIM(TT), .T_ADAPT(TA)) dut (.clk, .rstn, .rst_n, .train_en, .restart, .trim_done,
        .lms_settled, .lms_sat, .dlev, .dlev_floor, .state, .trim_start, .adapt_start, .cal, .frc,
        .adapt_en, .locked, .flag_lossy, .flag_trim);
    always #0.5 if (run_clk) clk = ~clk; else clk = 0;

    task automatic check(input logic cond, input string what);
        if (!cond) begin
            fails++;
            $display("FAIL at %0t: %s (state %0d cal %b adapt_en %b locked %b flags %b%b rst_n %b)",
                     $time, what, state, cal, adapt_en, locked, flag_lossy, flag_trim, rst_n);
        end
    endtask

    // Cycles until cond (a flag) rises, at most limit.
    task automatic wait_for(input int which, input int limit, output int cycles);
        cycles = 0;
        while (cycles < limit) begin
            @(negedge clk); cycles++;
            if ((which == 0 && flag_trim) || (which == 1 && flag_lossy) || (which == 2 && locked)
                || (which == 3 && adapt_en)) break;
        end
    endtask

    int starts = 0, adapts = 0;
    always @(posedge clk) begin
        if (rst_n && trim_start) starts++;     // pulses the other modules see out of reset
        if (rst_n && adapt_start) adapts++;
    end

    initial begin
        // 1. Reset with the clock stopped: from power-up (every register and rstn unknown) the
        // reset reaches every output with no clock edge, and holds.
        #1 rstn = 0;
        #4;
        check(rst_n === 1'b0 && state === 3'd0 && cal === 1'b0 && frc === 1'b0 && adapt_en === 1'b0
              && locked === 1'b0 && flag_lossy === 1'b0 && flag_trim === 1'b0,
              "reset with clk1g stopped sets every output");
        // 2. Released on the second rise of clk1g after rstn rises.
        rstn = 1; #0.2; run_clk = 1;
        @(posedge clk); #0.1 check(rst_n === 1'b0, "still in reset after the first rise");
        @(posedge clk); #0.1 check(rst_n === 1'b1, "released at the second rise");
        // 3. Order: trim (cal, frc) -> adapt -> locked.
        @(negedge clk);
        check(state == 3'd0 && trim_start, "idle with train_en: trim starts at the next edge");
        @(negedge clk);
        check(state == 3'd1 && cal && frc && !adapt_en && starts == 1, "trim first, with cal and frc");
        repeat (20) @(negedge clk);
        trim_done = 1;
        @(negedge clk);
        check(state == 3'd2 && !cal && !frc && adapt_en && adapts == 1, "then CDR and LMS together");
        repeat (30) @(negedge clk);
        lms_settled = 1;
        @(negedge clk);
        check(locked && adapt_en && !flag_lossy && !flag_trim, "then locked, still adapting");
        // 4. Trim time-out: the trim flag after exactly T_TRIM cycles, training stopped.
        trim_done = 0; lms_settled = 0;
        @(negedge clk); restart = 1; @(negedge clk); restart = 0;
        check(state == 3'd1 && starts == 2, "restart goes back to trim");
        wait_for(0, 3 * TT, n);
        check(n == TT && flag_trim, $sformatf("trim time-out after %0d cycles of trim (expected %0d)", n, TT));
        check(!cal && !frc && !adapt_en && !locked, "training stops at the trim time-out");
        repeat (300) @(negedge clk);
        check(state == 3'd4 && adapts == 1, "and stays stopped");
        // 5. Lock-and-adapt time-out: dLev never settles.
        @(negedge clk); restart = 1; @(negedge clk); restart = 0;
        check(!flag_trim && !flag_lossy, "restart clears the flags");
        trim_done = 1;
        wait_for(3, 10, n);
        wait_for(1, 3 * TA, n);
        check(n == TA && flag_lossy, $sformatf("too-lossy flag %0d cycles into adapt (expected %0d)", n, TA));
        check(!adapt_en && !locked && !cal, "training stops at the time-out");
        // 6. Settled below the floor: flagged at once.
        trim_done = 0;
        @(negedge clk); restart = 1; @(negedge clk); restart = 0;
        repeat (3) @(negedge clk);
        trim_done = 1; dlev = 10'sd12; lms_settled = 1;
        wait_for(1, 10, n);
        check(flag_lossy && !locked && n <= 2, "dLev settled below its floor raises the flag");
        // 7. Settled but saturated never locks: the time-out flags it.
        trim_done = 0; dlev = 10'sd60; lms_sat = 1;
        @(negedge clk); restart = 1; @(negedge clk); restart = 0;
        repeat (3) @(negedge clk);
        trim_done = 1;
        wait_for(1, 3 * TA, n);
        check(flag_lossy && !locked, "a saturated lms does not lock");
        // 8. Reset again with the clock stopped mid-training.
        lms_sat = 0; trim_done = 0;
        @(negedge clk); restart = 1; @(negedge clk); restart = 0;
        repeat (5) @(negedge clk);
        run_clk = 0; #3;
        rstn = 0; #1;
        check(rst_n === 1'b0 && state === 3'd0 && !cal && !frc && !flag_lossy, "reset with the clock stopped mid-trim");
        if (fails == 0) $display("PASS seq");
        else $display("FAIL seq: %0d checks", fails);
        $finish;
    end
endmodule
