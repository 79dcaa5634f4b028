supply_jitter, attempt 1
========================

Change
   None to the design. This is the first run of the ripple bench, on the loop as it stands: the
   delay line extracted with its 20 by 20 um MIM capacitor from pbias to vdd, and every other
   block from its schematic. The bench and its supply network are described in the supply-induced
   jitter notes (doc/ripple.rst).

Run
   ``signoff sim signoff/toucan.toml ripple --corner tt -j 1 --out build/ripple_tt``.

Figure
   =====================================  ===========
   point on the clock path                jitter_pp
   =====================================  ===========
   taps 4 and 8 merged                    39.2 ps
   combiner trigger                       40.2 ps
   duty buffer output                     41.5 ps
   clock selector output                  41.7 ps
   spine (the row)                        42.6 ps
   =====================================  ===========

   The spine's even periods give 42.6 ps and its odd periods 22.8 ps. The line alone at the
   loop's control gives -0.40 %/%.

Reading
   The experiment that finds the dominant path is the split along the clock path in the same
   run. The line carries 39.2 of the 42.6 ps, the edge detectors and combiner about 1 ps, and the
   duty buffer, clock selector and output buffer about 2.4 ps. In the taps the odd periods (tap 4
   to tap 8 of one pulse) give 22.0 ps and the even periods (tap 8 to the next tap 4) 39.2 ps.
   The even periods also take in the change from one cycle to the next of the delay from the
   reference to tap 0. Read from the same waveform, the tap 0 periods vary by 19.2 ps peak to
   peak with a clean reference, and control carries a 0.67 mV peak-to-peak tone at 20 MHz,
   which is the loop's own correction.

   Two checks on the line deck alone were run outside the bench from its own deck functions.
   With the clockin cell put in front of the line, the squarer's delay varies by only 0.7 ps
   peak to peak, the tap 0 periods by 9.2 ps, and the line gives -0.42 %/%. Without it, the
   delay from the input to tap 0 (input gate, stage 0 and tap buffer, 1.26 ns) varies by
   12.6 ps peak to peak, about -0.9 %/%, twice the line's sensitivity as a whole. The squarer is
   therefore not the path. The rest of the tap 0 period change in the loop comes with the
   control's 20 MHz tone.

   What would move the row is a lower supply sensitivity of the line, at its input gate and
   stage 0 as well as in the starved stages, for example by decoupling the starver bias to the
   rail its starver sits on in every stage. No circuit change was tried.
