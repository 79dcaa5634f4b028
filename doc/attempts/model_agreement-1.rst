model_agreement, attempt 1
==========================

Change
   The fit gained two decks. The line runs at 200 MHz at its 200 MHz lock point while control
   steps 3 mV down, which gives the share of the delay change that comes at once (0.69 at tt),
   the lag of the rest (13.6 ns, the PMOS starver bias), and the line's capacitance with edges
   passing, split into a part that moves with control (1.80 pF) and a part that follows the
   lagging bias (0.33 pF). The PFD drives the pump into a held control at phase offsets of ±20
   and ±200 ps, which gives the extra charge each side delivers after it turns on (1.35 times
   the DC current per picosecond of small error at tt). The delay line and pump models gained
   the lag, the slow capacitance and the turn-on boost, and the line fit two more points at 0.34
   and 0.42 V of overdrive.

Run
   ``python3 benches/dev/agreement.py build/ci/tt --fit measure --out build/dev/m_tt``: the
   transistor run of the clean-clone CI loop bench at tt (band 0, schematic) against the model
   fitted again at that corner by this tree. The slow and fast corners were not run with this
   change alone.

Figure
   ========  =================  ===========  ===========
   corner    row                before       attempt 1
   ========  =================  ===========  ===========
   tt        phase step         30.9%        25.6%
   tt        period step        22.7%        22.5%
   ========  =================  ===========  ===========

Reading
   The largest difference moved to the first cycle after the phase step (31 ps in the model
   against 42 ps on transistors), where the model's second stage did not see the pump pulse
   that overlaps its ramp.
