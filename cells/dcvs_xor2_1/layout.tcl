# layout.tcl -- paints kuplet__dcvs_xor2_1. Sourced in Magic after kuplet.tcl and paint.tcl, with
# the sizing table loaded. Widths come only from the table (every device has one finger); every
# coordinate below is computed from the design rules and the plan (NOTES.md gives the reasons).
#
# Plan (left to right):
#   n: [X |MNX Q| VGND] gap [AT |MNR0 BN| QB |MNR1 B| AN |MNA A| VGND |MNAT AN| AT |MNQ1 B| Q |MNQ0 BN| AN]
#      gap [Y |MNY QB| VGND |MNB B| BN]
#   p: [X |MPX Q| VPWR |MPR Q| QB] gap [AN |MPA A| VPWR |MPAT AN| AT] gap [Q |MPQ QB| VPWR] gap
#      [Y |MPY QB| VPWR |MPB B| BN]
#   Split columns: MPR stands over MNR0 and MPQ over MNQ0. Their gates reach the output inverters
#   by poly bars along the top of the channel (Q: MPR to MNX/MPX; QB: MPQ to MNY/MPY), over the n
#   gap, so each keeper's gate needs no contact of its own. MNR1 and MNQ1 stand under p gaps.
#   The VPWR slot of MPX runs over the n gap to MPR.
# Straps (li1 from the n contact to the p contact): X, QB, AN, AT, Q, Y, BN. The AN strap also runs
#   in li1 over MNA (above the A pad) to MNAT's pad, so the A pin keeps a free met1 track.
# Channel: pads at y 1.16 on the inverter columns (one row: hd bands), at the lowest row their width
#   allows under the bars (MNR0, MNQ0) and on the n-only columns (MNR1, MNQ1, which rise in li1 to
#   the B lane). A pad beside a strap sits 0.13 off its gate's centre (0.34 from the strap).
# met1 lanes (hd tracks): AT 0.51 (t0 to the AT strap); AN 0.85 from MNAT's pad, dropping to 0.51
#   after the AT lane ends, to the chain's right AN end; BN 1.19 (MNR0, MNQ0 pads, the BN strap,
#   landed on 0.85);
#   B 1.53 (MNR1, MNQ1 risers, the B pad); QB 1.87 (QB strap, riser of the QB pad on MNY/MPY);
#   Q 2.21 (the Q pad on MNX/MPX, jogging up from 1.19, to the Q strap). The A pin is reached on
#   0.85, the B pin on its lane.

paint::plan_vars                ;# g e m gap yP off dps dpp: tcl/paint.tcl
set ybar [list 1.405 1.555]    ;# the keepers' poly bars along the top of the channel
set tr   {0.51 0.85 1.19 1.53 1.87 2.21}
lassign $tr tAT tAN tBN tB tQB tQ

