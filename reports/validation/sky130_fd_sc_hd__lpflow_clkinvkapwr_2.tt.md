# Validation of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, process tt

Written by `amtis validate` from validation run ebe511e027310ff8. Training run cb790672ea450c06, index 14 slews x 14 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 6255 predicted comparisons, worst 0.846 of the share; median signed error 0.005%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.470 | A to Y, 0.9249 ns, 0.0065 pF | tt_087C_1v54 | 0.20901 | 0.20610 |
| cell_rise | 0.807 | A to Y, 0.9249 ns, 0.0065 pF | tt_150C_1v69 | 0.12788 | 0.13105 |
| fall_capacitance | 0.078 | A | tt_066C_1v88 | 0.00464 | 0.00463 |
| fall_transition | 0.524 | A to Y, 0.9249 ns, 0.0013 pF | tt_002C_1v61 | 0.10571 | 0.10739 |
| max_capacitance | 0.168 | Y | tt_n40C_1v44 | 0.20399 | 0.20297 |
| rise_capacitance | 0.065 | A | tt_n19C_1v81 | 0.00440 | 0.00439 |
| rise_transition | 0.846 | A to Y, 0.1752 ns, 0.0005 pF | tt_150C_1v69 | 0.03165 | 0.03080 |

Regression points, spent points where a miss was measured, held to the same share:

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.268 | A to Y, 0.3584 ns, 0.0013 pF | tt_n40C_1v58 | 0.08751 | 0.08822 |
| cell_rise | 0.331 | A to Y, 0.7332 ns, 0.0462 pF | tt_n40C_1v58 | 0.61282 | 0.60679 |
| fall_capacitance | 0.084 | A | tt_n40C_1v58 | 0.00414 | 0.00415 |
| fall_transition | 0.445 | A to Y, 0.9249 ns, 0.0036 pF | tt_n40C_1v58 | 0.12883 | 0.12713 |
| max_capacitance | 0.053 | Y | tt_n40C_1v58 | 0.28240 | 0.28285 |
| rise_capacitance | 0.006 | A | tt_n40C_1v58 | 0.00415 | 0.00415 |
| rise_transition | 0.712 | A to Y, 0.1752 ns, 0.0024 pF | tt_n40C_1v58 | 0.03897 | 0.03816 |

Entries marked direct, simulated at every written corner: 92 of 786.

| arc | table | direct | entries |
|---|---|---|---|
| A to Y | cell_fall | 23 | 196 |
| A to Y | cell_rise | 25 | 196 |
| A to Y | fall_transition | 7 | 196 |
| A to Y | rise_transition | 37 | 196 |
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
