# Block `hs1k`

Regenerate: `zicel block hs1k` (about 706 s here). Source: `blocks/hs1k/hs1k.v` (netlist), `hs1k.sdc`, `flow.tcl`, `hs1k_tb.v`.

A generated handshake block (zicel.blocks.generate from blocks/NAME/block.yaml): control pipelines with forks and joins, bundled-data pipelines with latches and XOR / XNOR logic, Muller rings with step and hold gates, fan-out trees for reset and the gates; every cell of the library.

## Sign-off

| check | result |
|---|---|
| OpenROAD pin access | #stdCellPinNoAp = [0, 0], DRT-0073/0074: none |
| detailed routing | 0 violations |
| taps | 227 tapcells + 86 row-end TAPs; largest tap spacing (tap to tap, 2x row end to tap) 36.00 um (template tap_pitch_max 36.0) |
| kit DRC (run_drc.py --no_density, extra rules, flat) | 0 violations over 862 rules |
| kit LVS (run_lvs.py --run_mode=deep; merged GDS kept hierarchical vs the cells' CDL with bulk pins and the write_cdl netlist) | match (1200 cell instances, 11099 devices) |
| netgen (Magic extraction of the block flattened vs the cells' SPICE and the write_cdl netlist) | match (devices layout / schematic: 11099 / 11099) |
| pin deck on the routed block | pass (3313 cell pins, >= 2 on-grid Via1 sites each) |
| iverilog token test | pass: PASS hs1k pipelines=9 tokens=6 each, every one of 234 pipeline stages passed every token, 3 data paths as their model, 48 ring stages each rose >= 40 times in 40 phase pairs, idle at end |
| ngspice, transistor level | pass: ring r0 (34 cells), tt: period 5.458 ns |

## Size and routing

- die 203.04 x 207.90 um, core 193.44 x 198.66 um (43 rows of 403 sites), core area 38428.8 um^2
- cell area 34288.5 um^2 (logic cells 32206.2, taps 2082.3); utilisation 89.0% (OpenROAD, taps included, before fillers; target 84% before taps)
- wirelength 34980.0 um, 6330 vias (Metal2-Metal5 signal routing)
- OpenROAD run 353.8 s; detailed routing 233.84 s, global routing 0.24 s, placement 0.84 s
- wall times (s): openroad 353.8, def2stream 12.8, kit_drc 139.5, kit_lvs 26.8, netgen 42.0, kit_lvs_flat 34.4, pin_deck 9.7, sta 7.5, iverilog 2.5, ngspice 52.6

## Cells

| cell | count | job |
|---|---|---|
| `AND2` | 124 | acknowledge AND2(!c, rstn) (76); data logic (XOR) (24); data logic (XNOR) (21); fork acknowledge reset gate (3) |
| `BUF_2` | 125 | fan-out tree buffer (97); channel output ack_out (9); channel output req_out (9); data output (6); ring output (4) |
| `BUF_4` | 20 | fan-out tree buffer (16); fan-out tree root (4) |
| `C2_ASYMR_INV` | 4 | ring gate: falls only while hold = 0 (4) |
| `C2_ASYM_INV` | 13 | entry gate: a token enters on req_in & go (9); ring gate: rises only while step = 1 (4) |
| `C2_BN_INV` | 35 | pipeline stage (acknowledge uninverted) (27); ring stage (acknowledge uninverted) (8) |
| `C2_CMA_2XW` | 13 | pipeline stage (9); bundled-data stage controller (3); ring stage (1) |
| `C2_CMA_INV` | 13 | pipeline stage (7); bundled-data stage controller (3); ring stage (2); fork stage into 2 branches (1) |
| `C2_CMA_INV_2` | 13 | pipeline stage (7); bundled-data stage controller (3); ring stage (2); fork stage into 2 branches (1) |
| `C2_CMA_INV_4` | 13 | pipeline stage (9); bundled-data stage controller (2); ring stage (2) |
| `C2_CMA_STD` | 14 | pipeline stage (9); bundled-data stage controller (2); ring stage (2); fork stage into 3 branches (1) |
| `C2_CMO_INV` | 13 | pipeline stage (8); bundled-data stage controller (3); ring stage (2) |
| `C2_CMO_INV_2` | 12 | pipeline stage (8); bundled-data stage controller (2); ring stage (2) |
| `C2_CMO_INV_4` | 12 | pipeline stage (8); bundled-data stage controller (2); ring stage (2) |
| `C2_CMO_STD` | 12 | pipeline stage (8); bundled-data stage controller (3); ring stage (1) |
| `C2_CSU_2XW` | 13 | pipeline stage (8); bundled-data stage controller (3); ring stage (2) |
| `C2_CSU_INV` | 13 | pipeline stage (8); bundled-data stage controller (3); ring stage (2) |
| `C2_CSU_INV_2` | 12 | pipeline stage (8); bundled-data stage controller (3); ring stage (1) |
| `C2_CSU_INV_4` | 13 | pipeline stage (8); ring stage (3); bundled-data stage controller (2) |
| `C2_CSU_STD` | 12 | pipeline stage (8); bundled-data stage controller (3); ring stage (1) |
| `C2_CVB_INV` | 14 | pipeline stage (9); bundled-data stage controller (3); fork stage into 3 branches (1); ring stage (1) |
| `C2_CVB_INV_2` | 15 | pipeline stage (9); bundled-data stage controller (3); ring stage (2); fork stage into 3 branches (1) |
| `C2_CVB_INV_4` | 12 | pipeline stage (7); bundled-data stage controller (2); ring stage (2); fork stage into 2 branches (1) |
| `C2_CVB_STD` | 14 | pipeline stage (9); bundled-data stage controller (3); ring stage (2) |
| `C2_RSTN_INV` | 101 | acknowledge reset gate (A = B) (85); acknowledge reset gate of the last stage (9); ring stage 1, cleared by the reset (4); fork acknowledge: C-element of both branches, reset (3) |
| `C2_SETN_INV` | 4 | ring stage 0, set by the reset (4) |
| `C3_CSU_INV` | 6 | fork acknowledge: C-element of three branches (3); join stage of 2 branches (3) |
| `C4_CMA_INV` | 1 | join stage of 3 branches (1) |
| `C4_CMO_INV` | 1 | join stage of 3 branches (1) |
| `C4_CSU_INV` | 1 | join stage of 3 branches (1) |
| `DLY2` | 24 | request delay (bundled data) (24) |
| `DLY4` | 21 | request delay (bundled data) (21) |
| `FILL_1` | 287 |  |
| `FILL_2` | 172 |  |
| `FILL_4` | 309 |  |
| `INV_1` | 185 | acknowledge inverter (129); latch enable and acknowledge inverter (48); ring acknowledge inverter (8) |
| `INV_2` | 15 | fork acknowledge inverter (15) |
| `INV_4` | 10 | inverter on the external ack_in (9); active-high reset rst = !rstn (root of the rst tree) (1) |
| `LATCH` | 96 | data latch, transparent while the stage is empty (96) |
| `NAND2` | 37 | data logic (XOR) (24); acknowledge of a C2_BN_INV stage, NAND2(!c, rstn) (13) |
| `NOR2` | 75 | acknowledge NOR2(c, rst) (54); data logic (XNOR) (21) |
| `OR2` | 67 | data logic (XOR) (24); acknowledge of a C2_BN_INV stage, OR2(c, rst) (22); data logic (XNOR) (21) |
| `TAP` | 313 |  |
| `TIEHI` | 1 | constant output tie_hi (1) |
| `TIELO` | 1 | constant output tie_lo (1) |

Every cell of `cells/` is in the routed block.

## Generated block

`zicel generate hs1k` writes `hs1k.v`, `hs1k.sdc`, `hs1k_tb.v` and `roles.yaml` from `blocks/hs1k/block.yaml` (the same file gives the same sources): 1200 instances, 234 pipeline stages in 6 control pipelines (head 4, fork into 2 / 3 branches of 8, join, tail 6) and 3 bundled-data pipelines (16 stages, 2 bits), 4 rings of 12 stages, fan-out trees of at most 8 loads.

## LVS

| LVS | verdict | devices | wall / CPU s |
|---|---|---|---|
| kit LVS, hierarchical (sign-off: `run_lvs.py --run_mode=deep`, cells as subcircuits) | match | 11099 (1200 cell instances) | 27 / 18 |
| netgen (second opinion: Magic extraction of the block flattened) | match | 11099 / 11099 (layout / schematic) | 42 / 32 |
| kit LVS, the former flat compare (for the record; block flattened, cells' labels dropped) | FAIL: devices of d1_s3 (C2_CVB_STD), d2_s5 (C2_CVB_STD) | 11099 | 34 / 29 |

The sign-off LVS is the hierarchical one: every cell is compared once as a subcircuit (its pins named by its labels; its NWell and substrate as pins of their own, VNW / VPW in the cells' CDL, which the routed top ties to VDD / VSS as the TAPs do in the layout), then the block compares cell instances. The former flat compare has to pair the inner nodes of each C2_CVB's two series stacks (VSS-A-x-B-P and VSS-B-y-A-P, alike but for which of A and B gates the device at the rail) among all the unnamed devices of the block; here it paired them the wrong way round (the row above), on the GDS that the hierarchical LVS and netgen match.

## Utilisation and routing

- utilisation 89.0% with the taps (OpenROAD, before fillers), target 84% of the core for the logic cells before taps, placement density 0.96; 227 tapcells + 86 row-end TAPs
- pin access: CPU 56 s, wall 117 s; detailed routing: CPU 171 s, wall 352 s, violations per iteration 188 -> 44 -> 19 -> 0; 34980.0 um, 6330 vias
- the whole flow: 706 s wall, 392 s CPU of the tools (machine shared with other jobs: wall times vary, CPU times less)
- how far the utilisation goes and what stops it: `reports/density.md` (`make density`: OpenROAD alone on hs1k at rising targets)

## Timing (OpenSTA)

| corner | worst path (ns) | from | to | pipelines' req_in -> req_out (ns) |
|---|---|---|---|---|
| tt | 46.787 | req_in_d1 | dout_d1_1 | 10.244 .. 45.843 (5 of 9: p0 -, p1 -, p2 -, p3 -, p4 10.244, p5 11.196, d0 45.843, d1 45.838, d2 45.644) |
| ss | 74.136 | req_in_d0 | dout_d0_1 | 15.650 .. 72.690 (5 of 9: p0 -, p1 -, p2 -, p3 -, p4 15.650, p5 17.031, d0 72.690, d1 72.630, d2 72.457) |

OpenSTA on the routed netlist with its SPEF and `hs1k.sdc`, which cuts every handshake loop at its stage's acknowledge arc and every ring at stage 0's request arc (checked: the block's timing graph less those arcs has no loop; tt: 286 cuts took effect, ss: 286 cuts took effect). OpenSTA 3.1.0 levelises the graph without looking at set_disable_timing and cuts arcs of its own (tt: 133, ss: 133, `build/block/hs1k/sta/CORNER/disabled.txt`): a pipeline whose request path crosses one of them has no req_in -> req_out path in the table (-).

## Simulation

- iverilog, every stage of the block: PASS hs1k pipelines=9 tokens=6 each, every one of 234 pipeline stages passed every token, 3 data paths as their model, 48 ring stages each rose >= 40 times in 40 phase pairs, idle at end
- ngspice, transistor level, one part only: ring r0 (34 of 1200 cells; the cells' schematic SPICE as write_cdl placed them, no wire parasitics), free running (step = 1, hold = 0) at tt: pass; period 5.458 ns (periods 5.458, 5.458, 5.458 ns, steady within 1%). The rest of the block is not simulated at transistor level.

![hs1k](hs1k.png)

Routed block (7.7 px/um, kit layer colours, legend on the right; left out so the routing shows: DigiBnd, prBoundary, ThickGateOx, NWell, pSD): `build/block/hs1k/hs1k.gds`.
