Check decided on the settling loop
==================================

In the logic bench around the model at its nominal tt parameters, with a 240 MHz reference of
40% duty, every attempt in band 0 went from track to check with control at 0.859 V, still settling
towards 0.815 V and the line about 10% short of a period. The check read 1110 on taps 1, 3, 5
and 7 four times in a row and restarted in the same band. The fourth restart failed the search.
The same reference locked at 45 to 60% duty. At 40% duty 160 to 200 MHz locked, and 220 and
230 MHz failed in the same way.

Cause
   At 40% duty tap 5 is only T/40 from its edge at lock, so it reads correctly only once the line
   is within about 4% of a period. The first two synchronised samples of check were taken in
   track, two clocks before the check began, and the loop needed about two more clocks to come
   within that margin. A settling loop moves slowly, so four agreeing samples did not reject the
   transient, and each restart repeated the same approach from the same preset level.

Fix
   The check skips its first two samples, which are still in the synchroniser, as track already
   ignores the window flags for its first two clocks. The 32-clock timeout still counts from the
   start of check. With it the case locks at 624 ns from reset release, against 574 ns at 50% duty,
   and the lock_range case (160 to 240 MHz in 20 MHz steps at 40, 50 and 60% duty) locks at every
   point. Without the skip the same case fails at 220 and 240 MHz with 40% duty.
   The margin is about two clocks in the nominal model. The model has not been run at the slow
   corner, where the loop is slower, and this case should be run there once the fitted parameters
   exist.
