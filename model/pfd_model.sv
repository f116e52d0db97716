`timescale 1ps/1fs
// Real-number model of the tristate PFD and its late flag.

`include "fit.svh"

module pfd_model (
  input  logic ref_clk,
  input  logic div,
  output logic up,
  output logic dn,
  output logic late
);

  import fit_params::*;

  localparam real BOTH_LIMIT_PS = (PFD_RESET_DELAY_S + 100.0e-12) * 1.0e12;
  // The fitted threshold is the phase error that sets late, so the pulse it gives is longer by
  // the reset delay.
  localparam real THRESHOLD_PS = (PFD_LATE_THRESHOLD_S + PFD_RESET_DELAY_S) * 1.0e12;

  initial begin
    assert (PFD_DELAY_S >= 0.0 && PFD_RESET_DELAY_S > 0.0 && PFD_LATE_THRESHOLD_S > 0.0)
      else $fatal(1, "pfd_model: delay %g s, reset delay %g s, late threshold %g s",
                  PFD_DELAY_S, PFD_RESET_DELAY_S, PFD_LATE_THRESHOLD_S);
    up = 1'b0;
    dn = 1'b0;
    late = 1'b0;
  end

  always @(ref_clk, div)
    assert (!($isunknown(ref_clk) || $isunknown(div))) else $error("pfd_model: ref_clk %b, div %b", ref_clk, div);

  // FLOPS AND RESET
  // The reset is the AND of both flops delayed by the reset delay, and it holds the flops for
  // as long again, so an input edge inside that window is lost as in the cell.
  logic up_flop = 1'b0;
  logic dn_flop = 1'b0;
  logic both;
  logic reset = 1'b0;

  assign both = up_flop & dn_flop;

  // Every edge is delayed in its own process. A delayed nonblocking assignment would drop the
  // flop pulses, which are shorter than the output delay, because it is inertial in Verilator.
  always @(posedge both) fork #(PFD_RESET_DELAY_S * 1s) reset = 1'b1; join_none
  always @(negedge both) fork #(PFD_RESET_DELAY_S * 1s) reset = 1'b0; join_none

  always @(posedge ref_clk or posedge reset) up_flop <= !reset;
  always @(posedge div or posedge reset) dn_flop <= !reset;

  always @(posedge up_flop) fork #(PFD_DELAY_S * 1s) up = 1'b1; join_none
  always @(negedge up_flop) fork #(PFD_DELAY_S * 1s) up = 1'b0; join_none
  always @(posedge dn_flop) fork #(PFD_DELAY_S * 1s) dn = 1'b1; join_none
  always @(negedge dn_flop) fork #(PFD_DELAY_S * 1s) dn = 1'b0; join_none

  // OVERLAP CHECK
  realtime both_since = 0.0;

  always @(posedge (up & dn)) both_since = $realtime;

  always @(negedge (up & dn))
    assert ($realtime - both_since <= BOTH_LIMIT_PS)
      else $error("pfd_model: up and dn both high for %.1f ps", $realtime - both_since);

  // LATE FLAG
  // A pulse of up or dn that stays high past the threshold from its own rising edge marks the
  // reference cycle. The flag takes that mark, or a pulse that is still long at the reference
  // edge, and holds it until the next reference edge. A pulse that is already counted and still
  // high after that edge is not counted again, as the arm latch of the cell does.
  logic    either;
  realtime either_rose = 0.0;
  realtime window_start = 0.0;
  logic    seen = 1'b0;
  logic    flagged = 1'b0;   // late before the output delay

  assign either = up | dn;

  always @(posedge either) either_rose = $realtime;

  always @(negedge either)
    if ($realtime - either_rose > THRESHOLD_PS && either_rose + THRESHOLD_PS > window_start) seen = 1'b1;

  always @(posedge ref_clk) begin
    logic long_now;
    long_now = either && $realtime - either_rose > THRESHOLD_PS;
    flagged = seen || long_now;
    seen = 1'b0;
    window_start = $realtime;
  end

  always @(posedge flagged) fork #(PFD_DELAY_S * 1s) late = 1'b1; join_none
  always @(negedge flagged) fork #(PFD_DELAY_S * 1s) late = 1'b0; join_none

endmodule
