# Sign-off of the tt Liberty

Written by `rumble-couple report` (src/prove/report.rs) from build/signoff/rumble_couple/report.json and
models/reference.tt.csv of `signoff run signoff/rumble_couple.toml` (signoff 1.6c), and from
build/lib/tt/characterise*.json of `rumble-couple characterise`.

- commit: 62589b17ef50a7aee293cb93bbf894548480b496
- verdict: SIGNOFF PASS

| check | status | items | passed | open | failed |
| --- | --- | --- | --- | --- | --- |
| arcs | pass | 248 | 248 | 0 | 0 |
| faults | pass | 2 | 2 | 0 | 0 |
| goals | n/a | 0 | 0 | 0 | 0 |
| liberty | pass | 22 | 22 | 0 | 0 |
| lock | n/a | 0 | 0 | 0 | 0 |
| logic | pass | 6 | 6 | 0 | 0 |
| rebuilt | pass | 1 | 1 | 0 | 0 |
| reference | pass | 1 | 1 | 0 | 0 |
| spec | pass | 13 | 13 | 0 | 0 |

## Accuracy

- worst arcs error (table against signoff's ngspice run): 0.28 of the bound max(5 %, 2 ps), -30.07 ps against -30.63 ps (+1.81 %), AOI22xp5_ASAP7_75t_SL/tt/delay/B2-Y@A1&!A2&B1/fall/between
- reference median (signoff's figure kit_median_error_tt_plain_pct): 2.17 % over 19378 entries

| cell | arcs items | worst arcs error | reference entries | median abs. reference error | own-kit mean |
| --- | --- | --- | --- | --- | --- |
| AOI22xp5_ASAP7_75t_SL | 96 | 0.28 of the bound, +0.55 ps (delay/B2-Y@A1&!A2&B1/fall/between) | 9523 | 2.04 % | +6.93 % |
| BUFx8_ASAP7_75t_R | 8 | 0.06 of the bound, -0.12 ps (slew/A-Y/fall/between) | 676 | 2.51 % | +2.19 % |
| INVx1_ASAP7_75t_R | 8 | 0.21 of the bound, -1.19 ps (slew/A-Y/rise/between) | 676 | 2.70 % | +0.39 % |
| MAJIxp5_ASAP7_75t_R | 48 | 0.22 of the bound, -4.33 ps (slew/A-Y@!B&C/fall) | 4134 | 2.48 % | +1.40 % |
| NAND2xp5_ASAP7_75t_L | 16 | 0.22 of the bound, -0.57 ps (slew/A-Y@B/fall) | 1508 | 2.47 % | +1.71 % |
| XOR2xp5_ASAP7_75t_SL | 32 | 0.27 of the bound, -4.84 ps (slew/B-Y@A/fall/between) | 2834 | 1.67 % | +2.52 % |

The kit's delay is zero or negative at 27 entries (slow inputs into light loads, where the input crosses its threshold after the output). They are left out of the relative figures below; own and kit differ there by at most 4.53 ps.

Histogram of the signed reference errors: reference-errors-tt.txt and reference-errors-tt.svg.

```
           < -10 %     14  #
       -10 to -9 %     27  #
        -9 to -8 %     58  ##
        -8 to -7 %    116  ###
        -7 to -6 %    209  ####
        -6 to -5 %    407  ########
        -5 to -4 %    686  #############
        -4 to -3 %    899  ################
        -3 to -2 %   1206  ######################
        -2 to -1 %   1715  ###############################
        -1 to +0 %   2158  #######################################
        +0 to +1 %   2278  #########################################
        +1 to +2 %   2836  ##################################################
        +2 to +3 %   2374  ##########################################
        +3 to +4 %   1570  ############################
        +4 to +5 %    811  ###############
        +5 to +6 %    344  #######
        +6 to +7 %    215  ####
        +7 to +8 %    159  ###
        +8 to +9 %    123  ###
       +9 to +10 %    113  ##
          >= +10 %   1033  ###################
```

## Characterisation

- from an empty cache: 26508 decks, 26446 ngspice runs, 3163.3 core-seconds in ngspice, 434.8 s on 8 workers (8 cores)
- against architecture §12: 7.2 min of wall time (8 allowed) and 52.7 core-minutes of ngspice (50 allowed)
- the latest run: 26508 decks, 0 ngspice runs, 26508 from the cache, 0 recomputed, 4.0 s

| stage (empty cache) | decks | ngspice runs | core-seconds |
| --- | --- | --- | --- |
| grid | 18981 | 18981 | 2020.6 |
| between the points | 4527 | 4465 | 448.3 |
| reference step | 36 | 36 | 241.9 |
| energy | 1499 | 1499 | 155.0 |
| pin capacitance | 55 | 55 | 5.7 |
| receiver capacitance | 611 | 611 | 106.6 |
| leakage | 36 | 36 | 1.2 |
| holding curves | 52 | 52 | 1.2 |
| ccsn tables and vectors | 501 | 501 | 147.7 |
| ccsn rc tails | 2 | 2 | 0.8 |
| ccsn proof | 208 | 208 | 34.3 |

| cell | slew points | loads | load points |
| --- | --- | --- | --- |
| AOI22xp5_ASAP7_75t_SL | 19 | 0.18 to 92.16 fF | 19 |
| BUFx8_ASAP7_75t_R | 19 | 0.18 to 368.6 fF | 23 |
| INVx1_ASAP7_75t_R | 19 | 0.18 to 92.16 fF | 19 |
| MAJIxp5_ASAP7_75t_R | 19 | 0.18 to 92.16 fF | 19 |
| NAND2xp5_ASAP7_75t_L | 19 | 0.18 to 92.16 fF | 19 |
| XOR2xp5_ASAP7_75t_SL | 19 | 0.18 to 92.16 fF | 19 |

- between the grid points (design review R12, R17; bound max(1 % of ngspice, 0.05 ps)): 2496 middles in the first round, 3200 checks in all, 130 points added; worst of the first round: AOI22xp5_ASAP7_75t_SL B1->Y when A1 & !A2 & B2 cell_fall slew 772.600 ps load 2.4580 fF: -0.3598 ps against 0.0500 ps allowed
- left out of the library: ccsn:XOR2xp5_ASAP7_75t_SL/A-Y/B=0  left out: the CCS noise model of XOR2xp5_ASAP7_75t_SL A->Y when !B misses its proof: worst 1.455 of the 2 % bound
- left out of the library: ccsn:XOR2xp5_ASAP7_75t_SL/B-Y/A=0  left out: the CCS noise model of XOR2xp5_ASAP7_75t_SL B->Y when !A misses its proof: worst 2.708 of the 2 % bound
- left out of the library: ccsn:XOR2xp5_ASAP7_75t_SL/B-Y/A=1  left out: the CCS noise model of XOR2xp5_ASAP7_75t_SL B->Y when A misses its proof: worst 1.015 of the 2 % bound
- left out of the library: ccsn:MAJIxp5_ASAP7_75t_R/A-Y/B=0,C=1  left out: the CCS noise model of MAJIxp5_ASAP7_75t_R A->Y when !B & C misses its proof: worst 1.060 of the 2 % bound
- left out of the library: ccsn:MAJIxp5_ASAP7_75t_R/B-Y/A=0,C=1  left out: the CCS noise model of MAJIxp5_ASAP7_75t_R B->Y when !A & C misses its proof: worst 1.323 of the 2 % bound
- left out of the library: ccsn:MAJIxp5_ASAP7_75t_R/B-Y/A=1,C=0  left out: the CCS noise model of MAJIxp5_ASAP7_75t_R B->Y when A & !C misses its proof: worst 1.499 of the 2 % bound
- left out of the library: ccsn:MAJIxp5_ASAP7_75t_R/C-Y/A=0,B=1  left out: the CCS noise model of MAJIxp5_ASAP7_75t_R C->Y when !A & B misses its proof: worst 1.088 of the 2 % bound
- left out of the library: ccsn:MAJIxp5_ASAP7_75t_R/C-Y/A=1,B=0  left out: the CCS noise model of MAJIxp5_ASAP7_75t_R C->Y when A & !B misses its proof: worst 1.100 of the 2 % bound
- timestep (design review R18): each corner again at a 0.05 ps step, worst 0.0937 % (limit 0.2 %)

| arc | edge | slew_ps | load_ff | step_ps | delay_ps | reference_delay_ps | delay_error_pct | out_slew_ps | reference_out_slew_ps | out_slew_error_pct |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| INVx1_ASAP7_75t_R A->Y | rise | 5.0000 | 0.18000 | 0.08334 | 4.38650 | 4.38650 | 0.0000 | 4.15970 | 4.15940 | 0.0072 |
| INVx1_ASAP7_75t_R A->Y | rise | 2560.0000 | 92.16000 | 18.93420 | 1132.26000 | 1132.30000 | -0.0035 | 1259.52000 | 1258.90000 | 0.0492 |
| INVx1_ASAP7_75t_R A->Y | rise | 5.0000 | 92.16000 | 7.11375 | 377.42700 | 377.44200 | -0.0040 | 820.19340 | 820.18720 | 0.0008 |
| INVx1_ASAP7_75t_R A->Y | fall | 5.0000 | 0.18000 | 0.07661 | 4.03220 | 4.03220 | 0.0000 | 3.29630 | 3.29540 | 0.0273 |
| INVx1_ASAP7_75t_R A->Y | fall | 2560.0000 | 92.16000 | 17.11920 | 1020.06000 | 1020.13000 | -0.0069 | 1078.68000 | 1078.07000 | 0.0566 |
| INVx1_ASAP7_75t_R A->Y | fall | 5.0000 | 92.16000 | 5.53867 | 317.69000 | 317.73800 | -0.0151 | 638.59900 | 638.58680 | 0.0019 |
| BUFx8_ASAP7_75t_R A->Y | rise | 5.0000 | 0.18000 | 0.12500 | 18.06410 | 18.06510 | -0.0055 | 7.32460 | 7.32270 | 0.0259 |
| BUFx8_ASAP7_75t_R A->Y | rise | 2560.0000 | 368.60000 | 7.50600 | 405.87000 | 405.72000 | 0.0370 | 456.62000 | 456.35000 | 0.0592 |
| BUFx8_ASAP7_75t_R A->Y | rise | 5.0000 | 368.60000 | 3.88164 | 215.69200 | 215.66700 | 0.0116 | 446.27230 | 446.27400 | -0.0004 |
| BUFx8_ASAP7_75t_R A->Y | fall | 5.0000 | 0.18000 | 0.12500 | 20.52050 | 20.52170 | -0.0058 | 8.12270 | 8.12090 | 0.0222 |
| BUFx8_ASAP7_75t_R A->Y | fall | 2560.0000 | 368.60000 | 7.42220 | 408.72000 | 408.61000 | 0.0269 | 363.34000 | 363.00000 | 0.0937 |
| BUFx8_ASAP7_75t_R A->Y | fall | 5.0000 | 368.60000 | 3.03184 | 187.08300 | 187.19300 | -0.0588 | 347.94350 | 347.94450 | -0.0003 |
| NAND2xp5_ASAP7_75t_L A->Y when B | rise | 5.0000 | 0.18000 | 0.10491 | 5.52180 | 5.52200 | -0.0036 | 6.72880 | 6.72760 | 0.0178 |
| NAND2xp5_ASAP7_75t_L A->Y when B | rise | 2560.0000 | 92.16000 | 19.18280 | 1123.53000 | 1123.51000 | 0.0018 | 1457.99000 | 1457.58000 | 0.0281 |
| NAND2xp5_ASAP7_75t_L A->Y when B | rise | 5.0000 | 92.16000 | 9.05854 | 467.70500 | 467.71900 | -0.0030 | 1043.78100 | 1043.76900 | 0.0011 |
| NAND2xp5_ASAP7_75t_L A->Y when B | fall | 5.0000 | 0.18000 | 0.09151 | 4.81570 | 4.81540 | 0.0062 | 5.39510 | 5.39500 | 0.0019 |
| NAND2xp5_ASAP7_75t_L A->Y when B | fall | 2560.0000 | 92.16000 | 14.26953 | 789.08000 | 789.07000 | 0.0013 | 1296.65000 | 1296.35000 | 0.0231 |
| NAND2xp5_ASAP7_75t_L A->Y when B | fall | 5.0000 | 92.16000 | 8.38843 | 446.37800 | 446.40000 | -0.0049 | 966.96200 | 966.94400 | 0.0019 |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | rise | 5.0000 | 0.18000 | 0.12500 | 6.96500 | 6.96500 | 0.0000 | 10.67820 | 10.67750 | 0.0066 |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | rise | 2560.0000 | 92.16000 | 17.74220 | 1026.66000 | 1026.63000 | 0.0029 | 1615.33000 | 1615.07000 | 0.0161 |
| AOI22xp5_ASAP7_75t_SL B1->Y when !A1 & A2 & B2 | rise | 5.0000 | 92.16000 | 10.00608 | 494.42200 | 494.42700 | -0.0010 | 1151.55300 | 1151.57000 | -0.0015 |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | fall | 5.0000 | 0.18000 | 0.10954 | 5.36510 | 5.36490 | 0.0037 | 9.22400 | 9.22300 | 0.0108 |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | fall | 2560.0000 | 92.16000 | 14.07709 | 597.06000 | 597.04000 | 0.0033 | 1322.14000 | 1321.97000 | 0.0129 |
| AOI22xp5_ASAP7_75t_SL A1->Y when A2 & !B1 & B2 | fall | 5.0000 | 92.16000 | 7.61267 | 385.93200 | 385.90300 | 0.0075 | 875.79650 | 875.78870 | 0.0009 |
| XOR2xp5_ASAP7_75t_SL A->Y when B | rise | 5.0000 | 0.18000 | 0.12500 | 6.54280 | 6.54230 | 0.0076 | 10.29120 | 10.29070 | 0.0049 |
| XOR2xp5_ASAP7_75t_SL A->Y when B | rise | 2560.0000 | 92.16000 | 17.09365 | 853.42000 | 853.36000 | 0.0070 | 1564.52000 | 1564.28000 | 0.0153 |
| XOR2xp5_ASAP7_75t_SL A->Y when B | rise | 5.0000 | 92.16000 | 9.99693 | 494.09200 | 494.09500 | -0.0006 | 1150.76900 | 1150.76100 | 0.0007 |
| XOR2xp5_ASAP7_75t_SL A->Y when B | fall | 5.0000 | 0.18000 | 0.09534 | 4.99970 | 4.99930 | 0.0080 | 8.02810 | 8.02760 | 0.0062 |
| XOR2xp5_ASAP7_75t_SL A->Y when B | fall | 2560.0000 | 92.16000 | 14.07709 | 596.78000 | 596.76000 | 0.0034 | 1322.08000 | 1321.90000 | 0.0136 |
| XOR2xp5_ASAP7_75t_SL A->Y when B | fall | 5.0000 | 92.16000 | 7.60951 | 385.80400 | 385.78500 | 0.0049 | 875.95540 | 875.94540 | 0.0011 |
| MAJIxp5_ASAP7_75t_R A->Y when !B & C | rise | 5.0000 | 0.18000 | 0.12500 | 7.86130 | 7.86100 | 0.0038 | 13.54080 | 13.54030 | 0.0037 |
| MAJIxp5_ASAP7_75t_R A->Y when !B & C | rise | 2560.0000 | 92.16000 | 25.52800 | 1492.36000 | 1492.38000 | -0.0013 | 1920.46000 | 1919.97000 | 0.0255 |
| MAJIxp5_ASAP7_75t_R A->Y when !B & C | rise | 5.0000 | 92.16000 | 13.92236 | 750.04700 | 750.05300 | -0.0008 | 1602.96400 | 1602.94000 | 0.0015 |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | fall | 5.0000 | 0.18000 | 0.12500 | 6.46570 | 6.46520 | 0.0077 | 9.71520 | 9.71500 | 0.0021 |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | fall | 2560.0000 | 92.16000 | 22.05780 | 1300.17000 | 1300.24000 | -0.0054 | 1530.09000 | 1529.61000 | 0.0314 |
| MAJIxp5_ASAP7_75t_R A->Y when B & !C | fall | 5.0000 | 92.16000 | 10.20187 | 568.09200 | 568.16200 | -0.0123 | 1174.68400 | 1174.65500 | 0.0025 |

## Budget

Each step's wall time in this run of tests/run (build/steps.tsv) against its budget in architecture §12, on 8 cores.

| step | measured min | budget min | within |
| --- | ---: | ---: | --- |
| clean build and `cargo test` (release profile) | 3.8 | 5 | yes |
| characterisation, empty cache | 7.2 | 8 | yes |
| the same with the cache | 0.1 | 1 | yes |
| benches of the calculator | 2.6 | 3 | yes |
| `signoff run`: its checks, the six proofs and the fault runs | 9.3 | 20 | yes |
| tests/run in all | 23.2 | 40 | yes |

The coupled proofs in this sign-off (each bench's printed figures; a deck the cache served costs nothing):

| proof | decks | processor s | core-s of wall | within §12 |
| --- | ---: | ---: | ---: | --- |
| coupled-delay | 178 | 943.5 | 3169.0 | no |
| glitch | 58 | 293.5 | 1359.9 | yes |
| together | 236 | 1237.0 | 4528.9 | yes |
