// rx16 model: rx_term and CTLE, one pole-zero form a peaking code, fitted to the CTLE output pulse
// of the block run at the corner (channel, rx_term, CTLE, T/H pair as load):
//   H(s) = K (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)) exp(-s td)
//        = sum_i c_i / (1 + s tau_i) exp(-s td)          (three first-order sections)
// Each section steps exactly for an input linear over DT; td is taken in the channel's table.
// cal = 1 opens the input switches and shorts the gates: the output is the CTLE's at zero input.
module rx16_ctle import rx16_model_pkg::*, rx16_params_pkg::*; (
  input  logic       tick,
  input  real        u,        // differential pad voltage
  input  logic [1:0] pk,
  input  logic       cal,
  output real        td,       // this code's delay, for the channel
  output real        y         // differential CTLE output
);
  real x [0:2];
  real u_prev;
  initial begin x = '{0.0, 0.0, 0.0}; u_prev = 0.0; y = 0.0; end
  assign td = CTLE_TD[pk];

  always_ff @(posedge tick) begin
    real ui, sum, xi;
    ui = cal ? 0.0 : u;
    sum = 0.0;
    for (int i = 0; i < 3; i++) begin
      xi = pole_step(x[i], CTLE_C[pk][i] * u_prev, CTLE_C[pk][i] * ui, DT, CTLE_TAU[pk][i]);
      x[i] <= xi;
      sum += xi;
    end
    u_prev <= ui;
    y <= sum;
  end

  always_ff @(posedge tick) begin
    assert (!$isunknown({pk, cal})) else $fatal(1, "ctle: unknown pk or cal");
    assert (sane(y, 2.0)) else $fatal(1, "ctle: output %g V out of range", y);
  end
endmodule
