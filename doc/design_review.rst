Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete
cases by hand. A second reading of the plan against the specification added cases R1 to R5. No
circuit was simulated by either reading. After the first transistor loop, its netlists, benches
and figures were read against the plan, and rows 16 to 23 came from that reading. Rows 24 to 34 came from a reading of the drawn line's CI run, netlists, failure notes and attempt records against the plan, with no circuit simulated for it. Row 35 came from signoff's fault check in CI and was run again in signoff's fault check after its fix. Row 36 came from a trial of a shorter start for the loop bench, its waveforms read again against the CI run's, row 37 from the pump transfer bench, row 38 from the loop runs that CI refused, row 39 from the loop runs of the line sized for gain, and row 40 from a start-up run at slow and cold. Each row below gives the failing case, its severity, the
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
     - logic bench (cases patterns, harmonic_two_periods, lock_and_loss); rows lock_time and
       lock_restart (model bench)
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
     - logic bench (cases search_below_every_band, search_above_every_band, watchdog)
   * - 6
     - A stopped reference stops the logic clock, so nothing clears the detector or holds the
       pump, and the empty line pairs edges two periods apart on return.
     - serious
     - The refloss block acts without the logic clock, and return goes through reset and preset.
     - refloss bench; logic bench (cases reference_lost_1us, reference_lost_100ns)
   * - 7
     - Standby re-entry went straight to preset before the bias had settled, so the first window
       flags were false.
     - serious
     - Re-entry goes through reset with its bias wait, flags are ignored for two clocks after
       preset and need two samples in a row.
     - row reentry_time (model bench); logic bench (cases window_filter, standby_reentry)
   * - 8
     - The lock budget was below the plan's own state table once a restart repeated a failing
       band.
     - serious
     - Eight in-window clocks, a 12-clock bias wait, and restarts in the same band or one lower.
     - row lock_time (model bench)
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
     - loop bench (row bandwidth); rows bandwidth_low (missed, pending) and bandwidth_high
       (model bench)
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
     - row bandwidth_high (model bench)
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
     - logic bench (case standby_reentry: band 2 kept from 160 MHz, 240 MHz reference) and its
       checker's rule that the detector is re-armed before every opening of the gate. The case
       was first met on transistors, when the loop bench at the slow corner in band 1 locked at
       two periods; the loop bench refuses such a lock.
   * - R2
     - A 100 ns reference stop: the loss flag clears on the first returning edge, before the
       stopped logic clock has sampled it, so the logic never resets and the spine gets an
       unlocked clock.
     - serious
     - Reference loss is latched without the logic clock and cleared only after the logic has
       entered reset; the latch holds the PFD, the pump and locked.
     - refloss bench (held, cleared); logic bench (cases reference_lost_100ns and
       reference_lost_1us) and its checker's rule that every output is forced at once by lost
   * - R3
     - Drift out of the window while locked: the logic presets the line to a short delay in the
       next band while run is still high, and the core sees 1.5 ns and 3.5 ns periods.
     - serious
     - run drops through clockselect and the duty sense returns to the monostable on leaving
       locked, and run stays low in track, check and failed.
     - logic bench checker: no preset, gate closing or band change while the spine is live or
       was live at the previous clock; clockselect bench (runt_pulses). Row mode_changes waits
       for the modes bench (pending)
   * - R4
     - A false lock at two periods with a 50% reference puts the falling edges of taps 2 and 6 on
       the sampling edge, so a check that waits for agreement on them takes microseconds and has
       no timeout, while the model randomises only taps 4 and 8.
     - serious
     - The harmonic is recognised from taps 1, 3, 5 and 7 alone, check gets a restarting
       timeout, and the model randomises every tap inside the sampling aperture.
     - logic bench (cases patterns, check_timeout, harmonic_two_periods); the model's tap
       samplers resolve every tap inside the measured aperture at random from a fixed seed
   * - R5
     - The drawn delay line is judged only in the models configuration, so a DRC error between
       two MIM plates with intact connectivity would pass every row.
     - serious
     - The drawn delay line gets a configuration of kind analog with DRC, LVS and the line and
       taps benches on the extracted netlist.
     - signoff/delayline.toml: drc (the kit's KLayout deck and Magic's full rules), lvs (Magic
       and netgen), and the line bench on the extracted netlist at tt, slow and fast, with bias
       and window schematic as its fixtures, where all three line rows are met; the layout
       fault delayline_layout_band2_plate_open, which leaves the band 2 capacitor of every stage
       unconnected, is aimed at lvs
   * - 16
     - The duty integrator has no reset value and every bench preset it with .ic. Started at
       ground at 240 MHz, the spine was still at 52.3% when run would rise 64 clocks after
       duty_enable (typical corner).
     - serious
     - The duty buffer has a preset input, driven by the logic (duty_preset) only in reset. A
       diode copy of the ramp source sets the integrator to 0.96 to 1.0 V from either rail in the
       200 ns of the shortest reset. The integrator still holds in bypass, in standby and while
       the reference is lost. The duty and loop benches start from the preset, with no .ic.
     - duty settling bench (dutysettle, benches/records.toml, make records) at tt, slow and
       fast: from either rail and from the held value of the other frequency, settled within
       361 ns at most; logic bench checker (duty_preset only with the buffer disabled)
   * - 17, 23
     - The loop bench was told its band, and no logic acted in the transistor run.
     - serious
     - The RTL runs in the transistor loop through d_cosim with Icarus, fed from the transistor
       divider, window, tap samplers and refloss, and picks the band itself. The run is about
       3.8 us long.
     - loop bench (rows lock_typical, lock_corners); cpu_s printed by the loop bench. The CPU
       budget of 15 minutes a corner is not met (doc/failures/loop-cpu-time.rst)
   * - 18
     - The standby enable also gated the line, so a line gated through reset and preset never
       emptied.
     - serious
     - The delay line has a gate input of its own, and enable parks only the PMOS starver bias.
     - logic bench (standby_reentry); loop bench start from reset
   * - 19
     - The gate opened inside the reference's high phase, so the first pulse at 240 MHz with a
       40% reference was too short to pass stage 1.
     - serious
     - The gate passes through a latch open only while the squared reference is low.
     - gate bench (benches/records.toml, make records): 15 phases of a 240 MHz, 40% reference,
       no short or lost pulse at tt and fast
   * - 20
     - Taps 0 and 8 drove the detector and tap 4 did not, so the nominal alternation was 28.6 ps
       at tt and 38.4 ps at fast.
     - serious
     - A copy of the detector input on tap 4, and the samplers clocked by their own buffer on
       stage 0. Control ripple at the reference rate is the largest remaining term.
     - loop bench (row alternation at every corner); doc/failures/loop-alternation.rst
   * - 21
     - A lost reference left the duty integrator free and the spine running, so the spine came
       back near 84% duty.
     - serious
     - The refloss flag also disables the duty buffer and forces run and sense_spine low, through
       gates that need no clock.
     - logic bench (reference_lost cases: integrator held, spine silent until run); checker rule
       on the forced outputs
   * - 22
     - A lock at three periods reads 1100 on taps 1, 3, 5 and 7, the lock pattern.
     - serious
     - Taps 2 and 6 are decoded whenever the odd taps read 1100: 0 and 1 is lock, 1 and 0 is a
       lock at three periods, which restarts one band lower.
     - logic bench (harmonic_three_periods, closed around the model)
   * - 24
     - Three missed rows come from one block whose devices serve matching, speed and supply at once:
       four attempts at tap_mismatch by device area failed, the drawn line's ten samples gave 2.1 to
       60.0 ps, bandwidth_low needs less fixed delay and supply_jitter a smaller input-path
       sensitivity.
     - serious
     - A period equalizer calibrates the doubled periods while locked, and the line is then sized
       for speed and supply alone. The line is sized so (doc/attempts/bandwidth_low-2.rst); the
       equalizer is not built yet.
     - rows tap_mismatch, alternation, bandwidth_low, supply_jitter (tap_mismatch, bandwidth_low and
       supply_jitter pending)
   * - 25
     - Check left only on a tap pattern, so at fast locked rose for one logic clock while control
       was still falling out of band 0's window (loop run with the logic, schematic line).
     - minor
     - Check leaves to track on a window flag seen twice, as locked does.
     - logic bench: directed case check_window_exit, and search_above_every_band around the
       model, where control runs out of band 0's window during check at 400 MHz and locked must
       never rise (the earlier logic raised it for one clock there)
   * - 26
     - Bypass never reached the spine, and the duty buffer's first pulses leaked to it at re-entry
       and after a lost reference, because the logic stopped a clock that the selector still held
       (doc/modes.rst).
     - serious
     - duty_enable falls two logic clocks after run falls or select_reference rises, the selector
       gets a reset (select_reset_b), and sense_spine rises two logic clocks after run. The
       model's selector takes the transistor rule (doc/failures/clockselect-stopped-clock-handover.rst).
     - row mode_changes in the modes bench at tt, slow and fast (0 runts, no stuck spine, no held
       edges); logic bench cases times_one_bypass_and_back, restart_in_bypass, standby_reentry,
       reference_lost_1us and mode_changes, with the checker's rules on duty_enable,
       sense_spine and select_reset_b and the held-edge monitor
   * - 27
     - Only the starved share s of the delay moves with control, so the bandwidth is s·α/(2π·R·C);
       the first line's s of 0.30 at 240 MHz predicts the 1.03 MHz measured by the model bench.
     - serious
     - Band 0 has no capacitor of its own and the restoring gate is at L = 0.15, which cuts the
       fixed delay, and the window's high trip at 0.48 V over the replica keeps s at 0.51 or more
       at every lock point it allows at tt, slow and fast. R stays at 16 kOhm with C near 5.4 pF,
       for 3.67 to 4.80, 3.16 to 3.93 and 5.09 to 6.69 MHz at tt, slow and fast (model bench,
       extracted line, doc/attempts/bandwidth_low-2.rst).
     - rows bandwidth_low, bandwidth_high, the band rows at slow_cold in signoff/delayline.toml
   * - 28
     - The first CPU table gave the loop 12 CPU-minutes a corner against the 23 that its measured
       speed and 1.3 us make, and the faults alone broke the 200 total.
     - serious
     - The CPU table is priced from measured speeds with a 240 CPU-minute ceiling and a 200 target;
       the loop holds lock straight from preset, then takes the period and phase steps; faults are
       priced by the bench their row reruns; CI never runs more simulations than cores. Each bench's
       share of CI in doc/cpu.rst.
     - CPU minutes and wall time printed by .ci/run, with each bench's share (row ci_cpu_budget of
       signoff/pending while over 240)
   * - 29
     - 6 ps of residual alternation is 1.6 mV of offset at 160 MHz and 1.71 V, and an OTA matched
       like the duty buffer's (9 mV at 3 sigma) leaves 33 ps.
     - serious
     - The equalizer's OTA is chopped from a bit of the logic clock. Not built yet.
     - row tap_mismatch (pending)
   * - 30
     - In bypass at 160 MHz with a 60% reference, a lost reference leaves the reference grant set,
       and a selector reset issued about 1 ns into a high phase leaves a 1 ns runt.
     - serious
     - The selector's reset follows the reference-loss flag while the reference is absent and is
       held until the logic leaves reset; on any other entry into reset run falls first and the
       selector's reset follows two logic clocks later.
     - logic bench case bypass_reference_lost (160 MHz, 60% reference stopped 1 ns into a high
       phase for 1 us); row mode_changes, whose modes bench loses the reference in bypass
   * - 31
     - Presetting the equalizer in times one and releasing it on entry to times two would put 80 to
       100 ps of untrimmed alternation on a live spine.
     - serious
     - The trim is preset only on the chip reset, held outside locked in times two and never preset
       while run is high. Not built yet.
     - row mode_changes, logic bench, taps bench (pending with tap_mismatch)
   * - 32
     - A trim of ±75 ps covers only 2.2 sigma of a 25 ps line once the systematic alternation and
       the tap 0 load imbalance are counted.
     - minor
     - Range of the systematic part plus 5 sigma of the line as built, and dummy trim and sampler
       inputs on tap 0. Not built yet.
     - equalizer bench, row tap_mismatch (pending)
   * - 33
     - Sensing tap 2 at the tap-4 trigger leaves only 0.15 of a period for the trim at its long end,
       the detector and the combiner.
     - minor
     - The sense flop takes tap 3. Not built yet.
     - equalizer bench at 240 MHz with 40% and 60% reference (pending with tap_mismatch)
   * - 34
     - A preset on the clock that drops run would move the last spine periods by the settled trim
       while the selector still passes the DLL clock.
     - minor
     - The trim is only held on leaving locked. Not built yet.
     - modes bench (pending with tap_mismatch)
   * - 35
     - The duty fault check ended in an error, not a catch: one mismatch sample under the swapped OTA
       inputs starts near the faulty loop's balance point and was still inside 48 to 52% and moving
       when its measured cycles began, and the post script refuses an unsettled run.
     - minor
     - The duty deck runs once more, with 170 ns more settling, a run inside 47 to 53% whose duty
       moves away from 50% by more than 0.08 points (doc/failures/duty-fault-unsettled-sample.rst). At fast the duty loop
       swings by about 0.2 points for hundreds of ns, so the settle check there passes by where the
       window falls; not fixed.
     - fault duty_ota_inputs_swapped in signoff's fault check, duty bench
   * - 36
     - The loop bench's bandwidth and both model comparisons at fast move with the phase of a
       period-2 dither in the locked loop (control alternating by 0.3 to 0.7 mV, the phase error by
       about ±5 to 7 ps): a shorter start with the same circuit moved the bandwidth from 7.50 to 5.23 MHz and
       the period-step agreement from 16.5 to 26.1%, and a step guard with other time points
       inside the held cycles alone moved them to 6.59 MHz and 21.6%. Both model rows are met at
       fast only in the bench as it stands, of four runs that differ in their time points.
     - serious
     - The dither had two causes. The divider's first toggle loaded ref_clock differently in its
       two states, which moved every other reference edge into the line, so the divider now has
       a clock buffer of its own. The pump's two amplifiers ring at 9 to 13 ns once kicked; a
       compensation with at least 71 degrees of margin raised the pump's mismatch offset to
       38.1 ps and was taken out (doc/failures/pump-amplifier-ringing.rst). The bandwidth is read from 50 cycles of the decay with
       an alternating term of its own, and both model rows compare the responses less their
       alternating terms (doc/failures/loop-period-two-dither.rst,
       doc/failures/loop-step-response-dither.rst).
     - loop bench at every corner (bandwidth_mhz, model_error_pct, model_period_error_pct); cuts
       of the tt loop deck and a fast loop deck with a second step guard, recorded in
       doc/failures/loop-period-two-dither.rst; pump transfer bench (make pump-transfer)
   * - 37
     - The window's preset-level buffer oscillates at 1.2 V peak to peak once kicked while the
       preset switch is open, and through bias_n puts up to ±0.9 fC a cycle into control.
     - serious
     - A 10/0.15 um pull-up, a 15 uA standing sink and 0.1 pF in series with 6.9 kOhm of
       res_high_po in the Miller path: stable with the preset switch open or closed at tt, slow,
       fast and ss at 1.71 V and -40 C, at least 49 degrees of phase margin, and 4 pF preset
       within 34 ns at tt, slow and fast (doc/failures/window-preset-buffer-oscillation.rst).
     - cell decks of that note; window bench at tt, slow and fast; pump transfer bench (make
       pump-transfer, spread between repeated cycles 3.07, 0.42 and 9.04 fC, at tt and fast
       still set by the pump's own amplifiers)
   * - 38
     - The loop bench's step guard let steps of 12.6 to 14.7 ps into the held cycles, against the
       12.5 ps the bench allows there, so CI refused the loop run at tt and then at every corner,
       and no loop row had a figure. Its setting had been moved the wrong way: the truncation
       error holds the step near 0.78 radians of the guard's sines, so a smaller setting gives
       slower sines and longer steps.
     - serious
     - Three sines 60 degrees apart in place of two in quadrature, which narrows the spread of the
       largest step over the median from 1.15 to 1.21 down to about 1.12, at 1.0 radian a
       12.5 ps step (doc/failures/loop-step-guard.rst).
     - loop bench at every corner (held_step_ps; the bench refuses a run past 12.5 ps); cuts of
       the tt loop deck recorded in doc/failures/loop-step-guard.rst
   * - 39
     - The line sized for gain followed the reference period by 0.70 ps per ps at slow in band 1,
       with control from a source, because its rising ramps ended short of vdd and the next edge
       started from wherever they had reached. After a 1% period step the loop's error fell from
       -47.7 to -5.6 ps in one cycle, so the step fits refused the responses and the loop bench
       gave no figure at tt and slow.
     - serious
     - A ramp finisher on either side of each stage takes the ramp to the rail once the restoring
       gate has switched, which leaves 0.8 to 8.9 ps for the same step
       (doc/failures/delayline-period-memory.rst).
     - loop bench at every corner (bandwidth_mhz and the model rows fit the step responses);
       scratch runs of the line alone recorded in the failure note
   * - 40
     - At slow and cold the first preset after a supply ramp stopped 160 mV low and the
       search failed.
     - serious
     - Low-threshold preset switch with 0.78 kOhm, 100 uA buffer sink, 0.5 pF preset tap
       (doc/failures/window-preset-slow-cold.rst).
     - row preset_error; make startup
