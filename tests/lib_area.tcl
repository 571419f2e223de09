#!/usr/bin/env tclsh
# lib_area.tcl -- the Liberty's area of a cell is its layout's: tcl/charz.tcl area (jobs
# views/lib/CORNER/area) shown to bite, on damaged copies of the views (build/lib_area/NAME/views,
# KUPLET_VIEWS pointed there), each judged by its verdict (tests/tally.tcl fails_naming).
#
#   tclsh tests/lib_area.tcl gate CELL    the check's limits and terms, on CELL (the reference cell,
#                                         dcvs_and2_1) in the typical corner's Liberty (no other cell
#                                         or corner damaged):
#       - its area just past the limit (half a unit of the writer's last digit, charz::area_tol_nm2)
#         on either side fails naming it and nothing else, just inside passes; x4 and x0.1 fail;
#       - the LEF term alone: SIZE 1 nm wider, with the Liberty's area its new product, fails naming
#         the GDS box against the LEF; the GDS term alone: the areaid.standardc box 1 nm wider fails;
#       - garbled or missing input fails: the cell's area attribute removed, given twice, not a
#         number; its cell group renamed; the Liberty cut in half, or missing; the LEF missing; the
#         GDS without its 81/4 shape, cut in half, or missing.
#   tclsh tests/lib_area.tcl case CASE.md  shared/cases/c-lib-area (tests/fixtures/c-lib-area):
#       - for each cell of the case's table: the committed LEF's SIZE is the case's, every corner's
#         committed Liberty states the case's area (the tests' own reader, tests/libread.tcl), and
#         the check's reading of the GDS view is the case's boundary; the check passes at every
#         corner;
#       - the case's damages: the cell's area x4 in every corner's Liberty fails each corner naming
#         that cell alone; the cell's area one site (the case's area / sites) larger in one corner's
#         Liberty fails that corner naming it alone, and the other corners pass (each corner in turn).
#   A missing case file, or one that does not read, fails (job case/lib-area/nocase).
# Verdict: STEP case|gate lib-area PASS|FAIL <secs>s <detail>.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [kuplet::root] tests tally.tcl]
source [file join [kuplet::root] tests libread.tcl]
set flow::cell lib-area

set scratch [file join [kuplet::build_root] lib_area]
set charz [file join [kuplet::root] tcl charz.tcl]

# A copy of the views the check reads (views/lef, views/gds, views/lib) under build/lib_area/NAME:
# the copy's views root.
proc views_copy {name} {
    global scratch
    set d [file join $scratch $name]
    file delete -force $d
    foreach sub {lef gds lib} {
        file mkdir [file join $d views $sub]
        foreach f [glob -nocomplain -directory [flow::views $sub] *.$sub] { file copy $f [file join $d views $sub] }
    }
    return [file join $d views]
}

# The check's command on the copy VIEWS with the Liberty of CORNER (its scratch and report under
# the copy's build/, never the run's).
proc area_cmd {views corner} {
    global charz
    set lib [file join $views lib [kuplet::libname $corner].lib]
    return [list env KUPLET_VIEWS=$views KUPLET_BUILD=[file join [file dirname $views] build] tclsh $charz area $lib]
}
# 1 when the check on VIEWS at CORNER fails naming NAMED (a regexp).
proc area_fails {what views corner named} { return [fails_naming $what [area_cmd $views $corner] charz-area $named] }

proc write_file {path text} { set fh [open $path w]; puts -nonewline $fh $text; close $fh }

# The cell group of NAME in the Liberty FILE (tests/libread.tcl node, with its character range).
proc cell_group {file name} {
    foreach c [lib::groups [lib::parse_file $file] cell] { if {[lib::arg0 $c] eq $name} { return $c } }
    kuplet::die "[kuplet::rel $file]: no cell $name"
}
# The area attribute of NAME's cell group in FILE replaced by TEXT ("" removes it).
proc set_area {file name text} {
    set c [cell_group $file $name]
    foreach a [dict get $c body] {
        if {[dict get $a type] eq "simple" && [dict get $a name] eq "area"} {
            set t $lib::text
            write_file $file "[string range $t 0 [expr {[dict get $a s] - 1}]]$text[string range $t [expr {[dict get $a e] + 1}] end]"
            return
        }
    }
    kuplet::die "[kuplet::rel $file]: no area in cell $name"
}
# The area NAME's cell group in FILE states, as written.
proc lib_area {file name} { return [lib::attr [cell_group $file $name] area] }

