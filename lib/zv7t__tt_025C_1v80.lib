/* zv7t standard cells, sky130A, corner tt_025C_1v80.
   Written by kit/char (ngspice on the Magic R+C-extracted netlists); do not edit:
   `make update-lib` regenerates it. Numbers have 4 significant digits. */
library ("zv7t__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    revision : 1;
    default_cell_leakage_power : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_max_transition : 1.500;
    default_operating_conditions : "tt_025C_1v80";
    nom_process : 1;
    nom_temperature : 25.00;
    nom_voltage : 1.800;
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25.00;
        voltage : 1.800;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.800);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.800);
    voltage_map ("VNB", 0);
    input_threshold_pct_rise : 50.00;
    output_threshold_pct_rise : 50.00;
    slew_lower_threshold_pct_rise : 20.00;
    slew_upper_threshold_pct_rise : 80.00;
    input_threshold_pct_fall : 50.00;
    output_threshold_pct_fall : 50.00;
    slew_lower_threshold_pct_fall : 20.00;
    slew_upper_threshold_pct_fall : 80.00;
    slew_derate_from_library : 1;
    lu_table_template ("delay_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }

    cell ("zv7t__tap") {
        area : 1.095;
        cell_footprint : "zv7t__tap";
        cell_leakage_power : 0.0000;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
    }

    cell ("zv7t__inv_1") {
        leakage_power () {
            value : 0.0001158;
            when : "!A";
        }
        leakage_power () {
            value : 0.002639;
            when : "A";
        }
        area : 3.284;
        cell_footprint : "zv7t__inv";
        cell_leakage_power : 0.001377;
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
            capacitance : 0.002145;
            direction : "input";
            fall_capacitance : 0.002145;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002144;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("-0.001363, -0.002680, -0.006383, -0.01658, -0.04433, -0.1197, -0.3243", \
                        "-0.001540, -0.002824, -0.006470, -0.01662, -0.04434, -0.1197, -0.3244", \
                        "-0.001742, -0.003020, -0.006620, -0.01670, -0.04438, -0.1197, -0.3244", \
                        "-0.001878, -0.003194, -0.006811, -0.01684, -0.04445, -0.1198, -0.3244", \
                        "-0.001846, -0.003221, -0.006927, -0.01700, -0.04456, -0.1198, -0.3244", \
                        "-0.001448, -0.002903, -0.006751, -0.01700, -0.04465, -0.1199, -0.3244", \
                        "-0.0001359, -0.001722, -0.005813, -0.01641, -0.04441, -0.1198, -0.3244");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.006862, 0.008368, 0.01227, 0.02260, 0.05041, 0.1258, 0.3305", \
                        "0.006671, 0.008171, 0.01211, 0.02251, 0.05037, 0.1258, 0.3305", \
                        "0.006540, 0.008001, 0.01192, 0.02236, 0.05029, 0.1258, 0.3305", \
                        "0.006503, 0.007923, 0.01177, 0.02217, 0.05015, 0.1257, 0.3304", \
                        "0.006608, 0.007988, 0.01176, 0.02205, 0.04998, 0.1256, 0.3304", \
                        "0.007044, 0.008366, 0.01204, 0.02217, 0.04993, 0.1255, 0.3303", \
                        "0.008310, 0.009523, 0.01301, 0.02290, 0.05034, 0.1255, 0.3302");
                }
            }
            max_capacitance : 0.2000;
            power_down_function : "(!VPWR + VGND)";
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.01657, 0.02078, 0.03173, 0.06086, 0.1395, 0.3528, 0.9317", \
                        "0.02113, 0.02540, 0.03647, 0.06571, 0.1444, 0.3577, 0.9366", \
                        "0.02908, 0.03522, 0.04763, 0.07695, 0.1557, 0.3691, 0.9480", \
                        "0.03840, 0.04804, 0.06764, 0.1033, 0.1820, 0.3954, 0.9743", \
                        "0.04614, 0.06136, 0.09236, 0.1483, 0.2431, 0.4561, 1.035", \
                        "0.04280, 0.06690, 0.1158, 0.2042, 0.3523, 0.5972, 1.175", \
                        "0.003967, 0.04119, 0.1177, 0.2571, 0.4908, 0.8687, 1.500");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.02948, 0.03872, 0.06259, 0.1256, 0.2952, 0.7551, 2.003", \
                        "0.03457, 0.04372, 0.06776, 0.1311, 0.3010, 0.7610, 2.009", \
                        "0.04798, 0.05686, 0.08070, 0.1443, 0.3146, 0.7748, 2.023", \
                        "0.07382, 0.08652, 0.1122, 0.1755, 0.3459, 0.8066, 2.055", \
                        "0.1154, 0.1355, 0.1761, 0.2492, 0.4192, 0.8800, 2.129", \
                        "0.1833, 0.2150, 0.2800, 0.3957, 0.5903, 1.050, 2.299", \
                        "0.3028, 0.3500, 0.4498, 0.6339, 0.9392, 1.446, 2.693");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.01102, 0.01624, 0.03052, 0.06937, 0.1748, 0.4610, 1.238", \
                        "0.01169, 0.01643, 0.03057, 0.06940, 0.1748, 0.4610, 1.238", \
                        "0.01785, 0.02198, 0.03305, 0.06938, 0.1748, 0.4610, 1.238", \
                        "0.02948, 0.03548, 0.04820, 0.07723, 0.1748, 0.4610, 1.238", \
                        "0.05025, 0.05933, 0.07805, 0.1135, 0.1923, 0.4610, 1.238", \
                        "0.08659, 0.1011, 0.1303, 0.1830, 0.2766, 0.4936, 1.238", \
                        "0.1527, 0.1754, 0.2212, 0.3034, 0.4426, 0.6832, 1.292");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.02540, 0.03751, 0.07054, 0.1603, 0.4040, 1.066, 2.861", \
                        "0.02539, 0.03744, 0.07054, 0.1603, 0.4040, 1.066, 2.861", \
                        "0.02777, 0.03825, 0.07068, 0.1603, 0.4040, 1.066, 2.861", \
                        "0.04197, 0.05042, 0.07580, 0.1604, 0.4041, 1.066, 2.861", \
                        "0.06780, 0.08060, 0.1078, 0.1745, 0.4040, 1.066, 2.861", \
                        "0.1110, 0.1317, 0.1729, 0.2483, 0.4329, 1.066, 2.861", \
                        "0.1795, 0.2128, 0.2808, 0.3992, 0.5984, 1.115, 2.861");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("zv7t__inv_2") {
        leakage_power () {
            value : 0.0002314;
            when : "!A";
        }
        leakage_power () {
            value : 0.005275;
            when : "A";
        }
        area : 3.284;
        cell_footprint : "zv7t__inv";
        cell_leakage_power : 0.002753;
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
            capacitance : 0.004092;
            direction : "input";
            fall_capacitance : 0.004092;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004092;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("-0.003054, -0.004534, -0.009373, -0.02463, -0.07147, -0.2144, -0.6496", \
                        "-0.003434, -0.004881, -0.009609, -0.02474, -0.07152, -0.2144, -0.6497", \
                        "-0.003790, -0.005272, -0.009965, -0.02494, -0.07160, -0.2144, -0.6497", \
                        "-0.003957, -0.005525, -0.01033, -0.02526, -0.07176, -0.2145, -0.6497", \
                        "-0.003777, -0.005441, -0.01044, -0.02556, -0.07201, -0.2146, -0.6497", \
                        "-0.002828, -0.004622, -0.009892, -0.02542, -0.07217, -0.2147, -0.6498", \
                        "0.00003094, -0.001964, -0.007679, -0.02395, -0.07153, -0.2146, -0.6498");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01122, 0.01312, 0.01852, 0.03417, 0.08120, 0.2241, 0.6595", \
                        "0.01092, 0.01276, 0.01817, 0.03396, 0.08111, 0.2241, 0.6594", \
                        "0.01075, 0.01251, 0.01781, 0.03363, 0.08093, 0.2240, 0.6594", \
                        "0.01075, 0.01244, 0.01761, 0.03329, 0.08064, 0.2239, 0.6594", \
                        "0.01104, 0.01267, 0.01770, 0.03315, 0.08033, 0.2237, 0.6593", \
                        "0.01201, 0.01354, 0.01838, 0.03352, 0.08030, 0.2234, 0.6591", \
                        "0.01478, 0.01611, 0.02058, 0.03517, 0.08129, 0.2237, 0.6590");
                }
            }
            max_capacitance : 0.4000;
            power_down_function : "(!VPWR + VGND)";
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01384, 0.01652, 0.02412, 0.04628, 0.1131, 0.3164, 0.9356", \
                        "0.01823, 0.02109, 0.02877, 0.05107, 0.1180, 0.3213, 0.9405", \
                        "0.02416, 0.02879, 0.03935, 0.06226, 0.1293, 0.3327, 0.9519", \
                        "0.03038, 0.03770, 0.05435, 0.08713, 0.1555, 0.3589, 0.9781", \
                        "0.03325, 0.04477, 0.07114, 0.1228, 0.2156, 0.4196, 1.039", \
                        "0.02248, 0.04055, 0.08203, 0.1638, 0.3094, 0.5606, 1.179", \
                        "-0.02773, 0.0001814, 0.06458, 0.1929, 0.4228, 0.8146, 1.503");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.02315, 0.02899, 0.04559, 0.09358, 0.2377, 0.6756, 2.009", \
                        "0.02844, 0.03408, 0.05065, 0.09900, 0.2434, 0.6815, 2.015", \
                        "0.04159, 0.04752, 0.06369, 0.1121, 0.2569, 0.6952, 2.029", \
                        "0.06323, 0.07285, 0.09468, 0.1433, 0.2882, 0.7270, 2.061", \
                        "0.09799, 0.1134, 0.1483, 0.2157, 0.3615, 0.8004, 2.135", \
                        "0.1564, 0.1802, 0.2352, 0.3428, 0.5324, 0.9706, 2.305", \
                        "0.2638, 0.2980, 0.3802, 0.5490, 0.8506, 1.366, 2.698");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.007411, 0.01060, 0.02039, 0.05017, 0.1409, 0.4173, 1.259", \
                        "0.008809, 0.01136, 0.02041, 0.05017, 0.1409, 0.4173, 1.259", \
                        "0.01444, 0.01748, 0.02497, 0.05081, 0.1409, 0.4173, 1.259", \
                        "0.02450, 0.02894, 0.03946, 0.06250, 0.1417, 0.4173, 1.259", \
                        "0.04227, 0.04930, 0.06519, 0.09732, 0.1657, 0.4174, 1.259", \
                        "0.07413, 0.08529, 0.1102, 0.1589, 0.2498, 0.4580, 1.259", \
                        "0.1335, 0.1506, 0.1898, 0.2659, 0.4024, 0.6518, 1.313");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01702, 0.02443, 0.04686, 0.1152, 0.3234, 0.9578, 2.890", \
                        "0.01710, 0.02443, 0.04681, 0.1151, 0.3234, 0.9579, 2.890", \
                        "0.02135, 0.02692, 0.04706, 0.1152, 0.3234, 0.9579, 2.890", \
                        "0.03467, 0.04114, 0.05708, 0.1163, 0.3234, 0.9578, 2.890", \
                        "0.05661, 0.06650, 0.08912, 0.1389, 0.3242, 0.9578, 2.890", \
                        "0.09223, 0.1084, 0.1445, 0.2136, 0.3668, 0.9578, 2.890", \
                        "0.1520, 0.1760, 0.2336, 0.3455, 0.5407, 1.023, 2.890");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("zv7t__inv_4") {
        leakage_power () {
            value : 0.0004601;
            when : "!A";
        }
        leakage_power () {
            value : 0.01054;
            when : "A";
        }
        area : 5.474;
        cell_footprint : "zv7t__inv";
        cell_leakage_power : 0.005500;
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
            capacitance : 0.008037;
            direction : "input";
            fall_capacitance : 0.008037;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.008037;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("-0.005325, -0.006996, -0.01321, -0.03575, -0.1140, -0.3820, -1.299", \
                        "-0.006051, -0.007711, -0.01377, -0.03602, -0.1141, -0.3821, -1.299", \
                        "-0.006708, -0.008442, -0.01454, -0.03653, -0.1143, -0.3821, -1.299", \
                        "-0.006989, -0.008844, -0.01519, -0.03723, -0.1147, -0.3823, -1.299", \
                        "-0.006577, -0.008559, -0.01523, -0.03776, -0.1152, -0.3825, -1.299", \
                        "-0.004626, -0.006779, -0.01389, -0.03724, -0.1155, -0.3828, -1.299", \
                        "0.001136, -0.001269, -0.009067, -0.03381, -0.1139, -0.3825, -1.299");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.02149, 0.02381, 0.03123, 0.05488, 0.1336, 0.4019, 1.319", \
                        "0.02099, 0.02320, 0.03051, 0.05437, 0.1334, 0.4018, 1.319", \
                        "0.02072, 0.02281, 0.02989, 0.05367, 0.1330, 0.4017, 1.319", \
                        "0.02076, 0.02276, 0.02962, 0.05303, 0.1324, 0.4014, 1.319", \
                        "0.02138, 0.02329, 0.02992, 0.05290, 0.1318, 0.4009, 1.319", \
                        "0.02340, 0.02517, 0.03148, 0.05386, 0.1319, 0.4004, 1.318", \
                        "0.02904, 0.03054, 0.03621, 0.05753, 0.1342, 0.4011, 1.318");
                }
            }
            max_capacitance : 0.8000;
            power_down_function : "(!VPWR + VGND)";
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.01432, 0.01603, 0.02143, 0.03872, 0.09654, 0.2935, 0.9669", \
                        "0.01865, 0.02053, 0.02600, 0.04343, 0.1014, 0.2983, 0.9718", \
                        "0.02444, 0.02746, 0.03566, 0.05457, 0.1126, 0.3097, 0.9831", \
                        "0.03042, 0.03517, 0.04806, 0.07708, 0.1388, 0.3358, 1.009", \
                        "0.03279, 0.04027, 0.06060, 0.1064, 0.1961, 0.3964, 1.070", \
                        "0.02116, 0.03284, 0.06473, 0.1370, 0.2782, 0.5372, 1.209", \
                        "-0.03033, -0.01248, 0.03672, 0.1498, 0.3724, 0.7774, 1.533");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.02311, 0.02684, 0.03861, 0.07588, 0.1997, 0.6211, 2.062", \
                        "0.02841, 0.03193, 0.04354, 0.08107, 0.2053, 0.6269, 2.068", \
                        "0.04143, 0.04542, 0.05664, 0.09397, 0.2186, 0.6406, 2.082", \
                        "0.06242, 0.06875, 0.08572, 0.1252, 0.2498, 0.6722, 2.113", \
                        "0.09615, 0.1062, 0.1333, 0.1933, 0.3229, 0.7454, 2.187", \
                        "0.1534, 0.1685, 0.2107, 0.3062, 0.4901, 0.9153, 2.357", \
                        "0.2592, 0.2810, 0.3426, 0.4898, 0.7823, 1.310, 2.750");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.006985, 0.008972, 0.01576, 0.03901, 0.1180, 0.3875, 1.309", \
                        "0.008414, 0.009983, 0.01600, 0.03900, 0.1180, 0.3875, 1.309", \
                        "0.01404, 0.01596, 0.02163, 0.04048, 0.1180, 0.3875, 1.309", \
                        "0.02400, 0.02687, 0.03485, 0.05454, 0.1201, 0.3875, 1.309", \
                        "0.04162, 0.04616, 0.05838, 0.08646, 0.1487, 0.3881, 1.309", \
                        "0.07305, 0.08026, 0.09953, 0.1426, 0.2298, 0.4342, 1.309", \
                        "0.1314, 0.1426, 0.1728, 0.2404, 0.3725, 0.6290, 1.358");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.01606, 0.02055, 0.03586, 0.08814, 0.2668, 0.8777, 2.967", \
                        "0.01610, 0.02050, 0.03583, 0.08814, 0.2668, 0.8777, 2.967", \
                        "0.02064, 0.02388, 0.03677, 0.08811, 0.2668, 0.8777, 2.967", \
                        "0.03358, 0.03772, 0.04940, 0.09125, 0.2668, 0.8777, 2.967", \
                        "0.05476, 0.06123, 0.07864, 0.1196, 0.2701, 0.8777, 2.967", \
                        "0.08916, 0.09965, 0.1279, 0.1896, 0.3233, 0.8778, 2.967", \
                        "0.1477, 0.1630, 0.2064, 0.3068, 0.4959, 0.9556, 2.967");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("zv7t__buf_2") {
        leakage_power () {
            value : 0.005392;
            when : "!A";
        }
        leakage_power () {
            value : 0.002869;
            when : "A";
        }
        area : 5.474;
        cell_footprint : "zv7t__buf";
        cell_leakage_power : 0.004131;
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
            capacitance : 0.002136;
            direction : "input";
            fall_capacitance : 0.002136;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002136;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01484, 0.01334, 0.008581, -0.006507, -0.05326, -0.1961, -0.6314", \
                        "0.01471, 0.01320, 0.008445, -0.006635, -0.05338, -0.1962, -0.6315", \
                        "0.01455, 0.01303, 0.008260, -0.006811, -0.05354, -0.1964, -0.6317", \
                        "0.01437, 0.01283, 0.008029, -0.007022, -0.05370, -0.1965, -0.6318", \
                        "0.01432, 0.01274, 0.007881, -0.007174, -0.05377, -0.1965, -0.6318", \
                        "0.01467, 0.01303, 0.008086, -0.007035, -0.05360, -0.1963, -0.6315", \
                        "0.01592, 0.01421, 0.009135, -0.006118, -0.05273, -0.1954, -0.6305");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.009382, 0.01117, 0.01648, 0.03209, 0.07907, 0.2220, 0.6573", \
                        "0.009288, 0.01108, 0.01638, 0.03201, 0.07899, 0.2219, 0.6572", \
                        "0.009120, 0.01089, 0.01616, 0.03180, 0.07884, 0.2218, 0.6571", \
                        "0.008878, 0.01062, 0.01585, 0.03151, 0.07862, 0.2216, 0.6569", \
                        "0.008769, 0.01048, 0.01567, 0.03129, 0.07845, 0.2215, 0.6569", \
                        "0.009034, 0.01071, 0.01584, 0.03140, 0.07855, 0.2217, 0.6571", \
                        "0.01019, 0.01182, 0.01687, 0.03232, 0.07939, 0.2225, 0.6579");
                }
            }
            max_capacitance : 0.4000;
            power_down_function : "(!VPWR + VGND)";
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                cell_fall ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.08371, 0.08904, 0.1016, 0.1298, 0.2000, 0.4037, 1.023", \
                        "0.08903, 0.09435, 0.1069, 0.1351, 0.2053, 0.4090, 1.028", \
                        "0.1022, 0.1075, 0.1200, 0.1483, 0.2185, 0.4222, 1.041", \
                        "0.1338, 0.1391, 0.1516, 0.1799, 0.2502, 0.4539, 1.073", \
                        "0.1996, 0.2056, 0.2193, 0.2488, 0.3196, 0.5234, 1.143", \
                        "0.3065, 0.3143, 0.3317, 0.3659, 0.4404, 0.6452, 1.264", \
                        "0.4787, 0.4889, 0.5119, 0.5558, 0.6385, 0.8447, 1.464");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.06024, 0.06671, 0.08407, 0.1323, 0.2760, 0.7129, 2.043", \
                        "0.06500, 0.07145, 0.08880, 0.1371, 0.2808, 0.7177, 2.048", \
                        "0.07613, 0.08255, 0.09981, 0.1481, 0.2920, 0.7289, 2.059", \
                        "0.09880, 0.1054, 0.1228, 0.1711, 0.3152, 0.7523, 2.083", \
                        "0.1300, 0.1372, 0.1554, 0.2043, 0.3487, 0.7859, 2.116", \
                        "0.1640, 0.1729, 0.1934, 0.2434, 0.3878, 0.8253, 2.156", \
                        "0.1809, 0.1930, 0.2196, 0.2743, 0.4187, 0.8560, 2.187");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01838, 0.02203, 0.03205, 0.06015, 0.1462, 0.4200, 1.262", \
                        "0.01840, 0.02204, 0.03205, 0.06015, 0.1462, 0.4200, 1.262", \
                        "0.01840, 0.02205, 0.03208, 0.06013, 0.1462, 0.4200, 1.262", \
                        "0.01849, 0.02215, 0.03219, 0.06023, 0.1463, 0.4200, 1.262", \
                        "0.02275, 0.02627, 0.03572, 0.06238, 0.1470, 0.4200, 1.262", \
                        "0.03271, 0.03692, 0.04663, 0.07158, 0.1521, 0.4215, 1.262", \
                        "0.04775, 0.05315, 0.06552, 0.09103, 0.1641, 0.4248, 1.263");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.02095, 0.02783, 0.04919, 0.1162, 0.3238, 0.9568, 2.885", \
                        "0.02091, 0.02785, 0.04920, 0.1162, 0.3238, 0.9569, 2.885", \
                        "0.02094, 0.02795, 0.04922, 0.1163, 0.3238, 0.9568, 2.885", \
                        "0.02210, 0.02894, 0.04986, 0.1163, 0.3238, 0.9568, 2.885", \
                        "0.02594, 0.03233, 0.05230, 0.1177, 0.3240, 0.9568, 2.885", \
                        "0.03458, 0.04048, 0.05857, 0.1199, 0.3250, 0.9572, 2.885", \
                        "0.04901, 0.05620, 0.07372, 0.1279, 0.3262, 0.9581, 2.885");
                }
                timing_sense : "positive_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("zv7t__tiehi") {
        area : 3.284;
        cell_footprint : "zv7t__tiehi";
        cell_leakage_power : 0.0000;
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
        pin ("HI") {
            direction : "output";
            function : "1";
            power_down_function : "(!VPWR + VGND)";
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

    cell ("zv7t__tielo") {
        area : 3.284;
        cell_footprint : "zv7t__tielo";
        cell_leakage_power : 0.0000;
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
        pin ("LO") {
            direction : "output";
            function : "0";
            power_down_function : "(!VPWR + VGND)";
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }

    cell ("zv7t__fill_1") {
        area : 1.095;
        cell_footprint : "zv7t__fill_1";
        cell_leakage_power : 0.0000;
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
    }

    cell ("zv7t__fill_2") {
        area : 2.190;
        cell_footprint : "zv7t__fill_2";
        cell_leakage_power : 0.0000;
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
    }

    cell ("zv7t__fill_4") {
        area : 4.379;
        cell_footprint : "zv7t__fill_4";
        cell_leakage_power : 0.0000;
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
    }
}
