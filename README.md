# toucan-dll

toucan-dll is the core clock IP of a many-core accelerator on SKY130. An eight-tap delay-locked
loop on a 160 to 240 MHz reference places its taps 45 degrees apart. Rising-edge detectors on taps
4 and 8 merge their one-shot pulses into a train at twice the reference, and a closed-loop
duty-cycle control buffer turns that train into a 50% clock of 320 to 480 MHz on a 1 pF clock
spine. The circuits are hand-written SPICE on the SKY130 PDK, the control logic is synthesisable
SystemVerilog, and a real-number SystemVerilog model of every block closes the loop around the
logic. The delay line is drawn and extracted. The reference manual is doc/datasheet.rst. The
logic goes through the kit's stock OpenROAD flow (doc/flow.rst). Random jitter is estimated by
the noise bench (doc/noise.rst), supply-induced jitter is measured on the whole transistor loop by
the ripple bench (doc/ripple.rst), and the mode-change bench runs the clock path on transistors
(doc/modes.rst).

```
 ref ─► clockin ─► gate ─► stage 0 ─► stages 1..8 (bands 0..2) ─► tap buffers ─► tap0 .. tap8
          │                              ▲ control                    │tap0 │tap4   │tap8
          │                  pump ◄──────┴─── pfd ◄── tap0, tap8 ◄────┘     ▼       ▼
          │              (self-biased, 4.1 pF MIM)                     edgedetect  edgedetect
          │              preset, hold ◄─ window ◄─ control                 └─ combiner ─┘
          │                                     tapsample ◄─ tap1..tap8        │ trigger
          ├─► divider ─► logic clock (ref/4)                              dutybuffer ◄─ sense
          ├─► refloss ─► lost                                                  │            │
          └──────────── bypass ───────────────────────────────────► clockselect ─► outbuf ─► spine (1 pF)
 bias ─► every analog block              control logic (rtl/, ref/4)
```

The duty buffer is a retriggerable monostable whose pulse width an OTA integrator adjusts until
the averaged output sits at VDD/2. Once the clock is handed to the spine the duty loop senses the
spine itself, so the output buffer's own distortion is corrected too. The pump current is the
starving overdrive of a replica NMOS across 16 kOhm of res_high_po, which makes the loop bandwidth
depend on that resistor and the loop capacitor rather than on the lock point.

## Results

The table holds every row of the specification, with the limits of signoff/toucan.limits.toml and
signoff/delayline.limits.toml, and every entry of signoff/pending, which gives each pending row's
reason and records. Corners are tt (1.8 V, 27 C), slow (ss, 1.71 V, 125 C, high resistors and
capacitors) and fast (ff, 1.89 V, -40 C, low resistors and capacitors). A dash marks a corner at
which the row is not held or has no figure. "CI" followed by a commit is the clean-clone CI run of
that commit (`.ci/run`, which runs `signoff run` on each configuration), and "sim" is `signoff sim
signoff/toucan.toml BENCH --corner C` on this tree. "Schematic, extracted line" means that the
delay line is its extracted layout (Magic, capacitance only) and every other block its schematic.
Mismatch rows give the range of 10 fixed-seed samples at tt.

