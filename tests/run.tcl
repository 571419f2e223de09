#!/usr/bin/env tclsh
# run.tcl -- the library's test: every cell rebuilt from source and signed off, the routed block,
# the planted faults, the bad-input cases and the spec check (tests/spec.tcl). `make test` runs
# this; .ci/run runs `make test`.
#   tclsh tests/run.tcl [--jobs N] [--dry]
# Jobs run in dependency order, at most N at a time (default 2: CI has 2 cores). Each job is one
# command ending in a "STEP ... PASS|FAIL" line; its stderr goes to build/test/<job>.err and is
# printed when it fails. At the end: every verdict with its time, then the shortfall list.
source [file join [file dirname [info script]] .. tcl kuplet.tcl]
source [file join [kuplet::root] tcl shortfall.tcl]

set usage "usage: tclsh tests/run.tcl \[--jobs N\] \[--dry\]"
set jobs_max 2
set dry 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        --jobs {
            set jobs_max [lindex $argv [incr i]]
            if {![string is integer -strict $jobs_max] || $jobs_max < 1} { kuplet::die "--jobs wants a positive integer: $usage" }
        }
        --dry { set dry 1 }
        default { kuplet::die $usage }
    }
}
# everything the run uses, before anything is built: the kit (nokit), the tools, the flow
kuplet::require_kit
set missing {}
foreach t {tclsh make git magic netgen klayout xschem ngspice iverilog vvp yosys openroad sta setsid} {
    if {[auto_execok $t] eq ""} { lappend missing $t }
}
if {[llength $missing]} { kuplet::die "not on PATH: [join $missing {, }] (README: what make test needs)" }
if {![info exists ::env(PYTHON_EXE)] || [auto_execok $::env(PYTHON_EXE)] eq ""} { kuplet::die "PYTHON_EXE does not name a Python (one with the klayout module)" }
kuplet::require_flow
if {$dry} { puts "dry run: kit, tools, PYTHON_EXE and FLOW_HOME present"; exit 0 }

set root [kuplet::root]
set tcl "tclsh"
set cells [kuplet::cells]
# the Liberty of every corner of spec.tcl: corner -> kuplet__<libname>
set libs {}
foreach corner [dict keys [kuplet::spec corners]] { lappend libs $corner [kuplet::libname $corner] }
# the Verilog model and the STA check read the tt and ss Liberty by name
foreach corner {tt ss} { if {![dict exists $libs $corner]} { kuplet::die "spec.tcl has no corner $corner (the Verilog model and the STA check read tt and ss)" } }
set buildlib [file join [kuplet::build_root] lib]

# ---- the job graph: name {deps} command ---------------------------------------------------
# A job passes when its command exits 0 and prints no "STEP ... FAIL". A 'must fail' job (a check
# run on a damaged or landed-with-a-fault input) passes only when its command prints a
# "STEP ... FAIL" verdict: a crash or a usage error does not count as the fault being caught.
set graph {}
proc job {name deps cmd} { global graph; lappend graph [list $name $deps $cmd 0] }
proc mustfail {name deps cmd} { global graph; lappend graph [list $name $deps $cmd 1] }

