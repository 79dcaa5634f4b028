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
of the sequence would take about 200 CPU minutes a corner. The same cut of the clock path alone
took 91 CPU seconds at a 20 ps largest step and 55 at 50 ps. The bench therefore compiles and runs
benches/modes_replay.sv in Icarus at every run: the RTL around the real-number model at its nominal
parameters, reset, locked and running in times two, then mode writes on the register port in the
order times one, bypass, standby, times one (re-entry) and times two, and a reference stopped for 1
us. Each write follows the rise of run at once, and standby follows as soon as select_reference has
risen in bypass, so every mode holds for the logic's own write latency. That keeps run high for 100
ns after each rise in times two and times one, and bypass on the selector for 120 ns. The duty
loop's swing after run rises gives runts for up to 60 ns at fast. The reference stops 60 ns after
run rises in times two. Each change of the logic's outputs into the clock path (enable, gate,
duty_enable, duty_preset, double, sense_spine, select_reference, run) is replayed as a PWL source
with 100 ps edges through an inverter pair sized like sky130_fd_sc_hd__buf_1. The band bits are
held at the corner's band, since none of these changes moves the band. The reference-loss flag
comes from the model's detector, which trips 30 ns after the last edge. The refloss bench gives 22
to 45 ns over the corners.

The deck runs one continuous transient from the preset before the first opening of the gate.
Every wait in which the logic's outputs hold still and run is low is cut short to a whole number
of reference periods, and the reference keeps its phase across each cut. The line gets 60 ns
after every opening of the gate and 150 ns after every change of enable. Standby lasts 150 ns in
the deck and the lost reference 82.5 ns, during which the loss flag trips and the spine is parked.

The 64 settling clocks before each rise of run (1.28 us) are not simulated. The integrator is the
duty buffer's only slow node (3 pF, slewing at about 0.7 V/us), and the rest of the clock path
repeats its cycle within a few periods. From 30 ns after the change that starts the settling
(duty_enable rising, or double or run moving while the duty buffer runs) until 60 ns before run
rises, the bench holds the integrator through a 10 ohm switch at the level to which it settles in
that mode at that corner. Both filter nodes are held at half supply, where the loop puts their
average, until 30 ns before the integrator is let go, so that their ripple builds up first. The
first pulses after duty_enable rises, which carry the held edges, come before the hold. Of each
hold only 5 ns at its start and the last 35 ns are simulated. The levels (``--settled``, times two
and times one) come from this bench's runs with 500 ns of settling that it made before (table
below): the integrator's mean over the 100 ns that end 20 ns before each rise of run, averaged over
the rises in that mode. The loop runs free for the last 60 ns, and the bench prints the largest
drift of the integrator over the 50 ns before run rises (``integrator_drift_mv``). A level that is
off shows as drift, so the bench fails above 5 mV, and it fails as well when the integrator is more
than 1 mV off its level at the end of a hold. The cut sequence runs 2.26 us at a 50 ps largest
step, which is 50 steps in a period of the doubled clock.

Every high or low phase of the spine shorter than 45% of the doubled clock's period (1.125 ns) is
a runt (``runt_pulses``). While run is high and the reference is present, the spine must not hold
still for more than four reference periods (``stuck``). From four reference periods after run
falls until run rises again the spine must not move at all, and the bench prints the edges it
finds there (``held_edges``), which no row judges. The measurement is python/toucan/modes.py.

Results
-------

The figures come from ``signoff sim signoff/toucan.toml modes --corner C -j 1`` on this tree
(schematic blocks, the delay line extracted), one run at a time on a machine shared with about ten
other simulations. The settled levels are ``--settled tt=0.9519/0.8692,slow=1.0058/0.8812,
fast=0.9156/0.8628``.

=========================================  ===========  ===========  ===========
Figure                                     tt           slow         fast
=========================================  ===========  ===========  ===========
runt_pulses (row mode_changes, at most 0)  0            1            42
stuck                                      1            1            1
held_edges                                 8            8            14
shortest_phase_ps                          1126.6       1020.8       875.1
control_v                                  0.874        0.9074       0.9818
line_delay_ns                              4.9993       5.0054       4.9995
integrator_drift_mv                        0.55         -1.36        1.07
simulated_ns                               2255.7       2255.7       2255.7
cpu_s                                      310.4        320.5        585.7
=========================================  ===========  ===========  ===========

