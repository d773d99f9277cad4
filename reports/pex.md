# Post-layout: extraction, logic proof and DC tests

Regenerate: `zicel gen all && zicel pex all && for c in tt ss ff; do zicel hold all --corner $c --extracted && zicel hold all --corner $c; done && zicel report`.

- Extraction: Magic with the kit's magicrc, each cell between two TAPs: devices (netgen against the table's X-form netlist), C (`ext2spice cthresh 0`), R+C (`extresist all`, `rthresh 0`).
- Logic proof (`zicel hold`, zicel/verify/proof.py): every single-input change from every reachable state, each input driven from a 100 ps PWL edge through two INV_1, outputs loaded by four INV_1 (FO4), 200 ns per vector with every node shunted by 10 MOhm to one rail, then to the other (leakage stress); output within 10% of the expected rail 20 ns after each vector and at its end, and equal to the Verilog model (iverilog) at every step.
- Worst level: the largest distance of any output sample from its expected rail (mV), over both leakage directions. Worst delay: the largest input (DUT pin, 50 %) to output (50 %) delay of any output edge of the walk on the bench (ps).
- DC tests (zicel/verify/dctest.py): TIEHI's H / TIELO's L within 1% of the rail while sourcing / sinking 1 uA; TAP and FILL: VDD current at most 1 nA (VDD-VSS resistance at least VDD / 1 nA).

## Extraction

| cell | netgen | devices | nets | R | C total (fF) |
|---|---|---|---|---|---|
| AND2 | match | 6 | 7 | 45 | 3.769 |
| BUF_2 | match | 6 | 5 | 47 | 3.2271 |
| BUF_4 | match | 10 | 5 | 56 | 4.664 |
| C2_ASYMR_INV | match | 10 | 9 | 56 | 6.1219 |
| C2_ASYM_INV | match | 10 | 9 | 56 | 6.5526 |
| C2_BN_INV | match | 12 | 11 | 65 | 6.9446 |
| C2_CMA_2XW | match | 16 | 13 | 72 | 9.0135 |
| C2_CMA_INV | match | 12 | 11 | 59 | 6.8728 |
| C2_CMA_INV_2 | match | 18 | 13 | 79 | 9.5929 |
| C2_CMA_INV_4 | match | 22 | 13 | 90 | 11.1003 |
| C2_CMA_STD | match | 10 | 10 | 61 | 5.6294 |
| C2_CMO_INV | match | 16 | 11 | 73 | 10.503 |
| C2_CMO_INV_2 | match | 22 | 13 | 94 | 13.2519 |
| C2_CMO_INV_4 | match | 26 | 13 | 103 | 14.6805 |
| C2_CMO_STD | match | 14 | 10 | 67 | 8.9024 |
| C2_CSU_2XW | match | 22 | 11 | 90 | 13.5781 |
| C2_CSU_INV | match | 14 | 11 | 63 | 8.8025 |
| C2_CSU_INV_2 | match | 20 | 13 | 81 | 11.4602 |
| C2_CSU_INV_4 | match | 24 | 13 | 90 | 12.9226 |
| C2_CSU_STD | match | 12 | 10 | 57 | 7.6214 |
| C2_CVB_INV | match | 14 | 11 | 76 | 11.7243 |
| C2_CVB_INV_2 | match | 20 | 13 | 93 | 14.2961 |
| C2_CVB_INV_4 | match | 24 | 13 | 102 | 15.6415 |
| C2_CVB_STD | match | 12 | 10 | 67 | 10.3476 |
| C2_DICE_INV | match | 26 | 17 | 106 | 20.232 |
| C2_RSTN_INV | match | 18 | 14 | 70 | 11.8487 |
| C2_SETN_INV | match | 19 | 14 | 75 | 12.955 |
| C3_CSU_INV | match | 18 | 14 | 76 | 11.5585 |
| C4_CMA_INV | match | 24 | 23 | 82 | 14.2042 |
| C4_CMO_INV | match | 24 | 17 | 95 | 17.4506 |
| C4_CSU_INV | match | 22 | 17 | 87 | 15.5851 |
| DLY2 | match | 14 | 15 | 51 | 5.9863 |
| DLY4 | match | 38 | 37 | 77 | 14.3865 |
| FILL_1 | match | 0 | 2 | 28 | 0.3611 |
| FILL_2 | match | 0 | 2 | 28 | 0.3937 |
| FILL_4 | match | 0 | 2 | 28 | 0.459 |
| INV_1 | match | 2 | 4 | 38 | 1.5414 |
| INV_2 | match | 4 | 4 | 43 | 2.0331 |
| INV_4 | match | 8 | 4 | 52 | 3.5174 |
| LATCH | match | 14 | 12 | 69 | 8.1957 |
| MUTEX | match | 12 | 10 | 62 | 7.7185 |
| NAND2 | match | 4 | 6 | 42 | 2.3252 |
| NOR2 | match | 4 | 6 | 42 | 2.3888 |
| OR2 | match | 6 | 7 | 45 | 3.838 |
| TAP | match | 0 | 2 | 6 | 0.2226 |
| TIEHI | match | 2 | 4 | 36 | 1.4571 |
| TIELO | match | 2 | 4 | 36 | 1.4921 |

