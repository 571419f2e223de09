#!/usr/bin/env tclsh
# compare.tcl -- the cell against the kit:
#   tclsh tcl/compare.tcl CELL           measure, judge, write reports/CELL.md (make compare)
#   tclsh tcl/compare.tcl CELL measure   measure; each figure listed in SHORTFALLS.md iff missed
#                                        (make test's CELL/compare: what the benches after it read)
#   tclsh tcl/compare.tcl CELL recheck [REPORT]   judge the last run's fresh files, no simulation:
#                                        REPORT (default reports/CELL.md) against the fresh report,
#                                        SHORTFALLS.md (KUPLET_SHORTFALLS) against the fresh figures
#                                        (make test's CELL/compare/report; tests/faults.tcl's damaged
#                                        copies)
#
# 1. Magic R+C extraction of the kit cells named in cells/CELL/cell.tcl (kit {OUT kitcell ...}) from
#    the kit's .mag, by the same commands as our pex step (tcl/steps/kit_pex.tcl), into build/kit/.
# 2. ONE bench per corner (tcl/sim.tcl's bench procedures): our R+C extraction and every kit cell's,
#    side by side in the same transient, on the same input sources (same slews), same load per output,
#    same 50% thresholds, same models; every corner of spec.tcl, one ngspice process each, in parallel.
# 3. Area in sites (LEF SIZE width / 0.46), delay per arc and energy per transition, with ratios,
#    written to build/CELL/compare/CELL.md (the fresh report) and printed; with the rows of the
#    unmet list this run measures in build/CELL/compare/shortfall.tsv.
# 4. Judged: every figure against SHORTFALLS.md (shortfall::figure: listed iff missed, and but for
#    measure a listed row's figure and measured columns exactly as written from this run); then
#    either the fresh report is installed as reports/CELL.md (write) or the committed one must equal
#    it, line for line (recheck: tcl/reportdiff.tcl names each differing row).
# Bound: every timing group of output OUT no slower than bound x the kit cell for OUT, per edge and
# corner; the two senses of an input that moves OUT both ways are two groups (bench::arcs), each
# against the kit cell in the same side-input states. Each is a figure checked with
# shortfall::figure (id CELL/delay/CORNER/IN-OUT/EDGE[/SENSE]; CELL/area).
# Verdict: one stdout line  STEP compare CELL PASS|FAIL <secs>s <detail>.

set here [file dirname [file normalize [info script]]]
source [file join $here sim.tcl]
source [file join $here reportdiff.tcl]

namespace eval compare {
    variable site 0.46
}

proc compare::lef_width {lef macro} {
    if {![file exists $lef]} { kuplet::die "$lef missing" }
    set t [kuplet::slurp $lef]
    if {![regexp "MACRO $macro\\s*\\n(.*?)END $macro" $t -> body] || ![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $body -> w h]} {
        kuplet::die "$lef: no SIZE for $macro"
    }
    return $w
}

# Transistors of an R+C extraction (or any subckt netlist): its X instances of a sky130_fd_pr FET.
proc compare::ndevices {file} {
    set n 0
    foreach line [split [regsub -all {\n\+} [kuplet::slurp $file] " "] \n] {
        if {[regexp -nocase {^X\S*\s.*\msky130_fd_pr__[np]fet} $line]} { incr n }
    }
    return $n
}

proc compare::short {kc} { return [regsub {^sky130_fd_sc_hd__} $kc ""] }

# The kit cells of cells/CELL/cell.tcl (kit {OUT kitcell ...}), each extracted by
# tcl/steps/kit_pex.tcl into KDIR, as bench DUTs: tag = the kit cell's short name (and2_1),
# outputs = the pins of ours it stands for. Also the kit side of tcl/size.tcl's bounds.
proc compare::kit_duts {cell kdir} {
    set info [kuplet::cellinfo $cell]
    set ins [dict get $info inputs]; set kit [dict get $info kit]
    file mkdir $kdir
    set duts {}
    foreach kc [lsort -unique [dict values $kit]] {
        set out [file join $kdir ${kc}_rc.spice]
        file delete -force $out
        if {[catch {flow::magic kit_pex.tcl $cell $kdir [file join $kdir pex_$kc.log] KUPLET_KITCELL $kc} err]} { flow::verdict 0 $err }
        flow::need [list $out] "Magic R+C extraction of $kc"
        set kouts {}
        dict for {o k} $kit { if {$k eq $kc} { lappend kouts $o } }
        set ports [bench::subckt_ports $out $kc]
        foreach o $kouts { if {$o ni $ports} { flow::verdict 0 "$kc has no output pin $o" } }
        lappend duts [bench::dut [short $kc] $out $kc $ins $kouts]
    }
    return $duts
}

