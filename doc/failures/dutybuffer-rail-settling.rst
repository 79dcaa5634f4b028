Duty buffer: no time to settle from a rail
==========================================

The duty integrator had no reset value, and every bench started it at its 200 MHz settling
point. The logic raises run 64 logic clocks after duty_enable, which is 1.07 us at 240 MHz and
1.6 us at 160 MHz. In a first duty settling run at the typical corner (schematic, sense on the
monostable's own output, spine duty over each 8 reference periods, 40 ps maximum step), the
loop started with the integrator at ground and a 240 MHz reference was still at 52.31% over the
last 8 periods before run, outside 48.5 to 51.5%. Started at the supply with 160 MHz it stayed
inside from 1412 ns of the 1600 ns. The slow corner was not run without a preset.

Cause
   At ground the ramp source is off and the clock stays high, and at the supply the pulses are
   at their shortest, so in both cases the OTA slews the 3 pF integrator at its tail current,
   about 0.7 V/us, over 0.9 to 1.0 V. The settling points themselves lie between 0.88 and
   1.08 V from 160 to 240 MHz over the corners, so a start at a rail costs about 1.3 us.

Fix
   The duty buffer has a preset input, driven only in the reset state while duty_enable is low.
   A diode copy of the ramp source (W = 2 um, L = 0.5 um) fed through 11 kohm of res_high_po,
   powered only while preset is high, drives the integrator through a transmission gate to
   about 0.97 to 1.0 V. The integrator still holds whenever the buffer is disabled and preset is
   low, in bypass, in standby and while the reference is lost.
