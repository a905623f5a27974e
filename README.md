# rx16: a 16 Gb/s NRZ receiver slice on ASAP7

rx16 is product IP: the receive slice of an accelerator's host link, from a differential pair of
pads to a 16-bit word at 1 GHz, at 16 Gb/s NRZ over a 16 dB FR-4 stripline, on the ASAP7
predictive FinFET kit at 0.7 V +-5% over -20 to 105 C. It follows the ESD co-design link of
*The effect of on-chip ESD protection on reliable high-speed I/O link equalization power
consumption* (A. C. Faust, 2011, chapters 2-3) with two departures: a T-coil absorbs the 250 fF of
pad and ESD capacitance, the remedy that the thesis's conclusion names, and the clock is
recovered by a baud-rate Mueller-Muller loop on a phase interpolator instead of an ideal clock at
the pulse peak.

The project is signed off by `signoff`, a sign-off command that this project needs and does not
contain (`signoff run signoff/rx16.toml`). Its last line is the verdict, and only **SIGNOFF PASS**
is signed off. Today it ends SIGNOFF OPEN: what fails stands in signoff/pending, which CI prints.
This state: the whole transistor lane carries PRBS7 at the typical and slow corners with its
sampling instant and thresholds taken from the pulse at the slicer inputs; the demux captures
on the 8 GHz clocks alone, and the clock path and the interpolator's register reset to a known
state. At the fast corner the lane still finds no operating point in ngspice (dfe_sel's select
loop with both clocks low). The logic, the real-number model and most block benches are
not built yet.

## Block diagram

```
 bench TX (PRBS7, 800 mVppd into 100 ohm, 3.5 dB de-emphasis) -> 100 nF -> FR-4 stripline, 16 dB at 8 GHz
   padp/padn
   rx_term   pad C, T-coil, ESD C at the centre tap, 50 ohm to vcm
   ctle      source-degenerated stage, pk[1:0], cal opens the input and shorts the gates
   th x2     CMOS track-and-holds, even on ck0, odd on ck180 (8 GHz, half rate)
   slicer x6 StrongARM + SR latch, 9-bit resistor threshold DAC: +h1, -h1, error at dLev
   dfe_sel   unrolled first tap: previous bit picks the +h1 or -h1 decision; error bits latched alike
   demux x2  1:8 data, 1:8 errors -> 8 + 8 bits at 2 GHz
   bench I/Q 8 GHz -> pi (CML, 7-bit, code registered on ckr) -> clkgen (CML-to-CMOS, /2 /4 /8)
   logic (clk1g: retimer, PRBS checker, registers, trim -> MM CDR + sign-sign LMS)   [not built yet]
```

## Results

All figures are from one run of `.ci/run` on a clean clone with the specification beside it
(2026-12-20, 8 cores, 1504 s, SIGNOFF OPEN, lock PASS, 208 tests passed), on a machine that ran
one design bench (clkgen at the crossings) meanwhile. They come from the schematic: ngspice
transients of the hand-written transistor blocks with ideal R and C and estimated wire loads. No
figure is from a layout or from the model, which is not built yet. The bench is `lane` unless the
row names another.

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| prbs_errors_typical | 0 errors | 0 errors | tt | schematic | lane: 16 preamble + 127 PRBS7 bits |
| prbs_bits_typical | >= 127 bits | 127 bits | tt | schematic | lane |
| prbs_errors, prbs_bits (every corner) | 0 errors, 127 bits | tt 0 of 127, ss 0 of 127; ff finds no operating point (LR-2) | all | schematic | lane; open in signoff/pending |
| inner_eye (at the data slicers' clock edges) | >= 30 mV at ss | 288.1 mV at ss; 262.2 mV at tt | ss, tt | schematic | lane |
| energy_per_bit (all supply current of the slice) | <= 1.0 pJ/b | 0.230 pJ/b at tt (0.190 at ss) | tt | schematic | lane |
| h(-1), h0, h1 at the slicer inputs | h0 80-150 mV (budget) | least squares on the PRBS run 4.9, 158.6, 12.2 mV; front-end pulse 5.5, 161.4, 12.2 mV | tt | schematic | lane |
| error_path (error bits against their own T/H samples) | 0 | 0 of 98 at tt, 0 of 103 at ss | tt, ss | schematic | lane; error_path_bits (>= 100) is 98 at tt, open in signoff/pending |
| capture slack, every capture of dfe_sel and both demuxes (project rows) | >= 10 ps setup and hold | worst 14.83 ps (ck4/ck2 hold, ff); 16.36 ps with doubled wires (ss); q held 119-311 ps about each clk1g edge | tt, ss, ff, each also with doubled wires | schematic | timing |
| demux_bits (timing bench) | 0 | 0 | all, also doubled wires | schematic | timing |
| return_loss, 10 MHz to 8 GHz | >= 8 dB | 15.8 dB | ss | schematic | rl |
| cal_gate_leak, cal_live_input | <= 300 uV, >= 400 mV | 19.4 uV (worst, ss), 470.8 mV (least, ff) | tt, ss, ff | schematic | calshort |
| inner_eye_wire2x, energy_wire2x (stretch) | >= 30 mV, <= 1.0 pJ/b | 272.2 mV and 0.208 pJ/b at ss; tt and ff with doubled wires find no operating point | ss, wires x2 | schematic | lane |
| prbs_errors_wire2x (stretch) | 0 errors | 0 at ss; tt and ff find no operating point | all, wires x2 | schematic | lane |

CPU seconds (each bench prints its own): the lane bench took 1240 s at tt (transient 713 s,
counting a first try without an operating point), 1399 s at ss (transient 752 s) and 1315 s at
ss with doubled wires (transient 666 s); at ff, and at tt and ff with doubled wires, it stopped
after four solver settings without an operating point (1223-1340 s). The timing bench took
181-219 s a corner; rl and calshort a few seconds a run. All benches together: about 9,000 CPU s
(150 CPU minutes, under the 240 allowed), and the whole CI took 1504 s, inside its 30 minutes.
The lane's transient is still over 600 CPU s (LR-4); signoff/pending keeps it and the CI time
open until the fast-corner lanes run.

The planted fault (tests/faults/rl_term_per_side_100.patch: each side of the termination at
100 ohm) is caught by return_loss. The plots are the channel's loss (doc/channel_loss.png, from
its generator), the eye at the data slicers' inputs at tt (doc/eye_tt.png, drawn by tools/plot_eye.py
from that CI run's lane waveforms: `make plots LANE_DIR=...`), and the pulse at the CTLE output against the slicer
inputs at ss (doc/pulse_ss.png, benches/dev/th_frontend.py). Every other row of the
specification is open; signoff/pending lists each one with its reason.

