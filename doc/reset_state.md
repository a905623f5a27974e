# rx16 reset state

With rstn = 0 no storage node and no gain stage of the slice rests at a trip point, so its DC
operating point is unique and ngspice finds it with its own solver setting (no option, no `.ic`
or `.nodeset`) at every corner, crossing and wire scale (bench op, rows op_failures and its
crossings). What holds each block:

| block | held in reset | by |
|---|---|---|
| clkgen | ck0 = ck180 = 0; in each chain the first linear stage's input high (0.39-0.48 V, output 30-80 mV), the second's low (0.16-0.20 V, output within 60 mV of vdd), the saturating stage's high (0.47-0.58 V, output within 50 mV of ground), the drivers at the rails; dividers at q = 0 | a 1-fin PMOS on the first stage's input, a 1-fin NMOS on the second's (from one reset inverter), a 4-fin PMOS on the saturating stage's; the dividers' reset NANDs (3-fin pull-up, stack node held) |
| pi | code register at code 0 | reset NANDs in each flip-flop (3-fin pull-up, stack node held) |
| slicer | StrongARM precharged (ck = 0); output latch q = 0, qb = 1 | a 1-fin PMOS on qb; the keeper takes q low |
| dfe_sel | both select latches and both error latches at 0 (x = 1) whatever the select | a 1-fin PMOS on each latch's x |
| demux | every latch passing, keepers off, muxes selecting their inputs: combinational | clkgen's clocks at 0 |
| th | tracking (both clocks low: PMOS on) | clkgen's clocks at 0 |
| ctle, rx_term, bias | biased analog stages | their own bias |

Left resting on leakage in reset (no reset device; a by-hand node check of the leaf operating
points at ff): 24 stack nodes of the interpolator's static decode (45 at the worst code; gate-level
connectivity of the Gray-code decode, 2026-12-21) and the demux's 28 master
nodes that a PMOS alone passes a 0 into. Neither stops the operating point today.

## What the reset devices cost in speed

The reset state adds one device to the slicer and one to each dfe_sel latch: in the slicer a
1-fin pmos_lvt (Nrst) pulls qb up while rstn = 0, so q = 0 through the keeper; in each latch a
1-fin pmos_lvt (Nrx) pulls the storage node x up while rstn = 0. In use both are off and cost only
their drain capacitance on qb and on x. The rule: neither the slicer's clock-to-output nor the
select loop's slack may lose more than 2 ps. Neither came near it (at most 0.42 ps of slack, at
ss), so both devices stay as drawn.

Before is the design without the reset devices (f7082a4, its own benches), after is the design
with them (9346569); same benches, same corners, same machine, run on 2026-12-21. All figures
are schematic: ngspice runs of the hand-written transistor blocks with ideal R and C and
estimated wire loads, outside a full sign-off run. Clock-to-output is at 15 mV of overdrive; "ss
wires x2" is the slow corner with wscale = 2.

| block | figure | corner | before | after | change | run |
|---|---|---|---|---|---|---|
| slicer | clk-to-q, worst of q rise, q fall, qb rise (q fall) | tt | 18.41 ps | 18.41 ps | +0.00 ps | slicer_ckq (a) |
| slicer | as above | ss | 25.30 ps | 25.30 ps | +0.00 ps | slicer_ckq (a) |
| slicer | as above | ff | 14.20 ps | 14.20 ps | +0.00 ps | slicer_ckq (a) |
| slicer | as above | ss wires x2 | 33.43 ps | 33.43 ps | +0.00 ps | slicer_ckq (a) |
| slicer | clk-to-q in the loop (slicer_clk_to_q_ps) | tt | 18.24 ps | 18.24 ps | -0.00 ps | dfeloop (b) |
| slicer | as above | ss | 26.82 ps | 26.80 ps | -0.03 ps | dfeloop (b) |
| slicer | as above | ff | 15.03 ps | 15.02 ps | -0.01 ps | dfeloop (b) |
| slicer | as above | ss wires x2 | 35.19 ps | 35.17 ps | -0.01 ps | dfeloop (b) |
| dfe_sel | select loop slack (slack_ps) | tt | 92.46 ps | 92.19 ps | -0.27 ps | dfeloop (b) |
| dfe_sel | as above | ss | 76.29 ps | 75.87 ps | -0.42 ps | dfeloop (b) |
| dfe_sel | as above | ff | 100.33 ps | 100.13 ps | -0.20 ps | dfeloop (b) |
| dfe_sel | as above | ss wires x2 | 50.03 ps | 49.68 ps | -0.36 ps | dfeloop (b) |

The largest change among the slicer's three edges is qb rise at ss wires x2, +0.04 ps (31.17 to
31.20 ps): Nrst's drain on qb. The slack's loss is the latches' pass delay, 0.09-0.23 ps longer
with Nrx's drain on x (ss: 24.60 to 24.78 ps even, 24.78 to 25.01 ps odd).

Runs, one ngspice thread each, at most two side by side:

- (a) `python3 tools/sim.py benches/dev/slicer_ckq.sp CORNER --cells cells/slicer.sp` (ss wires
  x2: `ss --set wscale=2`); CPU s of the whole process, before / after: tt 10.3 / 13.4,
  ss 12.0 / 13.6, ff 11.7 / 13.4, ss wires x2 13.2 / 14.2.
- (b) `signoff sim signoff/rx16.toml dfeloop --corner CORNER` (ss wires x2: `--corner ss --at
  wscale=2`), figures by its post step's measurement of the run's waveforms, to two decimals;
  ngspice's analysis CPU s (cpu_s), before / after: tt 167.3 / 168.4, ss 161.9 / 160.3,
  ff 161.4 / 171.5, ss wires x2 156.8 / 149.1.

Open: every one of these runs, before and after alike, found its operating point only after
ngspice's dynamic gmin stepping, not by plain Newton as the reset state asks. The reset devices
are not its cause. In probes by hand at ff: the dfeloop deck still needed it with rstn = 0 on
every slicer and latch (their held nodes then sat at the rails), and so did its clock stand-in
alone on static inputs, with the slicers, dfe_sel and T/Hs taken out; the slicer_ckq deck still
needed it with rstn = 0 and an ideal clock held low. The slicer and dfe_sel alone in reset reach
a plain operating point at ff (op bench). The cause in the two decks is not found.
