# Magic step: R+C extraction of a kit (sky130_fd_sc_hd) cell for the kit comparison.
# The kit .mag is read from $PDK_ROOT into a scratch copy in KUPLET_DIR (build/kit); all output goes there.
# The extraction commands are not restated here: they are the lines of tcl/steps/pex.tcl after its
# 'load' and before its 'quit', so the kit cells and ours are extracted by the same procedure.
#   env: KUPLET_KITCELL (e.g. sky130_fd_sc_hd__and2_1), KUPLET_DIR (output folder)
source [file join [file dirname [info script]] .. kuplet.tcl]
set name $::env(KUPLET_KITCELL)
set magdir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
if {![file exists [file join $magdir $name.mag]]} { puts "kuplet: error: no kit layout $magdir/$name.mag"; quit -noprompt }
if {[catch {kuplet::pex_commands} pex]} { puts "kuplet: error: $pex"; quit -noprompt }
# Magic writes the .ext next to the .mag it loaded ('extract path' did not change that here), and the
# kit folder is not ours: work on a scratch copy in KUPLET_DIR (build/kit, gitignored, never committed).
cd $::env(KUPLET_DIR)
file copy -force [file join $magdir $name.mag] $name.mag
load $name -silent
eval $pex
quit -noprompt
