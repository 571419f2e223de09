#!/usr/bin/env tclsh
# block.tcl -- the routed ORFS block of the library (issue item 10), and its sign-off.
#
#   tclsh tcl/block.tcl run       synthesis, floorplan, place, CTS, route, finish (ORFS)
#   tclsh tcl/block.tcl signoff   KLayout deck DRC + Magic drc(full) of 6_final.gds, Magic
#                                 extraction + netgen LVS against the powered routed netlist
#                                 (tests/block_plants.tcl shows each catches a damaged copy)
#
# Progress goes to stderr; the last line on stdout is
#   STEP block <what> PASS|FAIL <secs>s <detail>
# and the exit code is non-zero on FAIL. All output is under build/block/.
#
# Inputs: block/{kuplet_block.v,config.mk,constraint.sdc}, views/lef and views/gds of every cell
# in KUPLET_CELLS (block/config.mk), the Liberty view of the library corner spec.tcl pairs with
# the platform's RC corner (block lib_corners, rc_corner), and for sign-off the schematic
# netlists build/<cell>/kuplet__<cell>.spice (tclsh tcl/flow.tcl netlist <cell>).

source [file join [file dirname [info script]] flow.tcl]   ;# procs only: its dispatch does not run

namespace eval block {
    variable top     kuplet_block
    # the RC corner of the platform (its setRC.tcl and rcx_patterns.rules): the only one it has
    variable rc      sky130hd
}

proc block::root {args} { return [file join [kuplet::root] {*}$args] }
proc block::bdir {args} { return [file join [kuplet::build_root] block {*}$args] }
proc block::work {} { return [bdir run] }
proc block::res {f} { variable top; return [file join [work] results sky130hd $top base $f] }
proc block::logs {} { variable top; return [file join [work] logs sky130hd $top base] }
proc block::reps {} { variable top; return [file join [work] reports sky130hd $top base] }
proc block::fail {msg} { flow::verdict 0 $msg }
proc block::secs {t} { return [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]] }

# The cells listed in block/config.mk ("KUPLET_CELLS += name", one a line). Every row cell
# of the library (cells/*/sizing.tsv) must be listed, and every listed cell must exist.
proc block::cells {} {
    set out {}
    foreach line [split [kuplet::slurp [root block config.mk]] \n] {
        if {[regexp {^\s*KUPLET_CELLS\s*\+?=\s*(\S+)\s*$} $line -> c]} { lappend out $c }
    }
    set lib [kuplet::cells]
    foreach c $lib { if {$c ni $out} { fail "library cell $c is not in KUPLET_CELLS of block/config.mk (the block must use every row cell)" } }
    foreach c $out { if {$c ni $lib} { fail "KUPLET_CELLS lists $c, which is not a cell of the library (cells/$c/sizing.tsv)" } }
    if {![llength $out]} { fail "KUPLET_CELLS in block/config.mk is empty" }
    return $out
}

# The library corners the block is timed at: spec.tcl's block lib_corners, each paired with an
# RC corner (block rc_corner) that the flow has, every corner paired with one among them. The
# sky130hd platform times one corner (one hd Liberty), so there is exactly one.
proc block::libcorners {} {
    variable rc
    set corners [kuplet::spec corners]
    set lcs [kuplet::spec block lib_corners]
    set pair [kuplet::spec block rc_corner]
    if {[llength $lcs] != 1} { fail "spec.tcl block lib_corners is '$lcs': the sky130hd platform times exactly one library corner" }
    dict for {c r} $pair {
        if {![dict exists $corners $c]} { fail "spec.tcl block rc_corner pairs '$c', which is no corner of spec.tcl" }
        if {$r ne "none" && $c ni $lcs} { fail "spec.tcl pairs corner $c with RC corner $r, but block lib_corners is '$lcs'" }
    }
    foreach c $lcs {
        if {![dict exists $corners $c]} { fail "spec.tcl block lib_corners names '$c', which is no corner of spec.tcl" }
        if {![dict exists $pair $c] || [dict get $pair $c] eq "none"} { fail "spec.tcl block rc_corner pairs library corner $c with no RC corner" }
        if {[dict get $pair $c] ne $rc} { fail "spec.tcl pairs corner $c with RC corner '[dict get $pair $c]'; the flow has only the platform's own, $rc" }
    }
    return $lcs
}

