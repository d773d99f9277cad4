# Drive 2 / 4 C-elements, C2_BN_INV, C2_SETN_INV, C2_ASYMR_INV

Regenerate with `zicel study drives` (module `zicel/studies/drives.py`, whose docstring
gives the method; decks in `sim/drives/` under `$ZICEL_BUILD`). Schematic ngspice unless named;
inputs through INV_1; delays = last input VDD/2 -> Q VDD/2 in ps, worst of Q rise / fall with A or
B last; L<N> = N INV_1 inputs on Q.

## 1. u3 (storage-node side of the buffer): tau, tt, schematic

| topology | drive 1 | drive 2, u3 x 1 | drive 2, u3 x 0.5 |
|---|---|---|---|
| C2_CMA | 95.7 | 100.9 | 85.7 |
| C2_CSU | 53.7 | 55.5 | 48.6 |
| C2_CVB | 74.1 | 78.1 | 66.4 |
| C2_CMO | 54.8 | 57.7 | 47.9 |

-> u3 x 0.5: the largest scale with tau no worse than drive 1 on every topology.

## 2. u4 fingers k: worst delay, tt

| cell | drive | k | u3 | L4 | L8 | L16 |
|---|---|---|---|---|---|---|
| C2_CMA_INV | 1 | - | 1 | 388 | 474 | 662 |
| C2_CMA_INV | 2 | 1 | 1 | 484 | 527 | 611 |
| C2_CMA_INV | 2 | 1 | 0.5 | 467 | 511 | 594 |
| C2_CMA_INV | 2 | 2 | 1 | 483 | 525 | 608 |
| C2_CMA_INV | 2 | 2 | 0.5 | 486 | 528 | 611 |
| C2_CMA_INV | 4 | 1 | 1 | 520 | 548 | 596 |
| C2_CMA_INV | 4 | 1 | 0.5 | 504 | 532 | 580 |
| C2_CMA_INV | 4 | 2 | 1 | 494 | 518 | 562 |
| C2_CMA_INV | 4 | 2 | 0.5 | 500 | 524 | 567 |
| C2_CSU_INV | 1 | - | 1 | 391 | 473 | 717 |
| C2_CSU_INV | 2 | 1 | 1 | 494 | 538 | 621 |
| C2_CSU_INV | 2 | 1 | 0.5 | 482 | 526 | 618 |
| C2_CSU_INV | 2 | 2 | 1 | 489 | 531 | 614 |
| C2_CSU_INV | 2 | 2 | 0.5 | 491 | 533 | 645 |
| C2_CSU_INV | 4 | 1 | 1 | 531 | 559 | 607 |
| C2_CSU_INV | 4 | 1 | 0.5 | 518 | 547 | 594 |
| C2_CSU_INV | 4 | 2 | 1 | 499 | 523 | 567 |
| C2_CSU_INV | 4 | 2 | 0.5 | 503 | 527 | 571 |
| C2_CVB_INV | 1 | - | 1 | 268 | 436 | 800 |
| C2_CVB_INV | 2 | 1 | 1 | 360 | 403 | 489 |
| C2_CVB_INV | 2 | 1 | 0.5 | 357 | 409 | 523 |
| C2_CVB_INV | 2 | 2 | 1 | 351 | 393 | 501 |
| C2_CVB_INV | 2 | 2 | 0.5 | 402 | 458 | 573 |
| C2_CVB_INV | 4 | 1 | 1 | 396 | 425 | 473 |
| C2_CVB_INV | 4 | 1 | 0.5 | 394 | 423 | 472 |
| C2_CVB_INV | 4 | 2 | 1 | 362 | 386 | 429 |
| C2_CVB_INV | 4 | 2 | 0.5 | 412 | 441 | 498 |
| C2_CMO_INV | 1 | - | 1 | 445 | 560 | 804 |
| C2_CMO_INV | 2 | 1 | 1 | 532 | 588 | 703 |
| C2_CMO_INV | 2 | 1 | 0.5 | 549 | 605 | 720 |
| C2_CMO_INV | 2 | 2 | 1 | 529 | 586 | 700 |
| C2_CMO_INV | 2 | 2 | 0.5 | 574 | 630 | 745 |
| C2_CMO_INV | 4 | 1 | 1 | 558 | 591 | 651 |
| C2_CMO_INV | 4 | 1 | 0.5 | 576 | 609 | 668 |
| C2_CMO_INV | 4 | 2 | 1 | 533 | 563 | 619 |
| C2_CMO_INV | 4 | 2 | 0.5 | 582 | 611 | 667 |

