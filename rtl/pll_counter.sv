// Reference-timed count window for the divided clock, read once the window has closed.
module pll_counter #(
  parameter int COUNT_BITS = 12
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  long_window,  // 1024 cycles, else 512
  input  logic                  window_ack,   // raw, from the divided-clock domain
  input  logic [COUNT_BITS-1:0] div_count,    // raw, from the divided-clock domain
  output logic                  window,
  output logic                  done,
  output logic [COUNT_BITS-1:0] count
);

  localparam int READ_TIMEOUT = 15;

  logic        ack;
  logic        ack_seen;
  logic        closing;
  logic [10:0] timer;

  pll_sync ack_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (window_ack),
    .q     (ack)
  );

  // WINDOW TIMER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window   <= 1'b0;
      closing  <= 1'b0;
      ack_seen <= 1'b0;
      timer    <= '0;
      done     <= 1'b0;
      count    <= '0;
    end else begin
      done <= 1'b0;

      if (start) begin
        window   <= 1'b1;
        closing  <= 1'b0;
        ack_seen <= 1'b0;
        timer    <= long_window ? 11'd1023 : 11'd511;
      end else if (window) begin
        if (ack) ack_seen <= 1'b1;
        if (timer == '0) begin
          window  <= 1'b0;
          closing <= 1'b1;
        end else begin
          timer <= timer - 1'b1;
        end
      end else if (closing) begin
        // Read the count only after the divided-clock domain has seen the window close,
        // and take zero if it never saw the window open (divider stopped).
        timer <= timer + 1'b1;
        if (!ack || timer == 11'(READ_TIMEOUT)) begin
          closing <= 1'b0;
          done    <= 1'b1;
          count   <= ack_seen ? div_count : '0;
        end
      end
    end
  end

endmodule
