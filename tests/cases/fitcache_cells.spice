* The cells of bench loop
.include fitcache_pump.spice
.subckt divider vdd vss clock divided
xinv divided clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends divider
