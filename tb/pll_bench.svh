// REGISTER MAP
localparam logic [2:0] ADDR_CONTROL   = 3'd0;
localparam logic [2:0] ADDR_N         = 3'd1;
localparam logic [2:0] ADDR_BAND      = 3'd2;
localparam logic [2:0] ADDR_IP_CODE   = 3'd3;
localparam logic [2:0] ADDR_II_CODE   = 3'd4;
localparam logic [2:0] ADDR_STATUS    = 3'd5;
localparam logic [2:0] ADDR_STATE     = 3'd6;
localparam logic [2:0] ADDR_TRIM_DIFF = 3'd7;

localparam logic [3:0] STATE_TRACK = 4'd7;

localparam real FREQUENCY_WINDOW_HZ = 50.0e3;

// HARNESS
logic       rst_n = 1'b0;
logic       reg_write = 1'b0;
logic [2:0] reg_addr = 3'd0;
logic [7:0] reg_wdata = 8'd0;
logic [7:0] reg_rdata;

pll_model_top harness (
  .rst_n     (rst_n),
  .reg_write (reg_write),
  .reg_addr  (reg_addr),
  .reg_wdata (reg_wdata),
  .reg_rdata (reg_rdata)
);

// BUS AND RESET
realtime release_time = 0;

task automatic write_register(input logic [2:0] address, input logic [7:0] data);
  @(negedge harness.ref_clk);
  reg_addr  = address;
  reg_wdata = data;
  reg_write = 1'b1;
  @(negedge harness.ref_clk);
  reg_write = 1'b0;
endtask

task automatic read_register(input logic [2:0] address, output logic [7:0] data);
  @(negedge harness.ref_clk);
  reg_addr = address;
  #1 data = reg_rdata;
endtask

// Registers take writes once the controller's reset synchroniser has released, two edges later.
task automatic apply_reset(input int cycles);
  @(negedge harness.ref_clk);
  rst_n = 1'b0;
  repeat (cycles) @(negedge harness.ref_clk);
  rst_n = 1'b1;
  release_time = $realtime;
  repeat (2) @(negedge harness.ref_clk);
endtask

task automatic wait_cycles(input int cycles);
  repeat (cycles) @(posedge harness.ref_clk);
endtask

function automatic real microseconds(input realtime duration);
  return duration * 1.0e-6;
endfunction

// FREQUENCY WATCH
// settle_time is the start of the last run of reference cycles whose mean VCO frequency
// stays within the window of N fref.
int      target_n = 30;
realtime settle_time = 0;

always @(posedge harness.ref_clk) begin
  if (!rst_n) begin
    settle_time = $realtime;
  end else if (harness.vco_freq_hz == 0.0
               || harness.vco_freq_hz - target_n * harness.fref_hz > FREQUENCY_WINDOW_HZ
               || target_n * harness.fref_hz - harness.vco_freq_hz > FREQUENCY_WINDOW_HZ) begin
    settle_time = $realtime;
  end
end

// Waits up to a number of reference cycles for the sequencer to close the loop.
task automatic wait_for_track(input int cycles, output bit reached);
  reached = 1'b0;
  for (int cycle = 0; cycle < cycles && !reached; cycle++) begin
    @(posedge harness.ref_clk);
    reached = harness.control.state == STATE_TRACK;
  end
endtask

task automatic wait_for_lock(input int cycles, output bit reached);
  reached = 1'b0;
  for (int cycle = 0; cycle < cycles && !reached; cycle++) begin
    @(posedge harness.ref_clk);
    reached = harness.locked;
  end
endtask
