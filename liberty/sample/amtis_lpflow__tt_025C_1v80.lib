library ("amtis_lpflow__tt_025C_1v80") {
    /* amtis liberty tt_025C_1v80 from the fitted surfaces of sky130_fd_sc_hd__lpflow_clkinvkapwr_2 (training run cb790672ea450c06) sky130_fd_sc_hd__lpflow_inputiso1p_1 (training run 9acb5d69574065f6). Entries simulated at the corner, one row transient each: sky130_fd_sc_hd__lpflow_clkinvkapwr_2: 92 of 786; rise_transition A to Y at 0.0637407 ns, 0.0005 pF; rise_transition A to Y at 0.085627 ns, 0.0013325 pF; rise_transition A to Y at 0.085627 ns, 0.0024419 pF; rise_transition A to Y at 0.130403 ns, 0.0024419 pF; rise_transition A to Y at 0.130403 ns, 0.0035513 pF; rise_transition A to Y at 0.175178 ns, 0.0035513 pF; rise_transition A to Y at 0.175178 ns, 0.0065079 pF; cell_rise A to Y at 0.266782 ns, 0.0005 pF; rise_transition A to Y at 0.266782 ns, 0.0005 pF; rise_transition A to Y at 0.266782 ns, 0.0065079 pF; rise_transition A to Y at 0.266782 ns, 0.0094645 pF; cell_rise A to Y at 0.358386 ns, 0.0005 pF; cell_fall A to Y at 0.358386 ns, 0.0005 pF; rise_transition A to Y at 0.358386 ns, 0.0005 pF; cell_rise A to Y at 0.358386 ns, 0.0013325 pF; rise_transition A to Y at 0.358386 ns, 0.0094645 pF; cell_rise A to Y at 0.545792 ns, 0.0005 pF; cell_fall A to Y at 0.545792 ns, 0.0005 pF; rise_transition A to Y at 0.545792 ns, 0.0005 pF; cell_rise A to Y at 0.545792 ns, 0.0013325 pF; cell_fall A to Y at 0.545792 ns, 0.0013325 pF; rise_transition A to Y at 0.545792 ns, 0.0013325 pF; cell_rise A to Y at 0.545792 ns, 0.0024419 pF; cell_fall A to Y at 0.545792 ns, 0.0024419 pF; rise_transition A to Y at 0.545792 ns, 0.017344 pF; rise_transition A to Y at 0.545792 ns, 0.0252235 pF; cell_rise A to Y at 0.733198 ns, 0.0005 pF; cell_fall A to Y at 0.733198 ns, 0.0005 pF; rise_transition A to Y at 0.733198 ns, 0.0005 pF; fall_transition A to Y at 0.733198 ns, 0.0005 pF; cell_rise A to Y at 0.733198 ns, 0.0013325 pF; cell_fall A to Y at 0.733198 ns, 0.0013325 pF; rise_transition A to Y at 0.733198 ns, 0.0013325 pF; cell_rise A to Y at 0.733198 ns, 0.0024419 pF; cell_fall A to Y at 0.733198 ns, 0.0024419 pF; cell_rise A to Y at 0.733198 ns, 0.0035513 pF; cell_fall A to Y at 0.733198 ns, 0.0035513 pF; rise_transition A to Y at 0.733198 ns, 0.017344 pF; rise_transition A to Y at 0.733198 ns, 0.0252235 pF; cell_rise A to Y at 0.924898 ns, 0.0005 pF; cell_fall A to Y at 0.924898 ns, 0.0005 pF; rise_transition A to Y at 0.924898 ns, 0.0005 pF; fall_transition A to Y at 0.924898 ns, 0.0005 pF; cell_rise A to Y at 0.924898 ns, 0.0013325 pF; cell_fall A to Y at 0.924898 ns, 0.0013325 pF; rise_transition A to Y at 0.924898 ns, 0.0013325 pF; cell_rise A to Y at 0.924898 ns, 0.0024419 pF; cell_fall A to Y at 0.924898 ns, 0.0024419 pF; rise_transition A to Y at 0.924898 ns, 0.0024419 pF; cell_rise A to Y at 0.924898 ns, 0.0035513 pF; cell_fall A to Y at 0.924898 ns, 0.0035513 pF; rise_transition A to Y at 0.924898 ns, 0.0252235 pF; rise_transition A to Y at 0.924898 ns, 0.046223 pF; cell_rise A to Y at 1.1166 ns, 0.0005 pF; cell_fall A to Y at 1.1166 ns, 0.0005 pF; rise_transition A to Y at 1.1166 ns, 0.0005 pF; fall_transition A to Y at 1.1166 ns, 0.0005 pF; cell_rise A to Y at 1.1166 ns, 0.0013325 pF; cell_fall A to Y at 1.1166 ns, 0.0013325 pF; rise_transition A to Y at 1.1166 ns, 0.0013325 pF; fall_transition A to Y at 1.1166 ns, 0.0013325 pF; cell_rise A to Y at 1.1166 ns, 0.0024419 pF; cell_fall A to Y at 1.1166 ns, 0.0024419 pF; rise_transition A to Y at 1.1166 ns, 0.0024419 pF; cell_rise A to Y at 1.1166 ns, 0.0035513 pF; cell_fall A to Y at 1.1166 ns, 0.0035513 pF; rise_transition A to Y at 1.1166 ns, 0.0035513 pF; cell_rise A to Y at 1.1166 ns, 0.0065079 pF; cell_fall A to Y at 1.1166 ns, 0.0065079 pF; rise_transition A to Y at 1.1166 ns, 0.0252235 pF; rise_transition A to Y at 1.1166 ns, 0.046223 pF; cell_rise A to Y at 1.5 ns, 0.0005 pF; cell_fall A to Y at 1.5 ns, 0.0005 pF; rise_transition A to Y at 1.5 ns, 0.0005 pF; fall_transition A to Y at 1.5 ns, 0.0005 pF; cell_rise A to Y at 1.5 ns, 0.0013325 pF; cell_fall A to Y at 1.5 ns, 0.0013325 pF; rise_transition A to Y at 1.5 ns, 0.0013325 pF; fall_transition A to Y at 1.5 ns, 0.0013325 pF; cell_rise A to Y at 1.5 ns, 0.0024419 pF; cell_fall A to Y at 1.5 ns, 0.0024419 pF; rise_transition A to Y at 1.5 ns, 0.0024419 pF; fall_transition A to Y at 1.5 ns, 0.0024419 pF; cell_rise A to Y at 1.5 ns, 0.0035513 pF; cell_fall A to Y at 1.5 ns, 0.0035513 pF; rise_transition A to Y at 1.5 ns, 0.0035513 pF; cell_rise A to Y at 1.5 ns, 0.0065079 pF; cell_fall A to Y at 1.5 ns, 0.0065079 pF; cell_rise A to Y at 1.5 ns, 0.0094645 pF; cell_fall A to Y at 1.5 ns, 0.0094645 pF; rise_transition A to Y at 1.5 ns, 0.046223 pF; rise_transition A to Y at 1.5 ns, 0.0672224 pF. sky130_fd_sc_hd__lpflow_inputiso1p_1: 89 of 1348; fall_transition A to X at 0.545792 ns, 0.0005 pF; fall_transition A to X at 0.545792 ns, 0.0008283 pF; fall_transition A to X at 0.545792 ns, 0.0011566 pF; fall_transition A to X at 0.545792 ns, 0.0015362 pF; fall_transition A to X at 0.545792 ns, 0.0019159 pF; fall_transition A to X at 0.733198 ns, 0.0005 pF; fall_transition A to X at 0.733198 ns, 0.0008283 pF; fall_transition A to X at 0.733198 ns, 0.0011566 pF; fall_transition A to X at 0.733198 ns, 0.0015362 pF; fall_transition A to X at 0.733198 ns, 0.0019159 pF; fall_transition A to X at 0.733198 ns, 0.0026752 pF; rise_transition A to X at 0.924898 ns, 0.0005 pF; fall_transition A to X at 0.924898 ns, 0.0005 pF; fall_transition A to X at 0.924898 ns, 0.0008283 pF; fall_transition A to X at 0.924898 ns, 0.0011566 pF; fall_transition A to X at 0.924898 ns, 0.0015362 pF; fall_transition A to X at 0.924898 ns, 0.0019159 pF; fall_transition A to X at 0.924898 ns, 0.0026752 pF; fall_transition A to X at 0.924898 ns, 0.0035535 pF; fall_transition A to X at 0.924898 ns, 0.0044317 pF; rise_transition A to X at 1.1166 ns, 0.0005 pF; fall_transition A to X at 1.1166 ns, 0.0005 pF; rise_transition A to X at 1.1166 ns, 0.0008283 pF; fall_transition A to X at 1.1166 ns, 0.0008283 pF; cell_rise A to X at 1.1166 ns, 0.0011566 pF; rise_transition A to X at 1.1166 ns, 0.0011566 pF; fall_transition A to X at 1.1166 ns, 0.0011566 pF; fall_transition A to X at 1.1166 ns, 0.0015362 pF; fall_transition A to X at 1.1166 ns, 0.0019159 pF; fall_transition A to X at 1.1166 ns, 0.0026752 pF; fall_transition A to X at 1.1166 ns, 0.0035535 pF; fall_transition A to X at 1.1166 ns, 0.0044317 pF; fall_transition A to X at 1.1166 ns, 0.0061881 pF; cell_rise A to X at 1.5 ns, 0.0005 pF; rise_transition A to X at 1.5 ns, 0.0005 pF; fall_transition A to X at 1.5 ns, 0.0005 pF; cell_rise A to X at 1.5 ns, 0.0008283 pF; rise_transition A to X at 1.5 ns, 0.0008283 pF; fall_transition A to X at 1.5 ns, 0.0008283 pF; cell_rise A to X at 1.5 ns, 0.0011566 pF; rise_transition A to X at 1.5 ns, 0.0011566 pF; fall_transition A to X at 1.5 ns, 0.0011566 pF; cell_rise A to X at 1.5 ns, 0.0015362 pF; rise_transition A to X at 1.5 ns, 0.0015362 pF; fall_transition A to X at 1.5 ns, 0.0015362 pF; cell_rise A to X at 1.5 ns, 0.0019159 pF; rise_transition A to X at 1.5 ns, 0.0019159 pF; fall_transition A to X at 1.5 ns, 0.0019159 pF; cell_rise A to X at 1.5 ns, 0.0026752 pF; fall_transition A to X at 1.5 ns, 0.0026752 pF; cell_rise A to X at 1.5 ns, 0.0035535 pF; cell_rise A to X at 1.5 ns, 0.0044317 pF; fall_transition SLEEP to X at 0.545792 ns, 0.0005 pF; fall_transition SLEEP to X at 0.733198 ns, 0.0005 pF; fall_transition SLEEP to X at 0.733198 ns, 0.0008283 pF; fall_transition SLEEP to X at 0.733198 ns, 0.0011566 pF; fall_transition SLEEP to X at 0.733198 ns, 0.0015362 pF; fall_transition SLEEP to X at 0.733198 ns, 0.0019159 pF; fall_transition SLEEP to X at 0.924898 ns, 0.0005 pF; fall_transition SLEEP to X at 0.924898 ns, 0.0008283 pF; fall_transition SLEEP to X at 0.924898 ns, 0.0011566 pF; fall_transition SLEEP to X at 0.924898 ns, 0.0015362 pF; fall_transition SLEEP to X at 0.924898 ns, 0.0019159 pF; rise_transition SLEEP to X at 1.1166 ns, 0.0005 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0005 pF; rise_transition SLEEP to X at 1.1166 ns, 0.0008283 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0008283 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0011566 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0015362 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0019159 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0026752 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0035535 pF; fall_transition SLEEP to X at 1.1166 ns, 0.0044317 pF; cell_rise SLEEP to X at 1.5 ns, 0.0005 pF; rise_transition SLEEP to X at 1.5 ns, 0.0005 pF; fall_transition SLEEP to X at 1.5 ns, 0.0005 pF; cell_rise SLEEP to X at 1.5 ns, 0.0008283 pF; rise_transition SLEEP to X at 1.5 ns, 0.0008283 pF; fall_transition SLEEP to X at 1.5 ns, 0.0008283 pF; cell_rise SLEEP to X at 1.5 ns, 0.0011566 pF; rise_transition SLEEP to X at 1.5 ns, 0.0011566 pF; fall_transition SLEEP to X at 1.5 ns, 0.0011566 pF; cell_rise SLEEP to X at 1.5 ns, 0.0015362 pF; rise_transition SLEEP to X at 1.5 ns, 0.0015362 pF; fall_transition SLEEP to X at 1.5 ns, 0.0015362 pF; cell_rise SLEEP to X at 1.5 ns, 0.0019159 pF; fall_transition SLEEP to X at 1.5 ns, 0.0019159 pF; fall_transition SLEEP to X at 1.5 ns, 0.0026752 pF; fall_transition SLEEP to X at 1.5 ns, 0.0035535 pF. */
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
            capacitance : 0.0044953;
            rise_capacitance : 0.0044955;
            fall_capacitance : 0.0044951;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            power_down_function : "(!KAPWR+VGND)";
            max_capacitance : 0.4230149;
            related_power_pin : "KAPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0013325, 0.0024419, 0.0035513, 0.0065079, 0.0094645, 0.0173440, 0.0252235, 0.0462230, 0.0672224, 0.1231875, 0.1791525, 0.3283034, 0.4774542");
                    values ("0.0122392, 0.0146404, 0.0177211, 0.0206747, 0.0282239, 0.0356342, 0.0550502, 0.0744059, 0.1258599, 0.1772623, 0.3141992, 0.4511012, 0.8159635, 1.1808201", \
                        "0.0169383, 0.0193245, 0.0223087, 0.0252318, 0.0328508, 0.0402207, 0.0597249, 0.0791535, 0.1305442, 0.1819700, 0.3189252, 0.4558433, 0.8207138, 1.1855232", \
                        "0.0238647, 0.0277132, 0.0316452, 0.0348978, 0.0424802, 0.0499173, 0.0694085, 0.0888886, 0.1403894, 0.1919109, 0.3286269, 0.4655567, 0.8304399, 1.1952626", \
                        "0.0295349, 0.0342367, 0.0391688, 0.0435166, 0.0525219, 0.0600310, 0.0795611, 0.0990941, 0.1505424, 0.2018576, 0.3385683, 0.4755106, 0.8404004, 1.2052312", \
                        "0.0342092, 0.0399778, 0.0459743, 0.0508484, 0.0614756, 0.0699522, 0.0896316, 0.1091331, 0.1605522, 0.2118260, 0.3490371, 0.4854650, 0.8503623, 1.2152022", \
                        "0.0423772, 0.0496448, 0.0573826, 0.0639533, 0.0771249, 0.0880981, 0.1104662, 0.1298409, 0.1815962, 0.2327024, 0.3694802, 0.5066346, 0.8707770, 1.2356023", \
                        "0.0496867, 0.0580385, 0.0671849, 0.0748366, 0.0911540, 0.1034286, 0.1299088, 0.1506286, 0.2023170, 0.2539992, 0.3906260, 0.5271503, 0.8925099, 1.2560183", \
                        "0.0610540, 0.0727767, 0.0847678, 0.0940775, 0.1147637, 0.1314024, 0.1648142, 0.1904068, 0.2452774, 0.2964923, 0.4329071, 0.5700813, 0.9344824, 1.2997297", \
                        "0.0715100, 0.0844584, 0.0996726, 0.1111696, 0.1351411, 0.1546254, 0.1939550, 0.2254240, 0.2873273, 0.3392024, 0.4765285, 0.6124084, 0.9764907, 1.3417735", \
                        "0.0902979, 0.1063020, 0.1237944, 0.1412926, 0.1716399, 0.1956677, 0.2463130, 0.2862721, 0.3648572, 0.4256103, 0.5637925, 0.7010538, 1.0645091, 1.4278221", \
                        "0.1071504, 0.1255793, 0.1458984, 0.1630674, 0.2026590, 0.2320108, 0.2913447, 0.3385521, 0.4307726, 0.5035094, 0.6520509, 0.7883545, 1.1543346, 1.5165701", \
                        "0.1231804, 0.1437467, 0.1664521, 0.1857948, 0.2311084, 0.2646142, 0.3323124, 0.3858320, 0.4936568, 0.5760549, 0.7402588, 0.8779633, 1.2434411, 1.6053255", \
                        "0.1384361, 0.1607889, 0.1856458, 0.2068514, 0.2531991, 0.2944942, 0.3698417, 0.4292952, 0.5503526, 0.6394579, 0.8237977, 0.9681530, 1.3327049, 1.6986793", \
                        "0.1672524, 0.1927479, 0.2211678, 0.2456380, 0.2993594, 0.3431817, 0.4392961, 0.5078737, 0.6507138, 0.7597238, 0.9762920, 1.1418592, 1.5117028, 1.8770297");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0013325, 0.0024419, 0.0035513, 0.0065079, 0.0094645, 0.0173440, 0.0252235, 0.0462230, 0.0672224, 0.1231875, 0.1791525, 0.3283034, 0.4774542");
                    values ("0.0062773, 0.0091691, 0.0130473, 0.0169255, 0.0272484, 0.0375617, 0.0650502, 0.0925294, 0.1657683, 0.2390047, 0.4340891, 0.6292427, 1.1493791, 1.6694637", \
                        "0.0075076, 0.0098097, 0.0133347, 0.0171044, 0.0272473, 0.0375627, 0.0650474, 0.0925362, 0.1657651, 0.2389833, 0.4340960, 0.6293458, 1.1493771, 1.6692615", \
                        "0.0118652, 0.0141904, 0.0167165, 0.0194641, 0.0282543, 0.0379180, 0.0650396, 0.0925318, 0.1657679, 0.2390019, 0.4341016, 0.6293486, 1.1493124, 1.6694920", \
                        "0.0153125, 0.0181120, 0.0213128, 0.0240876, 0.0312832, 0.0398652, 0.0654552, 0.0925315, 0.1657415, 0.2390039, 0.4341158, 0.6292984, 1.1493016, 1.6695515", \
                        "0.0180164, 0.0217882, 0.0255477, 0.0284758, 0.0357902, 0.0431108, 0.0668936, 0.0930108, 0.1657556, 0.2389769, 0.4340905, 0.6293135, 1.1493886, 1.6694322", \
                        "0.0237057, 0.0278810, 0.0330282, 0.0368793, 0.0450074, 0.0523868, 0.0724817, 0.0961912, 0.1660449, 0.2389932, 0.4341301, 0.6293361, 1.1492891, 1.6695574", \
                        "0.0287297, 0.0339012, 0.0390791, 0.0442527, 0.0540269, 0.0615833, 0.0805154, 0.1019264, 0.1678997, 0.2392268, 0.4341132, 0.6292321, 1.1493676, 1.6693531", \
                        "0.0385114, 0.0443786, 0.0513310, 0.0569876, 0.0698558, 0.0797080, 0.0998525, 0.1191779, 0.1765525, 0.2439092, 0.4341239, 0.6292825, 1.1492961, 1.6695788", \
                        "0.0465631, 0.0540080, 0.0620631, 0.0687842, 0.0828791, 0.0954714, 0.1186890, 0.1381189, 0.1907943, 0.2517239, 0.4355020, 0.6292429, 1.1492910, 1.6692187", \
                        "0.0610981, 0.0711737, 0.0815181, 0.0900432, 0.1083077, 0.1227988, 0.1541440, 0.1779540, 0.2277837, 0.2805096, 0.4469032, 0.6323442, 1.1493245, 1.6692575", \
                        "0.0741931, 0.0859129, 0.0987217, 0.1090078, 0.1303621, 0.1477320, 0.1849196, 0.2125100, 0.2676530, 0.3185946, 0.4690538, 0.6431478, 1.1494769, 1.6693849", \
                        "0.0868173, 0.0999065, 0.1143056, 0.1265995, 0.1514259, 0.1707986, 0.2116059, 0.2450209, 0.3097329, 0.3582362, 0.4989370, 0.6616543, 1.1525615, 1.6691853", \
                        "0.0987278, 0.1129572, 0.1289089, 0.1424634, 0.1709049, 0.1927357, 0.2376392, 0.2753093, 0.3464806, 0.3993196, 0.5340193, 0.6876831, 1.1604141, 1.6700352", \
                        "0.1220047, 0.1379022, 0.1560606, 0.1718707, 0.2060348, 0.2327691, 0.2856189, 0.3271029, 0.4144521, 0.4795609, 0.6132988, 0.7538282, 1.1885755, 1.6790038");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0013325, 0.0024419, 0.0035513, 0.0065079, 0.0094645, 0.0173440, 0.0252235, 0.0462230, 0.0672224, 0.1231875, 0.1791525, 0.3283034, 0.4774542");
                    values ("0.0128980, 0.0155912, 0.0189694, 0.0221820, 0.0303243, 0.0381893, 0.0587639, 0.0791219, 0.1331618, 0.1871158, 0.3308194, 0.4744888, 0.8573447, 1.2401876", \
                        "0.0161919, 0.0188719, 0.0221808, 0.0254006, 0.0336486, 0.0416203, 0.0623352, 0.0828298, 0.1369776, 0.1909768, 0.3347279, 0.4784155, 0.8612907, 1.2441400", \
                        "0.0206376, 0.0246025, 0.0289744, 0.0327158, 0.0410370, 0.0490349, 0.0698976, 0.0904437, 0.1448191, 0.1988936, 0.3427304, 0.4864541, 0.8693655, 1.2522294", \
                        "0.0236571, 0.0285742, 0.0339903, 0.0386116, 0.0487547, 0.0569559, 0.0778185, 0.0984109, 0.1527771, 0.2070173, 0.3509263, 0.4946819, 0.8776291, 1.2605070", \
                        "0.0258305, 0.0315645, 0.0378814, 0.0432764, 0.0551049, 0.0647289, 0.0858837, 0.1064688, 0.1608763, 0.2151639, 0.3591304, 0.5029126, 0.8858917, 1.2687841", \
                        "0.0287920, 0.0359580, 0.0437840, 0.0504980, 0.0652099, 0.0772567, 0.1025145, 0.1231960, 0.1775711, 0.2317352, 0.3759421, 0.5197679, 0.9028017, 1.2857193", \
                        "0.0305687, 0.0389532, 0.0481163, 0.0559545, 0.0730946, 0.0870590, 0.1166045, 0.1400824, 0.1944207, 0.2485539, 0.3927948, 0.5366460, 0.9197215, 1.3026589", \
                        "0.0322978, 0.0426364, 0.0541564, 0.0639592, 0.0852611, 0.1026764, 0.1393961, 0.1688339, 0.2291026, 0.2832355, 0.4270896, 0.5708516, 0.9543624, 1.3373283", \
                        "0.0311612, 0.0445818, 0.0578604, 0.0692752, 0.0941799, 0.1144978, 0.1573659, 0.1914063, 0.2623399, 0.3181288, 0.4618279, 0.6055221, 0.9890459, 1.3720200", \
                        "0.0275731, 0.0429012, 0.0598463, 0.0749189, 0.1067304, 0.1319848, 0.1853898, 0.2278333, 0.3159755, 0.3855046, 0.5333886, 0.6767846, 1.0594064, 1.4430784", \
                        "0.0219365, 0.0397716, 0.0593435, 0.0760788, 0.1144821, 0.1441117, 0.2063151, 0.2558367, 0.3584837, 0.4396284, 0.6057890, 0.7484793, 1.1306510, 1.5132117", \
                        "0.0149612, 0.0347549, 0.0568232, 0.0756196, 0.1183125, 0.1528114, 0.2230994, 0.2789825, 0.3948956, 0.4859181, 0.6742226, 0.8219949, 1.2037491, 1.5860927", \
                        "0.0070759, 0.0289025, 0.0529126, 0.0735334, 0.1189515, 0.1577465, 0.2367715, 0.2982258, 0.4261137, 0.5265784, 0.7338954, 0.8960942, 1.2770729, 1.6591339", \
                        "-0.0101902, 0.0146916, 0.0422571, 0.0661005, 0.1186047, 0.1617758, 0.2566980, 0.3288117, 0.4776409, 0.5948889, 0.8365749, 1.0265685, 1.4243728, 1.8056685");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0637407, 0.0856270, 0.1304027, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0013325, 0.0024419, 0.0035513, 0.0065079, 0.0094645, 0.0173440, 0.0252235, 0.0462230, 0.0672224, 0.1231875, 0.1791525, 0.3283034, 0.4774542");
                    values ("0.0056053, 0.0084145, 0.0121680, 0.0159251, 0.0259273, 0.0359358, 0.0626098, 0.0892816, 0.1603690, 0.2314445, 0.4208787, 0.6103252, 1.1151816, 1.6200544", \
                        "0.0065799, 0.0088552, 0.0122516, 0.0159624, 0.0259287, 0.0359336, 0.0626088, 0.0892825, 0.1603714, 0.2314458, 0.4208794, 0.6103291, 1.1151856, 1.6200677", \
                        "0.0102068, 0.0129593, 0.0157653, 0.0185707, 0.0269069, 0.0362287, 0.0626085, 0.0892831, 0.1603710, 0.2314491, 0.4208935, 0.6103123, 1.1151779, 1.6200778", \
                        "0.0132565, 0.0165892, 0.0202696, 0.0233656, 0.0305608, 0.0385853, 0.0630132, 0.0893157, 0.1603694, 0.2314456, 0.4208870, 0.6103175, 1.1151708, 1.6200713", \
                        "0.0160066, 0.0198815, 0.0240939, 0.0276942, 0.0355105, 0.0426862, 0.0648870, 0.0898086, 0.1603726, 0.2314413, 0.4208859, 0.6103208, 1.1151814, 1.6200581", \
                        "0.0209767, 0.0258334, 0.0310729, 0.0354799, 0.0451005, 0.0530137, 0.0722959, 0.0942063, 0.1606775, 0.2314489, 0.4208937, 0.6103224, 1.1151724, 1.6200592", \
                        "0.0254549, 0.0311308, 0.0372209, 0.0423685, 0.0534281, 0.0625942, 0.0820986, 0.1019833, 0.1634256, 0.2316338, 0.4208817, 0.6103178, 1.1151938, 1.6200792", \
                        "0.0337261, 0.0408949, 0.0484536, 0.0548002, 0.0684776, 0.0796583, 0.1034690, 0.1226454, 0.1761893, 0.2378997, 0.4210661, 0.6103196, 1.1151767, 1.6200798", \
                        "0.0412956, 0.0496405, 0.0584406, 0.0658234, 0.0817329, 0.0946204, 0.1220242, 0.1441455, 0.1944254, 0.2507240, 0.4230614, 0.6104023, 1.1151775, 1.6200792", \
                        "0.0555090, 0.0656647, 0.0767352, 0.0858624, 0.1055638, 0.1215092, 0.1552164, 0.1821536, 0.2391296, 0.2882124, 0.4408208, 0.6151946, 1.1151773, 1.6200834", \
                        "0.0671885, 0.0804130, 0.0930215, 0.1039730, 0.1267726, 0.1452479, 0.1843628, 0.2155269, 0.2811674, 0.3334592, 0.4720808, 0.6325340, 1.1149510, 1.6200668", \
                        "0.0792134, 0.0945872, 0.1087637, 0.1206623, 0.1467481, 0.1674784, 0.2114435, 0.2461290, 0.3195611, 0.3784027, 0.5115221, 0.6612704, 1.1205778, 1.6202380", \
                        "0.0906642, 0.1054009, 0.1236080, 0.1366866, 0.1654382, 0.1882602, 0.2365672, 0.2750864, 0.3554284, 0.4196935, 0.5553271, 0.6958663, 1.1335344, 1.6207846", \
                        "0.1130153, 0.1297271, 0.1483873, 0.1668828, 0.1997125, 0.2269179, 0.2827732, 0.3274436, 0.4204866, 0.4948966, 0.6494093, 0.7788990, 1.1803921, 1.6375093");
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
            capacitance : 0.0010902;
            rise_capacitance : 0.0010902;
            fall_capacitance : 0.0010901;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_data_pin : true;
        }
        pin ("SLEEP") {
            direction : "input";
            capacitance : 0.0010765;
            rise_capacitance : 0.0010767;
            fall_capacitance : 0.0010762;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            isolation_cell_enable_pin : true;
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            power_down_function : "(!VPWR+VGND)";
            max_capacitance : 0.1427058;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0392364, 0.0422865, 0.0451773, 0.0483943, 0.0515075, 0.0575963, 0.0644644, 0.0712204, 0.0844365, 0.1147125, 0.1447368, 0.2829621, 0.6021369, 1.3401806", \
                        "0.0431581, 0.0461979, 0.0490749, 0.0522759, 0.0553930, 0.0614040, 0.0682562, 0.0749875, 0.0882990, 0.1185030, 0.1485477, 0.2868008, 0.6059770, 1.3440525", \
                        "0.0511147, 0.0541147, 0.0569571, 0.0600665, 0.0631522, 0.0691830, 0.0758957, 0.0826352, 0.0959677, 0.1262329, 0.1563748, 0.2945381, 0.6137842, 1.3518156", \
                        "0.0642623, 0.0673195, 0.0701917, 0.0733525, 0.0762680, 0.0822927, 0.0891229, 0.0957480, 0.1090732, 0.1393679, 0.1695774, 0.3079953, 0.6268993, 1.3649904", \
                        "0.0805841, 0.0838394, 0.0868313, 0.0900639, 0.0932014, 0.0990960, 0.1059356, 0.1126800, 0.1260303, 0.1563953, 0.1866867, 0.3248536, 0.6445189, 1.3817875", \
                        "0.0908589, 0.0943095, 0.0971829, 0.1010711, 0.1043001, 0.1104407, 0.1172995, 0.1237636, 0.1370757, 0.1673864, 0.1976788, 0.3362958, 0.6554660, 1.3926599", \
                        "0.0979686, 0.1017018, 0.1049979, 0.1088332, 0.1120662, 0.1183527, 0.1252637, 0.1320094, 0.1452853, 0.1754139, 0.2054579, 0.3441262, 0.6631662, 1.4002836", \
                        "0.1061231, 0.1105089, 0.1144460, 0.1183766, 0.1219168, 0.1287062, 0.1356312, 0.1424765, 0.1557985, 0.1857211, 0.2159199, 0.3547734, 0.6732832, 1.4118721", \
                        "0.1089703, 0.1139566, 0.1181849, 0.1221514, 0.1264208, 0.1337463, 0.1410470, 0.1482252, 0.1613804, 0.1916228, 0.2213732, 0.3599811, 0.6793818, 1.4168053", \
                        "0.1085973, 0.1139158, 0.1185456, 0.1232621, 0.1275762, 0.1349967, 0.1430284, 0.1502468, 0.1638637, 0.1938866, 0.2237348, 0.3620914, 0.6813929, 1.4185766", \
                        "0.1055514, 0.1112926, 0.1150737, 0.1204850, 0.1248905, 0.1339176, 0.1420781, 0.1495033, 0.1637512, 0.1938042, 0.2237597, 0.3619007, 0.6810497, 1.4182074", \
                        "0.0919791, 0.0986488, 0.1043996, 0.1102376, 0.1154521, 0.1246155, 0.1337884, 0.1419711, 0.1576055, 0.1882294, 0.2184068, 0.3565258, 0.6767727, 1.4117993");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0132457, 0.0163825, 0.0196556, 0.0234779, 0.0273357, 0.0351340, 0.0442173, 0.0533448, 0.0716672, 0.1141179, 0.1566581, 0.3533300, 0.8080989, 1.8598172", \
                        "0.0132499, 0.0163802, 0.0196622, 0.0234821, 0.0273358, 0.0351409, 0.0442201, 0.0533511, 0.0716733, 0.1141319, 0.1566646, 0.3533302, 0.8082165, 1.8599832", \
                        "0.0133283, 0.0164455, 0.0197188, 0.0235341, 0.0273826, 0.0351708, 0.0442268, 0.0533547, 0.0716757, 0.1141247, 0.1566479, 0.3532781, 0.8081086, 1.8601146", \
                        "0.0140538, 0.0171857, 0.0203896, 0.0241456, 0.0278833, 0.0355253, 0.0444900, 0.0535427, 0.0717510, 0.1141448, 0.1566529, 0.3532961, 0.8080709, 1.8598406", \
                        "0.0160680, 0.0190214, 0.0220478, 0.0255785, 0.0292002, 0.0366129, 0.0453957, 0.0543147, 0.0723739, 0.1145147, 0.1568779, 0.3533310, 0.8081176, 1.8598483", \
                        "0.0182014, 0.0210304, 0.0238692, 0.0272298, 0.0306213, 0.0377263, 0.0462489, 0.0549932, 0.0728462, 0.1148805, 0.1572372, 0.3535320, 0.8082137, 1.8599386", \
                        "0.0204074, 0.0230067, 0.0258133, 0.0289527, 0.0322553, 0.0390001, 0.0472348, 0.0557601, 0.0733204, 0.1151380, 0.1574326, 0.3537406, 0.8080708, 1.8599196", \
                        "0.0242202, 0.0271298, 0.0297453, 0.0326895, 0.0358708, 0.0420023, 0.0496327, 0.0576974, 0.0746194, 0.1156793, 0.1577364, 0.3540813, 0.8084461, 1.8597377", \
                        "0.0278642, 0.0307863, 0.0334639, 0.0364565, 0.0393778, 0.0452283, 0.0524764, 0.0600213, 0.0762612, 0.1164411, 0.1581418, 0.3542460, 0.8088117, 1.8601212", \
                        "0.0315488, 0.0343159, 0.0370915, 0.0401260, 0.0430189, 0.0487493, 0.0557765, 0.0627967, 0.0782449, 0.1174496, 0.1587103, 0.3543966, 0.8089765, 1.8600970", \
                        "0.0346400, 0.0379444, 0.0409677, 0.0435738, 0.0465363, 0.0522416, 0.0589204, 0.0659579, 0.0804562, 0.1186649, 0.1594014, 0.3546014, 0.8089691, 1.8601138", \
                        "0.0400203, 0.0438839, 0.0471511, 0.0505843, 0.0536242, 0.0589794, 0.0653980, 0.0719505, 0.0855668, 0.1216683, 0.1612058, 0.3549839, 0.8089561, 1.8598662");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.1348303, 0.1389966, 0.1425899, 0.1462433, 0.1496448, 0.1557275, 0.1619556, 0.1675881, 0.1776632, 0.1975068, 0.2148067, 0.2832674, 0.4259858, 0.7489705", \
                        "0.1367243, 0.1407878, 0.1443613, 0.1480923, 0.1514840, 0.1575582, 0.1636562, 0.1692826, 0.1793528, 0.1991940, 0.2164954, 0.2849640, 0.4277049, 0.7505948", \
                        "0.1434456, 0.1474926, 0.1510611, 0.1547741, 0.1581509, 0.1642056, 0.1704122, 0.1760306, 0.1860925, 0.2059329, 0.2232423, 0.2917572, 0.4342989, 0.7584525", \
                        "0.1611357, 0.1651887, 0.1687576, 0.1724762, 0.1758584, 0.1819166, 0.1881241, 0.1937442, 0.2038104, 0.2236731, 0.2410101, 0.3087939, 0.4513728, 0.7756682", \
                        "0.1992553, 0.2033065, 0.2068704, 0.2105769, 0.2139497, 0.2199901, 0.2261806, 0.2317869, 0.2418376, 0.2616943, 0.2790408, 0.3477234, 0.4905254, 0.8138844", \
                        "0.2381753, 0.2422819, 0.2458783, 0.2496232, 0.2530288, 0.2591123, 0.2653400, 0.2709765, 0.2810649, 0.3009780, 0.3183627, 0.3871317, 0.5299899, 0.8534146", \
                        "0.2748719, 0.2791610, 0.2829129, 0.2867915, 0.2903085, 0.2965618, 0.3029360, 0.3086854, 0.3189524, 0.3391070, 0.3566098, 0.4252399, 0.5681633, 0.8916133", \
                        "0.3392906, 0.3439527, 0.3480226, 0.3522226, 0.3560237, 0.3627303, 0.3695054, 0.3755659, 0.3862815, 0.4071220, 0.4251194, 0.4953129, 0.6388104, 0.9624641", \
                        "0.3964449, 0.4015338, 0.4059818, 0.4105289, 0.4146498, 0.4214222, 0.4286640, 0.4351095, 0.4463938, 0.4688175, 0.4872771, 0.5584847, 0.7029927, 1.0267416", \
                        "0.4475912, 0.4530723, 0.4578518, 0.4627263, 0.4671462, 0.4748853, 0.4829039, 0.4897456, 0.5016489, 0.5241029, 0.5429821, 0.6164909, 0.7615659, 1.0865245", \
                        "0.4933800, 0.4995774, 0.5044222, 0.5096403, 0.5146174, 0.5227421, 0.5310572, 0.5383991, 0.5511131, 0.5762105, 0.5956280, 0.6684785, 0.8142016, 1.1404323", \
                        "0.5795460, 0.5859877, 0.5916006, 0.5973552, 0.6025279, 0.6116603, 0.6207455, 0.6287657, 0.6426386, 0.6682274, 0.6889691, 0.7642475, 0.9106148, 1.2368908");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0241566, 0.0265502, 0.0286861, 0.0310355, 0.0331602, 0.0372130, 0.0414844, 0.0455691, 0.0532905, 0.0700797, 0.0861637, 0.1597817, 0.3360682, 0.7581643", \
                        "0.0241885, 0.0265536, 0.0287187, 0.0309915, 0.0331613, 0.0371750, 0.0414839, 0.0455682, 0.0532907, 0.0700756, 0.0861626, 0.1597801, 0.3360773, 0.7581832", \
                        "0.0241172, 0.0265138, 0.0286839, 0.0310033, 0.0331564, 0.0371716, 0.0414884, 0.0455726, 0.0532969, 0.0700819, 0.0861690, 0.1597896, 0.3360748, 0.7581991", \
                        "0.0241832, 0.0265556, 0.0287219, 0.0309911, 0.0332118, 0.0371828, 0.0414951, 0.0455893, 0.0533181, 0.0701041, 0.0861815, 0.1597865, 0.3360570, 0.7581202", \
                        "0.0241713, 0.0265941, 0.0287529, 0.0310427, 0.0332126, 0.0372420, 0.0415773, 0.0456665, 0.0533588, 0.0701808, 0.0862448, 0.1598123, 0.3360780, 0.7581368", \
                        "0.0250451, 0.0272966, 0.0294107, 0.0316940, 0.0338273, 0.0377863, 0.0420608, 0.0461780, 0.0539085, 0.0705941, 0.0865639, 0.1597429, 0.3361281, 0.7581283", \
                        "0.0270287, 0.0293738, 0.0315766, 0.0337941, 0.0359082, 0.0397910, 0.0439682, 0.0479317, 0.0554357, 0.0717922, 0.0876726, 0.1602144, 0.3362502, 0.7581932", \
                        "0.0330642, 0.0355393, 0.0377941, 0.0399910, 0.0421141, 0.0450668, 0.0490501, 0.0528827, 0.0597581, 0.0757135, 0.0912247, 0.1628939, 0.3369476, 0.7582542", \
                        "0.0376617, 0.0403466, 0.0426907, 0.0451130, 0.0472445, 0.0511464, 0.0544132, 0.0580860, 0.0650373, 0.0803321, 0.0951858, 0.1660196, 0.3391646, 0.7587495", \
                        "0.0417107, 0.0445652, 0.0471218, 0.0496107, 0.0520023, 0.0559970, 0.0599565, 0.0637260, 0.0699082, 0.0843242, 0.0989687, 0.1685926, 0.3410758, 0.7596036", \
                        "0.0454573, 0.0483689, 0.0510114, 0.0537186, 0.0560807, 0.0604344, 0.0646206, 0.0683027, 0.0750516, 0.0884563, 0.1029783, 0.1707723, 0.3426127, 0.7606240", \
                        "0.0517980, 0.0548990, 0.0577911, 0.0607060, 0.0633775, 0.0679795, 0.0711174, 0.0753115, 0.0825285, 0.0966730, 0.1098283, 0.1755650, 0.3450006, 0.7625045");
                }
            }
            timing () {
                related_pin : "SLEEP";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0420051, 0.0450628, 0.0479504, 0.0511449, 0.0542703, 0.0603572, 0.0672298, 0.0739952, 0.0872427, 0.1175963, 0.1476855, 0.2860685, 0.6053800, 1.3435091", \
                        "0.0458779, 0.0489361, 0.0518176, 0.0550239, 0.0581443, 0.0641602, 0.0710191, 0.0777496, 0.0910825, 0.1214830, 0.1514356, 0.2898344, 0.6091471, 1.3473043", \
                        "0.0540136, 0.0569889, 0.0598397, 0.0630124, 0.0661061, 0.0720353, 0.0788620, 0.0856022, 0.0988217, 0.1292096, 0.1593796, 0.2976495, 0.6170132, 1.3551511", \
                        "0.0684548, 0.0715054, 0.0743506, 0.0775230, 0.0804111, 0.0864337, 0.0932570, 0.0998756, 0.1132036, 0.1434927, 0.1737152, 0.3121988, 0.6312081, 1.3694200", \
                        "0.0872225, 0.0904252, 0.0933731, 0.0966018, 0.0997275, 0.1056091, 0.1124436, 0.1191846, 0.1325348, 0.1628769, 0.1931643, 0.3313764, 0.6511176, 1.3884932", \
                        "0.0994974, 0.1026410, 0.1062243, 0.1095854, 0.1127877, 0.1188981, 0.1257021, 0.1321884, 0.1455030, 0.1760374, 0.2060919, 0.3447413, 0.6639554, 1.4012347", \
                        "0.1084079, 0.1120177, 0.1152239, 0.1183663, 0.1222197, 0.1284535, 0.1353362, 0.1420760, 0.1550357, 0.1854929, 0.2155210, 0.3542147, 0.6732874, 1.4104749", \
                        "0.1197022, 0.1239993, 0.1276347, 0.1316161, 0.1350547, 0.1417051, 0.1487050, 0.1553332, 0.1684693, 0.1986463, 0.2288715, 0.3677559, 0.6861227, 1.4249818", \
                        "0.1255895, 0.1302395, 0.1342597, 0.1383856, 0.1424555, 0.1493429, 0.1564821, 0.1635715, 0.1763802, 0.2066332, 0.2367683, 0.3754221, 0.6963983, 1.4323105", \
                        "0.1278936, 0.1329242, 0.1372441, 0.1417478, 0.1458493, 0.1534443, 0.1606056, 0.1677198, 0.1814385, 0.2113581, 0.2414077, 0.3798490, 0.6991863, 1.4363660", \
                        "0.1274262, 0.1328476, 0.1375193, 0.1415983, 0.1466298, 0.1544107, 0.1623366, 0.1692537, 0.1832186, 0.2140044, 0.2435670, 0.3817885, 0.7009787, 1.4381606", \
                        "0.1185119, 0.1247648, 0.1301549, 0.1356282, 0.1405305, 0.1500276, 0.1583293, 0.1674956, 0.1811588, 0.2122445, 0.2426908, 0.3804153, 0.7007786, 1.4357658");
                }
                rise_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0135075, 0.0166460, 0.0199144, 0.0237471, 0.0275888, 0.0353734, 0.0444271, 0.0535449, 0.0718528, 0.1142827, 0.1567907, 0.3533983, 0.8081669, 1.8599653", \
                        "0.0133857, 0.0166384, 0.0199175, 0.0237358, 0.0275865, 0.0353679, 0.0444403, 0.0535455, 0.0718405, 0.1142819, 0.1567954, 0.3534332, 0.8083231, 1.8601142", \
                        "0.0135134, 0.0166391, 0.0199333, 0.0237418, 0.0275919, 0.0353735, 0.0444293, 0.0535412, 0.0718404, 0.1142738, 0.1567929, 0.3533992, 0.8082413, 1.8602085", \
                        "0.0141430, 0.0171737, 0.0203859, 0.0241346, 0.0279229, 0.0355965, 0.0445917, 0.0536550, 0.0718709, 0.1142978, 0.1567981, 0.3534066, 0.8081432, 1.8599223", \
                        "0.0157539, 0.0187613, 0.0218215, 0.0254179, 0.0290744, 0.0365366, 0.0453580, 0.0543174, 0.0723870, 0.1145924, 0.1569822, 0.3534605, 0.8082333, 1.8599217", \
                        "0.0175647, 0.0204210, 0.0233385, 0.0267563, 0.0302708, 0.0374806, 0.0460940, 0.0549010, 0.0728134, 0.1149214, 0.1573119, 0.3535848, 0.8083309, 1.8599857", \
                        "0.0193755, 0.0221876, 0.0249740, 0.0282197, 0.0315921, 0.0385115, 0.0469150, 0.0555353, 0.0732338, 0.1151345, 0.1574978, 0.3537463, 0.8084052, 1.8599254", \
                        "0.0229351, 0.0256437, 0.0284491, 0.0315419, 0.0347416, 0.0410549, 0.0488602, 0.0570967, 0.0742633, 0.1155767, 0.1577570, 0.3540764, 0.8086681, 1.8599153", \
                        "0.0259509, 0.0290331, 0.0316902, 0.0346726, 0.0377420, 0.0439556, 0.0511202, 0.0589829, 0.0755697, 0.1161949, 0.1580890, 0.3542680, 0.8088042, 1.8602566", \
                        "0.0288127, 0.0321066, 0.0348600, 0.0378699, 0.0407563, 0.0467590, 0.0536998, 0.0611357, 0.0771469, 0.1169762, 0.1585050, 0.3544516, 0.8089544, 1.8603336", \
                        "0.0320871, 0.0353607, 0.0378329, 0.0408985, 0.0438640, 0.0496347, 0.0563059, 0.0635647, 0.0789099, 0.1179063, 0.1590482, 0.3546265, 0.8090660, 1.8602260", \
                        "0.0369954, 0.0405451, 0.0437837, 0.0470751, 0.0494934, 0.0552865, 0.0619671, 0.0684627, 0.0828560, 0.1201996, 0.1603892, 0.3548840, 0.8090414, 1.8599669");
                }
                cell_fall ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.1457466, 0.1498246, 0.1534096, 0.1575027, 0.1604447, 0.1665213, 0.1732561, 0.1783743, 0.1884479, 0.2082903, 0.2255899, 0.2940453, 0.4367625, 0.7597436", \
                        "0.1486151, 0.1526743, 0.1562413, 0.1603811, 0.1633595, 0.1694294, 0.1761007, 0.1811397, 0.1912081, 0.2110481, 0.2283484, 0.2970321, 0.4395519, 0.7624368", \
                        "0.1566267, 0.1606818, 0.1642497, 0.1680154, 0.1713619, 0.1774294, 0.1836912, 0.1887984, 0.1988616, 0.2187041, 0.2360133, 0.3045242, 0.4470614, 0.7711901", \
                        "0.1726755, 0.1767328, 0.1803009, 0.1840617, 0.1874056, 0.1934664, 0.1997217, 0.2053042, 0.2153778, 0.2352481, 0.2525868, 0.3212167, 0.4639547, 0.7872298", \
                        "0.2051757, 0.2092262, 0.2127953, 0.2165455, 0.2198862, 0.2259354, 0.2321726, 0.2377540, 0.2478197, 0.2676909, 0.2850394, 0.3537064, 0.4964841, 0.8198227", \
                        "0.2377002, 0.2418243, 0.2454505, 0.2492022, 0.2526274, 0.2587364, 0.2649799, 0.2706379, 0.2807469, 0.3006620, 0.3176609, 0.3864357, 0.5292644, 0.8526550", \
                        "0.2663301, 0.2705433, 0.2742529, 0.2781887, 0.2829479, 0.2892396, 0.2950711, 0.3014610, 0.3118001, 0.3320634, 0.3496284, 0.4186151, 0.5611164, 0.8845385", \
                        "0.3228069, 0.3272829, 0.3311977, 0.3353832, 0.3389570, 0.3455285, 0.3523497, 0.3582713, 0.3690313, 0.3900347, 0.4081426, 0.4784295, 0.6219468, 0.9455756", \
                        "0.3730532, 0.3769438, 0.3811202, 0.3855448, 0.3903266, 0.3972225, 0.4044141, 0.4105448, 0.4217490, 0.4435013, 0.4621357, 0.5345766, 0.6789478, 1.0027229", \
                        "0.4198883, 0.4248105, 0.4291879, 0.4337215, 0.4378504, 0.4456377, 0.4529749, 0.4595547, 0.4715432, 0.4940457, 0.5140158, 0.5871783, 0.7323712, 1.0572089", \
                        "0.4642009, 0.4694703, 0.4738594, 0.4789583, 0.4829515, 0.4905828, 0.4983997, 0.5052253, 0.5183707, 0.5416328, 0.5613066, 0.6356659, 0.7823155, 1.1072910", \
                        "0.5460066, 0.5522957, 0.5567813, 0.5625520, 0.5671075, 0.5753490, 0.5837761, 0.5908830, 0.6039234, 0.6287576, 0.6493824, 0.7260929, 0.8745732, 1.1994001");
                }
                fall_transition ("amtis_sky130_fd_sc_hd__lpflow_inputiso1p_1") {
                    index_1 ("0.0100000, 0.0204583, 0.0418543, 0.0856270, 0.1751785, 0.2667822, 0.3583859, 0.5457918, 0.7331977, 0.9248983, 1.1165989, 1.5000000");
                    index_2 ("0.0005000, 0.0008283, 0.0011566, 0.0015362, 0.0019159, 0.0026752, 0.0035535, 0.0044317, 0.0061881, 0.0102510, 0.0143138, 0.0331095, 0.0765860, 0.1771520");
                    values ("0.0241922, 0.0265966, 0.0286845, 0.0310037, 0.0331608, 0.0371706, 0.0414789, 0.0455642, 0.0532813, 0.0700658, 0.0861561, 0.1597818, 0.3360805, 0.7581195", \
                        "0.0241255, 0.0265535, 0.0286842, 0.0309945, 0.0331605, 0.0371697, 0.0414833, 0.0455670, 0.0532864, 0.0700706, 0.0861571, 0.1597829, 0.3360809, 0.7581126", \
                        "0.0241883, 0.0265534, 0.0287237, 0.0309928, 0.0331599, 0.0371657, 0.0414825, 0.0455711, 0.0532942, 0.0700755, 0.0861589, 0.1597802, 0.3360797, 0.7581149", \
                        "0.0241528, 0.0265495, 0.0286819, 0.0310375, 0.0331649, 0.0371778, 0.0414881, 0.0455786, 0.0533053, 0.0700902, 0.0861748, 0.1597873, 0.3360680, 0.7581293", \
                        "0.0241676, 0.0265965, 0.0287850, 0.0310964, 0.0332203, 0.0372478, 0.0415760, 0.0456608, 0.0533374, 0.0701553, 0.0862235, 0.1598045, 0.3360717, 0.7581342", \
                        "0.0250141, 0.0274792, 0.0295721, 0.0318107, 0.0340250, 0.0379956, 0.0421731, 0.0462180, 0.0539629, 0.0706440, 0.0866071, 0.1597618, 0.3361344, 0.7582003", \
                        "0.0264438, 0.0288719, 0.0310380, 0.0333286, 0.0355249, 0.0395279, 0.0437917, 0.0477838, 0.0553985, 0.0718467, 0.0876756, 0.1602646, 0.3362907, 0.7581434", \
                        "0.0298857, 0.0320169, 0.0342677, 0.0366106, 0.0388770, 0.0429675, 0.0473001, 0.0513956, 0.0590607, 0.0751796, 0.0908913, 0.1627053, 0.3368968, 0.7582415", \
                        "0.0328178, 0.0354318, 0.0378500, 0.0402788, 0.0425978, 0.0462503, 0.0507055, 0.0548769, 0.0626235, 0.0791313, 0.0947851, 0.1657131, 0.3387856, 0.7586165", \
                        "0.0357931, 0.0384553, 0.0409657, 0.0434628, 0.0458585, 0.0493251, 0.0538689, 0.0581312, 0.0656678, 0.0822108, 0.0981141, 0.1684354, 0.3404085, 0.7592147", \
                        "0.0386327, 0.0414099, 0.0438916, 0.0466021, 0.0489229, 0.0532989, 0.0578238, 0.0619672, 0.0685861, 0.0854029, 0.1011398, 0.1713077, 0.3419404, 0.7598539", \
                        "0.0437723, 0.0467220, 0.0494958, 0.0521502, 0.0547936, 0.0593449, 0.0640002, 0.0669627, 0.0750211, 0.0916316, 0.1070743, 0.1756662, 0.3447856, 0.7611877");
                }
            }
        }
    }
}
