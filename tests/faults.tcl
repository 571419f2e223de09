#!/usr/bin/env tclsh
# faults.tcl -- planted faults and the limits of every gate. Each case damages a COPY of a built
# view (never the view itself) and runs the check that owns it: a damage just past the check's
# limit must fail it, and the same procedure just inside the limit must pass it.
#   tclsh tests/faults.tcl CELL FAULT
# FAULT: drc-li     li1 0.165 from an li1 edge fails li.3 in Magic drc(full) and the KLayout deck;
#                   0.170 passes both
#        drc-poly   a poly bar 0.145 wide fails poly.1a in both tools; 0.150 passes both
#        drc-mcon   met1 enclosing an mcon by 0.025 on one side fails met1.4 (KLayout m1.4) in
#                   both tools; 0.030 passes both
#        contact    MN3's only gate contact removed                       -> LVS fails
#        stack-lvs  inner node of the series stack cut                    -> LVS fails
#        stack      the same cut                                          -> LVS and simulation fail
#                   (the simulation's judge is shared by every cell: make test runs this once, on
#                   the reference cell; every cell gets contact, stack-lvs, lvs-swap and
#                   lvs-portorder, and an asymmetric cell its P-Q-swap)
#        lvs-wider  the layout painted with MNA or MPA wider, or MPX narrower, than the schematic by the
#                   first 5 nm grid step past netgen's 1 % of W fails LVS; by the last step inside 1 %,
#                   and from the same table, passes (MNA 0.52: +10 nm 1.9 % fails, +5 nm 0.96 % passes)
#        lvs-swap   the pin labels of the first two inputs of cell.tcl (A and B of dcvs_and2_1)
#                   swapped in the layout fails LVS; the unswapped copy passes
#        lvs-portorder the port order of LVS (flow::port_order; netgen pairs pins by name): every port
#                   exchanged with the next one on the subcircuit line, in a copy of the schematic
#                   netlist and, by their port indices, in a copy of the layout, fails LVS naming the
#                   order and those two positions; the copy as built, and the schematic's line
#                   continued on a '+' line in its order, pass; the schematic's line with its last
#                   port dropped fails at that position; its line removed or its first port listed
#                   twice, and the extraction's line removed, fail as an order that cannot be read
#        P-Q-swap   (a cell whose cell.tcl has 'swap {P Q}', two of its inputs whose exchange changes
#                   its function; the fault is named by them in lower case: swap {A0 A1} ->
#                   a0-a1-swap) the labels of P and Q swapped in a copy of the layout: caught only
#                   when LVS fails and the simulation of the copy's R+C extraction fails on the
#                   truth table (MISMATCH); the unswapped copy passes LVS
#        pair-gate-cut (a cell whose cell.tcl has 'paircut P', P a pfet of its cross-coupled pair, whose
#                   layout sets the anchor pair_gate_cut on P's gate poly) P's gate cut from its
#                   node in a copy of the layout, left floating: caught only when LVS fails and
#                   the simulation of the copy's R+C extraction fails on a pair node's level (the
#                   node P keeps no longer reaches the rail), not only on the missing keeper; the
#                   copy as drawn passes LVS
#        size-margin the sizing loop's margin rule (tcl/size.tcl --eval): a table whose tree (at minimum)
#                   is too weak to flip a pair 2.8x wider, and one just past cell.tcl's flipmargin (tree
#                   0.36 under a pair of 0.54: 180 mV of 200), are refused with a line naming the ss
#                   margin; one just inside (pair 0.52: 219 mV) is not
#        size-rules the sizing loop's other rules (size::judge) on the start table's own figures: an
#                   arc that misses its bound at the start 1 % slower than there is refused, 1 %
#                   faster not; the same arc, the kit made slower so that it meets the bound, 1 %
#                   over the bound refused, 1 % under not; a high and a low settled level 1 % past
#                   their 5 % band refused, 1 % inside not
#        lvs-nf     the layout painted from the table with MNX (and MPX) in nf=2 fingers of W, against the schematic
#                   netlist made from the table with MNX nf=1 and W doubled (the same total width), fails
#                   LVS in the finger check (the kit setup alone passes it); against the netlist of its own
#                   table it passes.
#        lvs-fingers  the finger check on hand-made netlists (tests/cases/lvs_fingers_*.spice): two
#                   fingers of 0.42 against one device of 0.84 (nf=1), and one of 0.84 against nf=2,
#                   fail it while the kit setup alone passes them; the same finger counts pass
#        lefaccess  pin access on tiny LEFs (tests/cases/lef_access.lef): the only access point with
#                   met1 0.135 from its landing, an mcon 0.185 from its mcon, or li1 5 nm short of
#                   enclosing the mcon fails; at 0.140, 0.190 and exactly enclosing it passes
#        leftracks  met1 track blockage on tiny LEFs (tests/cases/lef_tracks.lef): met1 0.135 from a
#                   track's wire blocks it over the shape plus the spacing's reach, 0.140 blocks nothing
#        lefpin     LEF pin A moved by one 5 nm grid step (either way) fails the LEF check; unmoved passes
#        libfig     one figure of each Liberty entry type (delay, transition, power, capacitance,
#                   leakage) moved +1.5 % and -1.5 % fails the Liberty check; +0.5 % passes
#        libcap     max_capacitance of every output 1 % past what max_transition (or the last load of
#                   its tables) allows (ss)
#                   fails the limits check; the committed file, at it, passes
#        libleak    one leakage value 3 % off fails the leakage check (2 %); 1 % off passes
#        arc        the re-simulated table value 6 % off (either way) fails the arc check (5 %);
#                   4 % off passes
#        judge      a delay, a high and a low swing level, and the ss flip node, each taken from
#                   this run's figures and set 1 % past its limit, are reported missed; 1 % inside, met
#        shortfall  a delay figure 1 % past its bound passes only when SHORTFALLS.md lists it, and
#                   1 % inside only when it does not (a listed figure that is met is a stale row)
#        report     the kit comparison's committed report and the unmet list against this run's
#                   (tcl/compare.tcl CELL recheck on copies, no simulation; after CELL/compare): the
#                   files as committed pass; a copy of reports/CELL.md with our delay of its first
#                   delay row moved by one unit of its last digit (0.1 ps), or 100 ps lower with its
#                   ratio made to agree (the stale row of shared/cases/c-stale-report), fails naming
#                   that row; with that row removed, fails; no report at all fails; for a cell with
#                   an input that moves an output both ways (its function, charz::arcs), the first two
#                   rows of one arc and edge that differ in sense merged into one row of the worst of
#                   both without side-input states, and the first of them given the worst of both
#                   (shared/cases/c-xor-per-sense), each fails naming the row; a copy of
#                   SHORTFALLS.md with the first measured figure of the cell's first listed delay row
#                   moved by 0.1 ps, or by 100 ps, fails naming the row's id
#        size-report (a cell other than the reference one, with a start table: its CELL/size/eval has
#                   run and cached the figures) the committed reports/CELL.sizing.md against one
#                   evaluation of the committed table (tcl/size.tcl --eval, KUPLET_REPORTS at a copy):
#                   as committed passes; the start row's flip margin moved by 1 mV (its last digit),
#                   or the first arc's start delay by 0.1 ps, fails naming the row; no report fails
#        readme     the figures block of README.md against its sources (tcl/readme.tcl check on copies):
#                   as committed passes; a figure of each of its two tables moved by one unit of its
#                   last digit fails naming the row; a row removed, and the block's end marker
#                   removed, fail
#        verilog    a copy of the Verilog model with one specify delay moved by its last printed digit
#                   (10 fs) fails the Verilog check (equal to the model made from the Liberty); the copy
#                   as committed passes; the model with X = A | B fails simulation (truth table)
#        verilog-delays the model's delays read apart from their writer (tests/verilog_delays.tcl):
#                   the committed model passes; copies with every path's rise and fall exchanged
#                   (shared/cases/c-verilog-swap), one path's exchanged, its rise moved up and its
#                   fall down by one unit of the last digit, one path's values read at the next slew index and at the next load index,
#                   and a conditional path's 'if' exchanged with its twin's, fail naming the damaged
#                   paths and no other; the same value re-printed with one more digit passes; a
#                   path removed, a path garbled, the header's table point moved, no model and no
#                   Liberty fail
#        stapower   OpenSTA's input internal power of this run's sta check set 6 % off the Liberty's
#                   (either way) fails the power decision (5 %); 4 % off passes
source [file join [file dirname [info script]] .. tcl flow.tcl]

set faults {drc-li drc-poly drc-mcon contact stack stack-lvs lvs-wider lvs-swap lvs-portorder lvs-nf size-margin size-rules lvs-fingers lefaccess leftracks lefpin libfig libcap libleak arc judge stapower shortfall report size-report readme verilog verilog-delays}

# The two inputs of cell.tcl's 'swap' key ("" when it has none) and the name of their fault.
proc swap_pins {cell} {
    set info [kuplet::cellinfo $cell]
    if {![dict exists $info swap]} { return "" }
    set sw [dict get $info swap]
    set ins [dict get $info inputs]
    if {[llength $sw] != 2 || [lindex $sw 0] eq [lindex $sw 1] || [lindex $sw 0] ni $ins || [lindex $sw 1] ni $ins} {
        kuplet::die "cells/$cell/cell.tcl: swap {$sw} must name two different inputs of the cell ([join $ins { }])"
    }
    return $sw
}
proc swap_name {pins} { return [string tolower [join $pins -]]-swap }

# The keeper of cell.tcl's 'paircut' key ("" when it has none): a pfet of the sizing table.
proc paircut_dev {cell} {
    set info [kuplet::cellinfo $cell]
    if {![dict exists $info paircut]} { return "" }
    set p [dict get $info paircut]
    set table [kuplet::read_sizing [kuplet::sizing_file $cell]]
    if {[llength $p] != 1 || ![dict exists $table $p] || [dict get $table $p type] ne "pfet"} {
        kuplet::die "cells/$cell/cell.tcl: paircut {$p} must name one pfet of the sizing table (a keeper of the pair)"
    }
    return $p
}

