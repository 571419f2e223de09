#!/usr/bin/env tclsh
# verilog_delays.tcl -- the Verilog model's specify delays read a second way: against the Liberty
# they claim to come from, by a reader that shares no code with their writer (tcl/charz.tcl
# verilog). It parses the model's specify blocks itself and reads the Liberty with the tests' own
# reader (tests/libread.tcl); it sources nothing of the characterizer.
#   tclsh tests/verilog_delays.tcl MODEL.v TT.lib [--tag NAME]
# What it holds the model to (its header's claim, IEEE 1364 path delays):
#   - every specify path '[if (COND)] (IN +=> OUT) = (R, F);' (-=> negative, => non_unate) is the
#     one timing group of the same cell with pin OUT, related_pin IN, the path's sense and a 'when'
#     with the same truth table as COND (a path without 'if' is a group without 'when'); every
#     timing group of the Liberty has its path;
#   - R (the output's rise, the first of the two) is that group's cell_rise and F its cell_fall,
#     at the reference point: the middle of the slew axis and the middle of the load axis
#     (0-based index (n-1)/2, whichever of index_1 and index_2 each axis is), which the model's
#     header must name; one value alone stands for both;
#   - the two numbers are equal once both are in seconds (the model's `timescale unit, the
#     Liberty's time_unit): the model copies the Liberty's printed value, nothing is rounded;
#   - the header names the Liberty under check as its source.
# Ends with 'STEP verilog-delays TAG PASS|FAIL <secs>s <detail>', the detail naming every path that
# differs (first ones) and their count: "K of N paths differ". The full report (every path, its
# group, its two values and the Liberty's) goes to build/verilog_delays/TAG.rpt. Anything it cannot
# read (a statement of a specify block it does not parse, a table without the two axes, a 'when' it
# cannot evaluate, a missing file) is a FAIL.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [file dirname [info script]] libread.tcl]

namespace eval vd {
    # seconds per unit
    variable units {s 1.0 ms 1e-3 us 1e-6 ns 1e-9 ps 1e-12 fs 1e-15}
    # specify polarity -> Liberty timing_sense
    variable senses {+ positive_unate - negative_unate {} non_unate}
}

proc vd::fail {msg} { flow::verdict 0 $msg }

# "1ns", "1 ns", "10ps" -> seconds
proc vd::unit {str what} {
    variable units
    if {![regexp {^\s*"?\s*(1|10|100)\s*(s|ms|us|ns|ps|fs)\s*"?\s*$} $str -> n u]} { fail "$what '$str' is not a time unit" }
    return [expr {$n * [dict get $units $u]}]
}

