#!/usr/bin/env tclsh
# make.tcl -- the Makefile is a real dependency graph of files, and views come only from signed-off
# cells.
#   tclsh tests/make.tcl CELL
# Works in a copy of the repository's sources (git ls-files: tracked and new files, nothing
# ignored, so no build/ and no views/gds) under build/make/tree, with an empty HOME, holding the
# one cell CELL (the other cells' folders are left out, so the cost does not grow with the library):
#   1. make help lists every step target
#   2. on the fresh copy, make -n of each step target lists the steps it needs first
#   3. make -j4 builds the library from nothing; the views it writes equal the committed ones
#      (LEF byte for byte; the cell's Verilog module byte for byte and its Liberty groups within
#      the characterizer's tolerance); its views record one layout, the one built; then make sim
#      compare xor picture builds on it, and the committed reports equal the fresh ones
#   4. sign-off before views, each in a copy of the built tree (cp -a): a layout.tcl painting one
#      extra li1 strip 0.10 um from another fails make naming the cell and DRC; a schematic with a
#      wire label moved from A to B fails naming LVS; both leave every file of views/ byte for byte
#      as it was; a cell.tcl naming another cell (a copied cell not renamed) stops make at the
#      netlist step, in one line
#   5. a second make runs no step (make -q build/library.ok agrees), and its time is printed
#   6. a second cell (a copy of CELL) is added: make builds that cell and re-assembles the
#      Liberty and Verilog views, and of the first cell only its DRC (its abutment array now holds
#      the new cell)
#   7. the sizing table of CELL is edited: make -n lists exactly the steps of
#      tests/cases/make_sizing_edit.txt; make is interrupted (SIGINT to its process group, as
#      Ctrl-C does) once the first characterization has started: no partial file is left, every
#      view is as before and they record one layout (flow.tcl views CELL among), make -q
#      build/library.ok fails, the stale views are rebuilt; a second make finishes the job; the
#      steps of both runs are exactly that list.
source [file join [file dirname [info script]] .. tcl flow.tcl]
if {[llength $argv] != 1} { kuplet::die "usage: tclsh tests/make.tcl CELL" }
set cell [lindex $argv 0]
kuplet::cell_dir $cell
set name [flow::name $cell]
set root [kuplet::root]
set work [file join [kuplet::build_root] make]
set tree [file join $work tree]
set failures 0; set nchecks 0
set t0 [clock milliseconds]

proc expect {what cond} {
    global failures nchecks
    incr nchecks
    puts stderr "  [expr {$cond ? "ok  " : "FAIL"}] $what"
    if {!$cond} { incr failures }
}
proc secs {t} { return [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]] }

# Run make in the tree. Returns {rc output steps seconds interrupted}: steps are the tool commands
# make echoed ("flow.tcl drc dcvs_and2_1", "charz.tcl char tt dcvs_and2_1", ...).
# -interrupt GLOB (first): when make echoes a matching line, its process group gets SIGINT.
proc make {args} {
    global tree work
    set interrupt ""
    if {[lindex $args 0] eq "-interrupt"} { set interrupt [lindex $args 1]; set args [lrange $args 2 end] }
    if {"-interrupt" in $args} { error "make: -interrupt must come first" }
    set t [clock milliseconds]
    set here [pwd]; cd $tree
    # setsid: make and its children get a process group of their own, which the SIGINT reaches
    set fh [open |[list env HOME=[file join $work home] setsid make {*}$args 2>@1] r]
    cd $here
    set out {}; set sent 0
    while {[gets $fh line] >= 0} {
        append out $line \n
        if {$interrupt ne "" && !$sent && [string match $interrupt $line]} {
            # the group id is make's pid (setsid made it a leader)
            exec kill -INT -- -[lindex [pid $fh] 0]
            set sent 1
            puts stderr "  (SIGINT sent to make after: $line)"
        }
    }
    set rc [catch {close $fh}]
    set steps {}
    foreach line [split $out \n] {
        # make echoes a command in one write, but with -j another job's unfinished line may stand
        # before it on the same line: the command is matched where it ends its line
        if {[regexp {tclsh tcl/(flow\.tcl [a-z]+ [A-Za-z0-9_]+)$} $line -> s]} { lappend steps $s }
        if {[regexp {tclsh tcl/(charz\.tcl char [a-z]+ [A-Za-z0-9_]+) \S+\.char$} $line -> s]} { lappend steps $s }
        if {[regexp {tclsh tcl/(charz\.tcl (?:assemble [a-z]+|verilog)) \S+\.(?:lib|v) } $line -> s]} { lappend steps $s }
        if {[regexp {tclsh tcl/(flow\.tcl install)$} $line -> s]} { lappend steps $s }
        if {[regexp {tclsh tcl/((?:sim|compare|block)\.tcl [A-Za-z0-9_]+)$} $line -> s]} { lappend steps $s }
        if {[regexp {tclsh tcl/(readme\.tcl write(?:-notes)?)$} $line -> s]} { lappend steps $s }
    }
    return [list $rc $out [lsort -unique $steps] [secs $t] $sent]
}

