Solver settings
===============

Every deck runs with ``.option klu``. A cell file can add settings to that line for every deck of
the cell (``options`` in the cell file), and only SDFHx2 does.

SDFHx2
------

SDFHx2 was timed at the four grid corners of its fit set (5 and 320 ps by 1.44 and 92.16 fF) at
tt and ss through ``aleff worker``, beside DFFHQNx3 at the same points. Each SDFHx2 point is one run
of its side-state sequence, nine clock cycles with eight measured edges, where DFFHQNx3 measures
two edges in three cycles. ``make`` then ran all sixteen fit points at every corner with the
setting, and the table of results in the README gives the CPU time per point.

.. list-table:: CPU seconds for the four points, one worker
   :header-rows: 1

   * - Corner
     - DFFHQNx3
     - SDFHx2, klu
     - SDFHx2, klu abstol=1e-10
   * - tt
     - 3.6
     - 52.5
     - 15.3
   * - ss
     - 8.1
     - 199.8
     - 31.9

With klu alone SDFHx2 needed about four times the CPU time of DFFHQNx3 for each accepted time
point, and ``abstol=1e-10`` (the default is 1e-12 A) cut its CPU time by 3.4 times at tt and
6.3 times at ss while the time points fell by 12 and 20 %. No point failed with either setting,
and every job ran at rung 0. The setting moved the measured values as follows.

.. list-table:: Largest change from abstol=1e-10, over the four points and every edge and side state
   :header-rows: 1

   * - Cell
     - Corner
     - Delay
     - Slew
   * - SDFHx2
     - tt
     - 0.017 ps (6.0e-5)
     - 0.081 ps (8.8e-4)
   * - SDFHx2
     - ss
     - 0.030 ps (8.9e-5)
     - 0.113 ps (2.3e-3)
   * - DFFHQNx1
     - tt
     - 0.010 ps (3.5e-5)
     - 0.056 ps (1.7e-4)
   * - DFFHQNx1
     - ss
     - 0.011 ps (2.5e-5)
     - 0.074 ps (1.5e-4)

The relative figures are in parentheses. The largest SDFHx2 change is 6 % of the 2 ps bound, on a
QN slew of about 490 ps at ss and 92.16 fF. DFFHQNx1 ran in the same CPU time with either setting
and keeps klu alone. The SDFHx2 runs were made on 2026-12-22 by the worker of commit 56717f8
on the decks of its ``make``, the DFFHQNx1 and DFFHQNx3 runs by the worker of commit 9df2e97 on
decks that have not changed since.

An earlier setting of the side ramps (25 ps at any step, commit 14c94ae) stopped SDFHx2 at tt, 5 ps and 92.16 fF
with a timestep too small in the middle of a side-pin ramp under klu and under
``klu abstol=1e-10`` alike (on node ``x1.n_m0_g`` at 14342 ps). Batch runs of that point passed
with 50 and 100 ps ramps at the 5 ps step and failed again with a 25 ps ramp at a 2.5 ps step,
where the ramp began exactly on a clock corner. Side ramps now last at least ten maximum steps and
start 0.3 steps off the clock corner (Design review, DR-30).
