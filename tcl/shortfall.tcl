# shortfall.tcl -- the one shortfall list (SHORTFALLS.md at the repository root).
#
# A figure not yet met is a row of that file; nothing else may be skipped. A check that can fall
# short calls shortfall::figure with a stable id. The check passes when
#   - the figure is met and its id is not in the list, or
#   - the figure is not met and its id is in the list (a known, printed shortfall).
# It fails when a missed figure is not listed (a new regression), when a listed figure is now
# met (a stale row: delete it), and when a listed row's figure or measured column is not what the
# check writes from this run's measurement (a check that gives its columns: the kit comparison).
# Row format (markdown table, first column is the id):
#   | dcvs_and2_1/delay/tt/A-X/fall | X no slower than 1.25x and2_1 (A-X fall, tt, 5 fF, 100 ps ramp) | 272.8 ps vs 201.9 ps bound (1.69x of 161.5 ps) | 2026-12-16 |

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

# The figure and measured columns of the row of ID, as written ("" when it has no row).
proc shortfall::columns {id} {
    if {![::file exists [file]]} { return "" }
    foreach line [split [kuplet::slurp [file]] \n] {
        if {[row_id $line] ne $id} continue
        return [lrange [kuplet::md_cells $line] 1 2]
    }
    return ""
}

# Returns 1 when the list agrees with the measurement, 0 otherwise; prints one line either way.
# COLUMNS, when a check gives them, are the row's figure and measured columns as that check writes
# them from this run's measurement ({figure measured}): a listed row must say exactly that, so a
# figure of the list that is not the one measured fails (equality: one unit of the last digit is
# a difference), and a missed figure not listed prints the row to add.
proc shortfall::figure {id met what {columns {}}} {
    set listed [expr {$id in [ids]}]
    ::file mkdir [kuplet::build_root]
    set fh [open [seenfile] a]; puts $fh $id; close $fh
    set row ""
    if {[llength $columns] == 2} { set row " (row: | $id | [join $columns { | }] | [clock format [clock seconds] -format %Y-%m-%d] |)" }
    if {$met && !$listed}  { puts stderr "  met       $id: $what"; return 1 }
    if {!$met && $listed}  {
        if {[llength $columns] == 2} {
            set have [columns $id]
            if {$have ne $columns} {
                puts stderr "  FAIL      $id: $what -- SHORTFALLS.md says '[join $have { | }]', this run measured '[join $columns { | }]'$row"
                return 0
            }
        }
        puts stderr "  SHORTFALL $id: $what (listed)"; return 1
    }
    if {!$met && !$listed} { puts stderr "  FAIL      $id: $what -- not met and not in SHORTFALLS.md$row"; return 0 }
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
