#!/usr/bin/env tclsh
# docfigures.tcl -- where a committed document may state a figure:
#   tclsh tcl/docfigures.tcl check [DOC=FILE ...]
# checks every document (below), DOC read from FILE (a copy) instead of the repository's file
# (DOC=- leaves DOC out, which fails: every document must be read).
# The documents: every markdown file of the repository (kuplet::text_files: git's list, committed
# and new) but reports/ (written by the tools and compared
# with the run: tcl/compare.tcl recheck, tcl/size.tcl --check and --eval) and tests/fixtures/
# (cases from outside, copied unchanged); README.md, SHORTFALLS.md and cells/CELL/NOTES.md of every
# cell of the library must be among them.
# A figure is a number in digits with the unit of something measured (a ratio 'x', a time, a
# capacitance, an energy, a voltage, a current, a power, '%', a length or area, sites, devices,
# 'per site', evaluations, CPU- or job-seconds, minutes, a temperature 'C', a frequency) or a count
# 'N of N'. A figure written in words is not found. A figure may stand only
#   1. in a figures block that tcl/readme.tcl writes for that document from the reports and that
#      make test compares with them (README.md: readme::begin; a cell's notes: readme::notes_begin;
#      to '<!-- end of figures -->');
#   2. in a past measurement: from a line
#        *Past measurement, DATE, recorded in commit HASH: WHAT. make test does not measure it again.*
#      to the next heading, the document's figures block or '<!-- end of past measurement -->'. HASH must be a commit of this
#      repository's history (an ancestor of HEAD) that changed the document, DATE a date no later
#      than that commit's, WHAT at least three words saying what was measured;
#   3. between '<!-- conditions: WHY -->' and '<!-- end of conditions -->': limits, bench settings,
#      the kit's own figures and the planted cases of the checks, which are not measurements of a
#      built cell;
#   4. in SHORTFALLS.md, a row CELL/area or CELL/delay/... of a cell of the library: the kit
#      comparison writes its figure and measured columns and compares them with the run
#      (tcl/compare.tcl recheck); and a row brief/PART whose figure column is brief.tcl's words
#      of that part, letter for letter (the brief's requirement of a part, not a measurement).
# Anything else fails, naming the document, the line and the figure; so does a marker that does not
# read (a garbled past measurement, an unknown commit, a region not closed, one inside another),
# a figures block tcl/readme.tcl does not write, a missing document, or a git that cannot answer.
# Verdict: STEP docfigures documents PASS|FAIL <secs>s <detail>.
# readme.tcl brings flow.tcl; brief.tcl brings shortfall.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here readme.tcl]
source [file join $here brief.tcl]

namespace eval docfig {
    variable unit {(?:x|[fpnum]?s|min|[afpn]F|[fpn]J|[mu]?V|[munp]A|[munp]W|[nmu]m2?|sites?|devices?|per site|evaluations?|CPU-s|job-s|C|[kMG]?Hz)}
    # a number not inside a name (sky130A, tt_025C, met1.4), then its unit; or a count N of N
    variable figure "(?:^|\[^A-Za-z0-9_.\])(\[-+\]?\[0-9\]+(?:\\.\[0-9\]+)?(?:\\s?${unit}\\M|\\s?%| of (?:the )?\[0-9\]+\\M))"
    variable past_re {^\*Past measurement, ([0-9]{4}-[0-9]{2}-[0-9]{2}), recorded in commit ([0-9a-f]{7,40}): (.+)\. make test does not measure it again\.\*$}
    variable cond_re {^<!-- conditions: (.*\S.*) -->$}
    variable commits {}
}

# The figures of one line of text, in order.
proc docfig::figures {line} {
    variable figure
    return [lmap {- f} [regexp -all -inline $figure $line] {string trim $f}]
}

