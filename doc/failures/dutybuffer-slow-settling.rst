Duty buffer: slow settling at 240 MHz, slow corner
==================================================

With the duty bench choosing the band that holds one period, the slow corner at 240 MHz ran
in band 0 with the line at one period, and the spine duty was 52.84% at the end of the
0.5 us settling time, still falling by about 1% every 50 ns.

Cause
   The integrator must move from its 200 MHz preset of 0.96 V to about 1.08 V at that corner.
   With a tail of a fifth of the bias it slewed at about 0.22 V/us, so it was near 1.06 V
   after 0.5 us.

Fix
   The tail is two fifths of the bias (W = 4 um, L = 4 um). The integrator reached 1.077 V by
   0.4 us and the duty was 50.79% at the end of the run. At typical and 200 MHz the duty
   stayed at 50.57%, with an overshoot to 50.06% near 150 ns and no ringing after 250 ns.

Also seen
   In one scratch run of the loop at the slow corner, the operating point put both retiming
   latches at their metastable point, with double_retimed at 0.47 V at the start. It fell low
   within 1.3 ns and the first tap-8 pulse set it to follow double. The latches have no
   defined state at power-up while enable is high; with enable low they are transparent.
