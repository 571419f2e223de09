#!/usr/bin/env tclsh
# inputs.tcl -- bad input gets one clear line and leaves nothing half-built.
#   tclsh tests/inputs.tcl          (needs every cell's built layout, netlist, DRC and LVS stamps and
#                                   characterization fragments: make test's jobs before it)
# Every case runs with KUPLET_BUILD and KUPLET_VIEWS pointed at an empty scratch folder; it must
# fail, print exactly one line that is not a progress line ("[kuplet] ...") with the expected
# text and no stack trace, and leave the scratch folders without the step's outputs.
#   1. malformed sizing tables (tests/cases/sizing_*.tsv) into the netlist and layout steps
#   2. a schematic with a broken width expression (tests/cases/schematic_broken_w/): the netlist
#      step refuses it; LVS against what xschem writes for it (tests/cases/netlist_broken_w.spice)
#      fails, in the step and in netgen's own verdict as the library reads it; schematic netlists
#      whose W, nf or m are not the table's (W = table W x nf, the total width; nf the table's;
#      m 1: netlist_w_5nm_off, netlist_nf_off, netlist_m2, netlist_w_per_finger) fail LVS, and the
#      netlist made from a table with nf=2 (sizing_mnx_nf2.tsv) is taken
#      views only from a signed-off layout: the GDS view with no stamps, a DRC stamp of another
#      layout, no LVS stamp (refused) and both stamps of this layout (installed); install with a
#      staged LEF, fragment or Liberty of another layout (refused) and all of this one (installed)
#   3. every entry point with wrong arguments, an unknown cell, no PYTHON_EXE, no FLOW_HOME, no GDS
#   4. a kit without each of its parts (tests/cases/kit_parts.txt): every entry point says nokit
source [file join [file dirname [info script]] .. tcl flow.tcl]
set root [kuplet::root]
set scratch [file join [kuplet::build_root] inputs]
set cell dcvs_and2_1
set name [flow::name $cell]
set failures 0; set ncases 0
set t0 [clock milliseconds]
cd $root

proc expect {what cond} {
    global failures
    puts stderr "  [expr {$cond ? "ok  " : "FAIL"}] $what"
    if {!$cond} { incr failures }
}

# Run CMD (a list) with ENV (dict) on top of a scratch build/views; returns {rc lines}: the lines
# of stdout+stderr that are not progress lines.
proc run {cmd {env {}}} {
    global scratch
    file delete -force $scratch
    file mkdir [file join $scratch build] [file join $scratch views]
    set env [dict merge [list KUPLET_BUILD [file join $scratch build] KUPLET_VIEWS [file join $scratch views]] $env]
    set keep {}
    dict for {k v} $env {
        dict set keep $k [expr {[info exists ::env($k)] ? [list $::env($k)] : "-"}]
        if {$v eq "-"} { unset -nocomplain ::env($k) } else { set ::env($k) $v }
    }
    set rc [catch {exec {*}$cmd 2>@1} out]
    dict for {k v} $keep { if {$v eq "-"} { unset -nocomplain ::env($k) } else { set ::env($k) [lindex $v 0] } }
    # Tcl's exec adds "child process exited abnormally" to a failing command's output
    set lines [lsearch -all -inline -not -regexp [split [string trim $out] \n] {^\[kuplet\]|^\s*$|^child process exited abnormally$}]
    return [list [expr {$rc ? 1 : 0}] $lines]
}

# Files the case left in the scratch build/views (stamps, targets, views), besides scratch work folders.
proc leftovers {} {
    global scratch
    set out {}
    foreach f [exec find $scratch -type f] {
        set r [string range $f [string length $scratch/] end]
        # a step's own scratch folder (build/CELL/STEP/...) and its report are allowed; nothing else
        if {[regexp {^build/[^/]+/[^/]+/} $r] || [regexp {^build/[^/]+/[a-z]+\.rpt$} $r]} continue
        lappend out $r
    }
    return $out
}

