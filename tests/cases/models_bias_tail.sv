`timescale 1ps/1fs

module models_bias_tail;

  /* verilator lint_off ZERODLY */

  import fit_params::*;

  logic       en = 1'b0;
  logic       pre = 1'b0;
  logic [1:0] tail = 2'd3;
  logic       tail_bypass = 1'b0;
  real        vlo, vmid, vhi, vref, vgate, tail_ratio;

  bias_model bias (.en(en), .pre(pre), .tail(tail), .tail_bypass(tail_bypass), .vlo(vlo), .vmid(vmid), .vhi(vhi),
                   .vref(vref), .vgate(vgate), .tail_ratio(tail_ratio));

  localparam real FAST_PS = BIAS_TAIL_FAST_TAU_S * 1.0e12;
  localparam real SLOW_PS = BIAS_TAIL_SLOW_TAU_S * 1.0e12;

  // 63% POINT
  // The first update at or past 1 - 1/e of the step, printed with the value it holds.
  task automatic crossing(input string name, input real from, input real to, input realtime started);
    real level;
    level = from + (1.0 - $exp(-1.0)) * (to - from);
    wait (to > from ? tail_ratio >= level : tail_ratio <= level);
    $display("%s_ps = %0.6f", name, $realtime - started);
    $display("%s_ratio = %0.9f", name, tail_ratio);
  endtask

  realtime started;

  initial begin
    // DISABLED
    #1000;
    $display("ratio_disabled = %0.9f", tail_ratio);

    // START WITH PRECHARGE
    tail = 2'd0;
    pre = 1'b1;
    en = 1'b1;
    started = $realtime;
    crossing("enable_63", 0.0, BIAS_TAIL_RATIO[0], started);
    #(50.0 * FAST_PS);
    $display("ratio_code_0 = %0.9f", tail_ratio);
    pre = 1'b0;

    // CODES WITH THE BYPASS
    tail_bypass = 1'b1;
    for (int code = 1; code < 4; code++) begin
      tail = 2'(code);
      #(50.0 * FAST_PS);
      $display("ratio_code_%0d = %0.9f", code, tail_ratio);
    end
    tail = 2'd0;
    #(50.0 * FAST_PS);

    // STEP WITH THE BYPASS
    tail = 2'd3;
    started = $realtime;
    crossing("fast_63", BIAS_TAIL_RATIO[0], BIAS_TAIL_RATIO[3], started);
    #(50.0 * FAST_PS);

    // STEP WITHOUT THE BYPASS
    // The bypass opens at the same instant as the code step.
    tail_bypass = 1'b0;
    tail = 2'd0;
    started = $realtime;
    #(FAST_PS);
    $display("slow_at_fast_tau = %0.9f", tail_ratio);
    crossing("slow_63", BIAS_TAIL_RATIO[3], BIAS_TAIL_RATIO[0], started);
    #(20.0 * SLOW_PS - ($realtime - started));
    $display("ratio_slow_settled = %0.9f", tail_ratio);

    tail = 2'd2;
    started = $realtime;
    crossing("slow_rise_63", BIAS_TAIL_RATIO[0], BIAS_TAIL_RATIO[2], started);
    #(20.0 * SLOW_PS - ($realtime - started));
    $display("ratio_code_2_filtered = %0.9f", tail_ratio);

    // MISUSE
    // An unknown code holds the target it had.
    if ($test$plusargs("tail_x")) tail = 2'bx;
    if ($test$plusargs("bypass_x")) tail_bypass = 1'bx;
    #(20.0 * SLOW_PS);
    $display("ratio_held = %0.9f", tail_ratio);

    // DISABLE
    en = 1'b0;
    #1000 $display("ratio_off = %0.9f", tail_ratio);
    $finish;
  end

endmodule
