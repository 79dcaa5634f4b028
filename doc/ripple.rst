Supply-induced jitter
=====================

The ripple bench (benches/ripple.py) runs the whole transistor loop at typical in band 0 with
20 mV peak to peak of ripple at 20 MHz on the IP's supply pin, and measures the spine's period
jitter over 10 ripple periods once the loop has settled. The reference comes from a 50 ohm source
with 100 ps edges at the nominal levels, and the logic's outputs are driven as PWL sources through
inverter pairs sized like sky130_fd_sc_hd buffers.

Start
-----

The loop starts at its lock point, not from the logic's preset. The operating point at 0 s holds
every node at its DC level with the line gated and the pump held, and sets four nodes by .ic to
the levels they settle to at tt. Both preset switches stay open, so nothing pulls these nodes
away before the release. At 1 ns the logic's outputs take their locked levels in one step, as in
the loop bench's replay, and the first reference edge rises at 2.5 ns. The detector is armed at
0.5 ns.

.. list-table::
   :header-rows: 1

   * - Node
     - Start
     - Source of the level
   * - control
     - 0.8738 V
     - mean over 370 to 620 ns of runs A and B below
   * - duty integrator (xduty.integrate)
     - 0.9594 V
     - the same
   * - duty filter, both sections
     - 0.9 V
     - half the supply, which the duty loop holds the average at

The loop's first cycles still carry up to 200 ps of phase error, and the duty integrator answers
them with a swing of about 20 mV that rings out over 150 ns, and its mean over a ripple period
stops moving by about 300 ns. The window therefore starts at 320 ns. A release at 20 ns, as the
loop bench's replay has it, leaves the filter empty when the
first spine pulse arrives and keeps the integrator moving until about 300 ns. The bench holds
presets for tt alone, because the row is judged at tt, and exits at any other corner.

Supply network
--------------

The pin is fed from a sine source through the package, and the die's decoupling sits on the pin.
None of the network is part of the IP.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Stands for
   * - series resistance
     - 0.1 ohm
     - one power bond wire and its package trace
   * - series inductance
     - 1 nH
     - the same wire and trace
   * - shunt capacitance on the pin
     - 1 nF
     - MOS decoupling on the same supply near the IP
   * - its series resistance
     - 0.2 ohm
     - the decoupling's channel resistance, which damps the resonance with the wire (159 MHz, Q near 3)

The 20 mV is the ripple on the pin, which is what a designer integrating the IP would read. The
source amplitude is divided by the network's gain at 20 MHz (1.016), so the source carries
19.69 mV peak to peak. The bench fits the 20 MHz tone to the pin voltage over the measured window
and fails when it is more than 5% from 20 mV. The pin also carries the IP's own switching
noise, which shows in the pin's total peak-to-peak swing.

Measurement
-----------

The spine's rising edges from 320 ns to 820 ns (10 ripple periods, 200 edges) are split into even
and odd periods, so the doubler's alternation stays out, and each set is taken peak to peak about
its own mean. The larger of the two is jitter_pp_ps. The largest time step is 12.5 ps over the
whole run, which is 200 steps a doubled-clock period. The same split is made at points along the
clock path to show where the jitter enters: taps 4 and 8 merged (the doubled clock as the line
gives it), the combiner's trigger, the duty buffer's output and the clock selector's output. The
two halves of the window are also given apart, and a longer window (``--periods``) gives each
block of 10 ripple periods as well.

The run fails when the loop is not locked or not settled in the window. Every tap 8 edge must lie
within 50 ps of its tap 0 edge and tap 4 near half a period after it, and a lost or added spine
edge fails. The mean of the phase error, of control and of the duty integrator is taken over each
ripple period of the window, which removes the 20 MHz tone, and the spread of those means is
printed and held.

.. list-table::
   :header-rows: 1

   * - Settling figure
     - Limit
   * - phase_error_drift_ps
     - 3 ps
   * - control_drift_mv
     - 0.5 mV
   * - integrator_drift_mv
     - 5 mV

A phase error that moves by 3 ps over the 400 reference cycles of the window moves each period
by under 0.01 ps.

