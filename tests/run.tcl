#!/usr/bin/env tclsh
# run.tcl -- the library's test: every cell rebuilt from source and signed off, the routed block,
# the planted faults and the bad-input cases. `make test` runs this; .ci/run runs `make test`.
#   tclsh tests/run.tcl [--jobs N] [--dry]
# Jobs run in dependency order, at most N at a time (default 2: CI has 2 cores). Each job is one
# command ending in a "STEP ... PASS|FAIL" line; its stderr goes to build/test/<job>.err and is
# printed when it fails. At the end: every verdict with its time, then the shortfall list.
source [file join [file dirname [info script]] .. tcl kuplet.tcl]
source [file join [kuplet::root] tcl shortfall.tcl]

set jobs_max 2
set dry 0
foreach {k v} $argv {
    switch -- $k {
        --jobs { set jobs_max $v }
        --dry  { set dry 1 }
    }
}
if {$dry && [llength $argv] == 1} { set argv {} }
kuplet::require_kit
if {$dry} { puts "dry run: kit present"; exit 0 }

set root [kuplet::root]
set tcl "tclsh"
set cells [kuplet::cells]
set libs {tt kuplet__tt_025C_1v80 ss kuplet__ss_100C_1v60}
set buildlib [file join [kuplet::build_root] lib]

# ---- the job graph: name {deps} command ---------------------------------------------------
set graph {}
proc job {name deps cmd} { global graph; lappend graph [list $name $deps $cmd] }

job inputs {} "$tcl tests/inputs.tcl"
set allpex {}
foreach c $cells {
    job $c/netlist {}                 "$tcl tcl/flow.tcl netlist $c"
    job $c/layout  {}                 "$tcl tcl/flow.tcl layout $c"
    job $c/drc     [list $c/layout]   "$tcl tcl/flow.tcl drc $c"
    job $c/lvs     [list $c/layout $c/netlist] "$tcl tcl/flow.tcl lvs $c"
    job $c/pex     [list $c/layout]   "$tcl tcl/flow.tcl pex $c"
    job $c/lef     [list $c/layout]   "$tcl tcl/flow.tcl lef $c check"
    job $c/xor     [list $c/layout]   "$::env(PYTHON_EXE) scripts/xor_vs_kit.py views/gds/kuplet__$c.gds kuplet__$c"
    job $c/sim     [list $c/pex]      "$tcl tcl/sim.tcl $c"
    job $c/compare [list $c/pex]      "$tcl tcl/compare.tcl $c"
    lappend allpex $c/pex
}
# the routed block goes first after the cells it needs: it is the longest job
set celljobs {}
foreach c $cells { lappend celljobs $c/lvs $c/lef }
job block/run $celljobs "$tcl tcl/block.tcl run"
job block/signoff {block/run} "$tcl tcl/block.tcl signoff"
job xor/control {} "$::env(PYTHON_EXE) scripts/xor_vs_kit.py --control sky130_fd_sc_hd__and2_1"
foreach {corner lib} $libs {
    job lib/$corner $allpex "$tcl tcl/charz.tcl lib $corner $buildlib/$lib.lib $cells"
    job lib/$corner/check [list lib/$corner] "$tcl tcl/charz.tcl compare views/lib/$lib.lib $buildlib/$lib.lib"
    foreach c $cells { job $c/arc/$corner $allpex "$tcl tcl/charz.tcl arccheck $corner views/lib/$lib.lib $c" }
}
job verilog {} "$tcl tcl/charz.tcl verilogcheck views/verilog/kuplet.v views/lib/kuplet__tt_025C_1v80.lib"
job sta {} "$tcl tcl/charz.tcl sta views/lib/kuplet__tt_025C_1v80.lib views/lib/kuplet__ss_100C_1v60.lib"
foreach c $cells {
    job $c/fault/spacing  [list $c/drc]            "$tcl tests/faults.tcl $c spacing"
    job $c/fault/contact  [list $c/lvs]            "$tcl tests/faults.tcl $c contact"
    job $c/fault/stack    [list $c/lvs $c/sim]     "$tcl tests/faults.tcl $c stack"
    job $c/fault/lefpin   [list $c/lef]            "$tcl tests/faults.tcl $c lefpin"
    job $c/fault/libdelay [list lib/tt/check]      "$tcl tests/faults.tcl $c libdelay"
}

