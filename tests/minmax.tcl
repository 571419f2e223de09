#!/usr/bin/env tclsh
# minmax.tcl -- every worst, least or greatest value the library judges, reports or writes to
# Liberty, and the independent bench's, picked the right way round; no simulation:
#   tclsh tests/minmax.tcl
# Each pick below is a procedure of the library (or of tests/libbench.tcl) fed unequal rows, in
# the order written and reversed: it must give the least (or greatest) row both times. The other
# end, or a different row in the two orders, fails naming the pick and the order.
# The check must bite, so every pick is run again in a child interpreter holding a copy of the
# library with that pick reversed (its patch below, a deliberate test bug applied to the proc's
# text in that interpreter only), and in one without the pick's procedure; both must fail. The
# library as sourced must pass every pick.
# Verdict: STEP minmax picks PASS|FAIL <secs>s <detail>.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [kuplet::root] tests tally.tcl]
set flow::step minmax; set flow::cell picks
set flow::report [file join [kuplet::build_root] minmax picks.rpt]

# what the steps source: the sizing loop brings sim, compare, charz, flow and kuplet
set sources [lmap f {tcl/size.tcl tcl/readme.tcl tests/libbench.tcl} {file join [kuplet::root] $f}]

# ---- the picks ----------------------------------------------------------------------------------
# pick NAME PROC {OLD NEW} ROWS WANT SCRIPT: SCRIPT (a body over the variable rows) calls PROC on
# ROWS and returns what it picked, which must be WANT in both orders. {OLD NEW}: the reversed copy
# replaces OLD (once in PROC's body) by NEW.
set picks {}
proc pick {name proc patch rows want script} { global picks; lappend picks [dict create name $name proc $proc patch $patch rows $rows want $want script $script] }

# the helpers every pick of the library goes through; the least and the greatest each next to a
# value one part in a million from it (just past: a pick that rounds or compares with a tolerance
# gives the wrong row in one order)
pick "kuplet::least: least of pairs" kuplet::least {{[lindex $p 0] < [lindex $w 0]} {[lindex $p 0] > [lindex $w 0]}} \
    {{0.30 a} {0.1000001 b} {0.10 c} {0.20 d}} c {kuplet::least $rows}
pick "kuplet::greatest: greatest of pairs" kuplet::greatest {{[lindex $p 0] > [lindex $w 0]} {[lindex $p 0] < [lindex $w 0]}} \
    {{0.30 a} {0.10 b} {0.2999997 c} {0.20 d}} a {kuplet::greatest $rows}

# sim step: the flip margin of a corner, the least over the vectors (rows: shared/cases/c-minmax, ss)
set flips {
    {vec 00 out Y vm 0.7301 vn 0.0736 margin 0.6565}
    {vec 01 out Y vm 0.7301 vn 0.1436 margin 0.5865}
    {vec 10 out Y vm 0.7301 vn 0.1487 margin 0.5814}
    {vec 11 out X vm 0.7300 vn 0.2869 margin 0.4431}
}
pick "sim: flip margin of a corner (least over vectors)" bench::least_flip {kuplet::least kuplet::greatest} \
    $flips 11 {dict get [bench::least_flip $rows] vec}
# sim step: worst VOH / VOL margin (least), rows {margin(mV) corner out vector level}
pick "sim: worst swing margin (least)" bench::least_swing {kuplet::least kuplet::greatest} \
    {{80.0 ss Y 10 1.6} {35.5 tt X 01 1.745} {52.1 ff X 11 1.9}} 35.5 {lindex [bench::least_swing $rows] 0}
# sim and compare: a timing group's delay, the worst (greatest) over its contexts
pick "sim/compare: delay of a timing group (greatest over contexts)" bench::arcs {kuplet::greatest kuplet::least} \
    {{in A out X edge rise sense positive_unate side B=1 delay 1.9e-10}
     {in A out X edge rise sense positive_unate side C=1 delay 2.4e-10}
     {in A out X edge rise sense positive_unate side D=1 delay 2.1e-10}} 2.4e-10 {dict get [bench::arcs $rows] A-X/rise}

