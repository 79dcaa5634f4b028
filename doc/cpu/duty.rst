Duty bench
==========

The duty bench (benches/duty.sp) drives the extracted delay line from a 50 ohm reference and feeds
taps 4 and 8 through the edge detectors and the combiner to the duty buffer, whose output buffer
drives the 1 pF spine. The duty loop senses the spine. The figure is the duty cycle on the spine at
half the supply, averaged over both doubled periods of the last ten reference cycles, and its
definition is unchanged. Every run named here uses the models configuration, so the delay line is
the extracted layout and the edge detectors, combiner, duty buffer and output buffer are
schematics.

Operation
---------

Each run starts the line and the duty integrator at the settled point of its corner and reference
frequency. The deck tells tt, slow and fast apart by the supply and checks the temperature and the
frequency as well. At a point in the table below it sets the band and the control directly and
runs once. At any other point (the crossings), or when the line then misses one period by more
than 0.6%, it falls back to the band choice and secant search on control of the earlier bench and
settles for 500 ns.

.. list-table:: Settled points, from the runs of the earlier bench named under Results
   :header-rows: 1

   * - Corner
     - Reference
     - Band
     - Control (V)
     - Duty integrator (V)
   * - tt
     - 160 MHz
     - 2
     - 0.996744
     - 0.90936
   * - tt
     - 200 MHz
     - 1
     - 1.02162
     - 0.95791
   * - tt
     - 240 MHz
     - 1
     - 1.19775
     - 1.00551
   * - slow
     - 160 MHz
     - 1
     - 1.03917
     - 0.94256
   * - slow
     - 200 MHz
     - 0
     - 0.907667
     - 1.00921
   * - slow
     - 240 MHz
     - 0
     - 1.02042
     - 1.07771
   * - fast
     - 160 MHz
     - 2
     - 0.927014
     - 0.88083
   * - fast
     - 200 MHz
     - 2
     - 0.982454
     - 0.91651
   * - fast
     - 240 MHz
     - 2
     - 1.05037
     - 0.95088

The control is the level at which the earlier bench's search ended. The integrator level is its
mean over the last ten measured reference cycles of the earlier bench, which had settled for
0.5 us from the preset.

duty_enable is high from the operating point, so the buffer's bias and OTA start at their
operating point, and the retiming latches are started in times two by .ic. The integrator is held
at the table's level through a bench switch for the first 30 ns, and the averaging filter is held
at half the supply until the spine first rises. The loop then settles for 170 ns, and the post
script measures the last ten of the eleven reference cycles that follow. The largest time step is
20 ps, as before.

The post script refuses a run whose line is more than 1% of a period off one period, whose first
edge is not one period through the line, or whose duty moves by more than 0.1 points between the
mean of the first five and the last five measured cycles.

Start-up transient
------------------

Starting the integrator at its settled level is not enough by itself. With duty_enable raised
after the operating point, the buffer's bias took about 25 ns to start, the OTA's input gates drew
the averaging filter and the half-supply reference down by up to 50 mV as the tail current rose,
and the filter's slow mode (about 28 ns) held the error for tens of nanoseconds. At tt and
200 MHz the duty then went from 50.4% to 53.8% and rang for about 250 ns. With duty_enable high
from the operating point and no holds, the spine's first rise came 7.9 ns after the start, the
filter fell to 0.69 V meanwhile, and the duty reached 55.2%. The two holds remove both. A mismatch
sample still starts up to about 0.9 points from its own settled duty, and its loop needs most of
the 170 ns to come within 0.05 points.

Time step and measured cycles
-----------------------------

A run at tt and 200 MHz with a largest step of a hundredth of the reference period (50 ps) took
about half the steps but scattered the duty of single reference cycles by about 0.25 points, and
its integrator was still about 3 mV below the 20 ps runs' level after 280 ns. With 20 ps the
single-cycle duty has a standard deviation of 0.001 to 0.013 points at tt and slow and of 0.06 to
0.14 points at fast, so the figure keeps its ten reference cycles.

