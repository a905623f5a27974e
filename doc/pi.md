# rx16 interpolator bench: pi and piskew

One command bench, benches/pi.py, on one deck of the slice's clock chain (rx16/pideck.py): the
bench's I/Q clock, the lane's bias block on a 20 uA bench reference, pi, clkgen and the T/H pair on
ck0 and ck180, with the lane's loads (2 fF of wire on pi's outputs; 6 fF of wire and 3.5 fF of
slicer, dfe_sel and demux pins on ck0 and ck180; 4 fF on ck4, ck2 and clk1g; 1.6 fF a side on the
T/H outputs). pi's code register is clocked by clkgen's own ckr, as in the lane; the code reaches
pc6..pc0 from bench sources (20 ps edges behind 100 ohm). Bench sources are breakpoint-free
(rx16/decks.py breakpoint_free), reset is released at 0.2 ns, and no deck has .ic, .nodeset or a
solver option. The sign-off command runs it as two benches: `pi` at every corner and `piskew` at
ss (*rx16 architecture*, benches: pi; RY-2, RZ-2, LR-5, RZ-1).

ck0's phase is its fall after the bench's rising I crossing (50 ps + m x 125 ps), mod one period.
One code is 125/128 = 0.977 ps (2.81 deg).

## pi (every corner)

    python3 benches/pi.py --corner tt --dir build/pi/tt [--part ramp]

`--corner` takes a locked corner or a named crossing (tools/spice_header.py); the hold and the
time-step proof run at ss alone. `--edges N` runs a short ramp of N register edges, to price the
deck (its readings, glitches and cpu_s; no INL).

1. **ckr's first rise.** A prelude deck, the chain with code 0 from reset to 2.55 ns, gives ckr's
   first rise at or after 1.5 ns (ck0 has settled from reset by 1.2 ns at ss): t0, the ramp's first
   register edge. The ramp's deck is the same as the prelude until its pins first change, 0.75 ns
   before t0.
2. **The ramp** (RY-2, RZ-2). From code 0 in reset, +1 a ckr cycle through all 128 codes and
   127 -> 0, and at each quadrant carry the step taken back and again inside the ramp (30, 31, 32,
   31, 32, 33; likewise 63/64, 95/96 and 127/0 at the end: ..., 127, 0, 127, 0): 136 register edges,
   never a step of more than one code. At ss the ramp holds code 8 after 7 -> 8, the carry that
   moved ck0 most, for 20 more ckr cycles (156 edges).
3. **ckr's rises predicted and checked.** ckr is ck0 / 8 and ck0 moves 0.977 ps a code, so rise k
   is t0 + k x 1 ns, later by 0.977 ps for every code stepped before it (pideck.predict_rises). The
   pins of each code change 0.75 ns before its predicted rise, 0.25 ns after the rise before: clear
   of the register's setup and hold and of both readings. The bench takes ckr's rises at the
   interpolator's ckr pin and fails unless exactly one came within 20 ps of each prediction, none
   between, and no pin moved within 0.1 ns of any of them (pideck.check_rises). The largest miss is
   printed (ckr_rise_err_ps: INL on the line through code 0, 2.8-4.6 ps).
4. **Readings.** A code's reading is the circular mean of ck0's falls from 0.875 ns after its rise
   to 60 ps after the next rise, one fall or two (the code reaches ck0 no sooner than 60 ps after its
   rise: register, decode, pi and clkgen; at ff ck0's falls lie within a picosecond of the 0.875 ns
   and 1.0 ns marks). Beside it, ck0's first fall from 0.5 ns after the rise: settle_mid_ps is the
   largest of that less the reading, the settle within the cycle (with settle_mid_code). A window
   with no fall fails the bench. Code 0 is read after 127 -> 0; its reading from reset, the window
   before t0, is printed beside (code0_reset_ps). pi_ramp.csv in the run folder holds each cycle's
   code, its rise (came and predicted), its reading and its mid-cycle reading.
