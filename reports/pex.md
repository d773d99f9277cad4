# Post-layout: extraction, logic proof and DC tests

Regenerate: `zicel gen all && zicel pex all && zicel hold all --corner tt --extracted && zicel hold all --corner ss --extracted && zicel hold all --corner tt && zicel hold all --corner ss && zicel report`.

- Extraction: Magic with the kit's magicrc, each cell between two TAPs: devices (netgen against the table's X-form netlist), C (`ext2spice cthresh 0`), R+C (`extresist all`, `rthresh 0`).
- Logic proof (`zicel hold`, zicel/holdstate.py): every single-input change from every reachable state, each input driven from a 100 ps PWL edge through two INV_1, outputs loaded by four INV_1 (FO4), 200 ns per vector with every node shunted by 10 MOhm to one rail, then to the other (leakage stress); output within 10% of the expected rail 20 ns after each vector and at its end, and equal to the Verilog model (iverilog) at every step.
- Worst level: the largest distance of any output sample from its expected rail (mV), over both leakage directions. Worst delay: the largest input (DUT pin, 50 %) to output (50 %) delay of any output edge of the walk on the bench (ps).
- DC tests (zicel/dctest.py): TIEHI's H / TIELO's L within 1% of the rail while sourcing / sinking 1 uA; TAP and FILL: VDD current at most 1 nA (VDD-VSS resistance at least VDD / 1 nA).

## Extraction

| cell | netgen | devices | nets | R | C total (fF) |
|---|---|---|---|---|---|
| BUF_2 | match | 6 | 5 | 47 | 3.227 |
| BUF_4 | match | 10 | 5 | 56 | 4.6638 |
| C2_ASYM_INV | match | 10 | 9 | 56 | 6.5527 |
| C2_CMA_2XW | match | 16 | 13 | 72 | 9.0136 |
| C2_CMA_INV | match | 12 | 11 | 59 | 6.8726 |
| C2_CMA_STD | match | 10 | 10 | 61 | 5.6294 |
| C2_CMO_INV | match | 16 | 11 | 73 | 10.5034 |
| C2_CMO_STD | match | 14 | 10 | 67 | 8.9025 |
| C2_CSU_2XW | match | 22 | 11 | 90 | 13.5775 |
| C2_CSU_INV | match | 14 | 11 | 63 | 8.8025 |
| C2_CSU_STD | match | 12 | 10 | 57 | 7.6212 |
| C2_CVB_INV | match | 14 | 11 | 76 | 11.7243 |
| C2_CVB_STD | match | 12 | 10 | 67 | 10.3474 |
| C2_RSTN_INV | match | 18 | 14 | 70 | 11.8486 |
| C3_CSU_INV | match | 18 | 14 | 76 | 11.5584 |
| FILL_1 | match | 0 | 2 | 28 | 0.3611 |
| FILL_2 | match | 0 | 2 | 28 | 0.3937 |
| FILL_4 | match | 0 | 2 | 28 | 0.459 |
| INV_1 | match | 2 | 4 | 38 | 1.5414 |
| INV_2 | match | 4 | 4 | 43 | 2.0331 |
| INV_4 | match | 8 | 4 | 52 | 3.5173 |
| TAP | match | 0 | 2 | 6 | 0.2226 |
| TIEHI | match | 2 | 4 | 36 | 1.457 |
| TIELO | match | 2 | 4 | 36 | 1.4921 |

## Corner tt (mos_tt, 3.3 V, 27 C)

