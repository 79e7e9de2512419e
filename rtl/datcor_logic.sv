// ============================================================================
// datcor_logic.sv  receiver logic top level
// ============================================================================
module datcor_logic (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        word_clk,

  input  logic [7:0]  rx_data,
  input  logic [7:0]  rx_edge,
  input  logic [3:0]  rx_mon,

  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic        pd_en,
  output logic [5:0]  integ,
  output logic [5:0]  mon_code,

  output logic [15:0] rx_word,
  output logic        rx_valid,
  output logic        lock,
  output logic        timeout,

  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic        reg_write,
  output logic [7:0]  reg_rdata
);

  // The ring bench places its bands with fine at this code, so the band
  // search holds fine here too.
  localparam logic [7:0] FINE_HOLD = 8'd100;

  // ------------------------------------------------------------------------
  // Resets
  // ------------------------------------------------------------------------
  logic word_rst_n;
  logic ref_rst_n;

  datcor_reset_sync word_reset (.clk(word_clk), .rst_n(rst_n), .rst_n_sync(word_rst_n));
  datcor_reset_sync ref_reset  (.clk(ref_clk),  .rst_n(rst_n), .rst_n_sync(ref_rst_n));

  // ------------------------------------------------------------------------
  // Reference-domain signals
  // ------------------------------------------------------------------------
  logic        restart;
  logic        clear_loss;
  logic        clear_unstable;
  logic [1:0]  prbs_order;
  logic        pattern;
  logic [7:0]  fine_hold;
  logic [7:0]  fine_step;
  logic [3:0]  recentre_step;
  logic        scan_start;
  logic        scan_ones;
  logic [5:0]  scan_low;
  logic [5:0]  scan_high;
  logic        fd_start /*verilator public_flat_rd*/;
  logic [1:0]  fd_length;
  logic        fd_done  /*verilator public_flat_rd*/;
  logic [11:0] fd_count;
  logic        word_run;
  logic        integ_en;
  logic        count_errors;
  logic        recentre_up;
  logic        recentre_down;
  logic        loss;
  logic        unstable;
  logic        reacquire;
  logic [2:0]  state_code;
  logic        scan_request;
  logic        scan_busy;
  logic        scan_done;
  logic [7:0]  scan_count;
  logic [5:0]  scan_open_low;
  logic [5:0]  scan_open_high;
  logic        scan_open_found;
  logic        stats_valid;
  logic [10:0] stats_votes;
  logic [11:0] stats_net;
  logic [10:0] stats_errors;
  logic [5:0]  stats_integ;
  logic        scan_result_valid;
  logic [8:0]  scan_result;
  logic        check_clean;
  logic        railed;

  // ------------------------------------------------------------------------
  // Word-domain signals
  // ------------------------------------------------------------------------
  logic [15:0] word_data;
  logic [15:0] word_edge;
  logic [7:0]  word_mon;
  logic [11:0] word_gray;
  logic        word_clear;
  logic        run_seen;
  logic        integ_en_seen;
  logic        lock_seen;
  logic [1:0]  order_seen;
  logic        pattern_seen;
  logic        ones_seen;
  logic [3:0]  recentre_step_seen;
  logic        recentre_up_seen;
  logic        recentre_down_seen;
  logic        recentre_up_last;
  logic        recentre_down_last;
  logic        scan_request_seen;
  logic [3:0]  up_count;
  logic [3:0]  down_count;
  logic [4:0]  error_count;
  logic        clean;
  logic        integ_railed;
  logic        window_done;
  logic [10:0] window_votes;
  logic [11:0] window_net;
  logic [10:0] window_errors;
  logic [5:0]  window_integ;
  logic        margin_done;
  logic [8:0]  margin_count;
  logic [15:0] pattern_word;

  // ------------------------------------------------------------------------
  // Reference to word domain
  // ------------------------------------------------------------------------
  // The settings are static while their functions run, so a bus of two-flop
  // synchronisers is enough for them.
  datcor_sync #(.WIDTH(3)) level_sync (
    .clk(word_clk), .rst_n(word_rst_n),
    .d({word_run, integ_en, lock}),
    .q({run_seen, integ_en_seen, lock_seen})
  );

  datcor_sync #(.WIDTH(8), .RESET_VALUE(8'h04)) setting_sync (
    .clk(word_clk), .rst_n(word_rst_n),
    .d({prbs_order, pattern, scan_ones, recentre_step}),
    .q({order_seen, pattern_seen, ones_seen, recentre_step_seen})
  );

  datcor_sync #(.WIDTH(3)) toggle_sync (
    .clk(word_clk), .rst_n(word_rst_n),
    .d({recentre_up, recentre_down, scan_request}),
    .q({recentre_up_seen, recentre_down_seen, scan_request_seen})
  );

  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      recentre_up_last   <= 1'b0;
      recentre_down_last <= 1'b0;
    end else begin
      recentre_up_last   <= recentre_up_seen;
      recentre_down_last <= recentre_down_seen;
    end
  end

  // The clear has its own register, so its wide fanout starts at a flop.
  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) word_clear <= 1'b1;
    else             word_clear <= !run_seen;
  end

  // ------------------------------------------------------------------------
  // Word domain
  // ------------------------------------------------------------------------
  datcor_capture capture (
    .clk(word_clk), .rst_n(word_rst_n),
    .rx_data(rx_data), .rx_edge(rx_edge), .rx_mon(rx_mon),
    .word_data(word_data), .word_edge(word_edge), .word_mon(word_mon)
  );

  datcor_word_counter word_counter (
    .clk(word_clk), .rst_n(word_rst_n), .gray(word_gray)
  );

  datcor_votes votes (
    .clk(word_clk), .rst_n(word_rst_n), .clear(word_clear),
    .word_data(word_data), .word_edge(word_edge),
    .up_count(up_count), .down_count(down_count)
  );

  datcor_integ integrator (
    .clk(word_clk), .rst_n(word_rst_n), .clear(word_clear), .enable(integ_en_seen),
    .up_count(up_count), .down_count(down_count),
    .recentre_up(recentre_up_seen != recentre_up_last),
    .recentre_down(recentre_down_seen != recentre_down_last),
    .recentre_step(recentre_step_seen),
    .integ(integ), .railed(integ_railed)
  );

  datcor_prbs_check prbs_checker (
    .clk(word_clk), .rst_n(word_rst_n), .clear(word_clear),
    .order_select(order_seen), .word_data(word_data),
    .error_count(error_count), .clean(clean)
  );

  datcor_prbs_gen prbs_generator (
    .clk(word_clk), .rst_n(word_rst_n), .enable(pattern_seen),
    .order_select(order_seen), .word(pattern_word)
  );

  datcor_word_stats stats (
    .clk(word_clk), .rst_n(word_rst_n), .clear(word_clear),
    .up_count(up_count), .down_count(down_count),
    .error_count(error_count), .integ(integ),
    .window_done(window_done), .window_votes(window_votes), .window_net(window_net),
    .window_errors(window_errors), .window_integ(window_integ)
  );

  datcor_margin_count margin (
    .clk(word_clk), .rst_n(word_rst_n), .clear(word_clear),
    .request(scan_request_seen), .count_ones(ones_seen),
    .word_data(word_data), .word_mon(word_mon),
    .done(margin_done), .count(margin_count)
  );

  always_ff @(posedge word_clk or negedge word_rst_n) begin
    if (!word_rst_n) begin
      rx_word  <= '0;
      rx_valid <= 1'b0;
    end else begin
      rx_word  <= pattern_seen ? pattern_word : word_data;
      rx_valid <= lock_seen;
    end
  end

  // ------------------------------------------------------------------------
  // Word to reference domain
  // ------------------------------------------------------------------------
  datcor_crossing #(.WIDTH(40)) stats_crossing (
    .src_clk(word_clk), .src_rst_n(word_rst_n), .src_load(window_done),
    .src_data({window_votes, window_net, window_errors, window_integ}),
    .dst_clk(ref_clk), .dst_rst_n(ref_rst_n), .dst_valid(stats_valid),
    .dst_data({stats_votes, stats_net, stats_errors, stats_integ})
  );

  datcor_crossing #(.WIDTH(9)) margin_crossing (
    .src_clk(word_clk), .src_rst_n(word_rst_n), .src_load(margin_done),
    .src_data(margin_count),
    .dst_clk(ref_clk), .dst_rst_n(ref_rst_n), .dst_valid(scan_result_valid),
    .dst_data(scan_result)
  );

  datcor_sync #(.WIDTH(2)) flag_sync (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .d({clean, integ_railed}), .q({check_clean, railed})
  );

  // ------------------------------------------------------------------------
  // Reference domain
  // ------------------------------------------------------------------------
  datcor_freq_detect freq_detect (
    .clk(ref_clk), .rst_n(ref_rst_n), .word_gray(word_gray),
    .start(fd_start), .length(fd_length), .done(fd_done), .count(fd_count)
  );

  datcor_sequencer #(.FINE_RESET(FINE_HOLD)) sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .restart(restart), .clear_loss(clear_loss), .clear_unstable(clear_unstable),
    .fine_hold(fine_hold), .fine_step(fine_step),
    .fd_start(fd_start), .fd_length(fd_length), .fd_finished(fd_done), .fd_count(fd_count),
    .stats_valid(stats_valid), .stats_votes(stats_votes), .stats_net(stats_net),
    .stats_integ(stats_integ), .check_clean(check_clean), .railed(railed),
    .band(band), .fine(fine), .pd_en(pd_en), .word_run(word_run), .integ_en(integ_en),
    .count_errors(count_errors), .recentre_up(recentre_up), .recentre_down(recentre_down),
    .lock(lock), .timeout(timeout), .loss(loss), .unstable(unstable), .reacquire(reacquire),
    .state_code(state_code)
  );

  datcor_margin_scan margin_scan (
    .clk(ref_clk), .rst_n(ref_rst_n), .start(scan_start),
    .low(scan_low), .high(scan_high),
    .result_valid(scan_result_valid), .result_count(scan_result),
    .mon_code(mon_code), .request(scan_request), .busy(scan_busy), .done(scan_done),
    .count(scan_count), .open_low(scan_open_low), .open_high(scan_open_high),
    .open_found(scan_open_found)
  );

  datcor_registers #(.FINE_HOLD_RESET(FINE_HOLD)) registers (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .restart(restart), .clear_loss(clear_loss), .clear_unstable(clear_unstable),
    .prbs_order(prbs_order), .pattern(pattern),
    .fine_hold(fine_hold), .fine_step(fine_step), .recentre_step(recentre_step),
    .scan_start(scan_start), .scan_ones(scan_ones), .scan_low(scan_low), .scan_high(scan_high),
    .state_code(state_code), .lock(lock), .timeout(timeout), .loss(loss), .unstable(unstable),
    .reacquire(reacquire), .count_errors(count_errors),
    .stats_valid(stats_valid), .stats_votes_quarter(stats_votes[10:2]), .stats_errors(stats_errors),
    .stats_integ(stats_integ),
    .scan_busy(scan_busy), .scan_done(scan_done), .scan_count(scan_count),
    .scan_open_low(scan_open_low), .scan_open_high(scan_open_high),
    .scan_open_found(scan_open_found),
    .band(band), .fine(fine)
  );

endmodule
