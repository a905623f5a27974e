// rx16 model: the unrolled first tap and the error path of dfe_sel.
//   d_k = (frc ? fval : d_(k-1)) ? dh_k : dl_k,    d_(k-1) being the other path's last bit;
//   e_k = the error slicer's decision on the same sample (it reaches the demux beside d_k).
module rx16_dfe_sel (
  input  logic tick,
  input  logic dhe, dle, ee, stb_e,   // even path's slicers, new on stb_e
  input  logic dho, dlo, eo, stb_o,   // odd path's
  input  logic frc, fval,
  output logic d, e,                  // the bit and its error bit, in time order
  output logic even,                  // it is an even bit
  output logic stb                    // one step: a new bit
);
  logic d_last;
  initial begin d_last = 1'b0; d = 1'b0; e = 1'b0; even = 1'b0; stb = 1'b0; end

  always_ff @(posedge tick) begin
    logic prev, dn;
    prev = frc ? fval : d_last;
    stb <= stb_e | stb_o;
    if (stb_e) begin
      dn = prev ? dhe : dle;
      d <= dn; e <= ee; even <= 1'b1; d_last <= dn;
    end else if (stb_o) begin
      dn = prev ? dho : dlo;
      d <= dn; e <= eo; even <= 1'b0; d_last <= dn;
    end
  end

  always_ff @(posedge tick) begin
    assert (!(stb_e && stb_o)) else $fatal(1, "dfe_sel: both paths decided in one step");
    assert (!$isunknown({frc, fval})) else $fatal(1, "dfe_sel: unknown frc or fval");
  end
endmodule
