#!/usr/bin/env tclsh
# flow.tcl -- the library's tool steps, one procedure each. Called by the Makefile:
#   tclsh tcl/flow.tcl STEP CELL        STEP: netlist layout drc lvs pex lef gds views xor picture
#   tclsh tcl/flow.tcl install          the library's views, from signed-off cells only
#   tclsh tcl/flow.tcl failures [SINCE] what failed, for make's last lines
# Every step prints progress on stderr and ends with one verdict line on stdout:
#   STEP <step> <cell> PASS|FAIL <seconds>s <detail> (report build/<cell>/<step>.rpt)
# writes that report (the verdict and the step's findings), on PASS a stamp <step>.ok beside it
# (what the Makefile tracks for the check steps), and exits non-zero on FAIL.
#
# Outputs are never half-written: each step works in its own scratch folder build/CELL/<step>/
# (so that steps of one cell can run in parallel: Magic writes its .ext files next to the .mag it
# loads) and installs its outputs by rename only once they are complete. The steps write into
# build/; views/ is written only by 'gds' and 'install', and only from a layout whose DRC and LVS
# stamps carry its id (kuplet::layout_id): a cell that fails sign-off keeps the views it had.
source [file join [file dirname [info script]] kuplet.tcl]
source [file join [file dirname [info script]] lefcheck.tcl]

# The state is set once: a script that sources another step's file (which sources this one
# again) keeps its step, cell, report, notes and start time.
namespace eval flow {
    if {![info exists t0]} {
        variable t0 [clock milliseconds]
        variable step ""
        variable cell ""
        variable report ""    ;# report path; "" = build/<cell>/<step>.rpt for a library cell
        variable notes {}     ;# findings that go into the report
        variable layout ""    ;# id of the layout the step judged: written into its report and stamp
    }
}

proc flow::builddir {cell} { return [file join [kuplet::build_root] $cell] }
proc flow::views {args} { return [file join [kuplet::views_root] {*}$args] }
proc flow::name {cell} { return $kuplet::prefix$cell }

proc flow::rel {path} { return [kuplet::rel $path] }

# A finding: printed as progress and kept for the report.
proc flow::note {msg} {
    variable notes
    lappend notes $msg
    puts stderr "  $msg"
}

proc flow::report_path {} {
    variable report; variable step; variable cell
    if {$report ne ""} { return $report }
    if {$cell ne "" && [file isdirectory [file join [kuplet::root] cells $cell]]} {
        return [file join [builddir $cell] $step.rpt]
    }
    return ""
}

proc flow::verdict {ok detail} {
    variable t0; variable step; variable cell; variable notes; variable layout
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set line "STEP $step $cell [expr {$ok ? "PASS" : "FAIL"}] ${dt}s $detail"
    set rpt [report_path]
    if {$rpt ne ""} {
        set lid [expr {$layout ne "" ? "layout $layout\n" : ""}]
        kuplet::write_atomic $rpt "$line\n$lid[join $notes \n]\n"
        set stamp [file rootname $rpt].ok
        if {$ok} { kuplet::write_atomic $stamp "$line\n$lid" } else { file delete -force $stamp }
        append line " (report [rel $rpt])"
    }
    puts $line
    flush stdout
    exit [expr {$ok ? 0 : 1}]
}

# The verdict line of step STEP (any step by default) in a step's output TEXT, as {PASS|FAIL
# detail} with the "(report ...)" suffix taken off; "" when the text has none.
proc flow::read_verdict {text {step {\S+}}} {
    if {![regexp -line "^STEP $step \\S+ (PASS|FAIL) \\S+ (.*)\$" $text -> v detail]} { return "" }
    return [list $v [regsub { \(report [^)]*\)$} $detail ""]]
}

# The scratch folder of one step of one cell, emptied.
proc flow::scratch {cell what} {
    set d [file join [builddir $cell] $what]
    file delete -force $d
    file mkdir $d
    return $d
}

# Install a finished file at its place by rename (same file system): never a partial file.
proc flow::install {src dst} {
    file mkdir [file dirname $dst]
    file rename -force $src $dst
}

# Copy a file into place atomically (the copy lands beside the target, then is renamed). The
# copy is a new file, dated now: 'file copy' keeps the source's date, which would make the view
# look older than the layout it was copied after, and make would copy it again every time.
proc flow::publish {src dst} {
    file mkdir [file dirname $dst]
    set tmp $dst.tmp[pid]
    set in [open $src rb]; set out [open $tmp wb]
    fcopy $in $out
    close $in; close $out
    file rename -force $tmp $dst
}

# The built layout of CELL copied into DIR, for a step that loads it there; the step's report
# and stamp name the copy's id.
proc flow::with_layout {cell dir} {
    variable layout
    set mag [file join [builddir $cell] [name $cell].mag]
    have [list $mag] "make layout CELLS=$cell"
    file copy -force $mag $dir
    set layout [kuplet::layout_id [file join $dir [file tail $mag]]]
}

# The id a stamp (drc.ok, lvs.ok), a report or a characterization fragment records, "" when it
# records none.
proc flow::stamp_id {file} {
    if {![file exists $file] || ![regexp -line {^layout ([0-9a-f]+)$} [kuplet::slurp $file] -> id]} { return "" }
    return $id
}

# The id of CELL's built layout when both its DRC and its LVS passed on that very layout; an
# error naming the first check that did not (no stamp, a FAIL, or a stamp of another layout).
proc flow::signed_off {cell} {
    set mag [file join [builddir $cell] [name $cell].mag]
    if {![file exists $mag]} { error "$cell has no layout ([rel $mag]; run: make layout CELLS=$cell)" }
    set id [kuplet::layout_id $mag]
    foreach s {drc lvs} {
        set ok [file join [builddir $cell] $s.ok]
        if {![file exists $ok]} {
            set r [file join [builddir $cell] $s.rpt]
            set why [expr {[file exists $r] ? "failed ([rel $r])" : "has not run (make $s CELLS=$cell)"}]
            error "$cell is not signed off: its [string toupper $s] $why"
        }
        set sid [stamp_id $ok]
        if {$sid ne $id} { error "$cell is not signed off: its [string toupper $s] stamp is for layout '$sid', the layout is $id (make $s CELLS=$cell)" }
    }
    return $id
}

