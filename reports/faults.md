# Planted faults

Regenerate: `zicel faults all` (zicel/verify/faults.py; its docstring says what each check must name to count).

## Cut nets (132 cuts; logic proof at tt on the cut copy's Magic R+C netlist)

| cell | cut net | kit LVS | netgen | logic proof | verdict |
|---|---|---|---|---|---|
| C2_ASYMR_INV | P | **caught**: unmatched nets (layout only) $3, (layout only) $10, (layout only) $12, P, QI, A, VDD, VSS; devices on P: M1, M3, U1N, U1P, U3N, U3P; 10 devices extracted | **caught**: mismatched nets P; devices 10 / 10 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (30 samples wrong) | caught |
| C2_ASYMR_INV | QI | **caught**: unmatched nets (layout only) $5, (layout only) $8, P, QI, VDD, VSS; devices on QI: U1N, U1P; 10 devices extracted | **caught**: mismatched nets QI; devices 10 / 10 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (10 samples wrong) | caught |
| C2_ASYMR_INV | p1 | **caught**: unmatched nets (layout only) $9, P1, VDD; devices on p1: M3, M4; 10 devices extracted | **caught**: mismatched nets p1; devices 10 / 10 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_ASYM_INV | P | **caught**: unmatched nets (layout only) $9, (layout only) $11, (layout only) $12, P, QI, A, VDD, VSS; devices on P: M1, M7, U1N, U1P, U3N, U3P; 10 devices extracted | **caught**: mismatched nets P; devices 10 / 10 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (30 samples wrong) | caught |
| C2_ASYM_INV | QI | **caught**: unmatched nets (layout only) $5, (layout only) $8, P, QI, VDD, VSS; devices on QI: U1N, U1P; 10 devices extracted | **caught**: mismatched nets QI; devices 10 / 10 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (10 samples wrong) | caught |
| C2_ASYM_INV | n1 | **caught**: unmatched nets (layout only) $5, N1, VSS; devices on n1: M8; 10 devices extracted | **caught**: mismatched nets n1; devices 10 / 10 | **caught**: SPICE settled 0.009 V, table says 1 (within 10% of a rail) (4 samples wrong) | caught |
| C2_BN_INV | BN | **caught**: unmatched nets (layout only) $2, (layout only) $10, BN, B, VDD, VSS; devices on BN: I1N, I1P; 12 devices extracted | **caught**: mismatched nets BN; devices 12 / 12 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_BN_INV | P | **caught**: unmatched nets (layout only) $6, (layout only) $12, (layout only) $13, (layout only) $15, BN, P, Q, VDD, VSS; devices on P: M2, M4, U1N, U1P, U2PA; 12 devices extracted | **caught**: mismatched nets P; devices 12 / 12 | **caught**: SPICE settled 3.277 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_BN_INV | kn | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_BN_INV | kp | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMA_2XW | P | **caught**: unmatched nets N1A, N1B, P1A, P1B, (layout only) $4, (layout only) $6, (layout only) $8, (layout only) $9, (layout only) $13, (layout only) $14, (layout only) $15, (layout only) $16, (layout only) $17, (layout only) $19, (layout only) $20, P, QI, B, VDD, VSS; devices on P: M2A, M2B, M4A, M4B, U1N, U1P, U2PA, U3N, U3P; 16 devices extracted | **caught**: mismatched nets P; devices 16 / 16 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_2XW | QI | **caught**: unmatched nets QI, (layout only) $10, (layout only) $14, (layout only) $15, (layout only) $16, KN, KP, P, VDD, VSS; devices on QI: U1N, U1P, U2NA, U2NB, U2PA, U2PB; 16 devices extracted | **caught**: mismatched nets QI; devices 16 / 16 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CMA_INV | P | **caught**: unmatched nets (layout only) $6, (layout only) $12, (layout only) $13, (layout only) $15, (layout only) $16, P, QI, B, VDD, VSS; devices on P: M2, M4, U1N, U1P, U2PA, U3N, U3P; 12 devices extracted | **caught**: mismatched nets P; devices 12 / 12 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_INV | QI | **caught**: unmatched nets QI, (layout only) $4, (layout only) $12, (layout only) $13, (layout only) $14, KN, KP, P, VDD, VSS; devices on QI: U1N, U1P, U2NA, U2NB, U2PA, U2PB; 12 devices extracted | **caught**: mismatched nets A, B, QI; devices 12 / 12 | **caught**: SPICE settled 0.001 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CMA_INV | kn | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMA_INV | kp | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMA_INV_2 | P | **caught**: unmatched nets (layout only) $8, (layout only) $14, (layout only) $15, (layout only) $17, (layout only) $18, P, QI, B, VDD, VSS; devices on P: M2, M4, U1N, U1P, U2PA, U3N, U3P; 16 devices extracted | **caught**: mismatched nets P; devices 16 / 16 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_INV_2 | QI | **caught**: unmatched nets QI, (layout only) $10, (layout only) $14, (layout only) $15, (layout only) $16, KN, KP, P, VDD, VSS; devices on QI: U1N, U1P, U2NA, U2NB, U2PA, U2PB; 16 devices extracted | **caught**: mismatched nets A, B, QI; devices 16 / 16 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CMA_INV_2 | kn | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMA_INV_2 | kp | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMA_INV_2 | n | **caught**: unmatched nets (layout only) $4, (layout only) $13, N, P, VDD, VSS; devices on n: U3N, U3P; 16 devices extracted | **caught**: mismatched nets n; devices 16 / 16 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_INV_2 | nb | **caught**: unmatched nets (layout only) $3, (layout only) $12, N, NB, VDD, VSS; devices on nb: U4N, U4P; 16 devices extracted | **caught**: mismatched nets nb; devices 16 / 16 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_INV_4 | P | **caught**: unmatched nets (layout only) $8, (layout only) $14, (layout only) $15, (layout only) $17, (layout only) $18, P, QI, B, VDD, VSS; devices on P: M2, M4, U1N, U1P, U2PA, U3N, U3P; 16 devices extracted | **caught**: mismatched nets P; devices 16 / 16 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_INV_4 | QI | **caught**: unmatched nets QI, (layout only) $10, (layout only) $14, (layout only) $15, (layout only) $16, KN, KP, P, VDD, VSS; devices on QI: U1N, U1P, U2NA, U2NB, U2PA, U2PB; 16 devices extracted | **caught**: mismatched nets A, B, QI; devices 16 / 16 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CMA_INV_4 | kn | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMA_INV_4 | kp | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMA_INV_4 | n | **caught**: unmatched nets (layout only) $4, (layout only) $13, N, P, VDD, VSS; devices on n: U3N, U3P; 16 devices extracted | **caught**: mismatched nets n; devices 16 / 16 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_INV_4 | nb | **caught**: unmatched nets (layout only) $4, (layout only) $13, N, NB, VDD, VSS; devices on nb: U4N, U4P; 16 devices extracted | **caught**: mismatched nets nb; devices 16 / 16 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_STD | P | **caught**: unmatched nets (layout only) $6, (layout only) $11, (layout only) $12, (layout only) $14, P, B, Q, VDD, VSS; devices on P: M2, M4, U1N, U1P, U2PA; 10 devices extracted | **caught**: mismatched nets P; devices 10 / 10 | **caught**: SPICE settled 3.277 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMA_STD | kn | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMA_STD | kp | match: netlists match | match: circuits match uniquely | match: every step as the table says | no change |
| C2_CMO_INV | L | **caught**: unmatched nets (layout only) $6, (layout only) $13, (layout only) $14, L, QB, VDD, VSS; devices on L: M10, M11, M12, M13, M14; 16 devices extracted | **caught**: mismatched nets L; devices 16 / 16 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_INV | QB | **caught**: unmatched nets (layout only) $7, (layout only) $13, (layout only) $15, L, QB, VDD, VSS; devices on QB: M11, M12, M13, M14; 16 devices extracted | **caught**: mismatched nets QB; devices 16 / 16 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_INV | X | **caught**: unmatched nets (layout only) $11, (layout only) $13, X, A, VDD; devices on X: M1, M2, M9; 16 devices extracted | **caught**: mismatched nets X; devices 16 / 16 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (30 samples wrong) | caught |
| C2_CMO_INV | Y | **caught**: unmatched nets (layout only) $6, (layout only) $13, Y, B, VSS; devices on Y: M6, M7, M8; 16 devices extracted | **caught**: mismatched nets Y; devices 16 / 16 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (28 samples wrong) | caught |
| C2_CMO_INV_2 | L | **caught**: unmatched nets (layout only) $7, (layout only) $15, (layout only) $16, L, QB, VDD, VSS; devices on L: M10, M11, M12, M13, M14; 20 devices extracted | **caught**: mismatched nets L; devices 20 / 20 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_INV_2 | QB | **caught**: unmatched nets (layout only) $8, (layout only) $15, (layout only) $17, L, QB, VDD, VSS; devices on QB: M11, M12, M13, M14; 20 devices extracted | **caught**: mismatched nets QB; devices 20 / 20 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_INV_2 | X | **caught**: unmatched nets (layout only) $13, (layout only) $15, X, A, VDD; devices on X: M1, M2, M9; 20 devices extracted | **caught**: mismatched nets X; devices 20 / 20 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (30 samples wrong) | caught |
| C2_CMO_INV_2 | Y | **caught**: unmatched nets (layout only) $7, (layout only) $14, Y, B, VSS; devices on Y: M6, M7, M8; 20 devices extracted | **caught**: mismatched nets Y; devices 20 / 20 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (28 samples wrong) | caught |
| C2_CMO_INV_2 | n | **caught**: unmatched nets (layout only) $8, (layout only) $14, N, QB, VDD, VSS; devices on n: U2N, U2P; 20 devices extracted | **caught**: mismatched nets n; devices 20 / 20 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_INV_2 | nb | **caught**: unmatched nets (layout only) $10, (layout only) $14, N, NB, VDD, VSS; devices on nb: U4N, U4P; 20 devices extracted | **caught**: mismatched nets nb; devices 20 / 20 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_INV_4 | L | **caught**: unmatched nets (layout only) $7, (layout only) $15, (layout only) $16, L, QB, VDD, VSS; devices on L: M10, M11, M12, M13, M14; 20 devices extracted | **caught**: mismatched nets L; devices 20 / 20 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_INV_4 | QB | **caught**: unmatched nets (layout only) $8, (layout only) $15, (layout only) $17, L, QB, VDD, VSS; devices on QB: M11, M12, M13, M14; 20 devices extracted | **caught**: mismatched nets QB; devices 20 / 20 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_INV_4 | X | **caught**: unmatched nets (layout only) $13, (layout only) $15, X, A, VDD; devices on X: M1, M2, M9; 20 devices extracted | **caught**: mismatched nets X; devices 20 / 20 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (30 samples wrong) | caught |
| C2_CMO_INV_4 | Y | **caught**: unmatched nets (layout only) $7, (layout only) $14, Y, B, VSS; devices on Y: M6, M7, M8; 20 devices extracted | **caught**: mismatched nets Y; devices 20 / 20 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (28 samples wrong) | caught |
| C2_CMO_INV_4 | n | **caught**: unmatched nets (layout only) $9, (layout only) $14, N, QB, VDD, VSS; devices on n: U2N, U2P; 20 devices extracted | **caught**: mismatched nets n; devices 20 / 20 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CMO_INV_4 | nb | **caught**: unmatched nets (layout only) $11, (layout only) $15, N, NB, VDD, VSS; devices on nb: U4N, U4P; 20 devices extracted | **caught**: mismatched nets nb; devices 20 / 20 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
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
| C2_CSU_INV_2 | P | **caught**: unmatched nets (layout only) $9, (layout only) $13, P, QI, B, VDD, VSS; devices on P: M2, M4, M7, M8; 18 devices extracted | **caught**: mismatched nets P; devices 18 / 18 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CSU_INV_2 | QI | **caught**: unmatched nets (layout only) $5, (layout only) $12, P, QI, VDD, VSS; devices on QI: U1N, U1P; 18 devices extracted | **caught**: mismatched nets QI; devices 18 / 18 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CSU_INV_2 | n | **caught**: unmatched nets (layout only) $4, (layout only) $13, N, P, VDD, VSS; devices on n: U3N, U3P; 18 devices extracted | **caught**: mismatched nets n; devices 18 / 18 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CSU_INV_2 | nb | **caught**: unmatched nets (layout only) $3, (layout only) $12, N, NB, VDD, VSS; devices on nb: U4N, U4P; 18 devices extracted | **caught**: mismatched nets nb; devices 18 / 18 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CSU_INV_2 | x | **caught**: unmatched nets (layout only) $14, X, VDD; devices on x: M6; 18 devices extracted | **caught**: mismatched nets x; devices 18 / 18 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CSU_INV_2 | y | **caught**: unmatched nets (layout only) $11, Y, VSS; devices on y: M10; 18 devices extracted | **caught**: mismatched nets y; devices 18 / 18 | **caught**: SPICE settled 0.005 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_CSU_INV_4 | P | **caught**: unmatched nets (layout only) $9, (layout only) $14, P, QI, B, VDD, VSS; devices on P: M2, M4, M7, M8; 18 devices extracted | **caught**: mismatched nets P; devices 18 / 18 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CSU_INV_4 | QI | **caught**: unmatched nets (layout only) $5, (layout only) $13, P, QI, VDD, VSS; devices on QI: U1N, U1P; 18 devices extracted | **caught**: mismatched nets QI; devices 18 / 18 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CSU_INV_4 | n | **caught**: unmatched nets (layout only) $4, (layout only) $13, N, P, VDD, VSS; devices on n: U3N, U3P; 18 devices extracted | **caught**: mismatched nets n; devices 18 / 18 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CSU_INV_4 | nb | **caught**: unmatched nets (layout only) $4, (layout only) $13, N, NB, VDD, VSS; devices on nb: U4N, U4P; 18 devices extracted | **caught**: mismatched nets nb; devices 18 / 18 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CSU_INV_4 | x | **caught**: unmatched nets (layout only) $14, X, VDD; devices on x: M6; 18 devices extracted | **caught**: mismatched nets x; devices 18 / 18 | **caught**: SPICE settled 3.295 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CSU_INV_4 | y | **caught**: unmatched nets (layout only) $11, Y, VSS; devices on y: M10; 18 devices extracted | **caught**: mismatched nets y; devices 18 / 18 | **caught**: SPICE settled 0.003 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_CSU_STD | P | **caught**: unmatched nets (layout only) $10, (layout only) $12, P, B, Q, VDD, VSS; devices on P: M2, M7, U1N, U1P; 12 devices extracted | **caught**: mismatched nets P; devices 12 / 12 | **caught**: SPICE settled 3.276 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CSU_STD | x | **caught**: unmatched nets (layout only) $11, X, VDD; devices on x: M6; 12 devices extracted | **caught**: mismatched nets x; devices 12 / 12 | **caught**: SPICE settled 3.277 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CSU_STD | y | **caught**: unmatched nets (layout only) $6, Y, VSS; devices on y: M10; 12 devices extracted | **caught**: mismatched nets y; devices 12 / 12 | **caught**: SPICE settled 0.012 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_CVB_INV | P | **caught**: unmatched nets A, B, KN, KN2, KP, KP2, (layout only) $3, (layout only) $5, (layout only) $7, (layout only) $9, (layout only) $11, (layout only) $12, (layout only) $13, (layout only) $14, (layout only) $16, P, (layout only) A, (layout only) B, VDD, VSS; devices on P: M2, M4, M6, M8, U3N, U3P; 14 devices extracted | **caught**: mismatched nets P; devices 14 / 14 | **caught**: SPICE settled 3.281 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CVB_INV | QI | **caught**: unmatched nets KN, KN2, KP, KP2, QI, (layout only) $2, (layout only) $4, (layout only) $6, (layout only) $10, (layout only) $11, (layout only) $12, (layout only) $13, P, VDD, VSS; devices on QI: M10, M5, U1N, U1P; 14 devices extracted | **caught**: mismatched nets QI; devices 14 / 14 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CVB_INV | kn | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $7, (layout only) $8, VSS; devices on kn: M10, M6, M7; 14 devices extracted | **caught**: mismatched nets kn, kn2; devices 14 / 14 | **caught**: SPICE settled 0.006 V, table says 1 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_INV | kn2 | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $7, (layout only) $8, VSS; devices on kn2: M10, M8, M9; 14 devices extracted | **caught**: mismatched nets kn, kn2; devices 14 / 14 | **caught**: SPICE settled 0.006 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_CVB_INV | kp | **caught**: unmatched nets KP, KP2, (layout only) $10, (layout only) $11, (layout only) $12, VDD; devices on kp: M3, M4, M5; 14 devices extracted | **caught**: mismatched nets kp, kp2; devices 14 / 14 | **caught**: SPICE settled 3.282 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_INV | kp2 | **caught**: unmatched nets KP, KP2, (layout only) $10, (layout only) $11, (layout only) $12, VDD; devices on kp2: M1, M2, M5; 14 devices extracted | **caught**: mismatched nets kp, kp2; devices 14 / 14 | **caught**: SPICE settled 3.281 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_INV_2 | P | **caught**: unmatched nets A, B, KN, KN2, KP, KP2, (layout only) $3, (layout only) $5, (layout only) $7, (layout only) $8, (layout only) $13, (layout only) $14, (layout only) $15, (layout only) $16, (layout only) $18, P, (layout only) A, (layout only) B, VDD, VSS; devices on P: M2, M4, M6, M8, U3N, U3P; 18 devices extracted | **caught**: mismatched nets P; devices 18 / 18 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CVB_INV_2 | QI | **caught**: unmatched nets KN, KN2, KP, KP2, QI, (layout only) $2, (layout only) $4, (layout only) $6, (layout only) $12, (layout only) $13, (layout only) $14, (layout only) $15, P, VDD, VSS; devices on QI: M10, M5, U1N, U1P; 18 devices extracted | **caught**: mismatched nets QI; devices 18 / 18 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CVB_INV_2 | kn | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $7, (layout only) $8, VSS; devices on kn: M10, M6, M7; 18 devices extracted | **caught**: mismatched nets kn, kn2; devices 18 / 18 | **caught**: SPICE settled 0.005 V, table says 1 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_INV_2 | kn2 | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $7, (layout only) $8, VSS; devices on kn2: M10, M8, M9; 18 devices extracted | **caught**: mismatched nets kn, kn2; devices 18 / 18 | **caught**: SPICE settled 0.005 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_CVB_INV_2 | kp | **caught**: unmatched nets KP, KP2, (layout only) $12, (layout only) $13, (layout only) $14, VDD; devices on kp: M3, M4, M5; 18 devices extracted | **caught**: mismatched nets kp, kp2; devices 18 / 18 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_INV_2 | kp2 | **caught**: unmatched nets KP, KP2, (layout only) $12, (layout only) $13, (layout only) $14, VDD; devices on kp2: M1, M2, M5; 18 devices extracted | **caught**: mismatched nets kp, kp2; devices 18 / 18 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_INV_2 | n | **caught**: unmatched nets (layout only) $8, (layout only) $14, N, P, VDD, VSS; devices on n: U3N, U3P; 18 devices extracted | **caught**: mismatched nets n; devices 18 / 18 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CVB_INV_2 | nb | **caught**: unmatched nets (layout only) $9, (layout only) $11, N, NB, VDD, VSS; devices on nb: U4N, U4P; 18 devices extracted | **caught**: mismatched nets nb; devices 18 / 18 | **caught**: SPICE settled 3.293 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CVB_INV_4 | P | **caught**: unmatched nets A, B, KN, KN2, KP, KP2, (layout only) $3, (layout only) $5, (layout only) $7, (layout only) $8, (layout only) $13, (layout only) $14, (layout only) $15, (layout only) $16, (layout only) $18, P, (layout only) A, (layout only) B, VDD, VSS; devices on P: M2, M4, M6, M8, U3N, U3P; 18 devices extracted | **caught**: mismatched nets P; devices 18 / 18 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CVB_INV_4 | QI | **caught**: unmatched nets KN, KN2, KP, KP2, QI, (layout only) $2, (layout only) $5, (layout only) $7, (layout only) $12, (layout only) $13, (layout only) $14, (layout only) $15, P, VDD, VSS; devices on QI: M10, M5, U1N, U1P; 18 devices extracted | **caught**: mismatched nets QI; devices 18 / 18 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (18 samples wrong) | caught |
| C2_CVB_INV_4 | kn | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $7, (layout only) $8, VSS; devices on kn: M10, M6, M7; 18 devices extracted | **caught**: mismatched nets kn, kn2; devices 18 / 18 | **caught**: SPICE settled 0.003 V, table says 1 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_INV_4 | kn2 | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $7, (layout only) $8, VSS; devices on kn2: M10, M8, M9; 18 devices extracted | **caught**: mismatched nets kn, kn2; devices 18 / 18 | **caught**: SPICE settled 0.003 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_CVB_INV_4 | kp | **caught**: unmatched nets KP, KP2, (layout only) $12, (layout only) $13, (layout only) $14, VDD; devices on kp: M3, M4, M5; 18 devices extracted | **caught**: mismatched nets kp, kp2; devices 18 / 18 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_INV_4 | kp2 | **caught**: unmatched nets KP, KP2, (layout only) $12, (layout only) $13, (layout only) $14, VDD; devices on kp2: M1, M2, M5; 18 devices extracted | **caught**: mismatched nets kp, kp2; devices 18 / 18 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_INV_4 | n | **caught**: unmatched nets (layout only) $8, (layout only) $14, N, P, VDD, VSS; devices on n: U3N, U3P; 18 devices extracted | **caught**: mismatched nets n; devices 18 / 18 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CVB_INV_4 | nb | **caught**: unmatched nets (layout only) $10, (layout only) $12, N, NB, VDD, VSS; devices on nb: U4N, U4P; 18 devices extracted | **caught**: mismatched nets nb; devices 18 / 18 | **caught**: SPICE settled 3.296 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CVB_STD | P | **caught**: unmatched nets A, B, KN, KN2, KP, KP2, (layout only) $3, (layout only) $4, (layout only) $5, (layout only) $6, (layout only) $10, (layout only) $11, (layout only) $12, (layout only) $13, P, (layout only) A, (layout only) B, VDD, VSS; devices on P: M2, M4, M6, M8; 12 devices extracted | **caught**: mismatched nets P; devices 12 / 12 | **caught**: SPICE settled 3.276 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_CVB_STD | kn | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $8, (layout only) $9, VSS; devices on kn: M10, M6, M7; 12 devices extracted | **caught**: mismatched nets kn, kn2; devices 12 / 12 | **caught**: SPICE settled 0.013 V, table says 1 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_STD | kn2 | **caught**: unmatched nets KN, KN2, (layout only) $5, (layout only) $8, (layout only) $9, VSS; devices on kn2: M10, M8, M9; 12 devices extracted | **caught**: mismatched nets kn, kn2; devices 12 / 12 | **caught**: SPICE settled 0.013 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_CVB_STD | kp | **caught**: unmatched nets KP, KP2, (layout only) $9, (layout only) $10, (layout only) $11, VDD; devices on kp: M3, M4, M5; 12 devices extracted | **caught**: mismatched nets kp, kp2; devices 12 / 12 | **caught**: SPICE settled 3.274 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_CVB_STD | kp2 | **caught**: unmatched nets KP, KP2, (layout only) $9, (layout only) $10, (layout only) $11, VDD; devices on kp2: M1, M2, M5; 12 devices extracted | **caught**: mismatched nets kp, kp2; devices 12 / 12 | **caught**: SPICE settled 3.274 V, table says 0 (within 10% of a rail) (4 samples wrong) | caught |
| C2_DICE_INV | D2 | **caught**: unmatched nets D2, (layout only) $12, (layout only) $18, (layout only) $19, P, P3, VDD, VSS; devices on D2: KN1, KN2, KP2, KP3; 26 devices extracted | **caught**: mismatched nets D2; devices 26 / 26 | **caught**: SPICE settled 3.300 V, table says 0 (within 10% of a rail) (8 samples wrong) | caught |
| C2_DICE_INV | D4 | **caught**: unmatched nets D4, (layout only) $11, (layout only) $19, (layout only) $20, P, P3, VDD, VSS; devices on D4: KN3, KN4, KP1, KP4; 26 devices extracted | **caught**: mismatched nets D4; devices 26 / 26 | **caught**: SPICE settled 3.300 V, table says 0 (within 10% of a rail) (8 samples wrong) | caught |
| C2_DICE_INV | P | **caught**: unmatched nets NC, ND, PA, PB, (layout only) $3, (layout only) $5, (layout only) $7, (layout only) $8, (layout only) $13, (layout only) $18, (layout only) $19, (layout only) $20, (layout only) $21, (layout only) $23, (layout only) $25, D2, D4, P, B, VDD, VSS; devices on P: KN1, KN4, KP1, KP2, MN2B, MN2D, MP1B, MP1D; 26 devices extracted | **caught**: mismatched nets P; devices 26 / 26 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (38 samples wrong) | caught |
| C2_DICE_INV | P3 | **caught**: unmatched nets NA, NB, P3, PC, PD, (layout only) $8, (layout only) $9, (layout only) $10, (layout only) $11, (layout only) $12, (layout only) $17, (layout only) $18, (layout only) $19, (layout only) $20, (layout only) $24, (layout only) $25, D2, D4, B, VDD, VSS; devices on P3: KN2, KN3, KP3, KP4, MN1B, MN1D, MP2B, MP2D; 26 devices extracted | **caught**: mismatched nets P3; devices 26 / 26 | **caught**: SPICE settled 0.008 V, table says 1 (within 10% of a rail) (10 samples wrong) | caught |
| C2_RSTN_INV | P | **caught**: unmatched nets (layout only) $2, (layout only) $16, (layout only) $17, P, QI, RN, VDD, VSS; devices on P: M2, M7, R1, U1N, U1P, U3N, U3P; 18 devices extracted | **caught**: mismatched nets P, RN, VDD; devices on P: R1; devices 18 / 17 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (82 samples wrong) | caught |
| C2_RSTN_INV | QI | **caught**: unmatched nets (layout only) $4, (layout only) $13, P, QI, VDD, VSS; devices on QI: U1N, U1P; 17 devices extracted | **caught**: mismatched nets QI; devices 17 / 17 | **caught**: SPICE settled 0.002 V, table says 1 (within 10% of a rail) (26 samples wrong) | caught |
| C2_RSTN_INV | x | **caught**: unmatched nets (layout only) $15, X, VDD; devices on x: M6; 17 devices extracted | **caught**: mismatched nets x; devices 17 / 17 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (8 samples wrong) | caught |
| C2_RSTN_INV | y | **caught**: unmatched nets (layout only) $12, Y, VSS; devices on y: M10; 17 devices extracted | **caught**: mismatched nets y; devices 17 / 17 | **caught**: SPICE settled 0.009 V, table says 1 (within 10% of a rail) (6 samples wrong) | caught |
| C2_SETN_INV | P | **caught**: unmatched nets (layout only) $2, (layout only) $7, (layout only) $17, P, QI, B, VDD, VSS; devices on P: M2, M7, S1A, U1N, U1P, U3N, U3P; 18 devices extracted | **caught**: mismatched nets P; devices 18 / 18 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (86 samples wrong) | caught |
| C2_SETN_INV | QI | **caught**: unmatched nets (layout only) $4, (layout only) $11, P, QI, VDD, VSS; devices on QI: U1N, U1P; 18 devices extracted | **caught**: mismatched nets QI; devices 18 / 18 | **caught**: SPICE settled -0.001 V, table says 1 (within 10% of a rail) (28 samples wrong) | caught |
| C2_SETN_INV | S | **caught**: unmatched nets (layout only) $5, (layout only) $13, S, SN, VDD, VSS; devices on S: I1N, I1P; 18 devices extracted | **caught**: mismatched nets S; devices 18 / 18 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (42 samples wrong) | caught |
| C2_SETN_INV | x | **caught**: unmatched nets (layout only) $14, X, VDD; devices on x: M5, M7; 18 devices extracted | **caught**: mismatched nets x; devices 18 / 18 | **caught**: SPICE settled 3.287 V, table says 0 (within 10% of a rail) (6 samples wrong) | caught |
| C2_SETN_INV | y | **caught**: unmatched nets (layout only) $10, Y, VSS; devices on y: M10; 18 devices extracted | **caught**: mismatched nets y; devices 18 / 18 | **caught**: SPICE settled 0.010 V, table says 1 (within 10% of a rail) (8 samples wrong) | caught |
| C3_CSU_INV | P | **caught**: unmatched nets (layout only) $12, (layout only) $14, (layout only) $17, (layout only) $18, P, QI, C, VDD, VSS; devices on P: MFP, MN3, MP3, U1N, U1P, U3N, U3P; 18 devices extracted | **caught**: mismatched nets P; devices 18 / 18 | **caught**: SPICE settled 3.283 V, table says 0 (within 10% of a rail) (126 samples wrong) | caught |
| C3_CSU_INV | QI | **caught**: unmatched nets (layout only) $3, (layout only) $13, P, QI, VDD, VSS; devices on QI: U1N, U1P; 18 devices extracted | **caught**: mismatched nets QI; devices 18 / 18 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (94 samples wrong) | caught |
| C3_CSU_INV | x | **caught**: unmatched nets (layout only) $13, X, VDD; devices on x: MPB, MPC; 18 devices extracted | **caught**: mismatched nets x; devices 18 / 18 | **caught**: SPICE settled 3.283 V, table says 0 (within 10% of a rail) (32 samples wrong) | caught |
| C3_CSU_INV | y | **caught**: unmatched nets (layout only) $8, Y, VSS; devices on y: MNB, MNC; 18 devices extracted | **caught**: mismatched nets y; devices 18 / 18 | **caught**: SPICE settled 0.005 V, table says 1 (within 10% of a rail) (30 samples wrong) | caught |
| C4_CMA_INV | P | **caught**: unmatched nets D, N1A, N1B, N2A, N2B, N3A, N3B, P1A, P1B, P2A, P2B, P3A, P3B, (layout only) $4, (layout only) $6, (layout only) $8, (layout only) $10, (layout only) $12, (layout only) $13, (layout only) $14, (layout only) $15, (layout only) $19, (layout only) $20, (layout only) $21, (layout only) $22, (layout only) $23, (layout only) $24, (layout only) $25, (layout only) $26, (layout only) $27, (layout only) $29, (layout only) $30, P, QI, (layout only) D, VDD, VSS; devices on P: M4A, M4B, M8A, M8B, U1N, U1P, U2PA, U3N, U3P; 24 devices extracted | **caught**: mismatched nets P; devices 24 / 24 | **caught**: SPICE settled 3.272 V, table says 0 (within 10% of a rail) (318 samples wrong) | caught |
| C4_CMA_INV | QI | **caught**: unmatched nets QI, (layout only) $15, (layout only) $24, (layout only) $25, (layout only) $26, KN, KP, P, VDD, VSS; devices on QI: U1N, U1P, U2NA, U2NB, U2PA, U2PB; 24 devices extracted | **caught**: mismatched nets QI; devices 24 / 24 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (282 samples wrong) | caught |
| C4_CMO_INV | L | **caught**: unmatched nets (layout only) $10, (layout only) $19, (layout only) $20, L, QB, VDD, VSS; devices on L: M10, M11, M12, M13, M14; 24 devices extracted | **caught**: mismatched nets L; devices 24 / 24 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (318 samples wrong) | caught |
| C4_CMO_INV | QB | **caught**: unmatched nets (layout only) $11, (layout only) $16, (layout only) $21, L, QB, VDD, VSS; devices on QB: M11, M12, M13, M14; 24 devices extracted | **caught**: mismatched nets QB; devices 24 / 24 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (318 samples wrong) | caught |
| C4_CMO_INV | X | **caught**: unmatched nets (layout only) $18, (layout only) $19, (layout only) $20, X, A, VDD; devices on X: M9, MP1, MP2, MP3, MP4; 24 devices extracted | **caught**: mismatched nets X; devices 24 / 24 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (318 samples wrong) | caught |
| C4_CMO_INV | Y | **caught**: unmatched nets (layout only) $10, (layout only) $11, (layout only) $19, Y, A, VSS; devices on Y: MN5, MN6, MN7, MN8, MP5; 24 devices extracted | **caught**: mismatched nets Y; devices 24 / 24 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (300 samples wrong) | caught |
| C4_CSU_INV | P | **caught**: unmatched nets (layout only) $14, (layout only) $19, (layout only) $20, (layout only) $21, P, QI, A, VDD, VSS; devices on P: MFP, MN4, MP4, U1N, U1P, U3N, U3P; 22 devices extracted | **caught**: mismatched nets P; devices 22 / 22 | **caught**: SPICE settled 3.277 V, table says 0 (within 10% of a rail) (318 samples wrong) | caught |
| C4_CSU_INV | QI | **caught**: unmatched nets (layout only) $3, (layout only) $14, P, QI, VDD, VSS; devices on QI: U1N, U1P; 22 devices extracted | **caught**: mismatched nets QI; devices 22 / 22 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (282 samples wrong) | caught |
| C4_CSU_INV | x | **caught**: unmatched nets (layout only) $14, (layout only) $15, X, VDD; devices on x: MFP, MPA, MPB, MPC; 22 devices extracted | **caught**: mismatched nets x; devices 22 / 22 | **caught**: SPICE settled 3.276 V, table says 0 (within 10% of a rail) (106 samples wrong) | caught |
| C4_CSU_INV | y | **caught**: unmatched nets (layout only) $5, (layout only) $8, Y, VSS; devices on y: MFN, MNA, MNB, MNC; 22 devices extracted | **caught**: mismatched nets y; devices 22 / 22 | **caught**: SPICE settled 0.006 V, table says 1 (within 10% of a rail) (104 samples wrong) | caught |
| LATCH | ENB | **caught**: unmatched nets (layout only) $2, (layout only) $11, ENB, EN, VDD; devices on ENB: MNE, MPE; 14 devices extracted | **caught**: mismatched nets ENB; devices 14 / 14 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (24 samples wrong) | caught |
| LATCH | P | **caught**: unmatched nets (layout only) $6, (layout only) $13, (layout only) $14, (layout only) $16, P, QI, VDD, VSS; devices on P: M2, M4, U1N, U1P, U2PA, U3N, U3P; 14 devices extracted | **caught**: mismatched nets P; devices 14 / 14 | **caught**: SPICE settled 3.286 V, table says 0 (within 10% of a rail) (36 samples wrong) | caught |
| LATCH | QI | **caught**: unmatched nets QI, (layout only) $8, (layout only) $13, (layout only) $14, (layout only) $15, KN, KP, P, VDD, VSS; devices on QI: U1N, U1P, U2NA, U2NB, U2PA, U2PB; 14 devices extracted | **caught**: mismatched nets QI; devices 14 / 14 | **caught**: SPICE settled 0.000 V, table says 1 (within 10% of a rail) (20 samples wrong) | caught |
| MUTEX | n1 | **caught**: unmatched nets (layout only) $6, (layout only) $11, (layout only) $12, (layout only) $14, N1, N2, VDD, VSS; devices on n1: F2P, N1B, N2B, P1A, P1B, P2B; 12 devices extracted | **caught**: mismatched nets n1, n2; devices 12 / 12 | **caught**: SPICE settled 3.246 V, table says 0 (within 10% of a rail) (48 samples wrong) | caught |
| MUTEX | n2 | **caught**: unmatched nets (layout only) $5, (layout only) $11, (layout only) $12, (layout only) $14, N1, N2, VDD, VSS; devices on n2: F1P, F2N, F2P, N2B, P2A, P2B; 12 devices extracted | **caught**: mismatched nets n1, n2; devices 12 / 12 | **caught**: SPICE settled -0.000 V, table says 1 (within 10% of a rail) (48 samples wrong) | caught |

