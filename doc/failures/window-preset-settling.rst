Preset level buffer too slow into the pump
==========================================

The first window bench at tt parked control at 1.7 V and at 0 V and raised the pump's preset.
From 1.7 V control had not settled within 5 mV of the preset level 200 ns after the preset edge,
against 80 ns (four logic clocks at 200 MHz). It fell at about 5 V/us, undershot to 0.83 V and
rang with a period near 150 ns.

Cause
   Two faults, found in scratch runs of the same two cases. The buffer was a two-stage amplifier
   with a 10 uA tail and a 1 pF Miller capacitor, so the pull-up's gate slewed at 10 V/us and the
   output followed. With a smaller Miller capacitor the output settled quickly but then drifted by
   up to 25 mV for about 60 ns: the buffer's input pair kicked the preset tap of the resistor
   string by up to 50 mV whenever the output swung, and the tap recovers through about 56 kOhm.

Fix
   The tail carries 20 uA and the Miller capacitor is 50 fF. This is stable because the pump's
   preset switch, a few kOhm, isolates the 4 pF loop capacitor at high frequencies. A pull-down
   driven by a source follower from the pull-up's gate conducts only when the pull-up is nearly
   off, so the buffer sinks as strongly as it sources with a 10 uA standing pull-down. 2 pF of MIM
   on the preset tap holds it still against the kick. Other combinations tried in scratch runs (tail 10
   or 20 uA, standing pull-down 10 to 80 uA with and without the follower, Miller capacitor 50 fF
   to 1 pF) either slewed too slowly or undershot by 80 to 350 mV when control came down from
   1.7 V.

Results
   The window bench (schematic) gives 46 ns from 1.7 V and 22 ns from 0 V at tt, 63 and 45 ns at
   slow, 43 and 16 ns at fast, to within 5 mV of the preset level.

   The 50 fF buffer was later found to oscillate once kicked with the preset switch open, and was
   replaced (Window: the preset-level buffer oscillates once disturbed). The new buffer presets
   the window bench from 1.7 V in 24.6 ns and from 0 V in 37.4 ns at tt.
