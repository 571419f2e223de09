#!/usr/bin/env tclsh
# readme.tcl -- the figures README.md and each cell's notes give, written from the reports they come
# from, never by hand:
#   tclsh tcl/readme.tcl write          rewrites the block between the figures markers of README.md
#   tclsh tcl/readme.tcl check [FILE]   the block of FILE (default README.md) must equal the block made
#                                       afresh (made in build/readme/); each differing row is named
#   tclsh tcl/readme.tcl write-notes    rewrites the figures block of every cell's NOTES.md
#   tclsh tcl/readme.tcl notes [CELL [FILE]]   the notes' blocks (CELL's, read from FILE, a copy)
#                                       must equal the blocks made afresh from reports/CELL.md and
#                                       reports/CELL.sizing.md (verdict: STEP notes CELL|all ...)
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

# The worst delay ratio of each output: ROWS of {out ratio where ...} -> dict out -> {ratio where ...},
# the greatest ratio, the first of equals (README.md's over every corner, a cell's notes' per corner).
proc readme::worst_per_output {rows} {
    set by {}
    foreach r $rows { dict lappend by [lindex $r 0] [list [lindex $r 1] [lrange $r 1 end]] }
    return [dict map {o pairs} $by { kuplet::greatest $pairs }]
}

# The kit comparison's figures of a cell (reports/CELL.md): a dict of
#   area     the area table's row of the cell {cell width sites devices per-site}
#   pair     the kit pair, hd names without their prefix, joined by " + "
#   ksites kdps aratio   the kit pair's sites and devices per site, the area ratio
#   missed   "N of N" figures missed, or "none"
#   rows     every delay row of every corner: {corner out ratio where kitcell met}, where = "IN-OUT EDGE[, SIDE]"
#   energy   corner -> the mean energy per transition's ratio to the kit pair's
#   outputs  the cell's outputs (cell.tcl), each with a delay row
proc readme::kit_report {cell} {
    set info [kuplet::cellinfo $cell]
    set name [dict get $info name]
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
    # every delay row of every corner, and the mean energy row of every corner
    set rows {}; set energy {}; set corner ""; set section ""
    foreach line [split $t \n] {
        if {[regexp {^## (Delay|Energy per transition), (\S+) } $line -> section corner]} continue
        if {[string match "## *" $line]} { set corner ""; continue }
        if {$corner eq ""} continue
        set c [kuplet::md_cells $line]
        if {$section eq "Energy per transition"} {
            # | **mean** | | **ours** | | | **kit sum** | **ratio** |
            if {[lindex $c 0] eq "**mean**"} {
                set r [string trim [lindex $c end] *]
                if {![string is double -strict $r] || [dict exists $energy $corner]} { bad $f "the mean energy row of $corner does not read as one ratio: '$line'" }
                dict set energy $corner $r
            }
            continue
        }
        # | arc | edge | timing group | ours | kit cell | kit | ratio | bound |; a group of one of an
        # input's two senses names its side-input states after a comma
        if {[llength $c] != 8 || ![regexp {^(\w+)-(\w+)$} [lindex $c 0] -> in out] || ![string is double -strict [lindex $c 6]]} continue
        set where "[lindex $c 0] [lindex $c 1]"
        if {[regexp {^\w+, (.+)$} [lindex $c 2] -> side]} { append where ", $side" }
        if {[regexp {: met$} [lindex $c 7]]} { set met 1 } elseif {[regexp {: \*\*missed\*\*} [lindex $c 7]]} { set met 0 } else { bad $f "a delay row of $corner with no verdict: '$line'" }
        lappend rows [list $corner $out [lindex $c 6] $where [lindex $c 4] $met]
    }
    foreach o [dict get $info outputs] {
        if {[lsearch -exact -index 1 $rows $o] < 0} { bad $f "no delay row of output $o" }
    }
    return [dict create area $area pair $pair ksites $ksites kdps $kdps aratio $aratio missed $missed rows $rows energy $energy outputs [dict get $info outputs]]
}

# The sizing loop's figures of a cell (reports/CELL.sizing.md): a dict of
#   margin margin_corner   the start row's flip margin (mV) and the corner it is judged at
#   evals    the rows of its evaluations, the start's included
#   kept     those kept
proc readme::sizing_report {cell} {
    set f [file join [kuplet::reports_root] $cell.sizing.md]
    set t [source_text $f]
    set head ""; set start ""; set evals 0; set kept 0
    foreach line [split $t \n] {
        set c [kuplet::md_cells $line]
        if {$head eq "" && [lindex $c 0] eq "n" && [lindex $c 1] eq "move"} { set head $c; continue }
        if {$head eq ""} continue
        # the evaluations table ends at its first line that is not a row
        if {![string match "|*" $line]} break
        if {![string is integer -strict [lindex $c 0]]} continue
        if {[llength $c] != [llength $head]} { bad $f "an evaluation row of [llength $c] columns under a head of [llength $head]: '$line'" }
        if {[lindex $c 0] eq "0" && [lindex $c 1] eq "start"} { set start $c }
        incr evals
        if {[lindex $c end] eq "kept"} { incr kept }
    }
    set mi [lsearch -regexp $head {^\w+ margin \(mV\)$}]
    if {$start eq "" || $mi < 0 || [string match "swing*" [lindex $head $mi]]} { bad $f "no start row with a flip margin column in its evaluations" }
    return [dict create margin [lindex $start $mi] margin_corner [lindex [split [lindex $head $mi]] 0] evals $evals kept $kept]
}

# One cell's figures for README.md: a dict of the two tables' cells.
proc readme::figures {cell} {
    set k [kit_report $cell]
    # the worst ratio per output over every delay row of every corner (the first of equals)
    set worst [worst_per_output [lmap r [dict get $k rows] {list [lindex $r 1] [lindex $r 2] "[lindex $r 0] [lindex $r 3]"}]]
    set wtxt [join [lmap o [dict get $k outputs] {format "%s %s (%s)" $o {*}[dict get $worst $o]}] ", "]
    set z [sizing_report $cell]
    set margin "[dict get $z margin] ([dict get $z margin_corner])"
    # the LEF step
    set v [verdict_of $cell lef]
    if {![regexp {pin access (.+?) clean on-grid points} $v -> access]} { bad [file join [flow::builddir $cell] lef.rpt] "no pin access in its verdict" }
    set kaccess [join [lmap {- k2 a} [regexp -all -inline {; kit (\S+) ([^;]+)} $v] {string cat "$k2: " [string trim $a]}] "; "]
    if {![regexp {met1 tracks blocked ([0-9.]+ %) \(kit ([^)]*)\)} $v -> met1 kmet1]} { bad [file join [flow::builddir $cell] lef.rpt] "no met1 tracks blocked in its verdict" }
    if {$kaccess eq ""} { bad [file join [flow::builddir $cell] lef.rpt] "no kit pin access in its verdict" }
    # the XOR step
    set v [verdict_of $cell xor]
    if {![regexp {nearest sky130_fd_sc_hd__(\S+) \(([^)]*)\) differs by diff ([0-9.]+) poly ([0-9.]+) li1 ([0-9.]+)} $v -> near at dd dp dl]} {
        bad [file join [flow::builddir $cell] xor.rpt] "no nearest kit cell in its verdict"
    }
    return [dict create kit [list $cell {*}[lrange [dict get $k area] 2 4] [dict get $k pair] [dict get $k ksites] [dict get $k kdps] [dict get $k aratio] $wtxt [dict get $k missed] $margin] \
        layout [list $cell $access $kaccess $met1 $kmet1 "$near ($at)" "$dd, $dp, $dl"]]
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
        "As a router sees it (the LEF step: clean on-grid pin access points, met1 tracks the cell blocks) and against every kit cell that fits in it, at every site and row offset and in each row orientation (the XOR step: the share of the union area that differs in the kit cell's window; after the nearest kit cell, its orientation and offset):" "" \
        "| cell | pin access points | kit cells' | met1 tracks blocked | kit cells' | nearest kit cell | differs by (diff, poly, li1) |" \
        "|---|---|---|---|---|---|---|" {*}$lay "" $end]
}

