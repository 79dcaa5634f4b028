Output buffer over its power budget
===================================

The first output buffer tapered by four to a last stage of 60 um n and 150 um p. On 1 pF at
400 MHz and typical it gave 91 ps rise and 74 ps fall, but drew 0.70 mW beyond the spine's own
C·V²·f, against 0.6 mW. The last stage was larger than the edge limit needs, and its gate and
drain capacitance set most of that power. It was cut to 40 um n and 130 um p, with 14 um n and
38 um p before it. The buffer now draws 0.59 mW with 101 ps rise and 100 ps fall at typical, and
142 ps and 138 ps at ss, 125 C, 1.71 V (no resistor or capacitor corner in that scratch run).
