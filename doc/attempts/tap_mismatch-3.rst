tap_mismatch, attempt 3
=======================

Change
   Every stage restores its edge: a current-starved inverter whose ramp node carries the band
   MIMs, followed by a restoring inverter (n 4/0.5, p 8/0.5) that drives the next stage and the
   tap buffer. Stages do not invert. NMOS starvers 14/1.4, PMOS starvers 28/1.8 from a quarter
   replica. This candidate was not adopted.

Run
   ``signoff sim signoff/toucan.toml taps --corner tt --samples 10`` in a private copy of the
   project with the candidate line, band 2, schematic.

Figure
   8.3, 12.9, 4.2, 20.8, 14.5, 11.7, 14.3, 10.3, 12.9 and 26.8 ps, sigma 6.3 ps, two samples over
   the 20 ps limit.

Reading
   Sharp stage inputs removed the slow-ramp term of the tap buffers, but with non-inverting stages
   the rise and fall imbalance adds over all nine stages, and at the low-overdrive end of the
   window one clock phase shrank until pulses were lost at slow or at fast, depending on the
   PMOS to NMOS current ratio. The line bench could not pass at all three corners.
