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
| rx16_channel | a_k = 0.8 V (+-1) (1 or 10^(-3.5/20) for a repeated bit); t_k = T0 + shift + k UI (1 - ppm) + SJ; v(t) = sum_k a_k p(t - t_k - td) | p: the channel's ladder (rx16/channel.py) from a 50 ohm source with 150 fF into 50 ohm, by FFT at DT; the too-lossy table: the ladder's R and G doubled (33.3 dB at 8 GHz) |
| rx16_ctle | H(s) = K (1 + s/wz) / ((1 + s/wp)(1 + s/(Q w0) + (s/w0)^2)) exp(-s td), one a peaking code; a state a pole, stepped exactly for an input linear over DT | the CTLE output pulse of `ctle_pulses` (channel, rx_term, CTLE, T/H pair as load), through the channel model |
| rx16_th | tau dv/dt = u - v while tracking, held from the clock's fall + t_ap; y_k = g g_clk v + beta y_(k-1) | the front end's pulse at the slicer inputs (`frontend`: T/H pair with its clocks and slicers), rows within one UI of its instant (LR-3, DR-10) |
| rx16_slicer | q = (y + n > v_th + os); tau_dac dv_th/dt = thr(c) - v_th; thr interpolated on the code table | the ladder's operating point (v(refp) - v(refn)) at eleven codes, denser about 256, mapped through `slicer_threshold`'s bisection at codes 192 and 320; tau_dac from a slicer clocked at 8 GHz stepping its code 256 -> 352 (LR-9) |
| rx16_clocks | ck0 falls at t_ref + m PERIOD + phi(u), ck180 half a period on; each T/H holds s_e (s_o) after its clock's fall, plus its aperture; u the code unwrapped (a 127 -> 0 step is one code: LR-8); clk1g every fourth ck0 fall, pc taken on its rise | one deck (`pi_static_run` with the aperture parts): ck0's fall against the bench clock's I crossing at code 0 (PI -> clkgen -> T/H clock) and one period over the 128 codes; s_e, s_o and the T/H's gain on these clocks from the aperture run in the same deck: a T/H pair on the interpolator and clkgen and one on the front end deck's bench clock buffers, a ramp up and down through both |
| rx16_dfe_sel | d_k = (frc ? fval : d_(k-1)) ? dh_k : dl_k; e_k beside d_k | - |
| rx16_demux | 8 bits a word, q[0] the earliest, loaded midway between clk1g edges | - |

`rx16_afe` wires them with the pins the logic drives and reads (pc, pk, cal, frc, fval, the six
9-bit codes, qd, qe, clk1g) and the bench's inputs: the bit stream (txd at tx_index), slicer
noise (V rms), sampling jitter (s rms), frequency offset and sinusoidal jitter of the
transmitter, a launch shift (the data's phase against the bench clock), the too-lossy channel,
and an offset for each slicer. Assertions stop the run on an unknown pin, a value out of range
(a NaN included) or a sampling edge that is not ahead.

What the equations' terms are, model by model:

- rx16_channel: p is the channel's pulse at the pads for one UI at unit level (the ladder's ABCD
  into 50 ohm a side, by FFT, at DT), a table CH_P from CH_T0 read by linear interpolation, with
  the registered stages after this one taken out of CH_T0; td is rx_term's and the CTLE's own
  delay for the peaking code in use. lossy = 1 reads CH_PL, the same line with its loss scaled.
- rx16_ctle: each pole's state x_i (dx/dt = p x + r u) steps exactly for an input linear over
  DT; td is taken in the channel's table. cal = 1 opens the input switches and shorts the gates:
  the output is the CTLE's at zero input.
- rx16_th: each T/H tracks with one pole while its clock is high and holds from its clock's fall
  plus the aperture t_ap; the slicers see a share beta of the other T/H's last sample (charge
  sharing on the common node). tau, t_ap, g and beta are fitted to the front end's pulse at the
  slicer inputs at the corner; g_clk is the ratio of its gain on the lane's clocks to that on the
  front end deck's (a ramp through both). t_edge and even_edge, from the clocks, give the next
  falling edge of ck0 (even) or ck180 (odd).
