#!/usr/bin/env tclsh
# libbench.tcl -- an independent bench for the Liberty files (issue 6, part 2).
#
#   tclsh tests/libbench.tcl check CORNER LIB.lib CELL [--twin TT.lib] [--plant KIND] [--tag NAME] [--reuse CACHE] [--keep] [--static]
#   tclsh tests/libbench.tcl edge CORNER LIB.lib CELL [--twin TT.lib] [--reuse CACHE | --fresh]
#   tclsh tests/libbench.tcl plant KIND IN.lib OUT.lib [--from TT.lib] [--cell CELL] [--at WHERE]
#   tclsh tests/libbench.tcl report CELL [--corner CORNER|all] [--md COPY.md] [--plant factor2|risefall|sensemerge|senseworst|energyhalf] [--reuse CACHE] [--edge] [--keep]
#
# It shares no code with the characterizer: it sources only tcl/kuplet.tcl (paths, the corners of
# spec.tcl, cell metadata, logging, atomic writes), tests/libread.tcl (a Liberty tokenizer and
# reader of the tests' own, which tests/verilog_delays.tcl uses too) and tests/report_rows.tcl (the
# kit comparison report's delay rows and energy tables, as the tests read them); its worst values
# are its own picks (lb::largest), not the library's kuplet::least/greatest. It reads the Liberty,
# writes its own ngspice deck (every cell context is its own fixture: own supply sources, PWL input
# written for this run, own load; all fixtures of a cell and corner in ONE deck, models loaded once:
# one `op` at gmin 1e-15 for the DC truth table and leakage, then one `tran`), dumps the raw waveforms with
# `wrdata` and measures everything in Tcl: threshold crossings by a cubic through the four nearest
# time points (linear bracket, bisection), charges by trapezoids over the simulator's own points.
# The conventions it implements (its own, lb::conv) are the ones the Liberty header states and its
# attributes must declare (slew 20-80 % of a 0-100 % ramp of s/0.6, delay 50/50, derate 1.0,
# process 1.0; lb::declared), internal energy = VDD x (VPWR+VPB) charge over the settled edge minus
# C_load*VDD^2 on an output rise, divided among the outputs that switch; input energy when no output
# switches; input capacitance = pin charge / VDD; leakage = DC supply current x VDD at gmin 1e-15).
#
# check: every timing group (cell_rise, cell_fall, rise_transition, fall_transition at the four
#   corners of each table and its middle point), every output internal_power group (same points),
#   every input internal_power group (first, middle and last slew), pin capacitances, leakage per
#   'when' and cell_leakage_power, the timing_sense of every group (from the simulated edge
#   directions), every output function (DC truth table over all input vectors); with --twin, every
#   delay (cell_rise, cell_fall) of a slow corner's file (ss) must be larger than its typical twin's
#   (tt) at the same index, of a fast corner's (ff) smaller (the corner's speed in spec.tcl); output
#   transitions need not follow the corner (see lb::twin_check) and are held to the simulation.
#   Ends with one line 'STEP libbench CELL/CORNER PASS|FAIL <secs>s <detail>'; the full report (every
#   point: table, simulated, deviation, tolerance) goes to build/libbench/CELL_CORNER[_TAG].rpt.
#   A check that simulates leaves its measurements in build/libbench/cache/CELL_CORNER[_TAG].meas,
#   keyed by what was simulated: the whole deck text (corner, models, temperature, supply, the R+C
#   netlist's path, every fixture with its ramp and load, the timing), the netlist's SHA-256, the
#   ngspice binary and the measurement code. --reuse CACHE judges from it instead of simulating, and
#   only if the deck this Liberty asks for is the cached one line for line and the rest unchanged
#   (else one line, nothing judged): the same measurements, so exactly the fresh run's verdict.
# edge: the limits of every tolerance. Judges the Liberty from its check's cache (default the name the
#   check used: build/libbench/cache/CELL_CORNER.meas for a views/lib file; missing: one line, no
#   simulation; --fresh simulates once instead), then for each entry type (delay, transition, power,
#   inpower, cap, leakage) takes one checked point (the one nearest its limit; leakage: the smallest
#   state, with cell_leakage_power re-set to the states' new mean, which the file's own rule wants)
#   and writes copies under build/libbench/edge/ with that number at sim +/- 1.05 x its limit (each
#   must FAIL, by that entry alone) and at sim +/- 0.95 x (each must PASS); the number is solved for
#   |T - sim| = f x (rel |T| + abs) at the value as written, and the ratio reached is printed. With
#   --twin: one ss (ff) delay set to its tt twin (not strictly larger / smaller: must FAIL by the twin
#   rule alone) and to twin x 1.001 (ff: x 0.999; must PASS), at a checked point where that value is
#   within the simulation's tolerance if there is one; there is none at dcvs_and2_1 (ss >= 1.37 x tt:
#   twin x 1.001 is >= 10 limits from the ss simulation at every checked point), so the case stands
#   at the first point of the table that the simulation does not read, and the line says why. One line per case (ok/WRONG,
#   what, value, deviation vs limit) and 'STEP libbench-edge CELL/CORNER PASS|FAIL <secs>s <detail>',
#   PASS only if every past case failed and every inside case passed; report build/libbench/edge/.
# plant: writes a damaged copy of a Liberty file (only under build/): factor2, risefall, indexswap,
#   transpose, unate, minmax, function (& and | exchanged in the first output's function),
#   dropsense (one of a non-unate input's two timing groups dropped), whenswap (their 'when's
#   exchanged); see
#   lb::plant. `check ... --plant KIND` plants into build/libbench/plant/ and checks the copy (one
#   command for the test runner's must-fail jobs).
# report: re-measures every delay row of reports/CELL.md (ours and the kit cell; every corner, one
#   ngspice session each) on the bench the report states: ideal 0-100 % ramps of 100 ps, 5 fF on every
#   output, 50/50 (the output's first crossing after the edge), worst context of the row's timing
#   group, the input vectors in the order the report lists them (a cell's delay can depend on the
#   vector before it), within the delay tolerance; the rows must be the cell's timing groups as this
#   bench finds them, one each (an input that moves an output both ways: one per sense, with its
#   side-input states). The same transient measures every number of the report's energy tables
#   (issue 51): ours and each kit cell's energy per transition, VDD x the charge drawn from the
#   cell's own supply source (VPWR and VPB on it) over the period after the edge (the report's
#   words, which it must state), the kit sum, the ratio (within what ours and the kit sum allow,
#   lb::ratio_range; '-' only where the kit sum is zero within its limit) and the mean row, each
#   within the energy tolerance; every transition of the sequence one row, with the inputs it
#   changes. --plant KIND checks a damaged copy instead, which must fail (factor2: our
#   delay of the first row doubled; risefall: our rise and fall delays of the first arc exchanged;
#   sensemerge: the two senses' rows of an arc merged into one, the worst of both; senseworst: one
#   sense's row given the worst of both senses; energyhalf: every energy halved, the ratios kept).
#   A run of the report itself at every corner leaves its measurements in
#   build/libbench/cache/CELL_report.meas (per corner the deck and what it measured, with
#   lb::signature and every netlist's SHA-256); --reuse CACHE judges from them, and only if this
#   report's deck is the cached one line for line (a damaged copy asks for the same deck), else
#   one line, nothing judged. --edge (with --reuse): the report must pass,
#   then the limits of the energy tolerance on copies of it (lb::energy_edges): per corner and
#   term the figure nearest its limit at 1.05 x past it each side fails by it alone, 0.95 x passes;
#   a table's heading or a row removed, or a bounded ratio given as '-', fails.
# Energy windows: an output edge is integrated over its whole window (until the next edge, with the
#   load's missing charge added when it has not quite reached VDD); input-pin energy over the window
#   the Liberty header states (3 ns + the ramp), the whole window's value noted beside it.
source [file join [file dirname [info script]] .. tcl kuplet.tcl]
# the Liberty reader and its boolean functions (namespace lib), shared with tests/verilog_delays.tcl
source [file join [file dirname [info script]] libread.tcl]
# the kit comparison report's delay rows and energy tables, as the tests read and damage them
# (namespace rrow)
source [file join [file dirname [info script]] report_rows.tcl]

namespace eval lb {
    # Tolerances: |sim - table| <= rel * |table| + abs (abs in SI: s, J, F, W). Why these numbers:
    # - this bench's own error, against a 0.5 ps fixed-step reference, is < 0.05 % on delays,
    #   < 0.2 % on transitions, < 0.1 % on energies and charges with trtol=1; at ngspice's default
    #   trtol (7), which the deck uses since issue 17 (40 % less time: the third corner), every
    #   figure of dcvs_and2_1 at tt moved by at most 0.02 % (delay), 0.12 % (transition, 0.04 ps),
    #   0.03 % (power), 0.001 fJ (input-pin energy), 0.03 % (capacitance): < 1/15 of each tolerance;
    #   leakage is a DC solution;
    # - the committed files agree with it to (worst tt / ss): delay 0.23 / 0.17 %, transition
    #   1.7 / 0.7 % (0.5 ps on a 28 ps edge under a 2.5 ns input ramp, where the reference sides
    #   with this bench), internal power 0.6 / 0.4 %, input-pin energy 0.02 / 0.02 fJ, capacitance
    #   0.13 / 0.17 %, leakage 0.03 / 0.02 %; each tolerance is several times that;
    # - the abs parts are what a number that small cannot be held to: 1 ps of a 28 ps edge, 0.05 fJ
    #   of input-pin energy (a stack node that creeps up through a Vt drop moves it by that much
    #   between 3 and 23 ns after the edge), 0.1 fJ of 15-35 fJ, 0.005 fF of 2.5-3 fF;
    # - and they are far inside what the damages move: x2 is +100 % (-50 % read the other way);
    #   cell_rise<->cell_fall moves some checked point of every group of dcvs_and2_1 by >= 22
    #   tolerances, the transitions by >= 33 (if a group had no such point among the five, the point
    #   of its table that tells rise from fall best is added: lb::swap_margin); transposed values
    #   move a checked corner by >= 3.7 tolerances; ss values are >= 1.37 x tt (>= 18 tolerances).
    #   The report prints these margins ('catch margins').
    # - energy (the kit comparison report's energy per transition, fJ as printed, 0.01 fJ): the
    #   case's own tolerance (shared/cases/c-energy, 2 % + 0.1 fJ, as power's); the committed
    #   reports agree with this bench to 0.082 fJ at most (dcvs_and2_1 ff 00->11, 60.69 against
    #   60.77; at most 0.35 of a limit), and the case's outside figures are within 0.02 fJ of the
    #   committed reports (its own table); halving moves every energy of more than 0.21 fJ past it.
    variable tol [dict create \
        delay      {0.02 1e-12} \
        transition {0.02 1e-12} \
        power      {0.02 0.1e-15} \
        inpower    {0.05 0.05e-15} \
        cap        {0.01 0.005e-15} \
        leakage    {0.02 0.0} \
        energy     {0.02 0.1e-15} \
    ]
    # entry types with a tolerance, in report order
    variable kinds {delay transition power inpower cap leakage}
    # What this bench measures at, its own settings (read neither from the file it checks nor from
    # spec.tcl): a transition is the time between slew_pct's two levels (% of VDD), divided by
    # derate; a table slew s is a linear 0-100 % ramp of s x derate / (80 - 20) %, so s/0.6; a
    # delay runs from delay_pct of the input ramp to delay_pct of the output; the tables are the
    # corner's own (process 1.0, no scaling). Every Liberty it checks must declare the same
    # (lb::declared): a file that says its slews are 10-90 % times is read by STA a third off.
    variable conv [dict create slew_pct {20 80} delay_pct 50 derate 1.0 process 1.0]
}

# ---- small helpers -----------------------------------------------------------------------------
proc lb::usage {} {
    return "usage: tclsh tests/libbench.tcl check CORNER LIB.lib CELL \[--twin TT.lib\] \[--plant KIND\] \[--tag NAME\] \[--reuse CACHE\] \[--keep\] \[--static\]\
 | edge CORNER LIB.lib CELL \[--twin TT.lib\] \[--reuse CACHE | --fresh\]\
 | plant KIND IN.lib OUT.lib \[--from TT.lib\] \[--cell CELL\] \[--at WHERE\] | report CELL \[--corner CORNER|all\] \[--md COPY.md\] \[--plant factor2|risefall|sensemerge|senseworst|energyhalf\] \[--reuse CACHE\] \[--edge\] \[--keep\]"
}

# options after the positional arguments: --name value pairs (--keep is a flag)
proc lb::options {argv npos allowed flags} {
    set pos [lrange $argv 0 [expr {$npos - 1}]]
    if {[llength $pos] < $npos} { kuplet::die [usage] }
    set opts [dict create]
    for {set i $npos} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        set name [string range $a 2 end]
        if {[string match --* $a] && $name in $flags} { dict set opts $name 1; continue }
        if {![string match --* $a] || $name ni $allowed} { kuplet::die "unknown argument '$a': [usage]" }
        if {$i + 1 >= [llength $argv]} { kuplet::die "$a wants a value: [usage]" }
        dict set opts $name [lindex $argv [incr i]]
    }
    return [list $pos $opts]
}

proc lb::fmt {x} { return [format %.5g $x] }

# The bench's own picks (it shares none with the library's kuplet::least/greatest): the item of
# the greatest value of PAIRS ({value item} ...), the first of equals; "" for none. lsort is stable.
proc lb::largest {pairs} {
    if {![llength $pairs]} { return "" }
    return [lindex [lsort -real -decreasing -index 0 $pairs] 0 1]
}

# A delay or transition over its contexts: the worst (largest) of VALS.
proc lb::worst_context {vals} { return [largest [lmap v $vals {list $v $v}]] }

# The twin ratio nearest the rule of SENSE (1: a slow corner's delays must be larger than the
# twin's, so the smallest ratio; -1: a fast one's smaller, so the largest) of PAIRS {ratio text}:
# the pair, the first of equals.
proc lb::twin_nearest {sense pairs} { return [largest [lmap p $pairs {list [expr {-$sense * [lindex $p 0]}] $p}]] }

# ---- units of a Liberty file (SI factor of one Liberty unit) -------------------------------------
proc lb::si {str what} {
    if {![regexp {^\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*$} $str -> n u]} { kuplet::die "$lib::file: $what '$str' is not a unit" }
    set pre [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 "" 1.0 k 1e3]
    set u [string tolower $u]
    foreach base {s w v a ohm f} {
        if {[string match *$base $u] && [dict exists $pre [string range $u 0 end-[string length $base]]]} {
            return [expr {$n * [dict get $pre [string range $u 0 end-[string length $base]]]}]
        }
    }
    kuplet::die "$lib::file: $what '$str' is not a unit this bench reads"
}
proc lb::units {libnode} {
    set u [dict create]
    dict set u time [si [lib::attr $libnode time_unit 1ns] time_unit]
    dict set u volt [si [lib::attr $libnode voltage_unit 1V] voltage_unit]
    set c [lib::complex $libnode capacitive_load_unit]
    if {$c eq ""} { kuplet::die "$lib::file: no capacitive_load_unit" }
    lassign [dict get $c args] n cu
    dict set u cap [si "$n [string trim $cu \"]" capacitive_load_unit]
    dict set u leak [si [lib::attr $libnode leakage_power_unit 1nW] leakage_power_unit]
    # internal energy: capacitance unit x voltage unit squared (pF x V^2 = pJ)
    dict set u energy [expr {[dict get $u cap] * [dict get $u volt] ** 2}]
    return $u
}

# ---- the plan: which fixtures to simulate, which table entries each one answers -----------------
# A fixture is one copy of the cell with its own supply sources. Transient fixtures toggle one input
# (rise at T1, fall at T2) with the side inputs held, one output loaded (or every output at 1e-18 F
# for input-pin energy); DC fixtures hold one input vector (truth table and leakage).
namespace eval lb {
    variable fixtures [dict create]   ;# key -> fixture dict
    variable forder {}                 ;# keys in creation order
    variable entries {}                ;# checked items (dicts)
    variable margins {}                ;# how far the damages would show (report)
}

proc lb::fixture {key spec} {
    variable fixtures; variable forder
    if {![dict exists $fixtures $key]} {
        dict set fixtures $key [dict merge $spec [dict create id [llength $forder]]]
        lappend forder $key
    }
    return $key
}

proc lb::akey {assign} { return [join [lmap {p v} $assign {string cat $p = $v}] ,] }

# Side-input contexts of related pin R for output function FN under WHEN (compiled or ""):
# assignments of the other inputs under which FN depends on R. Returns dict pos|neg -> list
# (binary order) of assignments whose function-sense is that.
proc lb::contexts {fn r inputs when} {
    set side [lmap p $inputs { if {$p eq $r} continue; set p }]
    set out [dict create pos {} neg {}]
    foreach a [lib::vectors $side] {
        if {$when ne ""} {
            if {![lib::feval $when [concat $a [list $r 0]]] || ![lib::feval $when [concat $a [list $r 1]]]} continue
        }
        set f0 [lib::feval $fn [concat $a [list $r 0]]]
        set f1 [lib::feval $fn [concat $a [list $r 1]]]
        if {$f0 == $f1} continue
        dict lappend out [expr {$f1 ? "pos" : "neg"}] $a
    }
    return $out
}

# The contexts this bench simulates for a group of stated sense SENSE: the LAST sensitizing
# assignment in binary order whose function-sense is the stated one (the characterizer takes the
# first); for non_unate the last of each sense. A stated sense the function cannot give falls back
# to the last sensitizing assignment of any sense: the simulation then shows the real direction.
proc lb::pick {ctx sense} {
    set pos [dict get $ctx pos]; set neg [dict get $ctx neg]
    switch -- $sense {
        positive_unate { set l $pos }
        negative_unate { set l $neg }
        default {
            set out {}
            if {[llength $pos]} { lappend out [lindex $pos end] }
            if {[llength $neg]} { lappend out [lindex $neg end] }
            return $out
        }
    }
    if {[llength $l]} { return [list [lindex $l end]] }
    set all [lsort -command {apply {{a b} {string compare [lb::akey $a] [lb::akey $b]}}} [concat $pos $neg]]
    if {[llength $all]} { return [list [lindex $all end]] }
    return {}
}

# the checked points of a table: the four corners and the middle (0-based indices)
proc lb::points {n1 n2} {
    set m1 [expr {$n1 / 2}]; set m2 [expr {$n2 / 2}]
    set out [list [list 0 0] [list 0 [expr {$n2 - 1}]] [list [expr {$n1 - 1}] 0] [list [expr {$n1 - 1}] [expr {$n2 - 1}]] [list $m1 $m2]]
    return [lsort -unique $out]
}

# slew (SI) and load (SI) of point (i,j) of a 2-D table, by the template's variables
proc lb::slewload {tb i j u} {
    set v1 [lindex [dict get $tb vars] 0]; set v2 [lindex [dict get $tb vars] 1]
    set x1 [lindex [dict get $tb idx1] $i]; set x2 [lindex [dict get $tb idx2] $j]
    set s ""; set c ""
    foreach v [list $v1 $v2] x [list $x1 $x2] {
        switch -- $v {
            input_net_transition - input_transition_time { set s [expr {$x * [dict get $u time]}] }
            total_output_net_capacitance { set c [expr {$x * [dict get $u cap]}] }
            default { return -code error "table variable '$v' is not one this bench drives" }
        }
    }
    if {$s eq "" || $c eq ""} { return -code error "table of variables '$v1', '$v2': no slew or no load axis" }
    return [list $s $c]
}

proc lb::entry {args} {
    variable entries
    lappend entries [dict create {*}$args]
}

# Where an entry's number stands in the Liberty text (for lb::edge, which edits copies): a table
# value {values S E I J} (the values attribute's character range, row I, column J) or a simple
# attribute {simple S E NAME}.
proc lb::src_values {tb i j} {
    set vn [lib::complex [dict get $tb node] values]
    return [list values [dict get $vn s] [dict get $vn e] $i $j]
}
# the numbers of a values attribute at S..E of TEXT, as written: a list of rows
proc lb::rows_of {text s e} {
    return [lmap q [regexp -all -inline {"[^"]*"} [string range $text $s $e]] { regexp -all -inline {[^,\s"]+} $q }]
}
proc lb::src_simple {node name} {
    foreach c [dict get $node body] {
        if {[dict get $c type] eq "simple" && [dict get $c name] eq $name} { return [list simple [dict get $c s] [dict get $c e] $name] }
    }
    return ""
}

