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
   inverter driving the first toggle, so ref_clock sees the same load in every state.

   A 1 kOhm res_high_po between control and the line's starver gates was tried for the ripple
   and taken out again. It brought control to 2.17 mV on the tt cut, but the kicks then land on
   the 1.5 pF of starver gates alone instead of on 4 pF, so the ripple that the line itself sees
   grew. The difference between the two halves of the line, (tap 8 - tap 4) - (tap 4 - tap 0),
   went from -9.4 to -25.5 ps on the tt cut, and the loop bench with both changes gave an
   alternation of 27.4 ps at slow and 21.6 ps at fast against 18.6 and 15.7 ps before. Control
   ripple is therefore still the line's 8 to 10 mV (doc/attempts/control_ripple-1.rst to -3.rst).

Results
   ``signoff sim signoff/toucan.toml loop`` at each corner with the divider's buffer and the
   filter resistor (the tt run was refused by the bench for one 12.64 ps step in its held
   cycles, and its waveforms are read here outside the bench). The 99 held cycles before the
   period step are fitted as in the diagnosis:

   ==========  ======================  ========================  ===================  ===================
   Corner      before (CI of d8e29c6)  buffer and 1 kOhm filter  buffer (CI of         buffer and stable
                                                                 71c8c91)              window buffer
   ==========  ======================  ========================  ===================  ===================
   tt          +2.26 ps, 2.85 ps       +0.01 ps, 2.19 ps         +0.03 ps, 2.70 ps    -0.00 ps, 2.64 ps
   slow        +2.64 ps, 1.04 ps       -0.03 ps, 0.85 ps         -0.03 ps, 0.99 ps    -0.01 ps, 0.18 ps
   fast        +2.09 ps, 3.88 ps       -0.11 ps, 2.85 ps         +0.25 ps, 3.84 ps    -0.10 ps, 4.02 ps
   ==========  ======================  ========================  ===================  ===================

   Each entry gives B and the residual rms. The last two columns have no filter, and the last is
   ``signoff sim signoff/toucan.toml loop`` at each corner on commit bd7bc3a, whose window cell
   has the stable preset buffer (doc/failures/window-preset-buffer-oscillation.rst).

   The period-2 term is gone at every corner, and with the stable window buffer the slow corner
   is within 0.6 ps of its mean over every held cycle. What remains at tt and fast peaks at 0.38
   and 0.475 of the reference rate, the pump's own amplifiers ringing at about 13 and 9 ns
   (doc/pump_transfer.rst). At fast it beats through about ±5 ps, so the phase step meets it at
   a different point whenever the circuit changes: the fast phase-step agreement read 27.6% in
   the CI run of commit 71c8c91 and 64.1% on commit bd7bc3a, with the transistors' second cycle
   at 48.2 and 36.7 ps. A compensation of the pump's amplifiers was tried and taken out, because
   it raised the pump's offset under mismatch past its row
   (doc/failures/pump-amplifier-ringing.rst), so this residual stays.

   The bandwidth read over the whole decay (50 cycles with an alternating term) of the fast run
   was 6.08 MHz. The same deck with only the held cycles' step guard changed from 12.5 to 10 ps
   (``ngspice -b`` on an edited copy, read the same way outside the bench) gave 5.88 MHz, 3.3%
   apart. Over the first 20 cycles the two read 5.18 and 4.96 MHz.
