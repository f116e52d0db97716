// Lock and loss-of-lock detection from the PFD's late flag, the vi window and an edge count.
module pll_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       late,
  input  logic       vi_low,
  input  logic       vi_high,
  input  logic [3:0] edges_gray,   // raw, from the divided-clock domain
  output logic       locked,
  output logic       lost          // one cycle, on each loss of lock
);

  localparam int LOCK_CYCLES   = 1024;
  localparam int LATE_CYCLES   = 4;
  localparam int WINDOW_CYCLES = 64;
  localparam logic signed [3:0] DRIFT_LIMIT = 4'sd2;

  // SYNCHRONISERS
  logic       late_sync;
  logic       low_sync;
  logic       high_sync;
  logic [3:0] gray_sync;

  pll_sync #(.WIDTH(3)) flag_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     ({late, vi_low, vi_high}),
    .q     ({late_sync, low_sync, high_sync})
  );

  pll_sync #(.WIDTH(4)) gray_sync_flops (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (edges_gray),
    .q     (gray_sync)
  );

  // EDGE DRIFT
  // Divided minus reference edges, modulo 16, against its value when lock was declared.
  // The sampled count can sit one edge either side while the edges are aligned.
  logic [3:0] div_edges;
  logic [3:0] ref_edges;
  logic [3:0] offset;
  logic [3:0] baseline;
  logic signed [3:0] drift;
  logic              drifted;

  assign div_edges = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);
  assign offset    = div_edges - ref_edges;
  assign drift     = $signed(offset - baseline);
  assign drifted   = drift >= DRIFT_LIMIT || drift <= -DRIFT_LIMIT;

  // COUNTERS
  logic        outside;
  logic [10:0] clean_count;
  logic [2:0]  late_count;
  logic [6:0]  outside_count;
  logic        loss;

  assign outside = low_sync || high_sync;
  assign loss    = locked && (late_count == 3'(LATE_CYCLES) || outside_count == 7'(WINDOW_CYCLES) || drifted);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_edges     <= '0;
      baseline      <= '0;
      clean_count   <= '0;
      late_count    <= '0;
      outside_count <= '0;
      locked        <= 1'b0;
      lost          <= 1'b0;
    end else begin
      ref_edges <= ref_edges + 1'b1;
      lost      <= 1'b0;

      if (!enable) begin
        clean_count   <= '0;
        late_count    <= '0;
        outside_count <= '0;
        locked        <= 1'b0;
      end else begin
        if (late_sync || outside)              clean_count <= '0;
        else if (clean_count != 11'(LOCK_CYCLES)) clean_count <= clean_count + 1'b1;

        if (!late_sync)                       late_count <= '0;
        else if (late_count != 3'(LATE_CYCLES)) late_count <= late_count + 1'b1;

        if (!outside)                            outside_count <= '0;
        else if (outside_count != 7'(WINDOW_CYCLES)) outside_count <= outside_count + 1'b1;

        if (loss) begin
          locked      <= 1'b0;
          lost        <= 1'b1;
          clean_count <= '0;
        end else if (!locked && clean_count == 11'(LOCK_CYCLES)) begin
          locked   <= 1'b1;
          baseline <= offset;
        end
      end
    end
  end

endmodule
