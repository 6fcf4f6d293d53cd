# Validation of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4, process tt

Written by `amtis validate` from validation run 8ab818992be0db6d (838 s). Training run a6594ea85e043be8, index 8 slews x 8 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 2331 predicted comparisons, worst 0.442 of the share; median signed error -0.052%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.442 | A to X, 1.5000 ns, 0.0050 pF | tt_150C_1v69 | 0.39617 | 0.40148 |
| cell_rise | 0.271 | A to X, 1.5000 ns, 0.2929 pF | tt_n40C_1v44 | 1.81913 | 1.80444 |
| fall_capacitance | 0.049 | A | tt_129C_1v43 | 0.00551 | 0.00552 |
| fall_transition | 0.299 | A to X, 0.3873 ns, 0.0005 pF | tt_087C_1v54 | 0.02575 | 0.02605 |
| max_capacitance | 0.165 | X | tt_023C_1v67 | 0.49644 | 0.49399 |
| rise_capacitance | 0.019 | A | tt_150C_1v69 | 0.00572 | 0.00572 |
| rise_transition | 0.188 | A to X, 1.5000 ns, 0.0158 pF | tt_023C_1v67 | 0.05857 | 0.05890 |

Regression points, spent points where a miss was measured, held to the same share:

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.271 | A to X, 0.3873 ns, 0.1210 pF | tt_n40C_1v58 | 0.61404 | 0.60908 |
| cell_rise | 0.261 | A to X, 1.5000 ns, 0.0158 pF | tt_n40C_1v58 | 0.51852 | 0.51450 |
| fall_capacitance | 0.049 | A | tt_n40C_1v58 | 0.00537 | 0.00538 |
| fall_transition | 0.336 | A to X, 1.5000 ns, 0.0016 pF | tt_n40C_1v58 | 0.03024 | 0.02991 |
| max_capacitance | 0.177 | X | tt_n40C_1v58 | 0.37501 | 0.37701 |
| rise_capacitance | 0.021 | A | tt_n40C_1v58 | 0.00538 | 0.00538 |
| rise_transition | 0.193 | A to X, 0.7622 ns, 0.0500 pF | tt_n40C_1v58 | 0.21021 | 0.20899 |

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 90 predicted comparisons, 0 marked direct, worst 0.138 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_overdrive v^3 v^2t vt^2 | 0.646 | 0.1281 | tt_087C_1v54 | 47.7772 | 47.6491 |
| I1 | 5 | log inverse_overdrive v^3 v^2t vt^2 | 0.667 | 0.1237 | tt_087C_1v54 | 52.0570 | 51.9333 |
| I1 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.659 | 0.1379 | tt_087C_1v54 | 58.7824 | 58.6445 |
| I1 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.574 | 0.1220 | tt_087C_1v54 | 71.0233 | 70.9013 |
| I1 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.513 | 0.1153 | tt_087C_1v54 | 103.3669 | 103.2516 |
| I2 | 2 | log inverse_overdrive v^3 v^2t vt^2 | 0.676 | 0.1239 | tt_087C_1v54 | 45.5988 | 45.4749 |
| I2 | 5 | log inverse_overdrive v^3 v^2t vt^2 | 0.649 | 0.1153 | tt_087C_1v54 | 48.8872 | 48.7720 |
| I2 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.576 | 0.1222 | tt_087C_1v54 | 54.3964 | 54.2742 |
| I2 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.495 | 0.1032 | tt_087C_1v54 | 64.9730 | 64.8698 |
| I2 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.406 | 0.0852 | tt_087C_1v54 | 94.3679 | 94.2827 |

Entries marked direct, simulated at every written corner: 0 of 258.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 64 |
| A to X | cell_rise | 0 | 64 |
| A to X | fall_transition | 0 | 64 |
| A to X | rise_transition | 0 | 64 |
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