- rx16_slicer: n is drawn once a decision; thr(c) is interpolated on the DAC's code-to-threshold
  table (256 = zero): the ladder's operating point at each code, mapped linearly through the
  thresholds bisected at codes 192 and 320, so the table holds the slicer's gain and offset at the
  corner but not the decision's memory about the mid code (slicer_dac_mid_code); os is a bench
  input (mismatch).
- rx16_clocks: s_e and s_o are what the T/Hs' sampling on these clocks (clkgen's edges and its
  ck180) adds to or takes from their sampling on the front end deck's bench clocks, where the
  T/H model was fitted (a ramp through both, at the corner). phi is code 0's measured ck0 fall
  (absolute from the bench clock's I crossings, the chain PI -> clkgen -> T/H clock as one) plus
  one period over the 128 codes: four-code tables put each quadrant at 31.06-31.35 ps against
  31.25 (clean-clone CI of 6115491, tt, ss and ff). u is the code unwrapped: pc is taken on clk1g's rise and a step of k codes
  modulo 128 moves u by k, so 127 -> 0 moves the sample by one code and adds a period to nothing
  else (LR-8). j_m and j'_m are random jitter, rms rj (s), a draw an edge. clk1g (= ckr) toggles
  every fourth ck0 fall (1 GHz); q_load marks the demux's load, half a clk1g half-period after
  each clk1g edge.
- rx16_demux: each word starts on an even bit; loaded into q at q_load, midway between clk1g
  edges, q holds still around each edge (the logic takes it on both).

## Against the transistors (schematic block runs, 2026-12-20)

The model's pulse at the slicer inputs is checked against the front end's at its own instant:
"model" is the Verilator model (on the lane's clocks, with the even T/H's shift taken out, so its
odd samples keep the odd path's own shift), "equations" the same equations in Python on the front
end's clocks. Its eye is the model alone with the clean-clone CI lane's codes and its 16 + 127
bits, beside that lane's (transistors, same codes and bits); a model figure is an estimate from
143 bits with no noise.

| | tt front end | tt model | tt equations | ss front end | ss model | ss equations |
|---|---|---|---|---|---|---|
| h0 (mV) | 161.38 | 161.23 (-0.1 %) | 161.35 | 172.81 | 172.37 (-0.3 %) | 172.47 |
| h1 (mV) | 12.18 | 11.23 (-7.8 %) | 11.38 | 10.26 | 9.14 (-10.9 %) | 9.70 |
| h(-1) (mV) | 5.48 | 5.70 (+3.9 %) | 5.52 | 8.02 | 7.54 (-6.0 %) | 7.15 |

| fit | tt | ss |
|---|---|---|
| CTLE pulse, codes 0-3 (mV rms) | 0.25, 0.29, 0.41, 0.53 | 0.32, 0.38, 0.53, 0.70 |
| T/H pole, aperture, gain, beta | 6.00 ps, +0.005 ps, 1.027, 0.0015 | 8.21 ps, -2.01 ps, 1.018, -0.012 |
| T/H fit over the front end's cursors (mV rms) | 0.34 | 0.33 |
| T/H shift on the lane's clocks, even / odd (ps) | -3.75 / -3.59 | -5.29 / -4.92 |
| T/H gain on the lane's clocks over the front end's | 1.021 | 1.017 |
| ck180's fall after ck0's, lane's clocks (ps) | 62.39 | 62.35 |
| DAC LSB, threshold at 256, time constant | 1.252 mV, +2.56 mV, 2.27 ns | 1.278 mV, +3.05 mV, 3.28 ns |

| model alone, CI lane's codes | tt | ss |
|---|---|---|
| codes (pc, pk, data, error) | 126, 0, 265/247, 385 | 99, 0, 264/248, 391 |
| inner eye, model / lane (mV) | 268.4 / 262.2 (+2.4 %) | 293.7 / 288.1 (+1.9 %) |
| least-squares h(-1), h0, h1, model (mV) | 3.0, 160.6, 16.7 | 3.2, 168.6, 20.0 |
| the same, lane (mV) | 4.9, 158.6, 12.2 | 4.1, 168.2, 22.3 |
| bit errors (model) | 0 of 127 | 0 of 127 |
| CPU of the block runs (s) | 898 | 1038 |

The block runs' CPU then: the slicer-input pulse 317 / 182 s, the code table 172 / 467 s (two
clk1g cycles a code at ss), the aperture run 188 / 131 s, the DAC table 190 / 224 s (tt / ss); the
fit and the model's build and pulse check add about a minute. The block runs as they are now, and
what they cost, are in "CPU of the block runs" below.

The front end deck clocks its T/Hs from bench buffers; the lane clocks them from clkgen, whose
edges make them sample 3.6-5.3 ps earlier (the aperture run's ramp). Without that shift the model
gave the lane's h1 at tt (10.4 against 12.2 mV) but half of it at ss (9.6 against 22.3 mV); with
it, 16.6 and 20.0 mV. Part of the rest at tt is the code table's interpolation: the lane's ck0
fell 1.07 ps later at code 126 than the four-code table puts it (the model samples earlier,
which raises h1 by about 1.5 mV).

At ff the model's pulse against the front end's: h0 127.33 / 127.47 mV (-0.1 %), h1 19.36 /
19.63 mV (-1.4 %), h(-1) 5.31 / 5.14 mV (+3.5 %); CTLE fit 0.14 mV rms, T/H 3.92 ps, +0.46 ps,
1.010, beta 0.015 (0.20 mV rms), shift -3.60 / -3.43 ps and gain x1.028 on the lane's clocks
(the aperture run needed the code table's second solver setting), DAC 1.207 mV a code, +2.08 mV
at 256, 1.46 ns. The ff lane now runs (clean-clone CI of 2026-12-21); the model has not yet been compared with it.

### The interpolator's wrap (LR-8)

A transmitter 300 ppm slow and pc ramped +1 every 3.2552 ns (open loop, one code of the data's
drift) through three 127 -> 0 wraps: no bit slipped in 20,000 PRBS7 bits, at tt (unwrapped code
126 -> 510) and with the unit test's parameters; without the ramp the same run errs. 20,000 bits
(1.25 us) take 1.6 s of CPU at tt once built (the build about 14 s), most of it the channel's sum
over its 7 ns pulse: a 20 us training run about 25 s.

## Training with the logic, and the model bench

model/tb_train.sv runs the model with the logic (rtl/, unchanged) from reset: it writes the
peaking code and, if asked, CDR_CFG over APB as a user would, restarts training, and traces the
pins the logic drives once a cycle after the lock (one in eight before it). The lane bench takes
its codes from one such run; the model bench runs eight start phases, the margin scan, the
jitter tolerance, the wrap run and a long run (*rx16 lane and model benches*; benches/lane.py,
benches/model.py). Design runs of the model bench on the block results of `benches/model_params.py`
at each corner (`--params`, 2026-12-21; the logic with ki 64), model with the RTL, no noise unless
named:

| | tt | ss | ff |
|---|---|---|---|
| training time, worst and best of 8 start phases (us) | 4.54, 4.03 | 5.57, 5.06 | 4.03, 4.03 |
| MM's lock against the pulse's peak (UI), spread over the phases | -0.236, 0.045 | -0.282, 0.027 | -0.095, 0.004 |
| code's dither over 64 cycles, worst phase (codes) | 1.48 | 1.23 | 0.80 |
| code's move from the lock to 10 us after / over the last 5 us (codes) | -3.65 / -0.96 | -1.75 / -0.86 | -1.56 / -0.06 |
| dLev, h1 through the DAC (mV) | 138.7, 26.9 | 148.0, 46.2 | 124.4, 14.9 |
| least-squares h0, h1 at those codes (mV) | 137.7, 25.1 | 146.3, 45.3 | 124.0, 14.6 |
| model's inner eye on 143 bits (mV) | 229.4 | 244.9 | 189.5 |
| horizontal margin at 1e-12, 5 mV rms and 0.02 UI rms (UI, estimate) | 0.583 | 0.610 | 0.542 |
| jitter tolerance, 0.3 UIpp at 4 MHz with +300 ppm | flagged, no lock | flagged, no lock | 0 of 32,008 bits |
| 300 ppm slow: wraps, errors | 3.59, 0 of 24,000 | 3.60, 0 of 24,000 | 3.59, 0 of 23,992 |
| CPU s (without the block runs) | 206 | 216 | 193 |

The horizontal margin at ss and ff in that table is the clean-clone CI run's of a0757b8 (the
design runs there scanned +-31 codes, inside the eye's right wall, before the scan was widened
to +-48); its other figures equal the design runs'. MM locks before the peak at every corner
(-0.10 to -0.28 UI), where the sign-sign detector balances h(-1) against the push (R2-2).

## CPU of the block runs

The lane bench and the model's characterisation each run their own block decks (benches share no
results); both now print the CPU seconds of each part and their sum, `characterisation_cpu_s`.
What changed (issue "The sign-off run inside its CPU budget", item 1; *rx16 design failures*,
"Lane run time"):

- slicer-input deck: its operating point from DC (both bench clocks low at time zero, the
  slicers' latches reset for 40 ps), where at tt and ff it came from ngspice's own transient; the
  channel's lossless line 0.5 ns in place of 1 ns (`fe_channel`: the same waves 0.5 ns sooner,
  no echo inside the deck); each slicer's ladder held at its code's operating point
  (`dac_legs_op`, `slicer_held_dac`: its 58 static FinFETs out of the deck);
- CTLE output deck: the same line, launched at 0.05 ns, run to 12 UI after the pulse's peak;
- code table: code 0 alone, from a 1.6 ns deck of the interpolator and clkgen on the
  breakpoint-free bench clock, and one period over the 128 codes (`pi_static_run`);
- slicer LSB: bisection from +-0.125 V in 10 runs, the same thresholds as from +-0.5 V in 12 at
  the same input common mode (each run is a deck of its own); the common mode, the CTLE deck's
  mean over its run, is 0.02-0.26 mV higher over the shorter run, which moved one bisection step
  at ss and with doubled wires (LSB 1.3580 against 1.3561 mV at ss);
- model: its DAC table from the ladder's operating point at the eleven codes, mapped through
  the lane's two bisected thresholds; its aperture run inside the code table's deck, on a ramp
  from 0.95 to 1.95 ns; its DAC settling run 12 ns in place of 16 (tau 3.299 against 3.275 ns
  at ss on the same record cut short).

CPU s by part. "Before" in CI is the clean-clone CI of 6115491 (eight benches side by side);
every other column is a design run (`python3 benches/lane.py --corner C --codes-only`,
`python3 benches/model_params.py --corner C`), with two or three of these and another session's
runs (OpenROAD, a lane) on the machine's eight threads. CPU seconds grow with the load: the same
slicer-input deck took 47-49 s in the runs that first checked it and 76-82 s in those below; the
lane's whole characterisation took 159-178 s in runs of 471fcac (code 0 read 0.2 ns earlier).

| lane | corner | CTLE output | slicer LSB | slicer-input pulse | code table | characterisation |
|---|---|---|---|---|---|---|
| before: clean-clone CI of 6115491 | tt | 53.9 | 23.5 | 339.3 | 172.2 | 588.9 |
| before: clean-clone CI of 6115491 | ss | 56.6 | 29.7 | 183.5 | 451.5 | 721.2 |
| before: clean-clone CI of 6115491 | ff | 55.9 | 25.6 | 339.2 | 178.8 | 599.5 |
| before: clean-clone CI of 6115491 | tt, wires x2 | 54.7 | 27.2 | 321.1 | 186.2 | 589.3 |
| before: design run on 339173f | tt | 37.4 | 24.2 | 345.6 | 122.8 | 529.9 |
| before: design run on 339173f | ff | 38.0 | 31.4 | 355.5 | 132.7 | 557.6 |
| after: design run of 56387a7 | tt | 42.6 | 30.8 | 81.5 | 40.9 | 195.8 |
| after: design run of 56387a7 | ss | 42.7 | 34.8 | 76.6 | 38.7 | 192.8 |
| after: design run of 56387a7 | ff | 41.8 | 30.0 | 76.2 | 46.3 | 194.2 |
| after: design run of 56387a7 | tt, wires x2 | 42.3 | 31.6 | 78.2 | 44.8 | 196.9 |

| model | corner | CTLE output | DAC table | slicer-input pulse | code table and aperture | DAC settling | characterisation |
|---|---|---|---|---|---|---|---|
| before: design runs of 2026-12-20 (above) | tt | 31 with the settling | 190 | 317 | 172 + 188 | - | 898 |
| before: design runs of 2026-12-20 (above) | ss | 34 with the settling | 224 | 182 | 467 + 131 | - | 1038 |
| before: design run on 339173f | ss | 59.9 | 325.3 | 241.3 | 636.0 + 206.0 | 26.8 | 1495.3 |
| after: design run of 3693a46 | tt | 50.3 | 38.3 | 80.1 | 63.1 | 19.8 | 251.7 |
| after: design run of 3693a46 | ss | 50.9 | 42.3 | 79.8 | 58.8 | 21.1 | 252.8 |
| after: design run of 56387a7 | tt | 43.0 | 39.2 | 79.3 | 67.0 | 19.4 | 247.9 |
| after: design run of 56387a7 | ss | 41.3 | 42.8 | 78.8 | 56.3 | 18.8 | 238.0 |

The pulse and the codes. At ss, where the slicer-input deck found its DC operating point before,
every code is the same and the pulse at the slicer inputs agrees within 0.002 mV rms (h0 172.778
against 172.78 mV, h1 10.266 against 10.26, h(-1) 8.015 against 8.02, the instant 1227.64 ps
both). At tt, ff and tt with doubled wires the codes move with the operating point alone: the old
deck with only the clocks' start changed (design runs with 6115491's CI codes) gave the new
deck's pulse within 0.007 mV at tt, ff and tt with doubled wires (h1 1.678 against 1.672 mV at
tt, 14.300 against 14.293 at ff, 2.315 against 2.312 with doubled wires; that old deck took
243 CPU s with doubled wires against 75 for the new one). Against the CI's pulse from the transient operating point the cursors moved by
0.51 mV rms at tt, 0.41 at ff and 0.96 with doubled wires, and the eye after the tap rose by 1.3,
2.2 and 1.2 mV. The whole lane on the new tt codes (design run of 56387a7, `python3
benches/lane.py --corner tt`): 0 of 127 bits wrong, inner eye 265.09 mV against the CI's 265.11,
least-squares h1 -0.81 mV both, 0 of 72 error bits wrong against 0 of 75; its characterisation
199.6 CPU s, its transient 1,235.1.

