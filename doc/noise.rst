Random jitter estimate
======================

ngspice has no periodic noise analysis and its devices are silent in a transient, so the random
jitter of the spine clock is estimated. Every figure in this note is an estimate. The noise bench
(benches/noise.py, ``signoff sim signoff/toucan.toml noise --corner C``) combines three
simulated parts at the lock point at 200 MHz:

- the noise current of each block's conducting devices from ``.noise`` at the bias point that
  the device holds while it sets an edge,
- each node's impulse sensitivity, the shift of the spine edge per coulomb injected at a given
  time, found by small charge kicks in one transient of the running line, doubler, duty buffer
  and output buffer,
- the loop's shaping, a first-order high-pass on the line's noise and a low-pass on the pump's,
  at the bandwidth that the same transient gives.

The edge-time variance is integrated from 10 kHz to 100 MHz with the budget functions of
python/toucan/noise.py. The jitter of the noiseless transient itself is never counted.

Lock point
----------

The bench runs at the lock overdrive over the starver replica that its command gives for the
corner (``--overdrive tt=0.310,slow=0.383,fast=0.303`` in signoff/toucan.toml), in the band that
the loop bench holds there (band 0 at tt and slow, band 1 at fast). For the line sized for gain
these levels are the taps bench's control search on the extracted line in that band, less the
replica's voltage. Before, they came from a search that the bench itself ran at every corner: the
line alone, with control from an ideal source at five overdrives from 0.24 to 0.72 V,
interpolated to the overdrive where tap 8 trails tap 0 by one period, then checked between two
points 20 mV apart.
The deck builds the preset level as the replica's own voltage plus the given overdrive.

The pump presets control to that level through its own preset switch until 30 ns and then
holds it, so control floats on the real loop capacitor and the starver gates. The PFD is
cleared, so the line runs open loop. The duty buffer's integrator is kept on its preset level,
so the pulse width is fixed and the duty loop adds nothing. The remaining offset of tap 8 from
one period over the last six cycles of the baseline is printed as lock_error_ps. Beyond 150 ps
(3% of a period, about 6 mV of control) the bench fails, because the line has moved and the
corner's level must be measured again. A corrected level follows from lock_error_ps divided by
the tap-8 shift per millivolt of control, which is control_settled_ps_per_fc times
control_capacitance_pf.

Runs
----

The warm-up from power-up through the preset to 40 ns is simulated once, with the time step
bounded at 100 ps (50 steps a reference cycle), because no edge is read in it. Every node voltage
at its end is written, and the baseline and the kicked run both restart from that state with
``.ic`` at 40 ns, 1 ns before the reference edge that launches the first kicked wave. Both
restarted runs bound the step at 12.5 ps, 200 steps a doubled-clock cycle, since every kick's
shift is read from their edges. They run one after the other to 231 ns.

Sensitivities
-------------

The kicked run carries 33 kicks on six nodes, each a 40 ps triangle of current, and one kick on
control at the end. The kick times are placed from the baseline, from 2.0 times the node's own
transition time (90% to 50% of the supply) before its mid-supply crossing in that cycle to 0.7
times after it. Each kick's shift is the kicked run's edge less the baseline's. A line node is
measured on tap 8 of the kicked wave, the monostable ramp on the spine's falling edge, and the
output buffer's nodes on the spine edge they are driving. Edges before the first kick must agree
to 50 fs between the two runs, or the bench fails.

The 18 line kicks take one reference cycle each, since each is read on its own wave. One idle
cycle follows, so that no spine pulse read for a later kick was launched by a kicked wave. The
seven monostable kicks then share their cycles with the eight output buffer and spine kicks,
which take one more cycle. In a shared cycle the monostable kick goes on the ramp's first fall
in the cycle, and the output kick on the first rising spine edge whose kicks all come after the
falling edge that the monostable kick is read on (at tt the edge launched by tap 8 in the same
cycle, at fast the next one, launched by tap 4). Nothing after the monostable reaches its ramp
while the integrator is held. The bench checks from the baseline that every kick's edge is read
before the next kick starts, and fails otherwise. The control kick comes in the following cycle,
with ten cycles after it.

Earlier versions ran the whole schedule a third time with every charge doubled and printed the
change of each response's area as a linearity figure. The last such run at tt (the before run
below) gave 0.97% for line_nmos, 1.0% for line_pmos, 1.7% for line_inverters, 2.3% for
duty_ramp, 2.2% for outbuf, 9.9% for spine and 0.40% for control, and the runs recorded for
that version at slow and fast gave at most 11.2% and 22.6%. That run is no longer made. The
charges are the ones those figures were taken at, and the responses are no longer checked for
linearity at every run.

The line's nodes are measured at tap 8 because the spine edges do not follow their triggers one
to one. In the tt run, while successive waves were each delayed by about 8.0 ps at tap 8, the
spine edges launched by tap 4 moved by 9.4 ps and those launched by tap 8 by 5.3 ps, as the
monostable's precharge starts from where the previous pulse left its ramp. The estimate takes
the tap-8 shift through the doubler unchanged, which is close to the mean of the two.

