# Cost of one training point

Every entry of the training point (1.76 V, 45 C) on a 14 by 14 index, simulated by `PointCost.IsolationTablesHoldAcrossSettings` and `PointCostMiss.InverterTablesHoldAcrossSettings` on 2026-12-23 (sources of the commit that adds this report, `build/dev/amtis_tests --gtest_filter='PointCost*'` held to two cores of this machine with `taskset -c 4,5`, while two other flows ran on other cores). Each setting ran in a session of its own, and the tables below are `scripts/session_times --point tt_045C_1v76 SESSION_LOG` of those sessions. Before is the first release's settings (20 ps maximum step for every row, hold from the slope of the 1.35 V search at 45 C), after is this release's (100 ps for rows and 20 ps at the 1.5 ns slew, hold from the transitions reached at the point).

| cell | point, before | point, after | transients, before | transients, after |
|---|---|---|---|---|
| inputiso1p_1 | 31.4 s | 14.3 s | 29.96 s | 13.07 s |
| clkinvkapwr_2 | 11.8 s | 5.6 s | 11.14 s | 5.05 s |

The point's time includes the commands that set up and measure each row, the transients' time only the analyses. The time goes into the row transients, 98% before and 97% after for inputiso1p_1, and it falls where a row's hold falls: every row of a point now holds for the transitions that the point itself reaches at the row's largest load, not those of the slowest search at the point's temperature.

## inputiso1p_1, before

| point | kind | arc or pin | slew (ns) | loads | top load (pF) | hold (ns) | stop (ns) | time (s) |
|---|---|---|---|---|---|---|---|---|
| tt_045C_1v76 | capacitance | A | 0.0000 | 1 | 0.0000 | 0.00 | 2.58 | 0.211 |
| tt_045C_1v76 | capacitance | SLEEP | 0.0000 | 1 | 0.0000 | 0.00 | 2.58 | 0.222 |
| tt_045C_1v76 | table row | A | 0.0100 | 14 | 0.1772 | 14.87 | 29.82 | 0.851 |
| tt_045C_1v76 | table row | A | 0.0147 | 14 | 0.1772 | 14.87 | 29.83 | 0.859 |
| tt_045C_1v76 | table row | A | 0.0216 | 14 | 0.1772 | 14.87 | 29.86 | 0.882 |
| tt_045C_1v76 | table row | A | 0.0318 | 14 | 0.1772 | 14.87 | 29.89 | 0.866 |
| tt_045C_1v76 | table row | A | 0.0467 | 14 | 0.1772 | 14.87 | 29.94 | 0.931 |
| tt_045C_1v76 | table row | A | 0.0687 | 14 | 0.1772 | 14.87 | 30.01 | 1.007 |
| tt_045C_1v76 | table row | A | 0.1010 | 14 | 0.1772 | 14.87 | 30.12 | 0.959 |
| tt_045C_1v76 | table row | A | 0.1485 | 14 | 0.1772 | 14.87 | 30.28 | 0.995 |
| tt_045C_1v76 | table row | A | 0.2183 | 14 | 0.1772 | 14.87 | 30.51 | 1.035 |
| tt_045C_1v76 | table row | A | 0.3210 | 14 | 0.1772 | 14.87 | 30.86 | 0.916 |
| tt_045C_1v76 | table row | A | 0.4720 | 14 | 0.1772 | 14.87 | 31.36 | 1.464 |
| tt_045C_1v76 | table row | A | 0.6939 | 14 | 0.1772 | 14.87 | 32.10 | 1.140 |
| tt_045C_1v76 | table row | A | 1.0202 | 14 | 0.1772 | 14.87 | 33.19 | 1.075 |
| tt_045C_1v76 | table row | A | 1.5000 | 14 | 0.1772 | 14.87 | 34.79 | 1.248 |
| tt_045C_1v76 | table row | SLEEP | 0.0100 | 14 | 0.1772 | 14.87 | 29.82 | 1.290 |
| tt_045C_1v76 | table row | SLEEP | 0.0147 | 14 | 0.1772 | 14.87 | 29.83 | 1.007 |
| tt_045C_1v76 | table row | SLEEP | 0.0216 | 14 | 0.1772 | 14.87 | 29.86 | 0.992 |
| tt_045C_1v76 | table row | SLEEP | 0.0318 | 14 | 0.1772 | 14.87 | 29.89 | 1.021 |
| tt_045C_1v76 | table row | SLEEP | 0.0467 | 14 | 0.1772 | 14.87 | 29.94 | 1.176 |
| tt_045C_1v76 | table row | SLEEP | 0.0687 | 14 | 0.1772 | 14.87 | 30.01 | 1.126 |
| tt_045C_1v76 | table row | SLEEP | 0.1010 | 14 | 0.1772 | 14.87 | 30.12 | 0.961 |
| tt_045C_1v76 | table row | SLEEP | 0.1485 | 14 | 0.1772 | 14.87 | 30.28 | 0.960 |
| tt_045C_1v76 | table row | SLEEP | 0.2183 | 14 | 0.1772 | 14.87 | 30.51 | 0.987 |
| tt_045C_1v76 | table row | SLEEP | 0.3210 | 14 | 0.1772 | 14.87 | 30.86 | 1.007 |
| tt_045C_1v76 | table row | SLEEP | 0.4720 | 14 | 0.1772 | 14.87 | 31.36 | 1.528 |
| tt_045C_1v76 | table row | SLEEP | 0.6939 | 14 | 0.1772 | 14.87 | 32.10 | 0.991 |
| tt_045C_1v76 | table row | SLEEP | 1.0202 | 14 | 0.1772 | 14.87 | 33.19 | 1.089 |
| tt_045C_1v76 | table row | SLEEP | 1.5000 | 14 | 0.1772 | 14.87 | 34.79 | 1.168 |

