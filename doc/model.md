# rx16 real-number model (model/)

The slice's analog blocks as real-number SystemVerilog for Verilator, one model a block, each
written as its equations (*rx16 architecture*, section "Logic and model"). Its parameters are
never data from elsewhere: `benches/model_params.py` runs the blocks' decks at a corner
(reusing the lane bench's own functions) and fits them (`rx16/model_fit.py`, which holds the
same equations in Python), writing `rx16_params.svh` into the run folder; the model includes it
through `model/rx16_params_pkg.sv`. A missing or garbled parameter file stops the build.

    make model CORNER=tt                 # block runs, fit, parameters; the model's pulse beside the front end's
    make model-eye CORNER=tt LANE_JSON=PATH/lane.json   # the model alone with a lane run's codes
    python3 benches/model_params.py --refit build/model/tt   # fit again from saved block results

## Blocks and their equations

The bench steps the model by DT = UI/32 on each rise of `tick`; model time is real seconds.

| model | equations | parameters from |
|---|---|---|
| rx16_channel | a_k = 0.8 V (+-1) (1 or 10^(-3.5/20) for a repeated bit); t_k = T0 + shift + k UI (1 - ppm) + SJ; v(t) = sum_k a_k p(t - t_k - td) | p: the channel's ladder (rx16/channel.py) from a 50 ohm source with 150 fF into 50 ohm, by FFT at DT; the too-lossy table: the ladder's R and G doubled (about 32 dB at 8 GHz) |
| rx16_ctle | H(s) = K (1 + s/wz) / ((1 + s/wp)(1 + s/(Q w0) + (s/w0)^2)) exp(-s td), one a peaking code; a state a pole, stepped exactly for an input linear over DT | the CTLE output pulse of `ctle_pulses` (channel, rx_term, CTLE, T/H pair as load), through the channel model |
| rx16_th | tau dv/dt = u - v while tracking, held from the clock's fall + t_ap; y_k = g v + beta y_(k-1) | the front end's pulse at the slicer inputs (`frontend`: T/H pair with its clocks and slicers), rows within one UI of its instant (LR-3, DR-10) |
| rx16_slicer | q = (y + n > v_th + os); tau_dac dv_th/dt = thr(c) - v_th; thr interpolated on the code table | `slicer_threshold` at eleven codes, denser about 256; tau_dac from a slicer clocked at 8 GHz stepping its code 256 -> 352 (LR-9) |
| rx16_clocks | ck0 falls at t_ref + m PERIOD + phi(u), ck180 half a period on; u the code unwrapped (a 127 -> 0 step is one code: LR-8); clk1g every fourth ck0 fall, pc taken on its rise | `pi_table` (PI -> clkgen -> T/H clock, ck0's fall against the bench clock's I crossing) at codes 0, 32, 64, 96 |
| rx16_dfe_sel | d_k = (frc ? fval : d_(k-1)) ? dh_k : dl_k; e_k beside d_k | - |
| rx16_demux | 8 bits a word, q[0] the earliest, loaded midway between clk1g edges | - |

`rx16_afe` wires them with the pins the logic drives and reads (pc, pk, cal, frc, fval, the six
9-bit codes, qd, qe, clk1g) and the bench's inputs: the bit stream (txd at tx_index), slicer
noise (V rms), sampling jitter (s rms), frequency offset and sinusoidal jitter of the
transmitter, a launch shift (the data's phase against the bench clock), the too-lossy channel,
and an offset for each slicer. Assertions stop the run on an unknown pin, a value out of range
(a NaN included) or a sampling edge that is not ahead.

## Against the transistors (schematic block runs, 2026-12-20)

### Typical corner

Pulse at the slicer inputs at the front end's own instant (1218.0 ps after launch):

| | front end (schematic) | model (Verilator) | difference |
|---|---|---|---|
| h0 | 161.36 mV | 161.21 mV | -0.10 % |
| h1 | 12.13 mV | 11.39 mV | -6.0 % |
| h(-1) | 5.47 mV | 5.57 mV | +1.8 % |

Fits: CTLE pulse 0.25 mV rms (code 0; 0.25-0.55 mV over the four codes), T/H pole 5.97 ps,
aperture -0.03 ps, gain 1.027, beta 0.0012 (the T/H pair's charge sharing is negligible at tt, as
the design runs found), 0.34 mV rms over the front end's cursors; DAC 1.25 mV a code, time constant
2.27 ns.

Inner eye with the clean-clone CI lane's codes (pc 126, pk 0, data 265/247, error 385) and its
16 + 127 bits, model alone: 266.5 mV against the transistor lane's 262.2 mV (+1.6 %); 0 errors
in 127 bits; least-squares cursors of the model's samples h0 160.9, h1 10.4, h(-1) 5.2 mV (lane
158.6, 12.2, 4.9 mV). A model figure is an estimate from 143 bits with no noise.

### Slow corner

| | front end (schematic) | model (Verilator) | difference |
|---|---|---|---|
| h0 | 172.81 mV | 172.37 mV | -0.25 % |
| h1 | 10.26 mV | 9.76 mV | -4.9 % |
| h(-1) | 8.02 mV | 7.21 mV | -10.1 % |

Fits: CTLE 0.32 mV rms, T/H pole 8.2 ps, aperture -2.0 ps, gain 1.018, beta -0.012 (0.33 mV
rms); DAC 1.28 mV a code, time constant 3.28 ns. The code table needed two clk1g cycles a code.
Inner eye with the CI lane's codes (pc 99, pk 0, data 264/248, error 391): 296.6 mV against the
lane's 288.1 mV (+3.0 %); 0 errors in 127 bits. The lane's least-squares h1 at ss is 22.3 mV
against its own front end's 10.3 mV and the model's 9.6 mV (at tt all three agree within 2 mV):
the model follows the front end, whose T/Hs run on bench clock buffers, while the lane's run on
clkgen's ck0 and ck180; see Open.

### The interpolator's wrap (LR-8)

A transmitter 300 ppm slow and pc ramped +1 every 3.2552 ns (open loop, one code of the data's
drift) through three 127 -> 0 wraps: no bit slipped in 20,000 PRBS7 bits, at tt (unwrapped code
126 -> 510) and with the unit test's parameters; without the ramp the same run errs. 20,000 bits
(1.25 us) take 1.6 s of CPU at tt once built (the build about 14 s), most of it the channel's sum over its 7 ns pulse: a 20 us training run about 25 s.

## Open

- ck180's fall is taken half a period after ck0's: the code table run records ck0 alone (clkgen
  duty 50 +- 2 % allows +-2.5 ps). The T/H's parameters come from the front end deck, whose
  T/Hs run on bench clock buffers; at ss the lane's h1 on clkgen's clocks is twice the front
  end's (above). A T/H fit on the lane's own clocks is the next step.
- The code table has four codes; the all-codes pi bench that shows its interpolation error is not
  built.
- The slicers' decision memory and kickback (*rx16 design failures*, "Track-and-hold and slicer")
  and the select loop's timing are not modelled; noise is a bench input, not from a noise run.
- The too-lossy channel is one fixed scale (R and G x2), chosen by a pin.
- The DAC table steps back at the mid code (+2.6 mV at 256, -1.3 mV at 257 at tt; *rx16 design
  failures*, "Real-number model"): the model takes it as measured.
