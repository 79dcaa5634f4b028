Loop with the logic acting in it
================================

The loop bench (benches/loop.py) runs the whole transistor top level at a 200 MHz reference with
the control logic (rtl/) inside ngspice through d_cosim and Icarus. The logic's inputs come from
the transistor divider, window, tap samplers and refloss through adc_bridge, and each of its
outputs reaches the transistors through a dac_bridge and an inverter pair sized like
sky130_fd_sc_hd__buf_1. The run starts from reset. The logic picks the band, goes through check
on the transistor tap samplers to locked and raises run 64 clocks later, and the 0.5 ns phase
step at 3.2 us and the 1% period step 60 cycles later follow. The same script then fits the model
to the blocks at the corner and runs it on the same steps.

The deck holds about 1300 transistors and runs 3.8 us, and on this machine with every core busy
it took 82 to 122 CPU minutes a corner in the runs below against a budget of 15
(doc/failures/loop-cpu-time.rst). CI therefore runs the same script with ``--band``: the deck
starts from preset and the bench drives the logic's outputs itself, in one step at 160 ns, in the
band the logic chose at that corner (band 0 at tt and slow) or, at fast, in band 2, which held
lock there in earlier runs. The run with the logic is ``make loop-logic`` (benches/records.toml,
bench looplogic).

Whole runs at every corner
--------------------------

``make loop-logic`` ran the bench from reset at tt, slow and fast on the schematic line (commit
b52de0b for the transistor deck: the gated line, the duty integrator's preset driven by the logic,
rshunt in the deck), three corners side by side. The figures below are read from its logs,
build/records/looplogic_C.log, and were not judged by ``signoff run``. The model side of these
runs is not reported: the model sources and the fit changed on disk while the runs were going, so
each comparison mixed two versions of the model.

==========================  ==============  ==========  ==========  ==========
Figure                      Limit           tt          slow        fast
==========================  ==============  ==========  ==========  ==========
held cycles                 at least 100    512         492         423
static phase error          at most 30 ps   5.2 ps      7.0 ps      8.4 ps
period alternation          at most 50 ps   19.7 ps     25.0 ps     18.6 ps
duty cycle on the spine     48 to 52%       50.29%      50.33%      50.28%
bandwidth, period step      2 to 8 MHz      5.55 MHz    2.89 MHz    5.00 MHz
power                       at most 7 mW    4.33 mW     4.06 mW     5.06 mW
band chosen, restarts                       0, 0        0, 0        1, 0
logic locked, run raised    at most 2 us    691, 1991   691, 1991   1191, 2491 ns
CPU time                    900 s budget    6642 s      4898 s      7290 s
==========================  ==============  ==========  ==========  ==========

The logic's trace in each log shows reset released at 20 ns, preset at 291 ns, track at 371 ns,
check at 571 ns and locked in band 0 at 691 ns at tt and slow with no restart. At fast the logic
locked in band 0 at 691 ns, went back to track at 711 ns on the window's below flag, preset band 1
at 791 ns, and locked there at 1191 ns with no restart.

At fast the check passed while control was still falling out of the bottom of band 0's window,
because the window flags are not watched during check, so locked was high for one logic clock.
run never rose in that time, since it waits 64 clocks in locked.

These runs used the delay line as it was before it was drawn.

Whole runs on the drawn line
----------------------------

``make loop-logic`` ran again at commit 1e7ba02, on the drawn line's extracted netlist with every
other block schematic, three corners side by side beside other simulations. The figures are read
from build/records/looplogic_C.log. Model agreement is given as printed, with the fit of that
commit, and is not the judged figure (the judged one comes from the loop bench in CI).

==========================  ==============  ==========  ==========  ==========
Figure                      Limit           tt          slow        fast
==========================  ==============  ==========  ==========  ==========
held cycles                 at least 100    514         502         525
static phase error          at most 30 ps   3.2 ps      6.0 ps      10.6 ps
period alternation          at most 50 ps   17.6 ps     18.5 ps     21.1 ps
duty cycle on the spine     48 to 52%       50.29%      50.33%      50.30%
bandwidth, period step      2 to 8 MHz      5.34 MHz    3.07 MHz    5.27 MHz
power                       at most 7 mW    4.58 mW     4.28 mW     4.95 mW
band chosen, restarts                       0, 0        0, 0        0, 0
logic locked, run raised    at most 2 us    691, 1991   691, 1991   691, 1991 ns
model, phase step           at most 20%     30.5%       63.5%       31.8%
model, period step          at most 20%     17.8%       10.3%       26.6%
CPU time                                    5427 s      4426 s      6125 s
==========================  ==============  ==========  ==========  ==========

At every corner the logic's trace shows reset released, preset at 291 ns, track at 371 ns, check
at 571 ns and locked in band 0 at 691 ns with no restart. At fast the drawn line therefore locks in
band 0, where the schematic line fell out of band 0's window and locked in band 1; CI's loop
bench still runs fast in band 2 from preset. The runs took 74 to 102 CPU minutes a corner against
the loop's 22 in the CI budget, so the exception stands.

Start-up from a supply ramp
---------------------------

``make startup`` runs the same top level with the logic acting from power-up: the supply ramps
from 0 V to its corner's value in 20 ns, a 240 MHz reference (50% duty, 100 ps edges, 50 Ohm)
starts at 30 ns, and the chip and divider resets are released together at 60 ns, with the
registers at their reset values and 1 pF on the spine. The run ends 2.1 us after the release. It
is held to three rows (benches/startup.toml): locked and holding at the end, the last entry into
locked within 2 us of the release, and no entry into failed. The target runs it at ss, 1.71 V,
-40 C with high passives, where the preset settles slowest (doc/failures/window-preset-slow-cold.rst).
The figures below are read from build/records/startup_slow_cold.log of ``make startup`` at commit
65ef40b, whose circuits and start-up bench the next commit keeps (extracted line, every other
block schematic).

==============================  ==============  ======================  ==================
Figure                          Limit           before the preset fix   this tree
==============================  ==============  ======================  ==================
locked at the end of the run    1               0                       1
lock from the release           at most 2 us    none                    558.5 ns
entries into failed             0               1 (at 618.5 ns)         0
restarts, band                                  1, 0                    0, 0
first preset, control less      a few mV        -30.3 mV                -1.7 mV
preset_level at its end
CPU time                                        1781 s                  2999 s
==============================  ==============  ======================  ==================

The run before the fix is the same bench on the tree before it, its first-preset figure read
from its waveform with this tree's measurement. The first preset's error is taken where the
first pulse on pump_preset ends (385.7 ns), against preset_level as it is then. Before the fix
preset_level was itself 129 mV below its settled 0.976 V there and control ended at 0.817 V; on
this tree preset_level was 7 mV below it and control ended at 0.966 V. In both runs the logic's
trace shows reset released at 60 ns, preset at 285.2 ns (pump_preset high from 319.0 ns), track
at 351.9 ns and check at 518.5 ns. Before the fix the check read two periods in band 0, which
sends the search to failed. On this tree the check read the lock pattern and locked rose at
635.7 ns, 17 ns after the logic's state changed.
