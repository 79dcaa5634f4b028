toucan duty settling bench: duty loop from its reset preset and from another reference's held value

* the control block below sets every parameter and resets the circuit before each run
.param integrate_start=0
.param reset_end=200n
.param control_fast=1.0
.param control_slow=1.0
.param band1_fast=0
.param band2_fast=0
.param band1_slow=0
.param band2_slow=0
.param enable_first=1
.param hold_first=2
.param first_switch=2.5
.param enable_second=3
.param hold_second=4
.param second_switch=4.5
.param enable_third=5

* supply
vdd vdd 0 {vdd}

* reference, gated off through reset as the line is, then up to three clocks in turn; each
* switch falls in a low phase of the clock before it and ahead of the next clock's first edge
vfast_first fast_first 0 pulse(0 {vdd} {reset_end} 100p 100p {0.5/240e6-100p} {1/240e6})
vslow slow_clock 0 pulse(0 {vdd} {first_switch+0.5n} 100p 100p {0.5/160e6-100p} {1/160e6})
vfast_second fast_second 0 pulse(0 {vdd} {second_switch+0.5n} 100p 100p {0.5/240e6-100p} {1/240e6})
breference reference_source 0 v = time < {first_switch} ? v(fast_first) : (time < {second_switch} ? v(slow_clock) : v(fast_second))
rreference reference_source reference 50

* line at one period of each reference, control and band moved during the holds
vcontrol control 0 pwl(0 {control_fast} {first_switch} {control_fast} {first_switch+1n} {control_slow}
+ {second_switch} {control_slow} {second_switch+1n} {control_fast})
venable enable_source 0 {vdd}
renable enable_source enable 100
vband1 band1_source 0 pwl(0 {band1_fast} {first_switch} {band1_fast} {first_switch+100p} {band1_slow}
+ {second_switch} {band1_slow} {second_switch+100p} {band1_fast})
rband1 band1_source band1 100
vband2 band2_source 0 pwl(0 {band2_fast} {first_switch} {band2_fast} {first_switch+100p} {band2_slow}
+ {second_switch} {band2_slow} {second_switch+100p} {band2_fast})
rband2 band2_source band2 100
vgate gate_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rgate gate_source gate 100
xline vdd 0 enable gate reference control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ sample_clock delayline
* sampler clock inputs and wire
csample_clock sample_clock 0 26f

* replica of the line's nmos starver at 0.1 uA per square, the reference of the control window
ireplica vdd replica 1u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58

* doubler, times two, sensing the monostable's own output while the loop settles
xedge4 vdd 0 tap4 pulse4 edgedetect
xedge8 vdd 0 tap8 pulse8 edgedetect
xcombiner vdd 0 pulse4 pulse8 double_retimed trigger combiner
vdouble double_source 0 {vdd}
rdouble double_source double 100
vselect select_source 0 0
rselect select_source sense_spine 100
xdut vdd 0 duty_enable trigger spine sense_spine double double_retimed clock preset dutybuffer
xbuffer vdd 0 clock spine outbuf
cspine spine 0 1p

* reset, then duty_enable for 64 logic clocks at each reference with holds between
vpreset preset_source 0 pwl(0 {vdd} {reset_end} {vdd} {reset_end+100p} 0)
rpreset preset_source preset 100
vduty duty_enable_source 0 pwl(0 0 {enable_first} 0 {enable_first+100p} {vdd} {hold_first} {vdd}
+ {hold_first+100p} 0 {enable_second} 0 {enable_second+100p} {vdd} {hold_second} {vdd}
+ {hold_second+100p} 0 {enable_third} 0 {enable_third+100p} {vdd})
rduty duty_enable_source duty_enable 100

* power-up state of the integrator, at a rail
.ic v(xdut.integrate)={integrate_start}

.save v(vdd) v(replica) v(tap0) v(tap8) v(spine) v(duty_enable) v(preset) v(xdut.integrate)

.control
set num_threads=1
set filetype=binary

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
let window_high = replica + 0.455

