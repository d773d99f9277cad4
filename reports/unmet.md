# Figures not yet met

The one list of figures the library has set itself and not yet met (zicel/unmet.py).
A row is added when an issue sets a target and removed when its command shows the
target met; CI prints this list last (`python3 -m zicel.unmet`). No release (a
version without `.dev`, a tag) while a row stands.

| figure | target | measured now | command that measures it | issue |
|---|---|---|---|---|
| characterisation of the whole library at every corner, 2 cores | <= 12 min | 7 corners of 45 cells, cold: 67.6 min (460-710 s a corner) + 2.8 min of re-simulation, 6,414 + 288 ngspice CPU s, on 2 cores of a machine at load average 14-27 from other sessions; tests/test_liberty.py runs the same work | `zicel lib --timing` (reports/characterisation.md, Run time) | #17 |
| C-element delay at 80 fF, drive 2 / 4 against drive 1 at 20 fF | within 1.0x | drive 4 at 16 INV_1 (~95 fF) against drive 1 at 4 INV_1 (~24 fF), schematic, tt: CMA 1.49x, CSU 1.52x, CVB 1.76x, CMO 1.50x (the two stages that keep the storage node unloaded cost 80-130 ps; tau is better than drive 1) | `zicel study drives` (reports/drives.md) | #15 |
| Monte Carlo with mismatch of every state-holding cell | switches and holds in >= 200 samples at ss and ff | not run | `zicel montecarlo all` | #15 |