# The begin marker of the figures block of a cell's notes (cells/CELL/NOTES.md).
proc readme::notes_begin {cell} {
    return "<!-- figures: written by `tclsh tcl/readme.tcl write-notes` from reports/$cell.md and reports/$cell.sizing.md; make test compares them (job notes). Not edited by hand. -->"
}
proc readme::notes_file {cell} { return [file join [kuplet::cell_dir $cell] NOTES.md] }

# The figures block of a cell's notes, markers included, as lines: the committed reports only (the
# kit comparison's and the sizing loop's), so that a cell's notes say what its reports say.
proc readme::notes_block {cell} {
    variable end
    set k [kit_report $cell]; set z [sizing_report $cell]
    set outs [dict get $k outputs]
    lassign [dict get $k area] - - sites devs dps
    set corners {}
    foreach r [dict get $k rows] { if {[lindex $r 0] ni $corners} { lappend corners [lindex $r 0] } }
    set table {}
    foreach corner $corners {
        set rows [lsearch -all -inline -exact -index 0 [dict get $k rows] $corner]
        set worst [worst_per_output [lmap r $rows {lrange $r 1 4}]]
        set line "| $corner |"
        foreach o $outs {
            # the worst row of O at this corner, the first of equals: {ratio where kitcell}
            if {![dict exists $worst $o]} { bad [file join [kuplet::reports_root] $cell.md] "no delay row of output $o at $corner" }
            lassign [dict get $worst $o] r where kc
            append line " $where: ${r}x $kc |"
        }
        set met [llength [lsearch -all -exact -index 5 $rows 1]]
        append line " $met of [llength $rows] |"
        if {![dict exists [dict get $k energy] $corner]} { bad [file join [kuplet::reports_root] $cell.md] "no mean energy row at $corner" }
        append line " [dict get $k energy $corner]x the kit pair |"
        lappend table $line
    }
    set head "| corner |[join [lmap o $outs {string cat " $o worst (arc: ratio, kit cell)"}] { |}] | delay bounds met | mean energy per transition |"
    set sep "|[string repeat ---| [expr {[llength $outs] + 3}]]"
    return [list [notes_begin $cell] "" \
        "What the cell measures now, copied from its committed reports (`reports/$cell.md`: Magic R+C extraction of the cell and the kit cells, one bench, 5 fF on every output, 100 ps input ramps; `reports/$cell.sizing.md`: the sizing loop):" "" \
        "- Area: $sites sites, $devs devices ($dps per site); the kit pair ([dict get $k pair]) [dict get $k ksites] sites ([dict get $k kdps] per site); area ratio [dict get $k aratio]." \
        "- Figures missed: [dict get $k missed] (each a row of `SHORTFALLS.md`)." \
        "- Sizing loop: [dict get $z evals] evaluations, [dict get $z kept] kept; flip margin at the start [dict get $z margin] mV ([dict get $z margin_corner])." "" \
        $head $sep {*}$table "" $end]
}

