The engine release was timed in one run of ``.ci/run`` on commit 2335f70 (2026-12-22), in a fresh clone with an empty HOME, held to two cores of the eight-core build machine with ``taskset -c 0,1``. ``make -j 2 check`` ran ctest and the two characterise sessions side by side, so each session shared its core with the tests for part of its run. ngspice is 45, with the combined models. An earlier run on commit 384ef69 gave the same figures within 2%.

===========================================  ==========================  =====================================================
item                                         budget                      measured
===========================================  ==========================  =====================================================
CI sample, two cells                         30 min on 2 cores           clkbufkapwr_8 session 452 s (100 transients),
                                                                         inputiso1p_1 session 149 s (188 transients)
CI in all, including signoff                 60 min on 2 cores           8 min 50 s for ``.ci/run`` (527 s for ``make check``,
                                                                         317 s of it in ctest, side by side with the
                                                                         sessions)
full library, six cells                      60 min on 8 cores           two cells built in this release, as above
memory of one ngspice session                1 GB                        257 MB peak resident, sampled every second over the
                                                                         sample sessions of commit 384ef69 plus the revision
                                                                         field, run with ``make -j4 sample`` on four cores
index points per axis                        14                          clkbufkapwr_8 11 slews x 13 loads,
                                                                         inputiso1p_1 11 slews x 12 loads
search steps                                 6 expansions, 12 steps      max_capacitance: 1 expansion and 1 Brent step
                                                                         (inputiso1p_1), 4 expansions and 1 step
                                                                         (clkbufkapwr_8), at both corners
===========================================  ==========================  =====================================================

The same sessions on four otherwise idle cores took 374 s (clkbufkapwr_8) and 134 s (inputiso1p_1). Both runs gave the same table values to the last printed digit. The two sessions ran at tt_025C_1v80 and tt_100C_1v80, both at 1.80 V, so neither needed a ``reset``. A lone DC rail check session (``amtis rail``) takes about 9 s, most of it in loading the circuit.

The screening release adds the two screening sessions and the planted faults to CI. In the ``.ci/run`` of commit a418bd3 (2026-12-22, fresh clone, empty HOME, ``taskset -c 0,1``) ``make check`` took 756 s, 191 s of it in ctest. The screening sessions took 269 s (clkbufkapwr_8) and 196 s (inputiso1p_1) for 65 simulated points each, the characterise sessions 220 s and 96 s, all side by side on the two cores, and signoff's faults check built and ran the two fault copies in 216 s.

The surrogate release trains, fits and validates the CI sample (clkinvkapwr_2 and inputiso1p_1) and builds its reference libraries. The figures below come from the ``.ci/run`` of commit 10963bc (2026-12-22, fresh clone, empty HOME, ``taskset -c 0,1``), in which ``make -j 2 check`` took 1986 s (33 min, against the 60 min budget of CI in all), 233 s of it in ctest, and signoff's faults check took 323 s. Every session shared the two cores with ctest or with the other cell.

==============================================  ==========================  ==========================
item                                            clkinvkapwr_2               inputiso1p_1
==============================================  ==========================  ==========================
screening session, 65 points                    256 s, 555 transients       229 s, 599 transients
training session, 25 points                     371 s, 515 transients       823 s, 949 transients
one training point on the fixed grid            10.5 s (tables) and 0.15 s  24.5 s (tables) and 0.4 s
                                                (pin capacitance)           (pin capacitance)
refinement at the two refinement points         72 s, 108 transients        142 s, 268 transients
one max_capacitance search step                 0.47 s (28 s for 60 steps   0.68 s (54 s for 79 steps
                                                at ten points)              at ten points)
validation session, 8 points                    142 s, 120 transients       286 s, 208 transients
reference session, 2 corners                    62 s, 123 transients        102 s, 188 transients
simulations of the cell in CI                   1313 transients, 4 DC       1944 transients, 8 DC
index                                           14 slews x 14 loads         12 slews x 14 loads
==============================================  ==========================  ==========================

