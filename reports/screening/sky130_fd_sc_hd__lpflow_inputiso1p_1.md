# Screening of sky130_fd_sc_hd__lpflow_inputiso1p_1

Written by `amtis screen sky130_fd_sc_hd__lpflow_inputiso1p_1` from the session in `build/runs/sky130_fd_sc_hd__lpflow_inputiso1p_1/521179d4b8a1a449`, 65 simulated points, session 176.9 s. Qcrit is struck on X held high (A = 1, SLEEP = 0), with I1 at ta = 100 ps and tb = 5 ps and I2 at tau = 60.98 ps from the refit below.

## Wide variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 5.95 fC to 83.79 fC. The Qcrit searches took at most 7 Brent steps, and 286 of their steps were no capture (output not upset).

| factor | low | high | A-X cell_rise | A-X cell_fall | SLEEP-X cell_rise | SLEEP-X cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|---|---|
| vdd | 1.4 | 1.95 | -352.176 (2, kept; pair -322.135) | -330.833 (2, kept; pair -282.194) | -351.306 (2, kept; pair -320.756) | -351.773 (2, kept; pair -320.336) | 20.914 (2, kept; pair 24.133) | Vdd 2.73 |
| temperature | -40 | 125 | -113.833 (4; pair -88.445) | -94.989 (5, kept; pair -64.150) | -108.425 (5; pair -83.685) | -102.811 (5, kept; pair -80.174) | 2.779 (4, kept; pair 3.871) | T 6.67 |
| slew | 0.02 | 1 | 112.528 (5; pair 118.449) | 385.302 (1, kept; pair 373.131) | 128.227 (4; pair 134.523) | 352.493 (1, kept; pair 334.875) | 0.318 (6; pair 0.000) | none |
| load | 0.002 | 0.05 | 529.871 (1, kept; pair 398.078) | 231.418 (4, kept; pair 215.203) | 530.096 (1, kept; pair 398.237) | 232.543 (4, kept; pair 216.565) | 48.773 (1, kept; pair 51.189) | C_l 6.87 |
| corner | ss | ff | -180.404 (3, kept; pair -164.919) | -247.835 (3, kept; pair -201.449) | -180.872 (3, kept; pair -165.369) | -253.278 (3, kept; pair -216.283) | 3.037 (3, kept; pair 4.064) | V_th 8.40 |
| pulse | I2 | I1 | 54.511 (6; pair 0.000) | -13.077 (6; pair 0.000) | 54.967 (6; pair 0.000) | -15.440 (6; pair 0.000) | 2.321 (5, kept; pair 3.462) | M 9.87 |
| standard error | | | 51.2482 | 11.3617 | 51.0953 | 13.1531 | 0.2186 | |

## Narrow (10%) variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 18.99 fC to 36.74 fC. The Qcrit searches took at most 6 Brent steps, and 284 of their steps were no capture (output not upset).

| factor | low | high | A-X cell_rise | A-X cell_fall | SLEEP-X cell_rise | SLEEP-X cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|---|---|
| vdd | 1.62 | 1.98 | -59.054 (1, kept; pair -50.549) | -102.542 (1, kept; pair -82.870) | -58.532 (1, kept; pair -50.084) | -111.121 (1, kept; pair -91.392) | 10.418 (1, kept; pair 11.070) | Vdd 1.00 |
| temperature | 22.5 | 27.5 | -0.473 (5; pair -0.537) | -0.376 (5, kept; pair -0.350) | -0.410 (5; pair -0.498) | -0.379 (5, kept; pair -0.400) | 0.100 (5, kept; pair 0.095) | T 7.78 |
| slew | 0.09 | 0.11 | 5.752 (4, kept; pair 4.447) | 8.732 (4, kept; pair 8.348) | 6.282 (4, kept; pair 5.062) | 7.891 (4, kept; pair 7.324) | 0.010 (6; pair 0.000) | none |
| load | 0.009 | 0.011 | 17.477 (3, kept; pair 14.919) | 10.260 (3, kept; pair 9.090) | 17.457 (3, kept; pair 14.940) | 10.332 (3, kept; pair 9.131) | 2.412 (3, kept; pair 2.573) | C_l 8.78 |
| corner | ss | tt | -33.818 (2, kept; pair -31.300) | -64.377 (2, kept; pair -58.289) | -33.819 (2, kept; pair -31.243) | -68.252 (2, kept; pair -61.852) | 2.320 (4, kept; pair 2.443) | V_th 4.56 |
| pulse | I2 | I1 | 0.172 (6; pair 0.000) | 0.016 (6; pair 0.000) | 0.191 (6; pair 0.000) | 0.011 (6; pair 0.000) | 2.476 (2, kept; pair 2.601) | M 5.78 |
| standard error | | | 0.2217 | 0.0766 | 0.2282 | 0.0885 | 0.0129 | |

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
