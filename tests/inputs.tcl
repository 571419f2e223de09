#!/usr/bin/env tclsh
# inputs.tcl -- bad input gets a clear one-line error and leaves nothing half-built.
#   tclsh tests/inputs.tcl
# Each malformed sizing table in tests/cases/ is fed to the netlist and layout steps with the
# views folder pointed at an empty scratch folder; the step must fail with one line naming the
# file and row, and the scratch views folder must stay empty. Also: an unknown cell name, and
# a missing kit (which must say nokit and fail).
source [file join [file dirname [info script]] .. tcl kuplet.tcl]
set flowtcl [file join [kuplet::root] tcl flow.tcl]
set scratch [file join [kuplet::build_root] inputs]
set failures 0
set t0 [clock milliseconds]
proc expect {what cond} {
    global failures
    puts stderr "  [expr {$cond ? "ok  " : "FAIL"} ] $what"
    if {!$cond} { incr failures }
}
# expected row for each case: the line of the bad row
set cases {
    sizing_below_min.tsv      {:8: MN2: W 0.30 is below the nfet minimum 0.36}
    sizing_missing_column.tsv {:8: expected 5 columns}
    sizing_not_a_number.tsv   {:8: MN2: W '0.4x' is not a number}
    sizing_pfet_below_min.tsv {:14: MPX: W 0.40 is below the pfet minimum 0.42}
}
foreach {case want} $cases {
    set f [file join [kuplet::root] tests cases $case]
    foreach step {netlist layout} {
        file delete -force $scratch
        set ::env(KUPLET_SIZING) $f
        set ::env(KUPLET_VIEWS) [file join $scratch views]
        set ::env(KUPLET_BUILD) [file join $scratch build]
        set rc [catch {exec tclsh $flowtcl $step dcvs_and2_1 2>@1} out]
        set errs [lsearch -all -inline [split $out \n] "kuplet: error:*"]
        expect "$case/$step: fails" [expr {$rc != 0}]
        expect "$case/$step: one error line naming the file and row ('[lindex $errs 0]')" \
            [expr {[llength $errs] == 1 && [string first "$case$want" [lindex $errs 0]] >= 0}]
        set left [glob -nocomplain -directory [file join $scratch views] -types f *]
        foreach sub [glob -nocomplain -directory [file join $scratch views] -types d *] {
            lappend left {*}[glob -nocomplain -directory $sub *]
        }
        expect "$case/$step: nothing written to the views folder" [expr {[llength $left] == 0}]
    }
}
unset ::env(KUPLET_SIZING) ::env(KUPLET_VIEWS) ::env(KUPLET_BUILD)
file delete -force $scratch

# unknown cell
set rc [catch {exec tclsh $flowtcl layout no_such_cell 2>@1} out]
expect "unknown cell: fails with its name ('[string trim $out]')" [expr {$rc != 0 && [string match "*no cell named 'no_such_cell'*" $out]}]

# missing kit: the tests call it nokit and fail
set keep $::env(PDK_ROOT)
set ::env(PDK_ROOT) [file join $scratch no_kit_here]
set rc [catch {exec tclsh $flowtcl layout dcvs_and2_1 2>@1} out]
set rc2 [catch {exec tclsh [file join [kuplet::root] tests run.tcl] --dry 2>@1} out2]
set ::env(PDK_ROOT) $keep
expect "no kit: a step says nokit and fails" [expr {$rc != 0 && [string match "*nokit*" $out]}]
expect "no kit: the test run says nokit and fails" [expr {$rc2 != 0 && [string match "*nokit*" $out2]}]

set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
puts "STEP inputs all [expr {$failures ? "FAIL" : "PASS"}] ${dt}s [expr {$failures ? "$failures check(s) failed" : "malformed tables, unknown cell and missing kit all refused cleanly"}]"
exit [expr {$failures ? 1 : 0}]
