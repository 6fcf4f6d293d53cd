Qcrit
=====

Qcrit is the charge that, injected into the struck output of a cell held high, pulls it down to VDD/2. The strike circuit, the two pulse shapes and the search are those of the screening chapter. The surrogate gives Qcrit at any (VDD, T) of a process from surfaces fitted to searches at the training points, and ``amtis liberty`` writes it beside every Liberty as a table that the qcrit bench plays back in ngspice.

Searches at the points
----------------------

The training, validation and corner sessions of a cell load two Qcrit circuits for each process beside its timing circuit, one for each group of the Qcrit load axis. Each circuit holds one instance of the cell for each load of its group and pulse shape (I1 with ta = 100 ps and tb = 5 ps, I2 with tau = 60.98 ps from the refit of eq. 4), each with its own current source. A search step is one transient of each group, after the timing rows of the session, and every transient starts its pulses at 20 ps.

============  ==========  ============  =====================
group         loads (fF)  maximum step  stop after the strike
============  ==========  ============  =====================
qcrit         2 to 20     2 ps          0.35 ns
qcrit_heavy   50          1 ps          0.45 ns
============  ==========  ============  =====================

Both settings were chosen against a run with a 1 ps step to 1.02 ns. At the slowest ss point (1.30 V, -45 C) a stop of 0.3 ns left every load up to 20 fF unchanged and moved Qcrit of inputiso1p_1 at 50 fF by 0.36 fC, a stop of 0.2 ns moved 10 fF by 0.13 fC, and 0.4 ns changed nothing, so the least output voltage, which the search compares with VDD/2, falls before 0.3 ns up to 20 fF and before 0.4 ns at 50 fF. The 2 ps step of the first Qcrit release leaves Qcrit 0.03 to 0.04 fC low at 50 fF on the fast points, above the 0.025 fC that each search may spend on its step (inputiso1p_1 I2 at 2.00 V and 150 C, 81.711 fC against 81.745 fC), while it holds the lighter loads within 0.018 fC; 1.5 ps, 5 ps and 10 ps did worse at 50 fF. So the 50 fF instances run at 1 ps in a circuit of their own, which costs a second model load per process and session. At 2.00 V and 150 C a transient of all ten instances took 0.37 s with a 2 ps step to 1.02 ns, 0.17 s to 0.45 ns and 0.33 s with a 1 ps step to 0.45 ns (a probe of this release on a loaded host, whose times are rough). ``Strike.IsolationQcritGroupsAgainstOnePicosecond`` and ``Strike.InverterQcritGroupsAgainstOnePicosecond`` hold each group against the 1 ps run within 0.025 fC at the slowest and the fastest training point of each process: both settings are run at the same two charges 0.05 fC either side of the group's own Qcrit, and the crossing of each is interpolated between them, so the figure is the step's and not the searches' stopping error. Run on their own on 2026-12-24 they gave a worst difference of 0.0173 fC for inputiso1p_1 (I2 at 20 fF, tt_150C_2v00) and 0.0176 fC for clkinvkapwr_2 (I2 at 20 fF, ss_000C_1v85); the 50 fF group differed by at most 0.0001 fC. The qcrit bench keeps one circuit of all ten instances at a 2 ps step to 1.02 ns, because it loads its circuit once per corner and the 0.5 fC bound leaves it room.

The first point of a process is searched from [0, 100 fC] with the upper end doubled until the output is upset. Every other point starts from the values of its nearest point already searched in the same process, the distance taken over the spans of the session's points in VDD and T. Both ends of [0.95 s, 1.05 s] are simulated first, s being that value. An end that does not hold the crossing becomes the other end, and the bracket widens by doubling its distance from s until it holds the crossing, down to zero charge, which must not upset the output, or up to 6.4 pC, past which the search fails. Brent's method then narrows each bracket to 0.05 fC. A corner starts each search from the surface's value there.

================================================  =============================================================================================
test                                              what it holds
================================================  =============================================================================================
``Strike.NeighbourBracketHoldsTheCrossing``       both ends first and no widening when the start is close
``Strike.NeighbourHighEndShortWidens``            an upper end that is not upset widens upwards, every end simulated
``Strike.NeighbourLowEndUpsetWidens``             a lower end that is upset widens downwards
``Strike.NeighbourUpsetAtZeroFails``              a lower end at zero charge that is upset fails
``Strike.CornerQcritFromStartMatchesFullSearch``  a corner session started 8% off against full searches in a session of its own, within 0.05 fC
================================================  =============================================================================================

Surfaces
--------

Every Qcrit value of a kept pulse shape and load is fitted as ln(Qcrit/VDD) with the family and the leave-one-out choice of the table entries. The score of a form is its worst held-out error on Qcrit itself, in fC, divided by the share of 0.4 fC. The share leaves room for the two searches that the qcrit bench compares, each of which stops within 0.025 fC of a crossing, inside the bound of 0.5 fC. A value whose best score is above 1 is marked direct and searched at every corner that is written, in the corner's session.

