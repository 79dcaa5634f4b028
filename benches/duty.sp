toucan duty bench: spine duty cycle of the doubled clock, line and duty integrator started at their settled levels

.param fref=200e6
.param period={1/fref}
.csparam period={1/fref}

* settled points
* band and control that give one period of delay, and the duty integrator's settled level, at
* tt, slow and fast (told apart by the supply) for 160, 200 and 240 MHz; a run elsewhere, or
* one whose line is then more than 0.6% off one period, searches as below
.param settled_corner={vdd < 1.755 ? 1 : (vdd < 1.845 ? 0 : 2)}
.param settled_rate={fref < 180e6 ? 0 : (fref < 220e6 ? 1 : 2)}
.param known_supply={settled_corner == 0 ? 1.8 : (settled_corner == 1 ? 1.71 : 1.89)}
.param known_temperature={settled_corner == 0 ? 27 : (settled_corner == 1 ? 125 : -40)}
.param known_frequency={settled_rate == 0 ? 160e6 : (settled_rate == 1 ? 200e6 : 240e6)}
.param lock_band={settled_corner == 0 ? 0 : (settled_corner == 1 ? 0 : (settled_rate == 0 ? 2 : 1))}
.param lock_control={settled_corner == 0 ? (settled_rate == 0 ? 0.80995 : (settled_rate == 1 ? 0.843075 : 0.875869)) : (settled_corner == 1 ? (settled_rate == 0 ? 0.80902 : (settled_rate == 1 ? 0.852575 : 0.897138)) : (settled_rate == 0 ? 0.903828 : (settled_rate == 1 ? 0.876449 : 0.90649)))}
.param settled_integrate={settled_corner == 0 ? (settled_rate == 0 ? 0.90936 : (settled_rate == 1 ? 0.95791 : 1.00551)) : (settled_corner == 1 ? (settled_rate == 0 ? 0.94256 : (settled_rate == 1 ? 1.00921 : 1.07771)) : (settled_rate == 0 ? 0.88083 : (settled_rate == 1 ? 0.91651 : 0.95088)))}
.csparam known_supply={known_supply}
.csparam known_temperature={known_temperature}
.csparam known_frequency={known_frequency}
.csparam lock_band={lock_band}
.csparam lock_control={lock_control}

* settling from the settled levels and after a search, and the line's tolerance about one period.
* at fast the duty loop swings for hundreds of ns from its settled level with the line sized for
* gain: 170 ns and one repeat left 160 and 200 MHz moving by 0.17 and 0.13 points
.param settle={settled_corner == 2 ? 500e-9 : 170e-9}
.param search_settle=500e-9
.param line_tolerance=0.006
.csparam settle={settle}
.csparam search_settle={search_settle}
.csparam line_tolerance={line_tolerance}
* largest move of the duty between the halves of the measured cycles, in points; the mean-voltage
* estimate of it differs from the post script's crossings by up to 0.04 points either way, so it is
* held below the post script's 0.1
.param settled_shift=0.08
.csparam settled_shift={settled_shift}

* largest time step of the measured run
.param max_step=20e-12
.csparam max_step={max_step}

* supply and reference
vdd vdd 0 {vdd}
vreference reference_source 0 pulse(0 {vdd} 1n 100p 100p {period/2-100p} {period})
rreference reference_source reference 50
btemperature temperature 0 v=temper

* line at one period of delay
vcontrol control 0 {lock_control}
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
ireplica vdd replica 1u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58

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
* duty_enable is high from the operating point, so the buffer's bias and OTA start settled, and
* the retiming latches start in times two. The integrator is held at its settled level through a
* switch for hold_time. The averaging filter is held at half the supply until the spine first
* rises, because the spine is low before it and the filter's slow mode, about 28 ns, would carry
* that into the integrator.
.param hold_time=30e-9
.csparam hold_time={hold_time}
.ic v(xdut.integrate)={settled_integrate} v(xdut.filtered)={vdd/2} v(xdut.average)={vdd/2}
.ic v(xdut.master_in)={vdd} v(xdut.master_out)=0 v(xdut.slave_in)=0 v(xdut.slave_out)={vdd}
vsettled settled 0 {settled_integrate}
vmiddle middle 0 {vdd/2}
vhold hold 0 pwl(0 1 {hold_time} 1 {hold_time+0.1n} 0)
shold xdut.integrate settled hold 0 hold_switch
* released 50 ps after the spine passes 0.2 V, and never held again
vone one 0 1
bspine_seen 0 spine_seen i={v(spine) > 0.2 && v(spine_seen) < 1 ? 10m : 0}
cspine_seen spine_seen 0 1p
shold_filtered xdut.filtered middle one spine_seen hold_switch
shold_average xdut.average middle one spine_seen hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12
vpreset preset_source 0 0
rpreset preset_source preset 100
vduty duty_enable_source 0 {vdd}
rduty duty_enable_source duty_enable 100

