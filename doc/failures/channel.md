# Channel and bench transmitter: design failures

## A short ladder with the matched-line split misses the target at mid frequencies
- Symptom: with Rdc, the skin chain (R ~ sqrt(f)) and the dielectric chain (G ~ f) set by the
  matched-line formula loss = 8.686 (R/2Z0 + G Z0/2) and only three scale factors fitted, the
  24-section ladder read 3.8 dB at 1 GHz against 3.3 dB, 0.09 dB at 10 MHz against 0.46 dB,
  0.9 dB off at 16 GHz, and the fit drove Rdc to zero.
- Cause: the ladder keeps only 120 ps of the line's delay (the rest is the lossless T line), so
  its wL is only a few times R below a few GHz; the low-loss formula no longer holds and the split
  between conductor and dielectric loss moves.
- Fix: start from the formula, then fit Rdc and every skin and dielectric branch on its own
  (non-negative) to the target in dB. Largest error over 10 MHz..16 GHz: 0.04 dB.

## A lossless ladder is not a clean known answer for the inverse FFT
- Symptom: the known-answer test of the pulse response (no loss: the far end is the source / 2)
  read 0.62 for 0.5 with 1 ps edges, 0.55 with 20 ps edges.
- Cause: 24 lumped sections of 5 ps have a cut-off at 64 GHz and a phase error that adds up
  (about 0.9 rad at 30 GHz): the edge rings. Not a fault of the FFT; the lossy channel has
  30 dB of loss at 16 GHz, so the channel's own response is not touched (ngspice and the FFT agree).
- Fix: the known answer uses a one-section ladder of 0.01 ps (and one with 100 ohm in series,
  which must give a quarter of the source), so only the T line's delay and the 50 ohm divider
  are left.
