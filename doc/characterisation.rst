Characterisation engine
=======================

``amtis characterise CELL`` simulates one cell of ``cells/lpflow.toml`` in one ngspice session and writes its delay, transition, capacitance and max_capacitance figures to ``results.csv`` in the cell's run folder. Without ``--corners`` the points of the session are the training grid of each process, which the surrogate chapter describes. With ``--corners`` the points are the corners themselves (the reference mode), and ``amtis liberty --direct CORNER CELL...`` turns the rows of a corner into a Liberty file, so every written number was simulated at the written corner.

Cell descriptions
-----------------

Each cell lists its supplies, pins, functions and arcs. Port order is read from the ``.subckt`` line of the kit's SPICE netlist (continuation lines included) and the area from the ``SIZE`` of the kit LEF, so neither is typed into the description. Every combinational arc names the level of every other input (the side state), which is the non-controlling value of the arc. Supplies carry their pg_type and related bias pin and are driven at the corner's VDD or at 0 V. KAPWR and LOWLVPWR are driven at VDD.

================================  ===============================  ======================================
cell                              arcs                             notes
================================  ===============================  ======================================
lpflow_inputiso1p_1               A to X, SLEEP to X               isolation cell, characterised
lpflow_clkbufkapwr_8              A to X                           A and X related to KAPWR, characterised
lpflow_isobufsrc_4                A to X, SLEEP to X (negative)    described only
lpflow_clkinvkapwr_2              A to Y (negative)                A and Y related to KAPWR, characterised
lpflow_inputisolatch_1            D to Q, SLEEP_B to Q, setup,     described only
                                  hold, pulse width
lpflow_lsbuf_lh_isowell_4         A to X                           kit SPICE netlist fails the rail check
================================  ===============================  ======================================

The ngspice session
-------------------

The session deck is generated from ``decks/session.sp`` and one bench per process corner from ``decks/bench.cir``. A bench takes its own ``.lib`` section of ``libs.tech/combined/sky130.lib.spice``, includes the kit netlist, and holds one row instance for each load of the process's named load axis (``row_instances``; eight where the description names no grid) on shared ideal input sources, each output with its own load capacitor, and one capacitance instance on sources of its own. A source that holds a level for a run is a pulse whose corners lie a second or more away, because ngspice cuts the step at every corner of a source: with the 2 ns period of the first release a flat 31 ns run of inputiso1p_1 took 749 time points, and with the held pulse 329 (``Ngspice.FlatRunIsNotCutByHeldSources``). ngspice runs in pipe mode with ``num_threads=1`` and with jemalloc preloaded (``LD_PRELOAD``, the library CMake finds; the session log says which). With glibc's allocator every circuit a session loads took longer than the one before: the seven circuits of a screening session of clkinvkapwr_2 took 5.9, 17, 32, 47, 55, 74 and 88 s, and 2.9 to 16.7 s each with jemalloc, and three rows of inputiso1p_1 gave the same printed values under both (a probe of this release). ``Ngspice.SessionPreloadsTheAllocator`` holds the preload. ngspice reads every command through readline, which walks its whole history for each new line, so a command cost more the later it came in a session: 10 000 commands took 1.4 s at the start and 10 s after 50 000 more, and late in the training sessions of the CI run of e083928, 40% of 20 seconds sampled with perf went there. Each session therefore writes ``inputrc`` into its folder with ``set history-size 0`` and starts ngspice with ``INPUTRC`` naming it (``Ngspice.CommandsDoNotSlowDownOverASession``: 5000 commands at the start and after 40 000 more within a factor of two). Commands are sent one batch at a time, and each batch ends with an echoed marker so that its output can be read and checked before the next.

The session loads each bench with ``source`` and selects it with ``setcirc``. A ``source`` or a ``reset`` renumbers the circuits in ``setcirc``'s listing, so the number is read from the listing by the bench title before every selection, and the title that ``setcirc N`` prints is checked. VDD is changed by altering the DC value of every source that sits at VDD (the supplies, and in a strike circuit the inputs held high and the capacitance source), only when VDD changes. ``alterparam`` and ``reset`` are not used, because ngspice 45 keeps the deck for a reset of the circuit loaded or reset last only: an ``alterparam`` on an earlier circuit fails with "No internal deck available", and its ``reset`` reloads the other circuit. ``set temp`` follows every selection. Sources and loads are changed with ``alter`` before every run, and ``destroy all`` follows every measurement.