Line alone
----------

With ``--line`` a second deck holds the line alone in band 0 at the loop's mean control over the
window, with its edge detector and tap loads, fed from a 50 ohm source, and puts the same 20 mV at
20 MHz directly on its supply. The tone of the tap 0 to tap 8 delay over five ripple periods after
100 ns, divided by the supply's tone, both relative to their means, gives
line_supply_pct_per_pct. It is negative when the delay shortens as the supply rises. This is a
design figure, not a row, so CI leaves it out. ``make ripple`` runs the bench with it
(benches/ripple.toml, bench ripplerecord, ``--line``).

Results
-------

All runs are at tt with the delay line extracted and every other block from its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Before, 20 ps step
     - Before, 12.5 ps step
     - 40 periods from 170 ns
     - 10 periods from 170 ns
     - Now, 10 periods from 320 ns
   * - jitter_pp_ps, spine
     - at most 40 ps (stretch 25 ps)
     - 41.3 ps
     - 42.6 ps
     - 43.6 ps, not met
     - 40.6 ps
     - 42.5 ps, not met
   * - smaller of the even and odd sets
     -
     - 25.4 ps
     - 22.8 ps
     - 23.2 ps
     - 22.6 ps
     - 22.9 ps
   * - taps 4 and 8 merged
     -
     - 39.6 ps
     - 39.2 ps
     - 38.8 ps
     - 35.7 ps
     - 37.4 ps
   * - combiner trigger, duty buffer output, clock selector output
     -
     -
     - 40.2 ps, 41.5 ps, 41.7 ps
     - 39.8 ps, 41.7 ps, 42.2 ps
     - 37.0 ps, 38.7 ps, 39.2 ps
     - 38.6 ps, 40.4 ps, 41.0 ps
   * - first and second half of the window
     -
     -
     -
     - 42.8 ps, 43.2 ps
     - 38.5 ps, 38.8 ps
     - 40.6 ps, 42.3 ps
   * - ripple_pp_mv, 20 MHz tone on the pin
     - 20 mV
     -
     - 20.00 mV
     - 20.00 mV
     - 20.00 mV
     - 20.00 mV
   * - total peak-to-peak swing on the pin
     -
     -
     - 25.2 mV
     - 25.0 mV
     - 25.0 mV
     - 25.0 mV
   * - largest tap 0 to tap 8 error in the window
     - at most 50 ps
     -
     - 25.8 ps
     - 25.3 ps
     - 25.1 ps
     - 25.3 ps
   * - phase_error_drift_ps, control_drift_mv, integrator_drift_mv
     - 3 ps, 0.5 mV, 5 mV
     -
     -
     - 1.76 ps, 0.092 mV, 3.17 mV
     - 1.60 ps, 0.076 mV, 3.17 mV
     - 1.56 ps, 0.076 mV, 0.35 mV
   * - mean control in the window
     -
     -
     - 0.874 V
     - 0.8738 V
     - 0.8738 V
     - 0.8738 V
   * - line_supply_pct_per_pct, line alone
     - target 0.3 %/%, 0.5 %/% meets
     - -0.40 %/%
     - -0.40 %/%
     - -0.40 %/%
     -
     -
   * - CPU seconds
     -
     - 2624 s
     - 3963 s
     - 2840 s (2920 s with the line deck)
     - 923 s
     - 1789 s


Both earlier columns come from the bench as it was before it started at the lock point: preset
in band 0, the logic's outputs driven in one step at 160 ns, lock near 400 ns, 40 ripple periods
measured from 550 ns, and the line deck in the same run. The 12.5 ps column is
``signoff sim signoff/toucan.toml ripple --corner tt -j 1 --out build/ripple_tt`` with that bench
and its step bounded at 12.5 ps, and the 20 ps column the same bench at 20 ps (a copy run as
``signoff sim`` of a configuration kept out of signoff/, ``--out build/ripple_tt20``). The trigger,
duty buffer and selector figures were not printed at 20 ps. The record of those runs is
doc/attempts/supply_jitter-1.rst. The column "40 periods from 170 ns" is
``make ripple`` of the bench with its window then at 170 ns (``signoff sim benches/ripple.toml
ripplerecord --corner tt -j 1 --out build/records/ripple_tt``, run with ``--periods 40 --line``),
whose loop deck was the bench's own. The column "10 periods from 170 ns" is the same bench with
``MEASURED_PERIODS = 10``, ``signoff sim signoff/toucan.toml ripple --corner tt -j 1 --out
build/sim/ripple_d``. The column "Now" is the bench of this tree, ``signoff sim
signoff/toucan.toml ripple --corner tt -j 1 --out build/sim/ripple10b``, run with three loop
benches beside it.

