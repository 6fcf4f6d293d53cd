# Library report

Written by `amtis report` from the validation files of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, sky130_fd_sc_hd__lpflow_inputiso1p_1 (sky130_fd_sc_hd__lpflow_clkinvkapwr_2 tt training run cb790672ea450c06, sky130_fd_sc_hd__lpflow_inputiso1p_1 tt training run 9acb5d69574065f6) and from the arcs items of build/signoff/sample/report.json. A predicted entry is held to its share of the bound (3% or 1 ps) at every validation point, and the median signed error (predicted minus simulated, over the simulated magnitude) of a process to 1%. Signoff's arcs items are judged by signoff against 5% or 2 ps. The histograms have bins of 0.5% from -3% to 3%, and a value on a bin edge is counted in the bin above it.

## Validation points

| class | tables | process | predicted | direct | worst of the share | entry | point | median signed error |
|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | tt | 327 | 9 | 0.52 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_rise A to X at 1.1166 ns, 1.92 fF | tt_066C_1v88 | -0.101% |
| positive-unate combinational | transitions | tt | 293 | 43 | 0.67 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition A to X at 1.5000 ns, 3.55 fF | tt_150C_1v69 | -0.107% |
| negative-unate combinational | delays | tt | 344 | 48 | 0.81 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 cell_rise A to Y at 0.9249 ns, 6.51 fF | tt_150C_1v69 | -0.012% |
| negative-unate combinational | transitions | tt | 348 | 44 | 0.85 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 rise_transition A to Y at 0.1752 ns, 0.50 fF | tt_150C_1v69 | -0.027% |
| isolation enable | delays | tt | 331 | 5 | 0.51 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_fall SLEEP to X at 0.5458 ns, 0.50 fF | tt_150C_1v69 | -0.137% |
| isolation enable | transitions | tt | 304 | 32 | 0.71 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition SLEEP to X at 0.5458 ns, 0.83 fF | tt_n40C_1v44 | -0.101% |

| class | tables | process | < -3.0 | -3.0 to -2.5 | -2.5 to -2.0 | -2.0 to -1.5 | -1.5 to -1.0 | -1.0 to -0.5 | -0.5 to 0.0 | 0.0 to 0.5 | 0.5 to 1.0 | 1.0 to 1.5 | 1.5 to 2.0 | 2.0 to 2.5 | 2.5 to 3.0 | >= 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | tt | 0 | 0 | 0 | 1 | 2 | 137 | 1366 | 905 | 199 | 6 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | tt | 0 | 0 | 0 | 17 | 56 | 216 | 1105 | 794 | 121 | 24 | 10 | 1 | 0 | 0 |
| negative-unate combinational | delays | tt | 0 | 0 | 1 | 5 | 14 | 164 | 1253 | 1088 | 207 | 19 | 1 | 0 | 0 | 0 |
| negative-unate combinational | transitions | tt | 2 | 5 | 13 | 33 | 121 | 251 | 1070 | 1081 | 121 | 55 | 18 | 9 | 3 | 2 |
| isolation enable | delays | tt | 0 | 0 | 0 | 0 | 25 | 227 | 1333 | 761 | 272 | 29 | 1 | 0 | 0 | 0 |
| isolation enable | transitions | tt | 0 | 0 | 2 | 9 | 59 | 232 | 1155 | 814 | 131 | 23 | 6 | 1 | 0 | 0 |

![tt positive-unate combinational delays](figures/validation_tt_positive_unate_combinational_delays.svg)
![tt positive-unate combinational transitions](figures/validation_tt_positive_unate_combinational_transitions.svg)
![tt negative-unate combinational delays](figures/validation_tt_negative_unate_combinational_delays.svg)
![tt negative-unate combinational transitions](figures/validation_tt_negative_unate_combinational_transitions.svg)
![tt isolation enable delays](figures/validation_tt_isolation_enable_delays.svg)
![tt isolation enable transitions](figures/validation_tt_isolation_enable_transitions.svg)

## Regression points, reported apart

