#!/usr/bin/env tclsh
# lefcheck.tcl -- the geometry of a cell's abstract (LEF) as a router sees it: how much of the
# hd met1 tracks over the cell it blocks, and where its signal pins can be reached on the grid.
# Plain Tcl (sourced by flow.tcl for the lef step; runs alone on any LEF for tests/faults.tcl):
#
#   tclsh tcl/lefcheck.tcl LEF MACRO [MAG]
#       prints the report of MACRO and "STEP lefcheck MACRO PASS|FAIL ..."; FAIL (exit 1) when a
#       signal pin has no clean on-grid access point. MAG: the cell's Magic layout, whose mcons
#       are added to the LEF's (Magic's 'lef write' puts no cut shapes in the LEF).
#
#   lefcheck::read_lef FILE MACRO   -> cell dict: w h (nm), pins (name -> use, layers -> rects), obs
#   lefcheck::mag_cuts FILE         -> mcon (viali) rectangles of a .mag, in nm
#   lefcheck::tracks CELL           -> met1 track blockage (below)
#   lefcheck::access CELL CUTS      -> on-grid access points of each signal pin (below)
#   lefcheck::report CELL CUTS      -> {lines summary}: the report of both, as flow::lef prints it
#
# All coordinates are integers in nm (LEF has 3 decimals), so every comparison at a rule's edge
# is exact. Distances between rectangles are Euclidean (corner to corner as well as edge to
# edge), as the kit's KLayout deck measures met1.2 and mcon.2.
#
# The hd routing grid and rules (sky130_fd_sc_hd tech LEF):
#   met1 tracks horizontal at y = 0.17 + 0.34k; li1/met2 columns at x = 0.23 + 0.46k
#   met1 width 0.14 and spacing 0.14; mcon 0.17 x 0.17, mcon spacing 0.19; li1 encloses mcon
#   by 0 (mcon.4, the tech LEF's ENCLOSURE BELOW 0 0); met1 encloses it by 0.03 on two opposite
#   sides and 0.06 on the other two (met1.4/met1.5: L1M1_PR horizontal, L1M1_PR_R/_M vertical).

namespace eval lefcheck {
    variable tx0 170;  variable tpitch 340     ;# met1 tracks (y)
    variable cx0 230;  variable cpitch 460     ;# columns (x)
    variable m1w 140;  variable m1s 140        ;# met1 width, spacing
    variable cut 170;  variable cutsp 190      ;# mcon size, mcon spacing
    variable encs 30;  variable encl 60        ;# met1 enclosure of mcon, short / long sides
    variable lienc 0                           ;# li1 enclosure of mcon
    variable supplies {POWER GROUND}
}

proc lefcheck::fail {msg} { return -code error "lefcheck: $msg" }

# um (a LEF number) -> nm
proc lefcheck::nm {v} {
    if {![string is double -strict $v]} { fail "'$v' is not a number" }
    return [expr {int(round($v * 1000.0))}]
}
proc lefcheck::um {v} { return [format %.3f [expr {$v / 1000.0}]] }

# ---- reading ----------------------------------------------------------------------------

# skip to the token after the end of the statement (the next ';')
proc lefcheck::skip {toks iv} {
    upvar $iv i
    while {$i < [llength $toks] && [lindex $toks $i] ne ";"} { incr i }
    incr i
}

