Edge detector pulse four times too wide
=======================================

The first edge detector used four delay inverters with 0.5 um channels (W 0.42 um n, 0.84 um p).
At typical it gave a 640 ps pulse against the 250 ps target, because each long-channel stage took
about 160 ps instead of the 60 ps assumed. A scratch sweep of the channel length gave 124 ps at
0.15 um, 183 ps at 0.2 um and 236 ps at 0.25 um, so the chain now uses 0.26 um and gives 248 ps.
The delay from the input edge to the pulse edge (123 ps) did not change, since the chain is off
that path.
