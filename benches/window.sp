toucan window bench: trip points, hysteresis, preset level and its settling into the pump
.param vdd=1.8
.param sweep_low=0.5 sweep_high=0.5 sweep_time=1u hold_time=1u
.param control_source_ohms=100 preset_at=1
vdd vdd 0 {vdd}
vwindow window_vdd 0 {vdd}

* bias block as at the top level
venable enable_source 0 {vdd}
renable enable_source enable 100
xbias vdd 0 enable bias_n bias_p bias

* the bench's own replica of the line's nmos starver at 0.1 uA per square
ireplica vdd replica 1u
xreplica replica replica 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58

* control ramps up and back down, or is parked through 10 Mohm for the preset runs
vcontrol control_source 0 pwl(0 {sweep_low} {hold_time} {sweep_low}
+ {hold_time+sweep_time} {sweep_high} {hold_time+2*sweep_time} {sweep_low})
rcontrol control_source control {control_source_ohms}

xwindow window_vdd 0 control bias_n below above preset_level window

* logic loads on the flags, a minimum inverter each
xbelow_load_n below_load below 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xbelow_load_p below_load below vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xabove_load_n above_load above 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xabove_load_p above_load above vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* the pump loads preset_level through its preset switch, held with no pfd pulses
vup up_source 0 0
rup up_source up 100
vup_b up_b_source 0 {vdd}
rup_b up_b_source up_b 100
vdown down_source 0 0
rdown down_source down 100
vdown_b down_b_source 0 {vdd}
rdown_b down_b_source down_b 100
vhold hold_source 0 {vdd}
rhold hold_source hold 100
vpreset preset_source 0 pwl(0 0 {preset_at} 0 {preset_at+100p} {vdd})
rpreset preset_source preset 100
xpump vdd 0 bias_n up up_b down down_b hold preset preset_level control pump

.options method=trap

.control
set num_threads=1
set filetype=binary

* the sweeps are centred on the nominal thresholds over the bench's replica
op
let replica_level = v(replica)
set replica_text = $&replica_level
setplot const
destroy all

* each threshold crossed up and down at 20 mV/us, since a faster ramp trips the
* comparators late
foreach centre 0.26 0.48
  if $centre < 0.37
    set threshold = low
  else
    set threshold = high
  end
  let from = $replica_text + $centre - 0.12
  let to = $replica_text + $centre + 0.12
  let ramp = (to - from) / 20e3
  alterparam sweep_low = $&from
  alterparam sweep_high = $&to
  alterparam sweep_time = $&ramp
  reset
  let stop = 1u + 2 * ramp
  tran 5n $&stop 0 5n
  write sweep_{$threshold}.raw v(control) v(replica) v(below) v(above) v(window_vdd) i(vwindow)
  setplot const
  destroy all
end

* preset from control parked high and low
foreach start 1.7 0
  alterparam sweep_low = $start
  alterparam sweep_high = $start
  alterparam control_source_ohms = 10meg
  alterparam preset_at = 100n
  reset
  tran 0.1n 300n 0 0.1n
  if $start = 0
    write settle_up.raw v(control) v(replica) v(preset) v(preset_level)
  else
    write settle_down.raw v(control) v(replica) v(preset) v(preset_level)
  end
  setplot const
  destroy all
end
.endc
.end
