# Library report

Written by `amtis report` from the validation files of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, sky130_fd_sc_hd__lpflow_inputiso1p_1, sky130_fd_sc_hd__lpflow_clkbufkapwr_8, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 (sky130_fd_sc_hd__lpflow_clkinvkapwr_2 ff training run efbdb68896aaf228, sky130_fd_sc_hd__lpflow_clkinvkapwr_2 ss training run efbdb68896aaf228, sky130_fd_sc_hd__lpflow_clkinvkapwr_2 tt training run efbdb68896aaf228, sky130_fd_sc_hd__lpflow_inputiso1p_1 ff training run 1d6c34eaf3e4b8cc, sky130_fd_sc_hd__lpflow_inputiso1p_1 ss training run 1d6c34eaf3e4b8cc, sky130_fd_sc_hd__lpflow_inputiso1p_1 tt training run 1d6c34eaf3e4b8cc, sky130_fd_sc_hd__lpflow_clkbufkapwr_8 ff training run a694447c7d22518b, sky130_fd_sc_hd__lpflow_clkbufkapwr_8 ss training run a694447c7d22518b, sky130_fd_sc_hd__lpflow_clkbufkapwr_8 tt training run a694447c7d22518b, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 ff training run a6594ea85e043be8, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 ss training run a6594ea85e043be8, sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 tt training run a6594ea85e043be8), from the inversion files of `amtis inversion`, and from the arcs, reference and qcrit_error items of build/signoff/lpflow/report.json. A predicted entry is held to its share of the bound (3% or 1 ps) at every validation point, and the median signed error (predicted minus simulated, over the simulated magnitude) of a process to 1%. Signoff's arcs items are judged by signoff against 5% or 2 ps. The histograms have bins of 0.5% from -3% to 3%, and a value on a bin edge is counted in the bin above it.

## Validation points

| class | tables | process | predicted | direct | worst of the share | entry | point | median signed error |
|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | ff | 772 | 0 | 0.56 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_rise A to X at 1.5000 ns, 7.36 fF | ff_150C_1v84 | 0.021% |
| positive-unate combinational | delays | ss | 589 | 3 | 0.63 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_fall A to X at 1.5000 ns, 1.06 fF | ss_150C_1v64 | -0.159% |
| positive-unate combinational | delays | tt | 716 | 8 | 0.58 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 cell_rise A to X at 1.5000 ns, 0.50 fF | tt_150C_1v69 | -0.109% |
| positive-unate combinational | transitions | ff | 768 | 4 | 0.79 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 rise_transition A to X at 1.1311 ns, 0.50 fF | ff_n40C_1v75 | 0.009% |
| positive-unate combinational | transitions | ss | 546 | 46 | 0.90 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition A to X at 0.5747 ns, 0.50 fF | ss_n19C_1v69 | -0.047% |
| positive-unate combinational | transitions | tt | 633 | 91 | 0.82 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 fall_transition A to X at 1.1311 ns, 1.58 fF | tt_023C_1v67 | -0.087% |
| negative-unate combinational | delays | ff | 460 | 52 | 0.57 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 cell_rise A to Y at 1.1332 ns, 3.68 fF | ff_108C_1v83 | 0.012% |
| negative-unate combinational | delays | ss | 378 | 12 | 0.70 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 cell_rise A to Y at 0.7663 ns, 0.50 fF | ss_108C_1v63 | -0.019% |
| negative-unate combinational | delays | tt | 487 | 89 | 0.79 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 cell_rise A to Y at 0.9497 ns, 6.84 fF | tt_150C_1v69 | -0.011% |
| negative-unate combinational | transitions | ff | 470 | 42 | 0.75 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 rise_transition A to Y at 0.3915 ns, 1.36 fF | ff_n40C_1v75 | 0.016% |
| negative-unate combinational | transitions | ss | 330 | 60 | 0.74 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 rise_transition A to Y at 0.2957 ns, 10.00 fF | ss_n40C_1v55 | 0.015% |
| negative-unate combinational | transitions | tt | 492 | 84 | 0.81 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 rise_transition A to Y at 0.2957 ns, 0.93 fF | tt_023C_1v67 | -0.030% |
| isolation enable, positive unate | delays | ff | 336 | 0 | 0.37 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_rise SLEEP to X at 1.5000 ns, 10.00 fF | ff_n19C_1v89 | 0.017% |
| isolation enable, positive unate | delays | ss | 264 | 0 | 0.60 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_rise SLEEP to X at 1.5000 ns, 57.99 fF | ss_150C_1v64 | -0.216% |
| isolation enable, positive unate | delays | tt | 331 | 5 | 0.50 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_fall SLEEP to X at 0.5747 ns, 1.65 fF | tt_150C_1v69 | -0.138% |
| isolation enable, positive unate | transitions | ff | 336 | 0 | 0.65 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition SLEEP to X at 1.5000 ns, 0.50 fF | ff_n40C_1v75 | 0.015% |
| isolation enable, positive unate | transitions | ss | 257 | 7 | 0.59 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition SLEEP to X at 0.5747 ns, 4.73 fF | ss_150C_1v64 | -0.059% |
| isolation enable, positive unate | transitions | tt | 302 | 34 | 0.67 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition SLEEP to X at 0.5747 ns, 1.65 fF | tt_n40C_1v44 | -0.097% |