# Where a run leaves its fresh report and figure rows.
proc compare::fresh_dir {cell} { return [file join [flow::builddir $cell] compare] }
proc compare::committed {cell} { return [file join [kuplet::reports_root] $cell.md] }

proc compare::run {cell mode} {
    variable site
    set flow::step compare; set flow::cell $cell
    set info [kuplet::cellinfo $cell]
    set name [dict get $info name]; set ins [dict get $info inputs]; set outs [dict get $info outputs]
    set kit [dict get $info kit]
    set n [llength $ins]
    set rc [file join [flow::builddir $cell] ${name}_rc.spice]
    if {![file exists $rc]} { flow::verdict 0 "no R+C extraction [file tail $rc] (run: tclsh tcl/flow.tcl pex $cell)" }
    set kdir [file join [flow::builddir $cell] kit]; file mkdir $kdir
    set sdir [file join [kuplet::build_root] sim $cell-compare]
    set set [bench::settings $cell]

    # 1. kit extractions
    set duts [list [bench::dut d $rc $name $ins $outs]]
    set kitdut {}
    foreach d [kit_duts $cell $kdir] {
        lappend duts $d
        dict set kitdut [dict get $d subckt] [dict get $d tag]
    }
    kuplet::log "kit cells extracted: [join [dict keys $kitdut] {, }]"

    # 2. one bench per corner, the corners in parallel
    set jobs {}; set built {}
    set corners [kuplet::corners]
    foreach corner $corners {
        set b [bench::deck $corner $duts $ins $set]
        dict set built $corner $b; dict set jobs $corner [dict get $b deck]
    }
    kuplet::log "ngspice: [join $corners {, }] in parallel, [llength $duts] cells on one bench, load [dict get $set load_ff] fF, ramp [dict get $set ramp_ps] ps"
    set meas [bench::run_parallel $sdir $jobs]

    # 3. figures
    set lef [file join [kuplet::views_root] lef $name.lef]
    set kitlef [kuplet::kit libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]
    set area [dict create $name [expr {[lef_width $lef $name] / $site}]]
    foreach kc [dict keys $kitdut] { dict set area $kc [expr {[lef_width $kitlef $kc] / $site}] }

    set md [list "# $name against the kit" "" \
        "Generated by `tclsh tcl/compare.tcl $cell` (tcl/compare.tcl, bench in tcl/sim.tcl); do not edit by hand." "" \
        "Bench: Magic R+C extraction of every cell (same commands, tcl/steps/pex.tcl), one ngspice transient per corner with all cells on the same ideal input ramps (0-100% in [dict get $set ramp_ps] ps), [dict get $set load_ff] fF on every output, delays input 50% -> output 50% (the output's first crossing after the edge), worst context per timing group (an input that moves an output both ways is two groups, one per sense, each over its own side-input states, as the Liberty's two timing groups with their `when`); input vectors ([join $ins {}]) in this order, one every [dict get $set period_ps] ps, every ordered pair of distinct vectors once: [join [lmap v [bench::tour $n] {bench::vecname $v $n}] { }]; energy = VDD x charge drawn from the cell's own VPWR source over the [dict get $set period_ps] ps after the edge (input-pin energy not included; a transition whose output does not switch can come out slightly negative, the input ramp coupling charge back into VPWR through the gate capacitance). Corners: [join [lmap c $corners {format "%s %sC %.2f V" $c [dict get [spice::corner $c] temp] [dict get [spice::corner $c] vdd]}] {, }] (combined sky130 models)." "" \
        "## Area" "" "| cell | width (um) | sites | devices | devices per site |" "|---|---|---|---|---|"]
    # devices: ours from the R+C extraction's transistors, the kit cells' from theirs
    set ndev [dict create $name [ndevices $rc]]
    foreach d [lrange $duts 1 end] { dict set ndev [dict get $d subckt] [ndevices [dict get $d file]] }
    dict for {c s} $area { lappend md [format "| %s | %.2f | %.0f | %d | %.2f |" $c [expr {$s * $site}] $s [dict get $ndev $c] [expr {[dict get $ndev $c] / $s}]] }
    set ksum 0; set kdev 0
    dict for {c s} $area { if {$c ne $name} { set ksum [expr {$ksum + $s}]; set kdev [expr {$kdev + [dict get $ndev $c]}] } }
    lappend md "" [format "Ours: %.0f sites, %d devices (%.2f per site); kit pair (%s): %.0f sites, %d devices (%.2f per site); area ratio %.2f." \
        [dict get $area $name] [dict get $ndev $name] [expr {[dict get $ndev $name] / [dict get $area $name]}] [join [dict keys $kitdut] " + "] $ksum $kdev [expr {$kdev / $ksum}] [expr {[dict get $area $name] / $ksum}]] ""
    set term [list [format "area: %.0f sites (%d devices) vs %s" [dict get $area $name] [dict get $ndev $name] [join [lmap c [dict keys $kitdut] {format "%s %.0f (%d)" $c [dict get $area $c] [dict get $ndev $c]}] ", "]]]
    set ok 1; set fails {}; set nfig 0; set figures {}; set rows {}
    # area bound (cell.tcl sites): at most that many sites, a figure of the unmet list
    if {[dict exists $info sites]} {
        set id $cell/area
        set met [expr {[dict get $area $name] <= [dict get $info sites] + 1e-9}]
        set kparts [join [lmap c [dict keys $kitdut] {format "%s %.0f" [short $c] [dict get $area $c]}] " + "]
        set what [format "%.0f sites vs a bound of %d (%s)" [dict get $area $name] [dict get $info sites] $kparts]
        lappend rows [list $id $met $what [format "at most %d sites (kit pair: %s)" [dict get $info sites] $kparts] \
            [format "%.0f sites" [dict get $area $name]] [expr {[dict get $area $name] / double([dict get $info sites])}]]
        incr nfig
        lappend md "Area bound: at most [dict get $info sites] sites: [expr {$met ? "met" : "**missed** (shortfall)"}]." ""
    }
    foreach corner $corners {
        set b [dict get $built $corner]; set m [dict get $meas $corner]; set vdd [dict get $b vdd]
        set res {}; set arcs {}; set cs {}
        foreach d $duts {
            set tag [dict get $d tag]
            dict set res $tag [bench::results $m $b $d]
            dict set cs $tag [bench::contexts [dict get $res $tag] $vdd $ins]
            dict set arcs $tag [bench::arcs [dict get $cs $tag]]
        }
        # each timing group on its own row: the two senses of an input that moves an output both
        # ways (side-input states named) are two rows, two figures
        set groups [bench::arc_groups [dict get $cs d]]
        lappend md "## Delay, $corner ([dict get [spice::corner $corner] temp]C, $vdd V)" "" \
            "| arc | edge | timing group | ours (ps) | kit cell | kit (ps) | ratio | bound |" "|---|---|---|---|---|---|---|---|"
        lappend term "== delay $corner (ps): arc edge group ours kit ratio"
        dict for {key d} [dict get $arcs d] {
            lassign [split $key /] arc edge sense
            set grp [dict get $groups $key]
            set gid [expr {$sense eq "" ? "" : ", $grp"}]
            set o [lindex [split $arc -] 1]
            set bound [kuplet::bound $info $o]
            set kc [dict get $kit $o]; set kt [dict get $kitdut $kc]
            set k [expr {[dict exists $arcs $kt $key] ? [dict get $arcs $kt $key] : ""}]
            set id $cell/delay/$corner/$key
            if {$d eq "" || $k eq ""} {
                set ok 0; lappend fails "$id: not measured"
                lappend md "| $arc | $edge | $grp | [bench::fmt $d 1e12 %.1f] | [short $kc] | [bench::fmt $k 1e12 %.1f] | n/a | not measured |"
                continue
            }
            set r [expr {$d / $k}]
            set row [list delay $id $d $k $bound]
            lappend figures $row
            set met [lindex [bench::judge $row] 0]
            set what [format "%s %s %s%s: %.1f ps vs %.1f ps %s = %.2fx (bound %.2fx, %.1f ps)" $corner $arc $edge $gid [expr {$d*1e12}] [expr {$k*1e12}] $kc $r $bound [expr {$bound*$k*1e12}]]
            lappend rows [list $id $met $what \
                [format "%s no slower than %.2fx %s (%s %s%s, %s, %g fF, %g ps ramp)" $o $bound [short $kc] $arc $edge $gid $corner [dict get $set load_ff] [dict get $set ramp_ps]] \
                [format "%.1f ps vs %.1f ps bound (%.2fx of %.1f ps)" [expr {$d*1e12}] [expr {$bound*$k*1e12}] $r [expr {$k*1e12}]] $r]
            incr nfig
            lappend md [format "| %s | %s | %s | %.1f | %s | %.1f | %.2f | %.2fx: %s |" $arc $edge $grp [expr {$d*1e12}] [short $kc] [expr {$k*1e12}] $r $bound [expr {$met ? "met" : "**missed** (shortfall)"}]]
            lappend term [format "  %-6s %-4s %-24s %7.1f %7.1f %5.2f %s" $arc $edge $grp [expr {$d*1e12}] [expr {$k*1e12}] $r [expr {$met ? "" : "MISSED"}]]
        }
        set kts [lmap kc [dict keys $kitdut] {dict get $kitdut $kc}]
        lappend md "" "## Energy per transition, $corner (fJ)" "" \
            "| transition | input | ours | [join [lmap c [dict keys $kitdut] {short $c}] { | }] | kit sum | ratio |" \
            "|---|---|---|[string repeat ---| [llength $kts]]---|---|"
        lappend term "== energy $corner (fJ): transition ours [join $kts { }] kitsum ratio"
        set tot_d 0; set tot_k 0
        foreach s [dict get $res d] {
            set k [dict get $s k]; if {$k == 0} continue
            set ed [dict get $s energy]
            set ek {}; set sum 0
            foreach kt $kts {
                set e [dict get [lindex [dict get $res $kt] $k] energy]
                lappend ek $e
                if {$e eq ""} { set sum "" } elseif {$sum ne ""} { set sum [expr {$sum + $e}] }
            }
            if {$ed eq "" || $sum eq ""} { set ok 0; lappend fails "$corner energy step $k not measured"; continue }
            set tot_d [expr {$tot_d + $ed}]; set tot_k [expr {$tot_k + $sum}]
            set tr "[bench::vecname [dict get $s from] $n]->[bench::vecname [dict get $s to] $n]"
            set ratio [if {abs($sum) > 1e-16} { format %.2f [expr {$ed / $sum}] } else { list - }]
            lappend md "| $tr | [join [dict get $s changed] {}] | [format %.2f [expr {$ed*1e15}]] | [join [lmap e $ek {format %.2f [expr {$e*1e15}]}] { | }] | [format %.2f [expr {$sum*1e15}]] | $ratio |"
            lappend term [format "  %-8s %7.2f %s %7.2f %s" $tr [expr {$ed*1e15}] [join [lmap e $ek {format %7.2f [expr {$e*1e15}]}] " "] [expr {$sum*1e15}] $ratio]
        }
        set nt [expr {(1<<$n)*((1<<$n)-1)}]
        lappend md [format "| **mean** | | **%.2f** | | | **%.2f** | **%.2f** |" [expr {$tot_d/$nt*1e15}] [expr {$tot_k/$nt*1e15}] [expr {$tot_d/$tot_k}]] ""
        lappend term [format "  mean     %7.2f  kit sum %7.2f ratio %.2f" [expr {$tot_d/$nt*1e15}] [expr {$tot_k/$nt*1e15}] [expr {$tot_d/$tot_k}]]
    }
    lappend md "## Bound" "" "Every timing group no slower than [join [lmap o $outs {format "%s %.2f" $o [kuplet::bound $info $o]}] {, }] x the kit cell with the same output, in the same side-input states (ids `$cell/delay/CORNER/IN-OUT/EDGE`, edge = output edge; `/SENSE` appended for each of the two senses of an input that moves its output both ways)."
    set misses [misses $rows]
    if {[llength $misses]} {
        set worst [worst $misses]
        lappend md "[llength $misses] of $nfig figures missed (listed in SHORTFALLS.md); worst [lindex $worst 0] at [format %.2f [lindex $worst 5]]x."
    } else {
        lappend md "All figures met."
    }
    kuplet::write_rows [file join $sdir figures.tsv] "figures judged by tcl/compare.tcl $cell (bench::judge)" $figures
    puts stderr [join $term \n]
    # the fresh report and the rows of the unmet list, then the judgement (which only reads them)
    set fd [fresh_dir $cell]
    file delete -force $fd
    kuplet::write_rows [file join $fd shortfall.tsv] "id met what figure measured ratio: the figures of tcl/compare.tcl $cell" $rows
    kuplet::write_atomic [file join $fd $cell.md] [join $md \n]\n
    if {!$ok} { flow::verdict 0 "[lindex $fails 0]" }
    judge $cell $mode [committed $cell]
}

