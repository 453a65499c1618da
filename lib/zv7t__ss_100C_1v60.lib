/* zv7t standard cells, sky130A, corner ss_100C_1v60.
   Written by kit/char (ngspice on the Magic R+C-extracted netlists); do not edit:
   `make update-lib` regenerates it. Numbers have 4 significant digits. */
library ("zv7t__ss_100C_1v60") {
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
    default_operating_conditions : "ss_100C_1v60";
    nom_process : 1;
    nom_temperature : 100.0;
    nom_voltage : 1.600;
    operating_conditions ("ss_100C_1v60") {
        process : 1;
        temperature : 100.0;
        voltage : 1.600;
        tree_type : "balanced_tree";
    }
    voltage_map ("VPWR", 1.600);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.600);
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
            value : 0.003065;
            when : "!A";
        }
        leakage_power () {
            value : 0.003534;
            when : "A";
        }
        area : 3.284;
        cell_footprint : "zv7t__inv";
        cell_leakage_power : 0.003300;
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
            capacitance : 0.002099;
            direction : "input";
            fall_capacitance : 0.002099;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002099;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("-0.0009153, -0.001971, -0.004913, -0.01298, -0.03491, -0.09447, -0.2562", \
                        "-0.001030, -0.002057, -0.004962, -0.01300, -0.03492, -0.09448, -0.2562", \
                        "-0.001186, -0.002196, -0.005056, -0.01305, -0.03494, -0.09449, -0.2562", \
                        "-0.001338, -0.002359, -0.005201, -0.01314, -0.03498, -0.09450, -0.2562", \
                        "-0.001413, -0.002469, -0.005349, -0.01327, -0.03505, -0.09454, -0.2562", \
                        "-0.001351, -0.002446, -0.005399, -0.01339, -0.03517, -0.09460, -0.2562", \
                        "-0.0009968, -0.002144, -0.005193, -0.01333, -0.03522, -0.09467, -0.2563");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.005583, 0.006747, 0.009792, 0.01792, 0.03988, 0.09946, 0.2611", \
                        "0.005446, 0.006625, 0.009710, 0.01788, 0.03986, 0.09945, 0.2611", \
                        "0.005317, 0.006484, 0.009584, 0.01780, 0.03982, 0.09944, 0.2611", \
                        "0.005233, 0.006374, 0.009446, 0.01767, 0.03975, 0.09940, 0.2611", \
                        "0.005216, 0.006331, 0.009356, 0.01754, 0.03963, 0.09934, 0.2611", \
                        "0.005316, 0.006398, 0.009370, 0.01747, 0.03952, 0.09924, 0.2610", \
                        "0.005661, 0.006708, 0.009610, 0.01762, 0.03952, 0.09915, 0.2610");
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
                    values("0.02435, 0.03072, 0.04741, 0.09202, 0.2126, 0.5399, 1.428", \
                        "0.02946, 0.03595, 0.05282, 0.09757, 0.2182, 0.5455, 1.434", \
                        "0.04155, 0.04837, 0.06541, 0.1104, 0.2312, 0.5585, 1.447", \
                        "0.06106, 0.07211, 0.09446, 0.1401, 0.2610, 0.5885, 1.477", \
                        "0.08819, 0.1062, 0.1424, 0.2070, 0.3302, 0.6576, 1.546", \
                        "0.1218, 0.1515, 0.2108, 0.3153, 0.4872, 0.8175, 1.706", \
                        "0.1503, 0.1997, 0.2982, 0.4699, 0.7473, 1.186, 2.074");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.04118, 0.05372, 0.08643, 0.1736, 0.4087, 1.047, 2.778", \
                        "0.04633, 0.05902, 0.09209, 0.1796, 0.4150, 1.053, 2.785", \
                        "0.06012, 0.07262, 0.1058, 0.1937, 0.4295, 1.068, 2.799", \
                        "0.09244, 0.1061, 0.1389, 0.2269, 0.4632, 1.102, 2.834", \
                        "0.1472, 0.1702, 0.2155, 0.3049, 0.5412, 1.180, 2.912", \
                        "0.2352, 0.2738, 0.3498, 0.4812, 0.7228, 1.362, 3.094", \
                        "0.3749, 0.4390, 0.5667, 0.7871, 1.136, 1.782, 3.515");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.01749, 0.02554, 0.04759, 0.1072, 0.2691, 0.7088, 1.902", \
                        "0.01759, 0.02556, 0.04755, 0.1072, 0.2691, 0.7088, 1.902", \
                        "0.02066, 0.02730, 0.04760, 0.1072, 0.2691, 0.7089, 1.902", \
                        "0.03396, 0.04089, 0.05670, 0.1085, 0.2692, 0.7088, 1.902", \
                        "0.05838, 0.06852, 0.08986, 0.1328, 0.2719, 0.7088, 1.902", \
                        "0.1032, 0.1191, 0.1513, 0.2112, 0.3269, 0.7120, 1.902", \
                        "0.1848, 0.2112, 0.2626, 0.3535, 0.5114, 0.8236, 1.903");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001357, 0.003684, 0.01000, 0.02714, 0.07368, 0.2000");
                    values("0.03603, 0.05254, 0.09774, 0.2203, 0.5529, 1.456, 3.907", \
                        "0.03614, 0.05264, 0.09777, 0.2202, 0.5529, 1.456, 3.907", \
                        "0.03610, 0.05267, 0.09767, 0.2202, 0.5529, 1.456, 3.907", \
                        "0.04654, 0.05892, 0.09862, 0.2202, 0.5528, 1.456, 3.907", \
                        "0.07789, 0.09158, 0.1216, 0.2243, 0.5527, 1.456, 3.907", \
                        "0.1337, 0.1549, 0.1975, 0.2809, 0.5600, 1.456, 3.907", \
                        "0.2283, 0.2651, 0.3356, 0.4569, 0.6828, 1.464, 3.907");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("zv7t__inv_2") {
        leakage_power () {
            value : 0.003918;
            when : "!A";
        }
        leakage_power () {
            value : 0.003346;
            when : "A";
        }
        area : 3.284;
        cell_footprint : "zv7t__inv";
        cell_leakage_power : 0.003632;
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
            capacitance : 0.004000;
            direction : "input";
            fall_capacitance : 0.004000;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.004000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("-0.002131, -0.003323, -0.007189, -0.01927, -0.05630, -0.1692, -0.5131", \
                        "-0.002408, -0.003558, -0.007331, -0.01934, -0.05633, -0.1692, -0.5131", \
                        "-0.002720, -0.003869, -0.007575, -0.01946, -0.05637, -0.1692, -0.5131", \
                        "-0.002959, -0.004157, -0.007889, -0.01968, -0.05647, -0.1693, -0.5132", \
                        "-0.003028, -0.004289, -0.008136, -0.01997, -0.05665, -0.1693, -0.5132", \
                        "-0.002825, -0.004148, -0.008132, -0.02016, -0.05688, -0.1695, -0.5132", \
                        "-0.002022, -0.003425, -0.007583, -0.01991, -0.05695, -0.1696, -0.5133");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.009122, 0.01059, 0.01479, 0.02707, 0.06418, 0.1771, 0.5211", \
                        "0.008862, 0.01033, 0.01458, 0.02697, 0.06414, 0.1771, 0.5210", \
                        "0.008660, 0.01008, 0.01431, 0.02678, 0.06406, 0.1771, 0.5210", \
                        "0.008553, 0.009925, 0.01407, 0.02652, 0.06390, 0.1770, 0.5210", \
                        "0.008570, 0.009900, 0.01396, 0.02629, 0.06366, 0.1769, 0.5210", \
                        "0.008818, 0.01010, 0.01406, 0.02623, 0.06345, 0.1767, 0.5209", \
                        "0.009590, 0.01081, 0.01464, 0.02659, 0.06352, 0.1765, 0.5207");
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
                    values("0.01979, 0.02381, 0.03530, 0.06911, 0.1714, 0.4826, 1.430", \
                        "0.02478, 0.02889, 0.04059, 0.07460, 0.1770, 0.4882, 1.436", \
                        "0.03559, 0.04085, 0.05306, 0.08732, 0.1899, 0.5012, 1.449", \
                        "0.05114, 0.05963, 0.07885, 0.1170, 0.2197, 0.5311, 1.479", \
                        "0.07183, 0.08574, 0.1170, 0.1772, 0.2888, 0.6002, 1.548", \
                        "0.09409, 0.1173, 0.1689, 0.2670, 0.4370, 0.7600, 1.708", \
                        "0.1042, 0.1426, 0.2285, 0.3907, 0.6666, 1.123, 2.076");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.03184, 0.03983, 0.06243, 0.1285, 0.3278, 0.9342, 2.781", \
                        "0.03707, 0.04498, 0.06784, 0.1344, 0.3340, 0.9406, 2.787", \
                        "0.05113, 0.05877, 0.08145, 0.1484, 0.3485, 0.9553, 2.802", \
                        "0.08002, 0.09073, 0.1148, 0.1815, 0.3821, 0.9893, 2.837", \
                        "0.1262, 0.1440, 0.1837, 0.2596, 0.4601, 1.068, 2.915", \
                        "0.1990, 0.2293, 0.2962, 0.4208, 0.6417, 1.249, 3.097", \
                        "0.3162, 0.3652, 0.4763, 0.6857, 1.035, 1.669, 3.517");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01171, 0.01652, 0.03147, 0.07688, 0.2153, 0.6370, 1.922", \
                        "0.01167, 0.01652, 0.03145, 0.07689, 0.2153, 0.6371, 1.922", \
                        "0.01667, 0.02008, 0.03256, 0.07689, 0.2153, 0.6370, 1.922", \
                        "0.02794, 0.03307, 0.04547, 0.08083, 0.2153, 0.6370, 1.922", \
                        "0.04905, 0.05692, 0.07479, 0.1124, 0.2225, 0.6371, 1.922", \
                        "0.08834, 0.1010, 0.1287, 0.1832, 0.2898, 0.6438, 1.922", \
                        "0.1599, 0.1812, 0.2268, 0.3114, 0.4650, 0.7714, 1.923");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.02407, 0.03402, 0.06448, 0.1574, 0.4405, 1.303, 3.931", \
                        "0.02414, 0.03414, 0.06452, 0.1574, 0.4405, 1.303, 3.931", \
                        "0.02536, 0.03420, 0.06458, 0.1574, 0.4404, 1.303, 3.931", \
                        "0.03897, 0.04526, 0.06859, 0.1574, 0.4406, 1.303, 3.931", \
                        "0.06531, 0.07566, 0.1001, 0.1685, 0.4405, 1.303, 3.931", \
                        "0.1134, 0.1303, 0.1674, 0.2406, 0.4580, 1.303, 3.931", \
                        "0.1931, 0.2226, 0.2861, 0.4011, 0.6078, 1.320, 3.931");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("zv7t__inv_4") {
        leakage_power () {
            value : 0.007842;
            when : "!A";
        }
        leakage_power () {
            value : 0.006698;
            when : "A";
        }
        area : 5.474;
        cell_footprint : "zv7t__inv";
        cell_leakage_power : 0.007270;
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
            capacitance : 0.007855;
            direction : "input";
            fall_capacitance : 0.007854;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.007855;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("-0.003631, -0.004980, -0.009966, -0.02786, -0.08972, -0.3015, -1.026", \
                        "-0.004181, -0.005490, -0.01033, -0.02802, -0.08978, -0.3016, -1.026", \
                        "-0.004778, -0.006109, -0.01088, -0.02833, -0.08989, -0.3016, -1.026", \
                        "-0.005217, -0.006625, -0.01151, -0.02885, -0.09013, -0.3017, -1.026", \
                        "-0.005320, -0.006813, -0.01191, -0.02945, -0.09054, -0.3018, -1.026", \
                        "-0.004882, -0.006456, -0.01177, -0.02972, -0.09103, -0.3021, -1.026", \
                        "-0.003242, -0.004917, -0.01051, -0.02902, -0.09106, -0.3024, -1.026");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.01750, 0.01931, 0.02506, 0.04355, 0.1057, 0.3176, 1.042", \
                        "0.01703, 0.01881, 0.02459, 0.04329, 0.1056, 0.3175, 1.042", \
                        "0.01668, 0.01838, 0.02406, 0.04285, 0.1054, 0.3175, 1.042", \
                        "0.01650, 0.01812, 0.02366, 0.04232, 0.1050, 0.3173, 1.042", \
                        "0.01656, 0.01813, 0.02351, 0.04192, 0.1045, 0.3170, 1.042", \
                        "0.01707, 0.01858, 0.02381, 0.04191, 0.1041, 0.3166, 1.042", \
                        "0.01868, 0.02009, 0.02510, 0.04276, 0.1044, 0.3163, 1.042");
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
                    values("0.01993, 0.02250, 0.03060, 0.05674, 0.1445, 0.4437, 1.467", \
                        "0.02488, 0.02749, 0.03576, 0.06214, 0.1500, 0.4493, 1.473", \
                        "0.03556, 0.03901, 0.04819, 0.07477, 0.1629, 0.4623, 1.486", \
                        "0.05070, 0.05623, 0.07117, 0.1043, 0.1926, 0.4922, 1.515", \
                        "0.07057, 0.07959, 0.1039, 0.1574, 0.2615, 0.5611, 1.584", \
                        "0.09125, 0.1063, 0.1465, 0.2342, 0.3993, 0.7206, 1.744", \
                        "0.09847, 0.1232, 0.1901, 0.3353, 0.6046, 1.076, 2.112");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.03138, 0.03646, 0.05243, 0.1033, 0.2738, 0.8551, 2.843", \
                        "0.03659, 0.04155, 0.05758, 0.1090, 0.2799, 0.8613, 2.849", \
                        "0.05067, 0.05539, 0.07111, 0.1227, 0.2942, 0.8760, 2.864", \
                        "0.07886, 0.08588, 0.1045, 0.1556, 0.3275, 0.9098, 2.898", \
                        "0.1234, 0.1352, 0.1663, 0.2336, 0.4052, 0.9880, 2.977", \
                        "0.1938, 0.2136, 0.2660, 0.3782, 0.5864, 1.169, 3.158", \
                        "0.3071, 0.3387, 0.4247, 0.6128, 0.9555, 1.588, 3.577");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.01096, 0.01395, 0.02429, 0.05931, 0.1784, 0.5854, 1.978", \
                        "0.01098, 0.01393, 0.02429, 0.05931, 0.1784, 0.5855, 1.978", \
                        "0.01619, 0.01821, 0.02619, 0.05929, 0.1784, 0.5854, 1.978", \
                        "0.02727, 0.03055, 0.03987, 0.06594, 0.1784, 0.5854, 1.978", \
                        "0.04829, 0.05323, 0.06688, 0.09930, 0.1900, 0.5855, 1.978", \
                        "0.08674, 0.09495, 0.1166, 0.1645, 0.2651, 0.5958, 1.978", \
                        "0.1569, 0.1709, 0.2068, 0.2828, 0.4300, 0.7352, 1.978");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001710, 0.005848, 0.02000, 0.06840, 0.2339, 0.8000");
                    values("0.02274, 0.02877, 0.04938, 0.1201, 0.3619, 1.189, 4.017", \
                        "0.02265, 0.02877, 0.04943, 0.1201, 0.3619, 1.189, 4.017", \
                        "0.02389, 0.02922, 0.04934, 0.1201, 0.3619, 1.189, 4.017", \
                        "0.03779, 0.04194, 0.05613, 0.1201, 0.3620, 1.189, 4.017", \
                        "0.06379, 0.07036, 0.08875, 0.1381, 0.3619, 1.189, 4.017", \
                        "0.1101, 0.1211, 0.1501, 0.2146, 0.3905, 1.189, 4.017", \
                        "0.1870, 0.2064, 0.2569, 0.3613, 0.5588, 1.214, 4.017");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }

    cell ("zv7t__buf_2") {
        leakage_power () {
            value : 0.006412;
            when : "!A";
        }
        leakage_power () {
            value : 0.007452;
            when : "A";
        }
        area : 5.474;
        cell_footprint : "zv7t__buf";
        cell_leakage_power : 0.006932;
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
            capacitance : 0.002090;
            direction : "input";
            fall_capacitance : 0.002091;
            max_transition : 1.500;
            related_bias_pin : "VPB VNB";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            rise_capacitance : 0.002090;
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            internal_power () {
                fall_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.01178, 0.01060, 0.006864, -0.005043, -0.04197, -0.1548, -0.4988", \
                        "0.01171, 0.01053, 0.006792, -0.005109, -0.04204, -0.1549, -0.4988", \
                        "0.01159, 0.01041, 0.006673, -0.005221, -0.04215, -0.1550, -0.4989", \
                        "0.01147, 0.01027, 0.006510, -0.005377, -0.04227, -0.1551, -0.4990", \
                        "0.01131, 0.01009, 0.006294, -0.005577, -0.04241, -0.1552, -0.4991", \
                        "0.01128, 0.01003, 0.006185, -0.005707, -0.04248, -0.1552, -0.4991", \
                        "0.01156, 0.01027, 0.006361, -0.005595, -0.04236, -0.1550, -0.4989");
                }
                related_pin : "A";
                rise_power ("power_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.007679, 0.009100, 0.01330, 0.02565, 0.06278, 0.1757, 0.5196", \
                        "0.007624, 0.009044, 0.01324, 0.02560, 0.06274, 0.1757, 0.5196", \
                        "0.007525, 0.008939, 0.01313, 0.02549, 0.06265, 0.1756, 0.5195", \
                        "0.007336, 0.008731, 0.01289, 0.02527, 0.06248, 0.1754, 0.5194", \
                        "0.007144, 0.008520, 0.01265, 0.02502, 0.06228, 0.1753, 0.5193", \
                        "0.007094, 0.008447, 0.01254, 0.02488, 0.06217, 0.1752, 0.5192", \
                        "0.007349, 0.008677, 0.01273, 0.02501, 0.06228, 0.1754, 0.5194");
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
                    values("0.1236, 0.1312, 0.1496, 0.1913, 0.2975, 0.6092, 1.557", \
                        "0.1293, 0.1370, 0.1553, 0.1971, 0.3033, 0.6149, 1.563", \
                        "0.1431, 0.1508, 0.1691, 0.2109, 0.3171, 0.6288, 1.577", \
                        "0.1765, 0.1842, 0.2024, 0.2442, 0.3505, 0.6622, 1.610", \
                        "0.2541, 0.2617, 0.2801, 0.3220, 0.4286, 0.7404, 1.688", \
                        "0.3970, 0.4065, 0.4281, 0.4740, 0.5833, 0.8952, 1.843", \
                        "0.6250, 0.6382, 0.6670, 0.7224, 0.8386, 1.153, 2.101");
                }
                cell_rise ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.09123, 0.1003, 0.1247, 0.1917, 0.3909, 0.9962, 2.839", \
                        "0.09663, 0.1058, 0.1301, 0.1972, 0.3964, 1.002, 2.845", \
                        "0.1092, 0.1183, 0.1426, 0.2097, 0.4090, 1.014, 2.857", \
                        "0.1385, 0.1475, 0.1716, 0.2388, 0.4384, 1.044, 2.887", \
                        "0.1935, 0.2031, 0.2280, 0.2956, 0.4954, 1.101, 2.944", \
                        "0.2750, 0.2860, 0.3130, 0.3819, 0.5825, 1.188, 3.032", \
                        "0.3826, 0.3973, 0.4301, 0.5030, 0.7036, 1.310, 3.153");
                }
                fall_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.02645, 0.03186, 0.04698, 0.08973, 0.2220, 0.6409, 1.925", \
                        "0.02637, 0.03186, 0.04697, 0.08969, 0.2220, 0.6409, 1.925", \
                        "0.02645, 0.03182, 0.04695, 0.08970, 0.2220, 0.6409, 1.925", \
                        "0.02652, 0.03196, 0.04708, 0.08979, 0.2220, 0.6409, 1.925", \
                        "0.02741, 0.03274, 0.04768, 0.09007, 0.2222, 0.6410, 1.925", \
                        "0.03789, 0.04317, 0.05728, 0.09737, 0.2253, 0.6411, 1.925", \
                        "0.05734, 0.06376, 0.07860, 0.1157, 0.2359, 0.6449, 1.926");
                }
                related_pin : "A";
                rise_transition ("delay_7x7") {
                    index_1("0.01000, 0.02305, 0.05313, 0.1225, 0.2823, 0.6507, 1.500");
                    index_2("0.0005000, 0.001523, 0.004642, 0.01414, 0.04309, 0.1313, 0.4000");
                    values("0.03019, 0.03970, 0.06860, 0.1595, 0.4417, 1.303, 3.925", \
                        "0.03025, 0.03970, 0.06859, 0.1595, 0.4417, 1.303, 3.925", \
                        "0.03038, 0.03969, 0.06857, 0.1596, 0.4418, 1.303, 3.925", \
                        "0.03045, 0.03990, 0.06888, 0.1595, 0.4417, 1.303, 3.925", \
                        "0.03370, 0.04280, 0.07084, 0.1604, 0.4417, 1.303, 3.925", \
                        "0.04190, 0.05022, 0.07638, 0.1632, 0.4428, 1.303, 3.925", \
                        "0.05951, 0.06794, 0.09114, 0.1700, 0.4444, 1.304, 3.925");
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
