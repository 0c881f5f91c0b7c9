=============
Design review
=============

1. Method
=========

The plan was examined before any design work, with only the specification
and the plan in hand. It was read against the specification, concrete cases
were worked through it step by step at the worst corner with real loads, and
its budgets were recomputed. A fault was reported only when its failing case
could be shown, and the plan was fixed after this first review. A second
review of the statistical gates found its three cases by reading the plan
alone, and nothing was simulated for it. Severity is high where a wrong figure
could pass sign-off or CI could not run as planned, and medium where a stale
or wrongly named result could be written.

2. First review
===============

The first review found the eight cases below. The last column names the test,
CI step or run that covers the fix in the project now. A part that is not
built yet is named with its row in ``signoff/pending``.

.. list-table:: First review
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The sg13g2_nand4_1 D-Y fall at slow_1p08V_125C (2507 ps, 300 fF)
       needs about 9.6 ns after the ramp starts. A deck whose window closed
       earlier, or that stopped on a convergence error, counted as a miss.
       The arc was left out without a measured error, and coverage still
       passed on the discovered assignment.
     - high
     - A job that cannot give a value fails its stage and the run, and the
       error names the deck and its log. Only a measured miss is left out,
       and it is listed with its error. Coverage compares the kit arcs with
       the written Liberty at every corner.
     - ``tests/test_edges.py``, the cut-transient case
       (``test_short_window_fails``) and the garbled-card cases
       (``test_garbled_card_fails``), against ``vexarc/spice/runner.py``.
       ``tests/test_coverage.py`` (``test_missing_arc_fails``) and
       ``tests/test_cli.py`` (``test_coverage_without_library_fails``)
       against ``vexarc/liberty/coverage.py``, and the coverage step of
       every ``vexarc run``.
   * - 2
     - The POCV reseed check repeated every step of what it checked. Decks
       that name mos_tt instead of mos_tt_mismatch give zero sigma under
       both seeds, and the seeds agree. Rise and fall swapped, a factor of 2
       in the estimator, sigma in ps under a ns unit, or early and late
       swapped would repeat in the check too. For nand4_1 D-Y the fall sigma
       is 1.9 to 2.8 times the rise sigma, so a swap is a real error.
     - high
     - A Monte Carlo deck that names no _mismatch section, or a point with
       no spread, fails the stage. One gate per edge has OpenSTA read the
       written Liberty in pocv normal mode at 2507 ps and 300 fF, and the
       sigma it applies must lie within 15% of the plain sample sigma of the
       check run's raw delays.
     - ``vexarc pocv config/sample.toml`` in CI on sg13g2_nand4_1 D-Y, both
       edges and both senses. ``tests/test_pocv.py``
       (``test_a_deck_without_a_mismatch_section_fails``,
       ``test_zero_spread_fails_and_a_spread_just_past_it_passes``,
       ``test_sta_points_take_each_kind_from_its_edge_member_and_a_missing_sense_fails``)
       and ``tests/test_sta_pocv.py`` (the applied sigma against a hand
       interpolation, with doubled, swapped-edge and swapped-sense values
       far outside).
   * - 3
     - With 200 samples the plain sigma has a relative standard error of 5%,
       and the difference of two seeds has a spread of 7.1%. A correct table
       then fails the 15% bound at about 3.5% of points, over about 10,500
       comparisons in a full run. The six-term fit removed little, because
       every point of a sample shares its device draws, and it missed the
       rise of relative sigma at 2507 ps and 1 fF by 30% to 50%.
     - high
     - Each point's delay is regressed on the drawn delvto, factuo, w and l
       of every device (the instance @-parameters). Sigma squared is the
       variance explained under the kit's mismatch sigmas plus the residual
       variance. The fit and its chi-square gate are dropped, and the POCV
       report gives the seed-to-seed spread measured on the CI arc as the
       basis of the bound.
     - ``tests/test_pocv.py`` (``test_estimator_recovers_sigma_within_its_expected_error``,
       ``test_estimator_is_unbiased_with_a_large_residual``), and the seed
       spread of ``reports/pocv.md`` from ``vexarc pocv config/full.toml
       --spread``.
   * - 4
     - At about 2% stage sigma the late derate is 1.06 at depth 1 and 1.021
       at depth 8. A table of 1.00 misses by 5.7% and 2%, a doubled table by
       5.7%, and the depth-1 value kept at every depth by 3.8% at depth 8.
       All of these pass the 10% whole-path bound. A derate growing
       linearly with depth failed only with an exaggerated slope, and the
       written AOCV file was never read back.
     - high
     - The whole-path gate stays. A variation-part gate compares the
       derated minus nominal OpenSTA arrival with mean ± 3 sigma minus
       nominal of the fitted Monte Carlo, within 15% or 1 ps, using the
       derates read back from the written AOCV file.
     - ``vexarc aocv config/sample.toml`` in CI on the sg13g2_nand4_1
       chain, and the ``linear_depth_derate`` entry of
       ``signoff/sample.toml``, which the variation-part gate must catch at
       depth 8. ``tests/test_aocv.py`` holds each gate just inside and just
       past its bounds.
   * - 5
     - The CI sample had eight cells at typ but only nand4_1 at four more
       corners. signoff judges every listed cell at every corner of a
       configuration, which gave 28 failing presence items. ABC stopped on a
       library of nand4_1 alone, because it holds no inverter and no buffer.
     - high
     - ``signoff/sample.toml`` holds one cell set (nand4_1, mux2_1, inv_1,
       nand2_1 and buf_8) at three corners with its own locked limits.
       sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_buf_8 are placed in every
       written library.
     - CI step ``signoff run signoff/sample.toml`` in ``.ci/run``, run whole
       on the sample of ``config/sample.toml`` (sg13g2_inv_1,
       sg13g2_nand2_1, sg13g2_nand4_1, sg13g2_mux2_1 and sg13g2_buf_8 at
       typ_1p20V_25C). The slow and fast corners (flight corners) are not
       built yet and stand as
       ``sample:liberty:slow_1p08V_125C/present`` and
       ``sample:liberty:fast_1p32V_m40C/present``. Mapping the adder at
       every sample corner is not built yet (timed paths,
       ``project:unbuilt:timed_path``).
   * - 6
     - The kit grid already misses 5% between points at 951.9 ps and
       12.2 fF, so refinement is certain. Every deck held every slew, so one
       added slew changed the key of every deck and the whole grid ran
       again. With centre checks and one refinement round CI came to 50 to
       70 minutes on two cores, and the doubled-length fault ran about
       27 minutes of nand4_1 decks again in its copy.
     - high
     - A deck holds one member, one load and one block of slews, so
       refinement adds only new decks. The refined grids of the full run
       are committed in config/grids, and CI runs one centre pass from them.
       The build of the doubled-length fault remakes only the typical
       nominal tables of nand4_1.
     - The deck split is in ``vexarc/spice/deck.py`` and
       ``PointStore.missing`` in ``vexarc/characterise/nominal.py``, and
       ``tests/test_refine.py`` (``test_refinement_asks_only_for_new_points``)
       checks that refinement asks only for new points. ``.ci/run`` prints
       the minutes of every step. The refined grids of the eight cells are
       in ``config/grids``. Pinned to two cores, the CI run at commit
       4ae09e932fdc took 30.6 minutes: 19.1 for the sample build from the
       committed grids with one centre pass (2222 core-seconds,
       ``reports/nominal-typ_1p20V_25C.txt``) and 10.6 for signoff, whose
       rebuild of the doubled-length fault reran only the 76 decks of
       sg13g2_nand4_1.
   * - 7
     - cornerMOSlv.lib includes the parameter files, .spiceinit loads
       psp103.osdi, and the thresholds and crossing code lie outside the
       deck text. A fix in vexarc/measure served old slews again, and a bug
       planted in measurement code never ran in a fault copy.
     - medium
     - The key also takes the content of every file that the deck and
       .spiceinit reach, the measurement request and the vexarc/measure
       source.
     - ``tests/test_cache.py``, ``test_threshold_changes_key``,
       ``test_nested_model_changes_key``, ``test_measure_source_changes_key``
       and ``test_reached_files_in_kit`` (the parameter files and
       psp103.osdi reached from cornerMOSlv.lib and .spiceinit), against
       ``vexarc/spice/cache.py``.
   * - 8
     - The output CCC of sg13g2_buf_8 is gated by net1, that of
       sg13g2_mux2_1 by net6 and that of sg13g2_xnor2_1 by net1, A and B.
       The series-parallel rule therefore wrote "!net1", "!net6" and
       "!(net1&(A|B))".
     - medium
     - An internal net is replaced by the expression of the CCC that drives
       it, recursively, or the minimal sum of products of the composed truth
       table is written.
     - ``tests/test_logic.py``, ``test_function_matches_kit``, which compares
       truth tables with the kit Liberty for all six cells of the
       specification and requires every function to name pins only, against
       ``vexarc/logic/function.py``.

