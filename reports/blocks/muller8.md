# Block `muller8`

Regenerate: `zicel block muller8` (about 174 s here). Source: `blocks/muller8/muller8.v` (netlist), `muller8.sdc`, `flow.tcl`, `muller8_tb.v`.

An eight-stage four-phase Muller pipeline (request/acknowledge per stage, a C-element per stage, inverters and reset gates on the acknowledge path) with a fork after stage 1 into two three-stage branches and a three-input C-element join.

## Sign-off

| check | result |
|---|---|
| OpenROAD pin access | #stdCellPinNoAp = [0, 0], DRT-0073/0074: none |
| detailed routing | 0 violations |
| taps | 12 tapcells + 20 row-end TAPs; largest tap spacing (tap to tap, 2x row end to tap) 36.00 um (template tap_pitch_max 36.0) |
| kit DRC (run_drc.py --no_density, extra rules, flat) | 0 violations over 862 rules |
| kit LVS (run_lvs.py --run_mode=deep, flattened block vs write_cdl netlist) | match (352 devices) |
| pin deck on the routed block | pass (107 cell pins, >= 2 on-grid Via1 sites each) |
| iverilog token test | pass: PASS muller8 tokens=12 received=12 capacity=4 every stage passed every token, idle at end |
| ngspice, transistor level | pass |

## Size and routing

- die 50.40 x 55.44 um, core 40.80 x 46.20 um (10 rows of 85 sites), core area 1885.0 um^2
- cell area 1241.9 um^2 (logic cells 1029.0, taps 212.9); utilisation 66.0% (OpenROAD, before fillers; target 55%)
- wirelength 660.0 um, 176 vias (Metal2-Metal5 signal routing)
- OpenROAD run 24.4 s; detailed routing 10.12 s, global routing 0.18 s, placement 0.04 s
- wall times (s): openroad 24.4, def2stream 9.4, kit_drc 44.3, kit_lvs 16.5, pin_deck 6.8, sta 0.7, iverilog 4.8, ngspice 53.0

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

Cells of `cells/` not in this block (22): AND2, C2_ASYMR_INV, C2_BN_INV, C2_CMA_INV_2, C2_CMA_INV_4, C2_CMO_INV_2, C2_CMO_INV_4, C2_CSU_INV_2, C2_CSU_INV_4, C2_CVB_INV_2, C2_CVB_INV_4, C2_SETN_INV, C4_CMA_INV, C4_CMO_INV, C4_CSU_INV, DLY2, DLY4, LATCH, MUTEX, NAND2, NOR2, OR2

## Cycle time

