CPU time of CI
==============

CI's CPU budget is 240 CPU minutes, faults included, with 200 as the target. The CPU table of the
architecture note gives every bench a line of CPU minutes a run, priced from measured speeds, and
a bench's line of the budget is that line times the runs CI makes of it.

The clean-clone CI run of commit d89ca79 (``.ci/run`` with an empty HOME and ../shared beside it,
8 cores, nothing else running) took 4081 s of wall time and 375.2 CPU minutes, the user and
system time of CI's own processes. It ended in SIGNOFF OPEN for toucan, every failed row on the
pending list and all three planted faults caught, and SIGNOFF PASS for delayline. Each run
folder's share was sampled from /proc by ``python -m toucan.cpushare``.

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
     - 113.9
     - 30.5%
     - 22
     - 66
   * - toucan spec duty
     - 19
     - 54.8
     - 14.7%
     - 0.6
     - 11.4
   * - fault duty_ota_inputs_swapped (run spec duty)
     - 10
     - 40.0
     - 10.7%
     - in the 26 of the faults
     - 
   * - toucan spec modes
     - 3
     - 36.7
     - 9.8%
     - 6
     - 18
   * - toucan spec pump
     - 10
     - 29.8
     - 8.0%
     - 1
     - 10
   * - toucan spec ripple
     - 1
     - 19.2
     - 5.2%
     - 15
     - 15
   * - toucan spec noise
     - 3
     - 18.9
     - 5.1%
     - 5
     - 15
   * - toucan spec taps
     - 10
     - 16.4
     - 4.4%
     - 1.5
     - 15
   * - fault pump_loop_capacitor_slip (run spec model)
     - 3
     - 12.0
     - 3.2%
     - 26 for the four faults
     - 
   * - toucan spec model
     - 3
     - 11.1
     - 3.0%
     - 6
     - 18
   * - delayline spec line
     - 4
     - 10.7
     - 2.9%
     - 4
     - 16
   * - outside signoff
     - 
     - 5.5
     - 1.5%
     - 
     - 
   * - toucan spec flow
     - 1
     - 2.3
     - 0.6%
     - 8
     - 8
   * - toucan spec window
     - 3
     - 1.5
     - 0.4%
     - 0.5
     - 1.5
   * - logic, and its fault
     - 2
     - 0.2
     - 0.0%
     - 2, the fault in the 26
     - 2
   * - delayline DRC, LVS, extraction and layout fault
     - 
     - no line of its own in the shares
     - 
     - the fault in the 26
     - 
   * - equalizer, divider, refloss, tapsample, clockselect
     - 15 in the table
     - not run in CI
     - 
     - 0.5
     - 7.5

The folders add up to 372.9 CPU minutes. The divider, refloss, tapsample and clockselect benches
hold no row, so ``signoff run`` does not run them, and the equalizer is not built. The window
bench runs in CI since it holds row preset_error. The spec figures are those of the run of commit
fce5311, whose decks this run repeated; that run took 344.9 CPU minutes with the same decks but
for the preset fit, and the faulted model bench, which now runs to its end, took 12.0 against
6.3.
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
