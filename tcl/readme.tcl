#!/usr/bin/env tclsh
# readme.tcl -- the figures README.md gives of every cell, written from the reports they come from,
# never by hand:
#   tclsh tcl/readme.tcl write          rewrites the block between the figures markers of README.md
#   tclsh tcl/readme.tcl check [FILE]   the block of FILE (default README.md) must equal the block made
#                                       afresh (made in build/readme/); each differing row is named
# Sources, per cell of the library:
#   reports/CELL.md          the kit comparison (tcl/compare.tcl): area table, kit pair, every delay
#                            row, the count of figures missed
#   reports/CELL.sizing.md   the sizing loop (tcl/size.tcl): the start's row (the flip margin)
#   build/CELL/lef.rpt       the LEF step's verdict: clean on-grid pin access points, met1 tracks
#                            blocked, ours and the kit cells'
#   build/CELL/xor.rpt       the XOR step's verdict: the nearest kit cell and its differences
# The committed reports are themselves compared with this run's (tcl/compare.tcl CELL recheck, tcl/size.tcl
# --check and --eval); the build's reports are this run's. A source that is missing or does not read as
# expected stops the step with a FAIL naming it. Verdict: STEP readme figures PASS|FAIL <secs>s <detail>.
set here [file dirname [file normalize [info script]]]
source [file join $here flow.tcl]
source [file join $here reportdiff.tcl]

namespace eval readme {
    variable begin "<!-- figures: written by `tclsh tcl/readme.tcl write` from reports/CELL.md, reports/CELL.sizing.md and the LEF and XOR steps' reports (build/CELL/lef.rpt, xor.rpt); make test compares them (job readme). Not edited by hand. -->"
    variable end "<!-- end of figures -->"
}

proc readme::source_text {file} {
    if {![file exists $file]} { flow::verdict 0 "no [kuplet::rel $file]" }
    return [kuplet::slurp $file]
}
proc readme::bad {file what} { flow::verdict 0 "[kuplet::rel $file]: $what" }

# The verdict line of a step's report (build/CELL/STEP.rpt).
proc readme::verdict_of {cell step} {
    set f [file join [flow::builddir $cell] $step.rpt]
    set v [flow::read_verdict [source_text $f] $step]
    if {$v eq ""} { bad $f "no verdict line" }
    if {[lindex $v 0] ne "PASS"} { bad $f "the $step step did not pass: [lindex $v 1]" }
    return [lindex $v 1]
}

# The worst delay ratio of each output: ROWS of {out ratio where} -> dict out -> {ratio where},
# the greatest ratio, the first of equals.
proc readme::worst_per_output {rows} {
    set by {}
    foreach r $rows { dict lappend by [lindex $r 0] [list [lindex $r 1] [lrange $r 1 2]] }
    return [dict map {o pairs} $by { kuplet::greatest $pairs }]
}

