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
    cell_leakage_power : 462.33;
    leakage_power () {
      value : 476.93;
      when : "!A&!ISO";
    }
    leakage_power () {
      value : 456.97;
      when : "!A&ISO";
    }
    leakage_power () {
      value : 459.63;
      when : "A&!ISO";
    }
    leakage_power () {
      value : 455.8;
      when : "A&ISO";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0051018;
      rise_capacitance : 0.0053013;
      fall_capacitance : 0.0049022;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      input_signal_level : VDDH;
      level_shifter_data_pin : true;
      isolation_cell_data_pin : true;
    }
    pin (ISO) {
      direction : "input";
      capacitance : 0.0050419;
      rise_capacitance : 0.0053923;
      fall_capacitance : 0.0046915;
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
            "0.11226, 0.13517, 0.14831, 0.16946, 0.20439, 0.26285, 0.35962", \
            "0.10905, 0.13203, 0.14509, 0.16614, 0.20103, 0.25894, 0.35589", \
            "0.094022, 0.11695, 0.13003, 0.15111, 0.186, 0.24391, 0.34031", \
            "0.052903, 0.075881, 0.089001, 0.11001, 0.14499, 0.20288, 0.29921", \
            "-0.049176, -0.026195, -0.013045, 0.0079497, 0.042852, 0.10106, 0.19763", \
            "-0.28612, -0.26303, -0.2499, -0.22885, -0.19377, -0.13597, -0.039366", \
            "-0.81765, -0.79426, -0.78117, -0.76003, -0.72484, -0.66706, -0.57008" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013562, 0.036897, 0.054653, 0.084889, 0.1354, 0.22011, 0.36323", \
            "0.013278, 0.036978, 0.054225, 0.084081, 0.13466, 0.22113, 0.36137", \
            "0.013575, 0.037068, 0.054257, 0.084086, 0.13477, 0.21958, 0.36078", \
            "0.013621, 0.036978, 0.054282, 0.084289, 0.13519, 0.21987, 0.36108", \
            "0.013613, 0.036995, 0.054795, 0.084514, 0.13491, 0.2202, 0.3613", \
            "0.014082, 0.03713, 0.054463, 0.084868, 0.13611, 0.22065, 0.36469", \
            "0.014813, 0.037343, 0.054949, 0.084481, 0.13571, 0.22038, 0.36214" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.29604, 0.32023, 0.33421, 0.35667, 0.39406, 0.45594, 0.55881", \
            "0.35342, 0.37762, 0.39164, 0.41413, 0.45138, 0.51342, 0.61574", \
            "0.42936, 0.45354, 0.46755, 0.49001, 0.52719, 0.58898, 0.69185", \
            "0.57785, 0.60204, 0.6161, 0.63863, 0.67568, 0.73726, 0.83957", \
            "0.85311, 0.87737, 0.89143, 0.91396, 0.95107, 1.0126, 1.1153", \
            "1.3542, 1.3786, 1.3926, 1.4152, 1.4522, 1.514, 1.6162", \
            "2.2729, 2.2978, 2.3119, 2.3344, 2.3717, 2.4333, 2.5362" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012663, 0.037163, 0.055064, 0.085329, 0.13647, 0.22246, 0.36536", \
            "0.012719, 0.037071, 0.055056, 0.08526, 0.13626, 0.22226, 0.36497", \
            "0.01273, 0.03709, 0.054996, 0.085277, 0.13653, 0.2223, 0.36559", \
            "0.012788, 0.037229, 0.054954, 0.085225, 0.13648, 0.22168, 0.36516", \
            "0.012959, 0.037297, 0.055035, 0.085293, 0.13625, 0.22235, 0.36446", \
            "0.01324, 0.037553, 0.055249, 0.085368, 0.13648, 0.22254, 0.36458", \
            "0.014341, 0.038053, 0.05555, 0.085544, 0.13662, 0.22179, 0.36455" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017861, 0.01886, 0.019089, 0.018988, 0.019399, 0.019479, 0.019508", \
            "0.017485, 0.018253, 0.018498, 0.018692, 0.018799, 0.018863, 0.018877", \
            "0.017216, 0.017968, 0.018198, 0.018412, 0.018568, 0.018661, 0.018653", \
            "0.01697, 0.017703, 0.017941, 0.01814, 0.018303, 0.018413, 0.018488", \
            "0.016805, 0.017482, 0.017708, 0.017901, 0.018067, 0.018212, 0.018316", \
            "0.016867, 0.017499, 0.017719, 0.017916, 0.018069, 0.018213, 0.018361", \
            "0.017613, 0.018101, 0.018315, 0.018518, 0.018681, 0.018805, 0.018954" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.039439, 0.040573, 0.040683, 0.040941, 0.041153, 0.041214, 0.041326", \
            "0.038098, 0.039128, 0.039478, 0.039587, 0.039849, 0.039792, 0.039966", \
            "0.037886, 0.038873, 0.03915, 0.039383, 0.039557, 0.039681, 0.039767", \
            "0.037947, 0.038894, 0.039169, 0.039404, 0.039584, 0.039711, 0.039799", \
            "0.038345, 0.039229, 0.039504, 0.039743, 0.03993, 0.040064, 0.040158", \
            "0.039356, 0.040129, 0.040399, 0.040642, 0.040836, 0.040978, 0.041077", \
            "0.041185, 0.041841, 0.042105, 0.042355, 0.042566, 0.042725, 0.042835" \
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
            "0.085808, 0.10874, 0.12187, 0.14289, 0.17812, 0.23596, 0.33327", \
            "0.10847, 0.13157, 0.14464, 0.16571, 0.20059, 0.25853, 0.35553", \
            "0.12327, 0.14648, 0.15957, 0.18067, 0.21559, 0.27351, 0.3699", \
            "0.14423, 0.16768, 0.18078, 0.20188, 0.23679, 0.29472, 0.39122", \
            "0.17286, 0.19699, 0.21018, 0.23119, 0.2664, 0.32427, 0.42095", \
            "0.21074, 0.23635, 0.24965, 0.27073, 0.30578, 0.36398, 0.45994", \
            "0.25581, 0.28438, 0.29807, 0.31924, 0.35407, 0.41234, 0.50845" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.013452, 0.036923, 0.054478, 0.084458, 0.13598, 0.2217, 0.36299", \
            "0.013873, 0.037131, 0.054311, 0.084111, 0.13466, 0.21997, 0.36408", \
            "0.014182, 0.037158, 0.05447, 0.084222, 0.13479, 0.21948, 0.36081", \
            "0.014978, 0.037454, 0.054922, 0.084432, 0.13497, 0.21956, 0.36092", \
            "0.016334, 0.038298, 0.055227, 0.085215, 0.13509, 0.22117, 0.36164", \
            "0.018711, 0.039889, 0.056585, 0.085381, 0.13647, 0.22036, 0.36222", \
            "0.022831, 0.043799, 0.058908, 0.086812, 0.13629, 0.22268, 0.365" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.066146, 0.09034, 0.10433, 0.12677, 0.16409, 0.22558, 0.32806", \
            "0.091196, 0.11537, 0.12933, 0.15174, 0.18885, 0.25039, 0.35304", \
            "0.1076, 0.13176, 0.14577, 0.16817, 0.2053, 0.26687, 0.36929", \
            "0.13167, 0.15606, 0.1701, 0.19257, 0.2297, 0.29132, 0.39368", \
            "0.16568, 0.19061, 0.20475, 0.22721, 0.26449, 0.32637, 0.42855", \
            "0.21246, 0.23865, 0.25291, 0.27552, 0.3127, 0.37416, 0.4766", \
            "0.27367, 0.30247, 0.31706, 0.33992, 0.37722, 0.43855, 0.54093" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.011876, 0.036925, 0.054837, 0.085249, 0.13652, 0.22208, 0.36457", \
            "0.012319, 0.036945, 0.0548, 0.085024, 0.13604, 0.22224, 0.36538", \
            "0.012503, 0.037157, 0.055054, 0.085121, 0.13617, 0.22157, 0.36451", \
            "0.013013, 0.037359, 0.055182, 0.085121, 0.13615, 0.2217, 0.36411", \
            "0.014855, 0.038165, 0.055533, 0.085461, 0.13659, 0.22252, 0.36428", \
            "0.017078, 0.039945, 0.056731, 0.086168, 0.13694, 0.22251, 0.36456", \
            "0.021972, 0.043391, 0.059548, 0.087903, 0.13765, 0.22284, 0.36527" \
          );
        }
      }
      internal_power () {
        related_pin : "ISO";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.026084, 0.026845, 0.027076, 0.027242, 0.027414, 0.027514, 0.027558", \
            "0.026003, 0.026711, 0.026956, 0.027156, 0.027302, 0.027387, 0.027419", \
            "0.026486, 0.027134, 0.027367, 0.027583, 0.027777, 0.027885, 0.027894", \
            "0.027687, 0.028216, 0.028436, 0.028656, 0.028886, 0.029064, 0.029139", \
            "0.030647, 0.030958, 0.031164, 0.031374, 0.03158, 0.031805, 0.031981", \
            "0.037113, 0.037124, 0.03728, 0.037464, 0.037668, 0.03783, 0.038082", \
            "0.050425, 0.050041, 0.050121, 0.050251, 0.050433, 0.050593, 0.050774" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.015036, 0.016237, 0.016496, 0.016692, 0.016831, 0.016924, 0.016986", \
            "0.014607, 0.015717, 0.015987, 0.0162, 0.016356, 0.016463, 0.016536", \
            "0.014988, 0.015983, 0.016255, 0.016478, 0.016645, 0.016762, 0.016843", \
            "0.016119, 0.016992, 0.017269, 0.017511, 0.017699, 0.017833, 0.017926", \
            "0.019004, 0.019661, 0.019938, 0.020197, 0.020413, 0.020576, 0.020688", \
            "0.0254, 0.025742, 0.025973, 0.02622, 0.026448, 0.026634, 0.026777", \
            "0.038678, 0.038644, 0.038799, 0.039005, 0.039235, 0.039438, 0.039606" \
          );
        }
      }
    }
  }
}
