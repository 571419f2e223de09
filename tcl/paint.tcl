# paint.tcl -- Magic procedures that paint Kuplet cells on the sky130_fd_sc_hd template.
# Sourced inside Magic after kuplet.tcl. All coordinates are in um; every value is snapped
# to the 0.005 um manufacturing grid before it reaches Magic.
#
# Template (DEVELOPERS.md): 2.72 um rows on the 0.46 um unithd site, 0.48 um met1 rails centred
# on the cell edges, li1 rails under them, nwell/psdm from y=1.305, nsdm below 1.015.

namespace eval paint {
    variable H       2.72     ;# row height
    variable site    0.46
    variable ndiff0  0.235    ;# bottom of every nfet diffusion (as in hd)
    variable pdiff1  2.485    ;# top of every pfet diffusion
    variable gate    0.15
    variable lic     0.17     ;# licon / mcon cut
    variable lic2g   0.05     ;# diffusion licon to stdcell gate (licon.11)
    variable encd    0.04     ;# diff enclosure of licon (0.06 in the other direction)
    variable endcap  0.13     ;# poly beyond diffusion
    variable width   0
    variable cell    ""
}

proc paint::g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

# rectangle in um
proc paint::r {layer x1 y1 x2 y2} {
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc paint::li {x1 y1 x2 y2} { r locali $x1 $y1 $x2 $y2 }
proc paint::m1 {x1 y1 x2 y2} { r metal1 $x1 $y1 $x2 $y2 }
proc paint::poly {x1 y1 x2 y2} { r poly $x1 $y1 $x2 $y2 }

# a horizontal li wire of minimum width centred on y
proc paint::lih {x1 x2 y} { li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}] }
# a vertical li wire centred on x
proc paint::liv {x y1 y2} { li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2 }
# a met1 lane 0.23 tall centred on y (tall enough to enclose mcon by 0.03)
proc paint::m1h {x1 x2 y} { m1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}] }

