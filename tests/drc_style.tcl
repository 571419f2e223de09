#!/usr/bin/env tclsh
# drc_style.tcl -- the cell DRC runs Magic in the library's style (kuplet::drc_style, drc(full)),
# and shows it on every cell: the sign-off step (tcl/flow.tcl drc) reads back the style Magic
# reports having run (tcl/steps/magic_drc.tcl, flow::magic_drc_result) and must see the cell
# alone, without tap cells, reported with the tap rules only that style checks
# (kuplet::tapless_rules: nwell.4, LU.2, LU.3; flow::drc_verdict).
#
#   tclsh tests/drc_style.tcl gate CELL   the verdict's terms, on CELL (the reference cell):
#       - on the step's own Magic log (build/CELL/drc/drc_magic.log, after the CELL/drc job),
#         judged by flow::drc_verdict (KLayout's part held at zero: gate/drc-* bite on it): as
#         written it passes, the least tap rule at its one box just inside; each tap rule of the
#         cell alone at no box (its lines removed) fails naming that rule alone; each assembly's
#         style line in turn reading drc(fast), the others drc(full), fails naming drc(fast); each
#         style line removed, or each count line, fails; the tapped cell's or the array's count at
#         1, the other at 0, fails (the zero term, past by one tile); the array row or the whole
#         log missing fails;
#       - end to end, on copies of the product (build/drc_style/NAME: tcl/, cells/, spec.tcl, and
#         the built layouts; KUPLET_BUILD pointed there), by `tclsh tcl/flow.tcl drc CELL` of the
#         copy: the copy as made passes; the copy whose Magic DRC asks for drc(fast) (the issue's
#         input) fails naming the style Magic ran, and so does the sizing loop's evaluation of the
#         cell in that copy (tcl/size.tcl --eval: the same procedure and reader); the copy whose
#         library style is drc(fast) (setter and reader agree) fails naming the tap rules the cell
#         alone lacks. (The block's Magic DRC in that copy: tests/block_plants.tcl drc.)
#   tclsh tests/drc_style.tcl case CASE.md   shared/cases/c-drc-full (tests/fixtures/c-drc-full):
#       for each cell of the case's table, the step's own Magic run (its log, after CELL/drc)
#       reports the style drc(full), the cell alone with the case's boxes of nwell.4, LU.3 and LU.2
#       and its total, the tapped cell and the array with no error; the step's report says so with
#       the style as read; the kit's KLayout deck reports nothing on the cell's GDS view alone (the
#       case's last column: the deck has no tap rule). The copy whose Magic DRC asks for drc(fast)
#       fails the step on each cell, and its run of the cell alone gives the case's drc(fast)
#       column (nothing), not its drc(full) counts.
#   A missing case file, or one that does not read, fails (job case/drc-full/nocase).
# The copies' patches (tests/product_copy.tcl) are deliberate test bugs, each written into its
# copy with a first line saying so; the product is never switched.
# Verdict: STEP gate|case drc-style PASS|FAIL <secs>s <detail>.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [kuplet::root] tests tally.tcl]
source [file join [kuplet::root] tests product_copy.tcl]
set flow::cell drc-style

set scratch [file join [kuplet::build_root] drc_style]

# ---- copies of the product (tests/product_copy.tcl) ---------------------------------------------
# A copy of the product under build/drc_style/NAME with PATCH applied, and every cell's built
# layout in its build folder. Returns the copy's folder.
proc layout_copy {name patch} {
    global scratch
    set d [product_copy [file join $scratch $name] $patch]
    foreach c [kuplet::cells] {
        set mag [file join [flow::builddir $c] [flow::name $c].mag]
        if {![file exists $mag]} { flow::verdict 0 "no [kuplet::rel $mag] (run: make layout CELLS=$c)" }
        file mkdir [file join $d build $c]
        file copy $mag [file join $d build $c]
    }
    return $d
}
# The copy's DRC step of CELL: {command log}.
proc copy_drc {d cell} {
    set cmd [list env KUPLET_BUILD=[file join $d build] tclsh [file join $d src tcl flow.tcl] drc $cell]
    return [list $cmd [file join $d build $cell drc drc_magic.log]]
}

# ---- the verdict on a doctored log ----------------------------------------------------------------
# 1 when flow::drc_verdict fails LOG (an error or not ok) naming NAMED (a regexp), 0 when it passes;
# a failure naming something else is reported and counts as unseen.
set zero_kl [dict create tapped {0 {}} array {0 {}}]
proc verdict_fails {name log named} {
    global zero_kl
    if {[catch {flow::drc_verdict $name $log $zero_kl} r]} {
        set msg $r
    } elseif {[dict get $r ok]} {
        return 0
    } else {
        set msg [dict get $r detail]
    }
    if {[regexp -- $named $msg]} { return 1 }
    puts stderr "  fails without naming '$named': $msg"
    return 0
}
# LOG with the lines matching the regexp RE (-line) replaced by SUB (regsub).
proc doctor {log re sub} {
    set n [regsub -all -line -- $re $log $sub out]
    if {$n == 0} { flow::verdict 0 "the step's log has no line matching '$re'" }
    return $out
}