| class | tables | process | < -3.0 | -3.0 to -2.5 | -2.5 to -2.0 | -2.0 to -1.5 | -1.5 to -1.0 | -1.0 to -0.5 | -0.5 to 0.0 | 0.0 to 0.5 | 0.5 to 1.0 | 1.0 to 1.5 | 1.5 to 2.0 | 2.0 to 2.5 | 2.5 to 3.0 | >= 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | ff | 6 | 1 | 1 | 4 | 13 | 184 | 2477 | 3293 | 154 | 39 | 2 | 0 | 0 | 2 |
| positive-unate combinational | delays | ss | 0 | 0 | 0 | 15 | 280 | 1325 | 922 | 1544 | 545 | 63 | 18 | 0 | 0 | 0 |
| positive-unate combinational | delays | tt | 0 | 0 | 0 | 3 | 18 | 376 | 2929 | 1801 | 578 | 23 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | ff | 0 | 0 | 3 | 23 | 93 | 309 | 2533 | 2756 | 331 | 81 | 13 | 2 | 0 | 0 |
| positive-unate combinational | transitions | ss | 0 | 0 | 8 | 21 | 111 | 1031 | 1177 | 1470 | 459 | 41 | 30 | 11 | 9 | 0 |
| positive-unate combinational | transitions | tt | 1 | 5 | 13 | 45 | 109 | 444 | 2413 | 1697 | 252 | 54 | 20 | 7 | 3 | 1 |
| negative-unate combinational | delays | ff | 0 | 0 | 0 | 9 | 34 | 227 | 1345 | 1794 | 201 | 51 | 11 | 4 | 3 | 1 |
| negative-unate combinational | delays | ss | 0 | 0 | 0 | 4 | 186 | 402 | 1095 | 994 | 288 | 37 | 16 | 2 | 0 | 0 |
| negative-unate combinational | delays | tt | 0 | 0 | 3 | 9 | 23 | 232 | 1750 | 1537 | 309 | 32 | 1 | 0 | 0 | 0 |
| negative-unate combinational | transitions | ff | 0 | 0 | 5 | 25 | 79 | 192 | 1396 | 1639 | 280 | 100 | 42 | 2 | 0 | 0 |
| negative-unate combinational | transitions | ss | 0 | 2 | 3 | 15 | 62 | 339 | 844 | 1035 | 261 | 41 | 28 | 10 | 0 | 0 |
| negative-unate combinational | transitions | tt | 3 | 1 | 25 | 65 | 214 | 406 | 1459 | 1408 | 212 | 89 | 37 | 13 | 2 | 2 |
| isolation enable, positive unate | delays | ff | 3 | 0 | 3 | 1 | 2 | 98 | 1100 | 1332 | 142 | 5 | 0 | 0 | 0 | 2 |
| isolation enable, positive unate | delays | ss | 0 | 0 | 0 | 2 | 89 | 613 | 464 | 718 | 178 | 36 | 12 | 0 | 0 | 0 |
| isolation enable, positive unate | delays | tt | 0 | 0 | 0 | 0 | 21 | 256 | 1301 | 764 | 276 | 29 | 1 | 0 | 0 | 0 |
| isolation enable, positive unate | transitions | ff | 0 | 0 | 0 | 4 | 33 | 130 | 1093 | 1276 | 137 | 14 | 1 | 0 | 0 | 0 |
| isolation enable, positive unate | transitions | ss | 0 | 0 | 0 | 5 | 28 | 484 | 578 | 707 | 224 | 24 | 6 | 0 | 0 | 0 |
| isolation enable, positive unate | transitions | tt | 0 | 0 | 1 | 8 | 58 | 217 | 1164 | 827 | 101 | 28 | 12 | 0 | 0 | 0 |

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
![ff isolation enable, positive unate delays](figures/validation_ff_isolation_enable__positive_unate_delays.svg)
![ss isolation enable, positive unate delays](figures/validation_ss_isolation_enable__positive_unate_delays.svg)
![tt isolation enable, positive unate delays](figures/validation_tt_isolation_enable__positive_unate_delays.svg)
![ff isolation enable, positive unate transitions](figures/validation_ff_isolation_enable__positive_unate_transitions.svg)
![ss isolation enable, positive unate transitions](figures/validation_ss_isolation_enable__positive_unate_transitions.svg)
![tt isolation enable, positive unate transitions](figures/validation_tt_isolation_enable__positive_unate_transitions.svg)

## Regression points, reported apart

| class | tables | process | predicted | direct | worst of the share | entry | point | median signed error |
|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | ff | 0 | 0 | none predicted | | | |
| positive-unate combinational | delays | ss | 0 | 0 | none predicted | | | |
| positive-unate combinational | delays | tt | 716 | 8 | 0.36 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 cell_fall A to X at 0.3873 ns, 10.41 fF | tt_n40C_1v58 | 0.334% |
| positive-unate combinational | transitions | ff | 0 | 0 | none predicted | | | |
| positive-unate combinational | transitions | ss | 0 | 0 | none predicted | | | |
| positive-unate combinational | transitions | tt | 633 | 91 | 0.92 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 fall_transition A to X at 0.3873 ns, 1.58 fF | tt_n40C_1v58 | 0.511% |
| negative-unate combinational | delays | ff | 0 | 0 | none predicted | | | |
| negative-unate combinational | delays | ss | 0 | 0 | none predicted | | | |
| negative-unate combinational | delays | tt | 487 | 89 | 0.36 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 cell_rise A to Y at 0.5789 ns, 36.99 fF | tt_n40C_1v58 | 0.047% |
| negative-unate combinational | transitions | ff | 0 | 0 | none predicted | | | |
| negative-unate combinational | transitions | ss | 0 | 0 | none predicted | | | |
| negative-unate combinational | transitions | tt | 492 | 84 | 0.70 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 rise_transition A to Y at 0.0946 ns, 3.68 fF | tt_n40C_1v58 | 0.487% |
| isolation enable, positive unate | delays | ff | 0 | 0 | none predicted | | | |
| isolation enable, positive unate | delays | ss | 0 | 0 | none predicted | | | |
| isolation enable, positive unate | delays | tt | 331 | 5 | 0.25 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_fall SLEEP to X at 0.3873 ns, 0.50 fF | tt_n40C_1v58 | 0.344% |
| isolation enable, positive unate | transitions | ff | 0 | 0 | none predicted | | | |
| isolation enable, positive unate | transitions | ss | 0 | 0 | none predicted | | | |
| isolation enable, positive unate | transitions | tt | 302 | 34 | 0.75 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition SLEEP to X at 0.5747 ns, 1.06 fF | tt_n40C_1v58 | 0.512% |

| class | tables | process | < -3.0 | -3.0 to -2.5 | -2.5 to -2.0 | -2.0 to -1.5 | -1.5 to -1.0 | -1.0 to -0.5 | -0.5 to 0.0 | 0.0 to 0.5 | 0.5 to 1.0 | 1.0 to 1.5 | 1.5 to 2.0 | 2.0 to 2.5 | 2.5 to 3.0 | >= 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| positive-unate combinational | delays | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| positive-unate combinational | delays | tt | 0 | 0 | 0 | 0 | 0 | 12 | 119 | 406 | 178 | 1 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | tt | 0 | 0 | 0 | 0 | 0 | 4 | 19 | 271 | 275 | 37 | 14 | 8 | 2 | 3 |
| negative-unate combinational | delays | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| negative-unate combinational | delays | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| negative-unate combinational | delays | tt | 0 | 0 | 0 | 0 | 0 | 12 | 134 | 246 | 94 | 1 | 0 | 0 | 0 | 0 |
| negative-unate combinational | transitions | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| negative-unate combinational | transitions | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| negative-unate combinational | transitions | tt | 0 | 0 | 0 | 0 | 1 | 1 | 18 | 230 | 139 | 58 | 36 | 7 | 0 | 2 |
| isolation enable, positive unate | delays | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| isolation enable, positive unate | delays | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| isolation enable, positive unate | delays | tt | 0 | 0 | 0 | 0 | 0 | 2 | 26 | 238 | 65 | 0 | 0 | 0 | 0 | 0 |
| isolation enable, positive unate | transitions | ff | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| isolation enable, positive unate | transitions | ss | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| isolation enable, positive unate | transitions | tt | 0 | 0 | 0 | 0 | 0 | 0 | 13 | 128 | 136 | 12 | 12 | 1 | 0 | 0 |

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
![ff isolation enable, positive unate delays](figures/regression_ff_isolation_enable__positive_unate_delays.svg)
![ss isolation enable, positive unate delays](figures/regression_ss_isolation_enable__positive_unate_delays.svg)
![tt isolation enable, positive unate delays](figures/regression_tt_isolation_enable__positive_unate_delays.svg)
![ff isolation enable, positive unate transitions](figures/regression_ff_isolation_enable__positive_unate_transitions.svg)
![ss isolation enable, positive unate transitions](figures/regression_ss_isolation_enable__positive_unate_transitions.svg)
![tt isolation enable, positive unate transitions](figures/regression_tt_isolation_enable__positive_unate_transitions.svg)

