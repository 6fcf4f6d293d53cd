Surrogate
=========

The surrogate predicts every table entry and pin capacitance of a cell at any corner of a process from a training grid of direct runs. Each entry is fitted as a low-order surface in VDD and temperature, the surfaces are checked at validation points that the fit never saw, and the Liberty of a corner is evaluated from them. Entries that no surface of the family meets are marked direct and simulated at the corner itself. max_capacitance has no surface. It is read from the corner's own 1.5 ns transition rows as they are written, as at a training point. This release builds the tt, ss and ff processes and writes the eleven corners of the locked limits.

Stages
------

=============================  =================================================  =====================================================
command                        reads                                              writes
=============================  =================================================  =====================================================
``amtis characterise CELL``    the description's training grid                    ``build/runs/CELL/HASH/results.csv``
``amtis fit CELL``             training results, ``build/screening/CELL.csv``     ``build/models/CELL.json``
``amtis validate CELL``        the model, the description's validation points     ``build/validation/CELL.csv``,
                                                                                  ``reports/validation/CELL.PROCESS.md``
``amtis liberty CORNER CELL``  models, validation, ``signoff/pending``            ``build/lib/CORNER/amtis_lpflow__CORNER.lib``
=============================  =================================================  =====================================================

The Makefile holds one stamp per cell and stage, so ``make -j`` runs the cells side by side. ``amtis characterise CELL --corners A,B`` and ``amtis liberty --direct CORNER`` remain as the reference mode (``make reference``), which simulates every entry at the corner. It is not part of CI.

Training grid
-------------

Each process has its own grid, validation points and voltage domain in ``cells/lpflow.toml``. The grid reaches 150 C, the end of the automotive mission profile.

=======  =========================================  ========================  ============
process  training VDD (V)                           training T (C)            domain (V)
=======  =========================================  ========================  ============
tt       1.35, 1.47, 1.56, 1.65, 1.76, 1.87, 2.00   -45, 0, 45, 100, 150      1.40 to 1.95
=======  =========================================  ========================  ============

The training voltages lie at most 0.13 V apart, because leave-one-out folds judge a form only at the training voltages and a bend between two columns is found only at an unseen point.

The validation points are drawn by a fixed rule from the description's columns and rows, so that none is chosen after the surfaces are seen. Six come from the Halton sequence in bases 2 and 3, from the index ``validation_from[0]`` on, scaled to the voltage domain and to -40 C to 150 C and rounded to 0.01 V and 1 C. A point within 0.02 V of a training column and within 10 C of a training row, both inclusive and judged after rounding, is skipped. Two more take their voltage from the Halton sequence in base 5, from the index ``validation_from[1]`` on, rounded and skipped in the same way against the columns, at -40 C and at 150 C. The description is refused when its points differ from the draw, in value or order. ``Halton.ReproducesTheTableOfEveryProcess`` draws the tt, ss and ff points of the architecture's table from their columns. A set of points that has informed a change of the grid or the family is spent, and the next set is drawn from the indices after it.

=======  ==================================================  ==================
process  validation points (V, C)                            regression points
=======  ==================================================  ==================
tt       (1.67, 23), (1.54, 87), (1.81, -19), (1.61, 2),     (1.58, -40)
         (1.88, 66), (1.43, 129), (1.44, -40), (1.69, 150)
=======  ==================================================  ==================

A spent point at which a miss was measured stays as a regression point. It is simulated with the validation points, held to the same share and reported apart. (1.58 V, -40 C) is the tt regression point, where inputiso1p_1 missed on the five-column grid.

The description is refused when a validation point, a regression point or a specification corner of the process lies on the training grid. Points are named like corners (``tt_n45C_1v35``), and no two points of a process may share a name. A point at 1.650001 V and 45 C is therefore refused, because it takes the name of the training point at 1.65 V. Every validation and regression point lies inside the process's voltage domain and the library's temperature domain, both ends included. A cell is described once. Every number of the description and of the locked corners must be finite, and a NaN or an infinity is refused where it is read, with the key that holds it, because every comparison with NaN is false and a NaN would pass each rule above (``Config.NotANumberInEitherColumnFails``, ``Config.InfinityInEitherColumnFails``).

