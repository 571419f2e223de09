# DELIBERATE TEST DAMAGE: these procedures change the port order of a COPY of a cell's schematic
# netlist or layout, so that LVS can be shown to catch it (tests/faults.tcl lvs-portorder,
# tests/portorder_case.tcl). The product never sources this file.
namespace eval port_damage {}

# The SPICE netlist SRC written to DST (SRC itself too) with the .subckt line of TOP replaced by
# LINE. An error when SRC has not exactly one such line (on one line: the built netlists have no
# continuation).
proc port_damage::subckt_line {src dst top line} {
    set text [kuplet::slurp $src]
    set re "^\\.subckt [string map {. \\.} $top] .*$"
    set n [llength [regexp -all -inline -line $re $text]]
    if {$n != 1} { return -code error "$n .subckt lines of $top on one line in [file tail $src], not one" }
    kuplet::write_atomic $dst [regsub -line $re $text [string map {\\ \\\\ & \\&} $line]]
}

# The port indices of pins P and Q exchanged in the .mag file MAG: each label of P gets the index
# of Q's port line and each of Q's that of P's (layer, box, name and the rest of the port line stay),
# so Magic's extraction lists Q where P was on the subcircuit line and P where Q was. An error when
# a pin has no port label, or labels of two indices.
proc port_damage::swap_indices {mag p q} {
    set lines [split [kuplet::slurp $mag] \n]
    # the port line after each label of P or Q: its index, the same for every label of the pin
    set idx [dict create]
    set pin ""
    foreach line $lines {
        if {[regexp {^flabel .* (\S+)$} $line -> pin]} continue
        if {$pin in [list $p $q] && [regexp {^port (\d+) } $line -> n]} {
            if {[dict exists $idx $pin] && [dict get $idx $pin] != $n} { return -code error "pin $pin has labels of port [dict get $idx $pin] and $n in [file tail $mag]" }
            dict set idx $pin $n
        }
        set pin ""
    }
    foreach v [list $p $q] { if {![dict exists $idx $v]} { return -code error "pin $v has no port label in [file tail $mag]" } }
    set to [dict create $p [dict get $idx $q] $q [dict get $idx $p]]
    set out {}; set pin ""
    foreach line $lines {
        if {$pin in [list $p $q] && [regexp {^port \d+ (.*)$} $line -> rest]} { set line "port [dict get $to $pin] $rest" }
        set pin ""
        regexp {^flabel .* (\S+)$} $line -> pin
        lappend out $line
    }
    kuplet::write_atomic $mag [join $out \n]
}
