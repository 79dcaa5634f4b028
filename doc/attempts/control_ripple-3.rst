control ripple, attempt 3
=========================

Change
   The loop capacitor split across the 1 kOhm res_high_po of attempt 1 at the same total: the
   pump's MIM cut from 35 by 35 um to 22 by 22 um (about 1 pF) and a 27 by 27 um MIM (about
   1.5 pF) added on the line's side beside the starver gates, with the divider's clock buffer in
   place. The bandwidth is unchanged to first order, since C is the same.

Run
   A 320 ns cut of the tt loop deck (``ngspice -b``, extracted line, other blocks schematic). A
   further cut with 2.5 pF on the line's side and the pump's 2.5 pF kept (6.5 pF in all) gave
   1.27 mV on control and -8.98 ps between the halves of the line.

Figure
   ======================================  ===========  ===========
   tt cut, 200 to 318 ns                   before       split
   ======================================  ===========  ===========
   control ripple, last 10 ns              8.63 mV      2.75 mV
   (tap 8 - tap 4) - (tap 4 - tap 0)       -9.42 ps     -13.08 ps
   phase error residual, rms               1.32 ps      1.00 ps
   ======================================  ===========  ===========

Reading
   Control meets the target, but the line's own node now holds 3 pF instead of 4 pF, so the
   ripple that sets the line's delays is larger and the two halves of the line move 3.7 ps
   further apart. The ripple that matters is the one on the starver gates, and only more
   capacitance there, or less gate-drain charge from the starvers, lowers it. The change was not
   taken. The starvers' charge belongs to the line's next sizing, where the gate-drain overlap of
   the starvers and the capacitance on their gates are chosen together with the gain.
