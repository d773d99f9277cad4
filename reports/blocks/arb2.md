# Block `arb2`

Regenerate: `zicel block arb2` (about 41 s here). Source: `blocks/arb2/arb2.v` (netlist), `arb2.sdc`, `flow.tcl`, `arb2_tb.v`.

A two-client arbiter for a shared resource around the MUTEX: four-phase handshakes on both client channels and the resource channel; each MUTEX request held until the resource has returned to zero, each client's acknowledge released only after its grant.

## Sign-off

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

## Size and routing

- die 29.76 x 36.96 um, core 20.16 x 27.72 um (6 rows of 42 sites), core area 558.8 um^2
- cell area 408.0 um^2 (logic cells 301.6, taps 106.4); utilisation 73.0% (OpenROAD, taps included, before fillers; target 55% before taps)
- wirelength 267.0 um, 59 vias (Metal2-Metal5 signal routing)
- OpenROAD run 2.6 s; detailed routing 1.45 s, global routing 0.05 s, placement 0.09 s
- wall times (s): openroad 2.6, def2stream 2.8, kit_drc 14.0, kit_lvs 5.4, netgen 0.7, pin_deck 2.8, sta 0.3, iverilog 1.1, ngspice 6.9

## Cells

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

## Delays (OpenSTA)

Uncontested delays through the arbiter, OpenSTA's arc delays (report_dcalc: the Liberty at the routed loads from the SPEF) summed along each chain (zicel/blocks/benches/arb2.py: why not a path report). A contested decision adds the MUTEX's resolution time: tau and the MTBF terms in reports/mutex.md.

| corner | r1+ -> ro+ (ns) | ai+ -> a1+ (ns) | k1- -> ro+ (handover to 2) (ns) | r2+ -> ro+ (ns) | ai+ -> a2+ (ns) | k2- -> ro+ (handover to 1) (ns) |
|---|---|---|---|---|---|---|
| tt | 1.198 | 0.730 | 1.626 | 1.180 | 0.723 | 1.610 |
| ss | 1.812 | 1.079 | 2.504 | 1.786 | 1.068 | 2.478 |

## Simultaneous requests at transistor level

ngspice, tt, the routed netlist with the cells' schematic SPICE (no wire parasitics). Both clients request at every pulse of a common go (every 13 ns, 3 pulses) and hold the request until acknowledged; the resource acknowledges every request. Largest value of the lower of the two grants at any time: 0.025 V; of the two acknowledges: 0.000 V (exclusive: below 10% of VDD).

| pulse | r2 - r1 at the pins (ps) | first acknowledged | a1+ (ns) | a2+ (ns) |
|---|---|---|---|---|
| 1 | 0.35 | client 1 | 3.922 | 6.810 |
| 2 | 0.40 | client 1 | 16.924 | 19.814 |
| 3 | 0.40 | client 1 | 29.924 | 32.814 |

![arb2](arb2.png)

Routed block (20 px/um, kit layer colours, legend on the right; left out so the routing shows: DigiBnd, prBoundary, ThickGateOx, NWell, pSD): `build/block/arb2/arb2.gds`.
