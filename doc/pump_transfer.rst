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

The runs are the commands of ``make pump-transfer`` (``signoff sim benches/pumptransfer.toml
pumptransfer --corner C -j 1``) on the tree of commit ba7b804, each started by hand. The PFD,
pump, window cell, edge detectors and samplers are schematic, and the delay line is the
extracted layout (C only) that signoff supplies.

=====================================  ========  ========  ========
Figure                                 tt        slow      fast
=====================================  ========  ========  ========
control capacitance                    4.49 pF   4.75 pF   4.11 pF
slope within ±10 ps (fC/ps)            0.049     0.056     0.047
slope at +50 ps (fC/ps)                0.066     -0.162    -0.051
slope at -50 ps (fC/ps)                0.069     0.214     0.019
charge at zero error                   -0.08 fC  +0.35 fC  -0.06 fC
step at zero                           +0.07 fC  +0.34 fC  +0.29 fC
least local slope within ±10 ps        -0.127    -0.050    -0.196
repeat spread                          4.3 fC    5.7 fC    8.8 fC
history, mean over the five x          -0.13 fC  +1.36 fC  -1.03 fC
history, largest                       -1.44 fC  +7.25 fC  -4.14 fC
control excursion, calibration         +4.5 mV   +4.6 mV   +7.4 mV
control excursion, sweep and history   +2.8 mV   +4.3 mV   +3.4 mV
=====================================  ========  ========  ========

.. image:: plots/pump_transfer.png

The plot is drawn by ``python -m toucan.pumptransfer report`` (``make pump-transfer-plot``) from
the three runs above, and names the commit in its footer.

These figures do not describe a transfer. Two cycles at the same error after the same error
differ by up to 4.3 fC at tt and 8.8 fC at fast, more than the pump delivers at 60 ps of error,
and the outer slopes change sign at slow and fast. The pump's analog loops oscillate once they
are disturbed, and the oscillation puts a charge into control every cycle that has nothing to do
with the error of that cycle.

Oscillation in the pump
-----------------------

Copies of the deck with more nodes saved (benches/dev/pumptransfer_variants.py, ``ngspice -b``
on the cells of the runs above) show it. From the release until a first disturbance control
takes the same charge every cycle, but a single cycle at +60 ps among cycles at zero error, or
the 20 fC calibration charge, starts an oscillation of the dummy node that grows for about
60 ns and then holds. It grows just as well with the PFD held clear, when no pump pulse reaches
either node, so it is the dummy node buffer's own. The loop that holds the resistor top at
control oscillates as well, at a slightly longer period.

======  ===================================  =====================  ==============
Corner  Dummy node after the kick            Resistor top           Charge a cycle
======  ===================================  =====================  ==============
tt      91 mV peak to peak, 13.2 ns          11.4 mV, 14.9 ns       ±1 to ±3 fC
slow    38 mV, 8.5 ns, still growing at end  4.7 mV, 15.6 ns        ±0.3 to ±1.5 fC
fast    40 mV, 9.3 ns                        11.6 mV, 13.3 ns       ±0.2 to ±1 fC
======  ===================================  =====================  ==============

The oscillation reaches control in two ways. The cascode drains of the idle side sit at the
dummy node (115 mV above it on the up side and 220 mV below on the down side at tt), so each
time a steering gate changes sides the drain charge that it carries into control depends on
where the dummy node stands. The input transistors of both amplifiers also have their gates on
control, so their tails, which swing with the oscillation, couple straight into it. Between the
pump pulses control then moves by 0.2 to 0.5 mV at tt, and the line, at about 13.6 ps/mV
(0.13 × 4.49 pF / 43 uA), can turn that into 3 to 7 ps of delay of an edge in flight.

At 200 MHz a 13.2 ns oscillation advances by 0.38 of its period every reference cycle, a pattern
of about 2.6 cycles. A 9.3 ns oscillation at fast lies 7.5 MHz above half the reference, so it
alternates from one cycle to the next under a beat of about 27 cycles. Both agree with the
phase error of the loop bench as "Loop period alternation" (What remains) describes it, a
pattern of about two and a half cycles at tt and alternation under a beat of about 20 cycles at
fast, although
the loop bench runs tt in band 0 at another control level and does not save the dummy node, so
the oscillation was not seen in the loop itself.

Transfer before the oscillation
-------------------------------

