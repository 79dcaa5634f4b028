CPU time of the pump and taps benches
=====================================

Both benches run under the models configuration, so the delay line is its extracted layout
(capacitance only) and every other block its schematic. Every CPU time below is user plus system
time of one ``signoff sim ... -j 1`` command, measured with ``/usr/bin/time`` on a machine shared
with about ten other simulations, and divided by the runs it made. The same earlier decks cost
12.6 and 6.3 CPU-minutes a sample in CI, 2.9 and 1.7 times the times measured here, so only the
ratios between the columns carry over to CI.

Pump bench
----------

The deck closes the delay line, PFD and pump at 200 MHz and prints the mean phase error of tap 8
against tap 0 over the last 40 cycles, which the post script refuses when a line fitted through
those errors moves by more than 3 ps. That definition, the 20 ps largest step and the post
script are unchanged.

The earlier deck chose the band in three 25 ns transients at the window's preset level, preset
control there for 30 ns and ran 150 cycles. The window's preset level sits near the short end of
the window (1.13 V at tt against a lock near 1.02 V), so the loop spent about 100 cycles slewing
before it reached lock. The deck now carries, for each corner, the band and the settled control
that the earlier deck gave without mismatch, presets control to that level through the pump's
own preset switch and runs 100 cycles after the release. A corner is recognised by its supply
and temperature. The first 25 ns of the closed run hold the line at the preset, and tap 8 must
come within 150 ps of one period at the fourth tap 0 edge there (the check was a separate 25 ns
transient when the runs of this section were made). A corner outside the table, or a line that
fails that check, falls back to the earlier band choice, window preset and 150 cycles. The check
separates corners that share a table entry's supply and temperature: at ff, 1.71 V and 125 C
(fast_hot_low in benches/crossings.toml) the line at the slow entry's preset came 1.28 ns short
of one period, so the run took the band choice (band 1) and gave an offset of -0.37 ps with
0.08 ps of drift in 297 CPU seconds (``signoff sim benches/crossings.toml pump --corner
fast_hot_low --samples 0 -j 1``, extracted line). The schematic line and the passive
corners were not run. The tt, slow and fast runs below were made with one more condition on a
table entry, the window's preset level at the operating point within 20 mV of 1.1315, 1.0511 and
1.1987 V. It held at all three corners and was removed, because fast_hot_low gave 1.0418 V,
within 10 mV of the slow entry.

.. list-table:: Corner table of benches/pump.sp
   :header-rows: 1

   * - Corner
     - Band
     - Preset (V)
     - Source run
   * - tt
     - 1
     - 1.02124
     - ``signoff sim signoff/toucan.toml pump --corner tt --samples 0 -j 1 --out build/sim/pump_old_tt`` (earlier deck)
   * - slow
     - 0
     - 0.906992
     - the same with ``--corner slow``
   * - fast
     - 2
     - 0.981358
     - the same with ``--corner fast``

The preset is the time average of control over the last 41 cycles of those runs. The control
sampled at the release phase is 3 mV lower than that average because of the ripple the pump and
the line put on it. The nominal runs of the new deck settle with their mean control within
0.05 mV of the preset at every corner.

Mismatch moves the settled control away from the nominal one, by 4 mV in sample 1 (1.0170 V,
14.8 ps of offset against -4.5 ps nominal), and the loop must take that out. Its time
constant near lock is about 20 cycles at tt, and the error also carries a self-sustained wander of
about ±2.5 ps with a period near 20 cycles, so the 40-cycle mean needs about 60 settling cycles
before it. The 100 cycles were chosen from runs of 110 cycles (the tt commands below with the
deck set to 110 cycles), cut short at each length. The 100-cycle runs of the final deck gave the
same figures as the cut at 100 cycles to 0.01 ps.

.. list-table:: Offset (signed, ps) of 110-cycle runs cut after N cycles from the release, tt
   :header-rows: 1

   * - N
     - nominal
     - sample 1
     - sample 2
   * - 70
     - -3.70
     - 14.57
     - no figure (drift 3.9 ps)
   * - 80
     - -4.06
     - 14.87
     - -2.00
   * - 90
     - -4.39
     - 14.95
     - -1.60
   * - 100
     - -4.52
     - 14.77
     - -1.57
   * - 110
     - -4.62
     - 14.69
     - -1.55

The check at the table's preset gave -38.6 ps at tt, -67.8 and -43.4 ps for samples 1 and 2,
-73.8 ps at slow and -38.8 ps at fast.

