# Validation of sky130_fd_sc_hd__lpflow_inputiso1p_1, process ss

Written by `amtis validate` from validation run 19f4c759d57904c3 (540 s). Training run 172d0af931a2cc9b, index 11 slews x 12 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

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

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 80 predicted comparisons, 0 marked direct, worst 0.051 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_overdrive v^2t vt^2 | 0.152 | 0.0512 | ss_087C_1v46 | 10.2499 | 10.1986 |
| I1 | 5 | log inverse_vdd v^2t vt^2 | 0.150 | 0.0430 | ss_087C_1v46 | 13.6126 | 13.5696 |
| I1 | 10 | log inverse_overdrive v^3 vt^2 | 0.112 | 0.0233 | ss_n19C_1v69 | 23.1725 | 23.1958 |
| I1 | 20 | log log_overdrive v^3 v^2t vt^2 | 0.097 | 0.0236 | ss_108C_1v63 | 34.2325 | 34.2089 |
| I1 | 50 | log vdd v^2t vt^2 | 0.105 | 0.0192 | ss_066C_1v74 | 68.1218 | 68.1026 |
| I2 | 2 | log inverse_overdrive v^2t vt^2 | 0.121 | 0.0446 | ss_087C_1v46 | 9.4577 | 9.4131 |
| I2 | 5 | log inverse_vdd v^2t vt^2 | 0.125 | 0.0358 | ss_087C_1v46 | 12.4292 | 12.3933 |
| I2 | 10 | log inverse_overdrive v^3 vt^2 | 0.109 | 0.0213 | ss_108C_1v63 | 21.6765 | 21.6552 |
| I2 | 20 | log vdd v^2t vt^2 | 0.107 | 0.0193 | ss_108C_1v63 | 31.4478 | 31.4286 |
| I2 | 50 | log inverse_vdd v^3 vt^2 | 0.104 | 0.0209 | ss_n19C_1v69 | 59.2084 | 59.2293 |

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
