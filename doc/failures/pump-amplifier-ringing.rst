Pump amplifiers rang after a kick
=================================

The pump transfer bench found that one cycle at +60 ps, or the 20 fC calibration charge, left the
dummy node oscillating at 91 mV peak to peak and 13.2 ns at tt, and the resistor top at 11 mV and
15 ns. The oscillation put ±1 to ±3 fC a cycle into control, and repeated cycles at one error
differed by 4.3, 5.7 and 8.8 fC at tt, slow and fast.

Cause
-----

Loop gains from benches/dev/pump_loops.py (each loop broken at the gate of its feedback input by
1 GH and 1 F, control held by a source at 0.7 to 1.3 V, steering idle) gave these least margins
for the pump as it was.

==============================  =====================  =====================  =====================
Loop                            tt                     slow                   fast
==============================  =====================  =====================  =====================
dummy node buffer               -3° at 84 MHz          1° at 64 MHz           -6° at 109 MHz
resistor top                    27° at 69 MHz          27° at 54 MHz          28° at 80 MHz
==============================  =====================  =====================  =====================

The buffer's second stage is the 120 um pfet that drives the dummy node, and its gate adds about
1 pF to the first stage's output. With 0.2 pF of Miller capacitance and a 20 uA first stage the
buffer crossed over above the pole of that gate and the dummy node. The loop holding the
resistor top had no dominant pole, only the three source gates on gate_p.

Fix
---

* The buffer's first stage runs at 10 uA with a 20 um input pair and 12 um mirror loads, the same
  current densities as before, which halves its gm and the input gate on control. Its Miller
  capacitor is 0.5 pF (cap_mim_m3_1, 16 by 16 um) in series with a 4.7 kOhm res_high_po, which puts
  the zero in the left half plane.
* A 20 by 20 um pfet from gate_p to vdd (about 3.4 pF) is the dominant pole of the resistor top
  loop. It sits at the sources' own gate voltage, so it stays inverted at every corner.

The devices add about 540 um2 of drawn area, and the pump draws 10 uA less. The pump current,
headroom and steering are unchanged. The lower first-stage gain moves the dummy node from 0.8 to
1.3 mV below control to 0.9 to 1.9 mV below it over 0.6 to 1.3 V and the three corners
(operating points of the pump alone).

After the fix the least margins over 0.6 to 1.3 V of control are as follows. "Pump loops" in the
PFD and pump transfer document gives the other steering states.

==============================  ===============  ===============  ===============
Loop, steering idle             tt               slow             fast
==============================  ===============  ===============  ===============
dummy node buffer               74°              78°              71°
resistor top                    79°              79°              76°
==============================  ===============  ===============  ===============

Window preset buffer
--------------------

With the pump compensated, the kicked copies of the transfer bench still grew a 14 to 17 mV,
13 to 17 ns oscillation of the dummy node, 40 to 90 ns after the kick at tt and slow and from the
release at fast, and it grew with the PFD held clear as well. The pump alone with the same bias and a floating control settles within 30 ns. The
source is the window cell's preset level buffer, which swings by 1.2 to 1.3 V peak to peak when
its output has no load, as in the pump benches, and also when it drives the pump's open preset
switch, as at the top level. Its tail and sinks move bias_n by about 11 mV peak to peak, and the
pump's 50 uA dummy sink and the amplifier tails follow. The window cell was not changed. With the
buffer's tail and sinks cut in a diagnostic copy, the pump settles after every kick.

Runs
----

The loop gains were run at tt, slow and fast on the headers of signoff runs of the pump transfer
bench. The kicked copies of benches/dev/pumptransfer_variants.py (``kick_error`` and
``kick_charge`` at the three corners, ``kick_charge_idle`` at tt and fast, ``kick_charge_quiet``
at the three corners and ``kick_error_quiet`` at tt and fast) and the whole schedule with the
window buffer off (``sweep_quiet``, three corners) were run with ``ngspice -b`` on the cells of
those runs with this pump. With the window buffer off, cycles at one error repeat within 0.004,
0.002 and 0.010 fC at tt, slow and fast, against 1.17, 1.04 and 1.21 fC in the product runs. The
loop bench was not run.

The pump bench at tt (``signoff sim signoff/toucan.toml pump --corner tt``, 10 mismatch samples,
schematic) meets the row pump_offset with offsets of 4.6 to 27.4 ps against at most 30 ps. The
datasheet's earlier figure is 1.16 to 21.26 ps, from another tree. The buffer's input pair now has
half its former area, so its offset, which reaches control through the drain charge of the
steering, is about 1.4 times larger. That share of the offset was not isolated, and no run with
the wider pair at 10 uA was made.

Taken out
---------

The compensated pump was taken out of the product again. Without the 1 kOhm filter resistor that
the pump bench still had when the figures above were made, the clean-clone CI run of commit
6a0efba gave pump offsets of 0.31 to 38.14 ps, samples 6 and 7 over the 30 ps of pump_offset
(30.45 and 38.14 ps). The same bench with the buffer's input pair restored to its former area
(w 40, l 0.5) at the new 10 uA gave 0.17 to 38.17 ps (``signoff sim ... pump --corner tt``), so
the pair's area is not the cause, and the cause was not found in the time taken. The pump is
again the one of the CI run of commit d8e29c6, which met the row with 1.16 to 21.26 ps, and its
two amplifiers still ring once kicked. The loop gains, kicks and transfer above belong to the
compensated pump and are kept as its record; doc/pump_transfer.rst gives its figures.
