# CCS noise model against the kit cell

Each timing group's model (its stages integrated from their `dc_current`, Miller capacitances and fitted
capacitances) drives a lumped load at the middle of its cell's grid, under a ramp at the grid's middle slew
and under the far end of 100 µm of M2 behind INVx1_ASAP7_75t_R, and at the corners that a short wire sees: the grid's
fastest slew into its lightest load and into the load 25 % along its loads. The kit cell runs in ngspice at
the same points. Delay and slew must lie within 2 % of ngspice's, and the output stage's `dc_current`
at its input's final rail within 2 % of the holding curves at 0.25, 0.5, 0.75 of the supply.

Run: `rumble-couple prove ccsn` at commit 457d3b8 on build/lib/tt/rumble_couple_tt.lib, 146 decks, 0 ngspice runs, 0.0 core-seconds in ngspice on 8 workers (8 cores), 1.2 s in all.

| figure | worst ratio |
| --- | --- |
| ccsn_delay_ratio | 0.985 |
| ccsn_slew_ratio | 0.779 |
| ccsn_holding_ratio | 0.0005 |

## Groups written with their model

| group | stages | edge | input | input slew (ps) | load (fF) | delay model (ps) | delay ngspice (ps) | error | slew model (ps) | slew ngspice (ps) | error | holding worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R A->Y | 1 | rise | ramp | 113.1 | 4.073 | 52.435 | 52.479 | -0.08 % | 57.204 | 57.037 | +0.29 % | 0.0010 % |
| INVx1_ASAP7_75t_R A->Y | 1 | rise | rc tail | 182.1 | 4.073 | 65.218 | 65.281 | -0.10 % | 75.750 | 75.454 | +0.39 % | 0.0010 % |
| INVx1_ASAP7_75t_R A->Y | 1 | rise | ramp | 5.0 | 0.180 | 4.401 | 4.386 | +0.33 % | 4.140 | 4.160 | -0.47 % | 0.0010 % |
| INVx1_ASAP7_75t_R A->Y | 1 | rise | ramp | 5.0 | 1.018 | 7.978 | 8.014 | -0.44 % | 11.483 | 11.501 | -0.15 % | 0.0010 % |
| INVx1_ASAP7_75t_R A->Y | 1 | fall | ramp | 113.1 | 4.073 | 47.359 | 47.362 | -0.00 % | 48.837 | 48.679 | +0.32 % | 0.0010 % |
| INVx1_ASAP7_75t_R A->Y | 1 | fall | rc tail | 221.6 | 4.073 | 63.853 | 63.860 | -0.01 % | 69.001 | 68.601 | +0.58 % | 0.0010 % |
| INVx1_ASAP7_75t_R A->Y | 1 | fall | ramp | 5.0 | 0.180 | 4.054 | 4.032 | +0.55 % | 3.279 | 3.296 | -0.50 % | 0.0010 % |
| INVx1_ASAP7_75t_R A->Y | 1 | fall | ramp | 5.0 | 1.018 | 7.037 | 7.082 | -0.64 % | 8.931 | 8.947 | -0.18 % | 0.0010 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | rise | ramp | 113.1 | 8.146 | 54.241 | 54.194 | +0.09 % | 19.518 | 19.446 | +0.37 % | 0.0001 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | rise | rc tail | 221.6 | 8.146 | 70.088 | 70.155 | -0.10 % | 23.697 | 23.440 | +1.10 % | 0.0001 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | rise | ramp | 5.0 | 0.180 | 18.081 | 18.064 | +0.10 % | 7.309 | 7.324 | -0.21 % | 0.0001 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | rise | ramp | 5.0 | 1.440 | 19.736 | 19.711 | +0.12 % | 8.989 | 8.984 | +0.05 % | 0.0001 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | fall | ramp | 113.1 | 8.146 | 58.559 | 58.671 | -0.19 % | 18.674 | 18.491 | +0.99 % | 0.0001 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | fall | rc tail | 182.1 | 8.146 | 70.404 | 70.766 | -0.51 % | 22.228 | 22.057 | +0.77 % | 0.0001 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | fall | ramp | 5.0 | 0.180 | 20.523 | 20.520 | +0.01 % | 8.121 | 8.126 | -0.05 % | 0.0001 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | fall | ramp | 5.0 | 1.440 | 22.137 | 22.108 | +0.13 % | 9.412 | 9.397 | +0.16 % | 0.0001 % |
| NAND2xp5_ASAP7_75t_L A->Y when B | 1 | rise | ramp | 113.1 | 4.073 | 53.305 | 53.332 | -0.05 % | 67.900 | 67.932 | -0.05 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L A->Y when B | 1 | rise | rc tail | 182.1 | 4.073 | 64.867 | 64.829 | +0.06 % | 85.340 | 85.257 | +0.10 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L A->Y when B | 1 | rise | ramp | 5.0 | 0.180 | 5.559 | 5.522 | +0.67 % | 6.708 | 6.728 | -0.30 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L A->Y when B | 1 | rise | ramp | 5.0 | 1.018 | 9.829 | 9.894 | -0.66 % | 16.067 | 16.061 | +0.04 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L A->Y when B | 1 | fall | ramp | 113.1 | 4.073 | 37.889 | 38.005 | -0.30 % | 60.502 | 59.907 | +0.99 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L A->Y when B | 1 | fall | rc tail | 221.6 | 4.073 | 45.422 | 45.525 | -0.23 % | 74.397 | 74.005 | +0.53 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L A->Y when B | 1 | fall | ramp | 5.0 | 0.180 | 4.816 | 4.816 | +0.00 % | 5.395 | 5.395 | +0.01 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L A->Y when B | 1 | fall | ramp | 5.0 | 1.018 | 9.000 | 8.971 | +0.32 % | 13.979 | 14.051 | -0.51 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | rise | ramp | 113.1 | 4.073 | 52.250 | 52.232 | +0.03 % | 66.959 | 66.625 | +0.50 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | rise | rc tail | 182.1 | 4.073 | 63.270 | 63.223 | +0.07 % | 84.182 | 83.663 | +0.62 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | rise | ramp | 5.0 | 0.180 | 4.843 | 4.798 | +0.94 % | 5.210 | 5.233 | -0.43 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | rise | ramp | 5.0 | 1.018 | 9.247 | 9.346 | -1.06 % | 14.559 | 14.607 | -0.33 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | fall | ramp | 113.1 | 4.073 | 45.796 | 45.796 | -0.00 % | 65.388 | 65.134 | +0.39 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | fall | rc tail | 221.6 | 4.073 | 56.753 | 56.755 | -0.00 % | 84.394 | 83.656 | +0.88 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | fall | ramp | 5.0 | 0.180 | 4.602 | 4.613 | -0.25 % | 5.395 | 5.434 | -0.70 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | fall | ramp | 5.0 | 1.018 | 8.847 | 8.858 | -0.12 % | 14.008 | 14.049 | -0.29 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | rise | ramp | 113.1 | 4.073 | 38.902 | 38.802 | +0.26 % | 65.177 | 65.127 | +0.08 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | rise | rc tail | 182.1 | 4.073 | 45.802 | 45.669 | +0.29 % | 77.695 | 77.801 | -0.14 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | rise | ramp | 5.0 | 0.180 | 5.533 | 5.522 | +0.19 % | 8.117 | 8.125 | -0.10 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | rise | ramp | 5.0 | 1.018 | 9.026 | 9.058 | -0.35 % | 15.835 | 15.849 | -0.09 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | fall | ramp | 113.1 | 4.073 | 31.263 | 31.248 | +0.05 % | 62.815 | 62.884 | -0.11 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | fall | rc tail | 221.6 | 4.073 | 36.607 | 36.525 | +0.22 % | 79.281 | 79.367 | -0.11 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | fall | ramp | 5.0 | 0.180 | 5.561 | 5.530 | +0.56 % | 8.276 | 8.269 | +0.09 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | fall | ramp | 5.0 | 1.018 | 9.049 | 9.100 | -0.57 % | 16.005 | 16.000 | +0.03 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | 1 | rise | ramp | 113.1 | 4.073 | 43.092 | 42.983 | +0.25 % | 75.721 | 75.665 | +0.07 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | 1 | rise | rc tail | 182.1 | 4.073 | 50.224 | 50.064 | +0.32 % | 88.192 | 88.180 | +0.01 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | 1 | rise | ramp | 5.0 | 0.180 | 7.306 | 7.293 | +0.17 % | 10.688 | 10.692 | -0.04 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | 1 | rise | ramp | 5.0 | 1.018 | 11.786 | 11.830 | -0.38 % | 21.003 | 21.022 | -0.09 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | 1 | fall | ramp | 113.1 | 4.073 | 30.729 | 30.754 | -0.08 % | 64.362 | 64.515 | -0.24 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | 1 | fall | rc tail | 221.6 | 4.073 | 35.696 | 35.647 | +0.14 % | 81.195 | 81.384 | -0.23 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | 1 | fall | ramp | 5.0 | 0.180 | 5.409 | 5.365 | +0.82 % | 9.225 | 9.224 | +0.01 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | 1 | fall | ramp | 5.0 | 1.018 | 8.893 | 8.953 | -0.68 % | 16.947 | 16.893 | +0.32 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | rise | ramp | 113.1 | 4.073 | 42.041 | 41.917 | +0.30 % | 74.630 | 74.474 | +0.21 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | rise | rc tail | 182.1 | 4.073 | 49.052 | 48.884 | +0.34 % | 87.033 | 86.918 | +0.13 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | rise | ramp | 5.0 | 0.180 | 6.301 | 6.292 | +0.13 % | 9.211 | 9.219 | -0.09 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | rise | ramp | 5.0 | 1.018 | 10.799 | 10.833 | -0.32 % | 19.448 | 19.481 | -0.17 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | fall | ramp | 113.1 | 4.073 | 30.171 | 30.189 | -0.06 % | 62.819 | 62.876 | -0.09 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | fall | rc tail | 221.6 | 4.073 | 35.010 | 34.947 | +0.18 % | 79.502 | 79.580 | -0.10 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | fall | ramp | 5.0 | 0.180 | 4.979 | 4.943 | +0.73 % | 7.602 | 7.601 | +0.02 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | fall | ramp | 5.0 | 1.018 | 8.469 | 8.522 | -0.61 % | 15.305 | 15.293 | +0.08 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | rise | ramp | 113.1 | 4.073 | 37.612 | 37.509 | +0.28 % | 64.068 | 63.675 | +0.62 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | rise | rc tail | 182.1 | 4.073 | 43.657 | 43.523 | +0.31 % | 75.770 | 75.566 | +0.27 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | rise | ramp | 5.0 | 0.180 | 5.120 | 5.075 | +0.90 % | 6.875 | 6.884 | -0.13 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | rise | ramp | 5.0 | 1.018 | 8.664 | 8.772 | -1.23 % | 14.574 | 14.655 | -0.55 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | fall | ramp | 113.1 | 4.073 | 39.877 | 39.911 | -0.08 % | 67.144 | 67.215 | -0.10 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | fall | rc tail | 221.6 | 4.073 | 49.464 | 49.462 | +0.00 % | 87.019 | 86.624 | +0.46 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | fall | ramp | 5.0 | 0.180 | 5.720 | 5.694 | +0.45 % | 8.228 | 8.246 | -0.22 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | fall | ramp | 5.0 | 1.018 | 9.240 | 9.290 | -0.53 % | 15.971 | 15.966 | +0.03 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & B2 | 1 | rise | ramp | 113.1 | 4.073 | 41.724 | 41.587 | +0.33 % | 74.301 | 73.822 | +0.65 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & B2 | 1 | rise | rc tail | 182.1 | 4.073 | 47.962 | 47.786 | +0.37 % | 86.032 | 85.639 | +0.46 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & B2 | 1 | rise | ramp | 5.0 | 0.180 | 6.809 | 6.766 | +0.64 % | 9.097 | 9.130 | -0.36 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & B2 | 1 | rise | ramp | 5.0 | 1.018 | 11.333 | 11.466 | -1.16 % | 19.434 | 19.477 | -0.22 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & B2 | 1 | fall | ramp | 113.1 | 4.073 | 39.338 | 39.426 | -0.22 % | 68.912 | 69.102 | -0.27 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & B2 | 1 | fall | rc tail | 221.6 | 4.073 | 48.515 | 48.581 | -0.14 % | 89.357 | 89.101 | +0.29 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & B2 | 1 | fall | ramp | 5.0 | 0.180 | 5.570 | 5.531 | +0.72 % | 9.201 | 9.225 | -0.26 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & B2 | 1 | fall | ramp | 5.0 | 1.018 | 9.092 | 9.148 | -0.61 % | 16.897 | 16.833 | +0.38 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & B1 & !B2 | 1 | rise | ramp | 113.1 | 4.073 | 40.593 | 40.477 | +0.29 % | 73.205 | 72.629 | +0.79 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & B1 & !B2 | 1 | rise | rc tail | 182.1 | 4.073 | 46.680 | 46.540 | +0.30 % | 84.824 | 84.348 | +0.56 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & B1 & !B2 | 1 | rise | ramp | 5.0 | 0.180 | 5.750 | 5.700 | +0.88 % | 7.605 | 7.611 | -0.08 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & B1 & !B2 | 1 | rise | ramp | 5.0 | 1.018 | 10.314 | 10.443 | -1.23 % | 17.832 | 17.929 | -0.54 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & B1 & !B2 | 1 | fall | ramp | 113.1 | 4.073 | 38.725 | 38.802 | -0.20 % | 67.398 | 67.446 | -0.07 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & B1 & !B2 | 1 | fall | rc tail | 221.6 | 4.073 | 47.728 | 47.771 | -0.09 % | 87.546 | 87.119 | +0.49 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & B1 & !B2 | 1 | fall | ramp | 5.0 | 0.180 | 5.136 | 5.108 | +0.54 % | 7.582 | 7.602 | -0.27 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & B1 & !B2 | 1 | fall | ramp | 5.0 | 1.018 | 8.673 | 8.717 | -0.51 % | 15.256 | 15.232 | +0.15 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & !A2 & B2 | 1 | rise | ramp | 113.1 | 4.073 | 42.166 | 42.168 | -0.01 % | 66.049 | 66.071 | -0.03 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & !A2 & B2 | 1 | rise | rc tail | 182.1 | 4.073 | 50.529 | 50.500 | +0.06 % | 80.358 | 80.061 | +0.37 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & !A2 & B2 | 1 | rise | ramp | 5.0 | 0.180 | 4.854 | 4.838 | +0.33 % | 6.928 | 6.944 | -0.22 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & !A2 & B2 | 1 | rise | ramp | 5.0 | 1.018 | 8.273 | 8.300 | -0.32 % | 14.554 | 14.530 | +0.16 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & !A2 & B2 | 1 | fall | ramp | 113.1 | 4.073 | 29.367 | 29.330 | +0.13 % | 60.669 | 60.528 | +0.23 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & !A2 & B2 | 1 | fall | rc tail | 221.6 | 4.073 | 33.759 | 33.669 | +0.27 % | 76.435 | 76.426 | +0.01 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & !A2 & B2 | 1 | fall | ramp | 5.0 | 0.180 | 4.388 | 4.349 | +0.90 % | 5.815 | 5.827 | -0.20 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & !A2 & B2 | 1 | fall | ramp | 5.0 | 1.018 | 7.922 | 8.000 | -0.97 % | 13.437 | 13.482 | -0.33 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | rise | ramp | 113.1 | 4.073 | 50.471 | 50.410 | +0.12 % | 78.086 | 78.200 | -0.15 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | rise | rc tail | 182.1 | 4.073 | 60.745 | 60.584 | +0.27 % | 93.699 | 93.519 | +0.19 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | rise | ramp | 5.0 | 0.180 | 6.996 | 6.965 | +0.44 % | 10.673 | 10.678 | -0.05 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | rise | ramp | 5.0 | 1.018 | 11.482 | 11.542 | -0.52 % | 21.011 | 21.019 | -0.04 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | fall | ramp | 113.1 | 4.073 | 29.312 | 29.326 | -0.05 % | 62.383 | 62.285 | +0.16 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | fall | rc tail | 221.6 | 4.073 | 33.074 | 33.033 | +0.12 % | 78.047 | 78.086 | -0.05 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | fall | ramp | 5.0 | 0.180 | 4.854 | 4.763 | +1.91 % | 7.398 | 7.416 | -0.23 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | fall | ramp | 5.0 | 1.018 | 8.363 | 8.497 | -1.57 % | 15.066 | 15.073 | -0.05 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when A1 & !A2 & B2 | 1 | rise | ramp | 113.1 | 4.073 | 49.338 | 49.273 | +0.13 % | 77.008 | 77.001 | +0.01 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when A1 & !A2 & B2 | 1 | rise | rc tail | 182.1 | 4.073 | 59.407 | 59.255 | +0.26 % | 92.489 | 92.149 | +0.37 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when A1 & !A2 & B2 | 1 | rise | ramp | 5.0 | 0.180 | 5.973 | 5.948 | +0.42 % | 9.221 | 9.238 | -0.19 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when A1 & !A2 & B2 | 1 | rise | ramp | 5.0 | 1.018 | 10.484 | 10.538 | -0.50 % | 19.472 | 19.474 | -0.01 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when A1 & !A2 & B2 | 1 | fall | ramp | 113.1 | 4.073 | 28.769 | 28.750 | +0.07 % | 60.835 | 60.634 | +0.33 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when A1 & !A2 & B2 | 1 | fall | rc tail | 221.6 | 4.073 | 32.386 | 32.313 | +0.23 % | 76.315 | 76.253 | +0.08 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when A1 & !A2 & B2 | 1 | fall | ramp | 5.0 | 0.180 | 4.468 | 4.423 | +1.02 % | 5.782 | 5.797 | -0.24 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when A1 & !A2 & B2 | 1 | fall | ramp | 5.0 | 1.018 | 7.993 | 8.077 | -1.04 % | 13.418 | 13.477 | -0.44 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | rise | ramp | 113.1 | 4.073 | 40.917 | 40.851 | +0.16 % | 65.026 | 64.676 | +0.54 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | rise | rc tail | 182.1 | 4.073 | 48.390 | 48.297 | +0.19 % | 78.502 | 77.852 | +0.84 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | rise | ramp | 5.0 | 0.180 | 4.412 | 4.390 | +0.50 % | 5.688 | 5.712 | -0.41 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | rise | ramp | 5.0 | 1.018 | 7.887 | 7.958 | -0.89 % | 13.265 | 13.344 | -0.59 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | fall | ramp | 113.1 | 4.073 | 37.866 | 37.835 | +0.08 % | 65.192 | 64.839 | +0.54 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | fall | rc tail | 221.6 | 4.073 | 46.344 | 46.287 | +0.12 % | 84.217 | 83.449 | +0.92 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | fall | ramp | 5.0 | 0.180 | 4.457 | 4.452 | +0.12 % | 5.806 | 5.825 | -0.32 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | fall | ramp | 5.0 | 1.018 | 8.080 | 8.125 | -0.55 % | 13.402 | 13.468 | -0.49 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | rise | ramp | 113.1 | 4.073 | 49.188 | 49.074 | +0.23 % | 76.934 | 76.512 | +0.55 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | rise | rc tail | 182.1 | 4.073 | 58.548 | 58.364 | +0.32 % | 91.966 | 91.190 | +0.85 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | rise | ramp | 5.0 | 0.180 | 6.438 | 6.393 | +0.71 % | 9.058 | 9.089 | -0.33 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | rise | ramp | 5.0 | 1.018 | 11.000 | 11.108 | -0.98 % | 19.436 | 19.474 | -0.20 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | fall | ramp | 113.1 | 4.073 | 37.919 | 37.943 | -0.06 % | 67.153 | 66.923 | +0.34 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | fall | rc tail | 221.6 | 4.073 | 45.748 | 45.744 | +0.01 % | 86.400 | 85.741 | +0.77 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | fall | ramp | 5.0 | 0.180 | 4.941 | 4.873 | +1.41 % | 7.359 | 7.396 | -0.50 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | fall | ramp | 5.0 | 1.018 | 8.513 | 8.628 | -1.33 % | 15.012 | 15.064 | -0.34 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | rise | ramp | 113.1 | 4.073 | 48.014 | 47.892 | +0.26 % | 75.792 | 75.311 | +0.64 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | rise | rc tail | 182.1 | 4.073 | 57.156 | 56.970 | +0.33 % | 90.651 | 89.791 | +0.96 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | rise | ramp | 5.0 | 0.180 | 5.361 | 5.325 | +0.69 % | 7.603 | 7.632 | -0.37 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | rise | ramp | 5.0 | 1.018 | 9.972 | 10.081 | -1.08 % | 17.842 | 17.927 | -0.47 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | fall | ramp | 113.1 | 4.073 | 37.326 | 37.301 | +0.07 % | 65.623 | 65.188 | +0.67 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | fall | rc tail | 221.6 | 4.073 | 44.953 | 44.907 | +0.10 % | 84.574 | 83.736 | +1.00 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | fall | ramp | 5.0 | 0.180 | 4.545 | 4.533 | +0.27 % | 5.754 | 5.777 | -0.38 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | fall | ramp | 5.0 | 1.018 | 8.161 | 8.209 | -0.58 % | 13.394 | 13.467 | -0.54 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | rise | ramp | 113.1 | 4.073 | 42.347 | 42.248 | +0.24 % | 75.640 | 75.320 | +0.43 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | rise | rc tail | 182.1 | 4.073 | 49.395 | 49.235 | +0.32 % | 88.132 | 87.783 | +0.40 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | rise | ramp | 5.0 | 0.180 | 6.585 | 6.543 | +0.64 % | 10.270 | 10.291 | -0.20 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | rise | ramp | 5.0 | 1.018 | 11.081 | 11.187 | -0.94 % | 20.518 | 20.575 | -0.27 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | fall | ramp | 113.1 | 4.073 | 30.334 | 30.378 | -0.14 % | 63.190 | 63.207 | -0.03 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | fall | rc tail | 221.6 | 4.073 | 35.224 | 35.175 | +0.14 % | 79.934 | 79.947 | -0.02 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | fall | ramp | 5.0 | 0.180 | 5.058 | 5.000 | +1.17 % | 8.002 | 8.028 | -0.32 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | fall | ramp | 5.0 | 1.018 | 8.540 | 8.629 | -1.03 % | 15.737 | 15.663 | +0.47 % | 0.0003 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | rise | ramp | 113.1 | 4.073 | 72.134 | 72.141 | -0.01 % | 91.456 | 91.116 | +0.37 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | rise | rc tail | 182.1 | 4.073 | 90.492 | 90.495 | -0.00 % | 113.683 | 112.979 | +0.62 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | rise | ramp | 5.0 | 0.180 | 9.581 | 9.493 | +0.93 % | 11.817 | 11.944 | -1.06 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | rise | ramp | 5.0 | 1.018 | 16.528 | 16.696 | -1.00 % | 26.319 | 26.422 | -0.39 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | fall | ramp | 113.1 | 4.073 | 61.612 | 61.808 | -0.32 % | 73.558 | 72.917 | +0.88 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | fall | rc tail | 221.6 | 4.073 | 83.139 | 83.401 | -0.31 % | 98.837 | 97.716 | +1.15 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | fall | ramp | 5.0 | 0.180 | 6.593 | 6.466 | +1.97 % | 9.564 | 9.715 | -1.56 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | fall | ramp | 5.0 | 1.018 | 11.796 | 12.001 | -1.71 % | 20.193 | 20.264 | -0.35 % | 0.0004 % |

## Groups written without a model

Each keeps its NLDM tables and holding curves, and stands on signoff/pending by its key. The reason is the
characterisation's, from its own proof of the same model.

| group | reason |
| --- | --- |
| XOR2xp5_ASAP7_75t_SL A->Y when !B | worst 1.455 of the 2 % bound |
| XOR2xp5_ASAP7_75t_SL B->Y when !A | worst 2.708 of the 2 % bound |
| XOR2xp5_ASAP7_75t_SL B->Y when A | worst 1.015 of the 2 % bound |
| MAJIxp5_ASAP7_75t_R A->Y when !B & C | worst 1.060 of the 2 % bound |
| MAJIxp5_ASAP7_75t_R B->Y when !A & C | worst 1.323 of the 2 % bound |
| MAJIxp5_ASAP7_75t_R B->Y when A & !C | worst 1.499 of the 2 % bound |
| MAJIxp5_ASAP7_75t_R C->Y when !A & B | worst 1.088 of the 2 % bound |
| MAJIxp5_ASAP7_75t_R C->Y when A & !B | worst 1.100 of the 2 % bound |