# MACRO of a LEF file: dict w h pins obs. pins: name -> dict use dir layers (layer -> rects);
# obs: layer -> rects. A rect is {x1 y1 x2 y2} in nm. POLYGON shapes are refused (none in the
# hd LEF cells used here, none in Magic's).
proc lefcheck::read_lef {file macro} {
    if {![file readable $file]} { fail "no LEF file $file" }
    set fh [open $file]; set text [read $fh]; close $fh
    set toks [regexp -all -inline {\S+} [regsub -all -line {#.*$} $text ""]]
    set n [llength $toks]
    set start -1
    for {set i 0} {$i < $n - 1} {incr i} {
        if {[lindex $toks $i] eq "MACRO" && [lindex $toks [expr {$i + 1}]] eq $macro} { set start [expr {$i + 2}]; break }
    }
    if {$start < 0} { fail "no MACRO $macro in $file" }
    set cell [dict create macro $macro file $file w -1 h -1 pins [dict create] obs [dict create]]
    set sect ""; set pin ""; set layer ""
    set i $start
    while {$i < $n} {
        set t [lindex $toks $i]
        switch -- $t {
            END {
                set nx [lindex $toks [expr {$i + 1}]]
                if {$nx eq $macro && $sect eq ""} { incr i 2; break }
                if {$sect eq "pin" && $nx eq $pin} { set sect ""; set pin ""; set layer ""; incr i 2; continue }
                # the end of a PORT or of OBS
                if {$sect eq "obs"} { set sect "" }
                set layer ""
                incr i
            }
            PIN {
                set pin [lindex $toks [expr {$i + 1}]]; set sect pin; set layer ""
                dict set cell pins $pin [dict create use SIGNAL dir "" layers [dict create]]
                incr i 2
            }
            OBS { set sect obs; set layer ""; incr i }
            PORT { incr i }
            SIZE {
                lassign [lrange $toks [expr {$i + 1}] [expr {$i + 3}]] w by h
                if {$by ne "BY"} { fail "$macro: bad SIZE statement" }
                dict set cell w [nm $w]; dict set cell h [nm $h]
                skip $toks i
            }
            ORIGIN {
                lassign [lrange $toks [expr {$i + 1}] [expr {$i + 2}]] ox oy
                if {[nm $ox] != 0 || [nm $oy] != 0} { fail "$macro: ORIGIN $ox $oy is not 0 0" }
                skip $toks i
            }
            USE - DIRECTION {
                if {$sect eq "pin"} {
                    dict set cell pins $pin [expr {$t eq "USE" ? "use" : "dir"}] [lindex $toks [expr {$i + 1}]]
                }
                skip $toks i
            }
            LAYER {
                set layer [lindex $toks [expr {$i + 1}]]
                skip $toks i
            }
            RECT {
                set j [expr {$i + 1}]
                if {[lindex $toks $j] eq "MASK"} { incr j 2 }
                lassign [lrange $toks $j [expr {$j + 3}]] x1 y1 x2 y2
                if {[lindex $toks [expr {$j + 4}]] ne ";"} { fail "$macro: RECT without 4 numbers" }
                set r [list [nm $x1] [nm $y1] [nm $x2] [nm $y2]]
                if {[lindex $r 0] > [lindex $r 2]} { lassign $r a b c d; set r [list $c $b $a $d] }
                if {[lindex $r 1] > [lindex $r 3]} { lassign $r a b c d; set r [list $a $d $c $b] }
                if {$layer eq ""} { fail "$macro: RECT outside a LAYER" }
                if {$sect eq "pin"} {
                    dict set cell pins $pin layers $layer [concat [expr {[dict exists $cell pins $pin layers $layer] ? [dict get $cell pins $pin layers $layer] : {}}] [list $r]]
                } elseif {$sect eq "obs"} {
                    dict set cell obs $layer [concat [expr {[dict exists $cell obs $layer] ? [dict get $cell obs $layer] : {}}] [list $r]]
                }
                set i [expr {$j + 5}]
            }
            POLYGON { fail "$macro: POLYGON shapes are not supported" }
            default { skip $toks i }
        }
    }
    if {[dict get $cell w] <= 0 || [dict get $cell h] <= 0} { fail "$macro: no SIZE" }
    return $cell
}

# mcon (Magic's viali) rectangles of a flat .mag file, in nm.
proc lefcheck::mag_cuts {file} {
    if {![file readable $file]} { fail "no layout file $file" }
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set unit 10.0; set in 0; set out {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} { set unit [expr {10.0 * $a / $b}] }
        if {[regexp {^<< (\S+) >>} $line -> l]} { set in [expr {$l eq "viali"}]; continue }
        if {[regexp {^use } $line]} { fail "$file has subcells; only flat layouts are read" }
        if {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend out [lmap v [list $x1 $y1 $x2 $y2] {expr {int(round($v * $unit))}}]
        }
    }
    return $out
}

# ---- geometry ---------------------------------------------------------------------------

# squared Euclidean distance between two rectangles (0 when they touch or overlap)
proc lefcheck::d2 {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {$dx * $dx + $dy * $dy}]
}

# is rectangle R inside the union of RECTS? (cut R along every edge of RECTS that crosses it;
# each piece must lie in one of them)
proc lefcheck::inside {r rects} {
    lassign $r x1 y1 x2 y2
    set xs [list $x1 $x2]; set ys [list $y1 $y2]
    foreach s $rects {
        lassign $s a b c d
        foreach v [list $a $c] { if {$v > $x1 && $v < $x2} { lappend xs $v } }
        foreach v [list $b $d] { if {$v > $y1 && $v < $y2} { lappend ys $v } }
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        # centres doubled, to stay in integers
        set cx [expr {[lindex $xs $i] + [lindex $xs $i+1]}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {[lindex $ys $j] + [lindex $ys $j+1]}]
            set hit 0
            foreach s $rects {
                lassign $s a b c d
                if {2*$a <= $cx && $cx <= 2*$c && 2*$b <= $cy && $cy <= 2*$d} { set hit 1; break }
            }
            if {!$hit} { return 0 }
        }
    }
    return 1
}