The line still carries most of the jitter (37.4 of the 42.5 ps), the edge detectors and combiner
add about 1 ps, and the duty buffer, clock selector and output buffer about 3.9 ps between them.

Two circuit changes since brought the row inside its limit. With the divider's own clock buffer
the clean-clone CI runs of commits aae8862 and 71c8c91 gave 40.33 ps (taps 4 and 8 merged
35.97 ps). With the window's preset buffer made stable as well, the clean-clone CI run of commit
8769058 gave 39.18 ps, of which taps 4 and 8 merged carry 34.58 ps, the trigger 35.93, the duty
buffer 37.35 and the selector 38.34 ps. The row is met with about 2% of margin, and the stretch
row at 25 ps is not. The line alone was not run again and still gives -0.40 %/%.

The line sized for gain and supply, with its ramp finishers (doc/attempts/bandwidth_low-2.rst),
gives 19.23 ps on the spine, taps 4 and 8 merged 14.11 ps, the trigger 15.72, the duty buffer
17.26 and the selector 18.17 ps (``signoff run`` on commit 2168ea9, the same deck started at the
new tt lock point, 0.8431 V in band 0). Both rows are met, the stretch row by 5.8 ps. The line
alone was not run on this line.

Window
------

The bench measures 10 ripple periods from 320 ns. The 40-period window from 170 ns read 43.6 ps
and its first 10 periods 40.6 ps, while the duty integrator was still settling. Read from the
waveform of the clean-clone CI run of commit 09f706e (the same deck, 43.6 ps), a window of 10 ripple periods
gives 40.6 ps from 170 and 220 ns and 42.2 to 42.9 ps from every later start up to 1.67 us, with
the integrator's mean over the window within 0.05 mV of its final level from 270 ns on. The
whole 40 periods read 0.7 to 1.5 ps more than the windows of 10 within them from 270 ns on,
because the extreme periods of each set come from different ripple periods. Why the settled
ripple periods differ by that much was not looked into. The bench's own run with the
window at 320 ns gave 42.5 ps, the value that window had in the 40-period run (42.51 ps).
``make ripple`` still runs 40 periods, from 320 ns, for the record.

Development runs
----------------

Three runs of earlier states of this bench fixed the start. Each was
``signoff sim signoff/toucan.toml ripple --corner tt -j 1 --out build/sim/ripple_X`` over 10
ripple periods from 120 ns, and each stopped on its integrator check. The figures below were read
from their waveforms with the bench's own functions.

.. list-table::
   :header-rows: 1

   * - Run
     - Start
     - Integrator spread from 120 ns
     - jitter_pp_ps from 120 ns
     - CPU seconds, 625 ns
   * - A
     - release at 20 ns, control 0.874 V, integrator 0.98 V (its preset level)
     - 20.3 mV
     - 40.47 ps
     - 709 s
   * - B
     - release at 20 ns, control 0.8738 V, integrator 0.96 V
     - 20.3 mV
     - 40.60 ps
     - 935 s
   * - C
     - the bench's start, window from 120 ns
     - 6.6 mV
     - 40.63 ps
     - 803 s

Runs A and B differ by 20 mV in the integrator's path, and their spine periods, taken over each
ripple period, differ by at most 0.2 ps in mean and in peak to peak. The duty integrator sets
the spine's falling edges, and the rising edges that the row measures barely follow it. Over the
periods that fit before its end at 625 ns, run C gives the same 40.63 ps from 120, 170 and 200 ns.
