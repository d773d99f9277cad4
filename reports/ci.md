# CI stages

Last run of `make test`: 1068 s wall, 8 cores usable, ZICEL_JOBS=6, exit status 0. A stage's time includes the shared fixtures it was first to need (cell build, DRC gallery, extraction).

| stage | test file | wall time (s) | passed | failed | skipped |
|---|---|---|---|---|---|
| fault sweep: every drawn internal net of every C-element cut, every pin shifted | test_faults.py | 336 | 5 | 0 | 0 |
| Liberty regenerated equal (3 corners), every arc re-simulated at every corner, halved delay, OpenSTA | test_liberty.py | 217 | 24 | 0 | 0 |
| cell rebuild; kit DRC (cells + abutment array, every kit rule ran), kit LVS; planted DRC / LVS faults | test_signoff.py | 186 | 55 | 0 | 0 |
| muller8: OpenROAD, kit DRC/LVS, pin deck, STA, iverilog, ngspice | test_block.py | 79 | 15 | 0 | 0 |
| XOR against every kit cell | test_xor.py | 69 | 7 | 0 | 0 |
| logic proof on table and R+C netlists at tt/ss, DC tests; ASYM swap, CVB cut, tie/fill faults | test_holdstate.py | 52 | 104 | 0 | 0 |
| pin deck on every cell; pin shifted off the grid | test_pin_deck.py | 50 | 35 | 0 | 0 |
| template deck on every cell; every template rule damaged | test_template_deck.py | 37 | 35 | 0 | 0 |
| metastability tau: fit, bisection, stability | test_tau.py | 35 | 10 | 0 | 0 |
| command line: bad input, missing tools, no partial files | test_cli.py | 2 | 6 | 0 | 0 |
| comparison bench against the kit cells | test_compare.py | 1 | 2 | 0 | 0 |
| Verilog model from the tables | test_verilog.py | 1 | 30 | 0 | 0 |
| Magic extraction + netgen of every cell | test_pex.py | 1 | 50 | 0 | 0 |
| layout pictures | test_show.py | 1 | 5 | 0 | 0 |
| LEF regenerated equal; LEF pin moved | test_lef.py | 0 | 9 | 0 | 0 |
| no release while reports/unmet.md lists a figure | test_release.py | 0 | 2 | 0 | 0 |