.. list-table::
   :header-rows: 1

   * - Source
     - Kicked node
     - Kicks, charge
     - Device noise at
     - Count on the tap-8 edge
     - Loop shape
   * - line_nmos
     - stage 2 ramp, falling
     - 7, 1 fC
     - NMOS starver (17/1.2) at control, under its switch, drain at VDD/2
     - 5 (stages 0, 2, 4, 6, 8)
     - high-pass
   * - line_pmos
     - stage 3 ramp, rising
     - 7, 1 fC
     - PMOS starver (34/1.5) at pbias, under its switch, drain at VDD/2
     - 4 (stages 1, 3, 5, 7)
     - high-pass
   * - line_bias
     - (uses the line_pmos response)
     -
     - pbias node voltage of the replica with its 20 by 20 um decoupling capacitor
     - 4, coherent
     - high-pass
   * - line_inverters
     - stage 2 square, rising
     - 4, 2 fC
     - restoring inverter with input and output at VDD/2
     - 9
     - high-pass
   * - duty_ramp
     - duty buffer ramp, falling (spine falling edge only)
     - 7, 1 fC
     - ramp source (3/0.5) at the integrator's preset level
     - 1
     - none
   * - outbuf
     - output buffer stage 3, falling
     - 4, 50 fC
     - stage 3 inverter with input and output at VDD/2
     - 1
     - none
   * - spine
     - spine, rising
     - 4, 100 fC
     - spine driver with input and output at VDD/2
     - 1
     - none
   * - pump
     - control, one kick of 4 fC
     -
     - pump with both sides on, into control held at the lock point, bias block included
     - 1
     - low-pass

A current density S(f) reaches the edge sequence through the impulse response h(t). The bench
folds every alias of S·|H|² onto 0 to 100 MHz (half the reference rate), so white noise up to
100 GHz counts with its full per-edge variance and slow noise passes with the response's area.
The stage counts assume that every stage of the line is the stage kicked, and that the stage
noise is independent from stage to stage. The pbias noise is common to every PMOS starver, so
it is added coherently through the starver's transconductance (from ``op`` at ±1 mV) and the
area of the line_pmos response.

The pump reaches control only while both sides are on, for the PFD's 150 ps reset overlap (its
design value, not measured here) in each 5 ns cycle. Its white noise is scaled by that share d
and its slower noise by d², as charge per cycle, and the edge moves by T/Icp per ampere of
average current, low-passed by the loop. Icp is the mean of the up and down currents at the lock
point from ``op``.

The bandwidth is g·fref/2π with g = Icp·K, where K is the settled shift of tap 8 against tap 0
per coulomb on control. The control kick's shift grows over some ten cycles as the pbias replica
follows (control_prompt_ps_per_fc against control_settled_ps_per_fc), so the mean of the last
three edges of the run is taken. The pump's turn-on charge, which the model fit adds to Icp, is
not included, so this bandwidth reads below the loop bench's. A lower bandwidth passes more of
the line's noise, which dominates the estimate.

Results
-------

Runs of this version: ``/usr/bin/time -f 'cpu %U user %S sys %e wall' signoff sim
signoff/toucan.toml noise --corner C -j 1 --out build/sim/noise_final_C``, extracted delay line,
every other block schematic, no mismatch sample. rj_rms_ps is the worse of the spine's rising
and falling edges, each an rms over 10 kHz to 100 MHz. CPU time is user and system time of the
whole command, on a machine shared by about ten simulations. The tt run was made again after the
output kick's placement was changed for fast (``--out build/sim/noise_check_tt``) and gave the
same figures to every printed digit, in 490 CPU seconds against 325, because the machine was
busier.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - random jitter, worse edge (ps rms, estimate)
     - 2.62
     - 2.37
     - 1.63
   * - rising edge (ps rms, estimate)
     - 2.40
     - 2.03
     - 1.46
   * - falling edge (ps rms, estimate)
     - 2.62
     - 2.37
     - 1.63
   * - band
     - 0
     - 0
     - 2
   * - lock overdrive over the replica, given (V)
     - 0.338
     - 0.432
     - 0.407
   * - tap 8 less one period over the last six cycles (ps)
     - 69.9
     - 48.7
     - 17.9
   * - loop bandwidth from the kick and Icp (MHz)
     - 3.60
     - 2.03
     - 4.06
   * - Icp (uA)
     - 21.2
     - 22.6
     - 30.4
   * - tap 8 shift per fC on control, settled (ps)
     - -5.34
     - -2.82
     - -4.20
   * - capacitance on control from the kick (pF)
     - 4.68
     - 5.01
     - 4.22
   * - CPU time (s)
     - 325
     - 283
     - 346

Over the baseline's cycles tap 8 trails one period by 60.8 to 72.3 ps at tt, 41.2 to 49.6 ps at
slow and 13.9 to 23.6 ps at fast, while control at the tap-0 edges spans 0.35, 0.16 and 1.39 mV.
control_drift_mv compares control at two different points of its ripple within a cycle, so it
is not a drift of the lock point.

