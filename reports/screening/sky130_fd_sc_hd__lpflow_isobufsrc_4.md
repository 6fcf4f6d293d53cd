# Screening of sky130_fd_sc_hd__lpflow_isobufsrc_4

Written by `amtis screen sky130_fd_sc_hd__lpflow_isobufsrc_4` from the session in `build/runs/sky130_fd_sc_hd__lpflow_isobufsrc_4/12b6204c68a2e889`, 65 simulated points, session 334.9 s. Qcrit is struck on X held high (A = 1, SLEEP = 0), with I1 at ta = 100 ps and tb = 5 ps and I2 at tau = 60.98 ps from the refit below.

## Wide variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 12.81 fC to 123.42 fC. The Qcrit searches took at most 7 Brent steps, and 294 of their steps were no capture (output not upset).

| factor | low | high | A-X cell_rise | A-X cell_fall | SLEEP-X cell_rise | SLEEP-X cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|---|---|
| vdd | 1.4 | 1.95 | -303.858 (1, kept; pair -278.654) | -230.762 (2, kept; pair -206.004) | -269.752 (3, kept; pair -244.499) | -128.335 (2, kept; pair -138.137) | 38.464 (2, kept; pair 42.218) | Vdd 2.73 |
| temperature | -40 | 125 | -84.295 (5; pair -54.639) | -114.429 (4, kept; pair -95.563) | -177.584 (4, kept; pair -143.939) | 2.763 (6; pair -6.316) | 7.681 (4, kept; pair 8.825) | T 6.67 |
| slew | 0.02 | 1 | 180.330 (3, kept; pair 181.233) | 391.231 (1, kept; pair 384.537) | 304.725 (2, kept; pair 335.355) | 160.186 (1, kept; pair 155.453) | 0.514 (6; pair 0.000) | none |
| load | 0.002 | 0.05 | 283.879 (2, kept; pair 212.444) | 77.204 (5, kept; pair 73.700) | 334.220 (1, kept; pair 271.882) | 118.139 (3, kept; pair 136.729) | 51.158 (1, kept; pair 53.821) | C_l 6.87 |
| corner | ss | ff | -145.185 (4, kept; pair -133.998) | -126.919 (3, kept; pair -117.753) | -136.775 (5, kept; pair -123.166) | -56.842 (4, kept; pair -66.870) | 8.549 (3, kept; pair 10.227) | V_th 8.40 |
| pulse | I2 | I1 | 30.939 (6; pair 0.000) | -11.306 (6; pair 0.000) | 15.083 (6; pair 0.000) | -8.091 (5; pair 0.000) | 4.589 (5, kept; pair 5.594) | M 9.87 |
| standard error | | | 33.1740 | 9.0258 | 32.1871 | 4.8144 | 0.3260 | |

## Narrow (10%) variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 32.97 fC to 66.69 fC. The Qcrit searches took at most 6 Brent steps, and 334 of their steps were no capture (output not upset).

| factor | low | high | A-X cell_rise | A-X cell_fall | SLEEP-X cell_rise | SLEEP-X cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|---|---|
| vdd | 1.62 | 1.98 | -55.994 (1, kept; pair -48.340) | -56.897 (1, kept; pair -49.106) | -50.560 (1, kept; pair -43.520) | -16.627 (1, kept; pair -16.346) | 21.341 (1, kept; pair 22.908) | Vdd 1.00 |
| temperature | 22.5 | 27.5 | -0.337 (5; pair -0.250) | -0.749 (5, kept; pair -0.625) | -0.899 (5, kept; pair -0.834) | 0.137 (5, kept; pair 0.122) | 0.225 (5, kept; pair 0.244) | T 7.78 |
| slew | 0.09 | 0.11 | 7.117 (4, kept; pair 6.627) | 9.610 (3, kept; pair 9.214) | 7.885 (4, kept; pair 7.427) | 4.759 (3, kept; pair 4.036) | 0.013 (6; pair 0.000) | none |
| load | 0.009 | 0.011 | 9.433 (3, kept; pair 7.915) | 3.414 (4, kept; pair 3.097) | 9.422 (3, kept; pair 7.876) | 3.007 (4, kept; pair 2.918) | 2.503 (4, kept; pair 2.700) | C_l 8.78 |
| corner | ss | tt | -28.573 (2, kept; pair -26.120) | -27.688 (2, kept; pair -25.239) | -24.190 (2, kept; pair -21.954) | -7.211 (2, kept; pair -7.230) | 5.248 (2, kept; pair 5.496) | V_th 4.56 |
| pulse | I2 | I1 | 0.147 (6; pair 0.000) | -0.010 (6; pair 0.000) | 0.123 (6; pair 0.000) | -0.013 (6; pair 0.000) | 4.391 (3, kept; pair 4.628) | M 5.78 |
| standard error | | | 0.1320 | 0.0340 | 0.1490 | 0.0132 | 0.0139 | |

Each entry is the effect (delays in ps, Qcrit in fC), its rank among the six factors, whether it is kept (above 2.571 standard errors), and the difference of the one-at-a-time pair at the centre point. The paper's average ranks are those of Table II (wide) and Table IV (10%) of "Improving Nanoelectronic Designs Using a Statistical Approach to Identify Key Parameters in Circuit Level SEU Simulations" (Section VI). They come from generic cells in a 65 nm process and are printed for comparison, not as a pass mark.

## Qcrit load axis

Qcrit (fC) at tt, 1.80 V, 25 C, every load and both pulses searched side by side in one strike circuit.

| load (fF) | I1 | I2 |
|---|---|---|
| 2 | 42.24 | 39.04 |
| 5 | 46.68 | 42.88 |
| 10 | 53.64 | 49.01 |
| 20 | 66.52 | 60.68 |
| 50 | 101.28 | 93.09 |

## Refit of eq. 4

tau = a tb^2 + b tb + c ta + d (ps), over ta 10 to 110 ps and tb 0.5 to 5 ps, 110 points.

| coefficient | this project | paper (eq. 4) |
|---|---|---|
| a | 0.05158 | -0.0008 |
| b | 0.62469 | 1.0552 |
| c | 0.56016 | 0.562 |
| d | 0.54734 | -0.0774 |

Largest difference in tau over the grid: 0.46 ps against the paper's fit, 0.66 ps against the golden-section optimum of each point. The paper's fit is only compared, never used.
