# shortfall.tcl -- the one shortfall list (SHORTFALLS.md at the repository root).
#
# A figure not yet met is a row of that file; nothing else may be skipped. A check that can fall
# short calls shortfall::figure with a stable id. The check passes when
#   - the figure is met and its id is not in the list, or
#   - the figure is not met and its id is in the list (a known, printed shortfall).
# It fails when a missed figure is not listed (a new regression) or when a listed figure is now
# met (a stale row: delete it). Row format (markdown table, first column is the id):
#   | dcvs_and2_1/delay/tt/A_rise_X | X no slower than 1.25x and2_1 | 141 ps vs 113 ps bound | 2026-12-16 |

namespace eval shortfall {}

# KUPLET_SHORTFALLS points a test at a copy.
proc shortfall::file {} { return [kuplet::env_or KUPLET_SHORTFALLS [::file join [kuplet::root] SHORTFALLS.md]] }

# The id of a row of the list ("" for any other line).
proc shortfall::row_id {line} {
    if {[regexp {^\|\s*([A-Za-z0-9_./-]+/[A-Za-z0-9_./-]+)\s*\|} $line -> id]} { return $id }
    return ""
}

proc shortfall::ids {} {
    set ids {}
    if {![::file exists [file]]} { return $ids }
    foreach line [split [kuplet::slurp [file]] \n] {
        set id [row_id $line]
        if {$id ne ""} { lappend ids $id }
    }
    return $ids
}

# Every evaluated id is recorded, so the test run can tell rows that no check produced.
proc shortfall::seenfile {} { return [::file join [kuplet::build_root] shortfall_seen.txt] }
proc shortfall::unseen {} {
    set seen {}
    if {[::file exists [seenfile]]} { set seen [split [string trim [kuplet::slurp [seenfile]]] \n] }
    return [lmap id [ids] { if {$id in $seen} continue; set id }]
}

# Returns 1 when the list agrees with the measurement, 0 otherwise; prints one line either way.
proc shortfall::figure {id met what} {
    set listed [expr {$id in [ids]}]
    ::file mkdir [kuplet::build_root]
    set fh [open [seenfile] a]; puts $fh $id; close $fh
    if {$met && !$listed}  { puts stderr "  met       $id: $what"; return 1 }
    if {!$met && $listed}  { puts stderr "  SHORTFALL $id: $what (listed)"; return 1 }
    if {!$met && !$listed} { puts stderr "  FAIL      $id: $what -- not met and not in SHORTFALLS.md"; return 0 }
    puts stderr "  FAIL      $id: $what -- met, but SHORTFALLS.md still lists it (delete the row)"
    return 0
}

# Rows that no check produced any more are stale too: callers pass the ids they evaluated.
proc shortfall::print {} {
    if {![::file exists [file]]} { puts "shortfall list: SHORTFALLS.md missing"; return }
    set rows [ids]
    puts "==== shortfall list (SHORTFALLS.md): [llength $rows] row(s) ===="
    foreach line [split [kuplet::slurp [file]] \n] {
        if {[regexp {^\|\s*[A-Za-z0-9_./-]+/} $line]} { puts $line }
    }
}
