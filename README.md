# zicel

A row library of Muller C-elements for the 3.3 V domain of IHP SG13G2, built
only from the thick-oxide devices `sg13_hv_nmos` and `sg13_hv_pmos` (L = 0.45 um),
on its own row template (11 Metal1 tracks, 4.62 um; site `zicel_hv_site`
0.48 x 4.62 um). Every view is derived from one table per cell in `cells/`.

```sh
make library   # install zicel, draw every cell, kit DRC + LVS, pin / template decks, extraction, logic proofs, XOR, reports, and the committed views (LEF, Verilog, Liberty x7, OpenSTA)
make test      # install zicel (and LibreLane's venv) and run the sign-off tests (what .ci/run calls; 114 min on 2 cores, 197 CPU-min: reports/ci.md)
```

Both install zicel into the project's own virtual environment `.venv` (made
from `python3` with the system's site packages; `make PYTHON=...` picks another
Python) and need `PDK_ROOT` (the folder holding `ihp-sg13g2`) and klayout,
magic, netgen, ngspice, openroad, sta, iverilog on PATH. `PYTHON_EXE` names the
Python with `klayout.db` that runs the kit's `run_drc.py` / `run_lvs.py`
(default: `python3`). `make JOBS=2 ...` bounds the parallel runs (default: the
cores this process may use). `zicel --help` lists every command and variable.
`make block` routes the blocks (muller8, fifo8, arb2), `make ring` runs the four Muller rings at three
corners (`reports/ring.md`), `make large` the generated blocks of a user's scale (`blocks/hs1k`,
1,200 instances, and `blocks/hs3k`), `make density` routes hs1k at rising utilisation
(`reports/density.md`), `make tau` measures tau of every C-element (about 15 min on 6 cores).

## Command line

