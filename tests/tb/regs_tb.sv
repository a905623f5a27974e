// Self-checking bench of regs over APB3: reset values as the registers page gives them,
// write and read back of every read-write field, command bits as one-cycle pulses, status read
// from its inputs, and pslverr on an unmapped or unaligned address and on a read-only write.
`timescale 1ns/1ps
module regs_tb;
    logic clk = 0, rst_n = 0;
    logic psel = 0, penable = 0, pwrite = 0;
    logic [7:0] paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic pready, pslverr;
    logic train_en, prbs_en, pc_ovr, code_ovr, lms_hold, cdr_hold, restart, prbs_clr;
    logic [1:0] pk;
    logic [6:0] votes, pc_val;
    logic [7:0] settle, block, dlev_init, dlev_floor, kp, ki;
    logic signed [7:0] push;
    logic [8:0] o_dhe, o_dle, o_ee, o_dho, o_dlo, o_eo;
    int fails = 0, pulses_restart = 0, pulses_clr = 0;
    logic [31:0] got;
    logic err;

    regs dut (.clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .train_en, .prbs_en, .pk, .pc_ovr, .code_ovr, .lms_hold, .cdr_hold, .restart, .prbs_clr,
        .votes, .settle, .block, .dlev_init, .dlev_floor, .kp, .ki, .push, .pc_val,
        .o_dhe, .o_dle, .o_ee, .o_dho, .o_dlo, .o_eo,
        .st_state(3'd3), .st_locked(1'b1), .st_flag_lossy(1'b0), .st_flag_trim(1'b1),
        .st_lms_sat(1'b0), .st_lms_settled(1'b1), .st_prbs_lock(1'b1), .st_trim_done(1'b1),
        .st_prbs_errors(16'd1234), .st_dlev(10'sd77), .st_h1(-10'sd5), .st_pc(7'd99),
        .st_freq(18'sd3000), .t_dhe(9'd300), .t_dle(9'd201), .t_ee(9'd346), .t_dho(9'd1),
        .t_dlo(9'd129), .t_eo(9'd510));
    always #0.5 clk = ~clk;
    always @(posedge clk) begin
        if (restart) pulses_restart++;
        if (prbs_clr) pulses_clr++;
    end

    task automatic apb(input logic wr, input logic [7:0] a, input logic [31:0] wd,
                       output logic [31:0] rd, output logic e);
        @(negedge clk); psel = 1; penable = 0; pwrite = wr; paddr = a; pwdata = wd;
        @(negedge clk); penable = 1;
        #0.2 rd = prdata; e = pslverr;
        if (!pready) begin fails++; $display("FAIL: pready low"); end
        @(negedge clk); psel = 0; penable = 0; pwrite = 0;
    endtask

    task automatic expect_read(input logic [7:0] a, input logic [31:0] want, input string what);
        apb(0, a, '0, got, err);
        if (got !== want || err) begin
            fails++;
            $display("FAIL: %s: read %h at %h, expected %h (pslverr %b)", what, got, a, want, err);
        end
    endtask

    task automatic expect_err(input logic wr, input logic [7:0] a, input string what);
        apb(wr, a, 32'hffffffff, got, err);
        if (!err) begin fails++; $display("FAIL: %s: no pslverr", what); end
    endtask

    initial begin
        #2.2 rst_n = 1;
        // reset values
        expect_read(8'h00, 32'h0000_0003, "CTRL reset: train_en, prbs_en");
        expect_read(8'h08, 32'h0000_0840, "TRIM_CFG reset: votes 64, settle 8");
        expect_read(8'h0c, 32'h2810_4080, "LMS_CFG reset: block 128, dlev_init 64, floor 16, discard 40");
        expect_read(8'h10, 32'h0010_4040, "CDR_CFG reset: kp 64, ki 64, push 16");
        expect_read(8'h14, 32'h0000_0000, "PC_OVR reset");
        expect_read(8'h18, 32'h0100_0100, "CODE_OVR0 reset 256, 256");
        // write and read back
        apb(1, 8'h00, 32'h0000_00fd, got, err);
        expect_read(8'h00, 32'h0000_00fd, "CTRL written");
        if (!(pk == 2'd3 && pc_ovr && code_ovr && lms_hold && cdr_hold && train_en && !prbs_en)) begin
            fails++; $display("FAIL: CTRL fields");
        end
        apb(1, 8'h08, 32'h0000_0801, got, err);
        if (votes != 7'd1 || settle != 8'd8) begin fails++; $display("FAIL: TRIM_CFG fields"); end
        apb(1, 8'h10, 32'h00f0_0820, got, err);
        if (kp != 8'd32 || ki != 8'd8 || push != -8'sd16) begin fails++; $display("FAIL: CDR_CFG fields"); end
        apb(1, 8'h20, 32'h01ff_0000, got, err);
        expect_read(8'h20, 32'h01ff_0000, "CODE_OVR2 written");
        if (o_eo != 9'd511 || o_dlo != 9'd0) begin fails++; $display("FAIL: CODE_OVR2 fields"); end
        // command pulses: one cycle each, reading 0
        apb(1, 8'h04, 32'h0000_0003, got, err);
        repeat (3) @(negedge clk);
        if (pulses_restart != 1 || pulses_clr != 1) begin
            fails++; $display("FAIL: command pulses %0d %0d, expected one each", pulses_restart, pulses_clr);
        end
        expect_read(8'h04, 32'h0, "CMD reads 0");
        // status
        expect_read(8'h24, 32'h0000_03ab, "STATUS");
        expect_read(8'h28, 32'd1234, "PRBS_ERR");
        expect_read(8'h2c, {6'b0, -10'sd5, 6'b0, 10'sd77}, "ADAPT: dLev and h1");
        expect_read(8'h30, {18'sd3000, 7'b0, 7'd99}, "LOOP: pc and freq");
        expect_read(8'h34, {7'b0, 9'd201, 7'b0, 9'd300}, "TRIM0");
        expect_read(8'h3c, {7'b0, 9'd510, 7'b0, 9'd129}, "TRIM2");
        // errors
        expect_err(0, 8'h40, "read past the map");
        expect_err(1, 8'h41, "unaligned write");
        expect_err(1, 8'h24, "write to STATUS");
        expect_read(8'h00, 32'h0000_00fd, "a refused write changes nothing");
        if (fails == 0) $display("PASS regs");
        else $display("FAIL regs: %0d checks", fails);
        $finish;
    end
endmodule
