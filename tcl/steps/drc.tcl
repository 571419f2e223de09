# Magic step: the cell's DRC in the library's style (tcl/steps/magic_drc.tcl, kuplet::drc_style:
# drc(full)) between two kit tap cells, in an abutment array, and alone.
#   env KUPLET_CELL=dcvs_and2_1 KUPLET_DIR=build/dcvs_and2_1 [KUPLET_NEIGHBOURS="n1 n2"] magic ... tcl/steps/drc.tcl
# KUPLET_NEIGHBOURS: the library's other cells (names without kuplet__), whose layouts
# kuplet__N.mag are in KUPLET_DIR beside the cell's (flow::run_drc copies them there).
# Assemblies (written as .mag and .gds into KUPLET_DIR for the KLayout deck):
#   <name>_tapped : tapvpwrvgnd_1 | cell | tapvpwrvgnd_1
#   <name>_array  : tap | and2_1 | cell | cell | tap | cell | nand2_1 | tap, then for every
#                   neighbour N:  N | cell | N | tap | N' | cell | N' | tap  (N' = N mirrored
#                   left-right, getcell h), so that the cell meets each of N's two edges with each
#                   of its own; a run N | cell | N wider than the tap budget below is split at a
#                   tap into N | cell | tap | cell | N. The same row flipped upside down above it,
#                   sharing VPWR. Kit cells abut the cell on both sides, the cell abuts itself and
#                   a tap; the taps keep every diffusion within the 15 um latch-up distance (LU.2,
#                   LU.3: from a tap's licon centre) of a tap, as a placer's tap rows do.
#   <name>_alone  : the cell with no tap cell beside it (not written as GDS: the KLayout deck has
#                   no tap rule). Its nwell has no tap and no diffusion a tap within 15 um, so the
#                   style that ran must report kuplet::tapless_rules here (flow::drc_verdict): the
#                   proof, on the cell itself, that the zeros above come from a style checking taps.
# Prints the lines of magic_drc for each assembly, tagged with its name (<asm> style|count|rule),
# and for the array "ROW <assembly> <cell[/h]> ..." (row 0, left to right; /h: mirrored).
source [file join [file dirname [info script]] .. kuplet.tcl]
source [file join [file dirname [info script]] magic_drc.tcl]
set cell $::env(KUPLET_CELL)
set name $kuplet::prefix$cell
set dir  $::env(KUPLET_DIR)
set neighbours [expr {[info exists ::env(KUPLET_NEIGHBOURS)] ? $::env(KUPLET_NEIGHBOURS) : {}}]
cd $dir
addpath [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set kitL sky130_fd_sc_hd__and2_1
set kitR sky130_fd_sc_hd__nand2_1
# The placement box (FIXED_BBOX, internal units of 0.005 um) of each library cell, in um: {x0 x1}
# (kit cells: their width from the hd site count).
set fb [dict create $tap {0 0.46} $kitL {0 2.30} $kitR {0 1.38}]
foreach c [concat [list $name] [lmap n $neighbours {string cat $kuplet::prefix $n}]] {
    if {$c ne $name && ![file exists $c.mag]} { puts "kuplet: error: no layout $c.mag in $dir"; quit -noprompt }
    load $c -silent
    lassign [property FIXED_BBOX] x0 - x1
    dict set fb $c [list [expr {$x0 * 0.005}] [expr {$x1 * 0.005}]]
}
proc width {c} { global fb; lassign [dict get $fb $c] x0 x1; return [expr {$x1 - $x0}] }
set cw [width $name]
# The longest run of cells between two taps (um): a diffusion at its middle is then 29/2 + 0.23 =
# 14.73 um from the nearer tap's licon centre (0.23 um into the tap), inside LU.2/LU.3's 15 um.
set maxrun 29.0

# Place cell C with its placement box's lower left corner at (x, y) um. ORIENT: "" upright, h
# mirrored left-right, v upside down, 180 both. Magic puts the child's (0,0) at the parent point
# and transforms about it, so a mirrored cell's origin goes to its right edge.
proc place {c x y {orient ""}} {
    global fb
    lassign [dict get $fb $c] x0 x1
    set px [expr {$orient in {h 180} ? $x + $x1 : $x - $x0}]
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $c child 0 0 parent ${px}um ${y}um
    } else {
        getcell $c $orient child 0 0 parent ${px}um ${y}um
    }
}
# Row 0 as a list of {cell mirrored} items.
proc rowplan {} {
    global tap kitL kitR name neighbours maxrun cw
    set plan {}
    foreach c [list $tap $kitL $name $name $tap $name $kitR $tap] { lappend plan [list $c 0] }
    foreach n $neighbours {
        set n $kuplet::prefix$n
        foreach m {0 1} {
            if {2 * [width $n] + $cw <= $maxrun} {
                lappend plan [list $n $m] [list $name 0] [list $n $m] [list $tap 0]
            } else {
                lappend plan [list $n $m] [list $name 0] [list $tap 0] [list $name 0] [list $n $m] [list $tap 0]
            }
        }
    }
    return $plan
}
proc row {plan y flip} {
    set x 0
    foreach item $plan {
        lassign $item c m
        set orient [lindex {"" h v 180} [expr {$m + 2 * $flip}]]
        place $c $x $y $orient
        set x [expr {$x + [width $c]}]
    }
}
# The DRC of assembly ASM, saved; GDS 1 also writes its GDS for the KLayout deck.
proc check {asm {gds 1}} {
    load $asm
    magic_drc $asm
    if {$gds} { gds write $asm.gds }
    save $asm
}
# between taps
load ${name}_tapped -silent
place $tap 0 0
place $name 0.46 0
place $tap [expr {0.46 + $cw}] 0
check ${name}_tapped
# abutment array: row 0 upright, row 1 flipped upside down above it (shares the VPWR rail)
set plan [rowplan]
puts "ROW ${name}_array [join [lmap item $plan {lassign $item c m; string cat $c [expr {$m ? "/h" : ""}]}] { }]"
load ${name}_array -silent
row $plan 0 0
row $plan 5.44 1
check ${name}_array
# alone: no tap cell
load ${name}_alone -silent
place $name 0 0
check ${name}_alone 0
quit -noprompt