## Qcrit

Qcrit of each cell's struck output, as its surfaces predict it, against the search at every validation and regression point; a comparison is one cell at one point. A predicted value is held to 0.4 fC, and a value marked direct has no surface, so it is recorded and not judged. The histograms count the signed error, predicted minus simulated, in bins of 0.02 fC from -0.1 fC to 0.1 fC, and a value on a bin edge is counted in the bin above it.

| process | pulse | load (fF) | predicted | direct | worst error (fC) | cell | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|---|---|
| ff | I1 | 2 | 24 | 8 | 0.0822 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ff_066C_1v94 | 56.0446 | 55.9624 |
| ff | I1 | 5 | 24 | 8 | 0.0857 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_087C_1v66 | 63.3608 | 63.2751 |
| ff | I1 | 10 | 24 | 8 | 0.0875 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_087C_1v66 | 71.0817 | 70.9942 |
| ff | I1 | 20 | 24 | 8 | 0.1251 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_150C_1v84 | 99.6334 | 99.7585 |
| ff | I1 | 50 | 24 | 8 | 0.1171 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_150C_1v84 | 140.5426 | 140.6596 |
| ff | I2 | 2 | 24 | 8 | 0.0941 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_087C_1v66 | 56.4024 | 56.3083 |
| ff | I2 | 5 | 24 | 8 | 0.0986 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_087C_1v66 | 60.1653 | 60.0667 |
| ff | I2 | 10 | 24 | 8 | 0.1263 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_150C_1v84 | 78.5849 | 78.7112 |
| ff | I2 | 20 | 24 | 8 | 0.1093 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_150C_1v84 | 91.8648 | 91.9740 |
| ff | I2 | 50 | 24 | 8 | 0.0903 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ff_150C_1v84 | 128.4235 | 128.5139 |
| ss | I1 | 2 | 24 | 8 | 0.1363 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_087C_1v46 | 34.8960 | 34.7597 |
| ss | I1 | 5 | 24 | 8 | 0.1228 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_087C_1v46 | 38.7174 | 38.5946 |
| ss | I1 | 10 | 24 | 8 | 0.1262 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_087C_1v46 | 44.6665 | 44.5403 |
| ss | I1 | 20 | 24 | 8 | 0.1231 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_087C_1v46 | 55.4944 | 55.3713 |
| ss | I1 | 50 | 32 | 0 | 0.2160 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | ss_087C_1v46 | 122.2129 | 121.9969 |
| ss | I2 | 2 | 24 | 8 | 0.1284 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_087C_1v46 | 32.7660 | 32.6376 |
| ss | I2 | 5 | 24 | 8 | 0.1091 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | ss_087C_1v46 | 26.2528 | 26.1437 |
| ss | I2 | 10 | 24 | 8 | 0.1062 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | ss_087C_1v46 | 40.9722 | 40.8660 |
| ss | I2 | 20 | 32 | 0 | 0.2283 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | ss_087C_1v46 | 82.9805 | 82.7522 |
| ss | I2 | 50 | 32 | 0 | 0.1571 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | ss_087C_1v46 | 111.4104 | 111.2533 |
| tt | I1 | 2 | 27 | 9 | 0.1281 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_087C_1v54 | 47.7772 | 47.6491 |
| tt | I1 | 5 | 27 | 9 | 0.1519 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 38.0979 | 37.9460 |
| tt | I1 | 10 | 27 | 9 | 0.1379 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_087C_1v54 | 58.7824 | 58.6445 |
| tt | I1 | 20 | 27 | 9 | 0.1220 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_087C_1v54 | 71.0233 | 70.9013 |
| tt | I1 | 50 | 27 | 9 | 0.1153 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_087C_1v54 | 103.3669 | 103.2516 |
| tt | I2 | 2 | 27 | 9 | 0.1539 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 32.3088 | 32.1549 |
| tt | I2 | 5 | 27 | 9 | 0.1504 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | tt_087C_1v54 | 35.9677 | 35.8174 |
| tt | I2 | 10 | 27 | 9 | 0.1222 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_087C_1v54 | 54.3964 | 54.2742 |
| tt | I2 | 20 | 27 | 9 | 0.1032 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | tt_087C_1v54 | 64.9730 | 64.8698 |
| tt | I2 | 50 | 36 | 0 | 0.1965 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | tt_087C_1v54 | 140.8142 | 140.6177 |

| process | pulse | load (fF) | < -0.10 | -0.10 to -0.08 | -0.08 to -0.06 | -0.06 to -0.04 | -0.04 to -0.02 | -0.02 to 0.00 | 0.00 to 0.02 | 0.02 to 0.04 | 0.04 to 0.06 | 0.06 to 0.08 | 0.08 to 0.10 | >= 0.10 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff | I1 | 2 | 0 | 0 | 4 | 2 | 4 | 3 | 5 | 2 | 1 | 1 | 2 | 0 |
| ff | I1 | 5 | 0 | 0 | 5 | 2 | 4 | 3 | 4 | 2 | 1 | 2 | 1 | 0 |
| ff | I1 | 10 | 0 | 0 | 5 | 1 | 6 | 4 | 2 | 3 | 1 | 1 | 1 | 0 |
| ff | I1 | 20 | 1 | 0 | 3 | 1 | 5 | 2 | 2 | 3 | 3 | 1 | 2 | 1 |
| ff | I1 | 50 | 1 | 0 | 2 | 3 | 1 | 2 | 5 | 3 | 2 | 5 | 0 | 0 |
| ff | I2 | 2 | 0 | 1 | 5 | 3 | 2 | 3 | 4 | 3 | 1 | 1 | 1 | 0 |
| ff | I2 | 5 | 0 | 0 | 4 | 2 | 5 | 4 | 3 | 2 | 1 | 2 | 1 | 0 |
| ff | I2 | 10 | 1 | 0 | 3 | 1 | 4 | 5 | 3 | 2 | 2 | 1 | 2 | 0 |
| ff | I2 | 20 | 1 | 0 | 2 | 1 | 5 | 4 | 1 | 4 | 3 | 2 | 1 | 0 |
| ff | I2 | 50 | 0 | 1 | 1 | 3 | 3 | 3 | 4 | 4 | 3 | 2 | 0 | 0 |
| ss | I1 | 2 | 0 | 0 | 0 | 4 | 6 | 4 | 3 | 1 | 2 | 2 | 1 | 1 |
| ss | I1 | 5 | 0 | 0 | 0 | 3 | 6 | 4 | 4 | 1 | 3 | 1 | 1 | 1 |
| ss | I1 | 10 | 0 | 1 | 1 | 1 | 4 | 7 | 4 | 1 | 1 | 3 | 0 | 1 |
| ss | I1 | 20 | 0 | 0 | 0 | 2 | 4 | 7 | 5 | 1 | 2 | 2 | 0 | 1 |
| ss | I1 | 50 | 2 | 0 | 0 | 4 | 2 | 8 | 8 | 1 | 1 | 3 | 1 | 2 |
| ss | I2 | 2 | 0 | 0 | 0 | 3 | 7 | 6 | 1 | 0 | 4 | 1 | 1 | 1 |
| ss | I2 | 5 | 1 | 0 | 2 | 3 | 5 | 7 | 1 | 1 | 1 | 1 | 0 | 2 |
| ss | I2 | 10 | 0 | 0 | 0 | 2 | 2 | 10 | 3 | 2 | 3 | 1 | 0 | 1 |
| ss | I2 | 20 | 2 | 0 | 0 | 2 | 6 | 8 | 5 | 3 | 0 | 3 | 0 | 3 |
| ss | I2 | 50 | 0 | 1 | 1 | 4 | 3 | 6 | 9 | 2 | 3 | 1 | 0 | 2 |
| tt | I1 | 2 | 0 | 1 | 3 | 2 | 3 | 6 | 5 | 3 | 0 | 2 | 1 | 1 |
| tt | I1 | 5 | 1 | 3 | 1 | 1 | 4 | 4 | 4 | 4 | 2 | 0 | 1 | 2 |
| tt | I1 | 10 | 1 | 1 | 2 | 1 | 2 | 7 | 6 | 2 | 2 | 1 | 1 | 1 |
| tt | I1 | 20 | 1 | 0 | 1 | 2 | 2 | 11 | 5 | 1 | 1 | 1 | 1 | 1 |
| tt | I1 | 50 | 0 | 0 | 1 | 3 | 3 | 6 | 7 | 4 | 1 | 0 | 1 | 1 |
| tt | I2 | 2 | 1 | 2 | 2 | 1 | 6 | 1 | 5 | 4 | 1 | 1 | 1 | 2 |
| tt | I2 | 5 | 3 | 2 | 0 | 0 | 2 | 6 | 6 | 3 | 2 | 0 | 1 | 2 |
| tt | I2 | 10 | 1 | 0 | 1 | 2 | 4 | 8 | 6 | 1 | 1 | 2 | 0 | 1 |
| tt | I2 | 20 | 0 | 1 | 0 | 1 | 5 | 8 | 8 | 0 | 2 | 1 | 0 | 1 |
| tt | I2 | 50 | 1 | 0 | 3 | 3 | 1 | 10 | 7 | 7 | 0 | 1 | 2 | 1 |