# One case: CMD must fail with one line matching PATTERN (glob) and leave nothing behind.
proc case {label cmd pattern {env {}}} {
    global ncases
    incr ncases
    lassign [run $cmd $env] rc lines
    set line [lindex $lines 0]
    expect "$label: fails" $rc
    expect "$label: one line ('[string range $line 0 150]')" \
        [expr {[llength $lines] == 1 && [string match $pattern $line] && ![regexp {while executing|Traceback|invoked from} $line]}]
    if {[llength $lines] > 1} { puts stderr "      got [llength $lines] lines:\n      [join [lrange $lines 0 8] "\n      "]" }
    set left [leftovers]
    expect "$label: nothing written ([join $left {, }])" [expr {[llength $left] == 0}]
}

set flowtcl [list tclsh tcl/flow.tcl]
set cases tests/cases

# ---- 1. sizing tables -----------------------------------------------------------------------
set sizing {
    sizing_below_min.tsv      {*sizing_below_min.tsv:8: MN2: W 0.30 is below the nfet minimum 0.36}
    sizing_missing_column.tsv {*sizing_missing_column.tsv:8: expected 5 columns*}
    sizing_not_a_number.tsv   {*sizing_not_a_number.tsv:8: MN2: W '0.4x' is not a finite decimal number}
    sizing_pfet_below_min.tsv {*sizing_pfet_below_min.tsv:14: MPX: W 0.40 is below the pfet minimum 0.42}
    sizing_w_inf.tsv          {*sizing_w_inf.tsv:8: MN2: W 'Inf' is not a finite decimal number}
    sizing_w_1e400.tsv        {*sizing_w_1e400.tsv:8: MN2: W 1e400 um is not a standard-cell width (100 um at most)}
    sizing_w_over_bound.tsv   {*sizing_w_over_bound.tsv:8: MN2: W 100.005 um is not a standard-cell width (100 um at most)}
    sizing_extra_device.tsv   {*sizing_extra_device.tsv: the table and kuplet__dcvs_and2_1.sch differ: row MNZ names no device of the schematic}
    sizing_missing_device.tsv {*sizing_missing_device.tsv: the table and kuplet__dcvs_and2_1.sch differ: no row for MPY (in the schematic)}
    sizing_renamed_device.tsv {*sizing_renamed_device.tsv: the table and kuplet__dcvs_and2_1.sch differ: no row for MPY (in the schematic); row MPZ names no device of the schematic}
    sizing_wrong_type.tsv     {*sizing_wrong_type.tsv: MPA is a pfet in kuplet__dcvs_and2_1.sch but 'nfet' in the table}
}
foreach {f pat} $sizing {
    foreach step {netlist layout} {
        case "$f/$step" [concat $flowtcl $step $cell] "kuplet: error: $pat" [list KUPLET_SIZING [file join $root $cases $f]]
    }
}

# just inside the width bound: the table is taken, and the netlist step passes
incr ncases
lassign [run [concat $flowtcl netlist $cell] [list KUPLET_SIZING [file join $root $cases sizing_w_at_bound.tsv]]] rc lines
expect "sizing_w_at_bound.tsv/netlist: W 100 um (at the bound) passes ('[lindex $lines end]')" [expr {!$rc}]

# ---- 2. a broken width expression in the schematic ------------------------------------------
set bad_sch [file join $root $cases schematic_broken_w $name.sch]
case "schematic_broken_w/netlist" [concat $flowtcl netlist $cell] \
    "kuplet: error: tests/cases/schematic_broken_w/$name.sch: device MNA: W '?' is not a number" [list KUPLET_SCHEMATIC $bad_sch]
