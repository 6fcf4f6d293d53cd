# Validation of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, process ff

Written by `amtis validate` from validation run c3cfd38cace3aa9d (469 s). Training run cab4a19bb68cc5a5, index 15 slews x 16 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 6968 predicted comparisons, worst 0.776 of the share; median signed error 0.013%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.548 | A to Y, 0.2668 ns, 0.0013 pF | ff_023C_1v77 | 0.02778 | 0.02723 |
| cell_rise | 0.562 | A to Y, 1.1166 ns, 0.0036 pF | ff_108C_1v83 | 0.07930 | 0.08066 |
| fall_capacitance | 0.082 | A | ff_108C_1v83 | 0.00486 | 0.00485 |
| fall_transition | 0.620 | A to Y, 0.5458 ns, 0.0025 pF | ff_n40C_1v75 | 0.07174 | 0.07310 |
| max_capacitance | 0.073 | Y | ff_n40C_1v75 | 0.40368 | 0.40456 |
| rise_capacitance | 0.058 | A | ff_129C_1v58 | 0.00478 | 0.00479 |
| rise_transition | 0.776 | A to Y, 0.2668 ns, 0.0005 pF | ff_n40C_1v75 | 0.03992 | 0.04087 |

## Qcrit

Qcrit of Y is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 80 predicted comparisons, 0 marked direct, worst 0.083 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log log_overdrive v^2t t^3 | 0.482 | 0.0822 | ff_066C_1v94 | 56.0446 | 55.9624 |
| I1 | 5 | log log_overdrive v^3 v^2t | 0.462 | 0.0678 | ff_066C_1v94 | 62.7211 | 62.6533 |
| I1 | 10 | log log_overdrive v^3 v^2t | 0.451 | 0.0773 | ff_023C_1v77 | 60.6793 | 60.6020 |
| I1 | 20 | log log_overdrive v^3 v^2t | 0.426 | 0.0817 | ff_023C_1v77 | 75.4772 | 75.3955 |
| I1 | 50 | log vdd v^3 v^2t t^3 | 0.421 | 0.0834 | ff_150C_1v84 | 119.4996 | 119.5830 |
| I2 | 2 | log inverse_overdrive v^2t vt^2 t^3 | 0.443 | 0.0799 | ff_n19C_1v89 | 50.6416 | 50.7215 |
| I2 | 5 | log log_overdrive v^3 v^2t | 0.453 | 0.0710 | ff_108C_1v83 | 53.9293 | 54.0003 |
| I2 | 10 | log log_overdrive v^3 v^2t | 0.405 | 0.0755 | ff_023C_1v77 | 56.6368 | 56.5613 |
| I2 | 20 | log log_overdrive v^3 v^2t | 0.389 | 0.0779 | ff_108C_1v83 | 74.1765 | 74.2544 |
| I2 | 50 | log vdd v^3 v^2t t^3 | 0.337 | 0.0749 | ff_150C_1v84 | 109.2682 | 109.3431 |

Entries marked direct, simulated at every written corner: 92 of 962.

| arc | table | direct | entries |
|---|---|---|---|
| A to Y | cell_fall | 30 | 240 |
| A to Y | cell_rise | 21 | 240 |
| A to Y | fall_transition | 11 | 240 |
| A to Y | rise_transition | 30 | 240 |
| pins | fall_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| ff_n40C_1v95 | inside the trained range, which reaches 150 C |
| ff_150C_1v95 | extrapolated above 125 C; the surfaces are trained to 150 C |
