# Planted faults

Regenerate: `zicel faults all` (zicel/verify/faults.py; its docstring says what each check must name to count).

## Cut nets (49 cuts; logic proof at tt on the cut copy's Magic R+C netlist)

| cell | cut net | kit LVS | netgen | logic proof | verdict |
|---|---|---|---|---|---|
| C2_ASYM_INV | P | **caught**: unmatched nets (layout only) $9, (layout only) $11, (layout only) $12, P, QI, A, VDD, VSS; devices on P: M1, M7, U1N, U1P, U3N, U3P; 10 devices extracted | **caught**: mismatched nets P; devices 10 / 10 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (30 samples wrong) | caught |
| C2_ASYM_INV | QI | **caught**: unmatched nets (layout only) $5, (layout only) $8, P, QI, VDD, VSS; devices on QI: U1N, U1P; 10 devices extracted | **caught**: mismatched nets QI; devices 10 / 10 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (10 samples wrong) | caught |
| C2_ASYM_INV | n1 | **caught**: unmatched nets (layout only) $5, N1, VSS; devices on n1: M8; 10 devices extracted | **caught**: mismatched nets n1; devices 10 / 10 | **caught**: SPICE settled 0.009 V, table says 1 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CMA_2XW | P | **caught**: unmatched nets N1A, N1B, P1A, P1B, (layout only) $4, (layout only) $6, (layout only) $8, (layout only) $9, (layout only) $13, (layout only) $14, (layout only) $15, (layout only) $16, (layout only) $17, (layout only) $19, (layout only) $20, P, QI, B, VDD, VSS; devices on P: M2A, M2B, M4A, M4B, U1N, U1P, U2PA, U3N, U3P; 16 devices extracted | **caught**: mismatched nets P; devices 16 / 16 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_2XW | QI | **caught**: unmatched nets QI, (layout only) $10, (layout only) $14, (layout only) $15, (layout only) $16, KN, KP, P, VDD, VSS; devices on QI: U1N, U1P, U2NA, U2NB, U2PA, U2PB; 16 devices extracted | **caught**: mismatched nets QI; devices 16 / 16 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CMA_INV | P | **caught**: unmatched nets (layout only) $6, (layout only) $12, (layout only) $13, (layout only) $15, (layout only) $16, P, QI, B, VDD, VSS; devices on P: M2, M4, U1N, U1P, U2PA, U3N, U3P; 12 devices extracted | **caught**: mismatched nets P; devices 12 / 12 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_INV | QI | **caught**: unmatched nets QI, (layout only) $4, (layout only) $12, (layout only) $13, (layout only) $14, KN, KP, P, VDD, VSS; devices on QI: U1N, U1P, U2NA, U2NB, U2PA, U2PB; 12 devices extracted | **caught**: mismatched nets A, B, QI; devices 12 / 12 | **caught**: SPICE settled 0.001 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CMA_INV | kn | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMA_INV | kp | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMA_STD | P | **caught**: unmatched nets (layout only) $6, (layout only) $11, (layout only) $12, (layout only) $14, P, B, Q, VDD, VSS; devices on P: M2, M4, U1N, U1P, U2PA; 10 devices extracted | **caught**: mismatched nets P; devices 10 / 10 | **caught**: SPICE settled 3.277 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_STD | kn | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMA_STD | kp | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMO_INV | L | **caught**: unmatched nets (layout only) $6, (layout only) $13, (layout only) $14, L, QB, VDD, VSS; devices on L: M10, M11, M12, M13, M14; 16 devices extracted | **caught**: mismatched nets L; devices 16 / 16 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_INV | QB | **caught**: unmatched nets (layout only) $7, (layout only) $13, (layout only) $15, L, QB, VDD, VSS; devices on QB: M11, M12, M13, M14; 16 devices extracted | **caught**: mismatched nets QB; devices 16 / 16 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_INV | X | **caught**: unmatched nets (layout only) $11, (layout only) $13, X, A, VDD; devices on X: M1, M2, M9; 16 devices extracted | **caught**: mismatched nets X; devices 16 / 16 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (30 samples wrong) | caught |
| C2_CMO_INV | Y | **caught**: unmatched nets (layout only) $6, (layout only) $13, Y, B, VSS; devices on Y: M6, M7, M8; 16 devices extracted | **caught**: mismatched nets Y; devices 16 / 16 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (28 samples wrong) | caught |
| C2_CMO_STD | QB | **caught**: unmatched nets QB, (layout only) $8, (layout only) $11, (layout only) $12, Q, VDD, VSS; devices on QB: M11, M12, M13, M14; 14 devices extracted | **caught**: mismatched nets QB; devices 14 / 14 | **caught**: SPICE settled 0.382 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_STD | X | **caught**: unmatched nets (layout only) $10, (layout only) $12, X, A, VDD; devices on X: M1, M2, M9; 14 devices extracted | **caught**: mismatched nets X; devices 14 / 14 | **caught**: SPICE settled 2.746 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_STD | Y | **caught**: unmatched nets (layout only) $7, (layout only) $11, Y, B, VSS; devices on Y: M6, M7, M8; 14 devices extracted | **caught**: mismatched nets Y; devices 14 / 14 | **caught**: SPICE settled 3.223 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CSU_2XW | P | **caught**: unmatched nets (layout only) $3, (layout only) $7, (layout only) $16, (layout only) $18, P, QI, B, VDD, VSS; devices on P: M2, M7, M8, U1N, U1P, U3N, U3P; 14 devices extracted | **caught**: mismatched nets P; devices 14 / 14 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CSU_2XW | QI | **caught**: unmatched nets QI, (layout only) $4, (layout only) $11, (layout only) $13, (layout only) $14, P, X, Y, VDD, VSS; devices on QI: M7, M8, U1N, U1P; 16 devices extracted | **caught**: mismatched nets P, QI, VDD, VSS, x, y; devices on QI: M7, M8, U1N, U1P; devices 16 / 14 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CSU_2XW | x | **caught**: unmatched nets X, (layout only) $10, (layout only) $11, (layout only) $12, P, QI, A, B, VDD; devices on x: M5A, M6B, M7; 17 devices extracted | **caught**: mismatched nets A, B, P, QI, VDD, p1, x; devices on x: M5A, M6B, M7; devices 17 / 14 | match: every step as the table says | caught |
| C2_CSU_2XW | y | **caught**: unmatched nets Y, (layout only) $6, (layout only) $7, (layout only) $9, P, QI, A, B, VSS; devices on y: M10B, M8, M9A; 17 devices extracted | **caught**: mismatched nets A, B, P, QI, VSS, n1, y; devices on y: M10B, M8, M9A; devices 17 / 14 | match: every step as the table says | caught |
| C2_CSU_INV | P | **caught**: unmatched nets (layout only) $12, (layout only) $13, P, QI, B, VDD, VSS; devices on P: M2, M7, U1N, U1P, U3N, U3P; 14 devices extracted | **caught**: mismatched nets P; devices 14 / 14 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CSU_INV | QI | **caught**: unmatched nets (layout only) $3, (layout only) $11, P, QI, VDD, VSS; devices on QI: U1N, U1P; 14 devices extracted | **caught**: mismatched nets QI; devices 14 / 14 | **caught**: SPICE settled 0.001 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CSU_INV | x | **caught**: unmatched nets (layout only) $12, X, VDD; devices on x: M6; 14 devices extracted | **caught**: mismatched nets x; devices 14 / 14 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CSU_INV | y | **caught**: unmatched nets (layout only) $9, Y, VSS; devices on y: M10; 14 devices extracted | **caught**: mismatched nets y; devices 14 / 14 | **caught**: SPICE settled 0.006 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_CSU_STD | P | **caught**: unmatched nets (layout only) $10, (layout only) $12, P, B, Q, VDD, VSS; devices on P: M2, M7, U1N, U1P; 12 devices extracted | **caught**: mismatched nets P; devices 12 / 12 | **caught**: SPICE settled 3.276 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CSU_STD | x | **caught**: unmatched nets (layout only) $11, X, VDD; devices on x: M6; 12 devices extracted | **caught**: mismatched nets x; devices 12 / 12 | **caught**: SPICE settled 3.277 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CSU_STD | y | **caught**: unmatched nets (layout only) $6, Y, VSS; devices on y: M10; 12 devices extracted | **caught**: mismatched nets y; devices 12 / 12 | **caught**: SPICE settled 0.012 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_CVB_INV | P | **caught**: unmatched nets A, B, KN, KN2, KP, KP2, (layout only) $3, (layout only) $5, (layout only) $7, (layout only) $9, (layout only) $11, (layout only) $12, (layout only) $13, (layout only) $14, (layout only) $16, P, (layout only) A, (layout only) B, VDD, VSS; devices on P: M2, M4, M6, M8, U3N, U3P; 14 devices extracted | **caught**: mismatched nets P; devices 14 / 14 | **caught**: SPICE settled 3.281 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CVB_INV | QI | **caught**: unmatched nets KN, KN2, KP, KP2, QI, (layout only) $2, (layout only) $4, (layout only) $6, (layout only) $10, (layout only) $11, (layout only) $12, (layout only) $13, P, VDD, VSS; devices on QI: M10, M5, U1N, U1P; 14 devices extracted | **caught**: mismatched nets QI; devices 14 / 14 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CVB_INV | kn | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $7, (layout only) $8, VSS; devices on kn: M10, M6, M7; 14 devices extracted | **caught**: mismatched nets kn, kn2; devices 14 / 14 | **caught**: SPICE settled 0.006 V, table says 1 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_INV | kn2 | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $7, (layout only) $8, VSS; devices on kn2: M10, M8, M9; 14 devices extracted | **caught**: mismatched nets kn, kn2; devices 14 / 14 | **caught**: SPICE settled 0.006 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_CVB_INV | kp | **caught**: unmatched nets KP, KP2, (layout only) $10, (layout only) $11, (layout only) $12, VDD; devices on kp: M3, M4, M5; 14 devices extracted | **caught**: mismatched nets kp, kp2; devices 14 / 14 | **caught**: SPICE settled 3.282 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_INV | kp2 | **caught**: unmatched nets KP, KP2, (layout only) $10, (layout only) $11, (layout only) $12, VDD; devices on kp2: M1, M2, M5; 14 devices extracted | **caught**: mismatched nets kp, kp2; devices 14 / 14 | **caught**: SPICE settled 3.279 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_STD | P | **caught**: unmatched nets A, B, KN, KN2, KP, KP2, (layout only) $3, (layout only) $4, (layout only) $5, (layout only) $6, (layout only) $10, (layout only) $11, (layout only) $12, (layout only) $13, P, (layout only) A, (layout only) B, VDD, VSS; devices on P: M2, M4, M6, M8; 12 devices extracted | **caught**: mismatched nets P; devices 12 / 12 | **caught**: SPICE settled 3.276 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CVB_STD | kn | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $8, (layout only) $9, VSS; devices on kn: M10, M6, M7; 12 devices extracted | **caught**: mismatched nets kn, kn2; devices 12 / 12 | **caught**: SPICE settled 0.013 V, table says 1 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_STD | kn2 | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $8, (layout only) $9, VSS; devices on kn2: M10, M8, M9; 12 devices extracted | **caught**: mismatched nets kn, kn2; devices 12 / 12 | **caught**: SPICE settled 0.013 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_CVB_STD | kp | **caught**: unmatched nets KP, KP2, (layout only) $9, (layout only) $10, (layout only) $11, VDD; devices on kp: M3, M4, M5; 12 devices extracted | **caught**: mismatched nets kp, kp2; devices 12 / 12 | **caught**: SPICE settled 3.274 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_STD | kp2 | **caught**: unmatched nets KP, KP2, (layout only) $9, (layout only) $10, (layout only) $11, VDD; devices on kp2: M1, M2, M5; 12 devices extracted | **caught**: mismatched nets kp, kp2; devices 12 / 12 | **caught**: SPICE settled 3.274 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_RSTN_INV | P | **caught**: unmatched nets (layout only) $2, (layout only) $16, (layout only) $17, P, QI, RN, VDD, VSS; devices on P: M2, M7, R1, U1N, U1P, U3N, U3P; 18 devices extracted | **caught**: mismatched nets P, RN, VDD; devices on P: R1; devices 18 / 17 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (82 samples wrong) | caught |
| C2_RSTN_INV | QI | **caught**: unmatched nets (layout only) $4, (layout only) $13, P, QI, VDD, VSS; devices on QI: U1N, U1P; 17 devices extracted | **caught**: mismatched nets QI; devices 17 / 17 | **caught**: SPICE settled 0.002 V, table says 1 (within 10% of a rail) (26 samples wrong) | caught |
| C2_RSTN_INV | x | **caught**: unmatched nets (layout only) $15, X, VDD; devices on x: M6; 17 devices extracted | **caught**: mismatched nets x; devices 17 / 17 | **caught**: SPICE settled 3.289 V, table says 0 (within 10% of a rail) (8 samples wrong) | caught |
| C2_RSTN_INV | y | **caught**: unmatched nets (layout only) $12, Y, VSS; devices on y: M10; 17 devices extracted | **caught**: mismatched nets y; devices 17 / 17 | **caught**: SPICE settled 0.009 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C3_CSU_INV | P | **caught**: unmatched nets (layout only) $12, (layout only) $14, (layout only) $17, (layout only) $18, P, QI, C, VDD, VSS; devices on P: MFP, MN3, MP3, U1N, U1P, U3N, U3P; 18 devices extracted | **caught**: mismatched nets P; devices 18 / 18 | **caught**: SPICE settled 3.283 V, table says 0 (within 10% of a rail) (126 samples wrong) | caught |
| C3_CSU_INV | QI | **caught**: unmatched nets (layout only) $3, (layout only) $13, P, QI, VDD, VSS; devices on QI: U1N, U1P; 18 devices extracted | **caught**: mismatched nets QI; devices 18 / 18 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (94 samples wrong) | caught |
| C3_CSU_INV | x | **caught**: unmatched nets (layout only) $13, X, VDD; devices on x: MPB, MPC; 18 devices extracted | **caught**: mismatched nets x; devices 18 / 18 | **caught**: SPICE settled 3.283 V, table says 0 (within 10% of a rail) (32 samples wrong) | caught |
| C3_CSU_INV | y | **caught**: unmatched nets (layout only) $8, Y, VSS; devices on y: MNB, MNC; 18 devices extracted | **caught**: mismatched nets y; devices 18 / 18 | **caught**: SPICE settled 0.005 V, table says 1 (within 10% of a rail) (30 samples wrong) | caught |