# The Liberty files the flow reads (ADDITIONAL_LIBS): the library's own views of the block's
# corners, or a clear failure.
proc block::liberty {} {
    set out {}
    foreach c [libcorners] {
        set name [kuplet::libname $c]
        set lib [file join [kuplet::views_root] lib $name.lib]
        if {![file exists $lib]} {
            fail "missing views/lib/$name.lib: the block needs the library's Liberty view (timing of the Kuplet cells for synthesis and STA); run make lib first"
        }
        lappend out $lib
    }
    return $out
}

# The hd Liberty of the platform (LIB_FILES of its config.mk) must be at the same corner as the
# Kuplet one: its name ends in the corner's libname (sky130_fd_sc_hd__tt_025C_1v80).
proc block::platform_corner {pdir} {
    set cfg [file join $pdir config.mk]
    if {![regexp -line {^\s*export\s+LIB_FILES\s*=.*?sky130_fd_sc_hd__(\S+)\.lib} [kuplet::slurp $cfg] -> hd]} {
        fail "no sky130_fd_sc_hd Liberty in LIB_FILES of [file tail $pdir]/config.mk"
    }
    foreach c [libcorners] {
        set want [kuplet::spec corners $c libname]
        if {$hd ne $want} { fail "the platform times hd cells at $hd, spec.tcl's block corner $c is $want" }
    }
    return $hd
}

proc block::need {f what} {
    if {![file exists $f] || [file size $f] == 0} { fail "missing [string map [list [root]/ {}] $f]: $what" }
}

# Number of instances of each Kuplet cell written in the RTL (yosys elaboration, before any
# technology mapping). Returns a dict cell -> count.
proc block::rtl_counts {cells lib} {
    set f [bdir rtl_count.txt]
    set cmd "read_liberty -lib $lib; read_verilog -sv [root block kuplet_block.v]; hierarchy -check -top $block::top; proc; flatten"
    foreach c $cells { append cmd "; tee -a $f select -count t:$kuplet::prefix$c" }
    file delete -force $f
    if {[catch {exec env TMPDIR=/tmp yosys -q -p $cmd >& [bdir rtl_count.log]} err]} { fail "yosys could not elaborate block/kuplet_block.v (see build/block/rtl_count.log)" }
    set n [regexp -all -inline -line {^(\d+) objects} [kuplet::slurp $f]]
    set out [dict create]
    foreach c $cells {-> k} $n { dict set out $c $k }
    return $out
}

# Instances of each Kuplet cell in a gate netlist; also checks that every signal pin of the
# cell's LEF is connected on every instance (so both X and Y are really used).
proc block::netlist_counts {v cells} {
    set text [kuplet::slurp $v]
    set out [dict create]
    foreach c $cells {
        set name $kuplet::prefix$c
        set pins {}; set pin ""
        foreach line [split [kuplet::slurp [flow::views lef $name.lef]] \n] {
            if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} continue
            if {[regexp {^\s*USE\s+SIGNAL} $line] && $pin ne ""} { lappend pins $pin }
            if {[regexp {^\s*END\s+(\S+)} $line -> e] && $e eq $pin} { set pin "" }
        }
        if {![llength $pins]} { fail "no signal pins in views/lef/$name.lef" }
        set insts [regexp -all -inline "\\m$name\\s+(\\S+)\\s*\\((\[^;\]*)\\);" $text]
        set k 0
        foreach {- inst conn} $insts {
            incr k
            foreach p $pins {
                if {![regexp "\\.$p\\s*\\(\\s*\[^) \t\n\]" $conn]} { fail "$v: $inst pin $p is unconnected" }
            }
        }
        dict set out $c $k
    }
    return $out
}

