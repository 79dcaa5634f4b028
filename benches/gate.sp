toucan gate bench: the line's input gate opened and closed at every phase of a 240 MHz reference

* supply and reference, 240 MHz with a 40% high phase
.param period=4.166667n high=1.666667n
.csparam period={period}
vdd vdd 0 {vdd}
vreference reference_source 0 pulse(0 {vdd} 1n 100p 100p {high-100p} {period})
rreference reference_source reference 50

* line in band 0, which holds one period near the middle of the window at every corner
vcontrol control 0 1.0
venable enable_source 0 {vdd}
renable enable_source enable 100
vband1 band1_source 0 0
rband1 band1_source band1 100
vband2 band2_source 0 0
rband2 band2_source band2 100
xline vdd 0 enable gate reference control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ sample_clock delayline
* sampler clock inputs and wire
csample_clock sample_clock 0 26f

* tap loads as the top level has them: edge detectors on taps 0, 4 and 8, pfd inputs on 0, 4, 8
xedge0 vdd 0 tap0 pulse0 edgedetect
xedge4 vdd 0 tap4 pulse4 edgedetect
xedge8 vdd 0 tap8 pulse8 edgedetect
xpfd vdd 0 tap0 tap8 0 vdd up up_b down down_b pfd
xpfd_load vdd 0 tap4 0 0 vdd load_up load_up_b load_down load_down_b pfd

* replica of the line's nmos starver at 0.1 uA per square, where the search starts
ireplica vdd replica 1u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58

* gate, open from the start for the search, then opened and closed once in each episode of
* eight periods, starting four periods in, at 50% crossings -15, 15, 50, 347, 694, 1000,
* 1389, 1652, 1682, 2083, 2431, 2778, 3125, 3472 and 3819 ps after a reference rising edge;
* the reference falls at 1667 ps
vgate gate_source 0 pwl(0 0
+ 0.5000n 0 0.6000n {vdd} 85.3333n {vdd} 85.4333n 0
+ 100.9850n 0 101.0850n {vdd} 117.6517n {vdd} 117.7517n 0
+ 134.3483n 0 134.4483n {vdd} 151.0150n {vdd} 151.1150n 0
+ 167.7167n 0 167.8167n {vdd} 184.3833n {vdd} 184.4833n 0
+ 201.3470n 0 201.4470n {vdd} 218.0137n {vdd} 218.1137n 0
+ 235.0273n 0 235.1273n {vdd} 251.6940n {vdd} 251.7940n 0
+ 268.6667n 0 268.7667n {vdd} 285.3333n {vdd} 285.4333n 0
+ 302.3890n 0 302.4890n {vdd} 319.0557n {vdd} 319.1557n 0
+ 335.9853n 0 336.0853n {vdd} 352.6520n {vdd} 352.7520n 0
+ 369.3487n 0 369.4487n {vdd} 386.0153n {vdd} 386.1153n 0
+ 403.0830n 0 403.1830n {vdd} 419.7497n {vdd} 419.8497n 0
+ 436.7643n 0 436.8643n {vdd} 453.4310n {vdd} 453.5310n 0
+ 470.4447n 0 470.5447n {vdd} 487.1113n {vdd} 487.2113n 0
+ 504.1250n 0 504.2250n {vdd} 520.7917n {vdd} 520.8917n 0
+ 537.8053n 0 537.9053n {vdd} 554.4720n {vdd} 554.5720n 0
+ 571.4857n 0 571.5857n {vdd} 588.1523n {vdd} 588.2523n 0)
rgate gate_source gate 100

.options method=trap

.control
set num_threads=1
set filetype=binary
op
let operating_replica = v(replica)
let operating_half = v(vdd) / 2
set replica_text = $&operating_replica
set level = $&operating_half
setplot const
destroy all
let target = period
let control_next = $replica_text + 0.45
let control_low = 0
let control_high = 0
let delay_low = 0
let delay_high = 0
let error = 1
let step = 0

* secant search on control for tap0 to tap8 = one period, on the inverse of the delay, with
* steps held to 50 mV; the seventeenth reference edge is timed, after the line's start-up drift
while step < 8
  alter vcontrol dc = $&control_next
  tran 10p 80n
  let edge0 = 0
  let edge8 = 0
  meas tran edge0 when v(tap0)=$level rise=17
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
  if abs(error) < 2p
    break
  end
  if step = 1
    let control_next = control_high - 0.05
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
echo "search: control $&control_high V, tap0 to tap8 off by $&error s after $&step runs"

* the post script checks the delay again on the first burst, so a failed search is refused there
alter vcontrol dc = $&control_high
tran 5p 601.05n 0 5p
write gate.raw v(reference) v(gate) v(xline.gated) v(xline.square1) v(tap0) v(tap1) v(tap8)
.endc
.end
