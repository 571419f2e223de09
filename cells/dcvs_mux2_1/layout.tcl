# layout.tcl -- paints kuplet__dcvs_mux2_1. Sourced in Magic after kuplet.tcl and paint.tcl, with
# the sizing table loaded. Widths come only from the table (every device has one finger); every
# coordinate below is computed from the design rules and the plan.
#
# Plan (left to right; NOTES.md gives the reasons):
#   p: [X |MPX Q| VPWR |MPR Q| QB] [A0T |MP0T A0N| VPWR |MP0 A0| A0N] [A1N |MP1 A1| VPWR |MP1T A1N| A1T]
#      [SN |MPS S| VPWR |MPQ QB| Q] [VPWR |MPY QB| Y]
#   n: [X |MNX Q| VGND] [QB |MNR0 SN| A0T |MN0T A0N| VGND |MN0 A0| A0N |MNQ0 SN| Q |MNQ1 S| A1N |MN1 A1|
#      VGND |MN1T A1N| A1T |MNR1 S| QB] [SN |MNS S| VGND |MNY QB| Y]
#   Every shared column (an inverter) has one poly from n to p; the pass nfets stand under p gaps and
#   the keepers over n gaps, so no column holds two gates of different nets.
# Channel row (y 1.16): one gate pad per net and column, or one pad on a poly bar that joins two
# neighbouring columns of one net (Q: MPX/MNX + MPR; S: MNR1 + MNS/MPS; QB: MPQ + MPY/MNY). Where a
# contact column of a net joins its n and p contacts through the channel (a li1 strap: X, QB, A0T,
# A0N, A1N, A1T, SN, Y), the pads beside it keep 0.34 from it (0.13 off their gate's centre); two
# pads in one row keep 0.48 apart.
# Wiring: li1 straps; the Q contact of the n row rises in li1 through the p gap above it to the Q
# lane (met1, track 2.21: Q bar pad, MPQ's drain); QB lane (met1 0.51: the two QB contacts of the
# n row, the QB bar pad); SN lane (met1 0.85: the SN strap, MNR0's and MNQ0's pads); S lane (met1
# 1.53: MNQ1's pad and the S bar pad, each rising in li1 through a p gap); A0N and A1N: the
# inverter's pad rises in li1 through the p supply slot to track 1.87 and met1 runs over the A0 / A1
# pad to the strap, which leaves track 1.19 over the A0 and A1 pads free for their pins.

paint::plan_vars                ;# g e m gap yP off dps dpp: tcl/paint.tcl
set nsup_top  0.825            ;# li1 top of a supply contact under the channel pads (pad li1 0.995 - 0.17)
set psup_bot  1.495            ;# li1 bottom of a supply contact over them (pad li1 1.325 + 0.17)
set ybar [list [expr {$yP - 0.075}] [expr {$yP + 0.075}]]   ;# poly bars along the channel row

# ---- the table, as this plan reads it ----------------------------------------------------
foreach d [dict keys $kuplet::size] {
    if {[kuplet::nf $d] != 1} { kuplet::die "$cell layout: $d has nf=[kuplet::nf $d]; this plan draws every device with one finger" }
    set lim [expr {[kuplet::dev $d type] eq "nfet" ? 0.65 : 1.00}]
    if {[kuplet::w $d] > $lim + 1e-9} { kuplet::die "$cell layout: $d W [kuplet::w $d] is beyond the hd band ($lim um)" }
}

