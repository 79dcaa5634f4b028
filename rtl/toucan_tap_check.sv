import toucan_pkg::*;

module toucan_tap_check (
  input  logic       clock,
  input  logic       reset_b,
  input  logic       checking,
  input  logic       watching,
  input  logic [8:1] sample,
  output logic       decided,
  output verdict_t   verdict,
  output logic       timed_out,
  output logic       lock_lost
);

  logic [3:0] odd;
  logic       tap2;
  logic       tap6;
  logic [5:0] key;
  logic [5:0] last_key;
  logic [2:0] run_length;
  logic [2:0] run_length_next;
  logic [5:0] check_clocks;
  logic       fresh;
  logic [3:0] wrong_history;
  logic       wrong;
  logic [2:0] wrong_count;

  // taps 4 and 8 sit on the sampling edge at lock and are never decoded
  assign odd = {sample[1], sample[3], sample[5], sample[7]};
  assign key = (odd == 4'b1100) ? {odd, tap2, tap6} : {odd, 2'b00};
  assign wrong = !(odd == 4'b1100 && !tap2 && tap6);

  // Samples taken in track are still in the synchroniser for the first two clocks of check,
  // so those are skipped, as the window flags are at the start of track.
  assign fresh = (check_clocks >= 6'(SYNCHRONIZER_DEPTH));

  // four agreeing samples
  assign run_length_next = (run_length != 0 && key == last_key) ? run_length + 3'd1 : 3'd1;
  assign decided = checking && fresh && run_length_next == 3'(CHECK_AGREEING);
  assign timed_out = checking && !decided && check_clocks == 6'(CHECK_TIMEOUT - 1);

  always_ff @(posedge clock or negedge reset_b) begin
    if (!reset_b) begin
      last_key     <= '0;
      run_length   <= '0;
      check_clocks <= '0;
    end else if (checking && !decided) begin
      last_key     <= key;
      run_length   <= fresh ? run_length_next : 3'd0;
      check_clocks <= check_clocks + 6'd1;
    end else begin
      run_length   <= '0;
      check_clocks <= '0;
    end
  end

  // pattern decode
  assign tap2 = sample[2];
  assign tap6 = sample[6];

  always_comb begin
    if (odd == 4'b1100 && !tap2 && tap6)
      verdict = VERDICT_LOCK;
    else if (odd == 4'b1100 && tap2 && !tap6)
      verdict = VERDICT_BAND_LOWER;
    else if (odd == 4'b1010)
      verdict = VERDICT_BAND_LOWER;
    else
      verdict = VERDICT_SAME_BAND;
  end

  // loss of lock, two wrong in the last four samples
  always_ff @(posedge clock or negedge reset_b) begin
    if (!reset_b)
      wrong_history <= '0;
    else if (watching)
      wrong_history <= {wrong_history[2:0], wrong};
    else
      wrong_history <= '0;
  end

  assign wrong_count = 3'(wrong_history[0]) + 3'(wrong_history[1]) + 3'(wrong_history[2]) + 3'(wrong);
  assign lock_lost = watching && wrong_count >= 3'd2;

endmodule
