Loop bandwidth read high at tt with the line sized for gain
==========================================================

With the line sized for gain (doc/attempts/bandwidth_low-2.rst) the loop bench read 9.64 MHz at
tt, over the 8 MHz limit of row bandwidth, while the model puts the same lock point at 4.57 MHz.
Slow read 3.78 MHz against the model's 3.57 MHz and fast 7.51 MHz. The fault is open.

What the runs show
------------------

``signoff run signoff/toucan.toml`` on commit 2168ea9 (extracted line, band 0 at tt and slow,
band 1 at fast), phase error at each tap 0 edge read from the kept loop waveforms:

====================================  ==============================================================
Run                                   error, ps
====================================  ==============================================================
tt, held cycles before the step       3.4, 7.2, 7.1, 3.6, 8.8, 4.9, 5.8, 8.9, 3.5, 8.2
tt, after the 1% period step          -39.1, -34.9, -33.2, -9.1, -11.1, -7.6, 7.9, -3.4, 8.3
slow, after the 1% period step        -47.4, -36.2, -30.6, -26.9, -29.0, -26.0, -23.9, -18.9, -17.3
====================================  ==============================================================

At slow the error decays smoothly at about 0.89 a cycle. At tt it holds for three cycles, falls by
24 ps in one, and is then lost in a cycle-to-cycle spread of about 7 ps. The shortened loop deck
of the schematic line (doc/failures/delayline-period-memory.rst) showed the same steps at tt.

Cause
-----

A 35 ps error asks the pump for about 0.7 fC a cycle at tt (19.6 uA from 0.31 V over 15.75 kOhm).
The pump transfer bench measured a spread of 3.07 fC between repeated cycles at one error at tt
and 0.42 fC at slow, before the line was resized, from the ringing of the pump's two amplifiers (row loop_fixed_point,
doc/failures/pump-amplifier-ringing.rst). Where the spread exceeds the charge a cycle asks for,
the charge arrives in bursts, and the exponential fit reads their decay rather than the loop's
gain. The line sized for gain moves further for a given charge than the first drawn line, so the
same spread that gave 2.64 ps rms over the held cycles before now moves the held error by about
7 ps from cycle to cycle and the step response by up to 24 ps in one cycle.

What would mend it
------------------

A pump whose transfer repeats within a small part of 0.7 fC at tt and fast, or a pump current
raised with the loop capacitance in proportion, which keeps the bandwidth and lowers the spread
against the charge asked for. Neither was made.
