`timescale 1ns/1fs

module refloss_model #(
  parameter real trip_ns = 30.0
) (
  input  real  vdd,
  input  real  vss,
  input  logic clock,
  input  logic clear,
  output logic lost
);

  integer edge_count = 0;
  integer expired = -1;

  initial begin
    lost = 1'b0;
    expired <= #(trip_ns) 0;
  end

  // every edge restarts the trip timer, and clears the flag only while clear is high
  always @(posedge clock) begin
    edge_count = edge_count + 1;
    if (clear === 1'b1)
      lost = 1'b0;
    expired <= #(trip_ns) edge_count;
  end

  always @(expired)
    if (expired == edge_count)
      lost = 1'b1;

endmodule