set py $::env(PYTHON_EXE)
set allpex {}; set builtcells {}
foreach c $cells {
    job $c/netlist {}                 "$tcl tcl/flow.tcl netlist $c"
    job $c/layout  {}                 "$tcl tcl/flow.tcl layout $c"
    job $c/gds     [list $c/layout]   "$tcl tcl/flow.tcl gds $c"
    job $c/drc     [list $c/layout]   "$tcl tcl/flow.tcl drc $c"
    job $c/lvs     [list $c/layout $c/netlist] "$tcl tcl/flow.tcl lvs $c"
    job $c/pex     [list $c/layout]   "$tcl tcl/flow.tcl pex $c"
    job $c/lef     [list $c/layout]   "$tcl tcl/flow.tcl lef $c check"
    job $c/xor     [list $c/gds]      "$tcl tcl/flow.tcl xor $c"
    job $c/picture [list $c/gds]      "$tcl tcl/flow.tcl picture $c check"
    job $c/sim     [list $c/pex]      "$tcl tcl/sim.tcl $c"
    job $c/compare [list $c/pex]      "$tcl tcl/compare.tcl $c"
    lappend allpex $c/pex; lappend builtcells $c/gds $c/netlist
}
job inputs $builtcells "$tcl tests/inputs.tcl"
# the routed block goes first after the cells it needs: it is the longest job
set celljobs {}
foreach c $cells { lappend celljobs $c/lvs $c/lef $c/gds }
job block/run $celljobs "$tcl tcl/block.tcl run"
job block/signoff {block/run} "$tcl tcl/block.tcl signoff"
# the Makefile as a dependency graph, in a copy of the sources (its own build)
job make/graph {} "$tcl tests/make.tcl"
job xor/control {} "$py scripts/xor_vs_kit.py --control sky130_fd_sc_hd__and2_1"
# characterization: one job per cell and corner, as make does, then the library per corner
foreach {corner lib} $libs {
    set chars {}
    foreach c $cells {
        job $c/char/$corner [list $c/pex] "$tcl tcl/charz.tcl char $corner $c $buildlib/$corner/$c.char"
        lappend chars $c/char/$corner
    }
    job lib/$corner $chars "$tcl tcl/charz.tcl assemble $corner $buildlib/$lib.lib [lmap c $cells {string cat $buildlib/$corner/$c.char}]"
    job lib/$corner/check [list lib/$corner] "$tcl tcl/charz.tcl compare views/lib/$lib.lib $buildlib/$lib.lib"
    job lib/$corner/limits [list lib/$corner] "$tcl tcl/charz.tcl limits $buildlib/$lib.lib"
    job views/lib/$corner/limits {} "$tcl tcl/charz.tcl limits views/lib/$lib.lib"
    foreach c $cells {
        job $c/arc/$corner $allpex "$tcl tcl/charz.tcl arccheck $corner views/lib/$lib.lib $c"
        job $c/leak/$corner [list $c/pex] "$tcl tcl/charz.tcl leakcheck $corner views/lib/$lib.lib $c"
    }
    # the Liberty as it landed in issue 2 (tests/cases): its faults must be caught
    mustfail cases/liberty_landed_$corner/limits {} "$tcl tcl/charz.tcl limits tests/cases/liberty_landed_$corner.lib"
    mustfail cases/liberty_landed_$corner/leak [list dcvs_and2_1/pex] "$tcl tcl/charz.tcl leakcheck $corner tests/cases/liberty_landed_$corner.lib dcvs_and2_1"
}
job verilog {} "$tcl tcl/charz.tcl verilogcheck views/verilog/kuplet.v views/lib/[dict get $libs tt].lib"
job sta {} "$tcl tcl/charz.tcl sta views/lib/[dict get $libs tt].lib views/lib/[dict get $libs ss].lib"
mustfail cases/liberty_landed/sta {} "$tcl tcl/charz.tcl sta tests/cases/liberty_landed_tt.lib tests/cases/liberty_landed_ss.lib"
job fault/stapower {sta} "$tcl tests/faults.tcl [lindex $cells 0] stapower"
# planted faults and the limits of every gate (tests/faults.tcl): just past fails, just inside passes
foreach c $cells {
    job $c/fault/drc-li    [list $c/drc]            "$tcl tests/faults.tcl $c drc-li"
    job $c/fault/drc-poly  [list $c/drc]            "$tcl tests/faults.tcl $c drc-poly"
    job $c/fault/drc-mcon  [list $c/drc]            "$tcl tests/faults.tcl $c drc-mcon"
    job $c/fault/contact   [list $c/lvs]            "$tcl tests/faults.tcl $c contact"
    job $c/fault/stack     [list $c/lvs $c/sim]     "$tcl tests/faults.tcl $c stack"
    job $c/fault/lvs-wider [list $c/lvs]            "$tcl tests/faults.tcl $c lvs-wider"
    job $c/fault/lvs-swap  [list $c/lvs]            "$tcl tests/faults.tcl $c lvs-swap"
    job $c/fault/lefpin    [list $c/lef]            "$tcl tests/faults.tcl $c lefpin"
    job $c/fault/libfig    [list lib/tt/check]      "$tcl tests/faults.tcl $c libfig"
    job $c/fault/libcap    {}                       "$tcl tests/faults.tcl $c libcap"
    job $c/fault/libleak   [list $c/pex]            "$tcl tests/faults.tcl $c libleak"
    job $c/fault/arc       [list $c/pex]            "$tcl tests/faults.tcl $c arc"
    job $c/fault/judge     [list $c/sim $c/compare] "$tcl tests/faults.tcl $c judge"
    job $c/fault/shortfall [list $c/compare]        "$tcl tests/faults.tcl $c shortfall"
    job $c/fault/verilog   [list $c/pex]            "$tcl tests/faults.tcl $c verilog"
    job $c/fault/lvs-fingers {}                     "$tcl tests/faults.tcl $c lvs-fingers"
    job $c/fault/lvs-nf    [list $c/lvs]            "$tcl tests/faults.tcl $c lvs-nf"
    job $c/fault/lefaccess {}                       "$tcl tests/faults.tcl $c lefaccess"
    job $c/fault/leftracks {}                       "$tcl tests/faults.tcl $c leftracks"
}
# ---- the sizing loop (tcl/size.tcl) ----
# CI reruns the loop from the committed start table (in build/size/CELL.check) and must end at the
# committed sizing.tsv byte for byte, at no more sites than the start, meeting its rules. Its
# comparison at its edge (the start table alone, --max 1, in build roots of their own): a table
# 5 nm off the committed one must fail, the start table against itself must pass. The margin rule's
# planted tables are tests/faults.tcl size-margin, its other rules' edges size-rules.
foreach c $cells {
    if {![file exists [file join $root cells $c sizing.start.tsv]]} continue
    job $c/size/check {} "$tcl tcl/size.tcl $c --check"
    job $c/fault/size-margin {} "$tcl tests/faults.tcl $c size-margin"
    job $c/fault/size-rules {} "$tcl tests/faults.tcl $c size-rules"
}
mustfail size/plant/handedit {} "env KUPLET_BUILD=build/size-plant/handedit KUPLET_SIZING=tests/cases/size_hand_edit.tsv $tcl tcl/size.tcl dcvs_and2_1 --check --max 1"
job      size/plant/asstart  {} "env KUPLET_BUILD=build/size-plant/asstart KUPLET_SIZING=cells/dcvs_and2_1/sizing.start.tsv $tcl tcl/size.tcl dcvs_and2_1 --check --max 1"
# the painter follows the table: every table of tests/cases/CELL_table_*.tsv painted, signed off
# (both DRC tools, LVS with W, L and nf) in a build folder of its own, its width in sites printed
foreach c $cells {
    foreach t [lsort [glob -nocomplain [file join $root tests cases ${c}_table_*.tsv]]] {
        set tag [string range [file rootname [file tail $t]] [string length ${c}_table_] end]
        job $c/table/$tag {} "$tcl tests/tables.tcl $c [kuplet::rel $t]"
    }
}

