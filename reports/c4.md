# Four-input C-elements

Regenerate with `zicel study c4` (module `zicel/studies/c4cma.py`; decks and
logs in `sim/c4/` under `$ZICEL_BUILD`, default `build/`). Schematic-level
ngspice (kit `cornerMOShv.lib`, PSP; maximum step 50 ps), no layout parasitics.

## CMA: four-high stacks against the keeper

Variant of `C2_CMA_INV`: its keeper u2 (two series 0.30 um devices per
side), u1 (0.30 / 0.30) and u3 unchanged; the two-high stacks replaced by
four-high stacks (A B C D from the rail to P) at FACTOR x C2_CMA_INV's stack
widths (1.40 um PMOS, 0.60 um NMOS per device): 0.6 .. 2.0 in steps
of 0.1, then steps of 0.05 below the first passing coarse factor. Above one finger
per row a stack is drawn, and simulated, as parallel stacks of equal fingers
(`cma2xw.stack_layout`).

Bench: each input from an INV_1 (ideal 100 ps edge before it), Q drives four
INV_1 (FO4). Eight events 10 ns apart: for each input as the last one (1 ns
after the others) Q rises, then falls. **Switches** = in all eight events,
5 ns after the last input, P and Q within 10 % of their new rails and Q
still at its old rail just before the last input. Delay: the slowest event,
last input VDD/2 to Q VDD/2, ps. Corners: tt, ss, ff, sf, fs at -40 and 125 C, 3.0 V.

Minimum factor: 1.25 (last corner to fail below it: ss-40).
Margin: 15 % on the stack width (cma2xw.choose: minimum x 1.15, up to the 0.05 step).
Chosen factor: 1.45
C4_CMA_INV therefore draws each stack as 2 parallel stack(s) of PMOS fingers 1.015 um
(total 2.030 um per input) and NMOS fingers 0.435 um (total 0.870 um).

C4_CMA_INV's table holds these widths for m1-m8, u1 and u2: yes (its u3 is sized for rise / fall balance below).

| factor | tt-40 | tt+125 | ss-40 | ss+125 | ff-40 | ff+125 | sf-40 | sf+125 | fs-40 | fs+125 |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.60 | **no** | **no** | **no** | **no** | **no** | **no** | **no** | **no** | **no** | **no** |
| 0.70 | **no** | **no** | **no** | **no** | **no** | **no** | **no** | **no** | **no** | **no** |
| 0.80 | **no** | **no** | **no** | **no** | **no** | **no** | **no** | **no** | **no** | **no** |
| 0.90 | **no** | **no** | **no** | **no** | **no** | yes 1903 | **no** | yes 1954 | **no** | **no** |
| 1.00 | **no** | yes 1910 | **no** | **no** | **no** | yes 1280 | yes 3743 | yes 1348 | **no** | **no** |
| 1.10 | yes 2395 | yes 1313 | **no** | yes 2135 | yes 930 | yes 1020 | yes 957 | yes 1087 | **no** | yes 1821 |
| 1.20 | yes 1140 | yes 1111 | **no** | yes 1541 | yes 746 | yes 905 | yes 790 | yes 970 | **no** | yes 1366 |
| 1.25 (minimum) | yes 984 | yes 1044 | yes 3039 | yes 1396 | yes 692 | yes 863 | yes 738 | yes 928 | yes 2886 | yes 1245 |
| 1.30 | yes 884 | yes 990 | yes 1721 | yes 1290 | yes 652 | yes 827 | yes 697 | yes 891 | yes 1568 | yes 1155 |
| 1.40 | yes 759 | yes 910 | yes 1160 | yes 1143 | yes 591 | yes 772 | yes 638 | yes 835 | yes 1046 | yes 1030 |
| 1.50 | yes 686 | yes 852 | yes 955 | yes 1047 | yes 549 | yes 731 | yes 594 | yes 792 | yes 858 | yes 944 |
| 1.60 | yes 633 | yes 807 | yes 840 | yes 977 | yes 517 | yes 699 | yes 563 | yes 757 | yes 753 | yes 881 |
| 1.70 | yes 593 | yes 771 | yes 765 | yes 922 | yes 492 | yes 671 | yes 537 | yes 727 | yes 686 | yes 831 |
| 1.80 | yes 565 | yes 741 | yes 711 | yes 879 | yes 472 | yes 649 | yes 518 | yes 704 | yes 637 | yes 793 |
| 1.90 | yes 540 | yes 717 | yes 673 | yes 844 | yes 458 | yes 630 | yes 501 | yes 686 | yes 601 | yes 762 |
| 2.00 | yes 521 | yes 697 | yes 641 | yes 817 | yes 445 | yes 614 | yes 488 | yes 669 | yes 574 | yes 737 |

