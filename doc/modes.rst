Mode changes on the clock path
==============================

Every mode change goes through the output stage of the control logic (rtl/toucan_output_stage.sv).
The clock selector (spice/clockselect.spice) lets go of a clock only on two falling edges of that
same clock and takes the other only once the first has gone, so the spine is handed over only
while it is low. The logic therefore never stops a clock that the selector still holds:
duty_enable falls two logic clocks after run falls or select_reference rises. A clock that stops
by itself, the reference when it is lost, cannot release its grant, so the selector has a reset
(select_reset_b) that clears both grants. The reference-loss flag drives it at once, and the logic
holds it until it leaves reset. On every other entry into reset, run falls first and the reset
follows two logic clocks later, when both grants have dropped on their own clocks. The reset is
let go on the first clock of preset, and run in bypass rises a clock after that. When run rises
the spine is still low for the selector's delay, so sense_spine follows two logic clocks after
run and the duty loop never integrates a spine that has not started yet. The logic acts as
follows on the changes that the modes bench runs at a 200 MHz reference.

===========================  ====================================================================
Change                       What the logic does
===========================  ====================================================================
times two to times one       run and sense_spine fall, double falls one logic clock later, and run
                             rises again after the 64 settling clocks (about 1.3 us with the spine
                             held low), sense_spine two clocks after it
times one to bypass          select_reference rises and sense_spine falls with run kept high;
                             the selector drops the duty buffer's clock on its falling edges and
                             takes the squared reference on its own, and duty_enable falls two
                             logic clocks later
bypass to standby            run and select_reference fall and the state goes to reset with the
                             band kept; the selector's reset follows two clocks later, then the
                             gate and enable fall
standby to times one         reset with enable high and the duty integrator preset, preset (the
                             selector released), track, check and locked in the kept band, then
                             the 64 settling clocks and run
times one to times two       as times two to times one, with double rising
reference lost while locked  the loss flag forces run, sense_spine and duty_enable low and resets
                             the selector without the logic clock. When edges return the logic
                             goes through reset and preset in the kept band, relocks and raises
                             run 64 clocks later
reference lost in bypass     as while locked; the spine is low from the trip until run rises in
                             preset, a clock after the selector's reset is let go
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
loop bench runs at that corner (band 0 at tt and slow, band 1 at fast), and the bench first finds
the control level at which tap 8 trails tap 0 by one period within 10 ps, by a secant search in
80 ns runs of the same deck. ``--control`` gives each corner's starting level, taken from this
bench's own search.

The logic does not act in this bench. A 200 ns cut of the loop deck with the logic in it through
d_cosim took 216 CPU seconds at tt (benches/dev/modes_price.toml, bench price_cosim), so the 11 us
of the sequence would take about 200 CPU minutes a corner. The same cut of the clock path alone
took 91 CPU seconds at a 20 ps largest step and 55 at 50 ps. The bench therefore compiles and runs
benches/modes_replay.sv in Icarus at every run: the RTL around the real-number model at its nominal
parameters, reset, locked and running in times two, then mode writes on the register port in the
order times one, bypass, standby, times one (re-entry) and times two, a reference stopped for 1
us, then bypass and the reference stopped for 1 us again. Each write follows the rise of run at once, and standby follows as soon as select_reference has
risen in bypass, so every mode holds for the logic's own write latency. That keeps run high for 100
ns after each rise in times two and times one, and bypass on the selector for 120 ns. The duty
loop's swing after run rises gave runts for up to 60 ns at fast before sense_spine was delayed.
The reference stops 60 ns after run rises in times two, and 60 ns after run has risen in bypass.
Each change of the logic's outputs into the clock path (enable, gate, duty_enable, duty_preset,
double, sense_spine, select_reference, run, select_reset_b) is replayed as a PWL source
with 100 ps edges through an inverter pair sized like sky130_fd_sc_hd__buf_1. The band bits are
held at the corner's band, since none of these changes moves the band. The reference-loss flag
comes from the model's detector, which trips 30 ns after the last edge. The refloss bench gives 22
to 45 ns over the corners.

The deck runs one continuous transient from the last clocks of the first reset, so the clock
selector starts from its own reset, to the end of the sequence.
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
than 1 mV off its level at the end of a hold. The cut sequence runs 2.26 us at a 20 ps largest
step, which is 125 steps in a period of the doubled clock. It ran at 50 ps until the line's
stages got their ramp finishers, whose edges are fast enough that a 50 ps step scattered tap 8
against tap 0 by 39 ps rms with control from a source and gave three runts at tt and two at fast
that the 20 ps step does not give (350 ns cuts of the tt sequence at 50, 30, 25 and 20 ps: 39.3,
19.7, 0.7 and 1.3 ps rms, for 59, 73, 77 and 88 CPU seconds).

