# Library report

Written by `amtis report` from the validation files of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, sky130_fd_sc_hd__lpflow_inputiso1p_1 (sky130_fd_sc_hd__lpflow_clkinvkapwr_2 ff training run cab4a19bb68cc5a5, sky130_fd_sc_hd__lpflow_clkinvkapwr_2 ss training run cab4a19bb68cc5a5, sky130_fd_sc_hd__lpflow_clkinvkapwr_2 tt training run cab4a19bb68cc5a5, sky130_fd_sc_hd__lpflow_inputiso1p_1 ff training run 172d0af931a2cc9b, sky130_fd_sc_hd__lpflow_inputiso1p_1 ss training run 172d0af931a2cc9b, sky130_fd_sc_hd__lpflow_inputiso1p_1 tt training run 172d0af931a2cc9b) and from the arcs, reference and qcrit_error items of build/signoff/sample/report.json. A predicted entry is held to its share of the bound (3% or 1 ps) at every validation point, and the median signed error (predicted minus simulated, over the simulated magnitude) of a process to 1%. Signoff's arcs items are judged by signoff against 5% or 2 ps. The histograms have bins of 0.5% from -3% to 3%, and a value on a bin edge is counted in the bin above it.

## Validation points

| class | tables | process | predicted | direct | worst of the share | entry | point | median signed error |
|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | ff | 416 | 0 | 0.49 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_rise A to X at 1.5000 ns, 8.14 fF | ff_150C_1v84 | 0.016% |
| positive-unate combinational | delays | ss | 264 | 0 | 0.63 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_fall A to X at 1.5000 ns, 0.81 fF | ss_150C_1v64 | -0.203% |
| positive-unate combinational | delays | tt | 350 | 10 | 0.51 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_rise A to X at 1.1166 ns, 1.92 fF | tt_066C_1v88 | -0.101% |
| positive-unate combinational | transitions | ff | 412 | 4 | 0.54 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition A to X at 1.5000 ns, 0.83 fF | ff_n40C_1v75 | 0.012% |
| positive-unate combinational | transitions | ss | 246 | 18 | 0.91 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition A to X at 1.1166 ns, 4.04 fF | ss_n40C_1v55 | -0.066% |
| positive-unate combinational | transitions | tt | 311 | 49 | 0.68 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition A to X at 0.5458 ns, 2.30 fF | tt_n40C_1v44 | -0.110% |
| negative-unate combinational | delays | ff | 429 | 51 | 0.56 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 cell_rise A to Y at 1.1166 ns, 3.60 fF | ff_108C_1v83 | 0.013% |
| negative-unate combinational | delays | ss | 378 | 12 | 0.68 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 cell_rise A to Y at 0.7332 ns, 0.50 fF | ss_108C_1v63 | -0.019% |
| negative-unate combinational | delays | tt | 489 | 87 | 0.83 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 cell_rise A to Y at 1.3083 ns, 9.46 fF | tt_150C_1v69 | -0.009% |
| negative-unate combinational | transitions | ff | 439 | 41 | 0.78 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 rise_transition A to Y at 0.2668 ns, 0.50 fF | ff_n40C_1v75 | 0.013% |
| negative-unate combinational | transitions | ss | 329 | 61 | 0.71 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 rise_transition A to Y at 0.0637 ns, 1.28 fF | ss_108C_1v63 | 0.012% |
| negative-unate combinational | transitions | tt | 494 | 82 | 0.83 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 rise_transition A to Y at 0.4521 ns, 1.33 fF | tt_023C_1v67 | -0.030% |
| isolation enable | delays | ff | 416 | 0 | 0.56 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_rise SLEEP to X at 1.5000 ns, 8.14 fF | ff_n19C_1v89 | 0.017% |
| isolation enable | delays | ss | 264 | 0 | 0.59 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_rise SLEEP to X at 1.5000 ns, 62.46 fF | ss_150C_1v64 | -0.217% |
| isolation enable | delays | tt | 354 | 6 | 0.51 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_fall SLEEP to X at 0.5458 ns, 0.50 fF | tt_150C_1v69 | -0.138% |
| isolation enable | transitions | ff | 416 | 0 | 0.61 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition SLEEP to X at 1.5000 ns, 0.50 fF | ff_n40C_1v75 | 0.010% |
| isolation enable | transitions | ss | 259 | 5 | 0.66 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition SLEEP to X at 1.1166 ns, 0.50 fF | ss_087C_1v46 | -0.060% |
| isolation enable | transitions | tt | 323 | 37 | 0.73 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition SLEEP to X at 0.5458 ns, 1.16 fF | tt_n40C_1v44 | -0.112% |

