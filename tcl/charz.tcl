#!/usr/bin/env tclsh
# charz.tcl -- Kuplet's own characterizer: ngspice on the R+C extraction -> Liberty (NLDM),
# the Verilog model, and the checks CI runs on them.
#
#   tclsh tcl/charz.tcl lib      CORNER OUT.lib CELL...   characterize, write the Liberty file
#   tclsh tcl/charz.tcl compare  COMMITTED.lib FRESH.lib  every number within tolerance, same structure
#   tclsh tcl/charz.tcl verilog  OUT.v TT.lib             Verilog models, specify delays from the Liberty
#   tclsh tcl/charz.tcl arccheck CORNER LIB CELL          fresh re-simulation of one table point
#   tclsh tcl/charz.tcl sta      TT.lib SS.lib            OpenSTA reads both libraries, finds the paths
#
# Every subcommand ends with one line "STEP charz-<sub> <cell-or-lib> PASS|FAIL <secs>s <detail>" on
# stdout (flow::verdict) and exits non-zero on FAIL. Scratch output goes to build/charz/.
#
# Method (also stated in the header of every Liberty file written here):
#  - one ngspice session per cell and corner: the models are loaded once, a .control block loops
#    over slew x load with 'alter' on the input PULSE source and on the load capacitor;
#  - input ramps are linear 0-100 %; a table slew s (20-80 %, slew_derate_from_library 1.0) is a
#    ramp of s/0.6; delays at 50 %/50 %; output transitions are the 20-80 % times, not derated;
#  - an arc IN->OUT is simulated with the side inputs at the first sensitizing assignment of OUT's
#    function (binary order), only OUT loaded (other outputs open), IN rising then falling;
#  - internal energy (pJ) = VDD * supply charge over the edge's window (each window runs until
#    the cell has settled), minus C_load*VDD^2 when the output rises (the load's share, which the STA
#    tool counts as switching power); a falling output keeps the whole supply energy;
#  - input capacitance = charge into the pin over the edge's window / VDD, at the reference point.

source [file join [file dirname [info script]] kuplet.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] flow.tcl]

namespace eval charz {
    # Table axes. Slews in ns (20-80 %), roughly geometric like hd's 0.01..1.5. Loads in pF,
    # sized for a _1 DCVS output stage (W=0.47 hvt pull-up, ~2.5x weaker than hd and2_1 whose
    # tables end at 0.158 pF): the last load gives an output rise transition near 1.5 ns,
    # hd's max_transition. A cell may override them with a 'loads' key in cells/CELL/cell.tcl.
    variable slews {0.01 0.05 0.15 0.5 1.5}
    variable loads {0.0005 0.002 0.008 0.02 0.06}
    # Reference point of the Verilog specify delays (0-based slew, load index): the table middle.
    variable vref {2 2}
    # Point re-simulated by arccheck (0-based): inside the table, not its corner, not the middle.
    variable checkpt {3 3}
    # Transient accuracy: max time step = window / tdiv; arccheck uses a 4x finer step, so that
    # it checks the step size as well as the table bookkeeping.
    variable tdiv 2000
    # Settling time after each input ramp: 1 ns + the ramp + Rsettle * C_load. Every window end
    # is checked to be within 1 % of the rail, so too short a window fails loudly.
    variable rsettle 150e3
    # Output formats (fixed, so a rerun is byte-identical): time ns, cap pF, energy pJ, power nW.
    variable fmt [dict create time %.5f cap %.6f energy %.6f leak %.7f area %.4f]
    # compare tolerances: relative, absolute floor (in the library's units)
    variable tol [dict create time {0.01 0.0005} cap {0.01 0.00001} energy {0.01 0.00001} \
                      leak {0.01 0.0001} area {0.01 0.0} other {0.01 1e-9}]
    variable scratch [file join [kuplet::build_root] charz]
}

proc charz::fail {msg} { flow::verdict 0 $msg }

# ---- cell facts ------------------------------------------------------------------------------

# R+C extraction of a cell (written by 'flow.tcl pex'); a missing one is a FAIL naming the fix.
proc charz::rcnet {cell} {
    set f [file join [flow::builddir $cell] [flow::name $cell]_rc.spice]
    if {![file exists $f]} { fail "no R+C extraction [file tail $f]: run make pex (tclsh tcl/flow.tcl pex $cell)" }
    return $f
}

# Cell width in um: the LEF SIZE when the LEF view exists, else the .mag FIXED_BBOX.
proc charz::width {cell} {
    set name [flow::name $cell]
    set lef [flow::views lef $name.lef]
    if {[file exists $lef] && [regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} [kuplet::slurp $lef] -> w h]} {
        return $w
    }
    set mag [file join [flow::builddir $cell] $name.mag]
    if {[file exists $mag] && [regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [kuplet::slurp $mag] -> x1 y1 x2 y2]} {
        return [expr {($x2 - $x1) * 0.005}]   ;# .mag internal units are 5 nm
    }
    fail "no width for $cell: neither views/lef/$name.lef nor a .mag FIXED_BBOX (run make layout lef)"
}

proc charz::cellaxes {info} {
    variable slews; variable loads
    return [list $slews [expr {[dict exists $info loads] ? [dict get $info loads] : $loads}]]
}

# Turn a Liberty function ("!(A&B)", "A|B", "A^B", "A*B+C") into a Tcl expression over $v(PIN).
proc charz::fexpr {func pins} {
    if {![regexp {^[A-Za-z0-9_!&|^*+() ]+$} $func]} { kuplet::die "function '$func': only ! & | ^ * + ( ) are understood" }
    set e [string map {& && | || * && + ||} $func]
    set e [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$v(\1)}]
    foreach {- p} [regexp -all -inline {\$v\(([^)]*)\)} $e] {
        if {$p ni $pins} { kuplet::die "function '$func' uses '$p', which is not an input" }
    }
    return $e
}

proc charz::feval {texpr assign} {
    array set v $assign
    return [expr "($texpr) ? 1 : 0"]
}

