`timescale 1ns/1fs

module clockselect_model #(
  parameter real delay_ns = 0.1
) (
  input  real  vdd,
  input  real  vss,
  input  logic reset_b,
  input  logic dll_clock,
  input  logic reference,
  input  logic select_reference,
  input  logic run,
  output logic clock
);

  logic dll_meta = 1'b0;
  logic dll_enable = 1'b0;
  logic reference_meta = 1'b0;
  logic reference_enable = 1'b0;
  logic dll_request;
  logic reference_request;

  initial clock = 1'b0;

  // each clock asks only while the other's enable is low
  assign dll_request = (run === 1'b1) && (select_reference !== 1'b1) && !reference_enable;
  assign reference_request = (run === 1'b1) && (select_reference === 1'b1) && !dll_enable;

  // an enable moves only on two falling edges of its own clock, or is cleared by the reset
  always @(negedge dll_clock)
    if (reset_b === 1'b1) begin
      dll_enable <= dll_meta;
      dll_meta <= dll_request;
    end

  always @(negedge reference)
    if (reset_b === 1'b1) begin
      reference_enable <= reference_meta;
      reference_meta <= reference_request;
    end

  always @(reset_b)
    if (reset_b !== 1'b1) begin
      dll_meta = 1'b0;
      dll_enable = 1'b0;
      reference_meta = 1'b0;
      reference_enable = 1'b0;
    end

  always @(dll_clock or reference or dll_enable or reference_enable)
    clock <= #(delay_ns) (dll_enable && dll_clock === 1'b1)
                         || (reference_enable && reference === 1'b1);

endmodule