| class | tables | process | < -3.0 | -3.0 to -2.5 | -2.5 to -2.0 | -2.0 to -1.5 | -1.5 to -1.0 | -1.0 to -0.5 | -0.5 to 0.0 | 0.0 to 0.5 | 0.5 to 1.0 | 1.0 to 1.5 | 1.5 to 2.0 | 2.0 to 2.5 | 2.5 to 3.0 | >= 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | ff | 5 | 0 | 0 | 3 | 5 | 36 | 1443 | 1811 | 14 | 4 | 3 | 2 | 0 | 2 |
| positive-unate combinational | delays | ss | 0 | 0 | 0 | 7 | 107 | 639 | 406 | 662 | 243 | 35 | 13 | 0 | 0 | 0 |
| positive-unate combinational | delays | tt | 0 | 0 | 0 | 1 | 3 | 146 | 1464 | 966 | 214 | 6 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | ff | 0 | 0 | 0 | 2 | 21 | 140 | 1395 | 1604 | 119 | 14 | 1 | 0 | 0 | 0 |
| positive-unate combinational | transitions | ss | 0 | 0 | 0 | 4 | 30 | 487 | 549 | 675 | 197 | 16 | 4 | 4 | 2 | 0 |
| positive-unate combinational | transitions | tt | 0 | 0 | 2 | 13 | 50 | 240 | 1176 | 841 | 136 | 21 | 9 | 0 | 0 | 0 |
| negative-unate combinational | delays | ff | 0 | 0 | 0 | 6 | 32 | 215 | 1255 | 1662 | 190 | 55 | 11 | 4 | 1 | 1 |
| negative-unate combinational | delays | ss | 0 | 0 | 0 | 6 | 181 | 410 | 1102 | 983 | 290 | 33 | 17 | 2 | 0 | 0 |
| negative-unate combinational | delays | tt | 0 | 0 | 3 | 10 | 23 | 236 | 1751 | 1537 | 317 | 32 | 3 | 0 | 0 | 0 |
| negative-unate combinational | transitions | ff | 0 | 0 | 6 | 19 | 76 | 183 | 1315 | 1516 | 258 | 96 | 42 | 1 | 0 | 0 |
| negative-unate combinational | transitions | ss | 3 | 4 | 5 | 21 | 54 | 330 | 851 | 1024 | 252 | 44 | 27 | 12 | 3 | 2 |
| negative-unate combinational | transitions | tt | 3 | 4 | 23 | 62 | 211 | 399 | 1485 | 1401 | 219 | 97 | 36 | 8 | 2 | 2 |
| isolation enable | delays | ff | 3 | 0 | 2 | 2 | 4 | 112 | 1371 | 1668 | 158 | 5 | 1 | 0 | 0 | 2 |
| isolation enable | delays | ss | 0 | 0 | 0 | 1 | 104 | 586 | 470 | 713 | 187 | 38 | 13 | 0 | 0 | 0 |
| isolation enable | delays | tt | 0 | 0 | 0 | 0 | 27 | 248 | 1412 | 823 | 289 | 32 | 1 | 0 | 0 | 0 |
| isolation enable | transitions | ff | 0 | 0 | 0 | 4 | 42 | 129 | 1423 | 1575 | 140 | 15 | 0 | 0 | 0 | 0 |
| isolation enable | transitions | ss | 0 | 0 | 1 | 3 | 25 | 505 | 599 | 685 | 223 | 23 | 7 | 1 | 0 | 0 |
| isolation enable | transitions | tt | 0 | 0 | 1 | 9 | 62 | 247 | 1218 | 875 | 143 | 22 | 7 | 0 | 0 | 0 |

![ff positive-unate combinational delays](figures/validation_ff_positive_unate_combinational_delays.svg)
![ss positive-unate combinational delays](figures/validation_ss_positive_unate_combinational_delays.svg)
![tt positive-unate combinational delays](figures/validation_tt_positive_unate_combinational_delays.svg)
![ff positive-unate combinational transitions](figures/validation_ff_positive_unate_combinational_transitions.svg)
![ss positive-unate combinational transitions](figures/validation_ss_positive_unate_combinational_transitions.svg)
![tt positive-unate combinational transitions](figures/validation_tt_positive_unate_combinational_transitions.svg)
![ff negative-unate combinational delays](figures/validation_ff_negative_unate_combinational_delays.svg)
![ss negative-unate combinational delays](figures/validation_ss_negative_unate_combinational_delays.svg)
![tt negative-unate combinational delays](figures/validation_tt_negative_unate_combinational_delays.svg)
![ff negative-unate combinational transitions](figures/validation_ff_negative_unate_combinational_transitions.svg)
![ss negative-unate combinational transitions](figures/validation_ss_negative_unate_combinational_transitions.svg)
![tt negative-unate combinational transitions](figures/validation_tt_negative_unate_combinational_transitions.svg)
![ff isolation enable delays](figures/validation_ff_isolation_enable_delays.svg)
![ss isolation enable delays](figures/validation_ss_isolation_enable_delays.svg)
![tt isolation enable delays](figures/validation_tt_isolation_enable_delays.svg)
![ff isolation enable transitions](figures/validation_ff_isolation_enable_transitions.svg)
![ss isolation enable transitions](figures/validation_ss_isolation_enable_transitions.svg)
![tt isolation enable transitions](figures/validation_tt_isolation_enable_transitions.svg)

## Regression points, reported apart

