`timescale 1ps/1fs

module models_bias;

  /* verilator lint_off ZERODLY */

  import fit_params::*;

  logic en = 1'b0;
  logic pre = 1'b0;
  real  vlo, vmid, vhi, vref, vgate, tail_ratio;

  bias_model bias (.en(en), .pre(pre), .tail(2'd0), .tail_bypass(1'b0), .vlo(vlo), .vmid(vmid), .vhi(vhi),
                   .vref(vref), .vgate(vgate), .tail_ratio(tail_ratio));

  localparam real SETTLE_PS = BIAS_VREF_SETTLE_S * 1.0e12;

  realtime enabled;

  // The model updates vref at its own ticks, so every value is printed with the time it holds for.
  task automatic show(input string name);
    $display("vref_%s_v = %0.9f", name, vref);
    $display("vref_%s_ps = %0.6f", name, bias.updated - enabled);
  endtask

  initial begin
    #1000;
    $display("vref_disabled_v = %0.9f", vref);
    $display("vmid_disabled_v = %0.9f", vmid);

    // The precharge is held for twice the settling time, as the controller holds it.
    if ($test$plusargs("pre")) pre = 1'b1;
    en = 1'b1;
    enabled = $realtime;
    #10000;
    $display("vlo_v = %0.9f", vlo);
    $display("vmid_v = %0.9f", vmid);
    $display("vhi_v = %0.9f", vhi);
    $display("vgate_v = %0.9f", vgate);

    #(0.5 * SETTLE_PS - ($realtime - enabled));
    show("half_settle");
    #(SETTLE_PS - ($realtime - enabled));
    show("settle");
    #(2.0 * SETTLE_PS - ($realtime - enabled));
    pre = 1'b0;
    #(40.0e6 - ($realtime - enabled));
    show("40us");

    en = 1'b0;
    #1000 $display("vref_off_v = %0.9f", vref);
    $finish;
  end

endmodule