5. **INL, DNL.** Each code's reading after the ramp's first +1 step onto it (pideck.ramp_readings);
   the readings after the dips' -1 and +1 steps are re-readings, and dip_ps is the largest of a
   re-reading less the first. The phases unwrapped along the codes (each step taken within half a
   turn; a phase that does not turn once forward over the codes fails); the ideal slope is the
   circle's, 360/128 deg a code, with the offset that minimises the largest error (the best line),
   so inl_deg is half the residual's peak to peak. dnl_deg is the largest |step - 2.81 deg| over
   the 128 steps, 127 -> 0 included. pi_codes.csv holds code, phase and INL; tools/plot_pi.py draws
   doc/pi_ss.png from it (`make pi-plot PI_DIR=...`).
6. **Glitches** (DR-3, RY-2), over the ramp from its first register edge, each code's cycle from 60
   ps after its rise to 60 ps after the next (pideck.count_glitches): missing or extra ck0 edges
   (each interval between falls counted in periods: n > 1 is n - 1 missing edges, 0 an extra one);
   pulses, high or low, under 40 % of the period at vdd/2; steps over 2 codes: a cycle's phase (its
   falls averaged on the circle) against the cycle before, every step judged (the plan never steps
   more than one code, and a held code none). glitches is their sum; missing_edges, extra_edges,
   narrow_pulses, big_steps, largest_step_codes and narrowest_pulse_ps beside it.
7. **Settle** (ss; RW-1, RX-2, RZ-2). settle_ps is code 8's reading after 7 -> 8 less the mean of its
   falls 19-20 ns after the step (5.4 time constants of vbn at ss, about 3.7 ns; the pins of code 9
   move 20.25 ns after it). The curve (ck0's first fall 0.25 .. 16 ns after the step, less the same
   mean) is printed as a comment.
8. **Time step** (ss; RX-2). The ramp's first nine edges (codes 1 .. 8 and 8 held once: the 7 -> 8
   carry) again at a 1 ps maximum step: tstep_ps is the largest difference of a code's reading
   (code 0 from reset included) from the ramp deck's at 2 ps, tstep_step_ps that of a code step.
9. **interp_err_ps**: the largest error, over all 128 codes, of interpolating the model's code
   table as the model does (rx16/model_fit.py pi_phases and pi_phase: the table's phases
   unwrapped, code 128 one period after code 0, linear between). The model's table is code 0
   alone (rx16/charz.py run_pi), so the line through code 0 with one period over 128 codes.
   interp_codes_1ps is the fewest evenly spaced codes (1, 2, 4, ... from 0) whose table stays
   within 1 ps, with its error (interp_codes_1ps_err_ps): the table the architecture asks for.

It prints cpu_s and its parts (cpu_prelude_s, cpu_ramp_s, and at ss cpu_tstep_s). The maximum time
step is 2 ps at every corner (RX-2, below), proven at ss against 1 ps.

## piskew (slow corner)

    python3 benches/pi.py --corner ss --part skew --dir build/pi/ss-skew

LR-5, RZ-1. 32 fixed seeds (1..32), delvtrand drawn with sigma 15 mV on every device of pi, clkgen
and both T/Hs (rx16/mismatch.py, one copy of a subcircuit an instance path, each T/H its own
draws), code 0 from reset, the register on clkgen's own ckr. Both T/Hs hold one ramp (0.24 V
differential up over 1.0-1.45 ns and back down by 1.9 ns, at 0.45 V); each T/H's held values 20 ps
after its own clock's falls, fitted on each slope, give its sampling instant against a reference,
its gain and its pedestal, which cancels between the slopes (pideck.ramp_instant). The even T/H is
referred to ck0's falls, the odd to ck0's falls one UI later, so skew = odd instant less even
instant less one UI: the spacing error of the two paths' sampling instants. skew_ps is the worst
seed's (with skew_seed), skew_mean_ps and skew_std_ps over the seeds. A seed whose clocks or T/Hs
give no sampling instant is listed and counted (skew_dead_seeds); the bench then prints no skew_ps
(the row pi_sampling_skew fails for want of it, pi_skew_dead_seeds with the count) and exits 0, as
every simulation ran.

