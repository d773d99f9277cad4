# zicel block: Magic's device extraction of a routed block for netgen (zicel/blocks/signoff.py).
# @GDS@ holds top cell @CELL@ flattened (the cells' own labels dropped, the block's ports kept);
# writes @CELL@_lvs.spice (devices only) in the current folder.
gds read @GDS@
load @CELL@
select top cell
extract all
ext2spice lvs
ext2spice -o @CELL@_lvs.spice
quit -noprompt
