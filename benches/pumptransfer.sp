pump transfer, charge a cycle into control against the phase error of tap 8 to tap 0 at 200 MHz
.param vdd=1.8
.param period=5n release=24.5n
vdd vdd 0 {vdd}

* bias_n as the bias block delivers it
ibias vdd bias_n 10u
xbias_n bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58

* control load of the loop: the pump's own capacitor, the window cell and the line's starvers.
* the line is parked with its gate low, so none of its stages switch.
xwindow vdd 0 control bias_n below above window_level window
vpreset_level preset_level 0 1
btemperature temperature 0 v=temper
venable enable_source 0 {vdd}
renable enable_source enable 100
vgate gate 0 0
vin in 0 0
vband1 band1_source 0 0
rband1 band1_source band1 100
vband2 band2_source 0 0
rband2 band2_source band2 100
xline vdd 0 enable gate in control band1 band2 line0 line1 line2 line3 line4 line5 line6 line7
+ line8 line_sample delayline

* taps 0 and 8 and the sampler clock, each from a copy of the line's tap buffer
vtap0 tap0_source 0 pulse(0 {vdd} 1.95n 100p 100p {period/2-100p} {period})
xtap0_n1 tap0_mid tap0_source 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtap0_p1 tap0_mid tap0_source vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtap0_n2 tap0 tap0_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xtap0_p2 tap0 tap0_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xsample_n1 sample_mid tap0_source 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xsample_p1 sample_mid tap0_source vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsample_n2 sample_clock sample_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xsample_p2 sample_clock sample_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xtap8_n1 tap8_mid tap8_source 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtap8_p1 tap8_mid tap8_source vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtap8_n2 tap8 tap8_mid 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
xtap8_p2 tap8 tap8_mid vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* tap loads of the top level: the pfd, an edge detector and a sampler input on each tap, and
* the samplers' clocks on the sampler clock
xpfd vdd 0 tap0 tap8 pfd_enable clear up up_b down down_b pfd
xedge0 vdd 0 tap0 pulse0 edgedetect
xedge8 vdd 0 tap8 pulse8 edgedetect
xsample vdd 0 sample_clock 0 0 0 0 vdd vdd vdd tap8 sample1 sample2 sample3 sample4 sample5
+ sample6 sample7 sample8 tapsample
xsample_load vdd 0 sample_clock tap0 sample0 tapflop

xpump vdd 0 bias_n up up_b down down_b hold preset preset_level control pump

* preset, then pump and pfd released together half a period ahead of a tap 0 edge
vpreset preset_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rpreset preset_source preset 100
vhold hold_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rhold hold_source hold 100
vclear clear_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rclear clear_source clear 100
vpfd_enable pfd_enable_source 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rpfd_enable pfd_enable_source pfd_enable 100

