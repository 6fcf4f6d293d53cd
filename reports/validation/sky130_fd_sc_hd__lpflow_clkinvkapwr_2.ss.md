# Validation of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, process ss

Written by `amtis validate` from validation run 9903c298d5497786 (389 s). Training run efbdb68896aaf228, index 13 slews x 15 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 5688 predicted comparisons, worst 0.737 of the share; median signed error -0.008%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.485 | A to Y, 0.7663 ns, 0.0005 pF | ss_150C_1v64 | 0.09970 | 0.10118 |
| cell_rise | 0.700 | A to Y, 0.7663 ns, 0.0005 pF | ss_108C_1v63 | 0.12064 | 0.11815 |
| fall_capacitance | 0.078 | A | ss_n19C_1v69 | 0.00418 | 0.00417 |
| fall_transition | 0.713 | A to Y, 0.7663 ns, 0.0005 pF | ss_150C_1v64 | 0.08390 | 0.08214 |
| max_capacitance | 0.340 | Y | ss_n40C_1v55 | 0.20603 | 0.20816 |
| rise_capacitance | 0.063 | A | ss_150C_1v64 | 0.00455 | 0.00454 |
| rise_transition | 0.737 | A to Y, 0.2957 ns, 0.0100 pF | ss_n40C_1v55 | 0.09245 | 0.09045 |

## Qcrit

Qcrit of Y is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 80 predicted comparisons, 0 marked direct, worst 0.109 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_overdrive v^3 v^2t vt^2 | 0.389 | 0.0965 | ss_087C_1v46 | 23.9110 | 23.8145 |
| I1 | 5 | log inverse_overdrive v^3 v^2t vt^2 | 0.378 | 0.0823 | ss_087C_1v46 | 28.1640 | 28.0817 |
| I1 | 10 | log inverse_overdrive v^3 v^2t vt^2 | 0.362 | 0.0696 | ss_087C_1v46 | 34.2832 | 34.2136 |
| I1 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.336 | 0.0624 | ss_087C_1v46 | 45.0330 | 44.9706 |
| I1 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.312 | 0.0630 | ss_108C_1v63 | 91.7279 | 91.6649 |
| I2 | 2 | log inverse_overdrive v^3 v^2t vt^2 | 0.380 | 0.0881 | ss_087C_1v46 | 22.7932 | 22.7051 |
| I2 | 5 | log inverse_overdrive v^2t vt^2 | 0.395 | 0.1091 | ss_087C_1v46 | 26.2528 | 26.1437 |
| I2 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.295 | 0.0674 | ss_087C_1v46 | 31.4741 | 31.4067 |
| I2 | 20 | log inverse_overdrive v^3 vt^2 | 0.296 | 0.0669 | ss_108C_1v63 | 53.7379 | 53.6710 |
| I2 | 50 | log vdd v^3 v^2t vt^2 | 0.251 | 0.0598 | ss_150C_1v64 | 86.6871 | 86.7469 |

Entries marked direct, simulated at every written corner: 72 of 782.

| arc | table | direct | entries |
|---|---|---|---|
| A to Y | cell_fall | 7 | 195 |
| A to Y | cell_rise | 5 | 195 |
| A to Y | fall_transition | 4 | 195 |
| A to Y | rise_transition | 56 | 195 |
| pins | fall_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| ss_100C_1v60 | inside the trained range, which reaches 150 C |
| ss_n40C_1v44 | inside the trained range, which reaches 150 C |
| ss_150C_1v60 | extrapolated above 125 C; the surfaces are trained to 150 C |
