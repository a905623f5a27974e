# rx16 logic registers

The register block of the slice's logic (rtl/regs.sv), an APB3 slave clocked by clk1g: 32-bit
registers at word addresses, no wait states (pready = 1), pslverr on an address outside the map
or not a multiple of 4, and on a write to a read-only register (the write is dropped). In reset
prdata and pslverr are 0. RW fields keep their reset values through the training; writes take
effect at the next clk1g edge. Training starts from reset (train_en = 1); the sequence and the
modules are described in their files' headers (*rx16 architecture*, "Logic").

| address | name | access | bits | field | reset | meaning |
|---|---|---|---|---|---|---|
| 0x00 | CTRL | RW | 0 | train_en | 1 | train from reset or restart; 0 returns the sequencer to idle |
| | | | 1 | prbs_en | 1 | the PRBS7 checker runs |
| | | | 3:2 | pk | 0 | the CTLE's peaking code (pk pins) |
| | | | 4 | pc_ovr | 0 | pc pins from PC_OVR; the loop's phase follows it, and goes on from it when cleared |
| | | | 5 | code_ovr | 0 | the six slicer codes from CODE_OVR0-2 |
| | | | 6 | lms_hold | 0 | dLev and h1 held; the error slicers' alternation goes on; never counted settled |
| | | | 7 | cdr_hold | 0 | the loop's phase and frequency held |
| 0x04 | CMD | W1, reads 0 | 0 | restart | - | start the training again from trim (flags cleared) |
| | | | 1 | prbs_clr | - | clear the PRBS error count |
| 0x08 | TRIM_CFG | RW | 6:0 | votes | 64 | decisions a trim step a slicer (64 in silicon, 1 in noiseless transistor benches; 0 is taken as 1) |
| | | | 15:8 | settle | 40 | clk1g cycles after each trim code write, and words discarded after each lms alternation (see below) |
| 0x0C | LMS_CFG | RW | 7:0 | block | 128 | words an error threshold is used between alternations (0 is taken as 1) |
| | | | 15:8 | dlev_init | 64 | dLev at the start of adaptation, codes (96 mV at 1.5 mV a code) |
| | | | 23:16 | dlev_floor | 16 | least settled dLev, codes (24 mV); below it, or unsettled at the time-out: too lossy |
| 0x10 | CDR_CFG | RW | 7:0 | kp | 64 | proportional step, 1/256 code a vote (a quarter code); the step with the push is held to half a code |
| | | | 15:8 | ki | 16 | integral step, 2^-16 code a cycle a vote; the frequency is held to half a code a cycle (488 ppm) |
| | | | 23:16 | push | 16 | signed, 1/256 of a vote towards later sampling (second review, case 2) |
| 0x14 | PC_OVR | RW | 6:0 | pc | 0 | the interpolator code while pc_ovr = 1; the pins follow a write at once, so step it a code a write (a larger step can glitch the clock, DR-3) |
| 0x18 | CODE_OVR0 | RW | 8:0, 24:16 | dhe, dle | 256, 256 | slicer codes while code_ovr = 1 (offset binary, 256 = 0) |
| 0x1C | CODE_OVR1 | RW | 8:0, 24:16 | ee, dho | 256, 256 | as CODE_OVR0 |
| 0x20 | CODE_OVR2 | RW | 8:0, 24:16 | dlo, eo | 256, 256 | as CODE_OVR0 |
| 0x24 | STATUS | RO | 2:0 | state | 0 | sequencer: 0 idle, 1 trim, 2 adapt (CDR and LMS), 3 locked, 4 stopped on a flag |
| | | | 3 | locked | 0 | as the locked pin |
| | | | 4 | flag_lossy | 0 | dLev unsettled in 16 us, or settled below its floor: training stopped |
| | | | 5 | flag_trim | 0 | trim unfinished in 4 us: training stopped |
| | | | 6 | lms_sat | 0 | a code sum came within 6 codes of the DAC's ends: dLev and h1 frozen until the next start (DR-6) |
| | | | 7 | lms_settled | 0 | two quiet 512-word windows, decisions used in both modes |
| | | | 8 | prbs_lock | 0 | the PRBS7 checker is locked |
| | | | 9 | trim_done | 0 | a trim has ended since reset or restart |
| 0x28 | PRBS_ERR | RO | 15:0 | errors | 0 | wrong bits while the checker was locked, saturating |
| 0x2C | ADAPT | RO | 9:0, 25:16 | dlev, h1 | 0, 0 | signed codes |
| 0x30 | LOOP | RO | 6:0 | pc | 0 | the interpolator code the loop drives |
| | | | 31:14 | freq | 0 | signed, 2^-16 code a cycle |
| 0x34 | TRIM0 | RO | 8:0, 24:16 | dhe, dle | 256, 256 | trim results (a pass's results when the pass ends) |
| 0x38 | TRIM1 | RO | 8:0, 24:16 | ee, dho | 256, 256 | as TRIM0 |
| 0x3C | TRIM2 | RO | 8:0, 24:16 | dlo, eo | 256, 256 | as TRIM0 |

## Why the reset values

- settle = 40 cycles (40 ns): the threshold DAC settles with about 2.2 ns at tt and 3.2 ns at ss
  (LR-9); six time constants at ss are 19 ns, at 1.5 times the slow corner's 29 ns, and the path
  from the code pins through slicer, dfe_sel, demux and retimer adds about 4 cycles. An lms
  alternation steps the error threshold by 2 h1 (about 100 mV at ss), which settles to a code
  in under 5 time constants.
- votes = 64 with settle = 40: a trim step lasts 40 + 8 + 2 = 50 cycles, 22 steps (two passes of
  nine bits and the two-step round) 1.1 us, inside the 2 us budget and the 4 us time-out.
  Settings that make 22 steps exceed 4000 cycles (settle and votes near their maxima) end in
  the trim time-out by construction.
- kp = 64, ki = 16: in the phase-detector bench (tests/tb/cdr_mm_tb.sv, 1.5 DAC codes of h(-1)
  a PI code, 3 codes rms of noise) the loop locks within 0.2 code of the detector's zero,
  dithers within 2 codes (DR-9 asks +-3) and tracks a 0.05 code a cycle ramp within 2.6 codes;
  the largest push (127) moves the lock 2.1 codes later. The model bench sets them, and push,
  for the slice's own pulse and jitter.
- dlev_init = 64, dlev_floor = 16: inside the 80-150 mV main cursor that the architecture
  budgets (53-100 codes), and a floor at which the eye left for the error slicers is gone.

## Latencies

- pc: three clk1g cycles from the retimer's word (the later half-word's clk1g edge) to the pins,
  four to the interpolator's register (DR-9: at most four); at most one code a cycle.
- Slicer codes: lms's codes follow dLev and h1 two cycles later; the trim's trial codes are on
  the pins from the cycle after each step's decision.
- Words: each half-word is in the retimer's word at the clk1g rise after the later half-word.

## Pins of rx16_logic

clk1g; rstn (active low, asynchronous assert, released on the second clk1g rise); qd[7:0] and
qe[7:0] from the demuxes, taken on both clk1g edges; pc[6:0] to the interpolator;
c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo [8:0] to the slicers; pk[1:0] to the CTLE; cal, frc,
fval to the CTLE and dfe_sel; locked and flag (flag_lossy or flag_trim) as status pins; the APB3
port psel, penable, pwrite, paddr[7:0], pwdata[31:0], prdata[31:0], pready, pslverr.
