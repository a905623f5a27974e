# rx16 review table

One row for each finding of *rx16 plan: design review* (DR-1 to DR-14): where the fix stands in
the design and the test or run that shows it. "Not built yet" means exactly that; each such row
also stands in signoff/pending.

| id | fix in the design | test or run that shows it | state |
|---|---|---|---|
| DR-1 | error slicer alternating dLev + h1 / dLev - h1 in the lms logic | logic-bench case with a known pulse; model converging to the pulse's h0, h1 | not built yet (no logic, no model) |
| DR-2 | cal opens series switches between the termination and the CTLE gates and shorts the gates on their side (cells/ctle.sp); the T/Hs keep clocking | rl runs with the cal switches in place (bench rl); offset bench with mismatch on every ctle, th and slicer device | rl: built; offset bench: not built yet |
| DR-3 | pc registered on ckr inside the interpolator, thermometer cells, quadrant flips at zero weight (cells/pi.sp) | pistep bench at every corner | circuit built; bench not built yet |
| DR-4 | select latch transparent opposite its slicer's evaluation (cells/dfe_sel.sp) | dfeloop bench at every corner | circuit built; bench not built yet |
| DR-5 | train_time only from a locked, unflagged run | model bench test on the too-lossy channel | not built yet |
| DR-6 | 9-bit DAC with range >= +-300 mV (cells/slicer.sp) | offset-bench case at the largest threshold; logic-bench saturating-slicer case | DAC built; cases not built yet |
| DR-7 | DAC weights from ideal resistors, transistors only as switches (cells/slicer.sp) | offset bench prints DNL over the seeds | DAC built; bench not built yet |
| DR-8 | one ctle -> th -> slicer chain a seed, one vote a step | offset bench cost; whole CI time in the README | CI time recorded; offset bench not built yet |
| DR-9 | fractional proportional step, mean code of the last 64 cycles | model dither figure; model_eye_agreement | not built yet |
| DR-10 | T/H pair benched and modelled together | lane prints h0_mv and h1_mv at the slicer inputs (least-squares cursors from the PRBS run) | lane prints them; the model's side is not built yet |
| DR-11 | the bench transmitter starts at its mid level | rx16/tx.py holds 0 V differential until bit 0 (tests/test_tx.py); the lane's first bits | built |
| DR-12 | asynchronous-assert reset in the logic | Icarus reset test with a stopped clock | not built yet |
| DR-13 | budget prints "not reached" with its best SISIR | budget test on a pulse with a large precursor | not built yet |
| DR-14 | 800 mVppd is the swing into a matched 100 ohm load | tests/test_tx.py checks the launch into 100 ohm | built |
