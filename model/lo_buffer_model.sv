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
  // clk_div comes from the inverting side of the cell, so it rises when inp falls. Each edge is
  // delayed in its own process, so that no edge is swallowed when the delay is longer than a half
  // period (a delayed nonblocking assignment is inertial in Verilator).
  always @(posedge inp) fork
    #(LO_BUFFER_DELAY_S * 1s) begin
      lo_p = 1'b1;
      lo_n = 1'b0;
      clk_div = 1'b0;
    end
  join_none

  always @(negedge inp) fork
    #(LO_BUFFER_DELAY_S * 1s) begin
      lo_p = 1'b0;
      lo_n = 1'b1;
      clk_div = 1'b1;
    end
  join_none

endmodule