# ---- run -----------------------------------------------------------------------------------
proc block::run {} {
    variable top
    set cells [cells]
    foreach c $cells {
        need [flow::views lef $kuplet::prefix$c.lef] "LEF view of $c (tclsh tcl/flow.tcl lef $c)"
        need [flow::views gds $kuplet::prefix$c.gds] "GDS view of $c (tclsh tcl/flow.tcl layout $c)"
    }
    set libs [liberty]
    foreach t {yosys openroad sta klayout} {
        if {[auto_execok $t] eq ""} { fail "$t is not on PATH" }
    }
    kuplet::require_flow
    file mkdir [bdir]
    set rtl [rtl_counts $cells [lindex $libs 0]]
    kuplet::log "RTL instances: [join [lmap {c n} $rtl {list $c $n}] {, }]"
    foreach {c n} $rtl { if {$n < 1} { fail "block/kuplet_block.v does not instantiate $kuplet::prefix$c" } }

    # fresh platform copy (-L: rcx_patterns.rules is a relative symlink, TOOLNOTES trap 6)
    file delete -force [bdir platform] [work]
    exec cp -rL [file join $::env(FLOW_HOME) platforms sky130hd] [bdir platform]
    set hd [platform_corner [bdir platform]]
    kuplet::log "corner: [join [lmap l $libs {file tail $l}] { }] with hd $hd and the platform's RC ($block::rc)"
    file mkdir [bdir home]
    set envs [concat [list WORK_HOME=[work] NUM_CORES=2 TMPDIR=/tmp HOME=[bdir home] \
        YOSYS_EXE=[auto_execok yosys] OPENROAD_EXE=[auto_execok openroad] OPENSTA_EXE=[auto_execok sta]] [config_env $libs]]
    set log [bdir flow.log]
    kuplet::log "ORFS: make finish (log build/block/flow.log)"
    set t [clock milliseconds]
    set in [open |[list env {*}$envs make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[root block config.mk] finish 2>@1] r]
    set out [open $log w]
    while {[gets $in line] >= 0} {
        puts $out $line
        if {[regexp {^Elapsed time: |^\[ERROR|^Error|^make: \*\*\*} $line] || [regexp {^Running } $line]} {
            kuplet::log "  $line"
        }
    }
    close $out
    set rc [catch {close $in}]
    set wall [secs $t]
    kuplet::log "ORFS wall time ${wall}s"
    if {$rc || ![file exists [res 6_final.gds]]} {
        set errs [regexp -all -inline -line {^.*(ERROR|Error).*$} [kuplet::slurp $log]]
        fail "ORFS failed after ${wall}s: [lindex $errs 0] (see build/block/flow.log)"
    }
    stage_times

    # the Kuplet cells in the netlists: exactly the RTL's instances, nothing mapped by ABC
    set ok 1
    foreach {f what} [list [res 1_2_yosys.v] synthesized [res 6_final.v] final] {
        need $f "ORFS $what netlist"
        foreach {c n} [netlist_counts $f $cells] {
            set want [dict get $rtl $c]
            kuplet::log "$what netlist: $n x $kuplet::prefix$c (RTL $want)"
            if {$n != $want} { set ok 0; fail "$what netlist has $n $kuplet::prefix$c, the RTL instantiates $want" }
        }
    }
    set m [metrics]
    set detail "[join [lmap {c n} $rtl {format "%d x %s" $n $c}] {, }]; core [dict get $m core] um2, util [dict get $m util]%, WNS [dict get $m wns] ns, route DRC [dict get $m drc], wall ${wall}s"
    if {[dict get $m drc] ne "0"} { set ok 0 }
    if {[dict get $m wns] eq "?" || [dict get $m wns] < 0} { set ok 0 }
    flow::verdict $ok $detail
}

# The variables block/config.mk reads (tests/spec.tcl evaluates the config with the same ones).
proc block::config_env {libs} {
    return [list KUPLET_ROOT=[root] KUPLET_VIEWS_DIR=[kuplet::views_root] KUPLET_PLATFORM=[bdir platform] \
                KUPLET_LIBS=[join $libs { }]]
}

# Stage wall times from ORFS's logs ("Elapsed time: 0:02.34[h:]min:sec").
proc block::stage_times {} {
    foreach f [lsort [glob -nocomplain [file join [logs] *.log]]] {
        set t [kuplet::slurp $f]
        if {[regexp {Elapsed time: ([0-9:.]+)} $t -> e]} {
            set s 0.0
            foreach part [split $e :] { set s [expr {$s * 60 + [scan $part %f]}] }
            kuplet::log [format "  stage %-22s %6.1fs" [file rootname [file tail $f]] $s]
        }
    }
}

# Core area, utilization, WNS and route DRC count, from ORFS's metrics and reports.
proc block::metrics {} {
    set m [dict create core ? util ? wns ? drc ?]
    set j [file join [logs] 6_report.json]
    if {[file exists $j]} {
        set t [kuplet::slurp $j]
        foreach {k key} {core finish__design__core__area util finish__design__instance__utilization wns finish__timing__setup__ws} {
            if {[regexp "\"$key\":\\s*(\[-0-9.eE+\]+)" $t -> v]} { dict set m $k $v }
        }
    }
    if {[dict get $m util] ne "?"} { dict set m util [format %.1f [expr {[dict get $m util] * 100}]] }
    if {[dict get $m wns] ne "?"} { dict set m wns [format %.3f [dict get $m wns]] }
    if {[dict get $m core] ne "?"} { dict set m core [format %.1f [dict get $m core]] }
    # detailed-route DRC: the router's final count, and the violations in its report
    set jr [file join [logs] 5_2_route.json]
    if {[file exists $jr] && [regexp {"detailedroute__route__drc_errors":\s*(\d+)} [kuplet::slurp $jr] -> v]} { dict set m drc $v }
    set drcrpt [file join [reps] 5_route_drc.rpt]
    if {![file exists $drcrpt]} { dict set m drc ? }
    if {[file exists $drcrpt]} {
        set r [regexp -all -line {^\s*violation type:} [kuplet::slurp $drcrpt]]
        if {$r > 0} { dict set m drc $r }
    }
    return $m
}

# ---- sign-off ------------------------------------------------------------------------------
proc block::sdir {args} { return [bdir signoff {*}$args] }

proc block::signoff_inputs {} {
    set cells [cells]
    need [res 6_final.gds] "routed block GDS (run: tclsh tcl/block.tcl run)"
    need [res 6_final.odb] "routed block database (run: tclsh tcl/block.tcl run)"
    set sp {}
    foreach c $cells {
        set f [file join [flow::builddir $c] $kuplet::prefix$c.spice]
        need $f "schematic netlist of $c (run: tclsh tcl/flow.tcl netlist $c)"
        lappend sp $f
    }
    set kit [kuplet::kit libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
    need $kit "kit spice netlist"
    return [list $cells $sp]
}

# KLayout deck on a GDS; returns the number of <item>s, with categories on stderr.
proc block::klayout {gds top rep} {
    set deck [kuplet::kit libs.tech/klayout/drc/sky130A_mr.drc]
    set rep [file normalize $rep]  ;# a relative report path lands next to the input GDS
    file delete -force $rep
    catch {exec env HOME=[bdir home] klayout -b -r $deck -rd input=[file normalize $gds] -rd top_cell=$top \
        -rd report=$rep -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=2 >& [file rootname $rep].log}
    if {![file exists $rep]} { fail "KLayout wrote no report [file tail $rep] (see [file rootname $rep].log)" }
    set t [kuplet::slurp $rep]
    set n [regexp -all {<item>} $t]
    if {$n} {
        set cats {}
        foreach {- c} [regexp -all -inline {<category>'?([^<']+)'?</category>} $t] { lappend cats $c }
        kuplet::log "  klayout [file tail $rep]: $n items: [lsort -unique $cats]"
    }
    return $n
}

# netgen LVS of the block's extraction (signoff's) against the powered netlist PWRV and the
# cells' schematic netlists; its report OUT (.out, with .json and .log beside it). Returns
# {ok message} (flow::lvs_verdict).
proc block::netgen {pwrv cellspice out} {
    variable top
    set base [file rootname $out]
    file delete -force $out $base.json
    set here [pwd]; cd [file dirname $out]
    catch {exec env KUPLET_CELL=$top KUPLET_EXT=[sdir ${top}_ext.spice] KUPLET_PWRV=$pwrv \
        KUPLET_CELLSPICE=[join $cellspice] KUPLET_OUT=$out \
        netgen -batch source [root tcl steps block_lvs.tcl] >& $base.log}
    cd $here
    return [flow::lvs_verdict $out]
}

# Both DRCs of a merged block GDS, run in DIR: the kit's KLayout deck (feol, beol, offgrid) on a
# copy with the pin shapes copied to drawing (block/pin16to20.py), and Magic's DRC in the library's
# style (drc(full)) of the flattened block (tcl/steps/block_drc.tcl; another style fails, as in
# flow::magic_drc_result). Returns {klayout-items magic-error-tiles magic-style}.
proc block::drc {gds dir} {
    variable top
    set t [clock milliseconds]
    set pins [file join $dir ${top}_pins.gds]
    if {[catch {exec [flow::python] [root block pin16to20.py] $gds $pins $top 2>@1} msg]} { fail "pin16to20.py: $msg" }
    kuplet::log "pin copy: [lindex [split $msg \n] 0]"
    set k [klayout $pins $top [file join $dir $top.lyrdb]]
    kuplet::log "KLayout sky130A_mr.drc (feol beol offgrid): $k items ([secs $t]s)"

    set t [clock milliseconds]
    set log [file join $dir drc_magic.log]
    if {[catch {flow::magic block_drc.tcl $top $dir $log KUPLET_GDS $gds} err]} { fail $err }
    if {[catch {flow::magic_drc_result [kuplet::slurp $log] $top} r]} { fail "$r (see [kuplet::rel $log])" }
    set m [dict get $r count]
    foreach rule [dict get $r rules] { kuplet::log "  magic: $rule" }
    kuplet::log "Magic [dict get $r style]: $m error tiles ([secs $t]s)"
    return [list $k $m [dict get $r style]]
}

proc block::extract {} {
    variable top
    file delete -force [sdir ${top}_ext.spice]
    if {[catch {flow::magic block_ext.tcl $top [sdir] [sdir ext.log] KUPLET_GDS [res 6_final.gds]} err]} { fail $err }
    need [sdir ${top}_ext.spice] "Magic extraction of 6_final.gds (see build/block/signoff/ext.log)"
}

proc block::pwrv {} {
    variable top
    set v [sdir ${top}_pwr.v]
    file delete -force $v
    catch {exec env KUPLET_ODB=[res 6_final.odb] KUPLET_PWRV=$v openroad -no_init -exit -threads 1 \
        [root tcl steps block_pwrv.tcl] >& [sdir pwrv.log]}
    need $v "powered netlist from OpenROAD (see build/block/signoff/pwrv.log)"
}

proc block::signoff {} {
    variable top
    lassign [signoff_inputs] cells cellspice
    file delete -force [sdir]; file mkdir [sdir] [bdir home]
    set ok 1; set detail {}

    # (a) both DRC decks on the merged GDS
    lassign [drc [res 6_final.gds] [sdir]] k m style
    if {$k != 0 || $m != 0} { set ok 0 }
    lappend detail "klayout $k items" "magic $style $m"

    # (b) LVS: Magic extraction of 6_final.gds vs the powered routed netlist
    set t [clock milliseconds]
    pwrv
    extract
    kuplet::log "powered netlist + Magic extraction ([secs $t]s)"
    set t [clock milliseconds]
    lassign [netgen [sdir ${top}_pwr.v] $cellspice [sdir lvs.out]] lok lmsg
    kuplet::log "netgen LVS: $lmsg ([secs $t]s)"
    if {!$lok} { set ok 0 }
    lappend detail "LVS [expr {$lok ? "match" : "MISMATCH"}]: $lmsg"
    flow::verdict $ok [join $detail {; }]
}

# ---- dispatch ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set what [lindex $argv 0]
    set flow::step block
    set flow::cell $what
    set flow::t0 [clock milliseconds]
    if {[llength $argv] != 1 || $what ni {run signoff}} { kuplet::die "usage: tclsh tcl/block.tcl run|signoff" }
    set flow::report [block::bdir $what.rpt]
    kuplet::require_kit
    kuplet::log "block $what"
    switch -- $what {
        run     { block::run }
        signoff { block::signoff }
    }
}
