CPU time of the modes bench
===========================

The modes bench (doc/modes.rst) has 6 CPU minutes a corner in the CPU table of the architecture
note. One run is the replay in Icarus, one 80 ns run of the control search (the start level is
within 10 ps, so the search stops after it) and the sequence deck, which takes nearly all of the
time. The deck's cost follows its simulated length, about 0.14 CPU seconds per nanosecond at tt
both before and after the change.

Measurements
------------

Every run is ``/usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml
modes --corner C -j 1 --out build/sim/NAME`` with one simulation of this bench at a time on a
machine shared with about ten others. CPU is user plus system time of the whole command. The runs
before the change were made from the tree of commit 7c4787d.

======  ===============  ==================  ===============  ==================
Corner  before, CPU s    before, deck        after, CPU s     after, deck
======  ===============  ==================  ===============  ==================
tt      633.1            4425.7 ns           312.7            2255.7 ns
slow    594.9            4425.7 ns           323.1            2255.7 ns
fast    1203.1           4425.7 ns           588.5            2255.7 ns
======  ===============  ==================  ===============  ==================

Earlier runs of the old bench gave 802, 698 and 1533 CPU seconds in signoff sim and 676, 766 and
1226 in a CI run.

What was cut
------------

- The 64 settling clocks before each of the five rises of run (1.28 us each) are no longer
  simulated. The duty integrator is held at its settled level and the filter nodes at half supply
  (doc/modes.rst), and 100 ns of each hold and its release are simulated instead of 500 ns of
  settling. This saved about 2 us of deck.
- The replay writes the next mode as soon as run has risen, and standby as soon as bypass has
  reached the clock selector, so every mode lasts the logic's write latency (100 ns with run high
  in times two and times one, 120 ns in bypass). This saved 0.24 us of deck.

The first 400 ns of the old tt deck, run alone with ``ngspice -b`` at a largest step of 200 ps
or 1 ns instead of 50 ps, took 45 and 46 CPU seconds against 56. The edges hold the step near
50 ps anyway, so the largest step stays at 50 ps everywhere.

Minutes
-------

The longest run is fast, 588.5 CPU seconds (about 10 minutes). On a machine 2.5 times slower
with every core busy that is about 25 minutes of wall time, so ``minutes`` is 75, three times
that. At tt and slow a run takes about 5.3 CPU minutes, inside the 6 of the table, and at fast
about 9.8, over it. The fast deck is as long as the others and costs about twice as much, as it
did before the change (1199 against 630 CPU seconds at tt).

Cost at fast
------------

The fast run costs more than tt because of Newton iterations, not time points. The fast
sequence deck has 59271 accepted time points against 53739 at tt over the same 2255.7 ns, but
while the line runs, each point at fast takes 7.4 to 9.6 iterations, against 3.56 with the gate
closed. These counts come from ``ngspice -b`` on copies of the bench's own decks with ``rusage``
added, the fast sequence stopped every 25 ns. That deck took
432565 iterations in all, with 6232 time points rejected. The line runs for about 1575 ns of its
2255.7 ns.

The 80 ns search deck places the cost in the line at the fast corner. The band, the duty loop and
the settling stretches do not cause it.

=======================================  ==========  ========  ========  =============
80 ns deck, largest step 50 ps           iterations  accepted  rejected  per accepted
=======================================  ==========  ========  ========  =============
tt, clock path, band 0                   9144        1838      91        5.0
fast, clock path, band 2                 18584       2089      259       8.9
fast, clock path, band 0                 23043       2191      336       10.5
tt, clockin and line only                8107        1816      39        4.5
fast, clockin and line only              18272       2047      169       8.9
=======================================  ==========  ========  ========  =============

On the fast line alone, abstol 1e-10, vntol 1e-4, chgtol 1e-12, itl4 30 or rshunt 1e9 left the
count between 17595 and 18299. The iterations are therefore spent converging every point across
the line's fast edges, and not in retries after a failed point. None of these options was kept.

A smaller largest step lowers the count on short decks at fast.

==============================  ================  ================  ================
Fast deck                       largest step      iterations        accepted, rejected
==============================  ================  ================  ================
search, 80 ns                   50 ps             18584             2089, 259
search, 80 ns                   45 ps             18414             2237, 257
search, 80 ns                   40 ps             12149             2252, 85
search, 80 ns                   36 ps             12303             2469, 86
search, 80 ns                   33 ps             12661             2646, 44
search, 80 ns                   25 ps             14773             3401, 5
search, 80 ns                   20 ps             17029             4199, 4
sequence, first 300 ns          50 ps             59737             7959, 912
sequence, first 300 ns          40 ps             48892             8817, 571
sequence, first 300 ns          33 ps             51032             10197, 444
==============================  ================  ================  ================

At tt the 80 ns search deck took 10064 iterations at 40 ps against 9144 at 50 ps. The whole
bench at fast with a 40 ps largest step, run with ``signoff sim`` under the same load as a run at
50 ps (about seven simulations on the machine), cost more. It also moved the figures, so the step
stays at 50 ps at every corner. The run at lighter load started on an idle machine, and about
five other simulations were running by its end.

======================  ====================  ====================  ====================
Figure at fast          50 ps, lighter load   50 ps, loaded         40 ps, loaded
======================  ====================  ====================  ====================
runt_pulses             42                    42                    49
shortest_phase_ps       875.1                 875.1                 860.7
held_edges              14                    14                    14
stuck                   1                     1                     1
spine_edges             256                   256                   256
control_v               0.9818                0.9818                0.9818
line_delay_ns           4.9995                4.9995                5.0065
integrator_drift_mv     1.07                  1.07                  -2.76
CPU s                   544.4                 600.9                 661.2
======================  ====================  ====================  ====================

The 40 ps run finds its runts in the same seven 100 ns stretches of the deck as the 50 ps run.
More low phases after the rises of run in times two fall below 1125 ps (14, 8 and 14 against 11,
5 and 13), and the shortest phases move by 10 to 30 ps. The line delay at the same control level
moves by 7 ps. The fast figures therefore depend on the step at that level, which matters once the
handover is mended and the fast count comes near 0.

At tt the deck is the same as before, and a run on this tree gave the figures of doc/modes.rst
(runt_pulses 0, shortest_phase_ps 1126.6, held_edges 8, stuck 1, integrator_drift_mv 0.55,
line_delay_ns 4.9993) in 361.9 CPU seconds under load.

The fast run cannot fit 6 CPU minutes without weakening the figure. It would need about a third
less time with the line running, and those stretches are the windows of the mode changes, the
60 ns that the line gets after each opening of the gate, and the 60 ns before each rise of run,
in which the drift is read. The stretches with the gate closed (standby and the 150 ns after
each change of enable) cost 3.56 iterations a point. Both 150 ns waits together come to about
24000 of the 432565 iterations, and shortening them changes the state in which re-entry starts,
so they were kept.

The full runs above are ``/usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim
signoff/toucan.toml modes --corner fast -j 1 --out build/sim/NAME`` with the extracted line and
schematic blocks. The 40 ps run passed the step through a ``--step`` option of the bench that was
not kept. The slow corner was not run.

Reference lost in bypass
------------------------

The sequence now also loses the reference in bypass, in the bypass that follows times one, and
the deck starts in the last clocks of the first reset so that the clock selector starts from its
own reset. It simulates 2615.7 ns against 2255.7 ns, and its transient took 61977 time points at
tt against 53739 for the bench before, both run on the same day with the same command
(doc/modes.rst). A first order, with bypass entered a second time after the loss in times two,
simulated 2795.7 ns and was replaced.
