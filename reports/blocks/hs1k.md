# Block `hs1k`

Regenerate: `zicel block hs1k` (about 369 s here). Source: `blocks/hs1k/hs1k.v` (netlist), `hs1k.sdc`, `flow.tcl`, `hs1k_tb.v`.

A generated handshake block (zicel.blocks.generate from blocks/NAME/block.yaml): control pipelines with forks and joins, bundled-data pipelines with latches and XOR / XNOR logic, Muller rings with step and hold gates, fan-out trees for reset and the gates; every cell of the library.

## Sign-off

| check | result |
|---|---|
| OpenROAD pin access | #stdCellPinNoAp = [0, 0], DRT-0073/0074: none |
| detailed routing | 0 violations |
| taps | 227 tapcells + 86 row-end TAPs; largest tap spacing (tap to tap, 2x row end to tap) 36.00 um (template tap_pitch_max 36.0) |
| kit DRC (run_drc.py --no_density, extra rules, flat) | 0 violations over 862 rules |
| kit LVS (run_lvs.py --run_mode=deep; merged GDS kept hierarchical vs the cells' CDL with bulk pins and the write_cdl netlist) | match (1206 cell instances, 11209 devices) |
| netgen (Magic extraction of the block flattened vs the cells' SPICE and the write_cdl netlist) | match (devices layout / schematic: 11209 / 11209) |
| pin deck on the routed block | pass (3329 cell pins, >= 2 on-grid Via1 sites each) |
| iverilog token test | pass: PASS hs1k pipelines=9 tokens=6 each, every one of 234 pipeline stages passed every token, 3 data paths as their model, 48 ring stages each rose >= 40 times in 40 phase pairs, 2 MUTEXes granted both clients and never both at once, idle at end |
| ngspice, transistor level | pass: ring r0 (34 cells), tt: period 5.246 ns |

## Size and routing

- die 205.44 x 207.90 um, core 195.84 x 198.66 um (43 rows of 408 sites), core area 38905.6 um^2
- cell area 34709.9 um^2 (logic cells 32627.5, taps 2082.3); utilisation 89.0% (OpenROAD, taps included, before fillers; target 84% before taps)
- wirelength 29093.0 um, 6091 vias (Metal2-Metal5 signal routing)
- OpenROAD run 118.0 s; detailed routing 96.28 s, global routing 0.12 s, placement 0.61 s
- wall times (s): openroad 118.0, def2stream 8.5, kit_drc 81.0, kit_lvs 17.0, netgen 39.0, kit_lvs_flat 22.9, pin_deck 9.4, sta 8.6, iverilog 2.3, ngspice 50.0

## Cells

| cell | count | job |
|---|---|---|
| `AND2` | 124 | acknowledge AND2(!c, rstn) (76); data logic (XOR) (24); data logic (XNOR) (21); fork acknowledge reset gate (3) |
| `BUF_2` | 129 | fan-out tree buffer (97); channel output ack_out (9); channel output req_out (9); data output (6); grant output (4); ring output (4) |
| `BUF_4` | 20 | fan-out tree buffer (16); fan-out tree root (4) |
| `C2_ASYMR_INV` | 4 | ring gate: falls only while hold = 0 (4) |
| `C2_ASYM_INV` | 13 | entry gate: a token enters on req_in & go (9); ring gate: rises only while step = 1 (4) |
| `C2_BN_INV` | 35 | pipeline stage (acknowledge uninverted) (27); ring stage (acknowledge uninverted) (8) |
| `C2_CMA_2XW` | 11 | pipeline stage (8); bundled-data stage controller (2); ring stage (1) |
| `C2_CMA_INV` | 13 | pipeline stage (8); bundled-data stage controller (2); ring stage (2); fork stage into 2 branches (1) |
| `C2_CMA_INV_2` | 12 | pipeline stage (6); bundled-data stage controller (3); ring stage (2); fork stage into 2 branches (1) |
| `C2_CMA_INV_4` | 14 | pipeline stage (8); bundled-data stage controller (3); ring stage (2); fork stage into 3 branches (1) |
| `C2_CMA_STD` | 11 | pipeline stage (7); bundled-data stage controller (3); ring stage (1) |
| `C2_CMO_INV` | 12 | pipeline stage (8); bundled-data stage controller (2); fork stage into 2 branches (1); ring stage (1) |
| `C2_CMO_INV_2` | 11 | pipeline stage (7); bundled-data stage controller (3); ring stage (1) |
| `C2_CMO_INV_4` | 12 | pipeline stage (7); bundled-data stage controller (3); fork stage into 3 branches (1); ring stage (1) |
| `C2_CMO_STD` | 12 | pipeline stage (9); bundled-data stage controller (2); ring stage (1) |
| `C2_CSU_2XW` | 13 | pipeline stage (9); bundled-data stage controller (2); ring stage (2) |
| `C2_CSU_INV` | 12 | pipeline stage (8); bundled-data stage controller (2); ring stage (2) |
| `C2_CSU_INV_2` | 13 | pipeline stage (7); bundled-data stage controller (3); ring stage (2); fork stage into 3 branches (1) |
| `C2_CSU_INV_4` | 12 | pipeline stage (7); bundled-data stage controller (3); ring stage (2) |
| `C2_CSU_STD` | 14 | pipeline stage (9); ring stage (3); bundled-data stage controller (2) |
| `C2_CVB_INV` | 13 | pipeline stage (9); bundled-data stage controller (2); ring stage (2) |
| `C2_CVB_INV_2` | 11 | pipeline stage (7); bundled-data stage controller (3); ring stage (1) |
| `C2_CVB_INV_4` | 12 | pipeline stage (7); bundled-data stage controller (3); ring stage (2) |
| `C2_CVB_STD` | 12 | pipeline stage (8); bundled-data stage controller (2); ring stage (2) |
| `C2_DICE_INV` | 13 | pipeline stage (8); bundled-data stage controller (3); ring stage (2) |
| `C2_RSTN_INV` | 101 | acknowledge reset gate (A = B) (85); acknowledge reset gate of the last stage (9); ring stage 1, cleared by the reset (4); fork acknowledge: C-element of both branches, reset (3) |
| `C2_SETN_INV` | 4 | ring stage 0, set by the reset (4) |
| `C3_CSU_INV` | 6 | fork acknowledge: C-element of three branches (3); join stage of 2 branches (3) |
| `C4_CMA_INV` | 1 | join stage of 3 branches (1) |
| `C4_CMO_INV` | 1 | join stage of 3 branches (1) |
| `C4_CSU_INV` | 1 | join stage of 3 branches (1) |
| `DLY2` | 24 | request delay (bundled data) (24) |
| `DLY4` | 21 | request delay (bundled data) (21) |
| `FILL_1` | 290 |  |
| `FILL_2` | 167 |  |
| `FILL_4` | 317 |  |
| `INV_1` | 185 | acknowledge inverter (129); latch enable and acknowledge inverter (48); ring acknowledge inverter (8) |
| `INV_2` | 15 | fork acknowledge inverter (15) |
| `INV_4` | 10 | inverter on the external ack_in (9); active-high reset rst = !rstn (root of the rst tree) (1) |
| `LATCH` | 96 | data latch, transparent while the stage is empty (96) |
| `MUTEX` | 2 | arbiter of two rings' stages (2) |
| `NAND2` | 37 | data logic (XOR) (24); acknowledge of a C2_BN_INV stage, NAND2(!c, rstn) (13) |
| `NOR2` | 75 | acknowledge NOR2(c, rst) (54); data logic (XNOR) (21) |
| `OR2` | 67 | data logic (XOR) (24); acknowledge of a C2_BN_INV stage, OR2(c, rst) (22); data logic (XNOR) (21) |
| `TAP` | 313 |  |
| `TIEHI` | 1 | constant output tie_hi (1) |
| `TIELO` | 1 | constant output tie_lo (1) |

Every cell of `cells/` is in the routed block.

## Generated block

`zicel generate hs1k` writes `hs1k.v`, `hs1k.sdc`, `hs1k_tb.v` and `roles.yaml` from `blocks/hs1k/block.yaml` (the same file gives the same sources): 1206 instances, 234 pipeline stages in 6 control pipelines (head 4, fork into 2 / 3 branches of 8, join, tail 6) and 3 bundled-data pipelines (16 stages, 2 bits), 4 rings of 12 stages, fan-out trees of at most 8 loads.

## LVS

| LVS | verdict | devices | wall / CPU s |
|---|---|---|---|
| kit LVS, hierarchical (sign-off: `run_lvs.py --run_mode=deep`, cells as subcircuits) | match | 11209 (1206 cell instances) | 17 / 16 |
| netgen (second opinion: Magic extraction of the block flattened) | match | 11209 / 11209 (layout / schematic) | 39 / 38 |
| kit LVS, the former flat compare (for the record; block flattened, cells' labels dropped) | FAIL: devices of d0_s11 (C2_CVB_STD) | 11209 | 23 / 21 |

The sign-off LVS is the hierarchical one: every cell is compared once as a subcircuit (its pins named by its labels; its NWell and substrate as pins of their own, VNW / VPW in the cells' CDL, which the routed top ties to VDD / VSS as the TAPs do in the layout), then the block compares cell instances. The former flat compare has to pair the inner nodes of each C2_CVB's two series stacks (VSS-A-x-B-P and VSS-B-y-A-P, alike but for which of A and B gates the device at the rail) among all the unnamed devices of the block; here it paired them the wrong way round (the row above), on the GDS that the hierarchical LVS and netgen match.

## Utilisation and routing

- utilisation 89.0% with the taps (OpenROAD, before fillers), target 84% of the core for the logic cells before taps, placement density 0.96; 227 tapcells + 86 row-end TAPs
- pin access: CPU 53 s, wall 19 s; detailed routing: CPU 224 s, wall 159 s, violations per iteration 113 -> 12 -> 12 -> 1 -> 1 -> 0; 29093.0 um, 6091 vias
- the whole flow: 369 s wall, 398 s CPU of the tools (machine shared with other jobs: wall times vary, CPU times less)
- how far the utilisation goes and what stops it: `reports/density.md` (`make density`: OpenROAD alone on hs1k at rising targets)

## Timing (OpenSTA)

| corner | worst path (ns) | from | to | pipelines' req_in -> req_out (ns) |
|---|---|---|---|---|
| tt | 46.965 | req_in_d2 | dout_d2_0 | 10.300 .. 46.172 (5 of 9: p0 -, p1 -, p2 -, p3 -, p4 11.546, p5 10.300, d0 45.819, d1 46.083, d2 46.172) |
| ss | 74.446 | req_in_d2 | dout_d2_0 | 15.793 .. 73.201 (5 of 9: p0 -, p1 -, p2 -, p3 -, p4 17.708, p5 15.793, d0 72.607, d1 73.085, d2 73.201) |

OpenSTA on the routed netlist with its SPEF and `hs1k.sdc`, which cuts every handshake loop at its stage's acknowledge arc and every ring at stage 0's request arc (checked: the block's timing graph less those arcs has no loop; tt: 286 cuts took effect, ss: 286 cuts took effect). OpenSTA 3.1.0 levelises the graph without looking at set_disable_timing and cuts arcs of its own (tt: 133, ss: 133, `build/block/hs1k/sta/CORNER/disabled.txt`): a pipeline whose request path crosses one of them has no req_in -> req_out path in the table (-).

## Simulation

- iverilog, every stage of the block: PASS hs1k pipelines=9 tokens=6 each, every one of 234 pipeline stages passed every token, 3 data paths as their model, 48 ring stages each rose >= 40 times in 40 phase pairs, 2 MUTEXes granted both clients and never both at once, idle at end
- ngspice, transistor level, one part only: ring r0 (34 of 1206 cells; the cells' schematic SPICE as write_cdl placed them, no wire parasitics), free running (step = 1, hold = 0) at tt: pass; period 5.246 ns (periods 5.246, 5.246, 5.246 ns, steady within 1%). The rest of the block is not simulated at transistor level.

![hs1k](hs1k.png)

Routed block (7.7 px/um, kit layer colours, legend on the right; left out so the routing shows: DigiBnd, prBoundary, ThickGateOx, NWell, pSD): `build/block/hs1k/hs1k.gds`.
