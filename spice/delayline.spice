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
xgate_n3 gated gate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; as the plain inverter, gate low parks the line
xgate_p3 gated gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* band select complements
xband1_invert_p band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xband1_invert_n band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xband2_invert_p band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xband2_invert_n band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* pmos starver bias from a replica of the nmos starver
xreplica_n replica_mid control vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=1.2 as=2.465 ad=2.465 ps=17.58 pd=17.58 ; 1/2 of an nmos starver
xreplica_switch pbias enable replica_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; off in standby, drop under 10 mV
xreplica_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=27.2 l=1.5 as=7.888 ad=7.888 ps=54.98 pd=54.98 ; pmos starvers carry 0.625 of the nmos current, since the ramp up to the restoring threshold is shorter than the ramp down
xreplica_release pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parks pbias at vdd in standby
xpbias_decouple pbias vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; pbias follows vdd ripple, a half-size replica settles it faster

* stage 0 gives stage 1 the edge every other stage sees
xs0_pstarve s0_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=1.5 as=9.86 ad=9.86 ps=68.58 pd=68.58 ; 50 um2 for current matching
xs0_p ramp0 gated s0_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; switch only, sharp input
xs0_n ramp0 gated s0_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs0_nstarve s0_down control vss vss sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58 ; 20 um2 for current matching, also the gate load on control
xs0_fixed ramp0 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 ; band 0 with the restoring gate
xs0_band1 ramp0 s0_band1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xs0_band1_switch s0_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; well under the ramp with the cap
xs0_band1_equalize s0_band1 band1_b ramp0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; holds the unused plate at the ramp, so it never floats
xs0_band2 ramp0 s0_band2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs0_band2_switch s0_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs0_band2_equalize s0_band2 band2_b ramp0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs0_restore_n square0 ramp0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; 3 and 6 um2, L held to 0.75 so band 0 stays under 4.17 ns at slow
xs0_restore_p square0 ramp0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs0_drive_n edge0 square0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; third inversion, drives the next switches
xs0_drive_p edge0 square0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt0_n1 t0_mid square0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; tap buffer, sharp input, light load
xt0_p1 t0_mid square0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt0_n2 tap0 t0_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives about 10 fF outside
xt0_p2 tap0 t0_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap0 tap0 vss 5f ; estimated wire to the detectors
xsample_n1 sample_mid square0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; sampler clock, a tap buffer timed like tap 0
xsample_p1 sample_mid square0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsample_n2 sample_clock sample_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsample_p2 sample_clock sample_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_sample_clock sample_clock vss 5f

* stage 1
xs1_pstarve s1_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=1.5 as=9.86 ad=9.86 ps=68.58 pd=68.58
xs1_p ramp1 edge0 s1_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs1_n ramp1 edge0 s1_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1_nstarve s1_down control vss vss sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58
xs1_fixed ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xs1_band1 ramp1 s1_band1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xs1_band1_switch s1_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs1_band1_equalize s1_band1 band1_b ramp1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs1_band2 ramp1 s1_band2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs1_band2_switch s1_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs1_band2_equalize s1_band2 band2_b ramp1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs1_restore_n square1 ramp1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs1_restore_p square1 ramp1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs1_drive_n edge1 square1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs1_drive_p edge1 square1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt1_n1 t1_mid square1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt1_p1 t1_mid square1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt1_n2 tap1 t1_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt1_p2 tap1 t1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap1 tap1 vss 5f

* stage 2
xs2_pstarve s2_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=1.5 as=9.86 ad=9.86 ps=68.58 pd=68.58
xs2_p ramp2 edge1 s2_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs2_n ramp2 edge1 s2_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2_nstarve s2_down control vss vss sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58
xs2_fixed ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xs2_band1 ramp2 s2_band1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xs2_band1_switch s2_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs2_band1_equalize s2_band1 band1_b ramp2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs2_band2 ramp2 s2_band2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs2_band2_switch s2_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs2_band2_equalize s2_band2 band2_b ramp2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs2_restore_n square2 ramp2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs2_restore_p square2 ramp2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs2_drive_n edge2 square2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs2_drive_p edge2 square2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt2_n1 t2_mid square2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt2_p1 t2_mid square2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt2_n2 tap2 t2_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt2_p2 tap2 t2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap2 tap2 vss 5f

* stage 3
xs3_pstarve s3_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=1.5 as=9.86 ad=9.86 ps=68.58 pd=68.58
xs3_p ramp3 edge2 s3_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs3_n ramp3 edge2 s3_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs3_nstarve s3_down control vss vss sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58
xs3_fixed ramp3 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xs3_band1 ramp3 s3_band1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xs3_band1_switch s3_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs3_band1_equalize s3_band1 band1_b ramp3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs3_band2 ramp3 s3_band2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs3_band2_switch s3_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs3_band2_equalize s3_band2 band2_b ramp3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs3_restore_n square3 ramp3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs3_restore_p square3 ramp3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs3_drive_n edge3 square3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs3_drive_p edge3 square3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt3_n1 t3_mid square3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt3_p1 t3_mid square3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt3_n2 tap3 t3_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt3_p2 tap3 t3_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap3 tap3 vss 5f

