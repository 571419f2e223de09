#!/usr/bin/env tclsh
# spec.tcl -- every place the corners, the block's constraints and the limits end up, compared
# with the one file that holds them (spec.tcl at the root).
#   tclsh tests/spec.tcl [SCOPE] [--only GROUP,...] [--spec FILE] [--lib CORNER=FILE]... [--deck FILE]
#                        [--sdc FILE] [--config FILE] [--build DIR]
#   tclsh tests/spec.tcl plant KIND      a damaged copy under build/spec/plant-KIND/, then the check on it
# SCOPE   all      (default) the sources, and what of build/ is present
#         sources  the committed files only
#         build    the build products only, which must be present (after make test's producers)
# GROUP   spec     spec.tcl itself: every corner complete, the libname made of process, temperature
#                  and VDD, the model section in the kit's combined models, the block's pairing
#         liberty  views/lib/kuplet__<libname>.lib (and build/lib's): header sentence, library name,
#                  operating_conditions (name, voltage, temperature), nom_temperature/voltage,
#                  voltage_map, default_max_transition, every pin's max_transition, every
#                  max_capacitance <= the corner's ceiling; no Liberty of a corner spec.tcl lacks;
#                  what it declares its tables were measured at (measure: slew_lower/upper_
#                  threshold_pct_*, input/output_threshold_pct_*, slew_derate_from_library, every
#                  operating_conditions' process, nom_process; each wherever it stands, and the
#                  library's own one required) and the header's sentence of the same
#         decks    every ngspice deck under build/ (charz, sim, compare, faults, libbench): the corner line,
#                  .lib section, .temp, the supply sources' and the inputs' levels; a
#                  characterization deck's delay and transition levels and input ramp (measure)
#                  (--deck FILE: that deck alone, as the build scope reads it)
#         sdc      block/constraint.sdc and the SDCs ORFS wrote (build/block/run): clock port, period,
#                  input/output delays on every port, no set_timing_derate (derates none)
#         block    block/config.mk evaluated by make as tcl/block.tcl runs it (ADDITIONAL_LIBS = the
#                  corners paired with an RC corner, SDC_FILE, no RC override), tcl/block.tcl's
#                  choice, the platform's hd Liberty corner and RC files (and its copy), the run's logs
#         names    the Makefile as make reads it (its corners, each one's Liberty characterized,
#                  assembled, installed; the Verilog model's and the block's Liberty), under spec.tcl
#                  and under a copy with one corner more; tests/run.tcl; every literal Liberty name
#                  or corner statement ("tt 25C 1.80 V") in the repository's text files; no list of
#                  corners, LIB_<corner> or lib/<corner>/ in a code line outside spec.tcl
# KIND    ss25C    the ss Liberty written at 25 C                          -> must FAIL
#         period   the SDC's clock period edited 10.0 -> 10.5              -> must FAIL
#         capover  every max_capacitance of the tt Liberty 1 % over the ceiling -> must FAIL
#         capat    every max_capacitance of the tt Liberty at the ceiling  -> must PASS
#         decktemp a copy of the ss characterization deck at .temp 101     -> must FAIL
#         deckat   the same copy at .temp 100, as written                  -> must PASS
#         cornerlist a copy of tcl/compare.tcl with its corners written in it ({tt ss ff}) -> must FAIL
#         makecorners a copy of the Makefile with CORNERS := tt ss ff written in it: a corner added
#                  to (a copy of) spec.tcl is not planned                  -> must FAIL
# One line per place on stderr (and in the report): ok|BAD, what, file, expected, found. Verdict:
#   STEP spec <scope|plant-KIND> PASS|FAIL <secs>s <detail>     (exit 1 on FAIL)
source [file join [file dirname [info script]] .. tcl charz.tcl]   ;# kuplet, spice, flow; Liberty reader
source [file join [file dirname [info script]] .. tcl block.tcl]   ;# the block's choice of Liberty, its config's variables
# block::fail ends a block step with its verdict; here its refusals are findings
proc ::block::fail {msg} { error $msg }

namespace eval spec {
    variable n 0          ;# places checked
    variable bad {}       ;# places that differ
    variable groups {spec liberty decks sdc block names}
    variable scope all
    variable only {}
    variable over [dict create lib {} sdc "" config "" makefile "" code ""]
    variable ports {}     ;# block ports: dict input|output -> names
    variable rc sky130hd  ;# the one RC corner the flow knows (the platform's setRC.tcl, rcx_patterns.rules)
}

# ---- places -------------------------------------------------------------------------------------

proc spec::rel {f} { return [kuplet::rel $f] }

# One place: OK is 1 when FOUND agrees with EXPECTED.
proc spec::place {ok what file expected found} {
    variable n; variable bad
    incr n
    if {$expected eq ""} { set expected "(none)" }
    set line [format "%-3s %-52s %-40s expected %-16s found %s" [expr {$ok ? "ok" : "BAD"}] $what [rel $file] $expected $found]
    flow::note $line
    if {!$ok} { lappend bad "$what ([file tail $file]): expected $expected, found $found" }
}

proc spec::isnum {x} { return [expr {[string is double -strict $x] && ![regexp -nocase {inf|nan|0x} $x]}] }
proc spec::numeq {a b} { return [expr {[isnum $a] && [isnum $b] && abs($a - $b) <= 1e-9 * max(1.0, abs($b))}] }
proc spec::num {what file expected found} { place [numeq $found $expected] $what $file $expected [expr {$found eq "" ? "(none)" : $found}] }
proc spec::str {what file expected found} { place [expr {$found eq $expected}] $what $file $expected [expr {$found eq "" ? "(none)" : $found}] }

proc spec::want {group} {
    variable only
    return [expr {![llength $only] || $group in $only}]
}

# ---- spec.tcl itself ----------------------------------------------------------------------------

# The corner part of a Liberty name: process, temperature (n for minus), VDD: ss_100C_1v60.
proc spec::libname_of {process temp vdd} {
    # (not 'expr ? :', which would read "025" as an octal number)
    if {$temp < 0} { set t n[format %02d [expr {int(-$temp)}]] } else { set t [format %03d [expr {int($temp)}]] }
    return [format "%s_%sC_%s" $process $t [string map {. v} [format %.2f $vdd]]]
}

