/* tests/cases: the Liberty as it landed in issue 2 (commit 49a5006, views/lib/kuplet__tt_025C_1v80.lib), kept as a case.
 * Its faults must each be caught: max_capacitance past what max_transition allows (ss), no internal
 * power on the input pins, a leakage statement (VPWR) that its values (VPWR+VPB) do not follow. */
/* kuplet__tt_025C_1v80 -- Kuplet DCVS standard cells, NLDM, written by tcl/charz.tcl. Do not edit: regenerate.
 * Corner: sky130 combined models 'tt', 25 C, VDD 1.80 V; R+C extracted netlists (Magic).
 * Input: linear ramp 0-100 %; a slew s (20-80 %) is a ramp of s/0.6 (slew_derate_from_library 1.0).
 * Delay 50 % in -> 50 % out. Output transition: 20-80 % time, not derated.
 * Arc: side inputs at the first sensitizing assignment of the function (binary order); only the
 *   measured output loaded, other outputs open.
 * Internal energy (pJ): VDD x supply (VPWR+VPB) charge over the edge's settled window, minus
 *   C_load x VDD^2 on an output rise (the load's share, counted by STA as switching power),
 *   divided among the outputs that switch on that edge (X and Y of a dual-rail cell), so a
 *   tool that adds internal power per switching output counts the cell's energy once.
 * Input capacitance: charge into the pin over its rising (falling) edge / VDD, at slew index 2,
 *   load index 2 of the pin's first arc; capacitance = mean of rise and fall.
 * Leakage: DC VPWR current x VDD per input state (gmin 1e-15 S); cell_leakage_power = mean over the states.
 */
