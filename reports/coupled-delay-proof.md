# Coupled-delay proof

Written by the coupled-delay proof (src/prove/coupled.rs), run as `rumble-couple prove coupled-delay --liberty build/lib/tt/rumble_couple_tt.lib --build build` at commit 91c010f, 178 decks, 148 ngspice runs, 2463.8 core-seconds (729.4 CPU seconds) in ngspice on 8 workers (8 cores), 317.9 s in all.

Each case of tests/cases/coupled/cases.toml names a bus of tests/cases/bus/, a victim line and aggressor counts. The
calculator takes the SPEF, Verilog and nets file that `rumble-couple bus` writes, and runs its coupled transient with
every line driven by its CCS noise model (or its fallback) on the whole coupled network. ngspice runs the kit cells on
every line's ladder with each coupling between its two lines, built from the bus description, the aggressors' edges
from the case's line transitions. Both search τ, the aggressor input's offset from the victim's, on their own: the
calculator on a grid of 13 with 10 rounds of bisection, ngspice on a grid of 7 copies in one deck and then five
rounds of 4 copies around its extreme, a deck each. A round splits both sides of the extreme into thirds. Where
the extreme and its neighbour lie on a line of slope 1, the victim's last crossing follows the aggressors there
and the extreme lies at a jump on the other side, so all 4 copies split that side into fifths, and up to two
more such rounds follow the fifth. Both start from the window that the release-1 grounded figures give and
widen it where the extreme lies at an end. Each extreme is compared with the other's own, never at one τ.

