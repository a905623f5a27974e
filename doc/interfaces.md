# rx16 block interfaces

The contract between the leaf blocks in cells/ and the lane that wires them (cells/rx_lane.sp),
and the pins of the logic that drives and reads them.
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

- Pads: AC-coupled, common mode set by rx_term's `vcm` (about 0.45 V, a resistive divider);
  rx_term's `inp`/`inn` go to the CTLE.
- ctle input common mode = vcm; ctle output common mode 0.40 to 0.55 V at every corner, which the
  T/H passes and the slicer's NMOS input pair accepts.
- Digital controls (pk, cal, c, pc, frc, fval, rstn) are full-swing CMOS, static in the lane.
- pi output: differential CML into clkgen's input; its swing and common mode are pi's datasheet
  and clkgen accepts them.
- bias: the bench sinks 20 uA into `iref` from a current source; `vbn` is an NMOS mirror gate:
  bias's diode-connected NMOS (lvt, l = 20 nm, like the tails) makes it, and the CTLE's and PI's
  tails mirror it with their own fin counts.

## Clock phases (half rate: 8 GHz clocks, 16 Gb/s data, UI = 62.5 ps)

Time 0 is a falling edge of ck0.

| what | even path | odd path |
|---|---|---|
| T/H (`th` port ck) | ck0: tracks while ck0 = 1, samples at the ck0 fall (t = 0) | ck180: samples at the ck180 fall (t = 62.5 ps) |
| slicers (`slicer` port ck) | ck180: evaluate while ck180 = 1 (0 to 62.5 ps), SR latch holds otherwise | ck0: evaluate 62.5 to 125 ps |
| dfe_sel select latch | transparent while ck0 = 1 (62.5 to 125 ps), holds while ck0 = 0 | transparent while ck180 = 1 |
| error latch (a copy of the select latch) | same as the data's: `ye` aligned with `de` | `yo` aligned with `do` |

