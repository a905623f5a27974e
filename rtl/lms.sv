// lms: sign-sign adaptation of dLev and h1 with an alternating error slicer (DR-1).
module lms #(
    parameter int FRAC = 6,             // 64 decisions a code: dither about +-1 code at lock
    parameter int WIN  = 512,           // words a settling window
    parameter int BAND = 4,             // codes of movement a window still counted quiet
    parameter int QUIET = 2,            // quiet windows in a row to count settled
    parameter int MIN_USED = 64,        // decisions each mode must use in a quiet window
    parameter int CHK_USED = 512,       // decisions each mode uses in an eye check
    parameter int CHK_IN   = 16         // this many of the 1024 inside the margin: closed (1.6 %)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // pulse: dLev = dlev_init, h1 = 0, flags cleared
    input  logic        en,             // alternate and filter (the slice is adapting)
    input  logic        hold,           // no updates (register): dLev and h1 held, filtering on
    input  logic [15:0] d,              // data word, d[0] earliest
    input  logic [15:0] e,              // error word, e[k] beside d[k]
    input  logic [7:0]  settle,         // words discarded after each alternation
    input  logic [7:0]  block,          // words used a block (0 is taken as 1)
    input  logic [7:0]  dlev_init,      // codes
    input  logic        check,          // eye check (seq): no updates, error slicers at the margin
    input  logic [7:0]  margin,         // codes of eye asked above each data threshold
    input  logic [8:0]  t_dhe, t_dle, t_ee, t_dho, t_dlo, t_eo,   // trim results
    output logic        mode,           // 0: error slicers at dLev + h1, 1: at dLev - h1
    output logic        use_word,       // this word's decisions count (not settling)
    output logic signed [9:0] dlev,     // codes
    output logic signed [9:0] h1,
    output logic        sat,
    output logic        settled,
    output logic        check_done,     // the check has its decisions
    output logic        check_open,     // and fewer than CHK_IN lay inside the margin
    output logic [8:0]  c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo
);
    localparam int W  = 10 + FRAC;
    localparam int BW = $clog2(BAND + 2);   // a window's movement, counted up to BAND + 1

    logic signed [W-1:0] dlev_acc, h1_acc;
    logic                d_last;        // d[15] of the previous word
    logic                discard;
    logic [7:0]          cnt;
    logic [15:0]         dprev, valid;
    logic [4:0]          nvalid;
    logic signed [5:0]   step_nx;       // this word's signs: +1s less -1s, 2 pos - nvalid
    logic signed [5:0]   step_r;        // registered: the update runs a cycle later
    logic [4:0]          nvalid_r;      // with its used decisions
    logic [4:0]          neg;           // of them -1s, (nvalid - step) / 2
    logic                mode_r;
    logic signed [5:0]   h_step;        // h1's step: the signs' sum, negated in mode 1
    logic [FRAC+1:0]     d_fr, h_fr;    // fraction plus step: bit FRAC+1 a borrow, FRAC a carry
    logic                d_up, d_dn, h_up, h_dn;   // an update moves the integer part
    logic                upd;           // an update is made this cycle
    logic                at_end;        // a code sum within 6 codes of the DAC's ends
    logic                at_end_r;
    logic [$clog2(WIN)-1:0] win_cnt;
    logic [BW-1:0]       d_hi, d_lo, h_hi, h_lo;   // this window: codes above its minimum and
    logic                d_wide, h_wide;           // below its maximum; moved over BAND
    logic [1:0]          quiet;         // quiet windows in a row, held at QUIET
    localparam int UW = $clog2(MIN_USED + 1);
    logic [UW-1:0]       used0, used1;  // decisions used this window in each mode, held at MIN_USED
    logic [UW:0]         used_nx;
    logic                quiet_now;
    logic                slot;          // the code sums, two cycles round: four a cycle
    logic signed [11:0]  h_s;           // +h1 in slot 0, -h1 in slot 1
    logic signed [11:0]  s_de, s_do;    // dhe, dle; dho, dlo
    logic signed [11:0]  s_ee, s_eo;    // ee +h1, -h1; eo +h1, -h1
    logic signed [11:0]  lv;            // the error slicers' threshold: dLev, or the margin in a
                                        // check, +h1 or -h1
    logic [8:0]          ee_p, ee_m, eo_p, eo_m;   // the error codes of both modes
    logic                mode_q;        // mode a cycle later: the error pins follow it
    logic                check_q;       // check as last seen: its edges restart alternation
    logic                check_qq;      // a cycle before: the counts see the check's words only
    logic [9:0]          chk0, chk1;    // decisions used in the check, each mode, held at CHK_USED
    logic [10:0]         chk_nx;
    logic [4:0]          chk_in;        // of them inside the margin, held at CHK_IN
    logic [5:0]          chk_in_nx;

    assign dlev     = 10'(dlev_acc >>> FRAC);
    assign h1       = 10'(h1_acc >>> FRAC);
    assign use_word = en && !discard;
    assign c_ee     = mode_q ? ee_m : ee_p;
    assign c_eo     = mode_q ? eo_m : eo_p;

    function automatic logic [8:0] clamp(input logic signed [11:0] v);
        if (v < 0) clamp = 9'd0;
        else if (v > 12'sd511) clamp = 9'd511;
        else clamp = v[8:0];
    endfunction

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

    always_comb begin
        dprev   = {d[14:0], d_last};
        valid   = d & (mode ? ~dprev : dprev);
        nvalid  = pop16(valid);
        step_nx = $signed({pop16(valid & e), 1'b0}) - $signed({1'b0, nvalid});
        neg     = 5'(($signed({1'b0, nvalid_r}) - step_r) >>> 1);
        h_step  = mode_r ? -step_r : step_r;
        // a step is at most 16 of 2^FRAC (a quarter code), so the integer part moves by one
        d_fr    = {2'b0, dlev_acc[FRAC-1:0]} + (FRAC+2)'(step_r);
        h_fr    = {2'b0, h1_acc[FRAC-1:0]} + (FRAC+2)'(h_step);
        upd     = !at_end_r && !hold && !sat && !check;
        d_up    = upd && d_fr[FRAC+1:FRAC] == 2'b01;
        d_dn    = upd && d_fr[FRAC+1];
        h_up    = upd && h_fr[FRAC+1:FRAC] == 2'b01;
        h_dn    = upd && h_fr[FRAC+1];
        used_nx = {1'b0, mode_r ? used1 : used0} + (UW+1)'(nvalid_r);
        chk_nx  = {1'b0, mode_r ? chk1 : chk0} + 11'(nvalid_r);
        chk_in_nx = {1'b0, chk_in} + {1'b0, neg};
        quiet_now = !sat && !hold && !check && !d_wide && !h_wide
                    && used0 == UW'(MIN_USED) && used1 == UW'(MIN_USED);
        // Four code sums a cycle, each sum every other cycle. Each update moves dLev and h1 by
        // at most a quarter code, so between a sum's turns and the freeze (the flag is
        // registered: three updates) it moves at most 4 codes: freezing within 6 codes of the
        // ends keeps every sum inside 0..511.
        h_s  = slot ? -12'(h1) : 12'(h1);
        lv   = check ? $signed({4'b0, margin}) : 12'(dlev);
        s_de = $signed({3'b0, slot ? t_dle : t_dhe}) + h_s;
        s_do = $signed({3'b0, slot ? t_dlo : t_dho}) + h_s;
        lv   = lv + h_s;
        s_ee = $signed({3'b0, t_ee}) + lv;
        s_eo = $signed({3'b0, t_eo}) + lv;
        at_end = 1'b0;
        for (int i = 0; i < 4; i++) begin
            logic signed [11:0] v;
            v = (i == 0) ? s_de : (i == 1) ? s_do : (i == 2) ? s_ee : s_eo;
            if (v < 12'sd6 || v > 12'sd505) at_end = 1'b1;
        end
    end

    // Window movement: codes above the window's lowest value and below its highest; a step
    // beyond either end widens it, and past BAND it is not quiet.
    function automatic logic [2 * BW:0] track(input logic [BW-1:0] hi, input logic [BW-1:0] lo,
                                              input logic wide, input logic up, input logic dn);
        logic [BW-1:0] h, l;
        logic          w;
        h = hi; l = lo; w = wide;
        if (up) begin
            if (l != 0) l = l - 1'b1;
            else if (h == BW'(BAND)) w = 1'b1;
            h = h + 1'b1;               // once wide, the counts no longer matter
        end else if (dn) begin
            if (h != 0) h = h - 1'b1;
            else if (l == BW'(BAND)) w = 1'b1;
            l = l + 1'b1;
        end
        return {h, l, w};
    endfunction

    // Reset: the registers read over APB (dLev, h1, sat, settled) and those behind the pins.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dlev_acc <= '0;
            h1_acc   <= '0;
            mode     <= 1'b0;
            sat      <= 1'b0;
            settled  <= 1'b0;
        end else if (start) begin
            dlev_acc <= W'({2'b0, dlev_init}) <<< FRAC;
            h1_acc   <= '0;
            mode     <= 1'b0;
            sat      <= 1'b0;
            settled  <= 1'b0;
        end else if (en) begin
            if (check != check_q) ;
            else if (cnt == 0 && !discard) mode <= ~mode;
            if (at_end_r) sat <= 1'b1;
            else if (upd) begin
                dlev_acc <= {dlev_acc[W-1:FRAC] + 10'(d_up) - 10'(d_dn), d_fr[FRAC-1:0]};
                h1_acc   <= {h1_acc[W-1:FRAC] + 10'(h_up) - 10'(h_dn), h_fr[FRAC-1:0]};
            end
            if (check && !check_q) settled <= 1'b0;
            if (win_cnt == $clog2(WIN)'(WIN - 1)) settled <= quiet_now && (quiet >= 2'(QUIET - 1));
        end
    end

    // The rest loads at start and runs only with en: no reset.
    always_ff @(posedge clk) begin
        if (start) begin
            discard  <= 1'b1;
            cnt      <= settle;
            step_r   <= '0;
            nvalid_r <= '0;
            at_end_r <= 1'b0;
            quiet    <= '0;
            used0    <= '0;
            used1    <= '0;
            win_cnt  <= '0;
            d_hi <= '0; d_lo <= '0; d_wide <= 1'b0;
            h_hi <= '0; h_lo <= '0; h_wide <= 1'b0;
            check_q    <= 1'b0;
            check_qq   <= 1'b0;
            chk0       <= '0;
            chk1       <= '0;
            chk_in     <= '0;
            check_done <= 1'b0;
            check_open <= 1'b0;
        end else if (en) begin
            d_last  <= d[15];
            check_q  <= check;
            check_qq <= check_q;
            // Alternation: settle words discarded, then block words used, then the other mode;
            // a check's start or end moves the error thresholds, so its words are discarded too.
            if (check != check_q) begin
                discard <= 1'b1;
                cnt     <= settle;
            end else if (cnt != 0) cnt <= cnt - 8'd1;
            else if (discard) begin
                discard <= 1'b0;
                cnt     <= (block == 8'd0) ? 8'd0 : block - 8'd1;
            end else begin
                discard <= 1'b1;
                cnt     <= settle;
            end
            // This word's signs, used in the next cycle.
            step_r   <= discard ? 6'sd0 : step_nx;
            nvalid_r <= discard ? 5'd0 : nvalid;
            mode_r   <= mode;
            at_end_r <= at_end;
            // Eye check: used decisions and those inside the margin (error bit 0), counted from
            // its start; settling is counted afresh after it.
            if (!check || !check_q) begin
                chk0       <= '0;
                chk1       <= '0;
                chk_in     <= '0;
                check_done <= 1'b0;
                check_open <= 1'b0;
            end else if (check && check_qq) begin
                if (mode_r) chk1 <= (chk_nx >= 11'(CHK_USED)) ? 10'(CHK_USED) : chk_nx[9:0];
                else        chk0 <= (chk_nx >= 11'(CHK_USED)) ? 10'(CHK_USED) : chk_nx[9:0];
                chk_in     <= (chk_in_nx >= 6'(CHK_IN)) ? 5'(CHK_IN) : chk_in_nx[4:0];
                check_done <= chk0 == 10'(CHK_USED) && chk1 == 10'(CHK_USED);
                check_open <= chk_in < 5'(CHK_IN);
            end
            // Settling windows on the codes.
            if (check && !check_q) quiet <= '0;
            if (win_cnt == $clog2(WIN)'(WIN - 1)) begin
                if (!quiet_now) quiet <= '0;
                else if (quiet != 2'(QUIET)) quiet <= quiet + 2'd1;
                win_cnt <= '0;
                used0   <= '0;
                used1   <= '0;
                // the next window starts at the present codes and takes this cycle's step
                d_hi <= BW'(d_up); d_lo <= BW'(d_dn); d_wide <= 1'b0;
                h_hi <= BW'(h_up); h_lo <= BW'(h_dn); h_wide <= 1'b0;
            end else begin
                win_cnt <= win_cnt + 1'b1;
                if (mode_r) used1 <= (used_nx >= (UW+1)'(MIN_USED)) ? UW'(MIN_USED) : used_nx[UW-1:0];
                else        used0 <= (used_nx >= (UW+1)'(MIN_USED)) ? UW'(MIN_USED) : used_nx[UW-1:0];
                {d_hi, d_lo, d_wide} <= track(d_hi, d_lo, d_wide, d_up, d_dn);
                {h_hi, h_lo, h_wide} <= track(h_hi, h_lo, h_wide, h_up, h_dn);
            end
        end
    end

    // Codes: trim + threshold, four sums a cycle from the present dLev and h1 (the error pins
    // take the mode's threshold a cycle after the mode).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot   <= '0;
            mode_q <= 1'b0;
            c_dhe <= 9'd256; c_dho <= 9'd256; c_dle <= 9'd256; c_dlo <= 9'd256;
            ee_p  <= 9'd256; eo_p  <= 9'd256;
        end else begin
            slot   <= ~slot;
            mode_q <= mode;
            if (!slot) begin
                c_dhe <= clamp(s_de);
                c_dho <= clamp(s_do);
                ee_p  <= clamp(s_ee);
                eo_p  <= clamp(s_eo);
            end else begin
                c_dle <= clamp(s_de);
                c_dlo <= clamp(s_do);
            end
        end
    end

    // The mode-1 error codes reach the pins only once the mode has turned, long after reset.
    always_ff @(posedge clk) begin
        if (slot) begin
            ee_m <= clamp(s_ee);
            eo_m <= clamp(s_eo);
        end
    end
endmodule