The largest step is a parameter of the deck (max_step, 20 ps). Steps of 30 and 40 ps were tried at
tt against the 20 ps runs. Both move the figure by more than 0.02 points at one reference, and
both move the line's delay as well, so the step stays at 20 ps.

.. list-table:: Duty cycle on the spine at tt against the largest step (%)
   :header-rows: 1

   * - Largest step
     - 160 MHz
     - 200 MHz
     - 240 MHz
     - Time points at 200 MHz
     - Tap 8 late at 200 MHz
   * - 20 ps
     - 50.4690
     - 50.5881
     - 50.6770
     - 13580
     - 3.6 ps
   * - 30 ps
     - 50.4677
     - 50.5547
     - not run
     - 9537
     - 10.0 ps
   * - 40 ps
     - 50.4781
     - 50.5941
     - 50.6363
     - 7890
     - 14.3 ps

At 40 ps the line of sample 1 read 19.4 ps late, outside the deck's tolerance of 0.3% at the
time, so the sample went to the search. Neither step was run to the end on the two samples,
because each had already missed at a nominal run.

Settling
--------

The settling time was checked by cutting the waveforms of the 170 ns runs at tt (the run before
in Results of the line tolerance) short by whole reference cycles, which is the same as a run
with a shorter settling time, and applying the post script to each cut. The table gives the
shortest settling time from which every longer one passes the settle check and stays within
0.02 points of the 170 ns figure.

.. list-table:: Shortest settling time at tt
   :header-rows: 1

   * - Run
     - Settling (ns)
   * - 160 MHz
     - 151
   * - 200 MHz
     - 90
   * - 240 MHz
     - 95
   * - samples 1, 2, 3, 4, 7, 9
     - 140, 155, 90, 165, 155, 165

Below 165 ns, sample 4 fails the settle check (a shift of −0.111 points at 160 ns), so the
settling time stays at 170 ns. Samples 5, 6, 8 and 10 are left out of the table because they went
through the search and settled for 500 ns in that run.

Dependence on one period
------------------------

The line's delay moves the two doubled periods against each other but hardly the mean duty. At tt
and 200 MHz the settled duty was 50.5881% with tap 8 3.6 ps late, 50.5855% with the control 6 mV
low (tap 8 61.5 ps, 1.23% of a period, late) and 50.5820% with the control 6 mV high (52.1 ps,
1.04%, early). Both offset runs were refused by the post script for the 1% limit, and their
figures were read from the same 20 spine periods by hand. The fixed control therefore needs no
search at the corners in the table.

The deck's tolerance on the line was 0.3% of a period (15 ps at 200 MHz). Four of the ten
mismatch samples at tt have their line 17.1 to 29.1 ps from one period on the nominal control
(samples 5, 6, 8 and 10), so each ran a discarded measured run of 255 ns, the search and a 585 ns
measured run, about four times the time points of the other runs. The tolerance is now 0.6%
(30 ps at 200 MHz), still inside the post script's 1%, so every sample runs once on the nominal
control and settles for 170 ns like the others.

Results of the settled-point start
----------------------------------

The figures before are from the earlier bench, with the post script measuring the same 20
periods. At tt its post step did not run under signoff because the venv was not on PATH, and it
was run by hand on the same waveforms. CPU time is user plus system from /usr/bin/time around
signoff sim with -j 1 on the shared machine.

.. list-table:: Duty cycle on the spine (%)
   :header-rows: 1

   * - Corner
     - Reference
     - Before
     - After
     - Change (points)
   * - tt
     - 160 MHz
     - 50.4501
     - 50.4690
     - +0.019
   * - tt
     - 200 MHz
     - 50.5717
     - 50.5881
     - +0.016
   * - tt
     - 240 MHz
     - 50.6614
     - 50.6770
     - +0.016
   * - tt, sample 1
     - 200 MHz
     - 50.5217
     - 50.5327
     - +0.011
   * - tt, sample 2
     - 200 MHz
     - 50.5809
     - 50.5604
     - −0.021
   * - slow
     - 160 MHz
     - 50.5467
     - 50.5330
     - −0.014
   * - slow
     - 200 MHz
     - 50.6585
     - 50.6489
     - −0.010
   * - slow
     - 240 MHz
     - 50.7954
     - 50.7795
     - −0.016
   * - fast
     - 160 MHz
     - 50.4904
     - 50.5568
     - +0.066
   * - fast
     - 200 MHz
     - 50.5158
     - 50.4860
     - −0.030
   * - fast
     - 240 MHz
     - 50.4924
     - 50.7006
     - +0.208

