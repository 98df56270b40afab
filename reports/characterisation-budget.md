# Characterisation time of INVx1 and BUFx8, and the estimate for six cells

Every figure below comes from `rumble-couple characterise` from an empty cache (a fresh `--build` folder) on
this machine's 8 cores with 8 workers. Core-seconds are the summed wall time of the ngspice runs, each on one
thread; for the run before the change, which did not count them, they are the user and system time of
`/usr/bin/time`, which holds the ngspice runs too (the two agree within 0.5 s on the runs after).

| run | commit | cells | decks | ngspice runs | core-seconds | wall |
| --- | --- | --- | --- | --- | --- | --- |
| before: 13 × 13 grid, step tied to the input ramp, long window | b7919a9 | INVx1, BUFx8 | 976 | 976 | 452.0 | 59.4 s |
| after: `.ci/run` on a clean clone | 4ead6a5 | INVx1, BUFx8 | 1688 | 1688 | 438.4 | 79.9 s |
| after, repeated on an idle machine | 4ead6a5 | INVx1, BUFx8 | 1688 | 1688 | 350.6 | 64.3 s |
| after, repeated on an idle machine | 4ead6a5 | INVx1 | 758 | 758 | 47.9 | 10.9 s |
| after, with the step tied to the output edge alone (a patch to stimulus.rs, not committed) | 4ead6a5 | INVx1, BUFx8 | 1816 | 1816 | 212.1 | 41.5 s |

The grid after the change holds 15 slews (5 to 640 ps) by 18 loads (0.2546 to 92.16 fF) for INVx1 and by 22
loads (to 368.6 fF) for BUFx8, against 13 by 13 before. The two runs of the same commit on 8 workers differ by
a quarter in core-seconds, so the figures carry that much noise from the machine. The wall time grows more
than the core-seconds because the grid runs in waves along its anti-diagonals, each point tied to a neighbour
already run (36 waves for BUFx8).

Per deck the idle runs give 0.0632 core-seconds for INVx1 (47.9 s over 758 decks) and 0.325 for BUFx8
(302.7 s over 930 decks). That is 0.60 and 0.48 of the means that architecture §12 lists for the old 7 × 7
grid (0.105 s and 0.673 s), because the windows are short.

## Six cells on 2 cores

The four cells to come have no decks yet, so their cost per deck is INVx1's measured 0.0632 core-seconds
scaled by the ratio of their means to INVx1's in architecture §12. Each timing group of an x1 cell takes
752 decks as INVx1 does (540 on the grid, 48 middles, 4 at the reference step, 160 for energy).

| cell | groups | ratio to INVx1 | core-seconds |
| --- | --- | --- | --- |
| INVx1_ASAP7_75t_R | 1 | 1 | 47.9 (measured) |
| BUFx8_ASAP7_75t_R | 1 | | 302.7 (measured) |
| NAND2xp5_ASAP7_75t_L | 2 | 1.47 | 140.5 |
| AOI22xp5_ASAP7_75t_SL | 12 | 2.51 | 1445.1 |
| XOR2xp5_ASAP7_75t_SL | 4 | 3.59 | 687.8 |
| MAJIxp5_ASAP7_75t_R | 6 | 3.22 | 925.1 |
| all | 26 | | 3549 |

That is 59 core-minutes, about 30 minutes on 2 cores against the 15 of §12, so the estimate is twice over.
The cost per deck is not the cause. The plan's row counts about 200 points a table, while the √2 lattice over
the range of design review R16 gives 270 for an x1 cell, and the energy tables (160 decks a group) and the
between-point middles come on top.

Two changes would bring it near the budget, and neither is made here:

- The step tied to the output edge alone. The fast-input, heavy-load points cost most: BUFx8 at 5 ps into
  368.6 fF takes 3.9 core-seconds at a 0.125 ps step and 0.11 at 11.2 ps, and both are within 0.04 % of a
  0.05 ps run (`cargo test --release --test timestep_corners -- --nocapture`). Over the two cells it saves
  40 % (350.6 against 212.1 core-seconds above), with the same 0.154 % worst at the reference step. The rule
  of design review R18 names the input ramp, so this is left for a change of the plan (review table, O1).
- The energy measures in the delay deck of the same point, which already runs in the same window. The
  energy stage took 83.4 of the 438.4 core-seconds of the CI run.

With both the estimate is about 15 minutes on 2 cores, at the budget. Until the budget holds, it stands on signoff/pending
as `plan:characterise-budget`.
