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

## The modules (rtl/)

How each module works; the pins of the whole are in *rx16 block interfaces*, section "The
logic's pins", and the reset values, latencies and their reasons in *rx16 logic registers*.

- rx16_logic wires the modules at clk1g: it takes the demuxed data and error bits, trims the
  slicers, adapts dLev and h1, recovers the clock on the interpolator code and checks PRBS7, with
  the slice's analog controls as outputs and an APB3 port for its registers.
- retimer: two 8-bit half-words at 2 GHz a demux make one 16-bit data word and one 16-bit error
  word a clk1g cycle, bit 0 the earliest. q changes on the demux's ck2 edge between two clk1g
  edges and holds about 430 ps around each of them (*rx16 block interfaces*, demux; timing bench
  rows capture_q_to_logic_*), so both edges take it cleanly. The half-word taken on the falling
  edge is the earlier one; it is held to the next rising edge, where the later one joins it. Its registers have no reset: the words are taken afresh every
  cycle, and the first word after a reset is a stale one that no module uses as data (below).
- seq: reset, then trim, then CDR and LMS together, then locked, with the trim and
  lock-and-adapt time-outs. rstn asserts the logic's reset at once, with clk1g stopped too
  (clkgen holds its dividers, so clk1g stops while the slice is in reset: DR-12); rst_n resets
  every other register in seq and in the other modules. Training starts when train_en is set
  (its reset value) or on restart. Trim must end within T_TRIM cycles. Once dLev has settled at
  or above its floor, lms checks the eye (`check`: the error slicers at the floor above the data
  thresholds, cdr_mm coasting on its frequency); an open eye locks, a closed one goes back to
  adapting. Locked must come within T_ADAPT cycles of the trim's end. Otherwise a flag is
  raised (trim time-out, or too lossy; dLev settled below its floor raises the latter at once)
  and training stops there: cal and the forced bit are released, adaptation and tracking stop,
  the codes hold. A settled dLev alone is no lock: on a channel too lossy for the slice it
  settles near the samples' median with the eye closed (DR-5).
- trim searches each slicer's threshold code with cal = 1 (the CTLE's input shorted, threshold
  0) and dfe_sel's previous bit forced. Two passes, even and odd paths together: fval = 1
  selects the +h1 data slicers (dhe, dho), trimmed with the error slicers (ee, eo); fval = 0 the
  -h1 ones (dle, dlo). A pass is nine steps of successive approximation, MSB first (a trial bit
  is kept where most votes say the input lies above the threshold, so the code that nulls the
  offset is higher), then the half-LSB round: the result r and r + 1 are voted once more and the
  code whose share of ones is nearer one half is kept (r on a tie): 11 steps a pass. Each step
  writes the codes, waits `settle` clk1g cycles (the DAC's settling and the path from the code
  pins through slicer, dfe_sel, demux and retimer), then takes `votes` decisions a slicer, eight
  a word: the even slicers' on even bits, the odd ones' on odd bits. A step lasts
  settle + ceil(votes/8) + 2 cycles. Each slicer's count starts at minus the count that keeps
  the trial (n/2 + 1 of n votes for a bit; n + 1 for the round, counted over both its steps),
  so its sign decides. Results stay on the pins after the trim; 256 (zero) before
  the first. The results are also outputs of their own, registers, for lms's sums.
