library ("amtis_lpflow__ss_100C_1v60") {
    /* amtis liberty ss_100C_1v60 from the fitted surfaces of sky130_fd_sc_hd__lpflow_clkinvkapwr_2 (training run efbdb68896aaf228) sky130_fd_sc_hd__lpflow_inputiso1p_1 (training run 1d6c34eaf3e4b8cc). Entries simulated at the corner, one row transient each: sky130_fd_sc_hd__lpflow_clkinvkapwr_2: 72 of 782; rise_transition A to Y at 0.0696478 ns, 0.0005 pF; rise_transition A to Y at 0.0696478 ns, 0.0009286 pF; rise_transition A to Y at 0.0696478 ns, 0.0013572 pF; rise_transition A to Y at 0.0945742 ns, 0.0005 pF; rise_transition A to Y at 0.0945742 ns, 0.0009286 pF; rise_transition A to Y at 0.0945742 ns, 0.0013572 pF; rise_transition A to Y at 0.0945742 ns, 0.0025206 pF; rise_transition A to Y at 0.147287 ns, 0.0005 pF; rise_transition A to Y at 0.147287 ns, 0.0009286 pF; rise_transition A to Y at 0.147287 ns, 0.0013572 pF; rise_transition A to Y at 0.147287 ns, 0.0025206 pF; rise_transition A to Y at 0.147287 ns, 0.003684 pF; rise_transition A to Y at 0.2 ns, 0.0005 pF; rise_transition A to Y at 0.2 ns, 0.0009286 pF; rise_transition A to Y at 0.2 ns, 0.0013572 pF; rise_transition A to Y at 0.2 ns, 0.0025206 pF; rise_transition A to Y at 0.2 ns, 0.003684 pF; rise_transition A to Y at 0.295743 ns, 0.0009286 pF; rise_transition A to Y at 0.295743 ns, 0.0013572 pF; rise_transition A to Y at 0.295743 ns, 0.0025206 pF; rise_transition A to Y at 0.295743 ns, 0.003684 pF; rise_transition A to Y at 0.295743 ns, 0.006842 pF; rise_transition A to Y at 0.391487 ns, 0.0025206 pF; rise_transition A to Y at 0.391487 ns, 0.003684 pF; rise_transition A to Y at 0.391487 ns, 0.006842 pF; rise_transition A to Y at 0.391487 ns, 0.01 pF; rise_transition A to Y at 0.578898 ns, 0.0005 pF; rise_transition A to Y at 0.578898 ns, 0.0009286 pF; rise_transition A to Y at 0.578898 ns, 0.003684 pF; rise_transition A to Y at 0.578898 ns, 0.006842 pF; rise_transition A to Y at 0.578898 ns, 0.01 pF; rise_transition A to Y at 0.578898 ns, 0.0173294 pF; rise_transition A to Y at 0.766309 ns, 0.0005 pF; rise_transition A to Y at 0.766309 ns, 0.0009286 pF; rise_transition A to Y at 0.766309 ns, 0.0013572 pF; rise_transition A to Y at 0.766309 ns, 0.006842 pF; rise_transition A to Y at 0.766309 ns, 0.01 pF; rise_transition A to Y at 0.766309 ns, 0.0173294 pF; rise_transition A to Y at 0.766309 ns, 0.0246587 pF; cell_rise A to Y at 1.13315 ns, 0.0005 pF; cell_fall A to Y at 1.13315 ns, 0.0005 pF; rise_transition A to Y at 1.13315 ns, 0.0005 pF; fall_transition A to Y at 1.13315 ns, 0.0005 pF; cell_rise A to Y at 1.13315 ns, 0.0009286 pF; cell_fall A to Y at 1.13315 ns, 0.0009286 pF; rise_transition A to Y at 1.13315 ns, 0.0009286 pF; cell_fall A to Y at 1.13315 ns, 0.0013572 pF; rise_transition A to Y at 1.13315 ns, 0.0013572 pF; rise_transition A to Y at 1.13315 ns, 0.0025206 pF; rise_transition A to Y at 1.13315 ns, 0.003684 pF; rise_transition A to Y at 1.13315 ns, 0.01 pF; rise_transition A to Y at 1.13315 ns, 0.0173294 pF; rise_transition A to Y at 1.13315 ns, 0.0246587 pF; rise_transition A to Y at 1.13315 ns, 0.0427321 pF; cell_rise A to Y at 1.5 ns, 0.0005 pF; cell_fall A to Y at 1.5 ns, 0.0005 pF; rise_transition A to Y at 1.5 ns, 0.0005 pF; fall_transition A to Y at 1.5 ns, 0.0005 pF; cell_rise A to Y at 1.5 ns, 0.0009286 pF; cell_fall A to Y at 1.5 ns, 0.0009286 pF; rise_transition A to Y at 1.5 ns, 0.0009286 pF; fall_transition A to Y at 1.5 ns, 0.0009286 pF; cell_rise A to Y at 1.5 ns, 0.0013572 pF; cell_fall A to Y at 1.5 ns, 0.0013572 pF; rise_transition A to Y at 1.5 ns, 0.0013572 pF; fall_transition A to Y at 1.5 ns, 0.0013572 pF; cell_fall A to Y at 1.5 ns, 0.0025206 pF; rise_transition A to Y at 1.5 ns, 0.0025206 pF; rise_transition A to Y at 1.5 ns, 0.003684 pF; rise_transition A to Y at 1.5 ns, 0.0173294 pF; rise_transition A to Y at 1.5 ns, 0.0246587 pF; rise_transition A to Y at 1.5 ns, 0.0427321 pF. sky130_fd_sc_hd__lpflow_inputiso1p_1: 28 of 1060; fall_transition A to X at 0.762199 ns, 0.0005 pF; fall_transition A to X at 0.762199 ns, 0.0007787 pF; fall_transition A to X at 0.762199 ns, 0.0010574 pF; rise_transition A to X at 1.1311 ns, 0.0005 pF; fall_transition A to X at 1.1311 ns, 0.0005 pF; fall_transition A to X at 1.1311 ns, 0.0007787 pF; fall_transition A to X at 1.1311 ns, 0.0010574 pF; fall_transition A to X at 1.1311 ns, 0.0016468 pF; fall_transition A to X at 1.1311 ns, 0.0022361 pF; fall_transition A to X at 1.1311 ns, 0.0034824 pF; rise_transition A to X at 1.5 ns, 0.0005 pF; fall_transition A to X at 1.5 ns, 0.0005 pF; rise_transition A to X at 1.5 ns, 0.0007787 pF; fall_transition A to X at 1.5 ns, 0.0007787 pF; rise_transition A to X at 1.5 ns, 0.0010574 pF; fall_transition A to X at 1.5 ns, 0.0010574 pF; fall_transition A to X at 1.5 ns, 0.0016468 pF; fall_transition A to X at 1.5 ns, 0.0022361 pF; fall_transition A to X at 1.5 ns, 0.0034824 pF; fall_transition A to X at 1.5 ns, 0.0047287 pF; fall_transition A to X at 1.5 ns, 0.0073644 pF; rise_transition SLEEP to X at 1.1311 ns, 0.0005 pF; fall_transition SLEEP to X at 1.1311 ns, 0.0005 pF; rise_transition SLEEP to X at 1.5 ns, 0.0005 pF; fall_transition SLEEP to X at 1.5 ns, 0.0005 pF; rise_transition SLEEP to X at 1.5 ns, 0.0007787 pF; fall_transition SLEEP to X at 1.5 ns, 0.0007787 pF; fall_transition SLEEP to X at 1.5 ns, 0.0010574 pF. */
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
    nom_voltage : 1.6000;
    nom_temperature : 100.0000;
    nom_process : 1.0000;
    operating_conditions ("ss_100C_1v60") {
        voltage : 1.6000;
        temperature : 100.0000;
        process : 1.0000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("KAPWR", 1.6000);
    voltage_map ("LOWLVPWR", 1.6000);
    voltage_map ("VGND", 0.0000);
    voltage_map ("VNB", 0.0000);
    voltage_map ("VPB", 1.6000);
    voltage_map ("VPWR", 1.6000);
    lu_table_template ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0211474, 0.0447214, 0.0696478, 0.0945742, 0.1472871, 0.2000000, 0.2957434, 0.3914868, 0.5788981, 0.7663094, 1.1331550, 1.5000000");
        index_2 ("0.0005000, 0.0009286, 0.0013572, 0.0025206, 0.0036840, 0.0068420, 0.0100000, 0.0173294, 0.0246587, 0.0427321, 0.0608054, 0.1053720, 0.1499385, 0.2598340, 0.3697295");
    }
    lu_table_template ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 1.1311000, 1.5000000");
        index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0073644, 0.0100000, 0.0240809, 0.0579891, 0.1396431");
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
            capacitance : 0.0043946;
            rise_capacitance : 0.0043937;
            fall_capacitance : 0.0043954;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 0.2598804;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0211474, 0.0447214, 0.0696478, 0.0945742, 0.1472871, 0.2000000, 0.2957434, 0.3914868, 0.5788981, 0.7663094, 1.1331550, 1.5000000");
                    index_2 ("0.0005000, 0.0009286, 0.0013572, 0.0025206, 0.0036840, 0.0068420, 0.0100000, 0.0173294, 0.0246587, 0.0427321, 0.0608054, 0.1053720, 0.1499385, 0.2598340, 0.3697295");
                    values ("0.0160784, 0.0177958, 0.0196528, 0.0240118, 0.0282108, 0.0392439, 0.0500759, 0.0750745, 0.0999946, 0.1613586, 0.2226928, 0.3738888, 0.5250638, 0.8978346, 1.2706029", \
                        "0.0214113, 0.0231266, 0.0248142, 0.0292155, 0.0332178, 0.0445089, 0.0554259, 0.0805119, 0.1054371, 0.1668446, 0.2281951, 0.3794127, 0.5305976, 0.9033820, 1.2760325", \
                        "0.0319541, 0.0342002, 0.0361667, 0.0406159, 0.0448663, 0.0560251, 0.0665192, 0.0920237, 0.1170451, 0.1784659, 0.2398511, 0.3910930, 0.5423038, 0.9151098, 1.2877734", \
                        "0.0403361, 0.0435260, 0.0461787, 0.0521404, 0.0570563, 0.0683060, 0.0792776, 0.1045562, 0.1286303, 0.1908712, 0.2522927, 0.4034601, 0.5546847, 0.9275017, 1.3001760", \
                        "0.0473457, 0.0509401, 0.0544514, 0.0619789, 0.0679168, 0.0807888, 0.0916488, 0.1168970, 0.1420327, 0.2032216, 0.2646616, 0.4158493, 0.5670782, 0.9399104, 1.3125791", \
                        "0.0600303, 0.0647823, 0.0690559, 0.0790606, 0.0875713, 0.1044201, 0.1175867, 0.1431626, 0.1682577, 0.2300219, 0.2892915, 0.4422359, 0.5932766, 0.9661333, 1.3388539", \
                        "0.0701625, 0.0764030, 0.0819433, 0.0935690, 0.1031712, 0.1249899, 0.1408533, 0.1698182, 0.1946197, 0.2563286, 0.3179667, 0.4684874, 0.6197927, 0.9923780, 1.3650991", \
                        "0.0857711, 0.0937297, 0.1007389, 0.1168395, 0.1291476, 0.1561440, 0.1776592, 0.2140015, 0.2426677, 0.3042516, 0.3658480, 0.5176445, 0.6675192, 1.0405072, 1.4127916", \
                        "0.0988578, 0.1084015, 0.1167680, 0.1356202, 0.1517042, 0.1831814, 0.2087725, 0.2533306, 0.2868929, 0.3521614, 0.4138234, 0.5655845, 0.7114080, 1.0882703, 1.4611494", \
                        "0.1208090, 0.1323168, 0.1430946, 0.1675520, 0.1874652, 0.2302892, 0.2615238, 0.3198540, 0.3633903, 0.4439910, 0.5075631, 0.6595443, 0.8112048, 1.1818657, 1.5546898", \
                        "0.1386273, 0.1531833, 0.1662145, 0.1943702, 0.2182485, 0.2681933, 0.3083074, 0.3745920, 0.4298584, 0.5263584, 0.6004835, 0.7537528, 0.9052279, 1.2790459, 1.6483334", \
                        "0.1625638, 0.1813874, 0.2022316, 0.2400173, 0.2687596, 0.3335193, 0.3833637, 0.4720916, 0.5375123, 0.6674236, 0.7618398, 0.9395435, 1.0896939, 1.4631320, 1.8368403", \
                        "0.1846298, 0.2067246, 0.2263462, 0.2766558, 0.3134736, 0.3885082, 0.4483290, 0.5541109, 0.6353053, 0.7855089, 0.9034781, 1.1122570, 1.2720389, 1.6473673, 2.0209310");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0211474, 0.0447214, 0.0696478, 0.0945742, 0.1472871, 0.2000000, 0.2957434, 0.3914868, 0.5788981, 0.7663094, 1.1331550, 1.5000000");
                    index_2 ("0.0005000, 0.0009286, 0.0013572, 0.0025206, 0.0036840, 0.0068420, 0.0100000, 0.0173294, 0.0246587, 0.0427321, 0.0608054, 0.1053720, 0.1499385, 0.2598340, 0.3697295");
                    values ("0.0087723, 0.0107951, 0.0128212, 0.0185212, 0.0240851, 0.0391704, 0.0542458, 0.0892205, 0.1242146, 0.2104805, 0.2966966, 0.5094359, 0.7221400, 1.2465793, 1.7711017", \
                        "0.0089487, 0.0108542, 0.0129624, 0.0184942, 0.0240905, 0.0391659, 0.0542527, 0.0892252, 0.1242175, 0.2104639, 0.2967111, 0.5094637, 0.7220696, 1.2467853, 1.7708816", \
                        "0.0130455, 0.0143368, 0.0157007, 0.0197955, 0.0246442, 0.0392323, 0.0542081, 0.0892283, 0.1242164, 0.2104737, 0.2966837, 0.5093538, 0.7222040, 1.2465412, 1.7710820", \
                        "0.0176595, 0.0195715, 0.0211567, 0.0243813, 0.0282449, 0.0404121, 0.0542807, 0.0891881, 0.1242208, 0.2104863, 0.2967158, 0.5093931, 0.7221407, 1.2466139, 1.7710457", \
                        "0.0215516, 0.0236201, 0.0254890, 0.0300181, 0.0331661, 0.0439875, 0.0562042, 0.0895908, 0.1241809, 0.2104844, 0.2967365, 0.5094271, 0.7221439, 1.2465584, 1.7709294", \
                        "0.0292284, 0.0319407, 0.0341359, 0.0395524, 0.0442560, 0.0540208, 0.0644296, 0.0923586, 0.1244187, 0.2103986, 0.2967567, 0.5093784, 0.7221987, 1.2464877, 1.7711503", \
                        "0.0365360, 0.0396279, 0.0424010, 0.0486611, 0.0540156, 0.0652273, 0.0749281, 0.1001463, 0.1285107, 0.2110846, 0.2966382, 0.5093958, 0.7221561, 1.2467530, 1.7712842", \
                        "0.0480588, 0.0525274, 0.0558557, 0.0636684, 0.0701794, 0.0843902, 0.0954971, 0.1179503, 0.1430431, 0.2145272, 0.2981419, 0.5093465, 0.7221469, 1.2465892, 1.7710991", \
                        "0.0588962, 0.0632225, 0.0676753, 0.0777343, 0.0852922, 0.1016042, 0.1148606, 0.1387068, 0.1610762, 0.2245763, 0.3008024, 0.5094461, 0.7221326, 1.2465694, 1.7712543", \
                        "0.0792598, 0.0853280, 0.0897717, 0.1009197, 0.1123295, 0.1326422, 0.1487091, 0.1787386, 0.2016539, 0.2579479, 0.3248219, 0.5146271, 0.7226795, 1.2466715, 1.7711985", \
                        "0.0968364, 0.1041859, 0.1109656, 0.1240348, 0.1348153, 0.1611742, 0.1799343, 0.2143851, 0.2423393, 0.2970545, 0.3550622, 0.5252275, 0.7267373, 1.2462990, 1.7710504", \
                        "0.1274507, 0.1373092, 0.1457866, 0.1652284, 0.1805655, 0.2085843, 0.2356489, 0.2783343, 0.3122235, 0.3790137, 0.4284766, 0.5798850, 0.7497656, 1.2502867, 1.7705549", \
                        "0.1543836, 0.1662197, 0.1770309, 0.2005739, 0.2194458, 0.2552929, 0.2811897, 0.3369774, 0.3764159, 0.4530471, 0.5121494, 0.6466986, 0.8059109, 1.2551077, 1.7728847");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0211474, 0.0447214, 0.0696478, 0.0945742, 0.1472871, 0.2000000, 0.2957434, 0.3914868, 0.5788981, 0.7663094, 1.1331550, 1.5000000");
                    index_2 ("0.0005000, 0.0009286, 0.0013572, 0.0025206, 0.0036840, 0.0068420, 0.0100000, 0.0173294, 0.0246587, 0.0427321, 0.0608054, 0.1053720, 0.1499385, 0.2598340, 0.3697295");
                    values ("0.0199512, 0.0223823, 0.0246492, 0.0304848, 0.0360046, 0.0502589, 0.0640955, 0.0957616, 0.1272104, 0.2045421, 0.2817816, 0.4721482, 0.6624756, 1.1317588, 1.6010285", \
                        "0.0237231, 0.0260109, 0.0282558, 0.0341351, 0.0397549, 0.0542862, 0.0683126, 0.1001977, 0.1317826, 0.2092405, 0.2865343, 0.4769576, 0.6673083, 1.1366155, 1.6058928", \
                        "0.0326384, 0.0352697, 0.0375911, 0.0432985, 0.0488169, 0.0634258, 0.0776128, 0.1097861, 0.1415194, 0.2192229, 0.2966167, 0.4871482, 0.6775447, 1.1468997, 1.6161970", \
                        "0.0398747, 0.0432132, 0.0462622, 0.0533558, 0.0592294, 0.0736475, 0.0878260, 0.1201156, 0.1519554, 0.2297776, 0.3073037, 0.4979347, 0.6883750, 1.1577765, 1.6270931", \
                        "0.0458843, 0.0498291, 0.0533994, 0.0617359, 0.0688726, 0.0842988, 0.0983198, 0.1305959, 0.1624890, 0.2404198, 0.3179535, 0.5087323, 0.6992128, 1.1686560, 1.6379920", \
                        "0.0561227, 0.0612833, 0.0657782, 0.0764339, 0.0854930, 0.1053632, 0.1210700, 0.1531485, 0.1851371, 0.2630596, 0.3406827, 0.5315007, 0.7221534, 1.1916768, 1.6610474", \
                        "0.0645725, 0.0706218, 0.0759499, 0.0886417, 0.0993127, 0.1228192, 0.1417165, 0.1763085, 0.2079919, 0.2858570, 0.3635160, 0.5544120, 0.7449812, 1.2147141, 1.6841137", \
                        "0.0767668, 0.0843654, 0.0909811, 0.1069283, 0.1202968, 0.1494478, 0.1728064, 0.2159784, 0.2501306, 0.3278687, 0.4052098, 0.5961444, 0.7867609, 1.2565904, 1.7260341", \
                        "0.0865063, 0.0954952, 0.1036372, 0.1220490, 0.1377763, 0.1720337, 0.1993464, 0.2498520, 0.2899081, 0.3698380, 0.4475300, 0.6380158, 0.8286349, 1.2982556, 1.7679835", \
                        "0.1010498, 0.1125105, 0.1227706, 0.1459030, 0.1658634, 0.2088571, 0.2430545, 0.3056807, 0.3554548, 0.4519655, 0.5302730, 0.7209076, 0.9108403, 1.3804088, 1.8498024", \
                        "0.1122032, 0.1257151, 0.1379415, 0.1659934, 0.1885570, 0.2394347, 0.2796660, 0.3530407, 0.4114465, 0.5247118, 0.6131585, 0.8037560, 0.9941269, 1.4627341, 1.9320780", \
                        "0.1260197, 0.1430321, 0.1584104, 0.1959502, 0.2254099, 0.2880059, 0.3388404, 0.4308271, 0.5036544, 0.6441369, 0.7549626, 0.9672540, 1.1566573, 1.6243291, 2.0934397", \
                        "0.1361916, 0.1562986, 0.1743580, 0.2161996, 0.2538422, 0.3291270, 0.3875304, 0.4957729, 0.5813825, 0.7455474, 0.8751638, 1.1235084, 1.3204444, 1.7879630, 2.2552214");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0211474, 0.0447214, 0.0696478, 0.0945742, 0.1472871, 0.2000000, 0.2957434, 0.3914868, 0.5788981, 0.7663094, 1.1331550, 1.5000000");
                    index_2 ("0.0005000, 0.0009286, 0.0013572, 0.0025206, 0.0036840, 0.0068420, 0.0100000, 0.0173294, 0.0246587, 0.0427321, 0.0608054, 0.1053720, 0.1499385, 0.2598340, 0.3697295");
                    values ("0.0096559, 0.0120781, 0.0145394, 0.0211638, 0.0277841, 0.0457820, 0.0637754, 0.1055320, 0.1472877, 0.2502602, 0.3532340, 0.6071414, 0.8610283, 1.4870739, 2.1132009", \
                        "0.0096646, 0.0120840, 0.0144979, 0.0211637, 0.0277890, 0.0457776, 0.0637735, 0.1055313, 0.1472915, 0.2502641, 0.3532316, 0.6071348, 0.8610338, 1.4870670, 2.1131954", \
                        "0.0126239, 0.0143647, 0.0162073, 0.0218195, 0.0279511, 0.0457388, 0.0637725, 0.1055243, 0.1472904, 0.2502544, 0.3532338, 0.6071357, 0.8610491, 1.4870759, 2.1132404", \
                        "0.0167855, 0.0189947, 0.0209312, 0.0255773, 0.0306938, 0.0465107, 0.0637615, 0.1055268, 0.1472927, 0.2502673, 0.3532281, 0.6071318, 0.8610278, 1.4871127, 2.1132702", \
                        "0.0204219, 0.0230176, 0.0253344, 0.0307194, 0.0353802, 0.0492255, 0.0651238, 0.1055089, 0.1472809, 0.2502600, 0.3532234, 0.6071409, 0.8610437, 1.4871252, 2.1132467", \
                        "0.0274583, 0.0307757, 0.0336628, 0.0404138, 0.0461357, 0.0589687, 0.0721436, 0.1080534, 0.1476027, 0.2502565, 0.3532329, 0.6071291, 0.8610440, 1.4871157, 2.1132572", \
                        "0.0339427, 0.0377290, 0.0412200, 0.0491053, 0.0557306, 0.0703716, 0.0827280, 0.1144694, 0.1509946, 0.2502173, 0.3532191, 0.6071330, 0.8610450, 1.4871104, 2.1132697", \
                        "0.0444479, 0.0494060, 0.0536611, 0.0632585, 0.0715173, 0.0891714, 0.1036253, 0.1320536, 0.1637289, 0.2541561, 0.3534592, 0.6071447, 0.8610270, 1.4871274, 2.1132788", \
                        "0.0542052, 0.0598694, 0.0649168, 0.0764086, 0.0855987, 0.1061162, 0.1226458, 0.1536702, 0.1817756, 0.2640275, 0.3574294, 0.6071482, 0.8610353, 1.4871263, 2.1132711", \
                        "0.0716992, 0.0787886, 0.0849774, 0.0992632, 0.1110064, 0.1357521, 0.1560948, 0.1934439, 0.2240571, 0.2949542, 0.3774574, 0.6100575, 0.8605101, 1.4871088, 2.1132840", \
                        "0.0874705, 0.0960960, 0.1034795, 0.1200935, 0.1338798, 0.1631847, 0.1858748, 0.2291456, 0.2640763, 0.3350551, 0.4082219, 0.6232115, 0.8634648, 1.4871083, 2.1132764", \
                        "0.1157246, 0.1264223, 0.1357486, 0.1572266, 0.1743513, 0.2107161, 0.2395746, 0.2912801, 0.3341025, 0.4178051, 0.4870121, 0.6723902, 0.8894938, 1.4872685, 2.1132219", \
                        "0.1414116, 0.1542136, 0.1657968, 0.1902183, 0.2109382, 0.2533719, 0.2871987, 0.3485130, 0.3962435, 0.4924271, 0.5706403, 0.7410516, 0.9380899, 1.4997412, 2.1123890");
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
            capacitance : 0.0010444;
            rise_capacitance : 0.0010447;
            fall_capacitance : 0.0010442;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0010294;
            rise_capacitance : 0.0010293;
            fall_capacitance : 0.0010294;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_capacitance : 0.1039884;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0073644, 0.0100000, 0.0240809, 0.0579891, 0.1396431");
                    values ("0.0613326, 0.0650865, 0.0686309, 0.0756893, 0.0824171, 0.0960692, 0.1093183, 0.1367845, 0.1639306, 0.3077505, 0.6530044, 1.4840107", \
                        "0.0661413, 0.0698592, 0.0736347, 0.0806951, 0.0874152, 0.1010716, 0.1143060, 0.1418003, 0.1689610, 0.3127974, 0.6580324, 1.4889924", \
                        "0.0772260, 0.0809560, 0.0840571, 0.0909938, 0.0975888, 0.1116007, 0.1248563, 0.1523962, 0.1796238, 0.3235214, 0.6687944, 1.4997718", \
                        "0.0998930, 0.1031756, 0.1066065, 0.1138617, 0.1205019, 0.1340729, 0.1473400, 0.1749811, 0.2023406, 0.3461972, 0.6915195, 1.5225458", \
                        "0.1323581, 0.1361962, 0.1397857, 0.1464414, 0.1531096, 0.1672449, 0.1805336, 0.2081629, 0.2355103, 0.3794810, 0.7251925, 1.5560431", \
                        "0.1568347, 0.1609007, 0.1646429, 0.1714444, 0.1782404, 0.1918930, 0.2058687, 0.2335767, 0.2609703, 0.4057256, 0.7506898, 1.5815626", \
                        "0.1772422, 0.1815527, 0.1854372, 0.1929702, 0.1993042, 0.2130809, 0.2263289, 0.2548188, 0.2822396, 0.4271053, 0.7720078, 1.6028480", \
                        "0.2096623, 0.2143669, 0.2190578, 0.2270572, 0.2343511, 0.2484797, 0.2626473, 0.2884460, 0.3179943, 0.4618340, 0.8084718, 1.6380402", \
                        "0.2353321, 0.2403979, 0.2454235, 0.2542044, 0.2624295, 0.2769559, 0.2905030, 0.3191843, 0.3466471, 0.4917039, 0.8370191, 1.6664037", \
                        "0.2749310, 0.2808913, 0.2860754, 0.2960163, 0.3040252, 0.3206747, 0.3356187, 0.3634644, 0.3905062, 0.5367987, 0.8836491, 1.7107979", \
                        "0.3024717, 0.3101369, 0.3162811, 0.3270897, 0.3376452, 0.3536036, 0.3677813, 0.3975367, 0.4264624, 0.5722858, 0.9188439, 1.7354976");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0073644, 0.0100000, 0.0240809, 0.0579891, 0.1396431");
                    values ("0.0193774, 0.0231424, 0.0269314, 0.0350096, 0.0431644, 0.0606514, 0.0783044, 0.1158798, 0.1535668, 0.3551835, 0.8408522, 2.0097884", \
                        "0.0193731, 0.0231466, 0.0269421, 0.0349961, 0.0431747, 0.0606682, 0.0783189, 0.1158864, 0.1535669, 0.3552170, 0.8408034, 2.0097139", \
                        "0.0193956, 0.0231616, 0.0269385, 0.0350507, 0.0432104, 0.0606732, 0.0782997, 0.1158594, 0.1535759, 0.3551918, 0.8409317, 2.0096027", \
                        "0.0197555, 0.0234689, 0.0272200, 0.0352435, 0.0433523, 0.0607774, 0.0783722, 0.1158845, 0.1535708, 0.3552287, 0.8407745, 2.0096276", \
                        "0.0218294, 0.0254753, 0.0290914, 0.0368585, 0.0447299, 0.0617501, 0.0790743, 0.1162435, 0.1537580, 0.3552125, 0.8409438, 2.0096049", \
                        "0.0239275, 0.0274450, 0.0309692, 0.0385502, 0.0462612, 0.0629507, 0.0800889, 0.1169979, 0.1543225, 0.3553375, 0.8408825, 2.0097054", \
                        "0.0261245, 0.0295081, 0.0329318, 0.0402301, 0.0477146, 0.0640793, 0.0809873, 0.1176575, 0.1548846, 0.3555373, 0.8409831, 2.0096612", \
                        "0.0305516, 0.0337331, 0.0369773, 0.0438396, 0.0509188, 0.0665042, 0.0828487, 0.1188410, 0.1557331, 0.3562344, 0.8410585, 2.0095911", \
                        "0.0348312, 0.0380827, 0.0412003, 0.0476768, 0.0543554, 0.0692304, 0.0849757, 0.1201319, 0.1566171, 0.3567760, 0.8414291, 2.0095612", \
                        "0.0428603, 0.0461481, 0.0493491, 0.0556028, 0.0618966, 0.0754084, 0.0900084, 0.1233961, 0.1587879, 0.3572864, 0.8421225, 2.0097756", \
                        "0.0501130, 0.0540104, 0.0574300, 0.0625362, 0.0685922, 0.0824234, 0.0958398, 0.1274145, 0.1615352, 0.3578406, 0.8421762, 2.0095662");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0073644, 0.0100000, 0.0240809, 0.0579891, 0.1396431");
                    values ("0.2328880, 0.2384348, 0.2433664, 0.2527669, 0.2606155, 0.2748456, 0.2870989, 0.3094179, 0.3288174, 0.4138154, 0.5862046, 0.9857823", \
                        "0.2344041, 0.2399360, 0.2448538, 0.2539071, 0.2617242, 0.2758913, 0.2886668, 0.3109509, 0.3303580, 0.4153743, 0.5878671, 0.9871816", \
                        "0.2415289, 0.2470858, 0.2519949, 0.2610082, 0.2688002, 0.2829384, 0.2951300, 0.3173216, 0.3366706, 0.4215231, 0.5948528, 0.9942044", \
                        "0.2636581, 0.2691772, 0.2740724, 0.2831331, 0.2909508, 0.3051422, 0.3173780, 0.3396430, 0.3590537, 0.4441582, 0.6179337, 1.0179814", \
                        "0.3064335, 0.3119563, 0.3168611, 0.3259090, 0.3337233, 0.3478949, 0.3601113, 0.3823502, 0.4017485, 0.4868610, 0.6606717, 1.0607809", \
                        "0.3500098, 0.3555208, 0.3604252, 0.3694554, 0.3772572, 0.3914061, 0.4036058, 0.4258275, 0.4452224, 0.5303635, 0.7042273, 1.1044042", \
                        "0.3939931, 0.3995062, 0.4043994, 0.4134378, 0.4212320, 0.4353676, 0.4475595, 0.4697761, 0.4891740, 0.5743563, 0.7482733, 1.1468941", \
                        "0.4791584, 0.4848534, 0.4898548, 0.4990718, 0.5069762, 0.5212447, 0.5335211, 0.5535929, 0.5731030, 0.6585144, 0.8324332, 1.2325143", \
                        "0.5571446, 0.5631923, 0.5685458, 0.5782529, 0.5865278, 0.6013417, 0.6139818, 0.6379895, 0.6578898, 0.7443038, 0.9172216, 1.3173174", \
                        "0.6864338, 0.6932317, 0.7037966, 0.7148127, 0.7241068, 0.7404516, 0.7541287, 0.7783769, 0.7991364, 0.8881319, 1.0647257, 1.4650208", \
                        "0.8032076, 0.8106911, 0.8172940, 0.8327512, 0.8429741, 0.8608221, 0.8729966, 0.8984621, 0.9199378, 1.0108563, 1.1890578, 1.5907516");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0073644, 0.0100000, 0.0240809, 0.0579891, 0.1396431");
                    values ("0.0385374, 0.0415813, 0.0443766, 0.0500590, 0.0550244, 0.0645998, 0.0734395, 0.0908062, 0.1071498, 0.1920928, 0.4005846, 0.9245724", \
                        "0.0385293, 0.0415811, 0.0443758, 0.0499462, 0.0550217, 0.0646053, 0.0732901, 0.0908049, 0.1074559, 0.1920938, 0.4005764, 0.9245838", \
                        "0.0385334, 0.0415810, 0.0443879, 0.0499639, 0.0550160, 0.0645966, 0.0732992, 0.0908120, 0.1074621, 0.1920874, 0.4005830, 0.9246015", \
                        "0.0385264, 0.0415913, 0.0443779, 0.0500543, 0.0550201, 0.0645805, 0.0732830, 0.0908334, 0.1074737, 0.1920945, 0.4005659, 0.9245918", \
                        "0.0385487, 0.0415868, 0.0443857, 0.0499525, 0.0550181, 0.0646264, 0.0733567, 0.0908827, 0.1075236, 0.1921209, 0.4005943, 0.9245988", \
                        "0.0385266, 0.0415872, 0.0443849, 0.0500969, 0.0549297, 0.0646750, 0.0734047, 0.0909521, 0.1075874, 0.1921549, 0.4005793, 0.9246024", \
                        "0.0388504, 0.0419268, 0.0447286, 0.0501819, 0.0551138, 0.0647114, 0.0735756, 0.0910865, 0.1077143, 0.1922105, 0.4005973, 0.9245979", \
                        "0.0412924, 0.0442622, 0.0469533, 0.0521589, 0.0569268, 0.0666328, 0.0751971, 0.0925993, 0.1089987, 0.1925612, 0.4008294, 0.9246200", \
                        "0.0468829, 0.0497434, 0.0525474, 0.0567966, 0.0611263, 0.0705028, 0.0789385, 0.0957773, 0.1119612, 0.1948974, 0.4016955, 0.9247488", \
                        "0.0566630, 0.0597389, 0.0626534, 0.0679310, 0.0722234, 0.0807525, 0.0881084, 0.1038703, 0.1190485, 0.2009001, 0.4050422, 0.9256471", \
                        "0.0651749, 0.0687463, 0.0717302, 0.0772053, 0.0818278, 0.0904615, 0.0981966, 0.1132757, 0.1275838, 0.2070256, 0.4095802, 0.9274927");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0073644, 0.0100000, 0.0240809, 0.0579891, 0.1396431");
                    values ("0.0658624, 0.0696354, 0.0731832, 0.0802598, 0.0870073, 0.1007089, 0.1140180, 0.1416087, 0.1688646, 0.3130009, 0.6585147, 1.4897030", \
                        "0.0705168, 0.0745096, 0.0780581, 0.0851445, 0.0918903, 0.1055939, 0.1188775, 0.1464753, 0.1737348, 0.3178789, 0.6633798, 1.4945544", \
                        "0.0816270, 0.0850047, 0.0884993, 0.0954803, 0.1021083, 0.1161946, 0.1294910, 0.1571026, 0.1843923, 0.3285365, 0.6740751, 1.5052617", \
                        "0.1045648, 0.1082294, 0.1116813, 0.1189912, 0.1256573, 0.1392716, 0.1525725, 0.1802632, 0.2076602, 0.3516559, 0.6972047, 1.5284793", \
                        "0.1401035, 0.1439117, 0.1470588, 0.1540829, 0.1607355, 0.1748949, 0.1881921, 0.2158510, 0.2432325, 0.3873203, 0.7332263, 1.5643059", \
                        "0.1669569, 0.1709683, 0.1746748, 0.1814122, 0.1881798, 0.2018061, 0.2158255, 0.2435455, 0.2709583, 0.4158397, 0.7609454, 1.5920165", \
                        "0.1895350, 0.1937169, 0.1975657, 0.2050123, 0.2112820, 0.2250148, 0.2382611, 0.2668261, 0.2942636, 0.4392242, 0.7843008, 1.6153317", \
                        "0.2257020, 0.2306990, 0.2347968, 0.2426553, 0.2498401, 0.2639176, 0.2763849, 0.3038239, 0.3335538, 0.4774395, 0.8242469, 1.6539513", \
                        "0.2547413, 0.2600869, 0.2648175, 0.2736271, 0.2810309, 0.2954183, 0.3089610, 0.3377081, 0.3624792, 0.5103999, 0.8557966, 1.6853238", \
                        "0.3000961, 0.3065323, 0.3115874, 0.3204655, 0.3281149, 0.3445313, 0.3594254, 0.3871579, 0.4142071, 0.5608147, 0.9057827, 1.7350810", \
                        "0.3347028, 0.3414454, 0.3473265, 0.3585263, 0.3671318, 0.3824430, 0.3965657, 0.4275772, 0.4548566, 0.6010192, 0.9477809, 1.7642937");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0073644, 0.0100000, 0.0240809, 0.0579891, 0.1396431");
                    values ("0.0197810, 0.0235672, 0.0273610, 0.0354511, 0.0436088, 0.0610759, 0.0787120, 0.1162575, 0.1539261, 0.3555140, 0.8410982, 2.0099978", \
                        "0.0197973, 0.0235542, 0.0273549, 0.0354356, 0.0436032, 0.0610815, 0.0786988, 0.1162465, 0.1539409, 0.3554888, 0.8410084, 2.0099137", \
                        "0.0197762, 0.0235451, 0.0273446, 0.0354517, 0.0436162, 0.0610801, 0.0787069, 0.1162308, 0.1539398, 0.3555188, 0.8411631, 2.0100551", \
                        "0.0198744, 0.0236615, 0.0274519, 0.0355039, 0.0436473, 0.0610905, 0.0787177, 0.1162445, 0.1538955, 0.3555464, 0.8412115, 2.0098970", \
                        "0.0215740, 0.0252376, 0.0288936, 0.0367511, 0.0447022, 0.0618055, 0.0791940, 0.1164575, 0.1540186, 0.3554689, 0.8409144, 2.0099505", \
                        "0.0233924, 0.0269570, 0.0305775, 0.0382006, 0.0459682, 0.0628443, 0.0800870, 0.1170983, 0.1544746, 0.3555486, 0.8411303, 2.0099861", \
                        "0.0252518, 0.0287167, 0.0321920, 0.0396182, 0.0472133, 0.0637874, 0.0808346, 0.1176688, 0.1549438, 0.3558519, 0.8412017, 2.0099110", \
                        "0.0289921, 0.0322638, 0.0356331, 0.0426959, 0.0499389, 0.0658412, 0.0824014, 0.1186811, 0.1557384, 0.3564518, 0.8414236, 2.0098967", \
                        "0.0327212, 0.0360951, 0.0391539, 0.0459254, 0.0528836, 0.0681384, 0.0842104, 0.1197747, 0.1564630, 0.3568885, 0.8416769, 2.0099773", \
                        "0.0399575, 0.0431546, 0.0456875, 0.0527371, 0.0590621, 0.0732301, 0.0883149, 0.1224413, 0.1582203, 0.3575020, 0.8422266, 2.0100296", \
                        "0.0463981, 0.0499541, 0.0530813, 0.0595203, 0.0656107, 0.0791150, 0.0930461, 0.1256520, 0.1604725, 0.3578542, 0.8423273, 2.0097720");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0073644, 0.0100000, 0.0240809, 0.0579891, 0.1396431");
                    values ("0.2489838, 0.2545254, 0.2594376, 0.2684898, 0.2762977, 0.2904531, 0.3031990, 0.3254729, 0.3448733, 0.4298711, 0.6022572, 1.0018309", \
                        "0.2520275, 0.2575536, 0.2624794, 0.2715169, 0.2793252, 0.2934820, 0.3062674, 0.3285488, 0.3479556, 0.4320647, 0.6054547, 1.0047684", \
                        "0.2615789, 0.2670811, 0.2719863, 0.2809885, 0.2887790, 0.3029135, 0.3151043, 0.3372963, 0.3566466, 0.4415015, 0.6148291, 1.0141823", \
                        "0.2848896, 0.2903963, 0.2953151, 0.3043632, 0.3121803, 0.3263759, 0.3386142, 0.3608861, 0.3803005, 0.4654059, 0.6391737, 1.0392180", \
                        "0.3248484, 0.3303617, 0.3352790, 0.3443214, 0.3521341, 0.3663170, 0.3785440, 0.4007999, 0.4202066, 0.5053162, 0.6791040, 1.0791916", \
                        "0.3637904, 0.3692999, 0.3742111, 0.3832457, 0.3910505, 0.4052156, 0.4174316, 0.4396766, 0.4590819, 0.5442157, 0.7180376, 1.1181730", \
                        "0.4014495, 0.4069711, 0.4118777, 0.4208912, 0.4286760, 0.4427909, 0.4549643, 0.4771520, 0.4965298, 0.5828009, 0.7566630, 1.1552367", \
                        "0.4762756, 0.4819723, 0.4869871, 0.4962394, 0.5041928, 0.5195633, 0.5309472, 0.5533834, 0.5729118, 0.6559721, 0.8298751, 1.2298936", \
                        "0.5439653, 0.5499149, 0.5551715, 0.5648290, 0.5730985, 0.5879952, 0.6007533, 0.6238167, 0.6437942, 0.7303324, 0.9046324, 1.3047234", \
                        "0.6638900, 0.6703791, 0.6760761, 0.6865366, 0.6954667, 0.7114674, 0.7250919, 0.7495648, 0.7706078, 0.8603339, 1.0369973, 1.4374056", \
                        "0.7691555, 0.7759126, 0.7818578, 0.7927516, 0.8023340, 0.8191571, 0.8334452, 0.8590095, 0.8808943, 0.9732368, 1.1570243, 1.5583355");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0215443, 0.0464159, 0.1000000, 0.1967990, 0.2920487, 0.3872983, 0.5747487, 0.7621991, 1.1311000, 1.5000000");
                    index_2 ("0.0005000, 0.0007787, 0.0010574, 0.0016468, 0.0022361, 0.0034824, 0.0047287, 0.0073644, 0.0100000, 0.0240809, 0.0579891, 0.1396431");
                    values ("0.0385261, 0.0415864, 0.0446254, 0.0499636, 0.0549929, 0.0645791, 0.0732864, 0.0907985, 0.1074401, 0.1920820, 0.4005862, 0.9245568", \
                        "0.0385424, 0.0415760, 0.0443881, 0.0500719, 0.0550279, 0.0646128, 0.0733006, 0.0907975, 0.1074497, 0.1920863, 0.4005721, 0.9245956", \
                        "0.0385336, 0.0415868, 0.0443926, 0.0500652, 0.0549121, 0.0644792, 0.0734393, 0.0908157, 0.1074529, 0.1920786, 0.4005818, 0.9246180", \
                        "0.0385315, 0.0415818, 0.0443809, 0.0500573, 0.0550070, 0.0645820, 0.0732996, 0.0908237, 0.1074567, 0.1920901, 0.4005876, 0.9246185", \
                        "0.0385405, 0.0415989, 0.0443832, 0.0499466, 0.0550360, 0.0646041, 0.0733223, 0.0908453, 0.1074885, 0.1921106, 0.4005892, 0.9245994", \
                        "0.0385314, 0.0415775, 0.0446512, 0.0499866, 0.0550632, 0.0646628, 0.0733643, 0.0908976, 0.1075279, 0.1921265, 0.4006028, 0.9245875", \
                        "0.0387536, 0.0419999, 0.0448455, 0.0502525, 0.0551865, 0.0647325, 0.0735613, 0.0910422, 0.1076546, 0.1921867, 0.4006155, 0.9245934", \
                        "0.0408421, 0.0438811, 0.0468078, 0.0521729, 0.0570632, 0.0665396, 0.0744081, 0.0916666, 0.1088039, 0.1925738, 0.4008516, 0.9246438", \
                        "0.0436692, 0.0468824, 0.0497477, 0.0551865, 0.0601100, 0.0695964, 0.0783396, 0.0954475, 0.1117322, 0.1948654, 0.4017187, 0.9247118", \
                        "0.0500923, 0.0524239, 0.0556182, 0.0612096, 0.0666066, 0.0763383, 0.0849879, 0.1023136, 0.1186371, 0.2006983, 0.4047389, 0.9254976", \
                        "0.0553915, 0.0588990, 0.0618329, 0.0670590, 0.0722077, 0.0820980, 0.0911033, 0.1086037, 0.1250552, 0.2069693, 0.4091485, 0.9268460");
                }
            }
        }
    }
}
