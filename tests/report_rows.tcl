# report_rows.tcl -- the delay rows of a kit comparison report (reports/CELL.md) as the tests read
# and damage them (tests/libbench.tcl report, tests/faults.tcl report, tests/sense_case.tcl), so
# that the row's layout is known in one place:
#   | IN-OUT | edge | timing group | ours (ps) | kit cell | kit (ps) | ratio | bound |
# the timing group "positive_unate" or "negative_unate", or, for one of the two senses of an input
# that moves the output both ways, "SENSE, P=v ..." (its side-input states, several joined by " or ").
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
