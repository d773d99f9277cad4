# Figures not yet met

The one list of figures the library has set itself and not yet met (zicel/unmet.py).
A row is added when an issue sets a target and removed when its command shows the
target met; CI prints this list last (`python3 -m zicel.unmet`). No release (a
version without `.dev`, a tag) while a row stands.

| figure | target | measured now | command that measures it | issue |
|---|---|---|---|---|
| characterisation of the whole library at every corner, 2 cores | <= 12 min | 7 corners of 45 cells, cold: 67.6 min (460-710 s a corner) + 2.8 min of re-simulation, 6,414 + 288 ngspice CPU s, on 2 cores of a machine at load average 14-27 from other sessions; tests/test_liberty.py runs the same work | `zicel lib --corner C` for the 7 corners (reports/characterisation.md, Run time) | #17 |
| every arc of every cell re-simulated off the grid within RESIM_TOL (9 %, derived from `zicel lib --accuracy`) at every corner | 0 beyond | 2 of 1,106: tt_125 NAND2 Ar_Yf -9.4 % (1.38 ns, 4.5 fF), fs C2_CVB_INV Ar_Qr -10.9 % (1.56 ns, 12.8 fF): delays that fall steeply between the 1 and 2 ns slew points (C2_CVB_INV at 12.8 fF: 185 ps at 1 ns, -28 ps at 2 ns), which the tables' bilinear interpolation does not follow (the timing bench itself gives 80.3 and 72.3 ps at these points, as the re-simulation); the accuracy cells' interpolation error (6.69 % at the grid-cell centres) does not bound these cells' | `zicel lib --corner tt_125`, `--corner fs` (tests/test_liberty.py test_resim_within_tolerance) | #17 |
| pin capacitance, slow edge against the charge through R | within PINCAP_AGREE (2 %, derived from `zicel lib --accuracy`) for every pin at every corner | DLY2.A fall at ss 2.6 % apart (14.29 / 14.66 fF): its output is within 2 % of its rail at the end of every step, yet with 3x windows both methods read 15.4 fF (the charge is not complete in the 1x window); every other pin of every corner within 2 % | `zicel lib --corner ss` (tests/test_liberty.py test_pin_capacitance_methods_agree) | #17 |
| logic proof and tau at ff | tt, ss, ff | tt, ss | `zicel hold all --corner ff --extracted`, `zicel tau all --corner ff` | #17 |
| tau of the four-input C-elements | C4_CSU_INV, C4_CMA_INV, C4_CMO_INV at tt and ss | not measured | `zicel tau C4_CSU_INV --corner tt,ss` | #14 |
| C-element delay at 80 fF, drive 2 / 4 against drive 1 at 20 fF | within 1.0x | drive 4 at 16 INV_1 (~95 fF) against drive 1 at 4 INV_1 (~24 fF), schematic, tt: CMA 1.49x, CSU 1.52x, CVB 1.76x, CMO 1.50x (the two stages that keep the storage node unloaded cost 80-130 ps; tau is better than drive 1) | `zicel study drives` (reports/drives.md) | #15 |
| C2_BN_INV area against INV_1 + C2_CMA_INV | smaller | 17 sites, equal (INV_1 3 + C2_CMA_INV 14); faster by 6-12 % at tt/ss/ff | `zicel study drives` (reports/drives.md) | #15 |
| Monte Carlo with mismatch of every state-holding cell | switches and holds in >= 200 samples at ss and ff | not run | `zicel montecarlo all` | #15 |
| tau of LATCH beside the C-elements and the kit latch | measured | not measured | `zicel tau LATCH` | #16 |
| cells used in a routed block | every cell | missing: C2_DICE_INV | `python3 -c "from zicel.blocks.config import coverage; print(coverage())"` | #14 #15 #16 #19 |