# ---- the table, as this plan reads it ----------------------------------------------------
foreach d [dict keys $kuplet::size] {
    if {[kuplet::nf $d] != 1} { kuplet::die "$cell layout: $d has nf=[kuplet::nf $d]; this plan draws every device with one finger" }
    set lim [expr {[kuplet::dev $d type] eq "nfet" ? 0.65 : 1.00}]
    if {[kuplet::w $d] > $lim + 1e-9} { kuplet::die "$cell layout: $d W [kuplet::w $d] is beyond the hd band ($lim um)" }
}
proc ntop {d} { return [expr {$paint::ndiff0 + [kuplet::w $d]}] }
proc pbot {d} { return [expr {$paint::pdiff1 - [kuplet::w $d]}] }
# the lowest pad centre over an nfet (its contact 0.19 above the diffusion, licon.14)
proc padlow {d} { return [expr {round(([ntop $d] + 0.19 + 0.085) * 200.0) / 200.0}] }
# the bars pass 0.21 over the pads of MNR0 and MNQ0 and 0.075 under the p diffusion they cross
foreach d {MNR0 MNQ0} {
    if {[padlow $d] + 0.165 + 0.21 > [lindex $ybar 0] + 1e-9} { kuplet::die "$cell layout: $d W [kuplet::w $d] puts its pad under the keeper bar (at most 0.52 um)" }
}
foreach d {MPX MPY MPQ MPR} {
    if {[pbot $d] < [lindex $ybar 1] + 0.075 - 1e-9} { kuplet::die "$cell layout: $d W [kuplet::w $d] reaches down to the keeper bar (at most 0.855 um)" }
}
foreach d {MNX MNY MNA MNAT MNB} {
    if {[padlow $d] > $yP + 1e-9} { kuplet::die "$cell layout: $d W [kuplet::w $d] leaves no pad row at y $yP" }
}
foreach d {MPX MPY MPA MPAT MPB} {
    if {[pbot $d] < $yP + 0.085 + 0.235 - 1e-9} { kuplet::die "$cell layout: $d W [kuplet::w $d] leaves no pad row at y $yP (licon.9 to psdm)" }
}
# MNR0's and MNQ0's pads: their li1 0.17 over the chain's end contacts, which land the AT and AN
# lanes at 0.51 (li1 up to 0.595)
set yR0 [expr {max([padlow MNR0], 0.595 + 0.17 + 0.165)}]; set yQ0 [expr {max([padlow MNQ0], 0.595 + 0.17 + 0.165)}]
# the QB pad on the QB bar: its li1 0.17 over MNQ0's pad li1, which lands the BN lane at 1.19; its
# cut 0.11 under the psdm of MPQ's diffusion (licon.9), its poly 0.075 under that diffusion
set yQBp [expr {$tBN + 0.085 + 0.17 + 0.165}]
if {[pbot MPQ] - 0.125 < $yQBp + 0.085 + 0.11 - 1e-9 || [pbot MPQ] < $yQBp + 0.165 + 0.075 - 1e-9} {
    kuplet::die "$cell layout: MPQ W [kuplet::w MPQ] reaches down to the QB pad (at most [format %.3f [expr {$paint::pdiff1 - $yQBp - 0.085 - 0.11 - 0.125}]] um)"
}
# the AN strap's li1 over MNA: 0.17 over the A pad, 0.17 under the VPWR contact of MPA/MPAT
set yANw [list [expr {$yP + 0.165 + 0.17}] [expr {$yP + 0.165 + 0.34}]]
set vpwr3 [expr {[lindex $yANw 1] + 0.17}]

# ---- x plan --------------------------------------------------------------------------------
set x0   0.135
set x1   [expr {$x0 + $e}]                                ;# MNX/MPX
set xX   [expr {$x1 - 0.135}]                             ;# X strap
set pad1 [expr {$x1 + 0.075 + $off}]                      ;# Q pad, beside the X strap
# MNR0/MPR: after the n gap (the VPWR slot of MPX spans it); MNR0's pad (0.13 left of its centre,
# off the QB strap) and the Q pad keep their met1 landings apart on track 1.19
set x2   [expr {max($x1 + $g + $e + $gap + $e, $pad1 + $dpp + $off - 0.075)}]
set pad2 [expr {$x2 + 0.075 - $off}]
set xQB  [expr {$x2 + $g + 0.135}]                        ;# QB strap
# MNA: its pad, the A pin, on a grid column 0.13..0.19 right of MNA's centre; the AN strap 0.135
# left of MNA, at least 0.68 from the QB strap (MNR1's pad between them) and a p gap over MNR1
set x4min [expr {max($x2 + 1.10, $x2 + $g + [paint::slotw $m MNR0 MNR1] + $g + [paint::slotw $m MNR1 MNA])}]
set pad4 [paint::grid_x [expr {$x4min + 0.075 + 0.13}]]
set x4   [expr {max($x4min, $pad4 - 0.19 - 0.075)}]
set xAN  [expr {$x4 - 0.135}]
set pad3 [expr {($xQB + $xAN) / 2.0}]                     ;# MNR1's pad, midway between the straps
set x3   [expr {$pad3 - 0.075}]
# MNAT: its pad 0.48 from the A pad; the AN lane's landing on it 0.14 from the A pin's on 0.85
set pad5 [expr {$pad4 + max($dpp, 0.145 + 0.14 + 0.145)}]
set x5   [expr {max($pad5 + $off - 0.075, $x4 + $g + 0.325)}]
set pad5 [expr {$x5 + 0.075 - $off}]
set xAT  [expr {$x5 + $g + 0.135}]                        ;# AT strap
# MNQ1 between the AT and Q straps (as MNR1); MNQ0 and its pad, the chain's right AN end
set x7   [expr {max($x5 + 1.10, $x5 + $g + [paint::slotw $m MNAT MNQ1] + $g + [paint::slotw $m MNQ1 MNQ0])}]
set xQ   [expr {$x7 - 0.135}]                             ;# Q strap
set pad6 [expr {($xAT + $xQ) / 2.0}]
set x6   [expr {$pad6 - 0.075}]
set pad7 [expr {$x7 + 0.075 + $off}]
set xAN6 [expr {$x7 + $g + 0.135}]
# the AN lane drops from 0.85 to 0.51 past the AT lane's landing on the AT strap
set xjog [expr {$xAT + 0.145 + 0.14 + 0.07}]
# the QB pad on the QB bar just right of MNQ0/MPQ (0.17 over MNQ0's pad li, a psdm hole above it:
# licon.9), rising in li1 to the QB lane
set pad8 [expr {$x7 + $g + 0.10}]
# S_Y after the n gap: the Y strap, MNY/MPY, MNB/MPB (the B pad, a pin on a grid column,
# 0.13..0.19 left of MNB's centre)
set sY   [expr {$x7 + $g + $e + $gap}]
set x8   [expr {$sY + $e}]
set xY   [expr {$x8 - 0.135}]
set x9min [expr {$x8 + $g + [paint::slotw $m MNY MNB]}]
set pad9 [paint::grid_x [expr {$x9min + 0.075 - 0.19}]]
set x9   [expr {max($x9min, $pad9 + 0.13 - 0.075)}]
set xBN  [expr {$x9 + $g + 0.135}]
set need [expr {$x9 + $g + $e + $x0}]
set nsites [expr {int(ceil($need / $paint::site - 1e-9))}]
set W    [expr {$nsites * $paint::site}]
kuplet::log "$cell: [format %.3f $need] um needed"

