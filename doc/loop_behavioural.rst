Behavioural loop
================

The loop was closed on behavioural blocks before any transistor block existed, to check the
per-cycle gain, the direction of the start-up and the lock point in each band. The deck is
``benches/dev/loop_behavioural.sp`` and is measured by ``benches/dev/loop_behavioural.py``. It is a
development deck and is not a signed-off bench. Every figure below is from that behavioural
development deck.

Model
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Behaviour
   * - delay line
     - eight stages, each a current of k·(control − Vt)^α with α = 1.5 and Vt = 0.45 V charging a
       node capacitor through a tanh switch, and a sharp threshold at half swing. k gives 5 ns of line
       delay at 0.42 V of overdrive in band 1. Bands 0, 1 and 2 scale the node capacitor by 0.7, 1 and 1.4.
   * - phase-frequency detector
     - XSPICE flip-flops with 1 ps delays, reset through a 150 ps AND gate, and an enable flop clocked
       by tap 0 that holds both flops reset until it samples enable high
   * - pump
     - ideal current of (control − Vt)/16 kΩ into 4 pF, sourcing on up and sinking on down
   * - reference
     - 200 MHz with about 100 ps edges, delayed by 0.5 ns at 402 ns and lengthened by 1% in period
       at 752 ns. Both steps fall in the middle of a high phase, so neither makes a runt pulse.

Control is preset to Vt + 0.65 V with the pump held. At 20 ns the pump is released and enable is
raised, and the detector starts at the next tap-0 edge. The run is 1.2 us at a 5 ps maximum step and
takes about 12 s of one core.

Results
-------

The line delay is measured from each rising edge of tap 0 to the rising edge of tap 8 that it
launched, and the phase error from that tap-8 edge to the next tap-0 edge. Lock is the first cycle
after which every error up to the phase step stays within 10 ps.

.. list-table:: Behavioural development deck, 200 MHz
   :header-rows: 1

   * - Figure
     - Band 0
     - Band 1
     - Band 2
   * - line delay at release (ns)
     - 1.67
     - 2.41
     - 3.40
   * - lock after release (ns)
     - 286
     - 256
     - 221
   * - overdrive at lock (V)
     - 0.319
     - 0.404
     - 0.505
   * - largest line delay while tracking (ns)
     - 5.06
     - 5.06
     - 5.06
   * - per-cycle gain from the period step
     - 0.106
     - 0.114
     - 0.106
   * - bandwidth from the period step (MHz)
     - 3.34
     - 3.58
     - 3.34

From the short-delay preset every band moves the same way. The first errors are negative (tap 8
early), the detector pumps down, control falls and the line delay rises without overshoot until tap
8 meets the next tap-0 edge. The largest line delay seen while tracking is 5.06 ns, about one
period, so the loop never approaches the false lock at two periods. All three lock points lie inside
the 0.275 to 0.675 V usable window of overdrive.

After the 1% period step the error decays geometrically. The cycle-to-cycle ratio of the error is
0.874 to 0.886, that is a per-cycle gain of 0.114 to 0.126. The exponential fit over the 90% to 10%
part of the decay gives 0.106 to 0.114, lower because a residual error of a few picoseconds is left
in the tail. The prediction α·T/(R·C) = 1.5 × 5 ns / (16 kΩ × 4 pF) = 0.117, a bandwidth of
α/(2π·R·C) = 3.73 MHz, agrees within about 10%. The gain does not depend on the band, as the
self-biased pump intends.

The 0.5 ns phase step gives the expected one-cycle spike of −500 ps, since both detector inputs move
one cycle apart, followed by a tail that starts at 58 to 60 ps, 0.12 of the step, and decays at the
same rate as the period-step error.

The mean error over the locked cycles is −3 to −5 ps, and 0.4 to 0.9 ps after the period step has
settled. These residuals come from the 5 ps time step and the input thresholds of the behavioural
detector and say nothing about the transistor pump.

Limits
------

The model has one fixed α, no supply or temperature dependence, and no charge injection, current
mismatch or starver gate capacitance on the control node. Lock at 160 and 240 MHz and at the corners
was not run. The false lock at two periods is avoided here only because the preset is near the
short-delay end, and the harmonic check of the start-up logic remains the guard against it.