# PYTHON_EXE: a Python with the klayout module (the kit's DRC/XOR tools need it).
proc flow::python {} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
        kuplet::die "PYTHON_EXE is not set: point it at a Python with the klayout module"
    }
    set py $::env(PYTHON_EXE)
    if {[auto_execok $py] eq ""} { kuplet::die "PYTHON_EXE=$py is not an executable" }
    return $py
}

# Run a Magic script in batch with the kit's rc file; output to LOG. SCRIPT is a name in
# tcl/steps/ or a path (the tests' own scripts). Magic exits 0 even when a script stops, so every
# caller checks for the files the script must write.
proc flow::magic {script cell dir log args} {
    set rc [kuplet::kit libs.tech/magic/sky130A.magicrc]
    set ::env(KUPLET_CELL) $cell
    set ::env(KUPLET_DIR) $dir
    set ::env(KUPLET_OUT) $dir
    foreach {k v} $args { set ::env($k) $v }
    if {[file tail $script] eq $script} { set script [file join [kuplet::root] tcl steps $script] }
    catch {exec magic -dnull -noconsole -rcfile $rc $script >& $log}
    set text [kuplet::slurp $log]
    if {[regexp -line {^kuplet: error: .*$} $text m]} { puts stderr $m; return -code error [string range $m 15 end] }
    return $text
}

# Outputs a tool must have written, and inputs a step must find (with the command that makes them).
proc flow::need {files what} {
    foreach f $files {
        if {![file exists $f] || [file size $f] == 0} { verdict 0 "$what did not write [file tail $f]" }
    }
}
proc flow::have {files how} {
    foreach f $files {
        if {![file exists $f] || [file size $f] == 0} { verdict 0 "no [rel [file normalize $f]] (run: $how)" }
    }
}

# ---- steps ---------------------------------------------------------------------------------

proc flow::netlist {cell} {
    set dir [builddir $cell]; set name [name $cell]
    set info [kuplet::cellinfo $cell]          ;# its name must be the folder's: one line if not
    set sch [kuplet::schematic_file $cell]
    set table [kuplet::check_devices $cell]   ;# one line naming the file and the device, or on
    set tmp [scratch $cell netlist]
    set ::env(HOME) [file join $tmp home]      ;# xschem writes ~/.xschem (TOOLNOTES trap 7)
    file mkdir $::env(HOME)
    set rc [kuplet::kit libs.tech/xschem/xschemrc]
    catch {exec xschem -n -s -q -x --rcfile $rc \
        --tcl "set lvs_netlist 1; source [kuplet::root]/tcl/kuplet.tcl; kuplet::load_sizing $cell" \
        --netlist_path $tmp $sch >& [file join $tmp netlist.log]}
    set out [file join $tmp $name.spice]
    need [list $out] "xschem ([rel [file join $tmp netlist.log]])"
    set t [kuplet::slurp $out]
    if {![regexp -line "^\\.subckt $name (.*)$" $t -> ports]} { verdict 0 "no .subckt $name in the netlist" }
    set want [dict get $info ports]
    if {[string trim $ports] ne $want} { verdict 0 "port order '$ports' is not '$want'" }
    if {[regexp {tcleval|@} $t]} { verdict 0 "unexpanded attribute in the netlist" }
    set p [kuplet::netlist_problem $out [rel [file normalize $sch]] $table]
    if {$p ne ""} { kuplet::die $p }
    set n [dict size $table]
    install $out [file join $dir $name.spice]
    note "netlist [rel [file join $dir $name.spice]]: $n devices, W = table W x nf (total width), nf and L as in [rel [kuplet::sizing_file $cell]], m = 1"
    verdict 1 "$n devices, W (table W x nf)/L/nf from the sizing table, ports $want"
}

