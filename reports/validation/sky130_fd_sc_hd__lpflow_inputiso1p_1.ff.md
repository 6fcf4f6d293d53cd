# Validation of sky130_fd_sc_hd__lpflow_inputiso1p_1, process ff

Written by `amtis validate` from validation run 19f4c759d57904c3 (540 s). Training run 172d0af931a2cc9b, index 13 slews x 16 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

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

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 80 predicted comparisons, 0 marked direct, worst 0.039 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log log_overdrive v^2t | 0.172 | 0.0258 | ff_023C_1v77 | 18.3996 | 18.3738 |
| I1 | 5 | log log_overdrive v^2t | 0.172 | 0.0306 | ff_108C_1v83 | 24.7747 | 24.8053 |
| I1 | 10 | log log_overdrive v^2t | 0.187 | 0.0361 | ff_108C_1v83 | 31.8172 | 31.8533 |
| I1 | 20 | log vdd v^3 v^2t | 0.176 | 0.0393 | ff_108C_1v83 | 44.2752 | 44.3145 |
| I1 | 50 | log vdd v^3 v^2t t^3 | 0.149 | 0.0320 | ff_150C_1v84 | 77.3841 | 77.4161 |
| I2 | 2 | log log_overdrive v^2t | 0.163 | 0.0236 | ff_023C_1v77 | 17.3903 | 17.3667 |
| I2 | 5 | log log_overdrive v^2t | 0.168 | 0.0316 | ff_108C_1v83 | 22.8718 | 22.9034 |
| I2 | 10 | log log_overdrive v^2t | 0.172 | 0.0353 | ff_108C_1v83 | 29.0813 | 29.1166 |
| I2 | 20 | log vdd v^3 v^2t | 0.155 | 0.0347 | ff_108C_1v83 | 40.5183 | 40.5530 |
| I2 | 50 | log vdd v^2t t^3 | 0.165 | 0.0393 | ff_n19C_1v89 | 74.2609 | 74.2217 |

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
