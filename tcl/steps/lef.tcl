# Magic step: abstract view. Plain 'lef write' keeps full pin geometry (TOOLNOTES step 8).
source [file join [file dirname [info script]] .. kuplet.tcl]
set name $kuplet::prefix$::env(KUPLET_CELL)
cd $::env(KUPLET_DIR)
load $name -silent
lef write $name.lef
quit -noprompt
