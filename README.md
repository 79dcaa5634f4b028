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
          │              (self-biased, 2.5 pF MIM)                     edgedetect  edgedetect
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

## Blocks

| Block | File | Function |
|---|---|---|
| bias | spice/bias.spice | beta multiplier on res_high_po with a start-up branch |
| clockin | spice/clockin.spice | squares the reference |
| delayline | spice/delayline.spice | input gate through a latch open while the reference is low, untapped stage 0, eight current-starved stages with two switched MIM capacitors each (three bands), identical tap buffers and a sampler clock buffer |
| pfd | spice/pfd.spice | reset-dominant flops comparing tap 0 with tap 8, enable flop clocked by tap 0, clear |
| pump | spice/pump.spice | cascoded self-biased pump, dummy-node buffer, hold and preset switches, 2.5 pF MIM |
| window | spice/window.spice | two comparators on control at 0.25 and 0.7 V of overdrive over a starver replica, about 13 mV of hysteresis, and the buffered preset level |
| edgedetect | spice/edgedetect.spice | rising-edge one-shot, 250 ps |
| combiner | spice/combiner.spice | merges the tap-4 and tap-8 pulses, tap 4 gated by double_retimed |
| dutybuffer | spice/dutybuffer.spice | monostable, OTA integrator with hold and a preset used in reset, RC averaging, VDD/2 divider |
| clockselect | spice/clockselect.spice | glitch-free choice of the DLL clock, the reference or a low output, each grant moving only on its own clock's falling edges, with a reset that clears both grants |
| outbuf | spice/outbuf.spice | tapered inverter chain for the 1 pF spine |
| tapsample | spice/tapsample.spice | eight sense-amplifier flops sampling taps 1 to 8 on sample_clock |
| divider | spice/divider.spice | TSPC divide-by-four with keepers and reset, the logic's clock |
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

## Results

The delay line is drawn (layout/delayline.py, `make layout`) and every bench of both
configurations simulates its extracted netlist (Magic, capacitance only); every other block is
simulated from its schematic (hand-written netlists with junction areas and estimated wire
loads). Each figure below names its run and whether it comes from the extracted line, the
schematic or the model. Runs are `signoff sim signoff/toucan.toml BENCH --corner CORNER` on this
tree unless the table says otherwise, the same decks and scripts that `signoff run` judges in CI.
signoff run runs only the benches that a row uses, so the benches of window, tapsample, divider,
refloss and clockselect, which have no row, run through `signoff sim` alone. Rows that are not met
or not built yet are listed in signoff/pending with their reasons and figures.

### Drawn delay line

One stage slice drawn once and repeated ten times, with the input gate, band inverters, pbias
replica and its 20 by 20 um decoupling capacitor in a front section (doc/plots/delayline_layout.png).
signoff/delayline.toml (kind analog) judges DRC in the kit's KLayout deck and in Magic's full
rules and LVS through Magic and netgen, and runs the line bench on the extracted netlist. That
bench takes its usable control window from the window cell and runs it from the bias cell; neither
is drawn, so both enter that configuration as schematic fixtures through its spice.include, and
signoff notes the deck's devices that lie in no layout. The extracted
line carries 16.1 fF of wiring on each ramp, 6.6 fF on each square and 6.2 fF on each edge node,
1121 fF in all. The first drawing was too slow in band 0 at slow (5.65 ns against 4.1667 ns), so
each inverter's PMOS now sits over its NMOS, the restoring inverter has L = 0.5 and the plain
inverter is 1.5/0.15 and 3/0.15 (doc/failures/delayline-layout-band-short.rst).

| Figure | Limit | tt | slow | fast | slow and cold |
|---|---|---|---|---|---|
| band 0 shortest delay in the usable window | at most 4.1667 ns | 2.94 ns | 3.91 ns | 2.19 ns | 3.77 ns |
| band 2 longest delay in the usable window | at least 6.25 ns | 15.05 ns | 26.58 ns | 9.04 ns | 19.40 ns |
| smallest overlap of adjacent bands | at least 10% | 27.0% | 26.8% | 27.6% | 22.1% |