proc lines_of {f} {
    set out {}
    foreach line [split [kuplet::slurp $f] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line ne ""} { lappend out $line }
    }
    return $out
}

# ---- the copy ------------------------------------------------------------------------------
file delete -force $work
file mkdir $tree [file join $work home]
cd $root
set files [split [string trim [exec git ls-files --cached --others --exclude-standard]] \n]
set n 0
foreach f $files {
    if {![file exists $f]} continue      ;# deleted in the work tree, not yet committed
    if {[regexp {^cells/([^/]+)/} $f -> c] && $c ne $cell} continue
    file mkdir [file join $tree [file dirname $f]]
    file copy $f [file join $tree $f]
    incr n
}
foreach v {KUPLET_BUILD KUPLET_VIEWS KUPLET_REPORTS KUPLET_SIZING KUPLET_SCHEMATIC MAKEFLAGS MAKELEVEL MFLAGS} { unset -nocomplain ::env($v) }
kuplet::log "copied $n source files to [kuplet::rel $tree]"

# ---- 1. help -------------------------------------------------------------------------------
lassign [make help] rc out
set targets {all netlist layout drc lvs pex lef lib verilog sim compare xor picture block readme test clean}
set missing [lmap t $targets { if {[regexp -line "^  $t\\M" $out]} continue; set t }]
expect "make help lists the targets ([llength $targets]; missing: [join $missing { }])" [expr {!$rc && ![llength $missing]}]
expect "make help names CELLS=" [regexp {CELLS=} $out]
lassign [make nosuchtarget] rc out
expect "an unknown target fails in one line pointing to make help ([string trim [lindex [split [string trim $out] \n] 0]])" \
    [expr {$rc && [regexp -line {^make: no target 'nosuchtarget' \(make help lists the targets\)$} $out]}]

# ---- 2. fresh: each step target knows what it needs ------------------------------------------
set needs [list \
    drc     {{flow.tcl layout C}} \
    lvs     {{flow.tcl layout C} {flow.tcl netlist C}} \
    pex     {{flow.tcl layout C} {flow.tcl drc C} {flow.tcl lvs C}} \
    lef     {{flow.tcl layout C} {flow.tcl drc C} {flow.tcl lvs C}} \
    lib     [concat {{flow.tcl pex C}} [lmap k [kuplet::corners] {list charz.tcl char $k C}] [lmap k [kuplet::corners] {list charz.tcl assemble $k}]] \
    sim     {{flow.tcl pex C} {charz.tcl verilog} {flow.tcl install} {sim.tcl C}} \
    compare {{flow.tcl pex C} {flow.tcl lef C} {flow.tcl install} {compare.tcl C}} \
    xor     {{flow.tcl drc C} {flow.tcl lvs C} {flow.tcl install} {flow.tcl xor C}} \
    picture {{flow.tcl install} {flow.tcl picture C}} \
    readme  {{flow.tcl pex C} {flow.tcl lef C} {compare.tcl C} {flow.tcl xor C} {readme.tcl write} {readme.tcl write-notes}} \
    block   [concat {{flow.tcl lef C} {flow.tcl install}} [lmap k [kuplet::spec block lib_corners] {list charz.tcl assemble $k}] {{flow.tcl netlist C} {block.tcl run} {block.tcl signoff}}] \
]
set needs [string map [list " C\}" " $cell\}"] $needs]
foreach {t want} $needs {
    lassign [make -n $t] rc out steps
    set miss [lmap w $want { if {$w in $steps} continue; set w }]
    expect "fresh copy: make -n $t plans [join $want {, }][expr {[llength $miss] ? " -- MISSING: [join $miss {, }]" : ""}]" \
        [expr {!$rc && ![llength $miss]}]
}

