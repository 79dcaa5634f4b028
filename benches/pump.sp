pump static phase offset, delay line, pfd and pump locked at 200 MHz
.param vdd=1.8
.param band=1 period=5n release=30n cycles=100
.param overdrive=0.46
vdd vdd 0 {vdd}

* bias_n as the bias block delivers it
ibias vdd bias_n 10u
xbias_n bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* preset level near the band 1 lock point, referred to a replica nmos starver at 0.1 uA per square
irep vdd replica 1.4167u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58
ereplica preset_level_source 0 replica 0 1
vpreset_step preset_level_held preset_level_source {overdrive}
rpreset_level preset_level_held preset_level 100

* reference
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rclock clock_source in 50

* line on in the chosen band
venable enable_source 0 {vdd}
renable enable_source enable 100
vband1 band1_source 0 {band >= 1 ? vdd : 0}
rband1 band1_source band1 100
vband2 band2_source 0 {band >= 2 ? vdd : 0}
rband2 band2_source band2 100

* preset, then pump and pfd released together
vpreset preset_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rpreset preset_source preset 100
vhold hold_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rhold hold_source hold 100
vclear clear_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rclear clear_source clear 100
vpfd_enable pfd_enable_source 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rpfd_enable pfd_enable_source pfd_enable 100

xline vdd 0 enable in control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 delayline
xpfd vdd 0 tap0 tap8 pfd_enable clear up up_b down down_b pfd
xpump vdd 0 bias_n up up_b down down_b hold preset preset_level control pump

* tap loads of the top level
xedge0 vdd 0 tap0 pulse0 edgedetect
xedge4 vdd 0 tap4 pulse4 edgedetect
xedge8 vdd 0 tap8 pulse8 edgedetect

.options method=trap
.tran 10p {release+cycles*period} 0 10p

.control
set num_threads=1
set filetype=binary
run
write pump.raw v(tap0) v(tap8) v(control)
quit
.endc
.end