A training point costs 10.5 s and 24.5 s against the architecture's 15 s budget for inputiso1p_1. The hold after each edge follows the slowest search of the point's own temperature, and the load index runs to the fastest point's max_capacitance (0.4775 pF and 0.1772 pF), so a row at a slow point holds for several nanoseconds at its largest loads. No tt corner was written from the surfaces, so CI ran no corner session.

The tt release trains the CI sample on the 7 by 5 grid and writes its six tt corners from the surfaces. The figures below come from the ``.ci/run`` of commit ee8bccc (2026-12-23, fresh clone, empty HOME, ``taskset -c 0,1``), in which ``make -j 2 check`` took 2000 s (33 min, against the 40 min aimed at and the 60 min budget of CI in all), 390 s of it in ctest, and signoff's faults check took 439 s. The reference mode no longer runs in CI.

==============================================  ==========================  ==========================
item                                            clkinvkapwr_2               inputiso1p_1
==============================================  ==========================  ==========================
screening session, 65 points                    333 s                       289 s
training session, 35 points                     312 s                       635 s
one training point on the fixed grid            6.4 s (tables) and 0.16 s   13.1 s (tables) and 0.4 s
                                                (pin capacitance)           (pin capacitance)
refinement at the two refinement points         50 s, 108 transients        108 s, 268 transients
validation session, 8 points and 1 regression   74 s                        142 s
corner session, each of six corners             6.2 s to 8.0 s, 11 rows     6.8 s to 7.6 s, 10 rows
index                                           14 slews x 14 loads         12 slews x 14 loads
==============================================  ==========================  ==========================

A training point now costs 6.4 s and 13.1 s on the two shared cores, against 10.5 s and 24.5 s in the CI run of commit 10963bc and the 5 s and 12 s aimed at. The same point timed both ways in one run, with the first release's settings and with this release's, took 11.8 s against 5.6 s (clkinvkapwr_2) and 31.4 s against 14.3 s (inputiso1p_1) at (1.76 V, 45 C) on a 14 by 14 index. ``reports/training_point_cost.md`` gives that run, row by row, from the session logs. Nearly all of a point is row transients, and a row's time follows its hold, which now comes from the transitions that the point itself reaches (8.1 ns instead of 14.9 ns for the rows of inputiso1p_1 at that point), and its maximum step of 100 ps.

A written corner against the reference mode at tt_025C_1v80 was timed in one run on one core of this machine (``taskset -c 6``) on 2026-12-23, on the sources of commit 64111c9, whose sources differ from those of ee8bccc only in where a note line of the session log starts: ``amtis liberty tt_025C_1v80`` with the corner sessions removed first, then ``amtis characterise CELL --corners tt_025C_1v80`` for each cell. The corner sessions took 5.8 s (clkinvkapwr_2, 11 rows) and 6.8 s (inputiso1p_1, 10 rows), the direct runs 32.0 s and 43.0 s, so the written corner costs 0.17 of the direct one (12.6 s against 75.0 s) against the budget of a quarter. Loading the tt circuit, 3.3 s by the timing in the Budgets section of the Amtis architecture, is a large part of each corner session.

From commit 4ed2b2e on, every stage of the Makefile runs under ``scripts/stage``, and ``.ci/run`` ends with ``make stage-times``: one line a stage with its wall time and its start and end from the start of the build, then the time of each check of the sample's signoff run from its ``report.json``. A corner line covers the corner sessions of both sample cells, whose own times stand in the ``amtis liberty`` lines of the log. The lines below are those of the ``.ci/run`` of commit 4ed2b2e (2026-12-23, fresh clone, empty HOME, ``taskset -c 0,1``), in which ``make -j 2 check`` took 2795 s (47 min, against the 60 min budget of CI in all). For its first 15 minutes two other cores of the host ran a ctest of another branch and a validation session.

