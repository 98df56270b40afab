# Glitch proof

Written by the glitch proof (src/prove/glitch.rs), run as `rumble-couple prove glitch --liberty liberty/rumble_couple_tt.lib --build scratch/clean2 --jobs 4` at commit 5f2e958, 54 decks, 226 copies, 54 ngspice runs, 176.7 core-seconds (176.2 CPU seconds) in ngspice on 4 workers (8 cores), 55.7 s in all.

Each case of tests/cases/glitch/cases.toml names a bus of tests/cases/bus/, a victim line and aggressor counts,
nearest first. The victim is held at a rail, high against falling aggressors (a dip) and low against rising
ones (a bump), and every other line rests at the victim's level. The calculator reads the SPEF, Verilog and
nets file that `rumble-couple bus` writes (bus2_pf's SPEF in pF) and gives the largest glitch of its own
search: each aggressor alone, the lone peaks aligned at the worst receiver pin, then coordinate passes over
every aggressor's offset. ngspice runs the kit cells on every line's ladder with each coupling between its two
lines, built from the bus description, the victim's input held at the rail that holds its line there. Its own
search runs every aggressor alone in one deck, one copy each, and shifts each so that its peak at the worst pin
of their sum falls on the nearest aggressor's. A grid of 7 copies in one deck then moves every aggressor but the
nearest together against it, over 4 slews of the slowest of them, and 4 copies split the grid's steps on
either side of its largest in one more deck. A largest at the grid's edge widens the grid by its own width, at
most twice, or fails the proof. With one aggressor the lone copy is the row, because an offset only moves its
glitch in time. A peak is the largest distance of a receiver pin from the rail over the copy's window, and the
row's figure is its worst pin. The lone deck carries one more copy at the calculator's own offsets, which
ngspice never searches from; it shows how much of an error is the calculator's search and how much its
waveforms. Where ngspice gives more at our offsets than at its own largest, its one-offset search has
fallen short of the calculator's, and the error is that much larger than the calculator's own.

The calculator's largest glitch is held to ngspice's own largest within 20 mV.

| figure | value | where |
| --- | ---: | --- |
| glitch_error_mv | 7.24 | bus5 line2 bump with 4 |
| ours less ngspice at our offsets, largest in size (not gated) | 6.67 | bus5 line2 bump with 4 |
| ngspice at our offsets less its own largest, most (not gated) | 1.65 | bus8 line4 dip with 7 |

Every one of the 26 rows lies within the bound.

Offsets are each aggressor's input threshold crossing, nearest first, from the nearest's. The error is ours less ngspice's.

| bus | victim | polarity | count | ngspice mV | ngspice offsets ps | ngspice at our offsets mV | ours mV | our offsets ps | error mV | decks | copies |
| --- | --- | --- | ---: | ---: | --- | ---: | ---: | --- | ---: | ---: | ---: |
| bus2 | line0 | dip | 1 | 190.47 | 0.0 | - | 183.68 | 0.0 | -6.79 | 1 | 1 |
| bus2 | line0 | bump | 1 | 158.53 | 0.0 | - | 155.36 | 0.0 | -3.17 | 1 | 1 |
| bus2_pf | line0 | dip | 1 | 190.47 | 0.0 | - | 183.68 | 0.0 | -6.79 | 1 | 1 |
| bus2_pf | line0 | bump | 1 | 158.53 | 0.0 | - | 155.36 | 0.0 | -3.17 | 1 | 1 |
| bus3_rc | line1 | dip | 1 | 129.53 | 0.0 | - | 128.61 | 0.0 | -0.92 | 1 | 1 |
| bus3_rc | line1 | dip | 2 | 266.30 | 0.0 0.0 | 266.30 | 262.26 | 0.0 0.0 | -4.04 | 3 | 14 |
| bus3_rc | line1 | bump | 1 | 125.93 | 0.0 | - | 125.79 | 0.0 | -0.14 | 1 | 1 |
| bus3_rc | line1 | bump | 2 | 257.80 | 0.0 0.0 | 257.80 | 255.75 | 0.0 0.0 | -2.04 | 3 | 14 |
| bus5 | line2 | dip | 1 | 178.74 | 0.0 | - | 176.88 | 0.0 | -1.86 | 1 | 1 |
| bus5 | line2 | dip | 2 | 358.66 | 0.0 0.0 | 358.56 | 361.15 | 0.0 0.0 | 2.49 | 3 | 14 |
| bus5 | line2 | dip | 4 | 488.04 | 0.0 0.0 17.3 17.3 | 489.21 | 493.91 | 0.0 0.0 19.7 19.7 | 5.88 | 3 | 16 |
| bus5 | line2 | bump | 1 | 165.49 | 0.0 | - | 163.67 | 0.0 | -1.82 | 1 | 1 |
| bus5 | line2 | bump | 2 | 335.20 | 0.0 0.0 | 335.20 | 334.91 | 0.0 0.0 | -0.29 | 3 | 14 |
| bus5 | line2 | bump | 4 | 461.61 | 0.0 0.0 16.4 16.4 | 462.18 | 468.84 | 0.0 0.0 17.8 17.8 | 7.24 | 3 | 16 |
| bus5_mixed | line2 | dip | 1 | 98.93 | 0.0 | - | 98.65 | 0.0 | -0.28 | 1 | 1 |
| bus5_mixed | line2 | dip | 2 | 227.92 | 0.0 -2.5 | 227.96 | 229.16 | 0.0 -1.5 | 1.24 | 3 | 14 |
| bus5_mixed | line2 | dip | 4 | 412.87 | 0.0 -1.7 37.4 33.4 | 412.53 | 408.40 | 0.0 8.4 42.8 38.8 | -4.47 | 3 | 16 |
| bus5_mixed | line2 | bump | 1 | 83.02 | 0.0 | - | 82.49 | 0.0 | -0.53 | 1 | 1 |
| bus5_mixed | line2 | bump | 2 | 192.21 | 0.0 9.3 | 192.38 | 192.66 | 0.0 7.0 | 0.45 | 3 | 14 |
| bus5_mixed | line2 | bump | 4 | 378.54 | 0.0 8.5 57.0 53.0 | 378.12 | 378.01 | 0.0 19.2 62.2 58.5 | -0.54 | 3 | 16 |
| bus8 | line4 | dip | 1 | 132.41 | 0.0 | - | 133.63 | 0.0 | 1.22 | 1 | 1 |
| bus8 | line4 | dip | 2 | 256.53 | 0.0 -99.5 | 256.62 | 259.31 | 0.0 -90.7 | 2.78 | 3 | 14 |
| bus8 | line4 | dip | 7 | 472.56 | 0.0 -99.5 72.5 101.7 152.2 126.1 167.0 | 474.20 | 478.97 | 0.0 -57.8 112.8 127.3 167.5 162.1 178.6 | 6.42 | 3 | 19 |
| bus8 | line4 | bump | 1 | 107.51 | 0.0 | - | 108.13 | 0.0 | 0.62 | 1 | 1 |
| bus8 | line4 | bump | 2 | 201.89 | 0.0 -133.9 | 201.86 | 203.77 | 0.0 -135.1 | 1.88 | 3 | 14 |
| bus8 | line4 | bump | 7 | 414.30 | 0.0 -133.9 110.5 110.9 192.8 162.5 197.3 | 415.88 | 417.82 | 0.0 -50.7 123.5 113.5 199.6 174.9 208.1 | 3.52 | 3 | 19 |

## Cost

The 54 decks (226 copies) took 176.2 processor seconds and 176.7 core-seconds of wall time, against the 200 decks and 900 core-seconds that architecture §12 gives this proof. The budget is judged on the processor seconds, which other work on the machine stretches far less than the wall time; its load average was 8.56 when the proof started and 5.68 when it ended.

The 54 ngspice runs took 44.3 s from the first start to the last end. The last deck to start (bus bus5_mixed victim line2 bump; aggressors line1; offsets ps 0) began at 44.1 s and ended at 44.3 s; one run went on alone for the last 0.1 s, and fewer runs than workers for the last 0.2 s.

| stage | decks | copies | core-seconds | CPU s |
| --- | ---: | ---: | ---: | ---: |
| alone | 26 | 72 | 48.5 | 48.3 |
| grid | 14 | 98 | 86.6 | 86.4 |
| round 1 | 14 | 56 | 41.6 | 41.4 |
| all | 54 | 226 | 176.7 | 176.2 |

The coupled-delay proof ran in the same build folder, run as `rumble-couple prove coupled-delay --liberty liberty/rumble_couple_tt.lib --build scratch/clean2 --jobs 4` at commit 5f2e958, 178 decks, 178 ngspice runs, 657.1 core-seconds (633.6 CPU seconds) in ngspice on 4 workers (8 cores), 170.6 s in all. Its 178 decks and 657.1 core-seconds (633.6 CPU seconds) lie against the same 200 decks and 900 core-seconds that architecture §12 gives each coupled proof. Together the two ran 232 decks and 833.8 core-seconds (809.8 CPU seconds) of ngspice in 226.3 s, against 400 decks, 1800 core-seconds and 6 minutes on 8 cores.