# ---- x plan --------------------------------------------------------------------------------
set x0   0.135
set gX   [expr {$x0 + $e}]                               ;# MNX/MPX
set xX   [expr {$gX - 0.135}]                             ;# X strap
set n1end [expr {$gX + $g + $e}]                          ;# N1 = [X |MNX| VGND]
# MNR0: N2's first slot (QB, 0.27) a gap after N1; MPR's QB contact above N2's
set mnr0 [expr {max($n1end + $gap + 0.27, $gX + 2 * $g + [paint::slotw $m MPX MPR] + 0.27)}]
set mpr  [expr {$mnr0 - 0.27 - $g}]
set xQBl [expr {$mnr0 - 0.135}]                           ;# QB strap
set xQp  [expr {($gX + $g + $mpr) / 2.0}]                 ;# Q pad, on the bar MPX-MPR
set padR0 [expr {$mnr0 + 0.075 + $off}]
# MN0T: the A0T strap (0.135 left of it) 0.34 right of MNR0's pad
set mn0t [expr {max($padR0 + $dps + 0.135, $mpr + $g + $e + $gap + $e)}]
set xA0T [expr {$mn0t - 0.135}]
set pad0T [expr {$mn0t + 0.075 + $off}]
# A0: its pad, the pin, on a grid column 0.48 right of MN0T's; MN0 0.13 right of it
set pad0 [paint::grid_x [expr {$pad0T + $dpp}]]
set mn0  [expr {$pad0 + 0.055}]
set xA0N [expr {$mn0 + $g + 0.135}]                       ;# A0N strap (its n contact 0.05 from MN0)
set mnq0 [expr {$mn0 + $g + [paint::slotw $m MN0 MNQ0]}]
set padQ0 [expr {$mnq0 + 0.075 + $off}]
set xQn  [expr {$padQ0 + $dps}]                           ;# the Q contact of the n row, its riser
set padQ1 [expr {$xQn + $dps}]
set mnq1 [expr {$padQ1 + $off - 0.075}]
# A1: its pad, the pin, on a grid column right of MN1's centre, MN1 0.27 after MNQ1 at least
set pad1 [paint::grid_x [expr {$mnq1 + $g + [paint::slotw $m MNQ1 MN1] + 0.075 + $off}]]
set mn1  [expr {$pad1 - 0.075 - $off}]
set xA1N [expr {$mn1 - 0.135}]                            ;# A1N strap
set pad1T [expr {$pad1 + $dpp}]
set mn1t [expr {$pad1T + $off - 0.075}]
set xA1T [expr {$mn1t + $g + 0.135}]                      ;# A1T strap (its n contact 0.05 from MN1T)
set mnr1 [expr {$mn1t + $g + [paint::slotw $m MN1T MNR1]}]
set xQBr [expr {$mnr1 + $g + 0.135}]                      ;# the right QB contact of the n row
# S: the pin and pad on the bar MNR1-MNS, on a grid column 0.34 right of the A1T strap; the SN
# strap 0.34 right of it
set xS   [paint::grid_x [expr {$xA1T + $dps}]]
set mns  [expr {max($mnr1 + $g + $e + $gap + $e, $xS + $dps + 0.135)}]
set xSN  [expr {$mns - 0.135}]
set mpq  [expr {$mns + $g + [paint::slotw $m MPS MPQ]}]
# the Y inverter at the right edge (its strap 0.03 off a grid column, as hd's): the n VGND slot
# under MPQ and the p gap after MPQ's drain take the rounding to whole sites
set need [expr {$mpq + $g + $e + $gap + $e + $g + $e + 0.135}]
set nsites [expr {int(ceil($need / $paint::site - 1e-9))}]
set W    [expr {$nsites * $paint::site}]
set mny  [expr {$W - 0.135 - $e - $g}]
set xY   [expr {$mny + $g + 0.135}]
set xQBp [expr {($mpq + $g + $mny) / 2.0}]                ;# QB pad, on the bar MPQ-MPY
set xQpc [expr {$mpq + $g + 0.135}]                       ;# MPQ's drain (Q)

paint::frame $name $nsites

# ---- diffusion islands -------------------------------------------------------------------
proc vgnd {{at ""}} { global nsup_top; return [list slot VGND [list -1 $nsup_top] $at] }
proc vpwr {{at ""}} { global psup_bot; return [list slot VPWR [list $psup_bot 9] $at] }
set P1 [paint::island p [list {slot X} {gate MPX} [vpwr] {gate MPR} {slot QB}] \
    [paint::plan_row [expr {$gX - $e}] [list $e $g [expr {$mpr - $gX - $g}] $g $e]]]
set N1 [paint::island n [list {slot X} {gate MNX} [vgnd]] [paint::plan_row [expr {$gX - $e}] [list $e $g $e]]]
set P2 [paint::island p [list {slot A0T} {gate MP0T} [vpwr right] {gate MP0} {slot A0N}] \
    [paint::plan_row [expr {$mn0t - $e}] [list $e $g [expr {$mn0 - $mn0t - $g}] $g $e]]]
set P3 [paint::island p [list {slot A1N} {gate MP1} [vpwr left] {gate MP1T} {slot A1T}] \
    [paint::plan_row [expr {$mn1 - $e}] [list $e $g [expr {$mn1t - $mn1 - $g}] $g $e]]]
set P4 [paint::island p [list {slot SN} {gate MPS} [vpwr] {gate MPQ} {slot Q}] \
    [paint::plan_row [expr {$mns - $e}] [list $e $g [expr {$mpq - $mns - $g}] $g $e]]]
