Preset short of its level at slow and cold
==========================================

At ss, 1.71 V and -40 C with high passives, a 240 MHz reference and the supply ramped from 0 V in
20 ns, with reset released at 60 ns, the loop with the logic acting never locked. The first
preset, four logic clocks (66.7 ns), left control at 0.817 V against a settled preset level of
0.976 V, while preset_level itself was still at 0.847 V. Band 0 delays about two reference
periods there. The loop settled near two periods, the check read a harmonic in band 0, and the
logic went to failed at 618.5 ns (make startup on the tree before the fix, extracted line, every
other block schematic).

Cause
   Two faults, both in the preset path.

   The pump's preset switch (nmos 4/0.15, pmos 8/0.15) barely conducts near 1 V at 1.71 V and
   -40 C on slow transistors. The nmos has about 0.7 V of gate drive against a threshold raised by
   body effect, and the pmos sits near its threshold, so the switch measured 72.6 kOhm at the
   level against 1.0 to 2.8 kOhm at the other corners (scratch DC deck). On the window bench at
   that crossing control ended the four-clock preset 126.6 mV below the level from 0 V and
   146.5 mV above it from 1.7 V.

   After a supply ramp the preset level itself was not ready. The preset tap of the window's
   resistor string had 2 pF to ground behind about 51 kOhm of string, and the replicas at the
   string's foot settle with it. 280 ns after the supply (where the first preset starts) the tap
   was 0.76 V against its 0.976 V at slow and cold and 0.84 V against 0.965 V at tt (scratch deck
   of bias, window and pump with the supply ramped). A start-up run with the switch mended and
   the 2 pF kept failed in the same way at 618.5 ns, with control at 0.834 V at the end of the
   first preset.

Fix
   The pmos of the preset switch is a pfet_01v8_lvt, 16/0.35, which measures 0.4 to 1.1 kOhm at
   the level over tt, slow, fast and both crossings of temperature against supply. A low-threshold
   pmos of 8 to 16 um alone left the window's preset buffer 36 to 24 degrees of phase margin with
   the switch closed at fast, so 0.78 kOhm of res_high_po (1.41 by 2.2 um) sits in series with it,
   between the switch and preset_level.

   With the switch conducting, control at 1.6 V dragged preset_level up to 1.55 V, and the
   buffer's pull-down, whose gate lags the pull-up's by a threshold, left control 30 to 40 mV from
   the level at the end of the preset at slow and cold. The buffer's standing sink carries 100 uA
   (20/2 um, was 3/2 um and 15 uA), which takes the first part of that charge with the pull-up
   still on, and the pull-down is 16/0.15 um (was 8/0.15). The sink costs about 0.19 mW at tt.

   The preset tap's filter is 0.5 pF (16 by 16 um of cap_mim_m3_1). The buffer's input pair
   kicks the tap by up to 40 mV when the switch closes onto a far control, and the tap recovers
   within 2.4 mV by the end of the preset. With the switch opened, charge injection moves
   control up by about 2 to 4 mV at fast and at ff, 1.71 V, 125 C, against at least 35 mV of
   margin to the high trip.

Results
   The window bench now prints preset_error_mv, control less preset_level 66.7 ns after the
   preset edge, the larger of the presets from 0 V and 1.7 V, and row preset_error holds it to
   5 mV (``signoff sim signoff/toucan.toml window --corner C``, and benches/crossings.toml for the
   crossings; schematic of bias, window and pump):

   ===================  =========  ===============  =============  =================
   Corner               Error      Settled to 5 mV  Preset margin  Power of the cell
   ===================  =========  ===============  =============  =================
   tt                   0.95 mV    27.0 ns          40.0 mV        312 uW
   slow                 0.33 mV    37.5 ns          38.7 mV        287 uW
   fast                 0.56 mV    16.8 ns          41.9 mV        343 uW
   ss, 1.71 V, -40 C    1.97 mV    61.2 ns          35.0 mV        207 uW
   ff, 1.71 V, 125 C    0.49 mV    32.0 ns          39.7 mV        384 uW
   tt, high passives    1.09 mV    31.8 ns          39.7 mV        251 uW
   tt, low passives     0.42 mV    22.4 ns          39.9 mV        406 uW
   ss, low passives     0.92 mV    26.4 ns          39.0 mV        385 uW
   ===================  =========  ===============  =============  =================

   Before the fix the same bench gave 1.7 mV at tt (from 0 V) and did not settle within its
   300 ns at slow and cold. The cell drew 127 uW at tt. At ff, 1.89 V, -40 C with high passives
   the bench gave no figure, on this tree and on the tree before the fix alike: the high
   comparator's flag moves once 0.15 us into the run, before the sweep starts, and the bench
   refuses a sweep with two edges (signoff/pending).

   Phase margin of the preset buffer with the switch closed onto the loop capacitor and open,
   from a scratch deck that breaks the loop at the buffer's feedback input (not committed):

   ======================  ==============  ============
   Corner                  Closed          Open
   ======================  ==============  ============
   tt                      65° (78 MHz)    71°
   slow                    65° (55 MHz)    70°
   fast                    62° (97 MHz)    71°
   ss, 1.71 V, -40 C       73° (73 MHz)    77°
   ff, 1.71 V, 125 C       54° (68 MHz)    60°
   ======================  ==============  ============

   The earlier cell gave 60°, 58°, 58°, 56° and 51° closed and 52° to 61° open.

   The model's preset time constant is now fitted at each corner from the pump presetting its
   own loop capacitor from 0 V (python/toucan/fit.py), where it was a fixed 3 ns.

   ``make startup`` runs the loop with the logic acting from the supply ramp at slow and cold
   and 240 MHz, with rows for lock, lock time and failed searches (benches/startup.toml). Its
   figures are recorded in doc/loop_logic.rst.