proc gate {cell} {
    kuplet::require_kit
    set name [flow::name $cell]
    set logf [file join [flow::builddir $cell] drc drc_magic.log]
    if {![file exists $logf]} { flow::verdict 0 "no [kuplet::rel $logf] (run: tclsh tcl/flow.tcl drc $cell)" }
    set log [kuplet::slurp $logf]
    set style $kuplet::drc_style
    set as [list ${name}_tapped ${name}_array ${name}_alone]

    expect "the step's log as written" 0 [verdict_fails $name $log .]
    set alone [dict get [flow::magic_drc_result $log ${name}_alone] rules]
    foreach id $kuplet::tapless_rules {
        set n [flow::rule_boxes $alone $id]
        set past [doctor $log "^${name}_alone rule \\d+ .*\\($id\\)\$\\n?" ""]
        expect "$id of the cell alone at 0 boxes (as run: $n)" 1 [verdict_fails $name $past "no $id\\M"]
    }
    foreach a $as {
        expect "$a style read as drc(fast), the others $style" 1 \
            [verdict_fails $name [doctor $log "^$a style .*\$" "$a style drc(fast)"] {style 'drc\(fast\)'}]
        expect "$a style line removed" 1 [verdict_fails $name [doctor $log "^$a style .*\$\\n?" ""] "no DRC style for $a"]
        expect "$a count line removed" 1 [verdict_fails $name [doctor $log "^$a count .*\$\\n?" ""] "no DRC count for $a"]
    }
    foreach a [lrange $as 0 1] {
        expect "$a at 1 error tile, the other assembly at 0" 1 \
            [verdict_fails $name [doctor $log "^$a count 0\$" "$a count 1"] "magic [kuplet::re_quote $style] 1\\M"]
    }
    expect "the array row removed" 1 [verdict_fails $name [doctor $log "^ROW .*\$" ""] "no array row"]
    expect "an empty log" 1 [verdict_fails $name "" .]

    # end to end on copies of the product
    lassign [copy_drc [layout_copy asmade ""] $cell] cmd
    expect "the product's copy as made: flow.tcl drc" 0 [fails_naming "the copy as made" $cmd drc ""]
    lassign [copy_drc [layout_copy fast-asked fast-asked] $cell] cmd
    expect "the copy asking Magic for drc(fast): flow.tcl drc" 1 [fails_naming "the copy asking for drc(fast)" $cmd drc {style 'drc\(fast\)'}]
    # the sizing loop shares the procedure and its reader: its evaluation in that copy stops at the
    # DRC (the product's own evaluations pass: CELL/size/eval, gate/size-loop)
    set d [file join $::scratch fast-asked]
    set cmd [list env KUPLET_BUILD=[file join $d build] tclsh [file join $d src tcl size.tcl] $cell --eval [file join $d src cells $cell sizing.tsv]]
    expect "the sizing loop's evaluation in the copy asking for drc(fast)" 1 [fails_naming "the sizing evaluation asking for drc(fast)" $cmd size {style 'drc\(fast\)'}]
    lassign [copy_drc [layout_copy fast-library fast-library] $cell] cmd
    expect "the copy whose library style is drc(fast): flow.tcl drc" 1 \
        [fails_naming "the copy whose style is drc(fast)" $cmd drc "alone .*: no [join $kuplet::tapless_rules {, }],"]
    done "$cell"
}

# ---- the case --------------------------------------------------------------------------------------
# The case's table: a dict cell -> {nwell.4 n LU.3 n LU.2 n total n fast n klayout n}.
proc read_case {file} {
    lassign [kuplet::md_table [kuplet::slurp $file] cell] head rows
    set cols {nwell.4 {Magic drc(full): nwell.4} LU.3 LU.3 LU.2 LU.2 total total fast {Magic drc(fast)} klayout {kit KLayout deck (feol beol offgrid)}}
    foreach {key col} $cols {
        if {[lsearch -exact $head $col] < 0} { flow::verdict 0 "case [kuplet::rel $file]: no table with the column '$col'" }
    }
    set out [dict create]
    foreach r $rows {
        set cell [lindex $r 0]
        set v [dict create]
        foreach {key col} $cols {
            set x [lindex $r [lsearch -exact $head $col]]
            if {![string is integer -strict $x]} { flow::verdict 0 "case [kuplet::rel $file]: $cell has no whole number in '$col' ($x)" }
            dict set v $key $x
        }
        dict set out $cell $v
    }
    if {![dict size $out]} { flow::verdict 0 "case [kuplet::rel $file]: no cell" }
    return $out
}

# What the Magic log text LOG of drc.tcl says of assembly ASM, read here by this test's own
# patterns (not flow::magic_drc_result): {style count boxes}, boxes a dict rule-id -> boxes over
# the rules whose text ends in (id), plus "all" (every box). Missing lines give "".
proc log_reading {log asm} {
    set style ""; set count ""; set boxes [dict create all 0]
    regexp -line "^$asm style (\\S+)\\s*\$" $log -> style
    regexp -line "^$asm count (\\d+)\\s*\$" $log -> count
    foreach {- n id} [regexp -all -inline -line "^$asm rule (\\d+) .*\\((\[^()\]+)\\)\\s*\$" $log] {
        dict incr boxes $id $n
        dict incr boxes all $n
    }
    return [list $style $count $boxes]
}

