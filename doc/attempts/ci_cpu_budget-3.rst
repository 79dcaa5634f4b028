ci_cpu_budget, attempt 3
========================

Change
   Three levers, each tried on its own:

   - ngspice's device bypass (``.options bypass=1``) on the loop deck;
   - fewer simulations at once;
   - the loop bench started as the ripple bench starts: control, the duty integrator and both of
     the duty buffer's filter nodes at their settled levels through ``.ic`` (the integrator at the
     level the CI run printed as integrator_v, 0.9595, 1.0118 and 0.9179 V, the filters at half
     supply), both presets left off, the detector armed at 0.5 ns and the loop released at 1 ns,
     with the held cycles from 40 reference periods on. That run is 1277 ns long where the bench's
     is 1557 ns.

Run
   Bypass and the number at once: a 150 ns cut of the CI run's tt loop deck, in 1 to 8 copies
   at once (doc/cpu/load.rst). The new start: ``signoff sim signoff/toucan.toml loop --corner C
   -j 1 --out build/sim/loop_start_C`` at tt, slow and fast, side by side, on the tree of
   commit a74cae8 with the change applied and not committed, extracted line and schematic blocks.

Figure
   Bypass gave a wrong operating point from the start, and with the operating point solved without
   it the transient stopped at its first step. Eight at once cost 1.46 times the CPU time of two at
   once on the same deck (doc/cpu/load.rst).

   The new start cut the deck's time points by 14% (90277, 90182 and 91679 against 105026,
   104920 and 106753 in the CI run of commit 942c4ea). The figures of that CI run and of the
   new start:

   ==========================  ==============  ==============  ==============
   Figure                      tt              slow            fast
   ==========================  ==============  ==============  ==============
   held_cycles                 171, 132        170, 130        171, 130
   phase_error_ps              2.99, 2.84      6.78, 6.77      2.66, 2.66
   alternation_ps              17.50, 17.48    18.61, 18.62    16.09, 16.53
   duty_pct                    50.29, 50.24    50.33, 50.43    50.30, 50.30
   bandwidth_mhz               4.23, 4.21      3.21, 3.39      7.50, 5.23
   model_error_pct             38.4, 41.8      62.5, 60.8      18.8, 35.1
   model_period_error_pct      16.8, 18.2      16.4, 16.8      16.5, 26.1
   integrator drift, mV        not printed,    not printed,    not printed,
                               -1.29           3.57            0.11
   deck CPU s                  2682, 2404      2642, 2289      2930, 2593
   ==========================  ==============  ==============  ==============

   The CI run had eight simulations at once and the new runs three, and the machine itself was
   about a fifth slower right after the new runs than an hour before them (doc/cpu/load.rst), so
   only the time points compare.

Reading
   None of the three was kept. The new start leaves the tt responses to the steps within 2 ps of
   the CI run's, cycle by cycle, but at fast it moves the bandwidth by 30% and turns the met
   period-step row at fast (16.5%) into a miss (26.1%). The cause is in the measurement, not in
   the circuit: at fast the phase error carries a period-2 dither of about ±5 ps with control
   alternating by 0.7 mV, its phase against the period step is set by the start, and the
   bandwidth's fit between 90% and 10% of the first deviation holds only a few cycles at fast
   (doc/failures/loop-step-response-dither.rst). At slow the integrator still drifted by 3.6 mV
   over the held cycles and the duty read 0.1 points higher. The bench keeps its start until the
   step-response measurements are robust to that dither.
