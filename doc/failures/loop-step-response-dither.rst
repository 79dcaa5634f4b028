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
   The dither's causes were found and the period-2 part removed in the circuit (the divider's
   clock load, doc/failures/loop-period-two-dither.rst). What remains at tt and fast is the
   pump's amplifiers ringing. The bench keeps its start and step guard, and reads the bandwidth
   over the whole decay as below. With the divider's clock buffer, and the 1 kOhm control filter
   of doc/attempts/control_ripple-1.rst that was later taken out, the fast deck read 6.08 and
   5.88 MHz with two different step guards over the held cycles, 3.3% apart. The clean-clone CI
   run of commit 71c8c91, without the filter and with a third guard, of three sources
   (doc/failures/loop-step-guard.rst), read 5.97 MHz at fast, 7.06 MHz at tt and 3.00 MHz at
   slow. Its fast phase-step and period-step agreements were 27.6% and 18.3%.

Open
   The bandwidth and the model rows at fast depend on where the dither falls against the steps.
   A least-squares fit of A r^n + B (-1)^n + C to the first 50 cycles after the period step, with
   r scanned from 0.3 to 0.99, read from the same two pairs of waveforms outside the bench, gave
   4.91 and 4.82 MHz at tt, 3.00 and 3.02 MHz at slow and 6.62 and 6.76 MHz at fast, so a fit over
   the whole decay with the dither as its own term agreed between the two starts within 3%. Over
   the first 20 cycles the same fit gave 3.94 and 4.31, 2.54 and 2.44, 6.11 and 5.14 MHz, so the
   decay is not a single exponential and the figure depends on the cycles fitted.

   The loop bench now reads its bandwidth with that fit (``toucan.edges.decay_bandwidth``) over
   the 50 cycles from the first stretched cycle, with r refined between the steps of the scan and
   the reference frequency taken from the times of those cycles. Fifty cycles take the slow
   corner's decay (r = 0.909) to about 1% and end 10 cycles before the phase step, and a fit over
   all 58 cycles before the phase step reads within 1.5% of it at every corner. Both model rows
   now remove each response's own fitted alternating term before the comparison (doc/model.rst,
   Comparison with transistors), where their figures on these runs are given.

   The table gives re-reads of the ``signoff sim signoff/toucan.toml loop --corner CORNER`` runs
   at each corner of the current tree (extracted line, schematic of every other block), with no
   new simulation. The fast run is the last of the five above.

   =================================  =========  =========  ==========
   Figure                             tt         slow       fast
   =================================  =========  =========  ==========
   bandwidth, 90% to 10% fit          4.24 MHz   3.21 MHz   5.13 MHz
   bandwidth, 50-cycle fit            4.90 MHz   3.01 MHz   5.54 MHz
   the same fit over 20 cycles        3.95 MHz   2.55 MHz   5.21 MHz
   alternating term B, 50 cycles      2.05 ps    2.62 ps    1.07 ps
   residual rms, 50 cycles            3.06 ps    1.20 ps    4.33 ps
   =================================  =========  =========  ==========

   At tt and slow the 50-cycle fit reads within 2% of its readings on the first two runs. At fast
   it reads 5.54 MHz against 6.62 and 6.76 MHz there, and the clock selector's reset lies between
   those runs and this one. Whether the reset changed the fast loop or the fit follows the dither
   that is not of period 2 (4.3 ps rms of residual, against 1.2 to 3.1 ps at the other corners,
   and B over 20 cycles 0.42 ps against 1.07 ps over 50) was not established, since no second
   fast run of the current tree was read.
