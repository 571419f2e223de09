# layout.tcl -- paints kuplet__dcvs_and2_1. Sourced in Magic after kuplet.tcl and paint.tcl, with
# the sizing table loaded. Widths and finger counts come only from the table; every coordinate
# below is computed from the design rules and the plan, none is tied to one sizing.
#
# Plan (left to right). Every device may take any W up to the hd bands (n 0.65, p 1.00): with
# both rows that wide the channel between them holds one row of gate contacts, so no gate column
# is split between an n gate and a p gate of different nets; the pull-down tree stands alone in
# the n row (the space above it carries its gate pads and wiring) and the cross-coupled pFETs
# stand where the n row is empty.
#   L   n: [X|MNX|VGND|MNX|X ... VGND|MNA|A_N ...]   p: [X|MPX|VPWR ... VPWR|MPA|A_N ...]
#       output inverter X (nf fingers, X at the cell edge when nf is odd) sharing its inner supply
#       slot with the input inverter A (nf fingers, the first A_N strap after its first gate).
#   Mn  n: [Q|MN1 (A)|n1|MN2 (B)|VGND|MN3 (A_N)|QB|MN4 (B_N)|VGND]             (n row only)
#   RB  n: [B_N|MNB|VGND ...]   p: [B_N|MPB|VPWR ...|MP2 (Q)|QB]   input inverter B (nf fingers,
#       the B_N strap facing the tree); MP2 shares its last supply slot (nf odd) or stands in an
#       island of its own, [VPWR|MP2|QB] (nf even)
#   RY  n: [VGND|MNY|Y ...] p: [Q|MP1 (QB)|VPWR|MPY|Y ...]  MP1 beside output inverter Y (nf)
# The tree and the cross-coupled pair have one finger each (a finger plan of their own would have
# to split the series stack and the pair's drains); the four inverters take any nf.
# Wiring:
#   li1   A pin: a vertical strip on a grid column in L's supply slot, pad on MNA/MPA's first gate.
#         The output straps of one inverter (X, Y, A_N, B_N) are joined along the channel row.
#         B pin: a horizontal strip over the tree's channel from MN2's pad to the B pad.
#         A_N (y 1.70) and B_N (y 2.24) run above the tree to the pads of MN3 and MN4.
#         QB: MP2's drain down to the channel, under MP1's drain, to the pad of MP1 + MNY/MPY.
#   poly  A bar: MNA/MPA's gate under the A_N strap to MN1. B bar: MNB/MPB's gate under the B_N
#         strap to the B pad. QB bar: MP1 to every MNY/MPY finger. Q bar: the MNX/MPX fingers.
#   met1  Q lane (track 1.87): MNX/MPX pad, the tree's Q, MP2's pad, MP1's drain.
#         QB lane (track 0.51): the tree's QB to the QB strip in RB/RY.
# The cell's width in sites follows from the fingers (and the pin grid, and a W step between
# neighbouring gates of different width); W changes only y.

set site $paint::site
set g    $paint::gate
set endw $paint::endw         ;# slot widths and the channel pad row: tcl/paint.tcl
set midw $paint::midw
set gapd $paint::gapd
set yP   $paint::ypad
set yA   [list 0.96 1.11]     ;# poly bars in the channel: 0.075 above the n band (poly.4)
set yQb  [list 0.995 1.145]   ;# finger bars: the bottom of the channel pads
set yAN  1.70                 ;# A_N lane and MN3's pad (pad poly 0.21 above MN2's)
set yBN  2.24                 ;# B_N lane and MN4's pad (0.21 above MN3's)
set tQ   1.87                 ;# met1 track of the Q lane (clear of the B pin on 1.19)
set tQB  0.51                 ;# met1 track of the QB lane (clear of the B pin on 1.19)
set tP   1.19                 ;# met1 track through the channel pads
set nsup_top  0.825           ;# li1 top of a supply/G contact under a channel pad (pad li 0.995 - 0.17)
set psup_bot  1.495           ;# li1 bottom of a p contact over a channel pad (pad li 1.325 + 0.17)
set pinY [list 0.425 2.295]   ;# vertical pin strips: an mcon on every track from 0.51 to 2.21

