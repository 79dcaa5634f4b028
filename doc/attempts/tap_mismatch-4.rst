tap_mismatch, attempt 4
=======================

Change
   Inverting restored stages, the line now in the product: starved inverter, restoring inverter
   (n 4/0.75, p 8/0.75) and a plain inverter in every stage, so the rise and fall imbalance cancels
   in stage pairs. NMOS starvers 17/1.2, PMOS starvers 34/1.5, taps at the restoring inverter
   outputs through identical two-inverter buffers.

Run
   ``signoff sim signoff/toucan.toml taps --corner tt --samples 10``, band 1, schematic.

Figure
   30.9, 31.6, 20.4, 22.7, 3.0, 0.9, 8.9, 31.5, 0.7 and 14.1 ps, sigma 12.7 ps, five samples over
   the 20 ps limit. A trial with PMOS starvers 20/2.5 at the same area gave sigma 12.5 ps.

Reading
   The line bench now passes at every corner and band 1 holds 5 ns in the middle of the window,
   but the random term is larger than in attempt 3. Half of each edge is now timed by rising
   ramps that cross only about 0.7 V before the restoring inverter switches, which is a likely
   cause that has not been separated by a device-by-device mismatch run.
