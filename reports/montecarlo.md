# Monte Carlo with mismatch: every state-holding cell

Regenerate: `zicel montecarlo all` (this run: 5 min on 5 ngspice processes; samples are cached in build/montecarlo/ by their deck's content). One cell: `zicel montecarlo CELL --corner ss,ff --samples N`; one sample again: `zicel montecarlo CELL --corner C --seed S --samples 1`. Method in detail: zicel/montecarlo/ (docstring).

## Method

- Models: the corner's mismatch section of the kit's `cornerMOShv.lib` (`mos_ss_mismatch`, `mos_ff_mismatch`, `mos_tt_mismatch` for tau): every device instance draws its own threshold shift delvto, mobility factor factuo, W and L (agauss in `sg13g2_moshv_mod_mismatch.lib`, one sigma = the constant of `sg13g2_moshv_mismatch.lib` / sqrt(m W L / um^2)); the draws come from ngspice's random generator seeded per sample (`.option seed=S`), so a seed gives the same draws again, at every corner (the draws follow the netlist and the seed: ss and ff see the same mismatch patterns, the table below shows it). The drivers and the load draw too.
- Bench and walk: the logic proof's (zicel/verify/proof.py) on the cell's Magic R+C netlist: every single-input change from every reachable state, inputs through two INV_1, FO4 of INV_1 on Q, each vector held 200 ns, Q sampled 20 ns after the edge and at the end of the step; every node leaks to a rail through 1e+07 ohm (`.option rshunt`), toward VSS in even seeds and toward VDD in odd ones (the proof runs both directions on the nominal models; here each sample runs one, so each direction has half the samples).
- A sample fails when a Q sample is not within 10% of the rail the logic wants: 'did not switch' when Q is not at its new rail 20 ns after the edge of a step that must change it, 'did not hold' for any other wrong sample. A cell passes when no sample fails and the nominal walk (both leakage directions) passes. A simulation that ngspice aborts is an error of the run, never a pass or a failure.
- Margins: level = the worst distance of a Q sample from its rail over all samples, against 10% of VDD; delay = the worst switching delay of a sample (input at the cell pin to Q, both at VDD/2), its mean and sigma over the samples, against 20 ns (the settled sample: a slower switch fails); the worst sample of each is named by its seed.

## Results (200 samples per cell and corner)

| cell | corner | verdict | failed (reason: seeds) | worst level (mV, seed) / limit | delay nominal (ps) | delay mean +- sigma (ps) | worst delay (ps, seed) | delay margin (limit / worst) |
|---|---|---|---|---|---|---|---|---|
| C2_ASYMR_INV | ss | pass | 0 | 22 (118) / 300 | 754 | 731 +- 24 | 768 (44) | 26.0x |
| C2_ASYMR_INV | ff | pass | 0 | 13 (58) / 360 | 348 | 341 +- 7 | 353 (48) | 56.6x |
| C2_ASYM_INV | ss | pass | 0 | 23 (126) / 300 | 566 | 556 +- 10 | 577 (37) | 34.7x |
| C2_ASYM_INV | ff | pass | 0 | 13 (114) / 360 | 278 | 275 +- 3 | 283 (143) | 70.7x |
| C2_BN_INV | ss | pass | 0 | 36 (26) / 300 | 715 | 711 +- 9 | 746 (132) | 26.8x |
| C2_BN_INV | ff | pass | 0 | 19 (4) / 360 | 317 | 317 +- 3 | 326 (132) | 61.4x |
| C2_CMA_2XW | ss | pass | 0 | 21 (86) / 300 | 881 | 866 +- 22 | 936 (170) | 21.4x |
| C2_CMA_2XW | ff | pass | 0 | 12 (10) / 360 | 366 | 363 +- 5 | 379 (170) | 52.7x |
| C2_CMA_INV | ss | pass | 0 | 21 (24) / 300 | 721 | 712 +- 13 | 743 (44) | 26.9x |
| C2_CMA_INV | ff | pass | 0 | 12 (154) / 360 | 325 | 321 +- 5 | 333 (44) | 60.1x |
| C2_CMA_INV_2 | ss | pass | 0 | 13 (20) / 300 | 868 | 861 +- 11 | 888 (36) | 22.5x |
| C2_CMA_INV_2 | ff | pass | 0 | 6 (94) / 360 | 399 | 395 +- 5 | 405 (150) | 49.4x |
| C2_CMA_INV_4 | ss | pass | 0 | 8 (158) / 300 | 939 | 929 +- 15 | 967 (6) | 20.7x |
| C2_CMA_INV_4 | ff | pass | 0 | 5 (104) / 360 | 429 | 424 +- 6 | 439 (6) | 45.6x |
| C2_CMA_STD | ss | pass | 0 | 36 (56) / 300 | 747 | 744 +- 14 | 776 (93) | 25.8x |
| C2_CMA_STD | ff | pass | 0 | 19 (64) / 360 | 338 | 335 +- 5 | 346 (18) | 57.8x |
| C2_CMO_INV | ss | pass | 0 | 23 (26) / 300 | 814 | 813 +- 8 | 836 (43) | 23.9x |
| C2_CMO_INV | ff | pass | 0 | 13 (38) / 360 | 374 | 374 +- 3 | 389 (114) | 51.4x |
| C2_CMO_INV_2 | ss | pass | 0 | 13 (136) / 300 | 1011 | 1011 +- 8 | 1034 (113) | 19.4x |
| C2_CMO_INV_2 | ff | pass | 0 | 5 (124) / 360 | 474 | 473 +- 4 | 491 (136) | 40.7x |
| C2_CMO_INV_4 | ss | pass | 0 | 8 (2) / 300 | 1055 | 1055 +- 8 | 1076 (5) | 18.6x |
| C2_CMO_INV_4 | ff | pass | 0 | 5 (172) / 360 | 503 | 501 +- 4 | 515 (84) | 38.8x |
| C2_CMO_STD | ss | pass | 0 | 126 (100) / 300 | 687 | 683 +- 10 | 716 (192) | 27.9x |
| C2_CMO_STD | ff | pass | 0 | 53 (100) / 360 | 332 | 330 +- 7 | 349 (25) | 57.4x |
| C2_CSU_2XW | ss | pass | 0 | 21 (100) / 300 | 957 | 930 +- 27 | 970 (178) | 20.6x |
| C2_CSU_2XW | ff | pass | 0 | 12 (134) / 360 | 427 | 423 +- 5 | 433 (178) | 46.2x |
| C2_CSU_INV | ss | pass | 0 | 21 (166) / 300 | 680 | 669 +- 12 | 692 (176) | 28.9x |
| C2_CSU_INV | ff | pass | 0 | 12 (174) / 360 | 310 | 307 +- 3 | 314 (176) | 63.6x |
| C2_CSU_INV_2 | ss | pass | 0 | 12 (102) / 300 | 856 | 843 +- 13 | 867 (124) | 23.1x |
| C2_CSU_INV_2 | ff | pass | 0 | 5 (52) / 360 | 396 | 393 +- 4 | 401 (124) | 49.9x |
| C2_CSU_INV_4 | ss | pass | 0 | 8 (134) / 300 | 923 | 909 +- 15 | 936 (100) | 21.4x |
| C2_CSU_INV_4 | ff | pass | 0 | 5 (70) / 360 | 425 | 421 +- 4 | 430 (118) | 46.5x |
| C2_CSU_STD | ss | pass | 0 | 38 (182) / 300 | 651 | 646 +- 7 | 664 (176) | 30.1x |
| C2_CSU_STD | ff | pass | 0 | 19 (40) / 360 | 310 | 309 +- 2 | 317 (176) | 63.2x |
| C2_CVB_INV | ss | pass | 0 | 32 (188) / 300 | 536 | 515 +- 21 | 545 (26) | 36.7x |
| C2_CVB_INV | ff | pass | 0 | 17 (192) / 360 | 237 | 232 +- 5 | 240 (26) | 83.3x |
| C2_CVB_INV_2 | ss | pass | 0 | 12 (38) / 300 | 724 | 705 +- 21 | 737 (82) | 27.2x |
| C2_CVB_INV_2 | ff | pass | 0 | 6 (104) / 360 | 330 | 325 +- 6 | 334 (82) | 59.8x |
| C2_CVB_INV_4 | ss | pass | 0 | 8 (134) / 300 | 791 | 769 +- 23 | 805 (78) | 24.8x |
| C2_CVB_INV_4 | ff | pass | 0 | 5 (118) / 360 | 358 | 352 +- 6 | 363 (78) | 55.2x |
| C2_CVB_STD | ss | pass | 0 | 38 (176) / 300 | 583 | 571 +- 14 | 598 (106) | 33.5x |
| C2_CVB_STD | ff | pass | 0 | 19 (72) / 360 | 271 | 267 +- 4 | 278 (106) | 72.0x |
| C2_DICE_INV | ss | pass | 0 | 21 (200) / 300 | 597 | 593 +- 7 | 609 (83) | 32.8x |
| C2_DICE_INV | ff | pass | 0 | 13 (4) / 360 | 274 | 273 +- 2 | 278 (96) | 72.0x |
| C2_RSTN_INV | ss | pass | 0 | 21 (124) / 300 | 914 | 892 +- 23 | 932 (94) | 21.5x |
| C2_RSTN_INV | ff | pass | 0 | 12 (146) / 360 | 415 | 412 +- 5 | 423 (94) | 47.3x |
| C2_SETN_INV | ss | pass | 0 | 21 (150) / 300 | 1299 | 1253 +- 47 | 1322 (62) | 15.1x |
| C2_SETN_INV | ff | pass | 0 | 12 (144) / 360 | 583 | 572 +- 12 | 591 (28) | 33.8x |
| C3_CSU_INV | ss | pass | 0 | 29 (194) / 300 | 992 | 941 +- 52 | 1007 (136) | 19.9x |
| C3_CSU_INV | ff | pass | 0 | 17 (30) / 360 | 430 | 420 +- 12 | 438 (28) | 45.7x |
| C4_CMA_INV | ss | pass | 0 | 47 (78) / 300 | 1194 | 1124 +- 71 | 1238 (96) | 16.1x |
| C4_CMA_INV | ff | pass | 0 | 25 (112) / 360 | 472 | 465 +- 7 | 486 (28) | 41.2x |
| C4_CMO_INV | ss | pass | 0 | 23 (192) / 300 | 1207 | 1158 +- 51 | 1232 (166) | 16.2x |
| C4_CMO_INV | ff | pass | 0 | 13 (6) / 360 | 587 | 571 +- 16 | 600 (172) | 33.4x |
| C4_CSU_INV | ss | pass | 0 | 38 (72) / 300 | 1327 | 1221 +- 107 | 1350 (118) | 14.8x |
| C4_CSU_INV | ff | pass | 0 | 18 (124) / 360 | 562 | 538 +- 25 | 571 (118) | 35.0x |
| LATCH | ss | pass | 0 | 23 (38) / 300 | 768 | 760 +- 14 | 798 (18) | 25.1x |
| LATCH | ff | pass | 0 | 13 (198) / 360 | 346 | 343 +- 5 | 356 (18) | 56.2x |
| MUTEX | ss | pass | 0 | 83 (140) / 300 | 969 | 955 +- 17 | 987 (106) | 20.3x |
| MUTEX | ff | pass | 0 | 40 (140) / 360 | 448 | 447 +- 4 | 455 (106) | 44.0x |

## The draws, measured (every device instance its own mismatch)

From each sample's own deck (`listing expand`: the values ngspice gave each device of the cell). z = delvto / (one sigma for the device's m W L): over all devices and samples its mean should be about 0 and its sigma about 1; 'per device over seeds' is the sigma of one device's z across the samples, averaged over the devices (about 1 when a device draws anew per seed); 'distinct' is the smallest number of different delvto values among the cell's devices in one sample (= devices when no two instances share a draw).

