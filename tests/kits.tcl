#!/usr/bin/env tclsh
# kits.tcl -- no file of the project names a process or kit that is not under PDK_ROOT: the only
# kit Kuplet uses is $PDK_ROOT/sky130A, and a test of a wrong kit calls it 'nokit'.
#   tclsh tests/kits.tcl            every file git tracks (and new ones not ignored)
#   tclsh tests/kits.tcl --plant    the same files plus a copy of tests/inputs.tcl whose wrong-kit
#                                   case names a kit made up here (not under PDK_ROOT): must FAIL
# What counts as naming a kit, in every text file:
#   - a kit given to a tool: PDK=<name>, PDK := <name>, {PDK <name>} (a folder of $PDK_ROOT, or nokit);
#   - a path into the kit root: PDK_ROOT/<name>, file join $::env(PDK_ROOT) <name> (a folder of $PDK_ROOT);
#   - a sky130 kit or library by name: sky130<letter> (a folder of $PDK_ROOT) and sky130_fd_<lib>
#     (a library of $PDK_ROOT/sky130A/libs.ref or a folder of $PDK_ROOT).
source [file join [file dirname [info script]] .. tcl flow.tcl]
set flow::step kits
set flow::cell [expr {$argv eq "--plant" ? "plant" : "files"}]
set flow::report [file join [kuplet::build_root] kits $flow::cell.rpt]
if {$argv ni {{} --plant}} { kuplet::die "usage: tclsh tests/kits.tcl \[--plant\]" }
set pdk [kuplet::require_kit]
set root [kuplet::root]
set kits [lmap d [glob -nocomplain -type d -tails -directory $::env(PDK_ROOT) *] {set d}]
set libs [lmap d [glob -nocomplain -type d -tails -directory [file join $pdk libs.ref] *] {set d}]

set files [kuplet::text_files]
if {$flow::cell eq "plant"} {
    # a kit name that is no folder of PDK_ROOT, made from one that is
    set made [lindex [lsort $kits] 0]x
    while {$made in $kits} { append made x }
    set src [file join $root tests inputs.tcl]
    set t [kuplet::slurp $src]
    if {![regsub -all {\mPDK nokit\M} $t "PDK $made" t]} { kuplet::die "plant: no 'PDK nokit' in tests/inputs.tcl" }
    set copy [file join [kuplet::build_root] kits plant inputs.tcl]
    kuplet::write_atomic $copy $t
    set files [lmap f $files {expr {$f eq $src ? $copy : $f}}]
    kuplet::log "planted: [kuplet::rel $copy] names the kit '$made'"
}

set bad {}; set n 0
foreach f $files {
    set t [kuplet::slurp $f]
    set found {}
    set given [concat [regexp -all -inline {\mPDK[ \t]*:?=[ \t]*"?([A-Za-z][A-Za-z0-9_.-]*)} $t] \
                      [regexp -all -inline {\mPDK ([A-Za-z][A-Za-z0-9_.-]*)\}} $t]]
    foreach {- name} $given {
        if {$name ni $kits && $name ne "nokit"} { lappend found "PDK $name" }
    }
    set paths [concat [regexp -all -inline {PDK_ROOT(?:\)|\})?/([A-Za-z][A-Za-z0-9_.-]*)} $t] \
                      [regexp -all -inline {file join \$(?:::)?env\(PDK_ROOT\) ([A-Za-z][A-Za-z0-9_.-]*)} $t]]
    foreach {- name} $paths {
        if {$name ni $kits} { lappend found "PDK_ROOT/$name" }
    }
    foreach {- name} [regexp -all -inline {\m(sky130[A-Z])\M} $t] {
        if {$name ni $kits} { lappend found $name }
    }
    foreach {- name} [regexp -all -inline {\m(sky130_fd_[a-z0-9]+(?:_[a-z0-9]+)?)(?:__|\M)} $t] {
        if {$name ni $libs && $name ni $kits} { lappend found $name }
    }
    incr n
    foreach x [lsort -unique $found] { lappend bad "[kuplet::rel $f]: $x"; flow::note "BAD [kuplet::rel $f]: names $x, which is not under PDK_ROOT" }
}
flow::note "kits under PDK_ROOT: [join [lsort $kits] {, }]; libraries of sky130A: [join [lsort $libs] {, }]"
if {[llength $bad]} { flow::verdict 0 "[llength $bad] name(s) of a kit not under PDK_ROOT: [join [lrange $bad 0 3] {; }]" }
flow::verdict 1 "$n files: every kit named is under PDK_ROOT (a wrong kit is called nokit)"