# Why the past-measurement marker on document DOC says no, or "" when it holds: the commit is in
# this repository's history, changed DOC, and is not older than the date.
proc docfig::past_problem {date hash what doc} {
    variable commits
    if {[catch {clock scan $date -format %Y-%m-%d -gmt 1} t] || [clock format $t -format %Y-%m-%d -gmt 1] ne $date} { return "'$date' is not a date" }
    if {[llength [regexp -all -inline {\S+} $what]] < 3} { return "'$what' does not say what was measured" }
    if {![dict exists $commits $hash]} {
        set root [kuplet::root]
        if {[catch {exec git -C $root rev-parse --verify --quiet "$hash^{commit}"} full]} {
            dict set commits $hash [list "" "commit $hash is not in this repository's history (git: [string trim $full])"]
        } elseif {[catch {exec git -C $root merge-base --is-ancestor $full HEAD} err]} {
            dict set commits $hash [list "" "commit $hash is not an ancestor of HEAD"]
        } elseif {[catch {exec git -C $root show -s --format=%cd --date=format:%Y-%m-%d $full} cdate] || [catch {exec git -C $root diff-tree --no-commit-id --name-only -r --root $full} changed]} {
            dict set commits $hash [list "" "git cannot read commit $hash"]
        } else {
            dict set commits $hash [list [list $cdate [split $changed \n]] ""]
        }
    }
    lassign [dict get $commits $hash] info why
    if {$why ne ""} { return $why }
    lassign $info cdate changed
    if {$doc ni $changed} { return "commit $hash did not change $doc" }
    if {$date > $cdate} { return "measured $date, after commit $hash ($cdate) recorded it" }
    return ""
}

