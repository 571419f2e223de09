#!/usr/bin/env tclsh
# flip_case.tcl -- the sim step's flip margin, the least over the input vectors, against an outside
# case and against its own rows:
#   tclsh tests/flip_case.tcl CASE.md
# CASE.md (tests/fixtures/c-minmax/README.md) names a cell ("Cell: kuplet__CELL"), a tolerance
# ("within N mV") and a table
#   | corner | VEC (...) | VEC (...) | ... | least |
# of the flip margin per vector measured on an outside DC deck, with the least and its vector
# ("443.1 (vector 11)"). The sim step's text of this run (build/sim/CELL/sim.txt) must print every
# vector of each case corner within the tolerance of the case's, and report the corner's flip
# margin ("flip margin CORNER: M mV (inputs VEC, ...)") within the tolerance of the case's least,
# at the case's vector. Every cell's sim.txt must also report, at every corner, the least of the
# vectors it printed (value and vector): a report of another vector's margin fails.
# The check must bite, so it is also run on damaged copies of the case cell's sim.txt (under
# build/flip_case/), each of which must fail naming the corner: the first case corner's report
# given its greatest vector; its least vector and report 1 % past the tolerance above and below
# the case's least (1 % inside passes); its report line removed; the case's least vector's row
# removed; no sim.txt. A missing case file fails (job case/minmax/nocase).
# Verdict: STEP case CELL/minmax PASS|FAIL <secs>s <detail>.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [kuplet::root] tests tally.tcl]

# The case: dict cell tol rows{corner -> dict vecs{vec -> mV} least mV vec}.
proc read_case {file} {
    if {![file readable $file]} { return -code error "no case file [kuplet::rel $file]" }
    set t [kuplet::slurp $file]
    if {![regexp {Cell: kuplet__(\w+)} $t -> cell]} { return -code error "[kuplet::rel $file]: no 'Cell: kuplet__CELL'" }
    if {![regexp {within ([0-9.]+) mV} $t -> tol]} { return -code error "[kuplet::rel $file]: no 'within N mV'" }
    lassign [kuplet::md_table $t corner] head table
    set rows {}
    foreach c $table {
        set corner [lindex [split [lindex $c 0]] 0]
        set vecs {}
        foreach h [lrange $head 1 end-1] v [lrange $c 1 end-1] {
            if {![regexp {^([01]+)} $h -> vec] || ![regexp {^([0-9.]+)} $v -> mv]} { return -code error "[kuplet::rel $file]: '$h' / '$v' is not a vector's margin" }
            dict set vecs $vec $mv
        }
        if {![regexp {^([0-9.]+) \(vector ([01]+)\)$} [lindex $c end] -> lm lv]} { return -code error "[kuplet::rel $file]: '[lindex $c end]' is not 'MV (vector VEC)'" }
        dict set rows $corner [dict create vecs $vecs least $lm vec $lv]
    }
    if {![dict size $rows]} { return -code error "[kuplet::rel $file]: no table of margins" }
    return [dict create cell $cell tol $tol rows $rows]
}

