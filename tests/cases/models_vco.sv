`timescale 1ps/1fs

module models_vco;

  logic       en = 1'b0;
  logic [3:0] band = 4'd7;
  real        vp = 0.6;
  real        vi = 0.6;
  real        tail_ratio = 1.0;
  logic       outp;
  real        swing;

  vco_model vco (.en(en), .band(band), .vp(vp), .vi(vi), .tail_ratio(tail_ratio), .outp(outp), .swing(swing));

  // EDGE RECORD
  realtime edges [$];

  always @(posedge outp) edges.push_back($realtime);

  // CASES
  int  value;
  real level;
  real enabled;

  initial begin
    if ($value$plusargs("band=%d", value)) band = 4'(value);
    if ($value$plusargs("vp=%f", level)) vp = level;
    if ($value$plusargs("vi=%f", level)) vi = level;
    if ($value$plusargs("kvp_scale=%f", level)) vco.kvp_scale = level;
    if ($value$plusargs("tail_ratio=%f", level)) tail_ratio = level;

    #1000;
    if ($test$plusargs("band_x")) band = 4'bx;
    $display("edges_disabled = %0d", edges.size());
    $display("swing_disabled_v = %0.9f", swing);

    en = 1'b1;
    enabled = $realtime;
    #200000;
    $display("first_edge_ps = %0.6f", edges[0] - enabled);
    $display("period_ps = %0.9f", (edges[edges.size() - 1] - edges[100]) / (edges.size() - 101));
    $display("freq_hz = %0.3f", vco.freq_hz);
    $display("swing_v = %0.9f", swing);

    // The swing follows a step of the tail current at once.
    tail_ratio = 1.5 * tail_ratio;
    #1 $display("swing_stepped_v = %0.9f", swing);
    tail_ratio = tail_ratio / 1.5;

    // A step of vp that does not fall on an edge, then the count over a window across it.
    if ($test$plusargs("step")) begin
      edges.delete();
      #(123.456);
      level = $realtime;
      vp = fit_params::VCO_VP_V[3];
      #100000;
      $display("step_start_ps = %0.6f", level);
      $display("step_edges = %0d", edges.size());
      $display("step_last_edge_ps = %0.6f", edges[edges.size() - 1]);
      $display("step_period_ps = %0.9f", (edges[edges.size() - 1] - edges[100]) / (edges.size() - 101));
    end

    if ($test$plusargs("long")) #1500000;

    en = 1'b0;
    edges.delete();
    #10000;
    $display("edges_after_disable = %0d", edges.size());
    $display("swing_after_disable_v = %0.9f", swing);
    $finish;
  end

endmodule
