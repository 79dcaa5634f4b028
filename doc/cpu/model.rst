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

Cost of the block fit
---------------------

The block fit (``toucan.fit.measure``) runs once in every run of the model bench, once beside the
transistor deck in every run of the loop bench, and once in each of the three model bench runs of
the planted fault tests/faults/pump_loop_capacitor_slip.patch, so CI runs it nine times. It takes
about 200 CPU seconds at tt, about 30 CPU-minutes of CI in all.

The deck figures below come from the tt netlist and header of the model bench run at commit d204dd0
(``signoff sim signoff/toucan.toml model --corner tt -j 1 --out build/sim/model_before``). The fit
was timed deck by deck by a script that calls ``fit.measure`` on that header and netlist with
signoff's start-up file, reading the CPU time of each ngspice child. Each deck was then run alone
with ``ngspice -b``, the deck before the change and the deck after it one after the other. The
machine's load average moved between 2 and 6 during these runs, and an unchanged deck varied by up
to 25% (fit_line.sp took 57.9, 72.1, 57.4 and 49.2 s), so the time points and Newton iterations
that ngspice reports are given as well, since load does not move them.

.. list-table:: Fit decks at tt, before (commit d204dd0) and after
   :header-rows: 1

   * - Deck
     - Accepted time points, before and after
     - Newton iterations, before and after
     - CPU (s) in the fit, before; after
     - CPU (s) alone, before; after
   * - fit_line.sp
     - 13333, 12793
     - 46252, 45172
     - 57.9 and 44.7; 49.9 and 42.1
     - 57.4 and 49.2; 54.5 and 59.5
   * - fit_pump.sp
     - two dc sweeps of 20 points
     - 35988, 35988
     - 7.5 and 6.3; 6.6 and 7.1
     - 11.0; 11.0
   * - fit_pfd.sp
     - 3074, 3074
     - 9457, 9457
     - 4.1 and 3.3; 3.5 and 2.9
     - 5.5; 3.5
   * - fit_cells.sp
     - 12868, 12868
     - 35294, 35294
     - 7.3 and 5.4; 5.6 and 4.8
     - 5.4; 6.9
   * - fit_window.sp
     - 9231, 9231 (3579 rejected)
     - 43193, 43193
     - 17.2 and 14.7; 15.8 and 11.8
     - 20.6, 12.3, 13.5 and 15.3; 19.5, 14.9, 16.0 and 14.0
   * - fit_sampler.sp
     - 13188, 13188
     - 37026, 37026
     - 16.7 and 21.7; 16.3 and 15.3
     - 20.6; 21.1
   * - fit_step.sp
     - 12638, 12638
     - 51522, 51522
     - 49.3 and 52.0; 44.7 and 39.5
     - 59.0 and 54.7; 69.7 and 49.2
   * - fit_charge.sp
     - 32886, 28835
     - 98514, 87134
     - 44.2 and 54.6; 44.9 and 37.7
     - 62.7 and 50.8; 55.5 and 52.3
   * - whole fit
     -
     -
     - 204.1 and 202.8; 187.2 and 161.3
     -

In the first pair of whole fits the load average was about 2.5 before and about 5 after. The
second pair, before and then after, ran at a load average of 1.2 to 2.0, and its fit_step.sp,
whose time points did not change, took 52.0 s and then 39.5 s. The fitted parameters of the second
pair were the same as those of the first, key for key. Three decks cost nearly two thirds of the
fit: the line delays (fit_line.sp), the running line (fit_step.sp) and the pump charge
(fit_charge.sp). A time point costs about 4 ms in the line
decks and 1.3 ms in the charge deck.