| Row | Limit | tt | slow | fast | Status | Run | Source |
|---|---|---|---|---|---|---|---|
| lock_typical | at least 100 held cycles | 172 | - | - | met | CI fce5311, loop | schematic, extracted line |
| lock_corners | at least 100 held cycles | 172 | 172 | 173 | met | CI fce5311, loop | schematic, extracted line |
| phase_error | at most 30 ps | 4.92 ps | 4.57 ps | 12.35 ps | met | CI fce5311, loop | schematic, extracted line |
| bandwidth | 2 to 8 MHz | 9.00 MHz | 3.75 MHz | - | pending, missed at tt, not measured at fast | CI fce5311, loop | schematic, extracted line |
| duty_loop | 48 to 52% | 50.29% | 50.32% | 50.29% | met | CI fce5311, loop | schematic, extracted line |
| alternation | at most 50 ps | 11.9 ps | 15.7 ps | 29.3 ps | met | CI fce5311, loop | schematic, extracted line |
| power | at most 7 mW | 5.01 mW | - | - | met | CI fce5311, loop | schematic, extracted line |
| model_agreement | at most 20% | 51.81% | 29.15% | 39.63% | pending, missed at every corner | CI fce5311, loop | model against schematic, extracted line |
| model_agreement_period | at most 20% | 36.65% | 25.87% | - | pending, missed at tt and slow, not measured at fast | CI fce5311, loop | model against schematic, extracted line |
| supply_jitter | at most 40 ps peak to peak | 19.70 ps | - | - | met | CI fce5311, ripple | schematic, extracted line |
| supply_jitter_stretch | at most 25 ps peak to peak | 19.70 ps | - | - | stretch, met | CI fce5311, ripple | schematic, extracted line |
| mode_changes | 0 runt pulses | 0 | 0 | 0 | met | CI fce5311, modes | schematic, extracted line, logic outputs replayed |
| bandwidth_low | at least 2 MHz | 3.67 MHz | 3.16 MHz | 5.09 MHz | met | CI fce5311, model | model |
| bandwidth_high | at most 8 MHz | 4.79 MHz | 3.93 MHz | 6.69 MHz | met | CI fce5311, model | model |
| lock_time | at most 2 us | 1088 ns | 1088 ns | 1388 ns | met | CI fce5311, model | model |
| lock_restart | at least 1 restart | 1 | 1 | 1 | met | CI fce5311, model | model |
| reentry_time | at most 2 us | 600 ns | 600 ns | 600 ns | met | CI fce5311, model | model |
| lock_range | at most 2 us | 859 ns | 859 ns | 1184 ns | met | CI fce5311, model | model |
| random_jitter | at most 10 ps rms | 3.35 ps | 3.26 ps | 2.89 ps | met | CI fce5311, noise | estimate, schematic, extracted line |
| route_violations | 0 | 0 | - | - | met | CI fce5311, flow | routed logic |
| setup_slack_slow | at least 0 ns | 9.30 ns | - | - | met | CI fce5311, flow | routed logic |
| hold_slack_slow | at least 0 ns | 0.45 ns | - | - | met | CI fce5311, flow | routed logic |
| setup_slack_fast | at least 0 ns | 11.58 ns | - | - | met | CI fce5311, flow | routed logic |
| hold_slack_fast | at least 0 ns | 0.05 ns | - | - | met | CI fce5311, flow | routed logic |
| pump_offset | at most 30 ps | 1.44 to 28.40 ps | - | - | met | CI fce5311, pump | schematic, extracted line |
| tap_mismatch | at most 20 ps | 0.46 to 67.72 ps | - | - | pending | CI fce5311, taps | schematic, extracted line |
| duty | 48 to 52% at 160, 200, 240 MHz | 50.47, 50.59, 50.69% | 50.53, 50.65, 50.78% | 50.43, 50.48, 50.61% | met | CI fce5311, duty | schematic, extracted line |
| duty_mismatch | 48 to 52% at 200 MHz | 50.25 to 50.77% | - | - | met | CI fce5311, duty | schematic, extracted line |
| preset_error | at most 5 mV | 0.95 mV | 0.33 mV | 0.56 mV | met | CI fce5311, window | schematic |
| logic_bench | 0 failures | 0 | - | - | met | CI fce5311, logic | RTL around the model |
| logic_cases | at least 8 cases | 33 | - | - | met | CI fce5311, logic | RTL around the model |
| logic_reset | 0 unknown outputs | 0 | - | - | met | CI fce5311, logic | RTL in Icarus |
| band_cover_short | at most 4.1667 ns | 2.56 ns | 3.84 ns | 1.70 ns | met | CI fce5311, line | extracted layout |
| band_cover_long | at least 6.25 ns | 14.61 ns | 27.44 ns | 8.31 ns | met | CI fce5311, line | extracted layout |
| band_overlap | at least 10% | 24.6% | 23.5% | 27.2% | met | CI fce5311, line | extracted layout |
| equalizer | cell, bench and rows | - | - | - | pending, not built | - | - |
| loop_logic_in_ci | 22 CPU minutes a corner (CPU table) | 5427 s | 4426 s | 6125 s | pending | make loop-logic at commit 1e7ba02 | schematic, extracted line |
| modes_cpu_time | 6 CPU minutes a corner (CPU table) | 710 s | 720 s | 781 s | pending | CI d89ca79, modes | schematic, extracted line |
| ci_cpu_budget | 240 CPU minutes for CI | - | - | - | pending, 375.2 CPU minutes | CI d89ca79 | - |
| crossing_window_fast_passives_high | window bench at ff, 1.89 V, -40 C, high passives | - | - | - | pending, a flag edge before the sweep | make crossings | schematic |
| crossing_taps_slow_cold | taps bench at ss, 1.71 V, -40 C | - | - | - | pending, no figure | make crossings | schematic, extracted line |
| crossing_duty_slow_passives_low | duty bench at ss, 1.71 V, 125 C, low passives | - | - | - | pending, no figure at 160 MHz | make crossings | schematic, extracted line |
| crossing_line | line bench at the crossings | - | - | - | pending, not in the crossings configuration | make crossings | - |

