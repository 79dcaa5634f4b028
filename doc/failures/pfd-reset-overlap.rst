PFD reset overlap too long
==========================

The first PFD had four long, narrow inverters (L = 0.5 um) between the NAND of
up and down and the reset gate. Up and down then stayed high together for
0.9 ns at typical, and 0.29 ns with minimum-length inverters, against about
150 ps wanted.

The loop through the NAND of the outputs, the three-input reset NAND and the
slave NOR gates of the transistor flops already takes about 200 ps, because
the reset net drives both slaves and its own inverse. The delay inverters were
removed and the reset NAND was doubled in size, which gave 176 ps of overlap
at typical. The later reset_b delay (see the note on the master reset race) adds
load to the reset net, and the overlap is now 182 to 185 ps at typical.