3. Second review
================

The second review found the three cases below in the POCV and AOCV gates.
Each held for the plan, which had no gate for it. Each would let a wrong
sign-off figure ship, so all three are rated high.

.. list-table:: Second review
   :header-rows: 1
   :widths: 4 30 8 8 25 25

   * - No.
     - Failing case
     - Severity
     - Held
     - Fix
     - Covered by
   * - 1
     - A chain sigma halved by an error in the fitted run or its statistics
       gives a depth-1 late derate of 1.03 where about 1.06 is true. The
       variation-part gate compares the table with the Monte Carlo it was
       fitted on and passes. The whole-path gate sees 2.8% against its 10%
       bound (about 1% at depth 8), and the seed-to-seed difference is only
       a score.
     - high
     - yes
     - The variation part is also gated against the check-seed chain Monte
       Carlo, with sigma computed separately from the raw arrivals. The
       bound comes from the measured sampling spread and lies well below a
       factor of 2.
     - The check-seed variation-part gate of ``vexarc aocv`` (25% or
       1 ps), in CI on the sg13g2_nand4_1 chain, with its bound set from the
       seed-to-seed spread in ``reports/aocv.md``.
       ``tests/test_aocv.py`` (``test_halved_sigma_fails_the_check_seed_gate``).
   * - 2
     - The derates are written twice, as the AOCV text file and as Liberty
       ocv_derate groups, and playback reads only the text file. If the
       Liberty writer swaps early and late, OpenSTA reads the groups without
       a warning and both AOCV gates pass on the correct text file.
     - high
     - yes
     - The ocv_derate groups are read back from the written Liberty with
       liberty-parser, and every value must equal the AOCV file entry for
       the same cell, depth, edge and sense.
     - ``same_tables`` in ``vexarc/characterise/aocv.py``, run by every
       ``vexarc aocv``. ``tests/test_aocv.py``
       (``test_liberty_and_file_must_agree_entry_by_entry``, an early and
       late swap in the Liberty) and ``tests/test_writer.py`` (the written
       groups read back).
   * - 3
     - ocv_sigma_rise_transition and ocv_sigma_fall_transition are written,
       but the regression and the independent gate cover delay only. A
       factor of 2 or a rise and fall swap in transition sigma passes every
       gate.
     - high
     - yes
     - At one point per edge the transition sigma read from the written
       Liberty is compared with the plain standard deviation of the check
       run's raw output slews, within 15%.
     - ``vexarc pocv config/sample.toml`` in CI on sg13g2_nand4_1 D-Y, and
       ``tests/test_montecarlo.py`` (the written tables read back for both
       sigma types).

4. Later findings
=================

The cases below were found by runs after the reviews. The first three came
from the nominal tables, the next two from the timed paths and the pin
checks, the next four from the POCV decks and gates, the next four from
the AOCV chains, and the last from the cost of the nominal decks. Each
changed the method or the plan, and the method description gives the fix in
full.

