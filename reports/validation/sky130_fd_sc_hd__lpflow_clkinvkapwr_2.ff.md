# Validation of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, process ff

Written by `amtis validate` from validation run 9903c298d5497786 (389 s). Training run efbdb68896aaf228, index 16 slews x 16 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 7464 predicted comparisons, worst 0.753 of the share; median signed error 0.013%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.541 | A to Y, 0.9497 ns, 0.0068 pF | ff_n19C_1v89 | 0.04450 | 0.04379 |
| cell_rise | 0.569 | A to Y, 1.1332 ns, 0.0037 pF | ff_108C_1v83 | 0.08055 | 0.08195 |
| fall_capacitance | 0.082 | A | ff_108C_1v83 | 0.00486 | 0.00485 |
| fall_transition | 0.669 | A to Y, 0.3915 ns, 0.0005 pF | ff_087C_1v66 | 0.04759 | 0.04666 |
| max_capacitance | 0.074 | Y | ff_n40C_1v75 | 0.40369 | 0.40459 |
| rise_capacitance | 0.058 | A | ff_129C_1v58 | 0.00478 | 0.00479 |
| rise_transition | 0.753 | A to Y, 0.3915 ns, 0.0014 pF | ff_n40C_1v75 | 0.06005 | 0.06144 |

## Qcrit

Qcrit of Y is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 80 predicted comparisons, 0 marked direct, worst 0.082 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log log_overdrive v^2t t^3 | 0.482 | 0.0822 | ff_066C_1v94 | 56.0446 | 55.9624 |
| I1 | 5 | log log_overdrive v^3 v^2t | 0.462 | 0.0678 | ff_066C_1v94 | 62.7211 | 62.6533 |
| I1 | 10 | log log_overdrive v^3 v^2t | 0.451 | 0.0773 | ff_023C_1v77 | 60.6793 | 60.6020 |
| I1 | 20 | log log_overdrive v^3 v^2t | 0.426 | 0.0817 | ff_023C_1v77 | 75.4772 | 75.3955 |
| I1 | 50 | log vdd v^3 v^2t t^3 | 0.422 | 0.0785 | ff_150C_1v84 | 119.5330 | 119.6115 |
| I2 | 2 | log inverse_overdrive v^2t vt^2 t^3 | 0.443 | 0.0799 | ff_n19C_1v89 | 50.6416 | 50.7215 |
| I2 | 5 | log log_overdrive v^3 v^2t | 0.453 | 0.0710 | ff_108C_1v83 | 53.9293 | 54.0003 |
| I2 | 10 | log log_overdrive v^3 v^2t | 0.405 | 0.0755 | ff_023C_1v77 | 56.6368 | 56.5613 |
| I2 | 20 | log log_overdrive v^3 v^2t | 0.389 | 0.0779 | ff_108C_1v83 | 74.1765 | 74.2544 |
| I2 | 50 | log vdd v^3 v^2t t^3 | 0.336 | 0.0600 | ff_150C_1v84 | 109.3257 | 109.3857 |

Entries marked direct, simulated at every written corner: 94 of 1026.

| arc | table | direct | entries |
|---|---|---|---|
| A to Y | cell_fall | 31 | 256 |
| A to Y | cell_rise | 21 | 256 |
| A to Y | fall_transition | 10 | 256 |
| A to Y | rise_transition | 32 | 256 |
| pins | fall_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| ff_n40C_1v95 | inside the trained range, which reaches 150 C |
| ff_150C_1v95 | extrapolated above 125 C; the surfaces are trained to 150 C |
