`timescale 1ns/1ps

module reset_test;

  logic       clock = 1'b0;
  logic       reset_b;
  logic       below = 1'b0;
  logic       above = 1'b0;
  logic [8:1] sample = '0;
  logic       lost = 1'b0;
  logic       request = 1'b0;
  logic       write = 1'b0;
  logic [1:0] address = '0;
  logic [7:0] write_data = '0;
  wire        acknowledge;
  wire  [7:0] read_data;
  wire        enable, gate, band1, band2, pfd_enable, pfd_clear, pump_hold, pump_preset;
  wire        duty_enable, duty_preset, double, sense_spine, select_reference, run, refloss_clear;
  wire        select_reset_b;
  wire        locked, reference_lost;

  toucan_logic dut (.*);

  // every output bit, in port order
  wire [32:0] outputs = {acknowledge, read_data, enable, gate, band1, band2, pfd_enable,
                         pfd_clear, pump_hold, pump_preset, duty_enable, duty_preset, double, sense_spine,
                         select_reference, run, select_reset_b, refloss_clear, locked, reference_lost};
  logic [32:0] unknown = '0;

  always #10 clock = !clock;

  task automatic look(input string moment);
    for (int i = 0; i < 33; i++) begin
      if ($isunknown(outputs[i])) begin
        if (!unknown[i])
          $display("unknown output bit %0d %s: %b", 32 - i, moment, outputs[i]);
        unknown[i] = 1'b1;
      end
    end
  endtask

  // reset asserted from the unknown power-up level, before any clock edge
  initial begin
    #0.5 reset_b = 1'b0;
    #0.5 look("in reset before a clock edge");
    #50 look("in reset");
    @(negedge clock) reset_b = 1'b1;
    repeat (4) @(posedge clock);
    #1 look("after reset release");
    repeat (20) @(posedge clock);
    #1 look("twenty clocks after release");
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
