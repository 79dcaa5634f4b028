Divider lost its count at low clock rates, fast and hot
=======================================================

The first divider was two plain nine-transistor TSPC toggles. On the divider bench it divided by
four from 120 to 300 MHz at tt, slow, fast and both crossings. Run below that at fast, 1.71 V and
125 C (`signoff sim signoff/toucan.toml divider --corner fast --at vdd=1.71 --at temp=125 --at
fref=40e6`), it divided by two in all 41 measured cycles. At 10 MHz and 2 MHz the output toggled
by itself, more than a thousand times in the run with no clock edge between most of its edges.

Cause
   Every TSPC stage leaves one node floating for half a clock period. The output stage floats while
   the clock is low, and the precharged node and the input node float while it is high. At fast
   and hot, subthreshold leakage moved them within the 12.5 ns half period at 40 MHz. Division by
   two fits the second toggle taking both edges of the first toggle's drifting output, though the
   inner nodes were not written in that run. The same would happen whenever the reference stops,
   which the reference-loss detector exists to survive, so the logic clock would not simply stop.

Fix
   Each toggle has weak keepers. An inverter of 0.42/0.5 devices, driven from the stage's own
   inverted copy, holds the output node. The precharged node has a pmos keeper from the output and
   an nmos keeper that is clocked, so it never fights the precharge. The input node gets a clocked
   pull-down from the precharged node, 0.42/1, which holds it low while the clock is high and the
   precharged node stays high.

   Two earlier tries gave no divided edge at all at tt. In the first, the input node's keeper was
   not clocked and pulled the node low as soon as the clock rose, before the precharged node had
   discharged. In the second, a plain 0.42/0.5 inverter kept the precharged node and held it at
   1.4 V against the precharge.

   With the clocked keepers the divider divided by four at 1, 10 and 40 MHz at fast, 1.71 V and
   125 C, and at 1 GHz at slow and -40 C. From 120 to 300 MHz it divided by four at every corner
   and both crossings. In the refloss bench, whose copy of the divider sees the reference stop low
   for 140 ns and high for 160 ns, divided kept its level with no edge at tt, slow, fast and both
   crossings. The keepers load the stages, so the rising edge of divided now comes 473 ps
   after the clock's at tt instead of 360 ps.
