// retimer: the demuxes' half-words, taken on both clk1g edges, as 16-bit words.
module retimer (
    input  logic        clk,
    input  logic        rst_n,      // synchronised reset, asserted asynchronously
    input  logic        rstn,       // the slice's reset, for the falling-edge synchroniser
    input  logic [7:0]  qd,         // data half-word from the data demux, q[0] earliest
    input  logic [7:0]  qe,         // error half-word from the error demux, aligned with qd
    output logic [15:0] d,          // data word, d[0] earliest
    output logic [15:0] e           // error word, e[k] beside d[k]
);
    logic [7:0] qd_fall;            // earlier half-words, taken on the falling edge
    logic [7:0] qe_fall;
    logic [1:0] sync_f;             // rstn synchronised on falling edges
    logic       rst_n_f;

    // rst_n is released on a rising edge; the falling-edge flip-flops have a synchroniser of
    // their own on the falling edge, so their reset recovery is a whole cycle, not half of one,
    // and does not wait on rst_n's fan-out. It asserts with rstn, clock or no clock (DR-12).
    always_ff @(negedge clk or negedge rstn) begin
        if (!rstn) sync_f <= 2'b00;
        else       sync_f <= {sync_f[0], 1'b1};
    end
    assign rst_n_f = sync_f[1];

    always_ff @(negedge clk or negedge rst_n_f) begin
        if (!rst_n_f) begin
            qd_fall <= '0;
            qe_fall <= '0;
        end else begin
            qd_fall <= qd;
            qe_fall <= qe;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d <= '0;
            e <= '0;
        end else begin
            d <= {qd, qd_fall};
            e <= {qe, qe_fall};
        end
    end
endmodule
