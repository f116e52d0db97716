`timescale 1ps/1fs
// Real-number model of the bias cell taps and the filtered vref.

`include "fit.svh"

module bias_model (
  input  logic en,
  input  logic pre,
  output real  vlo,
  output real  vmid,
  output real  vhi,
  output real  vref,
  output real  vgate
);

  import fit_params::*;

  // vref follows its filter capacitor. The fitted settling time is taken to 1 mV with the
  // precharge held, as the controller starts the cell. Without precharge the capacitor charges
  // through the filter resistor, 185.7 us to 1 mV in the development bias bench at tt.
  localparam real SETTLE_BAND_V = 1.0e-3;
  localparam real PRECHARGE_TAU_S = BIAS_VREF_SETTLE_S / $ln(TAPS_VREF_V / SETTLE_BAND_V);
  localparam real FILTER_TAU_S = 185.7e-6 / $ln(0.6 / SETTLE_BAND_V);
  localparam real SETTLED_V = 1.0e-6;

  real     filter_v = 0.0;
  real     target_v = 0.0;
  real     tau_s = FILTER_TAU_S;
  realtime updated = 0.0;
  logic    moving = 1'b0;
  event    tick;

  initial begin
    assert (TAPS_VLO_V < TAPS_VMID_V && TAPS_VMID_V < TAPS_VHI_V && TAPS_VREF_V > SETTLE_BAND_V
            && BIAS_VREF_SETTLE_S > 0.0)
      else $fatal(1, "bias_model: taps %g, %g, %g V, vref %g V, settling %g s",
                  TAPS_VLO_V, TAPS_VMID_V, TAPS_VHI_V, TAPS_VREF_V, BIAS_VREF_SETTLE_S);
    vlo = 0.0;
    vmid = 0.0;
    vhi = 0.0;
    vref = 0.0;
    vgate = 0.0;
  end

  always @(en, pre) assert (!($isunknown(en) || $isunknown(pre))) else $error("bias_model: en %b, pre %b", en, pre);

  // TAPS AND FILTER
  // While en is low the ladder is off and vref is pulled to ground.
  always @(en, pre, tick) begin
    filter_v = target_v + (filter_v - target_v) * $exp(-($realtime - updated) * 1.0e-12 / tau_s);
    updated = $realtime;
    target_v = en === 1'b1 ? TAPS_VREF_V : 0.0;
    tau_s = pre === 1'b1 ? PRECHARGE_TAU_S : FILTER_TAU_S;
    moving = filter_v - target_v > SETTLED_V || target_v - filter_v > SETTLED_V;

    vlo = en === 1'b1 ? TAPS_VLO_V : 0.0;
    vmid = en === 1'b1 ? TAPS_VMID_V : 0.0;
    vhi = en === 1'b1 ? TAPS_VHI_V : 0.0;
    vgate = en === 1'b1 ? TAPS_VGATE_V : 0.0;
    vref = en === 1'b1 ? filter_v : 0.0;
  end

  // UPDATE TICKS
  always begin
    wait (moving);
    /* verilator lint_off ZERODLY */
    #(tau_s * 1.0e12 / 50.0);
    -> tick;
  end

endmodule
