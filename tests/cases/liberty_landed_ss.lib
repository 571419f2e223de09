/* tests/cases: the Liberty as it landed in issue 2 (commit 49a5006, views/lib/kuplet__ss_100C_1v60.lib), kept as a case.
 * Its faults must each be caught: max_capacitance past what max_transition allows (ss), no internal
 * power on the input pins, a leakage statement (VPWR) that its values (VPWR+VPB) do not follow. */
/* kuplet__ss_100C_1v60 -- Kuplet DCVS standard cells, NLDM, written by tcl/charz.tcl. Do not edit: regenerate.
 * Corner: sky130 combined models 'ss', 100 C, VDD 1.60 V; R+C extracted netlists (Magic).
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
library ("kuplet__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.60;
        process : 1.0000000000;
        temperature : 100.0;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 100.0;
    nom_voltage : 1.60;
    voltage_map("VPWR", 1.60);
    voltage_map("VPB", 1.60);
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
        cell_leakage_power : 0.0137842;
        leakage_power () {
            value : 0.0127803;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0135920;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0146692;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0140953;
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
            capacitance : 0.002457;
            rise_capacitance : 0.002457;
            fall_capacitance : 0.002457;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003024;
            rise_capacitance : 0.003032;
            fall_capacitance : 0.003016;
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
                    values("0.29650, 0.35871, 0.52507, 0.83107, 1.84409", \
                           "0.31103, 0.37285, 0.53909, 0.84525, 1.85858", \
                           "0.35407, 0.41483, 0.58045, 0.88677, 1.90055", \
                           "0.55592, 0.61589, 0.78121, 1.08766, 2.10165", \
                           "1.15830, 1.21975, 1.38532, 1.69199, 2.70629");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.46970, 0.49533, 0.56624, 0.68019, 1.03965", \
                           "0.48262, 0.50828, 0.57923, 0.69327, 1.05310", \
                           "0.52573, 0.55131, 0.62222, 0.73632, 1.09637", \
                           "0.69292, 0.71847, 0.78934, 0.90354, 1.26380", \
                           "1.04447, 1.07006, 1.14113, 1.25563, 1.61603");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.11242, 0.15638, 0.33881, 0.75846, 2.18655", \
                           "0.11157, 0.15567, 0.33860, 0.75845, 2.18655", \
                           "0.10923, 0.15370, 0.33813, 0.75842, 2.18655", \
                           "0.10801, 0.15268, 0.33784, 0.75841, 2.18656", \
                           "0.11875, 0.15817, 0.33862, 0.75844, 2.18656");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.04449, 0.06375, 0.13173, 0.26728, 0.74273", \
                           "0.04450, 0.06377, 0.13174, 0.26729, 0.74272", \
                           "0.04452, 0.06380, 0.13177, 0.26729, 0.74271", \
                           "0.04457, 0.06386, 0.13181, 0.26729, 0.74274", \
                           "0.04488, 0.06413, 0.13213, 0.26758, 0.74282");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.013064, 0.013052, 0.013055, 0.013044, 0.013034", \
                           "0.012920, 0.012908, 0.012914, 0.012910, 0.012880", \
                           "0.012840, 0.012830, 0.012836, 0.012839, 0.012826", \
                           "0.014990, 0.014978, 0.014986, 0.014993, 0.014990", \
                           "0.023017, 0.022985, 0.022980, 0.022994, 0.023003");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.014871, 0.014923, 0.014977, 0.014954, 0.014906", \
                           "0.014553, 0.014605, 0.014659, 0.014633, 0.014575", \
                           "0.014166, 0.014215, 0.014263, 0.014240, 0.014188", \
                           "0.014040, 0.014088, 0.014133, 0.014114, 0.014072", \
                           "0.014688, 0.014732, 0.014781, 0.014774, 0.014735");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.31683, 0.38062, 0.54921, 0.85689, 1.87151", \
                           "0.32979, 0.39287, 0.56104, 0.86874, 1.88381", \
                           "0.36314, 0.42491, 0.59221, 0.89995, 1.91515", \
                           "0.52653, 0.58715, 0.75343, 1.06112, 2.07680", \
                           "1.00559, 1.06960, 1.23685, 1.54404, 2.55971");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.45899, 0.48503, 0.55717, 0.67265, 1.03286", \
                           "0.47373, 0.49977, 0.57194, 0.68750, 1.04905", \
                           "0.52095, 0.54698, 0.61914, 0.73473, 1.09653", \
                           "0.68192, 0.70795, 0.78011, 0.89571, 1.25760", \
                           "0.99668, 1.02274, 1.09499, 1.21073, 1.57288");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.11527, 0.15849, 0.33890, 0.75844, 2.18655", \
                           "0.11360, 0.15707, 0.33856, 0.75843, 2.18656", \
                           "0.11068, 0.15462, 0.33800, 0.75839, 2.18655", \
                           "0.10935, 0.15355, 0.33788, 0.75839, 2.18656", \
                           "0.12424, 0.16248, 0.33980, 0.75862, 2.18657");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.04578, 0.06507, 0.13297, 0.26848, 0.74381", \
                           "0.04578, 0.06508, 0.13298, 0.26849, 0.74380", \
                           "0.04579, 0.06510, 0.13300, 0.26849, 0.74379", \
                           "0.04582, 0.06513, 0.13301, 0.26851, 0.74380", \
                           "0.04619, 0.06544, 0.13328, 0.26879, 0.74407");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.013606, 0.013599, 0.013642, 0.013679, 0.013696", \
                           "0.013322, 0.013316, 0.013360, 0.013399, 0.013406", \
                           "0.012990, 0.012987, 0.013030, 0.013070, 0.013100", \
                           "0.014387, 0.014377, 0.014404, 0.014443, 0.014486", \
                           "0.020215, 0.020187, 0.020188, 0.020212, 0.020260");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.014395, 0.014446, 0.014531, 0.014576, 0.014560", \
                           "0.014177, 0.014228, 0.014311, 0.014352, 0.014377", \
                           "0.013994, 0.014042, 0.014123, 0.014163, 0.014192", \
                           "0.014082, 0.014129, 0.014204, 0.014242, 0.014270", \
                           "0.014737, 0.014782, 0.014852, 0.014887, 0.014914");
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
                    values("0.30236, 0.35104, 0.51031, 0.81679, 1.83113", \
                           "0.31833, 0.36658, 0.52561, 0.83213, 1.84691", \
                           "0.36561, 0.41329, 0.57199, 0.87850, 1.89343", \
                           "0.53601, 0.58319, 0.74158, 1.04817, 2.06336", \
                           "0.88871, 0.93582, 1.09395, 1.40065, 2.41611");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.49139, 0.51778, 0.59028, 0.70570, 1.06622", \
                           "0.50450, 0.53089, 0.60342, 0.71890, 1.07967", \
                           "0.54365, 0.56996, 0.64245, 0.75798, 1.11919", \
                           "0.74304, 0.76930, 0.84175, 0.95731, 1.31857", \
                           "1.34879, 1.37505, 1.44751, 1.56314, 1.92443");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.07774, 0.12749, 0.33003, 0.75635, 2.18576", \
                           "0.07695, 0.12668, 0.32983, 0.75633, 2.18575", \
                           "0.07591, 0.12563, 0.32959, 0.75631, 2.18575", \
                           "0.07529, 0.12493, 0.32944, 0.75630, 2.18576", \
                           "0.07651, 0.12550, 0.32952, 0.75632, 2.18576");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.04702, 0.06619, 0.13383, 0.26898, 0.74397", \
                           "0.04702, 0.06620, 0.13384, 0.26898, 0.74398", \
                           "0.04704, 0.06621, 0.13384, 0.26898, 0.74399", \
                           "0.04707, 0.06626, 0.13386, 0.26899, 0.74399", \
                           "0.04742, 0.06651, 0.13400, 0.26902, 0.74402");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.014850, 0.014875, 0.014935, 0.014976, 0.015000", \
                           "0.014533, 0.014559, 0.014620, 0.014656, 0.014666", \
                           "0.014148, 0.014176, 0.014237, 0.014274, 0.014290", \
                           "0.014024, 0.014050, 0.014110, 0.014150, 0.014181", \
                           "0.014669, 0.014690, 0.014742, 0.014787, 0.014829");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.013109, 0.013158, 0.013236, 0.013262, 0.013279", \
                           "0.012962, 0.013011, 0.013090, 0.013121, 0.013118", \
                           "0.012879, 0.012925, 0.013000, 0.013033, 0.013045", \
                           "0.015029, 0.015073, 0.015147, 0.015181, 0.015194", \
                           "0.023068, 0.023109, 0.023181, 0.023220, 0.023234");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.26513, 0.31439, 0.47559, 0.78245, 1.79681", \
                           "0.28207, 0.33107, 0.49204, 0.79892, 1.81422", \
                           "0.33143, 0.38017, 0.54090, 0.84771, 1.86319", \
                           "0.49433, 0.54277, 0.70323, 1.01008, 2.02549", \
                           "0.81014, 0.85861, 1.01899, 1.32621, 2.34174");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.51619, 0.54240, 0.61462, 0.73007, 1.09100", \
                           "0.52662, 0.55308, 0.62556, 0.74111, 1.10249", \
                           "0.55515, 0.58152, 0.65412, 0.76979, 1.13130", \
                           "0.71551, 0.74178, 0.81430, 0.92998, 1.29147", \
                           "1.20061, 1.22693, 1.29950, 1.41522, 1.77664");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.07680, 0.12886, 0.33158, 0.75662, 2.18583", \
                           "0.07637, 0.12834, 0.33140, 0.75661, 2.18583", \
                           "0.07596, 0.12786, 0.33124, 0.75660, 2.18584", \
                           "0.07590, 0.12758, 0.33112, 0.75659, 2.18583", \
                           "0.07732, 0.12845, 0.33167, 0.75693, 2.18584");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.04701, 0.06618, 0.13379, 0.26894, 0.74398", \
                           "0.04701, 0.06619, 0.13380, 0.26894, 0.74397", \
                           "0.04703, 0.06621, 0.13381, 0.26895, 0.74399", \
                           "0.04707, 0.06626, 0.13385, 0.26897, 0.74398", \
                           "0.04749, 0.06655, 0.13409, 0.26910, 0.74403");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.014383, 0.014421, 0.014502, 0.014560, 0.014562", \
                           "0.014166, 0.014203, 0.014282, 0.014336, 0.014378", \
                           "0.013983, 0.014019, 0.014096, 0.014147, 0.014192", \
                           "0.014070, 0.014102, 0.014173, 0.014223, 0.014268", \
                           "0.014723, 0.014745, 0.014805, 0.014856, 0.014907");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.013652, 0.013695, 0.013766, 0.013802, 0.013826", \
                           "0.013369, 0.013421, 0.013499, 0.013540, 0.013553", \
                           "0.013030, 0.013078, 0.013161, 0.013205, 0.013238", \
                           "0.014427, 0.014471, 0.014549, 0.014592, 0.014621", \
                           "0.020266, 0.020307, 0.020382, 0.020424, 0.020450");
                }
            }
        }
    }
}
