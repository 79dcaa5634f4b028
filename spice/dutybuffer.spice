.subckt dutybuffer vdd vss enable trigger sense sense_spine double double_retimed clock preset

* control inverters
* minimum logic, light loads
xenable_bn enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xenable_bp enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xselect_bn sense_spine_b sense_spine vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xselect_bp sense_spine_b sense_spine vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* sense select
* pmos three times the nmos, so the on-resistance is the same high and low; a difference
* of 1% of the filter resistor shifts the average by 4.5 mV
xown_n selected sense_spine_b clock vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xown_p selected sense_spine clock vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
xspine_n selected sense_spine sense vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xspine_p selected sense_spine_b sense vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58

* averaging filter
* two sections of 50 kohm and 0.1 pF, 5 ns each, for an estimated 10 mV of ripple at 320 MHz
xfilter_r1 selected filtered vss sky130_fd_pr__res_high_po w=0.35 l=52
xfilter_c1 filtered vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xfilter_r2 filtered average vss sky130_fd_pr__res_high_po w=0.35 l=52
xfilter_c2 average vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* half-supply reference
* arms of 40 um2 for matching, 110 kohm each, 8 uA
xhalf_top vdd half vss sky130_fd_pr__res_high_po w=0.35 l=115
xhalf_bottom half vss vss sky130_fd_pr__res_high_po w=0.35 l=115
xhalf_c half vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* self bias
* 120 kohm sets about 7 uA into the diode
xbias_r vdd bias_top vss sky130_fd_pr__res_high_po w=0.35 l=130
xbias_switch bias_top enable_b bias_feed vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xbias_diode bias_feed bias_feed vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xbias_off bias_feed enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* integrator
* tail two fifths of the bias, so the integrator slews the 0.15 V from the 200 MHz preset
* to 240 MHz at slow within the settling time, for a loop crossover near 4 MHz
xtail tail bias_feed tail_switch vss sky130_fd_pr__nfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_switch tail_switch enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* input pair of 20 um2 each, for a 3-sigma offset well under 9 mV
xinput_average mirror average tail vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
xinput_half ota_out half tail vss sky130_fd_pr__nfet_01v8 w=5 l=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
* small mirror, so its pole sits far above the loop crossover
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmirror_out ota_out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* hold switch
xhold_n integrate enable ota_out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xhold_p integrate enable_b ota_out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 3 pF against the pair's gm sets the crossover
xintegrate_c integrate vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* integrator preset
* a diode copy of the ramp source at two thirds of its width, fed only while preset is high,
* gives 0.97 to 1.0 V over the corners, near the middle of the 0.88 to 1.08 V that the
* integrator settles to from 160 to 240 MHz
xpreset_bn preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpreset_bp preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpreset_header preset_feed preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* about 11 kohm, 60 uA into the diode
xpreset_r preset_feed preset_level vss sky130_fd_pr__res_high_po w=0.35 l=11
xpreset_diode preset_level preset_level vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* settles the 3 pF from either rail within the shortest reset, 200 ns
xpreset_n integrate preset preset_level vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xpreset_p integrate preset_b preset_level vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58

* trigger gate
* the same light load as one nand input
xtrigger_nand_n1 trigger_b trigger trigger_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrigger_nand_n2 trigger_stack enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrigger_nand_p1 trigger_b trigger vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrigger_nand_p2 trigger_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* taper of three to the precharge switch
xtrigger_inv_n trigger_buffered trigger_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtrigger_inv_p trigger_buffered trigger_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xprecharge_drive_n precharge_b trigger_buffered vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xprecharge_drive_p precharge_b trigger_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* timing ramp
* precharged high by each trigger, then discharged by a source set by the integrator
* fills 120 fF well inside the trigger pulse
xprecharge ramp precharge_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
* 55 to 100 uA for 0.9 to 1.0 V of integrator
xsource ramp integrate vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58
* holds the ramp low, so the clock low, while disabled
xkeeper ramp enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xtiming_c1 ramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* second timing capacitor, switched in when double_retimed is low. While out it is held at vss,
* where the ramp idles, so switching it in after a pulse only pushes the ramp away from the threshold.
xtiming_c2 extra vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xextra_n extra double_retimed_b ramp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xextra_p extra double_retimed ramp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xextra_hold extra double_retimed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* output
* threshold inverter, small to keep the ramp load low
xsquare_n clock_b ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsquare_p clock_b ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* drives the output buffer, the sense switch and the retiming latches
xdrive_n clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xdrive_p clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* double retiming
* master open while the clock is high or the block is disabled, slave open while the clock is low,
* so double_retimed moves only just after a pulse ends, and follows double while disabled
xmaster_nand_n1 master_open clock_b master_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_nand_n2 master_stack enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_nand_p1 master_open clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_nand_p2 master_open enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_closed_n master_closed master_open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_closed_p master_closed master_open vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* master latch, inverting
xmaster_pass_n master_in master_open double vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_pass_p master_in master_closed double vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_inv_n master_out master_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_inv_p master_out master_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmaster_back_n master_back master_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_back_p master_back master_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xmaster_keep_n master_in master_closed master_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xmaster_keep_p master_in master_open master_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* slave latch, inverting
xslave_pass_n slave_in clock_b master_out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslave_pass_p slave_in clock master_out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslave_inv_n slave_out slave_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslave_inv_p slave_out slave_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xslave_back_n slave_back slave_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslave_back_p slave_back slave_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xslave_keep_n slave_in clock slave_back vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xslave_keep_p slave_in clock_b slave_back vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* output to the combiner and the capacitor switch
xretimed_bn double_retimed_b slave_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xretimed_bp double_retimed_b slave_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xretimed_n double_retimed double_retimed_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xretimed_p double_retimed double_retimed_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

.ends dutybuffer
