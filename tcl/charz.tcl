#!/usr/bin/env tclsh
# charz.tcl -- Kuplet's own characterizer: ngspice on the R+C extraction -> Liberty (NLDM),
# the Verilog model, and the checks CI runs on them.
#
#   tclsh tcl/charz.tcl char      CORNER CELL OUT.char      characterize one cell, write its fragment
#   tclsh tcl/charz.tcl assemble  CORNER OUT.lib CHAR...    Liberty file from fragments (order kept)
#   tclsh tcl/charz.tcl lib       CORNER OUT.lib CELL...    char + assemble in one run
#   tclsh tcl/charz.tcl compare   COMMITTED.lib FRESH.lib   every number within tolerance, same structure
#   tclsh tcl/charz.tcl verilog   OUT.v TT.lib              Verilog models, specify delays from the Liberty
#                                                           (the typical corner's: spec.tcl speed)
#   tclsh tcl/charz.tcl arccheck  CORNER LIB CELL           fresh re-simulation of one table point
#                                                           (the first group's; a non-unate input's
#                                                           two groups too)
#   tclsh tcl/charz.tcl limits    LIB                       max_capacitance vs the transition tables,
#                                                           input internal power present
#   tclsh tcl/charz.tcl leakcheck CORNER LIB CELL           own DC deck vs the leakage the header states
#   tclsh tcl/charz.tcl area      LIB                       every cell's area: its LEF view's SIZE
#                                                           product and its GDS view's
#                                                           areaid.standardc box
#   tclsh tcl/charz.tcl sta       LIB.lib...                OpenSTA, every corner given (each file's
#                                                           library named as spec.tcl names it):
#                                                           paths (each edge of a non-unate input
#                                                           by its sense's group), slew/cap limits
#                                                           (with a control), input internal
#                                                           power (rows in its scratch power.tsv)
#   tclsh tcl/charz.tcl powerjudge POWER.tsv                the power decision on such rows
#
# Every subcommand ends with one line "STEP charz-<sub> <cell-or-lib> PASS|FAIL <secs>s <detail>" on
# stdout (flow::verdict) and exits non-zero on FAIL. Scratch output goes to build/charz/.
#
# Method (also stated in the header of every Liberty file written here):
#  - one ngspice session per cell and corner: the models are loaded once, a .control block loops
#    over slew x load with 'alter' on the input PULSE source and on the load capacitor;
#  - what the tables are measured at is spec.tcl's (measure; charz::measure): input ramps are
#    linear 0-100 %; a table slew s (20-80 %, slew_derate_from_library 1.0) is a ramp of s/0.6;
#    delays at 50 %/50 %; output transitions are the 20-80 % times, not derated; the Liberty
#    declares the same numbers (slew_*_threshold_pct_*, input_/output_threshold_pct_*,
#    slew_derate_from_library, process, nom_process);
#  - an arc IN->OUT is simulated with the side inputs at the first sensitizing assignment of OUT's
#    function (binary order), only OUT loaded (other outputs open), IN rising then falling;
#    a non-unate IN (a mux's S, an xor's A and B) has two arcs, one per sense (two timing groups,
#    positive_unate and negative_unate, as hd's mux2_1 and xor2_1), each at the first sensitizing
#    assignment of its sense; each timing group and its output internal_power group carry a 'when'
#    of their sense's condition;
#  - every pin of 'supplypins' (VPWR, VPB) has its own ideal source at VDD; energies and leakage
#    are summed over them;
#  - internal energy (pJ) = VDD * supply charge over the edge's window (each window runs until
#    the cell has settled), minus C_load*VDD^2 when the output rises (the load's share, which the STA
#    tool counts as switching power); a falling output keeps the whole supply energy;
#  - input internal energy (pJ): for each input and each assignment of the others under which no
#    output switches, VDD * supply charge of the input's rising and falling edge, per slew;
#  - input capacitance = charge into the pin over the edge's window / VDD, at the reference point;
#  - max_capacitance of an output = the largest load at which all its transition tables stay
#    within max_transition at every slew (linear along the load axis, rounded down), never beyond
#    the ceiling; max_transition and the ceiling are spec.tcl's (limits), per corner.

source [file join [file dirname [info script]] kuplet.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] flow.tcl]
source [file join [file dirname [info script]] gds.tcl]

namespace eval charz {
    # Table axes. Slews in ns (20-80 %), roughly geometric like hd's 0.01..1.5. Loads in pF,
    # sized for a _1 DCVS output stage (W=0.47 hvt pull-up, ~2.5x weaker than hd and2_1 whose
    # tables end at 0.158 pF): the last load gives an output rise transition near 1.5 ns,
    # hd's max_transition. A cell may override them with a 'loads' key in cells/CELL/cell.tcl.
    # The slews must reach spec.tcl's max_transition_ns; spec.tcl's max_capacitance_pf caps
    # max_capacitance (the last load here).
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
    # Supply pins with their own ideal source at VDD. Energies integrate the charge of all of
    # them, leakage sums their DC currents, and the Liberty header names them from this list.
    variable supplypins {VPWR VPB}
    # gmin of the DC leakage runs (S). ngspice's default 1e-12 S on every junction alone draws
    # ~15 pA here, more than the cell leaks; at 1e-15 the currents have converged (1e-18 and 1e-21
    # agree to 0.2 %). The transients keep the default.
    variable gmin 1e-15
    # Output load of the input internal power runs (F): the "default tiny load"; no output switches.
    variable tinyload 1e-18
    # Settling time of an input internal power window: this + the ramp. The cell keeps drawing a
    # slow tail after an input edge (dcvs_and2_1 tt, A rising when !B, fastest slew: -0.26 fJ
    # with a 1 ns window, -0.24 fJ with 3 ns, -0.20 fJ with 6 ns); what a window leaves out lands
    # in the next edge's window, so the rise+fall sum (what a toggle costs) moves by < 0.5 %.
    # With 3 ns, 2000 steps agree with 8000 and 16000 within 0.01 fJ.
    variable ipsettle 3e-9
    # Fragment format: a plain-text Tcl dict; 'kuplet_char' holds this version.
    variable charversion 2
    # limits/sta: table slack allowed above max_transition (ns), sta's control load factor,
    # sta's power check tolerance, toggle density (transitions per ns) set on the toggling input
    variable slewtol 0.0005
    variable overload 1.02
    variable pwrtol 0.05
    variable density 0.2
}

proc charz::fail {msg} { flow::verdict 0 $msg }

# What the tables are measured at, from spec.tcl (measure), which the Liberty declares too:
#   lo hi    the slew levels (fraction of VDD), mid the delay level
#   pct_lo pct_hi pct_mid  the same in % (as the Liberty declares them)
#   derate   slew_derate_from_library: a table transition is the lo-hi time / derate
#   span     the lo-hi part of a 0-100 % ramp over derate: a table slew s is a ramp of s / span
#   process  operating_conditions process and nom_process
proc charz::measure {} {
    set m [kuplet::spec measure]
    foreach k {slew_pct delay_pct slew_derate process} {
        if {![dict exists $m $k]} { kuplet::die "spec.tcl measure has no $k" }
    }
    lassign [dict get $m slew_pct] plo phi
    set pmid [dict get $m delay_pct]
    set der [dict get $m slew_derate]
    set process [dict get $m process]
    foreach x [list $plo $phi $pmid $der $process] {
        if {![kuplet::isnum $x]} { kuplet::die "spec.tcl measure: '$x' is not a number" }
    }
    if {!(0 < $plo && $plo < $phi && $phi < 100 && 0 < $pmid && $pmid < 100 && $der > 0 && $process > 0)} {
        kuplet::die "spec.tcl measure: slew_pct {$plo $phi}, delay_pct $pmid, slew_derate $der, process $process: want 0 < low < high < 100, 0 < delay < 100, derate and process > 0"
    }
    return [dict create lo [expr {$plo / 100.0}] hi [expr {$phi / 100.0}] mid [expr {$pmid / 100.0}] \
                pct_lo $plo pct_hi $phi pct_mid $pmid derate [expr {double($der)}] \
                span [expr {($phi - $plo) / 100.0 / $der}] process [expr {double($process)}]]
}

# ---- cell facts ------------------------------------------------------------------------------

# R+C extraction of a cell (written by 'flow.tcl pex'); a missing one is a FAIL naming the fix.
proc charz::rcnet {cell} {
    set f [file join [flow::builddir $cell] [flow::name $cell]_rc.spice]
    if {![file exists $f]} { fail "no R+C extraction [file tail $f]: run make pex (tclsh tcl/flow.tcl pex $cell)" }
    return $f
}

# The id of the layout an R+C extraction was made from (the comment 'flow.tcl pex' writes), so a
# fragment, and the Liberty assembled from it, says which layout it characterizes.
proc charz::rclayout {cell} {
    set f [rcnet $cell]
    if {![regexp -line {^\* kuplet layout ([0-9a-f]+)$} [kuplet::slurp $f] -> id]} {
        fail "[file tail $f] names no layout: re-run make pex (tclsh tcl/flow.tcl pex $cell)"
    }
    return $id
}

# Cell area in um^2 from the built layout (build/CELL/kuplet__CELL.mag, FIXED_BBOX), so that a
# characterization depends only on build files. Magic's internal unit: lambda (0.01 um in
# sky130A) x the .mag's "magscale N D" (N/D).
proc charz::cellarea {cell} {
    set name [flow::name $cell]
    set mag [file join [flow::builddir $cell] $name.mag]
    if {![file exists $mag]} {
        fail "no layout $mag for the area: run make layout (tclsh tcl/flow.tcl layout $cell)"
    }
    set t [kuplet::slurp $mag]
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $t -> x1 y1 x2 y2]} {
        fail "$mag has no FIXED_BBOX: run make layout (tclsh tcl/flow.tcl layout $cell)"
    }
    set unit 0.01
    if {[regexp -line {^magscale (\d+) (\d+)$} $t -> mn md]} { set unit [expr {0.01 * $mn / $md}] }
    set w [expr {($x2 - $x1) * $unit}]; set h [expr {($y2 - $y1) * $unit}]
    if {$w <= 0 || $h <= 0} { fail "$mag: empty FIXED_BBOX $x1 $y1 $x2 $y2" }
    return [expr {$w * $h}]
}

proc charz::cellaxes {info} {
    variable slews; variable loads
    return [list $slews [expr {[dict exists $info loads] ? [dict get $info loads] : $loads}]]
}

# Turn a Liberty function ("!(A&B)", "A|B", "A^B", "A*B+C") into a Tcl expression over $v(PIN).
# ONERR: command prefix called with the message on a function it cannot read (cell.tcl: a bad
# input, kuplet::die; a Liberty file under check: a FAIL verdict).
proc charz::fexpr {func pins {onerr kuplet::die}} {
    if {![regexp {^[A-Za-z0-9_!&|^*+() ]+$} $func]} { {*}$onerr "function '$func': only ! & | ^ * + ( ) are understood" }
    set e [string map {& && | || * && + ||} $func]
    set e [regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $e {$v(\1)}]
    foreach {- p} [regexp -all -inline {\$v\(([^)]*)\)} $e] {
        if {$p ni $pins} { {*}$onerr "function '$func' uses '$p', which is not an input" }
    }
    set a {}
    foreach p $pins { lappend a $p 0 }
    if {[catch {feval $e $a}]} { {*}$onerr "function '$func' is not an expression of ! & | ^ * + ( )" }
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
# under which the output follows the input. A unate input (every sensitizing assignment agrees)
# gets one arc, positive_unate or negative_unate, simulated at the first sensitizing assignment
# (binary order). A non-unate input (a mux's S, an xor's inputs) gets one arc per sense, as hd's
# mux2_1 has one timing group of each sense on S: positive_unate first, then negative_unate, each
# simulated at the first sensitizing assignment of its sense, each with a 'when': the condition of
# its sense (the OR of its sensitizing assignments, as a Liberty expression), which its output
# internal_power group and its Verilog path carry. A unate arc has no 'when' key.
proc charz::arcs {info {onerr kuplet::die}} {
    set inputs [dict get $info inputs]
    set es {}
    foreach o [dict get $info outputs] { dict set es $o [fexpr [dict get $info function $o] $inputs $onerr] }
    set out {}
    foreach o [dict get $info outputs] {
        set e [dict get $es $o]
        foreach i $inputs {
            set others [lsearch -all -inline -not -exact $inputs $i]
            # sensitizing assignments of the others, per sense, in binary order
            set bysense [dict create positive_unate {} negative_unate {}]
            foreach a [states $others] {
                set f0 [feval $e [concat $a [list $i 0]]]
                set f1 [feval $e [concat $a [list $i 1]]]
                if {$f0 == $f1} continue
                dict lappend bysense [expr {$f1 ? "positive_unate" : "negative_unate"}] $a
            }
            set senses [lmap s {positive_unate negative_unate} { expr {[llength [dict get $bysense $s]] ? $s : [continue]} }]
            foreach sense $senses {
                set side [lindex [dict get $bysense $sense] 0]
                # the simulated assignment decides which way the output moves when the input rises
                set rises [feval $e [concat $side [list $i 1]]]
                # outputs that switch on this input edge under this assignment: the cell's energy
                # for the edge is shared among their arcs, so STA, which adds internal power per
                # switching output, counts it once (X and Y of a dual-rail cell switch together)
                set nsw 0
                dict for {o2 e2} $es {
                    if {[feval $e2 [concat $side [list $i 0]]] != [feval $e2 [concat $side [list $i 1]]]} { incr nsw }
                }
                set arc [dict create in $i out $o side $side sense $sense rises $rises share $nsw]
                if {[llength $senses] > 1} { dict set arc when [whenor [dict get $bysense $sense]] }
                lappend out $arc
            }
        }
    }
    if {$out eq ""} { {*}$onerr "no input controls any output: check the functions in cell.tcl" }
    return $out
}

