#!/usr/bin/env tclsh
# docfigures_plants.tcl -- the cases of the two checks of the figures a document states, on copies
# of the documents in build/docfigures_plants/ (deliberate test damage; the committed files are only
# read):
#   tclsh tests/docfigures_plants.tcl lint    tcl/docfigures.tcl check: a figure outside the places
#                                             it may stand, per document, per unit, per marker term
#   tclsh tests/docfigures_plants.tcl notes   tcl/readme.tcl notes: the figures block of the
#                                             reference cell's notes against its reports
# Verdict: STEP docfigures-plants KIND PASS|FAIL <secs>s <detail>.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [kuplet::root] tests tally.tcl]
source [file join [kuplet::root] tcl readme.tcl]

set usage "usage: tclsh tests/docfigures_plants.tcl lint|notes"
if {[llength $argv] != 1 || [lindex $argv 0] ni {lint notes}} { kuplet::die $usage }
set kind [lindex $argv 0]
set flow::step docfigures-plants; set flow::cell $kind
set flow::report [file join [kuplet::build_root] docfigures_plants $kind.rpt]
set dir [file join [kuplet::build_root] docfigures_plants $kind]
file delete -force $dir; file mkdir $dir
set ref [lindex [kuplet::cells] 0]
set ncopy 0

# A copy of document DOC with LINES inserted after its line AT (1 = after the title): its file.
proc copy_with {doc at lines} {
    global dir ncopy
    set t [split [kuplet::slurp [file join [kuplet::root] $doc]] \n]
    set f [file join $dir [incr ncopy].md]
    kuplet::write_atomic $f [join [linsert $t $at {*}$lines] \n]
    return $f
}
# A copy of document DOC with its text passed through the string map MAP (which must change it).
proc copy_mapped {doc map} {
    global dir ncopy
    set t [kuplet::slurp [file join [kuplet::root] $doc]]
    set m [string map $map $t]
    if {$m eq $t} { flow::verdict 0 "$doc: the damage [list $map] changes nothing" }
    set f [file join $dir [incr ncopy].md]
    kuplet::write_atomic $f $m
    return $f
}

