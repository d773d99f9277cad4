# Metastability: tau and the MTBF terms of equation (1)

Regenerate: `zicel tau all`. Cost: 1582 simulations, 2.0 h of ngspice summed over processes; finished probes are cached in build/tau/points, so a rerun simulates only what changed (this one: 8 min). One cell: `zicel tau CELL --corner tt` prints every term with a one-line explanation. Method, bench and options in detail: zicel/tau.py (docstring).

## Method

- Bench: the cell's Magic R+C netlist (`zicel pex`); every input from an ideal PWL source (100 ps edge) through two INV_1 (their R+C netlist); Q loaded by four INV_1 (FO4). Kit latch: the kit's own spice netlist of sg13g2_dlhq_1 (schematic: the kit ships no parasitics), driven and loaded by sg13g2_inv_1, sg13_lv models (`cornerMOSlv.lib`, mos_tt 1.2 V 27 C, mos_ss 1.08 V 125 C).
- Race: from a memory state input X changes at T0 and input Y, which takes X's set away, at T0 + skew (C-elements: A = 0, B = 1, Q = 0, A rises while B falls; kit latch: D rises while GATE closes).
- Balance node (where the escape is timed): Q in STD cells (Q is in the storage loop); in INV cells and the kit latch the input of Q's output inverter (P; qint_b in the latch). Q is not timed there: it is a static function of P, and while P hovers Q can sit or creep anywhere between the rails (see the docstring of zicel/tau.py).
- Balance: the skew bracketed in parallel batches, a coarse stage (reltol 1e-4) to 1e-12 s, then the tight options from that bracket +- 5 ps (ends re-simulated); below 1e-12 s the probes are placed around the balance that the resolution law predicts from the nearest flip-side probes; stop at a bracket <= 1e-19 s. The bracket, not the prediction, is the result. Where the outcome is not monotone in the skew near the balance (the simulator's noise), the bench is measured again with the maximum step halved (down to 2.5 ps; marked in the balance node column).
- Sweep: d = 1e-18 .. 1e-10 s above the balance, 2 per decade (a flip-side bisection probe near a grid point replaces it); t_res = the later input's VDD/2 crossing to the balance node's last crossing of 90% of its swing.
- Fit: t_res = c - tau ln(d / 1 s) over the widest contiguous run of >= 5 points with R^2 >= 0.999 and every residual <= 0.1 tau: this drops the numerical floor at small d (near the balance t_res jitters, by up to ~50 ps below 1e-16 s in C3_CSU_INV tt) and the plain propagation delay at large d. (!) marks a fit or bisection below that acceptance.
- Terms: v_e = 0.3 VDD (the paper's ~0.3 V at 1 V; trip points and swing scale with the supply: 0.99 V at 3.3 V, 0.9 V at 3.0 V); g_tv = v_e exp(-c / tau) in V/s (initial imbalance dV0 = g_tv d); t_w = 2 v_e / g_tv = 2 exp(c / tau), the failing skew window at t_s = 0, independent of v_e. Equation (1) prints t_w = g_tv / (2 v_e), a time only with g_tv read as s/V.
- MTBF example: t_s = 5 ns after the later input's VDD/2 crossing, f_c = 100 MHz, f_d = 10 MHz.
- ngspice: reltol 1e-06, abstol 1e-15, vntol 1e-09, chgtol 1e-18, maximum step 10 ps; a probe whose node is not within 10 % of a rail at the end is rerun with twice the settling time. VSS is the ground node (a 0 V source's branch current failed ngspice's convergence test at source corners: "Timestep too small"); a probe that ngspice ends early is an error, never an outcome, and the tight stage is run again with the maximum step halved.

## Option check (C2_CMA_INV tt, full measurement per variant)

| variant | balance (s) | balance shift (s) | tau (ps) | tau change | t_w (ps) | t_w change | sims |
|---|---|---|---|---|---|---|---|
| reference | 1.921627775005998e-10 | +0.0e+00 | 133.3 | +0.00% | 438.3 | +0.00% | 62 |
| max step 5 ps | 1.921628110972173e-10 | +3.4e-17 | 133.4 | +0.03% | 437.7 | -0.15% | 58 |
| reltol 1e-07 | 1.921621630954978e-10 | -6.1e-16 | 133.0 | -0.25% | 452.1 | +3.15% | 64 |

The balance itself moves with the options by more than the bracket (the numerical model's balance point is what is bracketed); tau and t_w are the results that must not move.

## Results

| cell | topology | mod | corner | balance node | tau (ps) | fit range d (s) (points) | R^2 | g_tv (V/s) | t_w (ps) | MTBF (years) | sims (tight + coarse) | ngspice (min) | wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| C2_CMA_STD | C2_CMA | STD | tt 3.3 V 27 C | Q | 211.6 | 1.0e-18 .. 1.0e-11 (21) | 1.00000 | 4.36e+09 | 454 | 0.0013 | 33 + 17 | 2.9 | 0.8 |
| C2_CMA_STD | C2_CMA | STD | ss 3 V 125 C | Q | 332.9 | 1.0e-18 .. 1.0e-11 (19) | 1.00000 | 2.69e+09 | 669 | 1.6e-07 | 32 + 17 | 4.0 | 1.7 |
| C2_CMA_INV | C2_CMA | INV | tt 3.3 V 27 C | a_386_44.t5 | 133.6 | 5.3e-19 .. 3.2e-12 (20) | 0.99990 | 4.59e+09 | 431 | 1.3e+03 | 38 + 17 | 3.1 | 1.3 |
| C2_CMA_INV | C2_CMA | INV | ss 3 V 125 C | a_386_44.t5 | 216.8 | 1.1e-18 .. 3.2e-12 (19) | 0.99990 | 2.69e+09 | 668 | 0.00049 | 33 + 17 | 4.4 | 1.4 |
| C2_CMA_2XW | C2_CMA | 2XW | tt 3.3 V 27 C | a_386_44.t7 | 102.8 | 1.0e-18 .. 1.0e-11 (19) | 0.99995 | 4.94e+09 | 401 | 1.1e+08 | 32 + 17 | 2.9 | 1.2 |
| C2_CMA_2XW | C2_CMA | 2XW | ss 3 V 125 C | a_386_44.t7 | 165.6 | 1.0e-18 .. 1.0e-11 (20) | 0.99997 | 2.88e+09 | 624 | 0.66 | 29 + 17 | 3.1 | 1.1 |
| C2_CMO_STD | C2_CMO | STD | tt 3.3 V 27 C | Q | 137.4 | 1.0e-18 .. 5.5e-12 (18) | 0.99997 | 5.85e+06 | 3.38e+05 | 0.6 | 32 + 17 | 2.9 | 1.0 |
| C2_CMO_STD | C2_CMO | STD | ss 3 V 125 C | Q | 214.6 | 1.0e-18 .. 5.6e-12 (25) | 0.99999 | 2.75e+06 | 6.56e+05 | 6.3e-07 | 41 + 17 | 5.1 | 2.1 |
| C2_CMO_INV | C2_CMO | INV | tt 3.3 V 27 C | a_1382_44.t2 | 72.1 | 1.1e-18 .. 1.0e-11 (23) | 0.99999 | 8.26e+09 | 240 | 1.7e+17 | 41 + 17 | 3.6 | 1.4 |
| C2_CMO_INV | C2_CMO | INV | ss 3 V 125 C | a_1382_44.t2 | 111.4 | 1.0e-18 .. 3.2e-11 (20) | 0.99997 | 5.01e+09 | 359 | 2.8e+06 | 34 + 17 | 4.0 | 1.8 |
| C2_CSU_STD | C2_CSU | STD | tt 3.3 V 27 C | Q (max step 5 ps) | 129.2 | 1.0e-18 .. 5.1e-12 (21) | 0.99999 | 7.02e+08 | 2.82e+03 | 7.3e+02 | 59 + 17 | 5.6 | 2.4 |
| C2_CSU_STD | C2_CSU | STD | ss 3 V 125 C | Q | 196.3 | 1.0e-18 .. 1.0e-11 (21) | 0.99998 | 3.8e+08 | 4.74e+03 | 0.00077 | 32 + 17 | 5.1 | 1.2 |
| C2_CSU_INV | C2_CSU | INV | tt 3.3 V 27 C | a_386_44.t2 | 67.9 | 1.0e-18 .. 1.0e-11 (20) | 1.00000 | 2.92e+09 | 677 | 4.4e+18 | 33 + 17 | 4.0 | 1.3 |
| C2_CSU_INV | C2_CSU | INV | ss 3 V 125 C | a_386_44.t2 | 103.9 | 1.0e-18 .. 3.2e-11 (23) | 0.99999 | 1.68e+09 | 1.07e+03 | 2.4e+07 | 34 + 17 | 3.8 | 1.4 |
| C2_CSU_2XW | C2_CSU | 2XW | tt 3.3 V 27 C | a_386_44.t4 | 55.5 | 1.0e-18 .. 1.0e-11 (20) | 0.99999 | 1.92e+09 | 1.03e+03 | 4.3e+25 | 33 + 17 | 4.5 | 1.9 |
| C2_CSU_2XW | C2_CSU | 2XW | ss 3 V 125 C | a_386_44.t4 | 84.4 | 5.5e-19 .. 1.0e-11 (24) | 0.99998 | 1.1e+09 | 1.63e+03 | 1e+12 | 39 + 17 | 5.1 | 2.3 |
| C2_CVB_STD | C2_CVB | STD | tt 3.3 V 27 C | Q | 169.3 | 1.0e-18 .. 5.5e-12 (18) | 0.99999 | 1.24e+09 | 1.59e+03 | 0.13 | 30 + 17 | 5.1 | 1.4 |
| C2_CVB_STD | C2_CVB | STD | ss 3 V 125 C | Q | 261.1 | 1.0e-18 .. 1.0e-11 (18) | 0.99999 | 7.13e+08 | 2.53e+03 | 2.6e-06 | 31 + 17 | 3.4 | 1.3 |
| C2_CVB_INV | C2_CVB | INV | tt 3.3 V 27 C | a_386_44.t4 | 116.2 | 1.0e-18 .. 3.2e-11 (21) | 0.99998 | 3.27e+09 | 605 | 2.5e+05 | 35 + 17 | 4.9 | 1.5 |
| C2_CVB_INV | C2_CVB | INV | ss 3 V 125 C | a_386_44.t4 | 183.6 | 1.0e-18 .. 3.2e-11 (18) | 1.00000 | 1.76e+09 | 1.03e+03 | 0.021 | 29 + 17 | 4.5 | 1.4 |
| C2_ASYM_INV | C2_ASYM | INV | tt 3.3 V 27 C | a_318_80.t3 | 62.2 | 9.6e-19 .. 1.0e-11 (21) | 0.99999 | 1.47e+09 | 1.34e+03 | 2e+21 | 33 + 17 | 3.4 | 0.9 |
| C2_ASYM_INV | C2_ASYM | INV | ss 3 V 125 C | a_318_80.t3 | 94.8 | 6.8e-19 .. 1.0e-11 (22) | 1.00000 | 8.49e+08 | 2.12e+03 | 1.2e+09 | 33 + 17 | 2.1 | 0.9 |
| C2_RSTN_INV | C2_RSTN | INV | tt 3.3 V 27 C | a_386_44.t3 | 80.7 | 6.1e-19 .. 1.0e-11 (21) | 0.99997 | 5.63e+08 | 3.52e+03 | 7.1e+12 | 35 + 17 | 4.4 | 1.7 |
| C2_RSTN_INV | C2_RSTN | INV | ss 3 V 125 C | a_386_44.t3 | 123.4 | 3.2e-18 .. 1.0e-11 (19) | 0.99997 | 3.01e+08 | 5.98e+03 | 2.1e+03 | 33 + 17 | 4.2 | 1.5 |
| C3_CSU_INV | C3_CSU | INV | tt 3.3 V 27 C | a_386_44.t4 | 65.1 | 1.0e-18 .. 1.0e-11 (22) | 0.99999 | 1.6e+09 | 1.24e+03 | 5.7e+19 | 39 + 17 | 6.0 | 2.4 |
| C3_CSU_INV | C3_CSU | INV | ss 3 V 125 C | a_386_44.t4 | 101.1 | 1.0e-16 .. 3.2e-11 (16) | 0.99987 | 9.92e+08 | 1.81e+03 | 5.3e+07 | 43 + 17 | 4.0 | 1.6 |
| C2_CMA_LVT | C2_CMA | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CMA_ALL | C2_CMA | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CMO_LVT | C2_CMO | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CMO_ALL | C2_CMO | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CSU_LVT | C2_CSU | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CSU_ALL | C2_CSU | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CVB_LVT | C2_CVB | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CVB_ALL | C2_CVB | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| sg13g2_dlhq_1 | kit latch | - | tt 1.2 V 27 C | qint_b | 53.8 | 1.0e-15 .. 3.2e-11 (13) | 0.99998 | 5.62e+09 | 128 | 5.5e+27 | 36 + 17 | 2.3 | 0.9 |
| sg13g2_dlhq_1 | kit latch | - | ss 1.08 V 125 C | qint_b | 102.7 | 1.0e-18 .. 3.2e-11 (21) | 1.00000 | 4.4e+09 | 147 | 3e+08 | 32 + 17 | 2.0 | 0.7 |

Wall time: the run that simulated the bench, 6 benches sharing 6 ngspice processes (so it includes waiting); ngspice: the summed run time of its simulations; sims count every probe including reruns with a longer settling time.

## Improvement per topology (tau ratio, lower is better)

| topology | corner | tau STD (ps) | tau INV (ps) | tau 2XW (ps) | INV/STD | 2XW/INV |
|---|---|---|---|---|---|---|
| C2_CMA | tt | 211.6 | 133.6 | 102.8 | 0.63 | 0.77 |
| C2_CMA | ss | 332.9 | 216.8 | 165.6 | 0.65 | 0.76 |
| C2_CMO | tt | 137.4 | 72.1 | - | 0.53 | - |
| C2_CMO | ss | 214.6 | 111.4 | - | 0.52 | - |
| C2_CSU | tt | 129.2 | 67.9 | 55.5 | 0.53 | 0.82 |
| C2_CSU | ss | 196.3 | 103.9 | 84.4 | 0.53 | 0.81 |
| C2_CVB | tt | 169.3 | 116.2 | - | 0.69 | - |
| C2_CVB | ss | 261.1 | 183.6 | - | 0.70 | - |

## Context only: the paper's 65 nm Table I (1 V, MetaACE on post-layout netlists)

Not a pass mark: another process, supply and tool. tau in ps, g_tv (V/s) as printed there.

| topology | STD | INV | LVt | 2xW | ALL |
|---|---|---|---|---|---|
| CMA | 25.71 (12) | 14.83 (23) | 12.36 (15) | 11.49 (20) | 9.63 (21.5) |
| CSU | 28.99 (22) | 18.70 (26) | 15.57 (26) | 14.23 (21) | 12.06 (24) |
| CVB | 30.07 (11) | 21.19 (22) | 17.86 (29) | 17.80 (20) | 16.68 (15) |
| CMO | 40.86 (13) | 18.20 (8.9) | 15.01 (15) | 11.94 (12) | 9.96 (14) |

## Sweeps

- C2_ASYM_INV ss: balance 2.635108204746327e-10 s (9 rounds); fit c = -1959 ps; t_res (ps) at d (s): 6.8e-19: 2006, 1.0e-18: 1970, 1.4e-18: 1938, 3.2e-18: 1861, 1.0e-17: 1752, 3.2e-17: 1643, 1.3e-16: 1511, 2.5e-16: 1446, 3.8e-16: 1407, 1.0e-15: 1316, 3.2e-15: 1207, 1.0e-14: 1098, 3.2e-14: 989, 1.0e-13: 880, 1.8e-13: 823, 3.2e-13: 771, 5.7e-13: 714, 9.7e-13: 665, 2.1e-12: 589, 3.2e-12: 551, 5.7e-12: 495, 1.0e-11: 438, 3.2e-11: 317, 1.0e-10: 159.
- C2_ASYM_INV tt: balance 1.747403846016683e-10 s (9 rounds); fit c = -1313 ps; t_res (ps) at d (s): 9.6e-19: 1265, 3.2e-18: 1191, 1.0e-17: 1120, 3.2e-17: 1048, 1.0e-16: 977, 3.1e-16: 907, 9.1e-16: 840, 9.3e-16: 839, 9.3e-16: 839, 3.2e-15: 763, 1.0e-14: 692, 3.2e-14: 620, 1.0e-13: 549, 1.8e-13: 512, 3.2e-13: 477, 5.7e-13: 440, 1.0e-12: 405, 1.7e-12: 370, 3.2e-12: 333, 5.3e-12: 300, 1.0e-11: 258, 3.2e-11: 173, 1.0e-10: 47.
- C2_CMA_2XW ss: balance 3.089834430479101e-10 s (7 rounds); fit c = -3624 ps; t_res (ps) at d (s): 1.0e-18: 3244, 1.6e-18: 3162, 1.7e-18: 3153, 3.2e-18: 3052, 1.0e-17: 2859, 3.8e-17: 2634, 1.0e-16: 2472, 3.2e-16: 2280, 1.0e-15: 2089, 2.6e-15: 1933, 7.5e-15: 1754, 3.2e-14: 1519, 1.0e-13: 1329, 2.5e-13: 1175, 6.5e-13: 1022, 1.0e-12: 950, 1.8e-12: 852, 3.2e-12: 763, 5.3e-12: 680, 1.0e-11: 582, 3.2e-11: 408, 1.0e-10: 208.
- C2_CMA_2XW tt: balance 2.019499082417029e-10 s (10 rounds); fit c = -2295 ps; t_res (ps) at d (s): 1.0e-18: 1969, 2.6e-18: 1873, 1.1e-17: 1725, 3.2e-17: 1611, 1.0e-16: 1491, 4.1e-16: 1344, 6.9e-16: 1289, 1.0e-15: 1251, 3.2e-15: 1133, 1.0e-14: 1015, 1.5e-14: 975, 3.2e-14: 897, 1.0e-13: 779, 4.1e-13: 635, 8.0e-13: 566, 2.0e-12: 475, 3.2e-12: 428, 5.5e-12: 374, 1.0e-11: 317, 3.2e-11: 210, 1.0e-10: -39.
- C2_CMA_INV ss: balance 2.942002429558020e-10 s (9 rounds); fit c = -4731 ps; t_res (ps) at d (s): 1.1e-18: 4246, 3.2e-18: 4016, 1.1e-17: 3740, 3.2e-17: 3509, 1.0e-16: 3256, 3.2e-16: 3003, 5.1e-16: 2900, 1.0e-15: 2750, 4.0e-15: 2444, 7.5e-15: 2310, 1.0e-14: 2247, 3.2e-14: 1998, 1.0e-13: 1752, 1.8e-13: 1630, 3.2e-13: 1508, 5.7e-13: 1385, 1.0e-12: 1268, 1.7e-12: 1153, 3.2e-12: 1031, 5.3e-12: 928, 1.0e-11: 799, 3.2e-11: 571, 1.0e-10: 304.
- C2_CMA_INV tt: balance 1.921627774652874e-10 s (12 rounds); fit c = -2974 ps; t_res (ps) at d (s): 5.3e-19: 2658, 1.0e-18: 2572, 3.2e-18: 2415, 5.2e-18: 2348, 1.0e-17: 2259, 3.2e-17: 2102, 5.0e-17: 2039, 1.1e-16: 1938, 1.6e-16: 1881, 3.2e-16: 1789, 1.2e-15: 1611, 2.9e-15: 1491, 1.0e-14: 1324, 3.2e-14: 1172, 8.5e-14: 1042, 3.2e-13: 872, 4.8e-13: 819, 8.7e-13: 742, 2.0e-12: 633, 3.2e-12: 577, 5.6e-12: 505, 1.0e-11: 433, 3.2e-11: 290, 1.0e-10: 255.
- C2_CMA_STD ss: balance 2.531291670510630e-10 s (9 rounds); fit c = -7263 ps; t_res (ps) at d (s): 1.0e-18: 6535, 3.2e-18: 6152, 1.0e-17: 5769, 3.0e-17: 5405, 6.0e-17: 5173, 9.0e-17: 5038, 3.2e-16: 4605, 1.0e-15: 4232, 3.2e-15: 3852, 1.0e-14: 3471, 3.2e-14: 3087, 9.6e-14: 2718, 3.2e-13: 2321, 4.9e-13: 2176, 1.0e-12: 1936, 1.7e-12: 1766, 3.2e-12: 1550, 5.2e-12: 1385, 1.0e-11: 1167, 3.2e-11: 837, 1.0e-10: 590.
- C2_CMA_STD tt: balance 1.685771907601224e-10 s (8 rounds); fit c = -4698 ps; t_res (ps) at d (s): 1.0e-18: 4071, 3.2e-18: 3827, 7.6e-18: 3641, 1.5e-17: 3491, 2.3e-17: 3404, 3.2e-17: 3340, 1.0e-16: 3097, 3.2e-16: 2847, 1.0e-15: 2610, 3.2e-15: 2367, 1.0e-14: 2123, 3.2e-14: 1880, 5.7e-14: 1755, 1.0e-13: 1636, 3.2e-13: 1392, 4.5e-13: 1318, 1.0e-12: 1147, 1.6e-12: 1044, 3.2e-12: 902, 5.1e-12: 798, 1.0e-11: 664, 3.2e-11: 479, 1.0e-10: 332.
- C2_CMO_INV ss: balance 4.563223514937876e-10 s (11 rounds); fit c = -2499 ps; t_res (ps) at d (s): 1.0e-18: 2116, 3.2e-18: 1987, 1.0e-17: 1860, 2.7e-17: 1749, 1.0e-16: 1604, 3.9e-16: 1454, 1.0e-15: 1348, 3.9e-15: 1197, 7.8e-15: 1120, 1.2e-14: 1075, 3.2e-14: 964, 1.2e-13: 811, 2.5e-13: 732, 3.8e-13: 687, 7.7e-13: 607, 1.9e-12: 502, 3.2e-12: 446, 5.5e-12: 384, 1.0e-11: 317, 3.2e-11: 204, 1.0e-10: 110.
- C2_CMO_INV tt: balance 2.860861972314740e-10 s (14 rounds); fit c = -1648 ps; t_res (ps) at d (s): 1.1e-18: 1336, 2.3e-18: 1282, 3.5e-18: 1251, 1.0e-17: 1175, 3.3e-17: 1090, 3.3e-17: 1090, 3.4e-17: 1087, 3.4e-17: 1087, 1.0e-16: 1010, 3.2e-16: 927, 1.0e-15: 845, 3.2e-15: 762, 8.9e-15: 687, 3.2e-14: 596, 9.6e-14: 515, 1.9e-13: 465, 2.9e-13: 435, 6.8e-13: 373, 1.0e-12: 345, 1.9e-12: 300, 3.2e-12: 261, 5.4e-12: 222, 1.0e-11: 180, 3.2e-11: 113, 1.0e-10: 42.
- C2_CMO_STD ss: balance 6.939422815448359e-10 s (13 rounds); fit c = -3204 ps; t_res (ps) at d (s): 1.0e-18: 5688, 1.4e-18: 5611, 3.2e-18: 5441, 1.0e-17: 5195, 1.4e-17: 5119, 3.2e-17: 4948, 1.0e-16: 4702, 1.4e-16: 4630, 2.9e-16: 4476, 4.4e-16: 4387, 4.4e-16: 4385, 4.5e-16: 4378, 4.5e-16: 4378, 1.0e-15: 4209, 3.2e-15: 3963, 1.0e-14: 3716, 3.2e-14: 3471, 1.0e-13: 3223, 1.3e-13: 3159, 3.2e-13: 2976, 5.3e-13: 2866, 9.2e-13: 2746, 2.1e-12: 2565, 3.2e-12: 2473, 5.6e-12: 2341, 1.0e-11: 2202, 3.2e-11: 1868, 1.0e-10: 1345.
- C2_CMO_STD tt: balance 4.374636233625284e-10 s (9 rounds); fit c = -2142 ps; t_res (ps) at d (s): 1.0e-18: 3549, 3.2e-18: 3391, 5.6e-18: 3313, 1.0e-17: 3234, 3.2e-17: 3076, 1.0e-16: 2919, 3.2e-16: 2761, 9.8e-16: 2607, 3.2e-15: 2446, 1.0e-14: 2286, 3.2e-14: 2131, 1.2e-13: 1952, 2.5e-13: 1850, 3.8e-13: 1792, 7.7e-13: 1693, 1.9e-12: 1562, 3.2e-12: 1491, 5.5e-12: 1408, 1.0e-11: 1309, 3.2e-11: 1063, 1.0e-10: 643.
- C2_CSU_2XW ss: balance 5.241922054679302e-10 s (13 rounds); fit c = -1766 ps; t_res (ps) at d (s): 5.5e-19: 1782, 1.0e-18: 1733, 3.2e-18: 1635, 5.6e-18: 1587, 1.0e-17: 1538, 3.2e-17: 1441, 5.6e-17: 1393, 7.0e-17: 1374, 1.3e-16: 1320, 2.7e-16: 1251, 4.1e-16: 1219, 8.5e-16: 1161, 1.3e-15: 1128, 3.2e-15: 1054, 1.0e-14: 956, 3.2e-14: 859, 1.3e-13: 738, 3.2e-13: 664, 5.2e-13: 621, 9.1e-13: 574, 2.1e-12: 504, 3.2e-12: 469, 5.6e-12: 420, 1.0e-11: 370, 3.2e-11: 262, 1.0e-10: 104.
- C2_CSU_2XW tt: balance 3.432067270443016e-10 s (10 rounds); fit c = -1186 ps; t_res (ps) at d (s): 1.0e-18: 1111, 3.9e-18: 1037, 7.8e-18: 998, 1.2e-17: 976, 3.3e-17: 918, 1.0e-16: 858, 3.2e-16: 794, 1.1e-15: 724, 2.2e-15: 686, 3.3e-15: 663, 1.0e-14: 603, 3.2e-14: 539, 1.0e-13: 475, 3.2e-13: 409, 7.2e-13: 365, 1.0e-12: 347, 1.9e-12: 311, 3.2e-12: 283, 5.4e-12: 252, 1.0e-11: 216, 3.2e-11: 139, 1.0e-10: 5.
- C2_CSU_INV ss: balance 3.412320459547127e-10 s (9 rounds); fit c = -2217 ps; t_res (ps) at d (s): 1.0e-18: 2086, 3.2e-18: 1967, 5.0e-18: 1919, 1.0e-17: 1847, 3.2e-17: 1728, 1.0e-16: 1609, 3.2e-16: 1490, 5.1e-16: 1440, 1.0e-15: 1367, 1.5e-15: 1325, 3.2e-15: 1251, 1.0e-14: 1131, 3.2e-14: 1012, 1.0e-13: 893, 1.9e-13: 824, 3.2e-13: 773, 5.8e-13: 709, 9.8e-13: 656, 2.2e-12: 574, 3.2e-12: 533, 5.7e-12: 473, 1.0e-11: 413, 3.2e-11: 287, 1.0e-10: 88.
- C2_CSU_INV tt: balance 2.230747856284627e-10 s (9 rounds); fit c = -1481 ps; t_res (ps) at d (s): 1.0e-18: 1333, 3.2e-18: 1255, 1.0e-17: 1177, 3.2e-17: 1099, 4.5e-17: 1075, 9.1e-17: 1028, 1.4e-16: 1000, 3.2e-16: 943, 1.0e-15: 865, 3.2e-15: 787, 1.0e-14: 709, 3.8e-14: 619, 1.0e-13: 552, 3.2e-13: 474, 4.3e-13: 453, 8.2e-13: 409, 2.0e-12: 349, 3.2e-12: 317, 5.5e-12: 279, 1.0e-11: 238, 3.2e-11: 149, 1.0e-10: -20.
- C2_CSU_STD ss: balance 3.639591269409906e-10 s (7 rounds); fit c = -3899 ps; t_res (ps) at d (s): 1.0e-18: 4239, 3.2e-18: 4013, 4.3e-18: 3954, 1.0e-17: 3787, 3.2e-17: 3560, 1.0e-16: 3334, 3.2e-16: 3107, 1.0e-15: 2880, 2.0e-15: 2743, 3.2e-15: 2654, 1.0e-14: 2427, 3.2e-14: 2201, 1.0e-13: 1974, 1.5e-13: 1897, 3.2e-13: 1748, 5.4e-13: 1643, 1.0e-12: 1521, 1.7e-12: 1416, 3.2e-12: 1297, 5.2e-12: 1204, 1.0e-11: 1092, 3.2e-11: 916, 1.0e-10: 758.
- C2_CSU_STD tt: balance 2.331792713853681e-10 s (8 rounds); fit c = -2632 ps; t_res (ps) at d (s): 1.0e-18: 2722, 2.1e-18: 2624, 2.5e-18: 2605, 1.0e-17: 2424, 3.2e-17: 2275, 1.0e-16: 2126, 2.4e-16: 2016, 3.2e-16: 1977, 4.7e-16: 1926, 7.1e-16: 1874, 1.0e-15: 1828, 3.2e-15: 1679, 1.0e-14: 1530, 4.1e-14: 1347, 1.0e-13: 1232, 3.2e-13: 1083, 4.3e-13: 1043, 1.0e-12: 934, 1.6e-12: 873, 3.2e-12: 790, 5.1e-12: 735, 1.0e-11: 664, 3.2e-11: 561, 1.0e-10: 450.
- C2_CVB_INV ss: balance 1.911115493937844e-10 s (7 rounds); fit c = -3928 ps; t_res (ps) at d (s): 1.0e-18: 3682, 2.8e-18: 3492, 1.0e-17: 3259, 3.2e-17: 3048, 1.0e-16: 2837, 3.2e-16: 2626, 1.0e-15: 2414, 3.6e-15: 2181, 1.0e-14: 1992, 3.2e-14: 1781, 1.0e-13: 1569, 3.9e-13: 1322, 7.8e-13: 1193, 2.0e-12: 1023, 3.2e-12: 935, 5.5e-12: 834, 1.0e-11: 723, 3.2e-11: 508, 1.0e-10: 232.
- C2_CVB_INV tt: balance 1.195320906793104e-10 s (10 rounds); fit c = -2547 ps; t_res (ps) at d (s): 1.0e-18: 2267, 3.2e-18: 2134, 1.0e-17: 2000, 2.2e-17: 1910, 2.3e-17: 1902, 3.2e-17: 1867, 1.0e-16: 1733, 3.2e-16: 1610, 8.5e-16: 1489, 3.2e-15: 1332, 1.0e-14: 1199, 3.2e-14: 1066, 1.3e-13: 903, 3.2e-13: 798, 5.2e-13: 741, 9.1e-13: 675, 2.1e-12: 579, 3.2e-12: 530, 5.6e-12: 464, 1.0e-11: 397, 3.2e-11: 256, 1.0e-10: 153.
- C2_CVB_STD ss: balance 1.782300720004103e-10 s (8 rounds); fit c = -5349 ps; t_res (ps) at d (s): 1.0e-18: 5473, 3.2e-18: 5173, 1.0e-17: 4872, 3.2e-17: 4571, 1.0e-16: 4269, 2.7e-16: 4012, 1.0e-15: 3667, 2.7e-15: 3413, 1.0e-14: 3064, 3.2e-14: 2763, 1.2e-13: 2412, 3.2e-13: 2161, 5.1e-13: 2035, 1.0e-12: 1860, 1.7e-12: 1725, 3.2e-12: 1563, 5.2e-12: 1437, 1.0e-11: 1280, 3.2e-11: 1040, 1.0e-10: 850.
- C2_CVB_STD tt: balance 1.116332778387502e-10 s (8 rounds); fit c = -3547 ps; t_res (ps) at d (s): 1.0e-18: 3472, 2.4e-18: 3325, 1.0e-17: 3081, 3.2e-17: 2886, 1.0e-16: 2690, 2.3e-16: 2545, 3.2e-16: 2495, 7.3e-16: 2353, 1.0e-15: 2299, 3.2e-15: 2104, 1.0e-14: 1908, 2.5e-14: 1752, 1.0e-13: 1518, 4.2e-13: 1276, 8.1e-13: 1164, 2.0e-12: 1015, 3.2e-12: 939, 5.5e-12: 851, 1.0e-11: 765, 3.2e-11: 630, 1.0e-10: 506.
- C2_RSTN_INV ss: balance 4.741009551931320e-10 s (9 rounds); fit c = -2422 ps; t_res (ps) at d (s): 6.2e-19: 2752, 1.0e-18: 2657, 3.2e-18: 2540, 1.0e-17: 2407, 3.2e-17: 2267, 1.0e-16: 2127, 1.7e-16: 2061, 3.4e-16: 1975, 5.1e-16: 1925, 1.0e-15: 1842, 3.2e-15: 1700, 1.0e-14: 1557, 3.2e-14: 1415, 1.0e-13: 1273, 3.2e-13: 1130, 7.1e-13: 1030, 1.0e-12: 988, 1.9e-12: 909, 3.2e-12: 844, 5.4e-12: 777, 1.0e-11: 698, 3.2e-11: 546, 1.0e-10: 359.
- C2_RSTN_INV tt: balance 3.041584538651888e-10 s (10 rounds); fit c = -1628 ps; t_res (ps) at d (s): 6.1e-19: 1756, 1.0e-18: 1717, 3.2e-18: 1624, 1.3e-17: 1511, 1.3e-17: 1509, 3.2e-17: 1439, 1.0e-16: 1346, 2.0e-16: 1297, 3.2e-16: 1258, 1.0e-15: 1163, 3.2e-15: 1068, 1.0e-14: 976, 3.2e-14: 883, 1.2e-13: 778, 3.2e-13: 697, 5.1e-13: 659, 9.0e-13: 612, 2.1e-12: 544, 3.2e-12: 510, 5.6e-12: 462, 1.0e-11: 413, 3.2e-11: 310, 1.0e-10: 151.
- C3_CSU_INV ss: balance 4.585636068155361e-10 s (14 rounds); fit c = -2105 ps; t_res (ps) at d (s): 1.0e-18: -, 3.2e-18: -, 1.0e-17: -, 2.1e-17: 2089, 2.1e-17: 2088, 3.2e-17: 1822, 1.0e-16: 1630, 1.5e-16: 1585, 3.2e-16: 1499, 1.0e-15: 1381, 3.2e-15: 1265, 1.0e-14: 1150, 3.1e-14: 1036, 1.0e-13: 921, 3.2e-13: 806, 4.2e-13: 777, 8.1e-13: 712, 2.0e-12: 623, 3.2e-12: 576, 5.5e-12: 519, 1.0e-11: 457, 3.2e-11: 331, 1.0e-10: 175.
- C3_CSU_INV tt: balance 2.931359644155671e-10 s (13 rounds); fit c = -1380 ps; t_res (ps) at d (s): 1.0e-18: 1316, 3.2e-18: 1242, 1.0e-17: 1167, 3.2e-17: 1093, 8.0e-17: 1033, 1.9e-16: 977, 1.9e-16: 976, 2.0e-16: 973, 2.0e-16: 973, 3.2e-16: 943, 1.0e-15: 869, 3.2e-15: 794, 1.0e-14: 719, 3.2e-14: 645, 9.8e-14: 571, 3.2e-13: 495, 4.9e-13: 466, 1.0e-12: 419, 1.7e-12: 386, 3.2e-12: 343, 5.2e-12: 310, 1.0e-11: 265, 3.2e-11: 178, 1.0e-10: 44.
- sg13g2_dlhq_1 ss: balance 1.427215518541008e-10 s (8 rounds); fit c = -2396 ps; t_res (ps) at d (s): 1.0e-18: 1860, 3.2e-18: 1741, 1.0e-17: 1623, 3.2e-17: 1505, 5.2e-17: 1454, 5.9e-17: 1441, 1.0e-16: 1387, 3.2e-16: 1269, 1.0e-15: 1151, 3.5e-15: 1023, 1.0e-14: 914, 3.2e-14: 796, 1.0e-13: 677, 3.7e-13: 543, 7.6e-13: 469, 1.2e-12: 427, 2.3e-12: 355, 3.2e-12: 323, 5.9e-12: 261, 1.0e-11: 208, 3.2e-11: 83, 1.0e-10: 17.
- sg13g2_dlhq_1 tt: balance 9.050332743741714e-11 s (10 rounds); fit c = -1263 ps; t_res (ps) at d (s): 5.7e-19: 1001, 6.6e-19: 994, 1.0e-18: 971, 3.2e-18: 910, 1.3e-17: 836, 3.2e-17: 786, 1.0e-16: 691, 3.2e-16: 650, 1.0e-15: 594, 3.2e-15: 534, 7.4e-15: 489, 1.0e-14: 472, 3.2e-14: 410, 1.0e-13: 348, 4.0e-13: 273, 7.9e-13: 236, 2.0e-12: 187, 3.2e-12: 161, 5.5e-12: 132, 1.0e-11: 100, 3.2e-11: 39, 1.0e-10: -.
