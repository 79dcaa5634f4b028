delay line band cover at the usable window ends with a continuous clock
.param vdd=1.8
.param band1=0 band2=0 overdrive=0.275 period=200n
.param overdrive_end=0.275 sweep_time=1u window_offset=0.0066
vdd vdd 0 {vdd}

* control is referred to a replica nmos starver at 0.1 uA per square
irep vdd replica 1u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58
ereplica control_base 0 replica 0 1
voverdrive control control_base pwl(0 {overdrive} 1u {overdrive} {1u+sweep_time} {overdrive_end})

* window cell on control, with its bias
xbias vdd 0 enable bias_n bias_p bias
xwindow vdd 0 control bias_n below above preset_level window

venable enable_source 0 {vdd}
renable enable_source enable 100
vgate gate_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rgate gate_source gate 100
vband1 band1_source 0 {band1*vdd}
rband1 band1_source band1 100
vband2 band2_source 0 {band2*vdd}
rband2 band2_source band2 100

vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p {period/2-100p} {period})
rclock clock_source in 50

xline vdd 0 enable gate in control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ sample_clock delayline
* sampler clock inputs and wire
csample_clock sample_clock 0 26f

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
.csparam window_offset={window_offset}

* The usable window runs from the overdrive at which below falls with control
* rising to the overdrive at which above falls with control falling, each
* pulled in by window_offset, the largest three-sigma spread of the trip
* points in 30 mismatch samples of the window bench at tt (sigma 1.9 to
* 2.2 mV). The trip points are found first, with the clock stopped, by
* sweeping control at 20 mV/us over the replica. The high sweep runs from
* 0.62 V down to 0.32 V, because at ss, 1.71 V and -40 C the high trip lies
* lowest. Each sweep stops once its comparator output has fallen.
*
* Each point takes two runs. A single edge gives the isolated delay, which
* is the first clock period. The second run is written for the post script.
* It stops after the ninth rising edge of the clock, the clock takes the
* delay of pulse 7 as its period from the tenth edge on, and the run goes
* on to eight of those periods after the ninth edge. The post script checks
* that the period matches the delay and that no pulse was lost. The delay
* hardly follows the period, but should the written run miss its period by
* more than 1%, it is repeated with the delay it measured as its first
* period. A searching run that loses a pulse clears the vector searched in
* the written run, and the post script refuses the point.
.control
set num_threads=1
set filetype=binary

* window trip points
* steps of up to 20 ns moved the window limits by at most 0.2 mV against 5 ns
alterparam period = 1
alterparam overdrive = 0.17
alterparam overdrive_end = 0.35
alterparam sweep_time = 9u
reset
stop when v(below) < 0.5
tran 20n 10u 0 20n
delete all
let half = v(vdd)[0] / 2
set level = $&half
meas tran low_trip when v(below)=$level fall=1
let low_limit = 0.17 + (low_trip - 1u) * 0.02e6 + window_offset
set low_limit = $&low_limit
alterparam overdrive = 0.62
alterparam overdrive_end = 0.32
alterparam sweep_time = 15u
reset
stop when v(above) < 0.5
tran 20n 16u 0 20n
delete all
meas tran high_trip when v(above)=$level fall=1
let high_limit = 0.62 - (high_trip - 1u) * 0.02e6 - window_offset
set high_limit = $&high_limit
echo "window_low_v = $low_limit"
echo "window_high_v = $high_limit"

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
  foreach side 0 1
    if $side = 0
      set overdrive = $low_limit
      set end = low
    else
      set overdrive = $high_limit
      set end = high
    end
    alterparam overdrive = $overdrive
    alterparam overdrive_end = $overdrive
    set searched = 1

    * single edge, stopped once tap 8 has risen
    alterparam period = 200n
    reset
    stop when v(tap8) > 1.2
    tran 20p 70n 0 20p
    delete all
    let first0 = -1
    let first8 = -1
    meas tran first0 when v(tap0)=$level rise=1
    meas tran first8 when v(tap8)=$level rise=1
    if first0 < 0 or first8 < 0
      set searched = 0
      set estimate = 20n
    else
      let estimate = first8 - first0
      set estimate = $&estimate
    end

    * measured run
    set written = 0
    foreach pass 1 2
      if $written = 0
        set written = 1
        alterparam period = $estimate
        reset
        * a three-hundredth of the period, at most 25 ps: at a hundredth, band 0's long end at
        * fast scattered by 1.4%, past the settling test's 1%
        let step = $estimate / 300
        if step > 25p
          let step = 25p
        end
        let switch = 2n + 8.75 * $estimate
        let stop = 2n + 20 * $estimate
        stop when time > $&switch
        tran $&step $&stop 0 $&step
        delete all

        * tap 8 pulse 7 is the partner of tap 0 pulse 7 unless a pulse was lost
        let first0 = -1
        let first8 = -1
        let count8 = -1
        meas tran first0 when v(tap0)=$level rise=7
        let window = first0 + $estimate / 2
        set window = $&window
        meas tran first8 when v(tap8)=$level rise=1 td=$window
        meas tran count8 when v(tap8)=$level rise=7
        let mispaired = abs(count8 - first8) gt $estimate / 4
        let clock_period = first8 - first0
        if first0 < 0 or first8 < 0 or count8 < 0 or mispaired or clock_period < 0.8 * $estimate
          set searched = 0
        end

        * the clock is low from 8.5 periods on, so the new period starts cleanly at its next rise
        if $searched = 1
          let next = 2n + 8 * $estimate + clock_period
          let width = clock_period / 2 - 100p
          let rail = v(vdd)[0]
          alter @vclock[pulse] = [ 0 $&rail $&next 100p 100p $&width $&clock_period ]
          let finish = next + 7 * clock_period
          stop when time > $&finish
          resume
          delete all

          * period check on the last full pulse
          let first0 = -1
          let first8 = -1
          meas tran first0 when v(tap0)=$level rise=14
          let window = first0 + clock_period / 2
          set window = $&window
          meas tran first8 when v(tap8)=$level rise=1 td=$window
          if $pass = 1 and first0 > 0 and first8 > 0
            let delay = first8 - first0
            if abs(delay - clock_period) > 0.01 * delay
              set estimate = $&delay
              set written = 0
            end
          end
        end
      end
    end
    let searched = v(in) * 0 + $searched
    write band{$band}_{$end}.raw v(in) v(tap0) v(tap8) v(replica) searched
  end
end
.endc
.end
