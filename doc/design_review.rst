Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. A second reading of the plan against the specification added cases R1 to R5. No
circuit was simulated by either reading. Each row below gives the failing case, its severity, the
fix taken into the design and the bench, row or part that covers it. A part that is not built yet
is named, and stays on the pending list (signoff/pending) until it exists.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A reference phase step moves both detector inputs one cycle later, so only a small tail
       after the step cycle carries the loop's dynamics, and a model with no loop at all could
       pass a 20% agreement test on the whole response.
     - serious
     - Agreement is judged on the tail after the step cycle, normalised to the transistors' first
       tail value, and on a 1% period step. The bandwidth is taken from the period-step decay.
     - loop bench (bandwidth_mhz); rows model_agreement and model_agreement_period with the model
       (pending)
   * - 2
     - With the duty loop sensing the spine through the output multiplexer, the integrator rails
       in bypass and standby, and re-entry or a switch of double mid-pulse gives runt phases.
     - serious
     - The OTA senses the monostable's own output until sense_spine is raised, the integrator
       holds while the duty buffer is disabled, and double is retimed between pulses for both the
       combiner gate and the timing capacitor.
     - duty bench; row mode_changes with the modes bench and the logic (pending)
   * - 3
     - At lock, tap 8 (and tap 4 with a 50% reference) sit on the sampling edge, so their samples
       are random and a lock test that decodes them fails in lock.
     - serious
     - Taps 4 and 8 are sampled but never decoded. The odd taps decide lock, harmonic and stuck.
     - logic bench, rows lock_time and lock_restart with the model (pending)
   * - 4
     - Stage 1 driven by the square edge of the standby gate, and a detector comparing a square
       reference with ramped tap 8, put systematic error into alternation and phase error.
     - serious
     - An untapped stage 0 follows the gate, every tap has the same buffer, and the detector
       compares buffered tap 0 with buffered tap 8.
     - rows alternation, tap_mismatch, phase_error (loop and taps benches)
   * - 5
     - Track could leave only downwards in band 0, so an over-long delay in band 1 or 2 railed
       control and hung the logic.
     - serious
     - Two "above" flags step to the previous band, two "below" flags to the next, with a
       64-clock watchdog.
     - logic bench (pending)
   * - 6
     - A stopped reference stops the logic clock, so nothing clears the detector or holds the
       pump, and the empty line pairs edges two periods apart on return.
     - serious
     - The refloss block acts without the logic clock, and return goes through reset and preset.
     - refloss block and logic bench (pending)
   * - 7
     - Standby re-entry went straight to preset before the bias had settled, so the first window
       flags were false.
     - serious
     - Re-entry goes through reset with its bias wait, flags are ignored for two clocks after
       preset and need two samples in a row.
     - row reentry_time with the model, logic bench (pending)
   * - 8
     - The lock budget was below the plan's own state table once a restart repeated a failing
       band.
     - serious
     - Eight in-window clocks, a 12-clock bias wait, and restarts in the same band or one lower.
     - row lock_time with the model (pending)
   * - 9
     - Small starving transistors gave a tap-mismatch alternation sigma of 7.5 to 13 ps.
     - serious
     - PMOS starvers near 50 um2 and NMOS starvers near 20 um2 of gate.
     - taps bench, row tap_mismatch
   * - 10
     - A fixed pump current makes the bandwidth follow the overdrive at lock, which left the
       slow corner below 2 MHz.
     - serious
     - The pump current is the starving overdrive across 16 kOhm of res_high_po, so the bandwidth
       goes as alpha/(2 pi R C).
     - loop bench (row bandwidth); rows bandwidth_low and bandwidth_high with the model (pending)
   * - 11
     - Priced bench by bench, CI needed about twice its 30-minute aim.
     - serious
     - Every bench has a CPU budget; duty runs start from the duty buffer's own preset and faults
       aim at short benches.
     - elapsed time printed by .ci/run; CPU time printed by the loop bench (cpu_s)
   * - 12
     - Band ends measured at the comparator thresholds left a corner locking a few millivolts from
       a trip point.
     - minor
     - The band rows are measured inside the thresholds by the hysteresis and a 3-sigma offset.
     - line bench, rows band_cover_short, band_cover_long, band_overlap
   * - 13
     - The largest per-cycle gain is at 160 MHz, not 240 MHz.
     - minor
     - Stated as 0.31 at 160 MHz, which is still stable.
     - row bandwidth_high with the model (pending)
   * - 14
     - Large inverters put 0.19 pF on each line node, 1 mW into the line, and most of the supply
       jitter budget into the line alone.
     - minor
     - Power target 5.5 mW with the line at 1.2 mW, line supply sensitivity target 0.3 %/%.
     - loop bench (row power); row supply_jitter with the ripple bench (pending)
   * - 15
     - A VDD/2 divider of small res_high_po arms adds 0.3% of duty error.
     - minor
     - Divider arms of 40 um2 or more.
     - duty bench, row duty_mismatch
   * - R1
     - Re-entry in a kept band with a preset delay over one period (band 2 kept from 160 MHz, the
       reference raised to 240 MHz in standby): the line is still running when the detector is
       released, so the first tap-8 edge comes from the previous tap-0 edge, the detector reads the
       line as fast and drives it towards two periods, and the search reports failed.
     - serious
     - The line stays gated through every preset until it is empty, and the PFD enable flop is
       armed before the gate opens.
     - logic bench re-entry case (pending: logic not built). The case was met on transistors
       at start-up: the loop bench at the slow corner in band 1 locked at two periods. The loop
       bench refuses such a lock.
   * - R2
     - A 100 ns reference stop: the loss flag clears on the first returning edge, before the
       stopped logic clock has sampled it, so the logic never resets and the spine gets an
       unlocked clock.
     - serious
     - Reference loss is latched without the logic clock and cleared only after the logic has
       entered reset; the latch holds the PFD, the pump and locked.
     - refloss block and logic bench stop-and-return case (pending: not built)
   * - R3
     - Drift out of the window while locked: the logic presets the line to a short delay in the
       next band while run is still high, and the core sees 1.5 ns and 3.5 ns periods.
     - serious
     - run drops through clockselect and the duty sense returns to the monostable on leaving
       locked, and run stays low in track, check and failed.
     - logic bench assertion on every exit from locked (pending: logic and clockselect not built)
   * - R4
     - A false lock at two periods with a 50% reference puts the falling edges of taps 2 and 6 on
       the sampling edge, so a check that waits for agreement on them takes microseconds and has
       no timeout, while the model randomises only taps 4 and 8.
     - serious
     - The harmonic is recognised from taps 1, 3, 5 and 7 alone, check gets a restarting
       timeout, and the model randomises every tap inside the sampling aperture.
     - logic bench, rows lock_time and lock_restart with the model (pending)
   * - R5
     - The drawn delay line is judged only in the models configuration, so a DRC error between
       two MIM plates with intact connectivity would pass every row.
     - serious
     - The drawn delay line gets a configuration of kind analog with DRC, LVS and the line and
       taps benches on the extracted netlist.
     - delay line layout (pending: not drawn yet)