(`signoff run signoff/delayline.toml` in the clean-clone CI run of commit ea7e4b8, extracted line,
bias and window schematic. An earlier run of the same configuration, before the line bench's
control sweep was widened for slow and cold, was given here as 15.03 ns and 26.53 ns for band 2 at
tt and slow and 27.3% of overlap at fast; which change moved them was not traced.) Tap spacing against k/8 of the period, schematic and extracted side
by side, with the band ends, line gain and bandwidth, is written by `make tap-spacing` into
doc/tap_spacing.rst (the extracted line's taps run at slow and its line run at fast gave no
figure there, as that file says); at tt the extracted line's
odd taps come 25 to 31 ps early and its even taps within 13 ps (taps bench, band 1), where the
schematic gave 53 to 61 ps and 10 ps before the line was redrawn.

### Closed loop

Closed transistor loop at a 200 MHz reference with the control logic acting in it through
d_cosim (loop bench, `make loop-logic` at commit 1e7ba02, extracted line, other blocks
schematic). The run starts from reset, the logic picks the band, goes through check on the
transistor tap samplers to locked and raises run 64 clocks later, then a 0.5 ns phase step and a
1% period step follow (doc/loop_logic.rst, which also gives the schematic line's runs).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| held cycles before the first step | at least 100 | 514 | 502 | 525 |
| static phase error, tap 0 to tap 8 | at most 30 ps | 3.2 ps | 6.0 ps | 10.6 ps |
| period alternation of the doubled clock | at most 50 ps | 17.6 ps | 18.5 ps | 21.1 ps |
| duty cycle on the 1 pF spine | 48 to 52% | 50.29% | 50.33% | 50.30% |
| bandwidth from the 1% period step | 2 to 8 MHz | 5.34 MHz | 3.07 MHz | 5.27 MHz |
| supply power, 400 MHz into 1 pF | at most 7 mW | 4.58 mW | 4.28 mW | 4.95 mW |
| band chosen by the logic, restarts | | 0, 0 | 0, 0 | 0, 0 |
| CPU time | | 5427 s | 4426 s | 6125 s |

Those runs take 74 to 102 CPU minutes a corner, so CI runs the same bench with the band given
and the logic's outputs driven by the bench, `--band tt=0,slow=0,fast=2`, from a control preset
near lock (`--control`): the gate opens at 80 ns, 80 cycles settle the duty loop, the 100 held
cycles follow with the largest step held to 12.5 ps, then the 1% period step and, 60 cycles later,
the phase step (doc/cpu/loop.rst). Transistor figures from `signoff sim signoff/toucan.toml loop
--corner C -j 1` on the extracted line, on the tree with the clock selector's reset and before the
model's attempt 3 on the agreement rows. The agreement figures come from
`benches/dev/agreement.py RUN --fit measure` with the model of attempt 3, against the same
transistor runs (doc/attempts/model_agreement-3.rst); the bench's own figures before that model
are given after them. The clean-clone CI run of commit d8e29c6 repeated every transistor figure of
the table to the printed digit and gave the agreement figures in parentheses, from the bench's own
fit.

| Figure | Limit | tt (band 0) | slow (band 0) | fast (band 2) |
|---|---|---|---|---|
| held cycles before the first step | at least 100 | 171 | 170 | 171 |
| static phase error | at most 30 ps | 2.98 ps | 6.78 ps | 2.63 ps |
| period alternation, 12.5 ps step | at most 50 ps | 17.5 ps | 18.6 ps | 15.7 ps |
| duty cycle on the spine | 48 to 52% | 50.29% | 50.32% | 50.29% |
| bandwidth from the period step | 2 to 8 MHz | 4.24 MHz | 3.21 MHz | 5.13 MHz |
| supply power | at most 7 mW (tt) | 4.58 mW | 4.27 mW | 5.56 mW |
| model against transistors, phase step | at most 20% | 19.44% (CI 19.46%) | 12.34% (CI 12.44%) | 30.24%, not met (CI 31.97%) |
| model against transistors, period step | at most 20% | 18.91% (CI 18.89%) | 11.18% (CI 11.25%) | 18.72% (CI 18.65%) |
| the same, model before attempt 3 | | 38.43%, 16.77% | 62.46%, 16.38% | 28.22%, 19.06% |
| CPU time | | 2220 s | 2767 s | 2425 s |

The tt and slow transistor figures are those of the runs before the selector's reset to the
printed digits. At fast the bandwidth was 7.50 MHz and the agreement 18.8% and 16.5% before it:
the fast step responses move with the phase of the locked loop's period-2 dither against the
steps, and this is the fifth fast reading of one loop (doc/failures/loop-step-response-dither.rst).
The model of attempt 3 follows the line's slower edge after a longer low phase, reads the running
line's capacitance averaged over where its period starts, and measures the dynamics in the band
the bench runs (doc/model.rst).

Supply-induced jitter (ripple bench, in CI, extracted line, 20 mV peak to peak at 20 MHz on the
supply pin behind a package and 1 nF of die decoupling, band 0 started at the tt lock point, 10
ripple periods from 320 ns at a 12.5 ps largest step): 42.5 ps peak to peak on the spine against
40 ps, not met, of which taps 4 and 8 merged give 37.4 ps, in 1789 CPU seconds (`signoff sim
signoff/toucan.toml ripple --corner tt`); the clean-clone CI run of commit d8e29c6, with the clock
selector's reset, gave 42.7 ps, of which the taps give 37.5 ps. The bench before it measured 40 ripple periods from
170 ns, 43.6 ps in 2840 CPU seconds (`make ripple`), and a window of 10 periods from 320 ns read
42.51 ps in that run's waveform; the first 10 periods from 170 ns, while the duty integrator
still settled, read 40.6 ps (doc/ripple.rst, Window). The line alone gives -0.40 %/% against its
0.25 %/% target. The earlier bench gave 42.6 ps at 12.5 ps and 41.3 ps at 20 ps from a replay
start, in 3963 and 2624 CPU seconds (doc/cpu/ripple.rst).

Block benches (schematic, on the line before it was drawn; CI of this tree gives them on the
extracted line).

| Bench | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| duty | spine duty at 160, 200, 240 MHz | 48 to 52% | 50.46, 50.56, 50.66% | 50.55, 50.65, 50.79% | 50.41, 50.50, 50.58% |
| pump | static phase offset, nominal | at most 30 ps | 6.0 ps | 9.5 ps | 3.6 ps |
| window | thresholds over the replica, rising | 0.25 and 0.7 V | 0.264, 0.701 V | 0.250, 0.681 V | 0.280, 0.732 V |
| window | hysteresis, low and high | about 10 mV | 13.6, 12.6 mV | 14.4, 12.6 mV | 13.4, 12.8 mV |
| window | preset level over the replica, margin inside the high trip | | 0.599 V, 89 mV | 0.582 V, 86 mV | 0.626 V, 93 mV |
| tapsample | aperture (setup plus hold window) | under 30 ps | 4.8 ps | 5.6 ps | 1.7 ps |
| divider | division at 120 to 300 MHz | 4 | 4 | 4 | 4 |
| refloss | trip after the last reference edge | about 30 ns | 31.2 ns | 45.0 ns | 22.3 ns |
| clockselect | runt pulses through every change of run and select_reference | 0 | 0 | 0 | 0 |

Under mismatch at tt, 10 fixed-seed samples each (schematic line before it was drawn,
`signoff sim ... --samples 10`):

| Bench | Figure | Limit | Samples |
|---|---|---|---|
| taps | alternation from tap mismatch | at most 20 ps | 0.6 to 37.3 ps, samples 5 and 7 over, not met; on the extracted line in the CI run of commit ea7e4b8 (7.5 ps step) 1.5 to 59.1 ps, samples 1, 3, 4 and 9 over, not met, against 2.1 to 60.0 ps in the CI run before the taps bench's step change |
| pump | static phase offset | at most 30 ps | 2.3 to 13.8 ps, met; on the extracted line in the CI run of commit ea7e4b8 (100 cycles) 1.2 to 21.3 ps, met, against 1.4 to 20.8 ps in an earlier CI run (150 cycles, 20 ps step) |
| duty | spine duty at 200 MHz | 48 to 52% | 2 samples run here gave 50.57 and 50.68%; on the extracted line in the CI run of commit ea7e4b8 50.45 to 50.84%, met |

The window's 3-sigma offset is 6.6 mV (30 fixed-seed samples at tt, a configuration kept out of
signoff/), and the line bench pulls the trip points in by it and by the hysteresis.

