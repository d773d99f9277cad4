# Block `muller8`

Regenerate: `zicel block muller8` (about 52 s here). Source: `blocks/muller8/muller8.v` (netlist), `muller8.sdc`, `flow.tcl`, `muller8_tb.v`.

An eight-stage four-phase Muller pipeline (request/acknowledge per stage, a C-element per stage, inverters and reset gates on the acknowledge path) with a fork after stage 1 into two three-stage branches and a three-input C-element join.

## Sign-off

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

## Size and routing

- die 50.40 x 55.44 um, core 40.80 x 46.20 um (10 rows of 85 sites), core area 1885.0 um^2
- cell area 1241.9 um^2 (logic cells 1029.0, taps 212.9); utilisation 66.0% (OpenROAD, taps included, before fillers; target 55% before taps)
- wirelength 660.0 um, 176 vias (Metal2-Metal5 signal routing)
- OpenROAD run 7.8 s; detailed routing 3.93 s, global routing 0.08 s, placement 0.05 s
- wall times (s): openroad 7.8, def2stream 2.9, kit_drc 13.8, kit_lvs 4.3, netgen 0.8, pin_deck 1.9, sta 0.2, iverilog 1.0, ngspice 14.5

## Cells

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

## Cycle time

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

![muller8](muller8.png)

Routed block (20 px/um, kit layer colours, legend on the right; left out so the routing shows: DigiBnd, prBoundary, ThickGateOx, NWell, pSD): `build/block/muller8/muller8.gds`.
