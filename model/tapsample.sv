`timescale 1ns/1fs

module tapsample_model #(
  parameter real aperture_ps = 30.0,
  parameter real decision_delay_ps = 0.0,
  parameter real clock_to_output_ns = 0.15,
  parameter integer seed = 1
) (
  input  real  vdd,
  input  real  vss,
  input  logic clock,
  input  logic tap1,
  input  logic tap2,
  input  logic tap3,
  input  logic tap4,
  input  logic tap5,
  input  logic tap6,
  input  logic tap7,
  input  logic tap8,
  output logic sample1,
  output logic sample2,
  output logic sample3,
  output logic sample4,
  output logic sample5,
  output logic sample6,
  output logic sample7,
  output logic sample8
);

  localparam real half_ns = aperture_ps * 0.5e-3;

  wire [8:1] taps = {tap8, tap7, tap6, tap5, tap4, tap3, tap2, tap1};
  logic [8:1] samples = 8'b0;
  real last_edge_ns [1:8];
  integer random_state = seed;
  integer resolved_at_random = 0;

  for (genvar k = 1; k <= 8; k++) begin : edge_time
    initial last_edge_ns[k] = -1.0e9;
    always @(taps[k])
      last_edge_ns[k] = $realtime;
  end

  // a tap whose last edge lies within the aperture about the decision point resolves at
  // random, so the decision waits until the aperture has passed
  always @(posedge clock) begin : sampling
    real center, remaining;
    logic [8:1] caught;
    center = $realtime + decision_delay_ps * 1.0e-3;
    #(decision_delay_ps * 1.0e-3 + half_ns);
    for (int k = 1; k <= 8; k++) begin
      if (last_edge_ns[k] >= center - half_ns) begin
        if (last_edge_ns[k] <= center + half_ns) begin
          caught[k] = $random(random_state) & 1;
          resolved_at_random = resolved_at_random + 1;
        end else
          caught[k] = ~taps[k];
      end else
        caught[k] = taps[k];
    end
    remaining = clock_to_output_ns - half_ns - decision_delay_ps * 1.0e-3;
    samples <= #((remaining > 0.0) ? remaining : 0.0) caught;
  end

  assign {sample8, sample7, sample6, sample5, sample4, sample3, sample2, sample1} = samples;

endmodule