# All input assignments in binary order, first input most significant: list of {PIN 0|1 ...}.
proc charz::states {inputs} {
    set n [llength $inputs]; set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set a {}
        for {set i 0} {$i < $n} {incr i} { lappend a [lindex $inputs $i] [expr {($k >> ($n - 1 - $i)) & 1}] }
        lappend out $a
    }
    return $out
}

# Liberty 'when' string of an assignment: "!A&B".
proc charz::when {assign} {
    set t {}
    foreach {p b} $assign { lappend t [expr {$b ? $p : "!$p"}] }
    return [join $t &]
}

# Arcs of a cell, derived from the functions: for each output and input, the side assignments
# under which the output follows the input. The first one (binary order) is simulated; the
# sense is positive/negative when every sensitizing assignment agrees, else non_unate.
proc charz::arcs {info} {
    set inputs [dict get $info inputs]
    set out {}
    foreach o [dict get $info outputs] {
        set e [fexpr [dict get $info function $o] $inputs]
        foreach i $inputs {
            set others [lsearch -all -inline -not -exact $inputs $i]
            set side {}; set senses {}
            foreach a [states $others] {
                set f0 [feval $e [concat $a [list $i 0]]]
                set f1 [feval $e [concat $a [list $i 1]]]
                if {$f0 == $f1} continue
                if {$side eq ""} { set side $a }
                lappend senses [expr {$f1 ? "positive_unate" : "negative_unate"}]
            }
            if {$side eq ""} continue
            set senses [lsort -unique $senses]
            set sense [expr {[llength $senses] == 1 ? [lindex $senses 0] : "non_unate"}]
            # the simulated assignment decides which way the output moves when the input rises
            set rises [feval $e [concat $side [list $i 1]]]
            # outputs that switch on this input edge under this assignment: the cell's energy
            # for the edge is shared among their arcs, so STA, which adds internal power per
            # switching output, counts it once (X and Y of a dual-rail cell switch together)
            set nsw 0
            foreach o2 [dict get $info outputs] {
                set e2 [fexpr [dict get $info function $o2] $inputs]
                if {[feval $e2 [concat $side [list $i 0]]] != [feval $e2 [concat $side [list $i 1]]]} { incr nsw }
            }
            lappend out [dict create in $i out $o side $side sense $sense rises $rises share $nsw]
        }
    }
    if {$out eq ""} { kuplet::die "no input controls any output: check the functions in cell.tcl" }
    return $out
}

# ---- the ngspice deck -----------------------------------------------------------------------

proc charz::node {pin} { return [string tolower "n_$pin"] }

# Deck for one cell and corner. ARCS: the arcs to run; SLEWS/LOADS: axes; LEAK: also the DC
# leakage of every input state. All numbers come back as echo lines:
#   LEAK <state-index> <vpwr current>
#   PT <arc> <slew> <load> d_in_rise d_in_fall t_rise t_fall e_win1 e_win2 qin_win1 qin_win2 v_end1 v_end2 t2 tstop
# where window 1 is the input's rising edge, window 2 its falling edge.
proc charz::deck {cell corner arcs slews loads leak tdiv} {
    variable rsettle
    set info [kuplet::cellinfo $cell]
    set vdd [dict get [spice::corner $corner] vdd]
    set lo [expr {0.2 * $vdd}]; set mid [expr {0.5 * $vdd}]; set hi [expr {0.8 * $vdd}]
    set L [list [spice::header $corner] ".include [rcnet $cell]" ".option reltol=1e-4" \
               "vdd vdd 0 $vdd"]
    set conn {}
    foreach p [dict get $info ports] {
        switch -- $p {
            VGND - VNB { lappend conn 0 }
            VPWR - VPB { lappend conn vdd }
            default { lappend conn [node $p] }
        }
    }
    foreach i [dict get $info inputs] { lappend L "v_$i [node $i] 0 pulse(0 0 0 1n 1n 1n 1)" }
    lappend L "x1 $conn [dict get $info name]"
    foreach o [dict get $info outputs] { lappend L "c_$o [node $o] 0 1e-18" }
    lappend L .control
    if {$leak} {
        # ngspice's default gmin (1e-12 S on every junction) alone draws ~15 pA here, more than
        # the cell leaks; at 1e-15 the currents have converged (1e-18 and 1e-21 agree to 0.2 %).
        # Only the DC leakage runs use it; the transients keep the default.
        lappend L "option gmin=1e-15"
        set k 0
        foreach st [states [dict get $info inputs]] {
            foreach {p b} $st { set v [expr {$b * $vdd}]; lappend L "alter @v_$p\[pulse\] = \[ $v $v 0 1e-9 1e-9 1e-9 1 \]" }
            lappend L "op" "let il = vdd#branch" "echo \"LEAK $k \$&il\"" "destroy all"
            incr k
        }
        lappend L "option gmin=1e-12"
    }
    set a 0
    foreach arc $arcs {
        set i [dict get $arc in]; set o [dict get $arc out]
        set ni [node $i]; set no [node $o]
        # the output edge that follows the input's rising (first) and falling (second) edge
        set e1 [expr {[dict get $arc rises] ? "rise" : "fall"}]
        set e2 [expr {[dict get $arc rises] ? "fall" : "rise"}]
        lappend L "echo \"ARC $a $i $o\""
        foreach {p b} [dict get $arc side] { set v [expr {$b * $vdd}]; lappend L "alter @v_$p\[pulse\] = \[ $v $v 0 1e-9 1e-9 1e-9 1 \]" }
        foreach oo [dict get $info outputs] { lappend L "alter c_$oo = 1e-18" }
        lappend L "foreach s $slews" " foreach c $loads" \
            "  let tr = \$s * 1e-9 / 0.6" \
            "  let cl = \$c * 1e-12" \
            "  let tw = 1e-9 + tr + $rsettle * cl" \
            "  let td = 50e-12" \
            "  let t2 = td + tr + tw" \
            "  let tstop = t2 + tr + tw" \
            "  let tmax = tstop / $tdiv" \
            "  let tend = tstop - 2 * tmax" \
            "  set t2s = \"\$&t2\"" "  set tstops = \"\$&tstop\"" "  set tends = \"\$&tend\"" \
            "  alter c_$o = \$&cl" \
            "  alter @v_$i\[pulse\] = \[ 0 $vdd \$&td \$&tr \$&tr \$&tw 1 \]" \
            "  tran \$&tmax \$&tstop 0 \$&tmax" \
            "  meas tran d1 trig v($ni) val=$mid rise=1 targ v($no) val=$mid $e1=1" \
            "  meas tran d2 trig v($ni) val=$mid fall=1 targ v($no) val=$mid $e2=1" \
            "  meas tran tr_o trig v($no) val=$lo rise=1 targ v($no) val=$hi rise=1" \
            "  meas tran tf_o trig v($no) val=$hi fall=1 targ v($no) val=$lo fall=1" \
            "  meas tran q1 integ i(vdd) from=0 to=\$t2s" \
            "  meas tran q2 integ i(vdd) from=\$t2s to=\$tstops" \
            "  meas tran qi1 integ i(v_$i) from=0 to=\$t2s" \
            "  meas tran qi2 integ i(v_$i) from=\$t2s to=\$tstops" \
            "  meas tran v1 find v($no) at=\$t2s" \
            "  meas tran v2 find v($no) at=\$tends" \
            "  echo \"PT $a \$s \$c \$&d1 \$&d2 \$&tr_o \$&tf_o \$&q1 \$&q2 \$&qi1 \$&qi2 \$&v1 \$&v2 \$t2s \$tstops\"" \
            "  destroy all" \
            " end" "end"
        incr a
    }
    lappend L "echo \"DONE\"" .endc .end
    return [join $L \n]\n
}