# the sizing loop: worst flip margin, worst swing, worst ratio, and what a refusal names
pick "size: worst flip margin (least)" size::worst_flip {{bench::least_flip $rows} {kuplet::greatest [lmap r $rows {list [dict get $r margin] $r}]}} \
    $flips 11 {lindex [size::worst_flip [dict create flip [dict create ss $rows]] ss] 1}
pick "size: worst swing margin (least)" size::worst_swing {kuplet::least kuplet::greatest} \
    {{swing ss/X/11 1.580 1 1.60 0.05} {swing tt/X/00 0.050 0 1.80 0.05} {swing ss/Y/10 1.590 1 1.60 0.05}} tt/X/00 \
    {lindex [size::worst_swing [dict create swing $rows]] 1 1}
pick "size: worst delay ratio of an output (greatest)" size::worst_ratio {kuplet::greatest kuplet::least} \
    {{tt A-X/rise 1.9e-10 1.0e-10} {ss A-X/fall 4.0e-10 1.6e-10} {tt A-X/fall 2.7e-10 1.2e-10}} {ss {A-X fall}} {
        set fig [dict create arcs [dict create tt {} ss {}]]; set kit [dict create tt {} ss {}]
        foreach r $rows { lassign $r c key d k; dict set fig arcs $c $key $d; dict set kit $c $key $k }
        lrange [size::worst_ratio $fig $kit X] 1 2
    }
set judge_script {
    set fig [dict create stage done flip [dict create ss {}] swing {} arcs [dict create tt {} ss {}]]
    dict set fig [lindex $rows 0 0] [expr {[lindex $rows 0 0] eq "flip" ? [dict create ss [lmap r $rows {lindex $r 1}]] : [lmap r $rows {lindex $r 1}]}]
    set fails [size::judge $fig [dict create arcs [dict create tt {} ss {}]] {} [dict create flipmargin 0.1]]
    if {[llength $fails] != 1} { error "[llength $fails] refusals: $fails" }
    regexp -inline {inputs \w+|\w+ \w+ at \S+} [lindex $fails 0]
}
pick "size: the flip margin a refusal names (least)" size::judge {{bench::least_flip $bad} {kuplet::greatest [lmap r $bad {list [dict get $r margin] $r}]}} \
    {{flip {vec 01 out Y vm 0.73 vn 0.70 margin 0.03}} {flip {vec 11 out X vm 0.73 vn 0.71 margin 0.02}} {flip {vec 10 out Y vm 0.73 vn 0.68 margin 0.05}} {flip {vec 00 out Y vm 0.73 vn 0.10 margin 0.63}}} \
    {{inputs 11}} $judge_script
pick "size: the swing a refusal names (farthest outside)" size::worst_swing {kuplet::least kuplet::greatest} \
    {{swing {swing ss/X/11 1.45 1 1.60 0.05}} {swing {swing tt/X/00 0.15 0 1.80 0.05}} {swing {swing ss/Y/10 1.59 1 1.60 0.05}}} \
    {{ss X at 11}} $judge_script
pick "size: the slowest arc a refusal names first (greatest excess)" size::worst_first {-decreasing -increasing} \
    {{0.10 a} {0.35 b} {0.20 c}} b {lindex [size::worst_first $rows] 0}

