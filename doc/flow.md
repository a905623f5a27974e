# rx16 logic flow

The bench `flow` (flow/run.py, `make flow`) takes rx16_logic through the kit's stock OpenROAD
flow on ASAP7 at 1 GHz with four OpenROAD threads (`make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk ... finish`), times the routed netlist in OpenSTA (flow/sta.tcl)
with the SPEF from the routed layout and the flow's SDC, once with the slow corner's libraries
and once with the fast corner's, then runs the platform's KLayout DRC deck on the finished GDS
in four KLayout processes side by side and merges their reports (below). It works in
$SIGNOFF_DIR (build/flow by hand), from a clean folder, and prints:

| figure | what |
|---|---|
| drc_errors | markers in the merged report of the deck's four processes (drc/6_drc_merged.lyrdb) |
| drc_RULE | markers of each rule that has any (a rule with a blank name, M1.S.2, by its description; one whose name and description the deck joins into one string, by its rule) |
| route_violations | the detailed router's violations (5_2_route.json) |
| derate_pct | the derate as OpenSTA applied it: the arrivals' ratio with and without it |
| setup_slack_slow_ps, hold_slack_slow_ps, setup_slack_fast_ps, hold_slack_fast_ps | worst slacks, SDC derate in |
| flow_cpu_s, sta_cpu_s, drc_groupN_cpu_s, drc_cpu_s, cpu_s | CPU seconds of the flow to the finished layout, of OpenSTA, of each of the deck's processes and of all four, and of the whole bench |
| drc_wall_s, drc_peak_mb | the deck's wall time, and the largest resident memory of its processes |

flow/sta.tcl takes LIBS (that corner's Liberty), NETLIST, SDC and SPEF from the environment and
prints `flow_sta NAME = VALUE` lines (times in ps) for rx16/flow.py; its check_setup section
must be empty. Build products stay in build/ and none is committed. In flow/config.mk comments
stand above their lines: Make keeps the blanks before a trailing comment in a value.

A missing tool or report, a failed step, a check_setup finding, a deck process that exits
non-zero, logs an ERROR or leaves a report without every rule of its share, or an unparsed
number exits non-zero with no figure. There is no LVS: the flow's `make lvs` fails as installed
on this machine, and no LVS figure is claimed.

Two options serve design runs by hand and are never given in the sign-off run: `--set
NAME=VALUE` hands a flow setting to make, and `--rules R1,R2,...` runs only those rules of the
deck in one process and prints their count as drc_chosen_errors, never as drc_errors.

## The deck in four processes

rx16/drc_split.py reads the platform's deck (platforms/asap7/drc/asap7.lydrc, unchanged) and
writes one script for each share of its 272 outputs: the first ACTIVE.LUP.1 (NMOS active grown
by 30 um), the second (PMOS active and the well taps), V1.M1.EN.1 with V1.M2.AUX.2, and the
rest. Each script keeps the deck's setup lines (source, report, deep, threads(8), verbose, its
Ruby helpers) and, walking back from its outputs through the deck's assignments, only the layer
definitions and derived layers that they need (a layer assigned twice takes the definition
before its use; a `.forget` stays only behind the assignment it forgets). Each process writes its
own report; each report must list every rule of its script's share and no other, or the bench
fails (a script stopped on an error leaves an empty report behind). The four reports are merged
by rule and cell into drc/6_drc_merged.lyrdb, whose items are counted.

Shown against the whole deck (`make drc`), 2026-12-22:

| design | whole deck | four processes | markers compared |
|---|---|---|---|
| stock gcd example (291 cells, by hand, `NUM_CORES=2`) | 41 markers, 48 s, 56 CPU s, 472 MB | 41 markers, 41 s wall, 64 CPU s, 449 MB at most | equal by rule, cell and coordinates, all 41 |
| the logic, design run E (below) | 266 markers, 4,366 s (72.8 minutes), 4,542 CPU s, 6.6 GB | 266 markers, 1,023 s wall, 3,983 CPU s (1,007, 1,014, 930 and 1,031 a process), 5.2 GB at most a process (the latch-up ones) | equal by rule, cell and coordinates, all 266 |

