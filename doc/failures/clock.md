# Design failures: clock path (pi, clkgen)

One note a failure: symptom, cause, fix. Figures at tt unless stated.

## PI tails in triode, a third of the current
- Symptom: PI output swing 0.12 V where 0.38 V was planned; supply 0.47 mA for 1.28 mA of tails.
- Cause: one shared lvt pair of 16 fins needed 0.56 V of Vgs for 1.28 mA; from a 0.6 V gate
  that left 0.04 V across the tails.
- Fix: 20 uA units (0.64 mA in all), slvt input devices, input common mode raised to 0.55 V.

## Series switches cannot steer the tails
- Symptom: (sizing) an lvt switch conducts about 9 uA a fin at 50 mV; steering 0.64-1.28 mA
  through series switches at 0.7 V would need hundreds of fins.
- Cause: 0.7 V supply, no headroom for a switch between tail and pair.
- Fix: each unit tail is steered by its gate (vbn or vss), from gate drivers supplied by vbn;
  the pair signs are set by transmission-gate muxes on the pair inputs, not in the current path.

## Tail gates settled in 200 ps
- Symptom: the ck0 fall moved by 1-4 ps between the first and second period after a code step.
- Cause: the vbn-supplied gate drivers were lvt PMOS with |Vgs| = vbn = 0.4 V, two in series.
- Fix: slvt PMOS of 2 fins in the drivers.

## Phase jumped in the middle of each quadrant (INL 34 deg)
- Symptom: 8-code steps of 12, 10, 5, 3 ps in a quadrant where 7.8 ps each is ideal.
- Cause: the pairs switched fully on 20 ps input edges, so their currents were square waves;
  a weighted sum of squares keeps the edge of the larger one until the weights cross.
- Fix: a low-pass at each pair input (mux resistance and 30 fF, about 25 ps), 3 kohm source
  degeneration in each unit pair, and a 20 ps output pole: the pairs see and sum near-sines.

## clkgen held its output at a 60 mV input
- Symptom: ck0 stuck high when the PI's linearised output fell to 80 mV differential.
- Cause: the cross-coupled pair sat right after the first gain stage and latched.
- Fix: a third inverter stage before the cross-coupled pair; clkgen toggles at 60 mV a side.

## Operating point of the chain failed (NaN at vbn)
- Symptom: "Transient op failed, timestep too small" with PI and clkgen together; a plain `op`
  of the same deck converged after gmin stepping.
- Cause: every clkgen stage sits at its trip point at the operating point (self-biased input),
  which put the cross-coupled pair at its metastable point; the transient's first Newton
  attempt diverged.
- Fix: cross-coupled pair removed (the two identical chains keep the edges complementary), and
  the benches run `op` before `tran`, which then starts from that solution.

## ck0 duty 46%
- Symptom: ck0 and ck180 high 46% of the period with equal P and N fins in the last stage.
- Cause: the lvt PMOS is weaker than the NMOS at 0.7 V.
- Fix: 16 P fins against 14 N in the 30 fF driver: 49.7% from a sine input (about 1.4% a fin).

## A code jump of 8 dropped a ck0 edge
- Symptom: in the every-8th-code table run, a slot with no ck0 fall at codes 40 and 64.
- Cause: the bench jumped 8 codes in one step, moving 8 cells (and once a sign with weight 8),
  which the thermometer design never does in the lane (one code a step).
- Fix: the table bench passes through c - 1 before each multiple of 32; glitch slots are
  counted and left out of the INL instead of aborting the run.

## Open: code steps at carries disturb the phase for 100-250 ps (not fixed)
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
