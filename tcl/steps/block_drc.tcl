# Magic step: drc(full) of the routed block's merged GDS (tcl/block.tcl signoff).
#   env KUPLET_CELL=<top> KUPLET_DIR=<out dir> KUPLET_GDS=<6_final.gds> magic ... block_drc.tcl
# The block is flattened so that every error, in the top cell and in any instance, lands in
# one cell and one count. Prints:
#   DRC <top> <count>            error tiles of the block
#   RULE <count> <why>           one line per rule that fired
source [file join [file dirname [info script]] block_read.tcl]
select top cell
expand
flatten ${top}_flat
load ${top}_flat
drc style drc(full)
select top cell
drc check
drc catchup
puts "DRC $top [drc list count total]"
foreach {why boxes} [drc listall why] { puts "RULE [llength $boxes] $why" }
quit -noprompt
