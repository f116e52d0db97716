// Proportional pump code from the trim count difference, by restoring division.
module pll_trim_divider #(
  parameter int TRIM_SCALE = 2366,  // code times difference per unit of N, 6 fraction bits
  parameter int CODE_MIN   = 10,
  parameter int CODE_MAX   = 63
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  n,            // closing modulus, 16 to 31
  input  logic [12:0] difference,   // signed
  output logic        done,
  output logic [5:0]  code,
  output logic        fail
);

  localparam int WIDTH = 26;

  logic [WIDTH-1:0] remainder;
  logic [WIDTH-1:0] divisor;
  logic [6:0]       quotient;
  logic [2:0]       step;
  logic             busy;
  logic             finish;

  // DIVIDEND AND DIVISOR
  // code = round(TRIM_SCALE * n / (64 * difference)), as floor((a + b / 2) / b) with b = 64 * difference.
  logic [WIDTH-1:0] scaled_n;
  logic [WIDTH-1:0] divisor_start;
  logic             difference_positive;

  assign difference_positive = !difference[12] && difference != '0;
  assign divisor_start       = WIDTH'(difference[11:0]) << 6;
  assign scaled_n            = WIDTH'(TRIM_SCALE) * WIDTH'(n) + (divisor_start >> 1);

  // DIVISION
  logic [WIDTH-1:0] shifted;

  assign shifted = divisor << step;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      divisor   <= '0;
      quotient  <= '0;
      step      <= '0;
      busy      <= 1'b0;
      finish    <= 1'b0;
      done      <= 1'b0;
      code      <= '0;
      fail      <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        remainder <= scaled_n;
        divisor   <= divisor_start;
        quotient  <= '0;
        step      <= 3'd6;
        busy      <= difference_positive && scaled_n < (divisor_start << 7);
        if (!difference_positive || scaled_n >= (divisor_start << 7)) begin
          done <= 1'b1;
          code <= 6'(CODE_MAX);
          fail <= 1'b1;
        end
      end else if (busy) begin
        if (remainder >= shifted) begin
          remainder      <= remainder - shifted;
          quotient[step] <= 1'b1;
        end
        if (step == '0) begin
          busy   <= 1'b0;
          finish <= 1'b1;
        end else begin
          step <= step - 1'b1;
        end
      end else if (finish) begin
        finish <= 1'b0;
        done   <= 1'b1;
        if (quotient > 7'(CODE_MAX)) begin
          code <= 6'(CODE_MAX);
          fail <= 1'b1;
        end else if (quotient < 7'(CODE_MIN)) begin
          code <= 6'(CODE_MIN);
          fail <= 1'b1;
        end else begin
          code <= quotient[5:0];
          fail <= 1'b0;
        end
      end
    end
  end

endmodule
