loop dither, attempt 3
======================

Change
   Compensation of the window's preset-level buffer, which oscillates at 1.2 V peak to peak once
   kicked with the preset switch open and is what remains of the transfer scatter after attempt
   2: a larger Miller capacitor, a load capacitor, a stronger level-shift sink, and a nulling
   resistor in the Miller path.

Run
   A deck of the window cell alone at tt with a 50 uA, 1 ns kick, and a preset of 4 pF through the
   preset switch (``ngspice -b``, schematic).

Figure
   Only the nulling resistor (0.3 pF with 4.7 kOhm) settled, to 0.2 mV, but it presets 4 pF to
   1 mV in 106 to 129 ns against 43 ns before and the 67 ns that 4 logic clocks give at 240 MHz.

Reading
   Not taken. The buffer needs compensation that is stable with the switch open and still fast
   into the loop capacitor, or a bias that parks it outside preset
   (doc/failures/window-preset-buffer-oscillation.rst).
