# fifo8 place and route: the steps of blocks/muller8/flow.tcl (floorplan on the library's
# site, own tracks, taps, power grid, placement, fillers, routing, DEF / Verilog / CDL /
# SPEF), run as   openroad -no_init -exit flow.tcl   (cwd = the run folder; zicel.blocks
# writes params.tcl beside it, ::z(blocks) is the blocks/ folder).
source params.tcl
source [file join $::z(blocks) muller8 flow.tcl]