# Has the list ARCS (charz::arcs) an input of two senses (two arcs with a 'when')?
proc charz::two_senses {arcs} {
    foreach arc $arcs { if {[dict exists $arc when]} { return 1 } }
    return 0
}

# Liberty expression of a list of assignments (OR of their conjunctions): "!A0&A1",
# "(!B&!C)|(B&C)".
proc charz::whenor {assigns} {
    if {[llength $assigns] == 1} { return [when [lindex $assigns 0]] }
    return [join [lmap a $assigns {string cat ( [when $a] )}] |]
}

# A timing group's name in messages: "S->X", and "S->X (positive_unate)" for one of the two
# groups of a non-unate input.
proc charz::arcname {arc} {
    set n "[dict get $arc in]->[dict get $arc out]"
    if {[dict exists $arc when]} { append n " ([dict get $arc sense])" }
    return $n
}

# Toggles that switch no output: for each input, the assignments of the other inputs (binary
# order) under which every output keeps its value when the input toggles. The cell still spends
# energy on them (input inverter, gates of the pull-down network): the Liberty carries it as
# input-pin internal power with a 'when' of the assignment. An xor2 has none.
proc charz::nonsens {info {onerr kuplet::die}} {
    set inputs [dict get $info inputs]
    set es {}
    foreach o [dict get $info outputs] { lappend es [fexpr [dict get $info function $o] $inputs $onerr] }
    set out {}
    foreach i $inputs {
        set others [lsearch -all -inline -not -exact $inputs $i]
        foreach a [states $others] {
            set still 1; set vals {}
            foreach e $es {
                set f0 [feval $e [concat $a [list $i 0]]]
                if {$f0 != [feval $e [concat $a [list $i 1]]]} { set still 0; break }
                lappend vals $f0
            }
            if {$still} { lappend out [dict create in $i side $a outs $vals] }
        }
    }
    return $out
}

# ---- the ngspice deck -----------------------------------------------------------------------

proc charz::node {pin} { return [string tolower "n_$pin"] }
# Ideal source of a supply pin (one per pin of supplypins) and its node.
proc charz::supsrc {pin} { return [string tolower "v_$pin"] }
proc charz::supnode {pin} { return [string tolower $pin] }

# Deck for one cell and corner. ARCS: the arcs to run; SLEWS/LOADS: axes; LEAK: also the DC
# leakage of every input state; IPW: the non-switching toggles (charz::nonsens) whose input
# energy is measured at every slew. All numbers come back as echo lines (one current or charge
# per pin of supplypins, in that order):
#   LEAK <state-index> <current>...
#   PT <arc> <slew> <load> d_in_rise d_in_fall t_rise t_fall qin_win1 qin_win2 v_end1 v_end2 t2 tstop <q_win1 q_win2>...
#   IP <toggle> <slew> t2 tstop <q_win1 q_win2>... <vmin vmax>...(per output)
# where window 1 is the input's rising edge, window 2 its falling edge.
proc charz::deck {cell corner arcs slews loads leak tdiv {ipw {}}} {
    variable rsettle; variable supplypins; variable gmin; variable tinyload; variable ipsettle
    set info [kuplet::cellinfo $cell]
    set vdd [dict get [spice::corner $corner] vdd]
    set ms [measure]
    set lo [expr {[dict get $ms lo] * $vdd}]; set mid [expr {[dict get $ms mid] * $vdd}]; set hi [expr {[dict get $ms hi] * $vdd}]
    set L [list [spice::header $corner] ".include [rcnet $cell]" ".option reltol=1e-4"]
    foreach p $supplypins { lappend L "[supsrc $p] [supnode $p] 0 $vdd" }
    set conn {}
    foreach p [dict get $info ports] {
        if {$p in $supplypins} {
            lappend conn [supnode $p]
        } elseif {$p in {VGND VNB}} {
            lappend conn 0
        } elseif {$p in [dict get $info supplies]} {
            kuplet::die "supply pin $p of $cell is neither ground (VGND VNB) nor in charz::supplypins ($supplypins)"
        } else {
            lappend conn [node $p]
        }
    }
    foreach i [dict get $info inputs] { lappend L "v_$i [node $i] 0 pulse(0 0 0 1n 1n 1n 1)" }
    lappend L "x1 $conn [dict get $info name]"
    foreach o [dict get $info outputs] { lappend L "c_$o [node $o] 0 $tinyload" }
    # KLU, the sparse solver, for the R+C extraction's matrix (13 % less time, figures equal to 1e-6)
    lappend L .control "option klu"
    # supply charge of both windows, per supply pin: measures and the fields they echo
    set qmeas {}; set qecho {}
    foreach p $supplypins {
        set q [string tolower $p]
        lappend qmeas "  meas tran q1_$q integ i([supsrc $p]) from=0 to=\$t2s" \
                      "  meas tran q2_$q integ i([supsrc $p]) from=\$t2s to=\$tstops"
        lappend qecho "\$&q1_$q \$&q2_$q"
    }
    set qecho [join $qecho " "]
    if {$leak} {
        lappend L "option gmin=$gmin"
        set k 0
        foreach st [states [dict get $info inputs]] {
            foreach {p b} $st { set v [expr {$b * $vdd}]; lappend L "alter @v_$p\[pulse\] = \[ $v $v 0 1e-9 1e-9 1e-9 1 \]" }
            lappend L "op"
            set e {}
            foreach p $supplypins {
                set q [string tolower $p]
                lappend L "let il_$q = [supsrc $p]#branch"
                lappend e "\$&il_$q"
            }
            lappend L "echo \"LEAK $k [join $e { }]\"" "destroy all"
            incr k
        }
        lappend L "option gmin=1e-12"
    }
    # the timing of one run: input ramp tr, window tw until the cell has settled
    set timing [list \
            "  let tr = \$s * 1e-9 / [format %.12g [dict get $ms span]]" \
            "  let tw = SETTLE + tr + $rsettle * cl" \
            "  let td = 50e-12" \
            "  let t2 = td + tr + tw" \
            "  let tstop = t2 + tr + tw" \
            "  let tmax = tstop / $tdiv" \
            "  let tend = tstop - 2 * tmax" \
            "  set t2s = \"\$&t2\"" "  set tstops = \"\$&tstop\"" "  set tends = \"\$&tend\""]
    set a 0
    foreach arc $arcs {
        set i [dict get $arc in]; set o [dict get $arc out]
        set ni [node $i]; set no [node $o]
        # the output edge that follows the input's rising (first) and falling (second) edge
        set e1 [expr {[dict get $arc rises] ? "rise" : "fall"}]
        set e2 [expr {[dict get $arc rises] ? "fall" : "rise"}]
        lappend L "echo \"ARC $a $i $o\""
        foreach {p b} [dict get $arc side] { set v [expr {$b * $vdd}]; lappend L "alter @v_$p\[pulse\] = \[ $v $v 0 1e-9 1e-9 1e-9 1 \]" }
        foreach oo [dict get $info outputs] { lappend L "alter c_$oo = $tinyload" }
        lappend L "foreach s $slews" " foreach c $loads" \
            "  let cl = \$c * 1e-12" {*}[string map {SETTLE 1e-9} $timing] \
            "  alter c_$o = \$&cl" \
            "  alter @v_$i\[pulse\] = \[ 0 $vdd \$&td \$&tr \$&tr \$&tw 1 \]" \
            "  tran \$&tmax \$&tstop 0 \$&tmax" \
            "  meas tran d1 trig v($ni) val=$mid rise=1 targ v($no) val=$mid $e1=1" \
            "  meas tran d2 trig v($ni) val=$mid fall=1 targ v($no) val=$mid $e2=1" \
            "  meas tran tr_o trig v($no) val=$lo rise=1 targ v($no) val=$hi rise=1" \
            "  meas tran tf_o trig v($no) val=$hi fall=1 targ v($no) val=$lo fall=1" \
            {*}$qmeas \
            "  meas tran qi1 integ i(v_$i) from=0 to=\$t2s" \
            "  meas tran qi2 integ i(v_$i) from=\$t2s to=\$tstops" \
            "  meas tran v1 find v($no) at=\$t2s" \
            "  meas tran v2 find v($no) at=\$tends" \
            "  echo \"PT $a \$s \$c \$&d1 \$&d2 \$&tr_o \$&tf_o \$&qi1 \$&qi2 \$&v1 \$&v2 \$t2s \$tstops $qecho\"" \
            "  destroy all" \
            " end" "end"
        incr a
    }
    # input internal power: the input toggles, no output switches; every output at the tiny load
    set k 0
    foreach tg $ipw {
        set i [dict get $tg in]
        lappend L "echo \"IPWR $k $i [when [dict get $tg side]]\""
        foreach {p b} [dict get $tg side] { set v [expr {$b * $vdd}]; lappend L "alter @v_$p\[pulse\] = \[ $v $v 0 1e-9 1e-9 1e-9 1 \]" }
        foreach oo [dict get $info outputs] { lappend L "alter c_$oo = $tinyload" }
        set omeas {}; set oecho {}
        foreach oo [dict get $info outputs] {
            set q [string tolower $oo]
            lappend omeas "  meas tran vmin_$q min v([node $oo]) from=0 to=\$tstops" \
                          "  meas tran vmax_$q max v([node $oo]) from=0 to=\$tstops"
            lappend oecho "\$&vmin_$q \$&vmax_$q"
        }
        lappend L "foreach s $slews" \
            "  let cl = $tinyload" {*}[string map [list SETTLE $ipsettle] $timing] \
            "  alter @v_$i\[pulse\] = \[ 0 $vdd \$&td \$&tr \$&tr \$&tw 1 \]" \
            "  tran \$&tmax \$&tstop 0 \$&tmax" \
            {*}$qmeas {*}$omeas \
            "  echo \"IP $k \$s \$t2s \$tstops $qecho [join $oecho { }]\"" \
            "  destroy all" \
            "end"
        incr k
    }
    lappend L "echo \"DONE\"" .endc .end
    return [join $L \n]\n
}

# Run one deck in DIR, streaming ngspice's output: ARC/IPWR lines become progress on stderr.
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
        } elseif {[string match "IPWR *" $line]} {
            kuplet::log "  input energy [lindex $line 1]: [lindex $line 2] toggling when [lindex $line 3] ($npt points so far)"
        } elseif {[string match "PT *" $line] || [string match "IP *" $line]} { incr npt }
    }
    catch {close $fh}
    kuplet::write_atomic [file join $dir $tag.log] $log
    if {[regexp -line {^Error:.*|could not find a valid modelname.*|^Error on line.*} $log m]} {
        fail "ngspice $dir/$tag.cir: $m"
    }
    if {![regexp -line {^DONE$} $log]} { fail "ngspice stopped before the end of $dir/$tag.cir (see $tag.log)" }
    return $log
}