## Two commands

    make lane     # the transistor lane at the typical corner: errors, bits, inner eye, energy
    make test     # the project's tests, then `signoff run signoff/rx16.toml`, whole

Both install the Python packages they need (requirements.txt) on first use. The EDA tools come
with this kind of machine: ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under
$PDK_ROOT, and `signoff`. `.ci/run` checks that they are there, installs the rest, runs
`make test` and prints signoff/pending.

How the lane gets its codes: the logic that will train them on the model is not written yet, so
the lane bench (benches/lane.py) calculates them from its own block runs at the corner. It takes
the CTLE peaking code from the pulse at the CTLE output, and the sampling instant, h0, h1 and
h(-1) from the pulse at the slicer inputs: four copies of transmitter, channel, rx_term, CTLE, the
T/H pair on bench clocks and the six slicers, launched a quarter UI apart. It takes the
interpolator code from a PI and clkgen run at one code a quadrant, and the slicer thresholds
(+h1, -h1, and h0 + h1 for the error slicers) from the DAC's LSB, found by bisection. Where
ngspice's solver stops for the lane or the code table (no operating point, or a time step
collapsed in mid-run), the bench tries the same circuit with the bench sources in another form
and with solver options (Gear integration last, the lane only), and says which it ran with. signoff/pending keeps the codes open (lane_codes_from_logic).

## What was run and what was not

- Run: `.ci/run` on a clean clone with the specification beside it (2026-12-20, 1504 s), which
  gave the table above, and one before it on the clock path as it was (1723 s). The pytest suite
  (208 tests). Lanes by hand at tt, ss and ff of the clock-path attempts below, op-only
  bisections of the lane deck at ff, and the timing bench at tt, ss and ff with and without
  doubled wires. The crossed corners: each block's shortest bench at ss -20 C, ff 105 C and
  0.665 V, tt -20 C and 105 C, and with R and C +20% on ff and -20% on ss transistors (*Crossed
  corners: each block's shortest bench*, doc/crossings.md: 146 rows, 27 failed, all listed).
  clkgen's rows there were rerun on today's clock path; the other blocks' rows, pi's included,
  come from the runs before it and were not rerun.
- Tried and not kept (records in *rx16 design failures*): a first retimed demux, and a clock path
  with a DC-coupled clkgen input. Gating clkgen's second gain stage instead of the drivers'
  first stage stuck ck0 at ss.
- Not run or not built: the logic, the model and their benches. The offset, pi, pistep, dfeloop
  and budget benches. Mismatch. Layout. Each is a row of signoff/pending.
- The 127 bits prove no error rate: ngspice's devices are silent in transient, and no noise or
  jitter is simulated.
- The fast-corner lane, and the tt and ff lanes with doubled wires, find no operating point
  (LR-2: dfe_sel's select loop with both clocks low in reset); clkgen's duty at the crossings is
  outside 48-52 % where clk_check runs (clkgen_duty); 98 error bits are compared at tt where 100
  are asked (error_path_bits); the lane's transient took 713 CPU s at tt and 752 at ss, over the
  600 asked. All are open in signoff/pending.

## Layout of the tree

| path | what |
|---|---|
| cells/ | one leaf block a file, ngspice subcircuits written by hand (pi.sp by tools/gen_pi.py); rx_lane.sp wires them |
| benches/ | lane.py (the lane bench), timing.py (capture slack of dfe_sel and the demuxes), rl.sp (return loss), calshort.sp (cal on live data), cpu_time.py (a deck's CPU seconds), channel.sp (generated), lib/ bench sources, dev/ design benches and crossings.py, bringup/ behavioural stand-ins |
| rx16/ | the project's Python: bench transmitter, channel fit, the lane's and the timing bench's measurements |
| tools/ | generators (channel_fit.py, gen_pi.py), header and run helpers, plots |
| tests/ | pytest tests; faults/ planted bugs; cases/ inputs the project wrote |
| signoff/ | rx16.toml (benches, cells, faults), rx16.limits.toml (the specification's locked copy), pending |
| doc/ | interfaces, review table (design_review.rst), crossed corners (generated), bring-up record, design failures, plots |