* tap 8 edges against the tap 0 edges, and the calibration charges, one line a cycle.
* the calibration source is the bench's only ideal element on control.
* schedule, written by python -m toucan.pumptransfer deck
vtap8 tap8_source 0 pwl(0 0
+ 1.95n 0 2.05n {vdd} 4.45n {vdd} 4.55n 0
+ 6.95n 0 7.05n {vdd} 9.45n {vdd} 9.55n 0
+ 11.95n 0 12.05n {vdd} 14.45n {vdd} 14.55n 0
+ 16.95n 0 17.05n {vdd} 19.45n {vdd} 19.55n 0
+ 21.95n 0 22.05n {vdd} 24.45n {vdd} 24.55n 0
+ 26.75n 0 26.85n {vdd} 29.25n {vdd} 29.35n 0
+ 31.95n 0 32.05n {vdd} 34.45n {vdd} 34.55n 0
+ 36.95n 0 37.05n {vdd} 39.45n {vdd} 39.55n 0
+ 41.95n 0 42.05n {vdd} 44.45n {vdd} 44.55n 0
+ 46.95n 0 47.05n {vdd} 49.45n {vdd} 49.55n 0
+ 51.95n 0 52.05n {vdd} 54.45n {vdd} 54.55n 0
+ 56.95n 0 57.05n {vdd} 59.45n {vdd} 59.55n 0
+ 61.95n 0 62.05n {vdd} 64.45n {vdd} 64.55n 0
+ 66.95n 0 67.05n {vdd} 69.45n {vdd} 69.55n 0
+ 71.95n 0 72.05n {vdd} 74.45n {vdd} 74.55n 0
+ 76.95n 0 77.05n {vdd} 79.45n {vdd} 79.55n 0
+ 81.9525n 0 82.0525n {vdd} 84.4525n {vdd} 84.5525n 0
+ 86.9525n 0 87.0525n {vdd} 89.4525n {vdd} 89.5525n 0
+ 91.9525n 0 92.0525n {vdd} 94.4525n {vdd} 94.5525n 0
+ 96.9475n 0 97.0475n {vdd} 99.4475n {vdd} 99.5475n 0
+ 101.9475n 0 102.0475n {vdd} 104.4475n {vdd} 104.5475n 0
+ 106.9475n 0 107.0475n {vdd} 109.4475n {vdd} 109.5475n 0
+ 111.955n 0 112.055n {vdd} 114.455n {vdd} 114.555n 0
+ 116.955n 0 117.055n {vdd} 119.455n {vdd} 119.555n 0
+ 121.955n 0 122.055n {vdd} 124.455n {vdd} 124.555n 0
+ 126.945n 0 127.045n {vdd} 129.445n {vdd} 129.545n 0
+ 131.945n 0 132.045n {vdd} 134.445n {vdd} 134.545n 0
+ 136.945n 0 137.045n {vdd} 139.445n {vdd} 139.545n 0
+ 141.96n 0 142.06n {vdd} 144.46n {vdd} 144.56n 0
+ 146.96n 0 147.06n {vdd} 149.46n {vdd} 149.56n 0
+ 151.96n 0 152.06n {vdd} 154.46n {vdd} 154.56n 0
+ 156.94n 0 157.04n {vdd} 159.44n {vdd} 159.54n 0
+ 161.94n 0 162.04n {vdd} 164.44n {vdd} 164.54n 0
+ 166.94n 0 167.04n {vdd} 169.44n {vdd} 169.54n 0
+ 171.965n 0 172.065n {vdd} 174.465n {vdd} 174.565n 0
+ 176.965n 0 177.065n {vdd} 179.465n {vdd} 179.565n 0
+ 181.965n 0 182.065n {vdd} 184.465n {vdd} 184.565n 0
+ 186.935n 0 187.035n {vdd} 189.435n {vdd} 189.535n 0
+ 191.935n 0 192.035n {vdd} 194.435n {vdd} 194.535n 0
+ 196.935n 0 197.035n {vdd} 199.435n {vdd} 199.535n 0
+ 201.97n 0 202.07n {vdd} 204.47n {vdd} 204.57n 0
+ 206.97n 0 207.07n {vdd} 209.47n {vdd} 209.57n 0
+ 211.97n 0 212.07n {vdd} 214.47n {vdd} 214.57n 0
+ 216.93n 0 217.03n {vdd} 219.43n {vdd} 219.53n 0
+ 221.93n 0 222.03n {vdd} 224.43n {vdd} 224.53n 0
+ 226.93n 0 227.03n {vdd} 229.43n {vdd} 229.53n 0
+ 231.98n 0 232.08n {vdd} 234.48n {vdd} 234.58n 0
+ 236.98n 0 237.08n {vdd} 239.48n {vdd} 239.58n 0
+ 241.98n 0 242.08n {vdd} 244.48n {vdd} 244.58n 0
+ 246.92n 0 247.02n {vdd} 249.42n {vdd} 249.52n 0
+ 251.92n 0 252.02n {vdd} 254.42n {vdd} 254.52n 0
+ 256.92n 0 257.02n {vdd} 259.42n {vdd} 259.52n 0
+ 261.99n 0 262.09n {vdd} 264.49n {vdd} 264.59n 0
+ 266.99n 0 267.09n {vdd} 269.49n {vdd} 269.59n 0
+ 271.99n 0 272.09n {vdd} 274.49n {vdd} 274.59n 0
+ 276.91n 0 277.01n {vdd} 279.41n {vdd} 279.51n 0
+ 281.91n 0 282.01n {vdd} 284.41n {vdd} 284.51n 0
+ 286.91n 0 287.01n {vdd} 289.41n {vdd} 289.51n 0
+ 292n 0 292.1n {vdd} 294.5n {vdd} 294.6n 0
+ 297n 0 297.1n {vdd} 299.5n {vdd} 299.6n 0
+ 302n 0 302.1n {vdd} 304.5n {vdd} 304.6n 0
+ 306.9n 0 307n {vdd} 309.4n {vdd} 309.5n 0
+ 311.9n 0 312n {vdd} 314.4n {vdd} 314.5n 0
+ 316.9n 0 317n {vdd} 319.4n {vdd} 319.5n 0
+ 322.01n 0 322.11n {vdd} 324.51n {vdd} 324.61n 0
+ 327.01n 0 327.11n {vdd} 329.51n {vdd} 329.61n 0
+ 332.01n 0 332.11n {vdd} 334.51n {vdd} 334.61n 0
+ 336.89n 0 336.99n {vdd} 339.39n {vdd} 339.49n 0
+ 341.89n 0 341.99n {vdd} 344.39n {vdd} 344.49n 0
+ 346.89n 0 346.99n {vdd} 349.39n {vdd} 349.49n 0
+ 351.93n 0 352.03n {vdd} 354.43n {vdd} 354.53n 0
+ 356.94n 0 357.04n {vdd} 359.44n {vdd} 359.54n 0
+ 361.97n 0 362.07n {vdd} 364.47n {vdd} 364.57n 0
+ 366.94n 0 367.04n {vdd} 369.44n {vdd} 369.54n 0
+ 371.93n 0 372.03n {vdd} 374.43n {vdd} 374.53n 0
+ 376.945n 0 377.045n {vdd} 379.445n {vdd} 379.545n 0
+ 381.97n 0 382.07n {vdd} 384.47n {vdd} 384.57n 0
+ 386.945n 0 387.045n {vdd} 389.445n {vdd} 389.545n 0
+ 391.93n 0 392.03n {vdd} 394.43n {vdd} 394.53n 0
+ 396.95n 0 397.05n {vdd} 399.45n {vdd} 399.55n 0
+ 401.97n 0 402.07n {vdd} 404.47n {vdd} 404.57n 0
+ 406.95n 0 407.05n {vdd} 409.45n {vdd} 409.55n 0
+ 411.93n 0 412.03n {vdd} 414.43n {vdd} 414.53n 0
+ 416.955n 0 417.055n {vdd} 419.455n {vdd} 419.555n 0
+ 421.97n 0 422.07n {vdd} 424.47n {vdd} 424.57n 0
+ 426.955n 0 427.055n {vdd} 429.455n {vdd} 429.555n 0
+ 431.93n 0 432.03n {vdd} 434.43n {vdd} 434.53n 0
+ 436.96n 0 437.06n {vdd} 439.46n {vdd} 439.56n 0
+ 441.97n 0 442.07n {vdd} 444.47n {vdd} 444.57n 0
+ 446.96n 0 447.06n {vdd} 449.46n {vdd} 449.56n 0
+ 451.95n 0 452.05n {vdd} 454.45n {vdd} 454.55n 0)
iinject 0 control pwl(0 0
+ 48n 0u 48.1n 20u 49n 20u 49.1n 0u
+ 58n 0u 58.1n -20u 59n -20u 59.1n 0u)
* end of schedule

