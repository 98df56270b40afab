# Stage proof, couplings grounded

Written by `rumble-couple prove stage` (src/prove/stage.rs): commit 83f9d91, 312 decks, 312 ngspice runs, 478.6 core-seconds in ngspice on 8 workers (8 cores), 68.9 s in all.

Each of the 312 points of tests/cases/stage/points.toml times one arc of the library at one output edge, an input slew off the
own library's index points, and a line of M2 or M3 from 5 to 200 µm (lumped C, lumped RC, distributed, or distributed with a
second receiver half way) into INVx1 receivers. ngspice runs the kit cell into the line's ladder, built from the bus
description with couplings grounded. The bound at each receiver pin is max(5 % of ngspice, 2 ps).

| figure | value | where |
| --- | --- | --- |
| stage_delay_ratio | 0.6118 | p118 rcv0_0:A |
| stage_slew_ratio | 0.9983 | p104 rcv0_1:A |
| receiver pins over the bound in delay | 0 of 390 | |
| receiver pins over the bound in slew | 0 of 390 | |

| load | edge | pins | worst delay ratio | over | worst slew ratio | over |
| --- | --- | --- | --- | --- | --- | --- |
| LumpedC | rise | 52 | 0.46 | 0 | 0.73 | 0 |
| LumpedC | fall | 26 | 0.29 | 0 | 0.41 | 0 |
| LumpedRc | rise | 52 | 0.60 | 0 | 0.98 | 0 |
| LumpedRc | fall | 26 | 0.61 | 0 | 0.71 | 0 |
| Distributed | rise | 26 | 0.26 | 0 | 0.52 | 0 |
| Distributed | fall | 52 | 0.39 | 0 | 0.65 | 0 |
| Tapped | rise | 52 | 0.31 | 0 | 0.51 | 0 |
| Tapped | fall | 104 | 0.36 | 0 | 1.00 | 0 |

| driver | pins | worst delay ratio | at | worst slew ratio | at |
| --- | ---: | ---: | --- | ---: | --- |
| CCSN | 195 | 0.46 | p245 rcv0_0:A | 0.59 | p245 rcv0_0:A |
| current source | 195 | 0.61 | p118 rcv0_0:A | 1.00 | p104 rcv0_1:A |

The worst receiver pins, with the driver pin's error beside them (the driver model's share):

| point | arc | load | driver | receiver | delay error | slew error | driver-pin delay error | driver-pin slew error |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| p104 | AOI22xp5_ASAP7_75t_SL A2 when A1 & !B1 & B2 fall, 190.06 ps | Tapped 6.3 µm M3 | current source | rcv0_1:A | -0.43 % | +4.99 % | -0.32 % | +4.87 % |
| p104 | AOI22xp5_ASAP7_75t_SL A2 when A1 & !B1 & B2 fall, 190.06 ps | Tapped 6.3 µm M3 | current source | rcv0_0:A | -0.39 % | +4.95 % | -0.32 % | +4.87 % |
| p150 | AOI22xp5_ASAP7_75t_SL B1 when A1 & !A2 & B2 rise, 525.52 ps | LumpedRc 33.2 µm M2 | current source | rcv0_0:A | +0.87 % | +4.89 % | +0.96 % | +4.82 % |
| p229 | XOR2xp5_ASAP7_75t_SL B when A rise, 581.37 ps | LumpedC 9.4 µm M3 | current source | rcv0_0:A | -0.60 % | +3.64 % | -0.60 % | +3.64 % |
| p070 | AOI22xp5_ASAP7_75t_SL A1 when A2 & !B1 & B2 fall, 197.12 ps | LumpedRc 9.8 µm M3 | current source | rcv0_0:A | -0.42 % | +3.54 % | -0.31 % | +3.42 % |
| p116 | AOI22xp5_ASAP7_75t_SL A2 when A1 & B1 & !B2 fall, 526.07 ps | Tapped 42.4 µm M2 | current source | rcv0_1:A | -0.23 % | +3.41 % | +0.03 % | +3.11 % |
| p116 | AOI22xp5_ASAP7_75t_SL A2 when A1 & B1 & !B2 fall, 526.07 ps | Tapped 42.4 µm M2 | current source | rcv0_0:A | -0.07 % | +3.30 % | +0.03 % | +3.11 % |
| p119 | AOI22xp5_ASAP7_75t_SL A2 when A1 & B1 & !B2 fall, 133.33 ps | Distributed 6.8 µm M2 | current source | rcv0_0:A | -0.39 % | +3.24 % | -0.31 % | +3.10 % |
| p128 | AOI22xp5_ASAP7_75t_SL B1 when !A1 & !A2 & B2 fall, 137.75 ps | Tapped 7.2 µm M3 | current source | rcv0_1:A | -0.55 % | +3.16 % | -0.42 % | +2.97 % |
| p122 | AOI22xp5_ASAP7_75t_SL B1 when !A1 & !A2 & B2 rise, 192.19 ps | LumpedRc 33.4 µm M3 | current source | rcv0_0:A | +0.52 % | +3.11 % | +0.64 % | +2.87 % |

