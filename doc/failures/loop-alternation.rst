Loop period alternation
=======================

The closed transistor loop gave a period alternation of the doubled clock of 28.6 ps at tt
(band 1), 26.6 ps at slow (band 0) and 38.4 ps at fast (band 2). The specification allows 50 ps,
and the design target is 25 ps nominal and 30 ps at most at every corner, so that the 20 ps share
of tap mismatch fits inside the limit. The fast corner missed the target.

Cause
   The two doubled periods differ by

   (s8 − s4) − (s4 − s0) + b0 + b8 − 2·b4 + e

   where s_k is the time at which the restoring inverter of stage k crosses half the supply, b_k is
   the delay of the buffer of tap k with its load, and e is the static phase error (tap 8 minus the
   next tap 0). The first term is zero when both halves of the line have the same delay.

   Taps 0 and 8 drove the PFD inputs and tap 4 did not, so b0 and b8 were each larger than b4 by the
   delay of one PFD input load. The tap samplers, when they are placed, would have added eight flop
   clock inputs to tap 0 as well.

Fix
   Tap 4 carries a second PFD in the top level, with its reference input on tap 4, its enable low
   and its clear high, so it never drives anything and loads tap 4 as the PFD loads taps 0 and 8.
   The samplers get their own clock, sample_clock, from a buffer identical to the tap buffers on
   stage 0. Its eight flop inputs and wire are a 26 fF capacitor in the benches until the samplers
   exist.

Results
   Loop bench, schematic, 200 MHz reference. The figure is the largest difference of adjacent
   periods on the spine over the 100 locked cycles before the phase step.

   ======  ====  ==========  =========
   corner  band  before      after
   ======  ====  ==========  =========
   tt      1     28.6 ps     18.4 ps
   slow    0     26.6 ps     22.4 ps
   fast    2     38.4 ps     16.3 ps
   ======  ====  ==========  =========

   The other loop rows after the change:

   ======  ===========  ===========  =========  =======  =======
   corner  held cycles  phase error  bandwidth  duty     power
   ======  ===========  ===========  =========  =======  =======
   tt      139          5.46 ps      3.42 MHz   50.57%   4.38 mW
   slow    124          6.40 ps      3.16 MHz   50.68%   3.71 mW
   fast    156          3.75 ps      6.27 MHz   50.50%   4.84 mW
   ======  ===========  ===========  =========  =======  =======

What remains
   The terms of the difference were taken from the runs after the change, from the internal nodes of
   the line, the edge detectors, the combiner and the duty buffer, averaged over 90 locked cycles.
   The sign is that of the period after the tap 4 edge minus the period after the tap 8 edge.

   =====================================================  ========  ========  ========
   term                                                   tt        slow      fast
   =====================================================  ========  ========  ========
   (s8 − s4) − (s4 − s0), the two halves of the line      −10.3 ps  −15.0 ps  −11.6 ps
   b0 + b8 − 2·b4                                         +2.5 ps   +2.9 ps   +1.9 ps
   e, static phase error                                  −5.5 ps   −6.4 ps   +3.7 ps
   edge detectors, combiner, duty buffer, output buffer   +0.0 ps   +0.0 ps   +0.6 ps
   mean difference on the spine                           −13.2 ps  −18.5 ps  −5.5 ps
   =====================================================  ========  ========  ========

   The first half of the line is slower than the second by 10 to 15 ps. Control, folded on the tap 0
   edge, carries 9.3 mV peak to peak at tt, 8.2 mV at slow and 8.7 mV at fast. It is a sawtooth at
   one eighth of the period, a step each time a stage switches, with two larger steps in the second
   half of the cycle. On average control is 1.75 mV (tt), 1.45 mV (slow) and 1.83 mV (fast) higher
   while the rising edge crosses stages 5 to 8 than while it crosses stages 1 to 4. With about −5
   ns/V of delay for control in each half of the line at tt, that accounts for about −9 ps. The PMOS
   starver bias moves 20 to 22 mV peak to peak and is 5.2 to 5.5 mV lower in the first half, which
   speeds the rising ramps there and works against the control term. With control held by an ideal
   source the taps bench gives 4.8 ps at tt, so most of the half-line term comes from this ripple.

   b0 is 2 to 3 ps larger than b4 and b8 because stage 0's restoring inverter also drives the
   sampler clock buffer. A copy of that buffer's input on every stage would remove the term, but at
   every corner it partly cancels the half-line term, and the change was not run in the loop.

   The largest adjacent difference is above the mean because the phase error moves from cycle to
   cycle. At tt it runs between −2.7 and −8.6 ps in a pattern of about two and a half cycles, and at
   fast it alternates between about −1.9 and +10.9 ps from one cycle to the next, with a beat of
   about 20 cycles. With a per-cycle loop gain of 0.11 (tt) and 0.20 (fast) the linear loop cannot
   alternate like this, and the cause has not been isolated. At slow the phase error is still
   settling from −9.9 to −6.0 ps over the measured cycles, and the adjacent differences vary by only
   0.8 ps (one standard deviation).

Runs
   ``signoff sim signoff/toucan.toml loop --corner C --out build/loop_C`` for C in tt, fast and
   slow, with the loop deck writing eight more internal nodes for the table above (the pulses, the
   trigger, the duty buffer output, squares 0, 4 and 8 and the PMOS starver bias). The circuit
   simulated is the same as in the bench. The taps figure is from ``signoff sim signoff/toucan.toml
   taps --corner tt --samples 0``. The line bench at slow, its tightest corner, gave 3.924 ns for
   the shortest delay of band 0, 20.33 ns for the longest of band 2 and 20.3% of overlap, against
   3.925 ns, 20.37 ns and 20.4% before. The line bench at tt and fast and the pump and duty benches
   were not run after the change.