.options method=trap
.csparam release={release} period={period}

.control
set num_threads=1
set filetype=binary
op
let operating_supply = v(vdd)
let operating_temperature = v(temperature)
set supply_text = $&operating_supply
set temperature_text = $&operating_temperature
setplot const
destroy all
let supply = $supply_text
let temperature = $temperature_text

* band and settled control of the nominal loop at each corner, as the pump bench has them
let band = -1
if abs(supply - 1.8) < 1m and abs(temperature - 27) < 0.5
  let band = 1
  let level = 1.02124
end
if abs(supply - 1.71) < 1m and abs(temperature - 125) < 0.5
  let band = 0
  let level = 0.906992
end
if abs(supply - 1.89) < 1m and abs(temperature + 40) < 0.5
  let band = 2
  let level = 0.981358
end
if band < 0
  echo "no settled control for $supply_text V and $temperature_text C"
  quit 1
end

echo "band $&band, preset $&level V"
let band1_level = supply * pos(band - 0.5)
let band2_level = supply * pos(band - 1.5)
alter vband1 dc = $&band1_level
alter vband2 dc = $&band2_level
alter vpreset_level dc = $&level
save v(tap0) v(tap8) v(control) v(preset_level)
tran 5p 457n 0 10p
write pumptransfer.raw v(tap0) v(tap8) v(control) v(preset_level)
quit
.endc
.end