# Plan every check of cell node CN of library LN: fixtures and entries. U: units; VDD (V).
proc lb::plan {ln cn u} {
    variable cellpins
    set inputs {}; set outputs {}; set fn [dict create]
    foreach p [lib::groups $cn pin] {
        set name [lib::arg0 $p]
        switch -- [lib::attr $p direction] {
            input  { lappend inputs $name }
            output { lappend outputs $name }
            default { kuplet::die "$lib::file: pin $name: direction '[lib::attr $p direction]' is not input or output" }
        }
    }
    if {![llength $inputs] || ![llength $outputs]} { kuplet::die "$lib::file: cell [lib::arg0 $cn] has no input or no output pin" }
    foreach p [lib::groups $cn pin] {
        set name [lib::arg0 $p]
        if {$name ni $outputs} continue
        set f [lib::attr $p function]
        if {$f eq ""} { kuplet::die "$lib::file: output $name has no function" }
        if {[catch {dict set fn $name [lib::fcompile $f $inputs]} err]} { kuplet::die "$lib::file: pin $name: $err" }
    }
    set cellpins [dict create inputs $inputs outputs $outputs fn $fn]

    # DC fixtures: every input vector (function and leakage)
    foreach a [lib::vectors $inputs] { fixture "dc [akey $a]" [dict create kind dc assign $a] }

    # timing groups
    set firstarc [dict create]    ;# input pin -> {key} of its first arc's middle point
    set arcctx [dict create]      ;# "o r" -> contexts of the first timing group of that pair
    set gn 0
    foreach p [lib::groups $cn pin] {
        set o [lib::arg0 $p]
        if {$o ni $outputs} continue
        set cover [dict create]       ;# r -> {sense when} of each timing group of this output
        foreach g [lib::groups $p timing] {
            incr gn
            set sense [lib::attr $g timing_sense non_unate]
            set ttype [lib::attr $g timing_type combinational]
            set whenstr [lib::attr $g when]
            set when ""
            if {$whenstr ne "" && [catch {set when [lib::fcompile $whenstr $inputs]} err]} { kuplet::die "$lib::file: pin $o timing: when: $err" }
            set rel [regexp -all -inline {\S+} [lib::attr $g related_pin]]
            if {![llength $rel]} { kuplet::die "$lib::file: pin $o: a timing group without related_pin" }
            foreach r $rel {
                set gl "$o<-$r"
                if {$whenstr ne ""} { append gl " when $whenstr" }
                if {$r ni $inputs} { entry kind static ok 0 where "$gl timing" msg "related_pin $r is not an input pin"; continue }
                if {$ttype ni {combinational combinational_rise combinational_fall}} {
                    entry kind static ok 0 where "$gl timing" msg "timing_type $ttype is not combinational: this bench does not check it"; continue
                }
                if {$sense ni {positive_unate negative_unate non_unate}} {
                    entry kind static ok 0 where "$gl timing" msg "timing_sense '$sense' is not a Liberty sense"; continue
                }
                dict lappend cover $r [list $sense $when]
                set ctx [contexts [dict get $fn $o] $r $inputs $when]
                set chosen [pick $ctx $sense]
                if {![llength $chosen]} {
                    entry kind static ok 0 where "$gl timing" msg "$o does not depend on $r[expr {$when ne "" ? " under when $whenstr" : ""}] (function [lib::attr $p function])"
                    continue
                }
                if {![dict exists $arcctx "$o $r"]} { dict set arcctx "$o $r" $chosen }
                set gkeys {}
                set tabs [dict create]
                foreach tt {cell_rise cell_fall rise_transition fall_transition} {
                    set tn [lindex [lib::groups $g $tt] 0]
                    if {$tn eq ""} continue
                    if {[catch {set tb [lib::table $ln $tn "$gl $tt"]} err]} { entry kind static ok 0 where "$gl $tt" msg $err; continue }
                    if {[llength [dict get $tb vars]] != 2} { entry kind static ok 0 where "$gl $tt" msg "not a 2-D table ([dict get $tb vars])"; continue }
                    axes_check $tb "$gl $tt"
                    dict set tabs $tt [dict create tb $tb pts [points [llength [dict get $tb idx1]] [llength [dict get $tb idx2]]]]
                }
                # rise and fall of one group swapped must show: if no checked point tells cell_rise from
                # cell_fall (or the transitions) by 3 tolerances, the point that tells them apart best is added
                foreach {ra fa kind} {cell_rise cell_fall delay rise_transition fall_transition transition} {
                    if {![dict exists $tabs $ra] || ![dict exists $tabs $fa]} continue
                    set tr [dict get $tabs $ra tb]; set tf [dict get $tabs $fa tb]
                    if {[dict get $tr idx1] ne [dict get $tf idx1] || [dict get $tr idx2] ne [dict get $tf idx2]} continue
                    lassign [swap_margin $tr $tf [dict get $tabs $ra pts] $kind [dict get $u time]] m
                    set all {}
                    for {set i 0} {$i < [llength [dict get $tr idx1]]} {incr i} {
                        for {set j 0} {$j < [llength [dict get $tr idx2]]} {incr j} { lappend all [list $i $j] }
                    }
                    lassign [swap_margin $tr $tf $all $kind [dict get $u time]] mall best
                    if {$m < 3 && $mall > $m} {
                        foreach tt [list $ra $fa] { dict set tabs $tt pts [lsort -unique [concat [dict get $tabs $tt pts] [list $best]]] }
                        lassign [swap_margin $tr $tf [dict get $tabs $ra pts] $kind [dict get $u time]] m
                    }
                    lappend ::lb::margins "$gl $ra<->$fa: [format %.1f $m] tolerances at the best checked point"
                }
                dict for {tt tab} $tabs {
                    set tb [dict get $tab tb]
                    set n1 [llength [dict get $tb idx1]]; set n2 [llength [dict get $tb idx2]]
                    if {$n1 == $n2} {
                        set kind [expr {[string match *transition $tt] ? "transition" : "delay"}]
                        lassign [transpose_margin $tb [dict get $tab pts] $kind [dict get $u time]] m
                        lappend ::lb::margins "$gl $tt transposed: [format %.1f $m] tolerances at the best checked point"
                    }
                    foreach pt [dict get $tab pts] {
                        lassign $pt i j
                        if {[catch {lassign [slewload $tb $i $j $u] s c} err]} { entry kind static ok 0 where "$gl $tt" msg $err; break }
                        set keys {}
                        foreach a $chosen {
                            lappend keys [fixture "tr $r [akey $a] $o [fmt $s] [fmt $c]" \
                                [dict create kind tran pin $r assign $a slew $s loads [list $o $c]]]
                        }
                        lappend gkeys {*}$keys
                        set kind [expr {[string match *transition $tt] ? "transition" : "delay"}]
                        entry kind $kind what $tt out $o keys $keys load $c src [src_values $tb $i $j] \
                            table [lindex [dict get $tb values] $i $j] scale [dict get $u time] \
                            where "$gl $tt ($i,$j) s=[lindex [dict get $tb idx1] $i] c=[lindex [dict get $tb idx2] $j]" \
                            ctx [join [lmap a $chosen {akey $a}] " | "]
                        if {$tt eq "cell_rise" && $i == $n1 / 2 && $j == $n2 / 2 && ![dict exists $firstarc $r]} {
                            dict set firstarc $r [list [lindex $keys 0] "$gl ($i,$j)"]
                        }
                    }
                }
                entry kind sense stated $sense keys [lsort -unique $gkeys] out $o pin $r where "$gl timing_sense" \
                    ctx [join [lmap a $chosen {akey $a}] " | "]
            }
        }
        # every assignment of the side inputs under which the output follows an input is covered by a
        # timing group of that input whose 'when' holds there (none: always) and whose sense is the
        # function's there (non_unate: either): a dropped group of a non-unate input, or two groups
        # with their 'when's exchanged, leave assignments uncovered
        foreach r $inputs {
            set ctx [contexts [dict get $fn $o] $r $inputs ""]
            set miss {}
            foreach {fs senses} {pos {positive_unate non_unate} neg {negative_unate non_unate}} {
                foreach a [dict get $ctx $fs] {
                    set hit 0
                    if {[dict exists $cover $r]} {
                        foreach sw [dict get $cover $r] {
                            lassign $sw gs gw
                            if {$gs ni $senses} continue
                            if {$gw ne "" && (![lib::feval $gw [concat $a [list $r 0]]] || ![lib::feval $gw [concat $a [list $r 1]]])} continue
                            set hit 1; break
                        }
                    }
                    if {!$hit} { lappend miss "[akey $a] ([expr {$fs eq "pos" ? "positive" : "negative"}])" }
                }
            }
            if {[llength $miss]} {
                entry kind static ok 0 where "$o<-$r timing" msg "no timing group covers the side inputs [join $miss {, }]"
            } elseif {[llength [dict get $ctx pos]] || [llength [dict get $ctx neg]]} {
                entry kind static ok 1 where "$o<-$r timing" msg "every side-input assignment covered ([llength [dict get $cover $r]] group(s))"
            }
        }
        # internal power of the output: same points, contexts by 'when', else the pair's timing contexts
        foreach g [lib::groups $p internal_power] {
            set rel [regexp -all -inline {\S+} [lib::attr $g related_pin]]
            set whenstr [lib::attr $g when]
            set when ""
            if {$whenstr ne "" && [catch {set when [lib::fcompile $whenstr $inputs]} err]} { kuplet::die "$lib::file: pin $o internal_power: when: $err" }
            foreach r $rel {
                set gl "$o<-$r"
                if {$whenstr ne ""} { append gl " when $whenstr" }
                if {$r ni $inputs} { entry kind static ok 0 where "$gl internal_power" msg "related_pin $r is not an input pin"; continue }
                if {$when ne ""} {
                    set ctx [contexts [dict get $fn $o] $r $inputs $when]
                    set chosen [pick $ctx non_unate]
                } elseif {[dict exists $arcctx "$o $r"]} {
                    set chosen [dict get $arcctx "$o $r"]
                } else {
                    set chosen [pick [contexts [dict get $fn $o] $r $inputs ""] non_unate]
                }
                if {![llength $chosen]} { entry kind static ok 0 where "$gl internal_power" msg "$o does not depend on $r"; continue }
                foreach tt {rise_power fall_power} {
                    foreach tn [lib::groups $g $tt] {
                        if {[catch {set tb [lib::table $ln $tn "$gl $tt"]} err]} { entry kind static ok 0 where "$gl $tt" msg $err; continue }
                        axes_check $tb "$gl $tt"
                        set n1 [llength [dict get $tb idx1]]; set n2 [llength [dict get $tb idx2]]
                        foreach pt [points $n1 $n2] {
                            lassign $pt i j
                            if {[catch {lassign [slewload $tb $i $j $u] s c} err]} { entry kind static ok 0 where "$gl $tt" msg $err; break }
                            set keys {}
                            foreach a $chosen {
                                lappend keys [fixture "tr $r [akey $a] $o [fmt $s] [fmt $c]" \
                                    [dict create kind tran pin $r assign $a slew $s loads [list $o $c]]]
                            }
                            entry kind power what $tt out $o keys $keys load $c src [src_values $tb $i $j] \
                                table [lindex [dict get $tb values] $i $j] scale [dict get $u energy] \
                                where "$gl $tt ($i,$j) s=[lindex [dict get $tb idx1] $i] c=[lindex [dict get $tb idx2] $j]" \
                                ctx [join [lmap a $chosen {akey $a}] " | "]
                        }
                    }
                }
            }
        }
    }

    # input pins: internal power (no output switches) at the first, middle and last slew; capacitance
    foreach p [lib::groups $cn pin] {
        set r [lib::arg0 $p]
        if {$r ni $inputs} continue
        foreach g [lib::groups $p internal_power] {
            set whenstr [lib::attr $g when]
            set when ""
            if {$whenstr ne "" && [catch {set when [lib::fcompile $whenstr $inputs]} err]} { kuplet::die "$lib::file: pin $r internal_power: when: $err" }
            set side [lmap q $inputs { if {$q eq $r} continue; set q }]
            set cands {}
            foreach a [lib::vectors $side] {
                if {$when eq "" || ([lib::feval $when [concat $a [list $r 0]]] && [lib::feval $when [concat $a [list $r 1]]])} { lappend cands $a }
            }
            set gl "$r[expr {$whenstr ne "" ? " when $whenstr" : ""}]"
            if {![llength $cands]} { entry kind static ok 0 where "$gl internal_power" msg "no input vector satisfies when '$whenstr'"; continue }
            set a [lindex $cands end]
            set loads {}
            foreach o $outputs { lappend loads $o 1e-18 }
            foreach tt {rise_power fall_power} {
                foreach tn [lib::groups $g $tt] {
                    if {[catch {set tb [lib::table $ln $tn "$gl $tt"]} err]} { entry kind static ok 0 where "$gl $tt" msg $err; continue }
                    if {[llength [dict get $tb vars]] != 1 || [lindex [dict get $tb vars] 0] ni {input_transition_time input_net_transition}} {
                        entry kind static ok 0 where "$gl $tt" msg "input-pin energy table of variables '[dict get $tb vars]': not checked by this bench"; continue
                    }
                    set n [llength [dict get $tb idx1]]
                    foreach i [lsort -unique -integer [list 0 [expr {$n / 2}] [expr {$n - 1}]]] {
                        set s [expr {[lindex [dict get $tb idx1] $i] * [dict get $u time]}]
                        set key [fixture "in $r [akey $a] [fmt $s]" [dict create kind tran pin $r assign $a slew $s loads $loads]]
                        entry kind inpower what [expr {$tt eq "rise_power" ? "in_rise" : "in_fall"}] keys [list $key] load 0 src [src_values $tb 0 $i] \
                            table [lindex [dict get $tb values] 0 $i] scale [dict get $u energy] \
                            where "$gl $tt ($i) s=[lindex [dict get $tb idx1] $i]" ctx [akey $a]
                    }
                }
            }
        }
        # capacitance: the pin's charge over its edges / VDD, at the middle point of its first arc
        set attrs {}
        foreach a {capacitance rise_capacitance fall_capacitance} {
            set v [lib::attr $p $a]
            if {$v ne ""} { lappend attrs $a $v }
        }
        if {![llength $attrs]} continue
        if {![dict exists $firstarc $r]} {
            entry kind static ok 0 where "$r capacitance" msg "pin $r has no timing arc: its capacitance is not checked"; continue
        }
        lassign [dict get $firstarc $r] key arc
        foreach {a v} $attrs {
            if {![kuplet::isnum $v]} { entry kind static ok 0 where "$r $a" msg "'$v' is not a number"; continue }
            entry kind cap what $a keys [list $key] table $v scale [dict get $u cap] where "$r $a (middle point of $arc)" load 0 \
                src [src_simple $p $a]
        }
    }

    # leakage per 'when' (mean over the vectors it holds for) and cell_leakage_power (mean of the states)
    set lsum 0.0; set nleak 0
    foreach g [lib::groups $cn leakage_power] {
        set whenstr [lib::attr $g when]
        set v [lib::attr $g value]
        if {![kuplet::isnum $v]} { entry kind static ok 0 where "leakage_power when $whenstr" msg "value '$v' is not a number"; continue }
        set when 1
        if {$whenstr ne "" && [catch {set when [lib::fcompile $whenstr $inputs]} err]} { kuplet::die "$lib::file: leakage_power: when: $err" }
        set keys {}
        foreach a [lib::vectors $inputs] { if {[lib::feval $when $a]} { lappend keys "dc [akey $a]" } }
        if {![llength $keys]} { entry kind static ok 0 where "leakage_power when $whenstr" msg "no input vector satisfies it"; continue }
        entry kind leakage what state keys $keys table $v scale [dict get $u leak] where "leakage_power when '$whenstr'" load 0 \
            src [src_simple $g value]
        set lsum [expr {$lsum + $v}]; incr nleak
    }
    set cl [lib::attr $cn cell_leakage_power]
    if {$cl ne ""} {
        if {![kuplet::isnum $cl]} {
            entry kind static ok 0 where cell_leakage_power msg "'$cl' is not a number"
        } else {
            entry kind leakage what mean keys [lmap a [lib::vectors $inputs] {string cat "dc " [akey $a]}] table $cl \
                scale [dict get $u leak] where "cell_leakage_power (mean over every input vector)" load 0 src [src_simple $cn cell_leakage_power]
            if {$nleak} {
                set mean [expr {$lsum / $nleak}]
                set ok [expr {abs($cl - $mean) <= 1e-3 * abs($mean) + 1e-9}]
                entry kind static ok $ok where "cell_leakage_power" msg "[fmt $cl] vs mean of the $nleak leakage_power values [fmt $mean]"
            }
        }
    }
    # functions: one entry per output
    foreach o $outputs {
        entry kind function out $o keys [lmap a [lib::vectors $inputs] {string cat "dc " [akey $a]}] where "$o function" \
            table [lib::attr [lindex [lmap p [lib::groups $cn pin] { if {[lib::arg0 $p] eq $o} { set p } else continue }] 0] function]
    }
}

# How far a swap would show: the largest |a - b| over the points, in tolerances of the swapped-in
# value (tables A and B of one group, same axes); returns {margin point}
proc lb::swap_margin {ta tb pts kind scale} {
    variable tol
    lassign [dict get $tol $kind] rel abs
    set best 0.0; set bp ""
    foreach pt $pts {
        lassign $pt i j
        set a [expr {[lindex [dict get $ta values] $i $j] * $scale}]
        set b [expr {[lindex [dict get $tb values] $i $j] * $scale}]
        set m [expr {abs($a - $b) / ($rel * max(abs($a), abs($b)) + $abs)}]
        if {$m > $best} { set best $m; set bp $pt }
    }
    return [list $best $bp]
}
# ... and a transposed table: the same margin against the table read with its indices exchanged
proc lb::transpose_margin {tb pts kind scale} {
    set v [dict get $tb values]
    set tr {}
    for {set j 0} {$j < [llength [lindex $v 0]]} {incr j} { lappend tr [lmap row $v {lindex $row $j}] }
    return [swap_margin $tb [dict replace $tb values $tr] $pts $kind $scale]
}

# A table's axes must be its template's (every Kuplet table is written on its template's axes): a
# table whose index_1 and index_2 were exchanged is named here before any simulation.
proc lb::axes_check {tb where} {
    foreach k {1 2} {
        set mine [dict get $tb idx$k]; set tmpl [dict get $tb tidx$k]
        if {![llength $tmpl]} continue
        set same [expr {[llength $mine] == [llength $tmpl]}]
        if {$same} { foreach a $mine b $tmpl { if {abs($a - $b) > 1e-9 * max(abs($a), abs($b), 1e-30)} { set same 0 } } }
        if {!$same} {
            set other [expr {3 - $k}]
            set swapped [expr {[llength [dict get $tb tidx$other]] && [lsort -real $mine] eq [lsort -real [dict get $tb tidx$other]]}]
            entry kind static ok 0 where "$where index_$k" \
                msg "index_$k ([join $mine {, }]) is not template [dict get $tb tmpl]'s ([join $tmpl {, }])[expr {$swapped ? ": it is the template's index_$other (index_1 and index_2 swapped)" : ""}]"
        }
        set sorted [lsort -real -increasing $mine]
        if {$sorted ne $mine || [lindex $mine 0] < 0} {
            entry kind static ok 0 where "$where index_$k" msg "index_$k ([join $mine {, }]) is not increasing and non-negative"
        }
    }
}

# ---- the deck: every fixture in one netlist, one ngspice session ---------------------------------
# Ports of the extracted subcircuit, in order
proc lb::subckt_ports {rc name} {
    if {![file readable $rc]} { kuplet::die "[kuplet::rel $rc]: extraction not found (make pex)" }
    set txt [regsub -all {\n\+} [kuplet::slurp $rc] " "]
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> n ports] && $n eq $name} {
            return [lmap x [regexp -all -inline {\S+} $ports] { if {[string match *=* $x]} continue; set x }]
        }
    }
    kuplet::die "[kuplet::rel $rc]: no .subckt $name"
}

proc lb::num {x} { return [format %.6e $x] }

# This bench's levels as the report states them: 'slew' 20-80, 'delay' 50.
proc lb::convtext {which} {
    variable conv
    if {$which eq "slew"} { return [join [lmap x [dict get $conv slew_pct] {format %g $x}] -] }
    return [format %g [dict get $conv delay_pct]]
}
# This bench's levels (fraction of VDD) and the ramp of a table slew (s), from lb::conv.
proc lb::level {which} {
    variable conv
    lassign [dict get $conv slew_pct] lo hi
    switch -- $which {
        lo    { return [expr {$lo / 100.0}] }
        hi    { return [expr {$hi / 100.0}] }
        delay { return [expr {[dict get $conv delay_pct] / 100.0}] }
    }
    kuplet::die "lb::level: no level '$which'"
}
proc lb::ramp {slew} {
    variable conv
    lassign [dict get $conv slew_pct] lo hi
    return [expr {$slew * [dict get $conv derate] / (($hi - $lo) / 100.0)}]
}