| class | tables | process | predicted | direct | worst of the share | entry | point | median signed error |
|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | ff | 0 | 0 | none predicted | | | |
| positive-unate combinational | delays | ss | 0 | 0 | none predicted | | | |
| positive-unate combinational | delays | tt | 350 | 10 | 0.26 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_fall A to X at 1.5000 ns, 0.50 fF | tt_n40C_1v58 | 0.312% |
| positive-unate combinational | transitions | ff | 0 | 0 | none predicted | | | |
| positive-unate combinational | transitions | ss | 0 | 0 | none predicted | | | |
| positive-unate combinational | transitions | tt | 311 | 49 | 0.77 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition A to X at 0.5458 ns, 2.30 fF | tt_n40C_1v58 | 0.503% |
| negative-unate combinational | delays | ff | 0 | 0 | none predicted | | | |
| negative-unate combinational | delays | ss | 0 | 0 | none predicted | | | |
| negative-unate combinational | delays | tt | 489 | 87 | 0.37 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 cell_rise A to Y at 0.0419 ns, 0.92 fF | tt_n40C_1v58 | 0.048% |
| negative-unate combinational | transitions | ff | 0 | 0 | none predicted | | | |
| negative-unate combinational | transitions | ss | 0 | 0 | none predicted | | | |
| negative-unate combinational | transitions | tt | 494 | 82 | 0.72 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 rise_transition A to Y at 0.7332 ns, 2.44 fF | tt_n40C_1v58 | 0.486% |
| isolation enable | delays | ff | 0 | 0 | none predicted | | | |
| isolation enable | delays | ss | 0 | 0 | none predicted | | | |
| isolation enable | delays | tt | 354 | 6 | 0.24 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_fall SLEEP to X at 0.3584 ns, 0.50 fF | tt_n40C_1v58 | 0.337% |
| isolation enable | transitions | ff | 0 | 0 | none predicted | | | |
| isolation enable | transitions | ss | 0 | 0 | none predicted | | | |
| isolation enable | transitions | tt | 323 | 37 | 0.91 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition SLEEP to X at 0.5458 ns, 0.83 fF | tt_n40C_1v58 | 0.505% |

| class | tables | process | < -3.0 | -3.0 to -2.5 | -2.5 to -2.0 | -2.0 to -1.5 | -1.5 to -1.0 | -1.0 to -0.5 | -0.5 to 0.0 | 0.0 to 0.5 | 0.5 to 1.0 | 1.0 to 1.5 | 1.5 to 2.0 | 2.0 to 2.5 | 2.5 to 3.0 | >= 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| positive-unate combinational | delays | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| positive-unate combinational | delays | tt | 0 | 0 | 0 | 0 | 0 | 10 | 65 | 216 | 59 | 0 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | tt | 0 | 0 | 0 | 0 | 0 | 2 | 12 | 137 | 132 | 12 | 14 | 2 | 0 | 0 |
| negative-unate combinational | delays | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| negative-unate combinational | delays | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| negative-unate combinational | delays | tt | 0 | 0 | 0 | 0 | 0 | 9 | 141 | 241 | 97 | 1 | 0 | 0 | 0 | 0 |
| negative-unate combinational | transitions | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| negative-unate combinational | transitions | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| negative-unate combinational | transitions | tt | 0 | 0 | 0 | 0 | 0 | 2 | 17 | 231 | 148 | 50 | 36 | 7 | 1 | 2 |
| isolation enable | delays | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| isolation enable | delays | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| isolation enable | delays | tt | 0 | 0 | 0 | 0 | 0 | 2 | 29 | 254 | 69 | 0 | 0 | 0 | 0 | 0 |
| isolation enable | transitions | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| isolation enable | transitions | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| isolation enable | transitions | tt | 0 | 0 | 0 | 0 | 0 | 0 | 13 | 143 | 139 | 16 | 9 | 2 | 1 | 0 |

![ff positive-unate combinational delays](figures/regression_ff_positive_unate_combinational_delays.svg)
![ss positive-unate combinational delays](figures/regression_ss_positive_unate_combinational_delays.svg)
![tt positive-unate combinational delays](figures/regression_tt_positive_unate_combinational_delays.svg)
![ff positive-unate combinational transitions](figures/regression_ff_positive_unate_combinational_transitions.svg)
![ss positive-unate combinational transitions](figures/regression_ss_positive_unate_combinational_transitions.svg)
![tt positive-unate combinational transitions](figures/regression_tt_positive_unate_combinational_transitions.svg)
![ff negative-unate combinational delays](figures/regression_ff_negative_unate_combinational_delays.svg)
![ss negative-unate combinational delays](figures/regression_ss_negative_unate_combinational_delays.svg)
![tt negative-unate combinational delays](figures/regression_tt_negative_unate_combinational_delays.svg)
![ff negative-unate combinational transitions](figures/regression_ff_negative_unate_combinational_transitions.svg)
![ss negative-unate combinational transitions](figures/regression_ss_negative_unate_combinational_transitions.svg)
![tt negative-unate combinational transitions](figures/regression_tt_negative_unate_combinational_transitions.svg)
![ff isolation enable delays](figures/regression_ff_isolation_enable_delays.svg)
![ss isolation enable delays](figures/regression_ss_isolation_enable_delays.svg)
![tt isolation enable delays](figures/regression_tt_isolation_enable_delays.svg)
![ff isolation enable transitions](figures/regression_ff_isolation_enable_transitions.svg)
![ss isolation enable transitions](figures/regression_ss_isolation_enable_transitions.svg)
![tt isolation enable transitions](figures/regression_tt_isolation_enable_transitions.svg)

## Qcrit