==============================================  ==========================  ==========================
stage                                           wall time                   from and to (s)
==============================================  ==========================  ==========================
build                                           189 s                       0 to 189
ctest                                           657 s                       189 to 846
screening, clkinvkapwr_2                        482 s                       189 to 671
screening, inputiso1p_1                         498 s                       671 to 1169
training, clkinvkapwr_2                         629 s                       846 to 1475
training, inputiso1p_1                          1260 s                      1169 to 2429
fit, both cells                                 3 s and 6 s
validation, clkinvkapwr_2                       118 s                       1478 to 1595
validation, inputiso1p_1                        231 s                       2435 to 2665
corner, each of six corners, both cells         21 s to 30 s                2665 to 2739
mapping                                         6 s                         2739 to 2745
signoff run, whole                              54 s                        2739 to 2793
signoff faults check                            41 s
==============================================  ==========================  ==========================

signoff's faults check took 41 s, against 392 s in the CI run at review and 439 s in the CI run of ee8bccc. signoff copies the project with its build, and ``make test-case`` now builds in the copied ``build/cmake`` after ``scripts/relocate_build`` has pointed it at the copy, so each of the four copies (two clean, two with a fault) compiles only the patched source, the code digest and the generated file of test paths, and links ``amtis`` and ``amtis_tests`` again.

Every other stage of this run took about twice as long as in the CI run of ee8bccc on the same kind of host (training 629 s and 1260 s against 312 s and 635 s), and ctest 657 s against 390 s. The deck templates and the sources under ``src/measure``, ``src/spice`` and ``src/screen`` differ between the two commits only in the session's error message after a failed folder rename, so the stage lines of the next run on a quieter host are needed before the times are compared. The two trainings still start only after both screenings have run on the second core, because ``make -j 2`` takes the prerequisites of ``check`` in order, so inputiso1p_1's chain, the longest, starts at 1169 s.

The ss and ff release trains all three processes of both sample cells in one session each and writes the eleven corners. Four cuts of the cost of a session came with it, each measured in a probe of this release on this machine and held by a test: a source held at a level is a pulse with no corner inside the run (a flat 31 ns run took 329 time points against 749, ``Ngspice.FlatRunIsNotCutByHeldSources``); the bench holds sixteen row instances, so a 16-load axis of ff is one transient and not a 15-load and a 1-load one; every ngspice session preloads jemalloc (the seven circuits of a screening session loaded in 68 s against 318 s); and readline keeps no history (``Ngspice.CommandsDoNotSlowDownOverASession``). The lines below are those of the ``.ci/run`` of commit 8f35fc5 (2026-12-23, fresh clone, empty HOME, ``taskset -c 2,3``), in which ``make -j 2 check`` took 3605 s. The host was not quiet: another ``.ci/run`` ran on two other cores for its first 20 minutes and ``make report-library`` on four more for nearly all of it. signoff failed only its rebuilt check there, because the committed libraries were still those of the tt release; the commit after it holds the libraries of that run.

==============================================  ==========================  ==========================
stage                                           clkinvkapwr_2               inputiso1p_1
==============================================  ==========================  ==========================
screening session, 65 points                    157 s                       178 s
training session, three processes               1553 s                      2762 s
one training point, tables (tt / ss / ff)       14.9 s / 7.3 s / 9.4 s      15.8 s / 16.7 s / 19.6 s
refinement (tt / ss / ff)                       100 s / 63 s / 105 s        174 s / 161 s / 238 s
validation session, three processes             298 s                       435 s
corner sessions, both cells                     14 s to 31 s a corner       eleven corners
==============================================  ==========================  ==========================

ctest took 525 s beside the inputiso1p_1 training, the corner on request (``make check-requested``) 18 s, signoff's run 58 s. The training of inputiso1p_1 starts first, right after the build, and is the longest chain.

The ``.ci/run`` of commit 0eef20c (2026-12-23, fresh clone, empty HOME, ``taskset -c 0,1``, nothing else running on the host) passed in 2814 s for ``make check`` (47 min, against the 45 min aimed at and the 60 min budget), with 473 tests and SIGNOFF PASS. Its stage lines:

==============================================  ==========================  ==========================
stage                                           wall time                   from and to (s)
==============================================  ==========================  ==========================
build                                           149 s                       0 to 149
ctest                                           345 s                       149 to 494
training, inputiso1p_1 (tt, ss, ff)             2042 s                      149 to 2191
screening, clkinvkapwr_2                        102 s                       494 to 597
screening, inputiso1p_1                         106 s                       597 to 702
training, clkinvkapwr_2 (tt, ss, ff)            1247 s                      702 to 1949
fit, both cells                                 15 s and 15 s
validation, clkinvkapwr_2                       303 s                       1965 to 2267
validation, inputiso1p_1                        430 s                       2206 to 2636
corner, each of eleven corners, both cells      14 s to 33 s                2636 to 2759
corner on request, tt_085C_1v65                 17 s                        2742 to 2759
mapping                                         10 s                        2759 to 2769
signoff run                                     51 s                        2759 to 2811
signoff checks                                  logic 16 s, liberty 3 s,    arcs 17 s, reference 15 s, faults 32 s
==============================================  ==========================  ==========================

The inputiso1p_1 chain (training, fit, validation) is the critical path at 2487 s; the other core finished the unit tests, both screenings and the clkinvkapwr_2 chain by 2267 s. Of the 2042 s of the inputiso1p_1 training session, 2026 s went into the table rows, refinements, searches and pin capacitances of the three processes as its ``results.csv`` times them, and a training point took 15.0 s (tt), 11.6 s (ss) and 13.2 s (ff) for its tables; to come under 45 minutes a training point of inputiso1p_1 has to drop by about a tenth more.

With Qcrit at every training and validation point, the ``.ci/run`` of commit 698b468 (2026-12-23, fresh clone, empty HOME, ``taskset -c 0,1``, nothing else running on the host) passed in 3758 s for ``make check`` (62.6 min), with 505 tests and SIGNOFF PASS. That is over the 60 min budget. The host was slower than in the run of 0eef20c: the build, which runs no ngspice, took 186 s against 149 s, and a training point of clkinvkapwr_2 took 17.3 s for its tables at tt against 14.4 s. Its stage lines:

==============================================  ==========================  ==========================
stage                                           wall time                   from and to (s)
==============================================  ==========================  ==========================
build                                           186 s                       0 to 186
ctest                                           534 s                       186 to 720
training, inputiso1p_1 (tt, ss, ff)             2812 s                      186 to 2998
screening, clkinvkapwr_2                        115 s                       720 to 836
screening, inputiso1p_1                         117 s                       836 to 953
training, clkinvkapwr_2 (tt, ss, ff)            1793 s                      953 to 2746
fit, both cells                                 11 s and 19 s
validation, clkinvkapwr_2                       470 s                       2757 to 3226
validation, inputiso1p_1                        542 s                       3017 to 3559
corner, each of eleven corners, both cells      14 s to 15 s                3559 to about 3670
corner on request, tt_085C_1v65                 22 s                        3666 to 3687
mapping                                         7 s                         3671 to 3677
signoff run                                     77 s                        3677 to 3754
signoff checks                                  spec (qcrit bench) 37 s,    faults 34 s
==============================================  ==========================  ==========================

Qcrit took 290 s of the inputiso1p_1 training session and 232 s of the clkinvkapwr_2 one (105 points each), and 52 s and 57 s of the validation sessions (25 points each). Without it the inputiso1p_1 chain would have ended near 3220 s on this host. Bringing CI back under 60 minutes needs about 4 minutes off the inputiso1p_1 chain. The Qcrit transients run to 1.02 ns with a 2 ps maximum step whatever the load, and their stop time is the first candidate, checked against the 1 ps run as the timing rows were. That cut is not built.

