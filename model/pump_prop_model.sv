`timescale 1ps/1fs
// Real-number model of the proportional pump into its R and Cp network.

`include "fit.svh"

module pump_prop_model (
  input  logic       up,
  input  logic       dn,
  input  logic [5:0] code,
  input  logic       trim_up,
  input  logic       trim_dn,
  input  logic       en,
  input  real        vref,
  output real        vp
);

  import fit_params::*;

  localparam real TAU_S = PUMP_PROP_R_OHM * PUMP_PROP_CP_F;
  localparam real TRIM_UP_A = PUMP_PROP_VP_TRIM_UP_V / PUMP_PROP_R_OHM;   // two units, as measured
  localparam real TRIM_DN_A = PUMP_PROP_VP_TRIM_DN_V / PUMP_PROP_R_OHM;
  localparam real TICK_STEP_V = 0.5e-3;   // largest move of vp between updates
  localparam real SHORTEST_TICK_PS = 10.0;
  localparam real LONGEST_TICK_PS = 1000.0;
  localparam real SETTLED_V = 1.0e-6;
  localparam real BOTH_LIMIT_PS = (PFD_RESET_DELAY_S + 100.0e-12) * 1.0e12;
  localparam real KNEE_PS = PUMP_PROP_CHARGE_KNEE_S * 1.0e12;
  localparam real DWELL_PS = 1.0e6;   // longest excursion that acquisition makes
  localparam real REARM_V = 0.01;   // an excursion ends this far back inside

  real     current_a = 0.0;   // into vp, held since the last update
  real     vref_held = 0.0;
  realtime updated = 0.0;
  logic    powered = 1'b0;
  logic    moving = 1'b0;
  real     tick_ps = LONGEST_TICK_PS;
  logic    trimming = 1'b0;   // a trim current flows
  event    tick;
  realtime single_since = 0.0;   // one of up and dn alone since
  logic    up_held = 1'b0;
  logic    dn_held = 1'b0;

  initial begin
    assert (PUMP_PROP_R_OHM > 0.0 && PUMP_PROP_CP_F > 0.0 && PUMP_PROP_UNIT_UP_A > 0.0
            && PUMP_PROP_UNIT_DN_A > 0.0 && PUMP_PROP_VP_TRIM_UP_V > 0.0 && PUMP_PROP_VP_TRIM_DN_V < 0.0
            && PUMP_PROP_COMPLIANCE_LOW_V < PUMP_PROP_COMPLIANCE_HIGH_V && PUMP_PROP_ENABLE_TIME_S >= 0.0
            && PUMP_PROP_CHARGE_GAIN > 0.0 && PUMP_PROP_CHARGE_KNEE_S >= 0.0)
      else $fatal(1, "pump_prop_model: fitted parameters out of range");
    vp = 0.0;
  end

  // ENABLE RECOVERY
  // The sources stay off for the enable time after en rises and then give their full current,
  // because their gates hold no current until ibias has come down from vdd past threshold.
  always begin
    wait (en === 1'b1);
    fork
      #(PUMP_PROP_ENABLE_TIME_S * 1s) powered = 1'b1;
    join_none
    wait (en !== 1'b1);
    disable fork;
    powered = 1'b0;
  end

  // OUTPUT NETWORK
  // Exact for a constant current over each interval: vp relaxes to vref + I R with tau = R Cp.
  always @(up, dn, code, trim_up, trim_dn, en, powered, vref, tick) begin
    real target;

    target = vref_held + current_a * PUMP_PROP_R_OHM;
    vp = target + (vp - target) * $exp(-($realtime - updated) * 1.0e-12 / TAU_S);
    updated = $realtime;

    // The source runs out of headroom at the compliance limit, so vp is held there. The trim
    // offsets are measured at the cell's output and already carry any loss of headroom, so vp
    // is not held while a trim current flows (at ss_hot vref plus the down offset is below the
    // compliance limit of the code current).
    if (!trimming && current_a > 0.0 && vp > PUMP_PROP_COMPLIANCE_HIGH_V) vp = PUMP_PROP_COMPLIANCE_HIGH_V;
    if (!trimming && current_a < 0.0 && vp < PUMP_PROP_COMPLIANCE_LOW_V) vp = PUMP_PROP_COMPLIANCE_LOW_V;

    vp += lead_charge() / PUMP_PROP_CP_F;

    current_a = 0.0;
    if (powered) begin
      if (up) current_a += code * PUMP_PROP_UNIT_UP_A;
      if (dn) current_a -= code * PUMP_PROP_UNIT_DN_A;
      if (trim_up) current_a += TRIM_UP_A;
      if (trim_dn) current_a += TRIM_DN_A;
    end
    vref_held = vref;
    trimming = powered && (trim_up === 1'b1 || trim_dn === 1'b1);

    check_compliance();
    target = vref_held + current_a * PUMP_PROP_R_OHM;
    moving = vp - target > SETTLED_V || target - vp > SETTLED_V;
    if (moving) tick_ps = span(TICK_STEP_V * TAU_S * 1.0e12 / (vp > target ? vp - target : target - vp));
  end

  function automatic real span(input real step);
    return step < SHORTEST_TICK_PS ? SHORTEST_TICK_PS : step > LONGEST_TICK_PS ? LONGEST_TICK_PS : step;
  endfunction

  // CHARGE NEAR LOCK
  // The cell gives more charge per ps of phase error near lock than its DC current, up to the
  // fitted knee. The excess is added at the second rising edge of each cycle as a step of vp.
  function automatic real lead_charge();
    real lead_ps;
    real charge;

    charge = 0.0;
    if (powered && up === 1'b1 && dn === 1'b1 && !(up_held && dn_held)) begin
      lead_ps = $realtime - single_since;
      if (lead_ps > KNEE_PS) lead_ps = KNEE_PS;
      if (up_held) charge = (PUMP_PROP_CHARGE_GAIN - 1.0) * code * PUMP_PROP_UNIT_UP_A * lead_ps * 1.0e-12;
      if (dn_held) charge = -(PUMP_PROP_CHARGE_GAIN - 1.0) * code * PUMP_PROP_UNIT_DN_A * lead_ps * 1.0e-12;
    end
    if ((up === 1'b1) != (dn === 1'b1) && !up_held && !dn_held) single_since = $realtime;
    up_held = up === 1'b1;
    dn_held = dn === 1'b1;
    return charge;
  endfunction

  // COMPLIANCE
  // vp runs into the compliance limits for a few hundred ns while the loop acquires, as in the
  // cell, so only an excursion longer than 1 us is reported, and once.
  realtime outside_since = -1.0;
  logic    outside_reported = 1'b0;

  task automatic check_compliance();
    if (!powered || trimming
        || (vp > PUMP_PROP_COMPLIANCE_LOW_V + REARM_V && vp < PUMP_PROP_COMPLIANCE_HIGH_V - REARM_V)) begin
      outside_since = -1.0;
      outside_reported = 1'b0;
    end else if (outside_since >= 0.0 || vp <= PUMP_PROP_COMPLIANCE_LOW_V || vp >= PUMP_PROP_COMPLIANCE_HIGH_V) begin
      if (outside_since < 0.0) outside_since = $realtime;
      assert (outside_reported || $realtime - outside_since <= DWELL_PS)
        else begin
          outside_reported = 1'b1;
          $error("pump_prop_model: vp %.3f V held at the compliance limit", vp);
        end
    end
  endtask

  // UPDATE TICKS
  always begin
    wait (moving);
    /* verilator lint_off ZERODLY */
    #(tick_ps);
    -> tick;
  end

  // INPUT CHECKS
  always @(en, trim_up, trim_dn)
    assert (!($isunknown(en) || $isunknown(trim_up) || $isunknown(trim_dn)))
      else $error("pump_prop_model: en %b, trim_up %b, trim_dn %b", en, trim_up, trim_dn);

  always @(up, dn, code, en) begin
    assert (en !== 1'b1 || !$isunknown(code)) else $fatal(1, "pump_prop_model: code is %b with en high", code);
    assert (en !== 1'b1 || !($isunknown(up) || $isunknown(dn))) else $error("pump_prop_model: up %b, dn %b with en high", up, dn);
  end

  always @(trim_up, trim_dn)
    assert (!(trim_up && trim_dn)) else $error("pump_prop_model: trim_up and trim_dn both held");

  // OVERLAP CHECK
  realtime both_since = 0.0;

  always @(posedge (up & dn)) both_since = $realtime;

  always @(negedge (up & dn))
    assert ($realtime - both_since <= BOTH_LIMIT_PS)
      else $error("pump_prop_model: up and dn both high for %.1f ps", $realtime - both_since);

endmodule
