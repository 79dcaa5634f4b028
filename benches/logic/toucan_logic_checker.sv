`timescale 1ns/1ps

module toucan_logic_checker (
  input logic       clock,
  input logic       lost,
  input logic       enable,
  input logic       gate,
  input logic       band1,
  input logic       band2,
  input logic       pfd_enable,
  input logic       pfd_clear,
  input logic       pump_hold,
  input logic       pump_preset,
  input logic       duty_enable,
  input logic       duty_preset,
  input logic       double,
  input logic       sense_spine,
  input logic       select_reference,
  input logic       run,
  input logic       select_reset_b,
  input logic       locked,
  input logic       reference_lost
);

  int   failures = 0;
  bit   armed = 1'b0;
  logic spine_before_edge = 1'b0;
  logic sense_before_edge = 1'b0;
  logic pfd_enable_before_edge = 1'b0;
  logic spine_two_before = 1'b0;
  logic run_before_edge = 1'b0;
  logic run_two_before = 1'b0;
  logic duty_before_edge = 1'b0;
  logic dll_recent;
  logic dll_clock_live;

  assign dll_clock_live = run && !select_reference;

  task automatic fail(input string name, input string detail);
    failures++;
    $display("assertion %s: FAIL at %0.3f ns: %s", name, $realtime, detail);
  endtask

  always @(posedge clock) begin
    spine_before_edge      <= dll_clock_live;
    sense_before_edge      <= sense_spine;
    pfd_enable_before_edge <= pfd_enable;
    spine_two_before       <= spine_before_edge;
    run_before_edge        <= run;
    run_two_before         <= run_before_edge;
    duty_before_edge       <= duty_enable;
  end

  // the line's clock on the selector now or in either of the two clocks before
  assign dll_recent = dll_clock_live || spine_before_edge || spine_two_before;

  // state of the outputs, judged just after every logic clock edge
  always @(posedge clock) if (armed) begin
    #0.1;
    if (dll_clock_live && !locked)
      fail("run_only_locked", "run high on the line's clock outside locked");
    if (duty_enable && !locked && !dll_recent)
      fail("duty_only_locked", "duty_enable high outside locked, two clocks after the spine let go");
    if (duty_before_edge && !duty_enable && !lost && dll_recent)
      fail("duty_outlasts_run", "duty_enable fell within two clocks of the line's clock on the spine");
    if (sense_spine && !dll_clock_live)
      fail("sense_with_run", "sense_spine high without run on the line's clock");
    if (sense_spine && !(spine_before_edge && spine_two_before))
      fail("sense_after_run", "sense_spine high within two clocks of run rising");
    if (!select_reset_b && !lost && (run || run_before_edge || run_two_before))
      fail("selector_reset_after_run", "selector reset within two clocks of run high");
    if (duty_preset && (duty_enable || gate))
      fail("duty_preset_in_reset", "duty_preset with the duty buffer enabled or the gate open");
    if (pump_preset && (!pump_hold || gate))
      fail("preset_held", "pump_preset without pump_hold or with the gate open");
    if (!enable && (dll_clock_live || gate || duty_enable))
      fail("standby_quiet", "enable low with the line's clock, gate or duty_enable on");
  end

  // a lost reference acts at once, with no clock
  always @(lost, pfd_clear, pump_hold, duty_enable, run, sense_spine, locked, reference_lost) if (armed) begin
    #0.01;
    if (lost === 1'b1 && !(pfd_clear && pump_hold && !duty_enable && !run && !sense_spine
                           && !locked && reference_lost))
      fail("lost_overrides", "an output not forced while lost is high");
  end

  // spine released a clock before any preset or band change
  always @(band1, band2, posedge pump_preset, negedge gate, posedge pfd_clear) if (armed) begin
    if (!lost && (dll_clock_live || spine_before_edge || sense_spine || sense_before_edge))
      fail("spine_released_first", "preset, gate or band changed with the spine live");
  end

  // the duty buffer never switches between times one and times two with the spine live
  always @(double) if (armed) begin
    if (dll_clock_live || spine_before_edge)
      fail("double_while_live", "double changed with the line's clock on the spine");
  end

  // detector re-armed before every opening of the gate
  bit rearmed = 1'b1;

  always @(negedge pfd_enable)
    rearmed = 1'b1;

  always @(posedge gate) if (armed) begin
    if (!pfd_enable || !pfd_enable_before_edge || !rearmed)
      fail("pfd_armed_first", "gate opened without pfd_enable low and then high in preset");
    rearmed = 1'b0;
  end

endmodule
