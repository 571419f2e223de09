# Magic step: drc(full) of the routed block's merged GDS (tcl/block.tcl signoff).
#   env KUPLET_CELL=<top> KUPLET_DIR=<out dir> KUPLET_GDS=<6_final.gds> magic ... block_drc.tcl
# The block is flattened so that every error, in the top cell and in any instance, lands in
# one cell and one count. Prints:
#   DRC <top> <count>            error tiles of the block as built
#   RULE <count> <why>           one line per rule that fired
#   DRCCONTROL <top> <count>     the same count after a planted met1 sliver (must be > 0)
source [file join [file dirname [info script]] block_read.tcl]
select top cell
expand
flatten ${top}_flat
load ${top}_flat
drc style drc(full)
select top cell
proc count {} {
    drc check
    drc catchup
    return [drc list count total]
}
set n [count]
puts "DRC $top $n"
foreach {why boxes} [drc listall why] { puts "RULE [llength $boxes] $why" }
# control: a 0.10 x 0.10 um met1 square (met1.1 min width 0.14) inside the block's bbox
set bb [box values]
set x [expr {[lindex $bb 0] * 0.005 + 1.0}]
set y [expr {[lindex $bb 1] * 0.005 + 1.0}]
box ${x}um ${y}um [expr {$x + 0.10}]um [expr {$y + 0.10}]um
paint metal1
puts "DRCCONTROL $top [count]"
quit -noprompt