| class | tables | process | predicted | direct | worst of the share | entry | point | median signed error |
|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | tt | 327 | 9 | 0.26 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_fall A to X at 1.5000 ns, 0.50 fF | tt_n40C_1v58 | 0.313% |
| positive-unate combinational | transitions | tt | 293 | 43 | 0.69 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition A to X at 0.5458 ns, 2.68 fF | tt_n40C_1v58 | 0.505% |
| negative-unate combinational | delays | tt | 344 | 48 | 0.33 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 cell_rise A to Y at 0.7332 ns, 46.22 fF | tt_n40C_1v58 | 0.049% |
| negative-unate combinational | transitions | tt | 348 | 44 | 0.71 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2 rise_transition A to Y at 0.1752 ns, 2.44 fF | tt_n40C_1v58 | 0.444% |
| isolation enable | delays | tt | 331 | 5 | 0.23 | sky130_fd_sc_hd__lpflow_inputiso1p_1 cell_fall SLEEP to X at 0.3584 ns, 0.50 fF | tt_n40C_1v58 | 0.328% |
| isolation enable | transitions | tt | 304 | 32 | 0.91 | sky130_fd_sc_hd__lpflow_inputiso1p_1 fall_transition SLEEP to X at 0.5458 ns, 0.83 fF | tt_n40C_1v58 | 0.509% |

| class | tables | process | < -3.0 | -3.0 to -2.5 | -2.5 to -2.0 | -2.0 to -1.5 | -1.5 to -1.0 | -1.0 to -0.5 | -0.5 to 0.0 | 0.0 to 0.5 | 0.5 to 1.0 | 1.0 to 1.5 | 1.5 to 2.0 | 2.0 to 2.5 | 2.5 to 3.0 | >= 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | tt | 0 | 0 | 0 | 0 | 0 | 9 | 61 | 203 | 54 | 0 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | tt | 0 | 0 | 0 | 0 | 0 | 0 | 13 | 125 | 129 | 12 | 13 | 1 | 0 | 0 |
| negative-unate combinational | delays | tt | 0 | 0 | 0 | 0 | 0 | 5 | 85 | 176 | 78 | 0 | 0 | 0 | 0 | 0 |
| negative-unate combinational | transitions | tt | 0 | 0 | 0 | 0 | 1 | 0 | 13 | 168 | 107 | 30 | 21 | 6 | 0 | 2 |
| isolation enable | delays | tt | 0 | 0 | 0 | 0 | 0 | 2 | 27 | 237 | 65 | 0 | 0 | 0 | 0 | 0 |
| isolation enable | transitions | tt | 0 | 0 | 0 | 0 | 0 | 0 | 11 | 130 | 137 | 12 | 11 | 2 | 1 | 0 |

![tt positive-unate combinational delays](figures/regression_tt_positive_unate_combinational_delays.svg)
![tt positive-unate combinational transitions](figures/regression_tt_positive_unate_combinational_transitions.svg)
![tt negative-unate combinational delays](figures/regression_tt_negative_unate_combinational_delays.svg)
![tt negative-unate combinational transitions](figures/regression_tt_negative_unate_combinational_transitions.svg)
![tt isolation enable delays](figures/regression_tt_isolation_enable_delays.svg)
![tt isolation enable transitions](figures/regression_tt_isolation_enable_transitions.svg)

## Signoff's arcs items

