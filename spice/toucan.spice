* the bench drives the logic's outputs (band bits, pfd enable and clear, pump hold and
* preset, duty enable, double, sense_spine) and preset_level until those blocks exist.
* the edge detector on tap 0 only loads it like tap 8, so the pfd sees equal edges

.subckt toucan vdd vss ref enable gate band1 band2 pfd_enable clear hold preset preset_level
+ duty_enable double sense_spine spine control tap0 tap4 tap8 sample_clock

xbias vdd vss enable bias_n bias_p bias
xclockin vdd vss ref ref_clock clockin
xline vdd vss enable gate ref_clock control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ sample_clock delayline

xpfd vdd vss tap0 tap8 pfd_enable clear up up_b down down_b pfd
* pfd input load on tap 4, held clear so it never drives anything
xpfd_load vdd vss tap4 vss vss vdd load_up load_up_b load_down load_down_b pfd
xpump vdd vss bias_n up up_b down down_b hold preset preset_level control pump

xedge0 vdd vss tap0 pulse0 edgedetect
xedge4 vdd vss tap4 pulse4 edgedetect
xedge8 vdd vss tap8 pulse8 edgedetect
xcombiner vdd vss pulse4 pulse8 double_retimed trigger combiner
xduty vdd vss duty_enable trigger spine sense_spine double double_retimed duty_clock dutybuffer
xout vdd vss duty_clock spine outbuf
.ends toucan