A 40 ps largest step was tried at tt with 110 cycles. It saved 10% of the CPU time and moved the
offset from -4.62 to -0.13 ps, so the step stays at 20 ps.

Taps bench
----------

The deck holds control from an ideal source with the line in band 1 at 200 MHz, searches control
until tap 0 to tap 8 is one period within 0.1 ps, and the post script takes the largest difference
of adjacent periods of the doubled trigger over the settled cycles. The band, the tolerance and the
post script are the same as in the deck of commit bf3ef47, which the tables of this section call
"before".

Every fine run of the search is a measured run of 92 ns at a 7.5 ps largest step. It times the 17th
tap 0 edge to the next tap 8 edge, and the run that closes the search writes the waveform. At tt
that waveform holds 18 tap 0 edges, and the post script measures cycles 14 to 17, the four cycles
it requires after the 13 it skips. The deck before ran 96 ns at 5 ps, timed the 18th edge and
measured cycles 14 to 18. A search that does not close in ten runs writes no waveform, so the run
gives no figure.

The line settles from a kick at start-up. In the nominal tt run before, tap 8 came 59 ps early at
the first edge, and after the second edge the error halved every cycle, to 0.22 ps at edge 10 and
within 0.02 ps of its final value from edge 14 on. In a 12.5 ps run of this deck at tt, the bias of
the pmos starvers (xline.pbias) started at its settled mean (0.31476 V at the operating point
against 0.31482 V over cycle 14), the first edges pulled its mean down to 0.3039 V, and it
recovered over the same cycles, so an initial condition cannot remove the settling.

The search starts at the nominal line's lock at the 7.5 ps step, 1.02156 V at tt and 0.93963 V at
fast. Mismatch moves the lock of a tt sample by up to about 3 mV (1.01873 to 1.02427 V over samples
1 to 10), which is about 30 ps of delay. The first step uses the slope of 1/delay against control
found at tt (3.8e8 per second per volt). In the tt samples that step left 0.2 to 1.6% of the first
error, so a sample that starts within about 6 ps of one period closes in two runs, and most further
out in three. Elsewhere the search starts at 1.0 V, and until its first fine run, while the line is
more than 20 ps from one period, it uses 57 ns runs at a 50 ps step (100 steps a reference cycle)
that time the tenth edge. At slow these runs timed the line 9 to 24 ps longer than the 10 ps runs
of the deck before, so the secant is drawn only through two runs of one kind, and the slope found
at tt is used otherwise. The deck before started every tt run at 1.02225 V, the lock of samples 1
and 2, and its secant could join a coarse run to a fine one, so sample 7, which started 20.25 ps
early, took a coarse run and five fine runs.

The alternation is read from the trigger's edges, and the step moves them. A 12.5 ps step, 200
steps a doubled-clock cycle, moved the alternation of the ten tt samples by -0.93 to +0.36 ps
against the deck before (tt nominal +0.04 ps). With the crossings refined by a cubic through four
points, sample 9 still came 0.92 ps below the deck before, so the error lies in the integration and
not in the linear interpolation of the crossings. The line's delay at tt changed by 1.6 ps between
5 and 12.5 ps, and by 0.64 to 0.94 ps between 5 and 10 ps, close to the square of the step, so at
7.5 ps the error was expected near a quarter of that at 12.5 ps. The 7.5 ps runs below came within
0.25 ps of the deck before in every figure. The 12.5 ps runs were made with this deck at that step
and a tt preset of 1.02169 V.

Band 1 holds no lock at slow. The search raised control by its 50 mV limit in every run, and at
1.45 V tap 8 still trailed one period by 201 ps (6.55, 6.16, 5.90, 5.72, 5.57, 5.46, 5.38, 5.31,
5.25 and 5.20 ns from 1.0 to 1.45 V, at the 50 ps step), so the slow run gives no figure, as it
gave none before. The coarse runs were made only at slow. The schematic line and the crossings of
benches/crossings.toml were not run with this deck.

Commands, each from the worktree root, with the deck of commit bf3ef47 for "before" and the deck
of this tree for "after"::

   signoff sim signoff/toucan.toml taps --corner tt --samples 0 -j 1 --out build/sim/NAME
   signoff sim signoff/toucan.toml taps --corner tt --samples 10 -j 1 --out build/sim/NAME
   signoff sim signoff/toucan.toml taps --corner fast --samples 0 -j 1 --out build/sim/NAME
   signoff sim signoff/toucan.toml taps --corner slow --samples 0 -j 1 --out build/sim/NAME