# The block of TEXT between BEGIN and the end marker: {before block after} as texts, or "" when
# the markers are not there once each.
proc readme::split_block {text begin} {
    variable end
    set a [string first $begin $text]; set b [string first $end $text]
    if {$a < 0 || $b < $a || [string first $begin $text [expr {$a + 1}]] >= 0 || [string first $end $text [expr {$b + 1}]] >= 0} { return "" }
    set b2 [expr {$b + [string length $end]}]
    return [list [string range $text 0 [expr {$a - 1}]] [string range $text $a [expr {$b2 - 1}]] [string range $text $b2 end]]
}

# Writes (MODE write) or checks (MODE check) the figures block of FILE, begun by BEGIN, against
# FRESH (lines). Returns a verdict's {ok detail}; a check names each differing row.
proc readme::apply {mode file begin fresh} {
    if {![file exists $file]} { return [list 0 "no [kuplet::rel $file]"] }
    set parts [split_block [kuplet::slurp $file] $begin]
    if {$parts eq ""} { return [list 0 "[kuplet::rel $file] has not its figures block once (from '$begin' to '$readme::end')"] }
    lassign $parts before old after
    set fresh [join $fresh \n]
    if {$mode eq "write"} {
        if {$old ne $fresh} { kuplet::write_atomic $file "$before$fresh$after" }
        return [list 1 "written into [kuplet::rel $file]"]
    }
    set diffs [reportdiff::differences $old $fresh]
    foreach d $diffs { flow::note "[kuplet::rel $file] differs: $d" }
    if {[llength $diffs]} { return [list 0 "the figures of [kuplet::rel $file] differ from their sources [reportdiff::summary $diffs]"] }
    return [list 1 "the figures of [kuplet::rel $file] are their sources'"]
}

