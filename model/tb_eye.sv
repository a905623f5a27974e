// rx16 model bench: the slice alone with static codes, for the inner eye and the data words.
`timescale 1ns/1ps
module tb_eye;
  logic tick = 1'b0;
  always #1 tick = ~tick;      // one model step a period; model time is the model's own

  logic bits [0:65535];
  int nbits;
  logic [6:0] pc;
  logic [1:0] pk;
  logic [8:0] c [0:5];
  logic [7:0] qd, qe;
  logic clk1g, stb_even, stb_odd, txd, lossy;
  int tx_index, f_s, f_w, v;
  real t, y_even, y_odd, tstop, noise, rj, shift, ppm, ramp, next_step;
  longint code_u;

  assign txd = (tx_index < nbits) ? bits[tx_index] : 1'b0;

  rx16_afe dut (.tick, .pc, .pk, .cal(1'b0), .frc(1'b0), .fval(1'b0),
                .dhe(c[0]), .dle(c[1]), .ee(c[2]), .dho(c[3]), .dlo(c[4]), .eo(c[5]),
                .qd, .qe, .clk1g, .txd, .tx_index, .noise_v(noise), .rj, .tx_shift(shift), .ppm, .sj_ui(0.0), .sj_hz(0.0),
                .lossy, .os_dhe(0.0), .os_dle(0.0), .os_ee(0.0), .os_dho(0.0), .os_dlo(0.0), .os_eo(0.0),
                .t, .y_even, .y_odd, .stb_even, .stb_odd, .code_u);

  function automatic int arg(string name);
    int x;
    if (!$value$plusargs({name, "=%d"}, x)) $fatal(1, "tb_eye: +%s= is missing", name);
    return x;
  endfunction

  initial begin
    for (int i = 0; i < 65536; i++) bits[i] = 1'bx;
    $readmemb("bits.mem", bits);
    nbits = 0;
    while (nbits < 65536 && !$isunknown(bits[nbits])) nbits++;
    if (nbits == 0) $fatal(1, "tb_eye: bits.mem holds no bits");
    pc = 7'(arg("pc")); pk = 2'(arg("pk"));
    c[0] = 9'(arg("dhe")); c[1] = 9'(arg("dle")); c[2] = 9'(arg("ee"));
    c[3] = 9'(arg("dho")); c[4] = 9'(arg("dlo")); c[5] = 9'(arg("eo"));
    if (!$value$plusargs("tstop=%f", tstop)) $fatal(1, "tb_eye: +tstop= is missing");
    if (!$value$plusargs("noise=%f", noise)) noise = 0.0;
    if (!$value$plusargs("rj=%f", rj)) rj = 0.0;
    if (!$value$plusargs("shift=%f", shift)) shift = 0.0;
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("ramp_ns=%f", ramp)) ramp = 0.0;
    next_step = ramp * 1e-9;
    lossy = $test$plusargs("lossy");
    f_s = $fopen("samples.txt", "w");
    f_w = $fopen("words.txt", "w");
    if (f_s == 0 || f_w == 0) $fatal(1, "tb_eye: cannot write the records");
  end

  always @(posedge tick) begin
    if (stb_even) $fdisplay(f_s, "0 %.6e %.9e", dut.u_th.t_hold, y_even);
    if (stb_odd) $fdisplay(f_s, "1 %.6e %.9e", dut.u_th.t_hold, y_odd);
    if (t > tstop) begin
      $fdisplay(f_s, "# end %.6e", t);
      $display("code_u %0d", code_u);
      $fclose(f_s); $fclose(f_w);
      $finish;
    end
  end
  always @(clk1g) $fdisplay(f_w, "%.6e %b %b", t, qd, qe);
  always @(posedge clk1g)
    if (ramp > 0.0 && t >= next_step) begin pc <= pc + 7'd1; next_step <= next_step + ramp * 1e-9; end
endmodule