# What the Liberty declares it was measured at, against what this bench measures at (lb::conv):
# every declaration, wherever it stands (library, operating_conditions, a pin group), and the
# library's own one of each (a missing one is read at a tool's default); one static entry each.
# The attribute list is the bench's own, like everything it judges by (tests/spec.tcl keeps one
# against spec.tcl: a fault in one list is not carried into the other).
proc lb::declared {ln} {
    variable conv
    lassign [dict get $conv slew_pct] lo hi
    set d [dict get $conv delay_pct]
    set want [dict create]
    foreach e {rise fall} {
        dict set want slew_lower_threshold_pct_$e $lo
        dict set want slew_upper_threshold_pct_$e $hi
        dict set want input_threshold_pct_$e $d
        dict set want output_threshold_pct_$e $d
    }
    dict set want slew_derate_from_library [dict get $conv derate]
    dict set want nom_process [dict get $conv process]
    dict set want process [dict get $conv process]
    # every declaration, group by group (a group's path: 'library', 'cell(X) pin(A)')
    set stack [list [list library $ln]]
    while {[llength $stack]} {
        set stack [lassign $stack top]
        lassign $top path node
        foreach c [dict get $node body] {
            set t [dict get $c type]
            if {$t eq "group"} {
                set p "[dict get $c name]([join [dict get $c args] ,])"
                lappend stack [list [expr {$path eq "library" ? $p : "$path $p"}] $c]
                continue
            }
            if {$t ne "simple" || ![dict exists $want [dict get $c name]]} continue
            set a [dict get $c name]
            set v [string trim [dict get $c value] "\""]
            set w [dict get $want $a]
            set ok [expr {[kuplet::isnum $v] && abs($v - $w) <= 1e-9 * max(1.0, abs($w))}]
            entry kind static ok $ok where "$path $a" msg "declared '$v', this bench measures at $w"
        }
    }
    # the ones that must be there: the library's own of each, every operating_conditions' process
    dict for {a w} $want {
        if {$a ne "process" && [lib::attr $ln $a] eq ""} { entry kind static ok 0 where "library $a" msg "not declared, this bench measures at $w" }
    }
    foreach oc [lib::groups $ln operating_conditions] {
        if {[lib::attr $oc process] eq ""} {
            entry kind static ok 0 where "operating_conditions([join [dict get $oc args] ,]) process" msg "not declared, this bench measures at [dict get $want process]"
        }
    }
}

# Timing of the transient: every toggled input rises at T1 and falls at T2 (all fixtures aligned);
# each edge has H seconds to settle: the slowest ramp, 3 ns, and 300 ns per pF of the largest load
# (about 8 time constants of the weakest output stage seen at ss, 26 ns/pF).
proc lb::timing {} {
    variable fixtures
    set rmax 0.0; set cmax 0.0
    dict for {k f} $fixtures {
        if {[dict get $f kind] ne "tran"} continue
        set rmax [expr {max($rmax, [ramp [dict get $f slew]])}]
        foreach {o c} [dict get $f loads] { set cmax [expr {max($cmax, $c)}] }
    }
    set t1 0.2e-9
    set h [expr {$rmax + 3e-9 + 3e5 * $cmax}]
    return [dict create t1 $t1 t2 [expr {$t1 + $h}] tstop [expr {$t1 + 2 * $h}] h $h]
}

# pg pins: name -> 1 (a supply at VDD, its current measured) or 0 (at ground)
proc lb::pgpins {cn} {
    set out [dict create]
    foreach g [lib::groups $cn pg_pin] {
        set t [lib::attr $g pg_type]
        switch -- $t {
            primary_power - backup_power - nwell - deepnwell { dict set out [lib::arg0 $g] 1 }
            primary_ground - backup_ground - pwell - deeppwell { dict set out [lib::arg0 $g] 0 }
            default { kuplet::die "$lib::file: pg_pin [lib::arg0 $g]: pg_type '$t' is not one this bench drives" }
        }
    }
    if {![llength [dict keys $out]]} { kuplet::die "$lib::file: cell [lib::arg0 $cn] has no pg_pin" }
    return $out
}

# the netlist line of one fixture's cell, plus its sources and loads
proc lb::fixture_lines {k f ports sub pg vdd tm} {
    variable cellpins
    set inputs [dict get $cellpins inputs]; set outputs [dict get $cellpins outputs]
    set L {}
    lappend L "* fixture $k: [dict get $f label]"
    dict for {g isvdd} $pg { if {$isvdd} { lappend L "VP${k}_$g f${k}_$g 0 $vdd" } }
    set assign [dict get $f assign]
    if {[dict get $f kind] eq "tran"} {
        set r [dict get $f pin]
        set ramp [ramp [dict get $f slew]]
        set t1 [dict get $tm t1]; set t2 [dict get $tm t2]
        lappend L "VI$k f${k}_$r 0 PWL(0 0 [num $t1] 0 [num [expr {$t1 + $ramp}]] $vdd [num $t2] $vdd [num [expr {$t2 + $ramp}]] 0)"
    }
    set nodes {}
    foreach p $ports {
        if {[dict exists $pg $p]} {
            lappend nodes [expr {[dict get $pg $p] ? "f${k}_$p" : "0"}]
        } elseif {$p in $outputs} {
            lappend nodes f${k}_$p
        } elseif {$p in $inputs} {
            if {[dict get $f kind] eq "tran" && $p eq [dict get $f pin]} {
                lappend nodes f${k}_$p
            } else {
                lappend nodes [expr {[dict get $assign $p] ? "lb_hi" : "0"}]
            }
        } else {
            kuplet::die "port $p of the extracted $sub is not a pin or pg_pin of the Liberty cell"
        }
    }
    lappend L "X$k [join $nodes] $sub"
    if {[dict get $f kind] eq "tran"} {
        foreach {o c} [dict get $f loads] { lappend L "C${k}_$o f${k}_$o 0 [num $c]" }
    }
    return $L
}

# The deck's text and timing (nothing written): what a check simulates, and so what a cache of its
# measurements must have been simulated from (lb::cache_load compares it line by line).
proc lb::deck_text {corner cspec rc sub ports pg} {
    variable fixtures; variable forder; variable cellpins
    set vdd [dict get $cspec vdd]
    set tm [timing]
    set L [list "* libbench deck: $sub at corner $corner (tests/libbench.tcl; shares nothing with tcl/charz.tcl)" \
        ".lib \"[kuplet::kit libs.tech/combined/sky130.lib.spice]\" [dict get $cspec model_section]" \
        ".include \"$rc\"" ".temp [dict get $cspec temp]" "Vhi lb_hi 0 $vdd"]
    set dcw {}; set trw {}
    foreach key $forder {
        set f [dict get $fixtures $key]
        set k [dict get $f id]
        dict set f label $key
        lappend L {*}[fixture_lines $k $f $ports $sub $pg $vdd $tm]
        set sup [join [lmap {g isvdd} $pg { if {!$isvdd} continue; string cat "i(vp${k}_$g)" }] +]
        set outs [lmap o [dict get $cellpins outputs] {string cat "v(f${k}_$o)"}]
        if {[dict get $f kind] eq "dc"} {
            lappend dcw "let s$k = $sup" "wrdata dc$k.txt s$k [join $outs]"
        } else {
            lappend trw "let s$k = $sup" "wrdata tr$k.txt s$k i(vi$k) [join $outs]"
        }
    }
    set tmax [expr {[dict get $tm tstop] / 200.0}]
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "option klu" \
        "* DC: truth table and leakage at gmin 1e-15 S" "option gmin=1e-15" "op" {*}$dcw \
        "* transient: LTE step control made effective on fF nodes (chgtol), tight reltol" \
        "option gmin=1e-12 reltol=1e-4 chgtol=1e-18" \
        "tran 1p [num [dict get $tm tstop]] 0 [num $tmax]" {*}$trw "quit" ".endc" ".end"
    return [list "[join $L \n]\n" $tm]
}

proc lb::run_ngspice {dir files} {
    if {[auto_execok ngspice] eq ""} { kuplet::die "ngspice is not on PATH" }
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set rc [catch {exec ngspice -b deck.cir >& ngspice.log} err]
    cd $here
    set log [kuplet::slurp [file join $dir ngspice.log]]
    foreach fn $files {
        set fn [file join $dir $fn]
        if {![file exists $fn] || [file size $fn] == 0} {
            set why [lsearch -inline -regexp [split $log \n] {(?i)error|too small|singular|abort}]
            kuplet::die "ngspice wrote no [file tail $fn] ([kuplet::rel $dir]/ngspice.log: [string trim $why])"
        }
    }
}

# ---- measurement (Tcl only) ----------------------------------------------------------------------
# wrdata file with one scale column: returns list of columns (scale first)
proc lb::readcols {fn} {
    set fh [open $fn]
    gets $fh
    set data [read $fh]
    close $fh
    set cols {}
    set first 1
    foreach line [split $data \n] {
        if {[string trim $line] eq ""} continue
        if {$first} { set n [llength $line]; for {set i 0} {$i < $n} {incr i} { lappend cols {} }; set first 0 }
        set i 0
        foreach x $line { lset cols $i end+1 $x; incr i }
    }
    return $cols
}

# index of the last time point <= x (0 if none)
proc lb::bsearch {t x} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    if {[lindex $t $hi] <= $x} { return $hi }
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) / 2}]
        if {[lindex $t $m] <= $x} { set lo $m } else { set hi $m }
    }
    return $lo
}

# value at time x, linear between points
proc lb::at {t v x} {
    set i [bsearch $t $x]
    if {$i >= [llength $t] - 1} { return [lindex $v end] }
    set ta [lindex $t $i]; set tb [lindex $t [expr {$i + 1}]]
    set va [lindex $v $i]; set vb [lindex $v [expr {$i + 1}]]
    if {$tb == $ta} { return $vb }
    return [expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}]
}

# Lagrange cubic through 4 points at x
proc lb::cubic {ts vs x} {
    set p 0.0
    for {set j 0} {$j < 4} {incr j} {
        set l 1.0
        set tj [lindex $ts $j]
        for {set m 0} {$m < 4} {incr m} {
            if {$m != $j} { set tm [lindex $ts $m]; set l [expr {$l * ($x - $tm) / ($tj - $tm)}] }
        }
        set p [expr {$p + $l * [lindex $vs $j]}]
    }
    return $p
}

# Last crossing of level TH in direction DIR (+1 up, -1 down) within [T0, T1]: the bracketing pair
# of points, then a cubic through the four nearest points solved by bisection inside the bracket.
proc lb::cross {t v th dir t0 t1} {
    set n [llength $t]
    set i [expr {max([bsearch $t $t0], 0)}]
    set found -1
    for {} {$i < $n - 1} {incr i} {
        set ta [lindex $t $i]
        if {$ta > $t1} break
        set va [lindex $v $i]; set vb [lindex $v [expr {$i + 1}]]
        if {($dir > 0 && $va < $th && $vb >= $th) || ($dir < 0 && $va > $th && $vb <= $th)} { set found $i }
    }
    if {$found < 0} { return "" }
    set i $found
    set a [lindex $t $i]; set b [lindex $t [expr {$i + 1}]]
    set lo [expr {min(max($i - 1, 0), $n - 4)}]
    set ts [lrange $t $lo [expr {$lo + 3}]]; set vs [lrange $v $lo [expr {$lo + 3}]]
    set fa [expr {[lindex $v $i] - $th}]
    # the cubic must keep the bracket's signs, else use the straight line
    if {$n < 4 || ([cubic $ts $vs $a] - $th) * $fa < 0 || ([cubic $ts $vs $b] - $th) * $fa > 0} {
        set va [lindex $v $i]; set vb [lindex $v [expr {$i + 1}]]
        return [expr {$a + ($th - $va) * ($b - $a) / ($vb - $va)}]
    }
    for {set it 0} {$it < 50} {incr it} {
        set m [expr {0.5 * ($a + $b)}]
        set fm [expr {[cubic $ts $vs $m] - $th}]
        if {($fm < 0) == ($fa < 0)} { set a $m; set fa $fm } else { set b $m }
    }
    return [expr {0.5 * ($a + $b)}]
}

# First crossing of level TH (either way) after T0 and before T1, as the report's bench takes an
# output's: the bracketing pair of points, interpolated on the straight line between them.
proc lb::first_cross {t v th t0 t1} {
    set n [llength $t]
    for {set i [expr {max([bsearch $t $t0], 0)}]} {$i < $n - 1} {incr i} {
        set ta [lindex $t $i]
        if {$ta > $t1} break
        set va [lindex $v $i]; set vb [lindex $v [expr {$i + 1}]]
        if {$ta >= $t0 && ($va - $th) * ($vb - $th) <= 0 && $va != $vb} {
            set tb [lindex $t [expr {$i + 1}]]
            return [expr {$ta + ($th - $va) * ($tb - $ta) / ($vb - $va)}]
        }
    }
    return ""
}

# integral of v over [T0, T1] by trapezoids over the simulator's points (ends interpolated)
proc lb::integ {t v t0 t1} {
    set n [llength $t]
    set i [bsearch $t $t0]
    set s 0.0
    set pa $t0; set qa [at $t $v $t0]
    for {incr i} {$i < $n} {incr i} {
        set tb [lindex $t $i]
        if {$tb <= $t0} continue
        if {$tb >= $t1} break
        set vb [lindex $v $i]
        set s [expr {$s + 0.5 * ($qa + $vb) * ($tb - $pa)}]
        set pa $tb; set qa $vb
    }
    set qb [at $t $v $t1]
    set s [expr {$s + 0.5 * ($qa + $qb) * ($t1 - $pa)}]
    return $s
}

# Measure one transient fixture: for each edge (1: input rises at T1, 2: input falls at T2),
# per output its direction (+1/-1/0 from the levels at the edge start and at the window end),
# 50 % delay and 20-80 % transition when it switches, whether it settled; the supply energy
# VDD x charge over the window (plus, for a loaded output still short of VDD at the window's end,
# the charge its load still has to draw: C x (VDD - v)); the number of switching outputs; the
# charge into the toggled pin.
proc lb::measure_tran {dir f tm vdd outs} {
    set cols [readcols [file join $dir tr[dict get $f id].txt]]
    set t [lindex $cols 0]; set sup [lindex $cols 1]; set iin [lindex $cols 2]
    set ramp [ramp [dict get $f slew]]
    # the levels (V) and the derate this bench measures at (lb::conv)
    set fdel [level delay]
    set vdel [expr {$fdel * $vdd}]; set vlo [expr {[level lo] * $vdd}]; set vhi [expr {[level hi] * $vdd}]
    set derate [dict get $::lb::conv derate]
    set res [dict create]
    foreach e {1 2} w0 [list [dict get $tm t1] [dict get $tm t2]] w1 [list [dict get $tm t2] [dict get $tm tstop]] {
        # the input ramp crosses the delay level (a linear 0-100 % ramp)
        set tin [expr {$w0 + $fdel * $ramp}]
        set nsw 0
        set energy [expr {-$vdd * [integ $t $sup $w0 $w1]}]
        set o_res [dict create]
        foreach o $outs oc [lrange $cols 3 end] {
            set v0 [at $t $oc $w0]; set v1 [at $t $oc $w1]
            set d 0
            if {$v0 < 0.5 * $vdd && $v1 > 0.5 * $vdd} { set d 1 } elseif {$v0 > 0.5 * $vdd && $v1 < 0.5 * $vdd} { set d -1 }
            set r [dict create dir $d v0 $v0 v1 $v1]
            if {$d != 0} {
                incr nsw
                set t50 [cross $t $oc $vdel $d $w0 $w1]
                set t20 [cross $t $oc $vlo $d $w0 $w1]
                set t80 [cross $t $oc $vhi $d $w0 $w1]
                dict set r delay [expr {$t50 - $tin}]
                # the table holds the time between the levels divided by the derate
                dict set r trans [expr {($d > 0 ? $t80 - $t20 : $t20 - $t80) / $derate}]
                set rail [expr {$d > 0 ? $vdd : 0.0}]
                dict set r settled [expr {abs($v1 - $rail) <= 0.01 * $vdd}]
                if {$d > 0 && [dict exists [dict get $f loads] $o]} {
                    set energy [expr {$energy + $vdd * [dict get [dict get $f loads] $o] * ($vdd - $v1)}]
                }
            }
            dict set o_res $o $r
        }
        set qin [expr {-[integ $t $iin $w0 $w1]}]
        # input-pin energy: the window the Liberty header states (3 ns + the ramp); a node that creeps
        # up through a Vt drop keeps drawing charge after it, so the full window is kept for the report
        set e3 [expr {-$vdd * [integ $t $sup $w0 [expr {min($w0 + $ramp + 3e-9, $w1)}]]}]
        dict set res $e [dict create outs $o_res energy $energy energy3 $e3 nsw $nsw qin $qin]
    }
    return $res
}

proc lb::measure_dc {dir f vdd} {
    variable cellpins
    set cols [readcols [file join $dir dc[dict get $f id].txt]]
    set vals [lmap c [lrange $cols 1 end] { lindex $c end }]
    set out [dict create leak [expr {-$vdd * [lindex $vals 0]}]]
    foreach o [dict get $cellpins outputs] v [lrange $vals 1 end] { dict set out v $o $v }
    return $out
}

# ---- evaluation ----------------------------------------------------------------------------------
# Fills sim, ok, dev, note of every entry from the measurements M (key -> result).
proc lb::evaluate {M vdd} {
    variable entries; variable tol; variable fixtures; variable cellpins
    set out {}
    foreach en $entries {
        set kind [dict get $en kind]
        dict set en note ""
        switch -- $kind {
            static { lappend out $en; continue }
            delay - transition - power {
                set what [dict get $en what]; set o [dict get $en out]
                set want [expr {[string match *rise* $what] ? 1 : -1}]
                set vals {}
                foreach key [dict get $en keys] {
                    set m [dict get $M $key]
                    set got ""
                    foreach e {1 2} {
                        set r [dict get $m $e outs $o]
                        if {[dict get $r dir] != $want} continue
                        if {$kind eq "delay"} { set got [dict get $r delay]
                        } elseif {$kind eq "transition"} { set got [dict get $r trans]
                        } else {
                            set en_e [dict get $m $e energy]
                            if {$want > 0} { set en_e [expr {$en_e - [dict get $en load] * $vdd * $vdd}] }
                            set got [expr {$en_e / [dict get $m $e nsw]}]
                        }
                        if {![dict get $r settled]} { dict set en note "output not settled within the window" }
                    }
                    if {$got eq ""} {
                        dict set en ok 0
                        dict set en note "$o never [expr {$want > 0 ? "rises" : "falls"}] when [dict get $fixtures $key pin] toggles ([lindex $key 2])"
                        break
                    }
                    lappend vals $got
                }
                if {[dict exists $en ok]} { lappend out $en; continue }
                # delays and transitions: the worst context; energies: the mean of the contexts
                if {$kind eq "power"} {
                    set sim [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}]
                } else {
                    set sim [worst_context $vals]
                }
                set en [judge $en $sim]
            }
            inpower {
                set key [lindex [dict get $en keys] 0]
                set e [expr {[dict get $en what] eq "in_rise" ? 1 : 2}]
                set m [dict get $M $key $e]
                if {[dict get $m nsw] > 0} {
                    dict set en ok 0
                    dict set en note "an output switches when [dict get $fixtures $key pin] toggles under [lindex $key 2]: not an input-pin energy"
                    lappend out $en; continue
                }
                set en [judge $en [dict get $m energy3]]
                dict set en note "over the whole [format %.1f [expr {([dict get $::lb::tm h]) * 1e9}]] ns window: [show inpower [dict get $m energy]]"
            }
            cap {
                set key [lindex [dict get $en keys] 0]
                set cr [expr {[dict get $M $key 1 qin] / $vdd}]
                set cf [expr {-[dict get $M $key 2 qin] / $vdd}]
                set sim [switch -- [dict get $en what] {
                    rise_capacitance { set cr } fall_capacitance { set cf } default { expr {0.5 * ($cr + $cf)} } }]
                set en [judge $en $sim]
            }
            leakage {
                set vals [lmap key [dict get $en keys] { dict get $M $key leak }]
                set en [judge $en [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}]]
            }
            sense {
                set seen {}
                set how {}
                foreach key [dict get $en keys] {
                    set d [dict get $M $key 1 outs [dict get $en out] dir]
                    set s [expr {$d > 0 ? "positive" : ($d < 0 ? "negative" : "none")}]
                    if {$s ni $seen} { lappend seen $s; lappend how "[dict get $en pin] rise -> [dict get $en out] [expr {$d > 0 ? "rise" : ($d < 0 ? "fall" : "stays")}] under [lindex $key 2]" }
                }
                set seen [lsort $seen]
                set stated [dict get $en stated]
                set want [dict get {positive_unate positive negative_unate negative non_unate {negative positive}} $stated]
                dict set en ok [expr {$seen eq $want}]
                dict set en sim [join $seen +]
                dict set en note [join $how "; "]
            }
            function {
                set o [dict get $en out]
                set fn [dict get $cellpins fn $o]
                set bad {}
                foreach key [dict get $en keys] {
                    set a [dict get $fixtures $key assign]
                    set v [dict get $M $key v $o]
                    set lvl [expr {$v > 0.9 * $vdd ? 1 : ($v < 0.1 * $vdd ? 0 : "X")}]
                    set f [lib::feval $fn $a]
                    if {$lvl ne $f} { lappend bad "[akey $a]: $o=$lvl ([format %.3f $v] V), function says $f" }
                }
                dict set en ok [expr {![llength $bad]}]
                dict set en sim "[expr {[llength [dict get $en keys]] - [llength $bad]}]/[llength [dict get $en keys]] vectors"
                dict set en note [join $bad "; "]
            }
        }
        lappend out $en
    }
    set entries $out
}

