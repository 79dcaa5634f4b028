CPU time under load, and device bypass
=====================================

The CPU table of the architecture note prices each bench from measured speeds, and CI on this
machine's 8 cores reads more CPU minutes for the same decks than the table adds up to. This note
records how the CPU time of one and the same deck grows with the number of simulations running
beside it, and a trial of ngspice's device bypass, which was not kept.

Deck and runs
-------------

The deck is the tt loop deck that the loop bench wrote in the clean-clone CI run of commit
942c4ea (``build/signoff/toucan/spec/loop/tt/loop.sp`` of that run, extracted line and schematic
blocks), with its ``.tran`` cut to 150 ns, which holds the 80 ns with the gate closed and 70 ns of
the line running, and ``rusage all`` after ``run``. Every copy ran as ``/usr/bin/time ngspice -b
deck.sp`` in its own folder, with no other simulation on the machine than the copies named. The
runs are deterministic: each copy whose count was read (with two, six and eight at once) took
29143 transient iterations over 7958 time points.

The deck took 36.9 s of "Subckt and Param expansion" before its first time point, run beside one
other copy, and 46.5 s beside four other copies. That cost comes with every start of the
whole loop deck. A duty deck with its 398 transistors took 2.5 s.

Load
----

"Analysis" is ngspice's own total analysis time, the mean over the copies of the deck without
bypass. With two at once the other copy was the bypass run below, and with eight at once four of
the eight were bypass runs.

=============================  ============  ============  ==================
Copies at once                 Analysis (s)  Against two   Spread (s)
=============================  ============  ============  ==================
2                              121.7         1.00          one copy measured
4                              132.5         1.09          127.9 to 135.5
6                              152.9         1.26          136.2 to 169.5
8                              177.4         1.46          175.2 to 181.9
=============================  ============  ============  ==================

The machine's own speed also moves. Two copies of the same deck run again an hour later, with
nothing else running, took 142.5 and 148.8 s against the 121.7 s above, so CPU minutes compare only
between runs made close together, and time points compare at any time.

The copies share the machine's L3 cache and memory, and the CPU time of each grows with their
number although none waits for a core. With eight at once, as in CI, every time point costs about
1.46 times what it costs with two. The CPU table's prices match runs made with few others beside
them, so CI on 8 cores reads about 1.46 times the table for the same decks: the clean-clone CI runs
of commits ea7e4b8 and 942c4ea read 357.8 and 394 CPU minutes, which is about 245 and 270 CPU
minutes at the speed of two at once. A machine with 2 cores runs two at once, so its CPU minutes
would be near the lower figure, and its wall time near half of it. The number of simulations CI
runs at once was left at the core count: fewer at once lowers the CPU minutes read on this machine
without lowering the work, and lengthens the wall time (eight at once finished 8 copies in 214 s
of wall time, four at once 4 copies in 181 s).

Device bypass
-------------

``.options bypass=1`` lets a device keep its last evaluation while its terminal voltages move less
than the tolerances. On the same deck, beside one other copy, it took the analysis from 121.7 s to
87.7 s and the load time from 88.8 s to 58.4 s, with 7954 time points against 7958. With eight at
once it took 142.4 s against 177.4 s. It was not kept:

- With bypass from the start, the operating point came out wrong. ngspice fell back to dynamic
  gmin stepping and ended with the logic buffers at mid-supply (enable 0.84 V where it is 1.8 V,
  gate 0.85 V where it is 0 V), so tap 0 toggled at 0.07 ns and control moved from 0.874 V to
  0.891 V within 10 ns while the pump was held.
- With the operating point solved without bypass and bypass switched on after 10 ps (``stop when
  time > 1e-11``, ``run``, ``option bypass=1``, ``resume``), the transient stopped at once with
  "Too many iterations without convergence".
- Bypass together with ``vntol=1e-5`` left 3.7 iterations a time point and took 82.6 s.

The runs' folders are /work/runs/speed on this machine; they are not part of the project.
