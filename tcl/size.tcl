#!/usr/bin/env tclsh
# size.tcl -- the sizing loop of a cell:
#   tclsh tcl/size.tcl CELL [--max N]     the loop; writes cells/CELL/sizing.tsv, reports/CELL.sizing.md
#   tclsh tcl/size.tcl CELL --check [--max N]   the loop again in build/, must end at the committed table
#   tclsh tcl/size.tcl CELL --eval TABLE  one table against the rules (the start table is the reference)
#
# The loop starts from the committed start table cells/CELL/sizing.start.tsv and makes moves on the
# device groups of cells/CELL/cell.tcl ('groups', in their order; 'step'; 'flipmargin'):
#   drop GROUP    nf -> nf-1 on the devices of GROUP that have nf > 1 (W per finger kept)
#   shrink GROUP  W -> W - step on every device of GROUP, clamped at its type's minimum
#                 (kuplet::wmin: nfet 0.36, pfet 0.42), on the 0.005 um grid
# in a fixed order: passes over the moves, every group's finger drop first, then every group's
# shrink. A move that changes nothing is retired without an evaluation; a refused move is retired
# for its group; a kept one stays. The loop stops when no move is left or at the evaluation limit
# (40, --max N; the start table's evaluation counts). No randomness: the result is a function of
# the start table (and the tools).
#
# One evaluation of a table, in its own folder build/size/CELL/eval_NN:
#   paint    the layout step (tclsh tcl/flow.tcl layout CELL, KUPLET_SIZING = the table, KUPLET_BUILD
#            = the folder): its verdict gives the sites; a table the painter refuses is refused
#   DRC+ext  one Magic session (tcl/steps/size_eval.tcl): the R+C extraction by tcl/steps/pex.tcl's
#            commands, then drc(full) of the cell between two tap cells, which must be zero (the
#            array and the KLayout deck stay in make drc)
#   sim      tcl/sim.tcl's bench: one ngspice session per corner of spec.tcl's sizing corners, in
#            parallel, every arc with both edges, the settled levels, the flip margin section
# A move is kept only when (bench::judge decides each figure):
#   - DRC is zero and the sites do not grow, and the score (sites, then total gate width
#     sum W*nf) is lower than the current table's;
#   - the flip margin at spec.tcl's sizing flip corner (bench's definition: VM of the output inverter minus the falling node
#     with its keeper fully on, worst input vector) is at least cell.tcl's flipmargin;
#   - every output settles within 5 % of the rail it must be at, at every sizing corner (swing);
#   - every arc (corner, input-output, edge; the two senses of an input that moves an output both
#     ways are two arcs, bench::arcs) that meets its bound at the start (cell.tcl bound x the kit
#     cell of its output, cell.tcl kit, on this bench, in the same side-input states) still meets
#     it; every arc that misses it at the start is no slower than at the start.
# The kit's delays are measured once per run (the kit cells' own Magic R+C extraction,
# tcl/steps/kit_pex.tcl, the same bench settings); --eval caches them and the start table's
# figures in build/size/CELL.eval/, keyed by the sources they depend on.
#
# Outputs are written whole (kuplet::write_atomic): the loop writes cells/CELL/sizing.tsv (the start
# table's text with only W and nf changed; KUPLET_SIZING names another file, as for every step) and
# reports/CELL.sizing.md; --check writes both into build/size/CELL.check/ and fails unless its table
# equals that file byte for byte, it ends at no more sites than the start and its end figures meet
# the rules, and the committed reports/CELL.sizing.md equals its report but for the section of
# times (which no two runs share); that last comparison only for a run as make size makes it (the
# committed table, the limit of 40), not for the test runs on other tables or --max. --eval of the
# committed sizing.tsv compares what one evaluation re-measures of the committed report: the
# setting (but its limit and stop line), the arcs table, the start's row of the evaluations and the
# start and end tables; the other rows of the evaluations (the refused moves) are re-measured only
# by a run of the whole loop (--check, which make test runs on the reference cell). Run folders are
# under KUPLET_BUILD (build/): a test that runs several at once gives each its own. Every mode ends
# with one line
#   STEP size CELL PASS|FAIL <secs>s <detail>
# (report build/CELL/size.rpt; --check build/CELL/size_check.rpt; --eval beside its run folder).
set here [file dirname [file normalize [info script]]]
source [file join $here compare.tcl]   ;# sim.tcl's bench, flow.tcl, kuplet.tcl, spice.tcl, reportdiff.tcl
source [file join $here charz.tcl]     ;# the reader of cell.tcl functions (charz::fexpr)

namespace eval size {
    variable maxdefault 40
    # an arc this much (seconds) above its start delay is still "no slower": below what the
    # bench resolves (ngspice prints 7 digits; reordered but equal extractions gave equal delays)
    variable dtol 1e-15
}
# the corners the loop simulates and the one its flip margin is judged at (spec.tcl sizing)
proc size::corners {} { return [kuplet::corners sizing] }
proc size::flipc {} { return [kuplet::corners flip] }
proc size::cornertext {} { return [join [corners] " and "] }

# ---- configuration and tables ----------------------------------------------------------------

# cell.tcl with the keys the loop needs, checked: groups (name {device ...} ...), step, flipmargin.
proc size::config {cell} {
    set info [kuplet::cellinfo $cell]
    set f [kuplet::rel [file join [kuplet::cell_dir $cell] cell.tcl]]
    foreach k {name inputs outputs function kit bound groups step flipmargin} {
        if {![dict exists $info $k]} { kuplet::die "$f: no '$k' (the sizing loop reads groups, step and flipmargin from it)" }
    }
    set step [dict get $info step]
    if {![kuplet::isnum $step] || $step <= 0} { kuplet::die "$f: step '$step' is not a positive number (um)" }
    if {abs(round($step * 200) - $step * 200) > 1e-6} { kuplet::die "$f: step $step is off the 0.005 um grid" }
    set fm [dict get $info flipmargin]
    if {![kuplet::isnum $fm] || $fm < 0} { kuplet::die "$f: flipmargin '$fm' is not a voltage >= 0" }
    foreach o [dict get $info outputs] { kuplet::bound $info $o }
    set g [dict get $info groups]
    if {[catch {dict size $g} ng] || $ng == 0} { kuplet::die "$f: groups must be 'NAME {DEVICE ...} ...', found '$g'" }
    dict for {name devs} $g {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { kuplet::die "$f: bad group name '$name'" }
        if {[llength $devs] == 0} { kuplet::die "$f: group $name has no device" }
    }
    return $info
}