# deviation and verdict of one numeric entry (SI): |sim - table| <= rel |table| + abs
proc lb::judge {en sim} {
    variable tol
    lassign [dict get $tol [dict get $en kind]] rel abs
    set tab [expr {[dict get $en table] * [dict get $en scale]}]
    set dev [expr {$sim - $tab}]
    set lim [expr {$rel * abs($tab) + $abs}]
    dict set en sim $sim
    dict set en dev $dev
    dict set en lim $lim
    dict set en rel [expr {$tab != 0 ? $dev / abs($tab) : ($dev == 0 ? 0.0 : Inf)}]
    dict set en ok [expr {abs($dev) <= $lim}]
    return $en
}

# ---- the twin check (static): every delay of FILE slower than its typical TWIN's at a
# slow corner (ss), faster at a fast one (ff); the sense is the corner's speed in spec.tcl ---------
# twin_sense CORNER: 1 when the corner's values must be larger than the twin's, -1 smaller.
proc lb::twin_sense {corner} {
    switch -- [kuplet::speed $corner] {
        slow { return 1 }
        fast { return -1 }
        default { kuplet::die "corner $corner is the typical corner (spec.tcl speed): it has no twin" }
    }
}
# the factor a value a hair past its twin carries (twin x 1.001 at a slow corner, x 0.999 at a fast one)
proc lb::twin_hair {sense} { return [expr {$sense > 0 ? 1.001 : 0.999}] }
proc lb::twin_word {sense} { return [expr {$sense > 0 ? "slower" : "faster"}] }
proc lb::twin_check {ln cn twinpath u corner} {
    set sense [twin_sense $corner]
    set mine_file $lib::file; set mine_text $lib::text
    set tl [lib::parse_file $twinpath]
    set twin_file $lib::file; set twin_text $lib::text
    set lib::file $mine_file; set lib::text $mine_text
    set name [lib::arg0 $cn]
    set tc ""
    foreach c [lib::groups $tl cell] { if {[lib::arg0 $c] eq $name} { set tc $c } }
    if {$tc eq ""} { entry kind twin ok 0 where "twin $twin_file" msg "has no cell $name"; return }
    foreach p [lib::groups $cn pin] {
        set o [lib::arg0 $p]
        set tp ""
        foreach q [lib::groups $tc pin] { if {[lib::arg0 $q] eq $o} { set tp $q } }
        if {$tp eq ""} { foreach g [lib::groups $p timing] { entry kind twin ok 0 where "$o twin" msg "twin has no pin $o" }; continue }
        set seen [dict create]
        foreach g [lib::groups $p timing] {
            set key [list [lib::attr $g related_pin] [lib::attr $g when] [lib::attr $g timing_type combinational]]
            dict incr seen $key
            set nth [dict get $seen $key]
            set tg ""; set k 0
            foreach h [lib::groups $tp timing] {
                if {[list [lib::attr $h related_pin] [lib::attr $h when] [lib::attr $h timing_type combinational]] eq $key && [incr k] == $nth} { set tg $h }
            }
            set gl "$o<-[lib::attr $g related_pin][expr {[lib::attr $g when] ne "" ? " when [lib::attr $g when]" : ""}]"
            if {$tg eq ""} { entry kind twin ok 0 where "$gl twin" msg "no twin timing group in $twin_file"; continue }
            # delays only: an output transition need not follow the corner's speed (dcvs_mux2_1's X
            # fall at a 1.5 ns input slew is 71 ps at ss and 102 ps at tt, both confirmed by this
            # bench's simulation: its Q node rises with the keeper's help, which is sharper at ss);
            # every transition is held to the simulation instead
            foreach tt {cell_rise cell_fall} {
                set a [lindex [lib::groups $g $tt] 0]; set b [lindex [lib::groups $tg $tt] 0]
                if {$a eq "" && $b eq ""} continue
                if {$a eq "" || $b eq ""} { entry kind twin ok 0 where "$gl $tt twin" msg "present in only one of the two files"; continue }
                if {[catch {set ta [lib::table $ln $a "$gl $tt"]; set tb [lib::table $tl $b "$gl $tt (twin)"]} err]} {
                    entry kind twin ok 0 where "$gl $tt twin" msg $err; continue
                }
                if {[dict get $ta idx1] ne [dict get $tb idx1] || [dict get $ta idx2] ne [dict get $tb idx2]} {
                    entry kind twin ok 0 where "$gl $tt twin" msg "axes differ from the twin's: no value to compare at the same index"; continue
                }
                # the ratio nearest the rule: the smallest at a slow corner, the largest at a fast one
                set qs {}; set nbad 0; set n 0
                set i 0
                foreach ra [dict get $ta values] rb [dict get $tb values] {
                    set j 0
                    foreach x $ra y $rb {
                        incr n
                        lappend qs [list [expr {$y > 0 ? $x / $y : Inf}] "($i,$j) [fmt $x] vs twin [fmt $y]"]
                        if {!($sense * $x > $sense * $y)} { incr nbad }
                        incr j
                    }
                    incr i
                }
                lassign [twin_nearest $sense $qs] worst wpt
                entry kind twin ok [expr {$nbad == 0}] where "$gl $tt vs twin" \
                    msg "$n values, [expr {$nbad ? "$nbad NOT [twin_word $sense] than the twin's" : "all [twin_word $sense]"}]; [expr {$sense > 0 ? "smallest" : "largest"}] ratio [format %.3f $worst] at $wpt" \
                    ratio $worst what $tt src [lrange [src_values $ta 0 0] 0 2] twinrows [rows_of $twin_text {*}[lrange [src_values $tb 0 0] 1 2]]
            }
        }
    }
}

# ---- report --------------------------------------------------------------------------------------
# A figure in the unit a designer reads it in; EXTRA more decimals (the edge cases print one more).
proc lb::show {kind x {extra 0}} {
    switch -- $kind {
        delay - transition { return [format "%.*f ps" [expr {2 + $extra}] [expr {$x * 1e12}]] }
        power - inpower    { return [format "%.*f fJ" [expr {3 + $extra}] [expr {$x * 1e15}]] }
        cap                { return [format "%.*f fF" [expr {4 + $extra}] [expr {$x * 1e15}]] }
        leakage            { return [format "%.*f pW" [expr {4 + $extra}] [expr {$x * 1e12}]] }
    }
    return $x
}

proc lb::toltext {} {
    variable tol; variable kinds
    return [join [lmap k $kinds { lassign [dict get $tol $k] r a; string cat "$k [format %g [expr {$r * 100}]]% + [show $k $a]" }] ", "]
}

# worst entry per kind (by |dev| / limit) and the failures
proc lb::summary {} {
    variable entries; variable kinds
    set by [dict create]; set fails {}
    foreach en $entries {
        if {![dict get $en ok]} { lappend fails $en }
        set k [dict get $en kind]
        if {$k ni $kinds || ![dict exists $en lim]} continue
        set u [expr {abs([dict get $en dev]) / max([dict get $en lim], 1e-300)}]
        dict lappend by $k [list $u [dict merge $en [dict create u $u]]]
    }
    return [list [dict map {k pairs} $by { largest $pairs }] $fails]
}

proc lb::entry_line {en} {
    set k [dict get $en kind]
    set st [expr {[dict get $en ok] ? "ok  " : "FAIL"}]
    if {$k in {static twin}} { return "$st [format %-10s $k] [dict get $en where]: [dict get $en msg]" }
    if {$k in {sense function}} {
        set t [expr {$k eq "sense" ? [dict get $en stated] : [dict get $en table]}]
        return "$st [format %-10s $k] [dict get $en where]: Liberty $t, simulated [expr {[dict exists $en sim] ? [dict get $en sim] : "-"}] ([dict get $en note])"
    }
    set tab [expr {[dict get $en table] * [dict get $en scale]}]
    set line "$st [format %-10s $k] [format %-52s [dict get $en where]] table [format %12s [show $k $tab]]"
    if {[dict exists $en sim]} {
        append line "  sim [format %12s [show $k [dict get $en sim]]]  dev [format %10s [show $k [dict get $en dev]]] [format %+8.3f%% [expr {[dict get $en rel] * 100}]]  limit [show $k [dict get $en lim]]"
    }
    if {[dict exists $en ctx] && [dict get $en ctx] ne ""} { append line "  \[[dict get $en ctx]\]" }
    if {[dict get $en note] ne ""} { append line "  ([dict get $en note])" }
    return $line
}

proc lb::worst_text {worst} {
    variable kinds
    set parts {}
    foreach k $kinds {
        if {![dict exists $worst $k]} continue
        set w [dict get $worst $k]
        if {$k eq "inpower"} {
            lappend parts "$k [show $k [dict get $w dev]]"
        } else {
            lappend parts "$k [format %+.2f%% [expr {[dict get $w rel] * 100}]]"
        }
    }
    return [join $parts ", "]
}

# ---- check ---------------------------------------------------------------------------------------
proc lb::cellname {arg} {
    set c [regsub {^kuplet__} $arg ""]
    kuplet::cell_dir $c
    return $c
}

# fresh state for one Liberty copy (lb::edge judges many in one process)
proc lb::reset {} {
    variable fixtures [dict create]
    variable forder {}
    variable entries {}
    variable margins {}
    variable cellpins {}
    variable tm {}
}

# Read LIBPATH (cell CELL, corner CORNER, optional twin) and plan its check: fixtures, entries and the
# deck that would simulate them. Returns a dict of what the rest of a check needs.
proc lb::prepare {corner libpath cell twin} {
    reset
    set cspec [dict get [kuplet::spec corners] $corner]
    set vdd [dict get $cspec vdd]
    set sub kuplet__$cell
    set ln [lib::parse_file $libpath]
    set cn ""
    foreach c [lib::groups $ln cell] { if {[lib::arg0 $c] eq $sub} { set cn $c } }
    if {$cn eq ""} { kuplet::die "$lib::file has no cell $sub" }
    set u [units $ln]
    # the file must be the corner it is checked at
    foreach {a want} [list nom_voltage $vdd nom_temperature [dict get $cspec temp]] {
        set v [lib::attr $ln $a]
        entry kind static ok [expr {[kuplet::isnum $v] && abs($v - $want) < 1e-6}] where "library $a" msg "'$v', corner $corner is $want"
    }
    # what the file says its tables were measured at, against what this bench measures at
    declared $ln
    plan $ln $cn $u
    if {$twin ne ""} { twin_check $ln $cn $twin $u $corner }
    set pg [pgpins $cn]
    set rc [file join [kuplet::build_root] $cell ${sub}_rc.spice]
    set ports [subckt_ports $rc $sub]
    foreach p [concat [dict get $::lb::cellpins inputs] [dict get $::lb::cellpins outputs] [dict keys $pg]] {
        if {$p ni $ports} { kuplet::die "pin $p of $lib::file is not a port of [kuplet::rel $rc]" }
    }
    lassign [deck_text $corner $cspec $rc $sub $ports $pg] deck tm
    set ::lb::tm $tm
    return [dict create corner $corner cspec $cspec vdd $vdd cell $cell sub $sub libpath $libpath twin $twin \
        ln $ln cn $cn text $lib::text rc $rc deck $deck tm $tm]
}

