Runt on a change between times one and times two
================================================

In the logic bench around the model, mode_changes case at 200 MHz, the change from times one to
times two while locked gave the spine a low phase of 0.23 ns and then one of 0.97 ns, against 45%
of the 2.5 ns doubled period (1.125 ns).

Cause
   The logic changed double with run high, so the duty buffer switched while its clock was on the
   spine. The model's duty buffer moves the timing capacitor and the tap-4 gate together at the end
   of a pulse. The last times-one pulse ends half a period after its tap-8 trigger, which is where
   the next tap-4 pulse arrives, so the first doubled pulse followed almost at once.

Fix
   A change between times one and times two in locked now drops run and sense_spine first,
   changes double one clock later, and runs the 64 settling clocks again before run rises, as on
   entering locked. The checker fails any change of double while the line's clock is on the spine
   or was at the previous clock. The spine is held low for about 1.3 us at 200 MHz during the
   change. Whether the transistor duty buffer could switch live without a runt is a question for
   the modes bench, which has not been run.