Every analysis output must contain a "Doing analysis at TEMP" line with the intended temperature (error Temperature). A batch whose output holds an ngspice error, a failed measurement, a missing vector or "timestep too small" fails the session with that line. No search in this release expects a measurement to fail. An ngspice that exits or is killed during a session fails it with its exit status or the signal that killed it.

The engine relies on the behaviour of ngspice 45 described above, so the version that ``ngspice -v`` prints must have the major number 45. Another major version fails with error NgspiceVersion naming the version found, and so does a version that cannot be read.

Run folders
-----------

A session runs in ``build/runs/CELL/HASH/``. HASH is the SHA-256 of the generated deck (session header, the plan of points, thresholds, arcs and settings, and every bench), the ngspice version string, the size and modification time of the combined model file, the kit netlist and the tt, ss and ff corner files, and the code digest. The code digest is the SHA-256 of the path and content of every deck template under ``decks/`` and every source under ``src/common``, ``src/kit`` (the kit Liberty header that the thresholds come from), ``src/spice``, ``src/measure`` and ``src/strike`` and of the screening design and session, computed by ``cmake/code_digest.cmake`` when Amtis is built and compiled into it. A change to how a session is generated or measured therefore never reuses a run folder of the earlier code, while a change to the Liberty writer, the pending check or the command line keeps the folders. The plan and its key are generated in ``src/measure/plan.cpp`` without a session, which is how the fit and the Liberty writer find the training run; the sessions of the stages are in ``characterise.cpp``, and the characteriser that they drive is split by job into ``rows.cpp`` (row and capacitance decks and their measurements, the rail check), ``searches.cpp`` (ranking and the max_capacitance search), ``refinement.cpp`` (grid refinement and the table rows), ``training.cpp`` and ``qcrit_rows.cpp``, with the axes and picks in ``index.cpp`` and the settings and kit thresholds in ``settings.cpp``. The folder holds ``deck.sp``, the benches, ``session.sp`` (every command sent, replayable with ``ngspice -b``), ``session.log`` and ``results.csv``.

``results.csv`` has one row for each figure (point, figure, pin, related pin, slew in ns, load in pF, value) and ends with ``end,N``, the row count. The first six fields are the key of a row, with slew and load compared as printed, and a second row with the same key is refused on writing and on reading, naming the key and the folder. A folder whose file reads back with a matching count is reused.

A session holds an exclusive lock on ``HASH.lock`` beside its folder from the moment it empties the folder until its results are written or it has failed. A second run of the same stage and cell at the same time fails at once with error RunFolderLocked, which names the folder, and leaves the folder alone. The lock file stays beside the folder and is not a run folder. Folders are removed without a shell, so a project root whose path holds spaces or quotes is safe. A session that fails is renamed ``HASH.failed`` and its error names the folder. No value is filled in for a failed run, and ``amtis liberty`` refuses a missing, truncated or unclosed ``results.csv`` and then writes no Liberty (it removes an earlier file of the same corner first).

DC rail check
-------------

Before anything is measured, the session sets every input state at tt, 1.80 V, 25 C and runs an operating point. Every output must lie within 10% of VDD of the rail that its function gives (for the latch, with SLEEP_B high, Q follows D). A miss stops the stage with the error RailCheck. The kit's SPICE netlist of lpflow_lsbuf_lh_isowell_4 fails it, with X at 0.43 V for A low.

Measurements
------------

Thresholds, slew derate and default_max_transition are read from the kit Liberty named for the process in the description (tt: ``sky130_fd_sc_hd__tt_025C_1v80.lib``). Delays are taken at 50% of the swing and transitions between 20% and 80%. The input is a straight ramp whose full swing lasts slew x derate / (0.8 - 0.2). A row transient ramps the related pin up and back down, with the other inputs at their side state, so one transient gives cell_rise, cell_fall, rise_transition and fall_transition for every load instance. A negative-unate arc takes cell_rise from the falling input.

The hold after each edge is 0.5 ns plus four times the larger of 10% of default_max_transition and the largest transition of the row. That transition is the worse output transition already measured at the row's largest load, at the same point and on the same arc, by a row of another slew. The first row of a point and arc has no such measurement and takes the transition per pF of the slowest ranked point of the point's temperature instead (the worse transition of its ranking row divided by the ranking load, or default_max_transition / max_capacitance at the searched point). A row therefore stops at a time set by its own slew (the two ramps) and by the transitions it reaches at its own point, not at the slowest point of the grid.

