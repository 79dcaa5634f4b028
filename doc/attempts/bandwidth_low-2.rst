bandwidth_low, attempt 2
========================

Change
   The delay line is sized for gain. The NMOS starver is 12 um (was 17), the PMOS starver 24 um
   (was 34), the switches 5 and 10 um (were 2 and 4), the restoring gate 3/6 at L = 0.15 (was
   4/8 at L = 0.5) and the drive 4/8 (was 1.5/3). Band 0 has no capacitor of its own, band 1 a
   3 by 3 um MIM and band 2 a 4 by 4 um MIM on top of it. Each stage has a ramp finisher on
   either side (doc/failures/delayline-period-memory.rst). The PMOS bias replica is a whole
   starver with a 30 by 30 um MIM to vdd. Every replica of the NMOS starver (pump, window,
   benches, fit) is 12 um at 1.0 uA. The pump's loop MIM is 45.2 by 45.2 um for C near 5.4 pF,
   with R at 16 kOhm. The window's high trip is 0.48 V over the replica (was 0.70) and its
   preset 0.43 V (was 0.60), so no band can lock where less than about half of the line's delay
   is starved.

Run
   ``signoff sim signoff/toucan.toml model --corner C -j 1`` at tt, slow and fast, model fitted
   to the drawn line's extracted netlist and the other blocks' schematics, after commit 2168ea9.

Figure
   ======  ==============================  ===================================  ================
   corner  before (attempt 1)              attempt 2, lowest and highest        starved share s
   ======  ==============================  ===================================  ================
   tt      1.03 MHz, 240 MHz in band 1     3.67 MHz (240 MHz, band 1), 4.80     0.51 to 0.75
   slow    1.24 MHz, 240 MHz in band 0     3.16 MHz (240 MHz, band 0), 3.93     0.51 to 0.67
   fast    3.88 MHz                        5.09 MHz (240 MHz, band 2), 6.69     0.52 to 0.77
   ======  ==============================  ===================================  ================

Reading
   Every lowest and highest bandwidth lies inside the 2.5 to 7 MHz design targets. With the
   window's high trip still at 0.63 V the same line gave 2.30 MHz at tt and 2.13 MHz at slow,
   both at 240 MHz where s fell to 0.30 and 0.32, which is why the trip moved.
