# Path proof, couplings grounded

Written by `rumble-couple prove paths` (src/prove/paths.rs): commit 83f9d91, 40 decks, 40 ngspice runs, 1817.6 core-seconds in ngspice on 8 workers (8 cores), 321.0 s in all.

Each of the 40 paths of tests/cases/path/ chains 3 to 5 arcs of the library, each driving a line of M2 or M3 (5 to 200 µm,
lumped C, lumped RC, distributed, or distributed with an INVx1 tap half way) into the next stage's pin, the last into an
INVx1. ngspice runs one deck a path with the kit cells and every line's ladder, built from the case, the input rising and
then falling. The arrival at the end pin is held to max(5 % of ngspice's, 2 ps × stages).

The calculator runs each path twice: each fed net taking the receiver pin's waveform into its CCS noise driver (the
calculator's figure, and the SDF), and each taking that pin's equivalent ramp, the least-squares ramp through its threshold
crossing. OpenSTA reads our SDF, and times the same SPEF with its own calculators.

| figure | value | where |
| --- | ---: | --- |
| path_delay_ratio (calculator, waveform hand-off) | 0.7202 | path18 fall |
| path_sdf_ratio (OpenSTA with our SDF) | 0.7202 | path18 fall |
| path_ramp_ratio (calculator, equivalent-ramp hand-off) | 0.7705 | path10 fall |

| arrival from | paths timed | worst ratio | at | median error | over the bound |
| --- | ---: | ---: | --- | ---: | ---: |
| rumble-couple, waveform hand-off | 80 | 1.512 | path15 rise | 0.78 % | 1 |
| rumble-couple, equivalent-ramp hand-off | 80 | 1.586 | path15 rise | 1.15 % | 1 |
| OpenSTA with our SDF | 80 | 1.512 | path15 rise | 0.78 % | 1 |
| OpenSTA dmp_ceff_elmore | 80 | 4.419 | path17 rise | 4.59 % | 32 |
| OpenSTA dmp_ceff_two_pole | 10 | 4.501 | path17 rise | 4.70 % | 5 |
| OpenSTA arnoldi | 80 | 7.427 | path15 rise | 5.50 % | 44 |
| OpenSTA prima | 80 | 4.419 | path17 rise | 4.59 % | 32 |

The rows above are over all 80 edges. The gated figures leave out 10 edges that a `path:` row of signoff/pending holds: a stage after
the first whose arc has no CCS noise model in the library, so that it takes the equivalent ramp of an RC tail (design review R22).

| pending row | edges | over the bound | worst ratio (waveform) | at | worst ratio (SDF) |
| --- | ---: | ---: | ---: | --- | ---: |
| `path:AOI22xp5_ASAP7_75t_SL/B1-Y/A1=0,A2=0,B2=1` | 10 | 1 | 1.512 | path15 rise | 1.512 |

dmp_ceff_two_pole is left out on paths with a lumped-C line: it builds its second pole from the Elmore delay, which is 0 there,
and OpenSTA 3.1 gives no arrival.

## Paths

Arrivals at the end pin in ps, from the input port's threshold crossing.

| path | stages | edge in, out | drivers | ngspice | waveform | ramp | SDF | elmore | two_pole | arnoldi | prima |
| --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| path01 | INVx1 BUFx8 MAJIxp5 MAJIxp5 MAJIxp5 | rise, rise | CCSN, CCSN, current source, CCSN, current source | 481.30 | 485.49 (+0.87 %) | 483.05 (+0.36 %) | 485.49 (+0.87 %) | 498.66 | - | 537.60 | 498.66 |
| path01 | INVx1 BUFx8 MAJIxp5 MAJIxp5 MAJIxp5 | fall, fall | CCSN, CCSN, current source, CCSN, current source | 511.27 | 513.79 (+0.49 %) | 512.89 (+0.32 %) | 513.79 (+0.49 %) | 526.79 | - | 514.98 | 526.79 |
| path02 | AOI22xp5 BUFx8 AOI22xp5 NAND2xp5 | rise, fall | CCSN, CCSN, CCSN, CCSN | 380.89 | 380.30 (-0.15 %) | 387.24 (+1.67 %) | 380.30 (-0.15 %) | 388.56 | - | 393.32 | 388.56 |
| path02 | AOI22xp5 BUFx8 AOI22xp5 NAND2xp5 | fall, rise | CCSN, CCSN, CCSN, CCSN | 423.73 | 422.83 (-0.21 %) | 431.84 (+1.91 %) | 422.83 (-0.21 %) | 431.00 | - | 432.79 | 431.00 |
| path03 | AOI22xp5 XOR2xp5 NAND2xp5 | rise, fall | CCSN, CCSN, current source | 362.83 | 360.55 (-0.63 %) | 361.65 (-0.33 %) | 360.55 (-0.63 %) | 364.37 | 369.30 | 371.95 | 364.37 |
| path03 | AOI22xp5 XOR2xp5 NAND2xp5 | fall, rise | CCSN, CCSN, current source | 365.43 | 359.27 (-1.69 %) | 360.39 (-1.38 %) | 359.27 (-1.69 %) | 365.59 | 372.91 | 371.45 | 365.59 |
| path04 (held by a pending row) | XOR2xp5 XOR2xp5 AOI22xp5 XOR2xp5 AOI22xp5 | rise, fall | CCSN, CCSN, current source, current source, current source | 427.22 | 429.09 (+0.44 %) | 434.26 (+1.65 %) | 429.09 (+0.44 %) | 436.31 | - | 439.00 | 436.31 |
| path04 (held by a pending row) | XOR2xp5 XOR2xp5 AOI22xp5 XOR2xp5 AOI22xp5 | fall, rise | CCSN, CCSN, current source, current source, current source | 440.80 | 441.85 (+0.24 %) | 443.27 (+0.56 %) | 441.85 (+0.24 %) | 441.24 | - | 445.89 | 441.24 |
| path05 | AOI22xp5 AOI22xp5 MAJIxp5 AOI22xp5 | rise, rise | CCSN, current source, CCSN, current source | 215.24 | 216.45 (+0.56 %) | 215.61 (+0.17 %) | 216.45 (+0.56 %) | 234.82 | - | 238.02 | 234.82 |
| path05 | AOI22xp5 AOI22xp5 MAJIxp5 AOI22xp5 | fall, fall | CCSN, current source, CCSN, current source | 223.62 | 229.70 (+2.72 %) | 228.21 (+2.05 %) | 229.70 (+2.72 %) | 243.04 | - | 248.05 | 243.04 |
| path06 | AOI22xp5 MAJIxp5 AOI22xp5 XOR2xp5 | rise, fall | current source, current source, CCSN, current source | 222.35 | 226.51 (+1.87 %) | 226.61 (+1.92 %) | 226.51 (+1.87 %) | 244.27 | - | 251.99 | 244.27 |
| path06 | AOI22xp5 MAJIxp5 AOI22xp5 XOR2xp5 | fall, rise | current source, current source, CCSN, current source | 259.04 | 263.24 (+1.62 %) | 263.19 (+1.60 %) | 263.24 (+1.62 %) | 281.47 | - | 290.60 | 281.47 |
| path07 | MAJIxp5 XOR2xp5 AOI22xp5 BUFx8 AOI22xp5 | rise, fall | current source, current source, CCSN, CCSN, CCSN | 500.64 | 500.74 (+0.02 %) | 504.79 (+0.83 %) | 500.74 (+0.02 %) | 554.03 | - | 602.08 | 554.03 |
| path07 | MAJIxp5 XOR2xp5 AOI22xp5 BUFx8 AOI22xp5 | fall, rise | current source, current source, CCSN, CCSN, CCSN | 556.50 | 554.21 (-0.41 %) | 559.36 (+0.51 %) | 554.21 (-0.41 %) | 596.75 | - | 642.95 | 596.75 |
| path08 | MAJIxp5 AOI22xp5 AOI22xp5 | rise, fall | CCSN, CCSN, CCSN | 179.35 | 180.11 (+0.42 %) | 176.51 (-1.58 %) | 180.11 (+0.42 %) | 179.90 | - | 179.38 | 179.90 |
| path08 | MAJIxp5 AOI22xp5 AOI22xp5 | fall, rise | CCSN, CCSN, CCSN | 183.54 | 184.79 (+0.68 %) | 181.39 (-1.17 %) | 184.79 (+0.68 %) | 184.79 | - | 184.35 | 184.79 |
| path09 | INVx1 BUFx8 XOR2xp5 XOR2xp5 | rise, fall | CCSN, CCSN, current source, current source | 114.84 | 116.64 (+1.56 %) | 114.63 (-0.19 %) | 116.64 (+1.56 %) | 120.08 | - | 120.77 | 120.08 |
| path09 | INVx1 BUFx8 XOR2xp5 XOR2xp5 | fall, rise | CCSN, CCSN, current source, current source | 143.66 | 144.25 (+0.41 %) | 142.60 (-0.74 %) | 144.25 (+0.41 %) | 145.23 | - | 146.35 | 145.23 |
| path10 | AOI22xp5 NAND2xp5 NAND2xp5 | rise, fall | current source, CCSN, current source | 129.27 | 127.15 (-1.64 %) | 124.94 (-3.35 %) | 127.15 (-1.64 %) | 132.45 | 132.38 | 131.62 | 132.45 |
| path10 | AOI22xp5 NAND2xp5 NAND2xp5 | fall, rise | current source, CCSN, current source | 144.51 | 140.59 (-2.71 %) | 138.94 (-3.85 %) | 140.59 (-2.71 %) | 146.93 | 146.84 | 146.90 | 146.93 |
| path11 | AOI22xp5 MAJIxp5 MAJIxp5 MAJIxp5 AOI22xp5 | rise, fall | current source, current source, CCSN, current source, CCSN | 501.54 | 493.69 (-1.57 %) | 495.44 (-1.22 %) | 493.69 (-1.57 %) | 518.65 | - | 542.01 | 518.65 |
| path11 | AOI22xp5 MAJIxp5 MAJIxp5 MAJIxp5 AOI22xp5 | fall, rise | current source, current source, CCSN, current source, CCSN | 467.98 | 456.93 (-2.36 %) | 459.11 (-1.90 %) | 456.93 (-2.36 %) | 483.52 | - | 510.25 | 483.52 |
| path12 (held by a pending row) | MAJIxp5 AOI22xp5 AOI22xp5 AOI22xp5 | rise, rise | current source, current source, current source, CCSN | 125.56 | 123.36 (-1.75 %) | 122.25 (-2.63 %) | 123.36 (-1.75 %) | 128.59 | - | 128.68 | 128.59 |
| path12 (held by a pending row) | MAJIxp5 AOI22xp5 AOI22xp5 AOI22xp5 | fall, fall | current source, current source, current source, CCSN | 121.69 | 120.34 (-1.11 %) | 119.76 (-1.59 %) | 120.34 (-1.11 %) | 127.78 | - | 127.93 | 127.78 |
| path13 | MAJIxp5 XOR2xp5 AOI22xp5 | rise, fall | current source, CCSN, current source | 244.13 | 239.81 (-1.77 %) | 241.90 (-0.91 %) | 239.81 (-1.77 %) | 252.15 | 257.08 | 255.78 | 252.15 |
| path13 | MAJIxp5 XOR2xp5 AOI22xp5 | fall, rise | current source, CCSN, current source | 279.59 | 276.04 (-1.27 %) | 277.15 (-0.87 %) | 276.04 (-1.27 %) | 287.00 | 291.02 | 288.05 | 287.00 |
| path14 | AOI22xp5 AOI22xp5 AOI22xp5 XOR2xp5 AOI22xp5 | rise, fall | CCSN, CCSN, CCSN, current source, CCSN | 441.79 | 440.00 (-0.41 %) | 436.03 (-1.31 %) | 440.00 (-0.41 %) | 464.39 | - | 465.47 | 464.39 |
| path14 | AOI22xp5 AOI22xp5 AOI22xp5 XOR2xp5 AOI22xp5 | fall, rise | CCSN, CCSN, CCSN, current source, CCSN | 440.60 | 435.61 (-1.13 %) | 441.45 (+0.19 %) | 435.61 (-1.13 %) | 474.26 | - | 477.60 | 474.26 |
| path15 (held by a pending row) | XOR2xp5 AOI22xp5 AOI22xp5 XOR2xp5 | rise, fall | current source, current source, CCSN, current source | 271.99 | 292.55 (+7.56 %) | 293.56 (+7.93 %) | 292.55 (+7.56 %) | 320.65 | - | 373.00 | 320.65 |
| path15 (held by a pending row) | XOR2xp5 AOI22xp5 AOI22xp5 XOR2xp5 | fall, rise | current source, current source, CCSN, current source | 272.16 | 269.97 (-0.80 %) | 271.25 (-0.34 %) | 269.97 (-0.80 %) | 308.21 | - | 353.27 | 308.21 |
| path16 | INVx1 AOI22xp5 AOI22xp5 MAJIxp5 | rise, rise | CCSN, CCSN, current source, current source | 217.00 | 217.10 (+0.05 %) | 216.63 (-0.17 %) | 217.10 (+0.05 %) | 232.58 | - | 233.87 | 232.58 |
| path16 | INVx1 AOI22xp5 AOI22xp5 MAJIxp5 | fall, fall | CCSN, CCSN, current source, current source | 197.32 | 196.31 (-0.51 %) | 196.66 (-0.34 %) | 196.31 (-0.51 %) | 210.45 | - | 216.03 | 210.45 |
| path17 | MAJIxp5 AOI22xp5 AOI22xp5 | rise, fall | CCSN, CCSN, CCSN | 217.03 | 217.68 (+0.30 %) | 225.10 (+3.72 %) | 217.68 (+0.30 %) | 264.98 | 265.87 | 267.30 | 264.98 |
| path17 | MAJIxp5 AOI22xp5 AOI22xp5 | fall, rise | CCSN, CCSN, CCSN | 238.50 | 239.55 (+0.44 %) | 245.75 (+3.04 %) | 239.55 (+0.44 %) | 283.62 | 286.31 | 304.10 | 283.62 |
| path18 | MAJIxp5 AOI22xp5 AOI22xp5 | rise, fall | current source, current source, current source | 613.03 | 622.61 (+1.56 %) | 622.61 (+1.56 %) | 622.61 (+1.56 %) | 674.06 | - | 769.23 | 674.06 |
| path18 | MAJIxp5 AOI22xp5 AOI22xp5 | fall, rise | current source, current source, current source | 628.40 | 651.03 (+3.60 %) | 651.03 (+3.60 %) | 651.03 (+3.60 %) | 697.49 | - | 765.81 | 697.49 |
| path19 | MAJIxp5 AOI22xp5 AOI22xp5 MAJIxp5 | rise, rise | current source, CCSN, current source, CCSN | 712.89 | 710.68 (-0.31 %) | 722.43 (+1.34 %) | 710.68 (-0.31 %) | 751.37 | - | 812.19 | 751.37 |
| path19 | MAJIxp5 AOI22xp5 AOI22xp5 MAJIxp5 | fall, fall | current source, CCSN, current source, CCSN | 785.90 | 789.59 (+0.47 %) | 810.59 (+3.14 %) | 789.59 (+0.47 %) | 841.82 | - | 908.38 | 841.82 |
| path20 | BUFx8 MAJIxp5 XOR2xp5 AOI22xp5 NAND2xp5 | rise, rise | CCSN, current source, CCSN, CCSN, current source | 557.43 | 571.57 (+2.54 %) | 567.19 (+1.75 %) | 571.57 (+2.54 %) | 565.37 | - | 578.71 | 565.37 |
| path20 | BUFx8 MAJIxp5 XOR2xp5 AOI22xp5 NAND2xp5 | fall, fall | CCSN, current source, CCSN, CCSN, current source | 503.70 | 512.41 (+1.73 %) | 508.10 (+0.87 %) | 512.41 (+1.73 %) | 517.69 | - | 535.71 | 517.69 |
| path21 | NAND2xp5 XOR2xp5 AOI22xp5 | rise, rise | CCSN, current source, CCSN | 125.41 | 125.77 (+0.28 %) | 124.93 (-0.39 %) | 125.77 (+0.28 %) | 137.54 | - | 138.29 | 137.54 |
| path21 | NAND2xp5 XOR2xp5 AOI22xp5 | fall, fall | CCSN, current source, CCSN | 139.77 | 139.03 (-0.53 %) | 139.46 (-0.22 %) | 139.03 (-0.53 %) | 146.13 | - | 146.98 | 146.13 |
| path22 | AOI22xp5 AOI22xp5 AOI22xp5 AOI22xp5 AOI22xp5 | rise, fall | CCSN, current source, current source, CCSN, CCSN | 174.45 | 173.63 (-0.47 %) | 173.28 (-0.67 %) | 173.63 (-0.47 %) | 182.55 | - | 181.71 | 182.55 |
| path22 | AOI22xp5 AOI22xp5 AOI22xp5 AOI22xp5 AOI22xp5 | fall, rise | CCSN, current source, current source, CCSN, CCSN | 174.82 | 173.50 (-0.76 %) | 173.96 (-0.49 %) | 173.50 (-0.76 %) | 184.32 | - | 182.74 | 184.32 |
| path23 | NAND2xp5 XOR2xp5 AOI22xp5 AOI22xp5 | rise, fall | CCSN, current source, CCSN, CCSN | 161.37 | 161.23 (-0.09 %) | 162.78 (+0.88 %) | 161.23 (-0.09 %) | 179.97 | - | 184.04 | 179.97 |
| path23 | NAND2xp5 XOR2xp5 AOI22xp5 AOI22xp5 | fall, rise | CCSN, current source, CCSN, CCSN | 196.48 | 195.81 (-0.34 %) | 197.64 (+0.59 %) | 195.81 (-0.34 %) | 210.37 | - | 215.07 | 210.37 |
| path24 | XOR2xp5 MAJIxp5 XOR2xp5 | rise, rise | CCSN, current source, current source | 198.14 | 197.56 (-0.29 %) | 197.56 (-0.29 %) | 197.56 (-0.29 %) | 203.70 | - | 205.03 | 203.70 |
| path24 | XOR2xp5 MAJIxp5 XOR2xp5 | fall, fall | CCSN, current source, current source | 221.78 | 222.85 (+0.48 %) | 222.85 (+0.48 %) | 222.85 (+0.48 %) | 230.54 | - | 229.94 | 230.54 |
| path25 (held by a pending row) | XOR2xp5 AOI22xp5 AOI22xp5 AOI22xp5 | rise, rise | current source, current source, current source, current source | 399.55 | 390.76 (-2.20 %) | 390.76 (-2.20 %) | 390.76 (-2.20 %) | 398.09 | - | 413.82 | 398.09 |
| path25 (held by a pending row) | XOR2xp5 AOI22xp5 AOI22xp5 AOI22xp5 | fall, fall | current source, current source, current source, current source | 355.75 | 348.97 (-1.91 %) | 348.97 (-1.91 %) | 348.97 (-1.91 %) | 358.01 | - | 374.67 | 358.01 |
| path26 | AOI22xp5 BUFx8 MAJIxp5 NAND2xp5 | rise, fall | CCSN, CCSN, CCSN, current source | 205.34 | 206.71 (+0.67 %) | 205.39 (+0.02 %) | 206.71 (+0.67 %) | 214.88 | - | 215.02 | 214.88 |
| path26 | AOI22xp5 BUFx8 MAJIxp5 NAND2xp5 | fall, rise | CCSN, CCSN, CCSN, current source | 216.60 | 218.37 (+0.82 %) | 217.11 (+0.24 %) | 218.37 (+0.82 %) | 228.80 | - | 229.02 | 228.80 |
| path27 | MAJIxp5 MAJIxp5 MAJIxp5 INVx1 MAJIxp5 | rise, fall | current source, CCSN, current source, CCSN, current source | 687.39 | 688.07 (+0.10 %) | 675.86 (-1.68 %) | 688.07 (+0.10 %) | 702.57 | - | 735.65 | 702.57 |
| path27 | MAJIxp5 MAJIxp5 MAJIxp5 INVx1 MAJIxp5 | fall, rise | current source, CCSN, current source, CCSN, current source | 785.70 | 766.34 (-2.46 %) | 759.70 (-3.31 %) | 766.34 (-2.46 %) | 797.48 | - | 829.70 | 797.48 |
| path28 | AOI22xp5 AOI22xp5 MAJIxp5 NAND2xp5 | rise, rise | CCSN, current source, current source, CCSN | 126.07 | 124.62 (-1.15 %) | 123.36 (-2.15 %) | 124.62 (-1.15 %) | 129.41 | - | 128.06 | 129.41 |
| path28 | AOI22xp5 AOI22xp5 MAJIxp5 NAND2xp5 | fall, fall | CCSN, current source, current source, CCSN | 136.89 | 137.06 (+0.12 %) | 135.41 (-1.08 %) | 137.06 (+0.12 %) | 141.58 | - | 140.33 | 141.58 |
| path29 | MAJIxp5 AOI22xp5 AOI22xp5 AOI22xp5 MAJIxp5 | rise, fall | CCSN, CCSN, CCSN, current source, CCSN | 268.05 | 264.41 (-1.36 %) | 264.75 (-1.23 %) | 264.41 (-1.36 %) | 271.26 | - | 270.30 | 271.26 |
| path29 | MAJIxp5 AOI22xp5 AOI22xp5 AOI22xp5 MAJIxp5 | fall, rise | CCSN, CCSN, CCSN, current source, CCSN | 271.52 | 271.62 (+0.04 %) | 268.45 (-1.13 %) | 271.62 (+0.04 %) | 276.61 | - | 276.30 | 276.61 |
| path30 (held by a pending row) | AOI22xp5 AOI22xp5 AOI22xp5 XOR2xp5 AOI22xp5 | rise, rise | current source, current source, CCSN, current source, CCSN | 189.91 | 191.09 (+0.62 %) | 189.90 (-0.00 %) | 191.09 (+0.62 %) | 208.45 | - | 209.72 | 208.45 |
| path30 (held by a pending row) | AOI22xp5 AOI22xp5 AOI22xp5 XOR2xp5 AOI22xp5 | fall, fall | current source, current source, CCSN, current source, CCSN | 206.17 | 206.72 (+0.26 %) | 205.36 (-0.39 %) | 206.71 (+0.26 %) | 216.98 | - | 217.32 | 216.98 |
| path31 | AOI22xp5 XOR2xp5 MAJIxp5 | rise, fall | CCSN, CCSN, current source | 476.16 | 481.59 (+1.14 %) | 480.20 (+0.85 %) | 481.59 (+1.14 %) | 484.06 | - | 504.73 | 484.06 |
| path31 | AOI22xp5 XOR2xp5 MAJIxp5 | fall, rise | CCSN, CCSN, current source | 480.49 | 484.74 (+0.88 %) | 483.75 (+0.68 %) | 484.74 (+0.88 %) | 491.38 | - | 509.63 | 491.38 |
| path32 | XOR2xp5 NAND2xp5 XOR2xp5 BUFx8 | rise, rise | current source, current source, current source, CCSN | 152.25 | 149.43 (-1.86 %) | 149.37 (-1.90 %) | 149.43 (-1.86 %) | 154.32 | - | 153.75 | 154.32 |
| path32 | XOR2xp5 NAND2xp5 XOR2xp5 BUFx8 | fall, fall | current source, current source, current source, CCSN | 146.73 | 146.24 (-0.33 %) | 144.91 (-1.24 %) | 146.24 (-0.33 %) | 150.87 | - | 150.71 | 150.87 |
| path33 | MAJIxp5 MAJIxp5 AOI22xp5 AOI22xp5 | rise, rise | current source, current source, CCSN, current source | 623.28 | 629.99 (+1.08 %) | 627.84 (+0.73 %) | 629.99 (+1.08 %) | 660.36 | - | 677.00 | 660.36 |
| path33 | MAJIxp5 MAJIxp5 AOI22xp5 AOI22xp5 | fall, fall | current source, current source, CCSN, current source | 585.60 | 585.27 (-0.06 %) | 585.24 (-0.06 %) | 585.27 (-0.06 %) | 614.18 | - | 645.31 | 614.18 |
| path34 | INVx1 XOR2xp5 AOI22xp5 AOI22xp5 | rise, rise | CCSN, CCSN, CCSN, CCSN | 112.26 | 112.43 (+0.15 %) | 110.67 (-1.42 %) | 112.43 (+0.15 %) | 114.16 | - | 114.31 | 114.16 |
| path34 | INVx1 XOR2xp5 AOI22xp5 AOI22xp5 | fall, fall | CCSN, CCSN, CCSN, CCSN | 112.13 | 113.50 (+1.22 %) | 110.91 (-1.08 %) | 113.50 (+1.22 %) | 114.64 | - | 115.00 | 114.64 |
| path35 | NAND2xp5 MAJIxp5 AOI22xp5 | rise, fall | CCSN, CCSN, current source | 96.37 | 98.37 (+2.07 %) | 98.67 (+2.38 %) | 98.37 (+2.07 %) | 103.61 | 103.59 | 103.46 | 103.61 |
| path35 | NAND2xp5 MAJIxp5 AOI22xp5 | fall, rise | CCSN, CCSN, current source | 107.17 | 108.40 (+1.15 %) | 108.57 (+1.31 %) | 108.40 (+1.15 %) | 114.66 | 114.64 | 114.54 | 114.66 |
| path36 | XOR2xp5 INVx1 AOI22xp5 | rise, fall | current source, CCSN, current source | 180.92 | 181.38 (+0.25 %) | 185.65 (+2.61 %) | 181.38 (+0.25 %) | 189.53 | - | 189.35 | 189.53 |
| path36 | XOR2xp5 INVx1 AOI22xp5 | fall, rise | current source, CCSN, current source | 203.04 | 204.14 (+0.54 %) | 209.62 (+3.24 %) | 204.14 (+0.54 %) | 212.41 | - | 212.16 | 212.41 |
| path37 | NAND2xp5 AOI22xp5 XOR2xp5 AOI22xp5 MAJIxp5 | rise, rise | current source, CCSN, current source, CCSN, current source | 539.22 | 533.04 (-1.15 %) | 538.17 (-0.20 %) | 533.04 (-1.15 %) | 565.24 | - | 571.57 | 565.24 |
| path37 | NAND2xp5 AOI22xp5 XOR2xp5 AOI22xp5 MAJIxp5 | fall, fall | current source, CCSN, current source, CCSN, current source | 435.30 | 432.89 (-0.55 %) | 434.15 (-0.26 %) | 432.89 (-0.55 %) | 476.92 | - | 515.00 | 476.92 |
| path38 | AOI22xp5 AOI22xp5 MAJIxp5 AOI22xp5 | rise, rise | current source, current source, current source, CCSN | 303.70 | 306.67 (+0.98 %) | 305.70 (+0.66 %) | 306.67 (+0.98 %) | 322.23 | - | 329.40 | 322.23 |
| path38 | AOI22xp5 AOI22xp5 MAJIxp5 AOI22xp5 | fall, fall | current source, current source, current source, CCSN | 258.40 | 261.02 (+1.01 %) | 261.09 (+1.04 %) | 261.02 (+1.01 %) | 276.50 | - | 285.34 | 276.50 |
| path39 | MAJIxp5 MAJIxp5 AOI22xp5 AOI22xp5 | rise, rise | current source, CCSN, CCSN, current source | 331.50 | 325.86 (-1.70 %) | 324.41 (-2.14 %) | 325.86 (-1.70 %) | 327.31 | - | 331.74 | 327.31 |
| path39 | MAJIxp5 MAJIxp5 AOI22xp5 AOI22xp5 | fall, fall | current source, CCSN, CCSN, current source | 316.85 | 312.06 (-1.51 %) | 310.54 (-1.99 %) | 312.06 (-1.51 %) | 313.18 | - | 321.62 | 313.18 |
| path40 | AOI22xp5 XOR2xp5 BUFx8 MAJIxp5 | rise, rise | CCSN, current source, CCSN, current source | 192.98 | 191.76 (-0.63 %) | 194.05 (+0.56 %) | 191.76 (-0.63 %) | 216.82 | - | 224.88 | 216.82 |
| path40 | AOI22xp5 XOR2xp5 BUFx8 MAJIxp5 | fall, fall | CCSN, current source, CCSN, current source | 221.17 | 219.37 (-0.81 %) | 224.45 (+1.48 %) | 219.37 (-0.81 %) | 238.42 | - | 245.87 | 238.42 |

Histograms of the signed errors: path-errors.txt and path-errors.svg (calculator, waveform hand-off), path-ramp-errors.* and path-sdf-errors.*.