.. list-table:: Later findings
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The axis of a failing centre was chosen from a quadratic through three
       grid points, which spans a kink. In the six-cell run at commit
       d05de035ca93 it put three slew points between 1.263 and 2.507 ns in
       sg13g2_nand4_1, sg13g2_inv_1 and sg13g2_nand2_1, where removing any
       one of them costs 0.2 of the threshold. The worst interval also took
       every free point first. The slew axes of sg13g2_xnor2_1 and
       sg13g2_nor3_2 were full before their last misses could be split, and
       both cells were left out (B-Y fall_transition 4.44 ps against
       3.49 ps, C-Y rise_transition 1.95 ps against 1.63 ps).
     - high
     - The four edge midpoints of each failing grid cell are simulated, and
       the axis whose edge error passes the threshold, or is the larger, is
       split. Every failing interval gets one point before any gets a
       second.
     - ``tests/test_refine.py``, the axis choice
       (``test_choose_refinement_follows_curvature``,
       ``test_edge_points_surround_each_failure``), the split order
       (``test_split_gives_every_failing_interval_a_point``) and the loop
       on made-up tables (a centre just inside and just past half the
       bound, the three-pass and full-axis ends), against
       ``vexarc/characterise/nominal.py`` and ``flow.py``. The run of the
       full configuration that wrote ``config/grids`` met every centre in
       all eight cells.
   * - 2
     - The doubled-length fault was to be caught on sg13g2_nand4_1 A-Y fall.
       The SG13G2 lv NMOS keeps 86% of its saturation current at twice the
       length (ngspice, 740 nm wide, 1.2 V on gate and drain), so at the two
       points that signoff draws for that table (18.6 ps and 64.8 fF, and
       76.2 ps and 144 fF) the faulty table moves by only -2.7% and -3.2%.
       The same arc moves by -41% in cell_fall and +71% in cell_rise at
       2507 ps and 1 fF, where signoff does not look.
     - medium
     - The fault's entry names the item of the same arc that its build
       moves past the bound, the A-Y rise slew between grid points
       (43.93 ps against 47.27 ps in ngspice at 135.3 ps and 1.6 fF, -7.1%
       against 2.36 ps allowed).
     - The ``nand4_long_output_nmos`` entry of ``signoff/sample.toml``,
       run by ``signoff run signoff/sample.toml`` in CI.
   * - 3
     - Pin capacitance counted charge that the driver never sees. The charge
       over the whole edge window divided by the swing gave sg13g2_inv_1 A
       3.749 fF, 28% above the kit, and 3.6 fF to 3.75 fF on every input of
       sg13g2_nand2_1 and sg13g2_nand4_1. It includes the Miller charge that
       each load's output swing sends back after the driver has crossed its
       threshold. sg13g2_inv_1 driving four sg13g2_inv_1 inputs (5 fF on
       each load output, 100 ps ramp) had 58.1 ps falling and 65.0 ps rising
       delay in ngspice, where OpenSTA on that library gave 68.4 ps and
       76.8 ps, 18% slow. signoff's rough capacitance item and the
       quasi-static test measured the same quantity, so neither could see
       it, and every stage of a timed path adds the error.
     - high
     - The pin capacitance is the capacitor that gives sg13g2_inv_1 the
       delay it has into four real copies of the pin, at the middle kit
       slew and load, per edge and the largest over the sensitising
       assignments. A fan-out check compares the driver's delay and slew
       into the real pins at two other slews with its tables at the summed
       written capacitance. A delay miss leaves the cell out. A slew miss,
       which no one capacitance can remove on stacked, transmission-gate
       and two-stage inputs, stands on ``signoff/pending`` by name with its
       error. signoff's capacitance item compares charge over swing, so
       both signoff configurations set ``[models] differs`` for capacitance
       with this reason, and signoff prints the item without comparing it.
       In the full configuration the check leaves
       out sg13g2_xnor2_1 (its two states of B differ by 14%) and
       sg13g2_nor3_2 (A and B falling grow with the input slew).
     - ``vexarc fanout config/sample.toml`` in CI on every written cell.
       ``tests/test_capacitance.py`` against a second deck written by hand
       (``test_written_capacitance_gives_the_real_delay``,
       ``test_swapped_edges_show``). ``tests/test_fanout.py``, a
       capacitance just past the bound in both edges, rise and fall kept
       apart in both orders, and a missing edge, missing vector or garbled
       waveform. The ``pin_capacitance_high`` entry of
       ``signoff/sample.toml`` (every capacitance written 35% high) must
       fail the check.
   * - 4
     - The slowest path that OpenSTA reports on the mapped two-bit adder
       can be false. At typ_1p20V_25C on the CI sample library the worst
       path ending rising at an output, b0 falling to s1 rising at
       675.76 ps, has no assignment of a0, a1, b1 and cin that moves every
       net of it with its edge, so no deck can simulate it. A deck that
       held the other inputs at any fixed value timed some other path.
     - medium
     - OpenSTA lists 20 paths per report, slowest first, and the first that
       some assignment sensitises is simulated. A statically sensitised
       path (every other input of every path cell held still) is preferred,
       and a path through reconvergent logic is taken dynamically and
       marked so. The false paths above it are named in the report with
       their arrivals.
     - ``tests/test_paths.py`` (``test_false_path_is_passed_over``,
       ``test_side_inputs_read_by_hand``), and ``vexarc paths
       config/sample.toml`` in CI.
   * - 5
     - One pin capacitance cannot give OpenSTA the driver's slew into real
       pins with a light receiver load. With 5 fF on each of four driven
       copies, over the six kit slews that the capacitance method does not
       use, no pin edge of any CI sample cell has a capacitance that keeps
       sg13g2_inv_1's delay within 5% or 2 ps and its slew within 10%, and
       at the written value the slew is up to 31.1% fast (sg13g2_mux2_1 S
       rise), 25.5% on sg13g2_inv_1 A itself. With 64.8 fF, 11 of 22 pin
       edges have such a capacitance. OpenSTA 3.1.0 reads
       ``receiver_capacitance1`` and ``receiver_capacitance2`` but applies
       neither in any of its delay calculators, so a two-capacitance
       receiver model does not reach the timing.
     - high
     - None built. The gate that asked for this slew at a light load would
       leave every sample cell out, the inverter and buffer that ABC needs
       among them. The slew and the receiver stage are now reported per pin
       edge with their sign and carry no bound, and the two chain checks
       gate their effect on timing (section 6, case 2).
     - ``reports/capacitance-study.md`` (its section on the slews the method does not use),
       ``reports/capacitance.md``, and ``vexarc paths``, ``vexarc regime``
       and ``vexarc fanout-chain`` on ``config/sample.toml`` in CI.
   * - 6
     - The planned Monte Carlo deck carried all four sigma slews in one input
       waveform per load, so one transient held both the 18.6 ps and the
       2507 ps ramps and had to keep the 2 ps step of the fastest. One deck
       of sg13g2_nand4_1 D-Y took 4.6 core-seconds, which over 400 decks a
       member and about twenty members of the full configuration is some
       ten hours of one core.
     - low
     - The deck still holds one cell copy and one draw, and its control
       section runs one transient per load and slew, each with the maximum
       step that the nominal deck gives that slew and load. The same deck
       took 2.5 core-seconds.
     - ``tests/test_montecarlo.py`` (one transient per load and slew, each
       with its own maximum step), against ``vexarc/spice/deck.py``.
   * - 7
     - OpenSTA 3.1.0 merges the slew at a cell output over every timing arc
       into that pin, the arcs disabled by a ``when`` that the tied inputs
       make false included. On a copy of the CI sample library in which each
       of the three sg13g2_mux2_1 S groups had its own constant sigma
       tables, the delay sigma applied with A0=0 and A1=1 tied was that of
       the ``!A0&A1`` group, but the late rise slew sigma was that of the
       disabled ``A0&!A1`` group. A transition gate read through OpenSTA
       would judge another group's table.
     - medium
     - The delay sigma is read through OpenSTA, and the transition sigma is
       read back from the written Liberty at the gate point and compared
       with the plain sigma of the raw output slews.
     - ``vexarc pocv`` on every written timing group of the full
       configuration. The limit is stated on ``applied_sigma`` in
       ``vexarc/sta/pocv.py``.
   * - 8
     - The 4x4 sigma grid (kit slews and loads 1, 3, 5 and 7) did not hold
       sigma between its points. In the reseed check of sg13g2_nand4_1 D-Y
       the two seeds agreed within 1.4% at all 16 grid points, but at
       1574 ps and 73.5 fF the check sigma of rise_transition was 4.68 ps
       against 6.01 ps interpolated from the written table, 1.33 ps against
       the 1 ps bound, and cell_rise missed by 11.5% at 1574 ps and
       204 fF. A 100-sample run of four members on the 7x7 kit grid found
       delay sigma off by up to 1.04 times the bound on the 4x4 grid, and
       transition sigma off by 3.27 times, and still by 1.57 times on the
       whole 7x7 kit grid (rise_transition at 1885 ps and 144 fF).
     - high
     - The sigma grid is kit slews 1, 3, 4, 5, 6 and 7 by kit loads 1, 2,
       3, 5 and 7, which keeps delay sigma of the four members within 0.77
       of the bound. Transition sigma is left out of every written library
       and stands on ``signoff/pending`` with its error.
     - ``reports/sigma-grid-study.md`` (``scripts/sigma_grid_study.py``),
       and the reseed check of ``vexarc pocv`` on the CI arc and on every
       written timing group of the full configuration.
   * - 9
     - The draws of a Monte Carlo deck were standardised by the device sizes
       of the kit netlist, while the deck writer could simulate another
       size. In the CI run at commit 79c54eb the planted fault that doubles
       the length of sg13g2_nand4_1's output-side NMOS made the draw check
       fail its build (xn0_delvto spread 0.699 in kit sigmas against
       1 ± 0.301), so signoff saw no build and counted no catch.
     - medium
     - The deck writer's ``device_params`` gives the parameters that every
       deck writes, and the draws are standardised by the same sizes, so a
       changed device stays consistent and the arcs check judges it.
     - The ``nand4_long_output_nmos`` entry of ``signoff/sample.toml``, whose
       patch changes ``device_params``, in the CI run at commit 2869999
       (faults 3 of 3). Its build has since written no sigma tables
       (``--no-sigma``), to save seven minutes of CI's two cores, so no
       test now runs this case.
   * - 10
     - OpenSTA 3.1.0 keys a cell delay derate by the edge at the arc's
       input: ``Search::timingDerate`` takes the arc's from-edge for cell
       delays and its to-edge for checks. On a copy of the CI sample library
       with ``set_timing_derate -cell_delay -rise -late 2.0``, the first
       stage of the sg13g2_nand4_1 chain (D rising, Y falling) doubled to
       629.16 ps and the rising second stage kept 235.48 ps. A table whose
       ``rf_type`` names the arc's output edge, played back with the same
       edge, would derate every inverting stage with the other edge's value.
     - medium
     - ``rf_type`` is the edge at the arc's output, as ``cell_rise`` and
       ``cell_fall`` are. The playback sets an inverting arc's fall table as
       the ``-rise`` derate, and a chain of non-unate arcs is refused.
     - ``tests/test_aocv.py`` (``test_playback_by_hand``, on a hand-written
       inverter library whose rise and fall tables differ at every depth).
   * - 11
     - With an m, k and rho of its own per output edge, the fit of an
       inverting chain traded one edge against the other, because its paths
       hold rise and fall stages in nearly fixed shares at every depth. On
       the full configuration's written seed sg13g2_inv_1 got a rho of 0.955
       for rise and -0.114 for fall, and its late rise derate at depth 8 was
       1.0561 against 1.0109 for fall.
     - medium
     - The stages of a path share one rho, with m and k per output edge.
       The same chains then fit with a rho of 0.045 to 0.150.
     - ``tests/test_aocv.py``
       (``test_fit_recovers_a_negative_rho_shared_by_both_edges``,
       ``test_fit_tells_the_edges_apart``) and the fits in
       ``reports/aocv.md``.
   * - 12
     - The fit took its residuals relative to the nominal path delay, which
       weights deep paths far above the standard error of their values. On
       the full configuration's written seed it missed its own Monte Carlo
       by 1.20 times the variation-part bound on sg13g2_a221oi_1 and 1.17
       times on sg13g2_mux2_1, before any OpenSTA error.
     - high
     - Each residual is divided by the path sigma at its depth, to which
       the standard error of mean ± 3 sigma is proportional. The same data
       then fit within 0.84 and 0.87 of the bound.
     - ``vexarc aocv config/full.toml`` on every chain, in
       ``reports/aocv.md``.
   * - 13
     - NLDM tables made with straight input ramps time a stage fast when a
       cell drives it. In the full configuration's eight-stage chains with
       23.4 fF a stage, OpenSTA's nominal arrival at depth 8 was 1.6%
       (sg13g2_mux2_1) to 10.3% (sg13g2_inv_1) short of the nominal chain in
       ngspice, while each ramp-driven first stage agreed within 1.9%. On
       sg13g2_inv_1 the first stage took 109.48 ps in OpenSTA and 109.4 ps
       in ngspice, and the second, driven by the first with the same table
       slew of 83.7 ps, 118.10 ps against 128.4 ps. A multiplicative
       derate carries the same share into the variation part.
     - high
     - Built after the third review: every deck drives cell inputs with
       the edge of method section 3.1 (third review, case 1). On tables
       from that edge the depth-8 errors are -7.9% (sg13g2_inv_1), -6.2%
       (sg13g2_nand2_1), -4.8% (sg13g2_buf_8), -4.2% (sg13g2_nand4_1),
       -3.7% (sg13g2_a221oi_1) and -2.0% (sg13g2_mux2_1), and the
       nominal-chain gate of ``vexarc aocv`` holds every depth within 10%.
       The sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_mux2_1 derates still
       miss a variation-part gate and stay left out, each on
       ``signoff/pending`` with its new error.
     - ``vexarc aocv config/full.toml`` at commit f8574f4 with every chain
       played back on ramp-made tables, and at commit e09e9b6 on tables
       from the edge (the run before the three cells were left out again).
   * - 14
     - Every nominal deck integrated all of its edges over the window of its
       slowest edge, and a deck whose slews all exceeded 100 ps took a step
       of 1% of its fastest ramp. At commit 1730bf2, sg13g2_nand4_1 A-Y at
       10.64 fF with the 13 slews of its grid took 10.5 core-seconds as one
       deck and 4.4 as 13 one-slew decks, and a step of 1% of each edge's
       own ramp gave the 2507 ps edge at 1 fF a transition error of +0.68%
       at typ_1p20V_25C and +1.19% at fast_1p32V_m40C.
     - medium
     - The slews of one member and load are split into three fixed bands
       (up to 250, 900 and 2600 ps), one deck each, and each deck stops
       after the window of its band's upper bound, so a refined slew gets
       the same deck stop whichever pass adds it. Every nominal deck keeps
       the 2 ps step, widened by 2 ps per 23.4 fF of load.
     - ``tests/test_deck.py`` (a slew at a band bound in both orders, one
       slew, a band that holds no slew and gets no deck, the stop set by
       the band bound, the load step at slow slews), and
       ``reports/step-study.md`` (the largest error of the banded decks
       against the tight reference, and the core-seconds of the nominal
       step before and after).

