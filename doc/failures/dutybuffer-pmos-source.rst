Duty buffer: ramp source without headroom
=========================================

The first monostable reset its ramp to ground on each trigger and charged it with a PMOS source whose
gate was the integrator node. In a scratch transient with the integrator at 0.9 V the ramp stayed at
ground and the clock stayed high.

The pfet_01v8 threshold at L = 0.5 um is close to 1.0 V at typical, so a W = 8 um source gave 0.6 uA
at 0.9 V of gate instead of the 40 to 100 uA the pulse width needs. The gate would have had to sit
between 0.4 and 0.6 V, at the bottom of the integrator's output range.

The ramp is now precharged high by each trigger and discharged by an NMOS source (W = 3 um,
L = 0.5 um), which carries 40 to 100 uA for 0.9 to 1.05 V of gate, in the middle of the output range.
The integrator inputs were swapped to keep the loop negative.