# total length of the union of intervals {a b}
proc lefcheck::union_length {ivs} {
    set total 0; set end ""
    foreach iv [lsort -real -index 0 $ivs] {
        lassign $iv a b
        if {$end eq "" || $a > $end} { set total [expr {$total + $b - $a}]; set end $b
        } elseif {$b > $end} { set total [expr {$total + $b - $end}]; set end $b }
    }
    return $total
}

proc lefcheck::is_supply {cell pin} {
    variable supplies
    return [expr {[string toupper [dict get $cell pins $pin use]] in $supplies}]
}

# every shape of LAYER: {owner rect} with owner a pin name or "" for OBS
proc lefcheck::shapes {cell layer} {
    set out {}
    dict for {p info} [dict get $cell pins] {
        if {[dict exists $info layers $layer]} { foreach r [dict get $info layers $layer] { lappend out [list $p $r] } }
    }
    if {[dict exists $cell obs $layer]} { foreach r [dict get $cell obs $layer] { lappend out [list "" $r] } }
    return $out
}

# ---- 2. met1 tracks ---------------------------------------------------------------------
# The rule, exactly: a met1 track is the line y = yt (yt = 0.17 + 0.34k, 0 < yt < cell height);
# a wire on it is 0.14 wide, its band yt-0.07 .. yt+0.07. A track is under a rail when that band
# overlaps or touches a supply pin's met1 (hd: 0.17 and 2.55, leaving 0.51 .. 2.21); those are
# not counted. The track is blocked at x when the wire's cross-section at x (the band at that
# x) would overlap, touch or come closer than 0.14 (Euclidean) to any met1 shape of the cell:
# OBS, a pin's met1, the rails too. For a shape x1..x2, y1..y2 whose vertical gap to the band is
# dy < 0.14 (0 when they overlap or touch), that is the open interval x1 - r .. x2 + r with
# r = sqrt(0.14^2 - dy^2); a shape with dy >= 0.14 blocks nothing (a spacing of exactly 0.14 is
# legal). The blocked length is the union of those intervals clipped to 0 .. cell width.
# Returns dict: tracks {{yt blocked_nm} ...} width (nm) blocked (nm, all tracks) under {yt ...}
proc lefcheck::tracks {cell} {
    variable tx0; variable tpitch; variable m1w; variable m1s
    set w [dict get $cell w]; set h [dict get $cell h]
    set half [expr {$m1w / 2}]
    set m1 [shapes $cell met1]
    set rails {}
    foreach s $m1 { if {[lindex $s 0] ne "" && [is_supply $cell [lindex $s 0]]} { lappend rails [lindex $s 1] } }
    set out {}; set under {}; set total 0
    for {set yt $tx0} {$yt < $h} {incr yt $tpitch} {
        set lo [expr {$yt - $half}]; set hi [expr {$yt + $half}]
        set covered 0
        foreach r $rails { if {[lindex $r 1] <= $hi && [lindex $r 3] >= $lo} { set covered 1 } }
        if {$covered} { lappend under $yt; continue }
        set ivs {}
        foreach s $m1 {
            lassign [lindex $s 1] x1 y1 x2 y2
            set dy [expr {max(0, $y1 - $hi, $lo - $y2)}]
            if {$dy >= $m1s} continue
            set reach [expr {sqrt(double($m1s * $m1s - $dy * $dy))}]
            set a [expr {max(0.0, $x1 - $reach)}]; set b [expr {min(double($w), $x2 + $reach)}]
            if {$b > $a} { lappend ivs [list $a $b] }
        }
        set bl [union_length $ivs]
        lappend out [list $yt $bl]
        set total [expr {$total + $bl}]
    }
    return [dict create tracks $out width $w blocked $total under $under]
}

