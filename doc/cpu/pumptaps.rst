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
and temperature. Before the closed run, one 25 ns transient holds the line at the preset and
requires tap 8 within 150 ps of one period at the fourth tap 0 edge. A corner outside the table,
or a line that fails that check, falls back to the earlier band choice, window preset and 150
cycles. The check separates corners that share a table entry's supply and temperature: at ff,
1.71 V and 125 C (fast_hot_low in benches/crossings.toml) the line at the slow entry's preset
came 1.28 ns short of one period, so the run took the band choice (band 1) and gave an offset of
-0.37 ps with 0.08 ps of drift in 297 CPU seconds (``signoff sim benches/crossings.toml pump
--corner fast_hot_low --samples 0 -j 1``, extracted line). The schematic line and the passive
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
of adjacent periods of the doubled trigger over the settled cycles. The band, the tolerance, the
5 ps largest step of the measured run and the post script's checks are unchanged.

The earlier deck searched in up to ten 100 ns transients at a 10 ps step, starting at 1.0 V with a
fixed 50 mV first step, then ran the found control again for 131 ns at 5 ps and measured cycles 14
to 25. Because the search and the measured run used different steps, the measured line sat 0.64 to
0.94 ps short of one period in every run below, and the alternation moves with that offset almost
one for one, which accounts for the difference between the old and new figures. The line settles
within 13 cycles of its start and the alternation is then constant to 0.01 ps, so the measured run
needs no more than a few cycles after them.

Every search run is now a measured run: 96 ns at 5 ps, timing the 18th tap 0 edge as before, and
the run that closes the search writes the waveform, of which the post script measures cycles 14 to
17 (at least four cycles are required). A search that does not close in ten runs writes no
waveform, so the run gives no figure. The search starts at the lock found for the corner, 1.02225 V
at tt (where both mismatch samples locked, 0.73 mV above the nominal line's lock) and 0.93962 V at
fast, and its first step uses the slope of 1/delay against control found at tt (3.8e8 per second
per volt). A tt sample then closes in one run, and the nominal line at tt in two. Elsewhere the
search starts at 1.0 V, and while the line is more than 20 ps from one period it uses 57 ns runs
at a 10 ps step that time the tenth edge, each costing about a third of a measured run.

Band 1 holds no lock at slow. The search, starting at 1.0 V, raised control by its 50 mV limit in
every run, and at 1.45 V tap 8 still trailed one period by 184 ps (6.53, 6.15, 5.88, 5.70, 5.55,
5.45, 5.36, 5.29, 5.23 and 5.18 ns from 1.0 to 1.45 V), so the slow run gives no figure. The earlier
deck gave none there either on the extracted line (doc/tap_spacing.rst).

Figures before and after
------------------------

Commands, each from the worktree root, with the earlier decks for "before" and the decks of
this tree for "after"::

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

The pump bench does not reach its line of 1 CPU-minute a run, which would need its time a sample
cut by 92% from CI's 12.6 minutes. The closed run takes 100 cycles after the release, and at the
20 ps step that the figure needs a run costs about 0.3 CPU seconds a simulated nanosecond here.
Those cycles are set by the figure itself. The 40-cycle mean is needed because the settled error
wanders by about ±2.5 ps with a period near 20 cycles, so a 20-cycle window would move the mean
by up to about 0.8 ps, and the loop's time constant near lock is about 20 cycles, so a sample
whose settled control lies 4 mV from the nominal one (sample 1) needs about 60 cycles before the
window for its mean to come within 0.3 ps. Starting each sample at its own settled control would
need that control before the run, and it is the quantity the run measures.