Histograms of the signed errors: stage-delay-errors.txt and stage-slew-errors.txt (and .svg).

## OpenSTA's calculators on the same points

The same Liberty and SPEF, couplings grounded with factor 1 (sta/stage_points.tcl).

Each error is divided by the larger of 5 % of ngspice's figure and 2 ps, so a worst ratio of 1 or less is within the bound.

| calculator | pins | worst delay ratio | at | median delay error | worst slew ratio | at | median slew error |
| --- | ---: | ---: | --- | ---: | ---: | --- | ---: |
| rumble-couple | 390 | 0.612 | p118 rcv0_0/A | 0.28 % | 0.998 | p104 rcv0_1/A | 0.60 % |
| dmp_ceff_elmore | 390 | 5.347 | p262 rcv0_0/A | 3.76 % | 12.881 | p200 rcv0_1/A | 2.06 % |
| dmp_ceff_two_pole | 312 | 7.333 | p010 rcv0_0/A | 4.72 % | 18.241 | p022 rcv0_0/A | 3.43 % |
| arnoldi | 390 | 9.401 | p002 rcv0_0/A | 3.46 % | 13.512 | p226 rcv0_0/A | 2.83 % |
| prima | 390 | 5.347 | p262 rcv0_0/A | 3.76 % | 12.881 | p200 rcv0_1/A | 2.06 % |

dmp_ceff_two_pole is left out on the lumped-C points: it builds its second pole from the Elmore delay, which is 0 there, and
OpenSTA 3.1 gives no arrival.

## Steps

The CCS noise driver's transient takes 8000 steps over a transition's first window, the input's edge and the tail after it
sharing them by length with at least 1000 each, and runs longer tails where a net has not settled. Over the proof's
receiver pins that it drives it took 8000 steps at the median and 8091 at most. One point a cell, the first on a resistive
line that its CCS noise model drives, is timed again at four times the steps; no figure may move by more than 0.1 % (stage_step_ratio = 0.0256).

| cell | point | steps | steps at 4× | largest change | on |
| --- | --- | ---: | ---: | ---: | --- |
| INVx1_ASAP7_75t_R | p002 | 8000 | 32000 | 0.0002 % | driver slew |
| BUFx8_ASAP7_75t_R | p014 | 8000 | 32000 | 0.0026 % | rcv0_0:A slew |
| NAND2xp5_ASAP7_75t_L | p038 | 8000 | 32000 | 0.0026 % | rcv0_0:A slew |
| AOI22xp5_ASAP7_75t_SL | p050 | 8000 | 32000 | 0.0002 % | driver slew |
| XOR2xp5_ASAP7_75t_SL | p206 | 8000 | 32000 | 0.0019 % | rcv0_0:A slew |
| MAJIxp5_ASAP7_75t_R | p242 | 8000 | 32000 | 0.0003 % | rcv0_0:A slew |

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
