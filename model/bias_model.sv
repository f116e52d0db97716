`timescale 1ps/1fs
// Real-number model of the bias cell taps, the filtered vref and the VCO tail code.

`include "fit.svh"

module bias_model (
  input  logic       en,
  input  logic       pre,
  input  logic [1:0] tail,
  input  logic       tail_bypass,
  output real        vlo,
  output real        vmid,
  output real        vhi,
  output real        vref,
  output real        vgate,
  output real        tail_ratio
);

  import fit_params::*;

  // vref follows its filter capacitor. The fitted settling time is taken to 1 mV with the
  // precharge held, as the controller starts the cell. Without precharge the capacitor charges
  // through the filter resistor, 185.7 us to 1 mV in the development bias bench at tt.
  localparam real SETTLE_BAND_V = 1.0e-3;
  localparam real PRECHARGE_TAU_S = BIAS_VREF_SETTLE_S / $ln(TAPS_VREF_V / SETTLE_BAND_V);
  localparam real FILTER_TAU_S = 185.7e-6 / $ln(0.6 / SETTLE_BAND_V);
  localparam real SETTLED_V = 1.0e-6;
  localparam real SETTLED_RATIO = 1.0e-6;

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
    tail_ratio = 0.0;
  end

  initial begin
    assert ($size(BIAS_TAIL_RATIO) == 4)
      else $fatal(1, "bias_model: %0d tail ratios, not 4", $size(BIAS_TAIL_RATIO));
    assert (BIAS_TAIL_RATIO[0] > 0.0) else $fatal(1, "bias_model: tail ratio %g at code 0", BIAS_TAIL_RATIO[0]);
    for (int k = 1; k < $size(BIAS_TAIL_RATIO); k++)
      assert (BIAS_TAIL_RATIO[k] > BIAS_TAIL_RATIO[k - 1])
        else $fatal(1, "bias_model: tail ratio does not rise at code %0d", k);
    assert (BIAS_TAIL_FAST_TAU_S > 0.0 && BIAS_TAIL_SLOW_TAU_S > BIAS_TAIL_FAST_TAU_S)
      else $fatal(1, "bias_model: tail filter time constants %g s bypassed and %g s filtered",
                  BIAS_TAIL_FAST_TAU_S, BIAS_TAIL_SLOW_TAU_S);
  end

  always @(en, pre) assert (!($isunknown(en) || $isunknown(pre))) else $error("bias_model: en %b, pre %b", en, pre);

  always @(en, tail, tail_bypass)
    assert (en !== 1'b1 || !($isunknown(tail) || $isunknown(tail_bypass)))
      else $error("bias_model: tail %b, tail_bypass %b with en high", tail, tail_bypass);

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

  // TAIL CODE
  // The tail gate filter is bypassed by the transmission gate while pre or tail_bypass is high.
  // An unknown code leaves the target where it was, and the input check reports it.
  real     ratio_state = 0.0;
  real     ratio_target = 0.0;
  real     ratio_tau_s = BIAS_TAIL_FAST_TAU_S;
  realtime ratio_updated = 0.0;
  logic    ratio_moving = 1'b0;
  event    ratio_tick;
  event    ratio_retimed;

  always @(en, pre, tail, tail_bypass, ratio_tick) begin
    ratio_state = ratio_target + (ratio_state - ratio_target) * $exp(-($realtime - ratio_updated) * 1.0e-12 / ratio_tau_s);
    ratio_updated = $realtime;
    if (en !== 1'b1) ratio_target = 0.0;
    else if (!$isunknown(tail)) ratio_target = BIAS_TAIL_RATIO[tail];
    if (pre === 1'b1 || tail_bypass === 1'b1) begin
      if (ratio_tau_s != BIAS_TAIL_FAST_TAU_S) -> ratio_retimed;
      ratio_tau_s = BIAS_TAIL_FAST_TAU_S;
    end else begin
      if (ratio_tau_s != BIAS_TAIL_SLOW_TAU_S) -> ratio_retimed;
      ratio_tau_s = BIAS_TAIL_SLOW_TAU_S;
    end
    ratio_moving = ratio_state - ratio_target > SETTLED_RATIO || ratio_target - ratio_state > SETTLED_RATIO;
    tail_ratio = en === 1'b1 ? ratio_state : 0.0;
  end

  // A tick still waiting out the slow interval is cut short when the time constant changes, since
  // the bypassed step would otherwise be over before the next update.
  always begin
    wait (ratio_moving);
    fork
      #(ratio_tau_s * 1.0e12 / 50.0);
      @(ratio_retimed);
    join_any
    disable fork;
    -> ratio_tick;
  end

endmodule
