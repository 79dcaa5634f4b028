rtl/toucan_pkg.sv
rtl/toucan_synchronizer.sv
rtl/toucan_registers.sv
rtl/toucan_tap_check.sv
rtl/toucan_sequencer.sv
rtl/toucan_output_stage.sv
rtl/toucan_logic.sv
