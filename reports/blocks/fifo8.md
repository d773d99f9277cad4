# Block `fifo8`

Regenerate: `zicel block fifo8` (about 146 s here). Source: `blocks/fifo8/fifo8.v` (netlist), `fifo8.sdc`, `flow.tcl`, `fifo8_tb.v`.

An eight-stage bundled-data FIFO of 4-bit words: a four-phase Muller pipeline of C-elements with reset, four LATCHes per stage enabled by NOT c_k, each stage's request delayed by DLY2 (two in the input stage) and AND2 (rising after the matched delay, falling at once).

## Sign-off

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

## Size and routing

- die 71.52 x 73.92 um, core 61.92 x 64.68 um (14 rows of 129 sites), core area 4005.0 um^2
- cell area 2543.6 um^2 (logic cells 2197.6, taps 345.9); utilisation 64.0% (OpenROAD, taps included, before fillers; target 55% before taps)
- wirelength 1526.0 um, 358 vias (Metal2-Metal5 signal routing)
- OpenROAD run 4.1 s; detailed routing 2.51 s, global routing 0.05 s, placement 0.03 s
- wall times (s): openroad 4.1, def2stream 3.2, kit_drc 15.1, kit_lvs 4.8, netgen 1.0, pin_deck 1.9, sta 42.3, iverilog 0.7, ngspice 67.6

## Cells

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

## Matched delay

Per stage: the request's rising delay DLY2 A->X (two in the input stage) + AND2 B->X (OpenSTA report_dcalc, the Liberty at the routed loads from the SPEF) against the stage's slowest LATCH D->Q plus the LATCH setup time (ngspice on the LATCH's R+C netlist, D and EN through two INV_1, smallest D-to-EN-fall interval that still captures, bisection to 1 ps, D rising and falling). The C-element and the enable inverter after the request are further margin, not counted. Worst stage per corner:

| corner | LATCH setup rise / fall (ns) | worst stage | DLY2 + AND2 (ns) | LATCH D->Q (ns) | D->Q + setup (ns) | margin (ns) | req_in -> req_out (ns) | din0 -> dout0 (ns) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.249 / 0.304 | 3 | 0.856 | 0.468 | 0.772 | 0.083 | 16.867 | 3.867 | pass |
| ss | 0.378 / 0.485 | 3 | 1.393 | 0.735 | 1.220 | 0.174 | 25.938 | 6.039 | pass |
| ff | 0.187 / 0.200 | 3 | 0.644 | 0.319 | 0.518 | 0.126 | 11.974 | 2.659 | pass |

Margins of every stage (ns): tt 1: 0.743, 2: 0.111, 3: 0.083, 4: 0.104, 5: 0.097, 6: 0.103, 7: 0.110, 8: 0.122; ss 1: 1.146, 2: 0.208, 3: 0.174, 4: 0.204, 5: 0.193, 6: 0.205, 7: 0.211, 8: 0.228; ff 1: 0.616, 2: 0.136, 3: 0.126, 4: 0.140, 5: 0.135, 6: 0.140, 7: 0.144, 8: 0.150.

## Words at transistor level

ngspice, tt, the routed netlist with the cells' schematic SPICE (no wire parasitics). Sender: a word on din0..3 every 5.5 ns from 2 ns, req_in rising 0.5 ns after it and falling half a period later (open loop: each handshake checked to complete within its period); receiver: ack_in = req_out through 2 kohm into 20 fF. dout sampled at each rise of req_out. Latency of the first word, req_in+ to req_out+ (empty FIFO): 10.659 ns.

| word | sent | received | dout at req_out+ (V) | req_in+ (ns) | req_out+ (ns) |
|---|---|---|---|---|---|
| 1 | 0101 | 0101 | 3.30, 0.00, 3.30, 0.00 | 2.550 | 13.209 |
| 2 | 1010 | 1010 | 0.00, 3.30, 0.00, 3.30 | 8.050 | 18.560 |
| 3 | 0110 | 0110 | 0.00, 3.30, 3.30, 0.00 | 13.550 | 24.059 |
| 4 | 1001 | 1001 | 3.30, 0.00, 0.00, 3.30 | 19.050 | 29.560 |

![fifo8](fifo8.png)

Routed block (20 px/um, kit layer colours, legend on the right; left out so the routing shows: DigiBnd, prBoundary, ThickGateOx, NWell, pSD): `build/block/fifo8/fifo8.gds`.
