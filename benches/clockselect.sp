toucan clockselect bench: every change of run and select_reference, runt pulses and switch time on the spine

vdd vdd 0 {vdd}

* dll clock at 400 MHz through a copy of the duty buffer's output stage
vdll dll_source 0 pulse(0 {vdd} 0.2n 100p 100p 1.15n 2.5n)
rdll dll_source dll_in 50
xdll_square_n dll_mid dll_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdll_square_p dll_mid dll_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdll_drive_n dll_clock dll_mid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xdll_drive_p dll_clock dll_mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* reference at 200 MHz, unrelated in phase, squared by clockin
vreference reference_source 0 pulse(0 {vdd} 1.37n 100p 100p 2.4n 5n)
rreference reference_source reference_in 50
xclockin vdd 0 reference_in reference clockin

* run and select_reference through every transition
* low to dll, dll to reference, reference to dll, dll to low, select while low, low to
* reference, reference to low
vrun run_source 0 pwl(0 0 30.3n 0 30.4n {vdd} 181.9n {vdd} 182n 0 232.2n 0 232.3n {vdd} 282.6n {vdd} 282.7n 0)
rrun run_source run 100
vselect select_source 0 pwl(0 0 80.7n 0 80.8n {vdd} 131.1n {vdd} 131.2n 0 210.1n 0 210.2n {vdd})
rselect select_source select_reference 100

* reset at power-up, released long before run first rises
vreset reset_source 0 pwl(0 0 10n 0 10.1n {vdd})
rreset reset_source reset_b 100

xdut vdd 0 reset_b dll_clock reference select_reference run clock clockselect
xspine_buffer vdd 0 clock spine outbuf
cspine spine 0 1p

.control
set num_threads=1
set filetype=binary
tran 10p 320n
write clockselect.raw v(vdd) v(dll_clock) v(reference) v(run) v(select_reference) v(clock) v(spine)
.endc
.end
