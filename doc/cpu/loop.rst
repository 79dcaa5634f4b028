Loop bench run time
===================

The loop bench (benches/loop.py) simulates the whole transistor top level at a 200 MHz reference
with the logic's outputs driven by the bench in the band given for the corner
(``--band tt=0,slow=0,fast=2``). The models configuration simulates the extracted delay line and
the schematic of every other block. The block fit for the model (``toucan.fit.measure``) runs
beside the deck, or is read from the fit cache, and the model runs on the same steps once the deck
has ended.

Run
---

Neither the pump's preset nor the duty integrator's preset is driven. Control starts from the
level given for the corner with ``--control`` and the duty integrator (``xdut.xduty.integrate``)
from the level given with ``--integrator``, both through ``.ic``, and the pump and the hold switch
keep them until the gate opens.

==========  ============  ================
Corner      Control (V)   Integrator (V)
==========  ============  ================
tt          0.874         0.9595
slow        0.9074        1.0118
fast        0.9818        0.9179
==========  ============  ================

The integrator levels are the means over the held cycles of the runs of commit 2003f57 (tt from
its kept run). Both arguments take CORNER=VOLTS pairs, read by ``toucan.deck.corner_value``.

===========================================================  ==========
Event                                                        Time
===========================================================  ==========
reset_b released                                             20 ns
detector armed                                               40 ns
gate opens, pump, detector and duty buffer released           80 ns
largest time step 12.5 ps from                               416.25 ns
first of the 100 held cycles                                 about 426 ns
1% reference period step                                     931.25 ns
0.5 ns reference phase step, 60 stretched cycles later       1234.25 ns
end, 54 stretched cycles later                               1506.95 ns
===========================================================  ==========

The largest step is 20 ps outside the held cycles. The held cycles are the 100 before the period step, and the bandwidth is the decay of the phase error
after the period step, up to the phase step. The model runs the same order
(``model_steps(..., period_first=True)``).

Settling
--------

Starting the integrator at its settled level does not remove the duty loop's ringing after its
release. The table gives 25 ns windows of the 25 ps tt run (``build/sim/loop_final_tt``, below,
with 50 ps before the held cycles), taken from its loop.raw with ``toucan.edges.duty_cycle``,
``toucan.edges.phase_errors`` and the means of the saved integrator and control voltages.

================  ==========  ===============  ===============
After gate (ns)   Duty (%)    Integrator (V)   Phase error (ps)
================  ==========  ===============  ===============
0 to 25           49.67       0.9575           -176.8
50 to 75          54.13       0.9388           -6.7
100 to 125        55.54       0.9338           5.2
150 to 175        50.59       0.9555           9.4
200 to 225        49.38       0.9608           4.9
250 to 275        49.99       0.9572           -2.8
300 to 325        50.52       0.9559           1.1
350 to 375        50.77       0.9572           1.4
400 to 425        50.31       0.9594           2.9
500 to 525        50.27       0.9596           3.3
600 to 625        50.28       0.9595           3.6
700 to 725        50.28       0.9595           3.6
================  ==========  ===============  ===============

The integrator falls by 26 mV within 100 ns of the release and the duty cycle peaks at 57%, so
the ring comes from the loop's start and not from the integrator's level. The phase error is
within 10 ps from 50 ns after the gate opens. A first try with 30 settling cycles (below) held
from 150 ns after the gate opened and gave a duty of 50.198% and 50.281% over the first and
second halves of its held cycles and a phase error of 1.71 and 2.99 ps, against 50.28% settled,
so the bench keeps 70 settling cycles. The halves of the held cycles of that run:

==============  ==========  ===============  ===============
Held cycles     Duty (%)    Integrator (V)   Phase error (ps)
==============  ==========  ===============  ===============
first 50        50.347      0.9592           2.63
last 50         50.288      0.9595           3.30
all 100         50.318      0.9593           2.96
==============  ==========  ===============  ===============

The duty cycle still drifts by 0.06% between the halves. The earlier bench held from 80 cycles
after the release of the integrator preset, and its raw file was not kept, so its halves are not
given.

Time step
---------

Over the held cycles, where the alternation is read, two ideal sources in quadrature (a sine and
a cosine at 7.4e10 rad/s) each drive 1 pF, and their truncation error keeps every step at about
12 ps or less (``toucan.deck.step_guard``). The bench reads its own time points and fails when a
step inside the held cycles exceeds 12.5 ps.

