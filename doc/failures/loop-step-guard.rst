Loop bench: the step guard let steps past its own bound into the held cycles
===============================================================================

The loop bench reads the held cycles' alternation and periods from edges interpolated between
time points, so it allows at most 12.5 ps a step over them and refuses a run whose time points
pass that. The runs are refused, not mismeasured, but a refused run gives no figure for any of the
loop's rows. The step is held there by a guard: ideal sines on capacitors of their own, whose
truncation error shortens the step only over the held cycles. Outside them the step may grow to
20 ps.

Failure
   The two-source guard was set at 0.925 radians a step and gave a largest step of 12.06 ps in
   the clean-clone CI run of commit d8e29c6. After the divider's clock buffer it gave 12.64 ps
   at tt (``signoff sim ... loop --corner tt``). At 0.88 the CI run of commit 6a0efba refused tt
   for 13.27 ps. At 0.78 the CI run of commit aae8862 refused all three corners for 14.32, 14.27
   and 14.71 ps.

Cause
   The setting was moved the wrong way. The guard's radian frequency is GUARD_RADIANS / 12.5 ps,
   and ngspice's truncation error sets the step near 0.78 radians of the sines whatever that
   frequency is. A smaller setting therefore means slower sines and longer steps. The medians
   show this: 11.04 ps at 0.88 and 12.46 ps at 0.78 over the tt held cycles, in the ratio of the
   settings. It is not a bound that fails to be monotonic, as the pending row had said.

   The spread is the other part. With two sines in quadrature, the one that binds has between
   0.71 and 1 of its peak third derivative, depending on the phase. So the largest step in the
   held cycles of these runs was 1.15 to 1.21 times the median.

Trials
   All trials are on a 220 ns cut of the tt loop deck of the CI run of commit aae8862, with the
   guard moved to 100 to 230 ns, and run with ``ngspice -b``. Steps are read over 101 to 220 ns.
   CPU seconds and iterations come from one run of three cuts at once (``rusage all``).

   ============================================  ======  =======  =========  ==========  ======
   Guard                                         median  largest  accepted   iterations  CPU
   ============================================  ======  =======  =========  ==========  ======
   two sines at 0.78 (as in aae8862)             12.46   14.33    15084      67523       292 s
   two sines at 1.0                              9.72    11.15    17788      79066       373 s
   three sines 60 degrees apart at 0.88          11.30   12.71    16114      not read    not read
   three sines 60 degrees apart at 0.95          10.47   11.74    16983      not read    not read
   three sines 60 degrees apart at 1.0 (fix)     9.95    11.12    17538      63813       307 s
   ============================================  ======  =======  =========  ==========  ======

   The steps are in ps. The three-source guard had 194 rejected time points against 3751 for the
   two-source guard at 0.78, so it cost 5% more CPU time for 16% more time points. The 0.88 and
   0.95 cuts ran two at once, on another pass. A cut with the temporary breakpoints of XSPICE's
   triangle code model every 12.5 ps was also run. Those breakpoints bound the step exactly, but
   every step that lands on one runs at first order. That cut had reached 128 ns when the others
   were past 200 ns, and it was stopped there.

Fix
   ``toucan.deck.step_guard`` drives three sines 60 degrees apart, so the binding one always has
   at least 0.87 of its peak third derivative. GUARD_RADIANS is 1.0. The bench still refuses a
   run whose largest step in the held cycles passes 12.5 ps, and reports that step as
   held_step_ps. In the clean-clone CI run of commit 71c8c91 it was 11.19, 11.22 and 11.24 ps at
   tt, slow and fast, and the loop's folder took 135.7 CPU minutes for the three corners.
