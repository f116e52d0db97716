`timescale 1ps/1fs

module models_pump_prop;

  import fit_params::*;

  logic       up = 1'b0;
  logic       dn = 1'b0;
  logic [5:0] code = 6'd24;
  logic       trim_up = 1'b0;
  logic       trim_dn = 1'b0;
  logic       en = 1'b0;
  real        vref = 0.6;
  real        vp;

  pump_prop_model pump (.up(up), .dn(dn), .code(code), .trim_up(trim_up), .trim_dn(trim_dn), .en(en),
                        .vref(vref), .vp(vp));

  localparam real ENABLE_PS = PUMP_PROP_ENABLE_TIME_S * 1.0e12;

  // The model updates vp at its own ticks, so every value is printed with the time it holds for.
  task automatic show(input string name);
    $display("vp_%s_v = %0.9f", name, vp);
    $display("vp_%s_ps = %0.6f", name, pump.updated);
  endtask

  initial begin
    // ENABLE RECOVERY
    #1000 en = 1'b1;
    #(0.5 * ENABLE_PS);
    up = 1'b1;
    #1000 up = 1'b0;
    $display("vp_recovering_v = %0.9f", vp);

    #(0.5 * ENABLE_PS + 100000);

    if ($test$plusargs("compliance")) begin
      code = 6'd63;
      up = 1'b1;
      #2000000;
      $display("vp_held_v = %0.9f", vp);
      $finish;
    end
    if ($test$plusargs("both")) begin
      up = 1'b1;
      dn = 1'b1;
      #1000;
      up = 1'b0;
      dn = 1'b0;
      #1000 $finish;
    end
    if ($test$plusargs("code_x")) begin
      code = 6'bx;
      #1000 $finish;
    end
    if ($test$plusargs("lead_up") || $test$plusargs("lead_dn")) begin
      if ($test$plusargs("lead_up")) up = 1'b1;
      else dn = 1'b1;
      #30;
      up = 1'b1;
      dn = 1'b1;
      #0.001 $display("vp_lead_v = %0.12f", vp);
      #200;
      up = 1'b0;
      dn = 1'b0;
      #1000 $finish;
    end
    if ($test$plusargs("trim_both")) begin
      trim_up = 1'b1;
      trim_dn = 1'b1;
      #1000 $finish;
    end

    // UP AND DOWN PULSES OF 1 NS
    $display("vp_start_v = %0.9f", vp);
    up = 1'b1;
    $display("up_rise_ps = %0.6f", $realtime);
    #1000 up = 1'b0;
    #1 show("up_end");
    #5000 show("up_later");
    #200000 $display("vp_rest_v = %0.9f", vp);
    dn = 1'b1;
    $display("dn_rise_ps = %0.6f", $realtime);
    #1000 dn = 1'b0;
    #1 show("dn_end");
    #200000;

    // TRIM UNITS
    trim_up = 1'b1;
    #500000 $display("vp_trim_up_v = %0.9f", vp);
    trim_up = 1'b0;
    trim_dn = 1'b1;
    #500000 $display("vp_trim_dn_v = %0.9f", vp);
    trim_dn = 1'b0;

    // DISABLED
    #200000;
    en = 1'b0;
    up = 1'b1;
    #10000 $display("vp_disabled_v = %0.9f", vp);
    $finish;
  end

endmodule