## Corner tt (mos_tt, 3.3 V, 25 C)

| cell | steps | table: worst level (mV) | table: worst delay (ps) | R+C: worst level (mV) | R+C: worst delay (ps) | result |
|---|---|---|---|---|---|---|
| AND2 | 10 | 11.6 | 246 | 14.9 | 268 | pass |
| BUF_2 | 3 | 4.1 | 171 | 7.5 | 191 | pass |
| BUF_4 | 3 | 2.0 | 204 | 4.4 | 229 | pass |
| C2_ASYMR_INV | 16 | 10.4 | 439 | 14.3 | 489 | pass |
| C2_ASYM_INV | 16 | 12.1 | 332 | 15.3 | 378 | pass |
| C2_BN_INV | 20 | 15.2 | 392 | 23.1 | 455 | pass |
| C2_CMA_2XW | 20 | 12.3 | 468 | 15.0 | 553 | pass |
| C2_CMA_INV | 20 | 12.2 | 393 | 15.6 | 466 | pass |
| C2_CMA_INV_2 | 20 | 6.1 | 471 | 7.0 | 568 | pass |
| C2_CMA_INV_4 | 20 | 3.1 | 507 | 4.3 | 611 | pass |
| C2_CMA_STD | 20 | 18.1 | 414 | 23.3 | 480 | pass |
| C2_CMO_INV | 20 | 11.6 | 445 | 15.4 | 527 | pass |
| C2_CMO_INV_2 | 20 | 8.1 | 549 | 6.9 | 654 | pass |
| C2_CMO_INV_4 | 20 | 2.9 | 578 | 4.4 | 689 | pass |
| C2_CMO_STD | 20 | 49.7 | 374 | 76.8 | 447 | pass |
| C2_CSU_2XW | 20 | 11.8 | 511 | 14.9 | 611 | pass |
| C2_CSU_INV | 20 | 12.2 | 395 | 14.2 | 438 | pass |
| C2_CSU_INV_2 | 20 | 5.1 | 488 | 6.9 | 557 | pass |
| C2_CSU_INV_4 | 20 | 3.2 | 524 | 4.4 | 600 | pass |
| C2_CSU_STD | 20 | 19.9 | 373 | 25.2 | 431 | pass |
| C2_CVB_INV | 20 | 14.4 | 271 | 20.3 | 337 | pass |
| C2_CVB_INV_2 | 20 | 5.9 | 363 | 9.3 | 466 | pass |
| C2_CVB_INV_4 | 20 | 2.6 | 400 | 4.7 | 508 | pass |
| C2_CVB_STD | 20 | 18.8 | 278 | 24.3 | 378 | pass |
| C2_DICE_INV | 20 | 10.9 | 310 | 13.0 | 389 | pass |
| C2_RSTN_INV | 42 | 11.3 | 521 | 13.1 | 589 | pass |
| C2_SETN_INV | 44 | 11.8 | 707 | 14.0 | 833 | pass |
| C3_CSU_INV | 64 | 16.4 | 528 | 18.3 | 626 | pass |
| C4_CMA_INV | 160 | 24.4 | 589 | 30.6 | 728 | pass |
| C4_CMO_INV | 160 | 11.2 | 623 | 15.7 | 805 | pass |
| C4_CSU_INV | 160 | 20.8 | 678 | 24.0 | 826 | pass |
| DLY2 | 3 | 10.8 | 1254 | 15.6 | 1365 | pass |
| DLY4 | 3 | 12.1 | 4103 | 14.5 | 4518 | pass |
| FILL_1 | DC | | | I(VDD) 3.2e-13 A | | pass |
| FILL_2 | DC | | | I(VDD) 9.5e-14 A | | pass |
| FILL_4 | DC | | | I(VDD) 3.8e-14 A | | pass |
| INV_1 | 3 | 10.9 | 143 | 19.0 | 184 | pass |
| INV_2 | 3 | 6.6 | 95 | 6.9 | 107 | pass |
| INV_4 | 3 | 2.6 | 82 | 4.9 | 97 | pass |
| LATCH | 19 | 12.0 | 432 | 16.3 | 496 | pass |
| MUTEX | 16 | 36.8 | 570 | 54.4 | 632 | pass |
| NAND2 | 10 | 11.6 | 173 | 16.0 | 179 | pass |
| NOR2 | 10 | 21.8 | 306 | 29.6 | 323 | pass |
| OR2 | 10 | 11.3 | 268 | 13.4 | 295 | pass |
| TAP | DC | | | I(VDD) 0 A | | pass |
| TIEHI | DC | | | H 3.2955 V | | pass |
| TIELO | DC | | | L 0.0025 V | | pass |

