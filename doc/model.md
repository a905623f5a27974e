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
| rx16_slicer | q = (y + n > v_th + os); tau_dac dv_th/dt = thr(c) - v_th; thr interpolated on the code table | `slicer_threshold` at eleven codes, denser about 256; tau_dac from a slicer clocked at 8 GHz stepping its code 256 -> 352 (LR-9) |
| rx16_clocks | ck0 falls at t_ref + m PERIOD + phi(u), ck180 half a period on; each T/H holds s_e (s_o) after its clock's fall, plus its aperture; u the code unwrapped (a 127 -> 0 step is one code: LR-8); clk1g every fourth ck0 fall, pc taken on its rise | `pi_table` (PI -> clkgen -> T/H clock, ck0's fall against the bench clock's I crossing) at codes 0, 32, 64, 96; s_e, s_o and the T/H's gain on these clocks from the aperture run: a T/H pair on the interpolator and clkgen and one on the front end deck's bench clock buffers, a ramp up and down through both |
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
- rx16_slicer: n is drawn once a decision; thr(c) is interpolated on the DAC's measured
  code-to-threshold table (256 = zero; the table holds the slicer's own offset at the corner);
  os is a bench input (mismatch).
- rx16_clocks: s_e and s_o are what the T/Hs' sampling on these clocks (clkgen's edges and its
  ck180) adds to or takes from their sampling on the front end deck's bench clocks, where the
  T/H model was fitted (a ramp through both, at the corner). phi is interpolated on the measured
  code-to-ck0-fall table (absolute from the bench clock's I crossings, the chain PI -> clkgen ->
  T/H clock as one). u is the code unwrapped: pc is taken on clk1g's rise and a step of k codes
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

The block runs' CPU: the slicer-input pulse 317 / 182 s, the code table 172 / 467 s (two clk1g
cycles a code at ss), the aperture run 188 / 131 s, the DAC table 190 / 224 s (tt / ss); the fit
and the model's build and pulse check add about a minute.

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
- tb_train (section "With the logic" below): it prints each
  microsecond the logic's pins (state by locked and flag, pc, the six codes) and the model's
  unwrapped code, the time locked rises, and stops at +tstop. Plusargs: `+tstop=SECONDS
  [+shift=S] [+noise=V] [+lossy]`.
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
    the overrides (pc_ovr, code_ovr, pk) on the pins;
  - prbs: after lock, PRBS_INJECT single bits flipped on the logic's qd input (the model's data
    path), one every 97 clk1g cycles across all 16 bit slots, and the count read back;
  - sat: both error slicers with -200 mV of offset, so that their trims land near the DAC's top
    and dLev + h1 would pass its end: the codes seen, the status bits (DR-6).

### The logic bench

`benches/logic.py` (bench `logic`, `make logic`) builds the model at tt with the logic under
`model/tb_logic.sv` and judges six cases: training from reset, the too-lossy channel,
registers over APB3, PRBS errors, a saturating slicer (DR-6) and training again with the DAC's
time constant 1.5 times the slow corner's (LR-9). It reads `model/rx16_params_tt.svh`, the tt parameters as
`benches/model_params.py` wrote them, committed as a generated file (`make logic-params`), so
it runs no ngspice. Its run of 2026-12-20 (`signoff sim signoff/rx16.toml logic --corner tt`,
127 CPU s with both builds, beside the test suite; 93 s alone):

| case | figures |
|---|---|
| training | locked at 4.54 us, no flag; 0 PRBS errors in 64,512 bits from 1 us after the lock; dLev 157.2 mV against the pulse's h0 154.1 mV, h1 24.4 against 25.8 mV (error slicer's thresholds; tolerance 5 mV); the data slicers' +h1 / -h1 are +20.2 / -25.4 mV through the DAC, whose mid code steps back |
| too lossy | flag at 17.12 us, never locked, state stopped, no pin moved in the microsecond after |
| registers | 47 checks: reset values, RW fields, RO writes and unmapped or misaligned addresses answered with pslverr, pc_ovr, code_ovr and pk on the pins |
| PRBS errors | 40 single bits flipped on the logic's data input after lock, 40 counted, 0 before |
| DAC 1.5 times slower than at ss (4.92 ns) | locked at 4.54 us, no flag, 0 PRBS errors in 64,512 bits; dLev 157.0 against h0 153.5 mV, h1 24.9 against 26.5 mV |
| saturating slicer | both error slicers with -200 mV of offset, trimmed to 415: lms froze with its status bit at error codes up to 506 (below the DAC's end), never locked, flag at the time-out (17.12 us) |

On the logic made smaller for its flow (RTL of 7791ec0, design run of 2026-12-21, `python3
benches/logic.py`, 239 CPU s), beside the RTL before it (339173f) on the same day and the same
parameter file: 0 failures in the six cases; training locked at 4.537 us in both, dLev 157.15
against 157.18 mV (the pulse's h0 154.00 and 154.14 mV), h1 24.57 against 24.42 mV (the pulse's
25.83 and 25.66 mV); the slow DAC case locked at 5.049 against 4.537 us (dLev 156.97 mV, h1
24.86 mV); too lossy, registers, PRBS errors and the saturating slicer (error codes up to 506) as
before.

## Open

- ck180's fall is taken half a period after ck0's (the aperture run's clkgen gave 62.39 ps at
  tt and 62.35 ps at ss at code 0); the odd T/H's shift carries the rest.
- The code table and the aperture run both simulate the interpolator and clkgen; one deck could
  give both and save about 150 CPU s a corner.
- The shift on the lane's clocks comes from a slow ramp, the T/H fit from pulses on the bench's
  clocks; at tt the model's h1 is 4.4 mV over the lane's. A pulse run on the lane's own clocks
  would tell the two apart.
- The code table has four codes; the all-codes pi bench that shows its interpolation error is not
  built.
- The slicers' decision memory and kickback (*rx16 design failures*, "Track-and-hold and slicer")
  and the select loop's timing are not modelled; noise is a bench input, not from a noise run.
- The too-lossy channel is one fixed scale (R and G x2), chosen by a pin.
- The DAC table steps back at the mid code (+2.6 mV at 256, -1.3 mV at 257 at tt; *rx16 design
  failures*, "Real-number model"): the model takes it as measured.
