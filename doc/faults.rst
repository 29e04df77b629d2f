Planted faults
==============

Each fault is a patch that signoff's faults check applies to a copy of the project, remakes the
part it touches, and expects to turn the named items of a check into failures. A fault that a
check does not catch stays on the pending list with its measured reason.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch changes
     - Remade
     - Must fail
   * - double_l_dffhqnx1
     - netlist prep doubles L on DFFHQNx1's output-stage device
     - DFFHQNx1 at tt, fit and Liberty
     - ``arcs:DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/fall``
   * - cin_in_pf
     - Cin is read in pF where the fit and the Liberty take fF
     - fit and Liberty at tt
     - ``arcs:DFFHQNx1_ASAP7_75t_R/tt/capacitance/CLK``
   * - icg_swapped_edge
     - ICGx2's GCLK rise results are filed under the fall edge and the fall results under the
       rise edge, delay and slew both
     - fit and Liberty at tt
     - every ICGx2 arcs item at tt
   * - reseed_seconds
     - the mismatch sampler seeds a new generator for every sample from the clock in whole
       seconds
     - the build only
     - its own command, ``aleff mismatch`` on three DFFHQNx1 samples at tt, which must print
       ``repeat: identical draws``

The swapped edges of ICGx2 can only be seen where the two edges differ. For every point of the
written 7 by 7 tables, the gap is the difference of the rise and fall values over the bound of the
edge whose table then holds the other's value, max(5 % of that value, 2 ps). At 5 ps and 1.44 fF
at tt, for example, the tables give 14.638 ps rising and 14.369 ps falling, so the gap is
0.269 / 2 = 0.134 of the bound.

.. list-table:: ICGx2 rise against fall on our own tables, Liberty of ``make`` at commit 56717f8
   :header-rows: 1

   * - Corner
     - Delay, smallest
     - Delay, largest
     - Slew, smallest
     - Slew, largest
   * - tt
     - 0.004
     - 4.53
     - 0.88
     - 5.60
   * - ff
     - 0.004
     - 6.91
     - 0.56
     - 3.88
   * - ss
     - 0.031
     - 4.95
     - 1.65
     - 7.74
   * - tt_0p60v
     - 0.008
     - 4.43
     - 0.94
     - 6.79
   * - tt_0p80v
     - 0.057
     - 6.27
     - 0.68
     - 4.63
   * - tt_m40c
     - 0.023
     - 5.20
     - 0.59
     - 4.59
   * - tt_125c
     - 0.019
     - 4.17
     - 1.20
     - 6.53

The delays of the two edges cross near the smallest gaps, so a fault checked only there would
survive. The slews differ by more than the bound at 36 to 49 of the 49 points of each table, and
signoff's faults check caught the fault (``signoff run`` at commit 56717f8, 2026-12-22).

The fault reseed_seconds plants what the thread "Mismatch Monte Carlo on an inverter gives
identical runs" (analog-design channel) describes of ``.option SEED=random``, a seed taken from
the clock in whole seconds on every reset. Our sampler makes every draw of a run
before it simulates, so with the patch all three samples come from one second and carry the same
draws. ``aleff mismatch`` then stops on ``samples 1 and 2 repeat: identical draws`` before any
run, and on the clean copy the same command passes. A run whose draws spanned two seconds would
still hold a repeated pair, because three samples cannot take three different seconds within the
few microseconds that drawing takes.
