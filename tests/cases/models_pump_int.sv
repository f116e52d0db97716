`timescale 1ps/1fs

module models_pump_int;

  import fit_params::*;

  logic       up = 1'b0;
  logic       dn = 1'b0;
  logic [3:0] code = 4'd8;
  logic [1:0] force_tap = 2'b10;
  logic       en = 1'b0;
  real        vlo = 0.3;
  real        vmid = 0.6;
  real        vhi = 0.9;
  real        vi;

  pump_int_model pump (.up(up), .dn(dn), .code(code), .force_tap(force_tap), .en(en),
                       .vlo(vlo), .vmid(vmid), .vhi(vhi), .vi(vi));

  localparam real ENABLE_PS = PUMP_INT_ENABLE_TIME_S * 1.0e12;

  real start;

  task automatic lead(input logic up_first, input real lead_ps, input string name);
    start = vi;
    if (up_first) up = 1'b1;
    else dn = 1'b1;
    #(lead_ps);
    up = 1'b1;
    dn = 1'b1;
    #200;
    up = 1'b0;
    dn = 1'b0;
    #1 $display("%s = %0.12f", name, vi - start);
    #10000;
  endtask

  initial begin
    #1000 en = 1'b1;
    #(ENABLE_PS + 4000000);
    $display("vi_forced_mid_v = %0.9f", vi);

    // FORCED, A PULSE DOES NOT REACH CI
    up = 1'b1;
    #10000 up = 1'b0;
    $display("vi_forced_pulse_v = %0.9f", vi);

    // RELEASED, 10 NS UP AND DOWN
    force_tap = 2'b00;
    #1000;
    if ($test$plusargs("compliance")) begin
      code = 4'd15;
      up = 1'b1;
      #10000000;
      $display("vi_held_v = %0.9f", vi);
      $finish;
    end
    start = vi;
    up = 1'b1;
    #10000 up = 1'b0;
    #1 $display("vi_up_step_v = %0.9f", vi - start);
    #5000 $display("vi_up_hold_v = %0.9f", vi - start);
    start = vi;
    dn = 1'b1;
    #10000 dn = 1'b0;
    #1 $display("vi_dn_step_v = %0.9f", vi - start);

    // ONE EDGE LEADING THE OTHER, 200 PS OF OVERLAP
    lead(1'b1, 30.0, "vi_up_lead_30_v");
    lead(1'b1, 200.0, "vi_up_lead_200_v");
    lead(1'b0, 30.0, "vi_dn_lead_30_v");

    // TAPS
    force_tap = 2'b01;
    #4000000 $display("vi_forced_lo_v = %0.9f", vi);
    force_tap = 2'b11;
    #4000000 $display("vi_forced_hi_v = %0.9f", vi);
    force_tap = 2'b10;
    $display("release_hi_ps = %0.6f", $realtime);
    $display("force_tau_ps = %0.6f", pump.FORCE_TAU_S * 1.0e12);
    #(pump.FORCE_TAU_S * 1.0e12);
    $display("vi_toward_mid_v = %0.9f", vi);
    $display("vi_toward_mid_ps = %0.6f", pump.updated);
    $finish;
  end

endmodule
