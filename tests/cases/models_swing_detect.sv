`timescale 1ps/1fs

module models_swing_detect;

  /* verilator lint_off ZERODLY */

  import fit_params::*;

  logic en = 1'b0;
  real  swing = 0.0;
  logic ok;

  swing_detect_model detect (.en(en), .swing(swing), .ok(ok));

  localparam real DELAY_PS = SWING_DETECT_DELAY_S * 1.0e12;

  // EDGE RECORD
  realtime rises [$];
  realtime falls [$];

  always @(posedge ok) rises.push_back($realtime);
  always @(negedge ok) falls.push_back($realtime);

  task automatic show_edges(input string name, input realtime from);
    $display("%s_rises = %0d", name, rises.size());
    $display("%s_falls = %0d", name, falls.size());
    if (rises.size() > 0) $display("%s_rise_ps = %0.6f", name, rises[0] - from);
    if (falls.size() > 0) $display("%s_fall_ps = %0.6f", name, falls[0] - from);
    rises.delete();
    falls.delete();
  endtask

  realtime started;

  initial begin
    // ok settles from x at time 0, which is not an edge of the detector.
    #1;
    rises.delete();
    falls.delete();

    // DISABLED
    swing = SWING_DETECT_THRESHOLD_V + 0.2;
    #(10.0 * DELAY_PS);
    show_edges("disabled", 0.0);

    // ENABLE ABOVE THE THRESHOLD
    en = 1'b1;
    started = $realtime;
    #(0.5 * DELAY_PS) $display("ok_before_delay = %0d", ok);
    #(10.0 * DELAY_PS - ($realtime - started));
    show_edges("enable", started);

    // DROP BELOW AND RETURN
    swing = SWING_DETECT_THRESHOLD_V - 1.0e-3;
    started = $realtime;
    #(10.0 * DELAY_PS);
    show_edges("drop", started);

    swing = SWING_DETECT_THRESHOLD_V + 1.0e-3;
    started = $realtime;
    #(10.0 * DELAY_PS);
    show_edges("return", started);

    // JUST BELOW THE THRESHOLD
    // The swing is held 1 mV and then 0.5 mV under the threshold, so ok falls once and does not return.
    swing = SWING_DETECT_THRESHOLD_V - 1.0e-3;
    started = $realtime;
    #(10.0 * DELAY_PS);
    swing = SWING_DETECT_THRESHOLD_V - 0.5e-3;
    #(10.0 * DELAY_PS);
    show_edges("below", started);

    // EXCURSION SHORTER THAN THE DELAY
    swing = SWING_DETECT_THRESHOLD_V + 0.1;
    started = $realtime;
    #(0.25 * DELAY_PS);
    swing = SWING_DETECT_THRESHOLD_V - 0.1;
    #(10.0 * DELAY_PS);
    show_edges("short", started);
    $display("short_width_ps = %0.6f", 0.25 * DELAY_PS);

    // DISABLE AND RE-ENABLE WITHIN THE DELAY
    swing = SWING_DETECT_THRESHOLD_V + 0.1;
    #(10.0 * DELAY_PS);
    rises.delete();
    en = 1'b0;
    started = $realtime;
    #1 $display("ok_disabled = %0d", ok);
    #(0.5 * DELAY_PS - ($realtime - started));
    en = 1'b1;
    #(10.0 * DELAY_PS);
    show_edges("reenable", started);

    // DISABLE WHILE A RISE IS PENDING
    swing = SWING_DETECT_THRESHOLD_V - 0.1;
    #(10.0 * DELAY_PS);
    falls.delete();
    swing = SWING_DETECT_THRESHOLD_V + 0.1;
    started = $realtime;
    #(0.25 * DELAY_PS);
    en = 1'b0;
    #(0.25 * DELAY_PS);
    en = 1'b1;
    #(10.0 * DELAY_PS);
    show_edges("pending", started);

    if ($test$plusargs("en_x")) en = 1'bx;
    #1000;
    en = 1'b0;
    #1000 $display("ok_off = %0d", ok);
    $finish;
  end

endmodule