Two larger steps outside the held cycles were tried at tt, with the figures below: 50 ps
everywhere outside them (commit a7a44f6), and 50 ps before them with a second pair of sines at
half the frequency bounding the step near 25 ps over the step responses (commit e8ed7c2, run at
commit 255dad1). Both moved the bandwidth, and the second missed the bandwidth row at fast, so
the bench is back at 20 ps outside the held cycles (commit 6801947 and the one after it). That
configuration, 70 settling cycles from the integrator's level with 20 ps outside the held cycles,
was not run.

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

Before is the bench of commit 2003f57 (80 settling cycles from the integrator preset, 20 ps
largest step outside the held cycles), with the figures of its kept tt run as recorded before.
Every row comes from the extracted delay line and schematic blocks.

* 30 cycles, 50 ps: ``signoff sim signoff/toucan.toml loop --corner tt -j 1 --out
  build/sim/loop_s12_tt``, with 30 settling cycles and a 50 ps largest step everywhere outside
  the held cycles (the bench of commit a7a44f6 as it was before the fit cache). It was the only
  loop run on the machine, beside other simulations.
* 70 cycles, 25 ps: ``signoff sim signoff/toucan.toml loop --corner tt -j 1 --out
  build/sim/loop_final_tt`` at commit 255dad1 (70 settling cycles, 50 ps before the held cycles,
  25 ps over the step responses), run side by side with slow and fast.

==========================  ==================  ==========  ==============  ==========
Figure                      Limit               before      30 cycles, 50   70 cycles,
                                                            ps              25 ps
==========================  ==================  ==========  ==============  ==========
held_cycles                 at least 100        171         122             162
phase_error_ps              at most 30          2.99        2.44            2.96
alternation_ps              at most 50          17.50       16.46           16.86
duty_pct                    48 to 52            50.29       50.24           50.32
bandwidth_mhz               2 to 8              4.23        3.05            5.86
power_mw                    at most 7           4.58        4.58            4.58
model_error_pct             at most 20          38.4        43.8            38.2
model_period_error_pct      at most 20          16.8        47.7            18.6
largest step, held cycles                       12.06 ps    12.07 ps        12.07 ps
largest step, responses                         20 ps       50 ps           24.16 ps
==========================  ==================  ==========  ==============  ==========

The held cycles count from lock to the period step, so they fall with the settling cycles.

With 50 ps over the step responses the bandwidth fell by 28% and the period-step agreement went
from 16.8% to 47.7%. With 25 ps the period-step agreement is within 2 points of before, but the
bandwidth rose by 39%. The bandwidth is the exponential decay of cycles that alternate by about
5 ps after a first deviation of about 50 ps, and it moved from 4.74 to 4.23 MHz between two
earlier runs with the same step (see the records of commit 2003f57), so the step size is not the
only cause. At fast the 25 ps run gave 9.17 MHz against 7.50 MHz before, which misses the
row's 8 MHz, so the 25 ps bound was taken out again.

CPU time
--------

CPU seconds are user and system time of the whole ``signoff sim`` command from
``/usr/bin/time``, and the deck's own time as the bench prints it (``cpu_s``, the ngspice child
alone). ``fit_cpu_s`` is the fit or the cache read.

=========  ====================  ===========  ===========  ==========  ========  ==========
Corner     Run                   Simulated    Time points  Deck (s)    Fit (s)   In all (s)
=========  ====================  ===========  ===========  ==========  ========  ==========
tt         before                1.557 us     105026       not given   not given 2167
tt         30 cycles, 50 ps      1.307 us     71751        1632        171       1809
tt         70 cycles, 25 ps      1.507 us     89899        2515        235       2758
slow       before                1.557 us                  1861        372       2240
slow       70 cycles, 25 ps      1.507 us                  2472        246       2726
fast       before                1.557 us                  2036        378       2420
fast       70 cycles, 25 ps      1.507 us                  2822        282       3114
=========  ====================  ===========  ===========  ==========  ========  ==========

The 25 ps runs of the three corners ran side by side on a machine with about ten other
simulations, and took 28 ms a time point at tt against 22.7 ms for the 30-cycle run alone and
17.3 ms for an earlier before run, so their CPU seconds are not comparable with the before runs.
At tt the run took 14% fewer time points than before (89899 against 105026).

