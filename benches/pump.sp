pump static phase offset, delay line, pfd and pump locked at 200 MHz
.param vdd=1.8
.param period=5n release=30n
vdd vdd 0 {vdd}

* bias_n as the bias block delivers it
ibias vdd bias_n 10u
xbias_n bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* the window cell loads control as in the loop. the pump presets control to the level set below,
* the corner's settled control or else the window's own preset level.
xwindow vdd 0 control bias_n below above window_level window
vpreset_level preset_level 0 1
btemperature temperature 0 v=temper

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
.csparam release={release} period={period}

.control
set num_threads=1
set filetype=binary
op
let operating_supply = v(vdd)
let operating_half = v(vdd) / 2
let operating_temperature = v(temperature)
let operating_window = v(window_level)
set supply_text = $&operating_supply
set half_text = $&operating_half
set temperature_text = $&operating_temperature
set window_text = $&operating_window
setplot const
destroy all
let supply = $supply_text
let temperature = $temperature_text

* only what the checks and the post script read
save v(tap0) v(tap8) v(control)

* band and lock control at each corner, from the taps bench's control search on the extracted
* line in that band. the loop starts there, and 100 cycles after
* the release take out what mismatch moves, about three time constants of the loop at tt.
let band = -1
let cycles = 100
if abs(supply - 1.8) < 1m and abs(temperature - 27) < 0.5
  let band = 0
  let level = 0.843075
end
if abs(supply - 1.71) < 1m and abs(temperature - 125) < 0.5
  let band = 0
  let level = 0.852575
end
if abs(supply - 1.89) < 1m and abs(temperature + 40) < 0.5
  let band = 1
  let level = 0.876449
end

* the post script takes the last 40 cycles. a 20 ps largest step gives 250 steps a cycle. the
* offset depends on the step: against 10 ps the tt offset moved from 5.09 to 4.41 ps, and a
* 40 ps step moved it from -4.62 to -0.13 ps, so the step stays at 20 ps.
* the first 25 ns of the closed run hold the line at the table's preset, and tap 8 must come
* within 150 ps of one period at the fourth tap 0 edge there, so that another process, the
* schematic line or other passives at the same supply and temperature take the band choice.
* the check reads the closed run, because a run of its own would repeat that hold.
if band >= 0
  echo "band $&band, preset $&level V, $&cycles cycles after the release"
  let band1_level = supply * pos(band - 0.5)
  let band2_level = supply * pos(band - 1.5)
  alter vband1 dc = $&band1_level
  alter vband2 dc = $&band2_level
  alter vpreset_level dc = $&level
  let stop = release + cycles * period
  tran 10p $&stop 0 20p

  * a failed meas keeps the value set here
  let launch = -1
  let arrival = -1
  meas tran launch when v(tap0)=$half_text rise=4
  let window_start = launch + period / 2
  meas tran arrival when v(tap8)=$half_text rise=1 td=$&window_start
  let check = arrival - launch - period
  set check_text = $&check
  set arrival_text = $&arrival
  set launch_text = $&launch
  echo "line at the table's preset: tap8 $check_text s from one period"
  if $launch_text < 0 or $arrival_text < 0 or $arrival_text > 25n or abs($check_text) > 150p
    setplot const
    destroy all
    let band = -1
  end
end

* elsewhere the band is chosen as the band search would: each band with control held at the
* window's preset level through the preset, and of the bands whose first edge through the line
* is shorter than one period there, the one nearest it, by ratio, is kept. the loop then starts
* short of lock and lengthens the line, which takes about 110 cycles at tt. band 0 stays when no
* band is short enough, and the run then fails to settle.
if band < 0
  let level = $window_text
  let cycles = 150
  alter vpreset_level dc = $&level
  let best_band = 0
  let best_distance = 1e3
  let trial = 0
  while trial < 3
    let band1_level = supply * pos(trial - 0.5)
    let band2_level = supply * pos(trial - 1.5)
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
    echo "band $&trial: first edge through the line $first_text s at the preset level"
    if $first_text < 5n
      if distance < best_distance
        let best_distance = distance
        let best_band = trial
      end
    end
    let trial = trial + 1
  end
  let band = best_band
  echo "band $&band, preset $&level V, $&cycles cycles after the release"
  let band1_level = supply * pos(band - 0.5)
  let band2_level = supply * pos(band - 1.5)
  alter vband1 dc = $&band1_level
  alter vband2 dc = $&band2_level
  alter vpreset_level dc = $&level
  let stop = release + cycles * period
  tran 10p $&stop 0 20p
end
write pump.raw v(tap0) v(tap8) v(control)
quit
.endc
.end
