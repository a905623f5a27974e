# Design failures: input network and CTLE

One note each: symptom, cause, fix. Figures are from the design benches named.

## Peaking capped near 7 dB with a switched degeneration capacitor
- Symptom: with the peaking code switching extra source capacitance through NMOS switches,
  peaking at 8 GHz reached only 4.2 to 7.4 dB over the four codes at tt (ctle_ac), and the
  high-frequency gain sat about 3.5 dB under g_m R_L.
- Cause: each switch's on-resistance stays in series with its capacitor; at 8 GHz the
  degeneration cannot fall below that resistance, which was comparable to 1/g_m (38 ohm).
- Fix: one fixed degeneration capacitor with no switch in its path; the code switches resistors
  in parallel with the degeneration resistor instead (a switch there only adds to a resistor).
  Peaking is now 6.6 to 9.1 dB at tt.

## Output common mode outside 0.40-0.55 V with mirror-only tails
- Symptom: 0.411 V at ss and 0.553 V at ff (ctle_ac), the ff value over the window.
- Cause: a mirrored tail current is fixed, so the load drop follows R (+-20%) while the output
  follows vdd (+-5%); no single drop fits both ends (it needs 0.231 V or more at ff and
  0.221 V or less at ss).
- Fix: part of each tail is a resistor to vss; its current rises as R falls and as the sources
  rise with vdd and vcm. Now 0.443 V ss, 0.483 V tt, 0.526 V ff.

## Bias diode of the wrong flavour for the PI
- Symptom: the first bias diode was slvt (4 fins, vbn 0.28 V) to match slvt CTLE tails, while
  the PI's tails, which share vbn, are lvt sized for an lvt diode at 10 uA a fin; at 0.28 V an
  lvt tail carries roughly a quarter of its intended current.
- Cause: one vbn serves two blocks; the mirror holds only between devices of one flavour.
- Fix: the diode is nmos_lvt, 2 fins (vbn 0.40 V at tt), and the CTLE's mirror tails are lvt too
  (100 fins, 50 x the diode).

## Series input switches slowing the signal
- Symptom: the first cut (24 + 24 fins a side) measured 264 ohm at tt and 388 ohm at ss from
  the operating point, a pole near 29 GHz at ss with the 14-16 fF gate.
- Cause: at the 0.45 V common mode the NMOS half of the gate has only 0.25 V of drive.
- Fix: 48 + 48 fins, about half the resistance; the extra capacitance costs 0.2 dB of return
  loss at ss, which has margin.

## rl deck measured nothing
- Symptom: `.meas ac ... max db(2*v(padp,padn)-1)` failed with "no such vector"; written as
  par('...') ngspice stopped with "no such function 'db'"; with no output line, ngspice in batch
  mode ran no analysis at all ("no .plot, .print or .fourier lines").
- Cause: a netlist .meas takes a saved vector, not an expression of vectors; batch mode needs an
  output line; with a .print line only the printed vectors are saved.
- Fix: two controlled sources, reading the pads and the source and driving nothing of the
  receiver, form S11 on a node of its own; the deck prints that node and measures vdb of it.
  Checked on known loads in rxfe_rlcheck (60 ohm with 300 fF: 8.2 dB at 8 GHz; 100 ohm a side:
  9.54 dB; 50 ohm: no reflection).

## Candidate faults the rl row does not catch
- Symptom: the T-coil's coupling sign reversed gave 10.0 dB at ss and the ESD capacitance moved
  to the pad 10.1 dB: both slips pass the 8 dB row.
- Cause: the coil has about 8 dB of margin at ss (15.8 dB), more than either slip costs.
- Fix: none to the design (it is not weakened so a fault gets caught); the planted fault is a
  termination sized per side to the 100 ohm differential value, 6.7 dB at ss.
