// ============================================================================
// datcor_window_sum.sv  windowed sum with a split carry
// ============================================================================
module datcor_window_sum #(
  parameter int WIDTH = 11
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    clear,
  input  logic                    restart,
  input  logic signed [5:0]       addend,
  output logic        [WIDTH-1:0] total
);

  logic        [5:0]       low;
  logic        [WIDTH-7:0] high;
  logic        [WIDTH-7:0] carry;
  logic        [5:0]       base;
  logic signed [7:0]       low_sum;

  // The carry out of the low six bits reaches the high part a word later,
  // to keep the word-rate path to a 6-bit add. The sum is {high + carry, low}
  // at any time, two's complement for a signed addend. A restart takes that
  // sum as the window's total and begins again with this word's addend.
  assign base    = restart ? 6'd0 : low;
  assign low_sum = $signed({2'b00, base}) + 8'(addend);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low   <= '0;
      high  <= '0;
      carry <= '0;
      total <= '0;
    end else if (clear) begin
      low   <= '0;
      high  <= '0;
      carry <= '0;
    end else begin
      low   <= low_sum[5:0];
      carry <= low_sum[7] ? '1 : (low_sum[6] ? (WIDTH-6)'(1) : '0);
      if (restart) begin
        high  <= '0;
        total <= {high + carry, low};
      end else begin
        high <= high + carry;
      end
    end
  end

endmodule
