# rx16 logic registers

The register block of the slice's logic (rtl/regs.sv), an APB3 slave clocked by clk1g: 32-bit
registers at word addresses, no wait states (pready = 1), pslverr on an address outside the map
or not a multiple of 4, and on a write to a read-only register (the write is dropped). In reset
prdata and pslverr are 0. RW fields keep their reset values through the training; writes take
effect at the next clk1g edge. Training starts from reset (train_en = 1); the sequence and the
modules are described in *rx16 logic and model plan*, section "The modules" (*rx16
architecture*, "Logic").

The map itself is the table in the README (section "Registers").

## Why the reset values

- settle = 8 cycles (8 ns), trim's wait after each code write: the threshold DAC settles with
  0.44 ns at ss (its ladder at 2R = 24 kohm: RY-3), so its 4 cycles are nine time constants at ss
  and six at 1.5 times the slow corner's; the path from the code pins through slicer, dfe_sel,
  demux and retimer adds about 4 cycles. (With the former 55 kohm ladder it was 40.)
- discard = 40 words, lms's wait after each alternation (LMS_CFG[31:24], split from settle): an
  alternation steps the error threshold by 2 h1 (about 100 mV at ss), and at 8 words the model
  bench trained dLev 10.1 mV over h0 and h1 8.3 mV under the pulse's at tt, with the code drifting
  2.1 codes after the lock and the jitter run flagged too lossy; at 16 and 24 the drift stayed
  3.0-3.4 codes; at 40 dLev +1.7 / -0.5 mV, h1 -0.7 / +3.8 mV, drift 0.13 codes and the jitter run
  error-free at ss and tt (design runs of 2026-12-22 on the rebuilt slicer and ladder). The
  architecture's 4 cycles are the DAC's; what lms needs beyond them is not yet separated (pending
  lms_discard).
- votes = 64 with settle = 8: a trim step lasts 8 + 8 + 2 = 18 cycles, 22 steps (two passes of
  nine bits and the two-step round) 0.4 us, inside the 2 us budget and the 4 us time-out.
  Settings that make 22 steps exceed 4000 cycles (settle and votes near their maxima) end in
  the trim time-out by construction.
- kp = 64, ki = 64: in the phase-detector bench (tests/tb/cdr_mm_tb.sv, at ki 16, 1.5 DAC codes
  of h(-1) a PI code, 3 codes rms of noise) the loop locks within 0.2 code of the detector's
  zero, dithers within 2 codes (DR-9 asks +-3) and tracks a 0.05 code a cycle ramp within 2.6
  codes; the largest push (127) moves the lock 2.1 codes later. On the model with the slice's own
  pulse (model bench, *rx16 lane and model benches*) ki 16 never locked with the transmitter
  300 ppm off; ki 64 builds 300 ppm in 320 votes, locks at +-300 ppm and keeps the code within
  +-1.5 codes of its mean over 64 cycles at 0 ppm (*rx16 design failures*, the loop at 300 ppm).
  kp 128 tolerates 0.3 UIpp of jitter at 4 MHz with the offset but dithers +-5.2 codes.
- dlev_init = 64, dlev_floor = 16: 64 codes are 82.7 mV at tt, 83.5 at ss and 79.3 at ff at
  the lane's input common mode (README, Registers), the low end of the 80-150 mV main cursor that
  the architecture budgets (62-116 codes at tt), 0.7 mV under it at ff; 16 codes (20.7 mV at tt)
  are a floor at which the eye left for the error slicers is gone. The
  floor is also the eye that lms checks before seq locks: fewer than 16 of 1024 decisions may
  lie within dlev_floor codes above the data slicer in use (*rx16 design failures*, Logic).

## Latencies

- pc: three clk1g cycles from the retimer's word (the later half-word's clk1g edge) to the pins,
  four to the interpolator's register (DR-9: at most four); at most one code a cycle, in every
  mode (the pins are cdr_mm's phase alone).
- The code override: PC_OVR is a target. From the clk1g edge after the one that sets pc_ovr or
  writes PC_OVR, the phase steps a code a cycle towards it, the shorter way round (127 <-> 0 is
  one code; a target 64 codes away is walked down), and holds there: 64 cycles at most. A new
  value written while it walks turns the walk at the next edge. The loop's phase and frequency
  updates are off while pc_ovr is set. Clearing pc_ovr leaves the phase where it is, midway or
  at the target, and the loop goes on from there when enabled. An interpolator whose code
  changes several stored Gray bits at once can pass through any subset of them (RY-5, RZ-5),
  so no path to the pins skips the walk.
- Slicer codes: lms's codes follow dLev and h1 one or two cycles later (each code sum every
  other cycle); the trim's trial codes are on the pins from the cycle after each step's
  decision.
- Words: each half-word is in the retimer's word at the clk1g rise after the later half-word.

## Pins of rx16_logic

In *rx16 block interfaces*, section "The logic's pins".
