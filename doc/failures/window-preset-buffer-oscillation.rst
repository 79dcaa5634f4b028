Window: the preset-level buffer oscillates once disturbed
=========================================================

The buffer that drove preset_level in the window cell oscillated at 1.2 to 1.3 V peak to peak
with a period of 13 to 17 ns once something kicked it, both unloaded and behind the pump's open
preset switch, which is its state whenever the loop is not being preset. It swung bias_n by about
±9 mV, and through bias_n the pump's dummy node by 14 to 17 mV, which put up to ±0.9 fC a cycle
into control. On the pump transfer bench it was what remained of the scatter between repeated
cycles once the pump's own amplifiers were compensated: 1.04 to 1.21 fC with it, 0.002 to 0.010
fC with the buffer switched off in a diagnostic copy (PFD and pump transfer, Results). In the
loop it was the likely source of the phase-error residual left at tt and fast after the divider's
fix (Loop: period-two dither), which was not confirmed in the loop itself.

Cause
   The buffer was two stages with a class-AB output, a 20/0.5 um PMOS pull-up from the first
   stage and an NMOS pull-down through a level shift, and 50 fF of Miller capacitance. It was
   compensated for its load in preset, the loop capacitor behind the preset switch, and was not
   stable without it. With the switch open the loop gain crossed 0 dB at 200 MHz with -17° of
   phase margin at tt, above the pole of the pull-up's gate and the output. The pull-down was off
   at rest (its gate at 0.08 V), so the output stage had only the pull-up's transconductance at
   10 uA.

Trials
   The first trials used a deck of the window cell alone at tt with 10 uA into bias_n, control
   at 0.87 V and a 50 uA, 1 ns kick into preset_level at 100 ns (``ngspice -b``, schematic), read
   from 300 to 400 ns:

   ===================================================  ====================  =================
   Buffer                                               preset_level swing    preset to 1 mV
   ===================================================  ====================  =================
   as it was                                            1.17 V, sustained      43 ns from 1.3 V
   Miller 0.3 pF                                        1.11 V, sustained      not run
   Miller 0.3 pF and 0.5 pF on the output               0.64 V, sustained      not run
   level shift sink at four times the current           1.12 V, sustained      not run
   Miller 0.3 pF in series with 4.7 kOhm                0.2 mV, settled        129 ns from 1.3 V
   ===================================================  ====================  =================

   The preset column charges 4 pF through a copy of the preset switch from 1.3 V or 0.5 V to the
   level (1.13 V). The last buffer was stable but took 106 to 129 ns to preset, against the 4
   logic clocks (67 ns at 240 MHz) that preset lasts, so it was not taken.

   The later trials used the same deck (schematic, ``ngspice -b``, one thread) with control at
   1.0 V, inside the window at every corner, and with the flags started low, since at -40 C the
   operating point otherwise put the high comparator in the wrong state and its flip moved the
   preset tap. Each buffer was run with the switch open (10 fF of wiring only) and with the
   switch closed onto 4 pF. The loop gain was taken with ``.ac`` from a copy that breaks the loop
   at the feedback gate with 1 MH and 1 F. The preset time runs from the closing of the switch
   to the last time that the 4 pF is more than 5 mV from its final level. The current is the
   cell's supply current at rest less that of the earlier cell (71.0 uA at tt).

   Buffer A has a 10/0.15 um pull-up, a 15 uA standing sink, a 4/0.15 um pull-down and 0.15 pF
   in series with 6.9 kOhm. Buffer B is A with an 8/0.15 um pull-down and a 2/0.15 um follower,
   and buffer C is B with 0.1 pF. The kick columns give the swing of preset_level, and PM and GM
   are the phase and gain margins of the loop.

   ================  ======  ==========  ============  ========  ==========  =============  =============  =======
   Buffer            Corner  Kick, open  Kick, closed  PM, open  PM, closed  Preset, 1.3 V  Preset, 0.5 V  Current
   ================  ======  ==========  ============  ========  ==========  =============  =============  =======
   as it was         tt      1.17 V      0.04 mV       -17°      39°         42 ns          25 ns          0
   0.3 pF, 4.7 kOhm  tt      0.08 mV     0.03 mV       44°       36°         130 ns         75 ns          +1.5 uA
   A                 tt      0.008 mV    0.005 mV      65°       52°         44 ns          21 ns          +6.8 uA
   A                 slow    0.006 mV    0.002 mV      65°       48°         57 ns          40 ns          +6.3 uA
   A, 10 kOhm        slow    not run     not run       not run   54°         59 ns          not run        not run
   A, 0.22 pF        slow    not run     not run       not run   48°         85 ns          not run        not run
   B                 slow    0.002 mV    0.003 mV      67°       49°         41 ns          39 ns          +6.9 uA
   C (taken)         tt      0.005 mV    0.005 mV      57°       51°         28 ns          24 ns          +6.9 uA
   C, 10 uA sink     tt      0.004 mV    0.005 mV      45°       46°         31 ns          23 ns          +1.5 uA
   ================  ======  ==========  ============  ========  ==========  =============  =============  =======

   A shorter pull-up and a larger standing sink raise the output pole far enough for a nulling
   resistor to give a margin with the switch open, and a smaller Miller capacitor then sets a
   crossover fast enough to preset. The undershoot that made buffer A slow from 1.3 V at slow
   went away with a stronger pull-down. The 10 uA sink saved 5 uA but left 45° and a gain margin
   of 13 dB, against 56° and 16 dB with 15 uA.

