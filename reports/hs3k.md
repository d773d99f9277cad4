# Block `hs3k`

Regenerate: `zicel block hs3k` (about 2997 s here). Source: `blocks/hs3k/hs3k.v` (netlist), `hs3k.sdc`, `flow.tcl`, `hs3k_tb.v`.

A generated handshake block (zicel.blocks.generate from blocks/NAME/block.yaml): control pipelines with forks and joins, bundled-data pipelines with latches and XOR / XNOR logic, Muller rings with step and hold gates, fan-out trees for reset and the gates; every cell of the library.

## Sign-off

| check | result |
|---|---|
| OpenROAD pin access | #stdCellPinNoAp = [0, 0], DRT-0073/0074: none |
| detailed routing | 0 violations |
| taps | 631 tapcells + 144 row-end TAPs; largest tap spacing (tap to tap, 2x row end to tap) 36.00 um (template tap_pitch_max 36.0) |
| kit DRC (run_drc.py --no_density, extra rules, flat) | 0 violations over 862 rules |
| kit LVS (run_lvs.py --run_mode=deep; merged GDS kept hierarchical vs the cells' CDL with bulk pins and the write_cdl netlist) | match (3579 cell instances, 32734 devices) |
| netgen (Magic extraction of the block flattened vs the cells' SPICE and the write_cdl netlist) | match (devices layout / schematic: 32734 / 32734) |
| pin deck on the routed block | pass (9820 cell pins, >= 2 on-grid Via1 sites each) |
| iverilog token test | pass: PASS hs3k pipelines=20 tokens=6 each, every one of 690 pipeline stages passed every token, 6 data paths as their model, 128 ring stages each rose >= 40 times in 40 phase pairs, idle at end |
| ngspice, transistor level | pass: ring r0 (44 cells), tt: period 6.970 ns |

## Size and routing

- die 334.56 x 341.88 um, core 324.96 x 332.64 um (72 rows of 677 sites), core area 108094.7 um^2
- cell area 100242.2 um^2 (logic cells 95086.3, taps 5155.9); utilisation 93.0% (OpenROAD, taps included, before fillers; target 88% before taps)
- wirelength 211005.0 um, 24022 vias (Metal2-Metal5 signal routing)
- OpenROAD run 1541.7 s; detailed routing 1221.19 s, global routing 2.36 s, placement 9.77 s
- wall times (s): openroad 1541.7, def2stream 7.1, kit_drc 400.0, kit_lvs 155.3, netgen 627.6, kit_lvs_flat 140.4, pin_deck 19.2, sta 14.8, iverilog 2.6, ngspice 163.9

## Cells

| cell | count | job |
|---|---|---|
| `AND2` | 369 | acknowledge AND2(!c, rstn) (224); data logic (XOR) (72); data logic (XNOR) (66); fork acknowledge reset gate (7) |
| `BUF_2` | 403 | fan-out tree buffer (343); channel output ack_out (20); channel output req_out (20); data output (12); ring output (8) |
| `BUF_4` | 84 | fan-out tree buffer (80); fan-out tree root (4) |
| `C2_ASYMR_INV` | 8 | ring gate: falls only while hold = 0 (8) |
| `C2_ASYM_INV` | 28 | entry gate: a token enters on req_in & go (20); ring gate: rises only while step = 1 (8) |
| `C2_BN_INV` | 113 | pipeline stage (acknowledge uninverted) (91); ring stage (acknowledge uninverted) (22) |
| `C2_CMA_2XW` | 38 | pipeline stage (24); bundled-data stage controller (8); ring stage (5); fork stage into 3 branches (1) |
| `C2_CMA_INV` | 38 | pipeline stage (24); bundled-data stage controller (8); ring stage (5); fork stage into 3 branches (1) |
| `C2_CMA_INV_2` | 39 | pipeline stage (25); bundled-data stage controller (8); ring stage (5); fork stage into 3 branches (1) |
| `C2_CMA_INV_4` | 36 | pipeline stage (22); bundled-data stage controller (8); ring stage (5); fork stage into 3 branches (1) |
| `C2_CMA_STD` | 37 | pipeline stage (23); bundled-data stage controller (8); ring stage (5); fork stage into 3 branches (1) |
| `C2_CMO_INV` | 39 | pipeline stage (25); bundled-data stage controller (8); ring stage (5); fork stage into 2 branches (1) |
| `C2_CMO_INV_2` | 39 | pipeline stage (24); bundled-data stage controller (8); ring stage (6); fork stage into 2 branches (1) |
| `C2_CMO_INV_4` | 37 | pipeline stage (23); bundled-data stage controller (8); ring stage (5); fork stage into 2 branches (1) |
| `C2_CMO_STD` | 37 | pipeline stage (23); bundled-data stage controller (8); ring stage (5); fork stage into 2 branches (1) |
| `C2_CSU_2XW` | 38 | pipeline stage (24); bundled-data stage controller (8); ring stage (5); fork stage into 2 branches (1) |
| `C2_CSU_INV` | 39 | pipeline stage (25); bundled-data stage controller (8); ring stage (5); fork stage into 2 branches (1) |
| `C2_CSU_INV_2` | 36 | pipeline stage (22); bundled-data stage controller (8); ring stage (5); fork stage into 2 branches (1) |
| `C2_CSU_INV_4` | 37 | pipeline stage (24); bundled-data stage controller (8); ring stage (5) |
| `C2_CSU_STD` | 36 | pipeline stage (24); bundled-data stage controller (8); ring stage (4) |
| `C2_CVB_INV` | 36 | pipeline stage (23); bundled-data stage controller (8); ring stage (4); fork stage into 3 branches (1) |
| `C2_CVB_INV_2` | 38 | pipeline stage (24); bundled-data stage controller (8); ring stage (6) |
| `C2_CVB_INV_4` | 36 | pipeline stage (23); bundled-data stage controller (8); ring stage (5) |
| `C2_CVB_STD` | 39 | pipeline stage (25); bundled-data stage controller (8); ring stage (5); fork stage into 3 branches (1) |
| `C2_RSTN_INV` | 284 | acknowledge reset gate (A = B) (249); acknowledge reset gate of the last stage (20); ring stage 1, cleared by the reset (8); fork acknowledge: C-element of both branches, reset (7) |
| `C2_SETN_INV` | 8 | ring stage 0, set by the reset (8) |
| `C3_CSU_INV` | 14 | fork acknowledge: C-element of three branches (7); join stage of 2 branches (7) |
| `C4_CMA_INV` | 3 | join stage of 3 branches (3) |
| `C4_CMO_INV` | 2 | join stage of 3 branches (2) |
| `C4_CSU_INV` | 2 | join stage of 3 branches (2) |
| `DLY2` | 72 | request delay (bundled data) (72) |
| `DLY4` | 66 | request delay (bundled data) (66) |
| `FILL_1` | 671 |  |
| `FILL_2` | 303 |  |
| `FILL_4` | 566 |  |
| `INV_1` | 552 | acknowledge inverter (392); latch enable and acknowledge inverter (144); ring acknowledge inverter (16) |
| `INV_2` | 35 | fork acknowledge inverter (35) |
| `INV_4` | 21 | inverter on the external ack_in (20); active-high reset rst = !rstn (root of the rst tree) (1) |
| `LATCH` | 288 | data latch, transparent while the stage is empty (288) |
| `NAND2` | 129 | data logic (XOR) (72); acknowledge of a C2_BN_INV stage, NAND2(!c, rstn) (57) |
| `NOR2` | 227 | acknowledge NOR2(c, rst) (161); data logic (XNOR) (66) |
| `OR2` | 194 | data logic (XOR) (72); data logic (XNOR) (66); acknowledge of a C2_BN_INV stage, OR2(c, rst) (56) |
| `TAP` | 775 |  |
| `TIEHI` | 1 | constant output tie_hi (1) |
| `TIELO` | 1 | constant output tie_lo (1) |

Every cell of `cells/` is in the routed block.

## Generated block

`zicel generate hs3k` writes `hs3k.v`, `hs3k.sdc`, `hs3k_tb.v` and `roles.yaml` from `blocks/hs3k/block.yaml` (the same file gives the same sources): 3579 instances, 690 pipeline stages in 14 control pipelines (head 5, fork into 2 / 3 branches of 10, join, tail 8) and 6 bundled-data pipelines (24 stages, 2 bits), 8 rings of 16 stages, fan-out trees of at most 8 loads.

## LVS

| LVS | verdict | devices | wall / CPU s |
|---|---|---|---|
| kit LVS, hierarchical (sign-off: `run_lvs.py --run_mode=deep`, cells as subcircuits) | match | 32734 (3579 cell instances) | 155 / 87 |
| netgen (second opinion: Magic extraction of the block flattened) | match | 32734 / 32734 (layout / schematic) | 628 / 204 |
| kit LVS, the former flat compare (for the record; block flattened, cells' labels dropped) | FAIL: devices of p1_h0 (C2_CVB_INV_4) | 32734 | 140 / 90 |

The sign-off LVS is the hierarchical one: every cell is compared once as a subcircuit (its pins named by its labels; its NWell and substrate as pins of their own, VNW / VPW in the cells' CDL, which the routed top ties to VDD / VSS as the TAPs do in the layout), then the block compares cell instances. The former flat compare has to pair the inner nodes of each C2_CVB's two series stacks (VSS-A-x-B-P and VSS-B-y-A-P, alike but for which of A and B gates the device at the rail) among all the unnamed devices of the block; here it paired them the wrong way round (the row above), on the GDS that the hierarchical LVS and netgen match.

## Utilisation and routing

- utilisation 93.0% with the taps (OpenROAD, before fillers), target 88% of the core for the logic cells before taps, placement density 1.0; 631 tapcells + 144 row-end TAPs
- pin access: CPU 134 s, wall 303 s; detailed routing: CPU 1259 s, wall 2127 s, violations per iteration 2160 -> 756 -> 713 -> 14 -> 0; 211005.0 um, 24022 vias
- the whole flow: 2997 s wall, 1557 s CPU of the tools (machine shared with other jobs: wall times vary, CPU times less)
- how far the utilisation goes and what stops it: `reports/density.md` (`make density`: OpenROAD alone on hs1k at rising targets)

## Timing (OpenSTA)

| corner | worst path (ns) | from | to | pipelines' req_in -> req_out (ns) |
|---|---|---|---|---|
| tt | 73.770 | req_in_d5 | dout_d5_0 | 13.192 .. 72.694 (17 of 20: p0 18.572, p1 15.388, p2 -, p3 15.414, p4 13.495, p5 14.379, p6 13.192, p7 14.144, p8 -, p9 -, p10 15.063, p11 13.276, p12 13.706, p13 13.431, d0 70.821, d1 71.288, d2 70.836, d3 70.890, d4 71.788, d5 72.694) |
| ss | 116.671 | req_in_d5 | dout_d5_0 | 20.169 .. 115.004 (17 of 20: p0 27.969, p1 23.428, p2 -, p3 23.466, p4 20.595, p5 21.904, p6 20.169, p7 21.642, p8 -, p9 -, p10 22.826, p11 20.177, p12 20.864, p13 20.670, d0 112.436, d1 112.921, d2 112.348, d3 112.483, d4 113.644, d5 115.004) |

OpenSTA on the routed netlist with its SPEF and `hs3k.sdc`, which cuts every handshake loop at its stage's acknowledge arc and every ring at stage 0's request arc (checked: the block's timing graph less those arcs has no loop; tt: 826 cuts took effect, ss: 826 cuts took effect). OpenSTA 3.1.0 levelises the graph without looking at set_disable_timing and cuts arcs of its own (tt: 252, ss: 252, `build/block/hs3k/sta/CORNER/disabled.txt`): a pipeline whose request path crosses one of them has no req_in -> req_out path in the table (-).

## Simulation

- iverilog, every stage of the block: PASS hs3k pipelines=20 tokens=6 each, every one of 690 pipeline stages passed every token, 6 data paths as their model, 128 ring stages each rose >= 40 times in 40 phase pairs, idle at end
- ngspice, transistor level, one part only: ring r0 (44 of 3579 cells; the cells' schematic SPICE as write_cdl placed them, no wire parasitics), free running (step = 1, hold = 0) at tt: pass; period 6.970 ns (periods 6.970, 6.970, 6.970 ns, steady within 1%). The rest of the block is not simulated at transistor level.

![hs3k](hs3k.png)

Routed block (4.68 px/um, kit layer colours, legend on the right; left out so the routing shows: DigiBnd, prBoundary, ThickGateOx, NWell, pSD): `build/block/hs3k/hs3k.gds`.