![Qcrit ff](figures/qcrit_ff.svg)
![Qcrit ss](figures/qcrit_ss.svg)
![Qcrit tt](figures/qcrit_tt.svg)

## Temperature inversion

The VDD at which the delay at a cell's inversion entry is the same at 125 C and at -40 C, for every delay table of every arc and process: from the entry's best surface (model) and from bisection on direct runs to 5 mV (direct). The window is 2e/s, never under 5 mV, where e is the surface's worst relative error at the validation points and s the slope of ln(d125/d-40) against VDD between the direct runs at the domain's ends. A crossover inside the domain with none of the other kind within the window is a miss, and one only in the margin (the domain widened by the window) is reported and not counted. Where neither shows a crossover, the sign at the domain's low end is given. The direct runs reach 150 mV past the domain, and a window past that is marked.

30 tables of 5 arcs, 11 direct crossovers inside the domain, 2 misses.

| cell | arc | table | process | model crossover or sign | direct crossover | window | verdict |
|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A to Y | cell_rise | ff | none, faster at 125 C | none, faster at 125 C | 20.2 mV | none |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A to Y | cell_fall | ff | 1.6328 V | 1.6398 V | 10.9 mV | match |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A to Y | cell_rise | ss | none, faster at 125 C | none, faster at 125 C | 95.2 mV | none |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A to Y | cell_fall | ss | 1.4221 V | 1.4257 V | 46.4 mV | match |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A to Y | cell_rise | tt | none, faster at 125 C | none, faster at 125 C | 428.9 mV, past the runs' reach | none |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | A to Y | cell_fall | tt | 1.6591 V | 1.6644 V | 11.8 mV | match |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | cell_rise | ff | 1.8846 V | 1.8893 V | 10.1 mV | match |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | cell_fall | ff | none, faster at 125 C | 2.0351 V | 6.7 mV | none |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X | cell_rise | ff | 1.8516 V | 1.8577 V | 10.8 mV | match |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X | cell_fall | ff | none, faster at 125 C | none, faster at 125 C | 14.6 mV | none |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | cell_rise | ss | none, faster at 125 C | none, faster at 125 C | 19.4 mV | none |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | cell_fall | ss | none, faster at 125 C | 1.8399 V | 14.3 mV | none |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X | cell_rise | ss | none, faster at 125 C | none, faster at 125 C | 18.8 mV | none |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X | cell_fall | ss | 1.8057 V | 1.8212 V | 15.2 mV | margin |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | cell_rise | tt | none, faster at 125 C | none, faster at 125 C | 30.8 mV | none |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | A to X | cell_fall | tt | none, faster at 125 C | 2.0368 V | 16.0 mV | none |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X | cell_rise | tt | none, faster at 125 C | none, faster at 125 C | 18.4 mV | none |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | SLEEP to X | cell_fall | tt | none, faster at 125 C | none, faster at 125 C | 13.3 mV | none |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A to X | cell_rise | ff | 1.6923 V | 1.6854 V | 13.3 mV | match |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A to X | cell_fall | ff | 1.9442 V | 1.9527 V | 27.8 mV | match |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A to X | cell_rise | ss | 1.7589 V | 1.7843 V | 22.8 mV | miss |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A to X | cell_fall | ss | none, faster at 125 C | none, faster at 125 C | 24.3 mV | none |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A to X | cell_rise | tt | 1.8573 V | 1.8748 V | 18.7 mV | match |
| sky130_fd_sc_hd__lpflow_clkbufkapwr_8 | A to X | cell_fall | tt | none, faster at 125 C | none, faster at 125 C | 19.9 mV | none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A to X | cell_rise | ff | 1.7133 V | 1.7136 V | 9.7 mV | match |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A to X | cell_fall | ff | 1.9080 V | 1.9211 V | 18.7 mV | match |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A to X | cell_rise | ss | none, faster at 125 C | none, faster at 125 C | 21.3 mV | none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A to X | cell_fall | ss | none, faster at 125 C | none, faster at 125 C | 23.4 mV | none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A to X | cell_rise | tt | none, faster at 125 C | 2.0087 V | 24.7 mV | none |
| sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | A to X | cell_fall | tt | none, faster at 125 C | none, faster at 125 C | 29.1 mV | none |

## Signoff's arcs items

