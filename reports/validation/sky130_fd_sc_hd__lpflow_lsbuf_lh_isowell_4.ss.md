# Validation of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4, process ss

Written by `amtis validate` from validation run 8ab818992be0db6d (838 s). Training run a6594ea85e043be8, index 8 slews x 8 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 2048 predicted comparisons, worst 0.585 of the share; median signed error -0.045%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.557 | A to X, 0.3873 ns, 0.0005 pF | ss_150C_1v64 | 0.36174 | 0.35580 |
| cell_rise | 0.498 | A to X, 1.5000 ns, 0.5585 pF | ss_023C_1v58 | 2.28400 | 2.31861 |
| fall_capacitance | 0.022 | A | ss_n19C_1v69 | 0.00534 | 0.00534 |
| fall_transition | 0.523 | A to X, 1.5000 ns, 0.0500 pF | ss_n40C_1v55 | 0.10995 | 0.10825 |
| max_capacitance | 0.320 | X | ss_023C_1v58 | 0.35251 | 0.34916 |
| rise_capacitance | 0.035 | A | ss_066C_1v74 | 0.00548 | 0.00549 |
| rise_transition | 0.585 | A to X, 0.0464 ns, 0.0005 pF | ss_n40C_1v55 | 0.02240 | 0.02182 |

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 80 predicted comparisons, 0 marked direct, worst 0.136 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_overdrive v^3 v^2t vt^2 | 0.569 | 0.1363 | ss_087C_1v46 | 34.8960 | 34.7597 |
| I1 | 5 | log inverse_overdrive v^3 v^2t vt^2 | 0.542 | 0.1228 | ss_087C_1v46 | 38.7174 | 38.5946 |
| I1 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.544 | 0.1262 | ss_087C_1v46 | 44.6665 | 44.5403 |
| I1 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.478 | 0.1231 | ss_087C_1v46 | 55.4944 | 55.3713 |
| I1 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.429 | 0.0719 | ss_108C_1v63 | 106.9742 | 106.9023 |
| I2 | 2 | log inverse_overdrive v^3 v^2t vt^2 | 0.546 | 0.1284 | ss_087C_1v46 | 32.7660 | 32.6376 |
| I2 | 5 | log inverse_overdrive v^3 v^2t vt^2 | 0.522 | 0.1057 | ss_087C_1v46 | 35.8765 | 35.7708 |
| I2 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.461 | 0.1062 | ss_087C_1v46 | 40.9722 | 40.8660 |
| I2 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.374 | 0.0656 | ss_087C_1v46 | 50.6132 | 50.5476 |
| I2 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.323 | 0.0644 | ss_108C_1v63 | 97.7115 | 97.6471 |

Entries marked direct, simulated at every written corner: 3 of 258.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 3 | 64 |
| A to X | cell_rise | 0 | 64 |
| A to X | fall_transition | 0 | 64 |
| A to X | rise_transition | 0 | 64 |
| pins | fall_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| ss_100C_1v60 | inside the trained range, which reaches 150 C |
| ss_n40C_1v44 | inside the trained range, which reaches 150 C |
| ss_150C_1v60 | extrapolated above 125 C; the surfaces are trained to 150 C |
