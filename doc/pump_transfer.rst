PFD and pump transfer
=====================

The transfer bench (benches/pumptransfer.sp, ``make pump-transfer``, outside CI) measures the
charge that the PFD and pump deliver into control in one reference cycle against the phase error
of tap 8 to tap 0, at 200 MHz and at tt (1.8 V, 27 C), slow (ss, 1.71 V, 125 C) and fast (ff,
1.89 V, -40 C). It runs one deck a corner through ``signoff sim benches/pumptransfer.toml
pumptransfer --corner C``, so the models, supply, temperature and cells are those that signoff
writes for the corner.

Bench
-----

Taps 0 and 8 are driven by copies of the line's tap buffer from two PWL sources with 100 ps
ramps, and each tap carries its top-level loads. Control carries the loop's own load, and the
pump presets it to the settled control of the pump bench before it is released.

==================  ============================================================================
Node                Drive and load
==================  ============================================================================
tap 0               tap buffer copy; PFD reference, edge detector, spare sampler flop
tap 8               tap buffer copy; PFD feedback, edge detector, sampler flop of the tap sampler
sample_clock        tap buffer copy from the tap 0 source; the nine sampler flop clocks
control             pump with its loop capacitor, window cell, parked delay line (gate low,
                    input low, band as below), 20 fC calibration source
bias_n              10 uA into a diode-connected nfet, as in the pump bench
==================  ============================================================================

==========  ====  ==============
Corner      Band  Preset control
==========  ====  ==============
tt          1     1.02124 V
slow        0     0.906992 V
fast        2     0.981358 V
==========  ====  ==============

Preset, hold and PFD clear are released, and the PFD enabled, half a period before a tap 0 edge.
The tap 8 edge of that first cycle comes 200 ps early, while the PFD is still held, so the PFD
pairs every later tap 8 edge with the tap 0 edge of its own cycle. The calibration source is the
only ideal element on control.

The schedule after the release is written into the deck by ``python -m toucan.pumptransfer deck``
from ``toucan.pumptransfer.schedule``, and a test checks that the two agree. It runs 86 cycles
(457 ns in all).

============  ======  ================================================================
Part          Cycles  Tap 8 against tap 0
============  ======  ================================================================
arming        1       -200 ps
settling      3       0
calibration   4       0, with +20 fC and then -20 fC injected 1 ns after the edge
sweep         57      0, ±2.5, ±5, ±10, ±15, ±20, ±30, ±40, ±50 and ±60 ps, three cycles
                      each, alternating in sign so that control stays near the preset
history       20      -20 ps then x, and +20 ps then x, for x of -10, -5, 0, 5 and 10 ps
closing       1       0
============  ======  ================================================================

The error of each cycle is read from the taps at half the tap 0 swing, and the run fails when
it is more than 5 ps from the schedule. The charge of a cycle is the change of control between
1.5 ns before its tap 0 edge and 1.5 ns before the next, each read as a 0.5 ns mean, times the
node capacitance. The capacitance is taken in the same run from the calibration, as 40 fC over
the difference of the changes in the +20 fC and -20 fC cycles, and the injected charge is then
subtracted from those cycles. A sweep point is the mean of its second and third cycles, whose
predecessor had the same error. The figures are computed by ``toucan.pumptransfer`` and printed
by the bench's post script.

============================  ==================================================================
Figure                        Definition
============================  ==================================================================
slope within ±10 ps           least-squares line through the sweep points from -10 to +10 ps
slope at ±50 ps               least-squares line through the points at 40, 50 and 60 ps (and
                              their negatives)
charge at zero error          the sweep point at 0 ps; with the central slope, the static offset
step at zero                  a line through the points from 2.5 to 20 ps less a line through
                              the points from -20 to -2.5 ps, both at zero
least local slope             flattest slope between adjacent points from -10 to +10 ps, which
                              a dead zone would bring to zero
repeat spread                 largest difference between the two cycles of one sweep point
history                       charge at x after +20 ps less the charge at x after -20 ps
control excursion             largest distance of control from its preset at a reading
============================  ==================================================================

Results
-------