# psdm as hd, but above the QB pad only from where MPQ's p diffusion needs it (psd.5a 0.125)
set psdm_hole [list [expr {$pad8 - 0.085 - 0.11}] [expr {$pad8 + 0.085 + 0.11}]]
if {[lindex $psdm_hole 1] > $sY - 0.125 + 1e-9} { kuplet::die "$cell layout: the QB pad's psdm hole reaches MPY's diffusion" }
paint::frame $name $nsites [list [list 0 [lindex $psdm_hole 0]] [list {*}$psdm_hole [expr {[pbot MPQ] - 0.125}]] [list [lindex $psdm_hole 1] $W]]

# ---- diffusion islands -------------------------------------------------------------------
# supply contacts kept away from the pads and wires over them
proc sup {net lim {at ""}} { return [list slot $net $lim $at] }
set nlow {-1 0.595}                                        ;# VGND li1 under the pads' li1 at 0.765
# the chain's end contacts, under MNR0's and MNQ0's pads, land a met1 lane at 0.51: li1 up to 0.595
set nend {0.255 0.595}
set NX [paint::island n [list {slot X} {gate MNX} [sup VGND $nlow]] [paint::plan_row [expr {$x1 - $e}] [list $e $g $e]]]
set PX [paint::island p [list {slot X} {gate MPX} [sup VPWR {1.905 9} left] {gate MPR} {slot QB}] \
    [paint::plan_row [expr {$x1 - $e}] [list $e $g [expr {$x2 - $x1 - $g}] $g $e]]]
set NM [paint::island n [list [list slot AT $nend] {gate MNR0} {slot QB "" left} {gate MNR1} {slot AN "" right} {gate MNA} \
    [sup VGND $nlow] {gate MNAT} {slot AT "" left} {gate MNQ1} {slot Q "" right} {gate MNQ0} [list slot AN $nend]] \
    [paint::plan_row [expr {$x2 - $e}] [list $e $g [expr {$x3 - $x2 - $g}] $g [expr {$x4 - $x3 - $g}] $g [expr {$x5 - $x4 - $g}] $g \
        [expr {$x6 - $x5 - $g}] $g [expr {$x7 - $x6 - $g}] $g $e]]]
set PA [paint::island p [list {slot AN} {gate MPA} [sup VPWR [list $vpwr3 9]] {gate MPAT} {slot AT}] \
    [paint::plan_row [expr {$x4 - $e}] [list $e $g [expr {$x5 - $x4 - $g}] $g $e]]]