# The problems of the text TEXT of document DOC (its path in the repository): a list of
# "DOC:LINE: why".
proc docfig::problems {text doc} {
    variable past_re; variable cond_re
    set cells [kuplet::cells]
    set begin ""
    if {$doc eq "README.md"} { set begin $readme::begin }
    if {[regexp {^cells/([^/]+)/NOTES.md$} $doc -> c] && $c in $cells} { set begin [readme::notes_begin $c] }
    set brief {}
    if {$doc eq "SHORTFALLS.md"} { foreach p [brief::parts] { dict set brief brief/[dict get $p id] [dict get $p what] } }
    set out {}; set region ""; set opened 0; set n 0
    foreach line [split $text \n] {
        incr n
        set at "$doc:$n"
        if {$region eq "figures"} {
            if {$line eq $readme::end} { set region "" }
            continue
        }
        if {[string match "<!-- figures*" $line]} {
            if {$begin eq "" || $line ne $begin} {
                lappend out "$at: a figures block that tcl/readme.tcl does not write here"
            } elseif {$region eq "conditions"} {
                lappend out "$at: a figures block begun inside a $region region (line $opened)"
            } else {
                # the block ends a past measurement before it
                set region figures; set opened $n
            }
            continue
        }
        if {$line eq $readme::end} { lappend out "$at: the end of a figures block that did not begin"; continue }
        if {[string match "<!-- conditions*" $line]} {
            if {![regexp $cond_re $line]} { lappend out "$at: a conditions marker that does not read ('<!-- conditions: WHY -->')" } elseif {$region ne ""} { lappend out "$at: conditions begun inside a $region region (line $opened)" } else { set region conditions; set opened $n }
            continue
        }
        if {$line eq "<!-- end of conditions -->"} {
            if {$region eq "conditions"} { set region "" } else { lappend out "$at: the end of conditions that did not begin" }
            continue
        }
        if {$line eq "<!-- end of past measurement -->"} {
            if {$region eq "past"} { set region "" } else { lappend out "$at: the end of a past measurement that did not begin" }
            continue
        }
        # a heading ends a past measurement, and is itself read for figures
        if {[regexp {^#{1,6}\s} $line] && $region eq "past"} { set region "" }
        if {[string match "\\*Past measurement*" $line]} {
            if {![regexp $past_re $line -> date hash what]} {
                lappend out "$at: a past-measurement marker that does not read ('*Past measurement, DATE, recorded in commit HASH: WHAT. make test does not measure it again.*')"
            } elseif {$region ne ""} {
                lappend out "$at: a past measurement begun inside a $region region (line $opened)"
            } else {
                set why [past_problem $date $hash $what $doc]
                if {$why ne ""} { lappend out "$at: past measurement: $why" } else { set region past; set opened $n }
            }
            continue
        }
        if {$region in {conditions past}} continue
        if {$doc eq "SHORTFALLS.md"} {
            set id [shortfall::row_id $line]
            if {[regexp {^([^/]+)/(area|delay/\S+)$} $id -> c] && $c in $cells} continue
            if {[dict exists $brief $id] && [lindex [kuplet::md_cells $line] 1] eq [dict get $brief $id]} continue
        }
        set fs [figures $line]
        if {[llength $fs]} {
            lappend out "$at: [join [lmap f $fs {string cat "'$f'"}] {, }] stated outside a figures block made from the reports, not marked as a past measurement or as conditions"
        }
    }
    if {$region in {figures conditions}} { lappend out "$doc:$opened: a $region region that does not end" }
    # in the order of their lines
    return [lsort -command {apply {{a b} {expr {[lindex [split $a :] 1] - [lindex [split $b :] 1]}}}} $out]
}

# The documents: their paths in the repository, in order.
proc docfig::documents {} {
    set docs {}
    foreach f [kuplet::text_files] {
        set p [kuplet::rel $f]
        if {![string match *.md $p] || [string match reports/* $p] || [string match tests/fixtures/* $p]} continue
        lappend docs $p
    }
    foreach p [list README.md SHORTFALLS.md {*}[lmap c [kuplet::cells] {string cat cells/$c/NOTES.md}]] {
        if {$p ni $docs} { flow::verdict 0 "$p is not among the documents (missing, or not committed)" }
    }
    return $docs
}

# Checks PAIRS, {document file} each: every document of DOCS (docfig::documents) once, each read
# from its file.
proc docfig::run {docs pairs} {
    set given [lmap p $pairs {lindex $p 0}]
    foreach d $docs { if {$d ni $given} { flow::verdict 0 "$d is not given (every document: [join $docs {, }])" } }
    foreach d $given { if {$d ni $docs} { flow::verdict 0 "$d is not one of the documents ([join $docs {, }])" } }
    set fails {}
    foreach pair $pairs {
        lassign $pair doc file
        if {![file isfile $file] || ![file readable $file]} { lappend fails "$doc: cannot read [kuplet::rel $file]"; continue }
        foreach p [problems [kuplet::slurp $file] $doc] { flow::note $p; lappend fails $p }
    }
    if {[llength $fails]} {
        flow::verdict 0 "[llength $fails] problem(s): [join [lrange $fails 0 4] {; }][expr {[llength $fails] > 5 ? "; ..." : ""}]"
    }
    flow::verdict 1 "every figure of [llength $pairs] document(s) ([join $given {, }]) stands in a block made from the reports, a past measurement with its commit, conditions, or a compared row of SHORTFALLS.md"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tcl/docfigures.tcl check \[DOC=FILE ...\]"
    if {[lindex $argv 0] ne "check"} { kuplet::die $usage }
    set flow::step docfigures; set flow::cell documents
    set flow::report [file join [kuplet::build_root] docfigures.rpt]
    # DOC=FILE reads the document DOC from FILE (a copy); the others from the repository
    set from {}
    foreach a [lrange $argv 1 end] {
        if {![regexp {^([^=]+)=(.+)$} $a -> doc file]} { kuplet::die $usage }
        dict set from $doc $file
    }
    # every document from the repository but those given; one given as "-" is left out, and one
    # given that is not a document stays in (docfig::run fails on both)
    set docs [docfig::documents]
    foreach doc $docs { if {![dict exists $from $doc]} { dict set from $doc [file join [kuplet::root] $doc] } }
    docfig::run $docs [lmap {doc file} $from {expr {$file eq "-" ? [continue] : [list $doc [file normalize $file]]}}]
}