Fix
   The pull-up is a 10/0.15 um pfet_01v8, the standing sink carries 15 uA, the level-shift
   follower is 2/0.15 um and the pull-down 8/0.15 um, and the Miller capacitor is 0.1 pF of
   cap_mim_m3_1 (7 by 7 um) in series with 6.9 kOhm of res_high_po (1 by 20 um). The input pair
   (8/2 um), its mirror, the 20 uA tail and the 2 pF on the preset tap are unchanged. At rest the
   pull-down's gate sits at 0.36 to 0.42 V at tt, slow and fast, so it carries about 2 uA, and
   the buffer draws about 39.5 uA in all.

Results
   The deck above, with the buffer as taken:

   =========  ==========  ============  =============  ============  ========  ==========  =============  =============  =======  =======
   Corner     Kick, open  Kick, closed  PM, open       PM, closed    GM, open  GM, closed  Preset, 1.3 V  Preset, 0.5 V  Offset   Current
   =========  ==========  ============  =============  ============  ========  ==========  =============  =============  =======  =======
   tt         0.005 mV    0.005 mV      57° (119 MHz)  51° (42 MHz)  15.9 dB   28.5 dB     28 ns          24 ns          +1.4 mV  +6.9 uA
   slow       0.003 mV    0.002 mV      58° (89 MHz)   49° (32 MHz)  17.1 dB   30.8 dB     34 ns          22 ns          +3.2 mV  +6.9 uA
   ss, -40 C  0.013 mV    0.015 mV      68° (141 MHz)  70° (89 MHz)  11.8 dB   17.7 dB     49 ns          134 ns         +0.6 mV  +6.9 uA
   fast       0.004 mV    0.004 mV      55° (150 MHz)  51° (56 MHz)  15.1 dB   27.3 dB     22 ns          20 ns          +0.6 mV  +7.2 uA
   =========  ==========  ============  =============  ============  ========  ==========  =============  =============  =======  =======

   The row ss, -40 C is at 1.71 V. The kick columns give the peak-to-peak swing of preset_level
   200 to 300 ns after the kick, and a kick of the opposite sign left at most 0.016 mV. The
   offset is preset_level less preset_tap at rest. The earlier cell gave offsets of -1.1, +0.1,
   -1.5 and -2.1 mV in the same order. The preset from 0.5 V at ss, 1.71 V, -40 C is set by the
   pump's preset switch, which barely conducts near 1.12 V there: preset_level is back at its
   level within 5 ns while the 4 pF follows with a time constant of about 40 ns. The earlier cell
   took 69 and 141 ns there. Thirty mismatch samples of the operating point at tt
   (MC_MM_SWITCH=1, seeds 1 to 30) gave an offset of preset_level to preset_tap of +1.25 mV mean
   and 1.71 mV sigma, against -1.28 mV and 1.72 mV for the earlier cell.

   The window bench (``signoff sim signoff/toucan.toml window --corner C -j 1``, schematic of
   bias, window and pump) was run on the tree of commit 71c8c91 with the earlier cell and on the
   tree of commit 8d0ca3c with the new cell. Each entry gives the two figures in that order.

   =============================  ==============  ==============  ==============
   Figure                         tt              slow            fast
   =============================  ==============  ==============  ==============
   preset from 1.7 V (ns)         45.9, 24.6      63.0, 31.4      42.5, 18.1
   preset from 0 V (ns)           49.8, 37.4      46.5, 22.8      42.5, 38.8
   preset level over replica (V)  0.5988, 0.6014  0.5819, 0.5849  0.6258, 0.6283
   preset margin (mV)             89.2, 86.5      86.2, 83.2      92.8, 90.3
   power (uW)                     127.6, 130.0    113.5, 119.8    143.6, 143.0
   =============================  ==============  ==============  ==============

   The trip points and hysteresis moved by under 0.3 mV. The window bench has no row in the
   limits, so these figures are compared and not judged. Its power is averaged over the high
   sweep, in which the old buffer oscillated.

   The pump transfer bench (``signoff sim benches/pumptransfer.toml pumptransfer --corner C -j
   1``, the commands of ``make pump-transfer`` run one corner at a time) was run on the same two
   trees. Its PFD, pump and window cell are schematic and the line is the extracted layout. In
   both trees the pump is the uncompensated one, whose own amplifiers ring after a kick (Pump
   amplifiers rang after a kick), so the spread between repeated cycles still carries that
   ringing. Each entry gives the earlier cell and then the new one.

   ===========================  ============  =============  =============
   Figure                       tt            slow           fast
   ===========================  ============  =============  =============
   repeat spread (fC)           4.27, 3.07    5.67, 0.42     8.80, 9.04
   slope within ±10 ps (fC/ps)  0.049, 0.039  0.056, 0.038   0.047, 0.066
   slope at +50 ps (fC/ps)      0.066, 0.066  -0.162, 0.032  -0.051, 0.024
   slope at -50 ps (fC/ps)      0.069, 0.012  0.214, 0.033   0.019, -0.016
   history, largest (fC)        -1.44, +2.79  +7.25, +0.33   -4.14, -1.92
   control capacitance (pF)     4.49, 4.49    4.75, 4.75     4.11, 4.22
   ===========================  ============  =============  =============

   The spread fell to 0.42 fC at slow and by about a quarter at tt, and did not change at fast,
   where the pump's own amplifiers set it. With the buffer switched off and the
   pump compensated, a diagnostic copy had given 0.002 to 0.010 fC (PFD and pump transfer,
   Results).

Not run
   The loop, ripple and modes benches were not run with the new buffer, so its effect on the
   loop's phase-error residual is not measured. The pump transfer bench was not run with the
   compensated pump and the new buffer together. The deck of the cell alone was run at ss, 1.71 V
   and -40 C as well as at the three corners, and the window bench only at the three corners.
   The mismatch samples were taken at tt only, and the window mismatch bench was not run.
