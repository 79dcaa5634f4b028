CPU time of CI
==============

CI's CPU budget is 240 CPU minutes, faults included, with 200 as the target. The CPU table of the
architecture note gives every bench a line of CPU minutes a run, priced from measured speeds, and
a bench's line of the budget is that line times the runs CI makes of it.

The clean-clone CI run of commit d8e29c6 (``.ci/run`` with an empty HOME and ../shared beside it,
8 cores) took 3857 s of wall time and 375.9 CPU minutes, the user and system time of CI's own
processes. It ended in SIGNOFF OPEN for toucan and SIGNOFF PASS for delayline. Each run folder's
share was sampled from /proc by ``python -m toucan.cpushare``. One loop bench run of 48.1 CPU
minutes outside CI shared the machine for the first part of the run, so about nine simulations
shared the eight cores there. That run is not in the 375.9.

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
     - 154.9
     - 41.2%
     - 22
     - 66
   * - toucan spec pump
     - 10
     - 37.3
     - 9.9%
     - 1
     - 10
   * - toucan spec modes
     - 3
     - 32.4
     - 8.6%
     - 6
     - 18
   * - toucan spec ripple
     - 1
     - 26.6
     - 7.1%
     - 15
     - 15
   * - toucan spec noise
     - 3
     - 25.0
     - 6.7%
     - 5
     - 15
   * - toucan spec duty
     - 19
     - 17.5
     - 4.7%
     - 0.6
     - 11.4
   * - toucan spec taps
     - 10
     - 16.3
     - 4.3%
     - 1.5
     - 15
   * - fault pump_loop_capacitor_slip (run spec model)
     - 3
     - 14.9
     - 4.0%
     - 26 for the four faults
     -
   * - toucan spec model
     - 3
     - 13.9
     - 3.7%
     - 6
     - 18
   * - fault duty_ota_inputs_swapped (run spec duty)
     - 10
     - 13.0
     - 3.5%
     - in the 26 of the faults
     -
   * - delayline spec line
     - 4
     - 9.4
     - 2.5%
     - 4
     - 16
   * - outside signoff
     -
     - 9.0
     - 2.4%
     -
     -
   * - toucan spec flow
     - 1
     - 3.2
     - 0.9%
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

The folders add up to 373.6 of the 375.9 CPU minutes. The window, divider, refloss, tapsample and
clockselect benches hold no row, so ``signoff run`` does not run them, and the equalizer is not
built. The longest single runs are the three loop corners, about 45 to 50 minutes of wall time
each in this run.

The CPU time of one and the same deck moves with the simulations beside it and with the machine's
own speed. Eight copies of a loop deck at once took 1.46 times the CPU time of two at once, and
two copies took about a fifth more an hour later (doc/attempts/ci_cpu_budget-3.rst). CPU minutes
therefore compare only between runs made close together, and time points compare at any time.
The same loop, pump, duty and modes decks took 14 to 40% less CPU time in the CI run of commit
22b9d67 than in that of commit 09f706e (doc/attempts/ci_cpu_budget-4.rst).

Against the CI run of commit 22b9d67 (287 CPU minutes and 2841 s), two benches grew in work. The
modes bench's sequence takes 15% more time points for the reference lost in bypass (doc/modes.rst),
and every block fit runs one more deck for the model's line history (34.3 CPU seconds at tt), about
a sixth more fit time, which the model bench, its fault and the loop bench carry. The pump, duty,
taps and noise decks did not change and took 5 to 31% more CPU time than in that run, with the
extra simulation beside them and the machine's own speed.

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
  fast figures, so it was not kept (doc/attempts/ci_cpu_budget-4.rst).
- The loop with the logic acting in it took 74 to 102 CPU minutes a corner, so CI runs the loop
  with the band given and the logic's outputs driven by the bench (row loop_logic_in_ci,
  doc/failures/loop-cpu-time.rst).
- The pump bench presets control to the corner's settled level and keeps 100 cycles, because a
  mismatch sample needs about 60 to settle before its 40 measured ones
  (doc/failures/pump-bench-settling.rst).

The loop's 100 held cycles at a 12.5 ps step take about 15 CPU minutes a corner alone, and every
change before its steps has moved the fast step responses through the loop's period-2 dither
(doc/failures/loop-step-response-dither.rst), so the loop's line waits for step-response figures
that are robust to that dither.
