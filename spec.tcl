# spec.tcl -- the one place for the library's corners, the block's constraints and the limits.
# Every tool reads these values from here (tcl/kuplet.tcl: kuplet::spec); tests/spec.tcl checks
# every place they end up (Liberty headers and operating_conditions, characterization and bench
# decks, the block's SDC and config) against this file.
set spec [dict create \
    corners [dict create \
        tt [dict create model_section tt temp 25  vdd 1.80 libname tt_025C_1v80] \
        ss [dict create model_section ss temp 100 vdd 1.60 libname ss_100C_1v60] \
    ] \
    block [dict create \
        lib_corners    {tt} \
        rc_corner      {tt sky130hd ss none} \
        clock_port     clk \
        clock_period_ns 10.0 \
        input_delay_ns  2.0 \
        output_delay_ns 2.0 \
        derates        none \
    ] \
    limits [dict create \
        max_transition_ns  {tt 1.5 ss 1.5} \
        max_capacitance_pf {tt 0.06 ss 0.06} \
    ] \
]
# Notes on the values:
#  corners      model_section is the section of libs.tech/combined/sky130.lib.spice; libname names
#               the Liberty (kuplet__<libname>.lib) and its operating_conditions.
#  rc_corner    the RC corner each library corner is timed with in the block flow: sky130hd is the
#               platform's own (and only) one, setRC.tcl and rcx_patterns.rules of the platform copy;
#               none: that library corner is not read by the block flow.
#  derates      no set_timing_derate anywhere: none.
#  max_capacitance_pf  the ceiling of every output's max_capacitance (the last load of the table
#               axis); below it, a pin's value is the largest load whose transitions stay within
#               max_transition (tcl/charz.tcl limits checks that rule).