## Corner ss (mos_ss, 3 V, 125 C)

| cell | steps | table: worst level (mV) | table: worst delay (ps) | R+C: worst level (mV) | R+C: worst delay (ps) | result |
|---|---|---|---|---|---|---|
| AND2 | 10 | 17.7 | 371 | 20.7 | 403 | pass |
| BUF_2 | 3 | 8.4 | 251 | 11.8 | 281 | pass |
| BUF_4 | 3 | 4.5 | 308 | 6.4 | 348 | pass |
| C2_ASYMR_INV | 16 | 17.9 | 674 | 21.9 | 754 | pass |
| C2_ASYM_INV | 16 | 15.9 | 495 | 21.5 | 566 | pass |
| C2_BN_INV | 20 | 23.5 | 615 | 35.0 | 715 | pass |
| C2_CMA_2XW | 20 | 15.8 | 744 | 20.0 | 881 | pass |
| C2_CMA_INV | 20 | 16.3 | 603 | 20.3 | 721 | pass |
| C2_CMA_INV_2 | 20 | 9.2 | 722 | 10.6 | 868 | pass |
| C2_CMA_INV_4 | 20 | 3.9 | 781 | 6.4 | 939 | pass |
| C2_CMA_STD | 20 | 23.5 | 637 | 35.5 | 747 | pass |
| C2_CMO_INV | 20 | 17.4 | 689 | 22.0 | 814 | pass |
| C2_CMO_INV_2 | 20 | 7.7 | 845 | 12.0 | 1011 | pass |
| C2_CMO_INV_4 | 20 | 4.7 | 880 | 7.6 | 1055 | pass |
| C2_CMO_STD | 20 | 79.6 | 575 | 122.4 | 687 | pass |
| C2_CSU_2XW | 20 | 16.6 | 794 | 19.0 | 957 | pass |
| C2_CSU_INV | 20 | 16.3 | 612 | 20.3 | 680 | pass |
| C2_CSU_INV_2 | 20 | 8.9 | 748 | 10.9 | 856 | pass |
| C2_CSU_INV_4 | 20 | 5.0 | 807 | 6.5 | 923 | pass |
| C2_CSU_STD | 20 | 28.2 | 566 | 37.8 | 651 | pass |
| C2_CVB_INV | 20 | 23.4 | 404 | 30.7 | 536 | pass |
| C2_CVB_INV_2 | 20 | 7.7 | 556 | 11.0 | 724 | pass |
| C2_CVB_INV_4 | 20 | 4.5 | 615 | 7.4 | 791 | pass |
| C2_CVB_STD | 20 | 27.8 | 426 | 37.9 | 583 | pass |
| C2_DICE_INV | 20 | 16.0 | 473 | 21.1 | 597 | pass |
| C2_RSTN_INV | 42 | 17.1 | 805 | 20.8 | 914 | pass |
| C2_SETN_INV | 44 | 17.3 | 1099 | 19.6 | 1299 | pass |
| C3_CSU_INV | 64 | 21.6 | 830 | 27.8 | 992 | pass |
| C4_CMA_INV | 160 | 36.7 | 961 | 44.3 | 1194 | pass |
| C4_CMO_INV | 160 | 17.2 | 939 | 22.7 | 1207 | pass |
| C4_CSU_INV | 160 | 29.5 | 1075 | 36.8 | 1327 | pass |
| DLY2 | 3 | 14.9 | 1959 | 18.5 | 2153 | pass |
| DLY4 | 3 | 15.6 | 6462 | 22.4 | 7142 | pass |
| FILL_1 | DC | | | I(VDD) 1.7e-13 A | | pass |
| FILL_2 | DC | | | I(VDD) 1.9e-15 A | | pass |
| FILL_4 | DC | | | I(VDD) 1.1e-13 A | | pass |
| INV_1 | 3 | 15.8 | 213 | 27.5 | 274 | pass |
| INV_2 | 3 | 9.2 | 140 | 10.6 | 159 | pass |
| INV_4 | 3 | 4.4 | 117 | 7.7 | 140 | pass |
| LATCH | 19 | 16.7 | 668 | 22.3 | 768 | pass |
| MUTEX | 16 | 55.2 | 868 | 81.5 | 969 | pass |
| NAND2 | 10 | 17.6 | 253 | 22.2 | 265 | pass |
| NOR2 | 10 | 33.4 | 453 | 44.8 | 475 | pass |
| OR2 | 10 | 16.2 | 405 | 20.4 | 447 | pass |
| TAP | DC | | | I(VDD) 0 A | | pass |
| TIEHI | DC | | | H 2.9925 V | | pass |
| TIELO | DC | | | L 0.0039 V | | pass |

