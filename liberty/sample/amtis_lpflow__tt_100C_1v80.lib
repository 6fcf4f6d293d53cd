library ("amtis_lpflow__tt_100C_1v80") {
    /* amtis liberty tt_100C_1v80 from the fitted surfaces of sky130_fd_sc_hd__lpflow_clkinvkapwr_2 (training run cb790672ea450c06) sky130_fd_sc_hd__lpflow_inputiso1p_1 (training run 9acb5d69574065f6). Entries simulated at the corner, one row transient each: sky130_fd_sc_hd__lpflow_clkinvkapwr_2: 92 of 786; rise_transition A to Y at 0.0637407 ns, 0.0005 pF; rise_transition A to Y at 0.085627 ns, 0.0013325 pF; rise_transition A to Y at 0.085627 ns, 0.0024419 pF; rise_transition A to Y at 0.130403 ns, 0.0024419 pF; rise_transition A to Y at 0.130403 ns, 0.0035513 pF; rise_transition A to Y at 0.175178 ns, 0.0035513 pF; rise_transition A to Y at 0.175178 ns, 0.0065079 pF; cell_rise A to Y at 0.266782 ns, 0.0005 pF; rise_transition A to Y at 0.266782 ns, 0.0005 pF; rise_transition A to Y at 0.266782 ns, 0.0065079 pF; rise_transition A to Y at 0.266782 ns, 0.0094645 pF; cell_rise A to Y at 0.358386 ns, 0.0005 pF; cell_fall A to Y at 0.358386 ns, 0.0005 pF; rise_transition A to Y at 0.358386 ns, 0.0005 pF; cell_rise A to Y at 0.358386 ns, 0.0013325 pF; rise_transition A to Y at 0.358386 ns, 0.0094645 pF; cell_rise A to Y at 0.545792 ns, 0.0005 pF; cell_fall A to Y at 0.545792 ns, 0.0005 pF; rise_transition A to Y at 0.545792 ns, 0.0005 pF; cell_rise A to Y at 0.545792 ns, 0.0013325 pF; cell_fall A to Y at 0.545792 ns, 0.0013325 pF; rise_transition A to Y at 0.545792 ns, 0.0013325 pF; cell_rise A to Y at 0.545792 ns, 0.0024419 pF; cell_fall A to Y at 0.545792 ns, 0.0024419 pF; rise_transition A to Y at 0.545792 ns, 0.017344 pF; rise_transition A to Y at 0.545792 ns, 0.0252235 pF; cell_rise A to Y at 0.733198 ns, 0.0005 pF; cell_fall A to Y at 0.733198 ns, 0.0005 pF; rise_transition A to Y at 0.733198 ns, 0.0005 pF; fall_transition A to Y at 0.733198 ns, 0.0005 pF; cell_rise A to Y at 0.733198 ns, 0.0013325 pF; cell_fall A to Y at 0.733198 ns, 0.0013325 pF; rise_transition A to Y at 0.733198 ns, 0.0013325 pF; cell_rise A to Y at 0.733198 ns, 0.0024419 pF; cell_fall A to Y at 0.733198 ns, 0.0024419 pF; cell_rise A to Y at 0.733198 ns, 0.0035513 pF; cell_fall A to Y at 0.733198 ns, 0.0035513 pF; rise_transition A to Y at 0.733198 ns, 0.017344 pF; rise_transition A to Y at 0.733198 ns, 0.0252235 pF; cell_rise A to Y at 0.924898 ns, 0.0005 pF; cell_fall A to Y at 0.924898 ns, 0.0005 pF; rise_transition A to Y at 0.924898 ns, 0.0005 pF; fall_transition A to Y at 0.924898 ns, 0.0005 pF; cell_rise A to Y at 0.924898 ns, 0.0013325 pF; cell_fall A to Y at 0.924898 ns, 0.0013325 pF; rise_transition A to Y at 0.924898 ns, 0.0013325 pF; cell_rise A to Y at 0.924898 ns, 0.0024419 pF; cell_fall A to Y at 0.924898 ns, 0.0024419 pF; rise_transition A to Y at 0.924898 ns, 0.0024419 pF; cell_rise A to Y at 0.924898 ns, 0.0035513 pF; cell_fall A to Y at 0.924898 ns, 0.0035513 pF; rise_transition A to Y at 0.924898 ns, 0.0252235 pF; rise_transition A to Y at 0.924898 ns, 0.046223 pF; cell_rise A to Y at 1.1166 ns, 0.0005 pF; cell_fall A to Y at 1.1166 ns, 0.0005 pF; rise_transition A to Y at 1.1166 ns, 0.0005 pF; fall_transition A to Y at 1.1166 ns, 0.0005 pF; cell_rise A to Y at 1.1166 ns, 0.0013325 pF; cell_fall A to Y at 1.1166 ns, 0.0013325 pF; rise_transition A to Y at 1.1166 ns, 0.0013325 pF; fall_transition A to Y at 1.1166 ns, 0.0013325 pF; cell_rise A to Y at 1.1166 ns, 0.0024419 pF; cell_fall A to Y at 1.1166 ns, 0.0024419 pF; rise_transition A to Y at 1.1166 ns, 0.0024419 pF; cell_rise A to Y at 1.1166 ns, 0.0035513 pF; cell_fall A to Y at 1.1166 ns, 0.0035513 pF; rise_transition A to Y at 1.1166 ns, 0.0035513 pF; cell_rise A to Y at 1.1166 ns, 0.0065079 pF; cell_fall A to Y at 1.1166 ns, 0.0065079 pF; rise_transition A to Y at 1.1166 ns, 0.0252235 pF; rise_transition A to Y at 1.1166 ns, 0.046223 pF; cell_rise A to Y at 1.5 ns, 0.0005 pF; cell_fall A to Y at 1.5 ns, 0.0005 pF; rise_transition A to Y at 1.5 ns, 0.0005 pF; fall_transition A to Y at 1.5 ns, 0.0005 pF; cell_rise A to Y at 1.5 ns, 0.0013325 pF; cell_fall A to Y at 1.5 ns, 0.0013325 pF; rise_transition A to Y at 1.5 ns, 0.0013325 pF; fall_transition A to Y at 1.5 ns, 0.0013325 pF; cell_rise A to Y at 1.5 ns, 0.0024419 pF; cell_fall A to Y at 1.5 ns, 0.0024419 pF; rise_transition A to Y at 1.5 ns, 0.0024419 pF; fall_transition A to Y at 1.5 ns, 0.0024419 pF; cell_rise A to Y at 1.5 ns, 0.0035513 pF; cell_fall A to Y at 1.5 ns, 0.0035513 pF; rise_transition A to Y at 1.5 ns, 0.0035513 pF; cell_rise A to Y at 1.5 ns, 0.0065079 pF; cell_fall A to Y at 1.5 ns, 0.0065079 pF; cell_rise A to Y at 1.5 ns, 0.0094645 pF; cell_fall A to Y at 1.5 ns, 0.0094645 pF; rise_transition A to Y at 1.5 ns, 0.046223 pF; rise_transition A to Y at 1.5 ns, 0.0672224 pF. sky130_fd_sc_hd__lpflow_inputiso1p_1: 89 of 1348; fall_transition A to X at 0.545792 ns, 0.0005 pF; fall_transition A to X at 0.545792 ns, 0.0008283 pF; fall_transition A to X at 0.545792 ns, 0.0011566 pF; fall_transition A to X at 0.545792 ns, 0.0015362 pF; fall_transition A to X at 0.545792 ns, 0.0019159 pF; fall_transition A to X at 0.733198 ns, 0.0005 pF; fall_transition A to X at 0.733198 ns, 0.0008283 pF; fall_transition A to X at 0.733198 ns, 0.0011566 pF; fall_transition A to X at 0.733198 ns, 0.0015362 pF; fall_transition A to X at 0.733198 ns, 0.0019159 pF; fall_transition A to X at 0.733198 ns, 0.0026752 pF; rise_transition A to X at 0.924898 ns, 0.0005 pF; fall_transition A to X at 0.924898 ns, 0.0005 pF; fall_transition A to X at 0.924898 ns, 0.0008283 pF; fall_transition A to X at 0.924898 ns, 0.0011566 pF; fall_transition A to X at 0.924898 ns, 0.0015362 pF; fall_transition A to X at 0.924898 ns, 0.0019159 pF; fall_transition A to X at 0.924898 ns, 0.0026752 pF; fall_transition A to X at 0.924898 ns, 0.0035535 pF; fall_transition A to X at 0.924898 ns, 0.0044317 pF; rise_transition A to X at 1.1166 ns, 0.0005 pF; fall_transition A to X at 1.1166 ns, 0.0005 pF; rise_transition A to X at 1.1166 ns, 0.0008283 pF; fall_transition A to X at 1.1166 ns, 0.0008283 pF; cell_rise A to X at 1.1166 ns, 0.0011566 pF; rise_transition A to X at 1.1166 ns, 0.0011566 pF; fall_transition A to X at 1.1166 ns, 0.0011566 pF; fall_transition A to X at 1.1166 ns, 0.0015362 pF; fall_transition A to X at 1.1166 ns, 0.0019159 pF; fall_transition A to X at 1.1166 ns, 0.0026752 pF; fall_transition A to X at 1.1166 ns, 0.0035535 pF; fall_transition A to X at 1.1166 ns, 0.0044317 pF; fall_transition A to X at 1.1166 ns, 0.0061881 pF; cell_rise A to X at 1.5 ns, 0.0005 pF; rise_transition A to X at 1.5 ns, 0.0005 pF; fall_transition A to X at 1.5 ns, 0.0005 pF; cell_rise A to X at 1.5 ns, 0.0008283 pF; rise_transition A to X at 1.5 ns, 0.0008283 pF; fall_transition A to X at 1.5 ns, 0.0008283 pF; cell_rise A to X at 1.5 ns, 0.0011566 pF; rise_transition A to X at 1.5 ns, 0.0011566 pF; fall_transition A to X at 1.5 ns, 0.0011566 pF; cell_rise A to X at 1.5 ns, 0.0015362 pF; rise_transition A to X at 1.5 ns, 0.0015362 pF; fall_transition A to X at 1.5 ns, 0.0015362 pF; cell_rise A to X at 1.5 ns, 0.0019159 pF; rise_transition A to X at 1.5 ns, 0.0019159 pF; fall_transition A to X at 1.5 ns, 0.0019159 pF; cell_rise A to X at 1.5 ns, 0.0026752 pF; fall_transition A to X at 1.5 ns, 0.0026752 pF; cell_rise A to X at 1.5 ns, 0.0035535 pF; cell_rise A to X at 1.5 ns, 0.0044317 pF; fall_transition SLEEP to X at 0.545792 ns, 0.0005 pF; fall_transition SLEEP to X at 0.733198 ns, 0.0005 pF; fall_transition SLEEP to X at 0.733198 ns, 0.0008283 pF; fall_transition SLEEP to X at 0.733198 ns, 0.0011566 pF; fall_transition SLEEP to X at 0.733198 ns, 0.0015362 pF; fall_transition SLEEP to X at 0.733198 ns, 0.0019159 pF; fall_transition SLEEP to X at 0.924898 ns, 0.0005 pF; fall_transition SLEEP to X at 0.924898 ns, 0.0008283 pF; fall_transition SLEEP to X at 0.924898 ns, 0.0011566 pF; fall_transition SLEEP to X at 0.924898 ns, 0.0015362 pF; fall_transition SLEEP to X at 0.924898 ns, 0.0019159 pF; rise_transition SLEEP to X at 1.1166 ns, 0.0005 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0005 pF; rise_transition SLEEP to X at 1.1166 ns, 0.0008283 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0008283 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0011566 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0015362 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0019159 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0026752 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0035535 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0044317 pF; cell_rise SLEEP to X at 1.5 ns, 0.0005 pF; rise_transition SLEEP to X at 1.5 ns, 0.0005 pF; fall_transition SLEEP to X at 1.5 ns, 0.0005 pF; cell_rise SLEEP to X at 1.5 ns, 0.0008283 pF; rise_transition SLEEP to X at 1.5 ns, 0.0008283 pF; fall_transition SLEEP to X at 1.5 ns, 0.0008283 pF; cell_rise SLEEP to X at 1.5 ns, 0.0011566 pF; rise_transition SLEEP to X at 1.5 ns, 0.0011566 pF; fall_transition SLEEP to X at 1.5 ns, 0.0011566 pF; cell_rise SLEEP to X at 1.5 ns, 0.0015362 pF; rise_transition SLEEP to X at 1.5 ns, 0.0015362 pF; fall_transition SLEEP to X at 1.5 ns, 0.0015362 pF; cell_rise SLEEP to X at 1.5 ns, 0.0019159 pF; fall_transition SLEEP to X at 1.5 ns, 0.0019159 pF; fall_transition SLEEP to X at 1.5 ns, 0.0026752 pF; fall_transition SLEEP to X at 1.5 ns, 0.0035535 pF. */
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
        index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
        index_2 ("0.0005000, 0.0013325, 0.0024419, 0.0035513, 0.0065079, 0.0094645, 0.0173440, 0.0252235, 0.0462230, 0.0672224, 0.1231875, 0.1791525, 0.3283034, 0.4774542");
    }
    lu_table_template ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
        index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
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
            capacitance : 0.0046774;
            rise_capacitance : 0.0046777;
            fall_capacitance : 0.0046771;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 0.3870320;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0013325, 0.0024419, 0.0035513, 0.0065079, 0.0094645, 0.0173440, 0.0252235, 0.0462230, 0.0672224, 0.1231875, 0.1791525, 0.3283034, 0.4774542");
                    values ("0.0114060, 0.0136311, 0.0164719, 0.0191957, 0.0261629, 0.0330669, 0.0509812, 0.0688068, 0.1161833, 0.1635108, 0.2895863, 0.4156391, 0.7515713, 1.0874586", \
                        "0.0154180, 0.0178128, 0.0206288, 0.0233212, 0.0303401, 0.0370624, 0.0550083, 0.0730493, 0.1204266, 0.1677791, 0.2938727, 0.4199360, 0.7558839, 1.0916536", \
                        "0.0201421, 0.0241181, 0.0282189, 0.0317153, 0.0390047, 0.0458601, 0.0636667, 0.0815380, 0.1292501, 0.1766551, 0.3026710, 0.4287439, 0.7647064, 1.1004960", \
                        "0.0235756, 0.0285063, 0.0336627, 0.0382377, 0.0474546, 0.0546502, 0.0729332, 0.0908804, 0.1379092, 0.1856618, 0.3116856, 0.4377741, 0.7737429, 1.1095415", \
                        "0.0262582, 0.0320041, 0.0382925, 0.0433625, 0.0545500, 0.0633425, 0.0820077, 0.0999318, 0.1469104, 0.1941001, 0.3209300, 0.4468069, 0.7827764, 1.1185883", \
                        "0.0307254, 0.0377955, 0.0454119, 0.0521077, 0.0658320, 0.0773507, 0.1003096, 0.1185586, 0.1661572, 0.2127196, 0.3384472, 0.4656404, 0.8012920, 1.1371008", \
                        "0.0343685, 0.0424210, 0.0513321, 0.0588176, 0.0755179, 0.0883049, 0.1158944, 0.1360564, 0.1848509, 0.2323202, 0.3571970, 0.4842171, 0.8203660, 1.1556241", \
                        "0.0400934, 0.0499973, 0.0611594, 0.0702619, 0.0905063, 0.1073748, 0.1418510, 0.1688844, 0.2222619, 0.2706606, 0.3952398, 0.5210402, 0.8583949, 1.1944007", \
                        "0.0450463, 0.0561300, 0.0688200, 0.0796994, 0.1030402, 0.1221300, 0.1624665, 0.1947485, 0.2593968, 0.3088469, 0.4353413, 0.5591299, 0.8937614, 1.2324578", \
                        "0.0533224, 0.0666246, 0.0815444, 0.0950703, 0.1238192, 0.1471896, 0.1975828, 0.2379560, 0.3200139, 0.3821656, 0.5140451, 0.6401517, 0.9722390, 1.3064671", \
                        "0.0602082, 0.0753149, 0.0922982, 0.1069261, 0.1401015, 0.1678475, 0.2257229, 0.2726298, 0.3670658, 0.4437884, 0.5895571, 0.7189287, 1.0550695, 1.3852783", \
                        "0.0663656, 0.0831067, 0.1017729, 0.1180182, 0.1541185, 0.1852656, 0.2503758, 0.3024357, 0.4120731, 0.4968756, 0.6680601, 0.7990464, 1.1355001, 1.4651805", \
                        "0.0719779, 0.0899772, 0.1102984, 0.1279117, 0.1672724, 0.2004651, 0.2720609, 0.3297697, 0.4504367, 0.5429406, 0.7344358, 0.8740011, 1.2160484, 1.5521141", \
                        "0.0820363, 0.1022558, 0.1252022, 0.1452382, 0.1900563, 0.2275006, 0.3103061, 0.3762283, 0.5154577, 0.6259007, 0.8522129, 1.0222654, 1.3773268, 1.7130912");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0013325, 0.0024419, 0.0035513, 0.0065079, 0.0094645, 0.0173440, 0.0252235, 0.0462230, 0.0672224, 0.1231875, 0.1791525, 0.3283034, 0.4774542");
                    values ("0.0061944, 0.0089193, 0.0125512, 0.0161772, 0.0258287, 0.0354719, 0.0611794, 0.0868733, 0.1553379, 0.2238365, 0.4062652, 0.5887596, 1.0750195, 1.5613271", \
                        "0.0082559, 0.0099807, 0.0129956, 0.0164592, 0.0258251, 0.0354735, 0.0611760, 0.0868838, 0.1553476, 0.2238411, 0.4062662, 0.5888096, 1.0750501, 1.5613122", \
                        "0.0130915, 0.0154930, 0.0179900, 0.0202152, 0.0276892, 0.0362355, 0.0612088, 0.0868896, 0.1553259, 0.2238487, 0.4062480, 0.5888325, 1.0750185, 1.5613247", \
                        "0.0160832, 0.0196098, 0.0230009, 0.0257259, 0.0318996, 0.0394062, 0.0622079, 0.0870487, 0.1553268, 0.2238524, 0.4062996, 0.5888052, 1.0749309, 1.5614640", \
                        "0.0189017, 0.0228079, 0.0268605, 0.0305626, 0.0375033, 0.0437410, 0.0646373, 0.0881213, 0.1553651, 0.2238098, 0.4062986, 0.5887560, 1.0749682, 1.5614879", \
                        "0.0245069, 0.0289216, 0.0341022, 0.0383216, 0.0479017, 0.0548862, 0.0723937, 0.0933916, 0.1564083, 0.2238751, 0.4062894, 0.5888506, 1.0750271, 1.5613966", \
                        "0.0294740, 0.0348147, 0.0403574, 0.0454051, 0.0561690, 0.0652739, 0.0825982, 0.1011584, 0.1599049, 0.2248698, 0.4063105, 0.5887730, 1.0751028, 1.5613401", \
                        "0.0374866, 0.0448908, 0.0522536, 0.0583724, 0.0714640, 0.0823081, 0.1057013, 0.1227104, 0.1732297, 0.2311601, 0.4067619, 0.5888189, 1.0749856, 1.5614286", \
                        "0.0451703, 0.0540841, 0.0625139, 0.0696675, 0.0849078, 0.0974773, 0.1251450, 0.1457121, 0.1913385, 0.2454049, 0.4104415, 0.5891005, 1.0750627, 1.5614411", \
                        "0.0596375, 0.0687895, 0.0810818, 0.0899885, 0.1094027, 0.1251416, 0.1576214, 0.1837672, 0.2384542, 0.2825792, 0.4299026, 0.5966675, 1.0751087, 1.5611346", \
                        "0.0732898, 0.0835826, 0.0966936, 0.1080064, 0.1299874, 0.1490296, 0.1866499, 0.2174133, 0.2826939, 0.3271668, 0.4614717, 0.6156661, 1.0769936, 1.5614213", \
                        "0.0864420, 0.0977316, 0.1106609, 0.1237986, 0.1505155, 0.1705282, 0.2151359, 0.2484013, 0.3197099, 0.3776762, 0.4991358, 0.6439183, 1.0850456, 1.5618767", \
                        "0.0994456, 0.1113743, 0.1253616, 0.1376660, 0.1689856, 0.1919724, 0.2401249, 0.2766430, 0.3558138, 0.4195929, 0.5475345, 0.6794874, 1.0997380, 1.5657000", \
                        "0.1245966, 0.1376865, 0.1532088, 0.1670326, 0.2022737, 0.2299827, 0.2850819, 0.3307998, 0.4213018, 0.4932778, 0.6428114, 0.7617401, 1.1461449, 1.5861577");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0013325, 0.0024419, 0.0035513, 0.0065079, 0.0094645, 0.0173440, 0.0252235, 0.0462230, 0.0672224, 0.1231875, 0.1791525, 0.3283034, 0.4774542");
                    values ("0.0139133, 0.0168769, 0.0206142, 0.0241791, 0.0331924, 0.0418700, 0.0644993, 0.0868523, 0.1461352, 0.2053020, 0.3628655, 0.5203819, 0.9401295, 1.3598598", \
                        "0.0170571, 0.0198814, 0.0235050, 0.0270504, 0.0361522, 0.0449452, 0.0677593, 0.0902586, 0.1496813, 0.2089071, 0.3665334, 0.5240739, 0.9438465, 1.3635854", \
                        "0.0214361, 0.0255340, 0.0301142, 0.0340286, 0.0430266, 0.0518152, 0.0747536, 0.0973461, 0.1570052, 0.2163231, 0.3740561, 0.5316418, 0.9514593, 1.3712170", \
                        "0.0243412, 0.0293665, 0.0349715, 0.0398190, 0.0504954, 0.0593195, 0.0821925, 0.1048026, 0.1645013, 0.2239579, 0.3817730, 0.5393954, 0.9592548, 1.3790277", \
                        "0.0264702, 0.0322639, 0.0387370, 0.0443243, 0.0567341, 0.0668980, 0.0898291, 0.1124115, 0.1721358, 0.2316354, 0.3895103, 0.5471611, 0.9670548, 1.3868434", \
                        "0.0295042, 0.0366089, 0.0444644, 0.0513091, 0.0665560, 0.0791292, 0.1058826, 0.1283123, 0.1879409, 0.2473489, 0.4053971, 0.5630879, 0.9830314, 1.4028408", \
                        "0.0315383, 0.0397295, 0.0487684, 0.0566507, 0.0741653, 0.0886437, 0.1197847, 0.1446468, 0.2039412, 0.2633102, 0.4213580, 0.5790619, 0.9990324, 1.4188562", \
                        "0.0341000, 0.0440389, 0.0552276, 0.0648734, 0.0860899, 0.1038365, 0.1418998, 0.1729147, 0.2372013, 0.2963207, 0.4540109, 0.6116122, 1.0318407, 1.4516691", \
                        "0.0358498, 0.0468372, 0.0595399, 0.0707034, 0.0950756, 0.1154826, 0.1593932, 0.1948379, 0.2697877, 0.3297914, 0.4871018, 0.6445841, 1.0647425, 1.4845458", \
                        "0.0375494, 0.0508821, 0.0659341, 0.0781356, 0.1087807, 0.1332876, 0.1868821, 0.2303550, 0.3223361, 0.3958167, 0.5554291, 0.7125260, 1.1318224, 1.5519908", \
                        "0.0378127, 0.0529300, 0.0700209, 0.0848479, 0.1182067, 0.1468126, 0.2078529, 0.2578657, 0.3636957, 0.4489432, 0.6253667, 0.7809904, 1.1997058, 1.6189678", \
                        "0.0371271, 0.0538631, 0.0727585, 0.0891404, 0.1242604, 0.1571672, 0.2251868, 0.2809343, 0.3992481, 0.4938844, 0.6927282, 0.8516500, 1.2694690, 1.6883928", \
                        "0.0360903, 0.0541288, 0.0744914, 0.0922680, 0.1322000, 0.1641631, 0.2404258, 0.3004898, 0.4298496, 0.5335727, 0.7517041, 0.9236345, 1.3395431, 1.7580558", \
                        "0.0328503, 0.0530882, 0.0760619, 0.0961567, 0.1414179, 0.1795020, 0.2634408, 0.3334711, 0.4808948, 0.6004067, 0.8519535, 1.0524178, 1.4804756, 1.8980428");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0013325, 0.0024419, 0.0035513, 0.0065079, 0.0094645, 0.0173440, 0.0252235, 0.0462230, 0.0672224, 0.1231875, 0.1791525, 0.3283034, 0.4774542");
                    values ("0.0062467, 0.0093705, 0.0135388, 0.0177104, 0.0288273, 0.0399440, 0.0695649, 0.0991902, 0.1781489, 0.2570957, 0.4675060, 0.6779307, 1.2386941, 1.7994927", \
                        "0.0070319, 0.0096712, 0.0135622, 0.0177098, 0.0288229, 0.0399363, 0.0695677, 0.0991917, 0.1781515, 0.2570982, 0.4675083, 0.6779370, 1.2386985, 1.7994970", \
                        "0.0108630, 0.0138492, 0.0169220, 0.0200959, 0.0295954, 0.0401109, 0.0695676, 0.0991898, 0.1781513, 0.2571022, 0.4675220, 0.6779200, 1.2386872, 1.7995068", \
                        "0.0139549, 0.0175778, 0.0216184, 0.0250262, 0.0331316, 0.0422680, 0.0698194, 0.0991876, 0.1781508, 0.2570967, 0.4675143, 0.6779234, 1.2386748, 1.7995004", \
                        "0.0167184, 0.0209183, 0.0255038, 0.0294652, 0.0381302, 0.0462665, 0.0714804, 0.0995288, 0.1781538, 0.2570951, 0.4675108, 0.6779295, 1.2386841, 1.7994861", \
                        "0.0216659, 0.0268148, 0.0324883, 0.0372940, 0.0479234, 0.0567366, 0.0785702, 0.1035409, 0.1782896, 0.2570990, 0.4675201, 0.6779287, 1.2386850, 1.7995038", \
                        "0.0261609, 0.0320632, 0.0385896, 0.0441845, 0.0563629, 0.0664447, 0.0882676, 0.1109855, 0.1806065, 0.2571363, 0.4675092, 0.6779278, 1.2386951, 1.7995155", \
                        "0.0342319, 0.0416593, 0.0496223, 0.0564182, 0.0713180, 0.0835159, 0.1099510, 0.1315723, 0.1926213, 0.2625280, 0.4675340, 0.6779282, 1.2386797, 1.7995027", \
                        "0.0418183, 0.0502853, 0.0594595, 0.0672313, 0.0843606, 0.0984366, 0.1287650, 0.1532528, 0.2103866, 0.2745968, 0.4689857, 0.6779148, 1.2386835, 1.7995000", \
                        "0.0560628, 0.0661873, 0.0774979, 0.0869370, 0.1077433, 0.1248360, 0.1616447, 0.1914331, 0.2552893, 0.3110898, 0.4852143, 0.6815122, 1.2386891, 1.7995040", \
                        "0.0693138, 0.0807783, 0.0934303, 0.1046462, 0.1285114, 0.1480903, 0.1903337, 0.2245548, 0.2975039, 0.3565831, 0.5149889, 0.6973100, 1.2382750, 1.7994764", \
                        "0.0824734, 0.0949089, 0.1089310, 0.1209889, 0.1480691, 0.1698351, 0.2168732, 0.2556642, 0.3359637, 0.4016375, 0.5534008, 0.7243161, 1.2423401, 1.7994791", \
                        "0.0953383, 0.1082569, 0.1235718, 0.1367012, 0.1662866, 0.1901038, 0.2414394, 0.2831490, 0.3714693, 0.4433880, 0.5964840, 0.7577810, 1.2535397, 1.7995166", \
                        "0.1207654, 0.1349662, 0.1513918, 0.1665040, 0.1996449, 0.2277590, 0.2865636, 0.3343664, 0.4360932, 0.5178972, 0.6914366, 0.8388591, 1.2967770, 1.8128947");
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
            capacitance : 0.0011157;
            rise_capacitance : 0.0011157;
            fall_capacitance : 0.0011156;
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
            max_capacitance : 0.1525777;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0401261, 0.0430588, 0.0458173, 0.0488619, 0.0519220, 0.0576262, 0.0640125, 0.0702653, 0.0825182, 0.1104410, 0.1381049, 0.2654053, 0.5592952, 1.2388431", \
                        "0.0438295, 0.0467539, 0.0495012, 0.0525326, 0.0554627, 0.0611048, 0.0674601, 0.0738861, 0.0861839, 0.1140926, 0.1417748, 0.2690992, 0.5629859, 1.2425653", \
                        "0.0513476, 0.0542296, 0.0569383, 0.0600311, 0.0629453, 0.0685929, 0.0747061, 0.0809261, 0.0931967, 0.1214335, 0.1491926, 0.2765421, 0.5704873, 1.2500336", \
                        "0.0636472, 0.0666148, 0.0693683, 0.0724498, 0.0751070, 0.0807326, 0.0870571, 0.0934579, 0.1057682, 0.1334142, 0.1611438, 0.2891926, 0.5830713, 1.2626572", \
                        "0.0778329, 0.0810607, 0.0839822, 0.0872044, 0.0902179, 0.0957072, 0.1020868, 0.1083302, 0.1206265, 0.1490340, 0.1769426, 0.3036365, 0.5988329, 1.2781279", \
                        "0.0858231, 0.0893259, 0.0923155, 0.0960283, 0.0991558, 0.1050669, 0.1115206, 0.1175197, 0.1297992, 0.1581538, 0.1860959, 0.3130472, 0.6081794, 1.2874977", \
                        "0.0906369, 0.0944645, 0.0978115, 0.1015091, 0.1048437, 0.1109187, 0.1175195, 0.1238420, 0.1361366, 0.1637747, 0.1920057, 0.3190650, 0.6142524, 1.2935656", \
                        "0.0939228, 0.0983881, 0.1024531, 0.1066256, 0.1103077, 0.1169186, 0.1238538, 0.1303532, 0.1427725, 0.1703933, 0.1980748, 0.3267508, 0.6189363, 1.3009525", \
                        "0.0925887, 0.0973935, 0.1017021, 0.1061961, 0.1103911, 0.1177723, 0.1251226, 0.1318980, 0.1446586, 0.1726814, 0.1999731, 0.3285039, 0.6210574, 1.3028634", \
                        "0.0877158, 0.0930045, 0.0976950, 0.1025598, 0.1069568, 0.1150337, 0.1228545, 0.1303167, 0.1431393, 0.1715441, 0.1988092, 0.3272804, 0.6197343, 1.3017266", \
                        "0.0806034, 0.0862153, 0.0916245, 0.0957596, 0.1003912, 0.1097590, 0.1183317, 0.1260049, 0.1399687, 0.1677343, 0.1953888, 0.3238487, 0.6161921, 1.2939434", \
                        "0.0624165, 0.0687696, 0.0744012, 0.0802369, 0.0855201, 0.0948883, 0.1042878, 0.1126383, 0.1268988, 0.1569415, 0.1843045, 0.3123427, 0.6077396, 1.2868836");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0133778, 0.0164095, 0.0194138, 0.0229280, 0.0264678, 0.0336494, 0.0420530, 0.0505223, 0.0675764, 0.1072124, 0.1469600, 0.3308328, 0.7560862, 1.7395517", \
                        "0.0133819, 0.0164150, 0.0194272, 0.0229278, 0.0264735, 0.0336576, 0.0420555, 0.0505296, 0.0675726, 0.1072120, 0.1469492, 0.3308284, 0.7561238, 1.7396946", \
                        "0.0134720, 0.0164940, 0.0195011, 0.0230049, 0.0265407, 0.0337025, 0.0420841, 0.0505395, 0.0675833, 0.1072150, 0.1469587, 0.3308655, 0.7560955, 1.7398901", \
                        "0.0145963, 0.0174872, 0.0204179, 0.0238328, 0.0272475, 0.0342465, 0.0424871, 0.0508360, 0.0677346, 0.1072319, 0.1469842, 0.3308130, 0.7559757, 1.7396394", \
                        "0.0172191, 0.0199447, 0.0226724, 0.0258556, 0.0291321, 0.0358305, 0.0438098, 0.0519745, 0.0686250, 0.1077906, 0.1473065, 0.3308776, 0.7561746, 1.7397370", \
                        "0.0197670, 0.0224374, 0.0250454, 0.0280727, 0.0311300, 0.0374651, 0.0451178, 0.0530346, 0.0693679, 0.1082891, 0.1477355, 0.3311214, 0.7562374, 1.7396303", \
                        "0.0223361, 0.0246810, 0.0274989, 0.0303273, 0.0332685, 0.0392820, 0.0465940, 0.0542436, 0.0701800, 0.1086728, 0.1480452, 0.3313770, 0.7562898, 1.7395614", \
                        "0.0260477, 0.0295140, 0.0321494, 0.0346135, 0.0376928, 0.0432800, 0.0500334, 0.0571788, 0.0722947, 0.1097166, 0.1486117, 0.3317923, 0.7566250, 1.7396884", \
                        "0.0299440, 0.0334148, 0.0357002, 0.0392407, 0.0420696, 0.0470739, 0.0537741, 0.0604734, 0.0748488, 0.1111109, 0.1494158, 0.3321166, 0.7569341, 1.7399457", \
                        "0.0327317, 0.0367321, 0.0399997, 0.0431599, 0.0461646, 0.0516017, 0.0577252, 0.0640572, 0.0777440, 0.1128571, 0.1504959, 0.3324095, 0.7572288, 1.7398449", \
                        "0.0354767, 0.0393810, 0.0428609, 0.0468210, 0.0499488, 0.0555347, 0.0615305, 0.0678280, 0.0808120, 0.1148291, 0.1518081, 0.3328503, 0.7573356, 1.7401792", \
                        "0.0402954, 0.0446096, 0.0485712, 0.0524322, 0.0561018, 0.0628354, 0.0691690, 0.0750042, 0.0873889, 0.1193847, 0.1549717, 0.3339612, 0.7577221, 1.7398887");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.1296360, 0.1338002, 0.1374939, 0.1413667, 0.1449353, 0.1513929, 0.1580665, 0.1641392, 0.1750555, 0.1966493, 0.2155240, 0.2906030, 0.4483601, 0.8071209", \
                        "0.1310817, 0.1352015, 0.1388804, 0.1427589, 0.1463178, 0.1527625, 0.1593918, 0.1654587, 0.1763701, 0.1979611, 0.2168369, 0.2919201, 0.4496899, 0.8082654", \
                        "0.1369013, 0.1410060, 0.1446772, 0.1485390, 0.1520835, 0.1585073, 0.1651549, 0.1712092, 0.1821039, 0.2036810, 0.2225559, 0.2976566, 0.4553446, 0.8146436", \
                        "0.1526432, 0.1567439, 0.1604066, 0.1642725, 0.1678134, 0.1742281, 0.1808644, 0.1869088, 0.1977908, 0.2193636, 0.2382478, 0.3129632, 0.4706610, 0.8300633", \
                        "0.1875025, 0.1915995, 0.1952533, 0.1990993, 0.2026273, 0.2090187, 0.2156320, 0.2216588, 0.2325187, 0.2540781, 0.2729685, 0.3481763, 0.5060241, 0.8649117", \
                        "0.2223427, 0.2265150, 0.2302169, 0.2341161, 0.2376888, 0.2441465, 0.2508244, 0.2569023, 0.2678398, 0.2895032, 0.3084548, 0.3837745, 0.5416594, 0.9005801", \
                        "0.2540939, 0.2584377, 0.2623003, 0.2663388, 0.2700211, 0.2766520, 0.2834910, 0.2897010, 0.3008623, 0.3228881, 0.3420527, 0.4173819, 0.5753278, 0.9342391", \
                        "0.3080865, 0.3127542, 0.3169010, 0.3212152, 0.3251595, 0.3321955, 0.3393916, 0.3458953, 0.3575031, 0.3802837, 0.4000265, 0.4772219, 0.6358316, 0.9947279", \
                        "0.3550704, 0.3600907, 0.3647629, 0.3693827, 0.3735877, 0.3805576, 0.3881775, 0.3950224, 0.4071415, 0.4316825, 0.4518828, 0.5301508, 0.6900118, 1.0490027", \
                        "0.3961780, 0.4015183, 0.4062495, 0.4111367, 0.4156101, 0.4235319, 0.4322858, 0.4394608, 0.4520890, 0.4762876, 0.4968609, 0.5778517, 0.7384523, 1.0992448", \
                        "0.4337319, 0.4392268, 0.4444310, 0.4496071, 0.4539462, 0.4628061, 0.4713416, 0.4789553, 0.4922971, 0.5189892, 0.5400201, 0.6197308, 0.7812289, 1.1436373", \
                        "0.5054765, 0.5115561, 0.5169267, 0.5225127, 0.5276069, 0.5366822, 0.5458462, 0.5540309, 0.5683609, 0.5952695, 0.6174490, 0.6993836, 0.8608061, 1.2227939");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0247520, 0.0274703, 0.0299132, 0.0325751, 0.0350244, 0.0396106, 0.0444697, 0.0490698, 0.0577093, 0.0764316, 0.0944070, 0.1772038, 0.3766838, 0.8527049", \
                        "0.0247399, 0.0274669, 0.0299288, 0.0325523, 0.0350281, 0.0395901, 0.0444689, 0.0490655, 0.0577109, 0.0764284, 0.0944053, 0.1772017, 0.3766814, 0.8527418", \
                        "0.0247254, 0.0274554, 0.0299186, 0.0325609, 0.0350297, 0.0395917, 0.0444794, 0.0490705, 0.0577182, 0.0764376, 0.0944127, 0.1772172, 0.3766786, 0.8527450", \
                        "0.0247429, 0.0274765, 0.0299380, 0.0325572, 0.0350532, 0.0395977, 0.0444894, 0.0491061, 0.0577461, 0.0764694, 0.0944334, 0.1772126, 0.3766606, 0.8528596", \
                        "0.0247913, 0.0275202, 0.0300292, 0.0326705, 0.0351274, 0.0397110, 0.0446137, 0.0492242, 0.0579652, 0.0765915, 0.0945359, 0.1772549, 0.3766874, 0.8528653", \
                        "0.0261722, 0.0289323, 0.0313384, 0.0339514, 0.0363882, 0.0408909, 0.0457102, 0.0502636, 0.0589412, 0.0773433, 0.0951302, 0.1773693, 0.3767698, 0.8528601", \
                        "0.0286934, 0.0313424, 0.0340736, 0.0366309, 0.0390377, 0.0434761, 0.0482318, 0.0527066, 0.0611233, 0.0793407, 0.0967904, 0.1781816, 0.3769488, 0.8527420", \
                        "0.0339103, 0.0366472, 0.0392042, 0.0418381, 0.0442933, 0.0488831, 0.0534909, 0.0578801, 0.0656427, 0.0836491, 0.1010563, 0.1816046, 0.3780743, 0.8530054", \
                        "0.0378653, 0.0408269, 0.0434559, 0.0461838, 0.0487880, 0.0533070, 0.0582308, 0.0624887, 0.0704994, 0.0879934, 0.1048354, 0.1848504, 0.3805155, 0.8533532", \
                        "0.0414040, 0.0443844, 0.0470398, 0.0499823, 0.0525821, 0.0573272, 0.0623020, 0.0667109, 0.0749097, 0.0915669, 0.1082872, 0.1872517, 0.3825811, 0.8546007", \
                        "0.0444157, 0.0474239, 0.0502514, 0.0532379, 0.0559184, 0.0608555, 0.0659827, 0.0704608, 0.0786784, 0.0952285, 0.1121112, 0.1891897, 0.3840846, 0.8557824", \
                        "0.0495095, 0.0526103, 0.0556086, 0.0587259, 0.0616059, 0.0668569, 0.0731059, 0.0778986, 0.0861698, 0.1028092, 0.1179073, 0.1934468, 0.3860260, 0.8577708");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0433983, 0.0463486, 0.0491125, 0.0522787, 0.0552372, 0.0609507, 0.0673554, 0.0736316, 0.0859300, 0.1139484, 0.1416896, 0.2691670, 0.5631932, 1.2428358", \
                        "0.0470340, 0.0499833, 0.0527430, 0.0557867, 0.0587270, 0.0643853, 0.0707561, 0.0772107, 0.0895451, 0.1175937, 0.1452797, 0.2727702, 0.5668021, 1.2464513", \
                        "0.0547047, 0.0577076, 0.0604516, 0.0634838, 0.0664118, 0.0718540, 0.0781928, 0.0844264, 0.0966674, 0.1250095, 0.1528090, 0.2802904, 0.5743692, 1.2540128", \
                        "0.0684467, 0.0714031, 0.0742054, 0.0772286, 0.0798518, 0.0854745, 0.0917956, 0.0982068, 0.1105318, 0.1381792, 0.1659353, 0.2941044, 0.5881090, 1.2677977", \
                        "0.0854080, 0.0886113, 0.0915478, 0.0947009, 0.0977024, 0.1031311, 0.1095009, 0.1157382, 0.1280308, 0.1564609, 0.1843846, 0.3111128, 0.6064513, 1.2858647", \
                        "0.0956983, 0.0989542, 0.1024421, 0.1057293, 0.1088182, 0.1146919, 0.1211854, 0.1270848, 0.1393601, 0.1673874, 0.1957125, 0.3226643, 0.6179545, 1.2973626", \
                        "0.1025894, 0.1062869, 0.1095322, 0.1127610, 0.1164427, 0.1224339, 0.1289890, 0.1352894, 0.1472524, 0.1752063, 0.2034950, 0.3305429, 0.6258654, 1.3052818", \
                        "0.1095747, 0.1139700, 0.1176699, 0.1219276, 0.1254753, 0.1319037, 0.1385940, 0.1451758, 0.1575021, 0.1851220, 0.2128268, 0.3416048, 0.6358459, 1.3160034", \
                        "0.1116453, 0.1163713, 0.1204765, 0.1246764, 0.1288618, 0.1359821, 0.1431069, 0.1497432, 0.1620685, 0.1900055, 0.2176581, 0.3463330, 0.6417716, 1.3208345", \
                        "0.1100789, 0.1151306, 0.1197412, 0.1242197, 0.1283863, 0.1362367, 0.1440506, 0.1506143, 0.1637665, 0.1916633, 0.2193104, 0.3478982, 0.6403436, 1.3224607", \
                        "0.1060999, 0.1114605, 0.1163140, 0.1206692, 0.1256169, 0.1334946, 0.1416690, 0.1494165, 0.1623266, 0.1908368, 0.2185519, 0.3471648, 0.6394727, 1.3172845", \
                        "0.0936806, 0.0997249, 0.1050798, 0.1106088, 0.1156013, 0.1227061, 0.1316395, 0.1404287, 0.1553034, 0.1836872, 0.2120025, 0.3408937, 0.6364270, 1.3155245");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0137519, 0.0167839, 0.0198047, 0.0233040, 0.0268309, 0.0339878, 0.0423476, 0.0508010, 0.0678187, 0.1074222, 0.1471489, 0.3309758, 0.7561114, 1.7397055", \
                        "0.0137805, 0.0167819, 0.0198005, 0.0233028, 0.0268284, 0.0339942, 0.0423539, 0.0508057, 0.0678157, 0.1074219, 0.1471457, 0.3309680, 0.7562985, 1.7398486", \
                        "0.0137559, 0.0167988, 0.0198152, 0.0233170, 0.0268432, 0.0340012, 0.0423675, 0.0508130, 0.0678196, 0.1074182, 0.1471379, 0.3309946, 0.7562106, 1.7399715", \
                        "0.0145612, 0.0174918, 0.0204422, 0.0238680, 0.0273257, 0.0343295, 0.0426120, 0.0509835, 0.0679013, 0.1074370, 0.1471199, 0.3310008, 0.7561392, 1.7397510", \
                        "0.0168783, 0.0196597, 0.0224222, 0.0256677, 0.0289752, 0.0357250, 0.0437839, 0.0519714, 0.0686605, 0.1078562, 0.1474213, 0.3310128, 0.7563734, 1.7397814", \
                        "0.0191511, 0.0218348, 0.0244779, 0.0275518, 0.0306901, 0.0371587, 0.0448817, 0.0529007, 0.0693282, 0.1083160, 0.1477989, 0.3311984, 0.7562312, 1.7395977", \
                        "0.0211517, 0.0238473, 0.0265538, 0.0295099, 0.0325144, 0.0386669, 0.0461604, 0.0539180, 0.0700143, 0.1086812, 0.1480671, 0.3314352, 0.7563724, 1.7395438", \
                        "0.0249019, 0.0277732, 0.0306950, 0.0335064, 0.0363802, 0.0420815, 0.0490258, 0.0563291, 0.0717388, 0.1095178, 0.1485611, 0.3318802, 0.7567822, 1.7400077", \
                        "0.0280202, 0.0316740, 0.0343869, 0.0373566, 0.0399952, 0.0456550, 0.0521130, 0.0590605, 0.0737924, 0.1106242, 0.1492235, 0.3321546, 0.7569371, 1.7399900", \
                        "0.0309003, 0.0347695, 0.0377304, 0.0409249, 0.0437013, 0.0490883, 0.0554164, 0.0620099, 0.0761563, 0.1119915, 0.1500882, 0.3323951, 0.7571511, 1.7402185", \
                        "0.0333385, 0.0371587, 0.0407950, 0.0440794, 0.0470680, 0.0524497, 0.0586817, 0.0650915, 0.0786797, 0.1135762, 0.1510899, 0.3327975, 0.7575410, 1.7399837", \
                        "0.0376573, 0.0419295, 0.0454750, 0.0492715, 0.0525012, 0.0586815, 0.0651089, 0.0711995, 0.0840172, 0.1171659, 0.1535204, 0.3336193, 0.7577675, 1.7400242");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.1408966, 0.1450300, 0.1487155, 0.1526938, 0.1561451, 0.1625959, 0.1693891, 0.1753356, 0.1862503, 0.2078433, 0.2267179, 0.3017899, 0.4595413, 0.8182965", \
                        "0.1434337, 0.1475524, 0.1512243, 0.1552196, 0.1586621, 0.1651028, 0.1718889, 0.1777955, 0.1887056, 0.2102973, 0.2291723, 0.3043307, 0.4620135, 0.8205868", \
                        "0.1500080, 0.1541111, 0.1577754, 0.1616070, 0.1651930, 0.1716202, 0.1782359, 0.1841561, 0.1950560, 0.2166399, 0.2355167, 0.3106180, 0.4683059, 0.8275602", \
                        "0.1632569, 0.1673645, 0.1710305, 0.1748568, 0.1784409, 0.1848613, 0.1914671, 0.1975588, 0.2084529, 0.2300414, 0.2489317, 0.3241030, 0.4819171, 0.8407589", \
                        "0.1904904, 0.1945910, 0.1982521, 0.2020828, 0.2056443, 0.2120475, 0.2186479, 0.2247154, 0.2355957, 0.2571803, 0.2760798, 0.3512860, 0.5091190, 0.8679918", \
                        "0.2173840, 0.2215842, 0.2253292, 0.2292077, 0.2328614, 0.2393679, 0.2460343, 0.2521988, 0.2631845, 0.2849051, 0.3035112, 0.3788780, 0.5367478, 0.8956354", \
                        "0.2404954, 0.2448169, 0.2486792, 0.2527517, 0.2574670, 0.2641941, 0.2705216, 0.2774235, 0.2887061, 0.3109007, 0.3301590, 0.4059192, 0.5634761, 0.9223594", \
                        "0.2853507, 0.2899174, 0.2939761, 0.2983071, 0.3021530, 0.3091884, 0.3165028, 0.3230215, 0.3348075, 0.3579122, 0.3778445, 0.4552333, 0.6138987, 0.9727948", \
                        "0.3240852, 0.3285605, 0.3328795, 0.3374169, 0.3424899, 0.3498525, 0.3575257, 0.3642913, 0.3765594, 0.4004996, 0.4210375, 0.5011158, 0.6608003, 1.0198380", \
                        "0.3601304, 0.3653678, 0.3698416, 0.3745175, 0.3788215, 0.3868333, 0.3946931, 0.4018029, 0.4153148, 0.4399816, 0.4619472, 0.5431617, 0.7037213, 1.0645021", \
                        "0.3944127, 0.3997022, 0.4048552, 0.4093101, 0.4142463, 0.4222607, 0.4305116, 0.4379020, 0.4520489, 0.4774483, 0.4990256, 0.5813222, 0.7432490, 1.1045431", \
                        "0.4597097, 0.4649070, 0.4703786, 0.4751413, 0.4799761, 0.4885669, 0.4973335, 0.5049995, 0.5190831, 0.5461455, 0.5692550, 0.6533885, 0.8172072, 1.1782394");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0247466, 0.0274649, 0.0299169, 0.0325613, 0.0350221, 0.0395877, 0.0444610, 0.0490640, 0.0577018, 0.0764211, 0.0943936, 0.1772072, 0.3766849, 0.8528680", \
                        "0.0247269, 0.0274720, 0.0299258, 0.0325496, 0.0350277, 0.0395897, 0.0444684, 0.0490650, 0.0577047, 0.0764256, 0.0943983, 0.1771978, 0.3766821, 0.8528701", \
                        "0.0247378, 0.0274654, 0.0299379, 0.0325564, 0.0350156, 0.0395775, 0.0444644, 0.0490728, 0.0577115, 0.0764312, 0.0944050, 0.1772060, 0.3766785, 0.8528562", \
                        "0.0247470, 0.0274705, 0.0299156, 0.0325758, 0.0350333, 0.0396016, 0.0444848, 0.0490821, 0.0577296, 0.0764488, 0.0944193, 0.1772145, 0.3766656, 0.8528745", \
                        "0.0248827, 0.0276213, 0.0300849, 0.0327039, 0.0352015, 0.0397741, 0.0446698, 0.0492615, 0.0579785, 0.0765875, 0.0945314, 0.1772604, 0.3766744, 0.8528875", \
                        "0.0263701, 0.0290257, 0.0314387, 0.0341495, 0.0365270, 0.0411241, 0.0459307, 0.0504660, 0.0590913, 0.0774823, 0.0952506, 0.1774282, 0.3767682, 0.8527314", \
                        "0.0282772, 0.0310826, 0.0335908, 0.0362277, 0.0387565, 0.0433450, 0.0482014, 0.0527019, 0.0612220, 0.0795092, 0.0968815, 0.1782864, 0.3770167, 0.8528939", \
                        "0.0311788, 0.0342347, 0.0368436, 0.0397264, 0.0423510, 0.0470957, 0.0521594, 0.0568304, 0.0655032, 0.0834817, 0.1010063, 0.1814842, 0.3780249, 0.8529794", \
                        "0.0338852, 0.0368803, 0.0395715, 0.0425497, 0.0452258, 0.0502508, 0.0553891, 0.0601858, 0.0689999, 0.0876030, 0.1051401, 0.1847823, 0.3800793, 0.8534204", \
                        "0.0364204, 0.0395074, 0.0422480, 0.0453116, 0.0480293, 0.0532544, 0.0585144, 0.0634012, 0.0720154, 0.0907094, 0.1085638, 0.1876343, 0.3818966, 0.8541343", \
                        "0.0388025, 0.0418926, 0.0447329, 0.0478218, 0.0506047, 0.0558848, 0.0613082, 0.0662874, 0.0751325, 0.0938801, 0.1118464, 0.1905476, 0.3834698, 0.8548866", \
                        "0.0430441, 0.0461842, 0.0492333, 0.0524028, 0.0553781, 0.0608135, 0.0663799, 0.0721554, 0.0813975, 0.1002822, 0.1177190, 0.1951002, 0.3862670, 0.8562884");
                }
            }
        }
    }
}
