Duty buffer: slow, ringing duty loop
====================================

With an input pair of 40 um2 per device, a 32 um2 PMOS mirror and 2 pF of integrator, the duty loop
overshot from 50.3% to 55% and needed more than 600 ns to come back, even from a small start error
at the ss and ff corners.

The mirror carried 0.35 uA against about 0.36 pF of gate, which put its pole near 4 MHz, just above
a crossover of about 3 MHz. The input gates also loaded the filter.

The pair is now 20 um2 per device, the mirror 8 um2 (W = 4 um, L = 2 um), which moves its pole far
above the crossover, and the integrator is 3 pF, which brings the crossover down to about 2 MHz.

That loop then settled too slowly at 240 MHz, where the integrator must move 50 mV from the 200 MHz
preset, and the duty was still 52.3% after 0.42 us. The tail was doubled to about 1.4 uA, and the
bench at 240 MHz now settles to 50.7% within 0.35 us.