proc spec::check_spec {} {
    variable rc
    set f [expr {[info exists ::env(KUPLET_SPEC)] ? $::env(KUPLET_SPEC) : [file join [kuplet::root] spec.tcl]}]
    set corners [kuplet::spec corners]
    set sections [regexp -all -inline -line {^\.lib\s+(\S+)} [kuplet::slurp [kuplet::kit libs.tech/combined/sky130.lib.spice]]]
    set sections [lmap {- s} $sections {set s}]
    dict for {c v} $corners {
        foreach k {model_section temp vdd libname} {
            if {![dict exists $v $k]} { place 0 "corner $c: $k" $f "a value" "(none)"; return }
        }
        dict with v {
            place [expr {$model_section in $sections}] "corner $c: model section in the kit" $f "one of .lib [join [lrange $sections 0 4] {, }] ..." $model_section
            place [isnum $temp] "corner $c: temperature is a number" $f "a number" $temp
            place [expr {[isnum $vdd] && $vdd > 0}] "corner $c: VDD is a positive number" $f "> 0" $vdd
            if {[isnum $temp] && [isnum $vdd]} {
                str "corner $c: libname (process, temp, VDD)" $f [libname_of $model_section $temp $vdd] $libname
            }
        }
    }
    # speeds: one typical corner (the Verilog model's, every other's twin), the others slow or fast
    set speeds [lmap {c v} $corners {expr {[dict exists $v speed] ? [dict get $v speed] : ""}}]
    dict for {c v} $corners {
        set sp [expr {[dict exists $v speed] ? [dict get $v speed] : ""}]
        place [expr {$sp in {typical slow fast}}] "corner $c: speed" $f "typical, slow or fast" [expr {$sp eq "" ? "(none)" : $sp}]
    }
    place [expr {[llength [lsearch -all -exact $speeds typical]] == 1}] "corners: one of speed typical" $f 1 [llength [lsearch -all -exact $speeds typical]]
    # the sizing loop's corners are corners; its flip corner is among them, and slow
    foreach k {corners flip} {
        if {![dict exists [kuplet::spec] sizing $k]} { place 0 "sizing: $k" $f "a value" "(none)"; continue }
    }
    if {[dict exists [kuplet::spec] sizing corners] && [dict exists [kuplet::spec] sizing flip]} {
        set sc [kuplet::spec sizing corners]; set fc [kuplet::spec sizing flip]
        foreach c $sc { place [dict exists $corners $c] "sizing: corner $c" $f "a corner of spec.tcl" $c }
        place [expr {$fc in $sc}] "sizing: flip corner among the sizing corners" $f [join $sc " or "] $fc
        place [expr {[dict exists $corners $fc speed] && [dict get $corners $fc speed] eq "slow"}] "sizing: flip corner is slow" $f slow \
            [expr {[dict exists $corners $fc speed] ? [dict get $corners $fc speed] : "(none)"}]
    }
    set lcs [kuplet::spec block lib_corners]
    set pair [kuplet::spec block rc_corner]
    str "block: every corner paired (rc_corner)" $f [lsort [dict keys $corners]] [lsort [dict keys $pair]]
    dict for {c r} $pair { place [expr {$r in [list $rc none]}] "block: RC corner of $c" $f "$rc or none" $r }
    set paired [lsort [lmap {c r} $pair {expr {$r eq "none" ? [continue] : $c}}]]
    str "block: lib_corners = the corners with an RC" $f $paired [lsort $lcs]
    place [expr {[llength $lcs] == 1}] "block: one library corner (one hd Liberty)" $f 1 [llength $lcs]
    set port [kuplet::spec block clock_port]
    place [regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port] "block: clock port is a name" $f "a port name" $port
    set p [kuplet::spec block clock_period_ns]
    place [expr {[isnum $p] && $p > 0}] "block: clock period > 0" $f "> 0" $p
    foreach k {input_delay_ns output_delay_ns} {
        set d [kuplet::spec block $k]
        place [expr {[isnum $d] && [isnum $p] && $d >= 0 && $d < $p}] "block: $k within the period" $f "0 .. $p" $d
    }
    str "block: derates" $f none [kuplet::spec block derates]
    foreach k {max_transition_ns max_capacitance_pf} {
        set per [kuplet::spec limits $k]
        str "limits: $k for every corner" $f [lsort [dict keys $corners]] [lsort [dict keys $per]]
        dict for {c v} $per { place [expr {[isnum $v] && $v > 0}] "limits: $k $c > 0" $f "> 0" $v }
    }
    # what the tables are measured at: two slew levels, low below high, a delay level, all inside
    # 0..100 % of VDD; a positive derate and process
    set m [expr {[dict exists [kuplet::spec] measure] ? [kuplet::spec measure] : {}}]
    foreach k {slew_pct delay_pct slew_derate process} {
        if {![dict exists $m $k]} { place 0 "measure: $k" $f "a value" "(none)"; return }
    }
    set sl [dict get $m slew_pct]
    place [expr {[llength $sl] == 2 && [isnum [lindex $sl 0]] && [isnum [lindex $sl 1]] && 0 < [lindex $sl 0]
                 && [lindex $sl 0] < [lindex $sl 1] && [lindex $sl 1] < 100}] "measure: slew_pct low high" $f "0 < low < high < 100" $sl
    set d [dict get $m delay_pct]
    place [expr {[isnum $d] && 0 < $d && $d < 100}] "measure: delay_pct" $f "0 < delay < 100" $d
    foreach k {slew_derate process} {
        set v [dict get $m $k]
        place [expr {[isnum $v] && $v > 0}] "measure: $k > 0" $f "> 0" $v
    }
}

# ---- Liberty ------------------------------------------------------------------------------------

# Attributes NAME of group G, every occurrence (lib_attr gives the first only).
proc spec::attrs {g name} {
    set out {}
    foreach av [dict get $g attrs] { if {[lindex $av 0] eq $name} { lappend out [lindex $av 1] } }
    return $out
}

proc spec::check_lib {corner f} {
    set c [kuplet::spec corners $corner]
    set name $kuplet::prefix[dict get $c libname]
    set temp [dict get $c temp]; set vdd [dict get $c vdd]
    set mt [kuplet::spec limits max_transition_ns $corner]
    set ceil [kuplet::spec limits max_capacitance_pf $corner]
    str "$corner Liberty: file name" $f $name.lib [file tail $f]
    set text [kuplet::slurp $f]
    # the header the writer states
    regexp {^/\* (\S+) --} $text -> h
    str "$corner Liberty: header names" $f $name [expr {[info exists h] ? $h : ""}]
    if {[regexp -line {^ \* Corner: sky130 combined models '([^']*)', (\S+) C, VDD (\S+) V;} $text -> hs ht hv]} {
        str "$corner Liberty: header model section" $f [dict get $c model_section] $hs
        num "$corner Liberty: header temperature" $f $temp $ht
        num "$corner Liberty: header VDD" $f $vdd $hv
    } else {
        place 0 "$corner Liberty: header corner sentence" $f "' * Corner: ...'" "(none)"
    }
    if {[regexp {else default_max_transition (\S+)\);} $text -> hm]} { num "$corner Liberty: header max_transition" $f $mt $hm }
    check_lib_measure_header $corner $f $text
    if {[regexp {never beyond (\S+) pF \(spec.tcl\)} $text -> hc]} { num "$corner Liberty: header ceiling" $f $ceil $hc }
    if {[catch {charz::lib_parse $text} tree]} { place 0 "$corner Liberty: readable" $f "a Liberty file" $tree; return }
    str "$corner Liberty: library name" $f $name [charz::lib_name $tree]
    str "$corner Liberty: default_operating_conditions" $f [dict get $c libname] [charz::lib_attr $tree default_operating_conditions]
    set ocs [charz::lib_groups $tree operating_conditions]
    str "$corner Liberty: operating_conditions groups" $f 1 [llength $ocs]
    foreach oc $ocs {
        str "$corner Liberty: operating_conditions name" $f [dict get $c libname] [charz::lib_name $oc]
        num "$corner Liberty: operating_conditions voltage" $f $vdd [charz::lib_attr $oc voltage]
        num "$corner Liberty: operating_conditions temperature" $f $temp [charz::lib_attr $oc temperature]
    }
    num "$corner Liberty: nom_temperature" $f $temp [charz::lib_attr $tree nom_temperature]
    num "$corner Liberty: nom_voltage" $f $vdd [charz::lib_attr $tree nom_voltage]
    set vm [dict create]
    foreach a [attrs $tree voltage_map] { dict set vm [lindex $a 0] [lindex $a 1] }
    foreach {pin v} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] {
        num "$corner Liberty: voltage_map $pin" $f $v [expr {[dict exists $vm $pin] ? [dict get $vm $pin] : ""}]
    }
    num "$corner Liberty: default_max_transition" $f $mt [charz::lib_attr $tree default_max_transition]
    set npins 0
    foreach cell [charz::lib_groups $tree cell] {
        set cn [charz::lib_name $cell]
        foreach p [charz::lib_groups $cell pin] {
            set pn [charz::lib_name $p]
            foreach v [attrs $p max_transition] { num "$corner Liberty: $cn $pn max_transition" $f $mt $v }
            if {[charz::lib_attr $p direction] eq "output"} {
                set mcs [attrs $p max_capacitance]
                if {![llength $mcs]} { place 0 "$corner Liberty: $cn $pn max_capacitance" $f "<= $ceil" "(none)" }
                foreach v $mcs {
                    place [expr {[isnum $v] && $v <= $ceil * (1 + 1e-12)}] "$corner Liberty: $cn $pn max_capacitance" $f "<= $ceil" $v
                }
            }
            incr npins
        }
    }
    place [expr {$npins > 0}] "$corner Liberty: pins" $f "> 0" $npins
    check_lib_measure $corner $f $tree
}

# What the Liberty tables are measured at (spec.tcl measure), as the checks below read it: lo, hi
# (the slew levels) and delay in % of VDD, derate, process, and span, the part of a 0-100 % ramp a
# table slew s covers (a ramp of s/span).
proc spec::measure_at {} {
    set m [kuplet::spec measure]
    lassign [dict get $m slew_pct] lo hi
    set der [dict get $m slew_derate]
    return [dict create lo $lo hi $hi delay [dict get $m delay_pct] derate $der process [dict get $m process] \
                span [expr {($hi - $lo) / 100.0 / $der}]]
}

