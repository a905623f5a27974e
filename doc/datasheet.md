# rx16 datasheet (first issue, incomplete)

rx16 is the receive slice of an accelerator's host link: 16 Gb/s NRZ from a differential pair of
pads over a 16 dB (8 GHz) FR-4 stripline with 100 nF AC coupling, to 16 data bits and 16 error
bits a cycle of a 1 GHz clock, on the ASAP7 predictive FinFET kit at 0.7 V +-5 %, -20 to 105 C.
It trains itself from reset: slicer offset trim, sign-sign LMS of the first DFE tap and the data
level, and a baud-rate Mueller-Muller clock recovery on a 7-bit phase interpolator.

This issue is incomplete: the rows still open stand in signoff/pending, and each figure below
names the run that made it and whether it comes from the schematic (ngspice transients of the
hand-written transistor blocks with estimated wire loads), the model (real-number SystemVerilog
fitted to block runs at the corner) or a layout (only the logic is laid out). No analog block is
drawn on this kit: the analog layout step is every wire load doubled (`wscale = 2`).

## Pins

Analog slice (cells/rx_lane.sp):

| pin | dir | what |
|---|---|---|
| padp, padn | in | the line, AC-coupled off chip (100 nF a side), terminated in 50 ohm a side to about 0.643 vdd |
| ckip, ckin, ckqp, ckqn | in | 8 GHz quadrature reference clock for the interpolator, CML: trapezoids of 0.40-0.70 V a line, 20 ps edges (0-100 %), 50 % duty, behind 50 ohm, Q lagging I by 90 degrees, the waveform every clock and interpolator figure was taken on. Sinusoidal clocks of those levels are not supported: at ss with R and C 20 % low ck0 breaks at mid-quadrant codes (doc/interfaces.md, Clock phases, pi) |
| iref | in | 20 uA reference current, sunk into the slice |
| rstn | in | reset, active low: clocks held low, dividers and interpolator register reset |
| pc[6:0], pk[1:0], cal, frc, fval, c_<slicer>[8:0] | in | codes from the logic (static CMOS) |
| qd[7:0], qe[7:0] | out | data and error bits, 8 each half cycle of clk1g; q[0] the earliest |
| clk1g | out | 1 GHz clock for the logic |
| vdd, vss | supply | 0.665-0.735 V |

Logic (rtl/rx16_logic.sv): clk1g, rstn, qd, qe in; the codes above out; locked and flag (training
stopped on a time-out); an APB3 slave (psel, penable, pwrite, paddr[7:0], pwdata, prdata, pready,
pslverr). The register map is the table in the README; the reasons for its reset values are in
doc/registers.md.

## Modes

- Reset: rstn low holds ck0 = ck180 = 0 and every divider and the interpolator's register at 0;
  the logic's reset is asynchronous and holds with clk1g stopped.
- Trim (cal = 1, frc = 1): the CTLE's input is opened and its gates shorted, the select is forced
  with fval; each slicer's code is found by successive approximation against threshold 0, with a
  settle count after each code write (8 cycles from reset: the DAC's 4 and the path's 4).
- Adapt: MM clock recovery and LMS together until both settle; a channel too lossy for the slice
  ends in the flag (time-outs: trim 4 us, lock and adapt 16 us).
