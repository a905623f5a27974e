# rx16 logic flow

The bench `flow` (flow/run.py, `make flow`) takes rx16_logic through the kit's stock OpenROAD
flow on ASAP7 at 1 GHz with two OpenROAD threads (`make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk ... finish`), runs the platform's KLayout DRC deck on the finished
GDS (`make drc`), then times the routed netlist in OpenSTA (flow/sta.tcl) with the SPEF from the
routed layout and the flow's SDC, once with the slow corner's libraries and once with the fast
corner's, one corner loaded at a time. It works in $SIGNOFF_DIR (build/flow by hand), from a
clean folder, and prints:

| figure | what |
|---|---|
| drc_errors | markers in the deck's report (6_drc.lyrdb) |
| drc_RULE | markers of each rule that has any (a rule with a blank name, M1.S.2, by its description) |
| route_violations | the detailed router's violations (5_2_route.json) |
| derate_pct | the derate as OpenSTA applied it: the arrivals' ratio with and without it |
| setup_slack_slow_ps, hold_slack_slow_ps, setup_slack_fast_ps, hold_slack_fast_ps | worst slacks, SDC derate in |
| flow_cpu_s, drc_cpu_s, cpu_s | CPU seconds of the flow to the finished layout, of the deck, and of all with STA |

flow/sta.tcl takes LIBS (that corner's Liberty), NETLIST, SDC and SPEF from the environment and
prints `flow_sta NAME = VALUE` lines (times in ps) for rx16/flow.py; its check_setup section
must be empty. Build products stay in build/ and none is committed. In flow/config.mk comments
stand above their lines: Make keeps the blanks before a trailing comment in a value.

A missing tool or report, a failed step, a check_setup finding or an unparsed number exits
non-zero with no figure. There is no LVS: the flow's `make lvs` fails as installed on this
machine, and no LVS figure is claimed.

## Settings (flow/config.mk)

- Synthesis maps on the slow libraries (CORNER = WC); placement, tree and routing repair both
  corners (CORNERS = slow fast) with the SDC's 5% derate and 20 ps of setup and hold margin.
- ADDER_MAP_FILE is empty: the platform's map of adders onto its full-adder cells gives a ripple
  of FAx1 cells, about 60 ps a bit at the slow corner, so every adder over about 12 bits missed
  1 GHz there. Yosys's own carry tree, mapped by ABC, meets it (below).
- A square core at 40% utilisation, placement density 0.55; no metric reports between steps
  (SKIP_REPORT_METRICS) and no last-gasp repair (SKIP_LAST_GASP): the routed layout's timing is
  judged again by flow/sta.tcl.
- Nothing of the SDC is eased: the clock is 1000 ps with 20 ps of uncertainty and the 5% derate
  (flow/constraint.sdc).

## Timing at 1 GHz

On the routed logic (design run C below), OpenSTA with the SPEF and the SDC's 5% derate: setup
+26.26 ps and hold +61.75 ps at the slow corner, setup +78.19 ps and hold +19.19 ps at the fast
corner; 0 router violations. The -258 ps of the earlier layout came from ripple adders: the
platform's adder map puts each adder bit on a FAx1 cell, about 60 ps a bit at the slow corner,
and cdr_mm's frequency recurrence (freq <= half(freq + dfreq)) had 20 of them in one cycle. Two
changes closed it, and neither eases the SDC:

- cdr_mm keeps its phase and frequency as an upper and a lower part with the lower part's carry
  registered (a carry-save form with one carry): the value is exact at every cycle, pc is the
  upper part with its carry, and the frequency is held within 512 (2^-16 code) of either end
  from the upper part and carry. Its bench, lint, the reset test and the logic bench on the
  model pass (training locks in 4.54 us, dLev 157.2 mV, h1 24.4 mV, as before).
- ADDER_MAP_FILE is empty in flow/config.mk, so Yosys's carry tree is mapped by ABC. With the
  split alone, cdr_mm's shift-and-add product (17 bits of ripple) stood at -297 ps after the
  floorplan; with both, +42 ps with the 20 ps margin. The logic is 7,540 cells from synthesis
  against 7,145 with the ripple map.

On the smaller logic (design run D, RTL of 7791ec0, same settings; the bench's own figures):
setup +12.96 ps and hold +54.91 ps at the slow corner, setup +80.97 ps and hold +18.13 ps at the
fast corner, the 5 % derate applied; 0 router violations. The slow corner's worst setup path is lms's error
code sum (h1 through its negation, the threshold and the trim into eo_p), which the sums' time
sharing put in one cycle.

The stock flow's other settings for this (SWAP_ARITH_OPERATORS, which needs the hierarchical
flow, and ASAP7_USE_VT) were not needed and not tried.

## The logic made smaller (design run D)

Design run D (2026-12-21, by hand: `SIGNOFF_DIR=build/flowA python3 flow/run.py` on the RTL of
7791ec0, the settings of C) takes the logic as cut down for this flow (*rx16 logic and model
plan*, "The modules" and "Reset in the logic"): lms makes its code sums four a cycle and counts
one signed step a word, cdr_mm gathers its detector's terms by bit and shares one adder between
its push products, trim decides on the sign of its counts, and only the registers that a pin,
APB or the training's control reads in reset keep an asynchronous reset. Cells, from Yosys's
generic `synth -flatten` with each module as top (`yosys -p 'read_slang rtl/*.sv --top M; synth
-flatten -top M; stat'`), and from the flow's synthesis (its synth stat, `make -f
$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flowsynth synth`), both
2026-12-21 on the RTL before (339173f) and after (7791ec0):

| | before (339173f: run C's RTL of 460bf95 but for comments) | after (7791ec0, run D) |
|---|---|---|
| lms | 2,312 (243 flops) | 1,512 (199) |
| cdr_mm | 1,967 (321) | 1,168 (173) |
| trim | 1,558 (186) | 898 (146) |
| regs | 701 (134) | 701 (134) |
| prbs_chk | 274 (55) | 274 (55) |
| seq | 172 (23) | 172 (23) |
| retimer | 50 (50) | 48 (48) |
| the flow's synthesis, ASAP7 cells | 7,540 | 6,133 |
| of them flops: with asynchronous reset (DFFASRHQNx1, each with a TIEHIx1 for its set) / plain | 1,010 / 0 | 388 / 388 |
| MOS active shapes (layer 11/0) in the finished GDS, counted through the cells with KLayout's Python | 61,819 (run C) | 40,575 (run D) |

Of run D's 40,575 active shapes, 10,864 are in the 388 reset flops (28 each), 3,880 in the 388
plain ones (10 each), 10,936 in decap fill, 780 in ties, 836 in taps, the rest in gates and
buffers; the die is 49.4 um square against 55.6. The 3,500 cells asked are not reached: what is
left is the register file's read multiplexer (about 500 generic cells), four vote counters in
trim, the loops' adders and the flops, each needed by the behaviour that the plan describes
(flow_drc_runtime in signoff/pending).

## CPU: four design runs

The bench is asked to run in at most 1,000 CPU s with its DRC. It does not: the flow alone took
3,639 CPU s on the logic in run C and 3,835 CPU s on the smaller logic in run D. CPU seconds by step (user + system, the flow's own logs), two OpenROAD
threads, design runs of 2026-12-21 by hand (`SIGNOFF_DIR=build/runX python3 flow/run.py`):

| step | A: RTL of 3483221, stock settings, 40% | B: split RTL, no adder map, 55%, density 0.65 | C: as B at 40%, density 0.55 (declared) | D: as C on the smaller RTL of 7791ec0 |
|---|---|---|---|---|
| synthesis | 47 | 61 | 52 | 54 |
| floorplan (4 steps) | 70 | 62 | 51 | 50 |
| placement (5 steps) | 148 | 147 | 122 | 111 |
| clock tree and its repair | 334 | 67 | 67 | 69 |
| global route (pin access, repair) | 806 | 474 | 472 | 508 (pin access 360) |
| detailed route | stopped in its first pass | pin access 379, first pass 1,012 (2,150 violations), stopped in the second | 2,821 (pin access about 380; passes of 948, 853, 368, 79 and 5 s; 1,920, 117, 58, 2, 2 and 0 violations) | 2,968 (pin access 364; passes of 990, 1,035, 434 and 92 s; 1,420, 125, 67 and 0 violations) |
| fill, GDS, report | - | - | 54 | 75 |
| total | 1,405 before routing | 811 before routing | 3,639 | 3,835 |

What each lever gave: the split recurrence and the carry tree took the tree's and global
route's repair from 1,140 to 540 CPU s (A to C), since nothing is left to repair; no metric
reports and no last gasp saved about 30 s; a denser core (B) routed no faster (2,150 violations
after the first pass against 1,920) and was stopped. What remains is the router: pin access is
done twice (global route and detailed route, about 390 CPU s each, 231 unique cell patterns
over 9,569 instances) and the first two passes cost 1,800 CPU s. These scale with the instance
count; the logic is 7,540 cells from synthesis (about 9,000 placed with buffers and taps)
against the stock gcd example's 291, whose whole flow took 191 CPU s (150 s) here.

The bench itself printed flow_cpu_s = 3,873, drc_cpu_s = 4,947 and cpu_s = 8,836 for run D
(the flow's logs sum to 3,835; make and the scripts around them take the rest).

Run D says otherwise for the router at this size: with 6,133 cells from synthesis (7,359 placed
instances against 9,569, a die of 49.4 um against 55.6) the flow took 3,835 CPU s, 5 % more
than C. Pin access cost the same (360 and 364 CPU s, 233 unique cell patterns against 231): it
goes with the patterns, not the instances. The detailed router's first two passes cost 2,025
CPU s against 1,801, with fewer violations after the first (1,420 against 1,920) and one pass
fewer. CPU seconds of runs made hours apart on a shared machine differ by some percent; a fifth
fewer cells saved none that shows. The router does not come near 1,000 CPU s by cutting cells at
this scale: the gcd example's 291 cells took 191 CPU s in all.

## The platform's DRC deck, rule by rule

The deck (platforms/asap7/drc/asap7.lydrc) runs in deep (hierarchical) mode with threads(8) and
verbose(true), so its log gives each operation's time and the line of the deck it is on;
`python3 tools/drc_rule_times.py DECK LOG` sums them by rule (KLayout counts a .lydrc's lines
from its `<text>` line, 17 lines into the file: the log's line 186 is the file's 203, and an
earlier note put the wait there on GATE.S.2, which takes 3 s). On the routed logic of design run
C (55.6 x 55.6 um, 22,089 instances of which 13,077 fill, tap and decap cells, 61,819 MOS
active shapes), by hand with `make drc` inside the bench's run, and of design run D (49.4 x 49.4
um, 40,575 active shapes), the bench's own `make drc` (2026-12-21):

| rule | C | D |
|---|---|---|
| every rule before ACTIVE.LUP.1 (the deck's front-end rules) | 190 | 220 |
| GATE.S.1 (the largest of them) | 63 | 76 |
| ACTIVE.LUP.1: NMOS active sized by 30 um, kept where it meets no substrate tap | 1,957 (8.4 GB, one thread) | 1,297 (5.5 GB, one thread) |
| the same for PMOS active and the well taps (the deck names it ACTIVE.LUP.1 too) | 2,045 (8.4 GB, one thread) | 1,203 |
| GCUT.GATE.EX.1, LIG.LISD.S.9B, V0.S.2, V0.S.1 | 164, 127, 88, 47 | 125, 91, 66, 34 |
| V0.M1.AUX.3 | - | 119 |
| V1.M1.EN.1 (V1 enclosed by M1 on two opposite sides) | not reached | 847 |
| V1.M2.AUX.2 | not reached | 218 |
| all operations | 4,777 until the run was stopped (78 minutes, at the script's line 264 of about 545) | 4,883 to the end (78 minutes; 4,947 CPU s of the deck's process) |

The two latch-up rules grow every transistor's active by 30 um; on a die of 50-55 um each grown
shape covers nearly all the others. The square of the shapes, as first guessed from the gcd
example (3.0 s), did not hold between C and D: a third fewer active shapes (0.66 of C's) took
0.62 of the time (2,500 s against 4,002), about in proportion. The deck is the platform's and
is not edited. The deck's threads(8) do not help these two rules: KLayout ran them at 100 % of
one core. And past them, the via enclosure rule V1.M1.EN.1 alone took 847 s on run D: the deck
without its latch-up rules is already near the 1,000 CPU s asked of the whole bench.

## Markers: the logic beside the stock gcd example

The gcd example (291 cells) through the same platform on this machine, by hand
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$FLOW_HOME/designs/asap7/gcd/config.mk NUM_CORES=2
finish drc`, 2026-12-21): the flow took 150 s and 191 CPU s with 0 router violations, the deck
59 s and 73 CPU s, its two latch-up rules 3.0 s together. Its 41 markers beside the logic's:

| rule | gcd | logic (run D) |
|---|---|---|
| GATE.S.1 (exact 54 nm gate pitch) | 22 | 11 |
| M1.S.2 (its category name is blank) | 9 | 99 |
| V1.S.4 | 3 | 18 |
| LIG.S.4-5 | 2 | 2 |
| V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2 | 1, 2, 2 | 1, 2, 3 |
| M4.S.5 | - | 76 |
| M1.S.6 | - | 46 |
| LIG.LISD.S.7 (corner to corner, LISD to LIG, 15 nm) | - | 8 |
| V0.S.1 | - | 4 |
| GATE.ACTIVE.S.4, LIG.SDT.S.8 (14 nm) | - | 2, 2 |
| M4.S.3, M4.S.4 | - | 1, 1 |
| all | 41 | 276 |

The deck flags the flow's own example. On the logic (design run D, the bench's report
6_drc.lyrdb, 2026-12-21) it finds 276 markers: 136 from the seven rules that fire on gcd too,
and 140 from eight rules that do not, most of them M4.S.5 (76) and M1.S.6 (46) on the routing.
Whether the flow can avoid those is open (flow_drc in signoff/pending); run C's markers are not
known (its deck was stopped).
