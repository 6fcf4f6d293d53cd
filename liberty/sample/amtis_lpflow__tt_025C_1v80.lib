library ("amtis_lpflow__tt_025C_1v80") {
    /* amtis liberty --direct tt_025C_1v80, direct ngspice runs: sky130_fd_sc_hd__lpflow_clkbufkapwr_8 92d426028e3ce680 sky130_fd_sc_hd__lpflow_inputiso1p_1 d6f3835aa3bfd8e1 */
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    default_max_transition : 1.5000;
    input_threshold_pct_rise : 50.0000;
    input_threshold_pct_fall : 50.0000;
    output_threshold_pct_rise : 50.0000;
    output_threshold_pct_fall : 50.0000;
    slew_lower_threshold_pct_rise : 20.0000;
    slew_lower_threshold_pct_fall : 20.0000;
    slew_upper_threshold_pct_rise : 80.0000;
    slew_upper_threshold_pct_fall : 80.0000;
    slew_derate_from_library : 1.0000;
    capacitive_load_unit (1.0000, "pf");
    nom_voltage : 1.8000;
    nom_temperature : 25.0000;
    nom_process : 1.0000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000;
        temperature : 25.0000;
        process : 1.0000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("KAPWR", 1.8000);
    voltage_map ("LOWLVPWR", 1.8000);
    voltage_map ("VGND", 0.0000);
    voltage_map ("VNB", 0.0000);
    voltage_map ("VPB", 1.8000);
    voltage_map ("VPWR", 1.8000);
    lu_table_template ("amtis_sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
        index_2 ("0.0005000, 0.0010121, 0.0015241, 0.0030850, 0.0046458, 0.0094037, 0.0141615, 0.0286644, 0.0431673, 0.0873754, 0.1315835, 0.4010956, 1.2226276");
    }
    lu_table_template ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
        index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
        area : 13.7632;
        always_on : true;
        pg_pin ("KAPWR") {
            pg_type : "backup_power";
            voltage_name : "KAPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0034164;
            rise_capacitance : 0.0034175;
            fall_capacitance : 0.0034153;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 1.1374860;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0010121, 0.0015241, 0.0030850, 0.0046458, 0.0094037, 0.0141615, 0.0286644, 0.0431673, 0.0873754, 0.1315835, 0.4010956, 1.2226276");
                    values ("0.0636108, 0.0647508, 0.0658207, 0.0687639, 0.0713777, 0.0782255, 0.0841680, 0.0999933, 0.1144190, 0.1561865, 0.1971926, 0.4455693, 1.2013940", \
                        "0.0673117, 0.0684519, 0.0695223, 0.0724646, 0.0750771, 0.0819238, 0.0878649, 0.1036869, 0.1181138, 0.1598839, 0.2008957, 0.4492857, 1.2051040", \
                        "0.0750717, 0.0762114, 0.0772811, 0.0802231, 0.0828356, 0.0896773, 0.0956098, 0.1114045, 0.1258167, 0.1675918, 0.2086150, 0.4570250, 1.2128550", \
                        "0.0914235, 0.0925599, 0.0936237, 0.0965514, 0.0991504, 0.1059531, 0.1118527, 0.1275808, 0.1419651, 0.1837393, 0.2247843, 0.4732997, 1.2291840", \
                        "0.1204491, 0.1217402, 0.1229486, 0.1262005, 0.1290270, 0.1362356, 0.1423489, 0.1583289, 0.1727496, 0.2145015, 0.2555520, 0.5041813, 1.2601400", \
                        "0.1412774, 0.1427690, 0.1441558, 0.1478675, 0.1510672, 0.1590117, 0.1655549, 0.1821862, 0.1968962, 0.2388806, 0.2798986, 0.5284762, 1.2844670", \
                        "0.1572507, 0.1589024, 0.1604422, 0.1645518, 0.1680921, 0.1767786, 0.1837851, 0.2011072, 0.2160955, 0.2582711, 0.2993766, 0.5478973, 1.3038800", \
                        "0.1812652, 0.1831752, 0.1849435, 0.1897287, 0.1938299, 0.2038906, 0.2118585, 0.2307297, 0.2463737, 0.2890523, 0.3301194, 0.5786673, 1.3345650", \
                        "0.1982356, 0.2003276, 0.2022817, 0.2075895, 0.2121517, 0.2233604, 0.2321976, 0.2526947, 0.2690917, 0.3124335, 0.3535345, 0.6020332, 1.3577990", \
                        "0.2205482, 0.2229211, 0.2251459, 0.2312356, 0.2365423, 0.2496225, 0.2599497, 0.2835776, 0.3017192, 0.3468295, 0.3881476, 0.6361977, 1.3919910", \
                        "0.2329168, 0.2354762, 0.2378854, 0.2445554, 0.2503958, 0.2649602, 0.2765034, 0.3028440, 0.3227785, 0.3701042, 0.4118487, 0.6595809, 1.4152980");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0010121, 0.0015241, 0.0030850, 0.0046458, 0.0094037, 0.0141615, 0.0286644, 0.0431673, 0.0873754, 0.1315835, 0.4010956, 1.2226276");
                    values ("0.0137954, 0.0145293, 0.0152673, 0.0173792, 0.0194242, 0.0253505, 0.0311189, 0.0487021, 0.0666410, 0.1230767, 0.1805949, 0.5337891, 1.6107810", \
                        "0.0137958, 0.0145252, 0.0152682, 0.0173796, 0.0194150, 0.0253581, 0.0311123, 0.0487077, 0.0666627, 0.1231135, 0.1806344, 0.5337130, 1.6107580", \
                        "0.0137975, 0.0145278, 0.0152695, 0.0173751, 0.0194240, 0.0253560, 0.0311232, 0.0487172, 0.0666594, 0.1230921, 0.1806101, 0.5337721, 1.6107700", \
                        "0.0138034, 0.0145764, 0.0152867, 0.0174421, 0.0194770, 0.0254371, 0.0312037, 0.0487483, 0.0667104, 0.1231211, 0.1805996, 0.5338108, 1.6107710", \
                        "0.0169256, 0.0176128, 0.0183185, 0.0202648, 0.0221490, 0.0276791, 0.0330935, 0.0499562, 0.0674765, 0.1233558, 0.1807179, 0.5336833, 1.6107570", \
                        "0.0202361, 0.0209991, 0.0217313, 0.0237609, 0.0256250, 0.0309450, 0.0360907, 0.0522759, 0.0693132, 0.1242103, 0.1811295, 0.5337017, 1.6107620", \
                        "0.0230723, 0.0239254, 0.0247094, 0.0268855, 0.0288360, 0.0341167, 0.0391056, 0.0546366, 0.0711268, 0.1252443, 0.1817317, 0.5338063, 1.6107540", \
                        "0.0279956, 0.0289569, 0.0298871, 0.0323708, 0.0345146, 0.0401089, 0.0450084, 0.0595962, 0.0751006, 0.1272775, 0.1829893, 0.5342023, 1.6107820", \
                        "0.0321012, 0.0332161, 0.0342194, 0.0370022, 0.0394004, 0.0454025, 0.0504463, 0.0646060, 0.0793208, 0.1295298, 0.1842818, 0.5345468, 1.6107780", \
                        "0.0393020, 0.0405105, 0.0416844, 0.0449107, 0.0477226, 0.0546388, 0.0602183, 0.0744106, 0.0881037, 0.1348554, 0.1874521, 0.5351125, 1.6111290", \
                        "0.0453851, 0.0467200, 0.0479364, 0.0515296, 0.0546628, 0.0624223, 0.0685762, 0.0834980, 0.0968000, 0.1408709, 0.1912808, 0.5356289, 1.6114430");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0010121, 0.0015241, 0.0030850, 0.0046458, 0.0094037, 0.0141615, 0.0286644, 0.0431673, 0.0873754, 0.1315835, 0.4010956, 1.2226276");
                    values ("0.0835925, 0.0847403, 0.0858110, 0.0887601, 0.0913495, 0.0979467, 0.1034552, 0.1172828, 0.1290440, 0.1605430, 0.1898827, 0.3635343, 0.8904060", \
                        "0.0881513, 0.0893009, 0.0903685, 0.0933188, 0.0959042, 0.1025000, 0.1080081, 0.1218375, 0.1336018, 0.1651058, 0.1944473, 0.3680998, 0.8949768", \
                        "0.0977112, 0.0988556, 0.0999309, 0.1028725, 0.1054588, 0.1120483, 0.1175496, 0.1313663, 0.1431275, 0.1746365, 0.2039831, 0.3776450, 0.9045341", \
                        "0.1177496, 0.1188904, 0.1199637, 0.1229014, 0.1254879, 0.1320606, 0.1375447, 0.1513218, 0.1630689, 0.1945841, 0.2239459, 0.3976477, 0.9245752", \
                        "0.1593489, 0.1604944, 0.1615575, 0.1644936, 0.1670569, 0.1735939, 0.1790485, 0.1927793, 0.2045163, 0.2360619, 0.2654615, 0.4392707, 0.9662903", \
                        "0.1980605, 0.1993470, 0.2005231, 0.2037564, 0.2065709, 0.2135914, 0.2193206, 0.2334236, 0.2452891, 0.2769577, 0.3063890, 0.4802363, 1.0073140", \
                        "0.2314560, 0.2328707, 0.2341616, 0.2377142, 0.2407982, 0.2484599, 0.2546338, 0.2694941, 0.2817909, 0.3140530, 0.3435961, 0.5174050, 1.0444840", \
                        "0.2898955, 0.2914810, 0.2929844, 0.2970778, 0.3006224, 0.3094382, 0.3164879, 0.3329916, 0.3461347, 0.3795602, 0.4096250, 0.5837775, 1.1107280", \
                        "0.3399787, 0.3417250, 0.3433870, 0.3478819, 0.3518078, 0.3615925, 0.3694054, 0.3875236, 0.4016007, 0.4362643, 0.4667680, 0.6414484, 1.1681820", \
                        "0.4273558, 0.4293606, 0.4312292, 0.4363826, 0.4408994, 0.4522499, 0.4613393, 0.4823341, 0.4983349, 0.5358119, 0.5673636, 0.7424846, 1.2694120", \
                        "0.5025262, 0.5046900, 0.5067385, 0.5123781, 0.5173427, 0.5298795, 0.5399781, 0.5633402, 0.5810572, 0.6215147, 0.6542719, 0.8301583, 1.3571490");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0010121, 0.0015241, 0.0030850, 0.0046458, 0.0094037, 0.0141615, 0.0286644, 0.0431673, 0.0873754, 0.1315835, 0.4010956, 1.2226276");
                    values ("0.0145837, 0.0152811, 0.0159384, 0.0177507, 0.0193682, 0.0237088, 0.0276798, 0.0391667, 0.0504256, 0.0851156, 0.1207578, 0.3461071, 1.0407120", \
                        "0.0145809, 0.0152776, 0.0159386, 0.0177493, 0.0193689, 0.0237129, 0.0276775, 0.0391640, 0.0504266, 0.0851129, 0.1207542, 0.3461220, 1.0407220", \
                        "0.0145615, 0.0152776, 0.0159365, 0.0177523, 0.0193667, 0.0237193, 0.0276887, 0.0391763, 0.0504347, 0.0851163, 0.1207557, 0.3461214, 1.0407150", \
                        "0.0145798, 0.0152741, 0.0159358, 0.0177526, 0.0193677, 0.0237153, 0.0277174, 0.0392166, 0.0504691, 0.0851382, 0.1207691, 0.3461080, 1.0407760", \
                        "0.0148130, 0.0155079, 0.0161664, 0.0179879, 0.0196042, 0.0239692, 0.0279458, 0.0394236, 0.0506369, 0.0852239, 0.1208138, 0.3461262, 1.0407470", \
                        "0.0175607, 0.0182833, 0.0189364, 0.0207555, 0.0223212, 0.0264541, 0.0301969, 0.0410075, 0.0518199, 0.0857762, 0.1211174, 0.3461344, 1.0407740", \
                        "0.0201671, 0.0209589, 0.0216740, 0.0236339, 0.0253134, 0.0295798, 0.0332590, 0.0437868, 0.0543128, 0.0874034, 0.1221344, 0.3461834, 1.0407330", \
                        "0.0249205, 0.0257904, 0.0266123, 0.0288479, 0.0307422, 0.0354223, 0.0392604, 0.0494260, 0.0593689, 0.0911946, 0.1251118, 0.3467891, 1.0407670", \
                        "0.0290915, 0.0300277, 0.0309172, 0.0333607, 0.0354450, 0.0406010, 0.0447081, 0.0549528, 0.0645042, 0.0950059, 0.1279129, 0.3477204, 1.0407320", \
                        "0.0364879, 0.0375064, 0.0385224, 0.0412712, 0.0436568, 0.0496181, 0.0542997, 0.0653615, 0.0747000, 0.1031897, 0.1341531, 0.3496687, 1.0414000", \
                        "0.0428960, 0.0439896, 0.0450015, 0.0479639, 0.0506332, 0.0572185, 0.0623985, 0.0743834, 0.0840592, 0.1114643, 0.1408183, 0.3513850, 1.0421370");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        area : 6.2560;
        is_isolation_cell : true;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0010899;
            rise_capacitance : 0.0010902;
            fall_capacitance : 0.0010897;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0010769;
            rise_capacitance : 0.0010776;
            fall_capacitance : 0.0010762;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_capacitance : 0.1422618;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0393345, 0.0422904, 0.0450890, 0.0511199, 0.0569087, 0.0695768, 0.0819370, 0.1094702, 0.1367438, 0.2595799, 0.5371974, 1.1657500", \
                        "0.0432581, 0.0461988, 0.0489828, 0.0549830, 0.0607439, 0.0733932, 0.0857622, 0.1133324, 0.1406270, 0.2635121, 0.5411427, 1.1696920", \
                        "0.0511983, 0.0540928, 0.0568328, 0.0627552, 0.0684685, 0.0810713, 0.0934433, 0.1210764, 0.1484393, 0.2714674, 0.5491684, 1.1777410", \
                        "0.0642599, 0.0672138, 0.0699890, 0.0759623, 0.0816593, 0.0941955, 0.1065321, 0.1341784, 0.1615982, 0.2848251, 0.5626741, 1.1912960", \
                        "0.0806327, 0.0837619, 0.0866496, 0.0927229, 0.0984763, 0.1110639, 0.1234327, 0.1511804, 0.1785965, 0.3019030, 0.5799107, 1.2086260", \
                        "0.0910512, 0.0944302, 0.0974835, 0.1037621, 0.1095998, 0.1222099, 0.1345300, 0.1621680, 0.1896501, 0.3131067, 0.5911703, 1.2199660", \
                        "0.0979786, 0.1016704, 0.1049335, 0.1114755, 0.1174399, 0.1301276, 0.1424285, 0.1699845, 0.1974230, 0.3210240, 0.5990976, 1.2279290", \
                        "0.1058101, 0.1101044, 0.1138393, 0.1210573, 0.1273811, 0.1403837, 0.1527290, 0.1801819, 0.2075091, 0.3309465, 0.6092803, 1.2381380", \
                        "0.1083757, 0.1131943, 0.1173547, 0.1253282, 0.1321177, 0.1455943, 0.1580688, 0.1854888, 0.2127387, 0.3359844, 0.6144428, 1.2433300", \
                        "0.1041083, 0.1098161, 0.1147422, 0.1241031, 0.1319460, 0.1467909, 0.1597930, 0.1873898, 0.2145133, 0.3374176, 0.6156547, 1.2448280", \
                        "0.0919627, 0.0983999, 0.1039916, 0.1145635, 0.1233740, 0.1397750, 0.1536050, 0.1817251, 0.2088288, 0.3314322, 0.6094640, 1.2387570");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0131780, 0.0163231, 0.0194761, 0.0267597, 0.0341075, 0.0509317, 0.0678921, 0.1064141, 0.1450424, 0.3196946, 0.7151029, 1.6109280", \
                        "0.0131603, 0.0163105, 0.0194939, 0.0267337, 0.0341251, 0.0509554, 0.0679287, 0.1064498, 0.1450571, 0.3196368, 0.7150979, 1.6109070", \
                        "0.0132299, 0.0163719, 0.0195299, 0.0267839, 0.0341467, 0.0509547, 0.0679251, 0.1064409, 0.1450541, 0.3196097, 0.7151716, 1.6109280", \
                        "0.0141320, 0.0172034, 0.0203007, 0.0273376, 0.0345420, 0.0511881, 0.0680292, 0.1064803, 0.1450182, 0.3197927, 0.7151661, 1.6108960", \
                        "0.0161453, 0.0189806, 0.0219010, 0.0286550, 0.0356031, 0.0519713, 0.0687697, 0.1069390, 0.1453427, 0.3197864, 0.7151524, 1.6109300", \
                        "0.0183645, 0.0210637, 0.0237593, 0.0301448, 0.0367811, 0.0526429, 0.0691439, 0.1072408, 0.1456595, 0.3200806, 0.7151570, 1.6108960", \
                        "0.0205808, 0.0231474, 0.0257651, 0.0317299, 0.0381728, 0.0535462, 0.0697166, 0.1075075, 0.1458337, 0.3203238, 0.7152613, 1.6109030", \
                        "0.0246168, 0.0272957, 0.0298038, 0.0354256, 0.0412681, 0.0555994, 0.0711335, 0.1081489, 0.1462187, 0.3205128, 0.7155824, 1.6109290", \
                        "0.0282152, 0.0310838, 0.0337032, 0.0391611, 0.0447250, 0.0581749, 0.0729373, 0.1090050, 0.1466324, 0.3208147, 0.7157781, 1.6110620", \
                        "0.0345921, 0.0378570, 0.0406795, 0.0464770, 0.0517998, 0.0640628, 0.0775119, 0.1114511, 0.1480725, 0.3209128, 0.7161568, 1.6114310", \
                        "0.0400173, 0.0437500, 0.0468767, 0.0531200, 0.0585968, 0.0703426, 0.0828902, 0.1148022, 0.1500985, 0.3213288, 0.7164220, 1.6116820");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.1350212, 0.1390485, 0.1425976, 0.1494547, 0.1553097, 0.1665048, 0.1760405, 0.1944725, 0.2105450, 0.2725249, 0.3972692, 0.6719866", \
                        "0.1368875, 0.1408794, 0.1444066, 0.1512564, 0.1570977, 0.1682781, 0.1778079, 0.1962366, 0.2123076, 0.2742902, 0.3990375, 0.6737584", \
                        "0.1436910, 0.1476780, 0.1512008, 0.1580105, 0.1638319, 0.1749833, 0.1844954, 0.2029048, 0.2189683, 0.2809434, 0.4056891, 0.6804152", \
                        "0.1609093, 0.1648975, 0.1684000, 0.1752114, 0.1810224, 0.1921545, 0.2016500, 0.2200398, 0.2360978, 0.2980716, 0.4228224, 0.6975613", \
                        "0.1990704, 0.2030511, 0.2065530, 0.2133409, 0.2191346, 0.2302350, 0.2397091, 0.2580848, 0.2741450, 0.3361463, 0.4609249, 0.7357041", \
                        "0.2387683, 0.2427536, 0.2462219, 0.2530183, 0.2588064, 0.2699008, 0.2793773, 0.2977664, 0.3138431, 0.3758978, 0.5007159, 0.7755288", \
                        "0.2753053, 0.2795748, 0.2832348, 0.2904032, 0.2964307, 0.3078672, 0.3175218, 0.3361185, 0.3523049, 0.4145408, 0.5394157, 0.8142390", \
                        "0.3391073, 0.3438961, 0.3479851, 0.3559662, 0.3625915, 0.3749191, 0.3851580, 0.4046465, 0.4214761, 0.4853783, 0.6107595, 0.8855306", \
                        "0.3939033, 0.3990637, 0.4036031, 0.4122593, 0.4194852, 0.4328249, 0.4437276, 0.4640334, 0.4813040, 0.5461426, 0.6731452, 0.9479743", \
                        "0.4902958, 0.4961479, 0.5012052, 0.5110326, 0.5192625, 0.5343913, 0.5466751, 0.5690076, 0.5873772, 0.6541208, 0.7819439, 1.0586750", \
                        "0.5745426, 0.5808617, 0.5863981, 0.5971140, 0.6060705, 0.6226131, 0.6360464, 0.6603253, 0.6799508, 0.7488458, 0.8774180, 1.1543150");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0243638, 0.0266983, 0.0288070, 0.0330281, 0.0368145, 0.0445360, 0.0517381, 0.0670586, 0.0817100, 0.1466755, 0.2984410, 0.6552652", \
                        "0.0243757, 0.0267163, 0.0288112, 0.0330127, 0.0368055, 0.0445671, 0.0517353, 0.0670594, 0.0817092, 0.1466766, 0.2984442, 0.6552772", \
                        "0.0243637, 0.0267041, 0.0288164, 0.0330266, 0.0368185, 0.0445386, 0.0517422, 0.0670656, 0.0817141, 0.1466783, 0.2984444, 0.6553021", \
                        "0.0243696, 0.0267163, 0.0288091, 0.0330428, 0.0368133, 0.0445839, 0.0517622, 0.0670828, 0.0817255, 0.1466835, 0.2984695, 0.6553032", \
                        "0.0243740, 0.0267287, 0.0288307, 0.0330706, 0.0368732, 0.0446472, 0.0518439, 0.0671532, 0.0817882, 0.1467068, 0.2984425, 0.6553032", \
                        "0.0248822, 0.0272026, 0.0292637, 0.0334510, 0.0372088, 0.0449920, 0.0521158, 0.0673728, 0.0819565, 0.1467873, 0.2984889, 0.6552598", \
                        "0.0277751, 0.0300328, 0.0320289, 0.0360702, 0.0396263, 0.0470569, 0.0538862, 0.0686861, 0.0829744, 0.1472598, 0.2986333, 0.6553116", \
                        "0.0330737, 0.0354903, 0.0375977, 0.0417208, 0.0451693, 0.0523631, 0.0589367, 0.0733546, 0.0875328, 0.1506258, 0.2998747, 0.6554147", \
                        "0.0376184, 0.0402195, 0.0425182, 0.0469319, 0.0505578, 0.0576158, 0.0639550, 0.0776238, 0.0912079, 0.1539759, 0.3024361, 0.6559708", \
                        "0.0454481, 0.0482882, 0.0507772, 0.0556390, 0.0597927, 0.0673380, 0.0737215, 0.0866837, 0.0993532, 0.1589738, 0.3064148, 0.6587641", \
                        "0.0517574, 0.0548498, 0.0575123, 0.0628504, 0.0672777, 0.0754593, 0.0822023, 0.0952032, 0.1073565, 0.1643741, 0.3085475, 0.6609053");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0421122, 0.0450733, 0.0478706, 0.0538967, 0.0596822, 0.0723642, 0.0847538, 0.1123628, 0.1396959, 0.2626948, 0.5404415, 1.1690880", \
                        "0.0459869, 0.0489416, 0.0517367, 0.0577471, 0.0635160, 0.0761745, 0.0885590, 0.1161764, 0.1435319, 0.2665613, 0.5443230, 1.1729540", \
                        "0.0540807, 0.0570001, 0.0597595, 0.0657004, 0.0714233, 0.0840313, 0.0964059, 0.1240531, 0.1514422, 0.2745738, 0.5523937, 1.1810740", \
                        "0.0684615, 0.0714043, 0.0741928, 0.0801276, 0.0858175, 0.0983623, 0.1107090, 0.1383605, 0.1657890, 0.2890751, 0.5670241, 1.1957590", \
                        "0.0872612, 0.0903568, 0.0932213, 0.0992742, 0.1050191, 0.1176071, 0.1299774, 0.1577028, 0.1851252, 0.3084854, 0.5865770, 1.2153990", \
                        "0.0997409, 0.1030397, 0.1060406, 0.1122570, 0.1180679, 0.1306673, 0.1429953, 0.1706491, 0.1981375, 0.3216044, 0.5997442, 1.2286390", \
                        "0.1085278, 0.1120784, 0.1152449, 0.1216734, 0.1275839, 0.1402446, 0.1525546, 0.1801374, 0.2075768, 0.3311937, 0.6093562, 1.2382770", \
                        "0.1196528, 0.1237311, 0.1272838, 0.1342602, 0.1404529, 0.1533469, 0.1656779, 0.1931646, 0.2205173, 0.3440067, 0.6224006, 1.2513630", \
                        "0.1251008, 0.1296532, 0.1336056, 0.1412137, 0.1477763, 0.1610267, 0.1734421, 0.2008833, 0.2281797, 0.3515058, 0.6300295, 1.2590170", \
                        "0.1260134, 0.1313608, 0.1360166, 0.1448771, 0.1523254, 0.1666331, 0.1794245, 0.2069484, 0.2341288, 0.3571796, 0.6355293, 1.2647710", \
                        "0.1185092, 0.1245354, 0.1297642, 0.1396991, 0.1480058, 0.1636063, 0.1770047, 0.2048595, 0.2319854, 0.3547837, 0.6329700, 1.2623380");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0134371, 0.0165837, 0.0197476, 0.0269997, 0.0343536, 0.0511467, 0.0681047, 0.1065998, 0.1452006, 0.3197201, 0.7151965, 1.6110150", \
                        "0.0134639, 0.0165973, 0.0197410, 0.0270318, 0.0343191, 0.0511722, 0.0681008, 0.1065947, 0.1451481, 0.3199009, 0.7152136, 1.6110100", \
                        "0.0134599, 0.0165968, 0.0197349, 0.0270170, 0.0343499, 0.0511297, 0.0680865, 0.1065808, 0.1451913, 0.3197894, 0.7152330, 1.6110170", \
                        "0.0141411, 0.0171877, 0.0202498, 0.0273830, 0.0345739, 0.0512397, 0.0680989, 0.1065643, 0.1451706, 0.3198589, 0.7152938, 1.6109960", \
                        "0.0158198, 0.0186800, 0.0216680, 0.0285070, 0.0355408, 0.0519629, 0.0687479, 0.1069741, 0.1453793, 0.3199304, 0.7152518, 1.6109940", \
                        "0.0177341, 0.0204733, 0.0232072, 0.0297402, 0.0365349, 0.0525615, 0.0691368, 0.1073578, 0.1457614, 0.3200547, 0.7153009, 1.6110180", \
                        "0.0195980, 0.0222488, 0.0249069, 0.0311348, 0.0376428, 0.0532506, 0.0695818, 0.1075178, 0.1459631, 0.3203800, 0.7152843, 1.6110260", \
                        "0.0232854, 0.0258607, 0.0284582, 0.0342327, 0.0402477, 0.0549547, 0.0707070, 0.1080179, 0.1462240, 0.3207154, 0.7156952, 1.6110140", \
                        "0.0264053, 0.0292437, 0.0318074, 0.0374214, 0.0430929, 0.0570152, 0.0721786, 0.1087417, 0.1465275, 0.3206766, 0.7158986, 1.6111510", \
                        "0.0321509, 0.0352281, 0.0380178, 0.0436511, 0.0490776, 0.0618724, 0.0758540, 0.1106570, 0.1476110, 0.3211000, 0.7162332, 1.6115190", \
                        "0.0369957, 0.0404146, 0.0434701, 0.0494354, 0.0549261, 0.0671135, 0.0801151, 0.1132312, 0.1491910, 0.3214549, 0.7164798, 1.6117860");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.1457265, 0.1497364, 0.1532777, 0.1601384, 0.1659831, 0.1771735, 0.1867043, 0.2051347, 0.2212067, 0.2831792, 0.4079160, 0.6826276", \
                        "0.1487980, 0.1528002, 0.1563150, 0.1631499, 0.1689868, 0.1801624, 0.1896901, 0.2081172, 0.2241870, 0.2861625, 0.4109018, 0.6856191", \
                        "0.1565558, 0.1605396, 0.1640577, 0.1708714, 0.1766894, 0.1878401, 0.1973530, 0.2157628, 0.2318259, 0.2937950, 0.4185335, 0.6932533", \
                        "0.1727575, 0.1767436, 0.1802193, 0.1870460, 0.1928604, 0.2039993, 0.2134996, 0.2318960, 0.2479554, 0.3099224, 0.4346631, 0.7093954", \
                        "0.2056557, 0.2096287, 0.2131339, 0.2199437, 0.2257447, 0.2368633, 0.2463554, 0.2647472, 0.2808112, 0.3428035, 0.4675655, 0.7423331", \
                        "0.2386867, 0.2426972, 0.2462295, 0.2530566, 0.2588731, 0.2700104, 0.2795175, 0.2979373, 0.3140237, 0.3760732, 0.5008687, 0.7756623", \
                        "0.2684419, 0.2726454, 0.2763465, 0.2835032, 0.2895683, 0.3011078, 0.3108701, 0.3295888, 0.3458256, 0.4081135, 0.5329827, 0.8077895", \
                        "0.3228372, 0.3273451, 0.3313135, 0.3389184, 0.3453603, 0.3575670, 0.3678630, 0.3875352, 0.4044701, 0.4684378, 0.5939377, 0.8687446", \
                        "0.3714654, 0.3762546, 0.3803835, 0.3884866, 0.3952936, 0.4081395, 0.4189158, 0.4393895, 0.4568936, 0.5222040, 0.6490655, 0.9239926", \
                        "0.4596468, 0.4649091, 0.4695438, 0.4784802, 0.4860025, 0.5000977, 0.5118241, 0.5338414, 0.5524269, 0.6203368, 0.7487630, 1.0249050", \
                        "0.5385656, 0.5443345, 0.5492895, 0.5589751, 0.5671637, 0.5824073, 0.5950246, 0.6185121, 0.6381180, 0.7084484, 0.8384243, 1.1148340");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0243728, 0.0267145, 0.0288130, 0.0330272, 0.0368102, 0.0445554, 0.0517340, 0.0670476, 0.0816964, 0.1466728, 0.2984498, 0.6553022", \
                        "0.0243665, 0.0267028, 0.0288020, 0.0330296, 0.0368121, 0.0445485, 0.0517318, 0.0670520, 0.0817028, 0.1466719, 0.2984407, 0.6552920", \
                        "0.0243707, 0.0267107, 0.0288197, 0.0330296, 0.0368175, 0.0445535, 0.0517388, 0.0670622, 0.0817037, 0.1466771, 0.2984581, 0.6552935", \
                        "0.0243819, 0.0267061, 0.0287831, 0.0330091, 0.0367866, 0.0445982, 0.0517490, 0.0670645, 0.0817120, 0.1466798, 0.2984581, 0.6552946", \
                        "0.0243895, 0.0267281, 0.0288321, 0.0330456, 0.0368478, 0.0446343, 0.0518119, 0.0671247, 0.0817590, 0.1466944, 0.2984607, 0.6553017", \
                        "0.0251427, 0.0274127, 0.0294615, 0.0336084, 0.0373272, 0.0449853, 0.0521319, 0.0673732, 0.0819458, 0.1467852, 0.2984927, 0.6552538", \
                        "0.0268974, 0.0292773, 0.0313817, 0.0356182, 0.0393519, 0.0469164, 0.0538880, 0.0687663, 0.0830792, 0.1472967, 0.2986336, 0.6553162", \
                        "0.0298197, 0.0323021, 0.0345272, 0.0389149, 0.0427461, 0.0505635, 0.0576434, 0.0726931, 0.0870319, 0.1503966, 0.2998837, 0.6554390", \
                        "0.0327784, 0.0353228, 0.0375587, 0.0421064, 0.0460031, 0.0540117, 0.0611734, 0.0762054, 0.0904641, 0.1535548, 0.3019815, 0.6559217", \
                        "0.0385607, 0.0412253, 0.0437066, 0.0485231, 0.0526598, 0.0608016, 0.0680840, 0.0831149, 0.0972491, 0.1591698, 0.3058125, 0.6578501", \
                        "0.0438053, 0.0466640, 0.0491681, 0.0542492, 0.0586644, 0.0671215, 0.0746043, 0.0896857, 0.1037000, 0.1645834, 0.3088863, 0.6594717");
                }
            }
        }
    }
}
