#!/usr/bin/env tclsh
# tables.tcl -- the painter follows the table: a cell painted from a given sizing table (a copy in
# tests/cases), in a build folder of its own, must come out clean in both DRC tools between taps
# and in the abutment array and LVS-clean with W, L and nf compared; its width in sites is printed.
#   tclsh tests/tables.tcl CELL TABLE
# Runs the library's own steps (tcl/flow.tcl netlist, layout, drc, lvs) with KUPLET_SIZING at the
# table and KUPLET_BUILD/KUPLET_VIEWS at build/tables/<table>, so the library's views are untouched.
source [file join [file dirname [info script]] .. tcl flow.tcl]

lassign $argv cell table
if {$cell eq "" || $table eq "" || [llength $argv] != 2} { kuplet::die "usage: tclsh tests/tables.tcl CELL TABLE.tsv" }
kuplet::require_kit
kuplet::cell_dir $cell
if {![file readable $table]} { kuplet::die "no sizing table $table" }
set flow::step tables; set flow::cell $cell
set tag [file rootname [file tail $table]]
set dir [file join [kuplet::build_root] tables $tag]
set flow::report [file join $dir tables.rpt]
file delete -force $dir; file mkdir $dir
set runenv [list KUPLET_SIZING=[file normalize $table] KUPLET_BUILD=$dir KUPLET_VIEWS=[file join $dir views]]
set ok 1; set detail {}; set sites ?
foreach step {netlist layout drc lvs} {
    kuplet::log "$tag: $step"
    catch {exec env {*}$runenv tclsh [file join [kuplet::root] tcl flow.tcl] $step $cell 2>@1} out
    set r [flow::read_verdict $out]
    if {$r eq ""} { set r [list FAIL "no verdict: [lindex [split [string trim $out] \n] end]"] }
    lassign $r v what
    flow::note "$step: $v $what"
    if {$step eq "layout"} { regexp {(\d+) sites} $what -> sites }
    if {$v ne "PASS"} { set ok 0; lappend detail "$step FAIL: $what"; break }
    if {$step in {drc lvs}} { lappend detail "$step: $what" }
}
flow::verdict $ok "[file tail $table]: $sites sites; [join $detail {; }]"
