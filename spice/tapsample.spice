.subckt tapflop vdd vss clock d q

* sense-amplifier flop: a strongarm stage compares d with its own complement on the rising
* clock and a latch holds the decision through the low phase

* true and complement of d
* the pass gate delays d as the inverter delays d_b, because a late d_b leaves both inputs
* low on a falling d and both high on a rising d, and the decision then favours a 0
xcomplement_p d_b d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xcomplement_n d_b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; minimum, with the pass gate the tap sees about 2 um of gate
xpass_p d_true vss d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 as=0.122 ad=0.122 ps=1.42 pd=1.42 ; long channels, the data edges are caught within 4 ps of each other at every corner
xpass_n d_true vdd d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 as=0.122 ad=0.122 ps=1.42 pd=1.42

* strongarm stage
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; with the two precharge pmos the only clock load, 1.8 um a flop
xinput_true true_source d_true tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xinput_complement complement_source d_b tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xlatch_set_n set_b reset_b true_source vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xlatch_reset_n reset_b set_b complement_source vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xlatch_set_p set_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xlatch_reset_p reset_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xprecharge_set set_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xprecharge_reset reset_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* weak, always on, keeps the losing side from floating if d changes while clock is high
xshort true_source vdd complement_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

* output latch
* set_b and reset_b see the same gates whatever q holds, since gates whose channel follows q
* load one side more and the decision then favours repeating the last sample
xset_invert_p set set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xset_invert_n set set_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xreset_invert_p reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xreset_invert_n reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xq_up q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xq_down q reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xq_b_up q_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xq_b_down q_b set vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
* weak keepers hold q through the low phase
xkeep_p q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xkeep_n q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xkeep_b_p q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42
xkeep_b_n q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.122 ad=0.122 ps=1.42 pd=1.42

cw_set_b set_b vss 0.5f
cw_reset_b reset_b vss 0.5f
cw_q_b q_b vss 0.5f

.ends tapflop

.subckt tapsample vdd vss clock tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8

xflop1 vdd vss clock tap1 sample1 tapflop
xflop2 vdd vss clock tap2 sample2 tapflop
xflop3 vdd vss clock tap3 sample3 tapflop
xflop4 vdd vss clock tap4 sample4 tapflop
xflop5 vdd vss clock tap5 sample5 tapflop
xflop6 vdd vss clock tap6 sample6 tapflop
xflop7 vdd vss clock tap7 sample7 tapflop
xflop8 vdd vss clock tap8 sample8 tapflop

* clock wire along the eight flops
cw_clock clock vss 8f

.ends tapsample
