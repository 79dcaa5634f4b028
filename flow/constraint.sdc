# logic clock, a quarter of the 240 MHz reference
create_clock -name logic_clock -period 16.667 [get_ports clock]
set_clock_uncertainty 0.2 [get_clocks logic_clock]

# window flags, tap samples, the loss flag and the host request enter two-flop synchronisers,
# and reset_b is asserted asynchronously and released through one
set_false_path -from [get_ports {below above sample[*] lost request reset_b}]

# the host holds address and data from request until acknowledge, and the registers read them
# only after request has passed its synchroniser, so they are given a whole clock
set_max_delay 16.667 -from [get_ports {write address[*] write_data[*]}]

# acknowledge and read_data go back to a host on its own clock, which synchronises acknowledge
set_false_path -to [get_ports {acknowledge read_data[*]}]

# lost reaches pfd_clear, pump_hold, duty_enable, sense_spine, run, locked and reference_lost
# through gates alone, because a lost reference stops this clock
set_false_path -from [get_ports lost] -to [all_outputs]

# every other output drives an analog block through its own buffer; a quarter of the period is
# left to that buffer and the block
set_output_delay 4.0 -clock logic_clock [get_ports {enable gate band1 band2 pfd_enable pfd_clear pump_hold pump_preset duty_enable duty_preset double sense_spine select_reference run select_reset_b refloss_clear locked reference_lost}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clock]]
