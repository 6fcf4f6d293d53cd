# Validation of sky130_fd_sc_hd__lpflow_clkbufkapwr_8, process ff

Written by `amtis validate` from validation run dea98d6d27a478cb (760 s). Training run 09380f24f2727b89, index 11 slews x 14 loads. Each predicted entry is held to 3% or 1 ps (3% for capacitances) at every validation point, and the median signed error of the predicted tables to 1%.

Verdict: pass. 4920 predicted comparisons, worst 0.794 of the share; median signed error 0.020%.

| table | worst of the share | entry | point | predicted | simulated |
|---|---|---|---|---|---|
| cell_fall | 0.276 | A to X, 1.5000 ns, 0.0099 pF | ff_023C_1v77 | 0.42627 | 0.42277 |
| cell_rise | 0.426 | A to X, 1.5000 ns, 0.0048 pF | ff_023C_1v77 | 0.16899 | 0.16686 |
| fall_capacitance | 0.035 | A | ff_087C_1v66 | 0.00357 | 0.00357 |
| fall_transition | 0.534 | A to X, 0.2668 ns, 0.0099 pF | ff_023C_1v77 | 0.02741 | 0.02795 |
| max_capacitance | 0.090 | X | ff_108C_1v83 | 1.23996 | 1.24333 |
| rise_capacitance | 0.042 | A | ff_023C_1v77 | 0.00350 | 0.00350 |
| rise_transition | 0.794 | A to X, 1.1166 ns, 0.0005 pF | ff_n40C_1v75 | 0.03862 | 0.03957 |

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
