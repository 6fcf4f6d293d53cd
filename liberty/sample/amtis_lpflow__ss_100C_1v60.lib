library ("amtis_lpflow__ss_100C_1v60") {
    /* amtis liberty ss_100C_1v60 from the fitted surfaces of sky130_fd_sc_hd__lpflow_clkinvkapwr_2 (training run cab4a19bb68cc5a5) sky130_fd_sc_hd__lpflow_inputiso1p_1 (training run 172d0af931a2cc9b). Entries simulated at the corner, one row transient each: sky130_fd_sc_hd__lpflow_clkinvkapwr_2: 73 of 782; rise_transition A to Y at 0.085627 ns, 0.0005 pF; rise_transition A to Y at 0.085627 ns, 0.0008924 pF; rise_transition A to Y at 0.085627 ns, 0.0012847 pF; rise_transition A to Y at 0.085627 ns, 0.0022929 pF; rise_transition A to Y at 0.130403 ns, 0.0005 pF; rise_transition A to Y at 0.130403 ns, 0.0008924 pF; rise_transition A to Y at 0.130403 ns, 0.0012847 pF; rise_transition A to Y at 0.130403 ns, 0.0022929 pF; rise_transition A to Y at 0.130403 ns, 0.0033011 pF; rise_transition A to Y at 0.175178 ns, 0.0005 pF; rise_transition A to Y at 0.175178 ns, 0.0008924 pF; rise_transition A to Y at 0.175178 ns, 0.0012847 pF; rise_transition A to Y at 0.175178 ns, 0.0022929 pF; rise_transition A to Y at 0.175178 ns, 0.0033011 pF; rise_transition A to Y at 0.266782 ns, 0.0005 pF; rise_transition A to Y at 0.266782 ns, 0.0008924 pF; rise_transition A to Y at 0.266782 ns, 0.0012847 pF; rise_transition A to Y at 0.266782 ns, 0.0022929 pF; rise_transition A to Y at 0.266782 ns, 0.0033011 pF; rise_transition A to Y at 0.266782 ns, 0.0058916 pF; rise_transition A to Y at 0.266782 ns, 0.0084821 pF; rise_transition A to Y at 0.358386 ns, 0.0012847 pF; rise_transition A to Y at 0.358386 ns, 0.0022929 pF; rise_transition A to Y at 0.358386 ns, 0.0033011 pF; rise_transition A to Y at 0.358386 ns, 0.0058916 pF; rise_transition A to Y at 0.358386 ns, 0.0084821 pF; rise_transition A to Y at 0.545792 ns, 0.0005 pF; rise_transition A to Y at 0.545792 ns, 0.0008924 pF; rise_transition A to Y at 0.545792 ns, 0.0033011 pF; rise_transition A to Y at 0.545792 ns, 0.0058916 pF; rise_transition A to Y at 0.545792 ns, 0.0084821 pF; rise_transition A to Y at 0.545792 ns, 0.0151384 pF; rise_transition A to Y at 0.733198 ns, 0.0005 pF; rise_transition A to Y at 0.733198 ns, 0.0008924 pF; rise_transition A to Y at 0.733198 ns, 0.0012847 pF; rise_transition A to Y at 0.733198 ns, 0.0058916 pF; rise_transition A to Y at 0.733198 ns, 0.0084821 pF; rise_transition A to Y at 0.733198 ns, 0.0151384 pF; rise_transition A to Y at 0.733198 ns, 0.0217946 pF; cell_rise A to Y at 1.1166 ns, 0.0005 pF; cell_fall A to Y at 1.1166 ns, 0.0005 pF; rise_transition A to Y at 1.1166 ns, 0.0005 pF; fall_transition A to Y at 1.1166 ns, 0.0005 pF; cell_rise A to Y at 1.1166 ns, 0.0008924 pF; cell_fall A to Y at 1.1166 ns, 0.0008924 pF; rise_transition A to Y at 1.1166 ns, 0.0008924 pF; cell_fall A to Y at 1.1166 ns, 0.0012847 pF; rise_transition A to Y at 1.1166 ns, 0.0012847 pF; rise_transition A to Y at 1.1166 ns, 0.0022929 pF; rise_transition A to Y at 1.1166 ns, 0.0033011 pF; rise_transition A to Y at 1.1166 ns, 0.0084821 pF; rise_transition A to Y at 1.1166 ns, 0.0151384 pF; rise_transition A to Y at 1.1166 ns, 0.0217946 pF; rise_transition A to Y at 1.1166 ns, 0.0388977 pF; cell_rise A to Y at 1.5 ns, 0.0005 pF; cell_fall A to Y at 1.5 ns, 0.0005 pF; rise_transition A to Y at 1.5 ns, 0.0005 pF; fall_transition A to Y at 1.5 ns, 0.0005 pF; cell_rise A to Y at 1.5 ns, 0.0008924 pF; cell_fall A to Y at 1.5 ns, 0.0008924 pF; rise_transition A to Y at 1.5 ns, 0.0008924 pF; fall_transition A to Y at 1.5 ns, 0.0008924 pF; cell_rise A to Y at 1.5 ns, 0.0012847 pF; cell_fall A to Y at 1.5 ns, 0.0012847 pF; rise_transition A to Y at 1.5 ns, 0.0012847 pF; fall_transition A to Y at 1.5 ns, 0.0012847 pF; cell_fall A to Y at 1.5 ns, 0.0022929 pF; rise_transition A to Y at 1.5 ns, 0.0022929 pF; rise_transition A to Y at 1.5 ns, 0.0033011 pF; rise_transition A to Y at 1.5 ns, 0.0151384 pF; rise_transition A to Y at 1.5 ns, 0.0217946 pF; rise_transition A to Y at 1.5 ns, 0.0388977 pF; rise_transition A to Y at 1.5 ns, 0.0560008 pF. sky130_fd_sc_hd__lpflow_inputiso1p_1: 23 of 1060; fall_transition A to X at 0.733198 ns, 0.0005 pF; fall_transition A to X at 0.733198 ns, 0.000809 pF; rise_transition A to X at 1.1166 ns, 0.0005 pF; fall_transition A to X at 1.1166 ns, 0.0005 pF; fall_transition A to X at 1.1166 ns, 0.000809 pF; fall_transition A to X at 1.1166 ns, 0.0011179 pF; fall_transition A to X at 1.1166 ns, 0.0018087 pF; fall_transition A to X at 1.1166 ns, 0.0024994 pF; rise_transition A to X at 1.5 ns, 0.0005 pF; fall_transition A to X at 1.5 ns, 0.0005 pF; rise_transition A to X at 1.5 ns, 0.000809 pF; fall_transition A to X at 1.5 ns, 0.000809 pF; rise_transition A to X at 1.5 ns, 0.0011179 pF; fall_transition A to X at 1.5 ns, 0.0011179 pF; fall_transition A to X at 1.5 ns, 0.0018087 pF; fall_transition A to X at 1.5 ns, 0.0024994 pF; fall_transition A to X at 1.5 ns, 0.0040439 pF; fall_transition A to X at 1.5 ns, 0.0055883 pF; rise_transition SLEEP to X at 1.5 ns, 0.0005 pF; fall_transition SLEEP to X at 1.5 ns, 0.0005 pF; rise_transition SLEEP to X at 1.5 ns, 0.000809 pF; fall_transition SLEEP to X at 1.5 ns, 0.000809 pF; fall_transition SLEEP to X at 1.5 ns, 0.0011179 pF. */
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
        index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
        index_2 ("0.0005000, 0.0008924, 0.0012847, 0.0022929, 0.0033011, 0.0058916, 0.0084821, 0.0151384, 0.0217946, 0.0388977, 0.0560008, 0.0999469, 0.1438929, 0.2568112, 0.3697295");
    }
    lu_table_template ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
        index_2 ("0.0005000, 0.0008090, 0.0011179, 0.0018087, 0.0024994, 0.0040439, 0.0055883, 0.0090413, 0.0124943, 0.0279350, 0.0624574, 0.1396431");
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
            max_capacitance : 0.2597958;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008924, 0.0012847, 0.0022929, 0.0033011, 0.0058916, 0.0084821, 0.0151384, 0.0217946, 0.0388977, 0.0560008, 0.0999469, 0.1438929, 0.2568112, 0.3697295");
                    values ("0.0160777, 0.0176467, 0.0193651, 0.0231716, 0.0268428, 0.0359523, 0.0448727, 0.0676151, 0.0902608, 0.1483474, 0.2063895, 0.3554782, 0.5045587, 0.8875875, 1.2706224", \
                        "0.0210670, 0.0226505, 0.0242025, 0.0280445, 0.0315217, 0.0406519, 0.0498634, 0.0726991, 0.0953544, 0.1534865, 0.2115489, 0.3606621, 0.5097485, 0.8927829, 1.2756968", \
                        "0.0308437, 0.0328127, 0.0342177, 0.0383853, 0.0420850, 0.0512867, 0.0598999, 0.0826782, 0.1058699, 0.1640923, 0.2221189, 0.3712615, 0.5203653, 0.9034158, 1.2863464", \
                        "0.0384774, 0.0412548, 0.0435760, 0.0485903, 0.0528065, 0.0620546, 0.0710908, 0.0933900, 0.1160087, 0.1749032, 0.2330461, 0.3821280, 0.5312410, 0.9143106, 1.2972549", \
                        "0.0448353, 0.0482402, 0.0510651, 0.0573782, 0.0624287, 0.0729907, 0.0819413, 0.1049274, 0.1277842, 0.1857413, 0.2438955, 0.3929898, 0.5421075, 0.9251980, 1.3081221", \
                        "0.0561491, 0.0602825, 0.0641309, 0.0724033, 0.0793866, 0.0930237, 0.1038829, 0.1272113, 0.1500331, 0.2085182, 0.2661318, 0.4154143, 0.5643807, 0.9474687, 1.3304289", \
                        "0.0654725, 0.0709444, 0.0752965, 0.0851922, 0.0933272, 0.1105525, 0.1235581, 0.1492229, 0.1724023, 0.2308471, 0.2891899, 0.4377020, 0.5868970, 0.9697492, 1.3527257", \
                        "0.0813486, 0.0882692, 0.0941965, 0.1078480, 0.1184226, 0.1391163, 0.1584064, 0.1920309, 0.2182857, 0.2766606, 0.3349774, 0.4807274, 0.6325565, 1.0157995, 1.3983589", \
                        "0.0945617, 0.1028535, 0.1102098, 0.1260557, 0.1398839, 0.1660150, 0.1857347, 0.2292348, 0.2603103, 0.3224850, 0.3808567, 0.5305317, 0.6745854, 1.0614857, 1.4439916", \
                        "0.1176569, 0.1274697, 0.1371557, 0.1581950, 0.1755755, 0.2117197, 0.2384424, 0.2942341, 0.3354661, 0.4137779, 0.4744944, 0.6244746, 0.7740252, 1.1550500, 1.5381581", \
                        "0.1356992, 0.1487324, 0.1607384, 0.1848557, 0.2059110, 0.2488123, 0.2835024, 0.3472294, 0.4000117, 0.4951379, 0.5667064, 0.7186640, 0.8680392, 1.2521601, 1.6317955", \
                        "0.1615728, 0.1787218, 0.1981227, 0.2311635, 0.2572551, 0.3135504, 0.3578244, 0.4458933, 0.5095859, 0.6384562, 0.7321551, 0.9120326, 1.0608187, 1.4445357, 1.8285230", \
                        "0.1846315, 0.2049374, 0.2231287, 0.2687128, 0.3019763, 0.3676240, 0.4211411, 0.5250507, 0.6070161, 0.7542092, 0.8755948, 1.0900754, 1.2505946, 1.6370939, 2.0209283");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008924, 0.0012847, 0.0022929, 0.0033011, 0.0058916, 0.0084821, 0.0151384, 0.0217946, 0.0388977, 0.0560008, 0.0999469, 0.1438929, 0.2568112, 0.3697295");
                    values ("0.0087712, 0.0106236, 0.0124746, 0.0174270, 0.0222454, 0.0346254, 0.0469901, 0.0787528, 0.1105200, 0.1921575, 0.2738241, 0.4835744, 0.6932143, 1.2322917, 1.7710602", \
                        "0.0088995, 0.0106549, 0.0126115, 0.0174137, 0.0222448, 0.0346263, 0.0469814, 0.0787680, 0.1105554, 0.1921705, 0.2738232, 0.4835616, 0.6932930, 1.2322206, 1.7709152", \
                        "0.0124589, 0.0136363, 0.0146643, 0.0184782, 0.0227522, 0.0346633, 0.0469718, 0.0787683, 0.1105388, 0.1921889, 0.2737647, 0.4835035, 0.6932863, 1.2321882, 1.7710864", \
                        "0.0164083, 0.0176598, 0.0190069, 0.0224896, 0.0258428, 0.0358193, 0.0471359, 0.0787277, 0.1105369, 0.1921856, 0.2737881, 0.4835472, 0.6933281, 1.2322622, 1.7711914", \
                        "0.0201444, 0.0219928, 0.0237210, 0.0275423, 0.0301196, 0.0389829, 0.0489158, 0.0791149, 0.1104992, 0.1921730, 0.2738452, 0.4835064, 0.6932878, 1.2320542, 1.7711589", \
                        "0.0268930, 0.0290188, 0.0311625, 0.0357180, 0.0396334, 0.0475031, 0.0560466, 0.0814389, 0.1106216, 0.1921041, 0.2738277, 0.4836180, 0.6932686, 1.2321841, 1.7710928", \
                        "0.0331931, 0.0358225, 0.0382987, 0.0434710, 0.0478992, 0.0569935, 0.0649694, 0.0879755, 0.1139779, 0.1925077, 0.2737571, 0.4835392, 0.6931988, 1.2321575, 1.7710381", \
                        "0.0450960, 0.0484076, 0.0513042, 0.0579081, 0.0634142, 0.0752017, 0.0849496, 0.1050070, 0.1276981, 0.1955144, 0.2749163, 0.4835084, 0.6932328, 1.2322303, 1.7709016", \
                        "0.0550127, 0.0586733, 0.0635724, 0.0713016, 0.0778730, 0.0914748, 0.1026145, 0.1248417, 0.1441570, 0.2050472, 0.2772775, 0.4834593, 0.6932559, 1.2321608, 1.7709424", \
                        "0.0760538, 0.0814194, 0.0850823, 0.0947471, 0.1048251, 0.1220409, 0.1358419, 0.1641172, 0.1857927, 0.2386000, 0.3012016, 0.4882607, 0.6935798, 1.2322573, 1.7709877", \
                        "0.0939405, 0.1006471, 0.1063314, 0.1177659, 0.1272693, 0.1500678, 0.1661974, 0.1990658, 0.2254148, 0.2782077, 0.3325793, 0.4989982, 0.6974877, 1.2320434, 1.7711096", \
                        "0.1258195, 0.1351719, 0.1430255, 0.1602260, 0.1740460, 0.1985234, 0.2225106, 0.2641821, 0.2967661, 0.3627532, 0.4104778, 0.5569862, 0.7227575, 1.2356682, 1.7706416", \
                        "0.1543920, 0.1652233, 0.1753667, 0.1962566, 0.2135006, 0.2448980, 0.2696453, 0.3234705, 0.3618752, 0.4382831, 0.4994714, 0.6253493, 0.7828970, 1.2417441, 1.7728792");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008924, 0.0012847, 0.0022929, 0.0033011, 0.0058916, 0.0084821, 0.0151384, 0.0217946, 0.0388977, 0.0560008, 0.0999469, 0.1438929, 0.2568112, 0.3697295");
                    values ("0.0199499, 0.0221890, 0.0242711, 0.0293728, 0.0342140, 0.0460360, 0.0574728, 0.0863331, 0.1149330, 0.1881481, 0.2612521, 0.4489772, 0.6366570, 1.1188508, 1.6010274", \
                        "0.0234666, 0.0255683, 0.0276314, 0.0327646, 0.0376836, 0.0497359, 0.0613482, 0.0904453, 0.1191872, 0.1925398, 0.2657005, 0.4534866, 0.6411891, 1.1234068, 1.6055942", \
                        "0.0317290, 0.0339886, 0.0360822, 0.0410218, 0.0458282, 0.0579417, 0.0696855, 0.0990665, 0.1279615, 0.2015670, 0.2748300, 0.4627261, 0.6504758, 1.1327393, 1.6149436", \
                        "0.0382974, 0.0412208, 0.0439198, 0.0498850, 0.0549527, 0.0668668, 0.0785773, 0.1080712, 0.1370704, 0.2108013, 0.2841931, 0.4721885, 0.6599803, 1.1422885, 1.6245112", \
                        "0.0438393, 0.0472659, 0.0504007, 0.0574656, 0.0635122, 0.0761809, 0.0877670, 0.1172225, 0.1462733, 0.2201163, 0.2935215, 0.4816597, 0.6694903, 1.1518398, 1.6340817", \
                        "0.0530910, 0.0575207, 0.0614890, 0.0703245, 0.0778816, 0.0940339, 0.1069969, 0.1362908, 0.1654313, 0.2392871, 0.3127839, 0.5009696, 0.6889642, 1.1713899, 1.6536613", \
                        "0.0606922, 0.0658471, 0.0705548, 0.0810103, 0.0899345, 0.1089117, 0.1244382, 0.1559023, 0.1847676, 0.2585927, 0.3321344, 0.5204073, 0.7084628, 1.1909525, 1.6732533", \
                        "0.0733882, 0.0799732, 0.0857616, 0.0990955, 0.1104543, 0.1343581, 0.1538587, 0.1937026, 0.2249784, 0.2986797, 0.3719472, 0.5602865, 0.7482666, 1.2310038, 1.7133501", \
                        "0.0833450, 0.0907300, 0.0980274, 0.1138852, 0.1273622, 0.1556910, 0.1786682, 0.2253910, 0.2627066, 0.3387883, 0.4123669, 0.6003049, 0.7882982, 1.2708495, 1.7534759", \
                        "0.0987363, 0.1089694, 0.1181101, 0.1379617, 0.1553690, 0.1915532, 0.2208273, 0.2799851, 0.3269388, 0.4204307, 0.4952035, 0.6831056, 0.8704536, 1.3529699, 1.8352826", \
                        "0.1104244, 0.1225566, 0.1335512, 0.1579040, 0.1776906, 0.2209078, 0.2556533, 0.3257485, 0.3811368, 0.4914257, 0.5773776, 0.7659247, 0.9536725, 1.4352668, 1.9175330", \
                        "0.1253866, 0.1411745, 0.1551334, 0.1884620, 0.2148481, 0.2687975, 0.3135358, 0.4029594, 0.4732138, 0.6125709, 0.7221130, 0.9365998, 1.1235777, 1.6041201, 2.0861473", \
                        "0.1362069, 0.1547385, 0.1714685, 0.2086031, 0.2429591, 0.3086113, 0.3598893, 0.4664924, 0.5498272, 0.7145070, 0.8427950, 1.0970866, 1.2948242, 1.7750720, 2.2552200");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008924, 0.0012847, 0.0022929, 0.0033011, 0.0058916, 0.0084821, 0.0151384, 0.0217946, 0.0388977, 0.0560008, 0.0999469, 0.1438929, 0.2568112, 0.3697295");
                    values ("0.0096587, 0.0118797, 0.0141160, 0.0198624, 0.0256052, 0.0403643, 0.0551243, 0.0930447, 0.1309695, 0.2284274, 0.3258539, 0.5762311, 0.8265954, 1.4698738, 2.1131641", \
                        "0.0096283, 0.0118765, 0.0141076, 0.0198625, 0.0256042, 0.0403594, 0.0551245, 0.0930501, 0.1309727, 0.2284136, 0.3258628, 0.5762294, 0.8265934, 1.4698763, 2.1130966", \
                        "0.0120988, 0.0136698, 0.0154315, 0.0203941, 0.0257270, 0.0403339, 0.0551165, 0.0930444, 0.1309698, 0.2284108, 0.3258596, 0.5762327, 0.8265971, 1.4698532, 2.1131549", \
                        "0.0158767, 0.0177828, 0.0194755, 0.0235255, 0.0280273, 0.0410195, 0.0551372, 0.0930406, 0.1309696, 0.2284055, 0.3258499, 0.5762468, 0.8266051, 1.4699101, 2.1132456", \
                        "0.0191482, 0.0213967, 0.0234547, 0.0279637, 0.0318822, 0.0434217, 0.0564140, 0.0930276, 0.1309642, 0.2284090, 0.3258528, 0.5762438, 0.8265965, 1.4699174, 2.1132662", \
                        "0.0253352, 0.0281367, 0.0306535, 0.0362971, 0.0411478, 0.0516299, 0.0624278, 0.0951250, 0.1311680, 0.2284153, 0.3258513, 0.5762297, 0.8265947, 1.4699136, 2.1132593", \
                        "0.0309130, 0.0342802, 0.0372180, 0.0437631, 0.0493340, 0.0612443, 0.0714069, 0.1003986, 0.1338662, 0.2283167, 0.3258472, 0.5762333, 0.8265976, 1.4699298, 2.1132474", \
                        "0.0414808, 0.0456716, 0.0493945, 0.0574681, 0.0645057, 0.0790167, 0.0911524, 0.1173995, 0.1458881, 0.2315605, 0.3259400, 0.5762329, 0.8265981, 1.4699114, 2.1132338", \
                        "0.0509139, 0.0558697, 0.0604297, 0.0700725, 0.0779686, 0.0950593, 0.1088953, 0.1378553, 0.1632183, 0.2408674, 0.3294528, 0.5762155, 0.8266044, 1.4699108, 2.1132654", \
                        "0.0687076, 0.0750025, 0.0806234, 0.0929831, 0.1033696, 0.1244240, 0.1415431, 0.1768497, 0.2054832, 0.2721802, 0.3496321, 0.5788126, 0.8260657, 1.4698993, 2.1132581", \
                        "0.0847057, 0.0925002, 0.0991137, 0.1135797, 0.1258164, 0.1508746, 0.1703655, 0.2116117, 0.2445223, 0.3130297, 0.3812049, 0.5918555, 0.8288285, 1.4699232, 2.1132623", \
                        "0.1145468, 0.1242373, 0.1331166, 0.1519949, 0.1673529, 0.1988467, 0.2243476, 0.2744799, 0.3155969, 0.3982308, 0.4652015, 0.6448370, 0.8569628, 1.4700129, 2.1132190", \
                        "0.1413833, 0.1532748, 0.1639265, 0.1857975, 0.2047079, 0.2418870, 0.2718990, 0.3320131, 0.3782538, 0.4743430, 0.5511828, 0.7187991, 0.9098687, 1.4833742, 2.1123835");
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
            capacitance : 0.0010440;
            rise_capacitance : 0.0010441;
            fall_capacitance : 0.0010439;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0010292;
            rise_capacitance : 0.0010293;
            fall_capacitance : 0.0010292;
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
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008090, 0.0011179, 0.0018087, 0.0024994, 0.0040439, 0.0055883, 0.0090413, 0.0124943, 0.0279350, 0.0624574, 0.1396431");
                    values ("0.0613328, 0.0654808, 0.0693778, 0.0775621, 0.0853526, 0.1020726, 0.1183341, 0.1540792, 0.1895023, 0.3470188, 0.6984934, 1.4840409", \
                        "0.0656720, 0.0700228, 0.0739138, 0.0821002, 0.0898864, 0.1065905, 0.1228679, 0.1586406, 0.1940726, 0.3515944, 0.7030518, 1.4885538", \
                        "0.0752523, 0.0790115, 0.0828406, 0.0908778, 0.0985619, 0.1156866, 0.1319757, 0.1678125, 0.2032373, 0.3608393, 0.7122993, 1.4978261", \
                        "0.0937073, 0.0977297, 0.1018250, 0.1098881, 0.1175965, 0.1342754, 0.1506084, 0.1852814, 0.2217947, 0.3796609, 0.7311066, 1.5166647", \
                        "0.1259767, 0.1301618, 0.1340696, 0.1417717, 0.1494552, 0.1666690, 0.1829882, 0.2189667, 0.2546569, 0.4122171, 0.7638042, 1.5494228", \
                        "0.1508057, 0.1552330, 0.1592950, 0.1671822, 0.1749900, 0.1923415, 0.2087218, 0.2447713, 0.2804755, 0.4389062, 0.7899243, 1.5752849", \
                        "0.1714004, 0.1760358, 0.1802636, 0.1882852, 0.1962120, 0.2129752, 0.2300735, 0.2661679, 0.3019246, 0.4604021, 0.8113882, 1.5967198", \
                        "0.2050911, 0.2101850, 0.2152496, 0.2243356, 0.2325641, 0.2503532, 0.2651405, 0.3031234, 0.3388679, 0.4964533, 0.8473529, 1.6332032", \
                        "0.2315785, 0.2375084, 0.2427997, 0.2529659, 0.2615254, 0.2790054, 0.2954950, 0.3325580, 0.3683678, 0.5271522, 0.8716687, 1.6623348", \
                        "0.2735788, 0.2800947, 0.2857040, 0.2967970, 0.3057847, 0.3254183, 0.3433859, 0.3791008, 0.4161810, 0.5747948, 0.9257626, 1.7092931", \
                        "0.3024719, 0.3108460, 0.3174859, 0.3305597, 0.3412911, 0.3601636, 0.3791153, 0.4165981, 0.4519521, 0.6118149, 0.9644902, 1.7354980");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008090, 0.0011179, 0.0018087, 0.0024994, 0.0040439, 0.0055883, 0.0090413, 0.0124943, 0.0279350, 0.0624574, 0.1396431");
                    values ("0.0193826, 0.0235582, 0.0277749, 0.0372629, 0.0468375, 0.0685996, 0.0905470, 0.1398404, 0.1892546, 0.4103856, 0.9047674, 2.0096336", \
                        "0.0194021, 0.0235629, 0.0277703, 0.0372433, 0.0468478, 0.0685983, 0.0905366, 0.1398525, 0.1892406, 0.4103993, 0.9046964, 2.0095688", \
                        "0.0194029, 0.0235643, 0.0277898, 0.0372923, 0.0468519, 0.0686108, 0.0905632, 0.1398379, 0.1892470, 0.4103698, 0.9047592, 2.0096538", \
                        "0.0194912, 0.0237188, 0.0279163, 0.0373881, 0.0469386, 0.0686446, 0.0905766, 0.1398580, 0.1892627, 0.4103470, 0.9047646, 2.0097096", \
                        "0.0213396, 0.0253992, 0.0294588, 0.0386213, 0.0479659, 0.0692788, 0.0909390, 0.1399983, 0.1892926, 0.4103657, 0.9047203, 2.0097748", \
                        "0.0233754, 0.0272979, 0.0312717, 0.0402159, 0.0493627, 0.0703627, 0.0918124, 0.1405375, 0.1896666, 0.4103664, 0.9047676, 2.0092761", \
                        "0.0254258, 0.0292509, 0.0330740, 0.0417489, 0.0506846, 0.0713260, 0.0926169, 0.1411408, 0.1901604, 0.4105955, 0.9045675, 2.0095282", \
                        "0.0297696, 0.0334448, 0.0369839, 0.0451777, 0.0536311, 0.0734400, 0.0941381, 0.1421050, 0.1909330, 0.4111718, 0.9048967, 2.0094102", \
                        "0.0341864, 0.0377456, 0.0412520, 0.0489022, 0.0568970, 0.0758175, 0.0959584, 0.1430659, 0.1915935, 0.4116912, 0.9051359, 2.0094827", \
                        "0.0427430, 0.0462052, 0.0497350, 0.0570197, 0.0644732, 0.0816315, 0.1004061, 0.1456418, 0.1931510, 0.4123080, 0.9059288, 2.0098181", \
                        "0.0500574, 0.0544093, 0.0581557, 0.0642456, 0.0713154, 0.0882012, 0.1057382, 0.1489055, 0.1952384, 0.4127816, 0.9060420, 2.0095644");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008090, 0.0011179, 0.0018087, 0.0024994, 0.0040439, 0.0055883, 0.0090413, 0.0124943, 0.0279350, 0.0624574, 0.1396431");
                    values ("0.2328895, 0.2390017, 0.2443681, 0.2550231, 0.2638525, 0.2805576, 0.2948444, 0.3220027, 0.3456005, 0.4346706, 0.6082576, 0.9857855", \
                        "0.2341864, 0.2402794, 0.2456357, 0.2559363, 0.2647238, 0.2818977, 0.2961484, 0.3233175, 0.3469223, 0.4350741, 0.6097024, 0.9869613", \
                        "0.2400069, 0.2460652, 0.2514000, 0.2616682, 0.2704336, 0.2870423, 0.3012225, 0.3282919, 0.3518356, 0.4408436, 0.6154058, 0.9926967", \
                        "0.2565968, 0.2626354, 0.2679640, 0.2782098, 0.2869564, 0.3035334, 0.3176938, 0.3447442, 0.3682858, 0.4572215, 0.6340381, 1.0119753", \
                        "0.2966670, 0.3027507, 0.3081066, 0.3183958, 0.3271806, 0.3438321, 0.3580444, 0.3851846, 0.4087990, 0.4979955, 0.6730212, 1.0510086", \
                        "0.3384409, 0.3445109, 0.3498513, 0.3601315, 0.3689075, 0.3855345, 0.3997311, 0.4268557, 0.4504712, 0.5396991, 0.7147681, 1.0928165", \
                        "0.3806970, 0.3867498, 0.3920918, 0.4023560, 0.4111171, 0.4277223, 0.4419058, 0.4690255, 0.4926458, 0.5819128, 0.7570308, 1.1351380", \
                        "0.4664852, 0.4726792, 0.4781122, 0.4884930, 0.4973195, 0.5118695, 0.5261305, 0.5533638, 0.5770547, 0.6664328, 0.8415116, 1.2194765", \
                        "0.5455680, 0.5521706, 0.5579050, 0.5688241, 0.5780214, 0.5952413, 0.6109330, 0.6387406, 0.6628099, 0.7529079, 0.9268312, 1.3019209", \
                        "0.6815465, 0.6895260, 0.7001010, 0.7125133, 0.7228246, 0.7417545, 0.7574270, 0.7866514, 0.8116758, 0.9042783, 1.0815025, 1.4595654", \
                        "0.8031922, 0.8114406, 0.8186175, 0.8357250, 0.8470936, 0.8677754, 0.8819268, 0.9124468, 0.9381876, 1.0326382, 1.2114183, 1.5907454");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008090, 0.0011179, 0.0018087, 0.0024994, 0.0040439, 0.0055883, 0.0090413, 0.0124943, 0.0279350, 0.0624574, 0.1396431");
                    values ("0.0385233, 0.0418975, 0.0449629, 0.0511437, 0.0570957, 0.0685066, 0.0791373, 0.1014706, 0.1224758, 0.2154426, 0.4286878, 0.9245371", \
                        "0.0385290, 0.0419025, 0.0449509, 0.0514607, 0.0570981, 0.0686442, 0.0792750, 0.1014699, 0.1224835, 0.2154290, 0.4286912, 0.9245082", \
                        "0.0385328, 0.0419020, 0.0449579, 0.0514483, 0.0570891, 0.0685006, 0.0791379, 0.1014681, 0.1224799, 0.2154404, 0.4286993, 0.9245610", \
                        "0.0385345, 0.0418987, 0.0451972, 0.0513339, 0.0571050, 0.0686391, 0.0791467, 0.1014739, 0.1224853, 0.2154380, 0.4286777, 0.9245601", \
                        "0.0385357, 0.0418949, 0.0449644, 0.0513555, 0.0571389, 0.0685349, 0.0791774, 0.1015184, 0.1225219, 0.2154670, 0.4287058, 0.9245794", \
                        "0.0385324, 0.0419099, 0.0449517, 0.0514884, 0.0570232, 0.0686051, 0.0792485, 0.1015799, 0.1225707, 0.2154818, 0.4286959, 0.9245796", \
                        "0.0385667, 0.0419400, 0.0451516, 0.0514043, 0.0572960, 0.0686860, 0.0793430, 0.1016732, 0.1226523, 0.2155267, 0.4287090, 0.9245886", \
                        "0.0406793, 0.0439793, 0.0469700, 0.0529908, 0.0587800, 0.0700668, 0.0805664, 0.1027409, 0.1236560, 0.2157422, 0.4288418, 0.9245983", \
                        "0.0459928, 0.0493172, 0.0514052, 0.0570725, 0.0623931, 0.0736715, 0.0839097, 0.1056094, 0.1264025, 0.2173624, 0.4295133, 0.9246896", \
                        "0.0562954, 0.0598189, 0.0627431, 0.0686778, 0.0738992, 0.0834082, 0.0927842, 0.1130857, 0.1332939, 0.2232277, 0.4325477, 0.9255294", \
                        "0.0652380, 0.0690616, 0.0723810, 0.0786731, 0.0839549, 0.0941807, 0.1032748, 0.1221929, 0.1412760, 0.2292785, 0.4371825, 0.9274724");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008090, 0.0011179, 0.0018087, 0.0024994, 0.0040439, 0.0055883, 0.0090413, 0.0124943, 0.0279350, 0.0624574, 0.1396431");
                    values ("0.0658639, 0.0700281, 0.0739356, 0.0821405, 0.0899527, 0.1067393, 0.1230763, 0.1589741, 0.1945109, 0.3523176, 0.7040170, 1.4897388", \
                        "0.0700523, 0.0744440, 0.0783464, 0.0865626, 0.0943743, 0.1111365, 0.1274773, 0.1633835, 0.1989266, 0.3567320, 0.7084187, 1.4941097", \
                        "0.0796351, 0.0834115, 0.0872653, 0.0953487, 0.1030683, 0.1202697, 0.1366085, 0.1725419, 0.2080485, 0.3658961, 0.7176103, 1.5033174", \
                        "0.0984701, 0.1028187, 0.1066683, 0.1147799, 0.1225216, 0.1392508, 0.1556164, 0.1902891, 0.2268885, 0.3847944, 0.7366036, 1.5223519", \
                        "0.1331297, 0.1372862, 0.1407405, 0.1488282, 0.1565041, 0.1737513, 0.1900892, 0.2261200, 0.2618571, 0.4195360, 0.7712938, 1.5571132", \
                        "0.1603369, 0.1647140, 0.1682798, 0.1765636, 0.1843472, 0.2017189, 0.2181050, 0.2541799, 0.2899115, 0.4484905, 0.7996563, 1.5852119", \
                        "0.1830209, 0.1875932, 0.1917625, 0.1996888, 0.2075767, 0.2243144, 0.2414716, 0.2775908, 0.3133660, 0.4719656, 0.8231019, 1.6085967", \
                        "0.2205694, 0.2259178, 0.2304267, 0.2393736, 0.2475564, 0.2637318, 0.2800110, 0.3181573, 0.3539407, 0.5115683, 0.8626113, 1.6486046", \
                        "0.2504610, 0.2565756, 0.2613230, 0.2713128, 0.2797122, 0.2970313, 0.3134795, 0.3506526, 0.3865109, 0.5454055, 0.8968775, 1.6808117", \
                        "0.2985228, 0.3055899, 0.3109447, 0.3210011, 0.3296663, 0.3501141, 0.3667535, 0.4026045, 0.4396647, 0.5986435, 0.9496936, 1.7333472", \
                        "0.3347015, 0.3424546, 0.3484259, 0.3609900, 0.3706088, 0.3888247, 0.4075276, 0.4449910, 0.4801136, 0.6405845, 0.9934412, 1.7642941");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008090, 0.0011179, 0.0018087, 0.0024994, 0.0040439, 0.0055883, 0.0090413, 0.0124943, 0.0279350, 0.0624574, 0.1396431");
                    values ("0.0197733, 0.0239577, 0.0281821, 0.0376946, 0.0472941, 0.0690328, 0.0909323, 0.1402316, 0.1895795, 0.4106456, 0.9049740, 2.0098311", \
                        "0.0197813, 0.0239620, 0.0281937, 0.0377029, 0.0472581, 0.0690211, 0.0909373, 0.1401928, 0.1895864, 0.4106800, 0.9049839, 2.0097220", \
                        "0.0197706, 0.0239669, 0.0281868, 0.0377036, 0.0472782, 0.0690052, 0.0909387, 0.1402069, 0.1896177, 0.4106974, 0.9050191, 2.0097307", \
                        "0.0196057, 0.0239946, 0.0282178, 0.0377272, 0.0472959, 0.0690295, 0.0909234, 0.1401999, 0.1895735, 0.4106083, 0.9050261, 2.0098461", \
                        "0.0211526, 0.0252333, 0.0293081, 0.0385640, 0.0479912, 0.0694097, 0.0911395, 0.1402696, 0.1896083, 0.4106909, 0.9050997, 2.0098053", \
                        "0.0229097, 0.0269330, 0.0309109, 0.0399652, 0.0492245, 0.0703117, 0.0918866, 0.1406841, 0.1899039, 0.4107083, 0.9050309, 2.0097507", \
                        "0.0247114, 0.0285624, 0.0324711, 0.0413028, 0.0503527, 0.0711952, 0.0925630, 0.1412405, 0.1902937, 0.4109102, 0.9047245, 2.0100171", \
                        "0.0283905, 0.0321052, 0.0358106, 0.0441941, 0.0528084, 0.0729585, 0.0938794, 0.1420884, 0.1909889, 0.4113953, 0.9051652, 2.0097362", \
                        "0.0320789, 0.0357589, 0.0392958, 0.0473050, 0.0556005, 0.0749715, 0.0953682, 0.1429026, 0.1915931, 0.4118526, 0.9055314, 2.0099033", \
                        "0.0394661, 0.0432367, 0.0467540, 0.0542692, 0.0617751, 0.0797085, 0.0990316, 0.1449615, 0.1928761, 0.4124441, 0.9061173, 2.0101102", \
                        "0.0464093, 0.0502322, 0.0537717, 0.0612003, 0.0684371, 0.0851294, 0.1033690, 0.1476226, 0.1945551, 0.4128779, 0.9062109, 2.0097723");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008090, 0.0011179, 0.0018087, 0.0024994, 0.0040439, 0.0055883, 0.0090413, 0.0124943, 0.0279350, 0.0624574, 0.1396431");
                    values ("0.2489862, 0.2550806, 0.2604459, 0.2707390, 0.2795193, 0.2966604, 0.3109032, 0.3380616, 0.3616616, 0.4507279, 0.6243138, 1.0018389", \
                        "0.2516681, 0.2577635, 0.2631241, 0.2734078, 0.2821863, 0.2988138, 0.3136144, 0.3407806, 0.3643866, 0.4525251, 0.6271534, 1.0044136", \
                        "0.2596653, 0.2657922, 0.2711260, 0.2813852, 0.2901488, 0.3067578, 0.3209388, 0.3480153, 0.3715654, 0.4604920, 0.6350523, 1.0123432", \
                        "0.2788421, 0.2849010, 0.2902680, 0.3005692, 0.3093637, 0.3260418, 0.3402796, 0.3674524, 0.3910775, 0.4802636, 0.6552563, 1.0331917", \
                        "0.3159784, 0.3220721, 0.3274151, 0.3377096, 0.3464998, 0.3631612, 0.3773850, 0.4045387, 0.4281576, 0.5173468, 0.6923544, 1.0703275", \
                        "0.3534496, 0.3595282, 0.3648777, 0.3751627, 0.3839454, 0.4005884, 0.4148014, 0.4419481, 0.4655686, 0.5547814, 0.7298160, 1.1078325", \
                        "0.3898871, 0.3959661, 0.4012988, 0.4115367, 0.4202785, 0.4368459, 0.4510060, 0.4791476, 0.5027760, 0.5920238, 0.7670918, 1.1435483", \
                        "0.4653291, 0.4715571, 0.4770087, 0.4874751, 0.4963657, 0.5131550, 0.5274526, 0.5524031, 0.5761481, 0.6655788, 0.8406255, 1.2185333", \
                        "0.5338721, 0.5403519, 0.5460531, 0.5569383, 0.5661617, 0.5835189, 0.5982387, 0.6261585, 0.6502884, 0.7404657, 0.9157506, 1.2908141", \
                        "0.6594486, 0.6665376, 0.6727424, 0.6845856, 0.6945624, 0.7132243, 0.7289510, 0.7585364, 0.7838707, 0.8770169, 1.0542608, 1.4324298", \
                        "0.7691619, 0.7765839, 0.7830717, 0.7956358, 0.8061763, 0.8258348, 0.8423377, 0.8732427, 0.8995544, 0.9952040, 1.1793915, 1.5534544");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008090, 0.0011179, 0.0018087, 0.0024994, 0.0040439, 0.0055883, 0.0090413, 0.0124943, 0.0279350, 0.0624574, 0.1396431");
                    values ("0.0385435, 0.0418975, 0.0449621, 0.0513379, 0.0571181, 0.0686506, 0.0791330, 0.1014632, 0.1224647, 0.2154374, 0.4286644, 0.9245156", \
                        "0.0385236, 0.0418840, 0.0449657, 0.0514442, 0.0570064, 0.0685020, 0.0791392, 0.1014632, 0.1224703, 0.2154352, 0.4286766, 0.9245717", \
                        "0.0385307, 0.0418989, 0.0449516, 0.0514727, 0.0570045, 0.0685351, 0.0791401, 0.1014650, 0.1224724, 0.2154351, 0.4286795, 0.9245729", \
                        "0.0385554, 0.0418874, 0.0449655, 0.0513223, 0.0571122, 0.0684799, 0.0791316, 0.1014647, 0.1224773, 0.2154355, 0.4286896, 0.9245885", \
                        "0.0385524, 0.0419033, 0.0452246, 0.0513618, 0.0571248, 0.0685184, 0.0791554, 0.1014932, 0.1224971, 0.2154463, 0.4286979, 0.9245728", \
                        "0.0385245, 0.0419010, 0.0449651, 0.0513610, 0.0571484, 0.0685397, 0.0791898, 0.1015227, 0.1225297, 0.2154571, 0.4286983, 0.9245612", \
                        "0.0386115, 0.0419813, 0.0452408, 0.0515088, 0.0571534, 0.0686684, 0.0792906, 0.1016093, 0.1225957, 0.2154989, 0.4287017, 0.9245728", \
                        "0.0404637, 0.0437899, 0.0469679, 0.0529230, 0.0587960, 0.0701701, 0.0806701, 0.1025816, 0.1236319, 0.2157599, 0.4288777, 0.9246253", \
                        "0.0432059, 0.0467740, 0.0498527, 0.0560592, 0.0616788, 0.0730673, 0.0835391, 0.1053811, 0.1253026, 0.2173565, 0.4295196, 0.9246860", \
                        "0.0492370, 0.0527945, 0.0559850, 0.0627082, 0.0685320, 0.0801797, 0.0905170, 0.1125154, 0.1327232, 0.2230289, 0.4323053, 0.9253888", \
                        "0.0554637, 0.0591234, 0.0626222, 0.0689040, 0.0744098, 0.0862348, 0.0969675, 0.1191611, 0.1400483, 0.2293193, 0.4366822, 0.9268618");
                }
            }
        }
    }
}
