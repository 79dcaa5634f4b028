.subckt pump vdd vss bias_n up up_b down down_b hold preset preset_level control

* bias currents from bias_n
* 10 uA mirror of bias_n
xmbias pbias bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* pmos diode for the pmos tails
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* overdrive reference
* narrow and long for 1.0 uA, within 5% over the corners
xmrepsource vrep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.13 l=6 as=0.3277 ad=0.3277 ps=2.84 pd=2.84
* copy of the line's nmos starver, 0.1 uA per square
xmreplica vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=12 l=1.2 as=3.48 ad=3.48 ps=24.58 pd=24.58

* cascode gate voltages
* 10 uA
xmvcnsource vcn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* narrow so the nmos sources keep about 0.25 V
xmvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 10 uA
xmvcpsink vcp bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* keeps about 0.2 V across the pmos sources
xmvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* amplifier holding the resistor top at control
* 10 uA tail
xmtaila taila bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* long pair keeps the loop gain modest
xminatop loada top taila vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* matches the other input
xminacontrol gate_p control taila vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* mirror load
xmloada loada loada vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* mirror load
xmloadaout gate_p loada vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* pmos master, overdrive over the resistor
* same as the up source
xmmaster master_s gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
* same as the up cascode, drain at control as the up source's
xmmastercas top vcp master_s vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
* 16 kOhm, so the current is the overdrive over R
xdegeneration top bottom vss sky130_fd_pr__res_high_po w=1.41 l=68.3

* amplifier holding the resistor bottom at vrep
* 10 uA tail
xmtailb tailb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* pmos pair, inputs near 0.5 V
xminbbottom loadb bottom tailb vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* matches the other input
xminbvrep gate_sink vrep tailb vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* mirror load
xmloadb loadb loadb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* mirror load
xmloadbout gate_sink loadb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* sinks up to 50 uA at 0.5 V
xmsink bottom gate_sink vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.58 pd=20.58
* miller capacitor, this loop settles well ahead of the other
xmillerb gate_sink bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* nmos master fed by a third pmos copy
* same as the up source
xmcopy copy_s gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
* same as the up cascode
xmcopycas nmaster vcp copy_s vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
* same as the down cascode
xmnmastercas nmaster vcn nmaster_s vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
* same as the down source
xmnmaster nmaster_s nmaster vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58

* up source
* wide, so source and cascode stay saturated in 0.4 V at 1.3 V of control and 1.71 V
xmup up_s gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
* wide for the same headroom
xmupcas up_drain vcp up_s vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
* steering transmission gates, the pmos alone is weak with its high threshold
* pmos wide and nmos narrow, which balances the charge the two sides leave on control
xmuponp control up_b_gated up_drain vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* nmos half
xmuponn control up_gated up_drain vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98
* same as the gate into control
xmupoffp dummy up_gated up_drain vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* same as the gate into control
xmupoffn dummy up_b_gated up_drain vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98

* down source
* wide, source and cascode saturated down to 0.5 V of control
xmdown down_s nmaster vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
* wide for the same headroom
xmdowncas down_drain vcn down_s vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
* same steering gates as the up side
xmdownonn control down_gated down_drain vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98
* pmos half
xmdownonp control down_b_gated down_drain vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* same as the gate out of control
xmdownoffn dummy down_b_gated down_drain vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98
* same as the gate out of control
xmdownoffp dummy down_gated down_drain vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* switch drives
* hold steers both sides to the dummy node inside the drives, so no switch sits in series
* with the steering gates. every drive is a two-input gate and an inverter, and each side turns
* on with a nand rising and a nor falling, so both sides switch on the same edges.
* up and not hold
xmupnandpa up_gated_b up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmupnandpb up_gated_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmupnandna up_gated_b up up_nand vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmupnandnb up_nand hold_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmupgatedp up_gated up_gated_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmupgatedn up_gated up_gated_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* up_b or hold
xmupbnorpa up_b_nor up_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmupbnorpb up_b_gated_b hold up_b_nor vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmupbnorna up_b_gated_b up_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmupbnornb up_b_gated_b hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmupbgatedp up_b_gated up_b_gated_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmupbgatedn up_b_gated up_b_gated_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* down and not hold
xmdownnandpa down_gated_b down vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdownnandpb down_gated_b hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdownnandna down_gated_b down down_nand vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdownnandnb down_nand hold_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdowngatedp down_gated down_gated_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdowngatedn down_gated down_gated_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* down_b or hold
xmdownbnorpa down_b_nor down_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdownbnorpb down_b_gated_b hold down_b_nor vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmdownbnorna down_b_gated_b down_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdownbnornb down_b_gated_b hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmdownbgatedp down_b_gated down_b_gated_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdownbgatedn down_b_gated down_b_gated_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* two-stage buffer holding the dummy node at control
* both input drains sit at the mirror's diode voltage, so the pair has no systematic offset
* a single stage, whose output is one of the drains, sat 5 to 11 mV low above 1.1 V of control
* 20 uA tail
xmtailc tailc bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* wide pair keeps the tail alive at 0.65 V of control
xminccontrol drive control tailc vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
* matches the other input
xmincdummy loadc dummy tailc vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 as=11.6 ad=11.6 ps=80.58 pd=80.58
* wide mirror load keeps the inputs saturated at 1.3 V of control
xmloadc loadc loadc vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
* mirror load
xmloadcout drive loadc vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
* five mirror loads wide, carries the 50 uA sink at the diode voltage
xmdrive dummy drive vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 as=34.8 ad=34.8 ps=240.58 pd=240.58
* 50 uA, the dummy node takes the whole pump current while only one side is on
xmsinkc dummy bias_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* miller capacitor, 0.2 pF
xmillerc drive dummy sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 0.25 pF keeps the dummy node still while the buffer slews
xdummycap dummy vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* hold and preset
* minimum inverter
xmholdinvp hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
xmholdinvn hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* minimum inverter
xmpresetinvp preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum inverter
xmpresetinvn preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* transmission gate. near the 1 V preset level at 1.71 V and -40 C on slow transistors the nmos
* is off and a standard pmos barely conducts, so the pmos is low threshold: 0.4 to 1.1 kOhm at
* the preset level over the corners, which settles 5.4 pF within the 4-clock preset at 240 MHz
xmpresetn control preset preset_switch vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmpresetp control preset_b preset_switch vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.58 pd=32.58
* 0.78 kOhm in series keeps the window's preset buffer above 50 degrees of phase margin where
* the switch alone is a few hundred ohms
xpresetseries preset_level preset_switch vss sky130_fd_pr__res_high_po w=1.41 l=2.2

* loop capacitor
* 4.1 pF, with 1.2 pF of starver gates gives C = 5.4 pF
xloopcap control vss sky130_fd_pr__cap_mim_m3_1 w=45.2 l=45.2

.ends pump
