# rx16 interpolator benches: pi and pistep

Two command benches on one deck of the slice's clock chain (rx16/pideck.py): the bench's I/Q
clock, the lane's bias block on a 20 uA bench reference, pi, clkgen and the T/H pair on ck0 and
ck180, with the lane's loads (2 fF of wire on pi's outputs; 6 fF of wire and 3.5 fF of slicer,
dfe_sel and demux pins on ck0 and ck180; 4 fF on ck4, ck2 and clk1g; 1.6 fF a side on the T/H
outputs). The code reaches pc6..pc0 from bench sources (20 ps edges behind 100 ohm): in pistep half a
register cycle before the register's edge, in pi 100 ps after the edge before; the register's
clock is a bench source or clkgen's own ckr, as in the lane. Bench sources are breakpoint-free (rx16/decks.py breakpoint_free), and
reset is released at 0.2 ns; no deck has .ic, .nodeset or a solver option.

ck0's phase is its fall after the bench's rising I crossing (50 ps + m x 125 ps), mod one
period; a code's phase is the circular mean of its falls in the window that the bench reads.
One code is 125/128 = 0.977 ps (2.81 deg).

## pi (benches/pi.py, slow corner)

    python3 benches/pi.py --corner ss --dir build/pi/ss [--part all|inl|settle|skew]

`--corner` takes a locked corner or a named crossing (tools/spice_header.py). `--part inl` runs
the sweep and the time step; `--part settle` the settle sweep; `--part skew` the mismatch seeds;
`all` every part (and then the settle sweep also reads the sweep's own reading of each carry code
against the hold: settle_sweep_ps). The sign-off command runs the three parts as three benches
side by side, pi, pisettle and piskew, each on a core of its own: on one core the whole took about
5,900 CPU s (4,626 for inl and settle, 1,302 for skew, in design runs), which would be the run's
longest by far.

1. **Sweep.** Codes 1..127 and then 0, +1 a register cycle on a 1 GHz bench register clock
   (eight ck0 periods), from 1.5 ns (ck0 has settled from reset by 1.2 ns at ss). The bench's ckr
   is high for 80 ps after each edge and the next code's pins change 100 ps after it, so none of
   the bench's own edges lies in the read window: a code is read from ck0's one fall 875-1000 ps
   after its register edge (a window with none or two fails the bench). A faster register did
   not settle: at ss a step still moved ck0 by 0.3-0.8 ps between 260 and 385 ps after its edge
   (design run, 2 GHz register: clkgen's self-biased input follows the interpolator's output with
   about 0.3 ns), and with the pins changing mid-cycle their switching moved the reading by up to
   0.6 ps. Code 0 is read after the 127 -> 0 step; its reading after reset is printed beside
   (code0_reset_ps). The sweep also counts its own glitches, as pistep does (sweep_glitches and
   its parts).
2. **INL, DNL.** The phases unwrapped along the codes (each step taken within half a turn; a
   phase that does not turn once forward over the codes fails); the ideal slope is the circle's,
   360/128 deg a code, with the offset that minimises the largest error (the best line), so
   inl_deg is half the residual's peak to peak. dnl_deg is the largest |step - 2.81 deg| over the
   128 steps, 127 -> 0 included. pi_codes.csv in the run folder holds code, phase and INL;
   tools/plot_pi.py draws doc/pi_ss.png from it.
3. **Settle sweep** (RW-1, RX-2). Each carry code (8, 32, 64, 0) is reached by three +1 steps at
   the sweep's rate and held 20 ns, 5.4 time constants of vbn at ss (about 3.7 ns: RX-2).
   settle_ps is the largest difference between the reading at the read delay (the fall 875-1000
   ps after the step) and the mean of the falls in the hold's last ns;
   settle_sweep_ps the largest difference between the sweep's reading of that code (after its
   whole ramp) and the same hold. The curve at 0.25 .. 16 ns is printed as a comment.
4. **Time step.** The carry stretch 28..36 (31 -> 32) at the bench's 2 ps and at 1 ps: tstep_ps is
   the largest difference of a code's reading, tstep_step_ps of a code step.
5. **interp_err_ps**: the largest error, over all 128 codes, of interpolating the model's code
   table as the model does (rx16/model_fit.py pi_phases and pi_phase: the table's phases
   unwrapped, code 128 one period after code 0, linear between). The model's table is code 0
   alone (rx16/charz.py run_pi), so the line through code 0 with one period over 128 codes.
   interp_codes_1ps is the fewest evenly spaced codes (1, 2, 4, ... from 0) whose table stays
   within 1 ps, with its error (interp_codes_1ps_err_ps): the table the architecture asks for.
