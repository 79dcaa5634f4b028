import toucan_pkg::*;

module toucan_output_stage (
  input  logic       clock,
  input  logic       reset_b,
  input  logic       lost,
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
  output logic       double,
  output logic       sense_spine,
  output logic       select_reference,
  output logic       run,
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
  logic loop_enable_early;
  logic loop_gate_early;
  logic loop_band1_early;
  logic loop_band2_early;
  logic loop_pfd_enable_early;
  logic loop_pfd_clear_early;
  logic loop_pump_hold_early;
  logic loop_pump_preset_early;
  logic loop_refloss_clear_early;

  // spine controls
  logic spine_duty_enable;
  logic spine_double;
  logic spine_sense;
  logic spine_select_reference;
  logic spine_run;
  logic spine_locked;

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
      loop_enable              <= 1'b1;
      loop_gate                <= 1'b0;
      loop_band1               <= 1'b0;
      loop_band2               <= 1'b0;
      loop_pfd_enable          <= 1'b0;
      loop_pfd_clear           <= 1'b1;
      loop_pump_hold           <= 1'b1;
      loop_pump_preset         <= 1'b0;
      loop_refloss_clear       <= 1'b1;
      spine_duty_enable        <= 1'b0;
      spine_double             <= 1'b1;
      spine_sense              <= 1'b0;
      spine_select_reference   <= 1'b0;
      spine_run                <= 1'b0;
      spine_locked             <= 1'b0;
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
      loop_enable              <= loop_enable_early;
      loop_gate                <= loop_gate_early;
      loop_band1               <= loop_band1_early;
      loop_band2               <= loop_band2_early;
      loop_pfd_enable          <= loop_pfd_enable_early;
      loop_pfd_clear           <= loop_pfd_clear_early;
      loop_pump_hold           <= loop_pump_hold_early;
      loop_pump_preset         <= loop_pump_preset_early;
      loop_refloss_clear       <= loop_refloss_clear_early;
      spine_duty_enable        <= (state == STATE_LOCKED && run_mode);
      // double waits until the spine has been released, so the duty buffer never switches live
      if (!line_clock_live)
        spine_double <= (mode == MODE_TIMES_TWO);
      spine_sense              <= spine_live;
      spine_select_reference   <= (mode == MODE_BYPASS);
      spine_run                <= spine_live || mode == MODE_BYPASS;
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
  assign double           = spine_double;
  assign sense_spine      = spine_sense && !lost;
  assign select_reference = spine_select_reference;
  assign run              = spine_run && !lost;
  assign refloss_clear    = loop_refloss_clear;
  assign locked           = spine_locked && !lost;
  assign reference_lost   = loss_seen || lost;

endmodule
