# Magic step: damage the copy of a cell in KUPLET_DIR at one of its layout anchors.
#   KUPLET_FAULT = spacing_li | only_contact | stack_cut
source [file join [file dirname [info script]] .. kuplet.tcl]
set name $kuplet::prefix$::env(KUPLET_CELL)
cd $::env(KUPLET_DIR)
source $name.anchors.tcl
set f $::env(KUPLET_FAULT)
if {![info exists anchor($f)]} { puts stderr "kuplet: error: no anchor '$f' in $name.anchors.tcl"; exit 2 }
load $name -silent
lassign [lmap v $anchor($f) {format %.3f $v}] x1 y1 x2 y2
box values ${x1}um ${y1}um ${x2}um ${y2}um
switch -- $f {
    spacing_li   { paint locali }
    only_contact { erase pc }
    stack_cut    { erase ndiff }
}
puts "FAULT $f applied at $anchor($f)"
save $name
quit -noprompt
