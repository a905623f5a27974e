# rx16 offset bench

The trimmed input offset of the ctle -> th -> slicer chain under mismatch, with the logic's own
search closing the loop inside each seed's transient (*rx16 architecture*, benches: offset; DR-2,
DR-6, DR-7, DR-8, LR-9, RW-5, RX-3, R2-1, RY-3, RY-4, RZ-3, RZ-4). `python3 benches/offset.py
--corner ss [--set wscale=2]`; under the sign-off command it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR. Files: benches/offset.py (decks, runs, figures), benches/offset_tb.sv (the digital
side in ngspice), rx16/offset.py (the measures), rx16/mismatch.py (the draws), tools/plot_offset.py.

## The bench

- **Seeds.** 32 fixed seeds (1-32) at ss in every run; with the wires doubled (the header's wscale
  is not 1) seeds 1-8 (`--seeds` takes a subset by hand). rx16/mismatch.uniquify gives every device
  of ctle, th and slicer its own delvtrand, sigma 15 mV, one subcircuit copy per instance path.
- **Workers.** The seeds run in four worker threads (`--workers`), each with its own run folder
  (w1..w4: seed k in worker (k - 1) mod 4 + 1) and one ngspice process at a time, one thread each.
- **Chain** (as cells/rx_lane.sp wires it, with its wire loads): the far end through 50 ohm a side
  into rx_term (as benches/calshort.sp), ctle at the corner's peaking code (the lane's pick: 0 at
  ss, 2 at tt, 1 at ff; `--pk`), both T/Hs, the even T/H's three slicers (dhe and ee with their
  DACs, dle held at code 256) and the odd T/H's three held at 256 (their ladders held at the code's
  operating point, as the lane's front-end deck does: decks.slicer_held_dac); q and qb loaded as by
  dfe_sel. The odd slicers are loads only: in silicon dho and eo trim in the same pass.
