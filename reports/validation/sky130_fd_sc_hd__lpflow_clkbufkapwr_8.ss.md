# Validation of sky130_fd_sc_hd__lpflow_clkbufkapwr_8, process ss

Written by `amtis validate` from validation run dea98d6d27a478cb (760 s). Training run 09380f24f2727b89, index 10 slews x 11 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 3336 predicted comparisons, worst 0.874 of the share; median signed error -0.076%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.474 | A to X, 0.7332 ns, 0.0005 pF | ss_150C_1v64 | 0.37534 | 0.37007 |
| cell_rise | 0.465 | A to X, 1.1166 ns, 1.1161 pF | ss_023C_1v58 | 2.21195 | 2.24322 |
| fall_capacitance | 0.061 | A | ss_002C_1v52 | 0.00310 | 0.00310 |
| fall_transition | 0.874 | A to X, 0.7332 ns, 0.0136 pF | ss_n40C_1v55 | 0.04543 | 0.04427 |
| max_capacitance | 0.320 | X | ss_023C_1v58 | 0.70468 | 0.69797 |
| rise_capacitance | 0.055 | A | ss_087C_1v46 | 0.00322 | 0.00322 |
| rise_transition | 0.718 | A to X, 0.5458 ns, 0.0005 pF | ss_108C_1v63 | 0.03322 | 0.03395 |

Entries marked direct, simulated at every written corner: 26 of 442.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 110 |
| A to X | cell_rise | 0 | 110 |
| A to X | fall_transition | 18 | 110 |
| A to X | rise_transition | 8 | 110 |
| pins | fall_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| ss_100C_1v60 | inside the trained range, which reaches 150 C |
| ss_n40C_1v44 | inside the trained range, which reaches 150 C |
| ss_150C_1v60 | extrapolated above 125 C; the surfaces are trained to 150 C |
