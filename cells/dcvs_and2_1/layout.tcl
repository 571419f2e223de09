# layout.tcl -- paints kuplet__dcvs_and2_1. Sourced in Magic after kuplet.tcl and paint.tcl,
# with the sizing table loaded. Widths come only from the table; positions from the plan below.
#
# Floorplan, left to right (n row / p row), three diffusion islands:
#   L: X | MNX,MPX (Q)  | VGND/VPWR | MNA,MPA (A) | A_N
#   M: Q | MN1 (A) / MP1 (QB) | n1 / VPWR | MN2 (B) | VGND | MN3 (A_N) | QB | MN4 (B_N) / MP2 (Q) | VGND / VPWR
#   R: B_N | MNB,MPB (B) | VGND/VPWR | MNY,MPY (QB) | Y
# Wiring: n-to-p straps in li1 (X, Y, A_N, B_N, Q, QB); gate pads in three rows in the
# channel between the rows; met1 lanes carry B (R1), Q (R2), QB (R3) and A_N (R4) across.
# A reaches the stack's MN1 through a poly bar under the A_N and Q straps.

namespace eval cellplan {}
set P paint
set g   0.15
set l2g 0.05
# rows between the diffusions (li pads / met1 lanes)
set R1 0.95
set R2 1.32
set R3 1.69
set R4 2.06

# the template only leaves room for the three pad rows if the devices stay in their bands
foreach d {MNA MNB MN1 MN2 MN3 MN4 MNX MNY} {
    if {[kuplet::w $d] > 0.42 + 1e-9} { kuplet::die "dcvs_and2_1 layout: $d W [kuplet::w $d] exceeds the 0.42 um nfet band of this floorplan" }
}
foreach d {MPA MPB MP1 MP2} {
    if {[kuplet::w $d] > 0.42 + 1e-9} { kuplet::die "dcvs_and2_1 layout: $d W [kuplet::w $d] exceeds the 0.42 um pfet band beside the R3 pads" }
}
foreach d {MPX MPY} {
    if {[kuplet::w $d] > 0.475 + 1e-9} { kuplet::die "dcvs_and2_1 layout: $d W [kuplet::w $d] exceeds the 0.475 um pfet band of this floorplan (licon.9 to the R3 pads)" }
}

set nsites 12
paint::frame kuplet__dcvs_and2_1 $nsites
set W $paint::width

# ---- x plan ------------------------------------------------------------------------------
set endslot [expr {0.04 + 0.17 + $l2g}]   ;# contact at an island end
set slot    [expr {$l2g + 0.17 + $l2g}]   ;# contact between two gates
set midLR   0.40                            ;# L/R supply slot: room for one offset pad each side
set gap     [expr {($W - 2*0.135 - 2*(2*$endslot + 2*$g + $midLR) - (2*$endslot + 4*$g + 3*$slot)) / 2.0}]
if {$gap < 0.27} { kuplet::die "dcvs_and2_1 layout: $nsites sites leave a diffusion gap of $gap < 0.27" }

set x 0.135
# island L
set L [list $x]
foreach w [list $endslot $g $midLR $g $endslot] { set x [expr {$x + $w}]; lappend L $x }
set x [expr {$x + $gap}]
set M [list $x]
foreach w [list $endslot $g $slot $g $slot $g $slot $g $endslot] { set x [expr {$x + $w}]; lappend M $x }
set x [expr {$x + $gap}]
set R [list $x]
foreach w [list $endslot $g $midLR $g $endslot] { set x [expr {$x + $w}]; lappend R $x }

# gate left edges
set c1 [lindex $L 1]; set c2 [lindex $L 3]
set c3 [lindex $M 1]; set c4 [lindex $M 3]; set c5 [lindex $M 5]; set c6 [lindex $M 7]
set c7 [lindex $R 1]; set c8 [lindex $R 3]

# ---- diffusion islands -------------------------------------------------------------------
set nL [paint::island n {{slot X} {gate MNX} {slot VGND} {gate MNA} {slot A_N}} $L]
set pL [paint::island p {{slot X} {gate MPX} {slot VPWR} {gate MPA} {slot A_N}} $L]
set nM [paint::island n {{slot Q} {gate MN1} {slot ""} {gate MN2} {slot VGND} {gate MN3} {slot QB} {gate MN4} {slot VGND}} $M]
set pM1 [paint::island p {{slot Q} {gate MP1} {slot VPWR}} [lrange $M 0 3]]
set pM2 [paint::island p {{slot QB} {gate MP2} {slot VPWR}} [lrange $M 6 9]]
set nR [paint::island n {{slot B_N} {gate MNB} {slot VGND} {gate MNY} {slot Y}} $R]
set pR [paint::island p {{slot B_N} {gate MPB} {slot VPWR} {gate MPY} {slot Y}} $R]