proc flow::layout {cell} {
    set dir [builddir $cell]; set name [name $cell]
    kuplet::cellinfo $cell                     ;# its name must be the folder's
    kuplet::check_devices $cell
    set tmp [scratch $cell layout]
    if {[catch {magic layout.tcl $cell $tmp [file join $tmp layout.log]} err]} { verdict 0 $err }
    set outs [lmap e {gds anchors.tcl mag} {file join $tmp $name.$e}]
    need $outs "layout ([rel [file join $tmp layout.log]])"
    regexp {(\d+) sites \(([0-9.]+) x} [kuplet::slurp [file join $tmp layout.log]] -> sites w
    # the .mag last: it is what make tracks, so it is never newer than the GDS beside it
    foreach f $outs { install $f [file join $dir [file tail $f]] }
    note "[rel [file join $dir $name.mag]] and .gds: $sites sites, $w x 2.72 um"
    verdict 1 "$sites sites, $w x 2.72 um"
}

# The GDS view: the built layout's stream, copied into views/gds only once the layout is signed
# off (its DRC and LVS stamps carry its id), with the id in a stamp beside it (a GDS has no
# comment). The stamp goes first and comes back last, so an interrupted copy leaves a GDS
# without a stamp, which 'views' reports, never a stamp beside another layout's GDS.
proc flow::gds {cell} {
    variable layout
    set name [name $cell]
    set src [file join [builddir $cell] $name.gds]
    have [list $src] "make layout CELLS=$cell"
    if {[catch {signed_off $cell} layout]} { set why $layout; set layout ""; verdict 0 "not installed: $why" }
    install_gds $cell $layout
    note "[rel [views gds $name.gds]] from [rel $src], layout $layout"
    verdict 1 "[rel [views gds $name.gds]] written (layout $layout, signed off)"
}
proc flow::install_gds {cell id} {
    set name [name $cell]
    set stamp [views gds $name.layout]
    file delete -force $stamp
    publish [file join [builddir $cell] $name.gds] [views gds $name.gds]
    kuplet::write_atomic $stamp "layout $id\n"
}

# The layout ids the installed views of CELL record: dict view -> id ("" when the view records
# none, "missing" when there is no view). Views: lef, gds (its stamp), lib/CORNER for every corner
# of spec.tcl (the Liberty header's 'layout' line of the cell).
proc flow::view_ids {cell} {
    set name [name $cell]
    set out [dict create]
    set lef [views lef $name.lef]
    dict set out lef [expr {[file exists $lef] ? [lef_id $lef] : "missing"}]
    set g [views gds $name.gds]
    dict set out gds [expr {![file exists $g] ? "missing" : [stamp_id [views gds $name.layout]]}]
    foreach corner [dict keys [kuplet::spec corners]] {
        set lib [views lib [kuplet::libname $corner].lib]
        dict set out lib/$corner [expr {[file exists $lib] ? [lib_id $lib $name] : "missing"}]
    }
    return $out
}
# The id in a LEF's first line ("# layout ID ..."), in a Liberty header (" * layout CELL ID").
proc flow::lef_id {lef} {
    if {![regexp {^# layout ([0-9a-f]+)} [kuplet::slurp $lef] -> id]} { return "" }
    return $id
}
proc flow::lib_id {lib name} {
    if {![regexp -line "^ \\* layout $name (\\S+)\$" [kuplet::slurp $lib] -> id]} { return "" }
    return $id
}

# The installed views of CELL come from one layout: the LEF, the GDS stamp and every corner's
# Liberty record the same id, and it is the id of the layout built from the sources now (make
# test builds it from source). With 'among', only the first half (after an interrupted make the
# views may lag the build, but never disagree among themselves).
proc flow::views_agree {cell {mode built}} {
    variable layout
    if {$mode ni {built among}} { kuplet::die "views: mode '$mode' is not built or among" }
    variable notes
    set ids [view_ids $cell]
    # for the report only: the verdict line says it all
    dict for {v id} $ids { lappend notes "$v: [expr {$id eq "" ? "records no layout" : $id}]" }
    set distinct [lsort -unique [dict values $ids]]
    if {[llength $distinct] != 1 || [lindex $distinct 0] in {"" missing}} {
        verdict 0 "the views of $cell do not come from one layout: [join [lmap {v id} $ids {string cat "$v " [expr {$id eq "" ? "(none)" : $id}]}] {, }]"
    }
    set id [lindex $distinct 0]
    if {$mode eq "among"} { verdict 1 "LEF, GDS and Liberty ([join [dict keys $ids] {, }]) all from layout $id" }
    set mag [file join [builddir $cell] [name $cell].mag]
    have [list $mag] "make layout CELLS=$cell"
    set layout [kuplet::layout_id $mag]
    if {$id ne $layout} { verdict 0 "the views of $cell are of layout $id, the layout built from the sources is $layout" }
    verdict 1 "LEF, GDS and Liberty ([join [dict keys $ids] {, }]) all from layout $id, the one built from the sources"
}

# The built layouts of the library's other cells, which the abutment array places beside CELL:
# a dict NEIGHBOUR -> .mag (build/N/kuplet__N.mag; under a scratch build root, KUPLET_BUILD, that
# holds no layout of N, the library's own build/N). An error naming the first one missing.
proc flow::neighbour_layouts {cell} {
    set out [dict create]
    foreach n [kuplet::cells] {
        if {$n eq $cell} continue
        set mag [file join [builddir $n] [name $n].mag]
        if {![file exists $mag]} {
            set lib [file join [kuplet::root] build $n [name $n].mag]
            if {[file exists $lib]} { set mag $lib }
        }
        if {![file exists $mag]} { return -code error "no [rel $mag] for the abutment array (run: make layout CELLS=$n)" }
        dict set out $n $mag
    }
    return $out
}

# What the cell abuts in the array row drc.tcl printed (its ROW line: cells left to right, /h for
# mirrored), for the verdict: "and2_1 (left), itself, nand2_1 (right), N (both sides, upright and
# mirrored)", each neighbour with the side of the cell it meets.
proc flow::abutted {name plan} {
    set seen [dict create]
    for {set i 0} {$i < [llength $plan]} {incr i} {
        if {[lindex $plan $i] ne $name} continue
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            set nb [lindex $plan $j]
            if {$nb eq "" || [string match *tapvpwrvgnd* $nb]} continue
            lassign [split $nb /] n m
            dict lappend seen $n [expr {$m eq "h" ? "mirrored" : "upright"}] [expr {$j < $i ? "left" : "right"}]
        }
    }
    set out {}
    dict for {n sides} $seen {
        if {$n eq $name} { lappend out itself; continue }
        set short [regsub {^(sky130_fd_sc_hd__|kuplet__)} $n ""]
        set s [dict create upright {} mirrored {}]
        foreach {o side} $sides { dict set s $o [lsort -unique [concat [dict get $s $o] $side]] }
        set txt [dict map {o l} $s { expr {[llength $l] == 2 ? "both sides" : $l} }]
        dict with txt {
            if {$upright eq $mirrored} { lappend out "$short ($upright, upright and mirrored)"
            } elseif {$mirrored eq ""} { lappend out "$short ($upright)"
            } elseif {$upright eq ""} { lappend out "$short (mirrored, $mirrored)"
            } else { lappend out "$short ($upright; mirrored: $mirrored)" }
        }
    }
    return [join $out {, }]
}

# Full-style Magic DRC and the KLayout deck on the tapped cell and the abutment array, in DIR
# (which holds the cell's .mag); the array also places every other cell of the library (its built
# layout, copied into DIR) on both sides of the cell, upright and mirrored. Returns a dict: ok,
# detail, rules (list of "tool assembly count why"), neighbours (N -> {layout id, .mag}), row
# (the array's row 0 as drc.tcl printed it).
proc flow::run_drc {cell dir} {
    set name [name $cell]
    foreach a {tapped array} { file delete -force [file join $dir ${name}_$a.gds] }
    set nbs [neighbour_layouts $cell]
    set ids [dict create]
    dict for {n mag} $nbs {
        file copy -force $mag [file join $dir [name $n].mag]
        dict set ids $n [list [kuplet::layout_id $mag] [rel $mag]]
    }
    magic drc.tcl $cell $dir [file join $dir drc_magic.log] KUPLET_NEIGHBOURS [dict keys $nbs]
    set log [kuplet::slurp [file join $dir drc_magic.log]]
    set kl [dict create]
    foreach a {tapped array} { dict set kl $a [klayout_drc $dir ${name}_$a] }
    return [dict merge [drc_verdict $name $log $kl] [dict create neighbours $ids]]
}

# One magic_drc run (tcl/steps/magic_drc.tcl) tagged TAG in the Magic log text LOG: a dict of
# style (as Magic reported it), count (error tiles) and rules (a list of {boxes why}). An error
# when the run printed no style or no count, or ran in another style than kuplet::drc_style: its
# zero would not be that style's.
proc flow::magic_drc_result {log tag} {
    set t [kuplet::re_quote $tag]
    if {![regexp -line "^$t style (.*)\$" $log -> style]} { return -code error "Magic printed no DRC style for $tag" }
    if {$style ne $kuplet::drc_style} {
        return -code error "Magic ran the DRC of $tag in style '$style', not the library's $kuplet::drc_style (kuplet::drc_style)"
    }
    if {![regexp -line "^$t count (\\d+)\$" $log -> n]} { return -code error "Magic printed no DRC count for $tag" }
    set rules {}
    foreach {- c why} [regexp -all -inline -line "^$t rule (\\d+) (.*)\$" $log] { lappend rules [list $c $why] }
    return [dict create style $style count $n rules $rules]
}

# The error boxes a rule list ({boxes why} items) gives the rule ID: the whys that end in "(ID)".
proc flow::rule_boxes {rules id} {
    set n 0
    foreach r $rules {
        lassign $r c why
        if {[string match "*($id)" [string trim $why]]} { incr n $c }
    }
    return $n
}

# The verdict of the cell DRC from drc.tcl's Magic log LOG and KLAYOUT (a dict: assembly ->
# {count categories} of flow::klayout_drc): the tapped cell and the array clean in both tools, and
# the cell alone reported with every one of kuplet::tapless_rules (at least one box each): without
# them the style that ran does not check taps, whatever name it has. Returns a dict: ok, detail,
# rules ({tool assembly count why} items), row (the array's row 0). An error when the log lacks a
# line (flow::magic_drc_result) or KLAYOUT an assembly.
proc flow::drc_verdict {name log klayout} {
    if {![regexp -line "^ROW ${name}_array (.*)\$" $log -> plan]} { return -code error "Magic printed no array row" }
    set ok 1; set detail {}; set rules {}
    foreach a {tapped array} {
        set m [magic_drc_result $log ${name}_$a]
        foreach r [dict get $m rules] { lappend rules [list magic $a {*}$r] }
        if {![dict exists $klayout $a]} { return -code error "no KLayout result for ${name}_$a" }
        lassign [dict get $klayout $a] k cats
        foreach c $cats { lappend rules [list klayout $a {} $c] }
        if {[dict get $m count] != 0 || $k != 0} { set ok 0 }
        set what [expr {$a eq "array" ? "array abutting [abutted $name $plan]" : $a}]
        lappend detail "$what: magic [dict get $m style] [dict get $m count], klayout $k"
    }
    set m [magic_drc_result $log ${name}_alone]
    foreach r [dict get $m rules] { lappend rules [list magic alone {*}$r] }
    set got {}; set missing {}
    foreach id $kuplet::tapless_rules {
        set b [rule_boxes [dict get $m rules] $id]
        lappend got "$id $b"
        if {$b == 0} { lappend missing $id }
    }
    set what "alone (no tap cell): magic [dict get $m style] [join $got {, }]"
    if {[llength $missing]} {
        set ok 0
        lappend detail "$what: no [join $missing {, }], which a cell without taps breaks (the run checks no taps)"
    } else {
        lappend detail "$what, the tap rules a cell without taps must break"
    }
    return [dict create ok $ok detail [join $detail {; }] rules $rules row $plan]
}

proc flow::drc {cell} {
    set dir [scratch $cell drc]
    with_layout $cell $dir
    if {[catch {run_drc $cell $dir} r]} { verdict 0 $r }
    foreach rule [dict get $r rules] { note $rule }
    note "array row 0 (row 1 is it flipped upside down): [dict get $r row]"
    dict for {n id} [dict get $r neighbours] { note "neighbour $n: layout [lindex $id 0] ([lindex $id 1])" }
    note "logs and assemblies in [rel $dir]"
    verdict [dict get $r ok] [dict get $r detail]
}

# The kit's KLayout deck with feol, beol and offgrid on (it checks nothing by default).
# Returns {count categories}; an error if the deck wrote no report.
proc flow::klayout_drc {dir top} {
    set deck [kuplet::kit libs.tech/klayout/drc/sky130A_mr.drc]
    set gds [file normalize [file join $dir $top.gds]]
    set rep [file normalize [file join $dir $top.lyrdb]]
    file delete -force $rep
    set home [file join $dir home]; file mkdir $home   ;# KLayout writes ~/.klayout
    catch {exec env HOME=$home klayout -b -r $deck -rd input=$gds -rd top_cell=$top -rd report=$rep \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >& [file join $dir klayout_$top.log]}
    if {![file exists $rep]} { return -code error "KLayout wrote no report for $top" }
    set text [kuplet::slurp $rep]
    set n [regexp -all {<item>} $text]
    set cats {}
    foreach {- c} [regexp -all -inline {<category>'?([^<']+)'?</category>} $text] { lappend cats $c }
    return [list $n [lsort -unique $cats]]
}

# Extract DIR/<name>.mag for LVS and compare with the schematic netlist SCH. Returns {ok msg}.
# The schematic netlist is checked first: netgen does not compare a width it cannot read.
proc flow::run_lvs {cell dir sch} {
    set p [kuplet::netlist_problem $sch "schematic netlist [file tail $sch]" [kuplet::read_sizing [kuplet::sizing_file $cell]]]
    if {$p ne ""} { return [list 0 $p] }
    return [netgen_lvs $cell $dir $sch]
}

# The ports of the subcircuit TOP in the SPICE netlist FILE, in the order of its .subckt line
# (continuation lines joined; a parameter, name=value or "params:", ends the list). An error naming
# the file when it has no such line, more than one, no port, or a port twice: a port order that
# cannot be read is never compared as equal.
proc flow::subckt_ports {file top} {
    if {![file exists $file]} { error "no [rel $file]" }
    set text [regsub -all {\n[ \t]*\+} [kuplet::slurp $file] " "]
    set lines {}
    foreach line [split $text \n] {
        set t [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $t 0]] eq ".subckt" && [lindex $t 1] eq $top} { lappend lines $t }
    }
    if {[llength $lines] != 1} { error "[rel $file] has [llength $lines] .subckt lines of $top, not one" }
    set ports {}
    foreach t [lrange [lindex $lines 0] 2 end] {
        if {[string match *=* $t] || [string tolower $t] eq "params:"} break
        if {$t in $ports} { error "[rel $file]: port $t of $top is listed twice" }
        lappend ports $t
    }
    if {![llength $ports]} { error "[rel $file]: the .subckt line of $top lists no port" }
    return $ports
}

# LVS's port order: the layout's extracted subcircuit LAY and the schematic's SCH must list the
# same ports in the same order. netgen pairs pins by name (its "Cell pin lists are equivalent"
# and "Circuits match uniquely" hold for two ports exchanged), while whatever connects the cell
# by position (a SPICE instance line, the characterizer's fixtures) takes the order of the
# subcircuit line. Returns {ok msg}; a line that cannot be read fails.
proc flow::port_order {lay sch top} {
    foreach side {lay sch} {
        if {[catch {subckt_ports [set $side] $top} p]} { return [list 0 "port order not read: $p"] }
        set ports($side) $p
    }
    if {$ports(lay) eq $ports(sch)} { return [list 1 "ports in the same order: [join $ports(lay) { }]"] }
    set at {}
    for {set i 0} {$i < max([llength $ports(lay)], [llength $ports(sch)])} {incr i} {
        if {[lindex $ports(lay) $i] ne [lindex $ports(sch) $i]} { lappend at [expr {$i + 1}] }
    }
    return [list 0 "port order of $top differs at position [join $at {, }]: layout [join $ports(lay) { }], schematic [join $ports(sch) { }]"]
}

# Magic extraction of DIR/<name>.mag and netgen against SCH (flow::netgen_compare), read by
# lvs_verdict: LVS without the netlist check before it (tests/inputs.tcl shows netgen's own
# verdict on a broken netlist).
proc flow::netgen_lvs {cell dir sch} {
    set name [name $cell]
    file delete -force [file join $dir ${name}_lvs.spice]
    magic ext.tcl $cell $dir [file join $dir ext.log]
    if {![file exists [file join $dir ${name}_lvs.spice]]} { return -code error "Magic extraction wrote no netlist" }
    return [netgen_compare $dir [file join $dir ${name}_lvs.spice] $sch $name]
}

# netgen on the layout netlist LAY against the schematic netlist SCH (subckt TOP), in DIR, twice:
#  1. the kit's setup (lvs.out): parallel devices merge, adding W, and nf is deleted, so this run
#     compares W (the total: N fingers of W match one device of N x W) and L, and not nf;
#  2. the finger check (lvs_fingers.out): SCH with every device split into nf devices of W/nf
#     (expand_fingers), against LAY with the kit's setup plus tcl/steps/netgen_fingers.tcl, which
#     turns parallel merging off for the MOSFETs on both sides: devices are matched one to one, so
#     one finger of 2W against two fingers of W is a mismatch, and W is compared per finger.
# Both must match (lvs_verdict), and the two subcircuit lines must list their ports in the same
# order (flow::port_order: netgen does not compare it). Returns {ok msg kitok kitmsg fingok fingmsg
# portok portmsg}: ok and msg are the verdict (the first failing part names itself); the others are
# each part's own verdict.
proc flow::netgen_compare {dir lay sch top} {
    set lay [file normalize $lay]; set sch [file normalize $sch]
    set here [pwd]; cd $dir
    set kitsetup [kuplet::kit libs.tech/netgen/sky130A_setup.tcl]
    file delete -force lvs.out lvs.json lvs_fingers.out lvs_fingers.json lvs_fingers.log
    catch {exec netgen -batch lvs "$lay $top" "$sch $top" $kitsetup lvs.out -json >& lvs.log}
    lassign [lvs_verdict [file join $dir lvs.out]] kitok kitmsg
    # the finger run: the kit's setup and our lines in one file, read the same way
    set fsetup [file join $dir netgen_fingers_setup.tcl]
    kuplet::write_atomic $fsetup "[kuplet::slurp $kitsetup]\n[kuplet::slurp [file join [kuplet::root] tcl steps netgen_fingers.tcl]]"
    set nfsch [file join $dir [file rootname [file tail $sch]]_fingers.spice]
    set nsplit [expand_fingers $sch $nfsch]
    catch {exec netgen -batch lvs "$lay $top" "$nfsch $top" $fsetup lvs_fingers.out -json >& lvs_fingers.log}
    cd $here
    set log [kuplet::slurp [file join $dir lvs_fingers.log]]
    if {![regexp -line {^kuplet fingers: ([1-9][0-9]*) MOSFET classes} $log -> nclass] || [regexp -line {^Error .*\(ignoring\).*$} $log]} {
        lassign [list 0 "finger check: netgen did not take the setup [file tail $fsetup] (see [rel [file join $dir lvs_fingers.log]])"] fingok fingmsg
    } else {
        lassign [lvs_verdict [file join $dir lvs_fingers.out]] fingok fingmsg
        # name the device classes whose counts differ (netgen's last line only says pin matching failed)
        if {!$fingok} {
            set counts {}
            foreach {- c1 n1 c2 n2} [regexp -all -inline -line {^(\S+) \((\d+)\)\s*\|(\S+) \((\d+)\) \*\*Mismatch\*\*} [kuplet::slurp [file join $dir lvs_fingers.out]]] {
                lappend counts "$c1 layout $n1, schematic $n2"
            }
            if {[llength $counts]} { set fingmsg "[join [lsort -unique $counts] {; }]: $fingmsg" }
        }
    }
    lassign [port_order $lay $sch $top] portok portmsg
    set what "finger check (schematic devices as nf fingers of W/nf, $nsplit split; no parallel merging of MOSFETs)"
    note "netgen, kit setup (W, L; parallel fingers merged): [rel [file join $dir lvs.out]]: $kitmsg"
    note "netgen, $what: [rel [file join $dir lvs_fingers.out]]: $fingmsg"
    note "subcircuit lines, [rel $lay] against [rel $sch]: $portmsg"
    if {!$kitok} {
        set r [list 0 $kitmsg]
    } elseif {!$fingok} {
        set r [list 0 "$what: $fingmsg"]
    } elseif {!$portok} {
        set r [list 0 $portmsg]
    } else {
        set r [list 1 "W, L, nf and port order compared (kit setup, finger check, subcircuit lines): $kitmsg"]
    }
    return [concat $r [list $kitok $kitmsg $fingok $fingmsg $portok $portmsg]]
}

# The schematic netlist IN written to OUT with every device of nf > 1 split into nf devices of
# W/nf and nf=1 each (named <device>_f1 ... _fN), as a layout with nf gate columns of W each
# extracts. A line whose W or nf is not a plain number is copied as it is (the kit run and the
# netlist check report it). Returns the number of devices split.
proc flow::expand_fingers {in out} {
    set lines {}; set n 0
    foreach line [split [regsub -all {\n\+} [kuplet::slurp $in] " "] \n] {
        set f [regexp -all -inline {\S+} $line]
        set w ""; set nf ""; set wi -1; set nfi -1
        if {[regexp {^[Xx]} $line]} {
            for {set i 1} {$i < [llength $f]} {incr i} {
                if {[regexp {^[Ww]=(.*)$} [lindex $f $i] -> v]} { set w $v; set wi $i }
                if {[regexp {^[Nn][Ff]=(.*)$} [lindex $f $i] -> v]} { set nf $v; set nfi $i }
            }
        }
        if {$wi < 0 || $nfi < 0 || ![kuplet::isnum $w] || ![string is integer -strict $nf] || $nf <= 1} {
            lappend lines $line
            continue
        }
        for {set k 1} {$k <= $nf} {incr k} {
            set g $f
            lset g 0 [lindex $f 0]_f$k
            lset g $wi "W=[format %.6g [expr {$w / double($nf)}]]"
            lset g $nfi "nf=1"
            lappend lines [join $g " "]
        }
        incr n
    }
    kuplet::write_atomic $out "[join $lines \n]\n"
    return $n
}

proc flow::lvs {cell} {
    set name [name $cell]
    set sch [file join [builddir $cell] $name.spice]
    have [list $sch] "make netlist CELLS=$cell"
    set dir [scratch $cell lvs]
    with_layout $cell $dir
    if {[catch {run_lvs $cell $dir $sch} r]} { verdict 0 $r }
    lassign $r ok msg
    note "compared: W (total, with the kit's setup) and L of every device, and nf: the schematic's devices split into nf fingers of W/nf each against the layout's devices one to one; the port order of the two subcircuit lines"
    verdict $ok $msg
}

# netgen's exit code is 0 on a mismatch (TOOLNOTES trap 3), and its last line says "Circuits
# match uniquely" even when a property (W, L, nf) differs or cannot be read: the verdict also
# needs no "property errors" in the report and empty badnets, badelements and properties lists
# in the JSON (<out>.json, or the .json beside it). Returns {ok message}.
proc flow::lvs_verdict {out} {
    if {![file exists $out]} { return [list 0 "netgen wrote no [file tail $out]"] }
    set t [kuplet::slurp $out]
    set finals [regexp -all -inline -line {^Final result: .*$} $t]
    if {[llength $finals] == 0} { return [list 0 "netgen printed no final result"] }
    set last [string range [lindex $finals end] 14 end]
    if {![string match "Circuits match uniquely*" $last]} { return [list 0 $last] }
    if {[regexp -line {^.*property errors.*$} $t m]} { return [list 0 "property mismatch: [string trim $m]"] }
    set jf [file rootname $out].json
    if {![file exists $jf]} { return [list 0 "netgen wrote no [file tail $jf]"] }
    set j [kuplet::slurp $jf]
    foreach key {badnets badelements properties} {
        foreach {- v} [regexp -all -inline "\"$key\":\\s*(\\\[\\s*\\\]|\\\[)" $j] {
            if {$v eq "\["} { return [list 0 "netgen JSON lists $key"] }
        }
    }
    return [list 1 $last]
}

proc flow::pex {cell} {
    variable layout
    set dir [builddir $cell]; set name [name $cell]
    set tmp [scratch $cell pex]
    with_layout $cell $tmp
    if {[catch {magic pex.tcl $cell $tmp [file join $tmp pex.log]} err]} { verdict 0 $err }
    set out [file join $tmp ${name}_rc.spice]
    need [list $out] "Magic R+C extraction"
    set t [kuplet::slurp $out]
    set nr [regexp -all -line {^R} $t]; set nc [regexp -all -line {^C} $t]; set nx [regexp -all -line {^X} $t]
    if {$nr == 0 || $nc == 0} { verdict 0 "extraction has $nr R and $nc C" }
    # the layout's id as a comment after ext2spice's title line: characterization copies it into
    # its fragment, and from there into the Liberty
    set lines [split $t \n]
    kuplet::write_atomic $out [join [linsert $lines 1 "* kuplet layout $layout"] \n]
    install $out [file join $dir ${name}_rc.spice]
    note "[rel [file join $dir ${name}_rc.spice]]: $nx devices, $nr R, $nc C"
    verdict 1 "$nx devices, $nr R, $nc C"
}

# LEF: regenerate; 'write' puts it in views/lef, 'check' compares with the committed one. Both
# run the router's-eye checks of tcl/lefcheck.tcl on the regenerated LEF (met1 tracks blocked,
# on-grid pin access; the cell's mcons come from its layout, as Magic's LEF has no cut shapes)
# and on the kit counterparts named in cells/CELL/cell.tcl, and report them. 'check' fails when
# the LEF differs or when a signal pin has no clean on-grid access point.
proc flow::lef {cell {mode write}} {
    variable layout
    if {$mode ni {write check}} { kuplet::die "lef: mode '$mode' is not write or check" }
    set name [name $cell]
    set tmp [scratch $cell lef]
    with_layout $cell $tmp
    if {[catch {magic lef.tcl $cell $tmp [file join $tmp lef.log]} err]} { verdict 0 $err }
    set fresh [file join $tmp $name.lef]
    need [list $fresh] "Magic lef write"
    # the layout's id as the LEF's first line (a LEF comment), so the view says what it came from
    kuplet::write_atomic $fresh "# layout $layout of $name.mag\n[kuplet::slurp $fresh]"
    if {[catch {lef_geometry $cell $fresh [file join $tmp $name.mag]} geo]} { verdict 0 $geo }
    lassign $geo access_ok geo_detail
    set committed [views lef $name.lef]
    if {$mode eq "check"} {
        set same [expr {[file exists $committed] && [kuplet::slurp $committed] eq [kuplet::slurp $fresh]}]
        if {![file exists $committed]} {
            set eq "no committed [rel $committed]"
        } elseif {!$same} {
            catch {exec diff $committed $fresh} d
            foreach line [lrange [split $d \n] 0 20] { note $line }
            set eq "[rel $committed] differs from the regenerated LEF [rel $fresh]"
        } else {
            set eq "[rel $committed] equals the regenerated one"
        }
        verdict [expr {$same && $access_ok}] "$eq; $geo_detail"
    }
    # staged in build/; 'install' puts it in views/lef once the cell is signed off
    set staged [file join [builddir $cell] $name.lef]
    install $fresh $staged
    note "[rel $staged] written"
    verdict 1 "[rel $staged] written; $geo_detail[expr {$access_ok ? "" : " ('lef $cell check' fails on it)"}]"
}

# tcl/lefcheck.tcl on the cell's LEF (its mcons from MAG) and on its kit counterparts (kit LEF,
# mcons from the kit's .mag): the report lines become notes. Returns {access_ok detail}:
# access_ok is 0 when a signal pin of the cell has no clean on-grid access point.
proc flow::lef_geometry {cell lef mag} {
    set name [name $cell]
    set c [lefcheck::read_lef $lef $name]
    lassign [lefcheck::report $c [lefcheck::mag_cuts $mag]] lines sum
    note "met1 tracks: y = 0.17 + 0.34k not under the rails; blocked where a 0.14 wire would overlap or come closer than 0.14 (Euclidean) to a met1 shape of the cell (tcl/lefcheck.tcl states the rule)"
    note "pin access: on-grid points x = 0.23 + 0.46k, y = 0.17 + 0.34k where an mcon fits inside the pin's li1, is 0.19 from every other mcon (LEF and layout), and its met1 landing (0.03/0.06, either orientation) is 0.14 from every met1 shape not of the pin"
    foreach l $lines { note $l }
    dict for {pin info} [dict get $c pins] {
        if {![lefcheck::is_supply $c $pin] && [dict exists $info layers met1]} {
            note "$name pin $pin also has met1 shapes (reachable by via1 from met2; not counted as access points here)"
        }
    }
    set kits {}
    set kitlef [kuplet::kit libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]
    foreach k [lsort -unique [dict values [dict get [kuplet::cellinfo $cell] kit]]] {
        set kc [lefcheck::read_lef $kitlef $k]
        lassign [lefcheck::report $kc [lefcheck::mag_cuts [kuplet::kit libs.ref/sky130_fd_sc_hd/mag/$k.mag]]] klines ksum
        foreach l $klines { note "kit: $l" }
        dict set kits [string map {sky130_fd_sc_hd__ ""} $k] $ksum
    }
    set none [dict get $sum noaccess]
    set d "pin access [lefcheck::counts [dict get $sum pins]] clean on-grid points"
    if {[llength $none]} { append d " (no clean on-grid access point on [join $none {, }])" }
    set few {}
    dict for {pin n} [dict get $sum pins] { if {$n > 0 && $n < 2 && [dict get $sum candidates $pin] >= 2} { lappend few $pin } }
    if {[llength $few]} { append d " (fewer than 2 on [join $few {, }] where the pin allows)" }
    dict for {k ks} $kits { append d "; kit $k [lefcheck::counts [dict get $ks pins]]" }
    append d "; met1 tracks blocked [format %.1f [dict get $sum tracks_pct]] %"
    set kt [lmap k [dict keys $kits] {string cat "$k " [format %.1f [dict get $kits $k tracks_pct]] " %"}]
    if {[llength $kt]} { append d " (kit [join $kt {, }])" }
    return [list [expr {[llength $none] == 0}] $d]
}

# Not a kit cell: scripts/xor_vs_kit.py on the GDS view, its one line (the nearest kit cell of
# those that fit in the cell, in its best placement, and its share of differing area per layer in
# its window) the verdict. Exit 1: a copy of a kit cell (under COPY_SHARE on diff, poly and li1);
# 2, 3: bad input, no kit (one line).
proc flow::xor {cell} {
    set name [name $cell]
    set gds [views gds $name.gds]
    have [list $gds] "make: views are installed once every cell is signed off"
    set rc [catch {exec [python] [file join [kuplet::root] scripts xor_vs_kit.py] $gds $name 2>@1} out]
    set out [string trim [regsub {\n?child process exited abnormally$} $out ""]]
    foreach line [split $out \n] { note $line }
    verdict [expr {!$rc && [string match "XOR *" $out]}] [lindex [split $out \n] end]
}

# A picture of the cell for the README: reports/<cell>.png from the GDS view; 'check' compares
# a fresh rendering with the committed picture (the renderer is deterministic).
proc flow::picture {cell {mode write}} {
    if {$mode ni {write check}} { kuplet::die "picture: mode '$mode' is not write or check" }
    set name [name $cell]
    set gds [views gds $name.gds]
    have [list $gds] "make: views are installed once every cell is signed off"
    set tmp [scratch $cell picture]
    set png [file join $tmp $name.png]
    if {[catch {exec env HOME=$tmp [python] [file join [kuplet::root] scripts render.py] $gds $name $png 2>@1} out]} {
        verdict 0 "render.py: [lindex [split [string trim $out] \n] end]"
    }
    need [list $png] "scripts/render.py"
    set dst [file join [kuplet::reports_root] $cell.png]
    if {$mode eq "check"} {
        if {![file exists $dst]} { verdict 0 "no committed [rel $dst]" }
        set same [expr {[kuplet::slurp $dst] eq [kuplet::slurp $png]}]
        verdict $same "[rel $dst] [expr {$same ? "equals" : "differs from"}] a fresh rendering of the layout ([rel $png])"
    }
    install $png $dst
    verdict 1 "[rel $dst] written"
}

# ---- the library's views ---------------------------------------------------------------------

# Every view of the library, installed from build/ in one step and only from signed-off cells:
# for each cell, its DRC and LVS stamps carry the id of its built layout, and its staged LEF and
# every characterization fragment record that same id; then its GDS (with its stamp) and LEF are
# installed, then each corner's Liberty (whose header must name those ids) and the Verilog model.
# Any disagreement stops the step before it writes a view. Everything it reads is what make
# built: build/CELL/{kuplet__CELL.gds,.lef}, build/lib/CORNER/CELL.char, build/lib/*.lib, build/verilog.
proc flow::install_views {} {
    variable cell
    set cells [kuplet::cells]
    set corners [dict keys [kuplet::spec corners]]
    set ids [dict create]
    foreach c $cells {
        set cell $c
        if {[catch {signed_off $c} id]} { verdict 0 "nothing installed: $id" }
        set lef [file join [builddir $c] [name $c].lef]
        have [list $lef] "make lef CELLS=$c"
        if {[lef_id $lef] ne $id} { verdict 0 "nothing installed: [rel $lef] is of layout '[lef_id $lef]', the signed-off layout of $c is $id" }
        foreach corner $corners {
            set ch [file join [kuplet::build_root] lib $corner $c.char]
            have [list $ch] "make lib"
            set cid [stamp_id $ch]
            if {$cid ne $id} { verdict 0 "nothing installed: [rel $ch] is of layout '$cid', the signed-off layout of $c is $id" }
        }
        dict set ids $c $id
    }
    set cell library
    foreach corner $corners {
        set lib [file join [kuplet::build_root] lib [kuplet::libname $corner].lib]
        have [list $lib] "make lib"
        dict for {c id} $ids {
            if {[lib_id $lib [name $c]] ne $id} { verdict 0 "nothing installed: [rel $lib] names layout '[lib_id $lib [name $c]]' for $c, its signed-off layout is $id" }
        }
    }
    set verilog [file join [kuplet::build_root] verilog kuplet.v]
    have [list $verilog] "make verilog"
    dict for {c id} $ids {
        install_gds $c $id
        publish [file join [builddir $c] [name $c].lef] [views lef [name $c].lef]
        note "$c: views/gds, views/lef from layout $id"
    }
    foreach corner $corners {
        set f [kuplet::libname $corner].lib
        publish [file join [kuplet::build_root] lib $f] [views lib $f]
        note "views/lib/$f"
    }
    publish $verilog [views verilog kuplet.v]
    note "views/verilog/kuplet.v"
    verdict 1 "[llength $cells] cell(s) signed off and installed: GDS, LEF, Liberty ([join $corners {, }]), Verilog"
}

# For make's last lines: every step report written since SINCE (seconds; 0: any) whose verdict is
# FAIL, one line each, naming the cell, the step and the report; and what that means for views/.
proc flow::failures {since} {
    set out {}
    set b [kuplet::build_root]
    foreach rpt [lsort [glob -nocomplain [file join $b * *.rpt] [file join $b charz * *.rpt]]] {
        if {[file mtime $rpt] < $since} continue
        set first [lindex [split [kuplet::slurp $rpt] \n] 0]
        if {[regexp {^STEP (\S+) (\S+) FAIL \S+ (.*)$} $first -> st c detail]} {
            lappend out "==== FAILED: $c, step $st: [string range $detail 0 200] ([rel $rpt])"
        }
    }
    if {![llength $out]} { lappend out "==== FAILED: see the error above" }
    lappend out "==== nothing was installed: views/ holds the views of the last signed-off build"
    puts [join $out \n]
}

# ---- dispatch ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set steps {netlist layout drc lvs pex lef gds views xor picture}
    switch -- [lindex $argv 0] {
        install {
            if {[llength $argv] != 1} { kuplet::die "usage: tclsh tcl/flow.tcl install" }
            set flow::step install
            set flow::cell library
            set flow::report [file join [kuplet::build_root] install install.rpt]
            kuplet::require_kit
            flow::install_views
        }
        failures {
            set since [expr {[llength $argv] > 1 ? [lindex $argv 1] : 0}]
            if {![string is integer -strict $since]} { kuplet::die "usage: tclsh tcl/flow.tcl failures \[SINCE\]" }
            flow::failures $since
            exit 0
        }
    }
    lassign $argv flow::step flow::cell
    set rest [lrange $argv 2 end]
    if {$flow::step eq "" || $flow::cell eq ""} { kuplet::die "usage: tclsh tcl/flow.tcl STEP CELL (STEP: [join $steps { }])" }
    if {$flow::step ni $steps} { kuplet::die "unknown step '$flow::step' (steps: [join $steps { }])" }
    set moded [expr {$flow::step in {lef picture views}}]
    set modes [expr {$flow::step eq "views" ? "built|among" : "write|check"}]
    if {[llength $rest] > $moded} { kuplet::die "usage: tclsh tcl/flow.tcl $flow::step CELL[expr {$moded ? " \[$modes\]" : ""}]" }
    kuplet::require_kit
    kuplet::cell_dir $flow::cell
    kuplet::log "$flow::step $flow::cell"
    # the step 'views' is flow::views_agree (flow::views names a path under views/)
    flow::[string map {views views_agree} $flow::step] $flow::cell {*}$rest
}
