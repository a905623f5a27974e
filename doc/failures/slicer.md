# Design failures: track-and-hold and slicer

One note each: symptom, cause, fix. Benches named are under benches/dev/.

## Device lines written with an M prefix
- Symptom: every bench run failed at once with "model type mismatch" on each transistor.
- Cause: the kit's BSIM-CMG models are loaded through OSDI and need instance names starting
  with N (project tool notes, "ngspice 45 with ASAP7").
- Fix: all devices in th and slicer are `N...`.

## Threshold DAC, first cut: reference pair at a lower common mode
- Symptom: slicer_dac at tt gave 0.90 mV a code near zero but 300 mV at code 56 and -300 mV
  at 456 (expansive), for a planned 1.5 mV a code.
- Cause: the ladders' outputs sat at vdd/2 = 0.35 V, 0.1 V below the input pair's common mode;
  near threshold the reference pair's gm is a fraction of the input pair's and grows fast with
  its gate voltage.
- Fix: a resistor pair to vdd and vss behind each ladder scales it and sets the reference
  common mode at 0.643*vdd = 0.45 V, the input's.

## Threshold DAC, second cut: reference pair above the input's common mode
- Symptom: with the reference common mode at 0.525 V and a reference pair 5/4 of the input pair,
  the LSB was 3.2 mV (planned 1.5).
- Cause: the same gm-against-common-mode slope, the other way.
- Fix: reference pair equal to the input pair at the same common mode, so the threshold is
  v(refp) - v(refn) itself; the divider sets 1.5 mV a code (tt: 1.495 mV measured).

## SR latch made the slicer repeat its last decision
- Symptom: slicer_ckq with +-15 mV alternating each cycle gave the same decision every cycle
  (op fell each time); at +-40 mV it followed. The DC bisection of slicer_dac had not shown it,
  since there every decision repeats the last one.
- Cause: a NAND SR latch driven straight from op/on: the gate whose output is about to switch
  couples its Miller charge into that StrongARM output only, which depends on what the latch
  holds: hysteresis between 15 and 40 mV.
- Fix: op/on drive equal inverters (opi, oni); q is set by a PMOS on `on` (off until on has
  fallen by |Vtp|, so almost no state-dependent charge) and reset by an NMOS on opi; qb the
  mirror; a weak rvt keeper holds through the reset. +-15 mV alternating now toggles q.

## NOR SR latch too slow
- Symptom: the intermediate fix (inverters into a NOR SR latch) gave clk-to-q about 38 ps for
  a rising q at 15 mV, tt, against a loop budget of 50 ps for slicer + mux + latch at ss.
- Cause: q rose only after qb fell: three stages, the last a stack of two PMOS.
- Fix: the driven latch above: 21.1 ps rising, 22.8 ps falling at tt.

## DAC's ends compressed (a symptom of the latch above)
- Symptom: with the NAND latch, slicer_dac at tt put codes 0 and 511 at -309/+308 mV, against
  +-382 mV from the ladder (codes 56 and 456 were on the line).
- Cause: the latch's hysteresis steering the bisection, not the DAC: after the latch fix, with
  nothing else changed, the ends read -385/+381 mV. Kickback into the reference nodes was ruled
  out: over 12 ns of clocking at code 511 their difference moved by 3 uV from the operating point.
- Fix: the latch fix.

## Open: decision memory of 0.6 mV (tt) to 1.4 mV (ss) left
- Symptom: slicer_dac at tt reads codes 255/256/257 at -2.09/+0.58/+2.09 mV while the DAC's
  own operating point gives -1.48/-0.02/+1.48 mV; 383/384 read 189.3/192.4 mV against
  190.3/191.8. The bench's DNL (0.77 LSB at 255-256, 1.04 at 383-384) is this memory, not the
  ladder's (0.01 LSB from the operating points). At ss the bench reads 255/256/257 at
  +0.30/+1.40/-0.30 mV: not monotonic, the memory (about 1.4 mV) larger than the LSB (1.19 mV).
- Cause (likely): what is left of the latch's state-dependent charge on op/on (the set PMOS's
  overlap capacitance to q); a 400 fF reference capacitor did not change it.
- Fix (not done): drive the set PMOS from a second inverter stage, or measure the threshold
  with a fresh latch state each step (the bench reads the fourth decision of a DC input).

## T/H did not settle at ss
- Symptom: th_hold at ss read a held value 3.7 mV short of a 50 mV input after a 100 mV step
  (7%), against 0.4 mV at tt.
- Cause: 4-fin transmission gates: at 0.665 V and 105 C the NMOS has only about 0.2 V of
  gate drive at the 0.45 V common mode, and the track window is cut by the clock buffer's delay.
- Fix: 6-fin gates and a 2.5 fF hold capacitor (was 3 fF): 0.3 mV at ss in the same bench.

## Hold "droop" that was the bench
- Symptom: th_hold first read the held sample moving 5-7 mV (tt) and 23 mV (ss) toward the
  new input within 20 ps of the sampling edge, then flat; 14 mV at ss even with the slicers'
  clocks stopped, so neither kickback nor leakage.
- Cause: the bench stepped the input 10 ps after the nominal edge, while the clock buffers put
  the real edge 8 ps (tt) to 14 ps (ss) later: the switches were still on.
- Fix: the input steps mid-bit (31 ps after the edge), as data does, and the figures are read
  at 25 ps (decision) and 55 ps; the bench prints the buffer's delay.

## Open: threshold scale follows the input common mode
- Symptom: slicer_dac, LSB at input common modes 0.40 / 0.45 / 0.55 V: tt 2.29 / 1.51 / 0.64 mV,
  ss 1.75 / 1.19 / 0.55 mV; the range at 0.55 V is +-208 mV (tt) and +-179 mV (ss), short of
  +-300 mV.
- Cause: the threshold is the reference difference scaled by the ratio of the two pairs' gm;
  the reference common mode is fixed at 0.643*vdd while the input's moves, and near threshold
  the gm ratio moves steeply with the gap.
- Fix (not done): derive the reference common mode from the T/H output's (a replica divider
  off the CTLE's common mode), or hold the CTLE's output common mode at 0.643*vdd +-20 mV.

## Open: the slicers' kickback moves the held sample
- Symptom: th_hold, held 50 mV sample 25 ps after the edge: 0.4 mV off at tt, 0.8 mV at ss,
  3.9 mV (8%) at ff, toward zero; a further 1-3 mV by 55 ps.
- Cause: the three slicers' input pairs kick the 4-5 fF hold node as they regenerate; at ff
  they regenerate before 25 ps. A slicer near its threshold can resolve after the others have
  kicked.
- Fix (not done): a larger hold capacitor (input capacitance allows about 2 fF more), or
  isolate each slicer's input pair (a cross-coupled neutralising pair or a smaller input pair).
