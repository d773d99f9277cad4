# Metastability: tau and the MTBF terms of equation (1)

Regenerate: `zicel tau all`. Cost: 5099 simulations, 26.2 h of ngspice summed over processes; finished probes are cached in build/tau/points, so a rerun simulates only what changed (this one: 2 min). One cell: `zicel tau CELL --corner tt` prints every term with a one-line explanation. Method, bench and options in detail: zicel/metastability/ (docstring).

## Method

- Bench: the cell's Magic R+C netlist (`zicel pex`); every input from an ideal PWL source (100 ps edge) through two INV_1 (their R+C netlist); Q loaded by four INV_1 (FO4). Kit latch: the kit's own spice netlist of sg13g2_dlhq_1 (schematic: the kit ships no parasitics), driven and loaded by sg13g2_inv_1, sg13_lv models (`cornerMOSlv.lib`, mos_tt 1.2 V 25 C, mos_ss 1.08 V 125 C, mos_ff 1.32 V -40 C: the kit's three Liberty corners).
- Cells: every cell whose table has a state-holding output (zicel.logic), with the topology and modification read from its name. Race: from a memory state input X changes at T0 and input Y, which takes X's set away, at T0 + skew (two-input C-elements: A = 0, B = 1, Q = 0, A rises while B falls; the other inputs of C3 / C4 and set / reset pins held where they let A and B decide; LATCH and the kit latch: D rises while the enable closes). Each cell's race is found from its table's logic (zicel/metastability/scenario.py) and named in the Sweeps section.
- Balance node (where the escape is timed): Q in STD cells (Q is in the storage loop; also in C2_BN_INV, the STD form despite its name: its table says why); in INV cells, LATCH and the kit latch the input of Q's output inverter (P; qint_b in the kit latch). Q is not timed there: it is a static function of P, and while P hovers Q can sit or creep anywhere between the rails (see the docstring of zicel/metastability/).
- Balance: the skew bracketed in parallel batches, a coarse stage (reltol 1e-4) to 1e-12 s, then the tight options from that bracket +- 5 ps (ends re-simulated); below 1e-12 s the probes are placed around the balance that the resolution law predicts from the nearest flip-side probes; stop at a bracket <= 1e-19 s. The bracket, not the prediction, is the result. Where the outcome is not monotone in the skew near the balance (the simulator's noise), the bench is measured again with the maximum step halved (down to 2.5 ps; marked in the balance node column).
- Sweep: d = 1e-18 .. 1e-10 s above the balance, 2 per decade (a flip-side bisection probe near a grid point replaces it); t_res = the later input's VDD/2 crossing to the balance node's last crossing of 90% of its swing.
- Fit: t_res = c - tau ln(d / 1 s) over the widest contiguous run of >= 5 points with R^2 >= 0.999 and every residual <= 0.1 tau: this drops the numerical floor at small d (near the balance t_res jitters, by up to ~50 ps below 1e-16 s in C3_CSU_INV tt) and the plain propagation delay at large d. (!) marks a fit or bisection below that acceptance.
- Terms: v_e = 0.3 VDD (the paper's ~0.3 V at 1 V; trip points and swing scale with the supply: 0.99 V at 3.3 V, 0.9 V at 3.0 V); g_tv = v_e exp(-c / tau) in V/s (initial imbalance dV0 = g_tv d); t_w = 2 v_e / g_tv = 2 exp(c / tau), the failing skew window at t_s = 0, independent of v_e. Equation (1) prints t_w = g_tv / (2 v_e), a time only with g_tv read as s/V.
- MTBF example: t_s = 5 ns after the later input's VDD/2 crossing, f_c = 100 MHz, f_d = 10 MHz.
- ngspice: reltol 1e-06, abstol 1e-15, vntol 1e-09, chgtol 1e-18, maximum step 10 ps; a probe whose node is not within 10 % of a rail at the end is rerun with twice the settling time. VSS is the ground node (a 0 V source's branch current failed ngspice's convergence test at source corners: "Timestep too small"); a probe that ngspice aborts runs once more with itl1 1000 (Newton iterations for the operating point); one that still ends early is an error, never an outcome, and the tight stage is run again with the maximum step halved.

## Option check (C2_CMA_INV tt, full measurement per variant)

| variant | balance (s) | balance shift (s) | tau (ps) | tau change | t_w (ps) | t_w change | sims |
|---|---|---|---|---|---|---|---|
| reference | 1.911578988694944e-10 | +0.0e+00 | 132.6 | +0.00% | 428.2 | +0.00% | 55 |
| max step 5 ps | 1.911579478743093e-10 | +4.9e-17 | 133.7 | +0.85% | 392.8 | -8.26% | 58 |
| reltol 1e-07 | 1.911572586325714e-10 | -6.4e-16 | 133.4 | +0.66% | 397.7 | -7.11% | 56 |

The balance itself moves with the options by more than the bracket (the numerical model's balance point is what is bracketed); tau and t_w are the results that must not move.

## Results

| cell | topology | mod | corner | balance node | tau (ps) | fit range d (s) (points) | R^2 | g_tv (V/s) | t_w (ps) | MTBF (years) | sims (tight + coarse) | ngspice (min) | wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| C2_CMA_STD | C2_CMA | STD | tt 3.3 V 25 C | Q | 210.4 | 1.0e-18 .. 1.0e-11 (21) | 1.00000 | 4.4e+09 | 450 | 0.0015 | 38 + 17 | 56.3 | 30.1 |
| C2_CMA_STD | C2_CMA | STD | ss 3 V 125 C | Q | 332.5 | 1.0e-18 .. 1.0e-11 (21) | 0.99999 | 2.67e+09 | 674 | 1.6e-07 | 36 + 17 | 6.9 | 2.7 |
| C2_CMA_STD | C2_CMA | STD | ff 3.6 V -40 C | Q | 148.2 | 1.0e-18 .. 1.0e-11 (22) | 1.00000 | 6.2e+09 | 349 | 40 | 33 + 17 | 19.3 | 7.1 |
| C2_CMA_INV | C2_CMA | INV | tt 3.3 V 25 C | a_386_44.t5 | 132.4 | 1.0e-18 .. 5.4e-12 (20) | 0.99988 | 4.45e+09 | 445 | 1.8e+03 | 34 + 17 | 11.4 | 0.4 |
| C2_CMA_INV | C2_CMA | INV | ss 3 V 125 C | a_386_44.t5 | 217.1 | 1.0e-18 .. 3.2e-12 (20) | 0.99990 | 2.71e+09 | 664 | 0.00048 | 36 + 17 | 8.1 | 3.5 |
| C2_CMA_INV | C2_CMA | INV | ff 3.6 V -40 C | a_386_44.t5 | 94.1 | 1.0e-18 .. 5.4e-12 (19) | 0.99992 | 6.79e+09 | 318 | 1.2e+10 | 32 + 17 | 23.3 | 8.7 |
| C2_CMA_INV_2 | C2_CMA | INV_2 | tt 3.3 V 25 C | a_1050_44.t5 | 121.0 | 1.0e-18 .. 3.2e-12 (20) | 0.99997 | 5.81e+09 | 341 | 8.1e+04 | 33 + 17 | 15.1 | 4.3 |
| C2_CMA_INV_2 | C2_CMA | INV_2 | ss 3 V 125 C | a_1050_44.t5 | 197.8 | 1.0e-18 .. 5.2e-12 (19) | 0.99998 | 3.15e+09 | 572 | 0.0053 | 32 + 17 | 8.5 | 2.7 |
| C2_CMA_INV_2 | C2_CMA | INV_2 | ff 3.6 V -40 C | a_1050_44.t5 | 86.2 | 8.1e-19 .. 3.2e-12 (19) | 0.99997 | 9.27e+09 | 233 | 2.1e+12 | 33 + 17 | 29.5 | 10.1 |
| C2_CMA_INV_4 | C2_CMA | INV_4 | tt 3.3 V 25 C | a_1382_44.t5 | 121.0 | 1.0e-18 .. 3.2e-12 (19) | 0.99997 | 5.79e+09 | 342 | 8.2e+04 | 32 + 17 | 63.5 | 30.7 |
| C2_CMA_INV_4 | C2_CMA | INV_4 | ss 3 V 125 C | a_1382_44.t5 | 197.6 | 6.6e-19 .. 5.1e-12 (22) | 0.99998 | 3.13e+09 | 575 | 0.0054 | 37 + 17 | 8.5 | 3.1 |
| C2_CMA_INV_4 | C2_CMA | INV_4 | ff 3.6 V -40 C | a_1382_44.t5 | 86.2 | 1.0e-18 .. 3.2e-12 (20) | 0.99998 | 9.28e+09 | 233 | 2.1e+12 | 33 + 17 | 24.7 | 9.6 |
| C2_CMA_2XW | C2_CMA | 2XW | tt 3.3 V 25 C | a_386_44.t7 | 102.3 | 1.3e-18 .. 1.0e-11 (21) | 0.99995 | 5.03e+09 | 394 | 1.4e+08 | 32 + 17 | 11.8 | 3.1 |
| C2_CMA_2XW | C2_CMA | 2XW | ss 3 V 125 C | a_386_44.t7 | 165.8 | 1.0e-18 .. 1.0e-11 (20) | 0.99996 | 2.92e+09 | 617 | 0.64 | 29 + 17 | 7.3 | 3.1 |
| C2_CMA_2XW | C2_CMA | 2XW | ff 3.6 V -40 C | a_386_44.t7 | 74.0 | 1.3e-18 .. 1.0e-11 (21) | 0.99995 | 7.9e+09 | 273 | 2.6e+16 | 32 + 17 | 20.9 | 9.0 |
| C2_CMO_STD | C2_CMO | STD | tt 3.3 V 25 C | Q | 136.6 | 1.0e-18 .. 5.5e-12 (22) | 0.99997 | 5.87e+06 | 3.38e+05 | 0.73 | 39 + 17 | 51.7 | 27.7 |
| C2_CMO_STD | C2_CMO | STD | ss 3 V 125 C | Q | 214.7 | 1.0e-18 .. 5.6e-12 (22) | 0.99998 | 2.77e+06 | 6.5e+05 | 6.4e-07 | 41 + 17 | 11.9 | 3.6 |
| C2_CMO_STD | C2_CMO | STD | ff 3.6 V -40 C | Q | 98.5 | 1.0e-18 .. 3.2e-12 (20) | 0.99998 | 1.28e+07 | 1.69e+05 | 2e+06 | 35 + 17 | 14.6 | 5.8 |
| C2_CMO_INV | C2_CMO | INV | tt 3.3 V 25 C | a_1382_44.t2 | 71.8 | 7.8e-19 .. 1.0e-11 (21) | 0.99999 | 8.31e+09 | 238 | 2.3e+17 | 32 + 17 | 54.9 | 29.6 |
| C2_CMO_INV | C2_CMO | INV | ss 3 V 125 C | a_1382_44.t2 | 111.8 | 1.0e-18 .. 1.0e-11 (20) | 0.99999 | 5.2e+09 | 346 | 2.4e+06 | 37 + 17 | 6.7 | 2.9 |
| C2_CMO_INV | C2_CMO | INV | ff 3.6 V -40 C | a_1382_44.t2 | 52.7 | 8.0e-19 .. 1.0e-11 (18) | 0.99999 | 1.27e+10 | 170 | 3.2e+28 | 31 + 17 | 15.6 | 7.6 |
| C2_CMO_INV_2 | C2_CMO | INV_2 | tt 3.3 V 25 C | a_1382_44.t2 | 64.3 | 1.0e-18 .. 1.0e-11 (23) | 0.99999 | 9.12e+09 | 217 | 8.5e+20 | 44 + 17 | 60.4 | 30.7 |
| C2_CMO_INV_2 | C2_CMO | INV_2 | ss 3 V 125 C | a_1382_44.t2 | 100.0 | 1.0e-18 .. 1.0e-11 (20) | 0.99999 | 5.54e+09 | 325 | 5e+08 | 30 + 17 | 7.3 | 2.9 |
| C2_CMO_INV_2 | C2_CMO | INV_2 | ff 3.6 V -40 C | a_1382_44.t2 | 47.1 | 9.0e-19 .. 1.0e-11 (20) | 0.99999 | 1.41e+10 | 153 | 2.7e+33 | 37 + 17 | 19.8 | 9.2 |
| C2_CMO_INV_4 | C2_CMO | INV_4 | tt 3.3 V 25 C | a_1382_44.t2 | 64.2 | 1.0e-18 .. 1.0e-11 (25) | 0.99999 | 9.03e+09 | 219 | 9.5e+20 | 40 + 17 | 56.0 | 29.5 |
| C2_CMO_INV_4 | C2_CMO | INV_4 | ss 3 V 125 C | a_1382_44.t2 | 100.2 | 3.2e-18 .. 1.0e-11 (19) | 0.99999 | 5.58e+09 | 322 | 4.7e+08 | 38 + 17 | 9.9 | 3.8 |
| C2_CMO_INV_4 | C2_CMO | INV_4 | ff 3.6 V -40 C | a_1382_44.t2 | 47.0 | 1.0e-18 .. 1.0e-11 (22) | 0.99999 | 1.4e+10 | 154 | 3e+33 | 38 + 17 | 19.9 | 8.4 |
| C2_CSU_STD | C2_CSU | STD | tt 3.3 V 25 C | Q | 128.5 | 1.3e-18 .. 5.2e-12 (22) | 0.99999 | 7.03e+08 | 2.82e+03 | 9e+02 | 34 + 17 | 8.8 | 3.8 |
| C2_CSU_STD | C2_CSU | STD | ss 3 V 125 C | Q | 196.3 | 1.0e-18 .. 1.0e-11 (24) | 0.99998 | 3.8e+08 | 4.74e+03 | 0.00077 | 35 + 17 | 9.5 | 3.3 |
| C2_CSU_STD | C2_CSU | STD | ff 3.6 V -40 C | Q | 95.0 | 1.0e-18 .. 5.1e-12 (20) | 0.99997 | 1.29e+09 | 1.68e+03 | 1.4e+09 | 35 + 17 | 16.8 | 4.0 |
| C2_CSU_INV | C2_CSU | INV | tt 3.3 V 25 C | a_386_44.t2 | 67.6 | 1.1e-18 .. 1.0e-11 (21) | 1.00000 | 2.95e+09 | 672 | 6.5e+18 | 34 + 17 | 8.3 | 3.6 |
| C2_CSU_INV | C2_CSU | INV | ss 3 V 125 C | a_386_44.t2 | 103.8 | 5.9e-19 .. 3.2e-11 (23) | 0.99999 | 1.68e+09 | 1.07e+03 | 2.4e+07 | 33 + 17 | 7.6 | 3.1 |
| C2_CSU_INV | C2_CSU | INV | ff 3.6 V -40 C | a_386_44.t2 | 50.1 | 1.0e-18 .. 1.0e-11 (20) | 0.99999 | 4.6e+09 | 469 | 1.5e+30 | 31 + 17 | 13.7 | 4.2 |
| C2_CSU_INV_2 | C2_CSU | INV_2 | tt 3.3 V 25 C | a_1050_44.t2 | 61.9 | 1.0e-18 .. 1.0e-11 (23) | 1.00000 | 3.58e+09 | 553 | 6.5e+21 | 34 + 17 | 7.3 | 3.0 |
| C2_CSU_INV_2 | C2_CSU | INV_2 | ss 3 V 125 C | a_1050_44.t2 | 95.4 | 1.0e-18 .. 3.2e-11 (23) | 0.99999 | 2.04e+09 | 882 | 2.1e+09 | 35 + 17 | 8.2 | 3.5 |
| C2_CSU_INV_2 | C2_CSU | INV_2 | ff 3.6 V -40 C | a_1050_44.t2 | 46.0 | 1.0e-18 .. 1.0e-11 (25) | 0.99999 | 5.65e+09 | 383 | 1.3e+34 | 40 + 17 | 15.3 | 5.3 |
| C2_CSU_INV_4 | C2_CSU | INV_4 | tt 3.3 V 25 C | a_1382_44.t2 | 62.0 | 1.0e-18 .. 1.0e-11 (20) | 1.00000 | 3.61e+09 | 548 | 5.9e+21 | 31 + 17 | 9.6 | 3.2 |
| C2_CSU_INV_4 | C2_CSU | INV_4 | ss 3 V 125 C | a_1382_44.t2 | 95.4 | 1.0e-18 .. 3.2e-11 (21) | 0.99999 | 2.04e+09 | 880 | 2e+09 | 34 + 17 | 12.8 | 3.9 |
| C2_CSU_INV_4 | C2_CSU | INV_4 | ff 3.6 V -40 C | a_1382_44.t2 | 46.0 | 1.0e-18 .. 1.0e-11 (20) | 0.99999 | 5.64e+09 | 383 | 1.3e+34 | 34 + 17 | 14.5 | 5.4 |
| C2_CSU_2XW | C2_CSU | 2XW | tt 3.3 V 25 C | a_386_44.t4 | 55.2 | 7.7e-19 .. 1.0e-11 (18) | 0.99999 | 1.95e+09 | 1.02e+03 | 6.5e+25 | 28 + 17 | 11.3 | 3.2 |
| C2_CSU_2XW | C2_CSU | 2XW | ss 3 V 125 C | a_386_44.t4 | 84.5 | 5.6e-19 .. 1.0e-11 (22) | 0.99999 | 1.1e+09 | 1.63e+03 | 9.7e+11 | 39 + 17 | 10.6 | 4.2 |
| C2_CSU_2XW | C2_CSU | 2XW | ff 3.6 V -40 C | a_386_44.t4 | 41.2 | 3.6e-16 .. 1.0e-11 (15) | 0.99995 | 3.19e+09 | 676 | 2.7e+39 | 35 + 17 | 13.6 | 5.8 |
| C2_CVB_STD | C2_CVB | STD | tt 3.3 V 25 C | Q | 168.4 | 1.2e-18 .. 5.5e-12 (18) | 0.99999 | 1.25e+09 | 1.58e+03 | 0.16 | 34 + 17 | 13.5 | 4.7 |
| C2_CVB_STD | C2_CVB | STD | ss 3 V 125 C | Q | 261.1 | 1.0e-18 .. 1.0e-11 (18) | 0.99999 | 7.14e+08 | 2.52e+03 | 2.6e-06 | 30 + 17 | 9.9 | 3.9 |
| C2_CVB_STD | C2_CVB | STD | ff 3.6 V -40 C | Q | 122.8 | 1.0e-18 .. 5.1e-12 (20) | 0.99998 | 2.26e+09 | 955 | 1.6e+04 | 32 + 17 | 16.8 | 5.6 |
| C2_CVB_INV | C2_CVB | INV | tt 3.3 V 25 C | a_386_44.t4 | 115.5 | 5.3e-19 .. 3.2e-11 (21) | 0.99999 | 3.3e+09 | 601 | 3.3e+05 | 31 + 17 | 11.0 | 2.9 |
| C2_CVB_INV | C2_CVB | INV | ss 3 V 125 C | a_386_44.t4 | 183.7 | 1.0e-18 .. 3.2e-11 (19) | 1.00000 | 1.76e+09 | 1.02e+03 | 0.021 | 30 + 17 | 10.8 | 3.2 |
| C2_CVB_INV | C2_CVB | INV | ff 3.6 V -40 C | a_386_44.t4 | 84.1 | 3.2e-16 .. 3.2e-11 (14) | 0.99991 | 5.81e+09 | 372 | 5.7e+12 | 50 + 17 | 17.0 | 7.5 |
| C2_CVB_INV_2 | C2_CVB | INV_2 | tt 3.3 V 25 C | a_386_44.t4 | 106.5 | 1.0e-18 .. 3.2e-11 (19) | 1.00000 | 3.34e+09 | 592 | 1.3e+07 | 28 + 17 | 9.4 | 3.6 |
| C2_CVB_INV_2 | C2_CVB | INV_2 | ss 3 V 125 C | a_386_44.t4 | 170.1 | 1.0e-18 .. 3.2e-11 (21) | 1.00000 | 1.81e+09 | 992 | 0.19 | 35 + 17 | 13.4 | 5.6 |
| C2_CVB_INV_2 | C2_CVB | INV_2 | ff 3.6 V -40 C | a_386_44.t4 | 76.7 | 1.0e-18 .. 1.0e-11 (24) | 0.99998 | 5.67e+09 | 381 | 1.7e+15 | 39 + 17 | 15.2 | 5.8 |
| C2_CVB_INV_4 | C2_CVB | INV_4 | tt 3.3 V 25 C | a_386_44.t4 | 106.5 | 1.0e-18 .. 3.2e-11 (22) | 0.99998 | 3.35e+09 | 591 | 1.3e+07 | 36 + 17 | 12.5 | 4.7 |
| C2_CVB_INV_4 | C2_CVB | INV_4 | ss 3 V 125 C | a_386_44.t4 | 170.5 | 1.0e-18 .. 3.2e-11 (21) | 1.00000 | 1.84e+09 | 976 | 0.18 | 29 + 17 | 12.5 | 3.7 |
| C2_CVB_INV_4 | C2_CVB | INV_4 | ff 3.6 V -40 C | a_386_44.t4 | 76.8 | 1.0e-18 .. 1.0e-11 (20) | 1.00000 | 5.71e+09 | 378 | 1.6e+15 | 33 + 17 | 12.3 | 4.5 |
| C2_ASYM_INV | C2_ASYM | INV | tt 3.3 V 25 C | a_318_80.t3 | 61.9 | 1.0e-18 .. 1.0e-11 (23) | 0.99998 | 1.49e+09 | 1.33e+03 | 3e+21 | 37 + 17 | 18.2 | 5.8 |
| C2_ASYM_INV | C2_ASYM | INV | ss 3 V 125 C | a_318_80.t3 | 94.8 | 8.9e-19 .. 1.0e-11 (22) | 1.00000 | 8.5e+08 | 2.12e+03 | 1.2e+09 | 33 + 17 | 7.3 | 3.3 |
| C2_ASYM_INV | C2_ASYM | INV | ff 3.6 V -40 C | a_318_80.t3 | 45.7 | 5.7e-19 .. 1.0e-11 (21) | 0.99998 | 2.27e+09 | 951 | 1.2e+34 | 38 + 17 | 15.1 | 5.8 |
| C2_ASYMR_INV | C2_ASYMR | INV | tt 3.3 V 25 C | a_318_80.t3 | 62.7 | 1.0e-18 .. 1.0e-11 (22) | 0.99998 | 2.39e+08 | 8.28e+03 | 1.7e+20 | 32 + 17 | 6.9 | 2.3 |
| C2_ASYMR_INV | C2_ASYMR | INV | ss 3 V 125 C | a_318_80.t3 (max step 5 ps) | 94.4 | 2.2e-18 .. 1.0e-11 (24) | 0.99999 | 1.22e+08 | 1.48e+04 | 2.1e+08 | 82 + 17 | 13.0 | 6.7 |
| C2_ASYMR_INV | C2_ASYMR | INV | ff 3.6 V -40 C | a_318_80.t3 | 46.9 | 1.0e-18 .. 1.0e-11 (23) | 0.99997 | 5.14e+08 | 4.2e+03 | 1.4e+32 | 37 + 17 | 14.2 | 5.5 |
| C2_BN_INV | C2_BN | INV | tt 3.3 V 25 C | Q | 189.1 | 1.0e-18 .. 5.1e-12 (19) | 0.99997 | 4.51e+09 | 439 | 0.022 | 32 + 17 | 10.8 | 2.7 |
| C2_BN_INV | C2_BN | INV | ss 3 V 125 C | Q | 301.8 | 1.0e-18 .. 1.0e-11 (19) | 0.99998 | 2.74e+09 | 658 | 7.5e-07 | 29 + 17 | 7.5 | 2.9 |
| C2_BN_INV | C2_BN | INV | ff 3.6 V -40 C | Q | 135.4 | 1.0e-16 .. 3.2e-12 (12) | 0.99995 | 6.95e+09 | 311 | 1.1e+03 | 34 + 17 | 19.5 | 9.2 |
| C2_DICE_INV | C2_DICE | INV | tt 3.3 V 25 C | a_386_44.t7 | 94.2 | 1.0e-18 .. 9.4e-14 (14) | 0.99995 | 8.11e+09 | 244 | 1.4e+10 | 39 + 17 | 12.2 | 5.5 |
| C2_DICE_INV | C2_DICE | INV | ss 3 V 125 C | a_386_44.t7 | 150.1 | 1.0e-18 .. 1.0e-13 (15) | 0.99998 | 4.33e+09 | 416 | 22 | 40 + 17 | 21.1 | 8.8 |
| C2_DICE_INV | C2_DICE | INV | ff 3.6 V -40 C | a_386_44.t7 | 69.2 | 1.0e-18 .. 1.0e-13 (16) | 0.99997 | 1.39e+10 | 155 | 4.9e+18 | 38 + 17 | 27.9 | 9.5 |
| C2_RSTN_INV | C2_RSTN | INV | tt 3.3 V 25 C | a_386_44.t3 | 80.4 | 1.3e-18 .. 1.0e-11 (23) | 0.99999 | 5.75e+08 | 3.45e+03 | 9.7e+12 | 33 + 17 | 12.2 | 4.7 |
| C2_RSTN_INV | C2_RSTN | INV | ss 3 V 125 C | a_386_44.t3 | 123.8 | 7.1e-19 .. 3.2e-11 (22) | 0.99998 | 3.14e+08 | 5.72e+03 | 1.9e+03 | 33 + 17 | 16.9 | 5.4 |
| C2_RSTN_INV | C2_RSTN | INV | ff 3.6 V -40 C | a_386_44.t3 | 59.3 | 1.0e-18 .. 1.0e-11 (23) | 0.99997 | 9.2e+08 | 2.35e+03 | 5.9e+22 | 39 + 17 | 28.4 | 10.3 |
| C2_SETN_INV | C2_SETN | INV | tt 3.3 V 25 C | a_386_44.t3 | 75.9 | 1.0e-18 .. 1.0e-11 (19) | 0.99997 | 2.1e+09 | 945 | 1.4e+15 | 34 + 17 | 19.1 | 6.2 |
| C2_SETN_INV | C2_SETN | INV | ss 3 V 125 C | a_386_44.t3 | 116.6 | 3.2e-16 .. 3.2e-11 (16) | 0.99993 | 1.2e+09 | 1.5e+03 | 9e+04 | 40 + 17 | 19.6 | 8.9 |
| C2_SETN_INV | C2_SETN | INV | ff 3.6 V -40 C | a_386_44.t3 (max step 5 ps) | 56.2 | 9.7e-17 .. 1.0e-11 (14) | 0.99991 | 3.28e+09 | 659 | 2e+25 | 78 + 17 | 23.0 | 12.5 |
| C3_CSU_INV | C3_CSU | INV | tt 3.3 V 25 C | a_386_44.t4 | 64.8 | 1.2e-18 .. 1.0e-11 (23) | 0.99998 | 1.61e+09 | 1.23e+03 | 8.5e+19 | 33 + 17 | 13.4 | 4.9 |
| C3_CSU_INV | C3_CSU | INV | ss 3 V 125 C | a_386_44.t4 | 99.6 | 1.0e-18 .. 1.0e-11 (19) | 0.99999 | 8.76e+08 | 2.05e+03 | 9.9e+07 | 31 + 17 | 23.2 | 7.8 |
| C3_CSU_INV | C3_CSU | INV | ff 3.6 V -40 C | a_386_44.t4 | 47.7 | 1.0e-18 .. 1.0e-11 (19) | 0.99997 | 2.63e+09 | 821 | 1.2e+32 | 33 + 17 | 19.4 | 9.2 |
| C4_CMA_INV | C4_CMA | INV | tt 3.3 V 25 C | a_386_44.t7 | 155.8 | 1.5e-18 .. 1.0e-11 (21) | 0.99994 | 1.48e+09 | 1.34e+03 | 2.1 | 40 + 17 | 19.8 | 7.1 |
| C4_CMA_INV | C4_CMA | INV | ss 3 V 125 C | a_386_44.t7 | 258.9 | 1.0e-18 .. 3.2e-11 (19) | 0.99999 | 9.49e+08 | 1.9e+03 | 4.1e-06 | 30 + 17 | 23.8 | 8.8 |
| C4_CMA_INV | C4_CMA | INV | ff 3.6 V -40 C | a_386_44.t7 (max step 5 ps) | 109.2 | 3.2e-16 .. 1.0e-11 (13) | 0.99997 | 2.42e+09 | 894 | 2.7e+06 | 79 + 17 | 20.4 | 10.7 |
| C4_CMO_INV | C4_CMO | INV | tt 3.3 V 25 C | a_2378_44.t2 | 77.5 | 3.2e-16 .. 1.0e-11 (14) | 0.99995 | 5.1e+09 | 389 | 8.2e+14 | 31 + 17 | 11.5 | 4.2 |
| C4_CMO_INV | C4_CMO | INV | ss 3 V 125 C | a_2378_44.t2 | 120.4 | 1.4e-16 .. 1.0e-11 (17) | 0.99999 | 3.14e+09 | 573 | 6.1e+04 | 45 + 17 | 30.3 | 13.4 |
| C4_CMO_INV | C4_CMO | INV | ff 3.6 V -40 C | a_2378_44.t2 | 56.4 | 1.0e-18 .. 1.0e-11 (22) | 0.99997 | 7.52e+09 | 287 | 3.3e+25 | 44 + 17 | 16.5 | 8.4 |
| C4_CSU_INV | C4_CSU | INV | tt 3.3 V 25 C | a_386_44.t4 | 66.8 | 1.0e-18 .. 1.0e-11 (24) | 0.99999 | 1.5e+09 | 1.32e+03 | 7.9e+18 | 38 + 17 | 11.9 | 4.9 |
| C4_CSU_INV | C4_CSU | INV | ss 3 V 125 C | a_386_44.t4 | 104.6 | 2.7e-16 .. 1.0e-11 (14) | 0.99999 | 8.57e+08 | 2.1e+03 | 8.6e+06 | 35 + 17 | 29.4 | 13.0 |
| C4_CSU_INV | C4_CSU | INV | ff 3.6 V -40 C | a_386_44.t4 | 48.6 | 7.8e-19 .. 1.0e-11 (21) | 0.99997 | 2.37e+09 | 912 | 1.7e+31 | 38 + 17 | 9.3 | 4.7 |
| LATCH | LATCH |  | tt 3.3 V 25 C | a_808_80.t4 | 121.6 | 1.8e-17 .. 3.2e-11 (19) | 0.99997 | 3.41e+09 | 581 | 4e+04 | 45 + 17 | 8.0 | 4.6 |
| LATCH | LATCH |  | ss 3 V 125 C | a_808_80.t4 | 197.8 | 4.2e-16 .. 3.2e-11 (17) | 0.99998 | 1.87e+09 | 962 | 0.0031 | 44 + 17 | 33.2 | 10.9 |
| LATCH | LATCH |  | ff 3.6 V -40 C | a_808_80.t4 | 85.4 | 1.0e-18 .. 3.2e-11 (23) | 0.99995 | 5.4e+09 | 400 | 2.1e+12 | 38 + 17 | 4.8 | 2.4 |
| MUTEX | MUTEX |  | tt 3.3 V 25 C | a_386_44.t4 | 67.9 | 1.0e-18 .. 3.2e-11 (23) | 1.00000 | 3.18e+09 | 622 | 4.7e+18 | 35 + 17 | 7.1 | 3.0 |
| MUTEX | MUTEX |  | ss 3 V 125 C | a_386_44.t4 | 105.8 | 5.7e-19 .. 1.0e-10 (23) | 1.00000 | 1.89e+09 | 950 | 1.1e+07 | 32 + 17 | 12.9 | 5.0 |
| MUTEX | MUTEX |  | ff 3.6 V -40 C | a_386_44.t4 | 49.5 | 1.0e-18 .. 3.2e-11 (27) | 0.99999 | 4.62e+09 | 467 | 4.9e+30 | 38 + 17 | 3.6 | 1.7 |
| C2_CMA_LVT | C2_CMA | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CMA_ALL | C2_CMA | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CMO_LVT | C2_CMO | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CMO_ALL | C2_CMO | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CSU_LVT | C2_CSU | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CSU_ALL | C2_CSU | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CVB_LVT | C2_CVB | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CVB_ALL | C2_CVB | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| sg13g2_dlhq_1 | kit latch | - | tt 1.2 V 25 C | qint_b | 54.4 | 8.3e-19 .. 3.2e-11 (23) | 0.99999 | 5.84e+09 | 123 | 2e+27 | 40 + 17 | 1.6 | 0.7 |
| sg13g2_dlhq_1 | kit latch | - | ss 1.08 V 125 C | qint_b | 102.7 | 1.0e-18 .. 3.2e-11 (21) | 1.00000 | 4.4e+09 | 147 | 3e+08 | 32 + 17 | 1.9 | 0.5 |
| sg13g2_dlhq_1 | kit latch | - | ff 1.32 V -40 C | qint_b | 29.7 | 1.0e-18 .. 5.6e-12 (19) | 1.00000 | 6.76e+09 | 117 | 4.6e+60 | 32 + 17 | 1.3 | 0.5 |

Wall time: the run that simulated the bench, 3 benches sharing 3 ngspice processes (so it includes waiting); ngspice: the summed run time of its simulations; sims count every probe including reruns with a longer settling time.

## Improvement per topology (tau ratio, lower is better)

| topology | corner | tau STD (ps) | tau INV (ps) | tau 2XW (ps) | INV/STD | 2XW/INV |
|---|---|---|---|---|---|---|
| C2_CMA | tt | 210.4 | 132.4 | 102.3 | 0.63 | 0.77 |
| C2_CMA | ss | 332.5 | 217.1 | 165.8 | 0.65 | 0.76 |
| C2_CMA | ff | 148.2 | 94.1 | 74.0 | 0.63 | 0.79 |
| C2_CMO | tt | 136.6 | 71.8 | - | 0.53 | - |
| C2_CMO | ss | 214.7 | 111.8 | - | 0.52 | - |
| C2_CMO | ff | 98.5 | 52.7 | - | 0.53 | - |
| C2_CSU | tt | 128.5 | 67.6 | 55.2 | 0.53 | 0.82 |
| C2_CSU | ss | 196.3 | 103.8 | 84.5 | 0.53 | 0.81 |
| C2_CSU | ff | 95.0 | 50.1 | 41.2 | 0.53 | 0.82 |
| C2_CVB | tt | 168.4 | 115.5 | - | 0.69 | - |
| C2_CVB | ss | 261.1 | 183.7 | - | 0.70 | - |
| C2_CVB | ff | 122.8 | 84.1 | - | 0.68 | - |

## Drives 2 and 4 beside drive 1 (the issue: tau no worse than drive 1)

The drive cells keep the storage node as lightly loaded as drive 1 (reports/drives.md); a ratio above 1.00 is a tau worse than drive 1's.

| topology | corner | tau INV (ps) | tau INV_2 (ps) | tau INV_4 (ps) | INV_2/INV | INV_4/INV |
|---|---|---|---|---|---|---|
| C2_CMA | tt | 132.4 | 121.0 | 121.0 | 0.91 | 0.91 |
| C2_CMA | ss | 217.1 | 197.8 | 197.6 | 0.91 | 0.91 |
| C2_CMA | ff | 94.1 | 86.2 | 86.2 | 0.92 | 0.92 |
| C2_CMO | tt | 71.8 | 64.3 | 64.2 | 0.90 | 0.89 |
| C2_CMO | ss | 111.8 | 100.0 | 100.2 | 0.89 | 0.90 |
| C2_CMO | ff | 52.7 | 47.1 | 47.0 | 0.89 | 0.89 |
| C2_CSU | tt | 67.6 | 61.9 | 62.0 | 0.92 | 0.92 |
| C2_CSU | ss | 103.8 | 95.4 | 95.4 | 0.92 | 0.92 |
| C2_CSU | ff | 50.1 | 46.0 | 46.0 | 0.92 | 0.92 |
| C2_CVB | tt | 115.5 | 106.5 | 106.5 | 0.92 | 0.92 |
| C2_CVB | ss | 183.7 | 170.1 | 170.5 | 0.93 | 0.93 |
| C2_CVB | ff | 84.1 | 76.7 | 76.8 | 0.91 | 0.91 |

## Latches: LATCH beside the kit latch

Same harness (drivers, FO4 of the library's own inverter, race D rises while the enable closes); LATCH on its R+C netlist in the 3.3 V thick-oxide corners, sg13g2_dlhq_1 on the kit's schematic netlist in the 1.2 V core corners (the supply, device and corner differ: context, not a pass mark).

| corner | LATCH tau (ps) | LATCH t_w (ps) | LATCH MTBF (years) | sg13g2_dlhq_1 tau (ps) | sg13g2_dlhq_1 t_w (ps) | sg13g2_dlhq_1 MTBF (years) |
|---|---|---|---|---|---|---|
| tt (LATCH 3.3 V 25 C, kit 1.2 V 25 C) | 121.6 | 581 | 4e+04 | 54.4 | 123 | 2e+27 |
| ss (LATCH 3 V 125 C, kit 1.08 V 125 C) | 197.8 | 962 | 0.0031 | 102.7 | 147 | 3e+08 |
| ff (LATCH 3.6 V -40 C, kit 1.32 V -40 C) | 85.4 | 400 | 2.1e+12 | 29.7 | 117 | 4.6e+60 |

## Context only: the paper's 65 nm Table I (1 V, MetaACE on post-layout netlists)

Not a pass mark: another process, supply and tool. tau in ps, g_tv (V/s) as printed there.

| topology | STD | INV | LVt | 2xW | ALL |
|---|---|---|---|---|---|
| CMA | 25.71 (12) | 14.83 (23) | 12.36 (15) | 11.49 (20) | 9.63 (21.5) |
| CSU | 28.99 (22) | 18.70 (26) | 15.57 (26) | 14.23 (21) | 12.06 (24) |
| CVB | 30.07 (11) | 21.19 (22) | 17.86 (29) | 17.80 (20) | 16.68 (15) |
| CMO | 40.86 (13) | 18.20 (8.9) | 15.01 (15) | 11.94 (12) | 9.96 (14) |

## Sweeps

- C2_ASYMR_INV ff: from A=1, B=0, Q=1: A falls while B rises (Q falls if B is late enough); balance 2.019461327030164e-10 s (11 rounds); fit c = -938 ps; t_res (ps) at d (s): 1.0e-18: 1006, 3.2e-18: 952, 1.0e-17: 899, 2.3e-17: 860, 3.2e-17: 845, 4.6e-17: 827, 7.0e-17: 808, 1.0e-16: 791, 1.9e-16: 761, 3.2e-16: 738, 1.0e-15: 683, 3.2e-15: 629, 6.2e-15: 599, 1.2e-14: 566, 1.9e-14: 547, 3.2e-14: 522, 1.0e-13: 468, 4.1e-13: 402, 8.0e-13: 371, 2.0e-12: 328, 3.2e-12: 305, 5.5e-12: 278, 1.0e-11: 246, 3.2e-11: 173, 1.0e-10: 54.
- C2_ASYMR_INV ss: from A=1, B=0, Q=1: A falls while B rises (Q falls if B is late enough); balance 4.468263493337029e-10 s (19 rounds); fit c = -1768 ps; t_res (ps) at d (s): 5.7e-19: 2216, 8.6e-19: 2145, 2.2e-18: 2075, 3.1e-18: 2034, 1.0e-17: 1929, 3.2e-17: 1819, 4.9e-17: 1778, 5.5e-17: 1767, 1.0e-16: 1711, 3.4e-16: 1594, 8.6e-16: 1505, 1.4e-15: 1462, 1.4e-15: 1461, 1.4e-15: 1461, 3.2e-15: 1385, 1.0e-14: 1276, 3.2e-14: 1168, 1.0e-13: 1060, 1.6e-13: 1017, 3.2e-13: 951, 5.5e-13: 899, 1.0e-12: 842, 1.7e-12: 791, 3.2e-12: 733, 5.2e-12: 684, 1.0e-11: 620, 3.2e-11: 493, 1.0e-10: 324.
- C2_ASYMR_INV tt: from A=1, B=0, Q=1: A falls while B rises (Q falls if B is late enough); balance 2.875610097212089e-10 s (9 rounds); fit c = -1209 ps; t_res (ps) at d (s): 1.0e-18: 1386, 3.8e-18: 1302, 1.0e-17: 1242, 3.2e-17: 1170, 1.0e-16: 1099, 3.3e-16: 1025, 7.8e-16: 970, 1.2e-15: 942, 1.2e-15: 941, 1.2e-15: 941, 3.2e-15: 883, 1.0e-14: 811, 3.2e-14: 739, 1.0e-13: 667, 1.4e-13: 647, 3.2e-13: 595, 5.3e-13: 563, 9.2e-13: 528, 2.1e-12: 476, 3.2e-12: 449, 5.6e-12: 412, 1.0e-11: 373, 3.2e-11: 282, 1.0e-10: 150.
- C2_ASYM_INV ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.271724827604832e-10 s (12 rounds); fit c = -980 ps; t_res (ps) at d (s): 5.7e-19: 937, 1.0e-18: 912, 2.2e-18: 876, 3.2e-18: 859, 1.0e-17: 807, 3.2e-17: 755, 8.3e-17: 711, 3.2e-16: 650, 9.3e-16: 601, 3.2e-15: 545, 9.9e-15: 493, 3.2e-14: 440, 1.0e-13: 387, 2.1e-13: 355, 3.1e-13: 336, 7.0e-13: 299, 1.0e-12: 282, 1.9e-12: 253, 3.2e-12: 229, 5.4e-12: 203, 1.0e-11: 172, 3.2e-11: 106, 1.0e-10: 1.
- C2_ASYM_INV ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.635111328139838e-10 s (9 rounds); fit c = -1960 ps; t_res (ps) at d (s): 8.9e-19: 1981, 1.4e-18: 1941, 3.2e-18: 1861, 1.0e-17: 1752, 3.2e-17: 1643, 1.0e-16: 1534, 1.4e-16: 1499, 2.9e-16: 1433, 4.3e-16: 1395, 1.0e-15: 1316, 3.2e-15: 1207, 1.0e-14: 1098, 3.2e-14: 989, 1.0e-13: 880, 1.8e-13: 823, 3.2e-13: 771, 5.7e-13: 714, 9.7e-13: 665, 2.1e-12: 589, 3.2e-12: 551, 5.7e-12: 495, 1.0e-11: 438, 3.2e-11: 317, 1.0e-10: 159.
- C2_ASYM_INV tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.738860301719756e-10 s (12 rounds); fit c = -1307 ps; t_res (ps) at d (s): 1.0e-18: 1255, 3.4e-18: 1181, 1.0e-17: 1114, 3.4e-17: 1039, 9.7e-17: 974, 1.6e-16: 943, 4.0e-16: 888, 6.4e-16: 858, 6.4e-16: 857, 6.4e-16: 857, 1.0e-15: 830, 3.2e-15: 759, 1.0e-14: 688, 3.2e-14: 617, 7.2e-14: 566, 1.0e-13: 545, 3.2e-13: 474, 4.6e-13: 450, 8.6e-13: 412, 2.0e-12: 358, 3.2e-12: 330, 5.6e-12: 294, 1.0e-11: 256, 3.2e-11: 172, 1.0e-10: 45.
- C2_BN_INV ff: from A=0, B=0, Q=0: A rises while B rises (Q rises if B is late enough); balance 5.907117195434378e-11 s (11 rounds); fit c = -3057 ps; t_res (ps) at d (s): 1.0e-18: 2545, 4.2e-18: 2353, 9.1e-18: 2249, 1.4e-17: 2192, 3.2e-17: 2121, 1.0e-16: 1936, 3.2e-16: 1775, 1.2e-15: 1591, 2.5e-15: 1493, 3.7e-15: 1436, 1.0e-14: 1304, 3.2e-14: 1148, 1.0e-13: 993, 4.0e-13: 807, 7.9e-13: 714, 2.0e-12: 593, 3.2e-12: 534, 5.5e-12: 471, 1.0e-11: 411, 3.2e-11: 326, 1.0e-10: 232.
- C2_BN_INV ss: from A=0, B=0, Q=0: A rises while B rises (Q rises if B is late enough); balance 1.226716515153615e-10 s (7 rounds); fit c = -6590 ps; t_res (ps) at d (s): 1.0e-18: 5921, 1.7e-18: 5761, 3.2e-18: 5573, 7.7e-18: 5303, 3.2e-17: 4877, 1.0e-16: 4529, 3.2e-16: 4181, 1.0e-15: 3833, 3.0e-15: 3500, 1.0e-14: 3136, 3.2e-14: 2788, 1.0e-13: 2440, 2.4e-13: 2177, 6.3e-13: 1882, 1.0e-12: 1742, 1.8e-12: 1564, 3.2e-12: 1397, 5.3e-12: 1249, 1.0e-11: 1084, 3.2e-11: 837, 1.0e-10: 651.
- C2_BN_INV tt: from A=0, B=0, Q=0: A rises while B rises (Q rises if B is late enough); balance 7.999869538699195e-11 s (8 rounds); fit c = -4205 ps; t_res (ps) at d (s): 1.0e-18: 3633, 4.0e-18: 3369, 1.0e-17: 3197, 3.2e-17: 2980, 1.0e-16: 2761, 3.2e-16: 2543, 4.6e-16: 2471, 1.3e-15: 2272, 3.2e-15: 2107, 1.0e-14: 1888, 3.2e-14: 1670, 4.4e-14: 1608, 1.0e-13: 1452, 3.2e-13: 1233, 4.4e-13: 1172, 1.0e-12: 1014, 1.6e-12: 926, 3.2e-12: 806, 5.1e-12: 726, 1.0e-11: 627, 3.2e-11: 493, 1.0e-10: 375.
- C2_CMA_2XW ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.477122117872675e-10 s (8 rounds); fit c = -1680 ps; t_res (ps) at d (s): 1.3e-18: 1369, 1.4e-18: 1364, 3.2e-18: 1303, 1.0e-17: 1217, 2.1e-17: 1162, 3.2e-17: 1130, 1.0e-16: 1044, 3.2e-16: 955, 1.0e-15: 872, 3.2e-15: 787, 8.0e-15: 718, 1.5e-14: 674, 3.2e-14: 617, 1.0e-13: 532, 3.5e-13: 440, 7.4e-13: 385, 1.0e-12: 363, 1.9e-12: 316, 3.2e-12: 280, 5.4e-12: 242, 1.0e-11: 200, 3.2e-11: 123, 1.0e-10: 201.
- C2_CMA_2XW ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.089811545434010e-10 s (7 rounds); fit c = -3632 ps; t_res (ps) at d (s): 1.0e-18: 3252, 1.8e-18: 3149, 1.9e-18: 3140, 3.2e-18: 3054, 1.0e-17: 2860, 4.2e-17: 2619, 1.0e-16: 2473, 3.2e-16: 2280, 1.0e-15: 2089, 2.9e-15: 1914, 7.9e-15: 1747, 3.2e-14: 1519, 1.0e-13: 1329, 2.6e-13: 1174, 6.5e-13: 1021, 1.0e-12: 950, 1.8e-12: 852, 3.2e-12: 763, 5.3e-12: 680, 1.0e-11: 582, 3.2e-11: 409, 1.0e-10: 208.
- C2_CMA_2XW tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.009159549802461e-10 s (8 rounds); fit c = -2285 ps; t_res (ps) at d (s): 1.3e-18: 1934, 1.3e-18: 1927, 3.2e-18: 1839, 1.0e-17: 1719, 1.5e-17: 1675, 3.2e-17: 1599, 1.0e-16: 1480, 3.2e-16: 1361, 1.0e-15: 1243, 3.2e-15: 1124, 5.3e-15: 1072, 1.1e-14: 997, 3.2e-14: 890, 1.0e-13: 773, 3.0e-13: 662, 6.9e-13: 577, 1.0e-12: 539, 1.9e-12: 477, 3.2e-12: 425, 5.4e-12: 373, 1.0e-11: 314, 3.2e-11: 208, 1.0e-10: -40.
- C2_CMA_INV ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.426394506418866e-10 s (9 rounds); fit c = -2124 ps; t_res (ps) at d (s): 1.0e-18: 1784, 3.2e-18: 1674, 1.0e-17: 1564, 3.8e-17: 1435, 4.0e-17: 1430, 1.0e-16: 1343, 3.2e-16: 1235, 1.1e-15: 1114, 3.2e-15: 1014, 6.5e-15: 945, 1.0e-14: 905, 3.2e-14: 798, 1.0e-13: 691, 2.7e-13: 598, 6.7e-13: 516, 1.0e-12: 479, 1.8e-12: 423, 3.2e-12: 374, 5.4e-12: 327, 1.0e-11: 272, 3.2e-11: 170, 1.0e-10: 199.
- C2_CMA_INV ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.942000589436402e-10 s (10 rounds); fit c = -4738 ps; t_res (ps) at d (s): 1.0e-18: 4279, 3.2e-18: 4019, 1.0e-17: 3764, 1.8e-17: 3635, 3.2e-17: 3510, 1.0e-16: 3256, 1.8e-16: 3130, 3.6e-16: 2977, 5.3e-16: 2888, 1.0e-15: 2750, 4.1e-15: 2443, 7.5e-15: 2309, 3.2e-14: 1998, 1.0e-13: 1752, 1.8e-13: 1630, 3.2e-13: 1508, 5.7e-13: 1385, 1.0e-12: 1268, 1.7e-12: 1153, 3.2e-12: 1031, 5.3e-12: 928, 1.0e-11: 799, 3.2e-11: 571, 1.0e-10: 304.
- C2_CMA_INV tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.911578988262083e-10 s (10 rounds); fit c = -2942 ps; t_res (ps) at d (s): 1.0e-18: 2555, 2.1e-18: 2455, 3.2e-18: 2399, 1.0e-17: 2243, 3.2e-17: 2087, 9.4e-17: 1941, 1.3e-16: 1898, 3.2e-16: 1776, 1.0e-15: 1622, 1.8e-15: 1540, 3.2e-15: 1468, 8.5e-15: 1336, 3.2e-14: 1164, 1.0e-13: 1014, 3.4e-13: 857, 7.3e-13: 759, 1.0e-12: 719, 1.9e-12: 637, 3.2e-12: 572, 5.4e-12: 504, 1.0e-11: 429, 3.2e-11: 288, 1.0e-10: 253.
- C2_CMA_INV_2 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.243761713235329e-10 s (9 rounds); fit c = -1972 ps; t_res (ps) at d (s): 8.1e-19: 1620, 3.2e-18: 1503, 1.0e-17: 1404, 3.2e-17: 1304, 9.0e-17: 1214, 1.8e-16: 1153, 2.7e-16: 1117, 1.0e-15: 1005, 3.2e-15: 905, 1.0e-14: 806, 1.7e-14: 762, 2.1e-14: 741, 3.2e-14: 706, 1.0e-13: 606, 2.5e-13: 528, 6.4e-13: 448, 1.0e-12: 410, 1.8e-12: 362, 3.2e-12: 318, 5.3e-12: 278, 1.0e-11: 231, 3.2e-11: 147, 1.0e-10: 172.
- C2_CMA_INV_2 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.605569285736903e-10 s (8 rounds); fit c = -4346 ps; t_res (ps) at d (s): 1.0e-18: 3856, 3.2e-18: 3625, 5.3e-18: 3522, 1.0e-17: 3396, 3.2e-17: 3170, 1.0e-16: 2940, 3.3e-16: 2704, 1.0e-15: 2482, 3.3e-15: 2246, 5.2e-15: 2156, 1.0e-14: 2025, 3.2e-14: 1797, 9.8e-14: 1572, 3.2e-13: 1342, 4.9e-13: 1256, 1.0e-12: 1117, 1.7e-12: 1019, 3.2e-12: 898, 5.2e-12: 806, 1.0e-11: 688, 3.2e-11: 490, 1.0e-10: 263.
- C2_CMA_INV_2 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.681396173883451e-10 s (8 rounds); fit c = -2722 ps; t_res (ps) at d (s): 1.0e-18: 2297, 3.2e-18: 2157, 6.0e-18: 2078, 1.0e-17: 2017, 3.2e-17: 1877, 1.0e-16: 1737, 3.2e-16: 1597, 5.0e-16: 1540, 1.0e-15: 1457, 3.2e-15: 1316, 4.9e-15: 1263, 6.8e-15: 1223, 1.0e-14: 1176, 3.2e-14: 1037, 1.0e-13: 893, 3.2e-13: 759, 4.9e-13: 705, 8.9e-13: 637, 2.1e-12: 540, 3.2e-12: 492, 5.6e-12: 430, 1.0e-11: 368, 3.2e-11: 248, 1.0e-10: 220.
- C2_CMA_INV_4 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.243891300858895e-10 s (8 rounds); fit c = -1973 ps; t_res (ps) at d (s): 1.0e-18: 1603, 1.9e-18: 1547, 2.0e-18: 1540, 3.2e-18: 1503, 1.0e-17: 1403, 3.2e-17: 1304, 7.9e-17: 1224, 3.2e-16: 1106, 1.0e-15: 1006, 3.2e-15: 906, 1.3e-14: 785, 1.7e-14: 760, 3.2e-14: 706, 1.0e-13: 607, 2.4e-13: 533, 3.2e-13: 508, 6.3e-13: 450, 1.0e-12: 410, 1.8e-12: 362, 3.2e-12: 318, 5.3e-12: 277, 1.0e-11: 230, 3.2e-11: 146, 1.0e-10: 172.
- C2_CMA_INV_4 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.606052001198251e-10 s (10 rounds); fit c = -4341 ps; t_res (ps) at d (s): 6.6e-19: 3934, 1.0e-18: 3851, 3.2e-18: 3623, 6.6e-18: 3477, 9.4e-18: 3407, 3.2e-17: 3166, 1.0e-16: 2938, 1.5e-16: 2862, 3.2e-16: 2710, 1.0e-15: 2481, 2.0e-15: 2343, 3.0e-15: 2267, 1.0e-14: 2025, 3.2e-14: 1797, 5.0e-14: 1706, 1.0e-13: 1569, 3.2e-13: 1342, 4.4e-13: 1277, 1.0e-12: 1117, 1.6e-12: 1025, 3.2e-12: 898, 5.1e-12: 808, 1.0e-11: 688, 3.2e-11: 488, 1.0e-10: 262.
- C2_CMA_INV_4 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.681501468440705e-10 s (8 rounds); fit c = -2721 ps; t_res (ps) at d (s): 1.0e-18: 2296, 3.2e-18: 2157, 4.6e-18: 2112, 1.0e-17: 2017, 3.2e-17: 1877, 1.0e-16: 1737, 3.2e-16: 1597, 4.3e-16: 1560, 1.0e-15: 1457, 4.1e-15: 1284, 5.9e-15: 1241, 1.0e-14: 1176, 3.2e-14: 1037, 9.3e-14: 906, 3.2e-13: 759, 4.8e-13: 708, 8.8e-13: 639, 2.1e-12: 541, 3.2e-12: 492, 5.6e-12: 430, 1.0e-11: 367, 3.2e-11: 247, 1.0e-10: 220.
- C2_CMA_STD ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.240327792530738e-10 s (9 rounds); fit c = -3331 ps; t_res (ps) at d (s): 1.0e-18: 2813, 3.2e-18: 2642, 1.1e-17: 2457, 2.0e-17: 2372, 3.2e-17: 2301, 1.0e-16: 2130, 3.2e-16: 1960, 4.5e-16: 1909, 9.0e-16: 1805, 1.3e-15: 1745, 3.2e-15: 1619, 1.0e-14: 1449, 3.2e-14: 1278, 1.0e-13: 1107, 2.0e-13: 1004, 3.2e-13: 936, 5.9e-13: 842, 9.8e-13: 767, 2.2e-12: 650, 3.2e-12: 593, 5.7e-12: 506, 1.0e-11: 428, 3.2e-11: 304, 1.0e-10: 198.
- C2_CMA_STD ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.531297261400411e-10 s (11 rounds); fit c = -7253 ps; t_res (ps) at d (s): 1.0e-18: 6537, 3.2e-18: 6148, 5.1e-18: 5990, 1.0e-17: 5763, 1.5e-17: 5628, 2.5e-17: 5459, 5.5e-17: 5197, 8.5e-17: 5039, 3.2e-16: 4595, 1.0e-15: 4238, 3.2e-15: 3855, 1.0e-14: 3471, 3.2e-14: 3088, 9.5e-14: 2720, 3.2e-13: 2321, 4.9e-13: 2177, 1.0e-12: 1936, 1.7e-12: 1766, 3.2e-12: 1550, 5.2e-12: 1385, 1.0e-11: 1167, 3.2e-11: 837, 1.0e-10: 590.
- C2_CMA_STD tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.678010161323388e-10 s (12 rounds); fit c = -4675 ps; t_res (ps) at d (s): 1.0e-18: 4047, 3.2e-18: 3805, 1.0e-17: 3562, 3.2e-17: 3321, 1.0e-16: 3079, 1.4e-16: 3007, 2.9e-16: 2858, 4.3e-16: 2768, 8.8e-16: 2619, 1.3e-15: 2533, 3.2e-15: 2353, 1.0e-14: 2110, 3.2e-14: 1868, 1.0e-13: 1626, 2.6e-13: 1423, 6.5e-13: 1230, 1.0e-12: 1139, 1.8e-12: 1012, 3.2e-12: 896, 5.4e-12: 784, 1.0e-11: 659, 3.2e-11: 476, 1.0e-10: 330.
- C2_CMO_INV ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.940959040805656e-10 s (9 rounds); fit c = -1221 ps; t_res (ps) at d (s): 8.0e-19: 973, 3.2e-18: 901, 1.0e-17: 840, 3.2e-17: 780, 8.9e-17: 726, 1.9e-16: 687, 2.8e-16: 665, 1.0e-15: 599, 3.2e-15: 538, 1.0e-14: 477, 3.2e-14: 416, 4.7e-14: 395, 1.0e-13: 355, 3.2e-13: 294, 1.2e-12: 222, 2.4e-12: 186, 5.9e-12: 140, 1.0e-11: 116, 3.2e-11: 71, 1.0e-10: 4.
- C2_CMO_INV ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.563284433892492e-10 s (12 rounds); fit c = -2513 ps; t_res (ps) at d (s): 1.0e-18: 2127, 3.2e-18: 1991, 4.3e-18: 1957, 8.7e-18: 1877, 1.3e-17: 1831, 3.2e-17: 1732, 1.0e-16: 1604, 3.2e-16: 1476, 1.0e-15: 1348, 3.2e-15: 1220, 1.1e-14: 1081, 3.2e-14: 964, 1.2e-13: 813, 2.5e-13: 734, 3.7e-13: 688, 7.6e-13: 607, 1.9e-12: 502, 3.2e-12: 446, 5.5e-12: 384, 1.0e-11: 317, 3.2e-11: 204, 1.0e-10: 110.
- C2_CMO_INV tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.846708063104938e-10 s (9 rounds); fit c = -1641 ps; t_res (ps) at d (s): 7.8e-19: 1352, 3.2e-18: 1252, 1.0e-17: 1169, 3.2e-17: 1087, 1.0e-16: 1005, 3.8e-16: 910, 9.4e-16: 844, 9.6e-16: 843, 9.6e-16: 843, 3.2e-15: 758, 1.0e-14: 675, 3.2e-14: 592, 1.0e-13: 509, 1.7e-13: 471, 3.2e-13: 426, 5.6e-13: 385, 9.5e-13: 346, 2.1e-12: 288, 3.2e-12: 259, 5.7e-12: 217, 1.0e-11: 179, 3.2e-11: 113, 1.0e-10: 41.
- C2_CMO_INV_2 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.885508879686397e-10 s (13 rounds); fit c = -1097 ps; t_res (ps) at d (s): 9.0e-19: 860, 3.2e-18: 800, 8.0e-18: 757, 3.2e-17: 692, 8.1e-17: 648, 1.6e-16: 614, 2.5e-16: 595, 1.0e-15: 530, 3.2e-15: 476, 8.3e-15: 430, 3.2e-14: 367, 8.9e-14: 318, 1.8e-13: 285, 2.7e-13: 266, 6.6e-13: 223, 1.1e-12: 201, 2.2e-12: 165, 3.2e-12: 149, 5.7e-12: 122, 1.0e-11: 99, 3.2e-11: 60, 1.0e-10: -7.
- C2_CMO_INV_2 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.434473370506304e-10 s (8 rounds); fit c = -2254 ps; t_res (ps) at d (s): 1.0e-18: 1889, 3.3e-18: 1769, 1.0e-17: 1660, 3.2e-17: 1545, 1.0e-16: 1430, 3.2e-16: 1315, 5.1e-16: 1268, 1.0e-15: 1201, 3.2e-15: 1086, 9.1e-15: 981, 3.2e-14: 857, 9.5e-14: 747, 1.9e-13: 677, 2.9e-13: 636, 6.8e-13: 549, 1.1e-12: 503, 2.2e-12: 427, 3.2e-12: 392, 5.8e-12: 331, 1.0e-11: 276, 3.2e-11: 176, 1.0e-10: 91.
- C2_CMO_INV_2 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.766343851800905e-10 s (13 rounds); fit c = -1476 ps; t_res (ps) at d (s): 1.0e-18: 1192, 3.2e-18: 1116, 1.0e-17: 1040, 3.2e-17: 966, 1.0e-16: 893, 1.9e-16: 853, 3.2e-16: 819, 1.0e-15: 746, 3.2e-15: 672, 7.0e-15: 621, 1.0e-14: 598, 3.2e-14: 524, 6.8e-14: 475, 1.0e-13: 450, 1.4e-13: 430, 2.0e-13: 404, 3.2e-13: 376, 6.0e-13: 335, 9.9e-13: 302, 2.2e-12: 251, 3.2e-12: 226, 5.7e-12: 188, 1.0e-11: 154, 3.2e-11: 97, 1.0e-10: 27.
- C2_CMO_INV_4 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.885515065831171e-10 s (12 rounds); fit c = -1095 ps; t_res (ps) at d (s): 1.0e-18: 854, 3.2e-18: 800, 7.3e-18: 761, 1.0e-17: 745, 1.5e-17: 727, 2.3e-17: 707, 3.2e-17: 692, 1.0e-16: 638, 3.2e-16: 585, 1.0e-15: 528, 3.2e-15: 476, 8.4e-15: 430, 3.2e-14: 367, 8.8e-14: 319, 1.8e-13: 286, 2.7e-13: 266, 6.6e-13: 223, 1.1e-12: 201, 2.2e-12: 165, 3.2e-12: 149, 5.7e-12: 122, 1.0e-11: 99, 3.2e-11: 60, 1.0e-10: -7.
- C2_CMO_INV_4 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.434611589664169e-10 s (12 rounds); fit c = -2259 ps; t_res (ps) at d (s): 1.0e-18: 1880, 3.2e-18: 1780, 1.0e-17: 1659, 3.2e-17: 1546, 1.0e-16: 1430, 1.4e-16: 1398, 3.2e-16: 1316, 1.0e-15: 1201, 3.2e-15: 1087, 8.7e-15: 986, 3.2e-14: 857, 9.1e-14: 752, 1.8e-13: 682, 2.7e-13: 641, 6.6e-13: 551, 1.1e-12: 504, 2.2e-12: 428, 3.2e-12: 392, 5.8e-12: 331, 1.0e-11: 276, 3.2e-11: 176, 1.0e-10: 91.
- C2_CMO_INV_4 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.766407786055622e-10 s (12 rounds); fit c = -1473 ps; t_res (ps) at d (s): 1.0e-18: 1188, 1.9e-18: 1147, 3.2e-18: 1114, 1.0e-17: 1040, 1.9e-17: 1000, 3.8e-17: 955, 5.7e-17: 929, 1.0e-16: 893, 3.2e-16: 820, 5.4e-16: 785, 1.0e-15: 746, 3.2e-15: 672, 6.4e-15: 627, 1.0e-14: 598, 3.2e-14: 524, 6.5e-14: 478, 1.3e-13: 433, 2.0e-13: 406, 3.2e-13: 376, 5.9e-13: 336, 9.8e-13: 303, 2.2e-12: 251, 3.2e-12: 226, 5.7e-12: 188, 1.0e-11: 154, 3.2e-11: 97, 1.0e-10: 27.
- C2_CMO_STD ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.935492895122155e-10 s (9 rounds); fit c = -1605 ps; t_res (ps) at d (s): 1.0e-18: 2478, 3.2e-18: 2366, 5.5e-18: 2311, 1.0e-17: 2251, 3.2e-17: 2138, 1.0e-16: 2025, 3.2e-16: 1912, 6.6e-16: 1840, 1.0e-15: 1799, 3.2e-15: 1686, 7.2e-15: 1605, 1.0e-14: 1573, 3.2e-14: 1460, 7.8e-14: 1371, 1.7e-13: 1296, 2.6e-13: 1254, 6.5e-13: 1162, 1.0e-12: 1118, 1.8e-12: 1057, 3.2e-12: 998, 5.3e-12: 940, 1.0e-11: 862, 3.2e-11: 665, 1.0e-10: 283.
- C2_CMO_STD ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 6.939451785851652e-10 s (13 rounds); fit c = -3207 ps; t_res (ps) at d (s): 1.0e-18: 5688, 3.2e-18: 5441, 4.5e-18: 5366, 1.0e-17: 5195, 2.4e-17: 5012, 2.8e-17: 4975, 1.0e-16: 4703, 2.4e-16: 4514, 1.0e-15: 4209, 3.2e-15: 3949, 4.3e-15: 3886, 1.0e-14: 3716, 3.2e-14: 3469, 4.4e-14: 3399, 8.8e-14: 3250, 1.3e-13: 3163, 3.2e-13: 2976, 5.2e-13: 2867, 9.2e-13: 2747, 2.1e-12: 2566, 3.2e-12: 2473, 5.6e-12: 2341, 1.0e-11: 2202, 3.2e-11: 1868, 1.0e-10: 1345.
- C2_CMO_STD tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.356884768551020e-10 s (11 rounds); fit c = -2131 ps; t_res (ps) at d (s): 1.0e-18: 3529, 3.2e-18: 3373, 1.0e-17: 3216, 1.4e-17: 3172, 3.2e-17: 3059, 1.0e-16: 2903, 1.4e-16: 2858, 3.2e-16: 2746, 1.0e-15: 2590, 1.4e-15: 2544, 3.2e-15: 2433, 1.0e-14: 2276, 1.4e-14: 2228, 2.9e-14: 2131, 4.4e-14: 2075, 1.0e-13: 1963, 3.2e-13: 1805, 4.4e-13: 1761, 8.3e-13: 1673, 2.0e-12: 1549, 3.2e-12: 1483, 5.5e-12: 1398, 1.0e-11: 1301, 3.2e-11: 1056, 1.0e-10: 637.
- C2_CSU_2XW ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.478533273046137e-10 s (10 rounds); fit c = -898 ps; t_res (ps) at d (s): 1.0e-18: 806, 3.2e-18: 759, 1.0e-17: 712, 2.4e-17: 676, 3.1e-17: 666, 1.0e-16: 625, 3.6e-16: 565, 7.4e-16: 536, 1.1e-15: 519, 3.2e-15: 477, 1.0e-14: 429, 3.2e-14: 382, 1.0e-13: 335, 2.3e-13: 301, 3.2e-13: 288, 6.2e-13: 260, 1.0e-12: 240, 1.8e-12: 216, 3.2e-12: 193, 5.3e-12: 170, 1.0e-11: 142, 3.2e-11: 78, 1.0e-10: 323.
- C2_CSU_2XW ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 5.241956741682196e-10 s (12 rounds); fit c = -1768 ps; t_res (ps) at d (s): 5.6e-19: 1785, 1.0e-18: 1734, 1.5e-18: 1696, 3.2e-18: 1636, 1.0e-17: 1539, 3.2e-17: 1442, 4.8e-17: 1406, 5.1e-17: 1401, 1.0e-16: 1344, 3.2e-16: 1247, 1.3e-15: 1133, 3.2e-15: 1055, 1.0e-14: 956, 3.2e-14: 859, 1.3e-13: 740, 3.2e-13: 664, 5.2e-13: 622, 9.1e-13: 574, 2.1e-12: 504, 3.2e-12: 469, 5.6e-12: 420, 1.0e-11: 370, 3.2e-11: 262, 1.0e-10: 104.
- C2_CSU_2XW tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.415333926951491e-10 s (6 rounds); fit c = -1182 ps; t_res (ps) at d (s): 7.7e-19: 1122, 3.2e-18: 1043, 1.0e-17: 979, 3.2e-17: 916, 1.0e-16: 853, 3.2e-16: 789, 1.0e-15: 725, 2.8e-15: 670, 1.0e-14: 599, 3.2e-14: 535, 1.0e-13: 472, 2.8e-13: 414, 6.7e-13: 366, 1.0e-12: 345, 1.8e-12: 311, 3.2e-12: 281, 5.4e-12: 251, 1.0e-11: 215, 3.2e-11: 138, 1.0e-10: 4.
- C2_CSU_INV ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.605430502457305e-10 s (8 rounds); fit c = -1111 ps; t_res (ps) at d (s): 1.0e-18: 966, 3.2e-18: 908, 1.0e-17: 850, 1.7e-17: 823, 3.8e-17: 783, 6.0e-17: 761, 1.0e-16: 735, 3.2e-16: 676, 1.0e-15: 620, 3.2e-15: 563, 1.0e-14: 505, 3.2e-14: 448, 1.0e-13: 390, 2.7e-13: 340, 6.6e-13: 295, 1.1e-12: 271, 2.2e-12: 233, 3.2e-12: 216, 5.8e-12: 185, 1.0e-11: 156, 3.2e-11: 82, 1.0e-10: 220.
- C2_CSU_INV ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.412396363008704e-10 s (9 rounds); fit c = -2217 ps; t_res (ps) at d (s): 5.9e-19: 2141, 1.0e-18: 2086, 4.0e-18: 1943, 1.0e-17: 1847, 3.2e-17: 1728, 1.0e-16: 1609, 3.2e-16: 1490, 4.4e-16: 1456, 8.7e-16: 1384, 1.3e-15: 1342, 3.2e-15: 1251, 1.0e-14: 1131, 3.2e-14: 1012, 1.0e-13: 893, 1.9e-13: 829, 3.2e-13: 773, 5.8e-13: 711, 9.7e-13: 657, 2.1e-12: 574, 3.2e-12: 533, 5.7e-12: 473, 1.0e-11: 414, 3.2e-11: 287, 1.0e-10: 88.
- C2_CSU_INV tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.219883849375865e-10 s (10 rounds); fit c = -1474 ps; t_res (ps) at d (s): 1.1e-18: 1317, 3.2e-18: 1248, 1.0e-17: 1171, 3.2e-17: 1093, 5.4e-17: 1057, 1.0e-16: 1015, 3.2e-16: 938, 5.5e-16: 901, 1.1e-15: 854, 1.7e-15: 826, 3.3e-15: 779, 5.0e-15: 751, 1.0e-14: 705, 3.2e-14: 627, 1.0e-13: 549, 3.7e-13: 460, 7.6e-13: 411, 1.9e-12: 348, 3.2e-12: 315, 5.5e-12: 278, 1.0e-11: 236, 3.2e-11: 147, 1.0e-10: -21.
- C2_CSU_INV_2 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.433913734784550e-10 s (12 rounds); fit c = -1029 ps; t_res (ps) at d (s): 1.0e-18: 876, 1.9e-18: 846, 3.2e-18: 824, 1.0e-17: 771, 2.1e-17: 736, 3.2e-17: 718, 1.0e-16: 665, 2.2e-16: 630, 3.2e-16: 613, 4.8e-16: 594, 7.3e-16: 574, 1.0e-15: 560, 1.5e-15: 541, 2.3e-15: 521, 3.2e-15: 507, 1.0e-14: 454, 3.2e-14: 401, 1.0e-13: 348, 2.7e-13: 301, 6.7e-13: 260, 1.1e-12: 239, 2.2e-12: 205, 3.2e-12: 189, 5.8e-12: 161, 1.0e-11: 134, 3.2e-11: 59, 1.0e-10: 195.
- C2_CSU_INV_2 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.087082346800875e-10 s (10 rounds); fit c = -2054 ps; t_res (ps) at d (s): 1.0e-18: 1896, 3.2e-18: 1788, 1.1e-17: 1672, 2.0e-17: 1614, 3.2e-17: 1569, 1.0e-16: 1459, 3.2e-16: 1348, 4.7e-16: 1312, 9.5e-16: 1244, 1.4e-15: 1205, 3.2e-15: 1130, 1.0e-14: 1020, 3.2e-14: 911, 1.0e-13: 801, 1.4e-13: 770, 3.2e-13: 691, 5.3e-13: 641, 9.2e-13: 589, 2.1e-12: 510, 3.2e-12: 471, 5.6e-12: 417, 1.0e-11: 362, 3.2e-11: 246, 1.0e-10: 16.
- C2_CSU_INV_2 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.996352449832816e-10 s (8 rounds); fit c = -1363 ps; t_res (ps) at d (s): 1.0e-18: 1204, 2.0e-18: 1162, 3.2e-18: 1133, 1.0e-17: 1061, 3.2e-17: 990, 1.0e-16: 919, 2.3e-16: 866, 3.2e-16: 848, 4.7e-16: 823, 7.1e-16: 798, 1.0e-15: 776, 3.2e-15: 705, 1.0e-14: 634, 3.2e-14: 562, 4.3e-14: 543, 1.0e-13: 491, 3.2e-13: 419, 4.3e-13: 399, 8.3e-13: 360, 2.0e-12: 305, 3.2e-12: 277, 5.5e-12: 243, 1.0e-11: 205, 3.2e-11: 122, 1.0e-10: 261.
- C2_CSU_INV_4 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.432976645403852e-10 s (10 rounds); fit c = -1029 ps; t_res (ps) at d (s): 1.0e-18: 876, 3.2e-18: 824, 1.2e-17: 762, 3.2e-17: 718, 1.0e-16: 665, 3.2e-16: 613, 1.0e-15: 560, 1.6e-15: 537, 3.4e-15: 504, 5.2e-15: 484, 1.0e-14: 454, 3.2e-14: 401, 1.0e-13: 348, 3.7e-13: 288, 7.6e-13: 254, 1.2e-12: 235, 2.3e-12: 203, 3.2e-12: 189, 5.8e-12: 160, 1.0e-11: 134, 3.2e-11: 60, 1.0e-10: 195.
- C2_CSU_INV_4 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.085400810178642e-10 s (9 rounds); fit c = -2056 ps; t_res (ps) at d (s): 1.0e-18: 1899, 3.2e-18: 1789, 1.0e-17: 1679, 3.1e-17: 1571, 3.5e-17: 1561, 1.0e-16: 1460, 3.2e-16: 1350, 1.0e-15: 1239, 1.7e-15: 1193, 3.2e-15: 1132, 1.0e-14: 1022, 3.2e-14: 911, 1.3e-13: 779, 3.2e-13: 691, 5.2e-13: 644, 1.0e-12: 581, 1.7e-12: 531, 3.2e-12: 472, 5.2e-12: 424, 1.0e-11: 363, 3.2e-11: 246, 1.0e-10: 16.
- C2_CSU_INV_4 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.995179295385543e-10 s (8 rounds); fit c = -1366 ps; t_res (ps) at d (s): 1.0e-18: 1207, 3.2e-18: 1134, 7.7e-18: 1078, 3.2e-17: 991, 1.0e-16: 919, 3.2e-16: 848, 9.7e-16: 779, 1.9e-15: 736, 2.9e-15: 710, 1.0e-14: 634, 3.2e-14: 562, 1.0e-13: 491, 1.6e-13: 462, 3.2e-13: 419, 5.5e-13: 385, 9.4e-13: 352, 2.1e-12: 302, 3.2e-12: 277, 5.6e-12: 242, 1.0e-11: 205, 3.2e-11: 122, 1.0e-10: 261.
- C2_CSU_STD ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.634596683334466e-10 s (9 rounds); fit c = -1985 ps; t_res (ps) at d (s): 1.0e-18: 1952, 3.2e-18: 1842, 1.0e-17: 1732, 1.6e-17: 1687, 1.7e-17: 1682, 3.2e-17: 1623, 1.0e-16: 1513, 3.2e-16: 1408, 4.5e-16: 1374, 1.0e-15: 1294, 3.2e-15: 1185, 1.0e-14: 1075, 3.1e-14: 969, 1.0e-13: 856, 3.2e-13: 747, 4.2e-13: 719, 1.0e-12: 637, 1.6e-12: 593, 3.2e-12: 531, 5.1e-12: 492, 1.0e-11: 443, 3.2e-11: 375, 1.0e-10: 282.
- C2_CSU_STD ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.639600668789521e-10 s (8 rounds); fit c = -3898 ps; t_res (ps) at d (s): 1.0e-18: 4239, 3.2e-18: 4013, 5.3e-18: 3911, 6.9e-18: 3861, 1.0e-17: 3787, 3.2e-17: 3560, 1.0e-16: 3334, 3.2e-16: 3107, 6.9e-16: 2954, 1.0e-15: 2880, 1.4e-15: 2817, 2.1e-15: 2738, 3.2e-15: 2654, 1.0e-14: 2430, 3.2e-14: 2202, 1.0e-13: 1975, 1.5e-13: 1898, 3.2e-13: 1748, 5.4e-13: 1643, 1.0e-12: 1521, 1.7e-12: 1416, 3.2e-12: 1297, 5.2e-12: 1204, 1.0e-11: 1092, 3.2e-11: 916, 1.0e-10: 758.
- C2_CSU_STD tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.319460186782893e-10 s (10 rounds); fit c = -2618 ps; t_res (ps) at d (s): 1.3e-18: 2676, 3.7e-18: 2538, 6.2e-18: 2473, 6.3e-18: 2471, 7.1e-18: 2455, 7.1e-18: 2455, 1.0e-17: 2411, 3.2e-17: 2263, 1.0e-16: 2114, 3.2e-16: 1966, 8.3e-16: 1843, 1.7e-15: 1753, 2.5e-15: 1701, 1.0e-14: 1522, 3.2e-14: 1374, 1.3e-13: 1190, 3.2e-13: 1077, 5.2e-13: 1012, 1.0e-12: 929, 1.7e-12: 861, 3.2e-12: 786, 5.2e-12: 729, 1.0e-11: 661, 3.2e-11: 558, 1.0e-10: 448.
- C2_CVB_INV ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 8.163453730569479e-11 s (18 rounds); fit c = -1884 ps; t_res (ps) at d (s): 5.9e-19: 1327, 1.0e-18: 1326, 3.2e-18: 1320, 7.0e-18: 1309, 1.0e-17: 1302, 1.3e-17: 1294, 1.4e-17: 1294, 1.6e-17: 1289, 3.8e-17: 1244, 1.0e-16: 1218, 1.7e-16: 1152, 3.2e-16: 1123, 1.0e-15: 1015, 3.2e-15: 921, 1.0e-14: 825, 3.2e-14: 729, 1.2e-13: 616, 3.2e-13: 537, 5.1e-13: 496, 1.0e-12: 441, 1.7e-12: 397, 3.2e-12: 344, 5.2e-12: 302, 1.0e-11: 248, 3.2e-11: 144, 1.0e-10: 111.
- C2_CVB_INV ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.911106846378215e-10 s (8 rounds); fit c = -3929 ps; t_res (ps) at d (s): 1.0e-18: 3685, 3.2e-18: 3470, 1.1e-17: 3245, 3.2e-17: 3048, 1.0e-16: 2837, 3.2e-16: 2625, 1.1e-15: 2390, 2.3e-15: 2261, 3.5e-15: 2186, 1.0e-14: 1992, 3.2e-14: 1780, 1.0e-13: 1569, 3.9e-13: 1321, 7.8e-13: 1192, 2.0e-12: 1023, 3.2e-12: 935, 5.5e-12: 834, 1.0e-11: 723, 3.2e-11: 508, 1.0e-10: 232.
- C2_CVB_INV tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.188738912869370e-10 s (7 rounds); fit c = -2532 ps; t_res (ps) at d (s): 5.3e-19: 2328, 1.0e-18: 2254, 3.2e-18: 2121, 1.0e-17: 1988, 3.2e-17: 1855, 1.0e-16: 1723, 1.5e-16: 1674, 3.2e-16: 1590, 1.0e-15: 1457, 3.2e-15: 1325, 1.0e-14: 1191, 3.5e-14: 1048, 1.0e-13: 926, 3.2e-13: 793, 4.3e-13: 758, 1.0e-12: 660, 1.6e-12: 605, 3.2e-12: 526, 5.1e-12: 471, 1.0e-11: 394, 3.2e-11: 253, 1.0e-10: 152.
- C2_CVB_INV_2 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 7.116366156954723e-11 s (11 rounds); fit c = -1717 ps; t_res (ps) at d (s): 1.0e-18: 1464, 3.2e-18: 1374, 1.0e-17: 1285, 2.2e-17: 1226, 3.2e-17: 1200, 1.0e-16: 1112, 2.4e-16: 1040, 3.2e-16: 1017, 4.7e-16: 990, 7.1e-16: 957, 1.0e-15: 933, 1.4e-15: 906, 2.1e-15: 874, 3.2e-15: 844, 1.0e-14: 756, 3.2e-14: 668, 1.0e-13: 580, 3.1e-13: 494, 7.0e-13: 430, 1.0e-12: 403, 1.9e-12: 354, 3.2e-12: 314, 5.4e-12: 273, 1.0e-11: 228, 3.2e-11: -15, 1.0e-10: 96.
- C2_CVB_INV_2 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.710671222989704e-10 s (11 rounds); fit c = -3644 ps; t_res (ps) at d (s): 1.0e-18: 3407, 3.7e-18: 3182, 1.0e-17: 3015, 3.8e-17: 2788, 8.2e-17: 2656, 1.3e-16: 2582, 2.6e-16: 2459, 4.0e-16: 2385, 1.0e-15: 2230, 3.2e-15: 2035, 1.0e-14: 1839, 3.3e-14: 1634, 1.0e-13: 1447, 3.2e-13: 1251, 4.2e-13: 1201, 8.2e-13: 1090, 2.0e-12: 938, 3.2e-12: 860, 5.5e-12: 765, 1.0e-11: 665, 3.2e-11: 470, 1.0e-10: 203.
- C2_CVB_INV_2 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.052523639910265e-10 s (7 rounds); fit c = -2338 ps; t_res (ps) at d (s): 1.0e-18: 2079, 2.7e-18: 1974, 1.0e-17: 1833, 3.2e-17: 1710, 1.0e-16: 1587, 3.2e-16: 1465, 1.0e-15: 1338, 3.2e-15: 1220, 1.0e-14: 1097, 3.2e-14: 975, 1.2e-13: 833, 3.2e-13: 729, 5.1e-13: 678, 9.0e-13: 617, 2.1e-12: 528, 3.2e-12: 484, 5.6e-12: 423, 1.0e-11: 362, 3.2e-11: 237, 1.0e-10: 132.
- C2_CVB_INV_4 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 7.119636610217275e-11 s (9 rounds); fit c = -1720 ps; t_res (ps) at d (s): 1.0e-18: 1464, 3.2e-18: 1376, 4.7e-18: 1344, 9.7e-18: 1289, 1.5e-17: 1258, 3.2e-17: 1199, 1.0e-16: 1110, 3.2e-16: 1021, 1.0e-15: 933, 2.7e-15: 858, 1.0e-14: 756, 3.2e-14: 668, 1.0e-13: 579, 2.7e-13: 502, 6.6e-13: 434, 1.0e-12: 402, 1.8e-12: 355, 3.2e-12: 314, 5.4e-12: 274, 1.0e-11: 228, 3.2e-11: -15, 1.0e-10: 96.
- C2_CVB_INV_4 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.711423369023816e-10 s (6 rounds); fit c = -3656 ps; t_res (ps) at d (s): 1.0e-18: 3410, 3.2e-18: 3218, 1.0e-17: 3018, 3.2e-17: 2822, 4.6e-17: 2758, 5.3e-17: 2732, 1.0e-16: 2626, 3.2e-16: 2429, 1.0e-15: 2233, 3.8e-15: 2005, 1.0e-14: 1841, 3.2e-14: 1644, 1.0e-13: 1447, 3.5e-13: 1234, 7.4e-13: 1106, 1.0e-12: 1055, 1.9e-12: 944, 3.2e-12: 859, 5.4e-12: 767, 1.0e-11: 664, 3.2e-11: 469, 1.0e-10: 203.
- C2_CVB_INV_4 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.053006423553542e-10 s (10 rounds); fit c = -2337 ps; t_res (ps) at d (s): 1.0e-18: 2078, 3.2e-18: 1955, 1.1e-17: 1824, 1.2e-17: 1815, 3.2e-17: 1712, 1.0e-16: 1579, 3.2e-16: 1464, 4.6e-16: 1428, 1.0e-15: 1342, 3.2e-15: 1220, 1.0e-14: 1097, 3.2e-14: 974, 7.1e-14: 889, 1.0e-13: 851, 3.2e-13: 728, 4.6e-13: 688, 8.5e-13: 622, 2.0e-12: 530, 3.2e-12: 483, 5.6e-12: 423, 1.0e-11: 361, 3.2e-11: 239, 1.0e-10: 132.
- C2_CVB_STD ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 7.491512431828000e-11 s (7 rounds); fit c = -2636 ps; t_res (ps) at d (s): 1.0e-18: 2456, 1.4e-18: 2416, 3.2e-18: 2315, 1.0e-17: 2173, 3.2e-17: 2031, 1.0e-16: 1889, 3.2e-16: 1747, 7.2e-16: 1646, 1.0e-15: 1605, 3.2e-15: 1464, 1.0e-14: 1322, 3.2e-14: 1180, 5.3e-14: 1116, 5.9e-14: 1102, 1.0e-13: 1038, 3.7e-13: 875, 1.0e-12: 756, 1.5e-12: 703, 3.2e-12: 620, 5.1e-12: 568, 1.0e-11: 502, 3.2e-11: 419, 1.0e-10: 319.
- C2_CVB_STD ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.782345434652111e-10 s (8 rounds); fit c = -5351 ps; t_res (ps) at d (s): 1.0e-18: 5475, 3.6e-18: 5138, 1.0e-17: 4872, 3.2e-17: 4571, 1.0e-16: 4270, 3.6e-16: 3936, 1.0e-15: 3667, 2.7e-15: 3412, 1.0e-14: 3065, 3.2e-14: 2763, 1.2e-13: 2422, 3.2e-13: 2161, 5.1e-13: 2037, 1.0e-12: 1860, 1.7e-12: 1725, 3.2e-12: 1563, 5.2e-12: 1438, 1.0e-11: 1280, 3.2e-11: 1040, 1.0e-10: 850.
- C2_CVB_STD tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.110518880953220e-10 s (11 rounds); fit c = -3529 ps; t_res (ps) at d (s): 1.2e-18: 3429, 2.4e-18: 3305, 3.5e-18: 3238, 1.0e-17: 3063, 3.2e-17: 2870, 1.0e-16: 2675, 3.3e-16: 2473, 1.0e-15: 2284, 3.2e-15: 2092, 1.0e-14: 1898, 3.5e-14: 1687, 1.0e-13: 1509, 3.2e-13: 1315, 4.3e-13: 1265, 8.2e-13: 1155, 2.0e-12: 1008, 3.2e-12: 933, 5.5e-12: 846, 1.0e-11: 761, 3.2e-11: 627, 1.0e-10: 503.
- C2_DICE_INV ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.419929928120781e-10 s (11 rounds); fit c = -1611 ps; t_res (ps) at d (s): 1.0e-18: 1256, 4.0e-18: 1162, 1.0e-17: 1098, 3.2e-17: 1019, 1.0e-16: 939, 1.9e-16: 896, 3.2e-16: 859, 1.0e-15: 779, 2.0e-15: 731, 2.3e-15: 722, 3.2e-15: 699, 1.0e-14: 618, 1.6e-14: 584, 2.3e-14: 561, 3.2e-14: 539, 1.0e-13: 465, 3.5e-13: 389, 7.4e-13: 344, 1.0e-12: 327, 1.9e-12: 290, 3.2e-12: 261, 5.4e-12: 231, 1.0e-11: 194, 3.2e-11: 54, 1.0e-10: 149.
- C2_DICE_INV ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.414622188904362e-10 s (14 rounds); fit c = -3347 ps; t_res (ps) at d (s): 1.0e-18: 2872, 2.5e-18: 2734, 5.2e-18: 2629, 7.8e-18: 2568, 3.2e-17: 2360, 8.3e-17: 2215, 1.7e-16: 2110, 2.5e-16: 2048, 1.0e-15: 1839, 2.2e-15: 1718, 2.6e-15: 1692, 1.0e-14: 1490, 2.4e-14: 1360, 3.0e-14: 1324, 1.0e-13: 1153, 3.5e-13: 981, 7.5e-13: 884, 1.0e-12: 847, 1.9e-12: 765, 3.2e-12: 704, 5.4e-12: 638, 1.0e-11: 563, 3.2e-11: 390, 1.0e-10: -14.
- C2_DICE_INV tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.110160470587913e-10 s (12 rounds); fit c = -2151 ps; t_res (ps) at d (s): 1.0e-18: 1754, 3.2e-18: 1645, 1.0e-17: 1538, 3.2e-17: 1430, 4.7e-17: 1393, 7.2e-17: 1352, 1.0e-16: 1322, 3.2e-16: 1212, 1.3e-15: 1076, 3.2e-15: 993, 7.8e-15: 907, 9.5e-15: 888, 3.2e-14: 777, 9.4e-14: 682, 3.2e-13: 581, 4.9e-13: 547, 8.8e-13: 500, 2.1e-12: 433, 3.2e-12: 400, 5.6e-12: 357, 1.0e-11: 311, 3.2e-11: 175, 1.0e-10: 210.
- C2_RSTN_INV ff: from A=0, B=1, RN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.177903474501036e-10 s (13 rounds); fit c = -1219 ps; t_res (ps) at d (s): 1.0e-18: 1241, 3.2e-18: 1169, 9.1e-18: 1106, 3.2e-17: 1032, 5.0e-17: 1005, 5.4e-17: 1000, 1.0e-16: 964, 2.7e-16: 907, 8.6e-16: 836, 8.8e-16: 835, 8.8e-16: 835, 3.2e-15: 760, 1.0e-14: 693, 3.2e-14: 625, 1.0e-13: 557, 1.8e-13: 523, 3.2e-13: 489, 5.7e-13: 454, 9.6e-13: 423, 2.1e-12: 375, 3.2e-12: 351, 5.7e-12: 315, 1.0e-11: 279, 3.2e-11: 198, 1.0e-10: 26.
- C2_RSTN_INV ss: from A=0, B=1, RN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.740944506164377e-10 s (9 rounds); fit c = -2436 ps; t_res (ps) at d (s): 7.1e-19: 2737, 1.0e-18: 2697, 3.2e-18: 2546, 1.0e-17: 2411, 3.2e-17: 2269, 1.0e-16: 2126, 1.6e-16: 2069, 3.2e-16: 1983, 4.8e-16: 1933, 1.0e-15: 1842, 3.2e-15: 1700, 1.0e-14: 1557, 3.2e-14: 1415, 1.0e-13: 1273, 3.2e-13: 1127, 7.2e-13: 1029, 1.0e-12: 988, 1.9e-12: 909, 3.2e-12: 844, 5.4e-12: 776, 1.0e-11: 698, 3.2e-11: 546, 1.0e-10: 359.
- C2_RSTN_INV tt: from A=0, B=1, RN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.025038825239049e-10 s (9 rounds); fit c = -1621 ps; t_res (ps) at d (s): 1.3e-18: 1687, 3.2e-18: 1616, 1.0e-17: 1523, 3.2e-17: 1431, 1.0e-16: 1339, 1.5e-16: 1305, 3.3e-16: 1242, 5.2e-16: 1207, 5.2e-16: 1206, 5.2e-16: 1206, 1.0e-15: 1154, 3.2e-15: 1062, 1.0e-14: 969, 3.2e-14: 877, 5.5e-14: 832, 1.0e-13: 785, 3.2e-13: 692, 4.5e-13: 665, 8.4e-13: 614, 2.0e-12: 543, 3.2e-12: 506, 5.5e-12: 460, 1.0e-11: 410, 3.2e-11: 307, 1.0e-10: 149.
- C2_SETN_INV ff: from A=0, B=1, SN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.728382367930935e-10 s (14 rounds); fit c = -1228 ps; t_res (ps) at d (s): 1.1e-18: 1065, 3.6e-18: 1015, 1.0e-17: 964, 1.5e-17: 945, 1.7e-17: 940, 3.2e-17: 902, 9.7e-17: 849, 3.2e-16: 776, 9.9e-16: 712, 3.2e-15: 649, 1.1e-14: 579, 3.2e-14: 520, 1.2e-13: 447, 2.4e-13: 407, 3.7e-13: 384, 7.6e-13: 343, 1.9e-12: 290, 3.2e-12: 262, 5.5e-12: 230, 1.0e-11: 194, 3.2e-11: 115, 1.0e-10: -25.
- C2_SETN_INV ss: from A=0, B=1, SN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.688540015026100e-10 s (14 rounds); fit c = -2449 ps; t_res (ps) at d (s): 1.0e-18: 2479, 1.7e-18: 2365, 3.2e-18: 2029, 5.2e-18: 2201, 1.0e-17: 2118, 3.2e-17: 1980, 4.5e-17: 1886, 8.4e-17: 1795, 8.8e-17: 1859, 1.1e-16: 1835, 2.0e-16: 1728, 3.2e-16: 1704, 6.3e-16: 1630, 1.3e-15: 1543, 2.0e-15: 1498, 4.0e-15: 1417, 6.0e-15: 1368, 1.0e-14: 1310, 3.2e-14: 1177, 1.0e-13: 1043, 4.0e-13: 882, 7.9e-13: 802, 2.0e-12: 696, 3.2e-12: 639, 5.5e-12: 574, 1.0e-11: 502, 3.2e-11: 359, 1.0e-10: 170.
- C2_SETN_INV tt: from A=0, B=1, SN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.396871068770421e-10 s (11 rounds); fit c = -1629 ps; t_res (ps) at d (s): 1.0e-18: 1522, 3.4e-18: 1419, 1.0e-17: 1338, 3.2e-17: 1251, 1.0e-16: 1164, 1.6e-16: 1128, 3.4e-16: 1071, 5.3e-16: 1039, 1.0e-15: 991, 3.2e-15: 904, 1.0e-14: 817, 3.2e-14: 730, 1.0e-13: 643, 3.9e-13: 540, 7.8e-13: 487, 2.0e-12: 417, 3.2e-12: 380, 5.5e-12: 337, 1.0e-11: 290, 3.2e-11: 191, 1.0e-10: 6.
- C3_CSU_INV ff: from A=0, B=1, C=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.108486460697321e-10 s (10 rounds); fit c = -1032 ps; t_res (ps) at d (s): 1.0e-18: 945, 3.2e-18: 891, 1.0e-17: 836, 3.2e-17: 781, 7.8e-17: 739, 3.2e-16: 672, 7.8e-16: 629, 3.2e-15: 563, 8.2e-15: 517, 3.2e-14: 453, 8.6e-14: 406, 1.7e-13: 372, 2.6e-13: 353, 6.5e-13: 309, 1.0e-12: 286, 2.2e-12: 249, 3.2e-12: 232, 5.7e-12: 202, 1.0e-11: 173, 3.2e-11: 106, 1.0e-10: -5.
- C3_CSU_INV ss: from A=0, B=1, C=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.585571203929856e-10 s (9 rounds); fit c = -2061 ps; t_res (ps) at d (s): 1.0e-18: 2068, 3.2e-18: 1948, 1.0e-17: 1836, 3.2e-17: 1722, 1.0e-16: 1604, 2.1e-16: 1535, 3.1e-16: 1495, 1.0e-15: 1379, 3.2e-15: 1264, 1.0e-14: 1151, 3.8e-14: 1018, 1.0e-13: 921, 3.2e-13: 806, 4.3e-13: 776, 8.2e-13: 711, 2.0e-12: 622, 3.2e-12: 576, 5.5e-12: 519, 1.0e-11: 457, 3.2e-11: 331, 1.0e-10: 175.
- C3_CSU_INV tt: from A=0, B=1, C=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.914971636463940e-10 s (8 rounds); fit c = -1374 ps; t_res (ps) at d (s): 1.2e-18: 1300, 3.2e-18: 1236, 1.0e-17: 1161, 3.2e-17: 1087, 1.0e-16: 1013, 2.3e-16: 960, 3.2e-16: 937, 1.0e-15: 863, 3.2e-15: 790, 6.7e-15: 741, 1.0e-14: 715, 3.2e-14: 641, 6.7e-14: 592, 1.0e-13: 566, 1.3e-13: 547, 2.0e-13: 521, 3.2e-13: 492, 5.9e-13: 451, 9.9e-13: 418, 2.2e-12: 366, 3.2e-12: 341, 5.7e-12: 302, 1.0e-11: 263, 3.2e-11: 176, 1.0e-10: 43.
- C4_CMA_INV ff: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.824928784055539e-10 s (18 rounds); fit c = -2352 ps; t_res (ps) at d (s): 5.0e-19: 1954, 1.0e-18: 1946, 3.8e-18: 1910, 7.1e-18: 1884, 7.2e-18: 1883, 1.0e-17: 1862, 1.7e-17: 1821, 3.2e-17: 1907, 4.7e-17: 1817, 7.8e-17: 1681, 3.2e-16: 1546, 1.0e-15: 1420, 3.2e-15: 1295, 1.0e-14: 1170, 3.9e-14: 1022, 1.0e-13: 920, 3.2e-13: 794, 4.3e-13: 761, 8.2e-13: 690, 2.0e-12: 592, 3.2e-12: 541, 5.5e-12: 478, 1.0e-11: 410, 3.2e-11: 269, 1.0e-10: 16.
- C4_CMA_INV ss: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.982906557479524e-10 s (7 rounds); fit c = -5378 ps; t_res (ps) at d (s): 1.0e-18: 5346, 3.2e-18: 5049, 1.0e-17: 4752, 3.2e-17: 4463, 1.0e-16: 4158, 3.0e-16: 3874, 1.0e-15: 3563, 3.2e-15: 3266, 1.0e-14: 2968, 3.2e-14: 2671, 1.1e-13: 2348, 3.2e-13: 2075, 5.0e-13: 1956, 1.0e-12: 1777, 1.7e-12: 1643, 3.2e-12: 1478, 5.2e-12: 1347, 1.0e-11: 1176, 3.2e-11: 868, 1.0e-10: 527.
- C4_CMA_INV tt: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.452939823091378e-10 s (14 rounds); fit c = -3291 ps; t_res (ps) at d (s): 6.3e-19: 3242, 7.2e-19: 3221, 1.0e-18: 3102, 1.5e-18: 3103, 3.2e-18: 2972, 4.9e-18: 2910, 5.0e-18: 2908, 1.0e-17: 2804, 2.9e-17: 2645, 6.6e-17: 2513, 1.0e-16: 2446, 3.2e-16: 2279, 1.0e-15: 2100, 3.2e-15: 1919, 1.0e-14: 1738, 3.2e-14: 1557, 1.1e-13: 1362, 3.2e-13: 1195, 5.0e-13: 1123, 8.9e-13: 1031, 2.1e-12: 898, 3.2e-12: 830, 5.6e-12: 738, 1.0e-11: 644, 3.2e-11: 450, 1.0e-10: 198.
- C4_CMO_INV ff: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.659795229737563e-10 s (15 rounds); fit c = -1279 ps; t_res (ps) at d (s): 5.0e-19: 1097, 5.3e-19: 1185, 1.0e-18: 1059, 3.9e-18: 983, 7.9e-18: 943, 1.2e-17: 920, 2.5e-17: 880, 3.7e-17: 856, 1.0e-16: 800, 3.2e-16: 736, 1.0e-15: 671, 2.2e-15: 627, 3.2e-15: 606, 4.5e-15: 585, 6.9e-15: 562, 1.0e-14: 540, 3.2e-14: 475, 1.0e-13: 410, 3.7e-13: 335, 7.6e-13: 294, 1.9e-12: 241, 3.2e-12: 213, 5.5e-12: 185, 1.0e-11: 156, 3.2e-11: 108, 1.0e-10: 39.
- C4_CMO_INV ss: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.282296676917906e-10 s (16 rounds); fit c = -2645 ps; t_res (ps) at d (s): 1.3e-18: 2314, 3.2e-18: 2203, 6.3e-18: 2121, 1.1e-17: 2050, 3.3e-17: 1921, 5.4e-17: 1764, 5.6e-17: 1856, 6.6e-17: 1919, 1.0e-16: 1853, 1.4e-16: 1746, 2.2e-16: 1694, 3.2e-16: 1650, 1.0e-15: 1512, 2.4e-15: 1410, 1.0e-14: 1236, 2.4e-14: 1131, 4.8e-14: 1047, 7.3e-14: 999, 1.0e-13: 960, 3.2e-13: 821, 4.6e-13: 774, 8.6e-13: 700, 2.0e-12: 594, 3.2e-12: 540, 5.6e-12: 472, 1.0e-11: 405, 3.2e-11: 292, 1.0e-10: 189.
- C4_CMO_INV tt: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.551053436369948e-10 s (8 rounds); fit c = -1734 ps; t_res (ps) at d (s): 1.0e-18: 1474, 3.2e-18: 1385, 5.4e-18: 1343, 1.0e-17: 1251, 3.2e-17: 1208, 1.0e-16: 1141, 3.2e-16: 1037, 1.0e-15: 944, 3.2e-15: 855, 4.7e-15: 824, 9.5e-15: 769, 1.4e-14: 737, 3.2e-14: 676, 1.0e-13: 587, 4.1e-13: 478, 8.0e-13: 425, 2.0e-12: 354, 3.2e-12: 318, 5.5e-12: 276, 1.0e-11: 235, 3.2e-11: 167, 1.0e-10: 90.
- C4_CSU_INV ff: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.449329569398208e-10 s (12 rounds); fit c = -1045 ps; t_res (ps) at d (s): 7.8e-19: 980, 2.2e-18: 931, 3.2e-18: 912, 1.0e-17: 857, 3.2e-17: 801, 7.0e-17: 762, 1.0e-16: 746, 3.2e-16: 689, 8.3e-16: 643, 3.2e-15: 578, 9.0e-15: 528, 3.2e-14: 467, 9.4e-14: 414, 1.9e-13: 379, 2.9e-13: 359, 6.8e-13: 317, 1.0e-12: 298, 1.9e-12: 268, 3.2e-12: 241, 5.4e-12: 214, 1.0e-11: 181, 3.2e-11: 114, 1.0e-10: 10.
- C4_CSU_INV ss: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 5.711985566582435e-10 s (12 rounds); fit c = -2163 ps; t_res (ps) at d (s): 1.0e-18: 2174, 2.9e-18: 2064, 1.0e-17: 1932, 2.7e-17: 1826, 1.0e-16: 1723, 2.7e-16: 1586, 5.5e-16: 1512, 8.3e-16: 1470, 3.2e-15: 1330, 1.3e-14: 1181, 3.2e-14: 1090, 1.3e-13: 944, 2.6e-13: 871, 3.8e-13: 829, 7.8e-13: 756, 2.0e-12: 659, 3.2e-12: 608, 5.5e-12: 549, 1.0e-11: 483, 3.2e-11: 352, 1.0e-10: 198.
- C4_CSU_INV tt: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.525055766084766e-10 s (11 rounds); fit c = -1412 ps; t_res (ps) at d (s): 1.0e-18: 1356, 3.2e-18: 1278, 4.7e-18: 1252, 1.0e-17: 1202, 3.2e-17: 1125, 4.6e-17: 1101, 1.0e-16: 1049, 2.3e-16: 992, 2.4e-16: 991, 2.6e-16: 986, 2.6e-16: 986, 1.0e-15: 895, 3.2e-15: 819, 1.0e-14: 742, 3.2e-14: 665, 1.0e-13: 589, 1.7e-13: 553, 3.2e-13: 512, 5.6e-13: 473, 1.0e-12: 434, 1.7e-12: 397, 3.2e-12: 356, 5.3e-12: 321, 1.0e-11: 275, 3.2e-11: 188, 1.0e-10: 67.
- LATCH ff: from D=0, EN=1, Q=0: D rises while EN falls (Q rises if EN is late enough); balance 1.794316540300292e-10 s (12 rounds); fit c = -1907 ps; t_res (ps) at d (s): 1.0e-18: 1636, 1.8e-18: 1586, 3.2e-18: 1536, 1.0e-17: 1436, 1.6e-17: 1397, 3.2e-17: 1336, 1.2e-16: 1220, 3.2e-16: 1137, 8.9e-16: 1048, 3.2e-15: 940, 7.4e-15: 868, 1.0e-14: 842, 3.2e-14: 746, 7.7e-14: 671, 1.6e-13: 611, 2.4e-13: 576, 6.3e-13: 495, 1.0e-12: 455, 2.2e-12: 389, 3.2e-12: 358, 5.7e-12: 306, 1.0e-11: 257, 3.2e-11: 149, 1.0e-10: -.
- LATCH ss: from D=0, EN=1, Q=0: D rises while EN falls (Q rises if EN is late enough); balance 3.619461029901220e-10 s (15 rounds); fit c = -4243 ps; t_res (ps) at d (s): 1.0e-18: 4017, 1.5e-18: 3933, 3.2e-18: 3783, 7.9e-18: 3596, 3.2e-17: 3326, 5.6e-17: 3203, 1.2e-16: 3034, 1.9e-16: 2885, 4.2e-16: 2753, 6.5e-16: 2674, 1.0e-15: 2591, 1.7e-15: 2484, 3.2e-15: 2364, 1.0e-14: 2133, 3.2e-14: 1903, 5.5e-14: 1791, 1.0e-13: 1674, 3.2e-13: 1446, 4.5e-13: 1379, 8.4e-13: 1255, 2.0e-12: 1084, 3.2e-12: 995, 5.5e-12: 885, 1.0e-11: 768, 3.2e-11: 539, 1.0e-10: 256.
- LATCH tt: from D=0, EN=1, Q=0: D rises while EN falls (Q rises if EN is late enough); balance 2.386365278201605e-10 s (16 rounds); fit c = -2670 ps; t_res (ps) at d (s): 8.9e-19: 2212, 3.2e-18: 2159, 5.2e-18: 2124, 1.1e-17: 2056, 1.8e-17: 2013, 3.2e-17: 1948, 1.0e-16: 1813, 1.6e-16: 1758, 3.2e-16: 1672, 1.2e-15: 1511, 3.2e-15: 1388, 9.8e-15: 1249, 3.2e-14: 1108, 9.7e-14: 973, 2.0e-13: 887, 3.0e-13: 837, 6.9e-13: 737, 1.0e-12: 692, 1.9e-12: 616, 3.2e-12: 551, 5.4e-12: 485, 1.0e-11: 408, 3.2e-11: 263, 1.0e-10: -40.
- MUTEX ff: from R1=0, R2=0, G1=0: R1 rises while R2 rises (G1 rises if R2 is late enough); balance 1.500585593424725e-13 s (11 rounds); fit c = -1098 ps; t_res (ps) at d (s): 1.0e-18: 954, 1.5e-18: 933, 3.2e-18: 897, 1.0e-17: 840, 1.5e-17: 819, 3.2e-17: 783, 7.5e-17: 741, 1.0e-16: 726, 1.3e-16: 712, 1.4e-16: 711, 1.4e-16: 709, 1.4e-16: 709, 3.2e-16: 669, 1.0e-15: 612, 3.2e-15: 555, 1.0e-14: 499, 3.2e-14: 442, 5.4e-14: 415, 1.0e-13: 385, 3.2e-13: 328, 4.5e-13: 311, 8.4e-13: 279, 2.0e-12: 236, 3.2e-12: 213, 5.5e-12: 185, 1.0e-11: 155, 3.2e-11: 97, 1.0e-10: 20.
- MUTEX ss: from R1=0, R2=0, G1=0: R1 rises while R2 rises (G1 rises if R2 is late enough); balance 5.640847591055244e-13 s (8 rounds); fit c = -2272 ps; t_res (ps) at d (s): 5.7e-19: 2173, 6.6e-19: 2158, 1.0e-18: 2114, 3.2e-18: 1992, 1.0e-17: 1870, 3.2e-17: 1748, 1.0e-16: 1627, 2.1e-16: 1549, 3.2e-16: 1505, 1.0e-15: 1383, 3.2e-15: 1262, 1.0e-14: 1140, 3.2e-14: 1018, 1.0e-13: 897, 3.2e-13: 775, 4.2e-13: 744, 1.0e-12: 653, 1.6e-12: 603, 3.2e-12: 531, 5.1e-12: 479, 1.0e-11: 407, 3.2e-11: 285, 1.0e-10: 164.
- MUTEX tt: from R1=0, R2=0, G1=0: R1 rises while R2 rises (G1 rises if R2 is late enough); balance 2.955477297422066e-13 s (10 rounds); fit c = -1487 ps; t_res (ps) at d (s): 1.0e-18: 1327, 2.0e-18: 1280, 4.1e-18: 1233, 6.1e-18: 1205, 1.0e-17: 1172, 3.2e-17: 1095, 1.0e-16: 1016, 3.2e-16: 938, 5.6e-16: 899, 1.0e-15: 860, 3.2e-15: 781, 1.0e-14: 702, 3.2e-14: 625, 1.0e-13: 547, 2.0e-13: 500, 3.0e-13: 472, 6.9e-13: 416, 1.0e-12: 390, 1.9e-12: 348, 3.2e-12: 311, 5.4e-12: 275, 1.0e-11: 232, 3.2e-11: 154, 1.0e-10: 65.
- sg13g2_dlhq_1 ff: from D=0, GATE=1, Q=0: D rises while GATE falls (Q rises if GATE is late enough); balance 5.951114332275876e-11 s (8 rounds); fit c = -699 ps; t_res (ps) at d (s): 1.0e-18: 530, 3.2e-18: 496, 7.9e-18: 469, 1.0e-17: 461, 3.2e-17: 428, 1.0e-16: 394, 3.2e-16: 360, 1.3e-15: 318, 3.2e-15: 291, 1.0e-14: 257, 3.2e-14: 223, 1.0e-13: 189, 1.4e-13: 180, 3.2e-13: 155, 5.3e-13: 140, 9.2e-13: 123, 2.1e-12: 99, 3.2e-12: 87, 5.6e-12: 70, 1.0e-11: 43, 3.2e-11: 18, 1.0e-10: -.
- sg13g2_dlhq_1 ss: from D=0, GATE=1, Q=0: D rises while GATE falls (Q rises if GATE is late enough); balance 1.427215518541008e-10 s (8 rounds); fit c = -2396 ps; t_res (ps) at d (s): 1.0e-18: 1860, 3.2e-18: 1741, 1.0e-17: 1623, 3.2e-17: 1505, 5.2e-17: 1454, 5.9e-17: 1441, 1.0e-16: 1387, 3.2e-16: 1269, 1.0e-15: 1151, 3.5e-15: 1023, 1.0e-14: 914, 3.2e-14: 796, 1.0e-13: 677, 3.7e-13: 543, 7.6e-13: 469, 1.2e-12: 427, 2.3e-12: 355, 3.2e-12: 323, 5.9e-12: 261, 1.0e-11: 208, 3.2e-11: 83, 1.0e-10: 17.
- sg13g2_dlhq_1 tt: from D=0, GATE=1, Q=0: D rises while GATE falls (Q rises if GATE is late enough); balance 9.044070565058198e-11 s (12 rounds); fit c = -1280 ps; t_res (ps) at d (s): 8.3e-19: 988, 3.2e-18: 914, 1.0e-17: 851, 1.8e-17: 819, 1.9e-17: 816, 3.2e-17: 788, 1.0e-16: 726, 3.2e-16: 663, 4.5e-16: 645, 1.0e-15: 600, 3.2e-15: 537, 1.0e-14: 474, 3.2e-14: 412, 7.0e-14: 368, 1.0e-13: 349, 3.2e-13: 287, 4.6e-13: 266, 8.5e-13: 233, 2.0e-12: 185, 3.2e-12: 161, 5.6e-12: 131, 1.0e-11: 100, 3.2e-11: 39, 1.0e-10: -.
