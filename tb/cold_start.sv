`timescale 1ps/1fs

module cold_start;

  `include "pll_bench.svh"

  localparam int  CLOSE_TIMEOUT_CYCLES = 8000;
  localparam int  LOCK_TIMEOUT_CYCLES  = 8000;
  localparam int  HOLD_CYCLES          = 800;   // 10 us in lock before the figures are taken
  localparam int  RAIL_CYCLES          = 64;    // 0.8 us, inside the integrating pump's 1 us report
  localparam real RAIL_V               = 0.01;  // as near its compliance limit as that report counts

  import fit_params::*;

  int         forced_band = -1;
  bit         reached;
  bit         settled;
  bit         railed;
  logic [7:0] value;

  // LOCK WATCH
  // An integrator held at its rail means a target out of the band's reach, so the watch stops
  // there before the pump model reports the excursion as an error.
  task automatic watch_lock(output bit locked_seen, output bit rail_seen);
    int at_rail = 0;
    locked_seen = 1'b0;
    rail_seen = 1'b0;
    for (int cycle = 0; cycle < LOCK_TIMEOUT_CYCLES && !locked_seen && !rail_seen; cycle++) begin
      @(posedge harness.ref_clk);
      locked_seen = harness.locked;
      if (harness.vi <= PUMP_INT_COMPLIANCE_LOW_V + RAIL_V || harness.vi >= PUMP_INT_COMPLIANCE_HIGH_V - RAIL_V)
        at_rail++;
      else
        at_rail = 0;
      rail_seen = at_rail >= RAIL_CYCLES;
    end
  endtask

  initial begin
    void'($value$plusargs("n=%d", target_n));
    void'($value$plusargs("band=%d", forced_band));
    if (target_n < 16 || target_n > 31) $fatal(1, "cold_start: +n=%0d is outside 16 to 31", target_n);
    if (forced_band > 15) $fatal(1, "cold_start: +band=%0d is outside 0 to 15", forced_band);

    // COLD START
    apply_reset(20);
    write_register(ADDR_N, 8'(target_n));
    if (forced_band >= 0) begin
      write_register(ADDR_BAND, 8'(forced_band));
      write_register(ADDR_CONTROL, 8'h02);
    end

    wait_for_track(CLOSE_TIMEOUT_CYCLES, reached);
    if (!reached) $fatal(1, "cold_start: the sequencer did not close the loop within %0d cycles", CLOSE_TIMEOUT_CYCLES);

    // LOCK
    // A forced band stops at the close, since the target can be out of its reach. A failed search
    // stops there too, because the controller never reports lock after it, and the integrator
    // would only run on to its rail. A run without lock ends with its figures and exits 0, so
    // that the bench judges what the controller found.
    reached = 1'b0;
    settled = 1'b0;
    railed = 1'b0;
    wait_cycles(2);
    if (forced_band < 0 && !harness.search_fail) begin
      watch_lock(reached, railed);
      if (reached) begin
        wait_cycles(HOLD_CYCLES);
        settled = harness.locked && $realtime - settle_time >= 10.0e6;
      end
    end

    // FIGURES
    if (forced_band < 0) begin
      $display("locked = %0d", reached);
      $display("settled = %0d", settled);
      $display("railed = %0d", railed);
      if (settled) $display("lock_time_us = %.3f", microseconds(settle_time - release_time));
      $display("watch_us = %.3f", microseconds($realtime - release_time));
      $display("vi_v = %.4f", harness.vi_vco);
    end
    read_register(ADDR_BAND, value);
    $display("band = %0d", value);
    read_register(ADDR_IP_CODE, value);
    $display("ip_code = %0d", value);
    read_register(ADDR_TRIM_DIFF, value);
    $display("trim_diff = %0d", value);
    read_register(ADDR_STATUS, value);
    $display("search_fail = %0d", value[2]);
    $display("trim_fail = %0d", value[3]);
    $finish;
  end

endmodule