* each run times the first tap0 rise to the next tap8 rise, from crossings computed on the
* vectors (a sample above half the supply after one below it), so a line that loses its edges
* gives no failed measure; with no tap8 edge the delay reads 1 s
* runs 0 to 2 time each band at the middle of the window; for each reference the band nearest
* its period by ratio is kept, and a secant search on control brings the first edge within
* 0.3% of the period. The settled delay differs from the first edge's by about 1%, which moves
* the two doubled periods against each other but leaves their sum, and so the duty cycle.
let delay_band0 = 1
let delay_band1 = 1
let delay_band2 = 1
let control_slow = 0
let control_fast = 0
let band_slow = 0
let band_fast = 0
let frequency = 160e6
let target = 1 / frequency
let run = 0
let searched = 0
let band = 0
let control_next = replica + 0.365
let control_low = 0
let delay_low = 0
let control_high = 0
let delay_high = 0
while run < 30
  if run < 3
    let band = run
  else
    if searched = 0
      let target = 1 / frequency
      let distance0 = abs(ln(delay_band0 / target))
      let distance1 = abs(ln(delay_band1 / target))
      let distance2 = abs(ln(delay_band2 / target))
      let band = 0
      let distance = distance0
      if distance1 < distance
        let band = 1
        let distance = distance1
      end
      if distance2 < distance
        let band = 2
      end
      let control_next = replica + 0.365
    end
  end

  * line setting and reference
  let band1_level = supply * pos(band - 0.5)
  let band2_level = supply * pos(band - 1.5)
  let high_time = target / 2 - 100p
  alter @vband1[pwl] = [ 0 $&band1_level 1 $&band1_level ]
  alter @vband2[pwl] = [ 0 $&band2_level 1 $&band2_level ]
  alter @vcontrol[pwl] = [ 0 $&control_next 1 $&control_next ]
  alter @vfast_first[pulse] = [ 0 $&supply 1n 100p 100p $&high_time $&target ]
  if run < 3
    let run_stop = 30n
  else
    let run_stop = 1n + 1.6 * target
  end
  tran 10p $&run_stop

  * first tap0 rise, then the first tap8 rise after it
  let samples = length(time)
  let last = samples - 1
  let previous = samples - 2
  set last_text = $&last
  set previous_text = $&previous
  let which = 0
  let edge0 = 0
  let edge8 = 0
  while which < 2
    if which = 0
      let wave = v(tap0)
      let after = 0
    else
      let wave = v(tap8)
      let after = edge0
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

  * band timing
  if run < 3
    echo "band $&band: tap0 to tap8 $&delay s at the middle of the window"
    if run = 0
      let delay_band0 = delay
    end
    if run = 1
      let delay_band1 = delay
    end
    if run = 2
      let delay_band2 = delay
    end
  else
    let control_low = control_high
    let delay_low = delay_high
    let control_high = control_next
    let delay_high = delay
    let error = delay_high - target
    let searched = searched + 1

    * control search
    if abs(error) < 0.003 * target
      let overdrive = control_high - replica
      echo "search at $&frequency Hz: band $&band, control $&control_high V ($&overdrive V over the replica), first edge off by $&error s after $&searched runs"
      if frequency < 200e6
        let control_slow = control_high
        let band_slow = band
        let frequency = 240e6
        let searched = 0
      else
        let control_fast = control_high
        let band_fast = band
        break
      end
    else
      if searched > 8
        echo "error: no control within 0.3% of the period at $&frequency Hz"
        quit 1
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
  end
  let run = run + 1
end
if control_fast = 0
  echo "error: the control search did not finish"
  quit 1
end

* two runs, each with the integrator at a rail, preset through 12 logic clocks of reset at
* 240 MHz (200 ns, the shortest reset) while the line is gated, then settling phases of 64
* logic clocks (256 reference periods) from duty_enable, each after a hold of about 16 periods
* at its reference: from the supply at 160 MHz, and from ground at 240, 160 and 240 MHz
let fast = 1 / 240e6
let slow = 1 / 160e6
let reset_end = 48 * fast
let band1_fast = supply * pos(band_fast - 0.5)
let band2_fast = supply * pos(band_fast - 1.5)
let band1_slow = supply * pos(band_slow - 0.5)
let band2_slow = supply * pos(band_slow - 1.5)
alterparam reset_end = $&reset_end
alterparam control_fast = $&control_fast
alterparam control_slow = $&control_slow
alterparam band1_fast = $&band1_fast
alterparam band2_fast = $&band2_fast
alterparam band1_slow = $&band1_slow
alterparam band2_slow = $&band2_slow

* supply run, the line moved to 160 MHz before the reference starts
let first_switch = reset_end - 2n
let enable_first = reset_end + 8.3 * slow
let hold_first = enable_first + 256 * slow
alterparam integrate_start = $&supply
alterparam first_switch = $&first_switch
alterparam enable_first = $&enable_first
alterparam hold_first = $&hold_first
alterparam enable_second = 3
alterparam hold_second = 4
alterparam second_switch = 4.5
alterparam enable_third = 5
reset
let stop = hold_first + 1n
tran 10p $&stop 0 40p
write dutysettle_supply.raw v(spine) v(tap0) v(tap8) v(vdd) v(duty_enable) v(preset) v(xdut.integrate)
setplot const
destroy all

* ground run
let enable_first = reset_end + 8.3 * fast
let hold_first = enable_first + 256 * fast
let first_switch = reset_end + (ceil((hold_first + 20n - reset_end) / fast) + 0.7) * fast
let enable_second = first_switch + 0.5n + 16.3 * slow
let hold_second = enable_second + 256 * slow
let second_switch = first_switch + 0.5n + (ceil((hold_second + 20n - first_switch - 0.5n) / slow) + 0.7) * slow
let enable_third = second_switch + 0.5n + 16.3 * fast
alterparam integrate_start = 0
alterparam enable_first = $&enable_first
alterparam hold_first = $&hold_first
alterparam first_switch = $&first_switch
alterparam enable_second = $&enable_second
alterparam hold_second = $&hold_second
alterparam second_switch = $&second_switch
alterparam enable_third = $&enable_third
reset
let stop = enable_third + 256 * fast + 1n
tran 10p $&stop 0 40p
write dutysettle_ground.raw v(spine) v(tap0) v(tap8) v(vdd) v(duty_enable) v(preset) v(xdut.integrate)
.endc
.end
