Line testbench CPU time
=======================

The line testbench (benches/line.sp) runs only in the analog configuration
signoff/delayline.toml, on the extracted delay line, with the window and bias cells as schematic
fixtures. It finds the usable control window from the window cell, then measures the rising
tap 0 to tap 8 delay of every band at both window limits with a continuous clock whose period
equals the delay, and prints min_delay_ns, max_delay_ns and overlap_pct. Its budget is
4 CPU-minutes at each of the four corners (tt, slow, fast and slow_cold).

Method
------

The window limits are the trip points of the two comparators, swept at 20 mV/us over the replica
with the clock stopped and pulled in by 6.6 mV of three-sigma offset. Each sweep stops at the first
time point after its comparator output has fallen, which saves the rest of the transient, and takes
steps of up to 20 ns instead of 5 ns, which took 21 to 50 s off each corner. The high sweep runs
from 0.79 V down to 0.55 V, so that the high trip at slow_cold (0.597 V) lies inside it
(doc/failures/delayline-line-bench-window-sweep.rst).

Each of the six band ends then takes two transients instead of four.

.. list-table::
   :header-rows: 1

   * - Step
     - Before
     - After
   * - single edge
     - 70 ns at a 20 ps step
     - the same, stopped once tap 8 has risen
   * - period search
     - two runs of 20 periods, then a secant step
     - none
   * - written run
     - 24 periods at the searched period
     - nine pulses at the single-edge delay, then eight periods at the delay of pulse 7, in one
       transient that is paused after 8.75 periods while the clock source is altered
   * - pulses read by the post script
     - last 4 of 23
     - last 4 of 15, all at the second period
   * - largest step
     - a hundredth of the period, at most 50 ps
     - the same, from the single-edge delay

The delay hardly follows the clock period. In the old bench's two search runs at tt and slow, the
long band ends, whose period moved by 1.5 to 3.3% between the runs, gave slopes of -0.01 to 0.02 of
delay per period, and at the short ends the period moved by under 1% and the delay by at most
0.23%. In the old written runs at tt the delay was within 0.2% of its end by the tenth pulse.
Should a written run still miss its period by more than 1%, the bench repeats it with the measured
delay as its first period. The post script (python/toucan/post/line.py) is unchanged. It still
refuses a run whose period is more than 3% from the delay, whose last four delays spread by more
than 1%, or which lost a pulse. Two ngspice cases with a clock that changes its period after nine
pulses (line_period_switch and line_period_switch_off, written by tests/cases/line_cases.sh at test
time) check that it reads the second period.

CPU time
--------

Every run below is `signoff sim signoff/delayline.toml line --corner CORNER -j 1 --out
build/sim/NAME` under `/usr/bin/time`, alone among this tree's simulations on a shared machine
with a load average of 8 to 9 on 8 cores. CPU time is user plus system time of the whole command.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (s)
     - After (s)
   * - tt
     - 339.7
     - 77.8
   * - slow
     - 416.3
     - 101.9
   * - fast
     - 601.9
     - 133.4
   * - slow_cold
     - no figure (stopped at 63.3 s)
     - 95.5

The four corners take 408.6 s together, against 1357.9 s for tt, slow and fast before. At
slow_cold the old bench's measure of high_trip failed, after which ngspice went on through the
band ends at a stale control level. That run was stopped after 63.3 s, and signoff reports it as
not measured.

Figures
-------

The figures come from the extracted line. Before is the bench as committed before this change,
after is the bench of this change, both from the runs of the CPU table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Before
     - After
   * - tt
     - min_delay_ns
     - 2.9344
     - 2.9398
   * - tt
     - max_delay_ns
     - 15.042
     - 15.045
   * - tt
     - overlap_pct
     - 27.029
     - 27.035
   * - slow
     - min_delay_ns
     - 3.9083
     - 3.9107
   * - slow
     - max_delay_ns
     - 26.575
     - 26.576
   * - slow
     - overlap_pct
     - 26.823
     - 26.828
   * - fast
     - min_delay_ns
     - 2.1868
     - 2.1866
   * - fast
     - max_delay_ns
     - 9.0454
     - 9.0410
   * - fast
     - overlap_pct
     - 27.400
     - 27.560
   * - slow_cold
     - min_delay_ns
     - none
     - 3.7675
   * - slow_cold
     - max_delay_ns
     - none
     - 19.400
   * - slow_cold
     - overlap_pct
     - none
     - 22.120

At tt the band ends moved by -0.11% to +0.18%, and at slow and fast by -0.10% to +0.16%. The window
limits moved by at most 0.25 mV (the high limit at slow), because the sweeps take larger steps and
the high sweep has a new end point. The largest move at tt is band 0's short end (2.9344 to 2.9398
ns), where both runs settled to within 0.1 ps. It follows the time step rather than the method. The
old bench's second search run at that point, at the same 29.2 ps step as the new written run,
measured 2.9396 ns, while its written run at a 29.4 ps step gave 2.9344 ns. At slow_cold every band
row is met (3.768 ns against at most 4.1667 ns, 19.40 ns against at least 6.25 ns, 22.12% against
at least 10%).

Whole configuration
-------------------

`signoff run signoff/delayline.toml -j 4` with this bench ran DRC, LVS, extraction, the three band
rows at the four corners and the layout fault, and gave SIGNOFF PASS. It took 470.6 s of CPU and
286 s of wall time beside other simulations (load average 8 to 10 on 8 cores), 282 s of which were
the band rows. Its band figures equal those of the single-corner runs above. The worst were 3.9107
ns at slow, 9.041 ns at fast and 22.12% at slow_cold.
