# Blocks

Each block is routed and signed off by `zicel block NAME` (zicel/blocks/flow.py: OpenROAD from blocks/NAME/flow.tcl, def2stream, kit DRC and LVS of the merged GDS, the pin deck on the routed block, OpenSTA, iverilog with blocks/NAME/NAME_tb.v, ngspice), which rewrites its part below (reports/blocks/NAME.md, NAME.json, NAME.png) and this index. Regenerate all: `zicel block arb2`, `zicel block fifo8`, `zicel block hs1k`, `zicel block muller8`.

| block | what | cells | core (um^2) | #stdCellPinNoAp / DRT violations | kit DRC | kit LVS | pin deck | STA | iverilog | ngspice | flow errors | run (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| [arb2](#block-arb2) | A two-client arbiter for a shared resource around the MUTEX | 13 | 559 | 0 / 0 | 0 | match | pass | tt: r1+ -> ro+ 1.198 ns, ai+ -> a1+ 0.730 ns, r2+ -> ro+ 1.180 ns, ai+ -> a2+ 0.723 ns, ss: r1+ -> ro+ 1.812 ns, ai+ -> a1+ 1.079 ns, r2+ -> ro+ 1.786 ns, ai+ -> a2+ 1.068 ns | pass | pass (tt, 3 pulses of simultaneous requests, both grants at once <= 0.025 V (6.8 s)) | 0 | 41 |
| [fifo8](#block-fifo8) | An eight-stage bundled-data FIFO of 4-bit words | 73 | 4005 | 0 / 0 | 0 | match | pass | tt: matched-delay margin >= 0.083 ns (stage 3), ss: matched-delay margin >= 0.174 ns (stage 3), ff: matched-delay margin >= 0.126 ns (stage 3) | pass | pass (tt, 4 words, latency 10.659 ns (67.6 s)) | 0 | 146 |
| [hs1k](#block-hs1k) | A generated handshake block | 1206 | 38906 | 0 / 0 | 0 | match | pass | tt: worst path 46.965 ns (req_in_d2 -> dout_d2_0), 286 SDC cuts, every loop cut by the SDC, ss: worst path 74.446 ns (req_in_d2 -> dout_d2_0), 286 SDC cuts, every loop cut by the SDC | pass | pass (ring r0 (34 cells), tt: period 5.246 ns) | 0 | 369 |
| [muller8](#block-muller8) | An eight-stage four-phase Muller pipeline | 38 | 1885 | 0 / 0 | 0 | match | pass | tt: cycle estimate 3.637 ns (s5-s6), ss: cycle estimate 5.595 ns (s5-s6) | pass | pass (tt, cycle 2.927 ns (14.3 s)) | 0 | 52 |

## Block `arb2`

Regenerate: `zicel block arb2` (about 41 s here). Source: `blocks/arb2/arb2.v` (netlist), `arb2.sdc`, `flow.tcl`, `arb2_tb.v`.

A two-client arbiter for a shared resource around the MUTEX: four-phase handshakes on both client channels and the resource channel; each MUTEX request held until the resource has returned to zero, each client's acknowledge released only after its grant.

### Sign-off

| check | result |
|---|---|
| OpenROAD pin access | #stdCellPinNoAp = [0, 0], DRT-0073/0074: none |
| detailed routing | 0 violations |
| taps | 4 tapcells + 12 row-end TAPs; largest tap spacing (tap to tap, 2x row end to tap) 18.72 um (template tap_pitch_max 36.0) |
| kit DRC (run_drc.py --no_density, extra rules, flat) | 0 violations over 862 rules |
| kit LVS (run_lvs.py --run_mode=deep; merged GDS kept hierarchical vs the cells' CDL with bulk pins and the write_cdl netlist) | match (13 cell instances, 110 devices) |
| netgen (Magic extraction of the block flattened vs the cells' SPICE and the write_cdl netlist) | match (devices layout / schematic: 110 / 110) |
| pin deck on the routed block | pass (37 cell pins, >= 2 on-grid Via1 sites each) |
| iverilog token test | pass: PASS arb2 served=48+48 (8 rounds with simultaneous requests) resource handshakes=96 every grant exclusive, idle at end |
| ngspice, transistor level | pass: tt, 3 pulses of simultaneous requests, both grants at once <= 0.025 V (6.8 s) |

### Size and routing

- die 29.76 x 36.96 um, core 20.16 x 27.72 um (6 rows of 42 sites), core area 558.8 um^2
- cell area 408.0 um^2 (logic cells 301.6, taps 106.4); utilisation 73.0% (OpenROAD, taps included, before fillers; target 55% before taps)
- wirelength 267.0 um, 59 vias (Metal2-Metal5 signal routing)
- OpenROAD run 2.6 s; detailed routing 1.45 s, global routing 0.05 s, placement 0.09 s
- wall times (s): openroad 2.6, def2stream 2.8, kit_drc 14.0, kit_lvs 5.4, netgen 0.7, pin_deck 2.8, sta 0.3, iverilog 1.1, ngspice 6.9

### Cells

| cell | count | job |
|---|---|---|
| `AND2` | 2 | granted request g_i = G_i AND r_i |
| `BUF_2` | 3 | ports a1, a2, ro |
| `C2_ASYMR_INV` | 4 | x_i: MUTEX request held until the resource returned to zero; a_i: acknowledge released after the grant |
| `C2_CSU_INV` | 2 | k_i = C(g_i, ai): the resource served client i |
| `FILL_1` | 12 | filler |
| `FILL_2` | 6 | filler |
| `FILL_4` | 11 | filler |
| `MUTEX` | 1 | arbitration: grants G1, G2 from the held requests x1, x2 (metastability filtered) |
| `OR2` | 1 | resource request ro = g1 OR g2 |
| `TAP` | 16 | well taps (tapcell, row ends and between) |

Cells of `cells/` not in this block (37): BUF_4, C2_ASYM_INV, C2_BN_INV, C2_CMA_2XW, C2_CMA_INV, C2_CMA_INV_2, C2_CMA_INV_4, C2_CMA_STD, C2_CMO_INV, C2_CMO_INV_2, C2_CMO_INV_4, C2_CMO_STD, C2_CSU_2XW, C2_CSU_INV_2, C2_CSU_INV_4, C2_CSU_STD, C2_CVB_INV, C2_CVB_INV_2, C2_CVB_INV_4, C2_CVB_STD, C2_DICE_INV, C2_RSTN_INV, C2_SETN_INV, C3_CSU_INV, C4_CMA_INV, C4_CMO_INV, C4_CSU_INV, DLY2, DLY4, INV_1, INV_2, INV_4, LATCH, NAND2, NOR2, TIEHI, TIELO

### Delays (OpenSTA)

Uncontested delays through the arbiter, OpenSTA's arc delays (report_dcalc: the Liberty at the routed loads from the SPEF) summed along each chain (zicel/blocks/benches/arb2.py: why not a path report). A contested decision adds the MUTEX's resolution time: tau and the MTBF terms in reports/mutex.md.

| corner | r1+ -> ro+ (ns) | ai+ -> a1+ (ns) | k1- -> ro+ (handover to 2) (ns) | r2+ -> ro+ (ns) | ai+ -> a2+ (ns) | k2- -> ro+ (handover to 1) (ns) |
|---|---|---|---|---|---|---|
| tt | 1.198 | 0.730 | 1.626 | 1.180 | 0.723 | 1.610 |
| ss | 1.812 | 1.079 | 2.504 | 1.786 | 1.068 | 2.478 |

### Simultaneous requests at transistor level

ngspice, tt, the routed netlist with the cells' schematic SPICE (no wire parasitics). Both clients request at every pulse of a common go (every 13 ns, 3 pulses) and hold the request until acknowledged; the resource acknowledges every request. Largest value of the lower of the two grants at any time: 0.025 V; of the two acknowledges: 0.000 V (exclusive: below 10% of VDD).

| pulse | r2 - r1 at the pins (ps) | first acknowledged | a1+ (ns) | a2+ (ns) |
|---|---|---|---|---|
| 1 | 0.35 | client 1 | 3.922 | 6.810 |
| 2 | 0.40 | client 1 | 16.924 | 19.814 |
| 3 | 0.40 | client 1 | 29.924 | 32.814 |

![arb2](blocks/arb2.png)

Routed block (20 px/um, kit layer colours, legend on the right; left out so the routing shows: DigiBnd, prBoundary, ThickGateOx, NWell, pSD): `build/block/arb2/arb2.gds`.

## Block `fifo8`

Regenerate: `zicel block fifo8` (about 146 s here). Source: `blocks/fifo8/fifo8.v` (netlist), `fifo8.sdc`, `flow.tcl`, `fifo8_tb.v`.

An eight-stage bundled-data FIFO of 4-bit words: a four-phase Muller pipeline of C-elements with reset, four LATCHes per stage enabled by NOT c_k, each stage's request delayed by DLY2 (two in the input stage) and AND2 (rising after the matched delay, falling at once).

### Sign-off

| check | result |
|---|---|
| OpenROAD pin access | #stdCellPinNoAp = [0, 0], DRT-0073/0074: none |
| detailed routing | 0 violations |
| taps | 24 tapcells + 28 row-end TAPs; largest tap spacing (tap to tap, 2x row end to tap) 36.00 um (template tap_pitch_max 36.0) |
| kit DRC (run_drc.py --no_density, extra rules, flat) | 0 violations over 862 rules |
| kit LVS (run_lvs.py --run_mode=deep; merged GDS kept hierarchical vs the cells' CDL with bulk pins and the write_cdl netlist) | match (73 cell instances, 804 devices) |
| netgen (Magic extraction of the block flattened vs the cells' SPICE and the write_cdl netlist) | match (devices layout / schematic: 804 / 804) |
| pin deck on the routed block | pass (202 cell pins, >= 2 on-grid Via1 sites each) |
| iverilog token test | pass: PASS fifo8 words=64 received=64 in order and equal capacity=4 every stage passed every word, idle at end |
| ngspice, transistor level | pass: tt, 4 words, latency 10.659 ns (67.6 s) |

### Size and routing

- die 71.52 x 73.92 um, core 61.92 x 64.68 um (14 rows of 129 sites), core area 4005.0 um^2
- cell area 2543.6 um^2 (logic cells 2197.6, taps 345.9); utilisation 64.0% (OpenROAD, taps included, before fillers; target 55% before taps)
- wirelength 1526.0 um, 358 vias (Metal2-Metal5 signal routing)
- OpenROAD run 4.1 s; detailed routing 2.51 s, global routing 0.05 s, placement 0.03 s
- wall times (s): openroad 4.1, def2stream 3.2, kit_drc 15.1, kit_lvs 4.8, netgen 1.0, pin_deck 1.9, sta 42.3, iverilog 0.7, ngspice 67.6

### Cells

| cell | count | job |
|---|---|---|
| `AND2` | 8 | asymmetric request delay: rises after DLY2, falls at once |
| `BUF_2` | 6 | channel outputs ack_out, req_out, dout0..3 |
| `BUF_4` | 1 | reset net (8 loads) |
| `C2_RSTN_INV` | 8 | stage C-elements c_k = C(r_k, NOT c_{k+1}); RN clears the pipeline |
| `DLY2` | 9 | matched delay of each stage request (>= LATCH D->Q + setup); two in the input stage |
| `FILL_1` | 37 | filler |
| `FILL_2` | 29 | filler |
| `FILL_4` | 141 | filler |
| `INV_1` | 1 | inverts ack_in |
| `INV_2` | 8 | latch enable and acknowledge NOT c_k (four latch enables and one C-element input) |
| `LATCH` | 32 | data: four per stage (a 4-bit word), enable = NOT c_k |
| `TAP` | 52 | well taps (tapcell, row ends and between) |

Cells of `cells/` not in this block (35): C2_ASYMR_INV, C2_ASYM_INV, C2_BN_INV, C2_CMA_2XW, C2_CMA_INV, C2_CMA_INV_2, C2_CMA_INV_4, C2_CMA_STD, C2_CMO_INV, C2_CMO_INV_2, C2_CMO_INV_4, C2_CMO_STD, C2_CSU_2XW, C2_CSU_INV, C2_CSU_INV_2, C2_CSU_INV_4, C2_CSU_STD, C2_CVB_INV, C2_CVB_INV_2, C2_CVB_INV_4, C2_CVB_STD, C2_DICE_INV, C2_SETN_INV, C3_CSU_INV, C4_CMA_INV, C4_CMO_INV, C4_CSU_INV, DLY4, INV_4, MUTEX, NAND2, NOR2, OR2, TIEHI, TIELO

### Matched delay

Per stage: the request's rising delay DLY2 A->X (two in the input stage) + AND2 B->X (OpenSTA report_dcalc, the Liberty at the routed loads from the SPEF) against the stage's slowest LATCH D->Q plus the LATCH setup time (ngspice on the LATCH's R+C netlist, D and EN through two INV_1, smallest D-to-EN-fall interval that still captures, bisection to 1 ps, D rising and falling). The C-element and the enable inverter after the request are further margin, not counted. Worst stage per corner:

| corner | LATCH setup rise / fall (ns) | worst stage | DLY2 + AND2 (ns) | LATCH D->Q (ns) | D->Q + setup (ns) | margin (ns) | req_in -> req_out (ns) | din0 -> dout0 (ns) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.249 / 0.304 | 3 | 0.856 | 0.468 | 0.772 | 0.083 | 16.867 | 3.867 | pass |
| ss | 0.378 / 0.485 | 3 | 1.393 | 0.735 | 1.220 | 0.174 | 25.938 | 6.039 | pass |
| ff | 0.187 / 0.200 | 3 | 0.644 | 0.319 | 0.518 | 0.126 | 11.974 | 2.659 | pass |

Margins of every stage (ns): tt 1: 0.743, 2: 0.111, 3: 0.083, 4: 0.104, 5: 0.097, 6: 0.103, 7: 0.110, 8: 0.122; ss 1: 1.146, 2: 0.208, 3: 0.174, 4: 0.204, 5: 0.193, 6: 0.205, 7: 0.211, 8: 0.228; ff 1: 0.616, 2: 0.136, 3: 0.126, 4: 0.140, 5: 0.135, 6: 0.140, 7: 0.144, 8: 0.150.

### Words at transistor level

ngspice, tt, the routed netlist with the cells' schematic SPICE (no wire parasitics). Sender: a word on din0..3 every 5.5 ns from 2 ns, req_in rising 0.5 ns after it and falling half a period later (open loop: each handshake checked to complete within its period); receiver: ack_in = req_out through 2 kohm into 20 fF. dout sampled at each rise of req_out. Latency of the first word, req_in+ to req_out+ (empty FIFO): 10.659 ns.

| word | sent | received | dout at req_out+ (V) | req_in+ (ns) | req_out+ (ns) |
|---|---|---|---|---|---|
| 1 | 0101 | 0101 | 3.30, 0.00, 3.30, 0.00 | 2.550 | 13.209 |
| 2 | 1010 | 1010 | 0.00, 3.30, 0.00, 3.30 | 8.050 | 18.560 |
| 3 | 0110 | 0110 | 0.00, 3.30, 3.30, 0.00 | 13.550 | 24.059 |
| 4 | 1001 | 1001 | 3.30, 0.00, 0.00, 3.30 | 19.050 | 29.560 |

![fifo8](blocks/fifo8.png)

Routed block (20 px/um, kit layer colours, legend on the right; left out so the routing shows: DigiBnd, prBoundary, ThickGateOx, NWell, pSD): `build/block/fifo8/fifo8.gds`.

## Block `hs1k`

Regenerate: `zicel block hs1k` (about 369 s here). Source: `blocks/hs1k/hs1k.v` (netlist), `hs1k.sdc`, `flow.tcl`, `hs1k_tb.v`.

A generated handshake block (zicel.blocks.generate from blocks/NAME/block.yaml): control pipelines with forks and joins, bundled-data pipelines with latches and XOR / XNOR logic, Muller rings with step and hold gates, fan-out trees for reset and the gates; every cell of the library.

### Sign-off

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

### Size and routing

- die 205.44 x 207.90 um, core 195.84 x 198.66 um (43 rows of 408 sites), core area 38905.6 um^2
- cell area 34709.9 um^2 (logic cells 32627.5, taps 2082.3); utilisation 89.0% (OpenROAD, taps included, before fillers; target 84% before taps)
- wirelength 29093.0 um, 6091 vias (Metal2-Metal5 signal routing)
- OpenROAD run 118.0 s; detailed routing 96.28 s, global routing 0.12 s, placement 0.61 s
- wall times (s): openroad 118.0, def2stream 8.5, kit_drc 81.0, kit_lvs 17.0, netgen 39.0, kit_lvs_flat 22.9, pin_deck 9.4, sta 8.6, iverilog 2.3, ngspice 50.0

### Cells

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

### Generated block

`zicel generate hs1k` writes `hs1k.v`, `hs1k.sdc`, `hs1k_tb.v` and `roles.yaml` from `blocks/hs1k/block.yaml` (the same file gives the same sources): 1206 instances, 234 pipeline stages in 6 control pipelines (head 4, fork into 2 / 3 branches of 8, join, tail 6) and 3 bundled-data pipelines (16 stages, 2 bits), 4 rings of 12 stages, fan-out trees of at most 8 loads.

### LVS

| LVS | verdict | devices | wall / CPU s |
|---|---|---|---|
| kit LVS, hierarchical (sign-off: `run_lvs.py --run_mode=deep`, cells as subcircuits) | match | 11209 (1206 cell instances) | 17 / 16 |
| netgen (second opinion: Magic extraction of the block flattened) | match | 11209 / 11209 (layout / schematic) | 39 / 38 |
| kit LVS, the former flat compare (for the record; block flattened, cells' labels dropped) | FAIL: devices of d0_s11 (C2_CVB_STD) | 11209 | 23 / 21 |

The sign-off LVS is the hierarchical one: every cell is compared once as a subcircuit (its pins named by its labels; its NWell and substrate as pins of their own, VNW / VPW in the cells' CDL, which the routed top ties to VDD / VSS as the TAPs do in the layout), then the block compares cell instances. The former flat compare has to pair the inner nodes of each C2_CVB's two series stacks (VSS-A-x-B-P and VSS-B-y-A-P, alike but for which of A and B gates the device at the rail) among all the unnamed devices of the block; here it paired them the wrong way round (the row above), on the GDS that the hierarchical LVS and netgen match.

### Utilisation and routing

- utilisation 89.0% with the taps (OpenROAD, before fillers), target 84% of the core for the logic cells before taps, placement density 0.96; 227 tapcells + 86 row-end TAPs
- pin access: CPU 53 s, wall 19 s; detailed routing: CPU 224 s, wall 159 s, violations per iteration 113 -> 12 -> 12 -> 1 -> 1 -> 0; 29093.0 um, 6091 vias
- the whole flow: 369 s wall, 398 s CPU of the tools (machine shared with other jobs: wall times vary, CPU times less)
- how far the utilisation goes and what stops it: `reports/density.md` (`make density`: OpenROAD alone on hs1k at rising targets)

### Timing (OpenSTA)

| corner | worst path (ns) | from | to | pipelines' req_in -> req_out (ns) |
|---|---|---|---|---|
| tt | 46.965 | req_in_d2 | dout_d2_0 | 10.300 .. 46.172 (5 of 9: p0 -, p1 -, p2 -, p3 -, p4 11.546, p5 10.300, d0 45.819, d1 46.083, d2 46.172) |
| ss | 74.446 | req_in_d2 | dout_d2_0 | 15.793 .. 73.201 (5 of 9: p0 -, p1 -, p2 -, p3 -, p4 17.708, p5 15.793, d0 72.607, d1 73.085, d2 73.201) |

OpenSTA on the routed netlist with its SPEF and `hs1k.sdc`, which cuts every handshake loop at its stage's acknowledge arc and every ring at stage 0's request arc (checked: the block's timing graph less those arcs has no loop; tt: 286 cuts took effect, ss: 286 cuts took effect). OpenSTA 3.1.0 levelises the graph without looking at set_disable_timing and cuts arcs of its own (tt: 133, ss: 133, `build/block/hs1k/sta/CORNER/disabled.txt`): a pipeline whose request path crosses one of them has no req_in -> req_out path in the table (-).

### Simulation

- iverilog, every stage of the block: PASS hs1k pipelines=9 tokens=6 each, every one of 234 pipeline stages passed every token, 3 data paths as their model, 48 ring stages each rose >= 40 times in 40 phase pairs, 2 MUTEXes granted both clients and never both at once, idle at end
- ngspice, transistor level, one part only: ring r0 (34 of 1206 cells; the cells' schematic SPICE as write_cdl placed them, no wire parasitics), free running (step = 1, hold = 0) at tt: pass; period 5.246 ns (periods 5.246, 5.246, 5.246 ns, steady within 1%). The rest of the block is not simulated at transistor level.

![hs1k](blocks/hs1k.png)

Routed block (7.7 px/um, kit layer colours, legend on the right; left out so the routing shows: DigiBnd, prBoundary, ThickGateOx, NWell, pSD): `build/block/hs1k/hs1k.gds`.

## Block `muller8`

Regenerate: `zicel block muller8` (about 52 s here). Source: `blocks/muller8/muller8.v` (netlist), `muller8.sdc`, `flow.tcl`, `muller8_tb.v`.

An eight-stage four-phase Muller pipeline (request/acknowledge per stage, a C-element per stage, inverters and reset gates on the acknowledge path) with a fork after stage 1 into two three-stage branches and a three-input C-element join.

### Sign-off

| check | result |
|---|---|
| OpenROAD pin access | #stdCellPinNoAp = [0, 0], DRT-0073/0074: none |
| detailed routing | 0 violations |
| taps | 12 tapcells + 20 row-end TAPs; largest tap spacing (tap to tap, 2x row end to tap) 36.00 um (template tap_pitch_max 36.0) |
| kit DRC (run_drc.py --no_density, extra rules, flat) | 0 violations over 862 rules |
| kit LVS (run_lvs.py --run_mode=deep; merged GDS kept hierarchical vs the cells' CDL with bulk pins and the write_cdl netlist) | match (38 cell instances, 352 devices) |
| netgen (Magic extraction of the block flattened vs the cells' SPICE and the write_cdl netlist) | match (devices layout / schematic: 352 / 352) |
| pin deck on the routed block | pass (107 cell pins, >= 2 on-grid Via1 sites each) |
| iverilog token test | pass: PASS muller8 tokens=12 received=12 capacity=4 every stage passed every token, idle at end |
| ngspice, transistor level | pass: tt, cycle 2.927 ns (14.3 s) |

### Size and routing

- die 50.40 x 55.44 um, core 40.80 x 46.20 um (10 rows of 85 sites), core area 1885.0 um^2
- cell area 1241.9 um^2 (logic cells 1029.0, taps 212.9); utilisation 66.0% (OpenROAD, taps included, before fillers; target 55% before taps)
- wirelength 660.0 um, 176 vias (Metal2-Metal5 signal routing)
- OpenROAD run 7.8 s; detailed routing 3.93 s, global routing 0.08 s, placement 0.05 s
- wall times (s): openroad 7.8, def2stream 2.9, kit_drc 13.8, kit_lvs 4.3, netgen 0.8, pin_deck 1.9, sta 0.2, iverilog 1.0, ngspice 14.5

### Cells

| cell | count | job |
|---|---|---|
| `BUF_2` | 2 | channel outputs ack_out, req_out |
| `BUF_4` | 1 | reset net (10 loads) |
| `C2_ASYM_INV` | 1 | entry gate: token enters on req_in & go, return to zero never blocked |
| `C2_CMA_2XW` | 1 | stage s7 |
| `C2_CMA_INV` | 1 | stage s2a |
| `C2_CMA_STD` | 1 | fork stage s1 |
| `C2_CMO_INV` | 1 | stage s6 |
| `C2_CMO_STD` | 1 | stage s4b |
| `C2_CSU_2XW` | 1 | stage s8 |
| `C2_CSU_INV` | 1 | stage s4a |
| `C2_CSU_STD` | 1 | stage s3a |
| `C2_CVB_INV` | 1 | stage s3b |
| `C2_CVB_STD` | 1 | stage s2b |
| `C2_RSTN_INV` | 10 | reset gates on every acknowledge (A = B); the fork's acknowledge join (A, B = both branches) |
| `C3_CSU_INV` | 1 | join stage: two branches and the acknowledge |
| `FILL_1` | 20 | filler |
| `FILL_2` | 17 | filler |
| `FILL_4` | 59 | filler |
| `INV_1` | 9 | acknowledge inverters |
| `INV_2` | 1 | acknowledge inverter of the join stage |
| `INV_4` | 1 | inverter on the external ack_in |
| `TAP` | 32 | well taps (tapcell, row ends and between) |
| `TIEHI` | 1 | constant output tie_hi |
| `TIELO` | 1 | constant output tie_lo |

Cells of `cells/` not in this block (23): AND2, C2_ASYMR_INV, C2_BN_INV, C2_CMA_INV_2, C2_CMA_INV_4, C2_CMO_INV_2, C2_CMO_INV_4, C2_CSU_INV_2, C2_CSU_INV_4, C2_CVB_INV_2, C2_CVB_INV_4, C2_DICE_INV, C2_SETN_INV, C4_CMA_INV, C4_CMO_INV, C4_CSU_INV, DLY2, DLY4, LATCH, MUTEX, NAND2, NOR2, OR2

### Cycle time

Measured: ngspice, transistor level (the cells' schematic SPICE from the tables, the block netlist written by OpenROAD, no wire parasitics), tt corner (mos_tt, 3.3 V, 27 C); self-timed environments (behavioural sources through 2 kohm into 20 fF, about 30 ps): req_in = NOT ack_out (held low while rstn = 0), ack_in = req_out; go = 1. Cycle time: period of req_out from the 3rd to the 4th token; periods from token 2-3, 3-4, 4-5: 2.926, 2.927, 2.926 ns (steady state: all within 1%).

| quantity | ngspice tt | STA tt | STA ss |
|---|---|---|---|
| cycle time (ns) | 2.927 | 3.637 | 5.595 |
| req_in -> req_out latency, empty pipeline (ns) | 3.363 | 4.814 | 7.390 |

First handshake at transistor level (ns; rstn rises at 1.0): left channel req_in+ 1.134, ack_out+ 2.160, req_in- 2.193, ack_out- 3.313; right channel req_out+ 4.497, ack_in+ 4.550, req_out- 6.283, ack_in- 6.331.

STA estimate: OpenSTA with the Liberty on the routed netlist (OpenROAD write_verilog) and its SPEF (OpenROAD extract_parasitics with the ORFS sg13g2 RCX rules), `muller8.sdc` (acknowledge arcs cut). Every handshake loop of a stage a and its successor b is c_a+ -> c_b+ -> c_a- -> c_b- -> c_a+: b's request arc, then the acknowledge (inverter, reset gate, a's acknowledge arc), rising and falling; each term is OpenSTA's arc delay (report_dcalc: Liberty tables at the routed loads and slews), wires left out. The estimate is the slowest loop. Why not one path report: OpenSTA levelises the graph without looking at set_disable_timing and breaks the handshake loops at arcs of its own choosing (`build/block/muller8/sta/tt/disabled.txt`), so no single path holds every loop; the request path req_in -> req_out is reported in full (`path_req_in_req_out.txt`; through the branch OpenSTA left uncut).
- tt: slowest loop s5-s6 3.637 ns; request path req_in -> req_out 4.814 ns; OpenSTA warnings: none; OpenSTA's own loop cuts beyond the SDC's: g1 A Q, g1 B Q, s3b A Q, s4b A Q, s5 B Q
  - s1-s2a: fwd+ 0.331, ack 1.195, fwd- 0.534, ack 0.941 -> 3.000 ns
  - s1-s2b: fwd+ 0.310, ack 1.214, fwd- 0.418, ack 0.967 -> 2.908 ns
  - s2a-s3a: fwd+ 0.401, ack 1.235, fwd- 0.436, ack 0.975 -> 3.047 ns
  - s2b-s3b: fwd+ 0.307, ack 1.055, fwd- 0.362, ack 0.892 -> 2.616 ns
  - s3a-s4a: fwd+ 0.392, ack 1.200, fwd- 0.464, ack 1.071 -> 3.127 ns
  - s3b-s4b: fwd+ 0.410, ack 1.016, fwd- 0.432, ack 0.887 -> 2.745 ns
  - s4a-s5: fwd+ 0.562, ack 1.247, fwd- 0.638, ack 1.060 -> 3.508 ns
  - s4b-s5: fwd+ 0.559, ack 1.230, fwd- 0.622, ack 1.096 -> 3.508 ns
  - s5-s6: fwd+ 0.566, ack 1.357, fwd- 0.507, ack 1.206 -> 3.637 ns
  - s6-s7: fwd+ 0.348, ack 1.259, fwd- 0.588, ack 1.174 -> 3.370 ns
  - s7-s8: fwd+ 0.477, ack 1.345, fwd- 0.599, ack 1.017 -> 3.439 ns
- ss: slowest loop s5-s6 5.595 ns; request path req_in -> req_out 7.390 ns; OpenSTA warnings: none; OpenSTA's own loop cuts beyond the SDC's: g1 A Q, g1 B Q, s3b A Q, s4b A Q, s5 B Q
  - s1-s2a: fwd+ 0.515, ack 1.856, fwd- 0.828, ack 1.434 -> 4.633 ns
  - s1-s2b: fwd+ 0.492, ack 1.900, fwd- 0.642, ack 1.471 -> 4.505 ns
  - s2a-s3a: fwd+ 0.621, ack 1.920, fwd- 0.660, ack 1.494 -> 4.695 ns
  - s2b-s3b: fwd+ 0.491, ack 1.612, fwd- 0.566, ack 1.373 -> 4.043 ns
  - s3a-s4a: fwd+ 0.610, ack 1.832, fwd- 0.715, ack 1.652 -> 4.808 ns
  - s3b-s4b: fwd+ 0.644, ack 1.563, fwd- 0.611, ack 1.362 -> 4.180 ns
  - s4a-s5: fwd+ 0.876, ack 1.929, fwd- 1.000, ack 1.624 -> 5.429 ns
  - s4b-s5: fwd+ 0.854, ack 1.841, fwd- 0.971, ack 1.698 -> 5.363 ns
  - s5-s6: fwd+ 0.892, ack 2.102, fwd- 0.736, ack 1.865 -> 5.595 ns
  - s6-s7: fwd+ 0.534, ack 1.893, fwd- 0.946, ack 1.822 -> 5.194 ns
  - s7-s8: fwd+ 0.728, ack 2.104, fwd- 0.935, ack 1.561 -> 5.328 ns

![muller8](blocks/muller8.png)

Routed block (20 px/um, kit layer colours, legend on the right; left out so the routing shows: DigiBnd, prBoundary, ThickGateOx, NWell, pSD): `build/block/muller8/muller8.gds`.
