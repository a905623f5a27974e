# rx16 offset bench

The trimmed input offset of the ctle -> th -> slicer chain under mismatch, with the logic's own
search closing the loop inside each seed's transient (*rx16 architecture*, benches: offset; DR-2,
DR-6, DR-7, DR-8, LR-9, RW-5, RX-3, R2-1). `python3 benches/offset.py --corner ss [--set
wscale=2]`; under the sign-off command it reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
$SIGNOFF_DIR. Files: benches/offset.py (decks, runs, figures), benches/offset_tb.sv (the digital
side in ngspice), rx16/offset.py (the measures), rx16/mismatch.py (the draws),
tools/plot_offset.py.

## The bench

- **Seeds.** 32 fixed seeds (1-32); `--seeds` takes a subset, and the sign-off run takes seeds 1-4
  (`--seeds 1-4 --no-compare`: a seed costs about 640 CPU s, so 32 would take about six hours of
  one core; the row slicer_seeds prints the count). rx16/mismatch.uniquify gives every device of ctle, th and
  slicer its own delvtrand, sigma 15 mV, one subcircuit copy per instance path; the sigma is
  printed.
- **Chain** (as cells/rx_lane.sp wires it, with its wire loads): the far end through 50 ohm a side
  into rx_term (as benches/calshort.sp), ctle at the corner's peaking code (the lane's pick: 0 at
  ss, 2 at tt, 1 at ff; `--pk`), both T/Hs, the even T/H's three slicers (dhe and ee with their
  DACs, dle held at code 256) and the odd T/H's three held at 256 (their ladders held at the code's
  operating point, as the lane's front-end deck does: decks.slicer_held_dac); q and qb loaded as by
  dfe_sel. The odd slicers are loads only: in silicon dho and eo trim in the same pass.
- **The clocks.** Bench drivers as the lane's front-end deck (fe_ckbuf, 15 ps edges, the lane's
  clock wires). The T/Hs and slicers share one gated clock: it stops with ck0 and ck180 both low
  (the slicers in reset, both T/Hs tracking through their PMOS), the slice's state in reset, and
  runs only for the last two clk1g cycles (16 periods) before each vote (RX-3). The gate switches
  between edges of ck0, and 62.5 ps later (a matched line) of ck180, so no runt pulse reaches a
  slicer.
