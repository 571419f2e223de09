#!/usr/bin/env tclsh
# block_plants.tcl -- deliberate test damage, never part of the product: copies of the routed
# block's sign-off inputs, each damaged once, run through the sign-off's own checks (tcl/block.tcl
# block::drc and block::netgen), after `tclsh tcl/block.tcl signoff` has passed.
#   tclsh tests/block_plants.tcl drc|lvs
#     drc   two copies of 6_final.gds, each with one met1 strip 0.70 um long 2 um right of the
#           block's bounding box (where nothing else is): 0.135 wide (5 nm under met1.1's 0.14;
#           its area 0.0945 um2 clears met1.6's 0.083) must be reported by the KLayout deck and by
#           Magic drc(full), each on its own; 0.140 wide must leave both at zero, the sign-off's bound;
#           and the block's Magic DRC step of a copy of the product asking Magic for drc(fast)
#           (tests/product_copy.tcl) must be refused by its reader (flow::magic_drc_result)
#     lvs   a copy of the powered routed netlist with the A pin of the first Kuplet instance moved
#           onto the net of its B pin: netgen must report a mismatch (a run that printed no result
#           is not a caught fault)
# Output under build/block/plant/KIND/; the verdict is STEP block-plant KIND PASS|FAIL.
source [file join [file dirname [info script]] .. tcl block.tcl]
source [file join [file dirname [info script]] tally.tcl]
source [file join [file dirname [info script]] product_copy.tcl]

proc pdir {kind args} { return [block::bdir plant $kind {*}$args] }

proc plant_drc {} {
    set src [block::res 6_final.gds]
    block::need $src "routed block GDS (run: tclsh tcl/block.tcl run)"
    set py [flow::python]
    foreach {width must_fail} {0.135 1 0.140 0} {
        set d [pdir drc $width]
        file mkdir $d
        set gds [file join $d $block::top.gds]
        if {[catch {exec $py [file join [kuplet::root] tests block_strip.py] $src $gds $block::top $width 2>@1} msg]} {
            block::fail "block_strip.py: $msg"
        }
        kuplet::log $msg
        lassign [block::drc $gds $d] k m style
        expect "met1 $width: KLayout ($k items)" $must_fail [expr {$k != 0}]
        expect "met1 $width: Magic $style ($m tiles)" $must_fail [expr {$m != 0}]
    }
    # the block's Magic DRC step of a copy of the product whose DRC procedure asks for drc(fast)
    # (tests/product_copy.tcl), on the routed GDS as it is: its reader must refuse the style
    set c [product_copy [pdir drc fast-asked] fast-asked]
    set log [pdir drc fast-asked drc_magic.log]
    if {[catch {flow::magic [file join $c src tcl steps block_drc.tcl] $block::top [pdir drc fast-asked] $log KUPLET_GDS $src} err]} { block::fail $err }
    set refused [expr {[catch {flow::magic_drc_result [kuplet::slurp $log] $block::top} msg] && [string match "*style 'drc(fast)'*" $msg]}]
    expect "the routed GDS through the block's Magic DRC asking for drc(fast) ([expr {$refused ? $msg : "read as a pass"}])" 1 $refused
}

proc plant_lvs {} {
    set top $block::top
    lassign [block::signoff_inputs] cells cellspice
    set good [block::sdir ${top}_pwr.v]
    block::need $good "powered routed netlist (run: tclsh tcl/block.tcl signoff)"
    block::need [block::sdir ${top}_ext.spice] "the block's extraction (run: tclsh tcl/block.tcl signoff)"
    set d [pdir lvs]
    file mkdir $d
    set bad [file join $d ${top}_pwr.v]
    set t [kuplet::slurp $good]
    set name $kuplet::prefix[lindex $cells 0]
    if {![regexp -indices "\\m$name\\s+(\\S+)\\s*\\(\[^;\]*;" $t span]} { block::fail "no $name instance in [kuplet::rel $good]" }
    set inst [string range $t {*}$span]
    if {![regexp {\.A\(([^)]*)\)} $inst -> na] || ![regexp {\.B\(([^)]*)\)} $inst -> nb]} { block::fail "cannot find .A/.B of $name in [kuplet::rel $good]" }
    regexp "\\m$name\\s+(\\S+)" $inst -> iname
    kuplet::write_atomic $bad "// DELIBERATE TEST DAMAGE (tests/block_plants.tcl): $iname .A moved from [string trim $na] to [string trim $nb]\n[string replace $t {*}$span [regsub {\.A\([^)]*\)} $inst ".A($nb)"]]"
    lassign [block::netgen $bad $cellspice [file join $d lvs.out]] lok lmsg
    kuplet::log "$iname .A moved onto [string trim $nb]: $lmsg"
    # caught only by netgen's own final result: a run that wrote none did not compare anything
    set out [file join $d lvs.out]
    if {![file exists $out] || ![regexp -line {^Final result: } [kuplet::slurp $out]]} {
        block::fail "netgen gave no final result on the damaged netlist: $lmsg"
    }
    expect "$iname .A moved onto [string trim $nb] ($lmsg)" 1 [expr {!$lok}]
}

if {[llength $argv] != 1 || [lindex $argv 0] ni {drc lvs}} { kuplet::die "usage: tclsh tests/block_plants.tcl drc|lvs" }
set kind [lindex $argv 0]
set flow::step block-plant
set flow::cell $kind
set flow::t0 [clock milliseconds]
kuplet::require_kit
file delete -force [pdir $kind]
file mkdir [pdir $kind]
set flow::report [pdir $kind.rpt]
plant_$kind
done "the block sign-off's [expr {$kind eq "drc" ? "DRCs" : "LVS"}] on damaged copies"
