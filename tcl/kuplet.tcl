# kuplet.tcl -- the Kuplet procedure library: everything the tool steps share.
# Sourced by tclsh, Magic, netgen and xschem (all Tcl 8.6), so it uses plain Tcl only.
#
#   kuplet::root                 repository root
#   kuplet::spec KEY...          a value of spec.tcl (corners, block constraints, limits)
#   kuplet::corners [ROLE]       the corners of spec.tcl (every tool's list); typical, sizing, flip
#   kuplet::speed CORNER         typical, slow or fast (spec.tcl): the independent bench's twin rule
#   kuplet::libname CORNER       the Liberty name of a corner (kuplet__<libname>)
#   kuplet::rows FILE / write_rows FILE COMMENT ROWS   figure-row files (figures.tsv, power.tsv)
#   kuplet::die MSG              one-line error on stderr, exit 2
#   kuplet::log MSG              progress line on stderr ("[kuplet] ...")
#   kuplet::require_kit          every kit part the library reads is there, else "nokit: ..." and exit 3
#   kuplet::kit REL              path of one kit part (relative to $PDK_ROOT/sky130A); nokit if missing
#   kuplet::cell_dir CELL        cells/CELL, dies on an unknown cell
#   kuplet::read_sizing FILE     a sizing table -> dict dev -> {type W L nf model}; load_sizing CELL keeps the cell's
#   kuplet::w DEV / kuplet::model DEV   lookups after kuplet::load_sizing CELL (W per finger)
#   kuplet::wtotal DEV           the schematic's W: table W x nf (the device's total width)
#   kuplet::pex_commands         the R+C extraction commands of tcl/steps/pex.tcl (kit cells, the sizing loop)
#   kuplet::check_devices CELL   the sizing table and the schematic name the same devices
#   kuplet::netlist_problem F LABEL TABLE  a device of a schematic netlist whose W, L, nf, m are not the table's
#                                (W = table W x nf, nf = table nf, m = 1)
#   kuplet::bound INFO OUT       the delay bound (x the kit cell) of an output, from cell.tcl's bound
#   kuplet::layout_id MAG        the identity of a layout (a hash of its .mag), which every stamp and view records
#   kuplet::re_quote S          S as a regexp matching it literally
#   kuplet::least PAIRS / greatest PAIRS  the item of the least / greatest value of {value item} pairs,
#                                the first of equals: every worst, least or greatest value of the
#                                library is picked by these (tests/minmax.tcl feeds each both ways)
#
#   tclsh tcl/kuplet.tcl kitcheck    prints the nokit line (and exits 3) when a kit part is missing
#   tclsh tcl/kuplet.tcl corners     CORNER:LIBNAME of each corner of spec.tcl, typical:CORNER, block:CORNER (the Makefile's)

namespace eval kuplet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable prefix kuplet__
    # device minimums of the library template (DEVELOPERS.md): nfet W >= 0.36, pfet_hvt W >= 0.42, L = 0.15
    variable wmin [dict create nfet 0.36 pfet 0.42]
    variable lonly 0.15
    # Magic's DRC style for every layout check (the cell sign-off, the sizing loop, the block): the
    # brief's drc(full), the only style of the kit's tech file, and the only check here, that has
    # the tap and latch-up rules (the magicrc leaves drc(fast), which has none of them). Every run
    # prints the style Magic reports having run and its reader holds it to this one
    # (tcl/steps/magic_drc.tcl, flow::magic_drc_result).
    variable drc_style drc(full)
    # The rules of that style a cell alone, without the kit's tap cells beside it, must be reported
    # with: its nwell has no N-tap (nwell.4), no diffusion has a tap within 15 um (LU.2 N-diff to
    # P-tap, LU.3 P-diff to N-tap). The library's cells carry no taps (the template: taps are the
    # kit's), so the cell sign-off shows the style checks them on each cell (flow::drc_verdict).
    variable tapless_rules {nwell.4 LU.2 LU.3}
    variable size [dict create]
}