# The GDS stream FILE with the XY of the one 81/4 BOUNDARY (or BOX) of the file passed through
# SCRIPT (a proc name: list of x y in database units -> new list), or its LAYER set to NEWLAYER.
# Walks the records itself (2-byte length, record type 0x08 BOUNDARY / 0x2d BOX, 0x0d LAYER,
# 0x0e DATATYPE / 0x2e BOXTYPE, 0x10 XY, 0x11 ENDEL), sharing nothing with tcl/gds.tcl.
proc gds_damage {file {xyproc ""} {newlayer ""}} {
    set fh [open $file rb]; set s [read $fh]; close $fh
    set pos 0; set n [string length $s]
    set el 0; set layer -1; set dt -1; set layerpos -1; set xypos -1; set hits {}
    while {$pos + 4 <= $n} {
        binary scan $s @${pos}Sucu len code
        if {$len < 4} break
        switch -- $code {
            8 - 45 { set el 1; set layer -1; set dt -1 }
            13 { binary scan $s @[expr {$pos + 4}]Su layer; set layerpos $pos }
            14 - 46 { binary scan $s @[expr {$pos + 4}]Su dt }
            16 { set xypos $pos; set xylen $len }
            17 { if {$el && $layer == 81 && $dt == 4} { lappend hits $layerpos $xypos $xylen }; set el 0 }
        }
        incr pos $len
    }
    if {[llength $hits] != 3} { kuplet::die "[kuplet::rel $file]: [expr {[llength $hits] / 3}] 81/4 shapes, not one" }
    lassign $hits lp xp xl
    if {$newlayer ne ""} {
        set s [string replace $s [expr {$lp + 4}] [expr {$lp + 5}] [binary format Su $newlayer]]
    } else {
        binary scan $s @[expr {$xp + 4}]I[expr {($xl - 4) / 4}] xy
        set s [string replace $s [expr {$xp + 4}] [expr {$xp + $xl - 1}] [binary format I* [$xyproc $xy]]]
    }
    set fh [open $file wb]; puts -nonewline $fh $s; close $fh
}
# every x at the box's right edge 1 database unit (1 nm) further right
proc wider_by_1 {xy} {
    set xs [lsort -integer [lmap {x y} $xy {set x}]]
    set right [lindex $xs end]
    return [concat {*}[lmap {x y} $xy {list [expr {$x == $right ? $x + 1 : $x}] $y}]]
}
proc cut_half {file} {
    set fh [open $file rb]; set s [read $fh]; close $fh
    set fh [open $file wb]; puts -nonewline $fh [string range $s 0 [expr {[string length $s] / 2}]]; close $fh
}

# One problem, naming CELL's TERM (a regexp after "CELL: ").
proc only {cell term} { return "^1 problem\\(s\\) \[^,\]*, first: [flow::name $cell]: $term" }

