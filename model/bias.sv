`timescale 1ns/1fs

module bias_model #(
  parameter real settle_ns = 150.0,
  parameter real bias_n_level = 0.65,
  parameter real bias_p_drop = 0.75
) (
  input  real  vdd,
  input  real  vss,
  input  logic enable,
  output real  bias_n,
  output real  bias_p
);

  logic ready = 1'b0;
  integer generation = 0;
  integer settled = 0;

  // the current reaches its level settle_ns after enable, and drops at once without it
  always @(enable) begin
    generation = generation + 1;
    if (enable !== 1'b1)
      ready = 1'b0;
    else
      settled <= #(settle_ns) generation;
  end

  always @(settled)
    if (settled == generation && enable === 1'b1)
      ready = 1'b1;

  always @(ready or vdd or vss) begin
    bias_n = ready ? vss + bias_n_level : vss;
    bias_p = ready ? vdd - bias_p_drop : vdd;
  end

endmodule
