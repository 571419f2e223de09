#!/usr/bin/env tclsh
# energy_case.tcl -- the kit comparison reports' energy per transition, against an outside case:
#   tclsh tests/energy_case.tcl CASE.md
# CASE.md (tests/fixtures/c-energy/README.md) states its bench (ramps of N ps, N fF on every
# output, the input vectors in order, one every N ps, VDD x the charge drawn from the cell's VPWR
# source over the N ps after each edge, VPB on it; CORNER, T C, V V), the tolerance it expects
# ("Expected within N % + N fJ") and a table | cell | transition | energy (fJ) | committed report
# (fJ) | measured on its own bench. For every cell it names:
#   - the committed reports/CELL.md must state the case's bench (ramp, load, vectors in that order,
#     their period, the energy's words) and its corner must be spec.tcl's (temperature, supply);
#   - the independent re-measure (tests/libbench.tcl report CELL, judged from the measurements its
#     job CELL/libbench/report left, which it refuses if they are not of this report's deck and
#     netlists) must pass on the report as committed;
#   - each case row: the report's energy of ours at the case's corner, and the re-measure's
#     simulated one, each within the case's tolerance of the case's figure;
#   - the report with every energy halved, ours and the kit cells', the ratios kept (the case's
#     damage; libbench's --plant energyhalf, a copy under build/) must fail the re-measure, naming
#     an energy.
# The comparison with the case must bite too: the case's first row's figure put just past the
# tolerance of the report's (1.05 x, each side) must fail, just inside (0.95 x) pass; every case
# figure halved must fail against the re-measure, naming every row.
# A missing case file, a case that does not read, or a check with no verdict fails (job
# case/energy/nocase).
# Verdict: STEP case energy PASS|FAIL <secs>s <detail>.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [kuplet::root] tests tally.tcl]
source [file join [kuplet::root] tests report_rows.tcl]
set flow::step case; set flow::cell energy
set flow::report [file join [kuplet::build_root] energy_case energy.rpt]

