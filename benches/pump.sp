pump static phase offset, delay line, pfd and pump locked at 200 MHz
.param vdd=1.8
.param period=5n release=30n cycles=150
vdd vdd 0 {vdd}

* bias_n as the bias block delivers it
ibias vdd bias_n 10u
xbias_n bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* preset level from the window cell, near the short-delay end of the window so that the line
* starts shorter than a period
xwindow vdd 0 control bias_n below above preset_level window

* reference
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rclock clock_source in 50

* line on in the band chosen below
venable enable_source 0 {vdd}
renable enable_source enable 100
vgate gate_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rgate gate_source gate 100
vband1 band1_source 0 0
rband1 band1_source band1 100
vband2 band2_source 0 0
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

xline vdd 0 enable gate in control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ sample_clock delayline
* sampler clock inputs and wire
csample_clock sample_clock 0 26f
xpfd vdd 0 tap0 tap8 pfd_enable clear up up_b down down_b pfd
xpump vdd 0 bias_n up up_b down down_b hold preset preset_level control pump

* tap loads of the top level
xedge0 vdd 0 tap0 pulse0 edgedetect
xedge4 vdd 0 tap4 pulse4 edgedetect
xedge8 vdd 0 tap8 pulse8 edgedetect

.options method=trap
.csparam release={release} cycles={cycles} period={period}

.control
set num_threads=1
set filetype=binary

* band choice: each band with control held at the window's preset level through the preset, and
* of the bands whose first edge through the line is shorter than one period there, the one nearest
* it, by ratio, is kept. the loop then starts short of lock and lengthens the line, as it does
* after a preset in the band search. band 0 stays when no band is short enough, and the run then
* fails to settle.
op
let operating_supply = v(vdd)
let operating_half = v(vdd) / 2
set supply_text = $&operating_supply
set half_text = $&operating_half
setplot const
destroy all
let best_band = 0
let best_distance = 1e3
let band = 0
while band < 3
  let band1_level = $supply_text * pos(band - 0.5)
  let band2_level = $supply_text * pos(band - 1.5)
  alter vband1 dc = $&band1_level
  alter vband2 dc = $&band2_level
  tran 10p 25n
  meas tran launch when v(tap0)=$half_text rise=1
  meas tran arrival when v(tap8)=$half_text rise=1 td=$&launch
  let first = arrival - launch
  set first_text = $&first
  setplot const
  destroy all
  let distance = abs(ln($first_text / 5n))
  echo "band $&band: first edge through the line $first_text s at the preset level"
  if $first_text < 5n
    if distance < best_distance
      let best_distance = distance
      let best_band = band
    end
  end
  let band = band + 1
end
echo "band chosen: $&best_band"
let band1_level = $supply_text * pos(best_band - 0.5)
let band2_level = $supply_text * pos(best_band - 1.5)
alter vband1 dc = $&band1_level
alter vband2 dc = $&band2_level
* 150 cycles leave the last 40 after the slew from preset, and a 20 ps largest step gives 250
* steps a cycle; against 200 cycles at 10 ps the tt offset moved from 5.09 to 4.41 ps in 0.63
* of the CPU time
let stop = release + cycles * period
tran 10p $&stop 0 20p
write pump.raw v(tap0) v(tap8) v(control)
quit
.endc
.end
