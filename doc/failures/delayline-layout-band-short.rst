Drawn delay line too slow in band 0 at the slow corner
======================================================

The first drawn line passed DRC and LVS, but on the line testbench at slow with the extracted line
(capacitance only) band 0's shortest delay was 5.65 ns against the specification's 4.1667 ns, where
the schematic gave 3.94 ns. Band 0's longest delay went from 10.13 to 16.81 ns, and band 1's long
end did not settle. The restoring inverter was then 4/0.75 and 8/0.75, the plain inverter 1/0.15
and 2/0.15, and the PMOS of each inverter sat up to 5 um to the side of its NMOS.

Cause
   Extraction put 17.0 fF of wiring on each ramp, 7.9 fF on each square and 7.0 fF on each edge.
   Scratch runs of a single edge through the extracted line at slow, band 0, 0.66 V over the
   replica, gave 5.60 ns with the wiring and 3.88 ns with every wiring capacitor removed, so the
   devices agreed with the schematic and the wiring caused the whole loss. Removing the wiring of
   one kind of node at a time gave back 0.86 ns (square), 0.77 ns (ramp) and 0.65 ns (edge). The
   restoring inverter at L = 0.75 was both the largest gate load on the ramp and too weak for the
   square wiring. In the same scratch runs, starvers 1.5 and 2 times wider with the old restoring
   inverter gave 4.94 and 4.42 ns, so the starvers alone could not recover band 0.

Fix
   Each inverter's PMOS is drawn over its NMOS, with one riser for the shared gate and one for
   the shared drain, which shortens the square track from 8.5 to 4 um. The restoring inverter has
   L = 0.5 at the same widths, and the plain inverter, with the gate's output inverter that stands
   in for it ahead of stage 0, is 1.5/0.15 and 3/0.15. The scratch single-edge run gave 4.03 ns
   with the first two changes and 3.87 ns with all three. Each stage now carries 16.1 fF on the
   ramp, 6.6 fF on the square and 6.2 fF on the edge, and the line has 1121 fF of wiring in all.

   The restoring inverter's gate area falls from 3 and 6 um² to 2 and 4 um², so the mismatch
   of its threshold grows by about 1.22 times. The taps testbench under mismatch was not run with
   the drawn line.

The line testbench on the extracted line (signoff sim signoff/delayline.toml line, each corner
alone) gives the figures below. At tt the testbench refused band 1's long end, whose delay
scattered by 1.5% from pulse to pulse (12.28 to 12.46 ns), which comes from the testbench's time
step, not from the line (see Delay line testbench step). The tt figures are from a copy of the
testbench whose maximum step is bounded at 50 ps, run outside the project. The models
configuration (signoff sim signoff/toucan.toml line) gives the same figures at slow.

======  ============  ============  ============  ============  ============  ============  =======
Corner  band 0 (ns)                 band 1 (ns)                 band 2 (ns)                 overlap
------  --------------------------  --------------------------  --------------------------  -------
\       short         long          short         long          short         long
======  ============  ============  ============  ============  ============  ============  =======
tt      2.940         7.395         4.136         12.39         4.808         15.03         26.96%
slow    3.908         11.85         5.785         21.19         6.867         26.25         27.15%
fast    2.187         4.807         2.935         7.565         3.327         8.969         27.61%
======  ============  ============  ============  ============  ============  ============  =======

The schematic with the same sizes and no wire loads (signoff sim signoff/toucan.toml line
--schematic) gives band 0's shortest delay as 2.039, 2.725 and 1.515 ns at tt, slow and fast,
band 2's longest as 10.98, 19.46 and 6.631 ns, and overlaps of 11.7, 12.0 and 11.8%, so the
extracted line runs at 0.69 to 0.70 of the schematic's speed at band 0's short end. The slow
schematic figures are from the testbench copy with the bounded step, because the stock testbench
refused band 2's long end there (19.11 to 19.36 ns). The wiring adds about the same capacitance to
every band, which brings the bands of the drawn line closer together than those of the bare
schematic. On the taps testbench at tt without mismatch (signoff sim signoff/toucan.toml taps
--samples 0) the alternation of the doubled trigger is 2.37 ps with the extracted line and
6.65 ps with the schematic.

Not run
-------

The pump, duty, loop and model testbenches were not run with the drawn line, the taps testbench
ran only at tt without mismatch, and the line testbench did not run at the crossed corners.