# A slot item of an inverter's island in ROW (n/p): its output NET when OUT, else the supply,
# whose contact keeps below the channel pads (n) or above them (p, or above PLO when given).
proc islot {row out net {plo ""} {at ""}} {
    global nsup_top psup_bot
    if {$out} { return [list slot $net "" $at] }
    if {$row eq "n"} { return [list slot VGND [list -1 $nsup_top] $at] }
    return [list slot VPWR [list [expr {$plo eq "" ? $psup_bot : $plo}] 9] $at]
}

# ---- the table, as this plan reads it ----------------------------------------------------
foreach {n p} {MNX MPX MNY MPY MNA MPA MNB MPB} {
    if {[kuplet::nf $n] != [kuplet::nf $p]} { kuplet::die "$cell layout: $n has nf=[kuplet::nf $n] and $p nf=[kuplet::nf $p]; an inverter's fingers share their gate columns, so they must be equal" }
}
foreach d {MN1 MN2 MN3 MN4 MP1 MP2} {
    if {[kuplet::nf $d] != 1} { kuplet::die "$cell layout: $d has nf=[kuplet::nf $d]; this plan draws the tree and the cross-coupled pair with one finger each (the inverters take any nf)" }
}
foreach d [dict keys $kuplet::size] {
    set lim [expr {[kuplet::dev $d type] eq "nfet" ? 0.65 : 1.00}]
    if {[kuplet::w $d] > $lim + 1e-9} { kuplet::die "$cell layout: $d W [kuplet::w $d] is beyond the hd band ($lim um per finger); use fingers" }
}
set nfX [kuplet::nf MNX]; set nfY [kuplet::nf MNY]; set nfA [kuplet::nf MNA]; set nfB [kuplet::nf MNB]

# ---- x plan ------------------------------------------------------------------------------
# L: the X inverter's slots from the cell edge alternate X / supply and end with the supply slot
# it shares with the A inverter.
set itn {}; set itp {}; set wl {}
for {set i 0} {$i <= $nfX} {incr i} {
    set out [expr {($nfX - $i) % 2 == 1}]
    set at [expr {$i == $nfX ? "left" : ""}]
    lappend itn [islot n $out X "" $at]
    lappend itp [islot p $out X "" $at]
    if {$i == 0} { lappend wl $endw } elseif {$i < $nfX} { lappend wl $midw }
    if {$i < $nfX} { lappend itn {gate MNX}; lappend itp {gate MPX}; lappend wl $g }
}
# an X strap inside the island (nf even) is put on a grid column by moving the island right;
# one at the cell edge (nf odd) reaches the grid column outward instead (below)
set x 0.135
if {$nfX % 2 == 0} {
    set xc [expr {$x + $endw + $g + 0.135}]
    set x [expr {$x + [paint::grid_x $xc] - $xc}]
}
set xs [paint::plan_row $x $wl]
set gQl [expr {[lindex $xs end] - $g}]; set gQr [lindex $xs end]
# the A pin: a vertical li1 strip on a grid column in the shared supply slot, 0.17 from the
# supply contact (at 0.135 past the last X gate) and from the A_N strap (0.05 past MNA's gate)
set xA  [paint::grid_x [expr {$gQr + 0.135 + 0.34}]]
set gAl [expr {$xA + 0.055}]
# the A inverter's fingers: A_N and supply slots alternate from the first A_N; the A_N straps are
# joined in the channel row, the A_N lane leaves from the last one, and a supply slot after it
# (nf even) keeps its p contact above the lane
lappend wl [expr {$gAl - $gQr}]
for {set i 1} {$i <= $nfA} {incr i} {
    set out [expr {$i % 2 == 1}]
    lappend wl $g [expr {$i == $nfA ? $endw : $midw}]
    lappend itn {gate MNA} [islot n $out A_N]
    lappend itp {gate MPA} [islot p $out A_N [expr {$i == $nfA ? $yAN + 0.085 + 0.17 : ""}]]
}
set Lxs [paint::plan_row $x $wl]
set Lend [lindex $Lxs end]

