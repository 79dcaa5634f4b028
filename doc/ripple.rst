Supply-induced jitter
=====================

The ripple bench (benches/ripple.py) runs the whole transistor loop at typical with 20 mV peak to
peak of ripple at 20 MHz on the IP's supply pin. It starts the way the loop bench does with the
band given: the deck holds preset in band 0 and drives the logic's outputs in one step at 160 ns,
through inverter pairs sized like sky130_fd_sc_hd buffers, and the loop locks near 400 ns. The
reference comes from a 50 ohm source with 100 ps edges at the nominal levels.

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

The spine's rising edges from 550 ns to 2.55 us (40 ripple periods, 800 edges) are split into
even and odd periods, so the doubler's alternation stays out, and each set is taken peak to peak
about its own mean. The larger of the two is jitter_pp_ps. Over the same window every tap 8 edge
must lie within 50 ps of its tap 0 edge and tap 4 near half a period, and a lost or added spine
edge fails the run. The same split is made at points along the clock path to show where the
jitter enters: taps 4 and 8 merged (the doubled clock as the line gives it), the combiner's
trigger, the duty buffer's output and the clock selector's output. The time step is bounded at
20 ps, as in the loop bench.

A second deck holds the line alone in band 0 at the loop's mean control over the window, with
its edge detector and tap loads, fed from a 50 ohm source, and puts the same 20 mV at 20 MHz
directly on its supply. The tone of the tap 0 to tap 8 delay over five ripple periods, divided by
the supply's tone, both relative to their means, gives line_supply_pct_per_pct. It is negative
when the delay shortens as the supply rises.

Results
-------

Run ``signoff sim signoff/toucan.toml ripple --corner tt -j 1 --out build/ripple_tt``, the delay
line extracted and every other block from its schematic, with the step then bounded at 12.5 ps
(200 steps a doubled-clock period). The bench now bounds it at 20 ps, whose run is given below
the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
   * - jitter_pp_ps, spine, larger of even and odd
     - at most 40 ps (stretch 25 ps)
     - 42.6 ps, not met
   * - even_pp_ps, odd_pp_ps
     -
     - 42.6 ps, 22.8 ps
   * - taps 4 and 8 merged
     -
     - 39.2 ps
   * - combiner trigger, duty buffer output, clock selector output
     -
     - 40.2 ps, 41.5 ps, 41.7 ps
   * - ripple_pp_mv, 20 MHz tone on the pin
     - 20 mV
     - 20.00 mV
   * - total peak-to-peak swing on the pin
     -
     - 25.2 mV
   * - largest tap 0 to tap 8 error in the window
     - at most 50 ps
     - 25.8 ps
   * - line_supply_pct_per_pct, line alone at 0.874 V of control
     - target 0.3 %/%, 0.5 %/% meets
     - -0.40 %/%
   * - cpu_s, loop deck and line deck
     -
     - 3963 s

The figure for taps 4 and 8 was added to the bench after this run, and was computed by the
bench's own code from the run's waveform. The taps carry 39.2 of the 42.6 ps, so the line is the
dominant path. The edge detectors and
combiner add about 1 ps, and the duty buffer, clock selector and output buffer about 2.4 ps
between them. The line's measured sensitivity of -0.40 %/% meets the 0.5 %/% that the budget
allows but not its 0.3 %/% target. The row stays pending (doc/attempts/supply_jitter-1.rst).

The run took 66 CPU minutes, of which 64 went to the loop deck, against the 10 minutes that the
architecture's CPU budget gives this bench. The same bench with its step bounded at 20 ps (a copy
run as ``signoff sim`` of a configuration kept out of signoff/, ``--out build/ripple_tt20``) took
2624 CPU seconds and gave 41.3 ps on the spine (even 41.3 ps, odd 25.4 ps), 39.6 ps on the taps
and -0.40 %/% for the line alone. The row is missed at either step. The bench bounds its step at
20 ps, the loop bench's own. It still takes 44 CPU minutes, and signoff run starts a bench only
after those of the rows listed before its row, so in CI it would begin some 45 minutes in and end
near CI's two-hour limit. It therefore runs outside CI (``make ripple``, from benches/records.toml),
and the row stays in signoff/pending with its figure. Only tt was run, because the row is judged at tt alone, and no
mismatch sample was run.