Beside each seed's spacing it prints ck0's and ck180's duty (%) and ck180's fall after ck0's (ps),
each the whole cycle over 1.0-1.9 ns farthest from its nominal (50 %, 62.5 ps), as the timing
bench takes them (pideck.seed_clocks on rx16/timing.py), in its log and in pi_skew.csv in the run
folder; a clock with no whole cycle there, or with a cycle more than a fifth away from 125 ps, gives
no duty and the table says why. duty_err_pct is the duty farthest from 50 % over both clocks of
the seeds that gave one, less 50 (with duty_err_seed), and duty_seeds counts those seeds. The
bench works with whatever clkgen it is given, through its pins (inp inn rstn ck0 ck180 ck4 ck2
clk1g ckr vdd vss); rx16/mismatch.py does not read continuation lines, so a clkgen written with
them stops this part with a message.

It prints cpu_s (cpu_skew_s).

## The clock path under mismatch (clkgen, RY-1, RZ-1, LR-5)

The two T/Hs sample on ck0's and ck180's edges: each T/H's instant is set mostly by its PMOS
switch turning off as the other path's clock rises, and partly by its NMOS switch as its own
clock falls. So the spacing of the two instants moves with the difference of the two clocks'
duties, about T (D180 - D0) / 2: 0.63 ps for each percent. At ss every device carries 15 mV of
threshold sigma, and the worst of 32 seeds lies about 2.3 sigma out, so the spacing error's sigma
must stay near 1.1 ps for the 2.5 ps row, about 1.2% of duty difference, or 0.85% of duty a chain.

### The budget, term by term (ss, each clock chain single-ended from one side of the interpolator)

| term | how it enters | the clkgen that stopped under mismatch | this clkgen |
|---|---|---|---|
| offset over slope of each DC-coupled stage | Vos / (2 pi f A) on each edge, opposite on the two: duty 2 Vos / (2 pi f A T) | stages 2 and 3 DC-coupled behind a 20 mV-a-side input at 1 mV/ps: their 10-15 mV of trip mismatch is 10-15 ps, and the chain stops where it exceeds the swing (20 of 32 seeds) | none: every stage ahead of the decision is AC-coupled and self-biased at its own trip point, so its offset never reaches the next stage; measured with mismatch on the two linear stages alone: 0.11 ps sigma of skew |
| the first saturating stage's duty | a self-biased stage that saturates holds its output's mean, not its crossing: d = (Vm - vdd/2) / (vdd + pi A); here its bias comes from the chain's own clock, so d = K m / (1 + K) with K = vdd / (pi A) and m = (Vm - vdd/2) / vdd, 1.6% sigma for 10.6 mV of trip mismatch | - | A about 0.15 V at ss (two linear stages of gain 3), K about 1.4: 0.9% a chain by hand; measured alone: 0.72 ps sigma |
| a correction loop's detector | the loop's detector is the saturating stage's own trip point through an ideal resistor: no second detector, no offset of its own beyond m above | - | in the row above |
| the drivers' duty and the two chains' delay | rise and fall set by different devices; a delay common to both edges of one clock moves both T/Hs' instants alike (to first order), so only duty enters | two stages, 25/20 fins: 0.8 ps sigma (design run, mismatch on the drivers alone) | inside the loop, divided by 1 + K: 0.31 ps sigma |
| the T/H switches | 15 mV of switch threshold over the clock edge's slope at the switch | - | 0.50 ps sigma, mean +0.25 ps (a 35/28-fin last driver stage) |
| the interpolator | outp and outn carry the pair currents' complementary parts; mismatch moves the common mode, which the coupling capacitors block | - | 0.15 ps sigma |
| sum (root of squares) | | | 0.95 ps sigma, worst of 32 about 2.2 ps plus the 0.3 ps mean |

