Design review
=============

The plan was reviewed before the first cells were built, by reading the requirements and working
concrete cases through it with short ngspice, Yosys and OpenSTA runs. Every finding changed the
plan. The table gives each finding as we carry it, the test or run that covers it in this
repository, and where it stands. A finding whose part is not built yet names that part, and the
part has a row in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by, and status
   * - DR-1
     - high
     - INVx1 A to Y at tt, fitted with the sequential arcs' form over the whole slew range, misses
       by 3.1 to 5.5 times the bound at 226 and 320 ps. The input ramp of an inverter drives its
       output stage, so slew and load interact, and tau would inherit the error.
     - tau is fitted on the 5 and 20 ps rows of INVx1 and INVx4 only. The inverters enter a
       library only from a form that passes playback.
     - ``fit::tests::tau_from_two_points_by_hand`` and ``tau_from_two_perturbed_inverters``;
       ``aleff playback`` on both inverters at every corner. Open: both inverters are left out at
       every corner and listed with their measured error. The tau fit also misses its own two
       rows by 1.33 to 1.70 times the bound (``aleff fit``, commit 585ba60), which the inverter
       form of DR-14 is to revisit.
   * - DR-2
     - high
     - ``abc -liberty`` refuses a library whose only combinational cells are two inverters, so
       Yosys cannot map the shift register.
     - No ``abc``. The shift register is an inverting chain that maps to DFFHQNx1 and ICGx2 after
       ``dfflibmap`` and ``opt -full``, and the mapping fails if any other cell remains.
     - ``designs/shift_register/synth.ys`` maps the RTL onto 16 DFFHQNx1 and 4 ICGx2 with no
       other cell (``design_maps_onto_library_cells_only`` in ``tests/path.rs``, and ``aleff
       path`` at every corner). The same RTL written as a plain chain leaves 16 ``$_NOT_`` cells
       and fails (``plain_chain_leaves_not_cells_and_fails``), and so does a netlist holding
       INVx2, a kit cell that our library lacks (``kit_cell_outside_library_fails``). Passing.
   * - DR-3
     - high
     - With a delay sigma near 11 ps, 100 samples put some pair within 1 fs on one delay about one
       time in five, so a tolerance on repeats fails correct runs, and the fixed seed makes the
       failure repeat.
     - Two samples repeat only when their draws are identical or every delay of the pair is
       bitwise equal.
     - ``mismatch::tests::delays_one_femtosecond_apart_are_no_repeat``,
       ``identical_draws_repeat_in_either_order`` and
       ``identical_draws_repeat_even_when_delays_differ``; the fault reseed_seconds, whose
       patched sampler draws every sample within one second, so ``aleff mismatch`` fails on
       identical draws before it simulates anything (signoff's faults check). Passing.
   * - DR-4
     - medium
     - The first library has no setup groups, so OpenSTA finds no path to a flip-flop's D.
     - ``aleff path`` reads the unconstrained arrival through the named pins and fails when the
       path misses the ICGx2 or the DFFHQNx1.
     - ``path::tests::report_reads_rows_and_arrival``, ``report_without_path_fails`` and
       ``garbled_arrival_fails``; ``path_through_another_cell_fails`` in ``tests/path.rs`` (an
       INVx1 between QN and the next D); ``aleff path`` at every corner. Passing.
   * - DR-5
     - medium
     - Card copies that keep ``version``, ``coremod``, ``capmod`` and ``nseg`` print warnings that
       an error scan for unrecognized parameters would fail on.
     - Netlist prep drops exactly these four, and any other unrecognized parameter fails the run.
     - ``kit::models::tests::kit_cards_lose_exactly_four``; ``made_up_card_parameter_fails_the_run``
       and ``written_card_runs_clean`` in ``tests/spice.rs``. The per-instance copies are cut from
       the stripped card and change only name and PHIG
       (``mismatch::threshold::tests::copy_of_kit_card_changes_only_name_and_phig``), and every
       sample of ``aleff mismatch`` runs under the same error scan. Passing.
   * - DR-6
     - high
     - A flip-flop's power-up state is unknown (15 of 48 mismatch samples came up with QN low), and
       an edge 200 ps after power-up at 46.08 fF measured 40.1 ps where the settled delay is
       215.8 ps.
     - Each measured edge follows a full cycle that writes the opposite value, edges are spaced by
       a settle estimate, and a measurement fails when the output is not at its starting rail or
       has not settled.
     - ``stimulus::tests::flop_windows_follow_a_cycle_writing_the_opposite_value``;
       ``measure::tests::half_swung_output_fails``, ``start_rail_limit``, ``settled_limit`` and
       ``still_moving_at_window_end_fails``; ``aleff mismatch``, whose samples run the sweep's
       own stimuli. Passing.
   * - DR-7
     - medium
     - A fault that moves the ICGx2 trigger edge makes the deck wait for an edge that never comes,
       and a crash is no catch. Swapped rise and fall tables can hide, since the two edges lie
       within the bound of each other at many points.
     - The fault swaps the stored rise and fall results, delay and slew, and names every ICGx2
       item. The gap is measured on our own tables.
     - The ``[[fault]]`` of ``tests/faults/icg_swapped_edge.patch``, caught by signoff's faults
       check (3 of 3 faults, ``signoff run`` at commit 56717f8, 2026-12-22). The gap between our
       own rise and fall tables runs from 0.004 to 7.74 times the bound over the seven corners
       (Planted faults, in ``doc/``). Closed.
   * - DR-8
     - medium
     - ``option method=gear`` sent before ``reset`` is undone by it, so the gear rung repeats the
       failed run with the same time points and the same delay.
     - Each rung's option is sent after ``reset`` and before ``tran``, every rung keeps the changes
       of the rungs before it, and an arc that needs a rung is swept again whole at that rung.
     - ``gear_changes_the_measured_values`` and ``smaller_step_changes_the_time_points`` in
       ``tests/spice.rs``, and ``stimulus::tests::rungs_change_the_analysis``. Two listed misses
       stand: the first rung (now the stop time and the data edges moved, DR-18) leaves the count
       of accepted time points as it was (``test:stop_nudge_changes_the_time_points``), and so does gear at the quarter step of
       rung 2 (``test:smaller_step_and_gear_change_the_time_points``), because the maximum step
       bounds the count on these decks. Gear does move the measured delays there, by up to
       5.9e-4 relative on the DFFHQNx1 arcs that climbed to rung 2 (those jobs run again at rung 3,
       commit b7fe945, 2026-12-22), which a gear option undone by the reset could not do.
   * - DR-9
     - high
     - SDFHx2 at 80 ps and 11.52 fF took 31 to 33 s under the default sparse solver, which puts
       its sweep far past the budget.
     - Every deck and signoff's ``[spice]`` set ``.option klu``, and each cell is timed at its grid
       corners before its budget is set.
     - ``klu_and_sparse_agree`` in ``tests/spice.rs``; CI prints the CPU time of every step.
       SDFHx2 was timed at the four grid corners of its fit set at tt and ss with and without
       ``abstol=1e-10``, and runs with it (Solver settings, in ``doc/``).
   * - DR-10
     - high
     - SDFHx2 at tt, 320 ps and 46.08 fF fails with a timestep too small under every option set
       tried. A moved stop time cannot help a failure in the middle of a run.
     - SDFHx2's deck settings are found by measurement at every corner before it joins the
       release. The second rung of the ladder is a smaller maximum step.
     - ``make`` at commit 56717f8 ran SDFHx2's whole fit set at every corner, with
       ``abstol=1e-10`` and the side ramps of DR-30, every job at rung 0 but ff at rung 1, and
       playback passed at every corner. Signoff's own runs of SDFHx2 at tt_m40c do not finish
       (pending row ``aleff:arcs:SDFHx2_ASAP7_75t_R/tt_m40c/run``).
   * - DR-11
     - high
     - A budget set in wall time on 8 cores becomes about 100 minutes on 2 cores.
     - CI is budgeted in CPU minutes, at most 100 in all, and prints the CPU time of each step.
     - ``scripts/cpu`` around every step of ``make check`` and of ``.ci/run``.
   * - DR-12
     - medium
     - Playback and the timed path ran inside ``make`` and again as sign-off benches, with decks
       that miss the cache.
     - Both run once per corner in their own commands under ``make check``, and ``make``
       simulates fit points only.
     - The ``check`` target of the Makefile. The timed path is not built yet.
   * - DR-13
     - high
     - The report froze g, p, a, b and c at tt and moved only tau, so a slew term that moves with
       supply would fail the description although g and p held.
     - The report adds a joint fit per arc and edge, with g and p shared by all corners, tau from
       the inverters and the slew terms free per corner, beside the frozen figure.
     - ``study::tests::moving_a_fails_frozen_and_passes_joint`` (seven corners with g and p
       shared and a from 0.20 to 0.30: the frozen model misses, the joint one recovers g, p and
       every a), ``joint_pure_by_hand`` (two corners of four points, solved by hand from the
       normal equations) and ``joint_shielded_two_corners_exact``; the joint column of
       ``reports/summary.md``, written by ``aleff report`` in every ``make check``. Closed. See the
       second review below for the measured case.
   * - DR-14
     - high
     - The locked library holds INVx1 and INVx4, yet no inverter form passed the unseen points, so
       no release could be cut.
     - The inverters use delay = t (1 + G(s / t)) with t = tau (g h + p) per edge, and slew the
       same way with its own step line. The parameter file names each arc's form.
     - ``fit::tests::normalised_*``, ``params::tests``, ``library::tests::normalised_table_off_the_grid``
       and ``playback_and_table_agree_on_a_normalised_arc``; ``aleff playback`` and signoff's arcs
       items for both inverters at every corner. Closed: both are in every corner's library, with
       a worst unseen error of 0.42 of the bound (CI on a clean clone at commit 9c6e7e0,
       2026-12-22). The fit of the form is DR-15.
   * - DR-15
     - high
     - The third review (below) and our own playback: with g and p taken from the line through
       the 5 and 20 ps rows alone, and f1 to f4 fitted with that line held, the inverters miss
       the unseen points by 1.31 to 2.13 times the bound (INVx1) and 2.54 to 3.03 (INVx4). At
       small loads the 20 ps row is no step input (INVx4 rising at tt, 0.72 fF: 4.01 ps at 5 ps
       and 7.22 ps at 20 ps), so the line puts t at 6.17 ps, above the 5 ps delay itself.
     - g, p and f1 to f4 of each inverter edge are fitted together on the 4 by 4 fit set, by
       weighted nonlinear least squares (Levenberg-Marquardt, at most 200 iterations) that starts
       from that line. t is the form's value at zero input slew. The start is kept beside the fit
       in the parameter file with its own worst unseen error. The tau calibration is unchanged.
     - ``fit::tests::normalised_inverter_at_tt`` (the review's own solver gave the same g and p),
       ``normalised_same_least_from_another_start``, ``normalised_jacobian_against_differences``
       and ``normalised_iteration_limit``; the ``normalised_fast_rows`` figures of
       ``aleff playback``. Closed.
   * - DR-16
     - medium
     - The fitted t is not the step-input delay. Batch ngspice runs of the third review with
       0.25 ps ramps on INVx4 rising at tt gave 2.82, 5.13, 14.00 and 49.34 ps at 0.72, 2.88,
       11.52 and 46.08 fF, where t is 1.56, 3.37, 10.61 and 39.56 ps, so the model at 0.25 ps
       misses by 2.5 times the bound. g also trades against the square-root term (correlation
       -0.96), and INVx4's rising g runs from 0.76 to 1.06 over the seven corners.
     - The inverters' g and p are fit values of their form, reported as such, and stay out of
       the drift figures and the frozen and joint comparisons of the report. The Liberty tables
       start at 5 ps, where the fit holds. A 0.25 ps row in the inverters' fit (56 more runs)
       brought g near the step-input slope on four arcs of the review, and has not been tried on
       the other 24.
     - Open: pending row ``open:inverter_step_delay``.
   * - DR-17
     - low
     - The normalised models dip slightly inside the grid. Output slew falls by up to 0.23 ps as
       input slew rises on the flat part at large loads, and the delay of INVx4 falling at ff
       drops 0.14 ps from 250 to 320 ps. Past the grid f1 < 0 can take the delay to zero, at
       816 ps into 0.3 fF for that arc.
     - Kept. The dips are under 0.1 % of the value, and tables hold model values only on the
       template grid and its refined points (5 to 320 ps), beyond which STA extrapolates the
       table and not the model. The evaluation refuses t <= 0 and gives NaN, which the table
       writer and playback reject. It does not refuse slews outside the fit set, because
       playback must be able to compare any point a user asks for.
     - ``fit::tests::normalised_without_positive_step_is_nan``. Closed.
   * - DR-18
     - high
     - The fourth review (below). New cells with twice the loads failed with a timestep too small
       at a 9.5 ps maximum step, in the middle of a 25 ps data ramp (DHLx2 at tt, 5 ps,
       92.16 fF), and climbed to the quarter step at most corners, which runs their whole sweeps
       at about 4 times the time points. The playback job of DFFHQNx3 at tt_0p60v failed at its
       last rung (gear at 2.5 ps) on the point of 56.6 ps and 65.2 fF, exactly where its data
       edge starts (11624 ps). The review found that point passing at 10 ps and failing at 2.5
       ps. A quiet stretch
       steps at exactly the maximum step from the last breakpoint, and a breakpoint that lands on
       that lattice leaves a sliver of about 1e-24 s. Moving every edge by the same amount moves
       the lattice with it, and the review saw the failure come back 0.37 ps later.
     - The maximum step is clamped to 1 to 5 ps, and rung 2 divides the clamped step. Rung 1
       moves the stop time and the data edges 0.37 ps later. The clock edges and the measurement
       windows stay where they are.
     - ``stimulus::tests::nudge_moves_data_and_stop_only`` and ``maximum_step_stops_at_five_ps``;
       ``data_nudge_clears_a_breakpoint_failure`` in ``tests/spice.rs`` (the DFFHQNx3 case at a
       2.5 ps step fails with its data edge at 5016 ps and passes at 5016.37 ps). With the clamp,
       every arc of ``make`` ran at rung 0 (CI on a clean clone at commit a206d56,
       2026-12-22). In that run's playback, DHLx2 clock to Q at ss failed at rung 0 exactly at
       its data edge (20769 ps, 56.6 ps and 65.2 fF, 5 ps step) and passed at rung 1. The count of accepted time
       points at rung 1 stays a listed miss (``test:stop_nudge_changes_the_time_points``). Closed.
   * - DR-19
     - medium
     - The fourth review: a whole sweep run again at a higher rung can break a point that passed
       below. DFFHQNx3 at tt_0p60v with its data edge at 5016.625 ps passes at 5 ps and fails at
       1.25 ps with and without gear, so the job fails if any other point of the arc needs rung
       2.
     - Within rungs 2 and 3, a point that fails with a timestep too small at a breakpoint of its
       stimulus is run again up to three times with its data edges and stop time moved a further
       0.06, 0.12 and 0.18 ps before it counts as failed. This changes no solver setting, so a
       table still holds one setting. Each point records its retries, and the parameter file
       counts them per arc edge.
     - ``stimulus::tests::retry_moves_data_and_stop_only``; ``ladder::tests::retries_are_bounded_and_apart``,
       ``point_failing_every_retry_fails_its_rung`` and ``breakpoint_failure_only_at_a_breakpoint``;
       ``retry_clears_a_flop_breakpoint_failure``, ``retry_clears_a_latch_breakpoint_failure`` and
       ``latch_breakpoint_failure_below_rung_2_climbs`` in ``tests/spice.rs``;
       ``retry_move_keeps_the_measured_values`` in ``tests/retry_move.rs``. At 56.6 ps our plan
       puts the data edge 0.255 ps off the review's 1.25 ps lattice, so the flop test runs
       56.396 ps, which keeps the settle time of 3304 ps and puts the data edge at 5016.37 ps on
       the lattice. DHLx2 at ss, 56.6 ps and 65.2 fF passes at rung 2 without a retry, and the
       latch test runs 5.75 fF, where the third clock opening (3369.5 ps) lies on the 0.66 ps
       lattice of the data ramp before it. Both placements fail at rungs 2 and 3 without the
       retry and pass on their first. The three moves changed the delays and slews of DFFHQNx3
       at tt_0p60v, 56.6 ps and 65.2 fF by at most 4.7e-8 relative. ``aleff characterise``,
       ``fit`` and ``playback`` over all seven corners at commit 80a48bf retried no point. Closed.
   * - DR-20
     - high
     - A trial at the third review, in batch ngspice on INVx1 at tt: PHIG of nmos_rvt moved from
       4.372 to 4.40 by ``altermod`` gave 15.003 ps sent after ``reset`` and exactly the nominal
       13.863 ps sent before it. On the OSDI cards a ``reset`` drops every earlier ``altermod``
       with no message.
     - Each sample sends ``reset`` first and its ``altermod`` lines after the point's alters, in
       ``mismatch::run_sample``, the one place that sends them.
     - ``large_phig_shift_moves_the_delay_after_reset`` in ``tests/mismatch.rs``: DFFHQNx1 at tt,
       20 ps and 2.88 fF, every nmos copy three sigma up and every pmos copy three sigma down,
       falls in 248.18 ps against 66.94 ps, and the nominal sample after it gives the nominal
       delays bit for bit. ``altermod_before_reset_is_dropped_in_ngspice`` sends the same lines
       in batch ngspice before a ``reset`` and gets exactly the nominal delay. Passing.
   * - DR-21
     - high
     - ``report_checks -through icg/GCLK`` finds no path, because the ICG sits in the clock
       network.
     - The query names flip-flop pins only, and the step requires the ICG's GCLK in the clock
       part of the ``full_clock_expanded`` report.
     - ``netlist_without_the_icg_fails`` in ``tests/path.rs``: OpenSTA times the mapped netlist
       with its four ICGx2 removed, finds the path from the clock port straight to ff15/CLK, and
       the step fails on its clock part. ``path::tests::clock_part_without_the_icg_fails`` does
       the same on a report with the ICG rows cut. ``aleff path`` at every corner. Passing.
   * - DR-22
     - high
     - DFFHQNx1 at tt, 20 ps and 2.88 fF, 300 drawn samples: the slowest reached 1.9 times the
       nominal delay, and one was still 32.9 mV from its rail at the end of its window, which
       fails the measurement and the run with it.
     - Sample edges are two settle estimates apart, the batch decks take the same plan, and a
       sample whose measurement fails runs once more with its window doubled and is counted. A
       sample that fails again is a functional failure, named with its draws and counted, never
       dropped.
     - ``sample_that_settles_only_in_the_doubled_window_is_rerun_and_kept`` in
       ``tests/mismatch.rs``: at 46.08 fF with edges one settle estimate apart, the three-sigma
       sample fails, runs again at two and passes (690.8 and 905.9 ps), and a five-sigma sample
       that stores no new value fails both and is kept with both reasons. ``aleff mismatch``
       prints its re-run samples and functional failures. In the CI run at commit 667e15d
       (100 samples of DFFHQNx1 and of ICGx2 at tt, seed 1) no sample needed the doubled window
       and none failed. Passing.
   * - DR-23
     - medium
     - In one session, after ``reset`` with no new ``alter``, the next run took the deck's own
       1 fF load and edges, so a sample sent as reset, saves, altermod, tran would measure the
       wrong point.
     - Each sample sends ``reset``, the saves, the point's alters, the ``altermod`` lines, then
       ``tran``.
     - ``sample_runs_at_its_own_point_after_reset`` in ``tests/mismatch.rs``: two samples in one
       session, the second after a reset, give bit for bit the delays of the sweep's own run of
       the deck at 20 ps and 2.88 fF, and at 80 ps and 11.52 fF, which lie more than 10 ps
       apart. Passing.
   * - DR-24
     - medium
     - A review of the parts then to be built: signoff's arcs check takes the ICGx2 fall delay
       from CLK=1 ENA=0 SE=0, the latch holding 1 while disabled, a state the plan did not sweep.
       At 320 ps and 1.44 fF it is 58.23 ps against 57.18 ps enabled at tt, and 71.23 against
       69.81 ps at ss.
     - The fall is swept over the three enabled states and the disabled state holding 1 (ENA and
       SE dropped while CLK is high), and each table takes the slowest state per point.
     - ``stimulus::tests::clock_gate_states_and_their_windows`` (the four fall states and the three
       rise states of the ICGx2 sequence), ``slowest_of_three_and_four_states_in_every_order``;
       signoff's arcs items of ICGx2 at every corner. The fifth review's runs (below) give
       58.176 and 71.195 ps for the held 1 at that point.
   * - DR-25
     - medium
     - A review of the parts then to be built: in the report's own-tau model every corner's
       factor on tau can be multiplied by one number and g and p divided by it with no change to
       any prediction. On DFFHQNx1 CLK to QN fall over 112 fit points the Jacobian's condition
       number was 5.7e16 with every factor free and 342 with tt's factor at 1, with the same worst
       fit error, so the error alone does not show that g and p are arbitrary.
     - tt's factor is 1 and the other six are fitted. The fit fails when its Jacobian, columns
       scaled to unit length, has a singular value below 1e-12 of the largest, at the start or at
       the least.
     - ``study::tests::own_tau_with_every_factor_free_is_rank_deficient`` (the seven-corner case
       fails with every factor free and recovers g, p and the factors with tt's pinned),
       ``own_tau_of_a_normalised_arc`` (the same for the inverters' form) and
       ``moving_factor_passes_own_tau_only``; the own-tau column and factors of
       ``reports/summary.md``. Closed.
   * - DR-26
     - medium
     - The fifth review (below): with ICGx2 disabled in its first cycle, the latch charges only
       when the first enabled state is set, and that state's rise came out slowest at all 47
       points run, by up to 0.457 ps at ss, 5 ps, 1.44 fF (23 % of the bound), although the
       three enabled states are electrically the same. A state set S/2 - 25 ps before the rise
       was 30 to 35 ps from losing the captured value at tt, ss and tt_0p60v.
     - The clock gate's first cycle is enabled and not measured, so the latch holds 1 from
       power-up. Side pins move as soon as the clock's fall ramp has ended, which leaves the
       flat part of the low phase, at least k (80 + 30 C) ps less the side ramp, before the next
       rise. No change in a low phase disables the gate, so the latch does not move inside a
       measured fall, where the review saw a disabling change slow a heavy fall by 0.755 ps.
     - ``stimulus::tests::clock_gate_states_and_their_windows`` (first state enabled, every change
       in a low phase to an enabled state). In ``make`` at commit 56717f8
       (2026-12-22) the three enabled rises of ICGx2 agree within 0.205 ps over every point and
       corner, the largest at tt_0p60v, 5 ps and 23.04 fF with a 4.1 ps maximum step, and within
       0.01 ps at that point at tt.
   * - DR-27
     - medium
     - The fifth review: SDFHx2's side pins set S/2 before the rising clock slowed the store-1
       QN fall by 0.476 ps at ss (5 ps, 2.88 fF), 0.443 ps at tt_0p60v and 0.120 ps at tt
       against side pins set 400 ps ahead.
     - The scan flip-flop's side pins move once the clock's fall ramp has ended, which leaves
       at least k (80 + 30 C) ps less the side ramp before the rise. The review assumed a
       corner factor k of 1.47 at ss where our settle estimate uses 2.85, so our own margins at
       ss are about twice the review's.
     - ``stimulus::tests::flop_states_alternate_the_stored_value``. In ``make`` at commit 56717f8 the
       four states of one stored value agree within 0.185 ps over every point and corner (QN
       fall at tt_0p60v, 5 ps, 1.44 fF).
   * - DR-28
     - high
     - The fifth review: the disabled state holding 1 is the slowest ICGx2 fall only up to 80 ps
       and at 320 ps with 1.44 fF. At 320 ps from 5.76 fF up the enabled states are slower, by up
       to 2.8 ps (tt_125c, 92.16 fF), and there the held 1 falls with a slew up to 3.5 ps
       smaller, so the slowest delay and the largest slew come from different states.
     - Each point's delay and slew both come from the state with the slowest delay, as signoff
       simulates the slowest state that a table without ``when`` allows. The state is recorded
       with every measured edge.
     - ``record::tests::slowest_of_three_and_four_states_in_every_order`` (the slew goes with the
       slowest delay's state); signoff's arcs items of ICGx2 at every corner, which pass in
       ``signoff run`` at commit 56717f8. In that ``make`` the held 1 was the slowest fall at 91
       of the 112 fit points, and the enabled states fell later by up to 2.83 ps (tt_125c,
       320 ps, 92.16 fF).
   * - DR-29
     - low
     - The fifth review: at 320 ps the drop of ENA and SE while CLK is high came while CLK was
       still at 0.65 to 0.82 of VDD. The held 1 survived in every run, and a drop at 0.3 of the
       ramp lost it.
     - The drop starts 0.3 maximum steps after the rising clock ramp has ended, when the latch
       has closed, and ends at least k (80 + 30 C) ps less the side ramp before the fall, inside
       the range of drop times that the review found to give the same fall within 0.03 ps.
     - ``stimulus::tests::clock_gate_states_and_their_windows`` (every drop starts after the rise
       ramp and ends before the fall). Closed.
   * - DR-30
     - medium
     - Our own runs and the fifth review: SDFHx2 at tt, 5 ps and 92.16 fF stopped with a timestep
       too small on node ``x1.n_m0_g`` in the middle of a 25 ps side ramp at the 5 ps step, with
       and without ``abstol=1e-10``, and again at the 1.25 ps step. A batch run at a 2.5 ps step
       stopped where a side ramp began exactly on a clock corner.
     - A side ramp lasts ten maximum steps or 25 ps, whichever is longer, plus 0.3 steps, and
       starts 0.3 steps after the clock corner or window end before it. The cell also runs with
       ``abstol=1e-10``, measured in Solver settings.
     - ``stimulus::tests::flop_states_alternate_the_stored_value``. In ``make`` at commit 56717f8
       every SDFHx2 job ran at rung 0 but ff, where 320 ps and 92.16 fF stopped inside the SE
       ramp and the sweep passed at rung 1. In its playback SDFHx2 climbed to rung 1 at ff,
       tt_0p60v and tt_125c, and ICGx2 at tt_125c. The pins of one change now ramp one after
       the other, because SDFHx2 at ff (56.6 ps, 65.2 fF) stopped 3.5 ps after D and SI ended
       their ramps together and passed with SI 1.5 ps later, and at tt_m40c (20 ps, 92.16 fF)
       stopped 7.6 ps after they ended 1.5 ps apart. Signoff's own runs of SDFHx2 at tt_m40c
       stop on the same node, which stands as a tool row on the pending list.
   * - DR-31
     - high
     - A review of the constraints: OpenSTA's setup-limited shortest period of the shift register
       is 61.0 ps at tt, while a DFFHQNx1 chain in ngspice fails at 74 ps because its 37 ps high
       phase ends before the slave has switched QN. The limit is pulse width, which the library
       does not carry.
     - The setup model is checked on a pair of flip-flops behind their own ICGx2s, with the
       capturing clock offset by d, and both views' smallest d are compared.
     - Not built yet: ``designs/setup_pair`` stands on the pending list as
       ``unbuilt:setup_pair``. The timed path now reads its reports where the capturing D is a
       setup check (``path::tests::report_of_a_checked_path_reads_as_the_unconstrained_one``).
   * - DR-32
     - high
     - A review of the constraints: one pin at one corner takes 408 to 436 runs, the first points
       of a table 14 to 18 each, and a sample with SDFHx2's select pin came to 29.8 CPU minutes
       against its line of 15.
     - CI's sample is DFFHQNx1 D at tt and ss and ICGx2 ENA at tt, SDFHx2 stays out of CI, and
       lines are set from counted and timed runs.
     - The CPU line of ``aleff constraints`` in the CI log, and its count of runs: 1227 runs in
       21.03 CPU min in the clean-clone run at e8891b3, over the line, so it stands on the
       pending list. In ``make constraints`` a timing type of SDFHx2's SE took 400 to 424 runs
       at one corner for its two states, against 194 to 222 for every other pin. Our first
       run of DFFHQNx1 D at tt took 406 runs for its two timing types, 15 for the first point of
       each and 9 to 13 for the others. The runs use a maximum step of at least 2.5 ps, because a
       setup run at tt (20 by 20 ps, 0.72 fF) took 2.43 CPU s in batch ngspice at a 1 ps step and
       0.63 s at 2.5 ps, and its two clock-to-QN delays moved by 0.015 and 0.024 ps.
   * - DR-33
     - medium
     - A review of the constraints: a hold fault that takes the separation as clock minus data
       inverts the bracket, so the bisection reaches its run limit and the job fails, a crash and
       no catch. A setup value 40 % low is caught only at one grid point.
     - hold_sign_flipped negates each hold value after its bisection and leaves the stimulus
       alone. setup_from_ramp_start writes each setup value half a data ramp (slew / 1.6) too
       small.
     - Both ``[[fault]]`` entries of ``signoff/aleff.toml``. The hold fault rebuilds with
       ``aleff constraints`` on DFFHQNx1 at tt, every run served from the copied cache. The setup
       fault is planted in the Liberty writer, because the seven-term form cannot follow a term
       linear in the data slew: on the tt values the shifted tables missed their own fit points
       by 2.42 and 2.41 times the bound, so ``aleff constraints`` would have left them out and
       failed the build.
   * - DR-34
     - medium
     - A review of the constraints: the ladder's first rung and the breakpoint retry move the data
       edges by 0.06 to 0.37 ps, more than the bisection's 0.1 ps resolution.
     - In constraint runs no rung or retry moves an edge. The maximum step is scaled by 0.97 from
       rung 1 up, and by 0.94, 0.91 and 0.88 on the three retries.
     - ``constraint::run::tests::every_rung_and_retry_keeps_the_separations`` (every rung and
       retry places both separations within 0.001 ps and changes its step or method). Two runs of
       DFFHQNx1 at tt stopped with a timestep too small at rung 0 and passed at rung 1.
   * - DR-47
     - high
     - Constraint runs met a pin held only since a 0 V power-up, so DFFHQNx1 D setup read 1.5 ps
       short at tt.
     - Every run starts from an open-phase operating point.
     - ``held_pin_setups_match_the_liberty``. Open: the shunted stand-in at tt_m40c.
   * - DR-48
     - high
     - Hold was bisected with the pin held since the operating point. A pin changed in the cycle
       before asked 0.3 to 6 ps more.
     - Every hold run follows a cycle that stores the other value.
     - ``changed_pin_holds_match_the_liberty``.

Second review
-------------

A second review read the plan and the specification without simulating, and raised two cases.
Both held for the plan as it then stood, and both are now findings of the table above.

The first case is DR-13. The frozen model carries a at its tt value, and our own fits show that a
does move with supply. On DFFHQNx1 the delay's a is 0.039 (rise) and 0.044 (fall) at tt, 0.005
and 0.009 at 0.80 V, and 0.124 and 0.127 at 0.60 V, while g stays within 0.04 of its tt value at
those corners. tt's g, p, a, b and c with each corner's own tau miss that corner's fit points by
1.3 to 5.5 times the bound. These figures come from the parameter files that ``make`` wrote at
commit 201a1be (2026-12-22), evaluated with the sequential arcs' form. They show that the frozen
figure alone cannot answer the study's question. The joint fit that can is part of the report,
``aleff report``, whose results are in the README.

The second case is DR-14. ``aleff playback`` at commit 201a1be (2026-12-22) measured the
inverters' worst unseen error at 3.96 to 4.92 times the bound for INVx1 and 5.35 to 6.20 for
INVx4, every corner's worst at 226 ps. The form that is to pass has not been built, and the rows
stay on the pending list until it is.

Third review
------------

The fit of the normalised form was reviewed before it was written, by one reviewer who saw the
requirements and the plan and worked concrete cases through three readings of the plan's rule,
with their own least-squares scripts over our measurements of ``make`` at commit c977f9a and
their own batch ngspice decks (none of them committed). The findings are DR-15 to DR-17.

.. list-table::
   :header-rows: 1

   * - Reading
     - How g and p are found
     - Worst unseen, INVx1 delay / slew
     - Worst unseen, INVx4 delay / slew
   * - A
     - line through the 5 and 20 ps rows, then f1 to f4 with it held
     - 2.13 / 0.66
     - 3.03 / 1.07
   * - B (taken)
     - all six together on the fit set, from A
     - 0.42 / 0.42
     - 0.41 / 0.33
   * - C
     - A and the G fit alternated to a fixed point
     - 0.40 / 0.44
     - 0.52 / 0.29

The figures are the worst over all seven corners and both edges. Rows A and C come from the
scripts that prepared the proposal, and the review reproduced A on the two cases it worked
through (INVx4 rising at tt and INVx1 falling at ss). Reading B started from A and
from g = p = 1 with G = 0 reached the same solution to 3e-9 on all 56 fits, and 1679 of 1680
random starts reached it too. The one that did not stalled where g h + p <= 0, which the fit
refuses, so we always start from A. Reading C needed 120 to 1195 alternations and gained nothing.
Our playback of B at commit 9c6e7e0 agrees with the review's figures: the worst delay errors are
0.419 (INVx1) and 0.405 (INVx4), the worst slew errors 0.423 and 0.329.

Fourth review
-------------

The retry ladder and the maximum step were reviewed before the change was kept, by one reviewer
who saw the requirements and the plan and ran 709 batch ngspice decks of its own (none of them
committed) on DHLx2 and DFFHQNx3 at tt, tt_0p60v and ss. The proposal under review clamped the
step to 5 ps and moved the whole stimulus at rung 1. The review kept the clamp and replaced the
move, and its findings are DR-18 and DR-19.

.. list-table::
   :header-rows: 1

   * - Case
     - Unmoved
     - Whole stimulus moved 0.37 ps
     - Data edges moved 0.37 ps
   * - DFFHQNx3, tt_0p60v, 56.6 ps, 65.2 fF, 2.5 ps step
     - fails at 11624 ps
     - fails at 11624.37 ps
     - passes
   * - the same with the data edge on the 1.25 ps lattice, 3 placements
     - 3 of 3 fail
     - 3 of 3 fail, with gear too
     - 3 of 3 pass
   * - stop time 1e-6 ps after a clock breakpoint, 3 decks
     - 3 of 3 fail at the stop
     - 3 of 3 fail at the stop
     - passes with the stop moved alone

Moving the data edges changed the measured delays by at most 2.2e-5 ps, and moving every edge
changed nothing to 1e-6 ps. The step itself moves them more, by up to 0.99 ps between a 10 and a
5 ps step over the review's sweep (0.08 of the bound), which is why a table still never mixes
steps. On the DHLx2 case of DR-18 a run took 0.79 CPU s at 5 ps and 1.47 s at the old quarter
step (2.38 ps).

Three findings were not taken. The per-point limit on time points is already set from each run's
own stop time and step, after the clamp and the rung, so a run that is halted on the count still
climbs the ladder. The parameter file records each arc's rung by number, not its content. And gear
rescued none of the failing cases, which we keep as the last rung anyway.

Fifth review
------------

The clock gate's stimulus, and the side-state sequence that SDFHx2 shares with it, were reviewed
before they were kept, by one reviewer who saw the requirements and the plan with the proposed
sequence, and ran 84 batch ngspice decks of its own (none of them committed) on ICGx2 and SDFHx2.
The proposal set each side state S/2 before the rise, started the clock gate disabled, and gave
the scan flip-flop one settle time low. The findings taken are DR-26 to DR-29. DR-30 comes from
our own first runs of SDFHx2 and from the same review.

Five findings confirmed the proposal and changed nothing. The latch of ICGx2 is forced by its
transparent phase at power-up, and GCLK was within 0.005 % of VDD at the first measured rise at
every corner. A state that does not enable gives no GCLK edge, and a window placed on one fails
its point (``stimulus::tests::disabled_clock_gate_edge_fails_and_is_not_skipped``). Swapping ENA
for SE in one low phase moved the rise by under 0.001 ps. GCLK has left its rail by 1.0 to 1.58 %
at the 50 % crossing of a 5 ps clock ramp at 1.44 fF, and the start-rail check is made where the
input ramp begins, so those points pass. SDFHx2's QN edges started within 0.01 % of the opposite
rail, and the four states of one stored value differed by at most 0.11 ps.

.. list-table:: ICGx2 CLK to GCLK fall from the review's runs, slowest enabled state against the held 1
   :header-rows: 1

   * - Corner
     - Slew, load
     - Enabled (ps)
     - Held 1 (ps)
     - Enabled slew (ps)
     - Held 1 slew (ps)
   * - tt
     - 5 ps, 1.44 fF
     - 14.672
     - 14.868
     - 8.307
     - 8.446
   * - tt
     - 320 ps, 1.44 fF
     - 57.178
     - 58.176
     - 15.838
     - 14.215
   * - tt
     - 320 ps, 5.76 fF
     - 67.316
     - 66.554
     - 28.467
     - 25.276
   * - ss
     - 320 ps, 1.44 fF
     - 69.808
     - 71.195
     - 22.104
     - 20.688
   * - tt_125c
     - 320 ps, 92.16 fF
     - 221.187
     - 218.362
     - 356.090
     - 354.963

The review did not run mismatch samples, setup sweeps at ff, tt_0p80v or tt_m40c, or SDFHx2 at
ff, tt_0p80v, tt_m40c and tt_125c.