# Mn: the pull-down tree
set x [expr {$Lend + $gapd}]
set Mxs [paint::plan_row $x [list $endw $g [paint::slotw $midw MN1 MN2] $g [paint::slotw $midw MN2 MN3] $g [paint::slotw $midw MN3 MN4] $g $endw]]
lassign [lmap k {1 3 5 7} {lindex $Mxs $k}] mn1 mn2 mn3 mn4
set Mend [lindex $Mxs end]

# B pad: right of MN4, 0.21 from its gate (poly.2); B_N strap 0.17 (li.3) right of the pad
set xBp [expr {$mn4 + $g + 0.21 + 0.135}]
set xBN [expr {$xBp + 0.085 + 0.17 + 0.085}]
set x [expr {$xBN - 0.125}]
if {$x < $Mend + $gapd - 1e-9} { set x [expr {$Mend + $gapd}] }
# the B inverter's fingers from the B_N strap facing the tree: B_N and supply slots alternate;
# with nf odd MP2 shares the last supply slot, with nf even (a B_N slot last) it gets an island
# of its own, [VPWR|MP2|QB], beyond a diffusion gap
set wbp [list $endw]; set itpB [list {slot B_N}]; set itnB [list {slot B_N}]
for {set i 1} {$i <= $nfB} {incr i} {
    set out [expr {$i % 2 == 0}]
    set last [expr {$i == $nfB}]
    lappend wbp $g
    lappend itpB {gate MPB} [islot p $out B_N]
    lappend itnB {gate MNB} [islot n $out B_N]
    lappend wbp [expr {$last ? ($out ? $endw : [paint::slotw $midw MPB MP2]) : $midw}]
}
set RBn [paint::plan_row $x [lreplace $wbp end end $endw]]
set itpMP2 [list {gate MP2} [list slot QB [list $psup_bot [expr {$paint::H - 0.255}]]]]
if {$nfB % 2 == 1} {
    lappend wbp $g $endw
    lappend itpB {*}$itpMP2
    set RBp [paint::plan_row $x $wbp]
    set RB2p {}
} else {
    set RBp [paint::plan_row $x $wbp]
    set RB2p [paint::plan_row [expr {[lindex $RBp end] + $gapd}] [list $endw $g $endw]]
}
set mp2 [expr {$nfB % 2 == 1 ? [lindex $RBp end-2] : [lindex $RB2p 1]}]
set xQB [expr {($nfB % 2 == 1 ? [lindex $RBp end] : [lindex $RB2p end]) - 0.125}]

# RY: MP1 then the Y inverter's fingers; right-aligned to the cell edge (the slack between RB
# and RY, the QB strip's diffusion gap, takes the rounding to whole sites)
set wry [list $endw $g [paint::slotw $midw MP1 MPY]]
set itp2 [list [list slot Q [list 1.445 [expr {$paint::H - 0.255}]]] {gate MP1} [islot p 0 Y]]
set wrn [list $endw]
set itn2 [list [islot n 0 Y]]
for {set i 1} {$i <= $nfY} {incr i} {
    set out [expr {$i % 2 == 1}]
    lappend wry $g; lappend wrn $g
    lappend itp2 {gate MPY} [islot p $out Y]
    lappend itn2 {gate MNY} [islot n $out Y]
    set w [expr {$i == $nfY ? $endw : $midw}]
    lappend wry $w; lappend wrn $w
}
set ry_len 0; foreach w $wry { set ry_len [expr {$ry_len + $w}] }
# a Y strap inside the island (nf even) sits on a grid column: the island moves left from the edge
set shiftY 0
if {$nfY % 2 == 0} {
    set d [expr {0.135 + $endw + $g + 0.135}]   ;# the last Y strap from the cell's right edge
    set shiftY [expr {[paint::grid_x $d] - $d}]         ;# grid columns lie 0.23 + 0.46k from either edge
}
set need [expr {$xQB + 0.125 + $gapd + $ry_len + 0.135 + $shiftY}]
set nsites [expr {int(ceil($need / $site - 1e-9))}]
set W [expr {$nsites * $site}]
set x [expr {$W - 0.135 - $ry_len - $shiftY}]
set RYp [paint::plan_row $x $wry]
set mp1 [lindex $RYp 1]
set xQ  [expr {$x + 0.125}]
set RYn [paint::plan_row [expr {[lindex $RYp 3] - $endw}] $wrn]