switch -- $kind {
    lint {
        set notes cells/dcvs_xor2_1/NOTES.md
        set docs [list README.md SHORTFALLS.md {*}[lmap c [kuplet::cells] {string cat cells/$c/NOTES.md}]]
        expect "the documents as committed" 0 [fails_naming "the lint" [list tclsh [file join [kuplet::root] tcl docfigures.tcl] check] docfigures ""]
        # a figure under the title of each document, the others as committed: that one, at that line
        foreach doc $docs {
            set f [copy_with $doc 1 [list "" "The cell measures 2.89x its kit cell."]]
            expect "$doc with '2.89x' under its title" 1 [lint_fails $doc $f "^1 problem\\(s\\): [regsub -all {[.]} $doc {\\.}]:3: '2\\.89x'"]
        }
        # each unit, and a count; just inside, the number with no unit, or inside a name
        foreach fig {2.89x {2.89 x} {245.8 ps} {1.2 ns} {3 fs} {1.75 fF} {40.71 fJ} {503 mV} {1.80 V} {10 uA} {3 nW}
                     {45 %} 45% {+0.9 %} {-545 mV} {6.81 um} {18.768 um2} {5 nm} {15 sites} {1 site} {16 devices}
                     {1.07 per site} {7 evaluations} {225 CPU-s} {830 job-s} {765 s} {44.8 min} {25 C} 100C {50 MHz}
                     {39 of 49} {23 of the 24}} {
            set f [copy_with $notes 1 [list "" "It measures $fig here."]]
            expect "'$fig' in the xor's notes" 1 [lint_fails $notes $f "$notes:3: '[regsub -all {[.+%]} $fig {\\\0}]'"]
        }
        foreach plain {{2.89 here} {track 0.51} {X 3, Y 2} {sky130A} {met1.4 and li1.3} {tt_025C_1v80} {mux2_1 + mux2i_1} {nf 2} {39 or 49}} {
            set f [copy_with $notes 1 [list "" "It reads $plain."]]
            expect "'$plain' in the xor's notes" 0 [lint_fails $notes $f ""]
        }
        # past measurements: the commit that recorded the xor's notes, on its date
        set good "*Past measurement, 2026-12-17, recorded in commit aa7a64f: the schematic netlist on the bench. make test does not measure it again.*"
        set fig "It measured 1.65x then."
        foreach {what marker want named} [list \
            "a past measurement as recorded" $good 0 "" \
            "the full hash" [string map [list aa7a64f [exec git -C [kuplet::root] rev-parse aa7a64f]] $good] 0 "" \
            "its date one day after the commit's" [string map {2026-12-17 2026-12-18} $good] 1 "after commit aa7a64f" \
            "its date not a date" [string map {2026-12-17 2026-13-17} $good] 1 "not a date" \
            "a commit not in the history" [string map {aa7a64f 0123456} $good] 1 "not in this repository's history" \
            "a commit that did not change the notes (1a844b0)" [string map {aa7a64f 1a844b0} $good] 1 "did not change $notes" \
            "what was measured in two words" [string map {{the schematic netlist on the bench} {the bench}} $good] 1 "does not say what" \
            "what was measured in three words" [string map {{the schematic netlist on the bench} {the schematic netlist}} $good] 0 "" \
            "no 'make test does not measure it again'" [string map {{ make test does not measure it again.} {}} $good] 1 "does not read" \
            "no date" [string map {{2026-12-17, } {}} $good] 1 "does not read"] {
            set f [copy_with $notes 1 [list "" $marker "" $fig]]
            expect "$what, then a figure" $want [lint_fails $notes $f $named]
        }
        # where a past measurement ends: the next heading, or its end marker
        set f [copy_with $notes 1 [list "" $good "" "## A heading" $fig]]
        expect "a figure after the heading that ends a past measurement" 1 [lint_fails $notes $f "$notes:6: '1\\.65x'"]
        set f [copy_with $notes 1 [list "" $good "" "<!-- end of past measurement -->" $fig]]
        expect "a figure after the end of a past measurement" 1 [lint_fails $notes $f "$notes:6: '1\\.65x'"]
        set f [copy_with $notes 1 [list "" $good "" $fig "<!-- end of past measurement -->"]]
        expect "a figure before the end of a past measurement" 0 [lint_fails $notes $f ""]
        set f [copy_with $notes 1 [list "" "<!-- end of past measurement -->"]]
        expect "the end of a past measurement that did not begin" 1 [lint_fails $notes $f "did not begin"]
        # conditions
        set f [copy_with $notes 1 [list "" "<!-- conditions: a limit -->" $fig "<!-- end of conditions -->"]]
        expect "a figure in conditions" 0 [lint_fails $notes $f ""]
        set f [copy_with $notes 1 [list "" "<!-- conditions: a limit -->" $fig]]
        expect "conditions that do not end" 1 [lint_fails $notes $f "does not end"]
        set f [copy_with $notes 1 [list "" $fig "<!-- end of conditions -->"]]
        expect "the end of conditions that did not begin (the figure before it)" 1 [lint_fails $notes $f "did not begin"]
        set f [copy_with $notes 1 [list "" "<!-- conditions:  -->" $fig "<!-- end of conditions -->"]]
        expect "conditions that do not say why" 1 [lint_fails $notes $f "does not read"]
        set f [copy_with $notes 1 [list "" $good "<!-- conditions: a limit -->" $fig "<!-- end of conditions -->"]]
        expect "conditions begun inside a past measurement" 1 [lint_fails $notes $f "inside a past"]
        # figures blocks: only the one tcl/readme.tcl writes for the document
        set f [copy_with $notes 1 [list "" "<!-- figures: by hand -->" $fig $readme::end]]
        expect "a figures block tcl/readme.tcl does not write" 1 [lint_fails $notes $f "does not write here"]
        set f [copy_with $notes 1 [list "" $readme::begin $fig $readme::end]]
        expect "README.md's figures block in the xor's notes" 1 [lint_fails $notes $f "does not write here"]
        set f [copy_with $notes 1 [list "" $readme::end]]
        expect "the end of a figures block that did not begin" 1 [lint_fails $notes $f "did not begin"]
        set f [copy_mapped $notes [list "| tt | " "| tt | 9.99x "]]
        expect "a figure inside the notes' own figures block (judged by the notes check)" 0 [lint_fails $notes $f ""]
        # SHORTFALLS.md: the compared rows of the library's cells, and brief rows in brief.tcl's words
        set f [copy_mapped SHORTFALLS.md [list "| brief/dcvs_and2_2 | release-1 cell dcvs_and2_2 |" "| brief/dcvs_and2_2 | release-1 cell dcvs_and2_2 (6.90 um) |"]]
        expect "a brief row with a figure brief.tcl does not give" 1 [lint_fails SHORTFALLS.md $f "'6\\.90 um'"]
        set f [copy_with SHORTFALLS.md 12 [list "| sdff_1/area | at most 20 sites | 24 sites | 2026-12-18 |"]]
        expect "an area row of a cell not in the library" 1 [lint_fails SHORTFALLS.md $f "SHORTFALLS\\.md:13: '20 sites', '24 sites'"]
        set f [copy_with SHORTFALLS.md 9 [list "" "The library misses 39 of 49."]]
        expect "a figure in SHORTFALLS.md's prose" 1 [lint_fails SHORTFALLS.md $f "SHORTFALLS\\.md:11: '39 of 49'"]
        # the documents themselves
        expect "the xor's notes left out" 1 [lint_fails $notes - "$notes is not given"]
        expect "the xor's notes unreadable" 1 [lint_fails $notes [file join $dir missing.md] "cannot read"]
        expect "a document that is not one" 1 [lint_fails NOTES2.md [file join [kuplet::root] README.md] "not one of the documents"]
        done "a figure stands only in a block made from the reports, a past measurement, conditions or a compared row"
    }
    notes {
        set doc [readme::notes_file $ref]
        expect "$ref's notes as committed" 0 [notes_fails $ref $doc ""]
        set lines [split [kuplet::slurp $doc] \n]
        set a [lsearch -exact $lines [readme::notes_begin $ref]]
        set b [lsearch -exact $lines $readme::end]
        if {$a < 0 || $b < $a} { flow::verdict 0 "[kuplet::rel $doc]: no figures block" }
        # every figure of every line of the block, one at a time: up by its last digit (each corner's
        # row, each output, the bounds met, the energy, the area and the sizing lines), the rest as
        # committed
        set n 0
        for {set i $a} {$i < $b} {incr i} {
            set line [lindex $lines $i]
            if {![regexp {^(- |\| )} $line]} continue
            foreach {- span} [regexp -all -indices -inline {(?:^|[^A-Za-z0-9_.])([0-9]+(?:\.[0-9]+)?)} $line] {
                lassign $span s e
                set x [string range $line $s $e]
                set nd [expr {[string first . $x] < 0 ? 0 : [string length $x] - [string first . $x] - 1}]
                set y [format %.${nd}f [expr {$x + pow(10, -$nd)}]]
                set f [file join $dir [incr n].md]
                kuplet::write_atomic $f [join [lreplace $lines $i $i [string replace $line $s $e $y]] \n]
                set first [lindex [kuplet::md_cells $line] 0]
                expect "the block's line '[string range $line 0 30]...', figure at $s: $x -> $y" 1 [notes_fails $ref $f [expr {[string match "|*" $line] ? "row $first" : "differ"}]]
            }
        }
        if {$n < 12} { flow::verdict 0 "[kuplet::rel $doc]: $n figures in its block, fewer than the area line and three corners give" }
        set f [file join $dir noend.md]
        kuplet::write_atomic $f [join [lreplace $lines $b $b] \n]
        expect "the block's end removed" 1 [notes_fails $ref $f "figures block"]
        set f [file join $dir twice.md]
        kuplet::write_atomic $f [join [concat $lines [lrange $lines $a $b]] \n]
        expect "the block twice" 1 [notes_fails $ref $f "figures block"]
        set f [file join $dir missing.md]
        expect "no notes" 1 [notes_fails $ref $f "no "]
        done "$ref's notes' figures against its reports"
    }
}
