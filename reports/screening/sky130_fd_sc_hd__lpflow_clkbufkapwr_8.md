# Screening of sky130_fd_sc_hd__lpflow_clkbufkapwr_8

Written by `amtis screen sky130_fd_sc_hd__lpflow_clkbufkapwr_8` from the session in `build/runs/sky130_fd_sc_hd__lpflow_clkbufkapwr_8/5db4ee0281fe55a0`, 65 simulated points, reused from an earlier run. Qcrit is struck on X held high (A = 1), with I1 at ta = 100 ps and tb = 5 ps and I2 at tau = 60.98 ps from the refit below.

## Wide variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 35.52 fC to 236.67 fC. The Qcrit searches took at most 7 Brent steps, and 349 of their steps were no capture (output not upset).

| factor | low | high | A-X cell_rise | A-X cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|
| vdd | 1.4 | 1.95 | -192.131 (2, kept; pair -186.879) | -216.940 (2, kept; pair -197.624) | 94.908 (1, kept; pair 104.918) | Vdd 2.73 |
| temperature | -40 | 125 | -24.843 (5; pair -25.150) | -114.212 (4, kept; pair -101.113) | 19.773 (3, kept; pair 26.442) | T 6.67 |
| slew | 0.02 | 1 | 243.599 (1, kept; pair 217.563) | 378.205 (1, kept; pair 367.231) | 0.925 (6; pair 0.000) | none |
| load | 0.002 | 0.05 | 83.277 (4, kept; pair 71.102) | 64.036 (5, kept; pair 59.984) | 60.919 (2, kept; pair 67.655) | C_l 6.87 |
| corner | ss | ff | -119.758 (3, kept; pair -124.229) | -127.067 (3, kept; pair -123.210) | 17.498 (4, kept; pair 21.986) | V_th 8.40 |
| pulse | I2 | I1 | -2.087 (6; pair 0.000) | -11.182 (6; pair 0.000) | 7.708 (5, kept; pair 11.055) | M 9.87 |
| standard error | | | 9.6878 | 8.9745 | 0.5559 | |

## Narrow (10%) variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 86.69 fC to 172.92 fC. The Qcrit searches took at most 5 Brent steps, and 340 of their steps were no capture (output not upset).

| factor | low | high | A-X cell_rise | A-X cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|
| vdd | 1.62 | 1.98 | -37.190 (1, kept; pair -31.432) | -49.988 (1, kept; pair -42.553) | 59.985 (1, kept; pair 61.770) | Vdd 1.00 |
| temperature | 22.5 | 27.5 | 0.061 (6; pair 0.047) | -0.676 (5, kept; pair -0.582) | 0.711 (5, kept; pair 0.793) | T 7.78 |
| slew | 0.09 | 0.11 | 7.783 (3, kept; pair 7.397) | 9.652 (3, kept; pair 9.262) | 0.084 (6; pair 0.000) | none |
| load | 0.009 | 0.011 | 2.957 (4, kept; pair 2.585) | 2.748 (4, kept; pair 2.440) | 2.929 (4, kept; pair 3.426) | C_l 8.78 |
| corner | ss | tt | -25.494 (2, kept; pair -23.905) | -27.398 (2, kept; pair -25.051) | 15.670 (2, kept; pair 15.731) | V_th 4.56 |
| pulse | I2 | I1 | 0.066 (5; pair 0.000) | -0.001 (6; pair 0.000) | 6.930 (3, kept; pair 7.034) | M 5.78 |
| standard error | | | 0.0431 | 0.0337 | 0.0629 | |

Each entry is the effect (delays in ps, Qcrit in fC), its rank among the six factors, whether it is kept (above 2.571 standard errors), and the difference of the one-at-a-time pair at the centre point. The paper's average ranks are those of Table II (wide) and Table IV (10%) of "Improving Nanoelectronic Designs Using a Statistical Approach to Identify Key Parameters in Circuit Level SEU Simulations" (Section VI). They come from generic cells in a 65 nm process and are printed for comparison, not as a pass mark.

## Qcrit load axis

Qcrit (fC) at tt, 1.80 V, 25 C, every load and both pulses searched side by side in one strike circuit.

| load (fF) | I1 | I2 |
|---|---|---|
| 2 | 126.43 | 123.41 |
| 5 | 131.75 | 127.06 |
| 10 | 140.49 | 133.46 |
| 20 | 157.00 | 146.49 |
| 50 | 201.05 | 184.11 |

## Refit of eq. 4

tau = a tb^2 + b tb + c ta + d (ps), over ta 10 to 110 ps and tb 0.5 to 5 ps, 110 points.

| coefficient | this project | paper (eq. 4) |
|---|---|---|
| a | 0.05158 | -0.0008 |
| b | 0.62469 | 1.0552 |
| c | 0.56016 | 0.562 |
| d | 0.54734 | -0.0774 |

Largest difference in tau over the grid: 0.46 ps against the paper's fit, 0.66 ps against the golden-section optimum of each point. The paper's fit is only compared, never used.