# ---- 3. pin access ----------------------------------------------------------------------
# An access point of a signal pin (USE other than POWER/GROUND, with li1 shapes) is a grid point
# x = 0.23 + 0.46i, y = 0.17 + 0.34j where
#   li1:  the mcon (0.17 x 0.17 centred on it), grown by the li1 enclosure (0), lies inside the
#         union of the pin's li1 shapes;
#   mcon: it is at least 0.19 from every other mcon of the cell (the LEF's mcon shapes, pins' and
#         OBS, and CUTS, the layout's); a cut exactly on it is the same via and allowed;
#   met1: the landing, the mcon enclosed 0.06 left/right and 0.03 top/bottom (horizontal) or
#         0.03 left/right and 0.06 top/bottom (vertical), is at least 0.14 from every met1 shape
#         of the cell that is not the pin's own (OBS, other pins, the rails) in one of the two
#         orientations at least.
# Returns dict pin -> dict candidates {{x y} ...} (li1 encloses the mcon) clean {{x y orients}...}
#   rejected {{x y why} ...}
proc lefcheck::access {cell {cuts {}}} {
    variable cx0; variable cpitch; variable tx0; variable tpitch
    variable cut; variable cutsp; variable encs; variable encl; variable m1s; variable lienc
    set w [dict get $cell w]; set h [dict get $cell h]
    set hc [expr {$cut / 2}]
    set allcuts {}
    foreach s [shapes $cell mcon] { lappend allcuts [lindex $s 1] }
    foreach r $cuts { lappend allcuts $r }
    set m1 [shapes $cell met1]
    set out [dict create]
    dict for {pin info} [dict get $cell pins] {
        if {[is_supply $cell $pin] || ![dict exists $info layers li1]} continue
        set li [dict get $info layers li1]
        set cand {}; set clean {}; set rej {}
        for {set x $cx0} {$x < $w} {incr x $cpitch} {
            for {set y $tx0} {$y < $h} {incr y $tpitch} {
                set mc [list [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $hc}] [expr {$y + $hc}]]
                set grown [list [expr {$x - $hc - $lienc}] [expr {$y - $hc - $lienc}] [expr {$x + $hc + $lienc}] [expr {$y + $hc + $lienc}]]
                if {![inside $grown $li]} continue
                lappend cand [list $x $y]
                set why {}
                foreach c $allcuts {
                    if {$c eq $mc} continue
                    set d2 [d2 $mc $c]
                    if {$d2 < $cutsp * $cutsp} { lappend why "mcon [format %.3f [expr {sqrt($d2) / 1000.0}]] from the mcon at [join [lmap v $c {um $v}] { }]" }
                }
                set orients {}
                foreach {o ex ey} [list H [expr {$hc + $encl}] [expr {$hc + $encs}] V [expr {$hc + $encs}] [expr {$hc + $encl}]] {
                    set land [list [expr {$x - $ex}] [expr {$y - $ey}] [expr {$x + $ex}] [expr {$y + $ey}]]
                    set near {}
                    foreach s $m1 {
                        lassign $s owner r
                        if {$owner eq $pin} continue
                        set d2 [d2 $land $r]
                        if {$d2 < $m1s * $m1s} {
                            lappend near "[expr {$owner eq "" ? "OBS" : $owner}] met1 [join [lmap v $r {um $v}] { }] at [format %.3f [expr {sqrt($d2) / 1000.0}]]"
                        }
                    }
                    if {![llength $near]} { lappend orients $o } else { set nearof($o) [lindex $near 0] }
                }
                if {![llength $orients]} { lappend why "met1 landing too close: horizontal to $nearof(H), vertical to $nearof(V)" }
                if {[llength $why]} {
                    lappend rej [list $x $y [join $why {; }]]
                } else {
                    lappend clean [list $x $y $orients]
                }
            }
        }
        dict set out $pin [dict create candidates $cand clean $clean rejected $rej]
    }
    return $out
}

