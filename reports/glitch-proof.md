# Glitch proof

Written by the glitch proof (src/prove/glitch.rs), run as `rumble-couple prove glitch --liberty build/lib/tt/rumble_couple_tt.lib --build build` at commit 457d3b8, 58 decks, 226 copies, 56 ngspice runs, 807.9 core-seconds (227.4 CPU seconds) in ngspice on 8 workers (8 cores), 159.1 s in all.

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
| glitch_error_mv | 7.44 | bus5 line2 bump with 4 |
| ours less ngspice at our offsets, largest in size (not gated) | 6.65 | bus5 line2 bump with 4 |
| ngspice at our offsets less its own largest, most (not gated) | 1.54 | bus8 line4 dip with 7 |

Every one of the 26 rows lies within the bound.

Offsets are each aggressor's input threshold crossing, nearest first, from the nearest's. The error is ours less ngspice's.

| bus | victim | polarity | count | ngspice mV | ngspice offsets ps | ngspice at our offsets mV | ours mV | our offsets ps | error mV | decks | copies |
| --- | --- | --- | ---: | ---: | --- | ---: | ---: | --- | ---: | ---: | ---: |
| bus2 | line0 | dip | 1 | 190.47 | 0.0 | - | 184.63 | 0.0 | -5.84 | 1 | 1 |
| bus2 | line0 | bump | 1 | 158.53 | 0.0 | - | 155.67 | 0.0 | -2.86 | 1 | 1 |
| bus2_pf | line0 | dip | 1 | 190.47 | 0.0 | - | 184.63 | 0.0 | -5.84 | 1 | 1 |
| bus2_pf | line0 | bump | 1 | 158.53 | 0.0 | - | 155.67 | 0.0 | -2.86 | 1 | 1 |
| bus3_rc | line1 | dip | 1 | 129.53 | 0.0 | - | 128.64 | 0.0 | -0.89 | 1 | 1 |
| bus3_rc | line1 | dip | 2 | 266.30 | 0.0 0.0 | 266.30 | 262.33 | 0.0 0.0 | -3.98 | 3 | 14 |
| bus3_rc | line1 | bump | 1 | 125.93 | 0.0 | - | 125.82 | 0.0 | -0.12 | 1 | 1 |
| bus3_rc | line1 | bump | 2 | 257.80 | 0.0 0.0 | 257.80 | 255.81 | 0.0 0.0 | -1.99 | 3 | 14 |
| bus5 | line2 | dip | 1 | 178.74 | 0.0 | - | 177.07 | 0.0 | -1.67 | 1 | 1 |
| bus5 | line2 | dip | 2 | 358.66 | 0.0 0.0 | 358.56 | 361.28 | 0.0 0.0 | 2.62 | 3 | 14 |
| bus5 | line2 | dip | 4 | 488.04 | 0.0 0.0 17.3 17.3 | 489.18 | 493.95 | 0.0 0.0 19.4 19.4 | 5.91 | 3 | 16 |
| bus5 | line2 | bump | 1 | 165.49 | 0.0 | - | 163.99 | 0.0 | -1.50 | 1 | 1 |
| bus5 | line2 | bump | 2 | 335.20 | 0.0 0.0 | 335.20 | 335.14 | 0.0 0.0 | -0.06 | 3 | 14 |
| bus5 | line2 | bump | 4 | 461.61 | 0.0 0.0 16.4 16.4 | 462.40 | 469.05 | 0.0 0.0 18.3 18.3 | 7.44 | 3 | 16 |
| bus5_mixed | line2 | dip | 1 | 98.93 | 0.0 | - | 98.68 | 0.0 | -0.25 | 1 | 1 |
| bus5_mixed | line2 | dip | 2 | 227.92 | 0.0 -2.5 | 227.96 | 229.16 | 0.0 -1.4 | 1.24 | 3 | 14 |
| bus5_mixed | line2 | dip | 4 | 412.87 | 0.0 -1.7 37.4 33.4 | 412.59 | 408.45 | 0.0 8.5 42.8 38.7 | -4.42 | 3 | 16 |
| bus5_mixed | line2 | bump | 1 | 83.02 | 0.0 | - | 82.62 | 0.0 | -0.40 | 1 | 1 |
| bus5_mixed | line2 | bump | 2 | 192.21 | 0.0 9.3 | 192.40 | 192.71 | 0.0 5.9 | 0.50 | 3 | 14 |
| bus5_mixed | line2 | bump | 4 | 378.54 | 0.0 8.5 57.0 53.0 | 378.22 | 378.26 | 0.0 18.2 61.1 57.4 | -0.28 | 3 | 16 |
| bus8 | line4 | dip | 1 | 132.41 | 0.0 | - | 133.69 | 0.0 | 1.29 | 1 | 1 |
| bus8 | line4 | dip | 2 | 256.53 | 0.0 -99.5 | 256.61 | 259.81 | 0.0 -90.6 | 3.28 | 3 | 14 |
| bus8 | line4 | dip | 7 | 472.56 | 0.0 -99.5 72.5 101.7 152.2 126.1 167.0 | 474.10 | 479.48 | 0.0 -57.8 113.0 117.0 167.7 162.2 178.8 | 6.92 | 3 | 19 |
| bus8 | line4 | bump | 1 | 107.51 | 0.0 | - | 108.17 | 0.0 | 0.66 | 1 | 1 |
| bus8 | line4 | bump | 2 | 201.89 | 0.0 -133.9 | 201.93 | 204.43 | 0.0 -131.0 | 2.54 | 3 | 14 |
| bus8 | line4 | bump | 7 | 414.30 | 0.0 -133.9 110.5 110.9 192.8 162.5 197.3 | 415.73 | 419.78 | 0.0 -46.5 123.8 120.8 199.9 175.3 208.4 | 5.48 | 3 | 19 |

