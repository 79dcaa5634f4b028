pump_offset, attempt 3
======================

Change
   The pump bench chooses its band as the band search would (the band whose first edge at the
   middle of the window is nearest one period), presets 0.6 V over the replica so that the line
   starts shorter than a period, and runs 200 cycles. No circuit change from attempt 2.

Run
   ``signoff sim signoff/toucan.toml pump --corner tt --samples 10``, schematic; nominal runs at
   the slow and fast corners.

Figure
   -5.5 ps at tt without mismatch, -6.1 ps at slow and +3.4 ps at fast. Under mismatch 9.7 to
   30.9 ps in magnitude, signed -30.9 to +24.2 ps, sigma 19 ps; sample 7 misses the 30 ps limit
   by 0.9 ps.

Reading
   The systematic part is small at every corner. The random part, sigma near 19 ps, needs the
   mismatch of the tap buffers, the PFD inputs and the pump switches to be split device by device
   before the next change is chosen.
