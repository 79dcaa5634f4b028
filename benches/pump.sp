pump static phase offset through the tap buffers, pfd and pump
.param vdd=1.8
.param overdrive=0.44 period=5n
vdd vdd 0 {vdd}

* bias_n as the bias block delivers it
ibias vdd bias_n 10u
xbias_n bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* control is held near 5 ns of band 1 delay, referred to a replica nmos starver at 0.1 uA per square
irep vdd replica 0.32u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
ereplica control_base 0 replica 0 1
voverdrive control_held control_base {overdrive}
vcontrol control_held control 0

venable enable_source 0 {vdd}
renable enable_source enable 100
vband1 band1_source 0 {vdd}
rband1 band1_source band1 100
vband2 band2 0 0

vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rclock clock_source in 50

* the pfd is released by the first tap0 edge after 4 ns
vpfd_enable pfd_enable_source 0 pwl(0 0 4n 0 4.1n {vdd})
rpfd_enable pfd_enable_source pfd_enable 100
vclear clear 0 0
vhold hold 0 0
vpreset preset 0 0
vpreset_level preset_level 0 0.9

xline vdd 0 enable in control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 delayline
xpfd vdd 0 tap0 tap8 pfd_enable clear up up_b down down_b pfd
xpump vdd 0 bias_n up up_b down down_b hold preset preset_level control pump

* edge detector input on every tap, about 10 fF
.subckt tapload vdd vss in
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends tapload
xload0 vdd 0 tap0 tapload
xload1 vdd 0 tap1 tapload
xload2 vdd 0 tap2 tapload
xload3 vdd 0 tap3 tapload
xload4 vdd 0 tap4 tapload
xload5 vdd 0 tap5 tapload
xload6 vdd 0 tap6 tapload
xload7 vdd 0 tap7 tapload
xload8 vdd 0 tap8 tapload

.options method=trap

* The line delay moves with the period at a fixed control, so two short runs
* find the period at which tap 8 meets the next tap 0 edge (the sixth tap 8
* edge against the seventh tap 0 edge, once the first edges have settled),
* and the measured runs sit 35 and 100 ps of period either side of it. Each
* measured run holds 3 settling and 10 measured cycles.
.control
set num_threads=1
set filetype=binary
tran 5p 36n
meas tran tap0_edge when v(tap0)=0.9 rise=7
meas tran tap8_edge when v(tap8)=0.9 rise=6
let first_error = tap8_edge - tap0_edge
set first_error_value = $&first_error
let second_period = 5e-9 + first_error
set second_period_value = $&second_period
alterparam period = $second_period_value
reset
tran 5p 36n
meas tran tap0_edge when v(tap0)=0.9 rise=7
meas tran tap8_edge when v(tap8)=0.9 rise=6
let second_error = tap8_edge - tap0_edge
let lock_period = $second_period_value - second_error * ($second_period_value - 5e-9) / (second_error - $first_error_value)
print lock_period
set lock_period_value = $&lock_period
foreach step 1 2 3 4
  if $step = 1
    let new_period = $lock_period_value - 100e-12
  end
  if $step = 2
    let new_period = $lock_period_value - 35e-12
  end
  if $step = 3
    let new_period = $lock_period_value + 35e-12
  end
  if $step = 4
    let new_period = $lock_period_value + 100e-12
  end
  set period_value = $&new_period
  alterparam period = $period_value
  reset
  let stop = 2e-9 + 15 * new_period
  set stop_value = $&stop
  tran 5p $stop_value 0 5p
  write pump{$step}.raw v(tap0) v(tap8) i(vcontrol)
end
.endc
.end
