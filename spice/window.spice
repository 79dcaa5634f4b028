.subckt window vdd vss control bias_n below above preset_level

* the thresholds are taps of one res_high_po string from vdd into copies of the line's nmos
* starver. each sits a fixed share of vdd less the replica voltage above the replica, so no
* reference voltage is needed, and the string current sets the replicas' current density.

* replica starvers
* six nmos starvers at 0.1 uA per square each take the 6.0 uA string current
xreplica_a replica replica vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xreplica_b replica replica vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xreplica_c replica replica vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xreplica_d replica replica vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xreplica_e replica replica vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58
xreplica_f replica replica vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58

* threshold string
* segment lengths set 0.25, 0.26, 0.43, 0.47 and 0.48 V over the replica at 1.8 V and typical. the
* high trip keeps every lock point the window allows at least 0.44 starved at tt and slow
xstring_top vdd above_on vss sky130_fd_pr__res_high_po w=1 l=412.40
xstring_high above_on above_off vss sky130_fd_pr__res_high_po w=1 l=4.13
xstring_upper above_off preset_tap vss sky130_fd_pr__res_high_po w=1 l=20.52
xstring_middle preset_tap below_off vss sky130_fd_pr__res_high_po w=1 l=88.17
xstring_low below_off below_on vss sky130_fd_pr__res_high_po w=1 l=4.13
xstring_bottom below_on replica vss sky130_fd_pr__res_high_po w=1 l=132.35

* high comparator threshold
* 0.48 V until above rises, then 0.47 V
xhigh_on_n high_reference above_b above_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhigh_on_p high_reference above above_on vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhigh_off_n high_reference above above_off vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhigh_off_p high_reference above_b above_off vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* holds the threshold still while the switches change
xhigh_filter high_reference vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* high comparator
* 10 uA tail
xhigh_tail high_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 16 um2 per side, 3-sigma offset about 7 mV
xhigh_in_reference high_mirror high_reference high_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xhigh_in_control high_first control high_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
* low-threshold loads leave the pair drain room with control near 1.35 V
xhigh_load_reference high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xhigh_load_control high_first high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* second stage, a copy of a load against half the tail current, trips where the pair balances
xhigh_gain high_second high_first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xhigh_sink high_second bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output inverters
xhigh_invert_n above_b high_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xhigh_invert_p above_b high_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xhigh_drive_n above above_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhigh_drive_p above above_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* low comparator threshold
* 0.25 V until below rises, then 0.26 V
xlow_on_n low_reference below_b below_on vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlow_on_p low_reference below below_on vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xlow_off_n low_reference below below_off vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlow_off_p low_reference below_b below_off vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xlow_filter low_reference vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* low comparator, as the high one
xlow_tail low_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
xlow_in_reference low_mirror low_reference low_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xlow_in_control low_first control low_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
xlow_load_reference low_mirror low_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlow_load_control low_first low_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlow_gain low_second low_first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xlow_sink low_second bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* three inversions, below is high with control under the threshold
xlow_invert_n low_over_b low_second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlow_invert_p low_over_b low_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xlow_complement_n below_b low_over_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xlow_complement_p below_b low_over_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xlow_drive_n below below_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xlow_drive_p below below_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* preset level buffer
* 20 uA tail
xbuffer_tail buffer_tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbuffer_in_feedback buffer_mirror preset_level buffer_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xbuffer_in_tap buffer_first preset_tap buffer_tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
xbuffer_load_feedback buffer_mirror buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbuffer_load_tap buffer_first buffer_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* short channel keeps the output pole high with the preset switch open, and sources well over
* 100 uA into the pump's loop capacitor
xbuffer_up preset_level buffer_first vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
* 100 uA standing pull-down, the pull-up's bias. the preset from a high control sinks most of
* its charge here rather than through the pull-down, whose gate lags by a threshold at -40 C
xbuffer_sink preset_level bias_n vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 as=5.8 ad=5.8 ps=40.58 pd=40.58
* the pull-down follows the pull-up's gate a threshold lower, so it conducts only once the
* pull-up is nearly off and speeds the preset down from a high control
xbuffer_shift vdd buffer_first buffer_shift vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbuffer_shift_sink buffer_shift bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbuffer_down preset_level buffer_shift vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
* miller compensation, 0.1 pF and 6.9 kohm
* the resistor moves the miller zero into the left half plane. without it the buffer oscillates
* with the preset switch open, and a capacitor large enough to be stable presets too slowly.
xbuffer_miller buffer_first buffer_null sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xbuffer_null buffer_null preset_level vss sky130_fd_pr__res_high_po w=1 l=20
* 0.5 pF, so the string and replica settle within about 200 ns of a supply ramp at slow and
* cold, where 2 pF left the first preset 130 mV low; the input pair's kick of up to 40 mV dies
* out within the preset
xpreset_filter preset_tap vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

cw_above above vss 5f
cw_below below vss 5f
cw_preset_level preset_level vss 10f
cw_control control vss 5f
.ends window
