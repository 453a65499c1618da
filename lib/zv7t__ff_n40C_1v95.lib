/* zv7t standard cells, sky130A, corner ff_n40C_1v95.
   Written by kit/char (ngspice on the Magic R+C-extracted netlists); do not edit:
   `make update-lib` regenerates it. Numbers have 4 significant digits. */
library ("zv7t__ff_n40C_1v95") {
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
    default_operating_conditions : "ff_n40C_1v95";
    nom_process : 1;
    nom_temperature : -40.00;
    nom_voltage : 1.950;
    operating_conditions ("ff_n40C_1v95") {
        process : 1;
        temperature : -40.00;
        voltage : 1.950;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.950);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.950);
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
            value : 0.000005121;
            when : "!A";
        }
        leakage_power () {
            value : 0.008478;
            when : "A";
        }
        area : 3.284;
        cell_footprint : "zv7t__inv";
        cell_leakage_power : 0.004242;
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
            capacitance : 0.002179;
            direction : "input";
            fall_capacitance : 0.002180;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002179;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("-0.001805, -0.003340, -0.007668, -0.01962, -0.05218, -0.1407, -0.3808", \
                        "-0.002026, -0.003529, -0.007791, -0.01968, -0.05220, -0.1407, -0.3808", \
                        "-0.002235, -0.003751, -0.007981, -0.01979, -0.05225, -0.1407, -0.3808", \
                        "-0.002291, -0.003875, -0.008167, -0.01995, -0.05234, -0.1407, -0.3808", \
                        "-0.001938, -0.003642, -0.008115, -0.02005, -0.05245, -0.1408, -0.3809", \
                        "-0.0004976, -0.002417, -0.007268, -0.01964, -0.05234, -0.1408, -0.3809", \
                        "0.003637, 0.001421, -0.004084, -0.01749, -0.05119, -0.1403, -0.3806");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.007801, 0.009588, 0.01422, 0.02639, 0.05906, 0.1476, 0.3878", \
                        "0.007604, 0.009351, 0.01399, 0.02624, 0.05899, 0.1475, 0.3877", \
                        "0.007519, 0.009206, 0.01377, 0.02602, 0.05886, 0.1475, 0.3877", \
                        "0.007607, 0.009236, 0.01369, 0.02583, 0.05866, 0.1474, 0.3877", \
                        "0.008056, 0.009610, 0.01394, 0.02588, 0.05853, 0.1472, 0.3876", \
                        "0.009468, 0.01087, 0.01495, 0.02657, 0.05883, 0.1472, 0.3875", \
                        "0.01345, 0.01452, 0.01806, 0.02900, 0.06050, 0.1481, 0.3878");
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
                    values("0.01209, 0.01511, 0.02295, 0.04373, 0.09978, 0.2518, 0.6643", \
                        "0.01561, 0.01918, 0.02703, 0.04786, 0.1039, 0.2560, 0.6685", \
                        "0.01922, 0.02468, 0.03584, 0.05755, 0.1136, 0.2656, 0.6782", \
                        "0.02083, 0.02909, 0.04616, 0.07770, 0.1362, 0.2880, 0.7004", \
                        "0.01508, 0.02737, 0.05307, 0.1011, 0.1845, 0.3401, 0.7520", \
                        "-0.01170, 0.006587, 0.04476, 0.1169, 0.2436, 0.4572, 0.8721", \
                        "-0.09291, -0.06605, -0.009482, 0.09770, 0.2880, 0.6120, 1.151");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.02382, 0.03159, 0.05173, 0.1046, 0.2465, 0.6310, 1.674", \
                        "0.02861, 0.03619, 0.05628, 0.1094, 0.2517, 0.6363, 1.680", \
                        "0.04052, 0.04839, 0.06807, 0.1211, 0.2636, 0.6486, 1.692", \
                        "0.05987, 0.07185, 0.09656, 0.1494, 0.2917, 0.6769, 1.721", \
                        "0.09145, 0.1093, 0.1464, 0.2154, 0.3579, 0.7428, 1.787", \
                        "0.1481, 0.1729, 0.2269, 0.3307, 0.5125, 0.8963, 1.939", \
                        "0.2603, 0.2932, 0.3668, 0.5168, 0.7899, 1.255, 2.294");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.007628, 0.01145, 0.02179, 0.04986, 0.1261, 0.3329, 0.8945", \
                        "0.01007, 0.01298, 0.02213, 0.04986, 0.1261, 0.3330, 0.8945", \
                        "0.01607, 0.01983, 0.02793, 0.05138, 0.1261, 0.3330, 0.8945", \
                        "0.02639, 0.03194, 0.04347, 0.06600, 0.1293, 0.3329, 0.8945", \
                        "0.04418, 0.05244, 0.06980, 0.1023, 0.1619, 0.3380, 0.8945", \
                        "0.07774, 0.08950, 0.1146, 0.1631, 0.2488, 0.4062, 0.8999", \
                        "0.1456, 0.1617, 0.1972, 0.2670, 0.3945, 0.6142, 1.035");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.02037, 0.03068, 0.05861, 0.1345, 0.3403, 0.8993, 2.416", \
                        "0.02046, 0.03073, 0.05865, 0.1345, 0.3404, 0.8993, 2.416", \
                        "0.02547, 0.03353, 0.05898, 0.1345, 0.3404, 0.8993, 2.416", \
                        "0.03910, 0.04811, 0.06863, 0.1358, 0.3404, 0.8993, 2.416", \
                        "0.06093, 0.07409, 0.1013, 0.1583, 0.3422, 0.8993, 2.416", \
                        "0.09662, 0.1158, 0.1572, 0.2335, 0.3899, 0.9006, 2.416", \
                        "0.1655, 0.1894, 0.2464, 0.3623, 0.5639, 0.9928, 2.416");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("zv7t__inv_2") {
        leakage_power () {
            value : 0.00001162;
            when : "!A";
        }
        leakage_power () {
            value : 0.01696;
            when : "A";
        }
        area : 3.284;
        cell_footprint : "zv7t__inv";
        cell_leakage_power : 0.008484;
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
            capacitance : 0.004161;
            direction : "input";
            fall_capacitance : 0.004161;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004160;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("-0.003900, -0.005630, -0.01128, -0.02915, -0.08411, -0.2518, -0.7626", \
                        "-0.004336, -0.006051, -0.01159, -0.02930, -0.08417, -0.2518, -0.7627", \
                        "-0.004663, -0.006448, -0.01200, -0.02957, -0.08429, -0.2519, -0.7627", \
                        "-0.004620, -0.006538, -0.01230, -0.02992, -0.08449, -0.2519, -0.7627", \
                        "-0.003674, -0.005805, -0.01196, -0.03001, -0.08470, -0.2521, -0.7627", \
                        "-0.0004380, -0.002890, -0.009771, -0.02886, -0.08437, -0.2520, -0.7627", \
                        "0.008247, 0.005408, -0.002509, -0.02371, -0.08164, -0.2509, -0.7623");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01282, 0.01504, 0.02144, 0.03991, 0.09517, 0.2630, 0.7739", \
                        "0.01255, 0.01467, 0.02098, 0.03959, 0.09502, 0.2629, 0.7738", \
                        "0.01250, 0.01451, 0.02065, 0.03916, 0.09475, 0.2628, 0.7738", \
                        "0.01277, 0.01469, 0.02063, 0.03887, 0.09438, 0.2626, 0.7737", \
                        "0.01381, 0.01560, 0.02129, 0.03912, 0.09419, 0.2623, 0.7736", \
                        "0.01695, 0.01845, 0.02363, 0.04077, 0.09495, 0.2624, 0.7734", \
                        "0.02544, 0.02645, 0.03055, 0.04616, 0.09868, 0.2642, 0.7740");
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
                    values("0.01040, 0.01232, 0.01778, 0.03369, 0.08159, 0.2273, 0.6709", \
                        "0.01313, 0.01579, 0.02184, 0.03778, 0.08572, 0.2314, 0.6750", \
                        "0.01526, 0.01931, 0.02866, 0.04748, 0.09534, 0.2410, 0.6846", \
                        "0.01463, 0.02074, 0.03498, 0.06373, 0.1179, 0.2633, 0.7069", \
                        "0.005661, 0.01470, 0.03595, 0.07957, 0.1608, 0.3154, 0.7583", \
                        "-0.02589, -0.01247, 0.01906, 0.08409, 0.2072, 0.4277, 0.8780", \
                        "-0.1137, -0.09426, -0.04783, 0.04861, 0.2324, 0.5665, 1.157");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01892, 0.02380, 0.03778, 0.07819, 0.1990, 0.5659, 1.683", \
                        "0.02397, 0.02859, 0.04235, 0.08295, 0.2041, 0.5712, 1.688", \
                        "0.03442, 0.04039, 0.05436, 0.09465, 0.2161, 0.5834, 1.701", \
                        "0.05059, 0.05948, 0.08005, 0.1231, 0.2442, 0.6117, 1.729", \
                        "0.07789, 0.09072, 0.1214, 0.1840, 0.3105, 0.6775, 1.795", \
                        "0.1295, 0.1469, 0.1900, 0.2831, 0.4593, 0.8311, 1.948", \
                        "0.2363, 0.2587, 0.3161, 0.4465, 0.7094, 1.188, 2.302");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.005345, 0.007575, 0.01472, 0.03644, 0.1026, 0.3042, 0.9182", \
                        "0.008135, 0.01002, 0.01572, 0.03643, 0.1026, 0.3042, 0.9182", \
                        "0.01315, 0.01590, 0.02259, 0.03963, 0.1026, 0.3042, 0.9182", \
                        "0.02193, 0.02610, 0.03575, 0.05610, 0.1085, 0.3042, 0.9182", \
                        "0.03777, 0.04381, 0.05817, 0.08774, 0.1456, 0.3118, 0.9182", \
                        "0.06880, 0.07732, 0.09768, 0.1411, 0.2248, 0.3864, 0.9234", \
                        "0.1343, 0.1453, 0.1733, 0.2350, 0.3578, 0.5860, 1.057");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01377, 0.02002, 0.03906, 0.09696, 0.2733, 0.8107, 2.448", \
                        "0.01431, 0.02007, 0.03903, 0.09696, 0.2733, 0.8107, 2.448", \
                        "0.02113, 0.02523, 0.04081, 0.09694, 0.2733, 0.8107, 2.448", \
                        "0.03196, 0.03859, 0.05432, 0.1011, 0.2734, 0.8108, 2.448", \
                        "0.05025, 0.05992, 0.08275, 0.1307, 0.2790, 0.8107, 2.448", \
                        "0.08216, 0.09518, 0.1289, 0.1989, 0.3383, 0.8147, 2.448", \
                        "0.1491, 0.1641, 0.2067, 0.3093, 0.5064, 0.9214, 2.448");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("zv7t__inv_4") {
        leakage_power () {
            value : 0.00001351;
            when : "!A";
        }
        leakage_power () {
            value : 0.03391;
            when : "A";
        }
        area : 5.474;
        cell_footprint : "zv7t__inv";
        cell_leakage_power : 0.01696;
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
            capacitance : 0.008176;
            direction : "input";
            fall_capacitance : 0.008176;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.008175;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("-0.006866, -0.008831, -0.01608, -0.04245, -0.1342, -0.4488, -1.525", \
                        "-0.007678, -0.009661, -0.01680, -0.04283, -0.1344, -0.4489, -1.525", \
                        "-0.008260, -0.01036, -0.01763, -0.04347, -0.1346, -0.4489, -1.525", \
                        "-0.008098, -0.01039, -0.01806, -0.04419, -0.1351, -0.4491, -1.525", \
                        "-0.006128, -0.008699, -0.01705, -0.04417, -0.1355, -0.4493, -1.525", \
                        "0.0003534, -0.002610, -0.01207, -0.04129, -0.1346, -0.4492, -1.525", \
                        "0.01758, 0.01416, 0.003234, -0.02971, -0.1284, -0.4467, -1.524");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.02456, 0.02725, 0.03600, 0.06396, 0.1566, 0.4715, 1.548", \
                        "0.02415, 0.02667, 0.03517, 0.06323, 0.1562, 0.4713, 1.548", \
                        "0.02411, 0.02649, 0.03465, 0.06238, 0.1557, 0.4711, 1.548", \
                        "0.02471, 0.02697, 0.03481, 0.06195, 0.1549, 0.4707, 1.548", \
                        "0.02690, 0.02896, 0.03636, 0.06272, 0.1547, 0.4701, 1.547", \
                        "0.03333, 0.03499, 0.04148, 0.06645, 0.1565, 0.4704, 1.547", \
                        "0.05032, 0.05139, 0.05620, 0.07810, 0.1646, 0.4744, 1.548");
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
                    values("0.01104, 0.01230, 0.01622, 0.02873, 0.07054, 0.2129, 0.6995", \
                        "0.01376, 0.01550, 0.02019, 0.03276, 0.07461, 0.2170, 0.7036", \
                        "0.01586, 0.01851, 0.02571, 0.04227, 0.08422, 0.2266, 0.7132", \
                        "0.01517, 0.01913, 0.03005, 0.05536, 0.1069, 0.2489, 0.7354", \
                        "0.006123, 0.01194, 0.02814, 0.06634, 0.1446, 0.3010, 0.7868", \
                        "-0.02563, -0.01701, 0.006986, 0.06371, 0.1820, 0.4096, 0.9064", \
                        "-0.1137, -0.1013, -0.06616, 0.01781, 0.1938, 0.5382, 1.186");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.01905, 0.02213, 0.03201, 0.06343, 0.1673, 0.5203, 1.727", \
                        "0.02414, 0.02702, 0.03657, 0.06802, 0.1722, 0.5254, 1.732", \
                        "0.03437, 0.03828, 0.04876, 0.07969, 0.1841, 0.5376, 1.744", \
                        "0.05012, 0.05590, 0.07172, 0.1083, 0.2122, 0.5659, 1.773", \
                        "0.07700, 0.08517, 0.1084, 0.1632, 0.2786, 0.6317, 1.839", \
                        "0.1285, 0.1394, 0.1711, 0.2512, 0.4197, 0.7853, 1.991", \
                        "0.2349, 0.2489, 0.2907, 0.4002, 0.6490, 1.139, 2.346");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.005113, 0.006527, 0.01144, 0.02856, 0.08682, 0.2856, 0.9655", \
                        "0.007833, 0.009070, 0.01290, 0.02862, 0.08681, 0.2856, 0.9655", \
                        "0.01283, 0.01458, 0.01964, 0.03308, 0.08681, 0.2856, 0.9655", \
                        "0.02158, 0.02426, 0.03162, 0.04928, 0.09504, 0.2856, 0.9655", \
                        "0.03733, 0.04119, 0.05208, 0.07795, 0.1334, 0.2951, 0.9655", \
                        "0.06826, 0.07364, 0.08897, 0.1265, 0.2069, 0.3732, 0.9693", \
                        "0.1333, 0.1403, 0.1610, 0.2140, 0.3308, 0.5666, 1.097");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.01294, 0.01670, 0.02972, 0.07404, 0.2255, 0.7433, 2.514", \
                        "0.01343, 0.01688, 0.02970, 0.07405, 0.2255, 0.7433, 2.514", \
                        "0.02045, 0.02283, 0.03267, 0.07405, 0.2255, 0.7433, 2.514", \
                        "0.03092, 0.03511, 0.04722, 0.08117, 0.2255, 0.7433, 2.514", \
                        "0.04844, 0.05474, 0.07225, 0.1137, 0.2354, 0.7433, 2.514", \
                        "0.08010, 0.08805, 0.1130, 0.1745, 0.3031, 0.7501, 2.514", \
                        "0.1473, 0.1563, 0.1860, 0.2717, 0.4611, 0.8680, 2.514");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("zv7t__buf_2") {
        leakage_power () {
            value : 0.01696;
            when : "!A";
        }
        leakage_power () {
            value : 0.008490;
            when : "A";
        }
        area : 5.474;
        cell_footprint : "zv7t__buf";
        cell_leakage_power : 0.01273;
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
            capacitance : 0.002170;
            direction : "input";
            fall_capacitance : 0.002170;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002171;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01732, 0.01551, 0.009886, -0.007856, -0.06273, -0.2304, -0.7412", \
                        "0.01714, 0.01533, 0.009698, -0.008036, -0.06291, -0.2306, -0.7414", \
                        "0.01696, 0.01513, 0.009477, -0.008245, -0.06309, -0.2307, -0.7416", \
                        "0.01685, 0.01499, 0.009285, -0.008418, -0.06319, -0.2308, -0.7416", \
                        "0.01721, 0.01527, 0.009463, -0.008292, -0.06301, -0.2305, -0.7413", \
                        "0.01864, 0.01657, 0.01058, -0.007325, -0.06207, -0.2296, -0.7404", \
                        "0.02261, 0.02034, 0.01401, -0.004197, -0.05911, -0.2267, -0.7374");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01063, 0.01272, 0.01891, 0.03720, 0.09229, 0.2600, 0.7709", \
                        "0.01051, 0.01259, 0.01876, 0.03706, 0.09218, 0.2599, 0.7708", \
                        "0.01028, 0.01233, 0.01847, 0.03680, 0.09200, 0.2597, 0.7706", \
                        "0.01011, 0.01211, 0.01820, 0.03652, 0.09180, 0.2596, 0.7705", \
                        "0.01029, 0.01225, 0.01826, 0.03652, 0.09182, 0.2597, 0.7706", \
                        "0.01142, 0.01333, 0.01923, 0.03736, 0.09259, 0.2605, 0.7714", \
                        "0.01519, 0.01699, 0.02270, 0.04051, 0.09546, 0.2633, 0.7742");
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
                    values("0.06410, 0.06823, 0.07782, 0.09888, 0.1500, 0.2960, 0.7395", \
                        "0.06884, 0.07296, 0.08253, 0.1036, 0.1547, 0.3007, 0.7442", \
                        "0.08080, 0.08490, 0.09445, 0.1155, 0.1667, 0.3127, 0.7562", \
                        "0.1093, 0.1134, 0.1230, 0.1442, 0.1954, 0.3414, 0.7850", \
                        "0.1594, 0.1644, 0.1760, 0.1994, 0.2521, 0.3982, 0.8416", \
                        "0.2394, 0.2456, 0.2602, 0.2889, 0.3456, 0.4928, 0.9362", \
                        "0.3774, 0.3849, 0.4027, 0.4387, 0.5048, 0.6543, 1.098");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.04389, 0.04915, 0.06344, 0.1036, 0.2239, 0.5898, 1.704", \
                        "0.04800, 0.05326, 0.06749, 0.1077, 0.2280, 0.5939, 1.708", \
                        "0.05738, 0.06259, 0.07677, 0.1170, 0.2375, 0.6035, 1.718", \
                        "0.07106, 0.07651, 0.09098, 0.1314, 0.2520, 0.6181, 1.733", \
                        "0.08367, 0.08997, 0.1053, 0.1460, 0.2668, 0.6330, 1.748", \
                        "0.08355, 0.09155, 0.1099, 0.1519, 0.2724, 0.6387, 1.753", \
                        "0.04241, 0.05266, 0.07645, 0.1251, 0.2457, 0.6114, 1.726");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01502, 0.01784, 0.02521, 0.04568, 0.1078, 0.3065, 0.9202", \
                        "0.01503, 0.01784, 0.02520, 0.04567, 0.1078, 0.3065, 0.9202", \
                        "0.01507, 0.01786, 0.02525, 0.04570, 0.1078, 0.3065, 0.9202", \
                        "0.01584, 0.01849, 0.02569, 0.04590, 0.1079, 0.3065, 0.9202", \
                        "0.02130, 0.02436, 0.03167, 0.05042, 0.1101, 0.3067, 0.9201", \
                        "0.02966, 0.03349, 0.04237, 0.06126, 0.1165, 0.3090, 0.9204", \
                        "0.04181, 0.04613, 0.05707, 0.07926, 0.1311, 0.3129, 0.9221");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01650, 0.02239, 0.04049, 0.09745, 0.2733, 0.8096, 2.443", \
                        "0.01648, 0.02236, 0.04051, 0.09744, 0.2733, 0.8095, 2.443", \
                        "0.01668, 0.02258, 0.04057, 0.09745, 0.2733, 0.8095, 2.443", \
                        "0.01873, 0.02427, 0.04177, 0.09782, 0.2734, 0.8096, 2.443", \
                        "0.02349, 0.02848, 0.04449, 0.09883, 0.2737, 0.8095, 2.443", \
                        "0.03126, 0.03687, 0.05187, 0.1017, 0.2742, 0.8100, 2.443", \
                        "0.04322, 0.05047, 0.06757, 0.1125, 0.2761, 0.8104, 2.443");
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