# README.md's figures (the LEF and XOR steps' reports too): check or write.
proc readme::run {mode file} {
    variable begin
    set flow::step readme; set flow::cell figures
    set flow::report [file join [kuplet::build_root] readme [expr {$mode eq "write" ? "write" : "check_[regsub -all {[^A-Za-z0-9_.-]} [file tail $file] _]"}].rpt]
    set fresh [block]
    kuplet::write_atomic [file join [kuplet::build_root] readme figures.md] [join $fresh \n]\n
    lassign [apply $mode $file $begin $fresh] ok msg
    if {!$ok && $mode eq "check"} { append msg " (fresh block: [kuplet::rel [file join [kuplet::build_root] readme figures.md]])" }
    flow::verdict $ok "$msg ([llength [kuplet::cells]] cells)"
}

# The figures block of the notes of CELLS (FILE: a copy of the one cell's notes): check or write.
proc readme::notes {mode cells {file ""}} {
    set flow::step notes; set flow::cell [expr {[llength $cells] == 1 ? [lindex $cells 0] : "all"}]
    set flow::report [file join [kuplet::build_root] readme notes_${mode}_$flow::cell.rpt]
    set fails {}; set said {}
    foreach c $cells {
        set f [expr {$file ne "" ? $file : [notes_file $c]}]
        lassign [apply $mode $f [notes_begin $c] [notes_block $c]] ok msg
        flow::note $msg
        if {!$ok} { lappend fails $msg } else { lappend said [kuplet::rel $f] }
    }
    if {[llength $fails]} { flow::verdict 0 [join $fails "; "] }
    flow::verdict 1 "the figures of [join $said {, }] are [expr {$mode eq "write" ? "written from" : "equal to"}] their reports' (reports/CELL.md, reports/CELL.sizing.md)"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tcl/readme.tcl write | check \[FILE\] | notes \[CELL \[FILE\]\] | write-notes"
    lassign $argv mode a b
    switch -- $mode {
        write {
            if {[llength $argv] != 1} { kuplet::die $usage }
            readme::run write [file join [kuplet::root] README.md]
        }
        check {
            if {[llength $argv] > 2} { kuplet::die $usage }
            if {$a eq ""} { set a [file join [kuplet::root] README.md] }
            readme::run check [file normalize $a]
        }
        notes {
            if {[llength $argv] > 3} { kuplet::die $usage }
            if {$a ne "" && $a ni [kuplet::cells]} { kuplet::die "$a is not a cell of the library: $usage" }
            readme::notes check [expr {$a eq "" ? [kuplet::cells] : [list $a]}] [expr {$b eq "" ? "" : [file normalize $b]}]
        }
        write-notes {
            if {[llength $argv] != 1} { kuplet::die $usage }
            readme::notes write [kuplet::cells]
        }
        default { kuplet::die $usage }
    }
}
