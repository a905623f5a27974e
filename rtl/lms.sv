// lms: sign-sign adaptation of dLev and h1 with an alternating error slicer (DR-1).
//
// It also sets the six slicers' codes: trim + threshold.
//
// The error slicers (ee, eo) alternate in blocks of `block` words between dLev + h1 (mode 0:
// decisions used only where d[k] = 1 and d[k-1] = 1) and dLev - h1 (mode 1: d[k] = 1,
// d[k-1] = 0). After each alternation the first `settle` words are discarded while the DAC
// settles (LR-9). On every used decision dLev += sign(e) and h1 += sign(e) in mode 0,
// -= sign(e) in mode 1, each step 2^-FRAC of a code (the registers carry FRAC fraction bits).
// Data slicers sit at +-h1 (dh = trim + h1, dl = trim - h1). An update that would take any code
// outside 0..511 is not made: the registers freeze and `sat` stays set until the next start
// (DR-6). `settled`: in each of the last QUIET windows of WIN words neither dLev nor h1 moved
// more than BAND codes and each mode used at least MIN_USED decisions. One quiet window can be
// luck on a closed eye; and with h1 far enough below zero the data stick at one level (the +h1
// slicer decides 1 on everything after a 1), mode 1 never finds a 0 before a 1, and dLev and
// h1 stand still with nothing learnt (*rx16 design failures*, Logic).
// `hold` stops the updates alone (and is never counted settled): the alternation and the
// filter that cdr_mm reads go on.
module lms #(
    parameter int FRAC = 6,             // 64 decisions a code: dither about +-1 code at lock
    parameter int WIN  = 512,           // words a settling window
    parameter int BAND = 4,             // codes of movement a window still counted quiet
    parameter int QUIET = 2,            // quiet windows in a row to count settled
    parameter int MIN_USED = 64         // decisions each mode must use in a quiet window
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // pulse: dLev = dlev_init, h1 = 0, flags cleared
    input  logic        en,             // alternate and filter (the slice is adapting)
    input  logic        hold,           // no updates: dLev and h1 held (register), filtering goes on
    input  logic [15:0] d,              // data word, d[0] earliest
    input  logic [15:0] e,              // error word, e[k] beside d[k]
    input  logic [7:0]  settle,         // words discarded after each alternation
    input  logic [7:0]  block,          // words used a block (0 is taken as 1)
    input  logic [7:0]  dlev_init,      // codes
    input  logic [8:0]  t_dhe, t_dle, t_ee, t_dho, t_dlo, t_eo,   // trim results
    output logic        mode,           // 0: error slicers at dLev + h1, 1: at dLev - h1
    output logic        use_word,       // this word's decisions count (not settling)
    output logic signed [9:0] dlev,     // codes
    output logic signed [9:0] h1,
    output logic        sat,
    output logic        settled,
    output logic [8:0]  c_dhe, c_dle, c_ee, c_dho, c_dlo, c_eo
);
    localparam int W = 10 + FRAC;

    logic signed [W-1:0] dlev_acc, h1_acc;
    logic                d_last;        // d[15] of the previous word
    logic                discard;
    logic [7:0]          cnt;
    logic [15:0]         dprev, valid;
    logic signed [5:0]   sum;           // -16..16
    logic signed [W-1:0] dlev_nx, h1_nx;
    logic                out_nx, out_now;
    logic [$clog2(WIN)-1:0] win_cnt;
    logic signed [9:0]   dmin, dmax, hmin, hmax;
    logic [1:0]          quiet;         // quiet windows in a row, held at QUIET
    logic [7:0]          used0, used1;  // decisions used this window in each mode, held at 255
    logic [4:0]          nvalid;
    logic [8:0]          used_nx;
    logic                quiet_now;

    assign dlev     = 10'(dlev_acc >>> FRAC);
    assign h1       = 10'(h1_acc >>> FRAC);
    assign use_word = en && !discard;

    // Would this pair of registers put any code outside 0..511?
    function automatic logic out_of_range(input logic signed [9:0] lv, input logic signed [9:0] t1,
            input logic [8:0] dh, input logic [8:0] dl, input logic [8:0] ee, input logic [8:0] dho,
            input logic [8:0] dlo, input logic [8:0] eo);
        logic signed [11:0] s [8];
        s[0] = $signed({3'b0, dh})  + 12'(t1);
        s[1] = $signed({3'b0, dho}) + 12'(t1);
        s[2] = $signed({3'b0, dl})  - 12'(t1);
        s[3] = $signed({3'b0, dlo}) - 12'(t1);
        s[4] = $signed({3'b0, ee})  + 12'(lv) + 12'(t1);
        s[5] = $signed({3'b0, ee})  + 12'(lv) - 12'(t1);
        s[6] = $signed({3'b0, eo})  + 12'(lv) + 12'(t1);
        s[7] = $signed({3'b0, eo})  + 12'(lv) - 12'(t1);
        out_of_range = 1'b0;
        for (int i = 0; i < 8; i++) if (s[i] < 0 || s[i] > 12'sd511) out_of_range = 1'b1;
    endfunction

    function automatic logic [8:0] clamp(input logic signed [11:0] v);
        if (v < 0) clamp = 9'd0;
        else if (v > 12'sd511) clamp = 9'd511;
        else clamp = v[8:0];
    endfunction

    always_comb begin
        dprev = {d[14:0], d_last};
        valid = d & (mode ? ~dprev : dprev);
        sum   = '0;
        for (int k = 0; k < 16; k++)
            if (valid[k]) sum = e[k] ? sum + 6'sd1 : sum - 6'sd1;
        dlev_nx = dlev_acc + W'(sum);
        h1_nx   = mode ? h1_acc - W'(sum) : h1_acc + W'(sum);
        nvalid = '0;
        for (int k = 0; k < 16; k++) nvalid = nvalid + {4'b0, valid[k]};
        used_nx = {1'b0, mode ? used1 : used0} + {4'b0, nvalid};
        quiet_now = !sat && !hold && (dmax - dmin <= 10'(BAND)) && (hmax - hmin <= 10'(BAND))
                    && used0 >= 8'(MIN_USED) && used1 >= 8'(MIN_USED);
        out_now = out_of_range(dlev, h1, t_dhe, t_dle, t_ee, t_dho, t_dlo, t_eo);
        out_nx  = out_of_range(10'(dlev_nx >>> FRAC), 10'(h1_nx >>> FRAC),
                               t_dhe, t_dle, t_ee, t_dho, t_dlo, t_eo);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dlev_acc <= '0;
            h1_acc   <= '0;
            d_last   <= 1'b0;
            mode     <= 1'b0;
            discard  <= 1'b1;
            cnt      <= '0;
            sat      <= 1'b0;
            settled  <= 1'b0;
            quiet    <= '0;
            used0    <= '0;
            used1    <= '0;
            win_cnt  <= '0;
            dmin <= '0; dmax <= '0; hmin <= '0; hmax <= '0;
        end else if (start) begin
            dlev_acc <= W'({2'b0, dlev_init}) <<< FRAC;
            h1_acc   <= '0;
            mode     <= 1'b0;
            discard  <= 1'b1;
            cnt      <= settle;
            sat      <= 1'b0;
            settled  <= 1'b0;
            quiet    <= '0;
            used0    <= '0;
            used1    <= '0;
            win_cnt  <= '0;
            dmin <= 10'({2'b0, dlev_init}); dmax <= 10'({2'b0, dlev_init});
            hmin <= '0; hmax <= '0;
        end else if (en) begin
            d_last <= d[15];
            // Alternation: settle words discarded, then block words used, then the other mode.
            if (cnt != 0) cnt <= cnt - 8'd1;
            else if (discard) begin
                discard <= 1'b0;
                cnt     <= (block == 8'd0) ? 8'd0 : block - 8'd1;
            end else begin
                discard <= 1'b1;
                mode    <= ~mode;
                cnt     <= settle;
            end
            if (out_now) sat <= 1'b1;
            if (!discard && !hold && !sat && !out_now) begin
                if (out_nx) sat <= 1'b1;
                else begin
                    dlev_acc <= dlev_nx;
                    h1_acc   <= h1_nx;
                end
            end
            // Settling windows on the codes.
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
                if (!discard) begin
                    if (mode) used1 <= used_nx[8] ? 8'hff : used_nx[7:0];
                    else      used0 <= used_nx[8] ? 8'hff : used_nx[7:0];
                end
                if (dlev < dmin) dmin <= dlev;
                if (dlev > dmax) dmax <= dlev;
                if (h1 < hmin) hmin <= h1;
                if (h1 > hmax) hmax <= h1;
            end
        end
    end

    // Codes: trim + threshold. The error slicers take the mode's threshold.
    always_comb begin
        c_dhe = clamp($signed({3'b0, t_dhe}) + 12'(h1));
        c_dho = clamp($signed({3'b0, t_dho}) + 12'(h1));
        c_dle = clamp($signed({3'b0, t_dle}) - 12'(h1));
        c_dlo = clamp($signed({3'b0, t_dlo}) - 12'(h1));
        c_ee  = clamp($signed({3'b0, t_ee}) + 12'(dlev) + (mode ? -12'(h1) : 12'(h1)));
        c_eo  = clamp($signed({3'b0, t_eo}) + 12'(dlev) + (mode ? -12'(h1) : 12'(h1)));
    end
endmodule
