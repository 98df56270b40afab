# Coupled-delay proof

Written by `rumble-couple prove coupled-delay` (src/prove/coupled.rs): commit 83f9d91, 170 decks, 140 ngspice runs, 6553.0 core-seconds in ngspice on 8 workers (8 cores), 2036.1 s in all.

Each case of tests/cases/coupled/cases.toml names a bus of tests/cases/bus/, a victim line and aggressor counts. The
calculator takes the SPEF, Verilog and nets file that `rumble-couple bus` writes, and runs its coupled transient with
every line driven by its CCS noise model (or its fallback) on the whole coupled network. ngspice runs the kit cells on
every line's ladder with each coupling between its two lines, built from the bus description, the aggressors' edges
from the case's line transitions. Both search τ, the aggressor input's offset from the victim's, on their own: the
calculator on a grid of 13 with 10 rounds of bisection, ngspice on a grid of 7 copies in one deck and then five
rounds of 4 copies around its extreme. Both start from the window that the release-1 grounded figures give and
widen it where the extreme lies at an end. Each extreme is compared with the other's own, never at one τ.

The largest opposite delay, the smallest same-direction delay and the quiet delay are held to max(5 %, 2 ps) of
ngspice's. Δd is each delay less its own grounded delay (ngspice's grounded run of the victim, the calculator's
release-1 figure), held to max(5 % of ngspice's Δd, 2 ps). Where opposite aggressors that switch on the settled
victim take it back across its threshold, neither gives a delay, and the row is a noise failure that both must see.

| figure | value | where |
| --- | ---: | --- |
| coupled_delay_ratio | 0.4186 | bus3_rc line1 rise quiet 0 |
| delta_delay_ratio | 0.6428 | bus3_rc line1 fall opposite 2 |
| coupled delay, all rows | 4.1847 | bus3_rc line1 rise same 2 |
| Δd, all rows | 2.9876 | bus3_rc line1 rise same 2 |

The gated figures leave out 6 rows that an `xtalk:` row of signoff/pending holds: bus8 line4 rise same 7 (xtalk:XOR2xp5_ASAP7_75t_SL/A-Y/B=1/same-7), bus8 line4 fall same 7 (xtalk:XOR2xp5_ASAP7_75t_SL/A-Y/B=1/same-7), bus3_rc line1 rise same 1 (xtalk:NAND2xp5_ASAP7_75t_L/A-Y/B=1/same-1), bus3_rc line1 rise same 2 (xtalk:NAND2xp5_ASAP7_75t_L/A-Y/B=1/same-2), bus3_rc line1 fall same 1 (xtalk:NAND2xp5_ASAP7_75t_L/A-Y/B=1/same-1), bus3_rc line1 fall same 2 (xtalk:NAND2xp5_ASAP7_75t_L/A-Y/B=1/same-2).

34 rows, 4 of them a glitch past the threshold in both. The decks took 6553.0 core-seconds, 54.6 min on 2 cores, against the 12 min on 2 cores that the plan gives this proof and the glitch proof together.

| bus | net | edge | mode | count | ngspice τ ps | ngspice ps | ours τ ps | ours ps | ratio | ngspice Δd ps | our Δd ps | Δd ratio | decks |
| --- | --- | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| bus8 | line4 | rise | quiet | 0 | - | 304.15 | - | 302.39 | 0.116 | -57.93 | -58.39 | 0.158 | 1 |
| bus8 | line4 | rise | same | 1 | -115.12 | 171.76 | -107.32 | 169.49 | 0.264 | -190.32 | -191.28 | 0.101 | 6 |
| bus8 | line4 | rise | opposite | 1 | 185.20 | 508.05 | 181.26 | 508.87 | 0.032 | 145.97 | 148.09 | 0.291 | 7 |
| bus8 | line4 | rise | same | 3 | -172.05 | 75.66 | -179.56 | 74.60 | 0.279 | -286.42 | -286.17 | 0.018 | 6 |
| bus8 | line4 | rise | opposite | 3 | 815.24 | 1079.10 | 828.71 | 1092.68 | 0.252 | 717.02 | 731.90 | 0.415 | 7 |
| bus8 | line4 | rise | same | 7 | -172.05 | -35.59 | -164.86 | -31.70 | 1.941 | -397.67 | -392.48 | 0.261 | 6 |
| bus8 | line4 | rise | opposite | 7 | 8537.52 | glitch | - | glitch | - | - | - | - | 1 |
| bus8 | line4 | fall | quiet | 0 | - | 236.59 | - | 235.84 | 0.064 | -63.66 | -63.92 | 0.081 | 1 |
| bus8 | line4 | fall | same | 1 | -116.87 | 130.32 | -109.19 | 128.81 | 0.232 | -169.93 | -170.95 | 0.120 | 6 |
| bus8 | line4 | fall | opposite | 1 | -19.76 | 367.87 | -27.73 | 366.70 | 0.063 | 67.62 | 66.94 | 0.199 | 7 |
| bus8 | line4 | fall | same | 3 | -195.97 | 42.44 | -193.69 | 41.57 | 0.413 | -257.81 | -258.20 | 0.030 | 6 |
| bus8 | line4 | fall | opposite | 3 | 353.11 | 622.41 | 327.21 | 617.36 | 0.162 | 322.16 | 317.60 | 0.283 | 7 |
| bus8 | line4 | fall | same | 7 | -248.40 | -165.31 | -236.35 | -157.16 | 0.987 | -465.57 | -456.92 | 0.371 | 6 |
| bus8 | line4 | fall | opposite | 7 | 7145.64 | glitch | - | glitch | - | - | - | - | 1 |
| bus3_rc | line1 | rise | quiet | 0 | - | 57.97 | - | 56.76 | 0.419 | -2.68 | -2.88 | 0.104 | 1 |
| bus3_rc | line1 | rise | same | 1 | -32.56 | 32.39 | -39.20 | 30.07 | 1.163 | -28.26 | -29.58 | 0.660 | 6 |
| bus3_rc | line1 | rise | opposite | 1 | 24.98 | 89.33 | 27.30 | 88.11 | 0.275 | 28.68 | 28.46 | 0.110 | 7 |
| bus3_rc | line1 | rise | same | 2 | -46.53 | 11.36 | -52.46 | 2.99 | 4.185 | -49.29 | -56.66 | 2.988 | 6 |
| bus3_rc | line1 | rise | opposite | 2 | 83.44 | 143.53 | 83.62 | 142.96 | 0.079 | 82.88 | 83.32 | 0.105 | 7 |
| bus3_rc | line1 | fall | quiet | 0 | - | 49.50 | - | 48.83 | 0.270 | -3.02 | -3.12 | 0.047 | 1 |
| bus3_rc | line1 | fall | same | 1 | -40.77 | 25.93 | -45.03 | 24.26 | 0.834 | -26.60 | -27.69 | 0.547 | 6 |
| bus3_rc | line1 | fall | opposite | 1 | 15.32 | 76.78 | 16.80 | 76.21 | 0.150 | 24.26 | 24.26 | 0.002 | 7 |
| bus3_rc | line1 | fall | same | 2 | -55.05 | 5.93 | -59.11 | 0.05 | 2.939 | -46.60 | -51.90 | 2.277 | 6 |
| bus3_rc | line1 | fall | opposite | 2 | 66.43 | 122.16 | 67.93 | 123.83 | 0.272 | 69.64 | 71.87 | 0.643 | 7 |
| bus5 | line2 | rise | quiet | 0 | - | 119.44 | - | 119.00 | 0.074 | -9.41 | -9.61 | 0.100 | 1 |
| bus5 | line2 | rise | same | 1 | -27.94 | 52.19 | -27.77 | 51.65 | 0.209 | -76.65 | -76.96 | 0.080 | 6 |
| bus5 | line2 | rise | opposite | 1 | 144.11 | 215.73 | 140.20 | 216.64 | 0.085 | 86.89 | 88.04 | 0.265 | 7 |
| bus5 | line2 | rise | same | 4 | -94.89 | -56.42 | -95.73 | -56.96 | 0.193 | -185.27 | -185.57 | 0.033 | 6 |
| bus5 | line2 | rise | opposite | 4 | 2769.66 | glitch | - | glitch | - | - | - | - | 1 |
| bus5 | line2 | fall | quiet | 0 | - | 100.19 | - | 100.04 | 0.030 | -10.27 | -10.41 | 0.069 | 1 |
| bus5 | line2 | fall | same | 1 | -34.54 | 45.13 | -33.78 | 44.75 | 0.167 | -65.33 | -65.69 | 0.111 | 6 |
| bus5 | line2 | fall | opposite | 1 | 105.23 | 172.16 | 101.41 | 173.95 | 0.208 | 61.70 | 63.51 | 0.585 | 7 |
| bus5 | line2 | fall | same | 4 | -111.74 | -71.63 | -112.02 | -71.61 | 0.006 | -182.09 | -182.06 | 0.004 | 6 |
| bus5 | line2 | fall | opposite | 4 | 2281.93 | glitch | - | glitch | - | - | - | - | 1 |
