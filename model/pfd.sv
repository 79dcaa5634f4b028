`timescale 1ns/1fs

module pfd_model #(
  parameter real reset_delay_ns = 0.185,
  parameter real clock_to_output_ns = 0.08
) (
  input  real  vdd,
  input  real  vss,
  input  logic reference,
  input  logic feedback,
  input  logic enable,
  input  logic clear,
  output logic up,
  output logic up_b,
  output logic down,
  output logic down_b
);

  // enable flop, reset while enable is low, clocked by the reference
  logic armed = 1'b0;

  always @(posedge reference or negedge enable)
    if (enable !== 1'b1)
      armed <= 1'b0;
    else
      armed <= #(clock_to_output_ns) 1'b1;

  // up and down flops, reset-dominant
  logic up_state = 1'b0;
  logic down_state = 1'b0;
  logic resetting = 1'b0;

  wire held = (armed !== 1'b1) || (clear === 1'b1) || resetting;

  always @(posedge reference)
    if (!held)
      up_state = 1'b1;

  always @(posedge feedback)
    if (!held)
      down_state = 1'b1;

  always @(held)
    if (held) begin
      up_state = 1'b0;
      down_state = 1'b0;
    end

  // both high: reset after the reset path delay
  always @(posedge up_state or posedge down_state)
    if (up_state && down_state && !resetting)
      resetting <= #(reset_delay_ns) 1'b1;

  always @(posedge resetting)
    resetting <= #(0.001) 1'b0;

  initial begin
    up = 1'b0;
    down = 1'b0;
    up_b = 1'b1;
    down_b = 1'b1;
  end

  always @(up_state) begin
    up <= #(clock_to_output_ns) up_state;
    up_b <= #(clock_to_output_ns) ~up_state;
  end

  always @(down_state) begin
    down <= #(clock_to_output_ns) down_state;
    down_b <= #(clock_to_output_ns) ~down_state;
  end

endmodule
