Noise bench CPU
===============

The noise bench (benches/noise.py) gives rj_rms_ps for the random_jitter row at tt, slow and
fast. The architecture's CPU table allows it 5 CPU-minutes a corner. Every time below is user
and system time from ``/usr/bin/time -f 'cpu %U user %S sys %e wall'`` around ``signoff sim
signoff/toucan.toml noise --corner C -j 1 --out build/sim/NAME``, or the wall time between a
run's files where one ngspice process ran alone, on a machine with 8 cores and a load of 9 to 11
from other simulations. Extracted delay line, every other block schematic.

Where the time goes
-------------------

.. list-table::
   :header-rows: 1

   * - Part at tt
     - Before (commit 7c4787d)
     - After
   * - lock search, seven 36 ns transients of the line
     - 38 s
     - none, the level is given per corner
   * - warm-up, power-up to 40 ns
     - in every transient, at 20 ps
     - once, 28 s, at 100 ps
   * - baseline
     - 144 s, 0 to 261 ns at 20 ps
     - 159 s, 40 to 231 ns at 12.5 ps
   * - kicked runs
     - two at once, 330 s of wall time, 0 to 261 ns at 20 ps
     - one, 158 s, 40 to 231 ns at 12.5 ps
   * - device noise (.noise and op)
     - 4 s
     - 5 s
   * - whole command, CPU
     - 537 s
     - 325 s

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, CPU
     - After, CPU
     - Output folder of the after run
   * - tt
     - 537 s (run here), 627 s (earlier record)
     - 325 s, and 490 s for the same run later
     - build/sim/noise_final_tt, build/sim/noise_check_tt
   * - slow
     - 588 s (earlier record)
     - 283 s
     - build/sim/noise_final_slow
   * - fast
     - 927 s (earlier record)
     - 346 s
     - build/sim/noise_final_fast

What was changed
----------------

- The lock search is gone. The command gives each corner's lock overdrive, the values the search
  had found (0.338, 0.432 and 0.407 V), and the bench fails when tap 8 ends more than 150 ps from
  one period.
- The warm-up is simulated once with the step bounded at 100 ps, and the baseline and the kicked
  run restart from its node voltages with ``.ic``, so neither repeats it.
- The monostable kicks share their cycles with the output buffer and spine kicks, which cuts the
  schedule from 33 to 27 kick cycles, with one idle cycle after the line's kicks.
- The run with every charge doubled, which gave only the linearity figures, is no longer made.
- The kicked run follows the baseline instead of running beside a second one, so the bench runs
  one simulation at a time.
- The step in the baseline and the kicked run is bounded at 12.5 ps, 200 steps a doubled-clock
  cycle, where it was 20 ps. Each kick's shift is read from these runs' edges, and at 20 ps every
  spine and tap edge of the earlier runs was crossed by a 20 ps step.

The CPU time of one and the same run depends on how busy the machine is. The baselines took
10.4 ms of wall time a time point in the before run, 10.1 ms in the first after run and 13.6 ms in the
second, so the first after run and the before run were made under a similar load. In time
points, the before run's three transients at tt held 42 137 and the after run's two hold 31 836,
besides the search before and the warm-up after.

Why 5 minutes is not reached
----------------------------

The step bound decides the cost. The restarted runs take a point every 12.1 ps on average (82
points a nanosecond), so almost every step is at the bound, and each point costs about 9.5 ms of
CPU for the path's transistors and the extracted line's capacitors. Each of the two runs covers
191 ns: 18 cycles of line kicks, one read on each wave, one idle cycle, 8 cycles of monostable
and output kicks, and the control kick with the 10 cycles its settled shift needs. At tt the
two runs took 159 s and 158 s of wall time and the warm-up and the device noise 28 s and 5 s,
about 11 s of each ngspice process going to reading the models and netlist and the first
operating point. The same version with the step bounded at 20 ps (KICK_STEP set to 20 ps for
that run only, ``--out build/sim/noise_step20_tt``, 53 points a nanosecond) took 227 CPU seconds
at tt and gave 2.661 ps against 2.623 ps, so the 12.5 ps bound alone costs about 100 CPU seconds
a corner.
Meeting 300 s at 12.5 ps would take fewer kicks or a shorter control tail, which would change
what the estimate measures, so neither was done. The bench's minutes stay at 45: the longest
corner's run, 346 s at fast, would take 14.4 minutes on a machine 2.5 times slower, under a
third of 45.