# Parse LEAK/PT/IP lines into a dict:
#   leak -> {index {current per supply pin}}
#   pt   -> {arc slew load} -> {d1 d2 tro tfo q1 q2 qi1 qi2 v1 v2 t2 tstop}   (q = sum over supplies)
#   ip   -> {toggle slew} -> {q1 q2}                                           (q = sum over supplies)
# Any non-numeric field (a failed measurement), an unsettled window end, or an output that
# switches during an input-energy run is fatal. IPW: the toggles of the deck (for the outputs'
# expected values).
proc charz::parse {log vdd arcs {ipw {}} {outputs {}}} {
    variable supplypins
    set ns [llength $supplypins]
    set res [dict create leak {} pt {} ip {}]
    foreach line [split $log \n] {
        if {[string match "LEAK *" $line]} {
            set f [lrange $line 2 end]; set k [lindex $line 1]
            if {[llength $f] != $ns} { fail "leakage of state $k: [llength $f] currents instead of $ns: '$line'" }
            foreach i $f { if {![string is double -strict $i]} { fail "leakage of state $k not measured: '$line'" } }
            dict set res leak $k $f
        } elseif {[string match "PT *" $line]} {
            set f [lrange $line 4 end]
            lassign $line - a s c
            if {[llength $f] != 10 + 2 * $ns} { fail "arc $a slew $s load $c: [llength $f] fields instead of [expr {10 + 2 * $ns}]: '$line'" }
            foreach x $f { if {![string is double -strict $x]} { fail "measurement failed at arc $a slew $s load $c: '$line'" } }
            lassign $f d1 d2 tro tfo qi1 qi2 v1 v2 t2 tstop
            # window ends must be settled: output at the rail it moves to, within 1 %
            set r1 [expr {[dict get [lindex $arcs $a] rises] ? $vdd : 0.0}]
            set r2 [expr {$vdd - $r1}]
            if {abs($v1 - $r1) > 0.01 * $vdd || abs($v2 - $r2) > 0.01 * $vdd} {
                fail "arc $a slew $s load $c: output not settled at the window end ($v1 V, $v2 V): raise rsettle"
            }
            set q1 0.0; set q2 0.0
            foreach {x y} [lrange $f 10 end] { set q1 [expr {$q1 + $x}]; set q2 [expr {$q2 + $y}] }
            dict set res pt [list $a $s $c] [list $d1 $d2 $tro $tfo $q1 $q2 $qi1 $qi2 $v1 $v2 $t2 $tstop]
        } elseif {[string match "IP *" $line]} {
            set f [lrange $line 3 end]
            lassign $line - k s
            set no [llength $outputs]
            if {[llength $f] != 2 + 2 * $ns + 2 * $no} { fail "input energy $k slew $s: [llength $f] fields instead of [expr {2 + 2 * $ns + 2 * $no}]: '$line'" }
            foreach x $f { if {![string is double -strict $x]} { fail "measurement failed at input energy $k slew $s: '$line'" } }
            set q1 0.0; set q2 0.0
            foreach {x y} [lrange $f 2 [expr {1 + 2 * $ns}]] { set q1 [expr {$q1 + $x}]; set q2 [expr {$q2 + $y}] }
            # no output may cross 50 % of VDD: the toggle must not switch any output
            set tg [lindex $ipw $k]
            foreach o $outputs want [dict get $tg outs] {vmin vmax} [lrange $f [expr {2 + 2 * $ns}] end] {
                if {($want && $vmin < 0.5 * $vdd) || (!$want && $vmax > 0.5 * $vdd)} {
                    fail "input energy $k ([dict get $tg in] when [when [dict get $tg side]]) slew $s: output $o switched ($vmin..$vmax V)"
                }
            }
            dict set res ip [list $k $s] [list $q1 $q2]
        }
    }
    return $res
}