- Locked: the PRBS7 checker counts errors; codes may be overridden over APB3 (code_ovr; pc_ovr walks the interpolator's code to PC_OVR one code a clk1g cycle).

## Performance

| figure | value | corner | source | run |
|---|---|---|---|---|
| PRBS7 errors, 127 bits after 16 preamble bits, on the codes the logic found on the model (pk written by the bench: the logic does not train it) | 0 | tt, ss, ff | schematic | clean-clone CI lane, 2026-12-21 (a0757b8) |
| operating point in reset, each block and the lane | found at every corner and at six crossings, no solver option | all | schematic | op, same run |
| inner eye at the data slicers' clock edges | 235.3 mV tt, 257.1 mV ss, 177.6 mV ff (limit 30 mV at ss) | all | schematic | same run |
| energy per bit (all supply current) | 0.231 pJ/b tt, 0.192 ss, 0.281 ff (limit 1.0) | all | schematic | same run |
| error bits against their own T/H samples | 0 of 100 tt, 0 of 100 ss, 0 of 104 ff (limit 0, at least 100 compared; a thin margin, error_slicer_lane_threshold) | all | schematic | same run |
| where MM samples, against the front end pulse's peak | -13.8 ps tt, -18.0 ps ss, -5.1 ps ff (lane); -0.236, -0.282, -0.095 UI (model bench) | all | schematic code table; model | same run |
| return loss, 10 MHz to 8 GHz | 15.8 dB (limit 8 dB) | ss | schematic | rl, same run |
| capture slack, dfe_sel and demuxes | worst 15.7 ps, doubled wires at ss (limit 10 ps) | all | schematic | timing, same run |
| select-loop slack at 15 mV | 93.4 tt, 75.9 ss, 101.3 ff ps (limit 0) | all | schematic | dfeloop, same run |
| ck0 and ck180 duty; ck180's fall after ck0's | 50.12-50.46 % at the corners with wires as estimated and doubled (limit 48-52 %), 49.72-51.09 % at the six crossings; 62.28-62.35 ps at the corners, 62.25-62.37 ps at the crossings (limit 60-65 ps) | all, and the six crossings | schematic | timing, same run; the crossings by clk_check and the timing bench, design runs of 2026-12-21 |
| outputs unknown after reset | 0 of 102 | - | RTL (Icarus) | reset, design run |
| model eye against the lane's, same codes and bits | +2.0 % tt, -4.7 % ss, +7.4 % ff (limit 20 %) | all | model and schematic | lane, same run |
| training time from reset, worst of 8 start phases | 4.54 us tt, 5.57 us ss, 4.03 us ff (limit 20 us) | all | model with the RTL | model bench, same run |
| horizontal margin at 1e-12 (estimate: 5 mV rms noise, 0.02 UI rms jitter) | 0.583 UI tt, 0.610 ss, 0.542 ff | all | model | model bench, same run |
| jitter tolerance, 0.3 UIpp at 4 MHz with 300 ppm | ff: 0 errors in 32,008 bits; tt and ss: no lock with the reset settings (jtol_at_reset_settings) | all | model with the RTL | model bench, same run |
| 300 ppm through the code's wraps | 0 of 24,000 bits wrong over 3.6 wraps | all | model with the RTL | model bench, same run |
| logic bench on the model | 0 failures in 6 cases (training, too lossy, registers, PRBS errors, saturating slicer, slow DAC) | tt | model with the RTL | logic, design run |
| DFE taps for 20 dB SISIR at 250 fF | 3 | tt | schematic pulses | budget, design run |
| logic at 1 GHz, routed | 0 route violations; setup +29.23 ps slow, +79.74 ps fast; hold +39.95 ps slow, +19.92 ps fast; 5 % derate; DRC: 187 markers from the platform's deck, 117 of them from rules that flag the stock gcd example too, 14 inside the kit's TIEHIx1 and DFFASRHQNx1, 56 on M4 (doc/flow.md, Markers) | kit slow and fast Liberty | layout (logic) | flow bench in the clean-clone CI of 506e88b (2026-12-22); no LVS (`make lvs` fails as installed) |

## Margins with every wire load doubled

| margin | wires as estimated | doubled | moved | run |
|---|---|---|---|---|
| inner eye, tt | 235.3 mV | 239.6 mV | +4 mV | CI lane, 2026-12-21 (a0757b8), each on its own trained codes |
| inner eye, ff | 177.6 mV | 178.8 mV | +1 mV | same |
| inner eye, ss | 257.1 mV | 261.5 mV | +4 mV | same |
| PRBS7 errors, tt / ss / ff | 0 / 0 / 0 | 0 / 0 / 0 | - | same |
| energy per bit, tt | 0.231 pJ/b | 0.249 pJ/b | +8 % | same |
| model eye against the lane's, tt / ss / ff | +2.0 / -4.7 / +7.4 % | -4.8 / -8.2 / +3.7 % | - | same |
| capture slack, worst | 16.25 ps (ff) | 15.7 ps (ss) | -0.55 ps | timing, CI of 5a925e8 |
| select-loop slack, ss | 75.9 ps | 48.0 ps | -28 ps | dfeloop, design run of 2026-12-21 (`--at wscale=2.0`) |
| ck0 duty, ss | 50.46 % | 50.12 % | -0.3 % | timing, CI of 5a925e8 |
| trimmed offset, ss | not built | not built | - | - |

In the clean-clone run of 3c04d94 the clock at ss with doubled wires started about 1 ns after the reset's release and three early samples were wrong; with the hold on clkgen's self-biased node back at one fin that lane gives 0 errors (*rx16 design failures*, the clock's late start after reset).

## Departures from the published link

The slice follows the link of *The effect of on-chip ESD protection on reliable high-speed I/O
link equalization power consumption* (chapters 2-3). It departs from it in three ways:

- A T-coil absorbs the 250 fF of pad and ESD capacitance, the remedy that the thesis's conclusion
  (chapter 5) names; the budget script shows the consequence: the SISIR at the pulse peak moves
  only between 16.3 and 16.6 dB over 100-400 fF, and three taps reach 20 dB from 200 to 400 fF
  (budget, tt, design run).
- The clock is recovered by a baud-rate Mueller-Muller loop on a phase interpolator, not an ideal
  clock at the pulse peak. MM with the unrolled first tap balances where h(-1) is small: on the
  project's pulse at tt it locks 20.4 ps (0.33 UI) before the peak, where h1 is 53.5 mV against
  14.0 mV at the peak. Without a DFE the SISIR there is 6.78 dB against 16.58 dB at the peak; with
  the one tap it is 19.75 dB against 18.81 dB, and three taps reach 20 dB at both (budget, tt,
  design run). The register-set late push moves the lock towards the peak.
- A half-rate track-and-hold pair ahead of StrongARM slicers, with the first tap unrolled, in
  place of the thesis's sample-and-hold DFE.

## Not in this issue

The model bench (8 start phases, training time at every corner, margins, jitter tolerance), the
lane on the logic's codes, the offset and pi benches, the analog layout, and a release.
