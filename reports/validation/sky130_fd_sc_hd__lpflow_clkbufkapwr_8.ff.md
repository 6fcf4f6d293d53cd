# Validation of sky130_fd_sc_hd__lpflow_clkbufkapwr_8, process ff

Written by `amtis validate` from validation run e63ddcbac6bd25d3 (860 s). Training run a694447c7d22518b, index 11 slews x 14 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 4920 predicted comparisons, worst 0.789 of the share; median signed error 0.020%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.276 | A to X, 0.7622 ns, 0.0104 pF | ff_150C_1v84 | 0.23248 | 0.23442 |
| cell_rise | 0.426 | A to X, 1.5000 ns, 0.0050 pF | ff_023C_1v77 | 0.16953 | 0.16739 |
| fall_capacitance | 0.035 | A | ff_087C_1v66 | 0.00357 | 0.00357 |
| fall_transition | 0.564 | A to X, 0.5747 ns, 0.0158 pF | ff_023C_1v77 | 0.04241 | 0.04314 |
| max_capacitance | 0.091 | X | ff_108C_1v83 | 1.23996 | 1.24334 |
| rise_capacitance | 0.042 | A | ff_023C_1v77 | 0.00350 | 0.00350 |
| rise_transition | 0.789 | A to X, 1.1311 ns, 0.0005 pF | ff_n40C_1v75 | 0.03889 | 0.03983 |

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 0 predicted comparisons, 80 marked direct, worst 0.000 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_overdrive v^2t vt^2 t^3, direct | 1.247 | 0.2110 | ff_087C_1v66 | 114.1037 | 113.8927 |
| I1 | 5 | log inverse_vdd v^2t vt^2 t^3, direct | 1.233 | 0.1710 | ff_087C_1v66 | 119.2051 | 119.0340 |
| I1 | 10 | log inverse_vdd v^2t vt^2 t^3, direct | 1.125 | 0.1754 | ff_087C_1v66 | 127.4438 | 127.2685 |
| I1 | 20 | log inverse_vdd v^2t vt^2 t^3, direct | 1.172 | 0.1847 | ff_087C_1v66 | 142.7950 | 142.6104 |
| I1 | 50 | log vdd v^3 v^2t t^3, direct | 1.195 | 0.2550 | ff_150C_1v84 | 214.3424 | 214.5974 |
| I2 | 2 | log inverse_vdd v^2t vt^2 t^3, direct | 1.339 | 0.1732 | ff_087C_1v66 | 111.2699 | 111.0968 |
| I2 | 5 | log inverse_vdd v^2t vt^2 t^3, direct | 1.213 | 0.1803 | ff_087C_1v66 | 114.8624 | 114.6822 |
| I2 | 10 | log inverse_vdd v^2t vt^2 t^3, direct | 1.168 | 0.1749 | ff_087C_1v66 | 121.0114 | 120.8366 |
| I2 | 20 | log log_overdrive v^2t vt^2 t^3, direct | 1.167 | 0.1581 | ff_087C_1v66 | 133.2231 | 133.0650 |
| I2 | 50 | log vdd v^3 v^2t t^3, direct | 1.059 | 0.2175 | ff_150C_1v84 | 196.8685 | 197.0860 |

Entries marked direct, simulated at every written corner: 4 of 618.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 154 |
| A to X | cell_rise | 0 | 154 |
| A to X | fall_transition | 0 | 154 |
| A to X | rise_transition | 4 | 154 |
| pins | fall_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| ff_n40C_1v95 | inside the trained range, which reaches 150 C |
| ff_150C_1v95 | extrapolated above 125 C; the surfaces are trained to 150 C |