- **The clock runs throughout**, as in the lane: bench drivers as the lane's front-end deck
  (fe_ckbuf, 15 ps edges, the lane's clock wires) from 3.5 ns to the end. The former bench stopped
  the clock while the DAC settled and between trials (RX-3's shortcut, still there as `--gated` for
  design runs); with the slicer's memory gone the gated trim landed 4 codes from the clocked one
  and its trials 3.4 mV away (design runs below), and with a 5 ps step a stopped nanosecond costs
  as many time points as a clocked one, so the stops saved under a fifth of the time points.
- **Trim** (R2-1, DR-2): cal = 1 and the far end sending PRBS7 at 1.6 V peak to peak open circuit.
  rtl/trim.sv itself runs in Icarus inside the transient (d_cosim): votes = 1, settle = 4 cycles
  written as over APB (the DAC's own four cycles: nine time constants at ss; the register's reset
  value 8 adds the lane's 4 cycles of path from the pins to the words, absent here), `--settle`.
  The dhe decision goes to d[0], the ee decision to e[0]; trim's codes go to the two slicers' pins
  (100 ps edges). Only the pass that trims dhe and ee (fval = 1) is run; the pass that trims dle is
  not simulated.
- **Residual** (RW-5): cal released, the far end holds a DC difference from a 10-bit code (64 mV
  open circuit full scale, about 62 uV a code at the CTLE input). Two bisections of 8 steps over
  codes 128..896; each trial is one clk1g cycle at the approach level (code 992 from above, 32
  from below: the decisions before it all 1s or all 0s) and one at the trial level, read at that
  cycle's end. The residual of a seed is the one of the two farther from zero; the spread is above
  less below. A bisection that ends at its bracket's bound fails the bench.
- **Referral** to the slicer input: the chain's gain from the CTLE input (v(tinp, tinn)) to the
  even T/H's held output, a least-squares line through the seed's own held samples (the approach's
  last hold and the trial level's last of each of the 16 trials, at ck0's fall); the CTLE input
  averaged over the 0.4 ns before each hold. The code's scale comes from the same samples.
- **Untrimmed offset**: -(trim code - 256) LSB of each seed; the sigma over the seeds.
- **DNL over all 511 steps** (DR-7, RZ-3): each seed's own dhe DAC (its draws; rx16/offset.dac_cut:
  the ladder and each leg's conducting switch) at codes 0, 511, each bit alone, each carry's pair
  with and without the other bits, and trim - 4 .. trim + 4, 41 copies in one deck; the table at
  every code from the bit weights (the ladder is resistors with its switches in deep triode, so its
  output is code 0's plus each set bit's step), checked at every other measured code within 0.05
  LSB; at the run's corner and at ff (the project's ff header). The supply is swept up from zero in
  5 mV steps and the last point read: a plain operating point of these ladders landed on spurious
  states of the switches' internal drain nodes at ff (tool facts).
- **Saturating case** (DR-6): lms freezes a code sum within 6 codes of the DAC's ends, so the
  largest threshold code the logic sets is 511 (the least, 0). The seed with the lowest trim code
  is taken at code 511 and the seed with the highest at code 0, each slicer alone with its draws
  at a DC input at the chain's T/H common mode, thresholds by bisection (one deck a step) at the
  trim code, half way and the end code. sat_threshold_error_mv: the end code's threshold less
  (code - trim) LSB from the trim code's.
- Prints trimmed_offset_mv, offset_spread_mv, seeds, untrimmed_offset_sigma_mv, dac_dnl_lsb (with
  its step and seed), dac_dnl_ff_lsb, dac_lsb_mv, dac_range_mv, sat_threshold_error_mv, the CPU of
  each part, the mean time points a seed and cpu_s; writes offset_seeds.csv and offset.json for
  tools/plot_offset.py.

## The residual's cause (RY-4)

Design runs on seed 2 at ss (seed 3 beside some), schematic, 2026-12-22, in a scratch copy of the
bench with the former ladder (55 kohm) and the gated clock; one thread each.

| run | what changed | seed 2 trim / residual (mV) | seed 3 residual (mV) |
|---|---|---|---|
| A | nothing | 265 / +10.31 | +6.91 |
| B | refp and refn held stiff (ideal buffers to the reference pair) | 265 / +10.31 | - |
| C | ee and dle taken off the even hold node | 255 / -5.84 | - |
| D | the clock run continuously through trim and trials | 260 / -1.80 | -1.01 |
| P | the far end's PRBS kept running while the clock stops | 258 / -1.04 | - |
| H | the trial level held through the read | 265 / +8.60 | - |
| S | the latch's gates driven from ideal copies of op and on | 266 / -0.28 | +3.22 |

- **(a) Kickback onto refp and refn: no.** B equals A to the code; the references' mean over a
  clocked stretch sat 0.03 mV from their settled value at the votes and at the trials alike.
- **(b) Three StrongARMs on one hold node: moves where trim lands** (C, and ee or dle alone off:
  about -3.5 mV), but dhe alone still landed anywhere inside the band below.
- **(c) The gated clock: through the far end's switch at the read** (P, H): trim's deciding
  evaluation saw the PRBS drop to its mid level and each trial's saw the level return to zero.
- **(d) Static common-mode differences between cal = 1 and cal = 0: no.** The CTLE gates sat 1.8 mV
  (gated) and 5.7 mV (clocked) above their operating level at the votes, and the clocked runs gave
  the smaller residuals; a vcmi ten times stiffer (2/3.6 kohm) left seeds 1-4 on the new cells to
  the code and the bracket (design run).
- **The cause: the slicer remembered its last decision through its SR latch.** A slicer alone at ss
  (stiff DC input and references, ideal clock, eight evaluations) decided 0101... anywhere from -3.5
  to +3.0 mV at code 256 (tt about 4.5 mV wide, ff about 3.5): each decision moved the next
  threshold about 3.5 mV the other way, so one vote a step could end anywhere in a 7 mV band. Every
  internal StrongARM node resets to within 0.1 mV before each evaluation; only q and qb carry state,
  through the latch's PMOS on op and on (their drains are q and qb). With those gates driven from
  ideal copies the band was gone (S).

## The design changes

1. **The ladder at an eighth of its resistance** (RY-3, RZ-3): 2R 200 -> 24 kohm, R 100 -> 12 kohm,
   the scaling pair 149/661 -> 17.88/79.32 kohm; each reference node sits behind 6.6 kohm with its
   40 fF: 0.435 ns at ss by the model's step fit (charz.dac_settling), so trim and lms wait 4
   cycles. Each leg switch grew with it (8/12 -> 68/100 fins, four fingers each) to keep 0.33 % of
   2R, and the rungs carry half a switch (12.04 kohm). DNL over all 511 steps 0.07 LSB at ss and
   0.06 at ff (worst at 255 -> 256); range +-363 mV at ss (LSB 1.423 mV). The ladders' current is
   about 8 times the former; the lane's energy figure (tt) is in the clean-clone run.
2. **The SR latch driven only through matched inverters**: op and on drive just opi and oni (two
   inverters each, 3/2 fins); q is pulled down by opi and pulled up by a PMOS whose gate onb is a
   second inverter from oni (qb the mirror), with a cross-coupled 2/1-fin pair holding the state
   and a 2-fin reset. No device on op or on has q or qb on its drain. The slicer alone at ss now
   switches between -0.1 and 0 mV with no band (0.1 mV grid; tt and ff between 0 and +0.25 mV on
   a 0.25 mV grid); clk-to-q at 3 mV 32.7/30.6 ps rise/fall at ss (30.8/31.3 before), 23.8/22.3 at
   tt, 18.0/17.0 at ff. dfe_loop_slack 77.3 ps at ss (77-78 before).

### Recorded attempts on slicer_offset (design runs at ss, schematic)

| attempt | change | seeds | trimmed_offset_mv (worst) | residuals (mV) |
|---|---|---|---|---|
| before | 55 kohm ladder, gated bench | 1-6 | 10.31 (seed 2) | -5.74/-1.79, +10.31, +6.91, -9.86/-3.10, -4.99, -7.82/-2.92 |
| 1 | the 24 kohm ladder, 4-cycle settle, the clock running throughout | 1-4 | 5.74 (seed 1) | -5.74/-2.56, -4.44, -5.58/-2.40, -4.26/-0.50 |
| 2 | 1 and the latch through matched inverters | 1-4 | 3.95 (seed 3) | -1.80, -3.67, -3.95/-3.76, +0.78 |
| 2 | (the same) | 1-32 | 8.76 (seed 26) | every other seed within 5.32 mV, 29 within 4 mV; spreads 0.19 mV at most |
| 3 | 2 with vcmi ten times stiffer (not kept) | 1-4, 26 | 3.95 | seeds 1-4 the same brackets; seed 26 -7.5 mV |
| - | 2 with ee's and dle's inputs through ideal buffers (a diagnostic) | 14, 26 | - | seed 14 -5.5 -> -2.9 mV, seed 26 -7.7 mV |

Seed 26's static shift between trim and operation is neither the CTLE gates' common mode nor the
other slicers' kickback; it is not yet separated (pending slicer_offset).

### Design run of 2026-12-22 at ss (schematic), all 32 seeds

`python3 benches/offset.py --corner ss --dir DIR` (four workers beside other runs; the saturating
case judged again with `--judge-only` after its bisection's span went from 0.5 to 0.75 V, as seed
23 at code 511 lay past 0.5 V), and `--set wscale=2` (seeds 1-8). The clean-clone run's figures
are in the README.

| figure | ss | ss, wires doubled (seeds 1-8) |
|---|---|---|
| trimmed_offset_mv (worst) | 8.76 (seed 26) | 2.37 (seed 2) |
| offset_spread_mv (worst) | 0.19 | 0.19 |
| untrimmed_offset_sigma_mv (worst) | 51.7 (119.5, seed 23) | 29.6 (74.0) |
| chain gain, CTLE input to held T/H output | 0.938-1.033 | 0.944-0.987 |
| dac_dnl_lsb, all 511 steps (worst, seed; step) | 0.084 (seed 22; 255 -> 256); ff 0.068 | 0.068; ff 0.068 |
| dac_range_mv, dac_lsb_mv | +-362.9, 1.423 | +-362.9, 1.423 |
| sat_threshold_error_mv | 75.8 (seed 23, trim 172, at code 511: 536.1 mV against -22.1 at trim) | 16.3 |
| CPU | 217 s a seed (31,450 time points), DAC tables 106 s, saturating case 64 s, 7,122 s in all | 188 s a seed, 1,594 s in all |

## The bench's price (RY-3, RZ-4)

A seed is about 117 ns of transient at a 5 ps largest step: 31,450 time points on average, 155-210
CPU s a seed here (the second with four seeds and other runs side by side), against the
architecture's 52. The trim's timetable (11 votes of settle + 3 cycles) and the 16 trials are the
product's and the residual's; what the step costs is the deck's. Tried, by design runs on seed 2 at
ss (none kept):

1. **A larger step with breakpoints**: a largest step of 10, 20 and 50 ps, with breakpoints just
   before each clocked stretch and at both ends of each clock edge of its first two periods, and
   with both the decisions' and clk1g's bridges delayed past any step: the run stopped with the time
   step too small at the first or a later StrongARM evaluation of the first clocked stretch
   (8.16-8.57 ns), and with the clock running throughout at 10 ps (3.69 ns).
2. **A step guard**: a sine on 1 pF switched on by a PWL envelope around each clocked stretch, trim's
   code writes and the start, with 50 ps elsewhere: a 70 ps sine stopped at the first evaluation; a
   40 ps sine (about 2.8 ps steps) ran, at 30,084 time points and 117 CPU s against 30,272 and 103
   with a 5 ps step; with the clock running throughout and the guard only over the first 5 ns, the
   run stopped at 5.07 ns.
3. **Shorter clocked stretches**: 4 of the 8 periods before each vote and in each trial (the gated
   bench): 30,027 time points against 34,836 clocked throughout, but the trim landed 4 codes from
   the clocked one and the residual moved 3.4 mV with the stops: not a measure of the product.

## Tool facts met (design runs, 2026-12-21/22)

- d_cosim with ivlng stalls without an error past 32 outputs (33 hung, 32 ran: toy decks); the
  digital side keeps to 30.
- With the RTL side's output delay at 1 ps, ngspice stopped with the time step too small at its
  events whenever the step was larger; at 100 ps (longer than any step) it did not. The clk1g the
  RTL side sees comes from the deck (a PULSE through adc_bridge); a rise counts only 900 ps after
  the last (in a clocked run trim stepped early on apparent extra edges).
- A largest step over 5 ps stops StrongARM evaluations (above). 18 code pins switching together
  with 20 ps edges stopped the run at 5 ps; with 100 ps edges (or Gear integration) it passed.
- An operating point of the threshold DAC alone can land on a state that is no solution: a 67-fin
  NMOS's or a 100-fin PMOS's internal drain node at -17 to -26 kV, its external drain at 0.785 V
  with vdd at 0.735 V, and it stays there in a transient (at ff; at ss once 0.5 LSB off at the
  default reltol). Four fingers a switch did not stop it at ff, nor did leaving out the off switch
  of each leg; sweeping the supply up from zero did (each point from the one before). The DAC table
  reads the last point of that sweep, and its superposition check (0.05 LSB) caught every bad point.

## Figures

![offset at ss](offset_ss.png)
