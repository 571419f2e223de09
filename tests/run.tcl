#!/usr/bin/env tclsh
# run.tcl -- the library's test: every cell rebuilt from source and signed off, the routed block,
# the planted faults, the bad-input cases and the spec check (tests/spec.tcl). `make test` runs
# this; .ci/run runs `make test`.
#   tclsh tests/run.tcl [--jobs N] [--dry]
# Jobs run in dependency order, at most N at a time (default 2: CI has 2 cores). Each job is one
# command ending in a "STEP ... PASS|FAIL" line; its stderr goes to build/test/<job>.err and is
# printed when it fails. At the end: every verdict with its time, then the shortfall list.
source [file join [file dirname [info script]] .. tcl kuplet.tcl]
source [file join [kuplet::root] tcl shortfall.tcl]

set usage "usage: tclsh tests/run.tcl \[--jobs N\] \[--dry\]"
set jobs_max 2
set dry 0
for {set i 0} {$i < [llength $argv]} {incr i} {
    switch -- [lindex $argv $i] {
        --jobs {
            set jobs_max [lindex $argv [incr i]]
            if {![string is integer -strict $jobs_max] || $jobs_max < 1} { kuplet::die "--jobs wants a positive integer: $usage" }
        }
        --dry { set dry 1 }
        default { kuplet::die $usage }
    }
}
# everything the run uses, before anything is built: the kit (nokit), the tools, the flow
kuplet::require_kit
set missing {}
foreach t {tclsh make git magic netgen klayout xschem ngspice iverilog vvp yosys openroad sta setsid} {
    if {[auto_execok $t] eq ""} { lappend missing $t }
}
if {[llength $missing]} { kuplet::die "not on PATH: [join $missing {, }] (README: what make test needs)" }
if {![info exists ::env(PYTHON_EXE)] || [auto_execok $::env(PYTHON_EXE)] eq ""} { kuplet::die "PYTHON_EXE does not name a Python (one with the klayout module)" }
kuplet::require_flow
if {$dry} { puts "dry run: kit, tools, PYTHON_EXE and FLOW_HOME present"; exit 0 }

set root [kuplet::root]
set tcl "tclsh"
set cells [kuplet::cells]
# the Liberty of every corner of spec.tcl: corner -> kuplet__<libname>; the typical corner (the
# Verilog model's delays, every other corner's twin in the independent bench)
set libs {}
foreach corner [kuplet::corners] { lappend libs $corner [kuplet::libname $corner] }
set typical [kuplet::corners typical]
set buildlib [file join [kuplet::build_root] lib]

# ---- the job graph: name {deps} command ---------------------------------------------------
# A job passes when its command exits 0 and prints no "STEP ... FAIL". A 'must fail' job (a check
# run on a damaged or landed-with-a-fault input) passes only when its command prints a
# "STEP ... FAIL" verdict: a crash or a usage error does not count as the fault being caught.
# A 'final' job starts once every other job has ended, passed or not (it judges their verdicts).
set graph {}
proc job {name deps cmd} { global graph; lappend graph [list $name $deps $cmd 0] }
proc mustfail {name deps cmd} { global graph; lappend graph [list $name $deps $cmd 1] }
proc final {name cmd {inverted 0}} { global graph; lappend graph [list $name * $cmd $inverted] }

