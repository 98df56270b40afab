# Coupled-delay proof: cost before and after

The proof's decks were rebuilt as one bus a deck, each copy a transient of its own in the control section, with
the window and step sized from each switching line's expected edge, a 100 pA current tolerance, the grid and each
round of the τ search a deck of its own, and the pool starting the longest decks first (review rows O21 and O22).
Rows, counts and edges are the same 34 in every run below.

| run | decks | ngspice processor s | core-seconds of wall | wall s | coupled_delay_ratio | delta_delay_ratio |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| before: `prove coupled-delay --jobs 6` at 6b409d3, clean cache, loaded machine | 170 | 5260.1 | 8524.7 | 2479.7 | 0.4186 | 0.6428 |
| after: `prove coupled-delay --jobs 4` at 3dedebb, clean cache, load 7.7 to 6.2 | 178 | 607.5 | 611.3 | 158.6 | 0.4554 | 0.5269 |
| after: the .ci/run of 91c010f on a clean clone, under `signoff run` beside the four other proofs | 178 | 729.4 | 2463.8 | 317.9 | 0.5792 | 0.5939 |
| after: the .ci/run of 457d3b8 on a clean clone, the calculator on the reduced network, under `signoff run` beside the four other proofs | 178 | 737.4 | 1821.1 | 235.3 | 0.6085 | 0.6032 |

The before run's gated ratios leave out six same-direction rows that `xtalk:` rows of signoff/pending held (up
to 4.18 of the bound); no row is held in the runs after. The gated figures of the .ci/runs of 91c010f and
457d3b8 are the calculator's after its own search follows a jump (O31) and the held-curve driver's ramp (O30),
the last on the reduced network (R27). Under `signoff run` five proofs start their pools side by side on 8
cores, so the wall core-seconds there count the wait; the budget of architecture §12 (900 a coupled proof) is
judged on processor seconds. The cost by row, by round of the search and the schedule of the last run are in
coupled-delay-proof.md and coupled-delay-cost.csv.