Qcrit of each cell's struck output, as its surfaces predict it, against the search at every validation and regression point; a comparison is one cell at one point. A predicted value is held to 0.4 fC, and a value marked direct has no surface, so it is recorded and not judged. The histograms count the signed error, predicted minus simulated, in bins of 0.02 fC from -0.1 fC to 0.1 fC, and a value on a bin edge is counted in the bin above it.

| process | pulse | load (fF) | predicted | direct | worst error (fC) | cell | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|---|---|
| ff | I1 | 2 | 16 | 0 | 0.0822 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_066C_1v94 | 56.0446 | 55.9624 |
| ff | I1 | 5 | 16 | 0 | 0.0678 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_066C_1v94 | 62.7211 | 62.6533 |
| ff | I1 | 10 | 16 | 0 | 0.0773 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_023C_1v77 | 60.6793 | 60.6020 |
| ff | I1 | 20 | 16 | 0 | 0.0817 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_023C_1v77 | 75.4772 | 75.3955 |
| ff | I1 | 50 | 16 | 0 | 0.0834 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_150C_1v84 | 119.4996 | 119.5830 |
| ff | I2 | 2 | 16 | 0 | 0.0799 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_n19C_1v89 | 50.6416 | 50.7215 |
| ff | I2 | 5 | 16 | 0 | 0.0710 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_108C_1v83 | 53.9293 | 54.0003 |
| ff | I2 | 10 | 16 | 0 | 0.0755 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_023C_1v77 | 56.6368 | 56.5613 |
| ff | I2 | 20 | 16 | 0 | 0.0779 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_108C_1v83 | 74.1765 | 74.2544 |
| ff | I2 | 50 | 16 | 0 | 0.0749 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_150C_1v84 | 109.2682 | 109.3431 |
| ss | I1 | 2 | 16 | 0 | 0.0965 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_087C_1v46 | 23.9110 | 23.8145 |
| ss | I1 | 5 | 16 | 0 | 0.0823 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_087C_1v46 | 28.1640 | 28.0817 |
| ss | I1 | 10 | 16 | 0 | 0.0696 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_087C_1v46 | 34.2832 | 34.2136 |
| ss | I1 | 20 | 16 | 0 | 0.0624 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_087C_1v46 | 45.0330 | 44.9706 |
| ss | I1 | 50 | 16 | 0 | 0.0602 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_108C_1v63 | 91.7141 | 91.6539 |
| ss | I2 | 2 | 16 | 0 | 0.0881 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_087C_1v46 | 22.7932 | 22.7051 |
| ss | I2 | 5 | 16 | 0 | 0.1091 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_087C_1v46 | 26.2528 | 26.1437 |
| ss | I2 | 10 | 16 | 0 | 0.0674 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_087C_1v46 | 31.4741 | 31.4067 |
| ss | I2 | 20 | 16 | 0 | 0.0669 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_108C_1v63 | 53.7379 | 53.6710 |
| ss | I2 | 50 | 16 | 0 | 0.0588 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_150C_1v64 | 86.6571 | 86.7159 |
| tt | I1 | 2 | 18 | 0 | 0.0935 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 33.1690 | 33.0755 |
| tt | I1 | 5 | 18 | 0 | 0.1519 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 38.0979 | 37.9460 |
| tt | I1 | 10 | 18 | 0 | 0.0977 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 45.0379 | 44.9403 |
| tt | I1 | 20 | 18 | 0 | 0.0866 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 57.1927 | 57.1061 |
| tt | I1 | 50 | 18 | 0 | 0.0808 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 88.5421 | 88.4613 |
| tt | I2 | 2 | 18 | 0 | 0.1539 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 32.3088 | 32.1549 |
| tt | I2 | 5 | 18 | 0 | 0.1504 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 35.9677 | 35.8174 |
| tt | I2 | 10 | 18 | 0 | 0.0792 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 41.6460 | 41.5667 |
| tt | I2 | 20 | 18 | 0 | 0.0686 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 52.2575 | 52.1889 |
| tt | I2 | 50 | 18 | 0 | 0.0577 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 81.0446 | 80.9869 |

