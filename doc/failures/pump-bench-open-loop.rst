Pump offset bench without a zero crossing
=========================================

The first pump bench held control with a source and swept the reference period around the
period at which tap 8 met the next tap 0 edge, then read the phase error at zero average pump
current from a line through four runs. Under mismatch, 8 of 10 samples gave no figure, because
the runs never lay on both sides of zero error.

Cause
   The line delay follows the period at a fixed control, since every stage ramp starts from the
   state the previous edge left. Each change of period moved the lock period with it, so the
   runs stayed on one side of zero current.

Fix
   The bench now closes the loop over the delay line, PFD and pump, without the duty path, in
   band 2 at 200 MHz. Control is preset for 30 ns through the pump's preset switch to 0.58 V of
   overdrive above a replica starver, near the lock point at tt, and then the PFD and pump are
   released. The mean phase error of tap 8 against tap 0 is taken over the last 40 of 100
   cycles. A run whose error still drifts by more than 3 ps across that window gives no figure.
   Every one of the 10 mismatch samples at tt then settled, with a drift under 1.2 ps.