.. list-table:: Taps alternation_ps before and after, extracted line
   :header-rows: 1

   * - Run
     - Before
     - After
     - Difference
     - Largest change of a tap offset (ps)
     - Runs before
     - Runs after
   * - tt nominal
     - 1.250
     - 1.272
     - +0.022
     - -0.048 (tap3)
     - 2
     - 1
   * - tt sample 1
     - 59.068
     - 59.132
     - +0.064
     - -0.073 (tap7)
     - 1
     - 2
   * - tt sample 2
     - 9.373
     - 9.435
     - +0.061
     - -0.093 (tap6)
     - 1
     - 2
   * - tt sample 3
     - 26.802
     - 26.783
     - -0.019
     - +0.162 (tap8)
     - 2
     - 2
   * - tt sample 4
     - 28.243
     - 28.301
     - +0.058
     - +0.066 (tap1)
     - 2
     - 2
   * - tt sample 5
     - 6.727
     - 6.697
     - -0.030
     - +0.122 (tap7)
     - 3
     - 3
   * - tt sample 6
     - 1.217
     - 1.460
     - +0.242
     - -0.140 (tap7)
     - 2
     - 3
   * - tt sample 7
     - 15.654
     - 15.565
     - -0.088
     - +0.059 (tap1)
     - 6
     - 2
   * - tt sample 8
     - 5.026
     - 5.088
     - +0.062
     - -0.104 (tap7)
     - 5
     - 3
   * - tt sample 9
     - 33.405
     - 33.248
     - -0.157
     - -0.040 (tap8)
     - 5
     - 2
   * - tt sample 10
     - 15.183
     - 15.185
     - +0.002
     - -0.053 (tap6)
     - 5
     - 3
   * - fast
     - 1.452
     - 1.571
     - +0.119
     - +0.076 (tap1)
     - 1
     - 1
   * - slow
     - no figure: tap 8 184 ps late at 1.45 V
     - no figure: tap 8 201 ps late at 1.45 V
     - 
     - 
     - 10
     - 10

.. list-table:: Taps CPU seconds, before and after
   :header-rows: 1

   * - Run
     - Before
     - After
   * - tt nominal
     - 91.7 (2 runs)
     - 49.0 (1 run)
   * - tt samples 1 to 10
     - 1520.3 (32 runs)
     - 1077.5 (23 runs)
   * - fast
     - 49.6 (1 run)
     - 35.5 (1 run)
   * - slow
     - 183.5 (10 coarse runs)
     - 45.9 (10 coarse runs)
   * - the 13 runs of CI
     - 1845.1
     - 1207.9

The slow run makes coarse runs only, so it is the same at 12.5 and 7.5 ps, and it took 71.2 and
45.9 CPU seconds at two times of the session, so a single time carries about ±25% from the load
of the machine. At 12.5 ps a fine run took about
27 CPU seconds (ten tt samples in 762.8 s and 28 runs), against about 47 at 5 ps and at 7.5 ps
(1520.3 s in 32 runs and 1077.5 s in 23 runs), so the smaller step costs nearly all of the time a
12.5 ps step would save.

Figures before and after
------------------------

Commands, each from the worktree root, with the earlier decks for "before" and the decks of
commit bf3ef47 for "after". The pump deck of this tree is that of bf3ef47. The taps deck has been
cut further since, and the taps bench section above compares it with that of bf3ef47::

   signoff sim signoff/toucan.toml BENCH --corner tt --samples 0 -j 1 --out build/sim/NAME
   signoff sim signoff/toucan.toml BENCH --corner tt --samples 2 -j 1 --out build/sim/NAME
   signoff sim signoff/toucan.toml BENCH --corner slow --samples 0 -j 1 --out build/sim/NAME
   signoff sim signoff/toucan.toml BENCH --corner fast --samples 0 -j 1 --out build/sim/NAME

.. list-table:: Pump offset_ps (magnitude; signed in brackets)
   :header-rows: 1

   * - Run
     - Before
     - After
     - Difference
   * - tt nominal
     - 4.35 (-4.35)
     - 4.52 (-4.52)
     - -0.17
   * - tt sample 1
     - 13.91 (+13.91)
     - 14.77 (+14.77)
     - +0.86
   * - tt sample 2
     - 2.77 (-2.77), drift 2.95 ps
     - 1.57 (-1.57)
     - -1.19
   * - slow
     - 8.40 (-8.40)
     - 7.92 (-7.92)
     - -0.48
   * - fast
     - 4.35 (+4.35)
     - 4.61 (+4.61)
     - +0.26

