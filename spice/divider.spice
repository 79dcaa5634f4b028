.subckt divider vdd vss clock reset_b divided

* clock buffer
* the toggle's clock load changes with its state, which moved the reference edge into the line
* by 1.4 ps every other cycle; a minimum inverter gives the reference one load in every state
xclock_in_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xclock_in_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* drives the first toggle's 5.3 um of clocked gates
xclock_out_p clock_buffered clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xclock_out_n clock_buffered clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* reset polarity
xreset_p reset reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xreset_n reset reset_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* first toggle, clocked by the squared reference
* input stage, first = not first_out while clock is low
* three pmos in series, each wide to charge first within a 1.6 ns low phase at slow
xfirst_in_p first_top first_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xfirst_in_reset first_middle reset first_top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xfirst_in_clock first clock_buffered first_middle vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xfirst_in_n first first_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xfirst_in_hold first reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* precharge stage
xfirst_pre_p first_second clock_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfirst_pre_n first_second first first_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfirst_pre_clock first_stack clock_buffered vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* output stage, first_out = not first_second while clock is high
xfirst_out_reset first_out_top reset vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xfirst_out_p first_out first_second first_out_top vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xfirst_out_clock first_out clock_buffered first_out_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfirst_out_n first_out_stack first_second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* holds first_out low in reset, with or without a clock
xfirst_out_hold first_out reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* keepers, weak, so the toggle holds its state with the clock stopped
* without them the floating nodes leaked at fast and hot, the divider divided by two at 40 MHz
* and ran by itself at 10 MHz
xfirst_keep_out_p first_out middle_clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfirst_keep_out_n first_out middle_clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* the nmos half is clocked, so it never fights the precharge
xfirst_keep_second_p first_second first_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfirst_keep_second_n first_second first_out first_keep_second_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfirst_keep_second_clock first_keep_second_stack clock_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* holds first low while the clock is high and first_second has not been discharged
* long, so at each clock edge first stays high until first_second has discharged
xfirst_keep_in first first_second first_keep_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xfirst_keep_in_clock first_keep_stack clock_buffered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* clock of the second toggle
* inverted, so the second toggle moves on the falling edge of first_out
xmiddle_p middle_clock first_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmiddle_n middle_clock first_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* second toggle, the same circuit
xsecond_in_p second_top second_out vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsecond_in_reset second_middle reset second_top vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsecond_in_clock second middle_clock second_middle vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsecond_in_n second second_out vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsecond_in_hold second reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsecond_pre_p second_second middle_clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsecond_pre_n second_second second second_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsecond_pre_clock second_stack middle_clock vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsecond_out_reset second_out_top reset vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xsecond_out_p second_out second_second second_out_top vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xsecond_out_clock second_out middle_clock second_out_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsecond_out_n second_out_stack second_second vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsecond_out_hold second_out reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* keepers
xsecond_keep_out_p second_out divided_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsecond_keep_out_n second_out divided_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsecond_keep_second_p second_second second_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsecond_keep_second_n second_second second_out second_keep_second_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsecond_keep_second_clock second_keep_second_stack middle_clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsecond_keep_in second second_second second_keep_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xsecond_keep_in_clock second_keep_stack middle_clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output buffer
* drives about 20 fF of clock tree and the first buffer of the logic
xbuffer_p divided_b second_out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbuffer_n divided_b second_out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrive_p divided divided_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xdrive_n divided divided_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

cw_clock_b clock_b vss 1f
cw_clock_buffered clock_buffered vss 2f
cw_reset reset vss 2f
cw_first_out first_out vss 1f
cw_middle_clock middle_clock vss 1f
cw_second_out second_out vss 1f
.ends divider
