PFD masters left set at the fast corner
=======================================

In the closed transistor loop at the fast corner (ff, 1.89 V, -40 C), released with tap 8
1.8 ns ahead of the next tap 0 edge, the first cycle pumped down. From the next cycle on, up
stayed high for nearly the whole cycle and control ran to the rail.

Cause
   The PFD alone, driven by two clocks through inverters, showed the fault at ff for any phase
   difference. Once both outputs were set, reset rose and fell again about 100 ps later, and both
   flops set again at once, so up and down pulsed every 340 ps for as long as both clocks were
   high. Whichever clock fell first stopped its own flop, and the other was left set until its
   next comparison, which gave up (or down) for most of the cycle.

   Each flop clears its master through reset_b, the master NAND, its feedback inverter and the
   feedback pass gate. The reset loop (slave NOR, NAND of the outputs, reset NAND) has one stage
   fewer, so at ff reset fell before the master node had been pulled low. The master NAND then
   drove the slave high again while the clock was still high. At tt the reset pulse of 145 ps was
   just long enough, which hid the race.

Fix
   reset_b, which clears the masters, is now the NOR of reset and a copy of reset delayed by four
   minimum inverters. It falls with reset and rises about 100 ps after it, once the masters are
   clear. The reset loop is unchanged, so the overlap of up and down is still set by that loop
   alone. The PFD alone then gave the widths below for phase differences of 0 to 4 ns of either
   sign at 200 MHz, with the enable flop released just after a tap 0 edge.

   ======  ================================  ==============================
   Corner  Width of the lagging output (ps)  Leading output less |phase| (ps)
   ======  ================================  ==============================
   tt      182 to 185                        202 to 212
   ff      139 to 143                        155 to 166
   ss      244 to 247                        270 to 282
   ======  ================================  ==============================

   Clear still holds both outputs low, and after clear falls the next edge of either input
   starts a comparison, as before.

   The loop bench at the fast corner, from the same release, then pumped down every cycle.
   Control fell from 1.16 V to 0.96 V within about 50 cycles, and the phase error settled at
   7.7 ps before the reference phase step.
