#!/usr/bin/env tclsh
# sense_case.tcl -- the kit comparison, one sense at a time, against an outside case:
#   tclsh tests/sense_case.tcl CASE.md
# CASE.md (tests/fixtures/c-xor-per-sense/README.md) names one arc of one cell ("Arc A -> X, X
# falling"), its tolerance ("within N %"), the least worst ratio the cell's report must state
# ("worst ratio is at least Nx") and a table
#   | corner | sense (side input) | A edge | CELL (ps) | KIT (ps) | ratio |
# measured on an outside bench. Each row must be a row of its corner's delay table in the
# committed reports/CELL.md: the arc, the output edge, the timing group "SENSE, SIDE" on its own
# (not merged with the other sense), ours and the kit cell's within the tolerance of the case's,
# the ratio ours / kit as printed, and bounded: a row that misses its bound is listed in
# SHORTFALLS.md under its own id (CELL/delay/CORNER/IN-OUT/EDGE/SENSE) with ours as measured; the
# report's worst ratio at least the case's.
# The check must bite, so it is also run on damaged copies of the report (under
# build/sense_case/), each of which must fail naming the case row it damaged: the first row's ours
# 1 % past the tolerance (and 1 % inside it, which passes); its ratio one unit of its last digit
# up; its ours and the kit's replaced by the worst of both senses (senseworst); its two senses'
# rows merged into one (sensemerge); its group text garbled; the report's worst ratio 1 % under the
# case's least (1 % over passes); a copy of SHORTFALLS.md without the row's id; no report, no case
# file.
# Verdict: STEP case CELL/per-sense PASS|FAIL <secs>s <detail>.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [kuplet::root] tcl shortfall.tcl]
source [file join [kuplet::root] tests tally.tcl]
source [file join [kuplet::root] tests report_rows.tcl]

# The case: dict cell kit in out oedge tol least rows{corner sense side ours kit ratio}.
proc read_case {file} {
    if {![file readable $file]} { return -code error "no case file [kuplet::rel $file]" }
    set t [kuplet::slurp $file]
    if {![regexp {Arc (\w+) -> (\w+), \w+ (rising|falling)} $t -> in out oe]} { return -code error "[kuplet::rel $file]: no 'Arc IN -> OUT, OUT rising|falling'" }
    if {![regexp {within ([0-9.]+) %} $t -> tol]} { return -code error "[kuplet::rel $file]: no 'within N %'" }
    if {![regexp {worst ratio is at least ([0-9.]+)x} $t -> least]} { return -code error "[kuplet::rel $file]: no 'worst ratio is at least Nx'" }
    set head ""; set rows {}
    foreach line [split $t \n] {
        set c [kuplet::md_cells $line]
        if {[lindex $c 0] eq "corner"} { set head $c; continue }
        if {$head eq "" || [llength $c] != [llength $head] || [string match -* [lindex $c 0]]} continue
        if {![regexp {^(\w+)} [lindex $c 0] -> cn]} continue
        if {![regexp {^(positive_unate|negative_unate) \(([^)]*)\)$} [lindex $c 1] -> sense side]} { return -code error "[kuplet::rel $file]: '[lindex $c 1]' is not 'SENSE (SIDE)'" }
        foreach k {3 4 5} { if {![string is double -strict [lindex $c $k]]} { return -code error "[kuplet::rel $file]: '[lindex $c $k]' is not a number" } }
        lappend rows [dict create corner $cn sense $sense side $side ours [lindex $c 3] kit [lindex $c 4] ratio [lindex $c 5]]
    }
    if {![regexp {^(\w+) \(ps\)$} [lindex $head 3] -> cell] || ![regexp {^(\w+) \(ps\)$} [lindex $head 4] -> kit]} { return -code error "[kuplet::rel $file]: no table | corner | sense (side input) | ... | CELL (ps) | KIT (ps) | ratio |" }
    if {![llength $rows]} { return -code error "[kuplet::rel $file]: no row" }
    return [dict create cell $cell kit $kit in $in out $out oedge [expr {$oe eq "rising" ? "rise" : "fall"}] tol $tol least $least rows $rows]
}

