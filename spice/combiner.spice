.subckt combiner vdd vss tap4_pulse tap8_pulse double_retimed trigger

* gated tap-4 path
* the pulse drives the top nmos of each gate nand, so the edge does not wait on the stack node
xgate4_pulse_p gated4 tap4_pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgate4_enable_p gated4 double_retimed vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgate4_pulse_n gated4 tap4_pulse stack4 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgate4_enable_n stack4 double_retimed vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98

* tap-8 path
* same nand with its enable tied high, so both paths have equal delay and load
xgate8_pulse_p gated8 tap8_pulse vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgate8_enable_p gated8 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgate8_pulse_n gated8 tap8_pulse stack8 vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xgate8_enable_n stack8 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98

* merging nand
* two nmos stacks in opposite order, so each input sees the same position in the stack
xmerge4_p trigger gated4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmerge8_p trigger gated8 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xmerge_upper4_n trigger gated4 merge_stack1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmerge_lower8_n merge_stack1 gated8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmerge_upper8_n trigger gated8 merge_stack2 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmerge_lower4_n merge_stack2 gated4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
cw_trigger trigger vss 5f

.ends combiner
