ci_cpu_budget, attempt 2
========================

Change
   Three changes to the loop bench, tried on a branch: the duty integrator started at its settled
   level through ``.ic`` with 30 settling cycles and a 50 ps largest step outside the held cycles;
   the same start with 70 settling cycles and a second pair of sines bounding the step near 25 ps
   over the step responses; and a cache of the block fit shared by the loop and model benches. The
   block fit's line and charge decks were shortened, and each fit deck saves only what it reads
   (doc/cpu/loop.rst, "Trials not taken"; doc/cpu/model.rst).

Run
   ``signoff sim signoff/toucan.toml loop --corner C -j 1`` for each trial, and clean-clone CI of
   commit 942c4ea with the fit change in it.

Figure
   The 50 ps trial moved the bandwidth at tt from 4.23 to 3.05 MHz and the 25 ps trial moved it
   to 9.17 MHz at fast, past the row's 8 MHz, so neither was taken; the fit cache breaks the rule
   that benches share no results. The fit change saved about 8 CPU seconds a fit. CI took 394 CPU
   minutes and 4769 s.

Reading
   The step responses keep their 20 ps step. Starting the integrator alone at its level left the
   duty loop ringing after its release at 80 ns. The ripple bench had found the same ringing for a
   release with the duty buffer's filter empty at the first spine pulse (benches/ripple.py).
