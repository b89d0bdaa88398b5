library (fs_ls_down_en_fast_1p32V_m40C) {
  comment : "forge-slices: characterised with ngspice on the klayout-pex (2.5D, CC) netlist";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fs_ls_down_en_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fs_ls_down_en_fast_1p32V_m40C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  voltage_map (VDDH, 3.6);
  cell (fs_ls_down_en) {
    area : 79.834;
    cell_footprint : "fs_ls_down_en";
    is_level_shifter : true;
    level_shifter_type : HL;
    is_isolation_cell : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 462.35;
    leakage_power () {
      value : 476.95;
      when : "!A&!ISO";
    }
    leakage_power () {
      value : 456.99;
      when : "!A&ISO";
    }
    leakage_power () {
      value : 459.64;
      when : "A&!ISO";
    }
    leakage_power () {
      value : 455.82;
      when : "A&ISO";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0051039;
      rise_capacitance : 0.0052974;
      fall_capacitance : 0.0049104;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.005042;
      rise_capacitance : 0.0053923;
      fall_capacitance : 0.0046916;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      level_shifter_enable_pin : true;
      isolation_cell_enable_pin : true;
    }
    pin (Y) {
      direction : "output";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A & !ISO";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1123, 0.13519, 0.1483, 0.16937, 0.20449, 0.26267, 0.35915", \
            "0.10905, 0.13203, 0.14509, 0.16617, 0.20101, 0.25895, 0.35584", \
            "0.094037, 0.11699, 0.13003, 0.15111, 0.186, 0.24393, 0.3403", \
            "0.05302, 0.075914, 0.08903, 0.11005, 0.14499, 0.20293, 0.29925", \
            "-0.049135, -0.026183, -0.013057, 0.0079442, 0.04307, 0.10127, 0.19763", \
            "-0.2861, -0.26305, -0.24992, -0.22892, -0.19375, -0.13596, -0.039563", \
            "-0.81746, -0.79424, -0.78108, -0.76006, -0.72497, -0.66684, -0.57046" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013733, 0.036875, 0.054533, 0.084645, 0.13509, 0.22088, 0.36405", \
            "0.013626, 0.03698, 0.054229, 0.084074, 0.13463, 0.22007, 0.36462", \
            "0.013452, 0.037073, 0.054254, 0.084067, 0.13485, 0.21962, 0.36123", \
            "0.013777, 0.036935, 0.054279, 0.084701, 0.13551, 0.21989, 0.3611", \
            "0.013859, 0.037021, 0.054802, 0.08467, 0.13489, 0.2202, 0.36143", \
            "0.013956, 0.036971, 0.054482, 0.08489, 0.13505, 0.22059, 0.36431", \
            "0.014536, 0.037469, 0.054805, 0.084671, 0.1361, 0.22177, 0.36189" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.29616, 0.32031, 0.3343, 0.3569, 0.39397, 0.45609, 0.55801", \
            "0.35343, 0.37761, 0.39161, 0.41413, 0.45148, 0.51332, 0.61571", \
            "0.42934, 0.45355, 0.46757, 0.49, 0.52719, 0.58908, 0.69178", \
            "0.57773, 0.60197, 0.61601, 0.63858, 0.67562, 0.73714, 0.83951", \
            "0.85296, 0.87722, 0.89127, 0.91386, 0.95096, 1.0125, 1.1152", \
            "1.3542, 1.3787, 1.3927, 1.4153, 1.4526, 1.5141, 1.6164", \
            "2.2729, 2.2977, 2.3118, 2.3342, 2.3717, 2.4333, 2.5366" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012701, 0.03707, 0.055081, 0.085122, 0.13645, 0.22192, 0.3652", \
            "0.012802, 0.037065, 0.05507, 0.085295, 0.13656, 0.22244, 0.36518", \
            "0.01268, 0.037108, 0.054996, 0.085229, 0.13652, 0.22236, 0.3655", \
            "0.012887, 0.037149, 0.054967, 0.08521, 0.13643, 0.22173, 0.36488", \
            "0.013084, 0.037258, 0.055062, 0.085308, 0.13644, 0.22235, 0.36446", \
            "0.013747, 0.03751, 0.055246, 0.085359, 0.13631, 0.22253, 0.3645", \
            "0.014225, 0.038055, 0.055513, 0.085589, 0.13655, 0.2224, 0.36477" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018143, 0.018867, 0.019093, 0.01935, 0.019401, 0.019339, 0.019387", \
            "0.017493, 0.01826, 0.018503, 0.018688, 0.018809, 0.018875, 0.018896", \
            "0.017239, 0.017967, 0.018199, 0.018419, 0.018588, 0.018662, 0.018652", \
            "0.017026, 0.017702, 0.01794, 0.018143, 0.01831, 0.018439, 0.018509", \
            "0.016821, 0.017462, 0.017696, 0.017885, 0.018054, 0.018225, 0.018407", \
            "0.01693, 0.017495, 0.017725, 0.01791, 0.018062, 0.018209, 0.018355", \
            "0.017755, 0.018105, 0.018322, 0.018524, 0.018691, 0.018823, 0.018946" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039606, 0.040566, 0.040793, 0.041053, 0.041165, 0.041264, 0.041349", \
            "0.03813, 0.038858, 0.039424, 0.039588, 0.039868, 0.039807, 0.04003", \
            "0.037904, 0.038888, 0.039161, 0.039391, 0.039567, 0.039692, 0.039778", \
            "0.037964, 0.038901, 0.039174, 0.039408, 0.039585, 0.039712, 0.039794", \
            "0.038414, 0.039281, 0.039556, 0.039796, 0.039983, 0.040117, 0.040211", \
            "0.039335, 0.040128, 0.040398, 0.040645, 0.04084, 0.040985, 0.041087", \
            "0.041284, 0.041929, 0.042192, 0.042444, 0.042653, 0.042813, 0.042924" \
          );
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.085813, 0.10876, 0.12187, 0.14303, 0.17788, 0.23633, 0.33355", \
            "0.10851, 0.13159, 0.14466, 0.16572, 0.2006, 0.25854, 0.35545", \
            "0.12334, 0.1465, 0.15957, 0.18064, 0.21561, 0.27349, 0.36994", \
            "0.14426, 0.16771, 0.18081, 0.20192, 0.23676, 0.2947, 0.39123", \
            "0.17285, 0.19692, 0.21011, 0.23112, 0.26632, 0.32436, 0.42088", \
            "0.21072, 0.23632, 0.24961, 0.2707, 0.30584, 0.36402, 0.45997", \
            "0.25584, 0.28433, 0.29804, 0.31928, 0.35414, 0.41199, 0.50829" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013569, 0.03691, 0.054478, 0.084474, 0.1359, 0.22068, 0.36214", \
            "0.014023, 0.037133, 0.054311, 0.084121, 0.13466, 0.21991, 0.36461", \
            "0.014358, 0.037116, 0.054458, 0.084227, 0.13479, 0.21961, 0.36213", \
            "0.01486, 0.037448, 0.055108, 0.084322, 0.13497, 0.21958, 0.36091", \
            "0.016303, 0.038208, 0.055234, 0.085192, 0.13514, 0.22117, 0.36167", \
            "0.018861, 0.039912, 0.056563, 0.085415, 0.13647, 0.22021, 0.36238", \
            "0.022997, 0.043569, 0.058841, 0.087346, 0.13687, 0.22268, 0.36389" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.066196, 0.090336, 0.10434, 0.12686, 0.16401, 0.22582, 0.32828", \
            "0.091235, 0.11541, 0.12935, 0.1518, 0.1889, 0.25044, 0.3532", \
            "0.1076, 0.13174, 0.14578, 0.16817, 0.20533, 0.26688, 0.36929", \
            "0.13182, 0.15612, 0.17017, 0.19261, 0.22973, 0.29135, 0.39371", \
            "0.16565, 0.19058, 0.2047, 0.2272, 0.26449, 0.32652, 0.42875", \
            "0.21236, 0.23859, 0.25288, 0.27555, 0.31268, 0.37466, 0.47666", \
            "0.27376, 0.30246, 0.3171, 0.33994, 0.3774, 0.43869, 0.541" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011974, 0.036859, 0.054903, 0.085187, 0.13623, 0.2219, 0.36533", \
            "0.012279, 0.036944, 0.054801, 0.08502, 0.13603, 0.22224, 0.36539", \
            "0.012507, 0.037162, 0.0549, 0.085118, 0.13612, 0.22154, 0.36448", \
            "0.013154, 0.03744, 0.055167, 0.085116, 0.13615, 0.22171, 0.3641", \
            "0.014707, 0.038162, 0.055543, 0.085518, 0.13675, 0.22235, 0.36433", \
            "0.017649, 0.039862, 0.056817, 0.086231, 0.13705, 0.22259, 0.3645", \
            "0.021831, 0.043312, 0.05947, 0.087983, 0.13762, 0.22268, 0.36529" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026106, 0.026845, 0.027076, 0.027243, 0.027414, 0.027476, 0.027544", \
            "0.026008, 0.026711, 0.026954, 0.02716, 0.0273, 0.027387, 0.027419", \
            "0.026491, 0.027134, 0.027369, 0.027599, 0.027791, 0.027907, 0.027894", \
            "0.027697, 0.028224, 0.028442, 0.028655, 0.028882, 0.029068, 0.029136", \
            "0.030696, 0.030968, 0.031165, 0.031372, 0.031582, 0.031819, 0.032022", \
            "0.037125, 0.037137, 0.037287, 0.037472, 0.037677, 0.037844, 0.03807", \
            "0.05065, 0.050045, 0.050138, 0.050277, 0.05046, 0.050615, 0.050757" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015083, 0.016237, 0.016497, 0.016692, 0.016864, 0.016924, 0.016986", \
            "0.014627, 0.01573, 0.015994, 0.016204, 0.016357, 0.016464, 0.016537", \
            "0.015024, 0.015992, 0.016264, 0.016485, 0.01665, 0.016767, 0.016847", \
            "0.016237, 0.017046, 0.017305, 0.017535, 0.017715, 0.017843, 0.017933", \
            "0.019014, 0.01967, 0.019939, 0.020195, 0.020412, 0.020572, 0.020683", \
            "0.025467, 0.025829, 0.026062, 0.026307, 0.026539, 0.026729, 0.02687", \
            "0.038787, 0.038737, 0.03889, 0.039099, 0.039329, 0.039537, 0.039703" \
          );
        }
      }
    }
  }
}
