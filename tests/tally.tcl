# tally.tcl -- the tally of a test's past/inside cases (sourced by tests/faults.tcl and
# tests/block_plants.tcl): each case adds one "name: result" and clears ok when it is not what it
# must be; done ends the test with its verdict (flow::verdict, so flow.tcl must be sourced).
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
