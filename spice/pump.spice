.subckt pump vdd vss bias_n up up_b down down_b hold preset preset_level control

* bias currents from bias_n
* 10 uA mirror of bias_n
xmbias pbias bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
* pmos diode for the pmos tails
xmpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* overdrive reference
* narrow and long for 0.32 uA
xmrepsource vrep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of the line's nmos starver, 0.1 uA per square
xmreplica vrep vrep vss vss sky130_fd_pr__nfet_01v8 w=8 l=2.5 as=2.32 ad=2.32 ps=16.58 pd=16.58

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
xmupcas up_held vcp up_s vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 as=23.2 ad=23.2 ps=160.58 pd=160.58
* two inverters on every switch drive give short, equal edges
* first inverter
xmup1p up_inverted up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmup1n up_inverted up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* second inverter
xmup2p up_sharp up_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmup2n up_sharp up_inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* first inverter
xmupb1p up_b_inverted up_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmupb1n up_b_inverted up_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* second inverter
xmupb2p up_b_sharp up_b_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmupb2n up_b_sharp up_b_inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* first inverter
xmdown1p down_inverted down vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdown1n down_inverted down vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* second inverter
xmdown2p down_sharp down_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdown2n down_sharp down_inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* first inverter
xmdownb1p down_b_inverted down_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdownb1n down_b_inverted down_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* second inverter
xmdownb2p down_b_sharp down_b_inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmdownb2n down_b_sharp down_b_inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* hold opens the source ahead of the steering gates, so both steering paths stay alike
* wide for little drop at 1.3 V of control
xmupheldp up_drain hold up_held vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* nmos half
xmupheldn up_drain hold_b up_held vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* transmission gates, the pmos alone is weak with its high threshold
xmuponp control up_b_sharp up_drain vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* nmos half
xmuponn control up_sharp up_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* same as the gate into control
xmupoffp dummy up_sharp up_drain vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* same as the gate into control
xmupoffn dummy up_b_sharp up_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* down source
* wide, source and cascode saturated down to 0.5 V of control
xmdown down_s nmaster vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
* wide for the same headroom
xmdowncas down_held vcn down_s vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
* opens on hold, same as the up side
xmdownheldn down_drain hold_b down_held vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* pmos half
xmdownheldp down_drain hold down_held vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
* same steering gates as the up side
xmdownonn control down_sharp down_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* pmos half
xmdownonp control down_b_sharp down_drain vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* same as the gate out of control
xmdownoffn dummy down_b_sharp down_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* same as the gate out of control
xmdownoffp dummy down_sharp down_drain vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* unity-gain buffer holding the dummy node at control
* 50 uA tail, the buffer takes the whole pump current while only one side is on
xmtailc tailc bias_n vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
* wide pair, low gate drive keeps the tail alive at 0.5 V
xminccontrol loadc control tailc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
* matches the other input
xmincdummy dummy dummy tailc vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
* mirror load
xmloadc loadc loadc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
* mirror load
xmloadcout dummy loadc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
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
* transmission gate, settles 4 pF well within 4 clocks
xmpresetn control preset preset_level vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* transmission gate
xmpresetp control preset_b preset_level vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58

* loop capacitor
* 2.5 pF, with 1.5 pF of starver gates gives C = 4 pF
xloopcap control vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends pump
