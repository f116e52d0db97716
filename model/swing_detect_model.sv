`timescale 1ps/1fs
// Real-number model of the tank swing detector.

`include "fit.svh"

module swing_detect_model (
  input  logic en,
  input  real  swing,
  output logic ok
);

  import fit_params::*;

  localparam real DELAY_PS = SWING_DETECT_DELAY_S * 1.0e12;

  initial assert (SWING_DETECT_THRESHOLD_V >= 0.5 && SWING_DETECT_THRESHOLD_V <= 0.8 && SWING_DETECT_DELAY_S > 0.0)
    else $fatal(1, "swing_detect_model: threshold %g V, delay %g s", SWING_DETECT_THRESHOLD_V, SWING_DETECT_DELAY_S);

  // INPUT CHECKS
  always @(en) assert (!$isunknown(en)) else $error("swing_detect_model: en is %b", en);

  // DETECTION
  // Both edges are carried in their own processes, so that an excursion shorter than the delay
  // is passed in Icarus and Verilator alike. A rise sensed before the latest disable is dropped,
  // so that ok does not come back early when en returns within the delay.
  logic    sensed;
  logic    detected = 1'b0;
  realtime disabled_at = 0.0;

  always_comb sensed = en === 1'b1 && swing > SWING_DETECT_THRESHOLD_V;

  always @(posedge sensed) fork
    #(SWING_DETECT_DELAY_S * 1s) if ($realtime - disabled_at > DELAY_PS - 1.0e-3) detected = 1'b1;
  join_none

  always @(negedge sensed) fork
    #(SWING_DETECT_DELAY_S * 1s) detected = 1'b0;
  join_none

  always @(negedge en) begin
    disabled_at = $realtime;
    detected = 1'b0;
  end

  always_comb ok = en === 1'b1 && detected;

endmodule
