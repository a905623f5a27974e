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
    localparam int W = 10 + FRAC;

    logic signed [W-1:0] dlev_acc, h1_acc;
    logic                d_last;        // d[15] of the previous word
    logic                discard;
    logic [7:0]          cnt;
    logic [15:0]         dprev, valid;
    logic [4:0]          nvalid;
    logic [4:0]          pos_r, neg_r;  // this word's +1 and -1 signs and its used decisions,
    logic [4:0]          nvalid_r;      // registered: the update runs a cycle later
    logic                mode_r;
    logic                at_end;        // a code sum within 6 codes of the DAC's ends
    logic signed [9:0]   h1_r;          // registered h1, dLev + h1 and dLev - h1 for the codes
    logic                at_end_r;
    logic [$clog2(WIN)-1:0] win_cnt;
    logic signed [9:0]   dmin, dmax, hmin, hmax;
    logic [1:0]          quiet;         // quiet windows in a row, held at QUIET
    logic [7:0]          used0, used1;  // decisions used this window in each mode, held at 255
    logic [8:0]          used_nx;
    logic                quiet_now;
    logic signed [11:0]  s [8];         // code sums: dhe dho dle dlo, ee +h1, ee -h1, eo +h1, eo -h1
    logic signed [11:0]  lv_p, lv_m;
    logic                check_q;       // check as last seen: its edges restart alternation
    logic                check_qq;      // a cycle before: the counts see the check's words only
    logic [9:0]          chk0, chk1;    // decisions used in the check, each mode, held at CHK_USED
    logic [4:0]          chk_in;        // of them inside the margin, held at CHK_IN
    logic [5:0]          chk_in_nx;

    assign dlev     = 10'(dlev_acc >>> FRAC);
    assign h1       = 10'(h1_acc >>> FRAC);
    assign use_word = en && !discard;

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
        dprev  = {d[14:0], d_last};
        valid  = d & (mode ? ~dprev : dprev);
        nvalid = pop16(valid);
        used_nx = {1'b0, mode_r ? used1 : used0} + {4'b0, nvalid_r};
        chk_in_nx = {1'b0, chk_in} + {1'b0, neg_r};
        quiet_now = !sat && !hold && !check && (dmax - dmin <= 10'(BAND)) && (hmax - hmin <= 10'(BAND))
                    && used0 >= 8'(MIN_USED) && used1 >= 8'(MIN_USED);
        // Each update moves dLev and h1 by at most a quarter code, so a code sum moves at most
        // 2 codes (both integer parts may step). The sums come from registered dLev +- h1 and
        // the check is registered, so it stops the third update after the registers it saw:
        // freezing within 6 codes of the ends keeps every sum inside 0..511.
        s[0] = $signed({3'b0, t_dhe}) + 12'(h1_r);
        s[1] = $signed({3'b0, t_dho}) + 12'(h1_r);
        s[2] = $signed({3'b0, t_dle}) - 12'(h1_r);
        s[3] = $signed({3'b0, t_dlo}) - 12'(h1_r);
        s[4] = $signed({3'b0, t_ee}) + lv_p;
        s[5] = $signed({3'b0, t_ee}) + lv_m;
        s[6] = $signed({3'b0, t_eo}) + lv_p;
        s[7] = $signed({3'b0, t_eo}) + lv_m;
        at_end = 1'b0;
        for (int i = 0; i < 8; i++) if (s[i] < 12'sd6 || s[i] > 12'sd505) at_end = 1'b1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dlev_acc <= '0;
            h1_acc   <= '0;
            d_last   <= 1'b0;
            mode     <= 1'b0;
            discard  <= 1'b1;
            cnt      <= '0;
            pos_r    <= '0;
            neg_r    <= '0;
            nvalid_r <= '0;
            mode_r   <= 1'b0;
            at_end_r <= 1'b0;
            sat      <= 1'b0;
            settled  <= 1'b0;
            quiet    <= '0;
            used0    <= '0;
            used1    <= '0;
            win_cnt  <= '0;
            dmin <= '0; dmax <= '0; hmin <= '0; hmax <= '0;
            check_q    <= 1'b0;
            check_qq   <= 1'b0;
            chk0       <= '0;
            chk1       <= '0;
            chk_in     <= '0;
            check_done <= 1'b0;
            check_open <= 1'b0;
        end else if (start) begin
            dlev_acc <= W'({2'b0, dlev_init}) <<< FRAC;
            h1_acc   <= '0;
            mode     <= 1'b0;
            discard  <= 1'b1;
            cnt      <= settle;
            pos_r    <= '0;
            neg_r    <= '0;
            nvalid_r <= '0;
            at_end_r <= 1'b0;
            sat      <= 1'b0;
            settled  <= 1'b0;
            quiet    <= '0;
            used0    <= '0;
            used1    <= '0;
            win_cnt  <= '0;
            dmin <= 10'({2'b0, dlev_init}); dmax <= 10'({2'b0, dlev_init});
            hmin <= '0; hmax <= '0;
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
                mode    <= ~mode;
                cnt     <= settle;
            end
            // This word's signs, used in the next cycle.
            pos_r    <= discard ? 5'd0 : pop16(valid & e);
            neg_r    <= discard ? 5'd0 : pop16(valid & ~e);
            nvalid_r <= discard ? 5'd0 : nvalid;
            mode_r   <= mode;
            at_end_r <= at_end;
            if (at_end_r) sat <= 1'b1;
            else if (!hold && !sat && !check) begin
                dlev_acc <= dlev_acc + W'(pos_r) - W'(neg_r);
                h1_acc   <= mode_r ? h1_acc - W'(pos_r) + W'(neg_r) : h1_acc + W'(pos_r) - W'(neg_r);
            end
            // Eye check: used decisions and those inside the margin (error bit 0), counted from
            // its start; settling is counted afresh after it.
            if (!check || !check_q) begin
                chk0       <= '0;
                chk1       <= '0;
                chk_in     <= '0;
                check_done <= 1'b0;
                check_open <= 1'b0;
            end else if (check && check_qq) begin
                if (mode_r) chk1 <= (chk1 + 10'(nvalid_r) >= 10'(CHK_USED)) ? 10'(CHK_USED)
                                                                             : chk1 + 10'(nvalid_r);
                else        chk0 <= (chk0 + 10'(nvalid_r) >= 10'(CHK_USED)) ? 10'(CHK_USED)
                                                                             : chk0 + 10'(nvalid_r);
                chk_in     <= (chk_in_nx >= 6'(CHK_IN)) ? 5'(CHK_IN) : chk_in_nx[4:0];
                check_done <= chk0 == 10'(CHK_USED) && chk1 == 10'(CHK_USED);
                check_open <= chk_in < 5'(CHK_IN);
            end
            // Settling windows on the codes.
            if (check && !check_q) begin
                quiet   <= '0;
                settled <= 1'b0;
            end
            if (win_cnt == $clog2(WIN)'(WIN - 1)) begin
                if (!quiet_now) quiet <= '0;
                else if (quiet != 2'(QUIET)) quiet <= quiet + 2'd1;
                settled <= quiet_now && (quiet >= 2'(QUIET - 1));
                win_cnt <= '0;
                used0   <= '0;
                used1   <= '0;
                dmin <= dlev; dmax <= dlev; hmin <= h1; hmax <= h1;
            end else begin
                win_cnt <= win_cnt + 1'b1;
                if (mode_r) used1 <= used_nx[8] ? 8'hff : used_nx[7:0];
                else        used0 <= used_nx[8] ? 8'hff : used_nx[7:0];
                if (dlev < dmin) dmin <= dlev;
                if (dlev > dmax) dmax <= dlev;
                if (h1 < hmin) hmin <= h1;
                if (h1 > hmax) hmax <= h1;
            end
        end
    end

    // Codes: trim + threshold, two registers after dLev and h1 (the error slicers take the
    // mode's threshold).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            h1_r  <= '0;
            lv_p  <= '0;
            lv_m  <= '0;
            c_dhe <= 9'd256; c_dho <= 9'd256; c_dle <= 9'd256;
            c_dlo <= 9'd256; c_ee  <= 9'd256; c_eo  <= 9'd256;
        end else begin
            h1_r  <= h1;
            lv_p  <= (check ? $signed({4'b0, margin}) : 12'(dlev)) + 12'(h1);
            lv_m  <= (check ? $signed({4'b0, margin}) : 12'(dlev)) - 12'(h1);
            c_dhe <= clamp(s[0]);
            c_dho <= clamp(s[1]);
            c_dle <= clamp(s[2]);
            c_dlo <= clamp(s[3]);
            c_ee  <= clamp(mode ? s[5] : s[4]);
            c_eo  <= clamp(mode ? s[7] : s[6]);
        end
    end
endmodule