# The failures of REPORT and SHORTFALLS (files) against the case: one line each, naming the case
# row ("tt negative_unate B=1") or the report's worst line.
proc check {case report shortfalls} {
    if {![file readable $report]} { return [list "no report [kuplet::rel $report]"] }
    set t [kuplet::slurp $report]; set lines [split $t \n]
    set cell [dict get $case cell]; set tol [expr {[dict get $case tol] / 100.0}]
    set arc [dict get $case in]-[dict get $case out]; set edge [dict get $case oedge]
    set ::env(KUPLET_SHORTFALLS) $shortfalls
    set fails {}
    foreach r [dict get $case rows] {
        dict with r {}
        set name "$corner $sense $side"
        # the rows of the corner's delay table with this arc, edge and sense
        if {[catch {rrow::corner_rows $lines $corner} crows]} { lappend fails "$name: $crows"; continue }
        set found [lmap rr $crows {
            set c [lindex $rr 1]
            expr {[lrange $c 0 1] eq [list $arc $edge] && [rrow::sense $c] eq $sense ? $c : [continue]}
        }]
        if {[llength $found] != 1} { lappend fails "$name: [llength $found] rows of $arc $edge $sense in the $corner delay table, 1 expected"; continue }
        lassign [lindex $found 0] - - grp rours rkc rkit rratio rbound
        if {$grp ne "$sense, $side"} { lappend fails "$name: the row's timing group is '$grp', not '$sense, $side' (one sense on its own)"; continue }
        if {$rkc ne [dict get $case kit]} { lappend fails "$name: kit cell $rkc, the case's is [dict get $case kit]"; continue }
        if {![string is double -strict $rkit] || ![string is double -strict $rratio]} { lappend fails "$name: not measured in the report"; continue }
        foreach {who rep want} [list ours $rours $ours kit $rkit $kit] {
            if {abs($rep - $want) > $tol * $want} { lappend fails [format "%s: %s %.1f ps in the report, the case's %.1f ps (%+.1f %%, tolerance %g %%)" $name $who $rep $want [expr {100.0 * ($rep / $want - 1)}] [dict get $case tol]] }
        }
        # the printed ratio is of the unrounded delays: within its last digit and the two delays' (0.05 ps)
        if {abs($rratio - $rours / $rkit) > 0.005 + $rratio * (0.05 / $rours + 0.05 / $rkit)} { lappend fails "$name: ratio $rratio is not $rours / $rkit" }
        # bounded on its own: missed -> listed under the group's id with ours as measured
        if {![regexp {^([0-9.]+)x: (met|\*\*missed\*\*)} $rbound -> bound verdict]} { lappend fails "$name: no bound verdict in '$rbound'"; continue }
        set missed [expr {$rratio > $bound}]
        if {$missed != ($verdict ne "met")} { lappend fails "$name: ratio $rratio against the ${bound}x bound, but the report says '$verdict'" }
        set id $cell/delay/$corner/$arc/$edge/$sense
        set cols [shortfall::columns $id]
        if {$missed && ($cols eq "" || ![string match "$rours ps vs *" [lindex $cols 1]])} { lappend fails "$name: missed, but [kuplet::rel $shortfalls] does not list $id with $rours ps" }
        if {!$missed && $cols ne ""} { lappend fails "$name: met, but [kuplet::rel $shortfalls] lists $id" }
    }
    if {![regexp -line {; worst (\S+) at ([0-9.]+)x\.$} $t -> wid wr]} {
        lappend fails "the report states no worst ratio"
    } elseif {$wr < [dict get $case least]} {
        lappend fails "the report's worst ratio is $wr ($wid), the case's per-sense rows put it at least [dict get $case least]"
    }
    unset ::env(KUPLET_SHORTFALLS)
    return $fails
}

set usage "usage: tclsh tests/sense_case.tcl CASE.md"
if {[llength $argv] != 1} { kuplet::die $usage }
set casefile [file normalize [lindex $argv 0]]
set flow::step case
if {[catch {read_case $casefile} case]} { set flow::cell per-sense; flow::verdict 0 $case }
set cell [dict get $case cell]
set flow::cell $cell/per-sense
set flow::report [file join [kuplet::build_root] sense_case $cell.rpt]
set d [file join [kuplet::build_root] sense_case $cell]; file delete -force $d; file mkdir $d
set report [file join [kuplet::reports_root] $cell.md]
set sf [shortfall::file]

# a check run: the failures must be none (want_fail 0) or name NAMED (want_fail 1)
proc run {what report sf want_fail named} {
    global case
    set fails [check $case $report $sf]
    foreach f $fails { flow::note "$what: $f" }
    set failed [expr {[llength $fails] > 0}]
    if {$want_fail && $failed && $named ne "" && ![llength [lsearch -all -glob $fails "*$named*"]]} {
        puts stderr "  (the failures of '$what' do not name '$named': [lindex $fails 0])"
        set failed 0
    }
    expect $what $want_fail $failed
}

run "[kuplet::rel $report] and [kuplet::rel $sf] as committed" $report $sf 0 ""

