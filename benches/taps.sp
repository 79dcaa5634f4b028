toucan taps bench: tap-mismatch alternation of the doubled trigger at one period of line delay

* supply and reference, 200 MHz
vdd vdd 0 {vdd}
vreference reference_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rreference reference_source reference 50

* line in band 1, which holds 5 ns near 0.91 V at typical, control set by the search below
.param control_level=1.0
vcontrol control 0 {control_level}
venable enable_source 0 {vdd}
renable enable_source enable 100
vgate gate_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rgate gate_source gate 100
vband1 band1_source 0 {vdd}
rband1 band1_source band1 100
vband2 band2_source 0 0
rband2 band2_source band2 100
xline vdd 0 enable gate reference control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ sample_clock delayline
* sampler clock inputs and wire
csample_clock sample_clock 0 26f

* doubler front end, times two
xedge4 vdd 0 tap4 pulse4 edgedetect
xedge8 vdd 0 tap8 pulse8 edgedetect
vdouble double_source 0 {vdd}
rdouble double_source double_retimed 100
xcombiner vdd 0 pulse4 pulse8 double_retimed trigger combiner

* corner temperature for the search's start
btemperature temperature 0 v=temper

* trigger load, a copy of the duty buffer's trigger nand with enable high
xload_n1 load_out trigger load_stack 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload_n2 load_stack vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload_p1 load_out trigger vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload_p2 load_out vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

.control
set num_threads=1
set filetype=binary
op
let operating_supply = v(vdd)
let operating_temperature = v(temperature)
set supply_text = $&operating_supply
set temperature_text = $&operating_temperature
setplot const
destroy all
let supply = $supply_text
let temperature = $temperature_text
let target = 5n
let step = 0
let error = 1
let control_low = 0
let delay_low = 0
let control_high = 0
let delay_high = 0
let kind_high = 0

* band 1 lock at 200 MHz on the extracted line, from the model bench's line fit at tt and slow and
* a control search at fast, and the slope of 1/delay against control at tt. mismatch moves the
* lock by a few mV. elsewhere the search starts at 0.9 V.
let control_next = 0.9
let speed_slope = 9e8
let coarse = 1
if abs(supply - 1.8) < 1m and abs(temperature - 27) < 0.5
  let control_next = 0.91112
  let coarse = 0
end
if abs(supply - 1.71) < 1m and abs(temperature - 125) < 0.5
  let control_next = 0.96074
  let coarse = 0
end
if abs(supply - 1.89) < 1m and abs(temperature + 40) < 0.5
  let control_next = 0.876449
  let coarse = 0
end

* secant search on control for tap0 to tap8 = one reference period, on the inverse of the
* delay, which is nearly linear in control, with steps held to 50 mV, because the line swallows
* pulses when starved too far. the line settles for about 13 cycles after start, so the 17th
* reference edge is timed to the next tap8 edge; counting tap8 edges fails when the line
* swallows the first pulse. such a run is long and fine enough for the post script, which
* measures cycles 14 to 17 of the run that closes the search. until the first fine run, and while
* the line is more than 20 ps from one period, a shorter, coarser run times the tenth edge
* instead. its delay can differ from a fine run's by about 20 ps, so the secant never pairs the
* two kinds and takes the slope at tt instead.
* a 12.5 ps step moved the alternation of mismatch samples by up to 0.9 ps against 5 ps, through
* the trigger edges' integration error, so the measured run takes 7.5 ps.
while step < 10
  alter vcontrol dc = $&control_next
  let half = supply / 2
  set level = $&half
  if coarse
    tran 50p 57n 0 50p
    meas tran edge0 when v(tap0)=$level rise=10
  else
    tran 7.5p 92n 0 7.5p
    meas tran edge0 when v(tap0)=$level rise=17
  end
  let window = edge0 + target / 2
  set window = $&window
  meas tran edge8 when v(tap8)=$level rise=1 td=$window
  let pair = edge8 - edge0
  set delay = $&pair
  let closed = (abs(pair - target) lt 0.1p) * (1 - coarse)
  set closed = $&closed
  if closed
    write taps.raw v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(trigger)
  end
  setplot const
  destroy all
  let control_low = control_high
  let delay_low = delay_high
  let control_high = control_next
  let delay_high = $delay
  let error = delay_high - target
  let step = step + 1
  let kind_low = kind_high
  let kind_high = coarse
  if $closed = 1
    break
  end
  if coarse
    let coarse = abs(error) gt 20p
  end
  let newton = (step eq 1) + (kind_low ne kind_high)
  if newton
    let control_next = control_high + (1 / target - 1 / delay_high) / speed_slope
  else
    let speed_low = 1 / delay_low
    let speed_high = 1 / delay_high
    let control_next = control_high - (speed_high - 1 / target) * (control_high - control_low) / (speed_high - speed_low)
  end
  if control_next > control_high + 0.05
    let control_next = control_high + 0.05
  end
  if control_next < control_high - 0.05
    let control_next = control_high - 0.05
  end
end

* a search that does not close writes no waveform, so the post script fails the run
echo "search: control $&control_high V, tap0 to tap8 off by $&error s after $&step runs"
.endc
.end
