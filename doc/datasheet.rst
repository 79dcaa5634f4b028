toucan-dll datasheet
====================

toucan-dll is the core clock of a many-core accelerator on SKY130. It takes a 160 to 240 MHz
reference and drives a 50% clock of 320 to 480 MHz onto a 1 pF clock spine.

Design
------

An eight-stage delay-locked loop aligns tap 8 of a current-starved delay line with the next
rising edge of tap 0, so every stage delays one eighth of the reference period. The phase
detector compares tap 0 with tap 8 through reset-dominant flops with a 150 ps reset path, and a
cascoded pump with replica biasing moves the control voltage on 4.1 pF of cap_mim_m3_1, about
5.4 pF with the starver gates. The pump current is the starving overdrive of a replica NMOS
across 16 kOhm of res_high_po, so the loop bandwidth goes as the starved share of the line's
delay over that resistor and the loop capacitance. Two switched MIM capacitors on every stage
give three delay bands, and window comparators on the control voltage tell the logic when to
change band. The window's high trip keeps at least half of the line's delay starved at every
lock point it allows, which holds the bandwidth between 3 and 7 MHz over the reference range
and the corners. Before each search the pump is held and the control is preset to the window's
preset level, near the short-delay end of the window, through a switch with a low-threshold PMOS,
so the control reaches the level within the four-clock preset at 240 MHz down to 1.71 V and
-40 C. The line's stages are sized for speed and supply rejection, and a ramp
finisher in each stage takes its ramp to the rail once it has switched, so a stage's delay does
not depend on the time since its last edge.

Rising-edge detectors on taps 4 and 8 give one pulse each per reference cycle, half a period
apart, and the combiner merges them into a train at twice the reference. That train triggers a
retriggerable monostable whose pulse width an OTA integrator sets so that the averaged output
sits at VDD/2. Once the clock is handed to the spine, the duty loop senses the spine itself, so
the output buffer's own distortion is corrected too. A tapered inverter chain drives the spine.

The control logic (SystemVerilog, sky130_fd_sc_hd) runs at a quarter of the reference from a
TSPC divider, whose own clock buffer gives the reference the same load in either state of its
first toggle, so the line sees no edge moved on every other cycle. It brings the loop up from reset, searches the bands, checks taps 1 to 8 through
transistor samplers for a harmonic or stuck lock before it reports lock, watches the lock, and
hands the clock to the spine only after the duty loop has settled. A reference-loss detector acts
on the analog blocks without the logic clock.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V within 5%
   * - ref
     - in
     - reference clock, 160 to 240 MHz
   * - reset_b
     - in
     - chip reset, active low, released while the reference runs
   * - request, write, address[1:0], write_data[7:0]
     - in
     - host register port, four-phase
   * - acknowledge, read_data[7:0]
     - out
     - host register port
   * - spine
     - out
     - core clock, 1 pF load
   * - locked
     - out
     - high while the loop is locked
   * - reference_lost
     - out
     - high from a lost reference until the logic has re-entered reset

Registers
---------

The register port is a four-phase request and acknowledge. The host holds address, write and
write_data from raising request until it sees acknowledge, then drops request, and the logic
drops acknowledge. A host on any clock can write while the reference runs.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - mode
     - 1:0, 00 standby, 01 bypass, 10 times one, 11 times two
     - 11
   * - 1
     - band
     - 2 override, 1:0 band the search starts in
     - 000
   * - 2
     - status, read only
     - 0 locked, 1 search failed, 2 reference lost, 4:3 band in use, 7:5 restarts (saturating)
     -
   * - 3
     - command
     - 0 restart, self-clearing
     -

The mode resets to times two, so the clock comes up with no register write.

Start-up and lock
-----------------

.. list-table::
   :header-rows: 1

   * - State
     - Action
     - Leaves when
   * - reset
     - bias on, pump and detector held, line gated, duty integrator preset, spine low
     - 12 logic clocks: preset
   * - preset
     - line gated until empty, control driven to the preset level inside the window, band set
     - 4 clocks: track
   * - track
     - gate open, pump and detector released
     - below twice: next band. above twice: previous band. 8 clocks inside the window: check.
       64 clocks: restart
   * - check
     - taps 1, 3, 5 and 7 (and 2 and 6 on the lock pattern) from four agreeing samples
     - lock: locked. Two or three periods: preset one band lower. Stuck: preset in the same
       band. 32 clocks: restart. Fourth restart: failed
   * - locked
     - locked raised, duty buffer enabled, run raised 64 clocks later
     - pattern wrong in two of four samples, or a window flag twice: track
   * - failed
     - search failed reported, pump held
     - restart written or mode changed

