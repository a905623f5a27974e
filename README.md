# rx16: a 16 Gb/s NRZ receiver slice on ASAP7

rx16 is product IP: the receive slice of an accelerator's host link, from a differential pair of
pads to a 16-bit word at 1 GHz, at 16 Gb/s NRZ over a 16 dB FR-4 stripline, on the ASAP7
predictive FinFET kit at 0.7 V +-5% over -20 to 105 C. It follows the ESD co-design link of
*The effect of on-chip ESD protection on reliable high-speed I/O link equalization power
consumption* (A. C. Faust, 2011, chapters 2-3) with two departures: a T-coil absorbs the 250 fF of
pad and ESD capacitance, the remedy that the thesis's conclusion names, and the clock is
recovered by a baud-rate Mueller-Muller loop on a phase interpolator instead of an ideal clock at
the pulse peak. It is signed off by `signoff`, a tool this project needs (below): only a last line
of **SIGNOFF PASS** is signed off; the last clean-clone run ended SIGNOFF OPEN: every row that
fails stands on the pending list.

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

Every figure is from `.ci/run` on a clean clone with the specification beside it, on 4e0b0ff
(2026-12-23, 8 cores: lock PASS, faults 4 of 4, 559 tests, 4,090 s), unless the row names another
run. That run ended **SIGNOFF ERROR** (exit 2): the timing bench at ff stopped with the time step
too small at 0.82 ns. The clean-clone run of 404d6e3 (2026-12-23, 8 cores: the timing bench at a
1 ps step, documents changed since) ended **SIGNOFF OPEN**, exit 0: lock PASS, faults 4 of 4, 561
tests, 3,323 s, every failing row on the pending list. The timing rows below are from it, and the
rows read against it (the flow's timing and markers, pi_inl, slicer_offset, inner_eye,
energy_per_bit, model_eye_agreement, training_time, horizontal_margin, dfe_loop_slack,
return_loss, cal_gate_leak, cal_live_input, error_path_bits) gave the same figures as 4e0b0ff's. "Schematic" is ngspice transients of
the hand-written transistor blocks with ideal R and C and estimated wire loads; "model" the
real-number model fitted to block runs at the corner; "RTL" the logic in simulation. No analog
figure is from a layout. The lane runs on the codes that the logic found on the model at the
same corner, with the CTLE's peaking code that the bench picks and writes (CTRL.pk); the bench is
`lane` unless the row names another.

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| prbs_errors_typical, prbs_bits_typical | 0 errors, >= 127 bits | 0 of 127 | tt | schematic | lane: 16 preamble + 127 PRBS7 bits |
| prbs_errors, prbs_bits (every corner) | 0 errors, 127 bits | 0 of 127 at tt, ss and ff | all | schematic | lane |
| the lane's codes (pc, pk, data +h1 / -h1, error at dLev + h1): pk is CTRL.pk, the value the bench wrote over APB3 for that run (its pick from the CTLE output pulses, ctle_pk_band), which the logic does not train; the others the logic found | - | tt 85, 2, 268/242, 382; ss 16, 0, 287/225, 405; ff 102, 1, 266/244, 369 | all | model with the RTL; pk from the schematic CTLE pulses | lane: pk picked and written, then one training run from reset |
| inner_eye (at the data slicers' clock edges) | >= 30 mV at ss | 259.4 mV at ss; 251.4 mV at tt, 183.0 mV at ff | ss, tt, ff | schematic | lane |
| model_eye_agreement (model's inner eye less the lane's, same codes and bits) | within 20 % | -0.8 % tt, +0.04 % ss, +5.7 % ff (model 249.4, 259.5, 193.4 mV) | all | model and schematic | lane |
| h(-1), h0, h1 at the slicer inputs, least squares, lane / model | h0 80-150 mV (budget) | tt 1.8, 147.6, 11.3 / 0.9, 146.3, 15.8 mV; ss 1.3, 156.4, 42.1 / 0.8, 152.8, 38.6; ff 2.9, 120.4, 15.2 / 3.3, 126.4, 14.3 | all | schematic, model | lane |
| where MM sampled, against the front end pulse's best instant / its peak | - | tt -7.3 / -12.6 ps (ss and ff in 4310fe8's run: -13.3 / -17.0, -0.2 / -4.9 ps) | all | schematic code table | lane |
| energy_per_bit (all supply current of the slice) | <= 1.0 pJ/b | 0.269 pJ/b at tt (0.229 at ss, 0.337 at ff; 0.244 at tt before the 24 kohm ladders and the rebuilt latch) | tt | schematic | lane |
| lane_divider_phase, ck0_edge_errors (project row, RZ-5) | 0 half-periods | 0 at tt, ss and ff and each with doubled wires; ck0 shows one short or long pulse (two at ff with doubled wires) as the tied pins jump at the first ckr edge (printed, lane_ck0_jump_pulse) | all | schematic | lane |
| training_time (worst of 8 start phases over one UI) | <= 20 us | 3.84 us tt, 4.86 us ss, 3.33 us ff | all | model with the RTL | model |
| training_start_phases, mm_dither, mm_long_run_drift, dr1_dlev_error, dr1_h1_error (project rows) | 8 phases; <= 3 codes; within 2 codes; within 5 mV | 8 of 8 everywhere; dither 1.41 / 1.86 / 1.64 codes; drift -0.20 / +0.16 / -0.09 codes; dLev less h0 +1.51 / +4.90 / +1.68 mV, h1 less h1 +1.53 / -4.33 / +0.42 mV (tt / ss / ff) | all | model with the RTL | model |
| mm_wrap_slips, mm_wraps (300 ppm slow, project rows) | 0 bits, >= 3 wraps | 0 of 24,000 bits, 3.59-3.60 wraps | all | model with the RTL | model |
| horizontal_margin (stretch) | >= 0.15 UI | 0.585 UI tt, 0.607 ss, 0.545 ff: an estimate with 5 mV rms noise and 0.02 UI rms jitter on 127 noise-free PRBS7 bits a step of the scan | all | model | model |
| jitter_tolerance (stretch) | 0 errors | ff 0 of 32,008; tt and ss: training from reset with the jitter and the offset ends in the flag, no figure (jtol_at_reset_settings) | all | model with the RTL | model |
| mm_lock_offset (stretch) | - | -0.211 UI tt, -0.264 ss, -0.082 ff (before the pulse's peak) | all | model with the RTL | model |
| op_failures and its six crossings (project rows) | 0 | 0 at tt, ss, ff and the six crossings (each leaf block and the lane in reset) | all, crossings | schematic | op |
| error_path, error_path_corners (error bits against their own T/H samples) | 0 | 0 of 98 at tt, 0 of 100 at ss, 0 of 101 at ff; with doubled wires 0 of 100 at each; error_path_margin_mv (the 15 mV guard less the farthest wrong sample's distance) 14.6 / 10.9 / 7.9 mV, doubled wires 13.7 / 12.9 / 5.7 | all | schematic | lane |
| error_path_bits, error_path_bits_corners | >= 100 bits | **98 at tt**, 100 ss, 101 ff | all | schematic | lane |
| pi_inl (INL over all 128 codes, best line, mod 360) | <= 15 deg at ss | 4.13 deg at ss; 3.30 deg tt, 5.01 deg ff | ss | schematic | pi: the bench's reference clock, trapezoids of 0.40-0.70 V a line, 20 ps edges (0-100 %), 50 % duty, behind 50 ohm, Q lagging I by 90 deg (sines are not supported: doc/interfaces.md, Clock phases); clkgen's own 1 GHz ckr, +1 a cycle with a -1 dip at each quadrant carry, read 0.875 ns after each rise |
| pi_step_glitches (missing or extra edges, steps over 2 codes, pulses under 40 %) | 0 | 0 at tt, ss and ff | all | schematic | pi |
| pi_settle (code 8 read after 7 -> 8, against a 20 ns hold; project row) | within 0.3 ps | -0.018 ps | ss | schematic | pi |
| pi_sampling_skew, pi_skew_dead_seeds (project rows, LR-5) | within 2.5 ps; 0 seeds | **+2.678 ps** (seed 4; mean +0.31, sigma 1.15); 0 of 32 seeds dead; each seed's duty 47.7-54.4 % | ss | schematic | piskew: 32 seeds, 15 mV on every device of pi, clkgen and both T/Hs |
| slicer_offset, slicer_seeds | <= 6 mV; >= 32 seeds | **8.76 mV** (seed 26; every other seed within 5.32 mV) on 32 seeds; spread of the two bisections 0.19 mV at most; untrimmed sigma 51.7 mV (worst 119.5, seed 23); DAC DNL over all 511 steps 0.084 LSB at ss (seed 22, 255 -> 256), 0.068 at ff; range +-362.9 mV, LSB 1.423 mV; at code 511 the seed with the lowest trim decides 75.8 mV past the ladder's line. With doubled wires (stretch, seeds 1-8): 2.37 mV (seed 2) | ss | schematic | offset: 32 seeds in four workers, the clock running throughout |
| capture slack, every capture of dfe_sel and both demuxes (project rows) | >= 10 ps setup and hold | worst 15.7 ps with doubled wires (ss), 16.0 ps as drawn (ff) | tt, ss, ff, each also with doubled wires | schematic | timing at a 1 ps step, clean-clone CI of 404d6e3 |
| demux_bits (timing bench) | 0 | 0 | all, also doubled wires | schematic | timing at 1 ps, as above |
| dfe_loop_slack (select loop, 15 mV at the slicers) | >= 0 ps | 77.3 ps at ss (94.0 tt, 101.3 ff) | every corner | schematic | dfeloop |
| ck0_duty, ck180_duty, ck180_fall_spacing (project rows) | 48-52 %, 60-65 ps | 50.1-50.5 %; ck180's fall 62.3-62.4 ps after ck0's | tt, ss, ff, each also with doubled wires | schematic | timing at 1 ps, as above |
| return_loss, 10 MHz to 8 GHz | >= 8 dB | 15.8 dB | ss | schematic | rl |
| cal_gate_leak, cal_live_input | <= 300 uV, >= 400 mV | 19.4 uV (worst, ss), 470.8 mV (least, ff) | tt, ss, ff | schematic | calshort |
| logic_bench, logic_cases, lossy_timeout | 0 failures, >= 4 cases, flag 1 | 0 failures in 7 cases (the pins at most one code a cycle in every case; the new LMS_CFG.discard field in the register case); the too-lossy channel flagged with no lock | tt | model with the RTL | logic |
| reset_unknowns | 0 | 0 | - | RTL, Icarus | reset |
| flow_route, flow_derate, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | 0, >= 5 %, >= 0 ps | 0; 5 %; setup +31.11 ps slow, +80.12 ps fast; hold +57.53 ps slow, +19.27 ps fast | slow, fast (OpenSTA) | layout (logic) | flow |
| flow_drc | 0 | **194** markers from the platform's deck (216 before LMS_CFG.discard; doc/flow.md, Markers: three recorded attempts) | - | layout (logic) | as above |
| inner_eye_wire2x, energy_wire2x, prbs_errors_wire2x (stretch) | >= 30 mV, <= 1.0 pJ/b, 0 | 237.0 mV at ss, 233.6 at tt, 183.9 at ff; 0.290 pJ/b at tt; 0 of 127 everywhere | all, wires x2 | schematic | lane |
| budget_taps (stretch) | <= 10 taps | 3 taps at 250 fF | tt | schematic pulses | budget |

CPU seconds, each bench's own cpu_s in the clean-clone run of 4e0b0ff (from its
build/signoff/rx16 by hand: tools/run_table.py refuses a table with a hole, and the timing bench
at ff printed none). The flow bench took 4,012 CPU s against 3,899 in b27c5ad's run: this machine
counts about 1.03 times the machine the architecture's run table is written for.

| bench | runs | CPU s in all |
|---|---|---|
| offset (32 seeds in four workers, DNL over all steps at ss and ff, saturating case; seeds 1-8 with doubled wires) | ss 6,963 (211 a seed), ss with doubled wires 1,713 | 8,676 |
| pi (the ramp on clkgen's ckr; at ss the hold and the time step) | tt 1,545, ss 1,808, ff 1,570 | 4,922 |
| lane (characterisation, one training run, transient, the model's eye) | tt, ss, ff, each also with doubled wires (693-826) | 4,591 |
| flow (four OpenROAD threads, OpenSTA at both corners, the deck in four processes) | tt | 4,012 |
| piskew (32 mismatch seeds) | ss | 971 |
| timing | tt, ss, each also with doubled wires, and ff with doubled wires (120-130); ff stopped (at 1 ps since: 194-236 a run, design runs) | 628 |
| op | tt, ss, ff and six crossings | 589 |
| model (characterisation, 8 start phases, margins, wraps) | tt, ss, ff | 545 |
| dfeloop | tt, ss, ff | 211 |
| logic, budget, calshort, rl, reset | 1 each (calshort 3) | 144 |
| faults (model_dac_scale_tenth 151, flow_hold_margin_negative 136 and its clean copy 137, reset and rl) | 5 | 425 |
| all (the flow bench's 4,012 among them) | 46 runs | about 25,700 (428 CPU minutes) |

The tests (559) and the whole run took 4,090 s (68 minutes, about 66 on the table's machine by
the flow bench's ratio) on an otherwise idle 8-core machine, over the architecture's 42 minutes
and the specification's aim of 30 (ci_time). Over their targets in the architecture's run table:
the offset bench (1,800 and 500: its seeds cost 211 CPU s against 52, offset_bench_cpu, three
recorded attempts), pi (1,000 at tt and ff, 1,500 at ss: pi_bench_cpu) and piskew (750). The
clean-clone run of 404d6e3 took 3,323 s and 21,590 CPU s (tools/run_table.py on its folder: offset
7,242, pi 3,859, lane 3,674, flow 3,372, timing 958 at a 1 ps step, piskew 776, op 511, model 508,
dfeloop 207, the rest 136, the faults 349); its flow bench's 3,372 CPU s against b27c5ad's 3,899
put it at about 64 minutes on the table's machine, still over the 42 (ci_time).

The planted faults are caught: tests/faults/rl_term_per_side_100.patch (each side of the
termination at 100 ohm) by return_loss; tests/faults/reset_cdr_phase_unreset.patch (cdr_mm's
phase register without its reset) by reset_unknowns; tests/faults/model_dac_scale_tenth.patch
(the slicer DAC's scaling dividers ten times too small) by training_start_phases_typical (the
count of training_start_phases at tt, so that the fault's rerun costs one corner): the DAC's range
shrinks below the main cursor and training on the model ends in the flag, so no
training time is printed either (DR-5). The layout fault, tests/faults/flow_hold_margin_negative.patch
(the flow's hold margin at -100 ps), is a command: the patched flow through its clock tree, whose
hold check in OpenSTA fails (`python3 flow/run.py --to cts`), and passes on a clean copy.

Plots: the margin plot of the interpolator, ck0's phase and INL over all 128 codes at ss
(doc/pi_ss.png, from the pi bench's design run of 2026-12-22 on the rebuilt clkgen, the same
figures as the clean-clone run above: `make pi-plot PI_DIR=...`); the offsets over the seeds
before and after trim at ss (doc/offset_ss.png, the offset bench's design run of all 32 seeds on
2026-12-22, the same figures as the clean-clone run: `make offset-plot OFFSET_DIR=...`); the training trace at tt (doc/training_tt.png: the code, dLev and h1 from reset) and the
margin scan with its bathtub at tt (doc/bathtub_tt.png), both from the model bench of the
clean-clone CI of a0757b8 (`make model-plots MODEL_BENCH_DIR=...`); the eye at the data slicers'
inputs at tt (doc/eye_tt.png) and the model's pulse and eye against the lane's at tt
(doc/model_tt.png), from the lane of the same run (`make plots LANE_DIR=...`, tools/plot_model.py);
the channel's loss (doc/channel_loss.png, from its generator); the routed logic
(doc/logic_layout.png, by-hand flow run E, named in its caption); the pulse at the CTLE output
against the slicer inputs at ss (doc/pulse_ss.png, benches/dev/th_frontend.py); the co-design
budget (doc/budget_tt.png). Every other row of the specification is open; signoff/pending lists
each one with its reason.

## State of the work

The project is signed off by `signoff`, a sign-off command that this project needs and does not
contain (`signoff run signoff/rx16.toml`). Its last line is the verdict, and only **SIGNOFF PASS**
is signed off. The last clean-clone run (404d6e3) ended SIGNOFF OPEN, exit 0: the timing bench, at a 1 ps
largest step since 4e0b0ff's run stopped at ff, passes at every corner. Every row that fails
stands in signoff/pending, which CI prints.

The slice has a reset state with one DC solution (*rx16 reset state*), which ngspice finds with
its own solver setting, no option, `.ic`, `.nodeset` or retry, at every corner and at the six
crossings of the specification's ranges (bench op). The lane is trained by its own logic: at each
corner the lane bench characterises the blocks for the real-number model, runs the model with
the logic (rtl/, unchanged: trim, sign-sign MM on the interpolator, sign-sign LMS) from reset,
and runs the whole transistor lane on the codes that the logic found (the peaking code is the
bench's pick, written to CTRL.pk: nothing trains it), with the model beside it
on the same codes and bits (*rx16 lane and model benches*). The model bench trains from eight
start phases at every corner and gives the training time, where MM locks, the dither, the
horizontal margin (estimate), jitter tolerance and the code's wraps at 300 ppm. The logic's
self-checking bench on the model passes its seven cases at tt; the co-design budget and the
Touchstone views exist. The flow bench takes the logic through the stock OpenROAD flow in every
sign-off run: it routes with 0 violations and meets 1 GHz at both corners with the 5% derate,
with cdr_mm's phase and frequency kept as two parts with a registered carry and the flow's own
setting ADDER_MAP_FILE left empty, so that no adder is a ripple of the kit's full-adder cells;
the platform's DRC deck runs on its GDS in four KLayout processes, and its markers are read by
rule and where they lie, beside the stock gcd example's (doc/flow.md). The logic's layout is
judged on DRC, routing and timing only: the stock OpenROAD flow's `make lvs` fails as installed
on this machine, so no LVS figure is claimed.

The interpolator stores its code as Gray code, converted ahead of its register, so a +-1 step
changes one stored bit, and tools/gen_pi.py proves the static decode behind it hazard-free by
walking every order of gate switching of every step. Its pins come from cdr_mm's phase in every
mode: a code override (PC_OVR) is a target that the phase walks to one code a clk1g cycle, and the
logic bench asserts at most one code a cycle on the pins through every mode it drives. The pi
bench ramps the code one step a cycle of clkgen's own 1 GHz ckr at every corner, as the product
does (*rx16 interpolator benches*). clkgen is built to a per-seed error budget over every term of
its chains (the same document, the clock path under mismatch): two AC-coupled linear stages
self-biased at their own trip points, then the first saturating stage biased from the chain's own
clock, so no stage's offset can stop a clock; no mismatch seed stops one. The slicer's SR latch is driven only through matched inverters, so no load on the StrongARM's
outputs depends on the last decision (the former latch made a 7 mV band at ss in which decisions
alternated), and the threshold DAC's ladder is at 2R = 24 kohm, so a code write settles in four
clk1g cycles (*rx16 offset bench*). The offset bench trims all 32 mismatch seeds in every run,
with the logic's trim in the loop and the clock running throughout, and gives each seed's DAC
over all 511 steps. Open from these benches (signoff/pending): the T/Hs' sampling spacing under
mismatch, 2.68 ps at the worst of 32 seeds against 2.5 (pi_sampling_skew, three recorded
attempts); the trimmed offset at one seed of 32 (slicer_offset, three recorded attempts); the
offset bench's CPU, about four times the architecture's (offset_bench_cpu, three recorded
attempts); and the deck's markers on the routed logic (flow_drc).

## Registers

The logic's APB3 register block (rtl/regs.sv), clocked by clk1g: 32-bit registers at word
addresses, no wait states, pslverr on an address outside the map, not a multiple of 4, or a write
to a read-only register. Why each reset value is what it is: doc/registers.md. Slicer codes and
dLev and h1 are the threshold DAC's codes: at the lane's own input common mode (the CTLE's output)
one code is 1.29 mV at tt, 1.30 at ss and 1.24 at ff, and codes 0 and 511 reach -328.5 / +327.2,
-332.4 / +331.1 and -319.1 / +317.7 mV (schematic, design runs of 2026-12-23; doc/interfaces.md,
Clock phases). The 1.50 mV a code of the reference ladder holds at tt for a 0.45 V input only.

| address | name | access | bits | field | reset | meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | RW | 0 | train_en | 1 | train from reset or restart; 0 returns the sequencer to idle |
| | | | 1 | prbs_en | 1 | the PRBS7 checker runs |
| | | | 3:2 | pk | 0 | the CTLE's peaking code (pk pins) |
| | | | 4 | pc_ovr | 0 | the loop's phase walks to PC_OVR a code a clk1g cycle, the shorter way round (127 <-> 0 one code), and holds there, the loop's own update off; cleared, the phase stays where it is and the loop goes on from there when enabled |
| | | | 5 | code_ovr | 0 | the six slicer codes from CODE_OVR0-2 |
| | | | 6 | lms_hold | 0 | dLev and h1 held; the error slicers' alternation goes on; never counted settled |
| | | | 7 | cdr_hold | 0 | the loop's phase and frequency held |
| 0x04 | CMD | W1, reads 0 | 0 | restart | - | start the training again from trim (flags cleared) |
| | | | 1 | prbs_clr | - | clear the PRBS error count |
| 0x08 | TRIM_CFG | RW | 6:0 | votes | 64 | decisions a trim step a slicer (64 in silicon, 1 in noiseless transistor benches; 0 is taken as 1) |
| | | | 15:8 | settle | 8 | clk1g cycles after each trim code write (see below) |
| 0x0C | LMS_CFG | RW | 7:0 | block | 128 | words an error threshold is used between alternations (0 is taken as 1) |
| | | | 15:8 | dlev_init | 64 | dLev at the start of adaptation, codes (82.7 mV at tt, 83.5 at ss, 79.3 at ff) |
| | | | 23:16 | dlev_floor | 16 | least settled dLev, codes (20.7 mV at tt, 20.9 at ss, 19.8 at ff), and the eye asked above each data threshold before locked; below it, or unsettled at the time-out: too lossy |
| | | | 31:24 | discard | 40 | words discarded after each lms alternation (see below) |
| 0x10 | CDR_CFG | RW | 7:0 | kp | 64 | proportional step, 1/256 code a vote (a quarter code); the step with the push is held to half a code |
| | | | 15:8 | ki | 64 | integral step, 2^-16 code a cycle a vote; the frequency is held to half a code a cycle (488 ppm) |
| | | | 23:16 | push | 16 | signed, 1/256 of a vote towards later sampling (second review, case 2) |
| 0x14 | PC_OVR | RW | 6:0 | pc | 0 | the target of the code override: while pc_ovr = 1 the phase, and with it the pc pins, walks to it a code a cycle from the clk1g edge after a write, so any value may be written (the pins never move more than a code a cycle: DR-3, DR-9) |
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
`make model-bench model-plots` (the model bench at CORNER and its training trace and margin scan),
`make logic` (the logic's self-checking bench on the model at tt; `make logic-params` remakes its
generated parameter file),
`make budget` (the co-design budget at tt), `make flow layout_plot` (the flow bench by hand and
the logic's layout plot: about 6,700 CPU s and 33 minutes with four threads, design run E in
doc/flow.md; `python3 tools/drc_where.py GDS REPORT` tells where the deck's markers lie),
`make touchstone` (the S-parameter files below),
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

How the lane gets its codes: from the logic, trained on the model at the lane's corner. The lane
bench (benches/lane.py) runs the model's characterisation there (rx16/charz.py: the CTLE output
pulse for each peaking code, which picks the peaking code; the DAC's thresholds; the pulse at the
slicer inputs through the T/H pair with its clocks and slicers; the interpolator at code 0 and
the T/Hs' shift on its clocks; the DAC's settling), fits the model, writes the peaking code over
APB as a user would and runs model and RTL from reset until 1 us after the lock. pc is the
circular mean of the code's last 64 cycles, the slicer codes their means (the error slicers' at
dLev + h1). A flagged or unlocked run is refused and the lane prints no figure. Every deck runs on
ngspice's own solver setting, with no option, `.ic`, `.nodeset` or retry: in reset the slice has
one DC state (*rx16 reset state*), and a run whose operating point fails, or whose time step
collapses, fails the bench.

## What was run and what was not

- Run: `.ci/run` on a clean clone with the specification beside it, on 4e0b0ff and on 404d6e3,
  which gave the table above (the commit after 404d6e3 changes documents and the notes of
  signoff/pending only). The pytest suite.
- By hand (design runs of 2026-12-21, not in CI): the model's characterisation at tt, ss and ff
  (`benches/model_params.py`); the lane bench at tt, ss and ff and with doubled wires on the
  logic's codes, the first three with the loop's integral step at 16, the rest at 64; the model
  bench on those characterisations (`--params`) at each corner; training runs at +-300 ppm and
  with 0.3 UIpp of jitter at 4 MHz for kp 64 and 128 and ki 16 to 128 (*rx16 design failures*,
  the loop at 300 ppm); the model-row fault in a copy at tt (the T/H switches at one fin, then the
  DAC's dividers ten times too small); the logic bench with ki at 64.
- Earlier sessions' design runs, still standing: the lane's characterisation in one front-end
  deck from its DC operating point; the logic made smaller through the flow and the platform's
  DRC deck to its end (design run D, *rx16 logic flow*); the code-ramp deck of the interpolator
  and clkgen at 1-8 ps maximum steps (pi_bench_cpu); the ff lane with the error slicers' own
  outputs saved and the kickback levers (error_slicer_lane_threshold); the crossed corners of
  every block's shortest bench (*Crossed corners: each block's shortest bench*); the lane's
  run-time levers.
- Tried and not kept (records in *rx16 design failures*): ki 32 (locks at 300 ppm with less
  margin), kp 128 (tolerates the jitter, dithers +-5.2 codes), the T/H switch at one fin as the
  model-row fault (refused by the aperture run before the model), and before: a first retimed
  demux, a DC-coupled clkgen input, gating clkgen's second stage, a 20 kohm self-bias resistor, a
  3-fin hold on clkgen's self-biased node, the lane's unpowered start, a 2.5-5 ps maximum step in
  the lane, breakpoint-free bench sources, KLU, the slicer codes on the DAC's scale at the T/H
  outputs' common mode.
- Not built: analog layout (every analog figure is the schematic's), and the 28 offset seeds
  that the sign-off run leaves out (slicer_seeds). Each is a row of signoff/pending.
- The 127 bits of the lane prove no error rate: ngspice's devices are silent in transient, and
  no noise or jitter is simulated in the transistor lane. The model's horizontal margin is an
  estimate from noise-free held values with 5 mV rms of noise and 0.02 UI rms of jitter assumed;
  its jitter tolerance and wrap runs count errors over the bits they name, with no noise.
- Open and listed in signoff/pending: the jitter tolerance with the reset settings
  (jtol_at_reset_settings: no lock at tt and ss); h1 and the phase still adapting when locked
  rises (lock_before_settled); the error path met by a thin margin (error_slicer_lane_threshold)
  and 99 error bits compared at ff with doubled wires where 100 are asked
  (error_path_bits_corners, with its analysis); the lane's transient over 300 CPU s (LR-4), the
  op bench over 60 (op_cpu), the characterisation over 200 (characterisation_cpu), the code-ramp
  deck and the interpolator's other benches over their targets (pi_bench_cpu); the
  peaking band at the range's ends (ctle_pk_band); the slicer's decision memory at the DAC's mid
  code (slicer_dac_mid_code).

## Layout of the tree

| path | what |
|---|---|
| cells/ | one leaf block a file, ngspice subcircuits written by hand (pi.sp by tools/gen_pi.py); rx_lane.sp wires them |
| benches/ | lane.py (the lane bench), model.py (the model bench), timing.py (capture slack of dfe_sel and the demuxes), pi.py (the interpolator's code ramp on its own ckr, and its sampling spacing under mismatch), offset.py and offset_tb.sv (the trimmed offset under mismatch, the RTL's trim in the loop), reset.py (the logic's reset test), budget.py (co-design budget), model_params.py and model_eye.py (the model's characterisation and eye), rl.sp (return loss), calshort.sp (cal on live data), pad_sparam.sp (the pads' S-parameters), cpu_time.py (a deck's CPU seconds), channel.sp (generated), lib/ bench sources, dev/ design benches and crossings.py, bringup/ behavioural stand-ins |
| rtl/ | the logic, synthesisable SystemVerilog at clk1g, one module a file; top rx16_logic |
| model/ | the real-number model (Verilator), one model a block, its top rx16_afe and benches; doc/model.md |
| flow/ | the logic's stock OpenROAD flow at 1 GHz (config.mk, constraint.sdc, run.py, sta.tcl) and its layout plot; `make flow`, `make layout_plot` |
| rx16/ | the project's Python: the slice's decks (decks.py) and the model's characterisation (charz.py) that the lane and model benches share, the model's build and runs (model_run.py), training runs and what is taken from them (train.py), the horizontal margin (margin.py), bench transmitter, channel fit, the lane's, timing bench's, budget's and model fit's measurements, Touchstone maths |
| tools/ | generators (channel_fit.py, gen_pi.py), header and run helpers, plots, drc_rule_times.py (the DRC deck's seconds by rule), run_table.py (the run table above from a sign-off run's folder) |
| tests/ | pytest tests; faults/ planted bugs; cases/ inputs the project wrote |
| signoff/ | rx16.toml (benches, cells, faults), rx16.limits.toml (the specification's locked copy), pending |
| doc/ | interfaces, the lane and model benches (lane.md), the model (model.md), review table (design_review.rst), crossed corners (generated), bring-up record, design failures, plots |
