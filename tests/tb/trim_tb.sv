// Self-checking bench of trim: fake slicers whose decision is 1 while their DAC level lies
// below a known threshold (in codes), seen through a 4-cycle path from the code pins to the
// words, with a DAC that may settle with a first-order time constant and an input noise.
// Noiseless, with one vote and with 64, each slicer ends on the highest code that decides 1,
// in 22 steps of settle + ceil(votes/8) + 2 cycles; with a 0.66 ns time constant (1.5 times the
// slow corner's) the reset settle count (8) still does, and a settle count of 2 with a 4.8 ns one
// does not;
// with 1 code rms of noise and 64 votes every slicer ends within one code of its threshold.
`timescale 1ns/1ps
module trim_tb;
    localparam int LAT = 4;
    logic clk = 0, rst_n = 0, start = 0;
    logic [6:0] votes;
    logic [7:0] settle;
    logic [15:0] d, e;
    logic busy, done, fval;
    logic [8:0] c [6];                    // dhe dle ee dho dlo eo
    real thr [6];                         // offset thresholds in codes: decision 1 below
    real dac [6];                         // settled DAC level of each slicer, codes
    real tau;                             // DAC time constant in clk1g cycles (0: none)
    real sigma;                           // input noise, codes rms
    logic [8:0] pipe [LAT][6];
    logic fpipe [LAT];
    int fails = 0;
    int seed = 1;

    trim dut (.clk, .rst_n, .start, .votes, .settle, .d, .e, .busy, .done, .fval,
              .c_dhe(c[0]), .c_dle(c[1]), .c_ee(c[2]), .c_dho(c[3]), .c_dlo(c[4]), .c_eo(c[5]));
    always #0.5 clk = ~clk;

    function automatic logic decide(input int s);
        real n;
        n = (sigma > 0.0) ? sigma * $itor($dist_normal(seed, 0, 1000)) / 1000.0 : 0.0;
        return (dac[s] + n < thr[s]);
    endfunction

    // The slicers see the codes LAT cycles late; the DAC moves towards the code with tau.
    always @(posedge clk) begin
        for (int i = LAT - 1; i > 0; i--) begin
            for (int s = 0; s < 6; s++) pipe[i][s] <= pipe[i - 1][s];
            fpipe[i] <= fpipe[i - 1];
        end
        for (int s = 0; s < 6; s++) pipe[0][s] <= c[s];
        fpipe[0] <= fval;
        for (int s = 0; s < 6; s++)
            if (tau > 0.0) dac[s] = dac[s] + ($itor(pipe[LAT - 1][s]) - dac[s]) * (1.0 - $exp(-1.0 / tau));
            else dac[s] = $itor(pipe[LAT - 1][s]);
        for (int k = 0; k < 8; k++) begin
            d[2 * k]     <= fpipe[LAT - 1] ? decide(0) : decide(1);
            d[2 * k + 1] <= fpipe[LAT - 1] ? decide(3) : decide(4);
            e[2 * k]     <= decide(2);
            e[2 * k + 1] <= decide(5);
        end
    end

    int want [6];

    task automatic set_case(input real t0, input real t1, input real t2, input real t3,
                            input real t4, input real t5, input int w0, input int w1,
                            input int w2, input int w3, input int w4, input int w5);
        thr[0] = t0; thr[1] = t1; thr[2] = t2; thr[3] = t3; thr[4] = t4; thr[5] = t5;
        want[0] = w0; want[1] = w1; want[2] = w2; want[3] = w3; want[4] = w4; want[5] = w5;
    endtask

    int worst;                            // largest code error of the last run

    task automatic run(input string name, input int nv, input int ns, input real t_au,
                       input real sg, input int tol, input logic expect_fail);
        int cycles, step_cycles;
        votes = 7'(nv); settle = 8'(ns); tau = t_au; sigma = sg;
        for (int s = 0; s < 6; s++) dac[s] = 256.0;
        @(negedge clk); start = 1; @(negedge clk); start = 0;
        cycles = 0;                       // clk1g edges after the one that takes start
        while (!done && cycles < 20000) begin @(negedge clk); cycles++; end
        step_cycles = ns + (nv + 7) / 8 + 2;
        if (cycles != 22 * step_cycles) begin
            fails++;
            $display("FAIL: %s: %0d cycles, expected 22 steps of %0d = %0d", name, cycles, step_cycles, 22 * step_cycles);
        end
        worst = 0;
        for (int s = 0; s < 6; s++) begin
            if (int'(c[s]) - want[s] > worst) worst = int'(c[s]) - want[s];
            if (want[s] - int'(c[s]) > worst) worst = want[s] - int'(c[s]);
        end
        if (!expect_fail && worst > tol) begin
            fails++;
            $display("FAIL: %s: a code %0d away, expected within %0d", name, worst, tol);
        end
        if (expect_fail && worst <= 1) begin
            fails++;
            $display("FAIL: %s: trimmed within %0d codes where it must miss", name, worst);
        end
        $display("%s: codes %0d %0d %0d %0d %0d %0d in %0d cycles", name, c[0], c[1], c[2], c[3], c[4], c[5], cycles);
    endtask

    initial begin
        for (int i = 0; i < LAT; i++) begin fpipe[i] = 0; for (int s = 0; s < 6; s++) pipe[i][s] = 9'd256; end
        for (int s = 0; s < 6; s++) dac[s] = 256.0;
        tau = 0.0; sigma = 0.0;
        votes = 7'd64; settle = 8'd8;
        #2.2 rst_n = 1;
        // offset codes 300 201 346 1 129 511: the highest code deciding 1 is one below each
        // decisions flip half a code above these codes: the search ends on them exactly
        set_case(300.5, 201.5, 346.5, 1.5, 129.5, 510.5, 300, 201, 346, 1, 129, 510);
        run("noiseless, 1 vote", 1, 8, 0.0, 0.0, 0, 0);
        run("noiseless, 64 votes", 64, 8, 0.0, 0.0, 0, 0);
        // 0.66 cycles: 1.5 times the slow corner's 0.44 ns; the reset settle count holds it. A
        // settle count of 2 does not hold a DAC of 4.8 cycles (the former ladder's 3.2 ns at ss x 1.5)
        run("tau 0.66 cycles, reset settle", 64, 8, 0.66, 0.0, 0, 0);
        run("tau 4.8 cycles, settle 2", 64, 2, 4.8, 0.0, 0, 1);
        // thresholds anywhere between codes, 1 code rms of noise: within one code
        set_case(300.3, 200.7, 346.2, 60.8, 129.5, 410.1, 300, 201, 346, 61, 130, 410);
        run("noise 1 code rms, 64 votes", 64, 8, 0.0, 1.0, 1, 0);
        if (fails == 0) $display("PASS trim");
        else $display("FAIL trim: %0d checks", fails);
        $finish;
    end
endmodule
