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
   * - now
     - 2.175 us: started at the lock point, 40 ripple periods from 170 ns
     - only with ``--line``, outside CI
     - 12.5 ps
     - 2840
   * - 10 periods, not kept
     - 675 ns: the same start, 10 ripple periods from 170 ns
     - none
     - 12.5 ps
     - 923

The "now" figure is the loop deck's cpu_s in ``make ripple``, which took 2927 CPU seconds and
2929 s of wall time with the line deck. The 10-period run is ``/usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml
ripple --corner tt -j 1 --out build/sim/ripple_d``, which gave 925.1 s user, 1.7 s system and
964 s of wall time with about ten other simulations on the machine's eight cores. The bench's own
cpu_s (ngspice alone) was 923 s. The earlier rows are the bench's cpu_s from the runs recorded in
doc/ripple.rst. The bench's time-out is 150 minutes, three times the 49 minutes of wall time of its run.

The same deck's speed varies with the machine's load. Runs A, B and C of doc/ripple.rst simulate
the same 625 ns at the same step and took 709, 935 and 803 CPU seconds. The 10-period run's 923 s
are 1.37 CPU seconds per simulated nanosecond, and at run A's 1.13 it would take 765 s.

The saving comes from the start at the lock point instead of 400 ns from it, and from the line
deck leaving CI. The bench stays over its 15 CPU-minutes: 10 ripple periods would fit (923 s) but
read 40.6 ps where 40 periods read 43.6 ps (doc/ripple.rst).
