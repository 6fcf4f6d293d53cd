The figures below come from one run of ``.ci/run`` on commit 2335f70 (2026-12-22), in a fresh clone with an empty HOME, held to two cores of the eight-core build machine with ``taskset -c 0,1``. ``make -j 2 check`` ran ctest and the two characterise sessions side by side, so each session shared its core with the tests for part of its run. ngspice is 45, with the combined models. An earlier run on commit 384ef69 gave the same figures within 2%.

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
