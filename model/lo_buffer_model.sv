`timescale 1ps/1fs
// Real-number model of the LO buffer and its divider clock output.

`include "fit.svh"

module lo_buffer_model (
  input  logic inp,
  output logic lo_p,
  output logic lo_n,
  output logic clk_div
);

  import fit_params::*;

  initial assert (LO_BUFFER_DELAY_S >= 0.0) else $fatal(1, "lo_buffer_model: delay %g s", LO_BUFFER_DELAY_S);

  always @(inp)
    assert (!$isunknown(inp)) else $error("lo_buffer_model: inp is %b", inp);

  // OUTPUTS
  // clk_div comes from the inverting side of the cell, so it rises when inp falls. The delays are
  // transport delays, so that no edge is swallowed when a delay is longer than a half period.
  always @(inp) begin
    lo_p    <= #(LO_BUFFER_DELAY_S * 1s) inp;
    lo_n    <= #(LO_BUFFER_DELAY_S * 1s) ~inp;
    clk_div <= #(LO_BUFFER_DELAY_S * 1s) ~inp;
  end

endmodule
