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

Fix
   Not made. The bench keeps the start whose figures are on record, and the trial was not taken.

Open
   The bandwidth and the model rows at fast depend on where the dither falls against the steps.
   A measurement that fits the decay over both phases of the dither, or a period step large enough
   that the dither stays under 10% of the first deviation, is not built. The model rows are the
   subject of the model's own work (doc/model.rst).
