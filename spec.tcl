# spec.tcl -- the one place for the library's corners, the block's constraints, the limits and what
# the Liberty tables are measured at.
# Every tool reads these values from here (tcl/kuplet.tcl: kuplet::spec); tests/spec.tcl checks
# every place they end up (Liberty headers, operating_conditions and measurement declarations,
# characterization and bench decks, the block's SDC and config) against this file.
set spec [dict create \
    corners [dict create \
        tt [dict create model_section tt temp 25  vdd 1.80 libname tt_025C_1v80 speed typical] \
        ss [dict create model_section ss temp 100 vdd 1.60 libname ss_100C_1v60 speed slow] \
        ff [dict create model_section ff temp -40 vdd 1.95 libname ff_n40C_1v95 speed fast] \
    ] \
    sizing [dict create \
        corners {tt ss} \
        flip    ss \
    ] \
    block [dict create \
        lib_corners    {tt} \
        rc_corner      {tt sky130hd ss none ff none} \
        clock_port     clk \
        clock_period_ns 10.0 \
        input_delay_ns  2.0 \
        output_delay_ns 2.0 \
        derates        none \
    ] \
    limits [dict create \
        max_transition_ns  {tt 1.5 ss 1.5 ff 1.5} \
        max_capacitance_pf {tt 0.06 ss 0.06 ff 0.06} \
    ] \
    measure [dict create \
        slew_pct    {20 80} \
        delay_pct   50 \
        slew_derate 1.0 \
        process     1.0 \
    ] \
]
# Notes on the values (who reads them):
#  corners      spice::corner (tcl/spice.tcl): every ngspice deck's .lib section, .temp and supply
#               sources; the Liberty writer (tcl/charz.tcl): header, operating_conditions,
#               nom_temperature/nom_voltage, voltage_map. model_section is the section of
#               libs.tech/combined/sky130.lib.spice; libname names the Liberty (kuplet__<libname>.lib,
#               Makefile LIB_<corner>) and its operating_conditions, and is made of the process,
#               the temperature and VDD as hd names them (tt_025C_1v80). Every tool takes the
#               list of corners from here (kuplet::corners): the Makefile characterizes and
#               installs one Liberty per corner, the simulation, the kit comparison, the OpenSTA
#               check and the independent bench run at each; adding a corner is adding a line.
#               speed: typical is the one corner the Verilog model's delays come from and the
#               twin of every other in the independent bench, where every delay and transition of
#               a slow corner must be larger than its typical twin's, of a fast one smaller.
#  sizing       the sizing loop (tcl/size.tcl) simulates its corners only, and judges the flip
#               margin (the pull-down flips the hvt cross-coupled pair) at flip, the slow corner;
#               the simulation step (tcl/sim.tcl) judges the flip margin there too and prints it
#               at the others. ff (-40 C, 1.95 V: the fast corner hd ships) is for hold and
#               power, not for sizing.
#  lib_corners  the library corners the block is timed at: tcl/block.tcl passes their Liberty to
#               ORFS (KUPLET_LIBS -> ADDITIONAL_LIBS of block/config.mk). The sky130hd platform
#               has one hd Liberty (tt_025C_1v80), so one corner, at the same name.
#  rc_corner    the RC corner each library corner is timed with in the block flow: sky130hd is the
#               platform's own (and only) one, setRC.tcl and rcx_patterns.rules of the platform
#               copy, unmodified; none: that library corner is not read by the block flow.
#  clock_*, input/output_delay_ns  block/constraint.sdc states them as literals (ORFS reads
#               'set clk_period' from it with sed for ABC).
#  derates      no set_timing_derate anywhere: none.
#  max_transition_ns   the Liberty's default_max_transition and every input pin's max_transition
#               (tcl/charz.tcl); the slew axis of the tables must reach it.
#  max_capacitance_pf  the ceiling of every output's max_capacitance (the last load of the table
#               axis); below it, a pin's value is the largest load whose transitions stay within
#               max_transition (tcl/charz.tcl limits checks that rule).
#  measure      what the Liberty tables are measured at, and what every Liberty declares: a slew or
#               transition is the time between slew_pct's two levels (% of VDD, rise and fall
#               alike; slew_lower/upper_threshold_pct_*), divided by slew_derate
#               (slew_derate_from_library): the characterizer's input ramp, linear 0-100 %, of a
#               table slew s lasts s x slew_derate / (0.80 - 0.20); a delay runs from delay_pct of
#               the input to delay_pct of the output (input_/output_threshold_pct_*); process is the
#               operating_conditions' process and nom_process (the tables are the corner's own
#               model section, no k_process scaling). tcl/charz.tcl measures and declares from these;
#               tests/spec.tcl holds every Liberty's declarations and every characterization deck's
#               levels to them; the independent bench measures at its own (tests/libbench.tcl,
#               lb::conv) and holds every Liberty's declarations to those.
