Delay line pulse shrink
=======================

The delay line of plain starved inverters, and the version after it with a
restoring inverter behind every starved inverter, both lost pulses on the line
testbench. The first one swallowed pulses at 200 MHz before its delay reached
5 ns in band 1. The second one, whose stages did not invert, passed at typical
and slow with the PMOS starvers at 0.625 of the NMOS current and at typical and
fast with 0.55, but no single ratio held all three corners.

Cause
-----

The restoring inverter switches near 0.7 V because the NMOS is stronger than
the PMOS, so the ramp down to its threshold took about 1.5 times as long as
the ramp up. With non-inverting stages every edge of a given polarity saw the
same ramp in all nine stages, so the difference added up along the line and
one clock phase shrank by nine times the stage imbalance. At the low-overdrive
end of the window that phase vanished and pulses were lost. Which phase
vanished depended on the corner, so the current ratio could not fix it.

Fix
---

Every stage inverts again. A stage is the starved inverter with its ramp and
band capacitors, the restoring inverter, and a plain inverter that drives the
next stage, so every stage still sees a sharp input. A ramp down and a ramp up
alternate along the line, so the imbalance cancels in stage pairs, and taps 0,
4 and 8 keep the polarity of the input while the odd taps are inverted copies.
Every tap is buffered from the restoring inverter output by the same two
inverters. The PMOS starvers keep 0.625 of the NMOS current, and the restoring
inverter keeps a P/N width ratio of 2. A threshold nearer VDD/2 would need a
wider PMOS and more gate on the ramp, and with inverting stages the rise and
fall difference no longer accumulates.

The final sizes are NMOS starver W = 17, L = 1.2, PMOS starver W = 34, L = 1.5,
restoring inverter NMOS 4/0.75 and PMOS 8/0.75, plain inverter 1/0.15 and
2/0.15, fixed MIM 1.85 x 1.85, band 1 MIM 4.55 x 4.55 and band 2 MIM
3.5 x 3.5. The PMOS bias replica is half an NMOS starver with a 20 x 20 MIM to
vdd. With a full 30 x 30 MIM and a quarter replica the band 1 delay at slow was
still drifting by 1.3% over the last four pulses of the run.

The line testbench with a continuous clock at a period equal to the delay
gives the following on the schematic, with no lost pulse at any point.

======  ==========  ==========  ==========  ==========  ==========  ==========  =======
Corner  band 0 (ns)             band 1 (ns)             band 2 (ns)             overlap
------  ----------------------  ----------------------  ----------------------  -------
\       short       long        short       long        short       long
======  ==========  ==========  ==========  ==========  ==========  ==========  =======
tt      2.917       6.299       4.077       10.63       4.761       13.05       21.9%
slow    3.925       9.025       5.674       16.19       6.719       20.37       20.4%
fast    2.167       4.608       2.903       7.356       3.322       8.899       25.3%
======  ==========  ==========  ==========  ==========  ==========  ==========  =======

At typical, band 1 holds 5.0 ns at 200 MHz with control at 0.995 V, 0.46 V
above the 0.533 V replica, and Kdl there is about -8 to -11 ns/V. Scratch runs
with a continuous clock at 6.25 ns in band 1 (control 0.917 V, delay 6.19 ns)
and at 4.167 ns in band 0 (control 0.895 V, delay 4.19 ns) kept every pulse.
The line draws 1.27 mW at 200 MHz at the 5 ns point, and the control node sees
1.67 pF of starver gate in an AC run at that operating point.

The line testbench also no longer stops with an error when a searching run
loses a pulse. It keeps the last period, marks the written run, and the post
script refuses the point with a message naming the lost pulse.

Not run
-------

The loop, pump, duty and modes testbenches were not run with this line, and
neither were the line at the crossed corners or the supply sensitivity.