The earliest taps deck searched in up to ten 100 ns transients at a 10 ps step and then ran the
found control again for 131 ns at 5 ps, measuring cycles 14 to 25. Because the search and the
measured run used different steps, its line sat 0.64 to 0.94 ps short of one period in every run
below, and the alternation moves with that offset almost one for one, which accounts for the
differences in the taps table.

.. list-table:: Taps alternation_ps, with tap8_offset_ps in brackets
   :header-rows: 1

   * - Run
     - Before
     - After
     - Difference
   * - tt nominal
     - 2.235 (-0.90)
     - 1.250 (+0.03)
     - -0.985
   * - tt sample 1
     - 60.037 (-0.94)
     - 59.068 (+0.01)
     - -0.969
   * - tt sample 2
     - 10.250 (-0.81)
     - 9.373 (+0.05)
     - -0.876
   * - slow
     - no figure: tap 8 291 ps from one period after the search
     - no figure: the search reached 1.45 V with tap 8 184 ps late
     - 
   * - fast
     - 0.795 (-0.64)
     - 1.452 (+0.01)
     - +0.657

.. list-table:: CPU seconds a run
   :header-rows: 1

   * - Run
     - Pump before
     - Pump after
     - Taps before
     - Taps after
   * - tt nominal
     - 250.8
     - 176.4
     - 214.6
     - 98.5
   * - tt samples 1 and 2, each
     - 260.4
     - 164.9
     - 219.9
     - 57.9
   * - slow
     - 337.7
     - 162.6
     - 385.9
     - 157.4
   * - fast
     - 326.9
     - 180.0
     - 237.2
     - 50.4

CPU lines
---------

Over the 13 runs that CI makes of each bench (ten tt samples, tt, slow and fast), priced with the
per-run times above, the pump bench falls from about 3500 to 2170 CPU seconds (38% less) and the
taps bench from about 3040 to 885 CPU seconds (71% less). The taps bench's time a sample falls by
74%, from 219.9 to 57.9 s. By the same ratio CI's 6.3 CPU-minutes a sample would become about
1.7, near the bench's line of 1.5 minutes a run. The slow run finds no lock and still costs 157 s.
The pump bench's time a sample falls by 37%, from 260.4 to 164.9 s, which by the same ratio would
take CI's 12.6 CPU-minutes a sample to about 8.

The taps deck of this tree takes the 13 runs from 1845.1 to 1207.9 CPU seconds (35%
less) against that of commit bf3ef47, measured at one session with the times of the taps bench
section. Most of the saving comes from fewer runs (24 fine runs at tt against 34) and from the
coarse slow runs. At that ratio CI's 23.6 CPU-minutes for the bench would become about 15.5,
or 1.2 a run, inside the bench's line of 1.5 but above the 1.0 that leaves room for the
equalizer. A 12.5 ps step would bring the fine runs to about 27 CPU seconds and the bench near
0.9 CPU-minutes a run in CI, but it moves the alternation of mismatch samples by up to 0.93 ps.
A 10 ps step was not tried. By the square of the step it would be expected to move sample 9 by
about 0.6 ps, and a run at 7.5 ps cost no less than one at 5 ps here, so the time a fine run takes
between those steps is not known well enough to price it.

The pump bench does not reach its line of 1 CPU-minute a run, which would need its time a sample
cut by 92% from CI's 12.6 minutes. The closed run takes 100 cycles after the release, and at the
20 ps step that the figure needs a run costs about 0.3 CPU seconds a simulated nanosecond here.
Those cycles are set by the figure itself. The 40-cycle mean is needed because the settled error
wanders by about ±2.5 ps with a period near 20 cycles, so a 20-cycle window would move the mean
by up to about 0.8 ps, and the loop's time constant near lock is about 20 cycles, so a sample
whose settled control lies 4 mV from the nominal one (sample 1) needs about 60 cycles before the
window for its mean to come within 0.3 ps. Starting each sample at its own settled control would
need that control before the run, and it is the quantity the run measures.

Pump bench: check read from the closed run
------------------------------------------

