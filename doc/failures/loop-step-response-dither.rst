Loop bench: step-response figures at fast move with the phase of a period-2 dither
==================================================================================

A trial of a shorter start for the loop bench (doc/attempts/ci_cpu_budget-3.rst) left every tt
figure within a few tenths of a picosecond or a percent of the CI run's, but at fast the bandwidth
went from 7.50 to 5.23 MHz, the phase-step agreement from 18.8 to 35.1% and the period-step
agreement from 16.5 to 26.1%, with the circuit, the corner and the steps unchanged.

Cause
   At fast the locked loop does not settle to a fixed point. Control alternates by about 0.7 mV
   from one reference cycle to the next and the phase error by about ±5 ps. The first cycles after
   the period step were -49.8, -34.5, -36.6, -24.7 ps in the CI run and -39.9, -44.4, -23.4,
   -33.3 ps with the new start: the same decay with the dither the other way round. The bandwidth
   is an exponential fit between 90% and 10% of the first cycle's deviation, and at 7.5 MHz the
   error decays in about four cycles, so the fit holds only a few cycles and the dither's sign on
   the first of them moves it. The same fit on pairs of adjacent cycles averaged gives 4.79 and
   4.74 MHz at tt, 3.36 and 3.31 MHz at slow, but 9.05 and 7.45 MHz at fast, so averaging pairs
   alone does not make the fast figure stable. Both model comparisons read the same cycles.
   These figures come from the two runs' saved waveforms, read again with ``toucan.edges`` outside
   the bench.

   A 320 ns cut of the CI run's fast loop deck (``ngspice -b`` on a copy of
   ``build/signoff/toucan/spec/loop/fast/loop.sp`` of the CI run of commit cefe499, with the
   reference path's nodes saved, 200 to 318 ns read) shows where the swing comes from. The
   clockin delay alternates between 109.28 and 110.67 ps from one reference cycle to the next, so
   1.4 ps of the swing comes from the reference path. The divider on ref_clock has a state of that
   period, but it was not confirmed as the cause. Stage
   0 and the line move tap 0 by another 2 ps from cycle to cycle. The phase error swings by up to
   ±7 ps and its pattern turns over within tens of cycles (4.5, -8.7, 4.5, -6.9 ps at 200 ns, 0.5,
   2.8, 0.9, 3.2 ps at 250 ns), with control alternating by 0.3 to 0.7 mV, so most of the swing is
   the loop's own, not the reference path's. Its mechanism was not established.

   A second trial changed nothing but the time points inside the held cycles, before both
   steps: the step guard over them had three sources instead of two (doc/attempts/ci_cpu_budget-4.rst).
   Every tt and slow figure stayed within 0.6 ps, 0.01 MHz or 0.2 points of the CI run's, but at
   fast the bandwidth read 6.59 MHz, the phase-step agreement 23.6% and the period-step agreement
   21.6%. The clock selector's reset, which adds four transistors to each of its flops and drives
   a reset from the bench until 40 ns before the release, moved the fast run again while tt stayed
   within 0.01 ps, 0.005 MHz and 0.04 points (``signoff sim ... loop`` at tt and fast on the tree
   with the reset). Five fast runs with the same loop, corner and steps are now on record:

   ===========================================================  =========  ==========  ===========
   Fast run                                                     bandwidth  phase step  period step
   ===========================================================  =========  ==========  ===========
   the bench as it stands (CI)                                  7.50 MHz   18.8%       16.5%
   shorter start (ci_cpu_budget-3)                              5.23 MHz   35.1%       26.1%
   settled integrator, 25 ps over the steps (ci_cpu_budget-2)   9.17 MHz   24.6%       22.0%
   three-source guard over the held cycles (ci_cpu_budget-4)    6.59 MHz   23.6%       21.6%
   the clock selector with its reset                            5.13 MHz   28.2%       19.1%
   ===========================================================  =========  ==========  ===========

   Both model rows are met at fast only in the first of them, and the period-step row in the
   first and the last.

Fix
   Not made. The bench keeps the start and step guard whose figures are on record, and neither
   trial was taken.

Open
   The bandwidth and the model rows at fast depend on where the dither falls against the steps.
   A least-squares fit of A r^n + B (-1)^n + C to the first 50 cycles after the period step, with
   r scanned from 0.3 to 0.99, read from the same two pairs of waveforms outside the bench, gives
   4.91 and 4.82 MHz at tt, 3.00 and 3.02 MHz at slow and 6.62 and 6.76 MHz at fast, so a fit over
   the whole decay with the dither as its own term agrees between the two starts within 3%. Over
   the first 20 cycles the same fit gives 3.94 and 4.31, 2.54 and 2.44, 6.11 and 5.14 MHz, so the
   decay is not a single exponential and the figure depends on the cycles fitted. The residual at
   fast is 4.3 to 4.5 ps rms, so the dither there is not purely of period 2. The bench's bandwidth
   is not changed to that fit yet. The model rows, which read the same first cycles, are the
   subject of the model's own work (doc/model.rst), whose comparison metric stays as it is
   defined there.
