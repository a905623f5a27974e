// cdr_mm: Mueller-Muller clock recovery on the interpolator code.
module cdr_mm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // pulse: frequency cleared
    input  logic        en,             // track
    input  logic        coast,          // phase += freq alone, freq held (use_word low meanwhile)
    input  logic        walk,           // the phase walks to target a code a cycle, the shorter way
    input  logic [6:0]  target,         // round, and holds there; the loop's update is off
    input  logic [15:0] d,
    input  logic [15:0] e,
    input  logic        mode,           // lms's error slicer mode for this word
    input  logic        use_word,       // lms uses this word
    input  logic [7:0]  kp,             // proportional step, 1/256 code a vote
    input  logic [7:0]  ki,             // integral step, 2^-16 code a cycle a vote
    input  logic signed [7:0] push,     // towards later sampling, 1/256 of a vote
    output logic [6:0]  pc,
    output logic signed [1:0] vote,     // registered detector output
    output logic signed [17:0] freq     // 2^-16 code a cycle
);
    logic [6:0]         ph_hi;          // the phase, 7 code bits: wraps modulo 128
    logic [15:0]        ph_lo;          // and 16 fraction bits
    logic               ph_c;           // the fraction's carry, owed to ph_hi
    logic [16:0]        ph_lo_nx;       // fraction plus step, with its carry
    logic signed [8:0]  fr_hi;          // the frequency in 512s of 2^-16 code, -64..63
    logic [8:0]         fr_lo;          // and its lower 9 bits
    logic               fr_c;           // the lower part's carry, owed to fr_hi
    logic [9:0]         fr_lo_nx;       // lower part plus dfreq's lower 9 bits, with its carry
    logic               fr_top, fr_bot; // the value within 512 of +32768 / at most -32768 + 511
    logic               d_last;         // d[15] of the previous word
    logic               e_last;         // e[15]
    logic               v_last;         // valid[15]
    logic [16:0]        dd;             // d[k] at dd[k+1], d[-1] at dd[0]
    logic [15:0]        valid;
    logic [14:0]        zp, zn;         // bits 0..14: d[k-1] != d[k+1] where valid, by sign
    logic [5:0]         up, down;       // the word's +1 and -1 terms, weighed
    logic signed [1:0]  sgn_r;          // their comparison, registered
    logic               use_r;          // and whether lms used the word
    logic signed [1:0]  vote_nx;
    logic [3:0]         mcnt;           // 15..8: the sweep for kp push, 7..0: for ki push
    logic [7:0]         pbits;          // push as taken for this sweep; shifts left, so its
    logic [7:0]         m_c;            // bit 7 is the bit of this cycle; kp or ki as taken
    logic signed [16:0] macc;           // the sweep's sum, a bit of push a cycle, MSB first
    logic signed [16:0] mterm;          // kp or ki where this bit of push is 1, else 0
    logic signed [16:0] mbase;          // the sum so far, doubled (0 at bit 7)
    logic signed [16:0] msum;           // and with this bit's term: one adder, add or subtract
    logic signed [16:0] kpush;          // kp push, |kpush| <= 32640 (2^-16 code), registered
    logic signed [9:0]  kipush;         // ki push / 256, -128..126
    logic signed [17:0] p_pm;           // kp push + kp or - kp (kp a code a vote), held
    logic signed [17:0] p_up, p_dn;     // proportional steps for a vote of +1, -1, in turn;
                                        // for 0 it is kp push (never beyond half a code)
    logic signed [17:0] p_sel;
    logic signed [9:0]  f_sel;          // frequency step: ki push + ki, - ki or 0
    logic signed [17:0] step;           // this word's phase step (proportional and frequency)
    logic signed [9:0]  dfreq;          // and frequency step, -383..381, registered
    logic [6:0]         to_go;          // target less pc, modulo 128: 1..63 up, 64..127 down
    logic [6:0]         pc_walk;        // pc, or a code towards the target

    assign pc   = ph_hi + 7'(ph_c);
    assign freq = {9'(fr_hi + 9'(fr_c)), fr_lo};

    // Held to half a code, -32768..32767 (2^-16 code): a value whose bits 17..15 differ is
    // outside, and goes to the end of its sign.
    function automatic logic signed [17:0] half(input logic signed [17:0] x);
        if (x[17:15] == {3{x[15]}}) half = x;
        else half = x[17] ? -18'sd32768 : 18'sd32767;
    endfunction

    // Ones in 15 bits, by full adders: two counts of seven and the fifteenth bit carried in.
    function automatic logic [3:0] pop15(input logic [14:0] x);
        logic [2:0] a, b;
        for (int i = 0; i < 2; i++) begin
            logic s1, c1, s2, c2, s3, c3, s4, c4;
            {c1, s1} = 2'(x[7 * i]) + 2'(x[7 * i + 1]) + 2'(x[7 * i + 2]);
            {c2, s2} = 2'(x[7 * i + 3]) + 2'(x[7 * i + 4]) + 2'(x[7 * i + 5]);
            {c3, s3} = 2'(s1) + 2'(s2) + 2'(x[7 * i + 6]);
            {c4, s4} = 2'(c1) + 2'(c2) + 2'(c3);
            if (i == 0) a = {c4, s4, s3};
            else        b = {c4, s4, s3};
        end
        return 4'(a) + 4'(b) + 4'(x[14]);
    endfunction

    always_comb begin
        mterm = pbits[7] ? $signed({9'b0, m_c}) : 17'sd0;
        mbase = (mcnt[2:0] == 3'd7) ? 17'sd0 : macc <<< 1;
        msum  = (mcnt[2:0] == 3'd7) ? mbase - mterm : mbase + mterm;
        p_pm  = half(18'(kpush) + (mcnt[0] ? -$signed({2'b0, kp, 8'b0}) : $signed({2'b0, kp, 8'b0})));
        dd    = {d, d_last};
        valid = d & (mode ? ~dd[15:0] : dd[15:0]);     // use_word applied to the counts
        // The terms e[k] a[k-1] where valid[k], and - e[k-1] a[k] where valid[k-1], gathered
        // by bit: bit k of a word (0..14) gives e[k] (a[k-1] - a[k+1]), twice the sign of
        // e[k] a[k-1] where d[k-1] != d[k+1]; bit 15 gives e[15] a[14] and the last word's
        // bit 15 gives - e[-1] a[0]. Ones of 15 bits twice, and the two ends.
        for (int k = 0; k < 15; k++) begin
            zp[k] = valid[k] && (dd[k] != dd[k + 2]) && (e[k] == dd[k]);
            zn[k] = valid[k] && (dd[k] != dd[k + 2]) && (e[k] != dd[k]);
        end
        up   = {pop15(zp), 1'b0} + 6'(valid[15] && e[15] == d[14]) + 6'(v_last && e_last != d[0]);
        down = {pop15(zn), 1'b0} + 6'(valid[15] && e[15] != d[14]) + 6'(v_last && e_last == d[0]);
        vote_nx = !use_r ? 2'sd0 : sgn_r;
        p_sel   = (vote_nx == 2'sd1) ? p_up : (vote_nx == -2'sd1) ? p_dn : coast ? 18'sd0 : 18'(kpush);
        f_sel   = (vote_nx == 2'sd1) ? $signed({2'b0, ki}) : (vote_nx == -2'sd1) ? -$signed({2'b0, ki}) : 10'sd0;
        // the lower parts' sums; dfreq's upper part is its sign, 0 or -1 in units of 512
        ph_lo_nx = {1'b0, ph_lo} + {1'b0, step[15:0]};
        fr_lo_nx = {1'b0, fr_lo} + {1'b0, dfreq[8:0]};
        // upper part and carry at 63 or more (the value at least 32256), or at -64 or less
        // with the value at most -32768 + 511: |freq| and the proportional step are each at
        // most half a code, so their sum moves pc one code at most
        fr_top = (fr_hi > 9'sd62) || (fr_hi == 9'sd62 && fr_c);
        fr_bot = (fr_hi < -9'sd64) || (fr_hi == -9'sd64 && !fr_c);
        // the walk: a compare and a step of the code, the shorter way round (64 away: down)
        to_go   = target - pc;
        pc_walk = (to_go == 7'd0) ? pc : to_go[6] ? pc - 7'd1 : pc + 7'd1;
    end

    // Reset: the phase (pc, on the pins), the frequency (read over APB) and the sweeps' count.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph_hi  <= '0;
            ph_lo  <= '0;
            ph_c   <= 1'b0;
            fr_hi  <= '0;
            fr_lo  <= '0;
            fr_c   <= 1'b0;
            mcnt   <= 4'd15;
        end else begin
            mcnt <= mcnt - 4'd1;
            // 3: the phase and the frequency, each upper part with the carry of the cycle
            // before
            if (start) begin
                fr_hi <= '0;
                fr_lo <= '0;
                fr_c  <= 1'b0;
            end else if (en && !coast && !walk) begin
                // held within 512 of an end while the step points past it
                if (!(fr_top && !dfreq[9]) && !(fr_bot && dfreq[9])) begin
                    fr_hi <= fr_hi + 9'(fr_c) - 9'(dfreq[9]);
                    fr_lo <= fr_lo_nx[8:0];
                    fr_c  <= fr_lo_nx[9];
                end
            end
            if (walk) begin
                ph_hi <= pc_walk;
                ph_lo <= '0;
                ph_c  <= 1'b0;
            end else if (en) begin
                ph_hi <= ph_hi + 7'(ph_c) + 7'($signed(step[17:16]));
                ph_lo <= ph_lo_nx[15:0];
                ph_c  <= ph_lo_nx[16];
            end
        end
    end

    // The rest is loaded every cycle or every sweep, long before tracking starts: no reset.
    always_ff @(posedge clk) begin
        // kp push, then ki push, by shift and add in one adder, a bit of push a cycle from
        // push[7], which weighs -128, each sweep on the values taken at its start: a product
        // is new 17 to 25 cycles after a register write
        macc  <= msum;
        pbits <= {pbits[6:0], 1'b0};
        if (mcnt[2:0] == 3'd0) begin
            if (mcnt[3]) kpush <= msum;
            else         kipush <= 10'(msum >>> 8);
            pbits <= push;              // the next sweep's operands
            m_c   <= mcnt[3] ? ki : kp;
        end
        // the steps for a vote of +1 and -1, each every other cycle
        if (mcnt[0]) p_dn <= p_pm;
        else         p_up <= p_pm;
        d_last <= d[15];
        e_last <= e[15];
        v_last <= valid[15] && use_word;
        use_r  <= use_word;
        // 1: the word's vote, before lms's use of it
        sgn_r  <= (up > down) ? 2'sd1 : (up < down) ? -2'sd1 : 2'sd0;
        // 2: the vote and its steps, the phase step with the frequency of the cycle before
        vote   <= vote_nx;
        step   <= p_sel + 18'(freq);
        dfreq  <= kipush + f_sel;
    end
endmodule
