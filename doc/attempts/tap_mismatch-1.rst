tap_mismatch, attempt 1
=======================

Change
   First cut of the delay line: a plain chain of current-starved inverters, NMOS starvers 8/2.5,
   PMOS starvers 50/1, inner inverters n 2/0.3 and p 4/0.3, a fixed 2.4 um MIM and two switched
   MIMs on every stage node, and tap buffers of two inverters whose first is n 0.5/0.15 and
   p 1/0.15.

Run
   ``signoff sim signoff/toucan.toml taps --corner tt --samples 10`` on the schematic, band 2,
   control searched so that tap 0 to tap 8 is one 200 MHz period.

Figure
   Alternation of the combined trigger 8.1 to 87.0 ps over the 10 samples (limit 20 ps on every
   sample). The taps alone gave 6.4 to 72.8 ps in the same runs.

Reading
   The stage nodes ramp over about 2.5 ns, so every millivolt of threshold offset in the small
   tap-buffer inverters becomes more than a picosecond at the taps.
