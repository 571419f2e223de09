#!/usr/bin/env tclsh
# sim.tcl -- simulation after extraction:  tclsh tcl/sim.tcl CELL
#
# Also the library's bench: tcl/compare.tcl sources this file (dispatch only when it is main)
# and runs the same bench procedures on the kit cells. Everything that builds a deck, drives the
# inputs, loads the outputs and measures delay/energy/levels is here, once.
#
# The bench, per corner, is ONE ngspice session (models loaded once) with ONE long transient:
#   - the inputs walk an Eulerian tour of the complete directed graph on the 2^n input vectors,
#     so every ordered pair of distinct vectors is one transition (12 for n=2), in a fixed order;
#   - ideal ramps (0-100% in ramp_ps), one vector per period_ps; a load_ff capacitor on every output;
#   - every DUT has its own ideal VPWR source (VPB tied to it, VGND/VNB to 0): the energy of a
#     transition is -VDD * integral of that source's current over the period that follows the edge
#     (load charging included, input-pin energy not included);
#   - delay = input 50% crossing -> first output 50% crossing after the edge; settled level = the
#     output value 10 ps before the next edge.
# Settings: defaults below, overridable by cells/CELL/bench.tcl (a dict named benchspec).
#
# sim checks (every corner of spec.tcl, one ngspice process each, in parallel):
#   1. settled outputs == truth table of the Verilog model views/verilog/kuplet.v (run with iverilog)
#   2. every settled output within 5% of the rails (worst VOL/VOH margins printed in mV), and the
#      pair's nodes (each output inverter's input) at the rail opposite their output's, within 5%:
#      the keeper restores the node the pass or tree devices leave a threshold short
#   3. flip margin at the flip corner of spec.tcl (ss) > 0 for every vector (definition at
#      bench::flip_section); the least over the vectors is reported (bench::least_flip)
#   (2 and 3, and compare's delay bound, are decided by bench::judge; see "limits" below)
#   4. delay per arc and energy per transition, printed as tables
# Verdict: one stdout line  STEP sim CELL PASS|FAIL <secs>s <detail>; exit 1 on FAIL.

set here [file dirname [file normalize [info script]]]
source [file join $here kuplet.tcl]
source [file join $here spice.tcl]
source [file join $here flow.tcl]
source [file join $here shortfall.tcl]

namespace eval bench {
    variable defaults [dict create load_ff 5.0 ramp_ps 100 period_ps 2000 tstep_ps 1 tmax_ps 5 swing 0.05]
}

# ---- settings and stimulus -----------------------------------------------------------------

proc bench::settings {cell} {
    variable defaults
    set s $defaults
    set f [file join [kuplet::cell_dir $cell] bench.tcl]
    if {[file exists $f]} {
        set benchspec {}
        source $f
        dict for {k v} $benchspec {
            if {![dict exists $defaults $k]} { kuplet::die "$f: unknown bench setting '$k'" }
            if {![kuplet::isnum $v] || $v <= 0} { kuplet::die "$f: $k '$v' is not a positive number" }
            dict set s $k $v
        }
    }
    return $s
}

# Bits of vector V over the input list (first input = most significant bit).
proc bench::bits {v n} {
    set out {}
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} { lappend out [expr {($v >> $i) & 1}] }
    return $out
}

proc bench::vecname {v n} { return [join [bits $v $n] ""] }

# Deterministic Eulerian circuit (Hierholzer) over all ordered pairs of distinct vectors.
# Returns the vector sequence v0 v1 ... vm, m = 2^n (2^n - 1), starting and ending at 0.
proc bench::tour {n} {
    set N [expr {1 << $n}]
    for {set u 0} {$u < $N} {incr u} {
        set adj($u) {}
        for {set v 0} {$v < $N} {incr v} { if {$v != $u} { lappend adj($u) $v } }
    }
    set stack {0}; set path {}
    while {[llength $stack]} {
        set u [lindex $stack end]
        if {[llength $adj($u)]} {
            set v [lindex $adj($u) 0]; set adj($u) [lrange $adj($u) 1 end]
            lappend stack $v
        } else {
            lappend path $u; set stack [lrange $stack 0 end-1]
        }
    }
    set seq [lreverse $path]
    # every ordered pair exactly once
    set seen [dict create]
    for {set k 1} {$k < [llength $seq]} {incr k} { dict incr seen "[lindex $seq [expr {$k-1}]]>[lindex $seq $k]" }
    if {[dict size $seen] != $N * ($N - 1) || [llength $seq] != $N * ($N - 1) + 1} {
        kuplet::die "bench::tour: internal error, tour does not cover every ordered pair"
    }
    return $seq
}

# ---- netlists ------------------------------------------------------------------------------

proc bench::subckt_ports {file name} {
    set t [regsub -all {\n\+} [kuplet::slurp $file] " "]
    if {![regexp -nocase -line "^\\.subckt\\s+$name\\s+(.*)$" $t -> ports]} { kuplet::die "$file: no .subckt $name" }
    return [regexp -all -inline {\S+} $ports]
}

# A DUT of the bench: dict tag, file, subckt, inputs, outputs (the pins it drives on the bench), and
# optionally probes (label -> net inside the subckt) whose settled levels bench::results returns.
proc bench::dut {tag file subckt inputs outputs} {
    if {![file exists $file]} { kuplet::die "$file missing" }
    return [dict create tag $tag file [file normalize $file] subckt $subckt inputs $inputs outputs $outputs]
}

proc bench::node {pin} { return in_[string tolower $pin] }
proc bench::onode {dut pin} { return o_[string tolower $pin]_[dict get $dut tag] }

