#!/usr/bin/env tclsh
# tree.tcl -- the checks of make test write only under build/ (and views/gds, which is never
# committed): every file of the work tree that git does not ignore is, at the end of the run, what
# it was at its start.
#   tclsh tests/tree.tcl snapshot FILE        writes FILE: one line per file git lists (tracked, and
#                                             untracked but not ignored): its git blob hash and path
#   tclsh tests/tree.tcl same FILE [--plant changed|added]
#                                             the tree now against FILE: FAIL naming every file
#                                             written, added or removed since. --plant checks a copy
#                                             of FILE damaged under build/tree/ instead (changed: its
#                                             first file's hash altered, as if the file had been
#                                             rewritten; added: its last line dropped, as if that
#                                             file had appeared since), which must fail.
# Verdict: STEP tree work-tree PASS|FAIL <secs>s <detail>.
source [file join [file dirname [info script]] .. tcl flow.tcl]

# {path hash ...} of the tree now, sorted by path.
proc tree_now {} {
    set root [kuplet::root]
    set here [pwd]; cd $root
    set files [lsort -unique [split [string trim [exec git ls-files -z --cached --others --exclude-standard | tr \\0 \\n]] \n]]
    # a tracked file deleted from the work tree is listed but has nothing to hash
    set present [lmap f $files {expr {[file isfile $f] ? $f : [continue]}}]
    set hashes {}
    if {[llength $present]} {
        set hashes [split [string trim [exec git hash-object --stdin-paths << [join $present \n]]] \n]
    }
    cd $here
    set out [dict create]
    foreach f $files { dict set out $f missing }
    foreach f $present h $hashes { dict set out $f $h }
    return $out
}

proc read_snapshot {file} {
    if {![file exists $file]} { flow::verdict 0 "no snapshot [kuplet::rel $file] (tests/run.tcl writes it at its start)" }
    set out [dict create]
    foreach line [split [string trim [kuplet::slurp $file]] \n] {
        if {![regexp {^(\S+) (.+)$} $line -> h f]} { flow::verdict 0 "[kuplet::rel $file]: unreadable line '$line'" }
        dict set out $f $h
    }
    if {![dict size $out]} { flow::verdict 0 "[kuplet::rel $file] lists no file" }
    return $out
}

set flow::step tree; set flow::cell work-tree
lassign $argv cmd file opt kind
set usage "usage: tclsh tests/tree.tcl snapshot FILE | same FILE \[--plant changed|added\]"
if {$file eq "" || $cmd ni {snapshot same}} { kuplet::die $usage }
set file [file normalize $file]
switch -- $cmd {
    snapshot {
        if {[llength $argv] != 2} { kuplet::die $usage }
        set now [tree_now]
        kuplet::write_atomic $file [join [lmap {f h} $now {string cat "$h $f"}] \n]\n
        puts "snapshot of [dict size $now] files in [kuplet::rel $file]"
    }
    same {
        if {!([llength $argv] == 2 || ([llength $argv] == 4 && $opt eq "--plant" && $kind in {changed added}))} { kuplet::die $usage }
        set flow::report [file join [kuplet::build_root] tree [expr {$opt eq "" ? "same" : "plant-$kind"}].rpt]
        set before [read_snapshot $file]
        if {$opt ne ""} {
            set keys [dict keys $before]
            if {$kind eq "changed"} {
                set f [lindex $keys 0]; dict set before $f "0[string range [dict get $before $f] 1 end]"
                if {[dict get $before $f] eq [dict get [read_snapshot $file] $f]} { dict set before $f "1[string range [dict get $before $f] 1 end]" }
            } else {
                set f [lindex $keys end]; dict unset before $f
            }
            set copy [file join [kuplet::build_root] tree snapshot.$kind]
            kuplet::write_atomic $copy [join [lmap {p h} $before {string cat "$h $p"}] \n]\n
            kuplet::log "planted in [kuplet::rel $copy]: [expr {$kind eq "changed" ? "$f's hash altered" : "$f left out"}]"
            set before [read_snapshot $copy]
        }
        set now [tree_now]
        set bad {}
        dict for {f h} $before {
            if {![dict exists $now $f] || [dict get $now $f] eq "missing"} { lappend bad "$f removed" } elseif {[dict get $now $f] ne $h} { lappend bad "$f written" }
        }
        dict for {f h} $now { if {![dict exists $before $f]} { lappend bad "$f added" } }
        foreach b $bad { flow::note $b }
        if {[llength $bad]} { flow::verdict 0 "[llength $bad] file(s) of the work tree changed during the run: [join [lrange $bad 0 4] {, }][expr {[llength $bad] > 5 ? " ..." : ""}]" }
        flow::verdict 1 "the [dict size $now] files git does not ignore are as they were at the run's start"
    }
}