The three band rows are also held at slow and cold (ss, 1.71 V, -40 C, high passives), where CI
665b6ed gave 3.45 ns, 19.81 ns and 22.5%. Row preset_error, control less the preset level at the
end of the four-clock preset at 240 MHz, gave 1.97 mV at slow and cold and at most 1.09 mV at
the other crossings of benches/crossings.toml (sim window, schematic), and `make startup` locks
the loop with the logic acting from a supply ramp at slow and cold and 240 MHz in 558.5 ns from
the release of reset, with no failed search (doc/loop_logic.rst). The line bench takes its control window from the window
cell and runs from the bias cell, and both enter the drawn line's configuration as schematic
fixtures. In CI fce5311 the drawn line gave zero DRC errors in the kit's KLayout deck and in
Magic's full rules and an LVS match, and its configuration ended in SIGNOFF PASS. The toucan
configuration had every failed row on the pending list and two of its three planted faults
caught; CI d89ca79 repeated every spec figure, caught all three and ended SIGNOFF OPEN. Under
the pump capacitor fault the model fit refused the preset, whose level wanders by
5.7 mV with 41 fF on control, since its settling check then asked for half of the 1% it reads;
with the check at 1%, a faulted copy gives 17.16, 16.71 and 21.85 MHz at tt, slow and fast
(`signoff sim signoff/toucan.toml model` on the copy). The stretch row is printed and gates
nothing.

The logic and flow rows are judged once and are given under tt. The flow times its own corners,
the kit's Liberty at ss, 1.60 V, 100 C and at ff, 1.95 V, -40 C, with a 5% derate (doc/flow.rst).
LVS of the routed logic is not claimed, because the flow's own `make lvs` fails as installed. The
logic bench runs the RTL around the model at its nominal parameters, and its synthesis is clean.
The loop_logic_in_ci figures are CPU seconds of the loop bench with the logic acting in it, and
the modes_cpu_time figures those of the modes bench.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | spice/bias.spice | beta multiplier on res_high_po with a start-up branch |
| clockin | spice/clockin.spice | squares the reference |
| delayline | spice/delayline.spice | input gate through a latch open while the reference is low, untapped stage 0, eight current-starved stages with ramp finishers and two switched MIM capacitors each (three bands), identical tap buffers and a sampler clock buffer |
| pfd | spice/pfd.spice | reset-dominant flops comparing tap 0 with tap 8, enable flop clocked by tap 0, clear |
| pump | spice/pump.spice | cascoded self-biased pump, dummy-node buffer, hold switches, a preset switch with a low-threshold PMOS behind 0.78 kOhm, 4.1 pF MIM |
| window | spice/window.spice | two comparators on control at 0.25 and 0.48 V of overdrive over a starver replica, about 13 mV of hysteresis, and the preset level at 0.43 V through a buffer with a 100 uA standing sink |
| edgedetect | spice/edgedetect.spice | rising-edge one-shot, 250 ps |
| combiner | spice/combiner.spice | merges the tap-4 and tap-8 pulses, tap 4 gated by double_retimed |
| dutybuffer | spice/dutybuffer.spice | monostable, OTA integrator with hold and a preset used in reset, RC averaging, VDD/2 divider |
| clockselect | spice/clockselect.spice | glitch-free choice of the DLL clock, the reference or a low output, each grant moving only on its own clock's falling edges, with a reset that clears both grants |
| outbuf | spice/outbuf.spice | tapered inverter chain for the 1 pF spine |
| tapsample | spice/tapsample.spice | eight sense-amplifier flops sampling taps 1 to 8 on sample_clock |
| divider | spice/divider.spice | TSPC divide-by-four with its own clock buffer, keepers and reset, the logic's clock |
| refloss | spice/refloss.spice | two RC timers emptied by the reference's high and low phases, and a latch cleared by the logic |
| toucan | spice/toucan.spice | connects the blocks; its ports are the logic's outputs and inputs; included by benches, never a cell |

