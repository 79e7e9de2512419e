// ============================================================================
// datcor_logic_reset_tb.sv  reset and release test of datcor_logic
// ============================================================================
`timescale 1ps / 1ps

module datcor_logic_reset_tb;

  localparam int REF_HALF_PS  = 5333;   // 93.75 MHz
  localparam int WORD_HALF_PS = 5297;   // about 0.7% faster, unrelated phase
  localparam int OUTPUT_BITS  = 54;

  logic        ref_clk = 1'b0;
  logic        word_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  rx_data = '0;
  logic [7:0]  rx_edge = '0;
  logic [3:0]  rx_mon = '0;
  logic [3:0]  reg_addr = '0;
  logic [7:0]  reg_wdata = '0;
  logic        reg_write = 1'b0;

  logic [4:0]  band;
  logic [7:0]  fine;
  logic        pd_en;
  logic [5:0]  integ;
  logic [5:0]  mon_code;
  logic [15:0] rx_word;
  logic        rx_valid;
  logic        lock;
  logic        timeout;
  logic [7:0]  reg_rdata;

  datcor_logic dut (.*);

  // --------------------------------------------------------------------------
  // Clocks and link data
  // --------------------------------------------------------------------------
  initial begin
    #1700;
    forever #(REF_HALF_PS) ref_clk = ~ref_clk;
  end

  initial begin
    #4100;
    forever #(WORD_HALF_PS) word_clk = ~word_clk;
  end

  // the demux changes a quarter period after each word_clk edge
  integer seed = 7;
  always @(word_clk) begin
    #(WORD_HALF_PS / 2);
    rx_data = $random(seed);
    rx_edge = $random(seed);
    rx_mon  = $random(seed);
  end

  // --------------------------------------------------------------------------
  // Output check
  // --------------------------------------------------------------------------
  integer checked = 0;
  integer unknown = 0;
  logic   checking = 1'b0;

  function automatic logic [OUTPUT_BITS-1:0] outputs();
    return {band, fine, pd_en, integ, mon_code, rx_word, rx_valid, lock, timeout, reg_rdata};
  endfunction

  task automatic check_outputs();
    logic [OUTPUT_BITS-1:0] sample;
    sample = outputs();
    for (int i = 0; i < OUTPUT_BITS; i++) begin
      checked = checked + 1;
      if (sample[i] !== 1'b0 && sample[i] !== 1'b1) unknown = unknown + 1;
    end
  endtask

  always @(negedge ref_clk) if (checking) check_outputs();
  always @(negedge word_clk) if (checking) check_outputs();

  // --------------------------------------------------------------------------
  // Register reads
  // --------------------------------------------------------------------------
  task automatic read_all();
    for (int address = 0; address < 16; address++) begin
      @(posedge ref_clk);
      #100;
      reg_addr = 4'(address);
      @(posedge ref_clk);
      @(negedge ref_clk);
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------
  logic [2:0] state_seen;
  logic       left_start = 1'b0;

  always @(posedge ref_clk) begin
    state_seen = dut.sequencer.state_code;
    if (checking && state_seen != 3'd0) left_start = 1'b1;
  end

  initial begin
    // reset released between clock edges, away from both
    #51_234;
    rst_n = 1'b1;
    checking = 1'b1;
    read_all();
`ifdef INJECT_UNKNOWN
    // known-answer case for the checker itself
    force dut.rx_valid = 1'bx;
    #1_000_000;
    release dut.rx_valid;
`endif
    #20_000_000;
    read_all();

    // second reset while both clocks run
    #3_333;
    checking = 1'b0;
    rst_n = 1'b0;
    #97_777;
    rst_n = 1'b1;
    checking = 1'b1;
    read_all();
    #5_000_000;
    read_all();

    checking = 1'b0;
`ifdef NO_FIGURES
    $finish;
`endif
    if (!left_start) begin
      $display("datcor_logic_reset_tb: the sequencer never left start");
      $display("sequencer_ran = 0");
    end else begin
      $display("sequencer_ran = 1");
    end
    $display("unknown_outputs = %0d", unknown);
    $display("outputs_checked = %0d", checked);
    $finish;
  end

endmodule