# Run one deck in DIR, streaming ngspice's output: ARC lines become progress on stderr.
# Returns the log text; dies on an ngspice error or a missing DONE.
proc charz::ngspice {deck dir tag} {
    file mkdir $dir
    spice::spiceinit $dir
    kuplet::write_atomic [file join $dir $tag.cir] $deck
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]; cd $dir
    set cmd [expr {[auto_execok stdbuf] ne "" ? [list stdbuf -oL ngspice -b $tag.cir] : [list ngspice -b $tag.cir]}]
    set fh [open |[concat $cmd [list 2>@1]] r]
    cd $here
    set log {}; set npt 0
    while {[gets $fh line] >= 0} {
        append log $line \n
        if {[string match "ARC *" $line]} {
            kuplet::log "  arc [lindex $line 1]: [lindex $line 2] -> [lindex $line 3] ($npt points so far)"
        } elseif {[string match "PT *" $line]} { incr npt }
    }
    catch {close $fh}
    kuplet::write_atomic [file join $dir $tag.log] $log
    if {[regexp -line {^Error:.*|could not find a valid modelname.*|^Error on line.*} $log m]} {
        fail "ngspice $dir/$tag.cir: $m"
    }
    if {![regexp -line {^DONE$} $log]} { fail "ngspice stopped before the end of $dir/$tag.cir (see $tag.log)" }
    return $log
}

# Parse PT/LEAK lines into a dict: leak -> {index current}, pt -> {arc slew load} -> list of
# numbers. Any non-numeric field (a failed measurement) or unsettled window end is fatal.
proc charz::parse {log vdd arcs} {
    set res [dict create leak {} pt {}]
    foreach line [split $log \n] {
        if {[regexp {^LEAK (\d+) (\S+)$} $line -> k i]} {
            if {![string is double -strict $i]} { fail "leakage of state $k not measured: '$line'" }
            dict set res leak $k $i
        } elseif {[string match "PT *" $line]} {
            set f [lrange $line 4 end]
            lassign $line - a s c
            if {[llength $f] != 12} { fail "arc $a slew $s load $c: [llength $f] fields instead of 12: '$line'" }
            foreach x $f { if {![string is double -strict $x]} { fail "measurement failed at arc $a slew $s load $c: '$line'" } }
            lassign $f d1 d2 tro tfo q1 q2 qi1 qi2 v1 v2
            # window ends must be settled: output at a rail within 1 %
            set r1 [expr {[dict get [lindex $arcs $a] rises] ? $vdd : 0.0}]
            set r2 [expr {$vdd - $r1}]
            if {abs($v1 - $r1) > 0.01 * $vdd || abs($v2 - $r2) > 0.01 * $vdd} {
                fail "arc $a slew $s load $c: output not settled at the window end ($v1 V, $v2 V): raise rsettle"
            }
            dict set res pt [list $a $s $c] $f
        }
    }
    return $res
}

