Detector not re-armed on a restart
==================================

In the logic bench around the model, lock at 240 MHz with a 40% reference, the first attempt
restarted from check in band 0. In the second track control rose from the preset level to 1.80 V,
above fired twice and the search failed in band 0.

Cause
   pfd_enable stayed high from check through the next preset, so the detector's enable flop was
   never reset. When track released pfd_clear, the detector compared the first tap-0 edge into the
   empty line with its own tap-8 edge, read the line as slow on every cycle and pumped up. The
   first attempt after reset was correct only because reset holds pfd_enable low.

Fix
   Every preset holds pfd_enable low for its first clock and high for the rest, so the enable flop
   is reset and armed before the gate opens, and the first comparison pairs a tap-8 edge with the
   next tap-0 edge on every attempt. The bench's checker now fails any opening of the gate that
   was not preceded by a fall and rise of pfd_enable.