# The rows of ROWS (id met what figure measured ratio) whose figure is missed.
proc compare::misses {rows} { return [lmap r $rows {expr {[lindex $r 1] ? [continue] : $r}}] }

# The row of the greatest ratio of ROWS (id met what figure measured ratio); the first of equals.
proc compare::worst {rows} { return [kuplet::greatest [lmap r $rows {list [lindex $r 5] $r}]] }

# The judgement of a run of CELL from its fresh files: every figure against SHORTFALLS.md (measure:
# its listing only), then (write) the fresh report installed as reports/CELL.md, or (recheck) REPORT
# equal to it.
proc compare::judge {cell mode report} {
    set flow::step compare; set flow::cell $cell
    set fd [fresh_dir $cell]
    set fresh [file join $fd $cell.md]; set rowsf [file join $fd shortfall.tsv]
    flow::have [list $fresh $rowsf] "tclsh tcl/compare.tcl $cell measure"
    set rows [kuplet::rows $rowsf]
    if {![llength $rows]} { flow::verdict 0 "[kuplet::rel $rowsf] holds no figure" }
    set fails {}
    foreach r $rows {
        lassign $r id met what figure measured
        if {![shortfall::figure $id $met $what [expr {$mode eq "measure" ? "" : [list $figure $measured]}]]} { lappend fails $id }
    }
    set misses [misses $rows]
    set detail "[llength $misses] of [llength $rows] figure(s) missed"
    if {[llength $misses]} {
        set w [worst $misses]
        append detail [format " (worst %s %.2fx)" [lindex $w 0] [lindex $w 5]]
    }
    set ok [expr {![llength $fails]}]
    if {!$ok} { append detail "; [llength $fails] row(s) of [kuplet::rel [shortfall::file]] disagree with this run: [join [lrange $fails 0 3] {, }][expr {[llength $fails] > 4 ? " ..." : ""}]" }
    if {$mode eq "write"} {
        flow::publish $fresh [committed $cell]
        flow::verdict $ok "$detail, [kuplet::rel [committed $cell]] written"
    }
    if {$mode eq "measure"} { flow::verdict $ok "$detail; this run's report [kuplet::rel $fresh]" }
    if {![file exists $report]} { flow::verdict 0 "no committed [kuplet::rel $report] to compare with the fresh [kuplet::rel $fresh]; $detail" }
    set diffs [reportdiff::differences [kuplet::slurp $report] [kuplet::slurp $fresh]]
    foreach d $diffs { flow::note "differs: $d" }
    if {[llength $diffs]} {
        set ok 0
        append detail "; [kuplet::rel $report] differs from this run's [kuplet::rel $fresh] [reportdiff::summary $diffs]"
    } else {
        append detail "; [kuplet::rel $report] equals this run's report"
    }
    flow::verdict $ok $detail
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tcl/compare.tcl CELL \[measure | recheck \[REPORT\]\]"
    lassign $argv cell mode report
    if {$mode eq ""} { set mode write }
    if {$cell eq "" || $mode ni {write measure recheck} || [llength $argv] > ($mode eq "recheck" ? 3 : 2)} { kuplet::die $usage }
    kuplet::cell_dir $cell
    if {$mode eq "recheck"} {
        if {$report eq ""} { set report [compare::committed $cell] }
        set report [file normalize $report]
        # its report beside the fresh files, not over the run's own (build/CELL/compare.rpt, .ok)
        set flow::report [file join [compare::fresh_dir $cell] recheck_[regsub -all {[^A-Za-z0-9_.-]} [file tail $report] _].rpt]
        compare::judge $cell recheck $report
    }
    kuplet::require_kit
    kuplet::log "compare $cell[expr {$mode eq "write" ? "" : " $mode"}]"
    compare::run $cell $mode
}