# Characterize one cell at one corner: the single ngspice session, then tables per arc.
# Returns a dict: arcs, leak {when power_nW ...}, cap {pin {rise fall}}, tables {arcidx {name matrix}}.
proc charz::characterize {cell corner} {
    variable vref; variable tdiv; variable scratch
    set info [kuplet::cellinfo $cell]
    rcnet $cell
    lassign [cellaxes $info] slews loads
    set arcs [arcs $info]
    set vdd [dict get [spice::corner $corner] vdd]
    set t0 [clock milliseconds]
    kuplet::log "$cell $corner: [llength $arcs] arcs x [llength $slews] slews x [llength $loads] loads, one ngspice session"
    set log [ngspice [deck $cell $corner $arcs $slews $loads 1 $tdiv] [file join $scratch $corner] $cell]
    set res [parse $log $vdd $arcs]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    kuplet::log [format "%s %s: simulated in %.1f s" $cell $corner $dt]
    set out [dict create arcs $arcs slews $slews loads $loads secs $dt info $info]
    # leakage: P = VDD * current drawn from VPWR, in nW
    set k 0
    foreach st [states [dict get $info inputs]] {
        if {![dict exists $res leak $k]} { fail "leakage of state [when $st] missing from the log" }
        dict lappend out leak [when $st] [expr {-[dict get $res leak $k] * $vdd * 1e9}]
        incr k
    }
    set a 0
    foreach arc $arcs {
        set rises [dict get $arc rises]
        foreach n {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set m($n) {} }
        foreach s $slews {
            foreach n [array names m] { set row($n) {} }
            foreach c $loads {
                if {![dict exists $res pt [list $a $s $c]]} { fail "point arc $a slew $s load $c missing from the log" }
                lassign [dict get $res pt [list $a $s $c]] d1 d2 tro tfo q1 q2 qi1 qi2
                # energies in pJ from the supply charge (ngspice: current into the + terminal, so
                # negated). Leakage over a window (~20 pA x 30 ns x VDD, ~1e-6 pJ) is below the
                # printed resolution and is not subtracted: an instantaneous "static" current
                # read at a window edge still carries the previous edge's tail and did more harm.
                set e1 [expr {-$q1 * $vdd * 1e12}]
                set e2 [expr {-$q2 * $vdd * 1e12}]
                set cv2 [expr {$c * $vdd * $vdd}]
                if {$rises} {
                    lassign [list $d1 $d2 [expr {$e1 - $cv2}] $e2] dr df pr pf
                } else {
                    lassign [list $d2 $d1 [expr {$e2 - $cv2}] $e1] dr df pr pf
                }
                lappend row(cell_rise) [expr {$dr * 1e9}]
                lappend row(cell_fall) [expr {$df * 1e9}]
                lappend row(rise_transition) [expr {$tro * 1e9}]
                lappend row(fall_transition) [expr {$tfo * 1e9}]
                set share [dict get $arc share]
                lappend row(rise_power) [expr {$pr / $share}]
                lappend row(fall_power) [expr {$pf / $share}]
                # input capacitance: charge into the pin on its rising / falling edge, at the
                # reference point of the input's first arc
                if {$s eq [lindex $slews [lindex $vref 0]] && $c eq [lindex $loads [lindex $vref 1]]
                    && ![dict exists $out cap [dict get $arc in]]} {
                    dict set out cap [dict get $arc in] [list [expr {-$qi1 / $vdd * 1e12}] [expr {$qi2 / $vdd * 1e12}]]
                }
            }
            foreach n [array names m] { lappend m($n) $row($n) }
        }
        dict set out tables $a [array get m]
        incr a
    }
    return $out
}

# ---- Liberty writer ---------------------------------------------------------------------------

proc charz::num {kind x} {
    variable fmt
    set s [format [dict get $fmt $kind] $x]
    if {[regexp {^-0\.0*$} $s]} { set s [string range $s 1 end] }   ;# no "-0.00000"
    return $s
}
proc charz::numlist {kind xs} { return [join [lmap x $xs {num $kind $x}] ", "] }

proc charz::table {ind name tmpl kind slews loads matrix} {
    set rows [lmap r $matrix {format {"%s"} [numlist $kind $r]}]
    return [join [list \
        "$ind$name (\"$tmpl\") \{" \
        "$ind    index_1(\"[numlist time $slews]\");" \
        "$ind    index_2(\"[numlist cap $loads]\");" \
        "$ind    values([join $rows ", \\\n$ind           "]);" \
        "$ind\}"] \n]
}

