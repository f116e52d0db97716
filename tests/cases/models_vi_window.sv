`timescale 1ps/1fs

module models_vi_window;

  logic en = 1'b0;
  real  vi = 0.2;
  real  vlo = 0.3;
  real  vhi = 0.9;
  logic low, high;

  vi_window_model window (.en(en), .vi(vi), .vlo(vlo), .vhi(vhi), .low(low), .high(high));

  // SWITCHING POINTS
  // vi is swept up and then down in 0.1 mV steps, and the level at every change is printed.
  always @(low)
    if (en) begin
      if (low) $display("low_set_v = %0.6f", vi);
      else $display("low_clear_v = %0.6f", vi);
    end

  always @(high)
    if (en) begin
      if (high) $display("high_set_v = %0.6f", vi);
      else $display("high_clear_v = %0.6f", vi);
    end

  real level;

  initial begin
    if ($value$plusargs("vlo=%f", level)) vlo = level;
    if ($value$plusargs("vhi=%f", level)) vhi = level;

    // DISABLED
    #1000;
    $display("low_initial = %0d", low);
    $display("high_initial = %0d", high);
    vi = 0.1;
    #1000 $display("low_disabled = %0d", low);
    vi = 1.1;
    #1000 $display("high_disabled = %0d", high);

    if ($test$plusargs("no_taps")) begin
      vlo = 0.0;
      vhi = 0.0;
    end

    vi = 0.2;
    en = 1'b1;
    #2000;
    for (int k = 0; k <= 8000; k++) begin
      vi = 0.2 + 1.0e-4 * k;
      #100;
    end
    for (int k = 8000; k >= 0; k--) begin
      vi = 0.2 + 1.0e-4 * k;
      #100;
    end
    $finish;
  end

endmodule