Model fitted at each corner to the extracted line and the other blocks' schematics (model
bench, clean-clone CI run of commit d8e29c6, with the running line's capacitance averaged over
its period as in model_agreement, attempt 3). The restart in lock_ns is forced as the model notes
say (doc/model.rst): a harmonic at two periods where a band the search reaches holds one, and a
stuck first opening of the gate where none does.

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| lock from reset at 200 MHz with one forced restart | at most 2 us | 1088 ns | 1088 ns | 1088 ns |
| restarts in that run | at least 1 | 1 | 1 | 1 |
| lock from reset at 160 and 240 MHz, no forced restart | at most 2 us | 859, 574 ns | 859, 574 ns | 1209, 574 ns |
| lock after standby re-entry at 200 MHz | at most 2 us | 600 ns | 600 ns | 600 ns |
| lowest bandwidth over 160 to 240 MHz in every band the search can pick | at least 2 MHz | 1.03 MHz, not met | 1.57 MHz, not met | 4.04 MHz |
| highest bandwidth over the same | at most 8 MHz | 5.13 MHz | 3.90 MHz | 7.39 MHz |

The lowest bandwidths come at 240 MHz with the lock point near the top of the window, where the
line's delay is mostly its fixed part and changes little with control (doc/attempts/bandwidth_low-1.rst).

