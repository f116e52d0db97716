// Logic clocked by the divided VCO clock: the window count and a running edge count.
module pll_div_domain #(
  parameter int COUNT_BITS = 12
) (
  input  logic                  div_clk,
  input  logic                  rst_n,
  input  logic                  window,       // from the reference domain
  output logic                  window_ack,   // window as seen here, back to the reference domain
  output logic [COUNT_BITS-1:0] count,        // static once window_ack has fallen
  output logic [3:0]            edges_gray
);

  // RESET
  // Assertion is asynchronous and release follows div_clk, so a slow or stopped divider
  // holds this domain in reset rather than releasing it mid-edge.
  logic [1:0] reset_pipe;
  logic       div_rst_n;

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign div_rst_n = reset_pipe[1];

  // WINDOW
  logic window_sync;

  pll_sync window_sync_flops (
    .clk   (div_clk),
    .rst_n (div_rst_n),
    .d     (window),
    .q     (window_sync)
  );

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) window_ack <= 1'b0;
    else            window_ack <= window_sync;
  end

  // WINDOW COUNT
  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n)                     count <= '0;
    else if (window_sync && !window_ack) count <= COUNT_BITS'(1);
    else if (window_sync && count != '1) count <= count + 1'b1;
  end

  // RUNNING EDGE COUNT
  logic [3:0] edges;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      edges      <= '0;
      edges_gray <= '0;
    end else begin
      edges      <= edges + 1'b1;
      edges_gray <= (edges + 1'b1) ^ ((edges + 1'b1) >> 1);
    end
  end

endmodule
