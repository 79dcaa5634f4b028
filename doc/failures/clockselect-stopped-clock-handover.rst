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

Not fixed yet. The intended fix keeps the outgoing clock running until the selector has let go of
it (duty_enable falls some logic clocks after select_reference rises or run falls), lets the
selector release a clock that is held low, and gives the model's selector the transistor cell's
rule, so that the logic bench catches the same fault. mode_changes stays in signoff/pending with
the bench's figures until then.
