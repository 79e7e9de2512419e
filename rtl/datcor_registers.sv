// ============================================================================
// datcor_registers.sv  register map
// ============================================================================
module datcor_registers #(
  parameter logic [7:0] FINE_HOLD_RESET,
  parameter logic [7:0] FINE_STEP_RESET = 8'd83,
  parameter logic [3:0] RECENTRE_RESET  = 4'd4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_write,
  output logic [7:0]  reg_rdata,

  output logic        restart,
  output logic        clear_loss,
  output logic        clear_unstable,
  output logic [1:0]  prbs_order,
  output logic        pattern,
  output logic [7:0]  fine_hold,
  output logic [7:0]  fine_step,
  output logic [3:0]  recentre_step,
  output logic        scan_start,
  output logic        scan_ones,
  output logic [5:0]  scan_low,
  output logic [5:0]  scan_high,

  input  logic [2:0]  state_code,
  input  logic        lock,
  input  logic        timeout,
  input  logic        loss,
  input  logic        unstable,
  input  logic        reacquire,
  input  logic        count_errors,
  input  logic        stats_valid,
  input  logic [8:0]  stats_votes_quarter,
  input  logic [10:0] stats_errors,
  input  logic [5:0]  stats_integ,
  input  logic        scan_busy,
  input  logic        scan_done,
  input  logic [7:0]  scan_count,
  input  logic [5:0]  scan_open_low,
  input  logic [5:0]  scan_open_high,
  input  logic        scan_open_found,
  input  logic [4:0]  band,
  input  logic [7:0]  fine
);

  // ------------------------------------------------------------------------
  // Addresses
  // ------------------------------------------------------------------------
  localparam logic [3:0] CONTROL      = 4'h0;
  localparam logic [3:0] STATUS       = 4'h1;
  localparam logic [3:0] FINE_HOLD    = 4'h2;
  localparam logic [3:0] FINE_STEP    = 4'h3;
  localparam logic [3:0] RECENTRE     = 4'h4;
  localparam logic [3:0] ERRORS       = 4'h5;
  localparam logic [3:0] SCAN_CONTROL = 4'h6;
  localparam logic [3:0] SCAN_LOW     = 4'h7;
  localparam logic [3:0] SCAN_HIGH    = 4'h8;
  localparam logic [3:0] SCAN_COUNT   = 4'h9;
  localparam logic [3:0] SCAN_OPEN_LO = 4'ha;
  localparam logic [3:0] SCAN_OPEN_HI = 4'hb;
  localparam logic [3:0] BAND_CODE    = 4'hc;
  localparam logic [3:0] FINE_CODE    = 4'hd;
  localparam logic [3:0] INTEG_CODE   = 4'he;
  localparam logic [3:0] VOTES        = 4'hf;

  logic [7:0]  errors;
  logic [11:0] errors_sum;
  logic [5:0]  integ_seen;
  logic [7:0]  votes_seen;

  // ------------------------------------------------------------------------
  // Writes
  // ------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart        <= 1'b0;
      clear_loss     <= 1'b0;
      clear_unstable <= 1'b0;
      prbs_order     <= 2'd0;
      pattern        <= 1'b0;
      fine_hold      <= FINE_HOLD_RESET;
      fine_step      <= FINE_STEP_RESET;
      recentre_step  <= RECENTRE_RESET;
      scan_start     <= 1'b0;
      scan_ones      <= 1'b0;
      scan_low       <= 6'd0;
      scan_high      <= 6'd63;
    end else begin
      restart        <= 1'b0;
      clear_loss     <= 1'b0;
      clear_unstable <= 1'b0;
      scan_start     <= 1'b0;
      if (reg_write) begin
        case (reg_addr)
          CONTROL: begin
            restart        <= reg_wdata[0];
            prbs_order     <= reg_wdata[2:1];
            pattern        <= reg_wdata[3];
            clear_unstable <= reg_wdata[4];
          end
          STATUS:       clear_loss    <= reg_wdata[5];
          FINE_HOLD:    fine_hold     <= reg_wdata;
          FINE_STEP:    fine_step     <= reg_wdata;
          RECENTRE:     recentre_step <= reg_wdata[3:0];
          SCAN_CONTROL: begin
            scan_start <= reg_wdata[0];
            scan_ones  <= reg_wdata[1];
          end
          SCAN_LOW:     scan_low      <= reg_wdata[5:0];
          SCAN_HIGH:    scan_high     <= reg_wdata[5:0];
          default: ;
        endcase
      end
    end
  end

  // ------------------------------------------------------------------------
  // Counts from the word domain
  // ------------------------------------------------------------------------
  // Checker errors count only in check and locked, and saturate at 255.
  assign errors_sum = {4'd0, errors} + {1'b0, stats_errors};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errors     <= '0;
      integ_seen <= 6'd32;
      votes_seen <= '0;
    end else begin
      if (reg_write && reg_addr == ERRORS) begin
        errors <= '0;
      end else if (stats_valid && count_errors) begin
        errors <= (errors_sum > 12'd255) ? 8'd255 : errors_sum[7:0];
      end
      if (stats_valid) begin
        integ_seen <= stats_integ;
        votes_seen <= stats_votes_quarter[8] ? 8'd255 : stats_votes_quarter[7:0];
      end
    end
  end

  // ------------------------------------------------------------------------
  // Reads
  // ------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        CONTROL:      reg_rdata <= {3'd0, unstable, pattern, prbs_order, 1'b0};
        STATUS:       reg_rdata <= {scan_busy, reacquire, loss, timeout, lock, state_code};
        FINE_HOLD:    reg_rdata <= fine_hold;
        FINE_STEP:    reg_rdata <= fine_step;
        RECENTRE:     reg_rdata <= {4'd0, recentre_step};
        ERRORS:       reg_rdata <= errors;
        SCAN_CONTROL: reg_rdata <= {scan_busy, scan_done, 4'd0, scan_ones, 1'b0};
        SCAN_LOW:     reg_rdata <= {2'd0, scan_low};
        SCAN_HIGH:    reg_rdata <= {2'd0, scan_high};
        SCAN_COUNT:   reg_rdata <= scan_count;
        SCAN_OPEN_LO: reg_rdata <= {~scan_open_found, 1'b0, scan_open_low};
        SCAN_OPEN_HI: reg_rdata <= {~scan_open_found, 1'b0, scan_open_high};
        BAND_CODE:    reg_rdata <= {3'd0, band};
        FINE_CODE:    reg_rdata <= fine;
        INTEG_CODE:   reg_rdata <= {2'd0, integ_seen};
        VOTES:        reg_rdata <= votes_seen;
        default:      reg_rdata <= '0;
      endcase
    end
  end

endmodule
