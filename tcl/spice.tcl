# spice.tcl -- run ngspice from Tcl: one batch session per deck, measures parsed from its log.
# Used by simulation, characterization and the kit comparison; one thread per run.
#
#   spice::corner NAME          -> dict lib, temp, vdd for tt / ss
#   spice::header CORNER        -> deck lines that load the combined models once
#   spice::spiceinit DIR        -> .spiceinit with one thread per run
#   spice::measures LOG         -> dict of every "name = value" line ngspice printed

namespace eval spice {}

# The corners are spec.tcl's (model section, temperature, VDD, Liberty name).
proc spice::corner {name} {
    set corners [kuplet::spec corners]
    if {![dict exists $corners $name]} { kuplet::die "unknown corner '$name' ([join [dict keys $corners] { or }])" }
    set c [dict get $corners $name]
    return [dict create lib [dict get $c model_section] temp [dict get $c temp] vdd [dict get $c vdd] libname [dict get $c libname]]
}

proc spice::header {corner} {
    set c [corner $corner]
    set lib [kuplet::kit libs.tech/combined/sky130.lib.spice]
    return [join [list \
        "* kuplet bench, corner $corner" \
        ".lib $lib [dict get $c lib]" \
        ".temp [dict get $c temp]" \
        ] \n]
}

proc spice::spiceinit {dir} {
    kuplet::write_atomic [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

proc spice::measures {log} {
    set out [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $line -> k v]} {
            if {[string is double -strict $v]} { dict set out [string tolower $k] $v }
        }
    }
    return $out
}