At tt the deck above made one operating point, a 25 ns check transient at a 10 ps step (2574 time
points) and the closed run of 530 ns at the 20 ps largest step (27793 time points). The closed run
takes 262 time points a cycle in the preset hold, in the settling cycles and in the measured cycles
alike, so its largest step sets the count and its cost follows the simulated time. The check
transient repeated the first 25 ns of the closed run's own preset hold at twice the density, and
made 8.5% of the run's time points.

The deck now reads the check from the first 25 ns of the closed run, which hold the line at the
table's preset exactly as the separate transient did, and the transient saves only tap 0, tap 8 and
control. A check that finds no fourth tap 0 edge, no tap 8 edge before 25 ns or tap 8 more than 150
ps from one period discards the closed run and falls back to the band choice, so a corner that
matches a table entry and fails its check (such as fast_hot_low) now costs one closed run more than
before. The closed run is unchanged, and every figure below is the same to the last digit the post
script prints. The check itself reads 3.0 to 3.6 ps less negative at the 20 ps step (-35.4 ps
against -38.6 ps at tt, -64.2 ps against -67.8 ps for sample 1), far inside its 150 ps limit.

Commands, from the worktree root, with the deck of commit bf3ef47 for "before" and this deck for
"after"::

   signoff sim signoff/toucan.toml pump --corner tt --samples 0 -j 1 --out build/sim/NAME
   signoff sim signoff/toucan.toml pump --corner tt --samples 10 -j 1 --out build/sim/NAME

All runs simulate the extracted delay line and the schematic of every other block.

.. list-table:: Pump offset_ps, signed, with drift_ps in brackets
   :header-rows: 1

   * - Run
     - Before
     - After
     - Difference
   * - tt nominal
     - -4.52 (-0.54)
     - -4.52 (-0.54)
     - 0.00
   * - tt sample 1
     - +14.77 (-1.05)
     - +14.77 (-1.05)
     - 0.00
   * - tt sample 2
     - -1.57 (-0.25)
     - -1.57 (-0.25)
     - 0.00
   * - tt sample 3
     - -1.16 (-0.44)
     - -1.16 (-0.44)
     - 0.00
   * - tt sample 4
     - -21.26 (+0.25)
     - -21.26 (+0.25)
     - 0.00
   * - tt sample 5
     - +10.34 (+0.32)
     - +10.34 (+0.32)
     - 0.00
   * - tt sample 6
     - -8.99 (-1.68)
     - -8.99 (-1.68)
     - 0.00
   * - tt sample 7
     - +15.84 (-0.69)
     - +15.84 (-0.69)
     - 0.00
   * - tt sample 8
     - -4.37 (-0.98)
     - -4.37 (-0.98)
     - 0.00
   * - tt sample 9
     - -20.47 (+0.01)
     - -20.47 (+0.01)
     - 0.00
   * - tt sample 10
     - -16.25 (-0.56)
     - -16.25 (-0.56)
     - 0.00

.. list-table:: CPU seconds a run of the pump bench at tt
   :header-rows: 1

   * - Runs
     - Before
     - After
   * - nominal, run alone (before at 14:53, after at 15:33 UTC)
     - 149.7
     - 222.7
   * - nominal, back to back, earlier deck first
     - 199.9
     - 159.7
   * - nominal, back to back, this deck first
     - 179.0
     - 155.9
   * - samples 1 to 10, mean of one 10-sample run
     - 192.3
     - 223.3
   * - time points of the transients (nominal)
     - 30367
     - 27793

The load from other simulations changed through these runs, and the same deck's time varied by up to
40% between them, so only the back-to-back pairs compare the decks. The time points, which do not
depend on the load, fall by 8.5%, and the operating point of the check transient is also gone. In
the back-to-back pairs the earlier deck ran as a bench of its own in a configuration outside the
project that includes signoff/toucan.toml. The other "before" runs were made in the worktree before
the change. The nominal run alone before the change was made without the post script's module on the
path, and its figure came from ``python -m toucan.post pump`` on the same run folder.

Settling
~~~~~~~~

Cutting the 100-cycle runs above after N cycles from the release (the post script applied to the
waveform up to that time, which is what a run of N cycles gives) shows how far the settling can be
shortened. A single exponential fitted to each run's errors from the release gives time constants of
7 to 9 cycles for samples 1, 3, 5 and 7, which start 32 to 60 ps from their lock, 15 to 24 cycles
for samples 2, 4 and 10, and under 4 cycles for the nominal run and samples 6, 8 and 9, whose errors
after the first 10 cycles follow a slow drift instead. The nominal run's 40-cycle mean moves by 0.85
ps between the windows that start at cycles 20 and 60, while its control stays within 0.15 mV of the
preset after the first 10 cycles. The drift is that of the loop's lock point, not of control's
approach to it.

