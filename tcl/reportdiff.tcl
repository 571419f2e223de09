# reportdiff.tcl -- a committed generated text (a report of reports/, the README's figures) against
# the text made afresh, each difference named by its section and row.
#
#   reportdiff::differences COMMITTED FRESH ?SKIP?
#       COMMITTED and FRESH are texts. Returns one line per difference ("" when the texts are equal
#       but for the sections whose heading matches a glob pattern of SKIP), e.g.
#         Delay, tt (25C, 1.80 V), row A-X fall: committed '| A-X | fall | 172.8 | ...', fresh '| A-X | fall | 272.8 | ...'
#       A section is a markdown heading ("#" lines) and the lines under it; a row of a table is
#       named by its first two cells. The limit is equality: a figure moved by one unit of its last
#       printed digit differs.
#   reportdiff::summary DIFFS   -> "in N place(s): FIRST (+M more)", for a verdict line
#   reportdiff::sections TEXT   -> list of {heading lines} in order ("" for the lines before the first)

namespace eval reportdiff {}

proc reportdiff::sections {text} {
    set out {}; set head ""; set lines {}
    foreach line [split $text \n] {
        if {[regexp {^#+\s+(.*)$} $line -> h]} {
            lappend out [list $head $lines]
            set head [string trim $h]; set lines {}
            continue
        }
        lappend lines $line
    }
    lappend out [list $head $lines]
    return $out
}

# The name of a line of a section: a table row by its first two cells, any other line by its
# first words.
proc reportdiff::rowname {line} {
    if {[string match "|*" $line]} {
        return "row [join [lrange [kuplet::md_cells $line] 0 1] { }]"
    }
    set w [lrange [split [string trim $line]] 0 3]
    return "line '[join $w { }]...'"
}

# Longest common subsequence of two lists of lines: the pairs of indices kept.
proc reportdiff::lcs {a b} {
    set n [llength $a]; set m [llength $b]
    # L(i,j): the LCS length of a[i..] and b[j..]
    for {set i $n} {$i >= 0} {incr i -1} {
        for {set j $m} {$j >= 0} {incr j -1} {
            if {$i == $n || $j == $m} { set L($i,$j) 0 } elseif {[lindex $a $i] eq [lindex $b $j]} {
                set L($i,$j) [expr {$L([expr {$i + 1}],[expr {$j + 1}]) + 1}]
            } else {
                set L($i,$j) [expr {max($L([expr {$i + 1}],$j), $L($i,[expr {$j + 1}]))}]
            }
        }
    }
    set pairs {}; set i 0; set j 0
    while {$i < $n && $j < $m} {
        if {[lindex $a $i] eq [lindex $b $j]} { lappend pairs [list $i $j]; incr i; incr j
        } elseif {$L([expr {$i + 1}],$j) >= $L($i,[expr {$j + 1}])} { incr i } else { incr j }
    }
    return $pairs
}

proc reportdiff::short {line} {
    return [expr {[string length $line] > 140 ? "[string range $line 0 136]..." : $line}]
}

# The differences of one section's lines: runs of lines between the common ones, paired in order
# (a changed row), or left alone (a row only in one of them).
proc reportdiff::section_diff {head a b} {
    set where [expr {$head eq "" ? "(before the first heading)" : $head}]
    set out {}
    set pairs [concat [lcs $a $b] [list [list [llength $a] [llength $b]]]]
    set i 0; set j 0
    foreach p $pairs {
        lassign $p pi pj
        set ra [lrange $a $i [expr {$pi - 1}]]; set rb [lrange $b $j [expr {$pj - 1}]]
        for {set k 0} {$k < max([llength $ra], [llength $rb])} {incr k} {
            set x [lindex $ra $k]; set y [lindex $rb $k]
            if {$k < [llength $ra] && $k < [llength $rb]} {
                lappend out "$where, [rowname $x]: committed '[short $x]', fresh '[short $y]'"
            } elseif {$k < [llength $ra]} {
                lappend out "$where, [rowname $x]: only in the committed text: '[short $x]'"
            } else {
                lappend out "$where, [rowname $y]: missing from the committed text (fresh '[short $y]')"
            }
        }
        set i [expr {$pi + 1}]; set j [expr {$pj + 1}]
    }
    return $out
}

proc reportdiff::differences {committed fresh {skip {}}} {
    set keep [list apply {{skip secs} {
        lmap s $secs {
            set h [lindex $s 0]; set drop 0
            foreach p $skip { if {[string match $p $h]} { set drop 1 } }
            if {$drop} continue
            set s
        }
    }} $skip]
    set ca [{*}$keep [sections $committed]]; set fb [{*}$keep [sections $fresh]]
    set heads_a [lmap s $ca {lindex $s 0}]; set heads_b [lmap s $fb {lindex $s 0}]
    set out {}
    foreach s $ca {
        lassign $s h lines
        set k [lsearch -exact $heads_b $h]
        if {$k < 0} { lappend out "section '$h': only in the committed text"; continue }
        lappend out {*}[section_diff $h $lines [lindex $fb $k 1]]
    }
    foreach s $fb {
        if {[lindex $s 0] ni $heads_a} { lappend out "section '[lindex $s 0]': missing from the committed text" }
    }
    if {![llength $out] && $heads_a ne $heads_b} { lappend out "the sections are in another order: committed [join $heads_a { / }], fresh [join $heads_b { / }]" }
    return $out
}

proc reportdiff::summary {diffs} {
    return "in [llength $diffs] place(s): [lindex $diffs 0][expr {[llength $diffs] > 1 ? " (+[expr {[llength $diffs] - 1}] more)" : ""}]"
}
