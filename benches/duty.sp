toucan duty bench: spine duty cycle of the doubled clock, duty buffer from its preset

.param fref=200e6
.param period={1/fref}
.csparam period={1/fref}

* supply and reference
vdd vdd 0 {vdd}
vreference reference_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rreference reference_source reference 50

* line at one period of delay, band and control set by the search below
vcontrol control 0 1.2
venable enable_source 0 {vdd}
renable enable_source enable 100
vgate gate_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rgate gate_source gate 100
vband1 band1_source 0 0
rband1 band1_source band1 100
vband2 band2_source 0 0
rband2 band2_source band2 100
xline vdd 0 enable gate reference control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ sample_clock delayline
* sampler clock inputs and wire
csample_clock sample_clock 0 26f

* replica of the line's nmos starver at 0.1 uA per square, the reference of the control window
ireplica vdd replica 1.417u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58

* doubler, times two, sensing the spine
xedge4 vdd 0 tap4 pulse4 edgedetect
xedge8 vdd 0 tap8 pulse8 edgedetect
xcombiner vdd 0 pulse4 pulse8 double_retimed trigger combiner
vdouble double_source 0 {vdd}
rdouble double_source double 100
vselect select_source 0 {vdd}
rselect select_source sense_spine 100
xdut vdd 0 duty_enable trigger spine sense_spine double double_retimed clock preset dutybuffer
xbuffer vdd 0 clock spine outbuf
cspine spine 0 1p

* duty buffer start
* preset is high at the operating point, which leaves the integrator at its preset level as
* at the end of reset, and falls before duty_enable rises; duty_enable stays low through the
* control search and is moved in before the last run. The sense is on the spine from the
* start, since only the settled duty is measured here.
vpreset preset_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rpreset preset_source preset 100
vduty duty_enable_source 0 pwl(0 0 1 0 1.1 {vdd})
rduty duty_enable_source duty_enable 100

.save v(vdd) v(replica) v(tap0) v(tap8) v(spine) v(xdut.integrate)

.control
set num_threads=1
set filetype=binary
let target = period

* control window from the replica
op
let operating_supply = v(vdd)
let operating_replica = v(replica)
set supply_text = $&operating_supply
set replica_text = $&operating_replica
setplot const
destroy all
let supply = $supply_text
let half = supply / 2
let replica = $replica_text
let window_low = replica + 0.275
let window_high = replica + 0.675

* each run times one tap0 rise to the next tap8 rise at least a set time later, from crossings
* computed on the vectors (a sample above half the supply after one below it), so a line that
* loses its edges gives no failed measure; with no tap8 edge the delay reads 1 s
* runs 1 to 3: the first edge through the line at rest, each band at the middle of the window;
* the band whose delay there is nearest the period, by ratio, is kept
* later runs: a secant search on control in that band, the tenth tap0 edge to the first tap8
* edge more than half a period later, after the line's start-up drift, until that delay is
* within 0.2% of the period; the duty cycle does not depend on it, only the alternation does
let run = 0
let band = 0
let best_band = 0
let best_distance = 1e3
let control_next = replica + 0.475
let control_low = 0
let control_high = 0
let delay_low = 0
let delay_high = 0
let error = 1
let searched = 0
while run < 14
  if run < 3
    let band = run
    let control_next = replica + 0.475
  end
  if run = 3
    let band = best_band
    let control_next = replica + 0.475
  end
  let band1_level = supply * pos(band - 0.5)
  let band2_level = supply * pos(band - 1.5)
  alter vband1 dc = $&band1_level
  alter vband2 dc = $&band2_level
  alter vcontrol dc = $&control_next
  if run < 3
    let start0 = 0
    let start8 = 0
    let run_stop = 30n
  else
    let start0 = 1n + 8.5 * target
    let start8 = target / 2
    let run_stop = 1n + 11.2 * target
  end
  let run_step = target / 200
  tran $&run_step $&run_stop
  let samples = length(time)
  let last = samples - 1
  let previous = samples - 2
  set last_text = $&last
  set previous_text = $&previous
  let which = 0
  while which < 2
    if which = 0
      let wave = v(tap0)
      let after = start0
    else
      let wave = v(tap8)
      let after = edge0 + start8
    end
    let after_sample = wave[1,$last_text]
    let before_sample = wave[0,$previous_text]
    let sample_time = time[1,$last_text]
    let previous_time = time[0,$previous_text]
    let rising = pos(after_sample - half) * pos(half - before_sample) * pos(sample_time - after)
    let above = vecmin(sample_time + 1 - rising)
    let crossing = 1
    if above < 1
      let at = pos(sample_time - above + 1e-15) * pos(above + 1e-15 - sample_time)
      let count = length(at)
      let below = mean(previous_time * at) * count
      let wave_above = mean(after_sample * at) * count
      let wave_below = mean(before_sample * at) * count
      let crossing = below + (half - wave_below) * (above - below) / (wave_above - wave_below)
    end
    if which = 0
      let edge0 = crossing
    else
      let edge8 = crossing
    end
    let which = which + 1
  end
  let delay = edge8 - edge0
  if edge0 > run_stop
    let delay = 1
  end
  if edge8 > run_stop
    let delay = 1
  end
  set delay_text = $&delay
  setplot const
  destroy all
  let delay = $delay_text
  if run < 3
    let distance = abs(ln(delay / target))
    echo "band $&band: tap0 to tap8 $&delay s at the middle of the window"
    if distance < best_distance
      let best_distance = distance
      let best_band = band
    end
  else
    let control_low = control_high
    let delay_low = delay_high
    let control_high = control_next
    let delay_high = delay
    let error = delay_high - target
    let searched = searched + 1
    if abs(error) < 0.002 * target
      break
    end
    if delay_high > 2 * target
      let control_next = control_high + 0.05
    else
      if searched = 1
        let control_next = replica + (control_high - replica) * delay_high / target
      else
        let control_next = control_high - error * (control_high - control_low) / (delay_high - delay_low)
      end
    end
    if control_next < control_high - 0.1
      let control_next = control_high - 0.1
    end
    if control_next > control_high + 0.1
      let control_next = control_high + 0.1
    end
    if control_next < window_low
      let control_next = window_low
    end
    if control_next > window_high
      let control_next = window_high
    end
  end
  let run = run + 1
end
let overdrive = control_high - replica
echo "search: band $&best_band, control $&control_high V ($&overdrive V over the replica), tap0 to tap8 off by $&error s after $&searched runs"

* duty_enable two reference periods in, when the first pulses leave the line, then 0.5 us to
* settle, which 240 MHz at the slow corner needs from the preset (0.11 V below its settling
* point), and eleven reference cycles of which the post script measures the last ten
alter vcontrol dc = $&control_high
let enable_time = 1n + 2 * target
let enable_high = enable_time + 100p
alter @vduty[pwl] = [ 0 0 $&enable_time 0 $&enable_high $&supply ]
let run_stop = 500n + 11 * target
tran 10p $&run_stop 0 20p
write duty.raw v(spine) v(tap0) v(tap8) v(vdd) v(xdut.integrate)
.endc
.end