# ---- spec (tests/spec.tcl) ----
# Every place the corners, the block's constraints and the limits end up, against spec.tcl: the
# committed sources at once; the build's products (fresh Liberty, every ngspice deck, the ORFS
# run's SDCs, platform copy and logs) once what writes them has run. The planted mismatches must
# fail; max_capacitance exactly at the ceiling must pass (the committed tt is there too).
job spec/sources {} "$tcl tests/spec.tcl sources"
set producers {}
foreach {corner lib} $libs { lappend producers lib/$corner }
foreach c $cells { lappend producers $c/sim $c/compare }
job spec/build [concat $producers block/run] "$tcl tests/spec.tcl build"
mustfail spec/plant/ss25C   {} "$tcl tests/spec.tcl plant ss25C"
mustfail spec/plant/period  {} "$tcl tests/spec.tcl plant period"
mustfail spec/plant/capover {} "$tcl tests/spec.tcl plant capover"
job      spec/plant/capat   {} "$tcl tests/spec.tcl plant capat"
# a characterization deck 1 C off its corner must fail, as written must pass
mustfail spec/plant/decktemp [list [lindex $cells 0]/char/ss] "$tcl tests/spec.tcl plant decktemp"
job      spec/plant/deckat   [list [lindex $cells 0]/char/ss] "$tcl tests/spec.tcl plant deckat"
# ---- end of spec ----