## The four-input cells as drawn, same corners (3.0 V)

| cell | tt-40 | tt+125 | ss-40 | ss+125 | ff-40 | ff+125 | sf-40 | sf+125 | fs-40 | fs+125 |
|---|---|---|---|---|---|---|---|---|---|---|
| C4_CMA_INV | yes 602 | yes 742 | yes 887 | yes 917 | yes 469 | yes 682 | yes 506 | yes 724 | yes 803 | yes 828 |
| C4_CSU_INV | yes 619 | yes 863 | yes 729 | yes 994 | yes 537 | yes 765 | yes 590 | yes 831 | yes 652 | yes 902 |
| C4_CMO_INV | yes 554 | yes 759 | yes 639 | yes 860 | yes 490 | yes 682 | yes 569 | yes 771 | yes 547 | yes 755 |

## Delays at tt / ss / ff (FO4 of INV_1), slowest Q rise / Q fall over the last inputs, ps

tt = mos_tt 3.3 V 27 C, ss = mos_ss 3.0 V 125 C, ff = mos_ff 3.6 V -40 C.

| cell | tt | ss | ff |
|---|---|---|---|
| C4_CMA_INV | 544 / 563 | 818 / 917 | 396 / 364 |
| C4_CSU_INV | 560 / 645 | 846 / 994 | 404 / 448 |
| C4_CMO_INV | 483 / 583 | 754 / 860 | 337 / 428 |

## Hold: every memory state (14 input vectors x Q 0 / 1) for 1 us, 125 C, 3.0 V

Holds = P and Q within 10 % of their rails throughout; in brackets the largest
drift of P / Q from its rail, mV. The control row is C4_CMA_INV without its keeper.

| cell | tt+125 | ss+125 | ff+125 | sf+125 | fs+125 |
|---|---|---|---|---|---|
| C4_CMA_INV | yes (0.0 / 0.0) | yes (0.0 / 0.0) | yes (0.0 / 0.0) | yes (0.0 / 0.0) | yes (0.0 / 0.0) |
| C4_CSU_INV | yes (0.0 / 0.0) | yes (0.0 / 0.0) | yes (0.0 / 0.0) | yes (0.0 / 0.0) | yes (0.0 / 0.0) |
| C4_CMO_INV | yes (0.0 / 0.0) | yes (0.0 / 0.0) | yes (0.0 / 0.0) | yes (0.0 / 0.0) | yes (0.0 / 0.0) |
| C4_CMA_INV_NOU2 (control: keeper removed) | yes (26.5 / 0.0) | yes (16.7 / 0.0) | yes (55.2 / 0.0) | yes (38.4 / 0.0) | yes (19.5 / 0.0) |

## C4_CSU_INV: output inverter u3 for rise / fall balance

Criterion (as C3_CSU_INV): the slowest Q fall and the slowest Q rise over the
four last inputs within 1.20x of each other at tt and at ss, FO4 of INV_1;
of the pairs that meet it, the widest NMOS, then the widest PMOS. The four-high
PMOS stack makes P rise, hence Q fall, slow. Slowest rise / slowest fall, ps
(fall / rise):

| u3 PMOS / NMOS um | tt | ss | within 1.20 |
|---|---|---|---|
| 1.00 / 0.99 | 514 / 673 (1.31) | 779 / 1034 (1.33) | no |
| 0.90 / 0.99 | 528 / 662 (1.25) | 800 / 1018 (1.27) | no |
| 0.80 / 0.99 | 549 / 651 (1.19) | 829 / 1002 (1.21) | no |
| 0.75 / 0.99 (table) | 560 / 645 (1.15) | 846 / 994 (1.17) | yes |
| 0.70 / 0.99 | 573 / 640 (1.12) | 867 / 985 (1.14) | yes |
| 0.60 / 0.99 | 608 / 628 (1.03) | 919 / 969 (1.05) | yes |

Widest balanced u3: 0.75 / 0.99 um.

## C4_CMA_INV: output inverter u3 for rise / fall balance

Criterion (as C3_CSU_INV): the slowest Q fall and the slowest Q rise over the
four last inputs within 1.20x of each other at tt and at ss, FO4 of INV_1;
of the pairs that meet it, the widest NMOS, then the widest PMOS. The four-high
PMOS stack makes P rise, hence Q fall, slow. Slowest rise / slowest fall, ps
(fall / rise):