Measured: ngspice, transistor level (the cells' schematic SPICE from the tables, the block netlist written by OpenROAD, no wire parasitics), tt corner (mos_tt, 3.3 V, 27 C); self-timed environments (behavioural sources through 2 kohm into 20 fF, about 30 ps): req_in = NOT ack_out (held low while rstn = 0), ack_in = req_out; go = 1. Cycle time: period of req_out from the 3rd to the 4th token; periods from token 2-3, 3-4, 4-5: 2.926, 2.927, 2.926 ns (steady state: all within 1%).

| quantity | ngspice tt | STA tt | STA ss |
|---|---|---|---|
| cycle time (ns) | 2.927 | 3.637 | 5.595 |
| req_in -> req_out latency, empty pipeline (ns) | 3.363 | 4.818 | 7.397 |

First handshake at transistor level (ns; rstn rises at 1.0): left channel req_in+ 1.134, ack_out+ 2.160, req_in- 2.193, ack_out- 3.313; right channel req_out+ 4.497, ack_in+ 4.550, req_out- 6.283, ack_in- 6.331.

STA estimate: OpenSTA with the Liberty on the routed netlist (OpenROAD write_verilog) and its SPEF (OpenROAD extract_parasitics with the ORFS sg13g2 RCX rules), `muller8.sdc` (acknowledge arcs cut). Every handshake loop of a stage a and its successor b is c_a+ -> c_b+ -> c_a- -> c_b- -> c_a+: b's request arc, then the acknowledge (inverter, reset gate, a's acknowledge arc), rising and falling; each term is OpenSTA's arc delay (report_dcalc: Liberty tables at the routed loads and slews), wires left out. The estimate is the slowest loop. Why not one path report: OpenSTA levelises the graph without looking at set_disable_timing and breaks the handshake loops at arcs of its own choosing (`build/block/muller8/sta/tt/disabled.txt`), so no single path holds every loop; the request path req_in -> req_out is reported in full (`path_req_in_req_out.txt`; through the branch OpenSTA left uncut).
- tt: slowest loop s5-s6 3.637 ns; request path req_in -> req_out 4.818 ns; OpenSTA warnings: none; OpenSTA's own loop cuts beyond the SDC's: g1 A Q, g1 B Q, s3b A Q, s4b A Q, s5 B Q
  - s1-s2a: fwd+ 0.331, ack 1.195, fwd- 0.534, ack 0.941 -> 3.001 ns
  - s1-s2b: fwd+ 0.310, ack 1.214, fwd- 0.418, ack 0.967 -> 2.909 ns
  - s2a-s3a: fwd+ 0.401, ack 1.235, fwd- 0.437, ack 0.975 -> 3.048 ns
  - s2b-s3b: fwd+ 0.308, ack 1.056, fwd- 0.363, ack 0.894 -> 2.621 ns
  - s3a-s4a: fwd+ 0.392, ack 1.201, fwd- 0.465, ack 1.071 -> 3.128 ns
  - s3b-s4b: fwd+ 0.410, ack 1.018, fwd- 0.433, ack 0.888 -> 2.750 ns
  - s4a-s5: fwd+ 0.563, ack 1.248, fwd- 0.640, ack 1.060 -> 3.511 ns
  - s4b-s5: fwd+ 0.560, ack 1.231, fwd- 0.626, ack 1.096 -> 3.512 ns
  - s5-s6: fwd+ 0.566, ack 1.358, fwd- 0.507, ack 1.206 -> 3.637 ns
  - s6-s7: fwd+ 0.348, ack 1.260, fwd- 0.588, ack 1.175 -> 3.371 ns
  - s7-s8: fwd+ 0.477, ack 1.345, fwd- 0.600, ack 1.017 -> 3.440 ns
- ss: slowest loop s5-s6 5.595 ns; request path req_in -> req_out 7.397 ns; OpenSTA warnings: none; OpenSTA's own loop cuts beyond the SDC's: g1 A Q, g1 B Q, s3b A Q, s4b A Q, s5 B Q
  - s1-s2a: fwd+ 0.516, ack 1.857, fwd- 0.828, ack 1.435 -> 4.636 ns
  - s1-s2b: fwd+ 0.492, ack 1.899, fwd- 0.643, ack 1.472 -> 4.507 ns
  - s2a-s3a: fwd+ 0.621, ack 1.921, fwd- 0.661, ack 1.496 -> 4.699 ns
  - s2b-s3b: fwd+ 0.492, ack 1.616, fwd- 0.568, ack 1.380 -> 4.056 ns
  - s3a-s4a: fwd+ 0.610, ack 1.833, fwd- 0.716, ack 1.651 -> 4.810 ns
  - s3b-s4b: fwd+ 0.645, ack 1.567, fwd- 0.612, ack 1.369 -> 4.193 ns
  - s4a-s5: fwd+ 0.876, ack 1.929, fwd- 1.003, ack 1.623 -> 5.432 ns
  - s4b-s5: fwd+ 0.856, ack 1.841, fwd- 0.975, ack 1.697 -> 5.369 ns
  - s5-s6: fwd+ 0.891, ack 2.103, fwd- 0.737, ack 1.864 -> 5.595 ns
  - s6-s7: fwd+ 0.534, ack 1.894, fwd- 0.946, ack 1.822 -> 5.195 ns
  - s7-s8: fwd+ 0.728, ack 2.104, fwd- 0.936, ack 1.561 -> 5.330 ns

![muller8](muller8.png)

Routed block (20 px/um, kit layer colours, legend on the right; left out so the routing shows: DigiBnd, prBoundary, ThickGateOx, NWell, pSD): `build/block/muller8/muller8.gds`.
