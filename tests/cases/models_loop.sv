`timescale 1ps/1fs

module models_loop;

  logic       ref_clk = 1'b0;
  logic       en = 1'b0;
  logic       pre = 1'b1;
  logic       en_pump = 1'b0;
  logic [3:0] band = 4'd10;
  logic [3:0] p = 4'd14;
  logic [5:0] ip_code = 6'd24;
  logic [3:0] ii_code = 4'd5;
  logic [1:0] force_tap = 2'b10;
  real        vlo, vmid, vhi, vref, vgate, tail_ratio, vp, vi, swing;
  logic       outp, lo_p, lo_n, clk_div, div, up, dn, late, low, high, swing_ok;

  always #6250 ref_clk = ~ref_clk;

  // MODEL CHAIN
  bias_model bias (.en(en), .pre(pre), .tail(2'd0), .tail_bypass(1'b0), .vlo(vlo), .vmid(vmid), .vhi(vhi),
                   .vref(vref), .vgate(vgate), .tail_ratio(tail_ratio));

  vco_model vco (.en(en), .band(band), .vp(vp), .vi(vi), .tail_ratio(tail_ratio), .outp(outp), .swing(swing));

  swing_detect_model swing_detect (.en(en), .swing(swing), .ok(swing_ok));

  lo_buffer_model buffer (.inp(outp), .lo_p(lo_p), .lo_n(lo_n), .clk_div(clk_div));

  mmd_model mmd (.clk(clk_div), .p(p), .out(div));

  pfd_model pfd (.ref_clk(ref_clk), .div(div), .up(up), .dn(dn), .late(late));

  pump_prop_model pump_prop (.up(up), .dn(dn), .code(ip_code), .trim_up(1'b0), .trim_dn(1'b0), .en(en_pump),
                             .vref(vref), .vp(vp));

  pump_int_model pump_int (.up(up), .dn(dn), .code(ii_code), .force_tap(force_tap), .en(en_pump),
                           .vlo(vlo), .vmid(vmid), .vhi(vhi), .vi(vi));

  vi_window_model window (.en(en), .vi(vi), .vlo(vlo), .vhi(vhi), .low(low), .high(high));

  // MEAN FREQUENCY OVER THE LAST MICROSECOND
  longint  edges = 0;
  realtime first_edge, last_edge;
  logic    counting = 1'b0;
  int      late_cycles = 0;

  always @(posedge outp)
    if (counting) begin
      if (edges == 0) first_edge = $realtime;
      last_edge = $realtime;
      edges++;
    end

  always @(posedge ref_clk) if (counting && late) late_cycles++;

  int value;

  initial begin
    if ($value$plusargs("p=%d", value)) p = 4'(value);
    #1000;
    en = 1'b1;
    en_pump = 1'b1;
    #1500000 pre = 1'b0;
    force_tap = 2'b00;
    #8000000 counting = 1'b1;
    #1000000;
    $display("mean_freq_hz = %0.3f", (edges - 1) / ((last_edge - first_edge) * 1.0e-12));
    $display("vi_v = %0.6f", vi);
    $display("late_cycles = %0d", late_cycles);
    $display("window = %0d", {low, high});
    $display("swing_v = %0.9f", swing);
    $display("swing_ok = %0d", swing_ok);
    $finish;
  end

endmodule
