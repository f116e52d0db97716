`timescale 1ps/1fs

module models_mmd;

  logic       clk = 1'b0;
  logic [3:0] p = 4'd14;
  logic       out;

  mmd_model mmd (.clk(clk), .p(p), .out(out));

  always #208.333 clk = ~clk;

  // COUNT BETWEEN OUTPUT EDGES
  int      clocks = 0;
  int      ratios [$];
  realtime clock_rise;
  realtime delays [$];

  always @(posedge clk) begin
    clocks++;
    clock_rise = $realtime;
  end

  always @(posedge out) begin
    ratios.push_back(clocks);
    delays.push_back($realtime - clock_rise);
    clocks = 0;
  end

  int value, low, high;

  initial begin
    if ($value$plusargs("p=%d", value)) p = 4'(value);
    if ($test$plusargs("p_x")) p = 4'bx;

    #60000;
    $display("ratio_first = %0d", ratios[2]);
    $display("ratio_last = %0d", ratios[ratios.size() - 1]);
    low = ratios[2];
    high = ratios[2];
    for (int k = 2; k < ratios.size(); k++) begin
      if (ratios[k] < low) low = ratios[k];
      if (ratios[k] > high) high = ratios[k];
    end
    $display("ratio_min = %0d", low);
    $display("ratio_max = %0d", high);
    $display("delay_ps = %0.6f", delays[delays.size() - 1]);

    // p changed well away from the output edge takes effect from the next output edge.
    if ($value$plusargs("p_next=%d", value)) begin
      @(posedge out);
      #(5 * 416.666);
      ratios.delete();
      p = 4'(value);
      repeat (3) @(posedge out);
      #100;
      $display("ratio_after_change_0 = %0d", ratios[0]);
      $display("ratio_after_change_1 = %0d", ratios[1]);
      $display("ratio_after_change_2 = %0d", ratios[2]);
    end
    $finish;
  end

endmodule