# ---- 3. make -j4 from nothing -----------------------------------------------------------------
# The committed views hold every cell of the library; the tree's hold CELL only: compare CELL's part.
# The cell's Liberty groups (and the templates they use) cut out of a Liberty file, as a new file.
proc lib_only {cell src dst} {
    set keep {}; set drop 0; set body {}
    foreach line [split [kuplet::slurp $src] \n] {
        if {[regexp {^    (cell|lu_table_template|power_lut_template) \("([^"]+)"\) \{$} $line -> kind nm]} {
            set drop [expr {$kind eq "cell" && $nm ne $cell}]
        }
        if {!$drop} { lappend keep $line }
        if {$drop && $line eq "    \}"} { set drop 0 }
    }
    kuplet::write_atomic $dst [join $keep \n]
}
# The cell's module in a Verilog model file.
proc module_of {cell file} {
    if {![regexp "`celldefine\nmodule $cell \\(.*?\nendmodule\n`endcelldefine" [kuplet::slurp $file] m]} { return "" }
    return $m
}
lassign [make -j4] rc out steps dt
set built $dt
expect "fresh copy: make -j4 builds the library (${dt}s, [llength $steps] steps)" [expr {!$rc}]
if {$rc} { puts stderr [join [lrange [split $out \n] end-30 end] \n] }
expect "make ends with what it built and where" [regexp -line {^==== rebuilt: .*views/lib/kuplet__tt_025C_1v80\.lib} $out]
set f views/lef/$name.lef
expect "fresh $f equals the committed one" [expr {[file exists $tree/$f] && [kuplet::slurp $tree/$f] eq [kuplet::slurp $root/$f]}]
set m [module_of $name $tree/views/verilog/kuplet.v]
expect "fresh views/verilog/kuplet.v: module $name equals the committed one" [expr {$m ne "" && $m eq [module_of $name $root/views/verilog/kuplet.v]}]
foreach corner [dict keys [kuplet::spec corners]] {
    set lib [kuplet::libname $corner]
    set part [file join $work committed_$lib.lib]
    lib_only $name $root/views/lib/$lib.lib $part
    set rc [catch {exec tclsh tcl/charz.tcl compare $part $tree/views/lib/$lib.lib 2>@1} o]
    expect "fresh views/lib/$lib.lib agrees with the committed one's $name ([lindex [split [string trim $o] \n] end])" [expr {!$rc}]
}
set rc [catch {exec tclsh $tree/tcl/flow.tcl views $cell 2>@1} o]
expect "the views record one layout, the one built ([lindex [split [string trim $o] \n] end])" [expr {!$rc}]
lassign [make sim compare xor picture] rc out steps dt
expect "make sim compare xor picture on the fresh library (${dt}s: [join $steps {, }])" [expr {!$rc}]
if {$rc} { puts stderr [join [lrange [split $out \n] end-20 end] \n] }
foreach f [list reports/$cell.md reports/$cell.png] {
    expect "fresh $f equals the committed one" [expr {[file exists $tree/$f] && [kuplet::slurp $tree/$f] eq [kuplet::slurp $root/$f]}]
}

# ---- 4. sign-off before views -------------------------------------------------------------------
# Each case in a copy of the built tree (cp -a keeps the dates, so make sees only the damage),
# deleted afterwards. Every file under views/ as bytes, to compare before and after.
proc views_of {dir} {
    set out [dict create]
    foreach f [lsort [exec find $dir/views -type f]] { dict set out [string range $f [string length $dir/] end] [kuplet::slurp $f] }
    return $out
}
proc damaged_copy {} {
    global work tree
    set d [file join $work damaged]
    file delete -force $d
    exec cp -a $tree $d
    return $d
}
# make (serial) in DIR; {rc output}
proc make_in {dir args} {
    global work
    set here [pwd]; cd $dir
    set rc [catch {exec env HOME=[file join $work home] make {*}$args 2>@1} out]
    cd $here
    regsub {\nchild process exited abnormally$} $out "" out
    return [list $rc $out]
}
proc sed_file {f pat rep} {
    set t [kuplet::slurp $f]
    if {![regsub -line $pat $t $rep t]} { error "make.tcl: '$pat' not found in $f" }
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
}
# A damage in the copy D that make must refuse at STEP: make fails, its last lines name the cell
# and the step (the detail matching DETAIL), and every view is byte for byte as before.
proc refused_at {label d step detail} {
    global cell
    set vb [views_of $d]
    lassign [make_in $d] rc out
    set tail [join [lrange [split [string trim $out] \n] end-2 end] " | "]
    expect "$label: make fails naming $cell and $step ('[string range $tail 0 300]')" [expr {$rc && [regexp "==== FAILED: $cell, step $step: $detail" $tail]}]
    expect "$label: every view byte for byte as before ([dict size $vb] files)" [expr {[views_of $d] eq $vb}]
}
#  a. one extra li1 strip 0.10 um from the li1 edge at the layout's drc_li anchor: Magic li.3 and
#     the KLayout deck between taps
set d [damaged_copy]
set fh [open [file join $d cells $cell layout.tcl] a]
puts $fh "# planted by tests/make.tcl: one li1 strip 0.10 um from another\nlassign \$::kuplet_anchor(drc_li) xe y1 y2\npaint::li \[expr {\$xe + 0.10}\] \$y1 \[expr {\$xe + 0.27}\] \$y2"
close $fh
refused_at "li1 strip 0.10 um from another" $d drc {tapped: magic drc\(full\) [1-9]}
#  b. a wire label moved from A to B in the schematic: LVS fails
set d [damaged_copy]
sed_file [file join $d cells $cell $name.sch] {^(C \{devices/lab_pin\.sym\} [^\n]* lab=)A\}$} "\\1B\}"
refused_at "a wire label moved from A to B" $d lvs {}
#  c. cell.tcl naming another cell, as a copy of a cell that was not renamed: one line at netlist
set d [damaged_copy]
sed_file [file join $d cells $cell cell.tcl] "^(    name +)$name " "\\1kuplet__other_cell "
set vb [views_of $d]
lassign [make_in $d] rc out
set errs [lsearch -all -inline [split $out \n] "kuplet: error: *"]
set steps [regexp -all -inline -line {^tclsh tcl/\S+ \S+} $out]
expect "cell.tcl naming kuplet__other_cell: make stops at the netlist step ([join $steps {, }]) in one line ('[lindex $errs 0]')" \
    [expr {$rc && [llength $errs] == 1 && [string match "*cells/$cell/cell.tcl names the cell kuplet__other_cell, but its folder is cells/$cell*" [lindex $errs 0]] && $steps eq [list "tclsh tcl/flow.tcl netlist"]}]
