# Magic step: R+C extraction for simulation (extresist; cthresh set after 'ext2spice lvs',
# which resets it -- TOOLNOTES step 5).
source [file join [file dirname [info script]] .. kuplet.tcl]
set name $kuplet::prefix$::env(KUPLET_CELL)
cd $::env(KUPLET_DIR)
load $name -silent
select top cell
extract do local
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o ${name}_rc.spice
quit -noprompt
