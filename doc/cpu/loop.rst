Loop bench run time
===================

The loop bench (benches/loop.py) simulates the whole transistor top level at a 200 MHz reference
with the logic's outputs driven by the bench in the band given for the corner
(``--band tt=0,slow=0,fast=2``). The models configuration simulates the extracted delay line and
the schematic of every other block. The block fit for the model (``toucan.fit.measure``) runs
beside the deck, and the model runs on the same steps once the deck has ended.

Run
---

The bench does not drive the pump's preset. Control starts instead from the level given for the
corner with ``--control`` through ``.ic``, and the pump holds it until the gate opens.

===========================================================  ==========
Event                                                        Time
===========================================================  ==========
reset_b released                                             20 ns
detector armed, duty integrator preset released              40 ns
gate opens, pump, detector and duty buffer released           80 ns
largest time step 12.5 ps from                               466 ns
first of the 100 held cycles                                 about 476 ns
1% reference period step                                     981.25 ns
0.5 ns reference phase step, 60 stretched cycles later       1284.25 ns
end, 54 stretched cycles later                               1557 ns
===========================================================  ==========

Both steps fall a quarter period after a reference edge. The held cycles are the 100 before the
period step, and the bandwidth is the decay of the phase error after the period step, up to the
phase step. The model runs the same order (``model_steps(..., period_first=True)``): the period
step 40 cycles after run, the phase step 60 cycles later.

The control levels are the lock points found by the modes bench's search on the line alone
(0.874, 0.9074 and 0.9818 V at tt, slow and fast). At tt the loop of the earlier bench settled at
a mean control of 0.8740 V over its held cycles. The gate opening kicks control up by about
6 mV, and a cut of the new deck at tt (below) held the phase error within 50 ps from 46 ns after
the gate opened. The duty loop takes longer. In that cut the duty cycle on the spine, over 25 ns
windows, went from 45.9% to 54.8% and back to 49.7% within 225 ns of the gate opening and was
50.16% from 275 to 300 ns after it, against 50.28% settled in the earlier bench, so the held
cycles start 80 cycles after the gate opens. The bias needs no settling time, because enable is high from the operating point on.

Time step
---------

The deck's largest step stays 20 ps, as before. Over the held cycles, where the alternation is
read, two ideal sources in quadrature (a sine and a cosine at 7.4e10 rad/s) each drive 1 pF, and
their truncation error keeps every step at about 12 ps or less (``toucan.deck.step_guard``). The
bench reads its own time points and fails when a step inside the held cycles exceeds 12.5 ps.

A pulse or PWL source bounds the step exactly but sets a breakpoint at every corner, and ngspice
cuts the step after each breakpoint to a tenth. On a small RC deck over 100 ns that gave 102456
time points against 8079 with a largest step of 12.5 ps, and an XSPICE oscillator through a
dac_bridge gave 36594. The sine pair gave 9464 points with a largest step of 12.0 ps.

In the cut of the loop deck (0 to 400 ns, sines on from 200 ns, ``ngspice -b`` on the deck the
bench writes), the 198 ns with the sines on took 19086 steps, 10.37 ps on average and 12.15 ps at
most, that is 4820 time points per 50 ns against 2620 with the 20 ps step alone. The cut took 455
CPU seconds.

Figures at tt
-------------

Before is the bench as it was (commit 7c4787d), from preset in one step at 160 ns, the phase step
at 1100 ns and the period step 60 cycles later, 20 ps largest step throughout, 1.703 us. After is
this bench. Both ran on this machine with other simulations beside them.

* Before: ``signoff sim signoff/toucan.toml loop --corner tt -j 1 --out build/sim/loop_before_tt``
  at commit 7c4787d.
* After: ``signoff sim signoff/toucan.toml loop --corner tt -j 1 --out build/sim/loop_after_tt``
  at commit 9d0e111. That run stopped at the bandwidth, because its decay started one cycle
  before the period step reached tap 0 (fixed in commit 2003f57). The after figures below were
  then taken from the same run's loop.raw and fit logs by the bench's own measurement code of
  commit 2003f57, with no new simulation: ``toucan.fit.measure`` on the kept fit logs, then
  ``lock_figures``, ``spine_figures`` and the model through ``model_steps(..., period_first=True)``
  and ``model_agreement``.

