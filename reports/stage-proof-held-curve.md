# Stage proof, couplings grounded, before the CCS noise driver

This is the stage proof as it stood before the calculator drove nets with the CCS noise model: every arc of the own
Liberty was driven by the held output's current source of its holding curves. It is kept beside stage-proof.md, which
is the proof of the calculator as it is now. Its histograms are stage-delay-errors-held-curve.txt and
stage-slew-errors-held-curve.txt (and .svg).

Written by `rumble-couple prove stage` (src/prove/stage.rs): commit 13de3a3, 312 decks, 312 ngspice runs, 179.1 core-seconds in ngspice on 8 workers (8 cores), 25.6 s in all.

Each of the 312 points of tests/cases/stage/points.toml times one arc of the library at one output edge, an input slew off the
own library's index points, and a line of M2 or M3 from 5 to 200 µm (lumped C, lumped RC, distributed, or distributed with a
second receiver half way) into INVx1 receivers. ngspice runs the kit cell into the line's ladder, built from the bus
description with couplings grounded. The bound at each receiver pin is max(5 % of ngspice, 2 ps).

| figure | value | where |
| --- | --- | --- |
| stage_delay_ratio | 0.9889 | p022 rcv0_0:A |
| stage_slew_ratio | 1.9212 | p016 rcv0_1:A |
| receiver pins over the bound in delay | 0 of 390 | |
| receiver pins over the bound in slew | 6 of 390 | |

| load | edge | pins | worst delay ratio | over | worst slew ratio | over |
| --- | --- | --- | --- | --- | --- | --- |
| LumpedC | rise | 52 | 0.12 | 0 | 0.80 | 0 |
| LumpedC | fall | 26 | 0.14 | 0 | 0.63 | 0 |
| LumpedRc | rise | 52 | 0.60 | 0 | 1.51 | 1 |
| LumpedRc | fall | 26 | 0.99 | 0 | 1.20 | 1 |
| Distributed | rise | 26 | 0.26 | 0 | 0.46 | 0 |
| Distributed | fall | 52 | 0.41 | 0 | 1.13 | 2 |
| Tapped | rise | 52 | 0.31 | 0 | 1.92 | 2 |
| Tapped | fall | 104 | 0.38 | 0 | 1.00 | 0 |

The worst receiver pins, with the driver pin's error beside them (the Thevenin driver's share):

| point | arc | load | receiver | delay error | slew error | driver-pin delay error | driver-pin slew error |
| --- | --- | --- | --- | --- | --- | --- | --- |
| p016 | BUFx8_ASAP7_75t_R A rise, 604.72 ps | Tapped 68.6 µm M2 | rcv0_1:A | +0.32 % | +9.61 % | -0.60 % | +18.04 % |
| p016 | BUFx8_ASAP7_75t_R A rise, 604.72 ps | Tapped 68.6 µm M2 | rcv0_0:A | +0.33 % | +9.15 % | -0.60 % | +18.04 % |
| p014 | BUFx8_ASAP7_75t_R A rise, 99.25 ps | LumpedRc 47.8 µm M2 | rcv0_0:A | +2.38 % | +7.54 % | +0.06 % | +38.66 % |
| p166 | AOI22xp5_ASAP7_75t_SL B2 when !A1 & !A2 & B1 fall, 602.06 ps | LumpedRc 5.1 µm M2 | rcv0_0:A | -0.72 % | +6.00 % | -0.60 % | +5.96 % |
| p023 | BUFx8_ASAP7_75t_R A fall, 148.75 ps | Distributed 59.7 µm M2 | rcv0_0:A | +0.25 % | +5.65 % | -0.73 % | +17.44 % |
| p019 | BUFx8_ASAP7_75t_R A fall, 275.82 ps | Distributed 35.5 µm M3 | rcv0_0:A | -0.62 % | +7.75 % | -0.72 % | +10.55 % |
| p104 | AOI22xp5_ASAP7_75t_SL A2 when A1 & !B1 & B2 fall, 190.06 ps | Tapped 6.3 µm M3 | rcv0_1:A | -0.43 % | +4.99 % | -0.32 % | +4.87 % |
| p018 | BUFx8_ASAP7_75t_R A rise, 519.82 ps | LumpedRc 10.9 µm M3 | rcv0_0:A | -0.47 % | +7.31 % | -0.46 % | +7.07 % |
| p104 | AOI22xp5_ASAP7_75t_SL A2 when A1 & !B1 & B2 fall, 190.06 ps | Tapped 6.3 µm M3 | rcv0_0:A | -0.39 % | +4.95 % | -0.32 % | +4.87 % |
| p022 | BUFx8_ASAP7_75t_R A fall, 105.21 ps | LumpedRc 128.5 µm M2 | rcv0_0:A | +4.94 % | +2.16 % | +0.08 % | +224.27 % |

Histograms of the signed errors: stage-delay-errors-held-curve.txt and stage-slew-errors-held-curve.txt (and .svg).

## OpenSTA's calculators on the same points

The same Liberty and SPEF, couplings grounded with factor 1 (sta/stage_points.tcl).

Each error is divided by the larger of 5 % of ngspice's figure and 2 ps, so a worst ratio of 1 or less is within the bound.

| calculator | pins | worst delay ratio | at | median delay error | worst slew ratio | at | median slew error |
| --- | ---: | ---: | --- | ---: | ---: | --- | ---: |
| rumble-couple | 390 | 0.989 | p022 rcv0_0/A | 0.39 % | 1.921 | p016 rcv0_1/A | 0.50 % |
| dmp_ceff_elmore | 390 | 5.347 | p262 rcv0_0/A | 3.76 % | 12.881 | p200 rcv0_1/A | 2.06 % |
| dmp_ceff_two_pole | 312 | 7.333 | p010 rcv0_0/A | 4.72 % | 18.241 | p022 rcv0_0/A | 3.43 % |
| arnoldi | 390 | 9.401 | p002 rcv0_0/A | 3.46 % | 13.512 | p226 rcv0_0/A | 2.83 % |
| prima | 390 | 5.347 | p262 rcv0_0/A | 3.76 % | 12.881 | p200 rcv0_1/A | 2.06 % |

dmp_ceff_two_pole is left out on the lumped-C points: it builds its second pole from the Elmore delay, which is 0 there, and
OpenSTA 3.1 gives no arrival.

## The shipped Liberty as the calculator's input

The same points and ngspice figures, with the kit's shipped TT tables (INVBUF_RVT, SIMPLE_LVT, AO_SLVT, SIMPLE_SLVT and
SIMPLE_RVT) in place of the own. This is reported beside the proof and gates nothing.

| figure | value |
| --- | --- |
| points timed | 268 of 312 |
| points outside a shipped table | 44 |
| worst stage delay ratio | 2.120 |
| median stage delay error | 2.15 % |
| worst receiver slew ratio | 3.398 |
| median receiver slew error | 2.31 % |

The first point outside, p014: point p014: net line0, Ceff iteration 2: /opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz:2200: BUFx8_ASAP7_75t_R A->Y (no when) cell_rise: the point (slew 99.2500 ps, load 2.3561 fF) lies outside index_2, 5.7600 to 368.6400 fF
