# Figures not yet met

The one list of figures the library has set itself and not yet met (zicel/unmet.py).
A row is added when an issue sets a target and removed when its command shows the
target met; CI prints this list last (`python3 -m zicel.unmet`). No release (a
version without `.dev`, a tag) while a row stands.

| figure | target | measured now | command that measures it | issue |
|---|---|---|---|---|
| characterisation of the whole library at every corner, 2 cores | <= 12 min | 7 corners of 47 cells, cold, on 2 cores (taskset): 50.9 min with the re-simulation (5,697 + 267 ngspice CPU s, 3,359 simulations), after ngspice went to one thread (7 cells at tt on 2 cores: 77 -> 65 s) and the leakage DC decks lost their futile transient op; what is left is the PSP models' evaluation, 86 % of a timing deck's time (C2_CMA_INV tt, 20 fF: 4,329 timepoints, 3.1 Newton iterations each, about 75 accepted timepoints per measured edge under the settings `lib --accuracy` holds); Gear (maxord 2-5), a 0.5 ns maximum step, KLU, saving fewer vectors and the OSDI model rebuilt at -O3 were measured and none is cheaper at the same accuracy; tests/test_liberty.py runs the same work | `zicel lib --timing` (reports/characterisation.md, Run time) | #17 |
| C-element delay at 80 fF, drive 2 / 4 against drive 1 at 20 fF | within 1.0x | drive 4 at 16 INV_1 (~95 fF) against drive 1 at 4 INV_1 (~24 fF), schematic, tt: CMA 1.49x, CSU 1.52x, CVB 1.76x, CMO 1.50x (the two stages that keep the storage node unloaded cost 80-130 ps; tau is better than drive 1) | `zicel study drives` (reports/drives.md) | #15 |
| CI (`make test` from a clean clone) on 2 cores | <= 60 min | 114 min of pytest on 2 cores (taskset, a clean clone of e25a801: 6,830 s wall, 11,800 CPU s, 864 passed), Liberty 52.6 min of it (3,154 s wall, 6,085 CPU s: the characterisation row above); the other stages use 1.56 of the 2 cores (5,715 CPU s in 3,672 s: the block flows, LibreLane and ORFS run mostly on one) | `.ci/run` (reports/ci.md) | #17 |