Drive 2, u3 x 0.5, own load L8 (4 x INV_2): summed worst delay k=1 2050 ps, k=2 2150 ps -> k = 1 (the fewest fingers within 2% of the best).

Drive 4, u3 x 0.5, own load L16 (4 x INV_4): summed worst delay k=1 2315 ps, k=2 2303 ps -> k = 1 (the fewest fingers within 2% of the best).

## 3. The tables as drawn

Storage nets: gate width (um) on each internal net of the drive-1 table, drive 1 / this table.
tau: `zicel tau CELL --corner tt` on the Magic R+C netlist (build/tau; '-' = no current run).

| cell | sites | storage nets | L4 | L8 | L16 | rise / fall at 4 x INV_d | tau tt R+C (ps) |
|---|---|---|---|---|---|---|---|
| C2_CMA_INV | 14 | P 2.6/2.6, QI 1.2/1.2 | 388 | 474 | 662 | 297 / 388 | 132 |
| C2_CMA_INV_2 | 22 | P 2.6/1.6, QI 1.2/1.2 | 467 | 511 | 594 | 442 / 511 | 121 |
| C2_CMA_INV_4 | 26 | P 2.6/1.6, QI 1.2/1.2 | 504 | 532 | 580 | 505 / 580 | 121 |
| C2_CSU_INV | 16 | P 3.865/3.865, QI 1.565/1.565 | 391 | 473 | 717 | 358 / 391 | 68 |
| C2_CSU_INV_2 | 22 | P 3.865/2.715, QI 1.565/1.565 | 482 | 526 | 618 | 503 / 526 | 62 |
| C2_CSU_INV_4 | 26 | P 3.865/2.715, QI 1.565/1.565 | 518 | 547 | 594 | 566 / 594 | 62 |
| C2_CVB_INV | 21 | QI 1.14/1.14, P 2.58/2.58 | 268 | 436 | 800 | 268 / 254 | 116 |
| C2_CVB_INV_2 | 28 | QI 1.14/1.14, P 2.58/1.59 | 357 | 409 | 523 | 409 / 401 | 107 |
| C2_CVB_INV_4 | 31 | QI 1.14/1.14, P 2.58/1.59 | 394 | 423 | 472 | 472 / 470 | 107 |
| C2_CMO_INV | 19 | L 2.4/2.4, X 1.41/1.41, Y 0.3/0.3, QB 3/3 | 445 | 560 | 804 | 445 / 390 | 72 |
| C2_CMO_INV_2 | 28 | L 2.4/2.4, X 1.41/1.41, Y 0.3/0.3, QB 3/1.8 | 549 | 605 | 720 | 605 / 553 | 64 |
| C2_CMO_INV_4 | 31 | L 2.4/2.4, X 1.41/1.41, Y 0.3/0.3, QB 3/1.8 | 576 | 609 | 668 | 668 / 621 | 64 |

## 4. C2_BN_INV against INV_1 + C2

Sites: C2_BN_INV 16; INV_1 + C2_CMA_INV 17; INV_1 + C2_CMA_STD 17. Same bench, L4; events: B last Q rise (B falls), B last Q fall, A last rise, A last fall.

