# Stage proof, couplings grounded

Written by `rumble-couple prove stage` (src/prove/stage.rs): commit 457d3b8, 364 decks, 364 ngspice runs, 534.2 core-seconds in ngspice on 8 workers (8 cores), 81.2 s in all.

Each of the 364 points of tests/cases/stage/points.toml times one arc of the library at one output edge, an input slew off the
own library's index points, and a line of M2 or M3 from 5 to 200 µm (lumped C, lumped RC, distributed, or distributed with a
second receiver half way) into INVx1 receivers; the last points are a class of short lines, 2 to 8 µm of M2 behind inputs
of 5 to 20 ps. ngspice runs the kit cell into the line's ladder, built from the bus description with couplings grounded.
The bound at each receiver pin is max(5 % of ngspice, 2 ps).

| figure | value | where |
| --- | --- | --- |
| stage_delay_ratio | 0.4333 | p218 rcv0_0:A |
| stage_slew_ratio | 0.7341 | p229 rcv0_0:A |
| receiver pins over the bound in delay | 0 of 455 | |
| receiver pins over the bound in slew | 0 of 455 | |

| load | edge | pins | worst delay ratio | over | worst slew ratio | over |
| --- | --- | --- | --- | --- | --- | --- |
| LumpedC | rise | 65 | 0.18 | 0 | 0.73 | 0 |
| LumpedC | fall | 26 | 0.24 | 0 | 0.16 | 0 |
| LumpedRc | rise | 52 | 0.43 | 0 | 0.35 | 0 |
| LumpedRc | fall | 39 | 0.35 | 0 | 0.40 | 0 |
| Distributed | rise | 39 | 0.26 | 0 | 0.46 | 0 |
| Distributed | fall | 52 | 0.35 | 0 | 0.27 | 0 |
| Tapped | rise | 52 | 0.29 | 0 | 0.31 | 0 |
| Tapped | fall | 130 | 0.23 | 0 | 0.43 | 0 |

| driver | pins | worst delay ratio | at | worst slew ratio | at |
| --- | ---: | ---: | --- | ---: | --- |
| CCSN | 316 | 0.31 | p259 rcv0_0:A | 0.40 | p166 rcv0_0:A |
| current source | 139 | 0.43 | p218 rcv0_0:A | 0.73 | p229 rcv0_0:A |

| class | points | pins | worst delay ratio | at | worst slew ratio | at | driver-pin slew error, least to greatest |
| --- | ---: | ---: | ---: | --- | ---: | --- | --- |
| 5 to 200 µm | 312 | 390 | 0.43 | p218 rcv0_0:A | 0.73 | p229 rcv0_0:A | -3.49 % to +3.67 % |
| short, 2 to 8 µm behind 5 to 20 ps | 52 | 65 | 0.14 | p356 rcv0_1:A | 0.30 | p334 rcv0_0:A | -4.30 % to +0.22 % |

The worst receiver pins, with the driver pin's error beside them (the driver model's share):

