`timescale 1ns/1fs

module pump_model #(
  parameter real replica_v = 0.45,
  parameter real resistance = 16.0e3,
  parameter real capacitance = 4.0e-12,
  parameter real up_gain = 1.0,
  parameter real down_gain = 1.0,
  parameter real offset_current = 0.0,
  parameter real preset_time_constant_ns = 5.25,
  parameter real bias_valid = 0.3,
  parameter real initial_control = 0.0,
  parameter real refresh_ns = 1.0,
  parameter real pulse_refresh_ns = 0.05,
  parameter real turn_on_boost = 0.0,
  parameter real turn_on_ns = 0.1,
  parameter real slow_capacitance = 0.0,
  parameter real lag_ns = 10.0
) (
  input  real  vdd,
  input  real  vss,
  input  real  bias_n,
  input  logic up,
  input  logic up_b,
  input  logic down,
  input  logic down_b,
  input  logic hold,
  input  logic preset,
  input  real  preset_level,
  output real  control
);

  // drive over the interval since the last event
  real last_ns = 0.0;
  logic pumping_up = 1'b0;
  logic pumping_down = 1'b0;
  logic presetting = 1'b0;
  logic biased = 1'b0;
  real target = 0.0;
  real up_on_ns = 0.0;
  real down_on_ns = 0.0;
  real lagged = 0.0;

  initial begin
    control = initial_control;
    lagged = initial_control;
  end

  // each side delivers extra charge just after it turns on, decaying with turn_on_ns
  function automatic real charge_time(input real from_ns, input real to_ns, input real on_ns);
    return (to_ns - from_ns) + turn_on_boost * turn_on_ns
           * ($exp(-(from_ns - on_ns) / turn_on_ns) - $exp(-(to_ns - on_ns) / turn_on_ns));
  endfunction

  // the current is the overdrive over R, so control moves exponentially about vrep:
  // d(control - vrep)/dt = (up_gain*up - down_gain*down) (control - vrep) / (R C)
  task automatic advance();
    real dt_s, exponent, overdrive, stored, difference;
    dt_s = ($realtime - last_ns) * 1.0e-9;
    if (dt_s > 0.0) begin
      if (presetting) begin
        control = target + (control - target) * $exp(-dt_s / (preset_time_constant_ns * 1.0e-9));
        lagged = target + (lagged - target) * $exp(-dt_s / (preset_time_constant_ns * 1.0e-9));
      end else if (biased) begin
        exponent = ((pumping_up ? up_gain * charge_time(last_ns, $realtime, up_on_ns) : 0.0)
                    - (pumping_down ? down_gain * charge_time(last_ns, $realtime, down_on_ns) : 0.0))
                   * 1.0e-9 / (resistance * capacitance);
        overdrive = control - replica_v;
        if (overdrive > 0.0)
          control = replica_v + overdrive * $exp(exponent);
        control = control + offset_current * dt_s / capacitance;
      end
      // charge held by the line's lagging bias moves back onto control as that bias follows
      stored = capacitance * control + slow_capacitance * lagged;
      difference = (control - lagged)
                   * $exp(-dt_s * (1.0 + slow_capacitance / capacitance) / (lag_ns * 1.0e-9));
      control = (stored + slow_capacitance * difference) / (capacitance + slow_capacitance);
      lagged = control - difference;
      if (control > vdd)
        control = vdd;
      if (control < vss)
        control = vss;
    end
    last_ns = $realtime;
    presetting = (preset === 1'b1);
    biased = bias_n > bias_valid;
    if (!pumping_up && (up === 1'b1) && (up_b !== 1'b1) && (hold !== 1'b1))
      up_on_ns = $realtime;
    if (!pumping_down && (down === 1'b1) && (down_b !== 1'b1) && (hold !== 1'b1))
      down_on_ns = $realtime;
    pumping_up = (up === 1'b1) && (up_b !== 1'b1) && (hold !== 1'b1);
    pumping_down = (down === 1'b1) && (down_b !== 1'b1) && (hold !== 1'b1);
    target = preset_level;
  endtask

  always @(up or up_b or down or down_b or hold or preset or preset_level or bias_n)
    advance();

  // control keeps moving between pump pulses while the lagging charge settles
  initial
    if (slow_capacitance > 0.0)
      forever begin
        #(refresh_ns);
        advance();
      end

  // control moves during a pulse for the stages it passes
  always @(posedge pumping_up or posedge pumping_down)
    while (pumping_up || pumping_down) begin
      #(pulse_refresh_ns);
      advance();
    end

  always @(posedge preset)
    while (preset === 1'b1) begin
      #(refresh_ns);
      advance();
    end

endmodule
