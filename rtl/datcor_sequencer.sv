// ============================================================================
// datcor_sequencer.sv  band, frequency and phase acquisition with time-outs
// ============================================================================
module datcor_sequencer #(
  parameter logic [7:0] FINE_RESET
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        restart,
  input  logic        clear_loss,
  input  logic        clear_unstable,
  input  logic [7:0]  fine_hold,
  input  logic [7:0]  fine_step,

  output logic        fd_start,
  output logic [1:0]  fd_length,
  input  logic        fd_finished,
  input  logic [11:0] fd_count,

  input  logic        stats_valid,
  input  logic [10:0] stats_votes,
  input  logic [11:0] stats_net,
  input  logic [5:0]  stats_integ,
  input  logic        check_clean,
  input  logic        railed,

  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic        pd_en,
  output logic        word_run,
  output logic        integ_en,
  output logic        count_errors,
  output logic        recentre_up,
  output logic        recentre_down,
  output logic        lock,
  output logic        timeout,
  output logic        loss,
  output logic        unstable,
  output logic        reacquire,
  output logic [2:0]  state_code
);

  // ------------------------------------------------------------------------
  // States and budgets
  // ------------------------------------------------------------------------
  typedef enum logic [2:0] {
    START     = 3'd0,
    BAND      = 3'd1,
    FREQUENCY = 3'd2,
    PHASE     = 3'd3,
    CHECK     = 3'd4,
    LOCKED    = 3'd5,
    WAIT      = 3'd6
  } state_t;

  // reference cycles at 93.75 MHz
  localparam logic [12:0] START_CYCLES      = 13'd94;    //  1 us
  localparam logic [12:0] BAND_TIMEOUT      = 13'd1875;  // 20 us
  localparam logic [12:0] FREQUENCY_TIMEOUT = 13'd6563;  // 70 us
  localparam logic [12:0] PHASE_TIMEOUT     = 13'd1875;  // 20 us
  localparam logic [12:0] CHECK_TIMEOUT     = 13'd938;   // 10 us

  localparam logic [1:0]  WINDOW_128        = 2'd0;
  localparam logic [1:0]  WINDOW_256        = 2'd1;
  localparam logic [1:0]  WINDOW_1024       = 2'd2;

  localparam logic [10:0] PHASE_VOTES       = 11'd256;
  localparam logic [10:0] LOSS_VOTES        = 11'd64;
  localparam logic [12:0] LOCK_SPAN         = 13'd4;
  localparam logic [12:0] TRIM_SPAN         = 13'd1;
  localparam logic [5:0]  INTEG_HIGH        = 6'd48;
  localparam logic [5:0]  INTEG_LOW         = 6'd15;
  localparam logic [1:0]  PAUSES_FLAGGED    = 2'd3;

  state_t             state;
  logic        [12:0] timer;
  logic        [2:0]  bit_index;
  logic               trimming;
  logic               trim_multiply;
  logic               trim_scale;
  logic               trim_apply;
  logic signed [7:0]  trim_held;
  logic signed [15:0] trim_product;
  logic signed [9:0]  trim_step;
  logic        [1:0]  trim_shift;
  logic               trim_sign;
  logic               trim_moved;
  logic               discard;
  logic               evaluate;
  logic        [1:0]  holdoff;
  logic        [11:0] votes_sum;
  logic signed [12:0] net_sum;
  logic               votes_full;
  logic        [1:0]  pauses;

  // ------------------------------------------------------------------------
  // Window arithmetic
  // ------------------------------------------------------------------------
  logic signed [12:0] window_error;
  logic signed [12:0] lock_error;
  logic signed [7:0]  trim_error;
  logic signed [10:0] trim_scaled;
  logic signed [9:0]  trim_round;
  logic signed [9:0]  trim_delta;
  logic signed [10:0] fine_sum;
  logic        [7:0]  fine_trimmed;
  logic        [11:0] votes_next;
  logic signed [12:0] net_next;
  logic        [12:0] net_magnitude;
  logic               balanced;
  logic               votes_enough;
  logic               fd_done;
  logic               lock_lost;
  logic               lock_exit;

  // A window that ends in the cycle in which a state starts its own was
  // started by the state before, so its count is ignored.
  assign fd_done = fd_finished && !fd_start;

  // target minus count: positive while the ring is slow
  assign window_error = $signed(13'd1024) - $signed({1'b0, fd_count});
  assign lock_error   = window_error[12] ? -window_error : window_error;

  assign trim_error = (window_error > 13'sd127)  ? 8'sd127 :
                      (window_error < -13'sd127) ? -8'sd127 : window_error[7:0];

  // fine moves by error times step (Q2.6), rounded, and by at least one code.
  // The product is shifted to one bit below the point before the rounding
  // add, which keeps that add to 11 bits and gives the same result.
  assign trim_scaled  = 11'(trim_product >>> (5 + trim_shift));
  assign trim_round   = 10'((trim_scaled + 11'sd1) >>> 1);
  assign trim_delta   = (trim_round != 10'sd0) ? trim_round :
                        trim_product[15] ? -10'sd1 : 10'sd1;
  assign fine_sum     = $signed({3'd0, fine}) + 11'(trim_step);
  assign fine_trimmed = (fine_sum > 11'sd255) ? 8'd255 :
                        (fine_sum < 11'sd0)   ? 8'd0 : fine_sum[7:0];

  // The sums of the phase state are judged a cycle after they are taken.
  assign votes_next    = votes_sum + {1'b0, stats_votes};
  assign net_next      = net_sum + $signed({stats_net[11], stats_net});
  assign net_magnitude = net_sum[12] ? 13'(-net_sum) : 13'(net_sum);
  assign balanced      = ({net_magnitude, 3'b000} <= {4'd0, votes_sum});
  assign votes_enough  = votes_sum >= {1'b0, PHASE_VOTES};

  assign lock_lost = railed || (fd_done && lock_error > LOCK_SPAN);
  assign lock_exit = state == LOCKED && lock_lost && !restart && !timeout;

  // ------------------------------------------------------------------------
  // Transitions
  // ------------------------------------------------------------------------
  // The enables are registered from the next state. Decoded from the state,
  // they could glitch on its way from 011 to 100 or 101, and they cross into
  // the word domain or leave the logic.
  task automatic enter(input state_t next);
    state        <= next;
    pd_en        <= next == PHASE || next == CHECK || next == LOCKED;
    integ_en     <= next == PHASE || next == CHECK || next == LOCKED;
    word_run     <= next == PHASE || next == CHECK || next == LOCKED || next == WAIT;
    count_errors <= next == CHECK || next == LOCKED;
    lock         <= next == LOCKED;
  endtask

  // Band and frequency hold every enable low, so they set the flag alone.
  task automatic time_out();
    timeout  <= 1'b1;
    pd_en    <= 1'b0;
    integ_en <= 1'b0;
  endtask

  // ------------------------------------------------------------------------
  // State machine
  // ------------------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= START;
      timer         <= '0;
      bit_index     <= '0;
      trimming      <= 1'b0;
      trim_multiply <= 1'b0;
      trim_scale    <= 1'b0;
      trim_apply    <= 1'b0;
      trim_held     <= '0;
      trim_product  <= '0;
      trim_step     <= '0;
      trim_shift    <= '0;
      trim_sign     <= 1'b0;
      trim_moved    <= 1'b0;
      discard       <= 1'b0;
      evaluate      <= 1'b0;
      holdoff       <= '0;
      votes_sum     <= '0;
      net_sum       <= '0;
      votes_full    <= 1'b0;
      pauses        <= '0;
      band          <= 5'd16;
      fine          <= FINE_RESET;
      fd_start      <= 1'b0;
      fd_length     <= WINDOW_128;
      recentre_up   <= 1'b0;
      recentre_down <= 1'b0;
      timeout       <= 1'b0;
      loss          <= 1'b0;
      reacquire     <= 1'b0;
      pd_en         <= 1'b0;
      integ_en      <= 1'b0;
      word_run      <= 1'b0;
      count_errors  <= 1'b0;
      lock          <= 1'b0;
    end else begin
      fd_start <= 1'b0;
      timer    <= timer + 13'd1;
      if (clear_loss) loss <= 1'b0;

      if (restart) begin
        enter(START);
        timer     <= '0;
        band      <= 5'd16;
        fine      <= fine_hold;
        timeout   <= 1'b0;
        loss      <= 1'b0;
        reacquire <= 1'b0;
        pauses    <= '0;
      end else if (!timeout) begin
        case (state)
          START: begin
            band <= 5'd16;
            fine <= fine_hold;
            if (timer >= START_CYCLES) begin
              enter(BAND);
              timer     <= '0;
              bit_index <= 3'd4;
              fd_start  <= 1'b1;
              fd_length <= WINDOW_128;
            end
          end

          // keep a band bit only while the ring counts below target
          BAND: begin
            if (timer >= BAND_TIMEOUT) begin
              timeout <= 1'b1;
            end else if (fd_done) begin
              if (fd_count >= 12'd128) band[bit_index] <= 1'b0;
              if (bit_index == 3'd0) begin
                enter(FREQUENCY);
                timer     <= '0;
                bit_index <= 3'd7;
                trimming  <= 1'b0;
                fine      <= 8'd128;
                fd_length <= WINDOW_256;
              end else begin
                band[bit_index - 3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
              end
              fd_start <= 1'b1;
            end
          end

          FREQUENCY: begin
            trim_multiply <= 1'b0;
            trim_scale    <= 1'b0;
            trim_apply    <= 1'b0;
            if (timer >= FREQUENCY_TIMEOUT) begin
              timeout <= 1'b1;
            end else if (trim_apply) begin
              fine       <= fine_trimmed;
              trim_sign  <= trim_held[7];
              trim_moved <= 1'b1;
            end else if (trim_scale) begin
              // The next window starts a cycle ahead of its fine code, as it
              // did before the step was registered. Its 16 settling cycles
              // cover the late code.
              trim_step  <= trim_delta;
              trim_apply <= 1'b1;
              fd_start   <= 1'b1;
            end else if (trim_multiply) begin
              trim_product <= trim_held * $signed({1'b0, fine_step});
              trim_scale   <= 1'b1;
            end else if (fd_done && !trimming) begin
              if (fd_count >= 12'd256) fine[bit_index] <= 1'b0;
              if (bit_index == 3'd0) begin
                trimming   <= 1'b1;
                trim_shift <= '0;
                trim_moved <= 1'b0;
                fd_length  <= WINDOW_1024;
              end else begin
                fine[bit_index - 3'd1] <= 1'b1;
                bit_index <= bit_index - 3'd1;
              end
              fd_start <= 1'b1;
            end else if (fd_done) begin
              if (lock_error <= TRIM_SPAN) begin
                enter(PHASE);
                timer      <= '0;
                discard    <= 1'b1;
                evaluate   <= 1'b0;
                votes_sum  <= '0;
                net_sum    <= '0;
                votes_full <= 1'b0;
              end else begin
                // Each reversal of the error halves the step, because a
                // count error of two can lie under three fine steps from
                // the answer and the full step then only swaps its sign.
                trim_held     <= trim_error;
                trim_multiply <= 1'b1;
                if (trim_moved && trim_error[7] != trim_sign && trim_shift != 2'd3)
                  trim_shift <= trim_shift + 2'd1;
              end
            end
          end

          // balanced votes, and enough of them to rule out a silent link
          PHASE: begin
            if (timer >= PHASE_TIMEOUT) begin
              // Too few votes in a re-acquisition is a pause of the far end,
              // which waits for transitions again unless it ends the fourth
              // re-acquisition in a row.
              if (reacquire && !votes_full && !votes_enough && pauses != PAUSES_FLAGGED) begin
                enter(WAIT);
                loss    <= 1'b1;
                discard <= 1'b1;
                pauses  <= pauses + 2'd1;
              end else begin
                time_out();
              end
            end else if (evaluate) begin
              evaluate <= 1'b0;
              if (votes_enough) begin
                votes_sum  <= '0;
                net_sum    <= '0;
                votes_full <= 1'b1;
                if (balanced) begin
                  timer <= '0;
                  if (reacquire) begin
                    enter(LOCKED);
                    holdoff   <= 2'd0;
                    pauses    <= '0;
                    fd_start  <= 1'b1;
                    fd_length <= WINDOW_1024;
                  end else begin
                    enter(CHECK);
                  end
                end
              end
            end else if (stats_valid) begin
              if (discard) begin
                discard <= 1'b0;
              end else begin
                votes_sum <= votes_next;
                net_sum   <= net_next;
                evaluate  <= 1'b1;
              end
            end
          end

          CHECK: begin
            if (timer >= CHECK_TIMEOUT) begin
              time_out();
            end else if (check_clean) begin
              enter(LOCKED);
              timer     <= '0;
              holdoff   <= 2'd0;
              pauses    <= '0;
              fd_start  <= 1'b1;
              fd_length <= WINDOW_1024;
            end
          end

          LOCKED: begin
            timer <= '0;
            if (lock_lost) begin
              enter(BAND);
              reacquire <= 1'b1;
              band      <= 5'd16;
              fine      <= fine_hold;
              bit_index <= 3'd4;
              fd_start  <= 1'b1;
              fd_length <= WINDOW_128;
            end else if (stats_valid && stats_votes < LOSS_VOTES) begin
              enter(WAIT);
              loss    <= 1'b1;
              discard <= 1'b1;
            end else begin
              if (fd_done) fd_start <= 1'b1;
              if (stats_valid) begin
                if (holdoff != 2'd0) begin
                  holdoff <= holdoff - 2'd1;
                end else if (stats_integ >= INTEG_HIGH && fine != 8'd255) begin
                  fine          <= fine + 8'd1;
                  recentre_down <= ~recentre_down;
                  holdoff       <= 2'd2;
                end else if (stats_integ <= INTEG_LOW && fine != 8'd0) begin
                  fine        <= fine - 8'd1;
                  recentre_up <= ~recentre_up;
                  holdoff     <= 2'd2;
                end
              end
            end
          end

          // transitions are back once a window holds enough votes
          WAIT: begin
            timer <= '0;
            if (stats_valid) begin
              if (discard) begin
                discard <= 1'b0;
              end else if (stats_votes >= LOSS_VOTES) begin
                enter(BAND);
                reacquire <= 1'b1;
                band      <= 5'd16;
                fine      <= fine_hold;
                bit_index <= 3'd4;
                fd_start  <= 1'b1;
                fd_length <= WINDOW_128;
              end
            end
          end

          default: enter(START);
        endcase
      end
    end
  end

  assign state_code = state;

  // ------------------------------------------------------------------------
  // Lock stability
  // ------------------------------------------------------------------------
  // The first exit from locked opens a window of 2^16 cycles (699 us), and
  // the fourth exit inside it sets unstable. A re-acquisition takes about
  // 55 us and leaves locked once, while a far end just beyond the lock range
  // leaves every 70 us or so.
  localparam logic [2:0] UNSTABLE_EXITS = 3'd4;

  logic [15:0] exit_window;
  logic [2:0]  exits;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      exits       <= '0;
      exit_window <= '0;
      unstable    <= 1'b0;
    end else if (restart || clear_unstable) begin
      exits       <= '0;
      exit_window <= '0;
      unstable    <= 1'b0;
    end else begin
      if (exits == UNSTABLE_EXITS) unstable <= 1'b1;
      if (lock_exit && exits != UNSTABLE_EXITS) begin
        exits <= exits + 3'd1;
      end else if (exit_window == 16'hffff) begin
        exits <= '0;
      end
      exit_window <= (exits == 3'd0) ? 16'd0 : exit_window + 16'd1;
    end
  end

endmodule