Design run D's layout (276 markers from the whole deck) no longer exists; its RTL differs from
run E's by one reset value of the register block (ki 16, now 64) and it was routed with two
threads, so its layout is not run E's, and the comparison on the logic is made on run E.

## The layout fault

The layout fault is a command fault (signoff/rx16.toml): tests/faults/flow_hold_margin_negative.patch
sets the flow's HOLD_SLACK_MARGIN to -100 ps, as a designer might to shorten the flow, and the
command `python3 flow/run.py --to cts` runs the flow through its clock tree and repair (`make
cts`), then flow/cts_hold.tcl in the flow's own OpenROAD (`make run`): the design at the tree
with the flow's libraries and SDC, placement parasitics as the tree's repair saw them, and the
worst hold slack of each corner. A negative slack prints "hold slack at the clock tree is
negative" and exits 1. On copies of the project by hand with this landing's settings
(2026-12-22): clean, +19.47 ps slow and +20.00 ps fast, 295 CPU s; patched, -99.63 ps slow and
-55.28 ps fast, 283 CPU s (with run E's settings: +33.48 / +20.25 and -96.42 / -52.95 ps, about
4 minutes each). The sign-off run plants it in a copy and runs the command on a clean copy too, side
by side with the other faults after the main run.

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
- Four OpenROAD threads (NUM_CORES = 4): the architecture's run table counts the bench as four
  cores. Runs C and D had two.
