# CI stages

Last run of `make test`: 3671 s wall, 8 cores usable, ZICEL_JOBS=6, exit status 0. A stage's time includes the shared fixtures it was first to need (cell build, DRC gallery, extraction); CPU time is that of pytest and every tool it ran (what 2 cores must absorb).

| stage | test file | wall time (s) | CPU time (s) | passed | failed | skipped |
|---|---|---|---|---|---|---|
| Liberty regenerated equal (7 corners), every arc re-simulated at every corner, halved delay, OpenSTA | test_liberty.py | 1288 | 6570 | 48 | 0 | 0 |
| hs1k, a generated block of about 1,200 instances (MUTEX arbiters included) at >= 85 %: OpenROAD, kit DRC, hierarchical kit LVS, netgen, pin deck, STA, iverilog, a ring in ngspice | test_large_block.py | 433 | 707 | 20 | 0 | 0 |
| fault sweep: every drawn internal net of every C-element cut, every pin shifted | test_faults.py | 308 | 1742 | 5 | 0 | 0 |
| cell rebuild; kit DRC (cells + abutment array, every kit rule ran), kit LVS; planted DRC / LVS faults | test_signoff.py | 268 | 640 | 101 | 0 | 0 |
| fifo8: OpenROAD, kit DRC/LVS, pin deck, matched delay by STA at tt/ss/ff, iverilog random words, ngspice words; faults | test_fifo8.py | 232 | 283 | 7 | 0 | 0 |
| Muller rings: ring_cma routed and signed off, STA tt/ss/ff, R+C ring at tt (eq. 4, 1 % check, edge count); faults | test_ring.py | 229 | 229 | 13 | 0 | 0 |
| logic proof on table and R+C netlists at tt/ss/ff, DC tests; ASYM swap, CVB cut, tie/fill faults | test_holdstate.py | 177 | 901 | 301 | 0 | 0 |
| muller8 through LibreLane 3.0.12: pin access, DRT, kit DRC/LVS, LibreLane's verdicts | test_librelane.py | 149 | 152 | 11 | 0 | 0 |
| muller8 through ORFS on platform/zicel_hv: pin access, DRT, kit DRC/LVS; planted faults | test_orfs.py | 90 | 97 | 11 | 0 | 0 |
| arb2: OpenROAD, kit DRC/LVS, pin deck, STA, iverilog and ngspice simultaneous requests, exclusive grants; faults | test_arb2.py | 85 | 225 | 6 | 0 | 0 |
| muller8: OpenROAD, kit DRC/LVS, pin deck, STA, iverilog, ngspice | test_block.py | 83 | 89 | 17 | 0 | 0 |
| Monte Carlo with mismatch: per-device draws, C2_CMA_INV 200 samples at ss, planted weak stack | test_montecarlo.py | 76 | 257 | 4 | 0 | 0 |
| pin deck on every cell; pin shifted off the grid | test_pin_deck.py | 55 | 151 | 58 | 0 | 0 |
| XOR against every kit cell | test_xor.py | 45 | 78 | 7 | 0 | 0 |
| template deck on every cell; every template rule damaged | test_template_deck.py | 44 | 218 | 35 | 0 | 0 |
| metastability tau: fit, bisection, stability | test_tau.py | 31 | 104 | 13 | 0 | 0 |
| MUTEX: logic and Verilog arbitration, tau race, grant-glitch check at the balance point; no-filter fault | test_mutex.py | 26 | 62 | 8 | 0 | 0 |
| datasheets: every figure read back against the Liberty and tau results | test_datasheet.py | 18 | 18 | 7 | 0 | 0 |
| Verilog model from the tables | test_verilog.py | 10 | 10 | 57 | 0 | 0 |
| soft errors: strike charge, net map, memory states, strike polarity, Qcrit bisection to 1 %, planted strike above / below Qcrit, bad input | test_seu.py | 7 | 7 | 11 | 0 | 0 |
| command line: bad input, missing tools, no partial files | test_cli.py | 7 | 7 | 9 | 0 | 0 |
| layout pictures | test_show.py | 2 | 2 | 6 | 0 | 0 |
| Magic extraction + netgen of every cell | test_pex.py | 2 | 2 | 96 | 0 | 0 |
| comparison bench against the kit cells | test_compare.py | 2 | 1 | 3 | 0 | 0 |
| LEF regenerated equal; LEF pin moved | test_lef.py | 2 | 2 | 9 | 0 | 0 |
| no release while reports/unmet.md lists a figure | test_release.py | 0 | 0 | 2 | 0 | 0 |