| point | arc | load | driver | receiver | delay error | slew error | driver-pin delay error | driver-pin slew error |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| p229 | XOR2xp5_ASAP7_75t_SL B when A rise, 581.37 ps | LumpedC 9.4 µm M3 | current source | rcv0_0:A | -0.59 % | +3.67 % | -0.59 % | +3.67 % |
| p231 | XOR2xp5_ASAP7_75t_SL B when A rise, 166.07 ps | Distributed 10.9 µm M2 | current source | rcv0_0:A | -0.26 % | +2.32 % | -0.07 % | +2.13 % |
| p218 | XOR2xp5_ASAP7_75t_SL B when !A rise, 153.66 ps | LumpedRc 50.3 µm M3 | current source | rcv0_0:A | -2.17 % | -0.28 % | -2.88 % | +1.01 % |
| p240 | XOR2xp5_ASAP7_75t_SL B when A fall, 250.03 ps | Tapped 28.5 µm M3 | current source | rcv0_1:A | -0.22 % | +2.14 % | -0.01 % | +1.82 % |
| p240 | XOR2xp5_ASAP7_75t_SL B when A fall, 250.03 ps | Tapped 28.5 µm M3 | current source | rcv0_0:A | -0.14 % | +2.03 % | -0.01 % | +1.82 % |
| p166 | AOI22xp5_ASAP7_75t_SL B2 when !A1 & !A2 & B1 fall, 602.06 ps | LumpedRc 5.1 µm M2 | CCSN | rcv0_0:A | +0.69 % | +1.99 % | +0.83 % | +1.95 % |
| p194 | XOR2xp5_ASAP7_75t_SL A when !B rise, 185.18 ps | LumpedRc 116.6 µm M3 | current source | rcv0_0:A | -1.98 % | -0.54 % | -5.92 % | +1.55 % |
| p286 | MAJIxp5_ASAP7_75t_R B when A & !C fall, 524.69 ps | LumpedRc 10.3 µm M2 | current source | rcv0_0:A | -0.58 % | +1.94 % | -0.51 % | +1.82 % |
| p250 | MAJIxp5_ASAP7_75t_R A when !B & C fall, 175.37 ps | LumpedRc 6.4 µm M2 | current source | rcv0_0:A | -0.43 % | +1.93 % | -0.39 % | +1.83 % |
| p173 | AOI22xp5_ASAP7_75t_SL B2 when !A1 & A2 & B1 rise, 217.88 ps | LumpedC 5 µm M3 | CCSN | rcv0_0:A | +0.89 % | +1.87 % | +0.89 % | +1.87 % |

Histograms of the signed errors: stage-delay-errors.txt and stage-slew-errors.txt (and .svg).

## The reduced network against --exact

Every point is timed twice: by the default, on the PRIMA-reduced network with the controlled step, and by `--exact`, on the
whole network at the fixed step. The default must lie within max(0.2 % of `--exact`, 0.04 ps) in delay and slew at every
receiver pin: stage_reduced_ratio = 0.3822, worst at p361 rcv0_0:A. Every driver model drives the reduced network by default.

| solved as | receiver pins |
| --- | ---: |
| ports only, no interior | 182 |
| whole network, interior within the second order | 272 |
| reduced, two orders agreeing | 1 |

| point | receiver | solved | delay, default | delay, --exact | difference | slew, default | slew, --exact | difference | ratio |
| --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| p361 | rcv0_0:A | no interior | 20.7934 ps | 20.7937 ps | -0.0003 ps | 29.4595 ps | 29.4370 ps | +0.0225 ps | 0.3822 |
| p362 | rcv0_0:A | no interior | 16.0764 ps | 16.0765 ps | -0.0001 ps | 21.9642 ps | 21.9489 ps | +0.0152 ps | 0.3472 |
| p359 | rcv0_0:A | whole, 2 interior nodes | 21.8899 ps | 21.8900 ps | -0.0001 ps | 31.1072 ps | 31.0866 ps | +0.0206 ps | 0.3310 |
| p363 | rcv0_0:A | whole, 2 interior nodes | 20.6364 ps | 20.6365 ps | -0.0002 ps | 30.2938 ps | 30.2760 ps | +0.0178 ps | 0.2943 |
| p358 | rcv0_0:A | no interior | 18.4846 ps | 18.4846 ps | +0.0000 ps | 22.8422 ps | 22.8289 ps | +0.0133 ps | 0.2915 |
| p197 | rcv0_0:A | no interior | 43.2051 ps | 43.2057 ps | -0.0006 ps | 34.7599 ps | 34.7419 ps | +0.0180 ps | 0.2585 |
| p345 | rcv0_0:A | no interior | 19.7184 ps | 19.7182 ps | +0.0002 ps | 24.3459 ps | 24.3342 ps | +0.0117 ps | 0.2399 |
| p357 | rcv0_0:A | no interior | 24.3322 ps | 24.3315 ps | +0.0007 ps | 41.3766 ps | 41.3572 ps | +0.0193 ps | 0.2337 |

