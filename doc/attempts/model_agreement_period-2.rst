model_agreement_period, attempt 2
==================================

Change
   The same change as in model_agreement, attempt 2, which aimed at both rows: the model's
   gain and its shape after a step both come from the line and pump dynamics measured there.

Run
   As in model_agreement, attempt 2.

Figure
   22.0% at tt, 17.9% at slow and 20.1% at fast, against 22.7%, 27.3% and 19.0% before.

Reading
   The transistors' period-step error falls to 0.85 of itself each cycle and the model's to
   0.88. The model's line slope at the lock point is 6% below the running line's at tt, and the
   transistor error moves by ±4 ps from cycle to cycle (±8 ps at fast), which alone is 8 to 16%
   of the 50 ps step. Fast, met before at 19.0%, is now just over the limit at 20.1%, and its
   model runs in band 1 against the transistors' band 2.