The same copies give the transfer of the first cycles, while nothing has yet disturbed the
loops. At tt control takes +0.02 to +0.03 fC a cycle at zero error and 2.60 fC in the cycle at
+60 ps, a slope of 0.043 fC/ps (43 uA, close to the pump current), and 0.28 fC in the cycle
after it. At slow the charge at zero error is +0.15 fC a cycle (about -4.7 ps of static
offset) and the cycle at +60 ps takes 2.09 fC, or 0.032 fC/ps. At fast the first two cycles
after the release take 2.1 and 9.8 fC at zero error and the later ones scatter by ±0.5 fC, so
fast has no undisturbed figure. That release transient was not examined.

Period-2 limit cycle
--------------------

With a slope s and a step Q0 at zero in the sense of the slope, so that the charge is
s·x ± Q0/2, the error of the first-order loop moves as x(n+1) = (1 - g)·x(n) - (g/s)·(Q0/2)·sign x(n).
Its period-2 solution has the amplitude

   a = g·Q0 / (2·s·(2 - g)),

which is Q0/(2·s) only for g = 1. At g = 0.13 and s = 0.043 fC/ps a ±5 ps alternation needs a
step of 6.2 fC, and at g = 0.20, the fast figure of "Loop period alternation", 3.9 fC. The steps in the table are 0.07 to 0.34 fC and lie inside the scatter, and the
undisturbed cycles show no step at all at tt, so a static step cannot explain the alternation.
A dead zone gives a band of resting points and no alternation, and none was found. A dependence
on the previous cycle, Q(n) = s·x(n) + p·x(n-1), alternates only for p/s = -(2 - g)/g, about -14,
while the undisturbed cycle after +60 ps differs from the cycles at zero by 0.26 fC, a ratio
near +0.1.

The oscillation does explain it. A charge of ±1 to ±3 fC a cycle near half the reference moves
the phase by g·Q/s, 3 to 9 ps a cycle, and the loop passes errors at half the reference with a
gain of 1/(2 - g), so the error alternates by about ±1.6 to ±5 ps, before the direct effect of
the control ripple on the line is added.

Diagnostic copies
-----------------

Each copy changes one thing in the pump of the tt run and repeats the kick of one +60 ps cycle
among cycles at zero error, or the whole schedule. None of them is product, and the first two
hold ideal elements.

=====================================================  ================================================
Change                                                 Effect
=====================================================  ================================================
dummy node driven by an ideal buffer from control,     dummy node follows control, but the resistor top
the two-stage buffer left on its own node (its input   oscillates at ±6 mV and the idle buffer still
gate still on control), whole schedule                 swings, repeat spread 6.6 fC
ideal 5 pF from gate_p to vdd                          resistor top quiet (3.7 mV peak to peak), dummy
                                                       node 88 mV, 13.2 ns as before
dummy buffer Miller capacitor 0.8 pF in place of       the cycle after the kick takes 0.11 fC and the
0.2 pF                                                 next ones stay within 0.03 fC of the undisturbed
                                                       charge, but the resistor top starts at 13.4 mV,
                                                       14.7 ns, about 50 ns later and drives the dummy
                                                       node to 17 mV
both of the last two                                   resistor top quiet, dummy node still 16 mV,
                                                       15.1 ns; whole schedule: slopes 0.048 (±10 ps),
                                                       0.043 and 0.041 fC/ps (±50 ps), zero error
                                                       +0.05 fC, repeat spread 1.4 fC
=====================================================  ================================================

So the dummy node buffer and the loop holding the resistor top each oscillate on their own, and
the larger Miller capacitor and a slow pole on gate_p together take the charge per cycle from
±3 fC to about ±1 fC without removing it. The same kick with both changes leaves 12.7 mV
(11.7 ns) on the dummy node at slow and 16.4 mV (10.0 ns) at fast, with up to ±0.7 and ±1.1 fC
a cycle. The 0.8 pF copy still leaves a 15 ns oscillation, whose
source was not isolated. The buffer and the current loop both need compensation checked against
their real loads (the steering gates and cascode drains on the dummy node, the three 80 um
pfet gates on gate_p), by a small-signal loop gain rather than by step settling.

Not run
-------

The loop bench was not run with the dummy node saved, and no copy with either change was run in
the closed loop. No undisturbed transfer (one fresh release for each error) was run at any
corner, so the slopes, offsets and steps without the oscillation rest on the first cycles of the
kick copies. The release transient at fast was not examined.