At fast the duty loop had not settled to better than about 0.2 points in either bench. In the
earlier bench at 240 MHz the duty of single reference cycles still swung between 50.36% and
50.97% from 250 to 500 ns, and its integrator by about 1 mV, so the two figures at fast differ by
where the ten cycles fall on that swing. Every figure is inside 48 to 52%.

.. list-table:: CPU time per run
   :header-rows: 1

   * - Runs
     - Before
     - After
   * - tt, 160, 200 and 240 MHz and two samples
     - 144.5 s (722.7 s for 5)
     - 53.3 s (266.4 s for 5)
   * - slow and fast, 160, 200 and 240 MHz
     - 164.5 s (986.7 s for 6)
     - 61.0 s (366.2 s for 6)

Commands, from the project's root with .venv/bin on PATH (before: at the earlier commit of
benches/duty.sp)::

   /usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml duty --corner tt -j 1 --samples 2 --out build/sim/duty_before
   /usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml duty --corner slow,fast -j 1 --samples 0 --out build/sim/duty_before_corners
   /usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml duty --corner tt -j 1 --samples 2 --out build/sim/after_tt
   /usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml duty --corner slow,fast -j 1 --samples 0 --out build/sim/after_corners
   signoff sim signoff/toucan.toml duty --corner tt -j 1 --samples 0 --at fref=200e6 --at lock_control=1.01562,1.02762 --at line_tolerance=0.05 --out build/sim/period_sensitivity

Results of the line tolerance
-----------------------------

The runs below were made at tt with ten mismatch samples, before and after the line tolerance was
raised from 0.3% to 0.6%, with the 20 ps step and 170 ns of settling in both. The nominal runs and
the six samples whose line was within 0.3% ran exactly as before and gave the same figures. The
four other samples now run on the nominal control after 170 ns of settling, where they ran on the
searched control after 500 ns. Their figures moved by 0.012 to 0.054 points, which is the
settling error of a 170 ns run. The cut waveforms of sample 6 in the run before read 50.8509%
at 170 ns of settling against 50.7847% at 500 ns.

.. list-table:: Duty cycle on the spine at tt, 200 MHz, under mismatch (%)
   :header-rows: 1

   * - Sample
     - Line on the nominal control
     - Before
     - After
     - Change (points)
   * - 5
     - 29.1 ps late
     - 50.6575
     - 50.6758
     - +0.018
   * - 6
     - 17.1 ps late
     - 50.7847
     - 50.8391
     - +0.054
   * - 8
     - 24.0 ps early
     - 50.5451
     - 50.5619
     - +0.017
   * - 10
     - 21.5 ps early
     - 50.4703
     - 50.4825
     - +0.012
   * - 1, 2, 3, 4, 7, 9
     - 8.4 to 14.8 ps
     - 50.4535 to 50.6637
     - unchanged
     - 0

The highest figure of the row went from 50.7847% (sample 6) to 50.8391% (sample 6), against the
limit of 52%.

At slow and fast (--samples 0, out folder build/sim/duty_after_corners, 410.8 CPU-seconds for six
runs) no run searched, and the six figures equal those in the After column of the settled-point
table above to the fourth decimal.

.. list-table:: CPU time and time points at tt, 13 runs
   :header-rows: 1

   * - Run
     - CPU time
     - Per run
     - Time points of all transients
   * - before
     - 1388.5 s
     - 106.8 s
     - 336837
   * - after
     - 906.0 s
     - 69.7 s
     - 176562

