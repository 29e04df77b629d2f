Solver settings
===============

Every deck runs with ``.option klu``. A cell file can add settings to that line for every deck of
the cell (``options`` in the cell file), and only SDFHx2 does.

SDFHx2
------

SDFHx2 was timed at the four grid corners of its fit set (5 and 320 ps by 1.44 and 92.16 fF) at
tt and ss through ``aleff worker``, beside DFFHQNx3 at the same points. Each SDFHx2 point is one run
of its side-state sequence, nine clock cycles with eight measured edges, where DFFHQNx3 measures
two edges in three cycles.

.. list-table:: CPU seconds for the four points, one worker
   :header-rows: 1

   * - Corner
     - DFFHQNx3
     - SDFHx2, klu
     - SDFHx2, klu abstol=1e-10
   * - tt
     - 3.6
     - 97.8
     - 22.8
   * - ss
     - 8.1
     - 227.3
     - 51.9

With klu alone SDFHx2 took about 2 ms of CPU for each accepted time point against 0.4 ms for
DFFHQNx3, and ``abstol=1e-10`` (the default is 1e-12 A) cut the CPU time by 4.3 times while the
time points fell by only 13 to 20 %. No point failed with either setting, and every job ran at
rung 0. The setting moved the measured values as follows.

.. list-table:: Largest change from abstol=1e-10, over the four points and every edge and side state
   :header-rows: 1

   * - Cell
     - Corner
     - Delay
     - Slew
   * - SDFHx2
     - tt
     - 0.017 ps (6.0e-5)
     - 0.081 ps (2.1e-3)
   * - SDFHx2
     - ss
     - 0.058 ps (1.4e-4)
     - 0.113 ps (2.2e-3)
   * - DFFHQNx1
     - tt
     - 0.010 ps (3.5e-5)
     - 0.056 ps (1.7e-4)
   * - DFFHQNx1
     - ss
     - 0.011 ps (2.5e-5)
     - 0.074 ps (1.5e-4)

The relative figures are in parentheses. The largest SDFHx2 change is 6 % of the 2 ps bound, at
ss, 5 ps and 92.16 fF on the QN fall slew of 492 ps. DFFHQNx1 ran in the same CPU time with either
setting and keeps klu alone. These runs were made on 2026-12-22 by the worker of commit 9df2e97, on
the decks that ``make`` wrote there.

An earlier setting of the side ramps (25 ps at any step, commit 14c94ae) stopped SDFHx2 at tt, 5 ps and 92.16 fF
with a timestep too small in the middle of a side-pin ramp under klu and under
``klu abstol=1e-10`` alike (on node ``x1.n_m0_g`` at 14342 ps). Batch runs of that point passed
with 50 and 100 ps ramps at the 5 ps step and failed again with a 25 ps ramp at a 2.5 ps step,
where the ramp began exactly on a clock corner. Side ramps now last at least ten maximum steps and
start 0.3 steps off the clock corner (Design review, DR-30).
