Delay line supply sensitivity
=============================

The first cut of the delay line misses the supply sensitivity target of
0.3 %/%. In band 1 at typical, locked at 200 MHz (overdrive 0.438 V above the
replica, 4.68 ns of delay), a 1% step on vdd shortened the tap 0 to tap 8
delay by 0.70% within one cycle and by 0.79% once settled, so the sensitivity
is about -0.7 to -0.8 %/%. The pbias node is decoupled to vdd by 1.8 pF of
MIM, so the PMOS starver gate follows the step.

The cause is not yet isolated. Output conductance of the PMOS starver was
ruled out: a run with the starver at W = 25, L = 2 (the same 50 um2 of gate)
gave -0.92 %/%, which is worse than the W = 50, L = 1 device.

No fix is in place. The next steps are to separate the share of the starved
stages from that of the tap buffers and the standby gate, and then to try a
cascoded starver on the side that dominates.

These figures belong to the first cut. The line was since rebuilt with restored inverting stages
and a different pbias decoupling. Drawn and extracted, in band 0 at typical at its locked control
(0.874 V), it gives -0.40 %/% for 20 mV of ripple at 20 MHz (ripple bench, line deck), which
meets the 0.5 %/% that the jitter budget allows but not its 0.3 %/% target.