| u3 PMOS / NMOS um | tt | ss | within 1.20 |
|---|---|---|---|
| 1.40 / 0.60 | 379 / 682 (1.80) | 570 / 1090 (1.91) | no |
| 1.40 / 0.99 | 403 / 647 (1.61) | 608 / 1045 (1.72) | no |
| 1.00 / 0.99 | 445 / 605 (1.36) | 668 / 982 (1.47) | no |
| 0.80 / 0.99 | 482 / 584 (1.21) | 724 / 949 (1.31) | no |
| 0.70 / 0.99 | 509 / 573 (1.13) | 764 / 933 (1.22) | no |
| 0.60 / 0.99 (table) | 544 / 563 (1.03) | 818 / 917 (1.12) | yes |
| 0.50 / 0.99 | 594 / 552 (0.93) | 894 / 900 (1.01) | yes |

Widest balanced u3: 0.60 / 0.99 um.

## CVB and CMO with four inputs

**CMO: built** (`C4_CMO_INV`, a reconstruction as C2_CMO_INV: NAND4 -> X, NOR4 -> Y,
drivers m9 / m10 onto L, loop m11-m14, output inverter u2 from QB). Its
structure scales: the NAND4 / NOR4 are two ordinary series-parallel gates
whose pull-up and pull-down line up column by column, and X, Y and L each
stay on one side of the input crossing. Figures in the tables above.

**CVB: not built.** The paper says the CVB "does not scale easily for more than
two inputs", and no four-input van Berkel schematic was available here. The
four-input network in van Berkel's manner built here by hand (`c4cma.cvb4_variant`:
input devices shared by the drive path and the keeper paths, the Q'-gated
devices only bridges) is a C-element at switch level (all 32 input / Q'
combinations: pull-up on iff all inputs 0, or Q' = 0 and any input 0; dual
pull-down): **yes**. Measured against the cells built:

| cell | transistors | gates per input | diffusion chains P / N (>=) | nets needing a link P row / N row |
|---|---|---|---|---|
| C4_CSU_INV | 22 | A:4 B:4 C:4 D:4 | 2 / 2 | x / y |
| C4_CMA_INV | 24 | A:4 B:4 C:4 D:4 | 2 / 2 | P / P |
| C4_CMO_INV | 24 | A:4 B:4 C:4 D:4 | 2 / 2 | X / Y |
| C4CVBV | 30 | A:4 B:6 C:6 D:4 | 3 / 3 | P, p1, p3, pa, pb / P, n1, n3, na, nb |

"Nets needing a link": non-rail S/D nets on three or more S/D sides, so on
two strips or more, each needing a horizontal Metal1 link inside its row
(track 7 / 8 in the P row, track 3 in the N row) or across the gap. The
bridge network needs 5 of them in each row; the row has one or two
inner tracks per row (C2_CVB_INV already spends both, kp / kp2 on track 8 and
kn / kn2 on track 3, for its two per row), and the three gap tracks also carry
the four inputs (on 6 gates each for B and C), Q' (three bridge columns and u1)
and P. The keeper paths are four devices deep (rail - input - bridge - input - P)
against two in the CSU (parallel input - Q' device).

Schematic delay of the bridge network (same bench, C2_CVB_INV's widths):

| cell | tt-40 | tt+125 | ss-40 | ss+125 | ff-40 | ff+125 | sf-40 | sf+125 | fs-40 | fs+125 |
|---|---|---|---|---|---|---|---|---|---|---|
| C4CVBV | yes 756 | yes 1175 | yes 884 | yes 1334 | yes 667 | yes 1056 | yes 732 | yes 1138 | yes 789 | yes 1218 |
| C4_CSU_INV | yes 619 | yes 863 | yes 729 | yes 994 | yes 537 | yes 765 | yes 590 | yes 831 | yes 652 | yes 902 |

| cell | tt 3.3 V 27 C: slowest Q rise / fall, ps |
|---|---|
| C4CVBV | 567 / 835 |
| C4_CSU_INV | 560 / 645 |
| C4_CMA_INV | 544 / 563 |
| C4_CMO_INV | 483 / 583 |

So a four-input CVB would be a cell of our own invention, with 8 more
transistors than C4_CSU_INV, five multi-strip nets to link in each row where
the row offers one (N) or two (P) inner tracks, a keeper path twice as deep,
and slower than C4_CSU_INV at every corner above; it is not drawn. (The
track count is an estimate from these numbers, not a routing search: no
placement of it was tried.)
