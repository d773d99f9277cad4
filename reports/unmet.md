# Figures not yet met

The one list of figures the library has set itself and not yet met (zicel/unmet.py).
A row is added when an issue sets a target and removed when its command shows the
target met; CI prints this list last (`python3 -m zicel.unmet`). No release (a
version without `.dev`, a tag) while a row stands.

| figure | target | measured now | command that measures it | issue |
|---|---|---|---|---|
| Liberty corners | 7 (tt 3.3 V 25 C, ss, ff, tt -40 C, tt 125 C, fs, sf) | 3 (tt, ss, ff) | `ls lib/` | #17 |
| characterisation of the whole library at every corner, 2 cores | <= 12 min | 3 corners of 24 cells: 130-170 s each on 2 threads (reports/characterisation.md) | `zicel lib --corner C` (Run time section) | #17 |
| logic proof at ff (tau at ff: met, reports/tau.md) | tt, ss, ff | tt, ss in reports/pex.md | `zicel hold all --corner ff --extracted` | #17 |
| cells used in a routed block | every cell | missing: AND2 C4_CMA_INV C4_CMO_INV C4_CSU_INV DLY2 DLY4 LATCH NAND2 NOR2 OR2 | `python3 -c "from zicel.blocks.config import coverage; print(coverage())"` | #14 #15 #16 |
| Muller ring per topology read through a divider chain | 4 rings, per-stage delay from the divided pulse widths | none | - (not built) | #14 |
| C-element delay at 80 fF, drive 2 / 4 against drive 1 at 20 fF | within 1.0x | drive 4 at 16 INV_1 (~95 fF) against drive 1 at 4 INV_1 (~24 fF), schematic, tt: CMA 1.49x, CSU 1.52x, CVB 1.76x, CMO 1.50x (the two stages that keep the storage node unloaded cost 80-130 ps; tau is better than drive 1) | `zicel study drives` (reports/drives.md) | #15 |
| Monte Carlo with mismatch of every state-holding cell | switches and holds in >= 200 samples at ss and ff | not run | `zicel montecarlo all` | #15 |
| MUTEX | signed off; grants never both above 10 % of VDD at the balance point | not built | `zicel tau MUTEX` | #16 |
| kit KLayout LVS of a 1,000-instance block | match | "Netlists don't match" (two C2_CVB instances, a 1,060-instance block) | `zicel block <large block>` | #18 |
| critical charge per state-holding cell | Qcrit of every node, tt and ss | not measured | `zicel seu CELL --corner C` | #19 |
| LibreLane's Magic DRC of muller8 | 0 markers | 60 markers, all NW.e1 at the outer NWell edge of the row-end TAPs: the kit's Magic tech has no DigiBnd rule (NW.e1.dig 0.24 um); the kit's KLayout deck passes the same GDS | `zicel librelane muller8` | #17 |
