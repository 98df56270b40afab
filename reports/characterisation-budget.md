# Characterisation time of the six cells

The budget of architecture §12 is 25 minutes on 2 cores (50 core-minutes) for the six cells at one corner from
an empty cache. The six cells now take 2433.6 core-seconds, about 20.3 minutes on 2 cores. Before this change
they took 4086.2, about 34.1 minutes. Both figures come from `rumble-couple characterise` on an empty cache,
run one after the other on this machine's 8 cores with 8 workers and nothing else running: commit e201a36
first, then commit 176ba60 on a clean clone. Core-seconds are the summed wall time of the ngspice runs, each on
one thread, and the 2-core estimate is that sum over two cores. On this machine the same decks have taken up
to a third longer while other builds ran (5176.5 core-seconds for e201a36 earlier the same day), so only
figures from one quiet session are set side by side here.

| stage | decks before | runs before | core-s before | decks after | runs after | core-s after |
| --- | --- | --- | --- | --- | --- | --- |
| grid | 15027 | 15027 | 3298.0 | 18981 | 18981 | 1694.2 |
| between the points | 1952 | 1942 | 262.5 | 4527 | 4470 | 413.0 |
| reference step | 104 | 104 | 463.0 | 36 | 36 | 232.2 |
| pin capacitance | 26 | 26 | 1.7 | 55 | 55 | 5.3 |
| receiver capacitance | 468 | 468 | 59.0 | 611 | 611 | 87.2 |
| leakage | 36 | 36 | 0.9 | 36 | 36 | 0.9 |
| holding curves | 52 | 52 | 1.1 | 52 | 52 | 0.8 |
| all | 17665 | 17655 | 4086.2 | 24298 | 24241 | 2433.6 |
| on 2 cores | | | 34.1 min | | | 20.3 min |

The whole run took 539.7 s before and 329.1 s after, on 8 workers. The empty-cache characterisation of
`.ci/run` on a clean clone of 13de3a3 took 2857.2 core-seconds (23.8 minutes on 2 cores) for the same decks,
with the same Liberty. Both libraries pass `signoff run` with arcs and reference.

## What changed

The grid grew from 15 to 19 slews (5 to 2,560 ps in √2 steps), so that bus8's receiver ramps lie inside the
tables, and yet it costs half as much. The step is now a fiftieth of the output's expected edge, or of its
delay where that is shorter, and no longer of the input ramp as well. At a fast input into a heavy load the
old rule ran a 0.125 ps step over a 2 ns window (review table O1). The reference step now runs three corners a
cell and output edge (36 decks) where it ran the fast and slow corner of every arc (104 decks), and its worst
disagreement is 0.094 % against 0.154 % before.

Between the points costs more than before. The slews above 640 ps hold fall delays that cross zero behind slow
inputs into light loads, where the bound is 0.05 ps, and their cells need a third round of points (review
table O10). The charge decks double their window until the input current has settled (review table O9), which
adds 29 pin-capacitance decks and 117 receiver decks. The receiver tables follow the grid's 19 slews.

## Trials on the way

Each line is one `rumble-couple characterise` of the working tree during this change, with the cache of the
runs before it, so that only their outcomes and not their times are set down here.

| slews | step | rounds and split | outcome |
| --- | --- | --- | --- |
| √2 to 640 ps, doubling to 2,560 ps | 1/50 of the output edge | 2, one axis | the reference check fails: XOR2xp5 B rising (A low) at 2,560 ps and 92.16 fF is 0.291 % off in delay |
| the same | also tied to the delay, down to a quarter of the edge | 2, one axis | reference worst 0.066 %; six arcs left out, NAND2xp5 with both of its own, up to 0.197 ps off between the points |
| √2 to 2,560 ps | the same | 2, one axis | five arcs left out, up to 0.088 ps off |
| the same | tied to the delay down to half the edge | 3, one axis | no arc left out |
| the same | the same, with neighbour slews expected 2 % lower | 3, one axis | one arc left out (AOI22xp5 B1 with A1 low, A2 and B2 high), 0.0575 ps off where the load axis was split and the slew axis bends |
| the same | the same | 3, both axes where only their sum misses | no arc left out (the run above) |
| the same | the same | 2, both axes where only their sum misses | three arcs left out, up to 0.17 ps off |

Expecting the neighbour's slew 2 % lower cut the decks that ran twice from 2,119 to 57, because where the load
sets the output slew it can come out a little under the neighbour's (up to 1.5 % in the trial before it).
The one-axis split passed or missed by such small changes, so the split changed too. A delay floor at half the edge holds the reference corners with a
coarser step than a quarter would give where the delay is near zero, behind a slow input into a light load,
where the output edge is short and the window long.

## With the cache

The second `rumble-couple characterise` of `tests/run` serves every deck from the cache, makes no ngspice run
and writes the same bytes. A deck that ngspice stopped with "Timestep too small" is kept in the cache as that
failure, so the second run goes straight to its rerun at the shorter step.

## The CCS noise model

The CCS noise groups add 503 decks to a characterisation: 29 `dc_current` sweeps (one a stage), 58 Miller decks
(one a stage and edge of its output), 310 vector decks (four points a group and edge, and the first stage of
each of the three two-stage groups at its other 17 slews), 2 RC-tail decks and 104 proof decks (four a group
and edge: ramp and tail, rise and fall). They took 133.6 core-seconds in ngspice: 111.9 for the tables and
vectors, 0.7 for the tails and 21.0 for the proof. That is `rumble-couple characterise` at commit 67e0daa on
this machine's 8 cores with 8 workers, every other deck from the cache and the CCS noise decks taken out of
it; the run took 57.5 s in all and 186 CPU-seconds. The fits of the models took most of the other 52
CPU-seconds, BUFx8's two-stage fit about 35 of them on one core.

On 2 cores that is about 67 s of ngspice and, with BUFx8's fit the longest of the three two-stage fits that
run side by side, about 35 s of fitting: under 2 minutes beside the 20.3 minutes of the rest, within §12's 25.
`signoff run` fits the written models again in its `ccsn` bench, which runs the same decks from the cache.

The `.ci/run` on a clean clone of 9ea88ca characterised the six cells from an empty cache in 2434.5
core-seconds (131.5 of them for the CCS noise decks), 374.6 s on 8 workers, about 20.3 minutes on 2 cores. Its
second, cached characterisation took 34.1 s, nearly all of it the fits; the same cached run held to 2 cores
(`taskset -c 0,1`, 2 workers) took 34.0 s, because BUFx8's fit sets the time on any number of cores. That is
within the minute of §12 for a run with the cache.