5. Third review
===============

The third review took the plan for the input edge and the chain checks, and
worked its cases by hand on the kit netlists at typ_1p20V_25C and, for the
budget, on the CI run of an earlier commit.

.. list-table:: Third review
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Ramp-driven tables time every cell-driven stage fast. On a chain of
       sg13g2_inv_1 with 23.4 fF a stage and a 96.6 ps first edge, the
       second stage takes 128.39 ps (input rising) and 132.55 ps (falling)
       in ngspice, with an input slew that the tables predict within 1.2%.
       Driven alone by a ramp of that slew it takes 118.11 and 116.76 ps
       (-8.0% and -11.9%), and by the first stage's own output shape,
       replayed and scaled to the same slew, 127.67 and 131.68 ps.
     - high
     - Every deck drives cell inputs with one edge shaped like a cell
       output, written as normalized_driver_waveform in every Liberty and
       given to signoff as ``[models] waveform`` (method, section 3.1).
     - ``tests/test_edge.py``: the three written forms of the edge against
       its definition, and a hand-written deck of three sg13g2_inv_1 stages
       against OpenSTA, which the ramp-made table misses by 11.9% and 8.0%
       and the committed sample by 10.4% and 6.3%. That is past the test's
       2%, so the case is an expected failure on ``signoff/pending``
       (``project:input_edge:second_stage``). The nominal-chain gate of
       ``vexarc aocv``, within 10% at every depth on all six chain cells,
       and the regime chain of ``vexarc regime``.
   * - 2
     - One edge shape is right only for the drivers it came from. After an
       sg13g2_inv_1 that drives 64.8 fF, an sg13g2_inv_1 with 5 fF drives
       one with 23.4 fF. The third stage takes 105.93 and 118.14 ps in
       ngspice, +10.0% and +8.9% from the shape of case 1 at the same
       slew, and -3.4% and +0.2% from a ramp. After a 300 fF net the shape
       is +10.3% to +13.8% at typ and up to +15.5% at slow_1p08V_125C. The
       inv_1 AOCV chain is the set-up the shape came from, so it cannot
       judge it.
     - high
     - The shape is chosen by a study of real drivers over the kit slews
       in two regimes, both edges and three corners, by the least worst
       receiver error, with the ramp among the candidates. The chosen edge
       has 8.8% worst error against the ramp's 9.9%, and no candidate
       closes both regimes. A regime chain at every kit slew gates both
       kinds of driver at the whole-path bound of 10%.
     - ``reports/input-edge-study.md`` and ``vexarc regime`` in CI on five
       named sample pins (sg13g2_inv_1 A, sg13g2_nand2_1 B, sg13g2_nand4_1
       D, sg13g2_mux2_1 S, sg13g2_buf_8 A), and on every written pin of
       the full configuration. ``tests/test_regime.py`` (the bound just
       inside and past in both analyses and signs, and OpenSTA on a
       hand-written library against arrivals worked by hand).
   * - 3
     - The input edge and the chain checks break the CI budget. From 1% to
       99% of the swing a cell-shaped edge spans 2.85 to 3.15 slews against
       1.67 for a ramp, and a 13 by 10 grid costs 1.36 to 1.77 times the
       ramp's work. On the CI run of an earlier commit (47.1 minutes) the
       sample build and POCV alone would reach 59 to 72 minutes.
     - high (estimated)
     - The deck windows came first. The edge is cut at 5% of the swing,
       2.53 slews from rail to rail, after the study showed the same worst
       error as at 1% (3.29 slews). The regime chain runs in CI on five
       named pins, the POCV CI arc moved to sg13g2_nand2_1 B, config/grids
       is regenerated on the edge, and the CI minutes are measured on two
       cores. The run at f9479bd took 43.3 minutes at one corner, and the
       projection for three corners (77.3 minutes) names the nominal tables
       at the two extra corners as the step that must shrink.
     - ``.ci/run`` on a clean clone pinned to two cores, with the minutes
       of each step in method section 10.2.

