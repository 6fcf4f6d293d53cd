library ("amtis_lpflow__ff_n40C_1v95") {
    /* amtis liberty ff_n40C_1v95 from the fitted surfaces of sky130_fd_sc_hd__lpflow_clkinvkapwr_2 (training run efbdb68896aaf228) sky130_fd_sc_hd__lpflow_inputiso1p_1 (training run 1d6c34eaf3e4b8cc). Entries simulated at the corner, one row transient each: sky130_fd_sc_hd__lpflow_clkinvkapwr_2: 94 of 1026; rise_transition A to Y at 0.295743 ns, 0.0005 pF; rise_transition A to Y at 0.391487 ns, 0.0005 pF; rise_transition A to Y at 0.391487 ns, 0.0009286 pF; cell_rise A to Y at 0.578898 ns, 0.0005 pF; cell_fall A to Y at 0.578898 ns, 0.0005 pF; rise_transition A to Y at 0.578898 ns, 0.0005 pF; cell_rise A to Y at 0.578898 ns, 0.0009286 pF; cell_fall A to Y at 0.578898 ns, 0.0009286 pF; rise_transition A to Y at 0.578898 ns, 0.0009286 pF; cell_fall A to Y at 0.578898 ns, 0.0013572 pF; rise_transition A to Y at 0.578898 ns, 0.0013572 pF; cell_rise A to Y at 0.766309 ns, 0.0005 pF; cell_fall A to Y at 0.766309 ns, 0.0005 pF; rise_transition A to Y at 0.766309 ns, 0.0005 pF; fall_transition A to Y at 0.766309 ns, 0.0005 pF; cell_rise A to Y at 0.766309 ns, 0.0009286 pF; cell_fall A to Y at 0.766309 ns, 0.0009286 pF; rise_transition A to Y at 0.766309 ns, 0.0009286 pF; fall_transition A to Y at 0.766309 ns, 0.0009286 pF; cell_rise A to Y at 0.766309 ns, 0.0013572 pF; cell_fall A to Y at 0.766309 ns, 0.0013572 pF; rise_transition A to Y at 0.766309 ns, 0.0013572 pF; cell_fall A to Y at 0.766309 ns, 0.0025206 pF; rise_transition A to Y at 0.766309 ns, 0.0025206 pF; cell_rise A to Y at 0.949732 ns, 0.0005 pF; cell_fall A to Y at 0.949732 ns, 0.0005 pF; rise_transition A to Y at 0.949732 ns, 0.0005 pF; fall_transition A to Y at 0.949732 ns, 0.0005 pF; cell_rise A to Y at 0.949732 ns, 0.0009286 pF; cell_fall A to Y at 0.949732 ns, 0.0009286 pF; rise_transition A to Y at 0.949732 ns, 0.0009286 pF; cell_rise A to Y at 0.949732 ns, 0.0013572 pF; cell_fall A to Y at 0.949732 ns, 0.0013572 pF; rise_transition A to Y at 0.949732 ns, 0.0013572 pF; cell_fall A to Y at 0.949732 ns, 0.0025206 pF; rise_transition A to Y at 0.949732 ns, 0.0025206 pF; cell_fall A to Y at 0.949732 ns, 0.003684 pF; rise_transition A to Y at 0.949732 ns, 0.003684 pF; cell_rise A to Y at 1.13315 ns, 0.0005 pF; cell_fall A to Y at 1.13315 ns, 0.0005 pF; rise_transition A to Y at 1.13315 ns, 0.0005 pF; fall_transition A to Y at 1.13315 ns, 0.0005 pF; cell_rise A to Y at 1.13315 ns, 0.0009286 pF; cell_fall A to Y at 1.13315 ns, 0.0009286 pF; rise_transition A to Y at 1.13315 ns, 0.0009286 pF; cell_rise A to Y at 1.13315 ns, 0.0013572 pF; cell_fall A to Y at 1.13315 ns, 0.0013572 pF; rise_transition A to Y at 1.13315 ns, 0.0013572 pF; fall_transition A to Y at 1.13315 ns, 0.0013572 pF; cell_rise A to Y at 1.13315 ns, 0.0025206 pF; cell_fall A to Y at 1.13315 ns, 0.0025206 pF; rise_transition A to Y at 1.13315 ns, 0.0025206 pF; cell_fall A to Y at 1.13315 ns, 0.003684 pF; rise_transition A to Y at 1.13315 ns, 0.003684 pF; cell_fall A to Y at 1.13315 ns, 0.006842 pF; cell_rise A to Y at 1.31658 ns, 0.0005 pF; cell_fall A to Y at 1.31658 ns, 0.0005 pF; rise_transition A to Y at 1.31658 ns, 0.0005 pF; cell_rise A to Y at 1.31658 ns, 0.0009286 pF; cell_fall A to Y at 1.31658 ns, 0.0009286 pF; rise_transition A to Y at 1.31658 ns, 0.0009286 pF; cell_rise A to Y at 1.31658 ns, 0.0013572 pF; cell_fall A to Y at 1.31658 ns, 0.0013572 pF; rise_transition A to Y at 1.31658 ns, 0.0013572 pF; fall_transition A to Y at 1.31658 ns, 0.0013572 pF; cell_rise A to Y at 1.31658 ns, 0.0025206 pF; cell_fall A to Y at 1.31658 ns, 0.0025206 pF; rise_transition A to Y at 1.31658 ns, 0.0025206 pF; fall_transition A to Y at 1.31658 ns, 0.0025206 pF; cell_fall A to Y at 1.31658 ns, 0.003684 pF; rise_transition A to Y at 1.31658 ns, 0.003684 pF; cell_fall A to Y at 1.31658 ns, 0.006842 pF; rise_transition A to Y at 1.31658 ns, 0.006842 pF; cell_rise A to Y at 1.5 ns, 0.0005 pF; cell_fall A to Y at 1.5 ns, 0.0005 pF; rise_transition A to Y at 1.5 ns, 0.0005 pF; cell_rise A to Y at 1.5 ns, 0.0009286 pF; cell_fall A to Y at 1.5 ns, 0.0009286 pF; rise_transition A to Y at 1.5 ns, 0.0009286 pF; fall_transition A to Y at 1.5 ns, 0.0009286 pF; cell_rise A to Y at 1.5 ns, 0.0013572 pF; cell_fall A to Y at 1.5 ns, 0.0013572 pF; rise_transition A to Y at 1.5 ns, 0.0013572 pF; fall_transition A to Y at 1.5 ns, 0.0013572 pF; cell_rise A to Y at 1.5 ns, 0.0025206 pF; cell_fall A to Y at 1.5 ns, 0.0025206 pF; rise_transition A to Y at 1.5 ns, 0.0025206 pF; fall_transition A to Y at 1.5 ns, 0.0025206 pF; cell_rise A to Y at 1.5 ns, 0.003684 pF; cell_fall A to Y at 1.5 ns, 0.003684 pF; rise_transition A to Y at 1.5 ns, 0.003684 pF; cell_fall A to Y at 1.5 ns, 0.006842 pF; rise_transition A to Y at 1.5 ns, 0.006842 pF; cell_fall A to Y at 1.5 ns, 0.01 pF. sky130_fd_sc_hd__lpflow_inputiso1p_1: 0 of 1348. */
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
        index_1 ("0.0100000, 0.0211474, 0.0329344, 0.0447214, 0.0696478, 0.0945742, 0.1472871, 0.2000000, 0.2957434, 0.3914868, 0.5788981, 0.7663094, 0.9497321, 1.1331550, 1.3165770, 1.5000000");
        index_2 ("0.0005000, 0.0009286, 0.0013572, 0.0025206, 0.0036840, 0.0068420, 0.0100000, 0.0141585, 0.0183169, 0.0266338, 0.0487848, 0.0709357, 0.1299320, 0.1889283, 0.3460576, 0.5031869");
    }
    lu_table_template ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 0.9466494, 1.1311000, 1.5000000");
        index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0060465, 0.0073644, 0.0100000, 0.0179500, 0.0258999, 0.0670804, 0.1737374");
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
            max_capacitance : 0.4664241;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0211474, 0.0329344, 0.0447214, 0.0696478, 0.0945742, 0.1472871, 0.2000000, 0.2957434, 0.3914868, 0.5788981, 0.7663094, 0.9497321, 1.1331550, 1.3165770, 1.5000000");
                    index_2 ("0.0005000, 0.0009286, 0.0013572, 0.0025206, 0.0036840, 0.0068420, 0.0100000, 0.0141585, 0.0183169, 0.0266338, 0.0487848, 0.0709357, 0.1299320, 0.1889283, 0.3460576, 0.5031869");
                    values ("0.0105986, 0.0116903, 0.0127727, 0.0156395, 0.0184414, 0.0257770, 0.0329404, 0.0422609, 0.0515227, 0.0699653, 0.1189116, 0.1677824, 0.2978712, 0.4279389, 0.7742984, 1.1206532", \
                        "0.0145005, 0.0159393, 0.0171943, 0.0200358, 0.0227336, 0.0299838, 0.0371510, 0.0465042, 0.0557986, 0.0742915, 0.1233135, 0.1722244, 0.3023564, 0.4324195, 0.7788152, 1.1251681", \
                        "0.0172775, 0.0190670, 0.0206878, 0.0244065, 0.0275148, 0.0346773, 0.0417924, 0.0511256, 0.0604192, 0.0789292, 0.1279951, 0.1769300, 0.3070925, 0.4371739, 0.7835791, 1.1299421", \
                        "0.0196821, 0.0217436, 0.0236131, 0.0279136, 0.0315501, 0.0395676, 0.0465524, 0.0558405, 0.0651164, 0.0836187, 0.1326974, 0.1816513, 0.3118420, 0.4419348, 0.7883519, 1.1347056", \
                        "0.0240109, 0.0265695, 0.0288471, 0.0341962, 0.0386640, 0.0486337, 0.0567020, 0.0660958, 0.0752250, 0.0936673, 0.1427172, 0.1916813, 0.3218963, 0.4520189, 0.7984544, 1.1448375", \
                        "0.0277276, 0.0307068, 0.0333446, 0.0395052, 0.0447611, 0.0562516, 0.0656800, 0.0761745, 0.0856214, 0.1038469, 0.1528176, 0.2017645, 0.3319861, 0.4621064, 0.8085507, 1.1549489", \
                        "0.0346253, 0.0382217, 0.0414671, 0.0490942, 0.0555910, 0.0699606, 0.0815809, 0.0946158, 0.1058945, 0.1258089, 0.1743731, 0.2232289, 0.3533870, 0.4835064, 0.8299536, 1.1763556", \
                        "0.0408200, 0.0449066, 0.0486125, 0.0573744, 0.0648476, 0.0815092, 0.0951136, 0.1102262, 0.1234031, 0.1460285, 0.1961449, 0.2448569, 0.3748817, 0.5049710, 0.8513953, 1.1977916", \
                        "0.0512016, 0.0560230, 0.0604802, 0.0706380, 0.0795572, 0.0995789, 0.1160702, 0.1344888, 0.1504421, 0.1777883, 0.2356052, 0.2844742, 0.4141435, 0.5440924, 0.8904093, 1.2367520", \
                        "0.0611019, 0.0663819, 0.0710628, 0.0828729, 0.0926533, 0.1153916, 0.1341437, 0.1553308, 0.1737869, 0.2052965, 0.2715119, 0.3244303, 0.4536344, 0.5833875, 0.9295106, 1.2758064", \
                        "0.0787330, 0.0848071, 0.0908137, 0.1040561, 0.1159574, 0.1426951, 0.1651189, 0.1905033, 0.2129497, 0.2513792, 0.3312666, 0.3952893, 0.5321212, 0.6607263, 1.0063353, 1.3524245", \
                        "0.0959473, 0.1026313, 0.1087353, 0.1243334, 0.1370677, 0.1671880, 0.1925277, 0.2213786, 0.2467640, 0.2909127, 0.3830778, 0.4558197, 0.6088781, 0.7385608, 1.0834628, 1.4292572", \
                        "0.1123628, 0.1194885, 0.1260651, 0.1431965, 0.1569886, 0.1897754, 0.2172508, 0.2489567, 0.2769611, 0.3256085, 0.4284434, 0.5095984, 0.6785988, 0.8161054, 1.1592212, 1.5046586", \
                        "0.1285289, 0.1360054, 0.1429519, 0.1600998, 0.1759682, 0.2109035, 0.2412714, 0.2747154, 0.3050384, 0.3578228, 0.4695131, 0.5585997, 0.7433830, 0.8900280, 1.2352202, 1.5802553", \
                        "0.1445600, 0.1522570, 0.1595730, 0.1775262, 0.1947972, 0.2311595, 0.2631112, 0.2991894, 0.3315266, 0.3880456, 0.5084794, 0.6041918, 0.8029119, 0.9602085, 1.3114260, 1.6560488", \
                        "0.1604287, 0.1683742, 0.1759357, 0.1946446, 0.2113809, 0.2514925, 0.2844662, 0.3236200, 0.3567862, 0.4167153, 0.5448203, 0.6470880, 0.8589035, 1.0275667, 1.3878759, 1.7319300");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0211474, 0.0329344, 0.0447214, 0.0696478, 0.0945742, 0.1472871, 0.2000000, 0.2957434, 0.3914868, 0.5788981, 0.7663094, 0.9497321, 1.1331550, 1.3165770, 1.5000000");
                    index_2 ("0.0005000, 0.0009286, 0.0013572, 0.0025206, 0.0036840, 0.0068420, 0.0100000, 0.0141585, 0.0183169, 0.0266338, 0.0487848, 0.0709357, 0.1299320, 0.1889283, 0.3460576, 0.5031869");
                    values ("0.0054269, 0.0067332, 0.0080774, 0.0117379, 0.0154012, 0.0253327, 0.0352826, 0.0483461, 0.0614122, 0.0876167, 0.1571256, 0.2269609, 0.4125265, 0.5981016, 1.0921625, 1.5862295", \
                        "0.0082536, 0.0089626, 0.0098706, 0.0126551, 0.0158233, 0.0253369, 0.0353080, 0.0483466, 0.0614093, 0.0875520, 0.1571555, 0.2267823, 0.4121132, 0.5974540, 1.0911773, 1.5849610", \
                        "0.0104428, 0.0117797, 0.0128964, 0.0151563, 0.0177915, 0.0261859, 0.0354561, 0.0483193, 0.0614093, 0.0876397, 0.1571511, 0.2267909, 0.4124509, 0.5979687, 1.0910989, 1.5848874", \
                        "0.0121779, 0.0135813, 0.0149496, 0.0180717, 0.0204346, 0.0279021, 0.0365045, 0.0486792, 0.0614198, 0.0875433, 0.1572998, 0.2269679, 0.4124507, 0.5979381, 1.0910466, 1.5863293", \
                        "0.0155661, 0.0173214, 0.0188696, 0.0225418, 0.0259088, 0.0330282, 0.0403407, 0.0513032, 0.0630198, 0.0877973, 0.1572995, 0.2269666, 0.4121195, 0.5975366, 1.0921663, 1.5863935", \
                        "0.0185692, 0.0206351, 0.0223835, 0.0266810, 0.0302374, 0.0386215, 0.0455129, 0.0553017, 0.0660894, 0.0895205, 0.1570750, 0.2269887, 0.4124363, 0.5980294, 1.0921199, 1.5864220", \
                        "0.0242297, 0.0266959, 0.0289438, 0.0342408, 0.0388128, 0.0487094, 0.0570070, 0.0665264, 0.0757527, 0.0963222, 0.1590469, 0.2267057, 0.4124595, 0.5980691, 1.0921176, 1.5862787", \
                        "0.0293257, 0.0321767, 0.0348222, 0.0408335, 0.0460473, 0.0577384, 0.0671480, 0.0778287, 0.0873796, 0.1060794, 0.1641072, 0.2287368, 0.4125119, 0.5981021, 1.0921917, 1.5863241", \
                        "0.0375734, 0.0411904, 0.0441632, 0.0514844, 0.0577905, 0.0718086, 0.0833884, 0.0961711, 0.1071732, 0.1269447, 0.1785093, 0.2376049, 0.4126319, 0.5974996, 1.0910612, 1.5847187", \
                        "0.0456742, 0.0491456, 0.0529874, 0.0610596, 0.0683544, 0.0843371, 0.0976475, 0.1123741, 0.1251548, 0.1471329, 0.1974150, 0.2516729, 0.4176408, 0.5975092, 1.0921002, 1.5864199", \
                        "0.0610683, 0.0648018, 0.0684876, 0.0785154, 0.0867102, 0.1061202, 0.1219185, 0.1401055, 0.1553355, 0.1823666, 0.2383725, 0.2879225, 0.4374436, 0.6064473, 1.0911172, 1.5849737", \
                        "0.0761577, 0.0800429, 0.0838459, 0.0937473, 0.1039615, 0.1252391, 0.1438602, 0.1641146, 0.1821162, 0.2128927, 0.2770100, 0.3292017, 0.4670281, 0.6249403, 1.0921621, 1.5848656", \
                        "0.0908308, 0.0947708, 0.0986472, 0.1090217, 0.1188068, 0.1431718, 0.1633097, 0.1861326, 0.2057824, 0.2400028, 0.3119260, 0.3685872, 0.5022392, 0.6505245, 1.1004298, 1.5841850", \
                        "0.1055001, 0.1094640, 0.1133627, 0.1241446, 0.1342169, 0.1603401, 0.1813962, 0.2065322, 0.2281586, 0.2654696, 0.3440615, 0.4053306, 0.5409564, 0.6812180, 1.1140856, 1.5869976", \
                        "0.1201782, 0.1241101, 0.1280423, 0.1387704, 0.1493482, 0.1751065, 0.1992269, 0.2257903, 0.2490486, 0.2890503, 0.3735253, 0.4404807, 0.5818040, 0.7161291, 1.1326055, 1.5951817", \
                        "0.1350257, 0.1387615, 0.1426283, 0.1535532, 0.1643284, 0.1908905, 0.2165132, 0.2438188, 0.2688091, 0.3116956, 0.4015996, 0.4735106, 0.6216497, 0.7534653, 1.1539370, 1.6056959");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0211474, 0.0329344, 0.0447214, 0.0696478, 0.0945742, 0.1472871, 0.2000000, 0.2957434, 0.3914868, 0.5788981, 0.7663094, 0.9497321, 1.1331550, 1.3165770, 1.5000000");
                    index_2 ("0.0005000, 0.0009286, 0.0013572, 0.0025206, 0.0036840, 0.0068420, 0.0100000, 0.0141585, 0.0183169, 0.0266338, 0.0487848, 0.0709357, 0.1299320, 0.1889283, 0.3460576, 0.5031869");
                    values ("0.0093674, 0.0103002, 0.0112157, 0.0136114, 0.0159109, 0.0218925, 0.0276659, 0.0351472, 0.0425437, 0.0572943, 0.0964116, 0.1354610, 0.2393930, 0.3432966, 0.6200043, 0.8967014", \
                        "0.0113736, 0.0127031, 0.0139040, 0.0167079, 0.0190588, 0.0250537, 0.0308838, 0.0384322, 0.0459009, 0.0607161, 0.0998825, 0.1389661, 0.2429342, 0.3468531, 0.6235750, 0.9002779", \
                        "0.0124493, 0.0140701, 0.0155479, 0.0190374, 0.0220374, 0.0286315, 0.0344389, 0.0420210, 0.0495089, 0.0643623, 0.1035791, 0.1426900, 0.2466895, 0.3506202, 0.6273559, 0.9040638", \
                        "0.0130327, 0.0149126, 0.0166299, 0.0206732, 0.0241358, 0.0318773, 0.0381409, 0.0456768, 0.0531910, 0.0680596, 0.1073526, 0.1464278, 0.2504506, 0.3543928, 0.6311385, 0.9078517", \
                        "0.0133729, 0.0157379, 0.0178620, 0.0228776, 0.0271726, 0.0367800, 0.0446725, 0.0534691, 0.0611387, 0.0759527, 0.1153091, 0.1543790, 0.2584302, 0.3623855, 0.6391478, 0.9158676", \
                        "0.0130867, 0.0157823, 0.0182445, 0.0240928, 0.0290707, 0.0402264, 0.0493684, 0.0596740, 0.0686362, 0.0840502, 0.1232533, 0.1623867, 0.2664389, 0.3703982, 0.6471671, 0.9238896", \
                        "0.0113148, 0.0146993, 0.0177152, 0.0248869, 0.0310749, 0.0449264, 0.0562514, 0.0690235, 0.0801742, 0.0994187, 0.1404651, 0.1794933, 0.2834685, 0.3874092, 0.6641634, 0.9408809", \
                        "0.0089019, 0.0126935, 0.0161547, 0.0244297, 0.0314910, 0.0475344, 0.0607196, 0.0755056, 0.0884717, 0.1108231, 0.1575919, 0.1968095, 0.3006131, 0.4044986, 0.6812028, 0.9579036", \
                        "0.0030929, 0.0076602, 0.0118050, 0.0216765, 0.0301377, 0.0493555, 0.0652649, 0.0830624, 0.0988290, 0.1259170, 0.1827809, 0.2280487, 0.3320328, 0.4357349, 0.7122653, 0.9889004", \
                        "-0.0033938, 0.0017668, 0.0064559, 0.0176304, 0.0272471, 0.0489915, 0.0670934, 0.0876093, 0.1054172, 0.1365524, 0.2018538, 0.2539708, 0.3637790, 0.4672024, 0.7434568, 1.0199891", \
                        "-0.0171837, -0.0112175, -0.0057597, 0.0075251, 0.0189658, 0.0448454, 0.0663477, 0.0909066, 0.1124638, 0.1498194, 0.2289504, 0.2919944, 0.4237133, 0.5294305, 0.8048835, 1.0811088", \
                        "-0.0317581, -0.0250854, -0.0189677, -0.0043612, 0.0086369, 0.0379046, 0.0622853, 0.0900058, 0.1146169, 0.1572887, 0.2478889, 0.3200645, 0.4710217, 0.5904629, 0.8667636, 1.1425520", \
                        "-0.0464283, -0.0392359, -0.0326366, -0.0167087, -0.0028359, 0.0294218, 0.0562035, 0.0867337, 0.1136718, 0.1608706, 0.2608037, 0.3409423, 0.5090640, 0.6423124, 0.9277483, 1.2029912", \
                        "-0.0613680, -0.0537722, -0.0467502, -0.0297099, -0.0147995, 0.0193401, 0.0486894, 0.0816807, 0.1108720, 0.1619280, 0.2708807, 0.3582805, 0.5410127, 0.6861751, 0.9891262, 1.2637218", \
                        "-0.0764881, -0.0685708, -0.0611584, -0.0432043, -0.0274015, 0.0089262, 0.0401019, 0.0753264, 0.1065045, 0.1609446, 0.2776422, 0.3712030, 0.5683386, 0.7246619, 1.0492718, 1.3247312", \
                        "-0.0917471, -0.0835250, -0.0758585, -0.0570059, -0.0404050, -0.0021331, 0.0300643, 0.0679472, 0.1009575, 0.1585920, 0.2824439, 0.3821206, 0.5920111, 0.7587022, 1.1061222, 1.3860258");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0211474, 0.0329344, 0.0447214, 0.0696478, 0.0945742, 0.1472871, 0.2000000, 0.2957434, 0.3914868, 0.5788981, 0.7663094, 0.9497321, 1.1331550, 1.3165770, 1.5000000");
                    index_2 ("0.0005000, 0.0009286, 0.0013572, 0.0025206, 0.0036840, 0.0068420, 0.0100000, 0.0141585, 0.0183169, 0.0266338, 0.0487848, 0.0709357, 0.1299320, 0.1889283, 0.3460576, 0.5031869");
                    values ("0.0038923, 0.0047850, 0.0057504, 0.0084462, 0.0111480, 0.0184883, 0.0258303, 0.0354967, 0.0451595, 0.0644918, 0.1159877, 0.1674718, 0.3046145, 0.4417461, 0.8069834, 1.1722343", \
                        "0.0060039, 0.0069456, 0.0077579, 0.0097457, 0.0119444, 0.0186126, 0.0258312, 0.0354960, 0.0451611, 0.0644961, 0.1159853, 0.1674759, 0.3046103, 0.4417458, 0.8069933, 1.1722428", \
                        "0.0077802, 0.0089320, 0.0099838, 0.0124604, 0.0144750, 0.0201600, 0.0265776, 0.0356554, 0.0451679, 0.0644927, 0.1159906, 0.1674683, 0.3046166, 0.4417427, 0.8069879, 1.1722635", \
                        "0.0093932, 0.0107372, 0.0119467, 0.0147703, 0.0172200, 0.0226212, 0.0284382, 0.0367756, 0.0456804, 0.0645082, 0.1159871, 0.1674730, 0.3046074, 0.4417470, 0.8069747, 1.1722457", \
                        "0.0124282, 0.0141305, 0.0156378, 0.0191198, 0.0220866, 0.0286868, 0.0341168, 0.0412625, 0.0490958, 0.0661118, 0.1159885, 0.1674736, 0.3046094, 0.4417456, 0.8069666, 1.1722641", \
                        "0.0150407, 0.0170290, 0.0188246, 0.0228991, 0.0263727, 0.0339674, 0.0402240, 0.0473102, 0.0542980, 0.0697993, 0.1166698, 0.1674696, 0.3046201, 0.4417390, 0.8069793, 1.1722394", \
                        "0.0199788, 0.0224621, 0.0246671, 0.0297821, 0.0340846, 0.0435727, 0.0512820, 0.0599651, 0.0675813, 0.0813052, 0.1227511, 0.1694565, 0.3046179, 0.4417441, 0.8069784, 1.1722481", \
                        "0.0246214, 0.0273513, 0.0298538, 0.0357772, 0.0408398, 0.0519043, 0.0608647, 0.0708706, 0.0796859, 0.0948733, 0.1325361, 0.1758245, 0.3049143, 0.4417489, 0.8069713, 1.1722546", \
                        "0.0325129, 0.0356270, 0.0386317, 0.0455512, 0.0515615, 0.0649892, 0.0758471, 0.0880595, 0.0986789, 0.1169613, 0.1558425, 0.1936204, 0.3116380, 0.4424196, 0.8069817, 1.1722523", \
                        "0.0403362, 0.0436971, 0.0468396, 0.0545764, 0.0612588, 0.0764726, 0.0889984, 0.1029040, 0.1152113, 0.1361011, 0.1802678, 0.2167155, 0.3251556, 0.4483870, 0.8069872, 1.1722415", \
                        "0.0553019, 0.0590141, 0.0626203, 0.0712679, 0.0788937, 0.0965590, 0.1115969, 0.1285423, 0.1432403, 0.1688131, 0.2220776, 0.2649756, 0.3631618, 0.4740102, 0.8099105, 1.1722394", \
                        "0.0688540, 0.0727748, 0.0777634, 0.0871404, 0.0955603, 0.1150846, 0.1317248, 0.1510355, 0.1678282, 0.1969501, 0.2585550, 0.3072606, 0.4101575, 0.5106607, 0.8250648, 1.1738165", \
                        "0.0830619, 0.0874306, 0.0924437, 0.1022552, 0.1112168, 0.1322159, 0.1502782, 0.1714255, 0.1899568, 0.2224754, 0.2906229, 0.3445174, 0.4578362, 0.5540906, 0.8495815, 1.1830806", \
                        "0.0972186, 0.1014736, 0.1051343, 0.1171914, 0.1266347, 0.1485422, 0.1680196, 0.1904436, 0.2106529, 0.2456510, 0.3201570, 0.3793096, 0.5028513, 0.6016128, 0.8805097, 1.2011268", \
                        "0.1112323, 0.1154753, 0.1194189, 0.1298442, 0.1416184, 0.1650386, 0.1852464, 0.2088057, 0.2300658, 0.2678059, 0.3473505, 0.4115208, 0.5441374, 0.6495033, 0.9165811, 1.2253227", \
                        "0.1253326, 0.1298150, 0.1335510, 0.1441915, 0.1565149, 0.1809238, 0.2013688, 0.2266515, 0.2489929, 0.2888190, 0.3736115, 0.4418612, 0.5830726, 0.6962646, 0.9567631, 1.2539922");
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
            max_capacitance : 0.1584164;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 0.9466494, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0060465, 0.0073644, 0.0100000, 0.0179500, 0.0258999, 0.0670804, 0.1737374");
                    values ("0.0293033, 0.0315406, 0.0336889, 0.0380692, 0.0423392, 0.0511507, 0.0597802, 0.0687837, 0.0777116, 0.0954228, 0.1483775, 0.2010995, 0.4736066, 1.1789602", \
                        "0.0330353, 0.0352414, 0.0373623, 0.0417055, 0.0459095, 0.0546627, 0.0632716, 0.0722780, 0.0812190, 0.0989656, 0.1520033, 0.2047701, 0.4773517, 1.1827089", \
                        "0.0396848, 0.0418781, 0.0439825, 0.0482663, 0.0524420, 0.0610513, 0.0696152, 0.0786048, 0.0875451, 0.1053162, 0.1584642, 0.2113127, 0.4840384, 1.1894600", \
                        "0.0471075, 0.0493692, 0.0515028, 0.0558035, 0.0599687, 0.0685102, 0.0770342, 0.0860348, 0.0949654, 0.1127057, 0.1658687, 0.2187740, 0.4916781, 1.1972097", \
                        "0.0517589, 0.0543259, 0.0566232, 0.0610555, 0.0652604, 0.0738056, 0.0822317, 0.0911087, 0.0999867, 0.1177282, 0.1709456, 0.2238584, 0.4968628, 1.2025146", \
                        "0.0516416, 0.0544842, 0.0570411, 0.0617901, 0.0661074, 0.0747668, 0.0831520, 0.0919688, 0.1007778, 0.1184043, 0.1715527, 0.2245223, 0.4975718, 1.2032943", \
                        "0.0490687, 0.0521753, 0.0549400, 0.0600705, 0.0646000, 0.0733939, 0.0818261, 0.0906080, 0.0993746, 0.1169410, 0.1699554, 0.2228809, 0.4960100, 1.2017428", \
                        "0.0398645, 0.0433886, 0.0465068, 0.0522365, 0.0573306, 0.0666934, 0.0752536, 0.0840688, 0.0928104, 0.1102473, 0.1630495, 0.2158643, 0.4890219, 1.1947953", \
                        "0.0271663, 0.0310128, 0.0344522, 0.0407605, 0.0463609, 0.0564181, 0.0653207, 0.0742308, 0.0829654, 0.1003393, 0.1528830, 0.2057064, 0.4787302, 1.1845495", \
                        "0.0124723, 0.0165560, 0.0202538, 0.0272064, 0.0331087, 0.0438925, 0.0532263, 0.0623524, 0.0711555, 0.0885076, 0.1409233, 0.1936834, 0.4665505, 1.1724043", \
                        "-0.0037492, 0.0007122, 0.0046108, 0.0118863, 0.0182550, 0.0296390, 0.0393812, 0.0488166, 0.0577648, 0.0751728, 0.1274857, 0.1800074, 0.4529272, 1.1588051", \
                        "-0.0391522, -0.0344816, -0.0302543, -0.0223025, -0.0153720, -0.0027753, 0.0079764, 0.0181513, 0.0274944, 0.0452701, 0.0977037, 0.1500328, 0.4226419, 1.1283920");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 0.9466494, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0060465, 0.0073644, 0.0100000, 0.0179500, 0.0258999, 0.0670804, 0.1737374");
                    values ("0.0108948, 0.0133694, 0.0158781, 0.0212893, 0.0267487, 0.0384064, 0.0501966, 0.0625569, 0.0750512, 0.0999076, 0.1749334, 0.2497121, 0.6381536, 1.6431380", \
                        "0.0108958, 0.0133803, 0.0158897, 0.0212939, 0.0267643, 0.0384055, 0.0501627, 0.0625717, 0.0750492, 0.0999222, 0.1749223, 0.2497228, 0.6381392, 1.6432594", \
                        "0.0113779, 0.0137759, 0.0162206, 0.0215131, 0.0269030, 0.0384705, 0.0501510, 0.0625733, 0.0749912, 0.0999186, 0.1747690, 0.2496995, 0.6380963, 1.6446844", \
                        "0.0127267, 0.0149497, 0.0172563, 0.0223118, 0.0275546, 0.0389568, 0.0505900, 0.0628495, 0.0752063, 0.1000600, 0.1749631, 0.2499423, 0.6386070, 1.6432811", \
                        "0.0154100, 0.0174364, 0.0194757, 0.0240240, 0.0288507, 0.0396806, 0.0509671, 0.0631510, 0.0754703, 0.1002551, 0.1750744, 0.2501167, 0.6379780, 1.6449129", \
                        "0.0177619, 0.0198131, 0.0218064, 0.0260239, 0.0305085, 0.0407290, 0.0516419, 0.0635814, 0.0757101, 0.1003732, 0.1753584, 0.2500888, 0.6381128, 1.6434720", \
                        "0.0198115, 0.0219961, 0.0239428, 0.0280802, 0.0323349, 0.0420329, 0.0525369, 0.0641748, 0.0761303, 0.1005638, 0.1752658, 0.2504035, 0.6388421, 1.6436621", \
                        "0.0232325, 0.0255529, 0.0278332, 0.0320122, 0.0360493, 0.0450424, 0.0548232, 0.0658576, 0.0773452, 0.1011692, 0.1753170, 0.2503104, 0.6383243, 1.6449952", \
                        "0.0261123, 0.0287894, 0.0311157, 0.0356462, 0.0397182, 0.0483129, 0.0575375, 0.0680198, 0.0790497, 0.1022143, 0.1756875, 0.2504480, 0.6385588, 1.6435951", \
                        "0.0287451, 0.0314790, 0.0340949, 0.0387723, 0.0431495, 0.0517039, 0.0604282, 0.0704368, 0.0810597, 0.1035558, 0.1761277, 0.2506971, 0.6386042, 1.6450241", \
                        "0.0310335, 0.0340187, 0.0367645, 0.0417437, 0.0462987, 0.0549572, 0.0634863, 0.0730636, 0.0833307, 0.1051873, 0.1767327, 0.2509636, 0.6387784, 1.6453566", \
                        "0.0353466, 0.0386242, 0.0415618, 0.0471693, 0.0520172, 0.0611883, 0.0696577, 0.0788523, 0.0884007, 0.1090481, 0.1782849, 0.2518172, 0.6386965, 1.6429513");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 0.9466494, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0060465, 0.0073644, 0.0100000, 0.0179500, 0.0258999, 0.0670804, 0.1737374");
                    values ("0.0906544, 0.0931195, 0.0954476, 0.0995805, 0.1031959, 0.1097758, 0.1154532, 0.1208344, 0.1257788, 0.1347920, 0.1583707, 0.1792559, 0.2765694, 0.5194114", \
                        "0.0932672, 0.0957132, 0.0979125, 0.1021027, 0.1057044, 0.1122669, 0.1179314, 0.1233041, 0.1282431, 0.1372507, 0.1607188, 0.1815894, 0.2790233, 0.5218287", \
                        "0.1019083, 0.1043498, 0.1065506, 0.1106886, 0.1142809, 0.1208261, 0.1264765, 0.1318389, 0.1367713, 0.1458178, 0.1692843, 0.1901583, 0.2876112, 0.5303809", \
                        "0.1233029, 0.1257394, 0.1279348, 0.1320008, 0.1356437, 0.1421713, 0.1478102, 0.1531657, 0.1580939, 0.1670916, 0.1905626, 0.2114439, 0.3089170, 0.5517754", \
                        "0.1626343, 0.1651272, 0.1672950, 0.1714551, 0.1751470, 0.1817443, 0.1874269, 0.1928164, 0.1977720, 0.2068124, 0.2303638, 0.2512899, 0.3486925, 0.5917449", \
                        "0.1958345, 0.1986308, 0.2010193, 0.2054465, 0.2093093, 0.2162789, 0.2222912, 0.2279104, 0.2330542, 0.2423891, 0.2664672, 0.2876084, 0.3852902, 0.6281629", \
                        "0.2243321, 0.2271190, 0.2297011, 0.2346238, 0.2387605, 0.2462878, 0.2525596, 0.2584046, 0.2637066, 0.2732590, 0.2979805, 0.3195177, 0.4178838, 0.6604794", \
                        "0.2732582, 0.2763903, 0.2791915, 0.2846412, 0.2891882, 0.2973615, 0.3041786, 0.3105618, 0.3162905, 0.3264410, 0.3518319, 0.3737739, 0.4735329, 0.7166483", \
                        "0.3168237, 0.3201421, 0.3231607, 0.3280497, 0.3329242, 0.3423759, 0.3497776, 0.3566251, 0.3627463, 0.3734980, 0.3997587, 0.4220747, 0.5223521, 0.7663623", \
                        "0.3555265, 0.3590050, 0.3621313, 0.3679847, 0.3730833, 0.3823410, 0.3901733, 0.3981999, 0.4046765, 0.4160177, 0.4432723, 0.4660193, 0.5665819, 0.8116416", \
                        "0.3928957, 0.3965030, 0.3997444, 0.4058214, 0.4111245, 0.4207508, 0.4289128, 0.4364898, 0.4432732, 0.4551492, 0.4834177, 0.5066208, 0.6083570, 0.8526751", \
                        "0.4640849, 0.4678574, 0.4712930, 0.4777048, 0.4831043, 0.4933440, 0.5020508, 0.5101490, 0.5174134, 0.5301438, 0.5602412, 0.5843615, 0.6866566, 0.9313151");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 0.9466494, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0060465, 0.0073644, 0.0100000, 0.0179500, 0.0258999, 0.0670804, 0.1737374");
                    values ("0.0176726, 0.0191966, 0.0206051, 0.0232760, 0.0256736, 0.0302327, 0.0343777, 0.0384943, 0.0424546, 0.0501334, 0.0723578, 0.0942308, 0.2104933, 0.5250473", \
                        "0.0176754, 0.0192027, 0.0206060, 0.0232767, 0.0256772, 0.0302257, 0.0343729, 0.0384954, 0.0424583, 0.0501376, 0.0723584, 0.0942363, 0.2104876, 0.5250513", \
                        "0.0176744, 0.0191955, 0.0206102, 0.0232691, 0.0256799, 0.0302297, 0.0343893, 0.0385084, 0.0424698, 0.0501461, 0.0723640, 0.0942404, 0.2105002, 0.5250669", \
                        "0.0176823, 0.0192035, 0.0206164, 0.0232929, 0.0257079, 0.0302740, 0.0344279, 0.0385525, 0.0425141, 0.0501862, 0.0723903, 0.0942529, 0.2104991, 0.5250580", \
                        "0.0190119, 0.0204697, 0.0218291, 0.0244192, 0.0267490, 0.0311690, 0.0352278, 0.0392411, 0.0431487, 0.0507210, 0.0727280, 0.0945007, 0.2105734, 0.5250777", \
                        "0.0219556, 0.0234409, 0.0248158, 0.0274169, 0.0297994, 0.0341878, 0.0381023, 0.0419835, 0.0457299, 0.0531235, 0.0745759, 0.0959653, 0.2109946, 0.5251182", \
                        "0.0245986, 0.0261068, 0.0275995, 0.0303099, 0.0326213, 0.0370280, 0.0409141, 0.0447296, 0.0483963, 0.0555890, 0.0769101, 0.0981706, 0.2121404, 0.5251937", \
                        "0.0290185, 0.0305882, 0.0321093, 0.0349758, 0.0375693, 0.0422013, 0.0461728, 0.0499532, 0.0534610, 0.0602416, 0.0804352, 0.1011870, 0.2146665, 0.5260000", \
                        "0.0325460, 0.0342231, 0.0357969, 0.0388190, 0.0415122, 0.0463844, 0.0504760, 0.0543503, 0.0580219, 0.0646940, 0.0841133, 0.1041395, 0.2165271, 0.5272657", \
                        "0.0354444, 0.0371230, 0.0387352, 0.0419642, 0.0447685, 0.0499146, 0.0542665, 0.0582771, 0.0620089, 0.0685509, 0.0876014, 0.1069882, 0.2176099, 0.5282655", \
                        "0.0379932, 0.0396942, 0.0414024, 0.0445761, 0.0475022, 0.0529500, 0.0574995, 0.0616924, 0.0654414, 0.0721514, 0.0908884, 0.1098250, 0.2186839, 0.5295163", \
                        "0.0424833, 0.0441980, 0.0459063, 0.0492669, 0.0523799, 0.0580064, 0.0628795, 0.0674803, 0.0715002, 0.0785940, 0.0970452, 0.1152589, 0.2210058, 0.5303182");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 0.9466494, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0060465, 0.0073644, 0.0100000, 0.0179500, 0.0258999, 0.0670804, 0.1737374");
                    values ("0.0312047, 0.0334259, 0.0355703, 0.0399501, 0.0441550, 0.0529455, 0.0615923, 0.0706012, 0.0795374, 0.0972750, 0.1503034, 0.2030759, 0.4757036, 1.1811165", \
                        "0.0349546, 0.0371642, 0.0392916, 0.0436367, 0.0478158, 0.0565748, 0.0651696, 0.0741669, 0.0831048, 0.1008547, 0.1539294, 0.2067342, 0.4794123, 1.1848598", \
                        "0.0423077, 0.0444956, 0.0465886, 0.0508671, 0.0550417, 0.0636476, 0.0721988, 0.0811786, 0.0901093, 0.1078708, 0.1610248, 0.2138938, 0.4867084, 1.1922172", \
                        "0.0512787, 0.0535214, 0.0556454, 0.0599404, 0.0641001, 0.0727387, 0.0811674, 0.0901124, 0.0990559, 0.1167853, 0.1699408, 0.2228554, 0.4958199, 1.2014256", \
                        "0.0580510, 0.0605687, 0.0628178, 0.0672184, 0.0713817, 0.0799229, 0.0883524, 0.0972324, 0.1061009, 0.1238418, 0.1770387, 0.2299539, 0.5030064, 1.2087137", \
                        "0.0595790, 0.0623819, 0.0648519, 0.0695028, 0.0737859, 0.0823421, 0.0908004, 0.0996259, 0.1084421, 0.1260594, 0.1792045, 0.2321693, 0.5052621, 1.2110189", \
                        "0.0585636, 0.0615434, 0.0642237, 0.0691802, 0.0736437, 0.0823146, 0.0906760, 0.0995740, 0.1083528, 0.1259098, 0.1789377, 0.2318668, 0.5050215, 1.2108218", \
                        "0.0518844, 0.0552616, 0.0582666, 0.0637901, 0.0686952, 0.0778093, 0.0863324, 0.0950821, 0.1037874, 0.1212961, 0.1742209, 0.2271182, 0.5003143, 1.2061305", \
                        "0.0415790, 0.0452690, 0.0485556, 0.0546814, 0.0599527, 0.0696458, 0.0783612, 0.0871948, 0.0958801, 0.1133517, 0.1661183, 0.2188608, 0.4920714, 1.1979571", \
                        "0.0291540, 0.0331808, 0.0367051, 0.0432125, 0.0488627, 0.0591561, 0.0681539, 0.0772766, 0.0860166, 0.1033460, 0.1560184, 0.2086241, 0.4817931, 1.1876940", \
                        "0.0151313, 0.0193951, 0.0231250, 0.0300299, 0.0360189, 0.0468928, 0.0563400, 0.0656166, 0.0744400, 0.0919990, 0.1443790, 0.1969333, 0.4700124, 1.1759647", \
                        "-0.0160455, -0.0115698, -0.0075193, 0.0000575, 0.0066419, 0.0185767, 0.0292584, 0.0390300, 0.0481802, 0.0655831, 0.1178316, 0.1703061, 0.4432782, 1.1491315");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 0.9466494, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0060465, 0.0073644, 0.0100000, 0.0179500, 0.0258999, 0.0670804, 0.1737374");
                    values ("0.0110853, 0.0135645, 0.0160671, 0.0214386, 0.0268913, 0.0385280, 0.0502598, 0.0626593, 0.0751246, 0.0999000, 0.1749651, 0.2497730, 0.6382067, 1.6433079", \
                        "0.0110726, 0.0135484, 0.0160620, 0.0214461, 0.0268944, 0.0385324, 0.0502329, 0.0627108, 0.0751301, 0.0999905, 0.1749800, 0.2497510, 0.6378501, 1.6431196", \
                        "0.0113673, 0.0137945, 0.0162502, 0.0215691, 0.0269747, 0.0385491, 0.0502682, 0.0626622, 0.0751289, 0.0998967, 0.1747957, 0.2497794, 0.6381879, 1.6450711", \
                        "0.0125842, 0.0148264, 0.0170904, 0.0222634, 0.0275305, 0.0390321, 0.0505373, 0.0628736, 0.0753236, 0.1000186, 0.1750138, 0.2499912, 0.6381234, 1.6435407", \
                        "0.0149424, 0.0170058, 0.0190599, 0.0237113, 0.0286209, 0.0395628, 0.0509409, 0.0631642, 0.0755219, 0.1003679, 0.1750935, 0.2499743, 0.6380334, 1.6450320", \
                        "0.0170523, 0.0190900, 0.0210580, 0.0254207, 0.0299980, 0.0404242, 0.0514822, 0.0634961, 0.0756824, 0.1003446, 0.1752067, 0.2503690, 0.6382580, 1.6449164", \
                        "0.0188824, 0.0209810, 0.0229927, 0.0271926, 0.0315608, 0.0414856, 0.0521815, 0.0639601, 0.0759987, 0.1005387, 0.1753067, 0.2504163, 0.6388913, 1.6448757", \
                        "0.0219388, 0.0243164, 0.0264192, 0.0305872, 0.0347292, 0.0439581, 0.0540052, 0.0652616, 0.0769418, 0.1009827, 0.1753386, 0.2501923, 0.6384904, 1.6450550", \
                        "0.0246049, 0.0271233, 0.0293729, 0.0337681, 0.0378757, 0.0466699, 0.0561896, 0.0669613, 0.0782482, 0.1017470, 0.1755438, 0.2504608, 0.6385660, 1.6450792", \
                        "0.0269116, 0.0295953, 0.0320441, 0.0366659, 0.0408315, 0.0494692, 0.0585603, 0.0688985, 0.0798138, 0.1027531, 0.1758520, 0.2506209, 0.6386010, 1.6437072", \
                        "0.0289849, 0.0318888, 0.0344504, 0.0392674, 0.0437163, 0.0523112, 0.0610612, 0.0710251, 0.0815956, 0.1039829, 0.1763660, 0.2507198, 0.6384138, 1.6450539", \
                        "0.0327300, 0.0358890, 0.0387619, 0.0440808, 0.0487670, 0.0577699, 0.0663619, 0.0756505, 0.0856191, 0.1069658, 0.1774615, 0.2514424, 0.6386259, 1.6444902");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 0.9466494, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0060465, 0.0073644, 0.0100000, 0.0179500, 0.0258999, 0.0670804, 0.1737374");
                    values ("0.0989258, 0.1013880, 0.1036879, 0.1078218, 0.1114360, 0.1180162, 0.1236908, 0.1290986, 0.1340433, 0.1430581, 0.1665344, 0.1874868, 0.2847892, 0.5276337", \
                        "0.1022935, 0.1048081, 0.1070058, 0.1111192, 0.1147204, 0.1212810, 0.1269737, 0.1323477, 0.1372879, 0.1463604, 0.1698431, 0.1907241, 0.2880875, 0.5308382", \
                        "0.1105725, 0.1130123, 0.1152135, 0.1193190, 0.1229139, 0.1295158, 0.1351729, 0.1405427, 0.1454803, 0.1544877, 0.1779637, 0.1988433, 0.2962107, 0.5389609", \
                        "0.1282639, 0.1307065, 0.1329002, 0.1370042, 0.1405886, 0.1471821, 0.1528402, 0.1581815, 0.1631255, 0.1721100, 0.1955922, 0.2164779, 0.3139609, 0.5567725", \
                        "0.1587108, 0.1611902, 0.1634129, 0.1677868, 0.1714237, 0.1780538, 0.1837813, 0.1892102, 0.1940646, 0.2031552, 0.2268840, 0.2478247, 0.3453491, 0.5881021", \
                        "0.1850863, 0.1876720, 0.1899954, 0.1943396, 0.1981462, 0.2051710, 0.2111329, 0.2167702, 0.2219322, 0.2312928, 0.2556762, 0.2768589, 0.3743804, 0.6171613", \
                        "0.2092107, 0.2118311, 0.2141927, 0.2189608, 0.2229071, 0.2300878, 0.2362705, 0.2421097, 0.2474467, 0.2570952, 0.2817621, 0.3032796, 0.4017201, 0.6445384", \
                        "0.2524587, 0.2553675, 0.2579835, 0.2628468, 0.2670987, 0.2747977, 0.2813916, 0.2875869, 0.2932215, 0.3033532, 0.3289840, 0.3510997, 0.4508790, 0.6940001", \
                        "0.2919770, 0.2950440, 0.2978122, 0.3029519, 0.3074483, 0.3155825, 0.3225387, 0.3290595, 0.3349737, 0.3455597, 0.3722419, 0.3948930, 0.4954745, 0.7394209", \
                        "0.3284379, 0.3316599, 0.3345508, 0.3399393, 0.3446405, 0.3531786, 0.3604679, 0.3672912, 0.3734662, 0.3850103, 0.4123634, 0.4355088, 0.5369742, 0.7810211", \
                        "0.3622469, 0.3655650, 0.3697445, 0.3753247, 0.3802033, 0.3890693, 0.3966414, 0.4037310, 0.4101437, 0.4215555, 0.4496711, 0.4732880, 0.5756141, 0.8203549", \
                        "0.4285375, 0.4320555, 0.4352500, 0.4411967, 0.4463973, 0.4558684, 0.4639721, 0.4715645, 0.4784259, 0.4906070, 0.5203080, 0.5448383, 0.6489100, 0.8940358");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 0.9466494, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0060465, 0.0073644, 0.0100000, 0.0179500, 0.0258999, 0.0670804, 0.1737374");
                    values ("0.0176738, 0.0191988, 0.0206120, 0.0232808, 0.0256824, 0.0302140, 0.0343770, 0.0384908, 0.0424504, 0.0501276, 0.0723527, 0.0942312, 0.2104875, 0.5250508", \
                        "0.0176799, 0.0192028, 0.0206065, 0.0232776, 0.0256801, 0.0302248, 0.0343733, 0.0384931, 0.0424530, 0.0501313, 0.0723551, 0.0942348, 0.2104898, 0.5250588", \
                        "0.0176759, 0.0192000, 0.0206031, 0.0232792, 0.0256754, 0.0302250, 0.0343737, 0.0384996, 0.0424605, 0.0501373, 0.0723551, 0.0942365, 0.2104953, 0.5250630", \
                        "0.0176703, 0.0192050, 0.0206086, 0.0232873, 0.0257005, 0.0302422, 0.0344136, 0.0385377, 0.0424941, 0.0501690, 0.0723766, 0.0942459, 0.2105015, 0.5250678", \
                        "0.0188445, 0.0203743, 0.0217844, 0.0244608, 0.0267985, 0.0313007, 0.0353772, 0.0393712, 0.0432793, 0.0508184, 0.0727897, 0.0945532, 0.2105861, 0.5250691", \
                        "0.0204931, 0.0220341, 0.0234570, 0.0261914, 0.0286397, 0.0332663, 0.0373552, 0.0414476, 0.0453502, 0.0528172, 0.0744702, 0.0959795, 0.2110261, 0.5251101", \
                        "0.0220140, 0.0235674, 0.0250224, 0.0278018, 0.0303114, 0.0349968, 0.0392471, 0.0433434, 0.0472697, 0.0548070, 0.0764684, 0.0977329, 0.2120235, 0.5251988", \
                        "0.0249061, 0.0264864, 0.0280217, 0.0308870, 0.0335380, 0.0384020, 0.0427053, 0.0468031, 0.0507825, 0.0582826, 0.0797487, 0.1008199, 0.2141280, 0.5258203", \
                        "0.0275335, 0.0291773, 0.0307181, 0.0336890, 0.0363585, 0.0413296, 0.0457339, 0.0499960, 0.0541194, 0.0616584, 0.0828770, 0.1036818, 0.2157579, 0.5266091", \
                        "0.0299403, 0.0315999, 0.0331664, 0.0361976, 0.0389816, 0.0441913, 0.0487543, 0.0531062, 0.0569883, 0.0646263, 0.0857817, 0.1063446, 0.2174407, 0.5273253", \
                        "0.0320994, 0.0338172, 0.0354106, 0.0385323, 0.0413637, 0.0466339, 0.0512735, 0.0557147, 0.0598482, 0.0675560, 0.0885654, 0.1089170, 0.2188536, 0.5279525", \
                        "0.0359215, 0.0376486, 0.0394110, 0.0427365, 0.0457247, 0.0512343, 0.0561238, 0.0607703, 0.0650314, 0.0728534, 0.0938510, 0.1138611, 0.2217730, 0.5292072");
                }
            }
        }
    }
}
