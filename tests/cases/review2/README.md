# Second plan review: ngspice decks

Three small plain ngspice decks. Each one answers one case of the second
review of "rumble-couple: architecture". The write-up is in
`doc/design_review.rst`. The decks use ideal elements only (R, C and PWL
sources, with each aggressor driver modelled as a Thevenin ramp). They use no
kit models, and VDD = 0.7 V. Every sweep has a fixed number of steps and is
run with `alterparam` + `reset` in a `.control` loop. Each deck runs on one
thread, writes no files and prints its figures as `name = number` lines.
Lines starting with `hand_` hold the hand calculation, worked out in the same
deck.

Run each deck from the repository root:

| deck | command | what it shows | run time |
| --- | --- | --- | --- |
| `case1_worst_tau.sp` | `ngspice -b tests/cases/review2/case1_worst_tau.sp` | Victim with T = 50 ps and an opposite aggressor that kicks it by 0.30 VDD. The aggressor time tau is swept over 241 steps of 0.5 ps. The last 50 % crossing grows with tau up to 1.61T and then drops to 0.69T. A stand-in whose kick is 20 mV low has its worst delay at 1.47T. At that tau the true circuit reads 1.53T (3.7 % apart), while the true worst is 1.61T (8.5 % more). One step later the two read 0.69T and 1.54T. | 1 to 2 s |
| `case2_glitch_alignment.sp` | `ngspice -b tests/cases/review2/case2_glitch_alignment.sp` | Quiet middle line between two unequal aggressors, each giving a bump of about 120 mV. With the inputs switched together, the peaks are 40 ps apart and the sum is 136 mV. The relative switching time is swept over 121 steps of 1 ps. At -40 ps the sum is 240 mV, above the 210 mV limit. | under 1 s |
| `case3_sdf_min.sp` | `ngspice -b tests/cases/review2/case3_sdf_min.sp` | Same victim with a same-direction aggressor that kicks it by 0.30 VDD. tau is swept over 141 steps of 0.5 ps. Switching together gives 16.2 ps. The smallest delay is 11.1 ps, at tau = 10 ps, so the simultaneous value is 5.1 ps too long for SDF min. | about 1 s |

The run times are wall-clock times with ngspice 45.

To keep only the figures:

```
ngspice -b tests/cases/review2/case1_worst_tau.sp 2>&1 | grep -E '^[a-z_0-9A-Z]+ = '
```
