#!/usr/bin/env tclsh
# lib_declared.tcl -- what a Liberty declares its tables were measured at (slew_lower/upper_
# threshold_pct_rise/fall, input/output_threshold_pct_rise/fall, slew_derate_from_library, the
# operating_conditions' process, nom_process), held by the two checks that read it, each against
# what it knows was measured, never against the file under check:
#   tests/spec.tcl       (liberty group) against spec.tcl measure, which tcl/charz.tcl measures at;
#                        (decks group) every characterization deck's levels against the same
#   tests/libbench.tcl   (every check, --static too) against the bench's own settings (lb::conv)
# A file that says its slews are 10-90 % times while its tables hold 20-80 % times is read by STA
# a third off; the checks must say so.
#
#   tclsh tests/lib_declared.tcl libs           job gate/lib-declared
#     every committed Liberty passes both checks; then, on copies of the typical one (under
#     build/lib_declared/), each declaration in turn: 2 points past on each side (a threshold;
#     18 % for 20 %, 52 % for 50 %) or 10 % (derate, process: 0.9 and 1.1), and 1e-8 of itself past
#     each side, must fail both checks naming it (the check's rounding allowance is 1e-9 of the
#     value); 1e-10 of itself over, and the value written without decimals, must pass; the
#     library's declaration removed must fail. Also: a declaration 2 points off in a pin group
#     (a per-pin override) fails, the same at the measured value passes; the value garbled fails;
#     the header's sentence saying 10-90 % fails spec.tcl's check; a slow corner's file off by one
#     declaration while the other corners are as committed fails (the rest pass). spec.tcl's measure
#     itself, in copies, through tests/spec.tcl's spec group and charz::measure (which refuses what
#     it cannot measure at): slew levels equal, reversed, at 0 or 100 %, one level, garbled, and the
#     delay level at 0 or 100 %, the derate or process 0, slew_pct removed each fail both; 0.001
#     inside each of those limits passes both.
#   tclsh tests/lib_declared.tcl decks          job gate/lib-declared-decks (after REF/char/ss)
#     a copy of the reference cell's ss characterization deck as written passes tests/spec.tcl's
#     deck check; its delay level at 52 % and 48 % of VDD, its output transition's low level at
#     18 % and 22 %, its high level at 82 % and 78 %, its input ramp of a derate 1.1 and 0.9, a
#     level 1e-8 of itself off each side, each fails naming what; 1e-10 off passes; the
#     transition measure removed, and the ramp line removed, fail.
#   tclsh tests/lib_declared.tcl case CASE.md   job case/lib-thresholds
#     the case's attribute lines (tests/fixtures/c-lib-thresholds/README.md) written into a copy of
#     every committed Liberty: both checks must fail on every corner, naming each attribute, its
#     declared value and the one measured at; the committed files pass. A missing case file fails.
# Verdict: STEP lib-declared libs|decks|case PASS|FAIL <secs>s <detail>; one line per case on
# stderr and in the report.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [kuplet::root] tests tally.tcl]

set scratch [file join [kuplet::build_root] lib_declared]
set tclsh [info nameofexecutable]
set ref [lindex [kuplet::cells] 0]
set typical [kuplet::corners typical]

# The declarations: attribute -> how a copy moves it past (pts: percentage points, rel: a factor).
set decls [dict create]
foreach e {rise fall} {
    foreach a [list slew_lower_threshold_pct_$e slew_upper_threshold_pct_$e input_threshold_pct_$e output_threshold_pct_$e] {
        dict set decls $a pts
    }
}
dict set decls slew_derate_from_library rel
dict set decls nom_process rel
dict set decls process rel

proc committed {corner} { return [file join [kuplet::views_root] lib [kuplet::libname $corner].lib] }

