// rx16 model: rx_term and CTLE, one pole-zero form a peaking code.
//   H(s) = K (1 + s/wz) / ((1 + s/wp)(1 + s/(Q w0) + (s/w0)^2)) exp(-s td)
//        = sum_i r_i / (s - p_i) exp(-s td)       (a real pole and a conjugate pair)
//   x1 = a x0 + r ((a - 1)/p u0 + (a - 1 - p DT)/p^2 (u1 - u0)/DT),   a = exp(p DT)
//   y = Re(sum_i x_i)
module rx16_ctle import rx16_model_pkg::*, rx16_params_pkg::*; (
  input  logic       tick,
  input  real        u,        // differential pad voltage
  input  logic [1:0] pk,
  input  logic       cal,
  output real        td,       // this code's delay, for the channel
  output real        y         // differential CTLE output
);
  real xr [0:2], xi [0:2];     // states, real and imaginary parts
  real u_prev;
  initial begin xr = '{0.0, 0.0, 0.0}; xi = '{0.0, 0.0, 0.0}; u_prev = 0.0; y = 0.0; end
  assign td = CTLE_TD[pk];

  always_ff @(posedge tick) begin
    real ui, sum, pr, pi, rr, ri, m, ar, ai, br, bi, cr, ci, d, e1r, e1i, e2r, e2i, nr, ni;
    ui = cal ? 0.0 : u;
    sum = 0.0;
    for (int i = 0; i < 3; i++) begin
      pr = CTLE_PRE[pk][i]; pi = CTLE_PIM[pk][i]; rr = CTLE_RRE[pk][i]; ri = CTLE_RIM[pk][i];
      m = $exp(pr * DT);
      ar = m * $cos(pi * DT); ai = m * $sin(pi * DT);              // a = exp(p DT)
      d = pr * pr + pi * pi;
      e1r = ((ar - 1.0) * pr + ai * pi) / d;                        // (a - 1) / p
      e1i = (ai * pr - (ar - 1.0) * pi) / d;
      br = ar - 1.0 - pr * DT; bi = ai - pi * DT;                   // (a - 1 - p DT) / p^2
      cr = pr * pr - pi * pi; ci = 2.0 * pr * pi;
      e2r = (br * cr + bi * ci) / (d * d);
      e2i = (bi * cr - br * ci) / (d * d);
      nr = e1r * u_prev + e2r * (ui - u_prev) / DT;                 // the input's share, before r
      ni = e1i * u_prev + e2i * (ui - u_prev) / DT;
      xr[i] <= ar * xr[i] - ai * xi[i] + rr * nr - ri * ni;
      xi[i] <= ar * xi[i] + ai * xr[i] + rr * ni + ri * nr;
      sum += ar * xr[i] - ai * xi[i] + rr * nr - ri * ni;
    end
    u_prev <= ui;
    y <= sum;
  end

  always_ff @(posedge tick) begin
    assert (!$isunknown({pk, cal})) else $fatal(1, "ctle: unknown pk or cal");
    assert (sane(y, 2.0)) else $fatal(1, "ctle: output %g V out of range", y);
  end
endmodule