The repair of the CI budget names each process's starting grid in the description, sizes each process circuit to its own load axis, ranks the points and searches max_capacitance once a process, and searches Qcrit in two load groups with their own step and stop (the surrogate and Qcrit chapters). Its ``.ci/run`` on commit c770496 (2026-12-24, fresh clone, empty HOME, ``taskset -c 0,1``, nothing else running on the host) passed in 2813 s for ``make check`` (46.9 min, against the 52 min aimed at before the inversion and path benches and the 60 min budget), with 538 tests and SIGNOFF PASS. Its stage lines:

==============================================  ==========================  ==========================
stage                                           wall time                   from and to (s)
==============================================  ==========================  ==========================
build                                           167 s                       0 to 167
ctest                                           403 s                       167 to 570
training, inputiso1p_1 (tt, ss, ff)             1772 s                      167 to 1940
screening, clkinvkapwr_2                        101 s                       570 to 671
screening, inputiso1p_1                         117 s                       671 to 787
training, clkinvkapwr_2 (tt, ss, ff)            1248 s                      787 to 2036
fit, both cells                                 15 s and 12 s
validation, inputiso1p_1                        626 s                       1954 to 2580
validation, clkinvkapwr_2                       457 s                       2048 to 2504
corner, each of eleven corners, both cells      13 s to 35 s                2580 to 2707
corner on request, tt_085C_1v65                 31 s                        2706 to 2737
mapping                                         8 s                         2707 to 2715
signoff run                                     95 s                        2715 to 2809
==============================================  ==========================  ==========================

signoff's checks took 56 s (logic), 57 s (arcs), 55 s (spec, the qcrit bench), 35 s (faults), 24 s (reference) and 4 s (liberty). Against the run of 698b468 the inputiso1p_1 training took 1772 s instead of 2812 s and the clkinvkapwr_2 training 1248 s instead of 1793 s, and ctest 403 s instead of 534 s. Validation of inputiso1p_1 took 626 s against 542 s; both validations ran side by side on the two cores in each run, and of the 626 s, 435 s were analyses (381 s of table rows at 0.65 s a row, 37 s of Qcrit), so the rest went to loading nine circuits and to measurement commands. A second ``.ci/run`` on commit 79e1077, whose sources differ from c770496 only in documents and reports, passed in 2921 s for ``make check`` (SIGNOFF PASS) on a slower host (build 240 s, ctest 485 s, training 2012 s and 1347 s) with validation at 496 s and 338 s, so the validation time moves with the host by more than the difference to the run of 698b468. The training sessions of the run, read from their ``results.csv``:

==============================  =========================  =========================
figure (tt / ss / ff)           clkinvkapwr_2              inputiso1p_1
==============================  =========================  =========================
index                           16x18 / 13x15 / 16x16      12x14 / 11x12 / 12x14
tables, a training point        8.5 s / 5.4 s / 6.7 s      11.2 s / 9.1 s / 11.2 s
Qcrit, a training point         1.6 s / 1.3 s / 1.1 s      1.4 s / 1.6 s / 1.1 s
refinement, one round           68 s / 56 s / 58 s         103 s / 101 s / 86 s
ranking rows and searches       21 s / 18 s / 19 s         27 s / 36 s / 23 s
table rows split                none                       none
==============================  =========================  =========================

In the CI run of 8f35fc5 refinement took 100 s, 63 s and 105 s (clkinvkapwr_2) and 174 s, 161 s and 238 s (inputiso1p_1) from the eight by eight start, and the ten max_capacitance searches of a process 414 s in all in the review run. The cost of one training point before and after was measured side by side in a probe of this release: one session for each setting at the point of 45 C and the fourth training VDD of each process, on the process's named index, tables on a bench of sixteen instances and Qcrit in one circuit of ten instances at a 2 ps step to 1.02 ns (before), against this release's bench and Qcrit groups (after), every Qcrit search started 3% off its value. The host ran a ``make -j 8 check`` beside it, so the figures compare the two settings with each other and not with the CI run.