## Input requirements

| Input | Requirement |
|---|---|
| ref | 160 to 240 MHz, high for 40 to 60% of the period, edges of about 100 ps from 50 ohm. The odd taps are inverted copies, so their rising edges come from the reference's falling edge, and the lock check needs the duty range. |
| reset_b | asserted low at power-up; released while the reference runs |
| supply | 1.8 V within 5%, -40 to 125 C |
| register port | four-phase request and acknowledge, address and data held by the host from request until acknowledge |

## Control logic

The logic (rtl/, top rtl/toucan_logic.sv) runs at a quarter of the reference from the transistor
divider. Every asynchronous input (window flags, tap samples, the reference-loss flag, the host
request) passes a two-flop synchroniser. A lost reference stops the logic clock, so the refloss
flag also acts through the output gates without it: it clears the PFD, holds the pump, disables
the duty buffer, resets the clock selector and forces run, sense_spine and locked low at once. rtl/README.md gives the port
list, the pattern table and the behaviour where the state table below is silent.

| State | Action | Leaves when |
|---|---|---|
| reset | bias on, pump and PFD held, line gated, duty buffer disabled two clocks after run falls and then its integrator preset, spine low, clock selector reset two clocks after run falls | 12 clocks (held in standby and while the synchronised loss flag is high): preset |
| preset | line gated, control preset to the window's preset level, band set, PFD enable flop re-armed | 4 clocks: track |
| track | gate open, pump and PFD released, window flags ignored for 2 clocks | below twice in a row: next band (failed in band 2 or under override). above twice: previous band (failed in band 0 or under override). 8 clocks in the window: check. 64 clocks: restart |
| check | taps 1, 3, 5, 7 (and 2, 6 on the lock pattern) from four agreeing samples, the first two samples skipped | a window flag twice in a row: track. lock: locked. two or three periods: preset one band lower. stuck or any other pattern: preset in the same band. 32 clocks: restart. Fourth restart: failed |
| locked | lock reported, duty buffer enabled, run raised after 64 clocks and sense_spine two clocks later | pattern wrong in two of the last four samples, or a window flag twice: track |
| failed | search failed reported, pump held | restart written or a mode change |

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | mode | 1:0, 00 standby, 01 bypass, 10 times one, 11 times two | 11 |
| 1 | band | 2 override, 1:0 band the search starts in | 000 |
| 2 | status, read only | 0 locked, 1 search failed, 2 reference lost, 4:3 band in use, 7:5 restarts, saturating | |
| 3 | command | 0 restart, self-clearing | |

The mode resets to times two, so the clock comes up with no register write. A change between times
one and times two while locked drops run first and runs the 64 settling clocks again, so the
spine stops for about 1.3 us at 200 MHz. The logic synthesises with yosys (read_slang) onto
sky130_fd_sc_hd with no latch: 411 cells, 120 of them flops, 4757 um² (logic bench run).

## Benches

