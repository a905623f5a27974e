// rx16 reset test (bench `reset`): rx16_logic in Icarus, four-state, from power-up with every
// input unknown. rstn asserts at 1 ns and the rest stays X while it is held: clk1g first
// unknown and still (no edge at all), then running, then stopped low for 100 ns (clkgen stops
// clk1g while the slice is in reset: DR-12), then running again. After the release the bus is
// idle (psel = penable = 0, address and data still X) and the demux bits stay X.
// At each check it prints the output bits that are X or Z, and at the end the clk1g rises after
// the release at which the pc pins lay more than one code from the interpolator's register
// (code 0 while rstn = 0, the pins from each rise on: RZ-5; unknown pins are the checks'
// count); benches/reset.py reads the lines.
`timescale 1ns/1ps
module reset_tb;
    logic        clk1g, rstn;
    logic [7:0]  qd, qe, paddr;
    logic        psel, penable, pwrite;
    logic [31:0] pwdata;
    logic [6:0]  pc;
    logic [8:0]  c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo;
    logic [1:0]  pk;
    logic        cal, frc, fval, locked, flag, pready, pslverr;
    logic [31:0] prdata;
    logic        running = 1'b0;

    rx16_logic dut (.clk1g, .rstn, .qd, .qe, .pc, .c_dhe, .c_dle, .c_ee, .c_dho, .c_dlo, .c_eo,
        .pk, .cal, .frc, .fval, .locked, .flag, .psel, .penable, .pwrite, .paddr, .pwdata,
        .prdata, .pready, .pslverr);

    // every output bit, one vector
    wire [101:0] outs = {pc, c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo, pk, cal, frc, fval, locked,
                         flag, prdata, pready, pslverr};

    always #0.5 if (running) clk1g = ~clk1g;

    logic [6:0] pi_code;                  // the interpolator's code register
    int pc_rises = 0, pc_jumps = 0;
    always @(posedge clk1g or negedge rstn) begin
        if (rstn !== 1'b1) pi_code <= '0;
        else begin
            pc_rises++;
            if (!$isunknown(pc) && !$isunknown(pi_code) && 7'(pc - pi_code) > 7'd1 && 7'(pi_code - pc) > 7'd1)
                pc_jumps++;
            pi_code <= pc;
        end
    end

    task automatic report(input string when);
        int n;
        n = 0;
        for (int i = 0; i < $bits(outs); i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) n++;
        $display("reset check: %s: %0d of %0d output bits unknown", when, n, $bits(outs));
    endtask

    initial begin
        clk1g = 1'bx; rstn = 1'bx; qd = 'x; qe = 'x; paddr = 'x;
        psel = 1'bx; penable = 1'bx; pwrite = 1'bx; pwdata = 'x;
        #1 rstn = 1'b0;
        #19 report("in reset, clk1g unknown and still");
        clk1g = 1'b0; running = 1'b1;
        #20.25 running = 1'b0; clk1g = 1'b0;
        #100 report("in reset, after 100 ns of stopped clk1g");
        running = 1'b1;
        #20 report("in reset, clk1g running again");
        #0.2 rstn = 1'b1;
        psel = 1'b0; penable = 1'b0;
        #5 report("5 cycles after the release");
        #100 $display("reset pc: %0d of %0d clk1g rises after the release moved the pins more than one code",
                      pc_jumps, pc_rises);
        $display("reset test finished");
        $finish;
    end
endmodule