# LVS of the good layout against a schematic netlist: {rc verdict-line stamp-written}
set mag [file join [flow::builddir $cell] $name.mag]
if {![file exists $mag]} { kuplet::die "inputs.tcl needs the built layout [kuplet::rel $mag] (make layout)" }
proc lvs_against {netlist} {
    global scratch mag cell name flowtcl ncases
    incr ncases
    file delete -force $scratch
    set sb [file join $scratch build $cell]; file mkdir $sb
    file copy $mag $sb
    file copy $netlist [file join $sb $name.spice]
    set ::env(KUPLET_BUILD) [file join $scratch build]
    set rc [catch {exec {*}$flowtcl lvs $cell 2>@1} out]
    unset ::env(KUPLET_BUILD)
    return [list $rc [lsearch -inline [split $out \n] "STEP lvs *"] [file exists [file join $sb lvs.ok]]]
}
# the LVS step fails on xschem's netlist of that schematic ...
lassign [lvs_against [file join $root $cases netlist_broken_w.spice]] rc verdict stamp
expect "netlist_broken_w/lvs: fails ('$verdict')" [expr {$rc && [string match "*FAIL*MNA*W '?'*" $verdict]}]
expect "netlist_broken_w/lvs: no lvs.ok stamp" [expr {!$stamp}]
# W and L must be the table's: MNA 5 nm wider fails, the netlist as built passes
lassign [lvs_against [file join $root $cases netlist_w_5nm_off.spice]] rc verdict stamp
# (the case is the built netlist with MNA 5 nm wider: it follows the committed table)
set wMNA [dict get [kuplet::read_sizing [kuplet::sizing_file $cell]] MNA W]
expect "netlist_w_5nm_off/lvs: fails ('$verdict')" [expr {$rc && !$stamp && [string match "*FAIL*MNA: W [format %.3f [expr {$wMNA + 0.005}]] in the netlist, $wMNA in the sizing table*" $verdict]}]
lassign [lvs_against [file join [flow::builddir $cell] $name.spice]] rc verdict stamp
expect "built netlist/lvs: passes ('$verdict')" [expr {!$rc && $stamp}]
# nf must be the table's and m 1 (W is the total width): one finger more, or m=2, fails
lassign [lvs_against [file join $root $cases netlist_nf_off.spice]] rc verdict stamp
expect "netlist_nf_off/lvs: fails ('$verdict')" [expr {$rc && !$stamp && [string match "*FAIL*MNA: nf 2 in the netlist, 1 in the sizing table*" $verdict]}]
lassign [lvs_against [file join $root $cases netlist_m2.spice]] rc verdict stamp
expect "netlist_m2/lvs: fails ('$verdict')" [expr {$rc && !$stamp && [string match "*FAIL*MNA: m '2', must be 1*" $verdict]}]
# W is table W x nf: against a table with MNX in 2 fingers of 0.42, W=0.420 (per finger) fails,
# and the netlist the netlist step makes from that table (W=0.840 nf=2) is taken
set ::env(KUPLET_SIZING) [file join $root $cases sizing_mnx_nf2.tsv]
lassign [lvs_against [file join $root $cases netlist_w_per_finger.spice]] rc verdict stamp
unset ::env(KUPLET_SIZING)
expect "netlist_w_per_finger/lvs (sizing_mnx_nf2.tsv): fails ('$verdict')" [expr {$rc && !$stamp && [string match "*FAIL*MNX: W 0.420 in the netlist, 0.840 in the sizing table (0.420 per finger x nf 2)*" $verdict]}]
incr ncases
lassign [run [concat $flowtcl netlist $cell] [list KUPLET_SIZING [file join $root $cases sizing_mnx_nf2.tsv]]] rc lines
set made [file join $scratch build $cell $name.spice]
expect "sizing_mnx_nf2.tsv/netlist: passes, MNX W=0.840 nf=2 m=1 ('[lindex $lines end]')" \
    [expr {!$rc && [file exists $made] && [regexp -line {^XMNX .* W=0\.840 nf=2 m=1$} [kuplet::slurp $made]]}]
