# Screening of sky130_fd_sc_hd__lpflow_inputiso1p_1

Written by `amtis screen sky130_fd_sc_hd__lpflow_inputiso1p_1` from the session in `build/runs/sky130_fd_sc_hd__lpflow_inputiso1p_1/5db531fc38a4d179`, 65 simulated points, session 213.0 s. Qcrit is struck on X held high (A = 1, SLEEP = 0), with I1 at ta = 100 ps and tb = 5 ps and I2 at tau = 60.98 ps from the refit below.

## Wide variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 5.95 fC to 83.79 fC. The Qcrit searches took at most 7 Brent steps, and 286 of their steps were no capture (output not upset).

| factor | low | high | A-X cell_rise | A-X cell_fall | SLEEP-X cell_rise | SLEEP-X cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|---|---|
| vdd | 1.4 | 1.95 | -352.186 (2, kept; pair -321.850) | -331.011 (2, kept; pair -282.471) | -351.328 (2, kept; pair -320.736) | -351.883 (2, kept; pair -320.430) | 20.914 (2, kept; pair 24.133) | Vdd 2.73 |
| temperature | -40 | 125 | -113.759 (4; pair -88.283) | -95.063 (5, kept; pair -64.441) | -108.361 (5; pair -83.645) | -102.876 (5, kept; pair -80.170) | 2.779 (4, kept; pair 3.871) | T 6.67 |
| slew | 0.02 | 1 | 112.622 (5; pair 118.527) | 385.538 (1, kept; pair 373.168) | 128.347 (4; pair 134.577) | 352.671 (1, kept; pair 335.044) | 0.318 (6; pair 0.000) | none |
| load | 0.002 | 0.05 | 529.665 (1, kept; pair 397.970) | 231.407 (4, kept; pair 215.176) | 529.891 (1, kept; pair 398.022) | 232.508 (4, kept; pair 216.540) | 48.773 (1, kept; pair 51.189) | C_l 6.87 |
| corner | ss | ff | -180.548 (3, kept; pair -165.005) | -247.912 (3, kept; pair -201.651) | -180.977 (3, kept; pair -165.387) | -253.349 (3, kept; pair -216.314) | 3.037 (3, kept; pair 4.064) | V_th 8.40 |
| pulse | I2 | I1 | 54.507 (6; pair 0.000) | -13.120 (6; pair 0.000) | 54.955 (6; pair 0.000) | -15.434 (6; pair 0.000) | 2.321 (5, kept; pair 3.462) | M 9.87 |
| standard error | | | 51.2538 | 11.3750 | 51.1162 | 13.1610 | 0.2186 | |

## Narrow (10%) variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 18.99 fC to 36.74 fC. The Qcrit searches took at most 6 Brent steps, and 284 of their steps were no capture (output not upset).

| factor | low | high | A-X cell_rise | A-X cell_fall | SLEEP-X cell_rise | SLEEP-X cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|---|---|
| vdd | 1.62 | 1.98 | -59.049 (1, kept; pair -50.519) | -102.519 (1, kept; pair -82.845) | -58.513 (1, kept; pair -50.147) | -111.105 (1, kept; pair -91.382) | 10.418 (1, kept; pair 11.070) | Vdd 1.00 |
| temperature | 22.5 | 27.5 | -0.473 (5; pair -0.493) | -0.394 (5, kept; pair -0.361) | -0.428 (5; pair -0.455) | -0.397 (5, kept; pair -0.409) | 0.100 (5, kept; pair 0.095) | T 7.78 |
| slew | 0.09 | 0.11 | 5.759 (4, kept; pair 4.474) | 8.747 (4, kept; pair 8.352) | 6.272 (4, kept; pair 5.057) | 7.889 (4, kept; pair 7.351) | 0.010 (6; pair 0.000) | none |
| load | 0.009 | 0.011 | 17.488 (3, kept; pair 14.940) | 10.246 (3, kept; pair 9.083) | 17.454 (3, kept; pair 15.003) | 10.315 (3, kept; pair 9.144) | 2.412 (3, kept; pair 2.573) | C_l 8.78 |
| corner | ss | tt | -33.825 (2, kept; pair -31.281) | -64.401 (2, kept; pair -58.252) | -33.820 (2, kept; pair -31.234) | -68.237 (2, kept; pair -61.832) | 2.320 (4, kept; pair 2.443) | V_th 4.56 |
| pulse | I2 | I1 | 0.170 (6; pair 0.000) | 0.024 (6; pair 0.000) | 0.196 (6; pair 0.000) | 0.021 (6; pair 0.000) | 2.476 (2, kept; pair 2.601) | M 5.78 |
| standard error | | | 0.2322 | 0.0749 | 0.2222 | 0.0798 | 0.0129 | |

Each entry is the effect (delays in ps, Qcrit in fC), its rank among the six factors, whether it is kept (above 2.571 standard errors), and the difference of the one-at-a-time pair at the centre point. The paper's average ranks are those of Table II (wide) and Table IV (10%) of "Improving Nanoelectronic Designs Using a Statistical Approach to Identify Key Parameters in Circuit Level SEU Simulations" (Section VI). They come from generic cells in a 65 nm process and are printed for comparison, not as a pass mark.

## Qcrit load axis

Qcrit (fC) at tt, 1.80 V, 25 C, every load and both pulses searched side by side in one strike circuit.

| load (fF) | I1 | I2 |
|---|---|---|
| 2 | 18.29 | 17.25 |
| 5 | 23.00 | 21.17 |
| 10 | 29.81 | 27.21 |
| 20 | 41.87 | 38.33 |
| 50 | 74.17 | 69.04 |

## Refit of eq. 4

tau = a tb^2 + b tb + c ta + d (ps), over ta 10 to 110 ps and tb 0.5 to 5 ps, 110 points.

| coefficient | this project | paper (eq. 4) |
|---|---|---|
| a | 0.05158 | -0.0008 |
| b | 0.62469 | 1.0552 |
| c | 0.56016 | 0.562 |
| d | 0.54734 | -0.0774 |

Largest difference in tau over the grid: 0.46 ps against the paper's fit, 0.66 ps against the golden-section optimum of each point. The paper's fit is only compared, never used.
