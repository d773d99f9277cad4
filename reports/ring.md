# Muller rings read through a divider chain

Regenerate with `zicel ring all` (`make ring`; zicel/ring/, the bench zicel/blocks/benches/ring.py; runs in `build/block/ring_<t>/` and `build/sim/ring/`).

## What the rings say about the topologies

- tt: per stage, fastest first, measured (eq. 4, R+C): CVB 0.508, CMA 0.592, CSU 0.613, CMO 0.724 ns; the Liberty (STA): CVB 0.507, CMA 0.581, CSU 0.603, CMO 0.696 ns.
- ss: per stage, fastest first, measured (eq. 4, R+C): CVB 0.784, CMA 0.918, CSU 0.936, CMO 1.092 ns; the Liberty (STA): CVB 0.785, CMA 0.901, CSU 0.920, CMO 1.050 ns.
- ff: per stage, fastest first, measured (eq. 4, R+C): CVB 0.361, CMA 0.416, CSU 0.441, CMO 0.526 ns; the Liberty (STA): CVB 0.361, CMA 0.405, CSU 0.433, CMO 0.505 ns.
- reports/compare.md (mean FO4 delay of the cell alone, tt, R+C): CVB 372 ps, CSU 458 ps, CMA 467 ps, CMO 554 ps.

Fastest per stage in the ring: CVB at tt, CVB at ss, CVB at ff. At tt the ring orders them CVB < CMA < CSU < CMO; the Liberty (STA of the same rings) the same; reports/compare.md (the cell alone at FO4) CVB < CSU < CMA < CMO. The Liberty at the rings' own loads (two or three gate inputs and the wire per stage output) orders them as the rings do, so where compare.md differs it is its load and input slew (FO4), not the timing model. Every measured per-stage delay is within 15 % of STA's.

## The rings

