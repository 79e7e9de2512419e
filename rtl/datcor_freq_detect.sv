// ============================================================================
// datcor_freq_detect.sv  word_clk count over reference windows
// ============================================================================
module datcor_freq_detect (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] word_gray,
  input  logic        start,
  input  logic [1:0]  length,
  output logic        done,
  output logic [11:0] count
);

  localparam logic [4:0] SETTLE_CYCLES = 5'd16;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    COUNT
  } phase_t;

  logic [11:0] gray_seen;
  logic [11:0] word_binary;
  logic [11:0] first;
  logic [10:0] remaining;
  logic [4:0]  settle;
  phase_t      phase;

  // ------------------------------------------------------------------------
  // Gray count from the word domain
  // ------------------------------------------------------------------------
  datcor_sync #(.WIDTH(12)) gray_sync (
    .clk(clk), .rst_n(rst_n), .d(word_gray), .q(gray_seen)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_binary <= '0;
    end else begin
      for (int i = 11; i >= 0; i--)
        word_binary[i] <= ^(gray_seen >> i);
    end
  end

  // ------------------------------------------------------------------------
  // Window
  // ------------------------------------------------------------------------
  // A new start restarts the window. The settling time lets a code change
  // reach the ring and the crossing before the first sample.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= IDLE;
      settle    <= '0;
      remaining <= '0;
      first     <= '0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done <= 1'b0;
      if (start) begin
        phase  <= SETTLE;
        settle <= SETTLE_CYCLES;
      end else begin
        case (phase)
          SETTLE: begin
            settle <= settle - 5'd1;
            if (settle == 5'd1) begin
              phase <= COUNT;
              first <= word_binary;
              case (length)
                2'd0:    remaining <= 11'd127;
                2'd1:    remaining <= 11'd255;
                default: remaining <= 11'd1023;
              endcase
            end
          end
          COUNT: begin
            remaining <= remaining - 11'd1;
            if (remaining == 11'd0) begin
              phase <= IDLE;
              done  <= 1'b1;
              count <= word_binary - first;
            end
          end
          default: ;
        endcase
      end
    end
  end

endmodule
