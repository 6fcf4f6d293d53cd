# Validation of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4, process ff

Written by `amtis validate` from validation run 8ab818992be0db6d (838 s). Training run a6594ea85e043be8, index 8 slews x 8 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 2072 predicted comparisons, worst 0.402 of the share; median signed error 0.014%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.291 | A to X, 1.5000 ns, 0.0158 pF | ff_108C_1v83 | 0.35011 | 0.35319 |
| cell_rise | 0.402 | A to X, 1.5000 ns, 0.0005 pF | ff_023C_1v77 | 0.18709 | 0.18486 |
| fall_capacitance | 0.054 | A | ff_n19C_1v89 | 0.00577 | 0.00578 |
| fall_transition | 0.167 | A to X, 1.5000 ns, 0.0050 pF | ff_023C_1v77 | 0.02614 | 0.02631 |
| max_capacitance | 0.090 | X | ff_108C_1v83 | 0.62044 | 0.62213 |
| rise_capacitance | 0.016 | A | ff_066C_1v94 | 0.00590 | 0.00590 |
| rise_transition | 0.108 | A to X, 0.7622 ns, 0.0016 pF | ff_087C_1v66 | 0.01837 | 0.01848 |

## Qcrit

Qcrit of X is fitted as ln(Qcrit/VDD), and every predicted value is held to 0.400 fC at every validation and regression point. Verdict: pass. 80 predicted comparisons, 0 marked direct, worst 0.126 fC.

| pulse | load (fF) | form | leave-one-out score | worst error (fC) | point | predicted (fC) | simulated (fC) |
|---|---|---|---|---|---|---|---|
| I1 | 2 | log inverse_vdd v^2t vt^2 t^3 | 0.554 | 0.0821 | ff_087C_1v66 | 58.3508 | 58.2687 |
| I1 | 5 | log inverse_vdd v^2t vt^2 t^3 | 0.579 | 0.0857 | ff_087C_1v66 | 63.3608 | 63.2751 |
| I1 | 10 | log inverse_vdd v^2t vt^2 t^3 | 0.551 | 0.0875 | ff_087C_1v66 | 71.0817 | 70.9942 |
| I1 | 20 | log vdd v^3 v^2t t^3 | 0.581 | 0.1251 | ff_150C_1v84 | 99.6334 | 99.7585 |
| I1 | 50 | log vdd v^3 v^2t t^3 | 0.582 | 0.1171 | ff_150C_1v84 | 140.5426 | 140.6596 |
| I2 | 2 | log inverse_vdd v^2t vt^2 t^3 | 0.574 | 0.0941 | ff_087C_1v66 | 56.4024 | 56.3083 |
| I2 | 5 | log inverse_vdd v^2t vt^2 t^3 | 0.575 | 0.0986 | ff_087C_1v66 | 60.1653 | 60.0667 |
| I2 | 10 | log vdd v^3 v^2t t^3 | 0.561 | 0.1263 | ff_150C_1v84 | 78.5849 | 78.7112 |
| I2 | 20 | log vdd v^3 v^2t t^3 | 0.492 | 0.1093 | ff_150C_1v84 | 91.8648 | 91.9740 |
| I2 | 50 | log vdd v^3 v^2t t^3 | 0.487 | 0.0903 | ff_150C_1v84 | 128.4235 | 128.5139 |

Entries marked direct, simulated at every written corner: 0 of 258.

| arc | table | direct | entries |
|---|---|---|---|
| A to X | cell_fall | 0 | 64 |
| A to X | cell_rise | 0 | 64 |
| A to X | fall_transition | 0 | 64 |
| A to X | rise_transition | 0 | 64 |
| pins | fall_capacitance | 0 | 1 |
| pins | rise_capacitance | 0 | 1 |

| corner | note |
|---|---|
| ff_n40C_1v95 | inside the trained range, which reaches 150 C |
| ff_150C_1v95 | extrapolated above 125 C; the surfaces are trained to 150 C |
