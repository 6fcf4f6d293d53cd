# Validation of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, process tt

Written by `amtis validate` from validation run c3cfd38cace3aa9d (469 s). Training run cab4a19bb68cc5a5, index 16 slews x 18 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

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

## Qcrit

Qcrit of Y is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 90 predicted comparisons, 0 marked direct, worst 0.154 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_overdrive v^3 v^2t vt^2 | 0.459 | 0.0935 | tt_087C_1v54 | 33.1690 | 33.0755 |
| I1 | 5 | log inverse_vdd v^2t vt^2 | 0.500 | 0.1519 | tt_087C_1v54 | 38.0979 | 37.9460 |
| I1 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.458 | 0.0977 | tt_087C_1v54 | 45.0379 | 44.9403 |
| I1 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.418 | 0.0866 | tt_087C_1v54 | 57.1927 | 57.1061 |
| I1 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.379 | 0.0808 | tt_087C_1v54 | 88.5421 | 88.4613 |
| I2 | 2 | log inverse_vdd v^2t vt^2 | 0.511 | 0.1539 | tt_087C_1v54 | 32.3088 | 32.1549 |
| I2 | 5 | log inverse_vdd v^2t vt^2 | 0.503 | 0.1504 | tt_087C_1v54 | 35.9677 | 35.8174 |
| I2 | 10 | log inverse_vdd v^3 v^2t vt^2 | 0.397 | 0.0792 | tt_087C_1v54 | 41.6460 | 41.5667 |
| I2 | 20 | log inverse_vdd v^3 v^2t vt^2 | 0.331 | 0.0686 | tt_087C_1v54 | 52.2575 | 52.1889 |
| I2 | 50 | log inverse_vdd v^3 v^2t vt^2 | 0.303 | 0.0577 | tt_087C_1v54 | 81.0446 | 80.9869 |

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