A row of more loads than the bench has instances is dealt in turn, from its lightest load up, to the fewest transients that hold it, so that each transient spans the row from its lightest to its heaviest loads; a row of 19 loads on an 18-instance bench runs as 10 and 9. Every transient of a row takes the hold of the row's heaviest load, also when an index refinement simulates only the row's new loads, because the second edge's delay depends on how far slow internal nodes have settled: the PMOS stack node of inputiso1p_1 moves SLEEP to X cell_fall at 1.76 V and 45 C by 0.6 ps between a 1.1 ns and an 8 ns hold (a probe at 10 ps slew). ``Ngspice.RowOverTwoTransientsMatchesOneTransient`` holds such a row to the same row in one transient of a 19-instance bench within 0.2% or 0.1 ps, and checks that it is counted as split. An idle instance switches at 0.5 fF and costs about as much as one that carries a load, so each process circuit holds exactly the instances of its named load axis: with sixteen for every process, clkinvkapwr_2 at tt (18 loads) ran every row as two transients and inputiso1p_1 at ss used 12 of the 16. The table rows at the training points that were split are counted in ``results.csv`` (split_rows of each process) and printed by ``amtis characterise``; refinement rows, which hold the midpoints as well, always are.

Every output must be within 2% of VDD of its rail before the first edge, before the second edge and at the end of the run, and every edge measurement must find its crossing. A row that fails either is run again with the hold doubled, up to three times, and then fails with the error Settle. A hold that only just passes the 2% check still moves the delay of the second edge by about 1% (1.3% for clkinvkapwr_2 at 0.2 pF and 1.80 V), so a row that needed a longer hold is taken from one more run with the hold that settled doubled again (``Ngspice.UnsettledRowRerunsWithDoubledHold``).

=======================  ==================================================================================
figure                   method
=======================  ==================================================================================
cell_rise, cell_fall,    one transient per slew, one instance per load (at most 16), on the index grid below
transitions
max_capacitance          for each arc, the load at which the worse output transition reaches
                         default_max_transition (1.5 ns) at a 1.5 ns input slew, at every point; the least
                         over the arcs into an output is written
pin capacitance          charge drawn from the pin's own source over a 100 ps ramp, with a 5 fF load on the
                         output and the arc's side state, divided by VDD, rising and falling
=======================  ==================================================================================

The max_capacitance search simulates 0.5 fF and 100 fF first, doubles the upper end at most six times until the transition passes the limit (error SearchBracket otherwise), then narrows the bracket by Brent's method to 0.1 fF or 1 ps with at most 12 steps (error SearchSteps).

Index grids
-----------

