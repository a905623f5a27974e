// rx16 model with the logic: training from reset.
`timescale 1ns/1ps
module tb_train;
  logic tick = 1'b0;
  always #1 tick = ~tick;

  logic pat [0:126];
  logic lossy, rstn, txd, cal, frc, fval, clk1g, locked, flag, stb_e, stb_o, pready, pslverr;
  logic [6:0] pc;
  logic [1:0] pk;
  logic [8:0] c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo;
  logic [7:0] qd, qe;
  logic [31:0] prdata;
  int tx_index;
  real t, ye, yo, shift, noise, tstop, next_print, t_locked;
  longint code_u;

  assign txd = pat[tx_index % 127];

  rx16_afe afe (.tick, .pc, .pk, .cal, .frc, .fval, .dhe(c_dhe), .dle(c_dle), .ee(c_ee), .dho(c_dho), .dlo(c_dlo),
                .eo(c_eo), .qd, .qe, .clk1g, .txd, .tx_index, .noise_v(noise), .rj(0.0), .tx_shift(shift), .ppm(0.0),
                .sj_ui(0.0), .sj_hz(0.0), .lossy, .os_dhe(0.0), .os_dle(0.0), .os_ee(0.0), .os_dho(0.0), .os_dlo(0.0),
                .os_eo(0.0), .t, .y_even(ye), .y_odd(yo), .stb_even(stb_e), .stb_odd(stb_o), .code_u);
  rx16_logic logic_ (.clk1g, .rstn, .qd, .qe, .pc, .c_dhe, .c_dle, .c_ee, .c_dho, .c_dlo, .c_eo, .pk, .cal, .frc,
                     .fval, .locked, .flag, .psel(1'b0), .penable(1'b0), .pwrite(1'b0), .paddr(8'd0), .pwdata(32'd0),
                     .prdata, .pready, .pslverr);

  initial begin
    logic [6:0] s;
    s = 7'h7f;                                   // PRBS7, x^7 + x^6 + 1, from all ones (rx16/prbs.py)
    for (int i = 0; i < 127; i++) begin s = {s[5:0], s[6] ^ s[5]}; pat[i] = s[0]; end
    if (!$value$plusargs("tstop=%f", tstop)) $fatal(1, "tb_train: +tstop= is missing");
    if (!$value$plusargs("shift=%f", shift)) shift = 0.0;
    if (!$value$plusargs("noise=%f", noise)) noise = 0.0;
    lossy = $test$plusargs("lossy");
    rstn = 1'b0; next_print = 0.0; t_locked = -1.0;
  end

  always @(posedge tick) begin
    if (t > 20e-9) rstn <= 1'b1;                 // reset held for the first 20 ns
    if (locked && t_locked < 0.0) begin t_locked = t; $display("locked_us = %.3f", t * 1e6); end
    if (t >= next_print) begin
      next_print = next_print + 1e-6;
      $display("# %6.2f us locked %0d flag %0d cal %0d pc %0d code_u %0d codes %0d %0d %0d %0d %0d %0d",
               t * 1e6, locked, flag, cal, pc, code_u, c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo);
    end
    if (t > tstop) begin
      $display("flag = %0d", flag);
      $display("locked = %0d", locked);
      $finish;
    end
  end
endmodule
