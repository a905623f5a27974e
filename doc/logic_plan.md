# rx16 logic and model plan

The logic (rtl/, SystemVerilog at clk1g) and the real-number model (model/) follow *rx16
architecture*, section "Logic and model". The logic is written, with its module benches and the
reset test; its register map is *rx16 logic registers*. The model, the logic bench on it and the
logic's flow are not written yet and stand in signoff/pending. These rules, from reviews of the
plan, bind them:

- cdr_mm: the detector e[k]d[k-1] - e[k-1]d[k] takes the same filtered errors as lms, whose h1
  update drives the first term's mean to zero. A register-set constant push towards later
  sampling is added to the detector's output, so that the loop balances at a small positive
  h(-1) with restoring force both ways. A model run lasting many LMS time constants checks that
  the phase does not drift. (Second review, case 2.)
- model bench: at each corner, training starts from at least 8 phases spread over one UI; the
  bench prints the worst train_time_us and fails if any run is flagged or unlocked. (Second
  review, case 4; DR-5.)
- trim: runs with the transmitter on; the offset bench's transistor trim has the bench
  transmitter sending through rx_term while cal = 1. (Second review, case 1.)
- lms and cdr_mm pair each error bit with its own data bit: the slice delivers them aligned
  (dfe_sel's error latches), and the lane checks it. (Second review, case 3.)
