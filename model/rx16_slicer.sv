// rx16 model: one slicer and its threshold DAC.
//   q = (y + n > v_th + os),   n ~ N(0, noise_v) a decision,
//   tau_dac dv_th/dt = thr(c) - v_th    (first order: LR-9)
module rx16_slicer import rx16_model_pkg::*, rx16_params_pkg::*; #(
  parameter longint unsigned SEED = 64'h9E3779B97F4A7C15
) (
  input  logic       tick,
  input  real        y,        // held T/H output
  input  logic       stb,      // decide now
  input  logic [8:0] c,        // threshold code, offset binary
  input  real        noise_v,  // input-referred noise, rms (V)
  input  real        os,       // input offset (V)
  output logic       q,
  output logic       q_stb,    // one step after stb: q is new
  output real        v_th      // the DAC's settling threshold, for the record
);
  localparam real K = 1.0 - $exp(-DT / DAC_TAU);   // first-order settling a step
  longint unsigned s;

  function automatic real thr(logic [8:0] code);
    int j, k;
    real w;
    k = {23'd0, code};
    j = 0;
    while (j < DAC_N - 2 && k > DAC_CODE[j + 1]) j++;
    w = real'(k - DAC_CODE[j]) / real'(DAC_CODE[j + 1] - DAC_CODE[j]);
    return DAC_V[j] + (DAC_V[j + 1] - DAC_V[j]) * w;
  endfunction

  logic up;
  initial begin s = SEED; q = 1'b0; q_stb = 1'b0; v_th = 0.0; up = 1'b0; end

  always_ff @(posedge tick) begin
    real n;
    longint unsigned s1, s2;
    v_th <= up ? v_th + K * (thr(c) - v_th) : thr(c);   // powered up at its code
    up <= 1'b1;
    q_stb <= stb;
    if (stb) begin
      n = 0.0;
      if (noise_v > 0.0) begin
        s1 = rng_next(s);
        s2 = rng_next(s1);
        n = noise_v * gauss(rng_uniform(s1), rng_uniform(s2));
        s <= s2;
      end
      q <= (y + n > v_th + os);
    end
  end

  always_ff @(posedge tick) begin
    assert (!$isunknown(c)) else $fatal(1, "slicer: unknown code");
    assert (sane(v_th, 1.0)) else $fatal(1, "slicer: threshold %g V out of range", v_th);
    assert (noise_v >= 0.0 && noise_v < 0.1) else $fatal(1, "slicer: noise %g V rms out of range", noise_v);
  end
endmodule
