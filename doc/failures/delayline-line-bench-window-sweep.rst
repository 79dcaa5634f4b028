Delay line testbench window sweep
=================================

At slow and cold (ss, 1.71 V, -40 C, high resistors and capacitors) the line testbench stopped
with no figure. Its second window sweep ended before the high comparator tripped, so the
measure of high_trip failed and the high window limit was never set.

Cause
   The testbench takes the usable window from the window cell itself, by sweeping control at 20
   mV/us over the replica with the clock stopped. The sweep for the high trip ran from 0.79 V down
   to 0.61 V. At slow and cold the replica sits higher (0.604 V against 0.533 V at tt), and the
   thresholds, each a fixed share of vdd less the replica voltage above the replica, sit lower over
   it. A widened run of the window bench placed the high trip at 0.609 V there (signoff/pending,
   crossing_window_slow_cold), at the very end of the old sweep, and the line testbench's own sweep
   places it at 0.597 V, beyond it.

Fix
   The high sweep runs from 0.79 V down to 0.55 V at the same 20 mV/us. Its top is unchanged, so
   the high comparator still starts above its rising trip at each of the four corners. Both sweeps
   now stop at the first time point after their comparator output has fallen below 0.5 V, so the
   longer sweep costs nothing where the trip comes early.

Results
   `signoff sim signoff/delayline.toml line --corner slow_cold -j 1` on the extracted line put the
   low window limit at 0.2309 V and the high limit at 0.5902 V, and every band row was met there.

   ======================= ========== ========== ======
   Row                     Figure     Limit      Status
   ======================= ========== ========== ======
   band_cover_short        3.768 ns   4.1667 max met
   band_cover_long         19.40 ns   6.25 min   met
   band_overlap            22.12 %    10 min     met
   ======================= ========== ========== ======
