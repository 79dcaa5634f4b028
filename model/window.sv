`timescale 1ns/1fs

module window_model #(
  parameter real replica_v = 0.45,
  parameter real low_overdrive = 0.25,
  parameter real high_overdrive = 0.7,
  parameter real hysteresis = 0.010,
  parameter real preset_overdrive = 0.6,
  parameter real delay_ns = 2.0
) (
  input  real  vdd,
  input  real  vss,
  input  real  control,
  input  real  bias_n,
  output logic below,
  output logic above,
  output real  preset_level
);

  logic below_state = 1'b1;
  logic above_state = 1'b0;

  initial begin
    below = 1'b1;
    above = 1'b0;
    preset_level = replica_v + preset_overdrive;
  end

  // each flag rises at its threshold and falls once control is back inside by the hysteresis
  always @(control) begin
    if (control < replica_v + low_overdrive)
      below_state = 1'b1;
    else if (control > replica_v + low_overdrive + hysteresis)
      below_state = 1'b0;
    if (control > replica_v + high_overdrive)
      above_state = 1'b1;
    else if (control < replica_v + high_overdrive - hysteresis)
      above_state = 1'b0;
    below <= #(delay_ns) below_state;
    above <= #(delay_ns) above_state;
  end

endmodule
