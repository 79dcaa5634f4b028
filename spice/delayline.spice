.subckt delayline vdd vss enable in control band1 band2 tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8

* standby gate, nand of in and enable
xgate_p1 gated in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; enable low parks node 0 low
xgate_p2 gated enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgate_n1 gated in gate_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xgate_n2 gate_mid enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* pmos starver bias, replica of a stage
xreplica_n replica_mid control vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; quarter of an nmos starver
xreplica_switch pbias enable replica_mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; off in standby, drop under 10 mV
xreplica_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=1 as=3.625 ad=3.625 ps=25.58 pd=25.58 ; quarter of a pmos starver
xreplica_release pbias enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; parks pbias at vdd in standby
xpbias_decouple pbias vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; pbias follows vdd ripple

* stage 0 turns the square edge of the gate into a starved ramp for stage 1
xs0_pstarve s0_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58 ; 50 um2 for tap matching
xs0_p node0 gated s0_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; twice minimum length for flicker, fast next to the starvers
xs0_n node0 gated s0_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs0_nstarve s0_down control vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 ; 20 um2 for tap matching
xs0_fixed node0 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4 ; with the stage sets band 0
xs0_band1 node0 s0_band1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.5 ; band 1 adds about 40%
xs0_band1_switch s0_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; 30 ps with the cap, small off junction
xs0_band2 node0 s0_band2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8 ; band 2 adds about 50% more
xs0_band2_switch s0_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt0_n1 t0_mid node0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 ; tap buffer, light load on the line
xt0_p1 t0_mid node0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt0_n2 tap0 t0_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 ; drives about 10 fF outside
xt0_p2 tap0 t0_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap0 tap0 vss 5f ; estimated wire to the detectors

* stage 1
xs1_pstarve s1_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58
xs1_p node1 node0 s1_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs1_n node1 node0 s1_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs1_nstarve s1_down control vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs1_fixed node1 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xs1_band1 node1 s1_band1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.5
xs1_band1_switch s1_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs1_band2 node1 s1_band2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xs1_band2_switch s1_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt1_n1 t1_mid node1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt1_p1 t1_mid node1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt1_n2 tap1 t1_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt1_p2 tap1 t1_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap1 tap1 vss 5f

* stage 2
xs2_pstarve s2_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58
xs2_p node2 node1 s2_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs2_n node2 node1 s2_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs2_nstarve s2_down control vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs2_fixed node2 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xs2_band1 node2 s2_band1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.5
xs2_band1_switch s2_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs2_band2 node2 s2_band2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xs2_band2_switch s2_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt2_n1 t2_mid node2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt2_p1 t2_mid node2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt2_n2 tap2 t2_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt2_p2 tap2 t2_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap2 tap2 vss 5f

* stage 3
xs3_pstarve s3_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58
xs3_p node3 node2 s3_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs3_n node3 node2 s3_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs3_nstarve s3_down control vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs3_fixed node3 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xs3_band1 node3 s3_band1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.5
xs3_band1_switch s3_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs3_band2 node3 s3_band2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xs3_band2_switch s3_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt3_n1 t3_mid node3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt3_p1 t3_mid node3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt3_n2 tap3 t3_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt3_p2 tap3 t3_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap3 tap3 vss 5f

* stage 4
xs4_pstarve s4_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58
xs4_p node4 node3 s4_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs4_n node4 node3 s4_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs4_nstarve s4_down control vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs4_fixed node4 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xs4_band1 node4 s4_band1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.5
xs4_band1_switch s4_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs4_band2 node4 s4_band2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xs4_band2_switch s4_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt4_n1 t4_mid node4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt4_p1 t4_mid node4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt4_n2 tap4 t4_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt4_p2 tap4 t4_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap4 tap4 vss 5f

* stage 5
xs5_pstarve s5_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58
xs5_p node5 node4 s5_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs5_n node5 node4 s5_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs5_nstarve s5_down control vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs5_fixed node5 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xs5_band1 node5 s5_band1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.5
xs5_band1_switch s5_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs5_band2 node5 s5_band2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xs5_band2_switch s5_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt5_n1 t5_mid node5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt5_p1 t5_mid node5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt5_n2 tap5 t5_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt5_p2 tap5 t5_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap5 tap5 vss 5f

* stage 6
xs6_pstarve s6_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58
xs6_p node6 node5 s6_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs6_n node6 node5 s6_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs6_nstarve s6_down control vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs6_fixed node6 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xs6_band1 node6 s6_band1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.5
xs6_band1_switch s6_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs6_band2 node6 s6_band2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xs6_band2_switch s6_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt6_n1 t6_mid node6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt6_p1 t6_mid node6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt6_n2 tap6 t6_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt6_p2 tap6 t6_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap6 tap6 vss 5f

* stage 7
xs7_pstarve s7_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58
xs7_p node7 node6 s7_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs7_n node7 node6 s7_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs7_nstarve s7_down control vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs7_fixed node7 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xs7_band1 node7 s7_band1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.5
xs7_band1_switch s7_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs7_band2 node7 s7_band2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xs7_band2_switch s7_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt7_n1 t7_mid node7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt7_p1 t7_mid node7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt7_n2 tap7 t7_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt7_p2 tap7 t7_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap7 tap7 vss 5f

* stage 8
xs8_pstarve s8_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58
xs8_p node8 node7 s8_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs8_n node8 node7 s8_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xs8_nstarve s8_down control vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
xs8_fixed node8 vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
xs8_band1 node8 s8_band1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.5
xs8_band1_switch s8_band1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xs8_band2 node8 s8_band2 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xs8_band2_switch s8_band2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt8_n1 t8_mid node8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xt8_p1 t8_mid node8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xt8_n2 tap8 t8_mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xt8_p2 tap8 t8_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
cw_tap8 tap8 vss 5f

* dummy stage, node 8 sees a stage input like every node
xdummy_pstarve dummy_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1 as=14.5 ad=14.5 ps=100.58 pd=100.58
xdummy_p dummy_out node8 dummy_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58
xdummy_n dummy_out node8 dummy_down vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdummy_nstarve dummy_down control vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

.ends delayline
