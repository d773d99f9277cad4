# Drive 2 / 4 C-elements, C2_BN_INV, C2_SETN_INV, C2_ASYMR_INV

Regenerate with `zicel study drives` (module `zicel/studies/drives.py`, whose docstring
gives the method; decks in `sim/drives/` under `$ZICEL_BUILD`). Schematic ngspice unless named;
inputs through INV_1; delays = last input VDD/2 -> Q VDD/2 in ps, worst of Q rise / fall with A or
B last; L<N> = N INV_1 inputs on Q.

## 1. u3 (storage-node side of the buffer): tau, tt, schematic

| topology | drive 1 | drive 2, u3 x 1 | drive 2, u3 x 0.5 |
|---|---|---|---|
| C2_CMA | 96.5 | 101.5 | 86.5 |
| C2_CSU | 53.8 | 55.8 | 48.9 |
| C2_CVB | 74.6 | 78.7 | 66.8 |
| C2_CMO | 55.1 | 57.9 | 48.2 |

-> u3 x 0.5: the largest scale with tau no worse than drive 1 on every topology.

## 2. u4 fingers k: worst delay, tt

| cell | drive | k | u3 | L4 | L8 | L16 |
|---|---|---|---|---|---|---|
| C2_CMA_INV | 1 | - | 1 | 390 | 475 | 664 |
| C2_CMA_INV | 2 | 1 | 1 | 486 | 530 | 613 |
| C2_CMA_INV | 2 | 1 | 0.5 | 469 | 513 | 597 |
| C2_CMA_INV | 2 | 2 | 1 | 485 | 527 | 610 |
| C2_CMA_INV | 2 | 2 | 0.5 | 487 | 530 | 614 |
| C2_CMA_INV | 4 | 1 | 1 | 522 | 551 | 599 |
| C2_CMA_INV | 4 | 1 | 0.5 | 505 | 534 | 582 |
| C2_CMA_INV | 4 | 2 | 1 | 496 | 520 | 564 |
| C2_CMA_INV | 4 | 2 | 0.5 | 502 | 526 | 570 |
| C2_CSU_INV | 1 | - | 1 | 392 | 475 | 719 |
| C2_CSU_INV | 2 | 1 | 1 | 497 | 540 | 624 |
| C2_CSU_INV | 2 | 1 | 0.5 | 484 | 528 | 620 |
| C2_CSU_INV | 2 | 2 | 1 | 491 | 534 | 617 |
| C2_CSU_INV | 2 | 2 | 0.5 | 493 | 535 | 648 |
| C2_CSU_INV | 4 | 1 | 1 | 533 | 562 | 610 |
| C2_CSU_INV | 4 | 1 | 0.5 | 520 | 549 | 597 |
| C2_CSU_INV | 4 | 2 | 1 | 501 | 526 | 569 |
| C2_CSU_INV | 4 | 2 | 0.5 | 505 | 529 | 573 |
| C2_CVB_INV | 1 | - | 1 | 269 | 438 | 802 |
| C2_CVB_INV | 2 | 1 | 1 | 361 | 405 | 491 |
| C2_CVB_INV | 2 | 1 | 0.5 | 359 | 410 | 525 |
| C2_CVB_INV | 2 | 2 | 1 | 353 | 395 | 503 |
| C2_CVB_INV | 2 | 2 | 0.5 | 404 | 460 | 575 |
| C2_CVB_INV | 4 | 1 | 1 | 398 | 427 | 475 |
| C2_CVB_INV | 4 | 1 | 0.5 | 396 | 424 | 474 |
| C2_CVB_INV | 4 | 2 | 1 | 363 | 388 | 431 |
| C2_CVB_INV | 4 | 2 | 0.5 | 414 | 443 | 500 |
| C2_CMO_INV | 1 | - | 1 | 447 | 562 | 806 |
| C2_CMO_INV | 2 | 1 | 1 | 534 | 591 | 706 |
| C2_CMO_INV | 2 | 1 | 0.5 | 551 | 608 | 723 |
| C2_CMO_INV | 2 | 2 | 1 | 532 | 588 | 704 |
| C2_CMO_INV | 2 | 2 | 0.5 | 577 | 633 | 748 |
| C2_CMO_INV | 4 | 1 | 1 | 561 | 594 | 653 |
| C2_CMO_INV | 4 | 1 | 0.5 | 578 | 611 | 671 |
| C2_CMO_INV | 4 | 2 | 1 | 535 | 565 | 622 |
| C2_CMO_INV | 4 | 2 | 0.5 | 585 | 614 | 670 |