proc charz::liberty {corner chars} {
    variable slews; variable loads
    set c [spice::corner $corner]
    set vdd [format %.2f [dict get $c vdd]]
    set temp [format %.1f [dict get $c temp]]
    set oc [dict get $c libname]
    set lib $kuplet::prefix$oc
    set L {}
    lappend L "/* $lib -- Kuplet DCVS standard cells, NLDM, written by tcl/charz.tcl. Do not edit: regenerate." \
        " * Corner: sky130 combined models '[dict get $c lib]', [dict get $c temp] C, VDD $vdd V; R+C extracted netlists (Magic)." \
        " * Input: linear ramp 0-100 %; a slew s (20-80 %) is a ramp of s/0.6 (slew_derate_from_library 1.0)." \
        " * Delay 50 % in -> 50 % out. Output transition: 20-80 % time, not derated." \
        " * Arc: side inputs at the first sensitizing assignment of the function (binary order); only the" \
        " *   measured output loaded, other outputs open." \
        " * Internal energy (pJ): VDD x supply (VPWR+VPB) charge over the edge's settled window, minus" \
        " *   C_load x VDD^2 on an output rise (the load's share, counted by STA as switching power)," \
        " *   divided among the outputs that switch on that edge (X and Y of a dual-rail cell), so a" \
        " *   tool that adds internal power per switching output counts the cell's energy once." \
        " * Input capacitance: charge into the pin over its rising (falling) edge / VDD, at slew index 2," \
        " *   load index 2 of the pin's first arc; capacitance = mean of rise and fall." \
        " * Leakage: DC VPWR current x VDD per input state (gmin 1e-15 S); cell_leakage_power = mean over the states." \
        " */" \
        "library (\"$lib\") \{" \
        "    technology(\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit(1.0000000000, \"pf\");" \
        "    default_cell_leakage_power : 0.0000000000;" \
        "    default_fanout_load : 1.0000000000;" \
        "    default_inout_pin_cap : 0.0000000000;" \
        "    default_input_pin_cap : 0.0000000000;" \
        "    default_output_pin_cap : 0.0000000000;" \
        "    default_max_transition : [num time [lindex $slews end]];" \
        "    default_operating_conditions : \"$oc\";" \
        "    operating_conditions (\"$oc\") \{" \
        "        voltage : $vdd;" \
        "        process : 1.0000000000;" \
        "        temperature : $temp;" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    nom_process : 1.0000000000;" \
        "    nom_temperature : $temp;" \
        "    nom_voltage : $vdd;" \
        "    voltage_map(\"VPWR\", $vdd);" \
        "    voltage_map(\"VPB\", $vdd);" \
        "    voltage_map(\"VGND\", 0.00);" \
        "    voltage_map(\"VNB\", 0.00);" \
        "    input_threshold_pct_fall : 50.000000000;" \
        "    input_threshold_pct_rise : 50.000000000;" \
        "    output_threshold_pct_fall : 50.000000000;" \
        "    output_threshold_pct_rise : 50.000000000;" \
        "    slew_derate_from_library : 1.0000000000;" \
        "    slew_lower_threshold_pct_fall : 20.000000000;" \
        "    slew_lower_threshold_pct_rise : 20.000000000;" \
        "    slew_upper_threshold_pct_fall : 80.000000000;" \
        "    slew_upper_threshold_pct_rise : 80.000000000;"
    # one template per distinct axis pair (normally one): 5x5 delay and power tables
    set tmpls {}
    dict for {cell ch} $chars {
        set key [list [dict get $ch slews] [dict get $ch loads]]
        if {![dict exists $tmpls $key]} {
            set n [dict size $tmpls]
            set sx [llength [dict get $ch slews]]x[llength [dict get $ch loads]]
            dict set tmpls $key [list delay_${sx}_$n energy_${sx}_$n]
            foreach {kw t var1} [list lu_table_template delay_${sx}_$n input_net_transition \
                                     power_lut_template energy_${sx}_$n input_transition_time] {
                lappend L "    $kw (\"$t\") \{" \
                    "        variable_1 : \"$var1\";" \
                    "        variable_2 : \"total_output_net_capacitance\";" \
                    "        index_1(\"[numlist time [dict get $ch slews]]\");" \
                    "        index_2(\"[numlist cap [dict get $ch loads]]\");" \
                    "    \}"
            }
        }
    }
    dict for {cell ch} $chars {
        lappend L [cellgroup $cell $ch [dict get $tmpls [list [dict get $ch slews] [dict get $ch loads]]]]
    }
    lappend L "\}"
    return [join $L \n]\n
}

proc charz::cellgroup {cell ch tmpl} {
    lassign $tmpl dtmpl ptmpl
    set info [dict get $ch info]
    set slews [dict get $ch slews]; set loads [dict get $ch loads]
    set leak [dict get $ch leak]
    set sum 0.0; dict for {w p} $leak { set sum [expr {$sum + $p}] }
    set L [list "    cell (\"[dict get $info name]\") \{" \
               "        area : [num area [expr {[width $cell] * 2.72}]];" \
               "        cell_leakage_power : [num leak [expr {$sum / [dict size $leak]}]];"]
    dict for {w p} $leak {
        lappend L "        leakage_power () \{" "            value : [num leak $p];" "            when : \"$w\";" "        \}"
    }
    foreach {pg type extra} {VGND primary_ground {related_bias_pin : "VNB";}
                             VNB pwell {physical_connection : "device_layer";}
                             VPB nwell {physical_connection : "device_layer";}
                             VPWR primary_power {related_bias_pin : "VPB";}} {
        lappend L "        pg_pin (\"$pg\") \{" "            pg_type : \"$type\";" "            $extra" \
            "            voltage_name : \"$pg\";" "        \}"
    }
    foreach i [dict get $info inputs] {
        lassign [dict get $ch cap $i] cr cf
        lappend L "        pin (\"$i\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [num cap [expr {($cr + $cf) / 2.0}]];" \
            "            rise_capacitance : [num cap $cr];" \
            "            fall_capacitance : [num cap $cf];" \
            "            max_transition : [num time [lindex $slews end]];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";" \
            "        \}"
    }
    set ind "                "
    foreach o [dict get $info outputs] {
        lappend L "        pin (\"$o\") \{" \
            "            direction : \"output\";" \
            "            function : \"([dict get $info function $o])\";" \
            "            max_capacitance : [num cap [lindex $loads end]];" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";"
        set a 0
        foreach arc [dict get $ch arcs] {
            if {[dict get $arc out] eq $o} {
                set t [dict get $ch tables $a]
                lappend L "            timing () \{" \
                    "                related_pin : \"[dict get $arc in]\";" \
                    "                timing_sense : \"[dict get $arc sense]\";" \
                    "                timing_type : \"combinational\";"
                foreach n {cell_rise cell_fall rise_transition fall_transition} {
                    lappend L [table $ind $n $dtmpl time $slews $loads [dict get $t $n]]
                }
                lappend L "            \}" "            internal_power () \{" \
                    "                related_pin : \"[dict get $arc in]\";"
                foreach n {rise_power fall_power} {
                    lappend L [table $ind $n $ptmpl energy $slews $loads [dict get $t $n]]
                }
                lappend L "            \}"
            }
            incr a
        }
        lappend L "        \}"
    }
    lappend L "    \}"
    return [join $L \n]
}

# ---- Liberty reader (for compare, verilog, arccheck) -------------------------------------------

# Parse Liberty text into a tree: each group is a dict {type args attrs groups}; attrs is an
# ordered list of {name value} where a complex attribute's value is its argument list.
proc charz::lib_parse {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set toks [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $text]
    set pos 0
    set root [lib_group $toks pos]
    return $root
}

proc charz::lib_unq {t} { return [expr {[string index $t 0] eq "\"" ? [string range $t 1 end-1] : $t}] }

# Read one "name (args) { ... }" group starting at toks[pos]; advances pos past the '}'.
proc charz::lib_group {toks posvar} {
    upvar $posvar pos
    set type [lindex $toks $pos]; incr pos
    if {[lindex $toks $pos] ne "("} { error "Liberty: '(' expected after '$type'" }
    set args [lib_args $toks pos]
    if {[lindex $toks $pos] ne "\{"} { error "Liberty: '\{' expected after $type ($args)" }
    incr pos
    set g [dict create type $type args $args attrs {} groups {}]
    while {1} {
        set t [lindex $toks $pos]
        if {$t eq ""} { error "Liberty: end of file inside $type ($args)" }
        if {$t eq "\}"} { incr pos; break }
        set nxt [lindex $toks [expr {$pos + 1}]]
        if {$nxt eq ":"} {
            set v {}
            incr pos 2
            while {[lindex $toks $pos] ni {; \} ""}} { lappend v [lib_unq [lindex $toks $pos]]; incr pos }
            if {[lindex $toks $pos] eq ";"} { incr pos }
            dict lappend g attrs [list $t [join $v " "]]
        } elseif {$nxt eq "("} {
            # complex attribute "name(args);" or a subgroup "name(args) \{ ... \}"
            set save $pos
            incr pos
            set a [lib_args $toks pos]
            if {[lindex $toks $pos] eq "\{"} {
                set pos $save
                dict lappend g groups [lib_group $toks pos]
            } else {
                if {[lindex $toks $pos] eq ";"} { incr pos }
                dict lappend g attrs [list $t $a]
            }
        } else {
            error "Liberty: unexpected '$t' in $type ($args)"
        }
    }
    return $g
}

