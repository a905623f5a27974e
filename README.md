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
This state: the slice has a reset state with one DC solution (*rx16 reset state*), which ngspice
finds with its own solver setting, no option, `.ic`, `.nodeset` or retry, at every corner and at
the six crossings of the specification's ranges (bench op). On it the whole transistor lane
carries PRBS7 at tt, ss and ff and with doubled wires, 0 errors in 127 bits each, with its
sampling instant and thresholds taken from the pulse at the slicer inputs; the demux captures on
the 8 GHz clocks alone. The logic (rtl/: retimer, PRBS checker, registers,
trim, LMS, MM CDR, sequencer) is written, lints, synthesises and passes its own benches and the
reset test; the real-number model (model/) reproduces the lane's eye within 3 % at tt and ss and
trains with the logic from reset, and the logic's self-checking bench on it passes its six cases
at tt; the co-design budget and the Touchstone views exist. The logic routes in the stock OpenROAD
flow with 0 violations and meets 1 GHz at both corners with the 5% derate (by hand, design run D
on the smaller logic: +12.96 ps of setup slack at the slow corner), with cdr_mm's phase and frequency kept as two parts with a
registered carry and the flow's own setting ADDER_MAP_FILE left empty, so that no adder is a
ripple of the kit's full-adder cells (doc/flow.md); the flow and the platform's DRC deck take
far longer than CI allows, so the flow bench is not declared. The logic's layout is judged on
DRC, routing and timing only: the stock OpenROAD flow's `make lvs` fails as installed on this
machine, so no LVS figure is claimed.
The lane does not yet run on the codes that the logic finds on the model, and the model bench
and the offset, pi and pistep benches are not built.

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
   logic (clk1g: retimer, PRBS checker, registers, trim -> MM CDR + sign-sign LMS)   rtl/, RTL only
