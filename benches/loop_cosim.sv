`timescale 1ns/1ps

import toucan_pkg::*;

module loop_cosim (
  input  logic [12:0] from_analog,
  output logic [17:0] to_analog
);

  logic       clock, reset_b, below, above, lost;
  logic [8:1] sample;
  logic       enable, gate, band1, band2, pfd_enable, pfd_clear, pump_hold, pump_preset;
  logic       duty_enable, duty_preset, double, sense_spine, select_reference, run, select_reset_b;
  logic       refloss_clear;
  logic       locked, reference_lost;

  assign {clock, reset_b, below, above, sample, lost} = from_analog;

  // register port idle
  toucan_logic logic_top (
    .clock, .reset_b, .below, .above, .sample, .lost,
    .request(1'b0), .write(1'b0), .address(2'b00), .write_data(8'h00),
    .acknowledge(), .read_data(),
    .enable, .gate, .band1, .band2, .pfd_enable, .pfd_clear, .pump_hold, .pump_preset,
    .duty_enable, .duty_preset, .double, .sense_spine, .select_reference, .run, .select_reset_b,
    .refloss_clear, .locked, .reference_lost
  );

  assign to_analog = {enable, gate, band1, band2, pfd_enable, pfd_clear, pump_hold, pump_preset,
                      duty_enable, duty_preset, double, sense_spine, select_reference, run, select_reset_b,
                      refloss_clear, locked, reference_lost};

  // state trace read back by the bench
  state_t traced_state;
  always_comb traced_state = logic_top.state;

  always @(traced_state or logic_top.restarts or logic_top.band) begin
    $display("logic_trace %0.3f state=%s band=%0d restarts=%0d", $realtime,
             traced_state.name(), logic_top.band, logic_top.restarts);
    $fflush;
  end

  // logic clock count, so a stopped clock shows in the log
  int clocks = 0;

  always @(posedge clock) begin
    clocks <= clocks + 1;
    if (clocks % 16 == 15) begin
      $display("logic_clock %0.3f count=%0d", $realtime, clocks + 1);
      $fflush;
    end
  end

endmodule