The delay line is drawn (layout/delayline.py, `make layout`) and every bench of both
configurations simulates its extracted netlist. Every other block is simulated from its
schematic, a hand-written netlist with junction areas and estimated wire loads. `signoff run`
runs only the benches that a row uses, so the benches of tapsample, divider, refloss and
clockselect, which have no row, run through `signoff sim` alone.

### Drawn delay line

One stage slice, 21.72 um wide, is drawn once and repeated ten times, with the input gate, band
inverters, pbias replica and its 30 by 30 um decoupling capacitor in a front section
(doc/plots/delayline_layout.png). The capacitor reaches 9.14 um below the rows under the front
only, so the line is 262.3 by 31.7 um and 8326 um² in all. Each inverter's PMOS sits over its NMOS,
and the ramp finishers, a series pair on either side, sit between the band 2 equalizer and the
restoring inverter. signoff/delayline.toml (kind analog) judges DRC in the kit's KLayout deck and
in Magic's full rules and LVS through Magic and netgen (263 devices), runs the line bench on the
extracted netlist, and notes the deck's devices that lie in no layout.

The stages are sized for speed and supply rejection, since the period equalizer is to take the
tap mismatch. The NMOS starver is 12/1.2 and the PMOS starver 24/1.5, the switches 5 and 10 um,
the restoring inverter 3/6 at L = 0.15 and the plain inverter 4/8. Band 0 has no capacitor of its
own, band 1 switches in a 3 by 3 um MIM and band 2 a 4 by 4 um MIM beside it. The PMOS bias
replica is a whole starver pair. With charge sharing into the wider switches, the rising ramps
ended short of vdd and the line followed its own period (0.70 ps per ps at slow in band 1), which
the ramp finishers remove (doc/failures/delayline-period-memory.rst).

Tap spacing against k/8 of the period, schematic and extracted side by side, with the band ends,
line gain and bandwidth, is written by `make tap-spacing` into doc/tap_spacing.rst. The extracted
line's taps run at slow and its line run at fast gave no figure there, as that file says. At tt
the extracted line's odd taps come 25 to 31 ps early and its even taps within 13 ps (taps bench,
band 1).

### Closed loop

CI runs the whole transistor loop at a 200 MHz reference with the band given, `--band
tt=0,slow=0,fast=1`, and the logic's outputs driven by the bench, from a control preset near lock
(`--control`). The gate opens at 80 ns, 80 cycles settle the duty loop, the 100 held cycles follow
with the largest step held to 12.5 ps by a guard of three sines (doc/failures/loop-step-guard.rst),
then the 1% period step and, 60 cycles later, the 0.5 ns phase step. The model is fitted to the
blocks at the corner beside the deck and runs the same steps. The bandwidth is fitted over the 50
cycles after the period step with an alternating term of its own, and both model rows compare the
responses less their own alternating terms (doc/failures/loop-step-response-dither.rst). The
period-2 dither that used to move the fast step responses came from the divider's clock load
(doc/failures/loop-period-two-dither.rst). The model of model_agreement, attempt 3, follows the
line's slower edge after a longer low phase, reads the running line's capacitance averaged over
where its period starts, and measures the dynamics in the band the bench runs (doc/model.rst).

With the control logic acting in the loop through d_cosim (`make loop-logic` at commit 1e7ba02,
extracted line, other blocks schematic), the run starts from reset, the logic picks band 0 at
every corner, goes through check on the transistor tap samplers to locked and raises run 64 clocks
later. It held 514, 502 and 525 cycles before the first step at tt, slow and fast
(doc/loop_logic.rst gives every figure of those runs).

### Supply ripple

The ripple bench runs the whole loop at tt with 20 mV peak to peak at 20 MHz on the supply pin
behind a package and 1 nF of die decoupling, band 0 started at the tt lock point, and reads 10
ripple periods from 320 ns at a 12.5 ps largest step. With the line sized for gain and supply,
taps 4 and 8 merged give 14.65 ps of the 19.70 ps on the spine (CI fce5311), against 34.58 of
39.18 ps on the first drawn line (CI 8769058), so the stretch row at 25 ps is met too. The line-alone deck
(`make ripple`) was not run on this line; the first drawn line gave -0.40 %/% there against the
0.25 %/% target (doc/ripple.rst).

