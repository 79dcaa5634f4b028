Clock select rising and falling delays apart by 12 ps at the slow corner
========================================================================

The clock path is a NAND of each clock with its enable followed by a NAND of the two. With NAND
gates of 2 um and an output NAND of 4 um, the falling delay from dll_clock to the block's output
was 9 ps longer than the rising one at the fast corner. Widening the pmos of the dll NAND to
2.6 um brought fast to 4 ps, but the slow corner went to 12.5 ps the other way (clockselect bench,
schematic), over the 10 ps allowed.

Cause
   A rising output edge goes through the nmos stack of the first NAND and a pmos of the second,
   and a falling edge through a pmos of the first and the nmos stack of the second. The first NAND
   drove a fan-out of about 2 and the second about 0.75, so the pmos and nmos halves of the two
   paths were weighted differently and the skew followed the pmos to nmos ratio of the corner.

Fix
   The output NAND is 2.5 um, so both NANDs drive about the same fan-out, and every device of the
   first NANDs is 2 um. The largest difference of rising and falling delays through the block is
   now 5.1 ps at typical, 7.8 ps at slow and 3.7 ps at fast.