- slicer: `q` = 1 when v(inp) - v(inn) exceeds the threshold of code c (offset binary, 256 = 0,
  threshold about (c - 256) * LSB). LSB and range depend on the input common mode. At the lane's
  own, the CTLE's output common mode passed by the T/H (0.486 V tt, 0.449 V ss, 0.527 V ff), LSB is
  1.29 mV a code at tt, 1.30 at ss and 1.24 at ff, and codes 0 and 511 give -328.5 / +327.2 mV at
  tt, -332.4 / +331.1 at ss and -319.1 / +317.7 at ff. At a 0.55 V common mode the range is short
  of +-300 mV at every corner (LSB 0.99, 0.88, 1.11 mV; ends about +-250, +-224, +-287 mV:
  slicer_dac_common_mode). Schematic, design runs of 2026-12-23: the characterisation's bisection
  (rx16/decks.py slicer_threshold) at codes 0, 192, 320 and 511 from +-0.5 V in 14 steps, LSB
  from 192 and 320 as the lane takes it, at the CTLE deck's mean common mode (decks.ctle_pulses)
  and at 0.55 V.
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
  rstn = 0 also holds each chain's three self-biased stages off their trip points (doc/reset_state.md);
  after the release they settle within 2.0 ns at ss (ck0's fall within 0.1 ps of its phase).
  ckr is the PI's register clock (clk1g, buffered). Loads assumed: ck0 and ck180 30 fF each,
  ck4 and ck2 8 fF, clk1g 6 fF, ckr the PI's register.
- pi: ckip/ckin and ckqp/ckqn are quadrature CML clocks, Q lagging I by 90 degrees. Every clock
  and interpolator figure was taken on the bench source's waveform (bench_iq), which the slice
  therefore asks of its reference clock: trapezoids of 0.40-0.70 V a line (common mode 0.55 V,
  0.3 V single-ended swing), 20 ps edges (0-100 %), 50 % duty, behind 50 ohm. Sinusoidal clocks
  of those levels are not supported: driven with sines through 50 ohm, at ss with R and C 20 %
  low (ss_rc_lo), ck0 breaks in the middle of every quadrant: ckr rises where it should not, so
  the pi bench stops, and its saved waveforms, read by the bench's glitch criteria outside it,
  show runt pulses down to 4 ps and extra edges in the cycles of codes 9-23, 39-57, 72-88 and
  104-121, 69 of 128; with the trapezoids at the same corner every code is whole (no glitch,
  INL 10.37 deg). Schematic, pi bench design runs of 2026-12-23 at ss_rc_lo (`python3
  benches/pi.py --corner ss_rc_lo`), the sines by a copy of benches/lib/iq_source.sp outside the
  tree with SIN sources of the same levels and crossings.
  pc6..pc0 are registered on ckr's rise; outp/outn lag I by code * 2.8125 degrees. rstn = 0
  holds its code register at code 0 (asynchronous, as clkgen's dividers); the first ckr rise
  after the release takes the pins.
- demux: 1:8 from de/do (each changing every 125 ps) to q[7:0] at 2 GHz; q0 is the earliest bit;
  every capture is on local copies of ck0/ck180, ck4 and ck2 only pick the loading edge; q stays
  still for about 430 ps around each clk1g edge (timing bench). ck4's edges must follow ck0's
  rise by more than the demux's k0d delay less two inverters: about 35 ps at ss at -20 C, where
  its design bench lost words at 18 ps and clkgen gives 64-72 ps (schematic, design runs of
  demux_tb and the timing bench, 2026-12-21).

## Inside the blocks

What each cell's devices do together; the reason for each size stands beside the device.

- rx_lane (cells/rx_lane.sp) is not a leaf: the sign-off lists the leaf blocks and the lane's own
  deck includes this file. Its codes are static in the transistor lane; the logic drives them in
  the product. Slicer names: dhe, dle, ee are the even path's data slicer at +h1, data slicer at
  -h1 and error slicer; dho, dlo, eo the odd path's.
- rx_term: pad capacitance, T-coil, ESD capacitance and 50 ohm termination, one per side. The
  T-coil (Galal and Razavi, ISSCC 2003) splits the input's capacitance: the pad's 100 fF sits at
  the pad, the ESD's 150 fF at the centre tap, and the coil's two halves with their coupling and
  bridge capacitor make the pad look like the termination up to 8 GHz. A plain termination with
  the same 250 fF gives 8.2 dB at 8 GHz at the slow corner (60 ohm, 300 fF) with nothing else at
  the pad, and less once the CTLE is attached. The CTLE taps off at the termination end
  (inp/inn), not at the centre tap: there its input capacitance sits beside the 50 ohm, and at
  the slow corner the pad-to-CTLE transfer droops 0.10 dB at 8 GHz (0.6 dB at 16 GHz) against
  0.26 dB (1.1 dB) from the centre tap, with 1.1 dB more return loss (design bench rxfe_tap).
  Sizes were found by nodal analysis, then checked in rl. Cpadp, Cpadn, Cesdp and Cesdn carry no
  comment beside them: the budget bench finds and scales those four lines as they stand.
- ctle: one source-degenerated NMOS differential stage with resistive loads and a 2-bit peaking
  code, with the input cal switches in front of it: cal = 1 cuts the inputs from the
  termination and shorts the gates together and to a common mode made in the cell (vcmi), so
  trim never runs on live data and the gates never float. outp follows inp. The degeneration's
  capacitor Cs (300 fF) sets the zero and is fixed: no switch stands in its path, so nothing
  limits how well it shorts the sources at 8 GHz (a switch's resistance there cost 3 dB of
  high-frequency gain). The code moves the resistance instead: pk = 3 leaves Rs alone (740 ohm:
  most peaking, DC gain about -2.4 dB); each bit at 0 adds a resistor in parallel (Ra0/Na0/Rb0,
  Ra1/Na1/Rb1), which raises the DC gain and leaves the 8 GHz gain almost unchanged. Peaking at
  8 GHz, pk = 0..3: 6.6, 7.3, 8.2, 9.1 dB at tt; 6.6-8.6 dB at ss; 5.1-7.7 dB at ff, where R and C
  at -20% move the zero up. The split tails (mirror Nt1/Nt2 beside Rt1/Rt2) hold the output
  common mode inside 0.40-0.55 V over R +-20% and vdd +-5%: the resistor's share of the current
  grows as R falls and as the sources rise with vdd and vcm. The figures beside its devices are
  from the ctle_ac and ctle_cal design benches at tt unless stated (schematic).
- th: a CMOS track-and-hold, one per path (even on ck0, odd on ck180); it tracks while ck = 1
  (ckb = 0) and holds the value at ck's fall. Each output drives three slicer input pairs and
  1 fF of wire. The figures beside its devices are the schematic's; "lane front end" is the
  lane's slicer-input pulse deck, and th_hold is a design bench in benches/dev.
- slicer: a StrongARM comparator with an SR latch and a 9-bit threshold DAC. op falls when
  inp - inn is below the threshold, on falls when it is above. Threshold: a second (reference)
  NMOS pair in parallel with the input pair compares v(refp) - v(refn) against
  v(inp) - v(inn). One R-2R ladder a side (ideal R, legs driven from vdd/vss by CMOS inverters
  used as switches) gives vdd*c/512 on one side and vdd*(512-c)/512 on the other (that ladder's
  end leg sits at vdd); a resistor pair to vdd and vss (Rpp/Rdp, Rpn/Rdn) scales each by 0.549
  and lifts it, so refp = 0.368*vdd + 0.549*vdd*c/512 and
  v(refp) - v(refn) = 1.098*vdd*(c-256)/512: the reference ladder's step is 1.50 mV a code at
  tt, zero at c = 256, its common mode 0.643*vdd (0.45 V at tt). With the reference pair equal to
  the input pair and an input at that common mode, the threshold at the input is v(refp) - v(refn)
  itself: at tt with a 0.45 V input, 1.500 mV a code, -384.0 / +382.5 mV at codes 0 and 511
  (design run of 2026-12-23, as in Clock phases). The lane's input sits at the CTLE's output
  common mode, where the pairs' gm ratio scales the threshold (Clock phases, slicer). The
  ladder is R = 12 kohm, 2R = 24 kohm, with the scaling pair 17.88/79.32 kohm, so each reference
  node sits behind about 6.6 kohm and its 40 fF: a time constant of 0.44 ns at ss with the gates
  and wires (0.26 ns drawn), so a code write settles in four clk1g cycles and the references'
  mean shift from kickback (charge x rate x R) is an eighth of the former 55 kohm ladder's (RY-3,
  RY-4, RZ-3). Each leg switch (68 NMOS and 100 PMOS fins in four fingers, about 78 ohm) keeps
  the same 0.33 % of 2R as before, and each rung carries half a switch more (12.04 kohm), so every
  leg and its switch still look like 2R to the ladder: DNL over all 511 steps 0.084 LSB at ss and
  0.068 at ff (the offset bench, each seed's own DAC, clean-clone CI of 4e0b0ff). The SR latch:
  op and on drive only two matched inverters (opi, oni), so no load on them depends on q and no
  decision moves the next threshold (*rx16 offset bench*). q is pulled down by Nqd on opi (op
  falls, decision 0) and pulled up by Nqu on onb, one inverter after oni (on falls, decision 1);
  qb the mirror. The keeper (Nkq1p and the three beside it) holds q/qb through the reset, when
  all four drivers are off.
- dfe_sel: the unrolled first DFE tap (DR-4). de = prev_e ? dhe : dle, latched transparent while
  ck0 = 1 (62.5 to 125 ps), prev_e = do; do = prev_o ? dho : dlo, latched transparent while
  ck180 = 1 (0 to 62.5 ps), prev_o = de. The loop that must close in one UI is: one latch's inner
  output, the other path's select mux (AOI22), its transmission gate, its inner inverter. The mux
  takes the previous bit from the other latch's two inner nodes (q and its storage node x = !q),
  so no gate and no wire stands between a decision and the next select; de/do/ye/yo leave
  through buffers (a first cut drove the wire from q and the loop failed at ss with doubled
  wires: *rx16 design failures*). Force is applied on the data side instead, off the loop: with
  frc = 1 both mux inputs carry the fval-chosen decision (dh' = dl' = fval ? dh : dl), so the
  select no longer matters; one static-select mux (AOI22 and inverter) per input. The latches
  take ck0 and ck180 as their two clock phases directly (no local clock inverter), so clkgen's
  complementary pair sets the skew. All devices lvt, l = 20 nm.
- demux (LR-1): de holds the even bit around ck0's fall, do the odd bit around ck0's rise
  (dfe_sel's latches: de changes while ck0 = 1, do while ck180 = 1). Every capture is clocked by
  k0 or k180 (ck0 and ck180 through four local inverters; the masters close on k0d and k180d,
  two inverters later, which moves each capture later by about a clock-to-output's share: setup
  up, hold down by the same, and every hold here is half a period and more), and each takes a
  signal launched on the other one half a period earlier, or on its own a period earlier: no
  capture rests on a divider's delay landing inside a window, at any corner or wire load
  (timing bench).
  - de: e0 on k180; e0 -> e1 -> e2 -> e3 through k0 half-steps, so e3..e0 are 4 even bits. do:
    o0 on k0; o0 -> o3 the same way on k180 half-steps.
  - q: q6 q4 q2 q0 <- e0..e3 on k0, q7 q5 q3 q1 <- o0..o3 62.5 ps later on k180, each once a
    word, when its load enable says (le, lo).
  - ck4 and ck2 only pick the loading edge; no capture is clocked by them. a4 is ck4 taken on
    k0: ck4 toggles D4 after each ck0 rise (50 ps at tt, 80 at ss, about 125 at ss with doubled
    wires, timing bench), and k0 rises 125 ps plus the local buffers later. b is ck2 taken on
    k0 only at the rises where ck4 is low, those that launch ck2: there ck2 has had 250 ps less
    its delay D2 (80-185 ps) to settle, and holds D2 after; at the other rises, where ck2 may be
    moving, b keeps its value (the mux takes b while ck4 = 1). a4d is a4 one k0 period later
    (through a k180 half-step); bh and a4dh are b and a4d on k180.
  - b, a4d, bh and a4dh run wholly on k0d/k180d, so the enables fall only after the q masters
    have closed: an enable falling earlier passes q's old value back into a master still open.
    After a rise L that launches ck2's rise, the four k0 cycles are (b, a4) = 00, 01, 10, 11:
    le = !(b | a4d) is 1 in the second, a whole period ahead of the k0 rise L + 250 ps at which
    q[0,2,4,6] load; lo = !(bh | a4dh), the same half a period on, is 1 a whole period ahead of
    the k180 rise L + 312.5 ps at which q[1,3,5,7] load. An enable that falls just after its
    load edge changes no mux output: q has just taken the very value the mux passed.
  - q changes about 250-310 ps after the ck0 rise that launches clk1g's edge, and clk1g's edges
    lie 110-250 ps after that rise (tt to ss with doubled wires): q is still from at least
    226 ps before to at least 119 ps after each clk1g edge (each the worst of the timing bench's
    runs), and its worst window is about 435 ps (the architecture asks at least 300 ps).
  - Reset: clkgen holds ck0 = ck180 = ck4 = ck2 = 0. Every latch passes while its two clock
    gates are both 0 (TG PMOS on the other phase) and its keeper is off; the b and q muxes then
    select their inputs (ck4 = 0, le = lo = 1), so no loop holds a state at the operating point;
    each keeper is an inverter behind a gate, so no node hangs between two off devices.
  - All devices lvt, l = 20 nm; every internal net carries 0.15 fF of wire (times wscale).
- pi (generated by tools/gen_pi.py, whose docstring gives the decode): 32 unit tails
  (nmos_lvt nfin=2, 20 uA each, 0.64 mA in all) steered between pair A (on I) and pair B (on Q)
  by their gates, which a static cell gate (pi_aoimux, at vdd) and two pi_gdrv drive between vss
  and vbn, so a tail is on or off and no switch stands in series with its current. The binary pins
  become Gray code ahead of the register (transmission-gate XORs, whose glitches are never
  sampled), and the seven flip-flops store the Gray code, so every +-1 step, 127 -> 0 included,
  changes one stored bit; behind the register only static gates decode it, each cell gate with the
  consensus term that holds the cell while its column input switches, and the pair signs are two
  stored bits (A negative = g5, B negative = g6). tools/gen_pi.py writes the cell from the gate
  list its check walks: every order of gate switching of every step, both ways (RX-4, DR-3). Each unit cell has its own slvt pairs on I
  and Q (Nap/Nan/Nbp/Nbn): with one shared pair, the 64-fin tail node's charge at each input
  crossing added to the small weight (INL 19 degrees); an off pair's source floats at its peak
  and moves no charge. The code register (pi_dffr) resets to q = 0 at any clock level (LR-2):
  with rstn = 0 both latches are forced, so the register has one operating point and the lane
  starts at code 0 until the first ckr rise after reset takes the pins; pi_nand2r holds its
  stack node at vdd in reset, not between two off devices.

## Loads between blocks (architecture's floorplan sketch, 0.2 fF/um, at least 0.15 fF)

in to ctle 10 um (2 fF), ctle to th 10 um (2 fF), th to slicers 5 um (1 fF), pi to clkgen 10 um
(2 fF), ck0/ck180 to th and slicers 30 um each (6 fF), clkgen to demux 20 um (4 fF), demux to
the logic 20 um (4 fF); each is `{C*wscale*cspread}` in rx_lane.sp. A block's own bench loads
its outputs with its next stage, or with these wires plus the next stage's input capacitance.

## The logic's pins (rx16_logic, SystemVerilog at clk1g)

clk1g; rstn (the slice's reset, active low, asynchronous assert, released on the second clk1g
rise); qd[7:0] and qe[7:0] from the data and error demuxes, q[0] the earliest and qe aligned
with qd, taken on both clk1g edges (the earlier half-word on the falling edge); pc[6:0] to the
interpolator; c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo [8:0] to the slicers; pk[1:0] to the CTLE;
cal, frc, fval to the CTLE and dfe_sel; locked and flag (training stopped on a time-out:
flag_lossy or flag_trim) as status pins; the APB3 port psel, penable, pwrite, paddr[7:0],
pwdata[31:0], prdata[31:0], pready, pslverr, clocked by clk1g.

- Slicer codes (offset binary, 256 = zero threshold): the register overrides when set, the
  trim's trial codes while training is in trim, otherwise trim + threshold from lms.
- pc: cdr_mm's phase in every mode, so it moves at most one code a clk1g cycle (127 <-> 0 one
  code) through reset (code 0), training, restart and the override: with pc_ovr set the phase
  walks to PC_OVR a code a cycle the shorter way round and holds there, and clearing pc_ovr
  leaves it where it is.