set py $::env(PYTHON_EXE)
# The reference cell: the gates every cell shares (a DRC rule, netgen's tolerance, the LEF and
# Liberty checks, the simulation judge, the bench tolerances, the sizing loop's rules) get their
# just-past and just-inside cases once, on it (jobs gate/...). Every cell, this one too, gets its
# own sign-off and the gross damages (jobs CELL/...): what a new cell adds to CI.
set ref dcvs_and2_1
if {$ref ni $cells} { kuplet::die "the reference cell $ref of tests/run.tcl is not a cell of the library" }
set allpex {}; set builtcells {}
foreach c $cells {
    job $c/netlist {}                 "$tcl tcl/flow.tcl netlist $c"
    job $c/layout  {}                 "$tcl tcl/flow.tcl layout $c"
    # the abutment array places every other cell's layout beside this one
    job $c/drc     [lmap o $cells {string cat $o/layout}] "$tcl tcl/flow.tcl drc $c"
    job $c/lvs     [list $c/layout $c/netlist] "$tcl tcl/flow.tcl lvs $c"
    # the GDS view is installed only once the layout is signed off (its stamps carry its id)
    job $c/gds     [list $c/drc $c/lvs] "$tcl tcl/flow.tcl gds $c"
    job $c/pex     [list $c/layout]   "$tcl tcl/flow.tcl pex $c"
    job $c/lef     [list $c/layout]   "$tcl tcl/flow.tcl lef $c check"
    # the committed LEF and Liberty and the GDS view record one layout, the one built from source
    job $c/views   [list $c/gds]      "$tcl tcl/flow.tcl views $c"
    job $c/xor     [list $c/gds]      "$tcl tcl/flow.tcl xor $c"
    job $c/picture [list $c/gds]      "$tcl tcl/flow.tcl picture $c check"
    job $c/sim     [list $c/pex]      "$tcl tcl/sim.tcl $c"
    # the kit comparison measured afresh into build/CELL/compare/ (nothing written outside build/),
    # each figure listed in SHORTFALLS.md iff missed; then the committed reports/CELL.md and the
    # list's rows of the cell must say what it measured (a stale report fails only that job: the
    # independent re-measure of the committed report, CELL/libbench/report, still runs)
    job $c/compare [list $c/pex]      "$tcl tcl/compare.tcl $c measure"
    job $c/compare/report [list $c/compare] "$tcl tcl/compare.tcl $c recheck"
    lappend allpex $c/pex; lappend builtcells $c/gds $c/netlist
}
# (the install cases copy every cell's stamps and characterization fragments of this run)
set inputdeps {}
foreach c $cells { lappend inputdeps $c/gds $c/netlist {*}[lmap k [dict keys $libs] {string cat $c/char/$k}] }
job inputs $inputdeps "$tcl tests/inputs.tcl"
# the routed block goes first after the cells it needs: it is the longest job
set celljobs {}
foreach c $cells { lappend celljobs $c/lvs $c/lef $c/gds }
job block/run $celljobs "$tcl tcl/block.tcl run"
job block/signoff {block/run} "$tcl tcl/block.tcl signoff"
# the sign-off's checks on damaged copies of its inputs: a met1 strip 5 nm under met1.1 (both
# DRCs must report it) and at it (both zero); an input moved to another net (LVS must fail)
job block/plant/drc {block/signoff} "$tcl tests/block_plants.tcl drc"
job block/plant/lvs {block/signoff} "$tcl tests/block_plants.tcl lvs"
# the Makefile as a dependency graph, in a copy of the sources holding the reference cell only
job make/graph {} "$tcl tests/make.tcl $ref"
job xor/control {} "$py tests/xor_plants.py control sky130_fd_sc_hd__and2_1"
# the copy limit (xor_vs_kit.py COPY_SHARE) at its edge, on and2_1 (tests/xor_plants.py, damaged
# copies in memory): patched to differ by 0.98 x it on diff, poly and li1, a copy; 1.02 x on one of
# them (each in turn), not; one shape moved 5 nm, a copy. Each case in its own boundary and in
# larger cells holding it (empty sites at either side, mirrored, the upper row of two, off the site
# grid, beside inv_1's shapes), with the measure it has in its own boundary. Each run asserts its
# verdict (exit 0 iff as stated): a bad input's exit 2 or 3 fails it
job xor/plant/under {} "$py tests/xor_plants.py under sky130_fd_sc_hd__and2_1"
job xor/plant/over  {} "$py tests/xor_plants.py over sky130_fd_sc_hd__and2_1"
job xor/plant/moved {} "$py tests/xor_plants.py moved sky130_fd_sc_hd__and2_1"
# every diff, poly and li1 shape grown 5 nm a side: no shape is the kit's, so found on the site grid
# alone (a copy), and not off it (the stated limit)
job xor/plant/grown {} "$py tests/xor_plants.py grown sky130_fd_sc_hd__and2_1"
# no file names a kit that is not under PDK_ROOT; a copy naming one must fail
job kits {} "$tcl tests/kits.tcl"
mustfail kits/plant {} "$tcl tests/kits.tcl --plant"
set gdsviews [lmap c $cells {string cat $c/gds}]
# the kit-copy case from outside (tests/fixtures/c-xor-padded): kit cells one site wider, copies;
# the library's cells, not
job case/xor-padded $gdsviews "$tcl tests/xor_case.tcl tests/fixtures/c-xor-padded/README.md"
mustfail case/xor-padded/nocase {} "$tcl tests/xor_case.tcl tests/fixtures/c-xor-padded/MISSING.md"
# characterization: one job per cell and corner, as make does, then the library per corner
foreach {corner lib} $libs {
    set chars {}
    foreach c $cells {
        job $c/char/$corner [list $c/pex] "$tcl tcl/charz.tcl char $corner $c $buildlib/$corner/$c.char"
        lappend chars $c/char/$corner
    }
    job lib/$corner $chars "$tcl tcl/charz.tcl assemble $corner $buildlib/$lib.lib [lmap c $cells {string cat $buildlib/$corner/$c.char}]"
    job lib/$corner/check [list lib/$corner] "$tcl tcl/charz.tcl compare views/lib/$lib.lib $buildlib/$lib.lib"
    job lib/$corner/limits [list lib/$corner] "$tcl tcl/charz.tcl limits $buildlib/$lib.lib"
    job views/lib/$corner/limits {} "$tcl tcl/charz.tcl limits views/lib/$lib.lib"
    # every cell's area in the committed Liberty is its layout's: its LEF view's SIZE product and
    # its GDS view's areaid.standardc box (so every cell's GDS view first)
    job views/lib/$corner/area $gdsviews "$tcl tcl/charz.tcl area views/lib/$lib.lib"
    # the characterizer's own re-simulations (one table point per arc at a 4x finer step; leakage
    # from its own DC deck): checks of its step and bookkeeping, which every cell shares, so once,
    # on the reference cell; every cell's Liberty is re-simulated by the independent bench below
    job gate/arccheck/$corner $allpex "$tcl tcl/charz.tcl arccheck $corner views/lib/$lib.lib $ref"
    job gate/leakcheck/$corner [list $ref/pex] "$tcl tcl/charz.tcl leakcheck $corner views/lib/$lib.lib $ref"
    # the Liberty as it landed in issue 2 (tests/cases, the corners it had): its faults must be caught
    if {[file exists tests/cases/liberty_landed_$corner.lib]} {
        mustfail cases/liberty_landed_$corner/limits {} "$tcl tcl/charz.tcl limits tests/cases/liberty_landed_$corner.lib"
        mustfail cases/liberty_landed_$corner/leak [list $ref/pex] "$tcl tcl/charz.tcl leakcheck $corner tests/cases/liberty_landed_$corner.lib $ref"
    }
}
job verilog {} "$tcl tcl/charz.tcl verilogcheck views/verilog/kuplet.v views/lib/[dict get $libs $typical].lib"
# the model's delays read apart from their writer: a Liberty reader and a specify parser of the
# tests' own (tests/verilog_delays.tcl), every path against its timing group's middle table point;
# its damaged copies (each fails naming the paths damaged, and no other) in gate/verilog-delays
job verilog/delays {} "$tcl tests/verilog_delays.tcl views/verilog/kuplet.v views/lib/[dict get $libs $typical].lib"
job sta {} "$tcl tcl/charz.tcl sta [lmap {c l} $libs {string cat views/lib/ $l .lib}]"
mustfail cases/liberty_landed/sta {} "$tcl tcl/charz.tcl sta tests/cases/liberty_landed_tt.lib tests/cases/liberty_landed_ss.lib"
# ---- planted faults (tests/faults.tcl) ----
# Per cell, the gross damages: a gate contact cut, the series stack cut, two input pins swapped,
# each caught by LVS; every two neighbouring ports exchanged on the subcircuit line, in the
# schematic netlist and in the layout, caught by LVS's port order (netgen pairs pins by name).
# Once, on the reference cell, the limits of every shared gate (just past fails, just inside
# passes), and the stack cut caught by simulation too (the judge is shared).
foreach c $cells {
    job $c/fault/contact   [list $c/lvs]        "$tcl tests/faults.tcl $c contact"
    job $c/fault/stack-lvs [list $c/lvs]        "$tcl tests/faults.tcl $c stack-lvs"
    job $c/fault/lvs-swap  [list $c/lvs]        "$tcl tests/faults.tcl $c lvs-swap"
    job $c/fault/lvs-portorder [list $c/lvs]    "$tcl tests/faults.tcl $c lvs-portorder"
    # the committed report and the unmet list's rows of the cell, damaged copies judged against this
    # run's comparison (no simulation): a figure moved by its last digit or 100 ps, a row removed
    job $c/fault/report    [list $c/compare]    "$tcl tests/faults.tcl $c report"
    # an asymmetric cell (cell.tcl swap {P Q}): P and Q swapped, caught by LVS and by simulation
    # against the truth table (after its own simulation passed); named as tests/faults.tcl names it
    set info [kuplet::cellinfo $c]
    if {[dict exists $info swap]} {
        set f [string tolower [join [dict get $info swap] -]]-swap
        job $c/fault/$f [list $c/lvs $c/sim] "$tcl tests/faults.tcl $c $f"
    }
    # a cell whose cell.tcl names a keeper to cut (paircut P): P's gate tie cut, caught by LVS and
    # by the simulation of the copy (a pair node short of its rail)
    if {[dict exists $info paircut]} {
        job $c/fault/pair-gate-cut [list $c/lvs $c/sim] "$tcl tests/faults.tcl $c pair-gate-cut"
    }
}
job gate/stack       [list $ref/lvs $ref/sim]     "$tcl tests/faults.tcl $ref stack"
job gate/drc-li      [list $ref/drc]              "$tcl tests/faults.tcl $ref drc-li"
job gate/drc-poly    [list $ref/drc]              "$tcl tests/faults.tcl $ref drc-poly"
job gate/drc-mcon    [list $ref/drc]              "$tcl tests/faults.tcl $ref drc-mcon"
# the cell DRC's style (tests/drc_style.tcl): on the reference cell, each term of the step's verdict
# (the style Magic reports, the tap rules of the cell alone, the tapped cell's and the array's
# zero) on its own log doctored, and copies of the product asking Magic for drc(fast), or set to
# it throughout, failing the step; the case of shared/cases/c-drc-full (tests/fixtures/c-drc-full):
# each cell alone reported with its counts by the step's own run, the copy asking for drc(fast)
# failing each cell; without its case file the job fails
job gate/drc-style   [list $ref/drc]              "$tcl tests/drc_style.tcl gate $ref"
job case/drc-full    [concat [lmap c $cells {string cat $c/drc}] $gdsviews] "$tcl tests/drc_style.tcl case tests/fixtures/c-drc-full/README.md"
mustfail case/drc-full/nocase {} "$tcl tests/drc_style.tcl case tests/fixtures/c-drc-full/MISSING.md"
job gate/lvs-wider   [list $ref/lvs]              "$tcl tests/faults.tcl $ref lvs-wider"
job gate/lvs-nf      [list $ref/lvs]              "$tcl tests/faults.tcl $ref lvs-nf"
job gate/lvs-fingers {}                           "$tcl tests/faults.tcl $ref lvs-fingers"
job gate/lefpin      [list $ref/lef]              "$tcl tests/faults.tcl $ref lefpin"
job gate/lefaccess   {}                           "$tcl tests/faults.tcl $ref lefaccess"
job gate/leftracks   {}                           "$tcl tests/faults.tcl $ref leftracks"
job gate/libfig      [list lib/$typical/check]    "$tcl tests/faults.tcl $ref libfig"
job gate/libcap      {}                           "$tcl tests/faults.tcl $ref libcap"
job gate/libleak     [list $ref/pex]              "$tcl tests/faults.tcl $ref libleak"
job gate/arc         [list $ref/pex]              "$tcl tests/faults.tcl $ref arc"
job gate/judge       [list $ref/sim $ref/compare] "$tcl tests/faults.tcl $ref judge"
job gate/shortfall   [list $ref/compare]          "$tcl tests/faults.tcl $ref shortfall"
job gate/verilog     [list $ref/pex]              "$tcl tests/faults.tcl $ref verilog"
job gate/verilog-delays {}                        "$tcl tests/faults.tcl $ref verilog-delays"
job gate/stapower    {sta}                        "$tcl tests/faults.tcl $ref stapower"
# ---- the sizing loop (tcl/size.tcl) ----
# On the reference cell CI reruns the loop from the committed start table (in build/size/CELL.check)
# and must end at the committed sizing.tsv byte for byte, at no more sites than the start, meeting
# its rules; its edges: a table 5 nm off the committed one must fail, the start table against itself
# must pass; the margin rule's planted tables (size-margin), its other rules' edges (size-rules).
# Every other cell with a start table: its committed table judged against the loop's rules in one
# evaluation (--eval).
foreach c $cells {
    if {![file exists [file join $root cells $c sizing.start.tsv]]} continue
    if {$c ne $ref} { job $c/size/eval {} "$tcl tcl/size.tcl $c --eval [kuplet::rel [file join $root cells $c sizing.tsv]]" }
}
job gate/size-loop    {} "$tcl tcl/size.tcl $ref --check"
# the committed sizing report against one evaluation (--eval), on the first other cell with a start
# table, from its evaluation's cached figures: a figure moved by its last digit must fail
set sz_c [lindex [lmap c $cells { expr {$c ne $ref && [file exists [file join $root cells $c sizing.start.tsv]] ? $c : [continue]} }] 0]
if {$sz_c ne ""} { job gate/size-report [list $sz_c/size/eval] "$tcl tests/faults.tcl $sz_c size-report" }
job gate/size-margin  {} "$tcl tests/faults.tcl $ref size-margin"
job gate/size-rules   {} "$tcl tests/faults.tcl $ref size-rules"
mustfail size/plant/handedit {} "env KUPLET_BUILD=build/size-plant/handedit KUPLET_SIZING=tests/cases/size_hand_edit.tsv $tcl tcl/size.tcl $ref --check --max 1"
job      size/plant/asstart  {} "env KUPLET_BUILD=build/size-plant/asstart KUPLET_SIZING=cells/$ref/sizing.start.tsv $tcl tcl/size.tcl $ref --check --max 1"
# the painter follows the table: every table of tests/cases/CELL_table_*.tsv painted, signed off
# (both DRC tools, LVS with W, L and nf) in a build folder of its own, its width in sites printed
foreach c $cells {
    foreach t [lsort [glob -nocomplain [file join $root tests cases ${c}_table_*.tsv]]] {
        set tag [string range [file rootname [file tail $t]] [string length ${c}_table_] end]
        job $c/table/$tag [lmap o $cells {string cat $o/layout}] "$tcl tests/tables.tcl $c [kuplet::rel $t]"
    }
}

