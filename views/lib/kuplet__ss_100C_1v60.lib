/* kuplet__ss_100C_1v60 -- Kuplet DCVS standard cells, NLDM, written by tcl/charz.tcl. Do not edit: regenerate.
 * Corner: sky130 combined models 'ss', 100 C, VDD 1.60 V; R+C extracted netlists (Magic).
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
    power_lut_template ("energy_in_5_0") {
        variable_1 : "input_transition_time";
        index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
    }
    cell ("kuplet__dcvs_and2_1") {
        area : 18.7680;
        cell_leakage_power : 0.0273075;
        leakage_power () {
            value : 0.0236426;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0270446;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0273429;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0312000;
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
            capacitance : 0.003642;
            rise_capacitance : 0.003642;
            fall_capacitance : 0.003642;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!B";
                rise_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("-0.000199, -0.000404, -0.000601, -0.000657, -0.000283");
                }
                fall_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("0.008808, 0.008568, 0.008459, 0.008492, 0.008884");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003546;
            rise_capacitance : 0.003560;
            fall_capacitance : 0.003532;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!A";
                rise_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("-0.000564, -0.000777, -0.000973, -0.001027, -0.000664");
                }
                fall_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("0.008047, 0.007784, 0.007683, 0.007721, 0.008126");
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
                    values("0.21136, 0.24578, 0.33341, 0.46851, 0.90688", \
                           "0.22638, 0.26050, 0.34779, 0.48297, 0.92149", \
                           "0.27276, 0.30621, 0.39261, 0.52781, 0.96659", \
                           "0.47554, 0.50835, 0.59428, 0.72965, 1.16861", \
                           "1.03365, 1.06878, 1.15573, 1.29138, 1.73066");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.34437, 0.36067, 0.40656, 0.47699, 0.68921", \
                           "0.35708, 0.37337, 0.41929, 0.48981, 0.70198", \
                           "0.40010, 0.41636, 0.46218, 0.53271, 0.74504", \
                           "0.53314, 0.54936, 0.59512, 0.66569, 0.87824", \
                           "0.77581, 0.79208, 0.83796, 0.90876, 1.12175");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.07747, 0.10059, 0.17348, 0.34304, 0.95790", \
                           "0.07670, 0.09979, 0.17300, 0.34293, 0.95790", \
                           "0.07488, 0.09797, 0.17204, 0.34272, 0.95788", \
                           "0.07464, 0.09741, 0.17156, 0.34259, 0.95786", \
                           "0.08923, 0.10714, 0.17471, 0.34356, 0.95791");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.03472, 0.04645, 0.08730, 0.16635, 0.44220", \
                           "0.03473, 0.04647, 0.08733, 0.16636, 0.44219", \
                           "0.03476, 0.04648, 0.08735, 0.16636, 0.44220", \
                           "0.03484, 0.04657, 0.08744, 0.16642, 0.44223", \
                           "0.03532, 0.04693, 0.08780, 0.16673, 0.44270");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.017195, 0.017163, 0.017154, 0.017148, 0.017134", \
                           "0.016955, 0.016924, 0.016917, 0.016910, 0.016862", \
                           "0.017124, 0.017098, 0.017094, 0.017095, 0.017084", \
                           "0.021354, 0.021320, 0.021318, 0.021333, 0.021331", \
                           "0.034447, 0.034377, 0.034322, 0.034321, 0.034350");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.020061, 0.020134, 0.020282, 0.020322, 0.020264", \
                           "0.019521, 0.019592, 0.019737, 0.019775, 0.019704", \
                           "0.018995, 0.019063, 0.019197, 0.019234, 0.019184", \
                           "0.019149, 0.019213, 0.019338, 0.019378, 0.019347", \
                           "0.020241, 0.020305, 0.020429, 0.020484, 0.020469");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.22913, 0.26442, 0.35374, 0.49017, 0.92926", \
                           "0.24290, 0.27775, 0.36652, 0.50291, 0.94302", \
                           "0.27748, 0.31142, 0.39892, 0.53522, 0.97533", \
                           "0.43766, 0.47098, 0.55739, 0.69339, 1.13376", \
                           "0.86910, 0.90652, 0.99618, 1.13238, 1.57251");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.36537, 0.38195, 0.42864, 0.50027, 0.71394", \
                           "0.38007, 0.39666, 0.44337, 0.51508, 0.72903", \
                           "0.42617, 0.44275, 0.48944, 0.56117, 0.77527", \
                           "0.55980, 0.57638, 0.62306, 0.69479, 0.90903", \
                           "0.80204, 0.81862, 0.86538, 0.93720, 1.15165");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.07924, 0.10204, 0.17354, 0.34287, 0.95787", \
                           "0.07812, 0.10090, 0.17292, 0.34273, 0.95787", \
                           "0.07582, 0.09864, 0.17182, 0.34253, 0.95786", \
                           "0.07701, 0.09870, 0.17167, 0.34251, 0.95783", \
                           "0.09354, 0.11198, 0.17719, 0.34431, 0.95811");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.03608, 0.04783, 0.08866, 0.16762, 0.44337", \
                           "0.03609, 0.04785, 0.08868, 0.16763, 0.44337", \
                           "0.03610, 0.04786, 0.08869, 0.16764, 0.44334", \
                           "0.03616, 0.04792, 0.08872, 0.16767, 0.44337", \
                           "0.03659, 0.04824, 0.08901, 0.16794, 0.44373");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.018003, 0.017975, 0.018023, 0.018098, 0.018096", \
                           "0.017621, 0.017596, 0.017643, 0.017712, 0.017757", \
                           "0.017288, 0.017266, 0.017310, 0.017380, 0.017452", \
                           "0.020137, 0.020103, 0.020115, 0.020166, 0.020254", \
                           "0.029704, 0.029642, 0.029598, 0.029611, 0.029659");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.020704, 0.020771, 0.020928, 0.021045, 0.021098", \
                           "0.020339, 0.020405, 0.020560, 0.020671, 0.020740", \
                           "0.020088, 0.020151, 0.020302, 0.020411, 0.020496", \
                           "0.020444, 0.020504, 0.020647, 0.020752, 0.020840", \
                           "0.021706, 0.021763, 0.021897, 0.021995, 0.022074");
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
                    values("0.18808, 0.21386, 0.29381, 0.43141, 0.87236", \
                           "0.20427, 0.22971, 0.30905, 0.44662, 0.88742", \
                           "0.25123, 0.27628, 0.35495, 0.49244, 0.93332", \
                           "0.38667, 0.41148, 0.48970, 0.62723, 1.06839", \
                           "0.63130, 0.65610, 0.73389, 0.87139, 1.31280");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.37772, 0.39430, 0.44004, 0.51061, 0.72544", \
                           "0.39119, 0.40766, 0.45338, 0.52400, 0.73894", \
                           "0.43414, 0.45050, 0.49613, 0.56685, 0.78204", \
                           "0.63478, 0.65109, 0.69663, 0.76726, 0.98201", \
                           "1.19704, 1.21336, 1.25900, 1.32966, 1.54349");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.04995, 0.07532, 0.16406, 0.34310, 0.95880", \
                           "0.04927, 0.07445, 0.16337, 0.34288, 0.95877", \
                           "0.04854, 0.07351, 0.16264, 0.34264, 0.95874", \
                           "0.04873, 0.07340, 0.16236, 0.34251, 0.95872", \
                           "0.05007, 0.07411, 0.16239, 0.34253, 0.95876");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.03561, 0.04720, 0.08836, 0.16897, 0.45061", \
                           "0.03562, 0.04721, 0.08836, 0.16898, 0.45058", \
                           "0.03563, 0.04722, 0.08839, 0.16899, 0.45059", \
                           "0.03569, 0.04730, 0.08843, 0.16905, 0.45062", \
                           "0.03624, 0.04780, 0.08877, 0.16924, 0.45075");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.020048, 0.020094, 0.020202, 0.020271, 0.020330", \
                           "0.019510, 0.019557, 0.019666, 0.019732, 0.019762", \
                           "0.018986, 0.019034, 0.019145, 0.019214, 0.019265", \
                           "0.019137, 0.019178, 0.019279, 0.019356, 0.019409", \
                           "0.020226, 0.020255, 0.020340, 0.020421, 0.020511");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.017257, 0.017329, 0.017435, 0.017438, 0.017361", \
                           "0.017011, 0.017076, 0.017180, 0.017177, 0.017069", \
                           "0.017174, 0.017231, 0.017329, 0.017329, 0.017246", \
                           "0.021406, 0.021460, 0.021550, 0.021536, 0.021385", \
                           "0.034518, 0.034570, 0.034653, 0.034630, 0.034357");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.18327, 0.20912, 0.29116, 0.42990, 0.87121", \
                           "0.20034, 0.22601, 0.30766, 0.44639, 0.88775", \
                           "0.24851, 0.27401, 0.35531, 0.49403, 0.93551", \
                           "0.38336, 0.40875, 0.48982, 0.62864, 1.07047", \
                           "0.62701, 0.65250, 0.73325, 0.87208, 1.31419");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.39848, 0.41530, 0.46131, 0.53204, 0.74616", \
                           "0.40999, 0.42661, 0.47260, 0.54340, 0.75870", \
                           "0.44017, 0.45657, 0.50232, 0.57315, 0.78845", \
                           "0.59801, 0.61432, 0.65988, 0.73054, 0.94547", \
                           "1.03768, 1.05405, 1.09976, 1.17045, 1.38457");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.04955, 0.07580, 0.16722, 0.34543, 0.95938", \
                           "0.04918, 0.07531, 0.16672, 0.34522, 0.95936", \
                           "0.04890, 0.07492, 0.16632, 0.34504, 0.95933", \
                           "0.04943, 0.07516, 0.16626, 0.34495, 0.95932", \
                           "0.05120, 0.07634, 0.16641, 0.34494, 0.95936");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.03560, 0.04720, 0.08836, 0.16898, 0.45061", \
                           "0.03561, 0.04721, 0.08835, 0.16897, 0.45059", \
                           "0.03563, 0.04723, 0.08837, 0.16897, 0.45060", \
                           "0.03568, 0.04726, 0.08844, 0.16903, 0.45063", \
                           "0.03644, 0.04782, 0.08881, 0.16928, 0.45074");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.020707, 0.020775, 0.020915, 0.021003, 0.021046", \
                           "0.020341, 0.020409, 0.020548, 0.020631, 0.020682", \
                           "0.020090, 0.020155, 0.020291, 0.020379, 0.020448", \
                           "0.020442, 0.020495, 0.020616, 0.020710, 0.020788", \
                           "0.021696, 0.021735, 0.021834, 0.021924, 0.022013");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.018073, 0.018160, 0.018287, 0.018297, 0.018144", \
                           "0.017681, 0.017755, 0.017876, 0.017883, 0.017776", \
                           "0.017338, 0.017398, 0.017504, 0.017513, 0.017428", \
                           "0.020188, 0.020243, 0.020334, 0.020325, 0.020192", \
                           "0.029773, 0.029821, 0.029906, 0.029886, 0.029649");
                }
            }
        }
    }
}
