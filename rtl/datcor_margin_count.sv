// ============================================================================
// datcor_margin_count.sv  monitor disagreement count for one code
// ============================================================================
module datcor_margin_count (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        request,
  input  logic        count_ones,
  input  logic [15:0] word_data,
  input  logic [7:0]  word_mon,
  output logic        done,
  output logic [8:0]  count
);

  localparam int SETTLE_WORDS = 4;
  localparam int COUNT_WORDS  = 32;

  logic       served;
  logic       busy;
  logic [5:0] word_index;
  logic [7:0] hits;
  logic [3:0] hit_count;
  logic [8:0] total;

  // ------------------------------------------------------------------------
  // Hits per word
  // ------------------------------------------------------------------------
  // Monitor bit i lines up with D0 bit i, which is bit 2i of the word. The
  // hits are registered before their count, so the counted words lag the
  // request by one more word, which the settling words absorb.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hits <= '0;
    end else begin
      for (int i = 0; i < 8; i++)
        hits[i] <= count_ones ? word_mon[i] : (word_mon[i] ^ word_data[2 * i]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hit_count <= '0;
    end else begin
      hit_count <= ((4'(hits[0]) + 4'(hits[1])) + (4'(hits[2]) + 4'(hits[3]))) +
                   ((4'(hits[4]) + 4'(hits[5])) + (4'(hits[6]) + 4'(hits[7])));
    end
  end

  // ------------------------------------------------------------------------
  // Count over 32 words
  // ------------------------------------------------------------------------
  // served follows the request toggle and is kept through a clear, so a
  // request that arrives during a clear is served once the clear ends.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      served     <= 1'b0;
      busy       <= 1'b0;
      word_index <= '0;
      total      <= '0;
      done       <= 1'b0;
      count      <= '0;
    end else if (clear) begin
      busy       <= 1'b0;
      word_index <= '0;
      total      <= '0;
      done       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!busy) begin
        if (request != served) begin
          busy       <= 1'b1;
          word_index <= '0;
          total      <= '0;
        end
      end else begin
        word_index <= word_index + 6'd1;
        if (word_index >= 6'(SETTLE_WORDS)) total <= total + {5'd0, hit_count};
        if (word_index == 6'(SETTLE_WORDS + COUNT_WORDS)) begin
          busy   <= 1'b0;
          served <= request;
          done   <= 1'b1;
          count  <= total;
        end
      end
    end
  end

endmodule