proc gate {cell} {
    set name [flow::name $cell]
    set corner [kuplet::corners typical]
    set lf [kuplet::libname $corner].lib
    set v [views_copy asis]
    set tol [lindex [as_committed $v $corner] 0]
    set a0 [lib_area [file join $v lib $lf] $name]
    # the limit, each side
    foreach {k f want} {1 1.2 1 1 0.8 0 -1 1.2 1 -1 0.8 0} {
        set a [format %.6f [expr {$a0 + $k * $f * $tol}]]
        set v [views_copy edge]
        set_area [file join $v lib $lf] $name "area : $a ;"
        expect "$name area $a ([expr {$k > 0 ? "+" : "-"}]$f x the limit $tol um2)" $want [area_fails "area $a" $v $corner [only $cell "Liberty area"]]
    }
    foreach f {4 0.1} {
        set v [views_copy x$f]
        set_area [file join $v lib $lf] $name [format "area : %.4f ;" [expr {$a0 * $f}]]
        expect "$name area x$f" 1 [area_fails "area x$f" $v $corner [only $cell "Liberty area"]]
    }
    # the LEF term alone: 1 nm wider, the Liberty's area its new product
    set v [views_copy lefwider]
    set lef [file join $v lef $name.lef]
    set t [kuplet::slurp $lef]
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} $t -> w h]} { kuplet::die "[kuplet::rel $lef]: no SIZE" }
    set w1 [format %.3f [expr {$w + 0.001}]]
    write_file $lef [regsub {SIZE [0-9.]+ BY} $t "SIZE $w1 BY"]
    set_area [file join $v lib $lf] $name [format "area : %.4f ;" [expr {$w1 * $h}]]
    expect "$name LEF SIZE $w1 x $h (the Liberty's area [format %.4f [expr {$w1 * $h}]])" 1 [area_fails "LEF 1 nm wider" $v $corner [only $cell "GDS areaid.standardc box"]]
    # the GDS term alone
    set v [views_copy gdswider]
    gds_damage [file join $v gds $name.gds] wider_by_1
    expect "$name GDS 81/4 box 1 nm wider" 1 [area_fails "GDS 1 nm wider" $v $corner [only $cell "GDS areaid.standardc box"]]
    # garbled and missing input
    set v [views_copy noarea]; set_area [file join $v lib $lf] $name ""
    expect "$name area removed" 1 [area_fails "area removed" $v $corner "$name: 0 area attributes"]
    set v [views_copy twoareas]; set_area [file join $v lib $lf] $name "area : $a0 ; area : $a0 ;"
    expect "$name area given twice" 1 [area_fails "area twice" $v $corner "$name: 2 area attributes"]
    set v [views_copy nan]; set_area [file join $v lib $lf] $name "area : ${a0}x ;"
    expect "$name area '${a0}x'" 1 [area_fails "area not a number" $v $corner "$name: area '${a0}x' is not a number"]
    set v [views_copy renamed]
    set f [file join $v lib $lf]
    write_file $f [string map [list "cell (\"$name\")" "cell (\"${name}x\")"] [kuplet::slurp $f]]
    expect "$name's cell group renamed ${name}x" 1 [area_fails "cell renamed" $v $corner "$name: no cell group|${name}x: not a cell"]
    set v [views_copy libhalf]; cut_half [file join $v lib $lf]
    expect "the Liberty cut in half" 1 [area_fails "Liberty cut" $v $corner ""]
    set v [views_copy nolib]; file delete [file join $v lib $lf]
    expect "no Liberty" 1 [area_fails "no Liberty" $v $corner "cannot read Liberty"]
    set v [views_copy nolef]; file delete [file join $v lef $name.lef]
    expect "no LEF of $name" 1 [area_fails "no LEF" $v $corner "$name: lefcheck: no LEF file"]
    set v [views_copy no81]; gds_damage [file join $v gds $name.gds] "" 82
    expect "the GDS of $name without its 81/4 shape (on 82/4)" 1 [area_fails "no 81/4" $v $corner "$name: .*no 81/4 shape"]
    set v [views_copy gdshalf]; cut_half [file join $v gds $name.gds]
    expect "the GDS of $name cut in half" 1 [area_fails "GDS cut" $v $corner "$name: .*truncated"]
    set v [views_copy nogds]; file delete [file join $v gds $name.gds]
    expect "no GDS of $name" 1 [area_fails "no GDS" $v $corner "$name: no GDS file"]
    done "the Liberty area check on $name, $corner"
}
# The check on the views VIEWS as committed at CORNER, which must pass: its own limit (um2), as it
# states it in its verdict ("within N um2"), and its output.
proc as_committed {views corner} {
    set rc [catch {exec {*}[area_cmd $views $corner] 2>@1} out]
    expect "the views as committed, $corner" 0 $rc
    if {![regexp {within ([0-9.eE+-]+) um2} $out -> t]} { flow::verdict 0 "the area check on the views as committed ($corner) states no limit: [lindex [split [string trim $out] \n] end]" }
    return [list $t $out]
}

