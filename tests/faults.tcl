#!/usr/bin/env tclsh
# faults.tcl -- planted faults. Each damages a COPY of a built view and requires that the check
# owning it catches the damage. A fault that is not caught fails the test.
#   tclsh tests/faults.tcl CELL FAULT
# FAULT: spacing   li1 0.10 um from the X strap           -> Magic drc(full) and KLayout (li.3)
#        contact   MN3's only gate contact removed        -> LVS
#        stack     inner node of the series stack cut     -> LVS and simulation
#        lefpin    LEF pin A moved off its shape          -> LEF check
#        libdelay  one Liberty cell_rise value halved     -> Liberty check
#        libcap    max_capacitance of every output 1 % past what max_transition allows (ss)
#                                                          -> limits check (the committed file passes)
#        libleak   one leakage value 3 % off fails, 1 % off passes -> leakage check (2 %)
source [file join [file dirname [info script]] .. tcl flow.tcl]

proc fault_dir {cell fault} {
    set d [file join [kuplet::build_root] faults $cell $fault]
    file delete -force $d
    file mkdir $d
    set src [flow::builddir $cell]
    set name [flow::name $cell]
    foreach f [list $name.mag $name.anchors.tcl] {
        if {![file exists [file join $src $f]]} { flow::verdict 0 "missing [file join $src $f] (run make layout first)" }
        file copy [file join $src $f] $d
    }
    return $d
}

proc damage {cell dir fault} {
    flow::magic fault.tcl $cell $dir [file join $dir fault.log] KUPLET_FAULT $fault
    if {![regexp {FAULT \S+ applied} [kuplet::slurp [file join $dir fault.log]]]} { flow::verdict 0 "fault $fault was not applied" }
}

lassign $argv cell fault
set flow::step "fault-$fault"; set flow::cell $cell
kuplet::require_kit
kuplet::cell_dir $cell
set name [flow::name $cell]
set sch [file join [flow::builddir $cell] $name.spice]

