# report_rows.tcl -- the delay rows and energy tables of a kit comparison report (reports/CELL.md)
# as the tests read and damage them (tests/libbench.tcl report, tests/faults.tcl report,
# tests/sense_case.tcl, tests/energy_case.tcl), so that their layout is known in one place:
#   | IN-OUT | edge | timing group | ours (ps) | kit cell | kit (ps) | ratio | bound |
# the timing group "positive_unate" or "negative_unate", or, for one of the two senses of an input
# that moves the output both ways, "SENSE, P=v ..." (its side-input states, several joined by " or ");
# under "## Energy per transition, CORNER (fJ)":
#   | transition | input | ours | KIT1 | KIT2 ... | kit sum | ratio |
#   | FROM->TO | PINS | fJ | fJ | fJ ... | fJ | ours / kit sum, or - (a kit sum taken for zero) |
#   | **mean** | | **fJ** | | ... | **fJ** | **ratio** |
# Sources tcl/kuplet.tcl's md_cells only; nothing of tcl/compare.tcl, which writes the rows.

namespace eval rrow {}

# Is CELLS (kuplet::md_cells of a line) a delay row?
proc rrow::is_delay {cells} {
    return [expr {[llength $cells] == 8 && [regexp {^\w+-\w+$} [lindex $cells 0]] && [lindex $cells 1] in {rise fall}
        && [string is double -strict [lindex $cells 3]]}]
}

# The delay rows of LINES: {index cells} each, in order.
proc rrow::delay_rows {lines} {
    set rows {}; set i 0
    foreach line $lines {
        set c [kuplet::md_cells $line]
        if {[is_delay $c]} { lappend rows [list $i $c] }
        incr i
    }
    return $rows
}

# The delay rows of the table of CORNER in LINES: those under the heading "## Delay, CORNER ..." up
# to the next "## " heading, {index cells} each (index into LINES). An error when LINES have no
# such heading.
proc rrow::corner_rows {lines corner} {
    set rows {}; set in 0; set found 0; set i 0
    foreach line $lines {
        if {[string match "## *" $line]} {
            set in [string match "## Delay, $corner *" $line]
            if {$in} { set found 1 }
        } elseif {$in} {
            set c [kuplet::md_cells $line]
            if {[is_delay $c]} { lappend rows [list $i $c] }
        }
        incr i
    }
    if {!$found} { return -code error "no '## Delay, $corner' table" }
    return $rows
}

# The sense of a row's timing group (its first word).
proc rrow::sense {cells} { return [lindex [split [lindex $cells 2] ,] 0] }

proc rrow::line {cells} { return "| [join $cells { | }] |" }

# The first two rows of ROWS (delay_rows) on consecutive lines with one arc and edge and two
# senses: {ia fa ib fb}, or "" when there are none.
proc rrow::sense_pair {rows} {
    foreach r $rows r2 [lrange $rows 1 end] {
        if {$r2 eq ""} break
        lassign $r ia fa; lassign $r2 ib fb
        if {$ib == $ia + 1 && [lrange $fa 0 1] eq [lrange $fb 0 1] && [sense $fa] ne [sense $fb]} { return [list $ia $fa $ib $fb] }
    }
    return ""
}

# The two rows FA and FB of one arc and edge as a comparison over both senses would give them:
# {worst merged}. worst: FA's row with ours and the kit's the greater of both (its group kept);
# merged: one row of the slower (ours) sense's group without side-input states, ours and the
# kit's the greater of both, the ratio made to agree.
proc rrow::worst_of_both {fa fb} {
    set slow [expr {[lindex $fa 3] >= [lindex $fb 3] ? $fa : $fb}]
    set ours [lindex $slow 3]; set kit [expr {max([lindex $fa 5], [lindex $fb 5])}]
    set w $fa; lset w 3 $ours; lset w 5 $kit; lset w 6 [format %.2f [expr {$ours / $kit}]]
    set m $w; lset m 2 [sense $slow]
    return [list $w $m]
}

