# zicel pex: Magic extraction of one cell (filled in by zicel/verify/extract.py).
# @GDS@ holds top cell @CELL@ with its pin shapes split into rectangles
# (Magic attaches a label to only the first rectangle of a pin polygon).
# Writes @CELL@_c.spice (devices + C), @CELL@_rc.spice (devices + R + C)
# and @CELL@_lvs.spice (devices only, for netgen), in the current folder.
gds flatglob *mosHV*
gds read @GDS@
load @CELL@
select top cell

extract do resistance
extract all

ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist off
ext2spice -o @CELL@_c.spice

ext2sim labels on
ext2sim
extresist all
ext2spice extresist on
ext2spice -o @CELL@_rc.spice

ext2spice extresist off
ext2spice lvs
ext2spice -o @CELL@_lvs.spice
quit -noprompt
