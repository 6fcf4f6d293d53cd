# Validation of sky130_fd_sc_hd__lpflow_inputiso1p_1, process tt

Written by `amtis validate` from validation run c2e749ccfb611e17 (565 s). Training run 1d6c34eaf3e4b8cc, index 12 slews x 14 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 11340 predicted comparisons, worst 0.916 of the share; median signed error -0.051%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.501 | SLEEP to X, 0.5747 ns, 0.0016 pF | tt_150C_1v69 | 0.31471 | 0.31005 |
| cell_rise | 0.490 | A to X, 1.1311 ns, 0.0016 pF | tt_066C_1v88 | 0.07472 | 0.07583 |
| fall_capacitance | 0.044 | A | tt_n40C_1v44 | 0.00100 | 0.00100 |
| fall_transition | 0.730 | A to X, 0.5747 ns, 0.0022 pF | tt_n40C_1v44 | 0.05465 | 0.05588 |
| max_capacitance | 0.167 | X | tt_023C_1v67 | 0.12415 | 0.12354 |
| rise_capacitance | 0.066 | A | tt_087C_1v54 | 0.00107 | 0.00108 |
| rise_transition | 0.603 | SLEEP to X, 0.9466 ns, 0.0011 pF | tt_150C_1v69 | 0.04109 | 0.04036 |

Regression points, spent points where a miss was measured, held to the same share:

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.257 | A to X, 1.5000 ns, 0.0005 pF | tt_n40C_1v58 | 0.89633 | 0.90329 |
| cell_rise | 0.228 | SLEEP to X, 0.3873 ns, 0.0680 pF | tt_n40C_1v58 | 0.94627 | 0.93985 |
| fall_capacitance | 0.057 | SLEEP | tt_n40C_1v58 | 0.00101 | 0.00101 |
| fall_transition | 0.916 | A to X, 0.5747 ns, 0.0022 pF | tt_n40C_1v58 | 0.04427 | 0.04308 |
| max_capacitance | 0.179 | X | tt_n40C_1v58 | 0.09379 | 0.09429 |
| rise_capacitance | 0.030 | SLEEP | tt_n40C_1v58 | 0.00101 | 0.00101 |
| rise_transition | 0.602 | A to X, 0.7622 ns, 0.0008 pF | tt_n40C_1v58 | 0.03174 | 0.03113 |

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 90 predicted comparisons, 0 marked direct, worst 0.068 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log log_overdrive v^2t vt^2 | 0.171 | 0.0676 | tt_087C_1v54 | 13.6378 | 13.5702 |
| I1 | 5 | log inverse_vdd v^3 v^2t vt^2 | 0.113 | 0.0434 | tt_087C_1v54 | 17.4462 | 17.4028 |
| I1 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.127 | 0.0270 | tt_087C_1v54 | 23.0060 | 22.9790 |
| I1 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.121 | 0.0181 | tt_087C_1v54 | 32.9782 | 32.9601 |
| I1 | 50 | log log_overdrive v^3 v^2t vt^2 | 0.146 | 0.0213 | tt_n40C_1v44 | 49.4600 | 49.4387 |
| I2 | 2 | log inverse_vdd v^2t vt^2 | 0.158 | 0.0444 | tt_n19C_1v81 | 16.6428 | 16.6872 |
| I2 | 5 | log inverse_vdd v^3 v^2t vt^2 | 0.104 | 0.0382 | tt_087C_1v54 | 15.9817 | 15.9435 |
| I2 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.109 | 0.0267 | tt_n19C_1v81 | 26.6651 | 26.6918 |
| I2 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.093 | 0.0141 | tt_087C_1v54 | 30.2663 | 30.2522 |
| I2 | 50 | log log_overdrive v^3 v^2t vt^2 | 0.095 | 0.0219 | tt_n40C_1v44 | 46.9365 | 46.9146 |

Entries marked direct, simulated at every written corner: 89 of 1348.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 168 |
| A to X | cell_rise | 8 | 168 |
| A to X | fall_transition | 32 | 168 |
| A to X | rise_transition | 10 | 168 |
| SLEEP to X | cell_fall | 0 | 168 |
| SLEEP to X | cell_rise | 5 | 168 |
| SLEEP to X | fall_transition | 28 | 168 |
| SLEEP to X | rise_transition | 6 | 168 |
| pins | fall_capacitance | 0 | 2 |
| pins | rise_capacitance | 0 | 2 |

| corner | note |
|---|---|
| tt_025C_1v80 | inside the trained range, which reaches 150 C |
| tt_100C_1v80 | inside the trained range, which reaches 150 C |
| tt_n40C_1v60 | inside the trained range, which reaches 150 C |
| tt_060C_1v50 | inside the trained range, which reaches 150 C |
| tt_150C_1v80 | extrapolated above 125 C; the surfaces are trained to 150 C |
| tt_150C_1v40 | extrapolated above 125 C; the surfaces are trained to 150 C |