# The case: rows {cell lefw lefh gdsw gdsh sites area}.
proc read_case {file} {
    if {![file readable $file]} { return -code error "no case file [kuplet::rel $file]" }
    lassign [kuplet::md_table [kuplet::slurp $file] cell] head table
    if {$head ne {cell {LEF SIZE (um)} {GDS boundary (um)} sites {area (um2)}}} { return -code error "no table | cell | LEF SIZE (um) | GDS boundary (um) | sites | area (um2) |" }
    set rows {}
    foreach c $table {
        if {![regexp {^kuplet__(\w+)$} [lindex $c 0] -> cell]} { return -code error "'[lindex $c 0]' is not a Kuplet cell (kuplet__CELL)" }
        if {![regexp {^([0-9.]+) x ([0-9.]+)$} [lindex $c 1] -> lw lh]} { return -code error "'[lindex $c 1]' is not W x H" }
        if {![regexp {^([0-9.]+) x ([0-9.]+)$} [lindex $c 2] -> gw gh]} { return -code error "'[lindex $c 2]' is not W x H" }
        if {![string is integer -strict [lindex $c 3]] || ![string is double -strict [lindex $c 4]]} { return -code error "'[lindex $c 3]', '[lindex $c 4]': not sites and an area" }
        lappend rows [dict create cell $cell lefw $lw lefh $lh gdsw $gw gdsh $gh sites [lindex $c 3] area [lindex $c 4]]
    }
    if {![llength $rows]} { return -code error "no row" }
    return $rows
}

proc case {casefile} {
    if {[catch {read_case $casefile} rows]} { flow::verdict 0 "[kuplet::rel $casefile]: $rows" }
    set corners [kuplet::corners]
    # the check on the views as committed, its limit and its reading of each GDS view
    set v [views_copy case]
    foreach corner $corners { lassign [as_committed $v $corner] tol seen($corner) }
    foreach r $rows {
        dict with r {}
        set name [flow::name $cell]
        if {$cell ni [kuplet::cells]} { flow::verdict 0 "the case names $cell, not a cell of the library ([join [kuplet::cells] {, }])" }
        set lef [flow::views lef $name.lef]
        set got [expr {[regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} [kuplet::slurp $lef] -> w h] ? "$w x $h" : "none"}]
        expect "[kuplet::rel $lef] SIZE $got, the case's $lefw x $lefh" 0 [expr {$got ne "$lefw x $lefh"}]
        foreach corner $corners {
            set a [lib_area [flow::views lib [kuplet::libname $corner].lib] $name]
            expect "$name $corner Liberty area $a, the case's $area" 0 [expr {![string is double -strict $a] || abs($a - $area) > $tol}]
            set g [expr {[regexp -line "^\\s*$name: .*GDS areaid.standardc \\(81/4\\) (\\S+) x (\\S+)\$" $seen($corner) -> gw1 gh1] ? "$gw1 x $gh1" : "none"}]
            expect "$name GDS box as the check read it ($corner) $g, the case's $gdsw x $gdsh" 0 [expr {$g eq "none" || abs($gw1 - $gdsw) > 0.0005 || abs($gh1 - $gdsh) > 0.0005}]
        }
        # the case's damages
        set v [views_copy x4-$cell]
        foreach corner $corners {
            set f [file join $v lib [kuplet::libname $corner].lib]
            set_area $f $name [format "area : %.4f ;" [expr {4 * [lib_area $f $name]}]]
        }
        foreach corner $corners {
            expect "$name x4 in every Liberty: $corner" 1 [area_fails "$name x4, $corner" $v $corner [only $cell "Liberty area"]]
        }
        set site [expr {$area / $sites}]
        foreach off $corners {
            set v [views_copy site-$cell-$off]
            set f [file join $v lib [kuplet::libname $off].lib]
            set a1 [format %.4f [expr {[lib_area $f $name] + $site}]]
            set_area $f $name "area : $a1 ;"
            foreach corner $corners {
                set want [expr {$corner eq $off}]
                expect "$name one site off ($a1) in the $off Liberty only: $corner" $want [area_fails "$name +1 site in $off, $corner" $v $corner [only $cell "Liberty area"]]
            }
        }
    }
    done "the area case [kuplet::rel $casefile] ([llength $rows] cells, [llength $corners] corners)"
}

set usage "usage: tclsh tests/lib_area.tcl gate CELL | case CASE.md"
switch -- [lindex $argv 0] {
    gate {
        if {[llength $argv] != 2} { kuplet::die $usage }
        set flow::step gate
        set flow::report [file join $scratch gate.rpt]
        kuplet::cell_dir [lindex $argv 1]
        gate [lindex $argv 1]
    }
    case {
        if {[llength $argv] != 2} { kuplet::die $usage }
        set flow::step case
        set flow::report [file join $scratch case.rpt]
        case [file normalize [lindex $argv 1]]
    }
    default { kuplet::die $usage }
}
