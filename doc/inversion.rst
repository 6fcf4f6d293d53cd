Temperature inversion
=====================

At a low supply the delay of a sky130 cell shortens with heat, and at a high supply it lengthens. Between the two lies the crossover voltage, where the delay at 125 C equals the delay at -40 C. Below it the -40 C corner is slower than the 125 C one. The crossover of the 150 C and -40 C delays lies at another voltage, which Amtis does not compute, so near the crossover a domain signed off from -40 C to 150 C is timed at both -40 C and 150 C. ``amtis inversion CELL`` gives the 125 C crossover for every delay table (cell_rise and cell_fall) of every combinational arc at every process, from the surfaces (the model crossover) and from direct runs (the direct crossover), and judges the one against the other.

A crossover depends on the entry as well as the arc, so each cell's description names its inversion entry, a (slew, load) pair that is a point of the index of every process. The entry is therefore a table entry at every training and validation point, and its surface is fitted like any other.

=============  =========  =========
cell           slew (ps)  load (fF)
=============  =========  =========
inputiso1p_1   100        10
clkinvkapwr_2  200        10
clkbufkapwr_8  100        50
=============  =========  =========

Model crossover
---------------

The model crossover is a root in VDD of f(v, 125 C) - f(v, -40 C), f being the best surface of the entry. Only the terms that couple VDD and temperature (v t, v^2 t and v t^2) can make this difference change sign, so a surface without them has no crossover at all. The best surface is used whether or not the entry is marked direct, and validation records its error at every validation point for marked entries too. The difference is scanned in 1 mV steps over the voltage domain of the process widened by the window on each side (below), and each change of sign is narrowed by bisection to 0.01 mV. Past the outer training VDDs the surface is evaluated only to find a root.

Direct crossover
----------------

The direct crossover comes from ngspice runs of the entry alone, on a circuit of the process with one load instance, each edge held as long as a row of the process's whole index holds it (from the heaviest load of the index and the hold slope of the training searches), because the second edge's delay moves with how far slow internal nodes have settled. A step is one transient at 125 C and one at -40 C, at one VDD, for one arc. Both delay tables of the arc are read from the same transients. The entry is not run on its row of the training circuit, because heavy loads need not settle at the bracket's low end: in a probe of this release a 0.2 pF load on isobufsrc_4 at 1.20 V, ss, -40 C was still short of its rail after eight times its hold (a hold slope of 3 ns/pF), and the session stopped. On the sample the two ways give the same crossovers but one, which moves by 3.5 mV (inputiso1p_1 SLEEP to X cell_rise at ff), and the one-instance circuit takes a third of the time.

The bracket of a process holds four VDDs: each end of the voltage domain and 150 mV past each end. Every interval of the bracket whose ends differ in the sign of d(125 C) - d(-40 C) is halved until it is no wider than 5 mV, and the crossover is the middle of the last interval. VDDs are taken on a 0.1 mV grid. An arc without a crossover costs 8 transients a process, and a crossover inside the domain 14 more.

The runs of a cell are one ngspice session in a run folder of its own, keyed like every other by its deck: the entry, the bracket, the hold of every process, the thresholds, the arcs, the settings and the circuits. Nothing in the key comes from a surface, so a change to the fit (the drop_vt_term fault among them) reads the same runs again. A folder that is read again replays the bisection from its rows and fails on a step it does not hold.

Window and verdict
------------------

The window is 2e/s and never under 5 mV. Here e is the worst relative error of the entry's best surface over the validation and regression points of its process, as the validation file records it. s is the magnitude of the slope of ln(d125/d-40) against VDD between the direct runs at the two ends of the domain. An arc-wide error is not used, because entries whose delay passes through zero have relative errors above 100%.

Both crossovers are sought over the domain widened by the window. The direct runs reach 150 mV past the domain, so where the window is wider both kinds are sought only that far, the row is marked, and a model root inside the domain whose direct partner would lie further out counts as a miss.

=======  ================================================================================================
verdict  meaning
=======  ================================================================================================
match    every crossover inside the domain has one of the other kind within the window
miss     a crossover inside the domain, model or direct, has none of the other kind within the window
margin   crossovers lie only in the widened margin; they are reported and not counted
none     neither kind has a crossover; the sign of d(125 C) - d(-40 C) at the low end of the domain is given
=======  ================================================================================================

Each crossover inside the domain without a partner is one miss, so a model root and a direct root that are too far apart count as two.

The inversion bench
-------------------

