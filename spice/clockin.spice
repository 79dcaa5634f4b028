* reference squarer
.subckt clockin vdd vss ref clock

* first inverter, small so the 50 ohm source sees little load
* p/n ratio puts the threshold near vdd/2, since duty moves with it
xin_n middle ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xin_p middle ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98

* output inverter for the 20 fF gate of the line
* p/n ratio matches rise and fall delay through the pair
xout_n clock middle vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xout_p clock middle vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 as=1.015 ad=1.015 ps=7.58 pd=7.58

cw_middle middle vss 1f
cw_clock clock vss 2f
.ends clockin