| cell | corner | devices | distinct (min over samples) | z mean | z sigma | z sigma per device over seeds |
|---|---|---|---|---|---|---|
| C2_ASYMR_INV | ss | 10 | 10 | -0.036 | 0.972 | 0.97 |
| C2_ASYMR_INV | ff | 10 | 10 | -0.036 | 0.972 | 0.97 |
| C2_ASYM_INV | ss | 10 | 10 | -0.036 | 0.972 | 0.97 |
| C2_ASYM_INV | ff | 10 | 10 | -0.036 | 0.972 | 0.97 |
| C2_BN_INV | ss | 12 | 12 | -0.018 | 0.986 | 0.98 |
| C2_BN_INV | ff | 12 | 12 | -0.018 | 0.986 | 0.98 |
| C2_CMA_2XW | ss | 16 | 16 | -0.019 | 0.991 | 0.99 |
| C2_CMA_2XW | ff | 16 | 16 | -0.019 | 0.991 | 0.99 |
| C2_CMA_INV | ss | 12 | 12 | -0.018 | 0.986 | 0.98 |
| C2_CMA_INV | ff | 12 | 12 | -0.018 | 0.986 | 0.98 |
| C2_CMA_INV_2 | ss | 18 | 18 | -0.017 | 0.987 | 0.98 |
| C2_CMA_INV_2 | ff | 18 | 18 | -0.017 | 0.987 | 0.98 |
| C2_CMA_INV_4 | ss | 22 | 22 | -0.009 | 0.982 | 0.98 |
| C2_CMA_INV_4 | ff | 22 | 22 | -0.009 | 0.982 | 0.98 |
| C2_CMA_STD | ss | 10 | 10 | -0.036 | 0.972 | 0.97 |
| C2_CMA_STD | ff | 10 | 10 | -0.036 | 0.972 | 0.97 |
| C2_CMO_INV | ss | 16 | 16 | -0.019 | 0.991 | 0.99 |
| C2_CMO_INV | ff | 16 | 16 | -0.019 | 0.991 | 0.99 |
| C2_CMO_INV_2 | ss | 22 | 22 | -0.009 | 0.982 | 0.98 |
| C2_CMO_INV_2 | ff | 22 | 22 | -0.009 | 0.982 | 0.98 |
| C2_CMO_INV_4 | ss | 26 | 26 | -0.015 | 0.989 | 0.99 |
| C2_CMO_INV_4 | ff | 26 | 26 | -0.015 | 0.989 | 0.99 |
| C2_CMO_STD | ss | 14 | 14 | -0.021 | 0.988 | 0.98 |
| C2_CMO_STD | ff | 14 | 14 | -0.021 | 0.988 | 0.98 |
| C2_CSU_2XW | ss | 22 | 22 | -0.009 | 0.982 | 0.98 |
| C2_CSU_2XW | ff | 22 | 22 | -0.009 | 0.982 | 0.98 |
| C2_CSU_INV | ss | 14 | 14 | -0.021 | 0.988 | 0.98 |
| C2_CSU_INV | ff | 14 | 14 | -0.021 | 0.988 | 0.98 |
| C2_CSU_INV_2 | ss | 20 | 20 | -0.010 | 0.987 | 0.98 |
| C2_CSU_INV_2 | ff | 20 | 20 | -0.010 | 0.987 | 0.98 |
| C2_CSU_INV_4 | ss | 24 | 24 | -0.012 | 0.984 | 0.98 |
| C2_CSU_INV_4 | ff | 24 | 24 | -0.012 | 0.984 | 0.98 |
| C2_CSU_STD | ss | 12 | 12 | -0.018 | 0.986 | 0.98 |
| C2_CSU_STD | ff | 12 | 12 | -0.018 | 0.986 | 0.98 |
| C2_CVB_INV | ss | 14 | 14 | -0.021 | 0.988 | 0.98 |
| C2_CVB_INV | ff | 14 | 14 | -0.021 | 0.988 | 0.98 |
| C2_CVB_INV_2 | ss | 20 | 20 | -0.010 | 0.987 | 0.98 |
| C2_CVB_INV_2 | ff | 20 | 20 | -0.010 | 0.987 | 0.98 |
| C2_CVB_INV_4 | ss | 24 | 24 | -0.012 | 0.984 | 0.98 |
| C2_CVB_INV_4 | ff | 24 | 24 | -0.012 | 0.984 | 0.98 |
| C2_CVB_STD | ss | 12 | 12 | -0.018 | 0.986 | 0.98 |
| C2_CVB_STD | ff | 12 | 12 | -0.018 | 0.986 | 0.98 |
| C2_DICE_INV | ss | 26 | 26 | -0.015 | 0.989 | 0.99 |
| C2_DICE_INV | ff | 26 | 26 | -0.015 | 0.989 | 0.99 |
| C2_RSTN_INV | ss | 18 | 18 | -0.009 | 0.981 | 0.98 |
| C2_RSTN_INV | ff | 18 | 18 | -0.009 | 0.981 | 0.98 |
| C2_SETN_INV | ss | 19 | 19 | -0.013 | 0.982 | 0.98 |
| C2_SETN_INV | ff | 19 | 19 | -0.013 | 0.982 | 0.98 |
| C3_CSU_INV | ss | 18 | 18 | -0.009 | 0.981 | 0.98 |
| C3_CSU_INV | ff | 18 | 18 | -0.009 | 0.981 | 0.98 |
| C4_CMA_INV | ss | 24 | 24 | +0.001 | 0.997 | 0.99 |
| C4_CMA_INV | ff | 24 | 24 | +0.001 | 0.997 | 0.99 |
| C4_CMO_INV | ss | 24 | 24 | +0.001 | 0.997 | 0.99 |
| C4_CMO_INV | ff | 24 | 24 | +0.001 | 0.997 | 0.99 |
| C4_CSU_INV | ss | 22 | 22 | +0.002 | 0.996 | 0.99 |
| C4_CSU_INV | ff | 22 | 22 | +0.002 | 0.996 | 0.99 |
| LATCH | ss | 14 | 14 | -0.021 | 0.988 | 0.98 |
| LATCH | ff | 14 | 14 | -0.021 | 0.988 | 0.98 |
| MUTEX | ss | 12 | 12 | -0.018 | 0.986 | 0.98 |
| MUTEX | ff | 12 | 12 | -0.018 | 0.986 | 0.98 |