The product pump is again the uncompensated one (doc/failures/pump-amplifier-ringing.rst, Taken
out), so the product figures are those of the section "Before compensation" below. The table
that follows belongs to the compensated pump.

The runs are the commands of ``make pump-transfer`` (``signoff sim benches/pumptransfer.toml
pumptransfer --corner C -j 1``) on the tree of commit c7ff905, in which the pump's amplifiers are
compensated ("Pump loops"). In that tree the deck still had a 1 kOhm resistor between control and
the parked line's starver gates, which the top level no longer has
(doc/attempts/control_ripple-1.rst); with the line parked it delays only the charge into the
starver gates, by about 1.5 ns, and was not rerun without it. The PFD, pump, window cell, edge detectors and samplers are schematic,
and the delay line is the extracted layout (C only) that signoff supplies. The column "window
buffer off" is the diagnostic copy ``sweep_quiet`` of benches/dev/pumptransfer_variants.py, the
same deck and schedule run with ``ngspice -b`` on the cells of the same tree, with the window
cell's preset level buffer switched off ("Window preset buffer").

=====================================  ========  ========  ========  ==========================
Figure                                 tt        slow      fast      window buffer off
                                                                     (tt, slow, fast)
=====================================  ========  ========  ========  ==========================
control capacitance                    4.06 pF   4.19 pF   3.84 pF   4.06, 4.19, 3.91 pF
slope within ±10 ps (fC/ps)            0.042     0.033     0.041     0.040, 0.030, 0.037
slope at +50 ps (fC/ps)                0.039     -0.001    0.031     0.039, 0.029, 0.034
slope at -50 ps (fC/ps)                0.037     0.055     0.032     0.036, 0.027, 0.033
charge at zero error                   +0.03 fC  +0.14 fC  +0.16 fC  +0.02, +0.14, -0.10 fC
static offset                          -0.7 ps   -4.3 ps   -3.9 ps   -0.6, -4.7, +2.5 ps
step at zero                           +0.11 fC  -0.01 fC  +0.21 fC  -0.01, +0.01, -0.05 fC
least local slope within ±10 ps        -0.033    -0.058    -0.199    0.030, 0.028, 0.025
repeat spread                          1.17 fC   1.04 fC   1.21 fC   0.004, 0.002, 0.010 fC
history, mean over the five x          +0.46 fC  +0.25 fC  -0.21 fC  -0.04, -0.04, -0.04 fC
history, largest                       +1.25 fC  +1.08 fC  -1.20 fC  -0.04, -0.04, -0.04 fC
control excursion                      +5.0 mV   +5.0 mV   +7.7 mV   +5.0, +5.0, +7.7 mV
=====================================  ========  ========  ========  ==========================

.. image:: plots/pump_transfer.png

The plot is drawn by ``python -m toucan.pumptransfer report`` (``make pump-transfer-plot``) from
the three runs with the redrawn window buffer (Window preset buffer), and names the commit in its
footer.

With the window buffer off the pump has a clean transfer. Cycles at one error repeat within
0.01 fC, the slope is within 10% of its central value out to ±60 ps, there is no step at zero and
no dead zone, and a cycle after +20 ps takes 0.04 fC less than the same cycle after -20 ps, about
1 ps of error. The central slopes, 0.040, 0.030 and 0.037 fC/ps, are the pump current at each
corner. The static offset at slow, -4.7 ps, is the +0.14 fC a cycle that the earlier copies also
showed before any disturbance.

The product runs still scatter by about ±0.6 fC, because the window cell's preset buffer
oscillates in this bench and moves bias_n. Their slopes at ±50 ps and their history figures
therefore carry that scatter, and the slow figure at +50 ps is not a property of the pump.

Pump loops
----------

The pump holds three nodes with amplifiers: the dummy node at control (a two-stage buffer), the
resistor top at control (gate_p of the three pfet sources) and the resistor bottom at vrep (the
sink gate). Each loop gain is measured by benches/dev/pump_loops.py, which breaks the loop at
the gate of its feedback input with 1 GH and 1 F, holds control with a source at 0.5 to 1.3 V and
the steering inputs in one of three static states (both sides on the dummy node, up on control,
down on control), and runs ``.ac`` on the header of a signoff run of each corner. The inductor,
capacitor and control source are ideal, so the deck is a development deck and not a bench.

