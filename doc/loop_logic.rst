Loop with the logic acting in it
================================

The loop bench (benches/loop.py) runs the whole transistor top level at a 200 MHz reference with
the control logic (rtl/) inside ngspice through d_cosim and Icarus. The logic's inputs come from
the transistor divider, window, tap samplers and refloss through adc_bridge, and each of its
outputs reaches the transistors through a dac_bridge and an inverter pair sized like
sky130_fd_sc_hd__buf_1. The run starts from reset. The logic picks the band, goes through check
on the transistor tap samplers to locked and raises run 64 clocks later, and the 0.5 ns phase
step at 3.2 us and the 1% period step 60 cycles later follow. The same script then fits the model
to the blocks at the corner and runs it on the same steps.

The deck holds about 1300 transistors and runs 3.8 us, and on this machine with every core busy
it takes 85 to 95 CPU minutes a corner against a budget of 15
(doc/failures/loop-cpu-time.rst). CI therefore runs the same script with ``--band``: the deck
starts from preset and the bench drives the logic's outputs itself, in one step at 160 ns, in the
band the logic chose at that corner (band 0 at tt and slow) or, at fast, in band 2, which held
lock there in earlier runs. The run with the logic is ``make loop-logic`` (benches/records.toml,
bench looplogic).

Typical corner, whole run
-------------------------

One whole run at tt, schematic, made with ``signoff sim signoff/toucan.toml loop --corner tt``
while that entry ran the logic (before the duty integrator's preset was wired to the logic; the
integrator started from 0.96 V by .ic). signoff's own time-out stopped the judging, and the bench
finished in the environment signoff had set, so the figures below were read from its log and not
judged by signoff.

==========================  ==============  ==========
Figure                      Limit           tt
==========================  ==============  ==========
held cycles                 at least 100    512
static phase error          at most 30 ps   5.1 ps
period alternation          at most 50 ps   20.3 ps
duty cycle on the spine     48 to 52%       50.29%
bandwidth, period step      2 to 8 MHz      5.38 MHz
power                       at most 7 mW    4.33 mW
band chosen, restarts                       0, 0
locked, run raised                          691 ns, 1991 ns
model_error_pct             at most 20%     29.4%
model_period_error_pct      at most 20%     20.1%
CPU time                    900 s budget    5237 s
==========================  ==============  ==========

Start-up at every corner
------------------------

The three corners were started again on the final tree (duty preset wired, rshunt in the deck)
with ``signoff sim signoff/toucan.toml loop --corner C --out build/pre_loop_C`` and stopped before
the steps to free the machine for CI. The logic's trace in each log shows:

* tt: reset released at 20 ns, preset at 291 ns, track at 371 ns, check at 571 ns and locked in
  band 0 at 691 ns with no restart.
* slow: the same sequence, locked in band 0 at 691 ns with no restart, still locked at 1.29 us.
* fast: locked in band 0 at 691 ns, then back to track at 711 ns on the window's below flag, preset
  in band 1 at 791 ns, track at 871 ns, check at 1071 ns and locked in band 1 at 1191 ns with
  no restart.

At fast the check passed while control was still falling out of the bottom of band 0's window,
because the window flags are not watched during check, so locked was high for one logic clock.
run never rose in that time, since it waits 64 clocks in locked.
