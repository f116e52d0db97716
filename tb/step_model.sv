`timescale 1ps/1fs
// Phase step response of the model loop, started in lock from the fitted preset.

`include "fit.svh"

module step_model;

  import fit_params::*;

  // SET-UP
  int  band = 10;
  int  n = 30;
  int  ip = 24;
  int  ii = 5;
  int  cycles = 100;
  int  copies = 0;
  real vi_preset = 0.6;
  real step_ps = 500.0;
  real open_ps;

  logic [3:0] band_bits;
  logic [3:0] p;
  logic [5:0] ip_code;
  logic [3:0] ii_code;

  // NETS
  real  vlo, vmid, vhi, vref, vgate, tail_ratio, vp, vi, swing;
  logic outp, lo_p, lo_n, clk_div, div, up, dn, late;
  logic en = 1'b0;
  logic pre = 1'b0;
  logic ref_clk = 1'b0;
  logic gate = 1'b0;
  logic train = 1'b0;
  logic div_pfd;
  logic [1:0] force_tap = 2'b00;

  assign div_pfd = div & gate;

  // LOOP
  bias_model      bias   (.en, .pre, .tail(2'd0), .tail_bypass(1'b0), .vlo, .vmid, .vhi, .vref, .vgate, .tail_ratio);
  vco_model       vco    (.en, .band(band_bits), .vp, .vi, .tail_ratio, .outp, .swing);
  lo_buffer_model buffer (.inp(outp), .lo_p, .lo_n, .clk_div);
  mmd_model       mmd    (.clk(clk_div), .p, .out(div));
  pfd_model       pfd    (.ref_clk, .div(div_pfd), .up, .dn, .late);
  pump_prop_model prop   (.up, .dn, .code(ip_code), .trim_up(1'b0), .trim_dn(1'b0), .en, .vref, .vp);
  pump_int_model  integ  (.up, .dn, .code(ii_code), .force_tap, .en, .vlo, .vmid, .vhi, .vi);

  // PRESET
  initial begin
    void'($value$plusargs("band=%d", band));
    void'($value$plusargs("n=%d", n));
    void'($value$plusargs("ip=%d", ip));
    void'($value$plusargs("ii=%d", ii));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("copies=%d", copies));
    void'($value$plusargs("vi_preset=%f", vi_preset));
    void'($value$plusargs("step_ps=%f", step_ps));
    assert (n >= 16 && n <= 31 && band >= 0 && band <= 15 && ip >= 0 && ip <= 63 && ii >= 0 && ii <= 15
            && copies >= 0)
      else $fatal(1, "step_model: set-up out of range");
    band_bits = band[3:0];
    p = 4'(n - 16);
    ip_code = ip[5:0];
    ii_code = ii[3:0];
    // The pump model has no preset input, so the fitted vi is written into its output state.
    #1;
    en = 1'b1;
    pre = 1'b1;
    integ.vi = vi_preset;
    #(1.0e12 * BIAS_VREF_SETTLE_S);
    pre = 1'b0;
  end

  // DIVIDED CLOCK TO THE PFD
  // The gate opens once the pumps, vref and the oscillator have come up, as they have at the
  // operating point of the transistor runs, and on a low divided clock.
  initial begin
    open_ps = 1.0e12 * (PUMP_PROP_ENABLE_TIME_S > PUMP_INT_ENABLE_TIME_S ? PUMP_PROP_ENABLE_TIME_S : PUMP_INT_ENABLE_TIME_S);
    open_ps = open_ps > 1.0e12 * BIAS_VREF_SETTLE_S ? open_ps : 1.0e12 * BIAS_VREF_SETTLE_S;
    open_ps += 1.0e12 * VCO_STARTUP_S + 100000.0;
    #(open_ps);
    @(negedge div);
    gate = 1'b1;
    $display("start vp %.4f vi %.4f vref %.4f", vp, vi, vref);
  end

  // REFERENCE
  // The reference first follows the divider at the PFD for copies edges, as in the transistor
  // run before its train, and then comes one step after the next divided edge.
  initial begin
    wait (gate);
    repeat (copies) begin
      @(posedge div_pfd);
      ref_clk = 1'b1;
      #(0.5e12 / LOOP_FREF_HZ);
      ref_clk = 1'b0;
    end
    @(posedge div_pfd);
    train = 1'b1;
    #(step_ps);
    repeat (cycles + 1) begin
      ref_clk = 1'b1;
      #(0.5e12 / LOOP_FREF_HZ);
      ref_clk = 1'b0;
      #(0.5e12 / LOOP_FREF_HZ);
    end
    $finish;
  end

  // EDGES
  always @(posedge ref_clk) if (train) $display("edge ref %.3f", $realtime);
  always @(posedge div_pfd)
    if (train) $display("edge div %.3f", $realtime);
    else $display("edge copy %.3f", $realtime);

endmodule
