`timescale 1ps/1fs

module cold_start;

  `include "pll_bench.svh"

  localparam int  CLOSE_TIMEOUT_CYCLES = 8000;
  localparam int  LOCK_TIMEOUT_CYCLES  = 8000;
  localparam int  HOLD_CYCLES          = 800;   // 10 us in lock before the figures are taken

  int         forced_band = -1;
  bit         reached;
  logic [7:0] value;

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
    // A forced band stops at the close, since the target can be out of its reach.
    if (forced_band < 0) begin
      wait_for_lock(LOCK_TIMEOUT_CYCLES, reached);
      if (!reached)
        $fatal(1, "cold_start: no lock within %0d cycles of closing (band %0d, search fail %b, trim fail %b)",
               LOCK_TIMEOUT_CYCLES, harness.band, harness.search_fail, harness.trim_fail);
      wait_cycles(HOLD_CYCLES);
      if ($realtime - settle_time < 10.0e6)
        $fatal(1, "cold_start: locked is set but the frequency has not stayed within 50 kHz for 10 us");
    end

    // FIGURES
    if (forced_band < 0) $display("lock_time_us = %.3f", microseconds(settle_time - release_time));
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
