.. -------------------------------------------------------------------------
.. design_review.rst  findings of the plan's reviews and their tests
.. -------------------------------------------------------------------------

=====================================
dapath design review: findings table
=====================================

1 Scope
=======

Two sets of findings on the plan came before this build. The first worked
concrete cases for ordinary operation (O), limits and mode changes (L) and
budgets (B). The second came from reading the plan and the specification,
with nothing simulated (cases S1 to S3). Later reviews covered the input
model (W1 to W6) and column D in CI, wire loads and the correlation report
(C1 to C8), and an audit of bad input gave D1 to D4. This table gives, for
each finding, the failing case in short, its severity, the fix in dapath,
and the test or run that covers it. A finding whose part is not built yet names its row on
``signoff/pending``.

Figures quoted below come from run ``20261220T003139Z-9f428b8`` (the library
of record of seven cells, whose tables run ``20261220T121134Z-b686a5f`` kept
when it added sg13g2_dfrbp_1) unless another run is named.

2 Ordinary operation
====================

The table below covers the ordinary-operation findings.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - O1
     - serious
     - Paths chosen before placement hold no sg13g2_buf_8 stage, and nets
       renamed by repair_design are missing from the SPEF.
     - Paths are chosen on the placed, repaired netlist.
     - ``dapath place`` and ``dapath paths`` run in CI at all six corners.
       In run ``20261220T140306Z-87dfa6d`` on the library of record, 4 of the
       listed paths at typ_1p20V_25C pass an sg13g2_buf_8 that
       ``repair_design`` added, and every path net is read from the
       placement SPEF (test ``PathDeck.EveryCellNetAndOffPathLoadIsInTheDeck``).
   * - O2
     - serious
     - OpenSTA takes the largest delay over all conditional arcs and the
       largest slew into an output (xor2_1, 15% late before any model
       error). ``report_checks`` JSON carries no edge or arc.
     - Columns K, W and D set the side state and disable arcs that do not
       match it.
     - ``dapath paths`` takes each stage's side levels from ``when`` and
       ``timing_sense``, or the slowest state at the stage's slew and load
       (tests ``Sensitise.*``). Column D (``dapath correlate``) applies them
       as case settings and disables and runs in CI at six corners
       (``CorrelateCommand.*``, run ``20261220T202048Z-c94dc4e``). Columns K and W:
       ``plan:command:correlate``.
   * - O3
     - serious
     - A session that reads only SDF loses the wires, and SDF rounds to
       1 ps by default.
     - Slews from the session that holds the wires. SDF with ``-digits 6``
       (the amended plan), read back in a session with the same case
       settings and disables.
     - Every path at six corners reads back within 0.1 ps in run
       ``20261220T202048Z-c94dc4e``; ``CorrelateCommand.PathWhoseSdfReadsBackOffFails``.
   * - O4
     - serious
     - A fixed 10 ps step gave inv_1 a fall slew of 10.19 ps against
       6.86 ps converged at fast_1p65V_m40C.
     - Each point sets its own maximum step (one tenth of the shortest of
       its ramp and its expected output transitions, and at most one
       twentieth of its expected delay counted as 40 ps where shorter) and
       its own windows. Every tenth point is run again at half the step.
     - Unit tests ``Bounds.HalvingJustPastTheLimits``,
       ``HalvingGate.*``, ``CommandGates.Halving*`` and ``TimeStep.*``. In
       the record run every halving check at all six corners agreed
       (``halving`` in each shard's ``result.json``).
   * - O5
     - serious
     - The pairing fault patched step 1 while the fault build re-ran only
       later steps, so nothing changed.
     - The fault command builds the patched copy afresh and runs
       ``dapath corners`` from it.
     - ``[[fault]] pairing_slow_fast`` in ``signoff/dapath.toml``: signoff
       reports it caught (both slow corners unconfirmed).
   * - O6
     - minor
     - OpenSTA ignores ``set_wire_load_selection_group``.
     - The selection is checked by dapath's own reader test.
     - Not built: ``plan:command:wireloads``.
   * - O7
     - minor
     - A global 1 to 300 fF grid misses buf_8 (2.4 pF) and the 0.6 pF
       cells.
     - Every table starts on the index of the same kit table.
     - Kit reader test ``LibertyKit`` (buf_8 load index ends at 2.4 pF);
       the library of record holds buf_8 to 2.4 pF at six corners.
   * - O8
     - serious
     - A mapping on the kit's typical Liberty with ``dont_use`` is not the
       library that the paths are timed with.
     - Yosys maps the design with ``dfflibmap`` and ``abc -liberty`` on the
       project's own library of each corner, which holds only the eight
       cells, and the mapped netlist is proven equivalent to the RTL.
     - ``Mapping.PathDesignUsesTheCentralCells``,
       ``Mapping.EquivalenceProvedAndRefused``; ``dapath place`` at all six
       corners in CI, run ``20261220T140253Z-87dfa6d`` on the library of record.

3 Limits, errors and mode changes
=================================

The table below covers the findings on limits, errors and mode changes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - L1
     - serious
     - ``reset`` drops ``option temp`` and every ``alter``: nand2_1 at
       slow_1p08V_125C came out 19% fast with v(VDD) back at 1.2 V.
     - The fixed corner switch (``alterparam`` of every section parameter
       and ``vdd``, ``reset``, ``option temp``), slews and loads by
       ``alter``, and v(VDD) and the temperature on every result line.
     - ``Corners`` switch test (mos_ss, mos_ff, mos_ss at 125 C in one
       session against direct decks, equal to 1e-6), ``ResultLine``
       tests for a wrong supply or temperature, ``Shard.LostTemperatureIsRefused``
       and ``Shard.WrongSupplyIsRefused``.
   * - L2
     - serious
     - A setup probe whose ``meas`` failed was taken as a pass, and the
       search returned -0.4999 ns.
     - Probes judged by the stored Q and the push-out, both window ends
       simulated first, a failed line where the window does not bracket.
     - ``ConstraintBisection.WindowThatDoesNotBracketFailsAndGivesNoEnd``,
       ``ConstraintShard.ProbeThatNeverCapturesFailsThePoint``,
       ``ConstraintShard.PushOutJustPastTenPercentFailsThePoint``,
       ``ConstraintShard.UnsafeEndThatPassesFailsThePoint``,
       ``ConstraintShard.StoringProbeWithoutItsDelayFailsThePoint``. The
       library of record holds sg13g2_dfrbp_1 at six corners (run
       ``20261220T121134Z-b686a5f``), and signoff's ``arcs`` check passes
       every setup, hold, recovery, removal and pulse width of it.
   * - L3
     - serious
     - A fault whose build fails is no catch, and a copied CMake folder
       rebuilt the original sources.
     - Faults have a ``command`` and no ``build``; the command configures
       ``build/fault`` inside the copy.
     - ``[[fault]] pairing_slow_fast``.
   * - L4
     - serious
     - With a fixed step, halving moved nand2_1's rise slew from 11.28 to
       9.64 ps on the 1 fF column, which would have left every cell out.
     - Per-point step and windows, with the halving check unchanged.
     - Record run: every halving check agreed, 1 fF column included.
       Without the delay term of the step, a221oi_1 C1 at 2.2 ns and
       3.8 fF moved its delay by 0.6% at half the step (a development run
       at typ_1p20V_25C).
   * - L5
     - minor
     - ``git describe --dirty`` exits 128 without tags.
     - Run names use ``git describe --always --dirty``.
     - ``RunName.TimeAndDescription``; the record run's name carries the
       commit.

4 Budgets
=========

The table below covers the budget findings. The measured costs are in the
characterisation report under ``reports/``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 25

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - B1
     - serious
     - The combinational budget was about 3,800 core-seconds a corner
       against 3,000.
     - Arcs without ``when`` reuse the states already run, one unseen
       draw per arc serves its four tables, budgets are counts.
     - Record run: 61,806 transients and 21,492 core-seconds for seven
       cells at six corners, 52 minutes on 8 workers. a221oi_1 takes 35,369
       transients of them, and its C1 shard of nine states is started
       first.
   * - B2
     - serious
     - 72 path decks at 11.3 s each exceed the path budget.
     - Budget from the deck count.
     - Not built: ``plan:command:paths``.
   * - B3
     - serious
     - Four fault copies at the path budget add 37 minutes on 2 cores.
     - Each fault command runs one corner and only what its catch needs.
     - The one fault planted so far builds the patched copy and runs
       ``dapath corners`` on one supply family. signoff's ``faults`` check
       took 199 s on 8 cores and 192 s under ``taskset -c 0,1``, both
       copies included, in the runs of commit ``00030c3``.
   * - B4
     - serious
     - Whole CI came to about 247 minutes on 2 cores.
     - CI rebuilds a fixed sample and compares it with the committed
       library of record.
     - Whole CI on a fresh clone under ``taskset -c 0,1``, with the Debian
       packages installed: 1,468 s (24.5 minutes) for commit ``00030c3`` and
       1,748 s (29.1 minutes) for commit ``e92e8b8``, which adds the
       calibration tests (the characterisation report under ``reports/``). The
       sample leaves sg13g2_a221oi_1 out at typ_1p20V_25C, a fixed list in
       ``dapath.toml``, because its 2,091 core-seconds would add about 17
       minutes.
   * - B5
     - minor
     - Kept plots grow a constraint shard to 8 GB.
     - ``destroy all`` after every point.
     - Every point's commands end with ``destroy all``. The largest
       ngspice resident size over the 144 shards of the record run was
       91 MB, for a221oi_1 C1 at fast_1p65V_m40C (``ngspice_max_rss_kb``
       in each shard's ``result.json``).
   * - B6
     - serious
     - sg13g2_dfrbp_1 took 2,762 core-seconds at typ_1p20V_25C, most of the
       CI sample, because every transient reached its state by a sequence
       of edges from the cleared flop.
     - Each state is reached once a shard, and later transients start
       from it with its internal nodes clamped for the operating point.
     - Record run ``20261221T034449Z-fd6401c``: 1,455 core-seconds, with
       delays and slews within 0.29% and constraints within 1.01 ps of the
       earlier library (``reports/flop_moves.md``). The 1,200 asked for is
       not reached (``plan:cost:flop_typ``).

5 Second review
===============

The cases below came from reading the plan and the specification. Each was
checked against what dapath builds now, and cases S1 and S2 were run in
OpenSTA on the kit's typical Liberty.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 25

   * - id
     - case
     - outcome
     - test or row
   * - S1
     - The arc without ``when`` stays enabled in columns K, W and D, so
       OpenSTA times the slowest state while the deck runs another one, and
       the difference is blamed on the table.
     - Wrong for the delay in OpenSTA 3.1.0. With the side pins set by
       ``set_case_analysis``, the arc without ``when`` is disabled by
       constant and the delay is the chosen state's (a221oi_1 C1 to Y,
       0.25658 ns against 0.31822 ns for the bare arc). The output slew,
       though, stays the largest over every arc into Y until the
       non-matching conditional arcs and the side-pin arcs are disabled,
       which the plan already requires for columns K, W and D.
     - ``tcl/probes/bare_arc.tcl`` and the probe report under
       ``reports/``.
   * - S2
     - One OpenSTA session per corner and column cannot hold the side
       states of paths that share a cell; a later case setting replaces an
       earlier one.
     - Holds. Both inputs of one nand2_1 set to 1 leave no path from
       either, while each path's settings applied alone, reported and
       removed time both paths. Each path's settings and disables are
       applied alone, the path is reported, its SDF written and read back,
       and the settings removed before the next path.
     - ``tcl/probes/shared_cell.tcl``; column D in run ``20261220T202048Z-c94dc4e`` (each
       path's settings in ``column_d/paths.tcl``). Columns K and W:
       ``plan:correlate:per_path``.
   * - S3
     - The plan lets a class of arcs carry a bound of up to twice 5% or
       2 ps, which would let a missing table ship.
     - dapath has no wider bound. The unseen-point bound is a constant of
       the deck engine (5% or 2 ps), grid cells are split where a probe
       misses by half of it, and a table that misses leaves its cell out at
       that corner.
     - ``Bounds.UnseenPointJustPastFivePercent``,
       ``Bounds.UnseenPointJustPastTwoPicoseconds``, ``UnseenGate.*``,
       ``CommandGates.UnseenPoint*`` and
       ``Refinement.CentreJustPastHalfTheBoundSplitsTheCell``.

6 Input waveform and capacitance
================================

The review of the calibrated input model worked six cases on this machine
(W1 to W6). The calibration run named in ``reports/calibration.md`` chose
the straight ramp with charge over swing, the pair already in force, so the
deck engine drives the same two-point ramp as before and signoff compares
the pin capacitance itself.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 25

   * - id
     - case
     - fix in dapath
     - test or row
   * - W1
     - CI never runs ``calibrate``, so a clean runner would rebuild the
       sample with a ramp while ``lib/`` holds shaped tables, and signoff
       would stop on a missing include.
     - The choice is committed as ``lib/input_model.toml`` with the
       generated ``signoff/input_model.toml``, which ``signoff/dapath.toml``
       includes. ``characterise`` reads the committed file, stops before
       any shard is written when it is missing or names a capacitance the
       decks do not measure, and passes its run and shape to every shard.
       ``paths`` is not built yet.
     - ``InputModelGate.MissingOrUnmeasuredModelStopsTheCommand``,
       ``InputModelGate.CommittedModelReachesEveryShard``,
       ``SignoffInclude.CommittedIncludeAgreesWithTheCommittedModel``;
       ``plan:command:paths``.
   * - W2
     - An ideal clock in OpenSTA ignores ``set_input_transition`` on its
       port, so CLK to Q comes out about 20% fast.
     - The clock stays ideal and ``set_clock_transition`` sets the decks'
       100 ps in ``paths.tcl`` and ``column_d.tcl``. ``get_property
       slew_max_rise`` reads 0 at an ideal clock pin, so column D checks
       the slew by its effect: every launching CLK to Q must equal the
       flop's table at 0.1 ns and the effective capacitance of
       ``report_dcalc`` within 0.05 ps, and differ from the same at 0 ns
       by more than 1 ps.
     - ``ClockSlew.*``,
       ``CorrelateCommand.ClockToQThatCannotSeeTheClockSlewFails``; run
       ``20261220T202048Z-c94dc4e`` at six corners.
   * - W3
     - Under ``[models] differs`` signoff compares no capacitance, and a
       spread of two drivers with no bound passes an error both share.
     - Charge over swing was chosen, so nothing is declared under
       ``differs`` and signoff's ``arcs`` check compares every pin within
       its factor. The second-driver spread and the read-back check are
       built only with another definition, and ``characterise`` refuses
       any other definition until then.
     - ``InputModelGate.MissingOrUnmeasuredModelStopsTheCommand`` (the
       ``delay_equivalent`` case).
   * - W4
     - A raw ngspice net first moves the wrong way and has flat stretches,
       and signoff refuses a waveform that does not rise strictly.
     - Each shape is the running maximum resampled at fixed shares. One
       list of each shape, the mean over the six corners, is judged at
       every corner, and that list is what a choice of it writes.
     - ``FromSamples.DipAndPlateauGiveAStrictlyRisingWaveform``,
       ``AverageAll.*``, ``Validate.*``, ``SignoffInclude.*``.
   * - W5
     - A net loaded at the top of the index has another shape than a
       fanout-of-4 net.
     - ``chain_heavy`` (sg13g2_inv_1 at the top load index) and
       ``chain_metal2`` (a 50 um Metal2 net from the LEF) are in the
       calibration set. The chosen pair holds ``chain_heavy`` at every
       corner. Its misses, including the buf_8 stage of ``chain_metal2``
       at slow_1p08V_125C, are listed in section 4 of the calibration
       report.
     - ``ChainRun.HeavyAndRoutedNetsRunAtTypical``,
       ``ChainCorner.TypicalHeaderAndTopLoad``; ``reports/calibration.md``.
   * - W6
     - Ranking in percent lets a short stage inside 2 ps outrank a long
       one past 10%, and a candidate with a failed point could win.
     - Stage errors are divided by the larger of 10% of the stage delay
       and 2 ps. A failed or unreadable candidate is listed and never
       ranked, and ``calibrate --record`` refuses an incomplete run. The
       calibration's transients and the CI cost of its tests are in the
       calibration report.
     - ``StageAllowance.*``, ``ChoiceRule.*``,
       ``CalibrateCommand.FailedChainIsListedAndNeverRanked``,
       ``CalibrateCommand.RecordRefusesAFailedRunAndWritesNothing``.

7 Column D in CI
================

The findings below came from putting column D in CI and from an audit of
bad input on a clone of commit ``9471a6e``. Each row gives the fix and its
test.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 25

   * - id
     - case
     - fix in dapath
     - test or run
   * - D1
     - ``write_sdf -digits 4`` rounds every arc to 0.1 ps, so a path of
       several arcs read back 0.103 to 0.156 ps off.
     - SDF is written with ``-digits 6``. The worst read-back of the paths
       without an sg13g2_xor2_1 stage became 0.002 ps.
     - ``CorrelateCommand.CleanPathsPassWithEveryStageWritten``; run
       ``20261220T202048Z-c94dc4e``.
   * - D2
     - Every sg13g2_xor2_1 stage with B high read back 15 to 55 ps late.
       OpenSTA writes a pin pair's IOPATHs in the reverse of the Liberty
       order and reads an IOPATH without COND onto every arc of the pair,
       so the kit's order (``!B``, bare arc, ``B``) gave the ``B`` arc the
       bare arc's delay.
     - The Liberty writer puts each pin pair's arc without ``when`` after
       its conditional arcs, and the library of record was written again
       in that order (run ``20261220T182709Z-cb28f4e``).
     - ``SdfReadBack.WrittenXorGivesEveryArcBack``,
       ``SdfReadBack.RecordOrderReadsTheBareArcWithTheSideHigh`` (the old
       order, kept to show OpenSTA's reading),
       ``CorrelateCommand.PathWhoseSdfReadsBackOffFails``.
   * - D3
     - ``dapath paths --through`` swapped a 2-deck result over the complete
       one, and ``correlate`` judged it as whole. ``correlate`` removed its
       old result before it ran, ``place`` rewrote the layer RC files before
       any corner succeeded, and the SPEF reader took hex floats.
     - Narrowed runs go to ``build/paths_through_CELL/CORNER/``, and every
       result folder records its selection in ``selection.txt``.
       ``correlate`` judges a complete set, or the narrowed set named by
       ``--through``, writes beside its old result and renames. ``place``
       renames its layer RC files into place with the first corner.
       Every number is read by one strict decimal rule.
     - ``PathsCommand.NarrowedRunKeepsTheCompleteResults``,
       ``Selection.*``,
       ``CorrelateCommand.NarrowedOrIncompleteSetIsJudgedOnlyWhenAskedFor``,
       ``CorrelateCommand.BadInputLeavesTheOldResultWhole``,
       ``PlaceCommand.*LeavesTheOldLayerRc``,
       ``SpefReader.HexValueFailsWithFileAndLine``, ``ParseNumber.*``.
   * - D4
     - The first clock edge and the launching edge were 1.5 ns apart
       whatever the path, so a nine-cell chain arriving after 1.46 ns at
       slow_1p08V_125C was refused, and a221oi_1's stack nodes, left
       floating by the first edge, moved its stage by 3.6 ps when the
       launch came later.
     - The gap is twice OpenSTA's arrival at D plus four of the path's
       largest slews plus a quiet time of 10 us, run as a history
       transient whose last state starts the launching run. Doubling the
       quiet time moves no arrival by more than 0.2 ps.
     - ``PathQuiet.*`` (slow_1p08V_125C and fast_1p32V_m40C),
       ``LaunchGap.*``, ``LongChain.*`` (``tests/cases/chain/``); run
       ``20261220T201933Z-c94dc4e``.
   * - D5
     - OpenSTA took a stage's slew from the largest arc of its pin pair,
       so each nand2_1 after an a221oi_1 sat at 1.9 of its allowance.
     - Column D disables the arcs that the side levels rule out.
     - ``WholePath.*``, ``ColumnD.ConditionsAreJudgedByTheCaseLevels``.
   * - D6
     - Energies took leakage from one current sample, started after a
       drifting held state, and summed a step-sensitive trapezoid.
     - Each edge runs from its level's DC point; a deck integrator takes
       VDD's charge; cycles are refined and gated.
     - ``Figures.*Cycle*``, ``CommandGates.Cycle*``.
   * - D7
     - Constraint tables kept the kit's four slews, checked only on the
       grid; hold sat 17 to 20 ps off at 0.3 ns of D slew.
     - Each refines its own index; five unseen points a table gate the
       corner.
     - ``ConstraintRefinement.*``, ``FlopBetweenGridPoints.*``.
   * - C3
     - A fault command narrowed by ``--through`` met a ``correlate`` that
       refused an incomplete set, and a default ``correlate`` in a copy
       judged the main run's copied ``build/``.
     - As D3: a narrowed run has its own folder and ``correlate --through``
       judges it as recorded there.
     - ``CorrelateCommand.NarrowedOrIncompleteSetIsJudgedOnlyWhenAskedFor``.
   * - C7
     - A gap derived from arrival and slews cannot follow the relaxation of
       internal nodes, slowest where leakage is lowest.
     - As D4: the quiet time was measured at every corner and is doubled
       in tests at slow_1p08V_125C and fast_1p32V_m40C.
     - ``PathQuiet.*``; the sweep in ``reports/paths.md``, section 2.
   * - C8
     - With SPEF, OpenSTA looks a delay up at an effective capacitance, so
       a check at the net's total misses by more than 0.1 ps.
     - The clock-slew check interpolates at the slew and effective
       capacitance that ``report_dcalc`` prints.
     - ``ClockSlew.*``; every launching CLK to Q in run ``20261220T202048Z-c94dc4e``.

   * - C1
     - signoff runs every fault command in a clean and a patched copy, so
       five faults are ten builds, and ``-DDAPATH_SOURCE_DIR`` on every
       compile line kept ccache from ever hitting.
     - No compile line carries the source folder, and ``dapath`` finds its
       root at run time. ``scripts/setup`` builds through ccache with the
       settings of ``scripts/build_settings``, configured through a link
       at the depth of signoff's copies below ``/var/tmp`` with
       ``CCACHE_BASEDIR=/var/tmp`` and a fixed cache folder, and every
       fault command builds with ``scripts/fault_build``, which prints the
       cache figures and fails when it compiles a file that the copy does
       not change.
     - ``FaultBuild.*``, ``ProjectRoot.*``; the fault logs of the CI run
       in ``reports/characterisation.md``, section 3.
   * - C2
     - sg13g2_buf_8 lay only on stages whose output rises, so the pull-down
       fault had no falling buf_8 stage to move, and the one buf_8 stage
       sat at -9.95% against a 10% tolerance, where noise decides a catch.
     - The path choice takes each central cell on a path launched by a
       rising Q and on one launched by a falling Q, and names a cell that
       no kept path reaches with one edge. A fault's named stage must lie
       within 0.8 of its allowance in the clean copy and past 1.2 in the
       patched one, and between the two the catch is undecided and fails.
     - ``PathChoice.BothQEdgesAreTakenWhereTheCandidatesHoldThem``,
       ``PathChoice.CellReachedByOneQEdgeTakesTwoPathsAndIsListed``,
       ``PathChoice.PlacedDesignPassesEveryCentralCellWithBothQEdgesInTwelve``,
       ``CorrelateCommand.NamedStageIsJudgedAtBothMargins``; the faults
       ``buf8_pulldown``, ``spef_unit`` and ``pairing_stages``.
   * - C4
     - inv_1 is not a central cell, so a greedy cover never picks the
       fanout-of-4 path, and a catch that counts any finding would pass on
       a clean copy that holds that stage.
     - Every stage-level catch names its stage (path, instance, pins and
       edges) through ``correlate --stage`` and never counts findings. The
       fanout-of-4 stage and the deep path as required cover items wait
       for the grown path design.
     - ``CorrelateCommand.NamedStageIsJudgedAtBothMargins``,
       ``CorrelateCommand.NamedStageMissingOrGarbledFails``; the cover
       items stand on ``signoff/pending`` as ``plan:paths:weak_stages``.

The other findings of that review, C5 and C6, stand on ``signoff/pending``
as ``plan:command:wireloads``.
