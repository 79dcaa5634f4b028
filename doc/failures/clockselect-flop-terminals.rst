Clock select synchroniser flops transparent
===========================================

On the first clockselect bench at typical (schematic) the output carried both clocks, merged,
from the start of the run to its end, whatever run and select_reference did.

Cause
   The pass gates of the synchroniser flops had their gate and source terminals exchanged, so d
   drove the gates and the clock was passed as data. The enables followed the clocks instead of
   the requests, and both gates stayed open.

Fix
   The pass gates are written drain, clock, d, as in the duty buffer's retiming flop. The enables
   then change two falling edges after the request, and the bench shows no runt pulse at any
   corner.
