# CCS noise model against the kit cell

Each timing group's model (its stages integrated from their `dc_current`, Miller capacitances and fitted
capacitances) drives a lumped load at the middle of its cell's grid, under a ramp at the grid's middle slew
and under the far end of 100 µm of M2 behind INVx1_ASAP7_75t_R. The kit cell runs in ngspice at the same points. Delay and
slew must lie within 2 % of ngspice's, and the output stage's `dc_current` at its input's final rail
within 2 % of the holding curves at 0.25, 0.5, 0.75 of the supply.

Run: `rumble-couple prove ccsn` at commit 83f9d91 on build/lib/tt/rumble_couple_tt.lib, 54 decks, 0 ngspice runs, 0.0 core-seconds in ngspice on 8 workers (8 cores), 1.1 s in all.

| figure | worst ratio |
| --- | --- |
| ccsn_delay_ratio | 0.529 |
| ccsn_slew_ratio | 0.986 |
| ccsn_holding_ratio | 0.0005 |

## Groups written with their model

| group | stages | edge | input | input slew (ps) | load (fF) | delay model (ps) | delay ngspice (ps) | error | slew model (ps) | slew ngspice (ps) | error | holding worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R A->Y | 1 | rise | ramp | 113.1 | 4.073 | 52.478 | 52.479 | -0.00 % | 57.179 | 57.037 | +0.25 % | 0.0010 % |
| INVx1_ASAP7_75t_R A->Y | 1 | rise | rc tail | 182.1 | 4.073 | 65.233 | 65.281 | -0.07 % | 75.726 | 75.454 | +0.36 % | 0.0010 % |
| INVx1_ASAP7_75t_R A->Y | 1 | fall | ramp | 113.1 | 4.073 | 47.436 | 47.363 | +0.16 % | 48.987 | 48.682 | +0.63 % | 0.0010 % |
| INVx1_ASAP7_75t_R A->Y | 1 | fall | rc tail | 221.6 | 4.073 | 63.895 | 63.860 | +0.05 % | 69.203 | 68.601 | +0.88 % | 0.0010 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | rise | ramp | 113.1 | 8.146 | 54.712 | 54.194 | +0.96 % | 19.473 | 19.445 | +0.14 % | 0.0001 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | rise | rc tail | 221.6 | 8.146 | 70.671 | 70.155 | +0.74 % | 23.555 | 23.440 | +0.49 % | 0.0001 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | fall | ramp | 113.1 | 8.146 | 58.956 | 58.671 | +0.49 % | 18.825 | 18.491 | +1.81 % | 0.0001 % |
| BUFx8_ASAP7_75t_R A->Y | 2 | fall | rc tail | 182.1 | 8.146 | 70.966 | 70.766 | +0.28 % | 22.437 | 22.056 | +1.73 % | 0.0001 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | rise | ramp | 113.1 | 4.073 | 52.178 | 52.232 | -0.10 % | 67.167 | 66.623 | +0.82 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | rise | rc tail | 182.1 | 4.073 | 63.149 | 63.223 | -0.12 % | 84.429 | 83.663 | +0.92 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | fall | ramp | 113.1 | 4.073 | 45.975 | 45.798 | +0.39 % | 64.829 | 65.138 | -0.47 % | 0.0003 % |
| NAND2xp5_ASAP7_75t_L B->Y when A | 1 | fall | rc tail | 221.6 | 4.073 | 56.896 | 56.755 | +0.25 % | 83.682 | 83.655 | +0.03 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | rise | ramp | 113.1 | 4.073 | 38.839 | 38.802 | +0.10 % | 65.812 | 65.127 | +1.05 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | rise | rc tail | 182.1 | 4.073 | 45.700 | 45.669 | +0.07 % | 78.336 | 77.801 | +0.69 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | fall | ramp | 113.1 | 4.073 | 30.938 | 31.248 | -0.99 % | 63.858 | 62.885 | +1.55 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 1 | fall | rc tail | 221.6 | 4.073 | 36.138 | 36.525 | -1.06 % | 80.256 | 79.368 | +1.12 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | rise | ramp | 113.1 | 4.073 | 41.717 | 41.917 | -0.48 % | 75.658 | 74.473 | +1.59 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | rise | rc tail | 182.1 | 4.073 | 48.656 | 48.884 | -0.47 % | 88.119 | 86.919 | +1.38 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | fall | ramp | 113.1 | 4.073 | 30.015 | 30.189 | -0.58 % | 63.422 | 62.876 | +0.87 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 1 | fall | rc tail | 221.6 | 4.073 | 34.738 | 34.947 | -0.60 % | 80.000 | 79.580 | +0.53 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | rise | ramp | 113.1 | 4.073 | 37.612 | 37.509 | +0.28 % | 64.929 | 63.673 | +1.97 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | rise | rc tail | 182.1 | 4.073 | 43.690 | 43.523 | +0.38 % | 76.828 | 75.564 | +1.67 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | fall | ramp | 113.1 | 4.073 | 39.779 | 39.911 | -0.33 % | 66.865 | 67.214 | -0.52 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 1 | fall | rc tail | 221.6 | 4.073 | 49.106 | 49.462 | -0.72 % | 86.326 | 86.624 | -0.34 % | 0.0004 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | rise | ramp | 113.1 | 4.073 | 50.307 | 50.410 | -0.20 % | 77.771 | 78.200 | -0.55 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | rise | rc tail | 182.1 | 4.073 | 60.302 | 60.584 | -0.47 % | 93.283 | 93.520 | -0.25 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | fall | ramp | 113.1 | 4.073 | 29.345 | 29.326 | +0.07 % | 63.302 | 62.286 | +1.63 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 1 | fall | rc tail | 221.6 | 4.073 | 33.126 | 33.033 | +0.28 % | 79.084 | 78.085 | +1.28 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | rise | ramp | 113.1 | 4.073 | 40.900 | 40.851 | +0.12 % | 64.989 | 64.677 | +0.48 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | rise | rc tail | 182.1 | 4.073 | 48.328 | 48.297 | +0.06 % | 78.374 | 77.852 | +0.67 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | fall | ramp | 113.1 | 4.073 | 37.875 | 37.835 | +0.11 % | 64.881 | 64.842 | +0.06 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 1 | fall | rc tail | 221.6 | 4.073 | 46.303 | 46.287 | +0.03 % | 83.777 | 83.448 | +0.39 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | rise | ramp | 113.1 | 4.073 | 49.037 | 49.074 | -0.08 % | 76.921 | 76.511 | +0.53 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | rise | rc tail | 182.1 | 4.073 | 58.270 | 58.364 | -0.16 % | 91.912 | 91.190 | +0.79 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | fall | ramp | 113.1 | 4.073 | 38.167 | 37.943 | +0.59 % | 66.673 | 66.924 | -0.37 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 1 | fall | rc tail | 221.6 | 4.073 | 45.976 | 45.744 | +0.51 % | 85.725 | 85.741 | -0.02 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | rise | ramp | 113.1 | 4.073 | 48.069 | 47.892 | +0.37 % | 75.292 | 75.310 | -0.02 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | rise | rc tail | 182.1 | 4.073 | 57.128 | 56.970 | +0.28 % | 90.046 | 89.791 | +0.28 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | fall | ramp | 113.1 | 4.073 | 37.311 | 37.301 | +0.03 % | 65.432 | 65.187 | +0.38 % | 0.0003 % |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 1 | fall | rc tail | 221.6 | 4.073 | 44.901 | 44.907 | -0.01 % | 84.304 | 83.736 | +0.68 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | rise | ramp | 113.1 | 4.073 | 42.060 | 42.248 | -0.44 % | 76.243 | 75.320 | +1.23 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | rise | rc tail | 182.1 | 4.073 | 49.027 | 49.235 | -0.42 % | 88.743 | 87.784 | +1.09 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | fall | ramp | 113.1 | 4.073 | 30.205 | 30.378 | -0.57 % | 63.863 | 63.207 | +1.04 % | 0.0003 % |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 1 | fall | rc tail | 221.6 | 4.073 | 34.981 | 35.175 | -0.55 % | 80.496 | 79.947 | +0.69 % | 0.0003 % |
| MAJIxp5_ASAP7_75t_R A->Y when !B & C | 1 | rise | ramp | 113.1 | 4.073 | 71.861 | 71.118 | +1.05 % | 91.197 | 92.988 | -1.93 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when !B & C | 1 | rise | rc tail | 182.1 | 4.073 | 89.901 | 89.234 | +0.75 % | 113.434 | 115.030 | -1.39 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when !B & C | 1 | fall | ramp | 113.1 | 4.073 | 62.758 | 62.830 | -0.11 % | 72.336 | 71.698 | +0.89 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when !B & C | 1 | fall | rc tail | 221.6 | 4.073 | 84.406 | 84.700 | -0.35 % | 97.505 | 96.280 | +1.27 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | rise | ramp | 113.1 | 4.073 | 72.033 | 72.141 | -0.15 % | 91.518 | 91.115 | +0.44 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | rise | rc tail | 182.1 | 4.073 | 90.147 | 90.495 | -0.38 % | 113.798 | 112.979 | +0.73 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | fall | ramp | 113.1 | 4.073 | 62.435 | 61.808 | +1.02 % | 71.842 | 72.918 | -1.48 % | 0.0004 % |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 1 | fall | rc tail | 221.6 | 4.073 | 83.928 | 83.400 | +0.63 % | 96.887 | 97.716 | -0.85 % | 0.0004 % |

