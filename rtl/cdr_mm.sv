// cdr_mm: Mueller-Muller clock recovery on the interpolator code.
//
// A sign-sign detector on lms's filtered errors, a majority vote a word, a register-set push
// towards later sampling, and a second-order loop on pc, a phase modulo 128 (LR-8).
//
// Detector, bit k, with a = +-1 from d and sign(e) from e, where an error counts only where
// lms uses it (valid: d[k] = 1, d[k-1] as the mode asks, not settling):
//     valid[k] * e[k] a[k-1]  -  valid[k-1] * e[k-1] a[k]
// lms drives the first term's mean to zero; the second measures the precursor h(-1), so alone
// the loop would balance at h(-1) = 0, where an earlier phase meets no restoring force. The
// push, in 1/256 of a vote, is added to the vote (second review, case 2): the loop balances at
// a small positive h(-1). Positive means later sampling: pc up (the interpolator's phase lags
// by pc * 2.8125 degrees).
// Loop, per word: u = 256 vote + push; freq += ki u / 256 and phase += kp u + freq, both in
// 2^-16 code (kp = 64: a quarter code a vote), the step held under one code, so pc moves at
// most one code a clk1g cycle (DR-9). Latency from the retimer's word to pc: the vote register, then the
// phase register: two cycles, three with the interpolator's register (at most four, DR-9).
module cdr_mm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,          // pulse: frequency cleared
    input  logic        en,             // track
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
    localparam logic signed [17:0] STEP_MAX = 18'sd65535;   // under one code a cycle

    logic [22:0]        phase;          // 7 code bits, 16 fraction bits: wraps modulo 128
    logic               d_last;         // d[15] of the previous word
    logic               e_last;         // e[15]
    logic               v_last;         // valid[15]
    logic [16:0]        dd;             // d[k] at dd[k+1], d[-1] at dd[0]
    logic [15:0]        valid;
    logic [16:0]        vv;             // valid at vv[k+1], valid[-1] at vv[0]
    logic [16:0]        ee;
    logic signed [5:0]  pd;             // -32..32 fits
    logic signed [10:0] u;
    logic signed [19:0] prop, dfreq;
    logic signed [19:0] freq_nx;
    logic signed [27:0] step;

    assign pc = phase[22:16];

    always_comb begin
        dd    = {d, d_last};
        valid = {16{use_word}} & d & (mode ? ~dd[15:0] : dd[15:0]);
        vv    = {valid, v_last};
        ee    = {e, e_last};
        pd    = '0;
        for (int k = 0; k < 16; k++) begin
            if (vv[k + 1]) pd = (ee[k + 1] == dd[k]) ? pd + 6'sd1 : pd - 6'sd1;
            if (vv[k])     pd = (ee[k] == dd[k + 1]) ? pd - 6'sd1 : pd + 6'sd1;
        end
        u       = (11'sd256 * 11'(vote)) + 11'(push);
        prop    = $signed({12'b0, kp}) * 20'(u);                // 2^-16 code
        dfreq   = ($signed({12'b0, ki}) * 20'(u)) >>> 8;        // 2^-16 code a cycle
        freq_nx = 20'(freq) + dfreq;
        if (freq_nx > 20'(STEP_MAX)) freq_nx = 20'(STEP_MAX);
        if (freq_nx < -20'(STEP_MAX)) freq_nx = -20'(STEP_MAX);
        step = 28'(prop) + 28'(freq);
        if (step > 28'(STEP_MAX)) step = 28'(STEP_MAX);
        if (step < -28'(STEP_MAX)) step = -28'(STEP_MAX);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= '0;
            freq   <= '0;
            vote   <= '0;
            d_last <= 1'b0;
            e_last <= 1'b0;
            v_last <= 1'b0;
        end else begin
            d_last <= d[15];
            e_last <= e[15];
            v_last <= valid[15];
            vote   <= (pd > 0) ? 2'sd1 : (pd < 0) ? -2'sd1 : 2'sd0;
            if (start) freq <= '0;
            else if (en) freq <= 18'(freq_nx);
            if (load) phase <= {load_pc, 16'b0};
            else if (en) phase <= phase + 23'(step);
        end
    end
endmodule