set PQ [paint::island p [list {slot Q} {gate MPQ} [sup VPWR {2.125 9}]] [paint::plan_row [expr {$x7 - $e}] [list $e $g $e]]]
set NY [paint::island n [list {slot Y} {gate MNY} [sup VGND $nlow right] {gate MNB} {slot BN}] \
    [paint::plan_row [expr {$x8 - $e}] [list $e $g [expr {$x9 - $x8 - $g}] $g $e]]]
set PY [paint::island p [list {slot Y} {gate MPY} [sup VPWR {2.125 9}] {gate MPB} {slot BN}] \
    [paint::plan_row [expr {$x8 - $e}] [list $e $g [expr {$x9 - $x8 - $g}] $g $e]]]

# n-to-p straps in li1 through the channel
foreach {nd pd net k} [list $NX $PX X 0 $NM $PX QB 0 $NM $PA AN 0 $NM $PA AT 1 $NM $PQ Q 0 $NY $PY Y 0 $NY $PY BN 0] {
    lassign [paint::col $nd $net $k] xn nlo nhi; lassign [paint::col $pd $net] xp plo phi
    if {abs($xn - $xp) > 1e-6} { kuplet::die "$cell layout: $net n and p contacts are not aligned ([format %.3f $xn], [format %.3f $xp])" }
    paint::liv $xn $nlo $phi
}

# ---- poly --------------------------------------------------------------------------------
set nlo [expr {$paint::ndiff0 - 0.13}]
set phi [expr {$paint::pdiff1 + 0.13}]
foreach x [list $x1 $x4 $x5 $x8 $x9] { paint::gatecol $x $nlo $phi }
foreach {x y} [list $x2 $yR0 $x7 $yQ0 $x3 $yP $x6 $yP] { paint::gatecol $x $nlo [expr {$y + 0.165}] }
foreach x [list $x2 $x7] { paint::gatecol $x [lindex $ybar 0] $phi }
paint::poly $x1 [lindex $ybar 0] [expr {$x2 + $g}] [lindex $ybar 1]
paint::poly $x7 [lindex $ybar 0] [expr {$x8 + $g}] [lindex $ybar 1]

# ---- gate pads -----------------------------------------------------------------------------
foreach {x y} [list $pad1 $yP $pad2 $yR0 $pad3 $yP $pad4 $yP $pad5 $yP $pad6 $yP $pad7 $yQ0 $pad8 $yQBp $pad9 $yP] { paint::pcon $x $y }
# the Q pad reaches up to the Q bar (a 0.08 notch of one net is still a spacing)
paint::poly [expr {$pad1 - 0.135}] [expr {$yP + 0.165}] [expr {$pad1 + 0.135}] [lindex $ybar 0]
# li1 of the pads: down to 0.765 where a lane lands at 0.85, up to a riser's lane
paint::liv $pad4 0.765 [expr {$yP + 0.165}]                       ;# A pin, reached on 0.85
paint::liv $pad5 0.765 [lindex $yANw 1]                           ;# MNAT: AN from the wire, lane on 0.85
foreach x [list $pad3 $pad6] { paint::liv $x [expr {$yP - 0.165}] [expr {$tB + 0.085}] }   ;# B risers
paint::liv $pad9 [expr {$yP - 0.165}] [expr {$tB + 0.085}]         ;# B pad up to its lane
paint::liv $pad8 [expr {$yQBp - 0.165}] [expr {$tQB + 0.085}]      ;# QB riser
foreach {x y} [list $pad2 $yR0 $pad7 $yQ0] { paint::liv $x [expr {$y - 0.165}] [expr {$tBN + 0.085}] }
# the AN strap's li1 over MNA to MNAT's pad
paint::li [expr {$xAN - 0.085}] [lindex $yANw 0] [expr {$pad5 + 0.085}] [lindex $yANw 1]