Every high or low phase of the spine shorter than 45% of the doubled clock's period (1.125 ns) is
a runt (``runt_pulses``). While run is high and the reference is present, the spine must not hold
still for more than four reference periods (``stuck``). From four reference periods after run
falls until run rises again the spine must not move at all, and the bench prints the edges it
finds there (``held_edges``), which no row judges. The measurement is python/toucan/modes.py.

Results
-------

The figures come from ``signoff sim signoff/toucan.toml modes --corner C -j 1`` on this tree
(schematic blocks, the delay line extracted), run side by side with up to five other simulations.
The settled levels are ``--settled tt=0.9519/0.8692,slow=1.0058/0.8812,fast=0.9156/0.8628``.

=========================================  ===========  ===========  ===========
Figure                                     tt           slow         fast
=========================================  ===========  ===========  ===========
runt_pulses (row mode_changes, at most 0)  0            0            0
stuck                                      0            0            0
held_edges                                 0            0            0
shortest_phase_ps                          1173.4       1187.9       1172.0
control_v                                  0.874        0.9074       0.9818
line_delay_ns                              4.9993       5.0054       5.0021
integrator_drift_mv                        0.55         -1.36        1.27
simulated_ns                               2615.7       2615.7       2615.7
time points of the sequence                61977        60409        67385
cpu_s                                      499.1        415.5        834.3
=========================================  ===========  ===========  ===========

The row is met at every corner. Bypass reaches the spine and leaves it on the selector's own
edges, the duty buffer's first pulses after re-entry and after each lost reference stay behind the
selector, and the spine is low from the trip of the loss flag until run rises again, in times two
and in bypass. The shortest phases are low phases 14 to 38 ns after run rises, before the duty
loop's sense has moved to the spine, where the spine's duty still carries the selector's and the
output buffer's distortion (1173.4 ps against the 1125 ps limit at tt). At fast the 11 to 13
runts that followed every rise of run in times two, when the sense moved to a spine that had not
started yet, are gone.

The sequence is 360 ns longer than the bench's before the reference was lost in bypass, and its
transient takes 15% more time points at tt (61977 against 53739, the earlier bench's run from the
commit before the fix on the same day, which gave its recorded figures again: 0 runts, stuck 1,
8 held edges, 1126.6 ps). The CPU seconds of these runs moved with the load on the machine by more
than that: a first version of the sequence, 180 ns longer, took 479.6, 427.4 and 738.6 CPU
seconds with the same counts.

Before the fix
~~~~~~~~~~~~~~

Before the hand-over was mended, the same bench without the loss in bypass gave the figures below
(``signoff sim`` at each corner on the tree before the fix, 2255.7 ns simulated). The transistor
selector let go of a clock only on two falling edges of that same clock, while the logic lowered
duty_enable in the same clock as it raised select_reference or dropped run
(doc/failures/clockselect-stopped-clock-handover.rst).

=========================================  ===========  ===========  ===========
Figure, before the fix                     tt           slow         fast
=========================================  ===========  ===========  ===========
runt_pulses                                0            1            42
stuck                                      1            1            1
held_edges                                 8            8            14
shortest_phase_ps                          1126.6       1020.8       875.1
cpu_s                                      310.4        320.5        585.7
=========================================  ===========  ===========  ===========

- On the change from times one to bypass the duty buffer's output stopped low at once, so the
  selector never saw the falling edges that release the DLL side, never granted the reference, and
  held the spine low through bypass while run was high. This was the ``stuck`` figure.
- The DLL side stayed granted through bypass and standby, and likewise through a lost reference.
  When duty_enable rose again, at re-entry and after the loss, the duty buffer's first two pulses
  reached the spine while run was low. These were the 8 ``held_edges``, and at slow the low phase
  between two of them was the runt counted.
- At fast every rise of run in times two was followed by 11 to 13 runts, low phases down to
  1025 ps over about 60 ns, as the duty loop answered the still-low spine with a swing.

Not covered
-----------

The other changes among the four modes (the twelve of the logic bench) run only around the model
in the logic bench. Mismatch, the crossings and the ends of the reference range are not run. The
band override and a band change in locked are not part of the sequence.