# The GDS view is installed only from a signed-off layout: its DRC and LVS stamps must carry the
# id of the built layout. No stamps, a DRC stamp of another layout (one character of the id off),
# and an LVS stamp missing: refused, nothing in views/gds; both stamps of this layout: installed.
proc gds_with_stamps {stamps} {
    global scratch mag cell name flowtcl ncases
    incr ncases
    file delete -force $scratch
    set sb [file join $scratch build $cell]; file mkdir $sb [file join $scratch views]
    file copy $mag $sb
    file copy [file join [file dirname $mag] $name.gds] $sb
    set id [kuplet::layout_id $mag]
    foreach {s how} $stamps {
        set sid [expr {$how eq "this" ? $id : [string replace $id end end [expr {[string index $id end] eq "0" ? "1" : "0"}]]}]
        kuplet::write_atomic [file join $sb $s.ok] "STEP $s $cell PASS 0.0s planted\nlayout $sid\n"
    }
    set ::env(KUPLET_BUILD) [file join $scratch build]; set ::env(KUPLET_VIEWS) [file join $scratch views]
    set rc [catch {exec {*}$flowtcl gds $cell 2>@1} out]
    unset ::env(KUPLET_BUILD) ::env(KUPLET_VIEWS)
    return [list $rc [lsearch -inline [split $out \n] "STEP gds *"] [file exists [file join $scratch views gds $name.gds]]]
}
foreach {label stamps want} {
    "no stamps"                      {}                      "*FAIL*not signed off: its DRC has not run*"
    "DRC stamp of another layout"    {drc other lvs this}    "*FAIL*not signed off: its DRC stamp is for layout*"
    "no LVS stamp"                   {drc this}              "*FAIL*not signed off: its LVS has not run*"
    "both stamps of this layout"     {drc this lvs this}     "*PASS*signed off*"
} {
    lassign [gds_with_stamps $stamps] rc verdict made
    set pass [string match *PASS* $want]
    expect "gds view, $label: [expr {$pass ? "installed" : "refused, nothing installed"}] ('$verdict')" \
        [expr {[string match $want $verdict] && ($pass ? !$rc && $made : $rc && !$made)}]
}

# ... and netgen's own run (no netlist check before it) is read as a mismatch: netgen ends with
# "Circuits match uniquely" and reports the unreadable W only as a property error
set d [file join $scratch netgen]; file mkdir $d
file copy $mag $d
lassign [flow::netgen_lvs $cell $d [file join $root $cases netlist_broken_w.spice]] ok msg
set last [lindex [regexp -all -inline -line {^Final result: .*$} [kuplet::slurp [file join $d lvs.out]]] end]
expect "netlist_broken_w/netgen: netgen's last line '$last', read as: [expr {$ok ? "MATCH" : "mismatch"}] ($msg)" \
    [expr {!$ok && [string match "*match uniquely*" $last] && [string match "*propert*" $msg]}]

