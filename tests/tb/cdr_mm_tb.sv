// Self-checking bench of cdr_mm in a fake phase-detector environment: the precursor of the
// pulse grows with the sampling phase, h(-1) = G * (pc - P) codes (circular in pc, P the
// phase where it is zero), y[k] = h0 a[k] + h1 a[k-1] + h(-1) a[k+1] + noise, the slicers at
// lms's converged levels (data at +-h1, error at h0 +- h1 with lms's alternation), and pc
// reaching the samples 4 cycles late. pc moves the shorter way round to P from either side,
// never more than one code a cycle, locks there with no push and later with a push, and
// tracks a phase ramp with its frequency register; coasting (lms checking the eye) it steps by
// its held frequency alone, exactly, and takes the ramp up again after; the push's products are
// exact; the frequency stops within 512 (2^-16 code) of either end of half a code a cycle.
`timescale 1ns/1ps
module cdr_mm_tb;
    localparam int LAT = 4;
    localparam real G = 1.5;             // DAC codes of h(-1) a PI code: the eye's 3-4 mV a code (DR-9)
    logic clk = 0, rst_n = 0, start = 0, en = 0, walk = 0, coast = 0;
    logic [6:0] walk_to = '0;
    logic [15:0] d, e;
    logic mode = 0, use_word = 0;
    logic [7:0] kp = 8'd64, ki = 8'd16;
    logic signed [7:0] push = 8'sd0;
    logic [6:0] pc;
    logic signed [1:0] vote;
    logic signed [17:0] freq;
    logic [6:0] pc_pipe [LAT];
    real target;                         // P, may move
    real ramp = 0.0;                     // codes a cycle
    int seed = 3, fails = 0, big_steps = 0, cyc = 0;
    logic a_next, a_now = 0, a_last = 0, d_last = 0;
    logic [6:0] pc_prev = '0;
    int h0 = 60, h1 = 15;

    cdr_mm dut (.clk, .rst_n, .start, .en, .coast, .walk, .target(walk_to), .d, .e, .mode, .use_word, .kp,
                .ki, .push, .pc, .vote, .freq);
    always #0.5 clk = ~clk;

    function automatic real wrap(input real x);      // to -64..64
        real w;
        w = x;
        while (w >= 64.0) w = w - 128.0;
        while (w < -64.0) w = w + 128.0;
        return w;
    endfunction

    always @(posedge clk) begin
        real hm1, y;
        for (int i = LAT - 1; i > 0; i--) pc_pipe[i] <= pc_pipe[i - 1];
        pc_pipe[0] <= pc;
        target = target + ramp;
        if (target >= 128.0) target = target - 128.0;
        hm1 = G * wrap($itor(pc_pipe[LAT - 1]) - target);
        if (hm1 > 30.0) hm1 = 30.0;
        if (hm1 < -30.0) hm1 = -30.0;
        // lms's alternation as it runs: 40 words discarded, 128 used, then the other mode
        cyc++;
        use_word <= (cyc % 168) >= 40 && !coast;    // as the top gates it in a check
        if (cyc % 168 == 0) mode <= ~mode;
        for (int k = 0; k < 16; k++) begin
            a_next = 1'($urandom(seed));
            y = (a_now ? 1.0 : -1.0) * h0 + (a_last ? 1.0 : -1.0) * h1 + (a_next ? 1.0 : -1.0) * hm1
                + 3.0 * $itor($dist_normal(seed, 0, 1000)) / 1000.0;
            d[k] <= y > (d_last ? h1 : -h1);
            e[k] <= y > (h0 + (mode ? -h1 : h1));
            d_last = y > (d_last ? h1 : -h1);
            a_last = a_now;
            a_now = a_next;
        end
    end

    // At most one code a cycle, every cycle (modulo 128).
    always @(negedge clk) begin
        if (rst_n && pc != pc_prev && pc != 7'(pc_prev + 7'd1) && pc != 7'(pc_prev - 7'd1)) begin
            big_steps++;
            $display("FAIL: pc stepped %0d -> %0d in one cycle", pc_prev, pc);
        end
        pc_prev <= pc;
    end

    task automatic check(input logic cond, input string what);
        if (!cond) begin
            fails++;
            $display("FAIL: %s (pc %0d, target %.1f, freq %0d)", what, pc, target, freq);
        end
    endtask

    // The loop's phase: its code part with the fraction's carry owed to it, and the fraction.
    function automatic logic [22:0] phase();
        return {7'(dut.ph_hi + 7'(dut.ph_c)), dut.ph_lo};
    endfunction

    // Mean phase error (circular) over n cycles.
    task automatic mean_error(input int n, output real m, output real worst);
        real s, x;
        s = 0.0; worst = 0.0;
        repeat (n) begin
            @(negedge clk);
            x = wrap($itor(pc) - target);
            s = s + x;
            if (x > worst) worst = x;
            if (-x > worst) worst = -x;
        end
        m = s / n;
    endtask

    real m0, mp, w0, wp, mr, wr;
    logic [7:0] kps [5] = '{8'd64, 8'd255, 8'd1, 8'd200, 8'd17};
    logic [7:0] kis [5] = '{8'd16, 8'd255, 8'd3, 8'd99, 8'd0};
    logic signed [7:0] pushes [5] = '{8'sd127, -8'sd128, -8'sd1, -8'sd77, 8'sd15};
    initial begin
        for (int i = 0; i < LAT; i++) pc_pipe[i] = '0;
        target = 40.0;
        #2.2 rst_n = 1;
        // the push's products are new 25 cycles after reset (two sweeps of one adder); seq
        // starts tracking after the trim, thousands of cycles later
        repeat (32) @(negedge clk);
        @(negedge clk); start = 1; en = 1; @(negedge clk); start = 0;
        // 1. From pc 0 to P = 40: up (0.25 code a cycle at most with kp = 64).
        repeat (100) @(negedge clk);
        check(wrap($itor(pc)) >= 10.0, "towards P = 40 from 0, pc goes up");
        repeat (1600) @(negedge clk);
        mean_error(2000, m0, w0);
        $display("P 40, no push: mean error %.2f codes, worst %.1f", m0, w0);
        check(m0 > -1.5 && m0 < 1.5, "locks at P within 1.5 codes with no push");
        check(w0 <= 3.0, "dither within 3 codes (DR-9)");
        // 2. A push towards later sampling moves the lock later.
        push = 8'sd127;
        repeat (2000) @(negedge clk);
        mean_error(2000, mp, wp);
        $display("P 40, push 127: mean error %.2f codes, worst %.1f", mp, wp);
        check(mp - m0 >= 1.5, "the push locks at least 1.5 codes later");
        check(mp < 16.0, "and still near P: restoring force from the late side");
        push = 8'sd0;
        // 3. P = 110 from pc 40: the shorter way (58 codes) is down through 0 and 127.
        target = 110.0;
        begin
            logic [6:0] p0;
            p0 = pc;
            repeat (100) @(negedge clk);
            check(wrap($itor(pc) - $itor(p0)) <= -10.0, "towards P = 110 from 40, pc goes down");
        end
        repeat (1800) @(negedge clk);
        mean_error(2000, m0, w0);
        $display("P 110 across the wrap: mean error %.2f codes, worst %.1f", m0, w0);
        check(m0 > -1.5 && m0 < 1.5, "locks at P = 110 across the wrap");
        // 4. A phase ramp of 0.05 code a cycle: the frequency register takes it up.
        ramp = 0.05;
        repeat (20000) @(negedge clk);
        mean_error(4000, mr, wr);
        $display("ramp 0.05 code a cycle: mean error %.2f codes, worst %.1f, freq %0d (%.4f code a cycle)",
                 mr, wr, freq, $itor(freq) / 65536.0);
        check(wr <= 4.0, "tracks the ramp within 4 codes");
        check($itor(freq) / 65536.0 > 0.035 && $itor(freq) / 65536.0 < 0.065, "freq near 0.05 code a cycle");
        // 5. Coasting through an eye check with the push on: the frequency held, the phase
        // stepped by it alone (exactly, modulo 128 codes); then the ramp taken up again.
        push = 8'sd127;
        coast = 1;
        repeat (10) @(negedge clk);
        begin
            logic [22:0] p0;
            logic signed [17:0] f0;
            p0 = phase(); f0 = freq;
            repeat (1000) @(negedge clk);
            $display("coast 1000 cycles: freq %0d -> %0d, phase moved %0d (freq x 1000 = %0d)", f0, freq,
                     23'(phase() - p0), 23'(1000 * int'(f0)));
            check(freq == f0, "coasting holds the frequency");
            check(23'(phase() - p0) == 23'(1000 * int'(f0)), "coasting steps the phase by the frequency alone");
        end
        coast = 0; push = 8'sd0;
        repeat (4000) @(negedge clk);
        mean_error(4000, mr, wr);
        $display("ramp after the coast: mean error %.2f codes, worst %.1f", mr, wr);
        check(wr <= 4.0, "tracks the ramp again within 4 codes");
        check(big_steps == 0, "never more than one code a cycle");
        // 6. The push products, by shift and add: kp push and floor(ki push / 256).
        en = 0;
        foreach (pushes[i]) begin
            kp = kps[i]; ki = kis[i]; push = pushes[i];
            repeat (32) @(negedge clk);             // new 17 to 25 cycles after a write
            check(dut.kpush == int'(kps[i]) * int'(pushes[i]), $sformatf("kp %0d push %0d: kpush %0d", kps[i], pushes[i], dut.kpush));
            check(dut.kipush == ((int'(kis[i]) * int'(pushes[i])) >>> 8), $sformatf("ki %0d push %0d: kipush %0d", kis[i], pushes[i], dut.kipush));
        end
        // 7. The frequency held within half a code: with no vote it steps by kipush alone, up
        // to within 512 of +32767 and down to within 512 of -32768, and no further.
        force dut.use_r = 1'b0;
        kp = 8'd0; ki = 8'd255; push = 8'sd127; en = 1;
        repeat (20) @(negedge clk);
        repeat (400) @(negedge clk);
        $display("held up: freq %0d", freq);
        check(freq >= 32256 && freq <= 32767, "freq held within 512 of +32767");
        push = -8'sd128;
        repeat (20) @(negedge clk);
        repeat (600) @(negedge clk);
        $display("held down: freq %0d", freq);
        check(freq <= -32257 && freq >= -32768, "freq held within 512 of -32768");
        check(big_steps == 0, "never more than one code a cycle, the frequency held");
        release dut.use_r;
        if (fails == 0) $display("PASS cdr_mm");
        else $display("FAIL cdr_mm: %0d checks", fails);
        $finish;
    end
endmodule
