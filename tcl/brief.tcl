#!/usr/bin/env tclsh
# brief.tcl -- the brief's parts (brief.tcl at the root) judged on the results of one make test:
# a part is met when every job that proves it ran and passed. Each part is a figure of the unmet
# list (tcl/shortfall.tcl) with the id brief/<part>: unmet and listed in SHORTFALLS.md, or met and
# not listed, agrees; an unmet part that is not listed, or a met one still listed, fails the check.
#   tclsh tcl/brief.tcl check RESULTS     RESULTS: the run's job verdicts (tests/run.tcl writes
#                                         build/test/results.tsv: job, PASS|FAIL, seconds a line)
#   tclsh tcl/brief.tcl parts             the parts and the jobs that prove each, one a line
# KUPLET_SHORTFALLS points the check at a copy of SHORTFALLS.md (tests/brief_plants.tcl writes two,
# one row off, which must fail).
source [file join [file dirname [info script]] flow.tcl]
source [file join [file dirname [info script]] shortfall.tcl]

namespace eval brief {}

# The parts of brief.tcl: a list of dicts {id kind what jobs cell} (cell: the folder of a cell
# part, else ""); one line on a malformed file.
proc brief::parts {} {
    set f [file join [kuplet::root] brief.tcl]
    if {![file readable $f]} { kuplet::die "brief.tcl missing" }
    set brief {}
    if {[catch {source $f} err]} { kuplet::die "brief.tcl unreadable: $err" }
    set out {}; set seen {}
    set words $brief
    while {[llength $words]} {
        if {[lindex $words 0] ne "part"} { kuplet::die "brief.tcl: expected 'part', found '[lindex $words 0]'" }
        lassign $words - id kind what
        if {![regexp {^[A-Za-z0-9_./-]+$} $id]} { kuplet::die "brief.tcl: bad part id '$id'" }
        if {$id in $seen} { kuplet::die "brief.tcl: part $id given twice" }
        lappend seen $id
        set cell ""
        switch -- $kind {
            cell {
                # the cell's folder name: the id, or a fifth word that is not 'part'
                set cell $id
                set next [lindex $words 4]
                if {$next ne "" && $next ne "part"} { set cell $next; set words [lrange $words 5 end] } else { set words [lrange $words 4 end] }
                if {![regexp {^[a-z][a-z0-9_]*$} $cell]} { kuplet::die "brief.tcl: part $id: bad cell name '$cell'" }
                set jobs [cell_jobs $cell]
            }
            jobs {
                set jobs [lindex $words 4]
                if {![llength $jobs]} { kuplet::die "brief.tcl: part $id names no job" }
                set words [lrange $words 5 end]
            }
            default { kuplet::die "brief.tcl: part $id: kind '$kind' is not cell or jobs" }
        }
        if {$what eq ""} { kuplet::die "brief.tcl: part $id says nothing of what it is" }
        lappend out [dict create id $id kind $kind what $what jobs $jobs cell $cell]
    }
    return $out
}

# The jobs of tests/run.tcl that sign a library cell off (besides them, every other job named
# CELL/... in the run must have passed too: its gross damages, its tables).
proc brief::cell_jobs {cell} {
    set jobs [lmap s {netlist layout drc lvs pex lef gds views xor picture sim compare} {string cat $cell/$s}]
    foreach corner [dict keys [kuplet::spec corners]] {
        lappend jobs $cell/char/$corner $cell/libbench/$corner
    }
    lappend jobs block/signoff
    return $jobs
}

# job -> PASS|FAIL from a results file
proc brief::results {file} {
    if {![file readable $file]} { kuplet::die "no results file $file (tests/run.tcl writes it)" }
    set out [dict create]
    foreach line [split [kuplet::slurp $file] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} continue
        lassign [split $line \t] job v
        if {$v ni {PASS FAIL}} { kuplet::die "$file: bad line '$line'" }
        dict set out $job $v
    }
    return $out
}

# The jobs that prove part P in a run with verdicts RES: its own, and for a cell every other job
# of the cell in the run (and its folder, listed as cells/CELL, which RES never holds if missing).
proc brief::proof {p res} {
    set jobs [dict get $p jobs]
    if {[dict get $p kind] eq "cell"} {
        set c [dict get $p cell]
        foreach j [dict keys $res] { if {[string match $c/* $j] && $j ni $jobs} { lappend jobs $j } }
        if {![file isdirectory [file join [kuplet::root] cells $c]]} { set jobs [linsert $jobs 0 "cells/$c"] }
    }
    return $jobs
}
proc brief::met {p res} {
    foreach j [proof $p $res] { if {![dict exists $res $j] || [dict get $res $j] ne "PASS"} { return 0 } }
    return 1
}

proc brief::check {file} {
    set res [results $file]
    set ok 1; set met 0; set unmet 0; set bad {}
    foreach p [parts] {
        set id [dict get $p id]
        set jobs [proof $p $res]
        set missing {}; set failing {}
        foreach j $jobs {
            if {![dict exists $res $j]} { lappend missing $j } elseif {[dict get $res $j] ne "PASS"} { lappend failing $j }
        }
        set is [expr {![llength $missing] && ![llength $failing]}]
        if {$is} {
            set state "built and passing ([llength $jobs] jobs)"
            incr met
        } else {
            set why {}
            if {[llength $missing]} { lappend why "not built: no [join [lrange $missing 0 3] {, }][expr {[llength $missing] > 4 ? " ..." : ""}]" }
            if {[llength $failing]} { lappend why "failing: [join [lrange $failing 0 3] {, }][expr {[llength $failing] > 4 ? " ..." : ""}]" }
            set state [join $why "; "]
            incr unmet
        }
        if {![shortfall::figure brief/$id $is "[dict get $p what]: $state"]} {
            set ok 0
            lappend bad "brief/$id [expr {$is ? "is built and passing but listed" : "is not ($state) and not listed"}]"
        }
    }
    set d "[expr {$met + $unmet}] parts of the brief: $met built and passing, $unmet not"
    if {$ok} { flow::verdict 1 "$d, each as [kuplet::rel [shortfall::file]] says" }
    flow::verdict 0 "$d; [kuplet::rel [shortfall::file]] disagrees: [join $bad {; }]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set flow::step brief
    switch -- [lindex $argv 0] {
        check {
            if {[llength $argv] != 2} { kuplet::die "usage: tclsh tcl/brief.tcl check RESULTS" }
            set flow::cell check
            set flow::report [file join [kuplet::build_root] brief check.rpt]
            brief::check [lindex $argv 1]
        }
        parts {
            foreach p [brief::parts] { puts "[dict get $p id]\t[dict get $p kind]\t[join [dict get $p jobs] { }]" }
        }
        default { kuplet::die "usage: tclsh tcl/brief.tcl check RESULTS | parts" }
    }
}
