# rx16: a 16 Gb/s NRZ receiver slice on ASAP7

rx16 is product IP: the receive slice of an accelerator's host link, from a differential pair of
pads to a 16-bit word at 1 GHz, at 16 Gb/s NRZ over a 16 dB FR-4 stripline, on the ASAP7
predictive FinFET kit at 0.7 V +-5% over -20 to 105 C. It follows the ESD co-design link of
*The effect of on-chip ESD protection on reliable high-speed I/O link equalization power
consumption* (A. C. Faust, 2011, chapters 2-3) with two departures: a T-coil absorbs the 250 fF of
pad and ESD capacitance, the remedy that the thesis's conclusion names, and the clock is
recovered by a baud-rate Mueller-Muller loop on a phase interpolator instead of an ideal clock at
the pulse peak.

The project is signed off by `signoff`, a sign-off command that this project needs and does not
contain (`signoff run signoff/rx16.toml`). Its last line is the verdict, and only **SIGNOFF PASS**
is signed off. Today it ends SIGNOFF OPEN: what fails stands in signoff/pending, which CI prints.
This state is a first cut. The whole transistor lane carries PRBS7 at the typical corner. The
logic, the real-number model, the corners and most block benches are not built yet.

## Block diagram

```
 bench TX (PRBS7, 800 mVppd into 100 ohm, 3.5 dB de-emphasis) -> 100 nF -> FR-4 stripline, 16 dB at 8 GHz
   padp/padn
   rx_term   pad C, T-coil, ESD C at the centre tap, 50 ohm to vcm
   ctle      source-degenerated stage, pk[1:0], cal opens the input and shorts the gates
   th x2     CMOS track-and-holds, even on ck0, odd on ck180 (8 GHz, half rate)
   slicer x6 StrongARM + SR latch, 9-bit resistor threshold DAC: +h1, -h1, error at dLev
   dfe_sel   unrolled first tap: previous bit picks the +h1 or -h1 decision; error bits latched alike
   demux x2  1:8 data, 1:8 errors -> 8 + 8 bits at 2 GHz
   bench I/Q 8 GHz -> pi (CML, 7-bit, code registered on ckr) -> clkgen (CML-to-CMOS, /2 /4 /8)
   logic (clk1g: retimer, PRBS checker, registers, trim -> MM CDR + sign-sign LMS)   [not built yet]
```

## Results

All figures are from one run of `.ci/run` on a clean clone (2026-12-20, 8 cores, 1775 s; SIGNOFF
OPEN). They come from the schematic: ngspice transients of the hand-written transistor blocks with
ideal R and C and estimated wire loads. No figure is from a layout or from the model, which is
not built yet. The bench is `lane` unless the row names another.

| row | limit | value | corner | source | run |
|---|---|---|---|---|---|
| prbs_errors_typical | 0 errors | 0 errors | tt | schematic | lane: 16 preamble + 127 PRBS7 bits |
| prbs_bits_typical | >= 127 bits | 127 bits | tt | schematic | lane |
| inner eye (at the data slicers' clock edges) | >= 30 mV at ss | 238.7 mV at tt; 232.9 mV at ss | tt, ss | schematic | lane |
| energy_per_bit (all supply current of the slice) | <= 1.0 pJ/b | 0.195 pJ/b | tt | schematic | lane |
| h0, h1 at the slicer inputs (least squares on the PRBS run) | h0 80-150 mV (budget) | h0 145.7 mV, h1 22.1 mV, h(-1) 2.1 mV | tt | schematic | lane |
| error_path (error bits against their own T/H samples) | 0 | 0 of 102 | tt | schematic | lane |
| return_loss, 10 MHz to 8 GHz | >= 8 dB | 15.8 dB | ss | schematic | rl |
| cal_gate_leak (gates during cal with live data) | <= 300 uV | 19.4 uV (worst, ss) | tt, ss, ff | schematic | calshort |
| prbs_errors (every corner) | 0 errors | 0 at tt; 29 at ss; ff stops at its operating point | all | schematic | lane; open in signoff/pending |
| energy_wire2x (stretch) | <= 1.0 pJ/b | 0.202 pJ/b | tt, wires x2 | schematic | lane |
| prbs_errors_wire2x (stretch) | 0 errors | 28 at tt, 0 at ss | tt, ss, wires x2 | schematic | lane |

At ss, 29 bits err while the eye at the T/H outputs is 233 mV open, so the fault lies after the
T/H; it is not found yet. The planted fault (tests/faults/rl_term_per_side_100.patch:
each side of the termination at 100 ohm) is caught by return_loss, at 6.7 dB at ss. The plots
are the channel's loss (doc/channel_loss.png, from its generator) and the eye at the data
slicers' inputs at tt (doc/eye_tt.png), drawn by tools/plot_eye.py (`make plots LANE_DIR=...`)
from the CI run's own lane waveforms. Every other row of the specification is open. signoff/pending lists each one with its reason.

## Two commands

    make lane     # the transistor lane at the typical corner: errors, bits, inner eye, energy
    make test     # the project's tests, then `signoff run signoff/rx16.toml`, whole

Both install the Python packages they need (requirements.txt) on first use. The EDA tools come
with this kind of machine: ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under
$PDK_ROOT, and `signoff`. `.ci/run` checks that they are there, installs the rest, runs
`make test` and prints signoff/pending.

How the lane gets its codes: the logic that will train them on the model is not written yet, so
the lane bench (benches/lane.py) calculates them from its own block runs at the corner. It takes
the CTLE peaking code and sampling instant from the front end's pulse responses. It takes the
interpolator code from a PI and clkgen run at one code a quadrant. It takes the slicer
thresholds (+h1, -h1, and h0 + h1 for the error slicers) from the DAC's LSB, found by bisection.
signoff/pending keeps this open (lane_codes_from_logic).

## What was run and what was not

- Run: `.ci/run` on a clean clone (2026-12-20, 1775 s on 8 cores; an earlier clean-clone run took 1734 s with the same figures), which gave the table above.
  The pytest suite (137 tests). Bring-up lanes at tt, with behavioural stand-ins swapped out
  one block at a time (*rx16 lane bring-up*). Each block's own design benches in benches/dev/ (see *rx16 design
  failures*).
- Not run or not built: the logic, the model and their benches. The offset, pi, pistep, dfeloop
  and budget benches. Mismatch. Layout. Each is a row of signoff/pending.
- The 127 bits prove no error rate: ngspice's devices are silent in transient, and no noise or
  jitter is simulated.
- The lane at ss and with doubled wires at tt errs after the T/H while its eye is open. At ff the
  lane does not reach an operating point. Both are open in signoff/pending.

## Layout of the tree

| path | what |
|---|---|
| cells/ | one leaf block a file, ngspice subcircuits written by hand (pi.sp by tools/gen_pi.py); rx_lane.sp wires them |
| benches/ | lane.py (the lane bench), rl.sp (return loss), channel.sp (generated), lib/ bench sources, dev/ design benches, bringup/ behavioural stand-ins |
| rx16/ | the project's Python: bench transmitter, channel fit, the lane's measurements |
| tools/ | generators (channel_fit.py, gen_pi.py), header and run helpers, plots |
| tests/ | pytest tests; faults/ planted bugs; cases/ inputs the project wrote |
| signoff/ | rx16.toml (benches, cells, faults), rx16.limits.toml (the specification's locked copy), pending |
| doc/ | interfaces, review table, bring-up record, design failures, plots |
