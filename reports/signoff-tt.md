# Sign-off of the tt Liberty

Written by `rumble-couple report --out reports` (src/prove/report.rs), after `.ci/run` on a clean clone on 8 cores, from build/signoff/rumble_couple/report.json and
models/reference.tt.csv of `signoff run signoff/rumble_couple.toml` (signoff 1.6c), and from
build/lib/tt/characterise*.json of `rumble-couple characterise`.

- commit: 37907f4c062a8637e2d84d32c526aa68f74731c4
- verdict: SIGNOFF OPEN

| check | status | items | passed | open | failed |
| --- | --- | --- | --- | --- | --- |
| arcs | pass | 26 | 26 | 0 | 0 |
| faults | n/a | 0 | 0 | 0 | 0 |
| goals | n/a | 0 | 0 | 0 | 0 |
| liberty | open | 14 | 10 | 0 | 4 |
| lock | n/a | 0 | 0 | 0 | 0 |
| logic | pass | 2 | 2 | 0 | 0 |
| rebuilt | pass | 1 | 1 | 0 | 0 |
| reference | pass | 1 | 1 | 0 | 0 |
| spec | n/a | 0 | 0 | 0 | 0 |

Items not passed (the verdict above says whether each stands on signoff/pending):

- liberty: NAND2xp5_ASAP7_75t_L/tt/present (fail)
- liberty: AOI22xp5_ASAP7_75t_SL/tt/present (fail)
- liberty: XOR2xp5_ASAP7_75t_SL/tt/present (fail)
- liberty: MAJIxp5_ASAP7_75t_R/tt/present (fail)

## Accuracy

- worst arcs error (table against signoff's ngspice run): -1.79 % (49.69 ps against 50.60 ps), INVx1_ASAP7_75t_R/tt/slew/A-Y/fall/between
- reference median (signoff's figure kit_median_error_tt_plain_pct): 2.62 % over 1352 entries

| cell | arcs items | worst arcs error | reference entries | median abs. reference error | own-kit mean |
| --- | --- | --- | --- | --- | --- |
| BUFx8_ASAP7_75t_R | 8 | -1.23 % (slew/A-Y/fall) | 676 | 2.51 % | +2.19 % |
| INVx1_ASAP7_75t_R | 8 | -1.79 % (slew/A-Y/fall/between) | 676 | 2.69 % | +0.41 % |

Histogram of the signed reference errors: reference-errors-tt.txt and reference-errors-tt.svg.

```
           < -10 %      2  #
       -10 to -9 %      4  #
        -9 to -8 %     15  ####
        -8 to -7 %     18  ####
        -7 to -6 %     26  ######
        -6 to -5 %     23  #####
        -5 to -4 %     44  ##########
        -4 to -3 %     38  #########
        -3 to -2 %     72  ################
        -2 to -1 %     55  ############
        -1 to +0 %     88  ####################
        +0 to +1 %    101  ######################
        +1 to +2 %    219  ################################################
        +2 to +3 %    230  ##################################################
        +3 to +4 %    219  ################################################
        +4 to +5 %    121  ###########################
        +5 to +6 %     17  ####
        +6 to +7 %     11  ###
        +7 to +8 %     11  ###
        +8 to +9 %      5  ##
       +9 to +10 %      8  ##
          >= +10 %     25  ######
```

## Characterisation

- from an empty cache: 976 decks, 976 ngspice runs, 67.0 s on 8 workers (8 cores)
- the latest run: 976 decks, 0 ngspice runs, 976 from the cache, 0 recomputed, 0.2 s
- interpolation between the grid points against the project's ngspice (design review R12, bound 1 %): 192 points, worst -0.77 % at INVx1_ASAP7_75t_R cell_fall slew 273.150 ps load 3.4765 fF
