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

The line runs with control from an ideal source at five overdrives over the replica (0.24 to
0.72 V, the window's usable range and a little past it) in the band that the loop bench holds at
the corner (band 0 at tt and slow, band 2 at fast). The overdrive where tap 8 trails tap 0 by one
period is interpolated, checked once more between two points 20 mV apart and interpolated again.
For the kick transient the pump presets control to that level through its own preset switch
and is then held, so control floats on the real loop capacitor and the starver gates. The PFD is
cleared, so the line runs open loop for the 260 ns of the run. The duty buffer's integrator is
kept on its preset level, so the pulse width is fixed and the duty loop adds nothing. The
remaining offset of tap 8 from one period is printed as lock_error_ps.

Sensitivities
-------------

One transient carries 33 kicks on six nodes, one kick per reference cycle, each a 40 ps
triangle of current, and one kick on control at the end. The kick times are placed from a
baseline run without kicks, from 2.0 times the node's own transition time (90% to 50% of the
supply) before its mid-supply crossing in that cycle to 0.7 times after it. Each kick's shift is
the kicked run's edge less the baseline's. A line node is measured on tap 8 of the kicked wave,
the monostable ramp on the spine's falling edge, and the output buffer's nodes on the spine edge
they are driving. The same schedule runs again with every charge doubled, and the change of the
response's area between the two runs is printed as each node's linearity figure
(``*_linearity_pct``). Edges before the first kick must agree to 50 fs between runs, or the
bench fails.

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

Runs on this tree: ``signoff sim signoff/toucan.toml noise --corner C -j 1 --out build/noise_C``,
extracted delay line, every other block schematic. rj_rms_ps is the worse of the spine's rising
and falling edges, each an rms over 10 kHz to 100 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - random jitter, worse edge (ps rms, estimate)
     - 2.65
     - 2.34
     - 1.71
   * - rising edge (ps rms, estimate)
     - 2.43
     - 2.01
     - 1.50
   * - falling edge (ps rms, estimate)
     - 2.65
     - 2.34
     - 1.71
   * - band
     - 0
     - 0
     - 2
   * - lock overdrive over the replica (V)
     - 0.338
     - 0.432
     - 0.407
   * - tap 8 less one period at the end of the run (ps)
     - 70.2
     - 47.4
     - 23.8
   * - loop bandwidth from the kick and Icp (MHz)
     - 3.48
     - 1.97
     - 4.10
   * - Icp (uA)
     - 21.2
     - 22.7
     - 30.4
   * - tap 8 shift per fC on control, settled (ps)
     - -5.16
     - -2.73
     - -4.25
   * - capacitance on control from the kick (pF)
     - 4.71
     - 5.05
     - 4.27
   * - worst change of a response at twice the charge (%)
     - 8.9
     - 11.2
     - 22.6
   * - CPU time (s)
     - 627
     - 588
     - 927

The line's lock point sits 24 to 70 ps from one period at the end of the run, because control
drifts by 1 to 6 mV on the held loop capacitor, which moves the sensitivities by a few percent.
At fast the line_nmos response is about 3 ps for the small kick (band 2 carries the most
capacitance), so the 0.5 ps spread between runs shows as a 23% change at twice the charge.
That source is 13% of the variance there, so the figure moves by about 3%. Every other node
changes by at most 12% at twice the charge, and the line's nodes by at most 7%. The fast run
took 927 s of CPU on a shared machine, over the 10 minutes aimed at.

The bandwidths are below those of the loop bench's period step (4.74, 3.07 and 6.07 MHz on
the extracted line) because the pump's turn-on charge is left out. With the line's sources
making most of the variance, the lower bandwidth gives the larger estimate.

Shares of the variance on the worse edge (the falling edge at every corner), in percent.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - slow
     - fast
   * - line_nmos
     - 33
     - 28
     - 12.7
   * - line_pmos
     - 15
     - 14.9
     - 15.3
   * - line_bias
     - 23.7
     - 13.6
     - 28.3
   * - line_inverters
     - 10.1
     - 15.4
     - 16.5
   * - pump
     - 2.33
     - 1.75
     - 4.04
   * - duty_ramp
     - 16
     - 26.4
     - 23.2
   * - outbuf
     - 0.00217
     - 0.00691
     - 0.00187
   * - spine
     - 0.000684
     - 0.00185
     - 0.00115

.. image:: plots/phase_noise_tt.png

Phase noise at 400 MHz by source after the loop's shaping, an estimate at tt, drawn by
``make phase-noise-plot`` (python/toucan/plots.py) from the bench's shaped_spectra.txt of the
tt run above. ``make phase-noise`` runs the bench at tt first.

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
