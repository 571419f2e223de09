#!/usr/bin/env tclsh
# portorder_case.tcl -- the LVS step's port order against an outside case, on every cell and both
# sides:
#   tclsh tests/portorder_case.tcl CASE.md
# CASE.md (tests/fixtures/c-lvs-portorder/README.md) gives the .subckt line of one cell's schematic
# netlist with two of its ports exchanged (indented: "    .subckt kuplet__CELL P1 P2 ...") and the
# command to run on it ("`tclsh tcl/flow.tcl lvs CELL`"). The line must be that of the cell's built
# netlist (build/CELL/kuplet__CELL.spice) with exactly two ports exchanged. The command is run, as
# given with each cell in place of the case's, on copies of the built layout and netlist
# (build/portorder_case/CELL-SIDE/, KUPLET_BUILD pointed there), and must print a FAIL verdict
# naming the port order at the case's two positions:
#   schematic  the case's cell with the case's line written into its netlist; every other cell with
#              the ports at the same two positions exchanged on its netlist's line;
#   layout     every cell with the port indices of those two ports exchanged in its layout;
# and must PASS on every cell's copy as built. No verdict, a missing case file, or a line that is
# not the built one with two ports exchanged fails (job case/lvs-portorder/nocase).
# Verdict: STEP case lvs-portorder PASS|FAIL <secs>s <detail>.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [kuplet::root] tests tally.tcl]
source [file join [kuplet::root] tests port_damage.tcl]

# The case: dict cell ports (the case's line) cmd (the command before the cell's name).
proc read_case {file} {
    if {![file readable $file]} { return -code error "no case file [kuplet::rel $file]" }
    set t [kuplet::slurp $file]
    set lines [regexp -all -inline -line {^    \.subckt kuplet__\w+ .*$} $t]
    if {[llength $lines] != 1} { return -code error "[kuplet::rel $file]: [llength $lines] indented '.subckt kuplet__CELL ...' lines, not one" }
    regexp {\.subckt kuplet__(\w+) (.*)$} [lindex $lines 0] -> cell ports
    if {![regexp {`(tclsh tcl/flow\.tcl lvs) (\w+)`} $t -> cmd ccell]} { return -code error "[kuplet::rel $file]: no '`tclsh tcl/flow.tcl lvs CELL`'" }
    if {$ccell ne $cell} { return -code error "[kuplet::rel $file]: its command runs on $ccell, its line is of $cell" }
    return [dict create cell $cell ports [regexp -all -inline {\S+} $ports] cmd $cmd]
}

# The positions {i j} (from 0) at which the port lists BUILT and CASE differ, when CASE is BUILT
# with the two ports there exchanged; an error otherwise.
proc exchanged {built case} {
    set at {}
    for {set k 0} {$k < max([llength $built], [llength $case])} {incr k} {
        if {[lindex $built $k] ne [lindex $case $k]} { lappend at $k }
    }
    lassign $at i j
    if {[llength $built] != [llength $case] || [llength $at] != 2 || [lindex $built $i] ne [lindex $case $j] || [lindex $built $j] ne [lindex $case $i]} {
        return -code error "the case's line lists [join $case { }]: not the built [join $built { }] with two ports exchanged"
    }
    return $at
}

# A copy of CELL's built layout and netlist in build/portorder_case/CELL-SIDE/CELL (emptied
# first): the build root to point KUPLET_BUILD at.
proc copy_built {cell side} {
    set b [file join [kuplet::build_root] portorder_case $cell-$side]
    file delete -force $b
    file mkdir [file join $b $cell]
    foreach f [list [flow::name $cell].mag [flow::name $cell].spice] {
        set src [file join [flow::builddir $cell] $f]
        if {![file exists $src]} { flow::verdict 0 "no [kuplet::rel $src] (run: make lvs CELLS=$cell)" }
        file copy $src [file join $b $cell]
    }
    return $b
}

set flow::step case; set flow::cell lvs-portorder
lassign $argv casefile
if {[llength $argv] != 1} { kuplet::die "usage: tclsh tests/portorder_case.tcl CASE.md" }
if {[catch {read_case $casefile} case]} { flow::verdict 0 $case }
kuplet::require_kit
set ccell [dict get $case cell]
if {$ccell ni [kuplet::cells]} { flow::verdict 0 "the case's cell $ccell is not a cell of the library" }
set built [file join [flow::builddir $ccell] [flow::name $ccell].spice]
if {[catch {flow::subckt_ports $built [flow::name $ccell]} cports]} { flow::verdict 0 $cports }
if {[catch {exchanged $cports [dict get $case ports]} at]} { flow::verdict 0 $at }
lassign $at i j
foreach cell [kuplet::cells] {
    set name [flow::name $cell]
    if {[catch {flow::subckt_ports [file join [flow::builddir $cell] $name.spice] $name} ports]} { flow::verdict 0 $ports }
    if {$j >= [llength $ports]} { flow::verdict 0 "$cell has [llength $ports] ports: no position [expr {$j + 1}]" }
    set p [lindex $ports $i]; set q [lindex $ports $j]
    set line ".subckt $name [join [lreplace [lreplace $ports $i $i $q] $j $j $p] { }]"
    if {$cell eq $ccell} { set line ".subckt $name [join [dict get $case ports] { }]" }
    set named "port order of $name differs at position [expr {$i + 1}], [expr {$j + 1}]:"
    foreach {side what} [list built "as built" schematic "schematic '$line'" layout "layout with the port indices of $p and $q exchanged"] {
        set b [copy_built $cell $side]
        set sch [file join $b $cell $name.spice]
        switch -- $side {
            schematic { if {[catch {port_damage::subckt_line $sch $sch $name $line} err]} { flow::verdict 0 "$cell $side: $err" } }
            layout    { if {[catch {port_damage::swap_indices [file join $b $cell $name.mag] $p $q} err]} { flow::verdict 0 "$cell $side: $err" } }
        }
        # a damaged copy is caught only by a FAIL naming the port order at the two positions; the
        # copy as built must pass
        set failed [fails_naming "$cell $side" [list env KUPLET_BUILD=$b {*}[dict get $case cmd] $cell] lvs [expr {$side eq "built" ? "" : $named}]]
        expect "$cell $what" [expr {$side ne "built"}] $failed
    }
}
done "LVS step, port order ([dict get $case cmd] CELL)"
