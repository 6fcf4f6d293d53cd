# Validation of sky130_fd_sc_hd__lpflow_clkbufkapwr_8, process tt

Written by `amtis validate` from validation run e63ddcbac6bd25d3 (860 s). Training run a694447c7d22518b, index 10 slews x 13 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 4266 predicted comparisons, worst 0.918 of the share; median signed error -0.042%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.381 | A to X, 1.5000 ns, 0.0005 pF | tt_150C_1v69 | 0.36747 | 0.37172 |
| cell_rise | 0.576 | A to X, 1.5000 ns, 0.0005 pF | tt_150C_1v69 | 0.27761 | 0.28249 |
| fall_capacitance | 0.034 | A | tt_150C_1v69 | 0.00358 | 0.00358 |
| fall_transition | 0.816 | A to X, 1.1311 ns, 0.0016 pF | tt_023C_1v67 | 0.03967 | 0.04066 |
| max_capacitance | 0.167 | X | tt_023C_1v67 | 0.99252 | 0.98757 |
| rise_capacitance | 0.028 | A | tt_129C_1v43 | 0.00341 | 0.00341 |
| rise_transition | 0.764 | A to X, 0.3873 ns, 0.0005 pF | tt_150C_1v69 | 0.02741 | 0.02664 |

Regression points, spent points where a miss was measured, held to the same share:

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.365 | A to X, 0.3873 ns, 0.0104 pF | tt_n40C_1v58 | 0.35822 | 0.35434 |
| cell_rise | 0.221 | A to X, 1.5000 ns, 0.4647 pF | tt_n40C_1v58 | 1.15878 | 1.15114 |
| fall_capacitance | 0.018 | A | tt_n40C_1v58 | 0.00317 | 0.00317 |
| fall_transition | 0.918 | A to X, 0.3873 ns, 0.0016 pF | tt_n40C_1v58 | 0.02184 | 0.02092 |
| max_capacitance | 0.181 | X | tt_n40C_1v58 | 0.74978 | 0.75387 |
| rise_capacitance | 0.008 | A | tt_n40C_1v58 | 0.00317 | 0.00317 |
| rise_transition | 0.521 | A to X, 1.5000 ns, 0.0329 pF | tt_n40C_1v58 | 0.09672 | 0.09523 |

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 9 predicted comparisons, 81 marked direct, worst 0.197 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.385 | 0.3060 | tt_087C_1v54 | 93.8991 | 93.5931 |
| I1 | 5 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.420 | 0.2789 | tt_087C_1v54 | 98.1984 | 97.9195 |
| I1 | 10 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.400 | 0.2544 | tt_087C_1v54 | 105.2275 | 104.9731 |
| I1 | 20 | log inverse_vdd v^3 v^2t vt^2, direct | 1.312 | 0.2796 | tt_087C_1v54 | 118.5605 | 118.2809 |
| I1 | 50 | log inverse_vdd v^3 v^2t vt^2, direct | 1.125 | 0.2452 | tt_087C_1v54 | 154.3065 | 154.0612 |
| I2 | 2 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.412 | 0.2919 | tt_087C_1v54 | 90.4557 | 90.1637 |
| I2 | 5 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.365 | 0.2654 | tt_087C_1v54 | 93.4908 | 93.2254 |
| I2 | 10 | log inverse_overdrive v^3 v^2t vt^2, direct | 1.334 | 0.2307 | tt_087C_1v54 | 98.8118 | 98.5811 |
| I2 | 20 | log inverse_vdd v^3 v^2t vt^2, direct | 1.162 | 0.2461 | tt_087C_1v54 | 109.6509 | 109.4048 |
| I2 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.918 | 0.1965 | tt_087C_1v54 | 140.8142 | 140.6177 |

Entries marked direct, simulated at every written corner: 49 of 522.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 130 |
| A to X | cell_rise | 0 | 130 |
| A to X | fall_transition | 25 | 130 |
| A to X | rise_transition | 24 | 130 |
| pins | fall_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| tt_025C_1v80 | inside the trained range, which reaches 150 C |
| tt_100C_1v80 | inside the trained range, which reaches 150 C |
| tt_n40C_1v60 | inside the trained range, which reaches 150 C |
| tt_060C_1v50 | inside the trained range, which reaches 150 C |
| tt_150C_1v80 | extrapolated above 125 C; the surfaces are trained to 150 C |
| tt_150C_1v40 | extrapolated above 125 C; the surfaces are trained to 150 C |
