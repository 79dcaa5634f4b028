toucan divider bench: clockin and the TSPC divide-by-four into the logic's clock buffer
.param fref=240e6
.param release_cycles=5 cycles=90
vdd vdd 0 {vdd}

* reference, 50% duty with 100 ps edges
vreference reference_source 0 pulse(0 {vdd} 2n 100p 100p {0.5/fref-100p} {1/fref})
rreference reference_source reference 50
xclockin vdd 0 reference clock clockin

* the line's gated input and the reference-loss detector on the squared reference
cline_input clock 0 20f
xrefloss vdd 0 clock 0 lost refloss

* reset released after a few reference cycles
vreset reset_source 0 pwl(0 0 {2n+release_cycles/fref} 0 {2n+release_cycles/fref+100p} {vdd})
rreset reset_source reset_b 100

xdivider vdd 0 clock reset_b divided divider

* clock tree wire and the logic's first clock buffer, a copy of sky130_fd_sc_hd__clkbuf_1
cw_tree divided 0 20f
xtree_n1 tree_middle divided 0 0 sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xtree_p1 tree_middle divided vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
xtree_n2 tree_out tree_middle 0 0 sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 as=0.1508 ad=0.1508 ps=1.62 pd=1.62
xtree_p2 tree_out tree_middle vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 as=0.2291 ad=0.2291 ps=2.16 pd=2.16
ctree_out tree_out 0 5f

* figures for the model, schematic, signoff sim at fref=240e6
* division is 4 at every corner from 120 to 300 MHz, and the delays move by under 1 ps over that range
* corner                   rising delay   falling delay
* tt                       473 ps         353 ps
* slow                     601 ps         477 ps
* fast                     385 ps         272 ps
* slow at -40 C            670 ps         451 ps
* fast at 1.71 V, 125 C    442 ps         343 ps

.options method=trap
.csparam fref={fref} cycles={cycles}

.control
set num_threads=1
set filetype=binary
let stop = 2n + cycles / fref
let step = 2m / fref
tran $&step $&stop 0 $&step
write divider.raw v(clock) v(divided) v(reset_b)
quit
.endc
.end
