# Magic step: extraction of the routed block's merged GDS for LVS (tcl/block.tcl signoff).
#   env KUPLET_CELL=<top> KUPLET_DIR=<out dir> KUPLET_GDS=<6_final.gds> magic ... block_ext.tcl
# Writes <top>_ext.spice into KUPLET_DIR. Outputs stay in the cwd: 'extract path' together
# with 'ext2spice -p' stopped the script silently (TOOLNOTES step 5).
source [file join [file dirname [info script]] block_read.tcl]
select top cell
extract do local
# no coupling capacitance: ext2spice lvs drops it anyway, and computing it took 49 s of the
# 51 s extraction of this block (same netlist either way)
extract no coupling
extract all
ext2spice lvs
ext2spice -o ${top}_ext.spice
quit -noprompt
