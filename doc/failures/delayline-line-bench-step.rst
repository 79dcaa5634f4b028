Delay line testbench step
=========================

The line testbench refused band 1's long end twice, because its delay over the last four pulses
spread by more than 1%. The first time was at slow on the schematic, right after the line was
rewritten as ten identical stage slices (18.30 to 18.54 ns, where the run before the rewrite gave
a settled 18.51 ns). The second was at tt on the extracted line (12.27 to 12.39 ns). Every other
point of those runs settled.

Cause
   The testbench's maximum time step is a hundredth of the clock period, 124 ps at 12.4 ns, and
   the slow ramps of band 1's long end are integrated with steps that large. Scratch runs of the
   extracted line at tt, band 1, at the low end of the window and a 12.37 ns clock, repeated the
   scatter with that step: the delay wandered between 12.25 and 12.40 ns from pulse to pulse.
   With a maximum step of 60, 40 or 20 ps the same run settled by the tenth pulse, to 12.398,
   12.408 and 12.409 ns, and then held within 1 ps. Neither the bias nor the wiring caused it: a
   10 pF capacitor added from pbias to vdd left the scatter as it was, and so did removing every
   wiring capacitor of the extracted line. The rewrite of the schematic changed the order of the
   equations and the dummy stage's load, which was enough to move an unsettled point across the
   1% limit.

Fix
   The delay line is unchanged. benches/line.sp bounds its maximum step at 50 ps, so the long
   ends of the bands are integrated finely enough to be judged. With that bound,
   `signoff sim signoff/delayline.toml line --corner tt` on the extracted line settled at every
   point and gave band 0's short end 2.94 ns, band 2's long end 15.03 ns and 27.0% of overlap.
