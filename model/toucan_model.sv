`timescale 1ns/1fs

`ifdef TOUCAN_FIT
`include "fit.svh"
`endif

`ifndef BIAS_FIT
`define BIAS_FIT
`endif
`ifndef CLOCKIN_FIT
`define CLOCKIN_FIT
`endif
`ifndef DELAYLINE_FIT
`define DELAYLINE_FIT
`endif
`ifndef PFD_FIT
`define PFD_FIT
`endif
`ifndef PUMP_FIT
`define PUMP_FIT
`endif
`ifndef WINDOW_FIT
`define WINDOW_FIT
`endif
`ifndef TAPSAMPLE_FIT
`define TAPSAMPLE_FIT
`endif
`ifndef DIVIDER_FIT
`define DIVIDER_FIT
`endif
`ifndef REFLOSS_FIT
`define REFLOSS_FIT
`endif
`ifndef EDGEDETECT_FIT
`define EDGEDETECT_FIT
`endif
`ifndef COMBINER_FIT
`define COMBINER_FIT
`endif
`ifndef DUTYBUFFER_FIT
`define DUTYBUFFER_FIT
`endif
`ifndef CLOCKSELECT_FIT
`define CLOCKSELECT_FIT
`endif
`ifndef OUTBUF_FIT
`define OUTBUF_FIT
`endif