proc kuplet::root {} { variable root; return $root }

# The spec file (spec.tcl at the root): corners, block constraints, limits. KUPLET_SPEC points a
# test at a damaged copy. kuplet::spec KEY... returns one value; a missing key is one line.
proc kuplet::spec {args} {
    set f [env_or KUPLET_SPEC [file join [root] spec.tcl]]
    if {![file exists $f]} { die "spec file $f missing" }
    set spec {}
    if {[catch {source $f} err] || ![dict exists $spec corners]} { die "spec file $f unreadable: $err" }
    if {[llength $args] && ![dict exists $spec {*}$args]} { die "spec file $f has no '[join $args { }]'" }
    return [dict get $spec {*}$args]
}

# Output roots, the committed reports and the sizing table, each replaceable by an environment
# variable for one run.
# Tests point KUPLET_BUILD and KUPLET_VIEWS at scratch folders, so a run on a damaged or malformed
# input never touches the library's own views; KUPLET_SIZING feeds a bad table (tests/cases).
proc kuplet::env_or {var default} {
    if {[info exists ::env($var)] && $::env($var) ne ""} { return [file normalize $::env($var)] }
    return $default
}
proc kuplet::build_root {} { return [env_or KUPLET_BUILD [file join [root] build]] }
proc kuplet::views_root {} { return [env_or KUPLET_VIEWS [file join [root] views]] }
# the committed reports (reports/): KUPLET_REPORTS points a check at damaged copies
proc kuplet::reports_root {} { return [env_or KUPLET_REPORTS [file join [root] reports]] }
proc kuplet::sizing_file {cell} { return [env_or KUPLET_SIZING [file join [cell_dir $cell] sizing.tsv]] }
# KUPLET_SCHEMATIC feeds a broken schematic (tests/cases); it must carry the cell's file name.
proc kuplet::schematic_file {cell} {
    return [env_or KUPLET_SCHEMATIC [file join [cell_dir $cell] $kuplet::prefix$cell.sch]]
}

# A path as the user should read it: relative to the repository when inside it.
proc kuplet::rel {path} {
    set path [file normalize $path]
    set r [root]/
    return [expr {[string match $r* $path] ? [string range $path [string length $r] end] : $path}]
}

proc kuplet::die {msg} {
    puts stderr "kuplet: error: $msg"
    flush stderr
    exit 2
}

proc kuplet::log {msg} {
    puts stderr "\[kuplet\] $msg"
    flush stderr
}

# Every part of the kit the library reads, relative to $PDK_ROOT/sky130A: one table, so that a kit
# without any of them is called nokit by every entry point before anything is written.
namespace eval kuplet {
    variable kit_parts {
    libs.tech/magic/sky130A.magicrc
    libs.tech/magic/sky130A.tech
    libs.tech/netgen/sky130A_setup.tcl
    libs.tech/xschem/xschemrc
    libs.tech/xschem/sky130_fd_pr/nfet_01v8.sym
    libs.tech/xschem/sky130_fd_pr/pfet_01v8_hvt.sym
    libs.tech/klayout/drc/sky130A_mr.drc
    libs.tech/combined/sky130.lib.spice
    libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
    libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
    libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__tapvpwrvgnd_1.mag
    libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__and2_1.mag
    libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__nand2_1.mag
    }
}

proc kuplet::nokit {msg} {
    puts stderr "nokit: $msg"
    flush stderr
    exit 3
}

# Returns the missing kit part as a one-line message, or "" when the kit is complete.
proc kuplet::kit_problem {} {
    variable kit_parts
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { return "PDK_ROOT is not set" }
    if {![file isdirectory $::env(PDK_ROOT)]} { return "PDK_ROOT=$::env(PDK_ROOT) is not a folder" }
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    if {$pdk ne "sky130A"} { return "PDK=$pdk is not sky130A, the one kit Kuplet is built for" }
    foreach f $kit_parts {
        if {![file readable [file join $::env(PDK_ROOT) sky130A $f]]} { return "$::env(PDK_ROOT)/sky130A/$f is missing" }
    }
    return ""
}

