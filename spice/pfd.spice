.subckt pfd vdd vss reference feedback enable clear up up_b down down_b

* gates are minimum length with pmos twice the nmos width, stacks widened by their height

* enable flop, reset while enable is low
xinv1p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv1n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv2p enable_buffered enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv2n enable_buffered enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv3p enable_clock_b reference vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv3n enable_clock_b reference vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv4p enable_clock enable_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv4n enable_clock enable_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg1n enable_master enable_clock_b enable_buffered vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg1p enable_master enable_clock enable_buffered vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand1p0 enable_master_b enable_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand1p1 enable_master_b enable_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand1n0 enable_master_b enable_master nand1_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand1n1 nand1_0 enable_buffered vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv5p enable_master_feedback enable_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv5n enable_master_feedback enable_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg2n enable_master enable_clock enable_master_feedback vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg2p enable_master enable_clock_b enable_master_feedback vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xtg3n enable_slave enable_clock enable_master_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg3p enable_slave enable_clock_b enable_master_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnor1p0 nor1_0 enable_slave vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnor1p1 enabled enable_b nor1_0 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnor1n0 enabled enable_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnor1n1 enabled enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv6p enable_slave_feedback enabled vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv6n enable_slave_feedback enabled vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg4n enable_slave enable_clock_b enable_slave_feedback vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg4p enable_slave enable_clock enable_slave_feedback vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* dummy flop, gives feedback the load of the enable flop
xinv7p dummy_clock_b feedback vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv7n dummy_clock_b feedback vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv8p dummy_clock dummy_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv8n dummy_clock dummy_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg5n dummy_master dummy_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg5p dummy_master dummy_clock vss vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand2p0 dummy_master_b dummy_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand2p1 dummy_master_b vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand2n0 dummy_master_b dummy_master nand2_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand2n1 nand2_0 vss vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv9p dummy_master_feedback dummy_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv9n dummy_master_feedback dummy_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg6n dummy_master dummy_clock dummy_master_feedback vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg6p dummy_master dummy_clock_b dummy_master_feedback vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xtg7n dummy_slave dummy_clock dummy_master_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg7p dummy_slave dummy_clock_b dummy_master_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnor2p0 nor2_0 dummy_slave vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnor2p1 dummy_q vdd nor2_0 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnor2n0 dummy_q dummy_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnor2n1 dummy_q vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv10p dummy_slave_feedback dummy_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv10n dummy_slave_feedback dummy_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg8n dummy_slave dummy_clock_b dummy_slave_feedback vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg8p dummy_slave dummy_clock dummy_slave_feedback vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* up and down flops, data tied high
xinv11p up_clock_b reference vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv11n up_clock_b reference vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv12p up_clock up_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv12n up_clock up_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg9n up_master up_clock_b vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg9p up_master up_clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand3p0 up_master_b up_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand3p1 up_master_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand3n0 up_master_b up_master nand3_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand3n1 nand3_0 reset_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv13p up_master_feedback up_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv13n up_master_feedback up_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg10n up_master up_clock up_master_feedback vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg10p up_master up_clock_b up_master_feedback vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xtg11n up_slave up_clock up_master_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg11p up_slave up_clock_b up_master_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnor3p0 nor3_0 up_slave vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnor3p1 up_q reset nor3_0 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnor3n0 up_q up_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnor3n1 up_q reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv14p up_slave_feedback up_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv14n up_slave_feedback up_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg12n up_slave up_clock_b up_slave_feedback vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg12p up_slave up_clock up_slave_feedback vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv15p down_clock_b feedback vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv15n down_clock_b feedback vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv16p down_clock down_clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv16n down_clock down_clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg13n down_master down_clock_b vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg13p down_master down_clock vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand4p0 down_master_b down_master vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand4p1 down_master_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand4n0 down_master_b down_master nand4_0 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnand4n1 nand4_0 reset_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv17p down_master_feedback down_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv17n down_master_feedback down_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg14n down_master down_clock down_master_feedback vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg14p down_master down_clock_b down_master_feedback vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xtg15n down_slave down_clock down_master_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg15p down_slave down_clock_b down_master_b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xnor4p0 nor4_0 down_slave vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnor4p1 down_q reset nor4_0 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnor4n0 down_q down_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnor4n1 down_q reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv18p down_slave_feedback down_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv18n down_slave_feedback down_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg16n down_slave down_clock_b down_slave_feedback vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg16p down_slave down_clock down_slave_feedback vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* reset path
* the loop through these gates and the slave gates keeps up and down high together for
* about 185 ps at tt, and sets the reset pulse width too
* first gate of the loop, one and a half times the size
xnand5p0 both_b up_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xnand5p1 both_b down_q vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xnand5n0 both_b up_q nand5_0 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xnand5n1 nand5_0 down_q vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 as=0.7308 ad=0.7308 ps=5.62 pd=5.62
xinv19p clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv19n clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* reset drives both slaves and the master reset, so it is twice the size
xnand6p0 reset both_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnand6p1 reset clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnand6p2 reset enabled vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnand6n0 reset both_b nand6_0 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 as=1.4616 ad=1.4616 ps=10.66 pd=10.66
xnand6n1 nand6_0 clear_b nand6_1 vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 as=1.4616 ad=1.4616 ps=10.66 pd=10.66
xnand6n2 nand6_1 enabled vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 as=1.4616 ad=1.4616 ps=10.66 pd=10.66

* master reset, released late
* The masters clear through reset_b, their nand, its inverter and pass gate, which at ff
* takes longer than the reset pulse. A master left set sets its output again as soon as
* reset falls, while the clocks are still high. reset_b therefore falls with reset but
* rises only after reset has also passed four more inverters.
* minimum inverters, fast enough to pass the shortest reset pulse
xinv27p reset_delayed1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv27n reset_delayed1 reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv28p reset_delayed2 reset_delayed1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv28n reset_delayed2 reset_delayed1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv29p reset_delayed3 reset_delayed2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv29n reset_delayed3 reset_delayed2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinv30p reset_delayed reset_delayed3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv30n reset_delayed reset_delayed3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* nor of reset and its delayed copy, nmos as the inverter it replaces
xnor5p0 nor5_0 reset_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnor5p1 reset_b reset nor5_0 vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
xnor5n0 reset_b reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xnor5n1 reset_b reset_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* outputs, a pass gate matches the inverter delay
* last inverters sized for the pump's steering switches
xinv21p up_inverted up_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv21n up_inverted up_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv22p up up_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xinv22n up up_inverted vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xtg17n up_passed vdd up_q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg17p up_passed vss up_q vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv23p up_b up_passed vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xinv23n up_b up_passed vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xinv24p down_inverted down_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv24n down_inverted down_q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xinv25p down down_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xinv25n down down_inverted vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xtg18n down_passed vdd down_q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xtg18p down_passed vss down_q vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
xinv26p down_b down_passed vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xinv26n down_b down_passed vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

.ends pfd