# Swap the pin labels P and Q (their layer, box and text attributes; each keeps its name and port
# line) in the .mag file MAG.
proc swap_labels {mag p q} {
    set t [kuplet::slurp $mag]
    foreach v {p q} {
        set pin [set $v]
        if {![regexp {^\w+$} $pin]} { flow::verdict 0 "pin name '$pin' is not a plain name" }
        set re "^flabel (\\S+ -?\\d+ -?\\d+ -?\\d+ -?\\d+) (.*) $pin\$"
        set n [llength [regexp -all -line -inline $re $t]]
        if {$n != 3} { flow::verdict 0 "pin $pin has [expr {$n / 3}] labels in [file tail $mag], not one" }
        regexp -line $re $t m$v g$v a$v
    }
    kuplet::write_atomic $mag [string map [list $mp "flabel $gq $aq $p" $mq "flabel $gp $ap $q"] $t]
}

# A copy of the cell's built layout (and its anchors) in build/faults/CELL/TAG, emptied first.
proc fault_dir {cell tag} {
    set d [file join [kuplet::build_root] faults $cell $tag]
    file delete -force $d
    file mkdir $d
    set src [flow::builddir $cell]
    set name [flow::name $cell]
    foreach f [list $name.mag $name.anchors.tcl] {
        if {![file exists [file join $src $f]]} { flow::verdict 0 "missing [file join $src $f] (run make layout first)" }
        file copy [file join $src $f] $d
    }
    return $d
}

proc damage {cell dir fault {amount 0}} {
    flow::magic [file join [kuplet::root] tests steps layout_damage.tcl] $cell $dir [file join $dir fault.log] KUPLET_FAULT $fault KUPLET_AMOUNT $amount
    if {![regexp {FAULT \S+ applied} [kuplet::slurp [file join $dir fault.log]]]} { flow::verdict 0 "fault $fault was not applied" }
}

# Run a command; 1 when it printed a "STEP ... FAIL" verdict and exited non-zero (a crash or a
# usage error is not a caught fault), 0 when it passed, and a FAIL verdict of this test otherwise.
proc check_fails {what cmd} {
    set rc [catch {exec {*}$cmd 2>@1} out]
    set failed [regexp -line {^STEP \S+ \S+ FAIL } $out]
    set passed [regexp -line {^STEP \S+ \S+ PASS } $out]
    if {$rc && $failed} { return 1 }
    if {!$rc && $passed} { return 0 }
    flow::verdict 0 "$what: no verdict (exit $rc): [lindex [split [string trim $out] \n] end]"
}

source [file join [file dirname [info script]] tally.tcl]
source [file join [file dirname [info script]] port_damage.tcl]

# A damaged copy caught by LVS and by the simulation of its R+C extraction at the typical corner,
# and the copy as drawn passing LVS. DAMAGE: {labels P Q} swaps two pin labels, {anchor NAME} applies
# the layout's anchor NAME (tests/steps/layout_damage.tcl); the simulation catches it when its output matches
# SIMRE and, if given, its error
# lines match ERRRE (whose first group is reported). Returns {caught text}: caught only when LVS
# fails and the simulation catches, and the copy as drawn passes LVS.
proc copy_caught {cell fault damage simre errre} {
    global name sch
    set d [fault_dir $cell $fault-past]
    switch -- [lindex $damage 0] {
        labels { swap_labels [file join $d $name.mag] {*}[lrange $damage 1 2] }
        anchor { damage $cell $d [lindex $damage 1] }
        default { kuplet::die "copy_caught: unknown damage '$damage'" }
    }
    lassign [flow::run_lvs $cell $d $sch] lvsok msg
    set lvs [expr {$lvsok ? "PASSES ($msg)" : "fails ($msg)"}]
    file delete -force [file join $d ${name}_rc.spice]
    flow::magic pex.tcl $cell $d [file join $d pex.log]
    if {![file exists [file join $d ${name}_rc.spice]]} { flow::verdict 0 "Magic extraction of the damaged copy wrote no netlist" }
    set rc [catch {exec tclsh [file join [kuplet::root] tcl sim.tcl] $cell -netlist [file join $d ${name}_rc.spice] -dir [file join $d sim] -corners [kuplet::corners typical] 2> [file join $d sim.err]} out]
    set simcaught [expr {$rc != 0 && [regexp $simre $out]}]
    set what [expr {$errre eq "" ? "on the truth table" : "on a pair node's level"}]
    if {$simcaught && $errre ne ""} {
        set simcaught [regexp -line $errre [kuplet::slurp [file join $d sim.err]] -> lvl]
        if {$simcaught} { append what " (one settles at $lvl V)" }
    }
    set sim [expr {$simcaught ? "fails $what" : "does NOT fail $what"}]
    set v [flow::read_verdict $out sim]
    if {$v ne ""} { append sim " ([lindex $v 0] [lindex $v 1])" } else { append sim " (no verdict: [lindex [split [string trim $out] \n] end])" }
    set d [fault_dir $cell $fault-inside]
    lassign [flow::run_lvs $cell $d $sch] drawnok dmsg
    set caught [expr {!$lvsok && $simcaught}]
    return [list [expr {$caught && $drawnok}] "LVS $lvs, simulation $sim; as drawn: LVS [expr {$drawnok ? "passes" : "FAILS (WRONG)"}] ($dmsg)"]
}

# The Liberty file of a corner, from spec.tcl.
proc libname {corner} { return [kuplet::libname $corner].lib }

# Numbers of a Liberty copy: replace the number at index range IV of TEXT by V * K.
proc scale_at {text iv k} {
    set v [string range $text {*}$iv]
    return [string replace $text {*}$iv [format %.9g [expr {$v * $k}]]]
}

lassign $argv cell fault
if {$cell eq "" || $fault eq "" || [llength $argv] != 2} { kuplet::die "usage: tclsh tests/faults.tcl CELL FAULT ([join $faults { }] P-Q-swap)" }
# the faults of this cell: the fixed ones, and P-Q-swap when its cell.tcl names a pair to swap
kuplet::cell_dir $cell
set swap [swap_pins $cell]
set paircut [paircut_dev $cell]
set kind $fault
if {$swap ne "" && $fault eq [swap_name $swap]} {
    set kind swap
} elseif {$paircut ne "" && $fault eq "pair-gate-cut"} {
    set kind paircut
} elseif {$fault ni $faults} {
    kuplet::die "unknown fault '$fault' for $cell ([join $faults { }][expr {$swap ne "" ? " [swap_name $swap]" : ""}][expr {$paircut ne "" ? " pair-gate-cut" : ""}])"
}
set flow::step "fault-$fault"; set flow::cell $cell
kuplet::require_kit
set name [flow::name $cell]
set sch [file join [flow::builddir $cell] $name.spice]
set fdir [file join [kuplet::build_root] faults $cell]
set charz [list tclsh [file join [kuplet::root] tcl charz.tcl]]

