Delay line followed the reference period
========================================

The line sized for gain and supply (12 and 24 um starvers, 5 and 10 um switches, the restoring
gate at l 0.15 and no band 0 capacitor) stopped the loop bench at tt and slow without figures.
The step fits refused the responses, because after a 1% period step the error fell from -47.7 ps
to -5.6 ps in one cycle and then hardly moved, which is no geometric decay with a ratio above
0.3 a cycle.

Cause
-----

The line itself followed the period. With control held by a source, the schematic line at slow
in band 1 (0.7811 V) went from 4736.5 to 4771.3 ps when the reference period stepped from 5000
to 5050 ps, so 0.70 ps for every ps of period. In band 2 (0.9388 V) it moved by 13.1 ps. With the
pump held and control floating on its capacitor in the loop deck the line moved by 46.8 ps, so
the pump and window played no part.

The stage's ramp node had lost most of its own capacitance, while the switches and starvers that
meet it had grown. At slow the ramp jumped from 0 to 0.61 V when the pmos switch closed, by charge
sharing with the node between switch and starver, and the rest of the rising ramp ran at about
0.5 V/ns on 0.625 of the nmos current. The rising ramp was still at 1.60 V, short of the 1.71 V
rail, when the next edge arrived, so the falling ramp that followed started from a level set by
the time the stage had been given. A longer period let every ramp reach a little higher, and the
eight stages added the difference up.

Runs on the schematic line with control from a source (scratch decks of the line, clockin and
tap loads, ``ngspice -b``), delay change for the 1% period step:

=================================================  ===============  ===============
Variant at slow, band 1                            line delay       change
=================================================  ===============  ===============
as sized                                           4736.5 ps        +34.8 ps
band 2 plate held to the ramp by 1 Ohm             4532.9 ps        +25.8 ps
ramp finishers of 0.42 um                          5232.5 ps        +18.0 ps
0.42 um finishers, pbias from a source             5262.3 ps        +15.8 ps
1.5 um finishers, output-gated device at the ramp   6216.2 ps        +5.7 ps
the same at 0.83 V                                 4671.8 ps        +6.4 ps
1.5 um finishers, input-gated device at the ramp   5457.8 ps        +8.9 ps
the same at 0.83 V                                 4138.1 ps        +0.8 ps
=================================================  ===============  ===============

At tt in band 2 at 0.8866 V the change was +11.9 ps as sized and +3.5 ps with 1.5 um finishers
gated from the output at the ramp. In band 2 at slow at 0.9388 V it was +13.1 ps as sized and
+4.4 ps with the finishers as built.

Fix
---

Each stage has a ramp finisher on either side, a series pair from the ramp to the rail. The device
at the ramp is gated by the stage input, like the switch on its side, and the device at the rail
by the restoring gate's output, so the pair conducts only once the ramp has crossed the threshold
and turns off with the input before the opposite switch turns on. Once the stage has switched the
ramp is taken to the rail in a few hundred picoseconds, and the next edge starts from the rail
whatever the period. While the ramp runs, the pair on its own side adds its middle node, which
sits at that side's rail, as the switch's own node does. The other order, with the restoring
gate's output at the ramp, hung the opposite pair's middle node, at the other rail, on the ramp
while it ran, and made the line at slow in band 1 at 0.7811 V 6216 ps long against 5458 ps.
The finishers take no static current and add 3 um of gate to the stage input and to the
restoring gate's output.

In the shortened loop deck (the loop bench's deck from preset, 60 cycles before the period step,
output blocks stubbed, schematic line, finishers gated from the output at the ramp) at slow in
band 1 the error after the period step went
-47.4, -38.2, -36.8, -34.3, -29.6 and -25.8 ps, a decay of about 0.88 a cycle, against -47.7,
-5.6 and -3.2 ps before.
