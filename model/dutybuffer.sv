`timescale 1ns/1fs

module dutybuffer_model #(
  parameter real settle_ns = 100.0,
  parameter real initial_width_ns = 0.25,
  parameter real minimum_width_ns = 0.2,
  parameter real maximum_width_ns = 4.0,
  parameter real trigger_delay_ns = 0.15
) (
  input  real  vdd,
  input  real  vss,
  input  logic enable,
  input  logic trigger,
  input  logic sense,
  input  logic sense_spine,
  input  logic double,
  output logic double_retimed,
  output logic clock
);

  // width_ns is the pulse width with one timing capacitor; times one doubles it
  real width_ns = initial_width_ns;

  // integrator gain, so the duty error decays with settle_ns at 2.5 ns pulse spacing
  localparam real rate = 2.5 / (2.0 * settle_ns);

  initial begin
    clock = 1'b0;
    double_retimed = 1'b1;
  end

  // integrator on the sensed output, held while disabled
  wire sensed = (sense_spine === 1'b1) ? (sense === 1'b1) : (clock === 1'b1);
  real last_ns = 0.0;
  logic last_level = 1'b0;
  logic integrating = 1'b0;

  always @(sensed or enable) begin
    if (integrating)
      width_ns = width_ns - rate * ($realtime - last_ns) * (last_level ? 1.0 : -1.0);
    if (width_ns < minimum_width_ns)
      width_ns = minimum_width_ns;
    if (width_ns > maximum_width_ns)
      width_ns = maximum_width_ns;
    last_ns = $realtime;
    last_level = sensed;
    integrating = (enable === 1'b1);
  end

  // retriggerable monostable, parked low while disabled
  integer fired = 0;
  integer expired = 0;

  always @(posedge trigger)
    if (enable === 1'b1) begin
      fired = fired + 1;
      clock <= #(trigger_delay_ns) 1'b1;
      expired <= #(trigger_delay_ns + width_ns * (double_retimed ? 1.0 : 2.0)) fired;
    end

  always @(expired)
    if (expired == fired)
      clock = 1'b0;

  always @(enable)
    if (enable !== 1'b1) begin
      fired = fired + 1;
      clock = 1'b0;
    end

  // double moves only as a pulse ends, and follows directly while disabled
  always @(negedge clock)
    double_retimed <= double;

  always @(double or enable)
    if (enable !== 1'b1)
      double_retimed <= double;

endmodule