expect "name mismatch: every view as before" [expr {[views_of $d] eq $vb}]
file delete -force [file join $work damaged]

# ---- 5. no-op ---------------------------------------------------------------------------------
lassign [make] rc out steps dt
set noop $dt
expect "second make runs no step (${dt}s; ran: [join $steps {, }])" [expr {!$rc && ![llength $steps]}]
lassign [make -q build/library.ok] rc
expect "make -q build/library.ok: up to date" [expr {!$rc}]

# ---- 6. a second cell -------------------------------------------------------------------------
# every file renamed and its text mapped to the new name, but layout.tcl copied as it is: a
# painter names the cell it paints from the step, so its messages name the copy
set twin [file join $tree cells twin_$cell]
file mkdir $twin
foreach f [glob -directory [file join $tree cells $cell] *] {
    set to [file join $twin [string map [list $cell twin_$cell] [file tail $f]]]
    set t [kuplet::slurp $f]
    if {[file tail $f] ne "layout.tcl"} { set t [string map [list $cell twin_$cell] $t] }
    set fh [open $to w]; puts -nonewline $fh $t; close $fh
}
lassign [make -j4] rc out steps dt
set other [lsearch -all -inline $steps "* $cell"]
lappend other {*}[lsearch -all -inline $steps "* $cell *"]
# of the first cell only its DRC: its abutment array now places the new cell beside it
set redrc [expr {"flow.tcl drc $cell" in $other}]
set other [lsearch -all -inline -not -exact $other "flow.tcl drc $cell"]
expect "a new cell: make builds it (${dt}s), re-checks the DRC of $cell (its abutment array holds the new cell) and runs no other step of $cell[expr {[llength $other] ? " (ran: [join $other {, }])" : ""}]" [expr {!$rc && $redrc && ![llength $other]}]
if {$rc} { puts stderr [join [lrange [split $out \n] end-20 end] \n] }
set tc [kuplet::corners typical]
foreach s [list "flow.tcl layout twin_$cell" "charz.tcl char $tc twin_$cell" "charz.tcl assemble $tc" {charz.tcl verilog} {flow.tcl install}] {
    expect "a new cell: make ran $s" [expr {$s in $steps}]
}
set log [file join $tree build twin_$cell layout layout.log]
set said [expr {[file exists $log] ? [regexp -all -inline -line {^\[kuplet\] [a-z0-9_]+: .*$} [kuplet::slurp $log]] : {}}]
expect "the copied layout.tcl's messages name the copy ([join $said { / }])" \
    [expr {[llength $said] && [llength [lsearch -all $said "\\\[kuplet\\\] twin_$cell: *"]] == [llength $said]}]