The bandwidths are below those of the loop bench's period step (4.74, 3.07 and 6.07 MHz on
the extracted line) because the pump's turn-on charge is left out. With the line's sources
making most of the variance, the lower bandwidth gives the larger estimate.

Before and after
----------------

The before figures at tt come from the version with the lock search, the 20 ps step and the
doubled-charge run (commit 7c4787d), run here with ``--out build/sim/noise_before_tt``. Those at
slow and fast are the ones this note recorded for that version, which were not run again.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - slow before
     - slow after
     - fast before
     - fast after
   * - random jitter, worse edge (ps rms, estimate)
     - 2.655
     - 2.623
     - 2.34
     - 2.371
     - 1.71
     - 1.631
   * - rising edge (ps rms, estimate)
     - 2.434
     - 2.399
     - 2.01
     - 2.026
     - 1.50
     - 1.462
   * - lock overdrive (V)
     - 0.338065, searched
     - 0.338, given
     - 0.432, searched
     - 0.432, given
     - 0.407, searched
     - 0.407, given
   * - tap 8 less one period (ps)
     - 70.1
     - 69.9
     - 47.4
     - 48.7
     - 23.8
     - 17.9
   * - loop bandwidth (MHz)
     - 3.48
     - 3.60
     - 1.97
     - 2.03
     - 4.10
     - 4.06
   * - tap 8 shift per fC on control, settled (ps)
     - -5.17
     - -5.34
     - -2.73
     - -2.82
     - -4.25
     - -4.20
   * - line_nmos peak response (ps/fC)
     - 8.16
     - 7.86
     -
     - 6.54
     -
     - 3.78
   * - duty_ramp peak response (ps/fC)
     - 11.86
     - 11.77
     -
     - 12.93
     -
     - 9.41
   * - CPU time (s)
     - 537
     - 325
     - 588
     - 283
     - 927
     - 346

At tt the estimate moves by -1.2%. An intermediate run at tt with the 12.5 ps step and the new
schedule but without the restart (``--out build/sim/noise_after_tt``, 399 CPU seconds) gave
2.626 ps, -5.34 ps/fC on control and 3.60 MHz, so the restart moves the figure by 0.1% and the
rest of the change comes with the step and the schedule. The same version with the step bounded
at 20 ps instead (``--out build/sim/noise_step20_tt``, KICK_STEP edited for that run only)
gave 2.661 ps, -5.27 ps/fC and 3.55 MHz, so the new schedule, the given lock level and the
restart together move the figure by +0.2% and the 12.5 ps step by -1.4%.

At slow the estimate rises by 1.3%. At fast it falls by 4.6%, while the line_nmos share of the
variance rises from 12.7% to 28.8% and line_bias falls from 28.3% to 21.1%. The earlier version
of this note put the line_nmos response at fast at about 3 ps for the small kick, against about
0.5 ps of spread between runs, so that share is the least certain one at fast. Neither corner
was run with the 20 ps step in this version.

Shares of the variance on the worse edge (the falling edge at every corner) in the runs of this
version, in percent.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - slow
     - fast
   * - line_nmos
     - 33.4
     - 27.8
     - 28.8
   * - line_pmos
     - 14.6
     - 14.5
     - 11.7
   * - line_bias
     - 22.9
     - 13.4
     - 21.1
   * - line_inverters
     - 10.3
     - 15.5
     - 14.4
   * - pump
     - 2.46
     - 1.76
     - 4.41
   * - duty_ramp
     - 16.3
     - 27.0
     - 19.7
   * - outbuf
     - 0.00244
     - 0.00653
     - 0.00260
   * - spine
     - 0.000688
     - 0.00159
     - 0.00112

.. image:: plots/phase_noise_tt.png

Phase noise at 400 MHz by source after the loop's shaping, an estimate at tt, drawn by
``make phase-noise-plot`` (python/toucan/plots.py) from the bench's shaped_spectra.txt of the
earlier version's tt run (2.65 ps); it was not drawn again for this version. ``make phase-noise``
runs the bench at tt first.

Left out
--------

- The noise of the gate, the clock input buffer, the tap buffers, the edge detectors, the
  combiner, the duty buffer's trigger path and the clock selector, all fast nodes.
- The duty loop's OTA and averaging filter, held on the integrator preset in the transient,
  and the duty loop's correction of slow pulse-width noise (the ramp noise is taken unshaped).
- The reference's own jitter, which the line passes to every tap.
- Noise on the supply, which the ripple bench covers as a deterministic supply-induced jitter.
- Cyclostationary detail inside a transition: each device is taken at one bias point for the
  whole window where its node is sensitive. The 40 ps kick width smears the responses of the
  spine and output buffer nodes, whose transitions last about 40 ps, which lowers their squared
  area. Both sources are below 0.01% of the budget.
- The spine edges launched by tap 4 see four fewer stages than those of tap 8, and only the
  tap-8 edge is counted, which is the larger.
- Mismatch: the estimate runs on the nominal devices of each corner.
