# gds.tcl -- a GDSII stream read in plain Tcl, as far as a cell's boundary needs: the shapes of
# one layer/datatype in one structure, in nm. Sourced by tcl/charz.tcl (the area check).
#
#   gds::boundary FILE STRUCT LAYER DATATYPE -> {x1 y1 x2 y2}, nm: the bounding box of every
#       BOUNDARY and BOX of LAYER/DATATYPE placed in STRUCT itself (not in the structures it
#       references), e.g. 81 4 (areaid.standardc), which hd and Kuplet cells draw over the cell
#   gds::shapes FILE STRUCT LAYER DATATYPE   -> those shapes, each a list of x y points in nm
#
# Errors (a one-line message, for the caller's verdict): no file, not a stream (no HEADER first),
# a record running past the end or no ENDLIB (truncated), a database unit that is not a whole
# number of nm, no structure STRUCT, no shape of that layer in it.
#
# The stream (GDSII Stream Format, release 6): records of a 2-byte big-endian length (header
# included), a record type and a data type byte. 8-byte reals are excess-64 base-16: sign bit,
# 7-bit exponent, 56-bit mantissa m, value m / 2^56 x 16^(exponent - 64).

namespace eval gds {
    variable rec
    array set rec {
        0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR 0x06 STRNAME
        0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0a SREF 0x0b AREF 0x0c TEXT 0x0d LAYER
        0x0e DATATYPE 0x10 XY 0x11 ENDEL 0x2d BOX 0x2e BOXTYPE
    }
}

proc gds::fail {msg} { return -code error $msg }

# An 8-byte GDSII real.
proc gds::real8 {bytes} {
    binary scan $bytes Wu w
    set e [expr {(($w >> 56) & 0x7f) - 64}]
    set m [expr {$w & 0x00ffffffffffffff}]
    set v [expr {$m / double(1 << 56) * pow(16.0, $e)}]
    return [expr {($w >> 63) & 1 ? -$v : $v}]
}

# The records of FILE as a flat list of {type data}, type the record's name (or its hex code).
proc gds::records {file} {
    variable rec
    if {![file readable $file]} { fail "no GDS file $file" }
    set fh [open $file rb]; set s [read $fh]; close $fh
    set n [string length $s]
    set out {}; set pos 0; set ended 0
    while {$pos + 4 <= $n} {
        binary scan $s @${pos}Sucu len code
        if {$len < 4} { fail "$file: a record of length $len at byte $pos" }
        if {$pos + $len > $n} { fail "$file: truncated (a record of $len bytes at byte $pos, $n bytes in the file)" }
        set key [format 0x%02x $code]
        set type [expr {[info exists rec($key)] ? $rec($key) : $key}]
        if {$pos == 0 && $type ne "HEADER"} { fail "$file: not a GDSII stream (no HEADER record first)" }
        lappend out $type [string range $s [expr {$pos + 4}] [expr {$pos + $len - 1}]]
        incr pos $len
        if {$type eq "ENDLIB"} { set ended 1; break }
    }
    if {!$ended} { fail "$file: truncated (no ENDLIB record)" }
    return $out
}

# nm per database unit: the UNITS record's metres per unit, which must be a whole number of nm.
proc gds::nm_per_unit {file recs} {
    foreach {type data} $recs {
        if {$type ne "UNITS"} continue
        if {[string length $data] != 16} { fail "$file: a UNITS record of [string length $data] bytes" }
        set nm [expr {[real8 [string range $data 8 15]] * 1e9}]
        set k [expr {round($nm)}]
        if {$k < 1 || abs($nm - $k) > 1e-6} { fail "$file: a database unit of [format %g [expr {$nm * 1e-9}]] m, not a whole number of nm" }
        return $k
    }
    fail "$file: no UNITS record"
}

proc gds::shapes {file struct layer datatype} {
    set recs [records $file]
    set k [nm_per_unit $file $recs]
    set out {}; set found 0; set name ""; set el ""
    foreach {type data} $recs {
        switch -- $type {
            STRNAME {
                set name [string trimright $data \0]
                if {$name eq $struct} { set found 1 }
            }
            ENDSTR { set name "" }
            BOUNDARY - BOX { set el [dict create layer "" datatype "" xy {}] }
            LAYER { if {$el ne ""} { binary scan $data Su v; dict set el layer $v } }
            DATATYPE - BOXTYPE { if {$el ne ""} { binary scan $data Su v; dict set el datatype $v } }
            XY { if {$el ne ""} { binary scan $data I* v; dict set el xy [lmap c $v {expr {$c * $k}}] } }
            ENDEL {
                if {$el ne "" && $name eq $struct && [dict get $el layer] == $layer && [dict get $el datatype] == $datatype} {
                    lappend out [dict get $el xy]
                }
                set el ""
            }
        }
    }
    if {!$found} { fail "$file: no structure $struct" }
    return $out
}

proc gds::boundary {file struct layer datatype} {
    set shapes [shapes $file $struct $layer $datatype]
    if {![llength $shapes]} { fail "$file: no $layer/$datatype shape in $struct" }
    set xs {}; set ys {}
    foreach pts $shapes {
        if {[llength $pts] < 2 || [llength $pts] % 2} { fail "$file: a $layer/$datatype shape in $struct with [llength $pts] coordinates" }
        foreach {x y} $pts { lappend xs $x; lappend ys $y }
    }
    set xs [lsort -integer $xs]; set ys [lsort -integer $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}