6. Fan-out review
=================

The review of the input edge also took the fan-out check, and worked its
cases on the committed reports and with short runs by hand. Cases 4 and 5
were found by the runs that built the fixes of cases 1 and 2.

.. list-table:: Fan-out review
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fan-out delay was gated at two kit slews and one load. Single
       valued pins passed at 96.6 and 1263 ps (worst -4.5%) but missed at
       2507 ps, which was reported as a probe: sg13g2_nand2_1 B rise
       -7.9%, sg13g2_a221oi_1 B2 rise -8.0% and A2 rise -7.9%,
       sg13g2_nand4_1 C and D rise -7.6%, sg13g2_mux2_1 S rise -6.8%. With
       5 fF on the copies no single value holds sg13g2_nand2_1 B rise or
       sg13g2_nand4_1 B, C and D rise over the kit slews.
     - high
     - The fan-out delay is gated at every kit slew and state with 5 fF and
       with the middle kit load on each copy. A pin edge that no single
       value serves is written with a capacitance range, each analysis
       held to the real case it bounds and the spread held to one class
       bound of 10%. Otherwise its cell is left out and listed.
     - ``vexarc fanout`` in CI and on the full configuration, at all seven
       kit slews and both loads (``reports/capacitance.md``).
       ``tests/test_fanout.py``: a capacitance just past the bound on both
       edges and both signs, the range's containment, ends and spread just
       inside and past, and the narrowest range worked by hand in both
       orders.
   * - 2
     - The driver's slew into real pins and the receiver stage carry no
       bound. sg13g2_inv_1 into four sg13g2_buf_8 A pins with 5 fF on each
       buf_8 output, at 96.6 ps: OpenSTA gives the pins 93.8 and 125.8 ps
       against 122.3 and 180.2 ps in ngspice (-23% and -30%), and the
       buf_8 stage alone is -12.3% and -17.6%. The arrival at the buf_8
       output is -5.8% and -8.2%, and the worst pins never sat on a timed
       path of the mapped adder.
     - high (fix in part)
     - Every written pin and state is timed as a path by the regime chain
       and the fan-out chain (depth four, fan-out four), at every level and
       in both analyses, within 10%, and a cell that misses is left out.
       The slew and the receiver stage are reported per pin edge with
       their sign and not bounded, because OpenSTA 3.1.0 applies one
       capacitance per pin edge and analysis to delay and slew alike and
       holds receiver capacitance constant.
     - ``vexarc regime`` and ``vexarc fanout-chain`` in CI on five named
       sample pins and on every written pin of the full configuration,
       ``tests/test_fanout_chain.py``, and the slew and receiver columns
       of ``reports/capacitance.md``.
   * - 3
     - A capacitance range had no check that could see swapped edges.
       Swapping rise and fall capacitance moves the driver's delay by about
       1.7% (capacitance study, section 8), inside the 5% to which the
       fan-out check holds each end, and signoff prints capacitance without
       comparing it.
     - low
     - Both ends of a range are compared per edge with a second deck
       written by hand, within 0.5%, and the spread is one figure for the
       class of ranged pins.
     - ``tests/test_capacitance.py`` (``test_range_ends_against_a_second_deck``
       on sg13g2_mux2_1 S of the committed sample, with
       ``test_swapped_range_ends_fail`` and ``test_swapped_range_edges_fail``).
   * - 4
     - A range from the least to the largest delay-matched value is too
       wide. On the CI sample it puts the late delay 11.4% to 13.7% above
       ngspice at 18.6 ps on the six pin edges that need a range
       (sg13g2_nand2_1 B rise at 2.653 fF to 3.233 fF, 13.7%), and 13.5% to
       16.5% on sg13g2_nor3_2 A, B and C. That is past the 10% class bound,
       and would leave sg13g2_nand2_1, sg13g2_nand4_1, sg13g2_mux2_1 and
       sg13g2_nor3_2 out.
     - high
     - The range is the narrowest that reaches every point's window of one
       values at 0.9 of the arc bound, so each end holds the case that sets
       it at 4.5% of its delay. On the same decks the late spread is 4.7%
       to 9.3% and the early spread 4.6% to 7.5% (``vexarc fanout
       config/full.toml`` at 7aa6e36, ``reports/capacitance.md``).
     - ``tests/test_fanout.py`` (``test_narrowest_range_by_hand_in_both_orders``,
       ``test_one_value_moved_into_the_windows``) and ``vexarc fanout`` in CI.
   * - 5
     - The fan-out chain cannot be met at a light receiver load. With 5 fF on
       every copy off the main path, every CI sample pin misses the 10%
       bound, OpenSTA early: sg13g2_inv_1 A -18.9% at level 4 (321.09 ps in
       ngspice, 18.6 ps source), sg13g2_nand2_1 B -13.9%, sg13g2_buf_8 A
       -12.3% at level 1, sg13g2_mux2_1 S -11.6%, and sg13g2_nand4_1 D
       -9.9% just inside. sg13g2_buf_8 A and sg13g2_mux2_1 S also miss with
       64.8 fF. Each level's pins get the driver's table slew, fast by up to
       38.6% at typ_1p20V_25C (section 4.4 of the method description), and
       each receiver stage follows it. Leaving these cells out would
       leave the sample without its inverter and its only buffer.
     - high (no fix in OpenSTA 3.1.0)
     - First, a miss of the fan-out chain stood on ``signoff/pending`` by
       pin and line and did not leave its cell out. That put an accuracy
       gate on the list of unmet figures, which the specification forbids,
       and it is replaced by the capacitance fit and the leave-out of
       section 7. A receiver capacitance before and after the delay
       threshold (CCS ``receiver_capacitance1`` and ``2``) would close the
       misses in a timer that applies it.
     - ``vexarc fanout-chain`` in CI and on the full configuration
       (``reports/fanout-chain.md``), ``tests/test_fanout_chain.py`` and
       section 7.

7. Capacitance fit review
=========================

The capacitance fit (method, section 4.5) was examined with only the
specification and the plan, sections 1 and 4 of the method. Its cases were
worked by hand and nothing was run for the review. The budget of section
4.2 holds when recomputed: 4.5% at the end's point, 0.4% for the second
deck and the Liberty's six digits make 4.94% against 5%. The findings and
their fixes are listed below, with the runs that measured their effect.