Sigma figures: design runs of 2026-12-22 on the schematic, 8 seeds each with 15 mV sigma on the
named devices only (seeds 1-8 of the bench's draws), the skew read as the bench reads it from
the T/Hs' held ramp, 2.0-2.9 ns after reset.

### The structure chosen from it

A larger swing alone cannot meet it (the first saturating stage's term falls only as
vdd/(vdd + pi A), and the linear stages cannot swing past about 0.25 V a side at 0.665 V), and a
CML decision moves its 21 mV pair offset over a differential slope into the duty at 2 Vos/slope,
twice the self-biased stage's error at the same swing. So each chain is:

1. two linear stages, each an 8-fin slvt inverter AC-coupled through 20 fF and self-biased
   through 20 kohm (gain 3 at 8 GHz at ss; lvt with 10 kohm gave 1.0): their own offsets stop at
   the next coupling capacitor;
2. the first saturating stage, AC-coupled, whose input is biased through 8 kohm from the chain's
   own clock: the loop holds the clock's mean at this stage's trip point, so the drivers' duty
   error is divided by 1 + K, and no active detector adds an offset;
3. a two-stage driver (lvt 18/12, then 35/28 fins for fast edges at the T/H switches).

Every self-biased stage has its own reset device: the first linear stage and the saturating
stage pull their input up (1 and 4 fins), the second linear stage pulls its input down (an NMOS
on an active-high reset from one inverter), so ck0 = ck180 = 0 and every stage sits 130 mV or more
from its trip point in reset, and the first rise at the release kicks the next stage towards its
trip point rather than past it. The 4-fin pull-up on the saturating stage holds its input at
0.47-0.58 V against its 8 kohm to the low clock; with 1 fin it rested at its trip point.

The price: the AC-coupled stages recover from their reset levels one after another, so ck0's
fall is within 0.1 ps of its settled phase 2.0 ns after reset at ss (1.5 ns at tt, 1.0 at ff),
where the stage it replaced settled by 1.2 ns. The benches read after that: the model's code
table and aperture run read ck0 from 2.2 ns (rx16/decks.py PI_READ_FROM, rx16/charz.py AP_RAMP),
and the pi benches start their ramps later by the same 1 ns.

### Attempts at pi_sampling_skew (2.5 ps at the worst of 32 seeds)

Design runs of 2026-12-22, each with 15 mV on every device of pi, clkgen and both T/Hs at ss, the
skew read as piskew reads it (its ramp 1 ns later than the bench then had it, after the chain has
settled); none had a seed whose clocks stopped.

| attempt | clkgen | seeds | worst | sigma, mean |
|---|---|---|---|---|
| 1 | two linear slvt stages (8 fins, 20 kohm), the saturating stage (12:8 slvt) biased from the clock through 8 kohm, driver 18/12 slvt then 25/20 lvt | 1-16 | +3.64 ps | 1.48, +0.40 ps |
| - | as 1, the saturating stage self-biased from its own output | 1-16 | +3.39 ps | 1.73, +0.18 ps |
| 2 | a third linear stage (4 fins, 10 kohm) for a larger swing at the saturating stage (K smaller) | 1-12 | -3.19 ps | about 1.7 ps; its start after reset 0.5 ns slower |
| - | three linear stages of 8, 8 and 4 fins at 20 kohm | 1-15 | +2.44 ps | 1.40, +0.30 ps |
| 3 (kept) | as 1, the last driver stage 35/28 for faster edges at the T/H switches, the first driver stage lvt | 1-32 | +2.68 ps (seed 4) | 1.15, +0.31 ps |

Attempt 3 through the bench itself (`python3 benches/pi.py --corner ss --part skew`, design run of
2026-12-22, 1,122 CPU s beside other runs): skew_dead_seeds 0, skew_ps +2.678 ps (seed 4),
+2.673 at seed 13, mean +0.31, sigma 1.15 ps; ck0's duty 47.7-53.1 % and ck180's 48.7-54.4 %
over the seeds, ck180's fall 60.2-65.8 ps after ck0's. The row stays unmet by 0.18 ps
(pending pi_sampling_skew). The budget says where the rest is: the saturating stage's trip
mismatch (0.72 ps sigma) and the T/H switches (0.50 ps); the first falls only as the linear
stages' swing grows, which attempt 2 showed does not pay at 0.665 V, and the second is the T/H's.

Without mismatch the clocks' duty is 50.1-50.5 % at tt, ss and ff and each with doubled wires,
ck180's fall 62.3-62.4 ps after ck0's (timing bench, design runs of 2026-12-22; rows ck0_duty,
ck180_duty, ck180_fall_spacing).

## Figures

All from the schematic (ngspice 45, the hand-written cells as of 2026-12-22: the interpolator's
Gray-code register and decode, clkgen rebuilt to the budget above), design runs of the bench as it
stands here on 2026-12-22, each on one core, four at once beside other work (8 cores, load 5-9).
The same bench on clkgen as it was at b27c5ad gave INL 3.63, 7.00 and 5.53 deg at tt, ss and ff,
no glitch, and settle_ps -0.0007 ps at ss.

| figure | tt | ss | ff | limit or row |
|---|---|---|---|---|
| command | `python3 benches/pi.py --corner tt --dir build/pi/tt` | `... --corner ss ...` | `... --corner ff ...` | |
| inl_deg | 3.30 | 4.13 | 5.01 | <= 15 at ss (pi_inl; target 8) |
| dnl_deg | 1.04 | 1.58 | 1.35 | - |
| glitches (missing, extra edges, narrow pulses, steps over 2 codes) | 0 (0, 0, 0, 0) | 0 (0, 0, 0, 0) | 0 (0, 0, 0, 0) | 0 at every corner (pi_step_glitches) |
| largest_step_codes | 1.29 | 1.47 | 1.42 | 2 |
| narrowest_pulse_ps | 61.3 | 59.3 | 61.7 | 50 (40 % of the period) |
| settle_mid_ps (code): ck0's first fall from 0.5 ns less the reading | -0.186 (109) | +0.182 (95) | -0.090 (95) | - |
| dip_ps: a dip's re-reading less the ramp's reading | -0.014 | +0.026 | +0.039 | - |
| code0_reset_ps | +0.052 | -0.209 | -0.013 | - |
| ckr_rise_err_ps: a rise less its prediction, largest | -1.31 | -2.54 | -2.42 | within 20 (the bench's check) |
| interp_err_ps (code): the model's one-code table | 1.29 (39) | 2.28 (9) | 2.12 (40) | 1 ps (*rx16 architecture*, PI and clocks) |
| interp_codes_1ps (error) | 16 (0.47 ps) | 16 (0.44 ps) | 16 (0.51 ps) | - |
| settle_ps: code 8 read after 7 -> 8 less the hold | - | -0.018 | - | within 0.3 ps at ss (pi_settle) |
| tstep_ps, tstep_step_ps (2 ps less 1 ps, codes 0 .. 8, 8) | - | +0.098, -0.021 | - | - |
| cpu_s (prelude, ramp, time step) | 1,614.7 (43.3, 1,571.3) | 1,834.0 (35.8, 1,603.9, 194.3) | 1,652.6 (38.9, 1,613.7) | run table: 1,000, 1,500, 1,000 on the machine that ran b27c5ad's clean-clone CI |

The bench's first code edge is ckr's first rise after 2.0 ns (T_FIRST), once clkgen has settled
from reset; code0_reset_ps, the reading of code 0 before it, is the one figure that still sees
the last of that settling at ss.

The ramp is 136 ckr cycles (138 ns; 156 cycles and 158 ns at ss) at a 2 ps maximum step, 69,000
time points (79,000 at ss), 9-12 CPU s a simulated ns as the load varied. This machine's speed
against the run table's machine was not measured (pi_bench_cpu).

| figure | piskew, ss: `python3 benches/pi.py --corner ss --part skew` (design run of 2026-12-22) | limit or row |
|---|---|---|
| skew_dead_seeds | 0 of 32 (20 with clkgen as at b27c5ad) | 0 (pi_skew_dead_seeds) |
| skew_ps (seed) | +2.678 (4); mean +0.31, sigma 1.15 | within 2.5 ps (pi_sampling_skew, LR-5) |
| duty_err_pct (seed) | 4.42 (13: ck180 54.4 %); ck0 47.7-53.1 %, ck180 48.7-54.4 % | 48-52 % (*rx16 architecture*, clkgen) |
| ck180's fall after ck0's | 60.2-65.8 ps | 60-65 ps |
| cpu_s | 1,122 (beside three pi runs) | run table: 750 |

The seeds' table is in the run's log and pi_skew.csv.

At ss code 8, read 0.875-1.06 ns after 7 -> 8, lies -0.018 ps from its mean 19-20 ns into the
hold. ck0's first fall after the step, against that mean: +0.755 ps at 0.25 ns, -0.125 at 0.5 ns,
+0.024 at 1 ns and +0.020 to +0.036 ps at 2, 4, 8 and 16 ns (each the first fall after a ckr rise).
Mid-cycle, 0.5 ns after a rise, ck0 lies up to 0.19 ps from its reading at the cycle's end at
every corner. The dips' re-readings agree with the ramp's readings within 0.04 ps: stepping back
across a quadrant carry reads the same phase as stepping onto it. The time step: at 2 ps every
reading of codes 0 .. 8 lies 0.070-0.098 ps late against 1 ps, and its steps within 0.021 ps.

## RX-2: the ff deck's time step

The ff deck stopped with "timestep too small" at maximum steps of 6 ps (design runs at ff,
2026-12-21, reset, codes 1..8 at 4 GHz, the first with the binary register): the node where
ngspice's Newton stopped was the bench clock's pin ckip, 0.21-0.30 ns after reset, never the
bias's reference. Tried, each for 0.6 ns at 6 ps:

| change | result |
|---|---|
| the bias block replaced by an ideal vbn and a resistive reference | stops at ckip, 0.30 ns: not the bias |
| Gear integration | stops at ckip, 0.21 ns |
| clkgen taken out | no operating point, at ckip |
| 20 fF at each bench clock pin | runs with the binary register; with the Gray-code register stops at ckip at 1.26 ns (3.8 ns carry stretch) |
| 100 fF at each pin (Gray-code register) | stops at ckip, 0.30 ns |
| the bench clock's 50 ohm made 1 mohm | runs with the binary register; with the Gray-code register stops at ckip, 0.28 ns |

So the bias and its reference are not the fault, and no cell was changed. Newton stops on the
devices at the bench clock pins, the sign muxes' transmission gates into their 30 fF filters, at
the first clock edges after reset, whatever the pin's own time constant: the cause is not found,
and the failure at 6 ps is not mended. The bench runs at 2 ps at every corner, its step proven at
ss against 1 ps on the ramp's own first codes in every run (tstep_ps, tstep_step_ps). Short ramps
(`--edges 6`, design runs of 2026-12-22) ran at 3 ps at tt, ss and ff, 25 % (tt) and 29 % (ff)
cheaper than at 2 ps; at tt their readings lay 0.28-0.34 ps late against 1 ps (0.11-0.13 ps at 2
ps, 0.53-0.67 at 4 ps) and their steps within 0.06 ps of it (0.016 at 2 ps, 0.11 at 4 ps). Not
taken: a lever for the run table (pi_bench_cpu), to be proven on the whole ramp first. The decks
give the bench clock 20 fF a pin (rx16/pideck.py IQ_C), tried against this failure and kept
because every figure here was taken with it (1 ps with the 50 ohm, against 20 ps edges); the lane
and the model's characterisation use benches/lib/iq_source.sp without it.

## Design failures met

- **Clocks stopped under mismatch (LR-5, RY-1, RZ-1; mended).** With clkgen as it was at b27c5ad
  and 15 mV on every device of pi, clkgen and the T/Hs at ss, 20 of the 32 seeds gave no sampling
  instant (ck0 or ck180 stopped in 16), and the other 12 spread from -12.1 to +11.8 ps, duties
  36.3-70.2 % (piskew, ss, 2026-12-22). Cause: the DC-coupled second and third stages behind the
  self-biased first, whose trip mismatch is of the order of the interpolator's 20 mV a side. Fix:
  clkgen rebuilt to the budget above; no seed stops.
- **Settling of a code step (RW-1).** At ss a +1 step still moved ck0 by 0.3-0.8 ps between 260 and
  385 ps after its register edge on a 2 GHz bench register clock (design run, 2026-12-21), and with
  the pins changing mid-cycle the reading moved by up to 0.6 ps more. Cause: clkgen's self-biased,
  AC-coupled input (10 kohm with about 21 fF, 0.3 ns at ss) follows the interpolator's output as its
  tails switch. Fix in the bench: one code a 1 ns ckr cycle, as the product steps it, read from
  0.875 ns after its rise, the pins moving 0.25 ns after the rise before; the mid-cycle reading and the 20
  ns hold show what is left.
- **Ramps faster than the product's register read unsettled steps (RY-2).** The retired pistep bench
  registered its ramp from the bench at 4 GHz and then 2 GHz to save CPU: at ss it read steps of
  2.08-3.62 codes at 4 GHz (18 glitches) and one of 2.001 codes at 2 GHz, the chain settling within
  the faster cycle. The product's register runs on ckr at 1 GHz and the logic moves the code one
  step a cycle at most, so the bench now judges that rate alone.
- **A read window of one period can hold no fall.** The first ff run of this bench read each code,
  and its mid-cycle reading, in windows of exactly one period (0.875 ns to the next rise, 0.5-0.625
  ns) and stopped at 21.8 ns on a mid-cycle window with no fall: at ff clkgen's ckr rises about 62.5
  ps after a ck0 rise, so ck0's falls lie within a picosecond of those windows' ends, and a period
  stretched by a settling step put none inside. Fix: the reading's window runs on to 60 ps after the
  next rise (one or two falls, averaged), inside the code's own latency, and the mid-cycle reading
  takes the first fall from 0.5 ns. The first run's waves, read again, gave the final run's figures.
- **A breakpoint-free PWL keeps its last slope.** ngspice's pwl() in a B source goes on past its
  last point with its last slope: reset made breakpoint-free (rising 0 -> vdd over 20 ps as its last
  segment) climbed to 5.5 V by 1.5 ns and the chain ran away. Every PWL that rx16/pideck.py writes
  ends flat at 1 us (FLAT_TO); rx16/decks.py breakpoint_free converts a PWL as it is, so a PWL that
  ends on a slope must end flat before it is converted.
- **The model's one-code table.** The model interpolates the code table of code 0 alone (a line of
  one period over 128 codes); at ss it misses the all-codes phase by 4.81 ps (code 116; 2.50 at tt,
  3.25 at ff), against the 1 ps that the architecture allows its table. Sixteen evenly spaced codes
  (0, 8, .. 120) stay within 0.62 ps at ss (0.27 at tt, 0.61 at ff). rx16/charz.py's run_pi measures
  code 0 alone.
- **ff time step (RX-2)**: above; not mended at 6 ps.