| corner | class | tables | items | worst of 5% or 2 ps | item | table | ngspice | median signed error |
|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | positive-unate combinational | delays | 4 | 0.10 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/delay/A-X/rise | 118.2 ps | 117.6 ps | -0.058% |
| tt_025C_1v80 | positive-unate combinational | transitions | 4 | 0.30 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/slew/A-X/rise/between | 39.7 ps | 40.4 ps | -1.146% |
| tt_025C_1v80 | negative-unate combinational | delays | 4 | 0.12 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_025C_1v80/delay/A-Y/rise/between | 260.9 ps | 259.3 ps | -0.254% |
| tt_025C_1v80 | negative-unate combinational | transitions | 4 | 0.35 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_025C_1v80/slew/A-Y/rise/between | 171.5 ps | 174.5 ps | -0.828% |
| tt_025C_1v80 | isolation enable | delays | 4 | 0.15 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/delay/SLEEP-X/fall | 156.2 ps | 157.4 ps | -0.614% |
| tt_025C_1v80 | isolation enable | transitions | 4 | 0.17 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_025C_1v80/slew/SLEEP-X/fall | 28.7 ps | 29.0 ps | -0.898% |
| tt_060C_1v50 | positive-unate combinational | delays | 4 | 0.08 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_060C_1v50/delay/A-X/rise | 161.4 ps | 162.0 ps | -0.258% |
| tt_060C_1v50 | positive-unate combinational | transitions | 4 | 0.26 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_060C_1v50/slew/A-X/rise/between | 43.2 ps | 43.8 ps | -0.707% |
| tt_060C_1v50 | negative-unate combinational | delays | 4 | 0.16 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_060C_1v50/delay/A-Y/fall/between | 137.1 ps | 138.2 ps | -0.424% |
| tt_060C_1v50 | negative-unate combinational | transitions | 4 | 0.38 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_060C_1v50/slew/A-Y/fall/between | 110.9 ps | 113.0 ps | -0.742% |
| tt_060C_1v50 | isolation enable | delays | 4 | 0.23 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_060C_1v50/delay/SLEEP-X/fall | 579.4 ps | 586.1 ps | -0.783% |
| tt_060C_1v50 | isolation enable | transitions | 4 | 0.17 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_060C_1v50/slew/SLEEP-X/rise | 483.4 ps | 487.4 ps | -0.648% |
| tt_100C_1v80 | positive-unate combinational | delays | 4 | 0.15 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_100C_1v80/delay/A-X/fall | 388.2 ps | 385.2 ps | 0.362% |
| tt_100C_1v80 | positive-unate combinational | transitions | 4 | 0.23 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_100C_1v80/slew/A-X/rise | 34.6 ps | 35.1 ps | -0.484% |
| tt_100C_1v80 | negative-unate combinational | delays | 4 | 0.14 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_100C_1v80/delay/A-Y/rise | 95.1 ps | 94.4 ps | -0.082% |
| tt_100C_1v80 | negative-unate combinational | transitions | 4 | 0.35 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_100C_1v80/slew/A-Y/rise | 90.0 ps | 88.4 ps | -0.129% |
| tt_100C_1v80 | isolation enable | delays | 4 | 0.11 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_100C_1v80/delay/SLEEP-X/fall/between | 182.8 ps | 183.8 ps | -0.064% |
| tt_100C_1v80 | isolation enable | transitions | 4 | 0.11 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_100C_1v80/slew/SLEEP-X/rise | 33.5 ps | 33.7 ps | -0.083% |
| tt_150C_1v40 (extrapolated) | positive-unate combinational | delays | 4 | 0.10 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v40/delay/A-X/fall/between | 436.6 ps | 438.9 ps | -0.285% |
| tt_150C_1v40 (extrapolated) | positive-unate combinational | transitions | 4 | 0.13 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v40/slew/A-X/rise | 477.0 ps | 480.1 ps | -0.446% |
| tt_150C_1v40 (extrapolated) | negative-unate combinational | delays | 4 | 0.08 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v40/delay/A-Y/rise/between | 164.1 ps | 164.7 ps | -0.211% |
| tt_150C_1v40 (extrapolated) | negative-unate combinational | transitions | 4 | 0.39 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v40/slew/A-Y/rise/between | 141.1 ps | 144.0 ps | -0.800% |
| tt_150C_1v40 (extrapolated) | isolation enable | delays | 4 | 0.10 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v40/delay/SLEEP-X/fall/between | 603.8 ps | 606.8 ps | -0.216% |
| tt_150C_1v40 (extrapolated) | isolation enable | transitions | 4 | 0.08 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v40/slew/SLEEP-X/rise | 49.4 ps | 49.6 ps | -0.102% |
| tt_150C_1v80 (extrapolated) | positive-unate combinational | delays | 4 | 0.13 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v80/delay/A-X/rise/between | 92.1 ps | 92.7 ps | 0.156% |
| tt_150C_1v80 (extrapolated) | positive-unate combinational | transitions | 4 | 0.06 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v80/slew/A-X/rise/between | 57.6 ps | 57.5 ps | 0.080% |
| tt_150C_1v80 (extrapolated) | negative-unate combinational | delays | 4 | 0.27 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v80/delay/A-Y/fall/between | 81.9 ps | 83.0 ps | -0.490% |
| tt_150C_1v80 (extrapolated) | negative-unate combinational | transitions | 4 | 0.23 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_150C_1v80/slew/A-Y/rise/between | 234.7 ps | 237.4 ps | -0.560% |
| tt_150C_1v80 (extrapolated) | isolation enable | delays | 4 | 0.16 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v80/delay/SLEEP-X/rise | 102.0 ps | 102.8 ps | -0.457% |
| tt_150C_1v80 (extrapolated) | isolation enable | transitions | 4 | 0.14 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_150C_1v80/slew/SLEEP-X/fall | 88.7 ps | 89.4 ps | -0.303% |
| tt_n40C_1v60 | positive-unate combinational | delays | 4 | 0.14 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_1v60/delay/A-X/rise/between | 126.0 ps | 126.9 ps | 0.043% |
| tt_n40C_1v60 | positive-unate combinational | transitions | 4 | 0.12 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_1v60/slew/A-X/fall | 62.0 ps | 61.7 ps | 0.225% |
| tt_n40C_1v60 | negative-unate combinational | delays | 4 | 0.10 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_n40C_1v60/delay/A-Y/rise | 1098.7 ps | 1093.4 ps | 0.272% |
| tt_n40C_1v60 | negative-unate combinational | transitions | 4 | 0.12 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/tt_n40C_1v60/slew/A-Y/fall | 78.9 ps | 78.4 ps | 0.113% |
| tt_n40C_1v60 | isolation enable | delays | 4 | 0.19 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_1v60/delay/SLEEP-X/rise/between | 105.3 ps | 106.3 ps | -0.343% |
| tt_n40C_1v60 | isolation enable | transitions | 4 | 0.06 | sky130_fd_sc_hd__lpflow_inputiso1p_1/tt_n40C_1v60/slew/SLEEP-X/rise | 57.9 ps | 57.7 ps | 0.184% |

