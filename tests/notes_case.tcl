#!/usr/bin/env tclsh
# notes_case.tcl -- the figures a cell's notes state, against an outside case:
#   tclsh tests/notes_case.tcl CASE.md
# CASE.md (tests/fixtures/c-notes-figures/README.md) names a cell's notes and a section ("Document:
# cells/CELL/NOTES.md, section "..."), quotes the table of worst delay ratios the notes gave there
# (indented: "    | corner | X worst | Y worst | ... |" and one row per corner), gives the same
# figures measured outside (its table "| corner | X worst (arc, side input) | ratio | Y worst ... |
# ratio |", one row per corner) and the tolerance they are expected within ("Expected within N %.").
# On copies of the notes in build/notes_case/ (deliberate test damage; the committed notes are only
# read):
#   - the quoted table put back under its section, as typed: the documents' lint (tcl/docfigures.tcl)
#     must FAIL naming the notes and the quoted table's first figure;
#   - the same under a past-measurement line naming the commit that recorded those figures in the
#     notes (git log -S), its date and what it was measured on: the lint must PASS;
#   - the quoted figures written into the notes' figures block in place of each corner's worst
#     ratios: the notes check (tcl/readme.tcl notes CELL) must FAIL naming that corner's row;
#   - the notes as committed: both must PASS, and their figures block's worst ratio of each output
#     at each of the case's corners must be within the case's tolerance of the outside figure,
#     while the quoted figure must not be (the tolerance tells the two apart).
# A missing case file, a case that does not read, or a check with no verdict fails (job
# case/notes-figures/nocase).
# Verdict: STEP case notes-figures PASS|FAIL <secs>s <detail>.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [kuplet::root] tests tally.tcl]
source [file join [kuplet::root] tcl readme.tcl]
set flow::step case; set flow::cell notes-figures
set flow::report [file join [kuplet::build_root] notes_case notes-figures.rpt]