set P5 [paint::island p [list [vpwr] {gate MPY} {slot Y}] [paint::plan_row [expr {$mny - $e}] [list $e $g $e]]]
set N2 [paint::island n [list {slot QB} {gate MNR0} {slot A0T "" right} {gate MN0T} [vgnd left] {gate MN0} \
    {slot A0N "" left} {gate MNQ0} {slot Q} {gate MNQ1} {slot A1N "" right} {gate MN1} [vgnd right] {gate MN1T} \
    {slot A1T "" left} {gate MNR1} {slot QB}] \
    [paint::plan_row [expr {$mnr0 - 0.27}] [list 0.27 $g [expr {$mn0t - $mnr0 - $g}] $g [expr {$mn0 - $mn0t - $g}] $g \
        [expr {$mnq0 - $mn0 - $g}] $g [expr {$mnq1 - $mnq0 - $g}] $g [expr {$mn1 - $mnq1 - $g}] $g [expr {$mn1t - $mn1 - $g}] $g \
        [expr {$mnr1 - $mn1t - $g}] $g $e]]]
set N4 [paint::island n [list {slot SN} {gate MNS} [vgnd left] {gate MNY} {slot Y}] \
    [paint::plan_row [expr {$mns - $e}] [list $e $g [expr {$mny - $mns - $g}] $g $e]]]

# n-to-p straps in li1 through the channel
foreach {nd pd net} [list $N1 $P1 X $N2 $P1 QB $N2 $P2 A0T $N2 $P2 A0N $N2 $P3 A1N $N2 $P3 A1T $N4 $P4 SN $N4 $P5 Y] {
    lassign [paint::col $nd $net] xn nlo nhi; lassign [paint::col $pd $net] xp plo phi
    if {abs($xn - $xp) > 1e-6} { kuplet::die "$cell layout: $net n and p contacts are not aligned ([format %.3f $xn], [format %.3f $xp])" }
    paint::liv $xn $nlo $phi
}

# ---- poly --------------------------------------------------------------------------------
set nlo [expr {$paint::ndiff0 - 0.13}]
set phi [expr {$paint::pdiff1 + 0.13}]
foreach x [list $gX $mn0t $mn0 $mn1 $mn1t $mns $mny] { paint::gatecol $x $nlo $phi }
foreach x [list $mnr0 $mnq0 $mnq1] { paint::gatecol $x $nlo [expr {$yP + 0.165}] }
paint::gatecol $mnr1 $nlo [lindex $ybar 1]
foreach x [list $mpr $mpq] { paint::gatecol $x [lindex $ybar 0] $phi }
# bars: Q (MPX/MNX to MPR), S (MNR1 to MNS/MPS), QB (MPQ to MPY/MNY)
paint::poly $gX [lindex $ybar 0] [expr {$mpr + $g}] [lindex $ybar 1]
paint::poly $mnr1 [lindex $ybar 0] [expr {$mns + $g}] [lindex $ybar 1]
paint::poly $mpq [lindex $ybar 0] [expr {$mny + $g}] [lindex $ybar 1]

# ---- gate pads -----------------------------------------------------------------------------
foreach x [list $padR0 $pad0T $pad0 $padQ0 $padQ1 $pad1 $pad1T] { paint::pcon $x $yP }
# a pad on a bar between the columns XL (its right edge) and XR (left edge): where it comes within
# poly.2 of a column, the pad's poly reaches it (a notch of one net is still a spacing)
proc barpad {x xl xr} {
    global yP
    paint::pcon $x $yP
    set y1 [expr {$yP - 0.165}]; set y2 [expr {$yP + 0.165}]
    if {$x - 0.135 - $xl < 0.21} { paint::poly $xl $y1 [expr {$x - 0.135}] $y2 }
    if {$xr - $x - 0.135 < 0.21} { paint::poly [expr {$x + 0.135}] $y1 $xr $y2 }
}
barpad $xQp [expr {$gX + $g}] $mpr
barpad $xS [expr {$mnr1 + $g}] $mns
barpad $xQBp [expr {$mpq + $g}] $mny