proc case {file} {
    kuplet::require_kit
    if {![file exists $file]} { flow::verdict 0 "no case [kuplet::rel $file]" }
    set want [read_case $file]
    set lib [kuplet::cells]
    # the copy asking Magic for drc(fast), one for every cell
    set fast [layout_copy case-fast-asked fast-asked]
    dict for {full v} $want {
        set cell [regsub "^$kuplet::prefix" $full ""]
        if {$cell ni $lib} { flow::verdict 0 "case cell $full is not a cell of the library ([join $lib { }])" }
        set name [flow::name $cell]
        set logf [file join [flow::builddir $cell] drc drc_magic.log]
        set rpt [file join [flow::builddir $cell] drc.rpt]
        foreach f [list $logf $rpt] { if {![file exists $f]} { flow::verdict 0 "no [kuplet::rel $f] (run: tclsh tcl/flow.tcl drc $cell)" } }
        set log [kuplet::slurp $logf]

        # the step's own run: the style, the cell alone, the tapped cell and the array
        lassign [log_reading $log ${name}_alone] style count boxes
        expect "$cell: the step's Magic reports the style drc(full) ($style)" 0 [expr {$style ne "drc(full)"}]
        foreach id {nwell.4 LU.3 LU.2} {
            set got [expr {[dict exists $boxes $id] ? [dict get $boxes $id] : 0}]
            expect "$cell alone: $id $got boxes, the case's [dict get $v $id]" 0 [expr {$got != [dict get $v $id]}]
        }
        expect "$cell alone: [dict get $boxes all] boxes in all, the case's total [dict get $v total]" 0 [expr {[dict get $boxes all] != [dict get $v total]}]
        foreach a {tapped array} {
            lassign [log_reading $log ${name}_$a] s n
            expect "$cell $a: $s $n error tiles" 0 [expr {$s ne "drc(full)" || $n ne "0"}]
        }
        # the report: PASS, the style as read and the alone counts in its verdict
        set v1 [flow::read_verdict [kuplet::slurp $rpt] drc]
        set say "alone (no tap cell): magic drc(full) nwell.4 [dict get $v nwell.4], LU.2 [dict get $v LU.2], LU.3 [dict get $v LU.3],"
        expect "$cell: the step's report passes, saying '$say'" 0 [expr {[lindex $v1 0] ne "PASS" || [string first $say [lindex $v1 1]] < 0}]

        # the kit deck on the cell's GDS view alone
        set kd [file join $::scratch klayout $cell]
        file delete -force $kd; file mkdir $kd
        set gds [file join [flow::views gds] $name.gds]
        if {![file exists $gds]} { flow::verdict 0 "no [kuplet::rel $gds] (run: tclsh tcl/flow.tcl gds $cell)" }
        file copy $gds $kd
        if {[catch {flow::klayout_drc $kd $name} k]} { flow::verdict 0 "$cell: $k" }
        expect "$cell: the kit deck on the GDS view alone, [lindex $k 0] items, the case's [dict get $v klayout]" 0 [expr {[lindex $k 0] != [dict get $v klayout]}]

        # the copy asking for drc(fast): its step fails, its cell alone reads the case's fast column
        lassign [copy_drc $fast $cell] cmd flog
        expect "$cell, the copy asking Magic for drc(fast): its step" 1 [fails_naming "$cell in the copy asking for drc(fast)" $cmd drc {style 'drc\(fast\)'}]
        if {![file exists $flog]} { flow::verdict 0 "the copy's step wrote no [kuplet::rel $flog]" }
        lassign [log_reading [kuplet::slurp $flog] ${name}_alone] s n b
        expect "$cell alone in the copy: $s, $n error tiles, the case's drc(fast) [dict get $v fast]" 0 \
            [expr {$s ne "drc(fast)" || $n ne [dict get $v fast] || [dict get $b all] != [dict get $v fast]}]
        expect "$cell alone in the copy held to the case's drc(full) counts" 1 [expr {[dict get $b all] != [dict get $v total]}]
    }
    done "[dict size $want] cells of [kuplet::rel $file]"
}

set usage "usage: tclsh tests/drc_style.tcl gate CELL | case CASE.md"
if {[llength $argv] != 2} { kuplet::die $usage }
lassign $argv mode arg
switch -- $mode {
    gate {
        set flow::step gate
        set flow::report [file join $scratch gate.rpt]
        kuplet::cell_dir $arg
        gate $arg
    }
    case {
        set flow::step case
        # named by the case file: case/drc-full and its nocase run at once
        set flow::report [file join $scratch case_[file rootname [file tail $arg]].rpt]
        case [file normalize $arg]
    }
    default { kuplet::die $usage }
}
