# Validation of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, process ss

Written by `amtis validate` from validation run c3cfd38cace3aa9d (469 s). Training run cab4a19bb68cc5a5, index 13 slews x 15 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 5680 predicted comparisons, worst 0.709 of the share; median signed error -0.009%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.503 | A to Y, 0.7332 ns, 0.0005 pF | ss_150C_1v64 | 0.09805 | 0.09955 |
| cell_rise | 0.678 | A to Y, 0.7332 ns, 0.0005 pF | ss_108C_1v63 | 0.11832 | 0.11596 |
| fall_capacitance | 0.078 | A | ss_n19C_1v69 | 0.00418 | 0.00417 |
| fall_transition | 0.678 | A to Y, 1.1166 ns, 0.0013 pF | ss_150C_1v64 | 0.12687 | 0.12434 |
| max_capacitance | 0.360 | Y | ss_n40C_1v55 | 0.20589 | 0.20814 |
| rise_capacitance | 0.063 | A | ss_150C_1v64 | 0.00455 | 0.00454 |
| rise_transition | 0.709 | A to Y, 0.0637 ns, 0.0013 pF | ss_108C_1v63 | 0.01924 | 0.01995 |

## Qcrit

Qcrit of Y is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 80 predicted comparisons, 0 marked direct, worst 0.109 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_overdrive v^3 v^2t vt^2 | 0.389 | 0.0965 | ss_087C_1v46 | 23.9110 | 23.8145 |
| I1 | 5 | log inverse_overdrive v^3 v^2t vt^2 | 0.378 | 0.0823 | ss_087C_1v46 | 28.1640 | 28.0817 |
| I1 | 10 | log inverse_overdrive v^3 v^2t vt^2 | 0.362 | 0.0696 | ss_087C_1v46 | 34.2832 | 34.2136 |
| I1 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.336 | 0.0624 | ss_087C_1v46 | 45.0330 | 44.9706 |
| I1 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.301 | 0.0602 | ss_108C_1v63 | 91.7141 | 91.6539 |
| I2 | 2 | log inverse_overdrive v^3 v^2t vt^2 | 0.380 | 0.0881 | ss_087C_1v46 | 22.7932 | 22.7051 |
| I2 | 5 | log inverse_overdrive v^2t vt^2 | 0.395 | 0.1091 | ss_087C_1v46 | 26.2528 | 26.1437 |
| I2 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.295 | 0.0674 | ss_087C_1v46 | 31.4741 | 31.4067 |
| I2 | 20 | log inverse_overdrive v^3 vt^2 | 0.296 | 0.0669 | ss_108C_1v63 | 53.7379 | 53.6710 |
| I2 | 50 | log vdd v^3 v^2t vt^2 | 0.242 | 0.0588 | ss_150C_1v64 | 86.6571 | 86.7159 |

Entries marked direct, simulated at every written corner: 73 of 782.

| arc | table | direct | entries |
|---|---|---|---|
| A to Y | cell_fall | 7 | 195 |
| A to Y | cell_rise | 5 | 195 |
| A to Y | fall_transition | 4 | 195 |
| A to Y | rise_transition | 57 | 195 |
| pins | fall_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| ss_100C_1v60 | inside the trained range, which reaches 150 C |
| ss_n40C_1v44 | inside the trained range, which reaches 150 C |
| ss_150C_1v60 | extrapolated above 125 C; the surfaces are trained to 150 C |
