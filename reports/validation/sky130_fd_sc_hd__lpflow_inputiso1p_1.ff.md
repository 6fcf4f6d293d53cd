# Validation of sky130_fd_sc_hd__lpflow_inputiso1p_1, process ff

Written by `amtis validate` from validation run 025069de7b608e0e (429 s). Training run 96d9d145cc169830, index 13 slews x 16 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 13320 predicted comparisons, worst 0.607 of the share; median signed error 0.014%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.333 | SLEEP to X, 0.9249 ns, 0.0005 pF | ff_023C_1v77 | 0.34121 | 0.33784 |
| cell_rise | 0.560 | SLEEP to X, 1.5000 ns, 0.0081 pF | ff_n19C_1v89 | 0.07552 | 0.07427 |
| fall_capacitance | 0.065 | SLEEP | ff_129C_1v58 | 0.00114 | 0.00113 |
| fall_transition | 0.607 | SLEEP to X, 1.5000 ns, 0.0005 pF | ff_n40C_1v75 | 0.04100 | 0.04176 |
| max_capacitance | 0.090 | X | ff_108C_1v83 | 0.15507 | 0.15549 |
| rise_capacitance | 0.057 | A | ff_108C_1v83 | 0.00116 | 0.00116 |
| rise_transition | 0.408 | A to X, 1.5000 ns, 0.0005 pF | ff_108C_1v83 | 0.04035 | 0.03986 |

Entries marked direct, simulated at every written corner: 4 of 1668.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 208 |
| A to X | cell_rise | 0 | 208 |
| A to X | fall_transition | 4 | 208 |
| A to X | rise_transition | 0 | 208 |
| SLEEP to X | cell_fall | 0 | 208 |
| SLEEP to X | cell_rise | 0 | 208 |
| SLEEP to X | fall_transition | 0 | 208 |
| SLEEP to X | rise_transition | 0 | 208 |
| pins | fall_capacitance | 0 | 2 |
| pins | rise_capacitance | 0 | 2 |

| corner | note |
|---|---|
| ff_n40C_1v95 | inside the trained range, which reaches 150 C |
| ff_150C_1v95 | extrapolated above 125 C; the surfaces are trained to 150 C |
