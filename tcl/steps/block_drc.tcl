# Magic step: drc(full) of the routed block's merged GDS (tcl/block.tcl signoff).
#   env KUPLET_CELL=<top> KUPLET_DIR=<out dir> KUPLET_GDS=<6_final.gds> magic ... block_drc.tcl
# The block is flattened so that every error, in the top cell and in any instance, lands in
# one cell and one count. Prints:
#   DRC <top> <count>            error tiles of the block as built
#   RULE <count> <why>           one line per rule that fired
#   DRCINSIDE <top> <count>      the count after a met1 strip at met1.1's width (must not change)
#   DRCCONTROL <top> <count>     the count after another 5 nm narrower (must be larger)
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
# controls, 2 um right of the block's bounding box (nothing there): a met1 strip 0.70 long and
# 0.140 wide (met1.1's minimum) must leave the count unchanged; one 0.135 wide (5 nm under) must
# raise it. Both clear met1.6 (min area 0.083 um2).
set bb [box values]
set x [expr {[lindex $bb 2] * 0.005 + 2.0}]
set y [expr {[lindex $bb 1] * 0.005 + 1.0}]
box ${x}um ${y}um [expr {$x + 0.140}]um [expr {$y + 0.70}]um
paint metal1
puts "DRCINSIDE $top [count]"
set x [expr {$x + 2.0}]
box ${x}um ${y}um [expr {$x + 0.135}]um [expr {$y + 0.70}]um
paint metal1
puts "DRCCONTROL $top [count]"
quit -noprompt