| codes | tt | ss | ff | tt, wires x2 |
|---|---|---|---|---|
| before (CI of 6115491) | pc 9, pk 2, 258/254, 374 | pc 117, pk 0, 264/248, 391 | pc 28, pk 1, 268/244, 370 | pc 1, pk 2, 260/252, 373 |
| after (design runs) | pc 9, pk 2, 257/255, 372 | pc 117, pk 0, 264/248, 391 | pc 27, pk 1, 268/244, 370 | pc 2, pk 2, 258/254, 371 |
| h0 (mV), before / after | 155.34 / 154.97 | 172.78 / 172.78 | 123.36 / 123.46 | 151.74 / 152.13 |
| h1 (mV), before / after | 3.04 / 1.67 | 10.26 / 10.27 | 15.14 / 14.29 | 5.23 / 2.31 |
| h(-1) (mV), before / after | 4.55 / 4.35 | 8.02 / 8.02 | 4.60 / 3.90 | 4.42 / 4.83 |
| eye after the tap (mV), before / after | 130.29 / 131.59 | 146.23 / 146.22 | 86.09 / 88.27 | 127.16 / 128.41 |
| instant (ps), before / after | 1216.08 / 1216.08 | 1227.64 / 1227.64 | 1212.72 / 1211.75 | 1217.63 / 1218.61 |
| LSB (mV), before / after | 1.3466 / 1.3466 | 1.3561 / 1.3580 | 1.2112 / 1.2112 | 1.3466 / 1.3485 |
| code 0's ck0 fall (ps), before / after | 7.32 / 7.41 | 38.05 / 38.20 | 109.67 / 109.81 | 16.42 / 16.51 |