# Instance, supply and load lines for one DUT: ports are connected by name.
proc bench::instance {dut vdd set} {
    set tag [dict get $dut tag]
    set nodes {}
    foreach p [subckt_ports [dict get $dut file] [dict get $dut subckt]] {
        switch -- [string toupper $p] {
            VPWR - VPB { lappend nodes vpwr_$tag }
            VGND - VNB { lappend nodes 0 }
            default {
                if {$p in [dict get $dut inputs]} { lappend nodes [node $p]
                } elseif {$p in [dict get $dut outputs]} { lappend nodes [onode $dut $p]
                } else { kuplet::die "[dict get $dut subckt]: port $p is neither a supply nor a bench pin" }
            }
        }
    }
    set out [list "vdd_$tag vpwr_$tag 0 $vdd" "x_$tag [join $nodes { }] [dict get $dut subckt]"]
    foreach o [dict get $dut outputs] { lappend out "cl_${tag}_[string tolower $o] [onode $dut $o] 0 [dict get $set load_ff]f" }
    return $out
}

proc bench::ps {x} { return [format %.4g [expr {$x * 1e-12}]] }

# The deck of one corner: all DUTs on the same input sources in one transient.
# EXTRA is a dict with optional 'netlist' and 'control' lines (the flip-margin section).
# Returns dict deck, plan (what each measure means).
proc bench::deck {corner duts inputs set {extra {}}} {
    set c [spice::corner $corner]
    set vdd [dict get $c vdd]
    set n [llength $inputs]
    set seq [tour $n]
    set P [dict get $set period_ps]; set R [dict get $set ramp_ps]
    set L [list [spice::header $corner]]
    foreach f [lsort -unique [lmap d $duts {dict get $d file}]] { lappend L ".include $f" }
    lappend L "* inputs: Eulerian tour [join [lmap v $seq {vecname $v $n}] { }], period $P ps, ramp $R ps"
    set i 0
    foreach in $inputs {
        set pts [list 0 [expr {[lindex [bits [lindex $seq 0] $n] $i] * $vdd}]]
        for {set k 1} {$k < [llength $seq]} {incr k} {
            set a [lindex [bits [lindex $seq [expr {$k-1}]] $n] $i]
            set b [lindex [bits [lindex $seq $k] $n] $i]
            if {$a != $b} { lappend pts [ps [expr {$k*$P}]] [expr {$a*$vdd}] [ps [expr {$k*$P+$R}]] [expr {$b*$vdd}] }
        }
        lappend L "v_[string tolower $in] [node $in] 0 PWL([join $pts { }])"
        incr i
    }
    foreach d $duts { lappend L {*}[instance $d $vdd $set] }
    if {[dict exists $extra netlist]} { lappend L {*}[dict get $extra netlist] }
    set m [llength $seq]
    set tstop [expr {$m * $P}]
    # KLU, the sparse solver: the R+C extractions make large sparse matrices (a fifth less time,
    # delays equal to 1e-6)
    lappend L .control "option klu" "tran [ps [dict get $set tstep_ps]] [ps $tstop] 0 [ps [dict get $set tmax_ps]]"
    set half [format %.4g [expr {$vdd / 2.0}]]
    set plan {}
    for {set k 0} {$k < $m} {incr k} {
        set t0 [expr {$k * $P}]; set tset [expr {($k+1)*$P - 10}]
        set from [lindex $seq [expr {$k ? $k-1 : 0}]]; set to [lindex $seq $k]
        set changed {}
        if {$k} {
            foreach in $inputs a [bits $from $n] b [bits $to $n] { if {$a != $b} { lappend changed $in } }
        }
        foreach d $duts {
            set tag [dict get $d tag]
            foreach o [dict get $d outputs] {
                set on [onode $d $o]
                lappend L "meas tran s${k}_${tag}_[string tolower $o] find v($on) at=[ps $tset]"
                if {$k} {
                    lappend L "meas tran d${k}_${tag}_[string tolower $o] trig v([node [lindex $changed 0]]) val=$half td=[ps $t0] cross=1 targ v($on) val=$half td=[ps $t0] cross=1"
                }
            }
            if {$k} { lappend L "meas tran q${k}_$tag integ i(vdd_$tag) from=[ps $t0] to=[ps [expr {$t0 + $P}]]" }
            # internal nodes the DUT names (a DCVS cell's pair nodes): their settled levels
            if {[dict exists $d probes]} {
                dict for {label net} [dict get $d probes] { lappend L "meas tran n${k}_${tag}_[string tolower $label] find v(x_$tag.$net) at=[ps $tset]" }
            }
        }
        lappend plan [dict create k $k from $from to $to changed $changed]
    }
    if {[dict exists $extra control]} { lappend L {*}[dict get $extra control] }
    lappend L .endc .end
    return [dict create deck [join $L \n]\n plan $plan vdd $vdd n $n period [expr {($P - 10) * 1e-12}]]
}

# Run several decks, one ngspice process each, concurrently (one thread each). JOBS: tag -> deck.
# Returns tag -> measures dict. On a model or netlist error ONERR is called with the message
# (default: die; tcl/size.tcl passes 'return -code error' to refuse a table it cannot simulate).
proc bench::run_parallel {dir jobs {onerr kuplet::die}} {
    file mkdir $dir
    spice::spiceinit $dir
    set ::env(OMP_NUM_THREADS) 1
    set cwd [pwd]; cd $dir
    set fhs {}
    dict for {tag deck} $jobs {
        kuplet::write_atomic $tag.cir $deck
        file delete -force $tag.log
        dict set fhs $tag [open "|ngspice -b $tag.cir >& $tag.log" w]
    }
    dict for {tag fh} $fhs { catch {close $fh} }
    cd $cwd
    set out {}
    dict for {tag deck} $jobs {
        set log [kuplet::slurp [file join $dir $tag.log]]
        if {[regexp -line {could not find a valid modelname.*|^Error on line.*|.*[Uu]nknown subckt.*|^Error: .*(?:singular|not found|undefined).*} $log m]} {
            {*}$onerr "ngspice [file join $dir $tag.cir]: $m"
        }
        dict set out $tag [spice::measures $log]
    }
    return $out
}