Logic bench (RTL around the model at its nominal parameters): 33 cases, 0 failures, 0 unknown
outputs after reset, synthesis clean.

Logic through the stock OpenROAD flow (flow bench, `signoff sim signoff/toucan.toml flow`):
routed with 0 violations, setup and hold slack 9.30 and 0.45 ns at slow and 11.58 and 0.05 ns at
fast with a 5% derate (doc/flow.rst). LVS of the routed logic is not claimed, because the flow's
own `make lvs` fails as installed.

Random jitter, an estimate (noise bench, `signoff sim signoff/toucan.toml noise --corner C -j 1
--out build/noise_C`, extracted line, other blocks schematic). Device noise from `.noise` at
the bias point of each conducting device is folded onto the edges through impulse sensitivities
from charge kicks in one transient of the running line, doubler, duty buffer and spine, and
shaped by the loop at the bandwidth that the same run gives (doc/noise.rst). It is the rms of
the spine's edge time from 10 kHz to 100 MHz, on the worse of its rising and falling edges.

| Figure (estimate) | Limit | tt (band 0) | slow (band 0) | fast (band 2) |
|---|---|---|---|---|
| random jitter, worse spine edge, 10 kHz to 100 MHz | at most 10 ps rms | 2.62 ps | 2.37 ps | 1.63 ps |
| the same, earlier bench (lock search, 20 ps step) | | 2.65 ps | 2.34 ps | 1.71 ps |
| CPU time, this bench and the earlier one | | 325, 537 s | 283, 588 s | 346, 927 s |

The bench now takes each corner's lock level as an argument, simulates the warm-up once and
bounds the step in the kick runs at 12.5 ps; doc/noise.rst gives the edges, bandwidths and
variance shares of these runs.

The bandwidths used are below the loop bench's, because the pump's turn-on charge is left out,
and a lower bandwidth passes more of the line's noise. The duty buffer's ramp noise is taken
without the duty loop's correction, and the fast nodes of the gate, tap buffers, edge detectors
and combiner are not counted (doc/noise.rst lists what is left out).

