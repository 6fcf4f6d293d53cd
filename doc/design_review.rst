Design review findings
======================

The plan was reviewed against the requirements before the engine was built, and again by a second reading of the plan and the specification. After the engine landed the architecture's design review added the findings R12 to R15 on the changed plan, R16 to R20 on the redesigned surrogate and R21 to R31 on the changes after the surrogate landed at tt. The tables below keep every finding (R1 to R52) and every case of the second reading (S1 to S6), with the test or run that covers it. A finding whose part is not built yet is marked pending with the part that will cover it, and the unbuilt part stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R1
     - The process corner switched by ``alterparam`` on the kit's ``sw_*`` parameters runs ss delays 12% to 22% fast, because ten parameters carry a Monte Carlo term that ngspice refuses and the latch's special_nfet_01v8 takes its corner from ``corners/ss.spice``.
     - high
     - One circuit per process corner in the cell's one session, each loaded with ``source`` from a bench that takes its own ``.lib`` section of ``libs.tech/combined/sky130.lib.spice``, selected with ``setcirc`` by the title that ``setcirc`` lists.
     - ``Ngspice.CornerCircuitsMatchFreshSessions``: the tt, ss and ff circuits of one session against three fresh sessions, within 0.5% on the clkbufkapwr_8 rise delay at 1.60 V, 100 C, and ss at least 5% slower and ff at least 5% faster than tt.
   * - R2
     - ``reset`` puts the temperature back to 27 C, so a 125 C row came out at the 27 C delay.
     - high
     - ``set temp`` follows every selection of a circuit, and every analysis output is checked for its "Doing analysis at TEMP" line. VDD is changed by altering the DC value of every source at VDD, not with ``alterparam`` and ``reset``, because ngspice 45 keeps the deck for a reset of the circuit loaded or reset last only (an ``alterparam`` on an earlier circuit fails with "No internal deck available" and its ``reset`` reloads the other circuit).
     - ``Ngspice.TemperatureSurvivesReset`` (27 C then 125 C in one session, with a VDD change between, against a fresh 125 C session within 0.5%, and a ``reset`` without ``set temp`` refused by the log check); ``Ngspice.SupplyChangesAcrossCircuits`` (VDD moved back and forth on the tt and ss circuits of one session, against a fresh session within 0.5%); ``Ngspice.ResetOfEarlierCircuitIsRefused`` (the ngspice behaviour itself, on two resistor circuits); ``Ngspice.TemperatureCheckRefusesWrongLine``; the check runs on every analysis of every session.
   * - R3
     - The kit's SPICE netlist of lpflow_lsbuf_lh_isowell_4 has no path from the output pull-down to VGND, so X never reaches a rail.
     - high
     - A DC rail check of every output in every input state at tt, 1.80 V, 25 C before any characterisation, failing with the error RailCheck. The cell is simulated from its subcircuit converted from the kit's CDL (R45).
     - ``Ngspice.RailCheckFailsKitLevelShifterNetlist`` (X at 0.43 V for A low) and ``Ngspice.RailCheckPassesEveryOtherCell`` (the other five described cells); ``Ngspice.LevelShifterDcLevelsOnConvertedNetlist`` on the converted subcircuit.
   * - R4
     - Searches meant to fail collide with the error rule, the hold push-out lands on the capture boundary, and a Qcrit bench upset at zero charge gave 0.0015 fC with no error.
     - high
     - Every search simulates both bracket ends first and stops with SearchBracket when they do not enclose the root, and with SearchSteps after 12 narrowing steps. The max_capacitance search names no measurement that may fail. The Qcrit search simulates zero charge first (an output already upset there is QcritBracket), doubles the upper end from 100 fC at most six times (no upset at 6.4 pC is QcritBracket), and names its upset-time measurement as one that may fail, so a step that does not upset the output is counted as no capture. The latch searches are pending.
     - ``Search`` unit tests (bracket ends first, a bracket that does not enclose, expansion one past its limit, 12 steps exhausted, the stepped search). ``Strike.UpsetWithNoChargeFails``, ``Strike.ZeroMarginWithNoChargeFails``, ``Strike.UpsetJustInsideTheLastEnd`` (6399 fC), ``Strike.NoUpsetAtTheLastEndFails`` (6401 fC), ``Strike.NoCaptureStepsAreCounted``, ``Strike.TooFewStepsFail``, and ``Strike.QcritScale``, whose ngspice search passes through no-capture steps without failing the session. Latch setup and hold: pending.
   * - R5
     - Swapping the VDD and temperature columns of an orthogonal design only renames them, so the planted swap changed nothing.
     - medium
     - The run list is compared with ``tests/cases/screening_runs.csv``, and the fault patch swaps the columns in the factor table.
     - ``Design.RunListMatchesCase`` compares both 24-run lists with ``tests/cases/screening_runs.csv``, made by ``tests/cases/screening_runs.py`` from the construction and labelled by reading each record against it. The ``swap_vdd_temperature`` fault of ``signoff/sample.toml`` swaps the design columns of the VDD and temperature rows of the factor table and must fail that test.
   * - R6
     - ln y is undefined for the negative delays of clkinvkapwr_2 at ff, 2.00 V, -45 C.
     - high
     - Delays fitted as y or ln(y + 0.5 s / 0.6), so the logarithm measures a delay from the start of the input ramp, and ln y only for strictly positive figures. A delay at or below minus the offset rules the logarithm out for that entry, and a transition, capacitance or max_capacitance at or below zero is the error NonPositive naming the cell, table and entry.
     - ``Fit.DelayChangingSignStaysLinear`` and ``Surrogate.DelayChangingSignFitted`` (a delay from +0.35 ns to -0.07 ns over the grid, predicted within 1 ps at the validation points), ``Fit.NonPositiveTransition`` and ``Surrogate.FitProcessNonPositiveTransitionNamesEntry``.
   * - R7
     - Qcrit by fixed bisection costs 26,400 transients per cell.
     - high
     - Every load and both pulse shapes in one transient, each source changed by ``alter``, and Brent's method to 0.05 fC.
     - Every load and both pulse shapes of a search are instances of one strike circuit, each with its own source whose charge and pulse times are altered, and ``search_qcrit`` runs the Brent searches of all instances side by side on shared transients (``Strike.SearchesSideBySide``). The screening sessions' times are in the screening chapter of the reference manual.
   * - R8
     - The CPU and CI budgets do not close, and each stored transient holds 16 MB until ``reset``.
     - high
     - Brent's method with at most 12 steps, a time step chosen against a 1 ps run, ``destroy all`` after every measurement, one ngspice thread per session, and a CI sample of clkinvkapwr_2 and inputiso1p_1, with clkbufkapwr_8 in the full library.
     - ``Ngspice.MaximumStepAgainstOnePicosecond``; the measured session and CI times in the budget table of the reference manual.
   * - R9
     - The ln quadratic misses 5% or 2 ps at some entries.
     - high
     - An error split between surface and interpolation, a voltage domain per process, a per-entry basis, and no wider figure (see S1).
     - Validation holds every predicted entry to 3% or 1 ps at the eight tt validation points (``Surrogate.ValidationJustPast3PercentMisses``, ``Surrogate.ValidationJustPastOnePicosecondMisses``), and signoff's arcs check judges every written tt corner in CI. The interpolation part of the split is measured at the two refinement points of each training grid: midpoints that still miss 2% or 1 ps with a full index are written to ``results.csv`` and reported by ``amtis characterise``.
   * - R10
     - 0.5 fC cannot be met at loads near max_capacitance.
     - high
     - Qcrit on its own load axis of 2 to 50 fF, fitted as ln(Qcrit/VDD) with reltol = 1e-5, and a Qcrit miss leaves only that entry out.
     - The strike circuit runs with reltol = 1e-5 and a 2 ps maximum step, held to 0.1 fC against a 1 ps step at 2 fF and 50 fF (``Strike.MaximumStepAgainstOnePicosecond``). Qcrit is searched on the screening loads. The Qcrit load axis of 2 to 50 fF in the library, the ln(Qcrit/VDD) fit and the qcrit bench are pending (``amtis:bench:qcrit``).
   * - R11
     - A fixed bracket of plus and minus 0.05 V is narrower than the crossover error that the delay budget allows.
     - high
     - A direct crossover found by its own search and judged within 2e/s.
     - The inversion bench in both signoff configurations, with the spec rows inversion_misses and inversion_crossovers; the drop_vt_term fault, caught by spec:inversion_misses in CI; ``Ngspice.InversionBisectionAgainstScan`` (the bisection against a scan at 10 mV steps).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - id
     - case
     - resolution
     - test or run that covers it
   * - S1
     - A wider error figure for a class of arcs at the extrapolated corners lets a cell that misses the 5% bound be written and signed off with nothing pending.
     - No ``[models] wider`` figure is set. A cell whose validation misses is left out of every corner of its process and listed with its measured error, and a corner that loses its inverter or its two-input cell is left out whole.
     - ``Pending.WiderFigureFails`` (``amtis check-pending`` refuses a configuration with a wider figure, run on both configurations by ``make check-pending``), ``Surrogate.BufferMissLeavesCellOutOnly``, ``Surrogate.InverterMissDropsCorner``; ``amtis liberty`` fails when a part it leaves out has no pending row.
   * - S2
     - The written Liberty carried no slew limit, and max_capacitance came from one fast training point, so a weak corner could drive loads far past the table's slew axis with no violation.
     - Fixed. Every library carries the kit header's ``default_max_transition`` (1.5 ns), and every output carries ``max_capacitance`` searched at that corner itself.
     - ``LibertyWriter`` and ``LibertyCommand`` tests. A direct run of lpflow_inputiso1p_1 at ss_n40C_1v44 (``amtis characterise sky130_fd_sc_hd__lpflow_inputiso1p_1 --corners ss_n40C_1v44``, run folder dbad8f9c) gave max_capacitance 0.049 pF, against 0.142 pF at tt_025C_1v80 and 0.153 pF at tt_100C_1v80, so a limit carried over from a tt point would be three times too large there.
   * - S3
     - Latch Qcrit struck on the driven output while the latch is transparent, never on the held state.
     - Not built yet. The rule for the latch: strike the storage node with SLEEP_B low, in both stored states, call an upset a flipped final state, and report the lower charge.
     - pending row ``amtis:latch:qcrit_storage_node``.
   * - S4
     - No independent check covers the latch's setup, hold and pulse-width values, so a swapped constraint edge passes every row.
     - Not built yet. The rule: read each constraint from the written Liberty and simulate the edge just inside and just outside it, expecting capture and failure.
     - pending row ``amtis:latch:constraint_check``.
   * - S5
     - Minimum pulse width set at the point of failure, where Q is already late.
     - Not built yet. The rule: end the search where the SLEEP_B to Q delay is 10% above its wide-pulse value and Q holds the new value after closing.
     - pending row ``amtis:latch:pulse_width_criterion``.
   * - S6
     - The Qcrit bench reads the models, so the delivered CSV table is never checked.
     - Not built yet. The rule: ``amtis qcrit-check`` reads the written CSV of its corner and compares every row with the direct search; a missing row not on the pending list fails.
     - pending row ``amtis:qcrit:playback_reads_csv``.

