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
than 0.3%, it falls back to the band choice and secant search on control of the earlier bench and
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
its integrator was still about 3 mV below the 20 ps runs' level after 280 ns, so the step stays
at 20 ps. With 20 ps
the single-cycle duty has a standard deviation of 0.001 to 0.013 points at tt and slow and of
0.06 to 0.14 points at fast, so the figure keeps its ten reference cycles.

Dependence on one period
------------------------

The line's delay moves the two doubled periods against each other but hardly the mean duty. At tt
and 200 MHz the settled duty was 50.5881% with tap 8 3.6 ps late, 50.5855% with the control 6 mV
low (tap 8 61.5 ps, 1.23% of a period, late) and 50.5820% with the control 6 mV high (52.1 ps,
1.04%, early). Both offset runs were refused by the post script for the 1% limit, and their
figures were read from the same 20 spine periods by hand. The fixed control therefore needs no
search at the corners in the table, and the mismatch samples, whose line sits 10.4 and 10.8 ps
from one period, run on the nominal control.

Results
-------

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

The bench takes about 0.9 CPU-minutes a run at tt and 1.0 at slow and fast, against 0.6 in the
CPU table. The rest is set by the mismatch samples: a sample starts up to 0.9 points from its own
settled duty, its loop rings with a period of about 250 ns, and it needs about 170 ns after the
hold to come within 0.05 points, while the 20 ps step costs about 0.21 CPU-seconds per simulated
nanosecond. A run at tt and 200 MHz from its own settled point came within 0.02 points about
115 ns after the hold, but a shorter settling time for such runs alone was not adopted, so every
run settles the same way.

Fault
-----

tests/faults/duty_ota_inputs_swapped.patch applies to this tree (git apply --check). On a copy of
the tree with it applied, one run at tt and 200 MHz (signoff sim signoff/toucan.toml duty --corner
tt -j 1 --samples 0 --at fref=200e6, 53 CPU-seconds) gave no figure: the duty ran away from 50.6%
after the hold, was 56.86% over the ten measured cycles and still rising, and the post script
refused it as not settled, so the row fails. signoff sim takes no single sample, so the run was
the nominal one.

Not run
-------

The search path was run once at tt and 200 MHz by forcing it (--at line_tolerance=0.0001, out
folder build/sim/fallback, 198 CPU-seconds). It chose band 1 and 1.02164 V after two secant runs
and gave 50.5728% after 500 ns of settling, 0.0011 points from the earlier bench and 0.015 below
the 170 ns run. The crossings (benches/crossings.toml) were not run. Eight of the ten mismatch samples, the
fault's full row and the full CI run were not run.