# ---- spec (tests/spec.tcl) ----
# Every place the corners, the block's constraints and the limits end up, against spec.tcl: the
# committed sources at once; the build's products (fresh Liberty, every ngspice deck, the ORFS
# run's SDCs, platform copy and logs) once what writes them has run. The planted mismatches must
# fail; max_capacitance exactly at the ceiling must pass (the committed tt is there too).
job spec/sources {} "$tcl tests/spec.tcl sources"
set producers {}
foreach {corner lib} $libs { lappend producers lib/$corner }
foreach c $cells { lappend producers $c/sim $c/compare }
job spec/build [concat $producers block/run] "$tcl tests/spec.tcl build"
mustfail spec/plant/ss25C   {} "$tcl tests/spec.tcl plant ss25C"
mustfail spec/plant/period  {} "$tcl tests/spec.tcl plant period"
mustfail spec/plant/capover {} "$tcl tests/spec.tcl plant capover"
job      spec/plant/capat   {} "$tcl tests/spec.tcl plant capat"
# the corners are read from spec.tcl, not written in a tool: a list of them in a copy of a tool, and
# a Makefile with its corners written in (a corner added to a copy of spec.tcl is not planned)
mustfail spec/plant/cornerlist  {} "$tcl tests/spec.tcl plant cornerlist"
mustfail spec/plant/makecorners {} "$tcl tests/spec.tcl plant makecorners"
# a characterization deck 1 C off its corner must fail, as written must pass
mustfail spec/plant/decktemp [list $ref/char/ss] "$tcl tests/spec.tcl plant decktemp"
job      spec/plant/deckat   [list $ref/char/ss] "$tcl tests/spec.tcl plant deckat"
# ---- end of spec ----

