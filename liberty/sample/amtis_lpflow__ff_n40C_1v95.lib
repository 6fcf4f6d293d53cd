library ("amtis_lpflow__ff_n40C_1v95") {
    /* amtis liberty ff_n40C_1v95 from the fitted surfaces of sky130_fd_sc_hd__lpflow_clkinvkapwr_2 (training run cab4a19bb68cc5a5) sky130_fd_sc_hd__lpflow_inputiso1p_1 (training run 172d0af931a2cc9b). Entries simulated at the corner, one row transient each: sky130_fd_sc_hd__lpflow_clkinvkapwr_2: 92 of 962; rise_transition A to Y at 0.358386 ns, 0.0005 pF; cell_rise A to Y at 0.545792 ns, 0.0005 pF; cell_fall A to Y at 0.545792 ns, 0.0005 pF; rise_transition A to Y at 0.545792 ns, 0.0005 pF; cell_rise A to Y at 0.545792 ns, 0.0009213 pF; cell_fall A to Y at 0.545792 ns, 0.0009213 pF; rise_transition A to Y at 0.545792 ns, 0.0009213 pF; rise_transition A to Y at 0.545792 ns, 0.0013426 pF; cell_rise A to Y at 0.733198 ns, 0.0005 pF; cell_fall A to Y at 0.733198 ns, 0.0005 pF; rise_transition A to Y at 0.733198 ns, 0.0005 pF; fall_transition A to Y at 0.733198 ns, 0.0005 pF; cell_rise A to Y at 0.733198 ns, 0.0009213 pF; cell_fall A to Y at 0.733198 ns, 0.0009213 pF; rise_transition A to Y at 0.733198 ns, 0.0009213 pF; fall_transition A to Y at 0.733198 ns, 0.0009213 pF; cell_rise A to Y at 0.733198 ns, 0.0013426 pF; cell_fall A to Y at 0.733198 ns, 0.0013426 pF; rise_transition A to Y at 0.733198 ns, 0.0013426 pF; cell_fall A to Y at 0.733198 ns, 0.0024738 pF; rise_transition A to Y at 0.733198 ns, 0.0024738 pF; cell_rise A to Y at 0.924898 ns, 0.0005 pF; cell_fall A to Y at 0.924898 ns, 0.0005 pF; rise_transition A to Y at 0.924898 ns, 0.0005 pF; fall_transition A to Y at 0.924898 ns, 0.0005 pF; cell_rise A to Y at 0.924898 ns, 0.0009213 pF; cell_fall A to Y at 0.924898 ns, 0.0009213 pF; rise_transition A to Y at 0.924898 ns, 0.0009213 pF; fall_transition A to Y at 0.924898 ns, 0.0009213 pF; cell_rise A to Y at 0.924898 ns, 0.0013426 pF; cell_fall A to Y at 0.924898 ns, 0.0013426 pF; rise_transition A to Y at 0.924898 ns, 0.0013426 pF; fall_transition A to Y at 0.924898 ns, 0.0013426 pF; cell_fall A to Y at 0.924898 ns, 0.0024738 pF; rise_transition A to Y at 0.924898 ns, 0.0024738 pF; cell_fall A to Y at 0.924898 ns, 0.003605 pF; rise_transition A to Y at 0.924898 ns, 0.003605 pF; cell_rise A to Y at 1.1166 ns, 0.0005 pF; cell_fall A to Y at 1.1166 ns, 0.0005 pF; rise_transition A to Y at 1.1166 ns, 0.0005 pF; cell_rise A to Y at 1.1166 ns, 0.0009213 pF; cell_fall A to Y at 1.1166 ns, 0.0009213 pF; rise_transition A to Y at 1.1166 ns, 0.0009213 pF; cell_rise A to Y at 1.1166 ns, 0.0013426 pF; cell_fall A to Y at 1.1166 ns, 0.0013426 pF; rise_transition A to Y at 1.1166 ns, 0.0013426 pF; fall_transition A to Y at 1.1166 ns, 0.0013426 pF; cell_rise A to Y at 1.1166 ns, 0.0024738 pF; cell_fall A to Y at 1.1166 ns, 0.0024738 pF; rise_transition A to Y at 1.1166 ns, 0.0024738 pF; cell_fall A to Y at 1.1166 ns, 0.003605 pF; rise_transition A to Y at 1.1166 ns, 0.003605 pF; cell_fall A to Y at 1.1166 ns, 0.0066424 pF; cell_rise A to Y at 1.3083 ns, 0.0005 pF; cell_fall A to Y at 1.3083 ns, 0.0005 pF; rise_transition A to Y at 1.3083 ns, 0.0005 pF; cell_rise A to Y at 1.3083 ns, 0.0009213 pF; cell_fall A to Y at 1.3083 ns, 0.0009213 pF; rise_transition A to Y at 1.3083 ns, 0.0009213 pF; cell_rise A to Y at 1.3083 ns, 0.0013426 pF; cell_fall A to Y at 1.3083 ns, 0.0013426 pF; rise_transition A to Y at 1.3083 ns, 0.0013426 pF; fall_transition A to Y at 1.3083 ns, 0.0013426 pF; cell_rise A to Y at 1.3083 ns, 0.0024738 pF; cell_fall A to Y at 1.3083 ns, 0.0024738 pF; rise_transition A to Y at 1.3083 ns, 0.0024738 pF; fall_transition A to Y at 1.3083 ns, 0.0024738 pF; cell_fall A to Y at 1.3083 ns, 0.003605 pF; rise_transition A to Y at 1.3083 ns, 0.003605 pF; cell_fall A to Y at 1.3083 ns, 0.0066424 pF; rise_transition A to Y at 1.3083 ns, 0.0066424 pF; cell_rise A to Y at 1.5 ns, 0.0005 pF; cell_fall A to Y at 1.5 ns, 0.0005 pF; rise_transition A to Y at 1.5 ns, 0.0005 pF; cell_rise A to Y at 1.5 ns, 0.0009213 pF; cell_fall A to Y at 1.5 ns, 0.0009213 pF; rise_transition A to Y at 1.5 ns, 0.0009213 pF; fall_transition A to Y at 1.5 ns, 0.0009213 pF; cell_rise A to Y at 1.5 ns, 0.0013426 pF; cell_fall A to Y at 1.5 ns, 0.0013426 pF; rise_transition A to Y at 1.5 ns, 0.0013426 pF; fall_transition A to Y at 1.5 ns, 0.0013426 pF; cell_rise A to Y at 1.5 ns, 0.0024738 pF; cell_fall A to Y at 1.5 ns, 0.0024738 pF; rise_transition A to Y at 1.5 ns, 0.0024738 pF; fall_transition A to Y at 1.5 ns, 0.0024738 pF; cell_rise A to Y at 1.5 ns, 0.003605 pF; cell_fall A to Y at 1.5 ns, 0.003605 pF; rise_transition A to Y at 1.5 ns, 0.003605 pF; cell_fall A to Y at 1.5 ns, 0.0066424 pF; rise_transition A to Y at 1.5 ns, 0.0066424 pF; cell_fall A to Y at 1.5 ns, 0.0096798 pF. sky130_fd_sc_hd__lpflow_inputiso1p_1: 4 of 1668; fall_transition A to X at 0.358386 ns, 0.0005 pF; fall_transition A to X at 0.358386 ns, 0.0008267 pF; fall_transition A to X at 0.358386 ns, 0.0011533 pF; fall_transition A to X at 0.358386 ns, 0.0019069 pF. */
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
    nom_voltage : 1.9500;
    nom_temperature : -40.0000;
    nom_process : 1.0000;
    operating_conditions ("ff_n40C_1v95") {
        voltage : 1.9500;
        temperature : -40.0000;
        process : 1.0000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ff_n40C_1v95";
    voltage_map ("KAPWR", 1.9500);
    voltage_map ("LOWLVPWR", 1.9500);
    voltage_map ("VGND", 0.0000);
    voltage_map ("VNB", 0.0000);
    voltage_map ("VPB", 1.9500);
    voltage_map ("VPWR", 1.9500);
    lu_table_template ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.3082995, 1.5000000");
        index_2 ("0.0005000, 0.0009213, 0.0013426, 0.0024738, 0.0036050, 0.0066424, 0.0096798, 0.0137578, 0.0178357, 0.0259916, 0.0478912, 0.0697908, 0.1285942, 0.1873975, 0.3452922, 0.5031869");
    }
    lu_table_template ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
        index_2 ("0.0005000, 0.0008267, 0.0011533, 0.0019069, 0.0026604, 0.0035295, 0.0043986, 0.0052677, 0.0061367, 0.0081414, 0.0101461, 0.0141555, 0.0234040, 0.0326524, 0.0753190, 0.1737374");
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
            capacitance : 0.0045631;
            rise_capacitance : 0.0045647;
            fall_capacitance : 0.0045614;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 0.4664150;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009213, 0.0013426, 0.0024738, 0.0036050, 0.0066424, 0.0096798, 0.0137578, 0.0178357, 0.0259916, 0.0478912, 0.0697908, 0.1285942, 0.1873975, 0.3452922, 0.5031869");
                    values ("0.0106207, 0.0116712, 0.0127359, 0.0155541, 0.0182536, 0.0253192, 0.0322179, 0.0413663, 0.0504529, 0.0685436, 0.1169387, 0.1652601, 0.2949241, 0.4245635, 0.7726092, 1.1206593", \
                        "0.0143155, 0.0157048, 0.0169499, 0.0196443, 0.0222746, 0.0292599, 0.0361611, 0.0453407, 0.0544571, 0.0725983, 0.1210648, 0.1694217, 0.2991283, 0.4287678, 0.7768440, 1.1248928", \
                        "0.0191246, 0.0211154, 0.0228779, 0.0269478, 0.0304024, 0.0379470, 0.0446700, 0.0537920, 0.0628941, 0.0810485, 0.1295767, 0.1779736, 0.3077360, 0.4374031, 0.7855045, 1.1335645", \
                        "0.0230706, 0.0254611, 0.0276147, 0.0326215, 0.0368176, 0.0461045, 0.0536684, 0.0626992, 0.0717437, 0.0898475, 0.1383595, 0.1867705, 0.3165609, 0.4462532, 0.7943650, 1.1424374", \
                        "0.0264560, 0.0292204, 0.0316923, 0.0374994, 0.0423532, 0.0529801, 0.0617597, 0.0717563, 0.0808325, 0.0987588, 0.1472070, 0.1956095, 0.3254084, 0.4551092, 0.8032477, 1.1513104", \
                        "0.0326272, 0.0358669, 0.0388974, 0.0459436, 0.0519507, 0.0650942, 0.0757469, 0.0880254, 0.0985616, 0.1173757, 0.1654703, 0.2138034, 0.3435655, 0.4732741, 0.8214093, 1.1694984", \
                        "0.0379546, 0.0417756, 0.0452291, 0.0532894, 0.0601724, 0.0754425, 0.0877753, 0.1018241, 0.1141518, 0.1352168, 0.1839084, 0.2321320, 0.3618017, 0.4914761, 0.8396237, 1.1876879", \
                        "0.0481963, 0.0527294, 0.0567360, 0.0664356, 0.0747764, 0.0933275, 0.1085893, 0.1260085, 0.1410741, 0.1670261, 0.2220173, 0.2699418, 0.3993003, 0.5288592, 0.8769159, 1.2249640", \
                        "0.0577124, 0.0626590, 0.0673098, 0.0781591, 0.0876385, 0.1088696, 0.1264043, 0.1465101, 0.1641066, 0.1940525, 0.2571104, 0.3084269, 0.4370140, 0.5664140, 0.9143050, 1.2622846", \
                        "0.0756284, 0.0814856, 0.0873104, 0.0999531, 0.1113079, 0.1366220, 0.1578936, 0.1824350, 0.2039183, 0.2411277, 0.3186321, 0.3806467, 0.5147444, 0.6436764, 0.9910404, 1.3388803", \
                        "0.0929775, 0.0993927, 0.1053557, 0.1203632, 0.1325939, 0.1613018, 0.1855055, 0.2135950, 0.2382815, 0.2811637, 0.3712095, 0.4424716, 0.5926285, 0.7214297, 1.0681214, 1.4156762", \
                        "0.1101614, 0.1170923, 0.1235484, 0.1401011, 0.1534718, 0.1849483, 0.2113879, 0.2425013, 0.2699606, 0.3176193, 0.4189758, 0.4988351, 0.6661798, 0.8022755, 1.1472700, 1.4944350", \
                        "0.1270827, 0.1344149, 0.1412077, 0.1578354, 0.1733119, 0.2069911, 0.2360130, 0.2693677, 0.2992480, 0.3512437, 0.4619723, 0.5501500, 0.7341491, 0.8799628, 1.2266658, 1.5734493", \
                        "0.1438139, 0.1514089, 0.1585682, 0.1761132, 0.1929138, 0.2288001, 0.2590886, 0.2948079, 0.3267919, 0.3826715, 0.5024117, 0.5976752, 0.7963706, 0.9533684, 1.3063227, 1.6526169", \
                        "0.1604459, 0.1682366, 0.1757083, 0.1939675, 0.2103248, 0.2496042, 0.2812430, 0.3201047, 0.3530493, 0.4124086, 0.5402777, 0.6422522, 0.8546917, 1.0235664, 1.3862074, 1.7319265");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009213, 0.0013426, 0.0024738, 0.0036050, 0.0066424, 0.0096798, 0.0137578, 0.0178357, 0.0259916, 0.0478912, 0.0697908, 0.1285942, 0.1873975, 0.3452922, 0.5031869");
                    values ("0.0054237, 0.0067081, 0.0080308, 0.0115926, 0.0151553, 0.0247239, 0.0342705, 0.0470869, 0.0599594, 0.0855257, 0.1544805, 0.2231686, 0.4083163, 0.5932773, 1.0889004, 1.5850591", \
                        "0.0080081, 0.0087882, 0.0096506, 0.0124152, 0.0155148, 0.0247137, 0.0342695, 0.0470929, 0.0599642, 0.0855314, 0.1543538, 0.2233451, 0.4082632, 0.5932053, 1.0898648, 1.5865220", \
                        "0.0117541, 0.0131203, 0.0144534, 0.0173383, 0.0195782, 0.0269351, 0.0352685, 0.0473186, 0.0598829, 0.0855417, 0.1543498, 0.2231622, 0.4082522, 0.5931866, 1.0888175, 1.5864009", \
                        "0.0147994, 0.0164514, 0.0179751, 0.0214330, 0.0245287, 0.0312057, 0.0384652, 0.0494121, 0.0610191, 0.0856295, 0.1544968, 0.2231714, 0.4082912, 0.5932305, 1.0897549, 1.5863347", \
                        "0.0175030, 0.0194421, 0.0211621, 0.0251567, 0.0284768, 0.0362587, 0.0428282, 0.0526882, 0.0635070, 0.0868613, 0.1542632, 0.2233647, 0.4082835, 0.5932077, 1.0897062, 1.5847744", \
                        "0.0225248, 0.0247971, 0.0268835, 0.0318156, 0.0359609, 0.0450725, 0.0527858, 0.0618825, 0.0711837, 0.0919884, 0.1553271, 0.2230323, 0.4082918, 0.5932436, 1.0897710, 1.5863948", \
                        "0.0269574, 0.0296072, 0.0320547, 0.0376352, 0.0424970, 0.0530378, 0.0616209, 0.0716175, 0.0808699, 0.0996913, 0.1588045, 0.2240580, 0.4082740, 0.5931460, 1.0897011, 1.5861402", \
                        "0.0354542, 0.0384701, 0.0413098, 0.0482234, 0.0540127, 0.0671436, 0.0777034, 0.0897745, 0.1003370, 0.1191919, 0.1712610, 0.2311784, 0.4078622, 0.5926168, 1.0896971, 1.5862780", \
                        "0.0429362, 0.0467458, 0.0499155, 0.0574919, 0.0642702, 0.0793485, 0.0916953, 0.1057116, 0.1178456, 0.1388609, 0.1884436, 0.2433600, 0.4115416, 0.5927104, 1.0895978, 1.5860312", \
                        "0.0583828, 0.0620245, 0.0655978, 0.0751773, 0.0830264, 0.1014064, 0.1163581, 0.1336612, 0.1486344, 0.1746729, 0.2292387, 0.2782865, 0.4294259, 0.5996662, 1.0888322, 1.5851174", \
                        "0.0734481, 0.0773308, 0.0809706, 0.0906560, 0.1004372, 0.1207225, 0.1383427, 0.1582110, 0.1756537, 0.2055538, 0.2680798, 0.3193755, 0.4578747, 0.6167644, 1.0892333, 1.5848897", \
                        "0.0889502, 0.0926440, 0.0966129, 0.1065771, 0.1160071, 0.1394252, 0.1588606, 0.1812430, 0.2005176, 0.2340360, 0.3048955, 0.3606765, 0.4940012, 0.6426185, 1.0967755, 1.5840679", \
                        "0.1041231, 0.1080564, 0.1119487, 0.1224086, 0.1321297, 0.1573585, 0.1777485, 0.2022333, 0.2238747, 0.2606063, 0.3384981, 0.3991605, 0.5343552, 0.6744320, 1.1105299, 1.5867974", \
                        "0.1195525, 0.1234293, 0.1272381, 0.1378762, 0.1479662, 0.1727397, 0.1962846, 0.2225962, 0.2455995, 0.2851517, 0.3690499, 0.4357973, 0.5770064, 0.7108995, 1.1296154, 1.5948372", \
                        "0.1348587, 0.1387647, 0.1425553, 0.1532026, 0.1636054, 0.1892538, 0.2142678, 0.2413169, 0.2661130, 0.3093494, 0.3984150, 0.4701798, 0.6185344, 0.7499556, 1.1518311, 1.6057014");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009213, 0.0013426, 0.0024738, 0.0036050, 0.0066424, 0.0096798, 0.0137578, 0.0178357, 0.0259916, 0.0478912, 0.0697908, 0.1285942, 0.1873975, 0.3452922, 0.5031869");
                    values ("0.0093676, 0.0102844, 0.0111846, 0.0135170, 0.0157571, 0.0215227, 0.0270854, 0.0344302, 0.0417079, 0.0561576, 0.0948359, 0.1334433, 0.2370361, 0.3406006, 0.6186564, 0.8967015", \
                        "0.0112982, 0.0125684, 0.0137384, 0.0164323, 0.0186992, 0.0244777, 0.0300938, 0.0375030, 0.0448307, 0.0593638, 0.0980892, 0.1367298, 0.2403581, 0.3439365, 0.6220061, 0.9000570", \
                        "0.0129225, 0.0147163, 0.0163520, 0.0201764, 0.0234589, 0.0307364, 0.0366547, 0.0440492, 0.0514248, 0.0660133, 0.1048109, 0.1434968, 0.2471777, 0.3507776, 0.6288706, 0.9069298", \
                        "0.0133944, 0.0155913, 0.0175971, 0.0222893, 0.0263181, 0.0352588, 0.0426160, 0.0509458, 0.0583652, 0.0729133, 0.1118370, 0.1504683, 0.2541793, 0.3577935, 0.6359020, 0.9139678", \
                        "0.0132283, 0.0157714, 0.0181261, 0.0235327, 0.0281808, 0.0385100, 0.0469959, 0.0567380, 0.0651914, 0.0799875, 0.1188628, 0.1574840, 0.2612029, 0.3648232, 0.6429400, 0.9210082", \
                        "0.0119784, 0.0151338, 0.0179465, 0.0245543, 0.0302839, 0.0429432, 0.0533750, 0.0653332, 0.0757595, 0.0937878, 0.1333414, 0.1719703, 0.2756427, 0.3792541, 0.6573666, 0.9354345", \
                        "0.0100682, 0.0136599, 0.0168894, 0.0244929, 0.0309975, 0.0456692, 0.0576525, 0.0714707, 0.0835354, 0.1043091, 0.1480976, 0.1866151, 0.2901683, 0.3937435, 0.6718249, 0.9498820", \
                        "0.0049280, 0.0092162, 0.0132764, 0.0223221, 0.0302343, 0.0480256, 0.0628130, 0.0797747, 0.0945313, 0.1200914, 0.1741609, 0.2167888, 0.3201407, 0.4235667, 0.7015060, 0.9795133", \
                        "-0.0010947, 0.0038029, 0.0082456, 0.0187374, 0.0277945, 0.0480986, 0.0650103, 0.0845889, 0.1017060, 0.1311269, 0.1935653, 0.2432341, 0.3504245, 0.4536077, 0.7313119, 1.0092300", \
                        "-0.0147146, -0.0089360, -0.0035948, 0.0089781, 0.0198970, 0.0443848, 0.0647833, 0.0885257, 0.1093502, 0.1453684, 0.2221643, 0.2832191, 0.4114208, 0.5157026, 0.7926521, 1.0702858", \
                        "-0.0291478, -0.0226837, -0.0167781, -0.0027507, 0.0097586, 0.0376333, 0.0609158, 0.0879068, 0.1118411, 0.1533086, 0.2417287, 0.3122753, 0.4607658, 0.5773650, 0.8544554, 1.1316724", \
                        "-0.0444124, -0.0374030, -0.0309816, -0.0155576, -0.0021353, 0.0288283, 0.0546043, 0.0845647, 0.1109749, 0.1572103, 0.2557207, 0.3345889, 0.5010252, 0.6326482, 0.9181304, 1.1947916", \
                        "-0.0600107, -0.0525725, -0.0456919, -0.0291540, -0.0146360, 0.0182880, 0.0466847, 0.0792254, 0.1079932, 0.1581735, 0.2662720, 0.3527735, 0.5347303, 0.6790096, 0.9822381, 1.2582276", \
                        "-0.0758074, -0.0680286, -0.0607349, -0.0432569, -0.0278431, 0.0073346, 0.0375826, 0.0724528, 0.1032950, 0.1571028, 0.2732200, 0.3661994, 0.5632931, 0.7193167, 1.0452521, 1.3219721", \
                        "-0.0917472, -0.0836599, -0.0761130, -0.0577226, -0.0414676, -0.0043355, 0.0270009, 0.0645675, 0.0973122, 0.1544282, 0.2780125, 0.3773719, 0.5878447, 0.7547283, 1.1046616, 1.3860238");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.3082995, 1.5000000");
                    index_2 ("0.0005000, 0.0009213, 0.0013426, 0.0024738, 0.0036050, 0.0066424, 0.0096798, 0.0137578, 0.0178357, 0.0259916, 0.0478912, 0.0697908, 0.1285942, 0.1873975, 0.3452922, 0.5031869");
                    values ("0.0038931, 0.0047693, 0.0057153, 0.0083375, 0.0109666, 0.0180257, 0.0250878, 0.0345651, 0.0440424, 0.0630042, 0.1139129, 0.1648153, 0.3015046, 0.4381902, 0.8052062, 1.1722300", \
                        "0.0058900, 0.0068084, 0.0075749, 0.0095234, 0.0116753, 0.0181313, 0.0250849, 0.0345629, 0.0440411, 0.0630025, 0.1139128, 0.1648138, 0.3015041, 0.4381824, 0.8052017, 1.1722347", \
                        "0.0090140, 0.0102991, 0.0114498, 0.0141307, 0.0164382, 0.0216373, 0.0272707, 0.0355745, 0.0444025, 0.0630012, 0.1139114, 0.1648099, 0.3015071, 0.4381882, 0.8052106, 1.1722361", \
                        "0.0117552, 0.0133442, 0.0147590, 0.0180266, 0.0207896, 0.0269754, 0.0320866, 0.0392800, 0.0471361, 0.0640968, 0.1139120, 0.1648122, 0.3015084, 0.4381894, 0.8052031, 1.1722570", \
                        "0.0141267, 0.0159796, 0.0176403, 0.0214748, 0.0246808, 0.0317270, 0.0375556, 0.0443589, 0.0513715, 0.0670373, 0.1142246, 0.1648120, 0.3015075, 0.4381940, 0.8052007, 1.1722608", \
                        "0.0184801, 0.0207668, 0.0228077, 0.0274878, 0.0314788, 0.0401574, 0.0472661, 0.0554138, 0.0625270, 0.0761042, 0.1183868, 0.1657184, 0.3015050, 0.4381909, 0.8052032, 1.1722328", \
                        "0.0224412, 0.0250363, 0.0274091, 0.0328403, 0.0373819, 0.0475458, 0.0556763, 0.0650732, 0.0732537, 0.0874481, 0.1258584, 0.1699674, 0.3015133, 0.4381976, 0.8052021, 1.1722530", \
                        "0.0300999, 0.0331964, 0.0359541, 0.0424428, 0.0480860, 0.0605119, 0.0705837, 0.0821172, 0.0920629, 0.1094056, 0.1468496, 0.1854165, 0.3057170, 0.4383215, 0.8052024, 1.1722493", \
                        "0.0376734, 0.0408995, 0.0438819, 0.0512572, 0.0575691, 0.0717843, 0.0833992, 0.0968089, 0.1084286, 0.1282705, 0.1705710, 0.2064237, 0.3172173, 0.4421618, 0.8052128, 1.1722546", \
                        "0.0526768, 0.0562833, 0.0597752, 0.0678997, 0.0754098, 0.0921995, 0.1064051, 0.1228139, 0.1370005, 0.1616575, 0.2133306, 0.2548679, 0.3529761, 0.4654677, 0.8068244, 1.1722509", \
                        "0.0663114, 0.0701015, 0.0749525, 0.0838746, 0.0919486, 0.1107901, 0.1267005, 0.1454775, 0.1619940, 0.1901240, 0.2503080, 0.2977733, 0.3993037, 0.5007451, 0.8199181, 1.1730329", \
                        "0.0810740, 0.0851118, 0.0887871, 0.0998467, 0.1083896, 0.1287226, 0.1461284, 0.1668677, 0.1850243, 0.2168908, 0.2840645, 0.3370957, 0.4493465, 0.5453414, 0.8438912, 1.1813097", \
                        "0.0958887, 0.1001233, 0.1037140, 0.1154635, 0.1246154, 0.1457807, 0.1646379, 0.1866862, 0.2066630, 0.2411054, 0.3149561, 0.3735063, 0.4965266, 0.5947760, 0.8760062, 1.1992640", \
                        "0.1105662, 0.1147898, 0.1186307, 0.1287418, 0.1402668, 0.1629903, 0.1825239, 0.2058272, 0.2268593, 0.2641565, 0.3433100, 0.4070884, 0.5395365, 0.6448578, 0.9134369, 1.2235411", \
                        "0.1253292, 0.1297489, 0.1334189, 0.1437831, 0.1558986, 0.1795166, 0.1993587, 0.2244193, 0.2464852, 0.2859956, 0.3705893, 0.4386267, 0.5802650, 0.6935906, 0.9554030, 1.2539738");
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
            capacitance : 0.0011282;
            rise_capacitance : 0.0011285;
            fall_capacitance : 0.0011279;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0011148;
            rise_capacitance : 0.0011147;
            fall_capacitance : 0.0011148;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_capacitance : 0.1584205;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008267, 0.0011533, 0.0019069, 0.0026604, 0.0035295, 0.0043986, 0.0052677, 0.0061367, 0.0081414, 0.0101461, 0.0141555, 0.0234040, 0.0326524, 0.0753190, 0.1737374");
                    values ("0.0293034, 0.0319140, 0.0344173, 0.0399656, 0.0453670, 0.0514795, 0.0575060, 0.0634742, 0.0693975, 0.0829478, 0.0964009, 0.1231527, 0.1845569, 0.2458189, 0.5281045, 1.1789846", \
                        "0.0326874, 0.0352698, 0.0377421, 0.0432264, 0.0485837, 0.0546642, 0.0606766, 0.0666411, 0.0725674, 0.0861379, 0.0996172, 0.1264118, 0.1878798, 0.2491697, 0.5314988, 1.1823837", \
                        "0.0387050, 0.0412558, 0.0436912, 0.0491162, 0.0543630, 0.0603974, 0.0663794, 0.0723308, 0.0782528, 0.0918334, 0.1053350, 0.1321871, 0.1937579, 0.2551083, 0.5375371, 1.1884494", \
                        "0.0456517, 0.0482561, 0.0507189, 0.0561500, 0.0614366, 0.0673550, 0.0733269, 0.0792813, 0.0851843, 0.0987276, 0.1122150, 0.1390760, 0.2007139, 0.2621358, 0.5446821, 1.1957175", \
                        "0.0493875, 0.0521006, 0.0546157, 0.0600096, 0.0652478, 0.0712079, 0.0771327, 0.0830378, 0.0889389, 0.1025166, 0.1160243, 0.1428746, 0.2045138, 0.2659461, 0.5485897, 1.1996486", \
                        "0.0512663, 0.0541601, 0.0567522, 0.0622641, 0.0675079, 0.0734421, 0.0793303, 0.0852032, 0.0910702, 0.1046128, 0.1180999, 0.1449899, 0.2066381, 0.2680827, 0.5507683, 1.2018652", \
                        "0.0519640, 0.0551742, 0.0580196, 0.0637959, 0.0691640, 0.0751005, 0.0809573, 0.0867880, 0.0926086, 0.1060402, 0.1194861, 0.1463089, 0.2080124, 0.2694902, 0.5522035, 1.2033850", \
                        "0.0500439, 0.0535621, 0.0566667, 0.0628102, 0.0683166, 0.0743438, 0.0802027, 0.0860085, 0.0918008, 0.1051801, 0.1185362, 0.1453138, 0.2069405, 0.2684533, 0.5512112, 1.2024327", \
                        "0.0414221, 0.0455702, 0.0490868, 0.0560214, 0.0620551, 0.0683393, 0.0743078, 0.0801383, 0.0859354, 0.0992232, 0.1124996, 0.1390846, 0.2006100, 0.2620395, 0.5449163, 1.1961434", \
                        "0.0293009, 0.0337145, 0.0375949, 0.0452008, 0.0518096, 0.0585445, 0.0647561, 0.0707039, 0.0765217, 0.0897830, 0.1029947, 0.1294815, 0.1908716, 0.2522294, 0.5350501, 1.1863252", \
                        "0.0142933, 0.0190384, 0.0233391, 0.0315867, 0.0386736, 0.0458453, 0.0523841, 0.0585320, 0.0644569, 0.0777670, 0.0909507, 0.1173560, 0.1786423, 0.2399360, 0.5226277, 1.1739714", \
                        "-0.0024299, 0.0025920, 0.0070466, 0.0160378, 0.0235817, 0.0312090, 0.0380412, 0.0444550, 0.0505546, 0.0640301, 0.0772252, 0.1035719, 0.1646150, 0.2260248, 0.5085935, 1.1599555", \
                        "-0.0391527, -0.0337333, -0.0288711, -0.0191409, -0.0107909, -0.0023426, 0.0052573, 0.0122557, 0.0188145, 0.0328353, 0.0462333, 0.0727185, 0.1336049, 0.1946803, 0.4771584, 1.1283851");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008267, 0.0011533, 0.0019069, 0.0026604, 0.0035295, 0.0043986, 0.0052677, 0.0061367, 0.0081414, 0.0101461, 0.0141555, 0.0234040, 0.0326524, 0.0753190, 0.1737374");
                    values ("0.0108963, 0.0137993, 0.0167641, 0.0236982, 0.0307097, 0.0388484, 0.0470460, 0.0552232, 0.0634100, 0.0823750, 0.1011945, 0.1389948, 0.2263772, 0.3136572, 0.7162566, 1.6451306", \
                        "0.0108942, 0.0138043, 0.0167692, 0.0237075, 0.0307149, 0.0388527, 0.0470230, 0.0552234, 0.0634100, 0.0823031, 0.1011920, 0.1389920, 0.2263804, 0.3136273, 0.7163392, 1.6435017", \
                        "0.0112579, 0.0140804, 0.0169831, 0.0238271, 0.0307724, 0.0389064, 0.0470360, 0.0552309, 0.0634792, 0.0823028, 0.1012944, 0.1389919, 0.2261739, 0.3136167, 0.7163435, 1.6432989", \
                        "0.0123398, 0.0149644, 0.0177837, 0.0244230, 0.0312755, 0.0392833, 0.0473735, 0.0554843, 0.0636647, 0.0825132, 0.1013643, 0.1390162, 0.2263913, 0.3136878, 0.7156550, 1.6435994", \
                        "0.0135755, 0.0160864, 0.0186770, 0.0250286, 0.0316840, 0.0395505, 0.0475938, 0.0557074, 0.0638427, 0.0826199, 0.1015494, 0.1392715, 0.2261854, 0.3136743, 0.7156483, 1.6434649", \
                        "0.0148171, 0.0172333, 0.0196958, 0.0257587, 0.0321824, 0.0399068, 0.0478172, 0.0558508, 0.0639362, 0.0827467, 0.1016067, 0.1393088, 0.2265777, 0.3134435, 0.7163831, 1.6450882", \
                        "0.0172054, 0.0195283, 0.0218609, 0.0274519, 0.0334882, 0.0408385, 0.0484873, 0.0563224, 0.0642675, 0.0828833, 0.1017105, 0.1394583, 0.2265424, 0.3139335, 0.7155924, 1.6436536", \
                        "0.0192471, 0.0216609, 0.0240109, 0.0293434, 0.0350130, 0.0420214, 0.0493754, 0.0570029, 0.0647936, 0.0831599, 0.1018660, 0.1395247, 0.2268148, 0.3137811, 0.7156958, 1.6450877", \
                        "0.0227226, 0.0254693, 0.0279712, 0.0332055, 0.0384881, 0.0449181, 0.0517488, 0.0589174, 0.0663322, 0.0840915, 0.1023819, 0.1396706, 0.2267239, 0.3141706, 0.7164799, 1.6427241", \
                        "0.0257347, 0.0287336, 0.0313945, 0.0368936, 0.0420986, 0.0481509, 0.0545457, 0.0613196, 0.0684093, 0.0854977, 0.1033439, 0.1401512, 0.2269094, 0.3138932, 0.7166985, 1.6452140", \
                        "0.0284512, 0.0316132, 0.0345142, 0.0404097, 0.0456844, 0.0515802, 0.0577017, 0.0641052, 0.0708541, 0.0873246, 0.1046589, 0.1408438, 0.2271466, 0.3142186, 0.7162085, 1.6437140", \
                        "0.0308591, 0.0343011, 0.0373693, 0.0435597, 0.0490074, 0.0550201, 0.0609427, 0.0670715, 0.0735459, 0.0894330, 0.1062957, 0.1418916, 0.2275244, 0.3144020, 0.7163642, 1.6436964", \
                        "0.0353551, 0.0391062, 0.0424638, 0.0493512, 0.0552172, 0.0615064, 0.0674348, 0.0734035, 0.0794908, 0.0943158, 0.1102397, 0.1444784, 0.2285822, 0.3150990, 0.7162250, 1.6429522");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008267, 0.0011533, 0.0019069, 0.0026604, 0.0035295, 0.0043986, 0.0052677, 0.0061367, 0.0081414, 0.0101461, 0.0141555, 0.0234040, 0.0326524, 0.0753190, 0.1737374");
                    values ("0.0906588, 0.0935236, 0.0961647, 0.1012317, 0.1055670, 0.1100046, 0.1140160, 0.1177182, 0.1211860, 0.1285405, 0.1352666, 0.1475820, 0.1727947, 0.1959028, 0.2954426, 0.5194115", \
                        "0.0929496, 0.0957915, 0.0983886, 0.1034354, 0.1077621, 0.1121875, 0.1161895, 0.1198861, 0.1233485, 0.1306964, 0.1374187, 0.1497355, 0.1749004, 0.1980501, 0.2976581, 0.5215245", \
                        "0.1001971, 0.1030340, 0.1055898, 0.1106252, 0.1149401, 0.1193522, 0.1233448, 0.1270334, 0.1304908, 0.1378735, 0.1445926, 0.1568674, 0.1820744, 0.2052284, 0.3047879, 0.5286734", \
                        "0.1174265, 0.1202600, 0.1227725, 0.1278372, 0.1321426, 0.1365448, 0.1405311, 0.1442134, 0.1476677, 0.1550009, 0.1617180, 0.1739927, 0.1992047, 0.2223637, 0.3219359, 0.5458929", \
                        "0.1358647, 0.1386883, 0.1411961, 0.1462171, 0.1505117, 0.1549062, 0.1588844, 0.1625648, 0.1660140, 0.1733477, 0.1800641, 0.1923435, 0.2175674, 0.2407350, 0.3403253, 0.5643603", \
                        "0.1541589, 0.1570051, 0.1595226, 0.1646582, 0.1689642, 0.1733661, 0.1773567, 0.1810430, 0.1845039, 0.1918502, 0.1985833, 0.2108843, 0.2361406, 0.2593276, 0.3587957, 0.5828654", \
                        "0.1875455, 0.1907176, 0.1933953, 0.1987662, 0.2033015, 0.2079146, 0.2120710, 0.2159010, 0.2194810, 0.2270572, 0.2338900, 0.2464057, 0.2718836, 0.2951564, 0.3950482, 0.6188858", \
                        "0.2159895, 0.2193536, 0.2220850, 0.2280208, 0.2328689, 0.2377614, 0.2421234, 0.2461155, 0.2499139, 0.2577369, 0.2648299, 0.2776690, 0.3036916, 0.3272943, 0.4272777, 0.6510285", \
                        "0.2661517, 0.2699538, 0.2731313, 0.2794453, 0.2847209, 0.2901131, 0.2949270, 0.2993090, 0.3033480, 0.3117216, 0.3191848, 0.3325064, 0.3591584, 0.3833364, 0.4848716, 0.7084076", \
                        "0.3103542, 0.3142017, 0.3169416, 0.3241564, 0.3299297, 0.3357613, 0.3411763, 0.3458905, 0.3502333, 0.3591758, 0.3670640, 0.3809120, 0.4081376, 0.4324185, 0.5342030, 0.7596790", \
                        "0.3509967, 0.3550234, 0.3585871, 0.3657132, 0.3718202, 0.3787817, 0.3842908, 0.3892916, 0.3939047, 0.4033960, 0.4117342, 0.4262117, 0.4541358, 0.4787353, 0.5806033, 0.8065393", \
                        "0.3900217, 0.3941844, 0.3979095, 0.4053221, 0.4116725, 0.4181256, 0.4238880, 0.4291354, 0.4339746, 0.4439440, 0.4526929, 0.4678046, 0.4964770, 0.5214243, 0.6242052, 0.8494685", \
                        "0.4640879, 0.4684786, 0.4723963, 0.4802716, 0.4868076, 0.4936946, 0.4998572, 0.5054803, 0.5106717, 0.5213849, 0.5307937, 0.5469996, 0.5771574, 0.6027878, 0.7057786, 0.9312987");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008267, 0.0011533, 0.0019069, 0.0026604, 0.0035295, 0.0043986, 0.0052677, 0.0061367, 0.0081414, 0.0101461, 0.0141555, 0.0234040, 0.0326524, 0.0753190, 0.1737374");
                    values ("0.0176791, 0.0194507, 0.0210640, 0.0243641, 0.0272933, 0.0303823, 0.0332947, 0.0360888, 0.0387709, 0.0447549, 0.0505508, 0.0618527, 0.0873759, 0.1128879, 0.2343608, 0.5250727", \
                        "0.0176778, 0.0194574, 0.0210593, 0.0243707, 0.0273063, 0.0303835, 0.0332990, 0.0360903, 0.0387746, 0.0447571, 0.0505542, 0.0618548, 0.0873779, 0.1128925, 0.2343600, 0.5250677", \
                        "0.0176709, 0.0194502, 0.0210634, 0.0243699, 0.0273035, 0.0303965, 0.0333118, 0.0360935, 0.0387817, 0.0447668, 0.0505627, 0.0618612, 0.0873831, 0.1128959, 0.2343593, 0.5250486", \
                        "0.0176775, 0.0194513, 0.0210648, 0.0243791, 0.0273212, 0.0304173, 0.0333365, 0.0361217, 0.0388153, 0.0447982, 0.0505912, 0.0618841, 0.0873940, 0.1129027, 0.2343660, 0.5250630", \
                        "0.0177089, 0.0194683, 0.0210906, 0.0244147, 0.0273582, 0.0304849, 0.0333974, 0.0361626, 0.0388536, 0.0448430, 0.0506418, 0.0619249, 0.0874172, 0.1129240, 0.2343665, 0.5250465", \
                        "0.0183846, 0.0200890, 0.0216549, 0.0249085, 0.0277940, 0.0308610, 0.0336441, 0.0364083, 0.0391420, 0.0451010, 0.0508694, 0.0621024, 0.0875389, 0.1129991, 0.2343856, 0.5250544", \
                        "0.0212441, 0.0229842, 0.0245549, 0.0277474, 0.0305799, 0.0335125, 0.0363084, 0.0388954, 0.0414759, 0.0472154, 0.0527826, 0.0636962, 0.0886355, 0.1138090, 0.2346250, 0.5250917", \
                        "0.0238860, 0.0257081, 0.0273440, 0.0307072, 0.0333687, 0.0363292, 0.0390406, 0.0416381, 0.0441423, 0.0497075, 0.0552744, 0.0660535, 0.0908850, 0.1157136, 0.2353260, 0.5251575", \
                        "0.0283831, 0.0302455, 0.0319628, 0.0355045, 0.0385233, 0.0416356, 0.0444231, 0.0469850, 0.0493998, 0.0547264, 0.0598500, 0.0701064, 0.0941568, 0.1188546, 0.2377458, 0.5258026", \
                        "0.0320634, 0.0339741, 0.0357904, 0.0394455, 0.0427150, 0.0460263, 0.0488076, 0.0514817, 0.0539518, 0.0593882, 0.0643986, 0.0742542, 0.0972891, 0.1213256, 0.2397998, 0.5270462", \
                        "0.0351088, 0.0370781, 0.0390143, 0.0428661, 0.0462695, 0.0497110, 0.0527601, 0.0555366, 0.0581195, 0.0634856, 0.0684539, 0.0781549, 0.1004445, 0.1238131, 0.2409015, 0.5281667", \
                        "0.0378197, 0.0397913, 0.0417018, 0.0456982, 0.0493254, 0.0529127, 0.0561025, 0.0590253, 0.0617036, 0.0672618, 0.0722373, 0.0817516, 0.1035621, 0.1263415, 0.2417975, 0.5294526", \
                        "0.0424704, 0.0444839, 0.0464843, 0.0506462, 0.0543509, 0.0582104, 0.0616273, 0.0647317, 0.0677560, 0.0736998, 0.0789460, 0.0884520, 0.1094721, 0.1313065, 0.2438071, 0.5303277");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008267, 0.0011533, 0.0019069, 0.0026604, 0.0035295, 0.0043986, 0.0052677, 0.0061367, 0.0081414, 0.0101461, 0.0141555, 0.0234040, 0.0326524, 0.0753190, 0.1737374");
                    values ("0.0312042, 0.0338072, 0.0362952, 0.0418032, 0.0471800, 0.0532736, 0.0592876, 0.0652511, 0.0712147, 0.0847819, 0.0982552, 0.1250475, 0.1865224, 0.2478270, 0.5302032, 1.1811163", \
                        "0.0345970, 0.0371826, 0.0396604, 0.0451458, 0.0504924, 0.0565619, 0.0625647, 0.0685225, 0.0744443, 0.0880139, 0.1014979, 0.1283120, 0.1898259, 0.2511563, 0.5335671, 1.1845179", \
                        "0.0411546, 0.0436962, 0.0461338, 0.0515612, 0.0568099, 0.0628351, 0.0688120, 0.0747529, 0.0806664, 0.0942375, 0.1077320, 0.1345883, 0.1961785, 0.2575631, 0.5400618, 1.1910845", \
                        "0.0494480, 0.0520403, 0.0544951, 0.0599237, 0.0652051, 0.0711281, 0.0770790, 0.0830215, 0.0889134, 0.1024467, 0.1159290, 0.1427844, 0.2044294, 0.2658597, 0.5484854, 1.1995370", \
                        "0.0542794, 0.0569659, 0.0594606, 0.0649027, 0.0701591, 0.0761405, 0.0819585, 0.0878605, 0.0937454, 0.1073269, 0.1208146, 0.1476555, 0.2092966, 0.2707441, 0.5534445, 1.2045587", \
                        "0.0571315, 0.0599553, 0.0625206, 0.0679977, 0.0732319, 0.0791649, 0.0850554, 0.0909310, 0.0967968, 0.1102948, 0.1238125, 0.1506852, 0.2123286, 0.2737822, 0.5565078, 1.2076798", \
                        "0.0595626, 0.0626482, 0.0654044, 0.0711081, 0.0763880, 0.0823675, 0.0882264, 0.0940610, 0.0998853, 0.1133095, 0.1267228, 0.1535830, 0.2152775, 0.2767513, 0.5595101, 1.2107351", \
                        "0.0591025, 0.0624788, 0.0654727, 0.0714672, 0.0768934, 0.0828419, 0.0886792, 0.0945880, 0.1003862, 0.1137565, 0.1271227, 0.1539075, 0.2155383, 0.2770518, 0.5598483, 1.2111076", \
                        "0.0532013, 0.0570550, 0.0604160, 0.0671415, 0.0729463, 0.0791714, 0.0850727, 0.0908704, 0.0966258, 0.1098739, 0.1232253, 0.1499785, 0.2115315, 0.2729771, 0.5558759, 1.2071450", \
                        "0.0433520, 0.0475764, 0.0512854, 0.0586638, 0.0649339, 0.0714374, 0.0775195, 0.0833990, 0.0891565, 0.1025008, 0.1157148, 0.1421973, 0.2037373, 0.2652258, 0.5480935, 1.1994266", \
                        "0.0307058, 0.0353304, 0.0393317, 0.0472212, 0.0539516, 0.0608511, 0.0671896, 0.0731560, 0.0791513, 0.0923986, 0.1055738, 0.1319833, 0.1933900, 0.2547160, 0.5376711, 1.1890634", \
                        "0.0162833, 0.0211952, 0.0254398, 0.0338385, 0.0409896, 0.0482865, 0.0549250, 0.0612338, 0.0671951, 0.0805278, 0.0939159, 0.1202982, 0.1813934, 0.2426775, 0.5255417, 1.1769698", \
                        "-0.0160473, -0.0108319, -0.0061892, 0.0030616, 0.0109583, 0.0189895, 0.0266623, 0.0333564, 0.0396716, 0.0532139, 0.0665429, 0.0928613, 0.1538211, 0.2149356, 0.4978175, 1.1491285");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008267, 0.0011533, 0.0019069, 0.0026604, 0.0035295, 0.0043986, 0.0052677, 0.0061367, 0.0081414, 0.0101461, 0.0141555, 0.0234040, 0.0326524, 0.0753190, 0.1737374");
                    values ("0.0110782, 0.0139895, 0.0169467, 0.0238553, 0.0308564, 0.0389695, 0.0471454, 0.0553153, 0.0635078, 0.0824525, 0.1012748, 0.1390609, 0.2264384, 0.3136692, 0.7164006, 1.6448539", \
                        "0.0110668, 0.0139798, 0.0169267, 0.0238463, 0.0308467, 0.0389716, 0.0471299, 0.0553198, 0.0634945, 0.0823846, 0.1013544, 0.1390542, 0.2262235, 0.3137054, 0.7163790, 1.6433647", \
                        "0.0112553, 0.0141188, 0.0170221, 0.0238933, 0.0308728, 0.0389863, 0.0471321, 0.0552974, 0.0635622, 0.0823819, 0.1013677, 0.1390651, 0.2262311, 0.3134529, 0.7156692, 1.6448110", \
                        "0.0122290, 0.0149515, 0.0176738, 0.0244072, 0.0313096, 0.0392933, 0.0473938, 0.0555068, 0.0637195, 0.0824670, 0.1013351, 0.1390633, 0.2262339, 0.3136983, 0.7164509, 1.6422114", \
                        "0.0133000, 0.0158554, 0.0185000, 0.0249275, 0.0316348, 0.0395619, 0.0476314, 0.0557331, 0.0639171, 0.0826614, 0.1014921, 0.1393352, 0.2262622, 0.3133897, 0.7156940, 1.6448166", \
                        "0.0144087, 0.0168361, 0.0193487, 0.0255399, 0.0320449, 0.0398369, 0.0477935, 0.0558452, 0.0639498, 0.0827766, 0.1016066, 0.1393171, 0.2265870, 0.3138197, 0.7157024, 1.6450345", \
                        "0.0165226, 0.0188598, 0.0212482, 0.0269592, 0.0331240, 0.0405958, 0.0483292, 0.0562219, 0.0642556, 0.0828759, 0.1018306, 0.1394769, 0.2265664, 0.3139338, 0.7164204, 1.6433492", \
                        "0.0183461, 0.0207613, 0.0231113, 0.0285561, 0.0343923, 0.0415540, 0.0490371, 0.0567635, 0.0646282, 0.0830944, 0.1018572, 0.1394857, 0.2268460, 0.3137699, 0.7163944, 1.6449045", \
                        "0.0215120, 0.0242129, 0.0266301, 0.0319305, 0.0372829, 0.0439166, 0.0509360, 0.0582817, 0.0658183, 0.0838145, 0.1022270, 0.1397242, 0.2267681, 0.3139623, 0.7160147, 1.6449606", \
                        "0.0242199, 0.0271051, 0.0297052, 0.0351447, 0.0403282, 0.0465881, 0.0532141, 0.0601910, 0.0674445, 0.0848658, 0.1029374, 0.1399953, 0.2267725, 0.3143329, 0.7167552, 1.6451662", \
                        "0.0266597, 0.0297547, 0.0325355, 0.0382193, 0.0434561, 0.0494644, 0.0557863, 0.0624360, 0.0693973, 0.0862660, 0.1039280, 0.1405088, 0.2271093, 0.3141312, 0.7161588, 1.6438551", \
                        "0.0288200, 0.0321608, 0.0350225, 0.0410285, 0.0464376, 0.0523729, 0.0584814, 0.0648865, 0.0715569, 0.0879125, 0.1051507, 0.1411689, 0.2273369, 0.3143564, 0.7162596, 1.6438947", \
                        "0.0328679, 0.0364955, 0.0397128, 0.0462031, 0.0519316, 0.0580765, 0.0640740, 0.0701477, 0.0763119, 0.0917354, 0.1081993, 0.1430664, 0.2281434, 0.3148518, 0.7161902, 1.6444686");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008267, 0.0011533, 0.0019069, 0.0026604, 0.0035295, 0.0043986, 0.0052677, 0.0061367, 0.0081414, 0.0101461, 0.0141555, 0.0234040, 0.0326524, 0.0753190, 0.1737374");
                    values ("0.0989257, 0.1017843, 0.1044040, 0.1094705, 0.1138098, 0.1182444, 0.1222534, 0.1259544, 0.1294208, 0.1368043, 0.1435316, 0.1558136, 0.1810225, 0.2041263, 0.3037260, 0.5276348", \
                        "0.1019413, 0.1048517, 0.1073726, 0.1124162, 0.1167410, 0.1211639, 0.1251944, 0.1288914, 0.1323549, 0.1397045, 0.1464917, 0.1587770, 0.1839947, 0.2070676, 0.3066209, 0.5304963", \
                        "0.1090304, 0.1118970, 0.1144132, 0.1194200, 0.1237651, 0.1282319, 0.1322292, 0.1359223, 0.1393840, 0.1467298, 0.1534532, 0.1657338, 0.1909483, 0.2140214, 0.3135776, 0.5374550", \
                        "0.1234900, 0.1263236, 0.1288403, 0.1339239, 0.1382373, 0.1426481, 0.1466408, 0.1503305, 0.1537321, 0.1610719, 0.1678547, 0.1801363, 0.2053554, 0.2285190, 0.3281681, 0.5520473", \
                        "0.1382726, 0.1411814, 0.1436706, 0.1486636, 0.1529556, 0.1573554, 0.1613472, 0.1650382, 0.1685017, 0.1758569, 0.1825914, 0.1948899, 0.2201279, 0.2432969, 0.3428607, 0.5667311", \
                        "0.1522998, 0.1552471, 0.1577736, 0.1628314, 0.1671725, 0.1716130, 0.1756321, 0.1793464, 0.1828268, 0.1902136, 0.1969694, 0.2092978, 0.2345722, 0.2577585, 0.3573422, 0.5812196", \
                        "0.1783451, 0.1813167, 0.1840477, 0.1893113, 0.1938228, 0.1984336, 0.2025989, 0.2064427, 0.2102913, 0.2178928, 0.2248142, 0.2373800, 0.2629257, 0.2862072, 0.3857469, 0.6095848", \
                        "0.2019647, 0.2050013, 0.2079709, 0.2134383, 0.2181285, 0.2229183, 0.2272435, 0.2312289, 0.2349505, 0.2428019, 0.2499271, 0.2628027, 0.2889457, 0.3125190, 0.4124003, 0.6363760", \
                        "0.2460658, 0.2494128, 0.2523686, 0.2582736, 0.2632800, 0.2684182, 0.2730394, 0.2772826, 0.2812315, 0.2895214, 0.2970024, 0.3104366, 0.3372983, 0.3616023, 0.4626806, 0.6865991", \
                        "0.2860445, 0.2887602, 0.2927400, 0.2989659, 0.3043190, 0.3097484, 0.3146291, 0.3191043, 0.3232616, 0.3319636, 0.3397781, 0.3537259, 0.3815175, 0.4060753, 0.5078579, 0.7325596", \
                        "0.3242400, 0.3279555, 0.3312453, 0.3378132, 0.3434373, 0.3491480, 0.3542751, 0.3589753, 0.3633318, 0.3729540, 0.3810917, 0.3955392, 0.4238963, 0.4488869, 0.5509336, 0.7762637", \
                        "0.3595582, 0.3634175, 0.3680035, 0.3748284, 0.3806716, 0.3866077, 0.3919508, 0.3967863, 0.4013343, 0.4108006, 0.4192541, 0.4341798, 0.4632324, 0.4886384, 0.5917559, 0.8173260", \
                        "0.4285378, 0.4326256, 0.4362793, 0.4435596, 0.4498193, 0.4561941, 0.4619276, 0.4671783, 0.4720533, 0.4822052, 0.4912352, 0.5070794, 0.5374790, 0.5636876, 0.6681854, 0.8940210");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008267, 0.0011533, 0.0019069, 0.0026604, 0.0035295, 0.0043986, 0.0052677, 0.0061367, 0.0081414, 0.0101461, 0.0141555, 0.0234040, 0.0326524, 0.0753190, 0.1737374");
                    values ("0.0176794, 0.0194508, 0.0210656, 0.0243600, 0.0272962, 0.0303703, 0.0332937, 0.0360773, 0.0387676, 0.0447496, 0.0505449, 0.0618451, 0.0873731, 0.1128894, 0.2343606, 0.5250501", \
                        "0.0176749, 0.0194493, 0.0210611, 0.0243583, 0.0272912, 0.0303736, 0.0332936, 0.0360808, 0.0387694, 0.0447380, 0.0505469, 0.0618481, 0.0873745, 0.1128883, 0.2343556, 0.5250518", \
                        "0.0176754, 0.0194486, 0.0210613, 0.0243659, 0.0273014, 0.0303928, 0.0333041, 0.0360964, 0.0387747, 0.0447588, 0.0505513, 0.0618542, 0.0873772, 0.1128906, 0.2343577, 0.5250583", \
                        "0.0176714, 0.0194443, 0.0210680, 0.0243681, 0.0273113, 0.0304069, 0.0333189, 0.0361079, 0.0387981, 0.0447683, 0.0505755, 0.0618684, 0.0873856, 0.1128932, 0.2343585, 0.5250611", \
                        "0.0177060, 0.0195231, 0.0211194, 0.0244225, 0.0273848, 0.0304785, 0.0334040, 0.0361545, 0.0388495, 0.0448358, 0.0506331, 0.0619167, 0.0874130, 0.1129242, 0.2343643, 0.5250468", \
                        "0.0185127, 0.0202448, 0.0218237, 0.0250724, 0.0279425, 0.0310083, 0.0338931, 0.0365910, 0.0392400, 0.0451770, 0.0509293, 0.0621453, 0.0875695, 0.1130056, 0.2344033, 0.5250501", \
                        "0.0200580, 0.0218849, 0.0235040, 0.0269085, 0.0298724, 0.0329916, 0.0357878, 0.0384776, 0.0411713, 0.0470205, 0.0526455, 0.0636830, 0.0887385, 0.1138721, 0.2346463, 0.5250952", \
                        "0.0215647, 0.0233811, 0.0250612, 0.0284952, 0.0315313, 0.0346636, 0.0375867, 0.0403806, 0.0430619, 0.0489557, 0.0546434, 0.0656712, 0.0904971, 0.1155221, 0.2353162, 0.5251488", \
                        "0.0244468, 0.0263191, 0.0280607, 0.0316416, 0.0348100, 0.0380898, 0.0410935, 0.0438370, 0.0465643, 0.0524840, 0.0581761, 0.0691324, 0.0937529, 0.1184477, 0.2372692, 0.5256846", \
                        "0.0271655, 0.0290552, 0.0308077, 0.0344595, 0.0376986, 0.0410529, 0.0441965, 0.0470602, 0.0499235, 0.0558972, 0.0615704, 0.0724420, 0.0967024, 0.1210892, 0.2390981, 0.5264862", \
                        "0.0296510, 0.0315983, 0.0334013, 0.0371596, 0.0405187, 0.0440873, 0.0472751, 0.0500908, 0.0529041, 0.0590091, 0.0646798, 0.0755114, 0.0995689, 0.1236382, 0.2405013, 0.5272344", \
                        "0.0319546, 0.0339163, 0.0357728, 0.0396431, 0.0430868, 0.0466544, 0.0499075, 0.0529618, 0.0558172, 0.0619543, 0.0677444, 0.0784918, 0.1023311, 0.1261067, 0.2417772, 0.5279114", \
                        "0.0359297, 0.0379346, 0.0399567, 0.0440578, 0.0476666, 0.0514297, 0.0548465, 0.0580576, 0.0610568, 0.0674178, 0.0732578, 0.0840777, 0.1075945, 0.1308824, 0.2444778, 0.5291907");
                }
            }
        }
    }
}