# What a Liberty declares it was measured at, against what it was measured at (spec.tcl measure;
# tcl/charz.tcl measures there, and check_deck holds its decks to it): attribute -> the value.
proc spec::measure_decl {} {
    set m [measure_at]
    set out [dict create]
    foreach e {rise fall} {
        dict set out slew_lower_threshold_pct_$e [dict get $m lo]
        dict set out slew_upper_threshold_pct_$e [dict get $m hi]
        dict set out input_threshold_pct_$e [dict get $m delay]
        dict set out output_threshold_pct_$e [dict get $m delay]
    }
    dict set out slew_derate_from_library [dict get $m derate]
    dict set out nom_process [dict get $m process]
    dict set out process [dict get $m process]
    return $out
}

# Every group of a parsed Liberty, depth first, each as {path group}: the library's path is
# 'library', a group inside it 'cell(X) pin(A)'.
proc spec::all_groups {g {path library}} {
    set out [list [list $path $g]]
    foreach c [dict get $g groups] {
        set p "[dict get $c type]([join [dict get $c args] ,])"
        lappend out {*}[all_groups $c [expr {$path eq "library" ? $p : "$path $p"}]]
    }
    return $out
}

# Every declaration of a measurement convention, wherever it stands (library, operating_conditions,
# a pin group that overrides it), equals what the tables were measured at; the library states each
# one, and every operating_conditions group its process (a missing one is read at a tool's default,
# not at what was measured).
proc spec::check_lib_measure {corner f tree} {
    set want [measure_decl]
    foreach pg [all_groups $tree] {
        lassign $pg path g
        foreach av [dict get $g attrs] {
            lassign $av a v
            if {![dict exists $want $a]} continue
            num "$corner Liberty: $a declared in $path vs measured at" $f [dict get $want $a] $v
        }
    }
    dict for {a v} $want {
        if {$a eq "process"} continue
        if {![llength [attrs $tree $a]]} { place 0 "$corner Liberty: $a declared in the library" $f $v "(none)" }
    }
    foreach oc [charz::lib_groups $tree operating_conditions] {
        if {![llength [attrs $oc process]]} { place 0 "$corner Liberty: process declared in operating_conditions([charz::lib_name $oc])" $f [dict get $want process] "(none)" }
    }
}

# The header's sentence of the same conventions (what a reader of the file is told).
proc spec::check_lib_measure_header {corner f text} {
    # lo hi delay derate process span
    set m [measure_at]
    dict with m {}
    if {[regexp -line {^ \* Input: linear ramp 0-100 %; a slew s \((\S+)-(\S+) %\) is a ramp of s/(\S+) \(slew_derate_from_library (\S+)\)\.$} $text -> hl hh hs hd]} {
        num "$corner Liberty: header slew low level (%)" $f $lo $hl
        num "$corner Liberty: header slew high level (%)" $f $hi $hh
        place [expr {[isnum $hs] && abs($hs - $span) <= 1e-9}] "$corner Liberty: header ramp of a slew s (s/...)" $f [format %.12g $span] $hs
        num "$corner Liberty: header slew_derate_from_library" $f $derate $hd
    } else {
        place 0 "$corner Liberty: header input ramp sentence" $f "' * Input: linear ramp 0-100 %; a slew s (..-.. %) ...'" "(none)"
    }
    if {[regexp -line {^ \* Delay (\S+) % in -> (\S+) % out\. Output transition: (\S+)-(\S+) % time,} $text -> di do tl th]} {
        num "$corner Liberty: header delay level in (%)" $f $delay $di
        num "$corner Liberty: header delay level out (%)" $f $delay $do
        num "$corner Liberty: header transition low level (%)" $f $lo $tl
        num "$corner Liberty: header transition high level (%)" $f $hi $th
    } else {
        place 0 "$corner Liberty: header delay sentence" $f "' * Delay .. % in -> .. % out. Output transition: ..-.. % time, ...'" "(none)"
    }
}

proc spec::check_libs {} {
    variable scope; variable over
    set corners [kuplet::spec corners]
    if {$scope ne "build"} {
        dict for {c v} $corners {
            set f [file join [kuplet::views_root] lib $kuplet::prefix[dict get $v libname].lib]
            if {[dict exists $over lib $c]} { set f [dict get $over lib $c] }
            if {![file exists $f]} { place 0 "$c Liberty view" $f "the file" "(missing)"; continue }
            check_lib $c $f
        }
        # no Liberty view of a corner spec.tcl does not have (a lib override checks its own file only)
        if {![dict size [dict get $over lib]]} {
            set names [lmap {c v} $corners {string cat $kuplet::prefix[dict get $v libname].lib}]
            foreach f [lsort [glob -nocomplain [file join [kuplet::views_root] lib *.lib]]] {
                place [expr {[file tail $f] in $names}] "Liberty view of a spec corner" $f [join $names " or "] [file tail $f]
            }
        }
    }
    if {$scope ne "sources"} {
        dict for {c v} $corners {
            set f [file join [kuplet::build_root] lib $kuplet::prefix[dict get $v libname].lib]
            if {![file exists $f]} {
                if {$scope eq "build"} { place 0 "$c Liberty, fresh" $f "the file" "(missing)" }
                continue
            }
            check_lib $c $f
        }
    }
}

# ---- ngspice decks ------------------------------------------------------------------------------

# One deck's places; returns {corner levels}: the corner it names ("" when it names none of
# spec.tcl's) and whether it is a characterization deck, whose levels were read (check_deck_measure).
proc spec::check_deck {f} {
    set text [kuplet::slurp $f]
    # the first line names the corner: '* kuplet bench, corner C' (tcl/spice.tcl) or the independent
    # bench's '* libbench deck: CELL at corner C (...)'
    if {![regexp {^\*[^\n]*\mcorner (\w+)\M} $text -> corner]} {
        place 0 "deck: corner line" $f "a first line '* ... corner C'" "(none)"; return ""
    }
    set corners [kuplet::spec corners]
    if {![dict exists $corners $corner]} { place 0 "deck: corner of spec.tcl" $f [join [dict keys $corners] " or "] $corner; return "" }
    # the corner its path names (charz: .../<corner>/ or .../leakcheck_<corner>/; benches: <corner>.cir)
    set pc ""
    set up [lindex [split [file tail [file dirname $f]] _] end]
    if {[dict exists $corners [file rootname [file tail $f]]]} { set pc [file rootname [file tail $f]] } elseif {[dict exists $corners $up]} { set pc $up }
    if {$pc ne ""} { str "$corner deck: corner of its path" $f $pc $corner }
    set c [dict get $corners $corner]
    set vdd [dict get $c vdd]
    set libs [regexp -all -inline -line {^\.lib\s+"?([^"\s]+)"?\s+(\S+)\s*$} $text]
    set secs [lmap {- p s} $libs {set s}]
    set files [lsort -unique [lmap {- p s} $libs {file tail $p}]]
    str "$corner deck: .lib section" $f [dict get $c model_section] [join $secs " "]
    str "$corner deck: .lib models" $f sky130.lib.spice [join $files " "]
    set temps [lmap {- t} [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} $text] {set t}]
    place [expr {[llength $temps] == 1 && [numeq [lindex $temps 0] [dict get $c temp]]}] "$corner deck: .temp" $f [dict get $c temp] [expr {$temps eq "" ? "(none)" : [join $temps " "]}]
    # constant sources: supplies (a node named vpwr, vpb or vdd) at VDD, the others at 0 or VDD
    set sup {}; set lev {}
    foreach {- name np nn v} [regexp -all -inline -line -nocase {^(v\S*)\s+(\S+)\s+(\S+)\s+(?:dc\s+)?([-+0-9.eE]+)\s*$} $text] {
        if {$nn ne "0"} continue
        if {[regexp -nocase {vpwr|vpb|vdd} $np]} { lappend sup "$name=$v" } else { lappend lev $v }
    }
    set supok [expr {[llength $sup] > 0}]
    foreach s $sup { if {![numeq [lindex [split $s =] 1] $vdd]} { set supok 0 } }
    place $supok "$corner deck: supply sources" $f "VDD $vdd" [expr {$sup eq "" ? "(none)" : [join $sup " "]}]
    # input levels: alter of a pulse (its two levels), alter of a dc value, PWL levels
    foreach {- a b} [regexp -all -inline -line {^\s*alter @\S+\[pulse\] = \[ (\S+) (\S+) } $text] { lappend lev $a $b }
    foreach {- v} [regexp -all -inline -line -nocase {^\s*alter \S+ dc = (\S+)\s*$} $text] { lappend lev $v }
    foreach {- pts} [regexp -all -inline -nocase {PWL\(([^)]*)\)} $text] {
        foreach {t v} $pts { lappend lev $v }
    }
    set lev [lsort -unique -real [lmap v $lev {expr {[isnum $v] ? $v : [continue]}}]]
    set levok 1
    foreach v $lev { if {![numeq $v 0] && ![numeq $v $vdd]} { set levok 0 } }
    place $levok "$corner deck: input levels" $f "0 or $vdd" [expr {$lev eq "" ? "(none)" : [join $lev " "]}]
    set measured [chardeck $text]
    if {$measured} { check_deck_measure $corner $f $text $vdd }
    return [list $corner $measured]
}

