# Validation of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, process tt

Written by `amtis validate` from validation run fff0d4c27b5713fb (301 s). Training run 9efd402f61764d8e, index 16 slews x 18 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 8874 predicted comparisons, worst 0.829 of the share; median signed error 0.003%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.469 | A to Y, 0.9249 ns, 0.0065 pF | tt_087C_1v54 | 0.20900 | 0.20609 |
| cell_rise | 0.829 | A to Y, 1.3083 ns, 0.0095 pF | tt_150C_1v69 | 0.17673 | 0.18124 |
| fall_capacitance | 0.039 | A | tt_023C_1v67 | 0.00440 | 0.00439 |
| fall_transition | 0.520 | A to Y, 0.5458 ns, 0.0005 pF | tt_002C_1v61 | 0.06089 | 0.06185 |
| max_capacitance | 0.168 | Y | tt_n40C_1v44 | 0.20399 | 0.20297 |
| rise_capacitance | 0.083 | A | tt_002C_1v61 | 0.00429 | 0.00428 |
| rise_transition | 0.827 | A to Y, 0.4521 ns, 0.0013 pF | tt_023C_1v67 | 0.06796 | 0.06969 |

Regression points, spent points where a miss was measured, held to the same share:

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.268 | A to Y, 0.3584 ns, 0.0013 pF | tt_n40C_1v58 | 0.08751 | 0.08822 |
| cell_rise | 0.369 | A to Y, 0.0419 ns, 0.0009 pF | tt_n40C_1v58 | 0.03708 | 0.03668 |
| fall_capacitance | 0.001 | A | tt_n40C_1v58 | 0.00414 | 0.00414 |
| fall_transition | 0.463 | A to Y, 0.5458 ns, 0.0024 pF | tt_n40C_1v58 | 0.07935 | 0.07826 |
| max_capacitance | 0.054 | Y | tt_n40C_1v58 | 0.28240 | 0.28285 |
| rise_capacitance | 0.034 | A | tt_n40C_1v58 | 0.00415 | 0.00415 |
| rise_transition | 0.717 | A to Y, 0.7332 ns, 0.0024 pF | tt_n40C_1v58 | 0.10877 | 0.10648 |

Entries marked direct, simulated at every written corner: 169 of 1154.

| arc | table | direct | entries |
|---|---|---|---|
| A to Y | cell_fall | 43 | 288 |
| A to Y | cell_rise | 44 | 288 |
| A to Y | fall_transition | 15 | 288 |
| A to Y | rise_transition | 67 | 288 |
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