The row is not met, and the bench shows two faults of the handover between the logic and the
clock selector. The transistor selector lets go of a clock only on two falling edges of that same
clock. The model's selector (model/clockselect.sv) moves whenever both clocks are low, so the
logic bench around the model cannot show either fault. The times below are those of the replay.

- On the change from times one to bypass the logic lowers duty_enable in the same clock as it
  raises select_reference. The duty buffer's output stops low at once, so the selector never sees
  the falling edges that release the DLL side, never grants the reference, and holds the spine low
  through bypass while run is high (from 3487.8 ns to standby at 3607.8 ns, at every corner).
  This is the ``stuck`` figure.
- The DLL side stays granted through bypass and standby, and likewise through a lost reference,
  in which the DLL clock stops with the reference. When duty_enable rises again, at re-entry
  (4867.8 ns) and after the loss (9427.8 ns), the duty buffer's first two pulses reach the spine
  while run is low, until the selector's synchroniser drops the DLL enable. These are the 8
  ``held_edges``. At slow the low phase between the two pulses after the loss is 1021 ps, the runt
  counted.

At fast both faults appear as runts. The first two pulses after duty_enable rises reach the spine
with high phases of 875 to 887 ps after the preset at the start of the deck (the deck's operating
point leaves the DLL side granted) and after the loss, and of 1104 and 1122 ps at re-entry. The
operating point also leaves the reference side granted, so one reference pulse reaches the spine in
the first 10 ns while run is low. The selector has no reset, so its state at power-up is not
defined.

The duty sense also costs margin. When run rises the duty sense moves from the monostable to the
spine, which is still low for the selector's delay, and the duty loop answers with a swing of
about 5% before it settles. At fast every rise of run in times two is followed by 11 to 13 runts,
low phases down to 1025 ps over about 60 ns. Outside the two faults the shortest phase at tt is a
low phase of 1126.6 ps, 1.6 ps above the runt limit, 38 ns after run rises on the return to times
two.

Bench before the holds
~~~~~~~~~~~~~~~~~~~~~~

Until this tree the bench simulated 500 ns of every 64-clock settling, the replay waited 60 ns
after every rise of run and 60 ns in bypass before the next write, and the deck ran 4.43 us. Its
runs on this tree, made with the same command from the commit before the holds (7c4787d), gave
the figures below. Both versions count the same runts at tt and slow, and the same stuck spans
and held edges at every corner.

=========================================  ===========  ===========  ===========
Figure, bench before the holds             tt           slow         fast
=========================================  ===========  ===========  ===========
runt_pulses                                0            1            41
stuck                                      1            1            1
held_edges                                 8            8            14
shortest_phase_ps                          1130.5       1020.8       862.4
integrator_drift_mv                        -0.88        -0.65        -4.39
simulated_ns                               4425.7       4425.7       4425.7
cpu_s                                      630.3        592.0        1199.3
=========================================  ===========  ===========  ===========

The shortest phase after a rise of run depends at the level of a few picoseconds on how far the
duty loop has settled. The old bench reached run with the integrator still ringing by about
1 mV, and its three rises in times two gave shortest phases of 1138.5, 1130.5 and 1139.0 ps at
tt and 1180.6, 1185.5 and 1185.7 ps at slow. The held integrator comes to run from the same state
every time, and the same rises give 1127.5, 1126.6 and 1127.6 ps at tt and 1176.1, 1184.5 and
1178.7 ps at slow, read from each run's spine with python/toucan/modes.py. The holds therefore
shorten these phases by 1 to 12 ps. At fast, where many phases lie within a few picoseconds of
the limit, the count moves from 41 to 42. The runts after the three rises in times two are 11,
12 and 13 against 13, 11 and 13, and the two pulses at re-entry become runts (1104 and 1122 ps,
not runts before). Their width follows the integrator when duty_enable rises, and the
integrator then takes charge from the OTA output, which floats while the duty buffer is off. The shorter bypass
leaves the duty buffer off for 60 ns less of the deck, and the integrator starts the first pulses
about 3 mV higher. The fast decks also part at the operating point, which the hold switches
change: the clock selector, which has no reset, lets the reference pulse of the first 10 ns
through 5 ns later, and the first pulses after the preset are 875 and 887 ps against 862 and
868 ps. The runs of both versions show the same faults in the same places.

Not covered
-----------

The other changes among the four modes (the twelve of the logic bench) run only around the model
in the logic bench. Mismatch, the crossings and the ends of the reference range are not run. The
band override and a band change in locked are not part of the sequence.