# ---- 7. an edited sizing table, an interrupted build ------------------------------------------
set tsv [file join $tree cells $cell sizing.tsv]
set t [kuplet::slurp $tsv]
if {![regexp -line {^MNA\s+nfet\s+(\S+)} $t -> w]} { kuplet::die "no MNA row in [kuplet::rel $tsv]" }
set w2 [expr {$w == 0.40 ? "0.36" : "0.40"}]
set fh [open $tsv w]; puts -nonewline $fh [regsub -line {^(MNA\s+nfet\s+)\S+} $t "\\1$w2"]; close $fh
kuplet::log "edited: MNA W $w -> $w2 in [kuplet::rel $tsv]"
set want {}
foreach l [string map [list dcvs_and2_1 $cell] [lines_of [file join $root tests cases make_sizing_edit.txt]]] {
    if {[string match *CORNER* $l]} { foreach k [kuplet::corners] { lappend want [string map [list CORNER $k] $l] } } else { lappend want $l }
}
set want [lsort $want]
lassign [make -n] rc out planned
expect "after the edit, make -n plans exactly tests/cases/make_sizing_edit.txt ([llength $planned] steps[expr {$planned ne $want ? "; planned: [join $planned {, }]" : ""}])" \
    [expr {!$rc && $planned eq $want}]
set vb [views_of $tree]
lassign [make -interrupt {*tclsh tcl/charz.tcl char *} -j2] rc out steps1 dt sent
expect "make interrupted once characterization started (${dt}s, after [llength $steps1] steps) exits non-zero" \
    [expr {$rc && $sent && [llength [lsearch -all $steps1 {charz.tcl char*}]] && [regexp {Interrupt} $out]}]
if {!$sent} { puts stderr [join [lrange [split $out \n] 0 10] \n] }
set tmps [split [string trim [exec find $tree/views $tree/build -name *.tmp* -type f]] \n]
set tmps [lsearch -all -inline -not $tmps ""]
expect "no partial view or build file left ([llength $tmps]: [join [lrange $tmps 0 3] { }])" [expr {![llength $tmps]}]
expect "after the interruption every view is as before ([dict size $vb] files: none of the new layout)" [expr {[views_of $tree] eq $vb}]
set rc [catch {exec tclsh $tree/tcl/flow.tcl views $cell among 2>@1} o]
expect "after the interruption the views of $cell record one layout ([lindex [split [string trim $o] \n] end])" [expr {!$rc}]
lassign [make -q build/library.ok] rc
expect "after the interruption make -q build/library.ok says not up to date" [expr {$rc != 0}]
lassign [make -n] rc out pending
foreach s [list "charz.tcl char $tc $cell" "charz.tcl assemble $tc" {charz.tcl verilog} {flow.tcl install}] {
    expect "the stale views are planned again after the interruption: $s" [expr {$s in $pending}]
}
lassign [make -j2] rc out steps2 dt
expect "make after the interruption finishes (${dt}s)" [expr {!$rc}]
if {$rc} { puts stderr [join [lrange [split $out \n] end-20 end] \n] }
set all [lsort -unique [concat $steps1 $steps2]]
expect "the two runs ran exactly tests/cases/make_sizing_edit.txt[expr {$all ne $want ? " (ran: [join $all {, }])" : ""}]" [expr {$all eq $want}]
lassign [make -q build/library.ok] rc
expect "then make -q build/library.ok: up to date" [expr {!$rc}]
expect "the edited cell's GDS view changed" [expr {[kuplet::slurp $tree/views/gds/$name.gds] ne [dict get $vb views/gds/$name.gds]}]
set rc [catch {exec tclsh $tree/tcl/flow.tcl views $cell 2>@1} o]
expect "then the views record the new layout ([lindex [split [string trim $o] \n] end])" [expr {!$rc}]

set detail "fresh make -j4 ${built}s, no-op make ${noop}s"
puts "STEP make graph [expr {$failures ? "FAIL" : "PASS"}] [secs $t0]s [expr {$failures ? "$failures of $nchecks checks failed; " : "$nchecks checks; "}]$detail"
exit [expr {$failures ? 1 : 0}]