| kind | transients | time (s) | mean (s) |
|---|---|---|---|
| table row | 28 | 29.53 | 1.055 |
| capacitance | 2 | 0.43 | 0.216 |
| all | 30 | 29.96 | |

## inputiso1p_1, after

| point | kind | arc or pin | slew (ns) | loads | top load (pF) | hold (ns) | stop (ns) | time (s) |
|---|---|---|---|---|---|---|---|---|
| tt_045C_1v76 | capacitance | A | 0.0000 | 1 | 0.0000 | 0.00 | 2.58 | 0.190 |
| tt_045C_1v76 | capacitance | SLEEP | 0.0000 | 1 | 0.0000 | 0.00 | 2.58 | 0.207 |
| tt_045C_1v76 | table row | A | 0.0100 | 14 | 0.1772 | 14.87 | 29.82 | 0.532 |
| tt_045C_1v76 | table row | A | 0.0147 | 14 | 0.1772 | 8.07 | 16.24 | 0.444 |
| tt_045C_1v76 | table row | A | 0.0216 | 14 | 0.1772 | 8.07 | 16.27 | 0.441 |
| tt_045C_1v76 | table row | A | 0.0318 | 14 | 0.1772 | 8.07 | 16.30 | 0.399 |
| tt_045C_1v76 | table row | A | 0.0467 | 14 | 0.1772 | 8.07 | 16.35 | 0.392 |
| tt_045C_1v76 | table row | A | 0.0687 | 14 | 0.1772 | 8.07 | 16.43 | 0.395 |
| tt_045C_1v76 | table row | A | 0.1010 | 14 | 0.1772 | 8.07 | 16.53 | 0.432 |
| tt_045C_1v76 | table row | A | 0.1485 | 14 | 0.1772 | 8.07 | 16.69 | 0.461 |
| tt_045C_1v76 | table row | A | 0.2183 | 14 | 0.1772 | 8.07 | 16.92 | 0.430 |
| tt_045C_1v76 | table row | A | 0.3210 | 14 | 0.1772 | 8.07 | 17.27 | 0.401 |
| tt_045C_1v76 | table row | A | 0.4720 | 14 | 0.1772 | 8.07 | 17.77 | 0.404 |
| tt_045C_1v76 | table row | A | 0.6939 | 14 | 0.1772 | 8.07 | 18.51 | 0.425 |
| tt_045C_1v76 | table row | A | 1.0202 | 14 | 0.1772 | 8.07 | 19.60 | 0.499 |
| tt_045C_1v76 | table row | A | 1.5000 | 14 | 0.1772 | 8.07 | 21.20 | 0.678 |
| tt_045C_1v76 | table row | SLEEP | 0.0100 | 14 | 0.1772 | 14.87 | 29.82 | 0.526 |
| tt_045C_1v76 | table row | SLEEP | 0.0147 | 14 | 0.1772 | 8.07 | 16.25 | 0.409 |
| tt_045C_1v76 | table row | SLEEP | 0.0216 | 14 | 0.1772 | 8.07 | 16.27 | 0.400 |
| tt_045C_1v76 | table row | SLEEP | 0.0318 | 14 | 0.1772 | 8.07 | 16.30 | 0.411 |
| tt_045C_1v76 | table row | SLEEP | 0.0467 | 14 | 0.1772 | 8.07 | 16.35 | 0.407 |
| tt_045C_1v76 | table row | SLEEP | 0.0687 | 14 | 0.1772 | 8.07 | 16.43 | 0.411 |
| tt_045C_1v76 | table row | SLEEP | 0.1010 | 14 | 0.1772 | 8.07 | 16.53 | 0.412 |
| tt_045C_1v76 | table row | SLEEP | 0.1485 | 14 | 0.1772 | 8.07 | 16.69 | 0.421 |
| tt_045C_1v76 | table row | SLEEP | 0.2183 | 14 | 0.1772 | 8.07 | 16.93 | 0.423 |
| tt_045C_1v76 | table row | SLEEP | 0.3210 | 14 | 0.1772 | 8.07 | 17.27 | 0.416 |
| tt_045C_1v76 | table row | SLEEP | 0.4720 | 14 | 0.1772 | 8.07 | 17.77 | 0.438 |
| tt_045C_1v76 | table row | SLEEP | 0.6939 | 14 | 0.1772 | 8.07 | 18.51 | 0.434 |
| tt_045C_1v76 | table row | SLEEP | 1.0202 | 14 | 0.1772 | 8.07 | 19.60 | 0.476 |
| tt_045C_1v76 | table row | SLEEP | 1.5000 | 14 | 0.1772 | 8.07 | 21.20 | 0.755 |

