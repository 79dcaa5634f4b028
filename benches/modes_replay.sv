`timescale 1ns/1fs

import toucan_pkg::*;

module modes_replay;

  logic       reference = 1'b0;
  logic       reset_b;
  logic       request = 1'b0;
  logic       write = 1'b0;
  logic [1:0] address = '0;
  logic [7:0] write_data = '0;
  wire        acknowledge;
  wire  [7:0] read_data;
  wire        spine;
  wire        locked;
  wire        reference_lost;

  toucan_model model (
    .reference, .reset_b, .request, .write, .address, .write_data, .acknowledge, .read_data,
    .spine, .locked, .reference_lost
  );

  // 200 MHz, rising at 2.5 ns and every 5 ns after, stopped low on request
  localparam real PERIOD_NS = 5.0;
  bit reference_on = 1'b1;

  initial begin
    #2.5;
    forever begin
      if (reference_on) begin
        reference = 1'b1;
        #(PERIOD_NS / 2.0);
        reference = 1'b0;
        #(PERIOD_NS / 2.0);
      end else begin
        #(PERIOD_NS);
      end
    end
  end

  // every change of the logic's outputs into the clock path, one line each
  always @(model.enable or model.gate or model.band1 or model.band2 or model.duty_enable
           or model.duty_preset or model.double or model.sense_spine or model.select_reference
           or model.run or model.select_reset_b)
    $display("outputs %0.4f %b %b %b %b %b %b %b %b %b %b %b", $realtime, model.enable, model.gate,
             model.band1, model.band2, model.duty_enable, model.duty_preset, model.double,
             model.sense_spine, model.select_reference, model.run, model.select_reset_b);

  state_t traced_state;
  always_comb traced_state = model.logic_top.state;

  always @(traced_state)
    $display("state %0.4f %s", $realtime, traced_state.name());

  task automatic host_write(input logic [1:0] where, input logic [7:0] data);
    address = where;
    write = 1'b1;
    write_data = data;
    #2 request = 1'b1;
    wait (acknowledge === 1'b1);
    #5 request = 1'b0;
    wait (acknowledge === 1'b0);
    #5;
  endtask

  task automatic set_mode(input string name, input logic [1:0] mode);
    $display("mode %0.4f %s", $realtime, name);
    host_write(2'd0, {6'd0, mode});
  endtask

  // hold_ns after run rises, and after bypass reaches the clock selector, before the next write
  real hold_ns = 0.0;
  real dwell_ns = 60.0;
  real standby_ns = 500.0;
  real lost_ns = 1000.0;

  // run on the line's clock, or on the reference in bypass, with a time limit
  task automatic wait_running(input string what, input logic on_reference);
    real begun;
    begun = $realtime;
    while (!(model.run === 1'b1 && model.select_reference === on_reference)
           && $realtime - begun < 8000.0)
      #1;
    if (!(model.run === 1'b1 && model.select_reference === on_reference)) begin
      $display("replay FAIL: run never rose for %s", what);
      $finish;
    end
    $display("running %0.4f %s", $realtime, what);
  endtask

  task automatic wait_run(input string what);
    wait_running(what, 1'b0);
  endtask

  task automatic wait_bypass(input string what);
    wait_running(what, 1'b1);
  endtask

  // the reference stops low after a falling edge, and restarts on the 5 ns grid so that its
  // edges keep their phase
  task automatic lose_reference(input string what);
    @(negedge reference);
    reference_on = 1'b0;
    $display("reference %0.4f stopped%s", $realtime, what);
    #(lost_ns);
    wait (reference === 1'b0);
    reference_on = 1'b1;
    @(posedge reference);
    $display("reference %0.4f returned%s", $realtime, what);
  endtask

  initial begin
    void'($value$plusargs("hold=%f", hold_ns));
    void'($value$plusargs("dwell=%f", dwell_ns));
    void'($value$plusargs("standby=%f", standby_ns));
    void'($value$plusargs("lost=%f", lost_ns));
    // a falling reset_b resets the logic asynchronously
    #1 reset_b = 1'b0;
    #19 reset_b = 1'b1;
    wait_run("times_two");

    #(hold_ns) set_mode("times_one", 2'b10);
    wait_run("times_one");

    // the reference lost with the spine on the reference itself
    #(hold_ns) set_mode("bypass", 2'b01);
    wait (model.select_reference === 1'b1);
    lose_reference("_bypass");
    wait_bypass("bypass_after_loss");

    #(hold_ns) set_mode("standby", 2'b00);
    #(standby_ns) set_mode("reentry", 2'b10);
    wait_run("reentry");

    #(hold_ns) set_mode("times_two", 2'b11);
    wait_run("back_to_times_two");

    #(dwell_ns);
    lose_reference("");
    wait_run("after_loss");

    #(2 * dwell_ns);
    $display("replay end %0.4f", $realtime);
    $finish;
  end

  initial begin
    #40000;
    $display("replay FAIL: simulated time ran out");
    $finish;
  end

endmodule
