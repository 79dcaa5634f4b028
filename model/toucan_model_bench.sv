`timescale 1ns/1fs

module toucan_model_bench #(
  parameter real vdd_level = 1.8,
  parameter integer forced_presets = 0,
  parameter integer forced_band = 0,
  parameter real forced_preset_offset = 0.0,
  parameter integer stuck_attempts = 0
);

  real fref_mhz = 200.0;
  real duty = 0.5;
  real stop_ns = 4000.0;
  real phase_step_ns = 0.5;
  real period_step = 0.01;
  integer reentry = 0;
  integer steps = 0;
  integer settle_cycles = 40;
  integer step_spacing = 60;
  integer trace = 0;
  integer start_band = -1;

  logic reference = 1'b0;
  logic reset_b = 1'b1;
  logic request = 1'b0;
  logic write = 1'b0;
  logic [1:0] address = 2'd0;
  logic [7:0] write_data = 8'd0;
  logic acknowledge, spine, locked, reference_lost;
  logic [7:0] read_data;

  toucan_model #(
    .vdd_level(vdd_level), .forced_presets(forced_presets), .forced_band(forced_band),
    .forced_preset_offset(forced_preset_offset), .stuck_attempts(stuck_attempts)
  ) dut (
    .reference(reference), .reset_b(reset_b), .request(request), .write(write),
    .address(address), .write_data(write_data), .acknowledge(acknowledge),
    .read_data(read_data), .spine(spine), .locked(locked), .reference_lost(reference_lost));

  // reference with a pending phase step and a settable period
  real period_ns;
  real next_period_ns = 0.0;
  real pending_delay_ns = 0.0;

  initial begin
    void'($value$plusargs("fref_mhz=%f", fref_mhz));
    void'($value$plusargs("duty=%f", duty));
    void'($value$plusargs("stop_ns=%f", stop_ns));
    void'($value$plusargs("reentry=%d", reentry));
    void'($value$plusargs("steps=%d", steps));
    void'($value$plusargs("settle_cycles=%d", settle_cycles));
    void'($value$plusargs("trace=%d", trace));
    void'($value$plusargs("start_band=%d", start_band));
    period_ns = 1.0e3 / fref_mhz;
    $display("period_ns %.6f", period_ns);
    #(period_ns / 2.0);
    forever begin
      if (next_period_ns > 0.0)
        period_ns = next_period_ns;
      reference = 1'b1;
      #(period_ns * duty);
      reference = 1'b0;
      #(period_ns * (1.0 - duty) + pending_delay_ns);
      pending_delay_ns = 0.0;
    end
  end

  // edges and the logic's view, for the scripts
  always @(posedge reference) $display("reference %.6f", $realtime);
  always @(posedge dut.tap0) $display("tap0 %.6f", $realtime);
  always @(posedge dut.tap8) $display("tap8 %.6f", $realtime);
  always @(locked) $display("locked %.6f %0d", $realtime, locked);
  always @(dut.run) $display("run %.6f %0d", $realtime, dut.run);

`ifdef TOUCAN_STATE_TRACE
  always @(posedge dut.logic_clock)
    if (trace != 0)
      $display("state %.6f %0d", $realtime, dut.logic_top.state);
`endif

  always @(posedge dut.logic_clock)
    if (trace != 0)
      $display("clock %.6f %.6f %0d %0d%0d%0d%0d%0d %0d %b", $realtime, dut.control,
               {dut.band2, dut.band1} == 2'b11 ? 2 : dut.band1, dut.pump_hold, dut.pump_preset,
               dut.gate, dut.locked, dut.run, dut.below * 2 + dut.above, dut.sample);

  // four-phase register access
  task automatic access(input logic is_write, input logic [1:0] where, input logic [7:0] data,
                        output logic [7:0] value);
    address = where;
    write = is_write;
    write_data = data;
    #(5.0);
    request = 1'b1;
    wait (acknowledge === 1'b1);
    value = read_data;
    #(5.0);
    request = 1'b0;
    wait (acknowledge === 1'b0);
  endtask

  logic [7:0] value;

  // reset is asserted as an edge, since an initial low level reaches no asynchronous reset
  initial begin
    #(1.0);
    reset_b = 1'b0;
    #(19.0);
    reset_b = 1'b1;
    $display("reset_release %.6f", $realtime);

    // a search that starts in another band: band register without override, then restart
    if (start_band >= 0) begin
      access(1'b1, 2'd1, 8'(start_band), value);
      access(1'b1, 2'd3, 8'h01, value);
      $display("start_band %.6f %0d", $realtime, start_band);
    end

    wait (locked === 1'b1);
    wait (dut.run === 1'b1);

    if (reentry != 0) begin
      repeat (settle_cycles) @(posedge reference);
      access(1'b1, 2'd0, 8'h00, value);
      $display("standby %.6f", $realtime);
      repeat (40) @(posedge reference);
      access(1'b1, 2'd0, 8'h03, value);
      $display("reentry %.6f", $realtime);
      wait (locked === 1'b0);
      wait (locked === 1'b1);
      wait (dut.run === 1'b1);
    end

    if (steps != 0) begin
      // both steps are set inside a high phase, so the generator takes them at its next wait
      repeat (settle_cycles) @(posedge reference);
      #(period_ns * duty / 2.0);
      pending_delay_ns = phase_step_ns;
      $display("phase_step %.6f", $realtime);
      repeat (step_spacing) @(posedge reference);
      #(period_ns * duty / 2.0);
      next_period_ns = period_ns * (1.0 + period_step);
      $display("period_step %.6f", $realtime);
      repeat (step_spacing) @(posedge reference);
    end

    repeat (4) @(posedge reference);
    access(1'b0, 2'd2, 8'h00, value);
    $display("status %0d", value);
    $display("random_resolutions %0d", dut.tapsample.resolved_at_random);
    $display("end %.6f", $realtime);
    $finish;
  end

  initial begin
    #(1.0);
    #(stop_ns);
    $display("timeout %.6f", $realtime);
    $finish;
  end

endmodule
