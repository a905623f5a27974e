// rx16 model: bench transmitter and channel to the pads.
//   a_k = 0.8 V (b_k ? 1 : -1) (b_k != b_(k-1) ? 1 : 10^(-3.5/20))       de-emphasis 3.5 dB
//   t_k = T0 + shift + k UI (1 - ppm 1e-6) + sj UI sin(2 pi f_sj k UI)   launch (50 % of the edge)
//   v(t) = sum_k a_k p(t - t_k - td)
module rx16_channel import rx16_model_pkg::*, rx16_params_pkg::*; (
  input  logic tick,
  input  real  t,            // model time at this step
  input  logic txd,          // the bit tx_index, from the bench
  input  real  td,           // delay of the stages behind (s)
  input  real  shift,        // launch later by this, against the bench clock (s, >= 0)
  input  real  ppm,          // transmitter frequency offset (ppm; + is faster)
  input  real  sj_ui,        // sinusoidal jitter amplitude (UI, peak)
  input  real  sj_hz,        // its frequency
  input  logic lossy,
  output int   tx_index,     // next bit the transmitter launches
  output real  v_pad         // differential pad voltage (V)
);
  localparam real T0 = TX_T0;
  localparam int NB = int'((CH_T0 + CH_N * DT) / UI) + 4;   // bits within the pulse's reach
  real a [0:NB-1];
  real tk [0:NB-1];
  logic b_prev;
  real t_next;

  function automatic real p_at(real x, logic l);
    real f;
    int i;
    f = (x - CH_T0) / DT;
    if (f < 0.0) return 0.0;
    i = int'($floor(f));
    if (i >= CH_N - 1) return 0.0;
    f = f - i;
    return l ? (CH_PL[i] + f * (CH_PL[i + 1] - CH_PL[i])) : (CH_P[i] + f * (CH_P[i + 1] - CH_P[i]));
  endfunction

  function automatic real launch(int k);
    real tu;
    tu = k * UI * (1.0 - ppm * 1e-6);
    return T0 + shift + tu + sj_ui * UI * $sin(6.283185307179586 * sj_hz * tu);
  endfunction

  initial begin
    for (int j = 0; j < NB; j++) begin a[j] = 0.0; tk[j] = -1.0; end
    tx_index = 0; b_prev = 1'b0; v_pad = 0.0; t_next = 1.0;   // set at the first step
  end

  logic up = 1'b0;
  always_ff @(posedge tick) begin
    real sum;
    up <= 1'b1;
    if (!up) t_next <= launch(0);
    else if (t >= t_next - DT) begin          // one bit at most a step (32 steps a UI)
      a[tx_index % NB] <= TX_AMP * (txd ? 1.0 : -1.0) * ((tx_index == 0 || txd != b_prev) ? 1.0 : TX_REPEAT);
      tk[tx_index % NB] <= t_next;
      b_prev <= txd;
      tx_index <= tx_index + 1;
      t_next <= launch(tx_index + 1);
    end
    sum = 0.0;
    for (int j = 0; j < NB; j++)
      if (tk[j] >= 0.0) sum += a[j] * p_at(t - tk[j] - td, lossy);
    v_pad <= sum;
  end

  always_ff @(posedge tick) begin
    assert (!$isunknown(txd)) else $fatal(1, "channel: unknown transmit bit");
    assert (sane(v_pad, 2.0)) else $fatal(1, "channel: pad voltage %g V out of range", v_pad);
    assert (ppm > -2000.0 && ppm < 2000.0) else $fatal(1, "channel: ppm %g out of range", ppm);
    assert (shift >= 0.0 && shift < 1.0e-6) else $fatal(1, "channel: shift %g s out of range", shift);
  end
endmodule
