library ("amtis_lpflow__tt_025C_1v80") {
    /* amtis liberty --direct tt_025C_1v80, direct ngspice runs: sky130_fd_sc_hd__lpflow_clkinvkapwr_2 9c336eb1148260a8 sky130_fd_sc_hd__lpflow_inputiso1p_1 f5a095373407b41e */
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
    lu_table_template ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.3082995, 1.5000000");
        index_2 ("0.0005000, 0.0009051, 0.0013101, 0.0023714, 0.0034327, 0.0062135, 0.0089942, 0.0162804, 0.0235665, 0.0426576, 0.0617486, 0.1117705, 0.1617924, 0.4239255");
    }
    lu_table_template ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
        index_2 ("0.0005000, 0.0008163, 0.0011325, 0.0018489, 0.0025652, 0.0041877, 0.0058102, 0.0094852, 0.0131602, 0.0298083, 0.0675166, 0.1529269");
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
        area : 5.0048;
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
            capacitance : 0.0044976;
            rise_capacitance : 0.0044949;
            fall_capacitance : 0.0045003;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 0.4239255;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009051, 0.0013101, 0.0023714, 0.0034327, 0.0062135, 0.0089942, 0.0162804, 0.0235665, 0.0426576, 0.0617486, 0.1117705, 0.1617924, 0.4239255");
                    values ("0.0122373, 0.0134556, 0.0146339, 0.0175966, 0.0204362, 0.0276049, 0.0346020, 0.0526791, 0.0706393, 0.1175604, 0.1644233, 0.2871804, 0.4098993, 1.0528460", \
                        "0.0170900, 0.0182182, 0.0193208, 0.0221757, 0.0249789, 0.0321613, 0.0391986, 0.0573625, 0.0753716, 0.1223585, 0.1692510, 0.2920239, 0.4147414, 1.0577190", \
                        "0.0239384, 0.0258915, 0.0276254, 0.0315062, 0.0347772, 0.0418607, 0.0488720, 0.0670698, 0.0851279, 0.1321888, 0.1791303, 0.3019588, 0.4247146, 1.0677120", \
                        "0.0294643, 0.0319562, 0.0341578, 0.0390710, 0.0431846, 0.0519189, 0.0589842, 0.0771339, 0.0951955, 0.1423000, 0.1892627, 0.3121130, 0.4348764, 1.0779310", \
                        "0.0341442, 0.0371155, 0.0397453, 0.0455866, 0.0504575, 0.0607358, 0.0690190, 0.0872780, 0.1053209, 0.1524239, 0.1994092, 0.3223065, 0.4450943, 1.0881400", \
                        "0.0422184, 0.0460170, 0.0494113, 0.0569195, 0.0631632, 0.0762612, 0.0867206, 0.1081854, 0.1261791, 0.1732427, 0.2202199, 0.3431538, 0.4659580, 1.1090490", \
                        "0.0490918, 0.0536000, 0.0576247, 0.0665780, 0.0740269, 0.0896179, 0.1020234, 0.1272792, 0.1471693, 0.1941428, 0.2411075, 0.3640261, 0.4868516, 1.1299750", \
                        "0.0610764, 0.0668012, 0.0718829, 0.0833129, 0.0928648, 0.1128839, 0.1287802, 0.1609285, 0.1859939, 0.2370936, 0.2839687, 0.4068096, 0.5296297, 1.1727880", \
                        "0.0715100, 0.0781933, 0.0841406, 0.0976385, 0.1089420, 0.1327620, 0.1516961, 0.1899282, 0.2195904, 0.2791496, 0.3269789, 0.4496993, 0.5724614, 1.2156120", \
                        "0.0903145, 0.0984990, 0.1059367, 0.1227789, 0.1370343, 0.1673151, 0.1915474, 0.2405722, 0.2784968, 0.3540108, 0.4124381, 0.5376909, 0.6603306, 1.3033100", \
                        "0.1071212, 0.1165639, 0.1251405, 0.1447053, 0.1613432, 0.1969428, 0.2256191, 0.2839036, 0.3290470, 0.4186710, 0.4875790, 0.6258835, 0.7483650, 1.3910880", \
                        "0.1384031, 0.1499121, 0.1602594, 0.1841801, 0.2047124, 0.2490638, 0.2851705, 0.3593005, 0.4170965, 0.5318685, 0.6197014, 0.7938603, 0.9288695, 1.5708880", \
                        "0.1530051, 0.1652573, 0.1765418, 0.2022280, 0.2244156, 0.2724216, 0.3116840, 0.3926378, 0.4559568, 0.5819645, 0.6783518, 0.8688841, 1.0158940, 1.6608940", \
                        "0.1672502, 0.1803119, 0.1920961, 0.2195372, 0.2431764, 0.2945539, 0.3366880, 0.4239080, 0.4924081, 0.6289107, 0.7333618, 0.9394884, 1.0979630, 1.7509910");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009051, 0.0013101, 0.0023714, 0.0034327, 0.0062135, 0.0089942, 0.0162804, 0.0235665, 0.0426576, 0.0617486, 0.1117705, 0.1617924, 0.4239255");
                    values ("0.0062885, 0.0076953, 0.0091267, 0.0128441, 0.0165532, 0.0262998, 0.0360456, 0.0615454, 0.0870376, 0.1537505, 0.2206189, 0.3954701, 0.5703459, 1.4867120", \
                        "0.0075632, 0.0085698, 0.0096980, 0.0129154, 0.0165677, 0.0263103, 0.0360407, 0.0615379, 0.0870075, 0.1538168, 0.2205405, 0.3955098, 0.5703356, 1.4867240", \
                        "0.0119564, 0.0132852, 0.0144637, 0.0166026, 0.0192310, 0.0273001, 0.0362588, 0.0615365, 0.0870409, 0.1537745, 0.2206311, 0.3955680, 0.5703892, 1.4867010", \
                        "0.0152014, 0.0167392, 0.0181444, 0.0214206, 0.0240333, 0.0306599, 0.0385370, 0.0618229, 0.0870140, 0.1538125, 0.2205232, 0.3954899, 0.5703559, 1.4867090", \
                        "0.0183386, 0.0200940, 0.0216745, 0.0253011, 0.0284926, 0.0351490, 0.0420823, 0.0635332, 0.0873879, 0.1537374, 0.2206202, 0.3955067, 0.5703292, 1.4867290", \
                        "0.0241184, 0.0263257, 0.0283073, 0.0326808, 0.0364260, 0.0447272, 0.0516065, 0.0697918, 0.0911901, 0.1538744, 0.2206155, 0.3954624, 0.5702922, 1.4866920", \
                        "0.0293015, 0.0318778, 0.0342590, 0.0394016, 0.0437311, 0.0531353, 0.0610018, 0.0783479, 0.0975774, 0.1561655, 0.2206591, 0.3955641, 0.5703811, 1.4867260", \
                        "0.0385292, 0.0418557, 0.0449247, 0.0515731, 0.0571347, 0.0687839, 0.0782175, 0.0984008, 0.1153760, 0.1665376, 0.2254914, 0.3955696, 0.5703790, 1.4867230", \
                        "0.0465741, 0.0505179, 0.0542671, 0.0622743, 0.0688987, 0.0827403, 0.0937953, 0.1167638, 0.1356566, 0.1817967, 0.2357146, 0.3967395, 0.5702747, 1.4867140", \
                        "0.0610026, 0.0662586, 0.0708335, 0.0813208, 0.0898537, 0.1078766, 0.1219925, 0.1505582, 0.1732324, 0.2214193, 0.2672420, 0.4114779, 0.5736730, 1.4867250", \
                        "0.0742076, 0.0802139, 0.0854766, 0.0978779, 0.1082536, 0.1299175, 0.1468065, 0.1807292, 0.2071120, 0.2617340, 0.3067358, 0.4367250, 0.5879658, 1.4867340", \
                        "0.0988336, 0.1060422, 0.1126375, 0.1279972, 0.1410966, 0.1689768, 0.1910397, 0.2349684, 0.2685295, 0.3356738, 0.3892683, 0.5078442, 0.6395338, 1.4868600", \
                        "0.1106313, 0.1181760, 0.1252639, 0.1416481, 0.1559684, 0.1866629, 0.2108873, 0.2593944, 0.2964623, 0.3696916, 0.4274619, 0.5494370, 0.6729835, 1.4908210", \
                        "0.1218611, 0.1300109, 0.1372849, 0.1549276, 0.1701146, 0.2030114, 0.2296507, 0.2824649, 0.3227521, 0.4020305, 0.4637130, 0.5926042, 0.7100856, 1.5000180");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009051, 0.0013101, 0.0023714, 0.0034327, 0.0062135, 0.0089942, 0.0162804, 0.0235665, 0.0426576, 0.0617486, 0.1117705, 0.1617924, 0.4239255");
                    values ("0.0128982, 0.0142269, 0.0155199, 0.0187608, 0.0218466, 0.0295359, 0.0369528, 0.0559748, 0.0748038, 0.1239239, 0.1729558, 0.3013365, 0.4296830, 1.1021760", \
                        "0.0161915, 0.0175597, 0.0187960, 0.0219740, 0.0250621, 0.0328516, 0.0403754, 0.0595757, 0.0784989, 0.1277292, 0.1768066, 0.3052365, 0.4335994, 1.1061240", \
                        "0.0206378, 0.0226538, 0.0244969, 0.0287084, 0.0323232, 0.0402443, 0.0477892, 0.0671308, 0.0861670, 0.1355574, 0.1847109, 0.3132267, 0.4416272, 1.1142010", \
                        "0.0236273, 0.0261267, 0.0284156, 0.0336369, 0.0381174, 0.0478194, 0.0557383, 0.0750574, 0.0941323, 0.1436161, 0.1928268, 0.3214119, 0.4498453, 1.1224620", \
                        "0.0257806, 0.0287107, 0.0313778, 0.0374672, 0.0426909, 0.0539884, 0.0632420, 0.0831352, 0.1022006, 0.1517244, 0.2009710, 0.3296107, 0.4580702, 1.1307300", \
                        "0.0286796, 0.0323703, 0.0357044, 0.0433143, 0.0498303, 0.0639068, 0.0754268, 0.0994620, 0.1189668, 0.1684504, 0.2177237, 0.3464297, 0.4749267, 1.1476530", \
                        "0.0303242, 0.0346299, 0.0385672, 0.0474969, 0.0551312, 0.0715883, 0.0850429, 0.1130847, 0.1354793, 0.1853302, 0.2345776, 0.3632966, 0.4918114, 1.1645890", \
                        "0.0315780, 0.0369993, 0.0419121, 0.0531066, 0.0626664, 0.0832815, 0.1001058, 0.1351079, 0.1630053, 0.2202225, 0.2693331, 0.3979439, 0.5264495, 1.1992580", \
                        "0.0311780, 0.0374775, 0.0432347, 0.0563351, 0.0675228, 0.0916640, 0.1113706, 0.1523188, 0.1849095, 0.2516286, 0.3044107, 0.4327739, 0.5612101, 1.2339690", \
                        "0.0276759, 0.0354394, 0.0425258, 0.0588552, 0.0727964, 0.1029467, 0.1276043, 0.1788633, 0.2196226, 0.3028577, 0.3684640, 0.5045306, 0.6326720, 1.3051130", \
                        "0.0219941, 0.0310955, 0.0392431, 0.0582052, 0.0744010, 0.1095235, 0.1383262, 0.1983022, 0.2460104, 0.3433539, 0.4199432, 0.5757538, 0.7045652, 1.3764170", \
                        "0.0071150, 0.0182438, 0.0283747, 0.0515147, 0.0714567, 0.1148756, 0.1506466, 0.2254306, 0.2851009, 0.4068812, 0.5025790, 0.6966398, 0.8491228, 1.5227890", \
                        "-0.0012542, 0.0105649, 0.0214574, 0.0464556, 0.0680451, 0.1149882, 0.1537195, 0.2348835, 0.2997032, 0.4322291, 0.5363381, 0.7472843, 0.9128270, 1.5962080", \
                        "-0.0101841, 0.0024092, 0.0140928, 0.0406328, 0.0637010, 0.1138782, 0.1553504, 0.2423871, 0.3120512, 0.4545200, 0.5664942, 0.7932619, 0.9710388, 1.6697860");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009051, 0.0013101, 0.0023714, 0.0034327, 0.0062135, 0.0089942, 0.0162804, 0.0235665, 0.0426576, 0.0617486, 0.1117705, 0.1617924, 0.4239255");
                    values ("0.0055971, 0.0069735, 0.0083346, 0.0119320, 0.0155027, 0.0249218, 0.0343310, 0.0589783, 0.0836165, 0.1482121, 0.2127900, 0.3820171, 0.5511980, 1.4379310", \
                        "0.0065713, 0.0076446, 0.0087750, 0.0120216, 0.0155062, 0.0249231, 0.0343303, 0.0589799, 0.0836093, 0.1482184, 0.2127703, 0.3819798, 0.5512193, 1.4379380", \
                        "0.0101975, 0.0115896, 0.0128511, 0.0156743, 0.0182472, 0.0260377, 0.0346548, 0.0589790, 0.0836196, 0.1482169, 0.2127865, 0.3819981, 0.5512228, 1.4378900", \
                        "0.0132783, 0.0149870, 0.0165253, 0.0200291, 0.0230428, 0.0298281, 0.0372956, 0.0594923, 0.0836291, 0.1482028, 0.2127935, 0.3820183, 0.5512195, 1.4379250", \
                        "0.0160609, 0.0180459, 0.0198273, 0.0238740, 0.0273213, 0.0348864, 0.0414890, 0.0617267, 0.0843617, 0.1482115, 0.2127955, 0.3820175, 0.5512211, 1.4378890", \
                        "0.0211399, 0.0236461, 0.0258863, 0.0308774, 0.0351393, 0.0442532, 0.0518589, 0.0694703, 0.0894813, 0.1487939, 0.2127899, 0.3820077, 0.5512130, 1.4379310", \
                        "0.0256498, 0.0286296, 0.0312366, 0.0371128, 0.0420119, 0.0525772, 0.0612601, 0.0798048, 0.0975398, 0.1523974, 0.2133044, 0.3819781, 0.5512236, 1.4379350", \
                        "0.0338044, 0.0375475, 0.0408872, 0.0483273, 0.0545398, 0.0675940, 0.0782258, 0.1006289, 0.1189779, 0.1662389, 0.2211907, 0.3820409, 0.5512056, 1.4378960", \
                        "0.0411625, 0.0455487, 0.0494134, 0.0582101, 0.0654868, 0.0808263, 0.0931831, 0.1189872, 0.1398708, 0.1855079, 0.2352169, 0.3859340, 0.5512197, 1.4379380", \
                        "0.0547139, 0.0600960, 0.0650880, 0.0759688, 0.0851771, 0.1045298, 0.1199358, 0.1518971, 0.1774059, 0.2306691, 0.2750576, 0.4077875, 0.5595679, 1.4379070", \
                        "0.0671844, 0.0734012, 0.0790716, 0.0917924, 0.1025600, 0.1253194, 0.1434059, 0.1807849, 0.2103894, 0.2715271, 0.3209607, 0.4412903, 0.5812625, 1.4379100", \
                        "0.0907396, 0.0982897, 0.1051856, 0.1208319, 0.1342046, 0.1623638, 0.1853702, 0.2323274, 0.2692884, 0.3446448, 0.4046340, 0.5302931, 0.6500410, 1.4414330", \
                        "0.1020589, 0.1099269, 0.1174675, 0.1343779, 0.1486764, 0.1794161, 0.2043347, 0.2555022, 0.2959416, 0.3777042, 0.4424151, 0.5771620, 0.6926084, 1.4520930", \
                        "0.1130079, 0.1214988, 0.1293173, 0.1472648, 0.1623906, 0.1956709, 0.2223670, 0.2774692, 0.3208582, 0.4087734, 0.4781006, 0.6215808, 0.7388501, 1.4685670");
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
