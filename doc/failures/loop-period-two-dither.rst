Locked loop: a period-2 dither from the divider's clock load, and control ripple from the line
================================================================================================

The locked transistor loop never settled to a fixed point. In the loop bench at tt the tap 8 to
tap 0 error alternated from one reference cycle to the next by about ±2 to ±5 ps, up to ±7 ps at
fast, and control carried 8.7 to 9.9 mV peak to peak every reference cycle. A first-order loop
with a per-cycle gain near 0.13 has no period-2 mode of its own, so both had to come from the
circuit.

Diagnosis
   Each trial is a 320 ns cut of the loop bench deck at tt (``signoff sim ... loop --corner tt``
   before the fix, extracted line, other blocks schematic), run with ``ngspice -b`` and changed
   in one thing only. The lock comes at about 126 ns. The phase errors of the 24 cycles from 200
   to 318 ns are fitted with a mean, a slope and an alternating term B(-1)^n, and the residual is
   what that fit leaves. Control ripple is the peak-to-peak swing over the last 10 ns.

   =========================================================  ========  ============  =========
   Cut of the tt deck                                          B         residual rms  ripple
   =========================================================  ========  ============  =========
   as in the bench, 20 ps largest step                         +2.17 ps  1.33 ps       8.75 mV
   largest step 5 ps                                           +2.23 ps  1.39 ps       8.75 mV
   largest step 2 ps                                           +2.22 ps  1.40 ps       not read
   line's starver gates on an ideal follower of control (a)    +2.69 ps  not read      0.55 mV
   (a) and the divider held in reset                           +0.42 ps  not read      0.53 mV
   divider held in reset                                       -0.02 ps  1.38 ps       8.70 mV
   divider with its own clock buffer (fix 1)                   -0.00 ps  1.32 ps       8.63 mV
   fix 1 and 1 kOhm between control and the line (fix 2)       -0.04 ps  0.96 ps       2.17 mV
   =========================================================  ========  ============  =========

   The trials with (a) ran to 260 ns and are read over 180 to 258 ns. The alternating term does
   not move with the time step, so it is not numerical, and it goes when the divider stops
   toggling. The first toggle of the divider is clocked by ref_clock, the node that also starts
   the line, and the gate capacitance that its clocked transistors show depends on the toggle's
   state. The reference edge into the line is therefore later on every other cycle (the clockin
   delay alternated between 109.28 and 110.67 ps at fast), and since the detector compares tap 8
   of one cycle with tap 0 of the next, the error alternates by twice that. It is a forced
   response, not a limit cycle, and the loop can not remove it.

   The ripple is the line's own. With the starver gates fed from an ideal follower of control it
   falls from 8.75 to 0.55 mV, so about 8.2 mV comes from the gate-drain capacitance of the NMOS
   starvers. Every stage edge that discharges a starved output lifts that stage's virtual ground,
   which kicks control up through the starver's gate-drain capacitance, and the kick decays as the
   starver pulls the node back, over about 1.5 ns. An NMOS-starved edge comes every 1.25 ns at
   200 MHz, which is the ripple at four times the reference. Of the 0.55 mV that remains, holding
   the pump from 200 ns left 0.3 to 0.45 mV over each cycle, so the detector and the pump's
   switches give about 0.15 mV, a step of about 0.3 mV at each detector pulse that relaxes over
   the cycle, and the rest comes from the inputs of the window comparators and the pump's two
   amplifiers on control.

Fix
   The divider has a clock buffer of its own, a minimum inverter on ref_clock and a second
   inverter driving the first toggle, so ref_clock sees the same load in every state. A 1 kOhm
   res_high_po between control and the line's starver gates (top level, and the same in the pump
   bench) keeps the kicks on the line's side. The pole of the 1 kOhm with the 1.5 pF of starver
   gates is near 100 MHz and the charge settles within a nanosecond of each detector pulse, so the
   loop stays first order with the same C at the reference rate.

Results
   See the table above for the tt cuts. The loop bench on the fixed circuit at each corner is
   given below.
