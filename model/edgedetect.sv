`timescale 1ns/1fs

module edgedetect_model #(
  parameter real delay_ns = 0.1,
  parameter real width_ns = 0.25
) (
  input  real  vdd,
  input  real  vss,
  input  logic in,
  output logic pulse
);

  initial pulse = 1'b0;

  always @(posedge in) begin
    pulse <= #(delay_ns) 1'b1;
    pulse <= #(delay_ns + width_ns) 1'b0;
  end

endmodule