# Characterize one cell at one corner: the single ngspice session, then tables per arc. Returns
# the fragment dict (see char_text) plus 'secs':
#   kuplet_char version, cell, corner, info (cell.tcl), area, slews, loads, arcs,
#   tables {arcidx {name matrix}}, cap {pin {rise fall}}, leak {when {supplypin nW ...}},
#   inpower {{in side when rise {pJ per slew} fall {...}} ...}, supplypins, gmin.
proc charz::characterize {cell corner} {
    variable vref; variable tdiv; variable scratch; variable supplypins; variable gmin; variable charversion
    set info [kuplet::cellinfo $cell]
    rcnet $cell
    set area [cellarea $cell]
    lassign [cellaxes $info] slews loads
    set arcs [arcs $info]
    set ipw [nonsens $info]
    set vdd [dict get [spice::corner $corner] vdd]
    set derate [dict get [measure] derate]
    set t0 [clock milliseconds]
    kuplet::log "$cell $corner: [llength $arcs] arcs x [llength $slews] slews x [llength $loads] loads, [llength $ipw] non-switching toggles x [llength $slews] slews, one ngspice session"
    set log [ngspice [deck $cell $corner $arcs $slews $loads 1 $tdiv $ipw] [file join $scratch $corner] $cell]
    set res [parse $log $vdd $arcs $ipw [dict get $info outputs]]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    kuplet::log [format "%s %s: simulated in %.1f s" $cell $corner $dt]
    set out [dict create kuplet_char $charversion cell $cell layout [rclayout $cell] corner $corner info $info area $area \
                 slews $slews loads $loads arcs $arcs supplypins $supplypins gmin $gmin]
    # leakage per state and supply pin: P = VDD * DC current drawn from the pin's source, in nW
    set k 0
    foreach st [states [dict get $info inputs]] {
        if {![dict exists $res leak $k]} { fail "leakage of state [when $st] missing from the log" }
        set per {}
        foreach p $supplypins i [dict get $res leak $k] { lappend per $p [expr {-$i * $vdd * 1e9}] }
        dict set out leak [when $st] $per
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
                lappend row(rise_transition) [expr {$tro / $derate * 1e9}]
                lappend row(fall_transition) [expr {$tfo / $derate * 1e9}]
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
    foreach i [dict get $info inputs] {
        if {![dict exists $out cap $i]} { fail "input $i of $cell has no arc: no input capacitance measured" }
    }
    # input internal energy: the whole supply energy of each input edge (no output switches)
    set ip {}
    set k 0
    foreach tg $ipw {
        set er {}; set ef {}
        foreach s $slews {
            if {![dict exists $res ip [list $k $s]]} { fail "input energy $k slew $s missing from the log" }
            lassign [dict get $res ip [list $k $s]] q1 q2
            lappend er [expr {-$q1 * $vdd * 1e12}]
            lappend ef [expr {-$q2 * $vdd * 1e12}]
        }
        lappend ip [dict create in [dict get $tg in] side [dict get $tg side] when [when [dict get $tg side]] rise $er fall $ef]
        incr k
    }
    dict set out inpower $ip
    dict set out secs $dt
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
    variable slews; variable loads; variable supplypins; variable gmin; variable tinyload; variable vref; variable ipsettle
    set c [spice::corner $corner]
    set vdd [format %.2f [dict get $c vdd]]
    set temp [format %.1f [dict get $c temp]]
    set oc [dict get $c libname]
    set lib $kuplet::prefix$oc
    # the supply pins the energies integrate and the leakage sums, named from the same list
    set sup [expr {[llength $supplypins] > 1 ? "([join $supplypins +])" : $supplypins}]
    # the limits are spec.tcl's: max_transition (every input pin, and the default) and the
    # ceiling of max_capacitance; the tables must reach max_transition (no extrapolated slew)
    set mt [speclimit max_transition_ns $corner]
    set ceil [speclimit max_capacitance_pf $corner]
    dict for {cell ch} $chars {
        if {$mt > [lindex [dict get $ch slews] end] + 1e-12} {
            error "spec.tcl limits max_transition_ns $corner is $mt ns, beyond the last slew [lindex [dict get $ch slews] end] ns of $cell's tables"
        }
    }
    set dmt [num time $mt]
    # the max_capacitance sentence names the ceiling only where it is below the load axis
    set capend "never beyond the last load of the axis."
    if {$ceil < [lindex $loads end]} { set capend "never beyond [num cap $ceil] pF (spec.tcl) nor the last load of the axis." }
    # what the tables were measured at (spec.tcl measure), stated and declared
    set ms [measure]
    set slewpct "[format %g [dict get $ms pct_lo]]-[format %g [dict get $ms pct_hi]] %"
    set delpct "[format %g [dict get $ms pct_mid]] %"
    set der [dict get $ms derate]
    set outder [expr {$der == 1.0 ? "not derated" : "divided by slew_derate_from_library"}]
    set decl {}
    foreach {a k} {input_threshold_pct_fall pct_mid input_threshold_pct_rise pct_mid
                   output_threshold_pct_fall pct_mid output_threshold_pct_rise pct_mid
                   slew_derate_from_library derate
                   slew_lower_threshold_pct_fall pct_lo slew_lower_threshold_pct_rise pct_lo
                   slew_upper_threshold_pct_fall pct_hi slew_upper_threshold_pct_rise pct_hi} {
        lappend decl [format "    %s : %.[expr {$k eq "derate" ? 10 : 9}]f;" $a [dict get $ms $k]]
    }
    set process [format %.10f [dict get $ms process]]
    set L {}
    lappend L "/* $lib -- Kuplet DCVS standard cells, NLDM, written by tcl/charz.tcl. Do not edit: regenerate." \
        " * Corner: sky130 combined models '[dict get $c lib]', [dict get $c temp] C, VDD $vdd V; R+C extracted netlists (Magic)." \
        " * Supplies: [join $supplypins { and }] each on its own ideal source at VDD; VGND and VNB at 0." \
        " * Input: linear ramp 0-100 %; a slew s ($slewpct) is a ramp of s/[format %.12g [dict get $ms span]] (slew_derate_from_library $der)." \
        " * Delay $delpct in -> $delpct out. Output transition: $slewpct time, $outder." \
        " * Arc: side inputs at the first sensitizing assignment of the function (binary order); only the" \
        " *   measured output loaded, other outputs open."
    # only a library with a non-unate input says how its two groups are made (a library of unate
    # cells keeps its text)
    set nonunate 0
    dict for {cell ch} $chars { if {[two_senses [dict get $ch arcs]]} { set nonunate 1 } }
    if {$nonunate} {
        lappend L " * Non-unate input (a mux's S, an xor's inputs): one timing group per sense, positive_unate then" \
            " *   negative_unate, each at the first sensitizing assignment of its sense; the timing group and the" \
            " *   output internal_power group of each have a 'when': its sense's condition (the assignments of" \
            " *   the other inputs that give that sense)."
    }
    lappend L " * Internal energy (pJ): VDD x supply $sup charge over the edge's settled window, minus" \
        " *   C_load x VDD^2 on an output rise (the load's share, counted by STA as switching power)," \
        " *   divided among the outputs that switch on that edge (X and Y of a dual-rail cell), so a" \
        " *   tool that adds internal power per switching output counts the cell's energy once." \
        " * Input internal energy (pJ, input pins): for each input and each assignment of the other inputs" \
        " *   under which no output switches when it toggles (its 'when'), VDD x supply $sup charge over" \
        " *   the input's rising (falling) edge's settled window ([format %g [expr {$ipsettle * 1e9}]] ns + the ramp), per input slew, every output at [format %g $tinyload] F;" \
        " *   nothing subtracted. A cell where every toggle switches an output has none." \
        " * Input capacitance: charge into the pin over its rising (falling) edge / VDD, at slew index [lindex $vref 0]," \
        " *   load index [lindex $vref 1] of the pin's first arc; capacitance = mean of rise and fall." \
        " * Leakage: DC $sup current x VDD per input state (gmin [format %g $gmin] S); cell_leakage_power = mean over the states." \
        " * max_capacitance (output pins): the largest load at which every rise_transition and fall_transition" \
        " *   table of every arc of the pin, at every slew of the index, stays <= max_transition (the pin's," \
        " *   else default_max_transition $dmt); linear along the load axis, rounded down to [num cap [capres]] pF," \
        " *   $capend" \
        " * The layout each cell was characterized from (its id, tcl/kuplet.tcl layout_id; the LEF and the" \
        " *   GDS stamp of the same cell carry the same id):"
    dict for {cell ch} $chars { lappend L " * layout [dict get $ch info name] [dict get $ch layout]" }
    lappend L " */" \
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
        "    default_max_transition : $dmt;" \
        "    default_operating_conditions : \"$oc\";" \
        "    operating_conditions (\"$oc\") \{" \
        "        voltage : $vdd;" \
        "        process : $process;" \
        "        temperature : $temp;" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    nom_process : $process;" \
        "    nom_temperature : $temp;" \
        "    nom_voltage : $vdd;" \
        "    voltage_map(\"VPWR\", $vdd);" \
        "    voltage_map(\"VPB\", $vdd);" \
        "    voltage_map(\"VGND\", 0.00);" \
        "    voltage_map(\"VNB\", 0.00);" \
        {*}$decl
    # one template per distinct axis pair (normally one): 5x5 delay and power tables; one 1-D
    # template per distinct slew axis of the cells with input internal power
    set tmpls {}; set itmpls {}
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
        set ikey [dict get $ch slews]
        if {[llength [dict get $ch inpower]] && ![dict exists $itmpls $ikey]} {
            set t energy_in_[llength $ikey]_[dict size $itmpls]
            dict set itmpls $ikey $t
            lappend L "    power_lut_template (\"$t\") \{" \
                "        variable_1 : \"input_transition_time\";" \
                "        index_1(\"[numlist time $ikey]\");" \
                "    \}"
        }
    }
    dict for {cell ch} $chars {
        set it [expr {[dict exists $itmpls [dict get $ch slews]] ? [dict get $itmpls [dict get $ch slews]] : ""}]
        lappend L [cellgroup $cell $ch [concat [dict get $tmpls [list [dict get $ch slews] [dict get $ch loads]]] [list $it]] $dmt $ceil]
    }
    lappend L "\}"
    return [join $L \n]\n
}

# Resolution of a printed capacitance (pF): from the 'cap' format.
proc charz::capres {} {
    variable fmt
    if {![regexp {^%\.(\d+)f$} [dict get $fmt cap] -> d]} { error "cap format [dict get $fmt cap] is not %.Nf" }
    return [expr {10.0 ** -$d}]
}

# A limit of spec.tcl for one corner (limits KEY {corner value ...}): a positive number.
proc charz::speclimit {key corner} {
    set per [kuplet::spec limits $key]
    if {[catch {dict exists $per $corner} has] || !$has} { kuplet::die "spec.tcl limits $key has no value for corner $corner" }
    set v [dict get $per $corner]
    if {![kuplet::isnum $v] || $v <= 0} { kuplet::die "spec.tcl limits $key $corner: '$v' is not a positive number" }
    return $v
}

# max_capacitance of output O of a characterized cell: the largest load at which every
# rise/fall_transition table of every arc of O, at every slew row, is <= MT. The tables are
# piecewise bilinear, so each slew row, linear along the loads, is enough; a row's limit is where
# it first crosses MT. Rounded down to the printed resolution, never beyond CEIL (spec.tcl's
# ceiling) nor the last load. Returns {value why}: the printed value and what limits it.
proc charz::maxcap {ch o mt ceil} {
    set loads [dict get $ch loads]; set slews [dict get $ch slews]
    # candidates {load why}: the axis's end, then each row's crossing; the least limits
    set cands [list [list [lindex $loads end] "last load of the axis"]]
    set a 0
    foreach arc [dict get $ch arcs] {
        if {[dict get $arc out] eq $o} {
            foreach n {rise_transition fall_transition} {
                foreach row [dict get $ch tables $a $n] s $slews {
                    if {[lindex $row 0] > $mt} {
                        fail "[dict get $ch info name] $o: $n of [arcname $arc] at slew $s is [lindex $row 0] ns > max_transition $mt ns already at the first load"
                    }
                    for {set j 1} {$j < [llength $loads]} {incr j} {
                        set r1 [lindex $row $j]
                        if {$r1 <= $mt} continue
                        set r0 [lindex $row [expr {$j - 1}]]
                        set l0 [lindex $loads [expr {$j - 1}]]; set l1 [lindex $loads $j]
                        lappend cands [list [expr {$l0 + ($mt - $r0) * ($l1 - $l0) / ($r1 - $r0)}] "$n of [arcname $arc] at slew $s"]
                        break
                    }
                }
            }
        }
        incr a
    }
    lassign [kuplet::least [lmap c $cands {list [lindex $c 0] $c}]] lim why
    if {$lim < [lindex $loads end]} {
        set res [capres]
        set lim [expr {floor($lim / $res) * $res}]
    }
    if {$ceil < $lim} { set lim $ceil; set why "ceiling of spec.tcl" }
    return [list [num cap $lim] $why]
}

proc charz::cellgroup {cell ch tmpl dmt ceil} {
    variable supplypins
    lassign $tmpl dtmpl ptmpl itmpl
    set info [dict get $ch info]
    set slews [dict get $ch slews]; set loads [dict get $ch loads]
    # leakage per state: the sum over supplypins, the pins the header names
    set leak {}
    dict for {w per} [dict get $ch leak] {
        set p 0.0
        foreach sp $supplypins { set p [expr {$p + [dict get $per $sp]}] }
        lappend leak $w $p
    }
    set sum 0.0; foreach {w p} $leak { set sum [expr {$sum + $p}] }
    set L [list "    cell (\"[dict get $info name]\") \{" \
               "        area : [num area [dict get $ch area]];" \
               "        cell_leakage_power : [num leak [expr {$sum / ([llength $leak] / 2)}]];"]
    foreach {w p} $leak {
        lappend L "        leakage_power () \{" "            value : [num leak $p];" "            when : \"$w\";" "        \}"
    }
    foreach {pg type extra} {VGND primary_ground {related_bias_pin : "VNB";}
                             VNB pwell {physical_connection : "device_layer";}
                             VPB nwell {physical_connection : "device_layer";}
                             VPWR primary_power {related_bias_pin : "VPB";}} {
        lappend L "        pg_pin (\"$pg\") \{" "            pg_type : \"$type\";" "            $extra" \
            "            voltage_name : \"$pg\";" "        \}"
    }
    set ind "                "
    foreach i [dict get $info inputs] {
        lassign [dict get $ch cap $i] cr cf
        lappend L "        pin (\"$i\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [num cap [expr {($cr + $cf) / 2.0}]];" \
            "            rise_capacitance : [num cap $cr];" \
            "            fall_capacitance : [num cap $cf];" \
            "            max_transition : $dmt;" \
            "            related_ground_pin : \"VGND\";" \
            "            related_power_pin : \"VPWR\";"
        foreach ip [dict get $ch inpower] {
            if {[dict get $ip in] ne $i} continue
            lappend L "            internal_power () \{" \
                "                when : \"[dict get $ip when]\";"
            foreach {n k} {rise_power rise fall_power fall} {
                lappend L "$ind$n (\"$itmpl\") \{" \
                    "$ind    index_1(\"[numlist time $slews]\");" \
                    "$ind    values(\"[numlist energy [dict get $ip $k]]\");" \
                    "$ind\}"
            }
            lappend L "            \}"
        }
        lappend L "        \}"
    }
    foreach o [dict get $info outputs] {
        lassign [maxcap $ch $o $dmt $ceil] mc why
        kuplet::log "[dict get $info name] $o: max_capacitance $mc pF ($why)"
        lappend L "        pin (\"$o\") \{" \
            "            direction : \"output\";" \
            "            function : \"([dict get $info function $o])\";" \
            "            max_capacitance : $mc;" \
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
                # one of the two groups of a non-unate input: it holds when the side inputs give its
                # sense (an xor's A: positive_unate when !B, negative_unate when B)
                if {[dict exists $arc when]} { lappend L "                when : \"[dict get $arc when]\";" }
                foreach n {cell_rise cell_fall rise_transition fall_transition} {
                    lappend L [table $ind $n $dtmpl time $slews $loads [dict get $t $n]]
                }
                lappend L "            \}" "            internal_power () \{" \
                    "                related_pin : \"[dict get $arc in]\";"
                # one of the two groups of a non-unate input: its table holds when its sense's does
                if {[dict exists $arc when]} { lappend L "                when : \"[dict get $arc when]\";" }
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

# ---- characterization fragments ----------------------------------------------------------------

# Fragment text: one "key value" Tcl list per line, a plain-text Tcl dict read without eval.
proc charz::char_text {ch} {
    set L {}
    foreach k {kuplet_char cell layout corner area supplypins gmin slews loads info arcs cap leak inpower tables} {
        lappend L [list $k [dict get $ch $k]]
    }
    return [join $L \n]\n
}

# Read and check a fragment for CORNER: a one-line FAIL on a missing, malformed or foreign one.
proc charz::char_read {path corner} {
    if {![file exists $path]} { fail "no fragment $path (run: tclsh tcl/charz.tcl char $corner CELL $path)" }
    if {[catch {kuplet::slurp $path} text]} { fail "cannot read fragment $path" }
    if {[catch {char_check $text $corner} r]} { fail "fragment $path: [lindex [split $r \n] 0]" }
    return $r
}

proc charz::isnums {xs {n -1}} {
    if {[catch {llength $xs} len] || $len == 0 || ($n >= 0 && $len != $n)} { return 0 }
    foreach x $xs { if {![string is double -strict $x]} { return 0 } }
    return 1
}

# Parse fragment text and check everything the writer reads; an error names the first problem.
proc charz::char_check {text corner} {
    variable charversion; variable supplypins; variable gmin
    if {[catch {llength $text} n] || $n % 2} { error "not a Tcl dict" }
    set ch [dict create {*}$text]
    foreach k {kuplet_char cell layout corner area supplypins gmin slews loads info arcs cap leak inpower tables} {
        if {![dict exists $ch $k]} { error "no '$k'" }
    }
    if {![regexp {^[0-9a-f]{16}$} [dict get $ch layout]]} { error "bad layout id '[dict get $ch layout]'" }
    if {[dict get $ch kuplet_char] ne $charversion} { error "format [dict get $ch kuplet_char], this charz.tcl writes $charversion: re-run char" }
    if {[dict get $ch corner] ne $corner} { error "it is a [dict get $ch corner] fragment, not $corner" }
    if {![regexp {^[A-Za-z0-9_]+$} [dict get $ch cell]]} { error "bad cell name '[dict get $ch cell]'" }
    if {[dict get $ch supplypins] ne $supplypins || [dict get $ch gmin] ne $gmin} {
        error "made with supplies '[dict get $ch supplypins]', gmin [dict get $ch gmin] (now '$supplypins', $gmin): re-run char"
    }
    if {![isnums [dict get $ch area] 1] || [dict get $ch area] <= 0} { error "bad area" }
    set slews [dict get $ch slews]; set loads [dict get $ch loads]
    foreach {ax v} [list slews $slews loads $loads] {
        if {![isnums $v] || [llength $v] < 2} { error "bad $ax axis" }
        for {set j 1} {$j < [llength $v]} {incr j} {
            if {[lindex $v $j] <= [lindex $v [expr {$j - 1}]] || [lindex $v 0] <= 0} { error "$ax axis not increasing and positive" }
        }
    }
    set info [dict get $ch info]
    foreach k {name inputs outputs function} { if {![dict exists $info $k]} { error "info has no '$k'" } }
    set inputs [dict get $info inputs]; set outputs [dict get $info outputs]
    foreach o $outputs { if {![dict exists $info function $o]} { error "no function of $o" } }
    set arcs [arcs $info error]
    if {[dict get $ch arcs] ne $arcs} { error "arcs differ from the ones of the functions" }
    set ns [llength $slews]; set nl [llength $loads]
    for {set a 0} {$a < [llength $arcs]} {incr a} {
        foreach n {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            if {![dict exists $ch tables $a $n]} { error "arc $a has no $n table" }
            set m [dict get $ch tables $a $n]
            if {[llength $m] != $ns} { error "arc $a $n: [llength $m] rows for $ns slews" }
            foreach r $m { if {![isnums $r $nl]} { error "arc $a $n: a row is not $nl numbers" } }
        }
    }
    foreach i $inputs { if {![dict exists $ch cap $i] || ![isnums [dict get $ch cap $i] 2]} { error "no input capacitance of $i" } }
    foreach st [states $inputs] {
        set w [when $st]
        if {![dict exists $ch leak $w]} { error "no leakage of state $w" }
        foreach p $supplypins {
            if {![dict exists $ch leak $w $p] || ![isnums [dict get $ch leak $w $p] 1]} { error "no $p leakage of state $w" }
        }
    }
    set want [lmap tg [nonsens $info error] {list [dict get $tg in] [when [dict get $tg side]]}]
    set have {}
    foreach ip [dict get $ch inpower] {
        foreach k {in when rise fall} { if {![dict exists $ip $k]} { error "input energy without '$k'" } }
        foreach k {rise fall} { if {![isnums [dict get $ip $k] $ns]} { error "input energy of [dict get $ip in]: $k is not $ns numbers" } }
        lappend have [list [dict get $ip in] [dict get $ip when]]
    }
    if {$have ne $want} { error "input energies for {$have}, the functions need {$want}" }
    return $ch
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

# (not 'expr ? :', which would turn the text "0.060000" into the number 0.06)
proc charz::lib_unq {t} {
    if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }
    return $t
}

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
    foreach {ty a} {timing related_pin timing timing_sense internal_power related_pin internal_power when leakage_power when} {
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

# Flatten into an ordered list of path -> value: every attribute at its group path. Siblings
# with the same key (which lib_key cannot tell apart) are numbered in their order, "#2", "#3", ...,
# so that none hides another (the two timing groups of a non-unate input differ by timing_sense,
# their internal_power groups by 'when').
proc charz::lib_flat {g {path ""} {key ""}} {
    set p "$path/[expr {$key eq "" ? [lib_key $g] : $key}]"
    set out [list "$p/" ""]   ;# the group itself, so that an empty group is structure too
    foreach av [dict get $g attrs] { lappend out "$p/[lindex $av 0]" [lindex $av 1] }
    set seen [dict create]
    foreach c [dict get $g groups] {
        set k [lib_key $c]
        dict incr seen $k
        set n [dict get $seen $k]
        lappend out {*}[lib_flat $c $p [expr {$n > 1 ? "$k#$n" : $k}]]
    }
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

# ---- Liberty facts for the checks (read from the file only) --------------------------------------

proc charz::lib_groups {g type} {
    set out {}
    foreach c [dict get $g groups] { if {[dict get $c type] eq $type} { lappend out $c } }
    return $out
}
proc charz::lib_name {g} { return [lindex [dict get $g args] 0] }

# Pins, directions and functions of a Liberty cell, as charz::arcs/nonsens read them.
proc charz::lib_cellinfo {c} {
    set info [dict create name [lib_name $c] inputs {} outputs {} function {}]
    foreach p [lib_groups $c pin] {
        set n [lib_name $p]
        switch -- [lib_attr $p direction] {
            input { dict lappend info inputs $n }
            output {
                dict lappend info outputs $n
                set f [lib_attr $p function]
                if {$f eq ""} { fail "[lib_name $c] output $n has no function" }
                dict set info function $n $f
            }
        }
    }
    return $info
}

# The table of a group: {index_1 index_2 matrix var1 var2}; an index the table does not carry
# comes from its template.
proc charz::lib_table {tree tb} {
    set tname [lindex [dict get $tb args] 0]
    set tmpl ""
    foreach kw {lu_table_template power_lut_template} {
        foreach t [lib_groups $tree $kw] { if {[lib_name $t] eq $tname} { set tmpl $t } }
    }
    set out {}
    foreach k {index_1 index_2} {
        set v [numbers [lib_attr $tb $k]]
        if {$v eq "" && $tmpl ne ""} { set v [numbers [lib_attr $tmpl $k]] }
        lappend out $v
    }
    set m {}
    foreach row [lib_attr $tb values] { lappend m [numbers $row] }
    lappend out $m
    foreach k {variable_1 variable_2} { lappend out [expr {$tmpl eq "" ? "" : [lib_attr $tmpl $k]}] }
    return $out
}

# A 'when' that is a conjunction of literals ("!A&B") as a dict pin -> 0|1; "" otherwise.
proc charz::lib_when {w} {
    set out {}
    foreach lit [split [string map {" " ""} $w] "&*"] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $lit -> neg p]} { return "" }
        if {[dict exists $out $p]} { return "" }
        dict set out $p [expr {$neg eq "" ? 1 : 0}]
    }
    return $out
}

# The input internal_power group of PIN whose 'when' is the assignment SIDE, or "".
proc charz::lib_inpower {pin side} {
    foreach ip [lib_groups $pin internal_power] {
        if {[lib_attr $ip related_pin] ne ""} continue
        set w [lib_when [lib_attr $ip when]]
        if {$w ne "" && [lsort -stride 2 $w] eq [lsort -stride 2 $side]} { return $ip }
    }
    return ""
}

# Linear interpolation segment of X on axis XS: {i t}, extrapolating past either end.
proc charz::seg {xs x} {
    set n [llength $xs]
    if {$n < 2} { return {0 0.0} }
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs [expr {$i + 1}]]} { incr i }
    set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i + 1}]]
    return [list $i [expr {($x - $x0) / double($x1 - $x0)}]]
}