Validation holds every predicted Qcrit to 0.4 fC at every validation and regression point, apart from the timing tables. A cell whose Qcrit misses is left out of that process's Qcrit tables and must stand in ``signoff/pending`` as ``amtis:qcrit:CELL/PROCESS`` with its measured error, and its timing stays in the Liberty. ``amtis liberty`` prints the row to add when it is missing and the row to remove when the cell passes. Each ``reports/validation/CELL.PROCESS.md`` gives, for each pulse shape and load, the form, its leave-one-out score and the worst error with its point.

The Qcrit table
---------------

``amtis liberty`` writes ``amtis_lpflow__CORNER.qcrit.csv`` beside every Liberty, at locked and requested corners alike, and also where the corner's Liberty is left out, because Qcrit stands apart from the timing tables.

============  ===========================================================
column        contents
============  ===========================================================
cell          full cell name
pin           the struck output
pulse         I1 or I2
load_ff       load of the Qcrit axis, fF
qcrit_fc      Qcrit, fC, four decimals
source        surface, or direct where the value is searched at the corner
extrapolated  yes above 125 C, else no
============  ===========================================================

The last line is ``end,N`` with the count of rows.

The qcrit bench
---------------

``amtis qcrit-bench DIR --name CONFIG CELL...`` is the ``[[bench]]`` command of both signoff configurations, and the spec row qcrit_error holds its figure ``worst_fc`` to 0.5 fC at every corner. Signoff runs it once for each corner with the corner's models (``$SIGNOFF_HEADER``) and the cells' netlists (``$SIGNOFF_NETLIST``). It builds its own strike circuit on those files, searches every row of the corner's table from the row's own value, all ten instances of a cell in one transient a step, and prints one line for each cell, ``worst_fc`` (the largest difference in magnitude) and ``rows``. A missing table, a row that does not parse, a cell with no row and no pending row (``CONFIG:liberty:CELL/CORNER/present`` or ``amtis:qcrit:CELL/PROCESS``), or a search that fails ends it with an error.

``QcritBench.PlaybackMatchesSearch`` compares the bench on a signoff-form header with a full search in the project's own session at tt, 1.80 V and 25 C for inputiso1p_1. The ten rows agreed within 0.008 fC.

Results of the CI sample
------------------------

The figures below come from a local run of the tree of commit 42c7de4 on this machine on 2026-12-23: ``amtis characterise`` of both cells side by side (one core each, with other runs on the host), ``make -j8 sample check-requested`` and ``signoff run signoff/sample.toml``, which ended SIGNOFF PASS. The committed sample libraries, their Qcrit tables under ``liberty/sample/`` and the reports come from this run (training runs cab4a19b of clkinvkapwr_2 and 172d0af9 of inputiso1p_1, validation runs c3cfd38c and 19f4c759). No Qcrit value of either cell was marked direct, so every table row has source surface.

Worst error of the predicted Qcrit over the validation and regression points of each process (fC, share 0.4 fC), every pulse shape and load:

==============  ======  ======  ======
cell            tt      ss      ff
==============  ======  ======  ======
clkinvkapwr_2   0.154   0.109   0.083
inputiso1p_1    0.068   0.051   0.039
==============  ======  ======  ======

The worst of clkinvkapwr_2 at tt is I2 at 2 fF, 32.31 fC predicted against 32.15 fC at (1.54 V, 87 C). The leave-one-out scores of clkinvkapwr_2 lie between 0.24 and 0.51 of the share and those of inputiso1p_1 at or below 0.19. ``reports/validation/CELL.PROCESS.md`` gives each pulse shape and load, and ``reports/library.md`` the histograms.

The qcrit bench's worst difference at each corner of ``signoff/sample.toml`` (fC, table minus search):

==============  ===============  ==============
corner          clkinvkapwr_2    inputiso1p_1
==============  ===============  ==============
tt_025C_1v80    -0.083           -0.029
tt_100C_1v80    -0.072           -0.024
tt_n40C_1v60    -0.048           -0.031
tt_060C_1v50    0.129            0.035
tt_150C_1v80    -0.150           -0.047
tt_150C_1v40    -0.072           -0.034
ss_100C_1v60    0.077            0.014
ss_n40C_1v44    0.037            0.027
ss_150C_1v60    -0.078           -0.042
ff_n40C_1v95    -0.083           -0.039
ff_150C_1v95    -0.097           -0.032
==============  ===============  ==============

The 150 C corners lie above the 125 C of the trained range and are marked extrapolated in the table. The bench took 18 s for the eleven corners in that signoff run.

A Qcrit search at a training point took 1.82 s and 7.0 transients on average for clkinvkapwr_2 (105 points, 191 s), and 2.00 s and 6.1 transients for inputiso1p_1 (105 points, 210 s), against the budget of 2 s a point a cell. No point took more than 9 transients, the first of each process (searched from [0, 100 fC]) included.
