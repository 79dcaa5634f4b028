Window: the preset-level buffer oscillates once disturbed
=========================================================

The buffer that drives preset_level in the window cell oscillates at 1.2 to 1.3 V peak to peak
with a period of 13 to 17 ns once something kicks it, both unloaded and behind the pump's open
preset switch, which is its state whenever the loop is not being preset. It swings bias_n by about
±9 mV, and through bias_n the pump's dummy node by 14 to 17 mV, which puts up to ±0.9 fC a cycle
into control. On the pump transfer bench it is what remains of the scatter between repeated
cycles once the pump's own amplifiers are compensated: 1.04 to 1.21 fC with it, 0.002 to 0.010 fC
with the buffer switched off in a diagnostic copy (doc/pump_transfer.rst). In the loop it is the
likely source of the phase-error residual left at tt and fast after the divider's fix
(doc/failures/loop-period-two-dither.rst), which was not confirmed in the loop itself.

Cause
   The buffer is two stages with a class-AB output, a PMOS pull-up from the first stage and an
   NMOS pull-down through a level shift, and 50 fF of Miller capacitance. It was compensated for
   its load in preset, the loop capacitor behind the preset switch, and is not stable without it.

Trials
   A deck of the window cell alone at tt with 10 uA into bias_n and a 50 uA, 1 ns kick into
   preset_level at 100 ns (``ngspice -b``, schematic), read from 300 to 400 ns:

   ===================================================  ====================  =================
   Buffer                                               preset_level swing    preset to 1 mV
   ===================================================  ====================  =================
   as drawn                                             1.17 V, sustained      43 ns from 1.3 V
   Miller 0.3 pF                                        1.11 V, sustained      not run
   Miller 0.3 pF and 0.5 pF on the output               0.64 V, sustained      not run
   level shift sink at four times the current           1.12 V, sustained      not run
   Miller 0.3 pF in series with 4.7 kOhm                0.2 mV, settled        129 ns from 1.3 V
   ===================================================  ====================  =================

   The preset column charges 4 pF through the preset switch from 1.3 V or 0.5 V to the level
   (1.13 V). The last buffer is stable but takes 106 to 129 ns to preset, against the 4 logic
   clocks (67 ns at 240 MHz) that preset lasts, so it was not taken.

Open
   The buffer needs compensation that is stable with the switch open and still presets 4 pF
   within 4 logic clocks, or a bias that parks it outside preset. Listed in signoff/pending.