# One cell's figures: a dict of the two tables' cells.
proc readme::figures {cell} {
    set info [kuplet::cellinfo $cell]
    set name [dict get $info name]
    # the kit comparison
    set f [file join [kuplet::reports_root] $cell.md]
    set t [source_text $f]
    set area ""
    foreach line [split $t \n] {
        set c [kuplet::md_cells $line]
        if {[lindex $c 0] eq $name && [llength $c] == 5} { set area $c }
    }
    if {$area eq ""} { bad $f "no area row of $name" }
    if {![regexp {kit pair \(([^)]*)\): ([0-9]+) sites, [0-9]+ devices \(([0-9.]+) per site\); area ratio ([0-9.]+)\.} $t -> pair ksites kdps aratio]} {
        bad $f "no 'kit pair (...): N sites, N devices (N per site); area ratio N.' line"
    }
    set pair [join [lmap k [split $pair +] {regsub {^sky130_fd_sc_hd__} [string trim $k] ""}] " + "]
    if {![regexp -line {^([0-9]+ of [0-9]+) figures missed|^(All figures met)\.} $t -> missed allmet]} { bad $f "no 'N of N figures missed' line" }
    if {$missed eq ""} { set missed "none" }
    # the worst ratio per output over every delay row of every corner (the first of equals)
    set ratios {}; set corner ""
    foreach line [split $t \n] {
        if {[regexp {^## Delay, (\S+) } $line -> corner]} continue
        if {[string match "## *" $line]} { set corner ""; continue }
        if {$corner eq ""} continue
        # | arc | edge | timing group | ours | kit cell | kit | ratio | bound |; a group of one of an
        # input's two senses names its side-input states after a comma
        set c [kuplet::md_cells $line]
        if {[llength $c] != 8 || ![regexp {^(\w+)-(\w+)$} [lindex $c 0] -> in out] || ![string is double -strict [lindex $c 6]]} continue
        set r [lindex $c 6]
        set where "$corner [lindex $c 0] [lindex $c 1]"
        if {[regexp {^\w+, (.+)$} [lindex $c 2] -> side]} { append where ", $side" }
        lappend ratios [list $out $r $where]
    }
    set worst [worst_per_output $ratios]
    foreach o [dict get $info outputs] { if {![dict exists $worst $o]} { bad $f "no delay row of output $o" } }
    set wtxt [join [lmap o [dict get $info outputs] {format "%s %s (%s)" $o {*}[dict get $worst $o]}] ", "]
    # the sizing loop's start
    set f [file join [kuplet::reports_root] $cell.sizing.md]
    set t [source_text $f]
    set head ""; set start ""
    foreach line [split $t \n] {
        set c [kuplet::md_cells $line]
        if {[lindex $c 0] eq "n" && [lindex $c 1] eq "move"} { set head $c }
        if {$head ne "" && [lindex $c 0] eq "0" && [lindex $c 1] eq "start"} { set start $c; break }
    }
    set mi [lsearch -regexp $head {^\w+ margin \(mV\)$}]
    if {$start eq "" || $mi < 0 || [string match "swing*" [lindex $head $mi]]} { bad $f "no start row with a flip margin column in its evaluations" }
    set margin "[lindex $start $mi] ([lindex [split [lindex $head $mi]] 0])"
    # the LEF step
    set v [verdict_of $cell lef]
    if {![regexp {pin access (.+?) clean on-grid points} $v -> access]} { bad [file join [flow::builddir $cell] lef.rpt] "no pin access in its verdict" }
    set kaccess [join [lmap {- k a} [regexp -all -inline {; kit (\S+) ([^;]+)} $v] {string cat "$k: " [string trim $a]}] "; "]
    if {![regexp {met1 tracks blocked ([0-9.]+ %) \(kit ([^)]*)\)} $v -> met1 kmet1]} { bad [file join [flow::builddir $cell] lef.rpt] "no met1 tracks blocked in its verdict" }
    if {$kaccess eq ""} { bad [file join [flow::builddir $cell] lef.rpt] "no kit pin access in its verdict" }
    # the XOR step
    set v [verdict_of $cell xor]
    if {![regexp {nearest sky130_fd_sc_hd__(\S+) \([A-Z]+\) differs by diff ([0-9.]+) poly ([0-9.]+) li1 ([0-9.]+)} $v -> near dd dp dl]} {
        bad [file join [flow::builddir $cell] xor.rpt] "no nearest kit cell in its verdict"
    }
    return [dict create kit [list $cell {*}[lrange $area 2 4] $pair $ksites $kdps $aratio $wtxt $missed $margin] \
        layout [list $cell $access $kaccess $met1 $kmet1 $near "$dd, $dp, $dl"]]
}

# The block, markers included, as lines.
proc readme::block {} {
    variable begin; variable end
    set kit {}; set lay {}
    foreach c [kuplet::cells] {
        set f [figures $c]
        lappend kit "| [join [dict get $f kit] { | }] |"
        lappend lay "| [join [dict get $f layout] { | }] |"
    }
    return [list $begin "" \
        "Against the kit (`reports/CELL.md`: both cells from Magic's R+C extraction on one bench, every corner, 5 fF on every output, 100 ps input ramps; the flip margin of the sizing loop's start, `reports/CELL.sizing.md`):" "" \
        "| cell | sites | devices | devices per site | kit pair | kit sites | kit devices per site | area ratio | worst delay ratio per output | figures missed | flip margin (mV) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|" {*}$kit "" \
        "As a router sees it (the LEF step: clean on-grid pin access points, met1 tracks the cell blocks) and against every kit cell of its width (the XOR step: the share of the union area that differs):" "" \
        "| cell | pin access points | kit cells' | met1 tracks blocked | kit cells' | nearest kit cell | differs by (diff, poly, li1) |" \
        "|---|---|---|---|---|---|---|" {*}$lay "" $end]
}

# The block of README text TEXT: {before block after} as texts, or "" when its markers are not there once each.
proc readme::split_block {text} {
    variable begin; variable end
    set a [string first $begin $text]; set b [string first $end $text]
    if {$a < 0 || $b < $a || [string first $begin $text [expr {$a + 1}]] >= 0 || [string first $end $text [expr {$b + 1}]] >= 0} { return "" }
    set b2 [expr {$b + [string length $end]}]
    return [list [string range $text 0 [expr {$a - 1}]] [string range $text $a [expr {$b2 - 1}]] [string range $text $b2 end]]
}

proc readme::run {mode file} {
    set flow::step readme; set flow::cell figures
    set flow::report [file join [kuplet::build_root] readme [expr {$mode eq "write" ? "write" : "check_[regsub -all {[^A-Za-z0-9_.-]} [file tail $file] _]"}].rpt]
    set fresh [join [block] \n]
    kuplet::write_atomic [file join [kuplet::build_root] readme figures.md] $fresh\n
    if {![file exists $file]} { flow::verdict 0 "no [kuplet::rel $file]" }
    set parts [split_block [kuplet::slurp $file]]
    if {$parts eq ""} { flow::verdict 0 "[kuplet::rel $file] has not its figures block once (from '$readme::begin' to '$readme::end')" }
    lassign $parts before old after
    if {$mode eq "write"} {
        kuplet::write_atomic $file "$before$fresh$after"
        flow::verdict 1 "the figures of [llength [kuplet::cells]] cell(s) written into [kuplet::rel $file]"
    }
    set diffs [reportdiff::differences $old $fresh]
    foreach d $diffs { flow::note "differs: $d" }
    if {[llength $diffs]} {
        flow::verdict 0 "the figures of [kuplet::rel $file] differ from their sources [reportdiff::summary $diffs] (fresh block: [kuplet::rel [file join [kuplet::build_root] readme figures.md]])"
    }
    flow::verdict 1 "the figures of [kuplet::rel $file] ([llength [kuplet::cells]] cells) are their sources'"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tcl/readme.tcl write | check \[FILE\]"
    lassign $argv mode file
    if {$mode ni {write check} || ($mode eq "write" && [llength $argv] != 1) || [llength $argv] > 2} { kuplet::die $usage }
    if {$file eq ""} { set file [file join [kuplet::root] README.md] }
    readme::run $mode [file normalize $file]
}