==============================  =========================  =========================
point (tt / ss / ff)            clkinvkapwr_2              inputiso1p_1
==============================  =========================  =========================
tables before                   14.4 s / 5.8 s / 8.2 s     16.1 s / 13.2 s / 14.4 s
tables after                    8.4 s / 5.5 s / 7.6 s      12.1 s / 9.8 s / 14.0 s
Qcrit before                    1.29 s / 1.33 s / 1.32 s   1.27 s / 1.34 s / 1.33 s
Qcrit after                     0.72 s / 0.68 s / 0.75 s   0.71 s / 1.09 s / 0.76 s
==============================  =========================  =========================

The largest gain is clkinvkapwr_2 at tt, whose 18 loads ran every row as two transients on sixteen instances. With the two benches still to come (about 7 minutes), CI is expected near 54 minutes on two cores. The inputiso1p_1 chain (training, fit and validation) is the critical path at 2413 s after the build.

The inversion bench adds the inversion stage of each cell after its validation (the direct runs of the inversion chapter), the bench and its spec rows to signoff's spec check, and the drop_vt_term fault to its faults check. Its ``.ci/run`` on commit 5bcab8e (2026-12-24, fresh clone, empty HOME, ``taskset -c 0,1``) passed in 3239 s for ``make check`` (54.0 min), with 563 tests and SIGNOFF PASS. The host was slower than for the run of c770496 (the build took 270 s against 167 s and the inputiso1p_1 training 2070 s against 1772 s). Its stage lines:

==============================================  ==========================  ==========================
stage                                           wall time                   from and to (s)
==============================================  ==========================  ==========================
build                                           270 s                       0 to 270
ctest                                           496 s                       270 to 766
training, inputiso1p_1 (tt, ss, ff)             2070 s                      270 to 2340
screening, clkinvkapwr_2                        127 s                       766 to 894
screening, inputiso1p_1                         129 s                       894 to 1023
training, clkinvkapwr_2 (tt, ss, ff)            1423 s                      1023 to 2445
fit, both cells                                 13 s and 10 s
validation, inputiso1p_1                        474 s                       2352 to 2827
validation, clkinvkapwr_2                       352 s                       2455 to 2808
inversion, clkinvkapwr_2                        61 s                        2808 to 2869
corner, each of eleven corners, both cells      12 s to 25 s                2827 to 2949
corner on request, tt_085C_1v65                 22 s                        2942 to 2964
mapping                                         10 s                        2964 to 2974
inversion, inputiso1p_1                         130 s                       2949 to 3079
signoff run                                     158 s                       3079 to 3237
==============================================  ==========================  ==========================

signoff's checks took 51 s (logic), 53 s (arcs), 60 s (spec, the qcrit and inversion benches), 95 s (faults, with drop_vt_term), 17 s (reference) and 5 s (liberty). Make started the inputiso1p_1 inversion only after the eleven corners, so it ran alone on the critical path for 105 s while the other core idled. ``make check`` now lists the inversion stages before the corners, so each starts as soon as its cell is validated and runs beside them. The critical path is the inputiso1p_1 chain, 2557 s from the end of the build to the end of its validation.

The direct inversion runs then moved to a circuit of one load instance (the inversion chapter), and ``make library`` gained isobufsrc_4 and lsbuf_lh_isowell_4. The ``.ci/run`` of b319695 ran while a ``make library`` used six other cores of the host and took 3586 s (59.8 min, SIGNOFF PASS), every stage 10% to 30% slower than on the quiet host, so that figure is not the two-core budget's. The ``.ci/run`` on commit 8ca23db (2026-12-24, fresh clone, empty HOME, ``taskset -c 0,1``, the other work of the host stopped for its duration) passed in 3234 s for ``make check`` (53.9 min), with 571 tests and SIGNOFF PASS. Its stage lines:

