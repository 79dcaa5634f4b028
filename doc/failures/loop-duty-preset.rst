Spine stuck high in the first closed loop
=========================================

The first transistor loop at the typical corner locked its phase, but the spine made only two
edges in 1.7 us, so no duty or alternation could be measured.

Cause
   The loop deck started the duty buffer from the operating point, where the OTA integrator sits
   near 0 V. The monostable's discharge source takes its gate from the integrator, so the ramp
   was never discharged and the clock stayed high. The integrator then needed far longer than the
   run to slew to its working point.

Fix
   The loop bench starts the duty buffer from its own preset, as the duty bench does: the
   integrator at its 200 MHz settling point (0.96 V) and both averaging nodes at half the supply.
   With it the spine toggled from the first locked cycles and the loop bench measured a duty
   cycle of 50.56% at the typical corner.
