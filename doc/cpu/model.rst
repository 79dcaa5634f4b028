Model bench CPU time
====================

The model bench (benches/model.py) fits the model to block measurements at its corner and runs the
RTL around it in Icarus. Its budget is 6 CPU-minutes a corner. The lock_range row once had an
``at`` key over 160 and 240 MHz, so signoff ran the whole bench three times a corner, fits and
all. The bench now runs both ends of the range itself with the parameters of one fit, so a corner
takes one run.

Every time below is user plus system CPU, from ``/usr/bin/time`` around the command and, for each
deck, around each ngspice call. The machine was shared by about ten simulations, and an unchanged
deck varied by up to 15% between runs (fit_step.sp took 37.8, 43.3 and 41.4 s in three runs at
tt). The models configuration simulates the extracted delay line and the schematic of every other
block.

Runs
----

.. list-table:: CPU seconds a run
   :header-rows: 1

   * - Run
     - Command
     - CPU (s)
   * - before, tt, 200 MHz rows (commit 7c4787d)
     - ``signoff sim signoff/toucan.toml model --corner tt -j 1 --out build/sim/model_base_tt``
     - 245.6
   * - before, tt, 160 MHz lock (commit 7c4787d)
     - the same with ``--at fref=160e6``
     - 239.6
   * - fit decks as before, both ends in one run, tt
     - the same with ``--at fref=240e6``, which the bench no longer reads
     - 247.5
   * - after, tt
     - ``signoff sim signoff/toucan.toml model --corner tt -j 1 --out build/sim/model_final_tt``
     - 180.9
   * - after, slow
     - the same with ``--corner slow``
     - 187.4
   * - after, fast
     - the same with ``--corner fast``
     - 206.5
   * - after, tt, with tests/faults/pump_loop_capacitor_slip.patch
     - the same at tt in a patched copy of the tree
     - 180.7

A corner took three runs of about 240 s before, about 730 s in all, and takes one run of 181 to
207 s now. The fault reruns the bench at every corner, so it now costs one run a corner as well.
The bench's ``minutes`` in signoff/toucan.toml is 35. Its longest run, at fast, took 207 s of CPU
and 227 s of wall time on the loaded machine, about 9.5 minutes on a machine 2.5 times slower, so
29 minutes would be a bare third, and 35 leaves room for the 15% by which a run varies with load.

Fit decks
---------

.. list-table:: CPU seconds a deck at tt
   :header-rows: 1

   * - Deck
     - Before
     - After
     - Change
   * - fit_line.sp
     - 56.2
     - 46.7
     - each transient stops once tap 8 has risen, and its edge enters at 0.5 ns, not 2 ns
   * - fit_blocks.sp, now fit_pump.sp and fit_pfd.sp
     - 38.5
     - 6.3 and 3.1
     - pump sweeps over the fitted range only, PFD in its own deck
   * - fit_cells.sp, now fit_cells.sp and fit_window.sp
     - 37.3
     - 5.5 and 11.9
     - window ramp in its own deck
   * - fit_sampler.sp
     - 27.7
     - 15.6
     - largest time step 10 ps instead of 5 ps
   * - fit_step.sp
     - 37.8
     - 41.4
     - unchanged
   * - fit_charge.sp
     - 44.3
     - 46.3
     - unchanged
   * - Icarus, every model run
     - 0.5
     - 0.8
     - two more runs, at 160 and 240 MHz

Loading the header and netlist costs ngspice about 0.2 s, so a block in a deck of its own costs
nothing extra, while a block that shares a deck is solved at every time point of every other
block's analysis. Under the ``set ngbehavior=hsa`` that signoff's start-up file gives, every point
of the pump's current sweeps falls back to gmin stepping (100 times in the old deck), which made
the two sweeps of 49 points cost 31 s. Without that setting the same deck took 7 s with the same
results, but the setting is signoff's and stays. With the PFD out of the sweeps and the sweeps on
the grid points of the fit's range (18 at tt) plus one on each side, they cost 6 s and give the
same currents at the same points, so R, the gains and the pump's replica level are unchanged.

The fit_pump.sp and fit_pfd.sp results were unchanged to every printed digit, and the line delays
moved by at most 1.5 ppm. Run alone on the netlist of the tt run, one after the other, the line
deck took 48.3 s with the stop on tap 8 and 38.4 s with the earlier edge as well. A largest step
of 50 ps in place of 20 ps would have cut it to 27 s, but it moved the delays by up to 0.76%, so
the 20 ps stays. The split window deck moved its thresholds by less than 0.1 mV, and the 10 ps
step moved the sampler figures by less than 0.13 ps (doc/model.rst gives every figure before and
after).

What was not cut
----------------

* fit_charge.sp. Its figures rest on the difference in charge per cycle between offsets of +20 and
  -20 ps, about 1.1 fC at tt, and they depend on the time step: at tt, a 10 ps step in place of 5
  ps raised charge_gain from 1.343 to 1.359 and turn_on_boost from 3.17 to 3.42, and 20 ns of
  settling in place of 40 ns moved charge_gain by a further 0.3%. Both stay.
* fit_step.sp. Before the step the running line's delay still drifts by about 0.6 ps over the last
  seven of its 24 cycles, so fewer cycles before the step would move the prompt share and the
  slope. After the step 24 cycles are about nine lags, which the settled delay and the slow
  capacitance rest on.
* The window ramp. Its rate sets the comparators' share of the hysteresis, so its 24 us stay.