proc charz::lib_args {toks posvar} {
    upvar $posvar pos
    incr pos   ;# '('
    set a {}
    while {[lindex $toks $pos] ne ")"} {
        set t [lindex $toks $pos]
        if {$t eq ""} { error "Liberty: unclosed '('" }
        if {$t ne ","} { lappend a [lib_unq $t] }
        incr pos
    }
    incr pos
    return $a
}

proc charz::lib_read {path} {
    if {![file readable $path]} { fail "cannot read Liberty file $path" }
    if {[catch {lib_parse [kuplet::slurp $path]} tree]} { fail "$path: $tree" }
    return $tree
}

# Identity of a group among its siblings: type + args, and for groups that repeat with empty
# args, the attribute that tells them apart.
proc charz::lib_key {g} {
    set k "[dict get $g type]([join [dict get $g args] ,])"
    foreach {ty a} {timing related_pin timing timing_sense internal_power related_pin leakage_power when} {
        if {[dict get $g type] eq $ty} { append k "\[[lib_attr $g $a]\]" }
    }
    return $k
}

proc charz::lib_attr {g name} {
    foreach av [dict get $g attrs] { if {[lindex $av 0] eq $name} { return [lindex $av 1] } }
    return ""
}

proc charz::lib_child {g key} {
    foreach c [dict get $g groups] { if {[lib_key $c] eq $key} { return $c } }
    return ""
}

# Flatten into an ordered list of path -> value: every attribute at its group path.
proc charz::lib_flat {g {path ""}} {
    set p "$path/[lib_key $g]"
    set out [list "$p/" ""]   ;# the group itself, so that an empty group is structure too
    foreach av [dict get $g attrs] { lappend out "$p/[lindex $av 0]" [lindex $av 1] }
    foreach c [dict get $g groups] { lappend out {*}[lib_flat $c $p] }
    return $out
}

# Kind of a number, for its tolerance: by attribute name and the table it is in.
proc charz::kind {path} {
    set attr [file tail $path]
    set grp [file tail [file dirname $path]]
    switch -glob -- $attr {
        index_1 { return time }
        index_2 { return cap }
        values {
            if {[regexp {^(rise|fall)_power} $grp]} { return energy }
            return time
        }
        *capacitance { return cap }
        *transition { return time }
        area { return area }
        value - cell_leakage_power { return leak }
        default { return other }
    }
}

# Numbers of a value: "0.1, 0.2" strings and argument lists both give a flat list.
proc charz::numbers {v} {
    return [regexp -all -inline {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} [join $v " "]]
}

# A value is numeric when every comma/blank separated word of it is a number.
proc charz::isnumeric {v} {
    set words [regexp -all -inline {[^\s,]+} [join $v " "]]
    if {$words eq ""} { return 0 }
    foreach w $words { if {![string is double -strict $w]} { return 0 } }
    return 1
}

proc charz::compare {fa fb} {
    variable tol
    set A [lib_flat [lib_read $fa]]; set B [lib_flat [lib_read $fb]]
    set bad {}; set n 0
    set keysA [dict keys $A]; set keysB [dict keys $B]
    foreach k $keysA { if {![dict exists $B $k]} { lappend bad "missing in [file tail $fb]: $k" } }
    foreach k $keysB { if {![dict exists $A $k]} { lappend bad "missing in [file tail $fa]: $k" } }
    foreach k $keysA {
        if {![dict exists $B $k]} continue
        set va [dict get $A $k]; set vb [dict get $B $k]
        set na [numbers $va]; set nb [numbers $vb]
        if {![isnumeric $va]} {
            # text attribute (names, functions, units): must be equal
            if {$va ne $vb} { lappend bad "$k: '$va' vs '$vb'" }
            continue
        }
        if {[llength $na] != [llength $nb]} { lappend bad "$k: [llength $na] numbers vs [llength $nb]"; continue }
        lassign [dict get $tol [kind $k]] rel abs
        set j 0
        foreach x $na y $nb {
            incr n
            set d [expr {abs($x - $y)}]
            if {$d > $abs && $d > $rel * max(abs($x), abs($y))} {
                lappend bad [format "%s\[%d\]: %s vs %s (%s tolerance %g rel, %g abs)" $k $j $x $y [kind $k] $rel $abs]
            }
            incr j
        }
    }
    foreach b [lrange $bad 0 49] { puts stderr "  differs: $b" }
    if {[llength $bad] > 50} { puts stderr "  ... [expr {[llength $bad] - 50}] more" }
    return [list [llength $bad] $n]
}

# The timing tables of a library: list of {cell outpin relpin sense tabledict}, tabledict name ->
# {index_1 index_2 matrix} (matrix rows = index_1).
proc charz::lib_arcs {tree} {
    set out {}
    foreach c [dict get $tree groups] {
        if {[dict get $c type] ne "cell"} continue
        foreach p [dict get $c groups] {
            if {[dict get $p type] ne "pin"} continue
            foreach t [dict get $p groups] {
                if {[dict get $t type] ne "timing"} continue
                set tabs {}
                foreach tb [dict get $t groups] {
                    set i1 [numbers [lib_attr $tb index_1]]; set i2 [numbers [lib_attr $tb index_2]]
                    set m {}
                    foreach row [lib_attr $tb values] { lappend m [numbers $row] }
                    dict set tabs [dict get $tb type] [list $i1 $i2 $m]
                }
                lappend out [list [lindex [dict get $c args] 0] [lindex [dict get $p args] 0] \
                                 [lib_attr $t related_pin] [lib_attr $t timing_sense] $tabs]
            }
        }
    }
    return $out
}

proc charz::cellof {name} {
    if {![string match $kuplet::prefix* $name]} { fail "cell '$name' has no $kuplet::prefix prefix" }
    return [string range $name [string length $kuplet::prefix] end]
}

# ---- subcommands ------------------------------------------------------------------------------