paint::frame $name $nsites [list [list 0 [expr {$Lend + 0.125}]] [list [expr {[lindex $RBp 0] - 0.125}] $W]]

# ---- diffusion islands -------------------------------------------------------------------
set nL  [paint::island n $itn $Lxs]
set pL  [paint::island p $itp $Lxs]
set nM  [paint::island n [list {slot Q {0.255 1.275}} {gate MN1} {slot ""} {gate MN2} [islot n 0 ""] {gate MN3} {slot QB {0.255 0.935}} {gate MN4} [islot n 0 ""]] $Mxs]
set nRB [paint::island n $itnB $RBn]
set pRB [paint::island p $itpB $RBp]
if {[llength $RB2p]} {
    set pRB [dict merge $pRB [paint::island p [list [islot p 0 ""] {*}$itpMP2] $RB2p]]
}
set pRY [paint::island p $itp2 $RYp]
set nRY [paint::island n $itn2 $RYn]


# n-to-p straps in li1: X, A_N, B_N, Y (every finger's output slot)
foreach {nd pd net} [list $nL $pL X $nL $pL A_N $nRB $pRB B_N $nRY $pRY Y] {
    if {![dict exists $nd $net]} continue
    foreach cn [dict get $nd $net] cp [dict get $pd $net] {
        lassign $cn xn nlo nhi; lassign $cp xp plo phi
        if {abs($xn - $xp) > 1e-6} { kuplet::die "$cell layout: $net n and p contacts are not aligned" }
        paint::liv $xn $nlo $phi
    }
}
# several output straps of one inverter: joined in li1 along the channel row
foreach {nd net} [list $nL X $nRY Y $nL A_N $nRB B_N] {
    set xsn [lmap c [dict get $nd $net] {lindex $c 0}]
    if {[llength $xsn] > 1} { paint::lih [lindex $xsn 0] [lindex $xsn end] $yP }
}

# ---- poly: gate columns ------------------------------------------------------------------
set nlo [expr {$paint::ndiff0 - 0.13}]
set phi [expr {$paint::pdiff1 + 0.13}]
# full columns of the inverters
for {set k 1} {$k < [llength $Lxs] - 1} {incr k 2} { paint::gatecol [lindex $Lxs $k] $nlo $phi }
for {set k 1} {$k < [llength $RBn] - 1} {incr k 2} { paint::gatecol [lindex $RBn $k] $nlo $phi }
for {set k 3} {$k < [llength $RYp] - 1} {incr k 2} { paint::gatecol [lindex $RYp $k] $nlo $phi }
# the tree's gates rise to their pads; the pFETs' gates come down to theirs
paint::gatecol $mn1 $nlo [lindex $yA 1]
paint::gatecol $mn2 $nlo [expr {$yP + 0.165}]
paint::gatecol $mn3 $nlo [expr {$yAN + 0.165}]
paint::gatecol $mn4 $nlo [expr {$yBN + 0.165}]
paint::gatecol $mp2 [expr {$yP - 0.165}] $phi
paint::gatecol $mp1 [expr {$yP - 0.165}] $phi
# A bar: MNA/MPA's gate under the A_N strap and the tree's Q contact to MN1
paint::poly $gAl [lindex $yA 0] [expr {$mn1 + $g}] [lindex $yA 1]
# B bar: MNB/MPB's gate under the B_N strap to the B pad
paint::poly $xBp [lindex $yA 0] [expr {[lindex $RBn end-1]}] [lindex $yA 1]
# Q bar: every MNX/MPX finger; QB bar: MP1 and every MNY/MPY finger
if {$nfX > 1} { paint::poly [lindex $Lxs 1] [lindex $yQb 0] $gQr [lindex $yQb 1] }
paint::poly $mp1 [lindex $yQb 0] [lindex $RYp end-1] [lindex $yQb 1]