Both signoff configurations run ``amtis inversion-bench CELL...`` as the ``[[bench]]`` inversion with ``no_corners``, and judge its figures with the spec rows inversion_misses (at most 0) and inversion_crossovers (direct crossovers inside the domain, at least 1). The bench prints every row, then ``misses``, ``arcs``, ``tables`` and ``crossovers``. It fails when a cell names no inversion entry, when a cell has no validation file or the file does not cover every process of its current model, and when the direct runs are missing. It reads the models, the validation files and the direct runs and writes nothing. signoff 1.6c starts the command once for each of the eleven corners at the same time, even with ``no_corners``, which is why the runs are made beforehand by ``make inversion`` (``amtis inversion`` for each sample cell, after its validation) and the bench only reads them.

A surface whose crossover misses is an accuracy miss of its cell at that process, so the cell is left out of that process's corners and stands in ``signoff/pending`` with its measured error, one row ``CONFIG:liberty:CELL/CORNER/present`` for each corner, as for a validation miss. The bench (``amtis inversion-bench [--name CONFIG] [--pending FILE] CELL...``) prints the rows of a process whose every locked corner leaves the cell out as not counted, with the pending line, and counts no miss or crossover of them, since no written table stands on that process's surfaces. A process with one corner still holding the cell is counted whole (``Inversion.ProcessLeftOutAtEveryCorner``). A pending file that is missing or garbled fails the bench.

The drop_vt_term fault of both configurations (``tests/faults/drop_vt_term.patch``) takes v t, v^2 t and v t^2 out of the surface family. Its build is ``make refit``, which compiles the patched fit, fits and validates every cell again from its training and validation runs, and leaves the direct runs as they are. The bench must then fail spec:inversion_misses. A validation that finds no predicted table entry at a process (under the fault every ss entry of inputiso1p_1 is marked direct) is a miss of that process and still writes its file.

Files
-----

``build/inversion/CELL.csv`` holds one row for each table, arc and process, and closes with ``end``, the row count and the digest of the model file it was judged from. The library report reads it for its inversion table and refuses a file judged from another model.

==============  ==============================================================
column          content
==============  ==============================================================
vdd_low, high   the voltage domain of the process, V
error           e, and error_point the validation point where it lies
slope           s, per volt
window          2e/s, never under 5 mV, in V
beyond_reach    1 where the window is wider than 150 mV
model           model crossovers over the widened domain, V
direct          direct crossovers over the whole bracket, V
verdict         match, miss, margin or none
misses          crossovers inside the domain without a partner
crossovers      direct crossovers inside the domain
model_sign      where the verdict is none, + for slower at 125 C, - for faster
direct_sign     the same from the direct runs
==============  ==============================================================

Results
-------

The sample cells, from the models, validation files and direct runs of the CI run of 8ca23db (2026-12-24, fresh clone, two cores). No table misses, and five direct crossovers lie inside their domains. The direct runs took 26.2 s for clkinvkapwr_2 (66 transients) and 24.3 s for inputiso1p_1 (116 transients), 51 s of one core against the 3 minutes of the budget. On the training circuit's whole row (the CI run of 5bcab8e) they had taken 60.5 s and 128.0 s. The bench reads them again in about a second for each of its eleven starts. signoff's faults check took 90 s with the drop_vt_term fault beside the two older ones, against 35 s without it in the CI run of c770496.

=============  ==========  =========  =======  ========  ========  ========  ========
cell           arc         table      process  model     direct    window    verdict
=============  ==========  =========  =======  ========  ========  ========  ========
clkinvkapwr_2  A to Y      cell_fall  tt       1.6591 V  1.6644 V  11.8 mV   match
clkinvkapwr_2  A to Y      cell_fall  ss       1.4221 V  1.4257 V  46.4 mV   match
clkinvkapwr_2  A to Y      cell_fall  ff       1.6328 V  1.6398 V  10.9 mV   match
inputiso1p_1   A to X      cell_rise  ff       1.8846 V  1.8893 V  10.1 mV   match
inputiso1p_1   SLEEP to X  cell_rise  ff       1.8516 V  1.8577 V  10.8 mV   match
inputiso1p_1   SLEEP to X  cell_fall  ss       1.8057 V  1.8212 V  15.2 mV   margin
inputiso1p_1   A to X      cell_fall  ff       none      2.0351 V  6.7 mV    none
inputiso1p_1   A to X      cell_fall  ss       none      1.8399 V  14.3 mV   none
inputiso1p_1   A to X      cell_fall  tt       none      2.0368 V  16.1 mV   none
=============  ==========  =========  =======  ========  ========  ========  ========

The direct crossovers of the last three rows lie 35 mV, 40 mV and 87 mV above their domains, past their windows, so they are reported and not judged. Every other table shows no crossover of either kind. Every table without a model crossover inside its widened domain is faster at 125 C than at -40 C at the low end of its domain, by both the model and the direct runs. The window of clkinvkapwr_2 cell_rise at tt is 429 mV (s of 0.043 per volt), past the direct runs' reach. At ss the SLEEP to X cell_fall crossovers of inputiso1p_1 lie 5.7 mV and 21.2 mV above the domain's top, 15.5 mV apart, so neither is inside the domain and neither is counted.

