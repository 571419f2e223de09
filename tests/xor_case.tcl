#!/usr/bin/env tclsh
# xor_case.tcl -- the kit-copy check (scripts/xor_vs_kit.py, the XOR step) on the case from outside,
# shared/cases/c-xor-padded (tests/fixtures/c-xor-padded): a kit cell copied into a cell one site
# wider is a copy of it.
#
#   tclsh tests/xor_case.tcl CASE.md
#       for each kit cell of the case's table, its copy built as the case builds it
#       (tests/kit_padded.py: every shape of every layer, the boundary one site wider) with the
#       empty site at the right and at the left: the widths are the case's, and the check, run as
#       the XOR step runs it on a GDS file, exits 1 calling it A COPY of that kit cell, nearest at
#       0.0000 on diff, poly, li1 and met1, placed where the copy put it (x +0.460 with the site at
#       the left); the control (no site added) likewise at its own place. Every cell of the library,
#       its GDS view: exit 0, not a copy. The check as it was before this case, comparing only kit
#       cells of the cell's own size (a deliberate test bug patched into a copy of the script,
#       build/xor_case/NAME/same_size/xor_vs_kit.py), must fail each padded copy's terms.
#   A missing case file, or one that does not read, fails (job case/xor-padded/nocase).
# Verdict: STEP case xor-padded PASS|FAIL <secs>s <detail>.
source [file join [file dirname [info script]] .. tcl flow.tcl]
source [file join [kuplet::root] tests tally.tcl]
set flow::cell xor-padded
set flow::step case

# The case's table: [{kitcell width padded}], the full kit cell names.
proc read_case {file} {
    if {![file readable $file]} { return -code error "no case file [kuplet::rel $file]" }
    lassign [kuplet::md_table [kuplet::slurp $file] "kit cell"] head table
    if {[lrange $head 0 3] ne {{kit cell} width {padded width} expected}} { return -code error "no table | kit cell | width | padded width | expected | ... |" }
    set rows {}
    foreach c $table {
        lassign $c kc w p want
        if {![regexp {^sky130_fd_sc_hd__(\w+)$} $kc -> short]} { return -code error "'$kc' is not a kit cell (sky130_fd_sc_hd__NAME)" }
        if {![string is double -strict $w] || ![string is double -strict $p]} { return -code error "$kc: '$w', '$p' are not widths" }
        if {$want ne "a copy of $short"} { return -code error "$kc: expected '$want', not 'a copy of $short'" }
        lappend rows [list $kc $w $p]
    }
    if {![llength $rows]} { return -code error "no row" }
    return $rows
}

# The check (SCRIPT, the product's by default) on GDS cell NAME, as the XOR step runs it: {exit line}.
proc check {gds name {script ""}} {
    if {$script eq ""} { set script [file join [kuplet::root] scripts xor_vs_kit.py] }
    set rc [catch {exec [flow::python] $script $gds $name 2>@1} out]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    set line [lindex [split [string trim [regsub {\n?child process exited abnormally$} $out ""]] \n] end]
    puts stderr "  $line"
    return [list $code $line]
}

# A copy of the check in DIR comparing only kit cells of the cell's own size, as it did before this
# case: its path.
proc same_size_copy {dir} {
    set text [kuplet::slurp [file join [kuplet::root] scripts xor_vs_kit.py]]
    set old "        grid = on_grid(frame, kw, kh)\n        if not grid:\n"
    set new "        grid = on_grid(frame, kw, kh)\n        if not grid or (kw, kh) != (frame.width(), frame.height()):\n"
    if {[regexp -all -- [kuplet::re_quote $old] $text] != 1} { flow::verdict 0 "scripts/xor_vs_kit.py: the same-size patch does not find its line once" }
    file mkdir [file join $dir same_size]
    set path [file join $dir same_size xor_vs_kit.py]
    kuplet::write_atomic $path "# DELIBERATE TEST BUG (tests/xor_case.tcl), in this copy only: kit cells of another size than the cell are skipped.\n[string map [list $old $new] $text]"
    return $path
}