The history deck (fit_history.sp, the line on the pump's own capacitance for 32 cycles) was
added later. Run alone at tt it took 34.3 CPU seconds, against 37.7 s for fit_step.sp in the
same pair, so each block fit grows by about a sixth and the nine fits of CI by about 5 CPU-minutes.

The loop bench's fit is the same call as the model bench's, ``fit.measure`` on the corner's header
and netlist of the same cells, and ``fit_cpu_s`` counts the fit's own ngspice runs alone, since the
transistor deck is reaped only after the fit ends. The 372 and 378 s it printed at slow and fast
came from two loop benches run side by side on a shared machine, each with its transistor deck
beside its fit. A loop bench at tt at commit d204dd0, run on this machine from another checkout
while these runs went on, printed ``fit_cpu_s = 204.2``, against 204.1 s for the fit alone above and 181 s for the whole model
bench, so the factor of two was load.

Changes
~~~~~~~

* The line's input edge leaves its source 0.1 ns after the start of each of the 27 transients,
  not 0.5 ns, since the line sits at its operating point until then. This took 540 time points
  (4%) off fit_line.sp.
* The pump charge run enables the PFD 1 ns before the first reference edge, in place of 1 ns before
  the fifth. Until enable is sampled, the PFD's enable flop is held in reset and the pump sits at
  its operating point, so the four aligned cycles after enable are the same as before and the run
  is 20 ns shorter (CHARGE_SETTLE is 20 ns). This took 4051 time points (12%) off fit_charge.sp.
* Every deck saves only the vectors it reads. The results were the same to every written digit,
  and the time points and iterations did not change. The CPU time it saves is below the load's
  noise here: in the first pairs of runs fit_cells.sp, fit_window.sp and fit_sampler.sp took 15%
  to 17% less, and in later pairs the same decks took as much or more.

From the time points, the two shorter runs save about 8 CPU seconds a fit at tt (2 s in the line
deck and 5.5 s in the charge deck), about 70 s over the nine fits of CI. The quieter pair of whole
fits differed by 41 s, but most of that difference lies in decks whose time points did not change,
so it is not counted. Either way the fit cannot close a gap of 40 CPU-minutes on its own.

Fitted parameters
~~~~~~~~~~~~~~~~~

Every key of the parameters that ``fit.measure`` returns at tt was compared before and after. Those
that moved:

================================  ===============  ===============  ===============
Parameter                         Before           After            Relative change
================================  ===============  ===============  ===============
delayline.band2_fixed_ns          4.5183944        4.5183954        2.3e-7
delayline.band2_scale_ns          12.19282         12.192821        5.4e-8
pump.turn_on_boost                3.1670239        3.1670232        2.2e-7
pump.turn_on_ns                   0.087109431      0.087109437      6.0e-8
fit.charge_gain                   1.3433923        1.3433923        2.3e-8
================================  ===============  ===============  ===============

The other 42 keys were unchanged in every digit. The largest change, 2.3e-7, is numeric noise of
the transients.

Model bench figures
~~~~~~~~~~~~~~~~~~~

* Before: ``signoff sim signoff/toucan.toml model --corner tt -j 1 --out build/sim/model_before``
  at commit d204dd0, 180.7 s of CPU at a load average of about 2.5.
* After: ``signoff sim signoff/toucan.toml model --corner tt -j 1 --out build/sim/model_after``
  at commit 6c1ec89, 239.3 s of CPU at a load average of about 5.

Every printed figure was the same to its printed digits except two bandwidths in band 2, which
follow band2_fixed_ns: bandwidth_160_band2_mhz went from 4.3038 to 4.30379 and
bandwidth_200_band2_mhz from 1.78043 to 1.78042. Every row kept its result, with bandwidth_low
missed at 1.28077 MHz both times.

At fast the same pair of runs was made, ``--corner fast`` with ``--out
build/sim/model_before_fast`` at commit d204dd0 and ``--out build/sim/model_after_fast`` at commit
6c1ec89. Every printed figure was the same to its printed digits. In the fit include (fit.svh),
which holds every fitted parameter of the model, only turn_on_boost (2.42691996 to 2.42691964)
and turn_on_ns (0.0830242809 to 0.0830242851) moved, by 1.3e-7 and 5.1e-8. The whole bench took
265.0 s of CPU before and 238.6 s after.

Tried and not taken
~~~~~~~~~~~~~~~~~~~

* A 50 ps largest step in the charge deck, with a step guard (``toucan.deck.step_guard``, two
  sines in quadrature) bounding the step near 5 ps from 0.2 ns before to 1.5 ns after each pair of
  edges. It took 34 s against 45 s, with 16108 accepted and 4979 rejected time points, and moved
  charge_gain from 1.3434 to 1.3410 and turn_on_boost from 3.167 to 3.081 (2.7%), far beyond the
  noise, so the uniform 5 ps step stays.
* The pump's dc sweeps. Every point converges only after gmin stepping (41 times in the deck), and
  the deck costs 7 to 11 s. With ``.options itl1=500`` Newton still failed at every point and the
  deck took 11.3 s against 6.9 s, with the same currents. With ``gminsteps=0`` source stepping
  failed in turn, the deck took 87 s and the currents changed, so the sweeps stay as they are.

What was not cut
~~~~~~~~~~~~~~~~

The line decks' 20 ps step, the charge deck's 5 ps step and cycles, the running line's 24 cycles
before and after its step and the window's ramp rate stay, for the reasons given above. The 0.5 us
after the window's ramp and the run of the cells deck after the reference-loss detector trips
(about 70 ns of 250 ns at tt) together cost under 2.5 s and were left alone, because a shorter run
there would rest on the corner's thresholds and trip time.
