rx16 review table
=================

Every finding of the reviews so far, in one table: the plan's review (*rx16 plan: design
review*, DR-1 to DR-14), the second review of the plan (R2-1 to R2-4) and the review of the first
lane (LR-1 to LR-10), the review of the second landing (RV-1 to RV-7) and its reading of the
changed plan (RR-1 to RR-5), and the review of the reset state's landing (RW-1 to RW-6) and its
reading of the changed plan (RX-1 to RX-5), and the review at b27c5ad (RY-1 to RY-5) with its reading
of the changed plan (RZ-1 to RZ-5). Severity: **high**, a binding row fails or bad data passes unseen; **medium**,
a cost or a margin the specification needs; **low**, a record or a lesser margin. "Not built yet"
means exactly that; each such finding also stands in signoff/pending under its id. Figures are
from the schematic and name their run; "CI" is the clean-clone ``.ci/run`` that the README's
results table quotes.

.. list-table::
   :header-rows: 1
   :widths: 7 8 45 40

   * - case
     - severity
     - fix or reason
     - test or run that covers it
   * - DR-1
     - high
     - The error slicer alternates between dLev + h1 and dLev - h1 (rtl/lms.sv); settled needs
       two quiet windows with decisions used in both modes.
     - lms's own bench (tests/tb/lms_tb.sv): known pulses of h0 60, h1 15 and h0 40, h1 28 codes
       end at those codes. The logic bench's training case at tt (dLev and h1 within 5 mV of the
       held values' h0 and h1). The model bench at tt, ss and ff: dLev and h1 trained from reset
       against the least-squares h0 and h1 at the trained codes (project rows dr1_dlev_error,
       dr1_h1_error, within 5 mV).
   * - DR-2
     - high
     - cal opens series switches between the termination and the CTLE gates and shorts the gates
       on their side (cells/ctle.sp); the T/Hs keep clocking.
     - rl runs with the cal switches in place (row return_loss). The offset bench (benches/offset.py,
       *rx16 offset bench*): 15 mV of delvtrand on every ctle, th and slicer device, trim with cal
       set and the far end sending, the residual with cal released (rows slicer_offset and
       slicer_seeds at ss; the sign-off run takes seeds 1-4, a design run of 2026-12-22 seeds 1-6).
   * - DR-3
     - high
     - pc registered on ckr inside the interpolator as Gray code (converted ahead of the
       register), unit cells moved one a step by a hazard-free static decode, quadrant flips at
       zero weight (cells/pi.sp, tools/gen_pi.py; RX-4).
     - The pistep bench at tt, ss and ff (row pi_step_glitches; benches/pistep.py, *rx16
       interpolator benches*): +1 and -1 through every code and both wraps on a 2 GHz bench
       register clock, each quadrant carry on clkgen's own ckr; and RX-4's check.
   * - DR-4
     - high
     - Select latch transparent opposite its slicer's evaluation; the select mux takes the previous
       bit from the other latch's inner nodes (cells/dfe_sel.sp).
     - dfeloop bench (row dfe_loop_slack): the six slicers and dfe_sel on a stand-in for
       clkgen's drivers, 15 mV about each selected threshold, 67 bits, 9 of them decided by a
       select that has just moved. Slack 92.5 ps at tt, 76.3 at ss, 100.3 at ff, 50.0 at ss
       with doubled wires; 0 wrong decisions (design runs of ``signoff sim``). Checks of the
       bench at tt with load added on both select AOI22 outputs (about 0.5 fF of their own):
       5 fF took the select-to-input delay from 8.7 to 84.9 ps and the slack to -2.5 ps, which
       fails the row though no decision was yet wrong; 20 fF made 20 wrong decisions and
       printed no figure. That node must stay short in layout.
   * - DR-5
     - high
     - train_time only from a locked, unflagged run; the lane refuses flagged codes.
     - The logic bench's lossy case (row lossy_timeout). The model bench prints no training time on
       a flagged or unlocked run, only the count of start phases that locked (row
       training_start_phases), and the lane refuses one (rx16/train.py, judge);
       tests/test_model_bench.py runs the model bench on the too-lossy channel and sees it refuse;
       tests/test_train.py refuses flagged, unlocked and lost locks.
   * - DR-6
     - high
     - 9-bit DAC with range >= +-300 mV (cells/slicer.sp); lms freezes on a saturated sum.
     - lms's own bench: a sum at the DAC's end sets the status bit and freezes dLev and h1; the
       logic bench's saturating-slicer case. The offset bench's saturating case: the seed with the
       lowest trim code at code 511 and the highest at code 0, each slicer alone with its draws,
       thresholds bisected (sat_threshold_error_mv; in the design run of 2026-12-22 the slicer
       still decides monotonically at 511, 421.0 mV above its trim threshold where the ladder
       gives 395.6: no saturation, the threshold growing about 6% faster than the ladder). The DAC's range at 0.55 V input common mode is short (pending
       slicer_dac_common_mode).
   * - DR-7
     - high
     - DAC weights from ideal resistors, transistors only as switches (cells/slicer.sp).
     - The ladder's own DNL at the mid code is 0.01 LSB (refp - refn from the operating point at
       codes 254-258, tt, design run); the threshold measured through the decision stepped back
       there by 3 LSB, the decision's memory through the SR latch, since removed (RY-4). The
       offset bench prints each seed's DNL over all 511 steps at ss and ff (dac_dnl_lsb, 0.068
       LSB worst over seeds 1-4 at 255 -> 256, design run of 2026-12-22; RZ-3).
   * - DR-8
     - medium
     - One ctle -> th -> slicer chain a seed, one vote a step.
     - The offset bench prints cpu_s and its parts: 155-210 CPU s a seed (pending
       offset_bench_cpu).
   * - DR-9
     - medium
     - Fractional proportional step, at most four cycles of latency, the lane's code the circular
       mean of the last 64 cycles. The loop (rtl/cdr_mm.sv): three cycles from the word to pc,
       four with the interpolator's register; at most one code a cycle.
     - cdr_mm's own bench (tests/tb/cdr_mm_tb.sv): dither within 2 codes, never over one code a
       cycle. The model bench's pc_dither_codes at every corner (project row mm_dither, at most 3
       codes); the lane on the mean code of the last 64 cycles, row model_eye_agreement at every
       corner.
   * - DR-10
     - medium
     - The T/H pair is benched on the CTLE with its slicers; the lane's pulse is taken at the
       slicer inputs (LR-3).
     - The lane prints h0, h1, h(-1) of its front-end pulse at the slicer inputs beside the
       least-squares ones of its PRBS run. The model's side: not built yet.
   * - DR-11
     - low
     - The bench transmitter starts at its mid level.
     - tests/test_tx.py (0 V differential until bit 0); the lane's first bits.
   * - DR-12
     - low
     - Asynchronous-assert, synchronous-release reset in the logic (rtl/seq.sv).
     - Bench reset (row reset_unknowns): Icarus, every input but rstn unknown, 100 ns of stopped
       clk1g inside the reset: 0 of 102 output bits unknown at each of its four checks; its
       planted fault (cdr_mm's phase without its reset) gives 7. Every flip-flop of the
       synthesised logic has its asynchronous reset (tests/test_rtl.py).
   * - DR-13
     - low
     - The budget prints "not reached" with its best SISIR, never a tap count, where 10 taps fall
       short; it counts the taps at the MM lock point, the slice's own sampling instant, and at
       the pulse peak.
     - tests/test_budget.py (a 50 mV precursor: not reached, best 5.98 dB, no dfe_taps_at_design
       figure); bench budget at tt (design run, 2026-12-20): 3 taps at 250 fF at the lock point
       and at the peak (row budget_taps).
   * - DR-14
     - low
     - 800 mVppd is the swing into a matched 100 ohm load.
     - tests/test_tx.py checks the launch into 100 ohm.
   * - R2-1 trim on live data
     - high
     - The CTLE's series switches open during cal and the gates are shorted on their side, so the
       far end may send while trim runs.
     - Rows cal_gate_leak (at most 300 uV) and cal_live_input (at least 400 mV), every corner
       (bench calshort). The offset bench trims the transistor chain with the far end sending
       PRBS7 through 50 ohm while the clock runs (rows slicer_offset, slicer_seeds).
   * - R2-2 h1 adaptation cancels half of MM
     - high
     - A register-set push towards later sampling in cdr_mm, so the loop balances at a small
       positive h(-1) (rule in *rx16 logic and model plan*).
     - cdr_mm's own bench: the largest push locks 2.1 codes later, still restored from the late
       side. The model bench's 10 us run after the lock at every corner: pc_drift_codes over its
       last 5 us (project row mm_long_run_drift, within 2 codes); pc_settle_codes beside it.
   * - R2-3 error bits two bits away
     - high
     - The error bits pass through copies of the select latches on their data's phases
       (cells/dfe_sel.sp, ye/yo).
     - Rows error_path and error_path_bits: each demuxed error bit against the sign of its own
       T/H sample less the error threshold, every corner (bench lane).
   * - R2-4 one start phase
     - medium
     - The model bench trains from at least 8 start phases over one UI and fails on any flagged
       or unlocked run.
     - The model bench at tt, ss and ff: eight start phases over one UI, train_time_us the worst
       (row training_time); one flagged or unlocked phase fails the bench.
   * - LR-1
     - high
     - Fixed: a retimed demux whose every capture is clocked by local copies of ck0 or ck180 and
       takes a signal launched half a period earlier on the other one; ck4 and ck2 only pick the
       loading edge. In reset every latch passes and no keeper holds (cells/demux.sp). clkgen's
       ck0/ck180 drivers grew to 24/21 fins and ck4/ck2 to 6 so the clocks reach the rails at ss
       with doubled wires (*rx16 design failures*, dfe_sel and demux).
     - The timing bench (benches/timing.py: clkgen from a bench sine, both T/Hs, the six slicers,
       dfe_sel and both demuxes): rows capture_* at least 10 ps setup and hold at every corner and
       with doubled wires, demux_bits 0; design runs gave at least 14.8 ps. prbs_errors and
       error_path_corners at ss (lane).
   * - LR-2
     - high
     - Partly fixed: clkgen's self-biased input held five inverters at their trip points at DC;
       each clock driver's first stage is now gated by rstn (ck0 = ck180 = 0 in reset), the
       interpolator's register resets to code 0, and no bench that a row reads sets `.ic` or
       `.nodeset`. Open: the ff lane finds no operating point after three recorded attempts (the
       third found the slicers' output latches resting at their metastable point in reset; a
       skewed keeper, frc = 1, latches passing through both devices in reset, node damping and
       ngspice's transient operating point did not get it through), and at tt the lane's
       operating point hangs on its codes (*rx16 design failures*, clock path, third attempt).
     - The lane at every corner (prbs_errors at ff, pending lane_ff_operating_point); the
       crossed-corner table (*Crossed corners: each block's shortest bench*) lists the clock-path
       decks that find none (run before this change).
   * - LR-3
     - high
     - The lane takes its sampling instant, h0, h1, h(-1) and its +-h1 and error thresholds from the
       pulse at the slicer inputs: four copies of transmitter, channel, rx_term, CTLE, the T/H pair
       on bench clocks with clkgen's edges and the six real slicers, launched a quarter UI apart
       (benches/lane.py, frontend).
     - The lane prints h0_pulse_mv, h1_pulse_mv and hm1_pulse_mv beside its least-squares h0_mv,
       h1_mv and hm1_mv, at every corner. Lane at tt (10-fin T/H, frontend run): pulse 161.4 /
       12.2 / 5.5 mV against least squares 154.3 / 13.0 / 4.1 mV; 0 errors in 127 bits.
   * - LR-4
     - medium
     - Bit 0 launched at 0.1 ns, 2.5 ns of latency budget, a 3 ps maximum step; breakpoint-free B
       sources reach the target but then the merged tt lane found no operating point, so the lane
       runs on PULSE and PWL sources and tries the B sources only when needed (*rx16 design
       failures*, "Lane run time"). Not met: open as lane_transient_cpu.
     - The lane prints cpu_tran_s and cpu_s at every corner: 904 CPU s at tt, 1429 at ss (three
       tries), by hand under load; B sources alone gave 558-570 s at tt and 562 s at ss, against
       1274-1293 before. T/H samples of the 3 ps runs lie within 2.5 mV (1.3 mV rms) of the 1 ps
       run at tt.
   * - LR-5
     - medium
     - Mismatch on pi, clkgen and th in the pi bench's skew part (bench piskew).
     - Project rows pi_sampling_skew (at most 2.5 ps) and pi_skew_dead_seeds (0) at ss, 32 fixed
       seeds, each T/H's instant from a ramp held on both slopes; each seed's duty printed beside
       its spacing. With clkgen rebuilt (RY-1, RZ-1) no seed stops; the worst spacing error is
       over 2.5 ps (pending pi_sampling_skew, three recorded attempts).
   * - LR-6
     - low
     - This table replaces the two earlier ones.
     - Read at the next review.
   * - LR-7
     - medium
     - Every bench prints its CPU seconds (lane: cpu_s and cpu_tran_s; rl and calshort: cpu_s from
       ngspice's own line, by benches/cpu_time.py). The code table holds each code one clk1g
       cycle (two or three where a corner's clock path needs it). Not built yet: the pi, pistep,
       offset and model benches that the budget also counts.
     - The README's results give the whole CI time and the sum of the benches' CPU seconds from the
       clean-clone run.
   * - LR-8
     - high
     - Outside the interpolator the code is a phase modulo 128: circular mean and dither, an
       unwrapped clock phase in the model.
     - cdr_mm's own bench locks across the 127-to-0 step by the shorter way. tests/test_train.py:
       the circular mean of 48 codes at 127 and 16 at 0 is 127.25. The model bench's wrap run at
       every corner, 300 ppm slow from reset (project rows mm_wrap_slips, 0 bits, and mm_wraps,
       at least 3).
   * - LR-9
     - high
     - First-order DAC settling in the model; a settle count in trim and lms of at least six
       time constants at ss.
     - trim's own bench (tests/tb/trim_tb.sv): with a 4.8-cycle time constant (1.5 times the
       slow corner's) the reset settle count (40) trims exactly, a count of 2 misses by up to
       73 codes. Not built yet: the logic-bench case on the model; the slicer alone at ss
       stepping its code every 5 ns.
   * - LR-10
     - medium
     - Found: about 85% of the h1 the T/H adds is its tracking delay (the held pulse is the CTLE's
       delayed by 8.0 ps at tt, 12.75 ps at ss), not charge sharing (the even T/H alone matches
       the pair within 0.34 mV in h1; a 10 ps gap between the T/H clocks changed the eye by
       0.1 mV). Fix: 10-fin T/H switches (cells/th.sp); the lane samples at the slicer inputs'
       own best instant (LR-3). No gap and no separate T/H clocks are needed.
     - benches/dev/th_frontend.py at tt and ss (pair, single, gap=10): at ss the eye after the first
       tap rose from 142.1 to 146.2 mV and h1 fell from 13.9 to 10.3 mV with 10 fins; the lane
       prints the pulse at the slicer inputs at every corner.
   * - RV-1
     - high
     - A reset state with one DC solution: rstn sets every slicer's output latch (q = 0), holds each
       dfe_sel latch at 0 (x = 1), holds clkgen's self-biased node high; every reset NAND holds its
       stack node with a 3-fin reset pull-up, and the interpolator's static decode and the demux's
       NOR hold theirs. The lane and its code table run on ngspice's own setting with no retry
       list (*rx16 reset state*; *rx16 design failures*, clock path, fifth attempt).
     - The op bench (rows op_failures at every corner and op_failures_* at the six crossings):
       each leaf block and the whole lane in reset, one-step transient as the lane starts, plain
       op beside it. The lane at ff and at tt and ff with doubled wires (prbs_errors, pending
       rows where a lane stops in its transient).
   * - RV-2
     - high
     - Each bench prints cpu_s and tools/run_table.py makes the run table (bench, corner, fault)
       from the sign-off run's folder; the lane's characterisation is 179-191 CPU s a run, within
       its 200 (clean-clone run of 5a925e8, 11,798 CPU s in all). The lane transient, the op
       bench, the code-ramp deck and the flow miss their caps, each with what was tried.
     - The README's run table from the clean-clone run. Pending ci_time, lane_transient_cpu,
       op_cpu, characterisation_cpu, pi_bench_cpu.
   * - RV-3
     - high
     - The flow bench is declared and runs in every sign-off run: four OpenROAD threads, OpenSTA
       at both corners with the derate, the platform's deck in four KLayout processes; it prints
       the markers by rule and the flow's, OpenSTA's and each process's CPU seconds
       (*rx16 logic flow*); the gcd run and the markers by rule beside it are in its "Markers".
     - The six flow rows met in the sign-off run; flow_drc printed by rule (pending flow_drc).
   * - RV-4
     - moderate
     - clkgen's drivers re-balanced for duty (*rx16 design failures*, clkgen's duty).
     - The timing bench prints ck0 and ck180 duty and ck180's fall after ck0's at every corner
       and with doubled wires (project rows ck0_duty, ck180_duty, ck180_fall_spacing); the
       crossings table's clkgen rows.
   * - RV-5
     - moderate
     - One zero copy a peaking code; the best code is the middle of the codes within 2 mV of the
       best eye after the tap (benches/lane.py, pick_peaking). The range was not recentred: the
       band touches an end at every locked corner, but tt's best and ss's best lie at opposite
       ends (pending ctle_pk_band); a bias whose g_m tracks 1/R cannot hold the 8 GHz peaking,
       which follows the zero's RC (pending ctle_crossings).
     - The lane prints eye_after_tap_pk0_mv .. pk3_mv and code_pk at every corner; pick_peaking's
       tests (known eyes, both orders, a band at each end, a missing or NaN eye).
   * - RV-6
     - low
     - budget_taps names tt (lock copied again).
     - -
   * - RV-7
     - low
     - Each RTL file opens with one short sentence, each cell and model file has no header (a
       generated file keeps its one "generated by" line; a model keeps its equations); the ports
       and explanations moved to *rx16 block interfaces* ("Inside the blocks", "The logic's
       pins"), *rx16 logic and model plan* ("The modules") and *rx16 real-number model*. Only comments changed: each
       cell's netlist with comments stripped was compared before and after; lint and the RTL,
       reset and model tests passed.
     - Read at the next review.
   * - RR-1
     - high
     - The run table is built (tools/run_table.py, the README's table); the lane runs one
       training run of model and RTL from reset; the start phases, the margins and the long runs
       are the model bench's.
     - Pending ci_time; the lane and model benches in the README's run table.
   * - RR-2
     - high
     - Timed rule by rule on the routed logic; the four processes' split follows from it. The
       markers of the rules that do not fire on gcd are read where they lie (inside kit cells,
       at via-1 pads beside a cell's M1, on M4 and M5) and three attempts with the stock flow's
       settings are recorded (*rx16 logic flow*, "Markers").
     - flow_drc in the sign-off run, by rule; pending flow_drc with the analysis and the attempts.
   * - RR-3
     - high
     - cdr_mm's phase and frequency each kept as an upper and a lower part with the lower part's
       carry registered, and the platform's adder map onto its full-adder cells left out
       (ADDER_MAP_FILE, named in the README): setup +26.26 ps at the slow corner (by hand, design
       run of 2026-12-21, *rx16 logic flow*); the RTL, reset and logic benches pass.
     - flow_setup_slow in the sign-off run.
   * - RR-4
     - moderate
     - The op bench takes each deck's operating point as the lane does (a one-step transient with
       the lane's sources and no option) and prints the plain op beside it.
     - Rows op_failures and op_failures_*; the bench's per-deck lines name how each was found
       (plain Newton, gmin or source stepping).
   * - RR-5
     - moderate
     - RV-5 as rewritten: the pedestal removed before any redesign.
     - As RV-5.
   * - RW-1
     - high
     - The interpolator read only after it has settled, shown by a settle sweep; pistep one code a
       register cycle; the crossings' pi rows rerun so.
     - The pi bench at ss (rows pi_inl and pi_settle: benches pi and pisettle, each code read
       0.9-1 ns after its 1 GHz register edge, the carry codes held 20 ns), the pistep bench at
       every corner (row pi_step_glitches), and the crossings' pi rows rerun with the pi bench's
       sweep (*rx16 crossed corners*: INL 2.75-6.90 deg and no glitch at all six, design runs of
       2026-12-22).
   * - RW-2
     - high
     - CPU caps are targets in the architecture's run table; a bench over its target is recorded
       and does not hold back the next; every bench prints cpu_s.
     - The README's run table from the clean-clone run: every bench, its faults, the total CPU and
       the wall time (pending ci_time while over the aim).
   * - RW-3
     - high
     - The flow bench declared with its layout fault; the deck in CI as RX-5 asks.
     - The six flow rows met and the layout fault caught in the sign-off run.
   * - RW-4
     - high
     - The lane bench runs the model's characterisation, one training run of model and RTL from
       reset and the transistor lane on the codes that the RTL found (pc the circular mean of its
       last 64 cycles; a flagged run refused), and prints model_eye_error_pct, h0 and h1 beside
       the model's and the phase MM chose against the front end pulse's best instant and peak
       (*rx16 lane and model benches*).
     - Row model_eye_agreement at tt, ss and ff; prbs_errors and prbs_bits on the RTL's codes;
       mm_vs_best_ps and mm_vs_peak_ps printed by the lane.
   * - RW-5
     - medium
     - The offset bench's residual found by bisection from both sides, the spread printed.
     - The offset bench prints offset_spread_mv beside trimmed_offset_mv (6.76 mV worst over
       seeds 1-6, design run of 2026-12-22; the sign-off run's seeds 1-4).
   * - RW-6
     - low
     - tools/channel_fit.py prints its target from LOSS_F0_DB.
     - tests/test_channel.py: the header at the 16 dB target and at 20 dB.
   * - RX-1
     - high
     - The run table rebuilt from recorded costs, the flow counted as four cores, the layout fault
       as a command fault stopping before the deck.
     - The README's run table with the wall time from the clean-clone run; the layout fault as a
       command (`python3 flow/run.py --to cts`, about 300 CPU s on a patched and on a clean copy).
       The run is over 60 minutes (pending ci_time).
   * - RX-2
     - high
     - pistep's register clocked from the bench's I/Q at up to 4 GHz, the quadrant carries on
       ckr, steps judged from edges averaged over a code's cycles, ff's time-step failure mended;
       pi's settle sweep against several vbn time constants.
     - pistep at tt, ss and ff; pi and pisettle at ss (rows pi_step_glitches, pi_inl, pi_settle;
       tstep_ps and tstep_step_ps printed by both). The ramp runs at 2 GHz, as 4 GHz left the
       chain unsettled at ss; ff's failure at a 6 ps step is not mended (pending RX-2).
   * - RX-3
     - high
     - The offset bench in one transient a seed, the slicer clock stopped while the DAC settles.
     - The offset bench at ss, now with its clock running throughout: the gated bench, kept as
       ``--gated`` for design runs, trimmed seed 2 to 262 against 258 clocked and moved its residual
       by about 7 mV with the slicer's band, 3.4 mV of it in the trials' stops (design runs of
       2026-12-22, *rx16 offset bench*).
   * - RX-4
     - high
     - A +-1 step changes one stored bit: the decode ahead of the register, or a code whose decode
       is proven hazard-free; tools/gen_pi.py's check walks every intermediate state.
     - tools/gen_pi.py's check (every step both ways walked through every order of gate
       switching; tests/test_gen_pi.py, with the old binary decode caught at 31 -> 32); the pistep
       bench at every corner.
   * - RX-5
     - high
     - The flow bench runs the platform's deck in every run, in four KLayout processes, declared
       first; shown equal to the whole deck on gcd (all 41 markers) and on design run E.
     - flow_drc printed by rule in the sign-off run. The sign-off command starts its runs in the
       order of the rows that need them, the locked limits' first, so the flow starts as the
       eighteenth run, not the first (*rx16 logic flow*, CPU).
   * - RY-1
     - high
     - clkgen rebuilt to a per-seed error budget (*rx16 interpolator benches*, the clock path
       under mismatch): each chain two AC-coupled linear stages self-biased at their own trip
       points, the first saturating stage biased from the chain's own clock, then the driver; no
       DC-coupled stage ahead of the decision. The lane, op and energy rows held.
     - piskew at ss: pi_skew_dead_seeds 0 of 32 and the worst spacing error with its seed, each
       seed's duty beside it; the lane at tt, ss and ff and each with doubled wires; op at every
       corner and crossing; energy_per_bit at tt.
   * - RY-2
     - high
     - One pi bench at every corner on clkgen's own 1 GHz ckr, +1 through every code and the
       wrap with a -1 dip inside the ramp at each quadrant carry; INL, DNL, glitches and, at ss,
       the settle figure and the time-step proof from the same run. pistep and pisettle retired.
     - pi at tt, ss and ff (rows pi_inl at ss, pi_step_glitches at every corner, pi_settle at ss).
   * - RY-3
     - high
     - The threshold DAC's ladder at 2R = 24 kohm (reference nodes behind 6.6 kohm: 0.435 ns at ss),
       so trim and lms wait 4 cycles (the settle register's reset 8 with the lane's 4 cycles of
       path); the offset bench runs all 32 seeds in four workers, each with its own run folder and
       one ngspice thread, and seeds 1-8 with the wires doubled (*rx16 offset bench*).
     - The offset bench at ss (slicer_seeds, slicer_offset) and at ss with doubled wires in the
       clean-clone CI; the model's DAC settling from charz.dac_settling; trim's module bench with a
       0.66 ns DAC at the reset count. A seed costs 155-210 CPU s here against 52: three recorded
       attempts (*rx16 offset bench*, the bench's price), pending offset_bench_cpu.
   * - RY-4
     - high
     - Separated by design runs on seed 2 at ss (*rx16 offset bench*, the residual's cause): not the
       references' kickback (stiff references changed nothing), nor a static common-mode difference
       (a vcmi ten times stiffer changed nothing), the three StrongARMs move where trim lands; the
       carrier was the slicer's SR latch, whose PMOS on op and on had q and qb on their drains: a
       7 mV band at ss in which the decisions alternate. The latch is now driven only through
       matched inverters (cells/slicer.sp), and the bench runs its clock throughout, as the gated
       clock biased both trim and trials.
     - The slicer alone at ss, tt and ff (no band on a 0.1-0.25 mV grid; design runs); the offset
       bench at ss on 32 seeds (slicer_offset); dfeloop at ss (77.3 ps); the lane at every corner.
   * - RY-5
     - medium
     - The interpolator's pins come from cdr_mm's phase in every mode; PC_OVR is a target walked
       one code a cycle the shorter way round, and clearing pc_ovr leaves the phase there
       (rtl/cdr_mm.sv, rtl/rx16_logic.sv).
     - The logic bench's pin check on every clk1g rise of every case (at most one code a cycle,
       and the walk's code while pc_ovr is set) through reset, override set, written and
       cleared, restart and train_en, with its override case; tests/test_cdr_walk.py (cdr_mm
       alone: 106 -> 0 through 127, a turn mid-walk, 64 away, cleared); the reset test's
       pc_jumps; a planted jump caught (tests/faults/logic_pc_override_jumps.patch).
   * - RZ-1
     - high
     - The budget over every term, in *rx16 interpolator benches*: offset over slope of the
       DC-coupled stages (none left before the decision), the saturating stage's duty (its bias
       from the clock divides the drivers' error by 1 + vdd/(pi A)), the loop's detector (that
       stage's own trip point through a resistor, no active detector), the drivers and the T/H
       switches; every self-biased stage with its own reset device.
     - piskew at ss (as RY-1); design runs with mismatch on one part at a time (8 seeds each,
       recorded with the budget); op at every corner and crossing.
   * - RZ-2
     - medium
     - The -1 steps as dips inside the ramp (eight cycles), each code also read at 0.5 ns, the
       20 ns hold on 7 -> 8 at ss.
     - pi at ss: settle_ps on 7 -> 8 and cpu_s at each corner.
   * - RZ-3
     - high
     - Each leg switch widened with the ladder (68/100 fins, four fingers) to keep 0.33 % of 2R, the
       rungs with half a switch; the kickback stated as the references' mean shift, which the
       stiff-reference run showed 0.03 mV at the old ladder; DNL over all 511 steps of each seed's
       own DAC from its bit weights (superposition checked at 32 or more codes within 0.05 LSB).
     - The offset bench at ss: dac_dnl_lsb and dac_dnl_ff_lsb over all steps of every seed (design
       run of seeds 1-4: 0.068 and 0.062 LSB at 255 -> 256); the range, dac_range_mv.
   * - RZ-4
     - high
     - A seed priced with the 4-cycle DAC before the count was fixed (seed 2 at ss: 103-177 CPU s,
       30,000-35,000 time points); the clocked stretches cut to two cycles a trial; the README's run
       table from the clean-clone run with every bench's cpu_s, the flow bench's CPU as the ratio
       between machines, the total and the wall.
     - The README's run table; pending ci_time and offset_bench_cpu while over the table.
   * - RZ-5
     - high
     - As RY-5; the lane counts ck0's edges and checks the dividers' phase from the register's
       first ckr edge, where its pins, tied to the trained code, arrive at once.
     - The lane at every corner: divider_phase_errors (project row lane_divider_phase, 0) and
       ck0_edge_errors (the jump's own short or long pulse about 0.1 ns after that edge,
       printed); tests/test_clock_after_jump.py.