A band search that cannot succeed ends in failed with the pump held and status bit 1 set. With
the band override set, a band change is taken as failed.

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Spine
     - Line and bias
   * - times two
     - 320 to 480 MHz, 50%, from the duty buffer
     - running
   * - times one
     - 160 to 240 MHz, 50%, tap-4 pulses gated off and the timing capacitor doubled
     - running
   * - bypass
     - the squared reference
     - running
   * - standby
     - held low after its last whole high phase
     - stopped, band kept

The clock selector hands the spine from one clock to the other only while the spine is low. It
lets go of a clock on two falling edges of that clock and takes the next one on two falling edges
of its own, so the duty buffer runs on for two logic clocks after run falls or bypass is
selected. A clock that stops by itself cannot release its grant, so the selector is reset by the
reference-loss flag while the reference is absent, and by the logic in reset, two logic clocks
after run has fallen. The duty loop moves its sense from the monostable to the spine two logic
clocks after run rises, when the spine carries the clock.

A change between times one and times two while locked drops run first, changes double one logic
clock later and runs the 64 settling clocks again, so the spine is held low for about 1.3 us at
200 MHz. Bypass is taken and left with the loop running, and the spine is low for the selector's
hand-over of a few reference periods. Leaving standby goes through reset and preset in the kept
band. On a lost reference (no edge for about 30 ns), in any mode, the detector is cleared, the
pump held, the duty buffer disabled with its integrator holding, the selector reset and the spine
parked low at once. When edges return the logic goes through reset and preset in the kept band. In
bypass the reference is back on the spine from preset, while the doubled clock waits for lock and
the 64 settling clocks. A restart
written in bypass holds the spine low through reset in the same way.

Input requirements
------------------

.. list-table::
   :header-rows: 1

   * - Input
     - Requirement
   * - ref frequency
     - 160 to 240 MHz
   * - ref duty cycle
     - 40 to 60%. The odd taps are inverted copies whose rising edges come from the reference's
       falling edge, and the lock check relies on this range.
   * - ref edges
     - about 100 ps, from a 50 Ohm source
   * - supply
     - 1.8 V within 5%
   * - temperature
     - -40 to 125 C
   * - reset_b
     - low at power-up, released while the reference runs

Results
-------

Corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, 125 C, high resistors and capacitors) and fast
(ff, 1.89 V, -40 C, low resistors and capacitors). The line bench also runs at slow and cold (ss,
1.71 V, -40 C, high passives). The delay line is simulated from its extracted layout (Magic,
capacitance only). Every other block is simulated from its schematic, with junction areas and
estimated wire loads. Rows marked CI come from the clean-clone CI run of commit fce5311
(``.ci/run``, 2026-12-26), whose only failed check was the catch of the pump capacitor fault,
through ``signoff run signoff/toucan.toml`` and ``signoff run signoff/delayline.toml``, with the
bias and window cells as schematic fixtures of the line bench.
Other rows name their run. Rows not met are written as such with their best figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Run, source
   * - lock held on transistors at 200 MHz
     - at least 100 cycles
     - 172
     - 172
     - 173
     - CI loop, band given; extracted line
   * - lock with the logic acting in the loop
     - at least 100 cycles
     - 514
     - 502
     - 525
     - make loop-logic at commit 1e7ba02; extracted line
   * - band 0 shortest delay
     - at most 4.1667 ns
     - 2.56 ns
     - 3.84 ns
     - 1.70 ns
     - CI line; extracted. 3.45 ns at slow and cold
   * - band 2 longest delay
     - at least 6.25 ns
     - 14.61 ns
     - 27.44 ns
     - 8.31 ns
     - CI line; extracted. 19.81 ns at slow and cold
   * - adjacent band overlap
     - at least 10%
     - 24.6%
     - 23.5%
     - 27.2%
     - CI line; extracted. 22.5% at slow and cold
   * - static phase error
     - at most 30 ps
     - 4.92 ps
     - 4.57 ps
     - 12.35 ps
     - CI loop; extracted line
   * - pump offset, nominal
     - at most 30 ps
     - 6.0 ps
     - 9.5 ps
     - 3.6 ps
     - sim pump; schematic line before drawing
   * - pump offset, 10 mismatch samples
     - at most 30 ps
     - 1.44 to 28.40 ps
     - 
     - 
     - CI pump; extracted line
   * - loop bandwidth
     - 2 to 8 MHz
     - 9.00 MHz, not met
     - 3.75 MHz
     - not measured
     - CI loop; extracted line. Read from a fit over the 50 cycles after the
       period step; at tt the pump's charge comes in bursts, and at fast the response falls into
       the held cycles' scatter within five cycles (doc/failures/loop-pump-charge-bursts.rst)
   * - lowest bandwidth, 160 to 240 MHz
     - at least 2 MHz
     - 3.67 MHz
     - 3.16 MHz
     - 5.09 MHz
     - CI model; model fitted to the extracted line
   * - highest bandwidth, 160 to 240 MHz
     - at most 8 MHz
     - 4.79 MHz
     - 3.93 MHz
     - 6.69 MHz
     - as the row above
   * - duty cycle at 160, 200, 240 MHz
     - 48 to 52%
     - 50.47, 50.59, 50.69%
     - 50.53, 50.65, 50.78%
     - 50.43, 50.48, 50.61%
     - CI duty; extracted line
   * - duty cycle, 10 mismatch samples at 200 MHz
     - 48 to 52%
     - 50.25 to 50.77%
     - 
     - 
     - CI duty; extracted line
   * - duty cycle in the loop
     - 48 to 52%
     - 50.29%
     - 50.32%
     - 50.29%
     - CI loop; extracted line
   * - period alternation
     - at most 50 ps
     - 11.9 ps
     - 15.7 ps
     - 29.3 ps
     - CI loop, 12.5 ps largest step over the held cycles; extracted line
   * - tap-mismatch alternation, 10 samples
     - at most 20 ps
     - 0.46 to 67.72 ps, not met
     - 
     - 
     - CI taps; extracted line. Samples 1, 2, 4, 7 and 8 give 67.7, 24.5, 50.7,
       28.2 and 20.0 ps
   * - supply-induced jitter, 20 mV at 20 MHz on the supply pin
     - at most 40 ps (stretch 25 ps)
     - 19.70 ps
     - 
     - 
     - CI ripple, 10 ripple periods from 320 ns at 12.5 ps; extracted line, tt
       only
   * - random jitter, 10 kHz to 100 MHz, estimate
     - at most 10 ps rms
     - 3.35 ps
     - 3.26 ps
     - 2.89 ps
     - CI noise; estimate from .noise and charge kicks, extracted line
   * - power, 400 MHz into 1 pF
     - at most 7 mW at tt
     - 5.01 mW
     - 4.67 mW
     - 5.68 mW
     - CI loop; extracted line
   * - runt pulses through every mode change
     - 0
     - 0
     - 0
     - 0
     - CI modes; extracted line, schematic blocks, logic outputs replayed
       (doc/modes.rst)
   * - lock from a supply ramp with the logic acting, 240 MHz
     - at most 2 us
     -
     -
     -
     - make startup; extracted line. 558.5 ns at slow and cold, no failed search
       (doc/loop_logic.rst)
   * - control less the preset level at the end of the four-clock preset, 240 MHz
     - at most 5 mV
     - 0.95 mV
     - 0.33 mV
     - 0.56 mV
     - CI window; schematic. 1.97 mV at slow and cold (sim window)
   * - lock from reset with one false-lock restart
     - at most 2 us
     - 1088 ns
     - 1088 ns
     - 1388 ns
     - CI model; model
   * - lock from reset at 160 and 240 MHz
     - at most 2 us
     - 859, 574 ns
     - 859, 575 ns
     - 1184, 574 ns
     - CI model; model
   * - lock after standby re-entry
     - at most 2 us
     - 600 ns
     - 600 ns
     - 600 ns
     - CI model; model
   * - model against transistors, phase step
     - at most 20%
     - 51.81%, not met
     - 29.15%, not met
     - 39.63%, not met
     - CI loop; extracted line and model (doc/attempts/model_agreement-3.rst)
   * - model against transistors, period step
     - at most 20%
     - 36.65%, not met
     - 25.87%, not met
     - not measured
     - as the row above
   * - logic bench failures, cases
     - 0, at least 8
     - 0 of 33
     -
     -
     - CI logic; RTL around the model
   * - unknown outputs after reset
     - 0
     - 0
     -
     -
     - CI logic; Icarus
   * - logic routing violations
     - 0
     - 0
     -
     -
     - CI flow; routed logic
   * - logic setup and hold slack, 5% derate
     - at least 0 ns
     -
     - 9.30, 0.45 ns
     - 11.58, 0.05 ns
     - signoff sim flow; routed logic, kit Liberty at ss 1.60 V 100 C and ff 1.95 V -40 C

The drawn line's DRC gives zero errors in the kit's KLayout deck and in Magic's full rules, and
its LVS matches (signoff/delayline.toml). The duty integrator settles from either rail and from
the held value of the other frequency within 361 ns at every corner (make records, schematic).

Plots
-----

.. image:: plots/tuning_tt.png

Tuning at tt, tap 0 to tap 8 delay against the control overdrive for each band, extracted line
and schematic (``make tuning``).

.. image:: plots/lock_transient.png

Lock transient at tt (loop bench, schematic line before it was drawn).

.. image:: plots/model_lock.png

Lock from reset in the model at tt (control, band and state against time).

.. image:: plots/delayline_layout.png

The delay line's front section and stages 0 and 1 (``make layout-plot``).

.. image:: plots/logic_routed.png

The control logic after the stock OpenROAD flow (``make flow-plot``).

.. image:: plots/phase_noise_tt.png

Phase noise at 400 MHz by source after the loop's shaping, an estimate at tt from the noise
bench (``make phase-noise-plot``).