Review of the changes after the engine landed
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R12
     - A spec row in the locked limits before its bench exists can only wait on the pending list, where an accuracy row must never stand, and a 'tool:' reason would hide it.
     - medium
     - The three spec rows (qcrit_error, path_error, inversion_misses) left the locked limits. Each comes back with the issue that builds its bench, and until then the bench stands as ``amtis:bench:qcrit``, ``amtis:bench:paths`` or ``amtis:bench:inversion`` with what it will judge and its bound. ``amtis check-pending`` fails on a row under ``NAME:spec:ROW``, ``NAME:reference[:ITEM]`` or ``NAME:arcs[:ITEM]`` unless its reason starts with 'tool:' and names the own check that stands in, a test that ``ctest -N`` lists in ``build/cmake`` or a Makefile target whose name starts with ``check``. Any 'tool:' row is held to this, whatever its check. A key is ``NAME:CHECK`` or ``NAME:CHECK:ITEM``, compared exactly. NAME is a configuration under ``signoff/``, ``*`` or ``amtis``, and CHECK is one of signoff's model checks or one of the project's own (surrogate, bench, fault, latch, qcrit and miss). A line with a carriage return is refused. When ctest cannot list the tests, the check fails. A ``NAME:liberty:CELL/CORNER/present`` row stays allowed, and one that tells of a miss must carry its measured error (a figure in %, ps, ns, fC, fF, pF or times). A corner without a lib fails signoff's liberty item ``CORNER/present`` (signoff 1.6c), so a corner left out stands as ``*:liberty:CORNER/present``, which takes the place of the project's earlier ``amtis:corner:CORNER`` row.
     - ``Pending`` and ``PendingRows`` tests: a spec row, a reference row and an arcs item each fail, a 'tool:' row naming a test or a target passes, one naming none or an unknown one fails, a ``/present`` row passes, a clean list passes. ``PendingRows.ToolRowTargetStartsWithCheck`` (``check`` passes, ``xcheck`` and ``checkx`` fail), ``PendingRows.ToolRowNamingCleanFails``, ``PendingRows.ToolRowTestOneCharacterOffFails``, ``PendingRows.ToolRowTestThatCtestDoesNotListFails``, ``PendingRows.MissingBuildFolderFails``, ``PendingRows.UnreadableTestListFails``, ``PendingRows.UpperCaseInKeyFails``, ``PendingRows.UnknownCheckFails``, ``PendingRows.NameIsConfigurationStarOrProject``, ``PendingRows.GarbledKeyFails`` and ``PendingRows.CarriageReturnFails`` hold the keys and the 'tool:' rows. ``make check-pending`` runs the check on both configurations, and every signoff run compares the lock.
   * - R13
     - With no wider figure, a miss of clkinvkapwr_2 at a corner leaves that corner's library without an inverter, which ABC cannot map.
     - high
     - A corner's library is written only while it holds the inverter and a two-input cell, otherwise the whole corner stays out as ``*:liberty:CORNER/present`` with the measured error.
     - ``Surrogate.InverterMissDropsCorner``, ``Surrogate.TwoInputMissDropsCorner`` and ``Surrogate.TwoMissesReportedAlikeInBothOrders`` (two cells missing by unequal amounts, given in both orders, give the same decision and report). ``Surrogate.DroppedCornerNeedsItsRow``, ``Surrogate.DroppedCornerTakesEitherRow``, ``Surrogate.DroppedCornerHasNoCellRows`` and ``Surrogate.WrittenCornerNeedsCellRowsAndNoCornerRow`` hold the pending list to what ``amtis liberty`` leaves out. ``make check-mapping`` maps ``tests/cases/iso_domain.v`` with every sample library that was written and with the two libraries of the reference mode, and ``Mapping.WithoutInverterFails`` shows the check failing on a library with the inverter cut out. In this release the rule drops every tt corner of the sample, because inputiso1p_1 misses at one validation point (the surrogate chapter gives the figures).
   * - R14
     - The CI budget left out the refinement points and the longer ss rows.
     - high
     - A load index of its own for each process, ending at that process's largest max_capacitance, searched at the lowest and highest training VDD of every training temperature.
     - ``amtis characterise`` on the tt grid, and the budget table with the CI run that made each figure.
   * - R15
     - A common surface error of 3% moves the ss median against the kit's tables past 25%.
     - medium
     - The median signed error of the predicted tables against the direct validation runs is held to 1% for each process, and a cell that misses it is left out of the process's corners.
     - ``Surrogate.MedianSignedErrorJustPastOnePercentMisses`` (1.01% and -1.01% miss, 0.99% and -0.99% pass); the validation report of each cell. The ss medians wait for part 2.

