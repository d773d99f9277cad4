# Sign-off

Regenerate: `zicel gen all && zicel drc all && zicel lvs all && zicel pins all && zicel report`.
DRC: kit run_drc.py --no_density with the extra rules, each cell between two TAPs and in the abutment array. LVS: kit run_lvs.py against the table CDL. Pins: >= 2 on-grid Via1 sites per signal pin.

| cell | devices | width (sites) | area (um^2) | DRC | LVS | pins | kit peer | kit area (um^2, 1.2 V) |
|---|---|---|---|---|---|---|---|---|
| AND2 | 6 | 7 | 15.52 | clean | match | pass (A 2, B 2, X 2 sites) | sg13g2_and2_1 | 9.07 |
| BUF_2 | 4 | 7 | 15.52 | clean | match | pass (A 2, X 2 sites) | sg13g2_buf_2 | 9.07 |
| BUF_4 | 4 | 10 | 22.18 | clean | match | pass (A 2, X 4 sites) | sg13g2_buf_4 | 14.52 |
| C2_ASYMR_INV | 10 | 12 | 26.61 | clean | match | pass (A 2, B 2, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_ASYM_INV | 10 | 12 | 26.61 | clean | match | pass (A 2, B 2, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_BN_INV | 12 | 16 | 35.48 | clean | match | pass (A 2, B 2, Q 6 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CMA_2XW | 16 | 19 | 42.13 | clean | match | pass (A 3, B 5, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CMA_INV | 12 | 14 | 31.05 | clean | match | pass (A 2, B 2, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CMA_INV_2 | 16 | 22 | 48.79 | clean | match | pass (A 2, B 2, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CMA_INV_4 | 16 | 26 | 57.66 | clean | match | pass (A 2, B 2, Q 4 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CMA_STD | 10 | 14 | 31.05 | clean | match | pass (A 2, B 2, Q 6 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CMO_INV | 16 | 19 | 42.13 | clean | match | pass (A 4, B 3, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CMO_INV_2 | 20 | 28 | 62.09 | clean | match | pass (A 4, B 3, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CMO_INV_4 | 20 | 31 | 68.75 | clean | match | pass (A 4, B 3, Q 3 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CMO_STD | 14 | 16 | 35.48 | clean | match | pass (A 4, B 3, Q 13 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CSU_2XW | 18 | 22 | 48.79 | clean | match | pass (A 5, B 13, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CSU_INV | 14 | 16 | 35.48 | clean | match | pass (A 5, B 6, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CSU_INV_2 | 18 | 22 | 48.79 | clean | match | pass (A 5, B 6, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CSU_INV_4 | 18 | 26 | 57.66 | clean | match | pass (A 5, B 5, Q 4 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CSU_STD | 12 | 12 | 26.61 | clean | match | pass (A 5, B 5, Q 6 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CVB_INV | 14 | 21 | 46.57 | clean | match | pass (A 7, B 7, Q 3 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CVB_INV_2 | 18 | 28 | 62.09 | clean | match | pass (A 7, B 7, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CVB_INV_4 | 18 | 31 | 68.75 | clean | match | pass (A 7, B 7, Q 3 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_CVB_STD | 12 | 17 | 37.70 | clean | match | pass (A 7, B 7, Q 9 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_DICE_INV | 26 | 35 | 77.62 | clean | match | pass (A 12, B 16, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_RSTN_INV | 17 | 19 | 42.13 | clean | match | pass (A 8, B 9, Q 2, RN 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C2_SETN_INV | 19 | 21 | 46.57 | clean | match | pass (A 5, B 5, Q 2, SN 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C3_CSU_INV | 18 | 21 | 46.57 | clean | match | pass (A 5, B 5, C 5, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C4_CMA_INV | 24 | 26 | 57.66 | clean | match | pass (A 2, B 6, C 8, D 2, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C4_CMO_INV | 24 | 29 | 64.31 | clean | match | pass (A 14, B 10, C 7, D 2, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| C4_CSU_INV | 22 | 26 | 57.66 | clean | match | pass (A 14, B 10, C 7, D 2, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| DLY2 | 14 | 16 | 35.48 | clean | match | pass (A 2, X 2 sites) | sg13g2_dlygate4sd3_1 | 16.33 |
| DLY4 | 38 | 40 | 88.70 | clean | match | pass (A 2, X 2 sites) | sg13g2_dlygate4sd3_1 | 16.33 |
| FILL_1 | 0 | 1 | 2.22 | clean | match | pass | sg13g2_fill_1 | 1.81 |
| FILL_2 | 0 | 2 | 4.44 | clean | match | pass | sg13g2_fill_2 | 3.63 |
| FILL_4 | 0 | 4 | 8.87 | clean | match | pass | sg13g2_fill_4 | 7.26 |
| INV_1 | 2 | 3 | 6.65 | clean | match | pass (A 2, Y 2 sites) | sg13g2_inv_1 | 5.44 |
| INV_2 | 2 | 5 | 11.09 | clean | match | pass (A 2, Y 2 sites) | sg13g2_inv_2 | 7.26 |
| INV_4 | 2 | 9 | 19.96 | clean | match | pass (A 2, Y 4 sites) | sg13g2_inv_4 | 10.89 |
| LATCH | 14 | 17 | 37.70 | clean | match | pass (D 2, EN 4, Q 2 sites) | sg13g2_dlhq_1 | 30.84 |
| MUTEX | 12 | 14 | 31.05 | clean | match | pass (G1 2, G2 2, R1 3, R2 3 sites) | sg13g2_dlhq_1 | 30.84 |
| NAND2 | 4 | 5 | 11.09 | clean | match | pass (A 2, B 2, Y 2 sites) | sg13g2_nand2_1 | 7.26 |
| NOR2 | 4 | 5 | 11.09 | clean | match | pass (A 2, B 2, Y 2 sites) | sg13g2_nor2_1 | 7.26 |
| OR2 | 6 | 7 | 15.52 | clean | match | pass (A 2, B 2, X 2 sites) | sg13g2_or2_1 | 9.07 |
| TAP | 0 | 3 | 6.65 | clean | match | pass | - | - |
| TIEHI | 2 | 3 | 6.65 | clean | match | pass (H 2 sites) | sg13g2_tiehi | 7.26 |
| TIELO | 2 | 3 | 6.65 | clean | match | pass (L 2 sites) | sg13g2_tielo | 7.26 |