==============================================  ==========================  ==========================
stage                                           wall time                   from and to (s)
==============================================  ==========================  ==========================
build                                           225 s                       0 to 225
ctest                                           491 s                       225 to 717
training, inputiso1p_1 (tt, ss, ff)             2064 s                      225 to 2289
screening, clkinvkapwr_2                        110 s                       717 to 827
screening, inputiso1p_1                         162 s                       827 to 988
training, clkinvkapwr_2 (tt, ss, ff)            1494 s                      988 to 2483
fit, both cells                                 21 s and 13 s
validation, inputiso1p_1                        539 s                       2310 to 2850
validation, clkinvkapwr_2                       429 s                       2496 to 2925
inversion, inputiso1p_1                         25 s                        2850 to 2875
inversion, clkinvkapwr_2                        27 s                        2925 to 2952
corner, each of eleven corners, both cells      12 s to 38 s                2925 to 3066
corner on request, tt_085C_1v65                 28 s                        3058 to 3086
mapping                                         8 s                         3066 to 3074
signoff run                                     157 s                       3074 to 3231
==============================================  ==========================  ==========================

signoff's checks took 57 s (logic), 56 s (arcs), 64 s (spec, the qcrit and inversion benches), 90 s (faults), 18 s (reference) and 4 s (liberty). The critical path is the inputiso1p_1 chain, 2625 s from the end of the build to the end of its validation, followed by the corners and signoff (384 s). The path bench still to come has about 6 minutes left under 60 on this host.

The full library on eight cores
-------------------------------

``make -k -j 8 report-library check`` ran on a fresh clone of commit ace0020 on this 8-core host on 2026-12-24, from 15:13. The clkbufkapwr_8 training was stopped 25 minutes in, when its ff load axis took a point just past its named top (the surrogate chapter), and ran again from 15:39 with the tops rounded up (commit 3a278dd) in ``make -k -j 3 build/stamps/lpflow_clkbufkapwr_8.inverted`` in the same clone. The isobufsrc_4 training was stopped at 15:57, 45 minutes in, at its twentieth ff point: its ff index had grown to 16 slews by 18 loads on eight row instances, so each point took 96 transients of six loads and 94 s to 153 s, which puts its three processes at an estimated 4 to 5 hours of one core. Neither run is a ``make library`` of a fresh clone, and ``make library`` did not finish: it needs isobufsrc_4. The host also ran the builds and a ``ctest -j 3`` of another worktree (15:50 to 15:54) and, from 16:09, a ``.ci/run`` on cores 0 and 1, with this run moved to cores 2 to 7.

==============================================  ==========================  ==========================
stage                                           wall time                   from and to (s after 15:13)
==============================================  ==========================  ==========================
build                                           104 s                       0 to 104
screening, each of five cells                   185 s to 376 s              104 to 677
ctest (one test failed, fixed in 2f5299f)       375 s                       439 to 814
training, clkinvkapwr_2 (tt, ss, ff)            1818 s                      104 to 1922
training, inputiso1p_1                          2458 s                      104 to 2562
validation, clkinvkapwr_2                       455 s                       1934 to 2389
validation, inputiso1p_1                        533 s                       2576 to 3109
corners of the sample, eleven                   17 s to 34 s                3109 to 3166
signoff run of the sample                       91 s                        3166 to 3257
training, lsbuf_lh_isowell_4                    3338 s                      677 to 4015
validation, lsbuf_lh_isowell_4                  838 s                       4030 to 4868
training, clkbufkapwr_8, second start           4769 s                      1560 to 6329
==============================================  ==========================  ==========================

The longest chain is isobufsrc_4's, whose training alone would take several times the 60-minute aim; the next is clkbufkapwr_8's, 4769 s of training and then its validation. The aim of 60 minutes on 8 cores is missed, and ``make library`` as the README's first command does not end within this stop. Each stage runs one ngspice session a cell, as the architecture's session chapter and finding R24 hold, so more cores do not shorten a cell's chain; what shortens it is fewer transients a point.

