// rx16 model: constants and the noise source shared by the real-number block models.
package rx16_model_pkg;
  localparam real UI = 62.5e-12;           // 16 Gb/s
  localparam real PERIOD = 2.0 * UI;       // 8 GHz clocks, half rate
  localparam real TX_AMP = 0.8;            // V differential open circuit at full level (800 mVppd into 100 ohm)
  localparam real TX_REPEAT = 0.668343917; // 10^(-3.5/20): a repeated bit's de-emphasised level

  // xorshift64* : the next state of a 64-bit generator (never zero)
  function automatic longint unsigned rng_next(longint unsigned s);
    s = s ^ (s >> 12);
    s = s ^ (s << 25);
    s = s ^ (s >> 27);
    return s;
  endfunction

  // a uniform number in (0, 1) from a state
  function automatic real rng_uniform(longint unsigned s);
    longint unsigned m;
    m = (s * 64'h2545F4914F6CDD1D) >> 11;
    return (real'(m) + 0.5) / 9007199254740992.0;   // 2^53
  endfunction

  // one standard normal number from two uniforms (Box-Muller)
  function automatic real gauss(real u1, real u2);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // one pole tracking u from v over h, u linear from u0 to u1: exact
  function automatic real pole_step(real v, real u0, real u1, real h, real tau);
    real a;
    if (h <= 0.0) return v;
    a = $exp(-h / tau);
    return a * v + (1.0 - a) * u0 + (u1 - u0) * (1.0 - (1.0 - a) * tau / h);
  endfunction

  // a value is finite and within +-lim
  function automatic bit sane(real v, real lim);
    return (v == v) && (v < lim) && (v > -lim);
  endfunction
endpackage
