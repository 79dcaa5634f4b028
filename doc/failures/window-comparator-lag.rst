Window comparators tripping late on a ramp
==========================================

The first window bench at tt swept control at 0.1 V/us through both thresholds. The trip points
with control rising sat 3 to 7 mV above the selected tap, and those with control falling 18 to
21 mV below it, so the hysteresis read 38 mV (low) and 31 mV (high) against the 10 mV set by the
string.

Cause
   Each comparator had a 5 uA tail, a pair of W = 8, L = 2 and a second stage twice the size of a
   load. On a ramp the first stage's output is charged by a current proportional to the input
   overdrive, and the second stage's gate-drain capacitance, multiplied by its gain, sits on that
   node. A scratch sweep of the low comparator at 0.1 and 0.05 V/us moved the trip points by 3 to
   7 mV, so most of the error was delay. The low comparator's tail also had only 0.14 V across it
   at 0.78 V of input.

Fix
   The tails carry 10 uA, the pair is W = 16, L = 1 (the same gate area and a lower gate-source
   voltage), and the second stage is a copy of a load against half the tail current, which also
   puts its trip point where the pair balances. The bench sweeps
   each threshold alone at 20 mV/us. In a scratch sweep at 20 mV/us the falling trip point of the
   low comparator landed on its tap and the rising one 3.6 mV above its tap.

Results
   The window bench at tt (schematic) now gives 13.6 mV of hysteresis on the low comparator and
   12.6 mV on the high one, against 10 mV between the taps.
