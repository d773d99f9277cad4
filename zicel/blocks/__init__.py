"""`zicel block NAME` (zicel.blocks): place and route blocks/NAME/NAME.v with the library, sign it off, simulate it.

The flow (blocks/NAME/flow.tcl) is plain OpenROAD Tcl in `openroad -no_init
-exit`, not OpenROAD-flow-scripts: the library has its own SITE, tracks, tap
cell and power rails, which ORFS takes from platform/zicel_hv (`zicel orfs`,
zicel/blocks/orfs.py; about 50 s of overhead per run on a block this small); a direct script is
about 10 s and every number in it comes from zicel/template.py (written to
params.tcl). Steps, all into build/block/NAME/:

  1. LEF of every cell from the current GDS (lef.write_lef), cells' CDL from
     the tables; OpenROAD: floorplan on the site, own make_tracks, tapcell at
     the template's tap spacing, a Metal1 + TopMetal1 power grid, placement,
     fillers, global route, pin access, detailed route -> NAME.def, the
     routed Verilog, NAME_top.cdl (write_cdl -masters), NAME.spef;
  2. KLayout def2stream ($FLOW_HOME/util/def2stream.py, the ORFS sg13g2 .lyt
     and .map with our LEF) -> NAME.gds, the cells' GDS merged;
  3. kit run_drc.py --no_density --run_mode=flat on NAME.gds (deep mode
     crashed KLayout 0.30.8 once in three runs on this block, segfault in a
     threaded compound operation; flat is also faster here: 16 s vs 73 s);
  4. kit run_lvs.py --run_mode=deep on the merged GDS kept hierarchical (every
     cell a subcircuit with its own labels) against the cells' CDL with their
     bulks as pins (the cells are tapless: a cell's NWell and substrate reach
     their supply only through the neighbours' wells and the TAPs) and
     NAME_top.cdl tying those pins to VDD / VSS (signoff.block_lvs; the former
     flat compare mispaired C2_CVB's inner stack nodes in large blocks, issue 18);
     netgen on Magic's extraction of the block flattened, against the cells'
     SPICE and NAME_top.cdl (signoff.block_netgen);
  5. the pin deck (decks/pins.rb) on NAME.gds;
  6. the block's bench (zicel/blocks/benches/, one module per kind of block):
     OpenSTA on the routed netlist + SPEF with the Liberty at tt and ss (a
     missing Liberty, SDC or SPEF is an error) and the figures the bench asks of it;
  7. iverilog: blocks/NAME/NAME_tb.v with the library's Verilog models;
  8. the bench's transistor-level run (ngspice; muller8: the routed netlist with
     the cells' schematic SPICE, self-timed environments on both channels, tt);
  9. reports/blocks/NAME.md, .json, .png and the index reports/block.md (zicel.blocks.report).

`block(name)` returns error lines (empty when everything passed); the full
result is build/block/NAME/result.json.
"""
from __future__ import annotations