# Measurements of one DUT from one corner's run:
#   steps: list of dicts k from to changed settled{out v} delay{out s} energy(J) nodes{label v}
proc bench::results {meas built dut} {
    set tag [dict get $dut tag]; set vdd [dict get $built vdd]
    set steps {}
    foreach p [dict get $built plan] {
        set k [dict get $p k]
        set st {}; set dl {}; set nd {}
        if {[dict exists $dut probes]} {
            foreach label [dict keys [dict get $dut probes]] {
                set key n${k}_${tag}_[string tolower $label]
                dict set nd $label [expr {[dict exists $meas $key] ? [dict get $meas $key] : ""}]
            }
        }
        foreach o [dict get $dut outputs] {
            set key s${k}_${tag}_[string tolower $o]
            dict set st $o [expr {[dict exists $meas $key] ? [dict get $meas $key] : ""}]
            # a crossing after the next edge belongs to a later step: this output did not switch
            set key d${k}_${tag}_[string tolower $o]
            if {[dict exists $meas $key] && [dict get $meas $key] < [dict get $built period]} { dict set dl $o [dict get $meas $key] }
        }
        set e ""
        if {[dict exists $meas q${k}_$tag]} { set e [expr {-[dict get $meas q${k}_$tag] * $vdd}] }
        lappend steps [dict merge $p [dict create settled $st delay $dl energy $e nodes $nd]]
    }
    return $steps
}

# Contexts: every single-input transition that switches an output, one dict each: in, out, edge
# (the output's), sense (positive_unate when the output moves the way the input does, else
# negative_unate), side (the other inputs' values, "PIN=v ..." in INPUTS order) and delay (""
# when the switching output has no measured crossing).
proc bench::contexts {steps vdd inputs} {
    set out {}
    set prev ""
    set n [llength $inputs]
    foreach s $steps {
        if {[dict get $s k] == 0} { set prev [dict get $s settled]; continue }
        set cur [dict get $s settled]
        if {[llength [dict get $s changed]] == 1} {
            set in [lindex [dict get $s changed] 0]
            set to [bits [dict get $s to] $n]
            set inrises [lindex $to [lsearch -exact $inputs $in]]
            set side [join [lmap p $inputs b $to { expr {$p eq $in ? [continue] : "$p=$b"} }] " "]
            dict for {o v} $cur {
                set was [dict get $prev $o]
                if {$v eq "" || $was eq ""} continue
                if {($v > $vdd / 2.0) == ($was > $vdd / 2.0)} continue   ;# output did not switch
                set rises [expr {$v > $was}]
                set d [expr {[dict exists $s delay $o] ? [dict get $s delay $o] : ""}]
                lappend out [dict create in $in out $o edge [expr {$rises ? "rise" : "fall"}] \
                    sense [expr {$rises == $inrises ? "positive_unate" : "negative_unate"}] side $side delay $d]
            }
        }
        set prev $cur
    }
    return $out
}

# The timing group of a context, as the Liberty has them: "IN-OUT/EDGE" when IN moves OUT one way
# only, "IN-OUT/EDGE/SENSE" for each sense of an input that moves OUT both ways (an xor's inputs, a
# mux's select), so that one sense's delay is never hidden behind the other's. TWO: the
# "IN-OUT" pairs seen with both senses.
proc bench::group_key {c two} {
    set key [dict get $c in]-[dict get $c out]/[dict get $c edge]
    if {"[dict get $c in]-[dict get $c out]" in $two} { append key /[dict get $c sense] }
    return $key
}

# The IN-OUT pairs of CONTEXTS (bench::contexts) seen with both senses.
proc bench::two_senses {contexts} {
    set seen {}
    foreach c $contexts { dict set seen [dict get $c in]-[dict get $c out] [dict get $c sense] 1 }
    return [lmap p [dict keys $seen] { expr {[dict size [dict get $seen $p]] == 2 ? $p : [continue]} }]
}

# Arcs: per timing group (bench::group_key), the worst (largest) delay over the group's contexts
# CS (bench::contexts). Returns dict key -> seconds, sorted by key. A missing delay measure on a
# switching output is an error entry "".
proc bench::arcs {cs} {
    set two [two_senses $cs]
    set by {}
    foreach c $cs { dict lappend by [group_key $c $two] [dict get $c delay] }
    return [dict map {k ds} [lsort -stride 2 -index 0 $by] {
        expr {"" in $ds ? "" : [kuplet::greatest [lmap d $ds {list $d $d}]]}
    }]
}

# What each timing group of bench::arcs CS is, for a reader: key -> "positive_unate" for an input
# with one sense, "negative_unate, B=1" (the side-input states, several joined by " or ") for one
# of an input's two senses.
proc bench::arc_groups {cs} {
    set two [two_senses $cs]
    set sides {}
    foreach c $cs {
        set key [group_key $c $two]
        if {![dict exists $sides $key]} { dict set sides $key [list [dict get $c sense]] }
        if {"[dict get $c in]-[dict get $c out]" in $two && [dict get $c side] ni [lrange [dict get $sides $key] 1 end]} {
            dict lappend sides $key [dict get $c side]
        }
    }
    return [dict map {k v} [lsort -stride 2 -index 0 $sides] {
        expr {[llength $v] == 1 ? [lindex $v 0] : "[lindex $v 0], [join [lsort [lrange $v 1 end]] { or }]"}
    }]
}

# The least settled-level margin of ROWS, each {margin(mV) corner out vector level}: the worst
# VOH (VOL) margin the sim step reports.
proc bench::least_swing {rows} { return [kuplet::least [lmap r $rows {list [lindex $r 0] $r}]] }

proc bench::fmt {x scale fmt} { if {$x eq ""} { return "n/a" }; return [format $fmt [expr {$x * $scale}]] }