# Bilinear value of matrix M (rows = XS, columns = YS) at (X, Y), as an STA tool reads a table.
proc charz::bilin {xs ys m x y} {
    lassign [seg $xs $x] i tx; lassign [seg $ys $y] j ty
    set i1 [expr {min($i + 1, [llength $xs] - 1)}]; set j1 [expr {min($j + 1, [llength $ys] - 1)}]
    set v00 [lindex $m $i $j]; set v01 [lindex $m $i $j1]; set v10 [lindex $m $i1 $j]; set v11 [lindex $m $i1 $j1]
    return [expr {(1 - $tx) * (1 - $ty) * $v00 + (1 - $tx) * $ty * $v01 + $tx * (1 - $ty) * $v10 + $tx * $ty * $v11}]
}
proc charz::lin {xs vs x} {
    lassign [seg $xs $x] i t
    set i1 [expr {min($i + 1, [llength $xs] - 1)}]
    return [expr {(1 - $t) * [lindex $vs $i] + $t * [lindex $vs $i1]}]
}

# Library unit in SI: "1ns" -> 1e-9, "1nW" -> 1e-9.
proc charz::lib_unit {s what} {
    if {![regexp {^\s*([0-9.]+)\s*([fpnumk]?)(s|W)\s*$} $s -> k pre base]} { fail "cannot read $what '$s'" }
    return [expr {$k * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 "" 1.0} $pre]}]
}

# Slew index of a cell: index_1 of its first timing table (input_net_transition).
proc charz::lib_slews {tree c} {
    foreach p [lib_groups $c pin] {
        foreach t [lib_groups $p timing] {
            foreach tb [dict get $t groups] {
                lassign [lib_table $tree $tb] i1 i2 m v1
                if {$v1 eq "total_output_net_capacitance"} { return $i2 }
                return $i1
            }
        }
    }
    return ""
}

proc charz::sameaxis {a b} {
    if {[llength $a] != [llength $b] || [llength $a] == 0} { return 0 }
    foreach x $a y $b { if {abs($x - $y) > 1e-9 + 1e-6 * abs($x)} { return 0 } }
    return 1
}

# ---- limits: max_capacitance against the file's own tables; input internal power present -------

proc charz::cmd_limits {lib} {
    variable slewtol
    set tree [lib_read $lib]
    set tu [lib_unit [lib_attr $tree time_unit] time_unit]
    set tol [expr {$slewtol * 1e-9 / $tu}]
    set dmt [lib_attr $tree default_max_transition]
    set bad {}; set npt 0; set nout 0; set nip 0
    set points {}
    set cells [lib_groups $tree cell]
    if {$cells eq ""} { fail "no cells in $lib" }
    foreach c $cells {
        set cn [lib_name $c]
        set info [lib_cellinfo $c]
        set slews [lib_slews $tree $c]
        # 1. transition tables at max_capacitance, every slew row
        foreach p [lib_groups $c pin] {
            if {[lib_attr $p direction] ne "output"} continue
            set pn [lib_name $p]; incr nout
            set mc [lib_attr $p max_capacitance]
            set mt [lib_attr $p max_transition]
            if {$mt eq ""} { set mt $dmt }
            if {![string is double -strict $mc]} { lappend bad "$cn $pn: no max_capacitance"; continue }
            if {![string is double -strict $mt]} { lappend bad "$cn $pn: no max_transition and no default_max_transition"; continue }
            set ends {}
            set rps [lmap t [lib_groups $p timing] {lib_attr $t related_pin}]
            foreach t [lib_groups $p timing] {
                set rp [lib_attr $t related_pin]
                # a pin with two groups (one per sense of a non-unate input) is named with the sense
                if {[llength [lsearch -all -exact $rps $rp]] > 1} { append rp ", [lib_attr $t timing_sense]" }
                foreach tb [dict get $t groups] {
                    set tn [dict get $tb type]
                    if {$tn ni {rise_transition fall_transition}} continue
                    lassign [lib_table $tree $tb] i1 i2 m v1 v2
                    # rows are slews unless the template says the first variable is the load
                    set swap [expr {$v1 eq "total_output_net_capacitance"}]
                    set srows [expr {$swap ? $i2 : $i1}]
                    lappend ends [lindex [expr {$swap ? $i1 : $i2}] end]
                    foreach s $srows {
                        set v [expr {$swap ? [bilin $i1 $i2 $m $mc $s] : [bilin $i1 $i2 $m $s $mc]}]
                        incr npt
                        lappend points [list [expr {$mt - $v}] "$cn $pn $tn ($rp) slew $s: [format %.5f $v] at max_capacitance $mc, max_transition $mt"]
                        if {$v > $mt + $tol} {
                            lappend bad "$cn $pn $tn ($rp) at slew $s: [format %.5f $v] > max_transition $mt at max_capacitance $mc"
                        }
                    }
                }
            }
            # a max_capacitance past the last load of its tables is not measured: an extrapolation
            # (charz stops it there, and at spec.tcl's ceiling, below the last load)
            set lastload [axis_end $ends]
            if {$lastload ne "" && $mc > $lastload * (1.0 + 1e-6)} {
                lappend bad "$cn $pn: max_capacitance $mc beyond the last load $lastload of its transition tables"
            }
        }
        # 2. input internal power for every toggle that switches no output
        foreach tg [nonsens $info charz::fail] {
            set i [dict get $tg in]; set w [when [dict get $tg side]]
            set pin ""
            foreach p [lib_groups $c pin] { if {[lib_name $p] eq $i} { set pin $p } }
            set ip [lib_inpower $pin [dict get $tg side]]
            if {$ip eq ""} { lappend bad "$cn pin $i: no input internal_power with when \"$w\""; continue }
            foreach n {rise_power fall_power} {
                set tb [lib_groups $ip $n]
                if {[llength $tb] != 1} { lappend bad "$cn pin $i when \"$w\": no $n"; continue }
                lassign [lib_table $tree [lindex $tb 0]] i1 i2 m
                if {![sameaxis $i1 $slews]} { lappend bad "$cn pin $i when \"$w\": $n index_1 ($i1) is not the slew index ($slews)"; continue }
                if {[llength $m] != 1 || ![isnums [lindex $m 0] [llength $slews]]} { lappend bad "$cn pin $i when \"$w\": $n values are not [llength $slews] numbers"; continue }
            }
            incr nip
        }
    }
    foreach b [lrange $bad 0 29] { puts stderr "  $b" }
    if {$bad ne ""} { flow::verdict 0 "[llength $bad] problems, first: [lindex $bad 0]" }
    flow::verdict 1 [format "%d output pins, %d table rows within max_transition + %g ns at max_capacitance (closest: %s); %d input internal_power groups present" \
        $nout $npt $tol [closest $points] $nip]
}

# The text of the row of POINTS, each {margin text} (max_transition minus a table's value at
# max_capacitance), closest to max_transition: the least margin, the first of equals.
proc charz::closest {points} { return [kuplet::least $points] }

# Where the shortest of a pin's transition tables ends: the least of the last loads ENDS.
proc charz::axis_end {ends} { return [kuplet::least [lmap l $ends {list $l $l}]] }

# ---- area: every cell's Liberty area against its LEF and GDS views ---------------------------------
# The area a Liberty states of a cell is what synthesis and every area report of a design read, so
# it must be the layout's as the other views record it: the SIZE of the cell's LEF view
# (views/lef/NAME.lef, read by lefcheck::read_lef) and the areaid.standardc (81/4) box of its GDS
# view (views/gds/NAME.gds, structure NAME, read by tcl/gds.tcl), neither of them what the
# characterizer read (charz::cellarea: the .mag's FIXED_BBOX). The LEF and the GDS agree in width
# and height to the nm, and the Liberty's area is their product to within half a unit of the last
# digit the writer prints (fmt area). LIB holds every cell of the library and no other.

# The most the Liberty's area may differ from the layout's, in nm^2: half a unit of the last digit
# of the writer's format (%.4f: 0.00005 um^2).
proc charz::area_tol_nm2 {} {
    variable fmt
    if {![regexp {^%\.(\d+)f$} [dict get $fmt area] -> d]} { kuplet::die "charz: area format [dict get $fmt area] is not %.Nf" }
    return [expr {0.5 * 10.0 ** (6 - $d)}]
}

# The failures of one Liberty cell group C against its views: {} when its area is the layout's.
# Each note line (ok or not) is added to the report.
proc charz::area_judge {c} {
    set name [lib_name $c]
    set areas {}
    foreach av [dict get $c attrs] { if {[lindex $av 0] eq "area"} { lappend areas [lindex $av 1] } }
    if {[llength $areas] != 1} { return [list "$name: [llength $areas] area attributes, not one"] }
    set a [lindex $areas 0]
    if {![string is double -strict $a]} { return [list "$name: area '$a' is not a number"] }
    if {[catch {lefcheck::read_lef [flow::views lef $name.lef] $name} lef]} { return [list "$name: $lef"] }
    if {[catch {gds::boundary [flow::views gds $name.gds] $name 81 4} box]} { return [list "$name: $box"] }
    lassign $box x1 y1 x2 y2
    set lw [dict get $lef w]; set lh [dict get $lef h]
    set gw [expr {$x2 - $x1}]; set gh [expr {$y2 - $y1}]
    set d [expr {$a * 1e6 - $lw * $lh}]
    set what [format "%s: Liberty %s um2; LEF SIZE %s x %s = %.6f um2; GDS areaid.standardc (81/4) %s x %s" \
        $name $a [lefcheck::um $lw] [lefcheck::um $lh] [expr {$lw * $lh / 1e6}] [lefcheck::um $gw] [lefcheck::um $gh]]
    flow::note $what
    set bad {}
    if {$gw != $lw || $gh != $lh} { lappend bad "$name: GDS areaid.standardc box [lefcheck::um $gw] x [lefcheck::um $gh] um, LEF SIZE [lefcheck::um $lw] x [lefcheck::um $lh] um" }
    if {abs($d) > [area_tol_nm2]} { lappend bad [format "%s: Liberty area %s um2, the layout's %.6f um2 (LEF SIZE, GDS box; %+.6f um2)" $name $a [expr {$lw * $lh / 1e6}] [expr {$d / 1e6}]] }
    return $bad
}

