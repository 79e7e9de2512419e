// ============================================================================
// datcor_word_stats.sv  vote and error counts over 64 words
// ============================================================================
module datcor_word_stats (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic [3:0]  up_count,
  input  logic [3:0]  down_count,
  input  logic [4:0]  error_count,
  input  logic [5:0]  integ,
  output logic        window_done,
  output logic [10:0] window_votes,
  output logic [11:0] window_net,
  output logic [10:0] window_errors,
  output logic [5:0]  window_integ
);

  logic [5:0]  word_index;
  logic        filled;
  logic        restart;
  logic [4:0]  word_votes;
  logic [4:0]  word_net;
  logic [4:0]  word_errors;

  // ------------------------------------------------------------------------
  // Per-word sums
  // ------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_votes  <= '0;
      word_net    <= '0;
      word_errors <= '0;
    end else begin
      word_votes  <= {1'b0, up_count} + {1'b0, down_count};
      word_net    <= {1'b0, up_count} - {1'b0, down_count};
      word_errors <= error_count;
    end
  end

  // ------------------------------------------------------------------------
  // Windows of 64 words
  // ------------------------------------------------------------------------
  // restart marks the first word of a window. The first one after a clear
  // closes no window.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_index   <= '0;
      restart      <= 1'b1;
      filled       <= 1'b0;
      window_done  <= 1'b0;
      window_integ <= '0;
    end else if (clear) begin
      word_index  <= '0;
      restart     <= 1'b1;
      filled      <= 1'b0;
      window_done <= 1'b0;
    end else begin
      word_index  <= word_index + 6'd1;
      restart     <= (word_index == 6'd63);
      window_done <= restart && filled;
      if (word_index == 6'd63) filled <= 1'b1;
      if (restart) window_integ <= integ;
    end
  end

  datcor_window_sum #(.WIDTH(11)) votes_sum (
    .clk(clk), .rst_n(rst_n), .clear(clear), .restart(restart),
    .addend({1'b0, word_votes}), .total(window_votes)
  );

  datcor_window_sum #(.WIDTH(12)) net_sum (
    .clk(clk), .rst_n(rst_n), .clear(clear), .restart(restart),
    .addend({word_net[4], word_net}), .total(window_net)
  );

  datcor_window_sum #(.WIDTH(11)) errors_sum (
    .clk(clk), .rst_n(rst_n), .clear(clear), .restart(restart),
    .addend({1'b0, word_errors}), .total(window_errors)
  );

endmodule
