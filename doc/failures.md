# rx16 design failures

Each design failure met while building the lane: its symptom, cause and fix, by block. Figures
are at the typical corner unless a note says otherwise, from the design benches it names
(benches/dev/) or from the lane bench.

## Lane integration

### The lane's operating point failed on the interpolator's code register
- Symptom: the whole transistor lane stopped before its transient (gmin and source stepping and
  the transient operating point all failed, NaN everywhere) at some interpolator codes and net
  orders and not at others: it converged by hand at code 122 and failed under the sign-off
  command at code 123. A `.nodeset` of the bias mirror's nodes, which the interpolator's own
  bench used, made it fail at code 122 too.
- Cause: the code register inside the interpolator has no reset; with its clock held low by the
  dividers' reset, each slave latch is a bistable loop that holds nothing at the operating point.
  Setting only those fourteen nodes (`.ic`, released at time 0) let the same failing deck
  converge by dynamic gmin stepping; clamping ck0 and ck180 instead did not.
- Fix: the lane and the code-table decks start the register holding the code its pins carry, as
  if the logic had loaded it, and set no nodeset. The product's fix, a reset on the register, is
  open (signoff/pending). At the fast corner the code table's operating point still fails with
  the register set, so a further cause remains there.

### The lane's interpolator code was picked against the wrong time reference
- Symptom: in the bring-up lanes with transistor T/Hs the least-squares h1 at the slicer inputs
  was 43-53 mV against 10 mV at the CTLE output at the picked instant.
- Cause: the code table holds ck0's falls after the bench clock's I crossings, and the wanted
  instant was taken against time zero; the I crossing is 50 ps into each period.
- Fix: the wanted instant is taken against the table's own I crossing; the whole transistor lane
  then gave h1 = 23.5 mV at the slicer inputs (tt), and the lane prints how far the instant it got
  lies from the one it wanted (pi_phase_error_ps).

### The code table averaged each code while it still settled
- Symptom: the 4-code table at tt read 17.32, 47.55, 81.28 and 110.11 ps, where the ck0 falls
  late in each code's hold lay at 17.31, 48.57, 79.92 and 111.22 ps: 1.0-1.4 ps off at codes 32,
  64 and 96 (lane bench, code-table run, schematic).
- Cause: the bench changed the code pins at the ckr rise itself; the register took each code one
  clk1g cycle later, at the start of the window that the table averaged, so the first ck0 falls
  after the step (up to 27 ps off, settling to 0.3 ps in 0.5 ns) entered the mean.
- Fix: the pins change half a clk1g cycle before the ckr rise that takes them at tt; the table
  finds in the run the ckr rise after which each code is surely in force and the one before which
  the next may be, keeps the falls in the last 0.6 ns between them (and at least 0.5 ns after the
  first), and refuses a window whose falls spread more than 1.5 ps. One clk1g cycle a code: the
  table reads 17.33, 48.75, 79.81 and 111.40 ps (tt), within 0.2 ps of the settled falls above,
  from a 4.45 ns run in place of 8.6 ns.

### At ss one cycle a code did not fit the code table's run
- Symptom: at ss ck0 started about 1.0 ns after time 0 (1.26 ns with doubled wires) and ckr's
  first rise came after code 32's pins had changed, so code 0 was never held alone; each quadrant
  step dropped two or three ck0 edges, which stretched ckr's cycle to 1.28 ns (1.79 ns with doubled
  wires), and after a step ck0's phase took about 1 ns to settle within 0.5 ps (94.5 to 81.3 ps).
  A first cut that averaged the falls from 0.5 ns after the take read code 32 2 ps late and moved
  the picked code from 96 to 94 (lane bench, ss, schematic).
- Cause: the clock path's slow start and dropped edges at a quadrant step (see the clock path's
  note on code jumps); a schedule of one clk1g cycle a code assumes tt's timing.
- Fix: the table refuses such runs (code 0 not alone, fewer than 3 falls, a spread over 1.5 ps)
  and repeats with two, then three cycles a code; at ss two cycles read 49.63, 81.30, 112.46 and
  19.26 ps with the falls within 0.4 ps of their mean.

### KLU: the lane's operating point went NaN
- Symptom: with `.options klu` the lane's transient operating point failed after dynamic gmin,
  true gmin and source stepping, with NaN at every node, the channel's included; at code 123 with
  and without the register's `.ic`, and with rshunt = 1e12. A plain `op` of the same deck at code
  64 with no `.ic` converged under KLU in 18 CPU s (1410 iterations).
- Cause (as far as seen, not proven): during dynamic gmin stepping KLU reported a singular matrix
  at a dozen unrelated nodes (latch internals, BSIM-CMG thermal nodes, ck180), and a solve of a
  singular matrix fills every node with NaN, where Sparse's pivoting carried on. The steps reach
  those near-singular matrices through the bistable loops that have no reset (the interpolator's
  code register above).
