Delay line tap mismatch
=======================

The tap-mismatch row of the taps testbench (10 samples at typical, at most
20 ps of period alternation) fails with the line of inverting stages. The
testbench now searches control in band 1, which holds 5 ns near the middle
of the window at typical, and the search ended between 0.994 and 0.997 V in
every sample.

=======================================  ============  ============  ============
Line                                     sigma (ps)    range (ps)    over 20 ps
=======================================  ============  ============  ============
plain inverting chain, band 2            not recorded  6 to 73       not recorded
non-inverting stages, band 2             6.3           8.3 to 26.8   2 of 10
inverting stages, band 1 (delivered)     12.7          0.68 to 31.6  5 of 10
same with PMOS starvers W = 20, L = 2.5  12.5          2.5 to 41.4   4 of 10
=======================================  ============  ============  ============

The samples of the delivered line read 30.9, 31.6, 20.4, 22.7, 3.0, 0.9, 8.9,
31.5, 0.7 and 14.1 ps.

Cause
-----

The cause is not isolated. With non-inverting stages every rising tap came
from falling ramps, so only the NMOS starvers and the restoring thresholds on
the falling ramp timed it. With inverting stages half of the stages time each
edge with a rising ramp, so the PMOS starvers and the restoring threshold on
the slower rising side, where the ramp covers only about 0.7 V, enter the
alternation as well. Moving the PMOS starvers from W = 34, L = 1.5 to
W = 20, L = 2.5 at the same 50 um2 changed the individual samples but not the
sigma, so the PMOS starver overdrive alone does not explain it.

Fix
---

No fix is in place. The first inverting build had restoring inverters of
4/1 and 8/1 (twice the earlier 2 and 4 um2) with the earlier starvers and
fixed MIM, and its band 0 short end was 4.94 ns at typical. The restoring
inverters were then set to L = 0.75 (3 and 6 um2) together with stronger
starvers and a smaller fixed MIM. Twice the area was not tried with the final
starvers. The next steps are runs with the mismatch of one
device group at a time (starvers, restoring inverters, plain inverters, tap
buffers, edge detectors) to find the dominant term, and then to size it,
keeping band 0 at slow under 4.17 ns and the line near 1.2 mW.