| kind | transients | time (s) | mean (s) |
|---|---|---|---|
| table row | 28 | 12.68 | 0.453 |
| capacitance | 2 | 0.40 | 0.198 |
| all | 30 | 13.07 | |

## clkinvkapwr_2, before

| point | kind | arc or pin | slew (ns) | loads | top load (pF) | hold (ns) | stop (ns) | time (s) |
|---|---|---|---|---|---|---|---|---|
| tt_045C_1v76 | capacitance | A | 0.0000 | 1 | 0.0000 | 0.00 | 2.58 | 0.157 |
| tt_045C_1v76 | table row | A | 0.0100 | 14 | 0.4775 | 13.36 | 26.80 | 0.652 |
| tt_045C_1v76 | table row | A | 0.0147 | 14 | 0.4775 | 13.36 | 26.82 | 0.661 |
| tt_045C_1v76 | table row | A | 0.0216 | 14 | 0.4775 | 13.36 | 26.84 | 0.665 |
| tt_045C_1v76 | table row | A | 0.0318 | 14 | 0.4775 | 13.36 | 26.87 | 0.668 |
| tt_045C_1v76 | table row | A | 0.0467 | 14 | 0.4775 | 13.36 | 26.92 | 0.688 |
| tt_045C_1v76 | table row | A | 0.0687 | 14 | 0.4775 | 13.36 | 27.00 | 0.700 |
| tt_045C_1v76 | table row | A | 0.1010 | 14 | 0.4775 | 13.36 | 27.10 | 0.716 |
| tt_045C_1v76 | table row | A | 0.1485 | 14 | 0.4775 | 13.36 | 27.26 | 0.732 |
| tt_045C_1v76 | table row | A | 0.2183 | 14 | 0.4775 | 13.36 | 27.50 | 0.855 |
| tt_045C_1v76 | table row | A | 0.3210 | 14 | 0.4775 | 13.36 | 27.84 | 0.710 |
| tt_045C_1v76 | table row | A | 0.4720 | 14 | 0.4775 | 13.36 | 28.34 | 0.727 |
| tt_045C_1v76 | table row | A | 0.6939 | 14 | 0.4775 | 13.36 | 29.08 | 0.858 |
| tt_045C_1v76 | table row | A | 1.0202 | 14 | 0.4775 | 13.36 | 30.17 | 1.187 |
| tt_045C_1v76 | table row | A | 1.5000 | 14 | 0.4775 | 13.36 | 31.77 | 1.168 |

