# Probes and earlier designs

Probes run in copies of the project, and designs that were replaced. None of these figures gates CI, and none is a release.

## Time step of row transients

A probe of the inputiso1p_1 bench at tt, 1.80 V, 25 C, with fifteen loads from 0.5 fF to 140 fF and slews of 10 ps, 153 ps and 1.12 ns, was compared with the same runs at a 1 ps step. With ngspice's default trtol a 20 ps step put the 20% to 80% edge of a light load inside one or two time points, and rise_transition at 0.5 fF and 153 ps read 24.7 ps against 15.6 ps. With trtol = 0.005 the largest difference was 0.2 ps (0.54%), for about 1.4 times the run time. A 5 ps step with the default trtol left 0.6 ps for 3.3 times.

## Run folder key

Before the code digest, the hashed settings held a `revision` number that had to be raised by hand with every change to how a session measures. The code digest replaced it.

## Surrogate at tt (commit 10963bc)

The direct runs on nine entries that chose the surface family (Amtis architecture, Surrogate) found the entries that no form met at 1.5 ns and 0.5 fF only. On the full tables of the CI run of 10963bc the entries marked direct spread over the slews from 64 ps up.

A copy of the project whose tt grid had a sixth training voltage at 1.56 V, and nothing else changed, trained 30 points in a 910 s session, marked 88 of 1349 entries of inputiso1p_1 direct and passed validation with a worst of 0.92 of the share and a median signed error of 0.19%. The 1.56 V column was placed after the miss at 1.58 V was seen, so the eight validation points no longer judged that grid independently, and the grid was not adopted.

A copy of the project with the three missed validation rows of inputiso1p_1 set to pass, and nothing else changed, wrote all six tt libraries from the surfaces and ran `signoff run signoff/sample.toml` on them. logic passed (12 items), arcs passed 162 of 162 items, and reference passed with kit medians of 12.7% at tt_025C_1v80 and 13.1% at tt_100C_1v80 against the 25% bound for plain netlists. The worst arcs item of each corner, as a fraction of signoff's 5% or 2 ps, was 0.39 at tt_025C_1v80 (clkinvkapwr_2 rise slew between points, 171.1 ps against 174.5 ps), 0.32 at tt_100C_1v80, 0.19 at tt_n40C_1v60, 0.38 at tt_060C_1v50, 0.29 at tt_150C_1v80 and 0.38 at tt_150C_1v40. In the same copy the corner sessions of the six tt corners took 17 s to 21 s for each cell, one session per cell and corner, with 11 rows each.

## Maximum step and hold of the cheaper training point (2026-12-23)

Rows of clkinvkapwr_2 on its 14 loads, at tt_n45C_1v35 and tt_150C_2v00 and slews of 10 ps, 130 ps, 546 ps and 1.5 ns, were run in one session with maximum steps of 1 ps, 20 ps, 50 ps, 100 ps, 200 ps and 500 ps. Against the 1 ps runs the 20 ps step and the 100 ps step left the same spread, up to about 2.5 times 0.2% or 0.1 ps (0.7 ps), always on the lightest loads. A row at the slow point took about 1.0 s to 1.3 s at 20 ps and 0.6 s to 0.9 s at 100 ps, and little less at 200 ps. A hold of eight transitions against four moved no entry by more than 0.6 times 0.2% or 0.1 ps, and three transitions by up to 1.3 times. The 100 ps step was taken for rows and the hold of four transitions kept, with the transitions taken from the point's own rows.
