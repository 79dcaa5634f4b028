Mode changes on the clock path
==============================

Every mode change goes through the output stage of the control logic (rtl/toucan_output_stage.sv),
and the spine is handed over only while the clock selector sees both of its clocks low. The logic
acts as follows on the changes that the modes bench runs at a 200 MHz reference.

===========================  ====================================================================
Change                       What the logic does
===========================  ====================================================================
times two to times one       run and sense_spine fall, double falls one logic clock later, and run
                             rises again after the 64 settling clocks (about 1.3 us with the spine
                             held low)
times one to bypass          duty_enable falls and select_reference rises with run kept high, so
                             the clock selector moves the spine from the duty buffer to the
                             squared reference
bypass to standby            run and select_reference fall, then the gate and enable fall, and the
                             state is held in reset with the band kept
standby to times one         reset with enable high and the duty integrator preset, preset, track,
                             check and locked in the kept band, then the 64 settling clocks and run
times one to times two       as times two to times one, with double rising
reference lost while locked  the loss flag forces run, sense_spine and duty_enable low without the
                             logic clock. When edges return the logic goes through reset and
                             preset in the kept band, relocks and raises run 64 clocks later
===========================  ====================================================================

The change between times one and times two is therefore not live. The spine is held low by the
clock selector while run is low, and the timing capacitor and the tap-4 gate change in that gap.
A held spine is not a stuck one, but a short phase at either end of the gap is a runt.

Testbench
---------

The modes bench (benches/modes.py, a command bench) runs the clock path on transistors: clockin,
the delay line with its control held by the bench, the edge detectors on taps 0, 4 and 8, the
combiner, the duty buffer, the clock selector, the output buffer and the 1 pF spine. The 200 MHz
reference comes through 50 ohm with 100 ps edges. The line's loads follow the duty bench
(26 fF on the sampler clock, the edge detectors on taps 0, 4 and 8). The band is the one that the
loop bench runs at that corner (band 0 at tt and slow, band 2 at fast), and the bench first finds
the control level at which tap 8 trails tap 0 by one period within 10 ps, by a secant search in
80 ns runs of the same deck. ``--control`` gives each corner's starting level, taken from this
bench's own search.

The logic does not act in this bench. A 200 ns cut of the loop deck with the logic in it through
d_cosim took 216 CPU seconds at tt (benches/dev/modes_price.toml, bench price_cosim), so the 11 us
of the sequence would take about 200 CPU minutes a corner. The same cut of the clock path alone took
91 CPU seconds at a 20 ps largest step and 55 at 50 ps. The bench therefore compiles and runs
benches/modes_replay.sv in Icarus at every run: the RTL around the real-number model at its nominal
parameters, reset, locked and running in times two, then mode writes on the register port in the
order times one, bypass, standby, times one (re-entry) and times two, and a reference stopped
for 1 us. Each change of the logic's outputs into the clock path (enable, gate, duty_enable, duty_preset,
double, sense_spine, select_reference, run) is replayed as a PWL source with 100 ps edges through an
inverter pair sized like sky130_fd_sc_hd__buf_1. The band bits are held at the corner's band, since
none of these changes moves the band. The reference-loss flag comes from the model's detector, which
trips 30 ns after the last edge. The refloss bench gives 22 to 45 ns over the corners.

The deck runs one continuous transient from the preset before the first opening of the gate, so
the bench sets no node of its own after the operating point at the start. Every wait in which the logic's outputs hold still and
run is low is cut short to a whole number of reference periods, and the reference keeps its phase
across each cut. The duty loop gets 500 ns of each 64-clock settling (1.28 us), more than the 361 ns
in which the duty settling record settles from either rail and from the other frequency's held value
at every corner. The bench prints the largest drift of the integrator over the last 50 ns of those
settlings (``integrator_drift_mv``). The line gets 60 ns after every opening of the gate and 150 ns
after every change of enable. Standby lasts 150 ns in the deck and the lost reference 82.5 ns,
during which the loss flag trips and the spine is parked. The cut sequence runs 4.43 us at a 50 ps
largest step, which is 50 steps in a period of the doubled clock.