```

## Results

All figures are from runs of `.ci/run` on a clean clone with the specification beside it, unless
the row names another run: on commit 5a925e8 (2026-12-21, 8 cores, 2023 s, 397 tests passed, lock PASS,
faults 2 of 2; its verdict was FAIL for one reason: error_path_corners, met at every corner, still
stood in signoff/pending, which the next commit mended), on fdf10aa (1866 s, exit 0, SIGNOFF OPEN,
398 tests), and on 0d96a7c, the final code (1713 s, exit 0, SIGNOFF OPEN, 394 tests, 11,494 CPU s
of benches), both with the same lane figures and the logic's rows. "Schematic" is ngspice transients of the hand-written transistor blocks with ideal
R and C and estimated wire loads; "model" the real-number model fitted to block runs at the
corner; "RTL" the logic in simulation. No analog figure is from a layout. The bench is `lane`
unless the row names another.

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| prbs_errors_typical | 0 errors | 0 errors | tt | schematic | lane: 16 preamble + 127 PRBS7 bits |
| prbs_bits_typical | >= 127 bits | 127 bits | tt | schematic | lane |
| prbs_errors, prbs_bits (every corner) | 0 errors, 127 bits | 0 of 127 at tt, ss and ff | all | schematic | lane |
| op_failures and its six crossings (project rows) | 0 | 0 at tt, ss, ff and ss -20 C, ff 0.665 V 105 C, tt -20 C, tt 105 C, ff R and C +20 %, ss R and C -20 % (each leaf block and the lane in reset) | all, crossings | schematic | op |
| inner_eye (at the data slicers' clock edges) | >= 30 mV at ss | 292.2 mV at ss; 265.1 mV at tt, 182.1 mV at ff | ss, tt, ff | schematic | lane |
| energy_per_bit (all supply current of the slice) | <= 1.0 pJ/b | 0.231 pJ/b at tt (0.191 at ss, 0.280 at ff) | tt | schematic | lane |
| h(-1), h0, h1 at the slicer inputs | h0 80-150 mV (budget) | least squares on the PRBS run 4.7, 152.7, -0.8 mV; front-end pulse 4.4, 155.0, 1.7 mV (pk = 2) | tt | schematic | lane |
| error_path (error bits against their own T/H samples) | 0 | 0 of 72 at tt, 0 of 91 at ss, 0 of 101 at ff (with doubled wires 0 of 69, 97 and 99) | all | schematic | lane; at ff by 1-5 mV of the 15 mV guard (error_slicer_lane_threshold); error_path_bits (>= 100: 72 at tt, 91 at ss) open in signoff/pending |
| capture slack, every capture of dfe_sel and both demuxes (project rows) | >= 10 ps setup and hold | worst 15.7 ps with doubled wires (demux phase setup, ss); q to the logic 116.7 ps or more either side | tt, ss, ff, each also with doubled wires | schematic | timing |
| demux_bits (timing bench) | 0 | 0 | all, also doubled wires | schematic | timing |
| dfe_loop_slack (select loop, 15 mV at the slicers) | >= 0 ps | 75.9 ps at ss, 93.4 at tt, 101.3 at ff; 48.0 at ss with doubled wires (design run, `signoff sim signoff/rx16.toml dfeloop --corner ss --at wscale=2.0`, 2026-12-21) | every corner | schematic | dfeloop |
| ck0_duty, ck180_duty, ck180_fall_spacing (project rows) | 48-52 %, 60-65 ps | 50.43 % tt, 50.46 ss, 50.18 ff; with doubled wires 50.42 tt, 50.12 ss, 50.24 ff; ck180's fall 62.28-62.35 ps after ck0's | tt, ss, ff, each also with doubled wires | schematic | timing |
| return_loss, 10 MHz to 8 GHz | >= 8 dB | 15.8 dB | ss | schematic | rl |
| cal_gate_leak, cal_live_input | <= 300 uV, >= 400 mV | 19.4 uV (worst, ss), 470.8 mV (least, ff) | tt, ss, ff | schematic | calshort |
| logic_bench, logic_cases | 0 failures, >= 4 cases | 0 failures in 6 cases (training locks in 4.54 us, dLev and h1 within 5 mV of the pulse's; too lossy; registers; PRBS errors; saturating slicer; slow DAC) | tt | model with the RTL | logic |
| lossy_timeout | flag = 1 | 1 (at 17.1 us, never locked) | tt | model with the RTL | logic |
| reset_unknowns | 0 | 0 of 102 output bits | - | RTL, Icarus | reset |
| flow_route, flow_derate, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | 0, >= 5 %, >= 0 ps | 0; 5 %; setup +12.96 ps slow, +80.97 ps fast; hold +54.91 ps slow, +18.13 ps fast | slow, fast (OpenSTA, one corner loaded) | layout (logic) | flow/run.py by hand (design run D of 2026-12-21, RTL of 7791ec0); not declared in CI (flow_drc_runtime) |
| flow_drc | 0 | 276 markers: 136 from rules that also fire on the stock gcd example, 140 from eight that do not (M4.S.5 76, M1.S.6 46; doc/flow.md) | - | layout (logic) | flow/run.py by hand, as above (the deck 4,947 CPU s, the flow 3,873) |
| inner_eye_wire2x, energy_wire2x (stretch) | >= 30 mV, <= 1.0 pJ/b | 290.3 mV at ss, 261.7 mV at tt, 178.8 mV at ff; 0.251 pJ/b at tt | all, wires x2 | schematic | lane |
| prbs_errors_wire2x (stretch) | 0 errors | 0 at tt, ss and ff | all, wires x2 | schematic | lane |
| budget_taps (stretch) | <= 10 taps | 3 taps at 250 fF (MM lock 20.4 ps before the pulse peak) | tt | schematic pulses | budget |

CPU seconds, each bench's own cpu_s in the clean-clone run of fdf10aa (2026-12-21: exit 0, SIGNOFF
OPEN, lock PASS, faults 2 of 2, 398 tests; the same lane, timing and op figures as 5a925e8's;
made by `python3 tools/run_table.py` from the run's build/signoff/rx16; the faults' reruns take
under a second):

| bench | runs | CPU s a run | CPU s in all |
|---|---|---|---|
| lane (characterisation 191-208, transient 1,135-1,310) | tt, ss, ff, each also with doubled wires | 1,332-1,514 | 8,620 |
| timing | tt, ss, ff, each also with doubled wires | 245-291 | 1,638 |
| op | tt, ss, ff and six crossings | 95-149 | 1,066 |
| dfeloop | tt, ss, ff | 164-170 | 502 |
| logic | tt (model) | 253 | 253 |
| budget | tt | 133 | 133 |
| calshort, rl, reset | 3, 1 and 1 | under 5 | 8 |
| all benches | 33 runs | | 12,221 (204 CPU minutes) |

The tests took 178 s and the whole run 1866 s on 8 cores (5a925e8's: 11,798 CPU s, 2023 s). The
total is inside the architecture's 215 CPU minutes only because the model, offset, pi, pistep and
flow benches are not in it yet; the lane's characterisation (over 200 CPU s at tt and ff in this
run), its transient (LR-4), the op bench, the code-ramp deck and the flow each miss their own
caps (characterisation_cpu, lane_transient_cpu, op_cpu, pistep_deck_cpu, flow_drc_runtime,
ci_time in signoff/pending).

The planted faults are caught: tests/faults/rl_term_per_side_100.patch (each side of the
termination at 100 ohm) by return_loss, and tests/faults/reset_cdr_phase_unreset.patch (cdr_mm's
phase register without its reset) by reset_unknowns. The plots are the channel's loss
(doc/channel_loss.png, from its generator), the routed logic (doc/logic_layout.png, from the
by-hand flow run D on the RTL of 7791ec0, named in its caption), the eye at the data slicers' inputs at tt
(doc/eye_tt.png, drawn by tools/plot_eye.py from a CI run's lane waveforms: `make plots
LANE_DIR=...`), the pulse at the CTLE output against the slicer inputs at ss (doc/pulse_ss.png,
benches/dev/th_frontend.py), the model's pulse and eye against the lane's at tt (doc/model_tt.png)
and the co-design budget (doc/budget_tt.png). Every other row of the specification is open;
signoff/pending lists each one with its reason.

## Registers

The logic's APB3 register block (rtl/regs.sv), clocked by clk1g: 32-bit registers at word
addresses, no wait states, pslverr on an address outside the map, not a multiple of 4, or a write
to a read-only register. Why each reset value is what it is: doc/registers.md.

| address | name | access | bits | field | reset | meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | RW | 0 | train_en | 1 | train from reset or restart; 0 returns the sequencer to idle |
| | | | 1 | prbs_en | 1 | the PRBS7 checker runs |
| | | | 3:2 | pk | 0 | the CTLE's peaking code (pk pins) |
| | | | 4 | pc_ovr | 0 | pc pins from PC_OVR; the loop's phase follows it, and goes on from it when cleared |
| | | | 5 | code_ovr | 0 | the six slicer codes from CODE_OVR0-2 |
| | | | 6 | lms_hold | 0 | dLev and h1 held; the error slicers' alternation goes on; never counted settled |
| | | | 7 | cdr_hold | 0 | the loop's phase and frequency held |
| 0x04 | CMD | W1, reads 0 | 0 | restart | - | start the training again from trim (flags cleared) |
| | | | 1 | prbs_clr | - | clear the PRBS error count |
| 0x08 | TRIM_CFG | RW | 6:0 | votes | 64 | decisions a trim step a slicer (64 in silicon, 1 in noiseless transistor benches; 0 is taken as 1) |
| | | | 15:8 | settle | 40 | clk1g cycles after each trim code write, and words discarded after each lms alternation (see below) |
| 0x0C | LMS_CFG | RW | 7:0 | block | 128 | words an error threshold is used between alternations (0 is taken as 1) |
| | | | 15:8 | dlev_init | 64 | dLev at the start of adaptation, codes (96 mV at 1.5 mV a code) |
| | | | 23:16 | dlev_floor | 16 | least settled dLev, codes (24 mV), and the eye asked above each data threshold before locked; below it, or unsettled at the time-out: too lossy |
| 0x10 | CDR_CFG | RW | 7:0 | kp | 64 | proportional step, 1/256 code a vote (a quarter code); the step with the push is held to half a code |
| | | | 15:8 | ki | 64 | integral step, 2^-16 code a cycle a vote; the frequency is held to half a code a cycle (488 ppm) |
| | | | 23:16 | push | 16 | signed, 1/256 of a vote towards later sampling (second review, case 2) |
| 0x14 | PC_OVR | RW | 6:0 | pc | 0 | the interpolator code while pc_ovr = 1; the pins follow a write at once, so step it a code a write (a larger step can glitch the clock, DR-3) |
| 0x18 | CODE_OVR0 | RW | 8:0, 24:16 | dhe, dle | 256, 256 | slicer codes while code_ovr = 1 (offset binary, 256 = 0) |
| 0x1C | CODE_OVR1 | RW | 8:0, 24:16 | ee, dho | 256, 256 | as CODE_OVR0 |
| 0x20 | CODE_OVR2 | RW | 8:0, 24:16 | dlo, eo | 256, 256 | as CODE_OVR0 |
| 0x24 | STATUS | RO | 2:0 | state | 0 | sequencer: 0 idle, 1 trim, 2 adapt (CDR and LMS), 3 locked, 4 stopped on a flag |
| | | | 3 | locked | 0 | as the locked pin |
| | | | 4 | flag_lossy | 0 | no lock within 16 us (dLev unsettled or the eye closed), or dLev settled below its floor: training stopped |
| | | | 5 | flag_trim | 0 | trim unfinished in 4 us: training stopped |
| | | | 6 | lms_sat | 0 | a code sum came within 6 codes of the DAC's ends: dLev and h1 frozen until the next start (DR-6) |
| | | | 7 | lms_settled | 0 | two quiet 512-word windows, decisions used in both modes |
| | | | 8 | prbs_lock | 0 | the PRBS7 checker is locked |
| | | | 9 | trim_done | 0 | a trim has ended since reset or restart |
| 0x28 | PRBS_ERR | RO | 15:0 | errors | 0 | wrong bits while the checker was locked, saturating |
| 0x2C | ADAPT | RO | 9:0, 25:16 | dlev, h1 | 0, 0 | signed codes |
| 0x30 | LOOP | RO | 6:0 | pc | 0 | the interpolator code the loop drives |
| | | | 31:14 | freq | 0 | signed, 2^-16 code a cycle |
| 0x34 | TRIM0 | RO | 8:0, 24:16 | dhe, dle | 256, 256 | trim results (a pass's results when the pass ends) |
| 0x38 | TRIM1 | RO | 8:0, 24:16 | ee, dho | 256, 256 | as TRIM0 |
| 0x3C | TRIM2 | RO | 8:0, 24:16 | dlo, eo | 256, 256 | as TRIM0 |

## Two commands

    make lane     # the transistor lane at the typical corner: errors, bits, inner eye, energy
    make test     # the project's tests, then `signoff run signoff/rx16.toml`, whole

Other targets, each a part of the above or a view of it: `make lint synth reset` (the logic),
`make model model-eye` (the real-number model at CORNER and its eye beside a lane run's),
`make logic` (the logic's self-checking bench on the model at tt; `make logic-params` remakes its
generated parameter file),
`make budget` (the co-design budget at tt), `make flow layout_plot` (the logic's layout, by hand:
3,873 CPU s with two threads before DRC and 4,947 CPU s of the platform's DRC deck in design
run D: doc/flow.md), `make touchstone` (the S-parameter files below),
`make plots`, `make channel` (generators).

Both install the Python packages they need (requirements.txt) on first use. The EDA tools come
with this kind of machine: ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under
$PDK_ROOT, Icarus, Verilator, Yosys with read_slang, OpenROAD with the flow scripts in
$FLOW_HOME, KLayout, and `signoff`. `.ci/run` checks that they are there, installs the rest, runs
`make test` and prints signoff/pending.

Touchstone views: `make touchstone` (or `make touchstone CORNER=ss`) writes
build/touchstone/channel.s4p and build/touchstone/pad_<corner>.s2p, generated and never
committed, 10 MHz to 32 GHz in 10 MHz steps, 50 ohm a port. The channel (the FR-4 stripline with
100 nF coupling a side) is a single-ended 4-port with ports 1 inp, 2 inn, 3 outp, 4 outn (through
paths 1-3 and 2-4); the pad is rx_term with the CTLE attached, as the return-loss deck has it, from
an ngspice AC run at the corner, ports 1 padp and 2 padn. A link tool loads them as single-ended
Touchstone files with that port map; in scikit-rf, `n = skrf.Network("build/touchstone/channel.s4p");
n.se2gmm(p=2)` gives the mixed-mode network (100 ohm differential, 25 ohm common, ordered d1, d2,
c1, c2), so SDD21 is `n.s[:, 1, 0]`; for the pad `se2gmm(p=1)` gives SDD11 as `n.s[:, 0, 0]`. Each
file's header gives the command, the revision and its figures. tests/test_touchstone.py checks
them against ngspice AC runs (SDD21 within 3e-6 dB of benches/channel.sp, -16.0 dB at 8 GHz) and
the rl deck (within 0.03 dB from 1 GHz).

How the lane gets its codes: the logic exists but does not yet drive the lane, so the lane bench (benches/lane.py) calculates them from its own block runs at the corner. It takes
the CTLE peaking code from each code's pulse at the CTLE output, taken against its own all-zeros
copy: the middle of the codes whose eye after the first tap lies within 2 mV of the best (the
lower middle of an even count), each code's eye printed; then the sampling instant, h0, h1 and
h(-1) from the pulse at the slicer inputs: four copies of transmitter, channel, rx_term, CTLE, the
T/H pair on bench clocks and the six slicers, launched a quarter UI apart. It takes the
interpolator code from a PI and clkgen run at one code a quadrant, and the slicer thresholds
(+h1, -h1, and h0 + h1 for the error slicers) from the DAC's LSB, found by bisection. Every
deck runs on ngspice's own solver setting, with no option, `.ic`, `.nodeset` or retry: in reset
the slice has one DC state (*rx16 reset state*), and a run whose operating point fails, or whose
time step collapses, fails the bench. signoff/pending keeps the codes open (lane_codes_from_logic).

## What was run and what was not

- Run: `.ci/run` on a clean clone with the specification beside it, which gave the table above
  (commits 5a925e8, fdf10aa and 0d96a7c; the commits after 0d96a7c change documents only). The pytest suite.
  By hand (design runs, not in CI): the lane's characterisation in one front-end deck from its DC
  operating point at tt, ss, ff and tt with doubled wires, and the whole lane at tt on it; the
  model's characterisation at tt and ss; the logic made smaller through the flow and the
  platform's DRC deck to its end (design run D, *rx16 logic flow*); a code-ramp deck of the
  interpolator and clkgen at 1-8 ps maximum steps at tt, ss and ff (pistep_deck_cpu); the ff lane
  with the error slicers' own outputs saved, and the held value's drop at the slicers' edge with
  neutralising devices, larger hold capacitors and smaller input pairs (error_slicer_lane_threshold);
  before that: the clock's start after reset, the op bench at the corners and six crossings, the
  crossed corners of clkgen, dfe_sel and demux (*Crossed corners: each block's shortest bench*),
  the lane's run-time levers (breakpoint-free sources, KLU, maximum step, tolerances, Gear).
- Tried and not kept (records in *rx16 design failures*): a first retimed demux, a clock path
  with a DC-coupled clkgen input, gating clkgen's second gain stage, a 20 kohm self-bias resistor
  in clkgen, a 3-fin hold on clkgen's self-biased node, the lane's unpowered start, holding code 0
  longer in the code table, a 2.5-5 ps maximum step in the lane, breakpoint-free bench sources
  (the ff eye moved 1.64 mV), KLU, the slicer codes on the DAC's scale at the T/H outputs' common
  mode.
- Not run or not built: the model bench (start phases, training time, margins), the lane on the
  logic's codes, the offset, pi and pistep benches, mismatch, analog layout. Each is a row of
  signoff/pending.
- The 127 bits prove no error rate: ngspice's devices are silent in transient, and no noise or
  jitter is simulated in the transistor lane.
- Open and listed in signoff/pending: the error path at ff met by 1-5 mV of its 15 mV guard
  (error_slicer_lane_threshold: the error slicer's threshold in the lane above its static one);
  72 and 91 error bits compared at tt and ss where 100 are asked (error_path_bits,
  error_path_bits_corners: out of reach in 127 bits, with its analysis); the lane's transient
  over 300 CPU s (1,089-1,275 in CI; LR-4), the op bench over 60 CPU s a run (op_cpu), the
  model's characterisation over 200 (characterisation_cpu), the code-ramp deck over 400
  (pistep_deck_cpu) and the flow with its DRC over 1,000, so the flow is not in CI
  (flow_drc_runtime); the peaking band at the range's ends (ctle_pk_band); the decision memory of
  the slicer seen at the DAC's mid code (slicer_dac_mid_code).

## Layout of the tree

| path | what |
|---|---|
| cells/ | one leaf block a file, ngspice subcircuits written by hand (pi.sp by tools/gen_pi.py); rx_lane.sp wires them |
| benches/ | lane.py (the lane bench), timing.py (capture slack of dfe_sel and the demuxes), reset.py (the logic's reset test), budget.py (co-design budget), model_params.py and model_eye.py (the model's characterisation and eye), rl.sp (return loss), calshort.sp (cal on live data), pad_sparam.sp (the pads' S-parameters), cpu_time.py (a deck's CPU seconds), channel.sp (generated), lib/ bench sources, dev/ design benches and crossings.py, bringup/ behavioural stand-ins |
| rtl/ | the logic, synthesisable SystemVerilog at clk1g, one module a file; top rx16_logic |
| model/ | the real-number model (Verilator), one model a block, its top rx16_afe and benches; doc/model.md |
| flow/ | the logic's stock OpenROAD flow at 1 GHz (config.mk, constraint.sdc, run.py, sta.tcl) and its layout plot; `make flow`, `make layout_plot` |
| rx16/ | the project's Python: bench transmitter, channel fit, the lane's, timing bench's, budget's and model fit's measurements, Touchstone maths |
| tools/ | generators (channel_fit.py, gen_pi.py), header and run helpers, plots, drc_rule_times.py (the DRC deck's seconds by rule), run_table.py (the run table above from a sign-off run's folder) |
| tests/ | pytest tests; faults/ planted bugs; cases/ inputs the project wrote |
| signoff/ | rx16.toml (benches, cells, faults), rx16.limits.toml (the specification's locked copy), pending |
| doc/ | interfaces, review table (design_review.rst), crossed corners (generated), bring-up record, design failures, plots |
