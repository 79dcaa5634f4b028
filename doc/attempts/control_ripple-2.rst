control ripple, attempt 2
=========================

Change
   A second MIM capacitor of 50 by 50 um (about 5 pF) on control, beside the pump's 2.5 pF, with
   the divider's clock buffer in place and nothing else changed. The pump current was left as it
   is, so the bandwidth falls by about the ratio of the capacitances; the trial reads the ripple
   only.

Run
   A 320 ns cut of the tt loop deck (``ngspice -b``, extracted line, other blocks schematic).

Figure
   ======================================  ===========  ============
   tt cut, 200 to 318 ns                   before       with 5 pF
   ======================================  ===========  ============
   control ripple, last 10 ns              8.63 mV      3.98 mV
   (tap 8 - tap 4) - (tap 4 - tap 0)       -9.42 ps     -1.11 ps
   phase error residual, rms               1.32 ps      0.72 ps
   ======================================  ===========  ============

Reading
   The ripple falls with the total capacitance on the starver gates, and the half-line
   difference with it, so most of the line's systematic alternation at tt is this ripple. Under
   3 mV takes about 12 pF in all, three times today's, and the same bandwidth then takes a third
   of the 16 kOhm and three times the pump current. The change was not taken, because the
   bandwidth rows rest on R and C and the line is sized again for its gain next.