* stage 4
xs4_pstarve s4_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=1.5 as=9.86 ad=9.86 ps=68.58 pd=68.58
xs4_p ramp4 edge3 s4_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs4_n ramp4 edge3 s4_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs4_nstarve s4_down control vss vss sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58
xs4_fixed ramp4 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xs4_band1 ramp4 s4_band1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xs4_band1_switch s4_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs4_band1_equalize s4_band1 band1_b ramp4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs4_band2 ramp4 s4_band2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs4_band2_switch s4_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs4_band2_equalize s4_band2 band2_b ramp4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs4_restore_n square4 ramp4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs4_restore_p square4 ramp4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs4_drive_n edge4 square4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs4_drive_p edge4 square4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt4_n1 t4_mid square4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt4_p1 t4_mid square4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt4_n2 tap4 t4_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt4_p2 tap4 t4_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap4 tap4 vss 5f

* stage 5
xs5_pstarve s5_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=1.5 as=9.86 ad=9.86 ps=68.58 pd=68.58
xs5_p ramp5 edge4 s5_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs5_n ramp5 edge4 s5_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs5_nstarve s5_down control vss vss sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58
xs5_fixed ramp5 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xs5_band1 ramp5 s5_band1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xs5_band1_switch s5_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs5_band1_equalize s5_band1 band1_b ramp5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs5_band2 ramp5 s5_band2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs5_band2_switch s5_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs5_band2_equalize s5_band2 band2_b ramp5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs5_restore_n square5 ramp5 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs5_restore_p square5 ramp5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs5_drive_n edge5 square5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs5_drive_p edge5 square5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt5_n1 t5_mid square5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt5_p1 t5_mid square5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt5_n2 tap5 t5_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt5_p2 tap5 t5_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap5 tap5 vss 5f

* stage 6
xs6_pstarve s6_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=1.5 as=9.86 ad=9.86 ps=68.58 pd=68.58
xs6_p ramp6 edge5 s6_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs6_n ramp6 edge5 s6_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs6_nstarve s6_down control vss vss sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58
xs6_fixed ramp6 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xs6_band1 ramp6 s6_band1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xs6_band1_switch s6_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs6_band1_equalize s6_band1 band1_b ramp6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs6_band2 ramp6 s6_band2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs6_band2_switch s6_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs6_band2_equalize s6_band2 band2_b ramp6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs6_restore_n square6 ramp6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs6_restore_p square6 ramp6 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs6_drive_n edge6 square6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs6_drive_p edge6 square6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt6_n1 t6_mid square6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt6_p1 t6_mid square6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt6_n2 tap6 t6_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt6_p2 tap6 t6_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap6 tap6 vss 5f

* stage 7
xs7_pstarve s7_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=1.5 as=9.86 ad=9.86 ps=68.58 pd=68.58
xs7_p ramp7 edge6 s7_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs7_n ramp7 edge6 s7_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs7_nstarve s7_down control vss vss sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58
xs7_fixed ramp7 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xs7_band1 ramp7 s7_band1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xs7_band1_switch s7_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs7_band1_equalize s7_band1 band1_b ramp7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs7_band2 ramp7 s7_band2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs7_band2_switch s7_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs7_band2_equalize s7_band2 band2_b ramp7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs7_restore_n square7 ramp7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs7_restore_p square7 ramp7 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs7_drive_n edge7 square7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs7_drive_p edge7 square7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt7_n1 t7_mid square7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt7_p1 t7_mid square7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt7_n2 tap7 t7_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt7_p2 tap7 t7_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap7 tap7 vss 5f

* stage 8
xs8_pstarve s8_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=1.5 as=9.86 ad=9.86 ps=68.58 pd=68.58
xs8_p ramp8 edge7 s8_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs8_n ramp8 edge7 s8_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs8_nstarve s8_down control vss vss sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58
xs8_fixed ramp8 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xs8_band1 ramp8 s8_band1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xs8_band1_switch s8_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs8_band1_equalize s8_band1 band1_b ramp8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs8_band2 ramp8 s8_band2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs8_band2_switch s8_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs8_band2_equalize s8_band2 band2_b ramp8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs8_restore_n square8 ramp8 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs8_restore_p square8 ramp8 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs8_drive_n edge8 square8 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xs8_drive_p edge8 square8 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt8_n1 t8_mid square8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt8_p1 t8_mid square8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt8_n2 tap8 t8_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt8_p2 tap8 t8_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap8 tap8 vss 5f

* dummy stage, so that stage 8 drives the same load as every stage
xs9_pstarve s9_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=1.5 as=9.86 ad=9.86 ps=68.58 pd=68.58
xs9_p ramp9 edge8 s9_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs9_n ramp9 edge8 s9_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs9_nstarve s9_down control vss vss sky130_fd_pr__nfet_01v8 w=17 l=1.2 as=4.93 ad=4.93 ps=34.58 pd=34.58
xs9_fixed ramp9 vss sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85
xs9_band1 ramp9 s9_band1 sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xs9_band1_switch s9_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs9_band1_equalize s9_band1 band1_b ramp9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs9_band2 ramp9 s9_band2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xs9_band2_switch s9_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xs9_band2_equalize s9_band2 band2_b ramp9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xs9_restore_n square9 ramp9 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.75 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs9_restore_p square9 ramp9 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.75 as=2.32 ad=2.32 ps=16.58 pd=16.58

.ends delayline