In the reference mode slews run from 10 ps to default_max_transition and loads from 0.5 fF to the greatest max_capacitance of the session's points, each on eight points placed on each side of the cell's inversion entry (``start_axis``): the points are geometric from the lower end to the entry and from the entry to the upper end, each side taking its share of the seven intervals by its span in log, so the entry is one of the eight. Training starts instead from the grid that the description names for the process, as the surrogate chapter describes. Every interval midpoint of both axes, and every centre of a grid cell, is simulated and compared with bilinear interpolation of the grid entries around it, for all four tables of every arc. A midpoint that misses by more than 2% or 1 ps becomes an index point, worst first, while its axis holds fewer than 18 points (the architecture's budget of index points per axis; the tt load axis of clkinvkapwr_2 holds 18), and the check repeats. Every entry that still misses with a full index is written to ``results.csv`` as an interpolation_miss row and counted by ``amtis characterise``. The row holds the point the entry was simulated at, the output of the arc as its pin, the input and the table as its related pin (``A cell_fall``), the entry's slew and load, and the error in ns. A cell centre misses on both axes and is one row. The grid is the same at every point of the session.

Time step
---------

Each kind of run has its own maximum step, held against a run with a 1 ps step. ``.option trtol=0.005`` in the bench keeps the step short on every edge, because with ngspice's default trtol the 20% to 80% edge of a light load can fall inside one or two time points.

========================================  =============  ==============================================================
run                                       maximum step   held against 1 ps by
========================================  =============  ==============================================================
row transient                             100 ps         ``Ngspice.MaximumStepAgainstOnePicosecond``, clkbufkapwr_8 at
                                                         0.5 fF, 50 fF and 500 fF and a 10 ps slew, within 0.2% or
                                                         0.2 ps
row transient at default_max_transition   20 ps          the same test at a 1.5 ns slew
pin capacitance                           20 ps          ``Ngspice.CapacitanceStepAgainstOnePicosecond``, both pins of
                                                         inputiso1p_1, within 0.2%
Qcrit transient                           2 ps           ``Strike.MaximumStepAgainstOnePicosecond``, within 0.1 fC
========================================  =============  ==============================================================

The rows at default_max_transition keep 20 ps because max_capacitance is read from them and must agree with the search, which runs at that slew, within the search tolerance of 1 ps. With 100 ps the 1.5 ns row of clkinvkapwr_2 at tt_000C_2v00 read 1.4987 ns at the load where the search had found 1.5 ns.

``PointCost.InverterTablesHoldAcrossSettings`` and ``PointCost.IsolationTablesHoldAcrossSettings`` simulate every entry of the training point (1.76 V, 45 C) on a 14 by 14 index, once with the settings of the first release (20 ps maximum step for every row, hold from the searches' slope) and once with these, and hold every table entry to 0.2% or 0.1 ps and every capacitance to 0.2%. Each prints the time of the point under both settings.

Liberty
-------

The library header takes the units, thresholds, slew derate, default_max_transition, nom_process and the operating_conditions attributes other than voltage and temperature from the kit header. The corner sets nom_voltage, nom_temperature, the operating_conditions group named after it, default_operating_conditions and a voltage_map entry for every supply of the description. Each cell has its own lu_table_template, its area, attributes, pg_pins, input pins with capacitance (the mean of rise and fall), rise_capacitance and fall_capacitance, outputs with function, power_down_function, max_capacitance of that corner and one timing group per arc. Every number of the library header (units, thresholds, slew derate, default_max_transition, nom_process, operating conditions and voltage_map) is printed with four decimals, and a kit value that would lose a digit in that format is refused. Table values and indexes have seven decimals, so the same runs give the same bytes.

The pg_type of each supply comes from the cell description and must be one of Liberty's own (KAPWR is ``backup_power``, as the kit writes it). The power_down_function of an output lists the related power pin of the output and of every input with an arc to it, each negated, and then the output's related ground pin, so X of clkbufkapwr_8 carries ``(!KAPWR+VGND)`` and X of inputiso1p_1 ``(!VPWR+VGND)``. The first comment line names the command and the run folder hash of every cell.

Checks of the project
---------------------

=====================================  ========================================================================  ==============
check                                  how                                                                       bound
=====================================  ========================================================================  ==============
corner circuits                        tt, ss and ff circuits of one session against fresh sessions              0.5%
temperature after reset                a 125 C row after alterparam and reset against a fresh 125 C session      0.5%
DC rail check                          every output in every input state, in every characterise session           10% of VDD
pin capacitance                        charge over swing against AC admittance integrated over the swing          5%
max_capacitance                        a second transient at 0.95, 1 and 1.05 times the searched load             2 ps
max_capacitance from the table         the training table's value against the search at the searched points       2%
                                       in every training session
validation                             every predicted entry at eight points that the fit never saw               3% or 1 ps,
                                                                                                                  median 1%
direct rows at a corner                the corner stage's rows against the same row alone in a fresh session      0.5%
mapping                                ``make check-mapping``: Yosys maps ``tests/cases/iso_domain.v`` with       no cell left
                                       every library written                                                      unmapped
time step                              20 ps step against 1 ps, three loads, 10 ps and 1.5 ns slews               0.2% or 0.2 ps
interpolation                          every midpoint and cell centre of the index at every point                 2% or 1 ps
run folder key                         a changed deck template or measurement source changes the code            exact
                                       digest and the key; a comment in the Liberty writer does not
results key                            a second row with the same key in ``results.csv``, slew and load as        none
                                       printed
ngspice version                        the major number that ``ngspice -v`` prints                                45
run folder lock                        a second run of a folder that another run holds                           none
pending list                           ``make check-pending``: every locked corner has a lib or a present        none
                                       row, every key is known, no row stands under an accuracy check but
                                       a 'tool:' row that names its own check, and every expected failure
                                       of ctest has a miss row
=====================================  ========================================================================  ==============

The GoogleTest suites Ngspice, NgspiceStandIn, LibertyCommand, LibertyHeader, LibertyWriter, Search, Table, Results, Pending, PendingRows, PendingKeys, CodeDigest, Config, Deck, Picks, Fit, Surface, Surrogate and Mapping hold these checks and the cases just past each limit. ``signoff run`` judges the written Liberty (liberty, logic, arcs and reference); the project writes no check of its own for what signoff judges.

Budgets
-------

.. include:: budget.rst