# mcon (li-met1 via) centred at x,y: cut, li landing, met1 landing (0.03 / 0.06 enclosure)
proc paint::mcon {x y} {
    r viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    li      [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    m1      [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# poly contact centred at x,y. The poly pad encloses the cut by 0.05 left/right and 0.08
# above/below; the li landing is the cut plus 'liext' {left bottom right top} extensions.
proc paint::pcon {x y {liext {0 0.08 0 0.08}}} {
    poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    r pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    lassign $liext l b rr t
    li [expr {$x - 0.085 - $l}] [expr {$y - 0.085 - $b}] [expr {$x + 0.085 + $rr}] [expr {$y + 0.085 + $t}]
}

# ---- devices ---------------------------------------------------------------------------
# diffusion y-range of a device of width w
proc paint::dy {kind w} {
    variable ndiff0; variable pdiff1
    if {$kind eq "n"} { return [list $ndiff0 [expr {$ndiff0 + $w}]] }
    return [list [expr {$pdiff1 - $w}] $pdiff1]
}

# Paint one diffusion island. 'items' alternates slots and gates, starting and ending with a slot:
#   {slot NET ?LIMITS? ?AT?} {gate DEV} {slot NET} {gate DEV} ... {slot NET}
# A device of nf fingers is nf gate items (the plan lists them). NET "" is an uncontacted shared
# node. LIMITS {lo hi} bounds the contact column's li1 (cuts + 0.08) in y, so that it keeps its
# distance to wiring that passes above or below it; the default keeps it 0.17 clear of the rail
# li1 of a signal net. AT "left"/"right" puts a wide slot's contact 0.05 from that gate instead of
# in the middle. 'xs' lists the x of every item boundary (len = items+1).
# Each slot's diffusion takes the width of its neighbouring gate on each half; a step between
# devices of different width sits 0.25 um from the wider gate (diff.? extension past the gate) and
# at least 0.075 um from the narrower one.
# Returns a dict net -> list of {x lilo lihi} contact columns (for strapping).
proc paint::island {kind items xs} {
    variable H
    set difflayer [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set contlayer [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set fetlayer  [expr {$kind eq "n" ? "scnfet" : "scpfethvt"}]
    set n [llength $items]
    set ws {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $items $i] what name
        if {$what eq "gate"} {
            set t [kuplet::dev $name type]
            if {($kind eq "n") != ($t eq "nfet")} { kuplet::die "paint: $name is a $t, painted in the $kind row" }
            lappend ws [kuplet::w $name]
        } else { lappend ws "" }
    }
    set out [dict create]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $items $i] what name lim at
        set x1 [lindex $xs $i]; set x2 [lindex $xs [expr {$i + 1}]]
        if {$what eq "gate"} {
            lassign [dy $kind [lindex $ws $i]] y1 y2
            r $difflayer $x1 $y1 $x2 $y2
            poly $x1 $y1 $x2 $y2
            r $fetlayer $x1 $y1 $x2 $y2
            continue
        }
        set wl [expr {$i > 0 ? [lindex $ws [expr {$i - 1}]] : [lindex $ws [expr {$i + 1}]]}]
        set wr [expr {$i < $n - 1 ? [lindex $ws [expr {$i + 1}]] : $wl}]
        if {abs($wl - $wr) < 1e-9} {
            set xm [expr {($x1 + $x2) / 2.0}]
        } elseif {$wl > $wr} {
            set xm [expr {$x1 + 0.25}]
        } else {
            set xm [expr {$x2 - 0.25}]
        }
        if {$xm - $x1 < 0.075 - 1e-9 || $x2 - $xm < 0.075 - 1e-9} {
            kuplet::die "paint: slot [format %.3f $x1]..[format %.3f $x2] is too narrow for a step from W $wl to W $wr"
        }
        lassign [dy $kind $wl] ly1 ly2
        lassign [dy $kind $wr] ry1 ry2
        r $difflayer $x1 $ly1 $xm $ly2
        r $difflayer $xm $ry1 $x2 $ry2
        # contact column: 0.05 um from the gate at an island end, centred between two gates
        if {$i == 0} {
            set xc [expr {$x2 - 0.05 - 0.085}]
        } elseif {$i == $n - 1} {
            set xc [expr {$x1 + 0.05 + 0.085}]
        } elseif {$at eq "left"} {
            set xc [expr {$x1 + 0.05 + 0.085}]
        } elseif {$at eq "right"} {
            set xc [expr {$x2 - 0.05 - 0.085}]
        } else {
            set xc [expr {($x1 + $x2) / 2.0}]
        }
        if {$name eq ""} continue
        # on the 5 nm grid: a centre between two grid lines would round the cut's edges apart
        set xc [expr {round($xc * 200.0) / 200.0}]
        # cuts inside the narrower half (0.06 from its ends), their li1 (cuts +0.08) inside LIMITS
        set supply [expr {$name in {VGND VPWR}}]
        if {$lim eq ""} {
            set lim [expr {$kind eq "n" ? [list [expr {$supply ? -1 : 0.255}] 9] : [list -9 [expr {$supply ? 9 : $H - 0.255}]]}]
        }
        lassign $lim lilo lihi
        lassign [dy $kind [expr {min($wl, $wr)}]] dlo dhi
        set lo [expr {max($dlo + 0.06, $lilo + 0.08)}]
        set hi [expr {min($dhi - 0.06, $lihi - 0.08)}]
        set nc [expr {int(floor(($hi - $lo + 0.17) / 0.34 + 1e-6))}]
        if {$nc < 1} {
            kuplet::die "paint: $kind contact for $name at x [format %.3f $xc] does not fit W [format %.3f [expr {min($wl, $wr)}]] within li1 [format %.3f $lilo]..[format %.3f $lihi]"
        }
        set span [expr {$nc * 0.17 + ($nc - 1) * 0.17}]
        # supply cuts sit at the rail side, signal cuts centred in what they may use
        if {$supply} {
            set yc0 [expr {$kind eq "n" ? $lo : $hi - $span}]
        } else {
            set yc0 [expr {($lo + $hi) / 2.0 - $span / 2.0}]
        }
        # on the 5 nm grid, inside [lo, hi - span] (both on it: W, limits and enclosures are)
        set yc0 [expr {min(max(round($yc0 * 200.0) / 200.0, ceil($lo * 200.0 - 1e-6) / 200.0), floor(($hi - $span) * 200.0 + 1e-6) / 200.0)}]
        for {set k 0} {$k < $nc} {incr k} {
            set yb [expr {$yc0 + $k * 0.34}]
            r $contlayer [expr {$xc - 0.085}] $yb [expr {$xc + 0.085}] [expr {$yb + 0.17}]
        }
        set ylo [expr {$yc0 - 0.08}]; set yhi [expr {$yc0 + $span + 0.08}]
        li [expr {$xc - 0.085}] $ylo [expr {$xc + 0.085}] $yhi
        dict lappend out $name [list $xc $ylo $yhi]
        # supply slots strap straight into their rail
        if {$name eq "VGND" && $kind eq "n"} { li [expr {$xc - 0.085}] 0 [expr {$xc + 0.085}] $yhi }
        if {$name eq "VPWR" && $kind eq "p"} { li [expr {$xc - 0.085}] $ylo [expr {$xc + 0.085}] $H }
    }
    return $out
}

# ---- plan helpers: what every cell's plan shares ----------------------------------------
# Slot widths of an island (um): a contacted slot at an island end (0.04 + 0.17 + 0.05), one
# between two gates (0.05 + 0.17 + 0.05), the diffusion gap between islands (difftap.3), and the
# channel row where a gate contact fits beside the hd bands (0.19 above an n band of 0.65,
# licon.14; 0.235 below a p band of 1.00, licon.9 + psdm).
namespace eval paint {
    variable endw 0.26
    variable midw 0.27
    variable gapd 0.27
    variable ypad 1.16
}
# The plan's numbers in the caller's variables, under the names the plans use: g (gate length),
# e, m (end and mid slot widths), gap (diffusion gap), yP (the channel pad row), off (a pad beside
# a strap sits this far off its gate's centre), dps (pad to strap, centre to centre: li1 0.17 +
# li.3 0.17), dpp (pad to pad in one row: poly pads 0.27 + poly.2 0.21).
proc paint::plan_vars {} {
    variable gate; variable endw; variable midw; variable gapd; variable ypad
    foreach {v x} [list g $gate e $endw m $midw gap $gapd yP $ypad off 0.13 dps 0.34 dpp 0.48] { upvar $v u; set u $x }
}
# the first pin grid column (0.23 + 0.46 k) at or right of x
proc paint::grid_x {x} { return [expr {0.23 + 0.46 * ceil(($x - 0.23) / 0.46 - 1e-9)}] }
# the item boundaries of an island from x0 and its item widths (k-th item: xs k .. k+1)
proc paint::plan_row {x0 widths} { set xs [list $x0]; foreach w $widths { set x0 [expr {$x0 + $w}]; lappend xs $x0 }; return $xs }
# a slot between gates of different W needs room for the diffusion step (0.25 + 0.075)
proc paint::slotw {base dl dr} {
    if {abs([kuplet::w $dl] - [kuplet::w $dr]) > 1e-9} { return [expr {max($base, 0.325)}] }
    return $base
}
# contact columns of an island (paint::island's result): the K-th of NET, and its x
proc paint::col {d net {k 0}} { return [lindex [dict get $d $net] $k] }
proc paint::cx {d net {k 0}} { return [lindex [col $d $net $k] 0] }
# a gate's poly column from its left edge XL, YLO to YHI
proc paint::gatecol {xl ylo yhi} { poly $xl $ylo [expr {$xl + 0.15}] $yhi }
# met1 lanes 0.14 wide: a lane runs 0.07 past its end points and a jog 0.07 past its ends, so their
# corners are full
proc paint::lane {x1 x2 y} { m1 [expr {$x1 - 0.07}] [expr {$y - 0.07}] [expr {$x2 + 0.07}] [expr {$y + 0.07}] }
proc paint::jog {x y1 y2} { m1 [expr {$x - 0.07}] [expr {min($y1, $y2) - 0.07}] [expr {$x + 0.07}] [expr {max($y1, $y2) + 0.07}] }

# ---- cell frame --------------------------------------------------------------------------
# Rails, wells, implant hints, boundary and the hd LEF properties for a cell 'nsites' wide.
proc paint::frame {name nsites {psdm_x {}}} {
    variable H; variable site; variable width; variable cell
    set cell $name
    set width [expr {$nsites * $site}]
    set W $width
    # met1 rails 0.48 um, centred on the row edges; li1 rails 0.17 um under them
    m1 0 -0.24 $W 0.24
    m1 0 [expr {$H - 0.24}] $W [expr {$H + 0.24}]
    li 0 -0.085 $W 0.085
    li 0 [expr {$H - 0.085}] $W [expr {$H + 0.085}]
    # mcons on the rails at every site, as in hd
    for {set i 0} {$i < $nsites} {incr i} {
        set x [expr {$i * $site + 0.23}]
        r viali [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        r viali [expr {$x - 0.085}] [expr {$H - 0.085}] [expr {$x + 0.085}] [expr {$H + 0.085}]
    }
    # nwell as in hd: 0.19 um beyond the cell on three sides, from y = 1.305
    r nwell -0.19 1.305 [expr {$W + 0.19}] [expr {$H + 0.19}]
    # pwell marker carries the VNB label (not a drawn GDS layer)
    r pwell 0.145 -0.085 [expr {$W - 0.145}] 0.9
    property FIXED_BBOX 0um 0um ${W}um ${H}um
    property MASKHINTS_NSDM 0um -0.19um ${W}um 1.015um
    # psdm as hd (from 1.355) over the x ranges {XA XB ?YLO?} that hold p diffusion (default: all of
    # it); a range without it, or one starting higher (YLO), leaves room for poly contacts above the
    # channel (licon.9: 0.11 to psdm)
    if {![llength $psdm_x]} { set psdm_x [list [list 0 $W]] }
    set hint {}
    foreach r $psdm_x {
        lassign $r xa xb ylo
        if {$ylo eq ""} { set ylo 1.355 }
        lappend hint [g $xa]um [g $ylo]um [g $xb]um [g [expr {$H + 0.19}]]um
    }
    property MASKHINTS_PSDM {*}$hint
    property MASKHINTS_HVTP 0um 1.25um ${W}um ${H}um
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
}

# Put a port label on a rectangle (um) of 'layer'.
proc paint::pin {name idx layer x1 y1 x2 y2 class use} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $idx
    port $name class $class
    port $name use $use
}

# the supply pins, VGND VNB VPB VPWR, at port indices FIRST.. (after the cell's inputs)
proc paint::frame_pins {{first 3}} {
    variable H; variable width
    pin VGND $first metal1 0.145 -0.085 0.315 0.085 bidirectional ground
    pin VNB  [expr {$first + 1}] pwell  0.145 -0.085 0.315 0.085 bidirectional ground
    pin VPB  [expr {$first + 2}] nwell  0.145 [expr {$H - 0.085}] 0.315 [expr {$H + 0.085}] bidirectional power
    pin VPWR [expr {$first + 3}] metal1 0.145 [expr {$H - 0.085}] 0.315 [expr {$H + 0.085}] bidirectional power
}
