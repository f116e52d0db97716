// Start-up, band search, bandwidth trim, lock watch and registers of the synthesizer.
module pll_control #(
  parameter real CHORD_RATIO = 0.83,    // trim chord of Kvp against its slope at vref, set between the tt and ss_hot means
  parameter real CHARGE_GAIN = 1.32     // pumps' charge per ps of phase error near lock over their DC current
) (
  input  logic       clk,        // reference, 80 MHz
  input  logic       rst_n,
  input  logic       div_clk,
  input  logic       late,
  input  logic       vi_low,
  input  logic       vi_high,

  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic       en_bias,
  output logic       pre,
  output logic       en_pump,
  output logic [3:0] band,
  output logic [3:0] p,
  output logic [5:0] ip_code,
  output logic [3:0] ii_code,
  output logic       trim_up,
  output logic       trim_dn,
  output logic [1:0] force_tap,
  output logic       locked,
  output logic       lost_lock,
  output logic       search_fail,
  output logic       trim_fail,
  output logic       busy
);

  // CONSTANTS
  localparam int  COUNT_BITS       = 12;
  localparam int  STARTUP_CYCLES   = 160;
  localparam int  PRECHARGE_CYCLES = 128;
  localparam int  SETTLE_CYCLES    = 16;
  localparam int  MEAN_TOLERANCE   = 16;      // counts of 1024 cycles, about 20 MHz
  localparam real FC_HZ            = 2.0e6;
  localparam real FREF_HZ          = 80.0e6;

  // Ip code times trim difference for each unit of N, with 6 fraction bits. The difference is
  // Kchord * 4 * I_unit * R * 1024 / (16 * fref), and Kvp * Ip * R * CHARGE_GAIN must equal 2 pi fc N,
  // because the trim holds the pumps' DC units while the PFD delivers more charge than that near lock.
  localparam int TRIM_SCALE = int'(2.0 * 3.14159265358979 * FC_HZ * 4.0 * 1024.0 / (16.0 * FREF_HZ)
                                   * CHORD_RATIO / CHARGE_GAIN * 64.0);

  localparam logic [2:0] ADDR_CONTROL   = 3'd0;
  localparam logic [2:0] ADDR_N         = 3'd1;
  localparam logic [2:0] ADDR_BAND      = 3'd2;
  localparam logic [2:0] ADDR_IP_CODE   = 3'd3;
  localparam logic [2:0] ADDR_II_CODE   = 3'd4;
  localparam logic [2:0] ADDR_STATUS    = 3'd5;
  localparam logic [2:0] ADDR_STATE     = 3'd6;
  localparam logic [2:0] ADDR_TRIM_DIFF = 3'd7;

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    STARTUP   = 4'd1,
    SEARCH    = 4'd2,
    NEIGHBOUR = 4'd3,
    TRIM_UP   = 4'd4,
    TRIM_DN   = 4'd5,
    CHECK     = 4'd6,
    TRACK     = 4'd7
  } state_t;

  state_t state;

  // RESET
  // Assertion is asynchronous and release follows clk. The divided-clock domain has its own.
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // REGISTER WRITES
  logic [4:0] n_reg;          // N, 16 to 31
  logic       band_forced;
  logic [3:0] forced_band;
  logic [3:0] ii_reg;
  logic       n_refused;
  logic       restart;
  logic       n_write;
  logic       n_in_range;

  assign n_write    = reg_write && reg_addr == ADDR_N;
  assign n_in_range = reg_wdata >= 8'd16 && reg_wdata <= 8'd31;
  assign restart    = (reg_write && reg_addr == ADDR_CONTROL && reg_wdata[0]) || (n_write && n_in_range);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      n_reg       <= 5'd30;
      band_forced <= 1'b0;
      forced_band <= '0;
      ii_reg      <= 4'd5;
      n_refused   <= 1'b0;
    end else if (reg_write) begin
      case (reg_addr)
        ADDR_CONTROL: band_forced <= reg_wdata[1];
        ADDR_N: begin
          if (n_in_range) n_reg     <= reg_wdata[4:0];
          else            n_refused <= 1'b1;
        end
        ADDR_BAND:    forced_band <= reg_wdata[3:0];
        ADDR_II_CODE: ii_reg      <= reg_wdata[3:0];
        ADDR_STATUS:  if (reg_wdata[5]) n_refused <= 1'b0;
        default: ;
      endcase
    end
  end

  // DIVIDED-CLOCK COUNT
  logic                  count_start;
  logic                  count_long;
  logic                  window;
  logic                  window_ack;
  logic                  count_done;
  logic [COUNT_BITS-1:0] div_count;
  logic [COUNT_BITS-1:0] count;
  logic [3:0]            edges_gray;

  pll_div_domain #(.COUNT_BITS(COUNT_BITS)) div_domain (
    .div_clk    (div_clk),
    .rst_n      (rst_n),
    .window     (window),
    .window_ack (window_ack),
    .count      (div_count),
    .edges_gray (edges_gray)
  );

  pll_counter #(.COUNT_BITS(COUNT_BITS)) counter (
    .clk         (clk),
    .rst_n       (reset_n),
    .start       (count_start),
    .long_window (count_long),
    .window_ack  (window_ack),
    .div_count   (div_count),
    .window      (window),
    .done        (count_done),
    .count       (count)
  );

  // SEQUENCER
  logic                  measuring;
  logic                  measure_state;
  logic [10:0]           timer;
  logic [1:0]            bit_index;
  logic [3:0]            last_band;
  logic [COUNT_BITS-1:0] last_count;
  logic [COUNT_BITS-1:0] count_up;
  logic [COUNT_BITS-1:0] count_dn;
  logic                  divide_start;
  logic                  divide_done;
  logic [5:0]            trim_code;
  logic                  trim_code_fail;
  logic [5:0]            ip_trim;

  assign measure_state = state == SEARCH || state == NEIGHBOUR || state == TRIM_UP || state == TRIM_DN;
  assign count_start   = measure_state && !measuring && timer == 11'(SETTLE_CYCLES - 1);
  assign count_long    = state == TRIM_UP || state == TRIM_DN;

  // Search comparison against 32 N, the count of 512 cycles at the target
  logic [COUNT_BITS-1:0] search_target;
  logic                  count_high;
  logic [COUNT_BITS-1:0] count_error;
  logic [COUNT_BITS-1:0] last_error;

  assign search_target = COUNT_BITS'({n_reg, 5'b0});
  assign count_high    = count > search_target;
  assign count_error   = count_high ? count - search_target : search_target - count;
  assign last_error    = last_count > search_target ? last_count - search_target : search_target - last_count;

  // Trim difference and the mean of the two counts against 64 N
  logic signed [12:0] trim_difference;
  logic [12:0]        count_sum;
  logic [12:0]        sum_target;
  logic               mean_missed;

  assign trim_difference = $signed({1'b0, count_up}) - $signed({1'b0, count_dn});
  assign count_sum       = {1'b0, count_up} + {1'b0, count_dn};
  assign sum_target      = {1'b0, n_reg, 7'b0};
  assign mean_missed     = count_sum > sum_target + 13'(2 * MEAN_TOLERANCE)
                        || count_sum + 13'(2 * MEAN_TOLERANCE) < sum_target;

  pll_trim_divider #(.TRIM_SCALE(TRIM_SCALE)) trim_divider (
    .clk        (clk),
    .rst_n      (reset_n),
    .start      (divide_start),
    .n          (n_reg),
    .difference (trim_difference),
    .done       (divide_done),
    .code       (trim_code),
    .fail       (trim_code_fail)
  );

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= IDLE;
      timer        <= '0;
      measuring    <= 1'b0;
      bit_index    <= '0;
      band         <= '0;
      last_band    <= '0;
      last_count   <= '0;
      count_up     <= '0;
      count_dn     <= '0;
      divide_start <= 1'b0;
      ip_trim      <= '0;
      search_fail  <= 1'b0;
      trim_fail    <= 1'b0;
    end else if (restart) begin
      state        <= STARTUP;
      timer        <= '0;
      measuring    <= 1'b0;
      divide_start <= 1'b0;
      search_fail  <= 1'b0;
      trim_fail    <= 1'b0;
    end else begin
      divide_start <= 1'b0;

      // Settle, then one window
      if (measure_state && !measuring) begin
        if (count_start) begin
          measuring <= 1'b1;
          timer     <= '0;
        end else begin
          timer <= timer + 1'b1;
        end
      end

      case (state)
        IDLE: begin
          state <= STARTUP;
          timer <= '0;
        end

        // The first band is applied here, so that it has settled with vref
        STARTUP: begin
          band <= band_forced ? forced_band : 4'b1000;
          if (timer == 11'(STARTUP_CYCLES - 1)) begin
            timer     <= '0;
            bit_index <= 2'd3;
            if (band_forced) state <= TRIM_UP;
            else             state <= SEARCH;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        // Binary search. Band 15 is the lowest frequency, so a band that counts high keeps its bit.
        SEARCH: begin
          if (measuring && count_done) begin
            measuring <= 1'b0;
            if (bit_index == '0) begin
              last_band  <= band;
              last_count <= count;
              if (count_high) band <= band == 4'd15 ? band : band + 1'b1;
              else            band <= band - 1'b1;
              state <= NEIGHBOUR;
            end else begin
              band      <= (count_high ? band : band & ~(4'd1 << bit_index)) | (4'd1 << (bit_index - 1'b1));
              bit_index <= bit_index - 1'b1;
            end
          end
        end

        // The band on the other side of the target, nearer count wins
        NEIGHBOUR: begin
          if (measuring && count_done) begin
            measuring <= 1'b0;
            if (!(count_error < last_error)) band <= last_band;
            state <= TRIM_UP;
          end
        end

        TRIM_UP: begin
          if (measuring && count_done) begin
            measuring <= 1'b0;
            count_up  <= count;
            state     <= TRIM_DN;
          end
        end

        TRIM_DN: begin
          if (measuring && count_done) begin
            measuring    <= 1'b0;
            count_dn     <= count;
            divide_start <= 1'b1;
            state        <= CHECK;
          end
        end

        CHECK: begin
          if (divide_done) begin
            ip_trim     <= trim_code;
            trim_fail   <= trim_code_fail;
            search_fail <= mean_missed;
            state       <= TRACK;
          end
        end

        TRACK: ;

        default: state <= IDLE;
      endcase
    end
  end

  // LOCK WATCH
  logic lock_raw;
  logic lock_lost;

  pll_lock_detect lock_detect (
    .clk        (clk),
    .rst_n      (reset_n),
    .enable     (state == TRACK && !restart),
    .late       (late),
    .vi_low     (vi_low),
    .vi_high    (vi_high),
    .edges_gray (edges_gray),
    .locked     (lock_raw),
    .lost       (lock_lost)
  );

  // A failed search never reports lock, even where vi holds the target inside the window.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      locked    <= 1'b0;
      lost_lock <= 1'b0;
    end else begin
      locked <= lock_raw && !search_fail && state == TRACK;
      if (restart || (reg_write && reg_addr == ADDR_STATUS && reg_wdata[1])) lost_lock <= 1'b0;
      else if (lock_lost)                                                     lost_lock <= 1'b1;
    end
  end

  // ANALOG CONTROLS
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      en_bias   <= 1'b0;
      pre       <= 1'b0;
      en_pump   <= 1'b0;
      p         <= '0;
      ip_code   <= '0;
      ii_code   <= '0;
      trim_up   <= 1'b0;
      trim_dn   <= 1'b0;
      force_tap <= 2'b00;
      busy      <= 1'b0;
    end else begin
      en_bias   <= state != IDLE;
      pre       <= state == STARTUP && timer < 11'(PRECHARGE_CYCLES);
      en_pump   <= state != IDLE;
      p         <= state == TRACK ? n_reg[3:0] : 4'd0;
      ip_code   <= state == TRACK ? ip_trim : 6'd0;
      ii_code   <= state == TRACK ? ii_reg : 4'd0;
      trim_up   <= state == TRIM_UP;
      trim_dn   <= state == TRIM_DN;
      force_tap <= state == TRACK ? 2'b00 : 2'b10;
      busy      <= state != TRACK && state != IDLE;
    end
  end

  // REGISTER READS
  logic [7:0] trim_diff_reg;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      trim_diff_reg <= '0;
    end else if (state == CHECK && divide_done) begin
      if (trim_difference < 0)              trim_diff_reg <= 8'd0;
      else if (trim_difference > 13'sd255)  trim_diff_reg <= 8'd255;
      else                                  trim_diff_reg <= trim_difference[7:0];
    end
  end

  always_comb begin
    case (reg_addr)
      ADDR_CONTROL:   reg_rdata = {6'd0, band_forced, 1'b0};
      ADDR_N:         reg_rdata = {3'd0, n_reg};
      ADDR_BAND:      reg_rdata = {4'd0, band};
      ADDR_IP_CODE:   reg_rdata = {2'd0, ip_trim};
      ADDR_II_CODE:   reg_rdata = {4'd0, ii_reg};
      ADDR_STATUS:    reg_rdata = {2'd0, n_refused, busy, trim_fail, search_fail, lost_lock, locked};
      ADDR_STATE:     reg_rdata = {4'd0, state};
      ADDR_TRIM_DIFF: reg_rdata = trim_diff_reg;
      default:        reg_rdata = '0;
    endcase
  end

endmodule
