`timescale 1ps/1fs

module models_lo_buffer;

  logic inp = 1'b0;
  logic lo_p, lo_n, clk_div;

  lo_buffer_model buffer (.inp(inp), .lo_p(lo_p), .lo_n(lo_n), .clk_div(clk_div));

  realtime inp_rise, inp_fall, clk_div_rise, lo_p_rise;
  int      complement_errors = 0;

  always #208.333 inp = ~inp;

  always @(posedge inp) inp_rise = $realtime;
  always @(negedge inp) inp_fall = $realtime;
  always @(posedge clk_div) clk_div_rise = $realtime;
  always @(posedge lo_p) lo_p_rise = $realtime;

  always @(lo_p, lo_n, clk_div) #1 if (lo_p === lo_n || clk_div !== lo_n) complement_errors++;

  initial begin
    #10000;
    @(posedge clk_div);
    #100;
    $display("clk_div_delay_ps = %0.6f", clk_div_rise - inp_fall);
    $display("lo_p_delay_ps = %0.6f", lo_p_rise - inp_rise);
    $display("complement_errors = %0d", complement_errors);
    $finish;
  end

endmodule
