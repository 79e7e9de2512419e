// ============================================================================
// datcor_capture.sv  2:1 step of the demux streams
// ============================================================================
module datcor_capture (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  rx_data,
  input  logic [7:0]  rx_edge,
  input  logic [3:0]  rx_mon,
  output logic [15:0] word_data,
  output logic [15:0] word_edge,
  output logic [7:0]  word_mon
);

  logic [7:0] early_data;
  logic [7:0] early_edge;
  logic [3:0] early_mon;

  // The byte taken on the falling edge is the earlier half of the word,
  // because the demux changes a quarter period after each word_clk edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_data <= '0;
      early_edge <= '0;
      early_mon  <= '0;
    end else begin
      early_data <= rx_data;
      early_edge <= rx_edge;
      early_mon  <= rx_mon;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_data <= '0;
      word_edge <= '0;
      word_mon  <= '0;
    end else begin
      word_data <= {rx_data, early_data};
      word_edge <= {rx_edge, early_edge};
      word_mon  <= {rx_mon, early_mon};
    end
  end

endmodule