## Corner ff (mos_ff, 3.6 V, -40 C)

| cell | steps | table: worst level (mV) | table: worst delay (ps) | R+C: worst level (mV) | R+C: worst delay (ps) | result |
|---|---|---|---|---|---|---|
| AND2 | 10 | 8.9 | 179 | 9.6 | 195 | pass |
| BUF_2 | 3 | 5.3 | 128 | 5.4 | 142 | pass |
| BUF_4 | 3 | 1.6 | 152 | 3.1 | 172 | pass |
| C2_ASYMR_INV | 16 | 10.7 | 314 | 11.9 | 348 | pass |
| C2_ASYM_INV | 16 | 10.2 | 245 | 10.7 | 278 | pass |
| C2_BN_INV | 20 | 11.9 | 274 | 18.1 | 317 | pass |
| C2_CMA_2XW | 20 | 8.7 | 314 | 11.3 | 366 | pass |
| C2_CMA_INV | 20 | 7.9 | 276 | 10.7 | 325 | pass |
| C2_CMA_INV_2 | 20 | 4.6 | 333 | 5.5 | 399 | pass |
| C2_CMA_INV_4 | 20 | 2.8 | 358 | 3.1 | 429 | pass |
| C2_CMA_STD | 20 | 13.3 | 290 | 17.6 | 338 | pass |
| C2_CMO_INV | 20 | 8.9 | 315 | 12.3 | 374 | pass |
| C2_CMO_INV_2 | 20 | 4.7 | 392 | 5.4 | 474 | pass |
| C2_CMO_INV_4 | 20 | 2.7 | 417 | 4.6 | 503 | pass |
| C2_CMO_STD | 20 | 33.4 | 277 | 51.9 | 332 | pass |
| C2_CSU_2XW | 20 | 10.2 | 359 | 11.8 | 427 | pass |
| C2_CSU_INV | 20 | 7.8 | 279 | 11.3 | 310 | pass |
| C2_CSU_INV_2 | 20 | 4.2 | 349 | 5.1 | 396 | pass |
| C2_CSU_INV_4 | 20 | 2.7 | 373 | 3.9 | 425 | pass |
| C2_CSU_STD | 20 | 14.6 | 273 | 17.3 | 310 | pass |
| C2_CVB_INV | 20 | 10.3 | 196 | 16.4 | 237 | pass |
| C2_CVB_INV_2 | 20 | 3.7 | 261 | 5.6 | 330 | pass |
| C2_CVB_INV_4 | 20 | 2.9 | 286 | 3.2 | 358 | pass |
| C2_CVB_STD | 20 | 12.6 | 203 | 19.2 | 271 | pass |
| C2_DICE_INV | 20 | 10.1 | 223 | 9.7 | 274 | pass |
| C2_RSTN_INV | 42 | 9.9 | 369 | 10.3 | 415 | pass |
| C2_SETN_INV | 44 | 10.3 | 498 | 11.2 | 583 | pass |
| C3_CSU_INV | 64 | 12.8 | 367 | 16.4 | 430 | pass |
| C4_CMA_INV | 160 | 18.3 | 388 | 23.4 | 472 | pass |
| C4_CMO_INV | 160 | 9.5 | 454 | 10.4 | 587 | pass |
| C4_CSU_INV | 160 | 14.7 | 466 | 16.7 | 562 | pass |
| DLY2 | 3 | 5.8 | 862 | 13.0 | 934 | pass |
| DLY4 | 3 | 12.2 | 2804 | 12.9 | 3082 | pass |
| FILL_1 | DC | | | I(VDD) 3.6e-13 A | | pass |
| FILL_2 | DC | | | I(VDD) 2e-14 A | | pass |
| FILL_4 | DC | | | I(VDD) 1.3e-13 A | | pass |
| INV_1 | 3 | 10.3 | 105 | 14.0 | 132 | pass |
| INV_2 | 3 | 3.7 | 70 | 5.0 | 79 | pass |
| INV_4 | 3 | 1.9 | 62 | 3.3 | 73 | pass |
| LATCH | 19 | 10.4 | 302 | 11.4 | 346 | pass |
| MUTEX | 16 | 26.4 | 405 | 39.1 | 448 | pass |
| NAND2 | 10 | 9.4 | 124 | 12.3 | 131 | pass |
| NOR2 | 10 | 18.5 | 216 | 21.1 | 229 | pass |
| OR2 | 10 | 9.8 | 196 | 11.7 | 215 | pass |
| TAP | DC | | | I(VDD) 2.8e-14 A | | pass |
| TIEHI | DC | | | H 3.5970 V | | pass |
| TIELO | DC | | | L 0.0018 V | | pass |
