# MUTEX: arbitration at the balance point

Regenerate: `zicel tau MUTEX --corner tt,ss,ff` (zicel/metastability/glitch.py; method in its docstring). tau and the MTBF terms beside the C-elements and the kit latch: `zicel tau all` (reports/tau.md).

Race: from R1 = R2 = 0, R1 rises at the sources and R2 follows after the skew, both through two INV_1; each grant drives four INV_1. Small skew: G2 wins; large skew: G1 wins. The bisection brackets the balance skew to 1e-19 s on the cell's Magic R+C netlist (zicel tau).

## tau and the MTBF terms (R+C netlist)

| corner | balance skew (s) | balance node | tau (ps) | fit R^2 (points) | g_tv (V/s) | t_w (ps) | MTBF (years) |
|---|---|---|---|---|---|---|---|
| tt 3.3 V 25 C | 2.955477286256664e-13 | a_386_44.t4 | 67.9 | 1.00000 (23) | 3.18e+09 | 622 | 4.7e+18 |
| ss 3 V 125 C | 5.640847584839637e-13 | a_386_44.t4 | 105.8 | 1.00000 (20) | 1.89e+09 | 954 | 1.1e+07 |
| ff 3.6 V -40 C | 1.500585581494418e-13 | a_386_44.t4 | 49.5 | 0.99999 (24) | 4.61e+09 | 468 | 4.9e+30 |

## Grant-glitch check at the balance point (R+C netlist)

Both ends of the final bracket simulated again with the waveforms written out. The pair hovers from the later request's VDD/2 crossing until |n1 - n2| reaches v_e = 0.3 VDD (the escape voltage of the MTBF terms). Pass: both grants below 10% of VDD until the escape, never both above it at once, the loser's grant never above it, the winner's above 90% of VDD at the end.

| corner | run | winner | hover (ns) | max G1 / G2 while hovering (mV) | G1 / G2 at the escape (mV) | loser max (mV) | winner at end (V) | escape -> grant 50 % (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt 3.3 V | lo (-3.3e-20 s) | G2 | 1.49 | 14 / 5 | 14 / -19 | 17 | 3.300 | 535 | pass |
| tt 3.3 V | hi (+3.3e-20 s) | G1 | 1.46 | 5 / 14 | -19 / 14 | 17 | 3.300 | 538 | pass |
| ss 3 V | lo (-4.5e-20 s) | G2 | 2.31 | 12 / 4 | 13 / -18 | 16 | 3.000 | 811 | pass |
| ss 3 V | hi (+4.5e-20 s) | G1 | 2.31 | 5 / 12 | -18 / 13 | 16 | 3.000 | 814 | pass |
| ff 3.6 V | lo (-4.5e-20 s) | G2 | 1.04 | 15 / 5 | 15 / -20 | 19 | 3.600 | 377 | pass |
| ff 3.6 V | hi (+4.5e-20 s) | G1 | 1.05 | 6 / 15 | -20 / 15 | 19 | 3.600 | 378 | pass |

![MUTEX tt](mutex_tt.png)


![MUTEX ss](mutex_ss.png)


![MUTEX ff](mutex_ff.png)

## Filter sizing (tt, R+C netlist)

The same bisection and check with the filter (the devices that drive the grants) changed in the R+C netlist: W only (the drawn diffusion parasitics kept), or the filter PMOS's pair terminal on VDD. The filter NMOS holds a grant at VSS while the pair hovers (its gate sits at the metastable level) and the filter PMOS cannot conduct until its source (the other NAND output) is a threshold above its gate: a narrower NMOS lets the grant start earlier in the escape, a narrower PMOS makes the grant slower; without the filter each grant is an inverter of a hovering node and glitches.

| variant | filter widths (um) | run | winner | hover (ns) | max G1 / G2 while hovering (mV) | G1 / G2 at the escape (mV) | loser max (mV) | winner at end (V) | escape -> grant 50 % (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| as drawn | F1N 0.99, F1P 0.99, F2N 0.99, F2P 0.99 | lo (-3.3e-20 s) | G2 | 1.49 | 14 / 5 | 14 / -19 | 17 | 3.300 | 535 | pass |
| as drawn | F1N 0.99, F1P 0.99, F2N 0.99, F2P 0.99 | hi (+3.3e-20 s) | G1 | 1.46 | 5 / 14 | -19 / 14 | 17 | 3.300 | 538 | pass |
| filter NMOS 0.30 um | F1N 0.30, F1P 0.99, F2N 0.30, F2P 0.99 | lo (-4.5e-20 s) | G2 | 1.41 | 9 / 4 | 9 / -10 | 14 | 3.300 | 516 | pass |
| filter NMOS 0.30 um | F1N 0.30, F1P 0.99, F2N 0.30, F2P 0.99 | hi (+4.5e-20 s) | G1 | 1.23 | 5 / 9 | -10 / 9 | 14 | 3.300 | 518 | pass |
| filter PMOS 0.30 um | F1N 0.99, F1P 0.30, F2N 0.99, F2P 0.30 | lo (-4.5e-20 s) | G2 | 1.32 | 13 / 5 | 14 / -18 | 18 | 3.300 | 974 | pass |
| filter PMOS 0.30 um | F1N 0.99, F1P 0.30, F2N 0.99, F2P 0.30 | hi (+4.5e-20 s) | G1 | 1.45 | 5 / 13 | -18 / 14 | 18 | 3.299 | 977 | pass |
| no filter: the filter PMOS source on VDD (plain inverters) | F1N 0.99, F1P 0.99, F2N 0.99, F2P 0.99 | lo (-4.5e-20 s) | G2 | 1.53 | 392 / 695 | 209 / 704 | 392 | 3.300 | 167 | FAIL: glitch: G1 reached 0.392 V while the pair hovered (limit 0.330 V); glitch: G2 reached 0.695 V while the pair hovered (limit 0.330 V); exclusive: both grants above 0.330 V at 123 time steps from 1.967 ns; loser: G1 reached 0.392 V (limit 0.330 V) |
| no filter: the filter PMOS source on VDD (plain inverters) | F1N 0.99, F1P 0.99, F2N 0.99, F2P 0.99 | hi (+4.5e-20 s) | G1 | 1.51 | 688 / 391 | 698 / 211 | 391 | 3.300 | 169 | FAIL: glitch: G1 reached 0.688 V while the pair hovered (limit 0.330 V); glitch: G2 reached 0.391 V while the pair hovered (limit 0.330 V); exclusive: both grants above 0.330 V at 122 time steps from 1.967 ns; loser: G2 reached 0.391 V (limit 0.330 V) |
