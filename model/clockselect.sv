`timescale 1ns/1fs

module clockselect_model #(
  parameter real delay_ns = 0.1
) (
  input  real  vdd,
  input  real  vss,
  input  logic dll_clock,
  input  logic reference,
  input  logic select_reference,
  input  logic run,
  output logic clock
);

  logic choose_reference = 1'b0;
  logic choose_run = 1'b0;

  initial clock = 1'b0;

  // the choice moves only while both clocks are low
  always @(dll_clock or reference or select_reference or run)
    if (dll_clock !== 1'b1 && reference !== 1'b1) begin
      choose_reference = (select_reference === 1'b1);
      choose_run = (run === 1'b1);
    end

  always @(dll_clock or reference or choose_reference or choose_run)
    clock <= #(delay_ns) choose_run && (choose_reference ? reference === 1'b1 : dll_clock === 1'b1);

endmodule
