# Validation of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, process ss

Written by `amtis validate` from validation run fff0d4c27b5713fb (301 s). Training run 9efd402f61764d8e, index 13 slews x 15 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 5680 predicted comparisons, worst 0.709 of the share; median signed error -0.009%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.503 | A to Y, 0.7332 ns, 0.0005 pF | ss_150C_1v64 | 0.09805 | 0.09955 |
| cell_rise | 0.678 | A to Y, 0.7332 ns, 0.0005 pF | ss_108C_1v63 | 0.11832 | 0.11596 |
| fall_capacitance | 0.078 | A | ss_n19C_1v69 | 0.00418 | 0.00417 |
| fall_transition | 0.678 | A to Y, 1.1166 ns, 0.0013 pF | ss_150C_1v64 | 0.12687 | 0.12434 |
| max_capacitance | 0.360 | Y | ss_n40C_1v55 | 0.20589 | 0.20814 |
| rise_capacitance | 0.063 | A | ss_150C_1v64 | 0.00455 | 0.00454 |
| rise_transition | 0.709 | A to Y, 0.0637 ns, 0.0013 pF | ss_108C_1v63 | 0.01924 | 0.01995 |

Entries marked direct, simulated at every written corner: 73 of 782.

| arc | table | direct | entries |
|---|---|---|---|
| A to Y | cell_fall | 7 | 195 |
| A to Y | cell_rise | 5 | 195 |
| A to Y | fall_transition | 4 | 195 |
| A to Y | rise_transition | 57 | 195 |
| pins | fall_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| ss_100C_1v60 | inside the trained range, which reaches 150 C |
| ss_n40C_1v44 | inside the trained range, which reaches 150 C |
| ss_150C_1v60 | extrapolated above 125 C; the surfaces are trained to 150 C |