Drive 2, u3 x 0.5, own load L8 (4 x INV_2): summed worst delay k=1 2058 ps, k=2 2159 ps -> k = 1 (the fewest fingers within 2% of the best).

Drive 4, u3 x 0.5, own load L16 (4 x INV_4): summed worst delay k=1 2324 ps, k=2 2312 ps -> k = 1 (the fewest fingers within 2% of the best).

## 3. The tables as drawn

Storage nets: gate width (um) on each internal net of the drive-1 table, drive 1 / this table.
tau: `zicel tau CELL --corner tt` on the Magic R+C netlist (build/tau; '-' = no current run).

| cell | sites | storage nets | L4 | L8 | L16 | rise / fall at 4 x INV_d | tau tt R+C (ps) |
|---|---|---|---|---|---|---|---|
| C2_CMA_INV | 14 | P 2.6/2.6, QI 1.2/1.2 | 390 | 475 | 664 | 299 / 390 | 133 |
| C2_CMA_INV_2 | 22 | P 2.6/1.6, QI 1.2/1.2 | 469 | 513 | 597 | 444 / 513 | 122 |
| C2_CMA_INV_4 | 26 | P 2.6/1.6, QI 1.2/1.2 | 505 | 534 | 582 | 507 / 582 | 122 |
| C2_CSU_INV | 16 | P 3.865/3.865, QI 1.565/1.565 | 392 | 475 | 719 | 359 / 392 | 68 |
| C2_CSU_INV_2 | 22 | P 3.865/2.715, QI 1.565/1.565 | 484 | 528 | 620 | 505 / 528 | 62 |
| C2_CSU_INV_4 | 26 | P 3.865/2.715, QI 1.565/1.565 | 520 | 549 | 597 | 568 / 597 | 63 |
| C2_CVB_INV | 21 | QI 1.14/1.14, P 2.58/2.58 | 269 | 438 | 802 | 269 / 255 | 116 |
| C2_CVB_INV_2 | 28 | QI 1.14/1.14, P 2.58/1.59 | 359 | 410 | 525 | 410 / 403 | 107 |
| C2_CVB_INV_4 | 31 | QI 1.14/1.14, P 2.58/1.59 | 396 | 424 | 474 | 474 / 472 | 107 |
| C2_CMO_INV | 19 | L 2.4/2.4, X 1.41/1.41, Y 0.3/0.3, QB 3/3 | 447 | 562 | 806 | 447 / 391 | 72 |
| C2_CMO_INV_2 | 28 | L 2.4/2.4, X 1.41/1.41, Y 0.3/0.3, QB 3/1.8 | 551 | 608 | 723 | 608 / 554 | 65 |
| C2_CMO_INV_4 | 31 | L 2.4/2.4, X 1.41/1.41, Y 0.3/0.3, QB 3/1.8 | 578 | 611 | 671 | 671 / 624 | 65 |

## 4. C2_BN_INV against INV_1 + C2_CMA_INV

Sites: C2_BN_INV 17; INV_1 + C2_CMA_INV 17; INV_1 + C2_CSU_INV 19. Same bench, L4; events: B last Q rise (B falls), B last Q fall, A last rise, A last fall.

