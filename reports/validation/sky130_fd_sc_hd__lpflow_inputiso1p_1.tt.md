# Validation of sky130_fd_sc_hd__lpflow_inputiso1p_1, process tt

Written by `amtis validate` from validation run 19f4c759d57904c3 (540 s). Training run 172d0af931a2cc9b, index 12 slews x 15 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 12087 predicted comparisons, worst 0.911 of the share; median signed error -0.056%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.515 | SLEEP to X, 0.5458 ns, 0.0005 pF | tt_150C_1v69 | 0.29301 | 0.28855 |
| cell_rise | 0.514 | A to X, 1.1166 ns, 0.0019 pF | tt_066C_1v88 | 0.07849 | 0.07972 |
| fall_capacitance | 0.120 | SLEEP | tt_n40C_1v44 | 0.00098 | 0.00099 |
| fall_transition | 0.732 | SLEEP to X, 0.5458 ns, 0.0012 pF | tt_n40C_1v44 | 0.04714 | 0.04820 |
| max_capacitance | 0.167 | X | tt_023C_1v67 | 0.12416 | 0.12354 |
| rise_capacitance | 0.047 | SLEEP | tt_n40C_1v44 | 0.00098 | 0.00098 |
| rise_transition | 0.615 | A to X, 0.9249 ns, 0.0012 pF | tt_150C_1v69 | 0.04373 | 0.04294 |

Regression points, spent points where a miss was measured, held to the same share:

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.258 | A to X, 1.5000 ns, 0.0005 pF | tt_n40C_1v58 | 0.89635 | 0.90333 |
| cell_rise | 0.224 | SLEEP to X, 0.1752 ns, 0.0331 pF | tt_n40C_1v58 | 0.49456 | 0.49126 |
| fall_capacitance | 0.010 | A | tt_n40C_1v58 | 0.00103 | 0.00103 |
| fall_transition | 0.911 | SLEEP to X, 0.5458 ns, 0.0008 pF | tt_n40C_1v58 | 0.03515 | 0.03421 |
| max_capacitance | 0.179 | X | tt_n40C_1v58 | 0.09379 | 0.09430 |
| rise_capacitance | 0.034 | SLEEP | tt_n40C_1v58 | 0.00101 | 0.00101 |
| rise_transition | 0.580 | A to X, 1.1166 ns, 0.0015 pF | tt_n40C_1v58 | 0.04642 | 0.04563 |

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 90 predicted comparisons, 0 marked direct, worst 0.068 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log log_overdrive v^2t vt^2 | 0.171 | 0.0676 | tt_087C_1v54 | 13.6378 | 13.5702 |
| I1 | 5 | log inverse_vdd v^3 v^2t vt^2 | 0.113 | 0.0434 | tt_087C_1v54 | 17.4462 | 17.4028 |
| I1 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.127 | 0.0270 | tt_087C_1v54 | 23.0060 | 22.9790 |
| I1 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.121 | 0.0181 | tt_087C_1v54 | 32.9782 | 32.9601 |
| I1 | 50 | log log_overdrive v^3 v^2t vt^2 | 0.146 | 0.0209 | tt_n40C_1v44 | 49.4539 | 49.4330 |
| I2 | 2 | log inverse_vdd v^2t vt^2 | 0.158 | 0.0444 | tt_n19C_1v81 | 16.6428 | 16.6872 |
| I2 | 5 | log inverse_vdd v^3 v^2t vt^2 | 0.104 | 0.0382 | tt_087C_1v54 | 15.9817 | 15.9435 |
| I2 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.109 | 0.0267 | tt_n19C_1v81 | 26.6651 | 26.6918 |
| I2 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.093 | 0.0141 | tt_087C_1v54 | 30.2663 | 30.2522 |
| I2 | 50 | log log_overdrive v^3 v^2t vt^2 | 0.094 | 0.0216 | tt_n40C_1v44 | 46.9185 | 46.8968 |

Entries marked direct, simulated at every written corner: 102 of 1444.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 180 |
| A to X | cell_rise | 10 | 180 |
| A to X | fall_transition | 38 | 180 |
| A to X | rise_transition | 11 | 180 |
| SLEEP to X | cell_fall | 0 | 180 |
| SLEEP to X | cell_rise | 6 | 180 |
| SLEEP to X | fall_transition | 30 | 180 |
| SLEEP to X | rise_transition | 7 | 180 |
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