6. **Skew** (LR-5). 32 fixed seeds (1..32), delvtrand drawn with sigma 15 mV on every device of
   pi, clkgen and both T/Hs (rx16/mismatch.py, one copy of a subcircuit an instance path, each
   T/H its own draws), code 0 from reset, the register on clkgen's own ckr. Both T/Hs hold one
   ramp (0.24 V differential up over 1.0-1.45 ns and back down by 1.9 ns, at 0.45 V); each T/H's
   held values 20 ps after its own clock's falls, fitted on each slope, give its sampling instant
   against a reference, its gain and its pedestal, which cancels between the slopes
   (rx16/pideck.py ramp_instant). The even T/H is referred to ck0's falls, the odd to ck0's
   falls one UI later, so skew = odd instant less even instant less one UI: the spacing error of
   the two paths' sampling instants. skew_ps is the worst seed's (with skew_seed), skew_mean_ps
   and skew_std_ps over the seeds. A seed whose clocks or T/Hs give no sampling instant is
   listed and counted (skew_dead_seeds); the bench then prints no skew_ps (the row
   pi_sampling_skew fails for want of it, pi_skew_dead_seeds with the count) and exits 0, as
   every simulation ran.

It prints cpu_s and its parts (cpu_sweep_s, cpu_settle_s, cpu_tstep_s, cpu_skew_s).

## pistep (benches/pistep.py, every corner)

    python3 benches/pistep.py --corner tt --dir build/pistep/tt

1. **Ramp.** Code 0 from reset, then +1 a cycle through all codes and 127 -> 0, -1 a cycle
   through all codes and 0 -> 127 (257 register edges), on a 2 GHz bench register clock (four
   ck0 periods a code) from 1.5 ns.
2. **Carries on the slice's ckr.** clkgen's 1 GHz ckr wired to pi's ckr as in the lane; for each
   quadrant carry 31/32, 63/64, 95/96, 127/0: c - 1 (a forward jump of 32 codes from the last
   carry, which only lengthens a pulse), c - 1 held, c, c - 1 again. The pins change half a ckr
   cycle before each rise, predicted from the ramp deck's ckr before its first code edge (the two
   decks are alike until then) and checked against the rises that came.
3. **Glitches**, each run from its first register edge: missing or extra ck0 edges (each interval
   between falls counted in periods: n > 1 is n - 1 missing edges, 0 an extra one); pulses, high
   or low, under 40 % of the period at vdd/2; steps over 2 codes: a code's phase (its falls in
   its register cycle, from 60 ps after the edge, averaged on the circle) against the code
   before, less the step the plan made, judged where the plan stepped +-1 (127 <-> 0 included).
   glitches is their sum over both decks; it also prints each kind, largest_step_codes and
   narrowest_pulse_ps.
4. **Time step.** The carry stretch 28..36 on the ramp's bench clock at the bench's 4 ps and at 1
   ps: tstep_ps and tstep_step_ps as in pi (code 28 is the jump from code 0 after reset: its
   window has not settled, so its step to 29 is the one that differs most).

`--rate 4` or `--rate 1` runs the ramp at 4 or 1 GHz. A register clock of up to 4 GHz is asked
for; the bench runs at 2 GHz, because at 4 GHz a code's two falls are taken 60-310 ps after its
edge, before the chain has settled at ss (18 steps over 2 codes at ss, 1 at tt; see the
figures); 1 GHz, the slice's own rate, would double the ramp's cost again.

It prints cpu_s and its parts (cpu_ramp_s, cpu_ckr_s, cpu_tstep_s).

### RX-2: the ff deck's time step

The ff deck stopped with "timestep too small" at maximum steps of 4 ps and more (the pending
list's pistep_deck_cpu named the bias's reference node). In this deck (design runs at ff,
2026-12-21, reset, codes 1..8 at 4 GHz, the first with the binary register) the node where ngspice's Newton stopped was the bench clock's pin
ckip, never the reference: at 6 ps at 0.28-0.30 ns, with PULSE sources and with breakpoint-free
ones alike, while 4 ps ran 3.75 ns with either. Tried, each for 0.6 ns at 6 ps:

| change | result |
|---|---|
| the bias block replaced by an ideal vbn and a resistive reference | stops at ckip, 0.30 ns: not the bias |
| Gear integration | stops at ckip, 0.21 ns |
| clkgen taken out | no operating point, at ckip |
| 20 fF at each bench clock pin | runs with the binary register; with the Gray-code register stops at ckip at 1.26 ns (3.8 ns carry stretch) |
| 100 fF at each pin (Gray-code register) | stops at ckip, 0.30 ns |
| the bench clock's 50 ohm made 1 mohm | runs with the binary register; with the Gray-code register stops at ckip, 0.28 ns |