# The value of attribute A as the library (or, for process, its operating_conditions) declares it,
# its character range in TEXT: {value start end} (the value trimmed, the range as written);
# exactly one such line or an error.
proc decl_at {text a} {
    set rx [string map [list A $a] {(?n)^(\s*A\s*:\s*)([^;\n]+);}]
    set all [regexp -all -inline -indices $rx $text]
    if {[llength $all] != 3} { return -code error "'$a :' declared [expr {[llength $all] / 3}] times, not once" }
    set iv [lindex $all 2]
    return [list [string trim [string range $text {*}$iv]] {*}$iv]
}
proc with_value {text a v} {
    lassign [decl_at $text $a] - s e
    return [string replace $text $s $e $v]
}
proc without {text a} {
    lassign [decl_at $text $a] - s e
    set ls [string last \n $text $s]
    set le [string first \n $text $e]
    return [string replace $text [expr {$ls + 1}] $le ""]
}
# A copy of a corner's Liberty under the name the checks want (kuplet__<libname>.lib), in a folder
# of its own: build/lib_declared/TAG/.
proc write_copy {tag corner text} {
    global scratch
    set f [file join $scratch $tag [kuplet::libname $corner].lib]
    file mkdir [file dirname $f]
    kuplet::write_atomic $f $text
    return $f
}
proc write_deck {tag corner src text} {
    global scratch
    set f [file join $scratch $tag $corner [file tail $src]]
    file mkdir [file dirname $f]
    kuplet::write_atomic $f $text
    return $f
}

# One run of a check: {verdict line}, verdict PASS, FAIL or NONE (no verdict line: it did not run).
proc run_check {cmd} {
    set rc [catch {exec {*}$cmd 2>@ stderr} out]
    set line ""
    foreach l [split $out \n] { if {[string match "STEP *" $l]} { set line $l } }
    if {[regexp {^STEP \S+ \S+ (PASS|FAIL) } $line -> v]} {
        if {($v eq "PASS") != ($rc == 0)} { return [list NONE "exit $rc with '$line'"] }
        return [list $v $line]
    }
    return [list NONE [string range $out 0 300]]
}
set nrun 0
proc spec_check {tag libs} {
    global tclsh scratch nrun
    incr nrun
    set cmd [list $tclsh [file join [kuplet::root] tests spec.tcl] sources --only liberty --build [file join $scratch runs $tag]]
    dict for {c f} $libs { lappend cmd --lib $c=$f }
    return [run_check $cmd]
}
proc spec_spec_check {tag spec} {
    global tclsh scratch nrun
    incr nrun
    return [run_check [list $tclsh [file join [kuplet::root] tests spec.tcl] sources --only spec --spec $spec --build [file join $scratch runs $tag]]]
}
proc bench_check {tag corner lib} {
    global tclsh ref nrun
    incr nrun
    return [run_check [list $tclsh [file join [kuplet::root] tests libbench.tcl] check $corner $lib $ref --static --tag decl_$tag]]
}
# charz::measure (what the characterizer measures at) on a copy of spec.tcl: PASS if it reads it,
# FAIL if it refuses it (kuplet::die naming spec.tcl measure), NONE otherwise.
proc measure_check {tag spec} {
    global tclsh scratch nrun
    incr nrun
    set script [file join $scratch runs $tag measure.tcl]
    file mkdir [file dirname $script]
    kuplet::write_atomic $script "source [list [file join [kuplet::root] tcl charz.tcl]]\ncharz::measure\nputs ok\n"
    set rc [catch {exec env KUPLET_SPEC=$spec $tclsh $script 2>@1} out]
    if {!$rc && [string trim $out] eq "ok"} { return [list PASS "STEP charz measure PASS 0.0s read"] }
    if {$rc && [regexp {kuplet: error: (spec.tcl measure[^\n]*)} $out -> msg]} { return [list FAIL "STEP charz measure FAIL 0.0s 1 failed (refused: $msg)"] }
    return [list NONE [string range $out 0 300]]
}
proc deck_check {tag deck} {
    global tclsh scratch nrun
    incr nrun
    return [run_check [list $tclsh [file join [kuplet::root] tests spec.tcl] build --only decks --deck $deck --build [file join $scratch runs $tag]]]
}

# A case that is wrong whatever its verdict: WHY.
proc wrong {what why} {
    global ok detail
    set ok 0
    lappend detail "$what: $why (WRONG)"
    puts stderr "  WRONG $what: $why"
}

