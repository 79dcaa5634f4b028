`timescale 1ns/1fs

// the block's port ref is a SystemVerilog keyword, so the model calls it reference
module clockin_model #(
  parameter real delay_ns = 0.08
) (
  input  real  vdd,
  input  real  vss,
  input  logic reference,
  output logic clock
);

  initial clock = 1'b0;

  always @(reference)
    clock <= #(delay_ns) (reference === 1'b1);

endmodule