# ---- gate pads (pc + li1) ----------------------------------------------------------------
# MNX/MPX: on the last finger, 0.205 into the supply slot (0.17 clear of the X strap on its left)
set xQp [expr {$gQl + 0.205}]
paint::pcon $xQp $yP
# A: on the pin column, its poly reaching MNA/MPA's gate
paint::pcon $xA $yP
paint::liv $xA {*}$pinY
set mn2c [expr {$mn2 + 0.075}]; set mn3c [expr {$mn3 + 0.075}]; set mn4c [expr {$mn4 + 0.075}]
paint::pcon $mn2c $yP
paint::pcon $mn3c $yAN
paint::pcon $mn4c $yBN
paint::pcon $xBp $yP
set mp2c [expr {$mp2 + 0.075}]; set mp1c [expr {$mp1 + 0.075}]
paint::pcon $mp2c $yP
# MP1's pad takes its li1 enclosure left/right: MP1's drain comes down to 0.2 above it
paint::pcon $mp1c $yP {0.08 0 0.08 0}

# ---- li1 wiring --------------------------------------------------------------------------
# B pin: MN2's pad to the B pad along met1 track 1.19 (an mcon fits on it anywhere)
paint::li $mn2c [expr {$tP - 0.085}] $xBp [expr {$tP + 0.085}]
# A_N and B_N lanes above the tree
set xAN [lindex [dict get $nL A_N] end 0]; set xBNs [paint::cx $nRB B_N]
paint::lih [expr {$xAN - 0.085}] $mn3c $yAN
paint::lih $mn4c [expr {$xBNs + 0.085}] $yBN
# QB: MP2's drain (RB's right end) jogs 0.18 right in the p band, comes down to the channel row
# and runs under MP1's drain to MP1's pad
set qbc [paint::col $pRB QB]
set xd [expr {[lindex $qbc 0] + 0.18}]
paint::li [expr {[lindex $qbc 0] - 0.085}] [lindex $qbc 1] [expr {$xd + 0.085}] [expr {[lindex $qbc 1] + 0.17}]
paint::liv $xd [expr {$yP - 0.085}] [expr {[lindex $qbc 1] + 0.17}]
paint::lih $xd $mp1c $yP
# X and Y pins: the output strap nearest the cell's edge. With an even nf it is inside the island,
# which was placed to put it on a grid column; with an odd nf it is at the edge, 0.03 off the
# grid column, and reaches it outward (nothing lies between it and the edge).
set cX [paint::col $nL X 0]; set cY [lindex [dict get $nRY Y] end]
foreach c [list $cX $cY] {
    set xc [lindex $c 0]
    set xg [expr {0.23 + 0.46 * round(($xc - 0.23) / 0.46)}]
    if {abs($xg - $xc) > 0.03 + 1e-6} { kuplet::die "$cell layout: output strap at x [format %.3f $xc] is [format %.3f [expr {abs($xg - $xc)}]] um off its grid column" }
    if {abs($xg - $xc) > 1e-6} { paint::li [expr {min($xc, $xg) - 0.085}] [lindex $pinY 0] [expr {max($xc, $xg) + 0.085}] [lindex $pinY 1] }
}