| process | pulse | load (fF) | < -0.10 | -0.10 to -0.08 | -0.08 to -0.06 | -0.06 to -0.04 | -0.04 to -0.02 | -0.02 to 0.00 | 0.00 to 0.02 | 0.02 to 0.04 | 0.04 to 0.06 | 0.06 to 0.08 | 0.08 to 0.10 | >= 0.10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff | I1 | 2 | 0 | 0 | 1 | 1 | 3 | 3 | 4 | 2 | 1 | 0 | 1 | 0 |
| ff | I1 | 5 | 0 | 0 | 2 | 1 | 3 | 3 | 3 | 2 | 0 | 2 | 0 | 0 |
| ff | I1 | 10 | 0 | 0 | 2 | 0 | 5 | 4 | 2 | 1 | 1 | 1 | 0 | 0 |
| ff | I1 | 20 | 0 | 0 | 2 | 0 | 5 | 2 | 2 | 2 | 1 | 1 | 1 | 0 |
| ff | I1 | 50 | 0 | 1 | 1 | 0 | 1 | 3 | 5 | 2 | 3 | 0 | 0 | 0 |
| ff | I2 | 2 | 0 | 0 | 3 | 2 | 1 | 3 | 3 | 3 | 0 | 1 | 0 | 0 |
| ff | I2 | 5 | 0 | 0 | 1 | 1 | 4 | 4 | 2 | 2 | 0 | 2 | 0 | 0 |
| ff | I2 | 10 | 0 | 0 | 2 | 0 | 4 | 5 | 2 | 1 | 1 | 1 | 0 | 0 |
| ff | I2 | 20 | 0 | 0 | 1 | 1 | 4 | 4 | 1 | 3 | 1 | 1 | 0 | 0 |
| ff | I2 | 50 | 0 | 0 | 1 | 1 | 2 | 4 | 3 | 4 | 1 | 0 | 0 | 0 |
| ss | I1 | 2 | 0 | 0 | 0 | 1 | 5 | 4 | 2 | 1 | 2 | 0 | 1 | 0 |
| ss | I1 | 5 | 0 | 0 | 0 | 0 | 5 | 4 | 3 | 1 | 2 | 0 | 1 | 0 |
| ss | I1 | 10 | 0 | 0 | 0 | 1 | 3 | 5 | 4 | 1 | 0 | 2 | 0 | 0 |
| ss | I1 | 20 | 0 | 0 | 0 | 0 | 3 | 5 | 5 | 1 | 1 | 1 | 0 | 0 |
| ss | I1 | 50 | 0 | 0 | 0 | 1 | 1 | 5 | 7 | 0 | 1 | 1 | 0 | 0 |
| ss | I2 | 2 | 0 | 0 | 0 | 0 | 6 | 6 | 0 | 0 | 3 | 0 | 1 | 0 |
| ss | I2 | 5 | 1 | 0 | 2 | 1 | 4 | 5 | 1 | 1 | 0 | 0 | 0 | 1 |
| ss | I2 | 10 | 0 | 0 | 0 | 0 | 2 | 7 | 3 | 2 | 1 | 1 | 0 | 0 |
| ss | I2 | 20 | 0 | 0 | 0 | 1 | 2 | 5 | 5 | 2 | 0 | 1 | 0 | 0 |
| ss | I2 | 50 | 0 | 0 | 0 | 2 | 1 | 4 | 6 | 2 | 1 | 0 | 0 | 0 |
| tt | I1 | 2 | 0 | 0 | 1 | 2 | 2 | 4 | 5 | 2 | 0 | 1 | 1 | 0 |
| tt | I1 | 5 | 1 | 2 | 0 | 0 | 2 | 3 | 4 | 3 | 1 | 0 | 1 | 1 |
| tt | I1 | 10 | 0 | 1 | 0 | 1 | 2 | 5 | 5 | 2 | 1 | 0 | 1 | 0 |
| tt | I1 | 20 | 0 | 0 | 1 | 0 | 2 | 8 | 5 | 0 | 1 | 0 | 1 | 0 |
| tt | I1 | 50 | 0 | 0 | 0 | 2 | 0 | 7 | 5 | 2 | 1 | 0 | 1 | 0 |
| tt | I2 | 2 | 1 | 1 | 1 | 1 | 3 | 1 | 4 | 3 | 1 | 0 | 1 | 1 |
| tt | I2 | 5 | 3 | 0 | 0 | 0 | 1 | 4 | 5 | 2 | 1 | 0 | 1 | 1 |
| tt | I2 | 10 | 0 | 0 | 1 | 0 | 4 | 6 | 5 | 0 | 1 | 1 | 0 | 0 |
| tt | I2 | 20 | 0 | 0 | 0 | 1 | 2 | 7 | 6 | 0 | 1 | 1 | 0 | 0 |
| tt | I2 | 50 | 0 | 0 | 0 | 1 | 1 | 8 | 4 | 3 | 1 | 0 | 0 | 0 |

![Qcrit ff](figures/qcrit_ff.svg)
![Qcrit ss](figures/qcrit_ss.svg)
![Qcrit tt](figures/qcrit_tt.svg)

## Signoff's arcs items

