#!/usr/bin/env tclsh
# flow.tcl -- the library's tool steps, one procedure each. Called by the Makefile:
#   tclsh tcl/flow.tcl STEP CELL
# Every step prints progress on stderr and ends with one verdict line on stdout:
#   STEP <step> <cell> PASS|FAIL <seconds>s <detail>
# and exits non-zero on FAIL. Intermediate files go to build/CELL; views to views/.
source [file join [file dirname [info script]] kuplet.tcl]

namespace eval flow {
    variable t0 [clock milliseconds]
    variable step ""
    variable cell ""
}

proc flow::builddir {cell} { return [file join [kuplet::build_root] $cell] }
proc flow::views {args} { return [file join [kuplet::views_root] {*}$args] }
proc flow::name {cell} { return $kuplet::prefix$cell }

proc flow::verdict {ok detail} {
    variable t0; variable step; variable cell
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    puts "STEP $step $cell [expr {$ok ? "PASS" : "FAIL"}] ${dt}s $detail"
    flush stdout
    exit [expr {$ok ? 0 : 1}]
}

# Run a Magic script in batch with the kit's rc file; output to LOG. Magic exits 0 even when a
# script stops, so every caller checks for the files the script must write.
proc flow::magic {script cell dir log args} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(KUPLET_CELL) $cell
    set ::env(KUPLET_DIR) $dir
    set ::env(KUPLET_OUT) $dir
    foreach {k v} $args { set ::env($k) $v }
    catch {exec magic -dnull -noconsole -rcfile $rc [file join [kuplet::root] tcl steps $script] >& $log}
    set text [kuplet::slurp $log]
    if {[regexp -line {^kuplet: error: .*$} $text m]} { puts stderr $m; return -code error $m }
    return $text
}

proc flow::need {files what} {
    foreach f $files {
        if {![file exists $f] || [file size $f] == 0} { verdict 0 "$what did not write [file tail $f]" }
    }
}

# ---- steps ---------------------------------------------------------------------------------

proc flow::netlist {cell} {
    set dir [builddir $cell]; file mkdir $dir
    set sch [file join [kuplet::cell_dir $cell] [name $cell].sch]
    if {![file exists $sch]} { verdict 0 "no schematic [name $cell].sch" }
    kuplet::load_sizing $cell    ;# fail early, with the table's own message
    set out [file join $dir [name $cell].spice]
    file delete -force $out
    set root [kuplet::root]
    set ::env(HOME) [file join $dir home]   ;# xschem writes ~/.xschem (TOOLNOTES trap 7)
    file mkdir $::env(HOME)
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    catch {exec xschem -n -s -q -x --rcfile $rc \
        --tcl "set lvs_netlist 1; source $root/tcl/kuplet.tcl; kuplet::load_sizing $cell" \
        --netlist_path $dir $sch >& [file join $dir netlist.log]}
    need [list $out] xschem
    set t [kuplet::slurp $out]
    if {![regexp -line "^\\.subckt [name $cell] (.*)$" $t -> ports]} { verdict 0 "no .subckt [name $cell] in the netlist" }
    set want [dict get [kuplet::cellinfo $cell] ports]
    if {[string trim $ports] ne $want} { verdict 0 "port order '$ports' is not '$want'" }
    if {[regexp {tcleval|@} $t]} { verdict 0 "unexpanded attribute in the netlist" }
    set n [regexp -all -line {^X} $t]
    verdict 1 "$n devices, ports $want"
}