# Simulate the deck of CTX in DIR (one ngspice session) and measure every fixture: returns {M secs}
proc lb::simulate {ctx dir keep} {
    variable fixtures; variable forder
    file delete -force $dir
    file mkdir $dir
    kuplet::write_atomic [file join $dir deck.cir] [dict get $ctx deck]
    kuplet::write_atomic [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set ts [clock milliseconds]
    run_ngspice $dir [lmap key $forder { set f [dict get $fixtures $key]; string cat [expr {[dict get $f kind] eq "dc" ? "dc" : "tr"}] [dict get $f id] .txt }]
    set tsim [expr {([clock milliseconds] - $ts) / 1000.0}]
    kuplet::log "libbench [dict get $ctx cell]/[dict get $ctx corner]: ngspice done in ${tsim}s; measuring"
    set M [dict create]
    foreach key $forder {
        set f [dict get $fixtures $key]
        if {[dict get $f kind] eq "tran"} {
            dict set M $key [measure_tran $dir $f [dict get $ctx tm] [dict get $ctx vdd] [dict get $::lb::cellpins outputs]]
        } else {
            dict set M $key [measure_dc $dir $f [dict get $ctx vdd]]
        }
    }
    if {!$keep} { foreach f [glob -nocomplain -directory $dir tr*.txt] { file delete $f } }
    return [list $M $tsim]
}

# ---- the measurement cache ----------------------------------------------------------------------
# A check that simulated leaves its measurements (every fixture's, as lb::evaluate reads them) in
# build/libbench/cache/CELL_CORNER[_TAG].meas, with what they were simulated from: the whole deck text
# (corner, models, temperature, supply, the R+C netlist's path, every fixture with its input ramp and
# load, the transient's timing), the netlist's SHA-256, the simulator (version line and SHA-256 of the
# ngspice binary) and the SHA-256 of the code that turns waveforms into measurements (the bodies of
# the measurement procedures). A later check (--reuse FILE) or lb::edge plans its Liberty copy,
# builds the deck it would simulate and takes the cached measurements only if that deck is the
# cached one line for line and the rest unchanged: ngspice being deterministic (one thread, no random
# source), it then judges exactly as a fresh run. Anything else is refused in one line.
namespace eval lb {
    variable cacheformat libbench-meas-1
    variable measprocs {readcols bsearch at cubic cross first_cross integ measure_tran measure_dc report_measure}
    variable sig ""
}
proc lb::cache_file {name} { return [file join [kuplet::build_root] libbench cache $name.meas] }
proc lb::sha256 {path} {
    if {[catch {exec sha256sum -- $path} out]} { kuplet::die "sha256sum [kuplet::rel $path] failed: [lindex [split $out \n] 0]" }
    return [lindex $out 0]
}
# {measure SHA ngspice TEXT}: what besides the deck decides the measurements
proc lb::signature {} {
    variable sig; variable measprocs
    if {$sig ne ""} { return $sig }
    set code [join [lmap p $measprocs { list $p [info args lb::$p] [info body lb::$p] }] \n]
    if {[catch {exec sha256sum << $code} out]} { kuplet::die "sha256sum failed: [lindex [split $out \n] 0]" }
    set bin [lindex [auto_execok ngspice] 0]
    if {$bin eq ""} { kuplet::die "ngspice is not on PATH" }
    catch {exec $bin --version < /dev/null} ver
    set vl [lsearch -inline -regexp [split $ver \n] {ngspice-[0-9]}]
    set sig [list measure [lindex $out 0] ngspice "[string trim $vl { *}] ([file normalize $bin], SHA-256 [sha256 $bin])"]
    return $sig
}
proc lb::cache_write {path ctx M tsim} {
    variable cacheformat
    set d [dict create format $cacheformat cell [dict get $ctx cell] corner [dict get $ctx corner] \
        lib [kuplet::rel [dict get $ctx libpath]] made [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S -gmt 1] \
        sig [signature] rc [dict get $ctx rc] rcsha [sha256 [dict get $ctx rc]] \
        tsim $tsim tm [dict get $ctx tm] deck [dict get $ctx deck] M $M]
    kuplet::write_atomic $path $d
}
# Where the deck ASKED differs from the CACHED one: "first difference at deck line N: 'ASKED's
# line', cached 'CACHED's line'" (each cut at 80 characters).
proc lb::deck_difference {cached asked} {
    set a [split $cached \n]; set b [split $asked \n]
    set n [expr {max([llength $a], [llength $b])}]
    for {set i 0} {$i < $n} {incr i} { if {[lindex $a $i] ne [lindex $b $i]} break }
    return "first difference at deck line [expr {$i + 1}]: '[string range [lindex $b $i] 0 80]', cached '[string range [lindex $a $i] 0 80]'"
}
proc lb::cache_load {path ctx} {
    variable cacheformat; variable forder
    set what "[dict get $ctx cell]/[dict get $ctx corner]"
    if {![file exists $path]} {
        kuplet::die "no measurements to reuse for $what: [kuplet::rel $path] is missing (a fresh 'tclsh tests/libbench.tcl check [dict get $ctx corner] LIB [dict get $ctx cell]' leaves them there)"
    }
    if {[catch {set d [kuplet::slurp $path]; dict size $d} err] || ![dict exists $d format] || [dict get $d format] ne $cacheformat} {
        kuplet::die "[kuplet::rel $path] is not a libbench measurement cache ($cacheformat)"
    }
    foreach k {cell corner lib made sig rc rcsha tsim tm deck M} {
        if {![dict exists $d $k]} { kuplet::die "[kuplet::rel $path]: a libbench cache without '$k' (damaged): measure afresh" }
    }
    if {[catch {dict get $d sig measure; dict get $d sig ngspice; dict size [dict get $d M]}]} {
        kuplet::die "[kuplet::rel $path]: a libbench cache whose signature or measurements do not read (damaged): measure afresh"
    }
    set p [kuplet::rel $path]
    if {"[dict get $d cell]/[dict get $d corner]" ne $what} { kuplet::die "$p holds the measurements of [dict get $d cell]/[dict get $d corner], not $what" }
    set sig [signature]
    if {[dict get $d sig measure] ne [dict get $sig measure]} {
        kuplet::die "$p was measured by other measurement code (tests/libbench.tcl changed since [dict get $d made]): measure afresh (check without --reuse)"
    }
    if {[dict get $d sig ngspice] ne [dict get $sig ngspice]} {
        kuplet::die "$p was simulated by [dict get $d sig ngspice], this is [dict get $sig ngspice]: measure afresh"
    }
    if {[dict get $d rc] ne [dict get $ctx rc]} {
        kuplet::die "$p was simulated on [kuplet::rel [dict get $d rc]], this check simulates [kuplet::rel [dict get $ctx rc]]"
    }
    if {![file readable [dict get $ctx rc]] || [dict get $d rcsha] ne [sha256 [dict get $ctx rc]]} {
        kuplet::die "$p was simulated on another [kuplet::rel [dict get $ctx rc]] (its SHA-256 changed since [dict get $d made]): measure afresh"
    }
    if {[dict get $d deck] ne [dict get $ctx deck]} {
        set fa [regexp -all -line {^\* fixture } [dict get $d deck]]; set fb [regexp -all -line {^\* fixture } [dict get $ctx deck]]
        kuplet::die "$p does not hold what [kuplet::rel [dict get $ctx libpath]] asks to simulate ($fb fixtures, the cache $fa;\
 [deck_difference [dict get $d deck] [dict get $ctx deck]])"
    }
    foreach key $forder {
        if {![dict exists [dict get $d M] $key]} { kuplet::die "$p: no measurement of fixture '$key' (damaged): measure afresh" }
    }
    return $d
}

proc lb::check {argv} {
    variable entries; variable fixtures; variable forder; variable margins
    set t0 [clock milliseconds]
    lassign [options $argv 3 {twin plant tag reuse} {keep static}] pos opts
    lassign $pos corner libpath cellarg
    set corners [kuplet::spec corners]
    if {![dict exists $corners $corner]} { kuplet::die "no corner '$corner' in spec.tcl (corners are: [join [dict keys $corners] {, }])" }
    set cspec [dict get $corners $corner]
    set vdd [dict get $cspec vdd]
    set cell [cellname $cellarg]
    set sub kuplet__$cell
    set libpath [file normalize $libpath]
    if {![file readable $libpath]} { kuplet::die "[kuplet::rel $libpath]: Liberty file not found" }
    set twin [expr {[dict exists $opts twin] ? [file normalize [dict get $opts twin]] : ""}]
    if {$twin ne "" && ![file readable $twin]} { kuplet::die "[kuplet::rel $twin]: twin Liberty file not found" }
    set tag [expr {[dict exists $opts tag] ? [dict get $opts tag] : ""}]
    if {[dict exists $opts plant]} {
        set kind [dict get $opts plant]
        set out [file join [kuplet::build_root] libbench plant ${cell}_${corner}_$kind.lib]
        plant $kind $libpath $out [dict create from $twin cell $sub]
        set libpath $out
        if {$tag eq ""} { set tag plant_$kind }
    }
    if {$tag eq "" && [file dirname $libpath] ne [file normalize [file join [kuplet::views_root] lib]]} {
        set tag [file rootname [file tail $libpath]]
    }
    # a --static run reports beside the full check, not over it
    if {[dict exists $opts static]} { set tag [expr {$tag eq "" ? "static" : "${tag}_static"}] }
    if {![regexp {^[A-Za-z0-9_.-]*$} $tag]} { kuplet::die "--tag '$tag': letters, digits, _ . - only" }
    set name ${cell}_$corner[expr {$tag ne "" ? "_$tag" : ""}]
    set rpt [file join [kuplet::build_root] libbench $name.rpt]

    set ctx [prepare $corner $libpath $cell $twin]
    set rc [dict get $ctx rc]; set tm [dict get $ctx tm]
    set ntr 0; set ndc 0
    dict for {k f} $fixtures { if {[dict get $f kind] eq "tran"} { incr ntr } else { incr ndc } }
    set fixtext "$ntr transient + $ndc DC fixtures"
    if {[dict exists $opts static]} {
        # only what needs no simulation: the file's own structure, the coverage of every side-input
        # assignment by the timing groups, the axes (a damage these catch needs no deck)
        set entries [lmap en $entries { expr {[dict get $en kind] eq "static" ? $en : [continue]} }]
        set M {}
        set simtext "ngspice not run: --static, the [llength $entries] entries that need no simulation"
        set reused " (--static: no simulation)"
        kuplet::log "libbench $cell/$corner: --static, [llength $entries] entries"
    } elseif {[dict exists $opts reuse]} {
        set cpath [file normalize [dict get $opts reuse]]
        set C [cache_load $cpath $ctx]
        set M [dict get $C M]
        set simtext "ngspice not run: measurements reused from [kuplet::rel $cpath] (one session of $fixtext, [dict get $C tsim]s, made [dict get $C made] for [dict get $C lib])"
        set reused " (measurements reused from [kuplet::rel $cpath])"
        kuplet::log "libbench $cell/$corner: [llength $entries] entries, $fixtext; measurements reused from [kuplet::rel $cpath]"
    } else {
        set dir [file join [kuplet::build_root] libbench scratch $name.[pid]]
        kuplet::log "libbench $cell/$corner: [llength $entries] entries, $fixtext in one ngspice session (tran to [format %.1f [expr {[dict get $tm tstop] * 1e9}]] ns), [kuplet::rel $dir]"
        lassign [simulate $ctx $dir [dict exists $opts keep]] M tsim
        set cpath [cache_file $name]
        cache_write $cpath $ctx $M $tsim
        set simtext "ngspice ${tsim}s, one session: $fixtext; measurements kept in [kuplet::rel $cpath]"
        set reused ""
    }
    evaluate $M $vdd

    lassign [summary] worst fails
    set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set verdict [expr {[llength $fails] ? "FAIL" : "PASS"}]
    set R {}
    lappend R "libbench report: $sub at corner $corner ([dict get $cspec model_section], [dict get $cspec temp] C, $vdd V)" \
        "Liberty: [kuplet::rel $libpath][expr {$twin ne "" ? "   twin: [kuplet::rel $twin]" : ""}]" \
        "Extraction: [kuplet::rel $rc]" \
        "Verdict: $verdict, [llength $fails] of [llength $entries] entries failed; ${secs}s wall ($simtext, tran to [format %.2f [expr {[dict get $tm tstop] * 1e9}]] ns)" \
        "Written by tests/libbench.tcl, which shares no code with tcl/charz.tcl: own deck (PWL inputs, one fixture per context), own measurement (wrdata + Tcl)." \
        "" "Method" \
        "  input: linear 0-100 % ramp of s/[format %.12g [expr {1.0 / [ramp 1.0]}]] (s = table slew, [convtext slew] %, derate [dict get $::lb::conv derate]); rises at [format %.2f [expr {[dict get $tm t1] * 1e9}]] ns, falls at [format %.2f [expr {[dict get $tm t2] * 1e9}]] ns; each edge window [format %.2f [expr {[dict get $tm h] * 1e9}]] ns" \
        "  delay [convtext delay] % in -> [convtext delay] % out; transition [convtext slew] % / derate; the file must declare these, process [dict get $::lb::conv process] (lb::declared); crossings: last crossing in the window, cubic through the 4 nearest points" \
        "  energy: VDD x (supply charge of every power pg_pin) over the window (trapezoids), + C x VDD x (VDD - v) for a loaded output short of VDD at the end;" \
        "    output rise: minus C x VDD^2; divided by the number of outputs that switch on the edge; input-pin energy: every output at 1e-18 F, no output may switch" \
        "  input-pin energy over the window the Liberty header states, 3 ns + the ramp (the whole window's value is noted)" \
        "  capacitance: charge into the pin over each edge / VDD at the middle point of the pin's first arc; leakage: op at gmin 1e-15 S, -VDD x supply current" \
        "  side inputs: the LAST sensitizing assignment (binary order, inputs in Liberty order) of the group's stated sense; non_unate: the last of each sense" \
        "  several contexts: delays/transitions take the worst, energies the mean" \
        "  timing_sense: direction of the output on the input's rising edge, over every fixture of the group" \
        "Tolerances (|sim - table| <= rel x |table| + abs): [toltext]; twin: every delay strictly [expr {$twin eq "" ? "larger (slow corner) or smaller (fast)" : [expr {[twin_sense $corner] > 0 ? "larger" : "smaller"}]}] than the twin's" \
        "" "Worst deviation per entry type"
    dict for {k w} $worst { lappend R "  [format %-10s $k] [entry_line $w]" }
    lappend R "" "Catch margins (how many tolerances a damage would move the best checked point)"
    foreach m $margins { lappend R "  $m" }
    if {[llength $fails]} { lappend R "" "Failures ([llength $fails])"; foreach en $fails { lappend R "  [entry_line $en]" } }
    lappend R "" "Every entry"
    foreach en $entries { lappend R "  [entry_line $en]" }
    kuplet::write_atomic $rpt [join $R \n]\n

    set nk {}
    foreach k {sense function twin} {
        set all [lsearch -all -inline -index 0 [lmap en $entries { list [dict get $en kind] [dict get $en ok] }] $k]
        if {[llength $all]} { lappend nk "$k [llength [lsearch -all -index 1 $all 1]]/[llength $all]" }
    }
    if {$verdict eq "PASS"} {
        if {[dict exists $opts static]} { lappend nk "static [llength $entries]/[llength $entries]" }
        set detail "[expr {[dict size $worst] ? "worst [worst_text $worst]; " : ""}][join $nk {, }] ok; report [kuplet::rel $rpt]$reused"
    } else {
        set byk [dict create]
        foreach en $fails { dict incr byk [dict get $en kind] }
        set first [lindex $fails 0]
        foreach en $fails { if {[dict get $en kind] in {static twin sense function}} { set first $en; break } }
        set detail "[llength $fails] failed ([join [lmap {k n} $byk {string cat "$k $n"}] {, }]); first: [regsub -all {\s+} [string range [entry_line $first] 5 end] { }]; report [kuplet::rel $rpt]$reused"
    }
    puts "STEP libbench $cell/$corner $verdict ${secs}s $detail"
    flush stdout
    exit [expr {$verdict eq "PASS" ? 0 : 1}]
}

# ---- edge: just past and just inside every tolerance, judged from one set of measurements ---------
# For each entry type one checked point (the one already nearest its limit; for leakage the smallest
# state, see below): four copies of the Liberty with that one number set to sim +/- 1.05 x its limit
# (each must FAIL, by that entry alone) and sim +/- 0.95 x its limit (each must PASS). The number T is
# solved so that |T - sim| = f x (rel |T| + abs) holds for the number as written (7 significant
# digits; the ratio it reaches is printed). With --twin (ss, ff): one delay set to its tt twin x 1.00
# (not strictly larger / smaller: must FAIL, by the twin rule alone) and to the twin x 1.001 at a slow
# corner, x 0.999 at a fast one (must PASS).
# Every copy is read, planned and judged as a check would, from the cached measurements of the
# committed file's check (its deck must be the copy's deck line for line).
# T (SI) on side SIDE (+1 above, -1 below) of SIM with |T - SIM| = F x (rel |T| + abs)
proc lb::edge_value {kind sim f side} {
    variable tol
    lassign [dict get $tol $kind] rel abs
    set T [expr {($sim + $side * $f * $abs) / (1.0 - $side * $f * $rel)}]
    if {$T < 0} { set T [expr {($sim + $side * $f * $abs) / (1.0 + $side * $f * $rel)}] }
    return $T
}

# TEXT with the numbers of EDITS ({src value} ...) replaced, the rest as it was
proc lb::apply_edits {text edits} {
    set order [lsort -integer -decreasing -index 0 [lmap ed $edits { list [lindex $ed 0 1] $ed }]]
    foreach o $order {
        lassign [lindex $o 1] src val
        lassign $src type s e
        if {$type eq "simple"} {
            set text [string replace $text $s $e "[lindex $src 3] : $val;"]
        } else {
            lassign [lrange $src 3 4] i j
            set rows [rows_of $text $s $e]
            if {$i >= [llength $rows] || $j >= [llength [lindex $rows $i]]} { kuplet::die "edge: no value ($i,$j) in the values at offset $s" }
            lset rows $i $j $val
            set text [string replace $text $s $e [values_text $text [dict create s $s] $rows]]
        }
    }
    return $text
}

proc lb::edge {argv} {
    variable tol; variable kinds; variable entries
    set t0 [clock milliseconds]
    lassign [options $argv 3 {twin reuse} {fresh}] pos opts
    lassign $pos corner libpath cellarg
    set corners [kuplet::spec corners]
    if {![dict exists $corners $corner]} { kuplet::die "no corner '$corner' in spec.tcl (corners are: [join [dict keys $corners] {, }])" }
    set vdd [dict get $corners $corner vdd]
    set cell [cellname $cellarg]
    set libpath [file normalize $libpath]
    if {![file readable $libpath]} { kuplet::die "[kuplet::rel $libpath]: Liberty file not found" }
    set twin [expr {[dict exists $opts twin] ? [file normalize [dict get $opts twin]] : ""}]
    if {$twin ne "" && ![file readable $twin]} { kuplet::die "[kuplet::rel $twin]: twin Liberty file not found" }
    if {[dict exists $opts fresh] && [dict exists $opts reuse]} { kuplet::die "--fresh and --reuse exclude each other: [usage]" }
    # the measurements: those the check of this very file left (named as check names them), or fresh
    set name ${cell}_$corner
    if {[file dirname $libpath] ne [file normalize [file join [kuplet::views_root] lib]]} { append name _[file rootname [file tail $libpath]] }
    set cpath [expr {[dict exists $opts reuse] ? [file normalize [dict get $opts reuse]] : [cache_file $name]}]
    set ctx [prepare $corner $libpath $cell $twin]
    if {[dict exists $opts fresh]} {
        lassign [simulate $ctx [file join [kuplet::build_root] libbench scratch ${name}_edge.[pid]] 0] M tsim
        cache_write $cpath $ctx $M $tsim
        set how "simulated afresh (${tsim}s), kept in [kuplet::rel $cpath]"
    } else {
        set M [dict get [cache_load $cpath $ctx] M]
        set how "measurements reused from [kuplet::rel $cpath]"
    }
    set deck [dict get $ctx deck]; set text [dict get $ctx text]
    set outdir [file join [kuplet::build_root] libbench edge]
    set rpt [file join $outdir $name.rpt]
    evaluate $M $vdd
    lassign [summary] - fails
    if {[llength $fails]} {
        set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
        puts "STEP libbench-edge $cell/$corner FAIL ${secs}s the Liberty itself fails the check ([llength $fails] entries; first: [regsub -all {\s+} [string range [entry_line [lindex $fails 0]] 5 end] { }]): no edge to test"
        exit 1
    }
    set base $entries

    # the cases: dicts of name, kind, where and what (the entry that must fail alone), must, value, edits ({src value} ...)
    set cases {}
    set notes {}
    foreach kind $kinds {
        set cands [lmap en $base { if {[dict get $en kind] eq $kind && [dict exists $en src] && [dict get $en src] ne "" && [dict exists $en lim]} { set en } else continue }]
        if {$kind eq "leakage"} {
            # a state's value moves the states' mean, which cell_leakage_power must equal (to 0.1 %): the
            # copy re-sets cell_leakage_power to the new mean; the smallest state moves it least. Without
            # states, cell_leakage_power itself.
            set states [lsort -real -index 1 [lmap en $cands { if {[dict get $en what] ne "state"} continue; list $en [expr {abs([dict get $en table])}] }]]
            if {[llength $states]} { set cands [lmap c $states { lindex $c 0 }] }
        } else {
            set cands [lsort -real -decreasing -index 1 [lmap en $cands { list $en [expr {abs([dict get $en dev]) / [dict get $en lim]}] }]]
            set cands [lmap c $cands { lindex $c 0 }]
        }
        if {![llength $cands]} { lappend notes "$kind: no checked point in this file"; continue }
        set en [lindex $cands 0]
        set sim [dict get $en sim]; set scale [dict get $en scale]
        foreach {cname f side must} {past+ 1.05 1 FAIL past- 1.05 -1 FAIL inside+ 0.95 1 PASS inside- 0.95 -1 PASS} {
            set val [format %.7g [expr {[edge_value $kind $sim $f $side] / $scale}]]
            set edits [list [list [dict get $en src] $val]]
            set extra ""
            if {$kind eq "leakage" && [dict get $en what] eq "state"} {
                set states [lmap e $base { if {[dict get $e kind] eq "leakage" && [dict get $e what] eq "state"} { set e } else continue }]
                set mean [expr {[tcl::mathop::+ {*}[lmap e $states { expr {[dict get $e src] eq [dict get $en src] ? $val : [dict get $e table]} }]] / [llength $states]}]
                foreach e $base {
                    if {[dict get $e kind] eq "leakage" && [dict get $e what] eq "mean" && [dict get $e src] ne ""} {
                        set mv [format %.7g $mean]
                        lappend edits [list [dict get $e src] $mv]
                        set extra " (cell_leakage_power re-set to the states' new mean $mv)"
                    }
                }
            }
            lappend cases [dict create name [string map {+ _hi - _lo} ${kind}_$cname] kind $kind where [dict get $en where] what [dict get $en kind] \
                must $must f $f side $side value $val edits $edits extra $extra]
        }
    }
    if {$twin ne ""} {
        set twins [lmap en $base { if {[dict get $en kind] eq "twin" && [dict exists $en src]} { set en } else continue }]
        # the checked points of each twin table, and whether tt x 1.001 (ff: x 0.999) there is within
        # the simulation's tolerance
        set hair [twin_hair [twin_sense $corner]]
        set best ""; set bu Inf
        foreach tw $twins {
            lassign [dict get $tw src] - s e
            foreach en $base {
                if {[dict get $en kind] ni {delay transition} || ![dict exists $en src] || [lrange [dict get $en src] 1 2] ne [list $s $e]} continue
                lassign [lrange [dict get $en src] 3 4] i j
                set v [expr {[format %.7g [expr {[lindex [dict get $tw twinrows] $i $j] * $hair}]] * [dict get $en scale]}]
                lassign [dict get $tol [dict get $en kind]] rel abs
                set u [expr {abs([dict get $en sim] - $v) / ($rel * abs($v) + $abs)}]
                if {$u < $bu} { set bu $u; set best [list $tw $i $j "[dict get $en where]"] }
            }
        }
        if {$best ne "" && $bu <= 1.0} {
            lassign $best tw i j
            set why "a checked point: tt x $hair is [format %.3f $bu] x its limit from the simulation"
        } elseif {[llength $twins]} {
            # no checked point can: ss is far slower (ff far faster) than tt everywhere this bench simulates; a point the
            # simulation does not read carries the twin rule alone (the first one of the first table)
            set tw [lindex $twins 0]
            lassign [dict get $tw src] - s e
            set checked [lmap en $base { if {[dict exists $en src] && [lrange [dict get $en src] 0 2] eq [list values $s $e]} { lrange [dict get $en src] 3 4 } else continue }]
            set pt ""
            set rows [dict get $tw twinrows]
            for {set i 0} {$i < [llength $rows] && $pt eq ""} {incr i} {
                for {set j 0} {$j < [llength [lindex $rows $i]]} {incr j} { if {[list $i $j] ni $checked} { set pt [list $i $j]; break } }
            }
            if {$pt eq ""} { kuplet::die "edge: every point of [dict get $tw where] is checked by simulation and none can carry the twin case" }
            lassign $pt i j
            set why "a point the simulation does not read: at every checked point tt x $hair would be >= [format %.1f $bu] x its limit from the $corner simulation (nearest: [lindex $best 3]), so the twin rule is judged alone here"
        }
        if {[llength $twins]} {
            set tv [lindex [dict get $tw twinrows] $i $j]
            set above [format %.7g [expr {$tv * $hair}]]
            if {!([twin_sense $corner] * $above > [twin_sense $corner] * $tv)} { kuplet::die "edge: tt $tv x $hair prints as $above, not [twin_word [twin_sense $corner]]" }
            set src [concat [dict get $tw src] [list $i $j]]
            foreach {cname val must} [list twin_eq $tv FAIL twin_past $above PASS] {
                lappend cases [dict create name $cname kind twin where [dict get $tw where] what twin must $must value $val twinvalue $tv \
                    point "($i,$j)" edits [list [list $src $val]] extra "" why $why]
            }
            lappend notes "twin: $why"
        }
    }

    # judge every copy
    file mkdir $outdir
    set lines {}; set nwrong 0; set firstwrong ""; set R {}
    foreach c $cases {
        set path [file join $outdir ${name}_[dict get $c name].lib]
        set copy "/* EDGE COPY (tests/libbench.tcl edge [dict get $c name], must [dict get $c must]): [dict get $c where] = [dict get $c value][dict get $c extra]. Not a library view. */\n[apply_edits $text [dict get $c edits]]"
        kuplet::write_atomic $path $copy
        set c2 [prepare $corner $path $cell $twin]
        set got ""; set reason ""
        if {[dict get $c2 deck] ne $deck} {
            set reason "asks for another simulation than the measured one"
        } else {
            evaluate $M $vdd
            lassign [summary] - f2
            set got [expr {[llength $f2] ? "FAIL" : "PASS"}]
            set target ""
            foreach en $entries { if {[dict get $en kind] eq [dict get $c what] && [dict get $en where] eq [dict get $c where]} { set target $en } }
            set others [lmap en $f2 { if {[dict get $en kind] eq [dict get $c what] && [dict get $en where] eq [dict get $c where]} continue; set en }]
            if {[llength $others]} { set reason "also failed: [regsub -all {\s+} [string range [entry_line [lindex $others 0]] 5 end] { }][expr {[llength $others] > 1 ? " (+[expr {[llength $others] - 1}] more)" : ""}]" }
        }
        set ok [expr {$got eq [dict get $c must] && $reason eq ""}]
        set kind [dict get $c kind]
        if {$kind eq "twin"} {
            set sn [twin_sense $corner]
            set rel [expr {[dict get $c name] eq "twin_eq" ? "= tt twin [dict get $c twinvalue] (x 1.00)" : "[expr {$sn > 0 ? ">" : "<"}] tt twin [dict get $c twinvalue] (x [format %.6f [expr {[dict get $c value] / [dict get $c twinvalue]}]])"}]
            set desc "[dict get $c where] [dict get $c point]: $corner value [dict get $c value] $rel; limit: strictly [expr {$sn > 0 ? "larger" : "smaller"}] than the twin ([dict get $c why])"
        } else {
            set desc "[dict get $c where]: table [dict get $c value]"
            if {$target ne "" && [dict exists $target dev]} {
                set dev [dict get $target dev]; set lim [dict get $target lim]
                append desc " ([show $kind [expr {[dict get $target table] * [dict get $target scale]}] 1]) vs sim [show $kind [dict get $target sim] 1]:\
 |dev| [show $kind [expr {abs($dev)}] 1] = [format %.4f [expr {abs($dev) / $lim}]] x limit [show $kind $lim 1]"
            }
            append desc [dict get $c extra]
        }
        set line "[expr {$ok ? "ok   " : "WRONG"}] [format %-10s $kind] [format %-11s [string map [list ${kind}_ ""] [dict get $c name]]] $desc -> check [expr {$got eq "" ? "not judged" : $got}][expr {$got eq "FAIL" && $reason eq "" ? " (this entry alone)" : ""}], must [dict get $c must][expr {$reason ne "" ? "; $reason" : ""}]"
        puts $line
        lappend R $line "      copy: [kuplet::rel $path]"
        if {!$ok} { incr nwrong; if {$firstwrong eq ""} { set firstwrong "[dict get $c name]: [expr {$got eq "" ? $reason : "check $got, must [dict get $c must][expr {$reason ne "" ? "; $reason" : ""}]"}]" } }
    }
    set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set n [llength $cases]
    set verdict [expr {$nwrong || !$n ? "FAIL" : "PASS"}]
    set head [list "libbench edge cases: kuplet__$cell at corner $corner, [kuplet::rel $libpath][expr {$twin ne "" ? " (twin [kuplet::rel $twin])" : ""}]" \
        "Verdict: $verdict, [expr {$n - $nwrong}] of $n cases as they must be; ${secs}s; $how" \
        "Tolerances (|sim - table| <= rel x |table| + abs): [toltext]" \
        "Past: one number at sim +/- 1.05 x its limit must fail, by its entry alone; inside: at sim +/- 0.95 x its limit the whole check must pass." \
        {*}[lmap x $notes { string cat "Note: " $x }] ""]
    kuplet::write_atomic $rpt [join [concat $head $R] \n]\n
    set missing [lmap k $kinds { if {[lsearch -exact [lmap c $cases { dict get $c kind }] $k] >= 0} continue; set k }]
    if {$verdict eq "PASS"} {
        set detail "$n of $n cases as they must be ([join [lmap k $kinds { if {$k in $missing} continue; set k }] {, }]: 1.05 x limit fails, 0.95 x passes, both sides[expr {$twin ne "" ? "; twin: = tt fails, tt x [twin_hair [twin_sense $corner]] passes" : ""}]); $how; report [kuplet::rel $rpt]"
    } else {
        set detail "[expr {$n ? "$nwrong of $n cases WRONG; first: $firstwrong" : "no case"}]; report [kuplet::rel $rpt]"
    }
    if {[llength $missing]} { append detail "; no checked point for: [join $missing {, }]" }
    puts "STEP libbench-edge $cell/$corner $verdict ${secs}s $detail"
    flush stdout
    exit [expr {$verdict eq "PASS" ? 0 : 1}]
}

# ---- planted damages (copies under build/ only) ---------------------------------------------------
# factor2    one table (or one number: capacitance, leakage value) multiplied by 2
#            (default: cell_rise of the first timing group; --at O<-R[#n][:TABLE] | PIN:ATTR |
#            PIN:rise_power|fall_power (input pin) | leakage#n | cell_leakage_power)
# risefall   cell_rise<->cell_fall and rise_transition<->fall_transition of one timing group
# indexswap  the index_1 and index_2 attributes of one table exchanged (default: the first cell_rise)
# transpose  the values of one table transposed, axes kept (values read at the mirrored points)
# unate      timing_sense of one timing group flipped (positive <-> negative; non_unate -> positive)
# minmax     every delay and transition table replaced by the --from file's (ss or ff values -> tt values)
proc lb::plant {kind in out opts} {
    set out [file normalize $out]
    set broot [file normalize [kuplet::build_root]]
    if {![string match $broot/* $out]} { kuplet::die "plant writes only under [kuplet::rel $broot]/, not [kuplet::rel $out]" }
    if {$kind ni {factor2 risefall indexswap transpose unate minmax function dropsense whenswap}} {
        kuplet::die "unknown damage '$kind' (factor2 risefall indexswap transpose unate minmax function dropsense whenswap)"
    }
    set ln [lib::parse_file $in]
    set text $lib::text
    set cells [lib::groups $ln cell]
    set cn [lindex $cells 0]
    if {[dict exists $opts cell] && [dict get $opts cell] ne ""} {
        set want [dict get $opts cell]
        if {![string match kuplet__* $want]} { set want kuplet__$want }
        set cn ""
        foreach c $cells { if {[lib::arg0 $c] eq $want} { set cn $c } }
        if {$cn eq ""} { kuplet::die "[kuplet::rel $in] has no cell $want" }
    }
    if {$cn eq ""} { kuplet::die "[kuplet::rel $in] has no cell" }
    set at [expr {[dict exists $opts at] ? [dict get $opts at] : ""}]
    set edits {}
    switch -- $kind {
        factor2 {
            set n [at_node $cn $at cell_rise]
            lassign $n node what
            if {[dict get $node type] eq "simple"} {
                set v [lib::attr [dict create body [list $node]] [dict get $node name]]
                lappend edits [list [dict get $node s] [dict get $node e] "[dict get $node name] : [scale_num $v 2.0];"]
            } else {
                set vn [lib::complex $node values]
                lappend edits [list [dict get $vn s] [dict get $vn e] [values_text $text $vn [lmap r [dict get $vn args] { lmap x [regexp -all -inline {[^,\s]+} $r] { scale_num $x 2.0 } }]]]
            }
            set desc "$what x 2"
        }
        risefall {
            lassign [at_group $cn $at] g what
            foreach {a b} {cell_rise cell_fall rise_transition fall_transition} {
                set na [lib::complex [lindex [lib::groups $g $a] 0] values]
                set nb [lib::complex [lindex [lib::groups $g $b] 0] values]
                lappend edits [list [dict get $na s] [dict get $na e] [string range $text [dict get $nb s] [dict get $nb e]]]
                lappend edits [list [dict get $nb s] [dict get $nb e] [string range $text [dict get $na s] [dict get $na e]]]
            }
            set desc "$what: cell_rise<->cell_fall, rise_transition<->fall_transition"
        }
        indexswap - transpose {
            lassign [at_node $cn $at cell_rise] node what
            if {[dict get $node type] ne "group"} { kuplet::die "--at $at is not a table" }
            if {$kind eq "indexswap"} {
                set i1 [lib::complex $node index_1]; set i2 [lib::complex $node index_2]
                if {$i1 eq "" || $i2 eq ""} { kuplet::die "$what has no index_1 and index_2 of its own" }
                lappend edits [list [dict get $i1 s] [dict get $i1 e] "index_1(\"[join [dict get $i2 args] {, }]\");"]
                lappend edits [list [dict get $i2 s] [dict get $i2 e] "index_2(\"[join [dict get $i1 args] {, }]\");"]
                set desc "$what: index_1 and index_2 exchanged"
            } else {
                set vn [lib::complex $node values]
                set rows [lmap r [dict get $vn args] { regexp -all -inline {[^,\s]+} $r }]
                if {[llength $rows] != [llength [lindex $rows 0]]} { kuplet::die "$what is not square" }
                set tr {}
                for {set j 0} {$j < [llength $rows]} {incr j} { lappend tr [lmap r $rows { lindex $r $j }] }
                lappend edits [list [dict get $vn s] [dict get $vn e] [values_text $text $vn $tr]]
                set desc "$what: values transposed"
            }
        }
        unate {
            lassign [at_group $cn $at] g what
            set sn ""
            foreach c [dict get $g body] { if {[dict get $c type] eq "simple" && [dict get $c name] eq "timing_sense"} { set sn $c } }
            if {$sn eq ""} { kuplet::die "$what has no timing_sense" }
            set old [lib::attr $g timing_sense]
            set new [dict get {positive_unate negative_unate negative_unate positive_unate non_unate positive_unate} $old]
            lappend edits [list [dict get $sn s] [dict get $sn e] "timing_sense : \"$new\";"]
            set desc "$what: timing_sense $old -> $new"
        }
        function {
            # the first output's function with & and | exchanged (and2 -> or2, nand2 -> nor2)
            set pn ""
            foreach p [lib::groups $cn pin] { if {[lib::attr $p function] ne ""} { set pn $p; break } }
            if {$pn eq ""} { kuplet::die "[lib::arg0 $cn] has no output with a function" }
            set fnode ""
            foreach c [dict get $pn body] { if {[dict get $c type] eq "simple" && [dict get $c name] eq "function"} { set fnode $c } }
            set old [lib::attr $pn function]
            set new [string map {& | | & * + + *} $old]
            if {$new eq $old} { kuplet::die "function '$old' of [lib::arg0 $pn] has no & or | to exchange" }
            lappend edits [list [dict get $fnode s] [dict get $fnode e] "function : \"$new\";"]
            set desc "[lib::arg0 $cn] pin [lib::arg0 $pn]: function $old -> $new"
        }
        dropsense - whenswap {
            # the first output pin with two timing groups on one related pin (a non-unate input's
            # two senses): the second group dropped, or the two groups' 'when's exchanged
            set pair ""
            foreach p [lib::groups $cn pin] {
                set byrel [dict create]
                foreach g [lib::groups $p timing] { dict lappend byrel [lib::attr $g related_pin] $g }
                dict for {r gs} $byrel { if {[llength $gs] == 2 && $pair eq ""} { set pair [list $p $r {*}$gs] } }
                if {$pair ne ""} break
            }
            if {$pair eq ""} { kuplet::die "[lib::arg0 $cn] has no input with two timing groups (a non-unate input)" }
            lassign $pair p r g1 g2
            set what "[lib::arg0 $cn] pin [lib::arg0 $p] related_pin $r"
            if {$kind eq "dropsense"} {
                lappend edits [list [dict get $g2 s] [dict get $g2 e] ""]
                set desc "$what: its [lib::attr $g2 timing_sense] timing group dropped"
            } else {
                set wn {}
                foreach g [list $g1 $g2] {
                    set n ""
                    foreach c [dict get $g body] { if {[dict get $c type] eq "simple" && [dict get $c name] eq "when"} { set n $c } }
                    if {$n eq ""} { kuplet::die "$what: a timing group without 'when'" }
                    lappend wn $n
                }
                lassign $wn n1 n2
                lappend edits [list [dict get $n1 s] [dict get $n1 e] "when : \"[lib::attr $g2 when]\";"]
                lappend edits [list [dict get $n2 s] [dict get $n2 e] "when : \"[lib::attr $g1 when]\";"]
                set desc "$what: the 'when's of its two timing groups exchanged ([lib::attr $g1 when] <-> [lib::attr $g2 when])"
            }
        }
        minmax {
            if {![dict exists $opts from] || [dict get $opts from] eq ""} { kuplet::die "plant minmax needs --from TWIN.lib (the tt file whose values replace these)" }
            set fl [lib::parse_file [dict get $opts from]]
            set ftext $lib::text
            set fc ""
            foreach c [lib::groups $fl cell] { if {[lib::arg0 $c] eq [lib::arg0 $cn]} { set fc $c } }
            if {$fc eq ""} { kuplet::die "[kuplet::rel [dict get $opts from]] has no cell [lib::arg0 $cn]" }
            set n 0
            foreach p [lib::groups $cn pin] {
                set fp [lindex [lmap q [lib::groups $fc pin] { if {[lib::arg0 $q] eq [lib::arg0 $p]} { set q } else continue }] 0]
                if {$fp eq ""} continue
                foreach g [lib::groups $p timing] fg [lib::groups $fp timing] {
                    if {$g eq "" || $fg eq ""} continue
                    foreach tt {cell_rise cell_fall rise_transition fall_transition} {
                        set a [lindex [lib::groups $g $tt] 0]; set b [lindex [lib::groups $fg $tt] 0]
                        if {$a eq "" || $b eq ""} continue
                        set na [lib::complex $a values]; set nb [lib::complex $b values]
                        lappend edits [list [dict get $na s] [dict get $na e] [string range $ftext [dict get $nb s] [dict get $nb e]]]
                        incr n
                    }
                }
            }
            set desc "$n delay/transition tables of [lib::arg0 $cn] replaced by [kuplet::rel [dict get $opts from]]'s"
        }
    }
    # splice from the end so the earlier offsets stay valid
    foreach ed [lsort -integer -decreasing -index 0 $edits] {
        lassign $ed s e new
        set text [string replace $text $s $e $new]
    }
    set text "/* DAMAGED COPY (tests/libbench.tcl plant $kind): $desc. Not a library view. */\n$text"
    kuplet::write_atomic $out $text
    kuplet::log "planted $kind in [kuplet::rel $out]: $desc"
    return $desc
}

proc lb::scale_num {x f} {
    set d [expr {[regexp {\.(\d+)} $x -> frac] ? [string length $frac] : 0}]
    return [format %.${d}f [expr {$x * $f}]]
}

# a values(...) attribute for ROWS, laid out as the one it replaces
proc lb::values_text {text vn rows} {
    set s [dict get $vn s]
    set ls [string last \n $text $s]
    set col [expr {$s - $ls - 1 + [string length "values("]}]
    set pad [string repeat " " $col]
    set parts [lmap r $rows { string cat \" [join $r ", "] \" }]
    return "values([join $parts ", \\\n$pad"]);"
}

# --at O<-R[#n] -> {timing group, label}; default: the first timing group of the first output
proc lb::at_group {cn at} {
    set spec [lindex [split $at :] 0]
    set wo ""; set wr ""; set wn 1
    if {$spec ne "" && ![regexp {^([^<]+)<-([^#]+)(?:#(\d+))?$} $spec -> wo wr wn]} { kuplet::die "--at '$at': write O<-R or O<-R#n, e.g. X<-A" }
    if {$wn eq ""} { set wn 1 }
    foreach p [lib::groups $cn pin] {
        set o [lib::arg0 $p]
        set k 0
        foreach g [lib::groups $p timing] {
            set r [lib::attr $g related_pin]
            if {$spec ne "" && ($o ne $wo || $r ne $wr)} continue
            incr k
            if {$spec eq "" || $k == $wn} { return [list $g "$o<-$r timing #$k"] }
        }
    }
    kuplet::die "no timing group '$spec' (write O<-R or O<-R#n, e.g. X<-A)"
}

# --at as a node: {node label}; DEFAULT is the table of the default group
proc lb::at_node {cn at default} {
    lassign [split $at :] head tail
    if {$at eq "" || [string match *<-* $head]} {
        if {$tail eq ""} { set tail $default }
        if {$tail in {rise_power fall_power}} {
            regexp {^(.*)<-([^#]*)} $head -> o r
            foreach p [lib::groups $cn pin] {
                if {[lib::arg0 $p] ne $o} continue
                foreach g [lib::groups $p internal_power] {
                    if {[lib::attr $g related_pin] eq $r} { return [list [lindex [lib::groups $g $tail] 0] "$o<-$r $tail"] }
                }
            }
            kuplet::die "no internal_power of $o related to $r"
        }
        lassign [at_group $cn $head] g what
        set t [lindex [lib::groups $g $tail] 0]
        if {$t eq ""} { kuplet::die "$what has no $tail" }
        return [list $t "$what $tail"]
    }
    if {[regexp {^leakage#(\d+)$} $at -> n]} {
        set g [lindex [lib::groups $cn leakage_power] [expr {$n - 1}]]
        if {$g eq ""} { kuplet::die "no leakage_power #$n" }
        foreach c [dict get $g body] { if {[dict get $c name] eq "value"} { return [list $c "leakage_power #$n ([lib::attr $g when])"] } }
    }
    if {$at eq "cell_leakage_power"} {
        foreach c [dict get $cn body] { if {[dict get $c type] eq "simple" && [dict get $c name] eq $at} { return [list $c $at] } }
    }
    foreach p [lib::groups $cn pin] {
        if {[lib::arg0 $p] ne $head} continue
        if {$tail in {rise_power fall_power}} {
            set g [lindex [lib::groups $p internal_power] 0]
            if {$g ne ""} { return [list [lindex [lib::groups $g $tail] 0] "$head internal_power $tail"] }
        }
        foreach c [dict get $p body] { if {[dict get $c type] eq "simple" && [dict get $c name] eq $tail} { return [list $c "$head $tail"] } }
    }
    kuplet::die "--at '$at' names nothing in [lib::arg0 $cn]"
}

# ---- report: re-measure the kit comparison report's delay tables ---------------------------------
# reports/CELL.md states its bench: ideal 0-100 % input ramps of R ps, L fF on every output, delays
# 50 % -> 50 %, worst context per timing group, our cell and the kit cells from the same Magic R+C
# extraction. This rebuilds that bench from the report's own words (not from tcl/compare.tcl): one
# ngspice session per corner, every cell in it, every sensitizing context of every input as a fixture
# with every output loaded; each delay row of the report (ours and the kit cell's) must agree within
# the delay tolerance, at the worst of the contexts its timing group names.
# A row's timing group: "positive_unate" or "negative_unate" (every context of that sense), or
# "SENSE, P=v P=v or P=v P=v" (those side-input states only). This bench finds the senses itself,
# from the simulated edges: the rows of each corner must be exactly its groups, one row each, and an
# input that moves an output both ways must have a row per sense with that sense's side-input
# states, so a row that takes the worst of both senses fails (shared/cases/c-xor-per-sense).
# A damaged copy of report MD in DIR (see lb::report's --plant); returns its path. Kinds:
#   factor2      our delay of its first delay row doubled
#   risefall     our delays of its first row and of the same arc and group's other edge exchanged
#   sensemerge   the first two rows of one arc and edge with two senses replaced by one row of the
#                worse sense's group without side-input states, ours and the kit's the worst of both
#                (the comparison as it was before issue 39)
#   senseworst   the first of those two rows with ours and the kit's the worst of both senses, its
#                group as it was
#   energyhalf   every energy of every corner's energy table halved, ours, the kit cells' and the
#                kit sum, in every row and the mean, the ratios kept (shared/cases/c-energy: a
#                bench that halves every energy it measures)
proc lb::report_plant {kind md dir} {
    if {$kind ni {factor2 risefall sensemerge senseworst energyhalf}} { kuplet::die "unknown report damage '$kind' (factor2 risefall sensemerge senseworst energyhalf)" }
    set lines [split [kuplet::slurp $md] \n]
    set rows [rrow::delay_rows $lines]
    if {[llength $rows] < 2} { kuplet::die "[kuplet::rel $md]: fewer than two delay rows" }
    lassign [lindex $rows 0] i1 f1
    switch -- $kind {
        energyhalf {
            set nt 0
            foreach corner [kuplet::corners] {
                if {[catch {rrow::energy_table $lines $corner} et]} { kuplet::die "[kuplet::rel $md]: $et" }
                foreach i [lmap r [list {*}[dict get $et rows] [dict get $et mean]] { lindex $r 0 }] {
                    lassign [rrow::energy_cells [lindex $lines $i]] mean c
                    for {set k 2} {$k < [llength $c] - 1} {incr k} {
                        if {[lindex $c $k] ne ""} { lset c $k [format %.2f [expr {0.5 * [lindex $c $k]}]] }
                    }
                    lset lines $i [rrow::energy_line $c $mean]
                }
                incr nt
            }
            set desc "every energy of $nt energy tables halved (ours, the kit cells', the kit sum; rows and mean), the ratios kept"
        }
        factor2 {
            lset f1 3 [format %.1f [expr {2.0 * [lindex $f1 3]}]]
            lset lines $i1 [rrow::line $f1]
            set desc "[lindex $f1 0] [lindex $f1 1]: our delay x2"
        }
        risefall {
            set other [expr {[lindex $f1 1] eq "rise" ? "fall" : "rise"}]
            set i2 ""
            foreach r $rows {
                lassign $r i f
                if {[lindex $f 0] eq [lindex $f1 0] && [lindex $f 1] eq $other && [lindex $f 2] eq [lindex $f1 2]} { set i2 $i; set f2 $f; break }
            }
            if {$i2 eq ""} { kuplet::die "[kuplet::rel $md]: no $other row of the first row's arc and group" }
            set a [lindex $f1 3]; lset f1 3 [lindex $f2 3]; lset f2 3 $a
            lset lines $i1 [rrow::line $f1]; lset lines $i2 [rrow::line $f2]
            set desc "[lindex $f1 0] [lindex $f1 2]: our rise and fall delays exchanged"
        }
        default {
            # the first arc and edge with a row per sense
            set pair [rrow::sense_pair $rows]
            if {$pair eq ""} { kuplet::die "[kuplet::rel $md]: no arc with a row per sense (an input that moves an output both ways)" }
            lassign $pair ia fa ib fb
            lassign [rrow::worst_of_both $fa $fb] w m
            if {$kind eq "sensemerge"} {
                set lines [lreplace $lines $ia $ib [rrow::line $m]]
                set desc "[lindex $fa 0] [lindex $fa 1]: the rows '[lindex $fa 2]' and '[lindex $fb 2]' merged into one '[lindex $m 2]' row, [lindex $m 3] ps vs [lindex $m 5] ps"
            } else {
                lset lines $ia [rrow::line $w]
                set desc "[lindex $fa 0] [lindex $fa 1] [lindex $fa 2]: ours [lindex $fa 3] -> [lindex $w 3] ps, kit [lindex $fa 5] -> [lindex $w 5] ps (the worst of both senses)"
            }
        }
    }
    file mkdir $dir
    set out [file join $dir [file rootname [file tail $md]]_$kind.md]
    kuplet::write_atomic $out [join $lines \n]
    kuplet::log "planted $kind in [kuplet::rel $out]: $desc"
    return $out
}

# The deck of one corner of the report's bench: {deck cols} (the same deck for a damaged copy of
# the report as for the report, so that a copy can be judged from the report's measurements). One
# transient: every cell on the same input sources walking the report's sequence, each cell with its
# own supply source (VPWR and VPB on it, VGND and VNB on 0) and its outputs loaded. cols: the wrdata
# columns after the time, {NAME v OUT} for each loaded output, then {NAME i VPWR} for each cell
# (its supply source's current).
proc lb::report_deck {corner cspec cells inputs seq P ramp cl} {
    set vdd [dict get $cspec vdd]
    set L [list "* libbench report bench: [join [dict keys $cells] {, }], corner $corner (tests/libbench.tcl)" \
        ".lib \"[kuplet::kit libs.tech/combined/sky130.lib.spice]\" [dict get $cspec model_section]"]
    dict for {name c} $cells { lappend L ".include \"[dict get $c rc]\"" }
    lappend L ".temp [dict get $cspec temp]"
    set i 0
    foreach r $inputs {
        set b0 [string index [lindex $seq 0] $i]
        set pw [list 0 [expr {$b0 * $vdd}]]
        for {set k 1} {$k < [llength $seq]} {incr k} {
            set a [string index [lindex $seq [expr {$k - 1}]] $i]; set b [string index [lindex $seq $k] $i]
            if {$a ne $b} { lappend pw [num [expr {$k * $P}]] [expr {$a * $vdd}] [num [expr {$k * $P + $ramp}]] [expr {$b * $vdd}] }
        }
        lappend L "VI_$r lb_in_$r 0 PWL([join $pw { }])"
        incr i
    }
    set k 0; set cols {}; set vecs {}
    dict for {name c} $cells {
        lappend L "VP${k} lb_vp$k 0 $vdd"
        set nodes [lmap p [dict get $c ports] {
            if {$p in {VPWR VPB}} { string cat lb_vp $k } elseif {$p in {VGND VNB}} { string cat 0 } elseif {$p in $inputs} { string cat lb_in_ $p } else { string cat lb_c${k}_ $p } }]
        lappend L "X$k [join $nodes] $name"
        foreach o [dict get $c outs] { lappend L "C${k}_$o lb_c${k}_$o 0 [num $cl]"; lappend cols [list $name v $o]; lappend vecs "v(lb_c${k}_$o)" }
        incr k
    }
    set k 0
    dict for {name c} $cells { lappend cols [list $name i VPWR]; lappend vecs "i(VP$k)"; incr k }
    set tstop [expr {[llength $seq] * $P}]
    lappend L ".control" "set wr_singlescale" "set wr_vecnames" "option klu" "option reltol=1e-4 chgtol=1e-18" \
        "tran 1p [num $tstop] 0 5p" "wrdata seq.txt [join $vecs]" "quit" ".endc" ".end"
    return [list "[join $L \n]\n" $cols]
}

# The measurements of one corner's run (wrdata file FN with the columns COLS of lb::report_deck):
# {C E}. C: (cell, input, output, output edge) -> {sense side delay} per single-input step that
# moves the output; an output's delay is its first crossing of VDD/2 after the edge, from the
# input's (the ramp's middle); the sense from the simulated edges (the output moving the way the
# input does: positive_unate), the side the other inputs' values. E: cell -> transition (FROM->TO)
# -> energy (J): VDD x the charge drawn from the cell's own supply source over the period after
# the edge (the report's 'over the 2000 ps after the edge'), by trapezoids over the simulator's
# points.
proc lb::report_measure {fn cols seq inputs P ramp vdd} {
    set wc [readcols $fn]
    if {[llength $wc] != [llength $cols] + 1} { kuplet::die "[kuplet::rel $fn]: [expr {[llength $wc] - 1}] columns, the deck asked for [llength $cols]" }
    set t [lindex $wc 0]
    set C [dict create]; set E [dict create]
    for {set k 1} {$k < [llength $seq]} {incr k} {
        set a [lindex $seq [expr {$k - 1}]]; set b [lindex $seq $k]
        set w0 [expr {$k * $P}]
        foreach cl2 $cols col [lrange $wc 1 end] {
            lassign $cl2 name what
            if {$what eq "i"} { dict set E $name "$a->$b" [expr {-$vdd * [integ $t $col $w0 [expr {$w0 + $P}]]}] }
        }
        set ch {}
        for {set i 0} {$i < [llength $inputs]} {incr i} { if {[string index $a $i] ne [string index $b $i]} { lappend ch $i } }
        if {[llength $ch] != 1} continue
        set ci [lindex $ch 0]
        set side [join [lmap p $inputs x [split $b ""] { expr {$p eq [lindex $inputs $ci] ? [continue] : "$p=$x"} }] " "]
        set inrise [string index $b $ci]
        set w1 [expr {($k + 1) * $P - 10e-12}]
        set tin [expr {$w0 + 0.5 * $ramp}]
        foreach cl2 $cols oc [lrange $wc 1 end] {
            lassign $cl2 name what o
            if {$what ne "v"} continue
            set v0 [at $t $oc $w0]; set v1 [at $t $oc $w1]
            set d [expr {$v0 < 0.5 * $vdd && $v1 > 0.5 * $vdd ? 1 : ($v0 > 0.5 * $vdd && $v1 < 0.5 * $vdd ? -1 : 0)}]
            if {$d == 0} continue
            set t50 [first_cross $t $oc [expr {0.5 * $vdd}] $w0 $w1]
            set dl [expr {$t50 eq "" ? "" : $t50 - $tin}]
            dict lappend C [list $name [lindex $inputs $ci] $o [expr {$d > 0 ? "rise" : "fall"}]] \
                [list [expr {($d > 0) == $inrise ? "positive_unate" : "negative_unate"}] $side $dl]
        }
    }
    return [list $C $E]
}

# An energy (fJ) as the report holds it to the simulated one: the limit at the value as written.
proc lb::energy_limit {rep} {
    variable tol
    lassign [dict get $tol energy] rel abs
    return [expr {$rel * abs($rep) + $abs * 1e15}]
}

# The report's ratio (ours / kit sum) is held to what the two simulated energies allow: the range
# of o / k over o and k each within its limit of the simulated value ({lo hi}); "" when k's range
# holds zero (every number is o / k for some k in it: the ratio is not bounded, and the report may
# give '-' for it).
proc lb::ratio_range {o k} {
    set lo_o [expr {$o - [energy_limit $o]}]; set hi_o [expr {$o + [energy_limit $o]}]
    set lo_k [expr {$k - [energy_limit $k]}]; set hi_k [expr {$k + [energy_limit $k]}]
    if {$lo_k <= 0 && $hi_k >= 0} { return "" }
    set rs [list [expr {$lo_o / $lo_k}] [expr {$lo_o / $hi_k}] [expr {$hi_o / $lo_k}] [expr {$hi_o / $hi_k}]]
    return [list [tcl::mathfunc::min {*}$rs] [tcl::mathfunc::max {*}$rs]]
}

# One corner's energy table ET (rrow::energy_table) against the simulated energies E (lb::report_measure;
# J): a list of entries {ok term row rep sim lim dev what}, term 'ours', a kit cell's short name,
# 'kit sum', 'ratio' or 'row' (the table's rows themselves); row a transition or 'mean'. STEPS:
# the sequence's transitions in order, {FROM->TO PINS} each (PINS: the inputs that change, joined).
# Every transition must have one row, with its pins; every number of it is re-measured: ours and
# each kit cell's energy and the kit sum within the energy tolerance of the simulated (at the value
# as written), the ratio within lb::ratio_range; the mean row's ours, kit sum and ratio the same
# from the simulated energies' mean.
proc lb::energy_judge {corner et E sub steps} {
    set kits [dict get $et kits]
    set en {}
    foreach kit $kits {
        if {![dict exists $E sky130_fd_sc_hd__$kit]} { lappend en [dict create ok 0 corner $corner term row row - what "$corner: the energy table's column '$kit' is not a kit cell on the bench (sky130_fd_sc_hd__$kit)"]; return $en }
    }
    set byrow [dict create]; set lineof [dict create]
    foreach r [dict get $et rows] {
        set c [lindex $r 1]; set lab [lindex $c 0]
        if {[dict exists $byrow $lab]} { lappend en [dict create ok 0 corner $corner term row row $lab what "$corner $lab: a second row"]; continue }
        dict set byrow $lab $c
        dict set lineof $lab [lindex $r 0]
    }
    set stepl [lmap s $steps { lindex $s 0 }]
    dict for {lab c} $byrow {
        if {$lab ni $stepl} { lappend en [dict create ok 0 corner $corner term row row $lab what "$corner $lab: not a transition of the report's sequence"] }
    }
    set so {}; set sk {}
    foreach s $steps {
        lassign $s lab pins
        set o [expr {[dict get $E $sub $lab] * 1e15}]
        set k 0.0
        foreach kit $kits { set k [expr {$k + [dict get $E sky130_fd_sc_hd__$kit $lab] * 1e15}] }
        lappend so $o; lappend sk $k
        if {![dict exists $byrow $lab]} { lappend en [dict create ok 0 corner $corner term row row $lab what "$corner $lab: a transition of the sequence with no row"]; continue }
        set c [dict get $byrow $lab]
        if {[lindex $c 1] ne $pins} { lappend en [dict create ok 0 corner $corner term row row $lab what "$corner $lab: its input column says '[lindex $c 1]', the transition changes $pins"] }
        set sims [list ours $o]
        foreach kit $kits { lappend sims $kit [expr {[dict get $E sky130_fd_sc_hd__$kit $lab] * 1e15}] }
        lappend sims {kit sum} $k
        lappend en {*}[energy_entries $corner $lab [dict get $lineof $lab] $c $kits $sims]
    }
    # the mean row: the mean of the sequence's transitions
    set n [llength $steps]
    set mo [expr {[tcl::mathop::+ {*}$so] / $n}]; set mk [expr {[tcl::mathop::+ {*}$sk] / $n}]
    set m [lindex [dict get $et mean] 1]
    set mc [list mean {} [lindex $m 2] {*}[lrepeat [llength $kits] {}] [lindex $m end-1] [lindex $m end]]
    lappend en {*}[energy_entries $corner mean [lindex [dict get $et mean] 0] $mc $kits [list ours $mo {kit sum} $mk]]
    return $en
}

# The entries of one row's figures: CELLS the row as written (ours at 2, the kit cells at 3..,
# kit sum and ratio last), LINE its index in the report's lines, SIMS term -> simulated fJ (those
# it has; the ratio from ours and kit sum). Each entry names its corner, line and column (col).
proc lb::energy_entries {corner lab line cells kits sims} {
    set en {}
    set terms [concat ours $kits [list {kit sum}]]
    set col 1
    foreach term $terms rep [lrange $cells 2 end-1] {
        incr col
        if {![dict exists $sims $term]} continue
        set sim [dict get $sims $term]; set lim [energy_limit $rep]
        set dev [expr {$rep - $sim}]
        lappend en [dict create ok [expr {abs($dev) <= $lim}] corner $corner line $line col $col term $term row $lab rep $rep sim $sim lim $lim dev $dev \
            what "$corner $lab $term: report [format %.2f $rep] fJ, simulated [format %.3f $sim] fJ (limit [format %.3f $lim] fJ)"]
    }
    set rep [lindex $cells end]; set o [dict get $sims ours]; set k [dict get $sims {kit sum}]
    set rr [ratio_range $o $k]
    if {$rr eq ""} {
        # not bounded: '-' or any number agrees with the simulation (no edge case stands here)
        lappend en [dict create ok 1 corner $corner line $line col [expr {[llength $cells] - 1}] term ratio row $lab rep $rep what "$corner $lab ratio: report $rep, not bounded: the simulated kit sum ([format %.3f $k] fJ) is within its limit of zero"]
    } elseif {$rep eq "-"} {
        lappend en [dict create ok 0 corner $corner line $line col [expr {[llength $cells] - 1}] term ratio row $lab rep $rep what "$corner $lab ratio: the report gives none ('-'), but the simulated kit sum [format %.3f $k] fJ is not zero within its limit: [format %.4f [expr {$o / $k}]]"]
    } else {
        lassign $rr lo hi
        set sim [expr {$o / $k}]; set dev [expr {$rep - $sim}]
        set lim [expr {$dev >= 0 ? $hi - $sim : $sim - $lo}]
        lappend en [dict create ok [expr {$rep >= $lo && $rep <= $hi}] corner $corner line $line col [expr {[llength $cells] - 1}] term ratio row $lab rep $rep sim $sim lim $lim dev $dev lo $lo hi $hi \
            what "$corner $lab ratio: report $rep, simulated [format %.4f $sim] (ours / kit sum within their limits: [format %.4f $lo] to [format %.4f $hi])"]
    }
    return $en
}

# The report's measurements, kept for --reuse (build/libbench/cache/CELL_report.meas): per corner
# the deck and what it measured, with what besides the deck decides it (lb::signature, each
# netlist's SHA-256). A later run takes a corner's measurements only if its deck is the cached one
# line for line and the rest unchanged (ngspice being deterministic here), else it stops in one line.
proc lb::report_cache_file {cell} { return [cache_file ${cell}_report] }
proc lb::report_cache_write {path cell cells meas} {
    set rcs [dict create]
    dict for {name c} $cells { dict set rcs [dict get $c rc] [sha256 [dict get $c rc]] }
    kuplet::write_atomic $path [dict create format libbench-report-1 cell $cell made [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S -gmt 1] \
        sig [signature] rcs $rcs corners $meas]
}
proc lb::report_cache_load {path cell cells corner deck} {
    set p [kuplet::rel $path]
    if {![file exists $path]} { kuplet::die "no measurements to reuse for the report of $cell: $p is missing (a fresh 'tclsh tests/libbench.tcl report $cell' leaves them there)" }
    if {[catch {set d [kuplet::slurp $path]; dict size $d} err] || ![dict exists $d format] || [dict get $d format] ne "libbench-report-1"} {
        kuplet::die "$p is not a libbench report measurement cache (libbench-report-1)"
    }
    foreach k {cell made sig rcs corners} { if {![dict exists $d $k]} { kuplet::die "$p: a report cache without '$k' (damaged): measure afresh" } }
    if {[dict get $d cell] ne $cell} { kuplet::die "$p holds the measurements of [dict get $d cell]'s report, not $cell's" }
    if {[catch {dict get $d sig measure; dict get $d sig ngspice}] || [dict get $d sig] ne [signature]} {
        kuplet::die "$p was measured by other measurement code or another ngspice (made [dict get $d made]): measure afresh (report without --reuse)"
    }
    dict for {name c} $cells {
        set rc [dict get $c rc]
        if {![dict exists $d rcs $rc] || ![file readable $rc] || [dict get $d rcs $rc] ne [sha256 $rc]} {
            kuplet::die "$p was not simulated on this [kuplet::rel $rc] (missing from it, or its SHA-256 changed since [dict get $d made]): measure afresh"
        }
    }
    if {![dict exists $d corners $corner]} { kuplet::die "$p has no corner $corner: measure afresh" }
    set m [dict get $d corners $corner]
    if {[catch {dict get $m deck; dict get $m C; dict get $m E}]} { kuplet::die "$p: corner $corner does not read (damaged): measure afresh" }
    if {[dict get $m deck] ne $deck} {
        kuplet::die "$p does not hold the deck this report asks for at $corner ([deck_difference [dict get $m deck] $deck])"
    }
    return [list [dict get $m C] [dict get $m E]]
}

# The edge cases of the energy tolerance on the report LINES (judged by JUDGE, a command prefix
# taking the damaged lines and returning the entries): per corner and per term (ours, each kit cell,
# kit sum, ratio, and the mean row's ours, kit sum and ratio), the figure nearest its limit set
# just past it (1.05 x, on each side: must fail, by that figure alone) and just inside (0.95 x:
# must pass); ratios that are not bounded (lb::ratio_range) have no edge. The first corner's
# energy table without its heading, without its first row, or with a bounded ratio given as '-',
# must fail. Returns {report-lines nwrong ncases}.
proc lb::energy_edges {lines ens judge} {
    set R {}; set nwrong 0; set n 0
    # the figure nearest its limit per corner and term (mean row apart)
    set pick [dict create]
    foreach e $ens {
        if {![dict exists $e lim] || [dict get $e term] eq "row"} continue
        set key [list [dict get $e corner] [expr {[dict get $e row] eq "mean" ? "mean " : ""}][dict get $e term]]
        dict lappend pick $key [list [expr {abs([dict get $e dev]) / max([dict get $e lim], 1e-300)}] $e]
    }
    dict for {key pairs} $pick {
        set e [largest $pairs]
        lassign $key corner term
        set li [dict get $e line]; set col [dict get $e col]
        foreach s {1 -1} {
            foreach f {1.05 0.95} {
                if {[dict get $e term] eq "ratio"} {
                    set v [expr {$s > 0 ? [dict get $e sim] + $f * ([dict get $e hi] - [dict get $e sim]) : [dict get $e sim] - $f * ([dict get $e sim] - [dict get $e lo])}]
                } else {
                    # lb::edge_value works in SI, the report in fJ
                    set v [expr {[edge_value energy [expr {[dict get $e sim] * 1e-15}] $f $s] * 1e15}]
                }
                lassign [rrow::energy_cells [lindex $lines $li]] mean c
                lset c $col [format %.6f $v]
                set copy [lreplace $lines $li $li [rrow::energy_line $c $mean]]
                set got [{*}$judge $copy]
                set bad [lmap x $got { expr {[dict get $x ok] ? [continue] : $x} }]
                set must [expr {$f > 1 ? "fail" : "pass"}]
                set what "$corner [dict get $e row] [dict get $e term] [expr {$s > 0 ? "+" : "-"}]$f x limit ([format %.6f $v], simulated [format %.4f [dict get $e sim]])"
                incr n
                if {$f > 1} {
                    set ok [expr {[llength $bad] == 1 && [dict get [lindex $bad 0] corner] eq $corner && [dict get [lindex $bad 0] row] eq [dict get $e row] && [dict get [lindex $bad 0] term] eq [dict get $e term]}]
                    set how [expr {[llength $bad] ? "[llength $bad] failed, first: [dict get [lindex $bad 0] what]" : "passed"}]
                } else {
                    set ok [expr {![llength $bad]}]
                    set how [expr {$ok ? "passed" : "[llength $bad] failed, first: [dict get [lindex $bad 0] what]"}]
                }
                if {!$ok} { incr nwrong }
                lappend R "  [expr {$ok ? "ok   " : "WRONG"}] must $must: $what: $how"
            }
        }
    }
    # the input removed or garbled: the first corner's energy table without its heading, without
    # its first row, and with a bounded ratio given as '-', must fail
    set first [lindex $ens 0]
    set corner [dict get $first corner]
    set hl [lsearch -exact $lines "## Energy per transition, $corner (fJ)"]
    set rl [dict get [lindex [lmap e $ens { expr {[dict get $e corner] eq $corner && [dict exists $e line] && [dict get $e row] ne "mean" ? $e : [continue]} }] 0] line]
    # and a bounded ratio (its first) given as '-', as if the kit sum were zero
    set re [lindex [lmap e $ens { expr {[dict get $e corner] eq $corner && [dict get $e term] eq "ratio" && [dict exists $e lim] ? $e : [continue]} }] 0]
    lassign [rrow::energy_cells [lindex $lines [dict get $re line]]] mean rc
    lset rc end -
    foreach {what copy} [list "$corner energy table's heading removed" [expr {$hl < 0 ? "" : [lreplace $lines $hl $hl]}] \
                              "$corner energy table's first row removed" [lreplace $lines $rl $rl] \
                              "$corner [dict get $re row] ratio given as '-'" [lreplace $lines [dict get $re line] [dict get $re line] [rrow::energy_line $rc $mean]]] {
        incr n
        if {$copy eq ""} { incr nwrong; lappend R "  WRONG must fail: $what: no such line"; continue }
        set bad [lmap x [{*}$judge $copy] { expr {[dict get $x ok] ? [continue] : $x} }]
        set ok [expr {[llength $bad] > 0}]
        if {!$ok} { incr nwrong }
        lappend R "  [expr {$ok ? "ok   " : "WRONG"}] must fail: $what: [expr {$ok ? "[llength $bad] failed, first: [dict get [lindex $bad 0] what]" : "passed"}]"
    }
    return [list $R $nwrong $n]
}

# Every energy table of the report LINES at CORNERS, judged against MEAS (corner -> {E ...}):
# the entries of lb::energy_judge; a table that does not read is one failed entry. LINES last, so
# that lb::energy_edges can call it on its copies as a command prefix.
proc lb::energy_all {corners meas sub steps lines} {
    set en {}
    foreach corner $corners {
        if {[catch {rrow::energy_table $lines $corner} et]} { lappend en [dict create ok 0 corner $corner term row row - what "$corner: $et"]; continue }
        lappend en {*}[energy_judge $corner $et [dict get $meas $corner E] $sub $steps]
    }
    return $en
}

proc lb::report {argv} {
    variable tol
    set t0 [clock milliseconds]
    lassign [options $argv 1 {corner md plant reuse} {keep edge}] pos opts
    set cell [cellname [lindex $pos 0]]
    # --md: a copy of the report to check instead (a damaged one, to show the check bites)
    set md [expr {[dict exists $opts md] ? [file normalize [dict get $opts md]] : [file join [kuplet::reports_root] $cell.md]}]
    if {![file readable $md]} { kuplet::die "[kuplet::rel $md] not found (tclsh tcl/compare.tcl $cell writes it)" }
    # --plant KIND: check a damaged copy of it instead, written under build/ (lb::report_plant)
    if {[dict exists $opts plant]} { set md [report_plant [dict get $opts plant] $md [file join [kuplet::build_root] libbench plant]] }
    # --reuse CACHE: judge from the measurements a fresh run left (lb::report_cache_load), no simulation
    set reuse [expr {[dict exists $opts reuse] ? [file normalize [dict get $opts reuse]] : ""}]
    set txt [kuplet::slurp $md]
    set lines [split $txt \n]
    if {![regexp {0-100% in ([0-9.]+) ps} $txt -> ramp_ps] || ![regexp {([0-9.]+) fF on every output} $txt -> load_ff]} {
        kuplet::die "[kuplet::rel $md]: its bench line (0-100% in N ps, N fF on every output) is not there"
    }
    # the input vectors in the order the report's bench applied them (a cell's delay can depend on
    # the vector before: a stack node charged or not), replayed here as written
    if {![regexp {input vectors \((\w+)\) in this order, one every ([0-9.]+) ps, [^:]*: ([01 ]+);} $txt -> seqpins period_ps seqtxt]} {
        kuplet::die "[kuplet::rel $md]: its bench line does not give the input vectors in order (input vectors (PINS) in this order, one every N ps, ...: V V ...;)"
    }
    # the energy the report states: VDD x the charge drawn from the cell's own VPWR source over the
    # period after the edge; a report that says otherwise is not this bench's
    if {![regexp {energy = VDD x charge drawn from the cell's own VPWR source over the ([0-9.]+) ps after the edge} $txt -> ewin_ps] || $ewin_ps != $period_ps} {
        kuplet::die "[kuplet::rel $md]: its bench line does not state the energy as 'VDD x charge drawn from the cell's own VPWR source over the $period_ps ps after the edge' (the period of its vectors)"
    }
    set seq [regexp -all -inline {[01]+} $seqtxt]
    set corners [kuplet::spec corners]
    set want [expr {[dict exists $opts corner] ? [dict get $opts corner] : "all"}]
    if {$want eq "all"} { set want [dict keys $corners] }
    foreach c $want { if {![dict exists $corners $c]} { kuplet::die "no corner '$c' in spec.tcl (corners are: [join [dict keys $corners] {, }])" } }
    set info [kuplet::cellinfo $cell]
    set inputs [dict get $info inputs]; set outputs [dict get $info outputs]
    if {[string length [lindex $seq 0]] != [llength $inputs] || $seqpins ne [join $inputs {}]} {
        kuplet::die "[kuplet::rel $md]: the vectors name $seqpins, the cell's inputs are [join $inputs {, }]"
    }
    # the transitions of the sequence, each with the inputs it changes (the energy rows' 'input')
    set steps {}
    for {set k 1} {$k < [llength $seq]} {incr k} {
        set a [lindex $seq [expr {$k - 1}]]; set b [lindex $seq $k]
        lappend steps [list "$a->$b" [join [lmap p $inputs x [split $a ""] y [split $b ""] { expr {$x ne $y ? $p : [continue]} }] ""]]
    }
    # the cells on the bench: ours, then every kit cell the report names
    set sub kuplet__$cell
    set cells [dict create $sub [dict create rc [file join [kuplet::build_root] $cell ${sub}_rc.spice] map {}]]
    set rows {}
    foreach corner $want {
        # the rows of the section '## Delay, CORNER ...'
        if {[catch {rrow::corner_rows $lines $corner} crows]} { kuplet::die "[kuplet::rel $md]: $crows" }
        foreach rr $crows {
            lassign [lindex $rr 1] arc edge grp ours kit kitv
            regexp {^(\w+)-(\w+)$} $arc -> r o
            if {$r ni $inputs || $o ni $outputs} { kuplet::die "[kuplet::rel $md]: arc $arc is not an arc of $sub" }
            # the timing group: a sense, and the side-input states it is limited to (none: all)
            if {![regexp {^(positive_unate|negative_unate)(?:, (.+))?$} $grp -> sense sides]} {
                kuplet::die "[kuplet::rel $md]: $corner $arc $edge: '$grp' is not a timing group (SENSE or SENSE, P=v ... or ...)"
            }
            set sl {}
            foreach st [expr {$sides eq "" ? {} : [split [string map {" or " \x01} $sides] \x01]}] {
                set v [dict create]
                foreach pv [split [string trim $st]] {
                    if {![regexp {^(\w+)=([01])$} $pv -> p b] || $p ni $inputs || $p eq $r} { kuplet::die "[kuplet::rel $md]: $corner $arc $edge: '$st' is not a side-input state of $r" }
                    dict set v $p $b
                }
                if {[lsort [dict keys $v]] ne [lsort [lsearch -all -inline -not -exact $inputs $r]]} { kuplet::die "[kuplet::rel $md]: $corner $arc $edge: '$st' does not give every other input" }
                lappend sl [join [lmap p $inputs { expr {$p eq $r ? [continue] : "$p=[dict get $v $p]"} }] " "]
            }
            set kc sky130_fd_sc_hd__$kit
            lappend rows [dict create corner $corner r $r o $o edge $edge sense $sense sides [lsort $sl] grp $grp ours $ours kit $kc kitv $kitv]
            if {![dict exists $cells $kc]} {
                dict set cells $kc [dict create rc [file join [kuplet::build_root] $cell kit ${kc}_rc.spice] map [list $o]]
            } elseif {$o ni [dict get $cells $kc map]} {
                dict set cells $kc map [concat [dict get $cells $kc map] [list $o]]
            }
        }
    }
    if {![llength $rows]} { kuplet::die "[kuplet::rel $md]: no delay rows" }
    # ports, inputs, outputs and functions of every cell on the bench
    set fn [dict create]
    dict for {o f} [dict get $info function] { dict set fn $o [lib::fcompile $f $inputs] }
    dict for {name c} $cells {
        set ports [subckt_ports [dict get $c rc] $name]
        set outs [lmap p $ports { if {$p in $inputs || $p in {VPWR VPB VGND VNB}} continue; set p }]
        if {$name eq $sub} {
            set cfn $fn
        } else {
            # a kit cell has one output; its function is that of our output it stands beside
            if {[llength $outs] != 1 || [llength [dict get $c map]] != 1} { kuplet::die "$name: expected one output, found [join $outs {, }]" }
            set cfn [dict create [lindex $outs 0] [dict get $fn [lindex [dict get $c map] 0]]]
            dict set c kitout [lindex $outs 0]
        }
        foreach p {VPWR VPB VGND VNB} { if {$p ni $ports} { kuplet::die "[kuplet::rel [dict get $c rc]]: no port $p" } }
        dict set c ports $ports; dict set c outs $outs; dict set c fn $cfn
        dict set cells $name $c
    }
    set ramp [expr {$ramp_ps * 1e-12}]; set cl [expr {$load_ff * 1e-15}]; set P [expr {$period_ps * 1e-12}]
    lassign [dict get $tol energy] erel eabs
    set R [list "libbench report re-measure: [kuplet::rel $md] (bench from its own text: 0-100 % ramps of $ramp_ps ps, $load_ff fF on every output, 50/50, worst context of each timing group; energy VDD x charge from each cell's own VPWR source, VPB on it, over the $period_ps ps after each edge)" \
        "Tolerance: delay [format %g [expr {[lindex [dict get $tol delay] 0] * 100}]]% + [show delay [lindex [dict get $tol delay] 1]]; energy [format %g [expr {$erel * 100}]]% + [format %g [expr {$eabs * 1e15}]] fJ (at the value as written); ratio: ours / kit sum with each within its energy limit of the simulated" ""]
    set nbad 0; set n 0; set devs {}; set firstbad ""; set tsimall 0.0
    set meas [dict create]
    foreach corner $want {
        set cspec [dict get $corners $corner]
        set vdd [dict get $cspec vdd]
        lassign [report_deck $corner $cspec $cells $inputs $seq $P $ramp $cl] deck cols
        if {$reuse ne ""} {
            lassign [report_cache_load $reuse $cell $cells $corner $deck] C E
        } else {
            set dir [file join [kuplet::build_root] libbench scratch ${cell}_report_$corner.[pid]]
            file delete -force $dir; file mkdir $dir
            kuplet::write_atomic [file join $dir deck.cir] $deck
            kuplet::write_atomic [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
            kuplet::log "libbench report $cell/$corner: [llength $seq] vectors, [dict size $cells] cells ([join [dict keys $cells] {, }]) in one ngspice session, [kuplet::rel $dir]"
            set ts [clock milliseconds]
            run_ngspice $dir [list seq.txt]
            set tsimall [expr {$tsimall + ([clock milliseconds] - $ts) / 1000.0}]
            lassign [report_measure [file join $dir seq.txt] $cols $seq $inputs $P $ramp $vdd] C E
            if {![dict exists $opts keep]} { file delete -force [file join $dir seq.txt] }
        }
        dict set meas $corner [dict create deck $deck C $C E $E]
        lappend R "Corner $corner ([dict get $cspec model_section], [dict get $cspec temp] C, $vdd V)"
        # our cell's timing groups as this bench finds them: an input-output pair seen with both
        # senses is one group per sense and edge, limited to that sense's side-input states
        set senses [dict create]
        dict for {key cs} $C {
            lassign $key name r o edge
            if {$name ne $sub} continue
            foreach c $cs { dict set senses "$r $o" [lindex $c 0] 1 }
        }
        set groups [dict create]
        dict for {key cs} $C {
            lassign $key name r o edge
            if {$name ne $sub} continue
            set two [expr {[dict size [dict get $senses "$r $o"]] == 2}]
            foreach c $cs {
                lassign $c sense side
                set g [list $r $o $edge $sense]
                if {![dict exists $groups $g]} { dict set groups $g {} }
                if {$two && $side ni [dict get $groups $g]} { dict set groups $g [lsort [concat [dict get $groups $g] [list $side]]] }
            }
        }
        set listed [dict create]
        foreach row $rows {
            if {[dict get $row corner] ne $corner} continue
            set g [list [dict get $row r] [dict get $row o] [dict get $row edge] [dict get $row sense]]
            set label "$corner [dict get $row r]-[dict get $row o] [dict get $row edge] [dict get $row grp]"
            # the row must be one of the groups, with the side-input states this bench finds for it
            set why ""
            if {![dict exists $groups $g]} {
                set why "$sub has no such timing group here (its output never makes that edge under that sense)"
            } elseif {[dict get $row sides] ne [dict get $groups $g]} {
                set gsides [dict get $groups $g]
                set why [expr {$gsides eq "" ? "it names side-input states, but [dict get $row r] moves [dict get $row o] one way only (one group)" \
                    : "its side-input states are '[join [dict get $row sides] { or }]', the group's are '[join $gsides { or }]'[expr {[dict get $row sides] eq "" ? ": one row for both senses of [dict get $row r] hides the other's delay" : ""}]"}]
            } elseif {[dict exists $listed $g]} {
                set why "a second row of the same group"
            }
            dict set listed $g 1
            if {$why ne ""} {
                incr n; incr nbad; if {$firstbad eq ""} { set firstbad "$label: $why" }
                lappend R "  FAIL $label: $why"; continue
            }
            foreach who {ours kit} {
                if {$who eq "ours"} {
                    set key [list $sub [dict get $row r] [dict get $row o] [dict get $row edge]]; set rep [dict get $row ours]; set cname $sub
                } else {
                    set kc [dict get $row kit]
                    set key [list $kc [dict get $row r] [dict get $cells $kc kitout] [dict get $row edge]]; set rep [dict get $row kitv]; set cname $kc
                }
                set lab "$label $cname"
                incr n
                # the worst delay over the group's contexts (its sense; its side-input states when it names them)
                set dls {}
                foreach c [expr {[dict exists $C $key] ? [dict get $C $key] : {}}] {
                    lassign $c sense side dl
                    if {$sense ne [dict get $row sense] || ([llength [dict get $row sides]] && $side ni [dict get $row sides])} continue
                    lappend dls $dl
                }
                set sim [expr {"" in $dls ? "none" : [worst_context $dls]}]
                if {$sim eq "" || $sim eq "none"} {
                    incr nbad; if {$firstbad eq ""} { set firstbad "$lab: [expr {$sim eq "" ? "the output never makes that edge in that group" : "a context without a 50 % crossing"}]" }
                    lappend R "  FAIL $lab: report $rep ps, simulated: no such edge"; continue
                }
                set sim [expr {$sim * 1e12}]
                lassign [dict get $tol delay] rel abs
                set lim [expr {$rel * abs($rep) + $abs * 1e12}]
                set dev [expr {$sim - $rep}]
                set ok [expr {abs($dev) <= $lim}]
                set u [expr {abs($dev) / $lim}]
                lappend devs [list $u "delay [format %+.2f%% [expr {100.0 * $dev / $rep}]] ($lab)"]
                if {!$ok} { incr nbad; if {$firstbad eq ""} { set firstbad "$lab: report $rep ps, simulated [format %.1f $sim] ps" } }
                lappend R "  [expr {$ok ? "ok  " : "FAIL"}] [format %-60s $lab] report [format %7.1f $rep] ps  sim [format %8.2f $sim] ps  dev [format %+6.2f $dev] ps [format %+7.3f%% [expr {100.0 * $dev / $rep}]]  limit [format %.2f $lim] ps"
            }
        }
        # every group of our cell has its row
        dict for {g sides} $groups {
            if {[dict exists $listed $g]} continue
            lassign $g r o edge sense
            set label "$corner $r-$o $edge $sense[expr {[llength $sides] ? ", [join $sides { or }]" : ""}]"
            incr n; incr nbad; if {$firstbad eq ""} { set firstbad "$label: no row" }
            lappend R "  FAIL $label: a timing group of $sub with no row in the report"
        }
    }
    # the measurements of the report itself at every corner are kept (a damaged copy asks for the
    # same decks)
    if {$reuse eq "" && ![dict exists $opts md] && ![dict exists $opts plant] && ![dict exists $opts corner]} { report_cache_write [report_cache_file $cell] $cell $cells $meas }
    # the energy tables: every figure of every corner's table re-measured (lb::energy_judge)
    set ens [energy_all $want $meas $sub $steps $lines]
    lappend R "" "Energy per transition (fJ): report, simulated, report - simulated, limit"
    set nen 0; set nenbad 0
    foreach e $ens {
        incr n; incr nen
        if {![dict get $e ok]} { incr nbad; incr nenbad; if {$firstbad eq ""} { set firstbad [dict get $e what] } }
        if {[dict exists $e lim]} { lappend devs [list [expr {abs([dict get $e dev]) / max([dict get $e lim], 1e-300)}] "energy [dict get $e what]"] }
        lappend R "  [expr {[dict get $e ok] ? "ok  " : "FAIL"}] [dict get $e what]"
    }
    set secs [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set rtag [expr {[dict exists $opts md] || [dict exists $opts plant] ? "_[regsub -all {[^A-Za-z0-9_.-]} [file rootname [file tail $md]] _]" : ""}]
    # a run judged from the cache, or on --edge, leaves the fresh run's report as it was
    set rpt [file join [kuplet::build_root] libbench ${cell}_report$rtag[expr {[dict exists $opts edge] ? "_edge" : ($reuse ne "" && $rtag eq "" ? "_reused" : "")}].rpt]
    set how [expr {$reuse ne "" ? "judged from [kuplet::rel $reuse], no simulation" : "ngspice [format %.1f $tsimall]s, one session per corner"}]
    set verdict [expr {$nbad ? "FAIL" : "PASS"}]
    set R [linsert $R 1 "Verdict: $verdict, $nbad of $n delays, energy figures and rows off ($nenbad of $nen energy); ${secs}s wall ($how)"]
    if {[dict exists $opts edge]} {
        # the energy tolerance's limits, on copies of this report judged from the same measurements
        lassign [energy_edges $lines $ens [list lb::energy_all $want $meas $sub $steps]] ER nwrong ncases
        lappend R "" "Edge cases of the energy tolerance (copies of [kuplet::rel $md], judged from the same measurements):" {*}$ER
        kuplet::write_atomic $rpt [join $R \n]\n
        set ok [expr {!$nbad && !$nwrong && $ncases}]
        set detail [expr {$ok ? "$ncases of $ncases cases as they must be (per corner and term the figure nearest its limit: 1.05 x fails by it alone, 0.95 x passes, both sides; a table's heading or a row removed, a bounded ratio given as '-', fail); [kuplet::rel $md] itself passes" \
            : ($nbad ? "[kuplet::rel $md] itself fails ($nbad of $n off: $firstbad): no edge can be judged" : "$nwrong of $ncases cases WRONG")}]
        puts "STEP libbench-report-edge $cell [expr {$ok ? "PASS" : "FAIL"}] ${secs}s $detail; report [kuplet::rel $rpt]"
        exit [expr {$ok ? 0 : 1}]
    }
    kuplet::write_atomic $rpt [join $R \n]\n
    if {$nbad} {
        set detail "$nbad of $n delays, energy figures and rows of [kuplet::rel $md] wrong (not re-measured within tolerance, or not a row of its own timing group or transition); first: $firstbad; report [kuplet::rel $rpt]"
    } else {
        set detail "$n delays and energy figures of [kuplet::rel $md] (ours and kit; $nen energy) re-measured, worst [largest $devs]; report [kuplet::rel $rpt]"
    }
    puts "STEP libbench $cell/[join $want +] $verdict ${secs}s $detail"
    exit [expr {$nbad ? 1 : 0}]
}

# ---- command line --------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        check { lb::check [lrange $argv 1 end] }
        plant {
            lassign [lb::options [lrange $argv 1 end] 3 {from cell at} {}] pos opts
            lassign $pos kind in out
            if {[dict exists $opts from]} { dict set opts from [file normalize [dict get $opts from]] }
            set desc [lb::plant $kind [file normalize $in] $out $opts]
            puts "PLANT $kind [kuplet::rel [file normalize $out]]: $desc"
        }
        report { lb::report [lrange $argv 1 end] }
        edge { lb::edge [lrange $argv 1 end] }
        default { kuplet::die [lb::usage] }
    }
}
