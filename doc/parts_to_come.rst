Parts not built yet
===================

The clock path is built as transistors and closed as a loop. The parts below are specified here so
that their rules are fixed before they are built. Each stays on the pending list (signoff/pending)
until it exists and its rows are run.

Control logic
-------------

The logic is SystemVerilog, runs at a quarter of the reference from the TSPC divider, and follows
the state table of the architecture (reset, preset, track, check, locked, failed). These rules come
from the second reading of the plan and are part of its description.

* The line is held gated through every preset until it is empty, and the PFD enable flop is armed
  before the gate opens. The first tap-8 edge the detector sees is then launched by the first tap-0
  edge, whatever the preset delay. This covers re-entry with a preset delay longer than one period,
  for example a band kept from 160 MHz and a reference raised to 240 MHz during standby. The logic
  bench holds this re-entry case.
* A reference loss is latched asynchronously by the refloss block. The latch holds the PFD, the
  pump and the locked output, and is cleared only after the logic has synchronised it and entered
  reset. The logic bench holds a case where the reference stops for 100 ns and returns.
* run is high only in locked. On leaving locked, run drops through clockselect and the duty sense
  returns to the monostable before any preset or band change, and run stays low in track, check
  and failed. The logic bench asserts this on every exit from locked.
* The harmonic check decides on taps 1, 3, 5 and 7 alone, which stay at least T/8 from the sampling
  edge on a false lock at two periods, and check has a timeout that restarts it.

Model
-----

The real-number model resolves at random, with a fixed seed, every tap whose edge falls within the
sampling aperture of the tap samplers, not only taps 4 and 8.

Delay line layout
-----------------

The drawn delay line gets its own configuration of kind analog, with zero DRC errors, an LVS match
and the line and taps benches on the extracted netlist. The models configuration keeps the blocks
that stay schematic.
