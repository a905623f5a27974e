// Wiring test of rx16_logic on an ideal slice (not the logic bench on the model): six slicers
// with known offsets, dfe_sel's unrolled tap and forced bit, cal shorting the input, a pulse
// y[k] = h0 a[k] + h1 a[k-1] + h(-1) a[k+1] + noise (codes) whose precursor grows with the
// interpolator code, h(-1) = G (pc - P) h0 / 60 (at most h0 / 2), and half-words at both clk1g edges as the demuxes give
// them. From reset with the register defaults (64 votes, settle 8): trim -> adapt -> locked
// within the time-outs, each trim within a code of its offset, dLev and h1 within 3 codes of
// h0 and h1, pc near P, PRBS7 checked clean over 3000 words after the lock; the status read
// over APB agrees. Then a pulse
// too small for its floor ends in the too-lossy flag with training stopped.
`timescale 1ns/1ps
module rx16_logic_tb;
    localparam real G = 1.5;
    logic clk1g = 0, rstn;
    logic [7:0] qd = '0, qe = '0, paddr = '0;
    logic psel = 0, penable = 0, pwrite = 0;
    logic [31:0] pwdata = '0, prdata;
    logic [6:0] pc;
    logic [8:0] c [6];                    // dhe dle ee dho dlo eo
    logic [1:0] pk;
    logic cal, frc, fval, locked, flag, pready, pslverr;
    real off [6];                         // slicer offsets, codes
    real h0 = 60.0, h1 = 15.0, P = 20.0;
    logic [6:0] st = 7'h7f;               // PRBS7 generator
    logic a_now = 0, a_last = 0, prev = 0;
    int seed = 11, fails = 0, t_lock = -1, t_trim = -1, cyc = 0;

    rx16_logic dut (.clk1g, .rstn, .qd, .qe, .pc, .c_dhe(c[0]), .c_dle(c[1]), .c_ee(c[2]),
        .c_dho(c[3]), .c_dlo(c[4]), .c_eo(c[5]), .pk, .cal, .frc, .fval, .locked, .flag, .psel,
        .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr);
    always #0.5 clk1g = ~clk1g;

    function automatic real wrap(input real x);
        real w;
        w = x;
        while (w >= 64.0) w = w - 128.0;
        while (w < -64.0) w = w + 128.0;
        return w;
    endfunction

    function automatic logic slice(input int s, input real y);
        return y + off[s] > $itor(int'(c[s]) - 256);
    endfunction

    // 8 bits every half cycle, 250 ps after each clk1g edge; bit 0 the earliest, even bits on
    // the even path (dhe, dle, ee), odd bits on the odd path.
    always @(clk1g) begin
        logic a_next, dh, dl, d;
        real y, hm1;
        #0.25;
        hm1 = G * wrap($itor(pc) - P) * h0 / 60.0;     // the precursor scales with the pulse
        if (hm1 > h0 / 2.0) hm1 = h0 / 2.0;
        if (hm1 < -h0 / 2.0) hm1 = -h0 / 2.0;
        for (int k = 0; k < 8; k++) begin
            a_next = st[6] ^ st[5];
            st = {st[5:0], a_next};
            y = cal ? 0.0 : (a_now ? 1.0 : -1.0) * h0 + (a_last ? 1.0 : -1.0) * h1
                            + (a_next ? 1.0 : -1.0) * hm1;
            y = y + 1.0 * $itor($dist_normal(seed, 0, 1000)) / 1000.0;
            dh = slice((k % 2) ? 3 : 0, y);
            dl = slice((k % 2) ? 4 : 1, y);
            d = (frc ? fval : prev) ? dh : dl;
            qd[k] = d;
            qe[k] = slice((k % 2) ? 5 : 2, y);
            prev = d;
            a_last = a_now;
            a_now = a_next;
        end
    end

    task automatic apb_read(input logic [7:0] a, output logic [31:0] rd);
        @(negedge clk1g); psel = 1; penable = 0; pwrite = 0; paddr = a;
        @(negedge clk1g); penable = 1; #0.2 rd = prdata;
        @(negedge clk1g); psel = 0; penable = 0;
    endtask

    task automatic apb_write(input logic [7:0] a, input logic [31:0] wd);
        @(negedge clk1g); psel = 1; penable = 0; pwrite = 1; paddr = a; pwdata = wd;
        @(negedge clk1g); penable = 1;
        @(negedge clk1g); psel = 0; penable = 0; pwrite = 0;
    endtask

    task automatic check(input logic cond, input string what);
        if (!cond) begin fails++; $display("FAIL: %s", what); end
    endtask

    logic [31:0] rd;
    int code_err;
    always @(negedge clk1g) begin
        cyc++;
        if (t_trim < 0 && !cal && dut.trim_done) t_trim = cyc;
        if (t_lock < 0 && locked) t_lock = cyc;
    end

    initial begin
        off[0] = 37.0; off[1] = -52.0; off[2] = 12.0; off[3] = -8.0; off[4] = 71.0; off[5] = -30.0;
        #1 rstn = 0;
        #10.2 rstn = 1;
        wait (locked || flag);
        // errors counted while training are not the locked link's: clear, then count
        apb_write(8'h04, 32'h2);
        repeat (3000) @(negedge clk1g);
        $display("trim ended at cycle %0d, locked at %0d; trims %0d %0d %0d %0d %0d %0d",
                 t_trim, t_lock, dut.t_dhe, dut.t_dle, dut.t_ee, dut.t_dho, dut.t_dlo, dut.t_eo);
        $display("dLev %0d h1 %0d pc %0d prbs errors %0d lock %0d", dut.dlev, dut.h1, pc,
                 dut.prbs_errors, dut.prbs_lock);
        check(locked && !flag, "locked with no flag");
        check(t_trim > 0 && t_trim < 4000 && t_lock - t_trim < 16000, "within the time-outs");
        for (int s = 0; s < 6; s++) begin
            code_err = (s == 0) ? int'(dut.t_dhe) : (s == 1) ? int'(dut.t_dle) : (s == 2) ? int'(dut.t_ee)
                     : (s == 3) ? int'(dut.t_dho) : (s == 4) ? int'(dut.t_dlo) : int'(dut.t_eo);
            code_err = code_err - 256 - int'(off[s]);
            check(code_err >= -1 && code_err <= 1, $sformatf("slicer %0d trimmed within a code (%0d)", s, code_err));
        end
        check(dut.dlev >= 57 && dut.dlev <= 63, "dLev within 3 codes of h0");
        check(dut.h1 >= 12 && dut.h1 <= 18, "h1 within 3 codes of h1");
        check(wrap($itor(pc) - P) >= -3.0 && wrap($itor(pc) - P) <= 6.0, "pc near P, on its late side");
        check(dut.prbs_lock && dut.prbs_errors == 0, "PRBS7 locked, no errors");
        apb_read(8'h24, rd);
        check(rd[3] && rd[2:0] == 3'd3 && !rd[4] && !rd[5] && rd[9], "STATUS over APB: locked, no flag");
        apb_read(8'h28, rd);
        check(rd == 32'd0, "PRBS_ERR over APB");
        // Too lossy: h0 8 codes (12 mV), under the floor of 16, after a restart.
        h0 = 8.0; h1 = 4.0;
        apb_write(8'h04, 32'h1);
        wait (flag);
        repeat (100) @(negedge clk1g);
        $display("too lossy: flag %0d locked %0d dLev %0d", flag, locked, dut.dlev);
        check(flag && !locked && !cal && !dut.adapt_en, "too-lossy flag, training stopped");
        apb_read(8'h24, rd);
        check(rd[4] && rd[2:0] == 3'd4, "STATUS over APB: too lossy, stopped");
        if (fails == 0) $display("PASS rx16_logic");
        else $display("FAIL rx16_logic: %0d checks", fails);
        $finish;
    end

    initial begin
        #60000;
        $display("FAIL rx16_logic: no lock or flag in 60 us");
        $finish;
    end
endmodule
