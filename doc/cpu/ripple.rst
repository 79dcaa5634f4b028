Ripple bench CPU time
=====================

The ripple bench runs once in CI, at tt. Its budget is 15 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Loop deck
     - Line deck
     - Largest step
     - CPU seconds
   * - before
     - 2.57 us: preset, lock near 400 ns, 40 ripple periods from 550 ns
     - 360 ns, in every run
     - 20 ps
     - 2624
   * - before, step at 12.5 ps
     - the same
     - the same
     - 12.5 ps
     - 3963
   * - 40 periods from 170 ns
     - 2.175 us: started at the lock point, 40 ripple periods from 170 ns
     - only with ``--line``, outside CI
     - 12.5 ps
     - 2840
   * - 10 periods from 170 ns, not kept
     - 675 ns: the same start, 10 ripple periods from 170 ns
     - none
     - 12.5 ps
     - 923
   * - 10 periods from 370 ns with a step guard, not kept
     - 880 ns: the same start, 10 ripple periods from 370 ns
     - none
     - 20 ps to 365 ns, then the two-source step guard at 12.5 ps
     - 2228
   * - now
     - 825 ns: the same start, 10 ripple periods from 320 ns
     - none
     - 12.5 ps
     - 1789

The "now" figure is the loop deck's cpu_s in ``make ripple``, which took 2927 CPU seconds and
2929 s of wall time with the line deck. The 10-period run is ``/usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml
ripple --corner tt -j 1 --out build/sim/ripple_d``, which gave 925.1 s user, 1.7 s system and
964 s of wall time with about ten other simulations on the machine's eight cores. The bench's own
cpu_s (ngspice alone) was 923 s. The earlier rows are the bench's cpu_s from the runs recorded in
doc/ripple.rst. The bench's time-out is 150 minutes, three times the 49 minutes of wall time of its run.

The same deck's speed varies with the machine's load. Runs A, B and C of doc/ripple.rst simulate
the same 625 ns at the same step and took 709, 935 and 803 CPU seconds. The 10-period run's 923 s
are 1.37 CPU seconds per simulated nanosecond, and at run A's 1.13 it would take 765 s.

The saving comes from the start at the lock point instead of 400 ns from it, from the line deck
leaving CI, and from a window of 10 ripple periods after the duty integrator has settled
(doc/ripple.rst, Window). The window at 320 ns gave 42.5 ps. The "now" run is ``/usr/bin/time
-f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml ripple --corner tt -j 1 --out
build/sim/ripple10b``, 1792.8 s user and 3.1 s system, with three loop benches on the machine.
The run with the step guard (``--out build/sim/ripple10``, alone on the machine) gave 42.4 ps and
cost more than the whole run at 12.5 ps. On 60 ns cuts of its deck run side by side with
``rusage``, a 20 ps bound took 13717 newton iterations, a 12.5 ps bound 19088, and the
two-source guard from 5 ns 27531, with 2108 of its 7732 time points rejected. A guard of three
sources took 21095 iterations on the same cut with 89 rejected, but the loop bench keeps its
two-source guard (doc/attempts/ci_cpu_budget-4.rst).
The bench still runs over its 15 CPU-minutes, and the row ci_cpu_budget of signoff/pending says
by how much in CI.