# ---- report -----------------------------------------------------------------------------
# The report lines of one cell and a summary dict: tracks_pct, pins (pin -> clean count),
# vertical (pin -> points clean with the vertical landing), candidates (pin -> count), noaccess
# (pins without a clean point).
proc lefcheck::report {cell {cuts {}}} {
    set name [dict get $cell macro]
    set lines {}
    set t [tracks $cell]
    set n [llength [dict get $t tracks]]
    set w [dict get $t width]
    set pct [expr {$n ? 100.0 * [dict get $t blocked] / ($n * $w) : 0.0}]
    set per {}
    foreach tr [dict get $t tracks] {
        lassign $tr yt bl
        lappend per "y [um $yt] [format %.3f [expr {$bl / 1000.0}]] um ([format %.1f [expr {100.0 * $bl / $w}]] %)"
    }
    lappend lines "$name met1 tracks: [format %.1f $pct] % blocked over $n tracks x [um $w] um (under the rails: [join [lmap y [dict get $t under] {um $y}] {, }]); [join $per {; }]"
    set a [access $cell $cuts]
    set counts [dict create]; set vert [dict create]; set ncand [dict create]; set none {}
    foreach pin [lsort [dict keys $a]] {
        set clean [dict get $a $pin clean]
        dict set counts $pin [llength $clean]
        dict set vert $pin [llength [lsearch -all -index 2 -glob $clean *V*]]
        dict set ncand $pin [llength [dict get $a $pin candidates]]
        if {![llength $clean]} { lappend none $pin }
        set pts [lmap p $clean {format "(%s, %s) %s" [um [lindex $p 0]] [um [lindex $p 1]] [join [lindex $p 2] /]}]
        set line "$name pin $pin: [llength $clean] clean on-grid access point[expr {[llength $clean] == 1 ? "" : "s"}] of [dict get $ncand $pin] where an mcon fits inside its li1"
        if {[llength $pts]} { append line ": [join $pts {, }] (clean landing: H horizontal, V vertical)" }
        if {[llength $clean] < 2 && [dict get $ncand $pin] >= 2} { append line "; fewer than 2 although the pin has [dict get $ncand $pin] on-grid mcon positions" }
        if {![dict get $ncand $pin]} {
            # where the pin's li1 is, to see how far it is from a column / track
            set li [dict get $cell pins $pin layers li1]
            append line " (its li1: [join [lmap r $li {format "%s-%s x %s-%s" [um [lindex $r 0]] [um [lindex $r 2]] [um [lindex $r 1]] [um [lindex $r 3]]}] {, }]; an mcon on column x needs li1 over x-0.085 .. x+0.085)"
        }
        lappend lines $line
        foreach r [dict get $a $pin rejected] {
            lappend lines "    ([um [lindex $r 0]], [um [lindex $r 1]]) not clean: [lindex $r 2]"
        }
    }
    lappend lines "$name pin access: [counts $counts] clean on-grid points (landing in either orientation); with the vertical landing only (0.06 above and below the mcon): [counts $vert]"
    return [list $lines [dict create tracks_pct $pct pins $counts vertical $vert candidates $ncand noaccess $none]]
}

# "A 3, B 1, X 6" from a pin -> count dict
proc lefcheck::counts {d} { return [join [lmap p [lsort [dict keys $d]] {string cat "$p " [dict get $d $p]}] {, }] }

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set t0 [clock milliseconds]
    lassign $argv lef macro mag
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "kuplet: error: usage: tclsh tcl/lefcheck.tcl LEF MACRO \[MAG\]"; exit 2
    }
    if {[catch {
        set cell [lefcheck::read_lef $lef $macro]
        set cuts [expr {$mag ne "" ? [lefcheck::mag_cuts $mag] : {}}]
        lassign [lefcheck::report $cell $cuts] lines sum
    } err]} { puts stderr "kuplet: error: [string map {"lefcheck: " ""} $err]"; exit 2 }
    foreach l $lines { puts $l }
    set none [dict get $sum noaccess]
    set dt [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set detail "pin access [lefcheck::counts [dict get $sum pins]]; met1 tracks [format %.1f [dict get $sum tracks_pct]] % blocked"
    if {[llength $none]} { append detail "; no clean access point on [join $none {, }]" }
    puts "STEP lefcheck $macro [expr {[llength $none] ? "FAIL" : "PASS"}] ${dt}s $detail"
    exit [expr {[llength $none] ? 1 : 0}]
}
