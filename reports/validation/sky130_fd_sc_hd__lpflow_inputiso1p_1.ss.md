# Validation of sky130_fd_sc_hd__lpflow_inputiso1p_1, process ss

Written by `amtis validate` from validation run c2e749ccfb611e17 (565 s). Training run 1d6c34eaf3e4b8cc, index 11 slews x 12 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 8264 predicted comparisons, worst 0.904 of the share; median signed error -0.117%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.633 | A to X, 1.5000 ns, 0.0011 pF | ss_150C_1v64 | 0.71400 | 0.70069 |
| cell_rise | 0.600 | A to X, 1.5000 ns, 0.0580 pF | ss_150C_1v64 | 0.79691 | 0.78282 |
| fall_capacitance | 0.070 | SLEEP | ss_087C_1v46 | 0.00100 | 0.00100 |
| fall_transition | 0.904 | A to X, 0.5747 ns, 0.0005 pF | ss_n19C_1v69 | 0.03462 | 0.03371 |
| max_capacitance | 0.321 | X | ss_023C_1v58 | 0.08819 | 0.08735 |
| rise_capacitance | 0.082 | A | ss_n40C_1v55 | 0.00098 | 0.00098 |
| rise_transition | 0.548 | A to X, 1.5000 ns, 0.0016 pF | ss_108C_1v63 | 0.06239 | 0.06344 |

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 80 predicted comparisons, 0 marked direct, worst 0.051 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_overdrive v^2t vt^2 | 0.152 | 0.0512 | ss_087C_1v46 | 10.2499 | 10.1986 |
| I1 | 5 | log inverse_vdd v^2t vt^2 | 0.150 | 0.0430 | ss_087C_1v46 | 13.6126 | 13.5696 |
| I1 | 10 | log inverse_overdrive v^3 vt^2 | 0.112 | 0.0233 | ss_n19C_1v69 | 23.1725 | 23.1958 |
| I1 | 20 | log log_overdrive v^3 v^2t vt^2 | 0.097 | 0.0236 | ss_108C_1v63 | 34.2325 | 34.2089 |
| I1 | 50 | log vdd v^2t vt^2 | 0.105 | 0.0193 | ss_066C_1v74 | 68.1295 | 68.1102 |
| I2 | 2 | log inverse_overdrive v^2t vt^2 | 0.121 | 0.0446 | ss_087C_1v46 | 9.4577 | 9.4131 |
| I2 | 5 | log inverse_vdd v^2t vt^2 | 0.125 | 0.0358 | ss_087C_1v46 | 12.4292 | 12.3933 |
| I2 | 10 | log inverse_overdrive v^3 vt^2 | 0.109 | 0.0213 | ss_108C_1v63 | 21.6765 | 21.6552 |
| I2 | 20 | log vdd v^2t vt^2 | 0.107 | 0.0193 | ss_108C_1v63 | 31.4478 | 31.4286 |
| I2 | 50 | log inverse_vdd v^3 vt^2 | 0.104 | 0.0208 | ss_n19C_1v69 | 59.2303 | 59.2511 |

Entries marked direct, simulated at every written corner: 28 of 1060.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 132 |
| A to X | cell_rise | 0 | 132 |
| A to X | fall_transition | 17 | 132 |
| A to X | rise_transition | 4 | 132 |
| SLEEP to X | cell_fall | 0 | 132 |
| SLEEP to X | cell_rise | 0 | 132 |
| SLEEP to X | fall_transition | 4 | 132 |
| SLEEP to X | rise_transition | 3 | 132 |
| pins | fall_capacitance | 0 | 2 |
| pins | rise_capacitance | 0 | 2 |

| corner | note |
|---|---|
| ss_100C_1v60 | inside the trained range, which reaches 150 C |
| ss_n40C_1v44 | inside the trained range, which reaches 150 C |
| ss_150C_1v60 | extrapolated above 125 C; the surfaces are trained to 150 C |