================================  ===============  ===========  ===============
Part, 25 ps at tt                 Time             Time points  Per 100 ns
================================  ===============  ===========  ===============
gate closed, 50 ps                0 to 80 ns       1790         2238
settling, 50 ps                   80 to 416 ns     9391         2793
held cycles, 12.5 ps              416 to 936 ns    50117        9638
period step response, 25 ps       936 to 1234 ns   14963        5021
phase step response, 25 ps        1234 to 1507 ns  13637        5001
================================  ===============  ===========  ===============

The 25 ps guard costs about as many time points as the 20 ps largest step of before (5298 per
100 ns), since its sines keep the step near 20 ps on average. The 50 ps step alone gave 2822 per
100 ns over the responses. The held cycles take 56% of the time points, about 15 CPU minutes
alone at 17.3 ms a point. The bench cannot reach its 22 CPU minutes a corner while the held
cycles keep 12.5 ps and the fit costs 3 to 4 minutes: even with 50 ps over everything else the
30-cycle run took 30 CPU minutes alone.

The longest run, fast with 25 ps over the responses, took 48.8 minutes of wall time beside the
other two corners. With 20 ps outside the held cycles the run has about 12% more time points
(5298 against 5000 per 100 ns over the responses, and about 5300 against 2800 before the held
cycles), so the loop's ``minutes`` are 165, three times 48.8 minutes with that 12% added, rounded
up.

Slow and fast
-------------

``signoff sim signoff/toucan.toml loop --corner C -j 1 --out build/sim/loop_final_C`` at commit
255dad1 (25 ps over the responses), the three corners side by side. Before is commit 2003f57.

============================  ==============  ==========  ==========  ==========  ==========
Figure                        Limit           slow        slow        fast        fast
                                              before      25 ps       before      25 ps
============================  ==============  ==========  ==========  ==========  ==========
held_cycles                   at least 100    170         162         171         161
phase_error_ps                at most 30      6.78        7.72        2.66        2.67
alternation_ps                at most 50      18.61       25.82       16.09       17.06
duty_pct                      48 to 52        50.33       50.38       50.30       50.28
bandwidth_mhz                 2 to 8          3.21        3.19        7.50        9.17
power_mw                      at most 7 (tt)  4.27        4.27        5.56        5.56
model_error_pct               at most 20      62.5        62.4        18.8        24.6
model_period_error_pct        at most 20      16.4        17.2        16.5        22.0
largest step, held cycles                     12.06 ps    12.06 ps    12.07 ps    12.07 ps
control over held cycles                      0.9068 V    0.9068 V    0.9813 V    0.9813 V
integrator over held cycles                   1.0118 V    1.0114 V    0.9179 V    0.9179 V
============================  ==============  ==========  ==========  ==========  ==========

At fast the bandwidth and both model rows moved past their limits with the 25 ps bound. At slow
the alternation over the held cycles, which kept 12.5 ps, rose from 18.61 to 25.82 ps, and the
cause was not looked into.

Fit cache
---------

``toucan.fit.measure_cached`` keeps the fit's result in ``build/fitcache/KEY.json``. The key is a
SHA-256 over the header and the netlist (comment and blank lines left out, and every included
file inside the project hashed in place of its path, so that two run folders give the same key),
the supply, the sources of ``toucan.fit``, ``toucan.model`` and ``toucan.edges``, and every
``model/*.sv`` and ``spice/*.spice``. A file lock on ``KEY.lock`` makes a bench that finds the
other one measuring wait for it, and an entry is written to a temporary file and renamed. A
garbled or partial entry, one for another key or one with a value that is not a finite number
stops the bench. Files outside the project, such as the PDK's, are taken by path, so a changed
PDK needs ``build/fitcache`` emptied. Both benches print ``fit_cached``.

The model bench at tt after the loop bench at tt, ``signoff sim signoff/toucan.toml model
--corner tt -j 1 --out build/sim/model_hit_tt``, read the loop's entry (``fit_cached=1``) and took
3.6 CPU seconds in all, against 181 s for a run that measures (the bench's recorded time). Its
figures match the earlier model run at tt (bandwidth_min_mhz 1.28, missed and pending as before).
The fit cost 235 s in the loop run at tt beside the other two corners, so the cache saves 3 to 4
CPU minutes a corner of whichever of the two benches runs second.

Not run
-------

The bench as committed (70 settling cycles from the integrator's level, 20 ps outside the held
cycles) was not run at any corner, so its figures and CPU time are not given. The model
bench with a miss was not repeated for this change. The run from reset with the logic
(benches/records.toml, bench looplogic) was not run. ``signoff run`` was not run.
