# Validation of sky130_fd_sc_hd__lpflow_inputiso1p_1, process ss

Written by `amtis validate` from validation run 025069de7b608e0e (429 s). Training run 96d9d145cc169830, index 11 slews x 12 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 8304 predicted comparisons, worst 0.909 of the share; median signed error -0.121%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.629 | A to X, 1.5000 ns, 0.0008 pF | ss_150C_1v64 | 0.70809 | 0.69497 |
| cell_rise | 0.594 | A to X, 1.5000 ns, 0.0625 pF | ss_150C_1v64 | 0.83738 | 0.82272 |
| fall_capacitance | 0.094 | SLEEP | ss_002C_1v52 | 0.00097 | 0.00098 |
| fall_transition | 0.909 | A to X, 1.1166 ns, 0.0040 pF | ss_n40C_1v55 | 0.07160 | 0.06970 |
| max_capacitance | 0.321 | X | ss_023C_1v58 | 0.08819 | 0.08735 |
| rise_capacitance | 0.047 | A | ss_066C_1v74 | 0.00105 | 0.00105 |
| rise_transition | 0.633 | A to X, 0.0856 ns, 0.0005 pF | ss_n40C_1v55 | 0.02570 | 0.02506 |

Entries marked direct, simulated at every written corner: 23 of 1060.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 132 |
| A to X | cell_rise | 0 | 132 |
| A to X | fall_transition | 14 | 132 |
| A to X | rise_transition | 4 | 132 |
| SLEEP to X | cell_fall | 0 | 132 |
| SLEEP to X | cell_rise | 0 | 132 |
| SLEEP to X | fall_transition | 3 | 132 |
| SLEEP to X | rise_transition | 2 | 132 |
| pins | fall_capacitance | 0 | 2 |
| pins | rise_capacitance | 0 | 2 |

| corner | note |
|---|---|
| ss_100C_1v60 | inside the trained range, which reaches 150 C |
| ss_n40C_1v44 | inside the trained range, which reaches 150 C |
| ss_150C_1v60 | extrapolated above 125 C; the surfaces are trained to 150 C |