| corner | class | tables | items | worst of 5% or 2 ps | item | table | ngspice | median signed error |
|---|---|---|---|---|---|---|---|---|
| ff_150C_1v95 (extrapolated) | positive-unate combinational | delays | 4 | 0.06 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_150C_1v95/delay/A-X/rise/between | 242.1 ps | 242.8 ps | -0.177% |
| ff_150C_1v95 (extrapolated) | positive-unate combinational | transitions | 4 | 0.11 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_150C_1v95/slew/A-X/rise | 64.9 ps | 65.2 ps | -0.354% |
| ff_150C_1v95 (extrapolated) | negative-unate combinational | delays | 4 | 0.08 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_150C_1v95/delay/A-Y/fall/between | 20.7 ps | 20.9 ps | -0.280% |
| ff_150C_1v95 (extrapolated) | negative-unate combinational | transitions | 4 | 0.06 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_150C_1v95/slew/A-Y/fall | 150.3 ps | 150.7 ps | -0.261% |
| ff_150C_1v95 (extrapolated) | isolation enable | delays | 4 | 0.07 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_150C_1v95/delay/SLEEP-X/rise/between | 61.3 ps | 61.5 ps | -0.054% |
| ff_150C_1v95 (extrapolated) | isolation enable | transitions | 4 | 0.16 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_150C_1v95/slew/SLEEP-X/fall/between | 93.2 ps | 93.9 ps | -0.371% |
| ff_n40C_1v95 | positive-unate combinational | delays | 4 | 0.21 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v95/delay/A-X/rise/between | 55.3 ps | 55.9 ps | -0.102% |
| ff_n40C_1v95 | positive-unate combinational | transitions | 4 | 0.16 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v95/slew/A-X/fall/between | 33.4 ps | 33.8 ps | -0.431% |
| ff_n40C_1v95 | negative-unate combinational | delays | 4 | 0.13 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_n40C_1v95/delay/A-Y/fall/between | 21.0 ps | 21.3 ps | -0.143% |
| ff_n40C_1v95 | negative-unate combinational | transitions | 4 | 0.17 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_n40C_1v95/slew/A-Y/fall/between | 22.4 ps | 22.7 ps | -0.298% |
| ff_n40C_1v95 | isolation enable | delays | 4 | 0.11 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v95/delay/SLEEP-X/fall | 328.0 ps | 326.1 ps | -0.129% |
| ff_n40C_1v95 | isolation enable | transitions | 4 | 0.13 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v95/slew/SLEEP-X/fall/between | 40.8 ps | 41.0 ps | -0.326% |
| ss_100C_1v60 | positive-unate combinational | delays | 4 | 0.20 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60/delay/A-X/rise/between | 184.5 ps | 186.3 ps | -0.430% |
| ss_100C_1v60 | positive-unate combinational | transitions | 4 | 0.06 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60/slew/A-X/fall | 428.7 ps | 430.1 ps | -0.184% |
| ss_100C_1v60 | negative-unate combinational | delays | 4 | 0.06 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_100C_1v60/delay/A-Y/fall | 80.0 ps | 79.7 ps | 0.150% |
| ss_100C_1v60 | negative-unate combinational | transitions | 4 | 0.44 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_100C_1v60/slew/A-Y/rise | 19.0 ps | 19.9 ps | -0.266% |
| ss_100C_1v60 | isolation enable | delays | 4 | 0.18 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60/delay/SLEEP-X/fall/between | 276.5 ps | 279.0 ps | -0.654% |
| ss_100C_1v60 | isolation enable | transitions | 4 | 0.12 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60/slew/SLEEP-X/fall/between | 54.2 ps | 54.6 ps | -0.430% |
| ss_150C_1v60 (extrapolated) | positive-unate combinational | delays | 4 | 0.27 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_150C_1v60/delay/A-X/fall/between | 715.5 ps | 705.9 ps | 0.623% |
| ss_150C_1v60 (extrapolated) | positive-unate combinational | transitions | 4 | 0.14 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_150C_1v60/slew/A-X/fall/between | 79.3 ps | 79.8 ps | 0.034% |
| ss_150C_1v60 (extrapolated) | negative-unate combinational | delays | 4 | 0.29 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_150C_1v60/delay/A-Y/rise/between | 93.8 ps | 95.2 ps | -0.030% |
| ss_150C_1v60 (extrapolated) | negative-unate combinational | transitions | 4 | 0.14 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_150C_1v60/slew/A-Y/rise/between | 107.3 ps | 108.0 ps | 0.315% |
| ss_150C_1v60 (extrapolated) | isolation enable | delays | 4 | 0.23 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_150C_1v60/delay/SLEEP-X/rise | 333.4 ps | 329.7 ps | 0.416% |
| ss_150C_1v60 (extrapolated) | isolation enable | transitions | 4 | 0.08 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_150C_1v60/slew/SLEEP-X/rise | 135.9 ps | 135.4 ps | 0.152% |
| ss_n40C_1v44 | positive-unate combinational | delays | 4 | 0.25 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v44/delay/A-X/fall/between | 503.9 ps | 497.7 ps | 0.987% |
| ss_n40C_1v44 | positive-unate combinational | transitions | 4 | 0.24 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v44/slew/A-X/rise/between | 64.6 ps | 63.9 ps | 0.892% |
| ss_n40C_1v44 | negative-unate combinational | delays | 4 | 0.26 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_n40C_1v44/delay/A-Y/rise/between | 123.2 ps | 121.6 ps | 0.316% |
| ss_n40C_1v44 | negative-unate combinational | transitions | 4 | 0.23 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_n40C_1v44/slew/A-Y/rise/between | 85.6 ps | 84.6 ps | -0.326% |
| ss_n40C_1v44 | isolation enable | delays | 4 | 0.25 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v44/delay/SLEEP-X/rise | 376.8 ps | 372.1 ps | 0.905% |
| ss_n40C_1v44 | isolation enable | transitions | 4 | 0.23 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v44/slew/SLEEP-X/rise | 296.8 ps | 293.4 ps | 0.559% |
| tt_025C_1v80 | positive-unate combinational | delays | 4 | 0.10 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/delay/A-X/rise | 118.2 ps | 117.6 ps | -0.063% |
| tt_025C_1v80 | positive-unate combinational | transitions | 4 | 0.30 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/slew/A-X/rise/between | 39.7 ps | 40.4 ps | -1.042% |
| tt_025C_1v80 | negative-unate combinational | delays | 4 | 0.08 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_025C_1v80/delay/A-Y/rise | 28.2 ps | 28.4 ps | -0.102% |
| tt_025C_1v80 | negative-unate combinational | transitions | 4 | 0.23 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_025C_1v80/slew/A-Y/rise/between | 124.0 ps | 125.4 ps | -0.544% |
| tt_025C_1v80 | isolation enable | delays | 4 | 0.15 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/delay/SLEEP-X/fall/between | 170.5 ps | 171.8 ps | -0.621% |
| tt_025C_1v80 | isolation enable | transitions | 4 | 0.16 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/slew/SLEEP-X/fall | 28.7 ps | 29.0 ps | -0.822% |
| tt_060C_1v50 | positive-unate combinational | delays | 4 | 0.09 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_060C_1v50/delay/A-X/rise | 119.8 ps | 120.3 ps | -0.296% |
| tt_060C_1v50 | positive-unate combinational | transitions | 4 | 0.26 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_060C_1v50/slew/A-X/rise/between | 43.2 ps | 43.8 ps | -0.681% |
| tt_060C_1v50 | negative-unate combinational | delays | 4 | 0.10 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_060C_1v50/delay/A-Y/rise | 42.8 ps | 43.0 ps | -0.459% |
| tt_060C_1v50 | negative-unate combinational | transitions | 4 | 0.25 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_060C_1v50/slew/A-Y/fall/between | 82.7 ps | 83.8 ps | -0.551% |
| tt_060C_1v50 | isolation enable | delays | 4 | 0.26 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_060C_1v50/delay/SLEEP-X/fall | 578.5 ps | 586.1 ps | -0.624% |
| tt_060C_1v50 | isolation enable | transitions | 4 | 0.14 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_060C_1v50/slew/SLEEP-X/rise | 214.6 ps | 216.2 ps | -0.212% |
| tt_100C_1v80 | positive-unate combinational | delays | 4 | 0.16 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_100C_1v80/delay/A-X/fall | 380.6 ps | 377.5 ps | 0.362% |
| tt_100C_1v80 | positive-unate combinational | transitions | 4 | 0.23 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_100C_1v80/slew/A-X/rise | 34.6 ps | 35.1 ps | -0.238% |
| tt_100C_1v80 | negative-unate combinational | delays | 4 | 0.08 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_100C_1v80/delay/A-Y/rise | 113.9 ps | 113.4 ps | 0.119% |
| tt_100C_1v80 | negative-unate combinational | transitions | 4 | 0.13 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_100C_1v80/slew/A-Y/rise/between | 150.2 ps | 149.2 ps | 0.379% |
| tt_100C_1v80 | isolation enable | delays | 4 | 0.11 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_100C_1v80/delay/SLEEP-X/fall/between | 182.8 ps | 183.8 ps | -0.053% |
| tt_100C_1v80 | isolation enable | transitions | 4 | 0.16 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_100C_1v80/slew/SLEEP-X/rise/between | 39.6 ps | 39.9 ps | -0.190% |
| tt_150C_1v40 (extrapolated) | positive-unate combinational | delays | 4 | 0.04 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v40/delay/A-X/rise/between | 257.2 ps | 257.7 ps | -0.125% |
| tt_150C_1v40 (extrapolated) | positive-unate combinational | transitions | 4 | 0.13 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v40/slew/A-X/fall/between | 127.6 ps | 128.5 ps | -0.427% |
| tt_150C_1v40 (extrapolated) | negative-unate combinational | delays | 4 | 0.17 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v40/delay/A-Y/rise/between | 120.9 ps | 120.0 ps | 0.001% |
| tt_150C_1v40 (extrapolated) | negative-unate combinational | transitions | 4 | 0.28 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v40/slew/A-Y/rise/between | 104.5 ps | 106.0 ps | -0.372% |
| tt_150C_1v40 (extrapolated) | isolation enable | delays | 4 | 0.10 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v40/delay/SLEEP-X/fall/between | 603.8 ps | 606.8 ps | -0.296% |
| tt_150C_1v40 (extrapolated) | isolation enable | transitions | 4 | 0.12 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v40/slew/SLEEP-X/rise | 1089.7 ps | 1096.4 ps | -0.229% |
| tt_150C_1v80 (extrapolated) | positive-unate combinational | delays | 4 | 0.14 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v80/delay/A-X/rise/between | 83.3 ps | 83.9 ps | 0.155% |
| tt_150C_1v80 (extrapolated) | positive-unate combinational | transitions | 4 | 0.06 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v80/slew/A-X/rise/between | 45.5 ps | 45.3 ps | 0.119% |
| tt_150C_1v80 (extrapolated) | negative-unate combinational | delays | 4 | 0.23 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v80/delay/A-Y/fall/between | 65.8 ps | 66.6 ps | -0.136% |
| tt_150C_1v80 (extrapolated) | negative-unate combinational | transitions | 4 | 0.11 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v80/slew/A-Y/rise/between | 808.2 ps | 803.7 ps | 0.098% |
| tt_150C_1v80 (extrapolated) | isolation enable | delays | 4 | 0.16 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v80/delay/SLEEP-X/fall | 315.3 ps | 312.8 ps | -0.656% |
| tt_150C_1v80 (extrapolated) | isolation enable | transitions | 4 | 0.12 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v80/slew/SLEEP-X/rise/between | 31.4 ps | 31.6 ps | -0.081% |
| tt_n40C_1v60 | positive-unate combinational | delays | 4 | 0.15 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_1v60/delay/A-X/rise/between | 118.9 ps | 119.8 ps | 0.012% |
| tt_n40C_1v60 | positive-unate combinational | transitions | 4 | 0.23 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_1v60/slew/A-X/fall | 53.9 ps | 53.3 ps | 0.258% |
| tt_n40C_1v60 | negative-unate combinational | delays | 4 | 0.09 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_n40C_1v60/delay/A-Y/rise/between | 151.8 ps | 151.1 ps | -0.029% |
| tt_n40C_1v60 | negative-unate combinational | transitions | 4 | 0.12 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_n40C_1v60/slew/A-Y/fall | 59.8 ps | 59.4 ps | -0.084% |
| tt_n40C_1v60 | isolation enable | delays | 4 | 0.19 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_1v60/delay/SLEEP-X/rise/between | 105.3 ps | 106.3 ps | -0.409% |
| tt_n40C_1v60 | isolation enable | transitions | 4 | 0.10 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_1v60/slew/SLEEP-X/fall/between | 266.4 ps | 265.1 ps | 0.315% |