.save v(vdd) v(replica) v(temperature) v(tap0) v(tap8) v(spine) v(xdut.integrate)

.control
set num_threads=1
set filetype=binary
let target = period

* supply, temperature and control window
op
let operating_supply = v(vdd)
let operating_replica = v(replica)
let operating_temperature = v(temperature)
set supply_text = $&operating_supply
set replica_text = $&operating_replica
set temperature_text = $&operating_temperature
setplot const
destroy all
let supply = $supply_text
let half = supply / 2
let replica = $replica_text
let temperature = $temperature_text
let window_low = replica + 0.275
let window_high = replica + 0.455
let known = 1
if abs(supply - known_supply) > 1e-3
  let known = 0
end
if abs(temperature - known_temperature) > 0.5
  let known = 0
end
if abs(target * known_frequency - 1) > 1e-6
  let known = 0
end
let best_band = lock_band
let control_high = lock_control

* tap0 to tap8 is timed from crossings computed on the vectors (a sample above half the supply
* after one below it), so a line that loses its edges gives no failed measure; with no tap8 edge
* the delay reads 1 s
let attempt = 0
while attempt < 2
  if known = 0
    * search
    * runs 1 to 3: the first edge through the line at rest, each band at the middle of the
    * window; the band whose delay there is nearest the period, by ratio, is kept
    * later runs: a secant search on control in that band, the tenth tap0 edge to the first tap8
    * edge more than half a period later, after the line's start-up drift, until that delay is
    * within 0.2% of the period
    let run = 0
    let band = 0
    let best_band = 0
    let best_distance = 1e3
    let control_next = replica + 0.365
    let control_low = 0
    let control_high = 0
    let delay_low = 0
    let delay_high = 0
    let error = 1
    let searched = 0
    while run < 14
      if run < 3
        let band = run
        let control_next = replica + 0.365
      end
      if run = 3
        let band = best_band
        let control_next = replica + 0.365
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
  end

  * measured run
  * the hold time, the settling time and eleven reference cycles, of which the post script
  * measures the last ten
  let band1_level = supply * pos(best_band - 0.5)
  let band2_level = supply * pos(best_band - 1.5)
  alter vband1 dc = $&band1_level
  alter vband2 dc = $&band2_level
  alter vcontrol dc = $&control_high
  * a run whose duty lies inside 47 to 53% and moves away from 50% by more than settled_shift
  * points between the first and last five of the measured cycles is run once more with settle
  * more settling, since the post script can judge it only once it has settled or left the row's
  * limits. A duty moving towards 50% is not run again, because at fast the duty loop swings by
  * about 0.2 points for hundreds of ns and a longer run only moves the window on the swing. The
  * duty here is the spine's mean voltage over the supply, which reads about 0.1 points from the
  * post script's crossing duty, so the band is a point wider than the row's
  if known = 1
    let settle_run = settle
  else
    let settle_run = search_settle
  end
  let extension = 0
  while extension < 2
    let run_stop = hold_time + settle_run + 11 * target
    tran 10p $&run_stop 0 $&max_step
    let half_from = run_stop - 10 * target
    let half_to = run_stop - 5 * target
    meas tran first_mean avg v(spine) from=$&half_from to=$&half_to
    meas tran second_mean avg v(spine) from=$&half_to to=$&run_stop
    let mean_duty = 50 * (first_mean + second_mean) / supply
    let duty_shift = 100 * (second_mean - first_mean) / supply
    let moving = 1
    if abs(duty_shift) < settled_shift
      let moving = 0
    end
    if (mean_duty - 50) * duty_shift < 0
      let moving = 0
    end
    if abs(mean_duty - 50) > 3
      let moving = 0
    end
    if moving = 0
      break
    end
    if extension = 1
      break
    end
    set settle_text = $&settle_run
    echo "the duty loop is at $&mean_duty% and moves by $&duty_shift points after $settle_text s of settling; running again with $&settle s more"
    setplot const
    destroy all
    let settle_run = $settle_text + settle
    let extension = extension + 1
  end
  write duty.raw v(spine) v(tap0) v(tap8) v(vdd) v(xdut.integrate)

  * line check, a tap0 edge 4.5 periods before the end to the next tap8 edge
  let samples = length(time)
  let last = samples - 1
  let previous = samples - 2
  set last_text = $&last
  set previous_text = $&previous
  let start0 = run_stop - 4.5 * target
  let start8 = target / 2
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
  let error = delay - target
  echo "measured run: band $&best_band, control $&control_high V, tap0 to tap8 off by $&error s"
  if known = 0
    break
  end
  if abs(error) < line_tolerance * target
    break
  end
  echo "the line is off one period by more than the tolerance here, searching"
  let known = 0
  let attempt = attempt + 1
end
.endc
.end