Each ring: 4 stages of C2_<T>_INV (the topology's INV cell), 2 tokens (reset state c1..c4 = 1 1 0 0), reverse links through INV_1 (NAND2 / NOR2 where reset forces them), forward links wired (OR2 / AND2 at the two token boundaries, where reset forces them): stage 1: OR2 / NAND2, stage 2: wire / INV_1, stage 3: AND2 / NOR2, stage 4: wire / INV_1. The divider reads c4 through one INV_1 (t0) and has 4 master-slave toggles of two LATCH cells each (zicel/ring/design.py: why these stages and tokens, why latches, why no C4).

Each is a block (`blocks/ring_<t>/`, written by `zicel ring blocks`): OpenROAD place and route as muller8, kit DRC, kit LVS, pin deck and iverilog on the merged GDS (table below), OpenSTA at tt / ss / ff, Magic R+C extraction of the routed GDS and ngspice at each corner.

| block | DRC | LVS | pin access | pin deck | iverilog | instances (with taps, fillers) | wirelength um | flow time s (ngspice s) |
|---|---|---|---|---|---|---|---|---|
| ring_cma | 0 violations | match | #stdCellPinNoAp [0, 0], DRT 0 | pass | pass | 97 | 332.0 | 262 (209) |
| ring_csu | 0 violations | match | #stdCellPinNoAp [0, 0], DRT 0 | pass | pass | 101 | 313.0 | 163 (136) |
| ring_cvb | 0 violations | match | #stdCellPinNoAp [0, 0], DRT 0 | pass | pass | 102 | 354.0 | 232 (196) |
| ring_cmo | 0 violations | match | #stdCellPinNoAp [0, 0], DRT 0 | pass | pass | 98 | 336.0 | 427 (368) |

## Figures per corner

ns unless stated. Ring period: on the ring node c4 of the extracted ring, over the same window as eq. 4. Divided period: t4, mean of 10 periods after 1 transitions (the ring's start and the divider's free phase). Eq. 4: tau, the mean divided half period / 2^N, is half a ring period; per stage = tau x N_T / L (zicel/ring/measure.py). Eq. 5: sigma of the same intervals, scaled alike: a simulation has no noise, so sigma is the divided signal's duty: its high and low halves differ by the last toggle's rise and fall delays (column high - low; two values alternating by h give sigma of about h / 2 / 2^N), which the mean of eq. 4 cancels. STA: OpenSTA's arc delays (Liberty at the routed loads from the SPEF), slews closed round the loops, the ring's event graph run to its period (zicel/ring/sta.py); per stage = T N_T / 2L. No wires: the routed netlist with the cells' schematic SPICE, no parasitics at all, period on c4.

### tt (mos_tt, 3.3 V, 25 C)

| topology | ring period | divided period | divided high - low | divided / 2^N vs ring | eq. 4 per stage | eq. 5 sigma ps | first toggle: ring edges counted | STA period | STA per stage | no wires per stage | R+C / STA | R+C / no wires | STA / no wires |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CMA | 2.3673 | 37.88 | 0.385 | 0.000 % | 0.5918 | 6.18 | 214 in 107 t1 periods, all 2 | 2.324 | 0.5809 | 0.4394 | 1.019 | 1.347 | 1.322 |
| CSU | 2.4505 | 39.21 | 0.375 | -0.000 % | 0.6126 | 6.01 | 214 in 107 t1 periods, all 2 | 2.413 | 0.6032 | 0.4851 | 1.016 | 1.263 | 1.243 |
| CVB | 2.0322 | 32.52 | 0.374 | 0.000 % | 0.5081 | 5.99 | 218 in 109 t1 periods, all 2 | 2.028 | 0.5071 | 0.3499 | 1.002 | 1.452 | 1.449 |
| CMO | 2.8958 | 46.33 | 0.385 | -0.001 % | 0.7240 | 6.18 | 208 in 104 t1 periods, all 2 | 2.783 | 0.6958 | 0.5405 | 1.041 | 1.339 | 1.287 |

### ss (mos_ss, 3.0 V, 125 C)

| topology | ring period | divided period | divided high - low | divided / 2^N vs ring | eq. 4 per stage | eq. 5 sigma ps | first toggle: ring edges counted | STA period | STA per stage | no wires per stage | R+C / STA | R+C / no wires | STA / no wires |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CMA | 3.6732 | 58.77 | 0.652 | 0.000 % | 0.9183 | 10.45 | 214 in 107 t1 periods, all 2 | 3.605 | 0.9013 | 0.6812 | 1.019 | 1.348 | 1.323 |
| CSU | 3.7434 | 59.89 | 0.636 | 0.000 % | 0.9358 | 10.19 | 214 in 107 t1 periods, all 2 | 3.678 | 0.9195 | 0.7392 | 1.018 | 1.266 | 1.244 |
| CVB | 3.1364 | 50.18 | 0.632 | 0.000 % | 0.7841 | 10.14 | 218 in 109 t1 periods, all 2 | 3.140 | 0.7849 | 0.5321 | 0.999 | 1.474 | 1.475 |
| CMO | 4.3672 | 69.88 | 0.649 | 0.000 % | 1.0918 | 10.41 | 210 in 105 t1 periods, all 2 | 4.201 | 1.0504 | 0.8141 | 1.039 | 1.341 | 1.290 |

### ff (mos_ff, 3.6 V, -40 C)

| topology | ring period | divided period | divided high - low | divided / 2^N vs ring | eq. 4 per stage | eq. 5 sigma ps | first toggle: ring edges counted | STA period | STA per stage | no wires per stage | R+C / STA | R+C / no wires | STA / no wires |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CMA | 1.6634 | 26.61 | 0.244 | 0.001 % | 0.4159 | 3.92 | 212 in 106 t1 periods, all 2 | 1.618 | 0.4046 | 0.3089 | 1.028 | 1.346 | 1.310 |
| CSU | 1.7634 | 28.21 | 0.231 | -0.001 % | 0.4408 | 3.70 | 214 in 107 t1 periods, all 2 | 1.733 | 0.4331 | 0.3493 | 1.018 | 1.262 | 1.240 |
| CVB | 1.4458 | 23.13 | 0.237 | 0.000 % | 0.3614 | 3.81 | 216 in 108 t1 periods, all 2 | 1.443 | 0.3607 | 0.2515 | 1.002 | 1.437 | 1.434 |
| CMO | 2.1054 | 33.69 | 0.238 | 0.001 % | 0.5264 | 3.83 | 208 in 104 t1 periods, all 2 | 2.020 | 0.5050 | 0.3934 | 1.042 | 1.338 | 1.284 |

![per-stage delay by topology and corner](ring.svg)

## Why four stages and two tokens

Each ring's STA stage delays at tt (a stage with the same reset gates as one of this ring's gets that stage's forward and reverse delays) put into every ring of 3 to 8 stages with an even number of tokens, the best token spacing of each; ring period from the event graph, ns, fastest first (zicel.ring.sta.candidates):

| topology | 1. | 2. | 3. | 4. | 5. |
|---|---|---|---|---|---|
| CMA | 2.283 (4 stages, 2 tokens) | 2.283 (8 stages, 4 tokens) | 2.313 (7 stages, 4 tokens) | 2.751 (5 stages, 2 tokens) | 2.915 (3 stages, 2 tokens) |
| CSU | 2.343 (4 stages, 2 tokens) | 2.343 (8 stages, 4 tokens) | 2.497 (7 stages, 4 tokens) | 2.635 (5 stages, 2 tokens) | 3.062 (6 stages, 2 tokens) |
| CVB | 1.938 (4 stages, 2 tokens) | 1.938 (8 stages, 4 tokens) | 2.011 (7 stages, 4 tokens) | 2.111 (5 stages, 2 tokens) | 2.434 (6 stages, 2 tokens) |
| CMO | 2.726 (8 stages, 4 tokens) | 2.726 (4 stages, 2 tokens) | 2.855 (7 stages, 4 tokens) | 3.073 (5 stages, 2 tokens) | 3.591 (6 stages, 2 tokens) |

## STA's loops

The ring's period from the Liberty is the largest cycle mean of its event graph; the three kinds of loop of zicel/ring/design.py bound it from below (ns). Where the pair bound is the largest the ring runs in its fastest steady state (no choice of stages and tokens does better).

| topology | corner | tokens | bubbles | stage pair | event graph (STA period) |
|---|---|---|---|---|---|
| CMA | tt | 2.324 | 2.098 | 2.226 | 2.324 |
| CMA | ss | 3.605 | 3.229 | 3.416 | 3.605 |
| CMA | ff | 1.618 | 1.490 | 1.584 | 1.618 |
| CSU | tt | 2.237 | 2.298 | 2.413 | 2.413 |
| CSU | ss | 3.432 | 3.516 | 3.678 | 3.678 |
| CSU | ff | 1.591 | 1.645 | 1.733 | 1.733 |
| CVB | tt | 1.824 | 1.871 | 2.028 | 2.028 |
| CVB | ss | 2.835 | 2.902 | 3.140 | 3.140 |
| CVB | ff | 1.291 | 1.320 | 1.443 | 1.443 |
| CMO | tt | 2.586 | 2.599 | 2.783 | 2.783 |
| CMO | ss | 4.023 | 3.931 | 4.201 | 4.201 |
| CMO | ff | 1.849 | 1.885 | 2.020 | 2.020 |

Per-stage lags on the R+C ring (c_i rise to c_(i+1) rise, ns; stages 1 and 3 carry the reset gates):

| topology | corner | c1->c2 | c2->c3 | c3->c4 | c4->c1 |
|---|---|---|---|---|---|
| CMA | tt | 0.578 | 0.646 | 0.629 | 0.514 |
| CMA | ss | 0.913 | 1.008 | 0.968 | 0.785 |
| CMA | ff | 0.397 | 0.452 | 0.442 | 0.372 |
| CSU | tt | 0.530 | 0.707 | 0.610 | 0.604 |
| CSU | ss | 0.810 | 1.084 | 0.931 | 0.919 |
| CSU | ff | 0.378 | 0.509 | 0.437 | 0.439 |
| CVB | tt | 0.386 | 0.587 | 0.542 | 0.518 |
| CVB | ss | 0.598 | 0.908 | 0.832 | 0.799 |
| CVB | ff | 0.280 | 0.414 | 0.385 | 0.367 |
| CMO | tt | 0.576 | 0.835 | 0.683 | 0.802 |
| CMO | ss | 0.880 | 1.269 | 0.983 | 1.235 |
| CMO | ff | 0.421 | 0.601 | 0.514 | 0.569 |

## Notes

- R+C / STA per stage: 0.999 to 1.042. STA carries the cells' own parasitics (the Liberty is characterised on their Magic R+C netlists) and the routed wire loads (SPEF); the extracted ring adds the wires' resistance and the NLDM tables' interpolation, and times the ring as it runs (each stage's output slew as it comes, both inputs' arrival).
- R+C / no wires per stage: 1.262 to 1.474; STA / no wires: 1.240 to 1.475. The run without any parasitic (neither the cells' own nor the routing's) is the fast one; these runs do not split the two.
- The first toggle counted every ring edge at every corner where the table says 'all 2': the ring's half period leaves the first latch pair its EN -> Q and inverter delay with room (STA of the first toggle, ns: CMA ff slave 0.483, master 0.394 vs half period 0.809; CSU ff slave 0.469, master 0.390 vs half period 0.866; CVB ff slave 0.467, master 0.395 vs half period 0.721; CMO ff slave 0.468, master 0.388 vs half period 1.010).
- CI runs ring_cma at tt (tests/test_ring.py); `make ring` runs the four rings at tt, ss and ff.

## Checks that failed

none