| kind | transients | time (s) | mean (s) |
|---|---|---|---|
| table row | 14 | 10.99 | 0.785 |
| capacitance | 1 | 0.16 | 0.157 |
| all | 15 | 11.14 | |

## clkinvkapwr_2, after

| point | kind | arc or pin | slew (ns) | loads | top load (pF) | hold (ns) | stop (ns) | time (s) |
|---|---|---|---|---|---|---|---|---|
| tt_045C_1v76 | capacitance | A | 0.0000 | 1 | 0.0000 | 0.00 | 2.58 | 0.145 |
| tt_045C_1v76 | table row | A | 0.0100 | 14 | 0.4775 | 13.36 | 26.80 | 0.386 |
| tt_045C_1v76 | table row | A | 0.0147 | 14 | 0.4775 | 7.34 | 14.77 | 0.321 |
| tt_045C_1v76 | table row | A | 0.0216 | 14 | 0.4775 | 7.34 | 14.80 | 0.301 |
| tt_045C_1v76 | table row | A | 0.0318 | 14 | 0.4775 | 7.34 | 14.83 | 0.314 |
| tt_045C_1v76 | table row | A | 0.0467 | 14 | 0.4775 | 7.34 | 14.88 | 0.319 |
| tt_045C_1v76 | table row | A | 0.0687 | 14 | 0.4775 | 7.34 | 14.95 | 0.320 |
| tt_045C_1v76 | table row | A | 0.1010 | 14 | 0.4775 | 7.34 | 15.06 | 0.330 |
| tt_045C_1v76 | table row | A | 0.1485 | 14 | 0.4775 | 7.34 | 15.22 | 0.330 |
| tt_045C_1v76 | table row | A | 0.2183 | 14 | 0.4775 | 7.34 | 15.45 | 0.333 |
| tt_045C_1v76 | table row | A | 0.3210 | 14 | 0.4775 | 7.34 | 15.79 | 0.337 |
| tt_045C_1v76 | table row | A | 0.4720 | 14 | 0.4775 | 7.34 | 16.30 | 0.346 |
| tt_045C_1v76 | table row | A | 0.6939 | 14 | 0.4775 | 7.34 | 17.04 | 0.361 |
| tt_045C_1v76 | table row | A | 1.0202 | 14 | 0.4775 | 7.34 | 18.12 | 0.366 |
| tt_045C_1v76 | table row | A | 1.5000 | 14 | 0.4775 | 7.34 | 19.72 | 0.538 |

| kind | transients | time (s) | mean (s) |
|---|---|---|---|
| table row | 14 | 4.90 | 0.350 |
| capacitance | 1 | 0.15 | 0.145 |
| all | 15 | 5.05 | |