Over every corner:

| class | tables | < -3.0 | -3.0 to -2.5 | -2.5 to -2.0 | -2.0 to -1.5 | -1.5 to -1.0 | -1.0 to -0.5 | -0.5 to 0.0 | 0.0 to 0.5 | 0.5 to 1.0 | 1.0 to 1.5 | 1.5 to 2.0 | 2.0 to 2.5 | 2.5 to 3.0 | >= 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | 0 | 0 | 0 | 0 | 1 | 3 | 20 | 12 | 5 | 3 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | 0 | 0 | 0 | 1 | 3 | 9 | 20 | 5 | 4 | 2 | 0 | 0 | 0 | 0 |
| negative-unate combinational | delays | 0 | 0 | 0 | 0 | 3 | 2 | 21 | 14 | 3 | 1 | 0 | 0 | 0 | 0 |
| negative-unate combinational | transitions | 1 | 0 | 0 | 0 | 4 | 8 | 15 | 10 | 5 | 1 | 0 | 0 | 0 | 0 |
| isolation enable | delays | 0 | 0 | 0 | 0 | 1 | 11 | 19 | 5 | 5 | 3 | 0 | 0 | 0 | 0 |
| isolation enable | transitions | 0 | 0 | 0 | 0 | 2 | 12 | 15 | 12 | 2 | 1 | 0 | 0 | 0 | 0 |

