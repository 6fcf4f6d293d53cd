library ("amtis_lpflow__tt_100C_1v80") {
    /* amtis liberty --direct tt_100C_1v80, direct ngspice runs: sky130_fd_sc_hd__lpflow_clkbufkapwr_8 92d426028e3ce680 sky130_fd_sc_hd__lpflow_inputiso1p_1 d6f3835aa3bfd8e1 */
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
    nom_temperature : 100.0000;
    nom_process : 1.0000;
    operating_conditions ("tt_100C_1v80") {
        voltage : 1.8000;
        temperature : 100.0000;
        process : 1.0000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_100C_1v80";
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
            capacitance : 0.0035426;
            rise_capacitance : 0.0035438;
            fall_capacitance : 0.0035414;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("X") {
            direction : "output";
            function : "(A)";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 1.2226276;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0010121, 0.0015241, 0.0030850, 0.0046458, 0.0094037, 0.0141615, 0.0286644, 0.0431673, 0.0873754, 0.1315835, 0.4010956, 1.2226276");
                    values ("0.0658021, 0.0669881, 0.0680969, 0.0711522, 0.0738528, 0.0808469, 0.0868185, 0.1023281, 0.1160899, 0.1549525, 0.1926463, 0.4203453, 1.1129740", \
                        "0.0692167, 0.0703998, 0.0715126, 0.0745662, 0.0772652, 0.0842572, 0.0902272, 0.1057335, 0.1194951, 0.1583650, 0.1960620, 0.4237544, 1.1163760", \
                        "0.0764597, 0.0776463, 0.0787555, 0.0818080, 0.0845076, 0.0914948, 0.0974576, 0.1129411, 0.1266938, 0.1655574, 0.2032607, 0.4309895, 1.1236200", \
                        "0.0919336, 0.0931140, 0.0942192, 0.0972611, 0.0999465, 0.1068967, 0.1128266, 0.1282431, 0.1419617, 0.1808252, 0.2185529, 0.4463442, 1.1390190", \
                        "0.1191781, 0.1205032, 0.1217481, 0.1251318, 0.1280853, 0.1355361, 0.1417356, 0.1574841, 0.1712748, 0.2101399, 0.2478581, 0.4756960, 1.1684510", \
                        "0.1383476, 0.1398113, 0.1411878, 0.1449815, 0.1482913, 0.1565897, 0.1633368, 0.1799617, 0.1941756, 0.2334493, 0.2711648, 0.4989076, 1.1916670", \
                        "0.1529992, 0.1545578, 0.1560328, 0.1601163, 0.1637046, 0.1727379, 0.1800274, 0.1975584, 0.2121864, 0.2518409, 0.2896856, 0.5173996, 1.2101070", \
                        "0.1752726, 0.1769718, 0.1785825, 0.1830719, 0.1870672, 0.1972467, 0.2054988, 0.2248885, 0.2404241, 0.2809989, 0.3189444, 0.5467128, 1.2392750", \
                        "0.1915725, 0.1933695, 0.1950687, 0.1998537, 0.2041279, 0.2151441, 0.2241523, 0.2452532, 0.2617485, 0.3033860, 0.3415199, 0.5692350, 1.2617070", \
                        "0.2148344, 0.2167490, 0.2185973, 0.2237804, 0.2284752, 0.2407226, 0.2508817, 0.2748771, 0.2933386, 0.3374842, 0.3762501, 0.6037851, 1.2962400", \
                        "0.2301783, 0.2321939, 0.2341275, 0.2396269, 0.2446137, 0.2577459, 0.2687630, 0.2950569, 0.3152988, 0.3622440, 0.4018775, 0.6296151, 1.3220330");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0010121, 0.0015241, 0.0030850, 0.0046458, 0.0094037, 0.0141615, 0.0286644, 0.0431673, 0.0873754, 0.1315835, 0.4010956, 1.2226276");
                    values ("0.0150734, 0.0159055, 0.0166705, 0.0188793, 0.0209282, 0.0266480, 0.0320585, 0.0481937, 0.0645829, 0.1162383, 0.1691771, 0.4972681, 1.4990380", \
                        "0.0150861, 0.0159005, 0.0166748, 0.0188759, 0.0209252, 0.0266238, 0.0320415, 0.0482130, 0.0645968, 0.1162124, 0.1692250, 0.4972126, 1.4990370", \
                        "0.0150933, 0.0158940, 0.0166865, 0.0188707, 0.0209069, 0.0266603, 0.0320710, 0.0482350, 0.0645857, 0.1162583, 0.1692566, 0.4973378, 1.4990160", \
                        "0.0150972, 0.0159239, 0.0167059, 0.0189241, 0.0209787, 0.0267165, 0.0321369, 0.0483106, 0.0646775, 0.1162331, 0.1692447, 0.4972273, 1.4990510", \
                        "0.0182907, 0.0191166, 0.0199224, 0.0221095, 0.0240890, 0.0295125, 0.0345810, 0.0499300, 0.0657879, 0.1166138, 0.1694396, 0.4973011, 1.4990300", \
                        "0.0214121, 0.0223062, 0.0232099, 0.0256208, 0.0277489, 0.0333027, 0.0382807, 0.0530395, 0.0683215, 0.1179418, 0.1701371, 0.4973489, 1.4990330", \
                        "0.0239899, 0.0249410, 0.0259120, 0.0285401, 0.0308522, 0.0367104, 0.0417166, 0.0560672, 0.0708056, 0.1194848, 0.1710800, 0.4974206, 1.4990510", \
                        "0.0283891, 0.0294433, 0.0304343, 0.0333385, 0.0359414, 0.0425570, 0.0479014, 0.0620198, 0.0759361, 0.1224780, 0.1730197, 0.4978698, 1.4990300", \
                        "0.0321368, 0.0331937, 0.0342585, 0.0373183, 0.0401360, 0.0473119, 0.0531354, 0.0675267, 0.0809856, 0.1256740, 0.1750416, 0.4982958, 1.4990740", \
                        "0.0387156, 0.0398211, 0.0408748, 0.0441086, 0.0471770, 0.0552526, 0.0619273, 0.0774980, 0.0907732, 0.1326988, 0.1797519, 0.4992671, 1.4995290", \
                        "0.0445756, 0.0455590, 0.0466682, 0.0500010, 0.0531866, 0.0619036, 0.0691647, 0.0861912, 0.0997911, 0.1401303, 0.1850735, 0.5003238, 1.4999100");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0010121, 0.0015241, 0.0030850, 0.0046458, 0.0094037, 0.0141615, 0.0286644, 0.0431673, 0.0873754, 0.1315835, 0.4010956, 1.2226276");
                    values ("0.0795635, 0.0806971, 0.0817736, 0.0847606, 0.0874394, 0.0943970, 0.1002932, 0.1151806, 0.1278714, 0.1620071, 0.1939903, 0.3841989, 0.9615311", \
                        "0.0836203, 0.0847557, 0.0858287, 0.0888172, 0.0914921, 0.0984490, 0.1043449, 0.1192319, 0.1319246, 0.1660653, 0.1980508, 0.3882624, 0.9656034", \
                        "0.0921547, 0.0932874, 0.0943621, 0.0973448, 0.1000195, 0.1069671, 0.1128538, 0.1277238, 0.1404112, 0.1745564, 0.2065484, 0.3967743, 0.9741384", \
                        "0.1101313, 0.1112625, 0.1123328, 0.1153130, 0.1179818, 0.1249099, 0.1307731, 0.1455898, 0.1582570, 0.1924069, 0.2244171, 0.4147001, 0.9921236", \
                        "0.1467925, 0.1479539, 0.1490412, 0.1520523, 0.1547381, 0.1616686, 0.1675188, 0.1823034, 0.1949614, 0.2291361, 0.2611814, 0.4515784, 1.0291290", \
                        "0.1775682, 0.1788504, 0.1800374, 0.1833642, 0.1863273, 0.1939051, 0.2001980, 0.2157422, 0.2287779, 0.2632507, 0.2953223, 0.4856851, 1.0632850", \
                        "0.2031115, 0.2044844, 0.2057589, 0.2093268, 0.2125054, 0.2206631, 0.2274063, 0.2437985, 0.2573060, 0.2925780, 0.3249263, 0.5152125, 1.0927920", \
                        "0.2459685, 0.2474742, 0.2488839, 0.2528229, 0.2563412, 0.2654370, 0.2729719, 0.2910691, 0.3055532, 0.3421622, 0.3749948, 0.5657798, 1.1431750", \
                        "0.2813587, 0.2829625, 0.2844616, 0.2886795, 0.2924580, 0.3022507, 0.3104002, 0.3299952, 0.3454588, 0.3834429, 0.4167622, 0.6079922, 1.1852270", \
                        "0.3412496, 0.3429731, 0.3446215, 0.3492451, 0.3533973, 0.3642299, 0.3733001, 0.3952756, 0.4125520, 0.4533790, 0.4877927, 0.6793808, 1.2568880", \
                        "0.3916592, 0.3934886, 0.3952382, 0.4001467, 0.4045768, 0.4161573, 0.4259104, 0.4496697, 0.4684280, 0.5120417, 0.5476254, 0.7399666, 1.3175810");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0010121, 0.0015241, 0.0030850, 0.0046458, 0.0094037, 0.0141615, 0.0286644, 0.0431673, 0.0873754, 0.1315835, 0.4010956, 1.2226276");
                    values ("0.0144096, 0.0152322, 0.0159867, 0.0181113, 0.0200050, 0.0250462, 0.0295252, 0.0422082, 0.0545980, 0.0931131, 0.1328540, 0.3837272, 1.1552660", \
                        "0.0144154, 0.0152313, 0.0159862, 0.0181148, 0.0200041, 0.0250443, 0.0295198, 0.0422055, 0.0546051, 0.0931102, 0.1328604, 0.3837186, 1.1553270", \
                        "0.0144107, 0.0152314, 0.0159896, 0.0181105, 0.0200049, 0.0250481, 0.0295311, 0.0422222, 0.0546108, 0.0931187, 0.1328562, 0.3837208, 1.1553250", \
                        "0.0144282, 0.0152222, 0.0159958, 0.0181161, 0.0200113, 0.0250503, 0.0295649, 0.0422723, 0.0546702, 0.0931387, 0.1328799, 0.3837276, 1.1553290", \
                        "0.0155534, 0.0163118, 0.0170702, 0.0191173, 0.0209670, 0.0258735, 0.0302833, 0.0428192, 0.0550938, 0.0933430, 0.1329860, 0.3837313, 1.1553020", \
                        "0.0185515, 0.0193570, 0.0201681, 0.0223578, 0.0243059, 0.0293276, 0.0336631, 0.0457028, 0.0574276, 0.0945456, 0.1336092, 0.3837527, 1.1553290", \
                        "0.0212112, 0.0220557, 0.0229089, 0.0252275, 0.0272821, 0.0325480, 0.0369453, 0.0488654, 0.0603837, 0.0967627, 0.1351312, 0.3838107, 1.1552720", \
                        "0.0259154, 0.0268414, 0.0277108, 0.0302103, 0.0324552, 0.0382406, 0.0430009, 0.0550017, 0.0660925, 0.1010147, 0.1384558, 0.3846852, 1.1553260", \
                        "0.0299405, 0.0308540, 0.0317896, 0.0343987, 0.0368002, 0.0429957, 0.0480984, 0.0605505, 0.0714822, 0.1051827, 0.1415090, 0.3857078, 1.1553480", \
                        "0.0367365, 0.0377280, 0.0387068, 0.0414826, 0.0440510, 0.0508607, 0.0565088, 0.0701829, 0.0812974, 0.1134887, 0.1479141, 0.3875737, 1.1561360", \
                        "0.0424664, 0.0434838, 0.0444886, 0.0473747, 0.0500117, 0.0572692, 0.0633557, 0.0781125, 0.0897625, 0.1213506, 0.1543471, 0.3892390, 1.1568780");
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
            capacitance : 0.0011155;
            rise_capacitance : 0.0011157;
            fall_capacitance : 0.0011152;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0011044;
            rise_capacitance : 0.0011046;
            fall_capacitance : 0.0011041;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_capacitance : 0.1529269;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0401741, 0.0430106, 0.0456777, 0.0513577, 0.0567482, 0.0684486, 0.0798133, 0.1050857, 0.1300917, 0.2427040, 0.4971393, 1.0731160", \
                        "0.0438825, 0.0467047, 0.0493631, 0.0550204, 0.0603952, 0.0720832, 0.0834545, 0.1087434, 0.1337841, 0.2464168, 0.5008317, 1.0768210", \
                        "0.0513957, 0.0541742, 0.0567899, 0.0623754, 0.0677008, 0.0793442, 0.0907202, 0.1160684, 0.1411598, 0.2539078, 0.5084093, 1.0844110", \
                        "0.0635642, 0.0664213, 0.0690834, 0.0747383, 0.0800686, 0.0916623, 0.1030035, 0.1283675, 0.1534989, 0.2664289, 0.5210396, 1.0970880", \
                        "0.0776978, 0.0808264, 0.0836614, 0.0895195, 0.0949622, 0.1066665, 0.1180517, 0.1434999, 0.1687011, 0.2816780, 0.5364143, 1.1125560", \
                        "0.0856926, 0.0891746, 0.0922535, 0.0984251, 0.1040277, 0.1158509, 0.1272260, 0.1525819, 0.1777650, 0.2909634, 0.5457218, 1.1219290", \
                        "0.0902624, 0.0940998, 0.0974467, 0.1040001, 0.1098079, 0.1218254, 0.1332356, 0.1585347, 0.1836535, 0.2969399, 0.5517726, 1.1279750", \
                        "0.0936487, 0.0980871, 0.1019421, 0.1093665, 0.1157030, 0.1282839, 0.1398729, 0.1651703, 0.1901946, 0.3032592, 0.5583426, 1.1345750", \
                        "0.0921826, 0.0970870, 0.1013784, 0.1096101, 0.1165498, 0.1298720, 0.1417627, 0.1671984, 0.1921827, 0.3050504, 0.5601906, 1.1364930", \
                        "0.0807424, 0.0863464, 0.0912973, 0.1008631, 0.1089307, 0.1240222, 0.1368167, 0.1628977, 0.1879405, 0.3006411, 0.5555886, 1.1321390", \
                        "0.0624223, 0.0685332, 0.0740098, 0.0846269, 0.0936113, 0.1104040, 0.1243321, 0.1514859, 0.1767744, 0.2895023, 0.5444106, 1.1209700");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0133906, 0.0162911, 0.0191574, 0.0257967, 0.0325539, 0.0480787, 0.0637551, 0.0995060, 0.1353904, 0.2979060, 0.6657087, 1.4988130", \
                        "0.0133794, 0.0162615, 0.0191877, 0.0258346, 0.0325290, 0.0480528, 0.0637758, 0.0995125, 0.1353744, 0.2979241, 0.6656164, 1.4988010", \
                        "0.0134604, 0.0163321, 0.0192523, 0.0258688, 0.0325741, 0.0480537, 0.0637667, 0.0995338, 0.1353260, 0.2978408, 0.6656797, 1.4988050", \
                        "0.0146152, 0.0174665, 0.0202598, 0.0266667, 0.0332098, 0.0484313, 0.0639324, 0.0995301, 0.1354090, 0.2979337, 0.6656124, 1.4988370", \
                        "0.0172603, 0.0198650, 0.0224932, 0.0285193, 0.0347672, 0.0495847, 0.0649106, 0.1001896, 0.1357962, 0.2979204, 0.6657140, 1.4987980", \
                        "0.0199133, 0.0224262, 0.0249074, 0.0306007, 0.0365120, 0.0507435, 0.0656467, 0.1006726, 0.1362633, 0.2983123, 0.6656832, 1.4988300", \
                        "0.0222836, 0.0248259, 0.0273547, 0.0327813, 0.0383954, 0.0520480, 0.0665630, 0.1010913, 0.1364988, 0.2984096, 0.6658081, 1.4988390", \
                        "0.0263845, 0.0292514, 0.0318429, 0.0371839, 0.0424477, 0.0551131, 0.0688636, 0.1022470, 0.1371595, 0.2988845, 0.6661517, 1.4988350", \
                        "0.0296442, 0.0329898, 0.0358296, 0.0414403, 0.0466029, 0.0585667, 0.0715707, 0.1038061, 0.1380524, 0.2991327, 0.6665352, 1.4990710", \
                        "0.0354057, 0.0393029, 0.0425595, 0.0489432, 0.0544223, 0.0659422, 0.0778851, 0.1078820, 0.1407627, 0.2997969, 0.6669537, 1.4994710", \
                        "0.0402085, 0.0445982, 0.0482571, 0.0554093, 0.0613957, 0.0732669, 0.0845797, 0.1128175, 0.1443137, 0.3010287, 0.6674871, 1.4998150");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.1292744, 0.1332787, 0.1368715, 0.1439921, 0.1501998, 0.1622562, 0.1726060, 0.1926790, 0.2102014, 0.2780298, 0.4157805, 0.7206428", \
                        "0.1307027, 0.1346811, 0.1382474, 0.1453643, 0.1515611, 0.1635988, 0.1739456, 0.1940114, 0.2115347, 0.2793673, 0.4171194, 0.7219891", \
                        "0.1365452, 0.1405057, 0.1440534, 0.1511487, 0.1573231, 0.1693321, 0.1796563, 0.1997046, 0.2172186, 0.2850436, 0.4227949, 0.7276737", \
                        "0.1520059, 0.1559618, 0.1595261, 0.1665949, 0.1727571, 0.1847393, 0.1950431, 0.2150675, 0.2325731, 0.3003963, 0.4381552, 0.7430569", \
                        "0.1868591, 0.1908109, 0.1943562, 0.2014066, 0.2075463, 0.2194905, 0.2297707, 0.2497774, 0.2672852, 0.3351448, 0.4729419, 0.7778985", \
                        "0.2221806, 0.2262085, 0.2297925, 0.2369036, 0.2430774, 0.2550632, 0.2653784, 0.2854401, 0.3029901, 0.3709400, 0.5087795, 0.8137782", \
                        "0.2527220, 0.2569564, 0.2607070, 0.2681492, 0.2745716, 0.2870091, 0.2976916, 0.3183002, 0.3361125, 0.4044314, 0.5423448, 0.8473353", \
                        "0.3057729, 0.3103245, 0.3143828, 0.3224518, 0.3293421, 0.3425045, 0.3536471, 0.3750198, 0.3935008, 0.4638771, 0.6026419, 0.9075542", \
                        "0.3513040, 0.3561706, 0.3605332, 0.3690681, 0.3763995, 0.3903524, 0.4020454, 0.4241673, 0.4430900, 0.5142593, 0.6547511, 0.9598186", \
                        "0.4328091, 0.4380305, 0.4427531, 0.4520665, 0.4601020, 0.4753561, 0.4881107, 0.5118491, 0.5317155, 0.6046432, 0.7456076, 1.0528440", \
                        "0.5059030, 0.5114738, 0.5164890, 0.5263675, 0.5348742, 0.5511110, 0.5647047, 0.5899339, 0.6107568, 0.6854696, 0.8270342, 1.1342980");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0245840, 0.0272287, 0.0296503, 0.0345765, 0.0389827, 0.0478527, 0.0559683, 0.0730368, 0.0893756, 0.1624039, 0.3341772, 0.7371877", \
                        "0.0245816, 0.0272501, 0.0296848, 0.0345850, 0.0390007, 0.0478877, 0.0559677, 0.0730562, 0.0893928, 0.1623852, 0.3341916, 0.7371664", \
                        "0.0245840, 0.0272547, 0.0296795, 0.0345915, 0.0389939, 0.0479066, 0.0559780, 0.0730467, 0.0893848, 0.1623969, 0.3341988, 0.7371494", \
                        "0.0245818, 0.0272515, 0.0296496, 0.0345976, 0.0389834, 0.0478833, 0.0560008, 0.0730915, 0.0894228, 0.1623999, 0.3342048, 0.7371530", \
                        "0.0246067, 0.0272861, 0.0296978, 0.0346613, 0.0390879, 0.0480031, 0.0561173, 0.0731886, 0.0895032, 0.1624306, 0.3342159, 0.7371452", \
                        "0.0262745, 0.0288245, 0.0312253, 0.0359790, 0.0402766, 0.0489422, 0.0569369, 0.0738302, 0.0900309, 0.1626938, 0.3342507, 0.7371782", \
                        "0.0290126, 0.0315929, 0.0339318, 0.0387298, 0.0430282, 0.0518770, 0.0596906, 0.0762426, 0.0920836, 0.1636485, 0.3345196, 0.7372459", \
                        "0.0338758, 0.0365628, 0.0390230, 0.0438518, 0.0481549, 0.0566122, 0.0643426, 0.0807820, 0.0966563, 0.1678159, 0.3363748, 0.7374112", \
                        "0.0379476, 0.0407062, 0.0432229, 0.0482413, 0.0526504, 0.0612837, 0.0688725, 0.0847855, 0.1002181, 0.1708129, 0.3390151, 0.7381846", \
                        "0.0443552, 0.0473541, 0.0500197, 0.0554609, 0.0601592, 0.0692819, 0.0770068, 0.0924989, 0.1072891, 0.1753302, 0.3425077, 0.7410677", \
                        "0.0495362, 0.0525039, 0.0554157, 0.0611268, 0.0660993, 0.0755686, 0.0835995, 0.0992544, 0.1137206, 0.1798105, 0.3441947, 0.7430149");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0434587, 0.0463116, 0.0489851, 0.0546758, 0.0600796, 0.0718113, 0.0832218, 0.1085849, 0.1336635, 0.2464466, 0.5010219, 1.0770880", \
                        "0.0470991, 0.0499441, 0.0526127, 0.0582939, 0.0636861, 0.0754047, 0.0868129, 0.1121819, 0.1372738, 0.2500632, 0.5046523, 1.0807200", \
                        "0.0547419, 0.0575547, 0.0601976, 0.0658180, 0.0711659, 0.0828366, 0.0942305, 0.1196175, 0.1447485, 0.2576262, 0.5122538, 1.0883610", \
                        "0.0683886, 0.0712379, 0.0739074, 0.0795260, 0.0848434, 0.0964463, 0.1078069, 0.1331928, 0.1583535, 0.2713648, 0.5261088, 1.1022570", \
                        "0.0853166, 0.0883934, 0.0911961, 0.0970114, 0.1024344, 0.1141272, 0.1255158, 0.1509828, 0.1761461, 0.2892237, 0.5440858, 1.1203160", \
                        "0.0956582, 0.0990256, 0.1020247, 0.1080995, 0.1136535, 0.1254355, 0.1368107, 0.1621789, 0.1873840, 0.3006006, 0.5555105, 1.1317870", \
                        "0.1023025, 0.1059819, 0.1092051, 0.1155930, 0.1213134, 0.1332504, 0.1446436, 0.1699513, 0.1951035, 0.3084435, 0.5633449, 1.1396760", \
                        "0.1093461, 0.1135993, 0.1172917, 0.1244164, 0.1305601, 0.1429358, 0.1544583, 0.1797404, 0.2048003, 0.3179493, 0.5731218, 1.1494700", \
                        "0.1112348, 0.1159142, 0.1199974, 0.1278347, 0.1344786, 0.1474304, 0.1591726, 0.1845394, 0.2095432, 0.3225229, 0.5777917, 1.1541790", \
                        "0.1060337, 0.1113866, 0.1160935, 0.1251563, 0.1327929, 0.1471853, 0.1595944, 0.1853931, 0.2104068, 0.3231929, 0.5782574, 1.1549560", \
                        "0.0936839, 0.0995239, 0.1047086, 0.1147440, 0.1232268, 0.1390855, 0.1523804, 0.1789239, 0.2040753, 0.3168205, 0.5718547, 1.1486000");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0137703, 0.0166675, 0.0195471, 0.0261451, 0.0328934, 0.0483637, 0.0639906, 0.0997301, 0.1355670, 0.2979936, 0.6658376, 1.4989330", \
                        "0.0137713, 0.0166599, 0.0195621, 0.0261407, 0.0328885, 0.0483522, 0.0639791, 0.0997412, 0.1355324, 0.2978882, 0.6658309, 1.4988930", \
                        "0.0137568, 0.0166476, 0.0195657, 0.0261777, 0.0328768, 0.0483199, 0.0640144, 0.0997384, 0.1355219, 0.2980097, 0.6657932, 1.4989310", \
                        "0.0146428, 0.0174591, 0.0202582, 0.0266650, 0.0332595, 0.0485032, 0.0640934, 0.0997562, 0.1355121, 0.2979810, 0.6658066, 1.4989200", \
                        "0.0169238, 0.0195668, 0.0222161, 0.0283491, 0.0346593, 0.0495761, 0.0649619, 0.1002628, 0.1359071, 0.2980229, 0.6657847, 1.4989470", \
                        "0.0192768, 0.0218457, 0.0242987, 0.0301400, 0.0361818, 0.0505582, 0.0655712, 0.1007169, 0.1362480, 0.2982767, 0.6658324, 1.4989250", \
                        "0.0214571, 0.0240256, 0.0264651, 0.0320218, 0.0377882, 0.0516304, 0.0663634, 0.1010602, 0.1365377, 0.2986852, 0.6659856, 1.4989160", \
                        "0.0252033, 0.0279505, 0.0305018, 0.0357815, 0.0412366, 0.0541719, 0.0682402, 0.1019650, 0.1371019, 0.2989692, 0.6663239, 1.4989800", \
                        "0.0282738, 0.0313105, 0.0340389, 0.0394816, 0.0446716, 0.0570462, 0.0704131, 0.1032405, 0.1378055, 0.2991560, 0.6666292, 1.4991950", \
                        "0.0333794, 0.0370263, 0.0401055, 0.0462438, 0.0515721, 0.0631875, 0.0755193, 0.1064350, 0.1398383, 0.2998270, 0.6671571, 1.4996020", \
                        "0.0376708, 0.0417635, 0.0451493, 0.0519816, 0.0576789, 0.0693898, 0.0810378, 0.1103012, 0.1425767, 0.3007432, 0.6675757, 1.4999160");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.1403924, 0.1443833, 0.1479476, 0.1550787, 0.1612774, 0.1733243, 0.1836712, 0.2037424, 0.2212635, 0.2890836, 0.4268218, 0.7316820", \
                        "0.1430582, 0.1470317, 0.1505955, 0.1577085, 0.1638984, 0.1759347, 0.1862770, 0.2063451, 0.2238670, 0.2916907, 0.4294351, 0.7342997", \
                        "0.1495532, 0.1535201, 0.1570802, 0.1641651, 0.1703408, 0.1823539, 0.1926811, 0.2127339, 0.2302484, 0.2980677, 0.4358135, 0.7406859", \
                        "0.1628612, 0.1668292, 0.1703912, 0.1774640, 0.1836335, 0.1956318, 0.2059465, 0.2259839, 0.2434929, 0.3113143, 0.4490665, 0.7539625", \
                        "0.1900815, 0.1940346, 0.1975709, 0.2046411, 0.2107909, 0.2227581, 0.2330564, 0.2530865, 0.2706030, 0.3384614, 0.4762443, 0.7811883", \
                        "0.2162984, 0.2203930, 0.2240763, 0.2313155, 0.2375910, 0.2497105, 0.2601011, 0.2802499, 0.2978389, 0.3658270, 0.5036559, 0.8086359", \
                        "0.2392176, 0.2434351, 0.2472156, 0.2547322, 0.2612420, 0.2738502, 0.2846362, 0.3054364, 0.3233963, 0.3919062, 0.5298591, 0.8348469", \
                        "0.2815117, 0.2859414, 0.2899285, 0.2978736, 0.3047499, 0.3180383, 0.3293762, 0.3511297, 0.3698464, 0.4403929, 0.5793644, 0.8843359", \
                        "0.3200238, 0.3246794, 0.3288640, 0.3371528, 0.3443312, 0.3581995, 0.3700172, 0.3925959, 0.4119141, 0.4838783, 0.6241824, 0.9293834", \
                        "0.3919820, 0.3969764, 0.4015046, 0.4103704, 0.4180794, 0.4329460, 0.4455759, 0.4695703, 0.4899249, 0.5644383, 0.7061489, 1.0126450", \
                        "0.4578323, 0.4630957, 0.4678580, 0.4772439, 0.4854056, 0.5011179, 0.5144485, 0.5396747, 0.5609332, 0.6376974, 0.7808359, 1.0874870");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
                    values ("0.0245549, 0.0272186, 0.0296933, 0.0345662, 0.0389577, 0.0478922, 0.0559597, 0.0730375, 0.0893859, 0.1624095, 0.3341975, 0.7372184", \
                        "0.0245942, 0.0272513, 0.0296825, 0.0345941, 0.0389974, 0.0478939, 0.0559591, 0.0730429, 0.0893836, 0.1624144, 0.3341630, 0.7372001", \
                        "0.0245926, 0.0272509, 0.0296674, 0.0345916, 0.0389985, 0.0478777, 0.0559712, 0.0730322, 0.0893782, 0.1624052, 0.3342083, 0.7372103", \
                        "0.0245904, 0.0272431, 0.0296446, 0.0345837, 0.0389938, 0.0478714, 0.0559904, 0.0730721, 0.0894086, 0.1624253, 0.3341946, 0.7372187", \
                        "0.0246257, 0.0272983, 0.0297481, 0.0346698, 0.0390921, 0.0480212, 0.0561015, 0.0731657, 0.0894806, 0.1624219, 0.3342149, 0.7371866", \
                        "0.0264336, 0.0291081, 0.0315076, 0.0363284, 0.0406397, 0.0492567, 0.0571925, 0.0739876, 0.0901426, 0.1627398, 0.3342743, 0.7372257", \
                        "0.0280558, 0.0308094, 0.0332957, 0.0383220, 0.0428078, 0.0517126, 0.0597506, 0.0764217, 0.0922927, 0.1637991, 0.3345476, 0.7372322", \
                        "0.0311251, 0.0339257, 0.0365378, 0.0417507, 0.0463900, 0.0555354, 0.0637822, 0.0807231, 0.0967116, 0.1677419, 0.3363638, 0.7373612", \
                        "0.0338204, 0.0367713, 0.0394068, 0.0447686, 0.0495482, 0.0589645, 0.0672629, 0.0843623, 0.1003425, 0.1709499, 0.3386318, 0.7381213", \
                        "0.0388002, 0.0417951, 0.0444950, 0.0501161, 0.0550779, 0.0649676, 0.0735544, 0.0907974, 0.1067751, 0.1763593, 0.3421386, 0.7400243", \
                        "0.0430219, 0.0461534, 0.0489658, 0.0548049, 0.0599504, 0.0701831, 0.0790226, 0.0964897, 0.1124753, 0.1813490, 0.3449333, 0.7415760");
                }
            }
        }
    }
}