.. list-table:: Capacitance fit review
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The fit is judged on the runs that it was fitted to. A fitted pin
       edge reads every fan-out point and every chain run, and the fan-out
       check and both chains then judge it on the same decks, so none of
       them is an unseen check, and the least of 25 tries reads low.
       Section 4.2 also claimed 13 unseen points per pin state for pin
       edges whose range ends read all 14.
     - high (fix in part)
     - Section 4.2 claims unseen points only for a one value that is
       neither ranged nor fitted. The unseen check of a fitted value is the
       timed paths of section 7, whose design and ngspice runs the fit
       never reads. A fit moves a value only where it closes the pin (case
       3), which limits what it can learn from one set of runs. A split of
       the chain runs into a fitting and a judging half is not built.
     - ``vexarc paths`` in CI on the check library, ``tests/test_fit.py``
       (``test_choice_keeps_the_model_where_the_best_still_misses``).
   * - 2
     - Sections 4.4 and 4.5 gave two rules for a fan-out chain miss. 4.4
       kept the cell and listed the miss, which puts an accuracy gate on the
       list of unmet figures. 4.5 left it out, and because no value inside
       the fan-out windows can give a receiver the real slew, it would leave
       out every CI cell and empty the released library.
     - high
     - One rule: a miss leaves its cell out through a
       ``project:left_out:chain/CELL`` row. The review's second fix, a class
       bound of up to 20% for light fan-out trees, is not taken, because no
       bound is widened to pass a cell. The run confirmed the case: every
       cell of both configurations misses, and the released libraries hold
       no cell (``project:mapping`` rows). signoff, the coverage and every
       gate judge the check library, of which each released library is a
       subset, cell group for cell group unchanged.
     - ``tests/test_pending.py`` (``test_planted_chain_row_fails``),
       ``tests/test_fanout_chain.py``, ``tests/test_release.py``,
       ``tests/test_paths.py`` (``test_released_mapping_against_its_row``),
       and CI.
   * - 3
     - The least worst share is led by a miss that no candidate clears.
       sg13g2_inv_1 A reads 1.89 of the bound on its model and 1.68 at the
       top of its windows, so the fit took the top, where the fan-out check
       reads 0.9, to shrink a miss that leaves the cell out either way.
     - medium
     - A pin whose best candidates still leave a share above 1 keeps its
       fan-out model, and the log names the best share that it found.
     - ``tests/test_fit.py``
       (``test_choice_keeps_the_model_where_the_best_still_misses``, just
       inside and just past 1).
   * - 4
     - A range candidate was described as judged and replaced as a pair,
       while the choice mixes the ends of different candidates, so a mixed
       pair could be unjudged, or a passing end could be dropped with its
       partner.
     - medium
     - Each end is judged alone beside the model's other end and replaced
       alone, which the gates allow because each gate of a range reads one
       end. The fitted cells are judged again by the fan-out check before
       the library is written, and a miss fails the build.
     - ``tests/test_fit.py``
       (``test_range_candidates_widen_each_end_within_its_point``), the
       fit step of ``vexarc run``, and ``vexarc fanout`` in CI.
   * - 5
     - The second deck of ``tests/test_capacitance.py`` holds the measured
       one value, not the fitted one, so a swapped fitted rise and fall
       (4% apart on sg13g2_inv_1 A) would meet the 5% fan-out check.
     - medium
     - None to the deck: it checks the measurement, and the fitted value is
       a choice inside the fan-out windows that ``vexarc fanout`` judges
       against ngspice. The step from a fitted pair to the Liberty is held
       with unequal rise and fall values.
     - ``tests/test_fit.py`` (``test_with_models_replaces_values_and_ranges``),
       ``tests/test_writer.py`` (``test_pins_in_library_units``).
   * - 6
     - Left-out rows name no corner, so a cell that misses at one corner only
       would need a row that fails at the other. A row of the full
       configuration for a pin that CI does not chain keeps the cell out of
       the CI sample, whose own values of that pin were not fitted.
     - medium
     - The corner joins the key with the flight corners
       (``project:unbuilt:flight_corners``). A cell that misses at any pin in
       the full configuration is left out of every released library by
       design, and the CI sample prints the row as standing.
     - ``tests/test_fanout_chain.py`` (a row of a cell with a pin not run
       stands), and the flight corners issue.
   * - 7
     - Ties needed an exact match, so a 0.1% move on the 300 fF line could
       beat the model while taking the fan-out share from 0.4 to 0.9.
     - low
     - Shares within 0.01 count as a tie, which keeps the earlier
       candidate, the model first.
     - ``tests/test_fit.py``
       (``test_choice_counts_shares_within_the_tie_as_equal``, both orders
       and just past).
   * - 8
     - ``tests/test_fit.py`` had no candidate just inside and just past the
       fan-out bound and no truncated OpenSTA report from a trial library.
     - low
     - Both added.
     - ``tests/test_fit.py``
       (``test_a_candidate_just_past_the_fanout_bound_fails``,
       ``test_timer_fails_on_a_truncated_report``).

8. Timed paths on a mapped design
=================================

A 202-cell signed multiplier, mapped with the project's own ``map_design``
onto the sample library of that time, was driven through the project's path
code from outside. The check could not run on it, and where it ran it once
measured the wrong edge. Cases 1 to 5 are that run's findings. Cases 6 to 9
were found while repairing them, on ``tests/cases/mult4.v`` mapped onto the
sample check library (``vexarc paths config/sample.toml`` with both designs,
at 2e91796 with the working changes). The repaired method, section 7 of the
method description, was then examined with only the specification, that
section and the three designs it names. Cases were worked by hand and
nothing was run for that review. Its eight findings are cases 10 to 17; the
first was then run in ngspice and confirmed.

