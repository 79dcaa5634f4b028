toucan refloss bench: reference stopped low, returned, cleared, then stopped high
.param fref=160e6 duty=0.4
.param first_cycles=64 return_time=540n second_cycles=48 stop_time=1000n
vdd vdd 0 {vdd}

* reference, three sources in series
* the first train stops low, the second comes back and stops low, and the step then holds the
* reference high from the time of the second train's next rising edge
vfirst first_train 0 pulse(0 {vdd} 2n 100p 100p {duty/fref-100p} {1/fref} {first_cycles})
vsecond second_train first_train pulse(0 {vdd} {return_time} 100p 100p {duty/fref-100p} {1/fref} {second_cycles})
vstuck reference_source second_train pwl(0 0 {return_time+second_cycles/fref} 0 {return_time+second_cycles/fref+100p} {vdd})
rreference reference_source reference 50
xclockin vdd 0 reference clock clockin

* the line's gated input and the divider on the squared reference
cline_input clock 0 20f
xdivider vdd 0 clock vdd divided divider
cdivided divided 0 20f

* clear pulses: at start with edges, while the reference is absent, and after it returns
vclear clear_source 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 480n 0 480.1n {vdd} 500n {vdd} 500.1n 0
+ 700n 0 700.1n {vdd} 720n {vdd} 720.1n 0)
rclear clear_source clear 100

xrefloss vdd 0 clock clear lost refloss

* the logic's input gate on lost
xlogic_n logic_in lost 0 0 sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xlogic_p logic_in lost vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
clogic_in logic_in 0 2f

* figures for the model, schematic, signoff sim at fref=160e6 and duty=0.4
* a reference stopped high trips within 0.02 ns of one stopped low, and 240 MHz or 60% duty give
* the same trip times
* corner                   trip
* tt                       31.2 ns
* slow                     45.0 ns
* fast                     22.3 ns
* slow at -40 C            40.3 ns
* fast at 1.71 V, 125 C    27.0 ns

.options method=trap
.csparam stop_time={stop_time}

.control
set num_threads=1
set filetype=binary
tran 10p $&stop_time 0 20p
write refloss.raw v(clock) v(clear) v(lost) v(xrefloss.low_ramp) v(xrefloss.high_ramp) v(divided)
quit
.endc
.end
