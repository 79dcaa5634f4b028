ci_cpu_budget, attempt 1
========================

Change
   The benches were cut to the lines of the CPU table: the loop bench from a control preset with
   its 100 held cycles, the period step and the phase step in one run; the ripple bench from the
   lock point, with the line's own deck out of CI; the pump, taps and duty benches under mismatch
   from their settled points; the model bench measuring each block once a corner
   (doc/cpu/loop.rst, doc/cpu/ripple.rst, doc/cpu/pumptaps.rst, doc/cpu/duty.rst,
   doc/cpu/model.rst).

Run
   Clean-clone CI of commit ea7e4b8 (``.ci/run`` with an empty HOME and ../shared beside it,
   8 cores), and the CI run on record before the pump, taps, duty and fit changes.

Figure
   357.8 CPU minutes and 4386 s of wall time, against 311.3 CPU minutes and 3351 s before. The
   loop, ripple and noise benches took 30 to 46% more CPU time than before for the same decks.

Reading
   The held cycles at a 12.5 ps step, the ripple bench's 40 ripple periods and the pump's 100
   cycles are each set by the figure they give. The growth of the same decks' CPU time between
   the two runs was not explained in this attempt.