# ---- independent Liberty bench (tests/libbench.tcl) ----
# A second opinion on the committed Liberty that shares no code with tcl/charz.tcl: its own reader,
# deck (PWL inputs, one fixture per context, one ngspice session per cell and corner) and measurement
# (wrdata + Tcl). Per cell and corner: every timing group at the 4 corners and the middle of each
# table, internal power, pin capacitance, leakage, timing_sense, function; ss also against its tt
# twin (every ss delay slower). The kit comparison report's delay tables re-measured on its bench.
# The damages, planted in copies under build/libbench/plant/, must be caught (STEP ... FAIL).
# The limits of every tolerance (edge): for the first cell and each corner, after its check, which
# leaves its measurements in build/libbench/cache/CELL_CORNER.meas: one number per entry type at
# sim +/- 1.05 x its limit must fail, at +/- 0.95 x must pass; ss: = tt twin fails, x 1.001 passes.
# Judged from those measurements (no simulation, ~1 s); a missing or mismatched cache fails in one line.
set lb_tt views/lib/[dict get $libs tt].lib
set lb_ss views/lib/[dict get $libs ss].lib
foreach c $cells {
    job $c/libbench/tt     [list $c/pex]     "$tcl tests/libbench.tcl check tt $lb_tt $c"
    job $c/libbench/ss     [list $c/pex]     "$tcl tests/libbench.tcl check ss $lb_ss $c --twin $lb_tt"
    job $c/libbench/report [list $c/compare] "$tcl tests/libbench.tcl report $c"
}
set lb_c [lindex $cells 0]
# damages that leave the simulated points as they are are judged from the check's measurements
# (ngspice is deterministic here: the same deck gives the same numbers); the swapped index asks
# for other points, and a changed function for other side inputs: both are simulated afresh
set lb_cache [file join [kuplet::build_root] libbench cache $lb_c]
foreach k {factor2 risefall transpose unate} {
    mustfail libbench/plant/$k [list $lb_c/libbench/tt] "$tcl tests/libbench.tcl check tt $lb_tt $lb_c --plant $k --reuse ${lb_cache}_tt.meas"
}
foreach k {indexswap function} {
    mustfail libbench/plant/$k [list $lb_c/pex] "$tcl tests/libbench.tcl check tt $lb_tt $lb_c --plant $k"
}
mustfail libbench/plant/minmax [list $lb_c/libbench/ss] "$tcl tests/libbench.tcl check ss $lb_ss $lb_c --twin $lb_tt --plant minmax --reuse ${lb_cache}_ss.meas"
job $lb_c/libbench/edge/tt [list $lb_c/libbench/tt] "$tcl tests/libbench.tcl edge tt $lb_tt $lb_c"
job $lb_c/libbench/edge/ss [list $lb_c/libbench/ss] "$tcl tests/libbench.tcl edge ss $lb_ss $lb_c --twin $lb_tt"
# ---- end of the independent Liberty bench ----

# ---- scheduler -----------------------------------------------------------------------------
set logdir [file join [kuplet::build_root] test]
file delete -force $logdir
file mkdir $logdir
file delete -force [shortfall::seenfile]
set t0 [clock milliseconds]
proc now {} { global t0; return [format %6.1fs [expr {([clock milliseconds] - $t0) / 1000.0}]] }
proc fname {job} { return [string map {/ _} $job] }

array set state {}
foreach j $graph { set state([lindex $j 0]) waiting; set inverted([lindex $j 0]) [lindex $j 3] }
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
        if {$inverted($name)} { set ok [expr {$rc ne "0" && [string match "* FAIL *" $step]}] }
        set dt [expr {([clock milliseconds] - $started($name)) / 1000.0}]
        set state($name) [expr {$ok ? "pass" : "fail"}]
        incr running -1
        set detail [join [lmap s $step {regsub {^STEP \S+ \S+ (PASS|FAIL) \S+ } $s ""}] "; "]
        if {$detail eq ""} { set detail [string trim [lindex [split [string trim $out] \n] end]] }
        if {$inverted($name)} { set detail "[expr {$ok ? "caught, as it must be" : "NOT CAUGHT"}]: $detail" }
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
    puts [format "%-4s %-34s %7.1fs  %s" $v $name $dt $detail]
}
# a row no check evaluated in this run is stale (renamed or removed figure): a failed check of its own
set stale [shortfall::unseen]
foreach id $stale { puts "FAIL shortfall row '$id' was not evaluated by any check: stale, delete or fix it"; incr nfail }
set nchecks [expr {[llength $results] + [llength $stale]}]
puts "==== ${total}s wall, $jobs_max parallel jobs, [exec nproc] cores on this host"
shortfall::print
puts "[expr {$nchecks - $nfail}] passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
