// ============================================================================
// datcor_prbs_tb.sv  generator against checker, all three orders
// ============================================================================
`timescale 1ns / 1ps

module datcor_prbs_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  order = 2'd0;
  logic [15:0] pattern;
  logic [15:0] flip = '0;
  logic        silence = 1'b0;
  logic [15:0] received;
  logic [4:0]  error_count;
  logic        clean;
  integer      failures = 0;
  integer      errors = 0;

  assign received = silence ? 16'd0 : (pattern ^ flip);

  datcor_prbs_gen prbs_generator (
    .clk(clk), .rst_n(rst_n), .enable(1'b1), .order_select(order), .word(pattern)
  );

  datcor_prbs_check prbs_checker (
    .clk(clk), .rst_n(rst_n), .clear(1'b0), .order_select(order), .word_data(received),
    .error_count(error_count), .clean(clean)
  );

  always #2.5 clk = ~clk;

  always @(posedge clk) if (rst_n) errors <= errors + error_count;

  task automatic expect_range(input integer value, input integer low, input integer high, input string what);
    if ($isunknown(value) || value < low || value > high) begin
      $display("FAIL %s: %0d, expected %0d to %0d", what, value, low, high);
      failures = failures + 1;
    end else begin
      $display("ok   %s: %0d", what, value);
    end
  endtask

  // --------------------------------------------------------------------------
  // One order
  // --------------------------------------------------------------------------
  task automatic run_order(input logic [1:0] select, input string name);
    integer earlier;
    order = select;
    silence = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // clean words once the checker has primed
    repeat (8) @(negedge clk);
    earlier = errors;
    repeat (200) @(negedge clk);
    expect_range(errors - earlier, 0, 0, {name, " errors on its own pattern"});
    expect_range(clean, 1, 1, {name, " clean after 200 words"});

    // one flipped bit: the bit and its two taps, and a run at most
    earlier = errors;
    flip = 16'h0100;
    @(negedge clk);
    flip = '0;
    repeat (10) @(negedge clk);
    expect_range(errors - earlier, 3, 4, {name, " errors for one flipped bit"});
    expect_range(clean, 0, 0, {name, " clean right after the flip"});

    // a silent link counts every bit once the run is longer than the order
    repeat (8) @(negedge clk);
    earlier = errors;
    silence = 1'b1;
    repeat (12) @(negedge clk);
    expect_range(errors - earlier, 100, 192, {name, " errors on a silent link"});
    silence = 1'b0;
  endtask

  initial begin
    run_order(2'd0, "PRBS7");
    run_order(2'd1, "PRBS15");
    run_order(2'd2, "PRBS31");
    $display("prbs_failures = %0d", failures);
    $finish;
  end

endmodule
