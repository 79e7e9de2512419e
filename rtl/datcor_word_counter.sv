// ============================================================================
// datcor_word_counter.sv  free-running word count in Gray code
// ============================================================================
module datcor_word_counter (
  input  logic        clk,
  input  logic        rst_n,
  output logic [11:0] gray
);

  logic [11:0] count;

  // gray is a register of its own, so the crossing never sees a glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count + 12'd1;
      gray  <= count ^ (count >> 1);
    end
  end

endmodule
