# DELIBERATE TEST DAMAGE: this Magic script breaks the copy of a cell that tests/faults.tcl made in
# KUPLET_DIR, at one of its layout anchors, so that a check can be shown to catch it. The product
# never runs it.
#   KUPLET_FAULT = only_contact | stack_cut | pair_gate_cut   (a fixed damage: the gate contact,
#                                                         the stack's diffusion, a keeper's gate poly)
#                | drc_li | drc_poly | drc_mcon          (a DRC probe sized by KUPLET_AMOUNT, um)
#   drc_li   anchor {xedge ylo yhi}: li1 0.17 wide at KUPLET_AMOUNT from the li1 edge at xedge
#   drc_poly anchor {x ylo yhi}:     poly KUPLET_AMOUNT wide from x
#   drc_mcon anchor {xc yc}:         li1 pad, mcon, met1 enclosing it by 0.10 left/right, 0.03 on
#                                    top and KUPLET_AMOUNT below
source [file join [file dirname [info script]] .. .. tcl kuplet.tcl]
set name $kuplet::prefix$::env(KUPLET_CELL)
cd $::env(KUPLET_DIR)
source $name.anchors.tcl
set f $::env(KUPLET_FAULT)
if {![info exists anchor($f)]} { puts stderr "kuplet: error: no anchor '$f' in $name.anchors.tcl"; exit 2 }
set d [expr {[info exists ::env(KUPLET_AMOUNT)] ? $::env(KUPLET_AMOUNT) : 0}]
load $name -silent
proc setbox {x1 y1 x2 y2} {
    lassign [lmap v [list $x1 $y1 $x2 $y2] {format %.3f [expr {round($v * 200.0) / 200.0}]}] x1 y1 x2 y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}
proc rect {layer x1 y1 x2 y2} { setbox $x1 $y1 $x2 $y2; paint $layer }
switch -- $f {
    only_contact - stack_cut - pair_gate_cut {
        lassign $anchor($f) x1 y1 x2 y2
        setbox $x1 $y1 $x2 $y2
        erase [dict get {only_contact pc stack_cut ndiff pair_gate_cut poly} $f]
    }
    drc_li {
        lassign $anchor($f) xe y1 y2
        rect locali [expr {$xe + $d}] $y1 [expr {$xe + $d + 0.17}] $y2
    }
    drc_poly {
        lassign $anchor($f) x y1 y2
        rect poly $x $y1 [expr {$x + $d}] $y2
    }
    drc_mcon {
        lassign $anchor($f) xc yc
        rect locali [expr {$xc - 0.085}] [expr {$yc - 0.17}] [expr {$xc + 0.085}] [expr {$yc + 0.17}]
        rect viali  [expr {$xc - 0.085}] [expr {$yc - 0.085}] [expr {$xc + 0.085}] [expr {$yc + 0.085}]
        rect metal1 [expr {$xc - 0.185}] [expr {$yc - 0.085 - $d}] [expr {$xc + 0.185}] [expr {$yc + 0.115}]
    }
}
puts "FAULT $f applied at $anchor($f) (amount $d)"
save $name
quit -noprompt
