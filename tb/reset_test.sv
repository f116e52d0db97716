`timescale 1ns/1ps

module reset_test;

  logic       clk = 1'b0;
  logic       div_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       late = 1'b0;
  logic       vi_low = 1'b0;
  logic       vi_high = 1'b0;
  logic       reg_write = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

  logic [7:0] reg_rdata;
  logic       en_bias, pre, en_pump, trim_up, trim_dn;
  logic       locked, lost_lock, search_fail, trim_fail, busy;
  logic [3:0] band, p, ii_code;
  logic [5:0] ip_code;
  logic [1:0] force_tap;

  always #6.25 clk = ~clk;
  always #3.3 div_clk = ~div_clk;

  pll_control dut (.*);

  // Every output bit but reg_rdata, which is read at each address
  logic [33:0] outputs;
  assign outputs = {en_bias, pre, en_pump, band, p, ip_code, ii_code, trim_up, trim_dn, force_tap,
                    locked, lost_lock, search_fail, trim_fail, busy};

  int unknown_outputs = 0;

  task automatic count_unknown(input string when);
    logic [33:0] sample;
    sample = outputs;
    for (int i = 0; i < $bits(sample); i++)
      if ($isunknown(sample[i])) unknown_outputs++;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #1;
      for (int i = 0; i < 8; i++)
        if ($isunknown(reg_rdata[i])) unknown_outputs++;
    end
    reg_addr = 3'd0;
    $display("%s: %0d unknown output bits so far", when, unknown_outputs);
  endtask

  initial begin
    // IN RESET
    repeat (8) @(posedge clk);
    #2 count_unknown("in reset");

    // AFTER RELEASE
    @(negedge clk) rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #2 count_unknown("after release");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
