behavioural dll loop, development deck

.param vt=0.45 alpha=1.5 overdrive_lock=0.42 delay_lock=5n stages=8
.param cstage=1p
.param kstage={stages*cstage*0.5/(delay_lock*overdrive_lock**alpha)}
.param band=1
.param bandscale={band == 0 ? 0.7 : (band == 1 ? 1.0 : 1.4)}
.param rpump=16k cpump=4p
.param preset_level={vt+0.65}
.param release=20n

* reference, phase step and period step placed mid-high so neither makes a runt
.param period=5n
.param phase_step_time={80.45*period} phase_step=0.5n
.param period_step_time={150.45*period} period_ratio=1.01
.func phase(t) {t/period - (t > phase_step_time ? phase_step/period : 0) + (t > period_step_time ? (t-period_step_time)*(1/(period*period_ratio) - 1/period) : 0)}
bref tap0 0 v={0.5*(1 + tanh(17.5*sin(2*pi*(phase(time) - 0.2))))}

* voltage-controlled line
* logic levels are normalised to 0 and 1 V, and stages do not invert
.func stagecurrent(control) {kstage*pow(max(control - vt, 1m), alpha)}
.subckt stage in out control
bcharge 0 node i={stagecurrent(v(control))*tanh((v(in) - v(node))/0.02)}
cnode node 0 {cstage*bandscale}
bout out 0 v={0.5*(1 + tanh((v(node) - 0.5)/0.01))}
.ends stage
xstage1 tap0 tap1 control stage
xstage2 tap1 tap2 control stage
xstage3 tap2 tap3 control stage
xstage4 tap3 tap4 control stage
xstage5 tap4 tap5 control stage
xstage6 tap5 tap6 control stage
xstage7 tap6 tap7 control stage
xstage8 tap7 tap8 control stage

* phase-frequency detector
.model threshold adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)
.model level dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model gate_and d_and(rise_delay=150p fall_delay=1p)
.model gate_or d_or(rise_delay=1p fall_delay=1p)
vhigh high 0 1
aref [tap0 tap8 enable high] [reference feedback enable_digital one] threshold
aenable enable_digital reference NULL NULL enabled enabled_b flop
aup one reference NULL clear up up_b flop
adown one feedback NULL clear down down_b flop
aboth [up down] both_delayed gate_and
aclear [both_delayed enabled_b] clear gate_or
aout [up down] [up_level down_level] level

* pump and control node
benable enable 0 v={time > release ? 1 : 0}
bpump 0 control i={(time > release ? 1 : 0)*(v(up_level) - v(down_level))*max(v(control) - vt, 0)/rpump}
bpreset 0 control i={(time > release ? 0 : 1)*10m*(preset_level - v(control))}
cpump control 0 {cpump}

.options method=trap
.control
* measured by loop_behavioural.py beside this deck
set num_threads=1
tran 5p 1200n 0 5p
set filetype=binary
write loop_behavioural.raw v(tap0) v(tap8) v(control) v(up_level) v(down_level)
.endc
.end
