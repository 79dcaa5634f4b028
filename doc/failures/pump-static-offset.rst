Pump static phase offset
========================

The closed-loop pump bench settled with tap 8 late by 17 ps at tt without mismatch, and its 10
mismatch samples gave offsets from -8.6 to +38.2 ps against a 30 ps limit. The budget for the
static phase error is 15 ps.

Cause
   The pump's own charge per cycle was measured with equal up and down pulses of the PFD reset
   overlap (184 ps at tt, 245 ps at ss, 141 ps at ff), shaped by copies of the PFD output
   inverters and pass gates, at 200 MHz into control held by a voltage source. The source current
   was integrated over six cycles after three cycles of settling. At tt the pump took 0.74 fC a
   cycle out of control at 1.1 V, about 20 ps at 36.7 uA, close to the 17 ps seen in the
   loop.

   Three faults were found in turn. The unity-gain buffer of the dummy node had one input
   transistor with its drain on the output and the other on the mirror's diode. Its output sat
   5 mV below control at 0.9 V, and at 1.3 V the input pair left saturation and the dummy node sat
   100 mV low. Wider mirror loads restored the range but still left 1 to 11 mV of offset from 0.7
   to 1.3 V. Each time a steering gate changed sides, the drain nodes of the up and down cascodes
   moved by that difference, and the charge went into control. The hold switches added a second
   resistive node between the cascodes and the steering gates. The steering gates were also weak
   at high control, where only their pmos conducts, so the two drain nodes had not settled again
   by the end of a pulse.

Fix
   The dummy node buffer is now two stages. The first stage has both input drains at the mirror's
   diode voltage, and a pmos common-source stage with a 0.2 pF Miller capacitor drives the dummy
   node. Its offset is under 1.2 mV from 0.6 to 1.3 V at every corner. The hold switches were
   removed, and hold now steers both sides to the dummy node through a nand or nor gate in each
   switch drive. The steering pmos was widened from 2 to 4 um and the nmos narrowed from 1 to
   0.7 um, which balanced the up and down sides best of the widths tried (nmos 0.5 to 4 um, pmos
   2 to 8 um).

   Two other fixes were tried and dropped. Dummy switches tied to control with half and full
   width changed nothing, because their charge returns to the held node within the cycle. Steering
   at the sources of the cascodes, with a cascode for each branch, left the unused cascode's source
   to discharge slowly into control. With the 80 um cascodes needed for headroom, the pump then
   sourced 3.3 fC a cycle more than it sank at tt and 0.9 V.

Results
   Charge a cycle into control with equal pulses, and the same charge over the pump current, as
   scratch decks measured it. Positive charge is sourced into control and moves tap 8 early.
   The usable window is 0.81 to 1.21 V at tt, 0.74 to 1.14 V at ss and 0.85 to 1.25 V at ff.

   ======  =======  ===================  ===================
   corner  control  before               after
   ======  =======  ===================  ===================
   tt      0.7 V    +0.11 fC, +9.8 ps    -0.21 fC, -20.4 ps
   tt      0.9 V    -0.23 fC, -9.5 ps    -0.04 fC, -1.6 ps
   tt      1.1 V    -0.74 fC, -20.1 ps   +0.14 fC, +4.0 ps
   tt      1.3 V    -5.36 fC, -109 ps    -0.30 fC, -6.3 ps
   ss      0.7 V    -0.12 fC, -6.9 ps    -0.16 fC, -11.2 ps
   ss      0.9 V    -0.47 fC, -15.9 ps   +0.17 fC, +6.2 ps
   ss      1.1 V    -1.06 fC, -25.3 ps   -0.10 fC, -2.6 ps
   ss      1.3 V    -9.70 fC, -179 ps    -1.49 fC, -28.7 ps
   ff      0.7 V    +0.36 fC, +42.6 ps   -0.24 fC, -31.0 ps
   ff      0.9 V    +0.05 fC, +2.2 ps    -0.18 fC, -8.7 ps
   ff      1.1 V    -0.55 fC, -16.4 ps   -0.13 fC, -4.1 ps
   ff      1.3 V    -2.10 fC, -45.7 ps   -0.09 fC, -2.1 ps
   ======  =======  ===================  ===================

   Inside the window the residual is now 0.04 to 0.18 fC, up to 8.7 ps at ff and 0.9 V. Outside
   it, at 0.7 V at tt and ff and at 1.3 V at ss, it is still 11 to 31 ps, where the currents are
   small or the up cascode runs out of headroom. Up and down currents at tt match within 0.33%
   from 0.6 to 1.3 V and follow the overdrive over 16 kOhm within 0.5% up to 1.2 V.

   The closed-loop pump bench at tt, with the delay line of that time (starvers W = 8 um,
   L = 2.5 um), settled at -5.2 ps without mismatch, and its 10 mismatch samples gave -14.8 to
   +8.5 ps. With the later delay line (starvers W = 17 um, L = 1.2 um) and the replica changed to
   match, the bench's preset left the loop 95 ps from lock, and it had not settled within 100
   cycles. Run for 200 cycles, it settled at -6.7 ps without mismatch, and its 10 mismatch samples
   gave -17.0 to +12.4 ps with a mean of -3.3 ps.
