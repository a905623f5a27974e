# rx16 lane and model benches

Two command benches share the model's characterisation at their corner (rx16/charz.py, on the
slice's decks in rx16/decks.py) and run the model with the real logic (model/tb_train.sv, the
model of every block in Verilator with rtl/ unchanged); benches share no results, so each runs
its own (*rx16 architecture*, benches; RR-1).

## Lane (benches/lane.py)

1. **Characterisation.** The block runs of *rx16 real-number model* ("Blocks and their
   equations"): the CTLE output pulse for each peaking code, from which the peaking code is picked
   (the middle of those within 2 mV of the best eye after the tap, RV-5); the slicer's threshold
   at two codes by bisection and the ladder at eleven codes (the DAC table); the pulse at the
   slicer inputs through the T/H pair with its clocks and slicers (h(-1) .. h8 against the
   instant, LR-3, DR-10); the interpolator at code 0 with the aperture run; the DAC's settling.
   The model is fitted to them (rx16/model_fit.py).
2. **Training.** One run of model and RTL from reset: the bench writes the picked peaking code
   into CTRL over APB and restarts training, as a user would; the run goes on 1 us past the lock.
   A run that flags or never locks is refused and the bench prints no figure (DR-5). The codes
   are the logic's own: pc the circular mean of its last 64 cycles (LR-8, DR-9), each data
   slicer's code its mean over them, each error slicer's code at dLev + h1 (in the cycles where
   lms has it at dLev - h1, 2 h1 is added back).
3. **Transistor lane** (cells/rx_lane.sp) on those codes: 16 preamble and 127 PRBS7 bits from the
   bench transmitter through the channel, compared with those sent by latency search alone. It
   prints bit_errors, bits_compared, inner_eye_mv (the architecture's inner eye at the data
   slicers' clock edges), energy_pj_per_bit, the least-squares h(-1), h0 and h1 at the slicer
   inputs, the error path's check (error bits against the sign of their own T/H sample less the
   error slicer's threshold from the DAC table; samples within 15 mV not compared) and
   pi_phase_error_ps (ck0 against the code table's line at pc).
4. **Model eye.** The model alone (model/tb_eye.sv) on the same codes and bits: model_eye_mv and
   model_eye_error_pct (model less lane, in % of the lane's), and its least-squares cursors beside
   the lane's.

It also prints the phase that MM chose against the front end pulse's best instant (the most eye
after the first tap) and against its peak (the largest h0), mm_vs_best_ps and mm_vs_peak_ps
(negative: earlier), from the code table and the T/Hs' shift on the lane's clocks, and the CPU
seconds of each part (characterisation_cpu_s, training_cpu_s, cpu_tran_s, cpu_model_eye_s) and
cpu_s, all of them with this script's own.

## Model bench (benches/model.py)

After the same characterisation:

- **Start phases** (R2-4): eight training runs from reset, the transmitter launched k UI / 8 later
  (k = 0..7), each to 1 us past its lock; phase 0 goes on to 10 us past it. train_time_us is the
  worst time to locked. At the first run that flags or never locks the bench stops: it prints no
  training time and no other figure of the model (DR-5), only start_phases_locked, the count of
  phases that locked before it, whose row (training_start_phases, all 8) then fails with a
  figure. It does not exit non-zero for it: the sign-off command voids every figure of a bench
  that does, and a planted fault must turn a row from passing to failing, which a bench that
  stops never does; the time-outs end training by 20 us, so training_time itself never fails
  with a figure. mm_lock_offset_ui is where each run's mean code samples against the front end
  pulse's peak (circular mean over the phases; its spread beside), pc_dither_codes the worst
  departure of the code from its mean over the last 64 cycles.
- **Long run** (R2-2): over phase 0's 10 us after the lock, pc_settle_codes is the move of the
  code's circular mean (1 us windows) from the lock to the end, while h1 and the phase still
  adapt together; pc_drift_codes is its move over the last 5 us, once they have settled.
- **dLev and h1** (DR-1): phase 0's dLev and h1, as the error slicer's two thresholds set them
  through the DAC table, beside the least-squares h0 and h1 of the model's held values at those
  codes.
- **Margin scan**: the model alone on phase 0's codes with pc stepped 2 codes at a time to +-48
  from the lock's, each sample judged for the bit it samples at the lock (DFE with the previous
  bit right). hmargin_ui is an estimate: the width at 1e-12 of the error rate with 5 mV rms of
  Gaussian noise added at the slicer and 0.02 UI rms of Gaussian jitter on the sampling instant,
  on 127 noise-free PRBS7 bits a step.
- **Jitter tolerance**: training from reset with the transmitter 300 ppm fast and 0.3 UIpp of
  sinusoidal jitter at 4 MHz, no noise; jtol_errors over jtol_bits received from 0.5 us after the
  lock to 2.5 us after it (eight periods of the jitter).
- **Wraps** (LR-8): training from reset with the transmitter 300 ppm slow; from 0.1 us after the
  lock to 1.6 us after it the code travels wraps times 128 codes, and wrap_errors counts the bits
  received wrong against the repeating PRBS7 at one alignment, so a slipped bit shows.

`--params DIR` starts from a folder of block results (raw.json, raw.npz) and runs no ngspice;
`--lossy --params FILE` trains on the too-lossy channel from a parameter file alone and must be
refused (tests/test_model_bench.py). tools/plot_model_bench.py draws phase 0's training trace and
the margin scan from a run's folder.
