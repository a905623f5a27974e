// rx16 model: the two 1:8 demuxes (data and error).
module rx16_demux (
  input  logic       tick,
  input  logic       d, e, even, stb,
  input  logic       q_load,
  output logic [7:0] qd,
  output logic [7:0] qe
);
  logic [7:0] wd, we, pd, pe;
  int n;
  initial begin n = -1; qd = '0; qe = '0; wd = '0; we = '0; pd = '0; pe = '0; end

  always_ff @(posedge tick) begin
    int k;
    if (stb) begin
      k = (n < 0) ? (even ? 0 : -1) : n;      // the first word starts on an even bit
      if (k >= 0) begin
        wd[k] <= d; we[k] <= e;
        if (k == 7) begin
          pd <= {d, wd[6:0]}; pe <= {e, we[6:0]};
          n <= 0;
        end else n <= k + 1;
      end
    end
    if (q_load) begin qd <= pd; qe <= pe; end
  end

  always_ff @(posedge tick)
    assert (!(stb && $isunknown({d, e}))) else $fatal(1, "demux: unknown bit");
endmodule
