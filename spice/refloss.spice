.subckt refloss vdd vss clock clear lost

* clock polarities
* one small inverter is all clockin sees
xinput_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinput_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtrue_p clock_true clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xtrue_n clock_true clock_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* low timer, charges while the clock is low and empties while it is high
* res_high_po and 0.4 pF MIM, tripping about 31 ns after the last edge at typical
* the length puts the fast corner at 22 ns and the slow at 45 ns, inside 20 to 50 ns
xlow_charge vdd low_ramp vss sky130_fd_pr__res_high_po w=0.35 l=130
xlow_cap low_ramp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* empties 0.4 pF well inside a 1.7 ns phase at slow
xlow_empty low_ramp clock_true vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* high timer, the same, charges while the clock is high
xhigh_charge vdd high_ramp vss sky130_fd_pr__res_high_po w=0.35 l=130
xhigh_cap high_ramp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xhigh_empty high_ramp clock_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* ramp sense inverters
* long and narrow, since the ramp crosses their threshold slowly
xlow_sense_p low_quiet low_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlow_sense_n low_quiet low_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhigh_sense_p high_quiet high_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhigh_sense_n high_quiet high_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trip, nand of the two quiet flags
xtrip_low_p trip low_quiet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrip_high_p trip high_quiet vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrip_low_n trip low_quiet trip_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrip_high_n trip_stack high_quiet vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* clear polarity
xclear_p clear_b clear vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xclear_n clear_b clear vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* set-dominant latch, lost_b = not (trip or (lost and clear_b))
* clear acts only while trip is low, so it can never drop lost without reference edges
xlatch_trip_n lost_b trip vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_hold_n lost_b lost latch_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_clear_n latch_stack clear_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_hold_p latch_top lost vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatch_clear_p latch_top clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlatch_trip_p lost_b trip latch_top vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output inverter
* drives the logic's gates and the wire to them
xoutput_p lost lost_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoutput_n lost lost_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

cw_clock_true clock_true vss 1f
cw_trip trip vss 1f
cw_lost lost vss 5f
.ends refloss