switch -- $fault {
    spacing {
        set d [fault_dir $cell spacing]
        damage $cell $d spacing_li
        set r [flow::run_drc $cell $d]
        set mag 0; set kl 0
        foreach rule [dict get $r rules] {
            lassign $rule tool - - why
            if {[string match *li.3* $why]} { if {$tool eq "magic"} { set mag 1 } else { set kl 1 } }
        }
        flow::verdict [expr {$mag && $kl}] "caught by magic: [expr {$mag ? "yes" : "NO"}], by klayout: [expr {$kl ? "yes" : "NO"}] ([dict get $r detail])"
    }
    contact - stack {
        set d [fault_dir $cell $fault]
        damage $cell $d [expr {$fault eq "contact" ? "only_contact" : "stack_cut"}]
        lassign [flow::run_lvs $cell $d $sch] ok msg
        set detail "LVS: $msg"
        set caught [expr {!$ok}]
        if {$fault eq "stack"} {
            # the same damaged layout, extracted with parasitics, must fail simulation
            flow::magic pex.tcl $cell $d [file join $d pex.log]
            set rc [catch {exec tclsh [file join [kuplet::root] tcl sim.tcl] $cell -netlist [file join $d ${name}_rc.spice] -dir [file join $d sim] 2> [file join $d sim.err]} out]
            # caught only if the simulation fails on the cell's behaviour (wrong or weak output),
            # not on a missing input
            set simcaught [expr {$rc != 0 && [regexp {STEP sim \S+ FAIL .*(MISMATCH|Verilog says|outside 5%|no 50% crossing)} $out]}]
            append detail "; simulation: [expr {$simcaught ? "fails" : "PASSES"}]"
            set caught [expr {$caught && $simcaught}]
        }
        flow::verdict $caught "[expr {$caught ? "caught" : "NOT caught"}] ($detail)"
    }
    lefpin {
        set views [file join [kuplet::build_root] faults $cell lefpin views]
        file delete -force $views; file mkdir [file join $views lef]
        set lef [kuplet::slurp [file join [kuplet::views_root] lef $name.lef]]
        # move the first RECT of PIN A by 1 um in x
        if {![regexp -indices {PIN A\n.*?RECT ([0-9.]+) [0-9.]+ ([0-9.]+)} $lef -> i1 i2]} { flow::verdict 0 "no RECT in PIN A" }
        set x1 [string range $lef {*}$i1]; set x2 [string range $lef {*}$i2]
        set lef [string replace $lef {*}$i2 [format %.3f [expr {$x2 + 1.0}]]]
        set lef [string replace $lef {*}$i1 [format %.3f [expr {$x1 + 1.0}]]]
        kuplet::write_atomic [file join $views lef $name.lef] $lef
        # the check runs on a build folder of its own (a copy of the layout), so its report and
        # stamp do not replace the cell's
        set build [file join [kuplet::build_root] faults $cell lefpin build]
        file mkdir [file join $build $cell]
        file copy -force [file join [flow::builddir $cell] $name.mag] [file join $build $cell]
        set ::env(KUPLET_VIEWS) $views
        set ::env(KUPLET_BUILD) $build
        set rc [catch {exec tclsh [file join [kuplet::root] tcl flow.tcl] lef $cell check 2>@1} out]
        unset ::env(KUPLET_VIEWS) ::env(KUPLET_BUILD)
        flow::verdict [expr {$rc != 0}] "LEF check [expr {$rc ? "fails" : "PASSES"}] on a LEF with pin A moved by 1 um"
    }
    libdelay {
        set corner tt
        set lib [file join [kuplet::views_root] lib kuplet__tt_025C_1v80.lib]
        set fresh [file join [kuplet::build_root] lib kuplet__tt_025C_1v80.lib]
        foreach f [list $lib $fresh] { if {![file exists $f]} { flow::verdict 0 "missing $f (run the Liberty check first)" } }
        set t [kuplet::slurp $lib]
        # halve the first number of the first cell_rise table of the first kuplet cell
        if {![regexp -indices {cell_rise\s*\([^)]*\)\s*\{[^\}]*?values\s*\(\s*"\s*([0-9.]+)} $t -> iv]} { flow::verdict 0 "no cell_rise values in $lib" }
        set v [string range $t {*}$iv]
        set t [string replace $t {*}$iv [format %.5f [expr {$v / 2.0}]]]
        set bad [file join [kuplet::build_root] faults $cell libdelay.lib]
        file mkdir [file dirname $bad]
        kuplet::write_atomic $bad $t
        set rc [catch {exec tclsh [file join [kuplet::root] tcl charz.tcl] compare $bad $fresh 2>@1} out]
        flow::verdict [expr {$rc != 0}] "Liberty check [expr {$rc ? "fails" : "PASSES"}] with cell_rise $v halved"
    }
    libcap - libleak {
        # copies of the committed ss Liberty, one just past the check's limit, one just inside
        set corner ss
        set lib [file join [kuplet::views_root] lib kuplet__ss_100C_1v60.lib]
        if {![file exists $lib]} { flow::verdict 0 "missing $lib" }
        set t [kuplet::slurp $lib]
        set d [file join [kuplet::build_root] faults $cell $fault]
        file delete -force $d; file mkdir $d
        if {$fault eq "libcap"} {
            # the committed max_capacitance is the last load at which the transition stays within
            # max_transition (to 1e-6 pF); 1 % more must be refused
            set cases [list past 1.01 [list limits]]
            set pat {(max_capacitance : )([0-9.]+)}
        } else {
            set cases [list past 1.03 [list leakcheck $corner] inside 1.01 [list leakcheck $corner]]
            set pat {(leakage_power \(\) \{\s*value : )([0-9.]+)}
        }
        set detail {}; set ok 1
        foreach {what k sub} $cases {
            set n 0; set out ""; set rest $t
            # scale every match (libcap) or the first one (libleak)
            while {[regexp -indices $pat $rest -> i1 iv]} {
                set v [string range $rest {*}$iv]
                append out [string range $rest 0 [lindex $i1 1]] [format %.7f [expr {$v * $k}]]
                set rest [string range $rest [expr {[lindex $iv 1] + 1}] end]
                incr n
                if {$fault eq "libleak"} break
            }
            if {!$n} { flow::verdict 0 "nothing to damage in $lib" }
            set bad [file join $d kuplet__ss_100C_1v60.$what.lib]
            kuplet::write_atomic $bad "$out$rest"
            set args [concat $sub [list $bad]]
            if {$fault eq "libleak"} { lappend args $cell }
            set rc [catch {exec tclsh [file join [kuplet::root] tcl charz.tcl] {*}$args 2>@1} o]
            set want [expr {$what eq "past" ? 1 : 0}]
            if {($rc != 0) != $want} { set ok 0 }
            lappend detail "x$k ($what): [expr {$rc ? "fails" : "passes"}]"
        }
        flow::verdict $ok "[expr {$fault eq "libcap" ? "limits check, max_capacitance" : "leakage check, one value"}] [join $detail {; }]"
    }
    default { kuplet::die "unknown fault '$fault' (spacing contact stack lefpin libdelay libcap libleak)" }
}
