Delay line gate
===============

The line's input gate opens and closes through a latch that is transparent only while the
squared reference is low, so the first and last pulses into stage 0 are whole. The latch is open
only while both the reference and the reference delayed by four inverters are low, and the NAND
into stage 0 takes the reference delayed by two, so the latch closes before a rising edge reaches
the NAND and opens only after a falling edge has passed it.

The gate bench (benches/gate.sp, run from benches/records.toml by ``make records``) holds the line
in band 0 at one period of a 240 MHz reference that is high for 40% of its period, and opens and
closes the gate at 15 phases of the reference, among them 15 ps either side of the rising edge and
inside the high phase. It counts pulses at tap 1 shorter than the reference's high or low phase
less 10%, edges entering stage 0 that never reach tap 8, and bursts whose count at tap 8 differs
from the count at stage 0.

.. list-table::
   :header-rows: 1

   * - Corner
     - short_pulses
     - lost_pulses
     - miscounted_bursts
     - bursts
     - line delay
   * - tt
     - 0
     - 0
     - 0
     - 16
     - 4.1655 ns
   * - fast
     - 0
     - 0
     - 0
     - 16
     - 4.1656 ns

Both rows come from ``signoff sim signoff/toucan.toml gate --corner C --samples 0`` on the
schematic, when the gate bench was still in that configuration. The slow corner was not run. The
bench takes about 13 minutes of CPU a corner on a loaded machine, so it runs outside CI.