So the bias and its reference are not the fault, and no cell was changed (cells/bias.sp is as it
was: the CTLE and the lane see nothing of this). Newton stops on the devices at the bench clock
pins, the sign muxes' transmission gates into their 30 fF filters, at the first clock edges
after reset, whatever the pin's own time constant: the cause is not found, and the failure at 6
ps is not mended. At 4 ps the deck ran at ff with the Gray-code register, with and without pin capacitance
(carry stretch, and pistep's whole ff run with it). pistep runs at 4 ps at every corner, its
time step proven on the carry stretch against the 1 ps deck in every run (tstep_ps,
tstep_step_ps). The decks here give the bench clock 20 fF a pin (rx16/pideck.py IQ_C), tried
against this failure and kept because every figure below was taken with it (1 ps with the 50
ohm, against 20 ps edges); the lane and the model's characterisation use
benches/lib/iq_source.sp without it.

## Figures

All from the schematic (ngspice 45, the hand-written cells as of 2026-12-21 with the
interpolator's Gray-code register and hazard-free decode that tools/gen_pi.py writes), design runs
of the benches as committed here, 2026-12-21, each on one core, up to three of these runs at
once beside other work (8 cores, 5-8 ngspice runs at once).

| bench, command | figure | value | limit or row |
|---|---|---|---|
| pi, `python3 benches/pi.py --corner ss --part inl` | inl_deg | 6.95 deg | <= 15 (target 8) |
| | dnl_deg | 2.09 deg (0.74 code); monotonic, steps 0.26-1.39 codes | - |
| | settle_ps (worst of 7->8, 31->32, 63->64, 127->0) | -0.033 ps (the others -0.025, +0.005, -0.026) | within 0.3 ps |
| | settle_sweep_ps | +0.032 ps | within 0.3 ps |
| | tstep_ps, tstep_step_ps (2 ps less 1 ps, 28..36) | 0.093 ps, 0.012 ps | - |
| | interp_err_ps (the model's table: code 0 alone) | 4.76 ps at code 116 | 1 ps (architecture, PI and clocks) |
| | interp_codes_1ps | 16 codes (0, 8, .. 120): 0.63 ps; 8 codes: 1.95 ps | - |
| | code0_reset_ps | -0.020 ps | - |
| | sweep_glitches | 0 (largest step 1.70 codes, narrowest pulse 59.3 ps) | 0 |
| | cpu_s (sweep, settle, tstep) | 4,626 (2,358, 1,685, 582) | pi 1,200 a run |
| pi, `python3 benches/pi.py --corner ss --part skew` | skew_dead_seeds | 20 of 32 | 0 |
| | skew_ps | not printed (the bench then exited 1; it now exits 0 with skew_dead_seeds printed); the 12 seeds that ran: -12.1 .. +11.8 ps, mean +1.5, sigma 7.4 | <= 2.5 ps (project row, LR-5) |
| | cpu_s | 1,302 | |
| pistep, `python3 benches/pistep.py --corner tt` | glitches | 1: a step of 2.07 codes (109 -> 110) on the 4 GHz ramp; none on ckr (largest 0.72) | 0 |
| | narrowest pulse, missing, extra | 60.5 ps, 0, 0 | |
| | tstep_ps, tstep_step_ps (4 ps less 1 ps) | 0.65, 0.10 ps | |
| | cpu_s (ramp, ckr, tstep) | 1,124 (736, 184, 205) | 900 |
| pistep, `--corner ss` | glitches | 18: steps of 2.08-3.62 codes on the 4 GHz ramp; none on ckr (largest 1.05) | 0 |
| | narrowest pulse, missing, extra | 58.2 ps, 0, 0 | |
| | tstep_ps, tstep_step_ps | 0.50, 0.10 ps | |
| | cpu_s | 1,139 (753, 223, 163) | 900 |
| pistep, `--corner ff` | glitches | 0 (largest step 1.89 codes on the ramp, 0.61 on ckr) | 0 |
| | narrowest pulse, missing, extra | 60.9 ps, 0, 0 | |
| | tstep_ps, tstep_step_ps | 0.90, 0.70 ps (0.07 ps without the jump code 28) | |
| | cpu_s | 1,317 (881, 221, 216) | 900 |
| pistep, `--corner ss --rate 2` | glitches | 1: a step of 2.001 codes on the 2 GHz ramp | 0 |
| | cpu_s | 1,919 (1,385, 236, 298) | |
| pistep, `--corner tt --rate 2` | glitches | 0 (largest step 1.62 codes on the 2 GHz ramp, 0.72 on ckr) | 0 |
| | tstep_ps, tstep_step_ps; cpu_s | 0.64, 0.06 ps; 2,032 (1,450, 242, 340) | |

The settled sweep's largest step is 1.39 codes at ss, so the steps over 2 codes that pistep
reads on its 4 GHz ramp at ss and tt are the chain's settling within a 250 ps register cycle
(its two falls are averaged from 60 ps after the edge), not the static code table: at 2 GHz the
ss ramp's largest step falls to 2.00 codes (one glitch, 0.001 code over the line) and the tt
ramp's to 1.62 (none). The interpolator is asked to settle a step within one register cycle,
and the slice's register cycle is ckr's 1 ns, on which no carry gave a glitch at any corner.
The row pi_step_glitches (0) is not met at tt and ss with the ramp at 4 GHz, nor at ss at 2
GHz; it is met at ff (4 GHz) and at tt at 2 GHz. No run had a missing or extra edge or a
narrow pulse.

The settle curves (ps against the 20 ns hold, from 0.25 ns after the step): 7->8 +0.80, +0.006
at 0.5 ns; 31->32 +0.65, +0.055; 63->64 +0.40, -0.031; 127->0 +0.04, -0.048; from 1 ns on within
0.12 ps, the bench's own ckr edge moving ck0 by up to 0.24 ps for the period after it (outside
the read window).

## Design failures met

- **Clocks stop under mismatch (LR-5).** With 15 mV on every device of pi, clkgen and the T/Hs at
  ss, 20 of the 32 seeds gave no sampling instant: in 17 ck0 or ck180 stopped (0-4 falls in 7
  periods), in 3 they ran irregularly or a T/H's held values left the ramp; the other 12 seeds'
  spacing errors spread from -12.1 to +11.8 ps against the 2.5 ps row (pi --part skew, ss,
  2026-12-21). Seed 1 again with mismatch on clkgen alone: ck0 stopped; on pi and the T/Hs
  alone: both clocks ran, spacing error +0.03 ps. The interpolator's output at ss is +-39 mV
  differential at code 0 (design runs, before and after the Gray-code register alike), so each
  of clkgen's single-ended input chains takes about 40 mV peak to peak through its coupling
  capacitor; the self-biased first stage cancels only its own trip point, and the mismatch of the
  DC-coupled second and third stages (and of the drivers) is of the order of that swing. Not
  mended here (clkgen and pi are not this bench's cells): a receiver that tolerates its offset
  (a differential stage ahead of the single-ended chains, offset-tolerant or self-biased stages,
  or a larger interpolator swing) is the fix to weigh; then this run again.
- **Settling of a code step (RW-1).** At ss a +1 step still moved ck0 by 0.3-0.8 ps between 260
  and 385 ps after its register edge, with the bench's pins changing 100 ps after the edge
  (design run, codes 40..47 on a 2 GHz register clock), and with the pins changing mid-cycle the
  reading moved by up to 0.6 ps more. Cause: clkgen's self-biased, AC-coupled input (10 kohm
  with about 21 fF, 0.3 ns at ss) follows the interpolator's output as its tails switch. Fix in
  the bench: one code a 1 ns register cycle, read in its last ck0 period, with all of the bench's
  own edges in the cycle's first 120 ps; the settle sweep shows the reading against a 20 ns hold.
  The same settling makes pistep's 4 GHz ramp read steps over 2 codes at ss (below).
- **A breakpoint-free PWL keeps its last slope.** ngspice's pwl() in a B source goes on past its
  last point with its last slope: reset made breakpoint-free (rising 0 -> vdd over 20 ps as its
  last segment) climbed to 5.5 V by 1.5 ns and the chain ran away. Every PWL that rx16/pideck.py
  writes ends flat at 1 us (FLAT_TO); rx16/decks.py breakpoint_free converts a PWL as it is, so
  a PWL that ends on a slope must end flat before it is converted.
- **The model's one-code table.** The model interpolates the code table of code 0 alone (a line
  of one period over 128 codes); at ss it misses the all-codes phase by up to 4.76 ps (code 116),
  against the 1 ps that the architecture allows its table. Sixteen evenly spaced codes (0, 8, ..
  120) stay within 0.63 ps; eight miss by 1.95 ps. rx16/charz.py's run_pi measures code 0 alone.
  Before the sweep was slowed to 1 GHz its unsettled readings stepped back between codes, which
  the model's table refuses (rx16/model_fit.py pi_phases: the phase must rise with the code).
- **ff time step (RX-2)**: above; not mended at 6 ps.
