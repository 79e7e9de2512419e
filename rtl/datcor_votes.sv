// ============================================================================
// datcor_votes.sv  early and late votes of the word
// ============================================================================
module datcor_votes (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic [15:0] word_data,
  input  logic [15:0] word_edge,
  output logic [3:0]  up_count,
  output logic [3:0]  down_count
);

  logic [1:0]  last_data;
  logic [1:0]  last_edge;
  logic [16:0] data_run;
  logic [15:0] edge_run;
  logic [7:0]  late;
  logic [7:0]  early;
  logic [7:0]  up;
  logic [7:0]  down;

  // ------------------------------------------------------------------------
  // Alexander votes
  // ------------------------------------------------------------------------
  // One vote per ck0 period from D0, E0, D1, E1 and the next D0, the rule of
  // the ring's own detector, so that integ settles where the proportional
  // path balances. Period 0 is the last one of the previous word, voted with
  // the first bit of this word.
  assign data_run = {word_data[14:0], last_data};
  assign edge_run = {word_edge[13:0], last_edge};

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      late[i]  = (data_run[2 * i] ^ edge_run[2 * i]) | (data_run[2 * i + 1] ^ edge_run[2 * i + 1]);
      early[i] = (edge_run[2 * i] ^ data_run[2 * i + 1]) | (edge_run[2 * i + 1] ^ data_run[2 * i + 2]);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_data <= '0;
      last_edge <= '0;
      up        <= '0;
      down      <= '0;
    end else begin
      last_data <= word_data[15:14];
      last_edge <= word_edge[15:14];
      if (clear) begin
        up   <= '0;
        down <= '0;
      end else begin
        up   <= late & ~early;
        down <= early & ~late;
      end
    end
  end

  // ------------------------------------------------------------------------
  // Counts
  // ------------------------------------------------------------------------
  function automatic logic [3:0] ones8(input logic [7:0] bits);
    logic [3:0] total;
    total = '0;
    for (int i = 0; i < 8; i++) total = total + {3'd0, bits[i]};
    return total;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      up_count   <= '0;
      down_count <= '0;
    end else if (clear) begin
      up_count   <= '0;
      down_count <= '0;
    end else begin
      up_count   <= ones8(up);
      down_count <= ones8(down);
    end
  end

endmodule
