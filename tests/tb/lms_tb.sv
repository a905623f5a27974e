// Self-checking bench of lms: a known pulse, y[k] = h0 a[k] + h1 a[k-1] + noise (codes), into
// ideal slicers at the codes lms sets (trims at 256, so a code's threshold is code - 256),
// through a 4-cycle path from the code pins to the words, with the unrolled first tap as
// dfe_sel makes it (the previous decision picks the +h1 or the -h1 slicer). dLev and h1
// converge to h0 and h1 within a few codes and settle; held, they stay while the error slicers
// alternate on; with the error slicers' trim (and their offset) near the top of the DAC the sum
// saturates, the registers freeze and the status bit sets. The eye check: the error slicers at
// the margin above the data slicer in use, the registers still; open where the margin is 6
// sigma under h0, closed where it is 4 codes over h0 and where noise closes a small eye.
`timescale 1ns/1ps
module lms_tb;
    localparam int LAT = 4;
    logic clk = 0, rst_n = 0, start = 0, en = 0, hold = 0, chk = 0, check_done, check_open;
    logic [7:0] margin = 8'd16;
    logic [15:0] d, e;
    logic [7:0] settle = 8'd8, block = 8'd128, dlev_init = 8'd64;
    logic [8:0] t_ee = 9'd256;           // the error slicers' trim, and their zero in this model
    logic mode, use_word, sat, settled;
    logic signed [9:0] dlev, h1;
    logic [8:0] c [6];                   // dhe dle ee dho dlo eo
    logic [8:0] pipe [LAT][6];
    int h0_true, h1_true;
    real sigma = 2.0;
    int seed = 5;
    logic a_last = 0;                    // previous symbol
    logic d_last = 0;                    // previous decision
    int fails = 0;

    lms dut (.clk, .rst_n, .start, .en, .hold, .d, .e, .settle, .block, .dlev_init, .check(chk), .margin,
             .t_dhe(9'd256), .t_dle(9'd256), .t_ee, .t_dho(9'd256), .t_dlo(9'd256), .t_eo(9'd256),
             .mode, .use_word, .dlev, .h1, .sat, .settled, .check_done, .check_open,
             .c_dhe(c[0]), .c_dle(c[1]), .c_ee(c[2]), .c_dho(c[3]), .c_dlo(c[4]), .c_eo(c[5]));
    always #0.5 clk = ~clk;

    // One word of symbols through the channel and the slicers at the codes of LAT cycles ago.
    always @(posedge clk) begin
        logic a;
        real y;
        int p;                           // path: 0 even, 3 odd (index of its +h1 slicer)
        for (int i = LAT - 1; i > 0; i--) for (int s = 0; s < 6; s++) pipe[i][s] <= pipe[i - 1][s];
        for (int s = 0; s < 6; s++) pipe[0][s] <= c[s];
        for (int k = 0; k < 16; k++) begin
            a = 1'($urandom(seed));
            y = (a ? 1.0 : -1.0) * h0_true + (a_last ? 1.0 : -1.0) * h1_true
                + sigma * $itor($dist_normal(seed, 0, 1000)) / 1000.0;
            p = (k % 2) ? 3 : 0;
            d[k] <= y > $itor(int'(pipe[LAT - 1][d_last ? p : p + 1]) - 256);
            e[k] <= y > $itor(int'(pipe[LAT - 1][p + 2]) - int'(t_ee));   // ee and eo trimmed at t_ee
            d_last = y > $itor(int'(pipe[LAT - 1][d_last ? p : p + 1]) - 256);
            a_last = a;
        end
    end

    // No code sum may leave the DAC's range, even for a cycle: the sums behind the pins.
    int overflow = 0;
    always @(negedge clk) if (rst_n && (int'(t_ee) + dlev + h1 > 511 || int'(t_ee) + dlev - h1 < 0
                                        || 256 + h1 > 511 || 256 - h1 < 0)) overflow++;

    task automatic check(input logic cond, input string what);
        if (!cond) begin
            fails++;
            $display("FAIL: %s (dLev %0d, h1 %0d, sat %0d, settled %0d)", what, dlev, h1, sat, settled);
        end
    endtask

    task automatic train(input int h0, input int h1v, input int cycles);
        h0_true = h0; h1_true = h1v;
        @(negedge clk); start = 1; en = 1; @(negedge clk); start = 0;
        repeat (cycles) @(negedge clk);
    endtask

    // The eye check with the registers as trained: returns whether it found the eye open, and
    // checks the error codes (256 +- h1 + margin, by mode) and the still registers meanwhile.
    task automatic eye_check(input int m, output logic open_eye, output int cycles);
        int d0, hh, bad;
        logic mode_was;                  // the codes follow the mode a cycle later
        margin = 8'(m); d0 = dlev; hh = h1; bad = 0; cycles = 0;
        @(negedge clk); chk = 1;
        repeat (3) @(negedge clk);
        mode_was = mode;
        while (!check_done && cycles < 4000) begin
            @(negedge clk); cycles++;
            if (dlev != d0 || h1 != hh) bad++;
            if (c[2] != 9'(256 + (mode_was ? -hh : hh) + m)) bad++;
            mode_was = mode;
        end
        open_eye = check_open;
        check(check_done, "the check ends");
        check(bad == 0, $sformatf("still registers, error codes at the margin (%0d cycles were not)", bad));
        @(negedge clk); chk = 0;
        repeat (3) @(negedge clk);
        check(!check_done && !settled, "done clears with the check, settling counted afresh");
    endtask

    int dl0, h10;
    logic eye;
    int ncyc;
    initial begin
        for (int i = 0; i < LAT; i++) for (int s = 0; s < 6; s++) pipe[i][s] = 9'd256;
        h0_true = 60; h1_true = 15;
        #2.2 rst_n = 1;
        // 1. h0 60, h1 15 codes (90 and 22 mV), from dLev 64, h1 0.
        train(60, 15, 12000);
        $display("h0 60 h1 15: dLev %0d h1 %0d settled %0d sat %0d", dlev, h1, settled, sat);
        check(dlev >= 57 && dlev <= 63, "dLev within 3 codes of h0 = 60");
        check(h1 >= 12 && h1 <= 18, "h1 within 3 codes of 15");
        check(settled && !sat, "settled, not saturated");
        // 2. A larger tap and a smaller cursor: h0 40, h1 28.
        train(40, 28, 12000);
        $display("h0 40 h1 28: dLev %0d h1 %0d settled %0d sat %0d", dlev, h1, settled, sat);
        check(dlev >= 37 && dlev <= 43, "dLev within 3 codes of h0 = 40");
        check(h1 >= 25 && h1 <= 31, "h1 within 3 codes of 28");
        check(settled && !sat, "settled, not saturated");
        // The eye check on h0 40, h1 28 (noise 2 codes): a margin 6 sigma under h0 is open, one
        // 4 codes over it closed (factor-of-2 errors in the margin or a swapped mode fail one).
        eye_check(28, eye, ncyc);
        $display("eye check, margin 28 on h0 40: open %0d after %0d cycles", eye, ncyc);
        check(eye, "margin 28 on h0 40: open");
        eye_check(44, eye, ncyc);
        $display("eye check, margin 44 on h0 40: open %0d after %0d cycles", eye, ncyc);
        check(!eye, "margin 44 on h0 40: closed");
        // Noise of 10 codes on h0 20, h1 10: settled, but a third of the ones lie inside 16.
        sigma = 10.0;
        train(20, 10, 12000);
        $display("h0 20 h1 10 noise 10: dLev %0d h1 %0d settled %0d", dlev, h1, settled);
        eye_check(16, eye, ncyc);
        check(!eye, "noise 10 codes on h0 20, margin 16: closed");
        sigma = 2.0;
        train(40, 28, 12000);
        // Held: dLev and h1 stay while the pulse changes; the alternation goes on; not settled.
        hold = 1; dl0 = dlev; h10 = h1; h0_true = 30;
        begin
            int toggles;
            logic m0;
            toggles = 0; m0 = mode;
            repeat (3000) begin @(negedge clk); if (mode != m0) begin toggles++; m0 = mode; end end
            check(dlev == dl0 && h1 == h10, "held registers do not move");
            check(toggles >= 10 && !settled, "held: the error slicers still alternate, not settled");
        end
        hold = 0;
        // 3. The error slicers' trim at 420: dLev + h1 would need 420 + 100 > 511.
        t_ee = 9'd420;
        train(80, 20, 12000);
        $display("saturating: dLev %0d h1 %0d settled %0d sat %0d, ee code %0d", dlev, h1, settled, sat, c[2]);
        check(sat, "a saturated sum sets the status bit");
        check(!settled, "a saturated run is not settled");
        check(420 + dlev + h1 <= 511 && 420 + dlev + h1 >= 505, "frozen at the DAC's end");
        dl0 = dlev; h10 = h1;
        repeat (5000) @(negedge clk);
        check(dlev == dl0 && h1 == h10, "frozen registers do not move");
        check(overflow == 0, $sformatf("no code sum outside 0..511 (%0d cycles were)", overflow));
        if (fails == 0) $display("PASS lms");
        else $display("FAIL lms: %0d checks", fails);
        $finish;
    end
endmodule