# the characterizer: max_capacitance (written to Liberty), its limits check, its leakage check
pick "charz: max_capacitance (least crossing of max_transition)" charz::maxcap {{kuplet::least [lmap c $cands} {kuplet::greatest [lmap c $cands}} \
    {{{in A out X} {{0.05 0.20 0.80 1.60} {0.10 0.30 0.90 1.70}}}
     {{in B out X} {{0.05 0.50 1.70 2.50} {0.10 0.60 1.80 2.60}}}
     {{in C out X} {{0.05 0.25 1.00 1.90} {0.10 0.35 1.10 2.00}}}} {rise_transition of B->X at slew 0.5} {
        set ch [dict create info {name kuplet__test} loads {0.0005 0.01 0.05 0.1} slews {0.01 0.5} arcs {} tables {}]
        set a 0
        foreach r $rows {
            lassign $r arc tr
            dict lappend ch arcs $arc
            dict set ch tables $a [dict create rise_transition $tr fall_transition {{0.04 0.1 0.2 0.3} {0.05 0.1 0.2 0.3}}]
            incr a
        }
        lindex [charz::maxcap $ch X 1.5 1.0] 1
    }
pick "charz limits: the row closest to max_transition (least margin)" charz::closest {kuplet::least kuplet::greatest} \
    {{0.30 a} {0.02 b} {0.11 c}} b {charz::closest $rows}
pick "charz limits: the shortest load axis (least last load)" charz::axis_end {kuplet::least kuplet::greatest} \
    {0.2 0.1 0.4} 0.1 {charz::axis_end $rows}
pick "charz leakcheck: worst leakage deviation (greatest magnitude)" charz::worst_dev {kuplet::greatest kuplet::least} \
    {0.004 -0.015 0.011} -0.015 {charz::worst_dev $rows}

# the kit comparison report's worst miss, the README's worst ratio per output
pick "compare: the report's worst miss (greatest ratio)" compare::worst {kuplet::greatest kuplet::least} \
    {{a/delay/tt 0 x 1 1 1.50} {b/delay/ss 0 x 1 1 2.90} {c/delay/tt 0 x 1 1 1.20}} b/delay/ss {lindex [compare::worst $rows] 0}
pick "readme: worst delay ratio of each output (greatest)" readme::worst_per_output {kuplet::greatest kuplet::least} \
    {{X 1.20 {tt A-X rise}} {Y 0.95 {tt A-Y rise}} {X 2.51 {ss A-X fall}} {Y 1.10 {ss A-Y fall}} {X 1.70 {ss A-X rise}}} \
    {{2.51 {ss A-X fall}} {1.10 {ss A-Y fall}}} {set w [readme::worst_per_output $rows]; list [dict get $w X] [dict get $w Y]}
pick "readme: a cell's notes, worst arc of each output at a corner, with its kit cell (greatest)" readme::worst_per_output {kuplet::greatest kuplet::least} \
    {{X 1.20 {A-X rise} and2_1} {Y 3.78 {A-Y fall} nand2_1} {X 1.69 {A-X fall} and2_1} {Y 1.10 {A-Y rise} nand2_1}} \
    {{1.69 {A-X fall} and2_1} {3.78 {A-Y fall} nand2_1}} {set w [readme::worst_per_output $rows]; list [dict get $w X] [dict get $w Y]}

# the independent bench (its own picks, no code shared with the library's)
pick "libbench: its own greatest of pairs" lb::largest {-decreasing -increasing} \
    {{1 a} {3 b} {2.999997 c} {2 d}} b {lb::largest $rows}
pick "libbench: delay or transition over its contexts (greatest)" lb::worst_context {{list $v $v} {list [expr {-$v}] $v}} \
    {2.1e-10 2.6e-10 1.9e-10} 2.6e-10 {lb::worst_context $rows}
pick "libbench: slow corner's twin ratio nearest the rule (least)" lb::twin_nearest {{-$sense *} {$sense *}} \
    {{1.10 a} {1.32 b} {1.05 c}} c {lindex [lb::twin_nearest 1 $rows] 1}
pick "libbench: fast corner's twin ratio nearest the rule (greatest)" lb::twin_nearest {{-$sense *} {$sense *}} \
    {{0.80 a} {0.91 b} {0.75 c}} b {lindex [lb::twin_nearest -1 $rows] 1}
# the range a report's energy ratio may take: the least and the greatest of ours / kit sum over both
# within their limits (2 % + 0.1 fJ): 10 and 5 fJ give 9.7/5.2 to 10.3/4.8; -10 and 5 give
# -10.3/4.8 to -9.7/5.2 (the least and the greatest come from other corners of the box); each row
# is one call, which the script sorts, as the pick is inside the call
pick "libbench: an energy ratio's range (least and greatest of ours / kit sum within their limits)" lb::ratio_range \
    {{[tcl::mathfunc::min {*}$rs] [tcl::mathfunc::max {*}$rs]} {[tcl::mathfunc::max {*}$rs] [tcl::mathfunc::min {*}$rs]}} \
    {{10.0 5.0} {-10.0 5.0}} {{-2.145833 -1.865385} {1.865385 2.145833}} \
    {lmap r [lsort -real -index 0 $rows] { lmap x [lb::ratio_range {*}$r] { format %.6f $x } }}
pick "libbench: worst entry of a kind (greatest deviation over its limit)" lb::summary {{largest $pairs} {largest [lmap p $pairs {list [expr {-[lindex $p 0]}] [lindex $p 1]}]}} \
    {{kind delay ok 1 dev 0.002 lim 0.01 where a} {kind delay ok 1 dev -0.008 lim 0.01 where b} {kind delay ok 1 dev 0.005 lim 0.01 where c}} b \
    {set lb::entries $rows; dict get [lindex [lb::summary] 0] delay where}

# ---- running them -------------------------------------------------------------------------------
# A child interpreter with the library sourced; PLANT: "" (as sourced), {PROC OLD NEW} (OLD
# replaced once in PROC's body), {PROC} (PROC deleted).
proc library {plant} {
    global sources
    set i [interp create]
    foreach f $sources { $i eval [list source $f] }
    if {[llength $plant] == 3} {
        lassign $plant p old new
        set body [$i eval [list info body $p]]
        set n [expr {([string length $body] - [string length [string map [list $old ""] $body]]) / [string length $old]}]
        if {$n != 1} { interp delete $i; return -code error "the patch of $p finds '$old' $n times in its body, not once" }
        set argl [lmap a [$i eval [list info args $p]] { expr {[$i eval [list info default $p $a d]] ? [list $a [$i eval {set d}]] : $a} }]
        $i eval [list proc ::$p $argl [string map [list $old $new] $body]]
    } elseif {[llength $plant] == 1} {
        $i eval [list rename ::[lindex $plant 0] {}]
    }
    return $i
}

# The failures of pick PK in interpreter I: "" when it gives WANT in both orders.
proc failures {i pk} {
    set fails {}
    foreach {order rows} [list "as written" [dict get $pk rows] reversed [lreverse [dict get $pk rows]]] {
        if {[catch {$i eval [list apply [list rows [dict get $pk script]] $rows]} got]} {
            lappend fails "$order: cannot run: [lindex [split $got \n] 0]"
        } elseif {$got ne [dict get $pk want]} {
            lappend fails "$order: gave '$got', must be '[dict get $pk want]'"
        }
    }
    return $fails
}

set clean [library {}]
set n 0
foreach pk $picks {
    incr n
    set name [dict get $pk name]
    set fails [failures $clean $pk]
    foreach f $fails { flow::note "$name: $f" }
    expect "$name, as sourced" 0 [expr {[llength $fails] > 0}]
    foreach {what plant} [list "reversed ([dict get $pk proc]: '[lindex [dict get $pk patch] 0]' -> '[lindex [dict get $pk patch] 1]')" \
                              [concat [list [dict get $pk proc]] [dict get $pk patch]] \
                              "without [dict get $pk proc]" [list [dict get $pk proc]]] {
        if {[catch {library $plant} i]} {
            flow::note "$name, $what: $i"
            expect "$name, $what (copy not made)" 1 0
            continue
        }
        set fails [failures $i $pk]
        interp delete $i
        foreach f $fails { flow::note "$name, $what: $f" }
        expect "$name, $what" 1 [expr {[llength $fails] > 0}]
    }
}
interp delete $clean
if {!$ok} {
    set wrong [lsearch -all -inline -glob $detail "*(WRONG)"]
    flow::verdict 0 "[llength $wrong] of [llength $detail] cases of $n picks wrong: [join $wrong {; }]"
}
flow::verdict 1 "$n picks fed unequal rows both ways give the least / greatest; each reversed, and each without its procedure, fails"
