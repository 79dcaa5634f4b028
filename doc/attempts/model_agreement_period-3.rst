model_agreement_period, attempt 3
==================================

Change
   The change of model_agreement, attempt 3, which aims at both rows, and one of this row's
   own. The loop bench's reference keeps its 2.5 ns high phase through the 1% period step, so
   the low phase takes all 50 ps, while the model's bench scaled both phases. Through the new
   gap term the line sees the low phase, so the model's period step now keeps the high phase
   too. The duty moves halfway through the low phase of the cycle in which the period changes,
   after the bench has timed that phase. Moved at once, it made that cycle 25 ps long and put
   it into the model's baseline, which left every compared cycle 2.5 ps off.

Run
   As in model_agreement, attempt 3 (build/h_C for the transistors, build/dev/a4_C for the
   model).

Figure
   ========  ============  ===============================  =========================
   corner    row           before                           attempt 3
   ========  ============  ===============================  =========================
   tt        period step   16.8% (build/h_tt)               18.94% (build/dev/a4_tt)
   slow      period step   16.4% (build/h_slow)             11.20% (build/dev/a4_slow)
   fast      period step   16.83% (build/dev/base_fast_b2)  16.01% (build/dev/a4_fast)
   ========  ============  ===============================  =========================

   The loop bench itself gave 11.66% at slow (commit c6f9209, build/h3_slow, the duty still
   moved at once) and 15.92% at fast (commit 78be1e0, build/h4_fast). It was not run after the
   change at tt.

   With the high phase scaled as before, the same parameters gave 21.75% at tt, 14.26% at slow
   and 16.00% at fast, so the tt row needs the high phase kept.

Reading
   The row stays met at every corner. Its worst cycles are late in the decay (cycle 4 at tt,
   14 at slow, 21 at fast), where the transistors' error alternates by up to ±8 ps at fast.
   The model's difference from the transistors over the first 50 cycles is 3.7, 2.9 and 4.4 ps
   rms, and averaging adjacent cycles takes its largest to 5.7, 2.9 and 2.5 ps (11.5, 5.7 and
   5.0% of the step), so at slow and fast the cycle-to-cycle dither is most of what is left.
