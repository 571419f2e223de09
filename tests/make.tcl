#!/usr/bin/env tclsh
# make.tcl -- the Makefile is a real dependency graph of files.
#   tclsh tests/make.tcl
# Works in a copy of the repository's sources (git ls-files: tracked and new files, nothing
# ignored, so no build/ and no views/gds) under build/make/tree, with an empty HOME:
#   1. make help lists every step target
#   2. on the fresh copy, make -n of each step target lists the steps it needs first
#   3. make -j4 builds the library from nothing; the views it writes equal the committed ones
#      (LEF and Verilog byte for byte, Liberty within the characterizer's tolerance); then
#      make sim compare xor picture builds on it, and the committed reports equal the fresh ones
#   4. a second make runs no step (make -q build/library.ok agrees), and its time is printed
#   5. a second cell (a copy of dcvs_and2_1) is added: make builds that cell and re-assembles
#      the Liberty and Verilog views, nothing of the first cell
#   6. the sizing table of dcvs_and2_1 is edited: make -n lists exactly the steps of
#      tests/cases/make_sizing_edit.txt; make is interrupted (SIGINT to its process group, as
#      Ctrl-C does) once the first characterization has started: no partial file is left, no
#      view is newer than its inputs claim (make -q build/library.ok fails, the stale views are
#      rebuilt); a second make finishes the job; the steps of both runs are exactly that list.
source [file join [file dirname [info script]] .. tcl flow.tcl]
set root [kuplet::root]
set work [file join [kuplet::build_root] make]
set tree [file join $work tree]
set failures 0; set nchecks 0
set t0 [clock milliseconds]

proc expect {what cond} {
    global failures nchecks
    incr nchecks
    puts stderr "  [expr {$cond ? "ok  " : "FAIL"}] $what"
    if {!$cond} { incr failures }
}
proc secs {t} { return [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]] }

# Run make in the tree. Returns {rc output steps seconds interrupted}: steps are the tool commands
# make echoed ("flow.tcl drc dcvs_and2_1", "charz.tcl char tt dcvs_and2_1", ...).
# -interrupt GLOB (first): when make echoes a matching line, its process group gets SIGINT.
proc make {args} {
    global tree work
    set interrupt ""
    if {[lindex $args 0] eq "-interrupt"} { set interrupt [lindex $args 1]; set args [lrange $args 2 end] }
    if {"-interrupt" in $args} { error "make: -interrupt must come first" }
    set t [clock milliseconds]
    set here [pwd]; cd $tree
    # setsid: make and its children get a process group of their own, which the SIGINT reaches
    set fh [open |[list env HOME=[file join $work home] setsid make {*}$args 2>@1] r]
    cd $here
    set out {}; set sent 0
    while {[gets $fh line] >= 0} {
        append out $line \n
        if {$interrupt ne "" && !$sent && [string match $interrupt $line]} {
            # the group id is make's pid (setsid made it a leader)
            exec kill -INT -- -[lindex [pid $fh] 0]
            set sent 1
            puts stderr "  (SIGINT sent to make after: $line)"
        }
    }
    set rc [catch {close $fh}]
    set steps {}
    foreach line [split $out \n] {
        if {[regexp {^tclsh tcl/(flow\.tcl \S+ \S+)$} $line -> s]} { lappend steps $s }
        if {[regexp {^tclsh tcl/(charz\.tcl char \S+ \S+) } $line -> s]} { lappend steps $s }
        if {[regexp {^tclsh tcl/(charz\.tcl (?:assemble \S+|verilog))} $line -> s]} { lappend steps $s }
        if {[regexp {^tclsh tcl/((?:sim|compare|block)\.tcl \S+)$} $line -> s]} { lappend steps $s }
    }
    return [list $rc $out [lsort -unique $steps] [secs $t] $sent]
}

proc lines_of {f} {
    set out {}
    foreach line [split [kuplet::slurp $f] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line ne ""} { lappend out $line }
    }
    return $out
}

# ---- the copy ------------------------------------------------------------------------------
file delete -force $work
file mkdir $tree [file join $work home]
cd $root
set files [split [string trim [exec git ls-files --cached --others --exclude-standard]] \n]
set n 0
foreach f $files {
    if {![file exists $f]} continue      ;# deleted in the work tree, not yet committed
    file mkdir [file join $tree [file dirname $f]]
    file copy $f [file join $tree $f]
    incr n
}
foreach v {KUPLET_BUILD KUPLET_VIEWS KUPLET_SIZING KUPLET_SCHEMATIC MAKEFLAGS MAKELEVEL MFLAGS} { unset -nocomplain ::env($v) }
kuplet::log "copied $n source files to [kuplet::rel $tree]"