# A characterization deck (tcl/charz.tcl: a table point is echoed as 'PT ...'), whose measurements
# are what the Liberty tables hold.
proc spec::chardeck {text} { return [regexp -line {^\s*echo "PT } $text] }

# What a characterization deck measures at, against spec.tcl measure: every delay between the
# delay level of the input and of the output, every output transition between the two slew levels
# (rising: low then high; falling: high then low), every input ramp of a table slew s lasting
# s x slew_derate / (high - low). A deck without one of these measures nothing the check can read.
proc spec::check_deck_measure {corner f text vdd} {
    set m [measure_at]
    set span [dict get $m span]
    set lo [expr {[dict get $m lo] / 100.0 * $vdd}]; set hi [expr {[dict get $m hi] / 100.0 * $vdd}]
    set mid [expr {[dict get $m delay] / 100.0 * $vdd}]
    set want [dict create d1 [list $mid $mid] d2 [list $mid $mid] tr_o [list $lo $hi] tf_o [list $hi $lo]]
    set found [dict create]
    foreach {- name a b} [regexp -all -inline -line {^\s*meas\s+tran\s+(\S+)\s+trig\s+\S+\s+val=(\S+)\s.*\mtarg\s+\S+\s+val=(\S+)} $text] {
        if {![dict exists $want $name]} { place 0 "$corner deck: trig/targ measure $name" $f "d1 d2 tr_o tf_o" $name; continue }
        dict lappend found $name [list $a $b]
    }
    dict for {name ab} $want {
        set what [expr {[string match d* $name] ? "delay levels ($name)" : "transition levels ($name)"}]
        if {![dict exists $found $name]} { place 0 "$corner deck: $what" $f [join [lmap v $ab {format %.6g $v}] " -> "] "(none)"; continue }
        set ok 1
        foreach x [dict get $found $name] { if {![numeq [lindex $x 0] [lindex $ab 0]] || ![numeq [lindex $x 1] [lindex $ab 1]]} { set ok 0 } }
        place $ok "$corner deck: $what" $f [join [lmap v $ab {format %.6g $v}] " -> "] \
            [join [lsort -unique [lmap x [dict get $found $name] {join [lmap v $x {expr {[isnum $v] ? [format %.6g $v] : $v}}] " -> "}]] ", "]
    }
    set ramps [lmap {- k} [regexp -all -inline -line {^\s*let\s+tr\s*=\s*\$s\s*\*\s*1e-9\s*/\s*(\S+)\s*$} $text] {set k}]
    set ok [expr {[llength $ramps] > 0}]
    foreach k $ramps { if {![numeq $k $span]} { set ok 0 } }
    place $ok "$corner deck: input ramp of a table slew s (s/...)" $f [format %.12g $span] [expr {$ramps eq "" ? "(none)" : [join [lsort -unique $ramps] " "]}]
}

# Every deck under build/, except a copy of the sources' own build (tests/make.tcl), this test's, and
# the damaged copies of tests/lib_declared.tcl (each must fail on its own).
proc spec::decks {dir} {
    set out {}
    foreach d [glob -nocomplain -type d -directory $dir *] {
        if {[file tail $d] in {make spec test lib_declared}} continue
        lappend out {*}[decks_in $d]
    }
    return [lsort $out]
}
proc spec::decks_in {dir} {
    set out [glob -nocomplain -type f -directory $dir *.cir]
    foreach d [glob -nocomplain -type d -directory $dir *] { lappend out {*}[decks_in $d] }
    return $out
}

proc spec::check_decks {} {
    variable scope; variable over
    set b [kuplet::build_root]
    set seen [dict create]
    # a planted deck (plant decktemp/deckat) is checked alone
    set fs [expr {[dict exists $over deck] ? [list [dict get $over deck]] : [decks $b]}]
    set measured {}
    foreach f $fs {
        lassign [check_deck $f] c levels
        if {$c ne ""} { dict lappend seen [lindex [file split [string range $f [string length $b/] end]] 0] $c }
        if {$c ne "" && $levels} { lappend measured $c }
    }
    if {$scope eq "build" && ![dict exists $over deck]} {
        # the characterizer's and the benches' decks of every corner must be there
        foreach kind {charz sim} {
            set have [expr {[dict exists $seen $kind] ? [lsort -unique [dict get $seen $kind]] : ""}]
            str "decks under build/$kind: corners" [file join $b $kind] [lsort [dict keys [kuplet::spec corners]]] $have
        }
        str "characterization decks read for their levels: corners" [file join $b charz] [lsort [dict keys [kuplet::spec corners]]] [lsort -unique $measured]
    } elseif {![dict size $seen]} {
        flow::note "--  no ngspice deck under [rel $b] (nothing to compare)"
    }
}

# ---- SDC ----------------------------------------------------------------------------------------

# Ports of the block (block/kuplet_block.v): dict input {names} output {names}.
proc spec::block_ports {} {
    set v [file join [kuplet::root] block kuplet_block.v]
    set t [kuplet::slurp $v]
    regexp {module\s+kuplet_block\s*\((.*?)\);} $t -> hdr
    set out [dict create input {} output {}]
    if {![info exists hdr]} { return $out }
    foreach {- dir name} [regexp -all -inline {(input|output)\s+(?:wire\s+|reg\s+|logic\s+)?(?:signed\s+)?(?:\[[^\]]*\]\s*)?([A-Za-z_][A-Za-z0-9_]*)} $hdr] {
        dict lappend out $dir $name
    }
    return $out
}

# Evaluate an SDC in a safe interpreter whose SDC commands only record their arguments.
# Returns dict clocks {{name period ports}...} in {{value clock ports}...} out {...} derate {...}
# other {command names}, or error.
proc spec::sdc_eval {f} {
    variable ports
    namespace eval rec {}
    set rec::r [dict create clocks {} in {} out {} derate {} other {}]
    set i [interp create -safe]
    foreach cmd {create_clock set_input_delay set_output_delay set_timing_derate get_ports get_clocks all_inputs all_outputs all_clocks} {
        interp alias $i $cmd {} spec::sdc_$cmd
    }
    interp alias $i unknown {} spec::sdc_other
    interp alias $i current_design {} spec::sdc_ignore
    set rc [catch {$i eval [kuplet::slurp $f]} err]
    interp delete $i
    if {$rc} { error "does not evaluate: $err" }
    return $rec::r
}
proc spec::sdc_ignore {args} { return "" }
proc spec::sdc_other {cmd args} { dict lappend rec::r other $cmd; return "" }
proc spec::sdc_get_ports {args} {
    set out {}
    foreach a $args { if {[string index $a 0] ne "-"} { foreach p $a { lappend out port:$p } } }
    return $out
}
proc spec::sdc_get_clocks {args} {
    set out {}
    foreach a $args { if {[string index $a 0] ne "-"} { foreach p $a { lappend out clock:$p } } }
    return $out
}
proc spec::sdc_all_inputs {args} { variable ports; return [lmap p [dict get $ports input] {string cat port:$p}] }
proc spec::sdc_all_outputs {args} { variable ports; return [lmap p [dict get $ports output] {string cat port:$p}] }
proc spec::sdc_all_clocks {args} { return [lmap c [dict get $rec::r clocks] {string cat clock:[dict get $c name]}] }
# Options with a value; the first other word is the value (delays), the rest the objects.
proc spec::sdc_args {argl valued} {
    set opts [dict create]; set rest {}
    for {set k 0} {$k < [llength $argl]} {incr k} {
        set a [lindex $argl $k]
        if {[string index $a 0] eq "-" && ![isnum $a]} {
            if {$a in $valued} { dict set opts $a [lindex $argl [incr k]] } else { dict set opts $a 1 }
        } else { lappend rest $a }
    }
    return [list $opts $rest]
}
proc spec::objs {lists} {
    set out {}
    foreach l $lists { foreach o $l { lappend out $o } }
    return $out
}
proc spec::sdc_create_clock {args} {
    lassign [sdc_args $args {-name -period -waveform}] o rest
    set ps [objs $rest]
    set name [expr {[dict exists $o -name] ? [dict get $o -name] : [string range [lindex $ps 0] 5 end]}]
    dict lappend rec::r clocks [dict create name $name period [expr {[dict exists $o -period] ? [dict get $o -period] : ""}] ports $ps]
    return clock:$name
}
proc spec::sdc_delay {kind argl} {
    lassign [sdc_args $argl {-clock -reference_pin}] o rest
    set clk [expr {[dict exists $o -clock] ? [dict get $o -clock] : ""}]
    regsub {^clock:} $clk "" clk
    dict lappend rec::r $kind [dict create value [lindex $rest 0] clock $clk ports [objs [lrange $rest 1 end]]]
    return ""
}
proc spec::sdc_set_input_delay {args} { sdc_delay in $args }
proc spec::sdc_set_output_delay {args} { sdc_delay out $args }
proc spec::sdc_set_timing_derate {args} { dict lappend rec::r derate $args; return "" }

# A port object as its base name ("port:a[3]" -> a); patterns match the block's port names.
proc spec::portnames {objs} {
    variable ports
    set all [concat [dict get $ports input] [dict get $ports output]]
    set out {}
    foreach o $objs {
        if {![regsub {^port:} $o "" p]} { lappend out "?$o"; continue }
        regsub {\[\d+\]$} $p "" p
        set m [lsearch -all -inline -glob $all $p]
        lappend out {*}[expr {[llength $m] ? $m : [list $p]}]
    }
    return [lsort -unique $out]
}

proc spec::check_sdc {f what} {
    variable ports
    set b [kuplet::spec block]
    if {[catch {sdc_eval $f} r]} { place 0 "$what: SDC" $f "an SDC" $r; return }
    set clocks [dict get $r clocks]
    str "$what: create_clock count" $f 1 [llength $clocks]
    set cname ""
    foreach c $clocks {
        set cname [dict get $c name]
        str "$what: clock port" $f [dict get $b clock_port] [join [portnames [dict get $c ports]] " "]
        num "$what: clock period (ns)" $f [dict get $b clock_period_ns] [dict get $c period]
    }
    set clk [dict get $b clock_port]
    foreach {kind key dir} {in input_delay_ns input out output_delay_ns output} {
        set vals {}; set clks {}; set covered {}
        foreach d [dict get $r $kind] {
            lappend vals [dict get $d value]; lappend clks [dict get $d clock]
            lappend covered {*}[portnames [dict get $d ports]]
        }
        set vals [lsort -unique $vals]
        set vok [expr {[llength $vals] > 0}]
        foreach v $vals { if {![numeq $v [dict get $b $key]]} { set vok 0 } }
        place $vok "$what: set_${dir}_delay (ns)" $f [dict get $b $key] [expr {$vals eq "" ? "(none)" : [join $vals " "]}]
        str "$what: set_${dir}_delay clock" $f $cname [join [lsort -unique $clks] " "]
        set want [lsort [lsearch -all -inline -not -exact [dict get $ports $dir] $clk]]
        str "$what: set_${dir}_delay ports" $f $want [lsort -unique $covered]
    }
    str "$what: set_timing_derate (derates [dict get $b derates])" $f 0 [llength [dict get $r derate]]
}

proc spec::orfs_results {} {
    return [file join [kuplet::build_root] block run results sky130hd kuplet_block base]
}

proc spec::check_sdcs {} {
    variable scope; variable over; variable ports
    set ports [block_ports]
    place [expr {[llength [dict get $ports input]] && [llength [dict get $ports output]]}] "block ports (kuplet_block.v)" \
        [file join [kuplet::root] block kuplet_block.v] "inputs and outputs" "in: [dict get $ports input]; out: [dict get $ports output]"
    if {$scope ne "build"} {
        set f [expr {[dict get $over sdc] ne "" ? [dict get $over sdc] : [file join [kuplet::root] block constraint.sdc]}]
        check_sdc $f "block SDC"
    }
    if {$scope ne "sources"} {
        set res [orfs_results]
        set sdcs [lsort [glob -nocomplain -directory $res {[0-9]*.sdc}]]
        if {![llength $sdcs]} {
            if {$scope eq "build"} { place 0 "ORFS SDCs" $res "1_2_yosys.sdc ... 6_final.sdc" "(none)" }
            return
        }
        foreach f $sdcs { check_sdc $f "ORFS [file rootname [file tail $f]]" }
        set cp [file join $res clock_period.txt]
        num "ORFS clock_period.txt (ABC -D)" $cp [kuplet::spec block clock_period_ns] [expr {[file exists $cp] ? [string trim [kuplet::slurp $cp]] : ""}]
        if {[file exists [file join $res updated_clks.sdc]]} {
            flow::note "--  [rel [file join $res updated_clks.sdc]]: ORFS's suggested period from the slack, not a constraint (not compared)"
        }
    }
}

# ---- block flow ---------------------------------------------------------------------------------

# block/config.mk as make reads it, with the variables tcl/block.tcl passes: NAMES -> values.
proc spec::config_vars {cfg env names} {
    set d [file join [kuplet::build_root] spec]
    file mkdir $d
    set pm [file join $d print[pid].mk]
    kuplet::write_atomic $pm [join [concat [list "print:"] [lmap v $names {string cat "\t@echo '$v=\$($v)'"}]] \n]\n
    set rc [catch {exec env {*}$env make --no-print-directory -s -f $cfg -f $pm print 2>@1} out]
    file delete $pm
    if {$rc} { error [lindex [split $out \n] 0] }
    set vals [dict create]
    foreach line [split $out \n] { if {[regexp {^([A-Z_]+)=(.*)$} $line -> k v]} { dict set vals $k [string trim $v] } }
    return $vals
}

# The hd Liberty corner of a platform config.mk (LIB_FILES): tt_025C_1v80.
proc spec::hd_corner {cfg} {
    if {![file exists $cfg]} { return "" }
    if {[regexp -line {^\s*export\s+LIB_FILES\s*=.*?sky130_fd_sc_hd__(\S+)\.lib} [kuplet::slurp $cfg] -> hd]} { return $hd }
    return ""
}

proc spec::same_file {a b} {
    if {![file exists $a] || ![file exists $b]} { return 0 }
    if {[file size $a] != [file size $b]} { return 0 }
    set fa [open $a rb]; set fb [open $b rb]
    set same [expr {[read $fa] eq [read $fb]}]
    close $fa; close $fb
    return $same
}

proc spec::check_block {} {
    variable scope; variable over; variable rc
    set lcs [kuplet::spec block lib_corners]
    set want [lsort [lmap c $lcs {string cat [kuplet::libname $c].lib}]]
    set hdwant [lmap c $lcs {kuplet::spec corners $c libname}]
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        place 0 "FLOW_HOME (the platform the block copies)" [file join [kuplet::root] block] "OpenROAD-flow-scripts' flow/" "(not set)"
        return
    }
    set plat [file join $::env(FLOW_HOME) platforms sky130hd]
    set copy [file join [kuplet::build_root] block platform]
    set bt [file join [kuplet::root] tcl block.tcl]
    if {$scope ne "build"} {
        # tcl/block.tcl's choice of Liberty (its failures become a finding, not a verdict)
        if {[catch {block::liberty} libs]} {
            place 0 "block.tcl: Liberty of the block" $bt [join $want " "] "refused: $libs"
            set libs [lmap n $want {file join [kuplet::views_root] lib $n}]
        } else {
            str "block.tcl: Liberty of the block" $bt [join $want " "] [join [lsort [lmap l $libs {file tail $l}]] " "]
        }
        # block/config.mk evaluated as ORFS reads it
        set cfg [expr {[dict get $over config] ne "" ? [dict get $over config] : [file join [kuplet::root] block config.mk]}]
        set sdc [expr {[dict get $over sdc] ne "" ? [dict get $over sdc] : [file join [kuplet::root] block constraint.sdc]}]
        if {[catch {config_vars $cfg [block::config_env $libs] {ADDITIONAL_LIBS SDC_FILE PLATFORM PLATFORM_DIR SET_RC_TCL RCX_RULES LIB_FILES}} v]} {
            place 0 "block config: evaluates" $cfg "make reads it" $v
        } else {
            str "block config: ADDITIONAL_LIBS (paired corners)" $cfg [join $want " "] [join [lsort [lmap l [dict get $v ADDITIONAL_LIBS] {file tail $l}]] " "]
            if {[dict get $over sdc] eq ""} {
                str "block config: SDC_FILE" $cfg [rel $sdc] [rel [dict get $v SDC_FILE]]
            }
            str "block config: PLATFORM" $cfg sky130hd [dict get $v PLATFORM]
            foreach k {SET_RC_TCL RCX_RULES LIB_FILES} {
                str "block config: no $k override (RC $rc)" $cfg "" [dict get $v $k]
            }
        }
        # no derate, no RC of its own anywhere in block/
        foreach f [lsort [glob -nocomplain -type f [file join [kuplet::root] block *]]] {
            if {[file extension $f] in {.v .py}} continue
            set t [kuplet::slurp $f]
            set hits [regexp -all -inline -line {^\s*[^#\n]*\m(set_timing_derate|set_layer_rc|set_wire_rc|SET_RC_TCL|RCX_RULES)\M} $t]
            str "block/: no derate or RC of its own" $f "" [join [lsort -unique [lmap {- - k} $hits {set k}]] " "]
        }
        # the platform the copy is made from: hd Liberty at the block's corner, its RC files present
        str "platform: hd Liberty corner" [file join $plat config.mk] [join $hdwant " "] [hd_corner [file join $plat config.mk]]
        foreach r {setRC.tcl rcx_patterns.rules} {
            place [file readable [file join $plat $r]] "platform: RC corner $rc file" [file join $plat $r] present [expr {[file readable [file join $plat $r]] ? "present" : "(missing)"}]
        }
    }
    if {$scope ne "sources"} {
        if {![file isdirectory $copy]} {
            if {$scope eq "build"} { place 0 "platform copy" $copy "build/block/platform" "(missing)" }
            return
        }
        str "platform copy: hd Liberty corner" [file join $copy config.mk] [join $hdwant " "] [hd_corner [file join $copy config.mk]]
        foreach r {setRC.tcl rcx_patterns.rules config.mk} {
            place [same_file [file join $copy $r] [file join $plat $r]] "platform copy: $r unmodified" [file join $copy $r] "= [rel [file join $plat $r]]" \
                [expr {![file exists [file join $copy $r]] ? "(missing)" : [same_file [file join $copy $r] [file join $plat $r]] ? "identical" : "differs"}]
        }
        # the run: what its logs say it read
        set logs [file join [kuplet::build_root] block run logs sky130hd kuplet_block base]
        set lf [lsort [glob -nocomplain -directory $logs *.log]]
        if {![llength $lf]} {
            if {$scope eq "build"} { place 0 "ORFS logs" $logs "the run's logs" "(none)" }
            return
        }
        set kl {}; set hd {}; set rcs {}; set rules {}
        foreach f $lf {
            set t [kuplet::slurp $f]
            foreach {- p} [regexp -all -inline -line {^read_liberty\s+(\S+)} $t] {
                if {[string match $kuplet::prefix* [file tail $p]]} { lappend kl [file tail $p] } else { lappend hd [file tail $p] }
            }
            foreach {- p} [regexp -all -inline -line {^source\s+(\S*setRC\.tcl)} $t] { lappend rcs $p }
            foreach {- p} [regexp -all -inline -line {Reading extraction model file (\S+)} $t] { lappend rules $p }
        }
        str "ORFS run: Kuplet Liberty read" $logs [join $want " "] [join [lsort -unique $kl] " "]
        str "ORFS run: hd Liberty read" $logs [join [lmap h $hdwant {string cat sky130_fd_sc_hd__$h.lib}] " "] [join [lsort -unique $hd] " "]
        str "ORFS run: setRC.tcl sourced" $logs [rel [file join $copy setRC.tcl]] [join [lmap p [lsort -unique $rcs] {rel $p}] " "]
        if {[llength $rules]} {
            str "ORFS run: RCX rules" $logs [rel [file join $copy rcx_patterns.rules]] [join [lmap p [lsort -unique $rules] {rel $p}] " "]
        }
    }
}

# ---- names and statements in the repository's files ---------------------------------------------

# The repository's text files (kuplet::text_files) but the ones checked elsewhere or frozen.
proc spec::repo_files {} {
    set out {}
    foreach f [kuplet::text_files] {
        set r [rel $f]
        # spec.tcl is the source and tests/spec.tcl the check; views/lib is checked in full;
        # tests/cases are frozen fixtures
        if {$r in {spec.tcl tests/spec.tcl} || [string match views/lib/* $r] || [string match tests/cases/* $r]} continue
        lappend out $f
    }
    return $out
}

# What make makes of CORNERS (spec.tcl's, or a copy's through KUPLET_SPEC), from its database
# (make -pn) and its plan (make -n -B lib verilog): one Liberty view per corner, staged and
# assembled at that corner from every cell's fragment characterized at it, spec.tcl a prerequisite of
# each, the Verilog model from the typical corner's, the block from its lib_corners' Liberty.
proc spec::make_corners {corners why} {
    variable over
    set root [kuplet::root]
    set mk [expr {[dict get $over makefile] ne "" ? [dict get $over makefile] : [file join $root Makefile]}]
    if {[catch {exec make -C $root -f $mk --no-print-directory -pn help 2>@1} db]} { place 0 "make -pn help$why" $mk "the database" [lindex [split $db \n] end]; return }
    if {[catch {exec make -C $root -f $mk --no-print-directory -n -B lib verilog 2>@1} plan]} { place 0 "make -n -B lib verilog$why" $mk "a plan" [lindex [split $plan \n] end]; return }
    set var [dict create]
    foreach line [split $db \n] { if {[regexp {^([A-Z_a-z]+) :?= (.*)$} $line -> k v]} { dict set var $k $v } }
    set rule [dict create]
    foreach line [split $db \n] { if {[regexp {^([^#\s][^:=]*): (.*)$} $line -> tg pre] && ![dict exists $rule $tg]} { dict set rule $tg $pre } }
    set cells [kuplet::cells]
    str "Makefile: CORNERS$why" $mk [dict keys $corners] [expr {[dict exists $var CORNERS] ? [dict get $var CORNERS] : ""}]
    set views {}
    dict for {c v} $corners {
        set lib $kuplet::prefix[dict get $v libname].lib
        lappend views views/lib/$lib
        set staged build/lib/$lib
        set pre [expr {[dict exists $rule $staged] ? [dict get $rule $staged] : ""}]
        str "Makefile: $staged from the $c fragments$why" $mk [lmap x $cells {string cat build/lib/$c/ $x .char}] [lsearch -all -inline -glob $pre build/lib/*.char]
        place [expr {"spec.tcl" in $pre}] "Makefile: $staged rebuilt on a spec.tcl edit$why" $mk "spec.tcl a prerequisite" [expr {"spec.tcl" in $pre ? "yes" : "no"}]
        set want [concat [lmap x $cells {string cat "tclsh tcl/charz.tcl char $c $x build/lib/$c/$x.char"}] [list "tclsh tcl/charz.tcl assemble $c $staged [lmap x $cells {string cat build/lib/$c/ $x .char}]"]]
        set miss [lmap w $want { expr {$w in [split $plan \n] ? [continue] : $w} }]
        place [expr {![llength $miss]}] "Makefile: $c characterized and assembled$why" $mk "[llength $want] steps planned" [expr {[llength $miss] ? "missing: [lindex $miss 0]" : "all planned"}]
    }
    str "Makefile: Liberty views (LIBS)$why" $mk $views [expr {[dict exists $var LIBS] ? [dict get $var LIBS] : ""}]
    set tc [kuplet::corners typical]
    set tl build/lib/$kuplet::prefix[dict get $corners $tc libname].lib
    place [expr {"tclsh tcl/charz.tcl verilog build/verilog/kuplet.v $tl" in [split $plan \n]}] "Makefile: Verilog model from the typical ($tc) Liberty$why" $mk $tl \
        [lindex [lsearch -all -inline -glob [split $plan \n] "*charz.tcl verilog*"] 0]
    set pre [expr {[dict exists $rule build/block/run.ok] ? [dict get $rule build/block/run.ok] : ""}]
    str "Makefile: Liberty of the block run$why" $mk [lmap c [kuplet::spec block lib_corners] {string cat views/lib/ $kuplet::prefix [dict get $corners $c libname] .lib}] [lsearch -all -inline -glob $pre views/lib/*.lib]
    place [expr {"spec.tcl" in $pre}] "Makefile: block rerun on a spec.tcl edit$why" $mk "spec.tcl a prerequisite" [expr {"spec.tcl" in $pre ? "yes" : "no"}]
}

proc spec::check_names {} {
    set root [kuplet::root]
    set corners [kuplet::spec corners]
    set libnames [dict create]
    dict for {c v} $corners { dict set libnames $c [dict get $v libname] }
    # the Makefile, as make reads it (it takes the corners from spec.tcl: tcl/kuplet.tcl corners)
    make_corners $corners ""
    # and under a copy of spec.tcl with one corner more: planned with no edit of the Makefile
    set probe [file join [kuplet::build_root] spec probe spec.tcl]
    set t [kuplet::slurp [expr {[info exists ::env(KUPLET_SPEC)] ? $::env(KUPLET_SPEC) : [file join $root spec.tcl]}]]
    set tc [kuplet::corners typical]
    set line [lsearch -inline -regexp [split $t \n] "^\\s*$tc \\\[dict create "]
    if {$line eq ""} {
        place 0 "spec.tcl: the typical corner's line (to add a corner to a copy)" $probe "$tc \[dict create ...\]" "(none)"
    } else {
        # a fourth process corner hd names too: sf at 25 C, 1.80 V
        set extra [string map [list "$tc \[" "sf \[" "model_section $tc " "model_section sf " "libname [dict get $corners $tc libname]" "libname sf_025C_1v80" "speed typical" "speed slow"] $line]
        set i [string first $line $t]
        set t [string replace $t $i [expr {$i + [string length $line] - 1}] "$line\n$extra"]
        foreach k {max_transition_ns max_capacitance_pf} { regsub "($k +\[\u007b\])" $t "\\1sf [kuplet::spec limits $k $tc] " t }
        regsub {(rc_corner +\{)} $t {\1sf none } t
        file mkdir [file dirname $probe]
        kuplet::write_atomic $probe $t
        set saved [expr {[info exists ::env(KUPLET_SPEC)] ? $::env(KUPLET_SPEC) : ""}]
        set ::env(KUPLET_SPEC) $probe
        set pc [kuplet::spec corners]
        if {[dict exists $pc sf]} { make_corners $pc " (a copy of spec.tcl with corner sf added)" }
        if {$saved eq ""} { unset ::env(KUPLET_SPEC) } else { set ::env(KUPLET_SPEC) $saved }
    }
    # tests/run.tcl: its Liberty list, literal or read from spec.tcl
    set rt [file join $root tests run.tcl]
    set t [kuplet::slurp $rt]
    if {[regexp -line {^set libs \{([^\}]+)\}} $t -> l]} {
        set want [join [lmap {c n} $libnames {list $c $kuplet::prefix$n}] " "]
        str "tests/run.tcl: Liberty per corner" $rt $want [join $l " "]
    } else {
        set from [regexp {kuplet::libname \$\w+} $t]
        place $from "tests/run.tcl: Liberty per corner" $rt "from spec.tcl" [expr {$from ? "from spec.tcl (kuplet::libname C)" : "(no list)"}]
    }
    # every literal Liberty name (kuplet__tt_025C_1v80, tt_025C_1v80) and every corner statement
    # ("tt 25C 1.80 V", "ss (100C, 1.60 V)") in the repository's text files
    set procs [lsort -unique [concat [dict keys $corners] {tt ss ff sf fs}]]
    set stmt "\\m([join $procs |])\\M\[ (,:\]{1,3}(-?\[0-9\]+(?:\\.\[0-9\]+)?) ?C\\M\[ ,\]{1,3}(?:VDD )?(\[0-9\]+\\.\[0-9\]+) ?V\\M"
    set readme 0
    foreach f [repo_files] {
        set t [kuplet::slurp $f]
        set seen [dict create]
        foreach {m pre proc tsign tnum vi vf} [regexp -all -inline {\m(kuplet__)?([a-z]+)_(n?)(\d+)C_(\d+)v(\d+)\M} $t] {
            set lit [string range $m [string length $pre] end]
            if {[dict exists $seen $lit]} continue
            dict set seen $lit 1
            set cs [lmap {c n} $libnames {expr {[string match ${proc}_* $n] ? $c : [continue]}}]
            set exp [expr {[llength $cs] ? [dict get $libnames [lindex $cs 0]] : "a corner of spec.tcl"}]
            str "name $lit" $f $exp $lit
        }
        foreach {m c st sv} [regexp -all -inline $stmt $t] {
            if {[dict exists $seen $m]} continue
            dict set seen $m 1
            if {[file tail $f] eq "README.md"} { set readme 1 }
            if {![dict exists $corners $c]} { place 0 "statement '$m'" $f "a corner of spec.tcl" $c; continue }
            set ok [expr {[numeq $st [dict get $corners $c temp]] && [numeq $sv [dict get $corners $c vdd]]}]
            place $ok "statement '$m'" $f "$c [dict get $corners $c temp] C [dict get $corners $c vdd] V" "$c $st C $sv V"
        }
    }
    if {!$readme} { flow::note "--  README.md states no corner (nothing to compare)" }
    # no code names the corners itself: a list of two or more corners ({tt ss}, "tt ss ff"), a
    # corner's variable (LIB_tt) or folder (lib/tt/) outside spec.tcl, each in a line that is not a
    # comment, in every text file but the prose (.md) -- each tool reads kuplet::corners
    set cw "(?:[join $procs |])"
    set lit "\\m$cw\\M\[ ,\]+\\m$cw\\M|LIB_$cw\\M|lib/$cw/"
    set nlit 0
    variable over
    foreach f [expr {[dict get $over code] ne "" ? [list [dict get $over code]] : [repo_files]}] {
        if {[string match *.md $f]} continue
        set k 0
        foreach line [split [kuplet::slurp $f] \n] {
            incr k
            if {[regexp {^\s*(#|//|$)} $line] || ![regexp -- $lit $line m]} continue
            incr nlit
            place 0 "corners named in code, line $k" $f "read from spec.tcl (kuplet::corners)" "'$m': [string trim $line]"
        }
    }
    if {!$nlit} { place 1 "corners named in code (lists, LIB_<corner>, lib/<corner>/)" [kuplet::root] "none outside spec.tcl" "none" }
}

# ---- planted mismatches -------------------------------------------------------------------------

# A copy of FILE with every match of PAT's group 2 replaced by [CMD old]: {text count}.
proc spec::subst_all {text pat cmd} {
    set out ""; set n 0
    while {[regexp -indices $pat $text -> g1 g2]} {
        set old [string range $text {*}$g2]
        append out [string range $text 0 [lindex $g1 1]] [{*}$cmd $old]
        set text [string range $text [expr {[lindex $g2 1] + 1}] end]
        incr n
    }
    return [list $out$text $n]
}

proc spec::plant {kind} {
    variable over; variable only; variable scope
    set dir [file join [kuplet::build_root] spec plant-$kind]
    file delete -force $dir; file mkdir $dir
    set flow::report [file join $dir check.rpt]
    set scope sources
    switch -- $kind {
        ss25C - capover - capat {
            set corner [expr {$kind eq "ss25C" ? "ss" : "tt"}]
            set name [kuplet::libname $corner].lib
            set src [file join [kuplet::views_root] lib $name]
            if {![file exists $src]} { flow::verdict 0 "missing [rel $src]" }
            set t [kuplet::slurp $src]
            if {$kind eq "ss25C"} {
                lassign [subst_all $t {((?:nom_temperature|temperature) : )([-0-9.]+)} {apply {x {return 25.0}}}] t k
                set what "nom_temperature and operating_conditions temperature 25.0 ($k values)"
            } else {
                set ceil [kuplet::spec limits max_capacitance_pf $corner]
                set f [expr {$kind eq "capover" ? 1.01 : 1.0}]
                lassign [subst_all $t {(max_capacitance : )([0-9.]+)} [list apply {{v x} {format %.6f $v}} [expr {$ceil * $f}]]] t k
                set what "every max_capacitance ($k) at [format %.6f [expr {$ceil * $f}]] pF, [expr {$f == 1.0 ? "the ceiling" : "1 % over the ceiling"}] $ceil"
            }
            if {!$k} { flow::verdict 0 "nothing to plant in [rel $src]" }
            set bad [file join $dir $name]
            kuplet::write_atomic $bad $t
            dict set over lib $corner $bad
            set only {liberty}
        }
        period {
            set src [file join [kuplet::root] block constraint.sdc]
            set t [kuplet::slurp $src]
            if {![regexp -line -indices {^set\s+clk_period\s+(\S+)} $t -> iv]} { flow::verdict 0 "no 'set clk_period' in [rel $src]" }
            set old [string range $t {*}$iv]
            set new [format %.1f [expr {$old * 1.05}]]
            set t [string replace $t {*}$iv $new]
            set bad [file join $dir constraint.sdc]
            kuplet::write_atomic $bad $t
            dict set over sdc $bad
            set only {sdc}
            set what "clock period $old -> $new ns"
        }
        decktemp - deckat {
            # a copy of the characterizer's ss deck of the first cell, .temp 1 C off (must fail)
            # or as written (must pass); in a folder named for its corner, as charz's are
            set src ""
            foreach f [decks [file join [kuplet::build_root] charz]] {
                if {[file tail [file dirname $f]] eq "ss"} { set src $f; break }
            }
            if {$src eq ""} { flow::verdict 0 "no ss characterization deck under [rel [file join [kuplet::build_root] charz]] (characterize first)" }
            set t [kuplet::slurp $src]
            if {![regexp -line -indices {^\.temp\s+(\S+)} $t -> iv]} { flow::verdict 0 "no .temp in [rel $src]" }
            set old [string range $t {*}$iv]
            set new [expr {$kind eq "decktemp" ? $old + 1 : $old}]
            set t [string replace $t {*}$iv $new]
            set bad [file join $dir ss [file tail $src]]
            file mkdir [file dirname $bad]
            kuplet::write_atomic $bad $t
            dict set over deck $bad
            set only {decks}
            set scope build
            set what "a copy of [rel $src] at .temp $new"
        }
        cornerlist {
            # a copy of tcl/compare.tcl whose bench loop names the corners itself ({tt ss ff})
            set src [file join [kuplet::root] tcl compare.tcl]
            set t [kuplet::slurp $src]
            set lst "\{[join [kuplet::corners] { }]\}"
            set i [string first {foreach corner [kuplet::corners]} $t]
            if {$i < 0} { set i [string first {set corners [kuplet::corners]} $t] }
            if {$i < 0} { flow::verdict 0 "no 'kuplet::corners' loop in [rel $src]" }
            set t [string replace $t $i [expr {[string first \n $t $i] - 1}] "set corners $lst"]
            set bad [file join $dir compare.tcl]
            kuplet::write_atomic $bad $t
            dict set over code $bad
            set only {names}
            set what "set corners $lst in a copy of tcl/compare.tcl"
        }
        makecorners {
            # a copy of the Makefile whose corners are written in it, as they are today
            set src [file join [kuplet::root] Makefile]
            set t [kuplet::slurp $src]
            if {![regexp -line -indices {^CORNERS\s*:=.*$} $t iv]} { flow::verdict 0 "no CORNERS line in [rel $src]" }
            set t [string replace $t {*}$iv "CORNERS := [join [kuplet::corners] { }]"]
            set bad [file join $dir Makefile]
            kuplet::write_atomic $bad $t
            dict set over makefile $bad
            set only {names}
            set what "CORNERS := [join [kuplet::corners] { }] in a copy of the Makefile"
        }
        default { kuplet::die "unknown plant '$kind' (ss25C period capover capat decktemp deckat cornerlist makecorners)" }
    }
    kuplet::log "planted in [rel $bad]: $what"
    return "planted $what in [rel $bad]"
}

# ---- main ---------------------------------------------------------------------------------------

proc spec::main {argv} {
    variable scope; variable only; variable over; variable groups; variable n; variable bad
    set usage "usage: tclsh tests/spec.tcl \[all|sources|build\] \[--only GROUP,...\] \[--spec FILE\] \[--lib CORNER=FILE\]... \[--deck FILE\] \[--sdc FILE\] \[--config FILE\] \[--build DIR\] | plant ss25C|period|capover|capat|decktemp|deckat|cornerlist|makecorners"
    set plant ""
    set what ""
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        set v [lindex $argv [expr {$i + 1}]]
        switch -- $a {
            all - sources - build { if {$what ne ""} { kuplet::die $usage }; set what $a; set scope $a }
            plant {
                if {$what ne "" || $i + 2 != [llength $argv]} { kuplet::die $usage }
                set plant $v; set what plant-$v; incr i
            }
            --only {
                if {$v eq ""} { kuplet::die $usage }
                foreach g [split $v ,] { if {$g ni $groups} { kuplet::die "--only: unknown group '$g' ([join $groups {, }])" } }
                set only [split $v ,]; incr i
            }
            --spec - --sdc - --config - --build {
                if {$v eq ""} { kuplet::die $usage }
                if {$a ne "--build" && ![file isfile $v]} { kuplet::die "$a $v: no such file" }
                switch -- $a {
                    --spec   { set ::env(KUPLET_SPEC) [file normalize $v] }
                    --build  { set ::env(KUPLET_BUILD) [file normalize $v] }
                    default  { dict set over [string range $a 2 end] [file normalize $v] }
                }
                incr i
            }
            --deck {
                if {$v eq "" || ![file isfile $v]} { kuplet::die "--deck $v: no such file" }
                dict set over deck [file normalize $v]; incr i
            }
            --lib {
                if {![regexp {^([A-Za-z0-9_]+)=(.+)$} $v -> c f]} { kuplet::die "--lib wants CORNER=FILE: $usage" }
                if {![file isfile $f]} { kuplet::die "--lib $c=$f: no such file" }
                dict set over lib $c [file normalize $f]; incr i
            }
            default { kuplet::die $usage }
        }
    }
    if {$what eq ""} { set what all }
    set flow::step spec
    set flow::cell $what
    set flow::report [file join [kuplet::build_root] spec $what.rpt]
    kuplet::require_kit
    # spec.tcl must read before anything is compared with it
    kuplet::spec corners
    dict for {c f} [dict get $over lib] {
        if {![dict exists [kuplet::spec corners] $c]} { kuplet::die "--lib $c=...: $c is no corner of spec.tcl ([join [dict keys [kuplet::spec corners]] {, }])" }
    }
    set planted ""
    if {$plant ne ""} { set planted [plant $plant] }
    kuplet::log "spec $what: [rel [expr {[info exists ::env(KUPLET_SPEC)] ? $::env(KUPLET_SPEC) : [file join [kuplet::root] spec.tcl]}]] against [expr {$only eq "" ? "every place" : [join $only {, }]}] ($scope)"
    if {[want spec]} { check_spec }
    if {[want liberty]} { check_libs }
    if {[want decks] && $scope ne "sources"} { check_decks }
    if {[want sdc]} { check_sdcs }
    if {[want block]} { check_block }
    if {[want names] && $scope ne "build"} { check_names }
    set detail [expr {[llength $bad] ? "[llength $bad] of $n places differ from spec.tcl: [join [lrange $bad 0 2] {; }][expr {[llength $bad] > 3 ? " ..." : ""}]" : "$n places agree with spec.tcl"}]
    if {$planted ne ""} { set detail "$planted: $detail" }
    flow::verdict [expr {![llength $bad] && $n > 0}] $detail
}

spec::main $argv