# the copies: the case's first row in the report, and the row of the other sense beside it
set lines [split [kuplet::slurp $report] \n]
set r0 [lindex [dict get $case rows] 0]
set arc [dict get $case in]-[dict get $case out]; set edge [dict get $case oedge]
set name "[dict get $r0 corner] [dict get $r0 sense] [dict get $r0 side]"
set at -1; set other -1
if {[catch {rrow::corner_rows $lines [dict get $r0 corner]} crows]} { set crows {} }
foreach rr $crows {
    lassign $rr i c
    if {[lrange $c 0 1] ne [list $arc $edge]} continue
    if {[lindex $c 2] eq "[dict get $r0 sense], [dict get $r0 side]"} { set at $i; set f $c } else { set other $i; set g $c }
}
if {$at < 0 || $other < 0} { flow::verdict 0 "[kuplet::rel $report]: no row of each sense of $arc $edge at [dict get $r0 corner] to damage" }
proc copy {k ls} {
    global d cell
    set p [file join $d $cell.$k.md]
    kuplet::write_atomic $p [join $ls \n]
    return $p
}
# ours 1 % past and 1 % inside the tolerance, the ratio and the unmet list's row made to agree
set tol [expr {[dict get $case tol] / 100.0}]
set sl [split [kuplet::slurp $sf] \n]
set id $cell/delay/[dict get $r0 corner]/$arc/$edge/[dict get $r0 sense]
set k [lsearch -exact [lmap l $sl {shortfall::row_id $l}] $id]
if {$k < 0} { flow::verdict 0 "[kuplet::rel $sf] does not list $id, the first case row's figure" }
foreach {kind x want} [list past [expr {1 + 1.01 * $tol}] 1 inside [expr {1 + 0.99 * $tol}] 0] {
    set h $f; set o [format %.1f [expr {[dict get $r0 ours] * $x}]]
    lset h 3 $o; lset h 6 [format %.2f [expr {$o / [lindex $f 5]}]]
    set p [file join $d SHORTFALLS.$kind.md]
    kuplet::write_atomic $p [join [lreplace $sl $k $k [string map [list "| [lindex $f 3] ps vs " "| $o ps vs "] [lindex $sl $k]]] \n]
    run "report copy: $name ours $o ps ([expr {$want ? "1 % past" : "1 % inside"}] [dict get $case tol] %)" [copy $kind [lreplace $lines $at $at [rrow::line $h]]] $p $want $name
}
# the printed ratio one unit of its last digit up (past what its delays allow)
set h $f; lset h 6 [format %.2f [expr {[lindex $f 6] + 0.01}]]
run "report copy: $name ratio [lindex $f 6] -> [lindex $h 6]" [copy ratio [lreplace $lines $at $at [rrow::line $h]]] $sf 1 $name
# the report's worst ratio 1 % under and 1 % over the least the case allows
set wl [lsearch -regexp $lines {; worst \S+ at [0-9.]+x\.$}]
if {$wl < 0} { flow::verdict 0 "[kuplet::rel $report] states no worst ratio" }
foreach {kind x want} {worstpast 0.99 1 worstinside 1.01 0} {
    set wr [format %.2f [expr {[dict get $case least] * $x}]]
    set wline [regsub { at [0-9.]+x\.$} [lindex $lines $wl] " at ${wr}x."]
    run "report copy: worst ratio ${wr}x ([expr {$want ? "1 % under" : "1 % over"}] [dict get $case least]x)" [copy $kind [lreplace $lines $wl $wl $wline]] $sf $want "worst ratio"
}
# the worst of both senses in the row of one, and one row for both (as the report made them before
# a row per sense)
lassign [rrow::worst_of_both $f $g] w m
run "report copy senseworst: $name given the worst of both senses ([lindex $w 3] ps vs [lindex $w 5] ps)" [copy senseworst [lreplace $lines $at $at [rrow::line $w]]] $sf 1 $name
set ls [lreplace $lines [expr {max($at, $other)}] [expr {max($at, $other)}]]
run "report copy sensemerge: $arc $edge's two senses merged into one '[lindex $m 2]' row" [copy sensemerge [lreplace $ls [expr {min($at, $other)}] [expr {min($at, $other)}] [rrow::line $m]]] $sf 1 $name
set h $f; lset h 2 "[dict get $r0 sense], [dict get $case in]=[dict get $r0 side]"
run "report copy garbled: $name's group '[lindex $h 2]'" [copy garbled [lreplace $lines $at $at [rrow::line $h]]] $sf 1 $name
# the unmet list without the first case row's id
set p [file join $d SHORTFALLS.unlisted.md]; kuplet::write_atomic $p [join [lreplace $sl $k $k] \n]
run "SHORTFALLS.md copy without $id" $report $p 1 $name
run "no report" [file join $d none.md] $sf 1 "no report"
done "the per-sense case [kuplet::rel $casefile]"
