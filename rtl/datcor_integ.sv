// ============================================================================
// datcor_integ.sv  integral accumulator of the votes
// ============================================================================
module datcor_integ (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       enable,
  input  logic [3:0] up_count,
  input  logic [3:0] down_count,
  input  logic       recentre_up,
  input  logic       recentre_down,
  input  logic [3:0] recentre_step,
  output logic [5:0] integ,
  output logic       railed
);

  logic signed [4:0] net;
  logic        [2:0] low;
  logic        [2:0] high;
  logic              pending;
  logic        [3:0] low_sum;
  logic signed [4:0] high_sum;
  logic              carry_up;
  logic              carry_down;
  logic        [6:0] raised;
  logic signed [6:0] lowered;
  logic        [3:0] rail_words;

  // ------------------------------------------------------------------------
  // Accumulator
  // ------------------------------------------------------------------------
  // integ and a 6-bit fraction form one accumulator, so 64 net votes make
  // one integ code. The fraction is kept as two 3-bit halves with the low
  // half's carry pending, and its own carry steps integ a word later, to
  // keep the word-rate paths short. The fraction is 8 high + low + 8 pending,
  // and net is 8 times its top two bits (signed) plus its low three bits.
  // A re-centring step takes the place of that word's votes.
  assign low_sum  = {1'b0, low} + {1'b0, net[2:0]};
  assign high_sum = $signed({2'b00, high}) + $signed({4'd0, pending}) + 5'($signed(net[4:3]));
  assign raised   = {1'b0, integ} + {3'd0, recentre_step};
  assign lowered  = $signed({1'b0, integ}) - $signed({3'd0, recentre_step});

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      net        <= '0;
      low        <= '0;
      high       <= '0;
      pending    <= 1'b0;
      carry_up   <= 1'b0;
      carry_down <= 1'b0;
      integ      <= 6'd32;
    end else if (clear) begin
      net        <= '0;
      low        <= '0;
      high       <= '0;
      pending    <= 1'b0;
      carry_up   <= 1'b0;
      carry_down <= 1'b0;
      integ      <= 6'd32;
    end else begin
      net        <= $signed({1'b0, up_count}) - $signed({1'b0, down_count});
      carry_up   <= 1'b0;
      carry_down <= 1'b0;
      if (recentre_down) begin
        integ <= lowered[6] ? 6'd0 : lowered[5:0];
      end else if (recentre_up) begin
        integ <= raised[6] ? 6'd63 : raised[5:0];
      end else begin
        if (carry_up && integ != 6'd63)  integ <= integ + 6'd1;
        if (carry_down && integ != 6'd0) integ <= integ - 6'd1;
        if (enable) begin
          low     <= low_sum[2:0];
          pending <= low_sum[3];
          high    <= high_sum[2:0];
          // a carry at a rail is dropped and the fraction held at the rail
          if (high_sum[4]) begin
            carry_down <= 1'b1;
            if (integ == 6'd0) {high, low, pending} <= '0;
          end else if (high_sum[3]) begin
            carry_up <= 1'b1;
            if (integ == 6'd63) {high, low, pending} <= {6'h3f, 1'b0};
          end
        end
      end
    end
  end

  // ------------------------------------------------------------------------
  // Rail detection
  // ------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rail_words <= '0;
      railed     <= 1'b0;
    end else if (clear) begin
      rail_words <= '0;
      railed     <= 1'b0;
    end else if (integ == 6'd0 || integ == 6'd63) begin
      if (rail_words == 4'd15) railed <= 1'b1;
      else                     rail_words <= rail_words + 4'd1;
    end else begin
      rail_words <= '0;
    end
  end

endmodule