## Groups written without a model

Each keeps its NLDM tables and holding curves, and stands on signoff/pending by its key. The reason is the
characterisation's, from its own proof of the same model.

| group | reason |
| --- | --- |
| NAND2xp5_ASAP7_75t_L A->Y when B | worst 1.245 of the 2 % bound |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | worst 1.035 of the 2 % bound |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & B2 | worst 1.549 of the 2 % bound |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & B1 & !B2 | worst 1.266 of the 2 % bound |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & !A2 & B2 | worst 1.010 of the 2 % bound |
| AOI22xp5_ASAP7_75t_SL B1->Y when A1 & !A2 & B2 | worst 1.226 of the 2 % bound |
| XOR2xp5_ASAP7_75t_SL A->Y when !B | worst 2.589 of the 2 % bound |
| XOR2xp5_ASAP7_75t_SL B->Y when !A | worst 3.617 of the 2 % bound |
| XOR2xp5_ASAP7_75t_SL B->Y when A | worst 1.164 of the 2 % bound |
| MAJIxp5_ASAP7_75t_R B->Y when !A & C | worst 1.216 of the 2 % bound |
| MAJIxp5_ASAP7_75t_R B->Y when A & !C | worst 1.793 of the 2 % bound |
| MAJIxp5_ASAP7_75t_R C->Y when !A & B | worst 2.684 of the 2 % bound |
| MAJIxp5_ASAP7_75t_R C->Y when A & !B | worst 3.066 of the 2 % bound |