| corner | class | tables | items | worst of 5% or 2 ps | item | table | ngspice | median signed error |
|---|---|---|---|---|---|---|---|---|
| ff_150C_1v95 (extrapolated) | positive-unate combinational | delays | 12 | 0.28 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8/ff_150C_1v95/delay/A-X/rise/between | 97.0 ps | 98.4 ps | -0.294% |
| ff_150C_1v95 (extrapolated) | positive-unate combinational | transitions | 12 | 0.25 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/ff_150C_1v95/slew/A-X/fall/between | 54.6 ps | 55.3 ps | -0.432% |
| ff_150C_1v95 (extrapolated) | negative-unate combinational | delays | 4 | 0.07 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_150C_1v95/delay/A-Y/rise/between | 18.0 ps | 18.2 ps | -0.298% |
| ff_150C_1v95 (extrapolated) | negative-unate combinational | transitions | 4 | 0.06 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_150C_1v95/slew/A-Y/fall | 153.0 ps | 153.5 ps | -0.340% |
| ff_150C_1v95 (extrapolated) | isolation enable, positive unate | delays | 4 | 0.14 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_150C_1v95/delay/SLEEP-X/rise/between | 61.8 ps | 62.3 ps | -0.088% |
| ff_150C_1v95 (extrapolated) | isolation enable, positive unate | transitions | 4 | 0.12 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_150C_1v95/slew/SLEEP-X/fall/between | 71.9 ps | 72.3 ps | -0.426% |
| ff_n40C_1v95 | positive-unate combinational | delays | 12 | 0.25 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v95/delay/A-X/rise/between | 54.1 ps | 54.8 ps | -0.152% |
| ff_n40C_1v95 | positive-unate combinational | transitions | 12 | 0.29 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v95/slew/A-X/fall/between | 37.4 ps | 37.9 ps | -0.299% |
| ff_n40C_1v95 | negative-unate combinational | delays | 4 | 0.10 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_n40C_1v95/delay/A-Y/fall/between | 20.8 ps | 21.0 ps | -0.075% |
| ff_n40C_1v95 | negative-unate combinational | transitions | 4 | 0.11 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_n40C_1v95/slew/A-Y/fall/between | 19.1 ps | 19.3 ps | -0.320% |
| ff_n40C_1v95 | isolation enable, positive unate | delays | 4 | 0.05 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v95/delay/SLEEP-X/rise/between | 203.0 ps | 203.5 ps | -0.051% |
| ff_n40C_1v95 | isolation enable, positive unate | transitions | 4 | 0.17 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v95/slew/SLEEP-X/fall/between | 47.0 ps | 47.5 ps | -0.167% |
| ss_100C_1v60 | positive-unate combinational | delays | 8 | 0.26 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/ss_100C_1v60/delay/A-X/fall/between | 684.9 ps | 693.8 ps | -0.366% |
| ss_100C_1v60 | positive-unate combinational | transitions | 8 | 0.28 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/ss_100C_1v60/slew/A-X/fall/between | 87.1 ps | 88.3 ps | -0.328% |
| ss_100C_1v60 | negative-unate combinational | delays | 4 | 0.07 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_100C_1v60/delay/A-Y/fall | 84.4 ps | 84.1 ps | 0.193% |
| ss_100C_1v60 | negative-unate combinational | transitions | 4 | 0.13 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_100C_1v60/slew/A-Y/fall | 49.4 ps | 49.7 ps | -0.083% |
| ss_100C_1v60 | isolation enable, positive unate | delays | 4 | 0.19 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60/delay/SLEEP-X/fall/between | 273.9 ps | 276.5 ps | -0.601% |
| ss_100C_1v60 | isolation enable, positive unate | transitions | 4 | 0.08 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_100C_1v60/slew/SLEEP-X/fall/between | 52.5 ps | 52.7 ps | -0.355% |
| ss_150C_1v60 (extrapolated) | positive-unate combinational | delays | 8 | 0.28 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_150C_1v60/delay/A-X/fall/between | 714.1 ps | 704.2 ps | 0.534% |
| ss_150C_1v60 (extrapolated) | positive-unate combinational | transitions | 8 | 0.15 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_150C_1v60/slew/A-X/fall/between | 77.5 ps | 78.1 ps | 0.029% |
| ss_150C_1v60 (extrapolated) | negative-unate combinational | delays | 4 | 0.30 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_150C_1v60/delay/A-Y/rise/between | 95.0 ps | 96.5 ps | -0.054% |
| ss_150C_1v60 (extrapolated) | negative-unate combinational | transitions | 4 | 0.15 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_150C_1v60/slew/A-Y/fall/between | 28.0 ps | 27.7 ps | 0.345% |
| ss_150C_1v60 (extrapolated) | isolation enable, positive unate | delays | 4 | 0.20 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_150C_1v60/delay/SLEEP-X/rise | 320.9 ps | 317.7 ps | 0.455% |
| ss_150C_1v60 (extrapolated) | isolation enable, positive unate | transitions | 4 | 0.06 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_150C_1v60/slew/SLEEP-X/rise/between | 21.7 ps | 21.6 ps | 0.088% |
| ss_n40C_1v44 | positive-unate combinational | delays | 8 | 0.36 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/ss_n40C_1v44/delay/A-X/fall | 815.0 ps | 800.5 ps | 1.211% |
| ss_n40C_1v44 | positive-unate combinational | transitions | 8 | 0.25 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/ss_n40C_1v44/slew/A-X/rise/between | 42.5 ps | 41.9 ps | 0.958% |
| ss_n40C_1v44 | negative-unate combinational | delays | 4 | 0.26 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_n40C_1v44/delay/A-Y/rise/between | 137.5 ps | 135.7 ps | 0.339% |
| ss_n40C_1v44 | negative-unate combinational | transitions | 4 | 0.25 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_n40C_1v44/slew/A-Y/rise/between | 98.2 ps | 97.0 ps | -0.366% |
| ss_n40C_1v44 | isolation enable, positive unate | delays | 4 | 0.25 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v44/delay/SLEEP-X/rise | 349.2 ps | 344.9 ps | 0.913% |
| ss_n40C_1v44 | isolation enable, positive unate | transitions | 4 | 0.23 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v44/slew/SLEEP-X/rise | 245.4 ps | 242.6 ps | 0.940% |
| tt_025C_1v80 | positive-unate combinational | delays | 12 | 0.19 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/tt_025C_1v80/delay/A-X/fall/between | 190.1 ps | 191.9 ps | -0.241% |
| tt_025C_1v80 | positive-unate combinational | transitions | 12 | 0.36 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/tt_025C_1v80/slew/A-X/fall/between | 34.2 ps | 35.0 ps | -0.940% |
| tt_025C_1v80 | negative-unate combinational | delays | 4 | 0.08 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_025C_1v80/delay/A-Y/rise | 29.1 ps | 29.2 ps | -0.154% |
| tt_025C_1v80 | negative-unate combinational | transitions | 4 | 0.23 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_025C_1v80/slew/A-Y/rise/between | 128.5 ps | 130.0 ps | -0.470% |
| tt_025C_1v80 | isolation enable, positive unate | delays | 4 | 0.15 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/delay/SLEEP-X/fall/between | 173.1 ps | 174.5 ps | -0.583% |
| tt_025C_1v80 | isolation enable, positive unate | transitions | 4 | 0.17 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/slew/SLEEP-X/fall | 28.0 ps | 28.4 ps | -0.889% |
| tt_060C_1v50 | positive-unate combinational | delays | 12 | 0.15 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/tt_060C_1v50/delay/A-X/fall/between | 445.7 ps | 449.1 ps | -0.392% |
| tt_060C_1v50 | positive-unate combinational | transitions | 12 | 0.21 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_060C_1v50/slew/A-X/rise/between | 43.9 ps | 44.4 ps | -0.567% |
| tt_060C_1v50 | negative-unate combinational | delays | 4 | 0.11 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_060C_1v50/delay/A-Y/rise/between | 426.8 ps | 429.2 ps | -0.392% |
| tt_060C_1v50 | negative-unate combinational | transitions | 4 | 0.25 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_060C_1v50/slew/A-Y/fall/between | 86.1 ps | 87.2 ps | -0.563% |
| tt_060C_1v50 | isolation enable, positive unate | delays | 4 | 0.24 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_060C_1v50/delay/SLEEP-X/fall | 585.2 ps | 592.3 ps | -0.810% |
| tt_060C_1v50 | isolation enable, positive unate | transitions | 4 | 0.17 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_060C_1v50/slew/SLEEP-X/fall/between | 41.8 ps | 42.2 ps | -0.620% |
| tt_100C_1v80 | positive-unate combinational | delays | 12 | 0.19 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_100C_1v80/delay/A-X/fall | 395.3 ps | 391.6 ps | 0.021% |
| tt_100C_1v80 | positive-unate combinational | transitions | 12 | 0.30 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/tt_100C_1v80/slew/A-X/fall/between | 36.0 ps | 36.6 ps | -0.325% |
| tt_100C_1v80 | negative-unate combinational | delays | 4 | 0.08 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_100C_1v80/delay/A-Y/rise | 120.1 ps | 119.6 ps | 0.109% |
| tt_100C_1v80 | negative-unate combinational | transitions | 4 | 0.14 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_100C_1v80/slew/A-Y/rise/between | 156.4 ps | 155.3 ps | 0.419% |
| tt_100C_1v80 | isolation enable, positive unate | delays | 4 | 0.11 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_100C_1v80/delay/SLEEP-X/fall/between | 187.4 ps | 188.5 ps | 0.043% |
| tt_100C_1v80 | isolation enable, positive unate | transitions | 4 | 0.13 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_100C_1v80/slew/SLEEP-X/rise/between | 43.4 ps | 43.7 ps | -0.039% |
| tt_150C_1v40 (extrapolated) | positive-unate combinational | delays | 12 | 0.29 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/tt_150C_1v40/delay/A-X/fall/between | 398.3 ps | 404.1 ps | -0.169% |
| tt_150C_1v40 (extrapolated) | positive-unate combinational | transitions | 12 | 0.29 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/tt_150C_1v40/slew/A-X/fall/between | 52.4 ps | 53.2 ps | -0.448% |
| tt_150C_1v40 (extrapolated) | negative-unate combinational | delays | 4 | 0.07 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v40/delay/A-Y/rise/between | 125.0 ps | 124.6 ps | 0.035% |
| tt_150C_1v40 (extrapolated) | negative-unate combinational | transitions | 4 | 0.29 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v40/slew/A-Y/rise/between | 110.0 ps | 111.6 ps | -0.473% |
| tt_150C_1v40 (extrapolated) | isolation enable, positive unate | delays | 4 | 0.13 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v40/delay/SLEEP-X/fall/between | 564.8 ps | 568.6 ps | -0.185% |
| tt_150C_1v40 (extrapolated) | isolation enable, positive unate | transitions | 4 | 0.12 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v40/slew/SLEEP-X/rise/between | 64.3 ps | 64.7 ps | -0.133% |
| tt_150C_1v80 (extrapolated) | positive-unate combinational | delays | 12 | 0.19 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8/tt_150C_1v80/delay/A-X/rise/between | 189.1 ps | 190.9 ps | 0.082% |
| tt_150C_1v80 (extrapolated) | positive-unate combinational | transitions | 12 | 0.08 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8/tt_150C_1v80/slew/A-X/fall/between | 56.0 ps | 56.2 ps | -0.022% |
| tt_150C_1v80 (extrapolated) | negative-unate combinational | delays | 4 | 0.24 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v80/delay/A-Y/fall/between | 69.0 ps | 69.8 ps | -0.147% |
| tt_150C_1v80 (extrapolated) | negative-unate combinational | transitions | 4 | 0.14 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v80/slew/A-Y/rise | 159.0 ps | 160.1 ps | 0.065% |
| tt_150C_1v80 (extrapolated) | isolation enable, positive unate | delays | 4 | 0.17 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v80/delay/SLEEP-X/rise | 101.5 ps | 102.4 ps | -0.513% |
| tt_150C_1v80 (extrapolated) | isolation enable, positive unate | transitions | 4 | 0.14 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v80/slew/SLEEP-X/rise/between | 32.1 ps | 32.3 ps | 0.010% |
| tt_n40C_1v60 | positive-unate combinational | delays | 12 | 0.14 | sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/tt_n40C_1v60/delay/A-X/rise/between | 363.0 ps | 365.5 ps | 0.185% |
| tt_n40C_1v60 | positive-unate combinational | transitions | 12 | 0.15 | sky130_fd_sc_hd__lpflow_clkbufkapwr_8/tt_n40C_1v60/slew/A-X/fall/between | 19.2 ps | 18.9 ps | 0.316% |
| tt_n40C_1v60 | negative-unate combinational | delays | 4 | 0.08 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_n40C_1v60/delay/A-Y/rise/between | 158.6 ps | 157.9 ps | 0.025% |
| tt_n40C_1v60 | negative-unate combinational | transitions | 4 | 0.15 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_n40C_1v60/slew/A-Y/fall | 63.3 ps | 62.8 ps | -0.181% |
| tt_n40C_1v60 | isolation enable, positive unate | delays | 4 | 0.16 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_1v60/delay/SLEEP-X/rise/between | 110.3 ps | 111.2 ps | -0.353% |
| tt_n40C_1v60 | isolation enable, positive unate | transitions | 4 | 0.03 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_1v60/slew/SLEEP-X/rise | 60.4 ps | 60.3 ps | 0.098% |