Review of the surrogate's redesign
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R16
     - clkinvkapwr_2 cell_fall at 1.5 ns and 0.5 fF misses every form of the family by 1.5 to 3.6 times at tt.
     - high
     - An entry whose best leave-one-out score exceeds the surface's share is marked direct and simulated at every written corner.
     - ``Fit.SpikeOnFlatDelayJustAboveShareIsDirect`` (score 1.02) and ``Fit.SpikeOnFlatDelayJustBelowShareIsNotDirect`` (0.98); ``Ngspice.DirectRowMatchesFreshSession`` (the corner stage's rows against the same row alone in a fresh session, within 0.5%). ``FitMiss.SpikeJustAboveShareIsDirect`` and ``FitMiss.SpikeJustBelowShareIsNotDirect`` are kept as known misses: their spike on a curved delay gives a best score of 0.828 and 0.811, not 1.02 and 0.98, because another form absorbs part of the spike. ctest runs both as expected failures, and each stands in ``signoff/pending`` as ``amtis:miss:TEST`` with its score. ``amtis check-pending`` fails when an expected failure has no such row, or when a miss row names a test that ctest does not list or does not expect to fail (``PendingRows.ExpectedFailureWithoutMissRowFails``, ``PendingRows.MissRowForUnlistedTestFails``, ``PendingRows.MissRowForTestExpectedToPassFails``, ``PendingRows.MissRowCarriesFigure``). The direct count per cell and arc is in every validation report.
   * - R17
     - Validation points that stop at -20 C and 140 C pass an entry that misses at ss_n40C_1v44.
     - high
     - Validation held to the surface's share, with points at -40 C and 150 C.
     - ``Surrogate.ProcessGridsFromDescription`` (the eight validation points, the last at 1.70 V and 150 C), ``Surrogate.ValidationPointOnTrainingGridRefused``; the validation reports.
   * - R18
     - The crossover window built on the arc's worst error covers the whole domain.
     - medium
     - e is the validated error of the centre entry at 125 C and -40 C.
     - e is the worst relative error of the named inversion entry's best surface at the validation and regression points of its process (``Inversion.EntryErrorPicksWorstPointInBothOrders``, ``Inversion.ArcJudgedFromSurfaceValidationAndDirectRuns``); the windows of the sample run from 6.7 mV to 95 mV where s is above 0.1 per volt (the inversion chapter).
   * - R19
     - One CI cell needs more than 30 minutes of one core.
     - medium
     - The per-point cost is the lever, timed for one point of each process and one search step.
     - The budget table, with the time of one training point, one refinement, one search step and each session, and the CI run that made them.
   * - R20
     - Selection by leave-one-out error alone gives an exact quadratic a cubic term by rounding.
     - medium
     - Among the forms within 0.05 of the best score the one with the fewest terms is taken.
     - ``Fit.QuadraticInVddRecovered``, ``Fit.RoundedQuadraticGainsNoTerm`` (an exact quadratic rounded to 0.1 fs gains no term), ``Fit.CubicInVoltageTakesCube``, ``Fit.FewerTermsWinWithinWindow``.

Review of the changes after the surrogate landed at tt
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R21
     - inputiso1p_1 SLEEP to X fall_transition at 0.546 ns and 0.5 fF bends between the training voltages 1.47 V and 1.65 V at -40 C, so the cell and every tt corner were left out.
     - high
     - Seven training voltages at most 0.13 V apart.
     - ``Surrogate.ProcessGridsFromDescription`` (35 training points); the validation at the drawn points and at the regression point, and signoff's arcs at the six tt corners, in the CI run (RESULTS).
   * - R22
     - The seventh column was placed after the miss was seen, so the old validation points no longer judge the grid independently.
     - medium
     - Validation points drawn by a fixed Halton rule over the description's columns, refused when they differ from it, and a fresh set from the next indices once a set is spent.
     - ``Halton.ReproducesTheTableOfEveryProcess`` (tt, ss and ff), ``Halton.SkipLimitsAreInclusive``, ``Halton.EdgePointsSkipNearColumnsOnly``, ``Halton.NextIndicesGiveAFreshSet``, ``Surrogate.ValidationPointsOffTheRuleRefused``.
   * - R23
     - Spending the old tt points drops the one case that failed.
     - high
     - A spent point at which a miss was measured stays as a regression point, held to the same share and reported apart.
     - ``Surrogate.RegressionPointOnTrainingGridRefused``, ``LibraryReport.RegressionPointsApart``; the regression table of each tt validation report.
   * - R24
     - One ngspice session per cell and process departs from one session per cell.
     - high
     - One session per cell and stage, every process circuit loaded once in it.
     - The session scripts of the CI run: one training, one validation and one corner session per cell.
   * - R25
     - The CI budget assumed perfect packing and a validation point as cheap as a training point.
     - medium
     - The budget is built from the measured parts and the two cell chains.
     - The budget chapter, with the CI run that made each figure.
   * - R26
     - A corner needed one instance for every load of a row that holds a marked entry, because a marked max_capacitance took the whole 1.5 ns row.
     - medium
     - max_capacitance is read from the corner's own written 1.5 ns rows and has no surface; a corner row runs only the loads of its marked entries.
     - ``Surrogate.DirectRequestsTakeOnlyMarkedLoads``, ``Surrogate.MaxCapacitanceFromCornerRowsAsWritten``, ``Surrogate.ValidationJudgesMaxCapacitanceFromPredictedRows``; the corner against the reference mode in the budget chapter.
   * - R27
     - The validation table broke its own rule before rounding.
     - medium
     - Points are rounded to 0.01 V and 1 C first, and the skip limits are inclusive.
     - ``Halton.SkipLimitsAreInclusive``, ``Halton.EdgePointsSkipNearColumnsOnly``.
   * - R28
     - After the grid or the validation points change, ``amtis liberty`` writes from the old model without a word.
     - high
     - The model records the SHA-256 of its training run and of its process's description, and validate and liberty refuse a mismatch.
     - ``StaleModel.MovedValidationPointRefusesModel`` (the regression point moved), ``StaleModel.ChangedTrainingVoltagesRefuseModel``, ``StaleModel.ChangedTrainingResultsRefuseModel``, ``StaleModel.FailedFitRemovesModel``, ``Provenance.DescriptionDigestFollowsEveryItem``.
   * - R29
     - A pending row matched by key alone still stands after a second cell starts to miss.
     - medium
     - The row names every cell left out with its worst ratio, and ``amtis liberty`` fails otherwise.
     - ``Surrogate.CornerRowNamingTheMissPasses``, ``Surrogate.SecondMissNeedsTheRowRewritten``, ``StaleModel.SecondMissingCellNeedsItsRowRewritten``.
   * - R30
     - At the slowest ss point a row does not settle after four transitions of hold.
     - high
     - A row that does not settle, or whose edge finds no crossing, is run again with the hold doubled, up to three times, and is taken from a run with the settled hold doubled once more.
     - ``Ngspice.UnsettledRowRerunsWithDoubledHold`` (clkinvkapwr_2 at 0.2 pF, 1.80 V). The test at the ss point itself comes with the ss training.
   * - R31
     - The ss refinement of clkinvkapwr_2 stops at 14 by 14 with 10 midpoint misses left.
     - medium
     - Up to 18 points per axis.
     - pending: comes with the ss training, which is the only grid that needs it.

Review of the plan for Qcrit and temperature inversion
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R32
     - A Qcrit table written before the ss and ff corners would have had nothing to play it back.
     - high
     - The Qcrit table, the qcrit bench and its spec row qcrit_error landed in one change, after the ss and ff corners. A corner's Qcrit table is written even where its Liberty is left out.
     - ``StaleModel.QcritTableWrittenWithoutTheLiberty``, ``StaleModel.QcritMissNeedsItsRow``; the qcrit bench at the eleven corners of ``signoff/sample.toml`` in CI. No crossover is reported before the inversion bench and its two spec rows, which landed together in both configurations with ``amtis inversion``.
   * - R33
     - A crossover near the top of the domain was sought only inside it and counted as a miss on a clean build.
     - high
     - Both crossovers are sought over the domain widened by the window.
     - ``Inversion.DirectJustInsideEachEndWithModelInTheMargin`` (no miss at either end), ``Inversion.DirectJustInsideEachEndWithNoModelRoot`` (a miss at each end), ``Inversion.ModelRootJustInsideTheWindowOnBothSides``, ``Inversion.ModelRootJustOutsideTheWindowOnBothSides``, ``Inversion.CrossoversOnlyInTheMarginAreNotCounted``. In the sample, inputiso1p_1 SLEEP to X cell_fall at ss crosses 5.7 mV (model) and 21.2 mV (direct) above the top of its domain and is reported as margin.
   * - R34
     - An inversion entry marked direct had no surface to check, so drop_vt_term could escape.
     - high
     - The inversion check uses the best surface of the entry whether or not it is marked.
     - ``Surrogate.ValidationRecordsSurfaceOfMarkedEntry``, ``Inversion.CouplingTermsCarryTheCrossover`` (a planted crossover fitted with and without the coupling terms), and the drop_vt_term fault in CI, under which five direct crossovers find no model root. Under the fault every ss table entry of inputiso1p_1 is marked direct, which validation now judges a miss of that process instead of stopping (``Surrogate.NoPredictedTableEntryMisses``), so the fault's copy still writes its validation file.
   * - R35
     - With ss and ff, CI had little room left for the Qcrit and inversion benches.
     - high
     - The Qcrit searches start from the neighbouring point's value, and every change reports the time of each stage from its CI run.
     - ``Strike.NeighbourBracketHoldsTheCrossing``, ``Strike.CornerQcritFromStartMatchesFullSearch``; the stage times of the budget chapter. The fault's copy reads the direct inversion runs of the clean build from their run folders (``make refit`` refits and validates again from the runs already made), and the inversion stage of each cell runs after its own validation, beside the corners.
   * - R36
     - No direct crossover lay on the entry judged, so inversion_crossovers could read 0.
     - medium
     - Each cell names its inversion entry, added to the index of every process.
     - ``StartGrid.EveryNamedGridHoldsTheEntryAndFitsTheLimit`` and ``StartGrid.EntryIsOneOfEightPoints``: the entry is a point of every named grid and of every starting axis. The inversion bench counts five direct crossovers inside their domains on the sample (spec row inversion_crossovers, at least 1).

Review of the CI budget cuts
----------------------------

CI passed whole at 62.6 and 68.4 minutes on two cores, over its limit. The cuts of the budget chapter and the place of the inversion entry in the starting grid were reviewed on the measured stage lines before they were built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R37
     - The five budget cuts add up to about 3,000 core-seconds, and the inputiso1p_1 chain alone reached the CI limit after the build, so a cut to the other chain shortens nothing.
     - high
     - The aim is set from the measured chains, and each cut is judged by what it takes off the inputiso1p_1 chain and the total.
     - The stage lines of the CI run in the budget chapter, with the training-point time of each cell and process before and after the cuts.
   * - R38
     - One instance count for every process, sized to the longest load axis, left idle instances in every row of the shorter axes, and refinement could still outgrow it.
     - high
     - Each process circuit holds exactly the instances of its named load axis. A row that outgrows it is split over transients that each span the row, and the count of split rows is reported.
     - ``Ngspice.RowOverTwoTransientsMatchesOneTransient`` (an 18-instance process circuit and a row of 19 loads), ``StartGrid.InstancesFollowTheNamedLoadAxis``, ``StartGrid.AxisOneLongerSplitsItsRows``; the split rows of every training session in the ``amtis characterise`` summary.
   * - R39
     - The tt load axis of clkinvkapwr_2 reached 18 points from a plain start, so adding the inversion load would have made 19.
     - high
     - The eight starting points lie on each side of the inversion entry, and a grid is named only when refinement from it closes within 18 points.
     - ``StartGrid.EntryIsOneOfEightPoints``, ``StartGrid.NamedGridThatMissesGainsItsPoints``, ``StartGrid.NamedGridAtTheLimitKeepsItsMiss``; the refinement lines of the training sessions of the CI run, which confirm each named grid in one round.
   * - R40
     - With the grid named and fewer max_capacitance searches, nothing rechecked the index top.
     - high
     - One search a process at its fastest training point fixes the index top, and a point of the highest VDD whose transition at that top is still short of the limit is searched as well. A named grid whose top lies below the search is extended, never clamped.
     - ``StartGrid.TopBelowTheSearchIsExtended``, ``StartGrid.TopAboveTheSearchIsNotClamped``, ``StartGrid.NamedGridStartsTheIndex``; the table value against the search at the fastest point and the index-top check of every point in each training session.
   * - R41
     - One stop and one step for all ten Qcrit instances are bound by the worst of them, and holding a new setting against the old 2 ps step would break the rule of choosing steps against a 1 ps run.
     - medium
     - The Qcrit loads are searched in two groups, each in a circuit of its own with its own step and stop, chosen against a 1 ps run within 0.025 fC at the slowest and the fastest training point of each process.
     - ``Strike.IsolationQcritGroupsAgainstOnePicosecond`` and ``Strike.InverterQcritGroupsAgainstOnePicosecond``.

Findings while building the inversion bench
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R42
     - Under drop_vt_term every ss table entry of inputiso1p_1 is marked direct, and ``amtis validate`` stopped with "no predicted entry to validate", so the fault's copy had no validation file and its bench failed with an error instead of a miss.
     - high
     - A process with no predicted table entry is a validation miss with that reason, and the validation file is written. A corner of that process then leaves the cell out and needs its pending row, as for any other miss.
     - ``Surrogate.NoPredictedTableEntryMisses``; the drop_vt_term fault, caught by spec:inversion_misses.
   * - R43
     - signoff 1.6c starts a ``no_corners`` command once for each corner, eleven at the same time, and the copies that wrote ``build/inversion/CELL.csv`` collided on its rename.
     - medium
     - The bench reads the models, the validation files and the direct runs and writes nothing, and fails where the direct runs are missing. ``make inversion`` makes them before signoff.
     - ``Ngspice.InversionBisectionAgainstScan`` (a read-only search without runs fails, then reads the runs again); the inversion bench in CI.
   * - R44
     - The direct inversion runs took the entry's row on the training circuit, whose heaviest loads need not settle 150 mV below the domain. A 0.2 pF load on isobufsrc_4 at 1.20 V, ss, -40 C was still short of its rail after eight times its hold, which stops the session.
     - medium
     - The entry runs alone on a circuit with one load instance, held as long as a row of the whole index, which gives the sample the same crossovers but one (3.5 mV apart) in a third of the time.
     - ``Ngspice.InversionBisectionAgainstScan`` (the bisection on the one-instance circuit against a scan on the training circuit's row); the inversion stages of ``make library``.
   * - R45
     - The kit's SPICE netlist of lsbuf_lh_isowell_4 never pulls X to VGND (R3), so the cell could not be characterised.
     - high
     - The cell's subcircuit is converted from the kit's CDL by ``scripts/cdl_to_spice`` (every m=N device written out as N instances) into ``cells/netlists/``, committed with its generator, named by the description's netlist key and by the [[cell]] netlist key of ``signoff/lpflow.toml``.
     - ``Cdl.DevicesWrittenOutWithTheirWidths``, ``Cdl.GarbledLinesFail``, ``Cdl.CommittedLevelShifterNetlistIsCurrent``, ``Ngspice.ConvertedNetlistMatchesKitDelay`` (inputiso1p_1 from its CDL against the kit's netlist, within 0.5%), ``Ngspice.LevelShifterDcLevelsOnConvertedNetlist`` (X at 0 V and 1.80 V for A low and high).

Findings of the full library's release
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R46
     - A run key is the hash of the session's deck, and the deck holds neither the description's named grids nor the inversion entry, which set the index that training refines from. A training run made on another grid of the same size is therefore read again as current, and so is the model fitted to it. It was seen when the named last loads of clkbufkapwr_8 were rounded up while its training on the old ones was running: the new session took the same folder.
     - medium
     - Pending: the key takes the grids and the entry in a release that trains every cell again, since the change moves every run key. Until then a grid is changed only with its cell's run folders removed.
     - ``RunKeyMiss.NamedGridIsInTheTrainingKey``, an expected failure of ctest with its row in ``signoff/pending``.
   * - R50
     - The ss surfaces of clkbufkapwr_8 put the cell_rise crossover of A to X at 1.7589 V against 1.7843 V in the direct runs, 25.4 mV apart against a window of 22.8 mV, while its ss tables pass validation at 0.856 of the share. The inversion bench counted the two misses whatever the library held.
     - high
     - The cell is left out of the three ss corners with a row for each, its measured error in the reason, as a validation miss would leave it. The bench does not count the rows of a process whose every corner leaves the cell out, and prints them with their pending line.
     - ``Inversion.ProcessLeftOutAtEveryCorner``; the full library's inversion bench and its ss corners without clkbufkapwr_8.
   * - R51
     - A run key takes the size and modification time of every file that a session includes. For lsbuf_lh_isowell_4 that is the project's own converted netlist, whose time changes in any copy, so signoff's copy for drop_vt_term keyed another training folder and its refit of the full library failed on the level shifter.
     - medium
     - Pending: the project's own files are to be keyed by their content, in a release that trains again. Until then the full library's drop_vt_term stands in ``signoff/pending``: refit without the level shifter, the patched bench cannot read the level shifter's unpatched surfaces, which hold a v^2 t term.
     - ``RunKeyMiss.OwnNetlistKeyedByContent``, an expected failure of ctest with its row in ``signoff/pending``; the faults check of ``signoff run signoff/lpflow.toml``.
   * - R52
     - The inversion chapter let a user drop the 150 C corner below the 125 C crossover; the README omitted that the netlists carry no layout parasitics.
     - medium
     - Both now say what holds.
     - None; documents only.

Findings while building the paths bench
---------------------------------------

The paths bench answers three earlier findings. R12: the spec row ``path_error`` comes back into
``signoff/sample.toml`` and ``signoff/lpflow.toml`` with its bench, at the architecture's 10%, and
``amtis:bench:paths`` leaves ``signoff/pending``. R13: the timed paths need the inverter and a two-input
cell in every written corner; a chain whose cell a corner leaves out stands only on that cell's pending row.
R37: the bench is timed in CI before room is claimed for it (the budget chapter).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R47
     - The issue asked for a second sample chain through SLEEP of inputiso1p_1 with A high. The cell is X = A | SLEEP, so with A high X never moves and there is no path to time.
     - medium
     - The chain takes the arc of the cell description, SLEEP to X with A low (positive unate).
     - ``Paths.SampleDescription`` (the side input of iso_sleep and its end edges); the iso_sleep rows of the paths table.
   * - R48
     - OpenSTA 3.1.0 reads a SPEF resistor whose value is ``abc29.76`` with no warning or error, so a bench that relied on OpenSTA alone would time a garbled wire.
     - medium
     - The bench reads every R and C of the same SPEF file for the deck, and its reader fails on any line it cannot parse.
     - ``Paths.GarbledSpefFails``; ``Sta.GarbledSpefLineFails`` for a line that OpenSTA itself refuses.
   * - R49
     - OpenSTA's end slew of iso_a, whose last inverter is driven through 500 um of met2, was 0.125 ns against 0.146 ns from ngspice at tt_025C_1v80 (-14% and -17% for the two edges), while its arrival was within 1.1%.
     - low
     - None in the bench: the specification bounds the arrival and not the end slew, so the slew error is printed (``worst_slew_pct``) and reported per path, and OpenSTA's default delay calculator is kept as a flow runs it. With ``arnoldi`` the slew came to 0.131 ns.
     - The paths table of the library report, every corner.

