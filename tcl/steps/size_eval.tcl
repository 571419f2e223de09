# Magic step of the sizing loop (tcl/size.tcl): one session per evaluation for the cell's DRC and
# its R+C extraction, both on the .mag in KUPLET_DIR (painted by the layout step).
#   env KUPLET_CELL=dcvs_and2_1 KUPLET_DIR=<eval folder> magic -dnull -noconsole -rcfile $RC tcl/steps/size_eval.tcl
# 1. R+C extraction of the cell by the commands of tcl/steps/pex.tcl: its lines after 'load' and
#    before 'quit' (kuplet::pex_commands, as for the kit cells), not restated here. It
#    runs first, on a session that holds only the cell, so its netlist is the pex step's byte for
#    byte (with the tap cells loaded first, Magic numbers the split nodes in another order).
# 2. the DRC in the library's style (magic_drc.tcl: drc(full)) of the cell between two kit tap
#    cells (<name>_sizetap, not saved): a lone cell always has the 3 tap rules (nwell.4, LU.2,
#    LU.3), the taps are what makes a zero mean clean. The array, the cell alone and the KLayout
#    deck stay in the sign-off step (tcl/steps/drc.tcl, make drc).
# Prints magic_drc's lines tagged SIZE ("SIZE style|count|rule ...") and "SIZE time drc|pex
# <microseconds>".
# (Magic's Tcl has no 'clock' here: the times come from 'time'.)
source [file join [file dirname [info script]] .. kuplet.tcl]
source [file join [file dirname [info script]] magic_drc.tcl]
if {[catch {
    set name $kuplet::prefix$::env(KUPLET_CELL)
    cd $::env(KUPLET_DIR)
    set pex [kuplet::pex_commands]
    set us [lindex [time {
        load $name -silent
        eval $pex
    }] 0]
    puts "SIZE time pex $us"
    set us [lindex [time {
        addpath [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
        load $name -silent
        set cw [expr {[lindex [property FIXED_BBOX] 2] * 0.005}]  ;# FIXED_BBOX is in internal units
        load ${name}_sizetap -silent
        set x 0
        foreach c [list sky130_fd_sc_hd__tapvpwrvgnd_1 $name sky130_fd_sc_hd__tapvpwrvgnd_1] {
            box 0 0 0 0
            getcell $c child 0 0 parent ${x}um 0um
            set x [expr {$x + ($c eq $name ? $cw : 0.46)}]
        }
        magic_drc SIZE
    }] 0]
    puts "SIZE time drc $us"
} err]} {
    puts "kuplet: error: size_eval $::env(KUPLET_CELL): $err"
}
quit -noprompt
