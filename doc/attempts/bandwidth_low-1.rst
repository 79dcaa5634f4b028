bandwidth_low, attempt 1
========================

Change
   Not a change aimed at this row. The model's loop gain now includes the pump's extra charge
   after turn-on (charge gain 1.35 at tt, 1.45 at slow, 1.40 at fast) and the settled
   capacitance of control with the line running (4.69 pF at tt against 4.22 pF before), both
   measured by the fit (model_agreement, attempt 2). The per-cycle gain behind the row uses
   them.

Run
   ``signoff sim signoff/toucan.toml model --corner C --out build/model_C`` at tt, slow and
   fast, model fitted to the schematic.

Figure
   ======  ==================================  ==================================
   corner  before                              attempt 1
   ======  ==================================  ==================================
   tt      0.84 MHz, 240 MHz in band 1         1.03 MHz, 240 MHz in band 1
   slow    0.88 MHz, 240 MHz in band 0         1.24 MHz, 240 MHz in band 0
   fast    2.92 MHz                            3.88 MHz
   ======  ==================================  ==================================

Reading
   The lowest bandwidths stay at 240 MHz with the lock point near the top of the window, where
   the line's delay is mostly its fixed part. Between 0.3 and 0.6 V of overdrive the slope
   against control falls about twentyfold while the self-biased pump's current rises about
   twofold, so the per-cycle gain falls about tenfold across the window. What would move the
   row is a smaller spread of that gain: a high window threshold low enough that no band locks
   where the slope has flattened (with more band overlap to keep the range), or a pump current
   that rises as the line's slope falls. Both are circuit changes, and neither was made.