==========================  ==================  ==========  ==========
Figure                      Limit               before      after
==========================  ==================  ==========  ==========
held_cycles                 at least 100        144         171
phase_error_ps              at most 30          0.02        2.99
alternation_ps              at most 50          19.25       17.50
duty_pct                    48 to 52            50.28       50.29
bandwidth_mhz               2 to 8              4.74        4.23
power_mw                    at most 7           4.58        4.58
model_error_pct             at most 20          34.5        38.4
model_period_error_pct      at most 20          22.7        16.8
largest step, held cycles                       20 ps       12.06 ps
==========================  ==================  ==========  ==========

The alternation with the 12.5 ps bound over the held cycles is 17.50 ps, against 19.25 ps with
20 ps in the earlier bench. In the same new run, the 40 cycles after the period step had settled
(1080 to 1280 ns, 20 ps step) gave 10.2 ps.

The static phase error is the mean of cycles that alternate by about 5 ps. In the new run it
was -1.3 ps over 300 to 460 ns (20 ps step, duty loop still settling), 3.0 ps over the held
cycles and 4.4 ps over the 40 settled cycles after the period step (20 ps step, 5.05 ns period),
so it moves by a few ps with the cycles it is taken over.

The responses to the period step agree between the two runs within a few ps cycle by cycle (first
cycles -50.8, -40.9, -33.8, -30.5, -27.7 ps before and -47.6, -33.5, -30.0, -30.1, -16.9 ps after),
but the even and odd pattern of about 5 ps falls the other way round relative to the step, and
the exponential fit between 90% and 10% of the first deviation moves with it. The same fit on
pairs of cycles averaged gives 5.46 MHz before and 4.79 MHz after.

Both model figures moved with the order of the steps, which the model follows. The phase-step
row is still missed.

CPU time
--------

CPU seconds are user and system time of the whole ``signoff sim`` command from
``/usr/bin/time``, which holds the deck, the fit beside it and the model, and the deck's own time
as the bench prints it (``cpu_s``, the ngspice child alone). The bench also prints ``fit_cpu_s``
(``toucan.fit.measure`` and its ngspice runs) and ``model_cpu_s``.

=========  ============  ===========  ===========  ===========  ===========  ==========
Corner     Run           Simulated    Time points  Deck (s)     Fit (s)      In all (s)
=========  ============  ===========  ===========  ===========  ===========  ==========
tt         before        1.703 us     90057        1560         not printed  1830
tt         after         1.557 us     105026       not printed  not printed  2167
slow       after         1.557 us                  1861         372          2240
fast       after         1.557 us                  2036         378          2420
=========  ============  ===========  ===========  ===========  ===========  ==========

Slow and fast ran side by side with ``signoff sim signoff/toucan.toml loop --corner C -j 1 --out
build/sim/loop_after_C`` at commit 2003f57. The README gives 2120 s and 2481 s of deck time for
slow and fast from an earlier CI run of the before bench, not repeated here. The model run took
0.2 to 0.4 s. The longest run, fast, took 40 CPU minutes, so on a machine 2.5 times slower and
with a third of the time-out to spare the bench needs ``minutes = 310``.

============================  ==============  ==========  ==========
Figure, after                 Limit           slow        fast
============================  ==============  ==========  ==========
held_cycles                   at least 100    170         171
phase_error_ps                at most 30      6.78        2.66
alternation_ps                at most 50      18.61       16.09
duty_pct                      48 to 52        50.33       50.30
bandwidth_mhz                 2 to 8          3.21        7.50
power_mw                      at most 7 (tt)  4.27        5.56
model_error_pct               at most 20      62.5        18.8
model_period_error_pct        at most 20      16.4        16.5
largest step, held cycles                     12.06 ps    12.07 ps
control over held cycles                      0.9068 V    0.9813 V
integrator over held cycles                   1.0118 V    0.9179 V
============================  ==============  ==========  ==========