# ---- li1 risers and met1 lanes ------------------------------------------------------------
set tQB 0.51; set tSN 0.85; set tS 1.53; set tN 1.87; set tQ 2.21
proc riser {x y1 y2} { paint::liv $x $y1 [expr {$y2 + 0.085}] }
# a jog from a pad's mcon (at Y1) to a lane (at Y2) as wide as the mcon's landing: a narrower one
# leaves a notch under 0.14 between the landing and the lane
proc padjog {x y1 y2} { paint::m1 [expr {$x - 0.145}] [expr {min($y1, $y2) - 0.07}] [expr {$x + 0.145}] [expr {max($y1, $y2) + 0.115}] }
# Q: the bar pad (jogging up), the n row's Q contact (a riser through the p gap), MPQ's drain
set cQn [paint::col $N2 Q]
riser $xQn [lindex $cQn 1] $tQ
paint::mcon $xQp $yP; paint::m1 [expr {$xQp - 0.145}] $yP [expr {$xQp + 0.145}] $tQ
paint::mcon $xQn $tQ
paint::mcon $xQpc $tQ
paint::lane $xQp $xQpc $tQ
# QB: the two QB contacts of the n row, the bar pad (jogging down)
paint::mcon $xQBl $tQB; paint::mcon $xQBr $tQB
paint::mcon $xQBp $yP; padjog $xQBp $yP $tQB
paint::lane $xQBl $xQBp $tQB
# SN: the strap, MNR0's and MNQ0's pads (jogging down)
paint::mcon $xSN $tSN
foreach x [list $padR0 $padQ0] { paint::mcon $x $yP; padjog $x $yP $tSN }
paint::lane $padR0 $xSN $tSN
# S: MNQ1's pad and the bar pad, each rising in li1 through a p gap
foreach x [list $padQ1 $xS] { riser $x $yP $tS; paint::mcon $x $tS }
paint::lane $padQ1 $xS $tS
# A0N, A1N: the inverter's pad rises in li1 through the p supply slot to track 1.87, the lane runs
# over the A0 / A1 pad to the strap
foreach {xp xs} [list $pad0T $xA0N $pad1T $xA1N] {
    riser $xp $yP $tN; paint::mcon $xp $tN; paint::mcon $xs $tN
    paint::lane [expr {min($xp, $xs)}] [expr {max($xp, $xs)}] $tN
}

# ---- pins ----------------------------------------------------------------------------------
# A0, A1: their pads, on grid columns, reached on track 1.19; S: its bar pad and riser (its met1
# lane is pin geometry too); X, Y: the output straps at the edges, 0.03 off their grid columns,
# reaching them in li1 as hd's do
set pinY [list 0.425 2.295]
foreach {pn idx x} [list A0 1 $pad0 A1 2 $pad1] {
    paint::pin $pn $idx locali [expr {$x - 0.085}] [expr {$yP - 0.165}] [expr {$x + 0.085}] [expr {$yP + 0.165}] input signal
}
paint::pin S 3 locali [expr {$xS - 0.085}] [expr {$yP - 0.165}] [expr {$xS + 0.085}] [expr {$tS + 0.085}] input signal
paint::frame_pins 4
foreach {pn idx xc} [list X 8 $xX Y 9 $xY] {
    set xg [expr {0.23 + 0.46 * round(($xc - 0.23) / 0.46)}]
    if {abs($xg - $xc) > 0.03 + 1e-6} { kuplet::die "$cell layout: output strap $pn at x [format %.3f $xc] is [format %.3f [expr {abs($xg - $xc)}]] um off its grid column" }
    paint::li [expr {min($xc, $xg) - 0.085}] [lindex $pinY 0] [expr {max($xc, $xg) + 0.085}] [lindex $pinY 1]
    paint::pin $pn $idx locali [expr {$xg - 0.085}] [lindex $pinY 0] [expr {$xg + 0.085}] [lindex $pinY 1] output signal
}
kuplet::log "$cell: [format %.3f $need] um needed"
kuplet::log "$cell: $nsites sites ([format %.2f $W] x 2.72 um)"

# ---- anchors for the planted-fault tests (tests/faults.tcl) -------------------------------
# the gate contact cut: MN0T's pad (A0N); the series cut: the pass pair's shared Q diffusion,
# between MNQ0 and the Q contact (MNQ0 loses Q)
set ::kuplet_anchor(only_contact) [list [expr {$pad0T - 0.085}] [expr {$yP - 0.085}] [expr {$pad0T + 0.085}] [expr {$yP + 0.085}]]
set ::kuplet_anchor(stack_cut)    [list [expr {$mnq0 + $g + 0.08}] 0.2 [expr {$mnq0 + $g + 0.15}] 0.9]

