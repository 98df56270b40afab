# Sign-off of the tt Liberty

Written by `rumble-couple report` (src/prove/report.rs) from build/signoff/rumble_couple/report.json and
models/reference.tt.csv of `signoff run signoff/rumble_couple.toml` (signoff 1.6c), and from
build/lib/tt/characterise*.json of `rumble-couple characterise`.

- commit: 4ead6a50732949b0bdf39327cbd564f886875da8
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

- worst arcs error (table against signoff's ngspice run): -1.27 % (21.09 ps against 21.36 ps), BUFx8_ASAP7_75t_R/tt/slew/A-Y/rise/between
- reference median (signoff's figure kit_median_error_tt_plain_pct): 2.60 % over 1352 entries

| cell | arcs items | worst arcs error | reference entries | median abs. reference error | own-kit mean |
| --- | --- | --- | --- | --- | --- |
| BUFx8_ASAP7_75t_R | 8 | -1.27 % (slew/A-Y/rise/between) | 676 | 2.51 % | +2.20 % |
| INVx1_ASAP7_75t_R | 8 | -1.15 % (slew/A-Y/rise/between) | 676 | 2.70 % | +0.41 % |

Histogram of the signed reference errors: reference-errors-tt.txt and reference-errors-tt.svg.

```
           < -10 %      2  #
       -10 to -9 %      4  #
        -9 to -8 %     14  ####
        -8 to -7 %     18  ####
        -7 to -6 %     26  ######
        -6 to -5 %     21  #####
        -5 to -4 %     47  ###########
        -4 to -3 %     35  ########
        -3 to -2 %     73  ################
        -2 to -1 %     58  #############
        -1 to +0 %     86  ###################
        +0 to +1 %    101  ######################
        +1 to +2 %    217  ################################################
        +2 to +3 %    230  ##################################################
        +3 to +4 %    221  #################################################
        +4 to +5 %    122  ###########################
        +5 to +6 %     17  ####
        +6 to +7 %     12  ###
        +7 to +8 %     10  ###
        +8 to +9 %      5  ##
       +9 to +10 %      8  ##
          >= +10 %     25  ######
```

## Characterisation

- from an empty cache: 1688 decks, 1688 ngspice runs, 438.4 core-seconds in ngspice, 79.9 s on 8 workers (8 cores)
- the latest run: 1688 decks, 0 ngspice runs, 1688 from the cache, 0 recomputed, 0.2 s

| stage (empty cache) | decks | ngspice runs | core-seconds |
| --- | --- | --- | --- |
| grid | 1224 | 1224 | 305.6 |
| between the points | 96 | 96 | 18.7 |
| reference step | 8 | 8 | 30.2 |
| energy | 352 | 352 | 83.4 |
| pin capacitance | 4 | 4 | 0.4 |
| leakage | 4 | 4 | 0.1 |

| cell | slew points | loads | load points |
| --- | --- | --- | --- |
| BUFx8_ASAP7_75t_R | 15 | 0.2546 to 368.6 fF | 22 |
| INVx1_ASAP7_75t_R | 15 | 0.2546 to 92.16 fF | 18 |

- between the grid points (design review R12, R17; bound max(1 % of ngspice, 0.05 ps)): 192 middles in the first round, 192 checks in all, 0 points added; worst of the first round: INVx1_ASAP7_75t_R A->Y cell_fall slew 546.200 ps load 9.8330 fF: -1.2524 ps against 1.5621 ps allowed
- arcs left out of the library: none
- timestep (design review R18): each corner again at a 0.05 ps step, worst 0.1539 % (limit 0.2 %)

| arc | edge | slew_ps | load_ff | step_ps | delay_ps | reference_delay_ps | delay_error_pct | out_slew_ps | reference_out_slew_ps | out_slew_error_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R A->Y | rise | 5.0000 | 0.25460 | 0.11354 | 4.72330 | 4.72360 | -0.0064 | 4.77990 | 4.77900 | 0.0188 |
| INVx1_ASAP7_75t_R A->Y | rise | 640.0000 | 92.16000 | 16.00000 | 583.95400 | 584.07700 | -0.0211 | 854.20300 | 853.80800 | 0.0463 |
| INVx1_ASAP7_75t_R A->Y | fall | 5.0000 | 0.25460 | 0.08954 | 4.31880 | 4.31900 | -0.0046 | 3.76930 | 3.76830 | 0.0265 |
| INVx1_ASAP7_75t_R A->Y | fall | 640.0000 | 92.16000 | 16.00000 | 519.28400 | 519.41900 | -0.0260 | 680.21000 | 679.75500 | 0.0669 |
| BUFx8_ASAP7_75t_R A->Y | rise | 5.0000 | 0.25460 | 0.12500 | 18.17720 | 18.17820 | -0.0055 | 7.42490 | 7.42330 | 0.0216 |
| BUFx8_ASAP7_75t_R A->Y | rise | 640.0000 | 368.60000 | 11.17277 | 307.21900 | 306.74700 | 0.1539 | 447.42900 | 447.35600 | 0.0163 |
| BUFx8_ASAP7_75t_R A->Y | fall | 5.0000 | 0.25460 | 0.12500 | 20.62690 | 20.62810 | -0.0058 | 8.19680 | 8.19440 | 0.0293 |
| BUFx8_ASAP7_75t_R A->Y | fall | 640.0000 | 368.60000 | 8.73740 | 290.73000 | 290.52800 | 0.0695 | 350.60300 | 350.33500 | 0.0765 |