### Model

The model is fitted at each corner to the extracted line and the other blocks' schematics, with the
running line's capacitance averaged over its period. The restart in lock_ns is forced as the model
notes say (doc/model.rst): a harmonic at two periods where a band the search reaches holds one, and
a stuck first opening of the gate where none does. The bandwidth goes as the starved share s of the
line's delay at the lock point, and the window's high trip keeps s at 0.51 or more at every lock
point it allows, so the model's bandwidths lie between 3.16 and 6.69 MHz over the reference range
and the corners (doc/attempts/bandwidth_low-2.rst). The transistor loop at tt reads 9.00 MHz,
because the pump's charge comes in bursts there, and at fast the period step's response falls
into the held cycles' scatter within five cycles, so no decay is read there
(doc/failures/loop-pump-charge-bursts.rst).

### Random jitter estimate

The noise bench (`signoff sim signoff/toucan.toml noise --corner C -j 1`) takes device noise from
`.noise` at the bias point of each conducting device, folds it onto the edges through impulse
sensitivities from charge kicks in one transient of the running line, doubler, duty buffer and
spine, and shapes it by the loop at the bandwidth that the same run gives. The figure is the rms
of the spine's edge time from 10 kHz to 100 MHz, on the worse of its rising and falling edges. It
is an estimate. The bandwidths used are below the loop bench's, because the pump's turn-on charge
is left out, and a lower bandwidth passes more of the line's noise. The duty buffer's ramp noise is
taken without the duty loop's correction, and the fast nodes of the gate, tap buffers, edge
detectors and combiner are not counted (doc/noise.rst gives the edges, bandwidths, variance shares
and what is left out).

### Mode changes

The modes bench runs the clock path on the extracted line and the schematic blocks, with the
logic's outputs replayed from the RTL around the model in Icarus, through times two, times one,
bypass with the reference lost and returned, standby, re-entry, times two and the reference lost
and returned in times two. It finds no stuck spine and no spine edge while run is low, and the
shortest phase is 1173.4, 1187.9 and 1172.0 ps at tt, slow and fast against the 1125 ps limit
(sim modes, doc/modes.rst).

### Block benches

These benches hold no row but the window's preset_error. Their figures come from `signoff sim`
on the schematic; the window's are from this tree, the others from before the delay line was
drawn.

| Bench | Figure | Target | tt | slow | fast |
|---|---|---|---|---|---|
| window | thresholds over the replica, rising | 0.25 and 0.48 V | 0.264, 0.484 V | 0.250, 0.467 V | 0.280, 0.508 V |
| window | hysteresis, low and high | about 10 mV | 13.7, 13.1 mV | 14.5, 13.3 mV | 13.4, 13.2 mV |
| window | preset level over the replica, margin inside the high trip | | 0.431 V, 40 mV | 0.415 V, 39 mV | 0.453 V, 42 mV |
| tapsample | aperture (setup plus hold window) | under 30 ps | 4.8 ps | 5.6 ps | 1.7 ps |
| divider | division at 120 to 300 MHz | 4 | 4 | 4 | 4 |
| refloss | trip after the last reference edge | about 30 ns | 31.2 ns | 45.0 ns | 22.3 ns |
| clockselect | runt pulses through every change of run and select_reference | 0 | 0 | 0 | 0 |

The window's 3-sigma offset is 6.6 mV (30 fixed-seed samples at tt, a configuration kept out of
signoff/), and the line bench pulls the trip points in by it and by the hysteresis. The pump
bench's nominal offsets at each corner are in the datasheet.

### Runs outside CI

Recorded runs outside CI are the line-alone ripple deck (`make ripple`), the duty settling bench
(`make records`, figures in doc/failures/dutybuffer-rail-settling.rst), which settles from either
rail and from the other frequency's held value within 361 ns at every corner, the gate bench
(doc/gate.rst), the crossings (`make crossings`, doc/crossings.rst) and the start-up from a
supply ramp (`make startup`, doc/loop_logic.rst).

### Plots