# ---- 1. help -------------------------------------------------------------------------------
lassign [make help] rc out
set targets {all netlist layout drc lvs pex lef lib verilog sim compare xor picture block test clean}
set missing [lmap t $targets { if {[regexp -line "^  $t\\M" $out]} continue; set t }]
expect "make help lists the targets ([llength $targets]; missing: [join $missing { }])" [expr {!$rc && ![llength $missing]}]

# ---- 2. fresh: each step target knows what it needs ------------------------------------------
set needs {
    drc     {{flow.tcl layout dcvs_and2_1}}
    lvs     {{flow.tcl layout dcvs_and2_1} {flow.tcl netlist dcvs_and2_1}}
    pex     {{flow.tcl layout dcvs_and2_1}}
    lef     {{flow.tcl layout dcvs_and2_1}}
    lib     {{flow.tcl pex dcvs_and2_1} {charz.tcl char tt dcvs_and2_1} {charz.tcl assemble ss}}
    sim     {{flow.tcl pex dcvs_and2_1} {charz.tcl verilog} {sim.tcl dcvs_and2_1}}
    compare {{flow.tcl pex dcvs_and2_1} {flow.tcl lef dcvs_and2_1} {compare.tcl dcvs_and2_1}}
    xor     {{flow.tcl gds dcvs_and2_1} {flow.tcl xor dcvs_and2_1}}
    picture {{flow.tcl gds dcvs_and2_1} {flow.tcl picture dcvs_and2_1}}
    block   {{flow.tcl lef dcvs_and2_1} {flow.tcl gds dcvs_and2_1} {charz.tcl assemble tt} {flow.tcl netlist dcvs_and2_1} {block.tcl run} {block.tcl signoff}}
}
foreach {t want} $needs {
    lassign [make -n $t] rc out steps
    set miss [lmap w $want { if {$w in $steps} continue; set w }]
    expect "fresh copy: make -n $t plans [join $want {, }][expr {[llength $miss] ? " -- MISSING: [join $miss {, }]" : ""}]" \
        [expr {!$rc && ![llength $miss]}]
}

# ---- 3. make -j4 from nothing -----------------------------------------------------------------
lassign [make -j4] rc out steps dt
set built $dt
expect "fresh copy: make -j4 builds the library (${dt}s, [llength $steps] steps)" [expr {!$rc}]
if {$rc} { puts stderr [join [lrange [split $out \n] end-30 end] \n] }
expect "make ends with what it built and where" [regexp -line {^==== rebuilt: .*views/lib/kuplet__tt_025C_1v80\.lib} $out]
foreach f [list views/lef/kuplet__dcvs_and2_1.lef views/verilog/kuplet.v] {
    expect "fresh $f equals the committed one" [expr {[file exists $tree/$f] && [kuplet::slurp $tree/$f] eq [kuplet::slurp $root/$f]}]
}
foreach lib {kuplet__tt_025C_1v80 kuplet__ss_100C_1v60} {
    set rc [catch {exec tclsh tcl/charz.tcl compare $root/views/lib/$lib.lib $tree/views/lib/$lib.lib 2>@1} o]
    expect "fresh views/lib/$lib.lib agrees with the committed one ([lindex [split [string trim $o] \n] end])" [expr {!$rc}]
}
lassign [make sim compare xor picture] rc out steps dt
expect "make sim compare xor picture on the fresh library (${dt}s: [join $steps {, }])" [expr {!$rc}]
if {$rc} { puts stderr [join [lrange [split $out \n] end-20 end] \n] }
foreach f {reports/dcvs_and2_1.md reports/dcvs_and2_1.png} {
    expect "fresh $f equals the committed one" [expr {[file exists $tree/$f] && [kuplet::slurp $tree/$f] eq [kuplet::slurp $root/$f]}]
}

# ---- 4. no-op ---------------------------------------------------------------------------------
lassign [make] rc out steps dt
set noop $dt
expect "second make runs no step (${dt}s; ran: [join $steps {, }])" [expr {!$rc && ![llength $steps]}]
lassign [make -q build/library.ok] rc
expect "make -q build/library.ok: up to date" [expr {!$rc}]