The after run at tt stopped before it printed its own times, and its model run took 0.2 CPU
seconds when repeated from the kept fit. Before, everything besides the deck (fit, model and the
command's own start) took 270 s.

Where the time goes
-------------------

ngspice's time points cost about the same anywhere in the run (17.3 ms each in the before run),
and with a 20 ps largest step nearly every step is the largest one, about 5300 time points per
100 ns against 5000 for the step alone. The after run at tt:

================================  ===============  ===========  ===============
Part                              Time             Time points  Per 100 ns
================================  ===============  ===========  ===============
gate closed                       0 to 80 ns       4188         5235
lock and duty loop settling       80 to 466 ns     20485        5304
held cycles, 12.5 ps bound        466 to 986 ns    50118        9638
period step and phase step        986 to 1557 ns   30234        5298
================================  ===============  ===========  ===============

The held cycles alone take 48% of the time points, about 15 CPU minutes, and the two step
responses at 20 ps about 9 more, so with the fit (about 4 CPU minutes) the bench cannot reach
22 CPU minutes a corner while the held cycles keep 12.5 ps and the responses keep the step they
had. The before bench read its alternation with a 20 ps step. With 12.5 ps over its whole 1.703
us it would have taken about 1.6 times its deck time, by the ratio of time points on the small
deck (16488 against 10528).

Two levers remain, neither run here. The duty integrator can start from its settled level
(``.ic`` on ``xdut.xduty.integrate`` with the duty preset left off, as control is now), which
should take most of the 80 settling cycles away, about 20000 time points or 6 CPU minutes. The
bench prints the level over the held cycles as ``integrator_v`` (0.9595 V at tt), and the level of
each corner would be taken from its own run. The largest step outside the held cycles could rise
to 50 ps, 50 steps a doubled-clock period, at the price of the accuracy of the step responses
that the bandwidth and both model rows rest on.

Not run
-------

The tt run of the final code was not repeated, so its figures come from the kept run as above.
The run from reset with the logic (benches/records.toml, bench looplogic), which now takes the
steps in the same order, was not run. Neither lever above was tried. ``signoff run`` was not run.

Trials not taken
----------------

Three changes were tried on a branch that was kept in the history but not taken into the bench
(merged with its tree left out). They are recorded here because their figures show why the bench
stays as it is.

* The duty integrator started at its settled level through ``.ic`` with 30 settling cycles and a
  50 ps largest step everywhere outside the held cycles (commit a7a44f6).
* The same start with 70 settling cycles, 50 ps before the held cycles and a second pair of sines
  that bounds the step near 25 ps over the step responses (commit e8ed7c2, run at commit 255dad1).
* A cache of the block fit shared by the loop and model benches (commit b5a29fc). Benches share no
  results, so it was dropped without a figure being taken from it.

Runs were ``signoff sim signoff/toucan.toml loop --corner C -j 1 --out build/sim/NAME`` on the
extracted line, the 25 ps runs of the three corners side by side. Before is the bench of commit
2003f57 as recorded above.

==========================  ==============  ========  ===========  ===========  ========  ===========
Figure                      Limit           tt        tt, 30 cy.,  tt, 70 cy.,  fast      fast, 70
                                            before    50 ps        25 ps        before    cy., 25 ps
==========================  ==============  ========  ===========  ===========  ========  ===========
held_cycles                 at least 100    171       122          162          171       161
phase_error_ps              at most 30      2.99      2.44         2.96         2.66      2.67
alternation_ps              at most 50      17.50     16.46        16.86        16.09     17.06
duty_pct                    48 to 52        50.29     50.24        50.32        50.30     50.28
bandwidth_mhz               2 to 8          4.23      3.05         5.86         7.50      9.17
model_error_pct             at most 20      38.4      43.8         38.2         18.8      24.6
model_period_error_pct      at most 20      16.8      47.7         18.6         16.5      22.0
time points                                 105026    71751        89899
==========================  ==============  ========  ===========  ===========  ========  ===========

With 50 ps over the step responses the bandwidth fell by 28% and the period-step agreement went
from 16.8% to 47.7%. With 25 ps the bandwidth rose by 39% at tt, and at fast it reached 9.17 MHz,
past the row's 8 MHz, with both model rows past 20%. At slow the 25 ps run gave 3.19 MHz against
3.21 MHz, but its alternation over the held cycles, which kept 12.5 ps, rose from 18.61 to 25.82
ps, and the cause was not looked into. Starting the integrator at its settled level did not remove
the duty loop's ringing after its release (the duty peaked at 57% within 100 ns of the gate
opening at tt), so it would save about 10 of the 80 settling cycles. The held cycles take 56% of
the time points of a run, about 15 CPU minutes a corner, so the bench cannot reach its 22 CPU
minutes a corner while they keep the 12.5 ps step and the fit costs 3 to 4 minutes. The start
from the settled integrator level with 20 ps outside the held cycles was not run.

Two later trials, a start at the settled levels of the ripple bench and a step guard of three
sources over the held cycles, are recorded in doc/attempts/ci_cpu_budget-3.rst and -4.rst. The
guard took about a quarter of the newton iterations off a cut of the deck but moved the fast
figures (doc/failures/loop-step-response-dither.rst), so the bench keeps its guard of two.

In the clean-clone CI run of commit ea7e4b8 the bench gave the figures of the tables above at
every corner to their printed digits, except the duty at slow (50.325% against 50.33%), with a deck time of 2501, 2508 and 2579 CPU
seconds and a fit time of 192, 190 and 230 CPU seconds at tt, slow and fast.