# A test of an unknown kit calls it nokit: every entry point that needs the kit calls this first.
proc kuplet::require_kit {} {
    set p [kit_problem]
    if {$p ne ""} { nokit $p }
    return [file join $::env(PDK_ROOT) sky130A]
}

# FLOW_HOME: OpenROAD-flow-scripts' flow/ folder (the routed block needs it).
proc kuplet::require_flow {} {
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        die "FLOW_HOME does not point at OpenROAD-flow-scripts' flow/ folder"
    }
    return $::env(FLOW_HOME)
}

# Path of one kit part; a part missing from kit_parts still gets its nokit line here.
proc kuplet::kit {rel} {
    set f [file join [require_kit] $rel]
    if {![file readable $f]} { nokit "$f is missing" }
    return $f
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

# A plain finite decimal number ("0.36", "1e-3"): Tcl's own test also takes Inf, NaN and 0x10.
proc kuplet::isnum {s} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $s]
}

# Sizing table: one row per device, whitespace separated, '#' starts a comment.
#   device  type  W     L     nf
#   MNA     nfet  0.36  0.15  1
# W is the width of one finger in um; the schematic and the painter both read it from here.
proc kuplet::read_sizing {file} {
    variable wmin; variable lonly
    if {![file readable $file]} { die "[rel $file]: sizing table not found" }
    set file [rel $file]
    set fh [open [file join [root] $file]]; set lines [split [read $fh] \n]; close $fh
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
        if {![isnum $w]} { die "$file:$n: $dev: W '$w' is not a finite decimal number" }
        if {![isnum $l]} { die "$file:$n: $dev: L '$l' is not a finite decimal number" }
        # also keeps a huge width (1e400) from the grid test below, where round() would throw
        if {$w > 100} { die "$file:$n: $dev: W $w um is not a standard-cell width (100 um at most)" }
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
# The schematic's W: the total width of the device, table W (per finger) x nf, as the sky130
# xschem symbols take it (W total, nf fingers of W/nf each, mult 1).
proc kuplet::wtotal {dev} { return [format %.3f [expr {[dev $dev W] * [dev $dev nf]}]] }

# Devices of an xschem schematic: dict name -> nfet|pfet, from the sky130_fd_pr symbols it places.
proc kuplet::sch_devices {sch} {
    if {![file readable $sch]} { die "[rel $sch]: schematic not found" }
    set out [dict create]
    foreach {- sym name} [regexp -all -inline {(?n)^C \{([^\}]*)\} [-0-9.eE ]+\{name=(\S+)} [slurp $sch]] {
        if {![string match sky130_fd_pr/* $sym]} continue
        if {[regexp {^sky130_fd_pr/(special_)?nfet} $sym]} { set t nfet
        } elseif {[regexp {^sky130_fd_pr/pfet} $sym]} { set t pfet
        } else { die "[rel $sch]: device $name uses $sym, which is neither an nfet nor a pfet symbol" }
        if {[dict exists $out $name]} { die "[rel $sch]: device name $name is used twice" }
        dict set out $name $t
    }
    if {![dict size $out]} { die "[rel $sch]: no sky130_fd_pr device in the schematic" }
    return $out
}

# The sizing table and the schematic must name the same devices with the same types: a row with
# no device, a device with no row, a renamed one all stop here, in one line naming both files.
proc kuplet::check_devices {cell} {
    set sch [schematic_file $cell]
    set tsv [rel [sizing_file $cell]]
    set table [read_sizing $tsv]
    set devs [sch_devices $sch]
    set extra [lsort [lmap d [dict keys $table] { if {[dict exists $devs $d]} continue; set d }]]
    set missing [lsort [lmap d [dict keys $devs] { if {[dict exists $table $d]} continue; set d }]]
    set why {}
    if {[llength $missing]} { lappend why "no row for [join $missing {, }] (in the schematic)" }
    if {[llength $extra]} { lappend why "row[expr {[llength $extra] > 1 ? "s" : ""}] [join $extra {, }] name[expr {[llength $extra] > 1 ? "" : "s"}] no device of the schematic" }
    if {[llength $why]} { die "$tsv: the table and [file tail $sch] differ: [join $why {; }]" }
    dict for {d t} $devs {
        if {[dict get $table $d type] ne $t} {
            die "$tsv: $d is a $t in [file tail $sch] but '[dict get $table $d type]' in the table"
        }
    }
    return $table
}

# A schematic netlist (xschem's) must give every device numeric W, L and nf, and they must be the
# sizing table's in the sky130 xschem convention: W is the device's total width, so W = table W
# (per finger) x table nf, nf = table nf, and m (mult) = 1 when given. A broken width expression
# netlists as "W=?" plus a stray line, which netgen does not compare. Returns "" or one line
# naming LABEL (the schematic) and the device.
proc kuplet::netlist_problem {file label table} {
    set n 0
    foreach line [split [regsub -all {\n\+} [slurp $file] " "] \n] {
        if {![regexp {^[Xx]} $line]} continue
        set f [regexp -all -inline {\S+} $line]
        set dev [string range [lindex $f 0] 1 end]
        set short [string range $line 0 99]
        if {![dict exists $table $dev]} { return "$label: netlist line '$short' is not a device of the sizing table" }
        if {[llength $f] < 6 || ![string match sky130_fd_pr__* [lindex $f 5]]} {
            return "$label: device $dev: no sky130_fd_pr model in '$short'"
        }
        set p [dict create]
        foreach kv [lrange $f 6 end] {
            if {[regexp {^([A-Za-z]+)=(.*)$} $kv -> k v]} { dict set p [string tolower $k] $v }
        }
        foreach {k K} {w W l L nf nf} {
            if {![dict exists $p $k]} { return "$label: device $dev has no $K in its netlist line '$short'" }
            if {![isnum [dict get $p $k]]} { return "$label: device $dev: $K '[dict get $p $k]' is not a number" }
        }
        if {[dict get $p nf] < 1 || [dict get $p nf] != int([dict get $p nf])} {
            return "$label: device $dev: nf '[dict get $p nf]' is not a positive integer"
        }
        set tnf [dict get $table $dev nf]
        if {[dict get $p nf] != $tnf} {
            return "$label: device $dev: nf [dict get $p nf] in the netlist, $tnf in the sizing table"
        }
        if {[dict exists $p m] && (![isnum [dict get $p m]] || [dict get $p m] != 1)} {
            return "$label: device $dev: m '[dict get $p m]', must be 1 (W is the total width, nf the fingers)"
        }
        set tw [dict get $table $dev W]
        set want [dict create w [format %.3f [expr {$tw * $tnf}]] l [dict get $table $dev L]]
        foreach {k K} {w W l L} {
            if {abs([dict get $p $k] - [dict get $want $k]) > 1e-6} {
                set why [expr {$k eq "w" ? " ($tw per finger x nf $tnf)" : ""}]
                return "$label: device $dev: $K [dict get $p $k] in the netlist, [dict get $want $k] in the sizing table$why"
            }
        }
        incr n
    }
    if {$n != [dict size $table]} { return "$label: the netlist has $n devices, the sizing table [dict size $table]" }
    return ""
}

# Write a file atomically: nothing half-written is ever left at PATH.
proc kuplet::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $tmp $path
}

# Files of figure rows (sim/compare figures.tsv, sta power.tsv): one Tcl list per line under a
# '#' comment line; write_rows writes one, rows reads the rows back (blank and # lines skipped).
proc kuplet::write_rows {path comment rows} {
    write_atomic $path "# $comment\n[join $rows \n]\n"
}
proc kuplet::rows {path} {
    set out {}
    foreach line [split [slurp $path] \n] {
        if {[string trim $line] ne "" && ![string match "#*" $line]} { lappend out $line }
    }
    return $out
}

# Every worst, least or greatest value the library judges, reports or writes is picked here, from
# PAIRS, a list of {value item}: the item of the least (greatest) value, the first of equals, ""
# for no pairs. Values are numbers (Inf allowed). tests/minmax.tcl feeds these and every proc
# that picks with them unequal rows in both orders.
proc kuplet::least {pairs} {
    set w ""
    foreach p $pairs { if {$w eq "" || [lindex $p 0] < [lindex $w 0]} { set w $p } }
    return [lindex $w 1]
}
proc kuplet::greatest {pairs} {
    set w ""
    foreach p $pairs { if {$w eq "" || [lindex $p 0] > [lindex $w 0]} { set w $p } }
    return [lindex $w 1]
}

# S as a regular expression that matches it literally (every metacharacter escaped).
proc kuplet::re_quote {s} { return [regsub -all {[][\\$.()*+?^{}|]} $s {\\&}] }

# The cells of a markdown table row ("| a | b |" -> {a b}), trimmed (the reports, the README's
# figures, SHORTFALLS.md).
proc kuplet::md_cells {line} { return [lmap c [lrange [split $line |] 1 end-1] {string trim $c}] }
# The table of TEXT whose header's first cell is FIRST: {header rows}, each a list of cells; rows
# of another width and the separator row are left out ({} {} when there is no such header).
proc kuplet::md_table {text first} {
    set head {}; set rows {}
    foreach line [split $text \n] {
        set c [md_cells $line]
        if {[lindex $c 0] eq $first} { set head $c; continue }
        if {$head eq "" || [llength $c] != [llength $head] || [string match -* [lindex $c 0]]} continue
        lappend rows $c
    }
    return [list $head $rows]
}

# The corners of spec.tcl, in its order: every tool's list of them (adding a corner is a line of
# spec.tcl). ROLE: all; typical (the one corner of speed typical: the Verilog model's delays, the
# independent bench's twin); sizing (what the sizing loop simulates); flip (where the flip margin
# is judged).
proc kuplet::corners {{role all}} {
    set all [dict keys [spec corners]]
    switch -- $role {
        all     { return $all }
        typical {
            set t [lmap c $all { expr {[spec corners $c speed] eq "typical" ? $c : [continue]} }]
            if {[llength $t] != 1} { die "spec.tcl: [llength $t] corners of speed typical ([join $t {, }]): there must be one" }
            return [lindex $t 0]
        }
        sizing - flip {
            set v [spec sizing [expr {$role eq "flip" ? "flip" : "corners"}]]
            foreach c $v { if {$c ni $all} { die "spec.tcl: sizing $role names '$c', which is no corner ([join $all {, }])" } }
            return $v
        }
        default { die "kuplet::corners: no role '$role' (all typical sizing flip)" }
    }
}

# A corner's speed against the typical one (spec.tcl): typical, slow or fast.
proc kuplet::speed {corner} {
    set s [spec corners $corner speed]
    if {$s ni {typical slow fast}} { die "spec.tcl: corner $corner has speed '$s' (typical, slow or fast)" }
    return $s
}

# The Liberty file name of a library corner of spec.tcl, without .lib: kuplet__<libname>.
proc kuplet::libname {corner} {
    variable prefix
    return $prefix[spec corners $corner libname]
}

# The R+C extraction commands of tcl/steps/pex.tcl: its lines after 'load' and before 'quit', as
# one script. The kit cells (tcl/steps/kit_pex.tcl) and the sizing loop (tcl/steps/size_eval.tcl)
# run them, so every extraction is made by the same procedure. An error if they are not there.
proc kuplet::pex_commands {} {
    set body {}; set on 0
    foreach line [split [slurp [file join [root] tcl steps pex.tcl]] \n] {
        if {[regexp {^\s*quit\M} $line]} { set on 0 }
        if {$on} { lappend body $line }
        if {[regexp {^\s*load\M} $line]} { set on 1 }
    }
    if {![string match "*ext2spice -o*" [join $body \n]]} { error "could not find the extraction commands in tcl/steps/pex.tcl" }
    return [join $body \n]
}

# The repository's text files, as absolute paths: git's list (tracked and new, nothing ignored),
# else every file but those under .git/ and build/; a file with a NUL byte in its first 4 kB is
# binary and left out. (tests/spec.tcl reads them for names and statements, tests/kits.tcl for kits.)
proc kuplet::text_files {} {
    set root [root]
    if {![catch {exec git -C $root ls-files -co --exclude-standard} out]} {
        set fs [lmap f [split $out \n] {expr {$f eq "" ? [continue] : [file join $root $f]}}]
    } else {
        set fs [split [exec find $root -type f -not -path */.git/* -not -path */build/*] \n]
    }
    set out {}
    foreach f [lsort -unique $fs] {
        if {![file isfile $f]} continue
        set fh [open $f rb]; set head [read $fh 4096]; close $fh
        if {[string first \x00 $head] < 0} { lappend out $f }
    }
    return $out
}

proc kuplet::slurp {path} {
    set fh [open $path]; set t [read $fh]; close $fh; return $t
}

# Cell metadata (pins, function) lives in cells/CELL/cell.tcl as a dict named 'cellspec'. Its
# name must be the folder's (kuplet__CELL): a cell copied from another and not renamed stops here,
# in one line, at the first step that reads it (the netlist).
# The delay bound of output OUT of a cell (cell.tcl 'bound': one number for every output, or
# {OUT number ...}): an arc of OUT may take at most that many times the kit cell of OUT.
proc kuplet::bound {info out} {
    set b [dict get $info bound]
    if {[llength $b] == 1} { set v $b } elseif {[catch {dict get $b $out} v]} { die "[dict get $info name]: cell.tcl bound '$b' gives no bound for output $out" }
    if {![isnum $v] || $v <= 0} { die "[dict get $info name]: cell.tcl bound of $out '$v' is not a positive number" }
    return $v
}

proc kuplet::cellinfo {cell} {
    variable prefix
    set f [file join [cell_dir $cell] cell.tcl]
    if {![file exists $f]} { die "[rel $f] missing" }
    set cellspec {}
    if {[catch {source $f} err]} { die "[rel $f]: $err" }
    if {![dict exists $cellspec name]} { die "[rel $f] gives no name" }
    if {[dict get $cellspec name] ne "$prefix$cell"} {
        die "[rel $f] names the cell [dict get $cellspec name], but its folder is cells/$cell: rename it $prefix$cell"
    }
    return $cellspec
}

# The identity of a layout: the first 16 hex digits of the SHA-256 of its .mag without Magic's
# 'timestamp' line (the painter is deterministic, so the same sources give the same id). The DRC
# and LVS stamps, the extraction, the characterization fragments and every view (LEF, GDS,
# Liberty) record the id of the layout they were made from; tcl/flow.tcl views compares them.
proc kuplet::layout_id {mag} {
    if {![file readable $mag]} { error "no layout [rel $mag]" }
    set text [regsub -all -line {^timestamp [0-9]+\n} [slurp $mag] ""]
    return [string range [exec sha256sum << $text] 0 15]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    switch -- [lindex $argv 0] {
        kitcheck {
            set p [kuplet::kit_problem]
            if {$p ne ""} { puts "nokit: $p"; exit 3 }
        }
        corners {
            # for the Makefile: CORNER:LIBNAME of every corner, typical:CORNER, block:CORNER of each
            # corner the block is timed at
            puts [join [concat [lmap c [kuplet::corners] {string cat $c : [kuplet::libname $c]}] \
                [list typical:[kuplet::corners typical]] [lmap c [kuplet::spec block lib_corners] {string cat block: $c}]]]
        }
        default { kuplet::die "usage: tclsh tcl/kuplet.tcl kitcheck | corners" }
    }
}