The largest opposite delay, the smallest same-direction delay and the quiet delay are held to max(5 %, 2 ps) of
ngspice's. Δd is each delay less its own grounded delay (ngspice's grounded run of the victim, the calculator's
release-1 figure), held to max(5 % of ngspice's Δd, 2 ps). Where opposite aggressors that switch on the settled
victim take it back across its threshold, neither gives a delay, and the row is a noise failure that both must see.

| figure | value | where |
| --- | ---: | --- |
| coupled_delay_ratio | 0.5792 | bus8 line4 fall same 3 |
| delta_delay_ratio | 0.5939 | bus8 line4 rise opposite 3 |
| coupled delay, all rows | 0.5792 | bus8 line4 fall same 3 |
| Δd, all rows | 0.5939 | bus8 line4 rise opposite 3 |

34 rows, 4 of them a glitch past the threshold in both. The decks took 729.4 processor seconds and 2463.8 core-seconds of wall time, against the 900 core-seconds that architecture §12 gives this proof. The budget is judged on the processor seconds, which other work on the machine stretches far less than the wall time; its load average was 3.67 when the proof started and 18.18 when it ended.

| bus | net | edge | mode | count | ngspice τ ps | ngspice ps | ours τ ps | ours ps | ratio | ngspice Δd ps | our Δd ps | Δd ratio | decks |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| bus8 | line4 | rise | quiet | 0 | - | 304.18 | - | 302.36 | 0.119 | -57.90 | -58.43 | 0.182 | 1 |
| bus8 | line4 | rise | same | 1 | -116.88 | 171.76 | -109.21 | 169.55 | 0.257 | -190.32 | -191.24 | 0.097 | 6 |
| bus8 | line4 | rise | opposite | 1 | 188.63 | 507.99 | 184.30 | 507.71 | 0.011 | 145.90 | 146.92 | 0.139 | 7 |
| bus8 | line4 | rise | same | 3 | -172.49 | 75.67 | -179.99 | 73.81 | 0.491 | -286.41 | -286.98 | 0.040 | 6 |
| bus8 | line4 | rise | opposite | 3 | 814.64 | 1079.22 | 838.45 | 1099.23 | 0.371 | 717.14 | 738.43 | 0.594 | 7 |
| bus8 | line4 | rise | same | 7 | -174.45 | -37.99 | -169.98 | -37.94 | 0.024 | -400.08 | -398.74 | 0.067 | 8 |
| bus8 | line4 | rise | opposite | 7 | 8533.23 | glitch | - | glitch | - | - | - | - | 1 |
| bus8 | line4 | fall | quiet | 0 | - | 236.62 | - | 235.56 | 0.090 | -63.67 | -63.89 | 0.070 | 1 |
| bus8 | line4 | fall | same | 1 | -119.11 | 130.34 | -111.53 | 128.70 | 0.250 | -169.95 | -170.75 | 0.094 | 6 |
| bus8 | line4 | fall | opposite | 1 | -18.86 | 367.89 | -27.10 | 366.59 | 0.070 | 67.60 | 67.14 | 0.136 | 7 |
| bus8 | line4 | fall | same | 3 | -191.51 | 42.41 | -194.22 | 41.19 | 0.579 | -257.88 | -258.27 | 0.030 | 6 |
| bus8 | line4 | fall | opposite | 3 | 352.37 | 622.47 | 359.19 | 630.42 | 0.255 | 322.18 | 330.96 | 0.545 | 7 |
| bus8 | line4 | fall | same | 7 | -249.22 | -166.21 | -246.19 | -164.34 | 0.225 | -466.50 | -463.79 | 0.116 | 8 |
| bus8 | line4 | fall | opposite | 7 | 7141.46 | glitch | - | glitch | - | - | - | - | 1 |
| bus3_rc | line1 | rise | quiet | 0 | - | 57.94 | - | 57.68 | 0.087 | -2.73 | -2.77 | 0.016 | 1 |
| bus3_rc | line1 | rise | same | 1 | -32.68 | 32.40 | -32.67 | 32.26 | 0.070 | -28.27 | -28.19 | 0.041 | 6 |
| bus3_rc | line1 | rise | opposite | 1 | 24.76 | 89.33 | 26.31 | 89.06 | 0.060 | 28.66 | 28.62 | 0.023 | 7 |
| bus3_rc | line1 | rise | same | 2 | -46.68 | 11.36 | -46.51 | 11.14 | 0.111 | -49.31 | -49.31 | 0.000 | 6 |
| bus3_rc | line1 | rise | opposite | 2 | 83.63 | 143.54 | 83.29 | 142.65 | 0.123 | 82.87 | 82.21 | 0.160 | 7 |
| bus3_rc | line1 | fall | quiet | 0 | - | 49.53 | - | 49.46 | 0.032 | -3.03 | -3.06 | 0.013 | 1 |
| bus3_rc | line1 | fall | same | 1 | -40.67 | 25.93 | -40.73 | 25.88 | 0.021 | -26.64 | -26.63 | 0.005 | 6 |
| bus3_rc | line1 | fall | opposite | 1 | 15.54 | 76.78 | 17.06 | 76.90 | 0.031 | 24.21 | 24.39 | 0.086 | 7 |
| bus3_rc | line1 | fall | same | 2 | -55.00 | 5.93 | -54.86 | 5.51 | 0.214 | -46.63 | -47.01 | 0.161 | 6 |
| bus3_rc | line1 | fall | opposite | 2 | 66.29 | 122.14 | 67.59 | 123.71 | 0.257 | 69.57 | 71.20 | 0.467 | 7 |
| bus5 | line2 | rise | quiet | 0 | - | 119.42 | - | 118.89 | 0.088 | -9.48 | -9.61 | 0.064 | 1 |
| bus5 | line2 | rise | same | 1 | -27.73 | 52.15 | -27.56 | 51.54 | 0.236 | -76.75 | -76.96 | 0.056 | 6 |
| bus5 | line2 | rise | opposite | 1 | 145.53 | 215.78 | 140.30 | 216.56 | 0.073 | 86.88 | 88.07 | 0.272 | 7 |
| bus5 | line2 | rise | same | 4 | -95.17 | -56.71 | -95.70 | -57.25 | 0.191 | -185.61 | -185.75 | 0.015 | 8 |
| bus5 | line2 | rise | opposite | 4 | 2769.43 | glitch | - | glitch | - | - | - | - | 1 |
| bus5 | line2 | fall | quiet | 0 | - | 100.24 | - | 99.85 | 0.078 | -10.12 | -10.42 | 0.145 | 1 |
| bus5 | line2 | fall | same | 1 | -33.91 | 45.12 | -33.17 | 44.55 | 0.249 | -65.25 | -65.71 | 0.141 | 6 |
| bus5 | line2 | fall | opposite | 1 | 105.76 | 172.24 | 101.91 | 173.77 | 0.178 | 61.87 | 63.50 | 0.527 | 7 |
| bus5 | line2 | fall | same | 4 | -112.17 | -72.08 | -112.79 | -72.64 | 0.155 | -182.44 | -182.90 | 0.050 | 8 |
| bus5 | line2 | fall | opposite | 4 | 2280.20 | glitch | - | glitch | - | - | - | - | 1 |

## Cost

The 148 ngspice runs took 311.7 s from the first start to the last end. The last deck to start (bus bus5 victim line2 rise; line0 rise, line1 rise, line3 rise, line4 rise; tau -95.164 -95.167 -95.171 -95.174 ps) began at 308.5 s and ended at 310.6 s; one run went on alone for the last 1.1 s, and fewer runs than workers for the last 5.8 s.

Each row's ngspice work, with the grounded run of each victim and edge on a row of its own. The window is the longest `.tran` stop of the row's decks, and the step ngspice's largest.

| bus | net | edge | mode | count | decks | copies | window ps | max step ps | core-seconds | CPU s |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| bus8 | line4 | rise | grounded | 0 | 1 | 1 | 2837 | 5.000 | 6.2 | 1.7 |
| bus8 | line4 | rise | quiet | 0 | 1 | 1 | 2837 | 5.000 | 6.1 | 1.6 |
| bus8 | line4 | rise | same | 1 | 6 | 27 | 4915 | 5.000 | 187.9 | 49.6 |
| bus8 | line4 | rise | opposite | 1 | 7 | 28 | 11313 | 5.000 | 203.8 | 55.0 |
| bus8 | line4 | rise | same | 3 | 6 | 27 | 5983 | 5.000 | 225.6 | 60.0 |
| bus8 | line4 | rise | opposite | 3 | 7 | 28 | 11404 | 5.000 | 235.4 | 62.6 |
| bus8 | line4 | rise | same | 7 | 8 | 35 | 5983 | 5.000 | 247.4 | 74.6 |
| bus8 | line4 | rise | opposite | 7 | 1 | 1 | 11404 | 5.000 | 21.7 | 5.8 |
| bus8 | line4 | fall | grounded | 0 | 1 | 1 | 2377 | 5.000 | 1.3 | 1.1 |
| bus8 | line4 | fall | quiet | 0 | 1 | 1 | 2377 | 5.000 | 1.4 | 1.2 |
| bus8 | line4 | fall | same | 1 | 6 | 27 | 4103 | 5.000 | 122.0 | 39.4 |
| bus8 | line4 | fall | opposite | 1 | 7 | 28 | 10030 | 5.000 | 175.7 | 50.8 |
| bus8 | line4 | fall | same | 3 | 6 | 27 | 4698 | 5.000 | 189.8 | 47.3 |
| bus8 | line4 | fall | opposite | 3 | 7 | 28 | 10699 | 5.000 | 242.7 | 65.3 |
| bus8 | line4 | fall | same | 7 | 8 | 35 | 4698 | 5.000 | 216.2 | 65.6 |
| bus8 | line4 | fall | opposite | 7 | 1 | 1 | 10699 | 5.000 | 28.5 | 5.8 |
| bus3_rc | line1 | rise | grounded | 0 | 1 | 1 | 465 | 3.066 | 0.0 | 0.0 |
| bus3_rc | line1 | rise | quiet | 0 | 1 | 1 | 465 | 3.066 | 0.0 | 0.0 |
| bus3_rc | line1 | rise | same | 1 | 6 | 27 | 752 | 0.965 | 0.0 | 0.0 |
| bus3_rc | line1 | rise | opposite | 1 | 7 | 28 | 1736 | 0.931 | 0.0 | 0.0 |
| bus3_rc | line1 | rise | same | 2 | 6 | 27 | 752 | 0.965 | 26.2 | 10.3 |
| bus3_rc | line1 | rise | opposite | 2 | 7 | 28 | 1736 | 0.931 | 32.3 | 11.7 |
| bus3_rc | line1 | fall | grounded | 0 | 1 | 1 | 434 | 2.875 | 0.0 | 0.0 |
| bus3_rc | line1 | fall | quiet | 0 | 1 | 1 | 434 | 2.875 | 0.0 | 0.0 |
| bus3_rc | line1 | fall | same | 1 | 6 | 27 | 709 | 0.931 | 0.0 | 0.0 |
| bus3_rc | line1 | fall | opposite | 1 | 7 | 28 | 1627 | 0.965 | 0.0 | 0.0 |
| bus3_rc | line1 | fall | same | 2 | 6 | 27 | 709 | 0.931 | 18.8 | 8.6 |
| bus3_rc | line1 | fall | opposite | 2 | 7 | 28 | 1627 | 0.965 | 23.4 | 11.0 |
| bus5 | line2 | rise | grounded | 0 | 1 | 1 | 945 | 5.000 | 0.4 | 0.4 |
| bus5 | line2 | rise | quiet | 0 | 1 | 1 | 945 | 5.000 | 0.4 | 0.3 |
| bus5 | line2 | rise | same | 1 | 6 | 27 | 1548 | 2.937 | 36.9 | 13.3 |
| bus5 | line2 | rise | opposite | 1 | 7 | 28 | 3662 | 2.823 | 48.0 | 17.0 |
| bus5 | line2 | rise | same | 4 | 8 | 35 | 1548 | 2.220 | 59.7 | 23.0 |
| bus5 | line2 | rise | opposite | 4 | 1 | 1 | 3662 | 2.137 | 7.0 | 2.0 |
| bus5 | line2 | fall | grounded | 0 | 1 | 1 | 786 | 5.000 | 0.4 | 0.3 |
| bus5 | line2 | fall | quiet | 0 | 1 | 1 | 786 | 5.000 | 0.4 | 0.3 |
| bus5 | line2 | fall | same | 1 | 6 | 27 | 1295 | 2.823 | 25.1 | 10.3 |
| bus5 | line2 | fall | opposite | 1 | 7 | 28 | 3030 | 2.937 | 32.7 | 13.9 |
| bus5 | line2 | fall | same | 4 | 8 | 35 | 1295 | 2.137 | 32.5 | 17.9 |
| bus5 | line2 | fall | opposite | 4 | 1 | 1 | 3030 | 2.220 | 7.8 | 1.7 |
| all | | | | | 178 | 706 | | | 2463.8 | 729.4 |

The search by stage over every searched row. A move is the change of a row's extreme in that stage, and what is left is the distance from its extreme after that stage to its final one, each over the tighter of the row's delay and Δd bounds. Core-seconds are each run's wall time on its one thread, and CPU seconds its processor time, which a loaded machine does not stretch.

| stage | rows | copies | core-seconds | CPU s | largest move ps | largest move of its bound | largest left after it, of its bound |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| grid | 24 | 168 | 908.5 | 200.2 | 0.000 | 0.000 | 51.547 |
| round 1 | 24 | 96 | 362.0 | 98.4 | 101.173 | 35.680 | 48.879 |
| round 2 | 24 | 96 | 295.9 | 94.3 | 67.386 | 22.271 | 26.608 |
| round 3 | 24 | 96 | 260.0 | 86.5 | 29.580 | 14.790 | 11.818 |
| round 4 | 24 | 96 | 241.4 | 88.1 | 18.581 | 9.291 | 2.527 |
| round 5 | 24 | 96 | 152.1 | 78.1 | 3.716 | 1.858 | 0.669 |
| round 6 | 4 | 16 | 28.1 | 18.0 | 1.115 | 0.557 | 0.112 |
| round 7 | 4 | 16 | 19.2 | 17.4 | 0.223 | 0.112 | 0.000 |
