`timescale 1ns/1fs

module pump_model #(
  parameter real replica_v = 0.45,
  parameter real resistance = 16.0e3,
  parameter real capacitance = 4.0e-12,
  parameter real up_gain = 1.0,
  parameter real down_gain = 1.0,
  parameter real offset_current = 0.0,
  parameter real preset_time_constant_ns = 3.0,
  parameter real bias_valid = 0.3,
  parameter real initial_control = 0.0,
  parameter real refresh_ns = 1.0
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

  initial control = initial_control;

  // the current is the overdrive over R, so control moves exponentially about vrep:
  // d(control - vrep)/dt = (up_gain*up - down_gain*down) (control - vrep) / (R C)
  task automatic advance();
    real dt_s, rate, overdrive;
    dt_s = ($realtime - last_ns) * 1.0e-9;
    if (dt_s > 0.0) begin
      if (presetting)
        control = target + (control - target) * $exp(-dt_s / (preset_time_constant_ns * 1.0e-9));
      else if (biased) begin
        rate = ((pumping_up ? up_gain : 0.0) - (pumping_down ? down_gain : 0.0))
               / (resistance * capacitance);
        overdrive = control - replica_v;
        if (overdrive > 0.0)
          control = replica_v + overdrive * $exp(rate * dt_s);
        control = control + offset_current * dt_s / capacitance;
      end
      if (control > vdd)
        control = vdd;
      if (control < vss)
        control = vss;
    end
    last_ns = $realtime;
    presetting = (preset === 1'b1);
    biased = bias_n > bias_valid;
    pumping_up = (up === 1'b1) && (up_b !== 1'b1) && (hold !== 1'b1);
    pumping_down = (down === 1'b1) && (down_b !== 1'b1) && (hold !== 1'b1);
    target = preset_level;
  endtask

  always @(up or up_b or down or down_b or hold or preset or preset_level or bias_n)
    advance();

  always @(posedge preset)
    while (preset === 1'b1) begin
      #(refresh_ns);
      advance();
    end

endmodule