| corner | cell | B-last rise | B-last fall | A-last rise | A-last fall | worst |
|---|---|---|---|---|---|---|
| tt | sizing: NMOS of i1/m3/m4 60, u3 NMOS 60 (x 0.01 um) | 351 | 433 | 273 | 390 | 433 |
| tt | sizing: NMOS of i1/m3/m4 60, u3 NMOS 80 (x 0.01 um) | 361 | 412 | 283 | 369 | 412 |
| tt | sizing: NMOS of i1/m3/m4 60, u3 NMOS 99 (x 0.01 um) | 371 | 400 | 292 | 357 | 400 |
| tt | sizing: NMOS of i1/m3/m4 80, u3 NMOS 60 (x 0.01 um) | 321 | 434 | 244 | 393 | 434 |
| tt | sizing: NMOS of i1/m3/m4 80, u3 NMOS 80 (x 0.01 um) | 328 | 414 | 252 | 372 | 414 |
| tt | sizing: NMOS of i1/m3/m4 80, u3 NMOS 99 (x 0.01 um) | 336 | 401 | 259 | 360 | 401 |
| tt | sizing: NMOS of i1/m3/m4 99, u3 NMOS 60 (x 0.01 um) | 306 | 438 | 229 | 396 | 438 |
| tt | sizing: NMOS of i1/m3/m4 99, u3 NMOS 80 (x 0.01 um) | 312 | 417 | 235 | 375 | 417 |
| tt | sizing: NMOS of i1/m3/m4 99, u3 NMOS 99 (x 0.01 um) | 318 | 405 | 241 | 363 | 405 |
| tt | C2_BN_INV | 318 | 405 | 241 | 363 | 405 |
| tt | INV_1 + C2_CMA_INV | 352 | 433 | 274 | 390 | 433 |
| ss | C2_BN_INV | 474 | 635 | 360 | 569 | 635 |
| ss | INV_1 + C2_CMA_INV | 522 | 669 | 408 | 603 | 669 |
| ff | C2_BN_INV | 232 | 279 | 175 | 248 | 279 |
| ff | INV_1 + C2_CMA_INV | 259 | 303 | 201 | 272 | 303 |

## 5. Walk of C2_SETN_INV (21 sites), L4

One input change (through its INV_1) every 10 ns; delay where Q must change; every step ends with Q within 10 % of the logic's rail: tt True, ss True, ff True

| step | tt | ss | ff |
|---|---|---|---|
| A+ Q=0 | - | - | - |
| SN- Q=1 | 296 | 438 | 218 |
| SN+ Q=1 | - | - | - |
| A- Q=0 | 606 | 938 | 424 |
| SN- Q=1 | 315 | 464 | 233 |
| SN+ Q=0 | 694 | 1071 | 487 |
| B+ Q=0 | - | - | - |
| SN- Q=1 | 291 | 431 | 213 |
| SN+ Q=1 | - | - | - |
| A+ Q=1 | - | - | - |
| B- Q=1 | - | - | - |
| A- Q=0 | 606 | 937 | 423 |
| B+ Q=0 | - | - | - |
| A+ Q=1 | 344 | 516 | 250 |
| B- Q=1 | - | - | - |
| A- Q=0 | 606 | 937 | 424 |

## 5. Walk of C2_BN_INV (17 sites), L4

One input change (through its INV_1) every 10 ns; delay where Q must change; every step ends with Q within 10 % of the logic's rail: tt True, ss True, ff True

| step | tt | ss | ff |
|---|---|---|---|
| A+ Q=0 | - | - | - |
| B- Q=1 | 317 | 472 | 232 |
| A- Q=1 | - | - | - |
| B+ Q=0 | 405 | 635 | 279 |
| B- Q=0 | - | - | - |
| A+ Q=1 | 241 | 360 | 175 |
| B+ Q=1 | - | - | - |
| A- Q=0 | 363 | 570 | 249 |

## 5. Walk of C2_ASYMR_INV (12 sites), L4

One input change (through its INV_1) every 10 ns; delay where Q must change; every step ends with Q within 10 % of the logic's rail: tt True, ss True, ff True

| step | tt | ss | ff |
|---|---|---|---|
| B+ Q=0 | - | - | - |
| A+ Q=1 | 238 | 348 | 176 |
| A- Q=1 | - | - | - |
| B- Q=0 | 432 | 661 | 308 |
| A+ Q=1 | 243 | 354 | 180 |
| B+ Q=1 | - | - | - |
| A- Q=1 | - | - | - |
| B- Q=0 | 432 | 661 | 308 |
