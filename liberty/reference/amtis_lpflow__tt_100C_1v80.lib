library ("amtis_lpflow__tt_100C_1v80") {
    /* amtis liberty --direct tt_100C_1v80, direct ngspice runs: sky130_fd_sc_hd__lpflow_clkinvkapwr_2 9c336eb1148260a8 sky130_fd_sc_hd__lpflow_inputiso1p_1 f5a095373407b41e */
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
            capacitance : 0.0046779;
            rise_capacitance : 0.0046787;
            fall_capacitance : 0.0046770;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 0.3885463;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009051, 0.0013101, 0.0023714, 0.0034327, 0.0062135, 0.0089942, 0.0162804, 0.0235665, 0.0426576, 0.0617486, 0.1117705, 0.1617924, 0.4239255");
                    values ("0.0114079, 0.0125136, 0.0135914, 0.0163150, 0.0189315, 0.0255215, 0.0319402, 0.0485175, 0.0649756, 0.1079867, 0.1509254, 0.2634135, 0.3758666, 0.9649900", \
                        "0.0153618, 0.0167343, 0.0178240, 0.0204226, 0.0229900, 0.0295779, 0.0360347, 0.0526852, 0.0691953, 0.1122553, 0.1552282, 0.2677198, 0.3801877, 0.9693398", \
                        "0.0201030, 0.0220968, 0.0238787, 0.0278733, 0.0312421, 0.0382805, 0.0446921, 0.0613630, 0.0779061, 0.1210371, 0.1640426, 0.2765983, 0.3890839, 0.9782412", \
                        "0.0235034, 0.0260200, 0.0282707, 0.0333000, 0.0375350, 0.0465250, 0.0537739, 0.0703699, 0.0869079, 0.1300598, 0.1730814, 0.2856591, 0.3981498, 0.9873519", \
                        "0.0262007, 0.0291338, 0.0317742, 0.0376920, 0.0426758, 0.0532488, 0.0617682, 0.0794802, 0.0959845, 0.1391183, 0.1821591, 0.2947564, 0.4072692, 0.9964762", \
                        "0.0306040, 0.0341974, 0.0374590, 0.0448473, 0.0511122, 0.0644543, 0.0751915, 0.0972400, 0.1147041, 0.1577620, 0.2007682, 0.3133734, 0.4258859, 1.0151320", \
                        "0.0341474, 0.0382704, 0.0420336, 0.0505949, 0.0578997, 0.0735475, 0.0861888, 0.1121139, 0.1325433, 0.1765061, 0.2194677, 0.3320408, 0.4445481, 1.0338060", \
                        "0.0401171, 0.0451059, 0.0496221, 0.0600583, 0.0690178, 0.0884559, 0.1043247, 0.1370215, 0.1627300, 0.2147841, 0.2579227, 0.3703517, 0.4828202, 1.0720270", \
                        "0.0450138, 0.0507116, 0.0558615, 0.0677806, 0.0780641, 0.1005023, 0.1189731, 0.1573385, 0.1875994, 0.2486809, 0.2964787, 0.4087834, 0.5211600, 1.1102740", \
                        "0.0532976, 0.0601352, 0.0663107, 0.0806712, 0.0930998, 0.1203781, 0.1430588, 0.1907835, 0.2288257, 0.3058187, 0.3657347, 0.4877356, 0.5999181, 1.1886690", \
                        "0.0602349, 0.0679146, 0.0750052, 0.0912850, 0.1054400, 0.1366159, 0.1626391, 0.2178253, 0.2622247, 0.3526999, 0.4231757, 0.5647459, 0.6789001, 1.2672100", \
                        "0.0720251, 0.0811263, 0.0895427, 0.1090696, 0.1261243, 0.1636991, 0.1951906, 0.2624513, 0.3171704, 0.4302081, 0.5189945, 0.6971179, 0.8354072, 1.4282720", \
                        "0.0771189, 0.0869513, 0.0958214, 0.1167630, 0.1350043, 0.1752959, 0.2090861, 0.2814037, 0.3404171, 0.4629760, 0.5596805, 0.7540286, 0.9047064, 1.5089630", \
                        "0.0819801, 0.0922781, 0.1017748, 0.1238358, 0.1431866, 0.1859869, 0.2218879, 0.2988332, 0.3617648, 0.4929620, 0.5969331, 0.8064807, 0.9688268, 1.5897700");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009051, 0.0013101, 0.0023714, 0.0034327, 0.0062135, 0.0089942, 0.0162804, 0.0235665, 0.0426576, 0.0617486, 0.1117705, 0.1617924, 0.4239255");
                    values ("0.0061938, 0.0075143, 0.0088278, 0.0122862, 0.0157483, 0.0248142, 0.0338759, 0.0575871, 0.0812965, 0.1434102, 0.2055474, 0.3682882, 0.5308887, 1.3831770", \
                        "0.0083147, 0.0091255, 0.0100508, 0.0128271, 0.0158830, 0.0248236, 0.0338797, 0.0575556, 0.0812627, 0.1433507, 0.2055611, 0.3681799, 0.5308900, 1.3831590", \
                        "0.0127986, 0.0141756, 0.0154236, 0.0178661, 0.0199748, 0.0268905, 0.0347849, 0.0575927, 0.0813082, 0.1434273, 0.2055167, 0.3682982, 0.5308635, 1.3831780", \
                        "0.0160563, 0.0177192, 0.0192077, 0.0225954, 0.0255462, 0.0315164, 0.0382638, 0.0587698, 0.0813344, 0.1433772, 0.2055640, 0.3682484, 0.5308987, 1.3831810", \
                        "0.0190402, 0.0209101, 0.0226847, 0.0265776, 0.0299085, 0.0372406, 0.0430197, 0.0616488, 0.0828141, 0.1434302, 0.2054314, 0.3682610, 0.5307759, 1.3831780", \
                        "0.0242879, 0.0266756, 0.0289114, 0.0337586, 0.0378963, 0.0467181, 0.0540482, 0.0703257, 0.0889119, 0.1446980, 0.2055562, 0.3682774, 0.5308961, 1.3831590", \
                        "0.0289169, 0.0317756, 0.0343044, 0.0400860, 0.0449365, 0.0551951, 0.0635756, 0.0812063, 0.0977091, 0.1491653, 0.2068130, 0.3682280, 0.5307830, 1.3831740", \
                        "0.0374364, 0.0408796, 0.0440223, 0.0511582, 0.0572718, 0.0702869, 0.0806845, 0.1023241, 0.1198935, 0.1643130, 0.2160868, 0.3686672, 0.5307709, 1.3831400", \
                        "0.0452067, 0.0490469, 0.0526745, 0.0608945, 0.0679940, 0.0833180, 0.0955578, 0.1208449, 0.1409145, 0.1842816, 0.2312650, 0.3740627, 0.5310220, 1.3831800", \
                        "0.0596359, 0.0643652, 0.0685333, 0.0785440, 0.0872111, 0.1061911, 0.1217085, 0.1536581, 0.1786554, 0.2297222, 0.2720679, 0.3981111, 0.5421082, 1.3831640", \
                        "0.0733076, 0.0783963, 0.0832963, 0.0945530, 0.1044765, 0.1263007, 0.1443179, 0.1819261, 0.2114660, 0.2709247, 0.3181797, 0.4329333, 0.5657577, 1.3831570", \
                        "0.0993242, 0.1053660, 0.1110645, 0.1244801, 0.1362827, 0.1626312, 0.1849162, 0.2316588, 0.2689933, 0.3440596, 0.4023345, 0.5224273, 0.6371879, 1.3897430", \
                        "0.1121435, 0.1182442, 0.1243358, 0.1386285, 0.1512790, 0.1795231, 0.2034414, 0.2539076, 0.2946618, 0.3767976, 0.4402990, 0.5694010, 0.6800966, 1.4027990", \
                        "0.1245898, 0.1309491, 0.1373049, 0.1523521, 0.1656911, 0.1956232, 0.2210537, 0.2750251, 0.3186443, 0.4073553, 0.4757907, 0.6139018, 0.7261581, 1.4212480");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009051, 0.0013101, 0.0023714, 0.0034327, 0.0062135, 0.0089942, 0.0162804, 0.0235665, 0.0426576, 0.0617486, 0.1117705, 0.1617924, 0.4239255");
                    values ("0.0139087, 0.0153722, 0.0167983, 0.0203859, 0.0238063, 0.0323189, 0.0405043, 0.0614294, 0.0821026, 0.1359750, 0.1897282, 0.3304462, 0.4711161, 1.2081590", \
                        "0.0170697, 0.0184332, 0.0197857, 0.0232711, 0.0266717, 0.0352627, 0.0435650, 0.0647038, 0.0854975, 0.1395133, 0.1933309, 0.3341154, 0.4748082, 1.2118910", \
                        "0.0214342, 0.0235054, 0.0254165, 0.0298085, 0.0336095, 0.0421283, 0.0504190, 0.0716876, 0.0926088, 0.1468242, 0.2007386, 0.3416368, 0.4823804, 1.2195280", \
                        "0.0243309, 0.0268717, 0.0292198, 0.0346125, 0.0392801, 0.0494812, 0.0579211, 0.0791206, 0.1000706, 0.1543874, 0.2083692, 0.3493565, 0.4901406, 1.2273480", \
                        "0.0264302, 0.0293721, 0.0320774, 0.0383089, 0.0437092, 0.0555132, 0.0652761, 0.0867584, 0.1076760, 0.1620230, 0.2160443, 0.3570961, 0.4979136, 1.2351760", \
                        "0.0294524, 0.0330272, 0.0363310, 0.0439625, 0.0505833, 0.0651103, 0.0771468, 0.1025202, 0.1235727, 0.1778315, 0.2318675, 0.3729863, 0.5138495, 1.2511950", \
                        "0.0315247, 0.0356233, 0.0394053, 0.0481527, 0.0557675, 0.0725245, 0.0864539, 0.1158593, 0.1395742, 0.1938549, 0.2478432, 0.3889594, 0.5298394, 1.2672350", \
                        "0.0342461, 0.0392243, 0.0437843, 0.0543736, 0.0635967, 0.0839879, 0.1010432, 0.1372382, 0.1665060, 0.2271405, 0.2808985, 0.4218403, 0.5626856, 1.3001010", \
                        "0.0359233, 0.0415651, 0.0467288, 0.0588337, 0.0693401, 0.0926317, 0.1121886, 0.1539122, 0.1877770, 0.2580458, 0.3143626, 0.4549666, 0.5957101, 1.3330210", \
                        "0.0374321, 0.0442776, 0.0505513, 0.0650443, 0.0776664, 0.1056709, 0.1292692, 0.1799938, 0.2214809, 0.3080267, 0.3771737, 0.5234062, 0.6637466, 1.4005740", \
                        "0.0377130, 0.0454601, 0.0524952, 0.0690097, 0.0833398, 0.1151540, 0.1419917, 0.1998697, 0.2474735, 0.3473450, 0.4274210, 0.5922218, 0.7323543, 1.4683660", \
                        "0.0360925, 0.0452331, 0.0536645, 0.0732973, 0.0904796, 0.1285630, 0.1607328, 0.2302513, 0.2877392, 0.4094136, 0.5077233, 0.7108520, 0.8722943, 1.6077500", \
                        "0.0345006, 0.0444221, 0.0532221, 0.0741739, 0.0926262, 0.1333726, 0.1677911, 0.2422115, 0.3037675, 0.4346094, 0.5406306, 0.7602416, 0.9349426, 1.6777550", \
                        "0.0328678, 0.0429868, 0.0525832, 0.0747208, 0.0941054, 0.1372907, 0.1737764, 0.2526965, 0.3180779, 0.4571255, 0.5701816, 0.8049692, 0.9919696, 1.7479730");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009051, 0.0013101, 0.0023714, 0.0034327, 0.0062135, 0.0089942, 0.0162804, 0.0235665, 0.0426576, 0.0617486, 0.1117705, 0.1617924, 0.4239255");
                    values ("0.0062460, 0.0077599, 0.0092849, 0.0132743, 0.0172425, 0.0276892, 0.0381321, 0.0655186, 0.0929037, 0.1646446, 0.2363623, 0.4243364, 0.6122569, 1.5971410", \
                        "0.0070203, 0.0082611, 0.0095643, 0.0132683, 0.0172593, 0.0277074, 0.0381513, 0.0655204, 0.0928844, 0.1646505, 0.2363798, 0.4243105, 0.6122687, 1.5971020", \
                        "0.0108726, 0.0123747, 0.0137558, 0.0167639, 0.0197476, 0.0286042, 0.0383322, 0.0655106, 0.0928973, 0.1646469, 0.2363658, 0.4243364, 0.6122529, 1.5971350", \
                        "0.0139432, 0.0158056, 0.0174790, 0.0213269, 0.0246579, 0.0322684, 0.0408002, 0.0658443, 0.0928966, 0.1646461, 0.2363651, 0.4243367, 0.6122557, 1.5971380", \
                        "0.0166555, 0.0188336, 0.0207862, 0.0252381, 0.0290334, 0.0373224, 0.0448629, 0.0678851, 0.0933910, 0.1646436, 0.2363598, 0.4243354, 0.6122649, 1.5971060", \
                        "0.0214578, 0.0241815, 0.0266304, 0.0321271, 0.0368220, 0.0469296, 0.0553730, 0.0754147, 0.0981646, 0.1649534, 0.2363496, 0.4243308, 0.6122327, 1.5971400", \
                        "0.0257872, 0.0289173, 0.0317436, 0.0380976, 0.0435541, 0.0552427, 0.0649063, 0.0855528, 0.1060111, 0.1681561, 0.2366112, 0.4243366, 0.6122793, 1.5971300", \
                        "0.0339323, 0.0376743, 0.0410550, 0.0488177, 0.0554731, 0.0698929, 0.0817130, 0.1066917, 0.1271706, 0.1814776, 0.2437118, 0.4243097, 0.6122573, 1.5971310", \
                        "0.0414509, 0.0457170, 0.0494913, 0.0583605, 0.0659683, 0.0825681, 0.0961746, 0.1249909, 0.1483682, 0.2002546, 0.2571802, 0.4272095, 0.6122835, 1.5971230", \
                        "0.0558279, 0.0608324, 0.0653803, 0.0758487, 0.0850265, 0.1051105, 0.1216757, 0.1570352, 0.1856038, 0.2453529, 0.2960793, 0.4477644, 0.6189039, 1.5971420", \
                        "0.0692739, 0.0749007, 0.0800795, 0.0920060, 0.1023124, 0.1251114, 0.1440090, 0.1846415, 0.2176329, 0.2862872, 0.3418199, 0.4802799, 0.6392587, 1.5971160", \
                        "0.0953522, 0.1020237, 0.1080027, 0.1221461, 0.1345749, 0.1617083, 0.1845074, 0.2336348, 0.2738801, 0.3580206, 0.4255195, 0.5671693, 0.7059665, 1.5989380", \
                        "0.1081864, 0.1150231, 0.1214334, 0.1364132, 0.1495032, 0.1788656, 0.2033410, 0.2557649, 0.2990985, 0.3899006, 0.4627907, 0.6143736, 0.7475040, 1.6077290", \
                        "0.1207593, 0.1277416, 0.1345895, 0.1504220, 0.1642637, 0.1952886, 0.2211818, 0.2768557, 0.3228725, 0.4197169, 0.4975528, 0.6591001, 0.7925901, 1.6226450");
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
