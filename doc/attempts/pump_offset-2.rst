pump_offset, attempt 2
======================

Change
   Pump with a two-stage dummy-node buffer (offset under 1.2 mV from 0.6 to 1.3 V), hold applied
   through the switch drives instead of series hold switches, steering switches of pmos 4 um and
   nmos 0.7 um, and the replica following the new line starver (17/1.2). Delay line with inverting
   restored stages.

Run
   ``signoff sim signoff/toucan.toml pump --corner tt --samples 10``, band 1, preset 0.46 V over
   the replica, 100 cycles, schematic.

Figure
   Static phase offset -3.7 ps without mismatch. Under mismatch 8.8 to 29.7 ps in magnitude,
   signed -29.7 to +26.0 ps, sigma 19.1 ps: all ten samples within 30 ps, the worst by 0.3 ps.

Reading
   The pump's own residual charge fell from 0.3 to 0.4 fC a cycle to 0.04 to 0.18 fC inside the
   window. The spread under mismatch is now set by the tap buffers, the PFD and the line.
