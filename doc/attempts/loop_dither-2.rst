loop dither, attempt 2
======================

Change
   The pump's dummy-node buffer and resistor-top amplifier compensated (half the buffer's
   current, an RC Miller, a 20 by 20 um PMOS capacitor on gate_p), after the pump transfer bench
   showed both ringing at 9 to 15 ns once kicked.

Run
   The pump transfer bench at tt, slow and fast, loop-gain decks, and the pump bench at tt, then
   the clean-clone CI run of commit 6a0efba.

Figure
   Phase margin at least 71 degrees in the normal states. Scatter between repeated cycles on the
   transfer bench 1.17, 1.04 and 1.21 fC against 4.3, 5.7 and 8.8 fC before. Pump offset under
   mismatch in CI 0.31 to 38.14 ps, over the 30 ps of pump_offset.

Reading
   The pump settles, but its offset under mismatch broke a met row, and restoring the buffer's
   input pair area did not bring it back (38.17 ps). The change was taken out
   (doc/failures/pump-amplifier-ringing.rst). That CI run also ran the loop bench with it, but
   the bench refused its tt run for a 13.27 ps time step in the held cycles, and the run folders
   were removed before the slow and fast waveforms were read, so no loop figure of this pump is
   on record. The same run gave 30.4 ps on the ripple bench.
