toucan tapsample bench: sampling aperture and clock to q of the tap flops

* tap1 moves against the sample clock by offset_step in every data period, which holds one
* rising and one falling data edge, from about offset_start at the flop pins (buffer_skew is the
* extra delay of the loaded clock buffer), and the post script measures each offset from the
* waveforms; tap2 toggles 1.25 ns ahead of the clock and gives the clock to q
* the clock runs at 240 MHz, which leaves the shortest low phase for the precharge
.param period=4.17n
.param offset_start=-30p
.param offset_step=1.5p
.param points=80
.param start=11.05n
.param buffer_skew=30p
.param stop={start + points * (2 * period + offset_step) + 3n}
.csparam stop={start + points * (2 * period + offset_step) + 3n}

vdd vdd 0 {vdd}

* sample clock, a copy of the delay line's tap buffer
vclock clock_source 0 pulse(0 {vdd} {start - period - 50p} 100p 100p {period/2 - 100p} {period})
rclock clock_source clock_in 50
xclock_n1 clock_mid clock_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xclock_p1 clock_mid clock_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclock_n2 clock clock_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xclock_p2 clock clock_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_clock clock 0 5f

* swept data on tap1, through a tap buffer copy
vsweep sweep_source 0 pulse(0 {vdd} {start + offset_start + buffer_skew - 50p} 100p 100p {period - 100p + offset_step / 2} {2 * period + offset_step})
rsweep sweep_source sweep_in 50
xsweep_n1 sweep_mid sweep_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsweep_p1 sweep_mid sweep_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsweep_n2 tap1 sweep_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsweep_p2 tap1 sweep_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap1 tap1 0 5f

* settled data on tap2, toggling every clock
vsettled settled_source 0 pulse(0 {vdd} {start - 1.25n - 50p} 100p 100p {period - 100p} {2 * period})
rsettled settled_source settled_in 50
xsettled_n1 settled_mid settled_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsettled_p1 settled_mid settled_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsettled_n2 tap2 settled_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsettled_p2 tap2 settled_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap2 tap2 0 5f

* taps 3 to 8 held, alternately high and low
rtap3 tap3 vdd 100
rtap4 tap4 0 100
rtap5 tap5 vdd 100
rtap6 tap6 0 100
rtap7 tap7 vdd 100
rtap8 tap8 0 100

xdut vdd 0 clock tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 tapsample

* synchroniser loads, 5 fF of wire and an inverter the size of a standard-cell flop input
xload1_n load1 sample1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload1_p load1 sample1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86
cw_sample1 sample1 0 5f
xload2_n load2 sample2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload2_p load2 sample2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86
cw_sample2 sample2 0 5f
xload3_n load3 sample3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload3_p load3 sample3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86
cw_sample3 sample3 0 5f
xload4_n load4 sample4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload4_p load4 sample4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86
cw_sample4 sample4 0 5f
xload5_n load5 sample5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload5_p load5 sample5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86
cw_sample5 sample5 0 5f
xload6_n load6 sample6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload6_p load6 sample6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86
cw_sample6 sample6 0 5f
xload7_n load7 sample7 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload7_p load7 sample7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86
cw_sample7 sample7 0 5f
xload8_n load8 sample8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xload8_p load8 sample8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 as=0.186 ad=0.186 ps=1.86 pd=1.86
cw_sample8 sample8 0 5f

.control
set num_threads=1
set filetype=binary
tran 20p $&stop
write tapsample.raw v(vdd) v(clock) v(tap1) v(sample1) v(tap2) v(sample2)
.endc
.end
