// ============================================================================
// datcor_prbs_gen.sv  PRBS7/15/31 word generator
// ============================================================================
module datcor_prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [1:0]  order_select,
  output logic [15:0] word
);

  logic [30:0] history;
  logic [30:0] next_history;

  logic [30:0] next7;
  logic [30:0] next15;
  logic [30:0] next31;

  // Same recurrence as the checker, on the generator's own bits. Each order
  // has its own fixed network, and only the result is selected, to keep the
  // path short.
  function automatic logic [30:0] extend(input logic [30:0] bits, input int order, input int tap);
    logic [46:0] result;
    result = {16'd0, bits};
    for (int k = 0; k < 16; k++)
      result[31 + k] = result[31 + k - order] ^ result[31 + k - tap];
    return result[46:16];
  endfunction

  assign next7  = extend(history, 7, 6);
  assign next15 = extend(history, 15, 14);
  assign next31 = extend(history, 31, 28);

  always_comb begin
    case (order_select)
      2'd0:    next_history = next7;
      2'd1:    next_history = next15;
      default: next_history = next31;
    endcase
  end

  // The all-ones start is a valid state of every order.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '1;
      word    <= '0;
    end else if (enable) begin
      history <= next_history;
      word    <= next_history[30:15];
    end
  end

endmodule
