ci_cpu_budget, attempt 4
========================

Change
   Two changes, each tried on its own:

   - the ripple bench measures 10 ripple periods from 320 ns, after the duty integrator has
     settled, instead of 40 from 170 ns, at the same 12.5 ps largest step over the whole run;
   - the loop bench's step guard over the held cycles drives three cosines a third of a half turn
     apart instead of a sine and a cosine, which bounds the step as before with far fewer
     rejected time points. Nothing before or after the held cycles changed.

   A first form of the ripple change ran at 20 ps up to 365 ns and put the two-source guard over
   the window alone. It cost more than the whole run at 12.5 ps and was replaced.

Run
   ``signoff sim signoff/toucan.toml ripple --corner tt -j 1 --out build/sim/ripple10b`` on the
   tree with the ripple change, beside the three loop runs below, and ``--out
   build/sim/ripple10`` for the first form, alone on the machine. ``signoff sim
   signoff/toucan.toml loop --corner C -j 1 --out build/sim/loop3_C`` at tt, slow and fast, side by
   side, with the guard change. Cuts of 60 ns of the ripple and loop decks with the guard moved to
   5 ns, two at a time with ``rusage``, gave the iteration counts. Extracted line, schematic
   blocks, on the tree of commit e3309d1 with the changes applied.

Figure
   Ripple bench, against the clean-clone CI run of commit 09f706e (same deck, 40 periods):

   ===================  ======================  =====================  ====================
   Figure               40 periods from 170 ns  10 from 370 ns, guard  10 from 320 ns, kept
   ===================  ======================  =====================  ====================
   jitter_pp_ps         43.63                   42.37                  42.51
   taps_jitter_pp_ps    38.76                   37.85                  37.40
   integrator_drift_mv  3.17                    0.36                   0.35
   time points          179234                  69006                  67994
   CPU s                4522 (CI)               2228 (alone)           1789 (four at once)
   ===================  ======================  =====================  ====================

   On the 60 ns cut of the ripple deck a 12.5 ps bound took 19088 newton iterations, the
   two-source guard 27531 with 2108 of 7732 time points rejected, and three sources 21095 with 89
   rejected and steps of 12.02 ps at most. On the cut of the loop deck (gate closed) two sources
   took 21497 iterations with 2125 rejected and three took 16437 with 92 rejected.

   Loop bench, against the CI run of commit 09f706e:

   ==========================  ===============  ===============  ===============
   Figure                      tt               slow             fast
   ==========================  ===============  ===============  ===============
   held_cycles                 171, 171         170, 170         171, 171
   phase_error_ps              2.99, 2.92       6.78, 7.22       2.66, 2.41
   alternation_ps              17.50, 16.98     18.61, 18.48     16.09, 15.40
   duty_pct                    50.29, 50.29     50.33, 50.33     50.30, 50.30
   bandwidth_mhz               4.23, 4.24       3.21, 3.21       7.50, 6.59
   power_mw                    4.58, 4.58       4.27, 4.27       5.56, 5.56
   model_error_pct             38.4, 38.6       62.5, 62.5       18.8, 23.6
   model_period_error_pct      16.8, 16.7       16.4, 16.5       16.5, 21.6
   held-cycle time points      50117, 49134     50118, 49126
   deck CPU s                  2501, 2499       2508, 2436       2579, 2678
   ==========================  ===============  ===============  ===============

   The CI run had eight simulations at once and the trial four, so only the time points and the
   iterations of the cuts compare.

Reading
   The ripple change is kept. A window of 10 ripple periods read 40.6 ps only while the duty
   integrator settled, and 42.2 to 42.9 ps from any later start in the 40-period waveform
   (doc/ripple.rst, Window). The bench's figure moves from 43.6 to 42.5 ps and the row stays
   missed. The run is about 38% of the 40-period run's length at the same step.

   The guard change is not kept. It would have taken about a quarter of the iterations off the held
   cycles, about 12% of the loop deck, but at fast it turned both met model rows into misses
   (23.6% and 21.6%) and moved the bandwidth by 12%, while tt and slow stayed within a few tenths.
   With the start trial of attempt 3 this makes two changes of the time points alone that move
   the fast step responses through the loop's period-2 dither
   (doc/failures/loop-step-response-dither.rst). No change before the steps can be taken into
   the loop bench until those figures are made robust to it.

   The clean-clone CI run of commit 22b9d67, which holds the ripple change alone, took 287 CPU
   minutes and 2841 s, with the ripple bench at 21.4 CPU minutes against 75.4 in the CI run of
   commit 09f706e and every other figure the same. The same loop, pump, duty and modes decks took
   14 to 40% less CPU time than in that run, so the total does not show the change alone. CI
   stays over its 240 CPU minutes.