# ---- Verilog conditions: IEEE 1364 precedence (high to low): unary ! ~, &, ^ ~^ ^~, |, &&, || ----
# Compiled to a Tcl expression over the array v (v(PIN) = 0/1).
proc vd::vcompile {str pins} {
    set ::vd::toks [regexp -all -inline {1'b[01]|[A-Za-z_][A-Za-z0-9_]*|&&|\|\||~\^|\^~|[!~&|^()]|\S} $str]
    set ::vd::at 0; set ::vd::pins $pins
    set e [v_lor]
    if {$::vd::at < [llength $::vd::toks]} { error "unexpected '[lindex $::vd::toks $::vd::at]'" }
    return $e
}
proc vd::peek {} { return [lindex $::vd::toks $::vd::at] }
proc vd::binary {ops next op} {
    set e [$next]
    while {[peek] in $ops} {
        set t [peek]; incr ::vd::at
        set r [$next]
        set e [expr {$t in {~^ ^~} ? "(!($e ^ $r))" : "($e $op $r)"}]
    }
    return $e
}
proc vd::v_lor {}  { binary {||} v_land || }
proc vd::v_land {} { binary {&&} v_or && }
proc vd::v_or {}   { binary {|} v_xor || }
proc vd::v_xor {}  { binary {^ ~^ ^~} v_and ^ }
proc vd::v_and {}  { binary {&} v_unary && }
proc vd::v_unary {} {
    if {[peek] in {! ~}} { incr ::vd::at; return "(![v_unary])" }
    set t [peek]; incr ::vd::at
    if {$t eq "("} {
        set e [v_lor]
        if {[peek] ne ")"} { error "')' missing" }
        incr ::vd::at
        return $e
    }
    if {$t in {1'b0 1'b1}} { return [string index $t end] }
    if {[regexp {^[A-Za-z_]} $t]} {
        if {$t ni $::vd::pins} { error "'$t' is not an input of the cell ([join $::vd::pins {, }])" }
        return "\$v($t)"
    }
    if {$t eq ""} { error "ends early" }
    error "unexpected '$t'"
}
proc vd::veval {e assign} {
    array set v $assign
    return [expr "($e) ? 1 : 0"]
}

# truth table (a list of 0/1 over every assignment of PINS, lib::vectors' order) of a compiled
# expression, with EVAL the evaluator of its language; "" is true everywhere
proc vd::truth {e eval pins} {
    return [lmap a [lib::vectors $pins] { expr {$e eq "" ? 1 : [$eval $e $a]} }]
}

# ---- the model --------------------------------------------------------------------------------
# A statement of a specify block: {cond in pol out delays} or an error
proc vd::path {stmt} {
    set s [string trim $stmt]
    set cond ""
    if {[regexp {^if\s*\(} $s]} {
        set open [string first ( $s]
        set depth 0
        for {set i $open} {$i < [string length $s]} {incr i} {
            set ch [string index $s $i]
            if {$ch eq "("} { incr depth } elseif {$ch eq ")"} { incr depth -1; if {$depth == 0} break }
        }
        if {$depth != 0} { error "the condition's parentheses do not close" }
        set cond [string trim [string range $s [expr {$open + 1}] [expr {$i - 1}]]]
        if {$cond eq ""} { error "an empty condition" }
        set s [string trim [string range $s [expr {$i + 1}] end]]
    }
    if {![regexp {^\(\s*([A-Za-z_][A-Za-z0-9_]*)\s*([+-]?)=>\s*([A-Za-z_][A-Za-z0-9_]*)\s*\)\s*=\s*\(([^()]*)\)$} $s -> in pol out dl]} {
        error "not a parallel path with a delay list"
    }
    set d [lmap x [split $dl ,] { string trim $x }]
    if {[llength $d] ni {1 2}} { error "[llength $d] delays (one, or rise and fall, are read)" }
    foreach x $d {
        if {![regexp {^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $x]} { error "delay '$x' is not a single number" }
    }
    if {[llength $d] == 1} { lappend d [lindex $d 0] }
    return [list $cond $in $pol $out $d]
}

# the text between each keyword OPEN and the next CLOSE (whole words), as a flat list {- text ...};
# an OPEN inside one, or one that is not closed, is an error naming WHERE
proc vd::blocks {t open close where} {
    set out {}
    set at 0
    while {[regexp -indices -start $at "\\m(${open}|${close})\\M" $t m]} {
        set w [string range $t {*}$m]
        if {$w eq $close} { fail "$where: $close without $open" }
        if {![regexp -indices -start [expr {[lindex $m 1] + 1}] "\\m(${open}|${close})\\M" $t e] || [string range $t {*}$e] ne $close} {
            fail "$where: $open without $close"
        }
        lappend out - [string range $t [expr {[lindex $m 1] + 1}] [expr {[lindex $e 0] - 1}]]
        set at [expr {[lindex $e 1] + 1}]
    }
    return $out
}

# the model file -> dict: unit, source (the Liberty its header names), ref {i1 i2} (the header's
# reference indices), modules: name -> list of paths (each {cond in pol out {rise fall} text})
proc vd::read_model {path} {
    if {![file readable $path]} { fail "[kuplet::rel $path]: no such model" }
    set raw [kuplet::slurp $path]
    set m [dict create]
    if {![regexp {written by \S+ from (\S+?)\.?\s*$} [lindex [regexp -line -inline {^//.*written by.*$} $raw] 0] -> src]} {
        fail "[file tail $path]: its header does not name the Liberty it was written from"
    }
    dict set m source $src
    if {![regexp -line {^//.*cell_rise/cell_fall tables at index_1\[(\d+)\] x index_2\[(\d+)\]} $raw -> i1 i2]} {
        fail "[file tail $path]: its header does not name the table point its delays are read at (index_1\[i\] x index_2\[j\])"
    }
    dict set m ref [list $i1 $i2]
    set ts [regexp -all -inline {`timescale\s+([0-9]+\s*[a-z]+)\s*/} $raw]
    if {[llength $ts] != 2} { fail "[file tail $path]: [expr {[llength $ts] / 2}] `timescale lines (one is read)" }
    dict set m unit [unit [lindex $ts 1] "[file tail $path]: `timescale"]
    # comments out (a comment's 'specify' or ';' is not code)
    regsub -all {/\*.*?\*/} $raw " " t
    regsub -all -line {//.*$} $t "" t
    set mods [dict create]
    foreach {- body} [blocks $t module endmodule [file tail $path]] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)} $body -> name]} { fail "[file tail $path]: a module without a name" }
        if {[dict exists $mods $name]} { fail "[file tail $path]: module $name twice" }
        set paths {}
        foreach {- sp} [blocks $body specify endspecify $name] {
            set stmts [split $sp ";"]
            if {[string trim [lindex $stmts end]] ne ""} { fail "$name: specify text after its last ';': '[string trim [lindex $stmts end]]'" }
            foreach st [lrange $stmts 0 end-1] {
                if {[catch {set p [path $st]} err]} { fail "$name: specify statement '[string trim $st]': $err" }
                # the path named without its delays: "if ((B)) (A -=> X)"
                lappend p [regsub {\s*=\s*\([^()]*\)$} [regsub -all {\s+} [string trim $st] " "] ""]
                lappend paths $p
            }
        }
        dict set mods $name $paths
    }
    if {![dict size $mods]} { fail "[file tail $path]: no module" }
    dict set m modules $mods
    return $m
}

# ---- the Liberty ------------------------------------------------------------------------------
# index along one axis: the middle, 0-based (n-1)/2
proc vd::middle {n} { return [expr {($n - 1) / 2}] }

# a cell_rise/cell_fall group -> {value i1 i2}: the value at the middle of each axis. The axes must
# be an input slew and an output load, in either order; the middle of both is the same point.
proc vd::refvalue {libnode tnode what} {
    if {[catch {set tb [lib::table $libnode $tnode $what]} err]} { fail $err }
    set vars [dict get $tb vars]
    set want {input_net_transition total_output_net_capacitance}
    if {$vars ne $want && $vars ne [lreverse $want]} {
        fail "$what: template [dict get $tb tmpl] has axes {$vars}, not an input slew and an output load"
    }
    set i1 [middle [llength [dict get $tb idx1]]]; set i2 [middle [llength [dict get $tb idx2]]]
    return [list [lindex [dict get $tb values] $i1 $i2] $i1 $i2]
}

# the Liberty -> dict: unit, cells: name -> {inputs {..} groups {{out in sense whenstr truth rise fall i1 i2} ...}}
proc vd::read_lib {path} {
    if {![file readable $path]} { fail "[kuplet::rel $path]: no such Liberty" }
    set ln [lib::parse_file $path]
    set tu [lib::attr $ln time_unit]
    if {$tu eq ""} { fail "[file tail $path]: no time_unit" }
    set L [dict create unit [unit $tu "[file tail $path]: time_unit"] cells [dict create]]
    foreach c [lib::groups $ln cell] {
        set cn [lib::arg0 $c]
        foreach k {bus bundle} { if {[llength [lib::groups $c $k]]} { fail "$cn: a $k group (pins only are read)" } }
        set inputs {}
        foreach p [lib::groups $c pin] {
            if {[lib::attr $p direction] eq "input"} { lappend inputs [lib::arg0 $p] }
        }
        set groups {}
        foreach p [lib::groups $c pin] {
            set o [lib::arg0 $p]
            foreach tg [lib::groups $p timing] {
                set rel [lib::attr $tg related_pin]
                set sense [lib::attr $tg timing_sense]
                set type [lib::attr $tg timing_type combinational]
                set w [lib::attr $tg when]
                if {$type ne "combinational"} { fail "$cn pin $o related_pin $rel: timing_type $type (combinational paths only are read)" }
                if {$sense ni {positive_unate negative_unate non_unate}} { fail "$cn pin $o related_pin $rel: timing_sense '$sense'" }
                if {[catch {set truth [truth [expr {$w eq "" ? "" : [lib::fcompile $w $inputs]}] lib::feval $inputs]} err]} {
                    fail "$cn pin $o related_pin $rel: when: $err"
                }
                set vals {}
                foreach t {cell_rise cell_fall} {
                    set tn [lib::groups $tg $t]
                    if {[llength $tn] != 1} { fail "$cn pin $o related_pin $rel $sense: [llength $tn] $t tables" }
                    lappend vals [refvalue $ln [lindex $tn 0] "$cn pin $o related_pin $rel $sense $t"]
                }
                foreach r [split $rel] {
                    if {$r eq ""} continue
                    lappend groups [list $o $r $sense $w $truth {*}$vals]
                }
            }
        }
        dict set L cells $cn [dict create inputs $inputs groups $groups]
    }
    if {![dict size [dict get $L cells]]} { fail "[file tail $path]: no cell" }
    return $L
}

# ---- the comparison ---------------------------------------------------------------------------
proc vd::check {model libpath tag} {
    variable senses
    set M [read_model $model]
    set L [read_lib $libpath]
    if {[dict get $M source] ne [file tail $libpath]} {
        fail "[file tail $model] says it was written from [dict get $M source], not [file tail $libpath]"
    }
    set scale [expr {[dict get $M unit] / [dict get $L unit]}]
    set rpt {}; set bad {}; set orphans {}; set npath 0; set nval 0; set nvbad 0
    set mods [dict get $M modules]
    dict for {cn cell} [dict get $L cells] {
        if {![dict exists $mods $cn]} { lappend orphans "$cn: no module"; lappend rpt "$cn: no module" }
    }
    dict for {mn paths} $mods {
        if {![dict exists $L cells $mn]} { lappend bad "module $mn: no Liberty cell"; lappend rpt "module $mn: no Liberty cell"; continue }
        set cell [dict get $L cells $mn]
        set inputs [dict get $cell inputs]
        set groups [dict get $cell groups]
        set used {}
        foreach p $paths {
            lassign $p cond in pol out d text
            incr npath
            set name "$mn: $text"
            if {[catch {set truth [truth [expr {$cond eq "" ? "" : [vcompile $cond $inputs]}] vd::veval $inputs]} err]} {
                fail "$name: condition '$cond': $err"
            }
            set sense [dict get $senses $pol]
            set hits {}
            set k 0
            foreach g $groups {
                lassign $g o r s w gt
                if {$o eq $out && $r eq $in && $s eq $sense && $gt eq $truth} { lappend hits $k }
                incr k
            }
            if {[llength $hits] != 1} {
                set why [expr {[llength $hits] ? "[llength $hits] timing groups" : "no timing group"} ]
                lappend bad "$name ($why of pin $out, related_pin $in, $sense, with a when equal to [expr {$cond eq "" ? "none" : "'$cond'"}])"
                lappend rpt "$name: $why matches"
                continue
            }
            set k [lindex $hits 0]
            if {$k in $used} { lappend bad "$name (its timing group has another path)"; lappend rpt "$name: its group has another path"; continue }
            lappend used $k
            lassign [lindex $groups $k] o r s w gt rise fall
            set diffs {}
            foreach edge {rise fall} v $d lv [list $rise $fall] {
                lassign $lv x i1 i2
                incr nval
                set same [expr {abs($v * $scale - $x) <= 1e-9 * max(abs($x), 1e-30)}]
                lappend rpt [format "%-48s %-4s model %-9s Liberty cell_%s\[%d\]\[%d\] %-9.6g %s" $name $edge $v $edge $i1 $i2 $x [expr {$same ? "equal" : "DIFFERS"}]]
                if {!$same} { lappend diffs "$edge $v, Liberty cell_$edge $x"; incr nvbad }
                set ref [list $i1 $i2]
                if {$ref ne [dict get $M ref]} {
                    fail "$name: the header's point index_1\[[lindex [dict get $M ref] 0]\] x index_2\[[lindex [dict get $M ref] 1]\] is not the middle slew and load of its table (\[$i1\]\[$i2\])"
                }
            }
            if {[llength $diffs]} { lappend bad "$name ([join $diffs {; }])" }
        }
        set k 0
        foreach g $groups {
            if {$k ni $used} {
                lassign $g o r s w
                lappend orphans "$mn: pin $o, related_pin $r, $s[expr {$w ne "" ? ", when '$w'" : ""}]"
                lappend rpt "$mn: pin $o related_pin $r $s when '$w': no path"
            }
            incr k
        }
    }
    set flow::notes $rpt
    if {$npath == 0} { fail "[file tail $model]: no specify path" }
    set why {}
    if {[llength $bad] || [llength $orphans]} {
        set why "[llength $bad] of $npath paths differ from [file tail $libpath] ($nvbad of $nval values compared)"
        if {[llength $bad]} { append why ": [join [lrange $bad 0 5] {; }][expr {[llength $bad] > 6 ? "; ..." : ""}]" }
        if {[llength $orphans]} {
            append why "; [llength $orphans] timing group[expr {[llength $orphans] > 1 ? "s have" : " has"}] no path: [join [lrange $orphans 0 3] {; }][expr {[llength $orphans] > 4 ? "; ..." : ""}]"
        }
        flow::verdict 0 $why
    }
    flow::verdict 1 "0 of $npath paths differ: $nval values equal to cell_rise/cell_fall of their timing groups at the middle slew and load of [file tail $libpath]"
}

set usage "usage: tclsh tests/verilog_delays.tcl MODEL.v TT.lib \[--tag NAME\]"
lassign $argv model libpath
set tag model
if {[llength $argv] == 4 && [lindex $argv 2] eq "--tag"} {
    set tag [lindex $argv 3]
} elseif {[llength $argv] != 2} {
    kuplet::die $usage
}
set flow::step verilog-delays
set flow::cell $tag
set flow::report [file join [kuplet::build_root] verilog_delays $tag.rpt]
vd::check $model $libpath $tag