# ---- Verilog truth table -------------------------------------------------------------------

# Simulate the cell's module in the Verilog model with iverilog; returns vector -> {out bit}.
proc bench::verilog_table {cell vfile dir} {
    if {![file exists $vfile]} { return -code error "Verilog model [file normalize $vfile] is missing" }
    set info [kuplet::cellinfo $cell]
    set mod [dict get $info name]; set ins [dict get $info inputs]; set outs [dict get $info outputs]
    set n [llength $ins]
    set src [kuplet::slurp $vfile]
    if {![regexp "module\\s+$mod\\M\\s*(?:#\\s*\\(\[^;\]*?\\)\\s*)?\\((\[^;\]*)\\)\\s*;" $src -> hdr]} {
        return -code error "[file tail $vfile] has no module $mod"
    }
    set tries [list 0]
    if {[regexp {\mVPWR\M} $hdr]} { set tries {1 0} }
    file mkdir $dir
    foreach pwr $tries {
        set conn {}
        set i 0
        foreach in $ins { lappend conn ".$in\(v\[[expr {$n - 1 - $i}]\])"; incr i }
        foreach o $outs { lappend conn ".$o\(o_$o\)" }
        if {$pwr} { foreach {p v} {VPWR 1'b1 VPB 1'b1 VGND 1'b0 VNB 1'b0} { if {[regexp "\\m$p\\M" $hdr]} { lappend conn ".$p\($v\)" } } }
        set tb "`timescale 1ns/1ps\nmodule kuplet_tt_tb;\n  reg \[[expr {$n-1}]:0\] v;\n"
        foreach o $outs { append tb "  wire o_$o;\n" }
        append tb "  $mod dut ([join $conn {, }]);\n  integer i;\n  initial begin\n"
        append tb "    for (i = 0; i < [expr {1 << $n}]; i = i + 1) begin\n      v = i; #1;\n"
        append tb "      \$display(\"TT %0d[string repeat { %b} [llength $outs]]\", i, [join [lmap o $outs {set o o_$o}] {, }]);\n"
        append tb "    end\n    \$finish;\n  end\nendmodule\n"
        kuplet::write_atomic [file join $dir tt_tb.v] $tb
        set vvp [file join $dir tt_tb.vvp]
        file delete -force $vvp
        if {[catch {exec iverilog -g2012 -o $vvp [file join $dir tt_tb.v] [file normalize $vfile] 2>@1} msg]} {
            set err "iverilog: [lindex [split $msg \n] 0]"; continue
        }
        if {[catch {exec vvp -n $vvp} text]} { set err "vvp: [lindex [split $text \n] 0]"; continue }
        set table {}
        foreach line [split $text \n] {
            if {[regexp {^TT (\d+) (.*)$} $line -> v bitsx]} {
                foreach o $outs b $bitsx { dict set table $v $o $b }
            }
        }
        if {[dict size $table] != (1 << $n)} { set err "the Verilog model printed [dict size $table] of [expr {1<<$n}] rows"; continue }
        if {[llength [lsearch -all -inline -regexp [lmap {o b} [concat {*}[dict values $table]] {set b}] {[^01]}]]} {
            set err "the Verilog model gives x/z outputs"; continue
        }
        return $table
    }
    return -code error $err
}

# ---- flip margin ---------------------------------------------------------------------------
#
# DCVS flip margin (DC, per input vector, worst over vectors):
#   Entering vector v, the internal node N that must fall (the input of the output inverter that
#   must rise) is pulled down by its nMOS network while its cross-coupled pMOS keeper is still
#   FULLY ON (its gate, the opposite node, is at 0 V: the old state). The pull-down wins the
#   ratio fight only if it drags N below the switching threshold VM of the gate that reads N, the
#   output inverter, before the other half of the pair helps. So
#       margin(v) = VM(output inverter) - V(N) with keeper gate at 0 V and the inputs at v,
#   and the flip margin is the minimum over all vectors (bench::least_flip). Every vector's margin
#   must be > 0 (judged at the flip corner of spec.tcl, ss).
# Measured on a loop-broken copy of the same R+C extraction: the keepers' gates and the output
# inverters' inputs become ports; N is read at the output inverter's gate terminal (no DC current
# flows there, so it is the voltage the inverter sees). VM: DC sweep of the inverter inputs.

proc bench::rc_devices {text} {
    set devs {}
    foreach line [split $text \n] {
        if {[regexp {^[Xx]\S*\s} $line]} {
            set f [regexp -all -inline {\S+} $line]
            lappend devs [dict create name [lindex $f 0] d [lindex $f 1] g [lindex $f 2] s [lindex $f 3] model [lindex $f 5]]
        }
    }
    return $devs
}
proc bench::base {net} { return [regsub {\.[tn]\d+$} $net ""] }

# The pair nodes of a DCVS extraction, found programmatically: for each output O, the internal node
# N_O (the gate net of the devices that drive O) and a tap (one gate terminal of it, where the output
# inverter reads it). Returns dict nodes {O N_O} taps {O tap} gates {O {gate terminals}} outs ports
# devs text; an error when the outputs are not driven from two internal nodes.
proc bench::dcvs_nodes {rcfile subckt} {
    set text [regsub -all {\n\+} [kuplet::slurp $rcfile] " "]
    set devs [rc_devices $text]
    set outs {}
    set ports [subckt_ports $rcfile $subckt]
    foreach o $ports { if {$o ni {VGND VNB VPB VPWR}} { lappend outs $o } }
    set node {}; set gates {}
    foreach d $devs {
        foreach o $outs {
            if {[base [dict get $d d]] eq $o || [base [dict get $d s]] eq $o} {
                dict lappend node $o [base [dict get $d g]]
                dict lappend gates $o [dict get $d g]
            }
        }
    }
    set nodes {}
    dict for {o ns} $node {
        set ns [lsort -unique $ns]
        if {[llength $ns] != 1} { return -code error "output $o is driven by devices with gates on [join $ns {, }]" }
        if {[lindex $ns 0] in $ports} continue   ;# driven from an input pin: not a DCVS node
        dict set nodes $o [lindex $ns 0]
    }
    if {[dict size $nodes] != 2} { return -code error "expected two outputs driven from internal nodes, found [dict size $nodes]" }
    set taps {}
    dict for {o N} $nodes { dict set taps $o [lindex [dict get $gates $o] 0] }
    return [dict create nodes $nodes taps $taps gates $gates outs $outs ports $ports devs $devs text $text]
}

