Real-number model
=================

The model closes the loop around the control logic (rtl/) in Icarus, with one SystemVerilog
module for each analog block in place of its transistors. Module ``NAME_model`` in
``model/NAME.sv`` has the ports of ``spice/NAME.spice``, with analog nodes (control, bias_n,
preset_level, vdd, vss) as ``real`` and everything else as ``logic``. The one exception is
clockin, whose port ``ref`` is a SystemVerilog keyword and is called ``reference``. Every
parameter is a ``real`` module parameter whose default is the nominal typical value.
``model/toucan_model.sv`` connects the blocks around ``toucan_logic`` as spice/toucan.spice does,
adds the window, tap samplers, divider, reference-loss detector and clock selector, and takes
fitted parameters from an include file when it is compiled with ``-DTOUCAN_FIT``.
``model/toucan_model_bench.sv`` drives the reference, reset and register port, and prints edges
and events for the scripts. Time is in ns with fs resolution, and the model is event driven:
control moves once per pump pulse, and each stage samples its delay when an edge enters it.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Behaviour
     - Parameters (fitted in bold)
   * - bias
     - bias_n reaches its level settle_ns after enable, drops at once without it
     - settle_ns, bias_n_level, bias_p_drop
   * - clockin
     - transport delay of the reference
     - delay_ns
   * - delayline
     - gate latched while the input is low; stage 0 after the gate delay, then eight inverting
       stages of D/8 each, where D = fixed_b + scale_b / (v − vrep − vt)^α for band b; each
       stage takes half its delay from v as the edge enters and half from v halfway through;
       v = s·control + (1 − s)·lagged, where lagged follows control with lag_ns (the PMOS
       starver bias); each stage also adds g/8 times the change, from half of fitted_period_ns,
       of the time since its previous edge, and subtracts p/8 times the change of the input
       period from fitted_period_ns, followed with lag_ns and updated at every rising input
       edge, each change limited to a quarter of fitted_period_ns; one buffer delay to every
       tap and to sample_clock; edges stop while enable is low
     - **replica_v, threshold_overdrive (vt), alpha, band0..2 fixed_ns and scale_ns,
       prompt_share (s), lag_ns, gap_sensitivity (g), period_sensitivity (p),
       fitted_period_ns**, gate_delay_ns, buffer_delay_ns, sample_clock_skew_ns
   * - pfd
     - enable flop clocked by the reference, reset while enable is low; up and down flops
       reset-dominant, held by clear, reset reset_delay_ns after both are high
     - **reset_delay_ns, clock_to_output_ns**
   * - pump
     - d(control − vrep)/dt = (up_gain·up·b_up − down_gain·down·b_down)(control − vrep)/(R·C),
       solved exactly between events, plus offset_current/C, where each side's
       b = 1 + turn_on_boost·exp(−t/turn_on_ns) after it turns on; a slow capacitance
       C_s on a node that follows control with lag_ns gives back its charge as that node
       settles; control is updated every 50 ps during a pulse and every 1 ns between pulses;
       hold steers both sides away; preset pulls control to preset_level with a time constant;
       no current until bias_n is valid
     - **replica_v, resistance, capacitance, up_gain, down_gain, turn_on_boost, turn_on_ns,
       slow_capacitance, lag_ns, preset_time_constant_ns**, offset_current
   * - window
     - below rises when control falls under vrep + low_overdrive and falls once control is
       back above it by the hysteresis; above rises over vrep + high_overdrive and falls below it
       by the hysteresis; preset_level = vrep + preset_overdrive
     - **replica_v, low_overdrive, high_overdrive, hysteresis, preset_overdrive**, delay_ns
   * - tapsample
     - on a rising clock, a tap whose last edge lies within the aperture about the decision
       point (decision_delay_ps after the clock edge) resolves at random from a fixed seed;
       every other tap is taken as it was at that point
     - **aperture_ps, decision_delay_ps, clock_to_output_ns**, seed
   * - divider
     - divided = clock / 4, held low while reset_b is low
     - **delay_ns**
   * - refloss
     - lost rises trip_ns after the last rising clock edge and is cleared only by an edge while
       clear is high
     - **trip_ns**
   * - edgedetect, combiner
     - 250 ps pulse on each rising tap edge; trigger is the tap 8 pulse or, while double_retimed
       is high, the tap 4 pulse
     - delay_ns, width_ns
   * - dutybuffer
     - retriggerable monostable of width w (2w with double_retimed low); the integrator moves w
       by the sensed duty error at a rate set by settle_ns and is held while disabled; the output
       parks low while disabled; double_retimed follows double at the end of each pulse
     - settle_ns, initial_width_ns, minimum_width_ns, maximum_width_ns, trigger_delay_ns
   * - clockselect
     - the choice of reference, DLL clock or low moves only while both clocks are low
     - delay_ns
   * - outbuf
     - rise and fall delays
     - rise_delay_ns, fall_delay_ns

