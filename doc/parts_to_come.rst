Parts not built yet
===================

The clock path, the logic-facing cells, the control logic and the model are built. The parts below
stay on the pending list (signoff/pending) until they exist and their rows are run.

Delay line layout
-----------------

The drawn delay line gets its own configuration of kind analog, with zero DRC errors, an LVS match
and the line and taps benches on the extracted netlist. The models configuration keeps the blocks
that stay schematic. The line's band ends and its gain move with the wiring, so the loop is
designed again from the extracted line's measured gain.

Logic flow and mode changes
---------------------------

The logic goes through the kit's stock OpenROAD flow. Its paths from the reference-loss flag to the
outputs are combinational by design and are timed as false paths. The modes bench runs the clock
path through the mode changes and standby re-entry on transistors and counts runt pulses
(doc/modes.rst). Its row is not met: the handover between the logic and the clock selector and
the duty loop's swing when its sense moves to the spine still have to be mended.

Jitter
------

Supply-induced jitter comes from the whole loop at typical with 20 mV of ripple at 20 MHz on vdd.
The random jitter estimate is built and is described in Random jitter estimate.
