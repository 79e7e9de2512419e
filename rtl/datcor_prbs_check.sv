// ============================================================================
// datcor_prbs_check.sv  self-synchronising PRBS7/15/31 checker
// ============================================================================
module datcor_prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic [1:0]  order_select,
  input  logic [15:0] word_data,
  output logic [4:0]  error_count,
  output logic        clean
);

  localparam int CLEAN_WORDS = 64;

  logic [30:0] history;
  logic [46:0] stream;
  logic [15:0] errors;
  logic [1:0]  primed;
  logic [6:0]  clean_words;

  // Bit 31 + k of stream is bit k of this word, below it the 31 bits before.
  assign stream = {word_data, history};

  // ------------------------------------------------------------------------
  // Prediction and run check
  // ------------------------------------------------------------------------
  // A run of identical bits longer than the order counts as an error,
  // because a silent or stuck link would otherwise predict itself. A run is
  // a window of order + 1 bits with no transition in it. The part of each
  // window that lies in the history (quiet) is judged over two words: the
  // transitions in two parts of the older history and those in this word
  // are reduced apart and registered, then combined, so no word-rate path
  // reduces more than 16 transitions. Each order has its own fixed network,
  // and only the result is selected.
  function automatic logic [15:0] history_quiet(input logic [46:0] bits, input int order,
                                                input int first, input int last);
    logic [15:0] result;
    logic [29:0] changes;
    logic [29:0] mask;
    for (int p = 1; p <= 30; p++) changes[p - 1] = bits[p + 16] ^ bits[p + 15];
    for (int k = 0; k < 16; k++) begin
      for (int p = 1; p <= 30; p++) mask[p - 1] = (p >= 32 + k - order) && (p >= first) && (p <= last);
      result[k] = ~|(changes & mask);
    end
    return result;
  endfunction

  function automatic logic [15:0] taps(input logic [46:0] bits, input int order, input int tap);
    logic [15:0] result;
    for (int k = 0; k < 16; k++)
      result[k] = bits[31 + k] ^ bits[31 + k - order] ^ bits[31 + k - tap];
    return result;
  endfunction

  function automatic logic [15:0] runs(input logic [46:0] bits, input int order);
    logic [15:0] result;
    logic [15:0] changes;
    logic [15:0] mask;
    for (int i = 0; i < 16; i++) changes[i] = bits[31 + i] ^ bits[30 + i];
    for (int k = 0; k < 16; k++) begin
      for (int i = 0; i < 16; i++) mask[i] = (i >= 1 + k - order) && (i <= k);
      result[k] = ~|(changes & mask);
    end
    return result;
  endfunction

  logic [15:0] oldest31;
  logic [15:0] older31;
  logic [15:0] recent7;
  logic [15:0] recent15;
  logic [15:0] recent31;
  logic [15:0] quiet7;
  logic [15:0] quiet15;
  logic [15:0] quiet31;
  logic [15:0] tap_errors;
  logic [15:0] runs7;
  logic [15:0] runs15;
  logic [15:0] runs31;
  logic        judged;
  logic [15:0] found;

  // Bits 16 to 46 of the stream form the history of the next word, whose
  // quiet windows are ready as its runs are combined.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      oldest31 <= '0;
      older31  <= '0;
      recent7  <= '0;
      recent15 <= '0;
      recent31 <= '0;
      quiet7   <= '0;
      quiet15  <= '0;
      quiet31  <= '0;
    end else begin
      oldest31 <= history_quiet(stream, 31, 1, 7);
      older31  <= history_quiet(stream, 31, 8, 14);
      recent7  <= history_quiet(stream, 7, 15, 30);
      recent15 <= history_quiet(stream, 15, 15, 30);
      recent31 <= history_quiet(stream, 31, 15, 30);
      quiet7   <= recent7;
      quiet15  <= recent15;
      quiet31  <= oldest31 & older31 & recent31;
    end
  end

  // The taps and the runs of each word are registered before they are
  // combined and selected, so errors lag the word by two words.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_errors <= '0;
      runs7      <= '0;
      runs15     <= '0;
      runs31     <= '0;
    end else begin
      case (order_select)
        2'd0:    tap_errors <= taps(stream, 7, 6);
        2'd1:    tap_errors <= taps(stream, 15, 14);
        default: tap_errors <= taps(stream, 31, 28);
      endcase
      runs7  <= runs(stream, 7);
      runs15 <= runs(stream, 15);
      runs31 <= runs(stream, 31);
    end
  end

  always_comb begin
    case (order_select)
      2'd0:    found = tap_errors | (quiet7 & runs7);
      2'd1:    found = tap_errors | (quiet15 & runs15);
      default: found = tap_errors | (quiet31 & runs31);
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      primed  <= '0;
      judged  <= 1'b0;
      errors  <= '0;
    end else if (clear) begin
      history <= '0;
      primed  <= '0;
      judged  <= 1'b0;
      errors  <= '0;
    end else begin
      history <= stream[46:16];
      if (primed != 2'd3) primed <= primed + 2'd1;
      judged <= (primed == 2'd3);
      errors <= judged ? found : 16'd0;
    end
  end

  // ------------------------------------------------------------------------
  // Counts
  // ------------------------------------------------------------------------
  // Each half of the word is counted in a register of its own and the halves
  // are added a word later, so error_count lags errors by two words.
  function automatic logic [3:0] ones8(input logic [7:0] bits);
    logic [1:0] pair [4];
    logic [2:0] quad [2];
    for (int i = 0; i < 4; i++) pair[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
    for (int i = 0; i < 2; i++) quad[i] = {1'b0, pair[2 * i]} + {1'b0, pair[2 * i + 1]};
    return {1'b0, quad[0]} + {1'b0, quad[1]};
  endfunction

  logic [3:0] low_count;
  logic [3:0] high_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_count   <= '0;
      high_count  <= '0;
      error_count <= '0;
      clean_words <= '0;
      clean       <= 1'b0;
    end else if (clear) begin
      low_count   <= '0;
      high_count  <= '0;
      error_count <= '0;
      clean_words <= '0;
      clean       <= 1'b0;
    end else begin
      low_count   <= ones8(errors[7:0]);
      high_count  <= ones8(errors[15:8]);
      error_count <= {1'b0, low_count} + {1'b0, high_count};
      if (primed != 2'd3 || errors != 16'd0) begin
        clean_words <= '0;
        clean       <= 1'b0;
      end else if (clean_words == 7'(CLEAN_WORDS - 1)) begin
        clean <= 1'b1;
      end else begin
        clean_words <= clean_words + 7'd1;
      end
    end
  end

endmodule
