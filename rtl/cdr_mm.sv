// cdr_mm: Mueller-Muller clock recovery on the interpolator code.
module cdr_mm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // pulse: frequency cleared
    input  logic        en,             // track
    input  logic        coast,          // phase += freq alone, freq held (use_word low meanwhile)
    input  logic        load,           // phase taken from load_pc (code override)
    input  logic [6:0]  load_pc,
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
    logic [16:0]        vv;             // valid at vv[k+1], valid[-1] at vv[0]
    logic [16:0]        ee;
    logic [15:0]        t1, t1s, t2, t2s;   // terms present, and their signs (1: +1)
    logic [4:0]         up1, dn1, up2, dn2; // the word's +1 and -1 counts of each term, registered
    logic               use_r;          // and whether lms used the word
    logic [5:0]         up, down;
    logic [2:0]         mbit;           // bit of push that the products take this cycle, 7 to 0
    logic [7:0]         pbits;          // push, kp and ki as taken for this sweep; pbits shifts
    logic [7:0]         kp_c, ki_c;     // left, so its bit 7 is the bit of this cycle
    logic signed [16:0] kacc, iacc;     // kp push and ki push, a bit of push a cycle, MSB first
    logic signed [16:0] kterm, iterm;   // kp and ki where this bit of push is 1, else 0
    logic signed [16:0] kbase, ibase;   // the sums so far, doubled (0 at bit 7)
    logic signed [16:0] ksum, isum;     // and with this bit's term: one adder, add or subtract
    logic signed [16:0] kpush;          // kp push, |kpush| <= 32640 (2^-16 code), registered
    logic signed [9:0]  kipush;         // ki push / 256, -128..126
    logic signed [17:0] p_up, p_dn, p_0;    // proportional steps for a vote of +1, -1, 0
    logic signed [9:0]  f_up, f_dn;         // frequency steps for a vote of +1, -1 (0: kipush)
    logic signed [17:0] s_up, s_dn, s_0;    // phase steps for a vote of +1, -1, 0: registered
                                            // beside the counts (freq a cycle old), not after
    logic signed [17:0] step;           // this word's phase step (proportional and frequency)
    logic signed [9:0]  dfreq;          // and frequency step, -383..381, registered

    assign pc = ph_hi + 7'(ph_c);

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

    // Held to half a code, -32768..32767 (2^-16 code): a value whose bits 17..15 differ is
    // outside, and goes to the end of its sign.
    function automatic logic signed [17:0] half(input logic signed [17:0] x);
        if (x[17:15] == {3{x[15]}}) half = x;
        else half = x[17] ? -18'sd32768 : 18'sd32767;
    endfunction

    always_comb begin
        kterm = pbits[7] ? $signed({9'b0, kp_c}) : 17'sd0;
        iterm = pbits[7] ? $signed({9'b0, ki_c}) : 17'sd0;
        kbase = (mbit == 3'd7) ? 17'sd0 : kacc <<< 1;
        ibase = (mbit == 3'd7) ? 17'sd0 : iacc <<< 1;
        ksum  = (mbit == 3'd7) ? kbase - kterm : kbase + kterm;
        isum  = (mbit == 3'd7) ? ibase - iterm : ibase + iterm;
        dd    = {d, d_last};
        valid = d & (mode ? ~dd[15:0] : dd[15:0]);     // use_word applied to the counts
        vv    = {valid, v_last};
        ee    = {e, e_last};
        // e[k] a[k-1] where valid[k]; - e[k-1] a[k] where valid[k-1]
        t1    = vv[16:1];
        t1s   = ~(ee[16:1] ^ dd[15:0]);
        t2    = vv[15:0];
        t2s   = ee[15:0] ^ dd[16:1];
        up    = use_r ? {1'b0, up1} + {1'b0, up2} : 6'd0;
        down  = use_r ? {1'b0, dn1} + {1'b0, dn2} : 6'd0;
        // the lower parts' sums; dfreq's upper part is its sign, 0 or -1 in units of 512
        ph_lo_nx = {1'b0, ph_lo} + {1'b0, step[15:0]};
        fr_lo_nx = {1'b0, fr_lo} + {1'b0, dfreq[8:0]};
        // upper part and carry at 63 or more (the value at least 32256), or at -64 or less
        // with the value at most -32768 + 511: |freq| and the proportional step are each at
        // most half a code, so their sum moves pc one code at most
        fr_top = (fr_hi > 9'sd62) || (fr_hi == 9'sd62 && fr_c);
        fr_bot = (fr_hi < -9'sd64) || (fr_hi == -9'sd64 && !fr_c);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph_hi  <= '0;
            ph_lo  <= '0;
            ph_c   <= 1'b0;
            fr_hi  <= '0;
            fr_lo  <= '0;
            fr_c   <= 1'b0;
            freq   <= '0;
            vote   <= '0;
            step   <= '0;
            dfreq  <= '0;
            up1    <= '0;
            dn1    <= '0;
            up2    <= '0;
            dn2    <= '0;
            d_last <= 1'b0;
            e_last <= 1'b0;
            v_last <= 1'b0;
            use_r  <= 1'b0;
            mbit   <= 3'd7;
            pbits  <= '0;
            kp_c   <= '0;
            ki_c   <= '0;
            kacc   <= '0;
            iacc   <= '0;
            kpush  <= '0;
            kipush <= '0;
            p_up   <= '0;
            p_dn   <= '0;
            p_0    <= '0;
            f_up   <= '0;
            f_dn   <= '0;
            s_up   <= '0;
            s_dn   <= '0;
            s_0    <= '0;
        end else begin
            // kp push and ki push by shift and add, one bit of push a cycle from push[7], which
            // weighs -128, over and over, each sweep on the values taken at its start: a
            // product is new 9 to 17 cycles after a register write
            mbit  <= mbit - 3'd1;
            kacc  <= ksum;
            iacc  <= isum;
            pbits <= {pbits[6:0], 1'b0};
            if (mbit == 3'd0) begin
                kpush  <= ksum;
                kipush <= 10'(isum >>> 8);
                pbits  <= push;         // the next sweep's operands
                kp_c   <= kp;
                ki_c   <= ki;
            end
            p_up   <= half(18'(kpush) + $signed({2'b0, kp, 8'b0}));
            p_dn   <= half(18'(kpush) - $signed({2'b0, kp, 8'b0}));
            p_0    <= half(18'(kpush));
            s_up   <= p_up + 18'(freq);
            s_dn   <= p_dn + 18'(freq);
            s_0    <= (coast ? 18'sd0 : p_0) + 18'(freq);
            f_up   <= kipush + $signed({2'b0, ki});
            f_dn   <= kipush - $signed({2'b0, ki});
            d_last <= d[15];
            e_last <= e[15];
            v_last <= valid[15] && use_word;
            use_r  <= use_word;
            // 1: the word's counts
            up1    <= pop16(t1 & t1s);
            dn1    <= pop16(t1 & ~t1s);
            up2    <= pop16(t2 & t2s);
            dn2    <= pop16(t2 & ~t2s);
            // 2: the vote and its steps
            vote   <= (up > down) ? 2'sd1 : (up < down) ? -2'sd1 : 2'sd0;
            step   <= (up > down) ? s_up : (up < down) ? s_dn : s_0;
            dfreq  <= (up > down) ? f_up : (up < down) ? f_dn : kipush;
            // 3: the phase and the frequency, each upper part with the carry of the cycle
            // before; the frequency that the steps take is its value, a cycle later
            if (start) begin
                fr_hi <= '0;
                fr_lo <= '0;
                fr_c  <= 1'b0;
            end else if (en && !coast) begin
                // held within 512 of an end while the step points past it
                if (!(fr_top && !dfreq[9]) && !(fr_bot && dfreq[9])) begin
                    fr_hi <= fr_hi + 9'(fr_c) - 9'(dfreq[9]);
                    fr_lo <= fr_lo_nx[8:0];
                    fr_c  <= fr_lo_nx[9];
                end
            end
            freq <= {9'(fr_hi + 9'(fr_c)), fr_lo};
            if (load) begin
                ph_hi <= load_pc;
                ph_lo <= '0;
                ph_c  <= 1'b0;
            end else if (en) begin
                ph_hi <= ph_hi + 7'(ph_c) + 7'($signed(step[17:16]));
                ph_lo <= ph_lo_nx[15:0];
                ph_c  <= ph_lo_nx[16];
            end
        end
    end
endmodule
