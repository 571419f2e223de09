#!/usr/bin/env tclsh
# brief_plants.tcl -- deliberate test damage, never part of the product: a copy of SHORTFALLS.md
# one row off the run, and tcl/brief.tcl's check pointed at it (KUPLET_SHORTFALLS), which must fail.
#   tclsh tests/brief_plants.tcl listed|unlisted RESULTS
#     listed    the copy lists the first part of the brief that is built and passing in RESULTS
#     unlisted  the copy leaves out the row of the first part that is not
# Verdict: the check's own line, STEP brief plant-KIND PASS|FAIL (tests/run.tcl wants FAIL).
source [file join [file dirname [info script]] .. tcl brief.tcl]

# A copy of SHORTFALLS.md under build/brief/plant-KIND/ that disagrees with the run by one row,
# and the check pointed at it (KUPLET_SHORTFALLS): 'listed' adds the row of the first part that is
# built and passing in RESULTS, 'unlisted' drops the row of the first part that is not. The check
# must then fail; when the run has no such part there is nothing to plant, which is an error
# (not a FAIL verdict: the case is then not counted as caught).
proc plant {kind file} {
    set res [brief::results $file]
    set src [shortfall::file]
    set lines [split [kuplet::slurp $src] \n]
    set target ""
    foreach p [brief::parts] {
        set is [brief::met $p $res]
        if {($kind eq "listed") == $is} { set target brief/[dict get $p id]; set what [dict get $p what]; break }
    }
    if {$target eq ""} { kuplet::die "plant $kind: no part of the brief is [expr {$kind eq "listed" ? "built and passing" : "unbuilt"}] in [kuplet::rel $file]" }
    if {$kind eq "listed"} {
        lappend lines "| $target | $what | (planted: built and passing in this run) | - |"
    } else {
        set n [llength $lines]
        set lines [lmap line $lines {expr {[shortfall::row_id $line] eq $target ? [continue] : $line}}]
        if {[llength $lines] == $n} { kuplet::die "plant unlisted: $target has no row in [kuplet::rel $src]" }
    }
    set dir [file join [kuplet::build_root] brief plant-$kind]
    file mkdir $dir
    set copy [file join $dir SHORTFALLS.md]
    kuplet::write_atomic $copy [join $lines \n]
    set ::env(KUPLET_SHORTFALLS) $copy
    kuplet::log "planted in [kuplet::rel $copy]: [expr {$kind eq "listed" ? "a row for $target, which is built and passing" : "no row for $target, which is not"}]"
    return $target
}

lassign $argv kind file
if {[llength $argv] != 2 || $kind ni {listed unlisted}} { kuplet::die "usage: tclsh tests/brief_plants.tcl listed|unlisted RESULTS" }
set flow::step brief
set flow::cell plant-$kind
set flow::report [file join [kuplet::build_root] brief plant-$kind check.rpt]
plant $kind $file
brief::check $file
