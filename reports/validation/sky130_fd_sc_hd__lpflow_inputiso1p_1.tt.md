# Validation of sky130_fd_sc_hd__lpflow_inputiso1p_1, process tt

Written by `amtis validate` from validation run 9efbdeab870a1979. Training run 9acb5d69574065f6, index 12 slews x 14 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 11340 predicted comparisons, worst 0.910 of the share; median signed error -0.051%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.511 | SLEEP to X, 0.5458 ns, 0.0005 pF | tt_150C_1v69 | 0.29300 | 0.28857 |
| cell_rise | 0.516 | A to X, 1.1166 ns, 0.0019 pF | tt_066C_1v88 | 0.07849 | 0.07972 |
| fall_capacitance | 0.083 | A | tt_n40C_1v44 | 0.00100 | 0.00100 |
| fall_transition | 0.713 | SLEEP to X, 0.5458 ns, 0.0008 pF | tt_n40C_1v44 | 0.04467 | 0.04565 |
| max_capacitance | 0.167 | X | tt_023C_1v67 | 0.12415 | 0.12353 |
| rise_capacitance | 0.066 | A | tt_023C_1v67 | 0.00107 | 0.00107 |
| rise_transition | 0.631 | A to X, 0.9249 ns, 0.0012 pF | tt_150C_1v69 | 0.04375 | 0.04294 |

Regression points, spent points where a miss was measured, held to the same share:

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.257 | A to X, 1.5000 ns, 0.0005 pF | tt_n40C_1v58 | 0.89634 | 0.90330 |
| cell_rise | 0.225 | A to X, 0.5458 ns, 0.0766 pF | tt_n40C_1v58 | 1.06677 | 1.05962 |
| fall_capacitance | 0.012 | A | tt_n40C_1v58 | 0.00103 | 0.00103 |
| fall_transition | 0.910 | SLEEP to X, 0.5458 ns, 0.0008 pF | tt_n40C_1v58 | 0.03516 | 0.03423 |
| max_capacitance | 0.181 | X | tt_n40C_1v58 | 0.09379 | 0.09430 |
| rise_capacitance | 0.023 | A | tt_n40C_1v58 | 0.00103 | 0.00103 |
| rise_transition | 0.626 | A to X, 0.9249 ns, 0.0012 pF | tt_n40C_1v58 | 0.03893 | 0.03821 |

Entries marked direct, simulated at every written corner: 89 of 1348.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 168 |
| A to X | cell_rise | 9 | 168 |
| A to X | fall_transition | 34 | 168 |
| A to X | rise_transition | 9 | 168 |
| SLEEP to X | cell_fall | 0 | 168 |
| SLEEP to X | cell_rise | 5 | 168 |
| SLEEP to X | fall_transition | 26 | 168 |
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
