// prbs_chk: a self-synchronising PRBS7 checker with a saturating error count.
//
// PRBS7 is x^7 + x^6 + 1, checked on the 16-bit data words; `locked` says it has the phase.
//
// Unlocked, every bit is predicted from the seven received bits before it, b[k] = b[k-6] ^
// b[k-7], so the checker takes the pattern's phase from the data itself. After LOCK_WORDS
// words with no wrong prediction it locks and runs on its own predictions, so each received
// error counts once (predicting from received bits would count it three times: as itself and
// at both taps). UNLOCK_WORDS words in a row with UNLOCK_ERRS or more errors drop the lock and
// it takes the phase from the data again. An inverted PRBS7 never locks: with two taps every
// prediction of the inverted pattern is wrong.
module prbs_chk #(
    parameter int LOCK_WORDS   = 4,     // 64 clean bits: a random stream passes with p = 2^-57
    parameter int UNLOCK_WORDS = 4,
    parameter int UNLOCK_ERRS  = 4      // errors in a word that count it as bad (BER 0.25)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        clr,            // clears the count (register write)
    input  logic [15:0] d,              // data word, d[0] earliest
    output logic        locked,
    output logic [15:0] errors          // saturating count of wrong bits while locked
);
    logic [6:0]  hist;                  // the last 7 bits, hist[6] the latest
    logic [22:0] seq;                   // hist then this word's reference bits, oldest first
    logic [15:0] ref_bits;
    logic [15:0] wrong;
    logic [4:0]  nwrong;
    logic [2:0]  good_words;
    logic [2:0]  bad_words;
    logic [16:0] sum;

    // Reference bits: from the received bits while unlocked, from its own predictions locked.
    always_comb begin
        seq = {16'b0, hist};
        for (int k = 0; k < 16; k++) begin
            ref_bits[k] = seq[k] ^ seq[k + 1];          // b[k-7] ^ b[k-6]
            seq[k + 7]  = locked ? ref_bits[k] : d[k];
        end
        wrong  = ref_bits ^ d;
        nwrong = '0;
        for (int k = 0; k < 16; k++) nwrong = nwrong + {4'b0, wrong[k]};
        sum = {1'b0, errors} + {12'b0, nwrong};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hist       <= '0;
            locked     <= 1'b0;
            good_words <= '0;
            bad_words  <= '0;
            errors     <= '0;
        end else if (en) begin
            hist <= seq[22:16];
            if (!locked) begin
                bad_words <= '0;
                if (nwrong != 0) good_words <= '0;
                else if (good_words == 3'(LOCK_WORDS - 1)) locked <= 1'b1;
                else good_words <= good_words + 3'd1;
            end else begin
                good_words <= '0;
                if (nwrong < 5'(UNLOCK_ERRS)) bad_words <= '0;
                else if (bad_words == 3'(UNLOCK_WORDS - 1)) begin
                    locked    <= 1'b0;
                    bad_words <= '0;
                end else bad_words <= bad_words + 3'd1;
            end
            if (clr) errors <= '0;
            else if (locked) errors <= sum[16] ? 16'hffff : sum[15:0];
        end else if (clr) begin
            errors <= '0;
        end
    end
endmodule