![arcs positive-unate combinational delays](figures/arcs_positive_unate_combinational_delays.svg)
![arcs positive-unate combinational transitions](figures/arcs_positive_unate_combinational_transitions.svg)
![arcs negative-unate combinational delays](figures/arcs_negative_unate_combinational_delays.svg)
![arcs negative-unate combinational transitions](figures/arcs_negative_unate_combinational_transitions.svg)
![arcs isolation enable delays](figures/arcs_isolation_enable_delays.svg)
![arcs isolation enable transitions](figures/arcs_isolation_enable_transitions.svg)

## Signoff's reference check

The median error of delays and slews against the kit's own tables, at each corner whose Liberty the kit ships, as signoff's reference check gives it, and its margin to the bound in percentage points.

| corner | netlist | entries | kit median error | bound | margin | status |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | plain | 2432 | 12.30% | 25% | 12.70 points | pass |
| tt_100C_1v80 | plain | 2432 | 12.84% | 25% | 12.16 points | pass |
| ss_100C_1v60 | plain | 1836 | 22.21% | 25% | 2.79 points | pass |
| ss_n40C_1v44 | plain | 1836 | 19.11% | 25% | 5.89 points | pass |
| ff_n40C_1v95 | plain | 2624 | 9.63% | 25% | 15.37 points | pass |

Least margin: 2.79 points, at ss_100C_1v60.

## Signoff's qcrit bench

Signoff's qcrit bench searches every row of each corner's Qcrit table again on the transistor netlist. The worst difference from the table at each corner is read from build/signoff/sample/spec/values.csv. Signoff's item qcrit_error: pass, 0.1498 fC (at most 0.5) at tt_150C_1v80; 11 values from 0.0374 to 0.1498.

| corner | netlist | worst difference (fC) | extrapolated |
|---|---|---|---|
| tt_025C_1v80 | schematic | 0.0825 | no |
| tt_100C_1v80 | schematic | 0.0721 | no |
| tt_n40C_1v60 | schematic | 0.0484 | no |
| tt_060C_1v50 | schematic | 0.1289 | no |
| tt_150C_1v80 | schematic | 0.1498 | yes |
| tt_150C_1v40 | schematic | 0.0719 | yes |
| ss_100C_1v60 | schematic | 0.0766 | no |
| ss_n40C_1v44 | schematic | 0.0374 | no |
| ss_150C_1v60 | schematic | 0.0781 | yes |
| ff_n40C_1v95 | schematic | 0.0826 | no |
| ff_150C_1v95 | schematic | 0.0969 | yes |
