`timescale 1ps/1fs
// Real-number model of the vi window comparators against the vlo and vhi taps.

`include "fit.svh"

module vi_window_model (
  input  logic en,
  input  real  vi,
  input  real  vlo,
  input  real  vhi,
  output logic low,
  output logic high
);

  import fit_params::*;

  // The fitted switching points are held as offsets from the taps, so they follow the taps.
  localparam real LOW_OFFSET_V = VI_WINDOW_LOW_V - TAPS_VLO_V;
  localparam real HIGH_OFFSET_V = VI_WINDOW_HIGH_V - TAPS_VHI_V;

  initial assert (VI_WINDOW_LOW_V < VI_WINDOW_HIGH_V)
    else $fatal(1, "vi_window_model: low switching point %g V above high %g V", VI_WINDOW_LOW_V, VI_WINDOW_HIGH_V);

  always_comb begin
    low = en === 1'b1 && vi < vlo + LOW_OFFSET_V;
    high = en === 1'b1 && vi > vhi + HIGH_OFFSET_V;
  end

  // INPUT CHECKS
  always @(en) assert (!$isunknown(en)) else $error("vi_window_model: en is %b", en);

  // The taps come up with the bias at the same instant as en, so they are checked a little later.
  always @(posedge en) begin
    #1ns;
    assert (en !== 1'b1 || vhi > vlo) else $error("vi_window_model: enabled with vlo %.3f V and vhi %.3f V", vlo, vhi);
  end

endmodule
