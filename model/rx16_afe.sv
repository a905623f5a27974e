// rx16 model top: the slice's analog blocks with the logic's pins and the bench's inputs.
//   channel -> ctle -> th pair -> six slicers -> dfe_sel -> demux;  pi and clocks -> th, demux, clk1g
module rx16_afe import rx16_model_pkg::*, rx16_params_pkg::*; (
  input  logic       tick,
  // from the logic
  input  logic [6:0] pc,
  input  logic [1:0] pk,
  input  logic       cal, frc, fval,
  input  logic [8:0] dhe, dle, ee, dho, dlo, eo,   // slicer codes, 256 = zero threshold
  // to the logic
  output logic [7:0] qd, qe,
  output logic       clk1g,
  // bench
  input  logic       txd,                 // the bit tx_index
  output int         tx_index,
  input  real        noise_v,             // slicer input noise, rms (V)
  input  real        rj,                  // sampling-clock jitter, rms (s)
  input  real        tx_shift,            // transmitter launch later by this (s): the data's phase
  input  real        ppm, sj_ui, sj_hz,   // transmitter frequency offset and sinusoidal jitter
  input  logic       lossy,               // the too-lossy channel
  input  real        os_dhe, os_dle, os_ee, os_dho, os_dlo, os_eo,   // slicer offsets (V)
  // observation
  output real        t,                   // model time (s)
  output real        y_even, y_odd,       // held T/H values
  output logic       stb_even, stb_odd,
  output longint     code_u               // unwrapped interpolator code
);
  real v_pad, y_ctle, td, t_edge, t_hold;
  logic even_edge, q_load;
  logic q_dhe, q_dle, q_ee, q_dho, q_dlo, q_eo, s_e, s_o, s1, s2, s3, s4;
  real th1, th2, th3, th4, th5, th6;
  logic d, e, even, stb;

  initial t = 0.0;
  always_ff @(posedge tick) t <= t + DT;

  rx16_channel u_ch (.tick, .t, .txd, .td, .shift(tx_shift), .ppm, .sj_ui, .sj_hz, .lossy, .tx_index, .v_pad);
  rx16_ctle    u_ctle (.tick, .u(v_pad), .pk, .cal, .td, .y(y_ctle));
  rx16_clocks  u_clk (.tick, .t, .pc, .rj, .t_edge, .even_edge, .clk1g, .q_load, .code_u);
  rx16_th      u_th (.tick, .t, .u(y_ctle), .t_edge, .even_edge, .y_even, .y_odd, .stb_even, .stb_odd, .t_hold);
  // even path: slicers on the even T/H; odd on the odd one
  rx16_slicer #(.SEED(64'h1)) u_dhe (.tick, .y(y_even), .stb(stb_even), .c(dhe), .noise_v, .os(os_dhe), .q(q_dhe), .q_stb(s_e), .v_th(th1));
  rx16_slicer #(.SEED(64'h2)) u_dle (.tick, .y(y_even), .stb(stb_even), .c(dle), .noise_v, .os(os_dle), .q(q_dle), .q_stb(s1), .v_th(th2));
  rx16_slicer #(.SEED(64'h3)) u_ee  (.tick, .y(y_even), .stb(stb_even), .c(ee),  .noise_v, .os(os_ee),  .q(q_ee),  .q_stb(s2), .v_th(th3));
  rx16_slicer #(.SEED(64'h4)) u_dho (.tick, .y(y_odd),  .stb(stb_odd),  .c(dho), .noise_v, .os(os_dho), .q(q_dho), .q_stb(s_o), .v_th(th4));
  rx16_slicer #(.SEED(64'h5)) u_dlo (.tick, .y(y_odd),  .stb(stb_odd),  .c(dlo), .noise_v, .os(os_dlo), .q(q_dlo), .q_stb(s3), .v_th(th5));
  rx16_slicer #(.SEED(64'h6)) u_eo  (.tick, .y(y_odd),  .stb(stb_odd),  .c(eo),  .noise_v, .os(os_eo),  .q(q_eo),  .q_stb(s4), .v_th(th6));
  rx16_dfe_sel u_sel (.tick, .dhe(q_dhe), .dle(q_dle), .ee(q_ee), .stb_e(s_e), .dho(q_dho), .dlo(q_dlo), .eo(q_eo), .stb_o(s_o),
                      .frc, .fval, .d, .e, .even, .stb);
  rx16_demux   u_dmx (.tick, .d, .e, .even, .stb, .q_load, .qd, .qe);
endmodule
