// ============================================================================
// enable_registered.sv  enables registered from the next state
// ============================================================================
module enable_case (
  input  logic       clk,
  input  logic       word_clk,
  input  logic       rst_n,
  input  logic       go,
  input  logic       order,
  output logic       lock,
  output logic [1:0] seen
);

  logic [1:0] state;
  logic [1:0] next;
  logic       run;
  logic       order_held;

  assign next = go ? state + 2'd1 : state;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= '0;
      run        <= 1'b0;
      lock       <= 1'b0;
      order_held <= 1'b0;
    end else begin
      state      <= next;
      run        <= next == 2'd1 || next == 2'd2;
      lock       <= next == 2'd3;
      order_held <= order;
    end
  end

  enable_sync level_sync (.clk(word_clk), .rst_n(rst_n), .d(run), .q(seen[0]));
  enable_sync order_sync (.clk(word_clk), .rst_n(rst_n), .d(order_held), .q(seen[1]));

endmodule

module enable_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      meta <= 1'b0;
      q    <= 1'b0;
    end else begin
      meta <= d;
      q    <= meta;
    end
  end

endmodule