# The loop-broken copy of a DCVS extraction for the flip margin: the pMOS keeper of each pair node
# N_O (gate on the other node) found programmatically; writes the copy to OUTFILE.
proc bench::loop_broken {rcfile subckt outfile} {
    set dn [dcvs_nodes $rcfile $subckt]
    foreach k {nodes taps outs ports devs text} { set $k [dict get $dn $k] }
    lassign [dict keys $nodes] o1 o2
    dict set other $o1 [dict get $nodes $o2]; dict set other $o2 [dict get $nodes $o1]
    set keeper {}
    foreach o [list $o1 $o2] {
        set N [dict get $nodes $o]
        foreach d $devs {
            if {![string match *pfet* [dict get $d model]]} continue
            if {([base [dict get $d d]] eq $N || [base [dict get $d s]] eq $N) && [base [dict get $d g]] eq [dict get $other $o]} {
                dict lappend keeper $o [dict get $d name]
            }
        }
        if {![dict exists $keeper $o]} { return -code error "no cross-coupled pFET keeper on $N" }
    }
    # rewrite: keeper gates -> K_<O>, output-inverter gates -> I_<O>; expose the tap T_<O>
    set newports $ports
    foreach o [list $o1 $o2] { lappend newports K_$o I_$o [dict get $taps $o] }
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\M" $line]} {
            lappend lines ".subckt ${subckt}_broken [join $newports { }]"; continue
        }
        if {[regexp {^[Xx]\S*\s} $line]} {
            set f [regexp -all -inline {\S+} $line]
            foreach o [list $o1 $o2] {
                if {[lindex $f 0] in [dict get $keeper $o]} { lset f 2 K_$o }
                if {[base [lindex $f 1]] eq $o || [base [lindex $f 3]] eq $o} { lset f 2 I_$o }
            }
            set line [join $f " "]
        }
        lappend lines $line
    }
    kuplet::write_atomic $outfile [join $lines \n]\n
    return [dict create subckt ${subckt}_broken ports $newports nodes $nodes keeper $keeper taps $taps outs [list $o1 $o2]]
}

# The flip section of a deck: one loop-broken instance per input vector (own supply), one for VM.
# Returns dict netlist, control and a plan of measure names.
proc bench::flip_section {lb inputs table vdd} {
    set n [llength $inputs]
    set NL {}; set CT {}
    set outs [dict get $lb outs]
    set mk {}; set skipped {}
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set bits [bits $v $n]
        # the node that must end low is the input of the output that must end high
        set hi {}
        foreach o $outs { if {[dict get $table $v $o] eq "1"} { lappend hi $o } }
        # a dual-rail cell has exactly one high output per vector; a table that is not is reported
        # by the truth-table check, and this vector gets no flip figure
        if {[llength $hi] != 1} { lappend skipped [vecname $v $n]; continue }
        set o [lindex $hi 0]
        set nodes {}
        foreach p [dict get $lb ports] {
            set i [lsearch -exact $inputs $p]
            if {$i >= 0} { lappend nodes fm${v}_[string tolower $p]; continue }
            switch -glob -- $p {
                VPWR - VPB { lappend nodes fm_vdd }
                VGND - VNB { lappend nodes 0 }
                K_* { lappend nodes [expr {"K_$o" eq $p ? "0" : "fm_vdd"}] }
                I_* { lappend nodes 0 }
                default {
                    if {[dict exists $lb taps $o] && $p eq [dict get $lb taps $o]} { lappend nodes fm${v}_n
                    } else { lappend nodes fm${v}_[incr ::bench::fmx] }
                }
            }
        }
        foreach p $inputs b $bits { lappend NL "v_fm${v}_[string tolower $p] fm${v}_[string tolower $p] 0 [expr {$b * $vdd}]" }
        lappend NL "x_fm$v [join $nodes { }] [dict get $lb subckt]"
        dict set mk $v [dict create out $o var fm$v]
    }
    # VM instance: sweep the output inverters' inputs, everything else off
    set nodes {}
    foreach p [dict get $lb ports] {
        if {$p in $inputs} { lappend nodes 0; continue }
        switch -glob -- $p {
            VPWR - VPB { lappend nodes fm_vdd }
            VGND - VNB { lappend nodes 0 }
            K_* { lappend nodes fm_vdd }
            I_* { lappend nodes fm_sw }
            default {
                set hit ""
                foreach o $outs { if {$p eq $o} { set hit fm_vm_[string tolower $o] } }
                lappend nodes [expr {$hit ne "" ? $hit : "fm_vmx[incr ::bench::fmx]"}]
            }
        }
    }
    lappend NL "v_fm_vdd fm_vdd 0 $vdd" "v_fm_sw fm_sw 0 0" "x_fm_vm [join $nodes { }] [dict get $lb subckt]"
    set half [format %.4g [expr {$vdd / 2.0}]]
    lappend CT "dc v_fm_sw 0 $vdd 0.01"
    foreach o $outs { lappend CT "meas dc vm_[string tolower $o] when v(fm_vm_[string tolower $o])=$half cross=1" }
    lappend CT "op"
    dict for {v m} $mk { lappend CT "let fmv$v = v(fm${v}_n)" "print fmv$v" }
    return [dict create netlist $NL control $CT plan $mk skipped $skipped]
}

