# Screening of sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4

Written by `amtis screen sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4` from the session in `build/runs/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4/a6e01de468fc0ae3`, 65 simulated points, session 375.9 s. Qcrit is struck on X held high (A = 1), with I1 at ta = 100 ps and tb = 5 ps and I2 at tau = 60.98 ps from the refit below.

## Wide variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 18.58 fC to 154.22 fC. The Qcrit searches took at most 7 Brent steps, and 302 of their steps were no capture (output not upset).

| factor | low | high | A-X cell_rise | A-X cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|
| vdd | 1.4 | 1.95 | -281.281 (1, kept; pair -261.102) | -340.166 (1, kept; pair -320.957) | 53.431 (2, kept; pair 60.075) | Vdd 2.73 |
| temperature | -40 | 125 | -53.698 (5, kept; pair -30.243) | -166.904 (4, kept; pair -135.612) | 10.064 (3, kept; pair 13.294) | T 6.67 |
| slew | 0.02 | 1 | 159.873 (3, kept; pair 136.441) | 319.909 (2, kept; pair 295.136) | 0.648 (6; pair 0.000) | none |
| load | 0.002 | 0.05 | 128.666 (4, kept; pair 105.985) | 69.059 (5, kept; pair 73.884) | 56.999 (1, kept; pair 62.099) | C_l 6.87 |
| corner | ss | ff | -172.447 (2, kept; pair -157.931) | -191.489 (3, kept; pair -177.280) | 9.758 (4, kept; pair 12.441) | V_th 8.40 |
| pulse | I2 | I1 | 0.111 (6; pair 0.000) | -22.502 (6; pair 0.000) | 5.244 (5, kept; pair 7.638) | M 9.87 |
| standard error | | | 17.6517 | 14.4202 | 0.4497 | |

## Narrow (10%) variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 48.04 fC to 96.10 fC. The Qcrit searches took at most 6 Brent steps, and 319 of their steps were no capture (output not upset).

| factor | low | high | A-X cell_rise | A-X cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|
| vdd | 1.62 | 1.98 | -76.177 (1, kept; pair -64.980) | -97.504 (1, kept; pair -83.309) | 31.690 (1, kept; pair 32.997) | Vdd 1.00 |
| temperature | 22.5 | 27.5 | -0.162 (5; pair -0.015) | -1.326 (5, kept; pair -0.876) | 0.346 (5, kept; pair 0.377) | T 7.78 |
| slew | 0.09 | 0.11 | 6.180 (3, kept; pair 5.210) | 9.245 (3, kept; pair 9.005) | 0.045 (6; pair 0.000) | none |
| load | 0.009 | 0.011 | 4.796 (4, kept; pair 4.144) | 3.851 (4, kept; pair 3.573) | 2.859 (4, kept; pair 3.220) | C_l 8.78 |
| corner | ss | tt | -46.373 (2, kept; pair -43.112) | -50.220 (2, kept; pair -45.372) | 8.163 (2, kept; pair 8.303) | V_th 4.56 |
| pulse | I2 | I1 | 0.005 (6; pair 0.000) | 0.028 (6; pair 0.000) | 4.989 (3, kept; pair 5.153) | M 5.78 |
| standard error | | | 0.0739 | 0.0795 | 0.0371 | |

Each entry is the effect (delays in ps, Qcrit in fC), its rank among the six factors, whether it is kept (above 2.571 standard errors), and the difference of the one-at-a-time pair at the centre point. The paper's average ranks are those of Table II (wide) and Table IV (10%) of "Improving Nanoelectronic Designs Using a Statistical Approach to Identify Key Parameters in Circuit Level SEU Simulations" (Section VI). They come from generic cells in a 65 nm process and are printed for comparison, not as a pass mark.

## Qcrit load axis

Qcrit (fC) at tt, 1.80 V, 25 C, every load and both pulses searched side by side in one strike circuit.

| load (fF) | I1 | I2 |
|---|---|---|
| 2 | 64.24 | 62.20 |
| 5 | 69.61 | 66.18 |
| 10 | 77.95 | 72.82 |
| 20 | 93.10 | 85.60 |
| 50 | 132.60 | 120.96 |

## Refit of eq. 4

tau = a tb^2 + b tb + c ta + d (ps), over ta 10 to 110 ps and tb 0.5 to 5 ps, 110 points.

| coefficient | this project | paper (eq. 4) |
|---|---|---|
| a | 0.05158 | -0.0008 |
| b | 0.62469 | 1.0552 |
| c | 0.56016 | 0.562 |
| d | 0.54734 | -0.0774 |

Largest difference in tau over the grid: 0.46 ps against the paper's fit, 0.66 ps against the golden-section optimum of each point. The paper's fit is only compared, never used.
