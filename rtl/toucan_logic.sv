`timescale 1ns/1ps

import toucan_pkg::*;

module toucan_logic (
  input  logic       clock,
  input  logic       reset_b,
  input  logic       below,
  input  logic       above,
  input  logic [8:1] sample,
  input  logic       lost,
  input  logic       request,
  input  logic       write,
  input  logic [1:0] address,
  input  logic [7:0] write_data,
  output logic       acknowledge,
  output logic [7:0] read_data,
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

  logic       reset_sync_b;
  logic       below_sync;
  logic       above_sync;
  logic [8:1] sample_sync;
  logic       lost_sync;
  logic       request_sync;
  state_t     state;
  mode_t      mode;
  logic       band_override;
  logic [1:0] band_request;
  logic       restart;
  logic [1:0] band;
  logic       settled;
  logic       parked;
  logic       arming;
  logic       loss_seen;
  logic [2:0] restarts;
  logic [7:0] status;
  logic       check_decided;
  verdict_t   check_verdict;
  logic       check_timed_out;
  logic       lock_lost;
  logic       checking;
  logic       watching;
  logic       search_failed;
  logic       in_lock;

  // reset asserts at once and releases on the clock
  toucan_synchronizer #(.WIDTH(1)) reset_synchronizer (
    .clock(clock), .reset_b(reset_b), .in(1'b1), .out(reset_sync_b)
  );

  toucan_synchronizer #(.WIDTH(12)) input_synchronizer (
    .clock(clock), .reset_b(reset_sync_b),
    .in({below, above, sample, lost, request}),
    .out({below_sync, above_sync, sample_sync, lost_sync, request_sync})
  );

  // named wires, because Icarus 13 reads an enum comparison in a port connection as 0
  assign checking = (state == STATE_CHECK);
  assign watching = (state == STATE_LOCKED);
  assign search_failed = (state == STATE_FAILED);
  assign in_lock = (state == STATE_LOCKED);
  assign status = {restarts, band, loss_seen, search_failed, in_lock};

  toucan_registers registers (
    .clock(clock), .reset_b(reset_sync_b),
    .request(request_sync), .write(write), .address(address), .write_data(write_data),
    .status(status), .acknowledge(acknowledge), .read_data(read_data),
    .mode(mode), .band_override(band_override), .band(band_request), .restart(restart)
  );

  toucan_tap_check tap_check (
    .clock(clock), .reset_b(reset_sync_b),
    .checking(checking), .watching(watching),
    .sample(sample_sync),
    .decided(check_decided), .verdict(check_verdict), .timed_out(check_timed_out),
    .lock_lost(lock_lost)
  );

  toucan_sequencer sequencer (
    .clock(clock), .reset_b(reset_sync_b),
    .below(below_sync), .above(above_sync), .lost(lost_sync),
    .mode(mode), .band_override(band_override), .band_request(band_request), .restart(restart),
    .check_decided(check_decided), .check_verdict(check_verdict),
    .check_timed_out(check_timed_out), .lock_lost(lock_lost), .double_applied(double),
    .state(state), .band(band), .settled(settled), .parked(parked),
    .arming(arming), .loss_seen(loss_seen), .restarts(restarts)
  );

  toucan_output_stage output_stage (
    .clock(clock), .reset_b(reset_sync_b), .lost(lost), .lost_sync(lost_sync),
    .state(state), .mode(mode), .band(band), .settled(settled), .parked(parked),
    .arming(arming),
    .loss_seen(loss_seen),
    .enable(enable), .gate(gate), .band1(band1), .band2(band2),
    .pfd_enable(pfd_enable), .pfd_clear(pfd_clear), .pump_hold(pump_hold),
    .pump_preset(pump_preset), .duty_enable(duty_enable), .duty_preset(duty_preset),
    .double(double),
    .sense_spine(sense_spine), .select_reference(select_reference), .run(run),
    .select_reset_b(select_reset_b), .refloss_clear(refloss_clear), .locked(locked), .reference_lost(reference_lost)
  );

endmodule
