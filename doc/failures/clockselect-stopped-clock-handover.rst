Clock handover from a stopped clock
===================================

The modes bench, the first run of the clock path on transistors through every mode change, found
that bypass never reaches the spine at tt, slow or fast, and that the first pulses of the duty
buffer reach the spine while run is low at re-entry from standby and after a lost reference
(signoff sim modes at each corner, doc/modes.rst).

The clock selector lets go of a clock only on that clock's own falling edge, so that it never cuts
a high phase. The logic stops that clock in the same logic clock as it asks for the change: on
times one to bypass duty_enable falls as select_reference rises, and when run falls for standby or
on a lost reference the duty buffer is disabled with it. The stopped clock gives no falling edge,
so the selector keeps the duty buffer's clock selected. Bypass then holds the spine low, and when
duty_enable rises again with run still low, the first pulse passes before its own falling edge
releases the selector. The logic bench did not see this because the model's selector releases a
clock that is already low without waiting for an edge.

Fix
---

The logic now keeps the outgoing clock running until the selector has let it go, and the
selector gained a reset for the clock that stops by itself:

- duty_enable falls two logic clocks after run falls or select_reference rises.
- The selector (spice/clockselect.spice) has a reset_b input that clears both grants without a
  clock. Its four flops clear through a NAND in the master and a NOR in the slave, so each holds
  zero after the reset is let go whatever its clock is doing. The logic drives it from a new
  output, select_reset_b: low at once while the loss flag is high, held by the synchronised flag
  until the logic leaves reset, and on every other entry into reset two logic clocks after run has
  fallen. It is let go on the first clock of preset, and run in bypass rises a clock later.
- sense_spine rises two logic clocks after run, when the spine carries the clock.
- The model's selector (model/clockselect.sv) takes the transistor cell's rule, and the logic
  bench's cases around the model fail on any spine edge once run has been low for four
  reference periods. With that model and the logic as it stood (benches/logic.py on the earlier
  RTL), 13 of the 33 cases failed: the three new ones (times one to bypass and back, a reference
  lost in bypass at 160 MHz with a 60% reference, a restart written in bypass), the new directed
  case of control leaving the window during check, and lock_range, both harmonic cases,
  override_failed, both reference-loss cases, mode_changes, standby_reentry and random_host.
  Bypass never reached the spine, and the duty buffer's first pulses reached it after run had
  fallen. With the fixed logic all 33 cases pass.

The modes bench, which now also loses the reference in bypass, gives 0 runt pulses, no stuck
spine and no held edges at tt, slow and fast (doc/modes.rst).