- **Trim** (R2-1, DR-2): cal = 1 and the far end sending PRBS7 at 1.6 V peak to peak open circuit
  while the clock runs (its mid level while the clock stops; a design choice for the run time,
  the decisions all see live data). rtl/trim.sv itself runs in Icarus inside the transient
  (d_cosim): votes = 1, settle = 20 cycles written as over APB (six DAC time constants at ss,
  the architecture's least; the register's reset value 40 also covers lms's 2 h1 steps; `--settle`).
  The dhe decision goes to d[0], the ee decision to e[0]; trim's codes go to the two slicers'
  pins (100 ps edges). Only the pass that trims dhe and ee (fval = 1) is run: the bench moves on
  once its result is registered; the pass that trims dle is not simulated.
- **Residual** (RW-5): cal released, the far end holds a DC difference from a 10-bit code
  (64 mV open circuit full scale, about 62 uV a code at the CTLE input). Two bisections of 8 steps
  over codes 128..896, each trial a run of 8 periods at the approach level (code 992 from above,
  32 from below: the decisions before each trial are all 1s or all 0s), then 8 periods at the
  trial level, the clock stopped, the decision read a cycle later. The residual of a seed is the
  one of the two farther from zero; the spread is above less below. A bisection that ends at its
  bracket's bound fails the bench.
- **Referral** to the slicer input: the chain's gain from the CTLE input (v(tinp, tinn)) to the
  even T/H's held output, a least-squares line through the seed's own held samples (the last hold
  at the approach level and at the trial level of each of the 16 trials, at ck0's fall); the CTLE
  input averaged over the 0.4 ns before each hold. The code's scale comes from the same samples.
- **Untrimmed offset**: -(trim code - 256) LSB of each seed; the sigma over the seeds.
- **DNL** (DR-7): each seed's own dhe slicer (its draws), one operating point at codes 0, 511 and
  trim - 4 .. trim + 4: LSB the end-to-end step of refp - refn, DNL of each neighbouring pair
  around the trim code.
- **Saturating case** (DR-6): lms freezes a code sum within 6 codes of the DAC's ends, so the
  largest threshold code the logic sets is 511 (the least, 0). The seed with the lowest trim code
  is taken at code 511 and the seed with the highest at code 0, each slicer alone with its draws
  at a DC input at the chain's T/H common mode, thresholds by bisection (one deck a step) at the
  trim code, half way and the end code. sat_threshold_error_mv: the end code's threshold less
  (code - trim) LSB from the trim code's.
- **RX-3's comparison**: the first seed again with the clock running through the whole trim
  (cont), its trim code and residual against the gated run's.
- Prints trimmed_offset_mv, offset_spread_mv, seeds, untrimmed_offset_sigma_mv, dac_dnl_lsb,
  sat_threshold_error_mv, clocked_trim_code_diff, clocked_residual_diff_mv, the CPU of each part
  and cpu_s; writes offset_seeds.csv and offset.json for tools/plot_offset.py.

## Tool facts met (design runs, 2026-12-21/22)

- d_cosim with ivlng stalls without an error past 32 outputs (33 hung, 32 ran: toy decks); the
  digital side keeps to 30.
- With the RTL side's output delay at 1 ps, ngspice stopped with the time step too small at its
  events whenever the step was larger; at 100 ps (longer than any step) it did not. The clk1g the
  RTL side sees comes from the deck (a PULSE through adc_bridge); a rise counts only 900 ps after
  the last (in a clocked run trim stepped early on apparent extra edges).
- With a largest step of 10, 20 or 50 ps the first StrongARM evaluation of a window stopped the
  run (time step too small); 5 ps passed. A sine-forced step inside the windows only stopped a run
  in a quiet stretch. 18 code pins switching together with 20 ps edges stopped the run at 5 ps;
  with 100 ps edges (or Gear integration) it passed.

## Figures

See the end of this file (filled from the runs).

### Run of 2026-12-22 at ss (schematic), 6 of the 32 seeds

`python3 benches/offset.py --corner ss --seeds 1-6 --jobs 2 --no-compare --dir build/hC/ss` (seeds
1-4, then 5-6; two or three ngspice runs side by side on a shared machine), judged with
`--judge-only` and the continuously clocked seed 1 (run beside them). Not a sign-off figure:
6 seeds, not 32; wscale 2 was not run.

| figure | value |
|---|---|
| trimmed_offset_mv (worst of 6 seeds, seed 2) | 10.31 (limit 6) |
| offset_spread_mv (worst, seed 4) | 6.76 |
| residuals from above / below (mV) | -5.74/-1.79, +10.31/+10.31, +6.91/+6.91, -9.86/-3.10, -4.99/-4.99, -7.82/-2.92 |
| untrimmed_offset_sigma_mv (6 seeds) | 18.3 (worst 32.7) |
| chain gain, CTLE input to held T/H output | 0.943-0.984 |
| dac_dnl_lsb (trim - 4 .. trim + 4, worst: seed 6 across 255 -> 256) | 0.128; LSB 1.423 mV |
| sat_threshold_error_mv | 25.4 (seed 3, slicer alone: threshold 417.6 mV at code 511 and -3.3 mV at its trim code 233, a step of 421.0 mV where the ladder gives 278 x 1.423 = 395.6 mV; half way 5.7 mV over; seed 2 at code 0: 24.7 mV, half way 14.0 mV) |
| clocked seed 1: trim code, residual | 244 against 242 gated; -3.10/+0.85 mV against -5.74/-1.79 (clocked_trim_code_diff 2, clocked_residual_diff_mv 2.64) |
| CPU | 593-698 s a gated seed (68,160-68,180 time points, 309 ns), 1,247 s the clocked seed, DAC ops 35 s, saturating case 143 s |

The residual is not the DAC's: the trim lands within a code of the null that the chain's held
output and the DAC's ladder give at cal = 1 (seeds 1, 2: the held output at the trim votes, -17.1
and +11.0 mV, equals the line through the cal = 0 samples at zero input within 0.2 mV), yet the
slicer then decides 2-10 mV away from it, with no spread on seeds 2, 3 and 5. The even T/H's
three slicers (dhe and ee trimmed together, dle at 256) kick back on one 2.5 fF hold node, so one
slicer's threshold moves with the others' decisions (RW-5); at the residual dhe and ee both sit
at their own nulls. Not settled yet: see the report.

![offset at ss](offset_ss.png)
