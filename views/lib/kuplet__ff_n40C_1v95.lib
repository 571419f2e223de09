/* kuplet__ff_n40C_1v95 -- Kuplet DCVS standard cells, NLDM, written by tcl/charz.tcl. Do not edit: regenerate.
 * Corner: sky130 combined models 'ff', -40 C, VDD 1.95 V; R+C extracted netlists (Magic).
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
library ("kuplet__ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.95;
        process : 1.0000000000;
        temperature : -40.0;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : -40.0;
    nom_voltage : 1.95;
    voltage_map("VPWR", 1.95);
    voltage_map("VPB", 1.95);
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
        cell_leakage_power : 0.0256124;
        leakage_power () {
            value : 0.0168532;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0256123;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0256123;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0343717;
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
            capacitance : 0.003790;
            rise_capacitance : 0.003789;
            fall_capacitance : 0.003790;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!B";
                rise_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("-0.000943, -0.001290, -0.001412, -0.000508, 0.004007");
                }
                fall_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("0.012870, 0.012573, 0.012697, 0.013832, 0.018292");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.003691;
            rise_capacitance : 0.003700;
            fall_capacitance : 0.003683;
            max_transition : 1.50000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                when : "!A";
                rise_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("-0.001276, -0.001634, -0.001730, -0.000783, 0.003790");
                }
                fall_power ("energy_in_5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    values("0.011650, 0.011389, 0.011531, 0.012723, 0.017312");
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
                    values("0.07289, 0.08923, 0.13856, 0.22466, 0.50977", \
                           "0.08828, 0.10454, 0.15379, 0.23997, 0.52515", \
                           "0.13277, 0.14901, 0.19832, 0.28470, 0.57007", \
                           "0.25943, 0.27709, 0.32685, 0.41348, 0.69895", \
                           "0.55460, 0.57445, 0.62446, 0.70993, 0.99494");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.16182, 0.17059, 0.19433, 0.22969, 0.33451", \
                           "0.17406, 0.18280, 0.20651, 0.24202, 0.34649", \
                           "0.20872, 0.21745, 0.24113, 0.27665, 0.38112", \
                           "0.28856, 0.29730, 0.32108, 0.35675, 0.46152", \
                           "0.45389, 0.46266, 0.48656, 0.52235, 0.62702");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.03270, 0.04898, 0.10483, 0.22320, 0.63491", \
                           "0.03239, 0.04859, 0.10452, 0.22313, 0.63490", \
                           "0.03368, 0.04916, 0.10436, 0.22308, 0.63489", \
                           "0.04243, 0.05542, 0.10628, 0.22367, 0.63497", \
                           "0.05353, 0.06428, 0.10892, 0.22407, 0.63555");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.01829, 0.02435, 0.04459, 0.08287, 0.21531", \
                           "0.01831, 0.02437, 0.04462, 0.08290, 0.21533", \
                           "0.01834, 0.02440, 0.04464, 0.08291, 0.21532", \
                           "0.01853, 0.02456, 0.04484, 0.08308, 0.21554", \
                           "0.01913, 0.02502, 0.04520, 0.08341, 0.21565");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.020108, 0.020074, 0.020004, 0.019929, 0.019794", \
                           "0.020357, 0.020334, 0.020293, 0.020224, 0.020030", \
                           "0.023529, 0.023492, 0.023479, 0.023437, 0.023310", \
                           "0.034799, 0.034688, 0.034580, 0.034545, 0.034476", \
                           "0.063083, 0.062915, 0.062644, 0.062460, 0.062323");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.028107, 0.028208, 0.028384, 0.028366, 0.028355", \
                           "0.027139, 0.027230, 0.027387, 0.027374, 0.027236", \
                           "0.027193, 0.027280, 0.027424, 0.027411, 0.027236", \
                           "0.028606, 0.028687, 0.028834, 0.028856, 0.028806", \
                           "0.032722, 0.032782, 0.032948, 0.032980, 0.032884");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.07844, 0.09548, 0.14668, 0.23427, 0.52099", \
                           "0.09067, 0.10744, 0.15812, 0.24576, 0.53257", \
                           "0.12494, 0.14155, 0.19161, 0.27906, 0.56626", \
                           "0.22289, 0.24089, 0.29161, 0.37863, 0.66544", \
                           "0.44609, 0.46643, 0.51814, 0.60427, 0.88988");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.17320, 0.18240, 0.20697, 0.24310, 0.34885", \
                           "0.18715, 0.19635, 0.22093, 0.25728, 0.36261", \
                           "0.22244, 0.23164, 0.25621, 0.29257, 0.39799", \
                           "0.30342, 0.31264, 0.33726, 0.37369, 0.47931", \
                           "0.47439, 0.48358, 0.50828, 0.54474, 0.65027");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.03339, 0.04967, 0.10483, 0.22310, 0.63489", \
                           "0.03292, 0.04907, 0.10445, 0.22303, 0.63487", \
                           "0.03393, 0.04953, 0.10446, 0.22303, 0.63490", \
                           "0.04106, 0.05517, 0.10666, 0.22363, 0.63499", \
                           "0.05231, 0.06453, 0.11017, 0.22435, 0.63527");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.01990, 0.02585, 0.04566, 0.08360, 0.21580", \
                           "0.01992, 0.02585, 0.04569, 0.08361, 0.21584", \
                           "0.01992, 0.02588, 0.04569, 0.08362, 0.21585", \
                           "0.02006, 0.02604, 0.04583, 0.08378, 0.21603", \
                           "0.02055, 0.02662, 0.04617, 0.08400, 0.21617");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.021224, 0.021226, 0.021356, 0.021493, 0.021605", \
                           "0.020909, 0.020914, 0.021039, 0.021182, 0.021235", \
                           "0.022893, 0.022870, 0.022931, 0.023049, 0.023212", \
                           "0.031510, 0.031427, 0.031368, 0.031390, 0.031510", \
                           "0.054056, 0.053876, 0.053676, 0.053567, 0.053570");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.029393, 0.029469, 0.029673, 0.029790, 0.029992", \
                           "0.028816, 0.028890, 0.029094, 0.029236, 0.029315", \
                           "0.029111, 0.029186, 0.029383, 0.029518, 0.029565", \
                           "0.030811, 0.030882, 0.031069, 0.031204, 0.031339", \
                           "0.035569, 0.035625, 0.035813, 0.035943, 0.036005");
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
                    values("0.09226, 0.10703, 0.15693, 0.24600, 0.53383", \
                           "0.10737, 0.12200, 0.17154, 0.26066, 0.54821", \
                           "0.14345, 0.15797, 0.20722, 0.29634, 0.58394", \
                           "0.22444, 0.23884, 0.28774, 0.37680, 0.66470", \
                           "0.39083, 0.40541, 0.45396, 0.54283, 0.83074");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.14060, 0.14943, 0.17296, 0.20871, 0.31512", \
                           "0.15476, 0.16356, 0.18712, 0.22285, 0.32908", \
                           "0.19865, 0.20743, 0.23096, 0.26661, 0.37334", \
                           "0.32774, 0.33658, 0.36019, 0.39575, 0.50165", \
                           "0.62498, 0.63388, 0.65765, 0.69325, 0.79825");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.02615, 0.04316, 0.10422, 0.22457, 0.63579", \
                           "0.02589, 0.04271, 0.10376, 0.22440, 0.63580", \
                           "0.02602, 0.04266, 0.10359, 0.22434, 0.63580", \
                           "0.02677, 0.04303, 0.10362, 0.22434, 0.63582", \
                           "0.02943, 0.04443, 0.10393, 0.22442, 0.63581");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.01888, 0.02482, 0.04510, 0.08443, 0.22135", \
                           "0.01890, 0.02482, 0.04514, 0.08441, 0.22138", \
                           "0.01892, 0.02486, 0.04519, 0.08452, 0.22141", \
                           "0.01926, 0.02521, 0.04543, 0.08472, 0.22141", \
                           "0.02019, 0.02575, 0.04599, 0.08506, 0.22151");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.028103, 0.028194, 0.028406, 0.028558, 0.028834", \
                           "0.027139, 0.027232, 0.027443, 0.027603, 0.027663", \
                           "0.027191, 0.027271, 0.027469, 0.027618, 0.027711", \
                           "0.028590, 0.028647, 0.028811, 0.028954, 0.029170", \
                           "0.032691, 0.032707, 0.032820, 0.032976, 0.033108");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.020158, 0.020224, 0.020307, 0.020291, 0.020173", \
                           "0.020397, 0.020461, 0.020546, 0.020518, 0.020320", \
                           "0.023578, 0.023635, 0.023704, 0.023624, 0.023446", \
                           "0.034885, 0.034931, 0.034982, 0.034835, 0.034388", \
                           "0.063219, 0.063255, 0.063289, 0.063106, 0.062320");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.09075, 0.10563, 0.15650, 0.24623, 0.53419", \
                           "0.10637, 0.12117, 0.17186, 0.26170, 0.54937", \
                           "0.14241, 0.15715, 0.20765, 0.29752, 0.58533", \
                           "0.22408, 0.23875, 0.28893, 0.37877, 0.66685", \
                           "0.39520, 0.41022, 0.46021, 0.54985, 0.83796");
                }
                cell_fall ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.14893, 0.15782, 0.18141, 0.21709, 0.32369", \
                           "0.15899, 0.16781, 0.19143, 0.22722, 0.33357", \
                           "0.19221, 0.20100, 0.22454, 0.26023, 0.36701", \
                           "0.29272, 0.30154, 0.32516, 0.36073, 0.46685", \
                           "0.51919, 0.52811, 0.55192, 0.58753, 0.69279");
                }
                rise_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.02625, 0.04356, 0.10588, 0.22577, 0.63600", \
                           "0.02612, 0.04334, 0.10560, 0.22564, 0.63600", \
                           "0.02637, 0.04343, 0.10552, 0.22560, 0.63600", \
                           "0.02727, 0.04396, 0.10561, 0.22560, 0.63601", \
                           "0.03087, 0.04609, 0.10617, 0.22574, 0.63607");
                }
                fall_transition ("delay_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.01884, 0.02476, 0.04506, 0.08440, 0.22137", \
                           "0.01884, 0.02478, 0.04509, 0.08440, 0.22133", \
                           "0.01888, 0.02484, 0.04514, 0.08444, 0.22136", \
                           "0.01923, 0.02518, 0.04540, 0.08468, 0.22139", \
                           "0.02017, 0.02614, 0.04611, 0.08514, 0.22152");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.029412, 0.029523, 0.029757, 0.029891, 0.030114", \
                           "0.028836, 0.028945, 0.029184, 0.029351, 0.029480", \
                           "0.029127, 0.029222, 0.029445, 0.029612, 0.029717", \
                           "0.030812, 0.030879, 0.031055, 0.031216, 0.031444", \
                           "0.035537, 0.035575, 0.035674, 0.035821, 0.035999");
                }
                fall_power ("energy_5x5_0") {
                    index_1("0.01000, 0.05000, 0.15000, 0.50000, 1.50000");
                    index_2("0.000500, 0.002000, 0.008000, 0.020000, 0.060000");
                    values("0.021277, 0.021361, 0.021460, 0.021426, 0.021306", \
                           "0.020949, 0.021021, 0.021128, 0.021102, 0.020926", \
                           "0.022938, 0.022997, 0.023078, 0.023014, 0.022875", \
                           "0.031585, 0.031632, 0.031688, 0.031557, 0.031186", \
                           "0.054153, 0.054188, 0.054226, 0.054056, 0.053367");
                }
            }
        }
    }
}