switch -- $kind {
    drc-li - drc-poly - drc-mcon {
        # rule, the amount just past it and at it (um), what the amount is
        set spec [dict get {
            drc-li   {anchor drc_li   rule li.3    past 0.165 at 0.170 what "li1 spacing"}
            drc-poly {anchor drc_poly rule poly.1a past 0.145 at 0.150 what "poly width"}
            drc-mcon {anchor drc_mcon rule 1.4     past 0.025 at 0.030 what "met1 enclosure of mcon"}
        } $fault]
        dict with spec {}
        foreach {case amount} [list past $past inside $at] {
            set d [fault_dir $cell $fault-$case]
            damage $cell $d $anchor $amount
            if {[catch {flow::run_drc $cell $d} r]} { flow::verdict 0 $r }
            # caught only when each tool names the rule (Magic: "(met1.4)", KLayout: "791_m1.4")
            set mag 0; set kl 0; set other {}
            foreach x [dict get $r rules] {
                lassign $x tool asm - why
                if {[string match "*$rule*" $why]} { if {$tool eq "magic"} { set mag 1 } else { set kl 1 } } elseif {$asm ne "alone"} { lappend other "$tool: $why" }
            }
            if {$case eq "past"} {
                expect "$what $amount: magic" 1 $mag
                expect "$what $amount: klayout" 1 $kl
            } else {
                expect "$what $amount (the rule): both tools" 0 [expr {![dict get $r ok]}]
            }
            if {[llength $other]} { puts stderr "  other rules at $amount: [join [lsort -unique $other] {; }]" }
        }
        done "$rule"
    }
    contact - stack - stack-lvs {
        set d [fault_dir $cell $fault]
        damage $cell $d [expr {$fault eq "contact" ? "only_contact" : "stack_cut"}]
        lassign [flow::run_lvs $cell $d $sch] lvsok msg
        set detail "LVS: $msg"
        set caught [expr {!$lvsok}]
        if {$fault eq "stack"} {
            # the same damaged layout, extracted with parasitics, must fail simulation
            flow::magic pex.tcl $cell $d [file join $d pex.log]
            set rc [catch {exec tclsh [file join [kuplet::root] tcl sim.tcl] $cell -netlist [file join $d ${name}_rc.spice] -dir [file join $d sim] 2> [file join $d sim.err]} out]
            # caught only if the simulation fails on the cell's behaviour (wrong or weak output),
            # not on a missing input
            set simcaught [expr {$rc != 0 && [regexp {STEP sim \S+ FAIL .*(MISMATCH|Verilog says|outside 5%|no 50% crossing)} $out]}]
            append detail "; simulation: [expr {$simcaught ? "fails" : "PASSES"}]"
            set caught [expr {$caught && $simcaught}]
        }
        flow::verdict $caught "[expr {$caught ? "caught" : "NOT caught"}] ($detail)"
    }
    lvs-wider {
        # the painter, fed a copy of the sizing table, in a build folder of its own; LVS against
        # the schematic netlist of the real table. netgen's limit is 1 % of W: an nfet and a pfet
        # painted wider and a pfet narrower by the first 5 nm grid step past 1 % of their W must
        # fail, by the last step inside it must pass, and the same table must pass.
        set table [kuplet::read_sizing [kuplet::sizing_file $cell]]
        set steps {}
        foreach {dev sign} {MNA 1 MPA 1 MPX -1} {
            if {![dict exists $table $dev]} { flow::verdict 0 "no device $dev in the sizing table" }
            set g [expr {0.01 * [dict get $table $dev W] / 0.005}]   ;# 1 % of W in grid steps
            lappend steps past $dev [expr {$sign * 0.005 * (floor($g + 1e-9) + 1)}]
            if {floor($g - 1e-9) >= 1} { lappend steps inside $dev [expr {$sign * 0.005 * floor($g - 1e-9)}] }
        }
        lappend steps inside MNA 0.0
        foreach {case dev dw} $steps {
            set w [dict get $table $dev W]
            set w2 [format %.3f [expr {$w + $dw}]]
            set d [file join $fdir lvs-wider-$dev$dw]
            file delete -force $d; file mkdir $d
            set sz {}
            foreach line [split [kuplet::slurp [kuplet::sizing_file $cell]] \n] {
                if {[lindex $line 0] eq $dev} { lset line 2 $w2; set line [join $line \t] }
                lappend sz $line
            }
            kuplet::write_atomic [file join $d sizing.tsv] [join $sz \n]
            set envs [list env KUPLET_BUILD=[file join $d build] KUPLET_VIEWS=[file join $d views] KUPLET_SIZING=[file join $d sizing.tsv]]
            if {[check_fails "layout with $dev $w2" [concat $envs [list tclsh [file join [kuplet::root] tcl flow.tcl] layout $cell]]]} {
                flow::verdict 0 "the painter refused $dev W $w2"
            }
            set ld [file join $d build $cell]
            lassign [flow::run_lvs $cell $ld $sch] lvsok msg
            expect "$dev painted $w2 vs schematic $w ([format %.2f [expr {100.0 * abs($dw) / $w}]] %: $msg)" [expr {$case eq "past"}] [expr {!$lvsok}]
        }
        done "LVS, W compared"
    }
    lvs-swap {
        # the first two inputs of cell.tcl
        set ins [dict get [kuplet::cellinfo $cell] inputs]
        if {[llength $ins] < 2} { flow::verdict 0 "$cell has [llength $ins] input(s): nothing to swap" }
        lassign $ins p q
        foreach case {past inside} {
            set d [fault_dir $cell lvs-swap-$case]
            if {$case eq "past"} { swap_labels [file join $d $name.mag] $p $q }
            lassign [flow::run_lvs $cell $d $sch] lvsok msg
            expect "[expr {$case eq "past" ? "pins $p and $q swapped" : "pins as drawn"} ] ($msg)" [expr {$case eq "past"}] [expr {!$lvsok}]
        }
        done "LVS, nets swapped"
    }
    lvs-portorder {
        # LVS compares the order of the two subcircuit lines (flow::port_order), which netgen does not:
        # it pairs pins by name. Each port exchanged with the next one, on either side, must fail
        # by the port order at those two positions, whatever netgen says (its verdict is shown).
        # The schematic's side is a copy of the built netlist; the layout's a copy of the layout
        # with the two port indices exchanged, extracted afresh (flow::netgen_lvs: the LVS step's
        # extraction and comparison).
        if {[catch {flow::subckt_ports $sch $name} ports]} { flow::verdict 0 $ports }
        set d [fault_dir $cell lvs-portorder]
        # a copy of the schematic netlist in DIR with its subcircuit line replaced by LINE
        proc sch_copy {dir line} {
            global sch name
            file mkdir $dir
            set copy [file join $dir $name.spice]
            if {[catch {port_damage::subckt_line $sch $copy $name $line} err]} { flow::verdict 0 "the schematic netlist: $err" }
            return $copy
        }
        # LVS's result R judged: {failed label}; failed only when its port order part fails with a
        # message matching RE (the label: that part's verdict up to its detail, and netgen's)
        proc judged {r re} {
            lassign $r ok msg kitok kitmsg fingok fingmsg portok portmsg
            set failed [expr {!$ok && !$portok && [regexp $re $portmsg]}]
            return [list $failed "[lindex [split $portmsg :] 0]; netgen [expr {$kitok && $fingok ? "matches" : "fails"}]"]
        }
        # as built: the layout extracted once, its netlist the layout side of the schematic cases
        set built [file join $d built]; file mkdir $built
        file copy [file join [flow::builddir $cell] $name.mag] $built
        set r [flow::netgen_lvs $cell $built $sch]
        expect "as built ([lindex [judged $r {}] 1])" 0 [expr {![lindex $r 0]}]
        set lay [file join $built ${name}_lvs.spice]
        for {set i 0} {$i < [llength $ports] - 1} {incr i} {
            set p [lindex $ports $i]; set q [lindex $ports $i+1]
            set re "differs at position [expr {$i + 1}], [expr {$i + 2}]:"
            set swapped [lreplace $ports $i $i+1 $q $p]
            set dd [file join $d sch-$p-$q]
            lassign [judged [flow::netgen_compare $dd $lay [sch_copy $dd ".subckt $name [join $swapped { }]"] $name] $re] failed text
            expect "schematic $p and $q exchanged ($text)" 1 $failed
            set dl [fault_dir $cell lvs-portorder/lay-$p-$q]
            if {[catch {port_damage::swap_indices [file join $dl $name.mag] $p $q} err]} { flow::verdict 0 $err }
            lassign [judged [flow::netgen_lvs $cell $dl $sch] $re] failed text
            expect "layout $p and $q exchanged ($text)" 1 $failed
        }
        # the schematic's line continued on a '+' line, in its order: read as one line
        set dd [file join $d sch-continued]
        set r [flow::netgen_compare $dd $lay [sch_copy $dd ".subckt $name [join [lrange $ports 0 2] { }]\n+ [join [lrange $ports 3 end] { }]"] $name]
        expect "schematic line continued after [lindex $ports 2] ([lindex [judged $r {}] 1])" 0 [expr {![lindex $r 0]}]
        # a port missing, and lines that cannot be read as the cell's ports (never an equal order)
        foreach {tag what line re} [list \
            dropped "last port dropped" ".subckt $name [join [lrange $ports 0 end-1] { }]" "differs at position [llength $ports]:" \
            removed "line removed" "* .subckt $name [join $ports { }]" {not read: .* has 0 .subckt lines} \
            twice   "first port listed twice" ".subckt $name [join $ports { }] [lindex $ports 0]" "not read: .*port [lindex $ports 0] of $name is listed twice"] {
            set dd [file join $d sch-$tag]
            lassign [judged [flow::netgen_compare $dd $lay [sch_copy $dd $line] $name] $re] failed text
            expect "schematic's $what ($text)" 1 $failed
        }
        set dd [file join $d lay-removed]; file mkdir $dd
        if {[catch {port_damage::subckt_line $lay [file join $dd ${name}_lvs.spice] $name "* .subckt $name [join $ports { }]"} err]} { flow::verdict 0 "the extraction: $err" }
        lassign [judged [flow::netgen_compare $dd [file join $dd ${name}_lvs.spice] $sch $name] {not read: .* has 0 .subckt lines}] failed text
        expect "extraction's line removed ($text)" 1 $failed
        done "LVS, port order"
    }
    swap {
        # cell.tcl's pair of inputs whose exchange changes the function (dcvs_mux2_1: A0 A1).
        # Swapped in a copy: LVS must fail, and the copy extracted with parasitics must fail
        # simulation on the truth table (a MISMATCH, not a weak or missing output), at the typical
        # corner (a swapped pin changes the function at every corner); the copy as drawn must pass
        # LVS.
        lassign $swap p q
        lassign [copy_caught $cell $fault [list labels $p $q] {STEP sim \S+ FAIL .*MISMATCH} {}] caught text
        flow::verdict $caught "[expr {$caught ? "caught" : "NOT caught"}] (pins $p and $q swapped: $text)"
    }
    paircut {
        # cell.tcl's keeper P (dcvs_xor2_1: MPQ) with its gate poly cut at the layout's anchor,
        # left floating. LVS must fail; the copy extracted with parasitics must fail simulation on
        # a pair node's level at the typical corner (the node P keeps stays a threshold short of
        # the rail), beyond the missing keeper the flip margin reports; the copy as drawn must pass
        # LVS.
        lassign [copy_caught $cell $fault {anchor pair_gate_cut} {STEP sim \S+ FAIL} \
            {FAIL .*the node of \S+ \(\S+\) settled at ([0-9.]+) V}] caught text
        flow::verdict $caught "[expr {$caught ? "caught" : "NOT caught"}] ($paircut's gate cut: $text)"
    }
    lvs-nf {
        # two copies of the sizing table: A with MNX in nf=2 fingers of its W, B with MNX nf=1 and
        # W doubled (the same total width). The layout is painted from A; the schematic netlists
        # are made from A and from B by the netlist step. The finger check must fail A's layout
        # against B's netlist (the kit setup, which merges parallel fingers, passes it) and pass
        # it against A's.
        set dev MNX; set pdev MPX
        set table [kuplet::read_sizing [kuplet::sizing_file $cell]]
        if {![dict exists $table $dev]} { flow::verdict 0 "no device $dev in the sizing table" }
        if {[dict get $table $dev nf] != 1} { flow::verdict 0 "$dev has nf [dict get $table $dev nf] in the sizing table; this case starts from nf 1" }
        set w [dict get $table $dev W]
        set d [file join $fdir lvs-nf]
        file delete -force $d; file mkdir $d
        foreach {tab nf wt} [list A 2 $w B 1 [format %.3f [expr {2 * $w}]]] {
            set sz {}
            foreach line [split [kuplet::slurp [kuplet::sizing_file $cell]] \n] {
                if {[lindex $line 0] eq $dev} { lset line 2 $wt; lset line 4 $nf; set line [join $line \t] }
                # the painter draws an inverter's n and p fingers in shared gate columns: its pFET
                # (MPX) has two fingers in both tables, only MNX differs
                if {[lindex $line 0] eq $pdev} { lset line 4 2; set line [join $line \t] }
                lappend sz $line
            }
            kuplet::write_atomic [file join $d $tab sizing.tsv] [join $sz \n]
            set envs [list env KUPLET_BUILD=[file join $d $tab build] KUPLET_VIEWS=[file join $d $tab views] KUPLET_SIZING=[file join $d $tab sizing.tsv]]
            if {[check_fails "netlist from table $tab" [concat $envs [list tclsh [file join [kuplet::root] tcl flow.tcl] netlist $cell]]]} {
                flow::verdict 0 "the netlist step refused table $tab ($dev W $wt nf $nf)"
            }
            set net($tab) [file join $d $tab build $cell $name.spice]
            if {$tab eq "A"} {
                set rc [catch {exec {*}$envs tclsh [file join [kuplet::root] tcl flow.tcl] layout $cell 2>@1} out]
                if {$rc} {
                    set why [lsearch -inline -regexp [split $out \n] {kuplet: error:|STEP layout .* FAIL}]
                    flow::verdict 0 "the painter refused $dev nf=$nf (this case needs a painter that draws nf > 1): [string trim $why]"
                }
            }
        }
        set ld [file join $d A build $cell]
        foreach {case tab} {past B inside A} {
            set r [flow::netgen_lvs $cell $ld $net($tab)]
            lassign $r lvsok msg kitok kitmsg fingok fingmsg
            if {$case eq "past"} {
                expect "layout $dev nf=2 x $w vs schematic nf=1 W [format %.3f [expr {2 * $w}]], finger check ($msg)" 1 [expr {!$lvsok && !$fingok && [string match "finger check*" $msg]}]
                expect "the same with the kit setup alone ($kitmsg)" 0 [expr {!$kitok}]
            } else {
                expect "layout and schematic both $dev nf=2 x $w ($msg)" 0 [expr {!$lvsok}]
            }
        }
        done "LVS, nf compared"
    }
    size-margin {
        # the sizing loop's margin rule (tcl/size.tcl --eval, against the start table): tables of
        # tests/cases with the tree at minimum under a wider cross-coupled pair. The one too weak to
        # flip the pair, and the one just past cell.tcl's flipmargin, must be refused by the margin
        # rule with a line naming the corner and the margin; the one just inside must not be (its
        # other rules, e.g. the delay ones, are not this case's business).
        set fm [dict get [kuplet::cellinfo $cell] flipmargin]
        foreach {tab want} {size_weak_tree.tsv 1 size_margin_past.tsv 1 size_margin_inside.tsv 0} {
            set t [file join [kuplet::root] tests cases $tab]
            catch {exec tclsh [file join [kuplet::root] tcl size.tcl] $cell --eval $t 2>@1} out
            if {![regexp -line {^STEP size \S+ (PASS|FAIL) } $out]} { flow::verdict 0 "$tab: no verdict: [lindex [split [string trim $out] \n] end]" }
            set line ""
            regexp -line {FAIL (\w+ flip margin -?[0-9]+ mV < [0-9]+ mV[^\n]*)} $out -> line
            expect "[file rootname $tab]: [expr {$line ne "" ? $line : "margin rule met (limit [format %.0f [expr {$fm * 1000}]] mV)"}]" $want [expr {$line ne ""}]
        }
        done "sizing loop margin rule"
    }
    size-rules {
        # the sizing loop's other rules (size::judge), at their edges: the start table's own
        # figures (the reference of size.tcl --eval) with one figure moved 1 % past and 1 % inside
        # the rule's limit. The start judged against itself must pass.
        source [file join [kuplet::root] tcl size.tcl]
        set cfg [size::config $cell]
        lassign [size::start_table $cell $cfg] startfile start starttext
        lassign [size::reference $cell $cfg $startfile $start $starttext] kit ref
        set own [size::judge $ref $ref $kit $cfg]
        if {[llength $own]} { flow::verdict 0 "the start table fails its own rules: [lindex $own 0]" }
        # the first arc that misses its bound at the start, and the same arc as if the kit cell
        # were slower, so that it met the bound (ours at 0.98 of it)
        set arc ""
        foreach corner [size::corners] {
            dict for {key d0} [dict get $ref arcs $corner] {
                set bd [kuplet::bound $cfg [lindex [split [lindex [split $key /] 0] -] 1]]
                if {$arc eq "" && $d0 > $bd * [dict get $kit $corner $key]} { set arc [list $corner $key $d0 $bd] }
            }
        }
        if {$arc eq ""} { flow::verdict 0 "no arc misses its bound at the start (the no-slower rule has nothing to judge)" }
        lassign $arc corner key d0 bound
        set name "$corner [string map {/ " "} $key]"
        set kmet $kit; dict set kmet $corner $key [expr {$d0 / (0.98 * $bound)}]
        foreach {rule kitx lim what} [list \
                "missed at the start: no slower than it" $kit $d0 "slower than start" \
                "met at the start: within ${bound}x the kit" $kmet [expr {$d0 / 0.98}] "bound it met"] {
            foreach {case k} {past 1.01 inside 0.99} {
                set fig $ref; dict set fig arcs $corner $key [expr {$lim * $k}]
                set hit [lsearch -inline -glob [size::judge $fig $ref $kitx $cfg] "$name *$what*"]
                expect "$rule, $name at ${k}x [format %.1f [expr {$lim * 1e12}]] ps[expr {$hit ne "" ? " ($hit)" : ""}]" [expr {$case eq "past"}] [expr {$hit ne ""}]
            }
        }
        # swing: the first settled level of each kind 1 % past / inside its band
        foreach level {1 0} {
            set i [lsearch -index 3 [dict get $ref swing] $level]
            set row [lindex [dict get $ref swing] $i]
            lassign [bench::judge $row] - - lim sense
            set dir [expr {$sense eq "max" ? 1 : -1}]
            foreach {case k} [list past [expr {1 + 0.01 * $dir}] inside [expr {1 - 0.01 * $dir}]] {
                set r $row; lset r 2 [expr {$lim * $k}]
                set fig $ref; dict set fig swing [lreplace [dict get $ref swing] $i $i $r]
                set hit [lsearch -inline -glob [size::judge $fig $ref $kit $cfg] "*settles at*"]
                expect "swing [lindex $row 1] at [format %.4f [lindex $r 2]] V (limit [format %.4f $lim])" [expr {$case eq "past"}] [expr {$hit ne ""}]
            }
        }
        done "sizing loop rules"
    }
    lvs-fingers {
        # hand-made netlists: flow::netgen_compare runs the kit setup and the finger check on them
        set cases [file join [kuplet::root] tests cases]
        set d [file join $fdir lvs-fingers]
        file delete -force $d
        foreach {case lay sch what} {
            past   2x nf1 "two fingers of 0.42 vs one device W 0.84 nf=1"
            past   1x nf2 "one finger of 0.84 vs W 0.84 nf=2"
            inside 2x nf2 "two fingers of 0.42 vs W 0.84 nf=2"
            inside 1x nf1 "one finger of 0.84 vs W 0.84 nf=1"
        } {
            set dd [file join $d $lay-$sch]; file mkdir $dd
            set r [flow::netgen_compare $dd [file join $cases lvs_fingers_layout_$lay.spice] [file join $cases lvs_fingers_sch_$sch.spice] fingers_inv]
            lassign $r ok msg kitok kitmsg fingok fingmsg
            expect "$what: finger check ($fingmsg)" [expr {$case eq "past"}] [expr {!$fingok}]
            # the kit setup alone does not see the finger count: it passes all four
            expect "$what: kit setup alone ($kitmsg)" 0 [expr {!$kitok}]
        }
        done "LVS finger check on hand-made netlists"
    }
    lefaccess {
        # tcl/lefcheck.tcl as the lef step runs it, on the tiny LEFs of tests/cases/lef_access.lef:
        # each *_past macro must fail (no clean access point on A) naming the rule, *_inside pass
        set lef [file join [kuplet::root] tests cases lef_access.lef]
        foreach {macro want why} {
            access_m1_past      1 "met1 landing too close*at 0.135*at 0.135"
            access_m1_inside    0 ""
            access_pinm1_past   1 "met1 landing too close: horizontal to Z met1*at 0.135*Z met1*at 0.135"
            access_pinm1_inside 0 ""
            access_mcon_past    1 "mcon 0.185 from the mcon*"
            access_mcon_inside  0 ""
            access_li_past      1 "pin A: 0 clean on-grid access points of 0 *"
            access_li_inside    0 ""
            access_li_union     0 ""
        } {
            set rc [catch {exec tclsh [file join [kuplet::root] tcl lefcheck.tcl] $lef $macro 2>@1} out]
            set v [lsearch -inline [split $out \n] "STEP lefcheck *"]
            if {$v eq ""} { flow::verdict 0 "lefcheck $macro: no verdict: [lindex [split [string trim $out] \n] end]" }
            set failed [expr {$rc && [string match "* FAIL *" $v] && [string match "*no clean access point on A" $v]}]
            set named [expr {$why eq "" || [string match "*$why*" $out]}]
            # (the label quotes the counts, not the verdict word: run.tcl reads " FAIL " in a detail)
            regexp {pin access ([^;]*)} $v -> counts
            expect "$macro (clean points: $counts)" $want [expr {$failed && $named}]
        }
        # the layout's mcons: the kit and2_1 .mag has 5 on each rail, centred on x = 0.23 + 0.46k
        set cuts [lefcheck::mag_cuts [kuplet::kit libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__and2_1.mag]]
        set want {}
        foreach yc {0 2720} { foreach k {0 1 2 3 4} { set xc [expr {230 + 460 * $k}]; lappend want [list [expr {$xc - 85}] [expr {$yc - 85}] [expr {$xc + 85}] [expr {$yc + 85}]] } }
        expect "kit and2_1 .mag: [llength $cuts] mcons read, the 10 rail mcons expected" 0 [expr {[lsort $cuts] ne [lsort $want]}]
        done "pin access (met1 0.14, mcon 0.19, li1 encloses the mcon)"
    }
    leftracks {
        # lefcheck::tracks on tests/cases/lef_tracks.lef: blocked length per track (nm) against
        # the rule's figures (0.0371 = sqrt(0.14^2 - 0.135^2))
        set lef [file join [kuplet::root] tests cases lef_tracks.lef]
        set r [expr {sqrt(140.0 * 140 - 135 * 135)}]
        foreach {macro case want} [list \
            tracks_past   past   [list 510 0 850 0 1190 [expr {400 + 2 * $r}] 1530 680 1870 0 2210 0] \
            tracks_inside inside [list 510 0 850 0 1190 0 1530 680 1870 0 2210 0] \
            tracks_clip   inside [list 510 0 850 660 1190 0 1530 0 1870 0 2210 0]] {
            if {[catch {lefcheck::tracks [lefcheck::read_lef $lef $macro]} t]} { flow::verdict 0 $t }
            set got {}
            foreach tr [dict get $t tracks] { lappend got {*}$tr }
            set same [expr {[llength $got] == [llength $want] && [dict get $t under] eq {170 2550}}]
            if {$same} { foreach {y b} $want { if {![dict exists $got $y] || abs([dict get $got $y] - $b) > 0.001} { set same 0 } } }
            set shown [join [lmap {y b} $got {format "%.2f:%.4f" [expr {$y / 1000.0}] [expr {$b / 1000.0}]}] " "]
            expect "$macro: blocked $shown, expected [join [lmap {y b} $want {format "%.2f:%.4f" [expr {$y / 1000.0}] [expr {$b / 1000.0}]}] " "]" 0 [expr {!$same}]
        }
        # the edge itself: track 1.19 is blocked at 0.135 and not at 0.140
        set b135 [dict get [lefcheck::tracks [lefcheck::read_lef $lef tracks_past]] tracks]
        set b140 [dict get [lefcheck::tracks [lefcheck::read_lef $lef tracks_inside]] tracks]
        expect "met1 0.135 from track 1.19's wire blocks it" 1 [expr {[lindex [lsearch -inline -index 0 $b135 1190] 1] > 0}]
        expect "met1 0.140 from track 1.19's wire blocks nothing" 0 [expr {[lindex [lsearch -inline -index 0 $b140 1190] 1] > 0}]
        done "met1 track blockage"
    }
    lefpin {
        set lef [kuplet::slurp [file join [kuplet::views_root] lef $name.lef]]
        foreach {case dx} {past 0.005 past -0.005 inside 0.0} {
            # move the first RECT of PIN A by dx in x; the check runs on a build folder of its own
            # (a copy of the layout), so its report and stamp do not replace the cell's
            set views [file join $fdir lefpin$dx views]
            set build [file join $fdir lefpin$dx build]
            file delete -force $views $build; file mkdir [file join $views lef] [file join $build $cell]
            set at [string first "PIN A\n" $lef]
            if {$at < 0 || ![regexp -indices -start $at {RECT ([0-9.]+) [0-9.]+ ([0-9.]+) [0-9.]+ ;} $lef -> i1 i2]} { flow::verdict 0 "no RECT in PIN A" }
            set t $lef
            foreach iv [list $i2 $i1] { set t [string replace $t {*}$iv [format %.3f [expr {[string range $lef {*}$iv] + $dx}]]] }
            kuplet::write_atomic [file join $views lef $name.lef] $t
            file copy -force [file join [flow::builddir $cell] $name.mag] [file join $build $cell]
            # the equality gate alone: the same verdict also carries the pin access gate (its own
            # cases: lefaccess), which may fail on an unmoved LEF; read which part says what
            set cmd [list env KUPLET_VIEWS=$views KUPLET_BUILD=$build tclsh [file join [kuplet::root] tcl flow.tcl] lef $cell check]
            catch {exec {*}$cmd 2>@1} out
            set v [lsearch -inline [split $out \n] "STEP lef *"]
            if {[string match "* differs from the regenerated LEF *" $v] && [string match "STEP lef * FAIL *" $v]} { set f 1
            } elseif {[string match "* equals the regenerated one*" $v]} { set f 0
            } else { flow::verdict 0 "LEF check: no verdict on the equality: [lindex [split [string trim $out] \n] end]" }
            expect "pin A moved [format %.3f $dx] um" [expr {$case eq "past"}] $f
        }
        done "LEF check"
    }
    libfig {
        # copies of the committed tt Liberty, compared with the fresh one (tolerance 1 % or the
        # unit's floor): the figure chosen per type is large enough that 1.5 % is past the floor
        set lib [file join [kuplet::views_root] lib [libname [kuplet::corners typical]]]
        set fresh [file join [kuplet::build_root] lib [libname [kuplet::corners typical]]]
        foreach f [list $lib $fresh] { if {![file exists $f]} { flow::verdict 0 "missing $f (run the Liberty check first)" } }
        set t [kuplet::slurp $lib]
        set pats {
            delay       {cell_rise\s*\([^)]*\)\s*\{[^\}]*?values\s*\(\s*"\s*([0-9.]+)}
            transition  {rise_transition\s*\([^)]*\)\s*\{[^\}]*?values\s*\(\s*"\s*([0-9.]+)}
            power       {rise_power\s*\("energy_5[^)]*\)\s*\{[^\}]*?values\s*\(\s*"\s*([0-9.]+)}
            capacitance {\n\s*capacitance\s*:\s*([0-9.]+)}
            leakage     {leakage_power \(\) \{\s*value : ([0-9.]+)}
        }
        file mkdir [file join $fdir libfig]
        foreach {type pat} $pats {
            # the largest figure of the type: there 1 % is above the unit's floor of the check
            set iv ""; set v ""
            foreach {- jv} [regexp -all -indices -inline $pat $t] {
                set x [string range $t {*}$jv]
                if {$v eq "" || $x > $v} { set iv $jv; set v $x }
            }
            if {$iv eq ""} { flow::verdict 0 "no $type figure in $lib" }
            foreach {case k} {past +1.5 past -1.5 inside +0.5} {
                set bad [file join $fdir libfig $type$k.lib]
                kuplet::write_atomic $bad [scale_at $t $iv [expr {1.0 + $k / 100.0}]]
                expect "$type $v $k %" [expr {$case eq "past"}] [check_fails "Liberty check" [concat $charz [list compare $bad $fresh]]]
            }
        }
        done "Liberty check (1 %)"
    }
    libcap - libleak {
        # copies of the committed Liberty of the slow corner (ss, spec.tcl's flip corner), one just
        # past the check's limit, one just inside
        set corner [kuplet::corners flip]
        set lib [file join [kuplet::views_root] lib [libname $corner]]
        if {![file exists $lib]} { flow::verdict 0 "missing $lib" }
        set t [kuplet::slurp $lib]
        set d [file join $fdir $fault]
        file delete -force $d; file mkdir $d
        if {$fault eq "libcap"} {
            # the committed max_capacitance is the last load at which the transition stays within
            # max_transition (to 1e-6 pF), or the last load of the tables when the transition stays
            # within it up to there; 1 % more must be refused
            set cases [list past 1.01 [list limits] inside 1.0 [list limits]]
            set pat {(max_capacitance : )([0-9.]+)}
        } else {
            set cases [list past 1.03 [list leakcheck $corner] inside 1.01 [list leakcheck $corner]]
            set pat {(leakage_power \(\) \{\s*value : )([0-9.]+)}
        }
        foreach {what k sub} $cases {
            set n 0; set out ""; set rest $t
            # scale every match (libcap) or the first one (libleak)
            while {[regexp -indices $pat $rest -> i1 iv]} {
                set v [string range $rest {*}$iv]
                append out [string range $rest 0 [lindex $i1 1]] [format %.7f [expr {$v * $k}]]
                set rest [string range $rest [expr {[lindex $iv 1] + 1}] end]
                incr n
                if {$fault eq "libleak"} break
            }
            if {!$n} { flow::verdict 0 "nothing to damage in $lib" }
            set bad [file join $d [file rootname [libname $corner]].$what.lib]
            kuplet::write_atomic $bad "$out$rest"
            set args [concat $sub [list $bad]]
            if {$fault eq "libleak"} { lappend args $cell }
            expect "x$k" [expr {$what eq "past"}] [check_fails "charz $sub" [concat $charz $args]]
        }
        done "[expr {$fault eq "libcap" ? "limits check, max_capacitance" : "leakage check, one value"}]"
    }
    arc {
        # the arc check re-simulates the first arc's cell_rise and cell_fall at charz's checkpt
        # (index 3,3); copies of the committed tt Liberty with that cell_rise value moved
        set lib [file join [kuplet::views_root] lib [libname [kuplet::corners typical]]]
        if {![file exists $lib]} { flow::verdict 0 "missing $lib" }
        set t [kuplet::slurp $lib]
        if {![regexp -indices {cell_rise\s*\([^)]*\)\s*\{[^\}]*?values\s*\(([^)]*)\)} $t -> vi]} { flow::verdict 0 "no cell_rise table in $lib" }
        # the numbers of the values block, row by row: the 4th number of the 4th row
        set body [string range $t {*}$vi]
        set rows [regexp -all -inline -indices {"[^"]*"} $body]
        if {[llength $rows] < 4} { flow::verdict 0 "cell_rise table of $lib has [llength $rows] rows" }
        set r3 [lindex $rows 3]
        set nums [regexp -all -inline -indices {[0-9]+\.[0-9]+} [string range $body {*}$r3]]
        if {[llength $nums] < 4} { flow::verdict 0 "row 3 of the cell_rise table of $lib has [llength $nums] values" }
        set off [expr {[lindex $vi 0] + [lindex $r3 0]}]
        set iv [lmap x [lindex $nums 3] {expr {$x + $off}}]
        set v [string range $t {*}$iv]
        file mkdir [file join $fdir arc]
        set tc [kuplet::corners typical]
        foreach {case k} {past +6 past -6 inside +4 inside -4} {
            set bad [file join $fdir arc $tc$k.lib]
            kuplet::write_atomic $bad [scale_at $t $iv [expr {1.0 + $k / 100.0}]]
            expect "cell_rise $v $k %" [expr {$case eq "past"}] [check_fails "arc check" [concat $charz [list arccheck $tc $bad $cell]]]
        }
        done "arc re-simulation (5 %)"
    }
    judge {
        # rows of this run's figures files (sim: swing, ss flip; compare: delay bound), one per
        # kind, each copied alone into a file with its figure set 1 % past / 1 % inside its limit
        source [file join [kuplet::root] tcl sim.tcl]
        set simf [file join [kuplet::build_root] sim $cell figures.tsv]
        set cmpf [file join [kuplet::build_root] sim $cell-compare figures.tsv]
        foreach f [list $simf $cmpf] { if {![file exists $f]} { flow::verdict 0 "missing $f (run sim and compare first)" } }
        set rows {}
        foreach f [list $simf $cmpf] { lappend rows {*}[kuplet::rows $f] }
        foreach {label kind level} {delay delay "" "swing high" swing 1 "swing low" swing 0 "ss flip" flip ""} {
            set row ""
            foreach r $rows { if {[lindex $r 0] eq $kind && ($level eq "" || [lindex $r 3] == $level)} { set row $r; break } }
            if {$row eq ""} { flow::verdict 0 "no $label figure in this run's figures files" }
            lassign [bench::judge $row] met x lim sense
            # past: the wrong side of the limit by 1 % of it
            set dir [expr {$sense eq "max" ? 1 : -1}]
            file mkdir [file join $fdir judge]
            foreach {case k} [list past [expr {1 + 0.01 * $dir}] inside [expr {1 - 0.01 * $dir}]] {
                set r $row; lset r 2 [format %.9g [expr {$lim * $k}]]
                set f [file join $fdir judge [string map {" " _} $label]-$case.tsv]
                kuplet::write_atomic $f "$r\n"
                expect "$label [lindex $row 1] at [format %.6g [lindex $r 2]] (limit [format %.6g $lim])" [expr {$case eq "past"}] \
                    [check_fails "judge" [list tclsh [file join [kuplet::root] tcl sim.tcl] judge $f]]
            }
        }
        done "delay bound, swing, flip margin"
    }
    shortfall {
        # shortfall::figure, the list's one decision, on a copy of SHORTFALLS.md with and
        # without the row of the first delay figure of this run's compare
        source [file join [kuplet::root] tcl sim.tcl]
        set cmpf [file join [kuplet::build_root] sim $cell-compare figures.tsv]
        if {![file exists $cmpf]} { flow::verdict 0 "missing $cmpf (run compare first)" }
        set row ""
        foreach line [kuplet::rows $cmpf] { if {[lindex $line 0] eq "delay"} { set row $line; break } }
        if {$row eq ""} { flow::verdict 0 "no delay figure in $cmpf" }
        set id [lindex $row 1]
        lassign [bench::judge $row] - - lim
        set d [file join $fdir shortfall]; file mkdir $d
        set with [file join $d listed.md]; set without [file join $d unlisted.md]
        kuplet::write_atomic $with "| id | figure | measured | since |\n|----|----|----|----|\n| $id | planted | planted | today |\n"
        kuplet::write_atomic $without "| id | figure | measured | since |\n|----|----|----|----|\n"
        set ::env(KUPLET_BUILD) $d   ;# the seen-list of this test, not the run's
        foreach {k list want} [list 1.01 $with 0 1.01 $without 1 0.99 $with 1 0.99 $without 0] {
            set r $row; lset r 2 [expr {$lim * $k}]
            set met [lindex [bench::judge $r] 0]
            set ::env(KUPLET_SHORTFALLS) $list
            set agrees [shortfall::figure $id $met "planted"]
            expect "$id at [expr {$k > 1 ? "1 % past" : "1 % inside"}] its bound, [expr {$list eq $with ? "listed" : "not listed"}]" $want [expr {!$agrees}]
        }
        unset ::env(KUPLET_SHORTFALLS) ::env(KUPLET_BUILD)
        done "shortfall list"
    }
    report {
        # recheck: the last compare run's fresh report and figure rows (build/CELL/compare/), judged
        # against a copy; caught only with a FAIL verdict whose line names what was damaged
        source [file join [kuplet::root] tcl shortfall.tcl]
        set committed [file join [kuplet::reports_root] $cell.md]
        set fresh [file join [flow::builddir $cell] compare $cell.md]
        foreach f [list $committed $fresh [shortfall::file]] { if {![file exists $f]} { flow::verdict 0 "missing [kuplet::rel $f] (run tclsh tcl/compare.tcl $cell measure first)" } }
        set d [file join $fdir report]; file delete -force $d; file mkdir $d
        # the recheck of REPORT with SHORTFALLS.md's copy LIST (fails_naming)
        proc recheck {report list named} {
            global cell
            return [fails_naming "the recheck of [kuplet::rel $report]" \
                [list env KUPLET_SHORTFALLS=$list tclsh [file join [kuplet::root] tcl compare.tcl] $cell recheck $report] compare $named]
        }
        set text [kuplet::slurp $committed]
        set lines [split $text \n]
        # the delay rows of the report (tests/report_rows.tcl)
        source [file join [kuplet::root] tests report_rows.tcl]
        set drows [rrow::delay_rows $lines]
        if {![llength $drows]} { flow::verdict 0 "no delay row in [kuplet::rel $committed]" }
        lassign [lindex $drows 0] at f
        lassign $f arc edge grp ours kc kit ratio bound
        set copies [dict create]
        set g $f; lset g 3 [format %.1f [expr {$ours + 0.1}]]
        dict set copies lastdigit [list [lreplace $lines $at $at [rrow::line $g]] "$arc $edge ours $ours -> [lindex $g 3] ps" "row $arc $edge"]
        set g $f; lset g 3 [format %.1f [expr {$ours - 100.0}]]; lset g 6 [format %.2f [expr {($ours - 100.0) / $kit}]]
        dict set copies stale [list [lreplace $lines $at $at [rrow::line $g]] "$arc $edge ours $ours -> [lindex $g 3] ps, ratio $ratio -> [lindex $g 6]" "row $arc $edge"]
        dict set copies droprow [list [lreplace $lines $at $at] "the row $arc $edge removed" "row $arc $edge"]
        # an input that moves an output both ways (the cell's function, as the characterizer reads it):
        # its senses' rows, each on its own; the worst of both in one row must not pass
        source [file join [kuplet::root] tcl charz.tcl]
        if {[charz::two_senses [charz::arcs [kuplet::cellinfo $cell]]]} {
            set pair [rrow::sense_pair $drows]
            if {$pair eq ""} { flow::verdict 0 "[kuplet::rel $committed]: $cell has an input of two senses, but no arc has a row per sense" }
            lassign $pair ia fa ib fb
            lassign [rrow::worst_of_both $fa $fb] w m
            set named "row [lindex $fa 0] [lindex $fa 1]"
            dict set copies senseworst [list [lreplace $lines $ia $ia [rrow::line $w]] "[lindex $fa 0] [lindex $fa 1] [lindex $fa 2]: ours [lindex $fa 3] -> [lindex $w 3] ps, kit [lindex $fa 5] -> [lindex $w 5] ps, the worst of both senses" $named]
            dict set copies sensemerge [list [lreplace $lines $ia $ib [rrow::line $m]] "[lindex $fa 0] [lindex $fa 1]: '[lindex $fa 2]' and '[lindex $fb 2]' merged into one '[lindex $m 2]' row of the worst of both" $named]
        }
        set sf [shortfall::file]
        expect "[kuplet::rel $committed] and [kuplet::rel $sf] as committed" 0 [recheck $committed $sf ""]
        dict for {k c} $copies {
            lassign $c ls desc named
            set copy [file join $d $cell.$k.md]
            kuplet::write_atomic $copy [join $ls \n]
            expect "report copy $k ($desc)" 1 [recheck $copy $sf [string map {. \\.} $named]]
        }
        expect "no report" 1 [recheck [file join $d $cell.none.md] $sf "no committed"]
        # the unmet list: the first row of the cell's delay figures, its first number moved
        set sl [split [kuplet::slurp $sf] \n]; set at -1
        for {set i 0} {$i < [llength $sl]} {incr i} { if {[string match "$cell/delay/*" [shortfall::row_id [lindex $sl $i]]]} { set at $i; break } }
        if {$at < 0} {
            # a cell that meets every delay bound lists none: nothing to damage, which this case
            # cannot show; it says so rather than pass
            flow::verdict 0 "[kuplet::rel $sf] lists no delay figure of $cell: the measured column's case needs one"
        }
        set row [lindex $sl $at]; set id [shortfall::row_id $row]
        set cells [lrange [split $row |] 1 end-1]
        if {![regexp -indices {[0-9]+\.[0-9]} [lindex $cells 2] iv]} { flow::verdict 0 "no figure in the measured column of $id" }
        set x [string range [lindex $cells 2] {*}$iv]
        foreach {k dx} {lastdigit 0.1 stale -100.0} {
            set c $cells; lset c 2 [string replace [lindex $cells 2] {*}$iv [format %.1f [expr {$x + $dx}]]]
            set copy [file join $d SHORTFALLS.$k.md]
            kuplet::write_atomic $copy [join [lreplace $sl $at $at "|[join $c |]|"] \n]
            expect "SHORTFALLS.md copy $k ($id: measured $x -> [format %.1f [expr {$x + $dx}]] ps)" 1 [recheck $committed $copy [string map {. \\.} $id]]
        }
        done "kit comparison report and unmet list against this run"
    }
    size-report {
        set committed [file join [kuplet::reports_root] $cell.sizing.md]
        set table [file join [kuplet::cell_dir $cell] sizing.tsv]
        if {![file exists $committed]} { flow::verdict 0 "missing [kuplet::rel $committed]" }
        set d [file join $fdir size-report]; file delete -force $d; file mkdir $d
        set lines [split [kuplet::slurp $committed] \n]
        # --eval of the committed table, its report taken from folder DIR (fails_naming)
        proc evalfails {dir named} {
            global cell table
            return [fails_naming "--eval with reports from [kuplet::rel $dir]" \
                [list env KUPLET_REPORTS=$dir tclsh [file join [kuplet::root] tcl size.tcl] $cell --eval $table] size $named]
        }
        proc numat {line col dx} {
            set c [lrange [split $line |] 1 end-1]
            set x [string trim [lindex $c $col]]
            if {![regexp {^-?[0-9]+(\.([0-9]+))?} $x num - frac]} { flow::verdict 0 "no number in column $col of '$line'" }
            set new [format %.[string length $frac]f [expr {$num + $dx}]]
            lset c $col " [string replace $x 0 [expr {[string length $num] - 1}] $new] "
            return [list "|[join $c |]|" $num $new]
        }
        set as [file join $d committed]; file mkdir $as
        file copy $committed $as
        expect "[kuplet::rel $committed] as committed" 0 [evalfails $as ""]
        # the start's row of the evaluations (n 0): its flip margin column; the first arc's start delay
        set head [lsearch -inline -regexp $lines {^\| n \| move \|}]
        set mcol [lsearch -regexp [kuplet::md_cells $head] {^\w+ margin \(mV\)$}]
        set r0 [lsearch -regexp $lines {^\| 0 \| start \|}]
        set a0 [lsearch -regexp $lines {^\| \w+ \| \w+-\w+ \| (rise|fall) \|}]
        if {$mcol < 0 || $r0 < 0 || $a0 < 0} { flow::verdict 0 "[kuplet::rel $committed]: no start row with a margin column, or no arc row" }
        foreach {k at col dx named} [list margin $r0 $mcol 1 "row 0 start" arc $a0 5 0.1 "row [join [lrange [kuplet::md_cells [lindex $lines $a0]] 0 1] { }]"] {
            lassign [numat [lindex $lines $at] $col $dx] line was now
            set cd [file join $d $k]; file mkdir $cd
            kuplet::write_atomic [file join $cd $cell.sizing.md] [join [lreplace $lines $at $at $line] \n]
            expect "sizing report copy: $k $was -> $now" 1 [evalfails $cd $named]
        }
        set cd [file join $d none]; file mkdir $cd
        expect "no sizing report" 1 [evalfails $cd "no committed"]
        done "sizing report against one evaluation of the committed table"
    }
    readme {
        set readme [file join [kuplet::root] README.md]
        set d [file join $fdir readme]; file delete -force $d; file mkdir $d
        # the check of the README copy COPY (fails_naming)
        proc readmefails {copy named} {
            return [fails_naming "the readme check of [kuplet::rel $copy]" [list tclsh [file join [kuplet::root] tcl readme.tcl] check $copy] readme $named]
        }
        set lines [split [kuplet::slurp $readme] \n]
        expect "README.md as committed" 0 [readmefails $readme ""]
        # the first row of each of the block's two tables: | CELL | ...: its first figure with a decimal point
        set rows [lsearch -all -regexp $lines "^\\| $cell \\|"]
        if {[llength $rows] != 2} { flow::verdict 0 "README.md: [llength $rows] rows of $cell in its figures, not 2" }
        foreach at $rows k {kit layout} {
            set line [lindex $lines $at]
            if {![regexp -indices {\| ([0-9]+)\.([0-9]+)} $line - ip fp]} { flow::verdict 0 "README.md: no decimal figure in '$line'" }
            set x [string range $line [lindex $ip 0] [lindex $fp 1]]
            set nd [expr {[lindex $fp 1] - [lindex $fp 0] + 1}]
            set y [format %.${nd}f [expr {$x + pow(10, -$nd)}]]
            set copy [file join $d README.$k.md]
            kuplet::write_atomic $copy [join [lreplace $lines $at $at [string replace $line [lindex $ip 0] [lindex $fp 1] $y]] \n]
            expect "README copy: the $k table's $cell row, $x -> $y" 1 [readmefails $copy "row $cell "]
        }
        set copy [file join $d README.droprow.md]
        kuplet::write_atomic $copy [join [lreplace $lines [lindex $rows 0] [lindex $rows 0]] \n]
        expect "README copy: the $cell row of the first table removed" 1 [readmefails $copy "row $cell "]
        set end [lsearch -exact $lines "<!-- end of figures -->"]
        if {$end < 0} { flow::verdict 0 "README.md: no end of its figures block" }
        set copy [file join $d README.noend.md]
        kuplet::write_atomic $copy [join [lreplace $lines $end $end] \n]
        expect "README copy: the block's end marker removed" 1 [readmefails $copy "figures block"]
        done "README figures against their sources"
    }
    verilog {
        set v [file join [kuplet::views_root] verilog kuplet.v]
        set lib [file join [kuplet::views_root] lib [libname [kuplet::corners typical]]]
        if {![file exists $v]} { flow::verdict 0 "missing $v" }
        set t [kuplet::slurp $v]
        set d [file join $fdir verilog]; file delete -force $d; file mkdir $d
        if {![regexp -indices {\(\S+ [-+]=> \S+\) = \(([0-9]+\.[0-9]+),} $t -> iv]} { flow::verdict 0 "no specify delay in $v" }
        set x [string range $t {*}$iv]
        set ulp [expr {pow(10, -[string length [lindex [split $x .] 1]])}]
        foreach {case dx} [list past $ulp inside 0] {
            set f [file join $d kuplet.$case.v]
            kuplet::write_atomic $f [string replace $t {*}$iv [format %.[string length [lindex [split $x .] 1]]f [expr {$x + $dx}]]]
            expect "specify delay $x + $dx ns" [expr {$case eq "past"}] [check_fails "Verilog check" [concat $charz [list verilogcheck $f $lib]]]
        }
        # the function: the first output's expression made an OR; simulation must disagree with it
        set info [kuplet::cellinfo $cell]
        set o [lindex [dict get $info outputs] 0]
        set expr [dict get $info verilog $o]
        if {![string match "*&*" $expr]} { flow::verdict 0 "$o = $expr has no & to turn into |" }
        set f [file join $d kuplet.or.v]
        set at [string first "assign $o = $expr;" $t]
        if {$at < 0} { flow::verdict 0 "no 'assign $o = $expr;' in $v" }
        kuplet::write_atomic $f [string replace $t $at [expr {$at + [string length "assign $o = $expr;"] - 1}] "assign $o = [string map {& |} $expr];"]
        set rc [catch {exec tclsh [file join [kuplet::root] tcl sim.tcl] $cell -verilog $f -dir [file join $d sim] 2> [file join $d sim.err]} out]
        expect "simulation against a model with $o = [string map {& |} $expr]" 1 [expr {$rc != 0 && [regexp {STEP sim \S+ FAIL .*MISMATCH} $out]}]
        done "Verilog model"
    }
    verilog-delays {
        # tests/verilog_delays.tcl, the reader apart from the writer, on damaged copies of the
        # committed model against the committed typical Liberty; each copy's damage is named in
        # its first lines, and each must fail naming the paths it damaged and no other ("K of N")
        set v [file join [kuplet::views_root] verilog kuplet.v]
        set lib [file join [kuplet::views_root] lib [libname [kuplet::corners typical]]]
        if {![file exists $v]} { flow::verdict 0 "missing $v" }
        set t [kuplet::slurp $v]
        set d [file join $fdir verilog-delays]; file delete -force $d; file mkdir $d
        set vd [list tclsh [file join [kuplet::root] tests verilog_delays.tcl]]
        # a copy: KIND names it, WHY is its first line (what was damaged, deliberately)
        proc vcopy {d kind why text} {
            set f [file join $d kuplet.$kind.v]
            kuplet::write_atomic $f "// DELIBERATE TEST DAMAGE (tests/faults.tcl verilog-delays): $why\n$text"
            return $f
        }
        proc vrun {vd f lib kind} { return [concat $vd [list $f $lib --tag plant-$kind]] }
        # the committed copy passes, and says how many paths it compared
        set f [vcopy $d committed "nothing: the committed model" $t]
        set rc [catch {exec {*}[vrun $vd $f $lib committed] 2>@1} out]
        set vv [flow::read_verdict $out verilog-delays]
        if {$rc || [lindex $vv 0] ne "PASS" || ![regexp {^0 of (\d+) paths differ} [lindex $vv 1] -> n]} {
            flow::verdict 0 "the committed model does not pass the delay check: [lindex [split [string trim $out] \n] end]"
        }
        expect "the committed model ($n paths)" 0 0
        # the specify paths of the model: {start end cell name cond in pol out rise fall} of each
        set paths {}
        foreach {mm ms} [regexp -all -indices -inline {\mmodule\s+(\w+)} $t] {
            set cn [string range $t {*}$ms]
            set mend [string first endmodule $t [lindex $mm 1]]
            set at [lindex $mm 1]
            while {[regexp -indices -start $at {(?:if \(\((\S*)\)\) )?\((\w+) ([-+]?)=> (\w+)\) = \(([0-9.]+), ([0-9.]+)\);} $t all c i p o r f] && [lindex $all 0] < $mend} {
                set g {}
                foreach x [list $c $i $p $o $r $f] { lappend g [expr {[lindex $x 0] < 0 ? "" : [string range $t {*}$x]}] }
                lassign $g gc gi gp go
                lappend paths [list {*}$all $cn "[expr {$gc eq "" ? "" : "if (($gc)) "}]($gi ${gp}=> $go)" {*}$g $r $f]
                set at [expr {[lindex $all 1] + 1}]
            }
        }
        if {[llength $paths] != $n} { flow::verdict 0 "[llength $paths] specify paths found in $v, the check compared $n" }
        # the path line with its two delays replaced
        proc reline {t p rise fall} {
            lassign $p s e
            set line [string range $t $s $e]
            return [string replace $t $s $e [regsub {= \([0-9.]+, [0-9.]+\);$} $line "= ($rise, $fall);"]]
        }
        proc pname {p} { return "[lindex $p 2]: [lindex $p 3]" }
        # K of N paths differ, naming each of NAMES
        proc named {n k names} {
            set re "^$k of $n paths differ"
            foreach x $names { append re "(?=.*[kuplet::re_quote $x])" }
            return $re
        }
        # every path's rise and fall exchanged (shared/cases/c-verilog-swap, as the writer's loop over
        # {cell_fall cell_rise} landed it)
        set all $t
        foreach p [lreverse $paths] { set all [reline $all $p [lindex $p 9] [lindex $p 8]] }
        set f [vcopy $d swap-all "every path's rise and fall delays exchanged" $all]
        expect "every path's rise and fall exchanged" 1 [fails_naming "swap-all" [vrun $vd $f $lib swap-all] verilog-delays [named $n $n [lrange [lmap p $paths {pname $p}] 0 0]]]
        # one path's rise and fall exchanged: the first whose two differ
        set p1 [lindex [lmap p $paths { expr {[lindex $p 8] != [lindex $p 9] ? $p : [continue]} }] 0]
        set f [vcopy $d swap-one "rise and fall of [pname $p1] exchanged" [reline $t $p1 [lindex $p1 9] [lindex $p1 8]]]
        expect "[pname $p1]: rise and fall exchanged" 1 [fails_naming "swap-one" [vrun $vd $f $lib swap-one] verilog-delays [named $n 1 [list [pname $p1]]]]
        # one path's value moved by one unit of its last printed digit (10 fs); re-printed with one
        # more digit, the same number (just inside: the check compares numbers, not text)
        set x [lindex $p1 8]
        set nd [string length [lindex [split $x .] 1]]
        set f [vcopy $d digit "[pname $p1] rise $x + 1 in its last digit" [reline $t $p1 [format %.${nd}f [expr {$x + pow(10, -$nd)}]] [lindex $p1 9]]]
        expect "[pname $p1]: rise $x + 10^-$nd ns" 1 [fails_naming "digit" [vrun $vd $f $lib digit] verilog-delays [named $n 1 [list [pname $p1]]]]
        set y [lindex $p1 9]
        set ny [string length [lindex [split $y .] 1]]
        set f [vcopy $d digit-fall "[pname $p1] fall $y - 1 in its last digit" [reline $t $p1 $x [format %.${ny}f [expr {$y - pow(10, -$ny)}]]]]
        expect "[pname $p1]: fall $y - 10^-$ny ns" 1 [fails_naming "digit-fall" [vrun $vd $f $lib digit-fall] verilog-delays [named $n 1 [list [pname $p1]]]]
        set f [vcopy $d reprint "[pname $p1] rise $x written ${x}0 (the same number)" [reline $t $p1 ${x}0 [lindex $p1 9]]]
        expect "[pname $p1]: rise written ${x}0" 0 [fails_naming "reprint" [vrun $vd $f $lib reprint] verilog-delays ""]
        # one path's values from another slew index and another load index of its own tables (read
        # with the characterizer's reader, so that the damage does not depend on the check's)
        source [file join [kuplet::root] tcl charz.tcl]
        set pu [lindex [lmap p $paths { expr {[lindex $p 4] eq "" ? $p : [continue]} }] 0]
        lassign $pu - - cn - - pi pp po
        set sense [dict get {+ positive_unate - negative_unate {} non_unate} $pp]
        set arcs [lsearch -all -inline -exact -index 0 [charz::lib_arcs [charz::lib_read $lib]] $cn]
        set arc [lsearch -all -inline -exact -index 1 [lsearch -all -inline -exact -index 2 [lsearch -all -inline -exact -index 3 $arcs $sense] $pi] $po]
        if {[llength $arc] != 1} { flow::verdict 0 "[pname $pu]: [llength $arc] timing groups in [file tail $lib]" }
        set tabs [lindex $arc 0 4]
        foreach {tag at} {slew {3 2} load {2 3}} {
            set rise [format %.5f [lindex [dict get $tabs cell_rise] 2 {*}$at]]
            set fall [format %.5f [lindex [dict get $tabs cell_fall] 2 {*}$at]]
            set f [vcopy $d index-$tag "[pname $pu] from index_1\[[lindex $at 0]\] x index_2\[[lindex $at 1]\]" [reline $t $pu $rise $fall]]
            expect "[pname $pu] read at \[[join $at {][}]\]" 1 [fails_naming "index-$tag" [vrun $vd $f $lib index-$tag] verilog-delays [named $n 1 [list [pname $pu]]]]
        }
        # a path's condition exchanged with its twin's (the same input and output, the other sense)
        set pc [lindex [lmap p $paths { expr {[lindex $p 4] ne "" ? $p : [continue]} }] 0]
        if {$pc eq ""} { flow::verdict 0 "no conditional path in $v" }
        set twin [lindex [lmap p $paths { expr {[lindex $p 2] eq [lindex $pc 2] && [lindex $p 5] eq [lindex $pc 5] && [lindex $p 7] eq [lindex $pc 7] && [lindex $p 6] ne [lindex $pc 6] ? $p : [continue]} }] 0]
        if {$twin eq ""} { flow::verdict 0 "[pname $pc] has no twin in $v" }
        set sw $t
        foreach {a b} [list $twin $pc $pc $twin] {
            lassign $a s e
            set line [string range $sw $s $e]
            set sw [string replace $sw $s $e [string map [list "if (([lindex $a 4]))" "if (([lindex $b 4]))"] $line]]
        }
        # (the twin's text after the swap: the names the verdict must give)
        set swn [list "[lindex $pc 2]: if (([lindex $twin 4])) ([lindex $pc 5] [lindex $pc 6]=> [lindex $pc 7])" \
                      "[lindex $twin 2]: if (([lindex $pc 4])) ([lindex $twin 5] [lindex $twin 6]=> [lindex $twin 7])"]
        set f [vcopy $d when-twin "the conditions of [pname $pc] and [pname $twin] exchanged" $sw]
        expect "conditions of [pname $pc] and its twin exchanged" 1 [fails_naming "when-twin" [vrun $vd $f $lib when-twin] verilog-delays [named $n 2 $swn]]
        # garbled and missing input: a path removed (its group has none), a path's arrow garbled (a
        # statement the check does not parse), the header's table point moved, no model, no Liberty
        lassign $p1 s e
        set f [vcopy $d drop "[pname $p1] removed" [string replace $t $s $e ""]]
        expect "[pname $p1] removed" 1 [fails_naming "drop" [vrun $vd $f $lib drop] verilog-delays "^0 of [expr {$n - 1}] paths differ.*1 timing group has no path"]
        set f [vcopy $d garble "[pname $p1] with -> for =>" [string replace $t $s $e [string map {=> ->} [string range $t $s $e]]]]
        expect "[pname $p1] garbled" 1 [fails_naming "garble" [vrun $vd $f $lib garble] verilog-delays "specify statement"]
        set f [vcopy $d header "the header's table point index_2\[3\]" [regsub {index_2\[2\]} $t {index_2[3]}]]
        expect "header names index_2\[3\]" 1 [fails_naming "header" [vrun $vd $f $lib header] verilog-delays "not the middle"]
        expect "no model" 1 [fails_naming "nomodel" [vrun $vd [file join $d none.v] $lib nomodel] verilog-delays "no such model"]
        expect "no Liberty" 1 [fails_naming "nolib" [vrun $vd $v [file join $d none.lib] nolib] verilog-delays "no such Liberty"]
        done "Verilog model's delays read apart from their writer"
    }
    stapower {
        # the first row of the sta check's power.tsv (views/lib, as the sta job runs it), copied
        # alone with OpenSTA's figure moved against the Liberty's
        set libs [lmap c [kuplet::corners] {file join [kuplet::views_root] lib [libname $c]}]
        source [file join [kuplet::root] tcl charz.tcl]
        set pf [file join [charz::scratch_for sta {*}$libs] sta power.tsv]
        if {![file exists $pf]} { flow::verdict 0 "missing $pf (run the sta check first)" }
        set row [lindex [kuplet::rows $pf] 0]
        if {$row eq ""} { flow::verdict 0 "no power row in $pf" }
        lassign $row key got w
        file mkdir [file join $fdir stapower]
        foreach {case k} {past +6 past -6 inside +4 inside -4} {
            set f [file join $fdir stapower $k.tsv]
            kuplet::write_atomic $f "[list $key [format %.9g [expr {$w * (1 + $k / 100.0)}]] $w]\n"
            expect "$key OpenSTA $k % from the Liberty" [expr {$case eq "past"}] [check_fails "powerjudge" [concat $charz [list powerjudge $f]]]
        }
        done "sta input internal power (5 %)"
    }
}
