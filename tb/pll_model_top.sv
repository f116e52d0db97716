`timescale 1ps/1fs

module pll_model_top (
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata
);

  // TEST HOOKS
  // vi_pin holds the VCO's and the window's vi at vi_pin_v, as a railed integrator would.
  // The proportional gain is scaled through the VCO model's own kvp_scale.
  real  fref_hz     = 80.0e6;
  real  kvp_scale;
  logic vi_pin      = 1'b0;
  real  vi_pin_v    = 0.6;
  logic late_inject = 1'b0;
  logic div_hide    = 1'b0;   // hides divider edges from the controller alone

  initial begin
    void'($value$plusargs("fref_hz=%f", fref_hz));
    if ($value$plusargs("kvp_scale=%f", kvp_scale)) vco.kvp_scale = kvp_scale;
    if ($value$plusargs("vi_pin=%f", vi_pin_v)) vi_pin = 1'b1;
  end

  // REFERENCE
  logic ref_clk = 1'b0;

  // The half period follows fref_hz, which a bench may move during a run.
  /* verilator lint_off ZERODLY */
  always #(0.5e12 / fref_hz) ref_clk = ~ref_clk;
  /* verilator lint_on ZERODLY */

  // CONTROLLER
  logic       en_bias, pre, en_pump, trim_up, trim_dn;
  logic       locked, lost_lock, search_fail, trim_fail, busy;
  logic [3:0] band, p, ii_code;
  logic [5:0] ip_code;
  logic [1:0] force_tap;
  logic       div, late, vi_low, vi_high;

  pll_control control (
    .clk       (ref_clk),
    .rst_n     (rst_n),
    .div_clk   (div && !div_hide),
    .late      (late || late_inject),
    .vi_low    (vi_low),
    .vi_high   (vi_high),
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .en_bias   (en_bias),
    .pre       (pre),
    .en_pump   (en_pump),
    .band      (band),
    .p         (p),
    .ip_code   (ip_code),
    .ii_code   (ii_code),
    .trim_up   (trim_up),
    .trim_dn   (trim_dn),
    .force_tap (force_tap),
    .locked    (locked),
    .lost_lock (lost_lock),
    .search_fail (search_fail),
    .trim_fail (trim_fail),
    .busy      (busy)
  );

  // BIAS
  // The controller has no amplitude step yet, so the tail code is held at 0 with the filter in.
  real vlo, vmid, vhi, vref, vgate, tail_ratio;

  bias_model bias (
    .en          (en_bias),
    .pre         (pre),
    .tail        (2'd0),
    .tail_bypass (1'b0),
    .vlo         (vlo),
    .vmid        (vmid),
    .vhi         (vhi),
    .vref        (vref),
    .vgate       (vgate),
    .tail_ratio  (tail_ratio)
  );

  // OSCILLATOR AND DIVIDER
  real  vp, vi, vi_vco, swing;
  logic outp, lo_p, lo_n, clk_div, swing_ok;

  assign vi_vco = vi_pin ? vi_pin_v : vi;

  vco_model vco (
    .en         (en_bias),
    .band       (band),
    .vp         (vp),
    .vi         (vi_vco),
    .tail_ratio (tail_ratio),
    .outp       (outp),
    .swing      (swing)
  );

  // swing_ok is not read by the controller yet.
  swing_detect_model swing_detect (
    .en    (en_bias),
    .swing (swing),
    .ok    (swing_ok)
  );

  lo_buffer_model lo_buffer (
    .inp     (outp),
    .lo_p    (lo_p),
    .lo_n    (lo_n),
    .clk_div (clk_div)
  );

  mmd_model mmd (
    .clk (clk_div),
    .p   (p),
    .out (div)
  );

  // PHASE DETECTOR AND PUMPS
  logic up, dn;

  pfd_model pfd (
    .ref_clk (ref_clk),
    .div     (div),
    .up      (up),
    .dn      (dn),
    .late    (late)
  );

  pump_prop_model pump_prop (
    .up      (up),
    .dn      (dn),
    .code    (ip_code),
    .trim_up (trim_up),
    .trim_dn (trim_dn),
    .en      (en_pump),
    .vref    (vref),
    .vp      (vp)
  );

  pump_int_model pump_int (
    .up        (up),
    .dn        (dn),
    .code      (ii_code),
    .force_tap (force_tap),
    .en        (en_pump),
    .vlo       (vlo),
    .vmid      (vmid),
    .vhi       (vhi),
    .vi        (vi)
  );

  vi_window_model vi_window (
    .en   (en_bias),
    .vi   (vi_vco),
    .vlo  (vlo),
    .vhi  (vhi),
    .low  (vi_low),
    .high (vi_high)
  );

  // FREQUENCY PER REFERENCE CYCLE
  // The VCO's mean frequency between its last rising edges before two reference edges.
  longint vco_edges = 0;
  realtime vco_last = 0;
  longint edges_at_ref = 0;
  realtime last_at_ref = 0;
  real    vco_freq_hz = 0.0;

  always @(posedge outp) begin
    vco_edges++;
    vco_last = $realtime;
  end

  always @(posedge ref_clk) begin
    if (vco_last > last_at_ref && edges_at_ref > 0)
      vco_freq_hz = (vco_edges - edges_at_ref) / ((vco_last - last_at_ref) * 1.0e-12);
    else
      vco_freq_hz = 0.0;
    edges_at_ref = vco_edges;
    last_at_ref  = vco_last;
  end

endmodule