proc flow::layout {cell} {
    set dir [builddir $cell]; file mkdir $dir
    set name [name $cell]
    file delete -force [file join $dir $name.mag] [file join $dir $name.gds]
    if {[catch {magic layout.tcl $cell $dir [file join $dir layout.log]} err]} { verdict 0 $err }
    need [list [file join $dir $name.mag] [file join $dir $name.gds]] "layout"
    set log [kuplet::slurp [file join $dir layout.log]]
    regexp {(\d+) sites \(([0-9.]+) x} $log -> sites w
    # the GDS view goes to the library folder only once it is complete
    file mkdir [views gds]
    file copy -force [file join $dir $name.gds] [views gds $name.gds.tmp]
    file rename -force [views gds $name.gds.tmp] [views gds $name.gds]
    verdict 1 "$sites sites, $w x 2.72 um"
}

# Full-style Magic DRC and the KLayout deck on the tapped cell and the abutment array in DIR.
# Returns a dict: ok, detail, rules (list of "tool assembly count why").
proc flow::run_drc {cell dir} {
    set name [name $cell]
    foreach a {tapped array} { file delete -force [file join $dir ${name}_$a.gds] }
    magic drc.tcl $cell $dir [file join $dir drc_magic.log]
    set log [kuplet::slurp [file join $dir drc_magic.log]]
    set ok 1; set detail {}; set rules {}
    foreach a {tapped array} {
        set asm ${name}_$a
        if {![regexp -line "^DRC $asm (\\d+)$" $log -> n]} { return -code error "Magic printed no DRC count for $asm" }
        foreach line [split $log \n] {
            if {[string match "RULE $asm *" $line]} { lappend rules [list magic $a [lindex $line 2] [lrange $line 3 end]] }
        }
        lassign [klayout_drc $dir $asm] k cats
        foreach c $cats { lappend rules [list klayout $a {} $c] }
        if {$n != 0 || $k != 0} { set ok 0 }
        lappend detail "$a: magic drc(full) $n, klayout $k"
    }
    return [dict create ok $ok detail [join $detail {; }] rules $rules]
}

proc flow::drc {cell} {
    set dir [builddir $cell]; set name [name $cell]
    need [list [file join $dir $name.mag]] "layout (run make layout first)"
    if {[catch {run_drc $cell $dir} r]} { verdict 0 $r }
    foreach rule [dict get $r rules] { puts stderr "  $rule" }
    verdict [dict get $r ok] [dict get $r detail]
}

# The kit's KLayout deck with feol, beol and offgrid on (it checks nothing by default).
# Returns {count categories}; an error if the deck wrote no report.
proc flow::klayout_drc {dir top} {
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    set gds [file normalize [file join $dir $top.gds]]
    set rep [file normalize [file join $dir $top.lyrdb]]
    file delete -force $rep
    catch {exec klayout -b -r $deck -rd input=$gds -rd top_cell=$top -rd report=$rep \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 >& [file join $dir klayout_$top.log]}
    if {![file exists $rep]} { return -code error "KLayout wrote no report for $top" }
    set text [kuplet::slurp $rep]
    set n [regexp -all {<item>} $text]
    set cats {}
    foreach {- c} [regexp -all -inline {<category>'?([^<']+)'?</category>} $text] { lappend cats $c }
    return [list $n [lsort -unique $cats]]
}

# Extract DIR/<name>.mag for LVS and compare with the schematic netlist SCH. Returns {ok msg}.
proc flow::run_lvs {cell dir sch} {
    set name [name $cell]
    file delete -force [file join $dir ${name}_lvs.spice]
    magic ext.tcl $cell $dir [file join $dir ext.log]
    if {![file exists [file join $dir ${name}_lvs.spice]]} { return -code error "Magic extraction wrote no netlist" }
    return [netgen_lvs $dir "${name}_lvs.spice $name" "[file normalize $sch] $name" lvs]
}

proc flow::lvs {cell} {
    set dir [builddir $cell]; set name [name $cell]
    set sch [file join $dir $name.spice]
    need [list [file join $dir $name.mag] $sch] "layout and netlist (run make layout netlist first)"
    if {[catch {run_lvs $cell $dir $sch} r]} { verdict 0 $r }
    lassign $r ok msg
    verdict $ok $msg
}

# netgen's exit code is 0 on a mismatch (TOOLNOTES trap 3): the verdict is read from the
# last "Final result:" line and from the JSON summary.
proc flow::netgen_lvs {dir c1 c2 tag} {
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    set out [file join $dir $tag.out]
    file delete -force $out $out.json [file join $dir $tag.json]
    set here [pwd]; cd $dir
    catch {exec netgen -batch lvs $c1 $c2 $setup $tag.out -json >& $tag.log}
    cd $here
    if {![file exists $out]} { return [list 0 "netgen wrote no $tag.out"] }
    set t [kuplet::slurp $out]
    set finals [regexp -all -inline -line {^Final result: .*$} $t]
    if {[llength $finals] == 0} { return [list 0 "netgen printed no final result"] }
    set last [lindex $finals end]
    set ok [string match "Final result: Circuits match uniquely*" $last]
    set jf [file join $dir $tag.json]
    if {$ok && [file exists $jf]} {
        set j [kuplet::slurp $jf]
        foreach key {badnets badelements} {
            foreach {- v} [regexp -all -inline "\"$key\":\\s*\\\[(\[^\\\]\]*)\\\]" $j] {
                if {[string trim $v] ne ""} { set ok 0 }
            }
        }
    }
    return [list $ok [string range $last 14 end]]
}

proc flow::pex {cell} {
    set dir [builddir $cell]; set name [name $cell]
    need [list [file join $dir $name.mag]] "layout (run make layout first)"
    file delete -force [file join $dir ${name}_rc.spice]
    if {[catch {magic pex.tcl $cell $dir [file join $dir pex.log]} err]} { verdict 0 $err }
    need [list [file join $dir ${name}_rc.spice]] "Magic R+C extraction"
    set t [kuplet::slurp [file join $dir ${name}_rc.spice]]
    set nr [regexp -all -line {^R} $t]; set nc [regexp -all -line {^C} $t]; set nx [regexp -all -line {^X} $t]
    if {$nr == 0 || $nc == 0} { verdict 0 "extraction has $nr R and $nc C" }
    verdict 1 "$nx devices, $nr R, $nc C"
}

# LEF: regenerate; 'write' puts it in views/lef, 'check' compares with the committed one.
proc flow::lef {cell {mode write}} {
    set dir [builddir $cell]; set name [name $cell]
    need [list [file join $dir $name.mag]] "layout (run make layout first)"
    file delete -force [file join $dir $name.lef]
    if {[catch {magic lef.tcl $cell $dir [file join $dir lef.log]} err]} { verdict 0 $err }
    need [list [file join $dir $name.lef]] "Magic lef write"
    set fresh [kuplet::slurp [file join $dir $name.lef]]
    set committed [views lef $name.lef]
    if {$mode eq "check"} {
        if {![file exists $committed]} { verdict 0 "no committed views/lef/$name.lef" }
        if {[kuplet::slurp $committed] ne $fresh} {
            catch {exec diff $committed [file join $dir $name.lef]} d
            puts stderr [join [lrange [split $d \n] 0 20] \n]
            verdict 0 "views/lef/$name.lef differs from the regenerated LEF"
        }
        verdict 1 "committed LEF equals the regenerated one"
    }
    kuplet::write_atomic $committed $fresh
    verdict 1 "views/lef/$name.lef written"
}

# ---- dispatch ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv flow::step flow::cell
    set rest [lrange $argv 2 end]
    if {$flow::step eq "" || $flow::cell eq ""} { kuplet::die "usage: tclsh tcl/flow.tcl STEP CELL" }
    kuplet::require_kit
    kuplet::cell_dir $flow::cell
    if {$flow::step ni {netlist layout drc lvs pex lef}} {
        kuplet::die "unknown step '$flow::step'"
    }
    kuplet::log "$flow::step $flow::cell"
    flow::$flow::step $flow::cell {*}$rest
}