proc charz::cmd_lib {corner out args} {
    spice::corner $corner
    if {[llength $args] == 0} { kuplet::die "usage: charz.tcl lib CORNER OUT.lib CELL..." }
    set chars [dict create]
    set detail {}
    foreach cell $args {
        kuplet::cell_dir $cell
        dict set chars $cell [characterize $cell $corner]
        lappend detail [format "%s %.1fs" $cell [dict get $chars $cell secs]]
    }
    kuplet::write_atomic $out [liberty $corner $chars]
    flow::verdict 1 "[file tail $out]: [llength $args] cells ([join $detail {, }])"
}

proc charz::cmd_compare {fa fb} {
    foreach f [list $fa $fb] { if {![file exists $f]} { fail "no such file $f" } }
    lassign [compare $fa $fb] nbad n
    if {$nbad} { flow::verdict 0 "$nbad entries differ ($n numbers compared)" }
    flow::verdict 1 "$n numbers agree (time 1%/0.5ps, cap 1%/1e-5pF, energy 1%/1e-5pJ, leakage 1%/1e-4nW)"
}

# Verilog: one module per library cell, port order from cell.tcl, power pins under
# USE_POWER_PINS, function from the verilog exprs, specify delays = Liberty tables at vref.
proc charz::verilog_text {lib} {
    variable vref
    set tree [lib_read $lib]
    set arcs [lib_arcs $tree]
    set L [list "// kuplet.v -- Verilog models of the Kuplet cells, written by tcl/charz.tcl from [file tail $lib]." \
               "// Specify delays: single (typical) values, rise and fall, in ns, read from the Liberty" \
               "// cell_rise/cell_fall tables at index_1\[[lindex $vref 0]\] x index_2\[[lindex $vref 1]\] (0-based; middle slew, middle load)." \
               "`timescale 1ns / 1ps" ""]
    set ncell 0
    foreach c [dict get $tree groups] {
        if {[dict get $c type] ne "cell"} continue
        set name [lindex [dict get $c args] 0]
        set info [kuplet::cellinfo [cellof $name]]
        set ports [dict get $info ports]; set sup [dict get $info supplies]
        set sig {}
        foreach p $ports { if {$p ni $sup} { lappend sig $p } }
        lappend L "`celldefine" "module $name (" "`ifdef USE_POWER_PINS" "    [join $ports {, }]" "`else" \
            "    [join $sig {, }]" "`endif" ");"
        foreach p [dict get $info inputs] { lappend L "    input  $p;" }
        foreach p [dict get $info outputs] { lappend L "    output $p;" }
        lappend L "`ifdef USE_POWER_PINS"
        foreach p $sup { lappend L "    inout  $p;" }
        lappend L "`endif"
        foreach p [dict get $info outputs] { lappend L "    assign $p = [dict get $info verilog $p];" }
        lappend L "    specify"
        foreach a $arcs {
            lassign $a cn o i sense tabs
            if {$cn ne $name} continue
            set pol [dict get {positive_unate + negative_unate - non_unate ""} $sense]
            set d {}
            foreach t {cell_rise cell_fall} {
                if {![dict exists $tabs $t]} { fail "$name $i->$o has no $t table" }
                lappend d [format %.5f [lindex [dict get $tabs $t] 2 {*}$vref]]
            }
            lappend L "        ($i ${pol}=> $o) = ([join $d {, }]);"
        }
        lappend L "    endspecify" "endmodule" "`endcelldefine" ""
        incr ncell
    }
    if {$ncell == 0} { fail "no cells in $lib" }
    return [list [join $L \n]\n $ncell]
}

proc charz::cmd_verilog {out lib} {
    lassign [verilog_text $lib] text ncell
    # compile check with iverilog, with and without power pins, before the file is written
    set dir [file join $charz::scratch verilog]; file mkdir $dir
    set tmp [file join $dir check.v]
    kuplet::write_atomic $tmp $text
    foreach def {{} {-DUSE_POWER_PINS}} {
        if {[catch {exec iverilog -g2012 {*}$def -o [file join $dir check.vvp] $tmp 2>@1} msg]} {
            fail "iverilog -g2012 $def: [lindex [split $msg \n] 0]"
        }
    }
    kuplet::write_atomic $out $text
    flow::verdict 1 "[file tail $out]: $ncell modules, iverilog -g2012 ok with and without USE_POWER_PINS"
}

# The committed Verilog model must be exactly what the committed Liberty generates: its delays
# come from the Liberty, never typed.
proc charz::cmd_verilogcheck {committed lib} {
    if {![file exists $committed]} { fail "no committed [file tail $committed]" }
    set text [lindex [verilog_text $lib] 0]
    if {[kuplet::slurp $committed] ne $text} {
        set fresh [file join $charz::scratch verilog [file tail $committed]]
        kuplet::write_atomic $fresh $text
        catch {exec diff $committed $fresh} d
        puts stderr [join [lrange [split $d \n] 0 20] \n]
        fail "[file tail $committed] differs from the model generated from [file tail $lib]"
    }
    flow::verdict 1 "[file tail $committed] equals the model generated from [file tail $lib]"
}

# Re-simulate the first arc of the cell at checkpt, in a fresh ngspice run with a 4x finer step;
# the table value must agree within 5 % or 2 ps, for cell_rise and cell_fall.
proc charz::cmd_arccheck {corner lib cell} {
    variable checkpt; variable tdiv
    spice::corner $corner
    set info [kuplet::cellinfo $cell]
    rcnet $cell
    set tree [lib_read $lib]
    set mine [lsearch -all -inline -index 0 [lib_arcs $tree] [dict get $info name]]
    if {$mine eq ""} { fail "$lib has no timing arc of [dict get $info name]" }
    lassign [lindex $mine 0] - o i sense tabs
    set arc ""
    foreach x [arcs $info] { if {[dict get $x in] eq $i && [dict get $x out] eq $o} { set arc $x } }
    if {$arc eq ""} { fail "$i->$o is not an arc of the function of $o" }
    lassign [dict get $tabs cell_rise] i1 i2 m
    lassign $checkpt si li
    set s [lindex $i1 $si]; set c [lindex $i2 $li]
    set vdd [dict get [spice::corner $corner] vdd]
    kuplet::log "arccheck $cell $corner: $i->$o at slew $s ns, load $c pF (index $si,$li)"
    set log [ngspice [deck $cell $corner [list $arc] [list $s] [list $c] 0 [expr {4 * $tdiv}]] \
                 [file join $charz::scratch arccheck_$corner] $cell]
    set res [parse $log $vdd [list $arc]]
    lassign [dict get $res pt [list 0 $s $c]] d1 d2
    set sim [dict create cell_rise [expr {1e9 * ([dict get $arc rises] ? $d1 : $d2)}] \
                         cell_fall [expr {1e9 * ([dict get $arc rises] ? $d2 : $d1)}]]
    set ok 1; set detail {}
    foreach t {cell_rise cell_fall} {
        set tab [lindex [dict get $tabs $t] 2 $si $li]
        set x [dict get $sim $t]
        set good [expr {abs($x - $tab) <= max(0.05 * abs($tab), 0.002)}]
        if {!$good} { set ok 0 }
        puts stderr [format "  %s %s->%s: table %.5f ns, simulated %.5f ns, %+.2f %% %s" $t $i $o $tab $x \
                         [expr {100.0 * ($x - $tab) / $tab}] [expr {$good ? "ok" : "OUT OF TOLERANCE"}]]
        lappend detail [format "%s table %.5f sim %.5f ns" $t $tab $x]
    }
    flow::verdict $ok "$corner $i->$o @($s ns, $c pF): [join $detail {; }]"
}

