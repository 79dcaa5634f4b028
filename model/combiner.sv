`timescale 1ns/1fs

module combiner_model #(
  parameter real delay_ns = 0.08
) (
  input  real  vdd,
  input  real  vss,
  input  logic tap4_pulse,
  input  logic tap8_pulse,
  input  logic double_retimed,
  output logic trigger
);

  initial trigger = 1'b0;

  always @(tap4_pulse or tap8_pulse or double_retimed)
    trigger <= #(delay_ns) (tap8_pulse === 1'b1) || (double_retimed === 1'b1 && tap4_pulse === 1'b1);

endmodule
