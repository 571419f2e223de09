/* kuplet__tt_025C_1v80 -- Kuplet DCVS standard cells, NLDM, written by tcl/charz.tcl. Do not edit: regenerate.
 * Corner: sky130 combined models 'tt', 25 C, VDD 1.80 V; R+C extracted netlists (Magic).
 * Supplies: VPWR and VPB each on its own ideal source at VDD; VGND and VNB at 0.
 * Input: linear ramp 0-100 %; a slew s (20-80 %) is a ramp of s/0.6 (slew_derate_from_library 1.0).
 * Delay 50 % in -> 50 % out. Output transition: 20-80 % time, not derated.
 * Arc: side inputs at the first sensitizing assignment of the function (binary order); only the
 *   measured output loaded, other outputs open.
 * Internal energy (pJ): VDD x supply (VPWR+VPB) charge over the edge's settled window, minus
 *   C_load x VDD^2 on an output rise (the load's share, counted by STA as switching power),
 *   divided among the outputs that switch on that edge (X and Y of a dual-rail cell), so a
 *   tool that adds internal power per switching output counts the cell's energy once.
 * Input internal energy (pJ, input pins): for each input and each assignment of the other inputs
 *   under which no output switches when it toggles (its 'when'), VDD x supply (VPWR+VPB) charge over
 *   the input's rising (falling) edge's settled window (3 ns + the ramp), per input slew, every output at 1e-18 F;
 *   nothing subtracted. A cell where every toggle switches an output has none.
 * Input capacitance: charge into the pin over its rising (falling) edge / VDD, at slew index 2,
 *   load index 2 of the pin's first arc; capacitance = mean of rise and fall.
 * Leakage: DC (VPWR+VPB) current x VDD per input state (gmin 1e-15 S); cell_leakage_power = mean over the states.
 * max_capacitance (output pins): the largest load at which every rise_transition and fall_transition
 *   table of every arc of the pin, at every slew of the index, stays <= max_transition (the pin's,
 *   else default_max_transition 1.50000); linear along the load axis, rounded down to 0.000001 pF,
 *   never beyond the last load of the axis.
 * The layout each cell was characterized from (its id, tcl/kuplet.tcl layout_id; the LEF and the
 *   GDS stamp of the same cell carry the same id):
 * layout kuplet__dcvs_and2_1 0d3a0a69d7efab18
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
    power_lut_template ("energy_in_5_0") {
        variable_1 : "input_transition_time";
        index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
    }
    cell ("kuplet__dcvs_and2_1") {
        area : 18.7680;
        cell_leakage_power : 0.0084993;
        leakage_power () {
            value : 0.0057898;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0085037;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0084684;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0112354;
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
            capacitance : 0.003724;
            rise_capacitance : 0.003724;
            fall_capacitance : 0.003724;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!B";
                rise_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("-0.000524, -0.000827, -0.001027, -0.000846, 0.000544");
                }
                fall_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("0.011072, 0.010762, 0.010713, 0.011030, 0.012452");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003627;
            rise_capacitance : 0.003638;
            fall_capacitance : 0.003616;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!A";
                rise_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("-0.000913, -0.001224, -0.001414, -0.001220, 0.000177");
                }
                fall_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("0.010064, 0.009762, 0.009724, 0.010057, 0.011522");
                }
            }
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
                    values("0.11545, 0.13732, 0.19768, 0.29549, 0.61507", \
                           "0.13086, 0.15252, 0.21258, 0.31054, 0.63136", \
                           "0.18019, 0.20158, 0.26142, 0.35945, 0.68021", \
                           "0.35413, 0.37638, 0.43668, 0.53498, 0.85585", \
                           "0.78317, 0.80763, 0.86861, 0.96663, 1.28813");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.22540, 0.23685, 0.26851, 0.31639, 0.45973", \
                           "0.23805, 0.24948, 0.28112, 0.32914, 0.47229", \
                           "0.27909, 0.29049, 0.32208, 0.37013, 0.51356", \
                           "0.38227, 0.39368, 0.42536, 0.47353, 0.61692", \
                           "0.57500, 0.58644, 0.61815, 0.66643, 0.80996");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.04635, 0.06467, 0.12377, 0.25293, 0.71226", \
                           "0.04581, 0.06403, 0.12332, 0.25283, 0.71224", \
                           "0.04523, 0.06339, 0.12284, 0.25271, 0.71226", \
                           "0.05149, 0.06750, 0.12389, 0.25279, 0.71225", \
                           "0.06488, 0.07693, 0.12685, 0.25391, 0.71288");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.02386, 0.03186, 0.05939, 0.11212, 0.29542", \
                           "0.02388, 0.03188, 0.05941, 0.11212, 0.29543", \
                           "0.02391, 0.03191, 0.05946, 0.11216, 0.29544", \
                           "0.02406, 0.03215, 0.05967, 0.11227, 0.29544", \
                           "0.02465, 0.03247, 0.05981, 0.11245, 0.29576");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.019089, 0.019057, 0.019027, 0.018971, 0.018745", \
                           "0.018920, 0.018893, 0.018872, 0.018835, 0.018806", \
                           "0.020497, 0.020473, 0.020469, 0.020449, 0.020428", \
                           "0.028728, 0.028666, 0.028635, 0.028649, 0.028632", \
                           "0.049874, 0.049757, 0.049616, 0.049577, 0.049581");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.024697, 0.024789, 0.024966, 0.024988, 0.024905", \
                           "0.023859, 0.023946, 0.024112, 0.024127, 0.024014", \
                           "0.023501, 0.023584, 0.023739, 0.023757, 0.023698", \
                           "0.024159, 0.024236, 0.024384, 0.024418, 0.024348", \
                           "0.026330, 0.026408, 0.026557, 0.026615, 0.026567");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.12533, 0.14801, 0.21016, 0.30926, 0.63060", \
                           "0.13774, 0.16004, 0.22157, 0.32076, 0.64296", \
                           "0.17514, 0.19692, 0.25765, 0.35676, 0.67900", \
                           "0.30783, 0.33092, 0.39225, 0.49112, 0.81329", \
                           "0.63428, 0.65999, 0.72333, 0.82203, 1.14376");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.24036, 0.25212, 0.28452, 0.33333, 0.47781", \
                           "0.25516, 0.26692, 0.29934, 0.34834, 0.49273", \
                           "0.29769, 0.30945, 0.34187, 0.39089, 0.53557", \
                           "0.40113, 0.41291, 0.44537, 0.49442, 0.63900", \
                           "0.59616, 0.60794, 0.64042, 0.68949, 0.83410");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.04761, 0.06581, 0.12386, 0.25279, 0.71224", \
                           "0.04675, 0.06481, 0.12323, 0.25266, 0.71223", \
                           "0.04595, 0.06398, 0.12285, 0.25260, 0.71224", \
                           "0.05235, 0.06884, 0.12462, 0.25300, 0.71222", \
                           "0.06449, 0.07857, 0.12883, 0.25437, 0.71278");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.02524, 0.03316, 0.06047, 0.11298, 0.29609", \
                           "0.02524, 0.03317, 0.06049, 0.11302, 0.29611", \
                           "0.02527, 0.03317, 0.06049, 0.11302, 0.29612", \
                           "0.02537, 0.03335, 0.06065, 0.11314, 0.29612", \
                           "0.02564, 0.03374, 0.06090, 0.11328, 0.29636");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.020113, 0.020097, 0.020186, 0.020288, 0.020272", \
                           "0.019583, 0.019572, 0.019661, 0.019763, 0.019847", \
                           "0.020278, 0.020259, 0.020320, 0.020417, 0.020548", \
                           "0.026082, 0.026029, 0.026024, 0.026079, 0.026183", \
                           "0.042044, 0.041940, 0.041852, 0.041820, 0.041877");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.025632, 0.025709, 0.025897, 0.026022, 0.026123", \
                           "0.025124, 0.025199, 0.025386, 0.025517, 0.025597", \
                           "0.025048, 0.025121, 0.025305, 0.025435, 0.025564", \
                           "0.025912, 0.025981, 0.026156, 0.026284, 0.026380", \
                           "0.028394, 0.028464, 0.028633, 0.028755, 0.028841");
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
                    values("0.12388, 0.14189, 0.19990, 0.30075, 0.62389", \
                           "0.13992, 0.15769, 0.21517, 0.31603, 0.63896", \
                           "0.18342, 0.20098, 0.25805, 0.35889, 0.68208", \
                           "0.28797, 0.30543, 0.36213, 0.46298, 0.78624", \
                           "0.48205, 0.49961, 0.55607, 0.65680, 0.98014");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.21861, 0.23018, 0.26159, 0.30967, 0.45387", \
                           "0.23242, 0.24392, 0.27535, 0.32358, 0.46950", \
                           "0.28015, 0.29161, 0.32301, 0.37120, 0.51692", \
                           "0.45537, 0.46683, 0.49822, 0.54629, 0.69124", \
                           "0.88780, 0.89937, 0.93087, 0.97900, 1.12303");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.03352, 0.05274, 0.12049, 0.25439, 0.71347", \
                           "0.03304, 0.05207, 0.11987, 0.25416, 0.71343", \
                           "0.03276, 0.05164, 0.11946, 0.25401, 0.71340", \
                           "0.03334, 0.05186, 0.11937, 0.25398, 0.71342", \
                           "0.03539, 0.05306, 0.11961, 0.25403, 0.71347");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.02453, 0.03239, 0.06012, 0.11413, 0.30242", \
                           "0.02454, 0.03240, 0.06014, 0.11412, 0.30244", \
                           "0.02457, 0.03242, 0.06013, 0.11414, 0.30244", \
                           "0.02477, 0.03262, 0.06027, 0.11429, 0.30243", \
                           "0.02538, 0.03331, 0.06078, 0.11448, 0.30256");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.024687, 0.024759, 0.024922, 0.025032, 0.025158", \
                           "0.023853, 0.023926, 0.024089, 0.024195, 0.024237", \
                           "0.023495, 0.023565, 0.023725, 0.023838, 0.023976", \
                           "0.024148, 0.024203, 0.024343, 0.024461, 0.024585", \
                           "0.026317, 0.026351, 0.026449, 0.026553, 0.026690");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.019151, 0.019229, 0.019332, 0.019296, 0.019037", \
                           "0.018973, 0.019043, 0.019146, 0.019121, 0.019054", \
                           "0.020549, 0.020613, 0.020709, 0.020672, 0.020562", \
                           "0.028799, 0.028858, 0.028941, 0.028865, 0.028564", \
                           "0.049979, 0.050030, 0.050103, 0.050010, 0.049492");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.12128, 0.13938, 0.19869, 0.30042, 0.62384", \
                           "0.13807, 0.15605, 0.21509, 0.31689, 0.64019", \
                           "0.18194, 0.19980, 0.25862, 0.36046, 0.68407", \
                           "0.28610, 0.30392, 0.36247, 0.46433, 0.78804", \
                           "0.48196, 0.50002, 0.55844, 0.66023, 0.98404");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.23151, 0.24319, 0.27474, 0.32279, 0.46768", \
                           "0.24134, 0.25290, 0.28446, 0.33273, 0.47879", \
                           "0.27642, 0.28788, 0.31932, 0.36757, 0.51335", \
                           "0.41112, 0.42259, 0.45404, 0.50216, 0.64732", \
                           "0.74267, 0.75428, 0.78584, 0.83399, 0.97825");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.03344, 0.05311, 0.12267, 0.25614, 0.71386", \
                           "0.03323, 0.05280, 0.12227, 0.25596, 0.71382", \
                           "0.03316, 0.05263, 0.12204, 0.25584, 0.71381", \
                           "0.03392, 0.05305, 0.12205, 0.25581, 0.71381", \
                           "0.03635, 0.05455, 0.12239, 0.25585, 0.71386");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.02452, 0.03238, 0.06010, 0.11411, 0.30240", \
                           "0.02452, 0.03238, 0.06011, 0.11411, 0.30244", \
                           "0.02454, 0.03239, 0.06014, 0.11414, 0.30240", \
                           "0.02477, 0.03264, 0.06034, 0.11431, 0.30249", \
                           "0.02568, 0.03344, 0.06084, 0.11454, 0.30256");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.025643, 0.025737, 0.025929, 0.026037, 0.026132", \
                           "0.025135, 0.025228, 0.025420, 0.025539, 0.025624", \
                           "0.025056, 0.025143, 0.025331, 0.025458, 0.025591", \
                           "0.025914, 0.025982, 0.026144, 0.026275, 0.026391", \
                           "0.028390, 0.028430, 0.028549, 0.028665, 0.028869");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.020182, 0.020277, 0.020402, 0.020379, 0.020170", \
                           "0.019637, 0.019716, 0.019839, 0.019821, 0.019724", \
                           "0.020328, 0.020395, 0.020499, 0.020474, 0.020362", \
                           "0.026146, 0.026207, 0.026292, 0.026228, 0.025980", \
                           "0.042135, 0.042185, 0.042259, 0.042170, 0.041709");
                }
            }
        }
    }
}
