Tap flop aperture of 106 ps with a TSPC flop
============================================

The first tap flop was a true single-phase clock flop (a pmos-stacked input stage, a precharged
stage and a clocked output stage with a keeper). On the tapsample bench at typical
(`signoff sim signoff/toucan.toml tapsample --corner tt`, schematic) rising data on tap 1 was still
caught 34 ps after the clock crossed half the supply, while falling data had to arrive 72 ps
before it. The aperture was about 106 ps against the 30 ps of the architecture's budget.

Cause
   A falling d must raise the first stage through two series pmos before the precharged stage
   evaluates, while a rising d only has to pull that node down through one nmos. The two data
   edges were therefore caught at instants about 100 ps apart, and the sample clock, which rises
   in about 100 ps with eight flops on the tap buffer, widened the gap further.

Fix
   The flop is now a sense-amplifier flop. A strongarm stage compares d with its complement on the
   rising clock, and a latch holds the result through the low phase. Both data edges are decided
   by the same regenerative stage, and its clock load is three gates instead of four.