Over every corner:

| class | tables | < -3.0 | -3.0 to -2.5 | -2.5 to -2.0 | -2.0 to -1.5 | -1.5 to -1.0 | -1.0 to -0.5 | -0.5 to 0.0 | 0.0 to 0.5 | 0.5 to 1.0 | 1.0 to 1.5 | 1.5 to 2.0 | 2.0 to 2.5 | 2.5 to 3.0 | >= 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | 0 | 0 | 0 | 0 | 5 | 15 | 52 | 30 | 12 | 4 | 2 | 0 | 0 | 0 |
| positive-unate combinational | transitions | 0 | 0 | 1 | 5 | 10 | 22 | 49 | 20 | 8 | 4 | 1 | 0 | 0 | 0 |
| negative-unate combinational | delays | 0 | 0 | 0 | 1 | 1 | 4 | 18 | 17 | 2 | 1 | 0 | 0 | 0 | 0 |
| negative-unate combinational | transitions | 0 | 0 | 0 | 0 | 4 | 9 | 16 | 9 | 4 | 2 | 0 | 0 | 0 | 0 |
| isolation enable, positive unate | delays | 0 | 0 | 0 | 0 | 2 | 10 | 20 | 5 | 4 | 3 | 0 | 0 | 0 | 0 |
| isolation enable, positive unate | transitions | 0 | 0 | 0 | 0 | 2 | 12 | 11 | 12 | 5 | 2 | 0 | 0 | 0 | 0 |

