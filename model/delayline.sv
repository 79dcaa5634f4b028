`timescale 1ns/1fs

module delayline_model #(
  parameter real replica_v = 0.45,
  parameter real threshold_overdrive = 0.085,
  parameter real alpha = 2.0,
  parameter real band0_fixed_ns = 2.499,
  parameter real band0_scale_ns = 0.1308,
  parameter real band1_fixed_ns = 3.269,
  parameter real band1_scale_ns = 0.2569,
  parameter real band2_fixed_ns = 3.742,
  parameter real band2_scale_ns = 0.3301,
  parameter real gate_delay_ns = 0.1,
  parameter real buffer_delay_ns = 0.12,
  parameter real sample_clock_skew_ns = 0.0,
  parameter real minimum_overdrive = 0.02,
  parameter real prompt_share = 1.0,
  parameter real lag_ns = 10.0,
  parameter real gap_sensitivity = 0.0,
  parameter real period_sensitivity = 0.0,
  parameter real fitted_period_ns = 5.0
) (
  input  real  vdd,
  input  real  vss,
  input  logic enable,
  input  logic gate,
  input  logic in,
  input  real  control,
  input  logic band1,
  input  logic band2,
  output logic tap0,
  output logic tap1,
  output logic tap2,
  output logic tap3,
  output logic tap4,
  output logic tap5,
  output logic tap6,
  output logic tap7,
  output logic tap8,
  output logic sample_clock
);

  // line delay, tap 0 to tap 8: fixed + scale / (control - vrep - vt)^alpha
  function automatic real line_delay_ns(input real level, input logic [1:0] band);
    real overdrive, fixed, scale;
    overdrive = level - replica_v - threshold_overdrive;
    if (overdrive < minimum_overdrive)
      overdrive = minimum_overdrive;
    case (band)
      2'b00:   begin fixed = band0_fixed_ns; scale = band0_scale_ns; end
      2'b01:   begin fixed = band1_fixed_ns; scale = band1_scale_ns; end
      default: begin fixed = band2_fixed_ns; scale = band2_scale_ns; end
    endcase
    return fixed + scale / (overdrive ** alpha);
  endfunction

  // the pmos starvers follow control through their bias node, so part of the delay's response
  // to control lags it by lag_ns
  real lagged = 0.0;
  real lagged_input = 0.0;
  real lagged_at_ns = 0.0;

  function automatic real lagged_control();
    lagged = lagged_input + (lagged - lagged_input) * $exp(-($realtime - lagged_at_ns) / lag_ns);
    lagged_at_ns = $realtime;
    return lagged;
  endfunction

  always @(control) begin
    void'(lagged_control());
    lagged_input = control;
  end

  function automatic real stage_delay_ns();
    real seen;
    seen = prompt_share * control + (1.0 - prompt_share) * lagged_control();
    return line_delay_ns(seen, {band2, band1}) / 8.0;
  endfunction

  // the delay also depends on the line's recent edges: a stage is slower after a longer gap
  // since its previous edge, and the whole line faster after longer periods, with lag_ns
  function automatic real deviation_ns(input real measured_ns, input real nominal_ns);
    real limit;
    limit = fitted_period_ns / 4.0;
    if (measured_ns - nominal_ns > limit)
      return limit;
    if (measured_ns - nominal_ns < -limit)
      return -limit;
    return measured_ns - nominal_ns;
  endfunction

  real entered_ns [0:8];
  real last_rise_ns = -1.0;
  real period_deviation_ns = 0.0;

  initial
    for (int k = 0; k <= 8; k++)
      entered_ns[k] = -1.0;

  task automatic follow_period();
    real period_ns, deviation;
    if (last_rise_ns >= 0.0) begin
      period_ns = $realtime - last_rise_ns;
      deviation = deviation_ns(period_ns, fitted_period_ns);
      period_deviation_ns = deviation
        + (period_deviation_ns - deviation) * $exp(-period_ns / lag_ns);
    end
    last_rise_ns = $realtime;
  endtask

  function automatic real history_ns(input int k);
    real gap_ns;
    gap_ns = (entered_ns[k] >= 0.0) ? $realtime - entered_ns[k] : fitted_period_ns / 2.0;
    entered_ns[k] = $realtime;
    return (gap_sensitivity * deviation_ns(gap_ns, fitted_period_ns / 2.0)
            - period_sensitivity * period_deviation_ns) / 8.0;
  endfunction

  // input gate, latched while the reference is low
  logic gate_latched = 1'b0;
  logic gated = 1'b0;

  always @(in or gate)
    if (in !== 1'b1)
      gate_latched = (gate === 1'b1);

  always @(in or gate_latched)
    gated = (in === 1'b1) && gate_latched;

  // stages, each inverting; node k holds the polarity of tap k
  logic [8:0] node = 9'b010101010;

  // a starved ramp integrates its current, so each stage takes half its delay from control as
  // the edge enters and half from control halfway through
  logic [8:0] halfway = 9'b010101010;

  always @(gated)
    if (enable === 1'b1) begin
      if (gated === 1'b1)
        follow_period();
      halfway[0] <= #(gate_delay_ns + stage_delay_ns() / 2.0 + history_ns(0)) gated;
    end

  for (genvar k = 1; k <= 8; k++) begin : stage
    always @(node[k - 1])
      if (enable === 1'b1)
        halfway[k] <= #(stage_delay_ns() / 2.0 + history_ns(k)) ~node[k - 1];
  end

  for (genvar k = 0; k <= 8; k++) begin : second_half
    always @(halfway[k])
      node[k] <= #(stage_delay_ns() / 2.0) halfway[k];
  end

  // identical tap buffers
  logic [8:0] tap = 9'b010101010;

  for (genvar k = 0; k <= 8; k++) begin : buffer
    always @(node[k])
      tap[k] <= #(buffer_delay_ns) node[k];
  end

  initial sample_clock = 1'b0;

  always @(node[0])
    sample_clock <= #(buffer_delay_ns + sample_clock_skew_ns) node[0];

  assign {tap8, tap7, tap6, tap5, tap4, tap3, tap2, tap1, tap0} = tap;

endmodule
