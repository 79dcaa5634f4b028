.subckt outbuf vdd vss in out

* junction areas of the fingered devices count shared diffusions, (nf+1)/2 strips a side

* input stage
* small, because the monostable output drives it
xstage1_p stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58
xstage1_n stage1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* taper of about four
xstage2_p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 as=1.45 ad=1.45 ps=10.58 pd=10.58
xstage2_n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xstage3_p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=38 l=0.15 nf=4 as=5.51 ad=5.51 ps=39.16 pd=39.16
xstage3_n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 as=2.03 ad=2.03 ps=14.58 pd=14.58

* spine driver
* 100 ps edges on 1 pF at typical and 142 ps at ss, 125 C, 1.71 V; larger costs the 0.6 mW budget
* p to n of 3.25 equalises rise and fall on the spine
xstage4_p out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=130 l=0.15 nf=13 as=20.3 ad=20.3 ps=144.06 pd=144.06
xstage4_n out stage3 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 as=5.8 ad=5.8 ps=41.16 pd=41.16

.ends outbuf