.. list-table:: Timed-path findings
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ``read_netlist`` refused the mapped multiplier twice, on the escaped
       wire names that flattening leaves and on ``input [4:0] a``.
     - high
     - The reader takes vectors, bit-selects, part-selects, concatenations,
       sized constants and escaped names, and names bits as the design does.
       Nets joined by assignments take one name, a port's where the group
       holds one (Yosys writes ``assign row0[0] = p[0]``). SPICE nodes are
       made of letters, digits and underscores, and two nets that would
       share one are refused.
     - ``tests/test_gate_netlist.py``, ``tests/test_paths.py``
       (``test_nets_that_would_share_a_node_fail``), and the multiplier in
       CI.
   * - 2
     - Twenty listed paths were too few, and so were 200. The multiplier's
       first true path ending rising was the 226th listed. On mult4 the
       first true worst paths are the 1203rd (rising) and 2440th (falling)
       at the middle kit slew and load, and the 4556th rising at 96.6 ps and
       5 fF.
     - high
     - OpenSTA lists 10000 paths a report, and the search fails past them
       with its own error. Every assignment of the side inputs is evaluated
       at once as bit vectors, so the search of 10000 paths takes about a
       second.
     - ``tests/test_paths.py`` (``test_search_stops_at_its_count``, the
       first true path just inside and just past the count,
       ``test_patterns_count_with_the_first_input_most_significant``,
       ``test_assignments_in_their_order``).
   * - 3
     - With 500 paths the SDF round trip failed, because paths of equal
       arrival (1683.536 ps, from about the 229th) came back in another
       order and the lists were compared place by place.
     - high
     - Paths are matched by start, end, edges and the pins they pass. A
       report cut at its count is not matched within 10 fs of its fastest
       arrival.
     - ``tests/test_paths.py``
       (``test_sdf_round_trip_matches_paths_by_identity`` in both orders,
       ``test_sdf_round_trip_missing_path``).
   * - 4
     - On a 20-stage path a side input held statically glitched low from
       703 to 895 ps, so that stage's output and the next four crossed
       their threshold three times each. The first crossing gave +12.8%
       against ngspice with stage errors of +25% to +150%, a figure of no
       timed path.
     - high
     - Every path node must cross its threshold exactly once in the window.
       A deck with a node that crosses more than once gives no arrivals,
       its assignment is refused, the next static one and then the first
       dynamic one are tried, and a path with none left is named and
       passed over. On mult4 this refuses a[0] to p[5] (dynamic, nine nodes
       crossing three times) and a[0] to p[4] (static, _197_/Y crossing
       five times).
     - ``tests/test_paths.py`` (``test_glitching_side_input_is_refused`` and
       ``test_path_with_no_clean_assignment_is_passed_over`` on
       ``tests/cases/path_hazard.v`` in ngspice,
       ``test_hazard_is_no_path_figure``), ``tests/test_crossing.py``.
   * - 5
     - Where ``python3`` is the system's externally managed interpreter,
       ``make test`` stopped on "externally-managed-environment" and nothing
       installed.
     - medium
     - The set-up makes .venv for such an interpreter and every later
       command runs on it. signoff's fault commands go through
       scripts/vexarc, which picks the same interpreter.
     - scripts/check-setup.sh in CI, on a fresh clone with Debian's
       python3 3.13 in an empty environment.
   * - 6
     - The bound was applied at the path end only, while section 6 of the
       architecture bounds the arrival at every path cell.
     - medium
     - Every cell output of the path is bound at 10%, and the report gives
       the point furthest from ngspice.
     - ``tests/test_paths.py`` (``test_every_arrival_is_bound``,
       ``test_worst_point_in_both_orders``).
   * - 7
     - On mult4 with 5000 listed paths the identity match failed on a path
       through sg13g2_mux2_1 S. The written library gave the two
       conditional S groups no ``sdf_cond``, so OpenSTA wrote them as plain
       IOPATHs, and the default non_unate group has one IOPATH value per
       output edge for both input edges. A path through the faster edge
       came back 4.06 ps slower (0.149789 to 0.153852 ns at _127_).
     - medium
     - Every conditional group is written with ``sdf_cond`` beside its
       ``when``, as the kit writes it. Paths through a pin on which the
       function is not unate are not compared, and the report counts them.
     - ``tests/test_writer.py`` (``test_tables_off_grid`` reads the
       ``sdf_cond``), ``tests/test_logic.py`` (``test_sdf_condition``),
       ``tests/test_paths.py``
       (``test_paths_through_a_select_are_not_compared``,
       ``test_mux_select_is_the_one_pin_not_unate``).
   * - 8
     - One identity is listed more than once, through the default and the
       conditional groups of one pin, so a match by identity alone found
       the same path "listed twice".
     - low
     - Listings of one identity are matched slowest first.
     - ``tests/test_paths.py``
       (``test_glitching_side_input_is_refused`` times a mux select path in
       both reports).
   * - 9
     - The refusals had no short tests of their own: a garbled netlist, a
       netlist with no output and a design whose top is missing.
     - low
     - Each fails with its own error.
     - ``tests/test_gate_netlist.py``, ``tests/test_cli.py``
       (``test_paths_with_a_missing_top_fail``,
       ``test_paths_design_options_refused``).
   * - 10
     - A side input held statically can pulse without any path node
       crossing twice. On ``tests/cases/path_hazard.v`` at the middle kit
       slew and load the pulse on g holds y high, and y falls once, at
       647.17 ps in ngspice against 420.29 ps in OpenSTA, a -35.1% miss that
       belongs to no timed path.
     - high
     - Under a static assignment every other input of a path cell must stay
       within 10% of the supply of where it starts, or the deck is a hazard.
     - ``tests/test_paths.py`` (``test_late_single_crossing_is_refused`` in
       ngspice, ``test_held_side_input_bound`` just inside and just past in
       both directions).
   * - 11
     - A path above the cut window could leave the list after the round
       trip, and a path 12 fs above the cut could be pushed out when both
       sides move by up to 10 fs.
     - low
     - Paths listed only after the round trip already fail like those listed
       only before. The cut window is widened to twice the tolerance, since
       both sides may move.
     - ``tests/test_paths.py`` (``test_sdf_round_trip_missing_path``,
       ``test_sdf_round_trip_cut_window``).
   * - 12
     - Paths through a pin that is not unate are not compared across the
       round trip, so a wrong COND on a cell of such a path would go
       unseen.
     - medium (not fixed)
     - A stage-by-stage rule (unate stages equal, the non-unate stage only
       slower) needs listings paired across the round trip, and one identity
       through sg13g2_mux2_1 S is listed 3 times before and 4 times after on
       mult4, so no pairing is sure. The report counts these paths per
       report. Only sg13g2_mux2_1 S is such a pin in the sample and full
       check libraries, and on mult4 in the full configuration 17 and 36 of
       the 10000 paths listed ending rising and falling pass it
       (``reports/timed-paths.md``).
     - The count in ``timed-paths.md``.
   * - 13
     - ABC's warnings carry an "ABC: " prefix and could be missed.
     - none
     - The problem pattern already takes the prefix.
     - ``tests/test_paths.py`` (``test_abc_warning_in_the_log_fails``).
   * - 14
     - The window ends at twice OpenSTA's arrival plus the settle time, so a
       model 2.5 times optimistic could leave a node uncrossed.
     - low
     - A node that never crosses fails the measurement and the design, so
       the miss cannot pass. Its error figure is not given in that case.
     - ``tests/test_paths.py`` (``test_short_simulation_fails``).
   * - 15
     - A first stage of 15 ps with a 1.8 ps error fails 10% although the
       point bound of the specification would allow 2 ps.
     - low (not taken)
     - The whole-path bound of 10% is applied at every cell output as the
       architecture states it. A floor would widen the bound, and no bound
       is widened. A non-positive arrival fails.
     - ``tests/test_paths.py`` (``test_every_arrival_is_bound``).
   * - 16
     - Two output ports assigned from one net would load it twice in
       OpenSTA and once in the deck.
     - none
     - The reader refuses a net that joins two ports.
     - ``tests/test_paths.py`` (``test_joined_ports_fail``).
   * - 17
     - The input limit counted every input of the design, so a 22-input
       design was refused even where a path depends on five of them.
     - medium
     - A design of more than 21 inputs varies for each path only the inputs
       that reach the path's cells, 20 at most besides the launch, and holds
       the others low. A path reached by more stops the search with its own
       error instead of being passed over as false.
     - ``tests/test_paths.py`` (``test_wide_design_varies_only_the_path_cone``
       on a 23-input design, ``test_path_with_too_many_inputs_fails``).

9. Flight-profile corners
=========================

Cases 1 to 7 were found while building the corners: a characterisation of
the sample at slow_1p08V_125C and fast_1p32V_m40C on six workers at
48b5571, the same for sg13g2_nor2_1, sg13g2_nand2_2, sg13g2_and2_1,
sg13g2_nand2b_1 and sg13g2_nor2b_1 at fast_1p32V_m40C
(``config/fast_two_input.toml``), the nominal tables of the full
configuration at the four new corners at 950fe5a, and CI at 950fe5a. The
corner plan, with the measured figures of that time, was then examined with
only the specification and the plan. Cases were worked by hand and nothing
was run for that review. Its seven findings are cases 8 to 14, and the
measured figures that settle them are given with each.