The four cells whose training finished were then written at the eleven corners by ``amtis liberty CORNER --out build/lib --name lpflow`` six corners at a time (about 3 minutes, the corner sessions of clkbufkapwr_8 with its Qcrit searches the longest at 91 s), and again once clkbufkapwr_8 stood in the pending list at the ss corners (R50), which reused every corner session. ``signoff run signoff/lpflow.toml`` took 139 s on cores 2 to 7 and ended SIGNOFF OPEN (the surrogate chapter's full-library results and ``reports/lpflow/library.md``, written by ``amtis report`` from that run).

clkbufkapwr_8 before and after its grids were named, from the ``amtis characterise`` summaries of the 8-core run of ede76eb (before, a quiet host) and of this run (after, a busier host):

==============================================  ==========================  ==========================
                                                before (ede76eb)            after (3a278dd)
==============================================  ==========================  ==========================
row instances, tt / ss / ff                     8 / 8 / 8                   13 / 10 / 14
table rows over more than one transient         330 / 330 / 363             0 / 0 / 0
tables over 35 points, tt / ss / ff             964 s / 1028 s / 1132 s     770 s / 834 s / 1080 s
a table row, tt / ss / ff                       2.75 s / 2.94 s / 2.94 s    2.20 s / 2.38 s / 2.80 s
a training point's tables, tt / ss / ff         27.5 s / 29.4 s / 32.3 s    22.0 s / 23.8 s / 30.9 s
refinement, tt / ss / ff                        294 s / 220 s / 260 s       178 s / 200 s / 309 s
whole training session                          4795 s                      4769 s
==============================================  ==========================  ==========================

At review a row transient of clkbufkapwr_8 took 3.7 s on sixteen instances. Naming the grids took 14% off the table rows and 11% off the refinement, but the session as a whole took as long, because the rest of it (the ranking, the searches, the pin capacitance and Qcrit) took 1289 s against 823 s on the busier host.

The paths bench in CI
---------------------

The ``.ci/run`` of commit 0298dd5 (2026-12-24, fresh clone, empty HOME, ``taskset -c 0,1``) passed with 595 tests and SIGNOFF PASS, ``make check`` in 3370 s (56.2 min). The host ran the clkbufkapwr_8 chain and the level shifter's validation and inversion on cores 2 to 7 throughout.

==============================================  ==========================  ==========================
stage                                           wall time                   from and to (s)
==============================================  ==========================  ==========================
build                                           286 s                       0 to 286
ctest                                           735 s                       286 to 1021
training, inputiso1p_1 (tt, ss, ff)             2146 s                      286 to 2432
screening, clkinvkapwr_2                        121 s                       1021 to 1142
screening, inputiso1p_1                         177 s                       1142 to 1319
training, clkinvkapwr_2 (tt, ss, ff)            1335 s                      1320 to 2654
fit, both cells                                 16 s and 16 s
validation, inputiso1p_1                        566 s                       2448 to 3015
validation, clkinvkapwr_2                       390 s                       2670 to 3061
inversion, both cells                           25 s each                   3015 to 3086
corner, each of eleven corners, both cells      12 s to 24 s                3061 to 3189
corner on request, tt_085C_1v65                 16 s                        3179 to 3194
mapping                                         7 s                         3189 to 3196
signoff run                                     172 s                       3194 to 3367
==============================================  ==========================  ==========================

signoff's checks took 48 s (logic), 47 s (arcs), 82 s (spec, the qcrit, paths and inversion benches), 88 s (faults), 17 s (reference) and 5 s (liberty). The paths bench took 2.9 s to 9.2 s a corner as it printed them, 52 s over the eleven corners, against the 4 minutes allowed; its corners run side by side with those of the other benches, so the spec check grew by 18 s over the run of 5bcab8e. ctest took 735 s against 491 s, of which the new tests of this release are about 25 s; the rest is the busier host. The inputiso1p_1 chain (2729 s after the build) is the critical path, and CI's margin to 60 minutes is under 4 minutes on this host.
