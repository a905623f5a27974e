// rx16 model: the T/H pair on the CTLE output (DR-10, LR-3).
//   tau dv/dt = u - v  (tracking),     y_k = g g_clk v(t_k + t_ap) + beta y_(k-1)
module rx16_th import rx16_model_pkg::*, rx16_params_pkg::*; (
  input  logic tick,
  input  real  t,          // model time at this step
  input  real  u,          // CTLE output at t
  input  real  t_edge,     // next sampling clock fall
  input  logic even_edge,  // it is ck0's (the even T/H's)
  output real  y_even,     // held values the slicers see
  output real  y_odd,
  output logic stb_even,   // one step: a new held value
  output logic stb_odd,
  output real  t_hold      // when it was taken
);
  real v [0:1];            // hold capacitors: [0] even, [1] odd
  real u_prev, y_last;
  initial begin v = '{0.0, 0.0}; u_prev = 0.0; y_last = 0.0; y_even = 0.0; y_odd = 0.0; t_hold = 0.0; end

  always_ff @(posedge tick) begin
    real t0, th, uh, vn, y;
    int side;
    t0 = t - DT;
    th = t_edge + TH_TAP;
    stb_even <= 1'b0;
    stb_odd <= 1'b0;
    if (th > t0 && th <= t) begin
      side = even_edge ? 0 : 1;                       // this side tracks up to th and holds
      uh = u_prev + (u - u_prev) * (th - t0) / DT;
      vn = pole_step(v[side], u_prev, uh, th - t0, TH_TAU);
      y = TH_G * TH_G_CLK * vn + TH_BETA * y_last;
      v[side] <= vn;
      v[1 - side] <= pole_step(v[1 - side], uh, u, t - th, TH_TAU);   // the other starts tracking
      y_last <= y;
      t_hold <= th;
      if (even_edge) begin y_even <= y; stb_even <= 1'b1; end
      else begin y_odd <= y; stb_odd <= 1'b1; end
    end else begin
      side = (th <= t0) ? (even_edge ? 1 : 0) : (even_edge ? 0 : 1);   // the side whose hold is next
      v[side] <= pole_step(v[side], u_prev, u, DT, TH_TAU);
    end
    u_prev <= u;
  end

  always_ff @(posedge tick) begin
    assert (sane(y_even, 2.0) && sane(y_odd, 2.0)) else $fatal(1, "th: held value out of range");
    assert (t_edge > t - UI) else $fatal(1, "th: the clocks gave no sampling edge ahead");
  end
endmodule