Every high or low phase of the spine shorter than 45% of the doubled clock's period (1.125 ns) is
a runt (``runt_pulses``). While run is high and the reference is present, the spine must not hold
still for more than four reference periods (``stuck``). From four reference periods after run
falls until run rises again the spine must not move at all, and the bench prints the edges it
finds there (``held_edges``), which no row judges. The measurement is python/toucan/modes.py.

Results
-------

The figures come from ``signoff sim signoff/toucan.toml modes --corner C -j 1`` on this tree
(schematic blocks, the delay line extracted). The fast run was made before the bench printed
``shortest_phase_ps``, so that figure was read from the run's own waveform with the same function
(python/toucan/modes.py), and its control search started from 0.9 V. Its deck and every other
figure are those of the tree.

============================================  ==============  ==============  ==============
Figure                                        tt              slow            fast
============================================  ==============  ==============  ==============
runt_pulses (row mode_changes, at most 0)     0               1               45
stuck                                         1               1               1
held_edges                                    8               8               14
shortest_phase_ps                             1130.5          1020.8          860.7 (note)
control_v, line_delay_ns                      0.874, 4.9993   0.9074, 5.0054  0.9818, 4.9973
integrator_drift_mv                           -0.88           -0.65           -4
cpu_s (budget 900)                            801.9           698             1533
============================================  ==============  ==============  ==============

The row is not met, and the bench shows two faults of the handover between the logic and the
clock selector. The transistor selector lets go of a clock only on two falling edges of that same
clock. The model's selector (model/clockselect.sv) moves whenever both clocks are low, so the
logic bench around the model cannot show either fault.

- On the change from times one to bypass the logic lowers duty_enable in the same clock as it
  raises select_reference. The duty buffer's output stops low at once, so the selector never sees
  the falling edges that release the DLL side, never grants the reference, and holds the spine low
  through bypass while run is high (from 3607.8 ns of the replay to standby at 3787.8 ns, at tt
  and slow). This is the ``stuck`` figure.
- The DLL side stays granted through bypass and standby, and likewise through a lost reference,
  in which the DLL clock stops with the reference. When duty_enable rises again, at re-entry
  (5047.8 ns) and after the loss (9667.8 ns), the duty buffer's first two pulses reach the spine
  while run is low, until the selector's synchroniser drops the DLL enable. These are the 8
  ``held_edges``. At slow the low phase between the two pulses after the loss is 1021 ps, the runt
  counted.

At fast both faults appear as runts. The first two pulses after duty_enable rises reach the
spine with high phases of 861 to 884 ps, after the preset at the start of the deck (the deck's
operating point leaves the DLL side granted) and after the loss. The operating point also leaves
the reference side granted, so one reference pulse reaches the spine in the first 10 ns while run
is low. The selector has no reset, so its state at power-up is not defined.

The duty sense also costs margin. At fast every rise of run in times two is followed by runts, low
phases down to 1024 ps over about 35 ns. Outside the two faults the shortest phase at tt is a low
phase of 1130.5 ps, 5 ps above the runt limit, in times two about 50 ns after run rises (7861.2 ns
of the replay). When run rises the duty sense moves from the monostable to the spine, which is still
low for the selector's delay, and the duty loop answers with a swing of about 5% before it settles.

The fast run took 1533 CPU seconds against the 900 of the budget. At tt and slow the same deck
took 802 and 698 seconds, and the shortest phase outside the faults at slow is 1181 ps (read from the slow run's waveform).

Not covered
-----------

The other changes among the four modes (the twelve of the logic bench) run only around the model
in the logic bench. Mismatch, the crossings and the ends of the reference range are not run. The
band override and a band change in locked are not part of the sequence.