| command | what it does |
|---|---|
| `zicel template show` | the row template: height, site, rails, pin grid, well / implant edges, ThickGateOx, DigiBnd, tap spacing |
| `zicel gen CELL\|all` | KLayout Ruby placer (`macros/place.rb`, kit SG13_dev `nmosHV`/`pmosHV` PCells) -> `build/gds/CELL.gds`, `build/cdl/CELL.cdl` (M devices, kit LVS), `build/spice/CELL.spice` (X devices, netgen / ngspice) |
| `zicel drc CELL\|all` | the kit's `run_drc.py --no_density` (extra rules on) in one run over a gallery: each cell between two TAPs, plus an abutment array of every ordered pair of cells, upright and mirrored, in rows that share rails |
| `zicel lvs CELL\|all` | the kit's `run_lvs.py` on each cell between two TAPs against the table CDL |
| `zicel pins CELL\|all` | pin deck `decks/pins.rb`: every signal pin holds >= 2 on-grid Via1 sites and stays out of the rail keep-outs |
| `zicel tdeck CELL\|all` | template deck `decks/template.drc`: boundary, rails, NWell / pSD / ThickGateOx / DigiBnd edges, keep-outs |
| `zicel pex CELL\|all` | Magic extraction of the cell between taps (devices, C, R+C) into `build/pex/CELL/`, and netgen against the table's X-form netlist |
| `zicel hold CELL\|all --corner tt\|ss [--extracted]` | logic proof: every cell with logic walked through every single-input change from every state in ngspice (table netlist, or with `--extracted` the Magic R+C netlist) and in iverilog, which must agree at every step; with `--extracted` ties, taps and fills get their DC tests |
| `zicel faults CELL\|all` | planted faults: every internal net the table draws cut in each C-element (kit LVS and netgen must name it, the logic proof on the cut's R+C netlist must see a wrong rail), every signal pin shifted (pin deck) -> `reports/faults.md` |
| `zicel xor CELL\|all` | KLayout XOR of Activ, GatPoly, Metal1 against every cell of every kit library GDS: no cell may equal a kit cell; nearest kit cell in `reports/xor.md` |
| `zicel show CELL\|all` | PNG of each layout (100 px/um, the kit's layer colours, a legend of the layers drawn; 8-bit palette) -> `reports/cells/CELL.png`, `reports/cells.md` |
| `zicel datasheet CELL\|all` | `docs/cells/CELL.md` (picture, function / statetable, devices, area, pin capacitance, delay / transition / energy / leakage at every corner in `lib/`, tau and MTBF terms) and the index `docs/cells/README.md`; `make datasheet` |
| `zicel lef` | `lef/zicel_hv.lef` from the GDS (pins = their Metal1.pin shapes, OBS = the rest of Metal1) and the LEF-vs-GDS check |
| `zicel verilog` | `verilog/zicel_hv.v` from the tables' `logic`; every table must load whole (parse, logic, drawing spec), else one line naming `cells/CELL.yaml` and nothing written |
| `zicel lib --corner tt\|ss\|ff\|tt_m40\|tt_125\|fs\|sf\|all [--fresh]` | NLDM Liberty `lib/zicel_hv_<corner>.lib` (`zicel_hv_tt_3p30V_25C.lib`, `zicel_hv_ss_3p00V_125C.lib`, `zicel_hv_ff_3p60V_m40C.lib`, `zicel_hv_tt_3p30V_m40C.lib`, `zicel_hv_tt_3p30V_125C.lib`, `zicel_hv_fs_3p30V_25C.lib`, `zicel_hv_sf_3p30V_25C.lib`) from ngspice on the Magic R+C netlists, keyed by content (below: a cell whose key and text match the file is taken from it, the others are simulated; `--fresh` simulates every cell, no deck from a cache), then every arc re-simulated off the grid; `--check` runs CI's check instead (lib/ untouched); `--accuracy` measures the simulator settings against a tight reference; `--timing` times the whole library at every corner cold (no deck from the cache) into `build/lib/timing/` for the report's Run time section, which the other runs keep as it is; `reports/characterisation.md` |
| `zicel sta` | OpenSTA reads every committed Liberty with a Muller ring (`tests/cases/`); any warning but the loop notice fails |
| `zicel compare` | our cells beside the nearest kit sg13g2_stdcell cells on one bench (FO4 of each side) -> `reports/compare.md` |
| `zicel tau CELL\|all [--corner tt,ss]` | metastability: balance skew by bisection (1e-19 s) on the R+C netlist, resolution-time sweep, tau fit, MTBF terms of the paper's equation (1); `all`: every state-holding cell (C-elements, LATCH) at tt / ss / ff beside the kit latch sg13g2_dlhq_1 -> `reports/tau.md`. An arbiter (`zicel tau MUTEX --corner tt,ss,ff`: the race is both requests rising together) also gets the grant-glitch check at both ends of the balance bracket (waveforms) and the filter sizing -> `reports/mutex.md`, `reports/mutex_CORNER.png` |
| `zicel seu CELL\|all [--corner tt,ss] [--taus nominal,half,double]` | soft errors: the critical charge Qcrit of every internal net and output of a state-holding cell in each memory state, by bisection to 1 % on the R+C netlist (the paper's double-exponential strike, tau_a 200 ps / tau_b 50 ps, times 0.5 / 2 with `--taus`); `all` measures every state-holding cell at tt and ss and writes `reports/seu.md` |
| `zicel montecarlo CELL\|all [--corner ss,ff] [--samples N] [--seed S]` | mismatch (the kit's `mos_*_mismatch`, a seed per sample, every device its own draw): the logic proof's walk per sample on the R+C netlist, failures with their reason ('did not switch' / 'did not hold') and seed, worst level and delay margins; `all` adds the tau spread of one cell per topology at tt and writes `reports/montecarlo.md` |
| `zicel block NAME` | OpenROAD place and route of `blocks/NAME` (muller8, fifo8, arb2, ring_<t>, hs1k ...), kit DRC of the merged GDS, kit LVS of it kept hierarchical (each cell a subcircuit; the cells' bulks as pins VNW / VPW, tied to VDD / VSS in the top as the TAPs tie the wells), netgen on Magic's extraction of it as the second opinion, pin deck, the block's bench (`zicel/blocks/benches/`: OpenSTA at tt / ss, fifo8 also ff and the matched delay of every stage; ngspice runs), iverilog -> `reports/blocks/NAME.md`, `.json`, `.png` and the index of every block `reports/block.md` |
| `zicel ring cma\|csu\|cvb\|cmo [--corner tt\|ss\|ff]`, `zicel ring all`, `zicel ring blocks` | a Muller ring of the topology's C2_<T>_INV (four stages, two tokens) read through a four-stage LATCH toggle divider, as the block `blocks/ring_<t>` (routed, kit DRC / LVS, pin deck, iverilog as `zicel block`); OpenSTA's ring period at tt / ss / ff; the routed GDS extracted with Magic (R+C) and run in ngspice: ring period on the ring node, divided period, per-stage delay by the paper's eq. 4 / 5, divided / 2^4 against the ring period (1 %), the first toggle's edge count; the routed netlist without wires; each figure printed with its meaning; `all` -> `reports/ring.md`, `reports/ring.svg` (`make ring`); `blocks` rewrites `blocks/ring_<t>/` from `zicel/ring/design.py` |
| `zicel generate NAME` | a block of a user's scale from `blocks/NAME/block.yaml` (`generate:` control pipelines with forks and joins, bundled-data pipelines with latches, rings, a MUTEX per pair of rings, fan-out trees; every cell; `flow:` its utilisation and placement density) -> `blocks/NAME/NAME.v`, `NAME.sdc`, `NAME_tb.v` (iverilog liveness of every stage), `roles.yaml`; `zicel block NAME` routes it (STA, iverilog, one ring in ngspice) |
| `zicel sweep NAME U1,U2,...` | OpenROAD alone on `blocks/NAME` at each target utilisation: placement, pin access, routing violations and times -> `reports/density.md` |
| `zicel orfs muller8` | `blocks/muller8/config.mk` through OpenROAD-flow-scripts on `platform/zicel_hv` (the user's route, below); #stdCellPinNoAp, DRT violations, tap spacing, the netlist kept as drawn, kit DRC and LVS of `6_final.gds` -> `build/orfs/muller8/result.json` |
| `zicel librelane muller8` | `blocks/muller8/librelane.yaml` through LibreLane 3.0.12 (Classic flow, the kit's ihp-sg13g2); the same checks, and LibreLane's own verdicts reported beside them -> `build/librelane/muller8/result.json` |
| `zicel report` | `reports/signoff.md` and `reports/pex.md` from the per-cell results in `build/signoff/` |

Errors name the cell, the rule or net and the file to open; bad input gets one
line and a non-zero exit; outputs are written to a temporary name and renamed.

Sign-off rules the checks keep: a check that could not run (a crashed or
partial kit DRC run, an LVS run that extracted nothing, an ngspice abort, a
missing measurement) is an error, never a pass and never a caught fault; every
planted fault must be caught by the finding that names it (zicel/verify/faults.py).
Caches are keyed by content (`zicel.tools.digest`: the cell table, the drawing
and extraction code, the kit's PCells and models, the tools' versions), never
by file times; `.ci/run` builds in a fresh `build/`, and a run that rewrites a
tracked file fails (`.ci/tracked`; the stage times go to `build/ci.md`, which
`make ci-report` copies to `reports/ci.md`).

### Characterisation keyed by content

Each cell's group in a committed Liberty follows a line
`/* zicel key: CELL CORNER inputs=<sha256> text=<sha256> */`. `inputs` is the cell's key at
that corner (`zicel/characterise/keys.py`): a sha256 over the text of every first deck of
every bench of the cell, with the sha256 of each netlist it includes in place of the
netlist's path, the `.spiceinit` of every folder its decks run in, the kit's model files and
OSDI libraries and the ngspice binary (by content), so the key holds no path and two clones
compute the same. `text` is the sha256 of the group's own text. `zicel lib` builds every
deck, computes every key, takes a cell from the file when both hashes match and simulates
the others; the writer derives every value it computes (a mean leakage, a pin's mean
capacitance, max_capacitance) from the numbers as written, so a file read back is written
again byte for byte.

What CI (`tests/test_liberty.py`, `checks.lib_check`) does on every run, at every corner:
builds every deck and recomputes every key; re-simulates every cell whose key differs from
its key line, whose text does not match its hash, or whose key line is missing or garbled,
and requires its tables equal to the committed ones entry for entry (an edited entry is
named by cell, corner, table, slew and load); re-simulates cold (no deck from a cache) a
fixed list of one cell of every family, the family's cheapest to simulate (`COLD` in
`zicel/characterise/config.py`, families in `zicel/cells.py`: C2_CMA_STD, C2_ASYM_INV,
C3_CSU_INV, C4_CSU_INV, C2_DICE_INV, MUTEX, LATCH, DLY2, INV_1, TIEHI, TAP, FILL_1; 1,057 of
the library's 4,774 ngspice CPU s in a cold run, reports/characterisation.md) and requires
each group byte-equal to the committed one; regenerates every file in full from the tables (the
committed ones, or those simulated) and the keys, and requires it equal to the committed
file (a change to the writer, or a key left stale, fails here); re-simulates every arc off
the grid against the tables. What it takes from the key: the tables of the other 35 cells
at each corner, whose first decks, netlists, models, ngspice and `.spiceinit` are those they
were made with. What the key does not hold is the benches' code: a change to how a bench
reads its results, or to the later decks it builds from them (the leakage DC decks, a
retry's longer windows), changes no key. CI shows such a change on the cold list, one cell
of every family at every corner; on the family's other cells it is not checked until their
keys change or `zicel lib --corner all --fresh` runs.

### CI on two cores

`.ci/run` runs `make test` on a clean clone and keeps both cores busy:
- the stages of many small tool runs (the fault sweep, the logic proofs, the Liberty check,
  tau, Monte Carlo) run them in a pool of `ZICEL_JOBS` one-thread runs;
- what runs mostly on one core, the block flows (OpenROAD, a block's kit DRC and LVS, ORFS,
  LibreLane) and the kit DRC of the cell gallery (one KLayout: on two cores splitting it
  into its 39 rule tables cost 444 CPU s against 243), runs in a process of its own from the
  first test on (`tests/background.py`), and the tests that read those results run last;
- the runs of one KLayout script share a KLayout process (the kit's LVS deck over every cell
  and every planted cut, the template deck, the placer) or run over many top cells at once
  (the pin deck and its sweep): a KLayout start costs about 2.7 CPU s before the script runs;
- the fault sweep takes the sign-off's kit LVS of every intact cell (stored with its key)
  instead of running it again.

`reports/ci.md` is the stage table of a full run (`make ci-report` copies it from
`build/ci.md`), with the cores' idle time per stage.

`reports/unmet.md` is the one list of figures the library has set itself and
not yet met; CI prints it last (`python3 -m zicel.unmet`), and no release (a
version without `.dev`, a tag) is cut while it holds a row.

## Use zicel in your block

The cells are a structural library: a block is a netlist of zicel cells (Yosys, the
synthesis of both flows below, cannot read the C-elements' statetable Liberty: "Can't
resolve wire name IQ"; and INV / BUF are the only Boolean cells). First draw the cells
(`make library`, or `zicel gen all`: their GDS, SPICE and CDL land in `build/`, or
`$ZICEL_BUILD`). The LEF `lef/zicel_hv.lef` names the kit's layers and holds the site
`zicel_hv_site`: every tool must read the kit's tech LEF
(`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef`) first.

OpenROAD-flow-scripts (`FLOW_HOME` = ORFS's `flow/`): the platform `platform/zicel_hv/`
(config.mk, own tracks, TAP tapcell at 36 um, Metal1 + TopMetal1 power grid, FILL_4/2/1,
the kit's KLayout tech and layer map, the kit's OpenRCX rules, ORFS's ihp-sg13g2 layer RC,
all by path). A design config sets `PLATFORM = zicel_hv`, `PLATFORM_DIR` to that folder and
`SYNTH_NETLIST_FILES` to the netlist (`blocks/muller8/config.mk`):

```sh
make -C $FLOW_HOME DESIGN_CONFIG=$PWD/blocks/muller8/config.mk WORK_HOME=$PWD/build/orfs NUM_CORES=2
```

The platform keeps a self-timed netlist as drawn (no buffer removal, no port buffers, no
timing-driven placement). ORFS's own `make drc` / `make lvs` are not set up: sign off with
the kit's `run_drc.py` / `run_lvs.py`, as `zicel orfs BLOCK` does (about 95 s for muller8 on
2 cores: 57 s flow, 25 s DRC, 9 s LVS). Run the kit LVS on the merged GDS kept hierarchical
(`--run_mode=deep`) against the cells' CDL with their bulks as pins VNW / VPW
(`zicel.netlist.cdl(cell, bulk_pins=True)`) and the block's CDL with those pins on VDD / VSS
(`zicel.blocks.signoff.block_lvs`): the cells are tapless, so in a hierarchical extraction a cell's
NWell and substrate are nets of its own; flattened and compared flat, blocks of a thousand cells
failed on C2_CVB's inner stack nodes (issue 18, `reports/blocks/hs1k.md`).

LibreLane 3.0.12 (`make librelane` puts it in `.venv-librelane`; 3.0.13 and newer stop at
their first timing step on these machines): the block's YAML replaces the kit's
sg13g2_stdcell by the zicel cells (`blocks/muller8/librelane.yaml`: LEF, Liberty at three
corners, Verilog, GDS, SPICE, CDL, site, tracks, TAP, fillers, ties, power pins VDD / VSS):

```sh
librelane --manual-pdk --pdk-root $PDK_ROOT --pdk ihp-sg13g2 -j 2 blocks/muller8/librelane.yaml
```

It writes `blocks/muller8/runs/` (ignored by git); `zicel librelane BLOCK` runs it into
`build/` instead and signs the result off as for ORFS (about 150 s). LibreLane's own
checks pass too (Netgen LVS, KLayout DRC, Magic DRC, antenna). The kit's Magic tech has no
DigiBnd rules, so it holds the row-end TAP's N+ tie to NW.e1 at 0.62 um, not NW.e1.dig's
0.24 um: the TAP keeps its tie 0.62 um inside the NWell (0.35 um from the cell edge plus the
0.27 um side overhang).

## Cells

| cell | pins | what |
|---|---|---|
| `INV_1`, `INV_2`, `INV_4` | A -> Y | inverters |
| `BUF_2`, `BUF_4` | A -> X | buffers |
| `TIEHI`, `TIELO` | H, L | tie cells |
| `TAP` | - | P+ tie near VSS, N+ tie in the NWell |
| `FILL_1`, `FILL_2`, `FILL_4` | - | fillers of 1, 2, 4 sites |
| `C2_CMA_STD`, `C2_CMA_INV`, `C2_CMA_2XW` | A B -> Q | Martin (weak keeper); INV adds an isolating output inverter; 2XW doubles the storage pair and widens the stacks 1.40x (`reports/cma_2xw.md`, by simulation) |
| `C2_CSU_STD`, `C2_CSU_INV`, `C2_CSU_2XW` | A B -> Q | Sutherland (feedback disabled while switching) |
| `C2_CVB_STD`, `C2_CVB_INV` | A B -> Q | van Berkel (keeper merged into the logic) |
| `C2_CMO_STD`, `C2_CMO_INV` | A B -> Q | Moreira et al. (schematic reconstructed from the paper's text; see the table header) |
| `C3_CSU_INV` | A B C -> Q | three-input Sutherland |
| `C2_ASYM_INV` | A B -> Q | B in the set path only: Q rises on A & B, falls on !A |
| `C2_RSTN_INV` | A B RN -> Q | active-low reset RN forces Q = 0 |
| `C2_SETN_INV` | A B SN -> Q | active-low set SN forces Q = 1 |
| `C2_ASYMR_INV` | A B -> Q | B in the reset path only: Q rises on A, falls on !A & !B |
| `C2_BN_INV` | A B -> Q | B inverted inside: Q rises on A & !B, falls on !A & B (weak-conditioned half buffers); 16 sites, so the STD form despite its name: Q drives the keeper, no isolating inverter (reasons in its table) |
| `C2_CMA_INV_2`, `_4`; `C2_CSU_INV_2`, `_4`; `C2_CVB_INV_2`, `_4`; `C2_CMO_INV_2`, `_4` | A B -> Q | drives 2 and 4: the storage node stays as lightly loaded as drive 1's, an INV_2 / INV_4 output stage (`reports/drives.md`) |
| `C4_CSU_INV`, `C4_CMA_INV`, `C4_CMO_INV` | A B C D -> Q | four-input C-elements (no four-input CVB: `reports/c4.md`) |
| `NAND2`, `NOR2` | A B -> Y | gates, drive 1 |
| `AND2`, `OR2` | A B -> X | gates, drive 1 |
| `DLY2`, `DLY4` | A -> X | delay elements of 2 and 4 inverting stages (`reports/datapath.md`: delay at tt / ss / ff, area per ns) |
| `LATCH` | D EN -> Q | transparent-high D latch, static keeper isolated from Q |
| `C2_DICE_INV` | A B -> Q | soft-error hardened C-element: CMA's input stacks (doubled) write two nodes of a DICE keeper (the soft-error paper's Fig. 5a); `reports/seu.md` |
| `MUTEX` | R1 R2 -> G1 G2 | mutual-exclusion element (Seitz): cross-coupled NAND pair, a metastability filter per grant (`reports/mutex.md`) |

Not built: the paper's LVt and ALL variants (not portable: SG13G2 has no
low-Vt thick-oxide device). Inverters are sized at a stated ratio, not for a
VDD/2 threshold: every finger is Wp 1.41 (the full P row) / Wn 0.60 um, which
puts the threshold at 1.55 V (47 % of VDD) in 3 sites; `reports/sizing.md`.

## Architecture

One cell table (`cells/CELL.yaml`) is the source of every view and every check.
Imports run one way: the command line and the stages use the shared concepts;
a stage uses earlier stages only; no module imports a later one.

```
 cells/CELL.yaml ──► layout/ ──► views/ ──────────────► lef/ verilog/ (committed)
 (table, logic)       geometry    lef, lef_check, verilog
                      draw ─► build/gds, cdl, spice
                      place, show, plot
                        │
                        ▼
                     verify/  gallery (kit DRC), lvs (kit LVS), pins, tdeck,
                              extract (Magic + netgen), proof (logic proof),
                              dctest, xor, faults, report ─► reports/signoff.md, pex.md, faults.md
                        │
      ┌───────────────┬─┴──────────────┬──────────────────┬─────────────┐
      ▼               ▼                ▼                  ▼             ▼
 characterise/   metastability/    montecarlo/        seu/          blocks/
 bench, timing,  scenario, bench,  sample, walk,      nodes, bench,  openroad, signoff,
 keys, leakage,  search, fit,      spread, report     search, cost,  sta, sim, report,
 pincap, writer, measure, glitch,  ─► montecarlo.md   report         flow, generate,
 reader, checks, report            (mismatch)         ─► seu.md      testbench, sweep,
 sta, accuracy,  ─► tau.md,                           (Qcrit)        userflow, orfs,
 report,            mutex.md                                         librelane, benches/
 compare                                                             ─► block.md, blocks/
 ─► lib/*.lib                                                             │
      │                                                                   ▲ (benches/ring)
      │                                                   ring/ design, sta, sim, measure,
      │                                                   report ─► ring.md (the Muller rings)
      ▼
   docs/  datasheet ─► docs/cells/ (a page per cell)        studies/ (design studies, `zicel study NAME`)
```

| concept | module | used by |
|---|---|---|
| the machine (build paths, parallel runs, content keys, tool versions) | `zicel/tools.py` | everything |
| the kit (paths, tool environment, run_drc / run_lvs judged, PCell and model keys) | `zicel/kit.py` | every stage |
| many runs of a KLayout script in one KLayout process (the kit's LVS deck, the template deck, the placer): each start costs 2.7 CPU s | `zicel/kit.py` (`run_batch`, `run_lvs_many`), `decks/batch.rb` | verify, layout |
| the characterisation keys (simulator fingerprint, deck and cell keys, key lines) | `zicel/characterise/keys.py` | characterise |
| the corners (one table: benches, Liberty, tau, blocks, studies; their mismatch sections) | `zicel/corners.py` | every simulation |
| a cell's logic (state graph, covering walk, arcs, statetable) | `zicel/logic.py` | proof, Verilog, Liberty, tau |
| the row template, the tables, the table netlists, ngspice runs | `template.py`, `cells.py`, `netlist.py`, `spice.py` | every stage |
| the Muller rings: design and block files, event-graph STA, extraction with probes, eq. 4 / 5, report | `zicel/ring/` | `zicel/blocks/benches/ring.py`, `zicel ring` |
| the figures not yet met | `zicel/unmet.py`, `reports/unmet.md` | CI |

Each report is written by one function: `verify.report.write_signoff` (signoff.md),
`verify.report.write_postlayout` (pex.md), `verify.faults.write_report` (faults.md),
`verify.xor` (xor.md), `layout.show` (cells.md), `characterise.report.write_report`
(characterisation.md), `characterise.compare.write_report` (compare.md),
`metastability.report.write_report` (tau.md), `montecarlo.report.write_report` (montecarlo.md),
`seu.report.write_report` (seu.md), `metastability.glitch.write_report` (mutex.md and its
pictures), `blocks.report` (block.md, blocks/NAME.md, .json, .png),
`docs.datasheet` (docs/cells/: the last stage, it reads the committed Liberty and the tau results
through their stages' readers),
the studies' `write_report` (sizing.md, cma_2xw.md), `tests/conftest.py` (build/ci.md; `make ci-report` copies it to reports/ci.md).
Tests are split by concern (`tests/test_*.py`); `tests/faults.py` holds the
helpers the planted-fault tests share, `tests/blockchecks.py` those of the block tests.

## Layout
- `zicel/template.py` fixes the row (see `reports/template.md` for the height).
- `cells/CELL.yaml`: devices (type, W, fingers, nets, column), wires on the
  template's tracks, pins; `zicel/layout/geometry.py` turns it into a drawing spec,
  `macros/place.rb` draws it with the kit's PCells, `zicel/netlist.py` writes
  the CDL and SPICE.
- Tapless cells: every core cell relies on TAP cells (LU.a / LU.b: 20 um);
  DRC and LVS check them between taps. A device-less cell (TAP, FILL) is
  LVS-checked beside an INV_1, since the kit deck extracts nothing from it.
- Extraction uses Magic (kit magicrc: `extract`, `ext2spice cthresh 0`,
  `extresist` for R+C) with netgen for the second LVS opinion: both are on every
  machine, take well under a second per cell, and Magic's device netlist is what
  the kit's netgen setup expects. klayout-pex would need its own Python 3.12
  environment and gives no device netlist for netgen.
- The kit's PCell library writes fixed file names into TMPDIR; every KLayout run
  gets its own TMPDIR so cells can be drawn in parallel.
- ngspice links libgomp, whose idle threads spin: two ngspice runs on two cores
  took 18x longer than with `OMP_WAIT_POLICY=PASSIVE`, which `zicel.kit.env()`
  sets for every tool run. ngspice also loads its devices on two OpenMP threads
  unless told otherwise (it ignores `OMP_NUM_THREADS`): for a cell's few devices the
  second thread adds CPU and saves no time (C2_CMA_INV's timing deck: 1.57 CPU s
  against 1.13 in the same 1.1 s), so `zicel.spice.workdir` writes
  `set num_threads=1` after the kit's `.spiceinit`.
- ngspice's last way to an operating point, a transient op, ends the leakage bench's
  DC decks in a state no DC solve gave (rejected); those decks run with it off
  (`optran 1 1 1 0 0 0` in their folder's `.spiceinit`), so a failed solve ends at
  once instead of at its time limit.
- Magic writes the coupling capacitors in a different order from run to run;
  `zicel.verify.extract` sorts them, so ngspice (and the committed Liberty) repeat to the
  last digit.

## Tools used in place of those named

- Characterisation is our own (`zicel/characterise/`, in the manner of CharLib:
  a config block, benches that register themselves, tests by concern) rather
  than CharLib itself: CharLib needs one netlist per cell and its own runner,
  while every figure here comes from the Magic R+C netlists in one pool of
  one-thread ngspice runs (47 cells, all seven corners cold: 4,774 + 244 ngspice CPU s, 42.0 min
  on 2 cores, `zicel lib --timing` at 251c7f5; reports/characterisation.md, Run time).
- `zicel block` is direct OpenROAD Tcl (`blocks/muller8/flow.tcl`, ~10 s; the other blocks'
  flow.tcl source its steps), with
  STA and simulation; users' flows (ORFS on `platform/zicel_hv`, LibreLane) are
  checked by `zicel orfs` / `zicel librelane` (`zicel/blocks/orfs.py`, `librelane.py`,
  the shared sign-off in `userflow.py`).

## Reports (each regenerated by the command named in its header)

`signoff.md` (DRC / LVS / pins per cell), `pex.md` (extraction, logic proof
at tt / ss on table and R+C netlists, DC tests), `characterisation.md`,
`compare.md` (beside the kit cells), `tau.md` (metastability), `montecarlo.md` (mismatch), `seu.md` (critical
charge per node), `mutex.md` (the MUTEX at its balance point), `block.md` (every block: muller8, fifo8, arb2, the
rings, hs1k), `xor.md`, `cells.md` (pictures), `template.md`, `sizing.md`,
`cma_2xw.md`, `ring.md` (the Muller rings, `zicel ring all`), `ci.md` (stage times of a full test run: `make test`, then `make ci-report`).