# ---- independent Liberty bench (tests/libbench.tcl) ----
# A second opinion on the committed Liberty that shares no code with tcl/charz.tcl: its own reader,
# deck (PWL inputs, one fixture per context, one ngspice session per cell and corner) and measurement
# (wrdata + Tcl). Per cell and corner: every timing group at the 4 corners and the middle of each
# table, internal power, pin capacitance, leakage, timing_sense, function; every corner but the
# typical one also against its typical twin (every ss delay slower than tt's, every ff one faster). The kit comparison report's delay and energy tables re-measured on its bench.
# The damages, planted in copies under build/libbench/plant/, must be caught (STEP ... FAIL).
# The limits of every tolerance (edge): for the first cell and each corner, after its check, which
# leaves its measurements in build/libbench/cache/CELL_CORNER.meas: one number per entry type at
# sim +/- 1.05 x its limit must fail, at +/- 0.95 x must pass; ss: = tt twin fails, x 1.001 passes;
# ff: = tt twin fails, x 0.999 passes.
# Judged from those measurements (no simulation, ~1 s); a missing or mismatched cache fails in one line.
set lb_tt views/lib/[dict get $libs $typical].lib
# every other corner is checked against its typical twin (slower at a slow corner, faster at a fast one)
proc lb_twin {corner} {
    global typical lb_tt
    return [expr {$corner eq $typical ? "" : " --twin $lb_tt"}]
}
foreach c $cells {
    foreach {corner lib} $libs {
        job $c/libbench/$corner [list $c/pex] "$tcl tests/libbench.tcl check $corner views/lib/$lib.lib $c[lb_twin $corner]"
    }
    job $c/libbench/report [list $c/compare] "$tcl tests/libbench.tcl report $c"
}
set lb_c $ref
# damages that leave the simulated points as they are are judged from the check's measurements
# (ngspice is deterministic here: the same deck gives the same numbers); the swapped index asks
# for other points, and a changed function for other side inputs: both are simulated afresh
set lb_cache [file join [kuplet::build_root] libbench cache $lb_c]
foreach k {factor2 risefall transpose unate} {
    mustfail libbench/plant/$k [list $lb_c/libbench/$typical] "$tcl tests/libbench.tcl check $typical $lb_tt $lb_c --plant $k --reuse ${lb_cache}_$typical.meas"
}
foreach k {indexswap function} {
    mustfail libbench/plant/$k [list $lb_c/pex] "$tcl tests/libbench.tcl check $typical $lb_tt $lb_c --plant $k"
}
# the kit comparison's report re-measured: our delay of its first row doubled, our rise and fall
# delays of its first arc exchanged (copies under build/libbench/plant/)
foreach k {factor2 risefall} {
    mustfail libbench/plant/report-$k [list $lb_c/compare] "$tcl tests/libbench.tcl report $lb_c --plant $k"
}
# its energy tables, judged from the measurements CELL/libbench/report left (no simulation): on
# every cell, every energy halved, ours and the kit cells', the ratios kept (shared/cases/c-energy),
# must fail; the limits of the energy tolerance, per corner and term the figure nearest its limit
# 1.05 x past it (each side) must fail by it alone, 0.95 x pass, a table's heading or a row removed
# fail; the case itself (tests/fixtures/c-energy, from an outside bench) against the reports and the
# re-measure, and without its case file the job fails
foreach c $cells {
    set lb_rcache [file join [kuplet::build_root] libbench cache ${c}_report.meas]
    mustfail $c/libbench/plant/report-energyhalf [list $c/libbench/report] "$tcl tests/libbench.tcl report $c --plant energyhalf --reuse $lb_rcache"
    job $c/libbench/report-edge [list $c/libbench/report] "$tcl tests/libbench.tcl report $c --edge --reuse $lb_rcache"
}
job case/energy [lmap c $cells {string cat $c/libbench/report}] "$tcl tests/energy_case.tcl tests/fixtures/c-energy/README.md"
mustfail case/energy/nocase {} "$tcl tests/energy_case.tcl tests/fixtures/c-energy/MISSING.md"
# a non-unate input's two timing groups: one dropped, or their 'when's exchanged, leaves side-input
# assignments uncovered (a static check: no simulation), on the first cell with a non-unate input
# (the characterizer's own reading of a cell's function: an input of two senses is two arcs with a 'when')
source [file join [kuplet::root] tcl charz.tcl]
proc nonunate {c} { return [charz::two_senses [charz::arcs [kuplet::cellinfo $c]]] }
set lb_nu [lindex [lmap c $cells { expr {[nonunate $c] ? $c : [continue]} }] 0]
if {$lb_nu ne ""} {
    foreach k {dropsense whenswap} {
        mustfail libbench/plant/$k [list $lb_nu/pex] "$tcl tests/libbench.tcl check $typical $lb_tt $lb_nu --plant $k --static"
    }
}
# the kit comparison report's rows, one per sense of such an input: on every cell that has one,
# the two senses' rows of an arc merged into one of the worst of both, and one sense's row given the
# worst of both (shared/cases/c-xor-per-sense), must fail the re-measure
foreach c $cells {
    if {![nonunate $c]} continue
    foreach k {sensemerge senseworst} {
        mustfail $c/libbench/plant/report-$k [list $c/compare] "$tcl tests/libbench.tcl report $c --plant $k"
    }
}
# the per-sense case itself (tests/fixtures/c-xor-per-sense, from an outside bench) against the
# committed report and unmet list; without its case file it must fail
job case/xor-per-sense {} "$tcl tests/sense_case.tcl tests/fixtures/c-xor-per-sense/README.md"
mustfail case/xor-per-sense/nocase {} "$tcl tests/sense_case.tcl tests/fixtures/c-xor-per-sense/MISSING.md"
# the LVS step's port order on the case of shared/cases/c-lvs-portorder (tests/fixtures/c-lvs-portorder):
# its .subckt line with two ports exchanged, run as its command; on every cell the same two
# positions exchanged in the schematic netlist and in the layout must fail naming the port order,
# the copies as built pass; without its case file the job fails
job case/lvs-portorder [lmap c $cells {string cat $c/lvs}] "$tcl tests/portorder_case.tcl tests/fixtures/c-lvs-portorder/README.md"
mustfail case/lvs-portorder/nocase {} "$tcl tests/portorder_case.tcl tests/fixtures/c-lvs-portorder/MISSING.md"
# every worst, least or greatest value of the library and of the independent bench, each pick fed
# unequal rows both ways (tests/minmax.tcl, no simulation); the flip margin case
# (tests/fixtures/c-minmax, from an outside DC deck) and every cell's least flip margin against the
# vectors its sim step printed; without its case file it must fail
job gate/minmax {} "$tcl tests/minmax.tcl"
job gate/minmax-xor {} "$py tests/xor_minmax.py"
job case/minmax [lmap c $cells {string cat $c/sim}] "$tcl tests/flip_case.tcl tests/fixtures/c-minmax/README.md"
mustfail case/minmax/nocase {} "$tcl tests/flip_case.tcl tests/fixtures/c-minmax/MISSING.md"
# what each Liberty declares its tables were measured at (slew and delay thresholds, derate,
# process), held to spec.tcl (tests/spec.tcl) and to the independent bench's own settings
# (tests/libbench.tcl): the committed files pass; each declaration just past either side fails
# both, naming it (tests/lib_declared.tcl, no simulation); a characterization deck's levels and ramp
# just past fail tests/spec.tcl's deck check; the case of shared/cases/c-lib-thresholds
# (tests/fixtures/c-lib-thresholds) fails on every corner, and without its case file the job fails
set slow [lindex [lmap c [kuplet::corners] { expr {[kuplet::spec corners $c speed] eq "slow" ? $c : [continue]} }] 0]
job gate/lib-declared [list $ref/pex] "$tcl tests/lib_declared.tcl libs"
job gate/lib-declared-decks [list $ref/char/$slow] "$tcl tests/lib_declared.tcl decks"
job case/lib-thresholds [list $ref/pex] "$tcl tests/lib_declared.tcl case tests/fixtures/c-lib-thresholds/README.md"
mustfail case/lib-thresholds/nocase {} "$tcl tests/lib_declared.tcl case tests/fixtures/c-lib-thresholds/MISSING.md"
# the Liberty's area against the layout (tcl/charz.tcl area) on damaged copies of the views
# (tests/lib_area.tcl, no simulation): on the reference cell, its limit just past either side
# fails and just inside passes, the LEF term and the GDS term each alone fail, garbled and missing
# input fails; the case of shared/cases/c-lib-area (tests/fixtures/c-lib-area): the committed views
# state its figures, each of its cells x4 fails every corner, one site off in one corner fails that
# corner alone; without its case file the job fails
job gate/lib-area $gdsviews "$tcl tests/lib_area.tcl gate $ref"
job case/lib-area $gdsviews "$tcl tests/lib_area.tcl case tests/fixtures/c-lib-area/README.md"
mustfail case/lib-area/nocase {} "$tcl tests/lib_area.tcl case tests/fixtures/c-lib-area/MISSING.md"
foreach {corner lib} $libs {
    # the typical file's delays and transitions planted as another corner's (ss from tt, ff from tt)
    if {$corner ne $typical} {
        mustfail libbench/plant/minmax-$corner [list $lb_c/libbench/$corner] "$tcl tests/libbench.tcl check $corner views/lib/$lib.lib $lb_c[lb_twin $corner] --plant minmax --reuse ${lb_cache}_$corner.meas"
    }
    job gate/libbench-edge/$corner [list $lb_c/libbench/$corner] "$tcl tests/libbench.tcl edge $corner views/lib/$lib.lib $lb_c[lb_twin $corner]"
}
# ---- end of the independent Liberty bench ----

