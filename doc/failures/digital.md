# Design failures: dfe_sel and demux

One note a failure met while designing the unrolled first tap's select latches (dfe_sel) and the
1:8 demultiplexer (demux): symptom, cause, fix.

## The design bench's bit check passed with nothing checked

- Symptom: the first dfe_sel bench printed 0 errors in 308 checks; a copy with two expected bits
  flipped on purpose also printed 0.
- Cause: in an ngspice `.control` block `>` is output redirection, not a comparison:
  `let bit = v(de)[k] > vdd/2` tried to write a file and left `bit` undefined, so no `if` fired.
  The same slip made every transition-time figure span the whole period.
- Fix: compare with `gt`. The copy with two flipped bits now prints 2 mismatches, at the
  flipped bits; the real deck prints 0.

## Vectors lost after `linearize`

- Symptom: `RHS "vdd/2" invalid` errors after the check had started.
- Cause: `linearize` makes a new current plot; vectors made with `let` before it stay in the
  old plot.
- Fix: run the `meas` on the raw plot first, then `linearize`, then make every `let` vector
  that the check needs.

## Demux bench clocks at half their rate

- Symptom: about half the demux output bits were wrong, and the wrong bits were spread with no
  pattern.
- Cause: the bench wrote ck4 with a 500 ps period and ck2 with a 1000 ps period (two ck0
  periods taken for one UI pair), so the demux ran with the wrong clocks. The demux itself was
  not at fault.
- Fix: ck4 period 4 UI (250 ps), ck2 period 8 UI (500 ps); the expected words were already
  worked out for those rates.

## dfe_sel bench too slow to sweep

- Symptom: one 175-bit dfe_sel run took 11 minutes at the typical corner.
- Cause: every output was loaded with a whole demux (two instances, about 600 devices) and the
  time step was 0.5 ps.
- Fix: load each output with 2 fF (1 fF of wire, and the demux input and the other path's select
  gates, about 0.5 fF each) and use a 1 ps step: 48 s a run, short enough to sweep the slicer
  arrival time.

## dfe_sel errors at the slow corner from the bench's own clock drivers

- Symptom: at ss with doubled wires the dfe_sel bench failed at every slicer arrival time, the
  error-bit latches (no mux) as well as the data latches.
- Cause: the bench's clock drivers (nfin 2 then 6) into 14 fF of wire left ck0 and ck180 as
  triangles between 0.06 and 0.50 V at 0.665 V; the latches never fully opened or closed. The
  data drivers were also slow (40 ps edges), which made the slicer outputs arrive before the
  clock at the pins, a hold fault no real slicer can cause.
- Fix: bench clock drivers nfin 4 then 16 and data drivers nfin 2 then 4 (clkgen must deliver
  full-swing clocks with about 10 ps edges at the pins), and the slicer outputs placed 45 ps
  after the evaluation starts at the source, about 30 ps at the pins.

## Select loop too slow at ss with doubled wires

- Symptom: with clean bench clocks, dfe_sel still made 20 to 29 errors in 308 bits at ss with
  doubled wires, only on the data bits where the +h1 and -h1 slicers disagree (the error-bit
  latches, with no mux, were right). The latch clock-to-output was about 47 ps, and de settled
  up to 74 ps after ck0 rose.
- Cause: the loop that must close in one UI (62.5 ps) was latch output -> force AOI22 ->
  inverter -> select AOI22 -> transmission gate -> output inverter, and the output inverter
  also drove the 2 fF (4.8 fF at ss, wires doubled) output wire. Each decision settled later
  than the one before until the next latch closed first.
- Fix: the select mux takes the previous bit straight from the other latch's inner nodes (q
  and x = !q), with no gate between; force moved off the loop to the data side (with frc = 1
  both mux inputs carry fval ? dh : dl); the outputs de/do/ye/yo leave through their own
  two-inverter buffers, so no wire loads the loop.