![arcs positive-unate combinational delays](figures/arcs_positive_unate_combinational_delays.svg)
![arcs positive-unate combinational transitions](figures/arcs_positive_unate_combinational_transitions.svg)
![arcs negative-unate combinational delays](figures/arcs_negative_unate_combinational_delays.svg)
![arcs negative-unate combinational transitions](figures/arcs_negative_unate_combinational_transitions.svg)
![arcs isolation enable, positive unate delays](figures/arcs_isolation_enable__positive_unate_delays.svg)
![arcs isolation enable, positive unate transitions](figures/arcs_isolation_enable__positive_unate_transitions.svg)

## Signoff's reference check

The median error of delays and slews against the kit's own tables, at each corner whose Liberty the kit ships, as signoff's reference check gives it, and its margin to the bound in percentage points.

| corner | netlist | entries | kit median error | bound | margin | status |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | plain | 3040 | 13.26% | 25% | 11.74 points | pass |
| tt_100C_1v80 | plain | 3040 | 13.91% | 25% | 11.09 points | pass |
| ss_100C_1v60 | plain | 2092 | 23.48% | 25% | 1.52 points | pass |
| ss_n40C_1v44 | plain | 2092 | 20.22% | 25% | 4.78 points | pass |
| ff_n40C_1v95 | plain | 3196 | 9.42% | 25% | 15.58 points | pass |

Least margin: 1.52 points, at ss_100C_1v60.

## Signoff's qcrit bench

Signoff's qcrit bench searches every row of each corner's Qcrit table again on the transistor netlist. The worst difference from the table at each corner is read from build/signoff/lpflow/spec/values.csv. Signoff's item qcrit_error: pass, 0.1932 fC (at most 0.5) at ss_150C_1v60; 11 values from 0.0562 to 0.1932.

| corner | netlist | worst difference (fC) | extrapolated |
|---|---|---|---|
| tt_025C_1v80 | schematic | 0.0825 | no |
| tt_100C_1v80 | schematic | 0.0883 | no |
| tt_n40C_1v60 | schematic | 0.0735 | no |
| tt_060C_1v50 | schematic | 0.1689 | no |
| tt_150C_1v80 | schematic | 0.1511 | yes |
| tt_150C_1v40 | schematic | 0.1170 | yes |
| ss_100C_1v60 | schematic | 0.1796 | no |
| ss_n40C_1v44 | schematic | 0.0562 | no |
| ss_150C_1v60 | schematic | 0.1932 | yes |
| ff_n40C_1v95 | schematic | 0.0953 | no |
| ff_150C_1v95 | schematic | 0.1728 | yes |

## Timed paths

Each chain of the paths bench timed by OpenSTA on the corner's library with its SPEF wires, against ngspice on signoff's models with every R and C of the same SPEF file. The arrival is from the input's 50% crossing to the end's, the end slew in the library's slew units, and the error is OpenSTA minus ngspice over ngspice. The spec row path_error bounds the worst arrival error over every chain and edge of a corner; the end slew is reported and not bounded. From build/paths/lpflow/CORNER.csv.

signoff's path_error item: pass, 5.566 (at most 10) at tt_060C_1v50; 11 values from 2.77 to 5.566