# The flip margins of a sim.txt: corner -> dict rows{vec -> mV} report{mV vec} (report "" when
# the corner has rows and no report line).
proc read_sim {cell file} {
    if {![file readable $file]} { return -code error "$cell: no [kuplet::rel $file] (run: tclsh tcl/sim.tcl $cell)" }
    set out {}; set corner ""
    foreach line [split [kuplet::slurp $file] \n] {
        if {[regexp {^== (\w+) } $line -> corner]} { dict set out $corner [dict create rows {} report ""]; continue }
        if {[regexp {^  inputs ([01]+): node of \w+ falls to .*, margin (-?[0-9.]+) mV$} $line -> vec mv]} {
            if {$corner eq ""} { return -code error "[kuplet::rel $file]: a margin row before any corner" }
            dict set out $corner rows $vec $mv; continue
        }
        if {[regexp {^flip margin (\w+): (-?[0-9.]+) mV \(inputs ([01]+), } $line -> c mv vec]} {
            if {![dict exists $out $c]} { return -code error "[kuplet::rel $file]: a flip margin of corner $c, which has no section" }
            dict set out $c report [list $mv $vec]
        }
    }
    return $out
}

# The failures of the sim texts FILES (cell -> sim.txt) against CASE.
proc check {case files} {
    set fails {}
    set tol [dict get $case tol]
    dict for {cell file} $files {
        if {[catch {read_sim $cell $file} sim]} { lappend fails $sim; continue }
        # every corner reports the least of the vectors it printed
        dict for {corner s} $sim {
            set rows [dict get $s rows]
            if {![dict size $rows]} continue
            set least ""
            dict for {vec mv} $rows { if {$least eq "" || $mv < [lindex $least 0]} { set least [list $mv $vec] } }
            if {[dict get $s report] eq ""} { lappend fails "$cell $corner: vectors printed, no flip margin reported"; continue }
            lassign [dict get $s report] rm rv
            if {$rm != [lindex $least 0] || $rv ne [lindex $least 1]} {
                lappend fails "$cell $corner: reports $rm mV (inputs $rv), the least of its vectors is [lindex $least 0] mV (inputs [lindex $least 1])"
            }
        }
        if {$cell ne [dict get $case cell]} continue
        # the case's corners
        dict for {corner cr} [dict get $case rows] {
            if {![dict exists $sim $corner]} { lappend fails "$cell $corner: no section"; continue }
            set s [dict get $sim $corner]
            dict for {vec mv} [dict get $cr vecs] {
                if {![dict exists $s rows $vec]} { lappend fails "$cell $corner: no margin of inputs $vec"; continue }
                set got [dict get $s rows $vec]
                if {abs($got - $mv) > $tol} { lappend fails "$cell $corner inputs $vec: $got mV, the case's $mv mV (more than $tol mV apart)" }
            }
            if {[dict get $s report] eq ""} { lappend fails "$cell $corner: no flip margin reported"; continue }
            lassign [dict get $s report] rm rv
            if {$rv ne [dict get $cr vec]} { lappend fails "$cell $corner: reports inputs $rv, the case's least is inputs [dict get $cr vec]" }
            if {abs($rm - [dict get $cr least]) > $tol} { lappend fails "$cell $corner: reports $rm mV, the case's least [dict get $cr least] mV (more than $tol mV apart)" }
        }
    }
    return $fails
}

set casefile [file normalize [lindex $argv 0]]
set flow::step case; set flow::cell minmax
if {[catch {read_case $casefile} case]} { flow::verdict 0 $case }
set cell [dict get $case cell]
set flow::cell $cell/minmax
set flow::report [file join [kuplet::build_root] flip_case $cell.rpt]
set d [file join [kuplet::build_root] flip_case $cell]; file delete -force $d; file mkdir $d
set files {}
foreach c [kuplet::cells] { dict set files $c [file join [kuplet::build_root] sim $c sim.txt] }
if {![dict exists $files $cell]} { flow::verdict 0 "the case's cell $cell is not a cell of the library" }

# a check run: the failures must be none (want_fail 0) or name NAMED (want_fail 1)
proc run {what files want_fail named} {
    global case
    set fails [check $case $files]
    foreach f $fails { flow::note "$what: $f" }
    set failed [expr {[llength $fails] > 0}]
    if {$want_fail && $failed && ![llength [lsearch -all -glob $fails "*$named*"]]} {
        puts stderr "  (the failures of '$what' do not name '$named': [lindex $fails 0])"
        set failed 0
    }
    expect $what $want_fail $failed
}

run "the sim step's text of every cell" $files 0 ""

# the copies: the first case corner's lines of the case cell's sim.txt
set simf [dict get $files $cell]
if {![file readable $simf]} { flow::verdict 0 "no [kuplet::rel $simf] to damage (run: tclsh tcl/sim.tcl $cell)" }
set lines [split [kuplet::slurp $simf] \n]
set corner [lindex [dict keys [dict get $case rows]] 0]
set cr [dict get $case rows $corner]
set sim [read_sim $cell $simf]
set rep [lsearch -regexp $lines "^flip margin $corner: "]
set sec [lsearch -regexp $lines "^== $corner "]
set vrow [lsearch -start [expr {max($sec, 0)}] -regexp $lines "^  inputs [dict get $cr vec]: "]
if {$rep < 0 || $sec < 0 || $vrow < 0} { flow::verdict 0 "[kuplet::rel $simf]: no $corner report line or no $corner row of inputs [dict get $cr vec] to damage" }
proc copy {k ls} {
    global d cell files
    set p [file join $d $k sim.txt]
    file mkdir [file dirname $p]
    kuplet::write_atomic $p [join $ls \n]
    return [dict replace $files $cell $p]
}
# the report given the greatest vector's margin
set great ""
dict for {vec mv} [dict get $sim $corner rows] { if {$great eq "" || $mv > [lindex $great 0]} { set great [list $mv $vec] } }
set gl [regsub {: -?[0-9.]+ mV \(inputs [01]+, } [lindex $lines $rep] ": [lindex $great 0] mV (inputs [lindex $great 1], "]
run "copy: $corner reports its greatest vector ([lindex $great 0] mV, inputs [lindex $great 1])" [copy greatest [lreplace $lines $rep $rep $gl]] 1 "$cell $corner"
# the least vector's row and the report 1 % past / inside the tolerance, above and below the case's least
foreach {kind k want} {pastup 1.01 1 insideup 0.99 0 pastdown -1.01 1 insidedown -0.99 0} {
    set mv [format %.1f [expr {[dict get $cr least] + $k * [dict get $case tol]}]]
    set ls [lreplace $lines $rep $rep [regsub {: -?[0-9.]+ mV } [lindex $lines $rep] ": $mv mV "]]
    set ls [lreplace $ls $vrow $vrow [regsub {margin -?[0-9.]+ mV$} [lindex $ls $vrow] "margin $mv mV"]]
    run "copy: $corner least $mv mV ([expr {$want ? "1 % past" : "1 % inside"}] [dict get $case tol] mV [expr {$k > 0 ? "above" : "below"}] the case's [dict get $cr least])" [copy $kind $ls] $want "$cell $corner"
}
run "copy: $corner without its report line" [copy noreport [lreplace $lines $rep $rep]] 1 "$cell $corner"
run "copy: $corner without the row of inputs [dict get $cr vec]" [copy norow [lreplace $lines $vrow $vrow]] 1 "$cell $corner"
run "no sim.txt of $cell" [dict replace $files $cell [file join $d none sim.txt]] 1 "$cell: no "
done "the flip margin case [kuplet::rel $casefile] and every cell's least"