- cdr_mm: a sign-sign detector on lms's filtered errors, a majority vote a word, a register-set
  push towards later sampling, and a second-order loop on pc, a phase modulo 128 (LR-8). The
  detector for bit k, with a = +-1 from d and sign(e) from e, counts an error only where lms uses
  it (valid: d[k] = 1, d[k-1] as the mode asks, not settling): valid[k] e[k] a[k-1] -
  valid[k-1] e[k-1] a[k]. The push, in 1/256 of a vote, is added to the vote; positive means
  later sampling, pc up (the interpolator's phase lags by pc times 2.8125 degrees). The loop, a
  word: u = 256 vote + push; freq += ki u / 256 and phase += kp u + freq, both in 2^-16 code
  (kp = 64: a quarter code a vote); the proportional step is held to half a code and freq to
  half a code a cycle (488 ppm), so pc moves at most one code a clk1g cycle (DR-9). Three
  registers from the retimer's word to pc: the word's vote (its +1 and -1 terms gathered by bit,
  e[k] (a[k-1] - a[k+1]) where valid[k] for bits 0 to 14, counted and compared), then the phase
  step (the vote's proportional step plus the frequency of the cycle before) and the frequency
  step, then phase and frequency. The proportional steps for votes of +1 and -1 change only on
  register writes and are made in turn, one a cycle; the products kp push and ki push are made
  by shift and add in one adder, a sweep of eight cycles each in turn, so a product is new 17 to
  25 cycles after a register write and 25 cycles after reset (tracking starts after the trim,
  much later; these registers have no reset). Phase and frequency are each
  kept as an upper and a lower part with the lower part's carry registered, so no cycle carries
  through a whole word (the slow corner's setup path, *rx16 logic flow*): the value is exact
  every cycle (upper + carry, lower), pc is the phase's upper part and carry, and the frequency
  is held within half a code from its upper part and carry (a value within 512 of an end moves
  no further towards it). In coast (lms checking the eye) votes and push are ignored and the
  frequency is held, so the phase steps by the frequency alone and follows the data's drift.
  The pins are the phase in every mode. The code override (`walk`, from regs' pc_ovr, with its
  `target`, PC_OVR) does not load the phase: each cycle it compares the code with the target
  and steps it a code up or down, the shorter way round (64 away: down), or holds it there,
  the fraction and its carry cleared, with the loop's phase and frequency updates off; cleared,
  the loop goes on from the code where the walk left it (RY-5, RZ-5).
- lms (DR-1) also sets the six slicers' codes: trim + threshold. The error slicers (ee, eo)
  alternate in blocks of `block` words between dLev + h1 (mode 0: decisions used only where
  d[k] = 1 and d[k-1] = 1) and dLev - h1 (mode 1: d[k] = 1, d[k-1] = 0). After each alternation
  the first `settle` words are discarded while the DAC settles (LR-9). On every used decision
  dLev += sign(e) and h1 += sign(e) in mode 0, -= sign(e) in mode 1, each step 2^-FRAC of a code
  (the registers carry FRAC fraction bits); a word's signs are summed (+1s less -1s, and the
  used decisions) in one cycle and added in the next. Data slicers sit at +-h1 (dh = trim + h1,
  dl = trim - h1). The eight code sums are made four a cycle from the present dLev and h1, each
  sum every other cycle, so a pin follows dLev and h1 one or two cycles later; the error pins
  take their mode's sum a cycle after the mode. When any code sum comes within 6 codes of the
  DAC's ends (below 6 or above 505) the registers freeze and `sat` stays set until the next
  start (DR-6): a sum's turn comes every other cycle and the freeze three updates after it, at
  most 4 codes of movement, so every sum stays inside 0..511.
  - `settled`: in each of the last QUIET windows of WIN words neither dLev nor h1 moved more
    than BAND codes and each mode used at least MIN_USED decisions. The movement is counted from
    the integer parts' steps (an update moves each by one code at most): codes above the
    window's lowest value and below its highest. One quiet window can be luck
    on a closed eye; and with h1 far enough below zero the data stick at one level (the +h1
    slicer decides 1 on everything after a 1), mode 1 never finds a 0 before a 1, and dLev and
    h1 stand still with nothing learnt (*rx16 design failures*, Logic).
  - `hold` stops the updates alone (and is never counted settled): the alternation and the
    filter that cdr_mm reads go on.
  - Eye check (`check`, from seq once settled): the updates stop and the error slicers move to
    `margin` codes above the data slicer in use (mode 0: h1 + margin, mode 1: -h1 + margin); a
    used decision whose error bit is 0 lies inside that margin. When each mode has used
    CHK_USED decisions, `check_done` rises with `check_open` set if fewer than CHK_IN lay
    inside. A settled dLev says nothing of the eye: on a closed eye sign-sign LMS still settles
    at the median of the samples (*rx16 design failures*, Logic). Settling is counted afresh
    after a check, and each change of the error thresholds is discarded like an alternation.
- prbs_chk: PRBS7 is x^7 + x^6 + 1, checked on the 16-bit data words; `locked` says it has the
  phase. Unlocked, every bit is predicted from the seven received bits before it,
  b[k] = b[k-6] ^ b[k-7], so the checker takes the pattern's phase from the data itself. After
  LOCK_WORDS words with no wrong prediction it locks and runs on its own predictions, so each
  received error counts once (predicting from received bits would count it three times: as
  itself and at both taps). UNLOCK_WORDS words in a row with UNLOCK_ERRS or more errors drop the
  lock and it takes the phase from the data again. A word's errors are counted two cycles after
  it comes. An inverted PRBS7 never locks: with two taps every prediction of the inverted
  pattern is wrong.
- regs holds the enables, code overrides, the trim's votes and settle count, the adaptation and
  loop settings, status and flags; its bus behaviour is in *rx16 logic registers*.

## Reset in the logic

seq's synchroniser gives rst_n, which asserts at once with rstn, clock or no clock (DR-12), and
resets every register that a pin, a register read over APB or the training's control reads in
reset or just after it: seq's state, timer and flags; regs; trim's state, pass and results; lms's
dLev, h1, mode, sat and settled, its code registers and their round; cdr_mm's phase, frequency
and the products' sweep count; prbs_chk's history, lock, counts and error count. The other
registers are data with no reset, each loaded before anything reads it: at start (lms's
alternation, windows and check counts), at a step's turn (trim's search: step, waits, votes
left, trial results and counts), at a sweep's turn (cdr_mm's products and proportional steps),
or every cycle (the retimer's words, the previous bits, the vote and the steps, prbs_chk's wrong
bits and their count). The list is checked on the synthesised netlist (tests/test_rtl.py: a
register with no reset that it does not name fails, and so does a name it lists in vain), and
the reset bench counts the output bits unknown with clk1g stopped in reset (0).