45 caught, 4 no change, 0 missed.

## Pin shifts (pin deck verdict: the shifted pin's rules; sites = on-grid Via1 sites left)

| cell | pin | y+half | y-half | x+grid | x-grid | x+half | x-half |
|---|---|---|---|---|---|---|---|
| BUF_2 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| BUF_2 | X | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| BUF_4 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| BUF_4 | X | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| C2_ASYM_INV | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_ASYM_INV | B | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_ASYM_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_2XW | A | PIN.a (0) | PIN.a (0) | pass (2) | pass (2) | pass (2) | pass (2) |
| C2_CMA_2XW | B | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (6) | pass (6) |
| C2_CMA_2XW | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_INV | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_INV | B | PIN.a (0) | PIN.a (0) | PIN.a (1) | pass (2) | PIN.a (1) | PIN.a (1) |
| C2_CMA_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_STD | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_STD | B | PIN.a (0) | PIN.a (0) | PIN.a (1) | pass (2) | pass (2) | pass (2) |
| C2_CMA_STD | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (6) | pass (6) | pass (6) | pass (6) |
| C2_CMO_INV | A | PIN.a (0) | PIN.a (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| C2_CMO_INV | B | PIN.a,PIN.b (0) | PIN.a (0) | pass (3) | pass (3) | pass (4) | pass (4) |
| C2_CMO_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | pass (2) | PIN.a (1) | PIN.a (1) |
| C2_CMO_STD | A | PIN.a (0) | PIN.a (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| C2_CMO_STD | B | PIN.a,PIN.b (0) | PIN.a (0) | pass (3) | pass (3) | pass (4) | pass (4) |
| C2_CMO_STD | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (13) | pass (13) | pass (13) | pass (13) |
| C2_CSU_2XW | A | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C2_CSU_2XW | B | PIN.a (0) | PIN.a (0) | pass (13) | pass (13) | pass (12) | pass (12) |
| C2_CSU_2XW | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CSU_INV | A | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C2_CSU_INV | B | PIN.a (0) | PIN.a (0) | pass (6) | pass (6) | pass (5) | pass (5) |
| C2_CSU_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CSU_STD | A | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C2_CSU_STD | B | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (6) | pass (6) |
| C2_CSU_STD | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (6) | pass (6) | pass (6) | pass (6) |
| C2_CVB_INV | A | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_INV | B | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (2) | pass (3) | pass (2) | pass (2) |
| C2_CVB_STD | A | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_STD | B | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_STD | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (9) | pass (9) | pass (10) | pass (10) |
| C2_RSTN_INV | A | PIN.a (0) | PIN.a (0) | pass (8) | pass (8) | pass (9) | pass (9) |
| C2_RSTN_INV | B | PIN.a (0) | PIN.a (0) | pass (9) | pass (9) | pass (9) | pass (9) |
| C2_RSTN_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_RSTN_INV | RN | PIN.a (0) | PIN.a (0) | pass (2) | PIN.a (1) | pass (2) | pass (2) |
| C3_CSU_INV | A | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C3_CSU_INV | B | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (6) | pass (6) |
| C3_CSU_INV | C | PIN.a,PIN.b (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C3_CSU_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| INV_1 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| INV_1 | Y | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| INV_2 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| INV_2 | Y | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| INV_4 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| INV_4 | Y | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| TIEHI | H | PIN.a,PIN.b (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| TIELO | L | PIN.a (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
