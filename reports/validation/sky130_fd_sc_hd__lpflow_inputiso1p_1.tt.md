# Validation of sky130_fd_sc_hd__lpflow_inputiso1p_1, process tt

Written by `amtis validate` from validation run d9e74a4cb18d1562 (282 s). Training run f5f149d555450bf0, index 12 slews x 14 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: miss, worst 1.18 times the share (fall_transition SLEEP to X at 0.5458 ns, 0.0005 pF, predicted 0.033151 ns against 0.031968 ns simulated at tt_n40C_1v58). 10072 predicted comparisons, worst 1.183 of the share; median signed error 0.185%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.666 | SLEEP to X, 0.5458 ns, 0.0008 pF | tt_150C_1v70 | 0.29668 | 0.29088 |
| cell_rise | 0.607 | SLEEP to X, 1.5000 ns, 0.0036 pF | tt_150C_1v70 | 0.16901 | 0.17214 |
| fall_capacitance | 0.043 | A | tt_n20C_1v44 | 0.00101 | 0.00101 |
| fall_transition | 1.183 | SLEEP to X, 0.5458 ns, 0.0005 pF | tt_n40C_1v58 | 0.03315 | 0.03197 |
| max_capacitance | 0.218 | X | tt_030C_1v62 | 0.11788 | 0.11712 |
| rise_capacitance | 0.052 | A | tt_140C_1v55 | 0.00110 | 0.00109 |
| rise_transition | 0.775 | SLEEP to X, 1.1166 ns, 0.0008 pF | tt_150C_1v70 | 0.04135 | 0.04041 |

Entries marked direct, simulated at every written corner: 90 of 1349.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 168 |
| A to X | cell_rise | 7 | 168 |
| A to X | fall_transition | 38 | 168 |
| A to X | rise_transition | 8 | 168 |
| SLEEP to X | cell_fall | 0 | 168 |
| SLEEP to X | cell_rise | 5 | 168 |
| SLEEP to X | fall_transition | 27 | 168 |
| SLEEP to X | rise_transition | 5 | 168 |
| pins | fall_capacitance | 0 | 2 |
| pins | max_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 2 |

| corner | note |
|---|---|
| tt_025C_1v80 | inside the trained range, which reaches 150 C |
| tt_100C_1v80 | inside the trained range, which reaches 150 C |
| tt_n40C_1v60 | inside the trained range, which reaches 150 C |
| tt_060C_1v50 | inside the trained range, which reaches 150 C |
| tt_150C_1v80 | extrapolated above 125 C; the surfaces are trained to 150 C |
| tt_150C_1v40 | extrapolated above 125 C; the surfaces are trained to 150 C |