122 caught, 10 no change, 0 missed.

## Pin shifts (pin deck verdict: the shifted pin's rules; sites = on-grid Via1 sites left)

| cell | pin | y+half | y-half | x+grid | x-grid | x+half | x-half |
|---|---|---|---|---|---|---|---|
| AND2 | A | PIN.a,PIN.b (0) | PIN.a (0) | PIN.a (1) | pass (2) | pass (2) | pass (2) |
| AND2 | B | PIN.a (0) | PIN.a (0) | PIN.a (1) | pass (2) | PIN.a (1) | PIN.a (1) |
| AND2 | X | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| BUF_2 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| BUF_2 | X | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| BUF_4 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| BUF_4 | X | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| C2_ASYMR_INV | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_ASYMR_INV | B | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_ASYMR_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_ASYM_INV | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_ASYM_INV | B | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_ASYM_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_BN_INV | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_BN_INV | B | PIN.a (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_BN_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (6) | pass (6) | pass (6) | pass (6) |
| C2_CMA_2XW | A | PIN.a (0) | PIN.a (0) | pass (2) | pass (2) | pass (2) | pass (2) |
| C2_CMA_2XW | B | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (6) | pass (6) |
| C2_CMA_2XW | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_INV | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_INV | B | PIN.a (0) | PIN.a (0) | PIN.a (1) | pass (2) | PIN.a (1) | PIN.a (1) |
| C2_CMA_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_INV_2 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_INV_2 | B | PIN.a (0) | PIN.a (0) | PIN.a (1) | pass (2) | PIN.a (1) | PIN.a (1) |
| C2_CMA_INV_2 | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_INV_4 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_INV_4 | B | PIN.a (0) | PIN.a (0) | PIN.a (1) | pass (2) | pass (2) | pass (2) |
| C2_CMA_INV_4 | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| C2_CMA_STD | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMA_STD | B | PIN.a (0) | PIN.a (0) | PIN.a (1) | pass (2) | pass (2) | pass (2) |
| C2_CMA_STD | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (6) | pass (6) | pass (6) | pass (6) |
| C2_CMO_INV | A | PIN.a (0) | PIN.a (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| C2_CMO_INV | B | PIN.a,PIN.b (0) | PIN.a (0) | pass (3) | pass (3) | pass (4) | pass (4) |
| C2_CMO_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | pass (2) | PIN.a (1) | PIN.a (1) |
| C2_CMO_INV_2 | A | PIN.a (0) | PIN.a (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| C2_CMO_INV_2 | B | PIN.a,PIN.b (0) | PIN.a (0) | pass (3) | pass (3) | pass (4) | pass (4) |
| C2_CMO_INV_2 | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CMO_INV_4 | A | PIN.a (0) | PIN.a (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| C2_CMO_INV_4 | B | PIN.a,PIN.b (0) | PIN.a (0) | pass (3) | pass (3) | pass (4) | pass (4) |
| C2_CMO_INV_4 | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (3) | pass (3) | pass (4) | pass (4) |
| C2_CMO_STD | A | PIN.a (0) | PIN.a (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| C2_CMO_STD | B | PIN.a,PIN.b (0) | PIN.a (0) | pass (3) | pass (3) | pass (4) | pass (4) |
| C2_CMO_STD | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (13) | pass (13) | pass (13) | pass (13) |
| C2_CSU_2XW | A | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C2_CSU_2XW | B | PIN.a (0) | PIN.a (0) | pass (13) | pass (13) | pass (12) | pass (12) |
| C2_CSU_2XW | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CSU_INV | A | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C2_CSU_INV | B | PIN.a (0) | PIN.a (0) | pass (6) | pass (6) | pass (5) | pass (5) |
| C2_CSU_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CSU_INV_2 | A | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C2_CSU_INV_2 | B | PIN.a (0) | PIN.a (0) | pass (6) | pass (6) | pass (5) | pass (5) |
| C2_CSU_INV_2 | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_CSU_INV_4 | A | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C2_CSU_INV_4 | B | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C2_CSU_INV_4 | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| C2_CSU_STD | A | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C2_CSU_STD | B | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (6) | pass (6) |
| C2_CSU_STD | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (6) | pass (6) | pass (6) | pass (6) |
| C2_CVB_INV | A | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_INV | B | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (2) | pass (3) | pass (2) | pass (2) |
| C2_CVB_INV_2 | A | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_INV_2 | B | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_INV_2 | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | pass (2) | PIN.a (1) | PIN.a (1) |
| C2_CVB_INV_4 | A | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_INV_4 | B | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_INV_4 | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (3) | pass (3) | pass (4) | pass (4) |
| C2_CVB_STD | A | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_STD | B | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C2_CVB_STD | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (9) | pass (9) | pass (10) | pass (10) |
| C2_DICE_INV | A | PIN.a (0) | PIN.a (0) | pass (12) | pass (12) | pass (12) | pass (12) |
| C2_DICE_INV | B | PIN.a (0) | PIN.a (0) | pass (16) | pass (16) | pass (16) | pass (16) |
| C2_DICE_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_RSTN_INV | A | PIN.a (0) | PIN.a (0) | pass (8) | pass (8) | pass (9) | pass (9) |
| C2_RSTN_INV | B | PIN.a (0) | PIN.a (0) | pass (9) | pass (9) | pass (9) | pass (9) |
| C2_RSTN_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_RSTN_INV | RN | PIN.a (0) | PIN.a (0) | pass (2) | PIN.a (1) | pass (2) | pass (2) |
| C2_SETN_INV | A | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (6) | pass (6) |
| C2_SETN_INV | B | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C2_SETN_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C2_SETN_INV | SN | PIN.a,PIN.b (0) | PIN.a (0) | PIN.a (1) | pass (2) | PIN.a (1) | PIN.a (1) |
| C3_CSU_INV | A | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C3_CSU_INV | B | PIN.a (0) | PIN.a (0) | pass (5) | pass (5) | pass (6) | pass (6) |
| C3_CSU_INV | C | PIN.a,PIN.b (0) | PIN.a (0) | pass (5) | pass (5) | pass (5) | pass (5) |
| C3_CSU_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C4_CMA_INV | A | PIN.a (0) | PIN.a (0) | pass (2) | pass (2) | PIN.a (1) | PIN.a (1) |
| C4_CMA_INV | B | PIN.a (0) | PIN.a (0) | pass (6) | pass (6) | pass (5) | pass (5) |
| C4_CMA_INV | C | PIN.a (0) | PIN.a,PIN.b (0) | pass (8) | pass (8) | pass (9) | pass (9) |
| C4_CMA_INV | D | PIN.a,PIN.b (0) | PIN.a (0) | pass (2) | PIN.a (1) | pass (2) | pass (2) |
| C4_CMA_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C4_CMO_INV | A | PIN.a (0) | PIN.a (0) | pass (14) | pass (14) | pass (14) | pass (14) |
| C4_CMO_INV | B | PIN.a,PIN.b (0) | PIN.a (0) | pass (10) | pass (10) | pass (11) | pass (11) |
| C4_CMO_INV | C | PIN.a (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C4_CMO_INV | D | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C4_CMO_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C4_CSU_INV | A | PIN.a (0) | PIN.a (0) | pass (14) | pass (14) | pass (13) | pass (13) |
| C4_CSU_INV | B | PIN.a (0) | PIN.a (0) | pass (10) | pass (10) | pass (11) | pass (11) |
| C4_CSU_INV | C | PIN.a,PIN.b (0) | PIN.a (0) | pass (7) | pass (7) | pass (7) | pass (7) |
| C4_CSU_INV | D | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| C4_CSU_INV | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| DLY2 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| DLY2 | X | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | pass (2) | pass (2) | pass (2) |
| DLY4 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| DLY4 | X | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | pass (2) | PIN.a (1) | PIN.a (1) |
| INV_1 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| INV_1 | Y | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| INV_2 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| INV_2 | Y | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| INV_4 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| INV_4 | Y | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| LATCH | D | PIN.a (0) | PIN.a (0) | PIN.a (1) | pass (2) | pass (2) | pass (2) |
| LATCH | EN | PIN.a (0) | PIN.a (0) | pass (4) | pass (4) | pass (3) | pass (3) |
| LATCH | Q | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | pass (2) | pass (2) | pass (2) |
| MUTEX | G1 | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| MUTEX | G2 | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| MUTEX | R1 | PIN.a (0) | PIN.a,PIN.b (0) | pass (2) | pass (2) | pass (2) | pass (2) |
| MUTEX | R2 | PIN.a (0) | PIN.a,PIN.b (0) | pass (2) | pass (2) | pass (2) | pass (2) |
| NAND2 | A | PIN.a (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| NAND2 | B | PIN.a,PIN.b (0) | PIN.a (0) | pass (2) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| NAND2 | Y | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (2) | pass (2) | pass (2) | pass (2) |
| NOR2 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| NOR2 | B | PIN.a (0) | PIN.a (0) | pass (2) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| NOR2 | Y | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | pass (2) | pass (2) | pass (2) | pass (2) |
| OR2 | A | PIN.a (0) | PIN.a (0) | PIN.a (1) | pass (2) | pass (2) | pass (2) |
| OR2 | B | PIN.a (0) | PIN.a (0) | PIN.a (1) | pass (2) | PIN.a (1) | PIN.a (1) |
| OR2 | X | PIN.a,PIN.b (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| TIEHI | H | PIN.a,PIN.b (0) | PIN.a (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
| TIELO | L | PIN.a (0) | PIN.a,PIN.b (0) | PIN.a (1) | PIN.a (1) | PIN.a (1) | PIN.a (1) |