# OpenSTA: both corners, a generated netlist with every cell of the TT library between ports,
# a virtual clock; each corner must report a path through every cell output.
proc charz::cmd_sta {tt ss} {
    set dir [file join $charz::scratch sta]; file mkdir $dir
    set tree [lib_read $tt]
    set V [list "module charz_top ("]; set ports {}; set body {}; set through {}
    set k 0
    foreach c [dict get $tree groups] {
        if {[dict get $c type] ne "cell"} continue
        set name [lindex [dict get $c args] 0]
        set info [kuplet::cellinfo [cellof $name]]
        set conn {}
        foreach p [concat [dict get $info inputs] [dict get $info outputs]] {
            lappend ports [expr {$p in [dict get $info inputs] ? "input" : "output"}] u${k}_$p
            lappend conn ".${p}(u${k}_$p)"
        }
        lappend body "    $name u$k ([join $conn {, }]);"
        foreach o [dict get $info outputs] { lappend through u$k/$o }
        incr k
    }
    if {$k == 0} { fail "no cells in $tt" }
    set decl [lmap {d p} $ports {string cat "    $d $p"}]
    set v "module charz_top (\n[join $decl ,\n]\n);\n[join $body \n]\nendmodule\n"
    kuplet::write_atomic [file join $dir top.v] $v
    set S [list "define_corners tt ss" \
               "read_liberty -corner tt [file normalize $tt]" \
               "read_liberty -corner ss [file normalize $ss]" \
               "read_verilog [file join $dir top.v]" "link_design charz_top" \
               "create_clock -name vclk -period 10" \
               "set_input_delay 0.1 -clock vclk \[all_inputs\]" \
               "set_output_delay 0.1 -clock vclk \[all_outputs\]" \
               "set_input_transition 0.15 \[all_inputs\]" \
               "set_load 0.01 \[all_outputs\]"]
    foreach corner {tt ss} {
        foreach p $through {
            lappend S "puts \"CHECK $corner $p\"" "report_checks -corner $corner -through $p -format full -digits 4"
        }
    }
    lappend S exit
    kuplet::write_atomic [file join $dir sta.tcl] [join $S \n]\n
    catch {exec sta -no_init -no_splash -exit [file join $dir sta.tcl] >& [file join $dir sta.log]}
    set log [kuplet::slurp [file join $dir sta.log]]
    if {[regexp -line {^(Error|.*\mError:).*$} $log m]} { fail "sta: $m" }
    set ok 1; set detail {}
    # split the log at the CHECK markers: one report per corner and output pin
    set parts {}
    foreach line [split $log \n] {
        if {[regexp {^CHECK (\S+) (\S+)$} $line -> corner p]} { lappend parts $corner $p {}; continue }
        if {$parts ne ""} { lset parts end "[lindex $parts end]$line\n" }
    }
    foreach {corner p rep} $parts {
        set inst [lindex [split $p /] 0]; set pin [lindex [split $p /] 1]
        if {![regexp -line "^\\s*(\[-0-9.\]+)\\s+(\[-0-9.\]+) \[\\^v\] $inst/$pin \\(" $rep -> incr at]
            || ![regexp -line {^\s*([-0-9.]+)\s+slack} $rep -> slack]} {
            set ok 0; lappend detail "$corner: no path through $p"; continue
        }
        puts stderr "  sta $corner: path through $p, cell delay $incr ns, slack $slack ns"
        lappend detail "$corner $p +${incr}ns"
    }
    if {[llength $parts] != 3 * 2 * [llength $through]} { set ok 0; lappend detail "sta reported [expr {[llength $parts] / 3}] of [expr {2 * [llength $through]}] checks" }
    flow::verdict $ok [join $detail {; }]
}

# ---- dispatch -----------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tcl/charz.tcl lib CORNER OUT.lib CELL... | compare A.lib B.lib | verilog OUT.v TT.lib | verilogcheck COMMITTED.v TT.lib | arccheck CORNER LIB CELL | sta TT.lib SS.lib"
    set sub [lindex $argv 0]; set rest [lrange $argv 1 end]
    set nargs [dict create lib {3 99} compare {2 2} verilog {2 2} verilogcheck {2 2} arccheck {3 3} sta {2 2}]
    if {![dict exists $nargs $sub]} { kuplet::die $usage }
    lassign [dict get $nargs $sub] lo hi
    if {[llength $rest] < $lo || [llength $rest] > $hi} { kuplet::die $usage }
    kuplet::require_kit
    set flow::step charz-$sub
    set flow::cell [switch -- $sub {
        lib { file tail [lindex $rest 1] }
        arccheck { lindex $rest 2 }
        compare - sta { file tail [lindex $rest 0] }
        verilog - verilogcheck { file tail [lindex $rest 1] }
    }]
    kuplet::log "charz $sub [join $rest { }]"
    charz::cmd_$sub {*}$rest
}
