.subckt delayline_stage vdd vss pbias control band1 band1_b band2 band2_b in square edge tap
xpstarve up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 as=6.96 ad=6.96 ps=48.58 pd=48.58 ; 0.625 of the nmos current; 36 um2, matching is the equalizer's
xp ramp in up vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; switch, wide so its drop leaves the starver the whole ramp
xn ramp in down vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
xnstarve down control vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; 14.4 um2, a light gate load on control; matching is the equalizer's
xband1 ramp band1_plate sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; band 0 has no capacitor of its own, so its fixed delay is the devices' alone
xband1_switch band1_plate band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; well under the ramp with the cap
xband1_equalize band1_plate band1_b ramp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; holds the unused plate at the ramp, so it never floats
xband2 ramp band2_plate sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xband2_switch band2_plate band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xband2_equalize band2_plate band2_b ramp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xrestore_n square ramp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; minimum length: the restoring gate was 230 ps of the 467 ps fixed delay a stage at slow with l 0.5
xrestore_p square ramp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xfinish_pa ramp in finish_up vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; takes the ramp to the rail once the restoring gate has switched, so the next edge starts from the rail whatever the period
xfinish_pb finish_up square vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; gated from the restoring gate at the rail, so the ramp sees only an off drain while it ramps
xfinish_na ramp in finish_down vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xfinish_nb finish_down square vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xdrive_n edge square vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; third inversion, drives the next stage's 15 um of switches
xdrive_p edge square vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xtap_n1 tap_mid square vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; tap buffer, sharp input, light load
xtap_p1 tap_mid square vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtap_n2 tap tap_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives about 10 fF outside
xtap_p2 tap tap_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
.ends delayline_stage

.subckt delayline vdd vss enable gate in control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8
+ sample_clock

* every stage inverts: a starved inverter ramps, a restoring inverter squares
* the ramp and a plain inverter drives the next stage, so a ramp down and a ramp
* up alternate along the line and their difference cancels in stage pairs

* input gate
* The gate latch closes on the rising edge of in before in_late reaches the nand, and opens only
* after in_last has fallen, so gated never starts or ends a pulse part of the way through.
xin_invert1_p in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_invert1_n in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xin_invert2_p in_late in_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_invert2_n in_late in_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xin_invert3_p in_late_b in_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_invert3_n in_late_b in_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xin_invert4_p in_last in_late_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_invert4_n in_last in_late_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* latch open while in and in_last are both low
xopen_p1 open_mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xopen_p2 open in_last open_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xopen_n1 open in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xopen_n2 open in_last vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xopen_invert_p open_b open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xopen_invert_n open_b open vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* gate latch
xlatch_pass_n gate open latch vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlatch_pass_p gate open_b latch vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_invert_p latched_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_invert_n latched_b latch vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xlatch_keep_p1 keep_up latched_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 ; weak keeper, the pass gate overrides it
xlatch_keep_p2 latch open keep_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlatch_keep_n2 latch open_b keep_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlatch_keep_n1 keep_down latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlatch_out_p latched latched_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlatch_out_n latched latched_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* nand of in_late and latched
xgate_p1 gate_b in_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgate_p2 gate_b latched vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgate_n1 gate_b in_late gate_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgate_n2 gate_mid latched vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgate_n3 gated gate_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; as the plain inverter, gate low parks the line
xgate_p3 gated gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* band select complements
xband1_invert_p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xband1_invert_n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xband2_invert_p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xband2_invert_n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* pmos starver bias from a replica of the nmos starver
xreplica_n replica_mid control vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; a whole nmos starver: at half size pbias lagged control by 25.7 ns at tt
xreplica_switch pbias enable replica_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; off in standby, drop under 10 mV
xreplica_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=1.5 as=11.14 ad=11.14 ps=77.38 pd=77.38 ; pmos starvers carry 0.625 of the nmos current, since the ramp up to the restoring threshold is shorter than the ramp down
xreplica_release pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parks pbias at vdd in standby
xpbias_decouple pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; pbias follows vdd ripple; sized with the starvers' gate charge

* stage 0 gives stage 1 the edge every other stage sees
xs0 vdd vss pbias control band1 band1_b band2 band2_b gated square0 edge0 tap0 delayline_stage
xsample_n1 sample_mid square0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; sampler clock, a tap buffer timed like tap 0
xsample_p1 sample_mid square0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsample_n2 sample_clock sample_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsample_p2 sample_clock sample_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* tapped stages
xs1 vdd vss pbias control band1 band1_b band2 band2_b edge0 square1 edge1 tap1 delayline_stage
xs2 vdd vss pbias control band1 band1_b band2 band2_b edge1 square2 edge2 tap2 delayline_stage
xs3 vdd vss pbias control band1 band1_b band2 band2_b edge2 square3 edge3 tap3 delayline_stage
xs4 vdd vss pbias control band1 band1_b band2 band2_b edge3 square4 edge4 tap4 delayline_stage
xs5 vdd vss pbias control band1 band1_b band2 band2_b edge4 square5 edge5 tap5 delayline_stage
xs6 vdd vss pbias control band1 band1_b band2 band2_b edge5 square6 edge6 tap6 delayline_stage
xs7 vdd vss pbias control band1 band1_b band2 band2_b edge6 square7 edge7 tap7 delayline_stage
xs8 vdd vss pbias control band1 band1_b band2 band2_b edge7 square8 edge8 tap8 delayline_stage

* dummy stage, a whole slice with its outputs unused, so that stage 8 drives the same load as
* every stage
xs9 vdd vss pbias control band1 band1_b band2 band2_b edge8 square9 edge9 tap9 delayline_stage

.ends delayline