# ---- met1 lanes ---------------------------------------------------------------------------
set cAT0 [paint::col $NM AT 0]; set cAN6 [paint::col $NM AN 1]
set xAT0 [lindex $cAT0 0]
# AT: the chain's left end to the AT strap
paint::mcon $xAT0 $tAT; paint::mcon $xAT $tAT; paint::lane $xAT0 $xAT $tAT
# AN: MNAT's pad on 0.85, drop to 0.51, the chain's right AN end
# (the landing 0.05 left of the pad: its corner keeps 0.14 from the AT lane's landing on the strap)
set mAN [expr {$pad5 - 0.05}]
paint::li [expr {$mAN - 0.085}] [expr {$tAN - 0.085}] [expr {$pad5 + 0.085}] [expr {$tAN + 0.085}]
paint::mcon $mAN $tAN; paint::lane $mAN $xjog $tAN; paint::jog $xjog $tAT $tAN
paint::mcon $xAN6 $tAT; paint::lane $xjog $xAN6 $tAT
# BN: MNR0's and MNQ0's pads, the BN strap
# (on the BN strap the lane drops to 0.85: a landing on 1.19 there would come within 0.14 of the
# B pad's landing on 1.53, corner to corner)
foreach x [list $pad2 $pad7] { paint::mcon $x $tBN }
paint::lane $pad2 $xBN $tBN; paint::jog $xBN $tAN $tBN; paint::mcon $xBN $tAN
# B: the risers of MNR1 and MNQ1, the B pad
# (the landing on the B pad is on its grid column: the B pin's access point is that cut)
foreach x [list $pad3 $pad6 $pad9] { paint::mcon $x $tB }
paint::lane $pad3 $pad9 $tB
# QB: the QB strap, the riser of the QB pad
foreach x [list $xQB $pad8] { paint::mcon $x $tQB }
paint::lane $xQB $pad8 $tQB
# Q: the Q pad on 1.19, up to 2.21, the Q strap
paint::mcon $pad1 $tBN; paint::jog $pad1 $tBN $tQ
paint::mcon $xQ $tQ; paint::lane $pad1 $xQ $tQ

# ---- pins ----------------------------------------------------------------------------------
set pinY [list 0.425 2.295]
paint::pin A 1 locali [expr {$pad4 - 0.085}] 0.765 [expr {$pad4 + 0.085}] [expr {$yP + 0.165}] input signal
paint::pin B 2 locali [expr {$pad9 - 0.085}] [expr {$yP - 0.165}] [expr {$pad9 + 0.085}] [expr {$tB + 0.085}] input signal
paint::frame_pins 3
# X at the left edge, 0.03 off its grid column (as hd); Y beside the n gap: its li1 reaches the
# nearest grid column under the QB pad (rows 0.425..0.825)
set xg [expr {0.23 + 0.46 * round(($xX - 0.23) / 0.46)}]
if {abs($xg - $xX) > 0.03 + 1e-6} { kuplet::die "$cell layout: X strap at x [format %.3f $xX] is off its grid column" }
paint::li [expr {min($xX, $xg) - 0.085}] [lindex $pinY 0] [expr {max($xX, $xg) + 0.085}] [lindex $pinY 1]
paint::pin X 7 locali [expr {$xg - 0.085}] [lindex $pinY 0] [expr {$xg + 0.085}] [lindex $pinY 1] output signal
set yg [paint::grid_x [expr {max($xY - 0.18, $xAN6 + 0.43)}]]
if {$yg > $x8 + $g + 0.04 + 1e-6} { kuplet::die "$cell layout: Y strap at x [format %.3f $xY] is [format %.3f [expr {$yg - $xY}]] um off its grid column" }
paint::li [expr {min($xY, $yg) - 0.085}] 0.425 [expr {max($xY, $yg) + 0.085}] 0.825
paint::pin Y 8 locali [expr {$yg - 0.085}] 0.425 [expr {$yg + 0.085}] 0.825 output signal
kuplet::log "$cell: $nsites sites ([format %.2f $W] x 2.72 um)"

# ---- anchors for the planted-fault tests (tests/faults.tcl) -------------------------------
# the gate contact cut: MNAT's pad (AN); the series cut: the Q slot between MNQ1 and its contact
# (MNQ1 loses Q); the pair's gate tie: MPQ's poly between the QB pad and its diffusion (MPQ's gate
# floats)
set ::kuplet_anchor(only_contact) [list [expr {$pad5 - 0.085}] [expr {$yP - 0.085}] [expr {$pad5 + 0.085}] [expr {$yP + 0.085}]]
set ::kuplet_anchor(stack_cut)    [list [expr {$x6 + $g + 0.03}] 0.2 [expr {$x6 + $g + 0.10}] 0.9]
set ::kuplet_anchor(pair_gate_cut) [list [expr {$x7 - 0.01}] [expr {$yQBp + 0.165 + 0.06}] [expr {$x7 + $g + 0.01}] [expr {[pbot MPQ] - 0.06}]]
