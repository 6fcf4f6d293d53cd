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
