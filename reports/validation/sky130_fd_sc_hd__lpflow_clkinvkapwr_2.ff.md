# Validation of sky130_fd_sc_hd__lpflow_clkinvkapwr_2, process ff

Written by `amtis validate` from validation run fff0d4c27b5713fb (301 s). Training run 9efd402f61764d8e, index 15 slews x 16 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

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
