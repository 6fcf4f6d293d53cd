# Validation of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, process tt

Written by `amtis validate` from validation run 9903c298d5497786 (389 s). Training run efbdb68896aaf228, index 16 slews x 18 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 8838 predicted comparisons, worst 0.808 of the share; median signed error 0.003%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.497 | A to Y, 0.4852 ns, 0.0025 pF | tt_066C_1v88 | 0.05205 | 0.05284 |
| cell_rise | 0.789 | A to Y, 0.9497 ns, 0.0068 pF | tt_150C_1v69 | 0.13271 | 0.13593 |
| fall_capacitance | 0.039 | A | tt_023C_1v67 | 0.00440 | 0.00439 |
| fall_transition | 0.530 | A to Y, 0.5789 ns, 0.0005 pF | tt_002C_1v61 | 0.06368 | 0.06471 |
| max_capacitance | 0.174 | Y | tt_n40C_1v44 | 0.20403 | 0.20297 |
| rise_capacitance | 0.083 | A | tt_002C_1v61 | 0.00429 | 0.00428 |
| rise_transition | 0.808 | A to Y, 0.2957 ns, 0.0009 pF | tt_023C_1v67 | 0.04741 | 0.04859 |

Regression points, spent points where a miss was measured, held to the same share:

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.295 | A to Y, 0.2957 ns, 0.0005 pF | tt_n40C_1v58 | 0.06743 | 0.06803 |
| cell_rise | 0.362 | A to Y, 0.5789 ns, 0.0370 pF | tt_n40C_1v58 | 0.48828 | 0.48303 |
| fall_capacitance | 0.001 | A | tt_n40C_1v58 | 0.00414 | 0.00414 |
| fall_transition | 0.398 | A to Y, 0.5789 ns, 0.0037 pF | tt_n40C_1v58 | 0.09226 | 0.09117 |
| max_capacitance | 0.054 | Y | tt_n40C_1v58 | 0.28242 | 0.28288 |
| rise_capacitance | 0.034 | A | tt_n40C_1v58 | 0.00415 | 0.00415 |
| rise_transition | 0.701 | A to Y, 0.0946 ns, 0.0037 pF | tt_n40C_1v58 | 0.03087 | 0.03017 |

## Qcrit

Qcrit of Y is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 90 predicted comparisons, 0 marked direct, worst 0.154 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_overdrive v^3 v^2t vt^2 | 0.459 | 0.0935 | tt_087C_1v54 | 33.1690 | 33.0755 |
| I1 | 5 | log inverse_vdd v^2t vt^2 | 0.500 | 0.1519 | tt_087C_1v54 | 38.0979 | 37.9460 |
| I1 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.458 | 0.0977 | tt_087C_1v54 | 45.0379 | 44.9403 |
| I1 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.418 | 0.0866 | tt_087C_1v54 | 57.1927 | 57.1061 |
| I1 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.374 | 0.0814 | tt_087C_1v54 | 88.5531 | 88.4717 |
| I2 | 2 | log inverse_vdd v^2t vt^2 | 0.511 | 0.1539 | tt_087C_1v54 | 32.3088 | 32.1549 |
| I2 | 5 | log inverse_vdd v^2t vt^2 | 0.503 | 0.1504 | tt_087C_1v54 | 35.9677 | 35.8174 |
| I2 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.397 | 0.0792 | tt_087C_1v54 | 41.6460 | 41.5667 |
| I2 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.331 | 0.0686 | tt_087C_1v54 | 52.2575 | 52.1889 |
| I2 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.298 | 0.0604 | tt_087C_1v54 | 81.0736 | 81.0132 |

Entries marked direct, simulated at every written corner: 173 of 1154.

| arc | table | direct | entries |
|---|---|---|---|
| A to Y | cell_fall | 43 | 288 |
| A to Y | cell_rise | 46 | 288 |
| A to Y | fall_transition | 16 | 288 |
| A to Y | rise_transition | 68 | 288 |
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