| corner | chain | input edge | end edge | OpenSTA arrival | ngspice arrival | error | OpenSTA end slew | ngspice end slew | slew error |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | iso_a | rise | fall | 0.8784 ns | 0.8882 ns | -1.10% | 0.1250 ns | 0.1460 ns | -14.40% |
| tt_025C_1v80 | iso_a | fall | rise | 0.8588 ns | 0.8680 ns | -1.06% | 0.1200 ns | 0.1447 ns | -17.09% |
| tt_025C_1v80 | iso_sleep | rise | fall | 0.8608 ns | 0.8906 ns | -3.35% | 0.1928 ns | 0.1935 ns | -0.36% |
| tt_025C_1v80 | iso_sleep | fall | rise | 0.8783 ns | 0.8850 ns | -0.76% | 0.1944 ns | 0.2018 ns | -3.64% |
| tt_025C_1v80 | aon_ls | rise | fall | 0.8505 ns | 0.8918 ns | -4.63% | 0.1395 ns | 0.1337 ns | 4.34% |
| tt_025C_1v80 | aon_ls | fall | rise | 0.8944 ns | 0.9239 ns | -3.19% | 0.2720 ns | 0.2819 ns | -3.51% |
| tt_100C_1v80 | iso_a | rise | fall | 0.8387 ns | 0.8471 ns | -1.00% | 0.1305 ns | 0.1538 ns | -15.14% |
| tt_100C_1v80 | iso_a | fall | rise | 0.8637 ns | 0.8635 ns | 0.02% | 0.1291 ns | 0.1487 ns | -13.16% |
| tt_100C_1v80 | iso_sleep | rise | fall | 0.8552 ns | 0.8818 ns | -3.01% | 0.2131 ns | 0.2148 ns | -0.78% |
| tt_100C_1v80 | iso_sleep | fall | rise | 0.8373 ns | 0.8424 ns | -0.60% | 0.1819 ns | 0.1894 ns | -3.96% |
| tt_100C_1v80 | aon_ls | rise | fall | 0.8448 ns | 0.8828 ns | -4.30% | 0.1510 ns | 0.1474 ns | 2.43% |
| tt_100C_1v80 | aon_ls | fall | rise | 0.8651 ns | 0.8881 ns | -2.59% | 0.2550 ns | 0.2656 ns | -3.98% |
| tt_n40C_1v60 | iso_a | rise | fall | 1.2890 ns | 1.2944 ns | -0.41% | 0.1439 ns | 0.1684 ns | -14.57% |
| tt_n40C_1v60 | iso_a | fall | rise | 1.0770 ns | 1.1129 ns | -3.23% | 0.1486 ns | 0.1821 ns | -18.38% |
| tt_n40C_1v60 | iso_sleep | rise | fall | 1.1290 ns | 1.1748 ns | -3.90% | 0.2042 ns | 0.2045 ns | -0.15% |
| tt_n40C_1v60 | iso_sleep | fall | rise | 1.2330 ns | 1.2353 ns | -0.19% | 0.2828 ns | 0.2886 ns | -2.02% |
| tt_n40C_1v60 | aon_ls | rise | fall | 1.1100 ns | 1.1624 ns | -4.51% | 0.1511 ns | 0.1433 ns | 5.42% |
| tt_n40C_1v60 | aon_ls | fall | rise | 1.1910 ns | 1.2333 ns | -3.43% | 0.3931 ns | 0.3974 ns | -1.09% |
| tt_060C_1v50 | iso_a | rise | fall | 1.2680 ns | 1.2901 ns | -1.72% | 0.1578 ns | 0.1939 ns | -18.61% |
| tt_060C_1v50 | iso_a | fall | rise | 1.1920 ns | 1.2222 ns | -2.47% | 0.1551 ns | 0.1970 ns | -21.27% |
| tt_060C_1v50 | iso_sleep | rise | fall | 1.2080 ns | 1.2610 ns | -4.20% | 0.2546 ns | 0.2568 ns | -0.87% |
| tt_060C_1v50 | iso_sleep | fall | rise | 1.2320 ns | 1.2495 ns | -1.40% | 0.2641 ns | 0.2743 ns | -3.72% |
| tt_060C_1v50 | aon_ls | rise | fall | 1.1650 ns | 1.2337 ns | -5.57% | 0.1794 ns | 0.1761 ns | 1.90% |
| tt_060C_1v50 | aon_ls | fall | rise | 1.1930 ns | 1.2452 ns | -4.19% | 0.3681 ns | 0.3792 ns | -2.93% |
| tt_150C_1v80 | iso_a | rise | fall | 0.8217 ns | 0.8318 ns | -1.21% | 0.1342 ns | 0.1589 ns | -15.53% |
| tt_150C_1v80 | iso_a | fall | rise | 0.8609 ns | 0.8589 ns | 0.24% | 0.1377 ns | 0.1519 ns | -9.36% |
| tt_150C_1v80 | iso_sleep | rise | fall | 0.8529 ns | 0.8791 ns | -2.98% | 0.2244 ns | 0.2286 ns | -1.85% |
| tt_150C_1v80 | iso_sleep | fall | rise | 0.8168 ns | 0.8217 ns | -0.60% | 0.1752 ns | 0.1840 ns | -4.79% |
| tt_150C_1v80 | aon_ls | rise | fall | 0.8430 ns | 0.8805 ns | -4.26% | 0.1589 ns | 0.1568 ns | 1.34% |
| tt_150C_1v80 | aon_ls | fall | rise | 0.8507 ns | 0.8705 ns | -2.27% | 0.2464 ns | 0.2583 ns | -4.60% |
| tt_150C_1v40 | iso_a | rise | fall | 1.2950 ns | 1.3253 ns | -2.28% | 0.1758 ns | 0.2208 ns | -20.37% |
| tt_150C_1v40 | iso_a | fall | rise | 1.3010 ns | 1.3119 ns | -0.83% | 0.1811 ns | 0.2194 ns | -17.45% |
| tt_150C_1v40 | iso_sleep | rise | fall | 1.2980 ns | 1.3505 ns | -3.89% | 0.3065 ns | 0.3098 ns | -1.06% |
| tt_150C_1v40 | iso_sleep | fall | rise | 1.2610 ns | 1.2818 ns | -1.62% | 0.2596 ns | 0.2718 ns | -4.49% |
| tt_150C_1v40 | aon_ls | rise | fall | 1.2460 ns | 1.3163 ns | -5.34% | 0.2129 ns | 0.2120 ns | 0.43% |
| tt_150C_1v40 | aon_ls | fall | rise | 1.2330 ns | 1.2783 ns | -3.55% | 0.3622 ns | 0.3763 ns | -3.74% |
| ss_100C_1v60 | iso_a | rise | fall | 1.3360 ns | 1.3633 ns | -2.00% | 0.1842 ns | 0.2263 ns | -18.62% |
| ss_100C_1v60 | iso_a | fall | rise | 1.3670 ns | 1.3849 ns | -1.29% | 0.1732 ns | 0.2146 ns | -19.28% |
| ss_100C_1v60 | iso_sleep | rise | fall | 1.3690 ns | 1.4183 ns | -3.48% | 0.3219 ns | 0.3233 ns | -0.45% |
| ss_100C_1v60 | iso_sleep | fall | rise | 1.3120 ns | 1.3304 ns | -1.39% | 0.2649 ns | 0.2748 ns | -3.62% |
| ss_n40C_1v44 | iso_a | rise | fall | 2.7200 ns | 2.7146 ns | 0.20% | 0.2330 ns | 0.2780 ns | -16.17% |
| ss_n40C_1v44 | iso_a | fall | rise | 1.9300 ns | 2.0358 ns | -5.19% | 0.2895 ns | 0.3302 ns | -12.34% |
| ss_n40C_1v44 | iso_sleep | rise | fall | 2.0780 ns | 2.1845 ns | -4.88% | 0.3278 ns | 0.3284 ns | -0.19% |
| ss_n40C_1v44 | iso_sleep | fall | rise | 2.4080 ns | 2.4043 ns | 0.16% | 0.5778 ns | 0.5686 ns | 1.62% |
| ss_150C_1v60 | iso_a | rise | fall | 1.2700 ns | 1.2905 ns | -1.59% | 0.1901 ns | 0.2330 ns | -18.41% |
| ss_150C_1v60 | iso_a | fall | rise | 1.3560 ns | 1.3566 ns | -0.05% | 0.1849 ns | 0.2167 ns | -14.68% |
| ss_150C_1v60 | iso_sleep | rise | fall | 1.3460 ns | 1.3874 ns | -2.98% | 0.3406 ns | 0.3429 ns | -0.67% |
| ss_150C_1v60 | iso_sleep | fall | rise | 1.2580 ns | 1.2688 ns | -0.85% | 0.2488 ns | 0.2581 ns | -3.58% |
| ff_n40C_1v95 | iso_a | rise | fall | 0.6923 ns | 0.6959 ns | -0.52% | 0.1021 ns | 0.1129 ns | -9.54% |
| ff_n40C_1v95 | iso_a | fall | rise | 0.6167 ns | 0.6237 ns | -1.12% | 0.1012 ns | 0.1189 ns | -14.89% |
| ff_n40C_1v95 | iso_sleep | rise | fall | 0.6283 ns | 0.6457 ns | -2.70% | 0.1329 ns | 0.1344 ns | -1.15% |
| ff_n40C_1v95 | iso_sleep | fall | rise | 0.6897 ns | 0.6892 ns | 0.07% | 0.1754 ns | 0.1804 ns | -2.76% |
| ff_n40C_1v95 | aon_ls | rise | fall | 0.6539 ns | 0.6764 ns | -3.33% | 0.1102 ns | 0.1017 ns | 8.36% |
| ff_n40C_1v95 | aon_ls | fall | rise | 0.7372 ns | 0.7512 ns | -1.86% | 0.2460 ns | 0.2532 ns | -2.86% |
| ff_150C_1v95 | iso_a | rise | fall | 0.7460 ns | 0.7505 ns | -0.60% | 0.1184 ns | 0.1310 ns | -9.64% |
| ff_150C_1v95 | iso_a | fall | rise | 0.6556 ns | 0.6564 ns | -0.12% | 0.1233 ns | 0.1361 ns | -9.38% |
| ff_150C_1v95 | iso_sleep | rise | fall | 0.6806 ns | 0.6952 ns | -2.11% | 0.1729 ns | 0.1764 ns | -1.99% |
| ff_150C_1v95 | iso_sleep | fall | rise | 0.6948 ns | 0.6973 ns | -0.36% | 0.1768 ns | 0.1816 ns | -2.63% |
| ff_150C_1v95 | aon_ls | rise | fall | 0.7008 ns | 0.7208 ns | -2.77% | 0.1319 ns | 0.1296 ns | 1.81% |
| ff_150C_1v95 | aon_ls | fall | rise | 0.7488 ns | 0.7643 ns | -2.03% | 0.2489 ns | 0.2523 ns | -1.35% |
