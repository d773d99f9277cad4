# Figures not yet met

The one list of figures the library has set itself and not yet met (zicel/unmet.py).
A row is added when an issue sets a target and removed when its command shows the
target met; CI prints this list last (`python3 -m zicel.unmet`). No release (a
version without `.dev`, a tag) while a row stands.

| figure | target | measured now | command that measures it | issue |
|---|---|---|---|---|
| characterisation of the whole library at every corner, 2 cores | <= 12 min | 7 corners of 47 cells, cold: 6,571 ngspice CPU s for 3,350 simulations + 298 s of re-simulation (20.6 min wall on 6 threads), so at least 57 min on 2 cores; in one timing deck the models' evaluation is 86 % of ngspice's time (C2_CMA_INV tt, 20 fF: 4,329 timepoints, 13,389 iterations); tests/test_liberty.py runs the same work | `zicel lib --timing` (reports/characterisation.md, Run time) | #17 |
| C-element delay at 80 fF, drive 2 / 4 against drive 1 at 20 fF | within 1.0x | drive 4 at 16 INV_1 (~95 fF) against drive 1 at 4 INV_1 (~24 fF), schematic, tt: CMA 1.49x, CSU 1.52x, CVB 1.76x, CMO 1.50x (the two stages that keep the storage node unloaded cost 80-130 ps; tau is better than drive 1) | `zicel study drives` (reports/drives.md) | #15 |
| CI (`make test` from a clean clone) on 2 cores | <= 60 min | 13,097 CPU s (218 CPU-min: at least 109 min on 2 cores), Liberty 7,128 of them; 52.5 min wall on 8 cores (862 passed) | `.ci/run` (reports/ci.md) | #17 |
