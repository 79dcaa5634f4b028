* beta-multiplier current reference
.subckt bias vdd vss enable bias_n bias_p

* enable inverter, minimum size
xinvn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xinvp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* core, 10 uA per branch
* every device is a unit equal to a reference diode, since narrow-width effects make w=4 carry more than twice w=2
xcore1 gate_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* four units, so delta vgs sits across the resistor
xcore2a gate_p gate_n source vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcore2b gate_p gate_n source vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcore2c gate_p gate_n source vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcore2d gate_p gate_n source vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* length sets 10 uA at typical
xdegen source vss vss sky130_fd_pr__res_high_po w=1 l=35
xcore3 gate_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcore4 gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* bias_n leg
* 20 uA into two reference diodes gives the 10 uA gate voltage and twice the slew
xleg_na bias_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xleg_nb bias_n gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdiode_na bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdiode_nb bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* bias_p leg, the same from vdd
xleg_pa bias_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xleg_pb bias_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdiode_pa bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdiode_pb bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* start-up
* weak pull-up, about 0.5 uA once the core runs
xdetect_p kick enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
xdetect_n kick gate_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pulls the pmos gates down until gate_n rises
xkick gate_p kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* shutdown
xoff1 gate_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoff2 gate_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoff3 bias_n enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoff4 bias_p enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xoff5 kick enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* decoupling, 0.8 pF keeps the slow-corner start-up inside 150 ns
xdecouple_n bias_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xdecouple_p vdd bias_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20

cw_gate_n gate_n vss 3f
cw_gate_p gate_p vss 3f
.ends bias
