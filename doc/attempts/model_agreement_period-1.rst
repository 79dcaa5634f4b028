model_agreement_period, attempt 1
==================================

Change
   The same change as in model_agreement, attempt 1, which aimed at both rows: the model's
   gain and its shape after a step both come from the line and pump dynamics measured there.

Run
   As in model_agreement, attempt 1.

Figure
   22.5% at tt, against 22.7% before. Slow and fast were not run with this change alone.
