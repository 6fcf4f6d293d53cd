# Validation of sky130_fd_sc_hd__lpflow_clkbufkapwr_8, process ss

Written by `amtis validate` from validation run e63ddcbac6bd25d3 (860 s). Training run a694447c7d22518b, index 10 slews x 10 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 3024 predicted comparisons, worst 0.856 of the share; median signed error -0.073%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.495 | A to X, 0.3873 ns, 0.0005 pF | ss_150C_1v64 | 0.27501 | 0.27099 |
| cell_rise | 0.467 | A to X, 1.1311 ns, 1.1170 pF | ss_023C_1v58 | 2.21685 | 2.24833 |
| fall_capacitance | 0.061 | A | ss_002C_1v52 | 0.00310 | 0.00310 |
| fall_transition | 0.856 | A to X, 0.7622 ns, 0.0158 pF | ss_n40C_1v55 | 0.04837 | 0.04716 |
| max_capacitance | 0.320 | X | ss_023C_1v58 | 0.70470 | 0.69800 |
| rise_capacitance | 0.055 | A | ss_087C_1v46 | 0.00322 | 0.00322 |
| rise_transition | 0.749 | A to X, 0.7622 ns, 0.0016 pF | ss_108C_1v63 | 0.04175 | 0.04271 |

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 24 predicted comparisons, 56 marked direct, worst 0.228 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.297 | 0.3391 | ss_087C_1v46 | 68.3837 | 68.0446 |
| I1 | 5 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.195 | 0.2994 | ss_087C_1v46 | 72.3411 | 72.0417 |
| I1 | 10 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.144 | 0.2715 | ss_087C_1v46 | 78.6636 | 78.3921 |
| I1 | 20 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.115 | 0.2244 | ss_087C_1v46 | 90.4565 | 90.2321 |
| I1 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.979 | 0.2160 | ss_087C_1v46 | 122.2129 | 121.9969 |
| I2 | 2 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.188 | 0.3073 | ss_087C_1v46 | 64.8836 | 64.5763 |
| I2 | 5 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.109 | 0.2701 | ss_087C_1v46 | 67.8546 | 67.5846 |
| I2 | 10 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.057 | 0.2268 | ss_087C_1v46 | 72.9217 | 72.6949 |
| I2 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.977 | 0.2283 | ss_087C_1v46 | 82.9805 | 82.7522 |
| I2 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.758 | 0.1571 | ss_087C_1v46 | 111.4104 | 111.2533 |

Entries marked direct, simulated at every written corner: 25 of 402.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 100 |
| A to X | cell_rise | 0 | 100 |
| A to X | fall_transition | 18 | 100 |
| A to X | rise_transition | 7 | 100 |
| pins | fall_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| ss_100C_1v60 | inside the trained range, which reaches 150 C |
| ss_n40C_1v44 | inside the trained range, which reaches 150 C |
| ss_150C_1v60 | extrapolated above 125 C; the surfaces are trained to 150 C |