# ---- the README's figures (tcl/readme.tcl) ----
# The figures README.md gives of every cell, against the reports they come from: the committed
# reports (which CELL/compare, CELL/size/eval and gate/size-loop hold to this run) and this run's
# LEF and XOR reports; damaged copies of README.md must fail (on the reference cell's rows).
job readme [concat [lmap c $cells {string cat $c/lef}] [lmap c $cells {string cat $c/xor}]] "$tcl tcl/readme.tcl check"
job gate/readme [list readme] "$tcl tests/faults.tcl $ref readme"
# Every cell's notes: their figures block against the committed reports (tcl/readme.tcl notes), and
# every document's figures where they may stand (tcl/docfigures.tcl: a block made from the reports,
# a past measurement with its commit, conditions, a compared row of SHORTFALLS.md); their cases on
# copies (tests/docfigures_plants.tcl), and the notes case from outside (tests/notes_case.tcl).
job notes {} "$tcl tcl/readme.tcl notes"
job docfigures {} "$tcl tcl/docfigures.tcl check"
job gate/notes {} "$tcl tests/docfigures_plants.tcl notes"
job gate/docfigures {} "$tcl tests/docfigures_plants.tcl lint"
job case/notes-figures {} "$tcl tests/notes_case.tcl tests/fixtures/c-notes-figures/README.md"
mustfail case/notes-figures/nocase {} "$tcl tests/notes_case.tcl tests/fixtures/c-notes-figures/MISSING.md"

