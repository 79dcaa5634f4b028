export DESIGN_NAME = toucan_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(TOUCAN_ROOT)/,$(shell cat $(TOUCAN_ROOT)/rtl/files.f))
export SDC_FILE = $(TOUCAN_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# the flow repairs every corner it is given, so it gets the two that the timing judges; the
# hold margin covers the 5% derate, which the flow itself does not apply
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
