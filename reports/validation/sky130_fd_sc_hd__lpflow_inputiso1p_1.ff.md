# Validation of sky130_fd_sc_hd__lpflow_inputiso1p_1, process ff

Written by `amtis validate` from validation run c2e749ccfb611e17 (565 s). Training run 1d6c34eaf3e4b8cc, index 12 slews x 14 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 10792 predicted comparisons, worst 0.647 of the share; median signed error 0.014%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.341 | SLEEP to X, 0.9466 ns, 0.0005 pF | ff_023C_1v77 | 0.34534 | 0.34184 |
| cell_rise | 0.561 | A to X, 1.5000 ns, 0.0074 pF | ff_150C_1v84 | 0.03763 | 0.03701 |
| fall_capacitance | 0.065 | SLEEP | ff_129C_1v58 | 0.00114 | 0.00113 |
| fall_transition | 0.647 | SLEEP to X, 1.5000 ns, 0.0005 pF | ff_n40C_1v75 | 0.04098 | 0.04179 |
| max_capacitance | 0.090 | X | ff_108C_1v83 | 0.15506 | 0.15548 |
| rise_capacitance | 0.057 | A | ff_108C_1v83 | 0.00116 | 0.00116 |
| rise_transition | 0.404 | A to X, 1.5000 ns, 0.0005 pF | ff_108C_1v83 | 0.04035 | 0.03986 |

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 80 predicted comparisons, 0 marked direct, worst 0.039 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log log_overdrive v^2t | 0.172 | 0.0258 | ff_023C_1v77 | 18.3996 | 18.3738 |
| I1 | 5 | log log_overdrive v^2t | 0.172 | 0.0306 | ff_108C_1v83 | 24.7747 | 24.8053 |
| I1 | 10 | log log_overdrive v^2t | 0.187 | 0.0361 | ff_108C_1v83 | 31.8172 | 31.8533 |
| I1 | 20 | log vdd v^3 v^2t | 0.176 | 0.0393 | ff_108C_1v83 | 44.2752 | 44.3145 |
| I1 | 50 | log vdd v^3 v^2t t^3 | 0.149 | 0.0322 | ff_150C_1v84 | 77.3931 | 77.4252 |
| I2 | 2 | log log_overdrive v^2t | 0.163 | 0.0236 | ff_023C_1v77 | 17.3903 | 17.3667 |
| I2 | 5 | log log_overdrive v^2t | 0.168 | 0.0316 | ff_108C_1v83 | 22.8718 | 22.9034 |
| I2 | 10 | log log_overdrive v^2t | 0.172 | 0.0353 | ff_108C_1v83 | 29.0813 | 29.1166 |
| I2 | 20 | log vdd v^3 v^2t | 0.155 | 0.0347 | ff_108C_1v83 | 40.5183 | 40.5530 |
| I2 | 50 | log log_overdrive v^2t t^3 | 0.170 | 0.0303 | ff_150C_1v84 | 72.0042 | 72.0345 |

Entries marked direct, simulated at every written corner: 0 of 1348.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 168 |
| A to X | cell_rise | 0 | 168 |
| A to X | fall_transition | 0 | 168 |
| A to X | rise_transition | 0 | 168 |
| SLEEP to X | cell_fall | 0 | 168 |
| SLEEP to X | cell_rise | 0 | 168 |
| SLEEP to X | fall_transition | 0 | 168 |
| SLEEP to X | rise_transition | 0 | 168 |
| pins | fall_capacitance | 0 | 2 |
| pins | rise_capacitance | 0 | 2 |

| corner | note |
|---|---|
| ff_n40C_1v95 | inside the trained range, which reaches 150 C |
| ff_150C_1v95 | extrapolated above 125 C; the surfaces are trained to 150 C |