Over every corner:

| class | tables | < -3.0 | -3.0 to -2.5 | -2.5 to -2.0 | -2.0 to -1.5 | -1.5 to -1.0 | -1.0 to -0.5 | -0.5 to 0.0 | 0.0 to 0.5 | 0.5 to 1.0 | 1.0 to 1.5 | 1.5 to 2.0 | 2.0 to 2.5 | 2.5 to 3.0 | >= 3.0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| positive-unate combinational | delays | 0 | 0 | 0 | 0 | 0 | 3 | 11 | 8 | 2 | 0 | 0 | 0 | 0 | 0 |
| positive-unate combinational | transitions | 0 | 0 | 0 | 1 | 3 | 6 | 8 | 5 | 1 | 0 | 0 | 0 | 0 | 0 |
| negative-unate combinational | delays | 0 | 0 | 0 | 0 | 2 | 1 | 12 | 7 | 2 | 0 | 0 | 0 | 0 | 0 |
| negative-unate combinational | transitions | 0 | 0 | 0 | 3 | 3 | 8 | 6 | 2 | 1 | 0 | 1 | 0 | 0 | 0 |
| isolation enable | delays | 0 | 0 | 0 | 0 | 2 | 6 | 12 | 3 | 1 | 0 | 0 | 0 | 0 | 0 |
| isolation enable | transitions | 0 | 0 | 0 | 0 | 2 | 8 | 4 | 8 | 2 | 0 | 0 | 0 | 0 | 0 |

![arcs positive-unate combinational delays](figures/arcs_positive_unate_combinational_delays.svg)
![arcs positive-unate combinational transitions](figures/arcs_positive_unate_combinational_transitions.svg)
![arcs negative-unate combinational delays](figures/arcs_negative_unate_combinational_delays.svg)
![arcs negative-unate combinational transitions](figures/arcs_negative_unate_combinational_transitions.svg)
![arcs isolation enable delays](figures/arcs_isolation_enable_delays.svg)
![arcs isolation enable transitions](figures/arcs_isolation_enable_transitions.svg)
