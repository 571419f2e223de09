# netgen step: LVS of the routed block (tcl/block.tcl signoff).
#   env KUPLET_CELL=<top> KUPLET_EXT=<magic spice> KUPLET_PWRV=<powered verilog>
#       KUPLET_CELLSPICE=<schematic netlists of the Kuplet cells, space separated>
#       KUPLET_OUT=<report .out>   netgen -batch source block_lvs.tcl
# Layout: Magic's extraction of 6_final.gds. Schematic: the kit's hd spice (sky130_fd_pr__
# device names, special_nfet) for kit cells, our xschem netlists for Kuplet cells, and the
# routed netlist written with -include_pwr_gnd on top. netgen's exit code says nothing:
# tcl/block.tcl reads the last "Final result:" line and the JSON.
set top $::env(KUPLET_CELL)
set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
set c1 [readnet spice $::env(KUPLET_EXT)]
set c2 [readnet spice $kit]
foreach f $::env(KUPLET_CELLSPICE) { readnet spice $f $c2 }
readnet verilog $::env(KUPLET_PWRV) $c2
lvs "$c1 $top" "$c2 $top" $setup $::env(KUPLET_OUT) -json
