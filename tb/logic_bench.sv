`timescale 1ps/1fs

module logic_bench;

  import fit_params::*;

  `include "pll_bench.svh"

  localparam int  CLOSE_TIMEOUT_CYCLES = 8000;
  localparam int  LOCK_TIMEOUT_CYCLES  = 8000;
  localparam int  WATCHDOG_CYCLES      = 400000;
  localparam real LOCK_TIME_LIMIT_US   = 80.0;
  localparam real COUNT_HZ             = 2.5e6;   // one search count

  string      only_case = "";
  string      case_name;
  bit         case_failed;
  int         failures = 0;
  int         cases = 0;
  bit         reached;
  logic [7:0] value;

  // CASE BOOKKEEPING
  function automatic bit selected(input string name);
    return only_case == "" || only_case == name;
  endfunction

  task automatic begin_case(input string name);
    case_name   = name;
    case_failed = 1'b0;
    cases++;
    harness.fref_hz       = 80.0e6;
    harness.vco.kvp_scale = 1.0;
    harness.vi_pin        = 1'b0;
    harness.late_inject   = 1'b0;
    harness.div_hide      = 1'b0;
    $display("case %s", name);
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      case_failed = 1'b1;
      $display("  check failed: %s", what);
    end
  endtask

  task automatic end_case();
    if (case_failed) failures++;
    $display("case %s: %s", case_name, case_failed ? "FAIL" : "pass");
  endtask

  // FIT FIGURES
  function automatic real band_hz(input int b);
    return VCO_F_VI_HZ[b][3];
  endfunction

  function automatic real abs_real(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // The search must leave the target within half a band step plus one count of the band at vmid.
  function automatic bit band_near(input int b, input real target_hz);
    real step;
    step = b == 0 ? band_hz(0) - band_hz(1) : band_hz(b - 1) - band_hz(b);
    if (b < 15 && band_hz(b) - band_hz(b + 1) > step) step = band_hz(b) - band_hz(b + 1);
    return abs_real(band_hz(b) - target_hz) <= 0.5 * step + COUNT_HZ;
  endfunction

  // Ip code that gives Kvp Ip R = 2 pi 2 MHz N from the fitted slope and charge gain.
  function automatic real ideal_code(input int b, input int n, input real scale);
    return 2.0 * 3.14159265358979 * 2.0e6 * n
         / (scale * VCO_KVP_HZ_PER_V[b] * 0.5 * (PUMP_PROP_UNIT_UP_A + PUMP_PROP_UNIT_DN_A) * PUMP_PROP_CHARGE_GAIN
            * PUMP_PROP_R_OHM);
  endfunction

  // STEPS
  task automatic start(input int n, input int forced);
    target_n = n;
    apply_reset(20);
    write_register(ADDR_N, 8'(n));
    if (forced >= 0) begin
      write_register(ADDR_BAND, 8'(forced));
      write_register(ADDR_CONTROL, 8'h02);
    end
  endtask

  // Close and lock, then hold 10 us, and check band, trim and frequency.
  task automatic expect_lock(input real scale);
    int  b;
    real ideal;
    wait_for_track(CLOSE_TIMEOUT_CYCLES, reached);
    check(reached, "the sequencer closes the loop");
    if (!reached) return;
    wait_for_lock(LOCK_TIMEOUT_CYCLES, reached);
    check(reached, "lock is reported");
    if (!reached) return;
    wait_cycles(800);
    b = int'(harness.band);
    ideal = ideal_code(b, target_n, scale);
    $display("  band %0d, ip_code %0d (ideal %.1f), trim_diff %0d, lock_time %.2f us",
             b, harness.ip_code, ideal, harness.control.trim_diff_reg, microseconds(settle_time - release_time));
    check(harness.locked, "lock holds for 10 us");
    check(!harness.search_fail && !harness.trim_fail, "no search or trim failure");
    check(band_near(b, target_n * harness.fref_hz), $sformatf("band %0d within half a step of the target", b));
    check(abs_real(harness.ip_code - ideal) <= 0.1 * ideal + 1.0, "Ip code within 10% of the ideal");
    check($realtime - settle_time >= 10.0e6, "frequency within 50 kHz of N fref for the last 10 us");
  endtask

  // Cycles with locked and with late over a span
  task automatic watch_lock(input int cycles, output int locked_cycles, output int late_cycles);
    locked_cycles = 0;
    late_cycles   = 0;
    repeat (cycles) begin
      @(posedge harness.ref_clk);
      if (harness.locked) locked_cycles++;
      if (harness.late)   late_cycles++;
    end
  endtask

  // CASES
  task automatic case_cold_start(input int n);
    begin_case($sformatf("cold_start_n%0d", n));
    start(n, -1);
    expect_lock(1.0);
    check(microseconds(settle_time - release_time) <= LOCK_TIME_LIMIT_US, "lock time within 80 us");
    end_case();
  endtask

  // N = 27 asks for 2.16 GHz, below the lowest band.
  task automatic case_unreachable();
    int locked_cycles, late_cycles;
    begin_case("unreachable_target");
    start(27, -1);
    wait_for_track(CLOSE_TIMEOUT_CYCLES, reached);
    check(reached, "the sequencer closes the loop");
    check(harness.locked === 1'b0, "no lock before closing");
    watch_lock(4000, locked_cycles, late_cycles);
    check(harness.search_fail, "search failure flagged");
    check(harness.band == 4'd15, "lowest band kept");
    check(locked_cycles == 0, $sformatf("lock never claimed (%0d cycles)", locked_cycles));
    end_case();
  endtask

  // Target a fraction of a band step above band 10, at N = 30, by moving the reference.
  task automatic case_near_step(input string name, input real fraction);
    real target;
    int  expected;
    begin_case(name);
    target = band_hz(10) + fraction * (band_hz(9) - band_hz(10));
    expected = fraction > 0.5 ? 9 : 10;
    harness.fref_hz = target / 30.0;
    start(30, -1);
    expect_lock(1.0);
    check(harness.band == 4'(expected), $sformatf("band %0d chosen, %0d expected", harness.band, expected));
    end_case();
  endtask

  task automatic case_trim(input string name, input real scale, input int n);
    begin_case(name);
    harness.vco.kvp_scale = scale;
    start(n, -1);
    expect_lock(scale);
    end_case();
  endtask

  task automatic case_trim_clamp(input string name, input real scale);
    begin_case(name);
    harness.vco.kvp_scale = scale;
    start(30, -1);
    wait_for_track(CLOSE_TIMEOUT_CYCLES, reached);
    check(reached, "the sequencer closes the loop");
    wait_cycles(4);
    check(harness.trim_fail, "trim failure flagged");
    check(harness.ip_code == 6'd63, $sformatf("Ip code clamped to 63 (%0d)", harness.ip_code));
    $display("  ideal code %.1f, trim_diff %0d", ideal_code(int'(harness.band), 30, scale), harness.control.trim_diff_reg);
    end_case();
  endtask

  // vi held 15 mV below the window with the target 1 MHz above the VCO there. The loop holds the
  // offset through vp alone, so late stays clear, and only the window can refuse lock.
  task automatic case_pinned_offset();
    real pinned_hz;
    int  locked_cycles, late_cycles;
    begin_case("vi_pinned_1mhz_off");
    harness.vi_pin   = 1'b1;
    harness.vi_pin_v = VI_WINDOW_LOW_V - 0.015;
    start(30, 10);

    // Measure the VCO at the pin with the codes at 0, late in start-up, then move the reference.
    wait (harness.control.state == 4'd1 && harness.control.timer == 11'd120);
    pinned_hz = 0.0;
    repeat (32) begin
      @(posedge harness.ref_clk);
      pinned_hz += harness.vco_freq_hz / 32.0;
    end
    harness.fref_hz = (pinned_hz + 1.0e6) / 30.0;
    $display("  VCO at the pin %.3f MHz, reference %.4f MHz", pinned_hz * 1.0e-6, harness.fref_hz * 1.0e-6);

    wait_for_track(CLOSE_TIMEOUT_CYCLES, reached);
    check(reached, "the sequencer closes the loop");
    watch_lock(7200, locked_cycles, late_cycles);
    check(locked_cycles == 0, $sformatf("lock never claimed (%0d cycles)", locked_cycles));
    watch_lock(800, locked_cycles, late_cycles);
    check(locked_cycles == 0, $sformatf("lock never claimed (%0d cycles)", locked_cycles));
    check(late_cycles == 0, $sformatf("late clear over the last 10 us (%0d cycles)", late_cycles));
    check($realtime - settle_time >= 10.0e6, "VCO held within 50 kHz of N fref by vp alone");

    // From lock at vmid, rail vi and step the target to 1 MHz above the railed VCO.
    harness.vi_pin  = 1'b0;
    harness.fref_hz = band_hz(10) / 30.0;
    start(30, 10);
    expect_lock(1.0);
    harness.vi_pin   = 1'b1;
    harness.fref_hz  = (pinned_hz + 1.0e6) / 30.0;
    reached = 1'b0;
    for (int cycle = 0; cycle < 5120 && !reached; cycle++) begin
      @(posedge harness.ref_clk);
      reached = harness.lost_lock && !harness.locked;
      if (reached) $display("  lost lock %0d cycles after the rail", cycle + 1);
    end
    check(reached, "lost lock within 64 us of the rail");
    watch_lock(4000, locked_cycles, late_cycles);
    check(locked_cycles == 0, $sformatf("no lock again while railed (%0d cycles)", locked_cycles));
    end_case();
  endtask

  task automatic case_late_loss();
    int locked_cycles, late_cycles;
    begin_case("loss_after_four_late");
    start(30, -1);
    expect_lock(1.0);

    // Three late cycles are tolerated, twice, so the run must have been cleared between them
    for (int burst = 0; burst < 2; burst++) begin
      @(negedge harness.ref_clk) harness.late_inject = 1'b1;
      repeat (3) @(negedge harness.ref_clk);
      harness.late_inject = 1'b0;
      watch_lock(16, locked_cycles, late_cycles);
      check(locked_cycles == 16 && !harness.lost_lock, "lock kept after three late cycles");
    end

    // Four are not
    @(negedge harness.ref_clk) harness.late_inject = 1'b1;
    repeat (4) @(negedge harness.ref_clk);
    harness.late_inject = 1'b0;
    wait_cycles(8);
    check(!harness.locked && harness.lost_lock, "lock lost after four late cycles");

    // Lock returns and the flag stays until cleared
    wait_for_lock(2000, reached);
    check(reached && harness.lost_lock, "relock with lost lock still flagged");
    write_register(ADDR_STATUS, 8'h02);
    watch_lock(2000, locked_cycles, late_cycles);
    check(locked_cycles >= 1998 && !harness.lost_lock, "lock holds and lost lock stays cleared");
    end_case();
  endtask

  // Two divider edges hidden from the controller alone, so late stays clear and only the
  // running edge count can see the slip.
  task automatic case_edge_slip();
    int locked_cycles, late_cycles;
    begin_case("loss_on_edge_slip");
    start(30, -1);
    expect_lock(1.0);
    @(negedge harness.div) harness.div_hide = 1'b1;
    repeat (2) @(negedge harness.div);
    harness.div_hide = 1'b0;
    watch_lock(16, locked_cycles, late_cycles);
    check(!harness.locked && harness.lost_lock, "lock lost after a slip of two edges");
    check(late_cycles == 0, "late clear during the slip");
    end_case();
  endtask

  task automatic case_write_n();
    int locked_cycles, late_cycles;
    begin_case("write_n_in_lock");
    start(30, -1);
    expect_lock(1.0);
    write_register(ADDR_N, 8'd31);
    target_n = 31;
    release_time = $realtime;
    wait_cycles(3);
    check(!harness.locked && harness.busy, "lock dropped and search restarted");
    expect_lock(1.0);
    read_register(ADDR_N, value);
    check(value == 8'd31, "N reads 31");
    end_case();
  endtask

  task automatic case_refuse_n();
    int locked_cycles, late_cycles;
    begin_case("n_15_and_32_refused");
    start(31, -1);
    expect_lock(1.0);
    for (int i = 0; i < 2; i++) begin
      logic [7:0] wrong;
      wrong = i == 0 ? 8'd15 : 8'd32;
      write_register(ADDR_N, wrong);
      watch_lock(200, locked_cycles, late_cycles);
      read_register(ADDR_N, value);
      check(value == 8'd31, $sformatf("N still 31 after writing %0d", wrong));
      check(locked_cycles == 200 && harness.control.state == STATE_TRACK, $sformatf("no restart after writing %0d", wrong));
      read_register(ADDR_STATUS, value);
      check(value[5], $sformatf("refusal of %0d flagged", wrong));
      write_register(ADDR_STATUS, 8'h20);
      read_register(ADDR_STATUS, value);
      check(!value[5], "refusal flag cleared by writing its bit");
    end
    end_case();
  endtask

  task automatic case_reset_in_search();
    begin_case("reset_in_search");
    start(31, -1);
    wait (harness.control.state == 4'd2 && harness.control.bit_index == 2'd1);
    wait_cycles(100);
    apply_reset(10);
    target_n = 30;
    wait_cycles(1);
    check(harness.control.state != 4'd2, "search left on reset");
    read_register(ADDR_N, value);
    check(value == 8'd30, "N back to its default of 30");
    expect_lock(1.0);
    end_case();
  endtask

  // Outputs held at their reset values while rst_n is low.
  always @(posedge harness.ref_clk) begin
    if (!rst_n && case_name != "") begin
      if (harness.en_bias || harness.en_pump || harness.busy || harness.locked || harness.trim_up || harness.trim_dn
          || harness.ip_code != '0 || harness.ii_code != '0) begin
        case_failed = 1'b1;
        $display("  check failed: outputs active during reset");
      end
    end
  end

  // RUN
  initial begin
    void'($value$plusargs("case=%s", only_case));

    if (selected("cold_start_n30"))        case_cold_start(30);
    if (selected("cold_start_n31"))        case_cold_start(31);
    if (selected("unreachable_target"))    case_unreachable();
    if (selected("step_0.9_above_band_10")) case_near_step("step_0.9_above_band_10", 0.9);
    if (selected("step_0.1_above_band_10")) case_near_step("step_0.1_above_band_10", 0.1);
    if (selected("trim_gain_0.45_n31"))    case_trim("trim_gain_0.45_n31", 0.45, 31);
    if (selected("trim_gain_1.7_n30"))     case_trim("trim_gain_1.7_n30", 1.7, 30);
    if (selected("trim_gain_0.25_clamps")) case_trim_clamp("trim_gain_0.25_clamps", 0.25);
    if (selected("vi_pinned_1mhz_off"))    case_pinned_offset();
    if (selected("loss_after_four_late"))  case_late_loss();
    if (selected("loss_on_edge_slip"))     case_edge_slip();
    if (selected("write_n_in_lock"))       case_write_n();
    if (selected("n_15_and_32_refused"))   case_refuse_n();
    if (selected("reset_in_search"))       case_reset_in_search();

    if (cases == 0) $fatal(1, "logic_bench: no case matches +case=%s", only_case);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

  // A hang is not a result.
  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge harness.ref_clk);
    $fatal(1, "logic_bench: watchdog after %0d reference cycles in case %s", WATCHDOG_CYCLES, case_name);
  end

endmodule