=====================================  ===============  ===============  ===============
Least phase margin, 0.6 to 1.3 V       tt               slow             fast
=====================================  ===============  ===============  ===============
dummy node buffer, steering idle       74° (33 MHz)     78° (22 MHz)     71° (43 MHz)
dummy node buffer, up on control       77° (12 MHz)     81° (11 MHz)     74° (11 MHz)
dummy node buffer, down on control     17° at 1.3 V     34° at 1.3 V     -16° at 1.3 V
resistor top, every state              79° (18 MHz)     79° (8 MHz)      76° (22 MHz)
resistor bottom (not changed)          58° at 0.6 V     65° at 0.6 V     37° at 0.6 V
=====================================  ===============  ===============  ===============

The dummy node buffer's first stage runs at 10 uA, half its former current and input width, and
its Miller capacitor is 0.5 pF in series with a 4.7 kOhm res_high_po. The resistor top loop has a
20 by 20 um pfet from gate_p to vdd, about 3.4 pF, as its dominant pole. Before these changes the
margins at 0.7 to 1.3 V were -3°, 1° and -6° for the buffer (84, 64 and 109 MHz) and 27°, 27°
and 28° for the resistor top (69, 54 and 80 MHz). The failure note "Pump amplifiers rang after a
kick" gives the reasons.

The low margins of the buffer with only the down side on control occur above 1.1 V, where the
drive pfet carries only the difference of the 50 uA sink and the up current. That state lasts
only as long as a down pulse without an up pulse, a phase error of tens of picoseconds, so no
ringing can build up in it. The resistor bottom loop keeps at least 68° from 0.7 V upward. At
0.5 V control lies below vrep at tt and fast (0.53 and 0.57 V), the pump carries no current and
the margins are not defined.

Settling after a kick
---------------------

The copies ``kick_charge_quiet`` of benches/dev/pumptransfer_variants.py run cycles at zero error
with the 20 fC calibration charge in one of them, the window buffer off. The dummy node and the
resistor top are read 1.5 ns before every tap 0 edge.

======  ===================================  ===================================  ===================
Corner  Dummy node, cycles 1 to 4 after the  Resistor top, cycles 1 to 4           Charge a cycle,
        kick, less the last reading          after the kick                       cycles 2 to 23
======  ===================================  ===================================  ===================
tt      -3.8, -0.6, -0.4, -0.2 mV            -4.4, -2.7, -1.3, -0.7 mV            +0.03 fC, constant
slow    -4.5, -1.8, -1.2, -0.9 mV            -4.8, -3.9, -2.8, -2.0 mV            +0.14 to +0.15 fC
fast    -3.2, +0.3, +0.5, +0.5 mV            -4.1, -1.5, -0.1, +0.3 mV            -0.11 to -0.13 fC
======  ===================================  ===================================  ===================

Both nodes follow the 4.5 mV step of control without overshoot beyond 0.5 mV, and the readings
then change monotonically as control drifts with the constant charge of each cycle. In the copies
``kick_error_quiet`` (one +60 ps cycle among cycles at zero) the cycle at +60 ps takes 2.75 fC at
tt and 2.62 fC at fast, the next cycle differs from the undisturbed charge by 0.06 fC at both
corners, and the later ones by no more than 0.01 fC. The slow copy of this kind was not run. The same
copies with the window buffer on (``kick_charge``, ``kick_error``) settle in the same way for 20
to 80 ns and then grow the oscillation described below.

Window preset buffer
--------------------

The window cell's preset level buffer oscillates at 1.2 to 1.3 V peak to peak when its output is
unloaded, as in this bench, and also when it drives the pump's open preset switch, as at the top
level. Both cases were run as short transient decks of the pump and window cell alone with an
ideal 10 uA bias. The buffer's tail and sinks move bias_n by about 11 mV peak to peak, and the
pump's 50 uA dummy sink and its amplifier tails follow, which drives the dummy node to 14 to
17 mV at 13 to 17 ns and puts up to ±0.9 fC a cycle into control. The oscillation grows from
the first disturbance, within 40 ns at fast and 40 to 90 ns at tt and slow. The pump alone with
the same bias and a floating control settles within 30 ns. This is very likely the 15 ns
oscillation that the earlier diagnostic copies left unexplained. The window cell is not changed
here.