.. list-table:: Offset (signed, ps) after N cycles, change against N = 100 in brackets, tt
   :header-rows: 1

   * - Run
     - N = 85
     - N = 90
     - N = 95
     - N = 100
   * - tt nominal
     - -4.18 (+0.34)
     - -4.39 (+0.13)
     - -4.51 (+0.01)
     - -4.52
   * - tt sample 1
     - +14.89 (+0.12)
     - +14.95 (+0.18)
     - +14.89 (+0.11)
     - +14.77
   * - tt sample 2
     - -1.77 (-0.19)
     - -1.60 (-0.02)
     - -1.57 (0.00)
     - -1.57
   * - tt sample 3
     - -1.08 (+0.08)
     - -1.15 (+0.01)
     - -1.15 (+0.01)
     - -1.16
   * - tt sample 4
     - -21.10 (+0.16)
     - -21.19 (+0.07)
     - -21.22 (+0.05)
     - -21.26
   * - tt sample 5
     - +10.46 (+0.12)
     - +10.28 (-0.06)
     - +10.28 (-0.07)
     - +10.34
   * - tt sample 6
     - -8.34 (+0.64)
     - -8.65 (+0.34)
     - -8.79 (+0.20)
     - -8.99
   * - tt sample 7
     - +16.03 (+0.19)
     - +15.98 (+0.14)
     - +15.94 (+0.10)
     - +15.84
   * - tt sample 8
     - -4.13 (+0.24)
     - -4.27 (+0.10)
     - -4.31 (+0.05)
     - -4.37
   * - tt sample 9
     - -20.34 (+0.13)
     - -20.46 (+0.01)
     - -20.48 (-0.01)
     - -20.47
   * - tt sample 10
     - -16.12 (+0.13)
     - -16.24 (+0.02)
     - -16.25 (+0.01)
     - -16.25

At 90 cycles sample 6 moves by 0.34 ps and at 85 cycles the nominal run moves by 0.34 ps, so neither
keeps every offset within 0.3 ps. At 95 cycles the largest move is 0.20 ps (sample 6), for 5% of the
run, with sample 6 still moving by about 0.04 ps a cycle. The deck keeps 100 cycles. Starting a
sample nearer its own lock would not remove the slow drift, because the nominal run starts at its
own settled control and drifts all the same.

A run that saved every node (the tt deck with its save and write lines taking all vectors, run
through a configuration outside the project that includes signoff/toucan.toml and adds the copied
deck as a bench) shows the slow states. Averaged over blocks of 10 cycles, the window cell's preset
buffer output (window_level), which this bench leaves unloaded, wanders between 1.024 and 1.120 V
and peaks about every 25 cycles, the shared bias_n moves by up to 1.7 mV, the pump's down_drain by 8
mV, and the line's keep_down (between the stacked nfets of the gate latch) rises from 1.048 to 1.081
V over the 100 cycles. Which of them moves the lock point was not established.

CPU lines, pump bench
~~~~~~~~~~~~~~~~~~~~~

CI spent 25.3 CPU-minutes on the 13 pump runs, 1.95 a run, against the bench's line of 1 CPU-minute
a run. The saving measured here, 8.5% of the time points and 13% and 20% of CPU time in the
back-to-back pairs, would bring that to about 1.6 to 1.7 CPU-minutes a run, still above the line.

The rest is the closed run of 530 ns at 262 time points a cycle: 6 cycles of preset hold, 60
settling cycles and the 40 measured cycles. The hold and the measured cycles alone are 230 ns, 43%
of it. To reach the line, the run would have to lose about 40% of its time, which leaves about 20
settling cycles, and the cut runs above show that 85 cycles (45 settling) already move the nominal
offset by 0.34 ps and sample 6 by 0.64 ps. A larger step is no way out, because a 40 ps step moved
the nominal offset by 4.5 ps. The bench therefore does not fit its line without weakening its
figure. The slow lock-point drift is the quantity to remove first, and the probe run above names the
nodes that move with it.

The slow and fast corners, the crossing corners and the schematic line were not run with this
deck, nor was a corner whose check fails. The check's branches were run on a small deck of ideal
pulses in place of tap 0 and tap 8 (tap 8 30 ps and 300 ps late, first rising at 42 ns, never
rising): the first kept the table's band and the other three took the band choice.
