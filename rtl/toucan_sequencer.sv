import toucan_pkg::*;

module toucan_sequencer (
  input  logic       clock,
  input  logic       reset_b,
  input  logic       below,
  input  logic       above,
  input  logic       lost,
  input  mode_t      mode,
  input  logic       band_override,
  input  logic [1:0] band_request,
  input  logic       restart,
  input  logic       check_decided,
  input  verdict_t   check_verdict,
  input  logic       check_timed_out,
  input  logic       lock_lost,
  input  logic       double_applied,
  output state_t     state,
  output logic [1:0] band,
  output logic       settled,
  output logic       parked,
  output logic       arming,
  output logic       loss_seen,
  output logic [2:0] restarts
);

  state_t     state_next;
  logic [1:0] band_next;
  logic [6:0] count;
  logic [6:0] settle_count;
  logic [1:0] stop_count;
  logic [3:0] window_count;
  logic [1:0] attempts;
  logic       below_last;
  logic       above_last;
  logic       below_twice;
  logic       above_twice;
  logic       watch;
  logic       restart_now;
  logic       band_step;
  logic [1:0] band_target;
  logic [1:0] band_requested;
  mode_t      mode_last;
  logic       run_mode;

  assign band_requested = (band_request == 2'd3) ? 2'd2 : band_request;
  assign run_mode = (mode == MODE_TIMES_ONE || mode == MODE_TIMES_TWO);
  assign parked = (state == STATE_RESET && stop_count == 2'(STANDBY_STOP_CLOCKS));

  // the first clock of preset resets the detector's enable flop, so every attempt re-arms it
  assign arming = (state == STATE_PRESET && count == 7'd0);

  // window decisions need two samples in a row
  assign below_twice = below && below_last;
  assign above_twice = above && above_last;
  assign watch = (count >= 7'(TRACK_IGNORE_CLOCKS + 1));

  // next state
  always_comb begin
    state_next  = state;
    band_next   = band;
    restart_now = 1'b0;
    band_step   = 1'b0;
    band_target = band;

    if (lost || restart || (mode == MODE_STANDBY && state != STATE_RESET)
        || (state == STATE_FAILED && mode != mode_last)) begin
      state_next = STATE_RESET;
    end else begin
      case (state)
        STATE_RESET: begin
          if (mode != MODE_STANDBY && count == 7'(RESET_CLOCKS - 1))
            state_next = STATE_PRESET;
        end

        STATE_PRESET: begin
          if (count == 7'(PRESET_CLOCKS - 1))
            state_next = STATE_TRACK;
        end

        STATE_TRACK: begin
          if (watch && below_twice) begin
            band_step = 1'b1;
            band_target = band + 2'd1;
            if (band == 2'd2 || band_override)
              state_next = STATE_FAILED;
            else
              state_next = STATE_PRESET;
          end else if (watch && above_twice) begin
            band_step = 1'b1;
            band_target = band - 2'd1;
            if (band == 2'd0 || band_override)
              state_next = STATE_FAILED;
            else
              state_next = STATE_PRESET;
          end else if (window_count == 4'(WINDOW_CLOCKS - 1) && !below && !above) begin
            state_next = STATE_CHECK;
          end else if (count == 7'(TRACK_WATCHDOG - 1)) begin
            restart_now = 1'b1;
          end
        end

        STATE_CHECK: begin
          if (below_twice || above_twice) begin
            state_next = STATE_TRACK;
          end else if (check_decided) begin
            case (check_verdict)
              VERDICT_LOCK: state_next = STATE_LOCKED;
              VERDICT_BAND_LOWER: begin
                restart_now = 1'b1;
                band_step = 1'b1;
                band_target = band - 2'd1;
                if (band == 2'd0 || band_override)
                  state_next = STATE_FAILED;
              end
              default: restart_now = 1'b1;
            endcase
          end else if (check_timed_out) begin
            restart_now = 1'b1;
          end
        end

        STATE_LOCKED: begin
          if (lock_lost || below_twice || above_twice) begin
            state_next = STATE_TRACK;
          end
        end

        default: ;
      endcase

      if (restart_now && state_next != STATE_FAILED) begin
        if (attempts == 2'(RESTART_LIMIT - 1))
          state_next = STATE_FAILED;
        else
          state_next = STATE_PRESET;
      end

      if (band_step && state_next == STATE_PRESET)
        band_next = band_target;
    end

    if (state_next == STATE_PRESET && state != STATE_PRESET && band_override)
      band_next = band_requested;
    if (restart || (state == STATE_FAILED && state_next == STATE_RESET))
      band_next = band_requested;
  end

  always_ff @(posedge clock or negedge reset_b) begin
    if (!reset_b) begin
      state        <= STATE_RESET;
      band         <= 2'd0;
      count        <= '0;
      stop_count   <= '0;
      window_count <= '0;
      attempts     <= '0;
      below_last   <= 1'b0;
      above_last   <= 1'b0;
      settle_count <= '0;
      settled      <= 1'b0;
      loss_seen    <= 1'b0;
      restarts     <= '0;
      mode_last    <= MODE_TIMES_TWO;
    end else begin
      state      <= state_next;
      band       <= band_next;
      below_last <= below;
      above_last <= above;
      mode_last  <= mode;

      // state timer
      if (state_next != state)
        count <= '0;
      else if (state == STATE_RESET && (mode == MODE_STANDBY || lost))
        count <= '0;
      else if (count != 7'h7f)
        count <= count + 7'd1;

      // standby stop delay
      if (state_next == STATE_RESET && mode == MODE_STANDBY) begin
        if (state == STATE_RESET && stop_count != 2'(STANDBY_STOP_CLOCKS))
          stop_count <= stop_count + 2'd1;
      end else begin
        stop_count <= '0;
      end

      // clocks in the window
      if (state == STATE_TRACK && state_next == STATE_TRACK && count >= 7'(TRACK_IGNORE_CLOCKS)
          && !below && !above)
        window_count <= window_count + 4'd1;
      else
        window_count <= '0;

      // restarts of this search
      if (state_next == STATE_RESET || state_next == STATE_LOCKED)
        attempts <= '0;
      else if (restart_now && attempts != 2'(RESTART_LIMIT - 1))
        attempts <= attempts + 2'd1;

      // restarts since the last restart command, saturating
      if (restart)
        restarts <= '0;
      else if (restart_now && state_next != state && restarts != 3'd7)
        restarts <= restarts + 3'd1;

      // duty settling in locked, started again on leaving bypass and after double has changed
      if (state == STATE_LOCKED && state_next == STATE_LOCKED && run_mode
          && double_applied == (mode == MODE_TIMES_TWO)) begin
        if (settle_count == 7'(SETTLE_CLOCKS - 1))
          settled <= 1'b1;
        else
          settle_count <= settle_count + 7'd1;
      end else begin
        settle_count <= '0;
        settled      <= 1'b0;
      end

      // reference loss, reported until the next lock
      if (lost)
        loss_seen <= 1'b1;
      else if (restart || state_next == STATE_LOCKED && state != STATE_LOCKED)
        loss_seen <= 1'b0;
    end
  end

endmodule