.. list-table:: Flight-corner findings
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The two typical flight corners have no kit Liberty, so the header
       conventions could not be read and the build stopped at
       typ_1p20V_m40C.
     - high
     - A corner takes its conventions from the kit Liberty of the same
       process and supply. The kit's three libraries differ in their header
       only in the nominal process, voltage and temperature and the
       operating conditions, which are written from the corner. A corner
       with no kit Liberty at its process and supply is refused.
     - ``tests/test_corners.py`` (``test_conventions_from_the_same_process_and_supply``,
       ``test_corner_without_conventions_is_refused``,
       ``test_typical_flight_corner_header``).
   * - 2
     - At fast_1p32V_m40C the delay-matched capacitance of a stack input
       far from the output grows with the driver's slew by more than a
       range can hold. sg13g2_nand2_1 B rising runs from 2.810 fF at
       18.6 ps to 3.635 fF at 2507 ps, and its narrowest range puts the
       late delay 12.3% above ngspice at 18.6 ps. sg13g2_nand4_1 B, C and D
       rising, and in the full configuration sg13g2_a221oi_1, sg13g2_nor3_2
       and sg13g2_xnor2_1, miss the same way.
     - high
     - None within NLDM and OpenSTA 3.1.0. A receiver capacitance indexed
       by the driver's slew would carry the effect, and OpenSTA applies
       none. Each cell is left out of that corner's check library and
       listed by name with its error.
     - The fan-out check at every corner of the sample in CI, and the
       ``signoff/pending`` rows of each cell and corner.
   * - 3
     - With those cells left out the sample's fast check library held
       sg13g2_inv_1, sg13g2_buf_8 and sg13g2_mux2_1. yosys-abc stopped on
       an assertion in its ``&nf`` mapper, so no path could be timed at
       that corner.
     - high
     - sg13g2_nor2b_1 joins the sample and the full configuration. Its
       inputs are a NOR input near the output and an inverted input, and it
       holds the fan-out check at fast_1p32V_m40C on every pin (0.90 of the
       bound at worst), where sg13g2_nor2_1 (A falling, 1.18),
       sg13g2_nand2_2 (B rising, 1.06), sg13g2_and2_1 (B rising, 1.31) and
       sg13g2_nand2b_1 (B rising, 1.24) miss. A library that lacks an
       inverter, a buffer or a two-input AND, NAND, OR or NOR cell needs a
       ``project:mapping`` row, and a check library without one times no
       path at its corner.
     - The timed paths at every corner of the sample in CI;
       ``tests/test_paths.py`` (``test_two_input_gates_picked_by_function``,
       ``test_library_mapping_against_its_row``).
   * - 4
     - The sample at three corners took longer than 60 minutes in CI on two
       cores at 950fe5a (section 10.2 of the method description).
     - high
     - sg13g2_mux2_1, with six members and about 45% of the sample's
       nominal core-seconds at slow_1p08V_125C and fast_1p32V_m40C, leaves
       the CI sample and stays in the full configuration. The POCV, AOCV
       and chain stages run in CI at typ_1p20V_25C only. The pin
       capacitance fault's build writes no sigma tables and no derates, and
       the doubled-length fault's build no capacitance fit, none of which
       their checks read.
     - The CI minutes of each landing, printed per step.
   * - 5
     - Left-out sigma and derate rows measured at typ_1p20V_25C would have
       left the same tables out at every corner without a measurement
       there, and a coverage row could not name its corner.
     - medium
     - A coverage, sigma or derate row holds at every corner, or at one
       corner when its item ends in ``/CORNER``. The rows measured at the
       typical corner now name it.
     - ``tests/test_coverage.py`` (``test_pending_row_of_one_corner``),
       ``tests/test_pocv.py`` and ``tests/test_aocv.py`` (left-out rows by
       corner).
   * - 6
     - A stage left out at a corner was not said anywhere, so a library
       without sigma tables gave no reason.
     - medium
     - Each stage that does not run at a corner is said on the console, in
       the run record, in the header comment of that corner's libraries
       and in every report, as is a model extrapolation.
     - ``tests/test_corners.py`` (``test_stages_not_run_are_said``,
       ``test_extrapolation_in_every_report``),
       ``tests/test_histogram.py``
       (``test_report_names_an_extrapolated_corner``).
   * - 7
     - ``--write-grids`` over several corners wrote each cell's grid once a
       corner, so the last corner's refinement became the grid of every
       later run at every corner (review case 14 below found the same).
     - medium
     - ``--write-grids`` takes one corner, and writes only the grids that
       had no file or were refined further.
     - ``tests/test_corners.py`` (``test_grids_written_from_one_corner_only``).
   * - 8
     - The mapping row of case 3 would have stood in for the timed-path
       gate at fast_1p32V_m40C, which the specification keeps off the list
       of unmet figures.
     - high
     - Fixed by case 3. The row was removed, and the timed paths run at
       every corner.
     - As case 3.
   * - 9
     - CI on the plan's own figures takes 45 + 23 - 4 = 64 minutes.
     - high
     - As case 4, with the minutes measured on a clean clone.
     - As case 4.
   * - 10
     - The range bound of 10% has no absolute floor, so below 20 ps it is
       tighter than the 2 ps of a single value. The review estimated the
       nand2_1 B point at 10 to 20 ps and its error at 1.2 to 2.5 ps.
     - high (not taken)
     - The point is 33.79 ps in ngspice and its late error 4.17 ps, past a
       floor of 4 ps too, and its early error at 2507 ps is 25.5 ps. No
       bound is widened. Under 10% or 4 ps the nand4_1 misses of case 2
       (3.63, 3.48 and 3.49 ps) would pass, which is stated here and not
       taken.
     - The fan-out check, ``tests/test_fanout.py``.
   * - 11
     - The settle window has no slew term and a factor keyed to the process
       alone, so a 2507 ps driver output at fast_1p32V_m40C would not
       settle in 0.59 ns.
     - medium (not taken)
     - The window starts after the whole input edge, whose length follows
       the slew, and every deck fails whose output has not settled within
       5% of its rail by the window end (method section 4). Every deck of
       the sample and of the full configuration settled at all five
       corners.
     - The settle check of section 4, ``tests/test_crossing.py``.
   * - 12
     - With 200 samples the 15% reseed bound lies about two standard
       deviations of a plain sample sigma out, so a correct build would
       fail about half the time.
     - medium (not taken)
     - The reseed check compares regression sigma, whose seed-to-seed
       spread was measured at 0.25% to 0.54% over five seeds
       (``reports/pocv.md``, section 1.3), so the bound lies some 30 of its
       standard deviations out.
     - ``vexarc pocv --spread``.
   * - 13
     - The arrival gate of 10% at every path cell is tighter than the arc
       bound of 2 ps on a first stage under 20 ps.
     - low (not taken)
     - As case 15 of section 8. No bound is widened.
     - ``tests/test_paths.py`` (``test_every_arrival_is_bound``).
   * - 14
     - One grid at every corner and refinement per corner contradict each
       other.
     - low
     - Each corner keeps its own refined grid, and ``config/grids`` is
       written from one corner (case 7).
     - As case 7.
   * - 15
     - With the timed paths of the full configuration at every corner
       (``vexarc paths config/full.toml`` at d52a775), the adder mapped
       with sg13g2_xnor2_1 at slow_1p08V_125C was 14.2% pessimistic at the
       xnor2's own output, and at typ_1p20V_m40C 12.7% and 13.5% at a NAND2
       of a path built with xnor2 cells. At both corners none of the first
       10000 listed worst falling paths of the multiplier could be
       sensitised. xnor2 passes its fan-out check at those corners, and
       each of its timing groups holds the slowest state of its other
       input.
     - high
     - A cell whose model misses the timed-path gate at one corner stands
       on the list as ``project:left_out:paths/CELL/CORNER`` with its
       error. The designs are mapped without it at that corner (ABC's
       ``-dont_use``) and its released library leaves it out. The same run
       then passed at all five corners.
     - ``tests/test_paths.py`` (``test_mapping_without_a_listed_cell``,
       ``test_paths_rows_by_corner``,
       ``test_released_library_leaves_out_a_paths_row_of_its_corner``), and
       ``reports/timed-paths.md``.
   * - 16
     - At typ_1p20V_125C a dynamic assignment of the multiplier's worst
       falling path let p[6] fall once, at 694.82 ps against OpenSTA's
       2020.42 ps along the listed 26 stages, so the path was measured at
       +190.8%. Every node crossed exactly once, and the edge reached the
       end by a shorter path.
     - high
     - A path node that crosses before its predecessor on the path has
       begun its own edge (its arrival less its transition) is a hazard.
       The assignment is refused and the next one tried. The search then
       passed over that path and took a[2] rising to p[6] falling, at
       -4.9% at the end and +6.0% at its worst cell output.
     - ``tests/test_paths.py``
       (``test_node_crossing_before_its_predecessor_is_a_hazard``).
   * - 17
     - The documents called slow_1p08V_125C and fast_1p32V_m40C the flight
       extremes, but with temperature inversion neither bounds every arc.
     - medium
     - The documents name both corners and say so.
     - Method description, section 1.
