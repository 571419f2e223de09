# Magic step: extraction for LVS (devices and connectivity, no parasitics).
source [file join [file dirname [info script]] .. kuplet.tcl]
set name $kuplet::prefix$::env(KUPLET_CELL)
cd $::env(KUPLET_DIR)
load $name -silent
select top cell
extract do local
extract all
ext2spice lvs
ext2spice -o ${name}_lvs.spice
quit -noprompt
