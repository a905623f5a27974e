// rx16 model unit bench (tests/test_model_units.py): with tests/cases/model_params_unit.svh,
//  1. the T/H pair, fed a unit pulse on the model's grid from 400 DT to 432 DT (one UI), its clocks
//     falling 5 ps (one time constant) after the pulse starts and every UI after: prints each held value;
//  2. the clocks, pc stepped 125 -> 126 -> 127 -> 0 -> 1 at clk1g's rises: prints each ck0 fall;
//  3. one slicer, its code stepped from 256 to 352 at 2 ns: prints its threshold at 2 ns + 2 ns.
module tb_model_units;
  import rx16_params_pkg::*;
  localparam real UI = 62.5e-12;
  logic tick = 1'b0;
  always #1 tick = ~tick;
  real t = 0.0;
  always @(posedge tick) t <= t + DT;

  // 1. T/H
  real u, t_edge, y_e, y_o, t_hold;
  logic even_edge, se, so;
  localparam real T1 = 400 * DT;
  assign u = (t >= T1 && t < T1 + 32 * DT) ? 1.0 : 0.0;   // on the grid: one UI
  initial begin t_edge = T1 + 5.0e-12 - 4 * UI; even_edge = 1'b1; end
  always @(posedge tick) if (t_edge + UI / 2 <= t) begin t_edge <= t_edge + UI; even_edge <= ~even_edge; end
  rx16_th u_th (.tick, .t, .u, .t_edge, .even_edge, .y_even(y_e), .y_odd(y_o), .stb_even(se), .stb_odd(so), .t_hold);
  always @(posedge tick) begin
    if (se) $display("th %0d %.6e %.9f", 0, t_hold, y_e);
    if (so) $display("th %0d %.6e %.9f", 1, t_hold, y_o);
  end

  // 2. clocks
  logic [6:0] pc = 7'd125;
  logic clk1g, q_load, ev;
  real te;
  longint code_u;
  int rises = 0;
  rx16_clocks u_clk (.tick, .t, .pc, .rj(0.0), .t_edge(te), .even_edge(ev), .clk1g, .q_load, .code_u);
  always @(posedge clk1g) begin rises <= rises + 1; if (rises >= 1 && rises <= 4) pc <= pc + 7'd1; end
  real last_te = -1.0;
  always @(posedge tick) if (ev && te != last_te) begin last_te <= te; $display("ck0 %.9e %0d", te, code_u); end

  // 3. slicer
  logic [8:0] c = 9'd256;
  logic q, qs;
  real v_th;
  rx16_slicer u_sl (.tick, .y(0.0), .stb(1'b0), .c, .noise_v(0.0), .os(0.0), .q, .q_stb(qs), .v_th);
  logic stepped = 1'b0, shown = 1'b0;
  real t_step;
  always @(posedge tick) begin
    if (!stepped && t >= 2.0e-9) begin c <= 9'd352; stepped <= 1'b1; t_step <= t; end
    if (stepped && !shown && t >= t_step + DAC_TAU) begin
      $display("dac %.6e %.9f", t - t_step, v_th); shown <= 1'b1;
    end
    if (t > 12.0e-9) $finish;
  end
endmodule
