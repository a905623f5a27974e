rx16: cases from the second review of the plan
==============================================

The second review read the plan and the specification; nothing in it was simulated. Each case
below held for the plan. Where the part exists, the shortest run that shows the case is named,
with its row in the project's own configuration (signoff/rx16.toml); where it does not, the rule
is written into the part's description (rx16 logic and model plan) and the case stands in
signoff/pending.

1. Trim on live data
--------------------
*Held for the plan.* Reset is released while the far end sends, and the plan's cal switch
shorted the CTLE input across the 50 ohm termination: a 10 ohm switch leaves about 44 mV of the
+-267 mV data at the gates, so trim could stop tens of millivolts off. The CTLE now opens series
switches between the termination and its gates during cal and shorts the gates together, and to a
common mode made inside the cell, on the gate side (cells/ctle.sp). The calshort deck sends 1010
data at 16 Gb/s through 50 ohm and rx_term with cal = 1: the gates stay within 0.2 uV at tt,
19.4 uV at ss and 0.002 uV at ff while 470-585 mVpp arrives at the input (rows cal_gate_leak,
at most 300 uV, and cal_live_input, at least 400 mV, every corner). The rl deck runs with the
series switches in place. *Still open:* a transistor trim with the transmitter on needs the offset
bench, which is not built (pending: review2-1-transistor-trim).

2. h1 adaptation cancels half of the MM detector
-------------------------------------------------
*Held for the plan, by analysis.* With errors taken against dLev +- h1, the detector's first term
e[k]d[k-1] is the h1 update itself, which LMS drives to zero on average; only -h(-1) is left,
which pushes earlier or not at all. *Not built yet:* the rule is in the plan for cdr_mm (a
register-set constant push towards later sampling, so that the loop balances at a small positive
h(-1) with restoring force both ways, checked by phase drift over many LMS time constants in a
model run) and the case stands in signoff/pending (review2-2-mm-late-push).

3. Error bits two bits away from their data
--------------------------------------------
*Held for the plan.* An error bit that bypasses the select latch stays in its slicer's SR latch
only until the next evaluation, and a demux latch open while ck0 is high would close on data k
beside error k+2. The error bits now pass through copies of the select latches, on the same
phases as their data (dfe_sel outputs ye, yo; cells/dfe_sel.sp), and the lane compares each
demuxed error bit, aligned with its data bit, against the sign of the T/H output less the error
threshold (figure error_bit_mismatches; row error_path at the typical corner).

4. Training time from one start phase
-------------------------------------
*Held for the plan.* The model has a fixed channel delay, clock delay and reset code, so each
corner would train from one phase only, and a start half a UI from the lock point can time out or
settle dLev below its floor. *Not built yet:* the rule is in the plan for the model bench (at each
corner, train from at least 8 start phases spread over one UI, print the worst time, fail if any
run is flagged or unlocked), and the case stands in signoff/pending (review2-4-start-phases).