proc charz::cmd_area {lib} {
    set tree [lib_read $lib]
    set want [lmap c [kuplet::cells] {flow::name $c}]
    set bad {}; set have {}; set areas {}
    foreach c [lib_groups $tree cell] {
        set name [lib_name $c]
        if {$name in $have} { lappend bad "$name: two cell groups"; continue }
        lappend have $name
        lappend areas "$name [lib_attr $c area]"
        if {$name ni $want} { lappend bad "$name: not a cell of the library ([join $want {, }])"; continue }
        lappend bad {*}[area_judge $c]
    }
    foreach name $want { if {$name ni $have} { lappend bad "$name: no cell group" } }
    foreach b $bad { flow::note "BAD $b" }
    if {[llength $bad]} { flow::verdict 0 "[llength $bad] problem(s) of the area against the layout, first: [lindex $bad 0]" }
    flow::verdict 1 [format "%d cells, each Liberty area the LEF SIZE product and the GDS areaid.standardc box (within %g um2): %s" \
        [llength $have] [expr {[area_tol_nm2] / 1e6}] [join $areas {, }]]
}

# ---- leakcheck: an own DC deck against the leakage the header says ----------------------------

proc charz::cmd_leakcheck {corner lib cell} {
    set c [spice::corner $corner]
    set vdd [dict get $c vdd]
    set info [kuplet::cellinfo $cell]
    set rc [rcnet $cell]
    if {![file readable $lib]} { fail "cannot read Liberty file $lib" }
    set text [kuplet::slurp $lib]
    set tree [lib_read $lib]
    # what the header says: "Leakage: DC <pin>[+<pin>...] current x VDD ... (gmin <g> S)"
    if {![regexp -line {Leakage:\s*DC\s+\(?([A-Za-z0-9_]+(?:\s*\+\s*[A-Za-z0-9_]+)*)\)?\s+current x VDD.*$} $text line pins]} {
        fail "[file tail $lib]: the header states no 'Leakage: DC <pins> current x VDD'"
    }
    set pins [split [string map {" " ""} $pins] +]
    if {![regexp {gmin\s+([-+0-9.eE]+)\s*S} $line -> g] || ![string is double -strict $g]} {
        fail "[file tail $lib]: the leakage sentence states no gmin"
    }
    # the cell's supplies at VDD each get their own source; grounds are 0
    set vsup {}
    foreach p [dict get $info supplies] { if {$p ni {VGND VNB}} { lappend vsup $p } }
    foreach p $pins { if {$p ni $vsup} { fail "the header names $p, which is not a supply pin at VDD of $cell ($vsup)" } }
    if {abs([lib_attr $tree nom_voltage] - $vdd) > 1e-6} { fail "[file tail $lib] is for [lib_attr $tree nom_voltage] V, corner $corner is $vdd V" }
    set lu [expr {[lib_unit [lib_attr $tree leakage_power_unit] leakage_power_unit] / 1e-9}]
    set lc ""
    foreach x [lib_groups $tree cell] { if {[lib_name $x] eq [dict get $info name]} { set lc $x } }
    if {$lc eq ""} { fail "[file tail $lib] has no cell [dict get $info name]" }
    set libleak {}
    foreach lp [lib_groups $lc leakage_power] { dict set libleak [lib_attr $lp when] [expr {[lib_attr $lp value] * $lu}] }
    # the deck: DC only
    set L [list [spice::header $corner] ".include $rc"]
    foreach p $vsup { lappend L "vs_[string tolower $p] s_[string tolower $p] 0 dc $vdd" }
    set conn {}
    foreach p [dict get $info ports] {
        if {$p in $vsup} { lappend conn s_[string tolower $p] } elseif {$p in {VGND VNB}} { lappend conn 0 } else { lappend conn in_[string tolower $p] }
    }
    foreach i [dict get $info inputs] { lappend L "vi_[string tolower $i] in_[string tolower $i] 0 dc 0" }
    foreach o [dict get $info outputs] { lappend L "co_[string tolower $o] in_[string tolower $o] 0 1f" }
    lappend L "x1 $conn [dict get $info name]" .control "option gmin=$g"
    set sts [states [dict get $info inputs]]
    set k 0
    foreach st $sts {
        foreach {p b} $st { lappend L "alter vi_[string tolower $p] dc = [expr {$b * $vdd}]" }
        lappend L op
        set e {}
        foreach p $vsup { lappend L "let i_$k\_[string tolower $p] = vs_[string tolower $p]#branch"; lappend e "\$&i_$k\_[string tolower $p]" }
        lappend L "echo \"LK $k [join $e { }]\""
        incr k
    }
    lappend L "echo DONE" .endc .end
    kuplet::log "leakcheck $cell $corner: header sums ([join $pins +]) at gmin $g; DC deck with [join $vsup { and }] on separate sources"
    set log [ngspice [join $L \n]\n [file join $charz::scratch leakcheck_$corner] $cell]
    set ok 1; set devs {}; set n 0
    set k 0
    foreach st $sts {
        set w [when $st]
        if {![regexp -line "^LK $k (.*)$" $log -> cur] || ![isnums $cur [llength $vsup]]} { fail "state $w: no DC currents in the log" }
        set sum 0.0; set split {}
        foreach p $vsup i $cur {
            set pw [expr {-$i * $vdd * 1e9}]
            lappend split [format "%s %.7f" $p $pw]
            if {$p in $pins} { set sum [expr {$sum + $pw}] }
        }
        if {![dict exists $libleak $w]} { set ok 0; puts stderr "  $w: no leakage_power in [file tail $lib]"; incr k; continue }
        set lv [dict get $libleak $w]
        set d [expr {$sum == 0 ? ($lv == 0 ? 0.0 : 1e9) : ($lv - $sum) / abs($sum)}]
        set good [expr {abs($d) <= 0.02}]
        if {!$good} { set ok 0 }
        lappend devs $d
        puts stderr [format "  %-6s DC nW: %s; header's (%s) %.7f; Liberty %.7f; %+.2f %% %s" $w [join $split {, }] \
                         [join $pins +] $sum $lv [expr {100 * $d}] [expr {$good ? "ok" : "OFF BY MORE THAN 2 %"}]]
        incr n; incr k
    }
    set worst [worst_dev $devs]
    if {$worst eq ""} { set worst 0.0 }
    flow::verdict $ok [format "%s: %d states, Liberty leakage vs DC (%s) x VDD at gmin %s: worst %+.2f %% (2 %% allowed)" \
        $corner $n [join $pins +] $g [expr {100 * $worst}]]
}

# The deviation of DEVS (relative, signed) farthest from zero, the first of equals.
proc charz::worst_dev {devs} { return [kuplet::greatest [lmap d $devs {list [expr {abs($d)}] $d}]] }

# ---- subcommands ------------------------------------------------------------------------------

# Liberty text of fragments (an ordered dict cell -> fragment); any slip of the writer is a
# one-line FAIL, and the file is written whole or not at all.
proc charz::write_lib {corner out chars} {
    if {[catch {liberty $corner $chars} text]} { fail "writing [file tail $out]: [lindex [split $text \n] 0]" }
    kuplet::write_atomic $out $text
}

# One cell, one corner: the one ngspice session, then the fragment (without the run time, so a
# rerun with the same results writes the same bytes).
proc charz::cmd_char {corner cell out} {
    spice::corner $corner
    kuplet::cell_dir $cell
    set ch [characterize $cell $corner]
    set secs [dict get $ch secs]
    set text [char_text $ch]
    # what assemble will read must pass its own checks
    if {[catch {char_check $text $corner} err]} { fail "fragment of $cell does not pass its own check: $err" }
    kuplet::write_atomic $out $text
    flow::verdict 1 [format "%s: %s %s, %d arcs, %d input energies, simulated in %.1fs" [file tail $out] \
        $cell $corner [llength [dict get $ch arcs]] [llength [dict get $ch inpower]] $secs]
}

proc charz::cmd_assemble {corner out args} {
    spice::corner $corner
    if {[llength $args] == 0} { kuplet::die "usage: charz.tcl assemble CORNER OUT.lib CHAR..." }
    set chars [dict create]
    foreach f $args {
        set ch [char_read $f $corner]
        set cell [dict get $ch cell]
        if {[dict exists $chars $cell]} { fail "cell $cell given twice ($f)" }
        dict set chars $cell $ch
    }
    write_lib $corner $out $chars
    flow::verdict 1 "[file tail $out]: [llength $args] cells from fragments ([join [dict keys $chars] {, }])"
}

