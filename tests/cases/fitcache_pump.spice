* pump
.subckt pump vdd vss control
xloopcap control vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
.ends pump
