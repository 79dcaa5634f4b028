# toucan-dll

toucan-dll is the core clock IP of a many-core accelerator on SKY130. An eight-tap delay-locked
loop on a 160 to 240 MHz reference places its taps 45 degrees apart. Rising-edge detectors on taps
4 and 8 merge their one-shot pulses into a train at twice the reference, and a closed-loop
duty-cycle control buffer turns that train into a 50% clock of 320 to 480 MHz on a 1 pF clock
spine. The circuits are hand-written SPICE on the SKY130 PDK. The control logic, the real-number
model and the datasheet are later parts of the project and are listed in `signoff/pending`.

```
 ref ─► clockin ─► gate ─► stage 0 ─► stages 1..8 (bands 0..2) ─► tap buffers ─► tap0 .. tap8
                                         ▲ control                    │tap0 │tap4   │tap8
                             pump ◄──────┴─── pfd ◄── tap0, tap8 ◄────┘     ▼       ▼
                         (self-biased, 2.5 pF MIM)                     edgedetect  edgedetect
                                                                           └─ combiner ─┘
                                                                               │ trigger
                                                                          dutybuffer ◄─ sense
                                                                               │            │
                                                                           outbuf ─► spine (1 pF)
 bias ─► pump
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
| delayline | spice/delayline.spice | standby gate, untapped stage 0, eight current-starved stages with two switched MIM capacitors each (three bands), identical tap buffers |
| pfd | spice/pfd.spice | reset-dominant flops comparing tap 0 with tap 8, enable flop clocked by tap 0, clear |
| pump | spice/pump.spice | cascoded self-biased pump, dummy-node buffer, hold and preset switches, 2.5 pF MIM |
| edgedetect | spice/edgedetect.spice | rising-edge one-shot, 250 ps |
| combiner | spice/combiner.spice | merges the tap-4 and tap-8 pulses, tap 4 gated by double_retimed |
| dutybuffer | spice/dutybuffer.spice | monostable, OTA integrator with hold, RC averaging, VDD/2 divider |
| outbuf | spice/outbuf.spice | tapered inverter chain for the 1 pF spine |
| toucan | spice/toucan.spice | connects the blocks; included by benches, never a cell |

## Results

Every figure below is from the schematic: the hand-written netlists with junction areas and
estimated wire loads, no layout. Each comes from `signoff sim signoff/toucan.toml BENCH --corner
CORNER` on this tree, the same decks and scripts that `signoff run` judges in CI, and a whole
`signoff run` of the tree in a clean clone gave the same figures (verdict SIGNOFF OPEN, 12.7
minutes on 8 cores). Rows that are not met or not built yet are listed in signoff/pending with
their reasons.

Closed transistor loop at a 200 MHz reference (loop bench). The band is the one that holds one
period inside the control window at that corner, given to the bench until the band search exists.

| Figure | Limit | tt (band 1) | slow (band 0) | fast (band 2) |
|---|---|---|---|---|
| held cycles before the first step | at least 100 | 140 | 124 | 156 |
| static phase error, tap 0 to tap 8 | at most 30 ps | 5.3 ps | 6.3 ps | 4.2 ps |
| period alternation of the doubled clock | at most 50 ps | 28.6 ps | 26.6 ps | 38.4 ps |
| duty cycle on the 1 pF spine | 48 to 52% | 50.57% | 50.68% | 50.50% |
| bandwidth from the 1% period step | 2 to 8 MHz | 3.40 MHz | 3.14 MHz | 7.05 MHz |
| supply power, 400 MHz into 1 pF | at most 7 mW (tt) | 4.30 mW | 3.63 mW | 4.76 mW |
| CPU time of the run | | 219 s | 209 s | 246 s |

Block benches.

| Bench | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| line | band 0 shortest delay in the window | at most 4.1667 ns | 2.92 ns | 3.93 ns | 2.17 ns |
| line | band 2 longest delay in the window | at least 6.25 ns | 13.05 ns | 20.37 ns | 8.90 ns |
| line | smallest overlap of adjacent bands | at least 10% | 21.9% | 20.4% | 25.3% |
| duty | spine duty at 160, 200, 240 MHz | 48 to 52% | 50.47, 50.57, 50.68% | 50.54, 50.67, 50.79% | 50.41, 50.50, 50.59% |
| duty | 200 MHz, 10 mismatch samples | 48 to 52% | 50.40 to 50.75% | | |
| pump | static phase offset, nominal | at most 30 ps | 5.5 ps | 6.1 ps | 3.4 ps |
| pump | 10 mismatch samples | at most 30 ps | 9.7 to 30.9 ps, not met | | |
| taps | alternation from tap mismatch, 10 samples | at most 20 ps | 0.7 to 31.6 ps, not met | | |

The random-jitter, supply-jitter, mode-change and model rows wait for parts that are not built yet
(doc/parts_to_come.rst). The plots in doc/plots are made by `make plots` from the typical loop run
and the tuning sweep: the lock transient and the line's tuning curves at the typical corner.

![lock transient](doc/plots/lock_transient.png)
![tuning curves](doc/plots/tuning_tt.png)

## Use

Two commands do all the set-up. `make` builds the Python environment, runs the main job (the
closed loop at the typical corner) and draws its plots into doc/plots. `make test` runs pytest and
then `signoff run` on every configuration in signoff/. `make dev-loop` runs the behavioural
development deck, and `make tuning` sweeps the line for the tuning plot.

The project needs these tools on PATH: ngspice 45, python3 (3.11) with venv, make, and `signoff`,
the project's sign-off command. signoff runs every bench at the typical, slow and fast corners and
holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list in signoff/pending, which CI prints.
The Python packages are pinned in requirements.txt.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one block a file, and the top level |
| benches/ | signed-off benches (loop.py, line.sp, pump.sp, taps.sp, duty.sp) and development decks in benches/dev |
| python/toucan | waveform reader and measurements used by the benches, and the plots |
| signoff/ | the configuration, the locked limits copied from the specification, and the pending list |
| tests/ | pytest suites, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table, notes on design failures, the parts still to come, plots |
