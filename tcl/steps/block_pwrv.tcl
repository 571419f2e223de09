# OpenROAD step: the routed block's netlist with power pins, the schematic side of LVS.
#   env KUPLET_ODB=<6_final.odb> KUPLET_PWRV=<out.v>  openroad -no_init -exit -threads 1 block_pwrv.tcl
read_db $::env(KUPLET_ODB)
write_verilog -include_pwr_gnd $::env(KUPLET_PWRV)