# The energy table of CORNER in LINES (under "## Energy per transition, CORNER (fJ)", up to the next
# "## " heading), as a dict: kits (the kit cells of its columns, short names as written), rows
# ({index cells} per transition row, cells as numbers where numbers stand), mean ({index cells} of
# the mean row: ours, kit sum and ratio, the bold marks taken off). An error when LINES have no such
# table, its header is not the layout above, a row is not a transition with a number in every
# column, or the mean row is missing or comes twice.
proc rrow::energy_table {lines corner} {
    set in 0; set found 0; set i 0; set head ""; set rows {}; set mean ""
    foreach line $lines {
        if {[string match "## *" $line]} {
            set in [string match "## Energy per transition, $corner (fJ)" $line]
            if {$in} {
                if {$found} { return -code error "two '## Energy per transition, $corner' tables" }
                set found 1
            }
        } elseif {$in && [string match |* [string trim $line]]} {
            set c [kuplet::md_cells $line]
            if {$head eq ""} {
                if {[llength $c] < 6 || [lrange $c 0 2] ne {transition input ours} || [lrange $c end-1 end] ne {{kit sum} ratio}} {
                    return -code error "the $corner energy table's header is not 'transition | input | ours | KIT ... | kit sum | ratio': [string trim $line]"
                }
                set head $c
            } elseif {[regexp {^[-:| ]+$} [string trim $line]]} {
                # the rule under the header
            } elseif {[lindex [energy_cells $line] 0]} {
                if {$mean ne ""} { return -code error "two mean rows in the $corner energy table" }
                set m [lindex [energy_cells $line] 1]
                if {[llength $m] != [llength $head]} { return -code error "the $corner energy table's mean row has [llength $m] columns, its header [llength $head]" }
                foreach k {2 end-1 end} {
                    if {![string is double -strict [lindex $m $k]]} { return -code error "the $corner energy table's mean row: '[lindex $m $k]' is not a number" }
                }
                set mean [list $i $m]
            } else {
                if {[llength $c] != [llength $head]} { return -code error "$corner energy row '[string trim $line]' has [llength $c] columns, its header [llength $head]" }
                if {![regexp {^[01]+->[01]+$} [lindex $c 0]]} { return -code error "$corner energy row '[string trim $line]': '[lindex $c 0]' is not a transition (FROM->TO)" }
                foreach x [lrange $c 2 end-1] {
                    if {![string is double -strict $x]} { return -code error "$corner energy row [lindex $c 0]: '$x' is not a number" }
                }
                # the ratio: a number, or '-' where the report takes the kit sum for zero
                if {![string is double -strict [lindex $c end]] && [lindex $c end] ne "-"} { return -code error "$corner energy row [lindex $c 0]: ratio '[lindex $c end]' is neither a number nor '-'" }
                lappend rows [list $i $c]
            }
        }
        incr i
    }
    if {!$found} { return -code error "no '## Energy per transition, $corner (fJ)' table" }
    if {$head eq ""} { return -code error "the $corner energy table has no header" }
    if {$mean eq ""} { return -code error "the $corner energy table has no mean row" }
    return [dict create kits [lrange $head 3 end-2] rows $rows mean $mean]
}

# An energy table's row LINE as {mean cells}: mean 1 for the mean row, whose cells come with their
# bold marks taken off; energy_line writes them back.
proc rrow::energy_cells {line} {
    set c [kuplet::md_cells $line]
    if {[lindex $c 0] ne "**mean**"} { return [list 0 $c] }
    return [list 1 [lmap x $c { string trim $x * }]]
}

# CELLS as a table row again (the mean row's figures in bold, as written).
proc rrow::energy_line {cells {mean 0}} {
    if {$mean} { set cells [lmap x $cells { expr {$x eq "" ? "" : "**$x**"} }] }
    return [line $cells]
}