# A case: WANT fail (1) or pass (0). A fail must be by the planted damage alone: one place of
# spec.tcl's check differs, one entry of the bench's fails (NBAD, if not 1), and every string of
# NAMES stands in its verdict line.
proc judge {what want res {names {}} {nbad 1}} {
    lassign $res v line
    # a check that did not come to a verdict is neither a pass nor a fail
    if {$v eq "NONE"} { wrong $what "did not run: [regsub -all {\s+} $line { }]"; return }
    set failed [expr {$v eq "FAIL"}]
    flow::note "$what (must [expr {$want ? "fail" : "pass"}]): $line"
    if {$failed && $want} {
        if {[regexp {FAIL \S+ (\d+) of \d+ places differ} $line -> k] || [regexp {FAIL \S+ (\d+) failed \(} $line -> k]} {
            if {$k != $nbad} { wrong $what "fails by $k, not by $nbad"; return }
        } else {
            wrong $what "fails without a count of what differs"; return
        }
        foreach n $names {
            if {[string first $n $line] < 0} { wrong $what "fails without naming '$n'"; return }
        }
    }
    expect $what $want $failed
}

proc libs {} {
    global decls typical scratch
    set nspec 0
    # every committed file passes both
    set all [dict create]
    dict for {c v} [kuplet::spec corners] {
        set f [committed $c]
        if {![file readable $f]} { expect "committed $c Liberty ([kuplet::rel $f]) missing" 0 1; continue }
        dict set all $c $f
        judge "spec.tcl check, committed $c" 0 [spec_check committed_$c [dict create $c $f]]
        judge "bench check, committed $c" 0 [bench_check committed $c $f]
    }
    if {![dict exists $all $typical]} { flow::verdict 0 "no committed typical Liberty" }
    set src [dict get $all $typical]
    set text [kuplet::slurp $src]
    dict for {a how} $decls {
        if {[catch {decl_at $text $a} got]} { expect "$typical Liberty: $a ($got)" 0 1; continue }
        set v0 [lindex $got 0]
        if {$how eq "pts"} {
            set past [list [expr {$v0 - 2}] [expr {$v0 + 2}]]
        } else {
            set past [list [expr {$v0 * 0.9}] [expr {$v0 * 1.1}]]
        }
        lappend past [expr {$v0 * (1 - 1e-8)}] [expr {$v0 * (1 + 1e-8)}]
        set k 0
        foreach pv $past {
            set w [format %.12g $pv]
            set f [write_copy ${a}_past$k $typical [with_value $text $a " $w"]]
            judge "$a $w (committed $v0): spec.tcl" 1 [spec_check ${a}_past$k [dict create $typical $f]] [list $a "found $w"]
            judge "$a $w (committed $v0): bench" 1 [bench_check ${a}_past$k $typical $f] [list $a "'$w'" "measures at"]
            incr k
        }
        set k 0
        foreach w [list [format %.12g [expr {$v0 * (1 + 1e-10)}]] [format %g $v0]] {
            set f [write_copy ${a}_inside$k $typical [with_value $text $a " $w"]]
            judge "$a $w (committed $v0): spec.tcl" 0 [spec_check ${a}_inside$k [dict create $typical $f]]
            judge "$a $w (committed $v0): bench" 0 [bench_check ${a}_inside$k $typical $f]
            incr k
        }
        set f [write_copy ${a}_removed $typical [without $text $a]]
        judge "$a removed: spec.tcl" 1 [spec_check ${a}_removed [dict create $typical $f]] [list $a (none)]
        judge "$a removed: bench" 1 [bench_check ${a}_removed $typical $f] [list $a "not declared"]
    }
    # a per-pin override: input_threshold_pct_rise in the first pin group of the file
    set a input_threshold_pct_rise
    lassign [decl_at $text $a] v0
    if {![regexp -indices -line {^(\s*)pin \("[^"]+"\) \{$} $text pin]} {
        expect "$typical Liberty: a pin group to override in" 0 1
    } else {
        set at [lindex $pin 1]
        foreach w [list [format %g [expr {$v0 + 2}]] [format %g $v0]] want {1 0} k {past at} {
            set t "[string range $text 0 $at]\n            $a : $w;[string range $text [expr {$at + 1}] end]"
            set f [write_copy pin_$k $typical $t]
            judge "a pin group declaring $a $w (committed $v0): spec.tcl" $want [spec_check pin_$k [dict create $typical $f]] [list $a "found $w"]
            judge "a pin group declaring $a $w (committed $v0): bench" $want [bench_check pin_$k $typical $f] [list $a "'$w'"]
        }
    }
    # garbled
    set a slew_lower_threshold_pct_rise
    set f [write_copy garbled $typical [with_value $text $a " 2O.0"]]
    judge "$a garbled (2O.0): spec.tcl" 1 [spec_check garbled [dict create $typical $f]] [list $a]
    judge "$a garbled (2O.0): bench" 1 [bench_check garbled $typical $f] [list $a]
    # the header's sentence (spec.tcl's check; a reader, not a tool, reads it)
    set h [regsub {a slew s \(20-80 %\)} $text {a slew s (10-90 %)}]
    if {$h eq $text} {
        expect "$typical Liberty: the header's 'a slew s (20-80 %)' to plant in" 0 1
    } else {
        judge "header says a slew s (10-90 %): spec.tcl" 1 [spec_check header [dict create $typical [write_copy header $typical $h]]] [list "header slew"] 2
    }
    # spec.tcl's measure itself, as tests/spec.tcl and the characterizer read it: two slew levels
    # with 0 < low < high < 100, a delay level inside 0..100, a positive derate and process
    set sp [file join [kuplet::root] spec.tcl]
    set st [kuplet::slurp $sp]
    foreach {k v want} {
        slew_pct {{20 20}} 1  slew_pct {{20 20.001}} 0  slew_pct {{80 20}} 1
        slew_pct {{0 80}} 1  slew_pct {{0.001 80}} 0  slew_pct {{20 100}} 1  slew_pct {{20 99.999}} 0
        slew_pct {{20}} 1  slew_pct {{2O 80}} 1
        delay_pct 0 1  delay_pct 0.001 0  delay_pct 100 1  delay_pct 99.999 0
        slew_derate 0 1  slew_derate 0.001 0  process 0 1  process 0.001 0
        slew_pct - 1
    } {
        set rx [string map [list K $k] {(?n)^(\s+K\s+)(\{[^\}\n]*\}|\S+)(\s*\\)$}]
        if {[llength [regexp -all -inline $rx $st]] != 4} { expect "spec.tcl: one line '$k ...' in measure" 0 1; continue }
        # the value replaced, or the whole line with its newline removed
        set t [expr {$v eq "-" ? [regsub "$rx\n" $st ""] : [regsub $rx $st "\\1$v\\3"]}]
        set tag spec_[incr nspec]
        set f [file join $scratch $tag spec.tcl]
        file mkdir [file dirname $f]
        kuplet::write_atomic $f $t
        set what "spec.tcl measure $k [expr {$v eq "-" ? "removed" : $v}]"
        judge "$what: spec.tcl check" $want [spec_spec_check $tag $f] [list "measure"]
        judge "$what: charz::measure" $want [measure_check $tag $f] [list "spec.tcl measure"]
    }
    # one corner off, the others as committed: every corner's file in one run of each check
    foreach c [dict keys $all] {
        if {$c eq $typical} continue
        set t [kuplet::slurp [dict get $all $c]]
        set a output_threshold_pct_fall
        lassign [decl_at $t $a] v0
        set w [format %g [expr {$v0 + 2}]]
        set libs [dict replace $all $c [write_copy ${c}_$a $c [with_value $t $a " $w"]]]
        judge "$c file's $a $w, the other corners as committed: spec.tcl" 1 [spec_check corner_$c $libs] [list "$c Liberty: $a" "found $w"]
        judge "$c file's $a $w: bench at $c" 1 [bench_check corner_$c $c [dict get $libs $c]] [list $a "'$w'"]
        foreach o [dict keys $all] {
            if {$o eq $c} continue
            judge "$o file as committed beside it: bench at $o" 0 [bench_check corner_${c}_$o $o [dict get $libs $o]]
        }
        break
    }
}

# The reference cell's characterization deck at the typical's slow twin (ss), as charz wrote it.
proc chardeck {} {
    global ref
    set c [lindex [lmap {c v} [kuplet::spec corners] {expr {[dict get $v speed] eq "slow" ? $c : [continue]}}] 0]
    set fs [glob -nocomplain [file join [kuplet::build_root] charz char-$c-$ref-* $c $ref.cir]]
    if {[llength $fs] != 1} { flow::verdict 0 "[llength $fs] characterization decks of $ref at $c under [kuplet::rel [file join [kuplet::build_root] charz]] (run make, or tcl/charz.tcl char $c $ref)" }
    return [list $c [lindex $fs 0]]
}

# TEXT with the trig (WHICH trig) or targ (targ) level of every 'meas tran NAME' (one per arc) set to
# V: {text count}
proc level_copy {text name which v} {
    set r [string map [list NAME $name] {(?n)^(\s*meas\s+tran\s+NAME\s+trig\s+\S+\s+val=)(\S+)(\s.*\mtarg\s+\S+\s+val=)(\S+)}]
    set hits [regexp -all -inline -indices $r $text]
    set out $text; set k 0
    # from the last so the earlier ranges stay put
    for {set i [expr {[llength $hits] - 5}]} {$i >= 0} {incr i -5} {
        set out [string replace $out {*}[lindex $hits [expr {$i + ($which eq "trig" ? 2 : 4)}]] $v]
        incr k
    }
    return [list $out $k]
}

proc decks {} {
    lassign [chardeck] corner src
    set text [kuplet::slurp $src]
    set vdd [dict get [kuplet::spec corners $corner] vdd]
    flow::note "deck: [kuplet::rel $src] ($corner, VDD $vdd V)"
    set n 0
    set cases {}
    foreach {what name which pct} {
        "delay level 52 %" d1 trig 52 "delay level 48 %" d1 targ 48
        "rise transition low level 18 %" tr_o trig 18 "rise transition low level 22 %" tr_o trig 22
        "rise transition high level 82 %" tr_o targ 82 "fall transition high level 78 %" tf_o trig 78
    } {
        lappend cases $what $name $which [expr {$pct / 100.0 * $vdd}] 1
    }
    set m [kuplet::spec measure]
    set dl [expr {[dict get $m delay_pct] / 100.0 * $vdd}]
    lappend cases "delay level 1e-8 of itself under" d2 trig [expr {$dl * (1 - 1e-8)}] 1 \
                  "delay level 1e-8 of itself over" d2 trig [expr {$dl * (1 + 1e-8)}] 1 \
                  "delay level 1e-10 of itself over" d2 trig [expr {$dl * (1 + 1e-10)}] 0
    foreach {what name which v want} $cases {
        lassign [level_copy $text $name $which [format %.12g $v]] t k
        if {!$k} { expect "$what: no 'meas tran $name' in [kuplet::rel $src]" 0 1; continue }
        set f [write_deck deck_[incr n] $corner $src $t]
        judge "deck $what ([format %.12g $v] V)" $want [deck_check deck_$n $f] [list "$name"]
    }
    # the input ramp of a table slew: s x derate / (high - low)
    lassign [dict get $m slew_pct] lo hi
    foreach der {1.1 0.9} {
        set r [format %.12g [expr {($hi - $lo) / 100.0 / $der}]]
        set t [regsub -all -line {^(\s*let\s+tr\s*=\s*\$s\s*\*\s*1e-9\s*/\s*)\S+\s*$} $text "\\1$r"]
        set f [write_deck deck_[incr n] $corner $src $t]
        judge "deck input ramp s/$r (derate $der)" 1 [deck_check deck_$n $f] [list "input ramp" "found $r"]
    }
    # removed measures
    foreach {what rx} {"transition measure tr_o removed" {(?n)^\s*meas\s+tran\s+tr_o\s.*\n}
                       "input ramp line removed" {(?n)^\s*let\s+tr\s*=.*\n}} {
        set t [regsub -all $rx $text ""]
        set f [write_deck deck_[incr n] $corner $src $t]
        judge "deck $what" 1 [deck_check deck_$n $f] [list "(none)"]
    }
    set f [write_deck deck_[incr n] $corner $src $text]
    judge "deck as written" 0 [deck_check deck_$n $f]
}

# The case: its attribute lines ('    name : value;') in every committed Liberty.
proc case {file} {
    if {![file readable $file]} { flow::verdict 0 "no case file [kuplet::rel $file]" }
    set lines [regexp -all -inline -line {^\s+([a-z_]+)\s*:\s*([-+0-9.eE]+);\s*$} [kuplet::slurp $file]]
    if {![llength $lines]} { flow::verdict 0 "[kuplet::rel $file]: no attribute line ('    name : value;')" }
    set sets [lmap {- a v} $lines {list $a $v}]
    flow::note "case [kuplet::rel $file]: [join [lmap x $sets {join $x { : }}] {; }]"
    # what was measured at: the committed file's own declaration, which both checks of this run
    # hold to what they know (the committed files must pass both, below)
    set all [dict create]; set bad [dict create]; set meas [dict create]
    dict for {c v} [kuplet::spec corners] {
        set f [committed $c]
        if {![file readable $f]} { expect "committed $c Liberty missing" 0 1; continue }
        dict set all $c $f
        set t [kuplet::slurp $f]
        foreach x $sets {
            lassign $x a v
            if {[catch {with_value $t $a " $v"} t2]} { expect "$c Liberty: $a ($t2)" 0 1; continue }
            dict set meas $c $a [lindex [decl_at $t $a] 0]
            set t $t2
        }
        dict set bad $c [write_copy case $c $t]
    }
    judge "committed files: spec.tcl" 0 [spec_check case_committed $all]
    set res [spec_check case $bad]
    judge "case's lines in every corner's file: spec.tcl" 1 $res {} [expr {[llength $sets] * [dict size $bad]}]
    # each attribute named, with its declared and measured-at value, on every corner (the report)
    set rpt [file join [kuplet::build_root] lib_declared runs case spec sources.rpt]
    set rtext [expr {[file readable $rpt] ? [kuplet::slurp $rpt] : ""}]
    dict for {c f} $bad {
        foreach x $sets {
            lassign $x a v
            if {![dict exists $meas $c $a]} continue
            set m [dict get $meas $c $a]
            set ok [regexp -line "^\\s*BAD\\s+$c Liberty: $a declared in library vs measured at .*expected\\s+(\\S+)\\s+found (\\S+)\$" $rtext -> exp fnd]
            set named [expr {$ok && abs($fnd - $v) < 1e-9 && abs($exp - $m) < 1e-9}]
            expect "$c: spec.tcl names $a declared $v, measured at $m" 0 [expr {!$named}]
        }
        judge "committed $c: bench" 0 [bench_check case_committed $c [dict get $all $c]]
        set res [bench_check case $c $f]
        judge "case's lines in $c's file: bench" 1 $res {} [llength $sets]
        set brpt [file join [kuplet::build_root] libbench ${::ref}_${c}_decl_case_static.rpt]
        set btext [expr {[file readable $brpt] ? [kuplet::slurp $brpt] : ""}]
        foreach x $sets {
            lassign $x a v
            if {![dict exists $meas $c $a]} continue
            set m [dict get $meas $c $a]
            set named [regexp -line "^\\s*FAIL\\s+static\\s+library $a: declared '(\[^'\]+)', this bench measures at (\\S+)\$" $btext -> fnd at]
            set named [expr {$named && abs($fnd - $v) < 1e-9 && abs($at - $m) < 1e-9}]
            expect "$c: bench names $a declared $v, measured at $m" 0 [expr {!$named}]
        }
    }
}

set mode [lindex $argv 0]
set flow::step lib-declared; set flow::cell $mode
file mkdir $scratch
set flow::report [file join $scratch $mode.rpt]
switch -- $mode {
    libs  { libs }
    decks { decks }
    case  {
        if {[llength $argv] != 2} { kuplet::die "usage: tclsh tests/lib_declared.tcl libs | decks | case CASE.md" }
        case [lindex $argv 1]
    }
    default { kuplet::die "usage: tclsh tests/lib_declared.tcl libs | decks | case CASE.md" }
}
set wrong [lsearch -all -inline $detail "*(WRONG)*"]
if {!$ok || ![llength $detail]} { flow::verdict 0 "[llength $wrong] of [llength $detail] cases wrong ($nrun check runs): [join $wrong {; }]" }
flow::verdict 1 "[llength $detail] cases as they must be ($nrun check runs; each failing check by the planted damage alone, naming it)"
