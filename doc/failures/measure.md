# Design failures: the lane's measurement code (rx16/measure.py, rx16/wave.py)

## A factor of 2 in energy per bit passed the tests
- Symptom: energy_per_bit with its trapezoid doubled, or divided by twice the bits, still passed
  the known-answer test (1 mA at 0.7 V over 10 ns at 16 Gb/s = 0.04375 pJ/b).
- Cause: pytest.approx keeps its default absolute tolerance of 1e-12 when only rel is given; an
  answer in joules per bit (4e-14) is inside that tolerance whatever its value.
- Fix: the test compares in pJ with abs=0; every comparison of a value near 1e-12 or below
  (times in seconds, energies) now states abs=0. Checked by re-running the tests on the doubled code.

## A pairs file read as a single-scale file
- Symptom: a headerless `time v(a) time v(b)` file read with three names returned the second time
  column as a vector: 4 columns fit the single-scale layout for 3 vectors.
- Cause: the layout was chosen by column count alone.
- Fix: a single-scale file with a column equal to the scale column is refused.

## A latency comparing a few bits beat the true latency
- Symptom: compare_prbs with max_latency near the capture's length returned 0 errors at a latency
  comparing 1 to 3 bits, over the true latency with 2 errors in 100 bits.
- Cause: the search ranks latencies by error count, and a latency at the end of the capture
  compares only a handful of bits.
- Fix: min_bits is a required keyword; latencies comparing fewer bits are not candidates, and none
  left raises. The lane passes the 127 bits it must compare.
