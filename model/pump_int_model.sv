`timescale 1ps/1fs
// Real-number model of the integral pump charging Ci, with the forced taps.

`include "fit.svh"

module pump_int_model (
  input  logic       up,
  input  logic       dn,
  input  logic [3:0] code,
  input  logic [1:0] force_tap,
  input  logic       en,
  input  real        vlo,
  input  real        vmid,
  input  real        vhi,
  output real        vi
);

  import fit_params::*;

  // Ci pulls the forced tap and its decoupling capacitor along, and both recover through the
  // ladder of the bias cell, so the ladder and not the tap gate sets this time constant. It is
  // about 250 ns at tt for the vmid tap with the bias cell and pump_int on transistors.
  localparam real FORCE_TAU_S = 250.0e-9;
  localparam real TICK_STEP_V = 0.5e-3;   // largest move of vi between updates
  localparam real SHORTEST_TICK_PS = 10.0;
  localparam real LONGEST_TICK_PS = 1000.0;
  localparam real SETTLED_V = 1.0e-6;
  localparam real BOTH_LIMIT_PS = (PFD_RESET_DELAY_S + 100.0e-12) * 1.0e12;
  localparam real KNEE_PS = PUMP_INT_CHARGE_KNEE_S * 1.0e12;
  localparam real DWELL_PS = 1.0e6;   // longest excursion that acquisition makes
  localparam real REARM_V = 0.01;   // an excursion ends this far back inside

  real     current_a = 0.0;   // into Ci, held since the last update
  real     tap_held = 0.0;
  logic    forced = 1'b0;
  realtime updated = 0.0;
  logic    powered = 1'b0;
  logic    moving = 1'b0;
  real     tick_ps = LONGEST_TICK_PS;
  event    tick;
  realtime single_since = 0.0;   // one of up and dn alone since
  logic    up_held = 1'b0;
  logic    dn_held = 1'b0;

  initial begin
    assert (PUMP_INT_CI_F > 0.0 && PUMP_INT_UNIT_UP_A > 0.0 && PUMP_INT_UNIT_DN_A > 0.0
            && PUMP_INT_COMPLIANCE_LOW_V < PUMP_INT_COMPLIANCE_HIGH_V && PUMP_INT_ENABLE_TIME_S >= 0.0
            && PUMP_INT_CHARGE_GAIN > 0.0 && PUMP_INT_CHARGE_KNEE_S >= 0.0)
      else $fatal(1, "pump_int_model: fitted parameters out of range");
    vi = 0.0;
  end

  // ENABLE RECOVERY
  // The sources stay off for the enable time after en rises and then give their full current,
  // because their gates hold no current until ibias has come down from vdd past threshold.
  always begin
    wait (en === 1'b1);
    fork
      #(PUMP_INT_ENABLE_TIME_S * 1s) powered = 1'b1;
    join_none
    wait (en !== 1'b1);
    disable fork;
    powered = 1'b0;
  end

  // INTEGRATOR AND TAPS
  // A forced tap pulls vi with FORCE_TAU_S, and the release gate keeps the pump current off Ci
  // meanwhile. Released, vi ramps at I / Ci.
  always @(up, dn, code, force_tap, en, powered, vlo, vmid, vhi, tick) begin
    real dt_s;
    real kick_c;

    dt_s = ($realtime - updated) * 1.0e-12;
    if (forced) vi = tap_held + (vi - tap_held) * $exp(-dt_s / FORCE_TAU_S);
    else vi += current_a * dt_s / PUMP_INT_CI_F;
    updated = $realtime;

    // The source runs out of headroom at the compliance limit, so vi is held there.
    if (current_a > 0.0 && vi > PUMP_INT_COMPLIANCE_HIGH_V) vi = PUMP_INT_COMPLIANCE_HIGH_V;
    if (current_a < 0.0 && vi < PUMP_INT_COMPLIANCE_LOW_V) vi = PUMP_INT_COMPLIANCE_LOW_V;

    forced = force_tap != 2'b00;
    case (force_tap)
      2'b01: tap_held = vlo;
      2'b10: tap_held = vmid;
      2'b11: tap_held = vhi;
      default: tap_held = vi;
    endcase

    kick_c = lead_charge();
    if (!forced) vi += kick_c / PUMP_INT_CI_F;

    current_a = 0.0;
    if (powered && !forced) begin
      if (up) current_a += code * PUMP_INT_UNIT_UP_A;
      if (dn) current_a -= code * PUMP_INT_UNIT_DN_A;
    end

    check_compliance();
    if (forced) begin
      moving = vi - tap_held > SETTLED_V || tap_held - vi > SETTLED_V;
      if (moving) tick_ps = span(TICK_STEP_V * FORCE_TAU_S * 1.0e12 / (vi > tap_held ? vi - tap_held : tap_held - vi));
    end else begin
      moving = current_a != 0.0;
      if (moving) tick_ps = span(TICK_STEP_V * PUMP_INT_CI_F * 1.0e12 / (current_a > 0.0 ? current_a : -current_a));
    end
  end

  function automatic real span(input real step);
    return step < SHORTEST_TICK_PS ? SHORTEST_TICK_PS : step > LONGEST_TICK_PS ? LONGEST_TICK_PS : step;
  endfunction

  // CHARGE NEAR LOCK
  // The cell gives more charge per ps of phase error near lock than its DC current, up to the
  // fitted knee. The excess is added at the second rising edge of each cycle as a step of vi.
  function automatic real lead_charge();
    real lead_ps;
    real charge;

    charge = 0.0;
    if (powered && up === 1'b1 && dn === 1'b1 && !(up_held && dn_held)) begin
      lead_ps = $realtime - single_since;
      if (lead_ps > KNEE_PS) lead_ps = KNEE_PS;
      if (up_held) charge = (PUMP_INT_CHARGE_GAIN - 1.0) * code * PUMP_INT_UNIT_UP_A * lead_ps * 1.0e-12;
      if (dn_held) charge = -(PUMP_INT_CHARGE_GAIN - 1.0) * code * PUMP_INT_UNIT_DN_A * lead_ps * 1.0e-12;
    end
    if ((up === 1'b1) != (dn === 1'b1) && !up_held && !dn_held) single_since = $realtime;
    up_held = up === 1'b1;
    dn_held = dn === 1'b1;
    return charge;
  endfunction

  // COMPLIANCE
  // Only an excursion longer than 1 us is reported, and once, as for vp.
  realtime outside_since = -1.0;
  logic    outside_reported = 1'b0;

  task automatic check_compliance();
    if (!powered || (vi > PUMP_INT_COMPLIANCE_LOW_V + REARM_V && vi < PUMP_INT_COMPLIANCE_HIGH_V - REARM_V)) begin
      outside_since = -1.0;
      outside_reported = 1'b0;
    end else if (outside_since >= 0.0 || vi <= PUMP_INT_COMPLIANCE_LOW_V || vi >= PUMP_INT_COMPLIANCE_HIGH_V) begin
      if (outside_since < 0.0) outside_since = $realtime;
      assert (outside_reported || $realtime - outside_since <= DWELL_PS)
        else begin
          outside_reported = 1'b1;
          $error("pump_int_model: vi %.3f V held at the compliance limit", vi);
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
  always @(en, force_tap)
    assert (!($isunknown(en) || $isunknown(force_tap))) else $error("pump_int_model: en %b, force_tap %b", en, force_tap);

  always @(up, dn, code, en) begin
    assert (en !== 1'b1 || !$isunknown(code)) else $fatal(1, "pump_int_model: code is %b with en high", code);
    assert (en !== 1'b1 || !($isunknown(up) || $isunknown(dn))) else $error("pump_int_model: up %b, dn %b with en high", up, dn);
  end

  // OVERLAP CHECK
  realtime both_since = 0.0;

  always @(posedge (up & dn)) both_since = $realtime;

  always @(negedge (up & dn))
    assert ($realtime - both_since <= BOTH_LIMIT_PS)
      else $error("pump_int_model: up and dn both high for %.1f ps", $realtime - both_since);

endmodule
