// prbs_chk: a self-synchronising PRBS7 checker with a saturating error count.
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
    logic [15:0] wrong_r;               // a word's wrong bits, registered
    logic        taken1, checked1;      // with whether it was taken, and checked while locked
    logic [4:0]  nwrong_r;              // their count, a cycle later
    logic        taken_r, checked_r;
    logic [2:0]  good_words;
    logic [2:0]  bad_words;
    logic [16:0] sum;

    // Ones in a 16-bit word, as a tree of adders (four levels, not a chain of sixteen).
    function automatic logic [4:0] pop16(input logic [15:0] x);
        logic [15:0] a;                 // eight 2-bit sums
        logic [11:0] b;                 // four 3-bit sums
        logic [7:0]  c;                 // two 4-bit sums
        for (int i = 0; i < 8; i++) a[2 * i +: 2] = {1'b0, x[2 * i]} + {1'b0, x[2 * i + 1]};
        for (int i = 0; i < 4; i++) b[3 * i +: 3] = {1'b0, a[4 * i +: 2]} + {1'b0, a[4 * i + 2 +: 2]};
        for (int i = 0; i < 2; i++) c[4 * i +: 4] = {1'b0, b[6 * i +: 3]} + {1'b0, b[6 * i + 3 +: 3]};
        return {1'b0, c[3:0]} + {1'b0, c[7:4]};
    endfunction

    // Reference bits: from the received bits while unlocked, from its own predictions locked.
    always_comb begin
        seq = {16'b0, hist};
        for (int k = 0; k < 16; k++) begin
            ref_bits[k] = seq[k] ^ seq[k + 1];          // b[k-7] ^ b[k-6]
            seq[k + 7]  = locked ? ref_bits[k] : d[k];
        end
        wrong  = ref_bits ^ d;
        sum = {1'b0, errors} + {12'b0, nwrong_r};
    end

    // A word's wrong bits are registered, counted in the next cycle and acted on in the one after.
    // A word's wrong bits and their count are read only where taken_r says they were taken
    // (a cycle after taken1): no reset.
    always_ff @(posedge clk) begin
        if (en) wrong_r <= wrong;
        nwrong_r <= pop16(wrong_r);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hist       <= '0;
            taken1     <= 1'b0;
            checked1   <= 1'b0;
            taken_r    <= 1'b0;
            checked_r  <= 1'b0;
            locked     <= 1'b0;
            good_words <= '0;
            bad_words  <= '0;
            errors     <= '0;
        end else begin
            taken1    <= en;
            checked1  <= locked;        // checked against its own predictions
            if (en) hist <= seq[22:16];
            taken_r   <= taken1;
            checked_r <= checked1;
            if (taken_r && !locked && !checked_r) begin
                bad_words <= '0;
                if (nwrong_r != 0) good_words <= '0;
                else if (good_words == 3'(LOCK_WORDS - 1)) locked <= 1'b1;
                else good_words <= good_words + 3'd1;
            end else if (taken_r && locked && checked_r) begin
                good_words <= '0;
                if (nwrong_r < 5'(UNLOCK_ERRS)) bad_words <= '0;
                else if (bad_words == 3'(UNLOCK_WORDS - 1)) begin
                    locked    <= 1'b0;
                    bad_words <= '0;
                end else bad_words <= bad_words + 3'd1;
            end
            if (clr) errors <= '0;
            else if (taken_r && checked_r) errors <= sum[16] ? 16'hffff : sum[15:0];
        end
    end
endmodule