# 'install' writes the views only when every staged file records the signed-off layout: a scratch
# build of every cell (layout, GDS, the DRC and LVS stamps and characterization fragments of this
# run, the committed LEF, Liberty and Verilog as the staged ones) installs; the same with the
# staged LEF, one fragment, or the staged Liberty header of the first cell naming another layout
# (one character of the id off) installs nothing.
proc install_case {label damage want} {
    global scratch ncases flowtcl
    incr ncases
    file delete -force $scratch
    set b [file join $scratch build]; set v [file join $scratch views]
    file mkdir $v [file join $b verilog]
    set first [lindex [kuplet::cells] 0]
    foreach c [kuplet::cells] {
        set n [flow::name $c]
        file mkdir [file join $b $c]
        foreach f [list $n.mag $n.gds drc.ok lvs.ok] { file copy [file join [flow::builddir $c] $f] [file join $b $c] }
        file copy [file join [kuplet::views_root] lef $n.lef] [file join $b $c]
        foreach corner [dict keys [kuplet::spec corners]] {
            file mkdir [file join $b lib $corner]
            file copy [file join [kuplet::build_root] lib $corner $c.char] [file join $b lib $corner]
        }
    }
    foreach corner [dict keys [kuplet::spec corners]] { file copy [file join [kuplet::views_root] lib [kuplet::libname $corner].lib] [file join $b lib] }
    file copy [file join [kuplet::views_root] verilog kuplet.v] [file join $b verilog]
    # the damage: the first cell's id, one character off, in one staged file
    set id [kuplet::layout_id [file join $b $first [flow::name $first].mag]]
    set other [string replace $id end end [expr {[string index $id end] eq "0" ? "1" : "0"}]]
    set names [list CELL $first NAME [flow::name $first] CORNER [lindex [dict keys [kuplet::spec corners]] 0]]
    set f [file join $b {*}[string map $names $damage]]
    set want [string map $names $want]
    if {$damage ne ""} {
        set t [kuplet::slurp $f]
        if {![string match *$id* $t]} { kuplet::die "install case: no layout id in [kuplet::rel $f]" }
        kuplet::write_atomic $f [string map [list $id $other] $t]
    }
    set ::env(KUPLET_BUILD) $b; set ::env(KUPLET_VIEWS) $v
    set rc [catch {exec {*}$flowtcl install 2>@1} out]
    unset ::env(KUPLET_BUILD) ::env(KUPLET_VIEWS)
    set verdict [lsearch -inline [split $out \n] "STEP install *"]
    set written [llength [glob -nocomplain -directory $v */*]]
    set pass [string match *PASS* $want]
    expect "install, $label: [expr {$pass ? "views written" : "nothing written"}] ($written files; '[string range $verdict 0 220]')" \
        [expr {[string match $want $verdict] && ($pass ? !$rc && $written : $rc && !$written)}]
}
install_case "every staged file of the signed-off layout" {} "*PASS*signed off and installed*"
install_case "the staged LEF of another layout"   {CELL NAME.lef}        "*FAIL*nothing installed: *NAME.lef is of layout*"
install_case "a fragment of another layout"       {lib CORNER CELL.char} "*FAIL*nothing installed: *CELL.char is of layout*"
install_case "a staged Liberty naming another layout" [list lib [kuplet::libname [lindex [dict keys [kuplet::spec corners]] 0]].lib] "*FAIL*nothing installed: *names layout*"

# ---- 3. entry points: arguments, unknown cell, missing tools and inputs -----------------------
set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set entries [list \
    "flow, no arguments"        [list tclsh tcl/flow.tcl]                          "kuplet: error: usage: *" {} \
    "flow, unknown step"        [list tclsh tcl/flow.tcl route $cell]              "kuplet: error: unknown step 'route'*" {} \
    "flow, unknown cell"        [list tclsh tcl/flow.tcl layout no_such_cell]      "kuplet: error: no cell named 'no_such_cell'*" {} \
    "flow, extra argument"      [list tclsh tcl/flow.tcl drc $cell extra]          "kuplet: error: usage: *" {} \
    "flow lef, bad mode"        [list tclsh tcl/flow.tcl lef $cell verify]         "kuplet: error: lef: mode 'verify'*" {} \
    "flow views, bad mode"      [list tclsh tcl/flow.tcl views $cell all]          "kuplet: error: views: mode 'all'*" {} \
    "flow views, no views"      [list tclsh tcl/flow.tcl views $cell]              "STEP views $cell FAIL *do not come from one layout: lef missing*" {} \
    "flow install, extra arg"   [list tclsh tcl/flow.tcl install $cell]            "kuplet: error: usage: tclsh tcl/flow.tcl install" {} \
    "flow install, nothing built" [list tclsh tcl/flow.tcl install]                "STEP install * FAIL *nothing installed: $cell has no layout*" {} \
    "brief, no arguments"       [list tclsh tcl/brief.tcl]                         "kuplet: error: usage: *" {} \
    "brief, no results"         [list tclsh tcl/brief.tcl check /no/results.tsv]   "kuplet: error: no results file /no/results.tsv*" {} \
    "brief, extra arguments"    [list tclsh tcl/brief.tcl check x --plant some]    "kuplet: error: usage: *" {} \
    "kits, bad argument"        [list tclsh tests/kits.tcl --all]                  "kuplet: error: usage: *" {} \
    "make test, no cell"        [list tclsh tests/make.tcl]                        "kuplet: error: usage: *" {} \
    "flow drc, no layout"       [list tclsh tcl/flow.tcl drc $cell]                "STEP drc $cell FAIL *no build/inputs/build/$cell/$name.mag (run: make layout*" {} \
    "flow xor, no GDS view"     [list tclsh tcl/flow.tcl xor $cell]                "STEP xor $cell FAIL *no build/inputs/views/gds/$name.gds (run: make: views are installed*" {} \
    "flow xor, no PYTHON_EXE"   [list tclsh tcl/flow.tcl xor $cell]                "kuplet: error: PYTHON_EXE is not set*" {PYTHON_EXE - KUPLET_VIEWS views} \
    "flow xor, bad PYTHON_EXE"  [list tclsh tcl/flow.tcl xor $cell]                "kuplet: error: PYTHON_EXE=/no/python is not an executable" {PYTHON_EXE /no/python KUPLET_VIEWS views} \
    "sim, no arguments"         [list tclsh tcl/sim.tcl]                           "kuplet: error: usage: *" {} \
    "sim, unknown cell"         [list tclsh tcl/sim.tcl no_such_cell]              "kuplet: error: no cell named*" {} \
    "sim, no extraction"        [list tclsh tcl/sim.tcl $cell]                     "STEP sim $cell FAIL *no R+C extraction*" {} \
    "compare, no arguments"     [list tclsh tcl/compare.tcl]                       "kuplet: error: usage: *" {} \
    "compare, no extraction"    [list tclsh tcl/compare.tcl $cell]                 "STEP compare $cell FAIL *no R+C extraction*" {} \
    "charz, no arguments"       [list tclsh tcl/charz.tcl]                         "kuplet: error: usage: *" {} \
    "charz, unknown corner"     [list tclsh tcl/charz.tcl char fs $cell x.char]    "kuplet: error: unknown corner 'fs'*" {} \
    "charz, no extraction"      [list tclsh tcl/charz.tcl char [kuplet::corners typical] $cell x.char]    "STEP charz-char* FAIL *no R+C extraction*" {} \
    "charz, missing Liberty"    [list tclsh tcl/charz.tcl compare /no/a.lib /no/b.lib] "STEP charz-compare * FAIL *no such file*" {} \
    "block, no arguments"       [list tclsh tcl/block.tcl]                         "kuplet: error: usage: *" {} \
    "block, no FLOW_HOME"       [list tclsh tcl/block.tcl run]                     "kuplet: error: FLOW_HOME *" {FLOW_HOME - KUPLET_VIEWS views} \
    "faults, unknown fault"     [list tclsh tests/faults.tcl $cell bogus]          "kuplet: error: unknown fault 'bogus'*" {} \
    "lefcheck, no arguments"    [list tclsh tcl/lefcheck.tcl]                      "kuplet: error: usage: *" {} \
    "lefcheck, no LEF"          [list tclsh tcl/lefcheck.tcl /no/x.lef $name]      "kuplet: error: no LEF file /no/x.lef" {} \
    "lefcheck, unknown macro"   [list tclsh tcl/lefcheck.tcl tests/cases/lef_access.lef nosuch] "kuplet: error: no MACRO nosuch in tests/cases/lef_access.lef" {} \
    "lefcheck, no layout"       [list tclsh tcl/lefcheck.tcl tests/cases/lef_access.lef access_li_inside /no/x.mag] "kuplet: error: no layout file /no/x.mag" {} \
    "xor script, no arguments"  [list $py scripts/xor_vs_kit.py]                   "usage: xor_vs_kit.py *" {} \
    "xor script, no GDS"        [list $py scripts/xor_vs_kit.py /no/x.gds $name]   "xor_vs_kit: no GDS file /no/x.gds" {} \
    "xor script, no PDK_ROOT"   [list $py scripts/xor_vs_kit.py /no/x.gds $name]   "nokit: PDK_ROOT is not set" {PDK_ROOT -} \
    "render, no GDS"            [list $py scripts/render.py /no/x.gds $name x.png] "render: no GDS file /no/x.gds" {} \
    "make, unknown cell"        [list make -s CELLS=no_such_cell drc]              "Makefile:*: *** no cell named no_such_cell*" {} \
    "tests, bad --jobs"         [list tclsh tests/run.tcl --jobs x]                "kuplet: error: --jobs wants a positive integer*" {} \
    "tests, unknown option"     [list tclsh tests/run.tcl --fast]                  "kuplet: error: usage: *" {} \
    "tests, no PYTHON_EXE"      [list tclsh tests/run.tcl --dry]                   "kuplet: error: PYTHON_EXE does not name*" {PYTHON_EXE -} \
    "tests, no FLOW_HOME"       [list tclsh tests/run.tcl --dry]                   "kuplet: error: FLOW_HOME does not point*" {FLOW_HOME -} \
]
foreach {label cmd pat extra} $entries { case $label $cmd $pat $extra }

# ---- 4. a kit without one of its parts ----------------------------------------------------------
# A fake PDK_ROOT of symbolic links to the real kit, with one part left out.
proc fake_kit {dir part} {
    set real [file join $::env(PDK_ROOT) sky130A]
    file mkdir [file join $dir sky130A]
    set here $real; set there [file join $dir sky130A]
    set comps [file split $part]
    foreach comp $comps {
        foreach e [glob -nocomplain -tails -directory $here *] {
            if {$e ne $comp} { file link -symbolic [file join $there $e] [file join $here $e] }
        }
        set here [file join $here $comp]; set there [file join $there $comp]
        if {$comp ne [lindex $comps end]} { file mkdir $there }
    }
}
set parts {}
foreach line [split [kuplet::slurp [file join $root $cases kit_parts.txt]] \n] {
    set line [string trim [regsub {#.*$} $line ""]]
    if {$line ne ""} { lappend parts $line }
}
set kits [file join [kuplet::build_root] inputs_kits]
file delete -force $kits
foreach part $parts {
    set k [file join $kits [string map {/ _} $part]]
    fake_kit $k $part
    foreach {label cmd} [list flow [list tclsh tcl/flow.tcl netlist $cell] tests [list tclsh tests/run.tcl --dry] \
                             make [list make -s -n] kitcheck [list tclsh tcl/kuplet.tcl kitcheck]] {
        case "no $part/$label" $cmd "*nokit: *$part*" [list PDK_ROOT $k]
    }
    if {[string match *sky130_fd_sc_hd.gds $part]} {
        case "no $part/xor script" [list $py scripts/xor_vs_kit.py [file join $root views gds $name.gds] $name] "nokit: *$part*" [list PDK_ROOT $k]
    }
}
case "PDK_ROOT unset/tests" [list tclsh tests/run.tcl --dry] "nokit: PDK_ROOT is not set" {PDK_ROOT -}
case "PDK_ROOT unset/make" [list make -s -n] "*nokit: PDK_ROOT is not set*" {PDK_ROOT -}
case "PDK=nokit/flow" [list tclsh tcl/flow.tcl netlist $cell] "nokit: PDK=nokit is not sky130A*" {PDK nokit}
file delete -force $kits $scratch

set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
puts "STEP inputs all [expr {$failures ? "FAIL" : "PASS"}] ${dt}s [expr {$failures ? "$failures of the checks on $ncases cases failed" : "$ncases bad-input cases each refused in one line, nothing written"}]"
exit [expr {$failures ? 1 : 0}]
