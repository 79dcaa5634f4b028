import toucan_pkg::*;

module toucan_output_stage (
  input  logic       clock,
  input  logic       reset_b,
  input  logic       lost,
  input  logic       lost_sync,
  input  state_t     state,
  input  mode_t      mode,
  input  logic [1:0] band,
  input  logic       settled,
  input  logic       parked,
  input  logic       arming,
  input  logic       loss_seen,
  output logic       enable,
  output logic       gate,
  output logic       band1,
  output logic       band2,
  output logic       pfd_enable,
  output logic       pfd_clear,
  output logic       pump_hold,
  output logic       pump_preset,
  output logic       duty_enable,
  output logic       duty_preset,
  output logic       double,
  output logic       sense_spine,
  output logic       select_reference,
  output logic       run,
  output logic       select_reset_b,
  output logic       refloss_clear,
  output logic       locked,
  output logic       reference_lost
);

  logic run_mode;
  logic spine_live;
  logic line_clock_live;

  // loop controls, one clock behind the spine controls
  logic loop_enable;
  logic loop_gate;
  logic loop_band1;
  logic loop_band2;
  logic loop_pfd_enable;
  logic loop_pfd_clear;
  logic loop_pump_hold;
  logic loop_pump_preset;
  logic loop_refloss_clear;
  logic loop_duty_preset;
  logic loop_enable_early;
  logic loop_gate_early;
  logic loop_band1_early;
  logic loop_band2_early;
  logic loop_pfd_enable_early;
  logic loop_pfd_clear_early;
  logic loop_pump_hold_early;
  logic loop_pump_preset_early;
  logic loop_refloss_clear_early;
  logic loop_duty_preset_early;

  // spine controls
  logic spine_duty_enable;
  logic spine_double;
  logic spine_sense;
  logic spine_select_reference;
  logic spine_run;
  logic spine_locked;
  logic dll_selected_before;
  logic [1:0] sense_wait;
  logic select_clear_early;
  logic select_clear;

  assign run_mode = (mode == MODE_TIMES_ONE || mode == MODE_TIMES_TWO);
  assign spine_live = (state == STATE_LOCKED && settled && run_mode);
  assign line_clock_live = spine_run && !spine_select_reference;

  // The loop controls pass one more flop than run and sense_spine, so on every exit from
  // locked the spine is released a clock before any preset or band change reaches the line.
  always_ff @(posedge clock or negedge reset_b) begin
    if (!reset_b) begin
      loop_enable_early        <= 1'b1;
      loop_gate_early          <= 1'b0;
      loop_band1_early         <= 1'b0;
      loop_band2_early         <= 1'b0;
      loop_pfd_enable_early    <= 1'b0;
      loop_pfd_clear_early     <= 1'b1;
      loop_pump_hold_early     <= 1'b1;
      loop_pump_preset_early   <= 1'b0;
      loop_refloss_clear_early <= 1'b1;
      loop_duty_preset_early   <= 1'b1;
      loop_enable              <= 1'b1;
      loop_gate                <= 1'b0;
      loop_band1               <= 1'b0;
      loop_band2               <= 1'b0;
      loop_pfd_enable          <= 1'b0;
      loop_pfd_clear           <= 1'b1;
      loop_pump_hold           <= 1'b1;
      loop_pump_preset         <= 1'b0;
      loop_refloss_clear       <= 1'b1;
      loop_duty_preset         <= 1'b1;
      spine_duty_enable        <= 1'b0;
      spine_double             <= 1'b1;
      spine_sense              <= 1'b0;
      spine_select_reference   <= 1'b0;
      spine_run                <= 1'b0;
      spine_locked             <= 1'b0;
      dll_selected_before      <= 1'b0;
      sense_wait               <= '0;
      select_clear_early       <= 1'b1;
      select_clear             <= 1'b1;
    end else begin
      loop_enable_early        <= !parked;
      loop_gate_early          <= (state == STATE_TRACK || state == STATE_CHECK || state == STATE_LOCKED);
      loop_band1_early         <= (band != 2'd0);
      loop_band2_early         <= (band == 2'd2);
      loop_pfd_enable_early    <= (state != STATE_RESET && state != STATE_FAILED && !arming);
      loop_pfd_clear_early     <= (state == STATE_RESET || state == STATE_PRESET || state == STATE_FAILED);
      loop_pump_hold_early     <= (state == STATE_RESET || state == STATE_PRESET || state == STATE_FAILED);
      loop_pump_preset_early   <= (state == STATE_PRESET);
      loop_refloss_clear_early <= (state == STATE_RESET);
      // the duty integrator has no reset value of its own, so it is preset in reset; standby
      // leaves it alone to save the preset's current
      loop_duty_preset_early   <= (state == STATE_RESET && !parked && !spine_duty_enable);
      loop_enable              <= loop_enable_early;
      loop_gate                <= loop_gate_early;
      loop_band1               <= loop_band1_early;
      loop_band2               <= loop_band2_early;
      loop_pfd_enable          <= loop_pfd_enable_early;
      loop_pfd_clear           <= loop_pfd_clear_early;
      loop_pump_hold           <= loop_pump_hold_early;
      loop_pump_preset         <= loop_pump_preset_early;
      loop_refloss_clear       <= loop_refloss_clear_early;
      loop_duty_preset         <= loop_duty_preset_early;
      // The clock selector lets go of the duty buffer's clock only on that clock's own falling
      // edges, so the duty buffer runs on for two clocks after run falls or select_reference
      // rises.
      dll_selected_before      <= line_clock_live;
      spine_duty_enable        <= (state == STATE_LOCKED && run_mode)
                                  || (spine_duty_enable && (line_clock_live || dll_selected_before));
      // double waits until the spine has been released, so the duty buffer never switches live
      if (!line_clock_live)
        spine_double <= (mode == MODE_TIMES_TWO);

      // the spine is still low for the selector's delay after run rises, so the duty loop is
      // moved to it two clocks later
      if (!(spine_live && line_clock_live))
        sense_wait <= '0;
      else if (sense_wait != 2'(SENSE_CLOCKS - 1))
        sense_wait <= sense_wait + 2'd1;
      spine_sense              <= spine_live && line_clock_live
                                  && sense_wait == 2'(SENSE_CLOCKS - 1);

      // A stopped clock can not release its grant, so the selector is reset in reset: two
      // clocks after run has fallen, or from the synchronised loss flag, which the loss flag
      // itself covers until then. run rises only a clock after the reset is let go.
      select_clear_early       <= (state == STATE_RESET && !spine_run);
      select_clear             <= (select_clear_early && state == STATE_RESET) || lost_sync;
      spine_select_reference   <= (mode == MODE_BYPASS);
      spine_run                <= (spine_live || (mode == MODE_BYPASS && state != STATE_RESET))
                                  && !select_clear;
      spine_locked             <= (state == STATE_LOCKED);
    end
  end

  // a lost reference stops the clock, so it acts through gates alone
  assign enable           = loop_enable;
  assign gate             = loop_gate;
  assign band1            = loop_band1;
  assign band2            = loop_band2;
  assign pfd_enable       = loop_pfd_enable;
  assign pfd_clear        = loop_pfd_clear || lost;
  assign pump_hold        = loop_pump_hold || lost;
  assign pump_preset      = loop_pump_preset;
  assign duty_enable      = spine_duty_enable && !lost;
  assign duty_preset      = loop_duty_preset;
  assign double           = spine_double;
  assign sense_spine      = spine_sense && !lost;
  assign select_reference = spine_select_reference;
  assign run              = spine_run && !lost;
  assign select_reset_b   = !(select_clear || lost);
  assign refloss_clear    = loop_refloss_clear;
  assign locked           = spine_locked && !lost;
  assign reference_lost   = loss_seen || lost;

endmodule