The architecture's scans put the inputiso1p_1 rise crossover at ff near 1.76 V, where these runs, made with the kit's ngspice initialisation, find 1.889 V.

Tests
-----

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - test
     - what it holds
   * - ``Inversion.RootOfPlantedSurface``
     - the root of a fitted surface planted to cross at 1.70 V
   * - ``Inversion.CouplingTermsCarryTheCrossover``
     - a separable fit of the planted delay has no root, the family's best surface has it
   * - ``Inversion.BisectionNarrowsToTolerance``
     - 4 bracket runs and 7 halvings to 5 mV
   * - ``Inversion.SlopeAndWindowByHand``
     - s and 2e/s against a hand calculation, the 5 mV floor, refused inputs
   * - ``Inversion.ModelRootJustInsideTheWindowOnBothSides``
     - a model root 19.9 mV either side of the direct one with a 20 mV window
   * - ``Inversion.ModelRootJustOutsideTheWindowOnBothSides``
     - the same at 20.1 mV, two misses each
   * - ``Inversion.DirectJustInsideEachEndWithModelInTheMargin``
     - no miss
   * - ``Inversion.DirectJustInsideEachEndWithNoModelRoot``
     - a miss at each end
   * - ``Inversion.WindowJustPastTheReach``
     - a window of 150.1 mV marked as past the direct runs' reach, and one of 149.9 mV not
   * - ``Inversion.ModelRootWhereDirectHasNone``
     - a miss
   * - ``Inversion.WorstPickInBothOrders``
     - the greatest error, the earlier of equals
   * - ``Inversion.LeastDistancePickInBothOrders``
     - the nearest root, the earlier of equals
   * - ``Inversion.EntryErrorPicksWorstPointInBothOrders``
     - e over the process's rows, marked entries counted
   * - ``Inversion.BenchRefusesCellWithoutEntry``
     - the bench fails on a cell with no inversion entry
   * - ``Inversion.BenchRefusesMissingValidationFile``
     - the bench fails on a cell with no validation file
   * - ``Ngspice.InversionBisectionAgainstScan``
     - the direct crossover of clkinvkapwr_2 cell_fall at tt against a scan at 10 mV steps

The full library's clkbufkapwr_8 and lsbuf_lh_isowell_4, from ``amtis inversion`` in the 8-core run of this release (commit 3a278dd for clkbufkapwr_8; the budget chapter):

==================  =========  =======  ==========  ==========  =======  ===========================
cell                table      process  model       direct      window   verdict
==================  =========  =======  ==========  ==========  =======  ===========================
clkbufkapwr_8       cell_rise  ff       1.6923 V    1.6854 V    13.3 mV  match
clkbufkapwr_8       cell_fall  ff       1.9442 V    1.9527 V    27.8 mV  match
clkbufkapwr_8       cell_rise  ss       1.7589 V    1.7843 V    22.8 mV  miss, 25.4 mV apart
clkbufkapwr_8       cell_fall  ss       none        none        24.3 mV  none, faster hot
clkbufkapwr_8       cell_rise  tt       1.8573 V    1.8748 V    18.7 mV  match
clkbufkapwr_8       cell_fall  tt       none        none        19.9 mV  none, faster hot
lsbuf_lh_isowell_4 cell_rise  ff       1.7133 V    1.7136 V    9.7 mV   match
lsbuf_lh_isowell_4 cell_fall  ff       1.9080 V    1.9211 V    18.7 mV  match
lsbuf_lh_isowell_4 cell_rise  ss       none        none        21.3 mV  none, faster hot
lsbuf_lh_isowell_4 cell_fall  ss       none        none        23.4 mV  none, faster hot
lsbuf_lh_isowell_4 cell_rise  tt       none        2.0087 V    24.7 mV  none (direct beyond 2.00 V)
lsbuf_lh_isowell_4 cell_fall  tt       none        none        29.1 mV  none, faster hot
==================  =========  =======  ==========  ==========  =======  ===========================

The ss cell_rise crossover of clkbufkapwr_8 misses by 1.11 times its window, so clkbufkapwr_8 is left out of the three ss corners of the full library and stands in ``signoff/pending`` with that error; its ss tables passed validation (0.856 of the share). The lsbuf_lh_isowell_4 tt cell_rise direct crossover lies 9 mV above the domain's top of 2.00 V and inside the window, which the bench does not count as a miss.

The scan of ``Ngspice.InversionBisectionAgainstScan`` runs in a session of its own and interpolates linearly between the two scan points around the change of sign. The two must agree within 3 mV. Run on 2026-12-24 the bisection gave 1.6644 V and the scan 1.6635 V.