# ---- 5. a second cell -------------------------------------------------------------------------
set twin [file join $tree cells twin_and2_1]
file mkdir $twin
foreach f [glob -directory [file join $tree cells dcvs_and2_1] *] {
    set to [file join $twin [string map {dcvs_and2_1 twin_and2_1} [file tail $f]]]
    set fh [open $to w]; puts -nonewline $fh [string map {dcvs_and2_1 twin_and2_1} [kuplet::slurp $f]]; close $fh
}
lassign [make -j4] rc out steps dt
set other [lsearch -all -inline $steps *dcvs_and2_1*]
expect "a new cell: make builds it (${dt}s) and no step of dcvs_and2_1 (ran: [join $other {, }])" [expr {!$rc && ![llength $other]}]
if {$rc} { puts stderr [join [lrange [split $out \n] end-20 end] \n] }
foreach s {{flow.tcl layout twin_and2_1} {charz.tcl char tt twin_and2_1} {charz.tcl assemble tt} {charz.tcl verilog}} {
    expect "a new cell: make ran $s" [expr {$s in $steps}]
}

# ---- 6. an edited sizing table, an interrupted build ------------------------------------------
set tsv [file join $tree cells dcvs_and2_1 sizing.tsv]
set t [kuplet::slurp $tsv]
if {![regexp -line {^MNA\s+nfet\s+(\S+)} $t -> w]} { kuplet::die "no MNA row in [kuplet::rel $tsv]" }
set w2 [expr {$w == 0.40 ? "0.36" : "0.40"}]
set fh [open $tsv w]; puts -nonewline $fh [regsub -line {^(MNA\s+nfet\s+)\S+} $t "\\1$w2"]; close $fh
kuplet::log "edited: MNA W $w -> $w2 in [kuplet::rel $tsv]"
set want [lsort [lines_of [file join $root tests cases make_sizing_edit.txt]]]
lassign [make -n] rc out planned
expect "after the edit, make -n plans exactly tests/cases/make_sizing_edit.txt ([llength $planned] steps[expr {$planned ne $want ? "; planned: [join $planned {, }]" : ""}])" \
    [expr {!$rc && $planned eq $want}]
set views {views/lef/kuplet__dcvs_and2_1.lef views/lib/kuplet__tt_025C_1v80.lib views/lib/kuplet__ss_100C_1v60.lib views/verilog/kuplet.v views/gds/kuplet__dcvs_and2_1.gds}
foreach v $views { set before($v) [kuplet::slurp $tree/$v] }
lassign [make -interrupt {tclsh tcl/charz.tcl char *} -j2] rc out steps1 dt sent
expect "make interrupted once characterization started (${dt}s, after [llength $steps1] steps) exits non-zero" \
    [expr {$rc && $sent && [llength [lsearch -all $steps1 {charz.tcl char*}]] && [regexp {Interrupt} $out]}]
if {!$sent} { puts stderr [join [lrange [split $out \n] 0 10] \n] }
set tmps [split [string trim [exec find $tree/views $tree/build -name *.tmp* -type f]] \n]
set tmps [lsearch -all -inline -not $tmps ""]
expect "no partial view or build file left ([llength $tmps]: [join [lrange $tmps 0 3] { }])" [expr {![llength $tmps]}]
lassign [make -q build/library.ok] rc
expect "after the interruption make -q build/library.ok says not up to date" [expr {$rc != 0}]
lassign [make -n] rc out pending
foreach s {{charz.tcl char tt dcvs_and2_1} {charz.tcl assemble tt} {charz.tcl verilog}} {
    expect "the stale views are planned again after the interruption: $s" [expr {$s in $pending}]
}
foreach v {views/lib/kuplet__tt_025C_1v80.lib views/verilog/kuplet.v} {
    expect "$v still the old one (not rewritten from partial results)" [expr {[kuplet::slurp $tree/$v] eq $before($v)}]
}
lassign [make -j2] rc out steps2 dt
expect "make after the interruption finishes (${dt}s)" [expr {!$rc}]
if {$rc} { puts stderr [join [lrange [split $out \n] end-20 end] \n] }
set all [lsort -unique [concat $steps1 $steps2]]
expect "the two runs ran exactly tests/cases/make_sizing_edit.txt[expr {$all ne $want ? " (ran: [join $all {, }])" : ""}]" [expr {$all eq $want}]
lassign [make -q build/library.ok] rc
expect "then make -q build/library.ok: up to date" [expr {!$rc}]
expect "the edited cell's GDS view changed" [expr {[kuplet::slurp $tree/views/gds/kuplet__dcvs_and2_1.gds] ne $before(views/gds/kuplet__dcvs_and2_1.gds)}]

set detail "fresh make -j4 ${built}s, no-op make ${noop}s"
puts "STEP make graph [expr {$failures ? "FAIL" : "PASS"}] [secs $t0]s [expr {$failures ? "$failures of $nchecks checks failed; " : "$nchecks checks; "}]$detail"
exit [expr {$failures ? 1 : 0}]
