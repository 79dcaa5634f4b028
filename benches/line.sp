delay line band cover at the usable window ends
.param vdd=1.8
.param band1=0 band2=0 overdrive=0.275
vdd vdd 0 {vdd}

* control is referred to a replica nmos starver at 0.1 uA per square
irep vdd replica 0.32u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
ereplica control_base 0 replica 0 1
voverdrive control control_base {overdrive}

venable enable_source 0 {vdd}
renable enable_source enable 100
vband1 band1_source 0 {band1*vdd}
rband1 band1_source band1 100
vband2 band2_source 0 {band2*vdd}
rband2 band2_source band2 100

* a 40 ns period keeps the longest slow corner delay inside one cycle
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 19.9n 40n)
rclock clock_source in 50

xline vdd 0 enable in control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 delayline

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

* The window limits are overdrives of 0.275 and 0.675 V, the 0.25 and 0.7 V
* comparator thresholds pulled in by 10 mV of hysteresis and a 15 mV
* three-sigma offset, until the window block exists.
.control
set num_threads=1
set filetype=binary
foreach band 0 1 2
  if $band = 0
    alterparam band1 = 0
    alterparam band2 = 0
  end
  if $band = 1
    alterparam band1 = 1
    alterparam band2 = 0
  end
  if $band = 2
    alterparam band1 = 1
    alterparam band2 = 1
  end
  alterparam overdrive = 0.275
  reset
  tran 10p 120n 0 10p
  write band{$band}_low.raw v(tap0) v(tap8) v(replica)
  alterparam overdrive = 0.675
  reset
  tran 10p 120n 0 10p
  write band{$band}_high.raw v(tap0) v(tap8) v(replica)
end
.endc
.end
