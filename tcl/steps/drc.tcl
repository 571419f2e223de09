# Magic step: full-style DRC of a cell between two kit tap cells and in an abutment array.
#   env KUPLET_CELL=dcvs_and2_1 KUPLET_DIR=build/dcvs_and2_1 magic ... tcl/steps/drc.tcl
# Assemblies (written as .mag and .gds into KUPLET_DIR for the KLayout deck):
#   <name>_tapped : tapvpwrvgnd_1 | cell | tapvpwrvgnd_1
#   <name>_array  : tap | and2_1 | cell | cell | tap | cell | nand2_1 | tap, and the same row
#                   flipped above it sharing VPWR (kit cells abut the cell on both sides, the cell
#                   abuts itself and a tap; the middle tap keeps every diffusion of a wide cell
#                   within the 15 um latch-up distance of a tap, as a placer's tap rows do)
# Prints one line per assembly: "DRC <assembly> <count>" and "RULE <assembly> <count> <why>".
source [file join [file dirname [info script]] .. kuplet.tcl]
set cell $::env(KUPLET_CELL)
set name $kuplet::prefix$cell
set dir  $::env(KUPLET_DIR)
cd $dir
addpath [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
load $name -silent
set cw [expr {[lindex [property FIXED_BBOX] 2] * 0.005}]  ;# FIXED_BBOX is in internal units
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set kitL sky130_fd_sc_hd__and2_1
set kitR sky130_fd_sc_hd__nand2_1
proc place {c x y {orient ""}} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $c child 0 0 parent ${x}um ${y}um
    } else {
        getcell $c $orient child 0 0 parent ${x}um ${y}um
    }
}
proc row {y orient} {
    global tap kitL kitR name cw
    set x 0
    foreach c [list $tap $kitL $name $name $tap $name $kitR $tap] {
        place $c $x $y $orient
        set bb [cellname list filepath $c]
        switch -- $c [list $tap {set w 0.46} $kitL {set w 2.30} $kitR {set w 1.38} default {set w $cw}]
        set x [expr {$x + $w}]
    }
}
proc check {asm} {
    load $asm
    select top cell
    expand
    drc style drc(full)
    drc check
    drc catchup
    set n [drc list count total]
    puts "DRC $asm $n"
    foreach {why boxes} [drc listall why] { puts "RULE $asm [llength $boxes] $why" }
    gds write $asm.gds
    save $asm
}
# between taps
load ${name}_tapped -silent
place $tap 0 0
place $name 0.46 0
place $tap [expr {0.46 + $cw}] 0
check ${name}_tapped
# abutment array: row 0 upright, row 1 flipped upside down above it (shares the VPWR rail)
load ${name}_array -silent
row 0 ""
row 5.44 v
check ${name}_array
quit -noprompt