| corner | cell | B-last rise | B-last fall | A-last rise | A-last fall | worst |
|---|---|---|---|---|---|---|
| tt | sizing: NMOS of i1/m3/m4 60, u1 NMOS 60 (x 0.01 um) | 348 | 451 | 271 | 409 | 451 |
| tt | sizing: NMOS of i1/m3/m4 60, u1 NMOS 80 (x 0.01 um) | 358 | 413 | 280 | 372 | 413 |
| tt | sizing: NMOS of i1/m3/m4 60, u1 NMOS 99 (x 0.01 um) | 367 | 392 | 289 | 350 | 392 |
| tt | sizing: NMOS of i1/m3/m4 80, u1 NMOS 60 (x 0.01 um) | 323 | 452 | 247 | 412 | 452 |
| tt | sizing: NMOS of i1/m3/m4 80, u1 NMOS 80 (x 0.01 um) | 331 | 415 | 255 | 374 | 415 |
| tt | sizing: NMOS of i1/m3/m4 80, u1 NMOS 99 (x 0.01 um) | 338 | 393 | 261 | 353 | 393 |
| tt | sizing: NMOS of i1/m3/m4 99, u1 NMOS 60 (x 0.01 um) | 311 | 456 | 234 | 416 | 456 |
| tt | sizing: NMOS of i1/m3/m4 99, u1 NMOS 80 (x 0.01 um) | 317 | 418 | 240 | 378 | 418 |
| tt | sizing: NMOS of i1/m3/m4 99, u1 NMOS 99 (x 0.01 um) | 323 | 396 | 246 | 356 | 396 |
| tt | C2_BN_INV | 323 | 396 | 246 | 356 | 396 |
| tt | INV_1 + C2_CMA_INV | 350 | 431 | 273 | 388 | 431 |
| tt | INV_1 + C2_CMA_STD | 347 | 452 | 270 | 410 | 452 |
| ss | C2_BN_INV | 484 | 625 | 369 | 562 | 625 |
| ss | INV_1 + C2_CMA_INV | 522 | 669 | 408 | 603 | 669 |
| ss | INV_1 + C2_CMA_STD | 519 | 704 | 404 | 640 | 704 |
| ff | C2_BN_INV | 236 | 274 | 178 | 245 | 274 |
| ff | INV_1 + C2_CMA_INV | 259 | 303 | 201 | 272 | 303 |
| ff | INV_1 + C2_CMA_STD | 256 | 318 | 198 | 287 | 318 |

- against INV_1 + C2_CMA_INV: faster at every event and corner: yes; area 16 against 17 sites: smaller; tau tt R+C 189 ps against 132 ps
- against INV_1 + C2_CMA_STD: faster at every event and corner: yes; area 16 against 17 sites: smaller; tau tt R+C 189 ps against 210 ps

## 5. Walk of C2_SETN_INV (21 sites), L4

One input change (through its INV_1) every 10 ns; delay where Q must change; every step ends with Q within 10 % of the logic's rail: tt True, ss True, ff True

| step | tt | ss | ff |
|---|---|---|---|
| A+ Q=0 | - | - | - |
| SN- Q=1 | 295 | 438 | 218 |
| SN+ Q=1 | - | - | - |
| A- Q=0 | 603 | 938 | 424 |
| SN- Q=1 | 313 | 464 | 233 |
| SN+ Q=0 | 690 | 1071 | 487 |
| B+ Q=0 | - | - | - |
| SN- Q=1 | 290 | 431 | 213 |
| SN+ Q=1 | - | - | - |
| A+ Q=1 | - | - | - |
| B- Q=1 | - | - | - |
| A- Q=0 | 603 | 937 | 423 |
| B+ Q=0 | - | - | - |
| A+ Q=1 | 342 | 516 | 250 |
| B- Q=1 | - | - | - |
| A- Q=0 | 603 | 937 | 424 |

## 5. Walk of C2_BN_INV (16 sites), L4

One input change (through its INV_1) every 10 ns; delay where Q must change; every step ends with Q within 10 % of the logic's rail: tt True, ss True, ff True

| step | tt | ss | ff |
|---|---|---|---|
| A+ Q=0 | - | - | - |
| B- Q=1 | 323 | 482 | 236 |
| A- Q=1 | - | - | - |
| B+ Q=0 | 396 | 625 | 274 |
| B- Q=0 | - | - | - |
| A+ Q=1 | 246 | 370 | 178 |
| B+ Q=1 | - | - | - |
| A- Q=0 | 356 | 563 | 246 |

## 5. Walk of C2_ASYMR_INV (12 sites), L4

One input change (through its INV_1) every 10 ns; delay where Q must change; every step ends with Q within 10 % of the logic's rail: tt True, ss True, ff True

| step | tt | ss | ff |
|---|---|---|---|
| B+ Q=0 | - | - | - |
| A+ Q=1 | 237 | 348 | 176 |
| A- Q=1 | - | - | - |
| B- Q=0 | 430 | 661 | 308 |
| A+ Q=1 | 242 | 354 | 180 |
| B+ Q=1 | - | - | - |
| A- Q=1 | - | - | - |
| B- Q=0 | 430 | 661 | 308 |