The CPU times were taken with the machine under different loads, so the time points are the
better measure of the work. A searched sample took 53.5 to 53.7 thousand points against 13.5 to
13.6 thousand for a run on the fixed control. On the same machine with less load, five runs at tt
took 254.4 CPU-seconds, 50.9 s a run, in the fault run with --samples 2 under Fault.

Commands, from the project's root with .venv/bin on PATH (before: with the deck's tolerance at
0.3% and no max_step parameter, after: as committed)::

   /usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml duty --corner tt --samples 10 -j 1 --out build/sim/duty_before
   /usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml duty --corner tt --samples 2 -j 1 --at max_step=40e-12 --out build/sim/duty_step40
   /usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml duty --corner tt --samples 2 -j 1 --at max_step=30e-12 --out build/sim/duty_step30
   /usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml duty --corner tt --samples 10 -j 1 --out build/sim/duty_after
   /usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml duty --corner slow,fast --samples 0 -j 1 --out build/sim/duty_after_corners

The runs with 30 and 40 ps steps used the deck with the max_step parameter and the tolerance still
at 0.3%. They were stopped once a nominal run had missed, the 40 ps run during sample 1 and the
30 ps run during 240 MHz.

CPU budget
----------

In CI the bench runs 19 times and took 24.9 CPU-minutes, and the fault's ten samples took 17.5.
Four of the ten samples searched in both, and the fault leaves the line unchanged. Counted in
time points, the bench's 19 runs fall from the work of 31 fixed-control runs to 19, and the
fault's ten from 22 to 10, which at CI's speed would be about 15 and 8 CPU-minutes. That is about
0.8 CPU-minutes a run, against 0.6 in the CPU table. These are estimates, not CI runs.

The bench does not fit 0.6 CPU-minutes a run without weakening its figure. A run is 255 ns of
simulation (30 ns hold, 170 ns settling, 11 reference cycles), and its cost is set by the 20 ps
step, which gives 13.2 to 14.1 thousand time points. Steps of 30 and 40 ps moved the figure by
0.033 and 0.041 points, and shorter settling moves it by more than 0.02 points or fails the
settle check for a sample (see Settling). A run of 0.6 CPU-minutes at the unloaded 50.9 s for
255 ns would allow about 180 ns in all, or 95 ns of settling, which only the nominal runs at 200
and 240 MHz and sample 3 would meet.

Fault
-----

tests/faults/duty_ota_inputs_swapped.patch swaps the duty OTA's inputs, so the duty loop feeds
back with the wrong sign and the duty runs away from 50% after the hold. The duty is then still
moving by far more than 0.1 points between the halves of the measured cycles, and the post script
used to refuse every such run as not settled, so the fault ended in an error, not in a failed row.
A duty outside 48 to 52% and moving away from 50% can only end further out, so the post script
now gives the duty of the measured cycles as the figure in that case and says so on stderr. An
unsettled duty inside the limits, or outside them but moving toward 50%, is still refused.

The patch was applied to a copy of the tree and the bench run there by hand, with the deck and
post script of this tree::

   /usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim signoff/toucan.toml duty --corner tt --samples 10 -j 1 --out build/sim/fault10

.. list-table:: Duty cycle on the spine with the OTA's inputs swapped, tt
   :header-rows: 1

   * - Run
     - Shift between halves (points)
     - Figure (%)
   * - 160 MHz
     - +10.638
     - 70.474
   * - 200 MHz
     - +2.732
     - 56.858
   * - 240 MHz
     - +1.575
     - 55.536
   * - sample 1
     - +10.149
     - 82.279
   * - sample 2
     - −1.884
     - 43.907
   * - sample 3
     - +2.411
     - 56.057
   * - sample 4
     - −1.764
     - 36.282
   * - sample 5
     - +0.120
     - none, refused as not settled
   * - sample 6
     - +10.552
     - 83.959
   * - sample 7
     - −0.890
     - 47.499
   * - sample 8
     - +2.683
     - 56.856
   * - sample 9
     - −2.038
     - 38.857
   * - sample 10
     - +8.330
     - 74.466

