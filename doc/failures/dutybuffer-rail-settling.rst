Duty buffer: no time to settle from a rail
==========================================

The duty integrator had no reset value, and every bench started it at its 200 MHz settling
point. The logic raises run 64 logic clocks after duty_enable, which is 1.07 us at 240 MHz and
1.6 us at 160 MHz. In the first run of the duty settling bench (dutysettle) at the typical
corner, without a preset (schematic, sense on the monostable's own output, spine duty over each
8 reference periods, 40 ps maximum step), the loop started with the integrator at ground and a
240 MHz reference was still at 52.31% over the last 8 periods before run, outside 48.5 to
51.5%. Started at the supply with 160 MHz it stayed inside from 1412 ns of the 1600 ns. The slow
and fast corners were not run without a preset.

Cause
   At ground the ramp source is off and the clock stays high, and at the supply the pulses are
   at their shortest, so in both cases the OTA slews the 3 pF integrator at its tail current,
   about 0.7 V/us, over 0.9 to 1.0 V. The settling points themselves lie between 0.88 and
   1.08 V from 160 to 240 MHz over the corners, so a start at a rail costs about 1.3 us.

Fix
   The duty buffer has a preset input, driven only in the reset state while duty_enable is low.
   A diode copy of the ramp source (W = 2 um, L = 0.5 um) fed through 11 kohm of res_high_po,
   powered only while preset is high, drives the integrator through a transmission gate to
   0.96 to 1.0 V over the corners. The integrator still holds whenever the buffer is disabled
   and preset is low, in bypass, in standby and while the reference is lost.

   The duty settling bench now runs twice, once with the integrator at the supply and once at
   ground, each time with preset high for the 200 ns of reset at 240 MHz, the shortest reset,
   while the line is gated. The two rails end reset within 0.6 mV of each other. The supply run
   then settles at 160 MHz. The ground run settles at 240 MHz, holds, settles at 160 MHz from the
   240 MHz value, holds and settles at 240 MHz from the 160 MHz value. Settling times count from
   duty_enable to the end of the first window of 8 reference periods from which the spine duty
   stays within 48.5 to 51.5% until run, which comes 1067 ns after duty_enable at 240 MHz and
   1600 ns after it at 160 MHz (schematic, 40 ps maximum step, sense on the monostable's own
   output).

   ======  ==========  ===============  ===============  ==========  ==========  ==========================
   Corner  Preset (V)  Preset, 160 MHz  Preset, 240 MHz  240 to 160  160 to 240  Duty at run (%)
   ======  ==========  ===============  ===============  ==========  ==========  ==========================
   tt      0.983       270 ns           167 ns           281 ns      198 ns      50.87, 50.65, 50.81, 50.80
   slow    0.963       249 ns           361 ns           310 ns      355 ns      50.46, 50.38, 50.49, 50.41
   fast    0.997       348 ns           173 ns           281 ns      254 ns      50.94, 51.19, 50.98, 50.78
   ======  ==========  ===============  ===============  ==========  ==========  ==========================

   The bench takes 604, 537 and 753 s of CPU at tt, slow and fast, most of it in the 4.2 us of
   the ground run with the line, the doubler and the spine at a 40 ps maximum step.
