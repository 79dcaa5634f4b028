Bias start-up and mirror faults in the first cut
================================================

Three faults were found in scratch simulations of the first bias netlist and fixed before it was
delivered.

Mirror ratio from unequal widths
--------------------------------

The first core used one nfet_01v8 of W = 4, L = 2 as the diode and mirrored it into a W = 2, L = 2
leg for the bias_p branch. At typical the leg carried 9.5 uA where 10.5 uA was expected from the
width ratio alone, because the kit's narrow-width behaviour makes W = 4 carry more than twice the
current of W = 2 at the same gate voltage. Every device in the core and legs is now a repeated W = 2
(nfet) or W = 4 (pfet) unit equal to a reference diode, and the two legs agree within 3%.

Slow start-up with the kick between the core gates
--------------------------------------------------

The start-up transistor first connected gate_p to gate_n. It held the two nodes near each other at
about 0.62 V, a weak state from which the core left slowly, and bias_p settled 160 to 180 ns after
enable at typical. A wider kick made it slower. The kick now pulls gate_p to vss only, and the legs
carry 20 uA into two reference diodes, which gives the same gate voltages with twice the slew. With
0.8 pF of MIM on each output the settling to 1% after enable is 51 to 105 ns over the three corners.

Model check failure at the slow corner
--------------------------------------

A start-up pull-up of pfet_01v8 W = 0.42, L = 20 stopped the ss, 125 C run with a fatal BSIM4
parameter check (Pclm negative) in that bin. W = 0.5, L = 20 passes at all three corners and
carries about 0.5 uA.
