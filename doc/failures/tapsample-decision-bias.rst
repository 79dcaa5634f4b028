Sense-amplifier tap flop biased towards a 0
===========================================

The first sense-amplifier flop took d_b from an inverter on d and drove an SR latch of two NAND
gates from the strongarm outputs. On the tapsample bench at typical (schematic) rising data was
caught up to 31 ps after the clock edge and falling data up to 57 ps after it, an aperture of
27 ps, almost all of it the 26 ps between the two data edges.

Cause
   Two effects favoured a 0. The inverter delays d_b behind d, so a falling d leaves both inputs
   of the strongarm stage low for a moment and the stage waits for d_b, while a rising d leaves
   both high and the stage carries on with the decision it had begun. The NAND latch also loaded
   set_b and reset_b differently depending on the held sample, because the gate of an nmos whose
   channel is tied to a low output is larger than one whose channel floats. Precharging the
   source nodes of the input pair as well, tried first, made the decision later and widened the
   gap to more than 40 ps.

Fix
   d reaches the true input through an always-on pass gate, which delays it as the inverter
   delays d_b (aperture 17.6 ps with minimum channels). set_b and reset_b now drive an inverter
   and one pmos each, whose gates do not depend on the held sample, and the sample is driven by
   those and held by weak keepers (14.9 ps). With a minimum inverter for d_b and 0.45 um channels
   in the pass gate the two data edges are caught within 4 ps of each other, and the aperture is
   4.7 ps at typical, 5.6 ps at slow and 1.7 ps at fast, the last at the 1.5 ps step of the
   bench's sweep.