The lock transient plot below is from the schematic line before it was drawn. The tuning plot
shows the extracted line and the schematic side by side at tt (`make tuning`, isolated edges,
control set from the replica starver): the extracted line is 1.3 to 1.8 times slower, most at
band 0 and low overdrive.

![lock transient](doc/plots/lock_transient.png)
![tuning curves](doc/plots/tuning_tt.png)
![delay line layout](doc/plots/delayline_layout.png)
![model lock from reset](doc/plots/model_lock.png)
![phase noise by source, estimate](doc/plots/phase_noise_tt.png)

## Use

`make` builds the Python environment, runs the closed loop at the typical corner and draws its
plots into doc/plots. `make test` runs pytest and then `signoff run` on every configuration in
signoff/. `make crossings` runs each block's shortest bench at the crossings of
benches/crossings.toml and writes doc/crossings.rst. `make records` runs the duty settling and
gate benches of benches/records.toml at every corner, and `make ripple` the ripple bench at tt with
the line alone.
`make dev-loop` runs the behavioural
development deck, and `make tuning` sweeps the line for the tuning plot. `make layout` draws the
delay line into build/layout/delayline.gds (CI builds it before signoff runs) and `make
layout-plot` draws doc/plots/delayline_layout.png from it. `make phase-noise` runs the noise bench
at tt and `make phase-noise-plot` draws doc/plots/phase_noise_tt.png from its spectra. `make tap-spacing` runs the taps, line
and model benches on the schematic and on the extracted line at every corner and writes
doc/tap_spacing.rst.

CI (`.ci/run`) builds a fresh environment, runs `make test` and prints signoff/pending, its wall
time and the CPU time of every process it ran (the children's user and system time), with each
bench's share sampled from /proc by `python -m toucan.cpushare`. `make signoff` never runs more
simulations than the machine has cores: with four or more, the analog configuration runs its line
corners one at a time beside the models configuration on the others, and with fewer the two run
one after the other. The line bench runs only in the analog configuration, at tt, slow, fast and
slow and cold. Every deck solves with KLU and 10 Gohm node shunts.

CI's CPU budget is 240 minutes. The clean-clone CI run of commit 8769058 (`.ci/run` with an
empty HOME and ../shared beside it, 8 cores) took 3239 s of wall time and 338.5 CPU minutes, so
the row ci_cpu_budget stands in signoff/pending. doc/cpu.rst gives each bench's share of that run
against its line of the CPU table, and what was tried to cut it.

The project needs these tools on PATH: ngspice 45 (with XSPICE d_cosim and ivlng.so for Icarus),
Icarus Verilog 13 (iverilog, vvp), yosys with read_slang, python3 (3.11) with venv, make, the
Python at $PYTHON_EXE with the klayout module, OpenROAD and OpenSTA (openroad, sta) with OpenROAD-flow-scripts in $FLOW_HOME, Magic and netgen (which signoff calls for DRC, LVS
and extraction), and `signoff`, the project's sign-off command. signoff runs every bench at the typical, slow and fast
corners and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is on the pending list in signoff/pending,
which CI prints. The Python packages are pinned in requirements.txt.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file, and the top level |
| rtl/ | the control logic, one module a file, and its notes |
| model/ | the real-number model of every block and its top around the logic |
| benches/ | signed-off benches (loop.py, model.py, logic.py, noise.py and the decks), benches/crossings.toml and benches/records.toml for runs outside CI, and development decks in benches/dev |
| python/toucan | waveform reader, measurements, the model fit and runner, and the plots |
| layout/ | the delay line's layout script and the plot script for it and the routed logic |
| flow/ | the stock OpenROAD flow's configuration and constraints for the logic |
| signoff/ | the configurations (toucan.toml, models; delayline.toml, the drawn line), the locked limits copied from the specification, and the pending list |
| tests/ | pytest suites; tests/cases holds the scripts of the waveform cases, which pytest writes into build/cases once a session (none is committed), and the text inputs; planted faults in tests/faults |
| doc/ | the datasheet, design review table, model notes, notes on design failures, attempt records, plots |
