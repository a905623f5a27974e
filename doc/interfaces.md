# rx16 block interfaces

The contract between the leaf blocks in cells/ and the lane that wires them (cells/rx_lane.sp).
Blocks follow *rx16 architecture*, section "Blocks and ports"; this page fixes what that table
leaves open: port order, levels, clock phases and loads. Every block is a hand-written ngspice
subcircuit on ASAP7 (BSIM-CMG through OSDI, device names start with N, `l=20n nfin=N`).

## Conventions for every cell file

- One block a file, `cells/NAME.sp`, holding `.subckt NAME ...`. Helper subcircuits inside a file
  carry the block's name as a prefix (`pi_dff`, `dmx_latch`): ngspice keeps the first definition
  of a name, so two files must never define the same helper.
- Supplies are the ports `vdd` and `vss`; no block has a source inside it.
- Every ideal resistor is `R... a b {VALUE*rspread}`, every ideal capacitor `C... a b
  {VALUE*cspread}`; every internal net carries `C... net vss {0.15f*wscale*cspread}`.
- The reason for each size stands in a short comment beside the device.
- Buses are written MSB first: `c[8:0]` is `c8 c7 ... c0`.

## Ports (port order as written here)

| block | subcircuit line |
|---|---|
| rx_term | `.subckt rx_term padp padn inp inn vcm vdd vss` |
| ctle    | `.subckt ctle inp inn outp outn pk1 pk0 cal vbn vdd vss` |
| th      | `.subckt th inp inn outp outn ck ckb vdd vss` |
| slicer  | `.subckt slicer inp inn ck q qb c8 c7 c6 c5 c4 c3 c2 c1 c0 rstn vdd vss` |
| dfe_sel | `.subckt dfe_sel dhe dle dho dlo ee eo frc fval rstn ck0 ck180 de do ye yo vdd vss` |
| demux   | `.subckt demux de do ck0 ck180 ck4 ck2 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss` |
| pi      | `.subckt pi ckip ckin ckqp ckqn pc6 pc5 pc4 pc3 pc2 pc1 pc0 ckr rstn outp outn vbn vdd vss` |
| clkgen  | `.subckt clkgen inp inn rstn ck0 ck180 ck4 ck2 clk1g ckr vdd vss` |
| bias    | `.subckt bias iref vbn vdd vss` |

## Levels

- Pads: AC-coupled, common mode set by rx_term's `vcm` (about 0.45 V, a resistive divider).
- ctle input common mode = vcm; ctle output common mode 0.40 to 0.55 V at every corner, which the
  T/H passes and the slicer's NMOS input pair accepts.
- Digital controls (pk, cal, c, pc, frc, fval, rstn) are full-swing CMOS, static in the lane.
- pi output: differential CML into clkgen's input; its swing and common mode are pi's datasheet
  and clkgen accepts them.
- bias: the bench sinks 20 uA into `iref` from a current source; `vbn` is an NMOS mirror gate.

## Clock phases (half rate: 8 GHz clocks, 16 Gb/s data, UI = 62.5 ps)

Time 0 is a falling edge of ck0.

| what | even path | odd path |
|---|---|---|
| T/H (`th` port ck) | ck0: tracks while ck0 = 1, samples at the ck0 fall (t = 0) | ck180: samples at the ck180 fall (t = 62.5 ps) |
| slicers (`slicer` port ck) | ck180: evaluate while ck180 = 1 (0 to 62.5 ps), SR latch holds otherwise | ck0: evaluate 62.5 to 125 ps |
| dfe_sel select latch | transparent while ck0 = 1 (62.5 to 125 ps), holds while ck0 = 0 | transparent while ck180 = 1 |
| error latch (a copy of the select latch) | same as the data's: `ye` aligned with `de` | `yo` aligned with `do` |

- slicer: `q` = 1 when v(inp) - v(inn) exceeds the threshold of code c (offset binary, 256 = 0,
  threshold = (c - 256) * LSB, LSB about 1.5 mV, range at least +-300 mV at every corner).
  `q`/`qb` come from its SR latch and hold through the StrongARM's reset phase; rstn = 0 sets
  q = 0 (qb = 1).
- dfe_sel: de = (previous odd bit) ? dhe : dle; do = (previous even bit) ? dho : dlo; frc = 1
  replaces the previous bit with fval (trim). ye/yo are ee/eo through the same latch phases.
  rstn = 0 holds all four latches at 0, whatever the select.
- The even bit is the earlier of each pair, so q0 of the demux is an even bit.
- clkgen: CML to CMOS, 8 GHz buffers ck0/ck180, /2 /4 /8 with reset, ckr. inp/inn take the
  PI's CML output at any common mode (AC-coupled inside); ck0 is in phase with inp. ck4 toggles
  on rising edges of ck0, ck2 on rising edges of ck4, clk1g on rising edges of ck2; rstn = 0
  holds every divider at q = 0 (ck4 = ck2 = clk1g = ckr = 0) at any clock level, and
  ck0 = ck180 = 0 then (LR-2), so nothing they clock sits half open at the operating point;
  rstn = 0 also holds each input chain's self-biased node high.
  ckr is the PI's register clock (clk1g, buffered). Loads assumed: ck0 and ck180 30 fF each,
  ck4 and ck2 8 fF, clk1g 6 fF, ckr the PI's register.
- pi: rstn = 0 holds its code register at code 0 (asynchronous); the first ckr rise after the
  release takes the pins.
- demux: 1:8 from de/do (each changing every 125 ps) to q[7:0] at 2 GHz; q0 is the earliest bit;
  every capture is on local copies of ck0/ck180, ck4 and ck2 only pick the loading edge; q stays
  still for about 430 ps around each clk1g edge (timing bench). ck4's edges must follow ck0's
  rise by more than the demux's k0d delay less two inverters: about 35 ps at ss at -20 C, where
  its design bench lost words at 18 ps and clkgen gives 64-72 ps (schematic, design runs of
  demux_tb and the timing bench, 2026-12-21).

## Loads between blocks (architecture's floorplan sketch, 0.2 fF/um, at least 0.15 fF)

in to ctle 10 um (2 fF), ctle to th 10 um (2 fF), th to slicers 5 um (1 fF), pi to clkgen 10 um
(2 fF), ck0/ck180 to th and slicers 30 um each (6 fF), clkgen to demux 20 um (4 fF), demux to
the logic 20 um (4 fF); each is `{C*wscale*cspread}` in rx_lane.sp. A block's own bench loads
its outputs with its next stage, or with these wires plus the next stage's input capacitance.
