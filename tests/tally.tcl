# tally.tcl -- the tally of a test's past/inside cases (sourced by tests/faults.tcl,
# tests/block_plants.tcl and the case tests): each case adds one "name: result" and clears ok when
# it is not what it must be; done ends the test with its verdict (flow::verdict, so flow.tcl must be
# sourced); fails_naming runs a check on a damaged copy and reads its verdict (lint_fails and
# notes_fails, for the documents' checks).
set ok 1; set detail {}
proc expect {what want_fail failed} {
    global ok detail
    set good [expr {$want_fail == $failed}]
    if {!$good} { set ok 0 }
    lappend detail "$what [expr {$failed ? "fails" : "passes"}][expr {$good ? "" : " (WRONG)"}]"
    puts stderr "  [expr {$good ? "ok   " : "WRONG"}] $what: [expr {$failed ? "fails" : "passes"}], must [expr {$want_fail ? "fail" : "pass"}]"
}
proc done {what} {
    global ok detail
    flow::verdict $ok "$what: [join $detail {; }]"
}

# Run a check on a damaged copy: 1 when it printed a "STEP STEP ... FAIL" verdict naming NAMED (a
# regexp; "" names nothing in particular) and exited non-zero; 0 when it passed, or failed naming
# something else (the damage went unseen). No verdict at all stops the case.
proc fails_naming {what cmd step named} {
    set rc [catch {exec {*}$cmd 2>@1} out]
    set v [flow::read_verdict $out $step]
    if {$v eq ""} { flow::verdict 0 "$what: no verdict (exit $rc): [lindex [split [string trim $out] \n] end]" }
    if {[lindex $v 0] eq "PASS" && !$rc} { return 0 }
    if {!$rc} { flow::verdict 0 "$what: a FAIL verdict with exit 0" }
    if {$named eq "" || [regexp $named [lindex $v 1]]} { return 1 }
    puts stderr "  $what fails without naming '$named': [lindex $v 1]"
    return 0
}

# fails_naming for the documents' two checks: the lint (tcl/docfigures.tcl) with document DOC read
# from FILE ("-" leaves it out), and the figures block of CELL's notes read from FILE.
proc lint_fails {doc file named} {
    return [fails_naming "the lint with $doc from [expr {$file eq "-" ? "nowhere" : [kuplet::rel $file]}]" [list tclsh [file join [kuplet::root] tcl docfigures.tcl] check $doc=$file] docfigures $named]
}
proc notes_fails {cell file named} {
    return [fails_naming "the notes check of [kuplet::rel $file]" [list tclsh [file join [kuplet::root] tcl readme.tcl] notes $cell $file] notes $named]
}