# The flip margin of a corner: the row of ROWS (bench::flip_margins, each measured) with the least
# margin, the first of equals.
proc bench::least_flip {rows} { return [kuplet::least [lmap r $rows {list [dict get $r margin] $r}]] }

proc bench::flip_margins {meas fs inputs} {
    set n [llength $inputs]
    set rows {}
    dict for {v m} [dict get $fs plan] {
        set o [dict get $m out]
        set vm [expr {[dict exists $meas vm_[string tolower $o]] ? [dict get $meas vm_[string tolower $o]] : ""}]
        set vn [expr {[dict exists $meas fmv$v] ? [dict get $meas fmv$v] : ""}]
        set mg [expr {$vm ne "" && $vn ne "" ? $vm - $vn : ""}]
        lappend rows [dict create vec [vecname $v $n] out $o vm $vm vn $vn margin $mg]
    }
    return $rows
}

# ---- limits: one decision per kind of figure ------------------------------------------------
# A figure is a row (a Tcl list) {kind key figure limit-args...}. The sim and compare steps decide
# met/missed only through bench::judge, write every row they judged to figures.tsv in their run
# folder, and `tclsh tcl/sim.tcl judge FILE` re-judges such a file (tests/faults.tcl plants a
# figure 1 % past and 1 % inside its limit in a copy). Kinds:
#   swing KEY V LEVEL VDD SWING  an output settled at LEVEL (1/0): V above (1-SWING) VDD / below SWING VDD
#   flip  KEY VN VM              the node that must fall is pulled below VM of the inverter reading it
#   delay KEY D K BOUND          our delay D no slower than BOUND x the kit's K
# Returns {met figure limit sense}: sense 'max' when the figure must stay below the limit.
proc bench::judge {row} {
    set args [lassign $row kind key x]
    foreach v [concat [list $x] $args] { if {![string is double -strict $v]} { return -code error "figure row '$row': '$v' is not a number" } }
    switch -- $kind {
        swing {
            lassign $args level vdd swing
            if {$level} { set lim [expr {(1.0 - $swing) * $vdd}]; return [list [expr {$x > $lim}] $x $lim min] }
            set lim [expr {$swing * $vdd}]; return [list [expr {$x < $lim}] $x $lim max]
        }
        flip  { lassign $args vm; return [list [expr {$x < $vm}] $x $vm max] }
        delay { lassign $args k bound; set lim [expr {$bound * $k}]; return [list [expr {$x <= $lim}] $x $lim max] }
        default { return -code error "figure row '$row': unknown kind '$kind' (swing flip delay)" }
    }
}

# tclsh tcl/sim.tcl judge FILE: every row of a figures file; FAIL when one is missed.
proc bench::judge_file {file} {
    set flow::step judge; set flow::cell [file tail $file]
    set flow::report [file rootname $file].judge.rpt
    if {![file exists $file]} { kuplet::die "judge: no figures file $file" }
    set n 0; set missed {}
    foreach line [kuplet::rows $file] {
        if {[catch {judge $line} r]} { kuplet::die "judge: $file: $r" }
        lassign $r met x lim sense
        incr n
        set what [format "%s %s: %.6g %s limit %.6g" [lindex $line 0] [lindex $line 1] $x [expr {$sense eq "max" ? "<=" : ">="}] $lim]
        flow::note "[expr {$met ? "met   " : "MISSED"}] $what"
        if {!$met} { lappend missed $what }
    }
    if {!$n} { kuplet::die "judge: $file has no figure" }
    flow::verdict [expr {![llength $missed]}] "[llength $missed] of $n figure(s) missed[expr {[llength $missed] ? ": [lindex $missed 0]" : ""}]"
}

# The decks of the sim step and of the sizing loop (tcl/size.tcl): the cell's R+C extraction RC
# (subckt NAME) as DUT on the bench, one deck per corner of CORNERS, each with the flip section of
# TABLE (vector -> {out bit}) on a loop-broken copy written to DIR. Returns a dict: lb (the
# loop-broken copy), dut, built and fsec (corner -> deck plan, flip section), jobs (corner -> deck
# text, for run_parallel). An error names the flip margin when the copy cannot be made. PROBES
# (label -> net) are internal nodes whose settled levels the transient measures.
proc bench::flip_decks {rc name ins outs table dir set corners {probes {}}} {
    set broken [file join $dir ${name}_broken.spice]
    if {[catch {loop_broken $rc $name $broken} lb]} { return -code error "flip margin: $lb" }
    dict set lb file $broken
    set dut [dut d $rc $name $ins $outs]
    if {[dict size $probes]} { dict set dut probes $probes }
    set built {}; set fsec {}; set jobs {}
    foreach corner $corners {
        set vdd [dict get [spice::corner $corner] vdd]
        if {[catch {flip_section $lb $ins $table $vdd} fs]} { return -code error "flip margin: $fs" }
        set extra [dict create netlist [concat [list ".include $broken"] [dict get $fs netlist]] control [dict get $fs control]]
        set b [deck $corner [list $dut] $ins $set $extra]
        dict set built $corner $b; dict set fsec $corner $fs
        dict set jobs $corner [dict get $b deck]
    }
    return [dict create lb $lb dut $dut built $built fsec $fsec jobs $jobs]
}

# ---- the sim step --------------------------------------------------------------------------

