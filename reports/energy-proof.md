# Internal energy against ngspice

Each timing group's `rise_power` plus `fall_power` is held at every point of its tables against one ngspice
run of the kit cell, whose output rises and then falls behind straight input ramps of the point's slew into
a lumped load. Each edge is followed by at least 0.5 ns of quiet, and by 10 of its slower output
transitions past its delay where that is longer. An edge's energy is the supply's charge over its span,
less the current that stood before its ramp over the same span, times the supply, and the load's C V²
comes off the rise. The second half of the quiet time after each ramp must hold under 1.0 % of the pair's
energy beyond its closing current, or the run is an error. Signoff's `energy_factor` row holds the worst
factor of the sums, either way.

Run: `rumble-couple prove energy` at commit 62589b1 on build/lib/tt/rumble_couple_tt.lib, 2620 decks, 2620 ngspice runs, 2909.3 core-seconds in ngspice on 8 workers (8 cores), 366.4 s in all.

Worst: a factor of 1.072, MAJIxp5_ASAP7_75t_R B->Y when A & !C at 20 ps and 0.18 fF.

| group | points | worst factor | slew (ps) | load (fF) | tables rise + fall (fJ) | ngspice rise + fall (fJ) |
| --- | --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R A->Y | 100 | 1.030 | 640 | 92.16 | 0.274 + -0.016 | 0.266 + -0.015 |
| BUFx8_ASAP7_75t_R A->Y | 120 | 1.032 | 640 | 368.60 | 1.907 + 2.473 | 2.046 + 2.476 |
| NAND2xp5_ASAP7_75t_L A->Y when B | 100 | 1.038 | 10 | 0.18 | 0.273 + -0.039 | 0.283 + -0.041 |
| NAND2xp5_ASAP7_75t_L B->Y when A | 100 | 1.013 | 40 | 92.16 | 0.256 + -0.024 | 0.250 + -0.021 |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & !B2 | 100 | 1.028 | 160 | 92.16 | 0.565 + 0.027 | 0.533 + 0.075 |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | 100 | 1.040 | 160 | 92.16 | 0.600 + 0.016 | 0.591 + 0.049 |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & B1 & !B2 | 100 | 1.046 | 160 | 92.16 | 0.528 + 0.016 | 0.520 + 0.048 |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & !B2 | 100 | 1.032 | 80 | 46.08 | 0.489 + -0.021 | 0.479 + 0.004 |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & !B1 & B2 | 100 | 1.043 | 160 | 92.16 | 0.564 + 0.001 | 0.553 + 0.036 |
| AOI22xp5_ASAP7_75t_SL A2->Y when A1 & B1 & !B2 | 100 | 1.051 | 160 | 92.16 | 0.492 + 0.001 | 0.483 + 0.035 |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & !A2 & B2 | 100 | 1.020 | 5 | 0.18 | 0.346 + -0.055 | 0.351 + -0.054 |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | 100 | 1.026 | 10 | 0.18 | 0.419 + -0.048 | 0.428 + -0.047 |
| AOI22xp5_ASAP7_75t_SL B1->Y when A1 & !A2 & B2 | 100 | 1.017 | 10 | 0.18 | 0.351 + -0.048 | 0.356 + -0.047 |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & !A2 & B1 | 100 | 1.014 | 160 | 92.16 | 0.386 + 0.022 | 0.339 + 0.075 |
| AOI22xp5_ASAP7_75t_SL B2->Y when !A1 & A2 & B1 | 100 | 1.017 | 10 | 0.18 | 0.370 + -0.051 | 0.374 + -0.050 |
| AOI22xp5_ASAP7_75t_SL B2->Y when A1 & !A2 & B1 | 100 | 1.014 | 160 | 92.16 | 0.376 + 0.021 | 0.342 + 0.061 |
| XOR2xp5_ASAP7_75t_SL A->Y when !B | 100 | 1.005 | 20 | 23.04 | 0.241 + 0.718 | 0.247 + 0.707 |
| XOR2xp5_ASAP7_75t_SL A->Y when B | 100 | 1.033 | 160 | 92.16 | 0.626 + -0.065 | 0.655 + -0.076 |
| XOR2xp5_ASAP7_75t_SL B->Y when !A | 100 | 1.009 | 40 | 0.18 | 0.305 + 0.752 | 0.312 + 0.755 |
| XOR2xp5_ASAP7_75t_SL B->Y when A | 100 | 1.039 | 160 | 92.16 | 0.506 + 0.002 | 0.524 + 0.004 |
| MAJIxp5_ASAP7_75t_R A->Y when !B & C | 100 | 1.009 | 1280 | 92.16 | 0.465 + 0.031 | 0.460 + 0.032 |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | 100 | 1.028 | 20 | 0.18 | 0.335 + -0.073 | 0.345 + -0.075 |
| MAJIxp5_ASAP7_75t_R B->Y when !A & C | 100 | 1.026 | 320 | 92.16 | 0.563 + -0.054 | 0.576 + -0.054 |
| MAJIxp5_ASAP7_75t_R B->Y when A & !C | 100 | 1.072 | 20 | 0.18 | 0.491 + -0.159 | 0.520 + -0.164 |
| MAJIxp5_ASAP7_75t_R C->Y when !A & B | 100 | 1.026 | 320 | 92.16 | 0.589 + -0.109 | 0.604 + -0.110 |
| MAJIxp5_ASAP7_75t_R C->Y when A & !B | 100 | 1.053 | 20 | 0.18 | 0.519 + -0.128 | 0.546 + -0.135 |
