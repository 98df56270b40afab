# Path proof, couplings grounded

Written by `rumble-couple prove paths` (src/prove/paths.rs): commit 457d3b8, 40 decks, 40 ngspice runs, 1731.8 core-seconds in ngspice on 8 workers (8 cores), 281.1 s in all.

Each of the 40 paths of tests/cases/path/ chains 3 to 5 arcs of the library, each driving a line of M2 or M3 (5 to 200 µm,
lumped C, lumped RC, distributed, or distributed with an INVx1 tap half way) into the next stage's pin, the last into an
INVx1. ngspice runs one deck a path with the kit cells and every line's ladder, built from the case, the input rising and
then falling. The arrival at the end pin is held to max(5 % of ngspice's, 2 ps × stages).

The calculator runs each path twice: each fed net taking the receiver pin's waveform into its CCS noise driver (the
calculator's figure, and the SDF), and each taking that pin's equivalent ramp, the least-squares ramp through its threshold
crossing. OpenSTA reads our SDF, and times the same SPEF with its own calculators.

| figure | value | where |
| --- | ---: | --- |
| path_delay_ratio (calculator, waveform hand-off) | 0.5613 | path06 fall |
| path_sdf_ratio (OpenSTA with our SDF) | 0.5613 | path06 fall |
| path_ramp_ratio (calculator, equivalent-ramp hand-off) | 1.7122 | path15 rise |

| arrival from | paths timed | worst ratio | at | median error | over the bound |
| --- | ---: | ---: | --- | ---: | ---: |
| rumble-couple, waveform hand-off | 80 | 0.561 | path06 fall | 0.45 % | 0 |
| rumble-couple, equivalent-ramp hand-off | 80 | 1.712 | path15 rise | 1.02 % | 2 |
| OpenSTA with our SDF | 80 | 0.561 | path06 fall | 0.45 % | 0 |
| OpenSTA dmp_ceff_elmore | 80 | 4.419 | path17 rise | 4.59 % | 32 |
| OpenSTA dmp_ceff_two_pole | 10 | 4.501 | path17 rise | 4.70 % | 5 |
| OpenSTA arnoldi | 80 | 7.427 | path15 rise | 5.50 % | 44 |
| OpenSTA prima | 80 | 4.419 | path17 rise | 4.59 % | 32 |

dmp_ceff_two_pole is left out on paths with a lumped-C line: it builds its second pole from the Elmore delay, which is 0 there,
and OpenSTA 3.1 gives no arrival.

The calculator's networks are reduced (PRIMA, the order rising until two orders agree) and stepped under local error control.
Each path is also timed on `--exact`, every network whole at the fixed step, with the waveform hand-off. The end-pin arrivals
differ by at most +0.0244 % (+0.0659 ps) at path15 fall; this is reported and gates nothing here, as the stage proof gates it.

## Paths

Arrivals at the end pin in ps, from the input port's threshold crossing.

| path | stages | edge in, out | drivers | ngspice | waveform | ramp | SDF | elmore | two_pole | arnoldi | prima |
| --- | ---: | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| path01 | INVx1 BUFx8 MAJIxp5 MAJIxp5 MAJIxp5 | rise, rise | CCSN, CCSN, current source, CCSN, current source | 481.30 | 484.02 (+0.57 %) | 481.55 (+0.05 %) | 484.02 (+0.57 %) | 498.66 | - | 537.60 | 498.66 |
| path01 | INVx1 BUFx8 MAJIxp5 MAJIxp5 MAJIxp5 | fall, fall | CCSN, CCSN, current source, CCSN, current source | 511.27 | 513.14 (+0.37 %) | 512.27 (+0.20 %) | 513.14 (+0.37 %) | 526.79 | - | 514.98 | 526.79 |
| path02 | AOI22xp5 BUFx8 AOI22xp5 NAND2xp5 | rise, fall | CCSN, CCSN, CCSN, CCSN | 380.89 | 379.33 (-0.41 %) | 386.28 (+1.42 %) | 379.33 (-0.41 %) | 388.56 | - | 393.32 | 388.56 |
| path02 | AOI22xp5 BUFx8 AOI22xp5 NAND2xp5 | fall, rise | CCSN, CCSN, CCSN, CCSN | 423.73 | 422.14 (-0.37 %) | 431.12 (+1.74 %) | 422.14 (-0.37 %) | 431.00 | - | 432.79 | 431.00 |
| path03 | AOI22xp5 XOR2xp5 NAND2xp5 | rise, fall | CCSN, CCSN, CCSN | 362.83 | 362.19 (-0.18 %) | 362.41 (-0.12 %) | 362.19 (-0.18 %) | 364.37 | 369.30 | 371.95 | 364.37 |
| path03 | AOI22xp5 XOR2xp5 NAND2xp5 | fall, rise | CCSN, CCSN, CCSN | 365.43 | 363.79 (-0.45 %) | 361.39 (-1.11 %) | 363.79 (-0.45 %) | 365.59 | 372.91 | 371.45 | 365.59 |
| path04 | XOR2xp5 XOR2xp5 AOI22xp5 XOR2xp5 AOI22xp5 | rise, fall | CCSN, CCSN, CCSN, current source, CCSN | 427.22 | 424.94 (-0.53 %) | 434.39 (+1.68 %) | 424.94 (-0.53 %) | 436.31 | - | 439.00 | 436.31 |
| path04 | XOR2xp5 XOR2xp5 AOI22xp5 XOR2xp5 AOI22xp5 | fall, rise | CCSN, CCSN, CCSN, current source, CCSN | 440.80 | 437.39 (-0.77 %) | 443.98 (+0.72 %) | 437.39 (-0.77 %) | 441.24 | - | 445.89 | 441.24 |
| path05 | AOI22xp5 AOI22xp5 MAJIxp5 AOI22xp5 | rise, rise | CCSN, CCSN, current source, CCSN | 215.24 | 214.73 (-0.24 %) | 215.82 (+0.27 %) | 214.73 (-0.24 %) | 234.82 | - | 238.02 | 234.82 |
| path05 | AOI22xp5 AOI22xp5 MAJIxp5 AOI22xp5 | fall, fall | CCSN, CCSN, current source, CCSN | 223.62 | 222.32 (-0.58 %) | 225.87 (+1.01 %) | 222.32 (-0.58 %) | 243.04 | - | 248.05 | 243.04 |
| path06 | AOI22xp5 MAJIxp5 AOI22xp5 XOR2xp5 | rise, fall | CCSN, current source, CCSN, current source | 222.35 | 227.79 (+2.45 %) | 227.88 (+2.49 %) | 227.79 (+2.45 %) | 244.27 | - | 251.99 | 244.27 |
| path06 | AOI22xp5 MAJIxp5 AOI22xp5 XOR2xp5 | fall, rise | CCSN, current source, CCSN, current source | 259.04 | 266.31 (+2.81 %) | 266.24 (+2.78 %) | 266.31 (+2.81 %) | 281.47 | - | 290.60 | 281.47 |
| path07 | MAJIxp5 XOR2xp5 AOI22xp5 BUFx8 AOI22xp5 | rise, fall | current source, current source, CCSN, CCSN, CCSN | 500.64 | 499.84 (-0.16 %) | 503.88 (+0.65 %) | 499.84 (-0.16 %) | 554.03 | - | 602.08 | 554.03 |
| path07 | MAJIxp5 XOR2xp5 AOI22xp5 BUFx8 AOI22xp5 | fall, rise | current source, current source, CCSN, CCSN, CCSN | 556.50 | 553.15 (-0.60 %) | 558.24 (+0.31 %) | 553.15 (-0.60 %) | 596.75 | - | 642.95 | 596.75 |
| path08 | MAJIxp5 AOI22xp5 AOI22xp5 | rise, fall | current source, CCSN, CCSN | 179.35 | 178.52 (-0.46 %) | 175.67 (-2.05 %) | 178.52 (-0.46 %) | 179.90 | - | 179.38 | 179.90 |
| path08 | MAJIxp5 AOI22xp5 AOI22xp5 | fall, rise | current source, CCSN, CCSN | 183.54 | 182.27 (-0.69 %) | 179.90 (-1.98 %) | 182.27 (-0.69 %) | 184.79 | - | 184.35 | 184.79 |
| path09 | INVx1 BUFx8 XOR2xp5 XOR2xp5 | rise, fall | CCSN, CCSN, current source, current source | 114.84 | 116.14 (+1.13 %) | 114.16 (-0.60 %) | 116.14 (+1.13 %) | 120.08 | - | 120.77 | 120.08 |
| path09 | INVx1 BUFx8 XOR2xp5 XOR2xp5 | fall, rise | CCSN, CCSN, current source, current source | 143.66 | 143.76 (+0.07 %) | 142.16 (-1.04 %) | 143.76 (+0.07 %) | 145.23 | - | 146.35 | 145.23 |
| path10 | AOI22xp5 NAND2xp5 NAND2xp5 | rise, fall | CCSN, CCSN, CCSN | 129.27 | 129.80 (+0.41 %) | 125.75 (-2.72 %) | 129.80 (+0.41 %) | 132.45 | 132.38 | 131.62 | 132.45 |
| path10 | AOI22xp5 NAND2xp5 NAND2xp5 | fall, rise | CCSN, CCSN, CCSN | 144.51 | 145.14 (+0.44 %) | 138.98 (-3.82 %) | 145.14 (+0.44 %) | 146.93 | 146.84 | 146.90 | 146.93 |
| path11 | AOI22xp5 MAJIxp5 MAJIxp5 MAJIxp5 AOI22xp5 | rise, fall | CCSN, current source, CCSN, current source, CCSN | 501.54 | 492.96 (-1.71 %) | 494.87 (-1.33 %) | 492.96 (-1.71 %) | 518.65 | - | 542.01 | 518.65 |
| path11 | AOI22xp5 MAJIxp5 MAJIxp5 MAJIxp5 AOI22xp5 | fall, rise | CCSN, current source, CCSN, current source, CCSN | 467.98 | 456.12 (-2.53 %) | 458.16 (-2.10 %) | 456.12 (-2.53 %) | 483.52 | - | 510.25 | 483.52 |
| path12 | MAJIxp5 AOI22xp5 AOI22xp5 AOI22xp5 | rise, rise | current source, CCSN, CCSN, CCSN | 125.56 | 125.06 (-0.39 %) | 122.97 (-2.06 %) | 125.06 (-0.39 %) | 128.59 | - | 128.68 | 128.59 |
| path12 | MAJIxp5 AOI22xp5 AOI22xp5 AOI22xp5 | fall, fall | current source, CCSN, CCSN, CCSN | 121.69 | 121.68 (-0.01 %) | 120.57 (-0.92 %) | 121.68 (-0.01 %) | 127.78 | - | 127.93 | 127.78 |
| path13 | MAJIxp5 XOR2xp5 AOI22xp5 | rise, fall | current source, CCSN, CCSN | 244.13 | 243.36 (-0.31 %) | 243.57 (-0.23 %) | 243.36 (-0.31 %) | 252.15 | 257.08 | 255.78 | 252.15 |
| path13 | MAJIxp5 XOR2xp5 AOI22xp5 | fall, rise | current source, CCSN, CCSN | 279.59 | 277.60 (-0.71 %) | 278.76 (-0.30 %) | 277.60 (-0.71 %) | 287.00 | 291.02 | 288.05 | 287.00 |
| path14 | AOI22xp5 AOI22xp5 AOI22xp5 XOR2xp5 AOI22xp5 | rise, fall | CCSN, CCSN, CCSN, current source, CCSN | 441.79 | 439.70 (-0.47 %) | 435.44 (-1.44 %) | 439.70 (-0.47 %) | 464.39 | - | 465.47 | 464.39 |
| path14 | AOI22xp5 AOI22xp5 AOI22xp5 XOR2xp5 AOI22xp5 | fall, rise | CCSN, CCSN, CCSN, current source, CCSN | 440.60 | 436.00 (-1.04 %) | 441.87 (+0.29 %) | 436.00 (-1.04 %) | 474.26 | - | 477.60 | 474.26 |
| path15 | XOR2xp5 AOI22xp5 AOI22xp5 XOR2xp5 | rise, fall | current source, CCSN, CCSN, current source | 271.99 | 271.21 (-0.29 %) | 295.28 (+8.56 %) | 271.21 (-0.29 %) | 320.65 | - | 373.00 | 320.65 |
| path15 | XOR2xp5 AOI22xp5 AOI22xp5 XOR2xp5 | fall, rise | current source, CCSN, CCSN, current source | 272.16 | 270.16 (-0.73 %) | 270.64 (-0.56 %) | 270.16 (-0.73 %) | 308.21 | - | 353.27 | 308.21 |
| path16 | INVx1 AOI22xp5 AOI22xp5 MAJIxp5 | rise, rise | CCSN, CCSN, CCSN, current source | 217.00 | 216.35 (-0.30 %) | 216.09 (-0.42 %) | 216.35 (-0.30 %) | 232.58 | - | 233.87 | 232.58 |
| path16 | INVx1 AOI22xp5 AOI22xp5 MAJIxp5 | fall, fall | CCSN, CCSN, CCSN, current source | 197.32 | 196.52 (-0.40 %) | 197.19 (-0.06 %) | 196.52 (-0.40 %) | 210.45 | - | 216.03 | 210.45 |
| path17 | MAJIxp5 AOI22xp5 AOI22xp5 | rise, fall | current source, CCSN, CCSN | 217.03 | 216.12 (-0.42 %) | 229.13 (+5.58 %) | 216.12 (-0.42 %) | 264.98 | 265.87 | 267.30 | 264.98 |
| path17 | MAJIxp5 AOI22xp5 AOI22xp5 | fall, rise | current source, CCSN, CCSN | 238.50 | 237.85 (-0.27 %) | 245.92 (+3.11 %) | 237.85 (-0.27 %) | 283.62 | 286.31 | 304.10 | 283.62 |
| path18 | MAJIxp5 AOI22xp5 AOI22xp5 | rise, fall | current source, CCSN, CCSN | 613.03 | 611.96 (-0.18 %) | 621.17 (+1.33 %) | 611.96 (-0.18 %) | 674.06 | - | 769.23 | 674.06 |
| path18 | MAJIxp5 AOI22xp5 AOI22xp5 | fall, rise | current source, CCSN, CCSN | 628.40 | 627.86 (-0.09 %) | 640.57 (+1.94 %) | 627.86 (-0.09 %) | 697.49 | - | 765.81 | 697.49 |
| path19 | MAJIxp5 AOI22xp5 AOI22xp5 MAJIxp5 | rise, rise | current source, CCSN, CCSN, CCSN | 712.89 | 710.31 (-0.36 %) | 724.93 (+1.69 %) | 710.31 (-0.36 %) | 751.37 | - | 812.19 | 751.37 |
| path19 | MAJIxp5 AOI22xp5 AOI22xp5 MAJIxp5 | fall, fall | current source, CCSN, CCSN, CCSN | 785.90 | 783.98 (-0.24 %) | 813.05 (+3.46 %) | 783.98 (-0.24 %) | 841.82 | - | 908.38 | 841.82 |
| path20 | BUFx8 MAJIxp5 XOR2xp5 AOI22xp5 NAND2xp5 | rise, rise | CCSN, current source, CCSN, CCSN, CCSN | 557.43 | 558.62 (+0.21 %) | 566.93 (+1.70 %) | 558.62 (+0.21 %) | 565.37 | - | 578.71 | 565.37 |
| path20 | BUFx8 MAJIxp5 XOR2xp5 AOI22xp5 NAND2xp5 | fall, fall | CCSN, current source, CCSN, CCSN, CCSN | 503.70 | 504.27 (+0.11 %) | 507.33 (+0.72 %) | 504.27 (+0.11 %) | 517.69 | - | 535.71 | 517.69 |
| path21 | NAND2xp5 XOR2xp5 AOI22xp5 | rise, rise | CCSN, current source, CCSN | 125.41 | 125.51 (+0.08 %) | 124.65 (-0.61 %) | 125.51 (+0.08 %) | 137.54 | - | 138.29 | 137.54 |
| path21 | NAND2xp5 XOR2xp5 AOI22xp5 | fall, fall | CCSN, current source, CCSN | 139.77 | 138.72 (-0.75 %) | 139.16 (-0.44 %) | 138.72 (-0.75 %) | 146.13 | - | 146.98 | 146.13 |
| path22 | AOI22xp5 AOI22xp5 AOI22xp5 AOI22xp5 AOI22xp5 | rise, fall | CCSN, CCSN, CCSN, CCSN, CCSN | 174.45 | 175.18 (+0.42 %) | 173.62 (-0.48 %) | 175.18 (+0.42 %) | 182.55 | - | 181.71 | 182.55 |
| path22 | AOI22xp5 AOI22xp5 AOI22xp5 AOI22xp5 AOI22xp5 | fall, rise | CCSN, CCSN, CCSN, CCSN, CCSN | 174.82 | 174.99 (+0.10 %) | 174.70 (-0.07 %) | 174.99 (+0.10 %) | 184.32 | - | 182.74 | 184.32 |
| path23 | NAND2xp5 XOR2xp5 AOI22xp5 AOI22xp5 | rise, fall | CCSN, current source, CCSN, CCSN | 161.37 | 161.19 (-0.11 %) | 162.75 (+0.86 %) | 161.19 (-0.11 %) | 179.97 | - | 184.04 | 179.97 |
| path23 | NAND2xp5 XOR2xp5 AOI22xp5 AOI22xp5 | fall, rise | CCSN, current source, CCSN, CCSN | 196.48 | 195.67 (-0.41 %) | 197.70 (+0.62 %) | 195.67 (-0.41 %) | 210.37 | - | 215.07 | 210.37 |
| path24 | XOR2xp5 MAJIxp5 XOR2xp5 | rise, rise | CCSN, current source, current source | 198.14 | 197.18 (-0.48 %) | 197.18 (-0.48 %) | 197.18 (-0.48 %) | 203.70 | - | 205.03 | 203.70 |
| path24 | XOR2xp5 MAJIxp5 XOR2xp5 | fall, fall | CCSN, current source, current source | 221.78 | 222.73 (+0.43 %) | 222.73 (+0.43 %) | 222.73 (+0.43 %) | 230.54 | - | 229.94 | 230.54 |
| path25 | XOR2xp5 AOI22xp5 AOI22xp5 AOI22xp5 | rise, rise | current source, CCSN, CCSN, CCSN | 399.55 | 400.69 (+0.29 %) | 395.44 (-1.03 %) | 400.69 (+0.29 %) | 398.09 | - | 413.82 | 398.09 |
| path25 | XOR2xp5 AOI22xp5 AOI22xp5 AOI22xp5 | fall, fall | current source, CCSN, CCSN, CCSN | 355.75 | 355.21 (-0.15 %) | 353.35 (-0.67 %) | 355.21 (-0.15 %) | 358.01 | - | 374.67 | 358.01 |
| path26 | AOI22xp5 BUFx8 MAJIxp5 NAND2xp5 | rise, fall | CCSN, CCSN, current source, CCSN | 205.34 | 203.24 (-1.02 %) | 204.06 (-0.62 %) | 203.24 (-1.02 %) | 214.88 | - | 215.02 | 214.88 |
| path26 | AOI22xp5 BUFx8 MAJIxp5 NAND2xp5 | fall, rise | CCSN, CCSN, current source, CCSN | 216.60 | 213.76 (-1.31 %) | 216.04 (-0.26 %) | 213.76 (-1.31 %) | 228.80 | - | 229.02 | 228.80 |
| path27 | MAJIxp5 MAJIxp5 MAJIxp5 INVx1 MAJIxp5 | rise, fall | current source, CCSN, current source, CCSN, current source | 687.39 | 688.26 (+0.13 %) | 675.91 (-1.67 %) | 688.26 (+0.13 %) | 702.57 | - | 735.65 | 702.57 |
| path27 | MAJIxp5 MAJIxp5 MAJIxp5 INVx1 MAJIxp5 | fall, rise | current source, CCSN, current source, CCSN, current source | 785.70 | 765.75 (-2.54 %) | 759.17 (-3.38 %) | 765.75 (-2.54 %) | 797.48 | - | 829.70 | 797.48 |
| path28 | AOI22xp5 AOI22xp5 MAJIxp5 NAND2xp5 | rise, rise | CCSN, CCSN, current source, CCSN | 126.07 | 124.98 (-0.87 %) | 123.53 (-2.02 %) | 124.98 (-0.87 %) | 129.41 | - | 128.06 | 129.41 |
| path28 | AOI22xp5 AOI22xp5 MAJIxp5 NAND2xp5 | fall, fall | CCSN, CCSN, current source, CCSN | 136.89 | 135.95 (-0.68 %) | 134.27 (-1.92 %) | 135.95 (-0.68 %) | 141.58 | - | 140.33 | 141.58 |
| path29 | MAJIxp5 AOI22xp5 AOI22xp5 AOI22xp5 MAJIxp5 | rise, fall | CCSN, CCSN, CCSN, CCSN, current source | 268.05 | 269.50 (+0.54 %) | 265.71 (-0.87 %) | 269.50 (+0.54 %) | 271.26 | - | 270.30 | 271.26 |
| path29 | MAJIxp5 AOI22xp5 AOI22xp5 AOI22xp5 MAJIxp5 | fall, rise | CCSN, CCSN, CCSN, CCSN, current source | 271.52 | 269.98 (-0.57 %) | 268.87 (-0.98 %) | 269.98 (-0.57 %) | 276.61 | - | 276.30 | 276.61 |
| path30 | AOI22xp5 AOI22xp5 AOI22xp5 XOR2xp5 AOI22xp5 | rise, rise | CCSN, CCSN, CCSN, current source, CCSN | 189.91 | 192.00 (+1.10 %) | 190.18 (+0.14 %) | 192.00 (+1.10 %) | 208.45 | - | 209.72 | 208.45 |
| path30 | AOI22xp5 AOI22xp5 AOI22xp5 XOR2xp5 AOI22xp5 | fall, fall | CCSN, CCSN, CCSN, current source, CCSN | 206.17 | 207.21 (+0.50 %) | 205.56 (-0.29 %) | 207.21 (+0.50 %) | 216.98 | - | 217.32 | 216.98 |
| path31 | AOI22xp5 XOR2xp5 MAJIxp5 | rise, fall | CCSN, CCSN, current source | 476.16 | 481.66 (+1.16 %) | 480.23 (+0.86 %) | 481.66 (+1.16 %) | 484.06 | - | 504.73 | 484.06 |
| path31 | AOI22xp5 XOR2xp5 MAJIxp5 | fall, rise | CCSN, CCSN, current source | 480.49 | 484.40 (+0.81 %) | 483.43 (+0.61 %) | 484.40 (+0.81 %) | 491.38 | - | 509.63 | 491.38 |
| path32 | XOR2xp5 NAND2xp5 XOR2xp5 BUFx8 | rise, rise | current source, CCSN, current source, CCSN | 152.25 | 150.11 (-1.41 %) | 149.45 (-1.84 %) | 150.11 (-1.41 %) | 154.32 | - | 153.75 | 154.32 |
| path32 | XOR2xp5 NAND2xp5 XOR2xp5 BUFx8 | fall, fall | current source, CCSN, current source, CCSN | 146.73 | 147.26 (+0.36 %) | 144.82 (-1.30 %) | 147.26 (+0.36 %) | 150.87 | - | 150.71 | 150.87 |
| path33 | MAJIxp5 MAJIxp5 AOI22xp5 AOI22xp5 | rise, rise | current source, current source, CCSN, CCSN | 623.28 | 618.68 (-0.74 %) | 627.91 (+0.74 %) | 618.68 (-0.74 %) | 660.36 | - | 677.00 | 660.36 |
| path33 | MAJIxp5 MAJIxp5 AOI22xp5 AOI22xp5 | fall, fall | current source, current source, CCSN, CCSN | 585.60 | 587.71 (+0.36 %) | 585.23 (-0.06 %) | 587.71 (+0.36 %) | 614.18 | - | 645.31 | 614.18 |
| path34 | INVx1 XOR2xp5 AOI22xp5 AOI22xp5 | rise, rise | CCSN, CCSN, CCSN, CCSN | 112.26 | 112.36 (+0.08 %) | 110.68 (-1.41 %) | 112.36 (+0.08 %) | 114.16 | - | 114.31 | 114.16 |
| path34 | INVx1 XOR2xp5 AOI22xp5 AOI22xp5 | fall, fall | CCSN, CCSN, CCSN, CCSN | 112.13 | 112.47 (+0.30 %) | 109.93 (-1.96 %) | 112.47 (+0.30 %) | 114.64 | - | 115.00 | 114.64 |
| path35 | NAND2xp5 MAJIxp5 AOI22xp5 | rise, fall | CCSN, current source, CCSN | 96.37 | 97.40 (+1.07 %) | 97.79 (+1.47 %) | 97.40 (+1.07 %) | 103.61 | 103.59 | 103.46 | 103.61 |
| path35 | NAND2xp5 MAJIxp5 AOI22xp5 | fall, rise | CCSN, current source, CCSN | 107.17 | 108.39 (+1.14 %) | 108.60 (+1.33 %) | 108.39 (+1.14 %) | 114.66 | 114.64 | 114.54 | 114.66 |
| path36 | XOR2xp5 INVx1 AOI22xp5 | rise, fall | current source, CCSN, CCSN | 180.92 | 180.62 (-0.17 %) | 185.73 (+2.65 %) | 180.62 (-0.17 %) | 189.53 | - | 189.35 | 189.53 |
| path36 | XOR2xp5 INVx1 AOI22xp5 | fall, rise | current source, CCSN, CCSN | 203.04 | 202.96 (-0.04 %) | 209.80 (+3.33 %) | 202.96 (-0.04 %) | 212.41 | - | 212.16 | 212.41 |
| path37 | NAND2xp5 AOI22xp5 XOR2xp5 AOI22xp5 MAJIxp5 | rise, rise | CCSN, CCSN, current source, CCSN, current source | 539.22 | 533.86 (-1.00 %) | 538.67 (-0.10 %) | 533.86 (-1.00 %) | 565.24 | - | 571.57 | 565.24 |
| path37 | NAND2xp5 AOI22xp5 XOR2xp5 AOI22xp5 MAJIxp5 | fall, fall | CCSN, CCSN, current source, CCSN, current source | 435.30 | 433.36 (-0.45 %) | 434.22 (-0.25 %) | 433.36 (-0.45 %) | 476.92 | - | 515.00 | 476.92 |
| path38 | AOI22xp5 AOI22xp5 MAJIxp5 AOI22xp5 | rise, rise | CCSN, CCSN, current source, CCSN | 303.70 | 309.88 (+2.04 %) | 305.44 (+0.57 %) | 309.88 (+2.04 %) | 322.23 | - | 329.40 | 322.23 |
| path38 | AOI22xp5 AOI22xp5 MAJIxp5 AOI22xp5 | fall, fall | CCSN, CCSN, current source, CCSN | 258.40 | 262.27 (+1.50 %) | 261.09 (+1.04 %) | 262.27 (+1.50 %) | 276.50 | - | 285.34 | 276.50 |
| path39 | MAJIxp5 MAJIxp5 AOI22xp5 AOI22xp5 | rise, rise | current source, CCSN, CCSN, CCSN | 331.50 | 328.65 (-0.86 %) | 326.16 (-1.61 %) | 328.65 (-0.86 %) | 327.31 | - | 331.74 | 327.31 |
| path39 | MAJIxp5 MAJIxp5 AOI22xp5 AOI22xp5 | fall, fall | current source, CCSN, CCSN, CCSN | 316.85 | 316.09 (-0.24 %) | 311.86 (-1.58 %) | 316.09 (-0.24 %) | 313.18 | - | 321.62 | 313.18 |
| path40 | AOI22xp5 XOR2xp5 BUFx8 MAJIxp5 | rise, rise | CCSN, current source, CCSN, current source | 192.98 | 191.26 (-0.89 %) | 193.61 (+0.33 %) | 191.26 (-0.89 %) | 216.82 | - | 224.88 | 216.82 |
| path40 | AOI22xp5 XOR2xp5 BUFx8 MAJIxp5 | fall, fall | CCSN, current source, CCSN, current source | 221.17 | 218.64 (-1.14 %) | 223.74 (+1.16 %) | 218.64 (-1.14 %) | 238.42 | - | 245.87 | 238.42 |

Histograms of the signed errors: path-errors.txt and path-errors.svg (calculator, waveform hand-off), path-ramp-errors.* and path-sdf-errors.*.
