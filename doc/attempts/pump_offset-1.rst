pump_offset, attempt 1
======================

Change
   Closed-loop pump bench (delay line, PFD and pump, band 2, 200 MHz), with the PFD whose reset
   release waits for the masters to clear. Pump as first built: self-biased current steering with
   transmission-gate switches and a unity-gain buffer on the dummy node.

Run
   ``signoff sim signoff/toucan.toml pump --corner tt --samples 10``, schematic.

Figure
   Static phase offset +17.1 ps without mismatch. Under mismatch the signed offsets were 12.3,
   20.9, 8.6, 24.1, 9.7, -8.6, 33.5, 38.2, 3.7 and -0.4 ps, so two samples exceed the 30 ps limit.

Reading
   The pump leaves 0.3 to 0.4 fC per cycle with equal up and down pulses, about 13 ps of the
   systematic offset, and the slow tap ramps of the first line add the spread.