- Fix: none then; the lane ran on Sparse 1.3. Retried once the slice had its reset state with
  one DC solution (design runs, 2026-12-21): KLU found the lane's operating point by dynamic gmin
  stepping at tt, ss, ff and the six crossings, the same as Sparse's within 0.4 uV at every saved
  node, in 0.6 of the time, but clkgen alone (the op bench's leaf deck) went NaN at tt 105 C,
  where Sparse finds it by dynamic gmin stepping. Not kept: an operating point fails under it
  ("Lane run time", after the reset state).

### The merged lane found no operating point with the B sources at tt
- Symptom: with the 10-fin T/H and the slicer-input front end merged beside the breakpoint-free
  B sources and `.options rshunt=1e10 pivtol=1e-20`, the tt lane stopped at its operating point
  ("trouble with node xch.xp.t2", the channel's lossless line), and so did the same deck with
  rshunt 1e12 alone and with no options. The same deck with the PULSE and PWL sources and no
  options converged by dynamic gmin stepping (op-only runs of the tt lane deck at its codes,
  schematic).
- Cause: not found beyond this: the operating point of the whole lane rests on a thin margin
  (see the clock path's notes); which source form and which options let Newton through
  depends on the deck.
- Fix: the lane runs first on the PULSE and PWL sources with no options (the first of
  SOLVER_TRIES in benches/lane.py), a 3 ps maximum step: 904 CPU s of transient at tt, over the 600 s asked
  (listed in signoff/pending, lane_transient_cpu). Where ngspice finds no operating point the
  lane tries the B sources with rshunt 1e10 and pivtol 1e-20, then the PULSE and PWL sources with
  them: at ss the third converged (1429 CPU s with the two failed tries; 29 errors, LR-1). The B-source builder stays in the bench,
  tested, for when the operating point no longer rests on it.

### A bench reference clamp did not help
- Symptom: "trouble with node ref" (the bias diode fed by the bench's ideal 20 uA) in the ff
  code-table deck. A clamp diode from ref to vdd (a reference's compliance) let that one deck
  converge, and the lane then failed at tt and ff with "trouble with dref_clamp-instance".
- Cause: not found; the clamp moved the trouble without removing it.
- Fix: none kept; the bench reference is the ideal 20 uA as before.

### The behavioural demux paired each even bit with the wrong odd bit
- Symptom: 30 errors in 127 bits on the behavioural bring-up lane, bits swapped in pairs.
- Cause: it took de on ck0's rising edge, where the select latch opens and de changes.
- Fix: de is taken at ck0's fall, while it holds (and do at ck180's fall).

### The peaking code was picked on pulses that carried a pedestal
- Symptom: the budget bench, reading the front-end pulses of the clean-clone CI lane at tt, found
  the pulses of peaking codes 1, 2 and 3 standing at 6.2, 13.4 and 20.9 mV before the pulse bit
  reached the CTLE (1.8 ns into the run), where code 0's stands at 0.0 mV; the eye left after the
  first tap read 128.2, 84.7, 35.0 and -16.6 mV for codes 0-3, so the lane picked code 0.
- Cause: the front-end deck had one copy sending zeros, at code 0, and took it from every code's
  pulse; the steady level of a run of zeros through the CTLE differs with the code's DC gain.
- Fix: one copy sending zeros for each peaking code (eight copies at the CTLE output, as the
  budget bench has one for each capacitance); each pulse now stands at 0.0 mV at 1.8 ns (tt, ss).
  The best code is the middle of the codes whose eye after the tap lies within 2 mV of the best
  (the lower middle of an even count), so that a millivolt does not decide it (RV-5); the lane
  prints each code's eye. Eyes at the CTLE output for pk = 0..3 and the picks (`python3
  benches/lane.py --corner C --codes-only`, design runs): tt 128.2, 129.9, 132.2, 131.6 mV, pk = 2;
  ss 151.6, 150.6, 149.4, 148.1 mV, pk = 0; ff 88.9, 88.7, 89.0, 89.6 mV, pk = 1. The CTLE-output
  deck cost 53.6 CPU s at tt against 27.5 s with five copies (both run side by side on a loaded
  machine). The model's CTLE fit dropped its term for code 0's zero copy: codes 0-3 fit the new tt
  pulses to 0.25, 0.21, 0.18 and 0.16 mV rms.
- Found while at it: an `op` alone and the operating point that starts a `.tran` are not the same
  trial in ngspice here: the tt lane deck with the CI's codes and settings converged as the
  transient's operating point and failed as an `op`. In an earlier design run, before the reset
  state (RV-1), the tt lane with pk = 2 found no operating point with any of its four solver
  settings; the whole lane has not been run with the new pick (its operating point is open:
  lane_ff_operating_point).

### Open: the band within 2 mV touches an end of the peaking range at every locked corner
- Symptom: the codes within 2 mV of the best eye after the tap are 2-3 at tt, 0-1 at ss and all
  four at ff (runs above); the pick is an inner code at tt and ff, code 0 at ss.
- Cause: the corners want different degeneration and the fast corner hardly cares. Sweeping the
  degeneration resistance alone (pk = 3's switches off; x in code steps, 0 = pk 0's conductance,
  3 = pk 3's, design runs of the CTLE-output deck): tt peaks near x = 2.4 (132.9 mV; within 2 mV
  for x about 1.45 to 3.25), ss at x = 0 (151.8 mV; within 2 mV for x about -0.9 to 1.7), and ff
  stays within 88.7-92.4 mV from x = -3 to 5 (0.9 mV over today's range). The range is nearly
  centred between tt and ss (1.2 against 1.5): a shift pulls one of them onto an end, and at
  today's step ff's band holds all four codes. With a step no larger than today's, inner picks at
  both tt and ss need code 2 within x 1.45-1.7, with under 1 mV of margin at each.
- Tried (design runs, not kept): a shift of 0.4 code towards less peaking, Rs 740 -> 630 ohm,
  picked inner codes at tt (2, band 2-3) and ss (1, band 0-2), code 2 inside each band by 0.5 mV,
  but lifted pk 0's DC gain above the architecture's 0 dB at every locked corner (+0.11 dB tt,
  +0.04 ss, +0.08 ff, ctle_ac). With the loads 130 -> 126 ohm as well the DC gain came back
  (-0.14, -0.20, -0.18 dB; peaking 6.4-8.8 dB tt, 6.5-8.5 ss, 4.9-7.3 ff; output common mode
  0.449-0.532 V), the picks stayed 2, 1 and 1, but code 2 lay inside the bands by 0.34 mV (tt)
  and 0.16 mV (ss) and every eye lost 3-4 mV: a pick that a fraction of a millivolt turns is not
  an inner code by design. A smaller Cs (255 fF) lowered the eyes of codes 0-3 by 7-14 mV.
- Fix: none yet; the CTLE's range is left as it was. The 2.4 code steps between tt's and ss's
  best are the CTLE's corner spread (see the crossed-corner note below); listed in
  signoff/pending as ctle_pk_band.

## Lane run time

The lane's transient cost 1274-1293 CPU s a corner and the whole lane bench 1630 s (the first
review's runs). What each lever gave, at tt on the schematic. Counts of time points and Newton
iterations do not depend on the machine; CPU seconds do: one iteration of the lane (about 2,000
BSIM-CMG devices) cost 21-30 ms of device evaluation and 3 ms of Sparse's factorisation here,
the more the more other runs shared the machine.

First 1.0-1.2 ns of the lane (short runs, launch at 0.1 ns):

| variant | time points a ns | iterations a point | iterations a ns |
|---|---|---|---|
| `.tran 0.5p T 0 1p` (before) | 1241 | 3.0 | 3744 |
| maximum step 2 ps | 762 | 3.3 | 2504 |
| maximum step 3 ps | 613 | 3.4 | 2097 |
| maximum step 4 ps | failed: timestep too small at the channel's lossless line (`minbreak` too) | | |
| breakpoint-free bench sources, 2 ps | 513 | 3.6 | 1854 |
| breakpoint-free bench sources, 3 ps | 348 | 3.9 | 1361 |
| vntol 1e-5 and abstol 1e-10, 3 ps | the operating point failed | | |
| `.options klu` | the operating point went NaN (below) | | |

The operating point itself took 2,300-3,300 iterations (dynamic gmin stepping), 55-90 CPU s.
Launching bit 0 at 0.1 ns in place of 0.6 ns and stopping 2.5 ns after the last bit in place of
3 ns took the transient from 12.54 to 11.54 ns; the last bit's word is taken 10.86 ns after bit 0
leaves (tt). What is saved was already only what the bench reads.

Whole lane at tt, against the run before (0 errors in 127 bits in every run; the T/H samples
compared bit by bit with that run's):

| run | time points | iterations | cpu_tran_s | T/H samples, max and rms change | inner eye mV | energy pJ/b | h0, h1 mV | error path |
|---|---|---|---|---|---|---|---|---|
| before: PULSE/PWL sources, 1 ps, 12.54 ns, code 123 | | | 1274-1293 (review) | | 238.70 | 0.19537 | 145.71, 22.12 | 0 of 102 |
| 2 ps, 11.54 ns, code 123 | 8765 | 31180 | 919 | 1.0, 0.7 mV | 239.91 | 0.19570 | 146.37, 22.07 | 0 of 101 |
| B sources, 2.5 ps, rshunt 1e12, code 123 | 4635 | 19336 | 649 | 2.0, 1.2 mV | 240.90 | 0.19575 | 146.87, 22.09 | 0 of 101 |
| B sources, 3 ps, rshunt 1e12, code 123 | 3864 | 17009 | 558 | 2.5, 1.3 mV | 240.18 | 0.19574 | 146.74, 21.91 | 0 of 102 |
| B sources, 3 ps, rshunt 1e10, code 123 | 3864 | 16978 | 505 | 2.5, 1.3 mV (0.03 mV from 1e12) | 240.17 | 0.19568 | 146.73, 21.90 | 0 of 102 |

With the corrected code table the bench picks code 122 at tt (below, "The code table averaged
each code while it still settled"); at that code, PULSE/PWL sources at 3 ps cost 801 CPU s (7130
points, 25877 iterations: eye 237.98 mV, 0.19573 pJ/b, h0 145.31, h1 23.27 mV) and B sources at
3 ps with rshunt 1e10 525 CPU s (3864 points, 16998 iterations: eye 239.39 mV, 0.19569 pJ/b, h0
145.60, h1 23.13 mV, error path 0 of 101), the two within 1.5 mV (0.7 mV rms) of each other in
every T/H sample; adding pivtol 1e-20 (the chosen settings) changed no sample and no count, and
that run took 570 CPU s (the same 16998 iterations: the machine's load moves CPU s by about 10%). At ss (code 96, the chosen settings) the transient took 562 CPU s (3864
points, 15638 iterations) and gave 30 errors in 127 bits (29 before, LR-1's previous-bit
failure), eye 236.3 mV, h1 46.9 mV. The chosen settings were not run at ff: the code table's
operating point fails there, and the lane's too with the tt codes (the clock path, LR-2).
Which of these runs lies nearest the exact waveform was not measured (no run finer than 1 ps).

With the retimed demux and the reset clock state (design runs, codes of the clean-clone CI lane,
2026-12-20): a maximum step of 5 ps ran the ss lane's transient in 566 CPU s (PULSE and PWL
sources, first setting) with 0 errors in 127, eye 286.8 mV against 288.1 at 3 ps, 0.1906 against
0.190 pJ/b, error path 0 of 102; at tt a maximum step of 4 or 5 ps stopped every solver setting:
with the B sources at 1.10 ns, where the first edges arrive through the channel's lossless line
(time step 5e-24 s at the node behind it), with the PULSE sources at the operating point. At tt,
3.5 ns runs with abstol 1e-10 took the same 5,232 iterations; vntol 1e-5, reltol 2e-3 or abstol
1e-9 made the operating point fail. The lane stays at 3 ps (LR-4 open, lane_transient_cpu).
Holding code 0 1 ns longer in the code table, so that ckr's rises at ss fit one cycle a code,
did not save the second run there: code 32's ck0 falls then spread 3.3 ps (still settling from the
quadrant step); not kept.

After the reset state (design runs of 2026-12-21 at tt, and ss where named, schematic; codes pc = 9, pk = 2,
thresholds 258/254/374 from a baseline run of `python3 benches/lane.py --corner tt`, the
whole-lane levers rerunning its transient on those codes; two runs side by side with four to six
other simulations on the machine, so CPU s move by 20-30% with the load while the counts of
points and iterations do not). The baseline, PULSE and PWL sources, Sparse, 2 ps: 8,765 time
points, 32,104 Newton iterations (3.7 a point), 1,197 CPU s of transient (963 s device
evaluation, 131 s factorisation).

First 3.0 ns of the lane deck, operating point included (one run each, side by side in pairs):

| lever | time points | iterations | CPU s (transient) | T/H samples against the run named | kept |
|---|---|---|---|---|---|
| baseline: PULSE and PWL sources, Sparse, 2 ps | 2320 | 8244 | 366 (326) | - | - |
| breakpoint-free B sources, 2 ps | 1516 | 6048 | 240 (198) | 1.07 mV max, 0.5 rms against the baseline; bits the same | yes |
| B sources and KLU, 2 ps | 1516 | 6048 | 224 (205): factor 8.9 s against 22.0, operating point 20 s against 42 | 0.000 mV against B sources | no (below) |
| B sources, KLU, 3 ps | 1017 | 4435 | 121 (99) | 2.2 mV, clock edges 0.6 ps | no (whole lane) |
| B sources, KLU, 3 ps, reltol 2e-3 | 1017 | 4327 | 159 (157) | 0.006 mV against 3 ps | no: 2% fewer iterations |
| B sources, KLU, 2 ps, vntol 1e-5, abstol 1e-9 | 1516 | 5946 | 183 (173) | 0.004 mV against KLU 2 ps | no: 2% fewer iterations |
| B sources, KLU, 2 ps, Gear | 1523 | 6120 | 209 (191) | 2.5 mV, clock edges 0.8 ps | no: more iterations, less accurate |

Whole lane, 11.54 ns, against the baseline's figures:

| run | points | iterations | cpu_tran_s | errors | inner eye mV | pJ/b | h0, h1, h(-1) mV | error path |
|---|---|---|---|---|---|---|---|---|
| baseline: PULSE and PWL, Sparse, 2 ps | 8765 | 32104 | 1197 | 0 of 127 | 265.114 | 0.230927 | 152.729, -0.813, 4.711 | 0 of 75 |
| B sources, KLU, 2 ps | 5786 | 23969 | 739 | 0 of 127 | 265.059 | 0.230907 | 153.157, -0.786, 4.754 | 0 of 74 |
| B sources, KLU, 2 ps, its own bench run (the same codes found) | 5786 | 23969 | 587 | 0 of 127 | 265.059 | 0.230907 | 153.157, -0.786, 4.754 | 0 of 74 |
| B sources, KLU, 2.5 ps | 4632 | 19963 | 619 | 0 of 127 | 266.420 | 0.231189 | 153.745, -0.883, 4.989 | 0 of 75 |
| B sources, KLU, 3 ps | 3864 | 17795 | 576 | 0 of 127 | 264.098 | 0.231309 | 152.856, -1.069, 5.255 | 0 of 77 |
| B sources, Sparse, 2 ps, its own bench run (the same codes) | 5786 | 23969 | 744 | 0 of 127 | 265.059 | 0.230908 | 153.157, -0.786, 4.754 | 0 of 74 |
| ss, baseline: PULSE and PWL, Sparse, 2 ps, on the codes of the kept run below | 8765 | 30335 | 1087 | 0 of 127 | 292.193 | 0.190913 | 176.764, 3.494, 13.191 | 0 of 92 |
| ss, B sources, Sparse, 2 ps: its own bench run (pc = 117, pk = 0, thresholds 264/248/391) | 5786 | 22274 | 791 | 0 of 127 | 291.929 | 0.190920 | 176.622, 3.452, 13.237 | 0 of 91 |

- B sources (the builder of *Every corner of the bench clock and transmitter set a time point*,
  unused since the reset state) at 2 ps on Sparse, no option: at tt
  the figures within 0.43 mV (h0) and 0.00002 pJ/b of the baseline, the same data words; two
  error-slicer bits (qe7 at 4.97 and 6.47 ns) came out the other way, as only a sample within a
  few mV of the error threshold can, inside the 15 mV the error path does not compare (0 of 74
  against 0 of 75). 34% fewer points, 25% fewer iterations, 38% less CPU. At ss the figures
  moved by 0.26 mV at most (the eye), every data and error bit the same, T/H samples within
  0.59 mV; 27% less CPU. But at ff (its own bench run, pc = 28, pk = 1, thresholds 268/244/370:
  5,786 points, 25,261 iterations, 986 CPU s) against the PULSE and PWL baseline on its codes
  (8,765 points, 34,120 iterations, 1,278 CPU s) the eye read 179.923 against 181.567 mV, h0
  119.362 against 120.149, 0.280407 against 0.280119 pJ/b, error path 0 of 102 against 2 of 101,
  T/H samples up to 2.8 mV apart: over 1 mV, so not kept; the lane stays on the PULSE and PWL
  sources. With doubled wires at tt the B sources gave 0 errors, eye 259.666 mV, 0.250518 pJ/b,
  error path 0 of 79 in 862 CPU s (no baseline run). Which of the two lies nearer the exact
  waveform was not measured.
- Time step: 2.5 ps moved the eye by 1.31 mV and h0 by 1.02 mV, 3 ps the eye by 1.02 mV, so
  the step stays at 2 ps. With the B sources 3 ps ran the whole tt lane, where with the PULSE
  and PWL sources it had stopped at 1.22 ns; not run at ff.
- Tolerances: reltol, vntol and abstol loosened took 2% of the iterations away, so the 4.1
  iterations a point are the circuit's switching, not the convergence test.
- KLU: the same samples as Sparse to 0.001 mV and 0.2-0.4 of the factorisation time, 0.6 of the
  operating point's time, and the lane's operating point found at tt, ss, ff, the six crossings
  and tt with doubled wires; but clkgen alone, the op bench's leaf deck, went NaN at tt 105 C (dynamic gmin, true
  gmin and source stepping, then the transient operating point, all failed), where Sparse finds
  it by dynamic gmin stepping. An operating point that fails under it leaves it unusable: not
  kept (*KLU: the lane's operating point went NaN*).
- What is saved: already only the vectors the bench reads (no lever left).
- Fewer devices switching: every FinFET of the deck is the slice's (the bench transmitter,
  channel and clock are sources and passives), and the kit's compiled model is evaluated for every
  device at every iteration (27-30 ms an iteration for 2,175 FinFETs, 13 us each), so no
  device can be left out without changing the slice.
- Integration: Gear at 2 ps took as many iterations and moved the clock edges 0.8 ps: not kept.
- Left: the lane keeps its 2 ps on the PULSE and PWL sources, 1,197 CPU s at tt. Even the B
  sources leave the points at the step's floor (5,786 against 5,770), 4.1 iterations each: 744
  CPU s at tt under this load, 2.5 times the architecture's 300. A cut by more than half
  needs fewer Newton iterations at each slicer and latch edge or fewer devices evaluated an
  iteration, which none of ngspice's settings tried here gives (LR-4, lane_transient_cpu).

The op bench (the same day, Sparse unless named; CPU s under the same load):

| run | tt | ss | ff | ss -20 C | ff 0.665 V 105 C | tt -20 C | tt 105 C | ff R, C +20% | ss R, C -20% |
|---|---|---|---|---|---|---|---|---|---|
| before: PULSE and PWL sources | 121.0 | | | | | | | | |
| KLU in every deck, B sources | 66.1 | 56.4 | 68.7 | 76.5 | 69.5 | 73.9 | 100.8, clkgen failed | 88.9 | 54.2 |
| B sources, Sparse (not kept) | 99.4 | 103.1 | 78.3 | 116.1 | 80.7 | 102.4 | 79.8 | 99.6 | 96.7 |

Each run found every operating point (0 failures) but the one named; the lane's deck with doubled
wires found its own at tt, ss and ff (Sparse; KLU tried at tt alone). The lane's two operating points are
1,324-1,354 iterations each at tt (815-1,031 under KLU), 19-29 ms an iteration; gminfactor 100
changed nothing (1,342 and 1,312), noopiter (no plain Newton first) saved 100 iterations (7%), not
kept: rx_term and th find theirs by plain Newton, which it skips, and 7% does not reach 60.

### The slicer-input deck's operating point came from ngspice's own transient at tt and ff
- Symptom: in the clean-clone CI of 6115491 and in design runs on 339173f the slicer-input deck
  (lane.py, frontend) failed gmin and source stepping at tt and ff and took ngspice's transient
  operating point, which left the pads at 0.400 V against the termination's 0.450 V in the CTLE
  deck; that operating point alone took 129 CPU s at tt (design run, `.op` on the deck).
- Cause: ck180's bench source started high, so the even slicers of every copy evaluated at DC,
  a latch with no reset in force (their reset pin was tied off).
- Fix: both bench clocks start low (every slicer in reset, both T/Hs holding) and the slicers'
  reset is held for 40 ps; the operating point is found by dynamic gmin stepping at tt, ss and
  ff (19 CPU s at tt), and every characterisation deck now refuses a transient operating point.
  The same deck with only this changed (design runs, CI's codes): h1 3.04 -> 1.68 mV at tt,
  15.14 -> 14.30 mV at ff, 10.26 mV at ss both ways.

### A 0.3 ns front-end line brought the transmitter's first step back among the cursors
- Symptom: with the channel's 1 ns lossless line cut to 0.3 ns in the slicer-input deck, h1 at
  ss went from 10.26 to 8.83 mV and the instant 0.8 ps later; the CTLE deck's eyes moved 0.1 mV.
- Cause: the transmitter's step from its mid level reflects at the pads and at the transmitter and
  comes back 2 (td + 0.12 ns) later, 0.84 ns, among the hold instants; the shifted copies'
  baselines are interpolated over 2 UI and do not cancel it (the CTLE deck's copies share one
  launch and cancel it exactly).
- Fix: 0.5 ns (back after 1.24 ns, past the last hold instant): h1 10.265 mV at ss against
  10.261 on the whole line (design runs).

### Characterisation levers not kept (design runs of 2026-12-21 on this branch)
| lever | what it gave |
|---|---|
| the interpolator at code 0 inside the slicer-input deck | 168 CPU s against 47 s without it at ss (1652 time points against 1268, and every device iterating as the interpolator's): its own deck costs 30-40 s |
| the slicer-input deck with two launch phases in place of four | from 6115491's CI tables, every other row: h1 off by 3-11 mV (cubics across 31 ps) |
| the slicers' reset held for 40 ps in the bisection deck | LSB 1.3008 against 1.3466 mV and offset +2.81 against +0.12 mV at tt: the start state of the SR latch reaches the decision (slicer_dac_mid_code); no CPU saved |
| the CTLE output deck at a 2 ps maximum step | eyes after the tap 0.35-0.42 mV lower, h1 0.7 mV off at tt; 25 against 35 CPU s |
| breakpoint-free bench clocks and transmitters in the slicer-input deck | 921-926 time points against 1268 (about 60 against 77 CPU s), but h0 1.1 mV lower and h1 0.36 mV higher at ff, h1 0.16 mV lower at ss, the instant 0.2 ps later |

### Every corner of the bench clock and transmitter set a time point
- Symptom: with a 1 ps maximum step the lane took 1241 time points a ns where 1000 would do,
  and a 2 ps maximum step saved only 39% of them.
- Cause: ngspice sets a breakpoint at every corner of a PULSE or PWL source, lands a time point
  on it and cuts the next step to a tenth of the step before, then grows it by at most 2x a
  step. The bench clock (8 corners a period) and the transmitter (2 a bit) put a corner every
  10 ps or so, so most steps were the climb back from a breakpoint.
- Fix: the lane builds its bench clock and transmitter as B sources of pwl(time) with the same
  voltage at every instant (checked to 1e-13 V against the PULSE and PWL sources in a test), which
  set no breakpoints; the steps then follow the truncation error. A PULSE is v1 until its first
  edge, which a plain modulo of time gets wrong (the Q clock started at 0.4 V in place of 0.7 V).

### The operating point failed with the B sources
- Symptom: with B sources in place of the PULSE and PWL sources the lane's operating point failed
  (gmin and source stepping, then the transient operating point) with "singular matrix" at a
  BSIM-CMG thermal node inside the interpolator's code register: at tt code 123 with no shunt, at
  tt code 122 and ss code 96 with rshunt 1e12, at ss code 96 with rshunt 1e10. It converged at tt
  code 123 with rshunt 1e12 or 1e10, at tt code 122 with 1e10, and at ss code 96 with rshunt 1e10
  and pivtol 1e-20 (with 1e10 and a DC `op` run first too, but that run's transient was still
  going at 970 CPU s and was stopped). The plain deck with vntol 1e-5 and
  abstol 1e-10 failed too; with PULSE and PWL sources and no options it converged in every run.
- Cause (as far as seen): the thermal nodes (self-heating off) hang on almost nothing, and the
  register's slave latches are bistable, held only by `.ic` (the register's note above); whether
  Sparse finds a pivot it accepts there depends on the matrix's order and the tolerances.
- Fix: `.options rshunt=1e10 pivtol=1e-20` in the lane deck: 100 pS from every node to ground
  (a run with 1 pS matched it within 0.03 mV in every T/H sample) and Sparse takes small pivots
  in place of declaring the matrix singular. Open: this rests on few runs; the register's reset
  is the real fix, and the lane's operating point is to be checked again at every corner once it
  has one.
- Checked again on the reset state (op bench, 2026-12-21): with the B sources and no option the
  lane's operating point is found by dynamic gmin stepping at tt, ss, ff, the six crossings and
  with doubled wires at tt, ss and ff; the lane stays on the PULSE and PWL sources, whose
  figures the B sources miss by 1.6 mV at ff (*Lane run time*).

## Input network and CTLE


One note each: symptom, cause, fix. Figures are from the design benches named.

### Peaking capped near 7 dB with a switched degeneration capacitor
- Symptom: with the peaking code switching extra source capacitance through NMOS switches,
  peaking at 8 GHz reached only 4.2 to 7.4 dB over the four codes at tt (ctle_ac), and the
  high-frequency gain sat about 3.5 dB under g_m R_L.
- Cause: each switch's on-resistance stays in series with its capacitor; at 8 GHz the
  degeneration cannot fall below that resistance, which was comparable to 1/g_m (38 ohm).
- Fix: one fixed degeneration capacitor with no switch in its path; the code switches resistors
  in parallel with the degeneration resistor instead (a switch there only adds to a resistor).
  Peaking is now 6.6 to 9.1 dB at tt.

### Output common mode outside 0.40-0.55 V with mirror-only tails
- Symptom: 0.411 V at ss and 0.553 V at ff (ctle_ac), the ff value over the window.
- Cause: a mirrored tail current is fixed, so the load drop follows R (+-20%) while the output
  follows vdd (+-5%); no single drop fits both ends (it needs 0.231 V or more at ff and
  0.221 V or less at ss).
- Fix: part of each tail is a resistor to vss; its current rises as R falls and as the sources
  rise with vdd and vcm. Now 0.443 V ss, 0.483 V tt, 0.526 V ff.

### Bias diode of the wrong flavour for the PI
- Symptom: the first bias diode was slvt (4 fins, vbn 0.28 V) to match slvt CTLE tails, while
  the PI's tails, which share vbn, are lvt sized for an lvt diode at 10 uA a fin; at 0.28 V an
  lvt tail carries roughly a quarter of its intended current.
- Cause: one vbn serves two blocks; the mirror holds only between devices of one flavour.
- Fix: the diode is nmos_lvt, 2 fins (vbn 0.40 V at tt), and the CTLE's mirror tails are lvt too
  (100 fins, 50 x the diode).

### Series input switches slowing the signal
- Symptom: the first cut (24 + 24 fins a side) measured 264 ohm at tt and 388 ohm at ss from
  the operating point, a pole near 29 GHz at ss with the 14-16 fF gate.
- Cause: at the 0.45 V common mode the NMOS half of the gate has only 0.25 V of drive.
- Fix: 48 + 48 fins, about half the resistance; the extra capacitance costs 0.2 dB of return
  loss at ss, which has margin.

### rl deck measured nothing
- Symptom: `.meas ac ... max db(2*v(padp,padn)-1)` failed with "no such vector"; written as
  par('...') ngspice stopped with "no such function 'db'"; with no output line, ngspice in batch
  mode ran no analysis at all ("no .plot, .print or .fourier lines").
- Cause: a netlist .meas takes a saved vector, not an expression of vectors; batch mode needs an
  output line; with a .print line only the printed vectors are saved.
- Fix: two controlled sources, reading the pads and the source and driving nothing of the
  receiver, form S11 on a node of its own; the deck prints that node and measures vdb of it.
  Checked on known loads in rxfe_rlcheck (60 ohm with 300 fF: 8.2 dB at 8 GHz; 100 ohm a side:
  9.54 dB; 50 ohm: no reflection).

### Candidate faults the rl row does not catch
- Symptom: the T-coil's coupling sign reversed gave 10.0 dB at ss and the ESD capacitance moved
  to the pad 10.1 dB: both slips pass the 8 dB row.
- Cause: the coil has about 8 dB of margin at ss (15.8 dB), more than either slip costs.
- Fix: none to the design (it is not weakened so a fault gets caught); the planted fault is a
  termination sized per side to the 100 ohm differential value, 6.7 dB at ss.

### Open: peaking and DC gain leave their windows at the crossed corners
- Symptom: ctle_ac at the crossings (benches/dev/crossings.py, doc/crossings.md), pk = 0..3:
  peaking at 8 GHz 9.0-11.9 dB with fast transistors and R, C +20% (ff_rc_hi), 4.0-5.8 dB
  with slow ones and R, C -20% (ss_rc_lo) and 4.6-6.9 dB at ff, 0.665 V, 105 C, against 6-10 dB; DC gain +0.7 dB at pk = 0 at ss
  and -20 C, +0.1 dB at tt and -20 C, +0.7 dB at ff_rc_hi, and -3.1 / -3.2 dB at pk = 3 at ff,
  0.665 V, 105 C and at ss_rc_lo, against -3..0 dB. The locked corners pass but for ff's
  peaking (5.1-7.7 dB, already listed).
- Cause (by hand): the 8 GHz gain is near g_m R_L and the DC gain near g_m R_L / (1 + g_m R_deg),
  with g_m R_deg about 3.8 at tt: both follow g_m times the spread of R (and the peaking, on the
  zero's rising slope, R_s C_s too). The locked corners pair slow transistors with R and C +20%,
  which partly cancel; the crossings pair them the other way. One code's peaking spans 5.0 dB
  over the corners and its DC gain 2.2 dB, beside a code span of 2.3-2.9 dB: no resizing fits
  every code into the 4 dB and 3 dB windows. A degeneration capacitor 3x and 5x larger (design
  runs, not kept), which puts 8 GHz past the pole, still left 7 dB between the 8 GHz gains at
  ss_rc_lo and ff_rc_hi.
- Tried (design runs of ctle_ac, not kept): the best a bias whose g_m tracks 1/R could do. At
  each corner the bench's reference was set by bisection (13-28 uA) so that pk = 3's DC gain
  equals tt's (-2.42 dB), which holds g_m R_deg at tt's value. Peaking at 8 GHz, pk = 0..3, then:
  ss_rc_lo 3.6-5.2 dB, ff_hot 4.3-6.4, ff 5.0-7.6, tt_hot 6.1-8.4, ss 6.8-9.0, tt_cold 6.9-9.6,
  ss_cold 7.8-10.4 and ff_rc_hi 9.0-12.0 dB; DC gain at pk = 0 +0.36 dB at ff_rc_hi, +0.03 at ff
  and +0.01 at tt_cold, the others inside -3..0 dB; output common mode 0.440-0.516 V. With g_m R
  held, pk = 0's peaking still spans 5.4 dB between ss_rc_lo and ff_rc_hi: the 8 GHz gain follows
  the zero's R_s C_s (+-44% between those two) and the transistors' speed at the same g_m R. Such
  a bias alone cannot hold every code in 6-10 dB, so it was not built.
- Fix (not done): a zero whose frequency does not follow R C (or a peaking code trained at each
  corner over a range wide enough for it) besides a bias that holds g_m R; or the architecture
  reads the window for the code chosen at each corner (as the lane picks pk). Listed in
  signoff/pending.

## Track-and-hold and slicer

One note each: symptom, cause, fix. Benches named are under benches/dev/.

### Open: the trimmed offset is 2-10 mV with cal released (offset bench)
- Symptom: the offset bench at ss (design run of 2026-12-22, seeds 1-6) trims each chain to a null
  at cal = 1 (the held output at the votes on the cal = 0 line at zero input within 0.2 mV), but
  with cal released the slicer decides 1.8-10.3 mV away (limit 6 mV), on three seeds the same from
  above and below.
- Cause: not settled. Suspected: the three even slicers' kickback onto one 2.5 fF hold node (RW-5,
  the error slicer's threshold in the ff lane), with dhe and ee trimmed together to their own
  nulls.
- Fix: not made; next runs: the residual with ee held at a far code, and with ee's kickback
  removed (pending slicer_offset, *rx16 offset bench*).

### Device lines written with an M prefix
- Symptom: every bench run failed at once with "model type mismatch" on each transistor.
- Cause: the kit's BSIM-CMG models are loaded through OSDI and need instance names starting
  with N (project tool notes, "ngspice 45 with ASAP7").
- Fix: all devices in th and slicer are `N...`.

### Threshold DAC, first cut: reference pair at a lower common mode
- Symptom: slicer_dac at tt gave 0.90 mV a code near zero but 300 mV at code 56 and -300 mV
  at 456 (expansive), for a planned 1.5 mV a code.
- Cause: the ladders' outputs sat at vdd/2 = 0.35 V, 0.1 V below the input pair's common mode;
  near threshold the reference pair's gm is a fraction of the input pair's and grows fast with
  its gate voltage.
- Fix: a resistor pair to vdd and vss behind each ladder scales it and sets the reference
  common mode at 0.643*vdd = 0.45 V, the input's.

### Threshold DAC, second cut: reference pair above the input's common mode
- Symptom: with the reference common mode at 0.525 V and a reference pair 5/4 of the input pair,
  the LSB was 3.2 mV (planned 1.5).
- Cause: the same gm-against-common-mode slope, the other way.
- Fix: reference pair equal to the input pair at the same common mode, so the threshold is
  v(refp) - v(refn) itself; the divider sets 1.5 mV a code (tt: 1.495 mV measured).

### SR latch made the slicer repeat its last decision
- Symptom: slicer_ckq with +-15 mV alternating each cycle gave the same decision every cycle
  (op fell each time); at +-40 mV it followed. The DC bisection of slicer_dac had not shown it,
  since there every decision repeats the last one.
- Cause: a NAND SR latch driven straight from op/on: the gate whose output is about to switch
  couples its Miller charge into that StrongARM output only, which depends on what the latch
  holds: hysteresis between 15 and 40 mV.
- Fix: op/on drive equal inverters (opi, oni); q is set by a PMOS on `on` (off until on has
  fallen by |Vtp|, so almost no state-dependent charge) and reset by an NMOS on opi; qb the
  mirror; a weak rvt keeper holds through the reset. +-15 mV alternating now toggles q.

### NOR SR latch too slow
- Symptom: the intermediate fix (inverters into a NOR SR latch) gave clk-to-q about 38 ps for
  a rising q at 15 mV, tt, against a loop budget of 50 ps for slicer + mux + latch at ss.
- Cause: q rose only after qb fell: three stages, the last a stack of two PMOS.
- Fix: the driven latch above: 21.1 ps rising, 22.8 ps falling at tt.

### DAC's ends compressed (a symptom of the latch above)
- Symptom: with the NAND latch, slicer_dac at tt put codes 0 and 511 at -309/+308 mV, against
  +-382 mV from the ladder (codes 56 and 456 were on the line).
- Cause: the latch's hysteresis steering the bisection, not the DAC: after the latch fix, with
  nothing else changed, the ends read -385/+381 mV. Kickback into the reference nodes was ruled
  out: over 12 ns of clocking at code 511 their difference moved by 3 uV from the operating point.
- Fix: the latch fix.

### Open: decision memory of 0.6 mV (tt) to 1.4 mV (ss) left
- Symptom: slicer_dac at tt reads codes 255/256/257 at -2.09/+0.58/+2.09 mV while the DAC's
  own operating point gives -1.48/-0.02/+1.48 mV; 383/384 read 189.3/192.4 mV against
  190.3/191.8. The bench's DNL (0.77 LSB at 255-256, 1.04 at 383-384) is this memory, not the
  ladder's (0.01 LSB from the operating points). At ss the bench reads 255/256/257 at
  +0.30/+1.40/-0.30 mV: not monotonic, the memory (about 1.4 mV) larger than the LSB (1.19 mV).
- Cause (likely): what is left of the latch's state-dependent charge on op/on (the set PMOS's
  overlap capacitance to q); a 400 fF reference capacitor did not change it.
- Fix (not done): drive the set PMOS from a second inverter stage, or measure the threshold
  with a fresh latch state each step (the bench reads the fourth decision of a DC input).

### T/H did not settle at ss
- Symptom: th_hold at ss read a held value 3.7 mV short of a 50 mV input after a 100 mV step
  (7%), against 0.4 mV at tt.
- Cause: 4-fin transmission gates: at 0.665 V and 105 C the NMOS has only about 0.2 V of
  gate drive at the 0.45 V common mode, and the track window is cut by the clock buffer's delay.
- Fix: 6-fin gates and a 2.5 fF hold capacitor (was 3 fF): 0.3 mV at ss in the same bench.

### Hold "droop" that was the bench
- Symptom: th_hold first read the held sample moving 5-7 mV (tt) and 23 mV (ss) toward the
  new input within 20 ps of the sampling edge, then flat; 14 mV at ss even with the slicers'
  clocks stopped, so neither kickback nor leakage.
- Cause: the bench stepped the input 10 ps after the nominal edge, while the clock buffers put
  the real edge 8 ps (tt) to 14 ps (ss) later: the switches were still on.
- Fix: the input steps mid-bit (31 ps after the edge), as data does, and the figures are read
  at 25 ps (decision) and 55 ps; the bench prints the buffer's delay.

### Open: threshold scale follows the input common mode
- Symptom: slicer_dac, LSB at input common modes 0.40 / 0.45 / 0.55 V: tt 2.29 / 1.51 / 0.64 mV,
  ss 1.75 / 1.19 / 0.55 mV; the range at 0.55 V is +-208 mV (tt) and +-179 mV (ss), short of
  +-300 mV.
- Cause: the threshold is the reference difference scaled by the ratio of the two pairs' gm;
  the reference common mode is fixed at 0.643*vdd while the input's moves, and near threshold
  the gm ratio moves steeply with the gap.
- Fix (not done): derive the reference common mode from the T/H output's (a replica divider
  off the CTLE's common mode), or hold the CTLE's output common mode at 0.643*vdd +-20 mV.

### Open: the slicers' kickback moves the held sample
- Symptom: th_hold, held 50 mV sample 25 ps after the edge: 0.4 mV off at tt, 0.8 mV at ss,
  3.9 mV (8%) at ff, toward zero; a further 1-3 mV by 55 ps.
- Cause: the three slicers' input pairs kick the 4-5 fF hold node as they regenerate; at ff
  they regenerate before 25 ps. A slicer near its threshold can resolve after the others have
  kicked.
- Fix (not done): a larger hold capacitor (input capacitance allows about 2 fF more), or
  isolate each slicer's input pair (a cross-coupled neutralising pair or a smaller input pair).
- In the lane at ff (design run of 2026-12-21: the CI's codes, the error slicers' outputs saved)
  the even T/H's sample of 157.3 mV at ck180's crossing was 146.4 mV 3 ps later and 147-148 mV
  until 10 ps; the error slicer at code 370 (138.1 mV static) read 0 on it and on every even
  sample, while its decisions reached the demux unchanged (0 of 156 differ). Behind the T/H with
  its three slicers and a DC input (bench clocks, ff, 0.526 V common mode, the CTLE's) the error
  threshold at the held value was 145.4 mV after a history of 0s and 140.7 mV after 1s (152.5 and
  147.7 mV at the input). The drop follows the signal (charge shared onto the input pairs' gates
  as their tails turn on), so it acts as a gain of about 0.93 on the held value at ff.
- Tried, by the held value's drop in the first 6 ps after the edge for a 155 mV input at ff
  (base 11.2 mV): a cross-coupled neutralising device on each side (gate on one input, drain and
  source on the other side's internal node) of 1, 2 and 3 fins made it 16.8, 21.9 and 26.3 mV,
  as the device's channel charge follows its own gate; a 4 fF and a 5 fF hold capacitor 9.4
  and 8.4 mV; 3-fin input and reference pairs 7.0 mV, but the threshold at code 370 moved above
  151 mV. None brings the error slicer within 15 mV of its static threshold in the lane; none
  is kept (error_slicer_lane_threshold).

### The lane's instant and thresholds came from the CTLE output, not the slicer inputs
- Symptom: the lane placed its instant and +-h1 thresholds from the pulse at the CTLE output
  (h1 6.5-9.6 mV), while the least-squares h1 at the slicer inputs in the lane was 22 mV (tt) and
  48 mV (ss) (LR-3).
- Cause: the T/H pair delays the pulse. The pulse at the slicer inputs (lane front end, T/H pair
  on bench clocks, six slicers; hold instant = the T/H clock's fall at the pins) is the CTLE
  output's pulse delayed by 8.0 ps at tt and 12.75 ps at ss (rms misfit 1.9 and 3.3 mV): the
  tracking time constant of switch and hold node. The CTLE's best instant, put on ck0's fall,
  samples the slicer-input pulse that much early, on the steep fall one UI later: there h1 is
  27.5 mV (tt) and 37.5 mV (ss). Of the added 18.0 / 31.1 mV, the delay makes 14.4 / 27.0 mV and
  the change of shape 3.6 / 4.0 mV.
- Fix: the lane (benches/lane.py, frontend()) takes its instant, h0, h1 and thresholds from the
  pulse at the slicer inputs, sampled at the T/Hs' own hold instants: with the 6-fin T/H,
  h(-1) 5.7, h0 159.7, h1 13.3 mV at tt; 7.7, 167.8, 13.9 mV at ss (4 launch shifts a UI,
  cursors interpolated by cubics). Figures: schematic, the lane's front-end decks, tt and ss,
  wires x1.

### What the T/H pair adds to h1: tracking bandwidth, not charge sharing
- Symptom: DR-10 and LR-10 expected the closing hold node to share charge with the opening one
  on the CTLE output (10-20% of the previous sample) and asked whether a gap between the T/H
  clocks is needed.
- Cause (found): at ss, the even T/H alone (the odd one held off, still loading the CTLE) gives
  the same pulse as the pair within 0.3 mV at h(-1), h0 and h1 (0.11 mV at h1): charge sharing
  between the two hold nodes adds about nothing. th_pair (50 ohm source, 48 bits) reads a
  one-sample memory term of 0.14% at tt and 2.4% at ss. What the T/H adds is its tracking lag (above) and a
  little low-pass loss: at the slicer inputs' own instant the eye left after the first tap is
  142.1 mV against 151.5 mV at the CTLE output (ss), 124.2 against 128.2 mV (tt).
  With each T/H on its own NMOS and PMOS bench clocks, a 10 ps gap between one closing and the
  other opening left the eye after the tap where it was (146.9 against 146.8 mV, ss; h1 13.8
  against 12.7 mV at the picked instants).
- Fix: the instant (above); no break-before-make clocks are needed against sharing, so ck0 and
  ck180 keep driving the T/Hs as they are. The tracking lag is cut with larger switches: 10 fins
  instead of 6 bring the lag to 6.0 ps (tt) and 9.75 ps (ss) and the added h1 at the CTLE's
  instant from 18.0 to 12.3 mV (tt) and 31.1 to 21.7 mV (ss), of which the change of shape from
  3.6 to 2.6 and 4.0 to 2.5 mV; at the slicer inputs' own instant the eye after the tap rises
  from 124.2 to 126.4 mV (tt) and 142.1 to 146.2 mV (ss), h0 from 159.7 to 161.3 and 167.8 to
  172.8 mV, h1 from 13.3 to 12.1 and 13.9 to 10.3 mV. 8 fins gave 144.8 and 12 fins 147.1 mV at
  ss: past 10 the gain is under 1 mV while the clock and input load keep growing. th_hold with
  10 fins: sample error at 25 ps 0.31 / 0.18 / 2.84 mV (tt / ss / ff; 0.41 / 0.77 / 3.86 with
  6), input capacitance while tracking 5.3 / 5.8 / 5.0 fF a side (4.7 / 5.2 / 4.2). A smaller
  hold capacitor was not taken: the slicers' kickback (below) asks for a larger one.
  With 10 fins, the even T/H alone again matched the pair: h1 0.34 mV and h0 0.78 mV apart at ss,
  0.11 and 0.63 mV at tt (h(-1) 1.6 mV apart at tt, at the first instants of its table).
  Runs: schematic, the lane's front-end decks (4 launch shifts a UI; the odd T/H held off with 8
  over 2 UI; T/H clocks of their own), tt and ss, wires x1; the design bench
  benches/dev/th_frontend.py holds these variants (doc/pulse_ss.png: its pulse plot at ss).
- Whole lane at tt after both fixes (lane bench, schematic): 0 errors in 127 bits, least-squares
  h(-1) 4.1, h0 154.3, h1 13.0 mV at the slicer inputs (22.1 mV h1 before) beside the front
  end's pulse 5.5, 161.4, 12.2 mV; inner eye 254.7 mV (238.7 before).
- Open: the T/H clock's edge. On clocks of their own (the same buffer driving only the T/H gates
  and 3 fF, so sharper edges than ck0 with three slicer tails), the T/H pair left 146.8 mV of eye
  after the tap against 142.1 mV on ck0/ck180 (6 fins, ss, no gap), and 151.2 mV with 10 fins
  (run with a 10 ps gap, which with 6 fins changed nothing; 146.2 mV on ck0/ck180; the CTLE
  output itself 151.6 mV); at tt 128.5 against 126.2 mV (10 fins; CTLE output 128.2 mV).
  Separate T/H clock drivers in phase with ck0 and ck180 (no gap) would
  take that; clkgen is not changed here.

### The slicer remembered its last decision through its SR latch (RY-4)
- Symptom: the trimmed offset at ss was 2-10 mV on seeds 1-6 where the trim itself nulled the chain,
  the same from both sides of the bisection on three seeds; the threshold measured through the
  decision stepped back 3 LSB at the mid code (slicer_dac_mid_code).
- Cause: the latch's PMOS pull-ups had their gates on op and on and their drains on q and qb, so the
  StrongARM's outputs carried a load that depended on the previous decision. Alone at ss, with
  stiff inputs and references, the slicer decided 0101... anywhere from -3.5 to +3.0 mV: each
  decision moved the next threshold about 3.5 mV the other way (tt about 4.5 mV wide, ff 3.5), and a
  one-vote trim could end anywhere in that band (design runs, *rx16 offset bench*).
- Fix: op and on drive only a matched inverter each; q is pulled down from opi and up through a
  second inverter from oni (qb the mirror), a 2/1-fin cross-coupled pair holds the state. Alone at
  ss it switches within 0.1 mV with no band; clk-to-q 32.7/30.6 ps at ss against 30.8/31.3.

### The threshold DAC's operating point on states that are no solution
- Symptom: the offset bench's DAC table (each seed's own ladder, one operating point of 4 to 41
  copies) gave codes up to millions of LSB from their bits' sum at ff and once 0.5 LSB at ss.
- Cause: ngspice's operating point stopped on a state where a leg switch's internal drain node sat
  at -17 to -26 kV (the external drain at 0.785 V above a 0.735 V supply, or a bit inverter's output
  at 0.05 V with its input at 0); the state stays put in a transient. Four fingers a switch and
  leaving out each leg's off switch did not stop it.
- Fix (bench): the table is the last point of a supply sweep from 0 V in 5 mV steps, each point
  solved from the one before; the superposition check (0.05 LSB) stays as the guard. The lane and
  the op bench start the slice from reset with the supply up: no such state has shown there (op
  failures 0 at every corner and crossing with the rebuilt cells), but an operating point there is
  not checked for it.

### The timing bench at ff stopped at 0.82 ns on the 24 kohm ladder
- Symptom: in the clean-clone run of 4e0b0ff (2026-12-23) the timing bench at ff as drawn stopped
  with the time step too small at 0.8195 ns ("trouble with node rstn"; 2 ps largest step, the
  supply ramped from 0 V over 100 ps, rstn released at 0.3 ns); ff with doubled wires and every
  other corner ran.
- Separated so far (design runs at ff): the former 200 kohm ladder with the rebuilt latch runs;
  the 24 kohm ladder stops at the same instant with 68/100-fin four-finger, 67/100-fin single or
  the former 8/12-fin leg switches, and with the former latch or a one-fin reset device. So the
  ladder's resistance, not its switches or the latch, brings it on.
- Fix (bench): a largest step of 1 ps (2 ps before): the ff run passes (design run, 226 CPU s against
  about 130), the step being what the stiffer references' first evaluations need, as in the offset
  bench; the timing bench at tt, ss and ff with and without doubled wires reran at 1 ps (below).

## dfe_sel and demux


One note a failure met while designing the unrolled first tap's select latches (dfe_sel) and the
1:8 demultiplexer (demux): symptom, cause, fix.

### The design bench's bit check passed with nothing checked

- Symptom: the first dfe_sel bench printed 0 errors in 308 checks; a copy with two expected bits
  flipped on purpose also printed 0.
- Cause: in an ngspice `.control` block `>` is output redirection, not a comparison:
  `let bit = v(de)[k] > vdd/2` tried to write a file and left `bit` undefined, so no `if` fired.
  The same slip made every transition-time figure span the whole period.
- Fix: compare with `gt`. The copy with two flipped bits now prints 2 mismatches, at the
  flipped bits; the real deck prints 0.

### Vectors lost after `linearize`

- Symptom: `RHS "vdd/2" invalid` errors after the check had started.
- Cause: `linearize` makes a new current plot; vectors made with `let` before it stay in the
  old plot.
- Fix: run the `meas` on the raw plot first, then `linearize`, then make every `let` vector
  that the check needs.

### Demux bench clocks at half their rate

- Symptom: about half the demux output bits were wrong, and the wrong bits were spread with no
  pattern.
- Cause: the bench wrote ck4 with a 500 ps period and ck2 with a 1000 ps period (two ck0
  periods taken for one UI pair), so the demux ran with the wrong clocks. The demux itself was
  not at fault.
- Fix: ck4 period 4 UI (250 ps), ck2 period 8 UI (500 ps); the expected words were already
  worked out for those rates.

### dfe_sel bench too slow to sweep

- Symptom: one 175-bit dfe_sel run took 11 minutes at the typical corner.
- Cause: every output was loaded with a whole demux (two instances, about 600 devices) and the
  time step was 0.5 ps.
- Fix: load each output with 2 fF (1 fF of wire, and the demux input and the other path's select
  gates, about 0.5 fF each) and use a 1 ps step: 48 s a run, short enough to sweep the slicer
  arrival time.

### dfe_sel errors at the slow corner from the bench's own clock drivers

- Symptom: at ss with doubled wires the dfe_sel bench failed at every slicer arrival time, the
  error-bit latches (no mux) as well as the data latches.
- Cause: the bench's clock drivers (nfin 2 then 6) into 14 fF of wire left ck0 and ck180 as
  triangles between 0.06 and 0.50 V at 0.665 V; the latches never fully opened or closed. The
  data drivers were also slow (40 ps edges), which made the slicer outputs arrive before the
  clock at the pins, a hold fault no real slicer can cause.
- Fix: bench clock drivers nfin 4 then 16 and data drivers nfin 2 then 4 (clkgen must deliver
  full-swing clocks with about 10 ps edges at the pins), and the slicer outputs placed 45 ps
  after the evaluation starts at the source, about 30 ps at the pins.

### Select loop too slow at ss with doubled wires

- Symptom: with clean bench clocks, dfe_sel still made 20 to 29 errors in 308 bits at ss with
  doubled wires, only on the data bits where the +h1 and -h1 slicers disagree (the error-bit
  latches, with no mux, were right). The latch clock-to-output was about 47 ps, and de settled
  up to 74 ps after ck0 rose.
- Cause: the loop that must close in one UI (62.5 ps) was latch output -> force AOI22 ->
  inverter -> select AOI22 -> transmission gate -> output inverter, and the output inverter
  also drove the 2 fF (4.8 fF at ss, wires doubled) output wire. Each decision settled later
  than the one before until the next latch closed first.
- Fix: the select mux takes the previous bit straight from the other latch's inner nodes (q
  and x = !q), with no gate between; force moved off the loop to the data side (with frc = 1
  both mux inputs carry fval ? dh : dl); the outputs de/do/ye/yo leave through their own
  two-inverter buffers, so no wire loads the loop.

### No operating point at -20 C (crossed corners; fixed in the benches)
- Symptom: at the crossings (doc/crossings.md) demux_tb found no operating point at ss, tt and
  ff with R, C +20%, all at -20 C, and dfe_sel_tb none at ss at -20 C ("Transient op failed,
  timestep too small", ngspice naming the bench clock driver's node r_ck0). The same decks
  converge at ss (105 C); the bench's clock driver alone converges at ss at -20 C.
- Cause: not found. Seen only with the block in the deck, and only cold; a suspect is the
  latches, which have no reset at the operating point, so a bistable loop can sit at its
  metastable point.
- Fix: none yet; the crossings table reruns them
  with `python3 benches/dev/crossings.py --block demux --block dfe_sel`.
- Rerun after the reset state (2026-12-21): demux_tb finds its operating point at every
  crossing but misses 146-150 of 288 bits: its expected words predate the retimed demux,
  whose words lie two bits (one ck0 period) apart from them; against the stream shifted two bits
  every bit compared matches at five crossings, and ss at -20 C misses 12 data bits in three
  words (cause not found). dfe_sel_tb
  still finds none at ss and -20 C: the bench ties rstn to its supply, so at its operating point
  both clocks are low, both latches pass and the select loop is closed; an op of the same deck
  with rstn = 0 converges after dynamic gmin stepping (1.2 CPU s), with rstn at the supply only
  after source stepping (5.5 CPU s), and the transient's own does not.
- Fix (2026-12-21): dfe_make.py writes dfe_sel_tb with rstn low at the operating point (clocks
  low, inputs at their first levels) and a 20 ps ramp to vdd at 0.1 ns, before the clocks start,
  as the lane releases it; and demux_tb's words from the demux's documented order, stepped edge by
  edge on the bench's clocks (q holds bits 8p - 14 to 8p - 7 at the ck2 rise that ck0's rise 4p
  launches, where the old words began at 8p - 16). The 12 bits that stayed wrong at ss at -20 C
  were the bench's divider delays (next note). Rerun (`python3 benches/dev/crossings.py --block dfe_sel --block demux`):
  both find their operating point at all six crossings and tt, with no bit wrong. Each operating
  point still came after ngspice's dynamic gmin stepping (none after source stepping), as the
  reset state page's open note says.

### demux_tb: 12 bits wrong at ss at -20 C from the bench's divider delays
- Symptom: with the retimed demux's words, demux_tb at ss at -20 C missed 12 data bits in three
  words (those read at 4207.5, 4707.5 and 8707.5 ps) and none of the error demux's; the other five
  crossings missed none.
- Cause: the bench, not the demux. Its ck4 and ck2 followed ck0 by 20 ps each at the source
  (17.8 and 19.9 ps at the pins), left from the first demux's delay sweep. The demux takes ck2
  into b through a mux that ck4 switches; its select c4p rose 34 ps after ck0 at the pin, 15.5 ps
  before b's master closed on k0d (49.5 ps after ck0), so at some rises that launch ck2 b kept its
  old 1 instead of taking ck2's 0, le stayed 0 for a word and q kept the previous word. clkgen
  gives ck4 64-72 ps after ck0 and ck2 34 ps after ck4 at ss at -20 C (timing bench, `python3
  benches/timing.py --corner ss_cold`, 2026-12-21: demux_phase hold slack 37.9 ps, 0 of 110 bits
  wrong).
- Fix: the bench's ck4 follows ck0 by 50 ps (clkgen's at tt) and ck2 follows ck4 by 30 ps
  (clkgen's 34 ps in the timing bench at ss -20 C), 80 ps after ck0 in all:
  at ss at -20 C c4p then changes 14.4 ps after k0d rises and 0 of 288 bits are wrong (design
  run, 2026-12-21). The demux needs ck4's edges to follow ck0's rise by more than about 35 ps
  there (k0d's 49.5 ps less the 16 ps from ck4 to c4p, an estimate from these runs): the
  interface page now says so.

### The bit checks printed 0 errors after a failed operating point
- Symptom: dfe_sel_tb at ss, -20 C printed dfe_errors = 0 and dfe_checked = 308, and demux_tb
  demux_errors = 0 of 288, though their transients never started.
- Cause: with no data each `let bit = v(...)[k] gt vdd/2` fails, `if bit ne 0` finds no
  mismatch, and the count of checked bits goes up anyway.
- Fix: the crossings script takes no figure from a run whose log holds an ngspice error (the
  check in tools/sim.py) and fails the row with its reason. The benches themselves still count
  a bit they could not read (dfe_sel_tb is generated by dfe_make.py; not changed here).

### A retimed demux timed clean but the lane found no operating point with it (LR-1, first attempt)
- Symptom: LR-1 stands: 29 errors in 127 bits in the ss lane (30 with the faster lane settings),
  every one the same path's previous bit, on samples far from their thresholds.
- Cause: stage 1 captured on ck4 and stage 2 on ck2, so each capture edge sat a divider's delay
  after ck0 (68.5 ps at tt in the lane, 80 ps at ss, 119-131 ps at ss with doubled wires), and
  that delay had to land inside the data's window.
- Attempt (not kept): a demux whose every capture is clocked by ck0 or ck180 (stage 0 and the
  first stage-1 flip-flops at the pins, the rest on local two-inverter copies, a 4-deep shift
  register on ck180, q loaded by ck0's pulse gated by an enable), with ck4 and ck2 only retimed
  on ck0 to pick the loading edge, and a timing bench of clkgen (from the bench's I pair),
  six slicers, dfe_sel and both demuxes that measures each capture's setup and hold slack less
  the flip-flop's own requirement. That bench gave at least 12.6 ps of slack on every capture at
  tt, ss and ff (worst: the retiming flip-flop's hold at ff) and 0 mismatched bits. It failed at
  ss with doubled wires: the retiming flip-flop that takes ck4 stuck at vdd and ck0 reached only
  0.63 V under the added clock pins. And the lane found no operating point with it at ss (four
  versions) and at tt (with the faster lane settings), where the first demux converges: at the
  operating point ck0 and ck180 sit at clkgen's trip point (LR-2), so every latch on them is half
  open, and the retimed demux has more of them. The timing bench itself started from a supply
  ramp for that reason.
- Fix: not done then. The retimed demux waited for a clock path whose operating point holds ck0
  and ck180 at the rails (LR-2), and the timing bench and its rows for it.
- Since: clkgen now holds ck0 = ck180 = 0 in reset, and a second retimed demux (below) holds no
  state there; its timing bench and rows are back (capture_*, demux_bits).

### The first demux had no operating point in the timing bench
- Symptom: the timing bench (clkgen from a bench sine, both T/Hs, the six slicers, dfe_sel and both
  demuxes) found no operating point at tt, ss or ss with doubled wires with the first demux
  ("trouble with node rstn"); without the demuxes an `op` of the same deck converged at tt.
- Cause: the first demux's static flip-flops have no reset; in reset ck4 = ck2 = 0 keeps every
  slave closed, each a loop that holds a state with nothing to set it.
- Fix: the retimed demux: every latch passes in reset (its gate's PMOS is on the other clock
  phase, both 0 in reset) with its keeper off, and its muxes then select their inputs.

### Retimed demux: local clock buffers too weak
- Symptom: at ss the local k0 and k180 swung 0.06-0.65 V as triangles, and the flip-flops on k180
  (a4h) stuck at vdd.
- Cause: a last stage of nfin 6 for 29 flip-flops (87 clock gates) and 4 fF of wire.
- Fix: four stages of nfin 1, 3, 8 and 20 (10 and 28 in the end, below): rail to rail at every
  corner; the pins still see one minimum inverter.

### Retimed demux: keepers left nodes between two off devices in reset
- Symptom: with four-transistor clocked keepers the tt bench's operating point ran for minutes
  and failed, and clkgen with the two demuxes alone ran 2.5 CPU minutes without converging; with
  each keeper an inverter behind a transmission gate the same clkgen-and-demux deck converged in
  about a minute.
- Cause: in reset every keeper is off, so the node between its two series clock devices hangs
  between two off devices, set by leakage alone: over a hundred such nodes in the two demuxes
  (the kit's model has no voltage limiting).
- Fix: keeper = a minimum inverter, always driven, behind a minimum transmission gate.

### Retimed demux: the load enables arrived half a period before their edge
- Symptom: at ss the q flip-flops kept their reset value; their inputs switched to the new word
  about 20 ps before the k0 rise that should take it, and the k180 flip-flop that takes le had a
  setup of -81 ps (its input settled a period late).
- Cause: le was taken on k180 and used at the next k0 rise, half a period on, through a minimum
  NOR driving eight mux gates: the enable had half a period less a clock-to-output, a NOR and an
  inverter.
- Fix: le straight from the NOR (k0 domain) a whole period before its k0 load edge, through two
  inverters (nfin 2, 3); lo is le taken on k180, a whole period before its k180 load edge. An
  enable that falls just after its edge changes no mux output, as q has just taken that value.

### Retimed demux: half a period less 40 ps of clock-to-output at ss with doubled wires
- Symptom: at ss with doubled wires the half-period steps had 9 ps of setup against 89 ps of
  hold; the q flip-flops about 0 ps (e3 through the load mux); the ck4 capture (a4) 3.6 ps; and
  q never loaded. At ff hold was 58 ps and more on the same steps.
- Cause: about 40 ps of clock-to-output there (minimum transmission gates, slow local clock
  edges) out of the 62.5 ps half period; the hold side had the rest.
- Fix: each master closes on k0d/k180d, two inverters after its slave opens on k0/k180, so every
  capture ends later by that much (setup gains, hold loses the same); nfin 2 input and slave
  gates and master inverter; local clocks 1-3-10-28 fins. At ss with doubled wires the worst
  capture then has 16.4 ps of setup (a4), at ff 14.8 ps of hold (b).

### Retimed demux: the enables' fall passed q's old value into a master still open
- Symptom: with the later masters, the q flip-flops on k180 had 8.6 ps of hold at ff.
- Cause: lo fell a clock-to-output and a NOR after the load edge, from flip-flops whose slaves
  open on the undelayed clock, and switched the mux back to q before q had changed, while the q
  master was still open on the later clock.
- Fix: the flip-flops behind the enables (b, a4d, bh, a4dh) run wholly on k0d/k180d, so an
  enable falls only after the q masters have closed (15.3 ps of hold at ff). a4, whose hold at ff
  fell to 10.2 ps with the later masters, takes ck4 two inverters (nfin 2) later (c4d).

### The timing bench measured setup at a node that had not followed
- Symptom: the q flip-flops above showed 40 ps of setup while they missed every load.
- Cause: setup was taken from the master's inner node's last crossing before the edge; when the
  input came too late the inner node crossed only in the next period, and the figure came from
  an older change.
- Fix: setup from the inner node's first crossing after the input's last change before the edge,
  negative when that is after the edge (rx16/timing.py, tested with a late change).

### Timing bench: no operating point with the supply up at time zero
- Symptom: with the retimed demux the bench's transient found no operating point at tt, ss, ss
  with doubled wires or ff; at ff none also without the demuxes, with frc = 1 and with rshunt
  1e10, pivtol 1e-20, ngspice naming dfe_sel's node xsel.xme.n2; without dfe_sel it converged.
- Cause: the slicers' SR latches and dfe_sel's select loop (both latches pass in reset, so the
  two AOI22s close a loop) hold states at the operating point; not found further.
- Fix (bench): the supply ramps from 0 V over the first 100 ps with rstn low, so the operating
  point is the unpowered one. The lane still starts from its operating point.

### Timing bench: the data slicers' thresholds had not settled at ss
- Symptom: the ss run stopped with the +h1 and -h1 slicers agreeing on every bit (+-60 mV bits
  against +-130 mV thresholds): dhe = dle = ee throughout, dfe_sel's select untested.
- Cause: from the supply ramp the threshold DAC settles with its own time constant (3.2 ns at
  ss, LR-9), longer than the run.
- Fix: bits of +-30 and +-300 mV against +-200 mV thresholds, and the bits dfe_sel must give
  worked out from the slicers' own decisions (rx16/timing.py, dfe_bits); the bench stops if the
  two data slicers disagree on fewer than 8 bits.

### Timing bench: ideal switches stopped the operating point
- Symptom: the bench's sample-and-hold of its levels on ngspice sw switches ended the operating
  point ("trouble with bsw-instance").
- Fix: a smooth switch, a B source of 1 mS while its clock is high, into 5 fF.

### Timing bench: a complete run refused at its last time point
- Symptom: at tt with clkgen's 4-fin first stage the bench stopped with "Timestep too small;
  time = 5.07e-09, timestep = 2.5e-24" (ngspice's exit code 0), its stop time; the same deck
  ending at 5.08 ns ran through 5.07 ns.
- Cause: the point at the stop time had been taken and written (the last row of the waves is at
  5.0700000000e-09); ngspice then tried one more step, which did not converge down to its
  smallest step (1e-11 of the 2 ps maximum), and reported that.
- Fix: the bench takes a collapse at its stop time, with the waves reaching it, as a finished run,
  and still refuses one at any earlier time or an abort that names none (check_end, tested).

### The ss lane found no operating point with the first retimed demux
- Symptom: with the retimed demux as first committed (captures on k0/k180, before the later
  masters) the tt lane ran (0 errors in 127 bits, 0 of 98 error bits, inner eye 263 mV,
  0.214 pJ/b, 1456 CPU s of transient) but only on its fourth solver setting (PULSE and PWL
  sources, rshunt 1e10, pivtol 1e-20); the ss lane found no operating point with any of the four
  ("Timestep too small; initial timepoint: trouble with node xch.xp.t2", 586 CPU s).
- Cause: not found. A suspect: in reset each demux latch passes through its PMOS alone (its
  NMOS gate is the other phase, 0 in reset), so a 0 arrives as about a threshold voltage and
  dozens of inverters sit near their switching point at the operating point.
- Fix: none aimed at it. With the final demux (later masters, nfin 2 gates, 28-fin local
  clocks) the ss lane found its operating point on the first setting (0 errors in 127 bits, 0 of
  103 error bits, inner eye 288 mV, 0.190 pJ/b, 783 CPU s) and the tt lane on the third (B
  sources, rshunt 1e10, pivtol 1e-20; 0 errors, 0 of 98, 262 mV, 0.230 pJ/b, 886 CPU s), both
  on the codes of the first runs. If it comes back: gate each transmission gate's NMOS with the
  inverse of its PMOS gate's phase (1 in reset), so every latch passes full levels in reset.

### dfeloop: the deck wrote no waveforms (a net named le)
- Symptom: the first run of the select-loop deck finished its transient at tt (97 CPU s) and
  wrote no dfeloop.dat; the log held "PPerror: syntax error in line segment" at the `wrdata`
  line, and ngspice exited normally.
- Cause: the even path's level net was `le`, an operator (less or equal) in ngspice's expression
  parser, so `v(le)` broke the line.
- Fix: nets lve and lvo. The post step fails on the missing file, so no figure was printed.

### dfeloop: clkgen's driver was not in the deck
- Symptom: "unknown subckt: xd0 a0 ck0 vdd vdd 0 clkgen_drv".
- Cause: a deck bench gets only the cells it instantiates by name; clkgen_drv is a helper inside
  clkgen's file.
- Fix: the deck carries a renamed copy (dfeloop_ckdrv) written from cells/clkgen.sp, and a test
  holds the copy equal to clkgen's driver.

### dfeloop: the first slack definition found no crossing on a loop bit
- Symptom: the post step stopped at bit 5 of the tt run: "the select AOI22's output did not
  cross after the select moved".
- Cause: on a bit whose slicers disagree and whose select moved but whose own latch keeps its
  value (bit n = bit n-2), the AOI22's output starts and ends at !bit n. There the odd slicer's
  output (13 ps after its edge) and the select (15.6 ps) arrived 2.6 ps apart and left a hazard
  that did not reach vdd/2: no arrival to time.
- Fix: the bits that set the figure are those whose latch also changes (bit n differs from bit
  n-2): the AOI22's output then holds bit n until the select moves and must cross after it. The
  other bits are still checked for a wrong decision. The pattern carries pairs (1100 1100) so
  each path has several such bits.
- Then three of those bits had no crossing either: the AOI22 answers to the other latch's
  storage node x (= !q), which crosses 7 ps before q, and its output crossed 0.1 ps before q.
  The select's settling is now the first of x and q to cross.

## Clock path (pi, clkgen)


One note a failure: symptom, cause, fix. Figures at tt unless stated.

### clkgen stopped under mismatch (LR-5, RY-1, RZ-1; mended)
- Symptom: with 15 mV of delvtrand on every device of pi, clkgen and both T/Hs at ss, 20 of 32
  seeds gave no sampling instant, 17 of them with ck0 or ck180 stopped; the 12 that ran spread
  -12.1 to +11.8 ps of spacing error against 2.5 ps (pi bench, part skew, design run of
  2026-12-21). Seed 1 with mismatch on clkgen alone stopped ck0; on pi and the T/Hs alone both
  clocks ran.
- Cause: the interpolator's output is +-39 mV differential at ss, and each of clkgen's
  single-ended input chains takes about 40 mV peak to peak through its coupling capacitor; the
  self-biased first stage cancels only its own trip point, and the offsets of the DC-coupled
  stages behind it are of that order.
- Fix: every stage ahead of the decision AC-coupled and self-biased at its own trip point, the
  first saturating stage biased from the chain's own clock, built to a per-seed budget
  (*rx16 interpolator benches*, the clock path under mismatch). No seed stops.

### clkgen's linear stages gave no gain at ss
- Symptom: a chain of four AC-coupled self-biased stages (lvt, 4 fins, 10 kohm, 20 fF) carried
  the interpolator's 40 mV peak to peak at ss to 67 mV, and the driver after it stopped (design
  run, nominal devices).
- Cause: at ss the lvt inverter at its trip point runs about 15 uA, and the 10 kohm feedback
  loads its output as much as its own conductance: an AC run of a chain of such stages gave 0.99
  a stage at 8 GHz (1.2 with slvt, 2.0 with slvt and 20 kohm, 3.1 with 8 slvt fins and 20 kohm).
- Fix: 8-fin slvt stages with 20 kohm: 120, 350 and 600 mV peak to peak after one, two and three
  stages at ss.

### clkgen's saturating stage rested at its trip point in reset
- Symptom: with its input biased from the chain's clock through 8 kohm, the saturating stage's
  input sat at 331 mV at ss in reset and its output at 357 mV: a gain stage at its trip point,
  against the reset state (design run).
- Cause: the 1-fin reset pull-up on its input fought the 8 kohm to the clock, which is low in
  reset.
- Fix: a 4-fin pull-up: 0.47-0.58 V on the input, the output within 50 mV of ground at ss, tt and
  ff; op bench 0 failures at the three corners and six crossings.

### The ff timing deck stopped at a clock edge
- Symptom: "Timestep too small" at 4.07 ns at ff (ngspice named rstn, which is constant then),
  at a crossing of ck0 and ck180, with the driver's first stage in slvt (18/12 fins) and its last
  at 35/28.
- Cause: not found; the same deck ran with that first stage in lvt, with the last stage at
  25/20, and with a 1.5 ps maximum step.
- Fix: the first driver stage in lvt (the loop through the saturating stage holds the clock's
  mean, so its trip point need not match that stage's). The timing bench then ran at tt, ss, ff
  and each with doubled wires.

### clkgen's slower start after reset
- Symptom: at ss ck0's duty read 34-43% over the first nanosecond after reset and its fall was
  7 ps off its settled phase at 0.8 ns, within 0.1 ps only from 2.0 ns (1.5 ns at tt, 1.0 at ff);
  the model's aperture run (ramp from 0.95 ns) stopped ("the held values do not follow the ramp
  within 0.3 mV").
- Cause: the AC-coupled stages recover from their reset levels one after another: each stage's
  output swinging from its rail to its trip point kicks the next stage's input through its
  coupling capacitor, and that input recovers through 20 kohm.
- Fix: the second stage is reset the other way, so the kick moves its input towards its trip
  point; the model's code table and aperture run read ck0 from 2.2 ns and the pi benches start
  1 ns later. The lane's first PRBS bits reach the T/Hs at about 2.4 ns.

### The timing bench's samples off their phase
- Symptom: "a bench sample lies 10.4 ps from its level's ramp" at ff with the new clkgen.
- Cause: the chain's delay put ck0's edges 32-47 ps earlier (mod one period) than the bench's
  nominal phase at ss, tt and ff.
- Fix: the bench's T_FIRST 0.67 -> 0.63 ns; the samples then lie 43-57 ps from the ramps.

### The code ramp read faster than the chain settles (pistep, RX-2)
- Symptom: on a 4 GHz bench register clock the ramp read steps of 2.08-3.62 codes at ss (18)
  and one of 2.07 at tt, where the settled 1 GHz sweep of the pi bench steps at most 1.39 codes.
- Cause: clkgen's self-biased, AC-coupled input follows the interpolator's output with about
  0.3 ns at ss, so a code's two ck0 periods at 4 GHz are read before the chain has settled.
- Fix: the ramp runs at 2 GHz (four periods a code): tt 0, ss one step of 2.001 codes (pending
  pi_step_glitches); the slice's own 1 GHz ckr showed no glitch at any carry and corner.

### The interpolator's code register passed through wrong codes at a carry (RX-4, DR-3)
- Symptom: with the binary code registered and decoded behind the register, a pi-alone deck at ss
  stepped one code a 1 GHz register cycle up and down through every quadrant carry showed, at
  31 -> 32 and 95 -> 96, 26 tail gates crossing vbn/2 twice in one register cycle, and a held tail
  gate moving 419 mV (the decode passed through code 0); 32 -> 31, 63 -> 64 and 96 -> 95 moved held
  tail gates by 91-131 mV. Walked under unbounded gate delays, 128 of the 256 +-1 steps of that
  decode move a net that should hold, or one twice (tests/cases/pi_binary_decode.gates).
- Cause: several stored bits change at a carry, and a static decode behind them passes through
  the codes of every order in which they switch.
- Fix: the pins are turned into Gray code ahead of the register, so a +-1 step changes one
  stored bit; behind it only static gates, each cell gate with its consensus term; tools/gen_pi.py
  writes the cell from the gate list that its check walks through every order of switching, for
  every step both ways (3,928 states, none moving a held net or a net twice). The same deck on the
  new cell: all 64 steps clean at tt, ss and ff, held tail gates within 2.0-3.4 mV, the last tail
  switching 103-178 ps after the clock edge (227 ps before at ss). 108 more FinFETs (888); the
  static code deck costs 7-21% more a simulated ns; ck0's phase at seven codes within 0.2 deg of
  the old cell's at tt, and 0.5 deg at ss read at 2.8 ns; the tt lane unchanged (0 of 127, eye
  235.18 against 235.27 mV). The operating point at ss -20 C takes 2,233 Newton iterations for the
  interpolator alone against 636 (found unaided; 24 stack nodes of the new gates rest on leakage in
  reset, 45 at the worst code). Design runs of 2026-12-21.

### ck0 and ck4 short of the rails at ss with doubled wires
- Symptom: in the capture timing bench at ss with doubled wires ck0 swung 0.011-0.642 V of
  0.665 V and ck4 0.033-0.620 V as slow ramps; the demux's flip-flop that takes ck4 missed its
  k0 edge (ck4 buffered crossed 17 ps before it, about 170 ps after the ck0 rise that launched it).
- Cause: the 16/14-fin ck0 and ck180 drivers and the 3-fin ck4 and ck2 drivers against the
  lane's wires doubled (12 and 8 fF) and the T/Hs' and slicers' clock gates.
- Fix: ck0 and ck180 last stage 24/21 fins (first stage 5 P, 10 + 10 N), ck4 and ck2 6 fins.

### PI tails in triode, a third of the current
- Symptom: PI output swing 0.12 V where 0.38 V was planned; supply 0.47 mA for 1.28 mA of tails.
- Cause: one shared lvt pair of 16 fins needed 0.56 V of Vgs for 1.28 mA; from a 0.6 V gate
  that left 0.04 V across the tails.
- Fix: 20 uA units (0.64 mA in all), slvt input devices, input common mode raised to 0.55 V.

### Series switches cannot steer the tails
- Symptom: (sizing) an lvt switch conducts about 9 uA a fin at 50 mV; steering 0.64-1.28 mA
  through series switches at 0.7 V would need hundreds of fins.
- Cause: 0.7 V supply, no headroom for a switch between tail and pair.
- Fix: each unit tail is steered by its gate (vbn or vss), from gate drivers supplied by vbn;
  the pair signs are set by transmission-gate muxes on the pair inputs, not in the current path.

### Tail gates settled in 200 ps
- Symptom: the ck0 fall moved by 1-4 ps between the first and second period after a code step.
- Cause: the vbn-supplied gate drivers were lvt PMOS with |Vgs| = vbn = 0.4 V, two in series.
- Fix: slvt PMOS of 2 fins in the drivers.

### Phase jumped in the middle of each quadrant (INL 34 deg)
- Symptom: 8-code steps of 12, 10, 5, 3 ps in a quadrant where 7.8 ps each is ideal.
- Cause: the pairs switched fully on 20 ps input edges, so their currents were square waves;
  a weighted sum of squares keeps the edge of the larger one until the weights cross.
- Fix: a low-pass at each pair input (mux resistance and 30 fF, about 25 ps), 3 kohm source
  degeneration in each unit pair, and a 20 ps output pole: the pairs see and sum near-sines.

### clkgen held its output at a 60 mV input
- Symptom: ck0 stuck high when the PI's linearised output fell to 80 mV differential.
- Cause: the cross-coupled pair sat right after the first gain stage and latched.
- Fix: a third inverter stage before the cross-coupled pair; clkgen toggles at 60 mV a side.

### Operating point of the chain failed (NaN at vbn)
- Symptom: "Transient op failed, timestep too small" with PI and clkgen together; a plain `op`
  of the same deck converged after gmin stepping.
- Cause: every clkgen stage sits at its trip point at the operating point (self-biased input),
  which put the cross-coupled pair at its metastable point; the transient's first Newton
  attempt diverged.
- Fix: cross-coupled pair removed (the two identical chains keep the edges complementary), and
  the benches run `op` before `tran`, which then starts from that solution.

### ck0 duty 46%
- Symptom: ck0 and ck180 high 46% of the period with equal P and N fins in the last stage.
- Cause: the lvt PMOS is weaker than the NMOS at 0.7 V.
- Fix: 16 P fins against 14 N in the 30 fF driver: 49.7% from a sine input (about 1.4% a fin).

### A code jump of 8 dropped a ck0 edge
- Symptom: in the every-8th-code table run, a slot with no ck0 fall at codes 40 and 64.
- Cause: the bench jumped 8 codes in one step, moving 8 cells (and once a sign with weight 8),
  which the thermometer design never does in the lane (one code a step).
- Fix: the table bench passes through c - 1 before each multiple of 32; glitch slots are
  counted and left out of the INL instead of aborting the run.

### Open: code steps at carries disturb the phase for 100-250 ps (not fixed)
- Symptom: in the 128-code table (tt) the codes at multiples of 8 read 3-25 ps off their
  neighbours 130-255 ps after registration (INL 47 deg with them, 11 deg without); in the
  running bench the step 31 -> 32 moved ck0 by 0.95 ps as intended but left one 27 ps high pulse
  190 ps later; the output common mode stepped by 47 mV 90 ps after the ckr edge.
- Cause (as far as seen): at a carry most decode inputs change at once, cells glitch between A
  and B (and through both off), the total tail current and the output common mode move, and
  clkgen's two single-ended self-biased chains have no common-mode rejection, so a common-mode
  move becomes phase; its 0.2 ns coupling time constant stretches it.
- Fix (to do): a differential first stage in clkgen (a CML pair with resistor loads ahead of
  the self-biased inverters), and a glitch-free decode (register the thermometer outputs, or
  drive the two tails of a cell from one node with make-before-break).

### Open: the clock-path decks find no operating point at most crossings
- Symptom: pi_table --step 16 (bias, pi and clkgen) stopped at its operating point at ss and
  -20 C, tt and -20 C, ff with R, C +20% (-20 C) and ff at 0.665 V and 105 C ("Transient op
  failed, timestep too small", ngspice naming iref), after 6-8 CPU minutes of gmin and source
  stepping, with the deck's .nodeset on iref and vbn. clk_check (the same chain with its reset
  released at 0.5 ns) stopped the same way at five of the six crossings and ran at tt and
  -20 C (ck0 duty 51.35%). Where it ran (tt, 105 C: 53 deg and one
  glitch slot; ss with R, C -20%: 72 deg and three) the eight carry codes read as at tt (41 deg,
  two glitch slots): the open note above.
- Cause: not found. bias alone converges at every crossing (0.36-0.43 V at vbn), and bias with
  pi alone (clkgen left out, op only) fails the same way at ss and -20 C, so the interpolator
  is the suspect: its code register has no reset (listed in signoff/pending), and its gate
  drivers are supplied from vbn.
- Fix: none yet; `python3 benches/dev/crossings.py --block pi --block clkgen` reruns the rows.
- Rerun with the stack-node holders in the decode and register (2026-12-21, `--block pi`):
  pi_table finds its operating point at all six crossings, each after dynamic gmin stepping, and
  reads 33.7-86.7 deg over the eight carry codes with 2-4 glitch slots: the open carry note above.

### The clock path's operating point (LR-2), first attempt: a reset and a DC-coupled input
- Symptom: clkgen alone (CML inputs at DC, rstn = 0) has no operating point at ff -20 C, ff 60 C
  and tt -20 C; the ff lane and code table stop there; the lane needs `.ic` on the
  interpolator's code register, which has no reset.
- Cause, as far as found (design runs, schematic): (1) behind its coupling capacitor the input
  cannot set clkgen at DC, so each chain's self-biased first inverter and the two after it sit at
  their trip points, three stages at their highest gain in cascade, and ck0/ck180 with them;
  (2) reset NANDs with rstn on the lower NMOS leave a node held only by subthreshold currents,
  most abrupt cold; (3) with the interpolator's 128 unit pairs attached, gmin stepping fails where
  one unit's four devices pass, whatever the off tails, the bias or the input levels.
- Attempt (not kept): an asynchronous reset on the register (rstn after ckr, code 0, rstn on the
  upper NMOS of each reset NAND), a DC-coupled slvt CML pair (resistor loads and tail) ahead of
  the CMOS stages, a cross-coupled pair off in reset, and a 32/28-fin output stage (ck0 only
  reached 0.04-0.57 V at ss with the 16/14 one). clkgen alone then gave ck0 duty 49.1-51.7% and
  ck180's fall 62.43 ps after ck0's at every corner and crossing. But bias + pi + clkgen still
  needed source stepping, converged at tt, tt 105 C, ss, ff 105 C 0.665 V and the two R, C
  crossings (op only) and failed at ff, ss -20 C, tt -20 C and ff 60 C, and the transient's own
  operating point failed at tt; the whole lane then failed at tt too, where today's converges.
  rshunt 1e9-1e12, pivtol 1e-20, more gmin and source steps, KLU and the transient operating
  point (optran) did not get it through.
- Fix: not done then; the second attempt below found the cause in clkgen and kept a reset.

### The clock path's operating point (LR-2): a reset clock state (second attempt, kept)
- Symptom: clkgen alone (CML inputs at DC, rstn = 0, op only) found no operating point at tt 25 C,
  tt and ff -20 C and ff 60 C; bias + pi + clkgen (the code table's deck) none at tt, ss -20 C,
  tt -20 C and ff 105 C 0.665 V without the `.ic` and `.nodeset`, and with the `.ic` none at ff.
  Where it fails, the last Newton iterate is NaN at every node, the supply included: one device
  evaluation gives NaN and the linear solve spreads it; in a transient the same shows as a time
  step cut to 6e-24 s, after which no smaller step recovers.
- Cause found in clkgen (design runs, schematic): the self-biased first stage rests at its trip
  point, so the second and third stages and both stages of each clock driver rest at theirs too:
  five inverters at their highest gain in cascade, a solution that any added conductance (gmin
  stepping, rshunt 1 Mohm) throws to a rail. The chain alone and the dividers alone (clock from a
  DC source) each converged; together they failed, also with the dividers' clock taken from a
  source, so it is the deck's conditioning, not only half-open divider latches. The kit's FinFET
  model (OSDI) has no voltage limiting, so an overshooting Newton step gives NaN.
- Fix: each clock driver's first stage is a NAND with rstn (ck0 = ck180 = 0 in reset; the
  self-biased stage and the two after it still rest at their trip points), the interpolator's
  register has an asynchronous reset to code 0 (pi_dffr, rstn after ckr), and the lane and its
  code table set no `.ic` or `.nodeset`. clkgen alone then converges at tt 25, -20 and 60 C, ff
  -20 and 60 C, ss -20 and 25 C, and the code table's deck at tt, ss and ff, not at ss or tt at
  -20 C (a 1 Mohm path on every interpolator tail did not help). A first cut gated the second
  gain stage instead (4 + 4 fins in series): its trip point sat 15-18 mV below the self-biased
  stage's, and at ss, where the first stage swings about +-20 mV at code 31, ck0 stuck high after
  reset; gated on the driver's full-swing input it adds no offset.
- With the old demux this was not enough: the whole lane converged at tt only (third solver
  setting) and neither at ss nor at ff; with the old clkgen and the register reset the lane
  failed at ss and the code table at tt and ff. Bisected at ff (op only): without dfe_sel and the
  demuxes the lane converges, with the slicers too; with dfe_sel, with or without the demuxes, it
  does not, nor with frc = 1 held in reset. dfe_sel alone with both clocks low fails at ff when
  one path's decisions invert (dh = 0, dl = 1) and the other's do not: both select latches pass,
  so the select loop is a ring with no stable state; with frc = 1 it converges alone. With the
  retimed demux, which holds no state in reset (above), the ss lane converged on its first
  setting and the tt lane on its third (design runs on codes of earlier runs).
- Still open: the ff lane and the cold crossings. A reset state for dfe_sel's select latches in
  which the loop holds nothing is the next step (LR-2, lane_ff_operating_point).
- Also kept: the lane retries its solver settings when the time step collapses in mid-run as
  well as at the operating point (a tt lane of the attempt stopped at 4.08 ns), with Gear
  integration last: it ran a clkgen deck through the time point where the trapezoidal rule stopped.

### The fast-corner lane's operating point (LR-2): third attempt, not kept
- Symptom: the ff lane (-20 C) finds no operating point with plain Newton, gmin or source
  stepping, whichever solver setting; with dfe_sel and both demuxes taken out it converges.
- Found (design runs, schematic, op only at ff): with the digital blocks out, the six slicers'
  output latches rest at their metastable point (q = qb = 0.359 V at 0.735 V): in reset the
  StrongARM outputs are precharged, all four latch drivers are off and only the symmetric keeper
  holds q, so the operating point is the symmetric one, and every gate behind it sits near its
  trip point.
- Tried, none kept:
  - an asymmetric keeper (lvt on q's pull-down and qb's pull-up, rvt elsewhere) gives q = 0 at
    the operating point of the reduced deck, but the whole lane still fails, with dfe_sel alone
    or with the demuxes alone put back; also at tt (plain sources, no options), where the CI lane
    converges only on its second setting;
  - ck0 and ck180 from ideal DC sources instead of clkgen, both low or complementary: fails;
  - ngspice's node damping option: fails;
  - ngspice's transient operating point with a 1 ns supply ramp converges at ff in 36 s (3 ns)
    and 162 s (12 ns, the slicers' DAC references settled to 0.1 mV), but its end state is not the
    lane's DC state: the channel's 100 nF coupling capacitor and its 1 ns line do not settle in
    it (pads at 2 mV against the termination's 0.45 V, the CTLE cut off), so a transient started
    from it is not the lane at its operating point.
- These were op-only decks at first; an `op` alone and a transient's operating point differ here
  (see the peaking-code note), so the skewed keeper, frc = 1 and latches passing through both
  devices in reset (an inverted copy of the other clock on each NMOS gate) were rerun as the
  transient's operating point of the ff lane: each still fails.
- Not fixed; the ff lane stays listed (lane_ff_operating_point). Three attempts are now recorded
  (this one and the two above). What is left: finding which device evaluation first gives NaN
  (the kit's model has no voltage limiting), and an operating point that does not hang on the
  codes the lane is given (the tt lane fails with the codes of the corrected peaking pick).

### The lane's operating point: fourth attempt, the unpowered start (not kept)
- Tried (design runs, codes of the clean-clone CI lanes): the lane deck started unpowered, as the
  timing bench does: supply and reference current ramped from 0 V in 0.1 ns, the bench
  transmitter at rx_term's common mode and ramped with them (so the 100 nF coupling holds 0 V
  throughout), the bench clock and rstn held for an 8 ns pre-roll, everything else as before.
- Seen: the operating point is found at once at tt, ff and tt with doubled wires (no gmin or source
  stepping), and the tt transient, 19.5 ns long, cost 712 CPU s, no more than the powered lane.
  But the clock did not run: vbn, the tails' bias, was at 0.11 V at the end of the pre-roll and
  0.20 V 6 ns later (0.40 V in use), so the interpolator's outputs sat at the supply and ck0 stayed
  still until 13.6 ns; the demux then gave too few words (tt, tt with doubled wires). At ff every
  solver setting stopped at 10.2 ns with its time step collapsed.
- Cause: the bench's 20 uA reference charges the bias filter (1 pF) and the CTLE's and the
  interpolator's tail gates, about 1.4 pF in all, from 0 V: some 30 ns to come up. The slicers' DAC
  references (2.2 ns a time constant at tt, 3.2 ns at ss) would have needed 8 ns on their own.
- Not kept: a pre-roll long enough for the bias doubles the lane's transient. The bench
  transmitter keeps its common-mode and ramp options (tested), unused by the lane.

### The lane's operating point: fifth attempt, a reset state with one DC solution (kept)
- Symptom: the ff lane, and the tt and ff lanes with doubled wires, found no operating point with
  any of the bench's four solver settings; the tt lane needed its second (RV-1).
- Found (design runs, schematic, one-step transients as the lane starts, at ff unless stated):
  - Each leaf block alone in reset finds its operating point (benches/op.py), the lane does not;
    with blocks taken out of the lane the failure moved from deck to deck with the codes and the
    analysis step, so no single block was the cause.
  - ngspice's plain Newton from its all-zero start gives NaN within a few iterations (at txp, the
    bench transmitter's output, in a lane run with `set ngdebug`) on this kit's model, which has
    no voltage limiting: a lone AOI22 or a dfe_sel latch already needs ngspice's gmin stepping. So
    the one solver setting is ngspice's own, plain Newton then its gmin and source stepping, with
    no option; what a design can change is whether that stepping gets through.
  - ngspice's dynamic gmin stepping stalls where gmin passes about 1e-5 S: there the minimum-size
    logic (30 uA a fin) comes out of the collapsed state all at once, and a loop that a reset
    holds only weakly folds. clkgen alone stalled at 5.05e-6 S with its dividers at mid-rail
    (q4b 0.34 V at tt): their reset pull-up was one fin in the flip-flop's NAND. With three fins
    clkgen alone converged by dynamic gmin stepping in 0.5 CPU s (source stepping, 4 s, before),
    and the whole ff lane then found its operating point by dynamic gmin stepping (2,224
    iterations), as did ss and ff with doubled wires; tt needed source stepping.
  - dfe_sel alone (all inputs 0, clocks low) failed gmin stepping with its data forced through frc
    in reset (both mux inputs equal, the select loop still a ring while Newton moved); with each
    latch's x held high by rstn (1-fin PMOS) it completed.
  - clkgen's self-biased node: a 1-fin reset PMOS held a at only 0.43-0.48 V against Rf (y 0.18-0.23
    V); 3 fins hold a at 0.55-0.63 V and y at 0.16-0.19 V, and the stages after at the rails.
- Fix (kept): the reset state of the architecture. rstn sets every slicer's output latch (qb = 1,
  q = 0 through the keeper), holds each dfe_sel latch at 0 (x = 1), holds clkgen's self-biased
  node high, and every reset NAND (interpolator register, clkgen's dividers and drivers) holds its
  stack node at vdd with a 3-fin reset pull-up on its output. The lane, its code table and the
  model's aperture run have no retry list: a failed operating point fails the bench. The reset
  devices cost at most 0.42 ps of select-loop slack and nothing measurable of the slicer's
  clock-to-output (*rx16 reset state*, "What the reset devices cost in speed").
- Then the transient stopped instead, at ff 0.69 ns and at tt 1.22 ns into the run, its step cut
  to 4e-24 s: always at a slicer evaluation edge (the failing times of the variants lay whole
  multiples of 62.5 ps apart), and with only the front end, the clock path and the six slicers in
  the deck it stopped at their first evaluation. Once one Newton guess gives NaN the run never
  recovers, however small the step. Neither rshunt 1e10, pivtol 1e-20, Gear integration, the
  channel's delay line taken out nor a holder on the demux's NOR stack node changed the stop (the
  last is kept: that node had been pumped 0.11 V above vdd). A maximum step of 2 ps (3 before)
  carried the ff deck past 1.5 ns, as did 1 ps; the lane now runs at 2 ps.
- Left: the static decode of the interpolator (24 stack nodes of its NAND3s, 8 more of NAND2 and
  NOR2 gates) and the demux's masters (28 nodes passed a 0 by a PMOS alone) still rest on leakage
  in reset (a by-hand node check on the leaf operating points at ff); the op bench's CPU seconds
  (pending op_cpu).

### The clock's late start after reset at ss with doubled wires (fixed)
- Symptom (clean-clone CI of 2026-12-21, lane at ss with doubled wires): 6 errors in 127 bits and
  an inner eye of -214.9 mV; ck0 first rose at 1.32 ns, 1.0 ns after rstn rose, and ck0 and
  ck180 skipped edges until about 3 ns, so three early PRBS samples were taken on the wrong bit.
  The other five lanes of that run started in time.
- Found (design runs, ss with doubled wires: bias, interpolator fixed at code 84, clkgen with the
  lane's clock loads and both T/Hs, rstn released at 0.3 ns): ck0 ran regularly only from 2.87 ns
  with the 3-fin hold on clkgen's self-biased node, 1.87 ns with a 1-fin hold and 1.73 ns with
  none, while the PRBS bits reach the T/Hs from about 2.4 ns. The 3-fin hold had been taken for
  the operating point's margin (a at 0.55-0.63 V against 0.43 V with one fin, 2-fin stage).
- Cause: the hold drives a far from its trip point against Rf, and the 2-fin self-biased stage
  then took over 2 ns to bring it back and regenerate on the interpolator's swing.
- Fix (kept): the hold back to 1 fin, on the self-biased stage of 4 fins a side that the duty
  re-balance brought (below). In the same reproduction ck0 then runs regularly from 1.37 ns
  (1.62 ns with 3 fins); in reset a rests at 0.38-0.49 V and y at 0.06-0.24 V with the stages
  after at the rails, and the op bench found every operating point at tt, ss, ff and the six
  crossings (0 failures, design runs of `benches/op.py`, 2026-12-21). The lane at ss with doubled
  wires then gave 0 errors in 127 bits and an inner eye of 290.3 mV (design run, 2026-12-21).

### clkgen's duty off 50% with the gated, larger drivers (RV-4)
- Symptom: ck0 and ck180 high 52.60 % at tt, 52.06 % at ss, 52.24 % at ff and 50.95 % at ss with
  doubled wires in the timing bench (worst cycle after the reset; ck180's fall 62.29-62.35 ps
  after ck0's), 52.4 and 54.7 % in the CI lanes at tt and ss, 46.2-54.6 % in clk_check at the
  crossings.
- Cause, in two parts (design runs of clkgen on the bench sine with the lane's clock loads):
  (1) the gated first driver stage (5 P against 10 + 10 N) trips low on the third stage's
  edges, so ck0 rises early and falls late, and the last stage's 24/21 left 1.1 % of load
  dependence between ss and ss with doubled wires; (2) re-balancing the drivers alone (7 P,
  27/19: 49.7-51.5 % at the corners and five crossings) left ss with R and C -20 % at 40.1 %:
  there the self-bias resistor (8 kohm) fed the input forward onto the first stage's output
  strongly enough to cancel the 2-fin stage's 8 GHz gain (56 mV out of 235 mV in, 170 mV at ss),
  the chain stopped regenerating and the later stages' offsets reached ck0. R -20 % alone did
  it, C -20 % alone did not.
- Second attempt (147fbda, not kept): the resistor at 20 kohm, gated stage 7 P against 9 + 10 N,
  last stage 25/20: the timing bench gave 49.43-50.46 % at the corners and crossings, but the
  doubled 0.4 ns self-bias time constant stretched every common-mode step from the interpolator:
  clk_check at ss with R and C -20 % read 57.5 % on the cycles after the register takes its first
  code, and a 50 mV step at tt took ck0 to 42.7 % and six cycles to recover (three with the kept
  first stage).
- Fix (kept): the first stage at 4 fins a side with the 10 kohm resistor (gain 2 at tt, 96 % of
  the swing at its gate, settled within four cycles of reset), the gated stage 7 P against 9 + 10
  N (the reset device Nnr kept at 10), the last stage 25/20 (rail to rail at ss with doubled
  wires). The timing bench then gave 50.43, 50.46, 50.18 and 50.12 % at tt, ss, ff and ss with
  doubled wires and 49.72-50.68 % at the six crossings, ck180's fall 62.28-62.36 ps after ck0's;
  clk_check 50.65-50.95 % at the two hot crossings and 49.78 % at ss with R and C -20 %, and still
  no operating point at the cold crossings and at ff with R and C +20 % (the interpolator's deck:
  crossings_no_op) (design runs of 2026-12-21, *Crossed corners*); no capture's worst slack fell
  (worst 16.26 ps, ff).

## Channel and bench transmitter

### A short ladder with the matched-line split misses the target at mid frequencies
- Symptom: with Rdc, the skin chain (R ~ sqrt(f)) and the dielectric chain (G ~ f) set by the
  matched-line formula loss = 8.686 (R/2Z0 + G Z0/2) and only three scale factors fitted, the
  24-section ladder read 3.8 dB at 1 GHz against 3.3 dB, 0.09 dB at 10 MHz against 0.46 dB,
  0.9 dB off at 16 GHz, and the fit drove Rdc to zero.
- Cause: the ladder keeps only 120 ps of the line's delay (the rest is the lossless T line), so
  its wL is only a few times R below a few GHz; the low-loss formula no longer holds and the split
  between conductor and dielectric loss moves.
- Fix: start from the formula, then fit Rdc and every skin and dielectric branch on its own
  (non-negative) to the target in dB. Largest error over 10 MHz..16 GHz: 0.04 dB.

### A lossless ladder is not a clean known answer for the inverse FFT
- Symptom: the known-answer test of the pulse response (no loss: the far end is the source / 2)
  read 0.62 for 0.5 with 1 ps edges, 0.55 with 20 ps edges.
- Cause: 24 lumped sections of 5 ps have a cut-off at 64 GHz and a phase error that adds up
  (about 0.9 rad at 30 GHz): the edge rings. Not a fault of the FFT; the lossy channel has
  30 dB of loss at 16 GHz, so the channel's own response is not touched (ngspice and the FFT agree).
- Fix: the known answer uses a one-section ladder of 0.01 ps (and one with 100 ohm in series,
  which must give a quarter of the source), so only the T line's delay and the 50 ohm divider
  are left.

## The lane's measurement code (rx16/measure.py, rx16/wave.py)


### A factor of 2 in energy per bit passed the tests
- Symptom: energy_per_bit with its trapezoid doubled, or divided by twice the bits, still passed
  the known-answer test (1 mA at 0.7 V over 10 ns at 16 Gb/s = 0.04375 pJ/b).
- Cause: pytest.approx keeps its default absolute tolerance of 1e-12 when only rel is given; an
  answer in joules per bit (4e-14) is inside that tolerance whatever its value.
- Fix: the test compares in pJ with abs=0; every comparison of a value near 1e-12 or below
  (times in seconds, energies) now states abs=0. Checked by re-running the tests on the doubled code.

### A pairs file read as a single-scale file
- Symptom: a headerless `time v(a) time v(b)` file read with three names returned the second time
  column as a vector: 4 columns fit the single-scale layout for 3 vectors.
- Cause: the layout was chosen by column count alone.
- Fix: a single-scale file with a column equal to the scale column is refused.

### A latency comparing a few bits beat the true latency
- Symptom: compare_prbs with max_latency near the capture's length returned 0 errors at a latency
  comparing 1 to 3 bits, over the true latency with 2 errors in 100 bits.
- Cause: the search ranks latencies by error count, and a latency at the end of the capture
  compares only a handful of bits.
- Fix: min_bits is a required keyword; latencies comparing fewer bits are not candidates, and none
  left raises. The lane passes the 127 bits it must compare.


## Co-design budget (benches/budget.py, rx16/budget.py)

### A bench with no corners still runs at every corner
- Symptom: `signoff sim signoff/rx16.toml budget`, its bench declared with no_corners, ran the
  script at tt, ss and ff side by side (55-67 CPU s each, the same figures).
- Cause: no_corners excuses a command that reads no header and prints the same at every corner;
  it does not stop the runs.
- Fix: the bench writes the typical corner's header itself and prints the same everywhere, as its
  row asks; CI pays about 3 CPU minutes for it. While designing, give `--corner tt`.



## Logic (rtl/)

One note a failure met while writing the slice's logic and its Icarus benches: symptom, cause,
fix.

### cdr_mm's proportional step held every cycle at one code

- Symptom: in the phase-detector bench the loop dithered 9 codes either side of its lock at
  every kp from 16 to 64, the same figures for each; with a phase ramp the frequency register
  read 0.12 code a cycle for a 0.05 ramp.
- Cause: kp times the detector output was already in 2^-16 code, and it was shifted up 8 bits
  more: a quarter code a vote became 64 codes, and the step clamp under one code held every
  step at its limit. kp did nothing, and the loop was a one-code bang-bang loop.
- Fix: the step is kp u + freq in 2^-16 code. With kp 64: lock within 0.1 code of the
  detector's zero, dither within 2 codes, the ramp tracked within 2.4 codes with the frequency
  register at 0.0496 code a cycle.

### lms locked on a closed eye

- Symptom: in the wiring bench, a pulse of 8 codes (under the floor of 16) after a restart ended
  locked with dLev 28 and h1 -28 instead of flagged.
- Cause: h1 went far enough below zero that the +h1 data slicer (now at -28) decided 1 on every
  bit after a 1: the data stuck at 1, mode 1 (a 0 before a 1) found no decision to use, and
  mode 0's threshold dLev + h1 sat at the median of the samples, so dLev and h1 moved together
  by the noise alone. One 512-word window where neither moved more than 4 codes counted as
  settled, and dLev 28 passed the floor.
- Fix: settled needs two quiet windows in a row, each with at least 64 decisions used in both
  modes. The same run now ends in the too-lossy flag at the 16 us time-out; the good pulse
  still locks 2.0 us after the trim.

### Locked with the eye closed on a channel too lossy for the slice

- Symptom: on the model at tt with the channel's loss doubled (33.3 dB at 8 GHz) or tripled,
  the logic reported locked with no flag while the code ran away (unwrapped -6003 at 22 us)
  and PRBS errors grew (DR-5; pending row logic_lossy_no_flag).
- Cause: seq locked on a settled dLev above its floor, and a settled dLev says nothing of the
  eye: sign-sign LMS settles at the median of the samples whatever their spread, here about
  42 codes with h1 near 31, far above the 16-code floor, with the eye closed.
- Fix: once settled, lms checks the eye before seq locks: the updates stop, the error slicers
  move to dlev_floor codes above the data slicer in use (h1 + floor after a 1, -h1 + floor
  after a 0), and of 512 decisions in each mode fewer than 16 may lie inside that margin; the
  words after each threshold change are discarded as after an alternation, and cdr_mm coasts on
  its frequency meanwhile (the error bits no longer mean what its detector takes). A closed
  eye goes back to adapting, and the lock-and-adapt time-out raises the too-lossy flag with
  training stopped. On the model (design runs, no noise, one start phase): tt locks at 4.54 us
  (4.71 before), tt with the launch half a UI later at 5.05 us, ss at 5.56 us; the doubled loss
  flags at 17.1 us (the time-out) with pc held from then on, the tripled loss likewise. The module
  benches have a case each: lms's check open 6 sigma under h0 and closed 4 codes over it, seq's
  closed eye flagged at the time-out with no lock on the way, cdr_mm's exact coast.

### The logic bench read dLev through the data slicer's h1

- Symptom: the training case on the model failed DR-1's check, dLev 161.4 mV against the
  pulse's h0 154.1 mV and h1 20.2 against 25.8 mV, though the error slicer's two thresholds lay
  within 2 mV of the medians of the samples each uses.
- Cause: the bench took h1 in volts from the data slicer (trim + h1 through the DAC table) and
  dLev as the error threshold less that; the DAC steps back about its mid code, where the data
  slicers sit (+20.2 and -25.4 mV for +-19.6 codes), so the difference was the DAC's, not lms's.
- Fix: dLev and h1 are half the sum and half the difference of the error slicer's two
  thresholds (dLev + h1 and dLev - h1 through the DAC from its trim): 157.2 and 24.4 mV; the
  data slicers' +-h1 are printed beside, for the DAC's own pending row. A short sample window
  (128 ns) also gave cursors of one moment of the loop's dither; the fit now takes every held
  sample of the 4 us window and dLev and h1 are the mean of 42 reads.

### The loop never locked with the transmitter 300 ppm off

- Symptom: the model bench's wrap run (the transmitter 300 ppm slow, from reset) and its jitter
  tolerance run ended in the too-lossy flag at 17.1 us at tt; the code travelled 124 codes a
  microsecond where the offset needs 307 (design runs of benches/model.py, 2026-12-21, ki 16).
- Cause: the frequency register builds at ki a vote: 300 ppm is 0.31 code a cycle, about 20,000
  units, 1,280 consistent votes at ki 16. The proportional path alone follows at most about 0.17
  code a cycle (kp, a quarter code, on the words lms uses), so the phase slipped through the eye
  before the frequency had built, the votes turned to noise and the integral never got there.
- Fix: ki resets to 64 (rtl/regs.sv): 320 votes. At tt the wrap run then locks (4.0 us) and
  passes 3.6 wraps of the code with 0 wrong bits in 24,000; at 0 ppm the code dithers +-1.5 codes
  (+-2.3 over 500 cycles) against +-2.1 at ki 16. Tried beside: ki 32 locks at +-300 ppm too (5.6
  us at +300 ppm), with less margin; kp 128 is needed for the jitter tolerance and dithers +-5.2
  codes (jtol_at_reset_settings).

### Open: jitter tolerance at the reset settings

- Symptom: with 0.3 UIpp of sinusoidal jitter at 4 MHz on top of the 300 ppm, training from
  reset ends in the too-lossy flag at tt (model bench; ki 16, 32, 64 and 128 alike) and ss (ki 64); at ff
  it locks and gives 0 errors in 32,008 bits. With the jitter alone and no offset, tt flags too
  (ki 16).
- Cause: the jitter's slope is 0.24 code a cycle at its peak, 0.55 with the offset; the
  proportional path follows about 0.17 (above), and the frequency path, an integrator, does not
  follow 4 MHz.
- Tried: kp 128 (half a code a vote, written over APB): 0 errors in 32,008 bits at tt with ki 32,
  64 and 128, but +-5.2 codes of dither at 0 ppm against the +-3 budgeted (DR-9). Not kept as the
  reset value; the stretch row stays unmet (jtol_at_reset_settings).

### Open: the logic at 1 GHz

- Symptom: a quick timing estimate (Yosys and ABC on the kit's RVT slow-corner libraries
  without the flow's excluded cells, OpenROAD's repair_design, no placement, ideal clock) gave
  3.5 ns of negative slack on the whole logic; module by module, 4.2 ns paths in cdr_mm,
  2.3 ns in lms and 1.5 ns in prbs_chk. Later estimates add the flow's Kogge-Stone adders and
  repair_timing with the platform's wire RC.
- Cause: every count of ones was a chain of sixteen adders; lms checked its next dLev and h1
  (count, accumulator add, eight code sums and their range compares, the freeze enable) in
  one cycle; cdr_mm multiplied kp and ki by the detector's output at 20 by 20 bits as written
  and put two adds and two clamps before the phase; prbs_chk added its count in the cycle of
  its predictions; lms summed its codes on the trim's selected pins; the lms-used flag ran from
  seq's state through lms into cdr_mm's counts; the retimer's falling-edge flip-flops had half
  a cycle of reset recovery behind the whole reset fan-out.
- Fix so far: counts as adder trees; lms counts a word's signs in one cycle and updates in the
  next, freezes on a registered check of registered sums (within 6 codes of the DAC's ends, so
  that no sum leaves 0..511 while the check catches up) and registers its codes from the
  trim's result registers; cdr_mm registers the word's counts, then the vote with its phase
  step chosen from registered candidates (each already summed with the frequency), then the
  phase and frequency, each step held to half a code so no clamp follows the phase adder
  (three registers to pc, four cycles to the interpolator's register), and makes its products
  with push by shift and add, a bit a cycle, on operands taken at each sweep's start; trim
  registers which decisions of a word it counts; prbs_chk counts a word's errors two cycles
  on; the retimer's falling-edge flip-flops have their own synchroniser of rstn on the falling
  edge. Every module bench passes with its figures unchanged.
- Tried and not kept: cdr_mm choosing its next phase among three sums (one for each vote)
  after the counts, to save the step register: synthesis put the counts' compare in front of
  a carry chain, -331 ps.
- Still open: the same estimate now gives -12 ps on the whole logic with RVT cells (cdr_mm's
  phase adder; cdr_mm's frequency and shift-and-add next at +3 to +11 ps) and +25 ps with LVT
  cells, and between versions moved by tens of picoseconds as the mapping shifted. The flow
  (placement, wires, 5% derate) is the judge and is not built; no margin is shown.

### Bus outputs unknown in reset

- Symptom: with the bus ungated the reset test counts 1 unknown output bit in reset, pslverr;
  prdata shows none only because its address decode is a case statement, which four-state
  simulation sends to its default on an unknown address.
- Cause: both were decoded from psel, penable, paddr and pwrite alone, unknown while the bus is.
- Fix: in reset prdata and pslverr are 0 whatever the bus does (gated by the synchronised
  reset); after the release the bench holds the bus idle, as any bus in reset does.

## Real-number model (model/)

### The CTLE fits of peaking codes 1-3 missed by 4-19 mV rms
- Symptom: the pole-zero fit of the CTLE output pulse held 0.46 mV rms at code 0 and 5.6, 12.3 and
  19.3 mV at codes 1-3, whatever the form; those pulses sat 6.2, 13.4 and 20.8 mV above zero two
  UI before their peak and 7.1, 14.5 and 22.5 mV after it (tt).
- Cause: the lane's ctle_pulses takes each code's pulse against one zero copy, run at code 0. The
  zero copy's start-up step (mid level, then -1 and the repeated level) reaches the CTLE about
  0.6 ns before the pulse, so for another code the pulse also holds half the two codes' different
  responses to that step, still settling when the pulse arrives (their DC gains differ: 0.87 to
  0.70 from code 0 to 3).
- Fix: first the fit put that term in (half of (H_pk - H_0) on the zero copy's input, H_0 being
  code 0's fit; codes 1-3 then fit to 0.25-0.55 mV rms). The lane now takes each code's pulse
  against its own zero copy (*The peaking code was picked on pulses that carried a pedestal*), so
  the term is gone from the fit: codes 0-3 fit the tt pulses to 0.25, 0.21, 0.18 and 0.16 mV rms
  (design run of fit_ctle on the codes-only run's pulses).

### The model's first CTLE form: three real poles
- Symptom: with K (1 + s/wz) over three real poles the fit of code 0 left 0.46 mV rms, and the
  T/H fit behind it took a 3.7 ps pole, a -2 ps aperture and beta 0.014 to make up for it:
  h(-1) at the slicer inputs 12 % under the front end's.
- Cause: the CTLE output's rising edge needs a complex pole pair (Q about 1.5 near 18 GHz: rx_term's
  T-coil and the CTLE's own peaking).
- Fix: a real pole and a conjugate pair (each a complex state in the model, stepped exactly):
  0.25 mV rms; the T/H fit then reads a 6.0 ps pole, no aperture and beta 0.0012, as the T/H's
  design runs found, and h(-1) is within 2 %.

### Verilator would not take the model
- Symptom: "Too many preprocessor tokens on a line (>40000)" on the channel table; "Internal:
  Unexpected Call" on the DAC table's interpolation.
- Cause: the 3,000-number table on one line; an int'() cast of a function argument inside a real
  expression.
- Fix: eight numbers a line; the interpolation weight computed as real'() of integer differences.

### Open: the threshold DAC steps back at the mid code
- Symptom: in the model's DAC table run (the lane's slicer_threshold at tt, input common mode
  0.485 V, 12 bisection steps) the threshold is +1.34 mV at code 255, +2.56 mV at 256 and -1.34 mV
  at 257, where the line through 250 (-5.25 mV) and 262 (+5.25 mV) gives -0.87, 0 and +0.87 mV: a
  step of -3.1 LSB from 256 to 257 (1.25 mV a code), against a DNL of at most 0.5 LSB (DR-7).
  Trim and the data thresholds land near 256.
- Cause: not the ladder. refp - refn from the slicer's operating point at tt reads -2.977,
  -1.478, -0.021, +1.478 and +2.976 mV at codes 254-258 (1.50 mV a code, DNL 0.01 LSB; design
  run). The bisection reads the decision, which holds about +-2 mV of memory about its threshold
  (the open note on the decision memory above): at 255 and 257 it lands on the wrong side. A run
  with 14 bisection steps gave the same (255: +1.31, 256: +2.59, 257: -1.25 mV).
- The model takes the table as measured.

### Open: the error slicer's threshold in the lane lies above its static one at ff
- Symptom (design run of the lane at ff on the re-balanced clock, 2026-12-21): 0 bit errors, but
  2 of 101 error bits disagree with their T/H samples: +1 samples 17-18 mV above the error
  threshold (155.7 and 155.2 mV against 138.1 mV at code 370) read 0. The even error slicer read
  0 on every even sample of that run; the odd one read 1 once, at 160.3 mV. At tt the same holds
  within the 15 mV guard (0 of 75; no sample below 173 mV read 1 against 157 mV).
- Found (design runs at ff): the DAC itself is linear (code 370: 136.8 mV static at the CTLE's
  common mode, 1.211 mV a code). In the lane the even T/H's held differential value drops about
  10 mV within 3 ps of the slicers' clock edge (kickback of its three slicers), and a DC input
  through the even T/H and its three slicers puts the threshold at 143.6 mV at code 370 and
  162.3 mV at code 385 after three evaluations, 158.9 mV after twenty (about 155 mV static):
  kickback and the decision's memory (the DAC's mid-code note) together reach 5-20 mV, past the
  check's 15 mV guard at high codes.
- Tried, not kept: the DAC's scale taken at the T/H outputs' common mode (0.553 V against the
  CTLE's 0.527 V at ff; 1.078 against 1.211 mV a code) and each error threshold measured at its
  own code: 3 of 102 at ff, 0 of 85 at tt. Through the T/H the threshold follows the input's
  common mode, not the held one, so the premise was wrong; the lane went back to the codes as
  built.
- Not fixed; listed as error_path_corners until the clean-clone run of 5a925e8, where the codes
  from the slicer-input deck's DC operating point (ff pc 27) met it by 1-5 mV of the guard; then
  error_slicer_lane_threshold. On the codes that the logic found on the model (design runs of
  the lane bench, 2026-12-21) it is met at every corner (0 of 104 at ff), but with the loop's
  integral step at 16, before the 300 ppm mend, the ff run (pc 92, ee 370) had 2 of 101 wrong:
  the model's error slicer has no kickback, so the logic trained on it sets dLev on the static
  threshold, and whether a sample lands 15-20 mV above it is luck. The mend is the slicer's
  dynamic threshold, with the slicer's margins (offset bench).

### A bench's "no value" written as x in a two-state simulator

- Symptom: with the CDR_CFG write added to the training bench (model/tb_train.sv), the model
  bench's start phase 3 at tt ended in the too-lossy flag with pc at 0 throughout; phases 0-2 and
  4-7 "locked" with the code still at 0.
- Cause: the bench took `cdr_cfg = 'x` for "not given" and wrote the register when the value was
  not unknown; Verilator is two-state, so 'x read as 0 and every run wrote CDR_CFG = 0: kp, ki and
  push all 0, the loop frozen. The phases that locked did so where pc 0 happened to sample the eye.
- Fix: the write follows what $value$plusargs returns. The eight phases then lock at 4.0-4.5 us
  with the code moving, and the lane's training runs (built before the change) were unaffected.

### The model-row fault stopped in the characterisation, before the model

- Symptom: a planted slip meant to move a model row never reached the model: with the T/H
  switches at one fin the aperture run refused its held values (off the ramp by more than
  0.3 mV); with the DAC's scaling dividers ten times too small the slicer-input deck refused its
  error slicers' code (615, outside the DAC).
- Cause: the front end deck placed its slicers at the codes the CTLE output's pulse asks for and
  refused one the DAC cannot reach, though there the slicers are only the T/Hs' load.
- Fix: that deck holds such a code at the DAC's end (rx16/decks.py, threshold_codes); the DAC
  table then carries the shortfall into the model. The DAC slip (tests/faults/
  model_dac_scale_tenth.patch) now reaches training: at tt the error slicers' codes climb to
  506 and training ends in the too-lossy flag at 17.1 us, so the model bench prints no
  training_time (design run of 2026-12-21). The T/H slip was not kept as the fault.

### The model-row fault was not counted as caught

- Symptom: in the clean-clone CI of a0757b8 the DAC slip above, aimed at training_time, ended
  training in the flag at every corner and the model bench exited non-zero with no figure; the
  sign-off command's fault check answered that no item of training_time went from pass to fail
  (3 of 3 runs gave no value).
- Cause: a planted fault must turn a passing row into a failing one, and a bench that stops
  gives an error, not a failing figure. training_time cannot fail with a figure at all: DR-5
  forbids a figure from a flagged or unlocked run, and the sequencer's time-outs end training
  by 20 us, so a time to locked over 20 us never exists.
- Fix: the model bench prints, beside training_time, start_phases_locked, the count of the
  eight start phases that locked with no flag; at the first flagged or unlocked phase it stops
  there, prints that count and no training time, and exits 0. The project row
  training_start_phases (all 8) then fails with a figure, and the fault is aimed at it; its
  rerun is still the model bench. A flagged run still gives no training time (DR-5).

### Open: locked while h1 and the phase still adapt

- Symptom: after the lock h1 rises from 13 to 22 codes and the code moves 3.7 codes earlier over
  about 6 us at tt, 1.6-1.8 codes at ss and ff (model bench, pc_settle_codes), then stands
  (pc_drift_codes -0.96, -0.86 and -0.06 codes over the last 5 us of 10).
- Cause: lms counts a window quiet below 4 codes of movement; h1 creeps about a code a
  microsecond under sign-sign steps of a 64th of a code, so two quiet windows come before it
  has settled, and MM's balance moves with h1.
- Not fixed: the lane takes its codes 1 us after the lock, h1 then a few codes short of its
  settled value, and the model is run on the same codes; listed as lock_before_settled.

### The T/Hs' instants on the lane's clocks: the first ramp came before ss's clocks settled
- Symptom: the aperture run (a T/H pair on the interpolator and clkgen, one on the front end's
  bench clock buffers, a ramp up and down through both) read the lane pair's held values off the
  ramp's line by more than 0.3 mV at ss, and found no ck180 fall within 20 ps of ck0's plus half a
  period.
- Cause: at ss ck0's first fall comes 0.9 ns after the reset's release (1.12 ns) and its period
  settles over three more (118, 122, 124 ps), inside the first ramp's rising part (0.3-1.5 ns).
- Fix: the ramp rises from 1.5 ns and falls back to 3.9 ns; falls from 1.8 ns are kept.
- At ff the first deck found no operating point ("trouble with node ref"); the run now tries the
  code table's solver options, then Gear, as the lane does.


### lms's codes moved on the pins four cycles after the too-lossy flag

- Symptom: with the code sums time-shared two a cycle round four slots, the logic bench's lossy
  case failed: one pin change in the microsecond after the flag, watched from the fourth cycle
  after it (design run of 2026-12-21 on the RTL of 64097ca, `python3 benches/logic.py`).
- Cause: lms's last update comes at the flag's edge; a sum whose turn had just passed reached its
  pin four cycles later, where the old registered sums took two.
- Fix: four sums a cycle, each every other cycle (two data adders, two error adders on one
  shared threshold): every pin holds from the second cycle after dLev and h1 stop; the lossy case
  then showed 0 moves. Not kept: the four-slot round (1,394 Yosys cells against 1,512).

### cdr_mm's phase unknown in its bench when tracking began two cycles after reset

- Symptom: with the products' registers left unreset, cdr_mm's Icarus bench read pc and freq as
  x from the start and failed 11 checks.
- Cause: the bench started tracking two cycles after reset, while kp push and ki push take two
  sweeps of one adder (25 cycles) to be made; the phase summed unknown steps and kept them.
- Fix: the products are new 25 cycles after reset, long before seq starts tracking after the
  trim; the bench starts tracking 32 cycles after reset and reads the products 32 cycles after a
  write (they are new 17 to 25 cycles after one). The bench then passed: mean errors within
  0.07 code of the earlier design's, the worst error tracking the ramp after the coast 3.3 codes
  against 2.7 (its limit 4), the frequency 0.0496 code a cycle for the 0.05 ramp.

## Logic flow (flow/)

One note a failure met taking rx16_logic through the stock OpenROAD flow: symptom, cause, fix.

### The first RTL missed 1 GHz by 4 ns in the flow

- Symptom: on the first RTL the netlist from synthesis had a 5.3 ns path at the slow corner
  (cdr_mm's vote), 4.9 ns in lms (h1), 1.6 ns in prbs_chk and 1.2 ns in trim; the flow's repair
  left -4.0 ns after the clock tree, with 240 failing endpoints, and spent 6 minutes trying.
- Cause: the RTL's counts of ones were chains of sixteen adders (see "The first cut could not
  run at 1 GHz" under Logic).
- Fix: the RTL's adder trees and registers; on it the flow's worst setup slack at the slow
  corner is -258 ps (next note).

### The routed logic missed 1 GHz at the slow corner by 258 ps

- Symptom: the flow on the RTL brought to 1 GHz routed with 0 violations, and OpenSTA on the
  routed design with the SPEF and the 5% derate gave -258.09 ps of setup slack at the slow
  corner (78.33 ps at the fast corner; hold 57.39 and 17.38 ps). On the RTL of 3483221 the
  flow's repair stood at -525 ps after the floorplan, -439 ps after the tree and -497 ps after
  global routing (design run of 2026-12-21, stopped in the detailed router).
- Cause: the worst path was cdr_mm's frequency register through its own adder and clamp back
  into it, a one-cycle recurrence; every adder of the logic was mapped by the platform's adder
  map (ADDER_MAP_FILE) onto a ripple of FAx1 cells, about 60 ps a bit at the slow corner (not
  the 25 ps first estimated). With the recurrence split (below) the next path was cdr_mm's
  shift-and-add product, 17 bits of ripple: -297 ps after the floorplan.
- Fix: cdr_mm keeps its phase and frequency as an upper and a lower part with the lower part's
  carry registered, the frequency held within 512 (2^-16 code) of either end from its upper
  part; and the flow maps no adder onto the full-adder cells (ADDER_MAP_FILE empty), so Yosys's
  carry tree is mapped by ABC: +42 ps after the floorplan with margin, and on the routed layout
  +26.26 ps of setup slack at the slow corner, hold 61.75 ps slow and 19.19 ps fast, setup
  78.19 ps fast (design run C of 2026-12-21, doc/flow.md). The SDC is unchanged.

### The platform's DRC deck spends over half an hour on each latch-up rule

- Symptom: on the routed logic the platform's KLayout deck passed its first 185 script lines in
  about 3 minutes, then sat on one line for 16 and 15 minutes in two earlier runs (both stopped,
  5-7 GB). Timed by rule on design run C (2026-12-21): ACTIVE.LUP.1 took 1,957 s and 8.4 GB on
  one thread, its PMOS twin 2,045 s and 8.4 GB (the deck writes both under the name
  ACTIVE.LUP.1); the run was stopped after 78 minutes among the V0 and M1 rules, with no report.
- Cause: the two latch-up rules grow every NMOS and PMOS active by 30 um and keep what meets no
  tap; on a 55 um die each grown shape covers nearly all the others, and in the deck's deep mode
  the merge and the interaction check grow about as the square of the number of shapes. The
  earlier note put the wait on GATE.S.2, whose operations (a sizing, then not_interacting) are
  the same: KLayout numbers a .lydrc's lines from its `<text>` line, 17 lines into the file, so
  the log's line 186 is the file's 203, ACTIVE.LUP.1 (GATE.S.2 takes 3 s).
- Fix: the deck, unchanged, runs in four KLayout processes side by side (each latch-up rule in
  one of its own, V1.M1.EN.1 with V1.M2.AUX.2, the rest; rx16/drc_split.py), shown equal to the
  whole deck marker by marker on gcd and on design run E: about 1,000 CPU s a process and 17
  minutes of wall against 73 (doc/flow.md). The flow bench is declared.

### The flow takes 3.6 times its CPU budget before its DRC

- Symptom: asked for at most 1,000 CPU s with its DRC, the stock flow on the logic took 3,639
  CPU s (34 minutes, two threads) to the finished layout, 2,821 of them in the detailed router.
- Cause: pin access runs twice (global and detailed routing, about 390 CPU s each) and the
  router's first two passes cost 1,800 CPU s (1,920 violations after the first): all scale with
  the logic's 7,540 cells, 26 times the gcd example whose flow took 191 CPU s.
- Tried (doc/flow.md, three design runs of 2026-12-21): A, the stock settings on the earlier
  RTL: 1,405 CPU s before routing, 1,140 of them in the tree's and global route's repair of the
  -497 ps path; B, with the timing closed and a 55 % core at density 0.65: 811 CPU s before
  routing, but the router's first pass took 1,012 CPU s and left 2,150 violations (stopped); C,
  the same at 40 %: 3,639 CPU s in all, 0 violations, timing met. None kept as a fix: the cell
  count is the lever left.
- Since: the architecture's run table gives the bench 9,000 CPU s and four cores (RX-1); with
  four OpenROAD threads the flow took 2,734 CPU s and 16 minutes (design run E, 2026-12-22).

### The smaller logic did not bring the flow and its deck within 1,000 CPU s

- Symptom: with the logic cut from 7,540 to 6,133 cells from synthesis and from 1,010 to 388
  reset flops (61,819 to 40,575 active shapes), the flow bench took 8,836 CPU s (design run D of
  2026-12-21 on 7791ec0): the flow 3,873, the deck 4,947.
- Cause: the router's cost did not fall: pin access goes with the 233 unique cell patterns
  (about 360 CPU s, twice), and its first two passes cost 2,025 CPU s against 1,801 on the larger
  logic. The latch-up rules fell about in proportion to the shapes (4,002 to 2,500 s), not as
  their square, and V1.M1.EN.1 alone took 847 s.
- Fix: none found within the logic; 3,500 cells (not reached) would not have closed it either.
  The budget was since set at 9,000 CPU s with four cores (the entry above).

### Open: 276 DRC markers on the routed logic (187 since)

- Symptom: the platform's deck on design run D: 276 markers, 136 from the seven rules that also
  fire on the stock gcd example and 140 from eight that do not (M4.S.5 76, M1.S.6 46,
  LIG.LISD.S.7 8, V0.S.1 4, GATE.ACTIVE.S.4 2, LIG.SDT.S.8 2, M4.S.3 and M4.S.4 1 each).
- Cause (read on design run E, 266 markers, doc/flow.md, Markers): 159 from rules that flag the
  kit's gcd too; of the rest, 15 inside kit cells (TIEHIx1 and DFFASRHQNx1, which asynchronous
  resets bring, and AO211x2), 32 M1.S.6 where the router's via-1 pads meet the M1 of AOI21x1,
  OAI21x1 and AO31x2, and 60 on M4 and M5 where wire ends overlap on adjacent tracks; the
  technology LEF gives the router neither rule.
- Fix, in part: three recorded attempts (F cell padding, not kept; G four cells kept out; H G with
  M4 on half its tracks, kept): 187 markers, 117 of them from rules that flag gcd too, 14 inside
  TIEHIx1 and DFFASRHQNx1, 56 on M4 (flow_drc in signoff/pending).

