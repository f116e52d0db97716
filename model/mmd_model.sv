`timescale 1ps/1fs
// Real-number model of the multi-modulus divider, N = 16 + p.

`include "fit.svh"

module mmd_model (
  input  logic       clk,
  input  logic [3:0] p,
  output logic       out
);

  import fit_params::*;

  int count = 0;
  int modulus = 16;

  initial begin
    assert (MMD_DELAY_S >= 0.0) else $fatal(1, "mmd_model: delay %g s", MMD_DELAY_S);
    out = 1'b0;
  end

  always @(clk) assert (!$isunknown(clk)) else $error("mmd_model: clk is %b", clk);

  // COUNT
  // The cells read their bits of p for the cycle that starts at an output edge, from about five
  // input periods before that edge to one after it at N = 30, so p is taken once, at the edge.
  // The output is high for one input period, as the modulus pulse of the first cell is. Each
  // edge is delayed in its own process, because the delay can be longer than that pulse.
  always @(posedge clk) begin
    count++;
    if (count == 1) fork #(MMD_DELAY_S * 1s) out = 1'b0; join_none
    if (count >= modulus) begin
      fork #(MMD_DELAY_S * 1s) out = 1'b1; join_none
      count = 0;
      assert (!$isunknown(p)) modulus = 16 + int'(p);
        else $error("mmd_model: p is %b, N stays %0d", p, modulus);
    end
  end

endmodule