library ("kuplet__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_max_transition : 1.50000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.80;
        process : 1.0000000000;
        temperature : 25.0;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 25.0;
    nom_voltage : 1.80;
    voltage_map("VPWR", 1.80);
    voltage_map("VPB", 1.80);
    voltage_map("VGND", 0.00);
    voltage_map("VNB", 0.00);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    lu_table_template ("delay_5x5_0") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
        index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
    }
    power_lut_template ("energy_5x5_0") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
        index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
    }
    cell ("kuplet__dcvs_and2_1") {
        area : 15.0144;
        cell_leakage_power : 0.0117825;
        leakage_power () {
            value : 0.0077541;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0117864;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0117737;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0158157;
            when : "A&B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002555;
            rise_capacitance : 0.002555;
            fall_capacitance : 0.002555;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003124;
            rise_capacitance : 0.003131;
            fall_capacitance : 0.003118;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B)";
            max_capacitance : 0.060000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.14871, 0.18687, 0.29577, 0.49912, 1.17408", \
                           "0.16353, 0.20139, 0.31018, 0.51366, 1.18966", \
                           "0.21142, 0.24896, 0.35784, 0.56148, 1.23710", \
                           "0.39195, 0.42979, 0.53870, 0.74296, 1.41893", \
                           "0.84461, 0.88421, 0.99307, 1.19724, 1.87398");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.27507, 0.29151, 0.33605, 0.40655, 0.62705", \
                           "0.28714, 0.30357, 0.34815, 0.41880, 0.63949", \
                           "0.33030, 0.34669, 0.39125, 0.46196, 0.68279", \
                           "0.46206, 0.47842, 0.52303, 0.59382, 0.81477", \
                           "0.71359, 0.73001, 0.77482, 0.84576, 1.06681");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.06441, 0.09755, 0.22727, 0.51405, 1.48561", \
                           "0.06375, 0.09686, 0.22704, 0.51404, 1.48561", \
                           "0.06314, 0.09624, 0.22680, 0.51402, 1.48561", \
                           "0.06730, 0.09825, 0.22692, 0.51401, 1.48562", \
                           "0.07912, 0.10473, 0.22845, 0.51472, 1.48573");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.02779, 0.03985, 0.08171, 0.16396, 0.45246", \
                           "0.02781, 0.03988, 0.08174, 0.16396, 0.45249", \
                           "0.02784, 0.03991, 0.08174, 0.16396, 0.45250", \
                           "0.02797, 0.04002, 0.08181, 0.16399, 0.45253", \
                           "0.02841, 0.04042, 0.08202, 0.16417, 0.45292");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.014592, 0.014582, 0.014566, 0.014525, 0.014437", \
                           "0.014466, 0.014459, 0.014452, 0.014426, 0.014414", \
                           "0.015354, 0.015349, 0.015358, 0.015342, 0.015308", \
                           "0.020780, 0.020751, 0.020756, 0.020772, 0.020744", \
                           "0.035083, 0.035012, 0.034956, 0.034949, 0.034945");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.018336, 0.018402, 0.018445, 0.018387, 0.018317", \
                           "0.017766, 0.017829, 0.017867, 0.017811, 0.017723", \
                           "0.017390, 0.017448, 0.017482, 0.017430, 0.017361", \
                           "0.017827, 0.017880, 0.017917, 0.017878, 0.017811", \
                           "0.019298, 0.019351, 0.019400, 0.019379, 0.019306");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.15864, 0.19790, 0.30898, 0.51403, 1.19071", \
                           "0.17014, 0.20878, 0.31942, 0.52461, 1.20179", \
                           "0.20613, 0.24415, 0.35421, 0.55940, 1.23694", \
                           "0.34094, 0.37977, 0.48953, 0.69443, 1.37225", \
                           "0.67853, 0.71996, 0.83055, 1.03501, 1.71251");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.26988, 0.28673, 0.33239, 0.40402, 0.62520", \
                           "0.28469, 0.30155, 0.34724, 0.41900, 0.64080", \
                           "0.32936, 0.34621, 0.39190, 0.46368, 0.68564", \
                           "0.44883, 0.46569, 0.51138, 0.58318, 0.80519", \
                           "0.67879, 0.69569, 0.74145, 0.81330, 1.03543");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.06583, 0.09872, 0.22723, 0.51402, 1.48561", \
                           "0.06464, 0.09751, 0.22690, 0.51400, 1.48561", \
                           "0.06380, 0.09675, 0.22674, 0.51399, 1.48561", \
                           "0.06880, 0.09965, 0.22723, 0.51401, 1.48562", \
                           "0.07993, 0.10713, 0.22930, 0.51468, 1.48583");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.02903, 0.04098, 0.08253, 0.16464, 0.45305", \
                           "0.02904, 0.04099, 0.08254, 0.16463, 0.45305", \
                           "0.02906, 0.04100, 0.08256, 0.16465, 0.45301", \
                           "0.02914, 0.04110, 0.08261, 0.16465, 0.45307", \
                           "0.02937, 0.04144, 0.08285, 0.16490, 0.45341");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.015184, 0.015186, 0.015258, 0.015314, 0.015285", \
                           "0.014779, 0.014783, 0.014857, 0.014924, 0.014936", \
                           "0.015154, 0.015154, 0.015213, 0.015276, 0.015343", \
                           "0.018889, 0.018868, 0.018889, 0.018941, 0.019011", \
                           "0.029496, 0.029444, 0.029410, 0.029422, 0.029476");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.017888, 0.017949, 0.018049, 0.018097, 0.018089", \
                           "0.017572, 0.017632, 0.017731, 0.017777, 0.017807", \
                           "0.017441, 0.017499, 0.017596, 0.017643, 0.017672", \
                           "0.017973, 0.018030, 0.018122, 0.018168, 0.018201", \
                           "0.019410, 0.019464, 0.019553, 0.019595, 0.019614");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            max_capacitance : 0.060000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.17893, 0.21080, 0.31714, 0.52167, 1.19864", \
                           "0.19427, 0.22577, 0.33187, 0.53650, 1.21370", \
                           "0.24002, 0.27122, 0.37712, 0.58176, 1.25910", \
                           "0.37296, 0.40398, 0.50966, 0.71439, 1.39200", \
                           "0.62559, 0.65658, 0.76199, 0.96673, 1.64455");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.25592, 0.27286, 0.31855, 0.39014, 0.61052", \
                           "0.26913, 0.28606, 0.33179, 0.40348, 0.62539", \
                           "0.31549, 0.33239, 0.37813, 0.44984, 0.67133", \
                           "0.49641, 0.51330, 0.55905, 0.63080, 0.85236", \
                           "0.95154, 0.96854, 1.01443, 1.08629, 1.30786");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.04904, 0.08383, 0.22284, 0.51300, 1.48527", \
                           "0.04844, 0.08311, 0.22265, 0.51298, 1.48527", \
                           "0.04798, 0.08257, 0.22252, 0.51297, 1.48527", \
                           "0.04827, 0.08259, 0.22251, 0.51297, 1.48527", \
                           "0.04960, 0.08317, 0.22265, 0.51298, 1.48526");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.02944, 0.04137, 0.08290, 0.16499, 0.45338", \
                           "0.02945, 0.04139, 0.08290, 0.16500, 0.45337", \
                           "0.02947, 0.04140, 0.08292, 0.16501, 0.45339", \
                           "0.02957, 0.04148, 0.08298, 0.16502, 0.45339", \
                           "0.02998, 0.04198, 0.08332, 0.16517, 0.45347");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.018310, 0.018346, 0.018435, 0.018499, 0.018555", \
                           "0.017743, 0.017781, 0.017871, 0.017931, 0.017973", \
                           "0.017370, 0.017408, 0.017500, 0.017560, 0.017595", \
                           "0.017806, 0.017836, 0.017921, 0.017987, 0.018041", \
                           "0.019268, 0.019290, 0.019360, 0.019420, 0.019481");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.014637, 0.014697, 0.014792, 0.014817, 0.014765", \
                           "0.014508, 0.014568, 0.014664, 0.014702, 0.014746", \
                           "0.015395, 0.015452, 0.015548, 0.015588, 0.015600", \
                           "0.020834, 0.020888, 0.020983, 0.021027, 0.021043", \
                           "0.035157, 0.035208, 0.035300, 0.035349, 0.035362");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.15746, 0.18959, 0.29706, 0.50193, 1.17923", \
                           "0.17406, 0.20603, 0.31333, 0.51826, 1.19600", \
                           "0.22011, 0.25192, 0.35907, 0.56396, 1.24177", \
                           "0.34049, 0.37227, 0.47933, 0.68424, 1.36196", \
                           "0.57136, 0.60315, 0.71000, 0.91510, 1.59311");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.26913, 0.28597, 0.33159, 0.40317, 0.62404", \
                           "0.27780, 0.29478, 0.34057, 0.41238, 0.63386", \
                           "0.31165, 0.32859, 0.37441, 0.44623, 0.66795", \
                           "0.44734, 0.46425, 0.51008, 0.58189, 0.80359", \
                           "0.78881, 0.80580, 0.85176, 0.92368, 1.14533");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.04846, 0.08453, 0.22382, 0.51319, 1.48535", \
                           "0.04821, 0.08418, 0.22368, 0.51319, 1.48535", \
                           "0.04802, 0.08394, 0.22359, 0.51318, 1.48534", \
                           "0.04867, 0.08437, 0.22370, 0.51319, 1.48535", \
                           "0.05002, 0.08501, 0.22405, 0.51380, 1.48565");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.02943, 0.04135, 0.08285, 0.16494, 0.45337", \
                           "0.02945, 0.04137, 0.08286, 0.16496, 0.45338", \
                           "0.02946, 0.04139, 0.08288, 0.16497, 0.45337", \
                           "0.02960, 0.04148, 0.08294, 0.16501, 0.45340", \
                           "0.03040, 0.04222, 0.08339, 0.16524, 0.45351");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.017876, 0.017924, 0.018033, 0.018115, 0.018147", \
                           "0.017561, 0.017608, 0.017716, 0.017793, 0.017885", \
                           "0.017430, 0.017475, 0.017581, 0.017656, 0.017720", \
                           "0.017959, 0.017996, 0.018090, 0.018165, 0.018242", \
                           "0.019387, 0.019410, 0.019492, 0.019562, 0.019627");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.015229, 0.015282, 0.015377, 0.015423, 0.015392", \
                           "0.014823, 0.014886, 0.014993, 0.015053, 0.015055", \
                           "0.015195, 0.015256, 0.015363, 0.015420, 0.015458", \
                           "0.018941, 0.018996, 0.019099, 0.019153, 0.019184", \
                           "0.029564, 0.029615, 0.029709, 0.029765, 0.029786");
                }
            }
        }
    }
}
