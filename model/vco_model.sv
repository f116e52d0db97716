`timescale 1ps/1fs
// Real-number model of the LC VCO with its band bank and both varactor pairs.

// Guarded, so that several models and a bench can include the package in one compile.
`include "fit.svh"

module vco_model (
  input  logic       en,
  input  logic [3:0] band,
  input  real        vp,
  input  real        vi,
  input  real        tail_ratio,
  output logic       outp,
  output real        swing
);

  import fit_params::*;

  localparam real TABLE_MARGIN_V = 0.02;   // extrapolation allowed past the fitted points
  localparam real DWELL_PS = 1.0e6;   // longest excursion that acquisition makes

  real freq_hz = 0.0;   // instantaneous frequency, for lock measurements
  real kvp_scale = 1.0;   // gain spread on the vp pair, set hierarchically by a bench

  logic running = 1'b0;
  real  edge_ps;
  real  outside_ps = -1.0;
  logic outside_reported = 1'b0;

  // TUNING CURVES
  // Piecewise linear through the fitted points. The end segments are carried on for the margin
  // and held beyond it, as the varactor's capacitance flattens out there.
  function automatic real clip(input real v, input real low, input real high);
    return v < low - TABLE_MARGIN_V ? low - TABLE_MARGIN_V : v > high + TABLE_MARGIN_V ? high + TABLE_MARGIN_V : v;
  endfunction

  function automatic real on_vi(input int b, input real level);
    int  k;
    real v;
    v = clip(level, VCO_VI_V[0], VCO_VI_V[$size(VCO_VI_V) - 1]);
    k = 0;
    while (k < $size(VCO_VI_V) - 2 && v > VCO_VI_V[k + 1]) k++;
    return VCO_F_VI_HZ[b][k] + (VCO_F_VI_HZ[b][k + 1] - VCO_F_VI_HZ[b][k])
           * (v - VCO_VI_V[k]) / (VCO_VI_V[k + 1] - VCO_VI_V[k]);
  endfunction

  function automatic real on_vp(input int b, input real level);
    int  k;
    real v;
    v = clip(level, VCO_VP_V[0], VCO_VP_V[$size(VCO_VP_V) - 1]);
    k = 0;
    while (k < $size(VCO_VP_V) - 2 && v > VCO_VP_V[k + 1]) k++;
    return VCO_F_VP_HZ[b][k] + (VCO_F_VP_HZ[b][k + 1] - VCO_F_VP_HZ[b][k])
           * (v - VCO_VP_V[k]) / (VCO_VP_V[k + 1] - VCO_VP_V[k]);
  endfunction

  function automatic real tuning(input int b, input real p, input real i);
    real at_mid;
    at_mid = VCO_F_VP_HZ[b][$size(VCO_VP_V) / 2];
    return on_vi(b, i) + kvp_scale * (on_vp(b, p) - at_mid);
  endfunction

  function automatic logic in_table(input real p, input real i, input real margin);
    return p >= VCO_VP_V[0] - margin && p <= VCO_VP_V[$size(VCO_VP_V) - 1] + margin
        && i >= VCO_VI_V[0] - margin && i <= VCO_VI_V[$size(VCO_VI_V) - 1] + margin;
  endfunction

  // FIT CHECKS
  initial begin
    for (int b = 0; b < $size(VCO_F_VI_HZ); b++) begin
      for (int k = 1; k < $size(VCO_VI_V); k++)
        assert (VCO_VI_V[k] > VCO_VI_V[k - 1] && VCO_F_VI_HZ[b][k] > VCO_F_VI_HZ[b][k - 1])
          else $fatal(1, "vco_model: vi table of band %0d does not rise at point %0d", b, k);
      for (int k = 1; k < $size(VCO_VP_V); k++)
        assert (VCO_VP_V[k] > VCO_VP_V[k - 1] && VCO_F_VP_HZ[b][k] > VCO_F_VP_HZ[b][k - 1])
          else $fatal(1, "vco_model: vp table of band %0d does not rise at point %0d", b, k);
    end
    assert (VCO_STARTUP_S >= 0.0) else $fatal(1, "vco_model: start-up time %g s", VCO_STARTUP_S);
    assert (VCO_SWING_V > 0.0) else $fatal(1, "vco_model: swing %g V", VCO_SWING_V);
  end

  // INPUT CHECKS
  always @(en)
    assert (!$isunknown(en)) else $error("vco_model: en is %b", en);

  always @(vp, vi, band, running, kvp_scale)
    freq_hz = running && !$isunknown(band) ? tuning(int'(band), vp, vi) : 0.0;

  // SWING
  // The tank is current limited, so the peak swing scales with the tail current.
  initial swing = 0.0;

  always @(en, tail_ratio) swing = en === 1'b1 ? VCO_SWING_V * tail_ratio : 0.0;

  // OSCILLATION
  // Every half period is scheduled from the frequency at its start, so the phase follows vp and vi.
  // The next edge is kept as an exact time and not as a delay, so that the 1 fs rounding of each
  // delay does not add up over a run.
  initial outp = 1'b0;

  always begin
    outp = 1'b0;
    running = 1'b0;
    wait (en === 1'b1);
    fork
      begin
        #(VCO_STARTUP_S * 1s);
        running = 1'b1;
        edge_ps = $realtime;
        forever begin
          assert (!$isunknown(band)) else $fatal(1, "vco_model: band is %b while running", band);
          assert (vp == vp && vi == vi) else $fatal(1, "vco_model: vp or vi is not a number");
          check_table();
          edge_ps += 0.5e12 / tuning(int'(band), vp, vi);
          /* verilator lint_off ZERODLY */
          #(edge_ps - $realtime);
          outp = ~outp;
        end
      end
      wait (en !== 1'b1);
    join_any
    disable fork;
  end

  // TABLE RANGE
  // vp leaves the table for a few hundred ns while the loop acquires, so only an excursion
  // longer than 1 us is reported, and once. It is a note and not an error, since a band that
  // misses its target rails vi, and the controller must still be able to report the miss.
  task automatic check_table();
    if (in_table(vp, vi, 0.0)) begin
      outside_ps = -1.0;
      outside_reported = 1'b0;
    end else if (outside_ps >= 0.0 || !in_table(vp, vi, TABLE_MARGIN_V)) begin
      if (outside_ps < 0.0) outside_ps = $realtime;
      if (!outside_reported && $realtime - outside_ps > DWELL_PS) begin
        outside_reported = 1'b1;
        $display("note: vco_model: vp %.3f V or vi %.3f V outside the fitted table of band %0d at %.3f us, curves held",
                 vp, vi, band, $realtime * 1.0e-6);
      end
    end
  endtask

endmodule