# Every device of the groups is a row of TABLE (dict from kuplet::read_sizing), in one group only.
proc size::check_groups {cfg table file} {
    set seen {}
    dict for {g devs} [dict get $cfg groups] {
        foreach d $devs {
            if {![dict exists $table $d]} { kuplet::die "cell.tcl: group $g names $d, which is not a row of [kuplet::rel $file]" }
            if {[dict exists $seen $d]} { kuplet::die "cell.tcl: $d is in groups [dict get $seen $d] and $g" }
            dict set seen $d $g
        }
    }
    return [lmap d [dict keys $table] { if {[dict exists $seen $d]} continue; set d }]
}

# W as the tables write it: 3 decimals, a trailing zero dropped (0.360 -> 0.36, 1.000 -> 1.00).
proc size::fmtw {w} { return [regsub {0$} [format %.3f $w] ""] }

# The start table's text with the W and nf of DEVS: comments, order and spacing kept, a row whose
# figures are unchanged is byte for byte the start's.
proc size::render {text devs} {
    set out {}
    foreach line [split $text \n] {
        set body [regsub {#.*$} $line ""]
        set idx [regexp -all -inline -indices {\S+} $body]
        if {[llength $idx] == 5} {
            set toks [lmap i $idx {string range $body {*}$i}]
            set d [lindex $toks 0]
            if {$toks ne {device type W L nf} && [dict exists $devs $d]} {
                set w [dict get $devs $d W]; set nf [dict get $devs $d nf]
                # nf first: a longer W would move it
                if {[lindex $toks 4] != $nf} { set line [string replace $line {*}[lindex $idx 4] $nf] }
                if {abs([lindex $toks 2] - $w) > 1e-9} { set line [string replace $line {*}[lindex $idx 2] [fmtw $w]] }
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

proc size::gatewidth {devs} {
    set s 0.0
    dict for {d v} $devs { set s [expr {$s + [dict get $v W] * [dict get $v nf]}] }
    return [format %.3f $s]
}

proc size::same {a b} {
    dict for {d v} $a {
        if {abs([dict get $v W] - [dict get $b $d W]) > 1e-9 || [dict get $v nf] != [dict get $b $d nf]} { return 0 }
    }
    return 1
}

# A move {drop|shrink GROUP} applied to DEVS.
proc size::apply {move devs cfg} {
    lassign $move kind g
    set step [dict get $cfg step]
    foreach d [dict get $cfg groups $g] {
        set nf [dict get $devs $d nf]
        if {$kind eq "drop"} {
            if {$nf > 1} { dict set devs $d nf [expr {$nf - 1}] }
            continue
        }
        set min [dict get $kuplet::wmin [dict get $devs $d type]]
        set w [expr {round(([dict get $devs $d W] - $step) * 200) / 200.0}]
        dict set devs $d W [format %.3f [expr {max($w, $min)}]]
    }
    return $devs
}

proc size::movename {move} {
    lassign $move kind g
    return [expr {$kind eq "drop" ? "drop a finger of $g" : "shrink $g"}]
}

# Truth table from cell.tcl's functions (charz's reader): vector -> output -> 0|1.
proc size::truth {cfg} {
    set ins [dict get $cfg inputs]; set n [llength $ins]
    set table {}
    dict for {o f} [dict get $cfg function] {
        set e [charz::fexpr $f $ins]
        for {set v 0} {$v < (1 << $n)} {incr v} {
            set a {}
            foreach p $ins b [bench::bits $v $n] { lappend a $p $b }
            dict set table $v $o [charz::feval $e $a]
        }
    }
    return $table
}

# ---- caches (--eval only) ----------------------------------------------------------------------

# A key of everything an evaluation reads besides the table: the library's Tcl, the cell's files
# (not its sizing tables or notes), spec.tcl, the kit's location.
proc size::sources_key {cell} {
    set files [lsort [concat [glob -nocomplain [file join [kuplet::root] tcl *.tcl]] \
        [glob -nocomplain [file join [kuplet::root] tcl steps *.tcl]] [list [file join [kuplet::root] spec.tcl]]]]
    foreach f [lsort [glob -nocomplain [file join [kuplet::cell_dir $cell] *]]] {
        if {[file tail $f] ni {sizing.tsv sizing.start.tsv NOTES.md}} { lappend files $f }
    }
    set key [list pdk $::env(PDK_ROOT)]
    foreach f $files { lappend key [kuplet::rel $f] [zlib crc32 [kuplet::slurp $f]] }
    return $key
}

# The value stored in DIR under KEY, or the result of SCRIPT (evaluated by the caller) stored there.
# SCRIPT works in DIR/run<pid>, renamed to DIR/run when done: two runs that miss the cache at once
# do not share a folder (the last one's figures stay, equal to the other's).
proc size::cached {dir key script} {
    set kf [file join $dir key.txt]; set vf [file join $dir value.txt]
    if {[file exists $kf] && [file exists $vf] && [kuplet::slurp $kf] eq $key} {
        kuplet::log "reusing [kuplet::rel $vf] (same sources)"
        return [kuplet::slurp $vf]
    }
    set v [uplevel 1 $script]
    file mkdir $dir
    kuplet::write_atomic $vf $v
    kuplet::write_atomic $kf $key
    catch { file delete -force [file join $dir run]; file rename [file join $dir run[pid]] [file join $dir run] }
    return $v
}

# ---- the kit's delays ------------------------------------------------------------------------

# corner -> arc key (IN-OUT/edge, our output names) -> delay of the kit cell of that output.
proc size::kit_figures {cell dir cfg} {
    set t0 [clock milliseconds]
    set ins [dict get $cfg inputs]
    set set [bench::settings $cell]
    file delete -force $dir
    set duts [compare::kit_duts $cell $dir]
    set jobs {}; set built {}
    foreach corner [corners] {
        set b [bench::deck $corner $duts $ins $set]
        dict set built $corner $b; dict set jobs $corner [dict get $b deck]
    }
    set meas [bench::run_parallel [file join $dir sim] $jobs]
    set kit {}
    foreach corner [corners] {
        set b [dict get $built $corner]
        foreach d $duts {
            set arcs [bench::arcs [bench::contexts [bench::results [dict get $meas $corner] $b $d] [dict get $b vdd] $ins]]
            dict for {key v} $arcs {
                if {$v eq ""} { flow::verdict 0 "kit cell [dict get $d subckt]: $corner arc $key not measured" }
                dict set kit $corner $key $v
            }
        }
    }
    kuplet::log [format "kit delays measured (%s) in %.1f s" [join [lmap d $duts {dict get $d subckt}] ", "] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $kit
}

# ---- one evaluation --------------------------------------------------------------------------

# Evaluate the table DEVS (written as TEXT) in DIR (emptied). Options: -maxsites N, a table painted
# wider is not simulated; -reference 1, the start table: a simulation error stops the run (for any
# other table it is the table's failure). Returns a dict: table gw sites stage (done, or where it
# stopped: layout drc sites extraction sim) why drc arcs{corner {key d}} flip{corner rows}
# swing{rows} times{paint drc pex sim total}.
proc size::evaluate {cell text devs dir cfg args} {
    set opt [dict merge {-maxsites "" -reference 0} $args]
    set maxsites [dict get $opt -maxsites]
    set t0 [clock milliseconds]
    set name [dict get $cfg name]
    file delete -force $dir
    file mkdir $dir
    set tsv [file join $dir sizing.tsv]
    kuplet::write_atomic $tsv $text
    set fig [dict create table $devs gw [gatewidth $devs] sites "" stage layout why "" drc "" times {}]

    # paint: the layout step on this table
    set bdir [file join $dir build]
    set t [clock milliseconds]
    catch {exec env KUPLET_SIZING=$tsv KUPLET_BUILD=$bdir tclsh [file join [kuplet::root] tcl flow.tcl] layout $cell \
        2> [file join $dir layout.err]} out
    dict set fig times paint [expr {([clock milliseconds] - $t) / 1000.0}]
    set r [flow::read_verdict $out layout]
    if {$r eq ""} {
        set err [kuplet::slurp [file join $dir layout.err]]
        if {[regexp -line {^kuplet: error: (.*)$} $err -> m]} { dict set fig why "layout: $m"; return $fig }
        flow::verdict 0 "layout step printed no verdict for [kuplet::rel $tsv] ([kuplet::rel [file join $dir layout.err]])"
    }
    lassign $r v detail
    if {$v ne "PASS"} { dict set fig why "layout: $detail"; return $fig }
    if {![regexp {^(\d+) sites} $detail -> sites]} { flow::verdict 0 "layout verdict without sites: $detail" }
    dict set fig sites $sites

    # DRC and extraction: one Magic session
    set mdir [file join $dir magic]
    file mkdir $mdir
    file copy -force [file join $bdir $cell $name.mag] $mdir
    set t [clock milliseconds]
    if {[catch {flow::magic size_eval.tcl $cell $mdir [file join $mdir size_eval.log]} log]} { flow::verdict 0 "[kuplet::rel $mdir]: $log" }
    set wall [expr {([clock milliseconds] - $t) / 1000.0}]
    if {![regexp -line {^SIZE time pex (\d+)$} $log -> upex]} {
        flow::verdict 0 "Magic stopped early on [kuplet::rel [file join $mdir size_eval.log]]"
    }
    if {[catch {flow::magic_drc_result $log SIZE} m]} { flow::verdict 0 "[kuplet::rel [file join $mdir size_eval.log]]: $m" }
    set ndrc [dict get $m count]
    dict set fig times pex [expr {$upex / 1e6}]
    dict set fig times drc [expr {$wall - $upex / 1e6}]   ;# the session's start and load count here
    dict set fig drc $ndrc
    set rules [lmap r [dict get $m rules] {lassign $r c why; string cat "$c x $why"}]
    dict set fig rules $rules
    if {$ndrc != 0} {
        dict set fig stage drc
        dict set fig why "DRC $ndrc ([join $rules {; }])"
        return $fig
    }
    if {$maxsites ne "" && $sites > $maxsites} {
        dict set fig stage sites
        dict set fig why "$sites sites > $maxsites"
        return $fig
    }

    # the extraction must name each device by its width as the sizing rules do (kuplet::read_sizing:
    # special_* below 0.42 um, the plain models from 0.42): the models have no bin for a plain
    # nfet_01v8 below 0.42 (TOOLNOTES trap 2), and LVS would call it another device class
    set rc [file join $mdir ${name}_rc.spice]
    flow::need [list $rc] "Magic R+C extraction ([kuplet::rel [file join $mdir size_eval.log]])"
    foreach line [split [regsub -all {\n\+} [kuplet::slurp $rc] " "] \n] {
        if {![regexp {^X(\S+)\s.*\msky130_fd_pr__(\S+)\s.*\mw=([0-9.eE+-]+)} $line -> inst model w]} continue
        set want [expr {$w < 0.42 - 1e-9 ? "special_" : ""}][regsub {^special_} $model ""]
        if {$model ne $want} {
            dict set fig stage extraction
            dict set fig why "extraction: X$inst is sky130_fd_pr__$model at W $w um, where the sizing rules and the models want $want"
            return $fig
        }
    }

    # simulation: the sizing corners in parallel, each with the flip margin section
    set t [clock milliseconds]
    set ins [dict get $cfg inputs]; set outs [dict get $cfg outputs]; set n [llength $ins]
    set sdir [file join $dir sim]
    file mkdir $sdir
    set set [bench::settings $cell]
    set table [truth $cfg]
    if {[catch {bench::flip_decks $rc $name $ins $outs $table $sdir $set [corners]} fd]} { flow::verdict 0 "[kuplet::rel $rc]: $fd" }
    foreach k {dut built fsec jobs} { set $k [dict get $fd $k] }
    # the start's simulation must run (a failure stops the run); a candidate's is refused
    if {[dict get $opt -reference]} {
        set meas [bench::run_parallel $sdir $jobs]
    } elseif {[catch {bench::run_parallel $sdir $jobs {return -code error}} meas]} {
        dict set fig times sim [expr {([clock milliseconds] - $t) / 1000.0}]
        dict set fig stage sim
        dict set fig why "simulation: $meas"
        return $fig
    }
    set swing {}
    foreach corner [corners] {
        set b [dict get $built $corner]; set m [dict get $meas $corner]; set vdd [dict get $b vdd]
        set steps [bench::results $m $b $dut]
        set cs [bench::contexts $steps $vdd $ins]
        dict set fig arcs $corner [bench::arcs $cs]
        dict set fig groups $corner [bench::arc_groups $cs]
        foreach s $steps {
            set to [dict get $s to]
            foreach o $outs {
                # the level the output must be at (the function), not the one it reached
                lappend swing [list swing $corner/$o/[bench::vecname $to $n] [dict get $s settled $o] [dict get $table $to $o] $vdd [dict get $set swing]]
            }
        }
        dict set fig flip $corner [bench::flip_margins $m [dict get $fsec $corner] $ins]
    }
    dict set fig swing $swing
    dict set fig times sim [expr {([clock milliseconds] - $t) / 1000.0}]
    dict set fig stage done
    dict set fig times total [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $fig
}

# ---- the rules -------------------------------------------------------------------------------

# Worst flip row of a corner: {margin(V) vec out} or "" when a vector was not measured.
proc size::worst_flip {fig corner} {
    set rows [dict get $fig flip $corner]
    foreach r $rows { if {[dict get $r margin] eq ""} { return "" } }
    set r [bench::least_flip $rows]
    if {$r eq ""} { return "" }
    return [list [dict get $r margin] [dict get $r vec] [dict get $r out] [dict get $r vm] [dict get $r vn]]
}

# Worst swing margin in mV over every settled level, with its row; "" if a level is missing.
proc size::worst_swing {fig} {
    set ws {}
    foreach row [dict get $fig swing] {
        if {[lindex $row 2] eq ""} { return "" }
        lassign [bench::judge $row] met x lim
        set mg [expr {([lindex $row 3] ? $x - $lim : $lim - $x) * 1000}]
        lappend ws [list $mg [list $mg $row $met $lim]]
    }
    return [kuplet::least $ws]
}

# A timing group's key (bench::arcs) in a message: "A-X rise", "A-X fall negative_unate".
proc size::arctext {key} { return [join [split $key /] " "] }

# Worst delay ratio (ours / kit) of output O over both corners: {ratio corner group}, the group as
# size::arctext names it.
proc size::worst_ratio {fig kit o} {
    set rs {}
    foreach corner [corners] {
        dict for {key d} [dict get $fig arcs $corner] {
            lassign [split $key /] arc edge
            if {[lindex [split $arc -] 1] ne $o || $d eq "" || ![dict exists $kit $corner $key]} continue
            set r [expr {$d / [dict get $kit $corner $key]}]
            lappend rs [list $r [list $r $corner [arctext $key]]]
        }
    }
    return [kuplet::greatest $rs]
}

# The rules against the reference REF (the start's figures); returns the failures, each one line,
# in a fixed order (DRC / layout, flip margin, swing, delays). An empty list: the table is accepted.
proc size::judge {fig ref kit cfg} {
    variable dtol
    if {[dict get $fig stage] ne "done"} { return [list [dict get $fig why]] }
    set fails {}
    # flip margin at the flip corner: the node with its keeper on must fall flipmargin below VM (bench::judge flip
    # against VM - flipmargin), every vector; the worst one is named
    set fm [dict get $cfg flipmargin]
    set bad {}
    set fc [flipc]
    foreach r [dict get $fig flip $fc] {
        if {[dict get $r margin] eq ""} { lappend fails "$fc flip margin not measured (inputs [dict get $r vec], node of [dict get $r out])"; continue }
        set row [list flip $fc/[dict get $r out]/[dict get $r vec] [dict get $r vn] [expr {[dict get $r vm] - $fm}]]
        if {![lindex [bench::judge $row] 0]} { lappend bad $r }
    }
    if {[llength $bad]} {
        set b [bench::least_flip $bad]
        lappend fails [format "%s flip margin %.0f mV < %.0f mV (inputs %s, node of %s)" $fc [expr {[dict get $b margin] * 1000}] [expr {$fm * 1000}] [dict get $b vec] [dict get $b out]]
    }
    # swing: every settled level within 5 % of the rail the function puts it at, every sizing corner; the
    # farthest outside its band, the least margin (size::worst_swing), is named
    set missing [lsearch -inline -exact -index 2 [dict get $fig swing] ""]
    if {$missing ne ""} {
        lappend fails "[string map {/ { }} [lindex $missing 1]]: no settled level"
    } elseif {[set w [worst_swing $fig]] ne "" && ![lindex $w 2]} {
        lassign [lindex $w 1] - key x level - band
        lassign [split $key /] corner o vec
        lappend fails [format "%s %s at %s settles at %.3f V, must be %s %.3f V (within %g%% of the rails)" $corner $o $vec $x [expr {$level ? "above" : "below"}] [lindex $w 3] [expr {$band * 100}]]
    }
    # delays: per arc, the bound if the start met it, else the start's delay; the worst first
    set slow {}
    foreach corner [corners] {
        dict for {key d0} [dict get $ref arcs $corner] {
            lassign [split $key /] arc
            set at [arctext $key]
            set bound [kuplet::bound $cfg [lindex [split $arc -] 1]]
            set d [expr {[dict exists $fig arcs $corner $key] ? [dict get $fig arcs $corner $key] : ""}]
            if {$d eq ""} { lappend slow [list inf "$corner $at not measured"]; continue }
            set k [dict get $kit $corner $key]
            if {[lindex [bench::judge [list delay $corner/$key $d0 $k $bound]] 0]} {
                if {![lindex [bench::judge [list delay $corner/$key $d $k $bound]] 0]} {
                    lappend slow [list [expr {$d / ($k * $bound) - 1}] [format "%s %s %.2fx the kit, over the %.2fx bound it met at the start (%.1f ps)" $corner $at [expr {$d / $k}] $bound [expr {$d * 1e12}]]]
                }
            } elseif {![lindex [bench::judge [list delay $corner/$key $d [expr {$d0 + $dtol}] 1.0]] 0]} {
                lappend slow [list [expr {$d / $d0 - 1}] [format "%s %s %.1f%% slower than start (%.1f ps vs %.1f ps)" $corner $at [expr {100.0 * ($d / $d0 - 1)}] [expr {$d * 1e12}] [expr {$d0 * 1e12}]]]
            }
        }
    }
    return [concat $fails [worst_first $slow]]
}

# The messages of ROWS, each {excess message}, the greatest excess first; equal excesses keep
# their order (lsort is stable).
proc size::worst_first {rows} { return [lmap x [lsort -real -decreasing -index 0 $rows] {lindex $x 1}] }

# One line of figures of an evaluation (progress line and report rows share it).
proc size::summary {fig kit cfg} {
    if {[dict get $fig sites] eq ""} { return "not painted, [dict get $fig gw] um" }
    set s "[dict get $fig sites] sites, [dict get $fig gw] um"
    if {[dict get $fig stage] ne "done"} { return $s }
    foreach o [dict get $cfg outputs] {
        set w [worst_ratio $fig $kit $o]
        if {$w ne ""} { append s [format ", %s %.2fx" $o [lindex $w 0]] }
    }
    set f [worst_flip $fig [flipc]]
    if {$f ne ""} { append s [format ", %s margin %.0f mV" [flipc] [expr {[lindex $f 0] * 1000}]] }
    set w [worst_swing $fig]
    if {$w ne ""} { append s [format ", swing %.0f mV" [lindex $w 0]] }
    return $s
}

proc size::times_text {fig} {
    set t [dict get $fig times]
    return [join [lmap k {paint drc pex sim} { if {![dict exists $t $k]} continue; format "%s %.2f s" [string map {pex ext} $k] [dict get $t $k] }] ", "]
}

# ---- the report ------------------------------------------------------------------------------

proc size::md_table {head rows} {
    set out [list "| [join $head { | }] |" "|[string repeat ---| [llength $head]]"]
    foreach r $rows { lappend out "| [join $r { | }] |" }
    return $out
}

# The report (markdown lines). RUN: dict cell cfg startfile start(devs) starttext kit evals stop
# end(devs) limit mode out(the written table) unmoved.
proc size::report {run} {
    dict with run {}
    set name [dict get $cfg name]
    set ref [dict get [lindex $evals 0] fig]
    set set [bench::settings $cell]
    # the text as make size writes it, in every mode: --check and --eval compare it with the committed one
    set md [list "# $name sizing loop" "" \
        "Generated by `make size CELLS=$cell` (tcl/size.tcl); do not edit by hand." ""]
    set gtxt [join [lmap {g ds} [dict get $cfg groups] {string cat "$g ([join $ds { }])"}] ", "]
    set kittxt [join [lmap {o k} [dict get $cfg kit] {string cat "$o vs $k"}] ", "]
    lappend md "## Setting" "" \
        "- Start table: `[kuplet::rel $startfile]`, [dict get $ref sites] sites, total gate width (sum W x nf) [dict get $ref gw] um. Output: `[kuplet::rel [kuplet::sizing_file $cell]]`." \
        "- Moves, in this order every pass: a finger drop on each group, then a shrink of each group by [dict get $cfg step] um (clamped at nfet [dict get $kuplet::wmin nfet] / pfet [dict get $kuplet::wmin pfet] um, on the 0.005 um grid); groups $gtxt[expr {[llength $unmoved] ? "; never moved: [join $unmoved { }]" : ""}]. A move that changes nothing is not evaluated; a refused move is retired for its group." \
        "- Kept only if: Magic drc(full) of the cell between two tap cells is zero; the sites do not grow and the score (sites, then total gate width) drops; the [flipc] flip margin (VM of the output inverter minus the falling node with its keeper fully on, worst vector) is at least [format %.0f [expr {[dict get $cfg flipmargin] * 1000}]] mV; every output settles within [format %.0f [expr {[dict get $set swing] * 100}]] % of its rail at [cornertext]; every arc (each sense of an input of two senses its own) that meets its bound at the start still meets it, every arc that misses it is no slower than at the start." \
        "- Bounds: [join [lmap o [dict get $cfg outputs] {format "%s %.2f" $o [kuplet::bound $cfg $o]}] {, }] x the kit cell of each output ($kittxt), kit cells extracted by tcl/steps/kit_pex.tcl and simulated once per run on the same bench: [dict get $set load_ff] fF per output, input ramp 0-100 % in [dict get $set ramp_ps] ps, corners [join [lmap c [corners] {format "%s %sC %.2f V" $c [dict get [spice::corner $c] temp] [dict get [spice::corner $c] vdd]}] {, }]." \
        "- Limit: $limit evaluations (the start's included). Stop: $stop." ""
    # per arc: kit, bound, start, the rule that applies
    set rows {}
    foreach corner [corners] {
        dict for {key d0} [dict get $ref arcs $corner] {
            lassign [split $key /] arc edge
            set grp [dict get $ref groups $corner $key]
            set k [dict get $kit $corner $key]
            set bound [kuplet::bound $cfg [lindex [split $arc -] 1]]
            set met [lindex [bench::judge [list delay $corner/$key $d0 $k $bound]] 0]
            set dend [dict get [dict get [lindex $evals $endeval] fig] arcs $corner $key]
            lappend rows [list $corner $arc $edge $grp [format %.1f [expr {$k * 1e12}]] [format %.1f [expr {$k * $bound * 1e12}]] \
                [format %.1f [expr {$d0 * 1e12}]] [format %.2f [expr {$d0 / $k}]] [expr {$met ? "meet the bound" : "no slower than start"}] [format %.1f [expr {$dend * 1e12}]]]
        }
    }
    lappend md "## Arcs (ps)" "" {*}[md_table {corner arc edge "timing group" kit bound start ratio rule end} $rows] ""
    # evaluations
    set rows {}
    foreach e $evals {
        set f [dict get $e fig]
        set ratios {}
        foreach o [dict get $cfg outputs] {
            set w [expr {[dict get $f stage] eq "done" ? [worst_ratio $f $kit $o] : ""}]
            lappend ratios [expr {$w eq "" ? "-" : [format "%.2f (%s %s)" {*}$w]}]
        }
        set fl [expr {[dict get $f stage] eq "done" ? [worst_flip $f [flipc]] : ""}]
        set sw [expr {[dict get $f stage] eq "done" ? [worst_swing $f] : ""}]
        lappend rows [list [dict get $e n] [dict get $e move] [expr {[dict get $f sites] eq "" ? "-" : [dict get $f sites]}] [dict get $f gw] {*}$ratios \
            [expr {$fl eq "" ? "-" : [format %.0f [expr {[lindex $fl 0] * 1000}]]}] [expr {$sw eq "" ? "-" : [format %.0f [lindex $sw 0]]}] [dict get $e result]]
    }
    lappend md "## Evaluations" "" \
        "Delay ratio: ours / kit, the worst arc over [cornertext]. Swing margin: the worst settled level's distance inside its 5 % band." "" \
        {*}[md_table [concat {n move sites "gate width (um)"} [lmap o [dict get $cfg outputs] {string cat "$o ratio"}] [list "[flipc] margin (mV)" "swing margin (mV)" result]] $rows] ""
    # tables side by side
    set rows {}
    dict for {d v} $start {
        set e [dict get $end $d]
        set ch [expr {abs([dict get $v W] - [dict get $e W]) > 1e-9 || [dict get $v nf] != [dict get $e nf]}]
        lappend rows [list $d [dict get $v type] [fmtw [dict get $v W]] [dict get $v nf] [fmtw [dict get $e W]] [dict get $e nf] [expr {$ch ? "changed" : ""}]]
    }
    set endfig [dict get [lindex $evals $endeval] fig]
    lappend md "## Start and end tables" "" {*}[md_table {device type "start W" "start nf" "end W" "end nf" ""} $rows] "" \
        "Sites [dict get $ref sites] -> [dict get $endfig sites]; total gate width [dict get $ref gw] -> [dict get $endfig gw] um." ""
    # time
    set rows {}
    set sums {}; set cnt {}
    foreach e $evals {
        dict for {k v} [dict get $e fig times] { dict incr cnt $k; dict set sums $k [expr {([dict exists $sums $k] ? [dict get $sums $k] : 0) + $v}] }
    }
    set row {}
    foreach k {paint drc pex sim total} {
        lappend row [expr {[dict exists $sums $k] ? [format "%.2f (%d)" [expr {[dict get $sums $k] / [dict get $cnt $k]}] [dict get $cnt $k]] : "-"}]
    }
    lappend md "## Time per evaluation" "" \
        "Mean seconds (number of evaluations that ran the stage). Paint: the layout step (tclsh + Magic); DRC: the Magic session's start and the drc(full) run; extraction: the R+C extraction inside that session; simulation: [cornertext] as [llength [corners]] parallel ngspice processes (one thread each); total: a fully simulated evaluation. Kit delays (once per run): [format %.1f $kittime] s." "" \
        {*}[md_table {paint DRC extraction simulation total} [list $row]] ""
    return $md
}

proc size::mean_times {evals} {
    set sums {}; set cnt {}
    foreach e $evals {
        dict for {k v} [dict get $e fig times] { dict incr cnt $k; dict set sums $k [expr {([dict exists $sums $k] ? [dict get $sums $k] : 0) + $v}] }
    }
    return [join [lmap {k l} {paint paint drc DRC pex extraction sim simulation} {
        if {![dict exists $sums $k]} continue
        format "%s %.2f" $l [expr {[dict get $sums $k] / [dict get $cnt $k]}]
    }] ", "]
}

# ---- modes -----------------------------------------------------------------------------------

proc size::start_table {cell cfg} {
    set f [file join [kuplet::cell_dir $cell] sizing.start.tsv]
    if {![file exists $f]} { kuplet::die "[kuplet::rel $f]: no start table (the sizing loop starts from it; copy sizing.tsv to begin)" }
    set devs [kuplet::read_sizing $f]
    set unmoved [check_groups $cfg $devs $f]
    return [list $f $devs [kuplet::slurp $f] $unmoved]
}

proc size::label {n} { return [format eval_%02d $n] }

# The loop. MODE: write (cells/CELL/sizing.tsv and reports/CELL.sizing.md) or check (build only,
# compared with the committed sizing.tsv).
proc size::loop {cell mode limit} {
    set cfg [config $cell]
    lassign [start_table $cell $cfg] startfile start starttext unmoved
    set wd [file join [kuplet::build_root] size [expr {$mode eq "check" ? "$cell.check" : $cell}]]
    file delete -force $wd
    file mkdir $wd
    if {$mode eq "check"} { set flow::report [file join [flow::builddir $cell] size_check.rpt] }
    kuplet::log "size $cell: start [kuplet::rel $startfile], at most $limit evaluations, run folder [kuplet::rel $wd]"
    set t [clock milliseconds]
    set kit [kit_figures $cell [file join $wd kit] $cfg]
    set kittime [expr {([clock milliseconds] - $t) / 1000.0}]

    # the start
    set fig [evaluate $cell $starttext $start [file join $wd [label 0]] $cfg -reference 1]
    set ref $fig
    set evals [list [dict create n 0 move start fig $fig result reference]]
    set fails [judge $fig $fig $kit $cfg]
    kuplet::log "size $cell: [label 0] start: [summary $fig $kit $cfg] [expr {[llength $fails] ? "FAILS: [lindex $fails 0]" : ""}] ([times_text $fig])"
    if {[llength $fails]} {
        flow::verdict 0 "the start table [kuplet::rel $startfile] fails the rules: [lindex $fails 0]"
    }

    set moves [concat [lmap g [dict keys [dict get $cfg groups]] {list drop $g}] [lmap g [dict keys [dict get $cfg groups]] {list shrink $g}]]
    set retired {}
    set cur $start; set curfig $fig; set endeval 0
    set n 0; set stop ""
    while {$stop eq ""} {
        set tried 0
        foreach m $moves {
            if {[dict exists $retired $m]} continue
            set cand [apply $m $cur $cfg]
            if {[same $cand $cur]} { dict set retired $m "changes nothing"; continue }
            if {$n + 1 >= $limit} { set stop "evaluation limit $limit reached"; break }
            incr n; set tried 1
            set text [render $starttext $cand]
            set fig [evaluate $cell $text $cand [file join $wd [label $n]] $cfg -maxsites [dict get $curfig sites]]
            set fails [judge $fig $ref $kit $cfg]
            # the score: fewer sites, else less gate width (a shrink or a drop always has less)
            if {![llength $fails] && !([dict get $fig sites] < [dict get $curfig sites] || [dict get $fig gw] < [dict get $curfig gw])} {
                lappend fails "score not lower ([dict get $fig sites] sites, [dict get $fig gw] um)"
            }
            if {[llength $fails]} {
                set result "refused: [lindex $fails 0][expr {[llength $fails] > 1 ? " (+[expr {[llength $fails] - 1}] more)" : ""}]"
                dict set retired $m $result
            } else {
                set result kept
                set cur $cand; set curfig $fig; set endeval $n
            }
            lappend evals [dict create n $n move [movename $m] fig $fig result $result]
            kuplet::log "size $cell: [label $n] (of at most $limit) [movename $m]: [summary $fig $kit $cfg]: $result ([times_text $fig])"
        }
        if {$stop eq "" && !$tried} { set stop "no move left" }
    }
    set text [render $starttext $cur]
    set out [expr {$mode eq "check" ? [file join $wd sizing.tsv] : [kuplet::sizing_file $cell]}]
    set run [dict create cell $cell cfg $cfg startfile $startfile start $start kit $kit evals $evals stop $stop \
        end $cur limit $limit mode $mode out $out unmoved $unmoved endeval $endeval kittime $kittime]
    set md [report $run]
    set rpt [expr {$mode eq "check" ? [file join $wd $cell.sizing.md] : [file join [kuplet::reports_root] $cell.sizing.md]}]
    set endfig [dict get [lindex $evals $endeval] fig]
    set kept [llength [lsearch -all -exact [lmap e $evals {dict get $e result}] kept]]
    set detail [format "%d evaluation(s), %d kept, %s; %s -> %s sites, gate width %s -> %s um; mean s/eval: %s" \
        [llength $evals] $kept $stop [dict get $ref sites] [dict get $endfig sites] [dict get $ref gw] [dict get $endfig gw] [mean_times $evals]]
    set flow::notes $md
    kuplet::log "size $cell: [llength $evals] evaluation(s) ($stop); mean seconds per evaluation: [mean_times $evals]; kit delays [format %.1f $kittime] s"
    if {$mode eq "check"} {
        kuplet::write_atomic $out $text
        kuplet::write_atomic $rpt [join $md \n]\n
        set committed [kuplet::sizing_file $cell]
        set bad {}
        if {![file exists $committed]} {
            lappend bad "no [kuplet::rel $committed] to compare with (run make size CELLS=$cell)"
        } elseif {[kuplet::slurp $committed] ne $text} {
            set a [split [kuplet::slurp $committed] \n]; set b [split $text \n]
            set nl [expr {max([llength $a], [llength $b])}]
            for {set i 0} {$i < $nl && [lindex $a $i] eq [lindex $b $i]} {incr i} {}
            lappend bad "the loop ends at [kuplet::rel $out], not at [kuplet::rel $committed] (line [expr {$i + 1}]: '[lindex $b $i]', committed '[lindex $a $i]'; run make size CELLS=$cell)"
        }
        if {[dict get $endfig sites] > [dict get $ref sites]} { lappend bad "the end table has [dict get $endfig sites] sites, the start [dict get $ref sites]" }
        set fails [judge $endfig $ref $kit $cfg]
        if {[llength $fails]} { lappend bad "the end table fails: [lindex $fails 0]" }
        # the committed report, when this run is the one make size makes (the committed table, the
        # default limit): every line but the times
        set crpt [file join [kuplet::reports_root] $cell.sizing.md]
        if {![as_make_size $cell $limit]} {
            set rtext "report not compared (a run on [kuplet::rel $committed] with at most $limit evaluations is not make size's)"
        } else {
            lassign [report_differences $crpt [join $md \n]\n {}] rtext diffs
            if {[llength $diffs]} { lappend bad $rtext }
        }
        if {[llength $bad]} { flow::verdict 0 "[lindex $bad 0]; $detail" }
        flow::verdict 1 "the loop ends at the committed [kuplet::rel $committed]; $rtext; $detail; report [kuplet::rel $rpt]"
    }
    kuplet::write_atomic $out $text
    kuplet::write_atomic $rpt [join $md \n]\n
    flow::verdict 1 "[kuplet::rel $out] and [kuplet::rel $rpt] written; $detail"
}

# A run that make size would make: the committed sizing table (no KUPLET_SIZING) and the default limit.
proc size::as_make_size {cell limit} {
    variable maxdefault
    set own [file join [kuplet::cell_dir $cell] sizing.tsv]
    return [expr {$limit == $maxdefault && [file normalize [kuplet::sizing_file $cell]] eq [file normalize $own]}]
}

# The committed sizing report CRPT against the fresh text FRESH, but for the section of times and
# the lines FILTER drops from both (a command prefix: lines -> lines; WHAT says what is compared).
# Returns {text differences}.
proc size::report_differences {crpt fresh filter {what "times aside"}} {
    if {![file exists $crpt]} { return [list "no committed [kuplet::rel $crpt] to compare with" [list missing]] }
    set a [kuplet::slurp $crpt]
    if {[llength $filter]} {
        set a [join [{*}$filter [split $a \n]] \n]; set fresh [join [{*}$filter [split $fresh \n]] \n]
    }
    set diffs [reportdiff::differences $a $fresh {"Time per evaluation"}]
    foreach d $diffs { flow::note "differs: $d" }
    if {![llength $diffs]} { return [list "[kuplet::rel $crpt] equals this run's report ($what)" {}] }
    return [list "[kuplet::rel $crpt] differs from this run's report [reportdiff::summary $diffs]" $diffs]
}

# What one evaluation of the committed table re-measures of the committed report: all but the
# limit and stop line of the setting and the evaluations after the start (the refused or kept
# moves, which only a run of the whole loop re-measures).
proc size::eval_filter {lines} {
    return [lmap l $lines { expr {[string match "- Limit: *" $l] || [regexp {^\| [1-9][0-9]* \|} $l] ? [continue] : $l} }]
}

# One table against the rules, the start table's figures as the reference.
# The folder of --eval's runs and caches.
proc size::evaldir {cell} { return [file join [kuplet::build_root] size $cell.eval] }

# {kit ref}: the kit's delays and the start table's figures, the reference every single-table
# judgement is made against (--eval, tests/faults.tcl size-rules), cached in evaldir by the
# sources they depend on. A start table that does not simulate stops the step.
proc size::reference {cell cfg startfile start starttext} {
    set wd [evaldir $cell]
    set key [sources_key $cell]
    set kit [cached [file join $wd kit] $key { kit_figures $cell [file join $wd kit run[pid]] $cfg }]
    set ref [cached [file join $wd start] [concat $key [list start [zlib crc32 $starttext]]] {
        kuplet::log "size $cell: evaluating the start table [kuplet::rel $startfile] (the reference)"
        evaluate $cell $starttext $start [file join $wd start run[pid]] $cfg -reference 1
    }]
    if {[dict get $ref stage] ne "done"} { flow::verdict 0 "the start table [kuplet::rel $startfile] stops at [dict get $ref stage]: [dict get $ref why]" }
    return [list $kit $ref]
}

proc size::eval_one {cell file} {
    set cfg [config $cell]
    lassign [start_table $cell $cfg] startfile start starttext unmoved
    set file [file normalize $file]
    if {![file exists $file]} { kuplet::die "--eval: no table $file" }
    set devs [kuplet::read_sizing $file]
    foreach d [dict keys $start] { if {![dict exists $devs $d]} { kuplet::die "[kuplet::rel $file]: no row $d (the start table has one)" } }
    foreach d [dict keys $devs] { if {![dict exists $start $d]} { kuplet::die "[kuplet::rel $file]: row $d is not in the start table" } }
    set wd [evaldir $cell]
    set tag [regsub -all {[^A-Za-z0-9_.-]} [file rootname [file tail $file]] _]
    set flow::report [file join $wd $tag size.rpt]
    lassign [reference $cell $cfg $startfile $start $starttext] kit ref
    # a table with the start table's widths and fingers paints the start's layout: its figures
    set same [expr {[lsort [dict keys $devs]] eq [lsort [dict keys $start]]}]
    foreach d [dict keys $start] {
        foreach k {W nf} { if {$same && [dict get $devs $d $k] != [dict get $start $d $k]} { set same 0 } }
    }
    if {$same} {
        kuplet::log "size $cell: [kuplet::rel $file] has the start table's widths and fingers: the start's figures"
        set fig $ref
    } else {
        kuplet::log "size $cell: evaluating [kuplet::rel $file]"
        set fig [evaluate $cell [kuplet::slurp $file] $devs [file join $wd $tag] $cfg]
    }
    set fails [judge $fig $ref $kit $cfg]
    set s [summary $fig $kit $cfg]
    set flow::notes [list "table [kuplet::rel $file]: $s" "reference: the start table [kuplet::rel $startfile]: [summary $ref $kit $cfg]" \
        "evaluation folder [kuplet::rel [file join $wd $tag]] ([times_text $fig])" {*}[lmap f $fails {string cat "FAIL " $f}]]
    foreach l $flow::notes { puts stderr "  $l" }
    # the committed table: what this evaluation re-measures of the committed report (a report
    # of the start and this table as the loop's end), in build/size/CELL.eval/
    if {[file normalize $file] eq [file normalize [file join [kuplet::cell_dir $cell] sizing.tsv]]} {
        set evals [list [dict create n 0 move start fig $ref result reference] [dict create n 1 move committed fig $fig result kept]]
        set run [dict create cell $cell cfg $cfg startfile $startfile start $start kit $kit evals $evals stop "-" \
            end $devs limit $size::maxdefault mode eval unmoved $unmoved endeval 1 kittime 0]
        set md [report $run]
        kuplet::write_atomic [file join $wd $tag $cell.sizing.md] [join $md \n]\n
        lassign [report_differences [file join [kuplet::reports_root] $cell.sizing.md] [join $md \n]\n size::eval_filter \
            "what one evaluation re-measures: the setting but its limit and stop, the arcs, the start's row, the start and end tables"] rtext diffs
        if {[llength $diffs]} { lappend fails $rtext }
        puts stderr "  $rtext"
        set s "$s; $rtext"
    }
    if {[llength $fails]} {
        flow::verdict 0 "[file tail $file]: [lindex $fails 0][expr {[llength $fails] > 1 ? " (+[expr {[llength $fails] - 1}] more)" : ""}]"
    }
    flow::verdict 1 "[file tail $file]: meets every rule against the start table ($s)"
}

# ---- dispatch ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tcl/size.tcl CELL \[--max N\] | CELL --check \[--max N\] | CELL --eval TABLE"
    set cell [lindex $argv 0]
    if {$cell eq "" || [string match -* $cell]} { kuplet::die $usage }
    set mode write; set limit $size::maxdefault; set table ""; set maxgiven 0
    for {set i 1} {$i < [llength $argv]} {incr i} {
        switch -- [lindex $argv $i] {
            --max {
                set limit [lindex $argv [incr i]]; set maxgiven 1
                if {![string is integer -strict $limit] || $limit < 1} { kuplet::die "--max wants a positive integer: $usage" }
            }
            --check { if {$mode ne "write"} { kuplet::die $usage }; set mode check }
            --eval {
                if {$mode ne "write"} { kuplet::die $usage }
                set mode eval; set table [lindex $argv [incr i]]
                if {$table eq ""} { kuplet::die "--eval wants a table: $usage" }
            }
            default { kuplet::die $usage }
        }
    }
    if {$mode eq "eval" && $maxgiven} { kuplet::die "--max has no meaning with --eval: $usage" }
    kuplet::require_kit
    kuplet::cell_dir $cell
    set flow::step size; set flow::cell $cell
    kuplet::log "size $cell[expr {$mode ne "write" ? " --$mode" : ""}]"
    if {$mode eq "eval"} { size::eval_one $cell $table }
    size::loop $cell $mode $limit
}
