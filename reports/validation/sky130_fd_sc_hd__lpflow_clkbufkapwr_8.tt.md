# Validation of sky130_fd_sc_hd__lpflow_clkbufkapwr_8, process tt

Written by `amtis validate` from validation run dea98d6d27a478cb (760 s). Training run 09380f24f2727b89, index 10 slews x 13 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 4266 predicted comparisons, worst 0.844 of the share; median signed error -0.041%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.405 | A to X, 0.5458 ns, 0.0010 pF | tt_150C_1v69 | 0.25025 | 0.24724 |
| cell_rise | 0.577 | A to X, 1.5000 ns, 0.0005 pF | tt_150C_1v69 | 0.27761 | 0.28250 |
| fall_capacitance | 0.034 | A | tt_150C_1v69 | 0.00358 | 0.00358 |
| fall_transition | 0.824 | A to X, 0.3584 ns, 0.0016 pF | tt_n40C_1v44 | 0.02702 | 0.02784 |
| max_capacitance | 0.167 | X | tt_023C_1v67 | 0.99252 | 0.98757 |
| rise_capacitance | 0.028 | A | tt_129C_1v43 | 0.00341 | 0.00341 |
| rise_transition | 0.701 | A to X, 0.7332 ns, 0.0100 pF | tt_150C_1v69 | 0.05292 | 0.05182 |

Regression points, spent points where a miss was measured, held to the same share:

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.414 | A to X, 0.3584 ns, 0.0048 pF | tt_n40C_1v58 | 0.33327 | 0.32918 |
| cell_rise | 0.233 | A to X, 1.5000 ns, 0.0966 pF | tt_n40C_1v58 | 0.63519 | 0.63078 |
| fall_capacitance | 0.018 | A | tt_n40C_1v58 | 0.00317 | 0.00317 |
| fall_transition | 0.844 | A to X, 1.1166 ns, 0.0016 pF | tt_n40C_1v58 | 0.03698 | 0.03606 |
| max_capacitance | 0.181 | X | tt_n40C_1v58 | 0.74979 | 0.75387 |
| rise_capacitance | 0.008 | A | tt_n40C_1v58 | 0.00317 | 0.00317 |
| rise_transition | 0.549 | A to X, 1.5000 ns, 0.0310 pF | tt_n40C_1v58 | 0.09379 | 0.09228 |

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