proc cx {d net} { return [lindex [dict get $d $net] 0 0] }
proc ctop {d net} { return [lindex [dict get $d $net] 0 2] }
proc cbot {d net} { return [lindex [dict get $d $net] 0 1] }

# n-to-p straps in li1 (0.17 wide, from the n contacts to the p contacts)
foreach {nd pd net} [list $nL $pL X $nL $pL A_N $nM $pM1 Q $nM $pM2 QB $nR $pR B_N $nR $pR Y] {
    set xc [cx $nd $net]
    if {abs($xc - [cx $pd $net]) > 1e-6} { kuplet::die "layout: $net n and p contacts are not aligned" }
    paint::liv $xc [cbot $nd $net] [ctop $pd $net]
}

# ---- poly: full gates (n and p share the gate) --------------------------------------------
proc gatecol {xl ylo yhi} { paint::poly $xl $ylo [expr {$xl + 0.15}] $yhi }
set nlo [expr {$paint::ndiff0 - 0.13}]
set phi [expr {$paint::pdiff1 + 0.13}]
foreach c [list $c1 $c2 $c7 $c8] { gatecol $c $nlo $phi }
# split columns: n part up to its pad / bar, p part down to its pad
set pad_lo [expr {$R1 - 0.165}]; set pad_hi [expr {$R1 + 0.165}]
set r3_lo  [expr {$R3 - 0.165}]
set abar_lo 0.73; set abar_hi 0.88    ;# the A bar (below)
gatecol $c3 $nlo $abar_hi             ;# MN1 (A): joined by the A bar
gatecol $c3 $r3_lo $phi               ;# MP1 (QB)
gatecol $c4 $nlo $R1                  ;# MN2 (B): pad at R1
gatecol $c5 $nlo $R3                  ;# MN3 (A_N): pad at R3
gatecol $c6 $nlo $R1                  ;# MN4 (B_N): pad at R1
gatecol $c6 $r3_lo $phi               ;# MP2 (Q): pad at R3

# A: poly bar from MNA's gate to MN1's gate, above the n diffusion, under the A_N and Q straps
paint::poly $c2 $abar_lo [expr {$c3 + 0.15}] $abar_hi

# ---- gate pads -----------------------------------------------------------------------------
# offsets: a pad beside a full-height strap moves 0.205 into the free slot on its other side
set off 0.205
# X inverter (Q), R3, moved right; li drops to R2 for the Q lane
set xq1 [expr {$c1 + $off}]
paint::pcon $xq1 $R3
paint::mcon $xq1 $R3
paint::m1 [expr {$xq1 - 0.115}] $R2 [expr {$xq1 + 0.115}] $R3   ;# met1 jog down to the Q lane
# A pin: MNA/MPA gate pad, R1, moved left; li reaches down (clear of the Q drop above)
set xa [expr {$c2 + 0.15 - $off}]
paint::pcon $xa $R1
paint::li [expr {$xa - 0.085}] $R1 [expr {$xa + 0.085}] 1.335        ;# pin spans two met1 tracks
# MP1 (QB), R3, moved right
set xqb3 [expr {$c3 + $off}]
paint::pcon $xqb3 $R3
paint::mcon $xqb3 $R3
# MN2 (B), R1, centred
set xb4 [expr {$c4 + 0.075}]
paint::pcon $xb4 $R1
paint::mcon $xb4 $R1
# MN3 (A_N), R3, moved left; li rises to R4 for the A_N lane
set xan5 [expr {$c5 + 0.15 - $off}]
paint::pcon $xan5 $R3
paint::liv $xan5 $R3 [expr {$R4 + 0.085}]
paint::mcon $xan5 $R4
# MN4 (B_N), R1, moved right; li runs right to the B_N strap
# (0.08 further right than the other offset pads, so its li can take the 0.08 enclosure
#  left/right and stay 0.17 below the Q drop of MP2's pad)
set xbn6 [expr {$c6 + $off + 0.08}]
paint::pcon $xbn6 $R1 {0.08 0 0.08 0}
paint::lih $xbn6 [cx $nR B_N] $R1
# MP2 (Q), R3, moved right; li drops to R2
set xq6 [expr {$c6 + $off}]
paint::pcon $xq6 $R3
paint::liv $xq6 [expr {$R2 - 0.085}] [expr {$R3 + 0.165}]
paint::mcon $xq6 $R2
# B pin: MNB/MPB gate pad, R1, moved right
set xb7 [expr {$c7 + $off}]
paint::pcon $xb7 $R1
paint::mcon $xb7 $R1
paint::li [expr {$xb7 - 0.085}] $R1 [expr {$xb7 + 0.085}] 1.335       ;# pin spans two met1 tracks
# Y inverter (QB), R3, moved left
set xqb8 [expr {$c8 + 0.15 - $off}]
paint::pcon $xqb8 $R3
paint::mcon $xqb8 $R3

