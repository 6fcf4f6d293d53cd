# Validation of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, process tt

Written by `amtis validate` from validation run ee740b009854dca7 (128 s). Training run 2f94a8479dad5cb2, index 14 slews x 14 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 5464 predicted comparisons, worst 0.918 of the share; median signed error 0.054%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.545 | A to Y, 0.3584 ns, 0.0013 pF | tt_150C_1v70 | 0.05925 | 0.06023 |
| cell_rise | 0.829 | A to Y, 0.9249 ns, 0.0065 pF | tt_150C_1v70 | 0.12609 | 0.12930 |
| fall_capacitance | 0.102 | A | tt_n40C_1v58 | 0.00414 | 0.00415 |
| fall_transition | 0.597 | A to Y, 0.7332 ns, 0.0036 pF | tt_030C_1v62 | 0.11211 | 0.11415 |
| rise_capacitance | 0.045 | A | tt_065C_1v93 | 0.00467 | 0.00466 |
| rise_transition | 0.918 | A to Y, 0.5458 ns, 0.0024 pF | tt_030C_1v62 | 0.09003 | 0.09258 |

Entries marked direct, simulated at every written corner: 104 of 787.

| arc | table | direct | entries |
|---|---|---|---|
| A to Y | cell_fall | 24 | 196 |
| A to Y | cell_rise | 25 | 196 |
| A to Y | fall_transition | 7 | 196 |
| A to Y | rise_transition | 47 | 196 |
| pins | fall_capacitance | 0 | 1 |
| pins | max_capacitance | 1 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| tt_025C_1v80 | inside the trained range, which reaches 150 C |
| tt_100C_1v80 | inside the trained range, which reaches 150 C |
| tt_n40C_1v60 | inside the trained range, which reaches 150 C |
| tt_060C_1v50 | inside the trained range, which reaches 150 C |
| tt_150C_1v80 | extrapolated above 125 C; the surfaces are trained to 150 C |
| tt_150C_1v40 | extrapolated above 125 C; the surfaces are trained to 150 C |
