# Metastability: tau and the MTBF terms of equation (1)

Regenerate: `zicel tau all`. Cost: 4696 simulations, 20.1 h of ngspice summed over processes; finished probes are cached in build/tau/points, so a rerun simulates only what changed (this one: 0 min). One cell: `zicel tau CELL --corner tt` prints every term with a one-line explanation. Method, bench and options in detail: zicel/metastability/ (docstring).

## Method

- Bench: the cell's Magic R+C netlist (`zicel pex`); every input from an ideal PWL source (100 ps edge) through two INV_1 (their R+C netlist); Q loaded by four INV_1 (FO4). Kit latch: the kit's own spice netlist of sg13g2_dlhq_1 (schematic: the kit ships no parasitics), driven and loaded by sg13g2_inv_1, sg13_lv models (`cornerMOSlv.lib`, mos_tt 1.2 V 25 C, mos_ss 1.08 V 125 C, mos_ff 1.32 V -40 C: the kit's three Liberty corners).
- Cells: every cell whose table has a state-holding output (zicel.logic), with the topology and modification read from its name. Race: from a memory state input X changes at T0 and input Y, which takes X's set away, at T0 + skew (two-input C-elements: A = 0, B = 1, Q = 0, A rises while B falls; the other inputs of C3 / C4 and set / reset pins held where they let A and B decide; LATCH and the kit latch: D rises while the enable closes). Each cell's race is found from its table's logic (zicel/metastability/scenario.py) and named in the Sweeps section.
- Balance node (where the escape is timed): Q in STD cells (Q is in the storage loop; also in C2_BN_INV, the STD form despite its name: its table says why); in INV cells, LATCH and the kit latch the input of Q's output inverter (P; qint_b in the kit latch). Q is not timed there: it is a static function of P, and while P hovers Q can sit or creep anywhere between the rails (see the docstring of zicel/metastability/).
- Balance: the skew bracketed in parallel batches, a coarse stage (reltol 1e-4) to 1e-12 s, then the tight options from that bracket +- 5 ps (ends re-simulated); below 1e-12 s the probes are placed around the balance that the resolution law predicts from the nearest flip-side probes; stop at a bracket <= 1e-19 s. The bracket, not the prediction, is the result. Where the outcome is not monotone in the skew near the balance (the simulator's noise), the bench is measured again with the maximum step halved (down to 2.5 ps; marked in the balance node column).
- Sweep: d = 1e-18 .. 1e-10 s above the balance, 2 per decade (a flip-side bisection probe near a grid point replaces it); t_res = the later input's VDD/2 crossing to the balance node's last crossing of 90% of its swing.
- Fit: t_res = c - tau ln(d / 1 s) over the widest contiguous run of >= 5 points with R^2 >= 0.999 and every residual <= 0.1 tau: this drops the numerical floor at small d (near the balance t_res jitters, by up to ~50 ps below 1e-16 s in C3_CSU_INV tt) and the plain propagation delay at large d. (!) marks a fit or bisection below that acceptance.
- Terms: v_e = 0.3 VDD (the paper's ~0.3 V at 1 V; trip points and swing scale with the supply: 0.99 V at 3.3 V, 0.9 V at 3.0 V); g_tv = v_e exp(-c / tau) in V/s (initial imbalance dV0 = g_tv d); t_w = 2 v_e / g_tv = 2 exp(c / tau), the failing skew window at t_s = 0, independent of v_e. Equation (1) prints t_w = g_tv / (2 v_e), a time only with g_tv read as s/V.
- MTBF example: t_s = 5 ns after the later input's VDD/2 crossing, f_c = 100 MHz, f_d = 10 MHz.
- ngspice: reltol 1e-06, abstol 1e-15, vntol 1e-09, chgtol 1e-18, maximum step 10 ps; a probe whose node is not within 10 % of a rail at the end is rerun with twice the settling time. VSS is the ground node (a 0 V source's branch current failed ngspice's convergence test at source corners: "Timestep too small"); a probe that ngspice ends early is an error, never an outcome, and the tight stage is run again with the maximum step halved.

## Option check (C2_CMA_INV tt, full measurement per variant)

| variant | balance (s) | balance shift (s) | tau (ps) | tau change | t_w (ps) | t_w change | sims |
|---|---|---|---|---|---|---|---|
| reference | 1.911578988262597e-10 | +0.0e+00 | 132.4 | +0.00% | 445.3 | +0.00% | 51 |
| max step 5 ps | 1.911579474913192e-10 | +4.9e-17 | 130.9 | -1.10% | 488.9 | +9.78% | 52 |
| reltol 1e-07 | 1.911572647701948e-10 | -6.3e-16 | 132.2 | -0.09% | 448.2 | +0.66% | 49 |

The balance itself moves with the options by more than the bracket (the numerical model's balance point is what is bracketed); tau and t_w are the results that must not move.

## Results

| cell | topology | mod | corner | balance node | tau (ps) | fit range d (s) (points) | R^2 | g_tv (V/s) | t_w (ps) | MTBF (years) | sims (tight + coarse) | ngspice (min) | wall (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| C2_CMA_STD | C2_CMA | STD | tt 3.3 V 25 C | Q | 210.4 | 1.0e-18 .. 1.0e-11 (21) | 1.00000 | 4.4e+09 | 450 | 0.0015 | 38 + 17 | 6.3 | 2.3 |
| C2_CMA_STD | C2_CMA | STD | ss 3 V 125 C | Q | 332.6 | 5.5e-19 .. 1.0e-11 (22) | 1.00000 | 2.67e+09 | 674 | 1.6e-07 | 34 + 17 | 12.2 | 4.5 |
| C2_CMA_STD | C2_CMA | STD | ff 3.6 V -40 C | Q | 148.2 | 1.0e-18 .. 1.0e-11 (21) | 1.00000 | 6.19e+09 | 349 | 40 | 32 + 17 | 11.6 | 4.5 |
| C2_CMA_INV | C2_CMA | INV | tt 3.3 V 25 C | a_386_44.t5 | 132.4 | 1.0e-18 .. 5.4e-12 (20) | 0.99988 | 4.45e+09 | 445 | 1.8e+03 | 34 + 17 | 3.4 | 1.0 |
| C2_CMA_INV | C2_CMA | INV | ss 3 V 125 C | a_386_44.t5 | 216.8 | 1.0e-18 .. 3.2e-12 (20) | 0.99992 | 2.68e+09 | 670 | 0.00049 | 36 + 17 | 14.7 | 5.0 |
| C2_CMA_INV | C2_CMA | INV | ff 3.6 V -40 C | a_386_44.t5 | 94.1 | 1.0e-18 .. 5.4e-12 (19) | 0.99992 | 6.79e+09 | 318 | 1.2e+10 | 32 + 17 | 12.8 | 3.7 |
| C2_CMA_INV_2 | C2_CMA | INV_2 | tt 3.3 V 25 C | a_1050_44.t5 | 121.0 | 1.0e-18 .. 3.2e-12 (20) | 0.99997 | 5.81e+09 | 341 | 8.1e+04 | 33 + 17 | 4.1 | 1.2 |
| C2_CMA_INV_2 | C2_CMA | INV_2 | ss 3 V 125 C | a_1050_44.t5 | 197.6 | 1.2e-18 .. 5.2e-12 (19) | 0.99998 | 3.12e+09 | 576 | 0.0054 | 37 + 17 | 13.7 | 5.3 |
| C2_CMA_INV_2 | C2_CMA | INV_2 | ff 3.6 V -40 C | a_1050_44.t5 | 86.2 | 8.6e-19 .. 3.2e-12 (19) | 0.99997 | 9.27e+09 | 233 | 2.1e+12 | 33 + 17 | 13.3 | 4.2 |
| C2_CMA_INV_4 | C2_CMA | INV_4 | tt 3.3 V 25 C | a_1382_44.t5 | 121.0 | 1.0e-18 .. 3.2e-12 (19) | 0.99997 | 5.79e+09 | 342 | 8.2e+04 | 32 + 17 | 6.4 | 1.7 |
| C2_CMA_INV_4 | C2_CMA | INV_4 | ss 3 V 125 C | a_1382_44.t5 | 197.5 | 1.0e-18 .. 5.1e-12 (21) | 0.99998 | 3.12e+09 | 576 | 0.0054 | 34 + 17 | 19.1 | 5.0 |
| C2_CMA_INV_4 | C2_CMA | INV_4 | ff 3.6 V -40 C | a_1382_44.t5 | 86.2 | 1.0e-18 .. 3.2e-12 (20) | 0.99998 | 9.29e+09 | 233 | 2.1e+12 | 33 + 17 | 16.8 | 4.7 |
| C2_CMA_2XW | C2_CMA | 2XW | tt 3.3 V 25 C | a_386_44.t7 | 102.2 | 1.0e-18 .. 1.0e-11 (19) | 0.99995 | 5e+09 | 396 | 1.4e+08 | 35 + 17 | 3.5 | 1.2 |
| C2_CMA_2XW | C2_CMA | 2XW | ss 3 V 125 C | a_386_44.t7 | 165.6 | 1.0e-18 .. 1.0e-11 (20) | 0.99997 | 2.88e+09 | 624 | 0.66 | 29 + 17 | 10.5 | 3.4 |
| C2_CMA_2XW | C2_CMA | 2XW | ff 3.6 V -40 C | a_386_44.t7 | 74.0 | 1.0e-18 .. 1.0e-11 (22) | 0.99995 | 7.95e+09 | 272 | 2.5e+16 | 33 + 17 | 12.1 | 3.7 |
| C2_CMO_STD | C2_CMO | STD | tt 3.3 V 25 C | Q | 136.6 | 1.0e-18 .. 5.5e-12 (22) | 0.99997 | 5.87e+06 | 3.38e+05 | 0.73 | 39 + 17 | 15.8 | 4.2 |
| C2_CMO_STD | C2_CMO | STD | ss 3 V 125 C | Q | 214.6 | 1.0e-18 .. 5.6e-12 (22) | 0.99998 | 2.76e+06 | 6.52e+05 | 6.4e-07 | 37 + 17 | 17.9 | 5.7 |
| C2_CMO_STD | C2_CMO | STD | ff 3.6 V -40 C | Q | 98.4 | 1.0e-18 .. 3.2e-12 (20) | 0.99998 | 1.25e+07 | 1.72e+05 | 2.1e+06 | 35 + 17 | 11.4 | 4.0 |
| C2_CMO_INV | C2_CMO | INV | tt 3.3 V 25 C | a_1382_44.t2 | 71.9 | 1.0e-18 .. 1.0e-11 (22) | 1.00000 | 8.34e+09 | 237 | 2.2e+17 | 33 + 17 | 8.3 | 2.3 |
| C2_CMO_INV | C2_CMO | INV | ss 3 V 125 C | a_1382_44.t2 | 111.7 | 1.0e-18 .. 1.0e-11 (20) | 0.99999 | 5.19e+09 | 347 | 2.5e+06 | 37 + 17 | 24.7 | 6.5 |
| C2_CMO_INV | C2_CMO | INV | ff 3.6 V -40 C | a_1382_44.t2 | 52.7 | 6.8e-19 .. 1.0e-11 (19) | 0.99999 | 1.27e+10 | 171 | 3.2e+28 | 32 + 17 | 11.0 | 4.0 |
| C2_CMO_INV_2 | C2_CMO | INV_2 | tt 3.3 V 25 C | a_1382_44.t2 | 64.3 | 1.0e-18 .. 1.0e-11 (23) | 0.99999 | 9.1e+09 | 218 | 8.7e+20 | 44 + 17 | 9.7 | 3.1 |
| C2_CMO_INV_2 | C2_CMO | INV_2 | ss 3 V 125 C | a_1382_44.t2 | 100.0 | 1.0e-18 .. 1.0e-11 (23) | 0.99999 | 5.51e+09 | 327 | 5.1e+08 | 34 + 17 | 14.0 | 4.8 |
| C2_CMO_INV_2 | C2_CMO | INV_2 | ff 3.6 V -40 C | a_1382_44.t2 | 47.1 | 8.5e-19 .. 1.0e-11 (20) | 0.99999 | 1.41e+10 | 153 | 2.8e+33 | 37 + 17 | 12.7 | 5.9 |
| C2_CMO_INV_4 | C2_CMO | INV_4 | tt 3.3 V 25 C | a_1382_44.t2 | 64.2 | 1.0e-18 .. 1.0e-11 (25) | 0.99999 | 9.03e+09 | 219 | 9.5e+20 | 40 + 17 | 11.9 | 3.7 |
| C2_CMO_INV_4 | C2_CMO | INV_4 | ss 3 V 125 C | a_1382_44.t2 | 100.1 | 1.0e-18 .. 1.0e-11 (20) | 0.99998 | 5.57e+09 | 323 | 4.7e+08 | 41 + 17 | 22.2 | 8.0 |
| C2_CMO_INV_4 | C2_CMO | INV_4 | ff 3.6 V -40 C | a_1382_44.t2 | 47.1 | 8.2e-19 .. 1.0e-11 (20) | 0.99998 | 1.41e+10 | 154 | 2.8e+33 | 37 + 17 | 13.1 | 6.2 |
| C2_CSU_STD | C2_CSU | STD | tt 3.3 V 25 C | Q | 128.5 | 1.3e-18 .. 5.2e-12 (22) | 0.99999 | 7.03e+08 | 2.82e+03 | 9e+02 | 34 + 17 | 7.3 | 2.7 |
| C2_CSU_STD | C2_CSU | STD | ss 3 V 125 C | Q | 196.3 | 1.0e-18 .. 1.0e-11 (24) | 0.99998 | 3.8e+08 | 4.74e+03 | 0.00077 | 35 + 17 | 15.0 | 4.4 |
| C2_CSU_STD | C2_CSU | STD | ff 3.6 V -40 C | Q | 95.1 | 3.2e-16 .. 5.1e-12 (13) | 0.99991 | 1.3e+09 | 1.67e+03 | 1.3e+09 | 35 + 17 | 12.3 | 3.4 |
| C2_CSU_INV | C2_CSU | INV | tt 3.3 V 25 C | a_386_44.t2 | 67.6 | 1.2e-18 .. 1.0e-11 (21) | 1.00000 | 2.95e+09 | 672 | 6.5e+18 | 34 + 17 | 4.9 | 2.1 |
| C2_CSU_INV | C2_CSU | INV | ss 3 V 125 C | a_386_44.t2 | 103.8 | 5.6e-19 .. 3.2e-11 (23) | 0.99999 | 1.68e+09 | 1.07e+03 | 2.4e+07 | 33 + 17 | 17.2 | 5.3 |
| C2_CSU_INV | C2_CSU | INV | ff 3.6 V -40 C | a_386_44.t2 | 50.1 | 1.0e-18 .. 1.0e-11 (20) | 0.99999 | 4.6e+09 | 470 | 1.5e+30 | 31 + 17 | 9.4 | 3.4 |
| C2_CSU_INV_2 | C2_CSU | INV_2 | tt 3.3 V 25 C | a_1050_44.t2 | 62.0 | 8.5e-19 .. 1.0e-11 (22) | 1.00000 | 3.59e+09 | 551 | 6.4e+21 | 33 + 17 | 15.9 | 3.2 |
| C2_CSU_INV_2 | C2_CSU | INV_2 | ss 3 V 125 C | a_1050_44.t2 | 95.3 | 1.0e-18 .. 3.2e-11 (23) | 0.99999 | 2.04e+09 | 882 | 2.2e+09 | 35 + 17 | 25.8 | 7.0 |
| C2_CSU_INV_2 | C2_CSU | INV_2 | ff 3.6 V -40 C | a_1050_44.t2 | 46.0 | 1.0e-18 .. 1.0e-11 (22) | 0.99999 | 5.64e+09 | 383 | 1.4e+34 | 36 + 17 | 11.8 | 4.1 |
| C2_CSU_INV_4 | C2_CSU | INV_4 | tt 3.3 V 25 C | a_1382_44.t2 | 62.0 | 1.0e-18 .. 1.0e-11 (23) | 1.00000 | 3.59e+09 | 552 | 6.4e+21 | 34 + 17 | 12.9 | 4.5 |
| C2_CSU_INV_4 | C2_CSU | INV_4 | ss 3 V 125 C | a_1382_44.t2 | 95.4 | 1.0e-18 .. 3.2e-11 (21) | 0.99999 | 2.04e+09 | 881 | 2e+09 | 34 + 17 | 22.9 | 7.6 |
| C2_CSU_INV_4 | C2_CSU | INV_4 | ff 3.6 V -40 C | a_1382_44.t2 | 46.0 | 1.0e-18 .. 1.0e-11 (21) | 0.99999 | 5.64e+09 | 383 | 1.3e+34 | 35 + 17 | 13.0 | 4.6 |
| C2_CSU_2XW | C2_CSU | 2XW | tt 3.3 V 25 C | a_386_44.t4 | 55.1 | 1.0e-18 .. 1.0e-11 (19) | 0.99999 | 1.92e+09 | 1.03e+03 | 7.4e+25 | 30 + 17 | 9.7 | 3.9 |
| C2_CSU_2XW | C2_CSU | 2XW | ss 3 V 125 C | a_386_44.t4 | 85.3 | 1.3e-15 .. 3.2e-11 (13) | 0.99989 | 1.2e+09 | 1.5e+03 | 5.9e+11 | 38 + 17 | 22.3 | 8.6 |
| C2_CSU_2XW | C2_CSU | 2XW | ff 3.6 V -40 C | a_386_44.t4 | 41.0 | 1.3e-18 .. 1.0e-11 (22) | 0.99998 | 3.12e+09 | 693 | 4e+39 | 37 + 17 | 10.5 | 3.8 |
| C2_CVB_STD | C2_CVB | STD | tt 3.3 V 25 C | Q | 168.3 | 1.1e-18 .. 5.5e-12 (18) | 0.99999 | 1.25e+09 | 1.59e+03 | 0.16 | 32 + 17 | 14.6 | 5.4 |
| C2_CVB_STD | C2_CVB | STD | ss 3 V 125 C | Q | 261.1 | 1.0e-18 .. 1.0e-11 (18) | 0.99999 | 7.14e+08 | 2.52e+03 | 2.6e-06 | 30 + 17 | 5.6 | 2.5 |
| C2_CVB_STD | C2_CVB | STD | ff 3.6 V -40 C | Q | 122.8 | 1.0e-18 .. 5.1e-12 (20) | 0.99998 | 2.26e+09 | 957 | 1.6e+04 | 32 + 17 | 11.2 | 3.5 |
| C2_CVB_INV | C2_CVB | INV | tt 3.3 V 25 C | a_386_44.t4 | 115.5 | 1.0e-18 .. 3.2e-11 (20) | 0.99999 | 3.3e+09 | 600 | 3.3e+05 | 31 + 17 | 7.1 | 1.9 |
| C2_CVB_INV | C2_CVB | INV | ss 3 V 125 C | a_386_44.t4 | 183.7 | 1.0e-18 .. 3.2e-11 (19) | 1.00000 | 1.77e+09 | 1.02e+03 | 0.02 | 30 + 17 | 9.8 | 3.3 |
| C2_CVB_INV | C2_CVB | INV | ff 3.6 V -40 C | a_386_44.t4 | 84.0 | 1.0e-16 .. 3.2e-11 (16) | 0.99996 | 5.78e+09 | 373 | 5.9e+12 | 40 + 17 | 10.7 | 3.9 |
| C2_CVB_INV_2 | C2_CVB | INV_2 | tt 3.3 V 25 C | a_386_44.t4 | 106.5 | 1.0e-18 .. 3.2e-11 (19) | 1.00000 | 3.34e+09 | 592 | 1.3e+07 | 28 + 17 | 15.8 | 3.7 |
| C2_CVB_INV_2 | C2_CVB | INV_2 | ss 3 V 125 C | a_386_44.t4 | 170.1 | 1.0e-18 .. 3.2e-11 (22) | 1.00000 | 1.81e+09 | 992 | 0.19 | 33 + 17 | 9.6 | 3.2 |
| C2_CVB_INV_2 | C2_CVB | INV_2 | ff 3.6 V -40 C | a_386_44.t4 | 76.6 | 1.0e-18 .. 1.0e-11 (24) | 0.99999 | 5.63e+09 | 384 | 1.8e+15 | 39 + 17 | 14.1 | 3.7 |
| C2_CVB_INV_4 | C2_CVB | INV_4 | tt 3.3 V 25 C | a_386_44.t4 | 106.6 | 6.5e-19 .. 3.2e-11 (27) | 0.99998 | 3.36e+09 | 589 | 1.3e+07 | 46 + 17 | 26.1 | 9.9 |
| C2_CVB_INV_4 | C2_CVB | INV_4 | ss 3 V 125 C | a_386_44.t4 | 170.5 | 1.0e-18 .. 3.2e-11 (22) | 1.00000 | 1.85e+09 | 976 | 0.18 | 34 + 17 | 12.7 | 3.7 |
| C2_CVB_INV_4 | C2_CVB | INV_4 | ff 3.6 V -40 C | a_386_44.t4 | 76.8 | 1.0e-18 .. 1.0e-11 (20) | 1.00000 | 5.71e+09 | 378 | 1.6e+15 | 33 + 17 | 14.0 | 4.2 |
| C2_ASYM_INV | C2_ASYM | INV | tt 3.3 V 25 C | a_318_80.t3 | 61.8 | 1.0e-18 .. 1.0e-11 (24) | 0.99999 | 1.49e+09 | 1.33e+03 | 3.1e+21 | 35 + 17 | 1.9 | 0.6 |
| C2_ASYM_INV | C2_ASYM | INV | ss 3 V 125 C | a_318_80.t3 | 94.8 | 8.9e-19 .. 1.0e-11 (22) | 1.00000 | 8.5e+08 | 2.12e+03 | 1.2e+09 | 33 + 17 | 5.9 | 2.1 |
| C2_ASYM_INV | C2_ASYM | INV | ff 3.6 V -40 C | a_318_80.t3 | 45.7 | 1.1e-18 .. 1.0e-11 (19) | 0.99997 | 2.28e+09 | 947 | 1.1e+34 | 36 + 17 | 5.4 | 2.3 |
| C2_ASYMR_INV | C2_ASYMR | INV | tt 3.3 V 25 C | a_318_80.t3 | 62.6 | 1.0e-18 .. 1.0e-11 (22) | 0.99998 | 2.38e+08 | 8.32e+03 | 1.8e+20 | 36 + 17 | 3.9 | 0.8 |
| C2_ASYMR_INV | C2_ASYMR | INV | ss 3 V 125 C | a_318_80.t3 | 94.1 | 1.7e-18 .. 1.0e-11 (23) | 0.99996 | 1.18e+08 | 1.52e+04 | 2.4e+08 | 42 + 17 | 14.7 | 3.7 |
| C2_ASYMR_INV | C2_ASYMR | INV | ff 3.6 V -40 C | a_318_80.t3 | 46.9 | 1.0e-18 .. 1.0e-11 (23) | 0.99997 | 5.14e+08 | 4.2e+03 | 1.4e+32 | 37 + 17 | 6.5 | 2.2 |
| C2_BN_INV | C2_BN | INV | tt 3.3 V 25 C | Q | 189.1 | 1.0e-18 .. 5.1e-12 (19) | 0.99997 | 4.51e+09 | 439 | 0.022 | 32 + 17 | 13.2 | 2.5 |
| C2_BN_INV | C2_BN | INV | ss 3 V 125 C | Q | 302.4 | 1.0e-18 .. 5.3e-12 (23) | 1.00000 | 2.81e+09 | 639 | 7.5e-07 | 36 + 17 | 14.3 | 5.0 |
| C2_BN_INV | C2_BN | INV | ff 3.6 V -40 C | Q | 135.4 | 1.0e-16 .. 3.2e-12 (12) | 0.99995 | 6.95e+09 | 311 | 1.1e+03 | 34 + 17 | 8.5 | 3.4 |
| C2_RSTN_INV | C2_RSTN | INV | tt 3.3 V 25 C | a_386_44.t3 | 80.3 | 1.0e-18 .. 1.0e-11 (19) | 0.99999 | 5.74e+08 | 3.45e+03 | 9.8e+12 | 30 + 17 | 25.5 | 7.4 |
| C2_RSTN_INV | C2_RSTN | INV | ss 3 V 125 C | a_386_44.t3 | 123.9 | 7.2e-19 .. 3.2e-11 (22) | 0.99998 | 3.16e+08 | 5.7e+03 | 1.9e+03 | 33 + 17 | 17.7 | 4.2 |
| C2_RSTN_INV | C2_RSTN | INV | ff 3.6 V -40 C | a_386_44.t3 | 59.1 | 1.0e-18 .. 1.0e-11 (23) | 0.99998 | 9e+08 | 2.4e+03 | 7e+22 | 36 + 17 | 22.2 | 6.9 |
| C2_SETN_INV | C2_SETN | INV | tt 3.3 V 25 C | a_386_44.t3 | 75.5 | 1.1e-18 .. 1.0e-11 (19) | 0.99997 | 2.02e+09 | 978 | 1.8e+15 | 38 + 17 | 15.3 | 7.8 |
| C2_SETN_INV | C2_SETN | INV | ss 3 V 125 C | a_386_44.t3 (max step 5 ps) | 116.8 | 1.0e-16 .. 3.2e-11 (15) | 0.99995 | 1.21e+09 | 1.48e+03 | 8.4e+04 | 59 + 17 | 24.7 | 10.0 |
| C2_SETN_INV | C2_SETN | INV | ff 3.6 V -40 C | a_386_44.t3 | 56.0 | 3.2e-16 .. 1.0e-11 (13) | 0.99994 | 3.21e+09 | 674 | 2.7e+25 | 43 + 17 | 17.0 | 7.9 |
| C3_CSU_INV | C3_CSU | INV | tt 3.3 V 25 C | a_386_44.t4 | 64.8 | 7.4e-19 .. 1.0e-11 (26) | 0.99998 | 1.6e+09 | 1.24e+03 | 8.8e+19 | 40 + 17 | 20.5 | 5.5 |
| C3_CSU_INV | C3_CSU | INV | ss 3 V 125 C | a_386_44.t4 | 99.6 | 3.2e-18 .. 1.0e-11 (18) | 0.99999 | 8.77e+08 | 2.05e+03 | 9.9e+07 | 31 + 17 | 15.8 | 4.4 |
| C3_CSU_INV | C3_CSU | INV | ff 3.6 V -40 C | a_386_44.t4 | 47.7 | 1.0e-18 .. 1.0e-11 (19) | 0.99997 | 2.64e+09 | 819 | 1.2e+32 | 33 + 17 | 15.4 | 5.3 |
| C4_CMA_INV | C4_CMA | INV | tt 3.3 V 25 C | a_386_44.t7 | 156.7 | 1.2e-18 .. 1.0e-11 (24) | 0.99997 | 1.55e+09 | 1.28e+03 | 1.8 | 43 + 17 | 17.7 | 7.3 |
| C4_CMA_INV | C4_CMA | INV | ss 3 V 125 C | a_386_44.t7 | 258.8 | 1.0e-18 .. 3.2e-11 (19) | 0.99999 | 9.46e+08 | 1.9e+03 | 4.1e-06 | 30 + 17 | 22.7 | 6.1 |
| C4_CMA_INV | C4_CMA | INV | ff 3.6 V -40 C | a_386_44.t7 | 109.0 | 3.2e-16 .. 1.0e-11 (13) | 0.99995 | 2.39e+09 | 904 | 2.9e+06 | 39 + 17 | 23.8 | 9.6 |
| C4_CMO_INV | C4_CMO | INV | tt 3.3 V 25 C | a_2378_44.t2 | 77.4 | 3.2e-18 .. 1.0e-11 (21) | 0.99996 | 5.04e+09 | 393 | 9.3e+14 | 37 + 17 | 14.3 | 5.8 |
| C4_CMO_INV | C4_CMO | INV | ss 3 V 125 C | a_2378_44.t2 | 120.8 | 1.0e-15 .. 1.0e-11 (15) | 0.99998 | 3.21e+09 | 561 | 5.3e+04 | 42 + 17 | 24.3 | 8.9 |
| C4_CMO_INV | C4_CMO | INV | ff 3.6 V -40 C | a_2378_44.t2 | 56.6 | 1.0e-18 .. 5.5e-12 (22) | 0.99999 | 7.79e+09 | 277 | 2.6e+25 | 35 + 17 | 38.4 | 8.0 |
| C4_CSU_INV | C4_CSU | INV | tt 3.3 V 25 C | a_386_44.t4 | 66.8 | 1.0e-18 .. 1.0e-11 (24) | 0.99999 | 1.49e+09 | 1.32e+03 | 8e+18 | 41 + 17 | 18.5 | 5.7 |
| C4_CSU_INV | C4_CSU | INV | ss 3 V 125 C | a_386_44.t4 (max step 5 ps) | 104.5 | 1.0e-17 .. 1.0e-11 (16) | 0.99999 | 8.51e+08 | 2.11e+03 | 8.8e+06 | 52 + 17 | 18.0 | 8.6 |
| C4_CSU_INV | C4_CSU | INV | ff 3.6 V -40 C | a_386_44.t4 | 48.6 | 1.3e-18 .. 1.0e-11 (20) | 0.99997 | 2.36e+09 | 914 | 1.7e+31 | 34 + 17 | 14.0 | 5.2 |
| LATCH | LATCH |  | tt 3.3 V 25 C | a_808_80.t4 | 122.8 | 1.0e-18 .. 3.2e-11 (22) | 0.99995 | 3.64e+09 | 543 | 2.8e+04 | 38 + 17 | 7.3 | 2.8 |
| LATCH | LATCH |  | ss 3 V 125 C | a_808_80.t4 | 197.7 | 4.2e-16 .. 3.2e-11 (17) | 0.99998 | 1.87e+09 | 964 | 0.0032 | 46 + 17 | 11.5 | 4.9 |
| LATCH | LATCH |  | ff 3.6 V -40 C | a_808_80.t4 | 85.4 | 1.0e-18 .. 3.2e-11 (23) | 0.99995 | 5.4e+09 | 400 | 2.1e+12 | 38 + 17 | 16.7 | 4.0 |
| C2_CMA_LVT | C2_CMA | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CMA_ALL | C2_CMA | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CMO_LVT | C2_CMO | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CMO_ALL | C2_CMO | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CSU_LVT | C2_CSU | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CSU_ALL | C2_CSU | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CVB_LVT | C2_CVB | LVt | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| C2_CVB_ALL | C2_CVB | ALL | - | not portable: SG13G2 has no low-Vt thick-oxide device | - | - | - | - | - | - | - | - | - |
| sg13g2_dlhq_1 | kit latch | - | tt 1.2 V 25 C | qint_b | 54.4 | 8.3e-19 .. 3.2e-11 (23) | 0.99999 | 5.84e+09 | 123 | 2e+27 | 40 + 17 | 9.5 | 2.0 |
| sg13g2_dlhq_1 | kit latch | - | ss 1.08 V 125 C | qint_b | 102.7 | 1.0e-18 .. 3.2e-11 (21) | 1.00000 | 4.4e+09 | 147 | 3e+08 | 32 + 17 | 4.8 | 1.4 |
| sg13g2_dlhq_1 | kit latch | - | ff 1.32 V -40 C | qint_b | 29.7 | 1.0e-18 .. 5.6e-12 (19) | 1.00000 | 6.76e+09 | 117 | 4.6e+60 | 32 + 17 | 3.8 | 1.1 |

Wall time: the run that simulated the bench, 2 benches sharing 2 ngspice processes (so it includes waiting); ngspice: the summed run time of its simulations; sims count every probe including reruns with a longer settling time.

## Improvement per topology (tau ratio, lower is better)

| topology | corner | tau STD (ps) | tau INV (ps) | tau 2XW (ps) | INV/STD | 2XW/INV |
|---|---|---|---|---|---|---|
| C2_CMA | tt | 210.4 | 132.4 | 102.2 | 0.63 | 0.77 |
| C2_CMA | ss | 332.6 | 216.8 | 165.6 | 0.65 | 0.76 |
| C2_CMA | ff | 148.2 | 94.1 | 74.0 | 0.63 | 0.79 |
| C2_CMO | tt | 136.6 | 71.9 | - | 0.53 | - |
| C2_CMO | ss | 214.6 | 111.7 | - | 0.52 | - |
| C2_CMO | ff | 98.4 | 52.7 | - | 0.54 | - |
| C2_CSU | tt | 128.5 | 67.6 | 55.1 | 0.53 | 0.82 |
| C2_CSU | ss | 196.3 | 103.8 | 85.3 | 0.53 | 0.82 |
| C2_CSU | ff | 95.1 | 50.1 | 41.0 | 0.53 | 0.82 |
| C2_CVB | tt | 168.3 | 115.5 | - | 0.69 | - |
| C2_CVB | ss | 261.1 | 183.7 | - | 0.70 | - |
| C2_CVB | ff | 122.8 | 84.0 | - | 0.68 | - |

## Drives 2 and 4 beside drive 1 (the issue: tau no worse than drive 1)

The drive cells keep the storage node as lightly loaded as drive 1 (reports/drives.md); a ratio above 1.00 is a tau worse than drive 1's.

| topology | corner | tau INV (ps) | tau INV_2 (ps) | tau INV_4 (ps) | INV_2/INV | INV_4/INV |
|---|---|---|---|---|---|---|
| C2_CMA | tt | 132.4 | 121.0 | 121.0 | 0.91 | 0.91 |
| C2_CMA | ss | 216.8 | 197.6 | 197.5 | 0.91 | 0.91 |
| C2_CMA | ff | 94.1 | 86.2 | 86.2 | 0.92 | 0.92 |
| C2_CMO | tt | 71.9 | 64.3 | 64.2 | 0.89 | 0.89 |
| C2_CMO | ss | 111.7 | 100.0 | 100.1 | 0.89 | 0.90 |
| C2_CMO | ff | 52.7 | 47.1 | 47.1 | 0.89 | 0.89 |
| C2_CSU | tt | 67.6 | 62.0 | 62.0 | 0.92 | 0.92 |
| C2_CSU | ss | 103.8 | 95.3 | 95.4 | 0.92 | 0.92 |
| C2_CSU | ff | 50.1 | 46.0 | 46.0 | 0.92 | 0.92 |
| C2_CVB | tt | 115.5 | 106.5 | 106.6 | 0.92 | 0.92 |
| C2_CVB | ss | 183.7 | 170.1 | 170.5 | 0.93 | 0.93 |
| C2_CVB | ff | 84.0 | 76.6 | 76.8 | 0.91 | 0.91 |

## Latches: LATCH beside the kit latch

Same harness (drivers, FO4 of the library's own inverter, race D rises while the enable closes); LATCH on its R+C netlist in the 3.3 V thick-oxide corners, sg13g2_dlhq_1 on the kit's schematic netlist in the 1.2 V core corners (the supply, device and corner differ: context, not a pass mark).

| corner | LATCH tau (ps) | LATCH t_w (ps) | LATCH MTBF (years) | sg13g2_dlhq_1 tau (ps) | sg13g2_dlhq_1 t_w (ps) | sg13g2_dlhq_1 MTBF (years) |
|---|---|---|---|---|---|---|
| tt (LATCH 3.3 V 25 C, kit 1.2 V 25 C) | 122.8 | 543 | 2.8e+04 | 54.4 | 123 | 2e+27 |
| ss (LATCH 3 V 125 C, kit 1.08 V 125 C) | 197.7 | 964 | 0.0032 | 102.7 | 147 | 3e+08 |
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

- C2_ASYMR_INV ff: from A=1, B=0, Q=1: A falls while B rises (Q falls if B is late enough); balance 2.019461326760503e-10 s (11 rounds); fit c = -938 ps; t_res (ps) at d (s): 1.0e-18: 1006, 3.2e-18: 952, 1.0e-17: 899, 2.3e-17: 860, 3.2e-17: 845, 4.6e-17: 827, 7.0e-17: 808, 1.0e-16: 791, 1.9e-16: 761, 3.2e-16: 738, 1.0e-15: 683, 3.2e-15: 629, 6.2e-15: 599, 1.2e-14: 566, 1.9e-14: 547, 3.2e-14: 522, 1.0e-13: 468, 4.1e-13: 402, 8.0e-13: 371, 2.0e-12: 328, 3.2e-12: 305, 5.5e-12: 278, 1.0e-11: 246, 3.2e-11: 173, 1.0e-10: 54.
- C2_ASYMR_INV ss: from A=1, B=0, Q=1: A falls while B rises (Q falls if B is late enough); balance 4.468263533146296e-10 s (14 rounds); fit c = -1759 ps; t_res (ps) at d (s): 5.3e-19: 2225, 1.0e-18: 2095, 1.7e-18: 2100, 3.2e-18: 2036, 6.4e-18: 1959, 1.0e-17: 1919, 3.2e-17: 1815, 1.0e-16: 1708, 2.4e-16: 1626, 7.6e-16: 1518, 1.3e-15: 1469, 1.3e-15: 1468, 1.3e-15: 1468, 3.2e-15: 1384, 1.0e-14: 1276, 3.2e-14: 1168, 1.0e-13: 1059, 1.6e-13: 1017, 3.2e-13: 951, 5.5e-13: 899, 1.0e-12: 842, 1.7e-12: 791, 3.2e-12: 733, 5.2e-12: 684, 1.0e-11: 620, 3.2e-11: 493, 1.0e-10: 324.
- C2_ASYMR_INV tt: from A=1, B=0, Q=1: A falls while B rises (Q falls if B is late enough); balance 2.875610129956226e-10 s (11 rounds); fit c = -1208 ps; t_res (ps) at d (s): 1.0e-18: 1386, 3.7e-18: 1303, 1.0e-17: 1242, 3.2e-17: 1170, 1.0e-16: 1097, 3.7e-16: 1016, 8.2e-16: 967, 1.3e-15: 939, 1.3e-15: 939, 1.3e-15: 939, 3.2e-15: 883, 1.0e-14: 811, 3.2e-14: 739, 1.0e-13: 667, 1.4e-13: 647, 3.2e-13: 595, 5.3e-13: 563, 9.2e-13: 528, 2.1e-12: 476, 3.2e-12: 449, 5.6e-12: 412, 1.0e-11: 373, 3.2e-11: 282, 1.0e-10: 150.
- C2_ASYM_INV ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.271724829220057e-10 s (12 rounds); fit c = -981 ps; t_res (ps) at d (s): 1.1e-18: 909, 2.6e-18: 868, 1.0e-17: 807, 3.2e-17: 755, 8.1e-17: 712, 3.2e-16: 648, 9.3e-16: 600, 3.2e-15: 545, 9.9e-15: 493, 3.2e-14: 440, 1.0e-13: 387, 2.1e-13: 355, 3.1e-13: 336, 7.0e-13: 299, 1.0e-12: 282, 1.9e-12: 253, 3.2e-12: 229, 5.4e-12: 203, 1.0e-11: 172, 3.2e-11: 106, 1.0e-10: 1.
- C2_ASYM_INV ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.635111328147640e-10 s (9 rounds); fit c = -1960 ps; t_res (ps) at d (s): 8.9e-19: 1980, 1.4e-18: 1941, 3.2e-18: 1861, 1.0e-17: 1752, 3.2e-17: 1643, 1.0e-16: 1534, 1.4e-16: 1499, 2.9e-16: 1433, 4.3e-16: 1395, 1.0e-15: 1316, 3.2e-15: 1207, 1.0e-14: 1098, 3.2e-14: 989, 1.0e-13: 880, 1.8e-13: 823, 3.2e-13: 771, 5.7e-13: 714, 9.7e-13: 665, 2.1e-12: 589, 3.2e-12: 551, 5.7e-12: 495, 1.0e-11: 438, 3.2e-11: 317, 1.0e-10: 159.
- C2_ASYM_INV tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.738860380167697e-10 s (10 rounds); fit c = -1307 ps; t_res (ps) at d (s): 1.0e-18: 1255, 3.2e-18: 1184, 1.2e-17: 1104, 1.4e-17: 1091, 3.2e-17: 1043, 1.0e-16: 972, 1.5e-16: 946, 3.9e-16: 887, 6.3e-16: 858, 6.4e-16: 857, 6.4e-16: 857, 1.0e-15: 829, 3.2e-15: 758, 1.0e-14: 688, 3.2e-14: 617, 7.2e-14: 566, 1.0e-13: 545, 3.2e-13: 474, 4.6e-13: 450, 8.6e-13: 412, 2.0e-12: 358, 3.2e-12: 330, 5.6e-12: 294, 1.0e-11: 256, 3.2e-11: 172, 1.0e-10: 45.
- C2_BN_INV ff: from A=0, B=0, Q=0: A rises while B rises (Q rises if B is late enough); balance 5.907117190336787e-11 s (11 rounds); fit c = -3057 ps; t_res (ps) at d (s): 1.0e-18: 2552, 4.2e-18: 2353, 9.2e-18: 2249, 1.4e-17: 2192, 3.2e-17: 2121, 1.0e-16: 1936, 3.2e-16: 1775, 1.2e-15: 1591, 2.5e-15: 1493, 3.7e-15: 1436, 1.0e-14: 1304, 3.2e-14: 1148, 1.0e-13: 993, 4.0e-13: 807, 7.9e-13: 714, 2.0e-12: 593, 3.2e-12: 534, 5.5e-12: 471, 1.0e-11: 411, 3.2e-11: 326, 1.0e-10: 232.
- C2_BN_INV ss: from A=0, B=0, Q=0: A rises while B rises (Q rises if B is late enough); balance 1.226716583117995e-10 s (10 rounds); fit c = -6613 ps; t_res (ps) at d (s): 1.0e-18: 5926, 1.6e-18: 5792, 3.2e-18: 5575, 4.8e-18: 5449, 4.9e-18: 5444, 5.2e-18: 5423, 5.2e-18: 5423, 1.0e-17: 5226, 3.2e-17: 4877, 1.0e-16: 4529, 3.2e-16: 4181, 1.0e-15: 3830, 2.0e-15: 3621, 3.0e-15: 3498, 1.0e-14: 3136, 3.2e-14: 2788, 1.0e-13: 2439, 2.4e-13: 2177, 6.3e-13: 1882, 1.0e-12: 1742, 1.8e-12: 1564, 3.2e-12: 1397, 5.3e-12: 1249, 1.0e-11: 1084, 3.2e-11: 837, 1.0e-10: 651.
- C2_BN_INV tt: from A=0, B=0, Q=0: A rises while B rises (Q rises if B is late enough); balance 7.999869538794206e-11 s (8 rounds); fit c = -4205 ps; t_res (ps) at d (s): 1.0e-18: 3633, 4.2e-18: 3364, 1.0e-17: 3198, 3.2e-17: 2980, 1.0e-16: 2761, 3.2e-16: 2543, 4.7e-16: 2468, 1.3e-15: 2271, 3.2e-15: 2107, 1.0e-14: 1888, 3.2e-14: 1670, 4.4e-14: 1608, 1.0e-13: 1452, 3.2e-13: 1233, 4.4e-13: 1172, 1.0e-12: 1014, 1.6e-12: 926, 3.2e-12: 806, 5.1e-12: 726, 1.0e-11: 627, 3.2e-11: 493, 1.0e-10: 375.
- C2_CMA_2XW ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.477122119979003e-10 s (8 rounds); fit c = -1682 ps; t_res (ps) at d (s): 1.0e-18: 1390, 2.0e-18: 1337, 2.1e-18: 1333, 3.2e-18: 1303, 1.0e-17: 1217, 3.2e-17: 1130, 5.4e-17: 1090, 1.0e-16: 1044, 3.2e-16: 958, 1.0e-15: 872, 3.2e-15: 787, 8.0e-15: 718, 1.5e-14: 674, 3.2e-14: 617, 1.0e-13: 532, 3.5e-13: 440, 7.4e-13: 385, 1.0e-12: 363, 1.9e-12: 316, 3.2e-12: 280, 5.4e-12: 242, 1.0e-11: 200, 3.2e-11: 123, 1.0e-10: 201.
- C2_CMA_2XW ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.089811545912483e-10 s (7 rounds); fit c = -3624 ps; t_res (ps) at d (s): 1.0e-18: 3244, 1.8e-18: 3149, 1.9e-18: 3140, 3.2e-18: 3052, 1.0e-17: 2859, 4.2e-17: 2619, 1.0e-16: 2472, 3.2e-16: 2280, 1.0e-15: 2089, 2.9e-15: 1914, 7.9e-15: 1747, 3.2e-14: 1519, 1.0e-13: 1329, 2.6e-13: 1174, 6.5e-13: 1021, 1.0e-12: 950, 1.8e-12: 852, 3.2e-12: 763, 5.3e-12: 680, 1.0e-11: 582, 3.2e-11: 409, 1.0e-10: 208.
- C2_CMA_2XW tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.009159248673947e-10 s (11 rounds); fit c = -2284 ps; t_res (ps) at d (s): 1.0e-18: 1959, 3.2e-18: 1839, 9.2e-18: 1728, 3.2e-17: 1599, 1.1e-16: 1466, 3.2e-16: 1361, 1.0e-15: 1243, 3.2e-15: 1125, 5.3e-15: 1073, 1.1e-14: 997, 3.2e-14: 891, 1.0e-13: 773, 3.0e-13: 662, 6.9e-13: 577, 1.0e-12: 539, 1.9e-12: 477, 3.2e-12: 425, 5.4e-12: 373, 1.0e-11: 314, 3.2e-11: 208, 1.0e-10: -40.
- C2_CMA_INV ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.426394506534484e-10 s (9 rounds); fit c = -2124 ps; t_res (ps) at d (s): 1.0e-18: 1784, 3.2e-18: 1674, 1.0e-17: 1564, 3.8e-17: 1435, 4.0e-17: 1430, 1.0e-16: 1343, 3.2e-16: 1235, 1.1e-15: 1114, 3.2e-15: 1014, 6.5e-15: 945, 1.0e-14: 905, 3.2e-14: 798, 1.0e-13: 691, 2.7e-13: 598, 6.7e-13: 516, 1.0e-12: 479, 1.8e-12: 423, 3.2e-12: 374, 5.4e-12: 327, 1.0e-11: 272, 3.2e-11: 170, 1.0e-10: 199.
- C2_CMA_INV ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.942000589748769e-10 s (10 rounds); fit c = -4730 ps; t_res (ps) at d (s): 1.0e-18: 4269, 3.2e-18: 4016, 1.0e-17: 3762, 1.8e-17: 3638, 3.2e-17: 3509, 1.0e-16: 3256, 1.8e-16: 3130, 3.6e-16: 2977, 5.3e-16: 2888, 1.0e-15: 2750, 4.1e-15: 2443, 7.5e-15: 2309, 3.2e-14: 1998, 1.0e-13: 1752, 1.8e-13: 1630, 3.2e-13: 1508, 5.7e-13: 1385, 1.0e-12: 1268, 1.7e-12: 1153, 3.2e-12: 1031, 5.3e-12: 928, 1.0e-11: 799, 3.2e-11: 571, 1.0e-10: 304.
- C2_CMA_INV tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.911578988262597e-10 s (10 rounds); fit c = -2942 ps; t_res (ps) at d (s): 1.0e-18: 2555, 2.1e-18: 2455, 3.2e-18: 2399, 1.0e-17: 2243, 3.2e-17: 2087, 9.4e-17: 1941, 1.3e-16: 1898, 3.2e-16: 1776, 1.0e-15: 1622, 1.8e-15: 1540, 3.2e-15: 1468, 8.5e-15: 1336, 3.2e-14: 1164, 1.0e-13: 1014, 3.4e-13: 857, 7.3e-13: 759, 1.0e-12: 719, 1.9e-12: 637, 3.2e-12: 572, 5.4e-12: 504, 1.0e-11: 429, 3.2e-11: 288, 1.0e-10: 253.
- C2_CMA_INV_2 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.243761722971711e-10 s (9 rounds); fit c = -1972 ps; t_res (ps) at d (s): 8.6e-19: 1616, 3.2e-18: 1503, 1.0e-17: 1404, 3.2e-17: 1304, 9.9e-17: 1205, 2.0e-16: 1144, 3.0e-16: 1108, 1.0e-15: 1005, 3.2e-15: 905, 1.0e-14: 806, 1.7e-14: 762, 2.1e-14: 741, 3.2e-14: 706, 1.0e-13: 606, 2.5e-13: 528, 6.4e-13: 448, 1.0e-12: 410, 1.8e-12: 362, 3.2e-12: 318, 5.3e-12: 278, 1.0e-11: 231, 3.2e-11: 147, 1.0e-10: 172.
- C2_CMA_INV_2 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.605569105096101e-10 s (12 rounds); fit c = -4340 ps; t_res (ps) at d (s): 1.2e-18: 3824, 3.2e-18: 3624, 1.1e-17: 3368, 3.2e-17: 3167, 1.1e-16: 2912, 2.4e-16: 2767, 3.6e-16: 2684, 1.0e-15: 2482, 3.3e-15: 2247, 5.2e-15: 2157, 1.0e-14: 2025, 3.2e-14: 1797, 9.8e-14: 1572, 3.2e-13: 1342, 4.9e-13: 1256, 1.0e-12: 1117, 1.7e-12: 1019, 3.2e-12: 898, 5.2e-12: 806, 1.0e-11: 688, 3.2e-11: 490, 1.0e-10: 263.
- C2_CMA_INV_2 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.681396173857743e-10 s (8 rounds); fit c = -2722 ps; t_res (ps) at d (s): 1.0e-18: 2297, 3.2e-18: 2157, 6.1e-18: 2078, 1.0e-17: 2017, 3.2e-17: 1877, 1.0e-16: 1737, 3.2e-16: 1597, 5.0e-16: 1540, 1.0e-15: 1457, 3.2e-15: 1316, 4.9e-15: 1263, 6.8e-15: 1223, 1.0e-14: 1176, 3.2e-14: 1037, 1.0e-13: 893, 3.2e-13: 759, 4.9e-13: 705, 8.9e-13: 637, 2.1e-12: 540, 3.2e-12: 492, 5.6e-12: 430, 1.0e-11: 368, 3.2e-11: 248, 1.0e-10: 220.
- C2_CMA_INV_4 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.243891299992589e-10 s (8 rounds); fit c = -1973 ps; t_res (ps) at d (s): 1.0e-18: 1603, 1.9e-18: 1548, 2.0e-18: 1541, 3.2e-18: 1503, 1.0e-17: 1403, 3.2e-17: 1304, 7.9e-17: 1224, 3.2e-16: 1106, 1.0e-15: 1006, 3.2e-15: 906, 1.3e-14: 785, 1.7e-14: 760, 3.2e-14: 706, 1.0e-13: 607, 2.4e-13: 533, 3.2e-13: 508, 6.3e-13: 450, 1.0e-12: 410, 1.8e-12: 362, 3.2e-12: 318, 5.3e-12: 277, 1.0e-11: 230, 3.2e-11: 146, 1.0e-10: 172.
- C2_CMA_INV_4 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.606051967945115e-10 s (8 rounds); fit c = -4340 ps; t_res (ps) at d (s): 1.0e-18: 3851, 2.3e-18: 3688, 3.2e-18: 3623, 1.0e-17: 3395, 3.2e-17: 3166, 1.0e-16: 2938, 2.1e-16: 2788, 3.2e-16: 2710, 1.0e-15: 2482, 2.1e-15: 2334, 3.1e-15: 2260, 1.0e-14: 2025, 3.2e-14: 1797, 5.0e-14: 1706, 1.0e-13: 1569, 3.2e-13: 1342, 4.4e-13: 1277, 1.0e-12: 1117, 1.6e-12: 1025, 3.2e-12: 898, 5.1e-12: 808, 1.0e-11: 688, 3.2e-11: 488, 1.0e-10: 262.
- C2_CMA_INV_4 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.681501468211542e-10 s (8 rounds); fit c = -2721 ps; t_res (ps) at d (s): 1.0e-18: 2297, 3.2e-18: 2157, 4.6e-18: 2111, 1.0e-17: 2017, 3.2e-17: 1877, 1.0e-16: 1737, 3.2e-16: 1597, 4.3e-16: 1560, 1.0e-15: 1457, 4.1e-15: 1284, 5.9e-15: 1241, 1.0e-14: 1176, 3.2e-14: 1037, 9.3e-14: 906, 3.2e-13: 759, 4.8e-13: 708, 8.8e-13: 639, 2.1e-12: 541, 3.2e-12: 492, 5.6e-12: 430, 1.0e-11: 367, 3.2e-11: 247, 1.0e-10: 220.
- C2_CMA_STD ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.240327789700535e-10 s (9 rounds); fit c = -3331 ps; t_res (ps) at d (s): 1.0e-18: 2813, 3.2e-18: 2642, 1.1e-17: 2452, 1.9e-17: 2374, 3.2e-17: 2301, 1.0e-16: 2130, 4.1e-16: 1921, 8.2e-16: 1818, 1.2e-15: 1758, 3.2e-15: 1619, 1.0e-14: 1449, 3.2e-14: 1278, 1.0e-13: 1107, 2.0e-13: 1004, 3.2e-13: 936, 5.9e-13: 842, 9.8e-13: 767, 2.2e-12: 650, 3.2e-12: 593, 5.7e-12: 506, 1.0e-11: 428, 3.2e-11: 304, 1.0e-10: 198.
- C2_CMA_STD ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.531297382698929e-10 s (9 rounds); fit c = -7254 ps; t_res (ps) at d (s): 5.5e-19: 6729, 6.4e-19: 6679, 1.0e-18: 6530, 3.2e-18: 6147, 1.0e-17: 5764, 1.9e-17: 5553, 3.9e-17: 5310, 5.9e-17: 5172, 1.0e-16: 4994, 3.2e-16: 4614, 1.0e-15: 4230, 3.2e-15: 3854, 1.0e-14: 3470, 3.2e-14: 3087, 9.5e-14: 2720, 3.2e-13: 2321, 4.9e-13: 2177, 1.0e-12: 1936, 1.7e-12: 1766, 3.2e-12: 1550, 5.2e-12: 1385, 1.0e-11: 1167, 3.2e-11: 837, 1.0e-10: 590.
- C2_CMA_STD tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.678010161339502e-10 s (12 rounds); fit c = -4675 ps; t_res (ps) at d (s): 1.0e-18: 4047, 3.2e-18: 3805, 1.0e-17: 3562, 3.2e-17: 3321, 1.0e-16: 3079, 1.4e-16: 3007, 2.9e-16: 2858, 4.3e-16: 2768, 8.8e-16: 2619, 1.3e-15: 2533, 3.2e-15: 2353, 1.0e-14: 2110, 3.2e-14: 1868, 1.0e-13: 1626, 2.6e-13: 1423, 6.5e-13: 1230, 1.0e-12: 1139, 1.8e-12: 1012, 3.2e-12: 896, 5.4e-12: 784, 1.0e-11: 659, 3.2e-11: 476, 1.0e-10: 330.
- C2_CMO_INV ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.940959041170624e-10 s (9 rounds); fit c = -1221 ps; t_res (ps) at d (s): 6.8e-19: 982, 1.0e-18: 961, 3.2e-18: 901, 1.0e-17: 840, 3.2e-17: 780, 8.9e-17: 726, 1.9e-16: 687, 2.8e-16: 665, 1.0e-15: 599, 3.2e-15: 538, 1.0e-14: 477, 3.2e-14: 416, 4.7e-14: 395, 1.0e-13: 355, 3.2e-13: 294, 1.2e-12: 222, 2.4e-12: 186, 5.9e-12: 140, 1.0e-11: 116, 3.2e-11: 71, 1.0e-10: 4.
- C2_CMO_INV ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.563284433942410e-10 s (12 rounds); fit c = -2511 ps; t_res (ps) at d (s): 1.0e-18: 2125, 3.2e-18: 1991, 4.3e-18: 1956, 8.6e-18: 1876, 1.3e-17: 1831, 3.2e-17: 1732, 1.0e-16: 1604, 3.2e-16: 1476, 1.0e-15: 1348, 3.2e-15: 1220, 1.1e-14: 1081, 3.2e-14: 964, 1.2e-13: 813, 2.5e-13: 734, 3.7e-13: 688, 7.6e-13: 607, 1.9e-12: 502, 3.2e-12: 446, 5.5e-12: 384, 1.0e-11: 317, 3.2e-11: 204, 1.0e-10: 110.
- C2_CMO_INV tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.846708161413944e-10 s (9 rounds); fit c = -1642 ps; t_res (ps) at d (s): 1.0e-18: 1336, 3.2e-18: 1252, 4.4e-18: 1228, 1.0e-17: 1170, 3.2e-17: 1087, 1.0e-16: 1005, 3.7e-16: 912, 9.3e-16: 845, 9.5e-16: 844, 9.5e-16: 844, 3.2e-15: 758, 1.0e-14: 675, 3.2e-14: 592, 1.0e-13: 509, 1.7e-13: 471, 3.2e-13: 426, 5.6e-13: 385, 9.5e-13: 346, 2.1e-12: 288, 3.2e-12: 259, 5.7e-12: 217, 1.0e-11: 179, 3.2e-11: 113, 1.0e-10: 41.
- C2_CMO_INV_2 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.885508881546260e-10 s (13 rounds); fit c = -1096 ps; t_res (ps) at d (s): 8.5e-19: 862, 3.2e-18: 800, 7.6e-18: 759, 3.2e-17: 692, 8.1e-17: 648, 1.6e-16: 614, 2.5e-16: 595, 1.0e-15: 530, 3.2e-15: 476, 8.3e-15: 430, 3.2e-14: 367, 8.9e-14: 318, 1.8e-13: 285, 2.7e-13: 266, 6.6e-13: 223, 1.1e-12: 201, 2.2e-12: 165, 3.2e-12: 149, 5.7e-12: 122, 1.0e-11: 99, 3.2e-11: 60, 1.0e-10: -7.
- C2_CMO_INV_2 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.434473374533651e-10 s (10 rounds); fit c = -2253 ps; t_res (ps) at d (s): 1.0e-18: 1888, 1.7e-18: 1838, 3.2e-18: 1774, 1.0e-17: 1660, 1.8e-17: 1601, 3.2e-17: 1545, 1.0e-16: 1430, 1.7e-16: 1377, 3.4e-16: 1308, 5.1e-16: 1267, 1.0e-15: 1201, 3.2e-15: 1086, 9.1e-15: 981, 3.2e-14: 857, 9.5e-14: 747, 1.9e-13: 677, 2.9e-13: 636, 6.8e-13: 549, 1.1e-12: 503, 2.2e-12: 427, 3.2e-12: 392, 5.8e-12: 331, 1.0e-11: 276, 3.2e-11: 176, 1.0e-10: 91.
- C2_CMO_INV_2 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.766343852592154e-10 s (13 rounds); fit c = -1475 ps; t_res (ps) at d (s): 1.0e-18: 1192, 3.2e-18: 1114, 1.0e-17: 1040, 3.2e-17: 967, 1.0e-16: 893, 1.9e-16: 853, 3.2e-16: 819, 1.0e-15: 746, 3.2e-15: 672, 7.0e-15: 621, 1.0e-14: 598, 3.2e-14: 524, 6.8e-14: 475, 1.0e-13: 450, 1.4e-13: 430, 2.0e-13: 404, 3.2e-13: 376, 6.0e-13: 335, 9.9e-13: 302, 2.2e-12: 251, 3.2e-12: 226, 5.7e-12: 188, 1.0e-11: 154, 3.2e-11: 97, 1.0e-10: 27.
- C2_CMO_INV_4 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.885514546786486e-10 s (13 rounds); fit c = -1096 ps; t_res (ps) at d (s): 8.2e-19: 864, 3.2e-18: 800, 8.4e-18: 754, 3.2e-17: 692, 8.5e-17: 645, 1.8e-16: 611, 2.7e-16: 591, 1.0e-15: 532, 3.2e-15: 476, 8.5e-15: 430, 3.2e-14: 367, 8.9e-14: 318, 1.8e-13: 285, 2.7e-13: 266, 6.6e-13: 223, 1.1e-12: 201, 2.2e-12: 165, 3.2e-12: 149, 5.7e-12: 122, 1.0e-11: 99, 3.2e-11: 60, 1.0e-10: -7.
- C2_CMO_INV_4 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.434611588646688e-10 s (13 rounds); fit c = -2258 ps; t_res (ps) at d (s): 1.0e-18: 1888, 3.2e-18: 1783, 1.0e-17: 1660, 3.2e-17: 1545, 1.0e-16: 1431, 1.4e-16: 1398, 3.2e-16: 1316, 1.0e-15: 1201, 3.2e-15: 1087, 8.7e-15: 986, 3.2e-14: 857, 9.1e-14: 752, 1.8e-13: 682, 2.7e-13: 641, 6.6e-13: 551, 1.1e-12: 504, 2.2e-12: 428, 3.2e-12: 392, 5.8e-12: 331, 1.0e-11: 276, 3.2e-11: 176, 1.0e-10: 91.
- C2_CMO_INV_4 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.766407784568630e-10 s (12 rounds); fit c = -1473 ps; t_res (ps) at d (s): 1.0e-18: 1188, 1.9e-18: 1148, 3.2e-18: 1114, 1.0e-17: 1040, 1.9e-17: 1000, 3.8e-17: 955, 5.7e-17: 929, 1.0e-16: 893, 3.2e-16: 820, 5.4e-16: 785, 1.0e-15: 746, 3.2e-15: 672, 6.5e-15: 626, 1.0e-14: 598, 3.2e-14: 524, 6.5e-14: 478, 1.3e-13: 433, 2.0e-13: 406, 3.2e-13: 376, 5.9e-13: 336, 9.8e-13: 303, 2.2e-12: 251, 3.2e-12: 226, 5.7e-12: 188, 1.0e-11: 154, 3.2e-11: 97, 1.0e-10: 27.
- C2_CMO_STD ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.935492894968624e-10 s (9 rounds); fit c = -1601 ps; t_res (ps) at d (s): 1.0e-18: 2474, 3.2e-18: 2363, 5.3e-18: 2314, 1.0e-17: 2251, 3.2e-17: 2138, 1.0e-16: 2025, 3.2e-16: 1912, 6.6e-16: 1840, 1.0e-15: 1799, 3.2e-15: 1686, 7.1e-15: 1606, 1.0e-14: 1573, 3.2e-14: 1460, 7.8e-14: 1371, 1.7e-13: 1296, 2.6e-13: 1254, 6.5e-13: 1162, 1.0e-12: 1118, 1.8e-12: 1057, 3.2e-12: 998, 5.3e-12: 940, 1.0e-11: 862, 3.2e-11: 665, 1.0e-10: 283.
- C2_CMO_STD ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 6.939451784917379e-10 s (11 rounds); fit c = -3205 ps; t_res (ps) at d (s): 1.0e-18: 5687, 2.4e-18: 5504, 3.2e-18: 5441, 1.0e-17: 5195, 2.4e-17: 5010, 2.8e-17: 4974, 1.0e-16: 4702, 2.4e-16: 4514, 1.0e-15: 4209, 3.2e-15: 3949, 4.3e-15: 3886, 1.0e-14: 3716, 3.2e-14: 3469, 4.4e-14: 3399, 8.8e-14: 3250, 1.3e-13: 3163, 3.2e-13: 2976, 5.2e-13: 2867, 9.2e-13: 2747, 2.1e-12: 2566, 3.2e-12: 2473, 5.6e-12: 2341, 1.0e-11: 2202, 3.2e-11: 1868, 1.0e-10: 1345.
- C2_CMO_STD tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.356884768396158e-10 s (11 rounds); fit c = -2131 ps; t_res (ps) at d (s): 1.0e-18: 3529, 3.2e-18: 3373, 1.0e-17: 3216, 1.4e-17: 3172, 3.2e-17: 3059, 1.0e-16: 2903, 1.4e-16: 2858, 3.2e-16: 2746, 1.0e-15: 2590, 1.4e-15: 2544, 3.2e-15: 2433, 1.0e-14: 2276, 1.4e-14: 2228, 2.9e-14: 2131, 4.4e-14: 2075, 1.0e-13: 1963, 3.2e-13: 1805, 4.4e-13: 1761, 8.3e-13: 1673, 2.0e-12: 1549, 3.2e-12: 1483, 5.5e-12: 1398, 1.0e-11: 1301, 3.2e-11: 1056, 1.0e-10: 637.
- C2_CSU_2XW ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.478533307825587e-10 s (12 rounds); fit c = -893 ps; t_res (ps) at d (s): 1.3e-18: 795, 3.2e-18: 759, 1.3e-17: 701, 2.6e-17: 673, 3.9e-17: 656, 4.5e-17: 650, 1.0e-16: 618, 3.6e-16: 565, 7.4e-16: 535, 1.1e-15: 519, 3.2e-15: 477, 1.0e-14: 429, 3.2e-14: 382, 1.0e-13: 335, 2.3e-13: 301, 3.2e-13: 288, 6.2e-13: 260, 1.0e-12: 240, 1.8e-12: 216, 3.2e-12: 193, 5.3e-12: 170, 1.0e-11: 142, 3.2e-11: 78, 1.0e-10: 323.
- C2_CSU_2XW ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 5.241956741956823e-10 s (12 rounds); fit c = -1793 ps; t_res (ps) at d (s): 1.0e-18: 1743, 2.5e-18: 1659, 3.4e-18: 1632, 1.0e-17: 1539, 3.2e-17: 1441, 4.8e-17: 1406, 5.1e-17: 1401, 1.0e-16: 1344, 3.2e-16: 1266, 1.3e-15: 1133, 3.2e-15: 1055, 1.0e-14: 956, 3.2e-14: 859, 1.3e-13: 740, 3.2e-13: 664, 5.2e-13: 622, 9.1e-13: 574, 2.1e-12: 504, 3.2e-12: 469, 5.6e-12: 420, 1.0e-11: 370, 3.2e-11: 262, 1.0e-10: 104.
- C2_CSU_2XW tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.415333922221274e-10 s (9 rounds); fit c = -1179 ps; t_res (ps) at d (s): 1.0e-18: 1104, 3.2e-18: 1042, 9.1e-18: 984, 1.8e-17: 946, 2.7e-17: 924, 1.0e-16: 853, 3.2e-16: 789, 1.0e-15: 725, 2.8e-15: 670, 1.0e-14: 599, 3.2e-14: 535, 1.0e-13: 472, 2.8e-13: 414, 6.7e-13: 366, 1.0e-12: 345, 1.8e-12: 311, 3.2e-12: 281, 5.4e-12: 251, 1.0e-11: 215, 3.2e-11: 138, 1.0e-10: 4.
- C2_CSU_INV ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.605430502591638e-10 s (8 rounds); fit c = -1111 ps; t_res (ps) at d (s): 1.0e-18: 965, 3.2e-18: 907, 1.0e-17: 850, 1.7e-17: 823, 3.8e-17: 783, 6.0e-17: 761, 1.0e-16: 735, 3.2e-16: 676, 1.0e-15: 620, 3.2e-15: 563, 1.0e-14: 505, 3.2e-14: 448, 1.0e-13: 390, 2.7e-13: 340, 6.6e-13: 295, 1.1e-12: 271, 2.2e-12: 233, 3.2e-12: 216, 5.8e-12: 185, 1.0e-11: 156, 3.2e-11: 82, 1.0e-10: 220.
- C2_CSU_INV ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.412396363364659e-10 s (9 rounds); fit c = -2217 ps; t_res (ps) at d (s): 5.6e-19: 2147, 1.0e-18: 2086, 3.6e-18: 1953, 1.0e-17: 1847, 3.2e-17: 1728, 1.0e-16: 1609, 3.2e-16: 1490, 4.4e-16: 1456, 8.7e-16: 1384, 1.3e-15: 1342, 3.2e-15: 1251, 1.0e-14: 1131, 3.2e-14: 1012, 1.0e-13: 893, 1.9e-13: 829, 3.2e-13: 773, 5.8e-13: 711, 9.7e-13: 657, 2.1e-12: 574, 3.2e-12: 533, 5.7e-12: 473, 1.0e-11: 414, 3.2e-11: 287, 1.0e-10: 88.
- C2_CSU_INV tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.219883849294306e-10 s (10 rounds); fit c = -1474 ps; t_res (ps) at d (s): 1.2e-18: 1316, 3.2e-18: 1248, 1.0e-17: 1171, 3.2e-17: 1093, 5.4e-17: 1057, 1.0e-16: 1015, 3.2e-16: 938, 5.5e-16: 901, 1.1e-15: 854, 1.7e-15: 826, 3.3e-15: 779, 5.0e-15: 751, 1.0e-14: 705, 3.2e-14: 627, 1.0e-13: 549, 3.7e-13: 460, 7.6e-13: 411, 1.9e-12: 348, 3.2e-12: 315, 5.5e-12: 278, 1.0e-11: 236, 3.2e-11: 147, 1.0e-10: -21.
- C2_CSU_INV_2 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.433913639091814e-10 s (11 rounds); fit c = -1029 ps; t_res (ps) at d (s): 1.0e-18: 876, 1.9e-18: 847, 3.2e-18: 823, 1.0e-17: 771, 2.0e-17: 739, 3.2e-17: 718, 1.0e-16: 665, 2.7e-16: 620, 5.9e-16: 584, 9.2e-16: 563, 1.9e-15: 530, 2.9e-15: 511, 1.0e-14: 454, 3.2e-14: 401, 1.0e-13: 348, 2.7e-13: 301, 6.7e-13: 260, 1.1e-12: 239, 2.2e-12: 205, 3.2e-12: 189, 5.8e-12: 161, 1.0e-11: 134, 3.2e-11: 59, 1.0e-10: 195.
- C2_CSU_INV_2 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.087082341949071e-10 s (10 rounds); fit c = -2054 ps; t_res (ps) at d (s): 1.0e-18: 1896, 3.2e-18: 1788, 1.1e-17: 1669, 2.0e-17: 1612, 3.2e-17: 1569, 1.0e-16: 1460, 3.2e-16: 1342, 4.7e-16: 1312, 9.5e-16: 1244, 1.4e-15: 1205, 3.2e-15: 1130, 1.0e-14: 1020, 3.2e-14: 911, 1.0e-13: 801, 1.4e-13: 770, 3.2e-13: 691, 5.3e-13: 641, 9.2e-13: 589, 2.1e-12: 510, 3.2e-12: 471, 5.6e-12: 417, 1.0e-11: 362, 3.2e-11: 246, 1.0e-10: 16.
- C2_CSU_INV_2 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.996352467531037e-10 s (8 rounds); fit c = -1364 ps; t_res (ps) at d (s): 8.5e-19: 1215, 3.2e-18: 1133, 1.0e-17: 1061, 3.2e-17: 990, 1.0e-16: 919, 2.2e-16: 871, 3.2e-16: 848, 4.3e-16: 828, 6.5e-16: 803, 1.0e-15: 777, 3.2e-15: 705, 1.0e-14: 634, 3.2e-14: 562, 4.3e-14: 543, 1.0e-13: 491, 3.2e-13: 419, 4.3e-13: 399, 8.3e-13: 360, 2.0e-12: 305, 3.2e-12: 277, 5.5e-12: 243, 1.0e-11: 205, 3.2e-11: 122, 1.0e-10: 261.
- C2_CSU_INV_4 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.432976667024167e-10 s (10 rounds); fit c = -1029 ps; t_res (ps) at d (s): 1.0e-18: 877, 3.2e-18: 824, 1.0e-17: 771, 1.5e-17: 753, 3.2e-17: 718, 1.0e-16: 665, 3.2e-16: 613, 1.0e-15: 560, 1.7e-15: 534, 3.6e-15: 501, 5.5e-15: 482, 1.0e-14: 454, 3.2e-14: 401, 1.0e-13: 348, 3.7e-13: 288, 7.6e-13: 254, 1.2e-12: 235, 2.3e-12: 203, 3.2e-12: 189, 5.8e-12: 160, 1.0e-11: 134, 3.2e-11: 60, 1.0e-10: 195.
- C2_CSU_INV_4 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.085400810834807e-10 s (9 rounds); fit c = -2056 ps; t_res (ps) at d (s): 1.0e-18: 1899, 3.2e-18: 1789, 1.0e-17: 1679, 3.1e-17: 1570, 3.5e-17: 1561, 1.0e-16: 1460, 3.2e-16: 1350, 1.0e-15: 1239, 1.7e-15: 1193, 3.2e-15: 1132, 1.0e-14: 1022, 3.2e-14: 911, 1.3e-13: 779, 3.2e-13: 691, 5.2e-13: 644, 1.0e-12: 581, 1.7e-12: 531, 3.2e-12: 472, 5.2e-12: 424, 1.0e-11: 363, 3.2e-11: 246, 1.0e-10: 16.
- C2_CSU_INV_4 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.995179768125308e-10 s (9 rounds); fit c = -1364 ps; t_res (ps) at d (s): 1.0e-18: 1204, 1.5e-18: 1181, 3.2e-18: 1133, 1.0e-17: 1062, 3.2e-17: 990, 1.0e-16: 919, 1.4e-16: 898, 1.6e-16: 892, 3.2e-16: 848, 9.2e-16: 782, 1.9e-15: 735, 2.9e-15: 710, 1.0e-14: 634, 3.2e-14: 562, 1.0e-13: 491, 1.6e-13: 462, 3.2e-13: 419, 5.5e-13: 385, 9.4e-13: 352, 2.1e-12: 302, 3.2e-12: 277, 5.6e-12: 242, 1.0e-11: 205, 3.2e-11: 122, 1.0e-10: 261.
- C2_CSU_STD ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.634596683095116e-10 s (9 rounds); fit c = -1987 ps; t_res (ps) at d (s): 1.0e-18: 1952, 3.2e-18: 1842, 1.0e-17: 1732, 1.6e-17: 1686, 1.7e-17: 1681, 3.2e-17: 1673, 1.0e-16: 1529, 3.2e-16: 1409, 4.5e-16: 1375, 1.0e-15: 1296, 3.2e-15: 1186, 1.0e-14: 1075, 3.1e-14: 969, 1.0e-13: 856, 3.2e-13: 747, 4.2e-13: 719, 1.0e-12: 637, 1.6e-12: 593, 3.2e-12: 531, 5.1e-12: 492, 1.0e-11: 443, 3.2e-11: 375, 1.0e-10: 282.
- C2_CSU_STD ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.639600668791156e-10 s (8 rounds); fit c = -3898 ps; t_res (ps) at d (s): 1.0e-18: 4240, 3.2e-18: 4013, 5.3e-18: 3911, 6.9e-18: 3861, 1.0e-17: 3787, 3.2e-17: 3560, 1.0e-16: 3334, 3.2e-16: 3107, 6.9e-16: 2954, 1.0e-15: 2880, 1.4e-15: 2817, 2.1e-15: 2738, 3.2e-15: 2654, 1.0e-14: 2430, 3.2e-14: 2202, 1.0e-13: 1975, 1.5e-13: 1898, 3.2e-13: 1748, 5.4e-13: 1643, 1.0e-12: 1521, 1.7e-12: 1416, 3.2e-12: 1297, 5.2e-12: 1204, 1.0e-11: 1092, 3.2e-11: 916, 1.0e-10: 758.
- C2_CSU_STD tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.319460186723239e-10 s (10 rounds); fit c = -2618 ps; t_res (ps) at d (s): 1.3e-18: 2675, 3.7e-18: 2537, 6.2e-18: 2473, 6.3e-18: 2471, 7.1e-18: 2455, 7.1e-18: 2455, 1.0e-17: 2411, 3.2e-17: 2263, 1.0e-16: 2114, 3.2e-16: 1966, 8.3e-16: 1843, 1.7e-15: 1753, 2.5e-15: 1701, 1.0e-14: 1522, 3.2e-14: 1374, 1.3e-13: 1190, 3.2e-13: 1077, 5.2e-13: 1012, 1.0e-12: 929, 1.7e-12: 861, 3.2e-12: 786, 5.2e-12: 729, 1.0e-11: 661, 3.2e-11: 558, 1.0e-10: 448.
- C2_CVB_INV ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 8.163454585101196e-11 s (12 rounds); fit c = -1882 ps; t_res (ps) at d (s): 1.0e-18: 1301, 3.2e-18: 1296, 1.0e-17: 1283, 3.2e-17: 1239, 1.0e-16: 1215, 1.6e-16: 1169, 3.2e-16: 1120, 1.0e-15: 1019, 3.2e-15: 921, 1.0e-14: 825, 3.2e-14: 729, 1.2e-13: 616, 3.2e-13: 537, 5.1e-13: 496, 1.0e-12: 441, 1.7e-12: 397, 3.2e-12: 344, 5.2e-12: 302, 1.0e-11: 248, 3.2e-11: 144, 1.0e-10: 111.
- C2_CVB_INV ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.911106837815080e-10 s (8 rounds); fit c = -3931 ps; t_res (ps) at d (s): 1.0e-18: 3687, 3.2e-18: 3472, 1.1e-17: 3242, 3.2e-17: 3048, 1.0e-16: 2837, 3.2e-16: 2625, 1.1e-15: 2389, 2.3e-15: 2261, 3.5e-15: 2186, 1.0e-14: 1992, 3.2e-14: 1780, 1.0e-13: 1569, 3.9e-13: 1321, 7.8e-13: 1192, 2.0e-12: 1023, 3.2e-12: 935, 5.5e-12: 834, 1.0e-11: 723, 3.2e-11: 508, 1.0e-10: 232.
- C2_CVB_INV tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.188738916001828e-10 s (7 rounds); fit c = -2533 ps; t_res (ps) at d (s): 1.0e-18: 2254, 3.2e-18: 2121, 1.0e-17: 1988, 3.2e-17: 1855, 1.0e-16: 1723, 1.5e-16: 1674, 3.2e-16: 1590, 1.0e-15: 1457, 3.2e-15: 1325, 1.0e-14: 1191, 3.5e-14: 1048, 1.0e-13: 926, 3.2e-13: 793, 4.3e-13: 758, 1.0e-12: 660, 1.6e-12: 605, 3.2e-12: 526, 5.1e-12: 471, 1.0e-11: 394, 3.2e-11: 253, 1.0e-10: 152.
- C2_CVB_INV_2 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 7.116366178529782e-11 s (11 rounds); fit c = -1715 ps; t_res (ps) at d (s): 1.0e-18: 1463, 3.2e-18: 1374, 1.0e-17: 1285, 2.2e-17: 1226, 3.2e-17: 1197, 1.0e-16: 1109, 2.3e-16: 1040, 3.2e-16: 1017, 4.7e-16: 990, 7.1e-16: 959, 1.0e-15: 933, 1.4e-15: 906, 2.1e-15: 874, 3.2e-15: 844, 1.0e-14: 756, 3.2e-14: 668, 1.0e-13: 580, 3.1e-13: 494, 7.0e-13: 430, 1.0e-12: 403, 1.9e-12: 354, 3.2e-12: 314, 5.4e-12: 273, 1.0e-11: 228, 3.2e-11: -15, 1.0e-10: 96.
- C2_CVB_INV_2 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.710671221635418e-10 s (9 rounds); fit c = -3644 ps; t_res (ps) at d (s): 1.0e-18: 3407, 3.2e-18: 3211, 1.0e-17: 3015, 1.9e-17: 2909, 2.1e-17: 2890, 3.2e-17: 2819, 1.3e-16: 2577, 2.7e-16: 2449, 4.1e-16: 2380, 1.0e-15: 2230, 3.2e-15: 2036, 1.0e-14: 1839, 3.3e-14: 1634, 1.0e-13: 1447, 3.2e-13: 1251, 4.2e-13: 1201, 8.2e-13: 1090, 2.0e-12: 938, 3.2e-12: 860, 5.5e-12: 765, 1.0e-11: 665, 3.2e-11: 470, 1.0e-10: 203.
- C2_CVB_INV_2 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.052523628936949e-10 s (7 rounds); fit c = -2338 ps; t_res (ps) at d (s): 1.0e-18: 2079, 2.7e-18: 1971, 1.0e-17: 1833, 3.2e-17: 1710, 1.0e-16: 1587, 3.2e-16: 1465, 1.0e-15: 1340, 3.2e-15: 1219, 1.0e-14: 1097, 3.2e-14: 975, 1.2e-13: 833, 3.2e-13: 729, 5.1e-13: 678, 9.0e-13: 617, 2.1e-12: 528, 3.2e-12: 484, 5.6e-12: 423, 1.0e-11: 362, 3.2e-11: 237, 1.0e-10: 132.
- C2_CVB_INV_4 ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 7.119636611095368e-11 s (9 rounds); fit c = -1719 ps; t_res (ps) at d (s): 1.0e-18: 1464, 3.2e-18: 1375, 4.9e-18: 1343, 9.9e-18: 1288, 1.5e-17: 1256, 3.2e-17: 1199, 1.0e-16: 1110, 3.2e-16: 1021, 1.0e-15: 933, 2.7e-15: 858, 1.0e-14: 756, 3.2e-14: 668, 1.0e-13: 579, 2.7e-13: 502, 6.6e-13: 434, 1.0e-12: 402, 1.8e-12: 355, 3.2e-12: 314, 5.4e-12: 274, 1.0e-11: 228, 3.2e-11: -15, 1.0e-10: 96.
- C2_CVB_INV_4 ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.711423369143916e-10 s (10 rounds); fit c = -3656 ps; t_res (ps) at d (s): 1.0e-18: 3412, 3.2e-18: 3215, 1.0e-17: 3019, 1.5e-17: 2945, 3.1e-17: 2827, 4.6e-17: 2757, 5.4e-17: 2732, 1.0e-16: 2626, 3.2e-16: 2429, 1.0e-15: 2233, 3.8e-15: 2005, 1.0e-14: 1841, 3.2e-14: 1644, 1.0e-13: 1447, 3.5e-13: 1234, 7.4e-13: 1106, 1.0e-12: 1055, 1.9e-12: 944, 3.2e-12: 859, 5.4e-12: 767, 1.0e-11: 664, 3.2e-11: 469, 1.0e-10: 203.
- C2_CVB_INV_4 tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.053006422450157e-10 s (16 rounds); fit c = -2338 ps; t_res (ps) at d (s): 6.5e-19: 2124, 1.0e-18: 2078, 1.5e-18: 2033, 2.4e-18: 1984, 1.0e-17: 1832, 1.7e-17: 1779, 2.2e-17: 1752, 3.2e-17: 1712, 4.3e-17: 1678, 9.6e-17: 1583, 1.5e-16: 1540, 3.1e-16: 1467, 4.6e-16: 1422, 1.0e-15: 1342, 3.2e-15: 1220, 1.0e-14: 1097, 3.2e-14: 974, 7.1e-14: 889, 1.0e-13: 851, 3.2e-13: 728, 4.6e-13: 688, 8.5e-13: 622, 2.0e-12: 530, 3.2e-12: 483, 5.6e-12: 423, 1.0e-11: 361, 3.2e-11: 239, 1.0e-10: 132.
- C2_CVB_STD ff: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 7.491512431259260e-11 s (7 rounds); fit c = -2635 ps; t_res (ps) at d (s): 1.0e-18: 2455, 1.4e-18: 2415, 3.2e-18: 2314, 1.0e-17: 2173, 3.2e-17: 2031, 1.0e-16: 1889, 3.2e-16: 1747, 7.2e-16: 1646, 1.0e-15: 1605, 3.2e-15: 1464, 1.0e-14: 1322, 3.2e-14: 1180, 5.3e-14: 1116, 5.9e-14: 1102, 1.0e-13: 1038, 3.7e-13: 875, 1.0e-12: 756, 1.5e-12: 703, 3.2e-12: 620, 5.1e-12: 568, 1.0e-11: 502, 3.2e-11: 419, 1.0e-10: 319.
- C2_CVB_STD ss: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.782345434982695e-10 s (8 rounds); fit c = -5351 ps; t_res (ps) at d (s): 1.0e-18: 5475, 3.6e-18: 5138, 1.0e-17: 4872, 3.2e-17: 4571, 1.0e-16: 4270, 3.6e-16: 3936, 1.0e-15: 3667, 2.7e-15: 3412, 1.0e-14: 3065, 3.2e-14: 2763, 1.2e-13: 2422, 3.2e-13: 2161, 5.1e-13: 2037, 1.0e-12: 1860, 1.7e-12: 1725, 3.2e-12: 1563, 5.2e-12: 1438, 1.0e-11: 1280, 3.2e-11: 1040, 1.0e-10: 850.
- C2_CVB_STD tt: from A=0, B=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.110518881140882e-10 s (10 rounds); fit c = -3527 ps; t_res (ps) at d (s): 1.1e-18: 3430, 2.3e-18: 3311, 3.5e-18: 3239, 1.0e-17: 3063, 3.2e-17: 2869, 1.0e-16: 2675, 3.3e-16: 2473, 1.0e-15: 2284, 3.2e-15: 2093, 1.0e-14: 1898, 3.5e-14: 1687, 1.0e-13: 1509, 3.2e-13: 1315, 4.3e-13: 1265, 8.2e-13: 1155, 2.0e-12: 1008, 3.2e-12: 933, 5.5e-12: 846, 1.0e-11: 761, 3.2e-11: 627, 1.0e-10: 503.
- C2_RSTN_INV ff: from A=0, B=1, RN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.177903612629280e-10 s (11 rounds); fit c = -1215 ps; t_res (ps) at d (s): 1.0e-18: 1235, 2.0e-18: 1193, 3.2e-18: 1167, 1.0e-17: 1100, 2.0e-17: 1058, 2.5e-17: 1046, 1.0e-16: 964, 2.5e-16: 909, 8.4e-16: 838, 8.6e-16: 836, 8.6e-16: 836, 3.2e-15: 760, 1.0e-14: 693, 3.2e-14: 625, 1.0e-13: 557, 1.8e-13: 523, 3.2e-13: 489, 5.7e-13: 454, 9.6e-13: 423, 2.1e-12: 375, 3.2e-12: 351, 5.7e-12: 315, 1.0e-11: 279, 3.2e-11: 198, 1.0e-10: 26.
- C2_RSTN_INV ss: from A=0, B=1, RN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.740944506111687e-10 s (9 rounds); fit c = -2437 ps; t_res (ps) at d (s): 7.2e-19: 2736, 1.0e-18: 2695, 3.2e-18: 2553, 1.0e-17: 2411, 3.2e-17: 2269, 1.0e-16: 2126, 1.6e-16: 2069, 3.2e-16: 1983, 4.8e-16: 1933, 1.0e-15: 1842, 3.2e-15: 1700, 1.0e-14: 1557, 3.2e-14: 1415, 1.0e-13: 1273, 3.2e-13: 1127, 7.2e-13: 1029, 1.0e-12: 988, 1.9e-12: 909, 3.2e-12: 844, 5.4e-12: 776, 1.0e-11: 698, 3.2e-11: 546, 1.0e-10: 359.
- C2_RSTN_INV tt: from A=0, B=1, RN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.025038829757690e-10 s (7 rounds); fit c = -1621 ps; t_res (ps) at d (s): 1.0e-18: 1707, 3.2e-18: 1615, 1.2e-17: 1509, 3.2e-17: 1431, 1.0e-16: 1339, 3.2e-16: 1246, 1.0e-15: 1154, 3.2e-15: 1061, 1.0e-14: 969, 3.2e-14: 877, 5.5e-14: 832, 1.0e-13: 785, 3.2e-13: 692, 4.5e-13: 665, 8.4e-13: 614, 2.0e-12: 543, 3.2e-12: 506, 5.5e-12: 460, 1.0e-11: 410, 3.2e-11: 307, 1.0e-10: 149.
- C2_SETN_INV ff: from A=0, B=1, SN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.728382317991928e-10 s (16 rounds); fit c = -1222 ps; t_res (ps) at d (s): 1.0e-18: 1079, 1.5e-18: 1061, 3.2e-18: 1025, 9.7e-18: 966, 1.3e-17: 951, 2.7e-17: 910, 2.9e-17: 907, 1.0e-16: 854, 3.2e-16: 776, 1.0e-15: 712, 3.2e-15: 648, 1.1e-14: 579, 3.2e-14: 520, 1.2e-13: 447, 2.4e-13: 407, 3.7e-13: 384, 7.6e-13: 343, 1.9e-12: 290, 3.2e-12: 262, 5.5e-12: 230, 1.0e-11: 194, 3.2e-11: 115, 1.0e-10: -25.
- C2_SETN_INV ss: from A=0, B=1, SN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.688540553093044e-10 s (6 rounds); fit c = -2455 ps; t_res (ps) at d (s): 1.0e-18: 2396, 3.2e-18: 2250, 1.0e-17: 2056, 1.5e-17: 2062, 3.2e-17: 1927, 1.0e-16: 1845, 3.2e-16: 1711, 1.0e-15: 1577, 3.2e-15: 1444, 6.0e-15: 1370, 1.0e-14: 1310, 3.2e-14: 1177, 1.0e-13: 1043, 4.0e-13: 882, 7.9e-13: 803, 2.0e-12: 696, 3.2e-12: 639, 5.5e-12: 574, 1.0e-11: 502, 3.2e-11: 359, 1.0e-10: 170.
- C2_SETN_INV tt: from A=0, B=1, SN=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.396871152577198e-10 s (13 rounds); fit c = -1619 ps; t_res (ps) at d (s): 1.1e-18: 1508, 4.2e-18: 1397, 1.0e-17: 1337, 3.2e-17: 1251, 1.0e-16: 1164, 1.6e-16: 1130, 3.4e-16: 1072, 5.2e-16: 1041, 1.0e-15: 991, 3.2e-15: 904, 1.0e-14: 817, 3.2e-14: 730, 1.0e-13: 643, 3.9e-13: 540, 7.8e-13: 487, 2.0e-12: 417, 3.2e-12: 380, 5.5e-12: 337, 1.0e-11: 290, 3.2e-11: 191, 1.0e-10: 6.
- C3_CSU_INV ff: from A=0, B=1, C=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.108486465753514e-10 s (10 rounds); fit c = -1032 ps; t_res (ps) at d (s): 1.0e-18: 945, 3.2e-18: 892, 1.0e-17: 836, 3.2e-17: 781, 7.8e-17: 739, 3.2e-16: 672, 7.8e-16: 629, 3.2e-15: 563, 8.2e-15: 517, 3.2e-14: 453, 8.6e-14: 406, 1.7e-13: 372, 2.6e-13: 353, 6.5e-13: 309, 1.0e-12: 286, 2.2e-12: 249, 3.2e-12: 232, 5.7e-12: 202, 1.0e-11: 173, 3.2e-11: 106, 1.0e-10: -5.
- C3_CSU_INV ss: from A=0, B=1, C=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.585571210915594e-10 s (9 rounds); fit c = -2061 ps; t_res (ps) at d (s): 1.0e-18: 2045, 3.2e-18: 1951, 1.0e-17: 1836, 3.2e-17: 1722, 1.0e-16: 1605, 2.1e-16: 1535, 3.1e-16: 1495, 1.0e-15: 1379, 3.2e-15: 1264, 1.0e-14: 1151, 3.8e-14: 1018, 1.0e-13: 921, 3.2e-13: 806, 4.3e-13: 776, 8.2e-13: 711, 2.0e-12: 622, 3.2e-12: 576, 5.5e-12: 519, 1.0e-11: 457, 3.2e-11: 331, 1.0e-10: 175.
- C3_CSU_INV tt: from A=0, B=1, C=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.914971579810050e-10 s (11 rounds); fit c = -1373 ps; t_res (ps) at d (s): 7.4e-19: 1330, 1.0e-18: 1310, 3.2e-18: 1236, 1.0e-17: 1161, 3.2e-17: 1087, 7.2e-17: 1034, 1.0e-16: 1013, 1.5e-16: 986, 2.3e-16: 956, 3.2e-16: 937, 1.0e-15: 864, 3.2e-15: 790, 6.7e-15: 741, 1.0e-14: 715, 3.2e-14: 641, 6.7e-14: 592, 1.0e-13: 566, 1.3e-13: 547, 2.0e-13: 521, 3.2e-13: 492, 5.9e-13: 451, 9.9e-13: 418, 2.2e-12: 366, 3.2e-12: 341, 5.7e-12: 302, 1.0e-11: 263, 3.2e-11: 176, 1.0e-10: 43.
- C4_CMA_INV ff: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.824927456274998e-10 s (13 rounds); fit c = -2346 ps; t_res (ps) at d (s): 1.0e-18: 1824, 4.1e-18: 1809, 1.0e-17: 2021, 3.2e-17: 1817, 4.3e-17: 1726, 8.5e-17: 1696, 8.7e-17: 1688, 9.1e-17: 1656, 9.1e-17: 1656, 3.2e-16: 1541, 1.0e-15: 1420, 3.2e-15: 1295, 1.0e-14: 1170, 3.9e-14: 1022, 1.0e-13: 920, 3.2e-13: 794, 4.3e-13: 761, 8.2e-13: 690, 2.0e-12: 592, 3.2e-12: 541, 5.5e-12: 478, 1.0e-11: 410, 3.2e-11: 269, 1.0e-10: 16.
- C4_CMA_INV ss: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.982906608618895e-10 s (7 rounds); fit c = -5375 ps; t_res (ps) at d (s): 1.0e-18: 5345, 3.2e-18: 5050, 1.0e-17: 4752, 3.2e-17: 4455, 1.0e-16: 4158, 3.0e-16: 3872, 1.0e-15: 3563, 3.2e-15: 3269, 1.0e-14: 2968, 3.2e-14: 2671, 1.1e-13: 2348, 3.2e-13: 2075, 5.0e-13: 1956, 1.0e-12: 1777, 1.7e-12: 1643, 3.2e-12: 1478, 5.2e-12: 1347, 1.0e-11: 1176, 3.2e-11: 868, 1.0e-10: 527.
- C4_CMA_INV tt: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.452939856943183e-10 s (15 rounds); fit c = -3318 ps; t_res (ps) at d (s): 1.2e-18: 3144, 1.9e-18: 3074, 3.2e-18: 3001, 4.5e-18: 2944, 7.2e-18: 2871, 1.0e-17: 2818, 1.5e-17: 2752, 1.5e-17: 2751, 3.2e-17: 2637, 7.2e-17: 2494, 1.1e-16: 2433, 3.2e-16: 2279, 1.0e-15: 2099, 3.2e-15: 1919, 1.0e-14: 1738, 3.2e-14: 1557, 1.1e-13: 1362, 3.2e-13: 1195, 5.0e-13: 1123, 8.9e-13: 1031, 2.1e-12: 898, 3.2e-12: 830, 5.6e-12: 738, 1.0e-11: 644, 3.2e-11: 450, 1.0e-10: 198.
- C4_CMO_INV ff: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 1.659795229973019e-10 s (9 rounds); fit c = -1285 ps; t_res (ps) at d (s): 1.0e-18: 1064, 1.8e-18: 1027, 3.2e-18: 995, 1.0e-17: 930, 3.2e-17: 865, 1.0e-16: 800, 1.7e-16: 771, 2.1e-16: 759, 3.2e-16: 736, 1.0e-15: 671, 2.2e-15: 625, 3.2e-15: 606, 4.6e-15: 585, 6.9e-15: 562, 1.0e-14: 540, 3.2e-14: 475, 1.0e-13: 410, 3.7e-13: 335, 7.6e-13: 294, 1.9e-12: 241, 3.2e-12: 213, 5.5e-12: 185, 1.0e-11: 156, 3.2e-11: 108, 1.0e-10: 39.
- C4_CMO_INV ss: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 4.282296660842821e-10 s (13 rounds); fit c = -2657 ps; t_res (ps) at d (s): 1.0e-18: 1836, 1.5e-18: 2296, 3.2e-18: 2267, 1.0e-17: 2065, 1.5e-17: 2020, 3.1e-17: 1929, 4.7e-17: 1877, 1.0e-16: 1788, 3.2e-16: 1627, 1.0e-15: 1512, 2.3e-15: 1415, 3.2e-15: 1379, 1.0e-14: 1236, 2.4e-14: 1132, 4.8e-14: 1048, 7.3e-14: 998, 1.0e-13: 960, 3.2e-13: 821, 4.6e-13: 774, 8.6e-13: 700, 2.0e-12: 594, 3.2e-12: 540, 5.6e-12: 472, 1.0e-11: 405, 3.2e-11: 292, 1.0e-10: 189.
- C4_CMO_INV tt: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.551053432232083e-10 s (12 rounds); fit c = -1729 ps; t_res (ps) at d (s): 7.5e-19: 1547, 3.2e-18: 1394, 1.0e-17: 1299, 1.6e-17: 1263, 3.2e-17: 1209, 1.0e-16: 1116, 1.7e-16: 1077, 3.2e-16: 1031, 1.0e-15: 944, 1.5e-15: 910, 3.1e-15: 856, 4.7e-15: 824, 9.5e-15: 769, 1.4e-14: 737, 3.2e-14: 676, 1.0e-13: 587, 4.1e-13: 478, 8.0e-13: 425, 2.0e-12: 354, 3.2e-12: 318, 5.5e-12: 276, 1.0e-11: 235, 3.2e-11: 167, 1.0e-10: 90.
- C4_CSU_INV ff: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 2.449329541598417e-10 s (10 rounds); fit c = -1045 ps; t_res (ps) at d (s): 1.3e-18: 954, 3.2e-18: 912, 1.0e-17: 856, 3.2e-17: 801, 6.9e-17: 763, 1.0e-16: 745, 3.2e-16: 689, 8.1e-16: 644, 3.2e-15: 578, 8.7e-15: 529, 3.2e-14: 467, 9.4e-14: 414, 1.9e-13: 379, 2.9e-13: 359, 6.8e-13: 317, 1.0e-12: 298, 1.9e-12: 268, 3.2e-12: 241, 5.4e-12: 214, 1.0e-11: 181, 3.2e-11: 114, 1.0e-10: 10.
- C4_CSU_INV ss: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 5.711982355098341e-10 s (8 rounds); fit c = -2161 ps; t_res (ps) at d (s): 1.0e-18: 2170, 1.5e-18: 2129, 3.2e-18: 2038, 1.0e-17: 1930, 3.2e-17: 1810, 1.0e-16: 1690, 3.2e-16: 1569, 1.0e-15: 1450, 3.2e-15: 1330, 1.2e-14: 1188, 3.2e-14: 1090, 1.3e-13: 944, 2.6e-13: 872, 3.9e-13: 829, 7.8e-13: 756, 2.0e-12: 659, 3.2e-12: 607, 5.5e-12: 549, 1.0e-11: 483, 3.2e-11: 352, 1.0e-10: 198.
- C4_CSU_INV tt: from A=0, B=1, C=1, D=1, Q=0: A rises while B falls (Q rises if B is late enough); balance 3.525055765832396e-10 s (13 rounds); fit c = -1411 ps; t_res (ps) at d (s): 1.0e-18: 1354, 1.4e-18: 1333, 3.2e-18: 1278, 1.0e-17: 1202, 1.4e-17: 1179, 3.2e-17: 1125, 1.0e-16: 1048, 2.9e-16: 978, 2.9e-16: 977, 3.1e-16: 973, 3.1e-16: 973, 1.0e-15: 896, 3.2e-15: 819, 1.0e-14: 742, 3.2e-14: 665, 1.0e-13: 589, 1.7e-13: 553, 3.2e-13: 512, 5.6e-13: 473, 1.0e-12: 434, 1.7e-12: 397, 3.2e-12: 356, 5.3e-12: 321, 1.0e-11: 275, 3.2e-11: 188, 1.0e-10: 67.
- LATCH ff: from D=0, EN=1, Q=0: D rises while EN falls (Q rises if EN is late enough); balance 1.794316540321904e-10 s (12 rounds); fit c = -1907 ps; t_res (ps) at d (s): 1.0e-18: 1636, 1.8e-18: 1586, 3.2e-18: 1536, 1.0e-17: 1436, 1.6e-17: 1397, 3.2e-17: 1336, 1.2e-16: 1220, 3.2e-16: 1137, 8.9e-16: 1048, 3.2e-15: 940, 7.4e-15: 868, 1.0e-14: 842, 3.2e-14: 746, 7.7e-14: 671, 1.6e-13: 611, 2.4e-13: 576, 6.3e-13: 495, 1.0e-12: 455, 2.2e-12: 389, 3.2e-12: 358, 5.7e-12: 306, 1.0e-11: 257, 3.2e-11: 149, 1.0e-10: -.
- LATCH ss: from D=0, EN=1, Q=0: D rises while EN falls (Q rises if EN is late enough); balance 3.619461052714352e-10 s (16 rounds); fit c = -4242 ps; t_res (ps) at d (s): 1.0e-18: 4022, 1.6e-18: 3919, 3.2e-18: 3785, 5.5e-18: 3672, 1.0e-17: 3548, 2.6e-17: 3353, 4.6e-17: 3234, 5.0e-17: 3219, 5.4e-17: 3203, 1.2e-16: 2950, 1.9e-16: 2885, 4.2e-16: 2753, 6.5e-16: 2674, 1.0e-15: 2591, 1.7e-15: 2484, 3.2e-15: 2364, 1.0e-14: 2133, 3.2e-14: 1903, 5.5e-14: 1791, 1.0e-13: 1674, 3.2e-13: 1446, 4.5e-13: 1379, 8.4e-13: 1255, 2.0e-12: 1084, 3.2e-12: 995, 5.5e-12: 885, 1.0e-11: 768, 3.2e-11: 539, 1.0e-10: 256.
- LATCH tt: from D=0, EN=1, Q=0: D rises while EN falls (Q rises if EN is late enough); balance 2.386365244377568e-10 s (12 rounds); fit c = -2706 ps; t_res (ps) at d (s): 1.0e-18: 2394, 2.4e-18: 2284, 1.0e-17: 2105, 2.1e-17: 2013, 3.2e-17: 1961, 1.0e-16: 1817, 1.6e-16: 1758, 3.2e-16: 1673, 1.2e-15: 1511, 3.2e-15: 1388, 9.8e-15: 1249, 3.2e-14: 1108, 9.7e-14: 973, 2.0e-13: 887, 3.0e-13: 837, 6.9e-13: 737, 1.0e-12: 692, 1.9e-12: 616, 3.2e-12: 551, 5.4e-12: 485, 1.0e-11: 408, 3.2e-11: 263, 1.0e-10: -40.
- sg13g2_dlhq_1 ff: from D=0, GATE=1, Q=0: D rises while GATE falls (Q rises if GATE is late enough); balance 5.951114332275876e-11 s (8 rounds); fit c = -699 ps; t_res (ps) at d (s): 1.0e-18: 530, 3.2e-18: 496, 7.9e-18: 469, 1.0e-17: 461, 3.2e-17: 428, 1.0e-16: 394, 3.2e-16: 360, 1.3e-15: 318, 3.2e-15: 291, 1.0e-14: 257, 3.2e-14: 223, 1.0e-13: 189, 1.4e-13: 180, 3.2e-13: 155, 5.3e-13: 140, 9.2e-13: 123, 2.1e-12: 99, 3.2e-12: 87, 5.6e-12: 70, 1.0e-11: 43, 3.2e-11: 18, 1.0e-10: -.
- sg13g2_dlhq_1 ss: from D=0, GATE=1, Q=0: D rises while GATE falls (Q rises if GATE is late enough); balance 1.427215518541008e-10 s (8 rounds); fit c = -2396 ps; t_res (ps) at d (s): 1.0e-18: 1860, 3.2e-18: 1741, 1.0e-17: 1623, 3.2e-17: 1505, 5.2e-17: 1454, 5.9e-17: 1441, 1.0e-16: 1387, 3.2e-16: 1269, 1.0e-15: 1151, 3.5e-15: 1023, 1.0e-14: 914, 3.2e-14: 796, 1.0e-13: 677, 3.7e-13: 543, 7.6e-13: 469, 1.2e-12: 427, 2.3e-12: 355, 3.2e-12: 323, 5.9e-12: 261, 1.0e-11: 208, 3.2e-11: 83, 1.0e-10: 17.
- sg13g2_dlhq_1 tt: from D=0, GATE=1, Q=0: D rises while GATE falls (Q rises if GATE is late enough); balance 9.044070565058198e-11 s (12 rounds); fit c = -1280 ps; t_res (ps) at d (s): 8.3e-19: 988, 3.2e-18: 914, 1.0e-17: 851, 1.8e-17: 819, 1.9e-17: 816, 3.2e-17: 788, 1.0e-16: 726, 3.2e-16: 663, 4.5e-16: 645, 1.0e-15: 600, 3.2e-15: 537, 1.0e-14: 474, 3.2e-14: 412, 7.0e-14: 368, 1.0e-13: 349, 3.2e-13: 287, 4.6e-13: 266, 8.5e-13: 233, 2.0e-12: 185, 3.2e-12: 161, 5.6e-12: 131, 1.0e-11: 100, 3.2e-11: 39, 1.0e-10: -.
