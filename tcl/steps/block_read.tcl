# Magic: read the routed block's merged GDS (KUPLET_GDS) and load its top cell (KUPLET_CELL),
# in KUPLET_DIR. Sourced by block_drc.tcl and block_ext.tcl. Fill cells are flattened in.
source [file join [file dirname [info script]] .. kuplet.tcl]
set top $::env(KUPLET_CELL)
cd $::env(KUPLET_DIR)
gds readonly true
gds flatglob *__fill_*
gds read $::env(KUPLET_GDS)
if {[lsearch [cellname list allcells] $top] < 0} {
    puts "kuplet: error: no cell $top in $::env(KUPLET_GDS)"
    quit -noprompt
}
load $top