# A copy of kit cell KC, SITES added at SIDE (tests/kit_padded.py): {gds name width padded}.
proc padded {dir kc sites side} {
    set gds [file join $dir [string map {sky130_fd_sc_hd__ ""} $kc].$sites.$side.gds]
    if {[catch {exec [flow::python] [file join [kuplet::root] tests kit_padded.py] $kc $sites $side $gds 2>@1} out]} {
        flow::verdict 0 "tests/kit_padded.py $kc $sites $side: [lindex [split [string trim $out] \n] end]"
    }
    lassign [split [string trim $out] \n] sizes name
    if {![regexp {width ([0-9.]+) padded ([0-9.]+)$} $sizes -> w p]} { flow::verdict 0 "tests/kit_padded.py $kc: no widths in '$sizes'" }
    return [list $gds $name $w $p]
}

# Judged a copy of KC, nearest at 0 on every layer, at placement AT ("N" or "N, x +0.460"): 1
# when one of these terms fails; expected to fail when WANT_FAIL.
proc copy_of {what kc at code line {want_fail 0}} {
    set re "nearest [kuplet::re_quote $kc] \\((\[^)\]*)\\) differs by diff (\\S+) poly (\\S+) li1 (\\S+) met1 (\\S+);"
    set near [regexp $re $line -> p d po l m]
    set listed [expr {[regexp {A COPY of ([^(]+) \(} $line -> copies] && $kc in [split [string map {", " " "} [string trim $copies]]]}]
    set bad [expr {$code != 1 || !$listed || !$near || $p ne $at || "$d $po $l $m" ne "0.0000 0.0000 0.0000 0.0000"}]
    expect "$what: exit $code, [expr {$listed ? "a copy" : "not a copy"}] of $kc, nearest [expr {$near ? "$kc ($p) at $d $po $l $m" : "not $kc"}]; it must be a copy, nearest $kc ($at) at 0.0000 on each layer" $want_fail $bad
}

proc case {file} {
    kuplet::require_kit
    if {[catch {read_case $file} rows]} { flow::verdict 0 "[kuplet::rel $file]: $rows" }
    set dir [file join [kuplet::build_root] xor_case [file rootname [file tail $file]]]
    file delete -force $dir; file mkdir $dir
    set same [same_size_copy $dir]
    foreach r $rows {
        lassign $r kc w p
        # the control: the kit cell as it is, at its own place
        lassign [padded $dir $kc 0 right] gds name gw
        expect "$kc: width $gw, the case's $w" 0 [expr {abs($gw - $w) > 0.0005}]
        copy_of "$kc as it is" $kc N {*}[check $gds $name]
        foreach side {right left} at {N {N, x +0.460}} {
            lassign [padded $dir $kc 1 $side] gds name gw gp
            expect "$kc, the empty site at the $side: width $gp, the case's padded width $p" 0 [expr {abs($gp - $p) > 0.0005}]
            copy_of "$kc, the empty site at the $side" $kc $at {*}[check $gds $name]
            copy_of "$kc, the empty site at the $side, by the check comparing kit cells of its size only" $kc $at {*}[check $gds $name $same] 1
        }
    }
    # the library's cells are not copies
    foreach cell [kuplet::cells] {
        set name [flow::name $cell]
        set gds [flow::views gds $name.gds]
        if {![file exists $gds]} { flow::verdict 0 "no [kuplet::rel $gds] (run: tclsh tcl/flow.tcl gds $cell)" }
        lassign [check $gds $name] code line
        set m [expr {[regexp {nearest (\S+) \(([^)]*)\) differs by diff (\S+) poly (\S+) li1 (\S+)} $line -> k at d po l] ? "nearest $k ($at) diff $d poly $po li1 $l" : "no nearest kit cell"}]
        expect "$name: exit $code, $m, not a copy" 0 [expr {$code != 0 || ![string match "*: not a copy (*" $line]}]
    }
    done "[llength $rows] kit cells of [kuplet::rel $file], each as it is and with one empty site at either side (and through the check comparing kit cells of its size only); [llength [kuplet::cells]] library cells"
}

if {[llength $argv] != 1} { kuplet::die "usage: tclsh tests/xor_case.tcl CASE.md" }
set arg [lindex $argv 0]
# named by the case file: case/xor-padded and its nocase run at once
set flow::report [file join [kuplet::build_root] xor_case case_[file rootname [file tail $arg]].rpt]
case [file normalize $arg]