| cell | steps | table: worst level (mV) | table: worst delay (ps) | R+C: worst level (mV) | R+C: worst delay (ps) | result |
|---|---|---|---|---|---|---|
| BUF_2 | 3 | 4.3 | 172 | 7.5 | 192 | pass |
| BUF_4 | 3 | 2.0 | 205 | 4.5 | 230 | pass |
| C2_ASYM_INV | 16 | 11.9 | 334 | 15.3 | 380 | pass |
| C2_CMA_2XW | 20 | 12.4 | 469 | 15.2 | 555 | pass |
| C2_CMA_INV | 20 | 12.2 | 394 | 15.6 | 468 | pass |
| C2_CMA_STD | 20 | 18.1 | 416 | 23.4 | 481 | pass |
| C2_CMO_INV | 20 | 11.3 | 448 | 16.0 | 529 | pass |
| C2_CMO_STD | 20 | 50.0 | 375 | 77.2 | 449 | pass |
| C2_CSU_2XW | 20 | 11.4 | 513 | 14.9 | 614 | pass |
| C2_CSU_INV | 20 | 12.1 | 397 | 14.2 | 440 | pass |
| C2_CSU_STD | 20 | 19.3 | 376 | 25.0 | 433 | pass |
| C2_CVB_INV | 20 | 16.5 | 272 | 20.4 | 339 | pass |
| C2_CVB_STD | 20 | 18.7 | 280 | 24.2 | 379 | pass |
| C2_RSTN_INV | 42 | 10.7 | 523 | 14.0 | 591 | pass |
| C3_CSU_INV | 64 | 15.1 | 530 | 18.2 | 626 | pass |
| FILL_1 | DC | | | I(VDD) 3.2e-13 A | | pass |
| FILL_2 | DC | | | I(VDD) 9.5e-14 A | | pass |
| FILL_4 | DC | | | I(VDD) 3.8e-14 A | | pass |
| INV_1 | 3 | 11.6 | 144 | 18.4 | 184 | pass |
| INV_2 | 3 | 6.7 | 95 | 6.9 | 107 | pass |
| INV_4 | 3 | 2.6 | 82 | 4.7 | 97 | pass |
| TAP | DC | | | I(VDD) 0 A | | pass |
| TIEHI | DC | | | H 3.2954 V | | pass |
| TIELO | DC | | | L 0.0025 V | | pass |

## Corner ss (mos_ss, 3 V, 125 C)

| cell | steps | table: worst level (mV) | table: worst delay (ps) | R+C: worst level (mV) | R+C: worst delay (ps) | result |
|---|---|---|---|---|---|---|
| BUF_2 | 3 | 8.4 | 251 | 11.8 | 281 | pass |
| BUF_4 | 3 | 4.5 | 308 | 6.4 | 348 | pass |
| C2_ASYM_INV | 16 | 15.9 | 495 | 21.5 | 566 | pass |
| C2_CMA_2XW | 20 | 15.8 | 744 | 20.0 | 881 | pass |
| C2_CMA_INV | 20 | 16.3 | 603 | 20.3 | 721 | pass |
| C2_CMA_STD | 20 | 23.5 | 637 | 35.5 | 747 | pass |
| C2_CMO_INV | 20 | 17.4 | 689 | 22.0 | 814 | pass |
| C2_CMO_STD | 20 | 79.6 | 575 | 122.4 | 687 | pass |
| C2_CSU_2XW | 20 | 16.6 | 794 | 19.0 | 957 | pass |
| C2_CSU_INV | 20 | 16.3 | 612 | 20.3 | 680 | pass |
| C2_CSU_STD | 20 | 28.2 | 566 | 37.8 | 651 | pass |
| C2_CVB_INV | 20 | 23.4 | 404 | 30.7 | 536 | pass |
| C2_CVB_STD | 20 | 27.8 | 426 | 37.9 | 583 | pass |
| C2_RSTN_INV | 42 | 17.1 | 805 | 20.8 | 914 | pass |
| C3_CSU_INV | 64 | 21.6 | 830 | 27.8 | 992 | pass |
| FILL_1 | DC | | | I(VDD) 1.7e-13 A | | pass |
| FILL_2 | DC | | | I(VDD) 1.9e-15 A | | pass |
| FILL_4 | DC | | | I(VDD) 1.9e-15 A | | pass |
| INV_1 | 3 | 15.8 | 213 | 27.5 | 274 | pass |
| INV_2 | 3 | 9.2 | 140 | 10.6 | 159 | pass |
| INV_4 | 3 | 4.4 | 117 | 7.7 | 140 | pass |
| TAP | DC | | | I(VDD) 0 A | | pass |
| TIEHI | DC | | | H 2.9925 V | | pass |
| TIELO | DC | | | L 0.0039 V | | pass |