## The 20 mV budget's shares

The shares are measured at bus5 line2 bump with 1, whose error is typical of the proof's rows and not its best. The aggressor
waveform's share is the calculator's glitch with each aggressor on its own driver model, less the same with
each aggressor's driver pin forced through 1 Ω to ngspice's own driver-pin waveform from the deck below.
The holding current's share is measured the same way at the victim's driver pin, with ngspice's held driver-pin
waveform in place of the victim's holding model. We take this over the DC current through the node impedance
because it keeps the model's capacitances and Miller charge in the share, and its only assumption is the
forced pin. The sections and timestep share is ngspice's own glitch at twice the deck's sections and half
its step, less the deck's. The margin is what the three leave of 20 mV. No share is gated.

| share | measured mV | planned mV |
| --- | ---: | ---: |
| aggressor waveform | -0.83 | 8.00 |
| holding current | -0.40 | 6.00 |
| sections and timestep | -0.21 | 3.00 |
| margin | 18.56 | 3.00 |

The calculator's error at the point is -1.82 mV, and with both drivers forced -0.86 mV. Every share lies within its plan.

| run | glitch mV |
| --- | ---: |
| calculator, every driver its own model | 163.67 |
| calculator, aggressor pins forced to ngspice's | 164.50 |
| calculator, victim pin forced to ngspice's | 164.07 |
| calculator, both forced | 164.63 |
| ngspice, the deck's sections and step | 165.49 |
| ngspice, twice the sections | 165.64 |
| ngspice, half the step | 165.13 |
| ngspice, twice the sections and half the step | 165.28 |

The proof's own row gave 163.99 mV for the calculator and 165.49 mV for ngspice. Each deck is the proof's copy at ngspice's offsets with one change:

- bus bus5 victim line2 bump; aggressors line1; offsets ps 0, its driver pins sampled (0.7 CPU seconds)
- bus bus5 victim line2 bump; aggressors line1; offsets ps 0, twice the sections (0.4 CPU seconds)
- bus bus5 victim line2 bump; aggressors line1; offsets ps 0, half the step (0.6 CPU seconds)
- bus bus5 victim line2 bump; aggressors line1; offsets ps 0, twice the sections and half the step (0.7 CPU seconds)

## Cost

The 58 decks (226 copies) took 227.4 processor seconds and 807.9 core-seconds of wall time, against the 200 decks and 900 core-seconds that architecture §12 gives this proof. The budget is judged on the processor seconds, which other work on the machine stretches far less than the wall time; its load average was 1.90 when the proof started and 21.30 when it ended.

The 56 ngspice runs took 148.5 s from the first start to the last end. The last deck to start (bus bus5 victim line2 bump; aggressors line1; offsets ps 0) began at 146.4 s and ended at 148.3 s; one run went on alone for the last 0.1 s, and fewer runs than workers for the last 73.8 s.

| stage | decks | copies | core-seconds | CPU s |
| --- | ---: | ---: | ---: | ---: |
| alone | 26 | 72 | 260.0 | 63.8 |
| grid | 14 | 98 | 379.7 | 107.8 |
| round 1 | 14 | 56 | 161.7 | 53.3 |
| all | 54 | 226 | 801.4 | 224.8 |

The coupled-delay proof was not in this run, so its decks and core-seconds are not beside these.

## Reduced against exact

The worst rows are searched again on the whole coupled network at the fixed step (`--exact`), which the reduced network must meet. These figures are reported and not gated.

| figure | row | reduced mV | exact mV | difference mV | difference % |
| --- | --- | ---: | ---: | ---: | ---: |
| glitch, worst row | bus5 line2 bump with 4 | 469.049 | 468.845 | 0.2044 | 0.0436 |
| glitch, the bus's worst row | bus2 line0 dip with 1 | 184.632 | 183.679 | 0.9526 | 0.5186 |
| glitch, the bus's worst row | bus2_pf line0 dip with 1 | 184.632 | 183.679 | 0.9526 | 0.5186 |
| glitch, the bus's worst row | bus3_rc line1 dip with 2 | 262.326 | 262.261 | 0.0655 | 0.0250 |
| glitch, the bus's worst row | bus5_mixed line2 dip with 4 | 408.453 | 408.402 | 0.0515 | 0.0126 |
| glitch, the bus's worst row | bus8 line4 dip with 7 | 479.476 | 479.335 | 0.1407 | 0.0294 |
