tap_mismatch, attempt 2
=======================

Change
   Larger devices on every stage node for threshold matching: stage inverters n 13.3/0.3 and
   p 26.7/0.3, NMOS starvers 20/1, PMOS starvers 75/0.8 with a 1:3 replica mirror balancing rise
   and fall, tap buffers of four inverters whose first is n 2/1 and p 6/1, a fully loaded dummy
   stage after node 8, and 7.2 pF of pbias decoupling. This candidate was not adopted.

Run
   ``signoff sim signoff/toucan.toml taps --corner tt --samples 10`` in a private copy of the
   project with the candidate line, band 2, schematic.

Figure
   Alternation 8.2 to 48.0 ps over the 10 samples, sigma 15.7 ps, six samples over the 20 ps
   limit. The taps alone (2 t4 - t0 - t8) averaged +22 ps with about 12 ps of spread. Line power
   1.51 mW at 200 MHz.

Reading
   A gate-by-gate sensitivity run gave 1.4 to 1.8 ps per mV for the first tap-buffer NMOS and 0.3 to
   1.7 ps per mV for the starvers, because the node ramps stay slow. More gate area per node cannot
   close the gap within the line's power, so the next attempt restores the edge in every stage.
