loop dither, attempt 1
======================

The design target is a phase-error dither under ±2 ps at every corner in lock.

Change
   The divider gets a clock buffer of its own (spice/divider.spice), so ref_clock sees the same
   load in either state of the divider's first toggle.

Run
   Cuts of the tt loop deck with ``ngspice -b`` (doc/failures/loop-period-two-dither.rst), then
   ``signoff sim signoff/toucan.toml loop`` at tt, slow and fast, with the 1 kOhm filter of
   control ripple attempt 1 also in place.

Figure
   Alternating term B over the 99 held cycles: +2.26, +2.64, +2.09 ps before and +0.01, -0.03,
   -0.11 ps after (tt, slow, fast). The residual is 2.19, 0.85 and 2.85 ps rms, with the largest
   deviation 5.0, 2.1 and 6.4 ps.

Reading
   The period-2 part is gone. The residual at tt and fast peaks at 0.38 and 0.475 of the
   reference rate and is not of period 2. The change was kept.
