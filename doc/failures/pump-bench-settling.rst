Pump bench spent its run slewing from the window's preset
=========================================================

The closed-loop pump bench took 250 to 340 CPU seconds a run, and at tt its second mismatch sample
ended with its phase error still drifting by 2.95 ps across the 40 measured cycles, just inside
the 3 ps the post script allows. The offset it printed, -2.77 ps, was 1.2 ps from the -1.55 ps that
the same sample settles to.

Cause
   The bench preset control to the window's preset level, which sits near the short-delay end of
   the window (1.13 V at tt against a settled control of 1.02 V), and chose the band in three
   transients before the closed run. The loop then spent about 100 of its 150 cycles slewing to
   lock, and its time constant near lock is about 20 cycles, so a sample whose settled control lay
   a few millivolts away had not finished when the window was measured.

Fix
   The bench presets control to the settled control of the nominal loop at the corner, in the band
   that the band choice gives there, both written in the deck for tt, slow and fast, and runs 100
   cycles after the release. The same sample then settles within 0.05 ps of its 110-cycle figure,
   and a run took 176 CPU seconds at tt against 251 before. The corner table of band and control is
   in benches/pump.sp.
