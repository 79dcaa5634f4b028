model_agreement, attempt 2
==========================

Change
   Attempt 1, and each stage of the line model takes half its delay from control as the edge
   enters and half from control halfway through, as a starved ramp integrates its current. The
   pump model updates control every 50 ps during a pulse, so a stage halfway through its ramp
   sees the pulse. The pump's turn-on time constant is taken from the ratio of the mean slopes
   over the small and the large offsets.

Run
   ``python3 benches/dev/agreement.py build/ci/CORNER --fit measure --out build/dev/...`` at
   tt, slow and fast: the transistor runs of the clean-clone CI loop bench (schematic, band 0 at
   tt and slow, band 2 at fast, where the model picks band 1) against the model fitted again at
   each corner by this tree.

Figure
   ========  ============  ==========  =============
   corner    row           before      attempt 2
   ========  ============  ==========  =============
   tt        phase step    30.9%       20.8%
   tt        period step   22.7%       22.0%
   slow      phase step    49.4%       53.5%
   slow      period step   27.3%       17.9%
   fast      phase step    36.1%       21.6%
   fast      period step   19.0%       20.1%
   ========  ============  ==========  =============

Reading
   At tt the model now follows the transistors' phase-step response to within 3 ps on
   average over two cycles, and the largest differences come from the transistors' own
   cycle-to-cycle movement of about ±4 ps. The period step still decays faster on transistors
   (0.85 of the error left each cycle against 0.88 in the model), which matches the running
   line's slope being 6% above the fitted curve's at the lock point. At slow the transistors'
   first cycle after the phase step is 43 ps and the next ones about 20 ps, while the model gives
   20 ps from the first cycle, and that difference alone is over half the row's limit. Its cause
   has not been found. The worst corner of the row is therefore slightly worse than before
   (53.5% against 49.4% at slow) while tt and fast improved.
