`timescale 1ns/1fs

module divider_model #(
  parameter real delay_ns = 0.2
) (
  input  real  vdd,
  input  real  vss,
  input  logic clock,
  input  logic reset_b,
  output logic divided
);

  logic [1:0] count = 2'd0;

  initial divided = 1'b0;

  always @(posedge clock or negedge reset_b)
    if (reset_b !== 1'b1) begin
      count = 2'd0;
      divided <= #(delay_ns) 1'b0;
    end else begin
      count = count + 2'd1;
      divided <= #(delay_ns) count[1];
    end

endmodule
