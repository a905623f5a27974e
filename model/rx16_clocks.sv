// rx16 model: interpolator and clock generator.
//   t_m = t_ref + m PERIOD + phi(u) + j_m       ck0's fall; ck180's half a period later
//   even T/H at t_m + s_e,   odd T/H at t_m + PERIOD/2 + s_o + j'_m
module rx16_clocks import rx16_model_pkg::*, rx16_params_pkg::*; (
  input  logic       tick,
  input  real        t,
  input  logic [6:0] pc,
  input  real        rj,          // rms sampling-clock jitter (s)
  output real        t_edge,      // next sampling edge: ck0's or ck180's fall, with s_e or s_o
  output logic       even_edge,   // it is ck0's
  output logic       clk1g,
  output logic       q_load,
  output longint     code_u       // the unwrapped code in force
);
  longint m;
  real t_ck0;                     // the last ck0 fall
  logic [6:0] pc_last;
  logic started;
  int falls;
  longint unsigned s;

  function automatic real phi(longint u);
    longint turns;
    int c, j;
    turns = (u >= 0) ? u / 128 : -((-u + 127) / 128);
    c = int'(u - turns * 128);
    j = 0;
    while (j < PI_N - 2 && c > PI_CODE[j + 1]) j++;
    return PI_PHASE[j] + (PI_PHASE[j + 1] - PI_PHASE[j]) * real'(c - PI_CODE[j]) / real'(PI_CODE[j + 1] - PI_CODE[j])
           + real'(turns) * PERIOD;
  endfunction

  function automatic real jit(longint unsigned a);
    return rj * gauss(rng_uniform(a), rng_uniform(rng_next(a)));
  endfunction

  initial begin
    m = 0; started = 1'b0; falls = 0; s = 64'h2545F4914F6CDD1D; code_u = 0; pc_last = '0;
    clk1g = 1'b0; q_load = 1'b0; even_edge = 1'b1; t_ck0 = PI_TREF + PI_PHASE[0]; t_edge = t_ck0 + PI_SHIFT_E;
  end

  always_ff @(posedge tick) begin
    longint u;
    logic [6:0] step;
    q_load <= 1'b0;
    u = code_u;
    if (!started) begin                         // the code at power-up is the pins'
      u = longint'(pc);
      code_u <= u;
      pc_last <= pc;
      started <= 1'b1;
      t_ck0 <= PI_TREF + phi(u);
      t_edge <= PI_TREF + phi(u) + PI_SHIFT_E;
    end else if (t_edge + UI / 2.0 <= t) begin  // the edge has passed: publish the next one
      s <= rng_next(rng_next(s));
      if (even_edge) begin
        t_edge <= t_ck0 + PERIOD / 2.0 + PI_SHIFT_O + ((rj > 0.0) ? jit(s) : 0.0);
        even_edge <= 1'b0;
        falls <= falls + 1;
        if (falls % 4 == 0) begin
          clk1g <= ~clk1g;
          if (!clk1g) begin                     // clk1g rises: the register takes pc
            step = pc - pc_last;               // modulo 128
            u = code_u + ((step < 7'd64) ? longint'(step) : longint'(step) - 128);
            code_u <= u;
            pc_last <= pc;
          end
        end
        if (falls % 4 == 2) q_load <= 1'b1;
      end else begin
        m <= m + 1;
        t_ck0 <= PI_TREF + real'(m + 1) * PERIOD + phi(u) + ((rj > 0.0) ? jit(s) : 0.0);
        t_edge <= PI_TREF + real'(m + 1) * PERIOD + phi(u) + PI_SHIFT_E + ((rj > 0.0) ? jit(s) : 0.0);
        even_edge <= 1'b1;
      end
    end
  end

  always_ff @(posedge tick) begin
    assert (!$isunknown(pc)) else $fatal(1, "clocks: unknown pc");
    assert (rj >= 0.0 && rj < UI / 4.0) else $fatal(1, "clocks: jitter %g s rms out of range", rj);
  end
endmodule
