# Screening of sky130_fd_sc_hd__lpflow_clkinvkapwr_2

Written by `amtis screen sky130_fd_sc_hd__lpflow_clkinvkapwr_2` from the session in `build/runs/sky130_fd_sc_hd__lpflow_clkinvkapwr_2/1cc063525c75e5ae`, 65 simulated points, session 120.8 s. Qcrit is struck on Y held high (A = 0), with I1 at ta = 100 ps and tb = 5 ps and I2 at tau = 60.98 ps from the refit below.

## Wide variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 13.12 fC to 130.93 fC. The Qcrit searches took at most 8 Brent steps, and 303 of their steps were no capture (output not upset).

| factor | low | high | A-Y cell_rise | A-Y cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|
| vdd | 1.4 | 1.95 | -183.255 (3, kept; pair -174.685) | -145.001 (3, kept; pair -149.286) | 42.351 (2, kept; pair 48.231) | Vdd 2.73 |
| temperature | -40 | 125 | -128.635 (4, kept; pair -117.277) | 14.637 (5; pair -2.457) | 7.004 (4, kept; pair 9.511) | T 6.67 |
| slew | 0.02 | 1 | 310.372 (1, kept; pair 360.012) | 235.380 (2, kept; pair 252.286) | 0.602 (6; pair 0.000) | none |
| load | 0.002 | 0.05 | 279.588 (2, kept; pair 264.321) | 265.324 (1, kept; pair 278.001) | 56.437 (1, kept; pair 61.535) | C_l 6.87 |
| corner | ss | ff | -106.565 (5, kept; pair -106.783) | -103.496 (4, kept; pair -114.352) | 7.930 (3, kept; pair 9.980) | V_th 8.40 |
| pulse | I2 | I1 | -1.281 (6; pair 0.000) | -13.393 (6; pair 0.000) | 3.965 (5, kept; pair 6.351) | M 9.87 |
| standard error | | | 17.5354 | 6.6275 | 0.4394 | |

## Narrow (10%) variant

Kept factors: vdd, temperature, slew, load, corner, pulse. Qcrit over the 24 runs: 36.90 fC to 74.71 fC. The Qcrit searches took at most 6 Brent steps, and 348 of their steps were no capture (output not upset).

| factor | low | high | A-Y cell_rise | A-Y cell_fall | qcrit | paper's average rank |
|---|---|---|---|---|---|---|
| vdd | 1.62 | 1.98 | -24.154 (1, kept; pair -21.981) | -19.322 (1, kept; pair -17.954) | 24.414 (1, kept; pair 25.519) | Vdd 1.00 |
| temperature | 22.5 | 27.5 | -0.641 (5, kept; pair -0.588) | 0.152 (5; pair 0.142) | 0.240 (5, kept; pair 0.252) | T 7.78 |
| slew | 0.09 | 0.11 | 9.181 (3, kept; pair 8.444) | 7.017 (3, kept; pair 6.026) | 0.030 (6; pair 0.000) | none |
| load | 0.009 | 0.011 | 6.204 (4, kept; pair 5.671) | 6.798 (4, kept; pair 6.360) | 2.885 (4, kept; pair 3.226) | C_l 8.78 |
| corner | ss | tt | -12.144 (2, kept; pair -11.002) | -14.076 (2, kept; pair -13.656) | 6.268 (2, kept; pair 6.408) | V_th 4.56 |
| pulse | I2 | I1 | 0.254 (6; pair 0.000) | 0.136 (6; pair 0.000) | 3.983 (3, kept; pair 4.116) | M 5.78 |
| standard error | | | 0.1185 | 0.0935 | 0.0289 | |

Each entry is the effect (delays in ps, Qcrit in fC), its rank among the six factors, whether it is kept (above 2.571 standard errors), and the difference of the one-at-a-time pair at the centre point. The paper's average ranks are those of Table II (wide) and Table IV (10%) of "Improving Nanoelectronic Designs Using a Statistical Approach to Identify Key Parameters in Circuit Level SEU Simulations" (Section VI). They come from generic cells in a 65 nm process and are printed for comparison, not as a pass mark.

## Qcrit load axis

Qcrit (fC) at tt, 1.80 V, 25 C, every load and both pulses searched side by side in one strike circuit.

| load (fF) | I1 | I2 |
|---|---|---|
| 2 | 45.63 | 44.95 |
| 5 | 51.63 | 49.26 |
| 10 | 60.23 | 56.11 |
| 20 | 75.12 | 68.86 |
| 50 | 113.17 | 103.40 |

## Refit of eq. 4

tau = a tb^2 + b tb + c ta + d (ps), over ta 10 to 110 ps and tb 0.5 to 5 ps, 110 points.

| coefficient | this project | paper (eq. 4) |
|---|---|---|
| a | 0.05158 | -0.0008 |
| b | 0.62469 | 1.0552 |
| c | 0.56016 | 0.562 |
| d | 0.54734 | -0.0774 |

Largest difference in tau over the grid: 0.46 ps against the paper's fit, 0.66 ps against the golden-section optimum of each point. The paper's fit is only compared, never used.