The buffer was then redrawn (Window: the preset-level buffer oscillates once disturbed). The
commands of ``make pump-transfer`` were run one corner at a time on the tree of commit 71c8c91,
with the buffer as before, and of commit 8d0ca3c, with the new buffer. In both the pump is the
uncompensated product pump. Each entry gives the two runs in that order.

===========================  ============  =============  =============
Figure                       tt            slow           fast
===========================  ============  =============  =============
repeat spread (fC)           4.27, 3.07    5.67, 0.42     8.80, 9.04
slope within ±10 ps (fC/ps)  0.049, 0.039  0.056, 0.038   0.047, 0.066
slope at +50 ps (fC/ps)      0.066, 0.066  -0.162, 0.032  -0.051, 0.024
slope at -50 ps (fC/ps)      0.069, 0.012  0.214, 0.033   0.019, -0.016
history, largest (fC)        -1.44, +2.79  +7.25, +0.33   -4.14, -1.92
control capacitance (pF)     4.49, 4.49    4.75, 4.75     4.11, 4.22
===========================  ============  =============  =============

The spread at slow fell to 0.42 fC. At tt and fast the pump's own amplifiers still ring, and the
compensated pump was not run with the new buffer.

Before compensation
-------------------

The runs on the tree of commit ba7b804 gave repeat spreads of 4.3, 5.7 and 8.8 fC at tt, slow and
fast. A single +60 ps cycle or the calibration charge started an oscillation of the dummy node
(91 mV peak to peak at 13.2 ns at tt, 38 mV at 8.5 ns at slow, 40 mV at 9.3 ns at fast) and of
the resistor top (11 mV, about 15 ns), also with the PFD held clear, which put ±1 to ±3 fC a
cycle into control. Diagnostic copies with an ideal 5 pF on gate_p and a 0.8 pF Miller capacitor
in the buffer took that to about ±1 fC and left a 16 mV, 15 ns oscillation of the dummy node. The
oscillation reached control through the cascode drains of the idle side, which sit at the dummy
node and carry a charge into control at every steering change, and through the tails of the
amplifiers, whose input gates are on control.

Period-2 limit cycle
--------------------

With a slope s and a step Q0 at zero in the sense of the slope, so that the charge is
s·x ± Q0/2, the error of the first-order loop moves as x(n+1) = (1 - g)·x(n) - (g/s)·(Q0/2)·sign x(n).
Its period-2 solution has the amplitude

   a = g·Q0 / (2·s·(2 - g)),

which is Q0/(2·s) only for g = 1. At g = 0.13 and s = 0.043 fC/ps a ±5 ps alternation needs a
step of 6.2 fC, and at g = 0.20, the fast figure of "Loop period alternation", 3.9 fC. With the
window buffer off the steps are -0.05 to +0.01 fC, so a static step cannot explain the
alternation.
A dead zone gives a band of resting points and no alternation, and none was found. A dependence
on the previous cycle, Q(n) = s·x(n) + p·x(n-1), alternates only for p/s = -(2 - g)/g, about -14,
while the history figure with the window buffer off, -0.04 fC for 40 ps of prior error, is a
ratio near -0.03.

An oscillation that puts a charge into control every cycle does explain it. The pump's own
oscillation before compensation put ±1 to ±3 fC a cycle near half the reference into control,
which moves the phase by g·Q/s, 3 to 9 ps a cycle, and the loop passes errors at half the
reference with a gain of 1/(2 - g), so the error alternates by about ±1.6 to ±5 ps, before the
direct effect of the control ripple on the line is added. The window buffer's oscillation, up to
±0.9 fC a cycle, would still give about a third of that.

Not run
-------

The loop bench was not run with this pump. No undisturbed transfer (one fresh release for each
error) was run, and the product bench was not run with the window buffer repaired. The release
transient at fast (+4.5 and +9.2 fC in the first two cycles) was not examined. The loop gains
hold control with an ideal source and the steering in static states, so they do not cover the
switching itself.
