model_agreement, attempt 3
==========================

Change
   Three measured causes were found on the kept transistor runs, and the model and its fit were
   changed for each.

   * An edge that follows a longer low phase takes longer through the line. With control held
     by an ideal source, a low phase 0.5 ns longer, as in the loop's phase step, made the next
     edge 36.1 ps slower at slow and 36.5 ps slower at tt, and the edges after it 3.5, 2.3, 1.6
     ps faster, falling by 0.67 a cycle, the rate of the PMOS starver bias. With the high phase
     0.5 ns longer instead, the next edge was 50 ps faster. On transistors that edge is exactly
     the one that ends the first tail cycle, which is the row's scale. Each stage of the line
     model now adds g/8 times the change of the gap since its own previous edge and subtracts
     p/8 times the change of the input period, followed with the line's lag. A new deck
     (fit_history.sp) measures g and p at the loop's lock point with control held only by the
     pump's capacitance, since on that free node each edge's kicks reach the edges behind it:
     the long edge then moved 29.0 ps at tt and 33.0 ps at slow, and the edge before it 8.3
     and 4.8 ps, as the transistor loop showed (7.1 and 6.5 ps).
   * The running line's capacitance on control was read as the charge of one period cut at
     fixed times, and every stage kicks charge into control and takes it back half a period
     later, so a kick that the step moves across the cut is counted. Averaged over 200 starting
     points of the period, the line's fast capacitance at tt is 1.76 pF, not 1.01 pF, and C
     went from 3.56 to 4.31 pF with 0.12 pF slow. At slow C went from 4.68 to 4.57 pF.
   * At fast the loop bench runs band 2 while the fit measured the dynamics in band 0. The
     loop bench now passes its band to the fit.

   The model's period step also keeps the reference's high phase, as the loop bench's does
   (model_agreement_period, attempt 3). The comparison is unchanged.

Run
   Transistor runs: this tree's loop bench at commit aebab30, ``signoff sim signoff/toucan.toml
   loop --corner C -j 1 --out build/h_C`` for C = tt, slow and fast, whose transistor figures
   matched the CI run's to the printed digit (bandwidth 4.23, 3.21 and 7.50 MHz). The fast run
   carried the fit of an intermediate state, so only its transistor part is used.

   Before: the bench's own figures at tt and slow. At fast, ``benches/dev/agreement.py
   build/h_fast/spec/loop/fast --fit measure`` from a copy of commit aebab30, with the model then
   run in band 2 from the parameters.json it wrote (build/dev/base_fast_b2), against 18.8% in
   the CI run.

   After: ``python3 benches/dev/agreement.py build/h_C/spec/loop/C --fit measure`` at commit
   c6f9209 for tt and slow (band 0, which that fit also chose) and at commit 78be1e0 for fast
   (band 2), then each corner once more from the parameters.json these wrote, with the
   period-step timing of commit 78be1e0 (build/dev/a4_C). That timing does not move the phase
   row.

   The loop bench itself after the change: ``signoff sim signoff/toucan.toml loop --corner slow
   -j 1 --out build/h3_slow`` at commit c6f9209, whose period step still moved the duty at once
   (model_agreement_period, attempt 3), gave 12.43% for the phase step and 11.66% for the
   period step, with every transistor figure as before, the fit taking 245.7 CPU seconds
   against 170.4 s (the machine was more loaded). The same at fast at commit 78be1e0
   (build/h4_fast) gave 23.80% for the phase step, not met, and 15.92% for the period step,
   with every transistor figure as before and the fit taking 317.2 CPU seconds. Not run: the
   loop bench after the change at tt.

Figure
   ========  ============  ===============================  ===============================
   corner    row           before                           attempt 3
   ========  ============  ===============================  ===============================
   tt        phase step    38.4% (build/h_tt)               19.45% (build/dev/a4_tt)
   slow      phase step    62.5% (build/h_slow)             12.34% (build/dev/a4_slow)
   fast      phase step    18.95% (build/dev/base_fast_b2)  22.17% (build/dev/a4_fast), not met
   ========  ============  ===============================  ===============================

   The model bench after the change at tt (``signoff sim signoff/toucan.toml model --corner tt
   -j 1 --out build/h_model_tt``, commit aee8280) kept every lock figure to the printed digit
   (1088.0 ns with one restart, 858.6 and 574.3 ns at 160 and 240 MHz, 600 ns re-entry). With
   the larger capacitance its bandwidths fell: lowest 1.03 MHz against 1.28 (the row was
   already missed and stays pending), highest 5.13 against 6.37 MHz, and its own period-step
   decay 5.51 against 7.20 MHz, nearer the transistors' 4.23 MHz. The model bench was not run
   at slow or fast.

   Two trials on the way were not kept. The history measured with control on an ideal source
   gave 18.4% at slow and 52.8% at tt with the old capacitance, and 21.1% and 39.3% with the
   averaged one. Measuring the fast corner's dynamics in band 0, as before, gave 33.1% there.

Reading
   At tt and slow the model now follows every cycle after the first within the transistors'
   own movement: its difference from the transistors over cycles 2 to 50 is 3.4 ps rms at tt
   and 3.0 ps at slow, and averaging adjacent cycles takes it to a largest 3.5 and 2.7 ps, so
   nearly all of it is the period-2 dither of the failure note on the step response. Before
   the step the transistors' error moves by 3.5 ps rms at tt and slow and 4.4 ps at fast, 6 to
   9% of the row's scale. The worst difference at tt (11.1 ps, cycle 1) and at fast (10.9 ps,
   cycle 1) is in the first tail cycle, where the model's edge is 6 to 11 ps slower than the
   transistors'; the dither can explain about a third of that (one rms is 3.5 and 4.4 ps), and
   the rest is not explained. At fast the row was met before with the dynamics measured in
   band 0 while the loop ran band 2, and the dither there, ±8 ps late in the period step, is
   the largest of the three corners. The row is not met at fast with this change.

With the clock selector's reset
   The clock selector's reset, which came into the loop deck after these runs, moved the fast
   transistor run through the locked loop's dither (bandwidth 7.50 to 5.13 MHz, the failure note
   on the step response) and left tt and slow to the printed digit. Against the loop bench runs
   with the reset (``signoff sim signoff/toucan.toml loop --corner C -j 1`` on the tree before
   this change), ``benches/dev/agreement.py RUN --fit measure`` with this change gave 19.44%,
   12.34% and 30.24% for the phase step and 18.91%, 11.18% and 18.72% for the period step at
   tt, slow and fast. The bench's own figures before this change on those runs were 38.43%,
   62.46% and 28.22%, and 16.77%, 16.38% and 19.06%.
