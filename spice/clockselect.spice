.subckt selectflop vdd vss clock clock_b reset reset_b d q

* static flop that takes d on the falling clock edge, cleared while reset is high
* master open while clock is high
xmaster_pass_n master clock d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_pass_p master clock_b d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* nand with reset_b, so a reset holds master_b high and the keeper then holds master low
xmaster_invert_n1 master_b master master_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmaster_invert_n2 master_stack reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmaster_invert_p1 master_b master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xmaster_invert_p2 master_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_back_n master_back master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_back_p master_back master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_keep_n master clock_b master_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmaster_keep_p master clock master_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* slave open while clock is low
xslave_pass_n slave clock_b master_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_pass_p slave clock master_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
* nor with reset, so q is low at once and the keeper holds slave high behind it
xslave_invert_n1 q slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_invert_n2 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_invert_p1 slave_stack slave vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xslave_invert_p2 q reset slave_stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xslave_back_n slave_back q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_back_p slave_back q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_keep_n slave clock slave_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xslave_keep_p slave clock_b slave_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

.ends selectflop

.subckt clockselect vdd vss reset_b dll_clock reference select_reference run clock

* each clock is enabled through two flops on its own falling edge, and asks for its enable
* only while the other clock's enable is low, so one clock is off and low before the other
* starts, and the output is held low in between. reset_b clears both enables without a clock,
* because a clock that has stopped can never release its own enable

* control complements
xreset_invert_n reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xreset_invert_p reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xrun_invert_n run_b run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xrun_invert_p run_b run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xselect_invert_n select_b select_reference vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xselect_invert_p select_b select_reference vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* dll request, nor of run_b, select_reference and the reference enable
xdll_request_n1 dll_request run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdll_request_n2 dll_request select_reference vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdll_request_n3 dll_request reference_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdll_request_p1 dll_request_stack1 run_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xdll_request_p2 dll_request_stack2 select_reference dll_request_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xdll_request_p3 dll_request reference_enable dll_request_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* reference request, nor of run_b, select_b and the dll enable
xreference_request_n1 reference_request run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xreference_request_n2 reference_request select_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xreference_request_n3 reference_request dll_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xreference_request_p1 reference_request_stack1 run_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xreference_request_p2 reference_request_stack2 select_b reference_request_stack1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xreference_request_p3 reference_request dll_enable reference_request_stack2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26

* dll enable synchroniser
xdll_clock_invert_n dll_clock_b dll_clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdll_clock_invert_p dll_clock_b dll_clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xdll_first vdd vss dll_clock dll_clock_b reset reset_b dll_request dll_meta selectflop
xdll_second vdd vss dll_clock dll_clock_b reset reset_b dll_meta dll_enable selectflop

* reference enable synchroniser
xreference_clock_invert_n reference_b reference vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xreference_clock_invert_p reference_b reference vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xreference_first vdd vss reference reference_b reset reset_b reference_request reference_meta selectflop
xreference_second vdd vss reference reference_b reset reset_b reference_meta reference_enable selectflop

* gates, nand of each clock and its enable, then nand of both
* both nands drive about their own input load, so that the pmos to nmos ratio of a corner
* moves rising and falling delays alike
xdll_gate_n1 dll_gated_b dll_clock dll_gate_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdll_gate_n2 dll_gate_stack dll_enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdll_gate_p1 dll_gated_b dll_clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdll_gate_p2 dll_gated_b dll_enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreference_gate_n1 reference_gated_b reference reference_gate_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreference_gate_n2 reference_gate_stack reference_enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreference_gate_p1 reference_gated_b reference vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xreference_gate_p2 reference_gated_b reference_enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoutput_n1 clock dll_gated_b output_stack vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xoutput_n2 output_stack reference_gated_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xoutput_p1 clock dll_gated_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xoutput_p2 clock reference_gated_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58

cw_dll_enable dll_enable vss 2f
cw_reference_enable reference_enable vss 2f
cw_dll_gated_b dll_gated_b vss 1f
cw_reference_gated_b reference_gated_b vss 1f
cw_clock clock vss 3f
cw_reset reset vss 4f
cw_reset_b reset_b vss 4f

.ends clockselect
