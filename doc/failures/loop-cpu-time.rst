Whole loop with the logic over its CPU budget
=============================================

The first loop deck with every block and the control logic in d_cosim, run from reset at the
typical corner with the default sparse solver, used 96 s of CPU for its first 100 ns at a 20 ps
largest step, while the line was still gated. A run of 3.5 us at that rate needs well over the
15 CPU minutes of the bench's budget. An earlier run at a 10 ps largest step, with stand-ins for
the cells not yet built, was stopped by its 20-minute time-out.

Cause
   The deck holds about 1300 transistors against 590 in the first loop (the second PFD on tap 4,
   nine tap samplers, window, divider, reference-loss detector, clock select and sixteen logic
   buffers), and it runs more than twice as long, because the logic waits 64 clocks for the duty
   loop before run rises. Each time point also costs more when every core of the machine is
   busy. The earlier loop deck, which took 219 s for 1.56 us on its own, used 28 s for its first
   60 ns beside seven other simulations.

Fix
   The largest step is 20 ps, which halved the time points of 60 ns of the earlier loop deck. Over
   the same 60 ns it moved tap edges by at most 5 ps and periods of the doubled clock by at
   most 3.4 ps against 10 ps. The deck uses the KLU solver, which took 18% off the analysis time
   of the first 100 ns with the same time points. Only the traces that the measurements read are
   kept. The run still exceeds 15 CPU minutes while the machine is fully loaded, so cpu_s is
   printed with every run and the bench entry allows 120 minutes.

Open
   Under full load the typical run from reset to the end of the period step needed more than
   60 minutes. The CPU budget of 15 minutes a corner is not met.
