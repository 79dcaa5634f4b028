Duty buffer: sense switch offset
================================

At 200 MHz and typical the spine settled at 50.7% duty, with the average of the spine 10 mV above
half the supply, more than the integrator's estimated systematic offset of about 1 mV.

The sense switch passes a high level through its PMOS alone and a low level through its NMOS alone.
With both at W = 4 um their on-resistances were estimated to differ by roughly 1% of the 100 kohm
filter, and the average moves by D(1 - D)·VDD times that fraction, about 5 mV.

The PMOS of both sense switches is now three times the NMOS (W = 12 um against 4 um).
This moved the duty at 200 MHz from 50.71% to 50.59%. The spine average still sits about 8 mV above
half the supply, so most of the offset has another cause, which is not yet found.
