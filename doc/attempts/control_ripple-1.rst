control ripple, attempt 1
=========================

The design target is under 3 mV peak to peak on control in lock. The loop bench at tt gave 8.75 mV
before any change, of which about 8.2 mV comes from the gate-drain capacitance of the NMOS
starvers (doc/failures/loop-period-two-dither.rst).

Change
   A 1 kOhm res_high_po (w 1.41, l 3.2) between control and the starver gates of the line, in the
   top level and in the pump bench, with the divider's clock buffer in place.

Run
   A 320 ns cut of the tt loop deck (``ngspice -b``, extracted line, other blocks schematic), then
   ``signoff sim signoff/toucan.toml loop`` at tt, slow and fast with the change.

Figure
   ======================================  ===========  ============
   tt cut, 200 to 318 ns                   before       with 1 kOhm
   ======================================  ===========  ============
   control ripple, last 10 ns              8.63 mV      2.17 mV
   (tap 8 - tap 4) - (tap 4 - tap 0)       -9.42 ps     -25.54 ps
   ======================================  ===========  ============

   In the loop bench control read 2.36, 1.94 and 3.61 mV at tt, slow and fast, and the spine's
   alternation 27.4 ps at slow and 21.6 ps at fast against 18.6 and 15.7 ps in the CI run of
   commit d8e29c6.

Reading
   The kicks stay on the line's side of the resistor, where only the 1.5 pF of starver gates
   hold them, so the starvers see nearly three times the ripple and the two halves of the line
   drift apart by 16 ps. Control is clean but the line is worse. The change was taken out.