# All cells in one run: the same fragments (through their text, as assemble reads them) and the
# same writer.
proc charz::cmd_lib {corner out args} {
    spice::corner $corner
    if {[llength $args] == 0} { kuplet::die "usage: charz.tcl lib CORNER OUT.lib CELL..." }
    set chars [dict create]
    set detail {}
    foreach cell $args {
        kuplet::cell_dir $cell
        if {[dict exists $chars $cell]} { kuplet::die "cell $cell given twice" }
        set ch [characterize $cell $corner]
        lappend detail [format "%s %.1fs" $cell [dict get $ch secs]]
        if {[catch {char_check [char_text $ch] $corner} ch]} { fail "characterization of $cell does not pass the fragment check: $ch" }
        dict set chars $cell $ch
    }
    write_lib $corner $out $chars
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
# A non-unate input's two timing groups (one per sense) become two state-dependent paths, as in
# hd's own models (mux2_1: "if ((!A0&A1)) (S +=> X)", "if ((A0&!A1)) (S -=> X)"): each path
# carries its own group's delays under its sense's condition, read from the Liberty's function
# (charz::arcs), so a simulator with specify (iverilog -gspecify) delays each S edge by the
# group that describes it. Two unconditional paths S => X would be the same path twice (IEEE
# 1364 allows a path more than once only under different conditions), and one path with the
# larger delays would be wrong for the other sense.
proc charz::verilog_text {lib} {
    variable vref
    set tree [lib_read $lib]
    set arcs [lib_arcs $tree]
    # conditions of the sense-split groups: {cell out in sense} -> Liberty expression
    set conds [dict create]
    foreach c [lib_groups $tree cell] {
        foreach arc [arcs [lib_cellinfo $c] charz::fail] {
            if {[dict exists $arc when]} {
                dict set conds [list [lib_name $c] [dict get $arc out] [dict get $arc in] [dict get $arc sense]] [dict get $arc when]
            }
        }
    }
    set L [list "// kuplet.v -- Verilog models of the Kuplet cells, written by tcl/charz.tcl from [file tail $lib]." \
               "// Specify delays: single (typical) values, rise and fall, in ns, read from the Liberty" \
               "// cell_rise/cell_fall tables at index_1\[[lindex $vref 0]\] x index_2\[[lindex $vref 1]\] (0-based; middle slew, middle load)."]
    if {[dict size $conds]} {
        lappend L "// A non-unate input has one path per sense (its two timing groups), each under the condition of" \
                  "// its sense, as hd's models write them."
    }
    lappend L "`timescale 1ns / 1ps" ""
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
            if {![dict exists {positive_unate + negative_unate - non_unate ""} $sense]} { fail "$name $i->$o: timing_sense '$sense'" }
            set pol [dict get {positive_unate + negative_unate - non_unate ""} $sense]
            set d {}
            foreach t {cell_rise cell_fall} {
                if {![dict exists $tabs $t]} { fail "$name $i->$o has no $t table" }
                lappend d [format %.5f [lindex [dict get $tabs $t] 2 {*}$vref]]
            }
            set cond ""
            if {[dict exists $conds [list $cn $o $i $sense]]} {
                set cond "if (([string map {* & + |} [dict get $conds [list $cn $o $i $sense]]])) "
            }
            lappend L "        ${cond}($i ${pol}=> $o) = ([join $d {, }]);"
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
    # -gspecify: the specify paths elaborated too (their pins, conditions and polarities)
    foreach def {{} {-DUSE_POWER_PINS}} {
        foreach sp {{} -gspecify} {
            if {[catch {exec iverilog -g2012 {*}$sp {*}$def -o [file join $dir check.vvp] $tmp 2>@1} msg]} {
                fail "iverilog -g2012 $sp $def: [lindex [split $msg \n] 0]"
            }
        }
    }
    kuplet::write_atomic $out $text
    flow::verdict 1 "[file tail $out]: $ncell modules, iverilog -g2012 ok with and without USE_POWER_PINS, with and without -gspecify"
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
# the table value must agree within 5 % or 2 ps, for cell_rise and cell_fall. A cell with a
# non-unate input has its first such input's two groups (one per sense, on the first output that
# has them) re-simulated too, in the same run, each at its own sense's assignment: a writer that
# gave one sense's tables to the other group fails here.
proc charz::cmd_arccheck {corner lib cell} {
    variable checkpt; variable tdiv
    spice::corner $corner
    set info [kuplet::cellinfo $cell]
    rcnet $cell
    set tree [lib_read $lib]
    set mine [lsearch -all -inline -index 0 [lib_arcs $tree] [dict get $info name]]
    if {$mine eq ""} { fail "$lib has no timing arc of [dict get $info name]" }
    set fa [arcs $info]
    # the Liberty groups to check: the first one, then both groups of the first split pair
    set picks [list [lindex $mine 0]]
    foreach x $fa {
        if {![dict exists $x when]} continue
        foreach g $mine {
            lassign $g - o i sense
            if {$o eq [dict get $x out] && $i eq [dict get $x in] && $g ni $picks} { lappend picks $g }
        }
        break
    }
    # each group's arc: the one of its pins (and, for a split pair, of its sense)
    set sim {}
    foreach g $picks {
        lassign $g - o i sense tabs
        set arc ""
        foreach x $fa {
            if {[dict get $x in] ne $i || [dict get $x out] ne $o} continue
            if {[dict exists $x when] && [dict get $x sense] ne $sense} continue
            set arc $x
        }
        if {$arc eq ""} {
            fail "$i->$o[expr {$sense ne "" ? " ($sense)" : ""}] is not an arc of the function of $o"
        }
        lappend sim [list $arc $tabs]
    }
    lassign [dict get [lindex $sim 0 1] cell_rise] i1 i2 m
    lassign $checkpt si li
    set s [lindex $i1 $si]; set c [lindex $i2 $li]
    set vdd [dict get [spice::corner $corner] vdd]
    set sarcs [lmap x $sim {lindex $x 0}]
    kuplet::log "arccheck $cell $corner: [join [lmap x $sarcs {arcname $x}] {, }] at slew $s ns, load $c pF (index $si,$li)"
    set log [ngspice [deck $cell $corner $sarcs [list $s] [list $c] 0 [expr {4 * $tdiv}]] \
                 [file join $charz::scratch arccheck_$corner] $cell]
    set res [parse $log $vdd $sarcs]
    set ok 1; set detail {}
    set a 0
    foreach x $sim {
        lassign $x arc tabs
        set d {}
        lassign [dict get $res pt [list $a $s $c]] d1 d2
        set sv [dict create cell_rise [expr {1e9 * ([dict get $arc rises] ? $d1 : $d2)}] \
                           cell_fall [expr {1e9 * ([dict get $arc rises] ? $d2 : $d1)}]]
        foreach t {cell_rise cell_fall} {
            lassign [dict get $tabs $t] t1 t2
            if {[lindex $t1 $si] != $s || [lindex $t2 $li] != $c} {
                set ok 0; lappend d "$t: index ([lindex $t1 $si], [lindex $t2 $li]) is not ($s, $c)"; continue
            }
            set tab [lindex [dict get $tabs $t] 2 $si $li]
            set v [dict get $sv $t]
            set good [expr {abs($v - $tab) <= max(0.05 * abs($tab), 0.002)}]
            if {!$good} { set ok 0 }
            puts stderr [format "  %s %s: table %.5f ns, simulated %.5f ns, %+.2f %% %s" $t [arcname $arc] $tab $v \
                             [expr {100.0 * ($v - $tab) / $tab}] [expr {$good ? "ok" : "OUT OF TOLERANCE"}]]
            lappend d [format "%s table %.5f sim %.5f ns" $t $tab $v]
        }
        lappend detail "[arcname $arc][expr {$a == 0 ? " @($s ns, $c pF)" : ""}]: [join $d {; }]"
        incr a
    }
    flow::verdict $ok "$corner [join $detail {; }]"
}

# Rows of OpenSTA's report_check_types text: list of {section pin limit value slack status}.
proc charz::sta_checkrows {text} {
    set out {}; set sec ""
    foreach line [split $text \n] {
        set l [string trim $line]
        if {[regexp {^(max|min) (slew|capacitance|fanout)$} $l]} { set sec $l; continue }
        if {[regexp {^(\S+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+\((MET|VIOLATED)\)$} $l -> pin lim val slack st]} {
            lappend out [list $sec $pin $lim $val $slack $st]
        }
    }
    return $out
}

# Run an OpenSTA script; returns its log split at "CHECK <tag>" markers (dict tag -> text).
# An error, or a warning while reading the Liberty, is a FAIL.
proc charz::sta_run {dir tag lines} {
    set f [file join $dir $tag.tcl]
    kuplet::write_atomic $f [join [concat $lines [list "puts \"CHECK end\"" exit]] \n]\n
    catch {exec sta -no_init -no_splash -exit $f >& [file join $dir $tag.log]}
    set log [kuplet::slurp [file join $dir $tag.log]]
    if {[regexp -line {^(Error|.*\mError:).*$} $log m]} { fail "sta ($tag): $m" }
    if {[regexp -line {^Warning:?.*$} $log m]} { fail "sta ($tag): $m" }
    if {![regexp -line {^CHECK end$} $log]} { fail "sta ($tag) stopped before the end (see [file join $dir $tag.log])" }
    set parts {}; set cur ""
    foreach line [split $log \n] {
        if {[regexp {^CHECK (.+)$} $line -> t]} { set cur $t; dict set parts $cur ""; continue }
        if {$cur ne ""} { dict append parts $cur "$line\n" }
    }
    return $parts
}

# OpenSTA: a generated netlist with every cell of the typical corner's library between ports.
#  1. paths: every corner given in one session (each file's library is kuplet__<libname> of spec.tcl), a virtual clock; a path through every cell output.
#  2. per corner, one session with that corner's library only (OpenSTA 3.1 reports zero power
#     for every scene after the first one reported in a session):
#     limits: each output's load = its max_capacitance, each input's transition = its
#     max_transition; report_check_types -max_slew -max_capacitance must list every output
#     with no violation; control: loads at overload x max_capacitance must be flagged on every
#     output (else the check is blind);
#     power: one extra instance per toggle that switches no output (charz::nonsens of the
#     Liberty's functions), the input toggling at 'density' with duty 0.5, the others held at the
#     'when' values; the instance's internal power must be non-zero and within pwrtol of
#     (rise_power + fall_power)/2 x density from the Liberty, at the middle slew of the index.
proc charz::cmd_sta {args} {
    variable overload; variable pwrtol; variable density; variable vref
    set dir [file join $charz::scratch sta]; file mkdir $dir
    # each file's corner is the one of spec.tcl whose Liberty it is (library kuplet__<libname>)
    set trees [dict create]; set files [dict create]
    foreach f $args {
        set tree [lib_read $f]
        set corner ""
        foreach c [kuplet::corners] { if {[lib_name $tree] eq [kuplet::libname $c]} { set corner $c } }
        if {$corner eq ""} { fail "[file tail $f]: library [lib_name $tree] is the Liberty of no corner of spec.tcl ([join [lmap c [kuplet::corners] {kuplet::libname $c}] {, }])" }
        if {[dict exists $files $corner]} { fail "two Liberty files of corner $corner" }
        dict set trees $corner $tree; dict set files $corner [file normalize $f]
    }
    set corners [dict keys $files]
    if {![llength $corners]} { fail "usage: sta LIB.lib..." }
    # the cells and their pins are read from the typical corner's file (else the first)
    set tt [expr {[dict exists $files [kuplet::corners typical]] ? [kuplet::corners typical] : [lindex $corners 0]}]
    set ports {}; set body {}; set through {}; set cells {}; set powerrows {}
    set k 0
    foreach c [lib_groups [dict get $trees $tt] cell] {
        set name [lib_name $c]
        set info [lib_cellinfo $c]
        # a Kuplet cell, with the pins its cell.tcl declares
        set ci [kuplet::cellinfo [cellof $name]]
        foreach io {inputs outputs} {
            if {[lsort [dict get $info $io]] ne [lsort [dict get $ci $io]]} {
                fail "$name in [file tail [dict get $files $tt]]: $io [dict get $info $io], cell.tcl says [dict get $ci $io]"
            }
        }
        set tgs [nonsens $info charz::fail]
        set insts [list u$k]
        for {set j 0} {$j < [llength $tgs]} {incr j} { lappend insts p${k}_$j }
        foreach u $insts {
            set conn {}
            foreach p [concat [dict get $info inputs] [dict get $info outputs]] {
                lappend ports [expr {$p in [dict get $info inputs] ? "input" : "output"}] ${u}_$p
                lappend conn ".${p}(${u}_$p)"
            }
            lappend body "    $name $u ([join $conn {, }]);"
        }
        foreach o [dict get $info outputs] { lappend through u$k/$o }
        lappend cells [dict create k $k name $name info $info toggles $tgs]
        incr k
    }
    if {$k == 0} { fail "no cells in [dict get $files $tt]" }
    set decl [lmap {d p} $ports {string cat "    $d $p"}]
    kuplet::write_atomic [file join $dir top.v] "module charz_top (\n[join $decl ,\n]\n);\n[join $body \n]\nendmodule\n"
    set head [list "read_verilog [file join $dir top.v]" "link_design charz_top" \
                  "create_clock -name vclk -period 10" \
                  "set_input_delay 0.1 -clock vclk \[all_inputs\]" \
                  "set_output_delay 0.1 -clock vclk \[all_outputs\]"]

    # 1. paths
    set pslew 0.15; set pload 0.01
    set S [list "define_corners $corners" {*}[lmap c $corners {string cat "read_liberty -corner $c " [dict get $files $c]}] {*}$head \
               "set_input_transition $pslew \[all_inputs\]" "set_load $pload \[all_outputs\]"]
    # the two groups of a non-unate input (one per sense): each edge pair they describe, as a
    # path from that input edge through that output edge; OpenSTA must time it by the group of
    # its sense (positive: rise->rise cell_rise, fall->fall cell_fall; negative: rise->fall
    # cell_fall, fall->rise cell_rise), at this script's input transition and load
    set splits {}
    foreach cell $cells {
        set k [dict get $cell k]
        set c ""
        foreach x [lib_groups [dict get $trees $tt] cell] { if {[lib_name $x] eq [dict get $cell name]} { set c $x } }
        foreach p [lib_groups $c pin] {
            set rps [lmap t [lib_groups $p timing] {lib_attr $t related_pin}]
            foreach t [lib_groups $p timing] {
                set i [lib_attr $t related_pin]; set sense [lib_attr $t timing_sense]
                if {[llength [lsearch -all -exact $rps $i]] < 2} continue
                set edges [dict get {positive_unate {rise rise cell_rise fall fall cell_fall} negative_unate {rise fall cell_fall fall rise cell_rise}} $sense]
                foreach {fe te tab} $edges {
                    lappend splits [list $k [dict get $cell name] [lib_name $p] $i $sense $fe $te $tab]
                }
            }
        }
    }
    foreach corner $corners {
        foreach p $through {
            lappend S "puts \"CHECK $corner $p\"" "report_checks -corner $corner -through $p -format full -digits 4"
        }
        foreach sp $splits {
            lassign $sp k - o i - fe te
            lappend S "puts \"CHECK $corner split [join $sp { }]\"" \
                "report_checks -corner $corner -${fe}_from \[get_ports u${k}_$i\] -${te}_through \[get_pins u$k/$o\] -format full -digits 4"
        }
    }
    set parts [sta_run $dir paths $S]
    set ok 1; set detail {}
    set npath 0
    foreach corner $corners {
        set d {}
        foreach p $through {
            set inst [lindex [split $p /] 0]; set pin [lindex [split $p /] 1]
            set rep [expr {[dict exists $parts "$corner $p"] ? [dict get $parts "$corner $p"] : ""}]
            if {![regexp -line "^\\s*(\[-0-9.\]+)\\s+(\[-0-9.\]+) \[\\^v\] $inst/$pin \\(" $rep -> incr at]
                || ![regexp -line {^\s*([-0-9.]+)\s+slack} $rep -> slack]} {
                set ok 0; lappend detail "$corner: no path through $p"; continue
            }
            puts stderr "  sta $corner: path through $p, cell delay $incr ns, slack $slack ns"
            lappend d "$p +${incr}"; incr npath
        }
        lappend detail "$corner paths [join $d {, }] ns"
        set d {}
        foreach sp $splits {
            lassign $sp k name o i sense fe te tab
            set what "$i [expr {$fe eq "rise" ? "^" : "v"}] -> $o [expr {$te eq "rise" ? "^" : "v"}]"
            set rep [expr {[dict exists $parts "$corner split $sp"] ? [dict get $parts "$corner split $sp"] : ""}]
            set mark [expr {$te eq "rise" ? "\\^" : "v"}]
            if {![regexp -line "^\\s*(\[-0-9.\]+)\\s+(\[-0-9.\]+) $mark u$k/$o \\(" $rep -> incr at]} {
                set ok 0; lappend d "no path $what"; continue
            }
            # the table OpenSTA must have used: the group of this sense in this corner's file
            set want ""
            foreach x [lib_groups [dict get $trees $corner] cell] {
                if {[lib_name $x] ne $name} continue
                foreach p [lib_groups $x pin] {
                    if {[lib_name $p] ne $o} continue
                    foreach t [lib_groups $p timing] {
                        if {[lib_attr $t related_pin] ne $i || [lib_attr $t timing_sense] ne $sense} continue
                        foreach tb [lib_groups $t $tab] {
                            lassign [lib_table [dict get $trees $corner] $tb] i1 i2 m
                            set want [bilin $i1 $i2 $m $pslew $pload]
                        }
                    }
                }
            }
            if {$want eq ""} { set ok 0; lappend d "$what: no $sense $tab table"; continue }
            set good [expr {abs($incr - $want) <= max(0.005 * abs($want), 0.0002)}]
            if {!$good} { set ok 0 }
            puts stderr [format "  sta %s: %s %s: cell delay %s ns, %s %s at (%g ns, %g pF) %.4f ns %s" $name $corner $what $incr \
                             $sense $tab $pslew $pload $want [expr {$good ? "ok" : "WRONG GROUP OR VALUE"}]]
            lappend d [format "%s %s (%s %.4f)" $what $incr [string range $sense 0 2] $want]
        }
        if {$d ne ""} { lappend detail "$corner non-unate edges [join $d {, }] ns" }
    }

    # 2. limits with a control, and input internal power, one session per corner
    foreach corner $corners {
        set tree [dict get $trees $corner]
        set dmt [lib_attr $tree default_max_transition]
        set tu [lib_unit [lib_attr $tree time_unit] time_unit]
        lassign [lib_attr $tree capacitive_load_unit] cu cn
        set cu [expr {$cu * [dict get {pf 1e-12 ff 1e-15} [string tolower $cn]]}]
        if {[lib_attr $tree voltage_unit] ne "1V"} { fail "$corner: voltage_unit [lib_attr $tree voltage_unit], expected 1V" }
        set S [list "read_liberty [dict get $files $corner]" {*}$head]
        set over {}; set outs {}; set expect {}; set mcs {}
        foreach cell $cells {
            set k [dict get $cell k]; set name [dict get $cell name]; set toggles [dict get $cell toggles]
            set c ""
            foreach x [lib_groups $tree cell] { if {[lib_name $x] eq $name} { set c $x } }
            if {$c eq ""} { fail "$corner library has no cell $name" }
            set s [lindex [lib_slews $tree $c] [lindex $vref 0]]
            foreach p [lib_groups $c pin] {
                set pn [lib_name $p]
                switch -- [lib_attr $p direction] {
                    input {
                        set mt [lib_attr $p max_transition]
                        if {$mt eq ""} { set mt $dmt }
                        if {![string is double -strict $mt]} { fail "$corner $name $pn: no max_transition" }
                        lappend S "set_input_transition $mt \[get_ports u${k}_$pn\]"
                        for {set j 0} {$j < [llength $toggles]} {incr j} { lappend S "set_input_transition $s \[get_ports p${k}_${j}_$pn\]" }
                    }
                    output {
                        set mc [lib_attr $p max_capacitance]
                        if {![string is double -strict $mc]} { fail "$corner $name $pn: no max_capacitance" }
                        lappend S "set_load $mc \[get_ports u${k}_$pn\]"
                        lappend over "set_load [expr {$overload * $mc}] \[get_ports u${k}_$pn\]"
                        lappend outs u$k/$pn
                        lappend mcs "$pn $mc"
                    }
                }
            }
            set j 0
            foreach tg $toggles {
                set i [dict get $tg in]; set side [dict get $tg side]
                lappend S "set_power_activity -input_ports \[get_ports p${k}_${j}_$i\] -density $density -duty 0.5"
                foreach {sp b} $side { lappend S "set_power_activity -input_ports \[get_ports p${k}_${j}_$sp\] -density 0 -duty $b" }
                # expected: (rise + fall)/2 at slew s x density, from the input pin's group with this 'when'
                set pin ""
                foreach p [lib_groups $c pin] { if {[lib_name $p] eq $i} { set pin $p } }
                set ip [lib_inpower $pin $side]
                set e ""
                if {$ip ne ""} {
                    set e 0.0
                    foreach n {rise_power fall_power} {
                        set tb [lib_groups $ip $n]
                        if {[llength $tb] != 1} { set e ""; break }
                        lassign [lib_table $tree [lindex $tb 0]] i1 - m
                        set e [expr {$e + [lin $i1 [lindex $m 0] $s] / 2.0}]
                    }
                }
                set w [expr {$e eq "" ? "" : $e * $cu * $density / $tu}]
                lappend expect p${k}_$j [list "$name $i when [when $side]" $w]
                incr j
            }
        }
        lappend S "puts \"CHECK all\"" "report_check_types -max_slew -max_capacitance -max_count 100000 -digits 6" \
                  "puts \"CHECK violators\"" "report_check_types -max_slew -max_capacitance -violators -max_count 100000 -digits 6" \
                  {*}$over \
                  "puts \"CHECK control\"" "report_check_types -max_slew -max_capacitance -violators -max_count 100000 -digits 6"
        if {$expect ne ""} {
            lappend S "puts \"CHECK power\"" "report_power -instances \[get_cells {[dict keys $expect]}\] -digits 8"
        }
        set parts [sta_run $dir limits_$corner $S]
        # limits: the -violators report must be empty; the full listing must name every output
        # under both checks (else they were not checked) with a slack >= 0 as printed (at
        # exactly max_capacitance OpenSTA's own float rounding can label a 0.000000 slack
        # VIOLATED; its -violators report, which ignores less than 1 fF, does not list it)
        set all [sta_checkrows [dict get $parts all]]
        set d {}
        foreach o $outs {
            foreach sec {{max slew} {max capacitance}} {
                if {[lsearch -exact [lmap x $all {expr {[lindex $x 0] eq $sec ? [lindex $x 1] : ""}}] $o] < 0} {
                    set ok 0; lappend d "$o not in the $sec check"
                }
            }
        }
        foreach x $all {
            if {[lindex $x 4] < 0} { set ok 0; lappend d "[lindex $x 1] [lindex $x 0] [lindex $x 3] > [lindex $x 2]" }
        }
        set vio [sta_checkrows [dict get $parts violators]]
        foreach x $vio { set ok 0; lappend d "violator [lindex $x 1] [lindex $x 0] [lindex $x 3] > [lindex $x 2]" }
        if {$vio eq "" && [string match *VIOLATED* [dict get $parts violators]]} { set ok 0; lappend d "unparsed violation in the -violators report" }
        set d [lsort -unique $d]
        if {$d eq ""} { set d [list "limits met at max_capacitance ([join [lsort -unique $mcs] {, }] pF)"] }
        # control: at overload x max_capacitance the same -violators report must flag every output
        set ctl [sta_checkrows [dict get $parts control]]
        set nflag 0; set how {}
        foreach o $outs {
            set secs [lmap x $ctl {expr {[lindex $x 1] eq $o && [lindex $x 5] eq "VIOLATED" ? [lindex $x 0] : [continue]}}]
            if {$secs ne ""} { incr nflag; lappend how "[lindex [split $o /] 1] ([join [lsort -unique $secs] {, }])" }
        }
        if {$nflag != [llength $outs]} {
            set ok 0; lappend d "control: loads at ${overload}x max_capacitance flagged on $nflag of [llength $outs] outputs (blind check)"
        } else {
            lappend d "control at ${overload}x flags [join $how {, }]"
        }
        # power
        set prow {}
        if {$expect ne ""} {
            foreach line [split [dict get $parts power] \n] {
                if {[regexp {^\s*([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+(\S+)\s*$} $line -> pi - - - inst]
                    && [string is double -strict $pi]} { dict set prow $inst $pi }
            }
        }
        dict for {inst ex} $expect {
            lassign $ex what w
            if {![dict exists $prow $inst]} { set ok 0; lappend d "power $what: no report_power row"; continue }
            set got [dict get $prow $inst]
            if {$w eq ""} {
                set ok 0; lappend d [format "power %s: no input internal_power in the Liberty (OpenSTA internal %.4g W)" $what $got]; continue
            }
            set row [list $corner/$inst $got $w]
            lappend powerrows $row
            set good [power_met $row]
            if {!$good} { set ok 0 }
            set rel [expr {$w != 0 ? 100.0 * ($got - $w) / $w : 0}]
            puts stderr [format "  sta %s: internal power of %s (%s): %.4g W, Liberty energy x %.3g/ns: %.4g W, %+.2f %% %s" \
                             $corner $inst $what $got $density $w $rel [expr {$good ? "ok" : "OUT OF TOLERANCE"}]]
            lappend d [format "power %s %.4g W (Liberty %.4g W, %+.2f %%)" $what $got $w $rel]
        }
        lappend detail "$corner: [join $d {, }]"
    }
    kuplet::write_rows [file join $dir power.tsv] "input internal power: instance, OpenSTA (W), Liberty x density (W) (charz::power_met)" $powerrows
    flow::verdict $ok [join $detail {; }]
}

# The power check's one decision: OpenSTA's internal power of an instance (GOT) within pwrtol of
# the Liberty's energy x density (W), both positive. ROW: {key got w}.
proc charz::power_met {row} {
    variable pwrtol
    lassign $row key got w
    foreach v [list $got $w] { if {![string is double -strict $v]} { kuplet::die "power row '$row': '$v' is not a number" } }
    return [expr {$got > 0 && $w > 0 && abs($got - $w) <= $pwrtol * $w}]
}

# tclsh tcl/charz.tcl powerjudge FILE: every row of a power.tsv written by sta; FAIL when one is
# outside the tolerance (tests/faults.tcl plants copies 6 % and 4 % off).
proc charz::cmd_powerjudge {file} {
    variable pwrtol
    if {![file exists $file]} { kuplet::die "powerjudge: no file $file" }
    set n 0; set bad {}
    foreach line [kuplet::rows $file] {
        incr n
        lassign $line key got w
        set good [power_met $line]
        set what [format "%s: OpenSTA %.6g W, Liberty %.6g W (%+.2f %%, tolerance %g %%)" $key $got $w [expr {$w != 0 ? 100.0 * ($got - $w) / $w : 0}] [expr {100 * $pwrtol}]]
        flow::note "[expr {$good ? "ok  " : "OUT "}] $what"
        if {!$good} { lappend bad $what }
    }
    if {!$n} { kuplet::die "powerjudge: $file has no row" }
    flow::verdict [expr {![llength $bad]}] "[llength $bad] of $n power row(s) out of tolerance[expr {[llength $bad] ? ": [lindex $bad 0]" : ""}]"
}

# The scratch folder of one invocation (build/charz/<sub>-<file tails of its arguments>): one per
# invocation, so that the test runner can check several Liberty files with one subcommand at once.
proc charz::scratch_for {sub args} {
    set tag [regsub -all {[^A-Za-z0-9_.-]} [join [concat $sub [lmap a $args {file tail $a}]] -] _]
    return [file join [kuplet::build_root] charz $tag]
}

# ---- dispatch -----------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh tcl/charz.tcl char CORNER CELL OUT.char | assemble CORNER OUT.lib CHAR... | lib CORNER OUT.lib CELL... | compare A.lib B.lib | verilog OUT.v TT.lib | verilogcheck COMMITTED.v TT.lib | arccheck CORNER LIB CELL | limits LIB | leakcheck CORNER LIB CELL | area LIB | sta LIB.lib... (one per corner of spec.tcl) | powerjudge POWER.tsv"
    set sub [lindex $argv 0]; set rest [lrange $argv 1 end]
    set nargs [dict create char {3 3} assemble {3 999} lib {3 99} compare {2 2} verilog {2 2} verilogcheck {2 2} \
                   arccheck {3 3} limits {1 1} area {1 1} leakcheck {3 3} sta {1 99} powerjudge {1 1}]
    if {![dict exists $nargs $sub]} { kuplet::die $usage }
    lassign [dict get $nargs $sub] lo hi
    if {[llength $rest] < $lo || [llength $rest] > $hi} { kuplet::die $usage }
    kuplet::require_kit
    set flow::step charz-$sub
    set flow::cell [switch -- $sub {
        char { lindex $rest 1 }
        lib - assemble { file tail [lindex $rest 1] }
        arccheck - leakcheck { lindex $rest 2 }
        compare - sta - limits - area - powerjudge { file tail [lindex $rest 0] }
        verilog - verilogcheck { file tail [lindex $rest 1] }
    }]
    set charz::scratch [charz::scratch_for $sub {*}$rest]
    set flow::report [file join $charz::scratch $sub.rpt]
    kuplet::log "charz $sub [join $rest { }]"
    charz::cmd_$sub {*}$rest
}
