# spice.tcl -- run ngspice from Tcl: one batch session per deck, measures parsed from its log.
# Used by simulation, characterization and the kit comparison; one thread per run.
#
#   spice::corner NAME          -> dict lib, temp, vdd for tt / ss
#   spice::header CORNER        -> deck lines that load the combined models once
#   spice::spiceinit DIR        -> .spiceinit with one thread per run
#   spice::measures LOG         -> dict of every "name = value" line ngspice printed

namespace eval spice {
    variable corners [dict create \
        tt [dict create lib tt temp 25  vdd 1.80 libname tt_025C_1v80] \
        ss [dict create lib ss temp 100 vdd 1.60 libname ss_100C_1v60]]
}

proc spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} { kuplet::die "unknown corner '$name' (tt or ss)" }
    return [dict get $corners $name]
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
