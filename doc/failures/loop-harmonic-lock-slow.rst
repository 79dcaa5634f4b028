Two-period lock at the slow corner
==================================

At the slow corner the loop bench, run in band 1 with the preset 0.6 V above the replica starver,
held its phase error near 8 ps for 165 cycles, but the spine ran at the reference rate instead of
twice it. Control settled near 0.81 V, about 0.34 V above the replica, where band 1 is close to
10 ns long at that corner.

Cause
   At the slow corner band 1 is longer than one period at every point of the window (5.67 ns at
   its short end on the line bench), so the preset left the line longer than a period. The line
   runs while the detector waits, and the detector is released just after a tap-0 edge, so the
   first tap-8 edge it sees was launched by the previous tap-0 edge. It read the line as fast and
   lengthened it to two periods, where tap 4 falls on tap 0 and the doubler merges its two pulse
   trains into one. This is the re-entry case R1 of the design review, met here at start-up.

Fix
   The band is the one that holds one period inside the window at the corner (band 0 at the slow
   corner), which the band search of the control logic will choose. The loop bench now also
   refuses a lock whose tap 4 does not lag tap 0 by about half a period, and a spine that is not
   doubled, so a two-period lock cannot pass as held cycles. The lasting fix, gating the line
   empty through preset and arming the detector first, belongs to the control logic.
