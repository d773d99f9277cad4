# CI stages

Last run of `make test`: 1567 s wall, 2 cores usable, ZICEL_JOBS=2, exit status 0. A stage's time includes the shared fixtures it was first to need (cell build, DRC gallery, extraction).

| stage | test file | wall time (s) | passed | failed | skipped |
|---|---|---|---|---|---|
| Liberty regenerated equal (3 corners), arc re-simulation, halved delay, OpenSTA | test_liberty.py | 533 | 19 | 0 | 0 |
| cell rebuild; kit DRC (cells + abutment array), kit LVS; planted spacing / contact faults | test_signoff.py | 294 | 51 | 0 | 0 |
| XOR against every kit cell | test_xor.py | 203 | 7 | 0 | 0 |
| muller8: OpenROAD, kit DRC/LVS, pin deck, STA, iverilog, ngspice | test_block.py | 136 | 15 | 0 | 0 |
| template deck on every cell; every template rule damaged | test_template_deck.py | 118 | 35 | 0 | 0 |
| logic proof on table and R+C netlists at tt/ss, DC tests; ASYM swap, CVB cut, tie/fill faults | test_holdstate.py | 112 | 104 | 0 | 0 |
| pin deck on every cell; pin shifted off the grid | test_pin_deck.py | 79 | 33 | 0 | 0 |
| metastability tau: fit, bisection, stability | test_tau.py | 75 | 10 | 0 | 0 |
| Magic extraction + netgen of every cell | test_pex.py | 9 | 50 | 0 | 0 |
| comparison bench against the kit cells | test_compare.py | 2 | 2 | 0 | 0 |
| Verilog model from the tables | test_verilog.py | 2 | 30 | 0 | 0 |
| command line: bad input, missing tools, no partial files | test_cli.py | 1 | 6 | 0 | 0 |
| layout pictures | test_show.py | 1 | 5 | 0 | 0 |
| LEF regenerated equal; LEF pin moved | test_lef.py | 1 | 9 | 0 | 0 |
