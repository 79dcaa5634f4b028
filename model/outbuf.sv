`timescale 1ns/1fs

module outbuf_model #(
  parameter real rise_delay_ns = 0.35,
  parameter real fall_delay_ns = 0.35
) (
  input  real  vdd,
  input  real  vss,
  input  logic in,
  output logic out
);

  initial out = 1'b0;

  always @(in)
    out <= #((in === 1'b1) ? rise_delay_ns : fall_delay_ns) (in === 1'b1);

endmodule
