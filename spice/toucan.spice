* the logic's outputs come in as ports and its inputs leave as ports, so a bench closes the loop
* through its own logic; spine, control and taps 0, 4 and 8 are ports for measurement

.subckt toucan vdd vss ref enable gate band1 band2 pfd_enable pfd_clear pump_hold pump_preset
+ duty_enable duty_preset double sense_spine select_reference run select_reset_b refloss_clear
+ divider_reset_b
+ divided below above sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 lost
+ spine control tap0 tap4 tap8

* bias and reference
xbias vdd vss enable bias_n bias_p bias
xclockin vdd vss ref ref_clock clockin

* line
xline vdd vss enable gate ref_clock control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 sample_clock delayline

* detector and pump
xpfd vdd vss tap0 tap8 pfd_enable pfd_clear up up_b down down_b pfd
* pfd input load on tap 4, held clear so it never drives anything
xpfd_load vdd vss tap4 vss vss vdd load_up load_up_b load_down load_down_b pfd
xpump vdd vss bias_n up up_b down down_b pump_hold pump_preset preset_level control pump
xwindow vdd vss control bias_n below above preset_level window

* tap samplers
xsample vdd vss sample_clock tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ sample1 sample2 sample3 sample4 sample5 sample6 sample7 sample8 tapsample
* spare sampler on tap 0, so taps 0, 4 and 8 carry equal loads
xsample_load vdd vss sample_clock tap0 sample0 tapflop

* doubler and duty buffer
* the edge detector on tap 0 only loads it like taps 4 and 8
xedge0 vdd vss tap0 pulse0 edgedetect
xedge4 vdd vss tap4 pulse4 edgedetect
xedge8 vdd vss tap8 pulse8 edgedetect
xcombiner vdd vss pulse4 pulse8 double_retimed trigger combiner
xduty vdd vss duty_enable trigger spine sense_spine double double_retimed dll_clock duty_preset
+ dutybuffer

* output
xselect vdd vss select_reset_b dll_clock ref_clock select_reference run selected clockselect
xout vdd vss selected spine outbuf

* logic clock and reference loss
xdivider vdd vss ref_clock divider_reset_b divided divider
xrefloss vdd vss ref_clock refloss_clear lost refloss
.ends toucan
