# Magic step: the DRC in the library's style (magic_drc.tcl: drc(full)) of the routed block's
# merged GDS (tcl/block.tcl signoff).
#   env KUPLET_CELL=<top> KUPLET_DIR=<out dir> KUPLET_GDS=<6_final.gds> magic ... block_drc.tcl
# The block is flattened so that every error, in the top cell and in any instance, lands in
# one cell and one count. Prints magic_drc's lines tagged <top> (style, error tiles, a line per
# rule that fired).
source [file join [file dirname [info script]] block_read.tcl]
source [file join [file dirname [info script]] magic_drc.tcl]
select top cell
expand
flatten ${top}_flat
load ${top}_flat
magic_drc $top
quit -noprompt