- AOI21x1, OAI21x1, AO31x2 and AO211x2 are kept out (DONT_USE_CELLS, given with `override`, as
  the platform's configuration sets the list after this file), and global routing uses M4 on
  half its tracks (flow/fastroute_m4.tcl as FASTROUTE_TCL): design runs G and H under Markers.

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

On the logic of this landing (design run E, 2026-12-22, by hand: `make ... finish` with four
threads in build/flowE on the RTL of 473ce36, then flow/sta.tcl at both corners; the sign-off
run repeats it): setup +6.48 ps and hold +58.61 ps at the slow corner, setup +81.29 ps and hold
+20.10 ps at the fast corner, 5 % derate; 0 router violations. The slow corner's worst setup check
is now a recovery check: the reset synchroniser's last flop (u_seq.sync[1]) releasing the
register block's asynchronously reset flops (u_regs.push[4]). With this landing's settings (four
cells kept out, M4 on half its tracks: design run H under Markers): setup +29.23 ps and hold
+39.95 ps at the slow corner, setup +79.74 ps and hold +19.92 ps at the fast corner, 0 router
violations; the worst slow setup check is the same recovery path (to u_regs.votes[6]).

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
trim, the loops' adders and the flops, each needed by the behaviour that the plan describes.

## CPU

The architecture's run table gives the bench 9,000 CPU s and counts it as four cores for about
45 minutes. Design run E (four threads, 2026-12-22, by hand): the flow 2,734 CPU s in 950 s of
wall (the detailed router 579 s of it), OpenSTA about 20 CPU s, the deck in four processes 3,983
CPU s in 1,023 s of wall (about 1,000 CPU s a process), 5.2 GB at most a process; about 6,700
CPU s and 33 minutes in all on an otherwise idle machine. In the clean-clone CI of 506e88b,
beside seven other runs on 8 cores: the flow 3,665 CPU s in 1,595 s, OpenSTA 15, the deck 5,268
CPU s (1,292-1,366 a process) in 1,631 s and 5.3 GB at most a process, 8,949 CPU s in all, the
same 187 markers and slacks as design run H. The sign-off command starts runs in the order of
the rows that need them, the locked limits' first, so the bench, declared first, started as the
eighteenth run, 42 minutes in, and ended the benches at about 98 minutes (README, run table).

The earlier runs, with two threads: the flow alone took 3,639 CPU s on the logic in run C and
3,835 CPU s on the smaller logic in run D. CPU seconds by step (user + system, the flow's own
logs), design runs of 2026-12-21 by hand (`SIGNOFF_DIR=build/runX python3 flow/run.py`):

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
this scale: the gcd example's 291 cells took 191 CPU s in all. With four threads (run E) the
router took 579 s of wall and the whole flow 2,734 CPU s, a third less than D's.

## The platform's DRC deck, rule by rule

Run whole, as `make drc` runs it, and before the bench split it (above). The deck
(platforms/asap7/drc/asap7.lydrc) runs in deep (hierarchical) mode with threads(8) and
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
one core. And past them, the via enclosure rule V1.M1.EN.1 alone took 847 s on run D. Hence the
four processes: each latch-up rule alone, V1.M1.EN.1 with V1.M2.AUX.2, and the rest, about
1,000 CPU s each on run E, so the deck's wall is a quarter of its CPU.

## Markers: where they lie, and three attempts

The gcd example (291 cells) through the same platform on this machine, by hand
(`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$FLOW_HOME/designs/asap7/gcd/config.mk NUM_CORES=2
finish drc`, 2026-12-21 and again 2026-12-22 with the same 41): its flow took 150 s and 191 CPU
s with 0 router violations. The deck flags the flow's own example, so a rule that fires there
too is told apart from one that fires only on the logic. Markers by rule, the whole deck on gcd
and on design run D, the four processes on design run E (its whole-deck run is compared above):

| rule | gcd | D (2026-12-21) | E (2026-12-22) | where they lie in E |
|---|---|---|---|---|
| GATE.S.1 (exact 54 nm gate pitch) | 22 | 11 | 22 | at the top, across the abutment of a BUFx2 and a filler or decap cell |
| M1.S.2 (its category name is blank) | 9 | 99 | 103 | at the top, between a cell's M1 and the router's via-1 landing pad: AND3x1 57, OR3x1 40, AOI21x1 3, others 3 |
| V1.S.4 | 3 | 18 | 26 | 17 at the top between via-1 pads, 3 beside DFFLQx4's M1; 6 inside DFFASRHQNx1 (4) and DFFHQx4 (2) |
| LIG.S.4-5 | 2 | 2 | 2 | inside DFFHQx4 |
| V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2 | 1, 2, 2 | 1, 2, 3 | 1, 2, 3 | inside the router's via cells |
| rules that fire on gcd too | 41 | 136 | 159 | |
| M4.S.5 (parallel run of two M4 on adjacent tracks under 44 nm) | - | 76 | 56 | at the top on M4: 34 between router wires, 20 at a via's landing pad, 2 both; 52 on signal nets alone, 4 beside a clock net; 6 at the APB pins psel and penable by the top edge |
| M1.S.6 (M1 corner to corner under 20 nm) | - | 46 | 32 | at the top, between a cell's M1 and the router's via-1 landing pad: OAI21x1 18, AOI21x1 13, AO31x2 1 |
| LIG.LISD.S.7 (LISD to LIG corner to corner, 15 nm) | - | 8 | 8 | inside TIEHIx1, in each placement |
| V0.S.1 | - | 4 | 4 | inside DFFASRHQNx1 (2) and TIEHIx1 (2) |
| LIG.SDT.S.8 (14 nm) | - | 2 | 2 | inside DFFASRHQNx1 |
| GATE.ACTIVE.S.4 | - | 2 | 1 | inside AO211x2 |
| M4.S.3, M4.S.4 | - | 1, 1 | 1, 1 | one via-3/4 landing pad |
| M5.S.5 | - | - | 2 | at the pins pwdata[4] and pwdata[5] on the top edge |
| rules that do not fire on gcd | - | 140 | 107 | |
| all | 41 | 276 | 266 | |

Where each lies was read with `python3 tools/drc_where.py GDS REPORT` (the report's cell for a
marker inside a kit cell; for one in the top cell, what owns the rule layer's shapes within 2 nm
in the GDS: the router's wires, a via cell or a kit cell) and, for M4 and M5, the routed DEF's
nets near each marker (by hand). In deep mode a marker inside a kit cell is counted once for each
variant of that cell (placed as drawn and mirrored: two), and only when the rules that run
beside it split the cell that way: the same nine rules run alone count 4 in TIEHIx1 for
LIG.LISD.S.7, 1 for LIG.SDT.S.8 and 2 for V0.S.1. So counts from `--rules` runs are compared
only with each other (below), never with the whole deck's.

What the stock flow can and cannot reach, from where they lie:

- Inside kit cells (LIG.LISD.S.7, V0.S.1, LIG.SDT.S.8, GATE.ACTIVE.S.4: 15 markers in E). These
  are in the platform's own cells, in every placement, whatever the placement or routing.
  TIEHIx1 and DFFASRHQNx1 come with every flop that keeps an asynchronous reset: the kit's
  only such flop has set and reset, and its set is tied high by a TIEHIx1. A setting can only
  keep a cell out (DONT_USE_CELLS); for these two, that is an RTL with no asynchronous reset,
  which the logic plan asks of the registers that a pin, APB or the training's control reads in
  reset (*rx16 logic and model plan*, "Reset in the logic"), so it is not tried. AO211x2 can be
  kept out (run G).
- Between a cell's M1 and the router's via-1 pads (M1.S.6): the router places its via-1 pads
  on these cells' pins with a corner 18 nm from the cell's own M1; the platform's technology LEF
  does not hold the rule, so the router cannot see it. Keeping those cells out removes them (run
  G).
- On M4 and M5 (M4.S.5, M4.S.3, M4.S.4, M5.S.5): short overlaps of wire ends on adjacent M4
  tracks, which the technology LEF does not describe either; fewer wires side by side on M4
  make fewer (runs F and H).

Three attempts (design runs by hand, 2026-12-22, `SIGNOFF_DIR=build/attN python3 flow/run.py
--set ...`, four threads, on the RTL of this landing). F and G ran only the nine rules that do
not fire on gcd (`--rules`), and E's GDS was run the same way as their baseline; H ran the whole
deck in four processes as the bench does:

| run | settings (besides the declared ones of run E) | M1.S.6 | M4.S.5 | M4.S.3, M4.S.4 | M5.S.5 | inside kit cells | the nine rules | all rules | timing at 1 GHz, 5 % derate (setup / hold, slow; setup / hold, fast) | router |
|---|---|---|---|---|---|---|---|---|---|---|
| E, `--rules` on its GDS | none | 32 | 56 | 1, 1 | 2 | 8 | 100 | (266, whole deck) | +6.48 / +58.61; +81.29 / +20.10 ps | 0 |
| F | cell padding of one site in global and detailed placement (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1), first taken for M1 meeting across abutting cells | 34 | 46 | 2, 0 | 0 | 8 | 90 | - | **-2.90** / +57.34; +82.13 / +19.95 ps | 0 |
| G | AOI21x1, OAI21x1, AO31x2 and AO211x2 added to DONT_USE_CELLS | 0 | 68 | 7, 1 | 0 | 7 | 83 | - | +29.24 / +39.77; +79.95 / +19.99 ps | 0 |
| H | G, and the platform's global-route script with M4 on half its tracks (flow/fastroute_m4.tcl as FASTROUTE_TCL) | 0 | 48 | 5, 3 | 0 | 14 (whole deck) | 70 (whole deck) | **187** | +29.23 / +39.95; +79.74 / +19.92 ps | 0 |

F moved M4's markers a little and M1's not at all, since those lie at via pads and not across
cells, and it lost 9 ps of setup at the slow corner: not kept. G removed every M1.S.6 and the
AO211x2 marker and left more M4 markers (the cells that replace them pin out otherwise). H kept
G's cells out and halved M4's tracks in global routing: M4.S.5 48 and no M5.S.5, and with the
whole deck 187 markers against run E's 266, GATE.S.1 gone (its 22 sat where BUFx2 met a filler),
M1.S.2 86 against 103 and V1.S.4 23 against 26. H's settings are the declared ones from this
landing (flow/config.mk). H's whole deck by rule: LIG.S.4-5 2, M1.S.2 86, V1.S.4 23, V2.M3.AUX.2
1, V4.M5.AUX.2 2, V5.M6.AUX.2 3 (117 from rules that fire on gcd too); LIG.LISD.S.7 8, LIG.SDT.S.8
2, V0.S.1 4, M4.S.3 5, M4.S.4 3, M4.S.5 48 (70 from rules that do not). The flow took 3,419 CPU s
(beside other runs), the deck 4,009 CPU s in 1,007 s.

What is left: 14 markers inside TIEHIx1 and DFFASRHQNx1, which the stock flow cannot keep out
while the logic keeps asynchronous resets; 56 on M4 where the router, which does not know the
rule, ends wires side by side on adjacent tracks; and the 117 of rules that flag the kit's own
gcd example as well. flow_drc stays unmet in signoff/pending with this record.

