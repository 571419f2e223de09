# kuplet.tcl -- the Kuplet procedure library: everything the tool steps share.
# Sourced by tclsh, Magic, netgen and xschem (all Tcl 8.6), so it uses plain Tcl only.
#
#   kuplet::root                 repository root
#   kuplet::die MSG              one-line error on stderr, exit 2
#   kuplet::log MSG              progress line on stderr ("[kuplet] ...")
#   kuplet::require_kit          checks PDK_ROOT/PDK; prints "nokit" and dies when absent
#   kuplet::cell_dir CELL        cells/CELL, dies on an unknown cell
#   kuplet::sizing CELL          reads cells/CELL/sizing.tsv -> dict dev -> {type W L nf model}
#   kuplet::w DEV / kuplet::model DEV   lookups after kuplet::load_sizing CELL

namespace eval kuplet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable prefix kuplet__
    # device minimums of the library template (DEVELOPERS.md): nfet W >= 0.36, pfet_hvt W >= 0.42, L = 0.15
    variable wmin [dict create nfet 0.36 pfet 0.42]
    variable lonly 0.15
    variable size [dict create]
}

proc kuplet::root {} { variable root; return $root }

# Output roots and the sizing table, each replaceable by an environment variable for one run.
# Tests point KUPLET_BUILD and KUPLET_VIEWS at scratch folders, so a run on a damaged or malformed
# input never touches the library's own views; KUPLET_SIZING feeds a bad table (tests/cases).
proc kuplet::env_or {var default} {
    if {[info exists ::env($var)] && $::env($var) ne ""} { return [file normalize $::env($var)] }
    return $default
}
proc kuplet::build_root {} { return [env_or KUPLET_BUILD [file join [root] build]] }
proc kuplet::views_root {} { return [env_or KUPLET_VIEWS [file join [root] views]] }
proc kuplet::sizing_file {cell} { return [env_or KUPLET_SIZING [file join [cell_dir $cell] sizing.tsv]] }

proc kuplet::die {msg} {
    puts stderr "kuplet: error: $msg"
    flush stderr
    exit 2
}

proc kuplet::log {msg} {
    puts stderr "\[kuplet\] $msg"
    flush stderr
}

# A test of an unknown kit calls it nokit: every step that needs the kit calls this first.
proc kuplet::require_kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        puts stderr "nokit: PDK_ROOT is not set"; exit 3
    }
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    if {$pdk ne "sky130A"} { puts stderr "nokit: PDK=$pdk, Kuplet is built for sky130A only"; exit 3 }
    foreach f [list libs.tech/magic/sky130A.magicrc libs.tech/netgen/sky130A_setup.tcl \
                   libs.tech/combined/sky130.lib.spice libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef] {
        if {![file exists [file join $::env(PDK_ROOT) $pdk $f]]} {
            puts stderr "nokit: $::env(PDK_ROOT)/$pdk/$f is missing"; exit 3
        }
    }
    return [file join $::env(PDK_ROOT) $pdk]
}

proc kuplet::cells {} {
    set out {}
    foreach d [lsort [glob -nocomplain -type d [file join [root] cells *]]] {
        if {[file exists [file join $d sizing.tsv]]} { lappend out [file tail $d] }
    }
    return $out
}

proc kuplet::cell_dir {cell} {
    set d [file join [root] cells $cell]
    if {![file isdirectory $d]} {
        die "no cell named '$cell' (cells are: [join [cells] {, }])"
    }
    return $d
}

proc kuplet::isnum {s} { return [expr {[string is double -strict $s] && $s > -1e30}] }

# Sizing table: one row per device, whitespace separated, '#' starts a comment.
#   device  type  W     L     nf
#   MNA     nfet  0.36  0.15  1
# W is the width of one finger in um; the schematic and the painter both read it from here.
proc kuplet::read_sizing {file} {
    variable wmin; variable lonly
    if {![file readable $file]} { die "$file: sizing table not found" }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set out [dict create]; set n 0; set header 0
    foreach line $lines {
        incr n
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {!$header} {
            if {$f ne {device type W L nf}} {
                die "$file:$n: header must be 'device type W L nf', found '[join $f { }]'"
            }
            set header 1; continue
        }
        if {[llength $f] != 5} {
            die "$file:$n: expected 5 columns (device type W L nf), found [llength $f]: '$line'"
        }
        lassign $f dev type w l nf
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $dev]} { die "$file:$n: bad device name '$dev'" }
        if {[dict exists $out $dev]} { die "$file:$n: device $dev appears twice" }
        if {![dict exists $wmin $type]} { die "$file:$n: $dev: type '$type' is not nfet or pfet" }
        if {![isnum $w]} { die "$file:$n: $dev: W '$w' is not a number" }
        if {![isnum $l]} { die "$file:$n: $dev: L '$l' is not a number" }
        if {![string is integer -strict $nf] || $nf < 1} { die "$file:$n: $dev: nf '$nf' is not a positive integer" }
        set min [dict get $wmin $type]
        if {$w < $min - 1e-9} { die "$file:$n: $dev: W $w is below the $type minimum $min" }
        if {abs($l - $lonly) > 1e-9} { die "$file:$n: $dev: L $l is not the library's L $lonly" }
        # 5 nm manufacturing grid
        if {abs(round($w * 200) - $w * 200) > 1e-6} { die "$file:$n: $dev: W $w is off the 0.005 um grid" }
        # stdcell nfet below 0.42 extracts as special_nfet_01v8 (TOOLNOTES trap 2)
        if {$type eq "nfet"} {
            set model [expr {$w < 0.42 - 1e-9 ? "special_nfet_01v8" : "nfet_01v8"}]
        } else {
            set model pfet_01v8_hvt
        }
        dict set out $dev [dict create type $type W [format %.3f $w] L [format %.2f $l] nf $nf model $model]
    }
    if {!$header} { die "$file: empty sizing table" }
    if {[dict size $out] == 0} { die "$file: no devices" }
    return $out
}

proc kuplet::load_sizing {cell} {
    variable size
    set size [read_sizing [sizing_file $cell]]
    return $size
}

proc kuplet::dev {dev key} {
    variable size
    if {![dict exists $size $dev]} { die "device $dev is not in the sizing table" }
    return [dict get $size $dev $key]
}
proc kuplet::w {dev} { return [dev $dev W] }
proc kuplet::model {dev} { return [dev $dev model] }
proc kuplet::nf {dev} { return [dev $dev nf] }

# Write a file atomically: nothing half-written is ever left at PATH.
proc kuplet::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $tmp $path
}

proc kuplet::slurp {path} {
    set fh [open $path]; set t [read $fh]; close $fh; return $t
}

# Cell metadata (pins, function) lives in cells/CELL/cell.tcl as a dict named 'cell'.
proc kuplet::cellinfo {cell} {
    set f [file join [cell_dir $cell] cell.tcl]
    if {![file exists $f]} { die "$f missing" }
    set cellspec {}
    source $f
    return $cellspec
}
