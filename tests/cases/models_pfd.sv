`timescale 1ps/1fs

module models_pfd;

  /* verilator lint_off ZERODLY */

  localparam real PERIOD_PS = 12500.0;

  logic ref_clk = 1'b0;
  logic div = 1'b0;
  logic up, dn, late;

  pfd_model pfd (.ref_clk(ref_clk), .div(div), .up(up), .dn(dn), .late(late));

  // EDGES
  // div is skew_ps behind the reference (ahead when negative). With +once the skew is applied
  // in cycle 4 only and the other cycles are aligned.
  real skew_ps = 0.0;
  int  cycles = 8;

  initial begin
    void'($value$plusargs("skew_ps=%f", skew_ps));
    for (int k = 1; k <= cycles; k++) begin
      real skew;
      skew = !$test$plusargs("once") || k == 4 ? skew_ps : 0.0;
      fork
        begin #(k * PERIOD_PS - $realtime) ref_clk = 1'b1; #(PERIOD_PS / 2) ref_clk = 1'b0; end
        begin #(k * PERIOD_PS + skew - $realtime) div = 1'b1; #(PERIOD_PS / 2) div = 1'b0; end
      join
    end
  end

  // PULSES
  realtime up_rose, dn_rose, ref_rose;
  real     up_width, dn_width, up_delay;

  always @(posedge ref_clk) ref_rose = $realtime;
  always @(posedge up) begin up_rose = $realtime; up_delay = up_rose - ref_rose; end
  always @(posedge dn) dn_rose = $realtime;
  always @(negedge up) up_width = $realtime - up_rose;
  always @(negedge dn) dn_width = $realtime - dn_rose;

  // LATE IN THE MIDDLE OF EVERY CYCLE
  initial begin
    for (int k = 1; k <= cycles; k++) begin
      #(k * PERIOD_PS + PERIOD_PS / 2 - $realtime);
      $display("late_%0d = %0d", k, late);
      if (k == 3) begin
        $display("up_width_ps = %0.6f", up_width);
        $display("dn_width_ps = %0.6f", dn_width);
        $display("up_delay_ps = %0.6f", up_delay);
      end
    end
    $finish;
  end

endmodule
