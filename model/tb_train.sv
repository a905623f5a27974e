// rx16 model with the logic: one training run from reset, with a trace of the pins it drives.
`timescale 1ns/1ps
module tb_train;
  localparam real T_RELEASE = 20e-9;           // reset held for the first 20 ns

  logic tick = 1'b0;
  always #1 tick = ~tick;

  logic pat [0:126];
  logic lossy, rstn, txd, cal, frc, fval, clk1g, locked, flag, stb_e, stb_o, pready, pslverr;
  logic psel, penable, pwrite;
  logic [7:0] paddr;
  logic [31:0] pwdata, prdata;
  logic [6:0] pc;
  logic [1:0] pk;
  logic [8:0] c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo;
  logic [7:0] qd, qe;
  int tx_index, pk_set, every, f_t, f_w, cyc;
  logic [31:0] cdr_cfg;
  logic cdr_set;
  real t, ye, yo, shift, noise, ppm, sj_ui, sj_hz, tstop, after, t_locked, t_flag, t_end;
  longint code_u;

  assign txd = pat[tx_index % 127];

  rx16_afe afe (.tick, .pc, .pk, .cal, .frc, .fval, .dhe(c_dhe), .dle(c_dle), .ee(c_ee), .dho(c_dho),
                .dlo(c_dlo), .eo(c_eo), .qd, .qe, .clk1g, .txd, .tx_index, .noise_v(noise), .rj(0.0),
                .tx_shift(shift), .ppm, .sj_ui, .sj_hz, .lossy, .os_dhe(0.0), .os_dle(0.0), .os_ee(0.0),
                .os_dho(0.0), .os_dlo(0.0), .os_eo(0.0), .t, .y_even(ye), .y_odd(yo), .stb_even(stb_e),
                .stb_odd(stb_o), .code_u);
  rx16_logic logic_ (.clk1g, .rstn, .qd, .qe, .pc, .c_dhe, .c_dle, .c_ee, .c_dho, .c_dlo, .c_eo, .pk, .cal,
                     .frc, .fval, .locked, .flag, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
                     .pslverr);

  // one APB3 write, driven between clk1g's edges as a master clocked by it would
  task automatic wr32(input logic [7:0] a, input logic [31:0] v);
    @(negedge clk1g); psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = v;
    @(negedge clk1g); penable = 1'b1;
    @(posedge clk1g);
    if (pslverr) $fatal(1, "tb_train: the write of 0x%02h answered pslverr", a);
    @(negedge clk1g); psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  initial begin
    logic [6:0] s;
    s = 7'h7f;                                   // PRBS7, x^7 + x^6 + 1, from all ones (rx16/prbs.py)
    for (int i = 0; i < 127; i++) begin s = {s[5:0], s[6] ^ s[5]}; pat[i] = s[0]; end
    if (!$value$plusargs("tstop=%f", tstop)) $fatal(1, "tb_train: +tstop= is missing");
    if (!$value$plusargs("after=%f", after)) after = 0.0;      // run on this long after the lock
    if (!$value$plusargs("shift=%f", shift)) shift = 0.0;      // the data's start phase
    if (!$value$plusargs("noise=%f", noise)) noise = 0.0;
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("sj_ui=%f", sj_ui)) sj_ui = 0.0;      // peak, UI
    if (!$value$plusargs("sj_hz=%f", sj_hz)) sj_hz = 0.0;
    if (!$value$plusargs("pk=%d", pk_set)) pk_set = -1;        // the peaking code, over APB
    if (!$value$plusargs("every=%d", every)) every = 8;        // trace one cycle in this many before lock
    lossy = $test$plusargs("lossy");
    cdr_set = $value$plusargs("cdr_cfg=%h", cdr_cfg);            // CDR_CFG as a user writes it
    rstn = 1'b0; psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
    t_locked = -1.0; t_flag = -1.0; t_end = tstop; cyc = 0;
    f_t = $fopen("trace.txt", "w");
    f_w = $fopen("words.txt", "w");
    if (f_t == 0 || f_w == 0) $fatal(1, "tb_train: cannot write the records");
    $fdisplay(f_t, "# t state pc code_u dhe dle ee dho dlo eo dlev h1 mode");
    if (pk_set >= 0 || cdr_set) begin            // as a user sets them, then training again
      if (pk_set > 3) $fatal(1, "tb_train: +pk=%0d is not a peaking code", pk_set);
      while (t < T_RELEASE) @(posedge tick);
      repeat (4) @(posedge clk1g);
      if (pk_set >= 0) wr32(8'h00, 32'h3 | (32'(pk_set) << 2));   // train_en, prbs_en and pk
      if (cdr_set) wr32(8'h10, cdr_cfg);
      wr32(8'h04, 32'h1);                        // restart: trim again on these settings
    end
  end

  always @(posedge tick) begin
    if (t > T_RELEASE) rstn <= 1'b1;
    if (locked && t_locked < 0.0) begin
      t_locked = t;
      if (after > 0.0 && t + after < t_end) t_end = t + after;
    end
    if (flag && t_flag < 0.0) begin
      t_flag = t;
      if (t + 1e-6 < t_end) t_end = t + 1e-6;
    end
    if (t > t_end) begin
      $fdisplay(f_t, "# end %.6e", t);
      $fclose(f_t); $fclose(f_w);
      $display("locked_us = %.4f", t_locked * 1e6);
      $display("flag_us = %.4f", t_flag * 1e6);
      $display("flag = %0d", flag);
      $display("flag_lossy = %0d", logic_.flag_lossy);
      $display("flag_trim = %0d", logic_.flag_trim);
      $display("locked = %0d", locked);
      $display("state = %0d", logic_.state);
      $display("end_us = %.4f", t * 1e6);
      $display("end");
      $finish;
    end
  end

  // the pins the logic drives, one clk1g cycle a row (one in `every` before the lock); ee and eo
  // alternate between dLev + h1 (mode 0) and dLev - h1 (mode 1), the mode the error pins follow
  always @(posedge clk1g) begin
    cyc++;
    if (locked || flag || cyc % every == 0)
      $fdisplay(f_t, "%.6e %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", t, logic_.state, pc, code_u,
                c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo, logic_.dlev, logic_.h1, logic_.u_lms.mode_q);
  end
  // the data words after the lock, at both clk1g edges (as the retimer takes them)
  always @(clk1g) if (locked) $fdisplay(f_w, "%.6e %b %b", t, qd, qe);

  always @(posedge tick) assert (t < tstop + 1e-6) else $fatal(1, "tb_train: ran past +tstop");
endmodule