# The case: dict ramp load period seq window corner temp vdd rel abs (fJ) rows {cell trans energy}.
proc read_case {file} {
    if {![file readable $file]} { return -code error "no case file [kuplet::rel $file]" }
    set t [regsub -all {\s+} [kuplet::slurp $file] " "]
    if {![regexp {input ramps of ([0-9.]+) ps} $t -> ramp]} { return -code error "no 'input ramps of N ps'" }
    if {![regexp {([0-9.]+) fF on every output} $t -> load]} { return -code error "no 'N fF on every output'" }
    if {![regexp {input vectors in the report's order, one every ([0-9.]+) ps \(([01 ]+)\)} $t -> period seq]} { return -code error "no 'input vectors in the report's order, one every N ps (V V ...)'" }
    if {![regexp {charge drawn from the cell's VPWR source over the ([0-9.]+) ps after its edge, with VPB on the same source; (\w+), (-?[0-9.]+) C, ([0-9.]+) V} $t -> window corner temp vdd]} {
        return -code error "no 'charge drawn from the cell's VPWR source over the N ps after its edge, with VPB on the same source; CORNER, T C, V V'"
    }
    if {![regexp {Expected within ([0-9.]+) % \+ ([0-9.]+) fJ} $t -> rel abs]} { return -code error "no 'Expected within N % + N fJ'" }
    lassign [kuplet::md_table [kuplet::slurp $file] cell] head table
    set rows {}
    foreach c $table {
        if {![regexp {^kuplet__(\w+)$} [lindex $c 0] -> cell]} { return -code error "'[lindex $c 0]' is not a Kuplet cell (kuplet__CELL)" }
        if {![regexp {^[01]+->[01]+$} [lindex $c 1]]} { return -code error "'[lindex $c 1]' is not a transition" }
        if {![string is double -strict [lindex $c 2]]} { return -code error "'[lindex $c 2]' is not a number" }
        lappend rows [dict create cell $cell trans [lindex $c 1] energy [lindex $c 2]]
    }
    if {[lrange $head 0 2] ne {cell transition {energy (fJ)}}} { return -code error "no table | cell | transition | energy (fJ) | ..." }
    if {![llength $rows]} { return -code error "no row" }
    return [dict create ramp $ramp load $load period $period seq [string trim $seq] window $window corner $corner temp $temp vdd $vdd \
        rel [expr {$rel / 100.0}] abs $abs rows $rows]
}

# The case's limit on a figure (fJ), at the case's figure.
proc limit {case want} { return [expr {[dict get $case rel] * abs($want) + [dict get $case abs]}] }

# The failures of the case's rows (ROWS, their figures as given) against the energies GOT
# (cell -> transition -> fJ) of WHO: one line each, naming the row ("dcvs_and2_1 00->11").
proc compare {case rows got who} {
    set fails {}
    foreach r $rows {
        dict with r {}
        set name "$cell $trans"
        if {![dict exists $got $cell $trans]} { lappend fails "$name: no such transition in $who"; continue }
        set v [dict get $got $cell $trans]
        if {abs($v - $energy) > [limit $case $energy]} {
            lappend fails [format "%s: %s %.3f fJ, the case's %.2f fJ (limit %.3f fJ)" $name $who $v $energy [limit $case $energy]]
        }
    }
    return $fails
}

set usage "usage: tclsh tests/energy_case.tcl CASE.md"
if {[llength $argv] != 1} { kuplet::die $usage }
set casefile [file normalize [lindex $argv 0]]
if {[catch {read_case $casefile} case]} { flow::verdict 0 "[kuplet::rel $casefile]: $case" }
set corner [dict get $case corner]
if {$corner ni [kuplet::corners]} { flow::verdict 0 "the case's corner $corner is not a corner of spec.tcl ([join [kuplet::corners] {, }])" }
foreach {k unit} {temp C vdd V} {
    if {[kuplet::spec corners $corner $k] != [dict get $case $k]} { flow::verdict 0 "the case's $corner is at [dict get $case $k] $unit, spec.tcl's at [kuplet::spec corners $corner $k] $unit" }
}
set cells [lsort -unique [lmap r [dict get $case rows] {dict get $r cell}]]
set lb [list tclsh [file join [kuplet::root] tests libbench.tcl]]

# per cell: the report's bench is the case's; its energies and the re-measure's
set reported [dict create]; set simulated [dict create]
foreach cell $cells {
    if {$cell ni [kuplet::cells]} { flow::verdict 0 "the case names $cell, not a cell of the library ([join [kuplet::cells] {, }])" }
    set md [file join [kuplet::reports_root] $cell.md]
    if {![file readable $md]} { flow::verdict 0 "no report [kuplet::rel $md]" }
    set t [kuplet::slurp $md]
    if {![regexp {0-100% in ([0-9.]+) ps} $t -> ramp] || $ramp != [dict get $case ramp]} { flow::verdict 0 "[kuplet::rel $md]: its ramps are not the case's [dict get $case ramp] ps" }
    if {![regexp {([0-9.]+) fF on every output} $t -> load] || $load != [dict get $case load]} { flow::verdict 0 "[kuplet::rel $md]: its load is not the case's [dict get $case load] fF" }
    if {![regexp {input vectors \(\w+\) in this order, one every ([0-9.]+) ps, [^:]*: ([01 ]+);} $t -> period seq] || $period != [dict get $case period] || [string trim $seq] ne [dict get $case seq]} {
        flow::verdict 0 "[kuplet::rel $md]: its vectors are not the case's ([dict get $case seq], one every [dict get $case period] ps)"
    }
    if {![regexp {energy = VDD x charge drawn from the cell's own VPWR source over the ([0-9.]+) ps after the edge} $t -> window] || $window != [dict get $case window]} {
        flow::verdict 0 "[kuplet::rel $md]: its energy is not the case's (VDD x charge from the cell's own VPWR source over the [dict get $case window] ps after the edge)"
    }
    if {[catch {rrow::energy_table [split $t \n] $corner} et]} { flow::verdict 0 "[kuplet::rel $md]: $et" }
    foreach r [dict get $et rows] { dict set reported $cell [lindex $r 1 0] [lindex $r 1 2] }
    # the re-measure as committed, from its job's measurements (refused if not of this deck)
    set cache [file join [kuplet::build_root] libbench cache ${cell}_report.meas]
    set cmd [concat $lb [list report $cell --reuse $cache]]
    if {[fails_naming "the re-measure of [kuplet::rel $md]" $cmd libbench ""]} { flow::verdict 0 "the re-measure of [kuplet::rel $md] as committed fails (tclsh tests/libbench.tcl report $cell)" }
    set d [kuplet::slurp $cache]
    dict for {trans e} [dict get $d corners $corner E kuplet__$cell] { dict set simulated $cell $trans [expr {$e * 1e15}] }
    # the case's damage: every energy halved, the ratios kept
    expect "$cell: the report with every energy halved (libbench --plant energyhalf)" 1 [fails_naming "the halved report of $cell" [concat $cmd [list --plant energyhalf]] libbench { fJ}]
}

set rows [dict get $case rows]
foreach {what got} [list "the committed reports" $reported "the re-measure (tests/libbench.tcl report)" $simulated] {
    set fails [compare $case $rows $got $what]
    foreach f $fails { flow::note $f }
    expect "the case's [llength $rows] rows against $what (within [format %g [expr {[dict get $case rel] * 100}]] % + [dict get $case abs] fJ)" 0 [expr {[llength $fails] > 0}]
}
# the comparison bites: the first row just past and just inside its limit of the report's figure
set r0 [lindex $rows 0]
set rep [dict get $reported [dict get $r0 cell] [dict get $r0 trans]]
foreach {s f want} {1 1.05 1 1 0.95 0 -1 1.05 1 -1 0.95 0} {
    # the case's figure E with |rep - E| = f x (rel |E| + abs)
    set rel [dict get $case rel]; set abs [dict get $case abs]
    foreach g {1 -1} {
        set e [expr {($rep - $s * $f * $abs) / (1.0 + $s * $f * $rel * $g)}]
        if {$g * $e >= 0} break
    }
    set fails [compare $case [list [dict replace $r0 energy $e]] $reported "the committed reports"]
    set failed [expr {[llength $fails] == 1 && [string match "[dict get $r0 cell] [dict get $r0 trans]:*" [lindex $fails 0]]}]
    expect "the case's [dict get $r0 cell] [dict get $r0 trans] at [format %.4f $e] fJ ([expr {$s > 0 ? "-" : "+"}]$f x limit from the report's $rep fJ)" $want [expr {$want ? $failed : [llength $fails] > 0}]
}
# every case figure halved against the re-measure: every row must fail
set half [lmap r $rows {dict replace $r energy [expr {0.5 * [dict get $r energy]}]}]
set fails [compare $case $half $simulated "the re-measure"]
expect "the case's figures halved against the re-measure ([llength $fails] of [llength $rows] rows fail)" 1 [expr {[llength $fails] == [llength $rows]}]
done "the energy case [kuplet::rel $casefile]"