# ---- met1 lanes (0.14 wide, landings 0.29 x 0.23 at each mcon) ----------------------------
# Q: MNX/MPX pad, the tree's Q contact, MP2's pad (each at 1.19, jogging up), MP1's drain (on the lane)
set xMQ [paint::cx $nM Q]
paint::liv $xMQ [lindex [paint::col $nM Q] 1] [expr {$tP + 0.085}]
paint::liv $xQ [expr {$tQ - 0.085}] [lindex [paint::col $pRY Q] 2]
foreach xj [list $xQp $xMQ $mp2c] { paint::mcon $xj $tP; paint::jog $xj $tP $tQ }
paint::mcon $xQ $tQ
paint::lane $xQp $xQ $tQ
# QB: the tree's QB contact (on the lane), the QB strip in the channel row (jogging up to 1.19)
set xMQB [paint::cx $nM QB]
set xm [expr {[lindex $qbc 0] + 0.27}]
paint::liv $xMQB [lindex [paint::col $nM QB] 1] [expr {$tQB + 0.085}]
paint::mcon $xMQB $tQB
paint::li [expr {$xm - 0.085}] [expr {$yP - 0.085}] [expr {$xm + 0.085}] [expr {$tP + 0.085}]
paint::mcon $xm $tP
paint::jog $xm $tQB $tP
paint::lane $xMQB $xm $tQB

# ---- pins ----------------------------------------------------------------------------------
paint::pin A 1 locali [expr {$xA - 0.085}] [lindex $pinY 0] [expr {$xA + 0.085}] [lindex $pinY 1] input signal
paint::pin B 2 locali $mn2c [expr {$tP - 0.085}] $xBp [expr {$tP + 0.085}] input signal
paint::frame_pins
paint::pin X 7 locali [expr {[lindex $cX 0] - 0.085}] [lindex $pinY 0] [expr {[lindex $cX 0] + 0.085}] [lindex $pinY 1] output signal
paint::pin Y 8 locali [expr {[lindex $cY 0] - 0.085}] [lindex $pinY 0] [expr {[lindex $cY 0] + 0.085}] [lindex $pinY 1] output signal
kuplet::log "$cell: [format %.3f $need] um needed"
kuplet::log "$cell: $nsites sites ([format %.2f $W] x 2.72 um), X nf $nfX, Y nf $nfY"

# ---- anchors for the planted-fault tests (tests/faults.tcl) -------------------------------
# Places on this layout where CI damages a copy; derived from the plan above, not typed.
set xn1 [expr {($mn1 + $g + $mn2) / 2.0}]
set ::kuplet_anchor(stack_cut)    [list [expr {$xn1 - 0.035}] 0.2 [expr {$xn1 + 0.035}] 0.9]     ;# MN1-MN2 inner node n1
set ::kuplet_anchor(only_contact) [list [expr {$mn3c - 0.085}] [expr {$yAN - 0.085}] [expr {$mn3c + 0.085}] [expr {$yAN + 0.085}]] ;# MN3 gate (A_N)
# DRC probes go above the A_N lane over MN1/MN2, where the tree's top region is free:
# li1 probe 0.17 x 0.34 at a distance from the right edge of L's last contact column (the A_N
# strap, or with an even A finger count its supply contact), the A_N lane 0.215 below it
set ::kuplet_anchor(drc_li)   [list [expr {$Lend - 0.125 + 0.085}] 2.00 2.34]
# poly probe: a vertical bar of width w from its left edge, over n1
set ::kuplet_anchor(drc_poly) [list [paint::g [expr {$xn1 - 0.075}]] 1.98 2.46]
# mcon probe: li1 pad, mcon, met1 enclosing by 0.10 left/right, 0.03 on top and e below,
# centred over MN2 (0.155 from the Q lane below and the VPWR rail above)
set ::kuplet_anchor(drc_mcon) [list [paint::g $mn2c] 2.21]