Mode changes on the clock path (modes bench, `signoff sim signoff/toucan.toml modes --corner C`,
extracted line and schematic blocks, the logic's outputs replayed from the RTL around the model in
Icarus, doc/modes.rst): runt pulses 0 at tt, slow and fast, met, no stuck spine and no spine edge
while run is low, through times two, times one, bypass with the reference lost and returned,
standby, re-entry, times two and the reference lost and returned in times two. The shortest phase
is 1173.4, 1187.9 and 1172.0 ps against the 1125 ps limit. Before the clock handover was mended,
the bench gave 0, 1 and 42 runts, bypass never reached the spine, and the duty buffer's first
pulses reached it while run was low (doc/failures/clockselect-stopped-clock-handover.rst). The
bench took 499, 416 and 834 CPU seconds at tt, slow and fast beside up to five other simulations;
the loss in bypass added 15% to its time points (doc/cpu/modes.rst).

Runs outside CI, recorded: the line-alone ripple deck (`make ripple`); the duty settling bench (`make records`, figures in
doc/failures/dutybuffer-rail-settling.rst), which settles from either rail and from the other
frequency's held value within 361 ns at every corner; the gate bench (doc/gate.rst); and the
crossings (`make crossings`, doc/crossings.rst).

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

CI's CPU budget is 240 minutes. The clean-clone CI run of commit d8e29c6 (`.ci/run` with an
empty HOME and ../shared beside it, 2026-12-24, 8 cores) ended in SIGNOFF OPEN for toucan, with
its three faults caught, and SIGNOFF PASS for delayline, in 3857 s of wall time and 375.9 CPU
minutes, the user and system time of CI's own processes. Each run folder's share was sampled by
toucan.cpushare, which also sampled one loop bench run of 48.1 CPU minutes outside CI that shared
the machine for the first part of the run, so about nine simulations shared the eight cores
there; that run is not in the 375.9. The line of the budget is the CPU table's line a run times
the runs:

| Run folder | Runs | CPU minutes | Share of CI | Line of the budget |
|---|---|---|---|---|
| toucan spec loop | 3 | 154.9 | 41.2% | 66 |
| toucan spec pump | 10 | 37.3 | 9.9% | 10 |
| toucan spec modes | 3 | 32.4 | 8.6% | 18 |
| toucan spec ripple | 1 | 26.6 | 7.1% | 15 |
| toucan spec noise | 3 | 25.0 | 6.7% | 15 |
| toucan spec duty | 19 | 17.5 | 4.7% | 11.4 |
| toucan spec taps | 10 | 16.3 | 4.3% | 15 |
| fault pump_loop_capacitor_slip (run spec model) | 3 | 14.9 | 4.0% | |
| toucan spec model | 3 | 13.9 | 3.7% | 18 |
| fault duty_ota_inputs_swapped (run spec duty) | 10 | 13.0 | 3.5% | |
| delayline spec line | 4 | 9.4 | 2.5% | 16 |
| outside signoff | | 9.0 | 2.4% | |
| toucan spec flow | 1 | 3.2 | 0.9% | |
| logic, and its fault | 2 | 0.2 | 0.1% | |

The run is over the 240, and the row ci_cpu_budget of signoff/pending says where. The decks that
did not change (pump, duty, taps, noise) took 5 to 31% more CPU time than in the CI run of commit
22b9d67 (287 CPU minutes), with the extra simulation beside them and the machine's own speed, which moved as much between earlier runs
(doc/cpu/load.rst). Two benches grew in work: the modes bench's sequence takes 15% more time
points for the reference lost in bypass (doc/modes.rst), and every block fit runs one more deck
for the model's line history, about a sixth more fit time (doc/cpu/model.rst), which the model
bench, its fault and the loop bench carry. The loop's 100 held cycles at a 12.5 ps step take about
15 CPU minutes a corner alone, and every change before its steps moves the fast step responses
through the loop's period-2 dither (doc/failures/loop-step-response-dither.rst). The longest
single runs are the three loop corners, about 45 to 50 minutes of wall time each here.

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