proc bench::sim {cell args} {
    set flow::step sim; set flow::cell $cell
    set vfile [file join [kuplet::views_root] verilog kuplet.v]
    set rc ""; set dir ""; set corners [kuplet::corners]
    # -netlist and -dir let the fault tests simulate a damaged extraction in their own folder;
    # -corners a subset of spec.tcl's corners (a swapped pin shows at any corner)
    foreach {k v} $args {
        switch -- $k {
            -verilog { set vfile $v }
            -netlist { set rc [file normalize $v] }
            -dir     { set dir [file normalize $v] }
            -corners {
                foreach c $v { if {$c ni [kuplet::corners]} { kuplet::die "sim: no corner '$c' in spec.tcl ([join [kuplet::corners] {, }])" } }
                set corners $v
            }
            default  { kuplet::die "sim: unknown option $k (-verilog FILE, -netlist FILE, -dir DIR, -corners LIST)" }
        }
    }
    set info [kuplet::cellinfo $cell]
    set name [dict get $info name]; set ins [dict get $info inputs]; set outs [dict get $info outputs]
    set n [llength $ins]
    if {$rc eq ""} { set rc [file join [flow::builddir $cell] ${name}_rc.spice] }
    if {![file exists $rc]} { flow::verdict 0 "no R+C extraction [file tail $rc] (run: tclsh tcl/flow.tcl pex $cell)" }
    if {$dir eq ""} {
        set dir [file join [kuplet::build_root] sim $cell]
    } else {
        # a run on another netlist (a planted fault) reports in its own folder, not the cell's
        set flow::report [file join $dir sim.rpt]
    }
    file mkdir $dir
    set set [settings $cell]

    # 1. expected table from the Verilog model
    if {[catch {verilog_table $cell $vfile $dir} table]} { flow::verdict 0 $table }
    kuplet::log "truth table from [file tail $vfile]: [join [lmap v [lsort -integer [dict keys $table]] {set _ "[vecname $v $n]->[join [dict values [dict get $table $v]] {}]"}] { }] ([join $outs {}])"

    # the pair nodes (each output inverter's input), probed in the transient: a keeper that does not
    # restore its node leaves it short of the rail
    set ok 1; set fails {}; set txt {}; set figures {}
    if {[catch {dcvs_nodes $rc $name} dn]} { flow::verdict 0 "pair nodes: $dn" }
    set probes [dict get $dn taps]
    # one deck per corner, with the flip margin section on a loop-broken copy; without a
    # cross-coupled keeper there is no flip margin (a failure), but the transient still runs
    set fc [kuplet::corners flip]
    if {[catch {flip_decks $rc $name $ins $outs $table $dir $set $corners $probes} fd]} {
        set ok 0; lappend fails $fd
        set dut [dut d $rc $name $ins $outs]; dict set dut probes $probes
        set built {}; set fsec {}; set jobs {}
        foreach corner $corners {
            set b [deck $corner [list $dut] $ins $set]
            dict set built $corner $b; dict set fsec $corner ""; dict set jobs $corner [dict get $b deck]
        }
        kuplet::log "pair nodes: [join [lmap {o N} [dict get $dn nodes] {set _ "$o<-$N"}] {, }]; $fd"
    } else {
        foreach k {lb dut built fsec jobs} { set $k [dict get $fd $k] }
        kuplet::log "pair nodes: [join [lmap {o N} [dict get $lb nodes] {set _ "$o<-$N (keeper [dict get $lb keeper $o])"}] {, }]"
    }
    kuplet::log "ngspice: [join $corners {, }] in parallel, [expr {(1<<$n)*((1<<$n)-1)}] transitions each, load [dict get $set load_ff] fF, ramp [dict get $set ramp_ps] ps"
    set meas [run_parallel $dir $jobs]

    set ohrows {}; set olrows {}
    set fm {}
    foreach corner $corners {
        set b [dict get $built $corner]; set m [dict get $meas $corner]; set vdd [dict get $b vdd]
        set steps [results $m $b $dut]
        set prevgot {}
        lappend txt "== $corner ([dict get [spice::corner $corner] temp]C, $vdd V), load [dict get $set load_ff] fF per output, input ramp 0-100% [dict get $set ramp_ps] ps"
        lappend txt [format "%-4s %-10s %-6s %-*s %-*s %-*s %9s" # transition input [expr {9*[llength $outs]}] settled(V) [expr {10*[llength $outs]}] expected [expr {11*[llength $outs]}] "delay(ps)" "E(fJ)"]
        foreach s $steps {
            set k [dict get $s k]; set to [dict get $s to]
            set row [format "%-4s %-10s %-6s" $k "[vecname [dict get $s from] $n]->[vecname $to $n]" [expr {$k ? [join [dict get $s changed] ""] : "init"}]]
            set sv ""; set ev ""; set dv ""
            foreach o $outs {
                set v [dict get $s settled $o]; set want [dict get $table $to $o]
                append sv [format "%s=%-7s" $o [bench::fmt $v 1 %.4f]]
                append ev [format "%s=%-8s" $o $want]
                append dv [format "%s=%-9s" $o [expr {[dict exists $s delay $o] ? [bench::fmt [dict get $s delay $o] 1e12 %.1f] : "-"}]]
                if {$v eq ""} { set ok 0; lappend fails "$corner step $k: no settled $o"; dict unset prevgot $o; continue }
                set got [expr {$v > $vdd / 2.0 ? 1 : 0}]
                set was [expr {[dict exists $prevgot $o] ? [dict get $prevgot $o] : ""}]
                dict set prevgot $o $got
                if {$got ne $want} { set ok 0; lappend fails "$corner [vecname $to $n]: $o=$got, Verilog says $want" }
                # 2. swing: the level the output sits at against the 5% band; margin in mV
                set frow [list swing $corner/$k/$o/[vecname [dict get $s from] $n]-[vecname $to $n] $v $got $vdd [dict get $set swing]]
                lappend figures $frow
                lassign [judge $frow] met - lim
                set mg [expr {($got ? $v - $lim : $lim - $v) * 1000}]
                lappend [expr {$got ? "ohrows" : "olrows"}] [list $mg $corner $o [vecname $to $n] $v]
                if {!$met} { set ok 0; lappend fails "$corner [vecname $to $n]: $o=[format %.3f $v] V outside 5% of the rails" }
                # an output that switched must have a 50% crossing in its step
                if {$k && $was ne "" && $was != $got && ![dict exists $s delay $o]} {
                    set ok 0; lappend fails "$corner step $k: $o switched but has no 50% crossing"
                }
            }
            # 2b. the pair nodes: each settles at the rail opposite its output's (its keeper restores it)
            set nv ""
            dict for {o v} [dict get $s nodes] {
                set want [expr {![dict get $table $to $o]}]
                append nv [format " N%s=%s" $o [bench::fmt $v 1 %.3f]]
                if {$v eq ""} { set ok 0; lappend fails "$corner step $k: no settled level of the node of $o"; continue }
                set frow [list swing $corner/$k/N$o/[vecname [dict get $s from] $n]-[vecname $to $n] $v $want $vdd [dict get $set swing]]
                lappend figures $frow
                if {![lindex [judge $frow] 0]} {
                    set ok 0; lappend fails "$corner [vecname $to $n]: the node of $o ([dict get $probes $o]) settled at [format %.3f $v] V, outside 5% of the rails"
                }
            }
            set e [dict get $s energy]
            lappend txt "$row $sv $ev $dv [format %9s [expr {$k ? [bench::fmt $e 1e15 %.2f] : "-"}]]$nv"
            if {$k && $e eq ""} { set ok 0; lappend fails "$corner step $k: no energy measure" }
        }
        lappend txt "arcs (worst context of each timing group):"
        set cs [contexts $steps $vdd $ins]
        set groups [arc_groups $cs]
        dict for {a d} [arcs $cs] {
            lappend txt [format "  %-28s %8s ps  %s" $a [bench::fmt $d 1e12 %.1f] [dict get $groups $a]]
            if {$d eq ""} { set ok 0; lappend fails "$corner arc $a: no delay" }
        }
        # 3. flip margin
        if {[dict get $fsec $corner] eq ""} { dict set fm $corner ""; lappend txt "flip margin: none (no cross-coupled keeper)" ""; continue }
        set rows [flip_margins $m [dict get $fsec $corner] $ins]
        lappend txt "flip margin (VM of the output inverter - node voltage with its keeper fully on):"
        set measured {}
        foreach r $rows {
            lappend txt [format "  inputs %s: node of %s falls to %s V, VM %s V, margin %s mV" [dict get $r vec] [dict get $r out] \
                [bench::fmt [dict get $r vn] 1 %.4f] [bench::fmt [dict get $r vm] 1 %.4f] [bench::fmt [dict get $r margin] 1000 %.1f]]
            if {[dict get $r margin] eq ""} { set ok 0; lappend fails "$corner flip margin [dict get $r vec]: not measured"; continue }
            lappend measured $r
            # at the flip corner every vector is judged, not only the least one reported
            if {$corner eq $fc} {
                set frow [list flip $fc/[dict get $r out]/[dict get $r vec] [dict get $r vn] [dict get $r vm]]
                lappend figures $frow
                if {![lindex [judge $frow] 0]} {
                    set ok 0; lappend fails "$fc flip margin [format %.1f [expr {[dict get $r margin]*1000}]] mV <= 0 (inputs [dict get $r vec], node of [dict get $r out])"
                }
            }
        }
        dict set fm $corner [least_flip $measured]
        if {[llength [dict get $fsec $corner skipped]]} {
            set ok 0; lappend fails "$corner flip margin: no dual-rail expectation for inputs [join [dict get $fsec $corner skipped] {, }]"
        }
        lappend txt ""
    }
    set worst_oh [least_swing $ohrows]; set worst_ol [least_swing $olrows]
    kuplet::write_rows [file join $dir figures.tsv] "figures judged by tcl/sim.tcl sim $cell (bench::judge)" $figures
    lappend txt [format "worst VOH margin %.1f mV (%s %s at %s, %.4f V); worst VOL margin %.1f mV (%s %s at %s, %.4f V)" {*}$worst_oh {*}$worst_ol]
    foreach c $corners {
        set w [dict get $fm $c]
        if {$w ne ""} { lappend txt [format "flip margin %s: %.1f mV (inputs %s, node of %s)" $c [expr {[dict get $w margin]*1000}] [dict get $w vec] [dict get $w out]] }
    }
    kuplet::write_atomic [file join $dir sim.txt] [join $txt \n]\n
    puts stderr [join $txt \n]
    foreach f $fails { puts stderr "  FAIL $f" }
    set flips [lmap c [concat [expr {$fc in $corners ? [list $fc] : {}}] [lsearch -all -inline -not -exact $corners $fc]] {
        set w [dict get $fm $c]; string cat "$c " [expr {$w ne "" ? [format %.0f [expr {[dict get $w margin]*1000}]] : "n/a"}]
    }]
    set detail [format "truth table %s; swing VOH %+.0f mV VOL %+.0f mV; flip margin %s mV" \
        [expr {[llength [lsearch -all -glob $fails "*Verilog says*"]] ? "MISMATCH" : "ok"}] \
        [lindex $worst_oh 0] [lindex $worst_ol 0] [join $flips " mV "]]
    if {!$ok} { append detail "; [llength $fails] failure(s): [lindex $fails 0]" }
    flow::verdict $ok $detail
}

# ---- dispatch ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cell [lindex $argv 0]
    if {$cell eq "judge"} {
        if {[llength $argv] != 2} { kuplet::die "usage: tclsh tcl/sim.tcl judge FIGURES.tsv" }
        bench::judge_file [file normalize [lindex $argv 1]]
    }
    if {$cell eq ""} { kuplet::die "usage: tclsh tcl/sim.tcl CELL \[-verilog FILE\] \[-netlist FILE\] \[-dir DIR\] | judge FIGURES.tsv" }
    kuplet::require_kit
    kuplet::cell_dir $cell
    kuplet::log "sim $cell"
    bench::sim $cell {*}[lrange $argv 1 end]
}
