// retimer: the demuxes' half-words, taken on both clk1g edges, as 16-bit words.
module retimer (
    input  logic        clk,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic        rst_n,      // synchronised reset: not used, the words need none
    input  logic        rstn,       // the slice's reset: not used
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic [7:0]  qd,         // data half-word from the data demux, q[0] earliest
    input  logic [7:0]  qe,         // error half-word from the error demux, aligned with qd
    output logic [15:0] d,          // data word, d[0] earliest
    output logic [15:0] e           // error word, e[k] beside d[k]
);
    logic [7:0] qd_fall;            // earlier half-words, taken on the falling edge
    logic [7:0] qe_fall;

    // No reset: the words are data, taken afresh every cycle. The first word after a reset
    // is a stale one: prbs_chk, unlocked, takes it as an error; trim, lms and cdr_mm do not
    // use it (trim settles first, lms and cdr_mm wait for the trim).
    always_ff @(negedge clk) begin
        qd_fall <= qd;
        qe_fall <= qe;
    end

    always_ff @(posedge clk) begin
        d <= {qd, qd_fall};
        e <= {qe, qe_fall};
    end
endmodule