The training session of a cell holds the 35 points of every process of the description in one ngspice session, in which every process circuit is loaded once. The processes are trained in turn, each with its own search, index and hold slope, as described below for one process. The drive need not be monotonic in temperature (clkinvkapwr_2 is strongest at 0 C and 2.00 V, not at -45 C), so the lowest and the highest training VDD of every training temperature are ranked first by one row at the 1.5 ns slew on the last load of the named grid (100 fF where none is named): the point whose worse transition there is greatest is the slowest and the one where it is least is the fastest. max_capacitance is searched at the fastest point, which fixes the index top. A point of the highest VDD whose transition at that top is still short of 1.5 ns by more than the search tolerance reaches further, so it is searched as well and the greater value taken. The ranking rows at the named top are entries of the top load, so the tables reuse them. The index starts from the grid that the description names for the cell and process (``[cell.grid.PROCESS]``), whose load axis is extended by a point at the searched max_capacitance where the search lies above its last load and is never cut where it lies below. Where no grid is named the index starts from eight points on each side of the inversion entry on both axes (the reference mode's start). The index is refined at the slowest and the fastest point only, as the characterisation chapter describes, and a named grid is confirmed in one round. The refined grid then holds at every point of the process, so each table entry is one figure across the domain.

Each named grid is the refinement of the eight-point start around the inversion entry at the slowest and the fastest point of its process, ranked on a 100 fF load in that first run, and a second run from the named grids, ranked on their last load as training does, closed in one round at every process of both sample cells (``reports/named_grids.md``). With the grids named, refinement simulates only the midpoints of the final grid, where it used to simulate those of every round from an eight by eight start. The slowest and the fastest point below are those of the second run.

===============  =======  ====================  ===================  ================
cell             process  named grid            last load (pF)       slowest, fastest
===============  =======  ====================  ===================  ================
clkinvkapwr_2    tt       16 slews x 18 loads   0.4774693            tt_n45C_1v35, tt_000C_2v00
clkinvkapwr_2    ss       13 slews x 15 loads   0.3697295            ss_n45C_1v30, ss_000C_1v85
clkinvkapwr_2    ff       16 slews x 16 loads   0.5031869            ff_n45C_1v50, ff_045C_2v05
inputiso1p_1     tt       12 slews x 14 loads   0.177151             tt_n45C_1v35, tt_150C_2v00
inputiso1p_1     ss       11 slews x 12 loads   0.1396431            ss_n45C_1v30, ss_150C_1v85
inputiso1p_1     ff       12 slews x 14 loads   0.1737374            ff_n45C_1v50, ff_045C_2v05
clkbufkapwr_8    tt       10 slews x 13 loads   1.417                tt_n45C_1v35, tt_150C_2v00
clkbufkapwr_8    ss       10 slews x 10 loads   1.117                ss_n45C_1v30, ss_150C_1v85
clkbufkapwr_8    ff       11 slews x 14 loads   1.39                 ff_n45C_1v50, ff_045C_2v05
===============  =======  ====================  ===================  ================

The clkbufkapwr_8 grids are the indexes that its training run of the 8-core ``make -j 8 library`` of commit ede76eb grew from the eight by eight start (the slowest and the fastest point above are that run's). Each last load is that run's searched index top (1.4166219, 1.1160991 and 1.3898464 pF) rounded up to four digits. With the top named exactly, the ff search of the next run, ranked on the named last load, ended at 1.38985 pF, just above it, and the axis took a fifteenth point a tenth of a femtofarad past the fourteenth (a run of 2f5299f on 8 cores, stopped when this was seen). With no grid named its bench held eight row instances, so 363 of 385 table rows at ff and every row at ss and tt ran as two transients; with the grids named, each row of the index is one transient on a bench of one instance a load. isobufsrc_4 and lsbuf_lh_isowell_4 name no grid yet and start from eight by eight.

At every training point max_capacitance is read from that point's own transition table. For each arc the worse of rise_transition and fall_transition along the load index at the 1.5 ns slew is interpolated linearly to 1.5 ns, and the least over the arcs into an output is taken. The last load stands where its transition is short of the limit by no more than the search tolerance (1 ps), because the index ends at a searched value. An arc whose transition at the last load stays further below the limit reaches it past the index top, which the least of the other arcs into the same output ends at, so it takes no part in that output's max_capacitance; an output none of whose arcs reaches the limit fails with IndexTop. isobufsrc_4 at ff, 45 C and 2.05 V needs this: the index ends at the 0.3861 pF of SLEEP to X, where A to X, searched at 0.3917 pF, reaches 1.4786 ns (8-core run of ede76eb, whose training stopped there). At each searched point the table value must lie within 2% of the search (error MaxCapacitance), so the reading is checked in every training session.

Surfaces
--------

Every entry is fitted as

    f(y) = b0 + b1 v + b2 t + b3 v t + b4 v^2 + b5 t^2 (+ extra terms)

with v a voltage coordinate and t the temperature, both scaled to [-1, 1] over the training grid. Each entry takes its form from a fixed family:

=====================================================  ==============================================
part                                                   choices
=====================================================  ==============================================
f for cell_rise and cell_fall                          y, or ln(y + 0.5 s / 0.6), s the entry's slew
f for transitions, pin capacitance, max_capacitance    ln y
voltage coordinate v                                   VDD, 1/(VDD - 0.6 V), ln(VDD - 0.6 V), 1/VDD
extra terms                                            any subset of v^3, v^2 t, v t^2, t^3
=====================================================  ==============================================

The offset 0.5 s / 0.6 is the time from the start of the input ramp to its 50% point, taken from the kit's thresholds and slew derate, so a delay that is negative at a large slew and a small load (clkinvkapwr_2 cell_fall at 1.5 ns and 0.5 fF) stays positive under the logarithm. A delay at or below minus that offset rules out the logarithm for that entry and leaves the linear form. A transition, capacitance or max_capacitance at or below zero is an error (NonPositive) that names the cell, table and entry.

The form is chosen by leave-one-out error on the entry's own grid. Each fold leaves out one inner temperature row or one inner voltage column (eight folds on the 7 by 5 grid), fits the remaining 28 or 30 points, and predicts the left-out ones. The score of a form is its worst error on the left-out points divided by the surface's share of the bound, 3% of the value or 1 ps, whichever is larger (3% alone for capacitances). A form whose fold would have fewer than twice as many points as coefficients is ruled out. Among the forms within 0.05 of the best score the one with the fewest terms is taken, then the lower score, then the earlier form of the family, so an exact quadratic never gains a term by rounding. The surface is then fitted on all 35 points by Eigen's column-pivoting QR. A fit with fewer than twice as many points as coefficients (TooFewPoints), a grid point without a value (MissingPoint), a point off the grid (TrainingPoint) or an index that differs between points (Index) is refused.

An entry whose best score is above 1 has no surface that meets its share. It is marked direct in the model, simulated at every corner that is written in one transient for its table row, and listed in the Liberty file's comment. Its surface is still stored, and validation records and reports its error at every point without judging it, because the inversion check of the inversion chapter reads that error for the inversion entry, marked or not.

``amtis fit`` reads the cell's screening verdict and refuses to run without it, or when a one-at-a-time check in it failed. The kept factors (over both variants) are carried into the model: a kept model corner gives a surrogate per process, a kept strike pulse a Qcrit surface per pulse shape, and a kept load a Qcrit surface per load of the Qcrit axis. The Qcrit chapter describes those surfaces. The model file holds, per process, the training grid, the index, the hold slope of the training searches, the training run folder and, for every entry, its form, scaling, coefficients, score and mark.

The model also records what it was fitted to. For each process it keeps the training run folder (relative to the project root) with the SHA-256 of that path and of the folder's ``results.csv``, and the SHA-256 of the process's description. The description is hashed as a canonical text of one item a line: ``process``, ``training_vdd`` and ``training_temp`` sorted, ``vdd_domain``, and one ``validation VDD T`` line per point sorted by VDD and then T, every number printed to six decimals. The current training run is the folder that ``amtis characterise CELL`` would use now, found with the same key. ``amtis validate`` and ``amtis liberty`` refuse a model whose processes, description digest, training folder or results digest differ from the current ones (error Stale), and name the commands to rerun (``amtis characterise CELL`` and ``amtis fit CELL``). ``amtis fit`` removes the model it would replace before it starts, so a fit that fails leaves no model behind.

Validation
----------

``amtis validate CELL`` runs the eight validation points and the regression points of every process in the cell's one validation session, each point on its process's index and with its process's hold slope. Every entry is compared with its surface. max_capacitance is compared as a corner writes it: read from the point's predicted 1.5 ns transition rows (the direct run where an entry is marked) against the reading of the point's own simulated rows, and held to 3%. A predicted entry must lie within the surface's share, 3% or 1 ps, because signoff's arcs check adds the interpolation between index points to it, and the 5% or 2 ps budget holds both. The median signed error (predicted minus simulated, over the simulated magnitude) of the predicted table entries must lie within 1% for the process, because a shift common to every entry moves the median against the kit's tables where a spread of errors does not. No wider figure is set for any class of arcs or corners. A process whose every table entry is marked direct has nothing predicted to judge, and misses with that reason (the validation file is still written).

``build/validation/CELL.csv`` holds every entry at every point with its simulated and predicted value, share, ratio, signed error and status, and closes with the row count and the SHA-256 of the model file it judged. ``amtis liberty`` refuses a validation file made from another model. It also refuses a file that does not hold every entry of the model and the max_capacitance of every output exactly once at every validation and regression point of the description, and names the point and the entry that is missing or doubled, because a file cut at a line boundary with a rewritten closing row would otherwise pass.

Corners
-------

``amtis liberty CORNER CELL...`` takes a corner of the locked limits or any other corner named the same way, for the tables at a (VDD, T) of the mission profile that the limits do not name: the process, the temperature in whole degrees (three digits, or ``n`` and two digits below zero) and VDD in hundredths of a volt, as ``tt_085C_1v65`` or ``ss_n20C_1v50``. A name of another form, or of a process that the description does not describe, is refused with the error CornerName before anything is written (``RequestedCorner.NameThatDoesNotParseIsRefused``). A corner outside the voltage domain of its process or outside -40 C to 150 C is refused with the error Domain (``RequestedCorner.JustOutsideTheDomainAtBothEnds``, at 1.39 V, 1.96 V, 151 C and -41 C for tt). A corner on request is written like a locked one, with its direct entries simulated there; the pending list holds the locked corners only, so a cell that it leaves out is printed and needs no row. ``make check-requested`` writes ``tt_085C_1v65`` from the sample's models in CI and checks its operating conditions and cells. A corner above 125 C is written with a comment that it is extrapolated and that the surfaces are trained to 150 C.

``amtis characterise CELL --corners CORNER`` and ``amtis liberty --direct CORNER`` take any corner that ``amtis liberty`` takes and refuse the others with the same CornerName and Domain errors, so a corner written on request can be checked against direct runs at it without a change to the description (``LibertyCommand.RequestedCornerSharesItsRunFolder``, ``LibertyCommand.CornerRefusedAsLibertyRefusesIt``). A direct session searches its index over all of its corners and its run folder is keyed by the whole list, so ``amtis liberty --direct`` reads the session named with ``--corners A,B``, or else that of the description's ``direct_corners`` where the corner is one of them and that of the corner alone otherwise. Its tables lie on that session's index, not on the index of the corner written from the surfaces, so the two Liberty files are not compared with each other.

``amtis compare-direct CORNER [--corners A,B] CELL...`` compares the tables in memory instead. It builds the tables that ``amtis liberty CORNER`` writes, with the entries marked direct taken from the corner session, and those that ``amtis liberty --direct`` writes from the session that holds the corner. At every entry of every arc's four tables of the direct run, it reads the surface table bilinearly, as the written table is read between index points, and prints for each cell the worst of ``|surface - direct| / max(0.05 |direct|, 2 ps)`` with its entry and both values, and the count of entries. An entry outside the surface index is read on the end intervals and counted apart. A missing model or session fails with the error of the liberty command that needs it. Cells, arcs or tables that differ between the two sides, a value that is not finite, and a corner that is not written or leaves out a cell given all fail with the error Compare (``CornerCheck.MismatchedCellsArcsAndTablesFail``, ``CornerCheck.NonFiniteValueFails``, ``StaleModel.CompareDirectAtRequestedCorner``). ``amtis compare-direct tt_085C_1v65 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputiso1p_1``, after ``amtis characterise CELL --corners tt_085C_1v65`` for both cells, compared the corner written from the surfaces of the training run of commit 6f25cc6 (a clean clone built with ``make -j 8 check``, 2026-12-24) with its direct runs:

=============  ===========  ================================================  ==========================  =========
cell           worst        entry                                             surface against direct      entries
=============  ===========  ================================================  ==========================  =========
clkinvkapwr_2  0.358        rise_transition A to Y at 0.267 ns and 2.28 fF    54.73 ps against 55.73 ps   780
inputiso1p_1   0.331        fall_transition SLEEP to X at 1.5 ns and 5.45 fF  82.61 ps against 84.00 ps   968
=============  ===========  ================================================  ==========================  =========

The worst entry lies at 0.358 of 5% or 2 ps, and no direct entry lay outside the surface index. The direct sessions refined their own index from eight points to 13 by 15 (clkinvkapwr_2) and 11 by 11 (inputiso1p_1) and took 33 s and 53 s.

A cell whose validation missed (any predicted entry past its share, or the median past 1%) is left out of every corner of that process, and so is a cell that stands in ``signoff/pending`` as ``NAME:liberty:CELL/CORNER/present`` at that corner (NAME ``*`` or the configuration's name given with ``--name``), which is how a miss that signoff finds at one corner leaves the cell out. A corner's library is written only while it still holds an inverter and a two-input cell, because the mapping check and the timed paths need both. Otherwise the whole corner stays out, and its row ``*:liberty:CORNER/present`` carries the measured error of every cell that missed. At a kit-shipped corner whose configuration takes the reference mode's direct library meanwhile, the row is ``amtis:surrogate:CORNER/present`` instead, because the corner does have a library. A corner that is not written has no rows for its cells. ``amtis liberty`` fails when a cell or corner that it leaves out has no such row, or when a corner it writes still has one, and prints the row to add or remove.

Each cell that a validation miss leaves out is printed as one fragment with its detail, for example ``sky130_fd_sc_hd__lpflow_inputiso1p_1 misses at 1.18 of the share (fall_transition SLEEP to X at 0.546 ns and 0.5 fF, ...)``. The ratio is the cell's worst ratio at the process's validation points, printed to two decimals, and a cell that misses only by its median is named with its median signed error instead. The reason of the row that leaves the cell or the corner out must hold the fragment of every such cell as printed. A second cell that starts to miss, or a worst ratio that moves by a hundredth, therefore makes ``amtis liberty`` fail and print the whole row to write, with every fragment. A cell that is left out only by its own row needs no fragment. The decision does not depend on the order in which the cells are given.

``amtis liberty`` checks every cell name before it removes the corner's earlier library, so a mistyped name fails with the name and leaves that library in place. This holds for ``--direct`` as well.

The entries marked direct of a written cell are simulated in a session of the corner stage, one row transient for each (arc, slew) that holds a marked entry, with a load instance for each load of a marked entry in that row and no other. A marked pin capacitance is measured at the corner. Every other entry is the surface evaluated at the corner's VDD and temperature. max_capacitance is then read from the corner's 1.5 ns transition rows as written, predicted and simulated entries alike, in the same way as at a training point (``Surrogate.MaxCapacitanceFromCornerRowsAsWritten``).

Mapping
-------

``make check-mapping`` runs ``scripts/check_mapping`` on every sample library that was written. Yosys synthesises ``tests/cases/iso_domain.v`` (four data outputs clamped by SLEEP, an inverted always-on clock, an AND and an XOR of clamped signals) and maps it with ``dfflibmap`` and ``abc -liberty``. The check fails when a cell that is not a cell of the library remains, when Yosys reports an error or exits non-zero, or when the library cannot be read, and it reads the cell counts from Yosys's JSON netlist and ``stat -json``, so an unparsed report is a failure. ABC refuses a library of fewer than three cell classes ("Library with only 2 cell classes cannot be used"), and the inverter and the isolation cell make two. ABC is therefore given a copy of the library with one spare buffer cell of area 1e6 and 10 ns delay, while ``dfflibmap`` reads the library itself. The spare cell is not a cell of the library, so a netlist that uses it fails.

Results at tt
-------------

The figures below come from ``make -j 2 sample`` and ``make check-mapping report`` (which runs ``signoff run signoff/sample.toml``) on this machine on 2026-12-23, on the sources of commit ee8bccc (clkinvkapwr_2 training run cb790672, validation run ebe511e0; inputiso1p_1 training run 9acb5d69, validation run 9efbdeab). An earlier run of the same grid gave the same values to the printed digits. The committed sample libraries and reports come from this run, and CI rebuilds the libraries and compares them.

=================  ====================  ================================  ===================  =================
cell               index                 searched max_capacitance (pF)     refined at           direct entries
=================  ====================  ================================  ===================  =================
clkinvkapwr_2      14 slews x 14 loads   0.1451 (-45 C, 1.35 V) to         tt_n45C_1v35,        92 of 786
                   to 0.4775 pF          0.4775 (0 C, 2.00 V)              tt_000C_2v00
inputiso1p_1       12 slews x 14 loads   0.0481 (-45 C, 1.35 V) to         tt_n45C_1v35,        89 of 1348
                   to 0.1772 pF          0.1772 (150 C, 2.00 V)            tt_150C_2v00
=================  ====================  ================================  ===================  =================

The entries marked direct, by arc and table (pin capacitances are never marked):

=============  ============  =========  =========  ===============  ===============
cell           arc           cell_rise  cell_fall  rise_transition  fall_transition
=============  ============  =========  =========  ===============  ===============
clkinvkapwr_2  A to Y        25         23         37               7
inputiso1p_1   A to X        9          0          9                34
inputiso1p_1   SLEEP to X    5          0          6                26
=============  ============  =========  =========  ===============  ===============

They spread over the slews from 64 ps up and lie mostly at the lightest loads. A written corner simulates one row for each slew that holds a marked entry, with only the marked loads: 11 rows of clkinvkapwr_2 and 10 of inputiso1p_1.

Worst error at the eight validation points, as a fraction of the surface's share (3% or 1 ps):

=================  ============================================  =============================================
table              clkinvkapwr_2                                 inputiso1p_1
=================  ============================================  =============================================
cell_rise          0.81 (0.925 ns, 6.5 fF, tt_150C_1v69)         0.52 (A, 1.117 ns, 1.9 fF, tt_066C_1v88)
cell_fall          0.47 (0.925 ns, 6.5 fF, tt_087C_1v54)         0.51 (SLEEP, 0.546 ns, 0.5 fF, tt_150C_1v69)
rise_transition    0.85 (0.175 ns, 0.5 fF, tt_150C_1v69)         0.63 (A, 0.925 ns, 1.2 fF, tt_150C_1v69)
fall_transition    0.52 (0.925 ns, 1.3 fF, tt_002C_1v61)         0.71 (SLEEP, 0.546 ns, 0.8 fF, tt_n40C_1v44)
pin capacitance    0.08                                          0.08
max_capacitance    0.17 (tt_n40C_1v44)                           0.17 (tt_023C_1v67)
median signed      0.005%                                        -0.051%
verdict            pass                                          pass
=================  ============================================  =============================================

At the regression point tt_n40C_1v58 the worst entries are 0.71 of the share for clkinvkapwr_2 (rise_transition at 0.175 ns and 2.4 fF) and 0.91 for inputiso1p_1, in the SLEEP to X fall_transition at 0.546 ns and 0.8 fF that had missed on the five-column grid. The entry at 0.5 fF that missed there by 1.18 is now marked direct.

Both cells pass, so ``amtis liberty`` writes all six tt corners from the surfaces. signoff's checks of those libraries passed: logic (12 items), arcs (162 of 162 items) and reference, with kit medians of 12.67% at tt_025C_1v80 and 13.04% at tt_100C_1v80 against the 25% bound for plain netlists, inputiso1p_1 furthest at 15.6% and 16.3%. The worst arcs item of each corner, as a fraction of signoff's 5% or 2 ps:

=============  ========  ===========================================================================
corner         worst     item
=============  ========  ===========================================================================
tt_025C_1v80   0.35      clkinvkapwr_2 A to Y rise slew between points, 171.5 ps against 174.5 ps
tt_100C_1v80   0.35      clkinvkapwr_2 A to Y rise slew, 90.0 ps against 88.4 ps
tt_n40C_1v60   0.19      inputiso1p_1 SLEEP to X rise delay between points, 105.3 ps against 106.3 ps
tt_060C_1v50   0.38      clkinvkapwr_2 A to Y fall slew between points, 110.9 ps against 113.0 ps
tt_150C_1v80   0.27      clkinvkapwr_2 A to Y fall delay between points, 81.9 ps against 83.0 ps
               (extr.)
tt_150C_1v40   0.39      clkinvkapwr_2 A to Y rise slew between points, 141.1 ps against 144.0 ps
               (extr.)
=============  ========  ===========================================================================

``reports/library.md`` gives the same figures by class of arc, with the histograms of the signed error.

The figures above are those of the tt release. The tables below come from the CI run of commit 8f35fc5 (2026-12-23, fresh clone, empty HOME, ``taskset -c 2,3``; clkinvkapwr_2 training run 9efd402f, inputiso1p_1 training run 96d9d145), from which the committed sample libraries come; the committed validation reports come from the CI run of commit 0eef20c, which gave the same figures and the same libraries. With 18 index points per axis the tt indexes grew (clkinvkapwr_2 16 slews x 18 loads, inputiso1p_1 12 x 15), so the tt figures differ from those above.

Results at every process
------------------------

=============  =======  ====================  ================  ======================  ===============
cell           process  index                 direct entries    worst of the share      median signed
=============  =======  ====================  ================  ======================  ===============
clkinvkapwr_2  tt       16 slews x 18 loads   169 of 1154       0.83 (cell_rise)        0.003%
clkinvkapwr_2  ss       13 slews x 15 loads   73 of 782         0.71 (rise_transition)  -0.009%
clkinvkapwr_2  ff       15 slews x 16 loads   92 of 962         0.78 (rise_transition)  0.013%
inputiso1p_1   tt       12 slews x 15 loads   102 of 1444       0.91 (fall_transition)  -0.056%
inputiso1p_1   ss       11 slews x 12 loads   23 of 1060        0.91 (fall_transition)  -0.121%
inputiso1p_1   ff       13 slews x 16 loads   4 of 1668         0.61 (fall_transition)  0.014%
=============  =======  ====================  ================  ======================  ===============

Every cell passes at every process, so all eleven corners are written from the surfaces. ``reports/validation/CELL.PROCESS.md`` gives the worst entry of every table with its point. In the CI run of commit 0eef20c (2026-12-23, fresh clone, empty HOME, ``taskset -c 0,1``), which wrote the same tables, ``signoff run signoff/sample.toml`` ended SIGNOFF PASS: logic (22 items), liberty (110), arcs (297 of 297), reference (5), rebuilt (4) and faults (2) passed. The kit medians against the 25% bound for plain netlists were 12.30% (tt_025C_1v80), 12.84% (tt_100C_1v80), 22.21% (ss_100C_1v60, a margin of 2.79 points), 19.11% (ss_n40C_1v44) and 9.63% (ff_n40C_1v95); inputiso1p_1 is furthest at every corner, at 28.1% and 26.5% at the two ss corners. The worst arcs item of each new corner, as a fraction of 5% or 2 ps, was 0.44 at ss_100C_1v60 (clkinvkapwr_2 A to Y rise slew, 19.0 ps against 19.9 ps), 0.26 at ss_n40C_1v44, 0.29 at ss_150C_1v60 (extrapolated), 0.21 at ff_n40C_1v95 and 0.16 at ff_150C_1v95 (extrapolated).

The full library of this release was built on this 8-core host on 2026-12-24 from the sources of commits ace0020 and 3a278dd, whose code digest is that of the CI run of 0298dd5 (the budget chapter gives the stages), and ``reports/lpflow/library.md`` names its runs. isobufsrc_4 did not finish its training and stands in ``signoff/pending``. The other four cells, from their ``amtis fit`` and ``amtis validate`` lines:

==================  =======  ====================  ================  ====================  ===========
cell                process  index                 entries direct    worst of the share    worst Qcrit
==================  =======  ====================  ================  ====================  ===========
clkinvkapwr_2       tt       16 slews x 18 loads   173 of 1154       0.808                 0.154 fC
clkinvkapwr_2       ss       13 slews x 15 loads   72 of 782         0.737                 0.109 fC
clkinvkapwr_2       ff       16 slews x 16 loads   94 of 1026        0.753                 0.082 fC
inputiso1p_1        tt       12 slews x 14 loads   89 of 1348        0.916                 0.068 fC
inputiso1p_1        ss       11 slews x 12 loads   28 of 1060        0.904                 0.051 fC
inputiso1p_1        ff       12 slews x 14 loads   0 of 1348         0.647                 0.039 fC
clkbufkapwr_8       tt       10 slews x 13 loads   49 of 522         0.918                 0.197 fC
clkbufkapwr_8       ss       10 slews x 10 loads   25 of 402         0.856                 0.228 fC
clkbufkapwr_8       ff       11 slews x 14 loads   4 of 618          0.789                 all direct
lsbuf_lh_isowell_4  tt       8 slews x 8 loads     0 of 258          0.442                 0.138 fC
lsbuf_lh_isowell_4  ss       8 slews x 8 loads     3 of 258          0.585                 0.136 fC
lsbuf_lh_isowell_4  ff       8 slews x 8 loads     0 of 258          0.402                 0.126 fC
==================  =======  ====================  ================  ====================  ===========

Every cell passes validation at every process. clkbufkapwr_8 is left out of the three ss corners because its ss surfaces miss the inversion check (the inversion chapter, R50), so the ss corners hold three cells and the others four. ``signoff run signoff/lpflow.toml`` ended SIGNOFF OPEN: lock, logic (41 items), arcs (468), reference (5) and spec (qcrit_error, path_error, inversion_misses and inversion_crossovers) passed; liberty is open on the rows of isobufsrc_4, the latch and clkbufkapwr_8 at ss, and faults on drop_vt_term, whose copy finds no training run of the level shifter (R51). The worst arcs item of each corner lies at 0.16 to 0.36 of 5% or 2 ps, the largest the lsbuf_lh_isowell_4 A to X cell_fall at ss_n40C_1v44 (815.0 ps against 800.5 ps) and its fall slew between points at tt_025C_1v80. The kit median errors are 13.26% (tt_025C_1v80), 13.91% (tt_100C_1v80), 23.48% (ss_100C_1v60), 20.22% (ss_n40C_1v44) and 9.42% (ff_n40C_1v95) against 25%; ss_100C_1v60 keeps 1.52 points.
