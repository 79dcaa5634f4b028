Model bench ended on a model that did not lock
==============================================

In the clean-clone CI run, the fault check planted the pump loop-capacitor slip and the model bench
exited with an error at tt and one more corner ("the model run timed out before the bench
finished"). signoff discards every figure of a command that exits non-zero, so bandwidth_high, the
row the fault aims at, had no value instead of a failing one.

Cause
   With 25 fF of MIM in place of 2.5 pF, the window's preset buffer no longer settles control
   inside the window: the fit read the preset 0.84 V over the replica at tt, against 0.60 V, above
   the high threshold. The model's band search then ends in the failed state, the bench waits for
   a lock that never comes, and the model stops at its stop time. The bench treated that outcome
   of the design like a broken simulation.

Fix
   A model run that reaches its stop time while waiting for lock is a result. benches/model.py
   leaves out the figures that need the lock (lock_ns, restarts, reentry_ns, plain_lock_ns,
   bandwidth_step_mhz), says on stderr why, counts such runs in unlocked_runs, and still prints
   the fitted figures; signoff then fails the lock rows for want of a value and judges
   bandwidth_high on its figure. A compile or vvp failure or garbled output still ends the bench
   with an error. With the fault planted, `signoff sim signoff/toucan.toml model --corner tt` in a
   copy of the project now gives bandwidth_max_mhz 8.93 MHz (limit 8) and no lock figures.
