toucan duty bench: spine duty cycle of the doubled clock, duty buffer from its own preset

.param fref=200e6
.param period={1/fref}
.csparam period={1/fref}

* supply and reference
vdd vdd 0 {vdd}
vreference reference_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rreference reference_source reference 50

* line at one period of delay, control set by the search below
* band 2 for every reference: at typical the line reaches 4.17 ns in band 1 only at the edge of
* its range, and 5 ns in no band below it
.param band1_level={vdd}
.param band2_level={vdd}
vcontrol control 0 1.2
venable enable_source 0 {vdd}
renable enable_source enable 100
vband1 band1_source 0 {band1_level}
rband1 band1_source band1 100
vband2 band2_source 0 {band2_level}
rband2 band2_source band2 100
xline vdd 0 enable reference control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 delayline

* doubler, times two, sensing the spine
xedge4 vdd 0 tap4 pulse4 edgedetect
xedge8 vdd 0 tap8 pulse8 edgedetect
xcombiner vdd 0 pulse4 pulse8 double_retimed trigger combiner
vdouble double_source 0 {vdd}
rdouble double_source double 100
vselect select_source 0 {vdd}
rselect select_source sense_spine 100
xdut vdd 0 enable trigger spine sense_spine double double_retimed clock dutybuffer
xbuffer vdd 0 clock spine outbuf
cspine spine 0 1p

* duty buffer preset
* the integrator starts where it settles at 200 MHz, typical (0.96 V), and both filter
* nodes at half the supply, which is where they settle at every corner
.ic v(xdut.integrate)=0.96 v(xdut.filtered)={vdd/2} v(xdut.average)={vdd/2}

.control
set num_threads=1
set filetype=binary
let target = period
let control_next = 1.2
let control_low = 0
let control_high = 0
let delay_low = 0
let delay_high = 0
let error = 1
let step = 0

* secant search on control for tap0 to tap8 = one reference period
* it starts at the fast end and steps down by at most 50 mV, because a line starved past
* the end of its band swallows its edges
* the ninth tap0 edge is timed to the next tap8 edge, after the line's start-up drift
let search_stop = 11.2 * target
let search_step = target / 500
while step < 12
  alter vcontrol dc = $&control_next
  tran $&search_step $&search_stop
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  set level = $&half
  meas tran edge0 when v(tap0)=$level rise=9
  let window = edge0 + target / 2
  set window = $&window
  meas tran edge8 when v(tap8)=$level rise=1 td=$window
  let pair = edge8 - edge0
  set delay = $&pair
  setplot const
  destroy all
  let control_low = control_high
  let delay_low = delay_high
  let control_high = control_next
  let delay_high = $delay
  let error = delay_high - target
  let step = step + 1
  if abs(error) < 0.1p
    break
  end
  if step = 1
    let control_next = control_high - 0.1
  else
    let control_next = control_high - error * (control_high - control_low) / (delay_high - delay_low)
  end
  if control_next < control_high - 0.05
    let control_next = control_high - 0.05
  end
  if control_next > control_high + 0.1
    let control_next = control_high + 0.1
  end
end
echo "search: control $&control_high V, tap0 to tap8 off by $&error s after $&step runs"

* 0.5 us to settle, then eleven reference cycles of which the post script measures the last ten
alter vcontrol dc = $&control_high
let run_stop = 500n + 11 * target
tran 10p $&run_stop 0 10p
write duty.raw v(spine) v(tap0) v(vdd) v(xdut.integrate)
.endc
.end