# ---- met1 lanes and strap vias -------------------------------------------------------------
paint::mcon [cx $nM Q] $R2
paint::mcon [cx $nM QB] $R3
paint::mcon [cx $nL A_N] $R4
paint::m1h $xb4 $xb7 $R1           ;# B
paint::m1h $xq1 $xq6 $R2           ;# Q
paint::m1h $xqb3 $xqb8 $R3         ;# QB
paint::m1h [cx $nL A_N] $xan5 $R4  ;# A_N

# ---- pins ----------------------------------------------------------------------------------
paint::pin A 1 locali [expr {$xa - 0.085}] 1.165 [expr {$xa + 0.085}] 1.335 input signal
paint::pin B 2 locali [expr {$xb7 - 0.085}] 1.165 [expr {$xb7 + 0.085}] 1.335 input signal
paint::frame_pins
set xx [cx $nL X]; set xy [cx $nR Y]
paint::pin X 7 locali [expr {$xx - 0.085}] 1.105 [expr {$xx + 0.085}] 1.275 output signal
paint::pin Y 8 locali [expr {$xy - 0.085}] 1.105 [expr {$xy + 0.085}] 1.275 output signal
kuplet::log "dcvs_and2_1: $nsites sites ([format %.2f $W] x 2.72 um), island gap [format %.3f $gap] um"

# ---- anchors for the planted-fault tests (tests/faults.tcl) -------------------------------
# Places on this layout where CI damages a copy; derived from the plan above, not typed.
set xn1 [expr {$c3 + 0.15 + ($c4 - $c3 - 0.15) / 2.0}]
set ::kuplet_anchor(stack_cut)    [list [expr {$xn1 - 0.035}] 0.2 [expr {$xn1 + 0.035}] 0.7]   ;# MN1-MN2 inner node n1
set ::kuplet_anchor(only_contact) [list [expr {$xan5 - 0.085}] [expr {$R3 - 0.085}] [expr {$xan5 + 0.085}] [expr {$R3 + 0.085}]] ;# MN3 gate (A_N)
# DRC probes go in the free column between the A_N strap (island L) and the Q strap (island M):
# no li1 there but the two straps, no poly above the A bar, met1 only in the R2 and R4 lanes.
set gapl [expr {[cx $nL A_N] + 0.085}]    ;# right edge of the A_N strap (li1)
set gapr [expr {[cx $nM Q] - 0.085}]      ;# left edge of the Q strap (li1)
set gapc [expr {($gapl + $gapr) / 2.0}]
if {$gapr - $gapl < 0.51} { kuplet::die "dcvs_and2_1 layout: the probe column is [format %.3f [expr {$gapr - $gapl}]] um, < 0.51" }
# li1 probe: a 0.17 x 0.34 rectangle at a distance d from the A_N strap's right edge
set ::kuplet_anchor(drc_li)   [list $gapl 1.00 1.34]
# poly probe: a vertical poly bar of width w from its left edge, 0.21 above the A bar
set ::kuplet_anchor(drc_poly) [list [expr {round(($gapc - 0.075) * 200) / 200.0}] [expr {$abar_hi + 0.22}] [expr {$abar_hi + 0.72}]]
# mcon probe: li1 pad, mcon, met1 enclosing by 0.10 left/right, 0.03 on top and e below,
# centred on the R3 row where met1 is free (0.14 from the R2 and R4 lanes)
set ::kuplet_anchor(drc_mcon) [list [expr {round($gapc * 200) / 200.0}] $R3]