The model against the transistors at ss, same design, before and after (design runs on 339173f
and of 56387a7, 2026-12-21, `python3 benches/model_params.py --corner ss`; 3693a46 gave the same
figures): pulse at the slicer inputs h0 -0.27 % both, h1
-6.21 % before and -8.32 % after, h(-1) -8.88 % and -7.41 %; T/H fit 0.334 mV rms both (tau
8.211 / 8.216 ps, aperture -2.010 / -2.007 ps); shift on the lane's clocks, even / odd, -1.71 /
-1.62 ps before (a ramp from 1.5 to 3.9 ns) and -1.80 / -1.57 ps after; code 0's ck0 fall 38.05
ps before (four-code table), 38.11 ps after. The CTLE fit's rms is taken over the run: 0.322,
0.283, 0.246, 0.221 mV (pk 0-3) over 1.3 ns after the peak before, 0.375, 0.330, 0.288, 0.259 mV
over 0.83 ns now; the two runs' pulses agree within 0.003 mV rms there, and the old pulse fitted
over the new span gives the same 0.375 and 0.259 mV: the shorter span, not the fit, moved the
figure. The DAC table: LSB 1.302 mV before (a line through eleven bisected codes, with a worst step
of 2.13 LSB at the mid code, the decision's memory) and 1.358 mV after (0.12 LSB), against the
lane's own 1.358 mV from codes 192 and 320.

At tt the front end's h1 is now 1.67 mV (from its DC operating point) and the model gives 1.32
mV: -20.8 %, 0.35 mV, outside the 10 % that held for the 12.2 mV h1 of 2026-12-20 (pending row
model_h1_small); h0 -0.18 %, h(-1) -2.95 %, CTLE fit 0.291, 0.248, 0.212, 0.192 mV, T/H fit
0.217 mV rms, tau 5.08 ps, shift on the lane's clocks -1.50 / -1.54 ps (design run of 56387a7).
No run of the model at tt before this branch is on the same front end: there the slicer-input
deck started from ngspice's transient operating point.

## With the logic

`model/tb_train.sv` closes the model on the logic (rtl/rx16_logic.sv, its registers at reset
values) from reset, PRBS7 without end. Runs of 22 us with the logic as it stood on 2026-12-20,
before its merge (Verilator, no noise, one start phase each; model figures, estimates):

| case | result |
|---|---|
| tt, launch shift 0 | locked at 4.71 us, no flag; pc 121 (the code went down through 0 to 127: unwrapped -6), codes 273/233 data, 400 error; no PRBS error counted after 2 us |
| tt, launch shift half a UI | locked, no flag; pc 89-90 (32 codes from the first: the half UI) |
| ss, launch shift 0 | locked, no flag; pc 88-89, codes 290/216 data, 333 error |
| tt, too-lossy channel (R and G x2, 33.3 dB at 8 GHz) | locked and no flag, with the eye closed: dLev settled near 42 codes (the main cursor, 58 mV, above the 16-code floor), the code ran away (unwrapped -6644 at 22 us) and the PRBS errors grew: the time-out flag that the specification asks for (DR-5) does not come |
| tt, R and G x3 (51.6 dB; parameters made for this run only) | locked at 3.17 us and no flag, the code running away (unwrapped -6986 at 22 us), error thresholds 1-2 codes from the data ones |

Those two lossy runs were the logic's: it locked on a settled dLev above its floor, and a
settled dLev says nothing of the eye. With the eye check before locked (*rx16 design failures*,
Logic), runs of the same kind (22 us, no noise, one start phase):

| case | result |
|---|---|
| tt, launch shift 0 | locked at 4.54 us, no flag; pc 121-123, codes 274/232 data, 400 error |
| tt, launch shift half a UI | locked at 5.05 us, no flag |
| ss, launch shift 0 (parameters of the model branch's ss block runs) | locked at 5.56 us, no flag |
| tt, too-lossy channel (x2) | no lock; too-lossy flag at 17.1 us (the time-out), pc and codes held from then on |
| tt, R and G x3 (parameters made for that run only) | no lock; flag between 17 and 18 us (the time-out), pins held |

### The model benches (model/tb_*.sv)

- tb_eye: the slice with static codes (from the plusargs), the bits of bits.mem sent once,
  every held T/H value written to samples.txt (path, time, value) for the inner eye, and the
  data words at each clk1g edge to words.txt. Model only: no logic. With +ramp_ns=R the bench
  steps pc by +1 on the first clk1g rise after every R ns (an open-loop ramp that follows a
  frequency offset given by +ppm; a negative ppm, a slower transmitter, asks for a rising code).
  Plusargs: `+pc=N +pk=N +dhe=N +dle=N +ee=N +dho=N +dlo=N +eo=N +tstop=SECONDS [+noise=V] [+rj=S]
  [+shift=S] [+ppm=P] [+ramp_ns=R] [+lossy]`.
- tb_train: the model with the logic from reset (section "Training with the logic" above). It
  writes trace.txt, one row a clk1g cycle after the lock or the flag and one in `every` before
  (time, the sequencer's state, pc, the unwrapped code, the six codes on the pins, dLev, h1 and
  lms's mode), and words.txt, the data words at both clk1g edges after the lock; it ends `after`
  past the lock, 1 us past a flag, or at +tstop, and prints the time to locked, the flags and
  the state as `name = value`, then `end`. Plusargs: `+tstop=SECONDS [+after=S] [+shift=S]
  [+noise=V] [+ppm=P] [+sj_ui=UI] [+sj_hz=HZ] [+pk=N] [+cdr_cfg=HEX] [+every=N] [+lossy]`.
- tb_logic: the model (rx16_afe, one corner's parameters) and the logic (rtl/rx16_logic.sv) from
  reset, PRBS7 sent without end, the logic's registers over APB3. One case a run (+case=NAME
  [+tlimit=SECONDS]); it prints its measurements as `name = value` and its own failures as
  `fail: reason`, and ends with `end`; benches/logic.py judges them. The cases:
  - train: training on the normal channel: the time to locked, the flag, then PRBS errors over a
    window after lock, the trims, and dLev and h1 read over APB every 100 ns of it (their means),
    and every held sample of the window (samples.txt) for the model pulse's cursors at the
    phases the loop took meanwhile (DR-1);
  - lossy: the too-lossy channel: the flag, whether locked ever rose, and the pins after the
    flag, which must hold (training stopped: DR-5);
  - regs: registers over APB3: reset values, RW fields written and read back, a write to each RO
    register answered with pslverr and changing nothing, unmapped and misaligned addresses, and
    the overrides (pc_ovr walked to its target one code a cycle, code_ovr, pk) on the pins;
  - override: on a trained lock, PC_OVR set, written mid-walk and cleared, restart and train_en
    toggled, the loop back at its lock point;
  - prbs: after lock, PRBS_INJECT single bits flipped on the logic's qd input (the model's data
    path), one every 97 clk1g cycles across all 16 bit slots, and the count read back;
  - sat: both error slicers with -200 mV of offset, so that their trims land near the DAC's top
    and dLev + h1 would pass its end: the codes seen, the status bits (DR-6).

### The logic bench

`benches/logic.py` (bench `logic`, `make logic`) builds the model at tt with the logic under
`model/tb_logic.sv` and judges seven cases: training from reset, the too-lossy channel,
registers over APB3, PRBS errors, a saturating slicer (DR-6), training again with the DAC's
time constant 1.5 times the slow corner's (LR-9) and the code override on a trained lock (RY-5);
in every case it asserts at most one code a clk1g cycle on the pc pins, from reset on. It reads `model/rx16_params_tt.svh`, the tt parameters as
`benches/model_params.py` wrote them, committed as a generated file (`make logic-params`), so
it runs no ngspice. Its run of 2026-12-20 (`signoff sim signoff/rx16.toml logic --corner tt`,
127 CPU s with both builds, beside the test suite; 93 s alone):

| case | figures |
|---|---|
| training | locked at 4.54 us, no flag; 0 PRBS errors in 64,512 bits from 1 us after the lock; dLev 157.2 mV against the pulse's h0 154.1 mV, h1 24.4 against 25.8 mV (error slicer's thresholds; tolerance 5 mV); the data slicers' +h1 / -h1 are +20.2 / -25.4 mV through the DAC, whose mid code steps back |
| too lossy | flag at 17.12 us, never locked, state stopped, no pin moved in the microsecond after |
| registers | 55 checks: reset values, RW fields, RO writes and unmapped or misaligned addresses answered with pslverr, pc_ovr's walk, code_ovr and pk on the pins |
| PRBS errors | 40 single bits flipped on the logic's data input after lock, 40 counted, 0 before |
| DAC 1.5 times slower than at ss (4.92 ns) | locked at 4.54 us, no flag, 0 PRBS errors in 64,512 bits; dLev 157.0 against h0 153.5 mV, h1 24.9 against 26.5 mV |
| saturating slicer | both error slicers with -200 mV of offset, trimmed to 415: lms froze with its status bit at error codes up to 506 (below the DAC's end), never locked, flag at the time-out (17.12 us) |

The runs above had ki at 16; it resets to 64 since the model bench's 300 ppm runs (*rx16 design
failures*, the loop at 300 ppm), and the README's results table has the logic bench as the
clean-clone CI ran it. On the logic made smaller for its flow (RTL of 7791ec0, design run of 2026-12-21, `python3
benches/logic.py`, 239 CPU s), beside the RTL before it (339173f) on the same day and the same
parameter file: 0 failures in the six cases; training locked at 4.537 us in both, dLev 157.15
against 157.18 mV (the pulse's h0 154.00 and 154.14 mV), h1 24.57 against 24.42 mV (the pulse's
25.83 and 25.66 mV); the slow DAC case locked at 5.049 against 4.537 us (dLev 156.97 mV, h1
24.86 mV); too lossy, registers, PRBS errors and the saturating slicer (error codes up to 506) as
before.

## Open

- ck180's fall is taken half a period after ck0's (the aperture run's clkgen gave 62.39 ps at
  tt and 62.35 ps at ss at code 0); the odd T/H's shift carries the rest.
- The shift on the lane's clocks comes from a slow ramp, the T/H fit from pulses on the bench's
  clocks; at tt the model's h1 is 4.4 mV over the lane's. A pulse run on the lane's own clocks
  would tell the two apart.
- The code table is code 0 and one period over the 128 codes; the all-codes pi bench that shows
  the interpolator's own error against that line is not built.
- The slicers' decision memory and kickback (*rx16 design failures*, "Track-and-hold and slicer")
  and the select loop's timing are not modelled; noise is a bench input, not from a noise run.
- The too-lossy channel is one fixed scale (R and G x2), chosen by a pin.
- The DAC table is the ladder's operating point through two bisected thresholds, so it no longer
  carries the step back at the mid code that bisection found at each code (+2.6 mV at 256, -1.3 mV
  at 257 at tt; *rx16 design failures*, "Real-number model"): that step is the decision's memory,
  not the ladder's (slicer_dac_mid_code), and the model has no decision memory.
