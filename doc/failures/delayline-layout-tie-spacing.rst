Drawn delay line ties against the rails and the well edge
=========================================================

The first stage slice failed DRC twice before the whole line was drawn. In the kit's KLayout deck
the source contacts of the PMOS starver, whose fingers are 8.5 um long, ended 0.165 um from the
well-tie contacts under the vdd rail (li.3 and ct.2, three and seven places). In Magic's full
rules the n-tap strip under the vdd rail ran to the edge of the slice, where the N-well ends,
which gave 16 errors of diff/tap.10 on the lone slice.

Cause
   The vdd rail and its well tie were placed for the short inverters, not for the tallest
   PMOS in the row. The tie strips were drawn from edge to edge so that they would join across
   abutting slices, which leaves no N-well beyond the tie at the two ends of the line.

Fix
   The vdd rail and the n-tap strip sit 0.3 um higher, so the slice is 22.6 um tall, and every
   tie strip stops 0.2 um inside the edge of its slice or section. The ties of neighbouring slices
   are then 0.4 um apart, and the line end needs no extra well. The whole line has no violation in
   either deck (signoff run signoff/delayline.toml --only drc).