Fitting
-------

``python/toucan/fit.py`` measures the blocks at the corner of ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` in nine decks of its own, each holding only the blocks it measures, and
writes ``fit.svh`` in the run folder. Every block is measured once per corner. Each deck saves only
the vectors it reads.

.. list-table:: Fit decks
   :header-rows: 1

   * - Deck
     - Blocks
     - Analyses
   * - fit_line.sp
     - delayline with its tap loads, replica starver
     - op, ac at 1 MHz, 27 transients of one edge
   * - fit_pump.sp
     - bias, pump
     - two dc sweeps of control, ac at 1 MHz
   * - fit_pfd.sp
     - pfd with its output loads
     - 15 ns transient
   * - fit_cells.sp
     - divider, refloss
     - 250 ns transient
   * - fit_window.sp
     - bias, window, pump as the preset load
     - 25.5 us transient
   * - fit_preset.sp
     - bias, window, pump presetting its own control
     - 220 ns transient
   * - fit_sampler.sp
     - tapsample
     - 127 ns transient
   * - fit_step.sp
     - delayline with its tap loads, replica starver
     - 241 ns transient
   * - fit_history.sp
     - delayline with its tap loads, bias, pump in hold
     - 161.5 ns transient
   * - fit_charge.sp
     - bias, pump, pfd
     - 141 ns transient

* Line delay. Control is held at a replica NMOS starver (w = 17 um, l = 1.2 um, 0.1 uA per square)
  plus 0.24, 0.27, 0.30, 0.34, 0.38, 0.42, 0.50, 0.60 and 0.72 V in each band, and one reference
  edge goes through the line, loaded by edge detectors on taps 0, 4 and 8 and an inverter on every
  other tap. The edge leaves its source 0.1 ns after the start of each transient. The delay is
  taken from tap 0 to tap 8 at half the supply. Each transient stops once tap 8 has passed 75% of
  the supply, so nothing after the measured edge is simulated. A run that ends before tap 8 rises
  is repeated once, 2.5 times longer. vt and α are shared by the bands, since the starved current
  is the same in all of them, and fixed_b and scale_b are solved by least squares on relative
  error over a grid of vt and α.
* Pump. With bias from the bias block, up alone and then down alone are held on while control is
  swept by a voltage source in 25 mV steps on a grid from 0.3 V, from the last grid point below
  vrep + 0.25 V to the first above vrep + 0.7 V (0.775 to 1.25 V at tt). Each point of these
  sweeps converges only after gmin stepping, so the sweep covers the fitted range alone. A
  straight line through the current from vrep + 0.25 V to vrep + 0.7 V gives each side's slope and
  zero. R is the inverse of the mean slope, the pump's replica_v the mean zero, and up_gain and
  down_gain the slopes over their mean.
* Loop capacitance. The pump's own capacitance on control is the imaginary part of the current
  of a 1 V AC source at 1 MHz with hold high. The line's capacitance at rest in band 1 at vrep +
  0.45 V is measured the same way and printed, but the line's share of C comes from the running
  line below, since the starver gates hold less charge at rest than with edges passing.
* PFD. Two 200 MHz edges 0.3 ns apart after the enable flop has armed give the reset overlap (the
  width of the later output) and the clock-to-output delay. Each output is loaded by an inverter.

* Running line. The line runs at 200 MHz in the lowest band whose 200 MHz lock point lies inside
  the window, or in the loop bench in the band that the bench runs, with control held at that
  point by an ideal source, and control steps 3 mV down
  in 200 ps after 24 cycles. The first edge launched after the step changes by the prompt share
  of the settled change, and the rest follows with lag_ns, taken from a straight line through
  the logarithm of the remaining change. The charge the source takes over one period that
  holds the middle of the step, over the step, is the line's fast capacitance, and what it takes
  after that is the slow one. Each charge is averaged over 200 starting points of its period,
  because every stage kicks charge into control as an edge passes and takes it back half a
  period later, and a period cut at fixed times counts part of a kick that the step has moved
  across its end. C is the pump's own capacitance plus the fast one, and the slow one is
  slow_capacitance. The settled change over the step is printed as the running slope.
* Line history. The line runs at 200 MHz at the same point, but control is held only by the
  pump's own capacitance (hold high, set by .ic), as in the loop, where each edge's kicks on
  control reach the edges that follow. After 20 cycles one low phase of the input is 0.5 ns
  longer, as in the loop's phase step, and the line runs 12 more cycles. The edges that follow
  the long one change their delay by the lagged period term of the line model, whose amplitude
  (period_sensitivity) is fitted to the next nine edges by least squares with the lag of the
  control step. The long edge's own change, less its share of that term, gives gap_sensitivity,
  after dividing out the gaps that each stage of the long edge stretches for the stages behind
  it. fitted_period_ns is the deck's period.
* Pump charge. The PFD drives the pump into the same control held by a source, and the two
  PFD inputs run at 200 MHz, aligned for four cycles and then with offsets of ±20 and ±200 ps
  for six cycles each. The PFD is enabled 1 ns before the first reference edge, since until then
  its enable flop is held in reset and the pump stays at its operating point. The mean
  charge per cycle at each offset gives the mean slope over the small and the large offsets.
  With each side's current raised by turn_on_boost·exp(−t/turn_on_ns) after it turns on and
  both pulses ending together, the ratio of the two slopes gives turn_on_ns and the small one
  the boost. The small-offset slope over the DC current is printed as the charge gain.

* Window, divider and reference-loss detector, each when its cell is in the netlist. With bias
  from the bias block and a pump presetting its own control as the load of preset_level (the
  preset buffer is compensated for that load and rings on a bare capacitor), control ramps from
  vrep + 0.18 V to vrep + 0.78 V and back at 50 mV/us. The four trip levels give the two
  thresholds, where each flag rises, and the hysteresis, the mean of the two release offsets; the
  comparators' delay at that rate adds a few millivolts to it. preset_level is read before the
  ramp. In another deck the pump presets its own control from 0 V (set by .ic), 20 ns into the
  run, and preset_time_constant_ns is the time until control stays within 1% of its step, over
  ln 100, so the model's exponential ends as close to the level as the transistors do at that
  time. In a deck of its own, a 200 MHz reference that runs for 30 edges and stops low gives the
  divider's delay from the clock edge that moves it (and checks the ratio of four) and the trip
  time of the reference-loss detector from the last rising edge.

* Tap samplers, when the cell is in the netlist. At 240 MHz, tap 1 toggles once a period, from
  10 ps before to 68 ps after the sample clock's crossing at the cell's pin in 3 ps steps, and
  the other taps are held. Each sample 1.5 ns after its clock edge is new, old or unsettled. The
  aperture runs from the last offset of the leading run of new samples to the first of the
  trailing run of old ones, so it is resolved to the 3 ps step, and its middle is the decision
  delay, at which the model judges the taps. The clock to output is the median delay of the
  new samples. The largest time step is 10 ps. At tt, against 5 ps, the aperture and decision delay
  moved by less than 0.003 ps and the clock to output by 0.13 ps, while 20 ps moved the clock to
  output by 21 ps.

The clock selector is not measured, so its delay stays nominal, as do the bias settling, the duty loop settling and the delays of
clockin, edge detectors, combiner and output buffer. The nominal values come from the budgets in
the architecture (bias within 150 ns, duty loop within 0.5 us, aperture under 30 ps, trip after
30 ns, hysteresis 10 mV, preset at 0.6 V of overdrive). The bench prints which of the window,
divider, reference-loss detector and tap samplers were measured (``window_measured`` and the
like).

Model bench
-----------

``benches/model.py`` is a command bench that fits the model at its corner and runs it.

Lock in every figure below is the logic's locked flag raised and held to the end of the run,
with every later phase error (tap 8 less the tap 0 edge it meets) within 50 ps, as the loop bench
counts lock on transistors. The logic can decide lock from the odd taps while the error is still
near 100 ps at the slow corner, so the flag alone (``logic_lock_ns``) can be earlier.

* ``lock_ns`` and ``restarts``: lock from reset at 200 MHz with one false-lock restart. The
  restart is forced from the fitted bands. The highest band whose two-period lock point lies
  inside the window, with the band below it able to lock at one period, is chosen. The host writes
  that band to the band register without override and issues the restart command, and the first
  preset in that band is moved (``forced_preset_offset``) to the control at which the fitted line
  is 2.3 periods long. The loop settles at two periods, the check reads 1010 on the odd taps and
  presets one band lower at the window's own level. Where no band holds a two-period lock inside
  the window, the first attempt gets a line that passes no edge (``stuck_attempts``), which the
  check restarts in the same band. ``forced_harmonic_band`` prints the band used, or -1 for the
  stuck line.
* ``plain_lock_160_ns`` and ``plain_lock_240_ns``: lock from reset with nothing forced at 160
  and 240 MHz, the ends of the reference range, both with the parameters of the one fit.
  ``plain_lock_ns`` is the longer of the two, and it is not printed unless both runs lock.
* ``reentry_ns``: lock at 200 MHz, standby, and lock again from the write that leaves standby.
* ``bandwidth_min_mhz`` and ``bandwidth_max_mhz``: the per-cycle gain g = Icp·Kdl/C at every lock
  point at 160, 200 and 240 MHz that lies inside the window (pulled in by half the hysteresis), in
  every band, with f = g·fref/2π. Icp is the fitted current at that point raised by the turn-on
  boost left after the reset overlap, Kdl the slope of the fitted delay there, and C the fast and
  slow capacitance together. A band kept through standby can be any of these, so all count.
* ``bandwidth_step_mhz``: the model's own decay after a 1% period step at 200 MHz, as a check,
  fitted over 60 cycles toward the error before the step (a slow loop has not settled within
  them, so the tail of the run would bias the fit).

``toucan.fit.model_steps(parameters, workdir, fref)`` runs the model from reset to lock, then a
0.5 ns reference phase step and, 60 cycles later, a 1% period step, and returns the phase error
of every cycle with the indices of the two steps (its docstring gives the fields). With
``period_first=True``, as the loop bench calls it, the 1% period step comes 40 cycles after run
and the phase step 60 cycles after that, the order of the loop bench's own run, and the high
phase keeps its length through the period step, so the low phase takes all of it, as in the
loop bench's reference.
``python3 -m toucan.plots model-lock FIT_SVH doc/plots/model_lock.png`` draws the lock from
reset with the forced restart.

Comparison with transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop bench runs the model through the same two steps as its transistor run and compares the
phase error cycle by cycle (``toucan.loop.model_agreement``). Each step response is the error of
every cycle from the first that sees the step, less the mean of the 10 cycles before it. The locked
transistor loop carries a period-2 dither of a few picoseconds that the model does not reproduce,
and its sign on a given cycle depends on where it falls against the step. Each response, model and
transistors alike, is therefore fitted with A r^n + B (-1)^n + C over its compared cycles
(``toucan.edges.alternating_decay``, r scanned from 0.3 to 0.99), and B (-1)^n is subtracted
before the two are compared. Only the alternating term is removed, so the rest of the dither
stays in the difference.

.. list-table::
   :header-rows: 1

   * - Row
     - Cycles fitted and compared
     - Figure
   * - model_agreement (0.5 ns phase step)
     - 2 to 50
     - largest difference, in % of the transistors' second cycle less its alternating term
   * - model_agreement_period (1% period step)
     - 1 to 50
     - largest difference, in % of the step in period (50 ps at 200 MHz)

The figures below are re-reads of the ``signoff sim signoff/toucan.toml loop --corner CORNER``
runs at each corner of the current tree (extracted line, schematic of every other block, band 0 at
tt and slow and band 2 at fast). No transistor run was made for them. ``benches/dev/agreement.py
RUN --fit measure`` fitted the model again with this tree's fit and ran it through the steps.
The figures before the alternating term was removed come from the same re-reads with the earlier
comparison, and equal those on record for the model of attempt 3.

.. list-table:: Model against transistors (model; extracted line, schematic blocks)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - phase step, before and after the alternating term is removed (%)
     - 19.44, 24.20
     - 12.34, 14.60
     - 30.24, 36.46
   * - period step, before and after (%)
     - 18.91, 16.31
     - 11.18, 7.64
     - 18.72, 16.69
   * - transistors' alternating term B, phase step and period step (ps)
     - −2.54, 2.05
     - −3.22, 2.62
     - −2.15, 1.07
   * - transistors' residual of the fit, phase step and period step (ps rms)
     - 3.28, 3.06
     - 3.30, 1.20
     - 4.51, 4.33
   * - model's alternating term B, phase step and period step (ps)
     - −0.44, 0.01
     - −0.54, −0.02
     - −0.05, 0.05

The phase-step figure rises at every corner. In these runs the dither added 2.2 to 3.2 ps to the
transistors' second cycle, so its removal lowers the scale. The largest difference is in the
second cycle at every corner (13.2 ps at tt, 7.4 ps at slow and 16.1 ps at fast), where the
model's error is the larger. The phase-step row is then missed at tt as well as at fast. The period-step figure falls at every corner. At fast its largest difference is at cycle
24, where the dither that is not of period 2 remains.

Results
-------

Every figure in this section is from the models configuration, which simulates the extracted
delay line and the schematic of every other block, each made by ``signoff sim
signoff/toucan.toml model --corner CORNER -j 1 --out build/sim/model_final_CORNER`` on this tree.
The window, divider, reference-loss detector and tap samplers were measured as cells.

.. list-table:: Model bench (model, extracted line, schematic blocks)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - lock from reset at 200 MHz with one restart (ns)
     - at most 2000
     - 1088.0
     - 1088.1
     - 1087.9
   * - restarts in that run
     - at least 1
     - 1
     - 1
     - 1
   * - how the restart was forced
     -
     - harmonic in band 2
     - harmonic in band 1
     - stuck line
   * - lock from reset at 160 MHz (ns), band
     -
     - 858.6, 0
     - 858.8, 0
     - 1183.6, 1
   * - lock from reset at 240 MHz (ns), band
     -
     - 574.3, 0
     - 574.4, 0
     - 574.2, 0
   * - longer of the two (``plain_lock_ns``)
     - at most 2000
     - 858.6
     - 858.8
     - 1183.6
   * - lock after standby re-entry (ns)
     - at most 2000
     - 600
     - 600
     - 600
   * - lowest bandwidth, every band locking in the window (MHz)
     - at least 2
     - 1.28, not met
     - 1.54, not met
     - 4.12
   * - highest bandwidth (MHz)
     - at most 8
     - 6.37
     - 3.81
     - 7.53
   * - lowest bandwidth, bands a search from reset picks (MHz)
     -
     - 4.69
     - 1.54
     - 6.72
   * - model's period-step decay at 200 MHz (MHz)
     -
     - 7.20
     - 3.21
     - 9.19
   * - CPU (s)
     -
     - 180.9
     - 187.4
     - 206.5

The lowest bandwidth falls at 240 MHz in band 1 at tt and in band 0 at slow, lock points near
the top of the window, where the line's delay flattens with control.

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - replica voltage (V)
     - 0.533
     - 0.470
     - 0.573
   * - line vt above the replica (V), alpha
     - −0.745, 10.47
     - −0.618, 9.16
     - −0.845, 11.81
   * - worst relative error of the line fit
     - 1.29%
     - 1.35%
     - 1.42%
   * - pump R (kOhm), up over down
     - 15.75, 0.996
     - 18.92, 0.997
     - 13.28, 0.996
   * - capacitance on control, fast and slow (pF)
     - 3.56, 0
     - 4.68, 0.06
     - 3.99, 0
   * - line's prompt share, lag (ns)
     - 0.645, 12.98
     - 0.645, 13.46
     - 0.679, 10.96
   * - pump charge per ps of small error over DC current
     - 1.343
     - 1.464
     - 1.390
   * - running line's slope at the 200 MHz lock point (ns/V)
     - 23.4
     - 13.1
     - 35.2
   * - PFD reset overlap (ps)
     - 183.7
     - 244.4
     - 142.0
   * - window thresholds above the replica (V), hysteresis (mV)
     - 0.2476, 0.7020, 16.84
     - 0.2327, 0.6823, 17.80
     - 0.2645, 0.7328, 16.33
   * - preset level above the replica (V)
     - 0.599
     - 0.582
     - 0.625
   * - divider delay (ps), reference-loss trip (ns)
     - 432.6, 33.74
     - 546.0, 47.51
     - 355.2, 24.83
   * - sampler aperture (ps), decision delay (ps)
     - 3.04, 23.33
     - 9.04, 32.39
     - 2.94, 14.23

The fitted α is far above the 1.3 to 2 of a square-law starver because the line's delay has a
large fixed part (the restoring inverters and the tap buffers) and the form fits the whole window
best with a distant vt. It is a fit over 0.24 to 0.72 V of overdrive and is not used outside it.

With tests/faults/pump_loop_capacitor_slip.patch (the loop capacitor drawn at 3.5 by 3.5 um)
applied to a copy of the tree before the running line's capacitance was averaged over its
period, the same command at tt found 1.11 pF on control, and bandwidth_max_mhz rose to 20.4 MHz,
over its limit of 8. With that averaging (model_agreement, attempt 3) the same run gave 11.46 MHz
at tt and 15.78 MHz at fast, against 5.13 MHz at tt without the fault. The lock rows were met in
those runs.

Fit decks against their earlier form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decks were changed for CPU time (doc/cpu.rst) without changing what they measure.
The before figures come from ``signoff sim signoff/toucan.toml model --corner tt -j 1 --out
build/sim/model_base_tt`` at commit 7c4787d, with the 160 MHz lock from the same command with
``--at fref=160e6``. The 240 MHz lock before is from the bench that runs both ends, with the fit
decks of that commit (``--at fref=240e6``, which that bench does not read). The after figures
come from the tt run above. Every model figure not listed was unchanged.

.. list-table:: Model figures at tt, before and after
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - lock_ns, restarts, reentry_ns
     - 1088.01, 1, 600
     - 1088.01, 1, 600
   * - plain lock at 160 and 240 MHz (ns)
     - 858.638, 574.263
     - 858.638, 574.263
   * - bandwidth_min_mhz, bandwidth_max_mhz
     - 1.28077, 6.37489
     - 1.28077, 6.37489
   * - bandwidth_step_mhz
     - 7.1965
     - 7.1965
   * - window_low_overdrive_v, window_high_overdrive_v
     - 0.24769, 0.702101
     - 0.247621, 0.702028
   * - window_hysteresis_mv
     - 16.8279
     - 16.8409
   * - divider_delay_ps
     - 432.606
     - 432.605
   * - tapsample_aperture_ps, tapsample_decision_delay_ps
     - 3.04256, 23.3305
     - 3.04026, 23.3280
   * - CPU (s)
     - 245.6 (and 239.6 for the 160 MHz run)
     - 180.9

The pump and PFD decks gave the same values to every printed digit, and the line's delays moved
by at most 1.5 ppm, which moved bandwidth_200_band1_mhz from 3.57131 to 3.5713. The window and timing
runs, once in one deck, now run apart, and the ramp's own time steps moved the window's levels by
less than 0.1 mV. The sampler's 10 ps step moved its figures by less than 0.13 ps.

.. list-table:: Fitted parameters at tt, before and after (fit.svh)
   :header-rows: 1

   * - Parameter
     - Before
     - After
   * - delayline.replica_v
     - 0.532736
     - 0.532736
   * - delayline.threshold_overdrive
     - -0.745
     - -0.745
   * - delayline.alpha
     - 10.47
     - 10.47
   * - delayline.band0_fixed_ns
     - 2.75813
     - 2.75813
   * - delayline.band0_scale_ns
     - 5.16021
     - 5.16021
   * - delayline.band1_fixed_ns
     - 3.88836
     - 3.88836
   * - delayline.band1_scale_ns
     - 9.73724
     - 9.73724
   * - delayline.band2_fixed_ns
     - 4.51839
     - 4.51839
   * - delayline.band2_scale_ns
     - 12.1928
     - 12.1928
   * - delayline.prompt_share
     - 0.645394
     - 0.645394
   * - delayline.lag_ns
     - 12.9766
     - 12.9766
   * - pump.replica_v
     - 0.538112
     - 0.538112
   * - pump.resistance
     - 15745.7
     - 15745.7
   * - pump.capacitance
     - 3.55779e-12
     - 3.55779e-12
   * - pump.up_gain
     - 0.998217
     - 0.998217
   * - pump.down_gain
     - 1.00178
     - 1.00178
   * - pump.slow_capacitance
     - 0
     - 0
   * - pump.lag_ns
     - 12.9766
     - 12.9766
   * - pump.turn_on_boost
     - 3.16702
     - 3.16702
   * - pump.turn_on_ns
     - 0.0871094
     - 0.0871094
   * - pfd.reset_delay_ns
     - 0.18372
     - 0.18372
   * - pfd.clock_to_output_ns
     - 0.323488
     - 0.323488
   * - window.replica_v
     - 0.532736
     - 0.532736
   * - window.low_overdrive
     - 0.24769
     - 0.247621
   * - window.high_overdrive
     - 0.702101
     - 0.702028
   * - window.hysteresis
     - 0.0168279
     - 0.0168409
   * - window.preset_overdrive
     - 0.598789
     - 0.598789
   * - divider.delay_ns
     - 0.432606
     - 0.432605
   * - refloss.trip_ns
     - 33.7361
     - 33.7361
   * - tapsample.aperture_ps
     - 3.04256
     - 3.04026
   * - tapsample.clock_to_output_ns
     - 0.260191
     - 0.260317
   * - tapsample.decision_delay_ps
     - 23.3305
     - 23.328

Line history and running capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables above predate the history deck and the averaged capacitance, and the model bench was
not run again after them. The values below come from ``python3 benches/dev/agreement.py
build/h_CORNER/spec/loop/CORNER --fit measure`` on the header and netlist of loop bench runs of
the extracted line, in band 0 at tt and slow and band 2 at fast (model_agreement,
attempt 3). The before values at tt and slow are the fit of those loop bench runs, and at fast
the fit of commit aebab30 run by the same script, all in band 0.

.. list-table:: Dynamics fitted at the loop's lock point
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - gap sensitivity g, period sensitivity p
     - 0.0706, 0.0456
     - 0.0705, 0.0203
     - 0.0457, 0.0494
   * - capacitance on control, fast and slow (pF), before
     - 3.56, 0
     - 4.68, 0.06
     - 4.01, 0 (band 0)
   * - the same, after
     - 4.31, 0.12
     - 4.57, 0.07
     - 4.09, 0 (band 2)
   * - line's prompt share, lag (ns)
     - 0.645, 12.98
     - 0.637, 13.33
     - 0.710, 7.46 (band 2)

Run alone at tt, fit_history.sp took 34.3 CPU seconds against 37.7 s for fit_step.sp in the same
pair, so the block fit is about a sixth longer. At slow the line delays of the bench's fit and of
the script's differed by up to 0.04% on the same deck, which moved the fitted α from 9.16 to
9.19 and the prompt share from 0.645 to 0.637.

Earlier runs on the schematic line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are from the model fitted to the schematic blocks and the schematic line
before it was drawn, each made by ``signoff sim signoff/toucan.toml model --corner CORNER --out
build/model_CORNER`` on that tree, with the window, divider, reference-loss detector and tap
samplers measured as cells. The 160 and 240 MHz locks then came from runs of their own.

.. list-table:: Model bench (model, fitted to the schematic)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
   * - lock from reset at 200 MHz with one restart (ns)
     - at most 2000
     - 1088
     - 1098
     - 1588
   * - restarts in that run
     - at least 1
     - 1
     - 1
     - 1
   * - how the restart was forced
     - 
     - harmonic in band 2
     - harmonic in band 1
     - stuck line
   * - lock from reset at 160 and 240 MHz (ns)
     - at most 2000
     - 859, 587
     - 859, 574
     - 1209, 574
   * - lock after standby re-entry (ns)
     - at most 2000
     - 600
     - 610
     - 600
   * - lowest bandwidth, every band locking in the window (MHz)
     - at least 2
     - 1.03, not met
     - 1.24, not met
     - 3.88
   * - highest bandwidth (MHz)
     - at most 8
     - 4.68
     - 3.54
     - 6.93
   * - lowest bandwidth, bands a search from reset picks (MHz)
     - 
     - 3.42
     - 1.24
     - 6.10
   * - model's period-step decay at 200 MHz (MHz)
     - 
     - 4.92
     - 2.79
     - 7.49
   * - transistor loop's period-step decay, CI loop bench (MHz)
     - 
     - 5.02
     - 2.82
     - 6.74 (band 2)

The lowest bandwidth falls at lock points near the top of the window (240 MHz in band 1 at tt,
in band 0 at slow), where the line's delay flattens with control. There Kdl is small, and the
pump current, which follows the overdrive, does not make up for it. The model's own decay after
the period step now lies within 3% of the transistor loop's at tt and slow, against about
three quarters of it before the line and pump dynamics were fitted. At fast the model settles in
band 1 and the transistor run was made in band 2.

.. list-table:: Fitted parameters
   :header-rows: 1

   * - Parameter
     - tt
     - slow
     - fast
   * - replica voltage (V)
     - 0.533
     - 0.470
     - 0.573
   * - line vt above the replica (V), alpha
     - −0.623, 9.41
     - −0.675, 9.98
     - −0.725, 10.7
   * - worst relative error of the line fit
     - 1.2%
     - 1.1%
     - 1.4%
   * - pump R (kOhm), up over down
     - 15.7, 0.996
     - 18.9, 0.997
     - 13.3, 0.996
   * - capacitance on control, fast and slow (pF)
     - 4.35, 0.33
     - 4.60, 0.18
     - 4.09, 0.24
   * - line's prompt share, lag (ns)
     - 0.69, 13.6
     - 0.71, 13.4
     - 0.71, 9.1
   * - pump charge per ps of small error over DC current
     - 1.35
     - 1.45
     - 1.40
   * - running line's slope at the 200 MHz lock point (ns/V)
     - 23.7
     - 12.3
     - 23.4
   * - PFD reset overlap (ps)
     - 184
     - 244
     - 142

The window, divider, reference-loss detector and tap samplers were also measured in a copy of
this tree with their netlists as built at the time added as cells, and the new delay line with
its separate gate and sampler clock buffer (``signoff sim -j 1 signoff/toucan.toml model --corner
tt`` in that copy). The fit gave thresholds 0.248 and 0.702 V above the replica, 16.9 mV of
hysteresis, a preset level 0.599 V above the replica, a divider delay of 325 ps, a trip time of
33.7 ns, and a sampler aperture of 3.0 ps (one step of the sweep) centred 23 ps after the sample
clock, with 262 ps from clock to output. The model rows moved by less than 0.2 ns (lock 1088 ns
with one restart, 859 and 595 ns at 160 and 240 MHz, re-entry 600 ns), and the bandwidths by less
than 0.2%. Each of those runs took about 150 s of CPU.

The fault ``tests/faults/pump_loop_capacitor_slip.patch`` (the loop capacitor drawn at 3.5 by
3.5 um) was run in a copy at tt, before the line and pump dynamics were fitted: the fit found
1.77 pF on control and bandwidth_max_mhz rose to
8.94 MHz, over its limit.

.. image:: plots/model_lock.png

Limits
------

The line model has no supply or temperature term of its own (each corner has its own fit) and
no mismatch between stages. Its dependence on the gap and the period is linear about the fitted
period and measured at 200 MHz alone, so at 160 and 240 MHz it is an extrapolation. An edge in
flight is not slowed when the next input edge comes late, though the history deck shows 5 to 8
ps of that on the edge before the long low phase. The pump has no charge
injection, and its offset current stays at zero. The bias and the duty loop are nominal, and the
window, tap samplers, divider and reference-loss detector are nominal in a configuration that does
not list their cells.

The transistor loop's response to the steps showed three effects that the model first lacked,
and each was then measured in the fit's own block decks. The PMOS starvers follow control through
their bias node, which carries the gates of nine large starvers and its decoupling capacitor, so
about a third of the line's response to control comes some 13 ns late. That bias node also pulls
charge back onto control as it settles. The pump and PFD together deliver 1.35 (tt) to 1.45
(slow) times the DC current for each picosecond of a small phase error, and about 1.1 times for
500 ps (one deck outside the bench at tt, offsets of ±20 to ±500 ps), because each side gives extra charge for some 0.1 ns after it turns on. The line running
at 200 MHz has a slope against control 6% above that of the fitted isolated-edge curve at the
same point at tt (23.7 against 22.3 ns/V), which the fitted form cannot follow without losing its fit elsewhere, so the
model's gain is still that much low. The phase error of the transistor loop also moves by about
±4 ps from one cycle to the next (±8 ps at fast), which the model does not reproduce.

The first cycle after the phase step carries a fourth effect. An edge that follows a longer low
phase takes longer through the line, about 0.07 of the extra gap with control held only by the
loop capacitance (0.5 ns gave 29 ps at tt and 33 ps at slow), and longer periods make the whole
line faster through the lagging PMOS bias. On transistors that edge is exactly the one that
ends the first tail cycle, which was 54 ps at slow on the extracted line against 16 to 25 ps for
the cycles after it. With control held by an ideal source the same edge moved 36.5 ps at tt,
because the kicks that every edge puts on a free control node reach the edges behind it, so the
history deck keeps control on the pump's own capacitance.