## OpenSTA's calculators on the same points

The same Liberty and SPEF, couplings grounded with factor 1 (sta/stage_points.tcl).

Each error is divided by the larger of 5 % of ngspice's figure and 2 ps, so a worst ratio of 1 or less is within the bound.

| calculator | pins | worst delay ratio | at | median delay error | worst slew ratio | at | median slew error |
| --- | ---: | ---: | --- | ---: | ---: | --- | ---: |
| rumble-couple | 455 | 0.433 | p218 rcv0_0/A | 0.25 % | 0.734 | p229 rcv0_0/A | 0.49 % |
| dmp_ceff_elmore | 455 | 5.347 | p262 rcv0_0/A | 4.41 % | 12.881 | p200 rcv0_1/A | 2.19 % |
| dmp_ceff_two_pole | 364 | 7.333 | p010 rcv0_0/A | 5.06 % | 18.241 | p022 rcv0_0/A | 3.43 % |
| arnoldi | 455 | 9.401 | p002 rcv0_0/A | 4.14 % | 13.512 | p226 rcv0_0/A | 2.88 % |
| prima | 455 | 5.347 | p262 rcv0_0/A | 4.41 % | 12.881 | p200 rcv0_1/A | 2.19 % |

dmp_ceff_two_pole is left out on the lumped-C points: it builds its second pole from the Elmore delay, which is 0 there, and
OpenSTA 3.1 gives no arrival.

## Steps

The CCS noise driver's transient takes 8000 steps over a transition's first window, the input's edge and the tail after it
sharing them by length with at least 1000 each, and runs longer tails where a net has not settled. Over the proof's
receiver pins that it drives it took 386 steps at the median and 696 at most. One point a cell, the first on a resistive
line that its CCS noise model drives, is timed again at four times the steps; no figure may move by more than 0.1 % (stage_step_ratio = 0.0467).

| cell | point | steps | steps at 4× | largest change | on |
| --- | --- | ---: | ---: | ---: | --- |
| INVx1_ASAP7_75t_R | p002 | 8000 | 32000 | 0.0002 % | rcv0_0:A slew |
| BUFx8_ASAP7_75t_R | p014 | 8000 | 32000 | 0.0047 % | rcv0_0:A slew |
| NAND2xp5_ASAP7_75t_L | p026 | 8000 | 32000 | 0.0002 % | rcv0_0:A slew |
| AOI22xp5_ASAP7_75t_SL | p050 | 8000 | 32000 | 0.0002 % | rcv0_0:A slew |
| XOR2xp5_ASAP7_75t_SL | p206 | 8000 | 32000 | 0.0005 % | driver slew |
| MAJIxp5_ASAP7_75t_R | p254 | 8000 | 32000 | 0.0013 % | driver slew |

## The shipped Liberty as the calculator's input

The same points and ngspice figures, with the kit's shipped TT tables (INVBUF_RVT, SIMPLE_LVT, AO_SLVT, SIMPLE_SLVT and
SIMPLE_RVT) in place of the own. This is reported beside the proof and gates nothing.

| figure | value |
| --- | --- |
| points timed | 318 of 364 |
| points outside a shipped table | 46 |
| worst stage delay ratio | 2.119 |
| median stage delay error | 2.61 % |
| worst receiver slew ratio | 3.397 |
| median receiver slew error | 2.56 % |

The first point outside, p014: point p014: net line0, Ceff iteration 2: /opt/orfs/flow/platforms/asap7/lib/NLDM/asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz:2200: BUFx8_ASAP7_75t_R A->Y (no when) cell_rise: the point (slew 99.2500 ps, load 2.3561 fF) lies outside index_2, 5.7600 to 368.6400 fF