Nine of the ten samples and every nominal run fail 48 to 52%. Sample 5 starts close to the point
where the faulty loop balances, so its duty was still 50.59% over the measured cycles, rising by
about 0.03 points a reference cycle at the end, and the post script refused it as inside the
limits and not settled. The run took 1033.7 CPU-seconds for 13 runs. An earlier run of the same
copy with --samples 2, before the line tolerance was raised, gave the same five figures as the
first five rows (254.4 CPU-seconds), since the lines of those runs are within 0.3%. These runs were
made before the deck's settle check below.

Runs moving away from 50%
-------------------------

signoff's fault check counts a fault as caught only when every run of the row gives a figure and
the row fails. In the fault check of CI the ten samples under the fault all errored with the post
script of the time, and with the post script above sample 5 still errored, so the fault was not
caught. The deck now judges each measured run before it writes its waveforms. From the spine's
mean voltage over the first and the last five of the measured cycles it estimates the duty and its
move between the halves, and a run inside 47 to 53% whose duty moves away from 50% by more than
0.08 points is run once more with 170 ns more settling. The post script judges the longer run as
before. The estimate differs from the post script's crossings by up to 0.04 points either way
(sample 5 under the fault: +0.097 against +0.120), so its threshold is below the post script's
0.1. The check adds two ``meas`` statements to a run that needs none.

Four versions of the check were run in signoff's own fault check on a configuration that holds
only the duty bench and this fault (``signoff run signoff/scratch.toml --only faults -j 3`` or
``-j 4`` in a clone of this tree, which runs the clean rows and the fault's rows; CPU is user and system time from /usr/bin/time where it was taken):

.. list-table:: Deck settle check, signoff fault check
   :header-rows: 1

   * - Check
     - Clean runs extended
     - Fault
     - CPU
   * - any move over 0.08 points, up to three extensions
     - fast 200 MHz three times (moves -0.142, -0.105, -0.093 points, 50.4974% at 680 ns), sample 4
       once (-0.084, 50.6628%)
     - caught, sample 5 55.30% after 340 ns
     - 886 s wall, -j 3
   * - any move over 0.1 points, one extension
     - fast 200 MHz once
     - not caught, sample 5's estimate read +0.097 and it was not extended
     - 2560 CPU-s
   * - any move over 0.08 points, one extension
     - fast 200 MHz and sample 4 once each
     - caught (samples 5 and 7 extended, 55.30% and 36.35%), but the clean fast run at 200 MHz
       errored after 340 ns with a move of -0.120 points
     - 2812 CPU-s
   * - move away from 50% over 0.08 points inside 47 to 53%, one extension (committed)
     - none, every clean figure as before (row duty 50.469 to 50.780%, row duty_mismatch 50.454 to
       50.839%)
     - caught, samples 5 and 7 extended, 55.30% and 36.35%
     - 2594 CPU-s, 701 s wall, -j 4

At fast the duty loop swings by about 0.2 points over hundreds of ns (Results of the settled-point
start), so a longer run only moves the measured window along the swing, and at 340 ns the window
fell on a slope that the post script refuses. The clean run at 170 ns moves towards 50% and is not
extended by the committed check, nor is sample 4, so every clean run is as before. Under the fault
the duty runs away from its balance point, which lies near 50%, so a run still inside the limits
moves away from 50%.

The cause of the swing at fast was not looked into here. While it stays, the post script's settle
check at fast passes or refuses a run by where its measured window falls on the swing.

Not run
-------

The search path was run once at tt and 200 MHz by forcing it (--at line_tolerance=0.0001, out
folder build/sim/fallback, 198 CPU-seconds). It chose band 1 and 1.02164 V after two secant runs
and gave 50.5728% after 500 ns of settling, 0.0011 points from the earlier bench and 0.015 below
the 170 ns run, before the deck's settle check. The crossings (benches/crossings.toml) were not run
with the settle check, and the 30 and 40 ps steps were not run on mismatch samples to the end.
