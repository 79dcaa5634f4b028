CPU time of CI
==============

CI's CPU budget is 240 CPU minutes, faults included, with 200 as the target. The CPU table of the
architecture note gives every bench a line of CPU minutes a run, priced from measured speeds, and
a bench's line of the budget is that line times the runs CI makes of it.

The clean-clone CI run of commit 8769058 (``.ci/run`` with an empty HOME and ../shared beside it,
8 cores, nothing else running) took 3239 s of wall time and 338.5 CPU minutes, the user and system
time of CI's own processes. It ended in SIGNOFF OPEN for toucan and SIGNOFF PASS for delayline.
Each run folder's share was sampled from /proc by ``python -m toucan.cpushare``.

.. list-table::
   :header-rows: 1

   * - Run folder
     - Runs
     - CPU minutes
     - Share of CI
     - CPU table, minutes a run
     - Line of the budget
   * - toucan spec loop
     - 3
     - 137.6
     - 40.6%
     - 22
     - 66
   * - toucan spec modes
     - 3
     - 31.5
     - 9.3%
     - 6
     - 18
   * - toucan spec pump
     - 10
     - 29.3
     - 8.7%
     - 1
     - 10
   * - toucan spec ripple
     - 1
     - 25.3
     - 7.5%
     - 15
     - 15
   * - toucan spec noise
     - 3
     - 21.5
     - 6.4%
     - 5
     - 15
   * - toucan spec duty
     - 19
     - 19.5
     - 5.8%
     - 0.6
     - 11.4
   * - toucan spec taps
     - 10
     - 16.5
     - 4.9%
     - 1.5
     - 15
   * - outside signoff
     - 
     - 15.0
     - 4.4%
     - 
     - 
   * - toucan spec model
     - 3
     - 12.6
     - 3.7%
     - 6
     - 18
   * - fault duty_ota_inputs_swapped (run spec duty)
     - 10
     - 12.3
     - 3.6%
     - in the 26 of the faults
     - 
   * - fault pump_loop_capacitor_slip (run spec model)
     - 3
     - 11.4
     - 3.4%
     - 26 for the four faults
     - 
   * - delayline spec line
     - 4
     - 8.7
     - 2.6%
     - 4
     - 16
   * - toucan spec flow
     - 1
     - 2.6
     - 0.8%
     - 8
     - 8
   * - logic, and its fault
     - 2
     - 0.2
     - 0.1%
     - 2, the fault in the 26
     - 2
   * - delayline DRC, LVS, extraction and layout fault
     -
     - no line of its own in the shares
     -
     - the fault in the 26
     -
   * - equalizer, window, divider, refloss, tapsample, clockselect
     - 18 in the table
     - not run in CI
     -
     - 0.5
     - 9

The folders add up to 344.0 CPU minutes. The window, divider, refloss, tapsample and clockselect
benches hold no row, so ``signoff run`` does not run them, and the equalizer is not built. The
longest single runs are the three loop corners, about 45 to 50 minutes of wall time each.

The CPU time of one and the same deck moves with the simulations beside it and with the machine's
own speed. Eight copies of a loop deck at once took 1.46 times the CPU time of two at once, and
two copies took about a fifth more an hour later (doc/attempts/ci_cpu_budget-3.rst). CPU minutes
therefore compare only between runs made close together, and time points compare at any time.
Against the CI run of commit d8e29c6 (375.9 CPU minutes and 3857 s), the loop's step guard now
has three sources and takes shorter steps over the held cycles, which gave 16% more time points
there and 5% more CPU time on a cut of the tt deck (doc/failures/loop-step-guard.rst). The loop's
folder took 137.6 CPU minutes, against 154.9 in that run and 135.7 in the run of commit 71c8c91,
which had other simulations beside it.

What was tried
--------------

- The benches were cut toward their lines: the loop from a control preset with its held cycles and
  both steps in one run, the ripple bench from the lock point with the line's own deck out of CI,
  the pump, taps and duty benches from their settled points, and the model bench fitting each
  block once a corner (doc/attempts/ci_cpu_budget-1.rst).
- A settled duty integrator at the loop's start, larger steps over the loop's step responses and a
  block fit shared by the loop and model benches were not taken. The steps moved the bandwidth,
  and benches share no results. Shorter fit decks saved about 8 CPU seconds a fit
  (doc/attempts/ci_cpu_budget-2.rst).
- Device bypass gave a wrong operating point. Fewer simulations at once lower the CPU minutes read
  but not the work, and lengthen the wall time (eight copies of a 150 ns loop cut at once finished
  in 214 s of wall time, four copies at once in 181 s), so CI runs as many as the machine has
  cores. A loop start at the settled levels took 14% of the time points off but moved the fast
  step responses (doc/attempts/ci_cpu_budget-3.rst).
- The ripple bench's window of 10 ripple periods from 320 ns was kept. A step guard of three
  sources over the loop's held cycles took about a quarter of the iterations off them but moved the
  fast figures through the period-2 dither, so it was not kept then (doc/attempts/ci_cpu_budget-4.rst).
  With the dither removed it is the loop's guard, for its bound rather than its cost.
- The loop with the logic acting in it took 74 to 102 CPU minutes a corner, so CI runs the loop
  with the band given and the logic's outputs driven by the bench (row loop_logic_in_ci,
  doc/failures/loop-cpu-time.rst).
- The pump bench presets control to the corner's settled level and keeps 100 cycles, because a
  mismatch sample needs about 60 to settle before its 40 measured ones
  (doc/failures/pump-bench-settling.rst).

The loop's 100 held cycles at a 12.5 ps step take about 15 CPU minutes a corner alone. The
period-2 dither that moved the fast step responses with every change of time points is gone with
the divider's clock buffer (doc/failures/loop-period-two-dither.rst), so a cheaper loop start or
larger steps over the step responses can be tried again against the robust bandwidth read.