module toucan_model #(
  parameter real vdd_level = 1.8,
  // presets in forced_band that use forced_preset_offset; zero in normal use
  parameter integer forced_presets = 0,
  parameter integer forced_band = 0,
  parameter real forced_preset_offset = 0.0,
  // gate openings through which the line passes no edge, standing for a stuck line
  parameter integer stuck_attempts = 0
) (
  input  logic       reference,
  input  logic       reset_b,
  input  logic       request,
  input  logic       write,
  input  logic [1:0] address,
  input  logic [7:0] write_data,
  output logic       acknowledge,
  output logic [7:0] read_data,
  output logic       spine,
  output logic       locked,
  output logic       reference_lost
);

  real vdd = vdd_level;
  real vss = 0.0;

  real bias_n, bias_p, control, window_preset_level, preset_level;
  logic reference_clock, logic_clock;
  logic tap0, tap1, tap2, tap3, tap4, tap5, tap6, tap7, tap8, sample_clock;
  logic [8:1] sample;
  logic up, up_b, down, down_b;
  logic below, above, lost;
  logic pulse4, pulse8, trigger, double_retimed, duty_clock, selected_clock;

  logic enable, gate, band1, band2, pfd_enable, pfd_clear, pump_hold, pump_preset;
  logic duty_enable, duty_preset, double, sense_spine, select_reference, run, select_reset_b;
  logic refloss_clear;

  // control logic
  toucan_logic logic_top (
    .clock(logic_clock), .reset_b(reset_b), .below(below), .above(above), .sample(sample),
    .lost(lost), .request(request), .write(write), .address(address), .write_data(write_data),
    .acknowledge(acknowledge), .read_data(read_data), .enable(enable), .gate(gate),
    .band1(band1), .band2(band2), .pfd_enable(pfd_enable), .pfd_clear(pfd_clear),
    .pump_hold(pump_hold), .pump_preset(pump_preset), .duty_enable(duty_enable), .duty_preset(duty_preset),
    .double(double), .sense_spine(sense_spine), .select_reference(select_reference), .run(run),
    .select_reset_b(select_reset_b), .refloss_clear(refloss_clear), .locked(locked), .reference_lost(reference_lost)
  );

  // reference, bias and the logic clock
  clockin_model #(`CLOCKIN_FIT) clockin (
    .vdd(vdd), .vss(vss), .reference(reference), .clock(reference_clock));

  bias_model #(`BIAS_FIT) bias (
    .vdd(vdd), .vss(vss), .enable(enable), .bias_n(bias_n), .bias_p(bias_p));

  divider_model #(`DIVIDER_FIT) divider (
    .vdd(vdd), .vss(vss), .clock(reference_clock), .reset_b(reset_b), .divided(logic_clock));

  refloss_model #(`REFLOSS_FIT) refloss (
    .vdd(vdd), .vss(vss), .clock(reference_clock), .clear(refloss_clear), .lost(lost));

  // delay-locked loop
  integer openings = 0;
  logic line_input;

  always @(posedge gate)
    openings = openings + 1;

  assign line_input = (openings > stuck_attempts) && reference_clock;

  delayline_model #(`DELAYLINE_FIT) line (
    .vdd(vdd), .vss(vss), .enable(enable), .gate(gate), .in(line_input), .control(control),
    .band1(band1), .band2(band2), .tap0(tap0), .tap1(tap1), .tap2(tap2), .tap3(tap3),
    .tap4(tap4), .tap5(tap5), .tap6(tap6), .tap7(tap7), .tap8(tap8),
    .sample_clock(sample_clock));

  pfd_model #(`PFD_FIT) pfd (
    .vdd(vdd), .vss(vss), .reference(tap0), .feedback(tap8), .enable(pfd_enable),
    .clear(pfd_clear), .up(up), .up_b(up_b), .down(down), .down_b(down_b));

  pump_model #(`PUMP_FIT) pump (
    .vdd(vdd), .vss(vss), .bias_n(bias_n), .up(up), .up_b(up_b), .down(down), .down_b(down_b),
    .hold(pump_hold), .preset(pump_preset), .preset_level(preset_level), .control(control));

  window_model #(`WINDOW_FIT) window (
    .vdd(vdd), .vss(vss), .control(control), .bias_n(bias_n), .below(below), .above(above),
    .preset_level(window_preset_level));

  tapsample_model #(`TAPSAMPLE_FIT) tapsample (
    .vdd(vdd), .vss(vss), .clock(sample_clock), .tap1(tap1), .tap2(tap2), .tap3(tap3),
    .tap4(tap4), .tap5(tap5), .tap6(tap6), .tap7(tap7), .tap8(tap8),
    .sample1(sample[1]), .sample2(sample[2]), .sample3(sample[3]), .sample4(sample[4]),
    .sample5(sample[5]), .sample6(sample[6]), .sample7(sample[7]), .sample8(sample[8]));

  // a bench can move presets off the window's level to force a harmonic lock
  integer forced = 0;
  logic forcing = 1'b0;

  // the band bits settle in the same step as pump_preset, so they are read a moment later
  always @(posedge pump_preset) begin
    #(0.01);
    forcing = (forced < forced_presets) && ({band2, band1} == (forced_band == 2 ? 2'b11 : forced_band == 1 ? 2'b01 : 2'b00));
    if (forcing)
      forced = forced + 1;
  end

  always @(window_preset_level or forcing)
    preset_level = window_preset_level + (forcing ? forced_preset_offset : 0.0);

  // doubler, duty buffer and output
  edgedetect_model #(`EDGEDETECT_FIT) edge4 (.vdd(vdd), .vss(vss), .in(tap4), .pulse(pulse4));
  edgedetect_model #(`EDGEDETECT_FIT) edge8 (.vdd(vdd), .vss(vss), .in(tap8), .pulse(pulse8));

  combiner_model #(`COMBINER_FIT) combiner (
    .vdd(vdd), .vss(vss), .tap4_pulse(pulse4), .tap8_pulse(pulse8),
    .double_retimed(double_retimed), .trigger(trigger));

  dutybuffer_model #(`DUTYBUFFER_FIT) duty (
    .vdd(vdd), .vss(vss), .enable(duty_enable), .trigger(trigger), .sense(spine),
    .sense_spine(sense_spine), .double(double), .double_retimed(double_retimed),
    .clock(duty_clock), .preset(duty_preset));

  clockselect_model #(`CLOCKSELECT_FIT) clockselect (
    .vdd(vdd), .vss(vss), .reset_b(select_reset_b), .dll_clock(duty_clock),
    .reference(reference_clock),
    .select_reference(select_reference), .run(run), .clock(selected_clock));

  outbuf_model #(`OUTBUF_FIT) outbuf (.vdd(vdd), .vss(vss), .in(selected_clock), .out(spine));

endmodule
