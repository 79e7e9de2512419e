// ============================================================================
// datcor_margin_scan.sv  monitor threshold sweep
// ============================================================================
module datcor_margin_scan (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] low,
  input  logic [5:0] high,
  input  logic       result_valid,
  input  logic [8:0] result_count,
  output logic [5:0] mon_code,
  output logic       request,
  output logic       busy,
  output logic       done,
  output logic [7:0] count,
  output logic [5:0] open_low,
  output logic [5:0] open_high,
  output logic       open_found
);

  localparam logic [4:0] SETTLE_CYCLES = 5'd16;

  logic       waiting;
  logic [4:0] settle;

  // An open code is one where the monitor never disagreed. Each code waits
  // for the DAC to settle before its count is requested.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mon_code   <= 6'd32;
      request    <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      waiting    <= 1'b0;
      settle     <= '0;
      count      <= '0;
      open_low   <= '0;
      open_high  <= '0;
      open_found <= 1'b0;
    end else if (!busy) begin
      if (start) begin
        busy       <= 1'b1;
        done       <= 1'b0;
        waiting    <= 1'b0;
        settle     <= SETTLE_CYCLES;
        mon_code   <= low;
        open_found <= 1'b0;
      end
    end else if (!waiting) begin
      settle <= settle - 5'd1;
      if (settle == 5'd1) begin
        request <= ~request;
        waiting <= 1'b1;
      end
    end else if (result_valid) begin
      waiting <= 1'b0;
      count   <= result_count[8] ? 8'd255 : result_count[7:0];
      if (result_count == 9'd0) begin
        if (!open_found) open_low <= mon_code;
        open_high  <= mon_code;
        open_found <= 1'b1;
      end
      if (mon_code >= high) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        mon_code <= mon_code + 6'd1;
        settle   <= SETTLE_CYCLES;
      end
    end
  end

endmodule
