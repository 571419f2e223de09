# Magic step: paint one cell from its sizing table and layout script, then write .mag and GDS.
#   env KUPLET_CELL=dcvs_and2_1 KUPLET_OUT=<dir> magic -dnull -noconsole -rcfile $RC tcl/steps/layout.tcl
source [file join [file dirname [info script]] .. kuplet.tcl]
source [file join [kuplet::root] tcl paint.tcl]
if {[catch {
    set cell $::env(KUPLET_CELL)
    set out  $::env(KUPLET_OUT)
    set dir [kuplet::cell_dir $cell]
    kuplet::load_sizing $cell
    set name $kuplet::prefix$cell
    tech unlock scnfet
    tech unlock scpfethvt
    drc off
    file mkdir $out
    cd $out
    # paint into an empty cell: loading an old .mag would paint over stale geometry
    file delete -force $name.mag $name.gds
    load $name -silent
    source [file join $dir layout.tcl]
    select top cell
    save $name
    # rails get SHAPE ABUTMENT in LEF as in hd ('port ... shape abutment' is ignored in 8.3.629)
    set fh [open $name.mag]; set t [read $fh]; close $fh
    foreach p {VGND VPWR} {
        regsub "(flabel metal1 \[^\n\]* $p\nport \[0-9\]+ nsew \[a-z\]+ bidirectional)\n" $t "\\1 abutment\n" t
    }
    set fh [open $name.mag w]; puts -nonewline $fh $t; close $fh
    load $name
    gds write $name.gds
    # anchors the layout script left for the fault tests
    set a {}
    foreach k [lsort [array names ::kuplet_anchor]] { append a [list set anchor($k) $::kuplet_anchor($k)] \n }
    set fh [open $name.anchors.tcl w]; puts -nonewline $fh $a; close $fh
} err]} {
    puts stderr "kuplet: error: layout $::env(KUPLET_CELL): $err"; if {[info exists ::env(KUPLET_DEBUG)]} {puts stderr $::errorInfo}
    exit 2
}
quit -noprompt