## tau spread at tt (mismatch, one cell per topology)

zicel/metastability's measurement (race bench on the R+C netlist, bisection, sweep, fit) per sample with `mos_tt_mismatch` and the sample's seed; balance to 1e-18 s, fit over d = 1e-16 .. 1e-11 s at 2 points per decade (the settings of tests/test_tau.py; reports/tau.md measures the nominal cells finer). Nominal: the same settings without mismatch; nominal again: from another starting bracket, so its difference from the first is the measurement's own scatter, beside the spread over the samples.

| cell | samples (seeds) | accepted | tau nominal (ps) | nominal again (ps) | tau mean (ps) | tau sigma (ps) | sigma / mean | min (ps, seed) | max (ps, seed) | t_w mean (ps) | ngspice (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| C2_CMA_INV | 20 (1..20) | 20 | 130.7 | 131.0 | 130.1 | 2.1 | 1.6% | 125.3 (19) | 134.2 (18) | 502.9 | 42 |
| C2_CSU_INV | 20 (1..20) | 20 | 67.6 | 67.6 | 67.5 | 0.5 | 0.7% | 66.5 (19) | 68.4 (9) | 667.8 | 45 |
| C2_CVB_INV | 20 (1..20) | 20 | 115.4 | 115.5 | 115.5 | 0.8 | 0.7% | 114.0 (9) | 116.6 (12) | 608.0 | 54 |
| C2_CMO_INV | 20 (1..20) | 20 | 72.0 | 72.0 | 71.8 | 0.7 | 1.0% | 70.7 (19) | 73.6 (9) | 235.8 | 54 |
