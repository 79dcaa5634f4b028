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