# ---- the brief (tcl/brief.tcl), after every other job ----
# Every part of brief.tcl judged on this run's verdicts (build/test/results.tsv): a part not built
# and passing must be a row of SHORTFALLS.md, a built and passing one must not. Its cases on both
# sides, on the same verdicts: SHORTFALLS.md with a row for a part that is built and passing (the
# reference cell), and without the row of one that is not, must each fail.
set results_file [file join [kuplet::build_root] test results.tsv]
final    brief/check            "$tcl tcl/brief.tcl check $results_file"
final    brief/plant/listed     "$tcl tests/brief_plants.tcl listed $results_file" 1
final    brief/plant/unlisted   "$tcl tests/brief_plants.tcl unlisted $results_file" 1
# ---- the work tree, after every other job: no check wrote outside build/ ----
# Every file git does not ignore, as it was at the run's start (tests/tree.tcl); a snapshot with one
# file's hash altered, and one without a file, must fail.
set tree_snapshot [file join [kuplet::build_root] test tree.snapshot]
final    tree/unchanged         "$tcl tests/tree.tcl same $tree_snapshot"
final    tree/plant/changed     "$tcl tests/tree.tcl same $tree_snapshot --plant changed" 1
final    tree/plant/added       "$tcl tests/tree.tcl same $tree_snapshot --plant added" 1

