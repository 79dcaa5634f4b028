.subckt edgedetect vdd vss in pulse

* input inverter
* one small inverter is all the tap buffer sees
xinput_p in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xinput_n in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* armed side, fast
* sized to switch the nand input quickly, the rising pulse edge rides on it
xarm_p armed in_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xarm_n armed in_b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78

* delay chain, sets the pulse width
* long channels give about 60 ps a stage, 250 ps in all
xdelay1_p delayed1 in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.26 as=0.244 ad=0.244 ps=2.26 pd=2.26
xdelay1_n delayed1 in_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdelay2_p delayed2 delayed1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.26 as=0.244 ad=0.244 ps=2.26 pd=2.26
xdelay2_n delayed2 delayed1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdelay3_p delayed3 delayed2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.26 as=0.244 ad=0.244 ps=2.26 pd=2.26
xdelay3_n delayed3 delayed2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 as=0.122 ad=0.122 ps=1.42 pd=1.42
xdelay4_p delayed delayed3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.26 as=0.244 ad=0.244 ps=2.26 pd=2.26
xdelay4_n delayed delayed3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.26 as=0.122 ad=0.122 ps=1.42 pd=1.42

* nand of armed and delayed
* armed drives the top nmos, next to the output, so the rising edge does not wait on the stack node
xnand_armed_p pulse_b armed vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xnand_delayed_p pulse_b delayed vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xnand_armed_n pulse_b armed stack vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98
xnand_delayed_n stack delayed vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98

* output inverter
* drives one combiner nand input and the wire to it
xoutput_p pulse pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38
xoutput_n pulse pulse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_pulse pulse vss 3f

.ends edgedetect