# ---- scheduler -----------------------------------------------------------------------------
set logdir [file join [kuplet::build_root] test]
file delete -force $logdir
file mkdir $logdir
file delete -force [shortfall::seenfile]
set t0 [clock milliseconds]
proc now {} { global t0; return [format %6.1fs [expr {([clock milliseconds] - $t0) / 1000.0}]] }
proc fname {job} { return [string map {/ _} $job] }

array set state {}
foreach j $graph { set state([lindex $j 0]) waiting }
set results {}
set running 0
cd $root
while 1 {
    # start every job whose dependencies passed, up to the limit; skip those whose deps failed
    foreach j $graph {
        lassign $j name deps cmd
        if {$state($name) ne "waiting"} continue
        set ready 1; set broken ""
        foreach d $deps {
            if {$state($d) eq "fail" || $state($d) eq "blocked"} { set broken $d }
            if {$state($d) ne "pass"} { set ready 0 }
        }
        if {$broken ne ""} {
            set state($name) blocked
            lappend results [list $name FAIL 0 "not run: $broken failed"]
            puts "[now] FAIL  $name (not run: $broken failed)"
            continue
        }
        if {!$ready || $running >= $jobs_max} continue
        set f [file join $logdir [fname $name]]
        exec sh -c "$cmd > $f.out 2> $f.err; echo \$? > $f.rc" &
        set state($name) running
        set started($name) [clock milliseconds]
        incr running
        puts "[now] start $name"
    }
    set busy 0
    foreach j $graph {
        set name [lindex $j 0]
        if {$state($name) ne "running"} { if {$state($name) eq "waiting"} { set busy 1 }; continue }
        set busy 1
        set f [file join $logdir [fname $name]]
        if {![file exists $f.rc] || [file size $f.rc] == 0} continue
        set rc [string trim [kuplet::slurp $f.rc]]
        set out [kuplet::slurp $f.out]
        set step [lsearch -inline -all [split $out \n] "STEP *"]
        if {$step eq ""} { set step [lsearch -inline -all [split $out \n] "XOR *"] }
        set ok [expr {$rc eq "0" && ![string match "* FAIL *" $step]}]
        set dt [expr {([clock milliseconds] - $started($name)) / 1000.0}]
        set state($name) [expr {$ok ? "pass" : "fail"}]
        incr running -1
        set detail [join [lmap s $step {regsub {^STEP \S+ \S+ (PASS|FAIL) \S+ } $s ""}] "; "]
        if {$detail eq ""} { set detail [string trim [lindex [split [string trim $out] \n] end]] }
        lappend results [list $name [expr {$ok ? "PASS" : "FAIL"}] $dt $detail]
        puts "[now] [expr {$ok ? "PASS " : "FAIL "}] $name ([format %.1f $dt]s) $detail"
        if {!$ok} {
            puts "---- $name: last lines of its log ($f.err)"
            puts [join [lrange [split [string trim [kuplet::slurp $f.err]] \n] end-25 end] \n]
            puts "----"
        }
    }
    if {!$busy} break
    after 250
}

# ---- summary -------------------------------------------------------------------------------
set total [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
set nfail 0
puts "\n==== verdicts ===="
foreach r $results {
    lassign $r name v dt detail
    if {$v ne "PASS"} { incr nfail }
    puts [format "%-4s %-28s %7.1fs  %s" $v $name $dt $detail]
}
puts "==== [llength $results] checks, $nfail failed, ${total}s wall, $jobs_max parallel jobs, [exec nproc] cores on this host ===="
# a row no check evaluated in this run is stale (renamed or removed figure)
set stale [shortfall::unseen]
foreach id $stale { puts "FAIL shortfall row '$id' was not evaluated by any check: stale, delete or fix it" }
if {[llength $stale] && !$nfail} { set nfail [llength $stale] }
shortfall::print
exit [expr {$nfail ? 1 : 0}]