# ---- scheduler -----------------------------------------------------------------------------
set logdir [file join [kuplet::build_root] test]
file delete -force $logdir
file mkdir $logdir
file delete -force [shortfall::seenfile]
if {[catch {exec $tcl [file join $root tests tree.tcl] snapshot $tree_snapshot 2>@1} err]} { kuplet::die "the work tree's snapshot: $err" }
set t0 [clock milliseconds]
proc now {} { global t0; return [format %6.1fs [expr {([clock milliseconds] - $t0) / 1000.0}]] }
proc fname {job} { return [string map {/ _} $job] }
# CPU seconds (user + system) of a job's children from sh's 'times' output (its second line)
proc cpu_seconds {file} {
    if {![file exists $file]} { return 0.0 }
    set t 0.0
    foreach {- m s} [regexp -all -inline {(\d+)m([0-9.]+)s} [lindex [split [kuplet::slurp $file] \n] 1]] { set t [expr {$t + 60 * $m + $s}] }
    return $t
}

# every verdict as it comes, for the final jobs: job, PASS|FAIL, seconds
kuplet::write_atomic $results_file "# job\tverdict\tseconds (tests/run.tcl)\n"
proc record {name v dt} {
    global results_file
    set fh [open $results_file a]; puts $fh "$name\t$v\t[format %.1f $dt]"; close $fh
}