# The case: dict doc cell section quoted (the table's lines) head (its head's cells) notes
# (corner -> {output ratio ...} as quoted) outside (corner -> {output ratio ...}) tol (fraction).
proc read_case {file} {
    if {![file readable $file]} { return -code error "no case file [kuplet::rel $file]" }
    set t [kuplet::slurp $file]
    if {![regexp {Document: (cells/(\w+)/NOTES\.md), section "([^"]+)"} $t -> doc cell section]} { return -code error "no 'Document: cells/CELL/NOTES.md, section \"...\"'" }
    set quoted [regexp -all -inline -line {^    \|.*\|$} $t]
    set head [kuplet::md_cells [string trim [lindex $quoted 0]]]
    if {[llength $quoted] < 2 || [lindex $head 0] ne "corner"} { return -code error "no quoted table '    | corner | ...' with rows" }
    # the quoted ratios: every 'N.NNx' of a row, in the order of the head's outputs ("X worst" ...)
    set outs [lmap h [lrange $head 1 end] {expr {[regexp {^(\w+) worst$} $h -> o] ? $o : [continue]}}]
    set notes {}
    foreach line [lrange $quoted 1 end] {
        set c [kuplet::md_cells [string trim $line]]
        set rs {}
        foreach o $outs {
            set i [lsearch -exact $head "$o worst"]
            if {![regexp {([0-9]+\.[0-9]+)x} [lindex $c $i] -> r]} { return -code error "quoted row '$line': no ratio for $o" }
            lappend rs $o $r
        }
        dict set notes [lindex $c 0] $rs
    }
    # the outside table: | corner ... | arc | ratio | arc | ratio |
    set outside {}
    foreach line [split $t \n] {
        set c [kuplet::md_cells $line]
        if {[llength $c] != 1 + 2 * [llength $outs] || ![regexp {^(tt|ss|ff) } [lindex $c 0] -> corner]} continue
        set rs {}
        foreach o $outs k [lsearch -all -regexp $c {^[0-9]+\.[0-9]+$}] { lappend rs $o [lindex $c $k] }
        if {[llength $rs] != 2 * [llength $outs]} { return -code error "outside row '$line': not one ratio per output" }
        dict set outside $corner $rs
    }
    foreach corner [dict keys $notes] { if {![dict exists $outside $corner]} { return -code error "no outside row of $corner" } }
    if {![regexp {Expected within ([0-9.]+) %} $t -> pct]} { return -code error "no 'Expected within N %.'" }
    return [dict create doc $doc cell $cell section $section quoted [lmap l $quoted {string trim $l}] outs $outs notes $notes outside $outside tol [expr {$pct / 100.0}]]
}

set usage "usage: tclsh tests/notes_case.tcl CASE.md"
if {[llength $argv] != 1} { kuplet::die $usage }
if {[catch {read_case [file normalize [lindex $argv 0]]} case]} { flow::verdict 0 "the case does not read: $case" }
dict with case {}
if {$cell ni [kuplet::cells]} { flow::verdict 0 "the case's cell $cell is not one of the library's" }
set file [file join [kuplet::root] $doc]
set lines [split [kuplet::slurp $file] \n]
set dir [file join [kuplet::build_root] notes_case]
file delete -force $dir; file mkdir $dir

# the quoted table back under its section, as typed
set at [lsearch -regexp $lines "^#+ [kuplet::re_quote $section]\$"]
if {$at < 0} { flow::verdict 0 "$doc has no section '$section'" }
set table [linsert $quoted 1 "|[string repeat ---| [llength [kuplet::md_cells [lindex $quoted 0]]]]"]
set f [file join $dir typed.md]
kuplet::write_atomic $f [join [linsert $lines [expr {$at + 1}] "" {*}$table ""] \n]
set first [lindex [dict get $notes [lindex [dict keys $notes] 0]] 1]
expect "the case's table typed under '$section'" 1 [lint_fails $doc $f "[regsub -all {[.]} $doc {\\.}]:[expr {$at + 5}]: '[regsub -all {[.]} $first {\\.}]x'"]

# the same, marked as a past measurement of the commit that recorded it
if {[catch {exec git -C [kuplet::root] log --format=%h\ %cd --date=format:%Y-%m-%d -S "${first}x" -- $doc} rec] || [string trim $rec] eq ""} {
    flow::verdict 0 "git does not find the commit that recorded '${first}x' in $doc: $rec"
}
lassign [lindex [split [string trim $rec] \n] end] hash date
set f [file join $dir past.md]
kuplet::write_atomic $f [join [linsert $lines [expr {$at + 1}] "" "*Past measurement, $date, recorded in commit $hash: the kit comparison as it was then, worst over both senses of an input. make test does not measure it again.*" "" {*}$table "" "<!-- end of past measurement -->"] \n]
expect "the case's table as a past measurement of $hash ($date)" 0 [lint_fails $doc $f ""]

# the quoted figures in the notes' figures block, one corner at a time
set a [lsearch -exact $lines [readme::notes_begin $cell]]
set b [lsearch -exact $lines $readme::end]
if {$a < 0 || $b < $a} { flow::verdict 0 "$doc has no figures block" }
set head [kuplet::md_cells [lindex $lines [expr {$a + [lsearch -regexp [lrange $lines $a $b] {^\| corner \|}]}]]]
set block {}
dict for {corner rs} $notes {
    set i [lsearch -regexp [lrange $lines $a $b] "^\\| $corner \\|"]
    if {$i < 0} { flow::verdict 0 "$doc: no row of $corner in its figures block" }
    set i [expr {$a + $i}]
    set row [lindex $lines $i]
    set c [kuplet::md_cells $row]
    set new $row
    foreach {o r} $rs {
        set k [lsearch -regexp $head "^$o worst"]
        if {$k < 0 || ![regexp {([0-9]+\.[0-9]+)x} [lindex $c $k] -> have]} { flow::verdict 0 "$doc: no worst ratio of $o at $corner in its figures block" }
        dict set block $corner $o $have
        set new [string map [list "[lindex $c $k]" [regsub {[0-9]+\.[0-9]+x} [lindex $c $k] "${r}x"]] $new]
    }
    set f [file join $dir block-$corner.md]
    kuplet::write_atomic $f [join [lreplace $lines $i $i $new] \n]
    expect "the case's $corner figures in the figures block" 1 [notes_fails $cell $f "row $corner"]
}

# as committed: both checks pass, and the block is the outside bench's within the tolerance
expect "the lint on the documents as committed" 0 [lint_fails $doc $file ""]
expect "the notes check of $doc as committed" 0 [notes_fails $cell $file ""]
dict for {corner rs} $notes {
    foreach {o r} $rs {
        set out [dict get $outside $corner $o]
        set have [dict get $block $corner $o]
        set dev [expr {abs($have - $out) / $out}]
        set q [expr {abs($r - $out) / $out}]
        # 'fails' here: off the outside figure by more than the tolerance
        expect "$corner $o worst: the block's ${have}x, [format %.1f [expr {100 * $dev}]] % off the outside ${out}x (tolerance [expr {100 * $tol}] %)" 0 [expr {$dev > $tol}]
        expect "$corner $o worst: the notes' ${r}x, [format %.1f [expr {100 * $q}]] % off the outside ${out}x (tolerance [expr {100 * $tol}] %)" 1 [expr {$q > $tol}]
    }
}
done "the figures of $doc against the case"