array set state {}
foreach j $graph { set state([lindex $j 0]) waiting; set inverted([lindex $j 0]) [lindex $j 3] }
set results {}
set running 0
cd $root
while 1 {
    # start every job whose dependencies passed, up to the limit; skip those whose deps failed
    set others_done [expr {![llength [lmap j $graph {expr {[lindex $j 1] ne "*" && $state([lindex $j 0]) in {waiting running} ? 1 : [continue]}}]]}]
    foreach j $graph {
        lassign $j name deps cmd
        if {$state($name) ne "waiting"} continue
        set ready 1; set broken ""
        if {$deps eq "*"} { set ready $others_done; set deps {} }
        foreach d $deps {
            if {$state($d) eq "fail" || $state($d) eq "blocked"} { set broken $d }
            if {$state($d) ne "pass"} { set ready 0 }
        }
        if {$broken ne ""} {
            set state($name) blocked
            lappend results [list $name FAIL 0 "not run: $broken failed"]
            record $name FAIL 0
            puts "[now] FAIL  $name (not run: $broken failed)"
            continue
        }
        if {!$ready || $running >= $jobs_max} continue
        set f [file join $logdir [fname $name]]
        # the shell's 'times' (CPU of the job and everything it waited for) before the exit code
        exec sh -c "$cmd > $f.out 2> $f.err; r=\$?; times > $f.cpu; echo \$r > $f.rc" &
        set state($name) running
        set started($name) [clock milliseconds]
        incr running
        puts "[now] start $name"
    }
    set busy 0
    foreach j $graph {
        set name [lindex $j 0]
        if {$state($name) ne "running"} { if {$state($name) eq "waiting"} { set busy 1 }; continue }
        set busy 1
        set f [file join $logdir [fname $name]]
        if {![file exists $f.rc] || [file size $f.rc] == 0} continue
        set rc [string trim [kuplet::slurp $f.rc]]
        set out [kuplet::slurp $f.out]
        set step [lsearch -inline -all [split $out \n] "STEP *"]
        if {$step eq ""} { set step [lsearch -inline -all [split $out \n] "XOR *"] }
        set ok [expr {$rc eq "0" && ![string match "* FAIL *" $step]}]
        if {$inverted($name)} { set ok [expr {$rc ne "0" && [string match "* FAIL *" $step]}] }
        set dt [expr {([clock milliseconds] - $started($name)) / 1000.0}]
        set cpu($name) [cpu_seconds $f.cpu]
        set state($name) [expr {$ok ? "pass" : "fail"}]
        incr running -1
        set detail [join [lmap s $step {regsub {^STEP \S+ \S+ (PASS|FAIL) \S+ } $s ""}] "; "]
        if {$detail eq ""} { set detail [string trim [lindex [split [string trim $out] \n] end]] }
        if {$inverted($name)} { set detail "[expr {$ok ? "caught, as it must be" : "NOT CAUGHT"}]: $detail" }
        lappend results [list $name [expr {$ok ? "PASS" : "FAIL"}] $dt $detail]
        record $name [expr {$ok ? "PASS" : "FAIL"}] $dt
        puts "[now] [expr {$ok ? "PASS " : "FAIL "}] $name ([format %.1f $dt]s) $detail"
        if {!$ok} {
            puts "---- $name: last lines of its log ($f.err)"
            puts [join [lrange [split [string trim [kuplet::slurp $f.err]] \n] end-25 end] \n]
            puts "----"
        }
    }
    if {!$busy} break
    after 250
}

# ---- summary -------------------------------------------------------------------------------
set total [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
set nfail 0
puts "\n==== verdicts ===="
foreach r $results {
    lassign $r name v dt detail
    if {$v ne "PASS"} { incr nfail }
    puts [format "%-4s %-34s %7.1fs  %s" $v $name $dt $detail]
}
# a row no check evaluated in this run is stale (renamed or removed figure): a failed check of its own
set stale [shortfall::unseen]
foreach id $stale { puts "FAIL shortfall row '$id' was not evaluated by any check: stale, delete or fix it"; incr nfail }
set nchecks [expr {[llength $results] + [llength $stale]}]
puts "==== ${total}s wall, $jobs_max parallel jobs, [exec nproc] cores on this host"
# What CI costs per cell: the job-seconds (each job's wall time, summed) and the CPU seconds (of
# the job and all it ran) of the jobs named CELL/... (its sign-off, its views, its gross damages,
# its painter tables, its sizing check), and of everything else (the gates tested once on the
# reference cell, the library, the block, the Makefile graph, the spec and the brief), which a new
# cell does not repeat. The projection: the shared CPU plus 20 cells like the reference one, spread
# over the jobs run at once (a bound from below: the longest chain of jobs may add to it).
set cost [dict create]; set njobs [dict create]; set cpus [dict create]
foreach r $results {
    lassign $r name v dt
    set who [lindex [split $name /] 0]
    if {$who ni $cells} { set who shared }
    dict incr njobs $who
    dict set cost $who [expr {([dict exists $cost $who] ? [dict get $cost $who] : 0.0) + $dt}]
    set c [expr {[info exists cpu($name)] ? $cpu($name) : 0.0}]
    dict set cpus $who [expr {([dict exists $cpus $who] ? [dict get $cpus $who] : 0.0) + $c}]
}
set sum 0.0; set csum 0.0
puts "==== what CI costs: job-seconds (each job's wall time, summed) and CPU seconds, $jobs_max jobs at a time"
foreach who [concat $cells shared] {
    if {![dict exists $cost $who]} continue
    set s [dict get $cost $who]; set c [dict get $cpus $who]
    set sum [expr {$sum + $s}]; set csum [expr {$csum + $c}]
    puts [format "  %-16s %8.1f job-s %8.1f CPU-s in %3d jobs  %s" $who $s $c [dict get $njobs $who] [expr {$who eq "shared" ? "(gates on $ref, library, block, make graph, spec, brief)" : "(sign-off, views, gross damages, tables, sizing)"}]]
}
puts [format "  %-16s %8.1f job-s %8.1f CPU-s in %3d jobs, %.1f s wall" total $sum $csum [llength $results] $total]
if {[dict exists $cpus $ref]} {
    set p20 [expr {([dict get $cpus shared] + 20 * [dict get $cpus $ref]) / $jobs_max}]
    puts [format "  at 20 cells like %s: %.0f CPU-s shared + 20 x %.0f = %.0f CPU-s, at least %.1f min on %d cores" \
        $ref [dict get $cpus shared] [dict get $cpus $ref] [expr {$p20 * $jobs_max}] [expr {$p20 / 60.0}] $jobs_max]
}
shortfall::print
puts "[expr {$nchecks - $nfail}] passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
